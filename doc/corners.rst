Corners outside CI
==================

Written by ``sweeps/report.py`` from ``make corners`` on commit 65eabe3, on the netlists that signoff/vco.toml simulates: vco_core extracted from its layout, the other blocks as schematics with estimated wire loads. Figures in bold miss the specification's limit.

Whole range
-----------

Every process corner at 1.08 and 1.32 V and at -40 and 85 C, with the passives on the corner's own side and crossed (wcs or bcs in the name). Frequencies are in GHz, at 0.6 V with the nominal code 3 (osc bench) and at 0.2 and 1.0 V with the chosen code (tune bench), Kvco in MHz/V, amplitudes in V peak differential, and the guard in MHz under 2.400 GHz. Tail and sink are the least Vds - Vdsat of the tail and its cascode and of the buffer sinks in the osc bench, in mV, against the own rows tail_headroom and sink_headroom. Stress is the largest gate-to-channel voltage in the tune bench, in V, against the own row device_stress.

==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====  ======
corner          code  f 0.6 V  f 0.2 V  f 1.0 V  Kvco   tank    buffer  guard  tail   sink   stress
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====  ======
tt_108_m40_wcs  1     2.401    2.378    2.515    230.7  0.7811  0.4996  22     127.9  100.4  1.285
tt_108_m40_bcs  6     2.547    2.395    2.527    210.8  0.9079  0.5819  5.041  130.5  90.48  1.355
tt_108_85_wcs   1     2.382    2.365    2.521    257.6  0.4653  0.3435  34.52  95.5   158.1  1.109
tt_108_85_bcs   6     2.548    2.387    2.539    259.2  0.5577  0.4172  12.84  97.67  92.8   1.155
tt_132_m40_wcs  0     2.361    2.393    2.526    218.2  0.8193  0.6054  7.223  153    225.9  1.533
tt_132_m40_bcs  6     2.509    2.38     2.505    197.2  0.9305  0.7035  19.88  156.7  160.1  1.588
tt_132_85_wcs   0     2.345    2.389    2.528    227.3  0.4933  0.3798  11.24  124.3  331.9  1.363
tt_132_85_bcs   6     2.505    2.379    2.511    225.7  0.5722  0.4465  21     127.7  262.1  1.402
ss_108_m40_wcs  2     2.421    2.367    2.497    229.9  0.7567  0.4663  32.82  126.8  100.6  1.281
ss_108_m40_bcs  7     2.57     2.391    2.517    208.6  0.8874  0.5494  8.827  129.5  102.5  1.358
ss_108_85_wcs   1     2.399    2.379    2.53     262.5  0.4669  0.3402  21.1   95.16  135.9  1.11
ss_108_85_bcs   7     2.572    2.378    2.524    256.7  0.5425  0.4029  21.83  97.33  74.81  1.147
ss_132_m40_wcs  1     2.38     2.379    2.51     214.6  0.7981  0.5748  20.62  152.7  214.3  1.522
ss_132_m40_bcs  7     2.531    2.374    2.497    193.9  0.9166  0.6712  25.66  157    168    1.584
ss_132_85_wcs   1     2.362    2.369    2.509    214.6  0.4731  0.3645  31.13  125.6  308.4  1.353
ss_132_85_bcs   6     2.527    2.392    2.528    227.2  0.5728  0.446   8.352  129.9  238.6  1.402
ff_108_m40_bcs  6     2.522    2.375    2.511    215    0.9     0.6239  25.12  129.4  81.25  1.338
ff_108_m40_wcs  0     2.379    2.387    2.531    236.6  0.8032  0.5389  13.16  126.9  108.4  1.287
ff_108_85_bcs   5     2.521    2.394    2.55     269.9  0.5733  0.4355  5.858  98.05  116.3  1.164
ff_108_85_wcs   0     2.363    2.382    2.543    277    0.4868  0.3647  18.47  96.04  183.4  1.12
ff_132_m40_bcs  5     2.484    2.385    2.512    204    0.9417  0.7287  15.37  154.3  173    1.592
ff_132_m40_wcs  0     2.341    2.376    2.507    223    0.8077  0.619   24.19  150.8  247.1  1.527
ff_132_85_bcs   5     2.482    2.388    2.518    235.9  0.588   0.4625  12.19  126.1  291.2  1.41
ff_132_85_wcs   0     2.328    2.376    2.508    232.2  0.4954  0.3855  24.5   123    360.8  1.363
sf_108_m40_wcs  1     2.411    2.387    2.522    230    0.7853  0.4954  12.85  131.2  89.87  1.293
sf_108_m40_bcs  7     2.558    2.382    2.51     208.7  0.8858  0.5759  17.96  133.9  84.6   1.351
sf_108_85_wcs   1     2.391    2.372    2.526    261.1  0.4658  0.3436  27.99  99.39  141.9  1.109
sf_108_85_bcs   6     2.56     2.395    2.546    262.7  0.5583  0.4172  5.137  101.8  77.18  1.155
sf_132_m40_wcs  1     2.37     2.371    2.502    216.4  0.7928  0.5933  28.64  156.2  212.5  1.52
sf_132_m40_bcs  6     2.52     2.389    2.514    196.5  0.9355  0.6968  11.44  160.3  151.8  1.592
sf_132_85_wcs   0     2.354    2.395    2.537    226.2  0.4933  0.3802  5.383  128.5  315.7  1.363
sf_132_85_bcs   6     2.516    2.385    2.52     227.8  0.5725  0.4474  14.52  132.5  245.6  1.402
fs_108_m40_bcs  6     2.535    2.385    2.519    213.3  0.9043  0.5937  14.99  126.3  98.72  1.346
fs_108_m40_wcs  1     2.391    2.369    2.508    234.1  0.7764  0.5063  31.49  123.8  113.8  1.278
fs_108_85_bcs   6     2.535    2.379    2.532    259.5  0.557   0.4192  20.76  93.89  110.3  1.155
fs_108_85_wcs   0     2.373    2.39     2.551    272.8  0.4864  0.3592  10.44  91.92  176.1  1.12
fs_132_m40_bcs  5     2.497    2.394    2.521    201.7  0.9484  0.7143  6.354  152.3  174.1  1.596
fs_132_m40_wcs  0     2.351    2.385    2.517    219.7  0.8139  0.6083  15.45  148.8  242.6  1.531
fs_132_85_bcs   6     2.494    2.372    2.502    224.7  0.5717  0.4475  27.88  123.4  281.4  1.402
fs_132_85_wcs   0     2.337    2.383    2.519    230.5  0.4937  0.3813  17.47  120.2  350.9  1.363
==============  ====  =======  =======  =======  =====  ======  ======  =====  =====  =====  ======

Mismatch
--------

The osc bench at typical over 50 mismatch samples with seed 1.

========================  ======  ======  ========  ======
figure                    least   mean    greatest  sigma
========================  ======  ======  ========  ======
f at code 3, 0.6 V (GHz)  2.4483  2.4503  2.4520    0.0010
tank amplitude (V)        0.6369  0.6653  0.6914    0.0156
========================  ======  ======  ========  ======

Start-up
--------

The startup bench at ss_cold with three other starts and steps.

=================  ===================  ========  =========================
start              measured start (mV)  t90 (ns)  growth time constant (ns)
=================  ===================  ========  =========================
1 mV               1.002                9.34      0.583
0.5 mV             0.501                9.68      0.582
2 mV               2.005                8.97      0.585
1 mV, step halved  1.003                9.33      0.583
=================  ===================  ========  =========================

Misses
------

None.
