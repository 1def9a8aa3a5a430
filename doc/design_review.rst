Design review findings
======================

The plan was broken down by working concrete cases through it before any circuit was drawn.
The first table keeps the nine findings that changed the plan. The second keeps the cases of a
later reading of the plan and the specification, with what simulation showed for each.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Only C1 precharged: VO1 sits 0.25 beta below VCM while EN is low, VDIBA2 drives about
       6.5 uA into C2 and z2 reaches a rail within a microsecond. Both outputs clip at release.
     - serious
     - z2 is held at VCMZ too, z1 at VZPRE (0.7 of the final z amplitude), and both holds
       release on one EN edge.
     - rows startup and overshoot; startup bench (EN restart, codes 0 and 31)
   * - 2
     - A V_C preset 10% below equilibrium grows the amplitude at 0.05 w0, faster than the
       ripple-limited PI loop can stop, so the envelope overshoots by about 45%.
     - serious
     - The preset comes from an R_M replica biased from the gm reference and sits on the
       damped side of equilibrium, so the amplitude settles from below.
     - rows startup and overshoot
   * - 3
     - With a bulk factor n of 1.2 to 1.3 the Han-Park square terms leave about 2 to 3% HD2 on
       VO1, and the triode edge moves to (V_C - V_T)/n.
     - serious
     - MR2 is about n^2 wider than MR1, set where the HD2 of the R_M current nulls at the
       typical V_C.
     - rm bench (HD2 of the R_M current); THD rows
   * - 4
     - VO2/VO1 carries the whole closed-loop lag of buffer 2 (3 to 4 degrees), and a 2 MOhm
       z2 loss adds 1.1 degrees, 4 to 6 degrees in all against the 3-degree row.
     - serious
     - An rppd R_S in series with C2 adds a lead that cancels buffer 2's lag and tracks it.
       r_z2 is at least 8 MOhm.
     - row quad with mismatch; buffer bench prints buffer 2's phase at 1 MHz; vdiba bench
       prints r_z
   * - 5
     - A trim on gm2 alone moves the balance by the frequency correction in dB (+1.7 and
       -1.9 dB at the slow and fast corners).
     - serious
     - Both banks take one code, so gm1 = gm2 at every code.
     - rows balance_trimmed, amp_vo1_trimmed and amp_vo2_trimmed (trim bench)
   * - 6
     - The output loads have no return node. To VSS they draw 330 uA of DC, to the VCM pin
       they move VCM by about 0.13 V.
     - serious
     - The loads return off chip to the front end's own VCM-level node, modelled in the
       benches by a source outside the IP that follows the VCM pin.
     - row idd; fixture of the osc, quad, startup and trim benches
   * - 7
     - With VCM = VDD/2 at ss_cold the pair sources fall to 0 to 0.15 V and the tail sinks drop
       out on every negative half-cycle.
     - serious
     - VCM = 0.58 VDD.
     - THD rows at ss_cold; vcmref bench
   * - 8
     - With 1.9% steps and three codes tried, a model 3% off can leave the best code 2.2% from
       1.00 MHz. A model without the z-node capacitance reads about 3.7% high.
     - serious
     - The model takes the z-node capacitance and beta from block benches and is held to 2% as
       a design target.
     - rows model_freq and trim_error (the model is not built yet)
   * - 9
     - The R_M return needs about 60 uA, not 50, and the symmetrical OTA's gm is
       2B/(R_DEG + 2/gm_dev).
     - minor
     - Budget and formula corrected.
     - row idd; vdiba bench

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - VCMZ from the VDD divider rises to 1.34 V at 3.6 V while the R_M window follows V_T, so
       cold at high supply MR1 saturates and MR2 alone conducts more than the loop needs.
     - serious
     - VCMZ comes from a diode-connected hv NMOS (V_T + 0.32 V) in vcm_ref, and VZPRE sits
       0.12 V above it.
     - vcmref bench (VCMZ 0.92 V at tt, 1.00 V at ss_cold, 0.84 V at ff_hot); the trim
       bench's held run at -40 C and 3.6 V on the ss process, with its own rows
       trim_held_amp_low and trim_held_amp_high
   * - 2
     - The plan's VO2 lags VO1 by 90 degrees, so the specification's signed error is
       180 degrees, and a bench taking the magnitude of the phase difference passes.
     - serious
     - VO1 is the w output of VDIBA2 and VO2 that of VDIBA1, and the detector and slicer take
       the new VO1. The measurement uses the signed lead of VO2.
     - row quad; measure tests (a lagging VO2 reads 178 degrees)
   * - 3
     - Amplitude and THD are never checked at the trimmed code over temperature and supply,
       where V_C may reach the rail.
     - serious
     - The trim bench measures amplitude, balance and THD in its held runs, held to the
       specification's limits by own rows. The R_M width does not follow TRIM[4:3] yet.
     - own rows trim_held_amp_low, trim_held_amp_high, trim_held_thd, trim_held_balance
       (still open: the trim search does not complete, see the pending list)
   * - 4
     - Changing TRIM while the oscillator runs leaves V_C at the old G_M and collapses the
       amplitude, so the next count is wrong.
     - serious
     - TRIM may change only while EN is low, and START comes at least 60 us after EN rises
       (datasheet). The meter bench must follow this sequence in one run.
     - not built yet (meter and testmode benches are pending)
   * - 5
     - The uncorrected lag of VDIBA1 moves the frequency and the balance, and the model lacks it.
     - moderate
     - z1 carries more capacitance than z2 and VDIBA1's lag is not cancelled. C1 is 3.9 pF and
       C2 4.35 pF, which put the whole circuit at 1.0008 MHz with 0.02 dB of balance at tt.
       The model, which must carry both lags, is not built yet.
     - rows main_tt and balance

Review of the first cut
-----------------------

The landed first cut was read against the specification and the plan, with start-up cases
worked by hand and with a small envelope model (d ln A/dt = -e w0 / 2, where e is the relative
error of G_M from equilibrium). Start-up and overshoot hold only for a preset between 0 and
+15% of the equilibrium conductance at the lowest loop gain.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The V_C preset went as 1/R but not as the code, while the equilibrium goes as
       B(code)/R, so the +6.5% preset became +41% at code 0 and -18% at code 31.
     - serious
     - I_T of the replica comes from a copy of VDIBA1's output mirror with its own trim bank,
       so the preset follows B(code) within 3%.
     - preset bench (G_pre/G_eq at codes 0, 16 and 31, own rows preset_code0, preset_code16,
       preset_code31); own rows start_code0, start_code31, overshoot_code0, overshoot_code31
   * - 11
     - The replica's mismatch is about 10% one sigma (single R_M units, preset mirror, servo
       and followers), which matches the quad samples that stop or restart.
     - serious
     - Partly fixed. Each replica unit's triode device is nine of the core's devices at the
       same W/L, and the code-scaled mirror is longer and wider. The presetmc bench reads
       seven of eight samples within 0.958 to 1.106 and one at 1.364, and 21 of 24 quad
       samples settle within the 60 us start-up (design notes, preset and start-up). A
       window centred on VCMZ was tried and dropped.
     - row quad with mismatch (pending); own row preset_mismatch (8 samples at tt)
   * - 12
     - The slope servo of the preset has a margin near zero around 7.5 MHz, and no bench
       covers it.
     - serious
     - A broken-loop bench now covers it and confirms the fault (-3.6 degrees at tt). Slower
       servos reached 62 to 71 degrees but broke start-up, because the amplifier's loop through
       the VCMZ unit has the wrong sign on its own. Not fixed.
     - own row preset_servo_pm (pending, three attempts in the design notes)
   * - 13
     - VSET sank 2 uA through the detector's level shift, so a 10 kOhm source cost 4% of
       amplitude and the level pair ran unbalanced.
     - moderate
     - VSET drives gates only, through a buffer with a level loop fed from the bias. The
       fixture feeds VSET through 100 kOhm.
     - amplitude rows at every corner; own rows detector_error, detector_error_mismatch,
       detector_vset_pm, detector_level_pm
   * - 14
     - Several devices lay outside the hv model's range (16 um in agc_int, 100 um in
       bias_cgm, 40 um fingers in vcm_ref, 12 um fingers in vdiba).
     - moderate
     - Long devices are series stacks of repeated instances and wide ones take more fingers.
     - tests/range_test.tcl in make test, with a known-answer case that must fail
   * - 15
     - VDIBA1's own gm1 mismatch (about 2.6% one sigma) is outside any replica, so three sigma
       of G_pre/G_eq is wider than the window.
     - serious
     - The preset closed around the core (the z1 hold stepped between two levels, the hold
       current demodulated into the integrator) was drawn in full, but every transistor-level
       version stopped ngspice with a time step too small at the window edges. Not fixed.
     - row quad with mismatch (pending); own row preset_mismatch
   * - 16
     - A preset whose loops are off while EN is high starts from its off state at a restart,
       and a TRIM change shortly before EN leaves the preset unsettled.
     - serious
     - The replica runs whatever EN does, so a restart starts from the running V_C. The
       README states the EN-low and TRIM-to-EN times that the benches use.
     - own rows restart_startup, overshoot_restart, trim_step_up_startup,
       trim_step_up_overshoot, trim_step_down_startup, trim_step_down_overshoot
   * - 17
     - A start-up gear cannot save the underdamped side, and an RC one-shot gives a restart
       no gear.
     - serious
     - No gear is used.
     - rows overshoot and overshoot_restart
   * - 18
     - With EN tied high at power-up the holds, the detector reset and the preset never act.
     - serious
     - An internal enable, EN and a power-on delay of about 30 us after the bias starts,
       drives the holds, the detector reset and the preset.
     - poweren bench (supply ramped with EN high), own rows poweren_startup and
       poweren_overshoot

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The first complete trim run held code 16 within 4.99% of 1.00 MHz over -40 to 85 C and
       3.0 to 3.6 V, against 4%. beta gm fell 5.9% from cold to hot (rppd's +170 ppm/K and the
       2/gm shares of the pair and the buffer).
     - serious
     - About 17% of R_DEG is rhigh (-2300 ppm/K), in two halves at the ends of the rppd. R_S
       grew from 9 to 10.8 um to take back the lag that rhigh adds to gm.
     - row trim_held (2.38% at tt in the run of the design notes)
   * - 20
     - The slope servo of the preset crossed near 7 MHz with no margin and ran in a limit
       cycle of 0.25 V each way on r and rb, with EN low and high alike. V_C averaged 60 to
       90 mV low at code 0, and the replica units' gates coupled 5 mV at 7.8 MHz into V_C.
     - serious
     - 8 pF with a 4 kOhm rppd zero on the servo's output. The presetpm bench no longer holds
       r through its own VCMZ diode, which had hidden the fault.
     - rows preset_servo_pm, agc_vc_ripple, preset_code0
   * - 21
     - A release edge of a few ns let VCMZ dip 0.17 V as the z2 hold let go, and code 31
       overshot by 29% at ff_hot.
     - serious
     - The fall of the internal enable is limited to about 0.6 uA, so the release takes
       0.3 us.
     - rows overshoot_code31, trim_step_up_overshoot
   * - 22
     - The slow corner's trimmed code needed V_C 0.16 V under VDD when hot at 3.0 V, and a
       shorter R_M everywhere pushed the fast cold corner out of triode (THD of VO2 2.55%).
     - serious
     - A fifth R_M unit in rm_return joins from code 24 (TRIM[4:3] = 11), with its own
       return leg, and the preset's I_T drops to 4/5 there.
     - rows vc_headroom, vc_headroom_code31, rm_return_error_ext
   * - 23
     - The slicer's rail-to-rail edges made three quarters of every whole-circuit run's cost:
       one step in five was rejected, all at its edges.
     - minor
     - The level shift copies the latch's currents into thin-oxide diodes and compares them
       on the VDDD side, with four fewer rail-to-rail edges.
     - slicer rows; cost comparison in the design notes
   * - 24
     - On bias_cgm's leg (6.62 uA at ff_hot) the w- buffer kept 59.3 degrees extracted. Its
       benches used an ideal 5 uA.
     - minor
     - A 1.5 kOhm rppd (1/gm of xmop) in series with Cc cancels the Miller zero.
     - rows buffer_pm, buffer_pm_drawn
   * - 25
     - The power-on delay is a timer. A 200 us ramp or a 10 us outage with EN tied high
       releases it before the preset settles.
     - moderate
     - EN tied high is not supported (row 26).
     - datasheet, Start-up
   * - 26
     - With EN tied high, a fast ramp from a discharged part overshoots past 10% at ff, 3.0 V
       and 85 C, as the timer releases a loop that has not settled.
     - moderate
     - EN must be driven.
     - datasheet, Start-up
