Design review
=============

The plan was reviewed before any circuit work, and a second reading of the plan and the specification found three more cases later.
Each finding below holds a failing case that was worked by hand, its severity, what we changed, and the run or test that now covers it.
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
     - Two varactor sections with staggered bias: section A with its gate on the tank, section B coupled through 3 pF of cap_cmim and biased at 0.68 vdd through 2 Mohm, so its step lies about 0.35 V lower. Band LSB 32 MHz, nominal code 4 with three or more codes on each side.
     - tune bench at every corner (span, Kvco in 0.1 V steps, both margins).
   * - R3
     - Start-up from 1 mV could not happen as planned: the kick decays in about 1.3 ns while the bias filter brought the tail up over tens of ns, and ``.ic`` without ``uic`` put 0.33 mA in the inductor.
     - serious
     - The reference and the gate filter stay charged while en is low; en switches the tail through a series NMOS (12 mV at 4 mA). The startup bench starts from the disabled operating point with no inductor current and a 1 mV differential kick, with vntol 1 nV.
     - startup bench prints start_mv beside t90_ns. The 0.5 mV and 2 mV starts and the halved step are not run yet.
   * - R4
     - The device's own flicker corner stood in for Leeson's 1/f\ :sup:`3` corner, and the AM-to-PM term of tail noise near 1 MHz was left out.
     - serious
     - The pn bench keeps the device corner as f3 (pessimistic), says so in its output, and prints each term and the AM-to-PM term from two runs at ibias +-5 %. The pair uses L = 0.5 um to hold its corner near 7 MHz.
     - pn bench; ``tests/test_leeson.py`` holds the hand case of -121.7 dBc/Hz.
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
     - Not built yet. The drawn core gets a configuration of kind analog (DRC, LVS, extraction), and every bench of the locked rows then takes the extracted vco_core.
     - Listed in signoff/pending under drawn_core and core_analog_configuration.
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
