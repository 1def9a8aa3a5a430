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
- The buffer benches fed the VDIBA from an ideal 5 uA at every corner, which the top level
  never does. bias_cgm's leg gives 3.84, 5.01 and 6.62 uA at ss_cold, tt and ff_hot, since
  its current goes as 1/(K' R^2), and the buffer's currents follow it. On that leg the
  crossover rose from 5.03 MHz at tt to 5.98 MHz at ff_hot and the extracted margin fell to
  59.3 degrees (61.1 at tt, 62.3 at ss_cold), and the schematic read 59.8 at the ss_bcs
  crossing. The benches now take bias_cgm and vcm_ref as the top level does.
- The fix is an rppd xrz in series with Cc, which moves the Miller zero (about 90 MHz in the
  right half-plane, gm of xmop 0.67 mS at tt) out of the way. It also takes out part of the
  loop's excess phase at 1 MHz, so the buffer's gain there falls a little, and with it the
  frequency and the equilibrium V_C. The preset does not follow, so at ff_hot it lies further
  above equilibrium, and the envelope, which already falls to a quarter at start-up,
  overshoots more. With xrz at 3 kOhm, twice 1/gm, the margin was 67.2, 68.5 and 65.2
  degrees, but poweren_overshoot read 10.42% at ff_hot against 5.92 before (the clean
  .ci/run of that commit, which failed on this row; osc overshoot 5.64 against 1.61). Ideal
  resistors in place of xrz in copies of that run's ff_hot decks gave 6.71, 8.05, 8.76, 9.37
  and 10.42% for 0, 1, 1.5, 2 and 3 kOhm (runs by hand, not kept). A Cc of 30 um sides gave
  only 62.7 degrees at ff_hot and slowed the crossover by 11%, which lowers the gain at 1 MHz
  as well, so it was not taken.
- xrz is now 1.5 kOhm, 1/gm of xmop, which cancels the zero. Since the bias sets gm as 1/rppd
  and xrz is rppd, the cancellation holds at every corner. Extracted margins are 64.2, 65.5
  and 62.3 degrees at tt, ss_cold and ff_hot, and the osc and poweren benches at ff_hot read
  3.99 and 8.62% of overshoot (clean CI run of commit 502978c). On the schematic core the osc
  bench at ff_hot overshoots by 14.55%, and by 12.45% before xrz (build/schcmp and
  build/schold). The rows judge the extracted core, but the start-up at ff_hot has little
  room left.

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
- The agcloop stand-in sensed its R_M unit at 1.0 V plus and minus 9.2 mV at tt, not at
  VCMZ plus and minus 10 mV. Its sensing sources were written as `e... vcmz 0 1 0.01`, which
  ngspice reads as a polynomial, 1 + 0.01 V(vcmz). The G_eq of 27 uS had been set against
  those points. With the offsets moved into the series sources, the stand-in reads the
  preset at 1.28, 1.40 and 1.17 of its equilibrium at tt, ss_cold and ff_hot, settles in
  58.3, 89.5 and 37.4 us and overshoots by 54 to 75% (build/loop2/fix_*), while the
  whole-circuit preset bench reads 1.085, 1.018 and 1.084 and every whole-circuit start-up
  at code 16 is met.
- G_eq taken from two copies of the core at DC (input steps of plus and minus 10 mV for
  gm1, z held 10 mV off VCMZ for beta) gave 27.4, 25.2 and 29.8 uS. The stand-in then read
  the preset at 1.22, 1.12 and 1.32 and settled in 41.6, 25.0 and 84.7 us (build/loop2/tt,
  ss_cold, ff_hot). The DC equilibrium lacks the excess phase of the buffers and VDIBAs,
  which the whole circuit pays with about 0.07 V more V_C at tt and more at ff_hot. That
  version also cost 4.5 minutes a run against 2.5, and was not kept. The loop's settling
  with those lags is the model's (settle_us), and the stand-in's rows stand in
  `signoff/pending`.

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
- In the whole circuit the extracted core lowers the frequency by 0.18, 0.08 and 0.29% at tt,
  ss_cold and ff_hot and moves the quadrature error at code 16 by +0.16, -0.18 and +0.33
  degrees, to 0.21, 0.23 and 0.68 degrees (schematic runs build/schcmp against the sign-off
  run of the commit that brought the extracted core in). THD moves by at most 0.03 points.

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

### The slicer's edges

On the circuit with the replica preset, the osc deck at tt (160 us, `rusage all`, run by hand
in build/cost/) took 44505 time points, of which 9797 were rejected, and 153632 iterations.
With the slicer left out of the same deck it took 16476 points, 168 rejected, at a quarter of
the CPU time. That is one point every 10 ns, the maximum step: the analog nodes never asked
for a smaller step, and every rejection came from the slicer. Leaving out only the level
shifter and the output driver removed a third of the rejections, and leaving out the gain
stage and the 3.3 V inverters as well removed nearly all of them. Larger wire capacitance on
the slicer's inner nodes (20 fF) made it worse (11387 rejections). With LTE control turned
off (trtol=1000) only 5 steps were rejected, so the rejections are all truncation-error
rejections at the rail-to-rail edges, not failed Newton steps.

A looser trtol leaves the analog nodes at the 10 ns ceiling, so it moves the figures very
little. We compared the osc deck in pairs on one netlist each:

| Options | Corner | Freq (MHz) | THD VO1, VO2 (%) | Quadrature (deg) | Time (s) |
|---|---|---|---|---|---|
| trtol 7 (default) | tt | 1.00151 | 0.3259, 0.3918 | 0.0433 | 342 |
| trtol 300 | tt | 1.00141 | 0.3207, 0.3924 | 0.0444 | 127 |
| trtol 7 | ss_cold | 0.802124 | 0.4088, 0.5111 | 0.4062 | 368 (wall) |
| trtol 300 | ss_cold | 0.802089 | 0.4071, 0.5128 | 0.4066 | 186 |
| trtol 7 | ss_cold, 3.6 V | 0.816715 | 0.2380, 0.4186 | 0.7689 | |
| trtol 300 | ss_cold, 3.6 V | 0.816676 | 0.2350, 0.4199 | 0.7693 | 194 |
| trtol 7 | ff_hot | 1.27436 | 0.3838, 0.5702 | 0.3582 | 394 (wall) |
| trtol 300 | ff_hot | 1.27411 | 0.3727, 0.5658 | 0.3557 | 151 |

The figures stay inside our bar, and the cost falls by 2 to 2.7 times. The times are
ngspice's analysis time or the run's wall time, with seven other runs sharing the machine,
and compare only roughly. But a looser error bound lets a step land on a slicer flip or on
the bias turning on during the supply ramp, and ngspice then stops with a time step too
small:

| Options | Run | Stopped at | Node |
|---|---|---|---|
| trtol 1000 (itl4 10 and 50) | osc, ss_cold, schematic | 97 us | vret |
| chgtol 1e-12 | osc, ss_cold, schematic | 160 us | ib7 of the slicer |
| trtol 300 | osc, ff_hot, extracted core | 120 us | s of the slicer |
| trtol 300 | osc, ss_cold at 3.6 V, extracted core | 6 us | en |
| trtol 300, rshunt 1e12 | the same deck | 95 us | vret |
| trtol 100 | quad, ss_cold, extracted core, 2 of 8 samples | 7 us | en |

trtol 100 and 200 ran through the two extracted decks that stopped at trtol 300, at 1.5 to
2 times less cost than the default, but a sign-off run holds about a hundred whole-circuit
runs, and any one that stops fails its rows. The default trtol has stopped none, so it stays.
A maximum step of 20 ns with trtol 15 moved the frequency by 0.32% and THD of VO1 by 0.03
points, and trtol 15 and 50 alone saved only 6 and 12%.

Two changes cut the cost instead:

- The slicer's level shift now copies the latch's two currents into thin-oxide diodes and
  compares them on the VDDD side, in place of a 3.3 V gain stage, two inverters and a
  cross-coupled shifter. The osc deck at tt took 253 s with 7116 rejected steps, against
  342 s and 9797, with the same figures (frequency 1.0015 MHz, THD 0.3255 and 0.3918%,
  quadrature 0.0435 degrees). The slicer bench reads 31 ns of delay, 49.9% duty and 17 to
  21 mV of hysteresis at the three corners (build/cost/scm/sl_tt, sl_ss, sl_ff).
- The trim bench's runs that give only a frequency (code 16 for the proposal, and the
  proposal with its two neighbours) stop at 100 us, where the frequency is within 0.02% of
  its 160 us value at the three corners. The chosen code then runs in full beside the held
  points, so the error row reads the full run.

With the default trtol the extracted core cost 1.5 times the schematic (see the drawn core
in the README). With trtol 1000 it cost 1.06 times (161 against 152 s at tt), so most of
that extra cost is rejected steps too.

### A slicer without a latch

The slicer still cost more than the rest of the circuit. On its own, on a 1 MHz, 1.0 Vpp
sine for 20 us (40 FOUT edges, 2000 points at the 10 ns ceiling), the latch, the thin-oxide
comparison and the two inverters took 4130 accepted and 1132 rejected points at tt, about 53
and 28 per edge. Cut apart on that bench, the comparator with its latch alone cost nothing
(2010 and 0), the two PMOS copies of its currents into resistors cost 600 and 474, and the
thin-oxide comparison and the inverters the rest. ngspice sizes each step from the
truncation error of every charge, against a tolerance set by that charge and its own
current. A node that snaps, or a diode that is let go and woken again, therefore asks for
sub-nanosecond steps however little it carries. More capacitance on o or fb, a weaker
driver, trap, trtol 20 or chgtol 1e-13 each moved the count by under 30%.

We rebuilt the slicer without a latch. A 2.5 uA pair with diode loads sends half copies of
its two currents to the thin-oxide diodes as before, and FOUT itself is the node where they
are compared, so it ramps at their difference into its load. Resistors of 15 and 35 kOhm
between the output devices and FOUT round off its arrival at each rail. The hysteresis
comes from a 1 uA sink on the a side, switched by the pull-down's drain, which stays low
while FOUT creeps up ahead of an edge. Standing sinks of 0.3 uA keep both diodes and their
copies conducting. The output fingers match the diodes' width, since a 2 um device against
a 0.5 um diode copied 45% high at ss_cold and moved the threshold by about 20 mV.

| Run | Old slicer | New slicer | No slicer |
|---|---|---|---|
| 20 us block run, tt (accepted, rejected) | 4130, 1132 | 2127, 234 | |
| 20 us block run, ss_cold and ff_hot | 4087, 1068 and 4127, 1124 | 2124, 172 and 2109, 185 | |
| osc deck at tt to 80 us (CPU s; accepted, rejected; iterations) | 183; 12536, 2455; 48463 | 103; 8397, 444; 25780 | 82; 8243, 128; 22819 |

The three 80 us runs ran side by side on a shared machine (build/slicer2/whole,
whole_base and whole_noslice), so their CPU times compare only with each other. On the 140
us osc deck at tt the new slicer moved the frequency by 0.001%, THD of VO1 and VO2 by 0.003
and 0.001 points and the amplitudes by 0.05%, and the supply current fell by 4.5 uA
(build/slicer2/osc_tt against the old slicer by hand in build/slicer2/osc_tt_old).

The price is slower, softer edges. FOUT takes 95 to 105 ns to rise and 107 to 150 ns to
fall (10 to 90%) at the corners and crossings, monotonic, against 0.6 ns before, and the
delay rose from 31 ns to 59 to 71 ns. Between edges FOUT sits 43 to 51 mV above VSS and 32
to 37 mV below VDDD. With VO1 held at VCM it rests high at 0.81 to 0.87 of VDDD instead
of at the rail, and the slicer then draws 6 to 8 uA from VDDD (step
runs in build/slicer2, not a bench). Its VDD current fell from 9.7 to 5.1 uA. The meter
synchronises FIN in two flops, so the slow edges reach its counter as clean single steps.

### Fewer and shorter runs

The clean CI run of commit 0f7924d took 481 CPU-minutes, of which about 455 went into
whole-circuit runs (about 10400 us of simulated time over the corners). Its own osc and trim
tables, cut short at each time and measured again by scripts/measure.tcl, show how much of
each run the figures need:

| Run | Stop (us) | Frequency (MHz) | THD VO1, VO2 (%) | VO1 (Vpp) |
|---|---|---|---|---|
| osc, tt | 80 | 0.99950 | 0.239, 0.272 | 0.914 |
| osc, tt | 140 | 0.99894 | 0.322, 0.376 | 1.001 |
| osc, tt | 160 | 0.99892 | 0.324, 0.379 | 1.004 |
| osc, ss_cold | 80 | 0.80122 | 0.312, 0.443 | 0.892 |
| osc, ss_cold | 140 | 0.80086 | 0.395, 0.476 | 0.990 |
| osc, ss_cold | 160 | 0.80084 | 0.400, 0.480 | 0.995 |
| osc, ff_hot | 80 | 1.26996 | 0.338, 0.489 | 0.964 |
| osc, ff_hot | 140 | 1.26952 | 0.387, 0.583 | 1.009 |
| osc, ff_hot | 160 | 1.26952 | 0.388, 0.584 | 1.009 |
| trim chosen, ss_cold | 80 | 1.00698 | 0.414, 0.372 | 0.877 |
| trim chosen, ss_cold | 140 | 1.00602 | 0.559, 0.544 | 0.993 |
| trim chosen, ss_cold | 160 | 1.00598 | 0.564, 0.551 | 0.998 |
| trim held 85 C 3.0 V, ss_cold | 140 | 0.98430 | 0.646, 0.715 | 0.993 |
| trim held 85 C 3.0 V, ss_cold | 160 | 0.98428 | 0.652, 0.722 | 0.998 |

At 140 us the osc figures stay inside our bar (THD within 0.005 points, frequency within
0.003%, quadrature within 0.0002 degrees), the amplitudes within 0.5%, and the trim runs'
THD within 0.008 points. At 80 us the frequency is within 0.06% at code 16 and within 0.11%
at the trim bench's other codes and points. So:

- osc, and the trim bench's chosen and held runs, stop at 140 us in place of 160.
- The trim bench's frequency runs (code 16 and the proposal with its neighbours) and the
  model bench's whole-circuit run stop at 80 us in place of 100. Every code moves alike, so
  the choice between neighbours 1.8% apart does not change, and the error row reads the
  chosen code's full run.
- The start-up cases run as two EN sequences in place of five separate runs. start0 starts
  at code 0 from EN at 40 us, lowers EN at 140 us, steps TRIM to 31 at 141 us and raises EN
  at 156 us. start31 does the same from 31 to 0, then lowers EN for 5 us at 256 us for the
  restart. That is 617 us a corner in place of 810. The starts after a TRIM step match
  the separate starts from power-up that the sequences replace: 29.47 us and 0.05% up to
  31 at tt, 30.81 us and 0.12% at ss_cold, 24.51 us and 12.86% at ff_hot, against 29.5,
  30.8 and 24.5 us from power-up (signoff sim of both benches at the three corners,
  build/seq1). The restart is now at code 0, where it reads 32.2 us and 0.12% at tt.
- The testmode bench raises START 40 us after EN in place of 60. Its figure compares the
  count with the edges of the same waveform, so it needs a clean FOUT, not a settled
  frequency (count_error 0 with 13 edges in the gate at tt, build/mt1).
- The osc point at ss_cold and 3.6 V (the own row amp_cold_high_supply) goes. The trim
  bench's held run at -40 C and 3.6 V on the ss process covers that crossing at the trimmed
  code, not at code 16.

With the slicer without a latch and these cuts, the clean CI run took 2424 s and 280
CPU-minutes (README, running), against 4561 s and 481. On a quiet machine the osc run at tt
(140 us) now takes 180 CPU-seconds, 1.3 s per simulated microsecond, and testmode at tt 186
(its 10 MHz clock adds about 6400 time points over the gate). The whole-circuit runs hold
about 9200 us of simulated time, and the 40 us power-up ahead of EN in each of some 90 runs
is about 40% of it. Those microseconds run at the 10 ns ceiling like the rest. An
operating-point start at full supply with EN low, in place of the ramp, would save most of
them, but on the osc deck at tt the operating point failed dynamic and true gmin stepping
(a singular matrix at xvdiba2.n1) and was stopped during source stepping, so every run
keeps its power-up.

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
- Code 0 stayed about 6% under code 16 (0.938 at tt, 0.952 at ss_cold), and code 0 at
  ss_cold overshot by 17%. Code 31 read 1.03 at ff_hot by the preset bench, yet its start
  overshot by 29% there (same run).
- The cause of the low code 0 was not the bank copy: a block bench at tt gives the core's gm
  at codes 0, 16 and 31 as 0.759, 1 and 1.293 of code 16 and I_T as 0.765, 1 and 1.291
  (build/preset/bcmp_tt). The slope servo was unstable. With 1 pF on so it crossed near 7 MHz
  with about -5 degrees, and at code 0 with EN low r and rb swung 0.25 V each way at about
  7 MHz, so V_C averaged 60 to 90 mV low (build/preset/s0_tt, pl0_tt). The presetpm bench
  had hidden this: it held r through a 0 V source into its own VCMZ diode, so the mirror
  current moved the servo's reference in phase and gave a false reading at DC. r is now left
  to its own unit. 8 pF with a 4 kOhm rppd zero gives 71.9, 75.3 and 68.9 degrees at tt,
  ss_cold and ff_hot (build/preset/pm1_*), and code 0 at tt then reads 1.011.
- The same limit cycle ran on while EN was high. The replica units' gates sit on V_C, and
  they coupled it into V_C as 5.03 mV peak to peak at 7.8 MHz in the agcloop bench at
  ss_cold, which was the agc_vc_ripple miss of the clean CI run of 6767e2c. Its 2 MHz part
  was 0.21 mV (build/loop/wave3_ss_head). With the new compensation V_C reads 0.73 mV
  (build/loop/wt_ss_cold). What is left is mostly at the oscillation frequency, from the
  unequal halves of the full-wave detector.
- The 29% overshoot at code 31 at ff_hot came from the release edge, not the preset level.
  When act fell in a few ns, VCMZ dipped from 0.90 to 0.73 V within 5 ns as the z2 hold let
  go, and the first period came out at 1.30 Vpp (build/preset/d31_ff, rel_ff). Limiting the
  fall of act to about 0.6 uA (xglim) spreads the release over 0.3 us. The dip falls to
  37 mV and the overshoot to 7.9% (build/preset/st31_ff_b). I_T at 3.35 um gave 13.7% there
  and 3.4 um was kept.
- A tilt over the codes is left. The replica's window runs one way from VCMZ to VZPRE, and
  where V_C is low MR1 leaves triode in the upper half of that window, so the chord reads the
  R_M conductance high: 3.8% at V_C 2.1 V and 10.5% at 1.9 V (build/preset/rmcmp_tt). A
  window centred on VCMZ needs a level below VCMZ and more mirror copies. With the final
  sizes the preset bench reads 1.036, 1.100 and 1.090 at codes 0, 16 and 31 at tt, 0.930,
  1.028 and 1.087 at ss_cold and 1.101, 1.104 and 1.061 at ff_hot (build/preset/p2_tt,
  h_p_ss, h_p_ff). start0 at ss_cold overshoots by 0.32% (st0_ss_c) in spite of the 0.930.
- The power-on delay waits for the preset at code 0, the slowest case. From the start of
  the 10 us ramp, V_C is within 1% of its preset at 22.6, 28.5 and 15.4 us at tt, ss_cold and
  ff_hot (build/preset/s1_*). The delay was 28.8 and 34.6 us at tt and ss_cold. A 0.5 um
  charging device in place of 0.4 um releases at about 24.5 and 30 us, which leaves about
  2 us, so it is not cut further. poweren then reads 59.9 us at tt and 67.9 us at ss_cold
  (build/preset/pe_tt_c, pe_ss_c), since the start-up after release takes 35 to 38 us.

- The quad samples that died had V_C presets far above equilibrium. Over the replica's own
  devices the V_C spread came from many terms of 20 to 50 mV each at tt: the replica's
  triode devices about 48 mV, the I_T chain 43, the references 39, the servo's mirror 34, the
  integrator's amplifier 30, the servo 23, the diodes 12 and the bias 8 (estimated per
  group of devices). Each triode device of the replica units is now
  three strings of three of the core's own device (the same W/L at nine times the area),
  and xbi, xbr, xbe and xmt are longer and wider at the same ratios.
- Fourth attempt, a window centred on VCMZ: a third level VZNEG 0.12 V below VCMZ (a copy
  of ib through an equal R_Z), the lower unit held there while EN is low, and I_T doubled.
  In its `make test` run (run centred) 16 of 24 quad samples settled, against 11 before,
  and the presetmc bench read all eight samples at tt, 0.956 to 1.118. But the preset at
  ss_cold fell to 0.906, 0.952 and 0.988 at codes 0, 16 and 31 (1.050 at code 16 at tt,
  1.093 at ff_hot), code 31 at ss_cold overshot by 12.9% after a TRIM step, the trim bench's
  held point at -40 C and 3.6 V at ss_cold overshot to 1.72 Vpp, wound V_C up to the rail and
  stopped oscillating, and the agcloop deck at tt no longer found its operating point. The
  centred window was dropped.
- Fifth attempt, the larger devices on the one-sided window from VCMZ to VZPRE: with xmt at
  6.6 um the preset bench read 0.971, 1.004 and 1.005 at tt, 0.913, 0.944 and 0.970 at
  ss_cold and 1.025, 1.035 and 1.012 at ff_hot (run bd6), the smallest spread over codes
  and corners of all versions, but low. xmt at 7 um reads 1.007, 1.066 and 1.073 at tt,
  0.905, 0.962 and 1.006 at ss_cold and 1.085, 1.106 and 1.084 at ff_hot (`make test` run
  bd7). 17 of 24 quad samples settle there within 35 us of release (0.08 to 1.22
  degrees), the code 31 start and the TRIM step up overshoot by 2.5% at most, and power-up
  with EN high starts within 58.0 us.
  The presetmc bench reads 0.958 to 1.106 in seven samples and 1.364 in sample 3, whose
  quad run at tt dies. The corner spread at code 16 (0.962 to 1.106) nearly fills the 0.15
  window, so I_T was not raised further for ss_cold. Sample 3, with the highest preset,
  dies within 10 us of release at every corner. Samples 2, 5 and 8 at ff_hot and sample 1
  at ss_cold were still moving when the quad run ended 35 us after release.
- Three of those samples were run again to 120 us with V_C, det and rep recorded (run
  diag). In sample 2 at ff_hot the preset sits 0.14 V above the settled V_C of 2.546 V: the
  precharge burst of 1.1 Vpp dies within 5 us, V_C integrates down at about 8 mV/us while
  det sits 0.29 V under rep, and the envelope grows back and settles by about 80 us, 40 us
  after release. Sample 3 at tt sits 0.27 V above; it dies, V_C integrates down at about
  6 mV/us, and the envelope returns only at 92 us with an overshoot to 2.0 Vpp. Sample 1 at
  ss_cold sits 0.07 V below; it overshoots to 1.93 Vpp and still reads 1.03 Vpp at 115 us.
  The quad run had been cut to 35 us after release to save time, shorter than the 60 us
  start-up the specification allows, so the samples that start within that time were not
  read. It now ends 60 us after release. In the `signoff sim` run q100 at the three corners
  21 of 24 samples settle (0.05 to 1.22 degrees), and only sample 3 fails at every corner;
  the 24 runs took 42.6 CPU-minutes.
- Sixth attempt, on top of the fifth: input pairs and loads at four times the area in the
  slope servo, the integrator's amplifier and the two followers, whose offsets move the
  window. The presetmc bench's spread over its eight samples fell from 0.133 to 0.097 (one
  sigma), and sample 3 from 1.364 to 1.264, but 16 of 24 quad samples settled against 17:
  sample 8 at tt and at ss_cold and sample 6 at ff_hot newly failed, and samples 2 and 5 at
  ff_hot newly settled. The servo's margin fell to 61.3 degrees
  at ff_hot (runs a6_mc, a6_pre and a `make test` stopped once the quad rows were in). It
  was dropped. Read 60 us after release (run a6_q100, once the quad run had been
  lengthened), the same circuit settles 22 of 24 samples (0.05 to 1.22 degrees; sample 3
  fails at tt and ff_hot) against 21 of 24 for the kept one. It was not taken up: the servo
  would first need its compensation retuned for the larger pair, since its margin fell by 7
  to 10 degrees at the corners and the crossing ss_bcs had only 62.7 degrees to give.

## R_M over the trim range

- The held point of the slow corner's trimmed code (code 29, 85 C, 3.0 V) needed
  V_C = 2.84 V, which left 0.16 V under VDD. A block bench sweeps one R_M unit's slope against
  V_C at z = VCMZ with the real bias and references, and gm at every code
  (build/headroom/rmvc.sp, rmvc2.sp). Calibrated on the 25 whole-circuit V_C values of the
  full sign-off run build/pre, it predicts the whole circuit within 6 mV.
- A shorter R_M everywhere cannot cover both ends. At L = 7 um the slow hot point has 0.345 V,
  but the fast corner at -40 C, 3.0 V and code 1 needs V_C = 2.00 V, where the top of the z1
  swing leaves triode, and THD of VO2 rose to 2.55% against 1.03% at L = 8 um
  (build/headroom/L7_ff_m40_3p0_c1). Mobility roughly halves from -40 to 85 C.
- R_M therefore gains a fifth unit from code 24 up (TRIM[4:3] = 11), placed in rm_return on
  its output, with its gates switched so that no switch carries signal current. A fifth
  mirror leg, switched at its gate outside the servo loop, returns its DC, and the preset
  cuts I_T to 4/5 by a switched diode leg. The slow hot point then needs V_C = 2.550 V, which
  leaves 0.450 V (build/headroom/trimrm_c29_ss_85_3p0). Over every code and held point the
  block bench gives V_C from 2.088 to 2.705 V. Frequency at codes 24 to 31 falls by about
  0.3%.
- A quarter-unit replica for the fifth unit's return put its gate capacitance on the replica
  node, and the return servo's margin fell from 65.8 to 58.7 degrees at ss_cold. The switched
  leg outside the loop keeps 65.8 degrees and 0.028 uA of error
  (build/headroom/trimrm_rmretext_ss_cold, trimrm_rmretext2_ss_cold).
- Code 0 at ss_cold needs V_C = 2.197 V, below the triode edge (unit HD2 3.8%), which
  explains the 2.44% THD of VO2 of the start0 run at ss_cold in build/pre.

## Model

- The model carries gm1 and gm2 at code 16 with the 32-code table of one bank, a
  first-order lag on each transconductor, C1, C2, R_S and the z-node parasitics (about
  0.20 pF on z1 and 0.06 pF on z2, with the fifth R_M unit's from code 24), each buffer as
  beta with a second-order response, R_M against V_C, the detector, the integrator, the EN
  holds and the code-scaled V_C preset. Every parameter comes from a block deck at the
  bench's corner. None is fitted to a whole-circuit run.
- The first block decks fed the blocks from ideal 5 uA sources. At ss_cold the real bias
  gives 3.84 uA, and with the ideal source beta read 2.9% high, the buffer's lag 2.5 degrees
  where the real bias gives 4.65, and gm 2.3% high, which put the model about 5% off. The
  model's decks now take bias_cgm and vcm_ref themselves.
- Gear integration at 5 ns steps read the model's frequency 0.06% low at 1.3 MHz, so the
  model runs use trapezoidal integration.
- The model against the transistors at code 16 (100 us whole-circuit run of the model bench):
  1.0030 against 0.99917 MHz at tt (0.38%), 0.80244 against 0.80102 at ss_cold (0.18%) and
  1.2770 against 1.2697 at ff_hot (0.58%), in `signoff sim` runs copied to
  build/model_work/runs/model_*.
- The largest step of the model's sweep first read 1.79% at tt. ngspice prints a frequency
  under 1 MHz as an integer, and Tcl divided two such values as integers, so every step
  below 1 MHz read 0 and a falling step read 100% (seen with the planted trim-leg fault,
  build/lead/fault_model_tt). The division is now in floating point, a test reads the step of
  an integer-printed sweep. The model sweep kept as that test's input, from tt, steps by at
  most 1.81%.

## Test-mode meter

- Icarus runs only one d_cosim instance in an ngspice run ("This VVP simulation has already
  run and can not be reused"), so the tester and the meter share one instance in the
  bisection bench, and only CLK, FIN, EN and TRIM cross the bridges.
- The model's FOUT sits at exactly VDDD/2 while EN is low, and a bridge with two thresholds
  fed an unknown into the counter. The bridge into the meter has one threshold at 0.6 V.
- The gate counts a FIN edge that comes after the first CLK edge that sees START high and no
  later than GATE_CYCLES edges after it. DONE rises two CLK edges after the gate closes,
  because of the synchroniser.

## Open failures

Figures from the clean CI run of commit 502978c, unless a run is named.

- With the kit's mismatch the replica preset does not hold every sample inside the window.
  21 of the 24 quad samples settle within the 60 us start-up (0.01 to 1.10 degrees). Sample
  2 does not at tt and ff_hot, nor sample 1 at ss_cold. Sample 2's preset reads 1.220 of
  equilibrium in the presetmc bench at tt, whose other seven samples read 0.963 to 1.114,
  and its envelope dies after release and returns about 45 us later at tt and 55 us later
  at ff_hot. xrz put the mismatch draws on other devices, so these are not the samples of
  earlier runs. In the clean run of a97a6cb on the same machine sample 3 read 1.364 and
  failed at every corner, and at tt its envelope returned only 52 us after release (run
  diag). Before the larger devices, 11 settled within 35 us, and samples 1, 2, 3 and 8 at
  every corner and sample 4 at ss_cold died with presets far above equilibrium (2.74 V
  against about 2.40 V in tt sample 1, build/diag/q). With the servo in its limit cycle, 21
  of 24 had settled, since the cycle pulled V_C low. The replica sees neither VDIBA1's own
  gm mismatch nor the core.
- preset_code0 and preset_code16 read 0.905 and 0.963 at ss_cold, where the preset lies 0.07
  to 0.10 under tt at every code.
- The agcloop stand-in, with its R_M sense points mended, reads the preset at 1.19 to 1.32
  of its equilibrium and misses settling and overshoot (amplitude loop, above). Before the
  mend it read 1.26 at ss_cold and settled in 40.57 us. An equilibrium that follows R_DEG
  with its rhigh ends read 1.34 and overshot by 37.7% (build/agcfix), and one taken from two
  copies of the core at DC read 1.12 to 1.32, since neither carries the loop's excess phase.
- The clean CI run of commit 502978c took 2873 s and 317 CPU-minutes, against 30 minutes
  and 150. The clean run of a97a6cb took 2909 s and 329 CPU-minutes on the same machine,
  where its own session had measured 2059 s and 236, so the machine was slower. Earlier:
  1791 s and 205 CPU-minutes with the quad run 25 us shorter, 2424 s and 280 for the slicer
  commit's run, 481 CPU-minutes for the one before. The trim bench's 27 runs and the 24
  quad samples hold more than half of the simulated time (counted on the slicer commit's
  run).
- VO1 sits about 79 mV below VCM at tt while VO2 is within 2 mV of it (means over the last
  ten periods of the osc run of `make plots`, with the slicer before this one). The slicer
  compares VO1 with VCM, so FOUT's duty cycle is off 50% on the whole circuit, although the
  slicer's block bench reads 51.4%.
  The meter counts edges and does not see it.
