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
An XOR of the GDS of commit 9847ff3 with its mirror image (a scratch KLayout count, not committed) leaves 164 um² of Activ, 2107 um² of Metal5, 1600 um² of MIM and 1719 um² of TopMetal1 unmatched on each side, and none of TopMetal2. The MIM part is XCd alone, most of the metal part is XCd and the fixed-MIM bars, and the Activ part is the bank's pull devices and their ties.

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

``signoff run signoff/core.toml`` in the CI run of commit dfc1dfe ended SIGNOFF PASS: zero DRC errors, an LVS match of 66 devices and 9 ports, the planted fault ``pair_gate_wrong_side`` caught by LVS, and core_function met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at code 3, Vctrl 0.6 V (GHz)
   * - tt
     - 2.4435
   * - ss_cold
     - 2.4103
   * - ss_hot
     - 2.3986
   * - ff_hot
     - 2.4746

The extracted wiring capacitance, summed over every pair of nets, is 157.4 fF on tankp, 158.3 fF on tankn and 119.8 fF on common (``make extract`` on commit 7122d4f, summed by a scratch count that is not committed), and 158.4 fF, 159.3 fF and 119.8 fF with the larger bank of commit 9847ff3.
Of the first figures, 34.2 fF lies between tankp and tankn, 56.8 fF and 56.3 fF between each tank and common (mostly finger to finger inside the pair) and 32.9 fF and 35.5 fF from each tank to vss.
This replaces the schematic's estimated 12 fF a side, and together with the finger-by-finger simulation of the extracted devices it moved code 4 at tt from 2.5181 GHz on the schematic to 2.4392 GHz.
The fixed MIM plates were trimmed from 20.85 um to 19.7 um square so that the band search still picked code 4 at typical.
With the larger bank units, which slow MOS with fast passives needs (design notes), the fixed MIM is 19.8 um square and the search picks code 3 at typical.

Wire resistance
---------------

Extraction is capacitance only, so the series resistance of the capacitor branches is counted here from the drawn cuts and squares.
Cut counts were taken with a scratch KLayout count (not committed) in the GDS of ``make layout`` on commit 9847ff3.
Sheet and cut resistances are the kit's Magic extraction values, typical and high-resistance corner.

.. list-table::
   :header-rows: 1

   * - Layer
     - Typical
     - High
   * - Metal1
     - 0.110 ohm/sq
     - 0.135 ohm/sq
   * - Metal2 to Metal5
     - 0.088 ohm/sq
     - 0.103 ohm/sq
   * - TopMetal1
     - 0.018 ohm/sq
     - 0.021 ohm/sq
   * - Cont
     - 17 ohm
     - 22 ohm
   * - Via1 to Via4
     - 9 ohm
     - 20 ohm
   * - TopVia1
     - 2.2 ohm
     - 4.0 ohm
   * - TopVia2
     - 1.1 ohm
     - 2.2 ohm

The Vmim cuts between TopMetal1 and the MIM are not listed in those values.
There are 256 of them under a fixed MIM and 42 under a bank unit, so they are left out below.

Fixed MIM
~~~~~~~~~

The path of XCfp runs from the tankp strap through the top plate to the bottom plate, then through its tab and TopMetal1 bar to the tankn strap.
XCfn is the same path turned over.

.. list-table::
   :header-rows: 1

   * - Piece
     - Drawn
     - Typical (ohm)
     - High (ohm)
   * - TopVia2, strap to top plate
     - 50 cuts
     - 0.022
     - 0.044
   * - Metal5 bottom plate, fed along one edge
     - 1/3 square
     - 0.029
     - 0.034
   * - TopVia1, tab to bar
     - 114 cuts
     - 0.019
     - 0.035
   * - TopMetal1 bar, 4 um wide
     - about 4.7 squares
     - 0.085
     - 0.099
   * - TopVia2, bar to strap
     - 8 cuts
     - 0.138
     - 0.275
   * - Total
     -
     - 0.29
     - 0.49

The path stays under the 0.5 ohm budget, though only just at the high corner, where the eight TopVia2 cuts on the bar take half of it.
A taller bar would add a row of cuts if the budget tightens.

Bank unit
~~~~~~~~~

A unit's branch runs from the tankp strap through XCup, xp, the switch, xn and XCun to the tankn strap.
The switch has five source and drain strips, three on xp and two on xn.

- Via2 covers every strip over its full length, under a Metal3 finger per strip.
- The xp fingers rise to a Metal3 plate above the switch and the xn fingers fall to one below it.
- Metal4 over the same half of the switch picks up Via3 along the fingers and over the plate.
- A column beside the switch, under the unit MIM's bottom plate, carries the largest Via3 array and the Via4 array.
- xn is the half-turn of xp about the switch centre, so both sides have the same stack.

The pull-up gates are tapped 0.85 um outward of the device centre, at the mirror image of the pull-down taps, so that the xp and xn columns have the same width.
The pull-up sources are on vbias, not vdd, through a Metal2 column that runs over their source pads from the lowest unit up to the vbias bar on Metal3, while the NWell keeps its n-tap on vdd.
The switch gate leaves its bottom gate bar on Metal2 to the left of the fingers, because the xn plate covers the axis below the switch.

Cut counts below were taken with a scratch KLayout count (not committed) on the GDS of ``make layout``, and they are the same in every unit.
The Metal3 and Metal4 figures come from a scratch sheet solve of the drawn shapes (also not committed), with each cut as a resistor and the channel current shared among the strips by the fingers each strip serves.

.. list-table::
   :header-rows: 1

   * - Piece
     - xp side
     - xn side
     - Typical (ohm)
     - High (ohm)
   * - TopVia2, strap to top plate
     - 16 cuts
     - 16 cuts
     - 0.14
     - 0.28
   * - Metal5 plate to the column
     - about 0.15 square
     - about 0.15 square
     - 0.03
     - 0.03
   * - Via4, column to plate
     - 120 cuts
     - 120 cuts
     - 0.15
     - 0.33
   * - Metal4 column and half-switch bar
     - sheet solve
     - sheet solve
     - 0.05
     - 0.06
   * - Via3, fingers, plate and column
     - 119 cuts
     - 115 cuts
     - 0.15
     - 0.34
   * - Metal3 fingers and plate
     - sheet solve
     - sheet solve
     - 0.35
     - 0.41
   * - Via2 on the strips
     - 30 cuts
     - 20 cuts
     - 0.75
     - 1.67
   * - Via1 on the strips (generator)
     - 30 cuts
     - 20 cuts
     - 0.75
     - 1.67
   * - Cont on the strips (generator)
     - 39 cuts
     - 26 cuts
     - 1.09
     - 1.41
   * - Total
     -
     -
     - 3.5
     - 6.2

The switch is 18 um wide in four 4.5 um fingers.
Its on-resistance, from a single-device operating point in ngspice with the gate at vdd and 10 mV across it (a scratch deck, not committed), is 35.0 ohm at tt, 35.7 ohm at ff_hot and 48.5 ohm at ss_hot.

The contacts and vias between the plates and the channel (Cont up to Via4) add up to 2.89 ohm at typical, which is 8.3 % of the switch's 35.0 ohm, so the 10 % budget is met at typical.
With high-corner cut resistances they add up to 5.42 ohm, which is 11.2 % of the switch at ss_hot, so the budget is missed there when the high cut values and the slow switch are taken together, and the case is listed in signoff/pending.
The 16 um switch of the earlier drawing missed it in the same way (6.02 ohm against 55.0 ohm, 10.9 %, from the same scratch deck), which the earlier note hid by taking the architecture's 64 ohm for the switch.
Counting metal and TopVia2 as well, the branch wiring is 3.5 ohm at typical and 6.2 ohm at the high corner.
The Metal3 figure is the sheet solve of the earlier drawing, with 4 um fingers, and was not solved again for the 4.5 um fingers.

Cont, Via1 and Via2 take 2.59 ohm of the typical figure and 4.75 ohm of the high one.
The 4.5 um fingers leave room for one row of 13 contacts or 10 vias per strip, so these three levels can only come down with a different finger geometry in the schematic.
Weighting each strip by the square of the current it carries, four fingers give 0.0875 times the resistance of a single cut at each level (10 cuts on each 4.5 um strip), two 9 um fingers 0.075 times and one 18 um finger 0.05 times, so fewer and longer fingers are the way to meet the 10 % at ss_hot.
Neither fits the 11.7 um unit pitch with the plates above and below the switch, so that is a redraw of the bank, which was not done in this change.
The sheet solve also shows the Via3 cuts next to the fingers carrying more than their share, which adds about 0.07 ohm at typical to the count-based Via3 figure.

Two 135 fF MIMs in series give 890 ohm of reactance at 2.65 GHz, the top of the band, so at ff_hot the branch Q is 22.7 with the switch and the typical wiring (39.2 ohm) and 21.2 with the high-corner wiring (41.9 ohm).
The tune bench's amplitude at the high codes at ff_hot remains the check.

The wider wiring adds capacitance on the plate nodes, which raises each unit's off-state capacitance.
In ``signoff run signoff/core.toml --only drc,lvs,pex`` on commit 9847ff3, xp and xn each carry about 25.7 fF of extracted wiring capacitance, 12.2 fF of it between xp and xn, where the 16 um switch had about 24.5 fF and 11.0 fF and the first wiring about 17.3 fF and 7.4 fF.
Of the increase, about 2 fF on each node is the Metal4 over the switch, which lies under the bit lines, and the rest comes from the fingers, plates and columns.
We kept that Metal4, because without it the Metal3 would add about 0.3 ohm to the branch.
The corner frequencies under Extracted core are from the CI run of commit dfc1dfe, with this wiring and the 18 um switch.
