Fine bank steps
===============

Run at bd32242 with ``make bank-steps``, which runs the bank bench (``benches/bank.py``) through ``signoff sim`` at each corner and crossing and reduces its bit weights with ``kanrise.bank.bank_steps``.

Each channel's fine bank is measured on the merged extraction of tx_core at that channel's frequency, with the tail off, SW1 open, the tank held at VDD and every code static. The differential capacitance between TP and TN is read from an AC analysis with all seven bits off and with each bit on alone, and a bit's weight is its difference from all bits off. Every code's capacitance is the sum of its bits' weights, and its frequency that of the coil's 1.5 nH alone on it. A step is the fall in frequency from one code to the next, so a negative step breaks monotonicity. The DNL of a step is taken against the step of an exact binary bank with the same end capacitances, so that the 1/sqrt(C) curve of the tank is not counted, and is given in LSB.

Over 11 corners and crossings the largest DNL is 0.349 LSB (3494.4 MHz channel, slow_hot) against 0.5 LSB, and 0 steps are negative.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Channel (MHz)
     - All off (fF)
     - Bit 4 (fF)
     - Bits 0 to 6 over bit 4
     - LSB (MHz)
     - Worst DNL (LSB)
     - At code
     - Negative steps
   * - typ
     - tt, 1.2 V, 27 C
     - 3494.4
     - 1284.19
     - 29.348
     - 0.0623, 0.1253, 0.2499, 0.5003, 1.0000, 2.0020, 3.9918
     - 2.282
     - -0.166
     - 63 to 64
     - 0
   * - typ
     - tt, 1.2 V, 27 C
     - 3993.6
     - 986.04
     - 22.053
     - 0.0627, 0.1256, 0.2506, 0.4998, 1.0000, 2.0036, 3.9966
     - 2.557
     - -0.131
     - 63 to 64
     - 0
   * - typ
     - tt, 1.2 V, 27 C
     - 4492.8
     - 779.42
     - 17.198
     - 0.0624, 0.1254, 0.2494, 0.5003, 1.0000, 2.0051, 4.0019
     - 2.844
     - +0.081
     - 95 to 96
     - 0
   * - slow_cold
     - ss, 1.08 V, 0 C, passives wcs
     - 3494.4
     - 1356.72
     - 32.454
     - 0.0635, 0.1276, 0.2534, 0.5042, 1.0000, 2.0019, 3.9926
     - 2.314
     - -0.328
     - 63 to 64
     - 0
   * - slow_cold
     - ss, 1.08 V, 0 C, passives wcs
     - 3993.6
     - 1025.03
     - 24.451
     - 0.0636, 0.1276, 0.2539, 0.5034, 1.0000, 2.0034, 3.9970
     - 2.658
     - -0.280
     - 63 to 64
     - 0
   * - slow_cold
     - ss, 1.08 V, 0 C, passives wcs
     - 4492.8
     - 795.01
     - 19.110
     - 0.0631, 0.1271, 0.2524, 0.5039, 1.0000, 2.0049, 4.0018
     - 3.039
     - -0.193
     - 63 to 64
     - 0
   * - slow_hot
     - ss, 1.08 V, 70 C, passives wcs
     - 3494.4
     - 1354.71
     - 32.386
     - 0.0637, 0.1278, 0.2539, 0.5048, 1.0000, 2.0020, 3.9929
     - 2.315
     - -0.349
     - 63 to 64
     - 0
   * - slow_hot
     - ss, 1.08 V, 70 C, passives wcs
     - 3993.6
     - 1023.27
     - 24.404
     - 0.0637, 0.1278, 0.2543, 0.5040, 1.0000, 2.0035, 3.9973
     - 2.660
     - -0.297
     - 63 to 64
     - 0
   * - slow_hot
     - ss, 1.08 V, 70 C, passives wcs
     - 4492.8
     - 793.48
     - 19.074
     - 0.0632, 0.1273, 0.2527, 0.5043, 1.0000, 2.0050, 4.0021
     - 3.043
     - -0.206
     - 63 to 64
     - 0
   * - fast_hot
     - ff, 1.32 V, 70 C, passives bcs
     - 3494.4
     - 1210.13
     - 26.155
     - 0.0612, 0.1232, 0.2467, 0.4969, 1.0000, 2.0023, 3.9913
     - 2.235
     - +0.190
     - 95 to 96
     - 0
   * - fast_hot
     - ff, 1.32 V, 70 C, passives bcs
     - 3993.6
     - 945.59
     - 19.602
     - 0.0620, 0.1238, 0.2476, 0.4965, 1.0000, 2.0040, 3.9966
     - 2.438
     - +0.186
     - 31 to 32
     - 0
   * - fast_hot
     - ff, 1.32 V, 70 C, passives bcs
     - 4492.8
     - 762.47
     - 15.251
     - 0.0620, 0.1239, 0.2467, 0.4972, 1.0000, 2.0056, 4.0024
     - 2.632
     - +0.211
     - 31 to 32
     - 0
   * - slow_cold_high
     - ss, 1.32 V, 0 C, passives wcs
     - 3494.4
     - 1355.23
     - 32.660
     - 0.0634, 0.1273, 0.2529, 0.5032, 1.0000, 2.0018, 3.9921
     - 2.330
     - -0.305
     - 63 to 64
     - 0
   * - slow_cold_high
     - ss, 1.32 V, 0 C, passives wcs
     - 3993.6
     - 1022.08
     - 24.605
     - 0.0635, 0.1275, 0.2536, 0.5028, 1.0000, 2.0032, 3.9963
     - 2.682
     - -0.269
     - 63 to 64
     - 0
   * - slow_cold_high
     - ss, 1.32 V, 0 C, passives wcs
     - 4492.8
     - 790.90
     - 19.234
     - 0.0631, 0.1271, 0.2522, 0.5034, 1.0000, 2.0047, 4.0012
     - 3.078
     - -0.190
     - 63 to 64
     - 0
   * - fast_hot_low
     - ff, 1.08 V, 70 C, passives bcs
     - 3494.4
     - 1212.04
     - 26.033
     - 0.0611, 0.1231, 0.2466, 0.4971, 1.0000, 2.0024, 3.9917
     - 2.221
     - +0.194
     - 95 to 96
     - 0
   * - fast_hot_low
     - ff, 1.08 V, 70 C, passives bcs
     - 3993.6
     - 948.67
     - 19.505
     - 0.0619, 0.1236, 0.2474, 0.4965, 1.0000, 2.0041, 3.9970
     - 2.417
     - +0.197
     - 31 to 32
     - 0
   * - fast_hot_low
     - ff, 1.08 V, 70 C, passives bcs
     - 4492.8
     - 766.43
     - 15.169
     - 0.0619, 0.1237, 0.2465, 0.4971, 1.0000, 2.0057, 4.0029
     - 2.601
     - +0.226
     - 31 to 32
     - 0
   * - fast_cold
     - ff, 1.32 V, 0 C, passives bcs
     - 3494.4
     - 1212.71
     - 26.176
     - 0.0611, 0.1229, 0.2464, 0.4966, 1.0000, 2.0022, 3.9912
     - 2.230
     - +0.207
     - 95 to 96
     - 0
   * - fast_cold
     - ff, 1.32 V, 0 C, passives bcs
     - 3993.6
     - 948.01
     - 19.617
     - 0.0619, 0.1236, 0.2473, 0.4962, 1.0000, 2.0040, 3.9964
     - 2.431
     - +0.200
     - 31 to 32
     - 0
   * - fast_cold
     - ff, 1.32 V, 0 C, passives bcs
     - 4492.8
     - 764.75
     - 15.264
     - 0.0619, 0.1238, 0.2465, 0.4969, 1.0000, 2.0055, 4.0023
     - 2.623
     - +0.223
     - 31 to 32
     - 0
   * - ss_bcs_low
     - ss, 1.08 V, 27 C, passives bcs
     - 3494.4
     - 1204.84
     - 25.955
     - 0.0609, 0.1227, 0.2461, 0.4967, 1.0000, 2.0024, 3.9919
     - 2.233
     - +0.221
     - 31 to 32
     - 0
   * - ss_bcs_low
     - ss, 1.08 V, 27 C, passives bcs
     - 3993.6
     - 942.50
     - 19.438
     - 0.0616, 0.1232, 0.2469, 0.4960, 1.0000, 2.0042, 3.9972
     - 2.431
     - +0.225
     - 31 to 32
     - 0
   * - ss_bcs_low
     - ss, 1.08 V, 27 C, passives bcs
     - 4492.8
     - 761.01
     - 15.111
     - 0.0616, 0.1232, 0.2459, 0.4965, 1.0000, 2.0058, 4.0031
     - 2.617
     - +0.257
     - 31 to 32
     - 0
   * - ss_bcs_high
     - ss, 1.32 V, 27 C, passives bcs
     - 3494.4
     - 1203.12
     - 26.101
     - 0.0608, 0.1226, 0.2459, 0.4961, 1.0000, 2.0023, 3.9914
     - 2.248
     - +0.233
     - 31 to 32
     - 0
   * - ss_bcs_high
     - ss, 1.32 V, 27 C, passives bcs
     - 3993.6
     - 939.55
     - 19.550
     - 0.0616, 0.1232, 0.2468, 0.4957, 1.0000, 2.0040, 3.9966
     - 2.454
     - +0.229
     - 31 to 32
     - 0
   * - ss_bcs_high
     - ss, 1.32 V, 27 C, passives bcs
     - 4492.8
     - 757.11
     - 15.203
     - 0.0617, 0.1233, 0.2459, 0.4963, 1.0000, 2.0056, 4.0025
     - 2.650
     - +0.254
     - 31 to 32
     - 0
   * - ff_wcs_low
     - ff, 1.08 V, 27 C, passives wcs
     - 3494.4
     - 1364.50
     - 32.566
     - 0.0637, 0.1279, 0.2537, 0.5043, 1.0000, 2.0019, 3.9924
     - 2.303
     - -0.346
     - 63 to 64
     - 0
   * - ff_wcs_low
     - ff, 1.08 V, 27 C, passives wcs
     - 3993.6
     - 1031.62
     - 24.543
     - 0.0638, 0.1280, 0.2543, 0.5037, 1.0000, 2.0033, 3.9967
     - 2.643
     - -0.304
     - 63 to 64
     - 0
   * - ff_wcs_low
     - ff, 1.08 V, 27 C, passives wcs
     - 4492.8
     - 800.72
     - 19.189
     - 0.0633, 0.1275, 0.2529, 0.5042, 1.0000, 2.0048, 4.0016
     - 3.021
     - -0.219
     - 63 to 64
     - 0
   * - ff_wcs_high
     - ff, 1.32 V, 27 C, passives wcs
     - 3494.4
     - 1362.70
     - 32.723
     - 0.0638, 0.1279, 0.2537, 0.5039, 1.0000, 2.0017, 3.9920
     - 2.317
     - -0.345
     - 63 to 64
     - 0
   * - ff_wcs_high
     - ff, 1.32 V, 27 C, passives wcs
     - 3993.6
     - 1028.49
     - 24.666
     - 0.0639, 0.1281, 0.2544, 0.5035, 1.0000, 2.0032, 3.9963
     - 2.666
     - -0.311
     - 63 to 64
     - 0
   * - ff_wcs_high
     - ff, 1.32 V, 27 C, passives wcs
     - 4492.8
     - 796.55
     - 19.291
     - 0.0635, 0.1277, 0.2530, 0.5042, 1.0000, 2.0047, 4.0011
     - 3.057
     - -0.232
     - 63 to 64
     - 0

Steps
-----

Each block lists the steps of one channel at one corner in MHz, eight codes a line, with the DNL of each step in LSB below it.

typ, 3494.4 MHz, codes 0 to 127 from 3626.3 to 3336.5 MHz:

::

     0-  8   2.577  2.601  2.566  2.565  2.556  2.579  2.545  2.563
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003 +0.007
     8- 16   2.534  2.557  2.523  2.522  2.513  2.536  2.502  2.499
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003 -0.002
    16- 24   2.492  2.515  2.481  2.480  2.471  2.494  2.461  2.479
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003 +0.007
    24- 32   2.450  2.473  2.440  2.439  2.430  2.453  2.420  2.496
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003 +0.030
    32- 40   2.410  2.433  2.400  2.399  2.391  2.413  2.381  2.399
            -0.003 +0.008 -0.003 -0.002 -0.003 +0.008 -0.003 +0.006
    40- 48   2.371  2.393  2.362  2.361  2.352  2.374  2.343  2.340
            -0.003 +0.008 -0.003 -0.002 -0.003 +0.008 -0.003 -0.002
    48- 56   2.333  2.355  2.324  2.323  2.315  2.337  2.306  2.323
            -0.003 +0.008 -0.003 -0.002 -0.003 +0.008 -0.003 +0.006
    56- 64   2.297  2.318  2.287  2.286  2.278  2.300  2.269  1.896
            -0.003 +0.008 -0.003 -0.002 -0.003 +0.008 -0.003 -0.166
    64- 72   2.261  2.283  2.252  2.252  2.244  2.265  2.235  2.252
            -0.003 +0.009 -0.003 -0.001 -0.003 +0.009 -0.003 +0.007
    72- 80   2.226  2.247  2.218  2.217  2.209  2.230  2.201  2.198
            -0.003 +0.009 -0.003 -0.001 -0.003 +0.009 -0.003 -0.002
    80- 88   2.192  2.213  2.184  2.183  2.175  2.196  2.167  2.184
            -0.003 +0.009 -0.003 -0.001 -0.003 +0.009 -0.003 +0.007
    88- 96   2.159  2.179  2.151  2.150  2.143  2.163  2.134  2.201
            -0.003 +0.009 -0.003 -0.001 -0.003 +0.009 -0.003 +0.030
    96-104   2.126  2.146  2.118  2.118  2.110  2.130  2.102  2.119
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003 +0.007
   104-112   2.095  2.115  2.087  2.086  2.079  2.099  2.071  2.069
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003 -0.002
   112-120   2.064  2.083  2.056  2.056  2.049  2.068  2.041  2.057
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003 +0.007
   120-127   2.034  2.053  2.026  2.026  2.019  2.038  2.012
            -0.003 +0.008 -0.003 -0.001 -0.003 +0.008 -0.003

typ, 3993.6 MHz, codes 0 to 127 from 4138.3 to 3813.6 MHz:

::

     0-  8   2.897  2.901  2.885  2.864  2.873  2.877  2.861  2.776
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.025
     8- 16   2.850  2.854  2.838  2.817  2.826  2.830  2.814  2.751
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.018
    16- 24   2.803  2.807  2.791  2.771  2.780  2.784  2.769  2.686
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.025
    24- 32   2.758  2.762  2.746  2.727  2.735  2.739  2.724  2.820
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 +0.040
    32- 40   2.713  2.717  2.702  2.683  2.692  2.695  2.681  2.601
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.025
    40- 48   2.670  2.674  2.660  2.641  2.649  2.653  2.639  2.579
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.018
    48- 56   2.628  2.632  2.618  2.599  2.608  2.612  2.598  2.520
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.025
    56- 64   2.588  2.592  2.578  2.559  2.568  2.572  2.558  2.214
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.131
    64- 72   2.548  2.552  2.539  2.521  2.529  2.533  2.519  2.444
            +0.003 +0.006 +0.003 -0.002 +0.003 +0.006 +0.003 -0.025
    72- 80   2.510  2.514  2.500  2.482  2.491  2.495  2.481  2.426
            +0.003 +0.006 +0.003 -0.002 +0.003 +0.006 +0.003 -0.018
    80- 88   2.472  2.476  2.463  2.445  2.453  2.457  2.444  2.372
            +0.003 +0.006 +0.003 -0.002 +0.003 +0.006 +0.003 -0.025
    88- 96   2.435  2.439  2.426  2.409  2.417  2.421  2.408  2.493
            +0.003 +0.006 +0.003 -0.002 +0.003 +0.006 +0.003 +0.040
    96-104   2.399  2.403  2.390  2.373  2.381  2.385  2.373  2.302
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.025
   104-112   2.364  2.368  2.355  2.339  2.347  2.351  2.338  2.286
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.018
   112-120   2.330  2.334  2.321  2.305  2.313  2.317  2.305  2.236
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003 -0.025
   120-127   2.296  2.300  2.288  2.272  2.280  2.284  2.272
            +0.003 +0.006 +0.003 -0.003 +0.003 +0.006 +0.003

typ, 4492.8 MHz, codes 0 to 127 from 4654.7 to 4293.5 MHz:

::

     0-  8   3.202  3.222  3.189  3.140  3.176  3.196  3.163  3.194
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
     8- 16   3.150  3.170  3.137  3.089  3.124  3.144  3.112  3.109
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 -0.001
    16- 24   3.099  3.119  3.087  3.040  3.074  3.094  3.062  3.092
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
    24- 32   3.050  3.069  3.037  2.991  3.025  3.045  3.013  3.259
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.081
    32- 40   3.001  3.020  2.989  2.944  2.977  2.996  2.966  2.995
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
    40- 48   2.954  2.973  2.942  2.898  2.931  2.950  2.920  2.918
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 -0.001
    48- 56   2.908  2.927  2.897  2.853  2.886  2.905  2.875  2.903
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
    56- 64   2.864  2.882  2.853  2.810  2.842  2.860  2.831  2.683
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 -0.053
    64- 72   2.821  2.839  2.810  2.768  2.799  2.818  2.789  2.817
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
    72- 80   2.778  2.796  2.768  2.726  2.758  2.776  2.747  2.746
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 -0.001
    80- 88   2.737  2.755  2.727  2.686  2.717  2.735  2.707  2.734
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
    88- 96   2.697  2.714  2.687  2.646  2.677  2.695  2.667  2.885
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.081
    96-104   2.657  2.675  2.647  2.608  2.638  2.655  2.628  2.655
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
   104-112   2.619  2.636  2.609  2.570  2.600  2.617  2.591  2.589
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 -0.001
   112-120   2.581  2.598  2.572  2.534  2.563  2.580  2.554  2.580
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002 +0.010
   120-127   2.545  2.562  2.536  2.498  2.527  2.544  2.518
            -0.002 +0.006 -0.002 -0.015 -0.002 +0.006 -0.002

slow_cold, 3494.4 MHz, codes 0 to 127 from 3528.0 to 3234.1 MHz:

::

     0-  8   2.677  2.694  2.665  2.610  2.653  2.670  2.641  2.474
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.047
     8- 16   2.629  2.646  2.617  2.564  2.606  2.623  2.594  2.093
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.179
    16- 24   2.584  2.600  2.572  2.520  2.561  2.577  2.550  2.389
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.047
    24- 32   2.539  2.555  2.527  2.476  2.517  2.533  2.506  2.098
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.148
    32- 40   2.496  2.512  2.485  2.434  2.474  2.490  2.463  2.309
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.047
    40- 48   2.453  2.469  2.443  2.393  2.432  2.448  2.422  1.954
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.179
    48- 56   2.413  2.428  2.402  2.353  2.392  2.408  2.382  2.232
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.047
    56- 64   2.372  2.388  2.362  2.314  2.353  2.368  2.343  1.548
            +0.015 +0.024 +0.015 -0.003 +0.015 +0.024 +0.015 -0.328
    64- 72   2.335  2.350  2.325  2.278  2.315  2.331  2.306  2.161
            +0.016 +0.025 +0.016 -0.003 +0.016 +0.024 +0.016 -0.046
    72- 80   2.297  2.312  2.287  2.241  2.278  2.293  2.269  1.831
            +0.016 +0.024 +0.016 -0.003 +0.015 +0.024 +0.015 -0.179
    80- 88   2.260  2.275  2.251  2.206  2.242  2.257  2.233  2.093
            +0.016 +0.025 +0.016 -0.003 +0.016 +0.024 +0.016 -0.046
    88- 96   2.224  2.239  2.215  2.171  2.207  2.221  2.198  1.840
            +0.016 +0.024 +0.016 -0.003 +0.016 +0.024 +0.015 -0.148
    96-104   2.190  2.204  2.181  2.137  2.172  2.187  2.164  2.028
            +0.016 +0.025 +0.016 -0.003 +0.016 +0.024 +0.016 -0.046
   104-112   2.156  2.170  2.147  2.104  2.139  2.153  2.130  1.719
            +0.016 +0.024 +0.016 -0.003 +0.015 +0.024 +0.015 -0.179
   112-120   2.123  2.137  2.114  2.072  2.106  2.121  2.098  1.967
            +0.016 +0.025 +0.016 -0.003 +0.016 +0.024 +0.016 -0.046
   120-127   2.090  2.104  2.082  2.040  2.074  2.088  2.066
            +0.016 +0.024 +0.016 -0.003 +0.016 +0.024 +0.015

slow_cold, 3993.6 MHz, codes 0 to 127 from 4058.9 to 3721.4 MHz:

::

     0-  8   3.074  3.090  3.060  3.013  3.046  3.062  3.032  2.778
            +0.016 +0.023 +0.016 +0.002 +0.015 +0.023 +0.015 -0.068
     8- 16   3.019  3.035  3.006  2.959  2.992  3.008  2.979  2.407
            +0.016 +0.023 +0.015 +0.002 +0.015 +0.023 +0.015 -0.178
    16- 24   2.967  2.983  2.954  2.908  2.941  2.957  2.928  2.682
            +0.016 +0.023 +0.016 +0.002 +0.016 +0.023 +0.015 -0.068
    24- 32   2.916  2.931  2.903  2.858  2.890  2.906  2.878  2.479
            +0.016 +0.023 +0.015 +0.002 +0.015 +0.023 +0.015 -0.124
    32- 40   2.866  2.881  2.854  2.810  2.841  2.857  2.829  2.592
            +0.016 +0.023 +0.016 +0.002 +0.015 +0.023 +0.015 -0.068
    40- 48   2.818  2.833  2.805  2.762  2.794  2.809  2.782  2.247
            +0.016 +0.023 +0.015 +0.002 +0.015 +0.023 +0.015 -0.178
    48- 56   2.771  2.786  2.759  2.717  2.748  2.763  2.736  2.507
            +0.016 +0.023 +0.016 +0.002 +0.016 +0.023 +0.015 -0.068
    56- 64   2.725  2.740  2.714  2.672  2.702  2.717  2.691  1.903
            +0.016 +0.023 +0.015 +0.002 +0.015 +0.023 +0.015 -0.280
    64- 72   2.682  2.696  2.671  2.630  2.660  2.674  2.649  2.427
            +0.016 +0.024 +0.016 +0.002 +0.016 +0.023 +0.016 -0.068
    72- 80   2.638  2.653  2.627  2.587  2.617  2.631  2.606  2.106
            +0.016 +0.023 +0.016 +0.002 +0.016 +0.023 +0.016 -0.178
    80- 88   2.596  2.611  2.586  2.546  2.575  2.590  2.565  2.350
            +0.016 +0.024 +0.016 +0.002 +0.016 +0.023 +0.016 -0.067
    88- 96   2.555  2.569  2.545  2.506  2.535  2.549  2.525  2.175
            +0.016 +0.023 +0.016 +0.002 +0.016 +0.023 +0.016 -0.123
    96-104   2.515  2.529  2.505  2.467  2.496  2.509  2.486  2.278
            +0.016 +0.023 +0.016 +0.002 +0.016 +0.023 +0.016 -0.068
   104-112   2.476  2.490  2.467  2.429  2.457  2.471  2.447  1.978
            +0.016 +0.023 +0.016 +0.002 +0.016 +0.023 +0.016 -0.178
   112-120   2.439  2.452  2.429  2.392  2.420  2.433  2.410  2.209
            +0.016 +0.024 +0.016 +0.002 +0.016 +0.023 +0.016 -0.067
   120-127   2.402  2.415  2.392  2.356  2.383  2.396  2.374
            +0.016 +0.023 +0.016 +0.002 +0.016 +0.023 +0.016

slow_cold, 4492.8 MHz, codes 0 to 127 from 4608.8 to 4222.8 MHz:

::

     0-  8   3.489  3.536  3.473  3.420  3.457  3.504  3.442  3.338
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
     8- 16   3.426  3.473  3.411  3.359  3.396  3.442  3.381  2.866
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.145
    16- 24   3.367  3.412  3.352  3.301  3.337  3.382  3.322  3.223
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
    24- 32   3.308  3.353  3.293  3.243  3.279  3.324  3.265  3.019
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.067
    32- 40   3.251  3.295  3.237  3.188  3.223  3.267  3.209  3.113
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
    40- 48   3.196  3.239  3.182  3.134  3.168  3.212  3.155  2.675
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.145
    48- 56   3.143  3.185  3.129  3.082  3.116  3.158  3.103  3.010
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
    56- 64   3.090  3.132  3.077  3.030  3.064  3.106  3.052  2.442
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.193
    64- 72   3.040  3.082  3.027  2.982  3.015  3.056  3.003  2.913
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
    72- 80   2.990  3.031  2.978  2.933  2.966  3.007  2.954  2.505
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.144
    80- 88   2.943  2.983  2.931  2.887  2.919  2.959  2.907  2.821
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
    88- 96   2.896  2.936  2.884  2.841  2.873  2.912  2.861  2.646
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.067
    96-104   2.850  2.889  2.839  2.796  2.828  2.867  2.817  2.733
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
   104-112   2.806  2.844  2.795  2.753  2.784  2.822  2.773  2.352
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.144
   112-120   2.763  2.801  2.752  2.711  2.741  2.779  2.731  2.650
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007 -0.021
   120-127   2.720  2.758  2.710  2.669  2.700  2.737  2.689
            +0.007 +0.023 +0.007 -0.006 +0.007 +0.023 +0.007

slow_hot, 3494.4 MHz, codes 0 to 127 from 3530.6 to 3236.6 MHz:

::

     0-  8   2.684  2.699  2.671  2.611  2.659  2.675  2.647  2.465
            +0.018 +0.026 +0.018 -0.003 +0.017 +0.026 +0.017 -0.051
     8- 16   2.636  2.651  2.624  2.565  2.612  2.628  2.601  2.032
            +0.017 +0.026 +0.017 -0.003 +0.017 +0.026 +0.017 -0.203
    16- 24   2.590  2.605  2.579  2.521  2.567  2.582  2.556  2.380
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.017 -0.051
    24- 32   2.545  2.560  2.534  2.477  2.523  2.538  2.512  2.043
            +0.018 +0.026 +0.017 -0.003 +0.017 +0.026 +0.017 -0.171
    32- 40   2.502  2.517  2.491  2.435  2.480  2.495  2.470  2.300
            +0.018 +0.026 +0.018 -0.003 +0.017 +0.026 +0.017 -0.051
    40- 48   2.459  2.474  2.449  2.394  2.438  2.453  2.428  1.898
            +0.017 +0.026 +0.017 -0.003 +0.017 +0.026 +0.017 -0.203
    48- 56   2.419  2.433  2.409  2.354  2.398  2.413  2.388  2.224
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.017 -0.051
    56- 64   2.379  2.393  2.369  2.315  2.359  2.373  2.349  1.501
            +0.018 +0.026 +0.017 -0.003 +0.017 +0.026 +0.017 -0.349
    64- 72   2.341  2.355  2.331  2.279  2.322  2.336  2.312  2.153
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018 -0.050
    72- 80   2.303  2.317  2.293  2.242  2.284  2.298  2.275  1.778
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018 -0.203
    80- 88   2.266  2.280  2.257  2.207  2.248  2.262  2.239  2.085
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018 -0.050
    88- 96   2.230  2.244  2.221  2.172  2.212  2.226  2.203  1.792
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018 -0.171
    96-104   2.196  2.209  2.187  2.138  2.178  2.191  2.170  2.020
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018 -0.050
   104-112   2.161  2.174  2.153  2.105  2.144  2.157  2.136  1.670
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018 -0.203
   112-120   2.128  2.141  2.120  2.073  2.112  2.125  2.104  1.959
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018 -0.050
   120-127   2.096  2.109  2.088  2.041  2.080  2.093  2.072
            +0.018 +0.026 +0.018 -0.003 +0.018 +0.026 +0.018

slow_hot, 3993.6 MHz, codes 0 to 127 from 4062.4 to 3724.6 MHz:

::

     0-  8   3.082  3.096  3.068  3.016  3.054  3.068  3.040  2.770
            +0.017 +0.024 +0.017 +0.002 +0.017 +0.024 +0.017 -0.071
     8- 16   3.027  3.041  3.014  2.962  3.000  3.014  2.987  2.351
            +0.017 +0.024 +0.017 +0.002 +0.017 +0.024 +0.017 -0.198
    16- 24   2.975  2.989  2.962  2.911  2.949  2.963  2.936  2.675
            +0.017 +0.025 +0.017 +0.002 +0.017 +0.024 +0.017 -0.071
    24- 32   2.923  2.937  2.911  2.861  2.898  2.912  2.885  2.429
            +0.017 +0.024 +0.017 +0.002 +0.017 +0.024 +0.017 -0.142
    32- 40   2.874  2.887  2.861  2.813  2.849  2.863  2.837  2.585
            +0.017 +0.024 +0.017 +0.002 +0.017 +0.024 +0.017 -0.071
    40- 48   2.825  2.839  2.813  2.765  2.801  2.814  2.789  2.196
            +0.017 +0.024 +0.017 +0.002 +0.017 +0.024 +0.017 -0.198
    48- 56   2.778  2.792  2.767  2.720  2.755  2.768  2.743  2.500
            +0.017 +0.025 +0.017 +0.002 +0.017 +0.024 +0.017 -0.071
    56- 64   2.732  2.746  2.721  2.675  2.710  2.723  2.698  1.862
            +0.017 +0.024 +0.017 +0.002 +0.017 +0.024 +0.017 -0.297
    64- 72   2.689  2.702  2.678  2.632  2.667  2.680  2.656  2.420
            +0.018 +0.025 +0.018 +0.003 +0.018 +0.025 +0.018 -0.071
    72- 80   2.645  2.658  2.634  2.590  2.624  2.636  2.613  2.057
            +0.018 +0.025 +0.018 +0.002 +0.018 +0.025 +0.017 -0.197
    80- 88   2.603  2.616  2.593  2.549  2.582  2.595  2.572  2.344
            +0.018 +0.025 +0.018 +0.003 +0.018 +0.025 +0.018 -0.071
    88- 96   2.562  2.575  2.552  2.509  2.542  2.554  2.531  2.132
            +0.018 +0.025 +0.018 +0.002 +0.018 +0.025 +0.017 -0.141
    96-104   2.522  2.535  2.512  2.470  2.502  2.515  2.492  2.271
            +0.018 +0.025 +0.018 +0.002 +0.018 +0.025 +0.018 -0.071
   104-112   2.483  2.495  2.473  2.432  2.463  2.476  2.454  1.932
            +0.018 +0.025 +0.018 +0.002 +0.017 +0.025 +0.017 -0.197
   112-120   2.445  2.457  2.436  2.395  2.426  2.438  2.417  2.203
            +0.018 +0.025 +0.018 +0.003 +0.018 +0.025 +0.018 -0.071
   120-127   2.408  2.420  2.399  2.358  2.389  2.401  2.380
            +0.018 +0.025 +0.018 +0.002 +0.018 +0.025 +0.017

slow_hot, 4492.8 MHz, codes 0 to 127 from 4613.3 to 4226.8 MHz:

::

     0-  8   3.498  3.544  3.482  3.425  3.466  3.512  3.450  3.334
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.024
     8- 16   3.435  3.481  3.420  3.364  3.404  3.450  3.389  2.815
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.161
    16- 24   3.375  3.420  3.360  3.305  3.346  3.390  3.331  3.218
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.024
    24- 32   3.316  3.360  3.302  3.248  3.287  3.331  3.273  2.975
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.082
    32- 40   3.259  3.303  3.245  3.192  3.231  3.274  3.217  3.109
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.024
    40- 48   3.204  3.247  3.190  3.138  3.176  3.219  3.163  2.627
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.161
    48- 56   3.151  3.193  3.137  3.086  3.124  3.166  3.111  3.006
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.024
    56- 64   3.098  3.139  3.085  3.035  3.072  3.113  3.059  2.406
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.206
    64- 72   3.048  3.089  3.035  2.986  3.023  3.063  3.010  2.909
            +0.009 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.024
    72- 80   2.998  3.038  2.986  2.937  2.974  3.014  2.961  2.460
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.161
    80- 88   2.950  2.990  2.938  2.891  2.927  2.966  2.915  2.817
            +0.009 +0.024 +0.009 -0.006 +0.008 +0.024 +0.008 -0.024
    88- 96   2.903  2.942  2.891  2.845  2.880  2.919  2.868  2.607
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.082
    96-104   2.857  2.896  2.846  2.800  2.835  2.873  2.824  2.729
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.024
   104-112   2.813  2.851  2.802  2.756  2.791  2.828  2.780  2.309
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.161
   112-120   2.770  2.807  2.759  2.715  2.748  2.786  2.738  2.646
            +0.009 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008 -0.024
   120-127   2.727  2.764  2.717  2.673  2.706  2.743  2.696
            +0.008 +0.024 +0.008 -0.006 +0.008 +0.024 +0.008

fast_hot, 3494.4 MHz, codes 0 to 127 from 3735.6 to 3451.8 MHz:

::

     0-  8   2.469  2.494  2.459  2.497  2.449  2.474  2.440  2.617
            -0.018 -0.007 -0.018 -0.001 -0.018 -0.006 -0.018 +0.055
     8- 16   2.430  2.454  2.420  2.458  2.411  2.435  2.401  2.816
            -0.018 -0.007 -0.018 -0.001 -0.018 -0.006 -0.018 +0.154
    16- 24   2.391  2.415  2.382  2.419  2.373  2.397  2.363  2.536
            -0.019 -0.007 -0.018 -0.001 -0.018 -0.007 -0.018 +0.055
    24- 32   2.354  2.378  2.345  2.381  2.336  2.360  2.327  2.815
            -0.018 -0.007 -0.018 -0.001 -0.018 -0.006 -0.018 +0.190
    32- 40   2.317  2.341  2.308  2.344  2.300  2.323  2.291  2.458
            -0.019 -0.007 -0.019 -0.001 -0.019 -0.007 -0.018 +0.055
    40- 48   2.282  2.305  2.273  2.309  2.265  2.288  2.256  2.646
            -0.019 -0.007 -0.019 -0.001 -0.018 -0.007 -0.018 +0.153
    48- 56   2.247  2.270  2.239  2.274  2.230  2.253  2.222  2.384
            -0.019 -0.007 -0.019 -0.001 -0.019 -0.007 -0.019 +0.055
    56- 64   2.213  2.236  2.205  2.240  2.197  2.219  2.189  2.177
            -0.019 -0.007 -0.019 -0.001 -0.019 -0.007 -0.018 -0.022
    64- 72   2.181  2.203  2.173  2.207  2.165  2.187  2.157  2.315
            -0.018 -0.007 -0.018 -0.001 -0.018 -0.006 -0.018 +0.055
    72- 80   2.149  2.171  2.141  2.175  2.134  2.155  2.126  2.493
            -0.018 -0.007 -0.018 -0.001 -0.018 -0.006 -0.018 +0.154
    80- 88   2.118  2.139  2.110  2.143  2.102  2.124  2.095  2.248
            -0.018 -0.007 -0.018 -0.001 -0.018 -0.007 -0.018 +0.055
    88- 96   2.087  2.109  2.080  2.112  2.072  2.094  2.065  2.499
            -0.018 -0.007 -0.018 -0.001 -0.018 -0.006 -0.018 +0.190
    96-104   2.057  2.078  2.050  2.082  2.043  2.064  2.035  2.184
            -0.019 -0.007 -0.019 -0.001 -0.019 -0.007 -0.018 +0.055
   104-112   2.028  2.049  2.021  2.053  2.014  2.035  2.007  2.354
            -0.019 -0.007 -0.018 -0.001 -0.018 -0.007 -0.018 +0.153
   112-120   1.999  2.020  1.992  2.024  1.986  2.006  1.979  2.123
            -0.019 -0.007 -0.019 -0.001 -0.019 -0.007 -0.019 +0.055
   120-127   1.972  1.992  1.965  1.996  1.958  1.978  1.952
            -0.019 -0.007 -0.019 -0.001 -0.019 -0.007 -0.018

fast_hot, 3993.6 MHz, codes 0 to 127 from 4225.9 to 3916.3 MHz:

::

     0-  8   2.713  2.698  2.703  2.690  2.693  2.678  2.682  2.726
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.010 -0.007 +0.011
     8- 16   2.672  2.657  2.662  2.649  2.652  2.637  2.642  2.978
            -0.007 -0.010 -0.007 -0.010 -0.007 -0.010 -0.007 +0.122
    16- 24   2.631  2.617  2.621  2.609  2.611  2.597  2.602  2.644
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.011
    24- 32   2.592  2.578  2.582  2.570  2.573  2.559  2.563  3.055
            -0.007 -0.010 -0.007 -0.010 -0.007 -0.010 -0.007 +0.186
    32- 40   2.553  2.539  2.543  2.531  2.534  2.520  2.525  2.566
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.011
    40- 48   2.515  2.502  2.506  2.495  2.497  2.484  2.488  2.805
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.121
    48- 56   2.478  2.465  2.469  2.458  2.460  2.447  2.452  2.491
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.011
    56- 64   2.443  2.430  2.434  2.423  2.425  2.412  2.417  2.436
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.003
    64- 72   2.408  2.395  2.400  2.389  2.391  2.378  2.383  2.421
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.010 -0.007 +0.011
    72- 80   2.374  2.362  2.366  2.355  2.358  2.345  2.349  2.649
            -0.007 -0.010 -0.007 -0.010 -0.007 -0.010 -0.007 +0.122
    80- 88   2.341  2.328  2.332  2.322  2.324  2.312  2.316  2.354
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.011
    88- 96   2.308  2.296  2.300  2.290  2.292  2.280  2.285  2.723
            -0.007 -0.010 -0.007 -0.010 -0.007 -0.010 -0.007 +0.186
    96-104   2.276  2.264  2.268  2.258  2.260  2.249  2.253  2.290
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.011
   104-112   2.245  2.233  2.237  2.227  2.230  2.218  2.222  2.506
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.121
   112-120   2.214  2.203  2.207  2.197  2.200  2.188  2.192  2.228
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007 +0.011
   120-127   2.185  2.174  2.178  2.168  2.170  2.159  2.163
            -0.007 -0.011 -0.007 -0.010 -0.007 -0.011 -0.007

fast_hot, 4492.8 MHz, codes 0 to 127 from 4706.1 to 4371.8 MHz:

::

     0-  8   2.917  2.904  2.906  2.842  2.896  2.883  2.885  2.996
            -0.007 -0.010 -0.007 -0.028 -0.007 -0.010 -0.007 +0.033
     8- 16   2.874  2.862  2.864  2.800  2.853  2.841  2.843  3.207
            -0.007 -0.010 -0.007 -0.027 -0.007 -0.010 -0.007 +0.122
    16- 24   2.832  2.819  2.821  2.759  2.811  2.799  2.801  2.909
            -0.007 -0.010 -0.007 -0.028 -0.007 -0.010 -0.007 +0.033
    24- 32   2.791  2.779  2.781  2.720  2.771  2.759  2.761  3.363
            -0.007 -0.010 -0.007 -0.027 -0.007 -0.010 -0.007 +0.211
    32- 40   2.750  2.738  2.740  2.680  2.731  2.719  2.721  2.826
            -0.008 -0.010 -0.008 -0.028 -0.008 -0.010 -0.008 +0.033
    40- 48   2.711  2.699  2.702  2.642  2.692  2.681  2.683  3.027
            -0.008 -0.010 -0.008 -0.028 -0.007 -0.010 -0.007 +0.122
    48- 56   2.673  2.661  2.663  2.605  2.654  2.643  2.645  2.747
            -0.008 -0.010 -0.008 -0.028 -0.008 -0.010 -0.008 +0.033
    56- 64   2.635  2.624  2.626  2.569  2.617  2.606  2.608  2.811
            -0.008 -0.010 -0.008 -0.028 -0.007 -0.010 -0.007 +0.071
    64- 72   2.599  2.588  2.590  2.533  2.581  2.570  2.572  2.672
            -0.008 -0.010 -0.008 -0.028 -0.007 -0.010 -0.007 +0.033
    72- 80   2.564  2.553  2.555  2.499  2.546  2.535  2.538  2.863
            -0.007 -0.010 -0.007 -0.028 -0.007 -0.010 -0.007 +0.122
    80- 88   2.528  2.518  2.520  2.465  2.512  2.501  2.503  2.600
            -0.008 -0.010 -0.008 -0.028 -0.007 -0.010 -0.007 +0.033
    88- 96   2.495  2.484  2.486  2.432  2.478  2.468  2.470  3.009
            -0.007 -0.010 -0.007 -0.028 -0.007 -0.010 -0.007 +0.211
    96-104   2.461  2.450  2.453  2.399  2.445  2.434  2.437  2.531
            -0.008 -0.010 -0.008 -0.028 -0.008 -0.010 -0.008 +0.033
   104-112   2.428  2.418  2.420  2.367  2.413  2.402  2.405  2.714
            -0.008 -0.010 -0.008 -0.028 -0.008 -0.010 -0.008 +0.122
   112-120   2.396  2.386  2.388  2.336  2.381  2.371  2.373  2.465
            -0.008 -0.010 -0.008 -0.028 -0.008 -0.010 -0.008 +0.033
   120-127   2.365  2.355  2.358  2.306  2.350  2.340  2.343
            -0.008 -0.010 -0.008 -0.028 -0.008 -0.010 -0.008

slow_cold_high, 3494.4 MHz, codes 0 to 127 from 3529.9 to 3234.0 MHz:

::

     0-  8   2.694  2.710  2.681  2.623  2.669  2.686  2.657  2.490
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.022 +0.014 -0.048
     8- 16   2.645  2.662  2.633  2.576  2.622  2.638  2.610  2.184
            +0.014 +0.022 +0.014 -0.006 +0.014 +0.022 +0.014 -0.150
    16- 24   2.599  2.615  2.588  2.532  2.576  2.592  2.565  2.404
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.022 +0.014 -0.048
    24- 32   2.554  2.570  2.542  2.487  2.531  2.547  2.520  2.178
            +0.014 +0.022 +0.014 -0.006 +0.014 +0.022 +0.014 -0.122
    32- 40   2.510  2.526  2.499  2.445  2.488  2.504  2.477  2.322
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.022 +0.014 -0.048
    40- 48   2.467  2.483  2.456  2.403  2.446  2.461  2.435  2.038
            +0.014 +0.022 +0.014 -0.006 +0.014 +0.022 +0.014 -0.150
    48- 56   2.426  2.441  2.416  2.363  2.405  2.421  2.395  2.245
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.022 +0.014 -0.048
    56- 64   2.385  2.400  2.375  2.324  2.365  2.380  2.355  1.612
            +0.014 +0.022 +0.014 -0.006 +0.014 +0.022 +0.014 -0.305
    64- 72   2.347  2.362  2.337  2.287  2.328  2.343  2.318  2.173
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014 -0.047
    72- 80   2.309  2.323  2.299  2.250  2.290  2.305  2.280  1.908
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014 -0.150
    80- 88   2.272  2.286  2.263  2.214  2.254  2.268  2.244  2.104
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014 -0.047
    88- 96   2.236  2.250  2.227  2.179  2.218  2.232  2.209  1.909
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014 -0.122
    96-104   2.200  2.215  2.192  2.145  2.183  2.197  2.174  2.038
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014 -0.047
   104-112   2.166  2.180  2.157  2.111  2.149  2.163  2.140  1.791
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014 -0.150
   112-120   2.133  2.147  2.124  2.079  2.116  2.130  2.108  1.976
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014 -0.047
   120-127   2.100  2.114  2.092  2.047  2.084  2.097  2.076
            +0.014 +0.023 +0.014 -0.006 +0.014 +0.023 +0.014

slow_cold_high, 3993.6 MHz, codes 0 to 127 from 4064.7 to 3724.1 MHz:

::

     0-  8   3.105  3.119  3.091  3.036  3.077  3.091  3.063  2.798
            +0.015 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015 -0.071
     8- 16   3.050  3.063  3.036  2.982  3.022  3.036  3.009  2.486
            +0.015 +0.022 +0.015 -0.001 +0.015 +0.022 +0.015 -0.160
    16- 24   2.996  3.010  2.983  2.930  2.970  2.983  2.956  2.701
            +0.015 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015 -0.071
    24- 32   2.944  2.957  2.931  2.879  2.918  2.931  2.905  2.547
            +0.015 +0.022 +0.015 -0.001 +0.015 +0.022 +0.015 -0.108
    32- 40   2.893  2.907  2.881  2.830  2.868  2.881  2.856  2.609
            +0.015 +0.022 +0.015 -0.001 +0.015 +0.022 +0.015 -0.071
    40- 48   2.844  2.857  2.832  2.782  2.820  2.833  2.808  2.320
            +0.015 +0.022 +0.015 -0.001 +0.015 +0.022 +0.015 -0.160
    48- 56   2.797  2.809  2.785  2.736  2.773  2.786  2.761  2.522
            +0.015 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015 -0.071
    56- 64   2.750  2.763  2.738  2.690  2.727  2.740  2.715  1.951
            +0.015 +0.022 +0.015 -0.001 +0.015 +0.022 +0.015 -0.269
    64- 72   2.706  2.718  2.694  2.647  2.683  2.696  2.672  2.441
            +0.016 +0.022 +0.016 -0.000 +0.016 +0.022 +0.015 -0.070
    72- 80   2.661  2.674  2.650  2.604  2.640  2.652  2.629  2.172
            +0.016 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015 -0.159
    80- 88   2.619  2.631  2.608  2.563  2.598  2.610  2.587  2.364
            +0.016 +0.022 +0.016 -0.000 +0.016 +0.022 +0.015 -0.070
    88- 96   2.577  2.589  2.567  2.522  2.556  2.569  2.546  2.232
            +0.016 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015 -0.108
    96-104   2.537  2.549  2.526  2.482  2.516  2.528  2.506  2.290
            +0.016 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015 -0.070
   104-112   2.497  2.509  2.487  2.444  2.477  2.489  2.467  2.039
            +0.016 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015 -0.159
   112-120   2.459  2.470  2.449  2.406  2.439  2.451  2.430  2.220
            +0.016 +0.022 +0.016 -0.000 +0.016 +0.022 +0.015 -0.070
   120-127   2.421  2.433  2.412  2.370  2.402  2.414  2.393
            +0.016 +0.022 +0.015 -0.000 +0.015 +0.022 +0.015

slow_cold_high, 4492.8 MHz, codes 0 to 127 from 4620.8 to 4229.9 MHz:

::

     0-  8   3.540  3.584  3.523  3.459  3.507  3.551  3.491  3.370
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.025
     8- 16   3.476  3.519  3.460  3.397  3.444  3.488  3.429  2.943
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.133
    16- 24   3.414  3.457  3.399  3.337  3.384  3.427  3.369  3.252
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.025
    24- 32   3.354  3.396  3.339  3.279  3.325  3.366  3.310  3.086
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.059
    32- 40   3.296  3.337  3.281  3.222  3.267  3.308  3.253  3.141
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.026
    40- 48   3.239  3.280  3.225  3.167  3.211  3.252  3.197  2.745
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.134
    48- 56   3.185  3.225  3.171  3.114  3.157  3.197  3.144  3.036
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.025
    56- 64   3.131  3.171  3.118  3.061  3.105  3.144  3.091  2.482
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.190
    64- 72   3.080  3.119  3.067  3.011  3.054  3.093  3.041  2.937
            +0.008 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.025
    72- 80   3.029  3.067  3.016  2.962  3.004  3.042  2.992  2.569
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.133
    80- 88   2.980  3.018  2.968  2.915  2.956  2.994  2.944  2.843
            +0.008 +0.023 +0.008 -0.009 +0.008 +0.022 +0.007 -0.025
    88- 96   2.932  2.970  2.920  2.868  2.908  2.946  2.897  2.701
            +0.008 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.059
    96-104   2.885  2.922  2.874  2.822  2.862  2.899  2.851  2.753
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.025
   104-112   2.840  2.876  2.829  2.778  2.817  2.854  2.806  2.410
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.133
   112-120   2.796  2.832  2.785  2.735  2.774  2.810  2.763  2.668
            +0.008 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007 -0.025
   120-127   2.753  2.788  2.742  2.693  2.732  2.767  2.721
            +0.007 +0.022 +0.007 -0.009 +0.007 +0.022 +0.007

fast_hot_low, 3494.4 MHz, codes 0 to 127 from 3732.6 to 3450.6 MHz:

::

     0-  8   2.448  2.475  2.438  2.486  2.428  2.456  2.419  2.617
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.063
     8- 16   2.409  2.436  2.400  2.447  2.390  2.417  2.381  2.803
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.156
    16- 24   2.371  2.398  2.362  2.409  2.353  2.379  2.344  2.536
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.063
    24- 32   2.334  2.361  2.325  2.372  2.316  2.343  2.308  2.807
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.194
    32- 40   2.298  2.324  2.289  2.335  2.281  2.307  2.272  2.459
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.062
    40- 48   2.263  2.289  2.255  2.300  2.246  2.272  2.238  2.635
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.156
    48- 56   2.229  2.254  2.221  2.265  2.212  2.238  2.204  2.385
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.062
    56- 64   2.196  2.221  2.188  2.231  2.180  2.204  2.172  2.179
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 -0.015
    64- 72   2.164  2.188  2.156  2.199  2.148  2.173  2.140  2.316
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.063
    72- 80   2.132  2.157  2.125  2.167  2.117  2.141  2.109  2.484
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.156
    80- 88   2.101  2.125  2.094  2.135  2.086  2.110  2.079  2.250
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.063
    88- 96   2.071  2.095  2.064  2.105  2.057  2.080  2.049  2.493
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.194
    96-104   2.041  2.065  2.034  2.075  2.027  2.050  2.020  2.186
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.062
   104-112   2.013  2.036  2.006  2.046  1.999  2.022  1.992  2.346
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.156
   112-120   1.984  2.007  1.978  2.017  1.971  1.994  1.964  2.126
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020 +0.062
   120-127   1.957  1.980  1.951  1.990  1.944  1.966  1.937
            -0.020 -0.007 -0.020 +0.001 -0.020 -0.007 -0.020

fast_hot_low, 3993.6 MHz, codes 0 to 127 from 4219.1 to 3912.2 MHz:

::

     0-  8   2.680  2.670  2.670  2.671  2.660  2.650  2.650  2.721
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.019
     8- 16   2.640  2.630  2.630  2.630  2.620  2.610  2.610  2.973
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.131
    16- 24   2.600  2.590  2.590  2.591  2.580  2.571  2.571  2.640
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.019
    24- 32   2.561  2.551  2.552  2.552  2.542  2.533  2.533  3.054
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.197
    32- 40   2.523  2.513  2.514  2.514  2.505  2.495  2.495  2.563
            -0.010 -0.012 -0.010 -0.007 -0.010 -0.011 -0.009 +0.019
    40- 48   2.486  2.477  2.477  2.478  2.468  2.459  2.459  2.801
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.130
    48- 56   2.450  2.441  2.441  2.442  2.433  2.423  2.424  2.489
            -0.010 -0.012 -0.010 -0.008 -0.010 -0.011 -0.010 +0.019
    56- 64   2.415  2.406  2.407  2.407  2.398  2.389  2.390  2.448
            -0.010 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.016
    64- 72   2.381  2.372  2.373  2.373  2.364  2.356  2.356  2.420
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.019
    72- 80   2.348  2.339  2.340  2.340  2.331  2.323  2.323  2.646
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.130
    80- 88   2.315  2.306  2.307  2.308  2.299  2.290  2.291  2.353
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.019
    88- 96   2.283  2.275  2.275  2.276  2.268  2.259  2.260  2.725
            -0.009 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.197
    96-104   2.251  2.243  2.244  2.245  2.236  2.228  2.229  2.289
            -0.010 -0.012 -0.010 -0.007 -0.010 -0.011 -0.009 +0.019
   104-112   2.221  2.213  2.214  2.214  2.206  2.198  2.199  2.505
            -0.010 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009 +0.130
   112-120   2.191  2.183  2.184  2.185  2.176  2.168  2.169  2.228
            -0.010 -0.012 -0.010 -0.008 -0.010 -0.011 -0.010 +0.019
   120-127   2.162  2.154  2.155  2.156  2.148  2.140  2.141
            -0.010 -0.011 -0.009 -0.007 -0.009 -0.011 -0.009

fast_hot_low, 4492.8 MHz, codes 0 to 127 from 4694.0 to 4363.7 MHz:

::

     0-  8   2.871  2.863  2.860  2.812  2.850  2.842  2.840  2.983
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.042
     8- 16   2.829  2.822  2.819  2.771  2.809  2.801  2.799  3.203
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.135
    16- 24   2.788  2.780  2.778  2.731  2.768  2.761  2.758  2.897
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.042
    24- 32   2.748  2.741  2.738  2.692  2.729  2.721  2.719  3.362
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.226
    32- 40   2.708  2.701  2.699  2.653  2.689  2.682  2.680  2.815
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.042
    40- 48   2.670  2.663  2.661  2.616  2.652  2.645  2.643  3.025
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.135
    48- 56   2.633  2.626  2.624  2.579  2.615  2.608  2.606  2.737
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.042
    56- 64   2.596  2.590  2.588  2.544  2.579  2.572  2.570  2.826
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.090
    64- 72   2.561  2.554  2.552  2.509  2.544  2.537  2.535  2.663
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.042
    72- 80   2.526  2.520  2.518  2.475  2.509  2.503  2.501  2.863
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.135
    80- 88   2.492  2.486  2.484  2.442  2.476  2.469  2.467  2.592
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.042
    88- 96   2.459  2.453  2.451  2.410  2.443  2.437  2.435  3.012
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.226
    96-104   2.426  2.420  2.418  2.377  2.410  2.404  2.402  2.524
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.041
   104-112   2.394  2.388  2.386  2.346  2.379  2.373  2.371  2.714
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.135
   112-120   2.363  2.357  2.355  2.316  2.348  2.342  2.340  2.459
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010 +0.041
   120-127   2.333  2.327  2.325  2.286  2.318  2.312  2.311
            -0.010 -0.011 -0.010 -0.025 -0.010 -0.011 -0.010

fast_cold, 3494.4 MHz, codes 0 to 127 from 3731.6 to 3448.5 MHz:

::

     0-  8   2.457  2.485  2.447  2.495  2.437  2.465  2.428  2.625
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.061
     8- 16   2.418  2.446  2.408  2.455  2.399  2.426  2.390  2.852
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.007 -0.021 +0.171
    16- 24   2.379  2.407  2.370  2.416  2.361  2.388  2.352  2.543
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.061
    24- 32   2.342  2.369  2.333  2.379  2.324  2.351  2.316  2.849
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.207
    32- 40   2.306  2.332  2.297  2.342  2.288  2.315  2.280  2.465
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.061
    40- 48   2.271  2.297  2.262  2.306  2.254  2.280  2.245  2.680
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.171
    48- 56   2.236  2.262  2.228  2.271  2.219  2.245  2.211  2.391
            -0.021 -0.008 -0.021 -0.000 -0.021 -0.008 -0.021 +0.061
    56- 64   2.203  2.228  2.195  2.238  2.187  2.212  2.179  2.209
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 -0.005
    64- 72   2.171  2.196  2.163  2.205  2.155  2.180  2.147  2.322
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.061
    72- 80   2.139  2.164  2.131  2.173  2.123  2.148  2.116  2.526
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.171
    80- 88   2.107  2.132  2.100  2.141  2.092  2.117  2.085  2.255
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.061
    88- 96   2.077  2.101  2.070  2.111  2.063  2.087  2.055  2.529
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.207
    96-104   2.047  2.071  2.040  2.080  2.033  2.057  2.026  2.191
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.061
   104-112   2.018  2.042  2.011  2.051  2.004  2.028  1.997  2.385
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021 +0.171
   112-120   1.990  2.013  1.983  2.022  1.976  1.999  1.969  2.130
            -0.021 -0.008 -0.021 -0.000 -0.021 -0.008 -0.021 +0.061
   120-127   1.962  1.985  1.956  1.994  1.949  1.972  1.942
            -0.021 -0.008 -0.021 +0.000 -0.021 -0.008 -0.021

fast_cold, 3993.6 MHz, codes 0 to 127 from 4220.5 to 3911.8 MHz:

::

     0-  8   2.699  2.688  2.689  2.684  2.679  2.667  2.669  2.730
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.016
     8- 16   2.658  2.647  2.648  2.643  2.638  2.627  2.628  3.008
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.136
    16- 24   2.618  2.606  2.608  2.603  2.598  2.587  2.588  2.648
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.016
    24- 32   2.579  2.568  2.569  2.565  2.560  2.549  2.550  3.082
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.200
    32- 40   2.540  2.529  2.531  2.526  2.521  2.510  2.512  2.570
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.012 -0.009 +0.016
    40- 48   2.503  2.492  2.494  2.489  2.485  2.474  2.476  2.833
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.011 -0.009 +0.136
    48- 56   2.466  2.455  2.457  2.453  2.448  2.438  2.440  2.496
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.012 -0.009 +0.016
    56- 64   2.431  2.420  2.422  2.418  2.413  2.403  2.405  2.460
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.011 -0.009 +0.016
    64- 72   2.396  2.386  2.388  2.384  2.379  2.369  2.371  2.426
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.016
    72- 80   2.363  2.353  2.354  2.350  2.346  2.336  2.338  2.676
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.136
    80- 88   2.329  2.319  2.321  2.317  2.313  2.303  2.305  2.358
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.016
    88- 96   2.297  2.287  2.289  2.285  2.281  2.272  2.274  2.748
            -0.009 -0.011 -0.009 -0.009 -0.009 -0.011 -0.009 +0.200
    96-104   2.265  2.255  2.257  2.254  2.250  2.240  2.242  2.294
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.012 -0.009 +0.016
   104-112   2.234  2.225  2.227  2.223  2.219  2.210  2.212  2.532
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.011 -0.009 +0.136
   112-120   2.204  2.195  2.196  2.193  2.189  2.180  2.182  2.232
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.012 -0.009 +0.016
   120-127   2.175  2.166  2.167  2.164  2.160  2.151  2.153
            -0.009 -0.012 -0.009 -0.009 -0.009 -0.011 -0.009

fast_cold, 4492.8 MHz, codes 0 to 127 from 4699.1 to 4366.0 MHz:

::

     0-  8   2.902  2.891  2.891  2.833  2.880  2.870  2.870  2.995
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
     8- 16   2.859  2.849  2.849  2.792  2.838  2.828  2.828  3.231
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.134
    16- 24   2.817  2.807  2.807  2.751  2.797  2.787  2.787  2.909
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
    24- 32   2.776  2.766  2.766  2.711  2.757  2.747  2.747  3.383
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.223
    32- 40   2.736  2.726  2.726  2.672  2.716  2.707  2.707  2.825
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
    40- 48   2.697  2.688  2.688  2.634  2.678  2.669  2.669  3.049
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.134
    48- 56   2.659  2.650  2.650  2.597  2.641  2.631  2.631  2.747
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
    56- 64   2.622  2.613  2.613  2.561  2.604  2.595  2.595  2.828
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.082
    64- 72   2.586  2.577  2.577  2.526  2.568  2.559  2.560  2.672
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
    72- 80   2.551  2.542  2.542  2.492  2.533  2.525  2.525  2.885
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.134
    80- 88   2.516  2.507  2.507  2.458  2.499  2.490  2.491  2.600
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
    88- 96   2.482  2.474  2.474  2.425  2.466  2.457  2.458  3.027
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.223
    96-104   2.449  2.440  2.440  2.392  2.432  2.424  2.424  2.531
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
   104-112   2.416  2.408  2.408  2.361  2.401  2.392  2.393  2.734
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.134
   112-120   2.385  2.376  2.377  2.330  2.369  2.361  2.362  2.465
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009 +0.036
   120-127   2.354  2.346  2.346  2.300  2.339  2.331  2.331
            -0.009 -0.011 -0.009 -0.027 -0.009 -0.011 -0.009

ss_bcs_low, 3494.4 MHz, codes 0 to 127 from 3743.8 to 3460.2 MHz:

::

     0-  8   2.452  2.485  2.442  2.508  2.432  2.465  2.423  2.663
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
     8- 16   2.413  2.445  2.404  2.468  2.394  2.426  2.385  2.882
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.182
    16- 24   2.375  2.407  2.365  2.429  2.356  2.388  2.347  2.580
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
    24- 32   2.338  2.369  2.329  2.392  2.320  2.351  2.311  2.885
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.221
    32- 40   2.301  2.332  2.293  2.354  2.284  2.315  2.275  2.501
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
    40- 48   2.266  2.297  2.258  2.319  2.249  2.280  2.241  2.708
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.182
    48- 56   2.232  2.262  2.224  2.284  2.215  2.245  2.207  2.426
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
    56- 64   2.199  2.228  2.191  2.250  2.183  2.212  2.175  2.252
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.012
    64- 72   2.167  2.196  2.159  2.217  2.151  2.180  2.143  2.356
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
    72- 80   2.135  2.164  2.127  2.185  2.120  2.148  2.112  2.552
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.182
    80- 88   2.104  2.132  2.096  2.153  2.089  2.117  2.081  2.288
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
    88- 96   2.074  2.102  2.066  2.122  2.059  2.087  2.052  2.562
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.221
    96-104   2.044  2.071  2.036  2.092  2.029  2.057  2.022  2.223
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
   104-112   2.015  2.042  2.008  2.062  2.001  2.028  1.994  2.410
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.182
   112-120   1.987  2.014  1.980  2.033  1.973  2.000  1.966  2.161
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024 +0.075
   120-127   1.959  1.986  1.953  2.006  1.946  1.972  1.939
            -0.024 -0.009 -0.024 +0.004 -0.024 -0.009 -0.024

ss_bcs_low, 3993.6 MHz, codes 0 to 127 from 4232.9 to 3924.2 MHz:

::

     0-  8   2.685  2.680  2.675  2.694  2.665  2.660  2.655  2.771
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.013 -0.014 +0.032
     8- 16   2.645  2.640  2.635  2.654  2.625  2.620  2.615  3.065
            -0.014 -0.013 -0.013 -0.005 -0.013 -0.013 -0.013 +0.159
    16- 24   2.604  2.600  2.595  2.613  2.585  2.581  2.576  2.689
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.013 -0.014 +0.032
    24- 32   2.566  2.561  2.556  2.575  2.547  2.542  2.538  3.146
            -0.014 -0.013 -0.014 -0.005 -0.013 -0.013 -0.013 +0.225
    32- 40   2.527  2.523  2.518  2.536  2.509  2.504  2.500  2.609
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.032
    40- 48   2.490  2.486  2.481  2.499  2.472  2.468  2.464  2.888
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.158
    48- 56   2.454  2.450  2.445  2.463  2.436  2.432  2.428  2.534
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.031
    56- 64   2.419  2.415  2.410  2.428  2.402  2.398  2.393  2.535
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.047
    64- 72   2.385  2.381  2.376  2.394  2.368  2.364  2.360  2.464
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.013 -0.014 +0.032
    72- 80   2.351  2.347  2.343  2.360  2.335  2.331  2.327  2.728
            -0.014 -0.013 -0.014 -0.005 -0.014 -0.013 -0.013 +0.159
    80- 88   2.318  2.314  2.310  2.327  2.302  2.298  2.294  2.395
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.032
    88- 96   2.286  2.283  2.279  2.295  2.271  2.267  2.263  2.806
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.013 -0.013 +0.225
    96-104   2.254  2.251  2.247  2.263  2.239  2.236  2.232  2.330
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.031
   104-112   2.224  2.220  2.217  2.233  2.209  2.206  2.202  2.581
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.158
   112-120   2.194  2.190  2.187  2.203  2.179  2.176  2.172  2.268
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014 +0.031
   120-127   2.165  2.161  2.158  2.173  2.150  2.147  2.143
            -0.014 -0.014 -0.014 -0.005 -0.014 -0.014 -0.014

ss_bcs_low, 4492.8 MHz, codes 0 to 127 from 4710.6 to 4378.3 MHz:

::

     0-  8   2.877  2.876  2.867  2.838  2.856  2.855  2.846  3.038
            -0.015 -0.013 -0.015 -0.023 -0.014 -0.013 -0.014 +0.054
     8- 16   2.835  2.834  2.825  2.796  2.815  2.813  2.805  3.308
            -0.014 -0.013 -0.014 -0.023 -0.014 -0.013 -0.014 +0.165
    16- 24   2.794  2.792  2.784  2.755  2.774  2.772  2.764  2.950
            -0.015 -0.013 -0.015 -0.023 -0.014 -0.013 -0.014 +0.054
    24- 32   2.754  2.752  2.744  2.716  2.734  2.733  2.725  3.467
            -0.014 -0.013 -0.014 -0.023 -0.014 -0.013 -0.014 +0.257
    32- 40   2.714  2.712  2.704  2.677  2.695  2.693  2.685  2.866
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.015 +0.054
    40- 48   2.676  2.674  2.666  2.639  2.657  2.656  2.648  3.123
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.014 +0.164
    48- 56   2.638  2.637  2.629  2.602  2.620  2.619  2.611  2.787
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.015 +0.054
    56- 64   2.601  2.600  2.593  2.566  2.584  2.583  2.575  2.927
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.014 +0.122
    64- 72   2.566  2.565  2.557  2.531  2.548  2.547  2.540  2.711
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.015 +0.054
    72- 80   2.531  2.530  2.522  2.497  2.514  2.513  2.506  2.955
            -0.015 -0.013 -0.015 -0.023 -0.014 -0.013 -0.014 +0.164
    80- 88   2.496  2.495  2.488  2.463  2.480  2.479  2.472  2.639
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.015 +0.054
    88- 96   2.463  2.462  2.455  2.431  2.447  2.446  2.439  3.104
            -0.015 -0.013 -0.015 -0.023 -0.014 -0.013 -0.014 +0.256
    96-104   2.430  2.429  2.422  2.398  2.414  2.413  2.406  2.569
            -0.015 -0.014 -0.015 -0.023 -0.015 -0.013 -0.015 +0.054
   104-112   2.398  2.397  2.390  2.367  2.383  2.382  2.375  2.801
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.015 +0.164
   112-120   2.367  2.366  2.359  2.336  2.352  2.351  2.344  2.503
            -0.015 -0.014 -0.015 -0.023 -0.015 -0.013 -0.015 +0.054
   120-127   2.336  2.336  2.329  2.306  2.322  2.321  2.314
            -0.015 -0.013 -0.015 -0.023 -0.015 -0.013 -0.015

ss_bcs_high, 3494.4 MHz, codes 0 to 127 from 3746.4 to 3460.9 MHz:

::

     0-  8   2.470  2.502  2.460  2.521  2.450  2.482  2.441  2.675
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.072
     8- 16   2.431  2.462  2.421  2.481  2.411  2.442  2.402  2.938
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.196
    16- 24   2.392  2.422  2.382  2.442  2.373  2.404  2.364  2.591
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.071
    24- 32   2.354  2.385  2.345  2.404  2.336  2.366  2.327  2.934
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.233
    32- 40   2.317  2.347  2.309  2.366  2.300  2.329  2.291  2.511
            -0.025 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.071
    40- 48   2.282  2.312  2.273  2.330  2.265  2.294  2.256  2.760
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.196
    48- 56   2.247  2.276  2.239  2.294  2.230  2.259  2.222  2.435
            -0.025 -0.010 -0.025 +0.002 -0.024 -0.010 -0.024 +0.071
    56- 64   2.213  2.242  2.205  2.260  2.197  2.226  2.189  2.287
            -0.025 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.021
    64- 72   2.181  2.209  2.173  2.227  2.165  2.193  2.157  2.364
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.072
    72- 80   2.149  2.177  2.141  2.195  2.133  2.161  2.126  2.601
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.196
    80- 88   2.117  2.145  2.109  2.162  2.102  2.129  2.094  2.296
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.071
    88- 96   2.087  2.114  2.079  2.131  2.072  2.099  2.064  2.603
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.233
    96-104   2.056  2.083  2.049  2.100  2.042  2.069  2.035  2.230
            -0.025 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.071
   104-112   2.027  2.054  2.020  2.071  2.013  2.040  2.006  2.455
            -0.024 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024 +0.196
   112-120   1.999  2.025  1.992  2.042  1.985  2.011  1.978  2.168
            -0.025 -0.010 -0.025 +0.002 -0.024 -0.010 -0.024 +0.071
   120-127   1.971  1.997  1.964  2.013  1.957  1.983  1.951
            -0.025 -0.010 -0.024 +0.002 -0.024 -0.010 -0.024

ss_bcs_high, 3993.6 MHz, codes 0 to 127 from 4239.5 to 3927.9 MHz:

::

     0-  8   2.715  2.708  2.705  2.716  2.694  2.687  2.684  2.788
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
     8- 16   2.674  2.666  2.664  2.675  2.653  2.646  2.643  3.113
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.165
    16- 24   2.633  2.625  2.623  2.634  2.613  2.606  2.603  2.704
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
    24- 32   2.593  2.586  2.584  2.595  2.574  2.567  2.564  3.186
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.229
    32- 40   2.554  2.547  2.544  2.555  2.535  2.528  2.526  2.623
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
    40- 48   2.516  2.510  2.507  2.518  2.498  2.491  2.489  2.932
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.165
    48- 56   2.479  2.473  2.470  2.481  2.461  2.455  2.453  2.547
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
    56- 64   2.444  2.437  2.435  2.445  2.426  2.420  2.418  2.558
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.046
    64- 72   2.409  2.402  2.400  2.411  2.392  2.385  2.383  2.476
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
    72- 80   2.375  2.369  2.366  2.377  2.358  2.352  2.350  2.768
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.165
    80- 88   2.341  2.335  2.333  2.343  2.325  2.319  2.317  2.406
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
    88- 96   2.309  2.303  2.301  2.311  2.293  2.287  2.285  2.839
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.229
    96-104   2.276  2.270  2.268  2.278  2.261  2.255  2.253  2.340
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
   104-112   2.245  2.239  2.238  2.248  2.230  2.224  2.223  2.618
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.165
   112-120   2.214  2.209  2.207  2.217  2.200  2.194  2.192  2.277
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013 +0.027
   120-127   2.185  2.179  2.178  2.187  2.170  2.165  2.163
            -0.013 -0.014 -0.013 -0.007 -0.013 -0.014 -0.013

ss_bcs_high, 4492.8 MHz, codes 0 to 127 from 4722.8 to 4386.2 MHz:

::

     0-  8   2.921  2.916  2.910  2.870  2.899  2.894  2.889  3.063
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.049
     8- 16   2.878  2.873  2.867  2.828  2.857  2.852  2.846  3.355
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.165
    16- 24   2.835  2.830  2.825  2.786  2.814  2.810  2.804  2.974
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.049
    24- 32   2.794  2.789  2.784  2.746  2.774  2.769  2.764  3.507
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.254
    32- 40   2.753  2.748  2.743  2.706  2.733  2.729  2.724  2.889
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.048
    40- 48   2.714  2.709  2.704  2.668  2.695  2.690  2.685  3.165
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.165
    48- 56   2.675  2.671  2.666  2.630  2.656  2.652  2.647  2.808
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.048
    56- 64   2.638  2.633  2.629  2.593  2.620  2.615  2.611  2.946
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.115
    64- 72   2.601  2.597  2.592  2.557  2.583  2.579  2.575  2.731
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.048
    72- 80   2.566  2.561  2.557  2.523  2.548  2.544  2.540  2.994
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.165
    80- 88   2.530  2.526  2.522  2.488  2.513  2.509  2.505  2.657
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.048
    88- 96   2.496  2.492  2.488  2.455  2.480  2.476  2.471  3.136
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.254
    96-104   2.462  2.458  2.454  2.421  2.446  2.442  2.438  2.586
            -0.014 -0.013 -0.014 -0.025 -0.013 -0.013 -0.013 +0.048
   104-112   2.430  2.426  2.422  2.389  2.414  2.410  2.406  2.836
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013 +0.165
   112-120   2.398  2.394  2.390  2.358  2.382  2.378  2.374  2.519
            -0.014 -0.013 -0.014 -0.025 -0.013 -0.013 -0.013 +0.048
   120-127   2.366  2.363  2.359  2.327  2.351  2.348  2.344
            -0.013 -0.013 -0.013 -0.025 -0.013 -0.013 -0.013

ff_wcs_low, 3494.4 MHz, codes 0 to 127 from 3517.9 to 3225.4 MHz:

::

     0-  8   2.672  2.684  2.660  2.588  2.648  2.660  2.636  2.433
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.025 +0.019 -0.058
     8- 16   2.625  2.636  2.613  2.542  2.601  2.613  2.590  2.043
            +0.019 +0.025 +0.019 -0.007 +0.019 +0.025 +0.018 -0.195
    16- 24   2.580  2.591  2.568  2.498  2.557  2.568  2.545  2.349
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.025 +0.019 -0.058
    24- 32   2.535  2.546  2.524  2.455  2.513  2.524  2.502  2.046
            +0.019 +0.025 +0.019 -0.007 +0.019 +0.025 +0.018 -0.165
    32- 40   2.492  2.503  2.481  2.414  2.470  2.481  2.460  2.270
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.025 +0.019 -0.058
    40- 48   2.449  2.460  2.439  2.373  2.429  2.440  2.418  1.908
            +0.019 +0.025 +0.019 -0.007 +0.019 +0.025 +0.018 -0.195
    48- 56   2.409  2.420  2.399  2.334  2.389  2.400  2.379  2.195
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.025 +0.019 -0.058
    56- 64   2.369  2.380  2.359  2.295  2.349  2.360  2.340  1.498
            +0.019 +0.025 +0.019 -0.007 +0.019 +0.025 +0.018 -0.346
    64- 72   2.332  2.342  2.322  2.259  2.312  2.323  2.303  2.125
            +0.019 +0.026 +0.019 -0.006 +0.019 +0.026 +0.019 -0.058
    72- 80   2.294  2.304  2.284  2.223  2.275  2.285  2.266  1.787
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.026 +0.019 -0.195
    80- 88   2.257  2.268  2.248  2.188  2.239  2.250  2.230  2.058
            +0.019 +0.026 +0.019 -0.006 +0.019 +0.026 +0.019 -0.058
    88- 96   2.221  2.232  2.213  2.153  2.204  2.214  2.195  1.796
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.026 +0.019 -0.165
    96-104   2.187  2.197  2.178  2.120  2.170  2.180  2.161  1.995
            +0.019 +0.026 +0.019 -0.006 +0.019 +0.026 +0.019 -0.058
   104-112   2.153  2.163  2.144  2.087  2.136  2.146  2.128  1.679
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.026 +0.019 -0.195
   112-120   2.120  2.130  2.112  2.055  2.104  2.114  2.096  1.934
            +0.019 +0.026 +0.019 -0.006 +0.019 +0.026 +0.019 -0.058
   120-127   2.088  2.098  2.080  2.024  2.072  2.082  2.064
            +0.019 +0.026 +0.019 -0.007 +0.019 +0.026 +0.019

ff_wcs_low, 3993.6 MHz, codes 0 to 127 from 4045.9 to 3710.2 MHz:

::

     0-  8   3.068  3.077  3.054  2.985  3.040  3.049  3.027  2.726
            +0.019 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.080
     8- 16   3.014  3.023  3.000  2.933  2.987  2.996  2.973  2.334
            +0.019 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.198
    16- 24   2.962  2.971  2.949  2.883  2.936  2.944  2.923  2.633
            +0.020 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.080
    24- 32   2.910  2.919  2.898  2.833  2.885  2.894  2.873  2.405
            +0.019 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.145
    32- 40   2.861  2.870  2.849  2.785  2.837  2.845  2.824  2.544
            +0.019 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.080
    40- 48   2.813  2.821  2.801  2.738  2.789  2.797  2.777  2.180
            +0.019 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.198
    48- 56   2.766  2.775  2.755  2.693  2.743  2.752  2.732  2.461
            +0.020 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.080
    56- 64   2.721  2.729  2.709  2.649  2.698  2.707  2.687  1.832
            +0.019 +0.025 +0.019 -0.001 +0.019 +0.025 +0.019 -0.304
    64- 72   2.677  2.686  2.666  2.607  2.655  2.664  2.644  2.383
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.020 -0.080
    72- 80   2.634  2.642  2.623  2.565  2.613  2.621  2.602  2.043
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.019 -0.198
    80- 88   2.593  2.601  2.582  2.525  2.572  2.580  2.561  2.308
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.020 -0.079
    88- 96   2.551  2.560  2.541  2.485  2.531  2.539  2.521  2.111
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.020 -0.145
    96-104   2.512  2.520  2.502  2.446  2.492  2.500  2.482  2.237
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.020 -0.080
   104-112   2.473  2.481  2.463  2.409  2.453  2.461  2.444  1.919
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.019 -0.198
   112-120   2.435  2.443  2.426  2.372  2.417  2.424  2.407  2.169
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.020 -0.079
   120-127   2.398  2.406  2.389  2.336  2.380  2.388  2.371
            +0.020 +0.025 +0.020 -0.001 +0.020 +0.025 +0.020

ff_wcs_low, 4492.8 MHz, codes 0 to 127 from 4592.3 to 4208.7 MHz:

::

     0-  8   3.480  3.519  3.464  3.387  3.449  3.487  3.433  3.275
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.024 +0.011 -0.034
     8- 16   3.418  3.456  3.403  3.327  3.388  3.426  3.372  2.771
            +0.011 +0.024 +0.011 -0.010 +0.011 +0.024 +0.011 -0.168
    16- 24   3.359  3.397  3.344  3.270  3.329  3.367  3.315  3.162
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.033
    24- 32   3.300  3.337  3.286  3.213  3.272  3.308  3.257  2.923
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.024 +0.011 -0.091
    32- 40   3.244  3.280  3.230  3.158  3.216  3.252  3.202  3.055
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.024 +0.011 -0.034
    40- 48   3.189  3.225  3.175  3.105  3.161  3.197  3.148  2.587
            +0.011 +0.024 +0.011 -0.010 +0.011 +0.024 +0.011 -0.168
    48- 56   3.136  3.171  3.122  3.053  3.109  3.145  3.096  2.954
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.033
    56- 64   3.084  3.119  3.071  3.003  3.058  3.093  3.045  2.348
            +0.011 +0.024 +0.011 -0.009 +0.011 +0.024 +0.011 -0.219
    64- 72   3.034  3.068  3.021  2.954  3.009  3.043  2.996  2.859
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.033
    72- 80   2.984  3.018  2.972  2.907  2.960  2.994  2.948  2.423
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.168
    80- 88   2.937  2.971  2.925  2.861  2.913  2.947  2.902  2.769
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.033
    88- 96   2.890  2.923  2.879  2.815  2.867  2.900  2.856  2.563
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.091
    96-104   2.845  2.878  2.834  2.771  2.822  2.855  2.811  2.683
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.033
   104-112   2.800  2.833  2.789  2.728  2.779  2.811  2.768  2.275
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.168
   112-120   2.758  2.790  2.747  2.687  2.737  2.768  2.726  2.601
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011 -0.033
   120-127   2.716  2.747  2.705  2.646  2.695  2.726  2.684
            +0.011 +0.025 +0.011 -0.009 +0.011 +0.025 +0.011

ff_wcs_high, 3494.4 MHz, codes 0 to 127 from 3520.3 to 3226.0 MHz:

::

     0-  8   2.693  2.702  2.680  2.598  2.668  2.677  2.656  2.433
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.020 -0.064
     8- 16   2.645  2.653  2.633  2.551  2.621  2.630  2.609  2.071
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.019 -0.189
    16- 24   2.599  2.607  2.587  2.507  2.576  2.584  2.564  2.349
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.020 -0.064
    24- 32   2.553  2.562  2.542  2.464  2.531  2.540  2.520  2.069
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.019 -0.161
    32- 40   2.510  2.518  2.499  2.422  2.488  2.497  2.477  2.269
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.020 -0.064
    40- 48   2.467  2.475  2.456  2.381  2.446  2.454  2.435  1.933
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.019 -0.189
    48- 56   2.426  2.434  2.416  2.341  2.406  2.414  2.395  2.194
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.020 -0.064
    56- 64   2.386  2.394  2.375  2.303  2.366  2.374  2.356  1.511
            +0.020 +0.025 +0.020 -0.010 +0.020 +0.025 +0.019 -0.345
    64- 72   2.348  2.356  2.338  2.266  2.328  2.336  2.318  2.124
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020 -0.064
    72- 80   2.309  2.317  2.300  2.229  2.290  2.298  2.281  1.811
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020 -0.189
    80- 88   2.273  2.280  2.263  2.194  2.254  2.262  2.245  2.057
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020 -0.064
    88- 96   2.236  2.244  2.227  2.159  2.218  2.226  2.209  1.814
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020 -0.161
    96-104   2.201  2.209  2.192  2.125  2.184  2.192  2.175  1.993
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020 -0.064
   104-112   2.167  2.175  2.158  2.092  2.150  2.157  2.141  1.700
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020 -0.189
   112-120   2.134  2.141  2.125  2.060  2.117  2.125  2.109  1.932
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020 -0.064
   120-127   2.101  2.109  2.093  2.029  2.085  2.092  2.077
            +0.020 +0.026 +0.020 -0.009 +0.020 +0.026 +0.020

ff_wcs_high, 3993.6 MHz, codes 0 to 127 from 4052.1 to 3713.5 MHz:

::

     0-  8   3.103  3.107  3.088  3.005  3.074  3.079  3.060  2.730
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.087
     8- 16   3.047  3.052  3.033  2.952  3.020  3.025  3.006  2.350
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.200
    16- 24   2.994  2.999  2.981  2.901  2.968  2.972  2.955  2.636
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.087
    24- 32   2.942  2.947  2.929  2.851  2.916  2.921  2.904  2.415
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.149
    32- 40   2.892  2.897  2.879  2.802  2.867  2.871  2.854  2.546
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.087
    40- 48   2.843  2.847  2.830  2.755  2.818  2.823  2.806  2.194
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.200
    48- 56   2.795  2.800  2.783  2.709  2.772  2.776  2.760  2.462
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.087
    56- 64   2.749  2.754  2.737  2.664  2.726  2.730  2.714  1.829
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.311
    64- 72   2.705  2.709  2.694  2.622  2.682  2.687  2.671  2.383
            +0.022 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.087
    72- 80   2.661  2.665  2.650  2.579  2.639  2.644  2.628  2.055
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.200
    80- 88   2.619  2.623  2.608  2.538  2.597  2.602  2.587  2.308
            +0.022 +0.025 +0.022 -0.004 +0.022 +0.025 +0.021 -0.087
    88- 96   2.577  2.581  2.566  2.498  2.556  2.561  2.546  2.118
            +0.022 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.149
    96-104   2.536  2.541  2.526  2.459  2.516  2.521  2.506  2.236
            +0.022 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.087
   104-112   2.497  2.501  2.487  2.421  2.477  2.482  2.467  1.929
            +0.021 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021 -0.200
   112-120   2.459  2.463  2.449  2.384  2.440  2.444  2.430  2.168
            +0.022 +0.025 +0.022 -0.004 +0.021 +0.025 +0.021 -0.087
   120-127   2.421  2.426  2.412  2.348  2.402  2.407  2.393
            +0.022 +0.025 +0.021 -0.004 +0.021 +0.025 +0.021

ff_wcs_high, 4492.8 MHz, codes 0 to 127 from 4604.3 to 4216.1 MHz:

::

     0-  8   3.534  3.568  3.518  3.422  3.502  3.535  3.486  3.289
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.042
     8- 16   3.470  3.504  3.455  3.361  3.439  3.472  3.424  2.782
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.175
    16- 24   3.410  3.442  3.394  3.302  3.379  3.412  3.364  3.174
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.042
    24- 32   3.350  3.382  3.335  3.244  3.320  3.352  3.305  2.928
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.101
    32- 40   3.292  3.324  3.277  3.189  3.263  3.295  3.249  3.066
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.042
    40- 48   3.235  3.266  3.221  3.134  3.207  3.238  3.193  2.595
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.175
    48- 56   3.181  3.212  3.167  3.082  3.154  3.185  3.140  2.964
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.042
    56- 64   3.127  3.158  3.114  3.030  3.101  3.131  3.088  2.335
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.232
    64- 72   3.077  3.107  3.064  2.981  3.051  3.081  3.038  2.867
            +0.013 +0.026 +0.013 -0.012 +0.013 +0.025 +0.013 -0.042
    72- 80   3.026  3.056  3.013  2.932  3.001  3.031  2.989  2.429
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.175
    80- 88   2.978  3.007  2.965  2.886  2.953  2.982  2.941  2.776
            +0.014 +0.026 +0.013 -0.012 +0.013 +0.026 +0.013 -0.042
    88- 96   2.930  2.958  2.918  2.839  2.906  2.935  2.894  2.564
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.100
    96-104   2.883  2.912  2.872  2.795  2.860  2.889  2.849  2.689
            +0.013 +0.026 +0.013 -0.012 +0.013 +0.025 +0.013 -0.042
   104-112   2.838  2.866  2.826  2.751  2.815  2.843  2.804  2.279
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013 -0.175
   112-120   2.794  2.822  2.783  2.709  2.772  2.800  2.762  2.607
            +0.014 +0.026 +0.013 -0.012 +0.013 +0.025 +0.013 -0.042
   120-127   2.751  2.778  2.740  2.667  2.730  2.757  2.719
            +0.013 +0.025 +0.013 -0.012 +0.013 +0.025 +0.013
