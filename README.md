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
 preset: internal enable (EN and a power-on delay), V_C preset from an R_M replica whose
         current follows the code through its own trim bank
```

Each VDIBA gives i_z = gm (v_p - v_n) and w = VCM - 3 (v_z - VCMZ). The characteristic
equation is s^2 C1 C2 + s C2 (G_M - beta gm1) + beta^2 gm1 gm2 = 0, so the loop oscillates
where G_M = beta gm1, at w0 = beta sqrt(gm1 gm2 / (C1 C2)). Both banks take one code, so
gm1 = gm2 at every code and the balance does not move with the trim.

## Results

All figures are from the schematic (no drawn layout and no model yet), from the run of
`signoff run signoff/livquad.toml` in `make test` on commit 8c07042 (a clean clone, `.ci/run` with an empty HOME, 2150 s). Rows not met stand in `signoff/pending` with their reasons.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| main_tt, main | frequency at code 16 (MHz) | 0.97 to 1.03 at tt, 0.75 to 1.30 | 1.0008 | 0.841 | 1.220 |
| thd_vo1_tt, thd_vo1 | THD of VO1 (%) | 1 at tt, 2 | 0.31 | 0.33 | 0.34 |
| thd_vo2_tt, thd_vo2 | THD of VO2 (%) | 1 at tt, 2 | 0.38 | 0.39 | 0.52 |
| amp_vo1, amp_vo2 | amplitude (Vpp) | 0.9 to 1.1 | 0.980, 0.978 | 0.934, 0.937 | 1.029, 1.020 |
| balance | VO2 against VO1 (dB) | 0.5 | 0.02 | 0.03 | 0.08 |
| startup | EN to 90% of final (us) | 60 | 24.5 | 23.2 | 17.6 |
| overshoot | envelope overshoot (%) | 10 | 0.01 | 0.01 | 0.46 |
| idd | supply current (mA) | 0.7 at tt | 0.555 | 0.445 | 0.715 |
| quad | quadrature error with mismatch (deg) | 3 | not met, see pending | not met | not met |
| trim rows | trimmed frequency, held, amplitude, balance | see the specification | not met, see pending | not met | not met |
| buffer_pm | buffer phase margin (deg) | 60 | 63.2 | 62.8 | 62.8 |
| agc_pm | integrator amplifier phase margin (deg) | 60 | 94.9 | 100.1 | 90.5 |
| bias_start | bias at 90% after a 10 us ramp (us) | 20 | 5.95 | 6.90 | 5.35 |
| rm_servo_pm (own) | R_M return servo margin (deg) | 60 | 74.1 | 65.8 | 79.4 |
| restart_startup, overshoot_restart (own) | start-up (us) and overshoot (%) after an EN restart | 60, 10 | 18.5, 0.03 | 13.7, 8.3 | 16.0, 1.3 |
| start_code0, start_code31 (own) | start-up at codes 0 and 31 (us) | 60 | 77.0, not settled | 75.7, 96.9 | 74.7, not settled |
| amp_cold_high_supply (own) | VO1 amplitude at ss_cold and 3.6 V (Vpp) | 0.9 to 1.1 | | 0.940 | |
| trim_span, trim_gm_step (own) | gm span and largest step (%) | 1.70, 1.9 | 1.704, 1.83 | 1.703, 1.84 | 1.704, 1.83 |

With mismatch, 6 of the 24 quad samples gave no value and two tt samples were still
restarting (0.30 and 0.14 MHz). The other tt samples read 0.03 to 0.74 degrees.
At code 16 without mismatch the error is 0.28 degrees at tt, 0.07 at ss_cold and 0.63 at
ff_hot (osc bench).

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
| FOUT | out | 1.2 V CMOS | VO1 sliced and shifted to VDDD |

The output loads (10 kOhm in parallel with 10 pF on each output) must return to the front
end's own VCM-level node, never to VSS or to the VCM pin.

## Operation

- After VDD is up, EN must stay low for at least 30 us while the bias, the references and
  the V_C preset settle. The benches ramp both supplies in 10 us and raise EN at 40 us.
- TRIM may change only while EN is low. V_C is preset for the code in force at release, and
  a code changed while running leaves V_C at the old conductance until the loop recovers.
- A frequency count (START of the meter) should come at least 60 us after EN rises.

## Tools

- `signoff` is required. It is the project's sign-off and judges every row of the
  specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.
- ngspice 45 with the kit's OSDI models, Tcl 8.6 and GNU make.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Running

| Command | What it does |
|---|---|
| `make test` | measurement-script tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sim` | the whole circuit at typical (`osc` bench) with its table of figures |
| `make bench BENCH=quad CORNER=ss_cold` | one bench at one corner |

`.ci/run` installs what is missing and calls `make test`. On this 8-core machine it took
2150 s (36 minutes) on a clean clone, most of it in the ss_cold whole-circuit runs.
On 2 cores expect about three times as long.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top level `livquad` |
| `benches/` | ngspice decks, the shared whole-circuit fixture and the trim search |
| `scripts/` | Tcl measurement of the whole-circuit tables (frequency, amplitude, THD, quadrature, start-up) |
| `tests/` | known-answer tests of the measurement scripts, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design-review table and design notes |

## Not built yet

The Verilog-A model, the test-mode meter with its flow and bench, the drawn and extracted
core, our own rule scripts and the planted faults are not built. Their rows stand in
`signoff/pending`, and every figure above is from the schematic.
