# Livquad datasheet

Livquad is a 1 MHz quadrature sine source for an impedance-sensor readout, in IHP SG13G2
on sg13_hv devices at 3.3 V. Two outputs, VO1 and VO2, are 1.0 Vpp sines around VCM with
VO2 leading VO1 by 90 degrees. An amplitude loop holds the amplitude at the setpoint VSET, a
5-bit code TRIM[4:0] sets the frequency in steps under 2%, and FOUT gives VO1 as a 1.2 V
clock for the test-mode frequency meter `livquad_meter`, a separate digital top in the VDDD
domain.

The core is the two-VDIBA MOS-C oscillator with two grounded cap_cmim capacitors. A grounded
resistor R_M of two triode NMOS sets the condition of oscillation and the transconductance of
the second VDIBA sets the frequency:

    s^2 C1 C2 + s C2 (G_M - beta gm1) + beta^2 gm1 gm2 = 0
    oscillation at G_M = beta gm1,  w0 = beta sqrt(gm1 gm2 / (C1 C2))

with beta = 3 the gain of each VDIBA's w buffer. Both trim banks take the same code, so
gm1 = gm2 at every code and the balance of VO1 and VO2 does not move with the trim.

## Block diagram

```
            +------------------------- VO2 (w of VDIBA1) ---------------------+
            |                                                                 |
 VO1 ->[p] VDIBA1 [z]--z1--+-- C1 3.9 pF           VO2 ->[n] VDIBA2 [z]--z2--+-- R_S -- C2 4.35 pF
 VO2 ->[n] gm(TRIM)        +-- R_M (V_C)           VCM ->[p] gm(TRIM)        +-- hold to VCMZ
           [w]-> VO2       +-- rm_return                     [w]-> VO1
                           +-- hold to VZPRE                   |
                                                               +-> peak_det -> agc_int -> V_C
                                                               +-> slicer -> FOUT (VDDD)
 bias_cgm    constant-gm reference on rppd, seven 5 uA legs
 vcm_ref     VCM = 0.58 VDD, VCMZ = V_T + 0.32 V, VZPRE above VCMZ
 trim_bank   one per VDIBA: TRIM[4:3] thermometer output legs, TRIM[2:0] binary diode legs
 rm_return   returns R_M's DC current into z1, and adds a fifth R_M unit from code 24 up
 preset      internal enable (EN and a power-on delay) and the V_C preset
```

The drawn core is one VDIBA with its R_M pair, used in both places. Its picture is under
"Drawn core" below.

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply and ground |
| VDDD | supply | 1.2 V | slicer output supply |
| EN | in | 3.3 V CMOS | low holds z1, z2, the detector and V_C at their presets, high runs |
| TRIM[4:0] | in | 3.3 V CMOS | frequency code for both banks, 16 at mid range |
| VSET | in | analog | amplitude setpoint, VSET - VCM = 0.50 V for 1.0 Vpp, gates only |
| VCM | out | analog | output common mode, 0.58 VDD, gates only |
| VO1, VO2 | out | analog | quadrature outputs, VO2 leads |
| FOUT | out | 1.2 V | VO1 sliced and shifted to VDDD, edges of about 100 ns, into a synchroniser |

`livquad_meter` ports (VDDD domain):

| Port | Dir | Function |
|---|---|---|
| CLK | in | 10 MHz reference clock |
| RST_N | in | asynchronous reset, active low |
| FIN | in | FOUT of the oscillator, asynchronous |
| START | in | a rising edge starts a count of 8192 CLK periods |
| LOAD, SDI | in | while LOAD is high, SDI shifts into the window register on each CLK edge |
| DONE | out | high from the end of the count to the next START |
| SDO | out | the count, most significant bit first, one bit each CLK period after DONE rises |
| PASS | out | high with DONE when the count lies inside the window |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Load on VO1 and VO2, to the front end's VCM-level node | | 10 kOhm in parallel with 10 pF | | |
| VSET - VCM | | 0.50 | | V |
| Source resistance of VSET | | | 100 | kOhm |
| EN tied high | not supported | | | |
| EN rise after both supplies are within range | 30 | | | us |
| CLK of the meter | | 10 | | MHz |

The corners of every figure below are tt (3.3 V, 27 C, VDDD 1.2 V), ss_cold (ss, 3.0 V,
-40 C, resistors, capacitors and HBTs at wcs, VDDD 1.08 V) and ff_hot (ff, 3.6 V, 85 C, bcs,
VDDD 1.32 V).

## Electrical characteristics

Whole-circuit figures are on the transistors with the drawn VDIBA core extracted in both
places and the other blocks as schematics, at code 16 unless stated, from the clean CI run
of commit 502978c (`signoff run signoff/livquad.toml`). Model figures are marked. Rows
the design does not meet stand in `signoff/pending` with their reasons and are marked here.

| Parameter | Specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| frequency at code 16 (MHz) | 0.97 to 1.03 at tt | 0.9974 | 0.7997 | 1.2675 |
| amplitude of VO1, VO2 (Vpp) | 0.9 to 1.1 | 1.002, 0.992 | 0.995, 0.994 | 1.010, 0.989 |
| balance of VO2 against VO1 (dB) | at most 0.5 | 0.09 | 0.01 | 0.18 |
| THD of VO1 (%) | at most 1 at tt, 2 | 0.31 | 0.40 | 0.37 |
| THD of VO2 (%) | at most 1 at tt, 2 | 0.37 | 0.48 | 0.57 |
| quadrature error without mismatch (deg) | | 0.15 | 0.28 | 0.62 |
| quadrature error with mismatch, 8 samples (deg) | at most 3 | not met: 21 of 24 samples settle, at 0.01 to 1.10 | | |
| start-up, EN to 90% of final, EN 30 us after the ramp ends (us) | at most 60 | 31.7 | 15.7 | 27.3 |
| amplitude overshoot, without mismatch (%) | at most 10 | 0.07 | 0.11 | 3.99 |
| supply current, VDD and VDDD (mA) | at most 0.7 at tt | 0.569 | 0.455 | 0.735 |
| V_C, settled (V) | | 2.40 | 2.39 | 2.52 |
| untrimmed, code 16 at 27 C and 3.3 V, from 1.00 MHz (%) | reported | -0.21 | -20.0 | +27.5 |
| trimmed code (model's proposal) | | 16 (16) | 30 (29) | 2 (1) |
| best of three codes from 1.00 MHz (%) | at most 1.5 | 0.26 | 0.36 | 0.63 |
| that code over -40 to 85 C and 3.0 to 3.6 V (%) | at most 4 | 2.38 | 2.49 | 2.98 |
| largest trim step, model (%) | at most 2 | 1.80 | 1.81 | 1.80 |
| trim range, model (MHz) | below and above 1.00 | 0.764 to 1.284 | 0.612 to 1.028 | 0.972 to 1.635 |
| test-mode count against the waveform's own edges (counts) | at most 1 | 0 | 0 | 0 |

The supply current at the slow and fast corners is reported only, since the specification
sets it at typical. VO1 sits about 80 mV below VCM at tt and VO2 within 2 mV of it (means
over the last ten periods, plot run of the previous slicer), so FOUT's duty cycle on the
whole circuit should be off 50% (estimated from that offset, not measured on the whole
circuit). The meter counts rising edges and does not depend on it. The settling figures are
read at the end of 140 us runs, where the amplitude is up to 0.5% under its 160 us value
(design notes, simulation cost).

Start-up and overshoot at the other codes and sequences (own rows of the sign-off run):

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 0, start-up (us) and overshoot (%) | 30.9, 0.13 | 20.6, 0.20 | 24.4, 0.02 |
| code 31 | 29.6, 0.05 | 20.1, 0.08 | 23.3, 0.02 |
| TRIM 0 to 31 while EN is low | 29.6, 0.05 | 20.1, 0.08 | 23.3, 0.04 |
| TRIM 31 to 0 while EN is low | 30.9, 0.13 | 20.6, 0.20 | 24.4, 0.02 |
| restart after EN low for 5 us, code 0 | 29.6, 0.12 | 18.9, 0.17 | 25.4, 0.02 |
| EN tied high, 10 us ramp, from the ramp's start (a record of a use that is not supported) | 58.1, 0.11 | 56.8, 0.22 | 49.0, 8.62 |

## Model

`model/livquad.va` is a behavioural model in Verilog-A, compiled by OpenVAF. It holds the
two z nodes with gm(code), each node's resistance and capacitance (C1, C2, R_S and the
z-node parasitics), beta and the lags of the buffers and transconductors, R_M against V_C,
the detector, the PI integrator, the EN holds and the V_C preset. The `model` bench takes
every parameter from block benches at its corner, runs the 32-code sweep and the settling
of the amplitude loop, and compares the frequency at code 16 with an 80 us whole-circuit
run at the same corner. The trim bench takes its code from the model at 27 C and 3.3 V.

| Parameter or figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm at code 16 (uS) | 9.06 | 7.88 | 10.47 |
| beta | 3.036 | 3.051 | 3.033 |
| z1 and z2 parasitic capacitance (pF) | 0.205, 0.060 | 0.202, 0.060 | 0.209, 0.059 |
| detector gain | 0.852 | 0.909 | 0.826 |
| frequency at code 16, model against transistors (MHz) | 1.0014, 0.9981 | 0.8013, 0.7999 | 1.2749, 1.2698 |
| model error (%, at most 3) | 0.33 | 0.18 | 0.40 |
| amplitude-loop settling to 2% from EN, model (us) | 54.6 | 59.2 | 28.4 |

The full 32-code sweep on transistors at tt (`make records`, doc/records.md) steps by at
most 1.77%, spans 0.764 to 1.277 MHz, and differs from the model by at most 0.85% (at
code 31). It was recorded on the circuit of the slicer commit and has not been run since.

## Plots

![outputs](plot_outputs.png)

![start-up](plot_startup.png)

![trim](plot_trim.png)

![quadrature with mismatch](plot_quad.png)

The plots are drawn by `make plots` from its own runs: the osc, quad, model, start0 and
start31 benches through `signoff sim`, on the extracted core.

## Drawn core

![vdiba layout](vdiba_layout.png)

One VDIBA with its R_M pair is drawn from the kit's PCells with a two-dimensional
common-centroid input pair and dummies, interdigitated mirrors and a matched rppd string.
It measures 92.7 by 298.5 um. It passes DRC and LVS in `signoff/vdiba.toml`, and its
buffer, biased from bias_cgm as at the top level, keeps 64.2, 65.5 and 62.3 degrees of phase
margin extracted at tt, ss_cold and ff_hot.

## Start-up

Both supplies may ramp together. An internal enable, EN combined with a power-on delay,
drives the holds, the detector reset and the V_C preset. While it is low, z1 is held at
VZPRE, z2 at VCMZ, and V_C at a preset a few percent on the damped side of equilibrium that
follows the trim code. The power-on delay releases about 24.5 us after the supply ramp
starts at tt and about 30 us at ss_cold, once V_C at code 0, the slowest case, is within 1%
of its preset.

- EN must be driven, and should rise at least 30 us after both supplies are within their
  operating range. The power-on delay is a timer and not a supply monitor, so with EN tied
  high the part can start before the preset has settled. A 200 us ramp and a 10 us outage
  fail at tt, and a fast ramp from a discharged part overshoots past the specification's
  10% at ff, 3.0 V and 85 C (runs at code 16 outside CI). After an outage, take EN low and
  raise it again 30 us after the supplies are back.
- After EN rises the precharge on C1 starts the oscillation at once. The amplitude then
  falls while the integrator winds down, to about 0.43 Vpp at tt and to a quarter of its
  final value or less at ff_hot, where VO1 does not cross VCM from about 4 to 20 us after
  EN (start-up plot). It then rises to its final value, from below at tt and ss_cold, and
  at ff_hot with the overshoot of the table.
- With mismatch a sample can die after release and come back only 45 to 55 us later, or
  overshoot to about 2 Vpp before it settles (samples 2 and 1 of the quad bench, on the
  pending list), so the start-up and overshoot figures hold without mismatch only.
- EN low for 5 us is enough for a restart. V_C keeps its running value, so a restart
  starts near equilibrium.

## Trim

TRIM[4:0] sets both transconductors through their banks. TRIM[4:3] switch three graded
output legs through a thermometer decoder, and TRIM[2:0] switch binary diode legs, so the
frequency rises with the code in steps under 2%. The untrimmed frequency (code 16) spreads
with the kit's resistor and capacitor corners from about 0.80 MHz at ss_cold to about
1.27 MHz at ff_hot, and the code range covers that spread at 27 C and 3.3 V.

- TRIM may change only while EN is low, and EN may rise 15 us after the change.
- A frequency count (START of the meter) must come at least 60 us after EN rises.

The tester's sequence with `livquad_meter`:

1. Hold EN low, set TRIM, and raise EN.
2. Load the window on SDI with LOAD high (32 bits: the low bound, then the high bound, each
   16 bits with the most significant bit first).
3. At least 60 us after EN rises, raise START. The meter counts the rising edges of FIN
   over 8192 CLK periods (819.2 us, about 819 counts at 1.00 MHz, 0.12% a count).
4. When DONE rises, PASS tells whether the count lies inside the window, and the count
   follows on SDO, most significant bit first, one bit each CLK period.
5. Drop EN, move TRIM one bisection step toward the window, and repeat. Five bits take
   about six reads.

## Load return and setpoint

The output loads (10 kOhm in parallel with 10 pF on each output) must return to the front
end's own VCM-level node, never to VSS or to the VCM pin, because the VCM pin drives gates
only. VSET is referred to that node. It also drives gates only, so a source resistance of up
to 100 kOhm does not move the amplitude. The amplitude is 2 (VSET - VCM) peak to peak.

## Blocks

Every block is a hand-written subcircuit in `spice/`, one a file. The figures are from the
block benches of the sign-off run named under "Electrical characteristics".

### vdiba (drawn core)

A source-degenerated, cascoded NMOS pair with PMOS mirror loads forms z, and a class-AB
buffer forces w - VCM = -beta (z - VCMZ) with beta = 3. The buffer's Miller capacitor has an
rppd of 1/gm of the output PMOS in series, which cancels its zero at every corner. VDIBA1
also holds the R_M pair.

| Port | Function |
|---|---|
| vdd, vss | supplies |
| ib | 5 uA bias input |
| p, n | transconductor inputs |
| z | transconductor output, the integrating node |
| w, ws | buffer output and its sense |
| vcm, vcmz | output and z-node common modes |
| rm, vc | R_M pair node and its gate voltage (rm tied to vss in VDIBA2) |
| pga, pgb, pda, pdb, poa, pob | mirror gates, diode and output nodes shared with trim_bank |

### trim_bank

| Port | Function |
|---|---|
| vdd, vss | supplies |
| t4 .. t0 | TRIM code, 3.3 V logic |
| pga, pgb, pda, pdb, poa, pob | to the VDIBA's two mirrors |

### bias_cgm

A beta multiplier on rppd with a start-up pull-up, copied into seven 5 uA legs.

| Port | Function |
|---|---|
| vdd, vss | supplies |
| ib1 .. ib7 | 5 uA sinks for the VDIBAs, rm_return, vcm_ref, peak_det, preset with agc_int, and the slicer |

### vcm_ref

| Port | Function |
|---|---|
| vdd, vss, ib | supplies and bias |
| vcm | 0.58 VDD from an rppd divider |
| vcmz | about V_T + 0.32 V from a diode-connected hv NMOS, through a follower |
| vzpre | z1 preset level above VCMZ, through a follower |

### rm_return

A replica R_M unit held at VCMZ by a servo returns four times its DC current into z1, so
VDIBA1 sees no DC load from R_M. From code 24 up it adds a fifth R_M unit on z1.

| Port | Function |
|---|---|
| vdd, vss, ib | supplies and bias |
| vcmz, vc | operating point of the replica |
| ret | current return into z1 |
| t4, t3 | TRIM[4:3], for the fifth unit |

### peak_det

| Port | Function |
|---|---|
| vdd, vss, ib | supplies and bias |
| in, vcm | VO1 and its common mode |
| vset | amplitude setpoint, gates only |
| en | internal enable; low resets both holds |
| det, rep | full-wave peak and its replica from VSET |

### agc_int

| Port | Function |
|---|---|
| vdd, vss, ib | supplies and bias |
| det, rep | detector outputs |
| en | internal enable |
| vcmz, r | summing-node reference and the preset's input |
| vc | the R_M gate voltage V_C |

### preset

| Port | Function |
|---|---|
| vdd, vss, nb | supplies and bias |
| en | EN pin |
| t4 .. t0 | TRIM code |
| vcmz, vzpre | references |
| vc, r, rb, rbs | V_C and the integrator's summing nodes |
| act, enint | hold drive (high while held) and internal enable |

### slicer

A 2.5 uA pair with diode loads compares VO1 with VCM, and half copies of its two currents
meet at FOUT on the VDDD side, so FOUT ramps at their difference into its load. There is no
latch and no inverter. FOUT edges take about 100 ns (10 to 90%) into 0.5 pF, and FOUT must
drive a synchroniser or a Schmitt input, as in the meter. With VO1 held at VCM, FOUT rests
high at 0.81 to 0.87 of VDDD rather than at the rail (design notes, simulation cost). On
the circuit VO1 sits below VCM while EN is low, and FOUT rests low there.

| Port | Function |
|---|---|
| vdd, vss, vddd, ib | supplies and bias |
| in, vcm | VO1 and its common mode |
| fout | VO1 sliced, 0 to VDDD |

| Figure (slicer bench of the clean CI run, 1.0 Vpp at 1 MHz, 0.5 pF, ideal 5 uA bias) | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay, mean of rising and falling (ns, at most 100) | 65.4 | 58.7 | 70.5 |
| duty cycle (%, 45 to 55) | 51.4 | 50.6 | 52.1 |
| trip-point difference on a 10 mV/us triangle (mV, 10 to 100) | 38.3 | 31.3 | 37.0 |
| rise and fall, 10 to 90% (ns) | 98, 128 | 102, 132 | 95, 131 |
| VDD and VDDD current (uA) | 5.2, 3.3 | 5.1, 2.8 | 5.3, 3.9 |

The static hysteresis is smaller, under the 10 mV of the trip-point row, since most of that
difference is the comparator's slow response near its threshold (DC sweeps up and down,
outside CI). On the circuit's own bias leg (3.84 uA at ss_cold and 6.62 uA at ff_hot, at
the operating point of the buffer bench) the delay is longest at ss_cold and shortest at
ff_hot, the reverse of the table (runs outside CI).

### livquad_meter

The meter synchronises FIN to CLK with two flops and counts its rising edges over 8192 CLK
periods after a START edge. DONE rises two CLK edges after the gate closes. The count then
leaves on SDO, most significant bit first, and PASS compares it with the window loaded
through SDI. The logic takes the kit's standard cells through the stock OpenROAD flow at
10 MHz on VDDD.

| Figure | Value |
|---|---|
| gate | 8192 CLK periods, 819.2 us at 10 MHz |
| count | 16 bits, saturating |
| window | 32 bits, low bound then high bound |
| reads to trim, around the model (meter bench) | 5 |
| setup and hold slack, slow Liberty (1.08 V, 125 C), 5% derate (ns) | 78.77, 0.297 |
| setup and hold slack, fast Liberty (1.32 V, -40 C), 5% derate (ns) | 79.49, 0.124 |
| routing and antenna violations | 0 |
