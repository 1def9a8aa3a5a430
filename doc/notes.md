# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures here are schematic simulations at the corner named.

## Bias and references

- The start-up pull-up of bias_cgm (0.5/50 um) drew 0.9 uA once the core ran. A 0.3/100 um
  device draws 0.3 uA.
- A cascode-bias diode at 1/2.4 of the cascode W/L left 0.32 V across the mirror devices.
  A W/L ratio of 1/4 leaves 0.46 V at tt.
- A bare diode cannot hold VCMZ and VZPRE under the EN-low hold current, because its 1/gm is
  about 32 kOhm. Each output got a two-stage follower, which moves it by under 1 mV at 5 uA.
  This costs current, so vcm_ref draws 24.5 uA against the 15 uA of the plan.
- The follower's phase margin read from a closed-loop T/(1 - T) estimate was 76 degrees where
  the broken loop gave 87. The pair's common-mode path through its well capacitance spoils the
  estimate, so the margin is taken from a broken loop.
- A series rppd placed in the follower's feedback for two-node injection coupled the two
  nodes both ways and made the result meaningless. It was removed.
- In the rm_return bench the test copies shared vcmz and vc, so 1 A test currents coupled
  through gate capacitance and gave an output resistance of 2.9 kOhm. The copies now take
  their own stiff VCMZ and V_C.
- An ngspice vector named `lt` is parsed as an operator and was renamed.
- The rm_return servo had 60.2 degrees of margin at ss_cold with 3 pF of compensation. With
  4 pF it has 65.8 degrees.

## VDIBA and trim bank

- Long-L PMOS mirrors put a pole near 30 MHz and gave -2 degrees of gm phase at 1 MHz. L of
  1 um with 0.5 um fingers brings it to +0.05 degrees.
- The HD3 of the transconductor read 1.6% from an FFT of 2001 points zero-padded to 2048.
  Exactly 2048 points over four periods give the true 0.05%.
- A differential-difference buffer had no loop gain, because its feedback pair must stay
  linear over +-0.5 V and so has little gm. The buffer is now a pair of PMOS followers on z
  and VCMZ into a degenerated NMOS pair, whose current feeds a transimpedance amplifier
  with R_F. beta = 2 R_F / (R_A + 2/gm) is a resistor ratio.
- A Miller capacitor on the NMOS output gate, which is driven only through the floating
  class-AB pair, left 7 degrees of margin. A single Cc on the PMOS gate gives 63 degrees.
- The margin stayed near 45 degrees while the 40 fF summing node and R_F lagged the
  feedback. Smaller devices on that node, half the R_F and a crossover near 5 MHz fixed it.
- The buffer gave 1.8% THD from slewing on a 5 uA first stage against 3 uA into Cc. A 20 uA
  tail with input devices in strong inversion gives 0.26%.
- The buffer lagged 10 degrees at 1 MHz. A 0.5 pF cmim across R_A brings the lag to about
  4 degrees and tracks like the lag does (rppd times cmim).
- The trim span was 1.693 against 1.70 with coarse steps of 1.5%. Larger coarse legs give
  steps near 1.64% and a span of 1.704.

## Amplitude loop

- Peak followers in the replica at four times the detector current overcompensated by
  40 mV. A ratio of 1.75 nulls the detector offset at tt.
- The integrator settled at 12 mV of detector error because the X-path mirrors saw 0.92 V
  against 2.4 V of drain voltage. L = 16 um on those mirrors leaves 2.3 mV.
- An integral gain of 1.1e4 /s left a 40 us tail and 2.5e4 /s made the envelope dip after
  its first crossing. The loop uses 1.7e4 /s.
- A capacitive proportional path remembered the saturated reset state and let the envelope
  sag to almost zero. The proportional path injects current at the zero node instead.
- The slicer's cross-coupled loads at 0.6 of the diodes gave no hysteresis (the ratio must
  exceed one), and a gain stage against a fixed sink glitched FOUT. The loads are now 1.3
  times the diodes and the gain stage compares the two diode currents.
- The V_C preset from one R_M unit fed with V_SG/R matched the unit's current, not its
  slope, and the square-law offset K n V_T^2/2 of the unit moves with V_T. At ss_cold the
  preset sat 9% below equilibrium, the first cycles clipped at 2.9 Vpp and the overshoot was
  213%. The preset now takes two units at VCMZ and VZPRE with one mirrored current, less
  I_T for the unit at VCMZ, so the loop sets G_M (VZPRE - VCMZ) = 4 I_T. Both factors come
  from the bias, so the preset goes as 1/R of rppd. It now sits 6.5% above equilibrium at
  tt and 2% at ff_hot.
- The first wiring of that preset fed the VCMZ unit to the amplifier's non-inverting input.
  Raising V_C raises the mirrored current as well, so the unit's node rises with V_C and the
  loop latched with V_C at the rail.
- With the VCMZ unit on the integrator's summing node the polarity was right, but the servo
  then integrated a microampere on 10 pF. The operating point failed at ss_cold and the
  pseudo-transient gave up halfway. During EN low the amplifier's inverting gate now moves
  to the unit and the summing node is held at VCMZ, so the servo is direct and releases
  without a step.
- The EN-low holds of z1 and z2 latched at ss_cold: VDIBA1 pulls more than the 7 uA the
  VZPRE follower could source, z1 falls, VO2 rises and VDIBA1 pulls harder. The followers
  now source 20 uA. During power-up the hold can still be overrun for a few microseconds
  before the bias is up, and it recovers by itself.
- The operating point of the whole circuit did not converge at ss_cold and ff_hot. The
  whole-circuit benches now ramp both supplies from zero in 10 us and raise EN at 40 us, so
  every run starts from a real power-up.
- After power-up the detector's negative hold climbs from 0 V on its 0.1 uA droop current
  and needs about 100 us. Meanwhile both detector pairs read a false balance, V_C rose at
  release and the oscillation died at tt. While EN is low both holds are now pulled, a few
  microamperes against their followers, to their zero-amplitude levels.
- With no current the detector output drifted to 0.08 V while EN was low and needed 2 us
  to climb after release. The integrator saw a full-scale error meanwhile, pulled V_C down
  by 0.12 V and the envelope overshot by 20%. The detector outputs are now tied while EN is
  low, so they release at the balanced level, and the start-up approaches from below.

## Top level and measurement

- With C1 = C2 = 4 pF the whole circuit ran at 1.0285 MHz with 0.47 dB of balance at tt.
  z1 carries more parasitic capacitance than z2 (R_M, the return, the hold) and VDIBA1's
  lag is not cancelled. C1 = 3.9 pF and C2 = 4.35 pF give 1.0008 MHz and 0.02 dB.
- THD of VO2 read 0.62% at tt once the real slicer was in place, with large 8th and 10th
  harmonics. The slicer's edges force short time steps, and the trapezoidal Fourier sum on
  those uneven steps leaked the fundamental into the high harmonics. Each segment between
  the simulator's points is now integrated exactly, and VO2 reads 0.38% with or without
  the slicer. RC filters tried on the slicer's reference and tail changed nothing and were
  taken out again.
- The start-up figures counted the period that spanned EN, which held power-up swings.
  Only periods that start after EN count now.
- The agc bench named the amplifier input that the preset change removed, and the agcloop
  bench left VZPRE floating. Both benches were brought in line.

## Open failures

- With the kit's mismatch (8 fixed seeds) 6 of the 24 quad samples stop or restart too late
  to be measured, and two more at tt are still restarting at the end of the run. The preset conductance is set by I_T, about 1 uA, against two
  mirrored currents near 9 uA, so 1% between the two PMOS of the preset mirror moves the
  preset by about 10%, twice what the loop tolerates. The samples that kept running read
  0.03 to 0.74 degrees of quadrature error at tt. Not fixed yet.
- The preset does not follow the trim code. At code 0 the start is overdamped and takes
  77 us at tt, at code 31 it is underdamped and does not settle within the run. The trim
  search, which runs codes 0 to 31, fails for the same reason. Not fixed yet.
- At code 31 and tt, VO2 collapsed to 3 mVpp while VO1 kept 1.18 Vpp (start31 bench). Not
  analysed yet.
