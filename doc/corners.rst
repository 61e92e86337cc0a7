Corners outside CI
==================

Written by ``sweeps/report.py`` from ``make corners`` on commit 27c5954, on the netlists that signoff/vco.toml simulates: vco_core extracted from its layout, the other blocks as schematics with estimated wire loads. Figures in bold miss the specification's limit.

Whole range
-----------

Every process corner at 1.08 and 1.32 V and at -40 and 85 C, with the passives on the corner's own side and crossed (wcs or bcs in the name). Frequencies are in GHz, at 0.6 V with the nominal code 4 (osc bench) and at 0.2 and 1.0 V with the chosen code (tune bench), Kvco in MHz/V, amplitudes in V peak differential, and the guard in MHz under 2.400 GHz. Tail and sink are the least Vds - Vdsat of the tail and its cascode and of the buffer sinks in the osc bench, in mV, against the own rows tail_headroom and sink_headroom.

==============  ====  =======  =========  =======  =====  ======  ======  ==========  =====  =====
corner          code  f 0.6 V  f 0.2 V    f 1.0 V  Kvco   tank    buffer  guard       tail   sink
==============  ====  =======  =========  =======  =====  ======  ======  ==========  =====  =====
tt_108_m40_wcs  1     2.386    2.387      2.518    207    0.9188  0.5246  12.89       127.2  105.8
tt_108_m40_bcs  7     2.531    2.393      2.517    187.3  1.053   0.6119  7.296       129    108.8
tt_108_85_wcs   1     2.374    2.38       2.532    259.3  0.5602  0.4064  20.21       94.96  136
tt_108_85_bcs   7     2.536    2.388      2.534    247.9  0.6558  0.4837  12.29       96.48  69.23
tt_132_m40_wcs  1     2.349    2.373      2.498    196.9  0.9295  0.6362  27.09       152.3  214.1
tt_132_m40_bcs  7     2.497    2.378      2.496    176.6  1.083   0.7475  22.14       155.4  170.5
tt_132_85_wcs   1     2.338    2.372      2.505    226.7  0.5698  0.437   28.19       123.8  304
tt_132_85_bcs   7     2.495    2.379      2.507    224.5  0.6734  0.5228  21.16       126.8  229.2
ss_108_m40_wcs  2     2.406    2.38       2.504    205.8  0.8934  0.4901  20.25       126.4  109.3
ss_108_m40_bcs  7     2.553    **2.412**  2.532    185.4  1.06    0.5712  **-12.18**  127.2  122
ss_108_85_wcs   2     2.393    2.367      2.512    255.8  0.5413  0.3876  33.06       94.8   116.7
ss_108_85_bcs   7     2.561    **2.405**  2.548    247.3  0.6581  0.4745  **-4.904**  94.59  60.93
ss_132_m40_wcs  1     2.368    2.39       2.514    194.6  0.9408  0.6035  10.24       152.2  210.7
ss_132_m40_bcs  7     2.518    2.395      2.513    174.4  1.094   0.7085  5.143       155.9  190.6
ss_132_85_wcs   1     2.355    2.384      2.522    228    0.5707  0.4348  15.54       125.3  282
ss_132_85_bcs   7     2.517    2.393      2.525    221.7  0.6752  0.5212  7.011       129.3  208.6
ff_108_m40_bcs  6     2.508    2.393      2.522    192.1  1.07    0.6547  7.432       127.7  97.72
ff_108_m40_wcs  0     2.365    2.393      2.529    212    0.9416  0.5633  6.987       125.9  108.3
ff_108_85_bcs   6     2.509    2.391      2.54     252.2  0.6707  0.5043  9.396       96.61  87.33
ff_108_85_wcs   0     2.354    2.391      2.547    269    0.5806  0.4295  9.343       95.28  159.4
ff_132_m40_bcs  6     2.473    2.38       2.5      182.6  1.093   0.7876  20.29       152.8  164.7
ff_132_m40_wcs  0     2.329    2.381      2.508    203.1  0.9481  0.6788  18.91       150    228
ff_132_85_bcs   6     2.471    2.384      2.51     227.8  0.6884  0.5393  16.18       124.9  256.6
ff_132_85_wcs   0     2.32     2.385      2.516    237.1  0.5911  0.4576  15.33       122.3  331.8
sf_108_m40_wcs  2     2.396    2.371      2.497    206.4  0.8895  0.5153  29.41       130.6  96.36
sf_108_m40_bcs  7     2.542    **2.402**  2.525    186.2  1.057   0.6012  **-2.474**  130.5  103.3
sf_108_85_wcs   1     2.384    2.387      2.538    262.4  0.5616  0.4058  12.52       98.95  120.5
sf_108_85_bcs   7     2.549    2.396      2.541    248.8  0.657   0.4828  **3.612**   100.7  56.55
sf_132_m40_wcs  1     2.359    2.381      2.506    196.1  0.9351  0.6277  18.7        155.6  202.4
sf_132_m40_bcs  7     2.508    2.386      2.505    175.6  1.089   0.738   13.53       159.1  167.9
sf_132_85_wcs   1     2.346    2.378      2.514    228.7  0.57    0.4374  21.8        128    288.4
sf_132_85_bcs   7     2.506    2.386      2.516    224.3  0.6743  0.5237  13.92       131.7  213.5
fs_108_m40_bcs  7     2.52     2.383      2.509    189.3  1.05    0.6244  17.29       124.7  116.7
fs_108_m40_wcs  1     2.376    2.377      2.51     210.2  0.9136  0.5351  22.65       122.9  118
fs_108_85_bcs   7     2.523    2.379      2.526    245    0.6545  0.4865  21.1        92.59  84.66
fs_108_85_wcs   1     2.364    2.372      2.524    258.5  0.5591  0.409   28.11       91.28  153.4
fs_132_m40_bcs  6     2.485    2.389      2.509    180.3  1.101   0.7572  11.1        150.9  178.4
fs_132_m40_wcs  0     2.339    2.39       2.518    200.7  0.955   0.6517  9.748       148    229.7
fs_132_85_bcs   6     2.483    2.392      2.521    227.4  0.6879  0.5347  7.855       122.3  247.9
fs_132_85_wcs   0     2.329    2.393      2.527    231.6  0.59    0.4526  7.373       119.6  322.7
==============  ====  =======  =========  =======  =====  ======  ======  ==========  =====  =====

Mismatch
--------

The osc bench at typical over 50 mismatch samples with seed 1.

========================  ======  ======  ========  ======
figure                    least   mean    greatest  sigma
========================  ======  ======  ========  ======
f at code 4, 0.6 V (GHz)  2.4370  2.4392  2.4416    0.0011
tank amplitude (V)        0.7332  0.7658  0.7954    0.0177
========================  ======  ======  ========  ======

Start-up
--------

The startup bench at ss_cold with three other starts and steps.

=================  ===================  ========  =========================
start              measured start (mV)  t90 (ns)  growth time constant (ns)
=================  ===================  ========  =========================
1 mV               1.002                9.34      0.505
0.5 mV             0.501                9.64      0.504
2 mV               2.005                9.05      0.506
1 mV, step halved  1.003                9.34      0.505
=================  ===================  ========  =========================

Misses
------

- band_low at ss_108_m40_bcs: 2.412
- band_low_guard at ss_108_m40_bcs: -12.18
- band_low at ss_108_85_bcs: 2.405
- band_low_guard at ss_108_85_bcs: -4.904
- band_low at sf_108_m40_bcs: 2.402
- band_low_guard at sf_108_m40_bcs: -2.474
- band_low_guard at sf_108_85_bcs: 3.612
