Design notes
============

Each note is one failure met while the oscillator was designed, with its cause and the fix.
A figure that names a signoff command or CI run can be made again from the commit it names.
Signoff figures from commit 7363556 on are on vco_core extracted from its layout, with the other blocks as schematics, and earlier ones are on schematics alone; the phase-noise figures are model estimates from those runs.
Figures marked exploratory come from hand runs of scratch decks that are not committed (most of them the whole oscillator at typical, band code 4, Vctrl 0.6 V, with a simple stand-in for the bias and buffer), and no committed run makes them.
The nominal band code was 4 until commit 9847ff3 and is 3 from there on.
doc/corners.rst now holds the corner record of commit 045e59e, in which every row holds over the whole range with a least band guard of 5.08 MHz, a least sink headroom of 71.5 mV and a device stress of at most 1.597 V; the records cited below by an earlier commit are that file at that commit.

Pair too weak at slow, hot, low supply
--------------------------------------
The first cut used 64 um / 0.5 um a side.
At ss MOS, 85 C and 1.08 V it ran at a gm/Id near 4.4, so gm at balance was about 8.4 mS against 2/Rp of 8.1 mS and the pair never switched fully.
``signoff run signoff/vco.toml`` at commit 08e181f, the first with the ss_hot corner, printed a tank amplitude of 0.322 V and a phase-noise estimate of -110.85 dBc/Hz there.

The pair is now 160 um / 0.2 um a side, drawn as two halves of 80 um with 16 fingers each.
At the slow, hot corner this puts it in moderate inversion, and an exploratory .op of one lone side at 1.8 mA gave 19.2 mS of gm and 0.82 mS of gds.
The shorter channel also sheds about as much gate capacitance as the wider device adds.
The own row loop_gain prints gm of one side at balance times Rp over 2 at every corner, and in the CI run of commit dfc1dfe it gives 3.52 at tt, 5.01 at ss_cold, 2.48 at ss_hot and 2.81 at ff_hot, where the tank amplitude at ss_hot was 0.555 V at its lowest over Vctrl.
With the tail at 68 times ibias the CI run of commit 8f6bc94 gives 3.17 at tt, 4.32 at ss_cold, 2.23 at ss_hot and 2.52 at ff_hot, with 0.467 V of tank at ss_hot.

Amplitude against tail current
------------------------------
The NMOS-only pair swings about (2/π)·I·Rp, not the (4/π)·I·Rp of a complementary pair, so the tank amplitude follows the tail current almost in proportion.
``make current-sweep`` runs the pn bench at tt and ss_hot with ibias from 35 to 55 uA, which sets the tail current through the mirror.

.. image:: amplitude_current.png

``make current-sweep`` on commit d1e9315 gave these figures (tail current taken as 80 times ibias).

.. list-table::
   :header-rows: 1

   * - ibias (uA)
     - Tail (mA)
     - Tank at tt (V)
     - L(1 MHz) at tt (dBc/Hz)
     - Tank at ss_hot (V)
     - L(1 MHz) at ss_hot (dBc/Hz)
     - Loop gain at ss_hot
   * - 35
     - 2.8
     - 0.561
     - -120.9
     - 0.472
     - -118.9
     - 2.14
   * - 40
     - 3.2
     - 0.636
     - -121.2
     - 0.518
     - -119.6
     - 2.25
   * - 45
     - 3.6
     - 0.710
     - -121.4
     - 0.582
     - -120.2
     - 2.42
   * - 50
     - 4.0
     - 0.783
     - -121.7
     - 0.672
     - -120.5
     - 2.69
   * - 55
     - 4.4
     - 0.880
     - -121.9
     - 0.734
     - -120.7
     - 2.86

The amplitude grows almost in proportion to the current at both corners, so the pair stays current-limited over the whole range.
The phase-noise estimate gains only 1.0 dB at tt and 1.8 dB at ss_hot from 2.8 to 4.4 mA. The Leeson term falls by about 4 dB over that range, but the gate-feed term stays near -126 dBc/Hz and the AM-to-PM term grows with current (at tt from -133.1 to -126.3 dBc/Hz), so above 4 mA the three terms are about equal.
We kept 4 mA at 50 uA, because at the low end of ibias (45 uA, the ss_hot corner) that left 0.58 V of tank and a loop gain of 2.42, while 35 uA would leave 0.47 V and 2.14, close to both rows, and more current buys amplitude that no row needs.
From commit 65eabe3 the tail is 68 times ibias, 3.4 mA at 50 uA and 3.06 mA at 45 uA, between the rows for 35 and 40 uA, because device stress at 1.32 V and -40 C called for less tank (see that note).
The table and plot are from commit d1e9315, where ``sweeps/report.py`` took the tail as 80 times ibias; it now plots the tail current that the pn bench measures (tail_ma).

Tail current follows its drain
------------------------------
With a plain tail device at 0.13 um the tail current moved by -11 % to +8 % over the corners (exploratory), because the diode's Vds (0.28 to 0.44 V) differs from the tail's drain voltage and the short channel has a strong output conductance.
The mirror bench sweeps the tail drain over 0.45 to 1.0 V, the range of the common node over the corners, and prints the spread of the tail current.
On the bias cell of commit 08e181f it gives 29 to 33 % (``signoff sim signoff/vco.toml mirror`` on that cell).

The tail is now cascoded.
XMcas (510 um / 0.2 um since commit 65eabe3, 600 um before) sits between the tail drain and XMtail, and the reference has the matching XMrefcas, so XMtail and XMref see the same Vds.
The cascode gate is set by an always-on leg with its own MIM, so it holds while en is low, and from commit 66151e5 it lies behind 200 kohm for noise.
In the CI run of commit dfc1dfe the mirror bench gives 2.60 % at tt, 2.16 % at ss_cold, 2.83 % at ss_hot and 2.72 % at ff_hot against the own row tail_drain_spread of 5 %.

Phase-noise estimate
--------------------
The first pn bench took f3 as the pair device's own flicker corner from .noise, which added about 9 dB at 1 MHz.
The bench now takes f3 = f1/f·(c0/crms)², where c0/crms is the ratio of the effective impulse-sensitivity function, worked out from the same transient as the tank waveform times the pair's gm over a period.
The gm comes from a replica of one pair side driven by the node voltages of each time point, because device probes fail on the renumbered extracted core.
The row's figure is the power sum of that Leeson term, the AM-to-PM term of the tail noise and the gate-feed term, and the device-corner form is printed beside it as a pessimistic bound.
The CI run of commit f98b2dc gives these terms, with the AM-to-PM term from the whole bias block.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row figure (dBc/Hz)
     - Leeson
     - AM-to-PM
     - Gate feed
     - Device-corner bound
     - f3 (kHz)
   * - tt
     - -121.4
     - -124.9
     - -128.9
     - -125.5
     - -115.7
     - 0.18
   * - ss_cold
     - -122.2
     - -128.8
     - -124.2
     - -130.6
     - -119.4
     - 3.8
   * - ss_hot
     - -119.4
     - -120.7
     - -145.8
     - -125.4
     - -111.9
     - 0.31
   * - ff_hot
     - -119.8
     - -122.3
     - -129.6
     - -124.5
     - -113.3
     - 0.06

The pair device's own flicker corner is 6.5 to 7.7 MHz, but the impulse-sensitivity ratio (c0/crms)² of 9.4·10⁻⁶ to 4.9·10⁻⁴ puts f3 far under 1 MHz, so the Leeson term is close to its thermal form.
The Leeson term leads at tt, ss_hot and ff_hot and the AM-to-PM term at ss_cold, and at the first three the gate-feed term lies 0.6 to 4.7 dB under the Leeson term.

Buffer sinks short of headroom at slow-fast, hot, low supply
------------------------------------------------------------
An early range sweep of the osc bench on the schematic core, on an uncommitted tree between commits 576b60e and daa4003, printed 45.7 mV of sink headroom at sf MOS, 1.08 V, 85 C with fast passives, against the own row of 50 mV, and 50.7 mV at ss MOS there.
The sinks' 0.1 V of rppd degeneration takes its headroom at the corner where the followers' outputs sit lowest.
The degeneration resistors are now 10 um long in place of 13 um, about 77 mV, with the 13:1 ratio kept.
``signoff sim sweeps/range.toml startup --corner sf_108_85_bcs`` then printed 57.2 mV, on an uncommitted tree with this change but before the fixed-MIM trim and the bank rewiring of commit 7363556.
In the corner record of commit 719b278 the least sink headroom over the whole range is 55.3 mV at that corner, and 74.8 mV (ss MOS, 1.08 V, 85 C, fast passives) in that of commit 65eabe3 (doc/corners.rst), and the CI run of commit dfc1dfe gives 106.5 mV at ss_hot, the least of the CI corners.

Layout moved the band
---------------------
The extracted wiring puts about 160 fF on each tank node, most of it finger to finger inside the pair and between each tank node and common, against the estimated 12 fF a side of the schematic.
At tt, code 4 and 0.6 V the schematic without wire loads gives 2.5181 GHz and the extracted core 2.4392 GHz (``signoff sim signoff/vco.toml osc --corner tt``, with and without ``--schematic``, on commit 7363556), so the layout moved the band down by 79 MHz, 3.1 %.
The fixed MIM plates went from 20.85 um to 19.7 um square to bring code 4 back to the centre of the band, and later to 19.8 um with the bank change of the next note.

The extracted netlist holds every transistor finger as a device of its own (about 240 PSP instances), written with pre_layout=0, and signoff notes that finger-by-finger simulation can carry up to 20 % more gate capacitance than one multi-finger instance.
An exploratory run of the tt osc deck over 30 ns, with the extracted fingers merged back into multi-finger devices by a scratch script and every wiring capacitance kept, put f0 59 MHz higher (2.4993 against 2.4404 GHz), and an earlier version of this note took that as a sign that the band might sit two codes higher.
That run did not record which pre_layout the merged devices took.

``make pair-cgg`` on commit d046b99 runs ``benches/pair_cgg.sp``, one pair half (80 um / 0.2 um, 16 fingers) at tt with Vgs 0.54 V and Vds 1.2 V, and takes Cgg from the gate's AC current at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Form of the half
     - Cgg (fF)
   * - schematic, one instance, the kit's default pre_layout=1
     - 135.4
   * - 16 single fingers with pre_layout=0, as the extraction writes them
     - 135.0
   * - the same fingers with pre_layout=1
     - 165.4
   * - one merged instance with pre_layout=0
     - 105.1

The extracted fingers therefore carry the gate capacitance of the kit's own schematic form.
A merged device that keeps the extraction's pre_layout=0 loses about 30 fF a half, which raises f0 in the same direction as the 59 MHz of the scratch run, so that run most likely dropped real gate capacitance.
We trim and sign off on the finger-by-finger netlist, which is the right form, and the band is where the figures here put it.

Band coverage at slow MOS with fast passives
--------------------------------------------
The MIM's corners move its capacitance by ±10 %, and the MIM is about two thirds of the tank capacitance, so the passive corner alone moves the band by about ±80 MHz, close to three codes.
Slow MOS raises the band by another 10 to 20 MHz, which cancels against slow passives at the CI corners ss_cold and ss_hot but adds to fast passives at the crossing.
In the corner record of commit 27c5954 the crossing ran out of codes at 1.08 V.
Code 7 at 0.2 V started the band at 2.4122 GHz at ss MOS and -40 C, 2.4049 GHz at ss MOS and 85 C and 2.4025 GHz at sf MOS and -40 C, against at most 2.400 GHz, and sf MOS at 85 C kept 3.6 MHz of guard against the own row's 5 MHz.

The drawn bank had a smaller step than planned.
At tt the tune bench gave 23.8 MHz from code 3 to code 4 at 0.2 V (CI run of commit 83ba4b1), against the plan's 30 to 35 MHz, because the plate wiring puts about 25 fF on each of xp and xn and so raises each unit's off-state capacitance.
Seven steps then spanned about 170 MHz in place of about 220 MHz.
Code 4 was also a weak typical choice, since code 3 started only 2.1 MHz over the 2.395 GHz compare at tt.

A plain shift of the band can't serve both ends of the range.
Fast MOS with slow passives needs code 0 at 1.32 V and -40 C, where code 0 reached 2.5084 GHz at 1.0 V, only 25 MHz over 2.4835 GHz.
Added fixed capacitance lowers code 0 there by about 0.69 MHz/fF, at the higher frequency and with the MIM 10 % up, and code 7 at ss MOS, -40 C with fast passives by only about 0.50 MHz/fF, so by a hand estimate the fixed MIM that would close the miss and keep code 0 covering lay in a window under 2 fF wide.
A larger step lowers code 7 and leaves code 0 almost where it is.

We made three changes (commit 9847ff3):

- Each bank unit's MIM is 9 x 9.9 um in place of 9 x 9 um (135 fF), at 11.7 um pitch, so that the step grows by about 15 %.
- The switch is 18 um wide in place of 16 um, so that the branch Q at ff_hot stays over 20 with the larger MIM (drawn-core note).
- The fixed MIM is 19.8 um square, and the nominal code is 3, which leaves three codes on one side and four on the other.

A first trial with a 19.85 um fixed MIM, run as the tune bench at five crossings and at tt (``signoff sim``, uncommitted tree), left 7.5 MHz over 2.4835 GHz at code 0 at ff MOS, 1.32 V, -40 C with slow passives and 12.3 MHz under the compare at code 7 at ss MOS, -40 C with fast passives, so the fixed MIM was cut by about 6 fF to 19.8 um to share the margin.
In the corner record of commit 719b278 (the same circuit and layout as 9847ff3) every row holds over the whole range, and it holds again in that of commit 045e59e (doc/corners.rst), after the stress change and the bias block's noise change.
In that record, at 1.08 V, slow MOS with fast passives starts its code at 2.391 GHz (ss, -40 C, code 7), 2.378 GHz (ss, 85 C, code 7), 2.382 GHz (sf, -40 C, code 7) and 2.395 GHz (sf, 85 C, code 6).
The least guard is 5.08 MHz, at tt MOS, 1.08 V, -40 C with fast passives in code 6, and the least margin over 2.4835 GHz at 1.0 V is 13.4 MHz, at ss MOS and -40 C with slow passives at 1.08 V and with fast passives at 1.32 V.
At tt the search picks code 3, which starts 17.6 MHz under the compare while code 2 starts 9.2 MHz over it (CI run of commit dfc1dfe).

Device stress at 1.32 V and -40 C
---------------------------------
The plan allows at most 1.65 V across the gate oxide of every thin-oxide device, and its first estimate of the worst case was 1.51 V on the varactor, with the tank at about 0.62 V peak differential.
The pair was later made strong enough for a loop gain of 2 at ss_hot, and since the inductor's Q is highest when cold, the tank swung up to about 1.17 V peak differential at 1.32 V and -40 C in the corner sweep of commit 719b278 (osc runs, code 3 and 0.6 V).

Two kinds of device went over the rating there.
In an exploratory copy of that sweep's osc deck at ss_132_m40_bcs (code 3, 0.6 V, extracted core, inner nets saved, not committed), the plates of an off b2 unit ran from 0.79 to 1.80 V while b2 stayed within 80 mV of 0 V, so the unit's switch and pull devices saw 1.8 V from gate to drain.
In an exploratory copy of the same sweep's tune deck at that corner (its chosen code 6, Vctrl 0.2 V), the tank swung 1.12 V, tankp peaked at 1.90 V, and section A's varactors, gate on the tank and channel at vctrl, saw 1.70 V.
The off b0 plates there reached 1.70 V.
Section A is worst at the chosen code and 0.2 V, not at code 3 and 0.6 V, so the design note's earlier estimate (a 24 % cut in amplitude) took the wrong run.

We made two changes.

- The pull-ups of the bank plates go to vbias (0.68 vdd) in place of vdd, with their bodies still on vdd. An off plate then swings about vbias, so its peak stays near 1.3 V, and its trough stays above 0 V, so the switch junctions stay reverse biased. The drawn core takes vbias to the pull-up sources on a Metal2 column (drawn-core note). An exploratory .op of one pull-up with its source on vbias and 10 mV across it gave 0.18 to 0.47 Mohm over the corners, about what it was on vdd, so a plate that turns off settles in well under a microsecond. ``make bank-unit-ohms`` on commit d046b99 makes the same operating point at the CI corners and gives 0.25 to 0.47 Mohm (0.47 Mohm at ss_hot).
- The tail mirror is 68 times ibias in place of 80, 3.4 mA at 50 uA. In the tune deck above with ibias scaled to 85 %, which gives the same tail current but also scales the buffer and cascode legs, the tank fell to 0.967 V and section A's stress to 1.617 V, and at 80 % to 0.915 V and 1.588 V.

The tune bench now prints stress_v, the largest gate-to-channel voltage over its nine runs: both varactor sections against vctrl, the pair's gate against its source and drain, and every bank plate against the bit on its switch and pull-device gates.
The plates are found through their switches in whichever netlist the run uses, because the extracted core names only the b0 unit's plates.
The own row device_stress holds it at 1.65 V.
With the two changes, ``signoff sim sweeps/range.toml tune --corner ss_132_m40_bcs`` and ``signoff sim signoff/vco.toml tune --corner tt`` on the tree of commit 65eabe3 gave 1.584 V (chosen code 7, tank 0.917 V) and 1.320 V (code 3).
``signoff sim signoff/vco.toml pn --corner ss_hot`` on the same tree gave a loop gain of 2.23 (2.48 before), 0.506 V of tank at code 1 and 0.6 V, and -119.4 dBc/Hz.

In the corner record of commit 65eabe3 (doc/corners.rst) the stress is at most 1.596 V, at fs MOS, 1.32 V, -40 C with fast passives, and 1.520 to 1.533 V at the four corners of 1.32 V and -40 C with slow passives, whose codes 0 and 1 leave most bank units off.
At 85 C or 1.08 V it stays at or under 1.41 V.

The margin under 1.65 V still comes from the tank amplitude alone, because section A's gate sits at vdd.
A coupled, lower-biased gate like section B's would remove that dependence, at the cost of two more 3 pF MIMs and 2 Mohm feeds in the drawn core and a shifted C-V step.

Tank straps too close on TopMetal2
----------------------------------
The first drawing had the tankp and tankn straps 4.4 um apart, and the project's own wide-line script (``make rules``) flagged TM2.bR, which asks for 5 um beside lines wider than 5 um.
The straps are now 5 um apart and 9.9 um wide.

Bank-unit wiring over its budget
--------------------------------
The first drawing of the bank units put 5.25 ohm of contacts and vias in series with each switch, 13 % of its 40 ohm against the budget of 10 %, because Via2 covered only half of each source and drain strip and the Via3 and Via4 stacks had 24 to 36 cuts a level.
The unit wiring was redrawn with Via2 along every strip under its own Metal3 finger and about 120 cuts a level in the Via3 and Via4 columns, which gives 3.25 ohm (8.1 %) at typical.
The counts are in the wire-resistance section of the drawn-core note.

Start-up time moved in whole periods
------------------------------------
The startup bench took t90 at the centre of the first period whose amplitude reached 90 %, so it moved in steps of one period (0.42 ns).
Starts of 0.5 and 2 mV, which should move t90 by about ±0.35 ns (growth 0.505 ns times ln 2), gave +0.42 and -0.01 ns in the first corner record.
The settling time is now interpolated between the last low period and the first settled one, and a test with a known exponential start checks the ln 2 shift.
The same checks then gave +0.30 and -0.29 ns in the corner record of commit 27c5954, and +0.28 and -0.28 ns in that of commit 719b278, and +0.34 and -0.37 ns against ±0.40 ns in that of commit 65eabe3 (doc/corners.rst).

Varactor tuned too steeply
--------------------------
A single varactor section with its gate on the tank gave 438 MHz/V in its steepest 0.1 V step and spent most of its 201 MHz span between 0.5 and 1.0 V (exploratory).
The cause is the narrow C-V step of an inversion-mode device, which lies near Vctrl = vdd - Vth and moves with both.
We split the varactor into two sections of 68 um each.
Section B is coupled through cap_cmim and biased at 0.68 vdd through rhigh, so its step lies about 0.35 V below section A's.
The same exploratory deck then gave 247 MHz/V and 145 MHz of span.
On the extracted core the steepest 0.1 V step is 258.0 MHz/V at ss_hot in the CI run of commit dfc1dfe, and 265.9 MHz/V at ff MOS, 1.08 V, 85 C with slow passives in the corner record of commit 719b278. With less tank from commit 65eabe3 the same corner gives 277.0 MHz/V (doc/corners.rst).

Section B's gate feed was too noisy
-----------------------------------
With 1 Mohm feeds and 1.5 pF coupling plates the pn bench printed a bias-resistor term of -115 dBc/Hz at typical (``signoff sim signoff/vco.toml pn --corner tt`` on the first commit), as loud as the Leeson estimate.
Part of that figure was the bench's own 10 kohm vctrl source, which moves both sections alike and belongs to the PLL, so the term is now taken with vctrl driven stiffly.
The rest falls as 1/(R C²) above the feed's corner, so the feeds are now 2 Mohm and the plates 3 pF, with about 3.4 pF on each gate.
In the CI run of commit 30bef03 the pn bench printed -125.7 dBc/Hz at typical, an upper bound that gives each gate half the local Kvco.

The corner sweep stopped after its first step
---------------------------------------------
``make corners`` ran its osc step over the whole range and then stopped, because signoff sim exits 1 when a row misses, and function_typical, a row for tt alone, misses at every other corner by design.
Earlier records had been made with the target's commands run one by one, so this went unseen.
Each sim step of the target now accepts exit 1 and goes on, and ``sweeps/report.py`` judges the figures and fails on any run that left none (commit 719b278).

The start-up bench stopped at its first time point
---------------------------------------------------
The first CI run on the changed tail (a clean clone of commit 6cb5121) failed the startup bench at tt, where the kick calibration, with the tail switch off for the whole run, stopped with ngspice's "Timestep too small" at its first time point on the tail's source node.
With the switch off that node has only junction leakage to hold it, and the run had passed at every corner before the tail went to 136 fingers.
Both kicked runs now carry ``.option rshunt=1e15``, 1e15 ohm from every node to ground, which draws 1 fA per volt and lets the node settle.
``signoff sim signoff/vco.toml startup --corner tt`` then gave 8.68 ns and 5.53 mW, and the start-up checks of the corner record (commit 65eabe3) were run before this option.

Gear integration read the amplitude low
---------------------------------------
Runs with ``method=gear`` gave 0.665 V of tank amplitude where trapezoidal integration gave 0.705 V in the same exploratory deck, because gear damps a lossless oscillation numerically.
Every bench uses trapezoidal integration with a step of 4 ps, a hundredth of a period.

``uic`` starts the kit's transistors from 0 V inside
----------------------------------------------------
With ``tran ... uic`` the internal gate node of each PSP instance (``n.NAME.nsg13_lv_nmos#gp``) starts at 0 V, and ``.ic`` can't reach it ("IC on non-existent node").
So a start from every node of the disabled operating point can't be set up that way.
The startup bench computes its own operating point with en low and then kicks the tank by a 1 ps edge through 1 fF on each side, calibrated in a short run with the tail still off to 1.0 mV differential.
No inductor carries current at that point, since the tail is off.

A measure vector named ``attenuation`` fails
--------------------------------------------
ngspice read the leading ``at`` of a vector called ``attenuation`` in ``meas ac ... min`` as the keyword ``at=``, and the measure failed with "equal sign missing".
The vector is now called ``loss``.

An inductor sized for f0 does not break the tail filter
-------------------------------------------------------
Sizing the tail inductor to resonate the common node at f0 (12 nH) raised the filter figure from 27 dB to 38 dB in an exploratory run, because the larger series reactance blocks even more of the 2f0 current.
It is a poor design for other reasons, but it can't serve as the planted fault of the tail filter row.
The planted fault is a slip of the decimal point in the bypass plates (4.5 um for 45 um), which the filter row catches.

Pair flicker corner
-------------------
At L = 0.13 um and 2 mA the pair device's flicker corner in .noise of a lone device is near 20 MHz (exploratory).
At L = 0.5 um and 64 um a side it was 7.1 to 7.6 MHz over the corners (pn bench, CI run of commit 30bef03).
Since the phase-noise row now takes f3 from the impulse sensitivity, the device corner only sets the pessimistic bound, and the pair went back to 0.2 um for loop gain.

Buffer mirror spread
--------------------
With a plain nbias diode at L = 0.3 um each sink drew 632 uA at typical and ranged from 0.24 to 0.58 mA over the corners (exploratory).
The sinks sit 0.07 to 0.3 V away from the diode in Vds, and sg13_lv has a strong output conductance there.
Matched 13:1 rppd degeneration brought the ratio to 12.1, 13.3 and 14.4 against 13 at ss_cold, typical and ff_hot in the same exploratory deck.

Wide sinks collapsed the buffer gain
------------------------------------
Sinks of 320 um / 0.3 um met a Vdsat of 0.1 V but put about 170 fF on each output, so the sink current slewed and the gain fell to 0.42 at ss_cold (exploratory).
The sinks are now 143 um / 0.13 um, which gave a gain of 0.635 at ss_cold in the same deck.
The own row sink_headroom of 50 mV holds their Vds - Vdsat at every corner.

Gate dip at enable
------------------
With 51.5 pF on the tail gate the dip at enable was 4.9 mV, about 6 % of the tail current, and the falling tail drain doubled the charge drawn (exploratory).
The filter capacitor is now 103 pF, and a 0.3 pF capacitor driven from a buffered copy of en returns most of the charge (0.25 pF since the tail went to 68 times ibias, in step with its gate charge).
The exploratory deck, with the tail drain held at 0.4 V and with a pair stand-in, then gave 2 to 3.4 mV over the corners.
The startup bench's own row tail_after_enable holds what is left, and the compensation capacitor couples vdd into the gate by about 0.3 %.

Gate filter resistor noise
--------------------------
With 100 kohm and 51.5 pF the filter resistor gave 66 pA/sqrt(Hz) of tail noise at 1 MHz (exploratory).
That noise falls as 1/(C sqrt(R)) above the corner, so 200 kohm with 103 pF brought it to 24 pA/sqrt(Hz), under the tail device's own flicker noise.
The .noise of the whole bias block later showed that the cascode's bias leg was the larger source (see the note on the tail noise of the whole bias block).

A false operating point under mismatch
--------------------------------------
``signoff sim signoff/vco.toml osc --corner tt --samples 20 --seed 7`` on commit ed204af never finished sample 13.
A copy of that osc deck with its record cut to 8 ps, run the same way, printed the tail's gate at -4.27e12 V and ibias at -3.38 V in its initial solution (``.option seed=70013``) and then crawled with the rppd model's vmax warnings, while the other 19 samples started at 0.376 to 0.382 V.
The gate filter's node carries no DC current, and the kit's poly resistor model admits a solution at any voltage there, with no gmin stepping reported.
The cascode's gate filter and section B's gate feeds are nets of the same kind.

Every bench now sets a ``.nodeset`` on ibias and the tail's gate (0.4 V), the cascode's gate (0.75 V) and section B's gates (0.8 V), and the same 8 ps copy with these nodesets started sample 13 at 0.378 V.
Every command-bench run reads ngspice's initial solution as it is printed, or an op printed in full ahead of any other analysis, and stops the run when a node lies more than 1 V outside 0 V to vdd, naming the node.
The plain decks run an op first and check a named list of nets (every net of the bias block, the buffer and the top cell, and the core's resistor-fed nets) in the same way.
The initial solution of sample 13 is kept as a test case, and a run of a resistor on a 5 V source stops at its start point in pytest.

The command benches now reach these nets through ``brisktank.rig.block_net``, which names them in the schematic or the flat extracted form.
The plain decks set a ``.nodeset`` only on ibias and on the core's flat nets, and check only the nets of vco and vco_macro, because the inner nets of a block that will be drawn need not keep their names.
The recorded false start had ibias at -3.38 V, which that check still catches.
With the MOS gate filter the tail's gate node also has a DC path, the capacitor's gate current.
``signoff sim signoff/vco.toml osc --corner tt --samples 20 --seed 7`` on commit dd42626 ran all 20 samples, with the tail's gate starting at 0.375 to 0.381 V and sample 13 at 0.378 V, and no nodeset on that node.

Records longer than their figures
---------------------------------
CI took 26.6 minutes and 162 core-minutes of user time on commit ed204af, before the model bench existed.
The osc bench ran 200 ns from the disabled point, while its tank is within 0.1 % of its final amplitude 20 ns after a 10 mV kick from the enabled point (exploratory runs at tt and ss_hot), and the command benches ran 40 ns where 25 ns is enough.
The startup bench took its final amplitude from a 100 ns run and recorded 200 ns after enable for a t90 near 10 ns.

The osc bench now runs 30 ns from the enabled operating point, and its Python step fails a run whose amplitude moves by more than 0.3 % between the halves of the measured window.
Every other oscillator run lasts 25 ns and is run again over 100 ns if its amplitude still moves.
The startup bench records 45 ns after enable, which holds t90 and two 10 ns windows of the tail check, and runs again over 110 ns if the tank has not reached 90 % by then.
The tail current recovers from its dip at enable monotonically, so the lowest window is the first one, which the shorter record keeps.
The startup and pn benches take the band code without the run at 1.0 V that only the tune and model benches need.
``signoff sim signoff/vco.toml osc --corner tt`` took 215 s of user time on commit ed204af and 30 s after the change, and the startup bench at ss_cold 510 s and 161 s.

Starting from the enabled point moved the osc figures at tt from 2.4502 GHz and 0.667 V to 2.4500 GHz and 0.680 V (CI run of commit f98b2dc), because 200 ns after enable the tail had not yet recovered its dip.
The CI run of commit f98b2dc, with the model bench and a second circuit fault, took 15.8 minutes and 95 core-minutes of user time.

The README's first command failed on a fresh clone
--------------------------------------------------
``python3 -m pip install scipy pytest`` then ``make typical`` on a fresh clone of commit ed204af stopped with "there is no file build/layout/vco_core.gds", because the simulation targets used the drawn core without depending on ``make layout``.
The GDS is now a file target of the Makefile, rebuilt when its script changes, and typical, corners, current-sweep, extract and model depend on it.
``make layout`` still draws afresh each time, because a planted layout fault patches the script in a copy.
The same two commands on a fresh clone of commit f98b2dc with an empty HOME drew the core and printed 2.45003 GHz, 0.680 V and 4.616 mA.

Tail noise of the whole bias block
----------------------------------
The AM-to-PM term took the tail's noise at 1 MHz from a lone tail replica with its gate on an ideal source, which left out everything that reaches the tail through its gate and its cascode.
The pn bench now runs .noise on the whole bias block at the oscillator's operating point, fed as in every bench, with the buffer on nbias and the tail drain held by a source whose current is the output.
In exploratory runs of that bench on the earlier bias block the tail noise at ss_cold was 95 pA/√Hz against the replica's 49 pA/√Hz, so the AM-to-PM term rose from -123.0 to -117.3 dBc/Hz and the row's figure from -121.4 to -116.8 dBc/Hz, under the stretch row's -118.
A .noise of the same deck by device gave 65 pA/√Hz from XMvb, 36 from XMcasleg, 24 and 20 from the PMOS mirror of the cascode leg, against 36 from the tail itself, 26 from the reference diode and 15 from the gate filter's resistor (exploratory, ss_cold).
So the leg that sets the cascode's gate, with its small diode, led the noise and reached the tail through the tail's output conductance.

The cascode's gate is now fed through 200 kohm of rppd (XRcas) into the 7.4 pF that already held it, a corner near 110 kHz.
That alone raised the tail shortfall after enable at ss_cold from 2.97 % to 4.15 % in the startup bench, because the cascode's gate now recovers its dip at enable over microseconds.
XCcascomp, about 80 fF from the buffered copy of en, returns that charge, sized in a scratch deck of the bias block with its drain at 0.6 V so that the cascode gate 20 to 30 ns after enable lies within 0.2 mV of its settled voltage at ss_cold, tt and ff_hot (exploratory).
In the CI run of commit f98b2dc the tail noise is 43.6 to 55.2 pA/√Hz over the corners, the row's figure -119.4 to -122.2 dBc/Hz and the tail shortfall 3.3 % at most (ss_cold).

The planted fault of the phase-noise row
----------------------------------------
A gate filter resistor two decades short (4 um for 400 um, about 2.2 kohm) left the row at -112.16 dBc/Hz at ss_cold in an exploratory copy of the tree, just inside the limit, so it can't serve as the fault.
The planted fault puts the tail's gate on ibias, the gate net of the reference line it copies, which takes the gate filter out of the tail's noise path.
CI's fault check of commit f98b2dc caught it at ss_cold with -107.4 dBc/Hz.

Band-select logic read a dead LO as a good result
-------------------------------------------------
The first cut of ``rtl/vco_bandsel.sv`` compared each count with 1916 only, so with div held low every trial counted 0, the search ended at code 0 with no_cover low, and a controller would have taken that code.
A count under 1280 (1.6 GHz of LO, far under every code at 0.2 V) now raises no_cover for the search.
The same reading found that a start rising just before done began a new search at once, so a search now needs start seen low in IDLE first, and that the bench could not see a result or a no_cover kept from an earlier search, so every bench run makes two searches, at Vctrl 1.0 V and then at 0.2 V.
The reset test left start at X, which Icarus never lets reach an output, so it now drives start low, toggles div and runs on the Yosys netlist as well.
The design review lists each case (L1 to L7), and the CI run of commit 09839d6 gave 0 failed checks of 92 and 0 unknown outputs.

The filter deck read vdd after an .ac
-------------------------------------
The first loop of the filter deck over the eight codes set each band pin from vdd, and after the first .ac vdd named the supply node's small-signal vector, which is 0, so codes 1 to 7 ran as code 0 and all printed 26.61 dB at tt.
The deck now keeps the supply in a variable before the loop, and at tt the codes print 26.61 dB (code 0) down to 26.41 dB (code 7), with code 3 at 26.53 dB as before.

The logic bench lost its logic in a folder with capitals
--------------------------------------------------------
A clean-clone CI run of commit 5a8ed01 in a folder made by mktemp (``/tmp/tmp.hcM67LOTta``) hung in bandsel_sim.
ngspice lowercases its netlist, the d_cosim sim_args as well, so vvp looked for the compiled logic under a lowercased path, could not open it, and three of the 23 runs then hung in the co-simulator without printing the warning of mismatched pins that the bench stopped at.
Earlier runs had worked only because their folders had no capitals.
The deck now names the compiled logic and the model relative to its run folder, ngspice's output is line buffered, and a run is also stopped at vvp's message that it can't open its input.
``tests/test_bandsel.py`` runs a case in a folder with capitals, and a copy of the bench with a wrong logic name failed all 23 runs in under a second.

Gate filter too large in MIM
----------------------------
The tail's gate filter was 200 kohm of rppd into 14 units of cap_cmim, 103 pF and 0.069 mm² on its own, three times the drawn core.
It is now a thin-oxide capacitor, XMfilter (sg13_lv_nmos, 6400 um / 5 um in 320 fingers, channel, source and bulk on vss), behind 12 kohm of rppd.
The node sits one tail Vgs above vss (0.30 V at ff_hot to 0.46 V at ss_cold), and the long channel has a lower threshold, so the capacitor is inverted at every corner.

Its gate current is the catch.
The current flows through the filter resistor and lowers the tail's gate by (Jg/C″)·R·C, whatever the capacitor's area.
``make moscap`` on commit 58b58ab gives Jg/C″ at the node's voltage of 130 V/s at tt and 416 V/s at ff_hot for a 5 um channel, so the MIM array's 20.6 us behind its 200 kohm would have left the gate 2.7 mV low at tt and 8.6 mV low at ff_hot, about 11 % of tail current there.
We weighed three ways out:

- The reference's gate on the filtered node, so that the drop lies inside the reference's loop. The ibias node is a high impedance behind a cascode, so the loop would have two poles, the filter's and that node's, and would need compensation and a stability row of its own, while the drop across the resistor stays as it is.
- Part of the capacitance left in MIM. Only the MOS part leaks, but by the two expressions above a unit of MOS area still buys about 3.6 times the noise reduction of a unit of MIM area at a fixed drop (its density over twice MIM's), so every mix comes out larger than MOS alone.
- A smaller RC with the capacitor made larger. The drop sets RC near 4 us at ff_hot, and the resistor's noise current 4kT/R into C then needs C·RC near that of the MIM array, so C goes up as RC comes down.

We took the third.
12 kohm into 350 pF (about 340 pF at the node's voltage) is 4.1 us, and the gate_filter bench gives a drop of 0.55 mV at tt and 1.58 mV at ff_hot in the CI run of commit 0f3c876 (own row gate_filter_drop, at most 2 mV).
Over the specification's whole range (the gate_filter bench on the 40 corners of ``sweeps/range.toml``, commit dd42626) the drop is at most 1.68 mV, at ff MOS, 1.08 V, 85 C and slow passives, and the node's capacitance at least 2.86 times the MIM array's.
The capacitor takes about 0.032 mm² of gate, so the tail filter's bypass and the cascode's MIM can sit over it on the top metals.

The corner near 40 kHz passes more of the reference's noise than the old 7.7 kHz, and the cascode's gate, the other large source in the bias block, was quietened to make room.
XRcas went from 200 kohm of rppd to 400 kohm of rhigh on the same 7.4 pF of MIM, and the cascode's gate stays MIM, because a MOS capacitor at its 0.68 to 0.79 V leaks 20 to 130 pA/um², which behind XRcas left the cascode's gate 44 mV low at ff_hot in a trial with 30 pF (exploratory).
``make gate-filter-noise`` runs .noise of the bias block alone, tail drain held at 0.65 V, for the block of commit e645844 (MIM) and the current one, here on commit 58b58ab:

.. list-table::
   :header-rows: 1

   * - corner
     - MIM array, pA/√Hz
     - MOS capacitor, pA/√Hz
     - change, dB
   * - tt
     - 49.56
     - 49.80
     - +0.04
   * - ss_cold
     - 43.79
     - 44.84
     - +0.21
   * - ss_hot
     - 44.19
     - 45.31
     - +0.22
   * - ff_hot
     - 55.03
     - 54.09
     - -0.15

The channel is 5 um.
A shorter channel lowers the capacitor's series resistance, whose noise the quasi-static .noise does not see, but raises Jg/C″ and the diffusion share of the area.
``make moscap`` reads that resistance from the kit's non-quasi-static form (rfmode=1) at 10 MHz: 0.56 to 1.08 ohm for 350 pF at 5 um, against 0.13 to 0.21 ohm at 2 um, with Jg/C″ 4 % higher at 2 um.
At ff_hot 1.08 ohm gives 0.15 nV/√Hz at the gate, against about 0.63 nV/√Hz from the filter resistor, so the pn bench's tail noise leaves out about 5 % of the resistor's share, well under 0.1 dB of the AM-to-PM term.

Tail current over 68 times ibias
--------------------------------
The startup bench's enabled run gave the tail 3.9 % over 68 times ibias at tt, 2.2 % at ss_cold, 3.1 % at ss_hot and 7.4 % at ff_hot with the MIM filter (CI run of commit a2d2a28).
Three parts make it up, the first two from .op of the MIM bias block with its drain held at 0.65 V (exploratory):

- The bench's 1 Mohm across the ibias source adds (vdd - V(ibias))/1 Mohm to the reference, 1.4 % at ss_cold to 1.9 % at ff_hot.
- The tail's Vds differs from the reference's, which adds 0.5 % at ss_cold to 2.4 % at ff_hot. XMrefcas has its drain on the reference diode's gate, only 63 mV above refmid at ff_hot, so it runs near triode and refmid sits 53 mV under the tail's tailmid, and the tail's cascode drain sits 0.2 to 0.35 V above the reference's, which the cascoded tail's output conductance turns into current (the mirror bench's 2.6 % spread over 0.45 to 1.0 V).
- In the oscillator the common node's mean and its swing at 2f0 add about 1 % more at ff_hot (7.4 % against 6.3 % at the held drain).

With the MOS capacitor the gate sits 0.2 to 1.6 mV lower, which takes 0.3 to 2 % off, so the gate_filter bench's operating point gives +2.5 % at tt, +1.0 % at ss_cold, +2.0 % at ss_hot and +4.9 % at ff_hot in the CI run of commit 0f3c876, and the startup bench's enabled run +3.0 % at tt, +1.7 % at ss_cold, +2.6 % at ss_hot and +5.3 % at ff_hot.
Over the whole range the same bench gives +0.5 to +5.8 % (the most at ff MOS, 1.32 V, 85 C and slow passives).
The excess stays well inside the ±10 % that the bias block's own row will hold.

Extraction form of the bias, buffer and tail filter
---------------------------------------------------
Magic writes every MOS finger as a device of its own, with pre_layout=0, and the drawn core went from 66 instances to about 240 that way.
vco_bias holds 365 fingers and vco_buffer 68, and a MOS gate filter would add 100 to 500 more.
Before any of them is drawn we timed the osc bench with each block written into ip/ in the forms an extraction could take, because a transient's time grows with the devices it simulates and CI must stay inside 140 core-minutes.

Every run below is on a clone of commit e645844 with the core drawn by ``make layout``, and is ``/usr/bin/time -v signoff sim signoff/vco.toml osc --corner tt --samples 0 --out FOLDER``, run one at a time and twice each.
The variants are exploratory: ip/vco_bias.sp and ip/vco_buffer.sp were rewritten by a scratch script for each run and are not committed, and they add no wiring capacitance.
The machine was shared with other jobs (load average 1.2 to 5.7), and the two runs of one variant differ by up to 24 %.

The split form copies build/extracted/vco_core.spice.
Each ng=N device becomes N devices of ng=1 and w/N with pre_layout=0.
A strip shared by two fingers gives each of them half its area and half its perimeter (W·0.19 um and W + 0.38 um), and an outer strip goes whole to its finger (W·0.34 um and 2·(W + 0.34 um)), so the sums equal the schematic's as, ad, ps and pd.
The first finger keeps the schematic name, so that the bench's @n probes of the tail, cascode and sinks still find a device.

Two merged forms were timed.
The ng form is the schematic line with pre_layout=0 added.
The m form is one instance of a single finger (w/N, ng=1, m=N, pre_layout=0) with the fingers' mean as, ad, ps and pd.

.. list-table::
   :header-rows: 1

   * - Variant
     - MOS
     - All devices
     - Wall (s)
     - User (s)
   * - 1, the tree as it is
     - 213
     - 842
     - 30.5, 31.9
     - 30.3, 31.9
   * - 2, bias and buffer in single fingers
     - 621
     - 1250
     - 76.8, 78.6
     - 76.6, 78.9
   * - 2, bias alone in fingers
     - 557
     - 1186
     - 62.2, 57.7
     - 62.3, 57.8
   * - 2, buffer alone in fingers
     - 277
     - 906
     - 31.2, 30.8
     - 31.2, 30.8
   * - 3, both merged, ng form
     - 213
     - 842
     - 30.5, 36.4
     - 30.3, 36.5
   * - 3, both merged, m form
     - 213
     - 842
     - 28.8, 29.9
     - 29.2, 30.2
   * - 4, fingers, MOS filter of 100 fingers
     - 721
     - 1336
     - 82.0, 101.4
     - 81.7, 101.6
   * - 4, fingers, MOS filter of 500 fingers
     - 1121
     - 1736
     - 148.1, 153.9
     - 148.0, 154.1
   * - 4, ng form, MOS filter as one instance
     - 214
     - 829
     - 32.6, 26.1
     - 32.6, 26.5
   * - 4, m form, MOS filter as one instance (m=100)
     - 214
     - 829
     - 31.9, 31.1
     - 32.3, 31.4
   * - 1 with the core's fingers merged in the m form
     - 67
     - 696
     - 11.9, 12.3
     - 12.0, 12.5

The device counts are of the flattened deck that signoff ran (run.sp and cells.spice in each run folder), with each kit device counted once and every source, inductor element and wiring capacitor included.
The MOS filter stands in for the 14 MIM filter units (103 pF) of vco_bias, as sg13_lv_nmos with its gate on the filter node and drain, source and bulk on vss, L = 5 um and 25000 um² of gate in 100 fingers of 50 um or 500 fingers of 10 um.
It is a stand-in for timing only.
The last row sets ``extracted`` for vco_core in a scratch copy of signoff/vco.toml to build/extracted/vco_core.spice with its 188 fingers merged into 42 m instances and all 481 wiring capacitors kept.
``signoff run --only lvs,pex`` of a scratch copy of signoff/core.toml with the same key passed on that netlist (66 devices and 9 ports matched, 952.1 fF of wiring).

The startup bench, a command bench with several transients, scales about as osc does.
``/usr/bin/time -v signoff sim signoff/vco.toml startup --corner tt --samples 0`` took 126.4 s of wall time and 126.6 s of user time on the tree, and 575.5 s and 575.3 s with the bias and buffer in fingers and the MOS filter in 500 fingers, a ratio of 4.5 against 4.9 for osc.

The m form reproduces the fingers in every figure that osc prints, while the ng form does not.

.. list-table::
   :header-rows: 1

   * - Variant
     - f0 (GHz)
     - Tank (V)
     - Buffer (V)
     - Supply (mA)
     - Sink headroom (mV)
   * - 1, the tree as it is
     - 2.4500
     - 0.6796
     - 0.5118
     - 4.616
     - 164.4
   * - 2, single fingers
     - 2.4495
     - 0.6797
     - 0.4995
     - 4.619
     - 173.1
   * - 3, ng form
     - 2.4528
     - 0.6767
     - 0.5305
     - 4.608
     - 151.5
   * - 3, m form
     - 2.4495
     - 0.6797
     - 0.4995
     - 4.619
     - 173.1

The CI run of commit e645844 took 15.6 minutes and 72 core-minutes of user time, most of it transistor benches of the whole oscillator.
We scale it by each form's ratio of osc user time to the tree's (mean of the two runs).
The second estimate keeps about 15 core-minutes unscaled for the logic benches, the flow, pytest, the layout and the core's DRC and LVS, which is a guess and was not measured.

.. list-table::
   :header-rows: 1

   * - Extraction of vco_bias and vco_buffer
     - osc ratio
     - CI, all scaled (core-min)
     - CI, 15 fixed (core-min)
   * - schematics, as today
     - 1.00
     - 72
     - 72
   * - both in single fingers
     - 2.50
     - 180
     - 157
   * - bias in fingers, buffer merged
     - 1.93
     - 139
     - 125
   * - bias merged, buffer in fingers
     - 1.00
     - 72
     - 72
   * - both merged, m form
     - 0.95
     - 69
     - 69
   * - single fingers with a MOS filter of 100 fingers
     - 2.95
     - 212
     - 183
   * - single fingers with a MOS filter of 500 fingers
     - 4.86
     - 350
     - 292
   * - m form with the MOS filter merged
     - 1.02
     - 74
     - 73
   * - today's blocks with the core merged in the m form
     - 0.39
     - 28
     - 37

Single fingers in vco_bias alone take CI to the budget, and with the MOS filter well past it.
With the bias merged, CI stays near 72 core-minutes and leaves about 65 for the configurations still to come: one of kind analog per drawn block and one for the macro.
The macro's one row simulates the macro's extraction, which holds every finger unless it too is merged, and by the fingered runs above it costs about 1.4 to 2.6 minutes a corner.

We chose per block:

- vco_bias: the project's own extraction (``extracted``), with each device's fingers merged into one instance of a single finger with m set to the finger count and pre_layout=0, Magic's wiring capacitors kept. The MOS filter, whatever its finger count, is merged the same way.
- vco_buffer: signoff's own extraction. Its 68 fingers cost nothing we could measure (31.0 s against 31.1 s), and the m form would give the same figures.
- vco_tailfilter: signoff's own extraction. It holds only MIM units, which Magic writes one device a unit, so there is nothing to merge.
- The ng form with pre_layout=0 must not be used for any block, because it drops the outer fringe of every finger but one.

The core could be merged in the same m form, which cut osc from 31 s to 12 s with f0 0.2 MHz lower (2.44983 against 2.45003 GHz) and the tank 0.4 mV lower, if CI needs room later.
With the MOS filter in place, the filter node sat 7.0 mV under ibias in the tt osc run (0.03 mV with the MIM filter) and the supply current fell from 4.62 to 4.31 mA, because the gate leakage flows through the 200 kohm filter resistor.

Gate capacitance of a merged device
-----------------------------------
The kit divides each device's outer fringe capacitance by ng, so a device written with ng=N keeps the fringe of one finger where the extraction's N fingers carry N of them.
An exploratory deck on commit e645844 held XMtail (1020 um / 0.3 um, 136 fingers) at its operating point in the tt osc run (gate 0.378 V, drain 0.268 V, source 0.012 V).
It prints the model's cgg after an .op and takes Cgg from the gate's AC current at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Form of XMtail
     - cgg after .op (fF)
     - Cgg from AC (fF)
   * - 136 single fingers, pre_layout=0, as the extraction writes them
     - 1123.0
     - 2121.4
   * - one instance, ng=136, pre_layout=0
     - 1123.0
     - 1716.9
   * - one instance, ng=136, the kit's default pre_layout=1 (the schematic)
     - 1231.3
     - 2085.6
   * - one finger with m=136, pre_layout=0
     - 1123.0
     - 2121.4

Note that the .op's cgg leaves the fringe out, so it shows the ng form as equal to the fingers although the ng form lacks 404 fF (19 %), about 3 fF for each finger beyond the first.
This is the loss of about 30 fF that the pair half showed in ``make pair-cgg``.
The m form keeps exactly the fingers' capacitance, and the kit scales its mismatch draw with the whole device's area (m·w·l), as it does for one ng device.
All four forms carry the same drain current (3.515 mA).
The MOS filter of 25000 um² gave 265 pF at the filter's 0.378 V and 313 pF at 1.2 V in the same deck.

Benches named the blocks' devices
---------------------------------
vco_bias, vco_tailfilter and vco_buffer will be simulated from their extraction, which renumbers devices and may rename inner nets, but the benches probed them by their schematic names.
The osc deck and the command benches read Vdsat from @n probes of xbias.xmtail, xbias.xmcas and xbuffer.xmsink*, the tail current was read in the inductor inside vco_tailfilter, and the nodesets and start checks named the bias block's inner nets.
The filter deck built its two copies from the blocks, and once the tail inductor leaves vco_tailfilter its filtered copy would have had no path from tail to common.
On a scratch copy of the tree with the bypass deleted and that old deck the filter row was met with 42.83 dB at tt, while the mended deck of commit 0825d17 gives -6.64 dB there (both exploratory, on the blocks of commit e645844).

ip/vco_macro.sp now holds the four blocks and their wiring, and vco is vco_macro with ind_tank and ind_tail (exploratory runs on the schematics of commit e645844 gave the same osc, filter, mirror, startup, tune, pn and model figures before and after the change).
``brisktank.rig.flat_top`` inlines both levels, ``block_net`` names a block's port or inner net in either netlist form, and ``tail_current`` reads the top-level ind_tail.
Each Vdsat is that of a copy of the schematic's device whose four terminals follow the oscillator's nodes through controlled sources in the same run, which gave the startup bench's headroom to 0.1 uV of the probes at tt.
osc no longer prints headroom, since it can't be had there without naming the blocks' nets, and tune prints the least tail and sink headroom over Vctrl for the corner record.
The filter deck places ind_tail in its filtered copy, and its reference copy keeps the tail drain on common with neither inductor nor bypass.

Sink headroom at cold, low supply and fast passives
----------------------------------------------------
The corner record took the buffer sinks' headroom from the osc bench, at the nominal code 3 and Vctrl 0.6 V, and found at least 71.5 mV over the whole range (commit 045e59e).
Since commit 0825d17 it takes the least over the tune bench's runs, in the chosen code from 0.2 to 1.0 V, and ``make corners`` on commit cb172ed finds 38.2, 36.4, 46.2 and 25.3 mV against the own row's 50 mV at -40 C, 1.08 V and fast passives in tt, ss, ff and sf MOS.
In the sf case the sinks keep 25.3 mV at 0.2 V in code 7 and 57.5 mV at 0.6 V, and 42.7 mV at 0.2 V in code 3, so the trough deepens at low Vctrl and not with the amplitude (the tank is 0.88 V at 0.2 V and 0.94 V at 0.6 V in code 7). We have not yet found the mechanism.
The CI corners do not reach it (109.6 mV at ss_cold in the CI run of commit 0f3c876), and the buffer output at those four corners is at least 0.549 V against 0.2 V.
It is not mended and stands in ``signoff/pending``.
The amplitude calibration holds the tank near 0.65 V and budgets the sinks for 0.80 V of tank (a capacitive input divider or a longer sink), which is where we will mend it.
