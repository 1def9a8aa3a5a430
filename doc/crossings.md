# Block benches at the crossings

The three sign-off corners pair slow transistors with cold, low supply and slow passives, and fast transistors with hot, high supply and fast passives. The specification's ranges also allow the other pairings, so we ran every block bench once at four crossings, and the whole-circuit preset bench as well. They are defined in `benches/crossings.toml`, which includes the locked limits and the project's own block rows, so `signoff sim` judges each figure against the same limits as in CI. CI does not run this configuration.

| Crossing | Process | VDD (V) | Temperature (C) | rppd, cmim, HBT | VDDD (V) |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 | -40 | wcs | 1.08 |
| ff_hot_low | ff | 3.0 | 85 | bcs | 1.32 |
| ss_bcs | ss | 3.0 | -40 | bcs | 1.08 |
| ff_wcs | ff | 3.6 | 85 | wcs | 1.32 |

Each run was made as

```
signoff sim benches/crossings.toml BENCH ... --corner CROSSING --samples 0 --out build/cross/CROSSING
```

on the schematics, one sample, without mismatch, on the netlists of the commit that brought the slicer's thin-oxide level shift and the fifth R_M unit (runs build/cross, build/cross2 and build/cross3 of that work). The presetpm, agcloop and preset rows were run again on the netlists with the larger replica devices of the V_C preset and its mended agcloop stand-in (run build/cross4), and the vc_headroom_31_v row is new there. The buffer rows are from the buffer bench biased from bias_cgm and vcm_ref, on the netlists with the series resistor on the buffer's Miller capacitor (run build/cross5).

## Results

| Figure | Limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vdiba.gm_us | reported | 8.07 | 10.12 | 10.09 | 8.22 |
| vdiba.hd3_pct | reported | 0.031 | 0.084 | 0.057 | 0.046 |
| buffer.pm_deg | >= 60 | 68.7 | 64.5 | 62.8 | 69.6 |
| buffer.thd_pct | reported | 0.44 | 0.14 | 0.24 | 0.31 |
| rm.hd2_pct | reported | 1.06 | 0.36 | 1.06 | 0.36 |
| trimgm.span | >= 1.70 | 1.704 | 1.704 | 1.703 | 1.704 |
| trimgm.step_max_pct | <= 1.9 | 1.84 | 1.83 | 1.84 | 1.83 |
| bias.start_us | <= 20 | 6.05 | 6.24 | 7.00 | 5.52 |
| bias.slow_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 |
| vcmref.vcm_ratio | 0.575 to 0.585 | 0.579 | 0.579 | 0.579 | 0.579 |
| vcmref.dvcmz_load_mv | reported | 0.20 | 0.32 | 0.20 | 0.31 |
| rmret.pm_deg | >= 60 | 65.9 | 79.4 | 62.0 | 81.1 |
| rmret.error_ua, error_ext_ua | <= 0.45 | 0.022, 0.028 | 0.017, 0.022 | 0.023, 0.028 | 0.018, 0.023 |
| peakdet.amp_err_mv | -10 to 10 | 1.52 | -0.48 | 0.08 | 0.79 |
| peakdet.pm_vset_deg | >= 60 | 74.7 | 67.4 | 71.9 | 69.8 |
| peakdet.pm_level_deg | >= 60 | 76.4 | 71.0 | 72.1 | 74.8 |
| agc.pm_deg | >= 60 | 100.6 | 90.7 | 94.0 | 96.1 |
| slicer.delay_ns | <= 100 | 58.0 | 71.1 | 60.8 | 69.5 |
| slicer.duty_pct | 45 to 55 | 50.6 | 52.1 | 50.5 | 52.3 |
| slicer.edges | exactly 8 | 8 | 8 | 8 | 8 |
| slicer.hyst_mv | 10 to 100 | 30.8 | 37.2 | 35.8 | 37.6 |
| slicer.rise_ns, fall_ns | reported | 101, 131 | 95, 132 | 91, 107 | 105, 150 |
| follower.pm_vcmz_deg | >= 60 | 83.6 | 76.5 | 77.6 | 81.5 |
| follower.pm_vzpre_deg | >= 60 | 103.8 | 94.8 | 97.9 | 99.6 |
| presetpm.pm_deg | >= 60 | 74.3 | 67.9 | 62.7 | 76.1 |
| agcloop.settle_us | <= 40 | **59.5** | 34.7 | 13.5 | **124.7** |
| agcloop.overshoot_pct | <= 10 | **38.0** | **42.7** | 0.04 | **418** |
| agcloop.vc_ripple_mv | <= 2 | 1.14 | 0.80 | 1.23 | **31.2** |
| agcloop.preset_ratio | reported | 1.35 | 1.16 | 1.08 | 1.45 |
| preset.gpre_geq_0, _16, _31 | 1.0 to 1.15 | **0.999**, **0.996**, 1.046 | 1.083, 1.112, 1.096 | **0.948**, 1.006, 1.005 | 1.137, 1.150, **1.152** |
| preset.vc_headroom_31_v | >= 0.3 | 1.11 | **0.28** | 0.32 | 1.18 |

The slicer rows are those of the slicer without a latch, run again at the four crossings on
its own netlist (build/slicer2/cross). The first slicer read 31 ns of delay, 50% duty and 17
to 21 mV of hysteresis there.

Every block figure with a limit is met except the agcloop rows, the preset at the edges of its window, and the V_C headroom at code 31 at ff_hot_low. The agcloop stand-in misses settling and overshoot at ss_cold_high, ff_hot_low and ff_wcs, where it reads the preset at 1.35, 1.16 and 1.45 of its equilibrium while the whole-circuit preset bench reads 0.996, 1.112 and 1.150 at code 16; at ff_wcs its envelope runs away and V_C ripples by 31.2 mV. Its equilibrium conductance follows one rppd, and at the crossings rppd moves against the transistors, so the stand-in misjudges the preset there, as it does at the sign-off corners (signoff/pending, agc_loop_settle and crossing_agcloop). A stand-in whose equilibrium follows R_DEG with its rhigh ends was tried and read 1.34 at ss_cold, worse, since beta gm is held flat over temperature by those ends and does not go as 1/R_DEG. The preset bench reads 0.999 and 0.996 at codes 0 and 16 at ss_cold_high, 0.948 at code 0 at ss_bcs and 1.152 at code 31 at ff_wcs, from the same corner spread as preset_code0 and preset_code16 at ss_cold, and at ff_hot_low the V_C preset at code 31 leaves 0.28 V under VDD (3.0 V there). These stand in `signoff/pending` (crossing_agcloop, crossing_preset). The rm bench holds the typical V_C and VCMZ, so its HD2 at the slow crossings is not the running value, and its row stands at tt alone.

The tightest margins are at ss_bcs, where slow transistors meet small cmim capacitors:

- The w- buffer has 62.8 degrees (68.7 at ss_cold_high), since rppd at bcs raises the bias leg and with it the crossover.
- The R_M return servo has 62.0 degrees, since its 4 pF dominant pole shrinks with the cmim.
- The slope servo of the preset has 62.7 degrees for the same reason.
- The trim span is 1.703 against 1.70. The span is a ratio of mirror legs and hardly moves with the corner.

The preset at ff_wcs sits at 1.14 to 1.15 of equilibrium, at the top of its window.

## Failures and fixes

- bias stopped with "timestep too small" in two ways. Under reltol 1e-3, which the project used for a while, the fast ramp stopped near 1.3 V at tt, ss_cold_high and ss_bcs, where the start-up device turns the core on. The start-up pull-up had become ten 10 um units in series, and the nine nodes between them carried only junction capacitance. Each now carries 1 fF of estimated wire capacitance. Under the present reltol 1e-4, the slow ramp stopped at ss_bcs (VDD near 1.6 V) and ff_wcs (near 0.8 V), where the core snaps from off to its full 40 uA within about 0.2 us. The core nodes ns, pa and pb now carry 2 to 3 fF of estimated wire capacitance, each bench supply carries 10 pF of pin decoupling, and the slow ramp has a 100 ns step limit. Either the core capacitance or the step limit alone fixed ff_wcs, and the decoupling alone did not. The bench now runs at every corner and crossing. The passives cannot be crossed in the project's configuration, so these cases stay as runs here, and the slow-ramp ratio has its own row at the sign-off corners.
- In the first crossing runs agc gave no figure at any corner. The bench tied the integrator's summing node to a source and probed a node that the preset change had removed. It now reads 90.7 to 100.6 degrees.
- The VCMZ follower was mended before the first crossing runs. With C2 behind the z2 hold and 10 uA drawn by the holds, its margin was 57.8 degrees at ff_hot. A 2 pF Miller capacitor in place of 1 pF gives 76 to 84 degrees at every corner and crossing.
