# Livquad

Livquad is a 1 MHz quadrature sine source for an impedance-sensor readout, built in IHP
SG13G2 on sg13_hv devices at 3.3 V (3.0 to 3.6 V, -40 to 85 C). Two outputs, VO1 and VO2,
are 1.0 Vpp sines around VCM with VO2 leading VO1 by 90 degrees. They drive the sensor
excitation and the I/Q demodulator, so their distortion is the main figure.

The core is the two-VDIBA MOS-C oscillator of "VDIBA-based sinusoidal quadrature oscillator"
(O. Channumsin, W. Tangsrirat, section "Circuit description"): two VDIBA cells, two grounded
cap_cmim capacitors and a grounded resistor R_M of two triode NMOS (the Han-Park pair). R_M
sets the condition of oscillation, the transconductances set the frequency, and an amplitude
loop holds the outputs at the setpoint. A constant-gm reference on rppd biases the whole
circuit, a 5-bit trim sets the frequency, and a slicer gives a 1.2 V clock for the test-mode
frequency meter.

## Block diagram

```
            +------------------------- VO2 (w of VDIBA1) ---------------------+
            |                                                                 |
 VO1 ->[p] VDIBA1 [z]--z1--+-- C1 (cap_cmim)       VO2 ->[n] VDIBA2 [z]--z2--+-- R_S -- C2
 VO2 ->[n] gm(TRIM)        +-- R_M (V_C)           VCM ->[p] gm(TRIM)        +-- hold to VCMZ
           [w]-> VO2       +-- rm_return                     [w]-> VO1
                           +-- hold to VZPRE                   |
                                                               +-> peak_det -> agc_int -> V_C
                                                               +-> slicer -> FOUT (VDDD)
 bias_cgm: seven 5 uA legs      vcm_ref: VCM = 0.58 VDD, VCMZ = V_T + 0.32 V, VZPRE
 trim_bank (one per VDIBA): TRIM[4:3] thermometer output legs, TRIM[2:0] binary diode legs
 rm_return: returns R_M's DC current into z1, and adds a fifth R_M unit from code 24 up
 preset: internal enable (EN and a power-on delay), V_C preset from an R_M replica whose
         current follows the code through its own trim bank
```

Each VDIBA gives i_z = gm (v_p - v_n) and w = VCM - 3 (v_z - VCMZ). The characteristic
equation is s^2 C1 C2 + s C2 (G_M - beta gm1) + beta^2 gm1 gm2 = 0, so the loop oscillates
where G_M = beta gm1, at w0 = beta sqrt(gm1 gm2 / (C1 C2)). Both banks take one code, so
gm1 = gm2 at every code and the balance does not move with the trim.

## Results

Every whole-circuit figure below is on the extracted core (the drawn VDIBA in both places,
the other blocks as schematics), from the clean CI run of commit 502978c, which set the
buffer's series resistor on Cc to 1/gm (`signoff run signoff/livquad.toml` in a fresh
clone), whose time is given under Running. Model figures are marked. Rows not met stand in
`signoff/pending` with their reasons. The datasheet, `doc/datasheet.md`, gives the same
figures for a designer who integrates the IP.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| main_tt, main | frequency at code 16 (MHz) | 0.97 to 1.03 at tt, 0.75 to 1.30 | 0.9974 | 0.7997 | 1.2675 |
| thd_vo1_tt, thd_vo1 | THD of VO1 (%) | 1 at tt, 2 | 0.31 | 0.40 | 0.37 |
| thd_vo2_tt, thd_vo2 | THD of VO2 (%) | 1 at tt, 2 | 0.37 | 0.48 | 0.57 |
| amp_vo1, amp_vo2 | amplitude (Vpp) | 0.9 to 1.1 | 1.002, 0.992 | 0.995, 0.994 | 1.010, 0.989 |
| balance | VO2 against VO1 (dB) | 0.5 | 0.09 | 0.01 | 0.18 |
| startup | EN to 90% of final, EN 30 us after the ramp ends (us) | 60 | 31.7 | 15.7 | 27.3 |
| overshoot | envelope overshoot, without mismatch (%) | 10 | 0.07 | 0.11 | 3.99 |
| idd | supply current, VDD and VDDD (mA) | 0.7 at tt | 0.569 | | |
| quad | quadrature error with mismatch (deg) | 3 | not met, see pending | not met | not met |
| trim_error | best of three codes from 1.00 MHz (%) | 1.5 | 0.26 (code 16) | 0.36 (code 30) | 0.63 (code 2) |
| trim_held | that code over -40 to 85 C and 3.0 to 3.6 V (%) | 4 | 2.38 | 2.49 | 2.98 |
| trim_untrimmed | code 16 from 1.00 MHz (%) | reported | -0.21 | -20.0 | 27.5 |
| trim_step, model | largest step of the 32-code sweep (%) | 2 | 1.80 | 1.81 | 1.80 |
| trim_reach_low, _high, model | lowest and highest frequency (MHz) | below and above 1.0 | 0.764, 1.284 | 0.612, 1.028 | 0.972, 1.635 |
| model_freq | model against transistors at code 16 (%) | 3 | 0.33 | 0.18 | 0.40 |
| model_settle, model | amplitude-loop settling to 2% (us) | reported | 54.6 | 59.2 | 28.4 |
| testmode | meter count against FOUT's edges in its gate (counts) | 1 | 0 | 0 | 0 |
| meter_failures, meter_reset, meter_reads | meter bench around the model (tt only) | 0, 0, 6 | 0, 0, 5 | | |
| flow_violations, setup and hold slack | meter through the stock flow, 5% derate (ns) | 0, positive | 0 violations; slow 78.77 and 0.297, fast 79.49 and 0.124 | | |
| amp_vo1_trimmed, amp_vo2_trimmed | amplitude at the trimmed code (Vpp) | 0.9 to 1.1 | 1.002, 0.992 | 0.994, 0.971 | 1.008, 1.004 |
| balance_trimmed | (dB) | 0.5 | 0.09 | 0.21 | 0.03 |
| buffer_pm | buffer phase margin (deg) | 60 | 64.2 | 65.5 | 62.3 |
| agc_pm | integrator amplifier phase margin (deg) | 60 | 95.2 | 100.4 | 90.8 |
| bias_start | bias at 90% after a 10 us ramp (us) | 20 | 6.09 | 6.99 | 5.53 |
| trim_held_amp_low, _high, _thd, _balance (own) | held amplitude (Vpp), THD (%), balance (dB) | 0.9 to 1.1, 2, 0.5 | 0.984 to 1.007, 0.57, 0.16 | 0.961 to 0.999, 0.70, 0.29 | 0.998 to 1.012, 0.83, 0.08 |
| vc_headroom, vc_headroom_code31 (own) | VDD less V_C, held and at code 31 (V) | 0.3 | 0.49, 0.76 | 0.41, 0.52 | 0.80, 0.85 |
| start_code0, start_code31 (own) | start-up at codes 0 and 31 (us) | 60 | 30.9, 29.6 | 20.6, 20.1 | 24.4, 23.3 |
| overshoot_code0, overshoot_code31 (own) | (%) | 10 | 0.13, 0.05 | 0.20, 0.08 | 0.02, 0.02 |
| restart_startup, overshoot_restart (own) | after EN low for 5 us, code 0 (us, %) | 60, 10 | 29.6, 0.12 | 18.9, 0.17 | 25.4, 0.02 |
| trim_step_up_startup, _overshoot (own) | TRIM 0 to 31 while EN is low (us, %) | 60, 10 | 29.6, 0.05 | 20.1, 0.08 | 23.3, 0.04 |
| trim_step_down_startup, _overshoot (own) | TRIM 31 to 0 while EN is low (us, %) | 60, 10 | 30.9, 0.13 | 20.6, 0.20 | 24.4, 0.02 |
| poweren_startup, poweren_overshoot (own) | EN tied high, 10 us ramp, from the ramp's start (us, %), a record of a use that is not supported | 60, 10 | 58.1, 0.11 | 56.8, 0.22 | 49.0, 8.62 |
| preset_code0, _16, _31 (own) | G_pre / G_eq | 1.0 to 1.15 | 1.008, 1.069, 1.079 | 0.905, 0.963, 1.010 (codes 0 and 16 not met) | 1.087, 1.111, 1.092 |
| preset_mismatch (own) | G_pre / G_eq, 8 samples at tt | 1.0 to 1.15 | not met: 0.963 to 1.114 in seven, 1.220 in sample 2 | | |
| preset_servo_pm (own) | slope servo of the preset (deg) | 60 | 70.7 | 74.3 | 67.9 |
| rm_servo_pm (own) | R_M return servo margin (deg) | 60 | 74.1 | 65.8 | 79.4 |
| trim_span, trim_gm_step (own) | gm span and largest step (%) | 1.70, 1.9 | 1.702, 1.83 | 1.701, 1.84 | 1.702, 1.83 |
| detector_error (own) | detector and replica error (mV) | 10 | 0.12 | 1.44 | -0.43 |
| agc_loop_settle, agc_loop_overshoot (own) | envelope stand-in (us, %) | 40, 10 | not met: 51.0, 55.3 | 51.1, 19.5 | 41.1, 70.2 |
| agc_vc_ripple (own) | V_C ripple, settled (mV) | 2 | 0.74 | 0.78 | 0.81 |
| vcmz_follower_pm, vzpre_follower_pm (own) | (deg) | 60 | 80.0, 98.8 | 83.4, 103.7 | 76.6, 94.9 |

The slicer rows (8 edges, 59 to 70 ns, 50.6 to 52.1% duty, 31 to 38 mV of trip-point
difference on a 10 mV/us triangle), the detector margins (67 to 76 degrees),
bias_slow_start and the R_M return's error rows are met at every corner in the same run. The
quadrature error at code 16 without mismatch is 0.15 degrees at tt, 0.28 at ss_cold and 0.62
at ff_hot (osc bench). With mismatch 21 of 24 samples settle within the 60 us start-up, at
0.01 to 1.10 degrees. Sample 2 at tt and ff_hot and sample 1 at ss_cold do not. Sample 2's
V_C preset reads 1.220 of equilibrium in the presetmc bench at tt, and its envelope dies after
release and returns only about 45 us later at tt and 55 us later at ff_hot. Sample 1 at
ss_cold first overshoots to about 2 Vpp, then dies and returns (the quad runs' tables).

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply and ground |
| VDDD | supply | 1.2 V | slicer output supply (1.08 to 1.32 V) |
| EN | in | 3.3 V CMOS | low holds z1, z2, the detector and V_C at their presets, high runs |
| TRIM[4:0] | in | 3.3 V CMOS | frequency code for both banks, 16 at mid range |
| VSET | in | analog | amplitude setpoint, VSET - VCM = 0.50 V for 1.0 Vpp |
| VCM | out | analog | output common mode, 0.58 VDD, for gates only |
| VO1, VO2 | out | analog | quadrature outputs, VO2 leads |
| FOUT | out | 1.2 V | VO1 sliced and shifted to VDDD, edges of about 100 ns, into a synchroniser |

The output loads (10 kOhm in parallel with 10 pF on each output) must return to the front
end's own VCM-level node, never to VSS or to the VCM pin.

## Operation

- The internal enable is EN and a power-on delay, which releases about 24.5 us after the
  supply ramp starts at tt and about 30 us at ss_cold. The holds, the detector reset and the
  preset act while it is low (release times from the preset work runs build/preset/pe_tt_c
  and pe_ss_c).
- EN must be driven, and should rise at least 30 us after both supplies are within their
  operating range, when the bias, the references and the V_C preset have settled. The
  benches ramp both supplies in 10 us and raise EN at 40 us.
- EN tied high is not supported. The power-on delay is a timer and not a supply monitor, so
  with EN tied high the part can start before the preset has settled. A 200 us ramp and a
  10 us outage fail at tt, and a fast ramp from a discharged part overshoots past the
  specification's 10% at ff, 3.0 V and 85 C (runs at code 16 outside CI, which has no bench
  for them). After an outage, take EN low and raise it again 30 us after the supplies are
  back.
- EN low for 5 us is enough for a restart (the last EN pulse of the start31 bench, at code
  0).
- TRIM may change only while EN is low, and EN may rise 15 us after the change. The start0
  bench starts at code 0, then lowers EN, steps TRIM to 31 and raises EN 15 us later, and
  the start31 bench does the same from 31 to 0. Each start after a step matches the start
  at that code from power-up within 0.01 us.
- A frequency count (START of the meter) should come at least 60 us after EN rises.

## Tools

- `signoff` is required. It is the project's sign-off and judges every row of the
  specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.
- ngspice 45 with the kit's OSDI models and XSPICE's d_cosim, Tcl 8.6 and GNU make.
- OpenVAF, which compiles the behavioural model `model/livquad.va` (`make model`).
- Icarus Verilog 13 (iverilog, vvp and its ivlng co-simulation library for ngspice), which
  runs the meter's testbenches and co-simulates the meter RTL with the model and with the
  transistors.
- Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, which
  take the meter through the kit's stock flow (`make flow`). The flow's own `make lvs` is
  not used.
- gnuplot, for `make plots` only. The target installs Debian's gnuplot-nox where it is
  missing.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Drawn core

![vdiba layout](doc/vdiba_layout.png)

One VDIBA with its R_M pair is drawn by `layout/vdiba.py` from the kit's PCells: a
two-dimensional common-centroid input pair with dummies, the two output mirrors
interdigitated and folded into two rows each, the degeneration resistor as a matched string
(rhigh ends, rppd between), the R_F and R_A string sharing one segment and the two-segment
rppd in series with Cc, with substrate and well ties, wired on Metal4 tracks and Metal5
trunks. `make layout` writes build/gds/vdiba.gds, which is not committed. Its own
configuration, `signoff/vdiba.toml`, runs DRC, LVS and the buffer's phase margin on the
extracted block, and `layout/rules.py` measures LU.b and the wide-metal spacing rules.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer phase margin, extracted (deg, at least 60) | 64.19 | 65.46 | 62.26 |
| buffer phase margin, schematic (deg) | 66.72 | 67.81 | 64.99 |

The block is 92.7 by 298.5 um (27672 um2) with 1001 fF of extracted wiring. The extracted
figures are from `signoff run signoff/vdiba.toml` in the clean CI run of commit 502978c, and
the schematic ones from the buffer bench run with `--schematic` on the same commit (runs
build/schbuf). Both benches bias the VDIBA from bias_cgm and vcm_ref, as the top level
does.

The whole circuit runs the extracted core in both places, from Magic's netlist with the
parallel fingers merged by `scripts/merge_fingers.tcl` (`make extracted`). A first
comparison at tt on the circuit of the notes' trim work (old preset and old slicer), osc for
160 us, showed what the merge saves:

| Core | Frequency (MHz) | Quadrature (deg) | THD VO1, VO2 (%) | VO1, VO2 (Vpp) | CPU (s) |
|---|---|---|---|---|---|
| schematic | 1.0024 | 0.050 | 0.319, 0.384 | 0.980, 0.974 | 221 |
| extracted | 1.0007 | 0.198 | 0.319, 0.374 | 0.980, 0.969 | 671 |
| extracted, fingers merged | 1.0006 | 0.203 | 0.319, 0.374 | 0.980, 0.969 | 335 |

The CPU times were taken with other runs sharing the machine. On the circuit of the commit
that brought the extracted core into the whole circuit, the merged netlist cost about 1.25
times the schematic (303 against 243 s of wall time for the osc run at tt, build/cost/cmp_ext
and cmp_sch). Schematic against extracted on the present circuit, osc at code 16:

| Corner | Core | Frequency (MHz) | Quadrature (deg) | THD VO1, VO2 (%) | VO1, VO2 (Vpp) | Overshoot (%) |
|---|---|---|---|---|---|---|
| tt | schematic | 0.9988 | 0.059 | 0.312, 0.382 | 1.002, 0.995 | 0.08 |
| tt | extracted | 0.9974 | 0.152 | 0.311, 0.371 | 1.002, 0.992 | 0.07 |
| ss_cold | schematic | 0.8001 | 0.420 | 0.403, 0.508 | 0.994, 0.996 | 0.13 |
| ss_cold | extracted | 0.7997 | 0.278 | 0.396, 0.480 | 0.995, 0.994 | 0.11 |
| ff_hot | schematic | 1.2707 | 0.343 | 0.364, 0.556 | 1.011, 0.995 | 14.55 |
| ff_hot | extracted | 1.2675 | 0.620 | 0.370, 0.570 | 1.010, 0.989 | 3.99 |

The extracted core lowers the frequency by 0.14, 0.05 and 0.25% at tt, ss_cold and ff_hot,
and moves the quadrature error by +0.09, -0.14 and +0.28 degrees. THD moves by at most 0.03
points and the amplitudes by at most 0.6%. The start-up at ff_hot is the sensitive figure:
on the schematic core it overshoots by 14.55%, against the 10% of the overshoot row, where
the extracted core gives 3.99%. The schematic runs are `signoff sim
signoff/livquad.toml osc --corner C --schematic` (build/schcmp), the extracted ones are the
sign-off run of the Results.

## Running

| Command | What it does |
|---|---|
| `make test` | script tests, the drawn core with its rule script and its extracted netlist, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | writes build/gds/vdiba.gds |
| `make rules` | LU.b and wide-metal spacing on the drawn core, with the rule script's own tests |
| `make extracted` | Magic's netlist of the drawn core and the copy with its fingers merged |
| `make model` | compiles the behavioural model to build/model/livquad.osdi |
| `make rtl` | lints the meter RTL with Icarus and Yosys |
| `make flow` | the meter through the stock OpenROAD flow, with its slack at both corners |
| `make sim` | the whole circuit at typical (`osc` bench) with its table of figures |
| `make bench BENCH=quad CORNER=ss_cold` | one bench at one corner |
| `make plots` | runs its own simulations and draws the PNG plots in `doc/` |
| `make records` | the records too long for CI, written to `doc/records.md` |

`.ci/run` installs what is missing and calls `make test`, then prints the wall time and the
CPU time. The clean `.ci/run` of commit 502978c (a fresh clone, empty HOME) exited 0 after
2873 s (48 minutes) of wall time on this 8-core machine, with 317 minutes of CPU time (314
user, 3.6 system). Its verdicts were SIGNOFF OPEN for `signoff/livquad.toml` (73 of 79 rows,
every miss on the pending list, the three planted faults caught) and SIGNOFF PASS for
`signoff/vdiba.toml`. This is over the 30 minutes and about 150 CPU-minutes that CI is meant
to take (ci_cost in the pending list, which also gives the same machine's time for the commit
before); on 2 cores that is about 160 minutes, an estimate from the CPU time that was not
run. The clean `.ci/run` of commit a144e83, which changes documents and a comment only, gave
the same verdicts and figures in 4888 s of wall time and 525 CPU-minutes (521 user, 4.0
system) on a slower machine in a later session.

`make plots` drew every plot again on commit 502978c in 34 minutes of wall time, with other
runs sharing the machine during its first 10 minutes. Its CPU time was not measured. `make
records` at tt took 64 minutes and 159 CPU-minutes once on the working tree of the slicer
commit, and was not run again since.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top level `livquad` |
| `benches/` | ngspice decks, the shared whole-circuit fixture, the trim search and the crossing configuration |
| `layout/` | the drawn core's KLayout script, its picture and the rule script |
| `model/` | the behavioural model in Verilog-A |
| `rtl/` | the test-mode meter `livquad_meter` in SystemVerilog |
| `flow/` | the meter's design configuration and constraints for the stock OpenROAD flow |
| `scripts/` | Tcl measurement of the whole-circuit tables, the trim logic, the model's parameters, the finger merge, the flow and the plots |
| `tests/` | known-answer tests of the scripts, the meter's testbenches in `tests/meter/`, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design-review table, design notes, crossing runs, records and plots |
