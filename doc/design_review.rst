Design review
=============

The plan was reviewed before any circuit work, and a second reading of the plan and the specification found three more cases later (R and S).
The landed first cut was then run at corners outside CI and its drawn-core plan was read again (H), and the work on the corners and the drawn core found more (C).
The landed drawn core was then run and read again (D), and the band-select logic was read and run apart from its design work (L).
The release at commit e645844 was then run and read again (E), and the plan for drawing the rest of the macro was read against the landed tree (M).
Each finding below holds its failing case, its severity, what we changed, and the run or test that now covers it.
Runs named "CI" are the ``signoff run`` of ``signoff/vco.toml`` and ``signoff/core.toml`` inside ``.ci/run`` on a clean clone of commit dfc1dfe (28.3 minutes), and for rows K2 and T1 to T7 those of commit 8f6bc94 (22.7 minutes), the first with the own row device_stress, for rows D1, D4, D5 and D8 those of commit f98b2dc (15.8 minutes), for rows D2, D3, D6, D7, D9 and L1 to L7 those of commit 09839d6 (19.8 minutes, both configurations SIGNOFF PASS), and for row L8 those of commit a2d2a28 (18.6 minutes, SIGNOFF PASS, in a folder with capitals, with the same tables).
No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Choosing the code nearest 2.44175 GHz at 0.6 V fails once the varactor's C-V step moves with the corner (about +0.19 V at ff_hot, -0.17 V at ss_cold), while a neighbouring code covers the band.
     - serious
     - The code is chosen by coverage: at 0.2 V the lowest-capacitance code at or below the threshold, then 2.4835 GHz checked at 1.0 V. One function (``brisktank.band.choose_code``) serves every command bench.
     - tune bench prints the code and both margins at every corner; ``tests/test_band.py`` shifts synthetic curves by +-0.2 V, where the old rule misses the low edge.
   * - R2
     - Each code's span was budgeted at typical only; after the +-0.2 V shift, and at high codes, it falls below 83.5 MHz plus one step plus 10 MHz.
     - serious
     - Two varactor sections with staggered bias: section A with its gate on the tank, section B coupled through 3 pF of cap_cmim and biased at 0.68 vdd through 2 Mohm, so its step lies about 0.35 V lower. Band LSB 32 MHz, nominal code 4 with three or more codes on each side (on the extracted core the LSB fell to about 24 MHz, and C7 made the unit larger and the nominal code 3).
     - tune bench at every corner (span, Kvco in 0.1 V steps, both margins).
   * - R3
     - Start-up from 1 mV could not happen as planned: the kick decays in about 1.3 ns while the bias filter brought the tail up over tens of ns, and ``.ic`` without ``uic`` put 0.33 mA in the inductor.
     - serious
     - The reference and the gate filter stay charged while en is low; en switches the tail through a series NMOS (12 mV at 4 mA). The startup bench starts from the disabled operating point with no inductor current and a 1 mV differential kick, with vntol 1 nV.
     - startup bench prints start_mv beside t90_ns and growth_ns. ``make corners`` runs the other starts and the halved step at ss_cold (doc/corners.rst): t90 moves by +0.28 ns from 0.5 mV and by -0.28 ns from 2 mV, against ±0.35 ns (growth 0.498 ns times ln 2), and by 0.06 % with the step halved (record of commit 719b278). On commit 65eabe3 the shifts are +0.34 and -0.37 ns against ±0.40 ns (growth 0.583 ns) and 0.1 % with the step halved. The first record moved in whole periods (+0.42 and -0.01 ns), because t90 was taken at a period centre, so ``measure.settling_time`` now interpolates between periods and a test holds the ln 2 shift.
   * - R4
     - The device's own flicker corner stood in for Leeson's 1/f\ :sup:`3` corner, and the AM-to-PM term of tail noise near 1 MHz was left out.
     - serious
     - First the device corner as f3 (pessimistic), with the AM-to-PM term from two runs at ibias +-5 % printed beside it. Replaced under H2 by f3 from the impulse sensitivity; the device-corner form is kept as a printed bound.
     - pn bench in CI; ``tests/test_leeson.py`` holds the hand case of -121.7 dBc/Hz.
   * - R5
     - Headroom at ss_cold was about 100 mV short with the slow threshold, the cold shift and a 5 to 7 nH tail inductor.
     - moderate
     - Tail inductor 3 nH with about 0.36 pF on common, tail Vdsat near 0.12 V, buffer sinks on their own degenerated mirror.
     - osc and startup benches print tail_headroom_mv and sink_headroom_mv (Vds less the model's vdss, least over the last 20 periods) at every corner.
   * - R6
     - With a 4 pF bypass and 2 nH the filter gave 14 to 18 dB once the pair's source resistance and MIM -10 % were counted.
     - moderate
     - Bypass 9.1 pF, tail inductor 3 nH. The reference bench removes both the tail inductor and the bypass.
     - filter bench at every corner; planted fault ``bypass_in_wrong_unit``.
   * - S1
     - No sign-off run uses the extracted core, so every row can pass on the schematic alone; 0.1 pF of layout capacitance moves the band by about two steps.
     - serious
     - The core is drawn (``layout/vco_core.tcl``), ``signoff/core.toml`` of kind analog holds it to zero DRC errors, an LVS match and core_function, and vco_core has its layout key in ``signoff/vco.toml``, so every bench takes the extracted core. The layout moved code 4 at tt down by 79 MHz, and the fixed MIM was trimmed from 20.85 to 19.7 um.
     - CI, both configurations, every row at all four corners on the extracted core; the planted fault ``pair_gate_wrong_side`` fails LVS.
   * - S2
     - A slow gate filter can make the tail creep back after enable, so a 200 ns record under-reads both t90 and the settled power.
     - moderate
     - Final amplitude and power come from a run started at the enabled operating point. The filter capacitor (103 pF) and a charge-return capacitor from a buffered en hold the gate dip near 2 to 3 mV in hand runs of scratch decks with the tail drain held or a pair stand-in.
     - startup bench prints tail_shortfall_pct, the lowest 10 ns mean of the tail current after enable against the enabled run; its own row holds it under 5 %.
   * - S3
     - A band-select threshold of exactly 2.400 GHz lets a count error accept a code at 2.402 GHz, which then misses the lowest channel.
     - moderate
     - The search compares with 2.395 GHz. The band-select logic must use the same threshold and keep its total count error under 5 MHz; it is not built yet.
     - Own row band_low_guard (low margin at least 5 MHz) on the tune bench; the logic is listed in signoff/pending.

Review of the first cut and of the drawn-core plan
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss MOS, 85 C and 1.08 V the 64 um / 0.5 um pair ran at a gm/Id near 4.4, with about 8.4 mS at balance against 2/Rp of 8.1 mS. ``signoff run`` at commit 08e181f printed 0.322 V of tank amplitude and -110.85 dBc/Hz at ss_hot.
     - serious
     - Pair 160 um / 0.2 um a side in moderate inversion, drawn as four halves of 80 um. Own row loop_gain (at least 2) printed at every corner.
     - CI at ss_hot (tune, startup, pn, loop_gain); ``make corners`` over the whole range.
   * - H2
     - f3 taken as the pair device's own flicker corner added about 9 dB at 1 MHz, and the AM-to-PM and gate-feed terms stood outside the row's figure.
     - serious
     - f3 = f1/f·(c0/crms)² from the effective impulse sensitivity of the same transient (``brisktank/isf.py``). The row's figure is the power sum of that Leeson term, l_ampm_dbc and l_bias_dbc; l_device_corner_dbc is printed as a bound.
     - pn bench in CI; ``tests/test_isf.py`` (symmetric wave with c0 = 0, asymmetric wave worked by hand in both polarities, garbled input).
   * - H3
     - A bank about 75 um tall with ties only in the edge ring leaves switches 25 to 78 um from a tie, so LU.b fails.
     - serious
     - A substrate-tie column on the axis through the bank, beside the pull-up NWell; varactors at the bottom of their row beside the tie row.
     - kit DRC in ``signoff/core.toml``; ``make rules`` prints LU.b worst 5.19 um against 20 um on the drawn core.
   * - H4
     - On the extracted core xcore.xtank.gbp becomes xcore.xtank_gbp and devices are renumbered, so the pn bench's own decks stop.
     - serious
     - Inner core nets come from one helper that follows the netlist in use (``brisktank.rig.core_net``); the pair's gm over a period comes from a replica driven by node voltages.
     - pn bench on the extracted core in CI; ``tests/test_nets.py`` on the flat and hierarchical forms.
   * - H5
     - The plan called the first cut voltage-limited with the complementary pair's (4/π)·I·Rp. This pair gives (2/π)·I·Rp, 0.92 V against 0.82 V simulated, so it sits near its current limit.
     - moderate
     - Amplitude taken as (2/π)·I·Rp, and the chosen current shown by a sweep rather than assumed.
     - ``make current-sweep`` (doc/amplitude_current.png and the design note on amplitude against tail current); own row loop_gain.
   * - H6
     - Dummies with the gate on vss and diffusion shared with the outer source stay as devices, and LVS fails.
     - moderate
     - Dummies with gate, drain and source on common.
     - LVS in CI (66 devices and 9 ports match).
   * - H7
     - A 0.5 ohm budget for each bank branch can't be met, because the switch's contacts alone give about 1.3 ohm.
     - moderate
     - Each unit budgeted as switch plus wiring, cuts under 10 % of the switch and branch Q at least 20 at ff_hot. The first drawing gave 5.25 ohm of cuts (13 %), so the unit's wiring was redrawn with Via2 along every strip and large Via3 and Via4 arrays, for 3.25 ohm at typical (8.1 %). With the larger bank of C7 and its 18 um switch the cuts are 2.89 ohm at typical (8.3 % of 35.0 ohm) and 5.42 ohm with high-corner cuts (11.2 % of the 48.5 ohm switch at ss_hot, see K4). The fixed MIM's path is 0.29 ohm (0.49 ohm high).
     - The wire-resistance section of the drawn-core note (doc/core_layout.rst), from cut counts; the tune bench's amplitude at ff_hot in CI.

Findings while closing the corners and drawing the core
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plain 0.13 um tail followed its drain by -11 % to +8 % over the corners. The mirror bench gives 29 to 33 % over a tail drain of 0.45 to 1.0 V on the bias cell of commit 08e181f.
     - moderate
     - Tail and reference cascoded (XMcas, XMrefcas) with an always-on cascode bias.
     - Own row tail_drain_spread (at most 5 %) on the mirror bench in CI; own row tail_headroom now covers the cascode too.
   * - C2
     - brisktank/band.py kept the rejected rule nearest_centre_code as dead code in the product.
     - minor
     - Moved into ``tests/test_band.py``, the only user.
     - ``tests/test_band.py``.
   * - C3
     - Design notes quoted hand runs of scratch decks that are not in the project as if a bench made them.
     - minor
     - Each such figure is marked exploratory in the design notes, and every other figure names the command and commit that made it.
     - No test. Each figure in the notes carries its command and commit or the word exploratory.
   * - C4
     - An early range sweep on the schematic core printed 45.7 mV of sink headroom at sf MOS, 1.08 V, 85 C with fast passives, against the own row of 50 mV.
     - moderate
     - Sink and nbias degeneration 10 um long in place of 13 um (about 77 mV), ratio kept.
     - ``make corners`` (tail and sink columns of doc/corners.rst); own row sink_headroom in CI.
   * - C5
     - The first drawing put the TopMetal2 tank straps 4.4 um apart, under the 5 um of TM2.bR beside wide lines.
     - moderate
     - Straps 9.9 um wide and 5 um apart.
     - ``make rules`` (TM2.bR worst 5.0 um, no violation) and the kit DRC in CI.
   * - C6
     - The extracted wiring (about 160 fF on each tank node) moves code 4 at tt down by 79 MHz, from 2.5181 GHz on the schematic to 2.4392 GHz (osc at tt with and without ``--schematic``, commit 7363556). With the first cut's 20.85 um fixed MIM the extracted core gave 2.3668 GHz (an uncommitted tree just before that commit), so function_typical missed.
     - serious
     - Fixed MIM trimmed to 19.7 um square, which gives 2.4392 GHz at code 4 and code 4 chosen at tt. It is 19.8 um since the bank change of C7.
     - osc and tune benches at tt in CI (function_typical and the printed code).
   * - C7
     - ``make corners`` on commit 7122d4f: at 1.08 V, slow MOS with fast passives needs more capacitance than code 7 gives. The band starts at 2.4122 GHz (ss, -40 C), 2.4049 GHz (ss, 85 C) and 2.4025 GHz (sf, -40 C) against at most 2.400 GHz, and sf at 85 C keeps only 3.6 MHz of the 5 MHz guard. The MIM's ±10 % moves the band by about three codes, and slow MOS adds 10 to 20 MHz on the same side.
     - serious
     - The drawn bank's step was 23.8 MHz at tt (code 3 to 4 at 0.2 V), against the plan's 30 to 35 MHz, because the plate wiring raises each unit's off-state capacitance. Each unit's MIM is now 9 x 9.9 um (135 fF) at 11.7 um pitch, its switch 18 um wide so that the branch Q holds, the fixed MIM 19.8 um, and the nominal code 3, which keeps three codes on one side and four on the other. In the corner record of commit 045e59e (doc/corners.rst) code 7 starts at 2.391 GHz at ss MOS, 1.08 V, -40 C with fast passives (8.8 MHz of guard), and code 0 at ff MOS, 1.32 V, -40 C with slow passives reaches 2.507 GHz at 1.0 V.
     - ``make corners`` on commits 719b278, 65eabe3 and 045e59e (doc/corners.rst), every row met over the whole range; the CI corners hold (ss_cold and ss_hot have slow passives, ff_hot fast ones).

Review of the bank change
-------------------------

The bank change of C7 was reviewed apart from its design work, from the specification, the plan, the commit and the tune figures of the first trial (fixed MIM 19.85 um, six corners).
The findings were worked by hand from those figures, and the two that needed a circuit figure were then run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At ss MOS, 1.32 V, -40 C with fast passives the search picks code 6 at 2.3910 GHz, 4 MHz under the 2.395 GHz compare, so a band-select count error of that size picks code 7. Code 7 there spans 2.3688 to 2.4839 GHz (115.1 MHz, exploratory run of the sweep's tune deck with code 7), short of the plan's 83.5 MHz plus its 22 MHz step plus 10 MHz.
     - moderate
     - None in the circuit. Code 7 still covers, by 0.4 MHz at 1.0 V, so either code meets the band rows. The case is kept for the band-select logic, whose count error must stay under 5 MHz.
     - ``make corners`` on commit 719b278 (code 6 chosen); the exploratory run of code 7. On commit 65eabe3 the smaller tail moves that corner to code 7 with 25.7 MHz of guard.
   * - K2
     - At 1.32 V and -40 C the tank swings about 1.17 V peak differential. In an exploratory copy of the osc deck at ss_132_m40_bcs the plates of an off bank unit reach 1.80 V with their gates at 0 V, and tankp reaches 2.02 V, so section A's varactors see about 1.8 V over vctrl at 0.2 V. The plan's limit is 1.65 V, and its 1.51 V estimate assumed a 0.62 V tank.
     - serious
     - Bank pull-ups on vbias (0.68 vdd) in place of vdd, and the tail at 68 times ibias in place of 80 (commit 65eabe3). The worst case is section A at the chosen code and 0.2 V, not code 3 and 0.6 V, at 1.70 V in an exploratory copy of the tune deck before the change.
     - Own row device_stress (tune bench, at most 1.65 V) in CI; ``make corners`` on commit 65eabe3 (stress column, 1.596 V at worst, fs MOS, 1.32 V, -40 C, fast passives).
   * - K3
     - The first trial was run on a tree with a 19.85 um fixed MIM at six corners only, and sf MOS at -40 C with fast passives, one of the three misses, had no figure.
     - moderate
     - The whole range was run again on the committed tree.
     - ``make corners`` on commit 719b278 (doc/corners.rst).
   * - K4
     - With high-corner cut resistances the bank unit's contacts and vias are 5.42 ohm, 11.2 % of the 48.5 ohm switch at ss_hot. The earlier note gave 9.4 % against the plan's 64 ohm, while the 16 um switch simulates at 55.0 ohm there (10.9 %).
     - minor
     - None in the layout. The drawn-core note now takes the switch from a simulated operating point and states the miss at that corner. The 10 % holds at typical (8.3 %), and branch Q is the budget that the tank sees. Listed in signoff/pending.
     - Drawn-core note, wire resistance.
   * - K5
     - Codes 6 and 7 are chosen at slow MOS with fast passives at 1.08 V, where the switch is slowest. At ss MOS, 85 C, code 7 near 2.44 GHz, with the MIM 10 % under its typical value, the branch Q is 1074 ohm over 48.5 ohm of switch and 6.2 ohm of high-corner wiring, about 19.6 (20.6 with typical wiring), under the 20 that the plan sets at ff_hot.
     - minor
     - None needed for the rows. The tune bench's least tank amplitude there is 0.641 V against 0.4 V. At ff_hot the branch Q is 22.7 with typical wiring and 21.2 with high-corner wiring.
     - ``make corners`` (tank column at ss_108_85_bcs).
   * - K6
     - The README, the drawn-core note, the design notes and this review still named code 4 and the 9 um unit.
     - minor
     - Rewritten for code 3, the 9 x 9.9 um unit and the 18 um switch.
     - No test.

Review of the stress change
---------------------------

The change of commit 65eabe3 (K2) was read apart from its design work, from the commit, the edited notes and the logs of its runs, with no simulation.
The rows below are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The single-corner run at ss MOS, 1.32 V, -40 C with fast passives picked code 7, where every bank unit is on, so it did not test the off plates at the corners that failed.
     - moderate
     - None in the circuit. The corners at 1.32 V and -40 C with slow passives pick codes 0 and 1, where most units are off.
     - ``make corners`` on commit 65eabe3, stress column at the four ``*_132_m40_wcs`` corners (1.520 to 1.533 V).
   * - T2
     - signoff/pending, the README, K1, K2 and three design notes still gave the old figures, 80 times ibias or 0.3 pF.
     - moderate
     - Rewritten for the changed circuit.
     - No test.
   * - T3
     - A design note said that the tank falls faster than the current, while its own figures (0.86 of the tank for 0.85 of the current) say it falls slightly slower, and it did not say that scaling ibias also scales the buffer and cascode legs.
     - minor
     - Sentence removed, and the scaled legs named.
     - No test.
   * - T4
     - Less amplitude raises Kvco, and the range's worst was 265.9 MHz/V against 300 MHz/V.
     - moderate
     - None needed. The worst is now 277.0 MHz/V (ff MOS, 1.08 V, 85 C, slow passives).
     - ``make corners`` on commit 65eabe3 (Kvco column); row kvco in CI.
   * - T5
     - A pull-up with its source on vbias has less gate drive, so a plate that turns off during the band search could settle slowly.
     - minor
     - None needed. An exploratory .op gives 0.18 to 0.47 Mohm over the corners, about what it was on vdd.
     - The design note on device stress. The band-select logic still has to allow for the settling when it is built.
   * - T6
     - The stress figure leaves out the buffer followers, whose gate is on the tank, while the comment said every device that the tank swings.
     - minor
     - Comment and row text narrowed to the devices checked. The followers see about 0.6 V from gate to drain by estimate.
     - No test.
   * - T7
     - XCcomp's comment gave 0.26 pF for a 12.9 um MIM, about 0.25 pF.
     - minor
     - Comment mended.
     - No test.


Review of the drawn core and the closed corners
-----------------------------------------------

The landed tree at commit ed204af was run on a clean clone, at further corners inside the specification's ranges, and read as netlists, extracted netlist and waveforms.
Rows D1, D4, D5 and D8 were mended first, and their covering runs are the CI run of commit f98b2dc (15.8 minutes) and the runs named in the rows.
Rows D2, D3, D6, D7 and D9 concern the documents and the figures of the drawn core, and were mended with the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI took 26.6 of its 30 minutes on 8 cores and 162 core-minutes of user time before the model bench existed, while a 2-core machine must finish within 120 minutes. The 14 osc runs recorded 200 ns each where the tank settles in 20 ns, and the startup bench recorded 200 ns for a t90 near 10 ns.
     - serious
     - osc runs 30 ns from the enabled point and fails a run that has not settled; the other oscillator runs last 25 ns with a longer rerun when the amplitude still moves; the startup record is 45 ns with a rerun over 110 ns; benches that need only the code skip the run at 1.0 V. No row, corner or sample was dropped. The new fault is on the phase-noise row, whose bench is cheaper than the model bench.
     - CI run of commit f98b2dc: 15.8 minutes and 95 core-minutes of user time with the model bench and the new fault.
   * - D2
     - The drawn core's wire resistance, mirror XOR and extracted capacitance come from counts that no committed run makes.
     - moderate
     - ``make layout`` runs ``layout/core_figures.py``, which follows each MIM's plates through their cuts to the straps or the switch channel, drops dead ends, and prints each branch's cut counts and cut resistance at typical and high values and the mirror XOR by layer. ``make extract`` prints the wiring capacitance on tankp, tankn and common (``layout/extracted_caps.py``). The drawn-core note takes its figures from them and drops the uncommitted sheet solve. The script finds 45 and 96 cuts on the fixed MIM's path where the note had 50 and 114.
     - ``tests/test_core_figures.py`` on small layouts in tests/cases (a fixed branch, a bank unit with a pull device that must be left out, a layout with no branch); ``make layout`` in CI prints the figures.
   * - D3
     - This review uses S1 to S3 and S1 to S7 for two different tables.
     - minor
     - The review of the stress change uses T1 to T7, and the run note at the top names them so.
     - No test.
   * - D4
     - osc at tt over 20 mismatch samples with seed 7: sample 13 starts from a false operating point (the tail's gate at -4.27e12 V, ibias at -3.38 V) and runs into signoff's time-out, so both mismatch rows go unmeasured. The gate filter's node carries no DC current, and the rppd model admits a solution at any voltage there.
     - serious
     - A ``.nodeset`` on every resistor-fed net with no DC current in every bench, and a check of every run's start point that stops the run within seconds and names a node lying more than 1 V outside the supply range (design note "A false operating point under mismatch").
     - ``tests/test_start_point.py`` on the initial solution of sample 13 and on a run that starts a node at 5 V; the osc deck cut to 8 ps with the nodesets started sample 13 at 0.378 V; mismatch rows in CI.
   * - D5
     - On a fresh clone the README's set-up, ``pip install scipy pytest`` then ``make typical``, stopped with "there is no file build/layout/vco_core.gds".
     - serious
     - The GDS is a file target, rebuilt when its script changes, and typical, corners, current-sweep, extract and model depend on it.
     - ``make typical`` on a fresh clone of commit f98b2dc with an empty HOME (2.45003 GHz, 0.680 V, 4.616 mA).
   * - D6
     - A design note says the band may sit two codes higher, from a run with the extracted fingers merged back with pre_layout=0, while the extracted fingers agree with the kit's schematic form.
     - moderate
     - ``benches/pair_cgg.sp`` (``make pair-cgg``) compares one pair half in four forms: 135.4 fF as one schematic instance, 135.0 fF as the extracted fingers with pre_layout=0, 165.4 fF as the fingers with pre_layout=1 and 105.1 fF as one merged instance with pre_layout=0 (tt, Vgs 0.54 V, Vds 1.2 V). The note "Layout moved the band" now says that the extracted fingers are the right form and that the band does not sit higher.
     - ``make pair-cgg`` on commit d046b99, run by hand, not in CI.
   * - D7
     - The filter bench runs band code 3 at every corner, while the rows hold at the chosen code.
     - minor
     - The filter deck runs its .ac at all eight codes, each after a checked operating point, and prints the least attenuation, which covers the chosen code without a band search. At tt the codes give 26.61 dB (code 0) to 26.41 dB (code 7).
     - filter bench at every corner in CI (worst 25.07 dB at ff_hot in the CI run of commit 09839d6); the planted fault ``bypass_in_wrong_unit``.
   * - D8
     - The AM-to-PM term took the tail's noise from a replica with an ideal gate source, so the gate filter resistor's noise was missing. The whole bias block then showed far more: 95 pA/√Hz at ss_cold against the replica's 49, mostly from the leg that biases the cascode, and the row's figure fell to -116.8 dBc/Hz, under the stretch row.
     - moderate
     - The tail's noise from a .noise run of the whole bias block. The cascode's gate behind 200 kohm into its 7.4 pF, with 80 fF of charge return from the buffered en (design note "Tail noise of the whole bias block").
     - pn bench in CI of commit f98b2dc: tail noise 43.6 to 55.2 pA/√Hz, row figure -119.4 dBc/Hz at worst, tail shortfall 3.3 % at most.
   * - D9
     - Design notes quote band starts, guards and margins that the cited corner record does not hold.
     - minor
     - The phase-noise note's table and its sentence on the terms were rewritten from the CI run of commit f98b2dc. The band-coverage note, "Layout moved the band" and C7 now give the starts, guards and margins of the corner record of commit 045e59e (least guard 5.08 MHz, 8.8 MHz at code 7 at ss MOS, 1.08 V, -40 C with fast passives).
     - No test; each figure names its record.

Review of the band-select logic
-------------------------------

The first cut of ``rtl/vco_bandsel.sv`` and its two benches were read and run apart from their design work: directed Icarus benches, mutants of the RTL through the project's own bench, and the reset test on the Yosys netlist.
The search itself, its count-error budget (13 frequencies, 11 div phases, 0 and ±100 ppm, never more than one count off) and the counter's wrap-around held.
The rows below are the faults it showed, and the mutant counts are from the bench of the mended tree (92 checks).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With div held low the three trials count 0, and the logic ends with code 0, no_cover low and done high, so a dead LO reads as a good result. No bench case ended at code 0, while the corner record chooses code 0 at 10 crossings.
     - moderate
     - A trial that counts under 1280 (1.6 GHz of LO, far under every code) raises no_cover for that search. Cases ``dead_lo`` (div tied low at the logic's input) and ``code0_covers``.
     - bandsel_sim in CI (0 of 92 checks failed).
   * - L2
     - After a search ends, done stays high for two reference edges after start rises, so a controller that raises start and then waits for done reads the old result.
     - moderate
     - The README's port table says that done falls on the third clk_ref edge after start rises, and that a controller waits for the fall before the rise.
     - No test.
   * - L3
     - A 15 ns start pulse between two reference edges begins no search, and the old result stays up.
     - moderate
     - The README gives start's least width, two clk_ref periods (50 ns) at each level, and says that start must be driven from reset.
     - No test.
   * - L4
     - A start that rises 40 ns before done begins a new search right after done, so done is high for one cycle.
     - minor
     - A search begins only once start has been seen low in IDLE since the last search began (an armed flop that resets to 1), so a start held high through reset still begins one search.
     - bandsel_sim in CI, whose runs drop start between two searches.
   * - L5
     - The bench ran one search per case from reset, so mutants that keep the last result or the last no_cover into a new search passed all 38 checks.
     - moderate
     - Each run makes a search at Vctrl 1.0 V, drops start, steps Vctrl to 0.2 V, and makes the checked search, four checks a case. The two mutants now fail 19 and 10 checks.
     - bandsel_sim in CI; mutant runs on copies of the tree, not kept.
   * - L6
     - The bench accepted either neighbour of a code within one count of 2.395 GHz, so compares at 1913, 1914 and ``>=`` 1916 passed. With the bench's exact reference a code at or under 2.395 GHz must always be taken.
     - moderate
     - A result is accepted only if an exact search with its compare between 2.395 GHz less 0.1 count and 2.395 GHz plus one count gives it. Cases ``over_count`` (1.5 counts over) and ``close_under`` (0.15 count under). Each of those mutants now fails 2 checks, 1918 fails 2 and the planted fault (1920) fails 10.
     - bandsel_sim and the planted fault ``threshold_at_band_edge`` in CI (10 failed checks with the fault).
   * - L7
     - The reset test left start and div at X. In Icarus an unknown start never reached an output, so a logic whose state register had no reset still passed, and div never toggled, so the div side never left reset.
     - moderate
     - start is driven low, div toggles after reset, and the testbench runs on the RTL and on the Yosys netlist (with flops unmapped, so that an enable flop does not hide an unknown state); the figure is the larger count. The state-reset mutant gives 5 unknown outputs on the netlist.
     - bandsel_reset in CI (0 unknown outputs on the RTL and on the netlist); ``tests/test_bandsel.py`` holds the state-reset and output-reset mutants.

   * - L8
     - A clean-clone CI run of commit 5a8ed01 in a mktemp folder hung in bandsel_sim, because ngspice lowercased the compiled logic's path in sim_args and vvp could not open it, and some runs hung before the warning of mismatched pins.
     - serious
     - The logic and the model are named relative to the run folder, ngspice's output is line buffered, and a run stops at vvp's message as well as at the warning (design note "The logic bench lost its logic in a folder with capitals").
     - ``tests/test_bandsel.py`` (a case in a folder with capitals, and a missing logic); the clean-clone CI run of commit a2d2a28 in ``/tmp/tmp.C0RoOWBcCZ``.

A settling wait of one cycle, and a count crossed in binary rather than Gray code, still pass the bench, because the model's plates have no settling and a zero-delay simulation shows no skew. The wait is set from the pull-up's resistance (README, band-select logic), and the flow bounds the Gray bus to one div period.

Review of the release and of the plan for the rest of the macro
---------------------------------------------------------------

The landed tree at commit e645844 was run on a clean clone and read apart from its design work (E), and the plan for drawing vco_bias, vco_tailfilter and vco_buffer was read against the landed netlists, benches, faults and configurations (M).
Rows E3, M1, M3 and M4 come before any block is drawn and are mended here, and their covering runs are the CI run of commit 0f3c876 and the runs named in the rows.
Rows E1, E4, M2 and M5 belong to the drawn blocks, the macro and the datasheet and stay open until those are built; row E2 is closed in the README's port table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E3
     - The committed model parameters and the logic's cases came from ``make model`` on commit 6293e5f, and no test failed when a circuit or the layout changed under them.
     - moderate
     - ``make model`` writes ``tests/cases/model_sources.txt``, a SHA-256 of every ``ip/*.sp``, ``layout/*.tcl``, ``layout/resistor_layers.py`` and ``model/vco.va`` with one combined digest that each ``model_<corner>.txt`` repeats (``brisktank.sources``). It was run again after the gate filter changed.
     - ``tests/test_model_sources.py``: the committed record against the tree, and copies with an ``ip/`` block edited, a block added or removed, a layout script edited and a garbled record, which must fail and name the file.
   * - M1
     - After the netlist change the benches would fail at every corner: flat_top inlined one level of vco, @n probes named xbias.xmtail, xbias.xmcas and xbuffer.xmsink*, the tail current was read in the inductor inside vco_tailfilter, and benches/filter.sp built copies without the tail inductor, so common got no drive. A copy of the tree with the bypass deleted and the old filter deck met the filter row with 42.83 dB.
     - serious
     - ip/vco_macro.sp holds the four blocks, vco adds ind_tank and ind_tail. ``brisktank.rig.block_net`` names a block's nets in the schematic or the flat extracted form, Vdsat comes from copies of the schematic's devices driven by the node voltages, the tail current is read at the top-level ind_tail, and the filter deck places the tail inductor in its filtered copy (design note "Benches named the blocks' devices").
     - every row in CI; ``tests/test_nets.py`` on both forms; ``signoff sim`` at tt on broken scratch copies of the benches of commit 0825d17 with the blocks of commit e645844: bypass deleted, tail_filter -6.64 dB; XMtail's gate on nbias, tail_headroom -120.45 mV and tail_after_enable 89.43 %; XMtail's gate on casgate or vcas, tail_drain_spread 9.63 % and 9.59 %; XMcas's gate on the tail's gate net, 34.18 %, -120.58 mV and 5.35 %.
   * - M3
     - Extraction writes one device a finger, and vco_bias and vco_buffer in their 433 single fingers took osc at tt from 26 s to 81 s, which would take CI far past 140 core-minutes.
     - serious
     - Timed before drawing (design note "Extraction form of the bias, buffer and tail filter"): vco_bias in fingers alone takes CI to about 140 core-minutes, so it will be signed off on the project's own extraction with its fingers merged as one finger with m set to the count, which keeps the fingers' gate capacitance where ng with pre_layout=0 loses 19 %. vco_buffer and vco_tailfilter keep signoff's extraction.
     - the osc timings of that note (commit e645844); CI's time in the README.
   * - M4
     - A gate leakage of up to 1 % of ibias flows through the filter resistor, and 0.5 uA would lower the tail's gate by 100 mV. A MOS capacitor behind the MIM array's 200 kohm would sit 2.7 mV low at tt and 8.6 mV low at ff_hot, about 11 % of tail current.
     - serious
     - The gate filter is 350 pF of sg13_lv_nmos (5 um channel) behind 12 kohm, 4.1 us, with the cascode's gate behind 400 kohm to keep the tail noise within 0.5 dB of the MIM array's (design note "Gate filter too large in MIM").
     - own rows gate_filter_drop (at most 2 mV) and gate_filter_capacitance (at least the MIM array's) at every corner in CI; ``make gate-filter-noise`` and ``make moscap`` on commit 58b58ab.
   * - E1
     - doc/datasheet.md labels the flow's slack and the logic bench's figures as typical.
     - moderate
     - Open, with the datasheet of the drawn macro.
     - None yet.
   * - E2
     - The README says no_cover rises when no code covers, while the logic compares at 0.2 V only.
     - minor
     - The README's port table gives both causes and says code 7 between 2.395 and 2.400 GHz still covers.
     - None: wording only.
   * - E4
     - doc/datasheet.md and its plots name commit 09839d6-dirty.
     - minor
     - Open, with the datasheet of the drawn macro.
     - None yet.
   * - M2
     - The tail-filter and phase-noise faults patch schematics that the benches stop simulating once their blocks are drawn.
     - serious
     - Open until the blocks are drawn. Both patches follow the new netlists meanwhile, and CI still catches both.
     - the fault checks in CI.
   * - M5
     - The inductor sites were sized for 2.43 nH and 3.30 nH, not the models' 2.0 and 3.0 nH.
     - moderate
     - Open, with the macro.
     - None yet.
