# Block benches at the crossings

The three sign-off corners pair slow transistors with cold, low supply and slow passives, and fast transistors with hot, high supply and fast passives. The specification's ranges also allow the other pairings, so we ran every block bench once at four crossings. They are defined in `benches/crossings.toml`, which includes the locked limits and the project's own block rows, so `signoff sim` judges each figure against the same limits as in CI. CI does not run this configuration.

| Crossing | Process | VDD (V) | Temperature (C) | rppd, cmim, HBT | VDDD (V) |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 | -40 | wcs | 1.08 |
| ff_hot_low | ff | 3.0 | 85 | bcs | 1.32 |
| ss_bcs | ss | 3.0 | -40 | bcs | 1.08 |
| ff_wcs | ff | 3.6 | 85 | wcs | 1.32 |

Each run was made as

```
signoff sim benches/crossings.toml BENCH --corner CROSSING --out build/repairs/cross_CROSSING_BENCH
```

on the schematics, one sample, without mismatch. These runs were made before R_DEG and R_Z took their rhigh ends and before the preset became a block of its own, so they stand for the earlier netlists and are to be run again.

## Results

| Figure | Limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vdiba.gm_us | reported | 8.48 | 9.68 | 10.06 | 8.19 |
| vdiba.hd3_pct | reported | 0.038 | 0.075 | 0.058 | 0.047 |
| buffer.pm_deg | >= 60 | 64.1 | 62.8 | 60.1 | 66.4 |
| buffer.thd_pct | reported | 0.25 | 0.29 | 0.28 | 0.29 |
| rm.hd2_pct | reported | 1.06 | 0.36 | 1.06 | 0.36 |
| trimgm.span | >= 1.70 | 1.704 | 1.704 | 1.703 | 1.704 |
| trimgm.step_max_pct | <= 1.9 | 1.84 | 1.83 | 1.84 | 1.83 |
| bias.start_us | <= 20 | 6.05 | 6.24 | 7.00 | 5.52 |
| bias.slow_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 |
| vcmref.vcm_ratio | 0.575 to 0.585 | 0.579 | 0.579 | 0.579 | 0.579 |
| vcmref.dvcmz_load_mv | reported | 0.20 | 0.32 | 0.20 | 0.31 |
| rmret.pm_deg | >= 60 | 65.9 | 79.4 | 62.0 | 81.1 |
| rmret.error_ua | reported | 0.022 | 0.017 | 0.023 | 0.018 |
| peakdet.amp_err_mv | -10 to 10 | 1.52 | -0.48 | 0.08 | 0.79 |
| peakdet.pm_vset_deg | >= 60 | 74.7 | 67.4 | 71.9 | 69.8 |
| peakdet.pm_level_deg | >= 60 | 76.4 | 71.0 | 72.1 | 74.8 |
| agc.pm_deg | >= 60 | no figure | no figure | no figure | no figure |
| slicer.delay_ns | <= 100 | 34.9 | 36.4 | 34.3 | 37.1 |
| slicer.duty_pct | 45 to 55 | 50.0 | 50.0 | 50.0 | 50.0 |
| slicer.edges | exactly 8 | 8 | 8 | 8 | 8 |
| slicer.hyst_mv | 10 to 100 | 29.8 | 35.7 | 29.9 | 35.3 |
| follower.pm_vcmz_deg | >= 60 | 83.6 | 76.5 | 77.6 | 81.5 |
| follower.pm_vzpre_deg | >= 60 | 103.8 | 94.8 | 98.0 | 99.6 |

Every figure with a limit is met, except that agc has no figure. The rm bench holds the typical V_C and VCMZ, so its HD2 at the slow crossings is not the running value, and its row stands at tt alone.

The tightest margins are at ss_bcs, where slow transistors meet small cmim capacitors:

- The w- buffer has 60.1 degrees (64.1 at ss_cold_high).
- The R_M return servo has 62.0 degrees, since its 4 pF dominant pole shrinks with the cmim.
- The trim span is 1.703 against 1.70. The span is a ratio of mirror legs and hardly moves with the corner.

## Failures and fixes

- bias stopped with "timestep too small" in two ways. Under reltol 1e-3, which the project used for a while, the fast ramp stopped near 1.3 V at tt, ss_cold_high and ss_bcs, where the start-up device turns the core on. The start-up pull-up had become ten 10 um units in series, and the nine nodes between them carried only junction capacitance. Each now carries 1 fF of estimated wire capacitance. Under the present reltol 1e-4, the slow ramp stopped at ss_bcs (VDD near 1.6 V) and ff_wcs (near 0.8 V), where the core snaps from off to its full 40 uA within about 0.2 us. The core nodes ns, pa and pb now carry 2 to 3 fF of estimated wire capacitance, each bench supply carries 10 pF of pin decoupling, and the slow ramp has a 100 ns step limit. Either the core capacitance or the step limit alone fixed ff_wcs, and the decoupling alone did not. The bench now runs at every corner and crossing (start-up 5.5 to 7.0 us, slow-ramp ratio 1.00). The passives cannot be crossed in the project's configuration, so these cases stay as runs here, and the slow-ramp ratio has its own row at the sign-off corners.
- agc gives no figure at any corner, the sign-off corners included. The integrator's summing node is now a port (x) that the preset drives, and the bench still ties that port to a 1.037 V source and probes a node (ng) that no longer exists. A copy of the bench with the summing node left to the integrator, which is not part of the project, read 90.5 to 100.4 degrees at the four crossings.
- The VCMZ follower was mended before these runs. With C2 behind the z2 hold and 10 uA drawn by the holds, its margin was 57.8 degrees at ff_hot. A 2 pF Miller capacitor in place of 1 pF gives 76 to 84 degrees at every corner and crossing.
