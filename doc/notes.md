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
- With C2 behind the z2 hold and 10 uA drawn, the VCMZ follower had 57.8 degrees of margin
  at ff_hot (61.3 at tt, 64.3 at ss_cold). C2 sits behind about 3.3 kOhm of hold switch,
  which puts a pole near 5 MHz while the output device runs at reduced current. A 2 pF
  Miller capacitor in place of 1 pF gives 76.6 to 83.4 degrees (follower bench, the three
  corners).
- The bias bench stopped with a time step too small during the fast ramp at reltol 1e-3,
  because the nine nodes inside the ten-unit start-up stack had only junction capacitance.
  At reltol 1e-4 the slow ramp stopped at the crossings ss_bcs and ff_wcs, where the core
  snaps from off to 40 uA in about 0.2 us. 1 fF of wire load on each stack node, 2 to 3 fF
  on ns, pa and pb, a 100 ns step limit on the slow ramp and 10 pF of pin decoupling in the
  bench cured them.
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

- The detector's mismatch was 9.25 mV one sigma, 1.85% of the setpoint (8 samples at tt).
  The level loop's offset appears about twice in y and the load diodes' offset directly in
  det - rep, about 6 and 5 mV. Larger devices at the same W/L and a re-trimmed null bring it
  to 3.8 mV at each corner.
- The slicer bench counted a high level at the start of its window as an edge, which gave
  4 edges in place of 3 on a shifted window. It now counts edges only.

## Top level and measurement

- The first complete trim run at tt (old preset, code 16 proposed and chosen) held the code
  at 1.030 and 1.050 MHz at -40 C (3.0 and 3.6 V) and 0.959 and 0.977 MHz at 85 C, 4.99%
  against the 4% row. A block deck of VDIBA1 with the real bias showed beta gm falling 5.9%
  from -40 to 85 C, gm by 3.2% (rppd's +170 ppm/K and the pair's 2/gm share) and beta by
  2.7% (the 2/gm share of the buffer pair in R_A + 2/gm). About 17% of R_DEG is now rhigh,
  whose -2300 ppm/K cancels the fall, in two halves at the ends of the rppd so the pair stays
  symmetric. beta gm then moves by 0.2% over temperature, and the whole circuit by -1.25% to
  +1.2% at tt. The rhigh adds about 0.4 degrees of lag to gm at 1 MHz, which R_S (9 to 10.8
  um) takes back. At the process corners rhigh spreads more than rppd, and gm at code 16 moves
  by -4.8% at ss_cold and +4.6% at ff_hot (block deck), inside the trim's reach.
  The trim run at tt with this change (old preset, code 16 proposed and chosen) held the code
  at 1.000 and 1.019 MHz at -40 C and 0.976 and 0.995 MHz at 85 C, 2.38% at worst, and the
  quadrature error at code 16 read 0.02 degrees.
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

## Drawn core

- The R_M rows were chains of six 8 um fingers, which left N+ up to 26.83 um from a
  substrate tie. The kit's DRC deck reported nothing, and our rule script found two places
  past the 20 um of LU.b. A tie after every three fingers brings the farthest N+ to 14.27 um.
- Each straight resistor segment adds its contact heads, so the first strings measured 1.3%
  (R_DEG), 2.0% (R_F) and 2.6% (R_A) above the schematic in res_typ. A string of 15 segments
  of 13.755 um then failed LVS on length (211.54 um in the schematic, 206.32 um drawn). The
  segments are now sized so that each string has the schematic's resistance, and the R_F to
  R_A ratio is 0.25% off.
- With Sparse 1.3, 1 us of the buffer transient on the extracted core took 252 s, nearly all
  of it factoring the matrix. KLU took 33 s with the same phase margin.
- The buffer's margin fell from 63.3 degrees on the schematic to 60.17 extracted at ss_cold.
  Moving xmsf beside xmop cut the wiring on gp from 57 to 46 fF, which gives 60.66 degrees.
  The vx node costs 1.9 degrees for each 11.5 fF, so it is kept short.

## Simulation cost

We measured on the circuit of commit 43fc25e (old preset), with the osc deck of the sign-off
run cut to 80 us and `rusage all` added, run by hand at ss_cold on one thread:

| Solver | CPU time (s) | Time points (rejected) | Iterations | Factor time (s) | Load time (s) |
|---|---|---|---|---|---|
| Sparse 1.3, gear, reltol 1e-4 | 306 | 16912 (3143) | 57800 | 172 | 112 |
| KLU, gear, reltol 1e-4 | 86 | 16907 (3147) | 58205 | 7 | 71 |

Both runs take the same steps. Sparse spent more than half its time refactoring, which is
why ss_cold cost three times tt. With KLU the time goes into evaluating the PSP models
(about 1.5 ms an iteration), and ss_cold costs the same as tt.

Whole osc runs (200 us at code 16, plus the 3.6 V point of the own row) on the same circuit,
`signoff sim ... osc --corner C` with the options changed in a copy of the configuration:

| Options | Corner | Freq (MHz) | THD VO1, VO2 (%) | Quadrature (deg) | CPU (s) |
|---|---|---|---|---|---|
| gear 1e-4, Sparse | tt | 1.0008 | 0.30682, 0.37614 | 0.27672 | 760 |
| gear 1e-4, KLU | tt | 1.0008 | 0.3069, 0.37616 | 0.2767 | 670 |
| gear 1e-4, Sparse | ss_cold | 0.84139 | 0.33442, 0.39454 | 0.06571 | 2165 |
| gear 1e-4, KLU | ss_cold | 0.8414 | 0.33445, 0.39448 | 0.065868 | 685 |

KLU moves THD by under 0.0001 points, frequency by 0.001% and quadrature by 0.0002
degrees, well inside our bar of 0.02 points, 0.05% and 0.05 degrees, so it was kept. The
CPU times were taken with other runs sharing the machine and compare only roughly.

Two cheaper settings were tried and dropped:

- reltol 1e-3 with KLU halved the time points and moved the figures by under 0.003 points
  of THD at tt and ss_cold, but the 3.6 V runs at tt and at ss_cold stopped with a time step
  too small at node a of the slicer. The same deck with Sparse ran through, so the pairing
  of the looser tolerance with KLU is fragile, and we kept reltol 1e-4.
- A maximum step of 20 ns in place of 10 ns stopped with a time step too small at tt and
  at ss_cold.

Runs were cut instead. The amplitude at 160 us is within 0.2% of its 200 us value at tt and
ss_cold, and THD within 0.004 points, so osc and the trim runs stop at 160 us.

## Preset and start-up

- The closed-loop preset of the plan (the z1 hold stepped between two levels, the hold
  current demodulated into the integrator) was drawn in full: a power-on delay, hold levels,
  a clock, a hold amplifier with current copies, a demodulator and an offset null. Its first
  clock compared a ramp with a level that its own comparator switched and stopped ngspice
  with a time step too small at 17 us. A starved ring oscillator replaced it, but every
  version of the window logic still stopped within a few clock periods, always at a window
  edge, with reltol 1e-4, vntol 1e-5, maxord 2, Sparse, steering pairs and transmission
  gates alike. It ran only with behavioural window signals, which the IP may not use. The
  draft was set aside and is not in spice/.
- Returning the switched 5 uA of the hold levels into VCMZ glitched it by up to 50 mV at each
  clock edge. Static levels at VCMZ plus and minus I R cured it (closed-loop draft).
- At power-up z1 starts at 0 V, VO2 goes to the rail, and VDIBA1 out-pulls an 8 uA hold for
  about 12 us. Catch transistors on z1 left it at 0.36 V. Pulling V_C to the top while the
  summing node is held at VCMZ releases z1 at 14.5 us without wind-up.
- The replica preset now takes I_T from a copy of VDIBA1's output mirror with its own trim
  bank, so the preset goes as B(code) like the equilibrium, within 3% over the codes. The
  level came out 36% high at first, and I_T was cut from a 4 um to a 3.1 um device.
- The slope servo of the replica has -3.6 degrees of margin at tt, -16.1 at ss_cold and +2.6
  at ff_hot (presetpm bench), as the review predicted. Three attempts: 1 uA with 12 pF gave
  62 to 64 degrees, but V_C ran off at power-up and code 0 overshot by 197%. A strong-inversion
  pair at 4 uA with 12 pF gave 69 to 71 degrees, but code 0 clipped for the whole run and the
  restart overshot by 222%. The amplifier's own loop through the VCMZ unit has the wrong sign
  on its own, so the servo has to stay faster than it. The first cut keeps the fast servo.
- The growth-rate reading of the preset bench depends on how V_C is held when EN rises. A
  100 Ohm clamp into 10 nF lagged V_C and read 1.079 where 5 Ohm into 2 nF read 1.019. VO1
  sits 0.07 to 0.11 V off VCM at code 0, so the zero crossings are taken on the signal with
  its mean removed.

- The rhigh in R_DEG moved gm at the process corners (-4.8% at ss_cold, +4.6% at ff_hot)
  while the replica's conductance went as 1/R of pure rppd, so the preset sank to 0.987 of
  equilibrium at ff_hot, and osc there overshot by 43% (full sign-off run before the fix,
  build/pre). R_Z in vcm_ref, which sets VZPRE - VCMZ, now carries the same rhigh share at
  its end, and I_T went from 3.1 to 3.3 um. The preset bench then reads 1.064, 0.998 and 1.072
  of equilibrium at code 16 at tt, ss_cold and ff_hot, and osc at ff_hot overshoots by 0.003%
  (clean CI run of 6767e2c).
- Code 0 stays about 6% under code 16 (0.938 at tt, 0.952 at ss_cold), and code 0 at ss_cold
  overshoots by 17%. Code 31 reads 1.03 at ff_hot by the preset bench, yet its start
  overshoots by 29% there (same run). Both stand open.

## Open failures

- With the kit's mismatch the replica preset does not hold every sample inside the window.
  In the clean CI run of 6767e2c 21 of the 24 quad samples settle (0.04 to 0.70 degrees, one
  at 3.84), three stop restarting or give no value, and one reads 71 degrees. The preset
  bench reads 0.94 to 1.31 of equilibrium over 8 samples at tt. The replica cannot see
  VDIBA1's own gm mismatch, and its slope servo lacks margin.
- V_C ripple in the agcloop bench is 5.03 mV at ss_cold against 2 mV (same run). Not
  analysed yet.
- The clean CI run took 51 minutes and 373 CPU-minutes, against 30 minutes and 150.
