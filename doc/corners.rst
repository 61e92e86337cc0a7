Corners outside CI
==================

Written by ``sweeps/report.py`` from ``make corners`` on commit cb172ed, on the netlists that signoff/vco.toml simulates: vco_core extracted from its layout, the other blocks as schematics with estimated wire loads. Figures in bold miss the specification's limit.

Whole range
-----------

Every process corner at 1.08 and 1.32 V and at -40 and 85 C, with the passives on the corner's own side and crossed (wcs or bcs in the name), with ibias at 45 uA for wcs passives and 55 uA for bcs passives; bcs with 45 uA and wcs with 55 uA were not run. Frequencies are in GHz, at 0.6 V with the nominal code 3 (osc bench) and at 0.2 and 1.0 V with the chosen code (tune bench), Kvco in MHz/V, amplitudes in V peak differential, and the guard in MHz under 2.400 GHz. Tail and sink are the least Vds - Vdsat of the tail and its cascode and of the buffer sinks in the tune bench over 0.2 to 1.0 V, in mV, against the own rows tail_headroom and sink_headroom. Stress is the largest gate-to-channel voltage in the tune bench, in V, against the own row device_stress.

==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =========  ======
corner          code  f 0.6 V  f 0.2 V  f 1.0 V  Kvco   tank    buffer  guard  tail   sink       stress
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =========  ======
tt_108_m40_wcs  1     2.401    2.378    2.516    231.6  0.7765  0.4986  21.86  128.9  87.54      1.282
tt_108_m40_bcs  7     2.546    2.373    2.503    210.9  0.8796  0.5826  27.11  131    **38.17**  1.34
tt_108_85_wcs   1     2.382    2.366    2.521    257.6  0.4615  0.3409  34.49  96.46  138.9      1.107
tt_108_85_bcs   6     2.548    2.387    2.54     259.5  0.5541  0.4146  12.74  97.34  95.85      1.154
tt_132_m40_wcs  0     2.361    2.393    2.526    219.1  0.8145  0.603   7.026  154.7  212.7      1.531
tt_132_m40_bcs  6     2.508    2.38     2.506    198    0.9263  0.702   19.7   157.5  156        1.586
tt_132_85_wcs   0     2.346    2.389    2.528    227.7  0.4895  0.3769  11.18  126.2  301.6      1.361
tt_132_85_bcs   6     2.505    2.379    2.511    225.6  0.5686  0.4437  20.88  128.2  259.8      1.4
ss_108_m40_wcs  2     2.42     2.367    2.497    230.2  0.7556  0.4662  32.82  127.9  81.98      1.28
ss_108_m40_bcs  7     2.567    2.391    2.517    208.8  0.8869  0.5494  8.738  129.8  **36.39**  1.358
ss_108_85_wcs   1     2.4      2.379    2.53     262.5  0.4656  0.3394  21.12  95.37  120.5      1.109
ss_108_85_bcs   7     2.572    2.378    2.524    256.8  0.5414  0.4022  21.81  94.55  81.17      1.147
ss_132_m40_wcs  1     2.38     2.379    2.51     214.9  0.7969  0.5746  20.62  154.5  203.7      1.522
ss_132_m40_bcs  7     2.531    2.374    2.497    194.1  0.9162  0.6712  25.63  157.8  146.6      1.584
ss_132_85_wcs   1     2.362    2.369    2.509    215    0.4718  0.3636  31.13  126.5  285.4      1.352
ss_132_85_bcs   6     2.527    2.392    2.528    227.3  0.5718  0.4452  8.336  129.2  236.8      1.402
ff_108_m40_bcs  6     2.523    2.375    2.512    217.5  0.888   0.6203  24.58  130    **46.2**   1.331
ff_108_m40_wcs  0     2.38     2.387    2.532    239.4  0.7906  0.5356  12.61  127.8  99.25      1.28
ff_108_85_bcs   5     2.521    2.395    2.552    271.6  0.5629  0.4278  5.32   99.55  116.1      1.158
ff_108_85_wcs   0     2.364    2.382    2.544    277.6  0.4764  0.3572  18.11  98.6   157.9      1.115
ff_132_m40_bcs  5     2.485    2.385    2.513    206.1  0.9292  0.7212  14.74  155.4  176.7      1.586
ff_132_m40_wcs  0     2.342    2.377    2.509    225.2  0.7952  0.6114  23.46  153    234.7      1.521
ff_132_85_bcs   5     2.482    2.388    2.519    236.5  0.5776  0.4544  11.64  128.3  284.2      1.404
ff_132_85_wcs   0     2.328    2.376    2.509    231.4  0.485   0.3775  24.14  126.3  331.4      1.358
sf_108_m40_wcs  1     2.41     2.387    2.522    230.5  0.7828  0.4951  12.78  132.1  76.37      1.292
sf_108_m40_bcs  7     2.557    2.382    2.511    209.1  0.8839  0.5756  17.82  134.3  **25.29**  1.349
sf_108_85_wcs   1     2.391    2.372    2.526    261    0.4636  0.3421  28     99.93  123.4      1.108
sf_108_85_bcs   6     2.56     2.395    2.546    262.9  0.5563  0.4158  5.097  100.8  80.58      1.154
sf_132_m40_wcs  1     2.37     2.371    2.502    216.9  0.7902  0.5921  28.56  158    200.3      1.519
sf_132_m40_bcs  6     2.52     2.389    2.514    196.8  0.9337  0.6962  11.36  161    143.8      1.59
sf_132_85_wcs   0     2.354    2.395    2.537    225.8  0.491   0.3785  5.366  130    285.1      1.361
sf_132_85_bcs   6     2.516    2.386    2.52     227.8  0.5705  0.4459  14.47  132.3  243.3      1.401
fs_108_m40_bcs  6     2.535    2.385    2.52     214.7  0.897   0.5919  14.65  126.5  52.15      1.342
fs_108_m40_wcs  1     2.391    2.369    2.509    235.8  0.7688  0.5044  31.23  124.9  101.2      1.273
fs_108_85_bcs   6     2.535    2.379    2.533    260.4  0.5508  0.4147  20.53  94.31  113.6      1.152
fs_108_85_wcs   0     2.373    2.39     2.551    273.5  0.48    0.3548  10.3   93.7   151.6      1.116
fs_132_m40_bcs  5     2.497    2.394    2.522    203    0.9407  0.7116  6.012  153    172.9      1.592
fs_132_m40_wcs  0     2.351    2.385    2.518    221.1  0.8061  0.6042  15.07  150.6  231.6      1.527
fs_132_85_bcs   6     2.494    2.372    2.502    225.1  0.5655  0.4427  27.63  124.5  279.5      1.399
fs_132_85_wcs   0     2.337    2.383    2.519    230.6  0.4874  0.3765  17.32  122.7  321.1      1.359
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =========  ======

Mismatch
--------

The osc bench at typical over 50 mismatch samples with seed 1.

========================  ======  ======  ========  ======
figure                    least   mean    greatest  sigma
========================  ======  ======  ========  ======
f at code 3, 0.6 V (GHz)  2.4484  2.4503  2.4517    0.0009
tank amplitude (V)        0.6428  0.6732  0.7019    0.0165
========================  ======  ======  ========  ======

Start-up
--------

The startup bench at ss_cold with three other starts and steps.

=================  ===================  ========  =========================
start              measured start (mV)  t90 (ns)  growth time constant (ns)
=================  ===================  ========  =========================
1 mV               1.002                8.93      0.576
0.5 mV             0.501                9.30      0.574
2 mV               2.005                8.56      0.578
1 mV, step halved  1.003                8.93      0.576
=================  ===================  ========  =========================

Misses
------

- sink_headroom at tt_108_m40_bcs: 38.17
- sink_headroom at ss_108_m40_bcs: 36.39
- sink_headroom at ff_108_m40_bcs: 46.2
- sink_headroom at sf_108_m40_bcs: 25.29
