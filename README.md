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
```

Each VDIBA gives i_z = gm (v_p - v_n) and w = VCM - 3 (v_z - VCMZ). The characteristic
equation is s^2 C1 C2 + s C2 (G_M - beta gm1) + beta^2 gm1 gm2 = 0, so the loop oscillates
where G_M = beta gm1, at w0 = beta sqrt(gm1 gm2 / (C1 C2)). Both banks take one code, so
gm1 = gm2 at every code and the balance does not move with the trim.

## Results

@RESULTS@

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

`.ci/run` installs what is missing and calls `make test`. @CITIME@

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
