Design notes
============

Each note is one failure met while the first cut was designed, with its cause and the fix.
Unless a note names a signoff bench, the figures come from hand runs of scratch decks outside the project (the whole oscillator at typical, band code 4, Vctrl 0.6 V, with a simple stand-in for the bias and buffer), which are not committed.

Varactor tuned too steeply
--------------------------
A single varactor section with its gate on the tank gave 438 MHz/V in its steepest 0.1 V step and spent most of its 201 MHz span between 0.5 and 1.0 V.
The cause is the narrow C-V step of an inversion-mode device, which lies near Vctrl = vdd - Vth and moves with both.
We split the varactor into two sections of 68 um each.
Section B is coupled through cap_cmim and biased at 0.68 vdd through rhigh, so its step lies about 0.35 V below section A's.
The same hand run then gave 247 MHz/V and 145 MHz of span.

Section B's gate feed was too noisy
-----------------------------------
With 1 Mohm feeds and 1.5 pF coupling plates the pn bench printed a bias-resistor term of -115 dBc/Hz at typical (``signoff sim signoff/vco.toml pn --corner tt`` on the first commit), as loud as the Leeson estimate.
Part of that figure was the bench's own 10 kohm vctrl source, which moves both sections alike and belongs to the PLL, so the term is now taken with vctrl driven stiffly.
The rest falls as 1/(R C^2) above the feed's corner, so the feeds are now 2 Mohm and the plates 3 pF, with about 3.4 pF on each gate.
In the CI run of commit 30bef03 the pn bench prints -125.7 dBc/Hz at typical, -130.4 at ss_cold and -124.7 at ff_hot, an upper bound that gives each gate half the local Kvco.

Gear integration read the amplitude low
---------------------------------------
Runs with ``method=gear`` gave 0.665 V of tank amplitude where trapezoidal integration gave 0.705 V in the same run, because gear damps a lossless oscillation numerically.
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
Sizing the tail inductor to resonate the common node at f0 (12 nH) raised the filter bench's figure from 27 dB to 38 dB, because the larger series reactance blocks even more of the 2f0 current.
It is a poor design for other reasons, but it can't serve as the planted fault of the tail filter row.
The planted fault is a slip of the decimal point in the bypass plates (4.5 um for 45 um), which drops the figure to -5 dB.

Pair flicker corner
-------------------
At L = 0.13 um and 2 mA the pair device's flicker corner in .noise of a lone device (hand run) is near 20 MHz, which adds about 13 dB to the Leeson estimate while f3 is taken as the device corner.
At L = 0.5 um and 64 um per side it is 7.1 to 7.6 MHz over the corners (pn bench, CI run of commit 30bef03), at the cost of about 0.2 pF more on the tank, which the fixed MIM gave up.

Buffer mirror spread
--------------------
With a plain nbias diode at L = 0.3 um each sink drew 632 uA at typical and ranged from 0.24 to 0.58 mA over the corners.
The sinks sit 0.07 to 0.3 V away from the diode in Vds, and sg13_lv has a strong output conductance there.
About 0.1 V of rppd degeneration with matched 13:1 resistors brought the ratio to 12.1, 13.3 and 14.4 against 13 at ss_cold, typical and ff_hot.

Wide sinks collapsed the buffer gain
------------------------------------
Sinks of 320 um / 0.3 um met Vdsat of 0.1 V but put about 170 fF on each output, so the sink current slewed and the gain fell to 0.42 at ss_cold.
The sinks are now 143 um / 0.13 um, which gives a gain of 0.635 at ss_cold.
Their Vdsat (2 Id / gm) is 0.106 V at typical and 0.123 V at ff_hot, so the plan's 0.1 V holds at ss_cold only; the headroom row of 50 mV holds at every corner.

Gate dip at enable
------------------
With 51.5 pF on the tail gate the dip at enable was 4.9 mV, about 6 % of the tail current, and the falling tail drain doubled the charge drawn.
The filter capacitor is now 103 pF, and a 0.3 pF capacitor driven from a buffered copy of en returns most of the charge.
The dip is now 2 to 3.4 mV over the corners, measured with the tail drain held at 0.4 V and with a pair stand-in.
The compensation capacitor couples vdd into the gate by about 0.3 %.

Gate filter resistor noise
--------------------------
With 100 kohm and 51.5 pF the filter resistor gave 66 pA/sqrt(Hz) of tail noise at 1 MHz.
That noise falls as 1/(C sqrt(R)) above the corner, so 200 kohm with 103 pF brings it to 24 pA/sqrt(Hz), under the tail device's own flicker noise.

Tail current follows its drain (open)
-------------------------------------
At ss_cold with the drain at 0.30 V the tail gives 3.23 mA, 11 % under 80 times the reference; at ff_hot it gives 8 % over.
The diode's Vds (0.28 to 0.44 V) differs from the tail's drain voltage, and the short channel's output conductance turns that into current.
A longer channel would help, but it raises the gate charge and the filter capacitor again.
This is not fixed in the first cut; amplitude and power still hold at every corner.
