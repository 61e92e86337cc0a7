Corners outside CI
==================

Written by ``sweeps/report.py`` from ``make corners`` on commit 719b278, on the netlists that signoff/vco.toml simulates: vco_core extracted from its layout, the other blocks as schematics with estimated wire loads. Figures in bold miss the specification's limit.

Whole range
-----------

Every process corner at 1.08 and 1.32 V and at -40 and 85 C, with the passives on the corner's own side and crossed (wcs or bcs in the name). Frequencies are in GHz, at 0.6 V with the nominal code 3 (osc bench) and at 0.2 and 1.0 V with the chosen code (tune bench), Kvco in MHz/V, amplitudes in V peak differential, and the guard in MHz under 2.400 GHz. Tail and sink are the least Vds - Vdsat of the tail and its cascode and of the buffer sinks in the osc bench, in mV, against the own rows tail_headroom and sink_headroom.

==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====
corner          code  f 0.6 V  f 0.2 V  f 1.0 V  Kvco   tank    buffer  guard  tail   sink
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====
tt_108_m40_wcs  1     2.391    2.372    2.501    205.6  0.9067  0.5261  27.97  127.1  107.9
tt_108_m40_bcs  6     2.534    2.389    2.512    185.7  1.057   0.6129  11.3   128.8  110.3
tt_108_85_wcs   0     2.38     2.395    2.548    262.3  0.5757  0.4153  5.338  95.03  134
tt_108_85_bcs   6     2.539    2.384    2.529    246.4  0.6569  0.4846  16.34  96.46  67.82
tt_132_m40_wcs  0     2.354    2.387    2.513    196.3  0.9515  0.6431  13.27  152.3  213.9
tt_132_m40_bcs  6     2.5      2.374    2.492    175.5  1.084   0.7483  25.94  155.3  169.3
tt_132_85_wcs   0     2.344    2.387    2.521    231.4  0.5835  0.4465  13.33  123.8  301.9
tt_132_85_bcs   6     2.498    2.375    2.502    223.3  0.6737  0.5231  25.09  126.8  227.9
ss_108_m40_wcs  1     2.41     2.391    2.515    203.6  0.9159  0.4924  9.467  126.3  112.1
ss_108_m40_bcs  7     2.555    2.386    2.503    183.6  1.036   0.5761  14.46  124.8  124.6
ss_108_85_wcs   1     2.399    2.379    2.525    258    0.5547  0.3948  21.09  94.91  114.9
ss_108_85_bcs   7     2.564    2.377    2.516    242.1  0.6412  0.4665  23.13  94.7   60.14
ss_132_m40_wcs  1     2.374    2.375    2.497    193.1  0.928   0.6039  25.48  152.2  211.7
ss_132_m40_bcs  6     2.522    2.391    2.508    173.3  1.096   0.7092  9.05   155.8  189.2
ss_132_85_wcs   1     2.36     2.368    2.504    223.2  0.5619  0.4293  31.6   125.4  279.9
ss_132_85_bcs   6     2.521    2.389    2.52     220.4  0.6756  0.5217  11.03  129.3  207.4
ff_108_m40_bcs  5     2.51     2.391    2.52     191    1.076   0.6552  9.301  127.6  98.18
ff_108_m40_wcs  0     2.37     2.381    2.516    210.7  0.9319  0.565   19.35  125.9  109.7
ff_108_85_bcs   5     2.512    2.389    2.538    250.9  0.6733  0.5061  11.27  96.57  85.69
ff_108_85_wcs   0     2.359    2.378    2.532    265.9  0.5739  0.4256  22.25  95.32  157.3
ff_132_m40_bcs  5     2.476    2.378    2.498    181.5  1.097   0.7884  22.02  152.7  163.6
ff_132_m40_wcs  0     2.334    2.369    2.495    201.6  0.9382  0.6781  31.02  149.9  226.8
ff_132_85_bcs   5     2.475    2.382    2.508    227    0.6902  0.5406  17.95  124.9  255.1
ff_132_85_wcs   0     2.325    2.372    2.501    233.6  0.5843  0.453   28.11  122.3  329.6
sf_108_m40_wcs  1     2.401    2.381    2.508    204.5  0.9111  0.5186  18.75  130.6  98.75
sf_108_m40_bcs  7     2.544    2.376    2.496    184.3  1.033   0.6059  23.81  128.2  105.2
sf_108_85_wcs   1     2.39     2.371    2.52     258.1  0.553   0.4013  28.62  99.04  118.6
sf_108_85_bcs   6     2.552    2.392    2.536    247.2  0.6582  0.4838  7.738  100.7  55.29
sf_132_m40_wcs  1     2.364    2.366    2.49     194.5  0.9225  0.6268  33.73  155.6  202.6
sf_132_m40_bcs  6     2.511    2.383    2.5      174.4  1.09    0.7387  17.4   159    166.4
sf_132_85_wcs   0     2.352    2.393    2.53     233    0.5841  0.4469  6.729  128.1  286.2
sf_132_85_bcs   6     2.51     2.382    2.511    223.1  0.6745  0.5241  17.91  131.7  212.2
fs_108_m40_bcs  6     2.522    2.379    2.504    187.7  1.053   0.6253  21.2   124.5  117.8
fs_108_m40_wcs  0     2.381    2.391    2.524    208.2  0.9388  0.5349  9.067  122.9  120
fs_108_85_bcs   6     2.526    2.375    2.521    243.5  0.6555  0.4874  25.09  92.56  83.18
fs_108_85_wcs   0     2.37     2.386    2.54     260.3  0.5741  0.4179  13.51  91.34  151.4
fs_132_m40_bcs  5     2.488    2.387    2.507    179.3  1.104   0.7578  12.84  150.8  177.2
fs_132_m40_wcs  0     2.345    2.378    2.504    199.1  0.9449  0.6525  22.06  148    229.2
fs_132_85_bcs   5     2.487    2.39     2.519    226.7  0.6897  0.5361  9.625  122.3  246.5
fs_132_85_wcs   0     2.335    2.38     2.512    228.1  0.5831  0.448   20.36  119.7  320.5
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====

Mismatch
--------

The osc bench at typical over 50 mismatch samples with seed 1.

========================  ======  ======  ========  ======
figure                    least   mean    greatest  sigma
========================  ======  ======  ========  ======
f at code 3, 0.6 V (GHz)  2.4414  2.4436  2.4457    0.0012
tank amplitude (V)        0.7420  0.7745  0.8043    0.0178
========================  ======  ======  ========  ======

Start-up
--------

The startup bench at ss_cold with three other starts and steps.

=================  ===================  ========  =========================
start              measured start (mV)  t90 (ns)  growth time constant (ns)
=================  ===================  ========  =========================
1 mV               1.002                9.42      0.498
0.5 mV             0.501                9.70      0.497
2 mV               2.005                9.14      0.499
1 mV, step halved  1.003                9.41      0.497
=================  ===================  ========  =========================

Misses
------

None.
