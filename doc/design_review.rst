=========================
Sutor design review table
=========================

1 Findings and their cover
==========================

The plan of the sample-and-hold was reviewed before the first cut, and each finding was fixed in the
plan. The table below gives, for each finding, the failing case, its severity, the fix, and the test
or run that covers it with its result so far. Run C is the sign-off run
``signoff run signoff/sutor.toml -j 7`` on the schematic at commit 778a96a, all four corners.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 22 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, result so far
   * - R1
     - The unity-gain loop settles at outp - outn = -Vos, so a straight pad route reads the offset
       with the wrong sign and the read error is twice the offset.
     - blocks offset_read
     - The pad routes are crossed (outn to atp, outp to atn), so V(atp) - V(atn) = +Vos.
     - Offset row, 20 fixed-seed samples a corner with offsets of both signs. Run C: worst read
       error 0.181 mV at ss_hot, 0.068 mV at tt (limit 0.3 mV). Met.
   * - R2
     - The constant-gm bias holds gm1, so the tail current falls at ss_cold and slewing binds
       there, not at ss_hot.
     - blocks settling
     - Settling is checked at both slow corners, with the tail sized from the cold current.
     - Settle row: run C gives 31.4 ns at ss_cold and 19.3 ns at ss_hot (limit 40). The
       design-script test of the cold-corner slew passes on its test design point.
   * - R3
     - The noise budget left out 1/beta, the flip switch S3 and the bcs capacitors, and sums to more
       than 300 uV.
     - blocks noise
     - The OTA is budgeted at 235 uV, S3 at 50 uV (Ron at most 450 ohm), kT/C at 111 uV, at 125 C
       with bcs capacitors, and the design script applies that constraint.
     - Noise row at every corner at 125 C: run C gives 377 to 441 uV. Missed and listed, with
       five attempts in the design notes. The script's test that a noisy point is rejected
       passes.
   * - R4
     - The loads' noise rule applied to stage 3 puts the sinks in triode over half the swing.
     - blocks dc_gain at ss_hot
     - The rule applies to stages 1 and 2 only. Stage 3 runs at about 0.2 V overdrive.
     - dc_gain row: run C gives 65.7 dB at ss_hot, 73.5 dB at tt (limit 70). Missed at ss_hot and
       listed; the stage-1 and stage-2 pairs set it (case S1 below), not stage 3. SFDR 66.3 dB at
       ss_cold. Power 2.61 mW meets its row, but is over the 2.4 mW budget of this fix, because
       stage 3 was widened for noise (design notes, noise).
   * - R5
     - Transmission gates have no overdrive at mid-rail at ss_cold.
     - blocks sfdr, function, phase_margin and settling at ss_cold
     - A switch bench prints the Ron of S1, S2 and S3 at every corner. Where the gates miss, S1 and
       S3 become bootstrapped switches.
     - Switch bench, project rows switch_s1 to switch_s3: run C gives S1 554 ohm and S3 968 ohm at
       ss_cold (budgets 150 and 450). Missed and listed; the bootstrapped switches are not built
       yet. Function, SFDR, phase margin and settling still meet their rows at ss_cold.
   * - R6
     - AC and noise decks with no DC path at the OTA inputs compute margins at a wrong operating
       point.
     - blocks phase_margin, cm_phase_margin, noise
     - The decks hold xp, xn, ctl1 and ctl2 at their settled transient values and print an
       operating-point check.
     - Loop, open-loop and noise benches print the check, and the project rows hold_point_loop,
       hold_point_openloop and hold_point_noise hold it at 5 mV. The holds use 1 Gohm and eight
       trial operating points instead of 1 Tohm (design notes, loop holds). Under 2 mV at every
       corner (sim); with four trials run C had up to 20.7 mV.
   * - R7
     - The 20 pF pad can make the unity-gain test loop oscillate.
     - blocks offset_read at ff_cold
     - A 1.5 kohm rppd resistor in series with each pad route.
     - Test-mode bench, project row testmode_loop (at least 45 deg): run C gives 49.5 deg at
       ss_cold, 56.5 deg at ff_cold. Met.
   * - R8
     - Track-phase drift of the open OTA adds to the step, and the settle bench has no mismatch.
     - costs settling margin
     - Slewing is budgeted for the drift, and the settle bench is run at the fixed-seed sample with
       the largest offset.
     - The design script adds the drift to the slewed step. The recorded make target is not built
       yet and is listed.
   * - R9
     - Stage-1 and stage-2 node capacitances were left out of the pole placement.
     - costs phase_margin and settling margin
     - C1 and C2 enter the script's small-signal model, and the poles are placed with them.
     - Script tests: placement with C1 and C2 returns the chosen poles, and the sized design returns
       them within 1 %. Pass. Loop row at ff_cold: 64.5 deg in run C. Met.
   * - R10
     - CI does not fit in 30 minutes.
     - costs CI margin
     - The offset bench starts in mode 01 with ``.ic`` and takes the internal offset from the same
       instance by ``alterparam``. SFDR stays under 8 CPU-minutes a corner.
     - Run C took 406 s of wall time with seven jobs. Per run, from the bench logs: SFDR at most
       309 s a corner, an offset sample at most 7 s, about 39 CPU-minutes in all.

2 Cases of the second review
============================

The second review found one case that the first cut could check in simulation. Its entry follows the
same form.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 22 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, result so far
   * - S1
     - Stage 1 cannot meet slew, noise and headroom at 1.08 V together. Each output slews at
       I5/(2 Cm1), and at ss_hot the stage-1 load overdrive leaves the stage-2 pair too little
       headroom, so the gain collapses.
     - blocks dc_gain and function at ss_hot
     - The stage-1 common mode o1 is lowered by a lower density of the load's bias diode, and the
       tails are widened, so the stage-2 pair stays in saturation. The slew of each side is taken
       as I5/(2 Cm1).
     - Held at ss_hot on the first cut: 51.7 dB and a 1.5 mV held error. After the fix run C gives
       a held error of 0.430 mV and 65.7 dB at ss_hot, so dc_gain is still missed and listed.
       Settling at ss_cold is 31.4 ns, so the output shorting switch was not added. The project
       row stage2_headroom keeps the case: the open-loop bench prints the stage-2 pair's Vds over
       its Vdsat, 79.7 mV at ss_hot and 293 mV at tt (sim, the sizes of run C, eight trial
       operating points).

3 Findings of the first cut's review
====================================

The first whole circuit was reviewed on the schematic at four corners, and each finding below was
fixed in the plan. The table gives the failing case, its severity, the fix as built, and the test
or run that covers it with its result. Run G is ``.ci/run`` on a clean clone at commit 1a0399d,
whose ``signoff run signoff/sutor.toml -j 8`` simulated sh_ota, sh_cmfb and sh_bias from their
extracted layout and the flip network, the test multiplexer and the logic from their netlists, at
all four corners.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 22 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, result so far
   * - C1
     - The OTA's own hold noise is over the whole budget: at tt and 125 C the OTA devices give
       about 364 uV, with the stage-1 loads above the input pair and a starved second stage.
     - blocks noise
     - Power budget raised to 3.0 mW for the OTA and 3.4 mW for the IP. The design script's noise
       terms carry the loads' factors, and its search runs under the new budget. The search found
       no feasible point, and the design of its least-violation point was not kept (design notes,
       section 9.5), so the OTA keeps the sizes of run C.
     - Noise row with its parts printed: run G gives 384 uV at tt, 364 uV at ss_hot and ss_cold,
       409 uV at ff_cold (limit 300). Missed and listed. The script's test that the searched
       design meets its noise limit is an expected failure (282 uV on the model against 235).
   * - C2
     - The noise estimate adds the off switches' leakage as a stationary 1/f^2 spectrum through
       the holds, and reads kT/C at the capacitor's terminal with its series resistor.
     - costs noise margin
     - kT/C from the sampling capacitor's charge at the run's corner and temperature; the off
       switches' leakage shot noise counted over one hold and printed apart; their stationary part
       left out of the ``.noise`` sum.
     - Noise bench prints sampled_uvrms, hold_uvrms, leakage_uvrms and the part left out (sim:
       104.8, 365.9, 4.2 and 133.9 uV at tt, 125 C). Done.
   * - C3
     - DC gain falls at ss_hot because stage 2 and both tails lose headroom.
     - blocks dc_gain
     - The search holds every stage-1 and stage-2 device 50 mV over Vdsat at every corner. Its
       design was not kept, so the present sizes still have the stage-2 pair 57 mV over Vdsat at
       ss_hot, and the tails are not held to the 50 mV.
     - Open-loop bench prints each stage's gain and the stage-2 pair's margin (project row
       stage2_headroom, at least 0): run G gives 65.0 dB at ss_hot and 57.1 mV of margin. Missed
       and listed; a margin of each stage-1 and stage-2 device is listed as not built, because the
       extracted OTA has no device names to probe.
   * - C4
     - The output common-mode loop is a weak divider (k = 0.46), and the outputs rest 21 to 57 mV
       below vcm.
     - blocks dc_gain, costs swing and SFDR margin
     - Tried: 9 of the 15 sink fingers on ctl2 and 6 on ncm, 15 um sensing capacitors and the ncm
       diode as one sink finger (design notes, sections 4.3 to 4.6). Taken back, because the larger
       sensing capacitors cost the test-mode loop its margin. The benches now start from each
       loop's steady state (section 7.9), which took most of the apparent error away.
     - Loop bench prints each loop's common-mode error: 5.3 mV at tt (sim). With the split sink
       k was 0.72 to 0.87 and the outputs within 5.6 mV, but run E (commit e90c4dd) read the
       test-mode loop at 44.4 deg at ss_cold (limit 45). Listed as not built.
   * - C5
     - Most whole-circuit benches reach their operating point only by ngspice's transient
       fallback.
     - costs trust in every whole-circuit figure
     - Every bench starts inside a hold phase, with the gating latch set by ``.nodeset`` and the
       floating plates and control gates joined to their steady state for the operating point.
     - Run G's sign-off log has no note of the fallback, and no bench log of the eleven benches at
       the four corners contains it (sim). Done.
   * - C6
     - The offset and start-up benches stand ideal sources in for the logic.
     - costs the offset_read and startup rows their meaning
     - Both benches run the top level with its logic: mode 01 through the tm pins from reset, and
       start-up with clocks, tm pins and reset held static.
     - Run G: offset read error worst 0.238 mV at ss_hot (limit 0.3, 20 samples a corner);
       start-up 0.78 to 0.91 us. The test-mode bench also runs through the logic in mode 11
       (design notes, section 7.12): loop margin 47.6 deg at ss_cold (limit 45). Met.
   * - C7
     - The open OTA drifts in track, and the worst-offset settle run is missing.
     - costs settling margin at ss_cold
     - ``make settle-worst`` runs the settle bench at the fixed-seed sample with the largest offset
       at each corner.
     - Recorded run (design notes, section 11.2): 21.8, 20.9, 29.9 and 19.9 ns at tt, ss_hot,
       ss_cold and ff_cold on the samples of largest offset (5.2 to 5.6 mV). Met, with 10 ns of
       margin at ss_cold, so the stage-1 reset switch was not added. These runs used the settle
       bench's earlier 1 ns largest step (design notes, section 7.13). With 0.1 ns steps on run H's
       samples the same run gives 17.2, 16.2, 29.3 and 16.5 ns. Met.
   * - C8
     - CI installs into the system Python, and ``make test`` does not rebuild the generated files.
     - costs reproducibility
     - A virtual environment under build/ from ``requirements.txt``; ``make rebuilt`` builds the
       logic netlist again, and a [[rebuilt]] entry holds the committed ``ip/sh_ctrl.spice`` equal
       to it.
     - Run G: pytest 206 passed and 2 expected failures; rebuilt 2 of 2 passed (the logic netlist
       and the layout picture). The OTA sizes are hand-tuned, so they have no [[rebuilt]] entry,
       which is listed.
   * - C9
     - The design script's search had no feasible region and no pull toward one.
     - blocks the sized-by-script requirement
     - scipy's constraint handling in differential evolution with a fixed seed, the recorded point
       in ``design/ota_point.txt``, and ``make sizes`` from that point in seconds.
     - The search still lands no feasible point (design notes, section 9.9). Listed.

4 Findings of the drawn core's review
=====================================

The drawn core (run G) was reviewed with per-device noise and operating-point runs on the
schematic OTA, and the plan was fixed for each finding. The table gives the failing case, its
severity, the fix as built or tried, and the test or run that covers it with its result. Run M is
``.ci/run`` on a clean clone at commit 5834947, on the sizes of run G with the full reset in track.
Run L is the same on the trial sizes u10 of the design notes' section 8.5, which were not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 22 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, result so far
   * - D1
     - Stage 1 runs in strong inversion at 0.5 um, with loads as noisy as the input pair (noise
       at ff_cold, 125 C: M3 187 uV, M1 147 uV).
     - blocks noise and dc_gain
     - Tried in u10: input pair 24 um at 1 um, loads 25 um at 1 um, Cm1 about 4.3 pF with the
       stage-1 tail at 13 x nb1 (design notes, section 8.5). Not kept.
     - Run L: 260.9 uV at tt and 281.5 uV at ff_cold (125 C), but the offset read missed at
       ss_hot (1.14 mV). Run M, present sizes: 415 uV at ff_cold. Listed under noise.
   * - D2
     - The stage-2 stack does not fit 1.08 V at ss_hot, so M6 sits near triode and both tails are
       in triode.
     - blocks noise and dc_gain
     - Tried in u10: stage 2 at 16 x nb2 with Cm2 about 2.5 pF, M6 at 56 um, wide stage-2 loads,
       o1 raised by a smaller pcm diode and vcmi by a longer replica resistor. Not kept.
     - A schematic probe of u10 found both tails saturated at every corner. The present sizes
       keep the stage-2 pair 57.7 mV over Vdsat at ss_hot (run M). Listed (stage12-headroom).
   * - D3
     - Stage-3 gain is set by the 0.5 um sinks.
     - blocks dc_gain
     - Tried in u10: the gain taken from the stage-2 cross devices at 1.089 times the diodes
       instead, whose offset then followed the output common mode (section 8.5). Not kept.
     - Run L: 72.1 dB at ss_hot. Run M, present sizes: 65.1 dB. Listed under dc_gain.
   * - D4
     - The design script was held to plan allocations and stretch goals, and its noise model read
       1.31 times low.
     - blocks the sized-by-script requirement
     - The script is split into sizing, noise, search and report modules. Its hard constraints are
       the specification's rows with their margins, channel lengths are search variables, the
       noise model takes thermal and flicker noise from the tables and is calibrated on the
       noise bench, and a point that fails to bias is penalised (design notes, 9.6 to 9.9).
     - pytest: the model lands within 5 % of the noise bench on the committed sizes. The search
       lands no feasible point, and on u10 the model reads 57.7 ns of settling against the
       bench's 31.2 ns. Listed (design-script-search, rebuilt-sizes).
   * - D5
     - The open OTA runs toward the rails in track, and at ff, 1.08 V and 125 C the flip kicks
       xp to 1.176 V and that sample errs by 2.51 mV.
     - blocks the function row at a crossing
     - Every stage is shorted on ph1: a transmission gate across o1, an NMOS across o2 and a
       transmission gate across the outputs, off in test modes 01 and 11 (design notes, 3.4).
     - Project rows function_fast_hot_low (held error at ff, 1.08 V, 125 C) and
       top_plate_excursion. Run M: 0.576 mV, and the top plates at least 88 mV
       inside the rails. Met.

5 Findings of the revised plan's review
=======================================

The plan as revised for D1 to D5 was reviewed by hand on the project's gm/ID tables and a
three-node model. The table follows the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 22 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, result so far
   * - E1
     - k of at least 0.7 on 1 um sinks needs about 2.6 pF of sensing a side and breaks the node
       capacitance budgets.
     - blocks phase_margin, or power
     - k is a printed figure of the script, not a constraint. In u10 the larger Cm1 coupled the
       two common-mode loops, which sensing capacitors at 12.7 um (about 250 fF) mended.
     - Run L: common-mode margins of at least 99.3 deg on u10. Run M, present sizes: at least 91.1 deg.
       The outputs within 10 mV of vcm stay open (cmfb-divider listed).
   * - E2
     - The stage-2 loads cannot be both quiet and low in Vsg at ss_hot.
     - blocks noise or dc_gain
     - The o1 window and the tails are constraints of the script. In u10 the loads were wide for
       a low Vsg, at about 0.75 of M6's gm.
     - See D2. Open.
   * - E3
     - 72 dB at ss_hot is at the edge with 1 um devices.
     - costs all dc_gain margin
     - The script's gain constraint is 71 dB at every corner, with a channel length for each
       device group.
     - Run L: 72.1 dB at ss_hot on u10, not kept. Open.
   * - E4
     - Shorting only the outputs or only stage 1 leaves the other stages to integrate their
       offset.
     - costs settling margin on mismatch samples
     - The o1 pair, the o2 pair and the outputs are all shorted on ph1 (see D5).
     - Settle row, run M: 17.25 ns at ss_cold. ``make settle-worst`` with the reset in:
       15.13 ns at tt and 16.66 ns at ss_hot; ss_cold and ff_cold not recorded (listed).
   * - E5
     - The noise constraint left no room for the model's error.
     - costs noise margin
     - The sampled kT/C is counted at the bcs capacitance and the constraint is 285 uV on the
       calibrated model.
     - pytest: the model within 5 % of the noise bench on the committed sizes.
