Drawn core
==========

vco_core is drawn by one Magic script, ``layout/vco_core.tcl``, from the kit's Magic device generators.
Every device is a generator cell placed at a position computed from the sizes at the top of the script, and the wiring is painted by the script itself.
``make layout`` runs it in batch, writes ``build/layout/vco_core.mag`` and ``.gds``, adds the resistor layers that Magic leaves out, and runs the project's own LU.b and wide-line check.
``make extract`` writes the extracted netlist, and ``make layout-png`` redraws ``doc/vco_core_layout.png``.

.. image:: vco_core_layout.png

The tile is 164.4 um wide and 139.6 um tall (22955 um² in the signoff figure).

Floorplan
---------

The tile is mirror-symmetric about a vertical axis, with tankp on the left and tankn on the right.
The pair, both varactor sections, the coupling MIMs, the gate feeds, the bank plates and the tank straps are mirrored about that axis.
A few parts are not.
The bank's pull-downs sit left of the axis beside the tie column and its pull-ups right of it in their NWell, and each unit's switch wiring and the fixed MIMs' bars are turned half a turn rather than mirrored, which gives both sides the same shapes and cut counts.
XCd and the section-B divider sit at the upper left and the right edge.
``layout/core_figures.py`` also prints the area of the GDS XOR its image mirrored about the tile's centre line, for each layer, in ``make layout``. In the CI run of commit 09839d6 it leaves 328 um² of Activ, 4213 um² of Metal5, 3200 um² of MIM and 3438 um² of TopMetal1, half of each on either side of the axis, and none of TopMetal2. The MIM part is XCd alone, most of the metal part is XCd and the fixed-MIM bars, and the Activ part is the bank's pull devices and their ties.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row, top to bottom
     - Contents
   * - tank straps
     - tankp and tankn on TopMetal2, 9.9 um wide and 5 um apart, from the pair to the ports at the top edge
   * - fixed MIM
     - XCfp left and XCfn right; XCfp's bottom plate leaves at the top and XCfn's at the bottom, each on a TopMetal1 bar to the far strap
   * - band bank
     - seven units b2 b1 b2 b0 b2 b1 b2 at 11.7 um pitch; plates left and right of the axis, the switch on the axis, pull-downs on its left beside the substrate-tie column, pull-ups on its right in an NWell column with its n-tap
   * - beside the bank
     - XCcp and XCcn just above the section-B varactors, whose gates rise straight into the bottom plates; the rhigh gate feeds at the outer edges in 16 straight segments each, XCd above XCcp, the divider at the right edge
   * - varactors
     - B A | A B, at the bottom of their row next to the tie row; vctrl on a Metal4 bus
   * - pair
     - D A B B A D; A has its drain on tankp, B on tankn; dummies have gate, drain and source on common
   * - ties
     - substrate-tie ring with vdd on a Metal3 ring inside it, a tie row under the varactors, the tie column through the bank

The bit lines run on Metal5 between the bank plates and down to the bottom edge.
The pair's drains, gates and sources reach three Metal4 buses that run across the row: tankp over the upper band and the top gate bars, common over the middle band, tankn over the lower band and the bottom gate bars.
Each half then taps its own drain band and the opposite side's gate bar, so the cross-over has the same via stack on both sides.
The common strap leaves the pair on TopMetal1 to the port at the bottom centre.

Ports are labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - tankp, tankn
     - TopMetal2
     - top edge, on the straps
   * - common
     - TopMetal1
     - bottom centre
   * - vctrl, b2, b1, b0
     - Metal5
     - bottom edge
   * - vss
     - Metal1
     - substrate-tie ring
   * - vdd
     - Metal3
     - inner ring

Two kit traps shape the script.
Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so ``layout/resistor_layers.py`` adds both over each resistor's pSD.
At L of 0.42 um and above the MOS generator draws Metal2 strips that come within 0.15 um of the gate bar, so such devices (the varactors now) are drawn with 80 % via coverage on source and drain.

Extracted core
--------------

``signoff run signoff/core.toml`` in the CI run of commit 09839d6 ended SIGNOFF PASS: zero DRC errors, an LVS match of 66 devices and 9 ports, the planted fault ``pair_gate_wrong_side`` caught by LVS, and core_function met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at code 3, Vctrl 0.6 V (GHz)
   * - tt
     - 2.4500
   * - ss_cold
     - 2.4197
   * - ss_hot
     - 2.3996
   * - ff_hot
     - 2.4816

``make extract`` prints the extracted wiring capacitance on tankp, tankn and common, summed over every pair of nets, with its largest parts (``layout/extracted_caps.py``).
``make extract`` on commit d046b99 gives 158.5 fF on tankp, 159.3 fF on tankn and 119.8 fF on common.
Of these, 34.7 fF lies between tankp and tankn, 56.8 fF and 56.3 fF between each tank and common (mostly finger to finger inside the pair) and 33.3 fF and 35.8 fF from each tank to vss.
This replaces the schematic's estimated 12 fF a side, and it moved code 4 at tt from 2.5181 GHz on the schematic to 2.4392 GHz.
The fixed MIM plates were trimmed from 20.85 um to 19.7 um square so that the band search still picked code 4 at typical.
With the larger bank units, which slow MOS with fast passives needs (design notes), the fixed MIM is 19.8 um square and the search picks code 3 at typical.

Wire resistance
---------------

Extraction is capacitance only, so the series resistance of the capacitor branches is counted from the drawn cuts.
``make layout`` runs ``layout/core_figures.py`` on the GDS, which writes ``build/layout/core_figures.txt``.
It follows each MIM's plates through their cuts and conductors to the tank straps, or to the switch channel that joins the two MIMs of a bank unit, drops dead ends such as the pull devices' drains, and takes each level's cuts in parallel.
The cut resistances are the kit's Magic extraction values.

.. list-table::
   :header-rows: 1

   * - Cut
     - Typical (ohm)
     - High (ohm)
   * - Cont
     - 17
     - 22
   * - Via1 to Via4
     - 9
     - 20
   * - TopVia1
     - 2.2
     - 4.0
   * - TopVia2
     - 1.1
     - 2.2

The Vmim cuts between TopMetal1 and the MIM have no value there, and a plate has hundreds of them, so they are counted but left out.
Metal is not counted by any committed run either.
The figures below are those that ``make layout`` printed in the CI run of commit 09839d6, whose drawing last changed in commit 65eabe3.

.. list-table::
   :header-rows: 1

   * - Branch
     - Cuts
     - Typical (ohm)
     - High (ohm)
   * - fixed MIM, each of two
     - 45 TopVia2 from the strap to the top plate, 96 TopVia1 from the bottom plate to its bar, 8 TopVia2 from the bar to the far strap
     - 0.18
     - 0.37
   * - bank unit, each of seven, both sides
     - 32 TopVia2, 240 Via4, 234 Via3, 50 Via2, 50 Via1, 65 Cont
     - 3.03
     - 5.69
   * - bank unit, Cont to Via4 only
     - as above, without TopVia2
     - 2.89
     - 5.42

An earlier version of this note gave 50 and 114 cuts for the fixed MIM, from an uncommitted count on the GDS of commit 9847ff3, which the committed script does not reproduce on the current drawing.
The fixed-MIM path keeps most of its 0.5 ohm budget for the TopMetal1 bar, whose metal is not counted here.

The bank unit's switch is 18 um wide in four 4.5 um fingers, with three source and drain strips on xp and two on xn.
Its on-resistance, from a single-device operating point with the gate at vdd and 10 mV across it (``make bank-unit-ohms`` on commit d046b99, ``benches/bank_unit_ohms.sp``, schematic device), is 35.0 ohm at tt, 40.6 ohm at ss_cold, 48.5 ohm at ss_hot and 35.7 ohm at ff_hot.
The contacts and vias between the plates and the channel then take 8.3 % of the switch at typical, within the 10 % budget.
With high-corner cut resistances they take 11.2 % of the switch at ss_hot, so the budget is missed when the high cut values and the slow switch are taken together, and the case is listed in signoff/pending.
The 16 um switch of the earlier drawing missed it in the same way (6.02 ohm against 55.0 ohm, 10.9 %, from an uncommitted deck of the same kind).

The 4.5 um fingers leave room for one row of 13 contacts or 10 vias per strip, so Cont, Via1 and Via2 can only come down with a different finger geometry in the schematic.
Fewer and longer fingers would meet the 10 % at ss_hot, but neither two 9 um fingers nor one 18 um finger fits the 11.7 um unit pitch with the plates above and below the switch, so that is a redraw of the bank, which was not done.

Two 135 fF MIMs in series give 890 ohm of reactance at 2.65 GHz, the top of the band.
At ff_hot, with the switch's 35.7 ohm and the high-corner cuts, the branch Q is 21.5 before metal, and it stays over 20 while the metal adds less than 3 ohm.
The tune bench's amplitude at the high codes at ff_hot remains the check.

The wider wiring adds capacitance on the plate nodes, which raises each unit's off-state capacitance.
In ``signoff run signoff/core.toml --only drc,lvs,pex`` on commit 9847ff3, xp and xn each carry about 25.7 fF of extracted wiring capacitance, 12.2 fF of it between xp and xn, where the 16 um switch had about 24.5 fF and 11.0 fF and the first wiring about 17.3 fF and 7.4 fF.
Of the increase, about 2 fF on each node is the Metal4 over the switch, which lies under the bit lines, and the rest comes from the fingers, plates and columns.
We kept that Metal4, because without it the Metal3 would add about 0.3 ohm to the branch.
The corner frequencies under Extracted core are from the CI run of commit 09839d6, with this wiring and the 18 um switch.
