Corners outside CI
==================

Written by ``sweeps/report.py`` from ``make corners`` on commit 045e59e, on the netlists that signoff/vco.toml simulates: vco_core extracted from its layout, the other blocks as schematics with estimated wire loads. Figures in bold miss the specification's limit.

Whole range
-----------

Every process corner at 1.08 and 1.32 V and at -40 and 85 C, with the passives on the corner's own side and crossed (wcs or bcs in the name). Frequencies are in GHz, at 0.6 V with the nominal code 3 (osc bench) and at 0.2 and 1.0 V with the chosen code (tune bench), Kvco in MHz/V, amplitudes in V peak differential, and the guard in MHz under 2.400 GHz. Tail and sink are the least Vds - Vdsat of the tail and its cascode and of the buffer sinks in the osc bench, in mV, against the own rows tail_headroom and sink_headroom. Stress is the largest gate-to-channel voltage in the tune bench, in V, against the own row device_stress.

==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====  ======
corner          code  f 0.6 V  f 0.2 V  f 1.0 V  Kvco   tank    buffer  guard  tail   sink   stress
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====  ======
tt_108_m40_wcs  1     2.4      2.378    2.515    230.5  0.7822  0.5001  22.1   128.8  101.1  1.286
tt_108_m40_bcs  6     2.545    2.395    2.527    210.6  0.9095  0.5826  5.083  129.5  94.9   1.356
tt_108_85_wcs   1     2.382    2.365    2.521    257.6  0.4656  0.3438  34.54  95.63  156.3  1.109
tt_108_85_bcs   6     2.547    2.387    2.539    259.2  0.5584  0.4177  12.86  97.24  88.82  1.156
tt_132_m40_wcs  0     2.361    2.393    2.526    218    0.8205  0.6061  7.324  154.6  224.5  1.534
tt_132_m40_bcs  6     2.508    2.38     2.505    197.1  0.9323  0.7042  19.96  156.6  160.5  1.589
tt_132_85_wcs   0     2.345    2.389    2.528    227.5  0.4937  0.3801  11.26  125    330.8  1.363
tt_132_85_bcs   6     2.505    2.379    2.511    225.8  0.5729  0.4471  21.02  128    258.5  1.403
ss_108_m40_wcs  2     2.42     2.367    2.497    229.6  0.758   0.4667  32.9   127.7  102.1  1.282
ss_108_m40_bcs  7     2.567    2.391    2.517    208.3  0.8894  0.5499  8.846  128.6  107.4  1.359
ss_108_85_wcs   1     2.4      2.379    2.53     262.5  0.4673  0.3405  21.11  94.95  133.7  1.11
ss_108_85_bcs   7     2.572    2.378    2.524    256.7  0.5432  0.4034  21.82  96.76  71.47  1.148
ss_132_m40_wcs  1     2.38     2.379    2.51     214.4  0.7995  0.5753  20.71  154.2  213.1  1.523
ss_132_m40_bcs  7     2.53     2.374    2.497    193.7  0.9189  0.6721  25.73  157    172.2  1.585
ss_132_85_wcs   1     2.362    2.369    2.509    214.7  0.4735  0.3648  31.14  126    306.6  1.353
ss_132_85_bcs   6     2.526    2.392    2.528    227.3  0.5736  0.4466  8.368  129.9  234.3  1.403
ff_108_m40_bcs  6     2.521    2.375    2.511    214.9  0.9013  0.6244  25.16  128.1  84.98  1.338
ff_108_m40_wcs  0     2.379    2.387    2.53     236.4  0.8041  0.5393  13.25  127.7  108.1  1.288
ff_108_85_bcs   5     2.521    2.394    2.55     269.8  0.5739  0.4359  5.894  97.66  112.7  1.164
ff_108_85_wcs   0     2.363    2.381    2.542    277    0.4871  0.365   18.5   96.44  182    1.12
ff_132_m40_bcs  5     2.484    2.385    2.512    203.9  0.943   0.7296  15.44  154    170    1.593
ff_132_m40_wcs  0     2.341    2.376    2.507    222.9  0.8088  0.6197  24.28  152.5  245.9  1.528
ff_132_85_bcs   5     2.482    2.388    2.518    236    0.5887  0.463   12.24  126.5  288.3  1.41
ff_132_85_wcs   0     2.328    2.375    2.508    232.4  0.4958  0.3858  24.52  124    360.4  1.363
sf_108_m40_wcs  1     2.41     2.387    2.522    229.8  0.7865  0.496   12.94  132.1  90.9   1.294
sf_108_m40_bcs  7     2.556    2.382    2.51     208.4  0.8876  0.5765  17.98  133    89.25  1.352
sf_108_85_wcs   1     2.391    2.372    2.526    261.2  0.4662  0.3439  28     99.36  139.8  1.109
sf_108_85_bcs   6     2.56     2.395    2.546    262.6  0.5591  0.4177  5.148  101.3  73.13  1.156
sf_132_m40_wcs  1     2.37     2.371    2.502    216.2  0.7941  0.5941  28.72  157.8  210.9  1.521
sf_132_m40_bcs  6     2.519    2.388    2.514    196.2  0.9377  0.6976  11.52  160.2  153.8  1.592
sf_132_85_wcs   0     2.354    2.395    2.537    226.3  0.4937  0.3806  5.394  129    314.3  1.363
sf_132_85_bcs   6     2.516    2.385    2.52     227.9  0.5733  0.448   14.54  132.6  241.5  1.403
fs_108_m40_bcs  6     2.534    2.385    2.519    213    0.906   0.5942  15.05  125.1  103    1.347
fs_108_m40_wcs  1     2.39     2.368    2.508    233.9  0.7775  0.5069  31.61  124.6  114.2  1.278
fs_108_85_bcs   6     2.534    2.379    2.532    259.4  0.5577  0.4197  20.79  93.48  106.5  1.156
fs_108_85_wcs   0     2.373    2.39     2.551    272.8  0.4868  0.3595  10.47  92.17  174.5  1.12
fs_132_m40_bcs  5     2.496    2.394    2.521    201.6  0.95    0.7149  6.446  152.1  173.2  1.597
fs_132_m40_wcs  0     2.351    2.384    2.517    219.6  0.8152  0.6091  15.57  150.4  241.4  1.531
fs_132_85_bcs   6     2.494    2.372    2.502    224.7  0.5724  0.448   27.91  123.7  278.1  1.402
fs_132_85_wcs   0     2.337    2.383    2.519    230.7  0.4942  0.3817  17.49  121.1  350.2  1.363
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====  ======

Mismatch
--------

The osc bench at typical over 50 mismatch samples with seed 1.

========================  ======  ======  ========  ======
figure                    least   mean    greatest  sigma
========================  ======  ======  ========  ======
f at code 3, 0.6 V (GHz)  2.4482  2.4502  2.4527    0.0010
tank amplitude (V)        0.6449  0.6779  0.7068    0.0172
========================  ======  ======  ========  ======

Start-up
--------

The startup bench at ss_cold with three other starts and steps.

=================  ===================  ========  =========================
start              measured start (mV)  t90 (ns)  growth time constant (ns)
=================  ===================  ========  =========================
1 mV               1.002                9.31      0.581
0.5 mV             0.501                9.66      0.580
2 mV               2.005                8.95      0.583
1 mV, step halved  1.003                9.30      0.581
=================  ===================  ========  =========================

Misses
------

None.
