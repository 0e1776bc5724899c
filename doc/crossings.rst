Crossing runs
=============

Made by ``make crossings`` (scripts/crossings.py) at revision d5ca9b5 with ``signoff sim`` on the netlists that the
sign-off configuration names, at the crossings below and, for the device-stress figures, at
fast_hot. Each case runs the function and sleep benches and one trimmed single pulse a channel
(the production trim at 1.2 V and 27 C of that process and those passives, codes held at the
case's supply and temperature), with every terminal of the macro's MOSFETs saved, at the
trimmed codes and at TAIL 3, one more pulse at the trimmed codes with the longest PCLK high
time (3.3 ns, bw_long_mhz), and the three-period run at the trimmed codes for the supply's
droop and its ring after the pulse. The device figures count the MOSFETs whose largest
terminal difference exceeds the kit's 1.6 V. A p+ diffusion in an n-well at VDD (SW1 and the
bank's pull-ups) is forward-biased by its voltage above the supply source, an n+ diffusion in
the substrate by its voltage below 0 V, and junction_ua is the current that the kit's model
gives SW1's drain junction at the largest forward bias of the trimmed codes (DC, channel off).
Figures outside a limit are marked MISS; the TAIL 3 figures are records without a limit.

slow_cold_high: slow and cold at high supply
--------------------------------------------

ss, 1.32 V, 0 C, res and cap wcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 0.9591
   * - function
     - vpp_min_mv
     - 246.31
   * - sleep
     - sleep_ua
     - 0.0033512
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - 17.74
   * - crossing
     - bw_mhz_ch1
     - 532.68
   * - crossing
     - bw_long_mhz_ch1
     - 496.4, MISS
   * - crossing
     - vpp_mv_ch1
     - 293.76
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 2
   * - crossing
     - fc_error_mhz_ch2
     - 13.29
   * - crossing
     - bw_mhz_ch2
     - 523.12
   * - crossing
     - bw_long_mhz_ch2
     - 496.75, MISS
   * - crossing
     - vpp_mv_ch2
     - 322.42
   * - crossing
     - fine_ch3
     - 2
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - -11.24
   * - crossing
     - bw_mhz_ch3
     - 527.48
   * - crossing
     - bw_long_mhz_ch3
     - 493.57, MISS
   * - crossing
     - vpp_mv_ch3
     - 307.39
   * - crossing
     - f_low_ch1_mhz
     - 3245.81
   * - crossing
     - tank_max_v
     - 1.585
   * - crossing
     - tank_min_v
     - 1.066
   * - crossing
     - pwell_forward_v
     - 0.254
   * - crossing
     - nsub_forward_v
     - 0.034
   * - crossing
     - junction_ua
     - 3.973e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.578
   * - crossing
     - tank_max_top_v
     - 1.632
   * - crossing
     - pwell_forward_top_v
     - 0.31
   * - crossing
     - stress_devices_top
     - 2
   * - crossing
     - stress_worst_top_v
     - 1.633
   * - crossing
     - supply_ring_mv
     - 20.86
   * - crossing
     - droop_mv
     - 31.2

fast_hot_low: fast and hot at low supply
----------------------------------------

ff, 1.08 V, 70 C, res and cap bcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 1.1724
   * - function
     - vpp_min_mv
     - 253.74
   * - sleep
     - sleep_ua
     - 0.23653
   * - crossing
     - fine_ch1
     - 6
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - 9.95
   * - crossing
     - bw_mhz_ch1
     - 592.12
   * - crossing
     - bw_long_mhz_ch1
     - 554.07
   * - crossing
     - vpp_mv_ch1
     - 213.34
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -13.71
   * - crossing
     - bw_mhz_ch2
     - 578.8
   * - crossing
     - bw_long_mhz_ch2
     - 543.17
   * - crossing
     - vpp_mv_ch2
     - 238.57
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -30.42
   * - crossing
     - bw_mhz_ch3
     - 568.61
   * - crossing
     - bw_long_mhz_ch3
     - 531.24
   * - crossing
     - vpp_mv_ch3
     - 230.78
   * - crossing
     - f_low_ch1_mhz
     - 3208.29
   * - crossing
     - tank_max_v
     - 1.308
   * - crossing
     - tank_min_v
     - 0.851
   * - crossing
     - pwell_forward_v
     - 0.227
   * - crossing
     - nsub_forward_v
     - 0.026
   * - crossing
     - junction_ua
     - 0.004562
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.297
   * - crossing
     - tank_max_top_v
     - 1.413
   * - crossing
     - pwell_forward_top_v
     - 0.324
   * - crossing
     - stress_devices_top
     - 0
   * - crossing
     - stress_worst_top_v
     - 1.412
   * - crossing
     - supply_ring_mv
     - 27.42
   * - crossing
     - droop_mv
     - 31.49

fast_cold: fast and cold
------------------------

ff, 1.32 V, 0 C, res and cap bcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 0.8463
   * - function
     - vpp_min_mv
     - 287.22
   * - sleep
     - sleep_ua
     - 0.059268
   * - crossing
     - fine_ch1
     - 6
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - 17.58
   * - crossing
     - bw_mhz_ch1
     - 540.73
   * - crossing
     - bw_long_mhz_ch1
     - 507.15
   * - crossing
     - vpp_mv_ch1
     - 252.34
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -0.74
   * - crossing
     - bw_mhz_ch2
     - 535.08
   * - crossing
     - bw_long_mhz_ch2
     - 506.47
   * - crossing
     - vpp_mv_ch2
     - 275.3
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -12.61
   * - crossing
     - bw_mhz_ch3
     - 535.15
   * - crossing
     - bw_long_mhz_ch3
     - 501.34
   * - crossing
     - vpp_mv_ch3
     - 256.29
   * - crossing
     - f_low_ch1_mhz
     - 3241.61
   * - crossing
     - tank_max_v
     - 1.586
   * - crossing
     - tank_min_v
     - 1.057
   * - crossing
     - pwell_forward_v
     - 0.256
   * - crossing
     - nsub_forward_v
     - 0.022
   * - crossing
     - junction_ua
     - 0.005618
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.578
   * - crossing
     - tank_max_top_v
     - 1.684
   * - crossing
     - pwell_forward_top_v
     - 0.356
   * - crossing
     - stress_devices_top
     - 36
   * - crossing
     - stress_worst_top_v
     - 1.688
   * - crossing
     - supply_ring_mv
     - 32.62
   * - crossing
     - droop_mv
     - 35.68

ss_bcs_low: ss with res and cap bcs, held at 1.08 V
---------------------------------------------------

ss, 1.08 V, 27 C, res and cap bcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 1.2851
   * - function
     - vpp_min_mv
     - 233.34
   * - sleep
     - sleep_ua
     - 0.0014525
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - -8.61
   * - crossing
     - bw_mhz_ch1
     - 589.98
   * - crossing
     - bw_long_mhz_ch1
     - 553.91
   * - crossing
     - vpp_mv_ch1
     - 186.83
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 4.69
   * - crossing
     - bw_mhz_ch2
     - 571.84
   * - crossing
     - bw_long_mhz_ch2
     - 542
   * - crossing
     - vpp_mv_ch2
     - 219.66
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 10.08
   * - crossing
     - bw_mhz_ch3
     - 562.12
   * - crossing
     - bw_long_mhz_ch3
     - 526.17
   * - crossing
     - vpp_mv_ch3
     - 271.45
   * - crossing
     - f_low_ch1_mhz
     - 3190.8
   * - crossing
     - tank_max_v
     - 1.312
   * - crossing
     - tank_min_v
     - 0.852
   * - crossing
     - pwell_forward_v
     - 0.23
   * - crossing
     - nsub_forward_v
     - 0.021
   * - crossing
     - junction_ua
     - 3.243e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.306
   * - crossing
     - tank_max_top_v
     - 1.404
   * - crossing
     - pwell_forward_top_v
     - 0.322
   * - crossing
     - stress_devices_top
     - 0
   * - crossing
     - stress_worst_top_v
     - 1.4
   * - crossing
     - supply_ring_mv
     - 20.03
   * - crossing
     - droop_mv
     - 25.88

ss_bcs_high: ss with res and cap bcs, held at 1.32 V
----------------------------------------------------

ss, 1.32 V, 27 C, res and cap bcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 0.9121
   * - function
     - vpp_min_mv
     - 270.92
   * - sleep
     - sleep_ua
     - 0.0042096
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - -0.36
   * - crossing
     - bw_mhz_ch1
     - 553.71
   * - crossing
     - bw_long_mhz_ch1
     - 516.71
   * - crossing
     - vpp_mv_ch1
     - 227.54
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 16.39
   * - crossing
     - bw_mhz_ch2
     - 539.98
   * - crossing
     - bw_long_mhz_ch2
     - 512.82
   * - crossing
     - vpp_mv_ch2
     - 256.57
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 26.12
   * - crossing
     - bw_mhz_ch3
     - 535.49
   * - crossing
     - bw_long_mhz_ch3
     - 502.99
   * - crossing
     - vpp_mv_ch3
     - 303.55
   * - crossing
     - f_low_ch1_mhz
     - 3217.19
   * - crossing
     - tank_max_v
     - 1.575
   * - crossing
     - tank_min_v
     - 1.056
   * - crossing
     - pwell_forward_v
     - 0.254
   * - crossing
     - nsub_forward_v
     - 0.033
   * - crossing
     - junction_ua
     - 3.974e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.576
   * - crossing
     - tank_max_top_v
     - 1.679
   * - crossing
     - pwell_forward_top_v
     - 0.356
   * - crossing
     - stress_devices_top
     - 29
   * - crossing
     - stress_worst_top_v
     - 1.679
   * - crossing
     - supply_ring_mv
     - 27.66
   * - crossing
     - droop_mv
     - 32.13

ff_wcs_low: ff with res and cap wcs, held at 1.08 V
---------------------------------------------------

ff, 1.08 V, 27 C, res and cap wcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 1.2294
   * - function
     - vpp_min_mv
     - 230.44
   * - sleep
     - sleep_ua
     - 0.055249
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - -9.81
   * - crossing
     - bw_mhz_ch1
     - 567.83
   * - crossing
     - bw_long_mhz_ch1
     - 533.3
   * - crossing
     - vpp_mv_ch1
     - 241.74
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -24.66
   * - crossing
     - bw_mhz_ch2
     - 560.49
   * - crossing
     - bw_long_mhz_ch2
     - 526.55
   * - crossing
     - vpp_mv_ch2
     - 261.13
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 4.89
   * - crossing
     - bw_mhz_ch3
     - 545.26
   * - crossing
     - bw_long_mhz_ch3
     - 509.53
   * - crossing
     - vpp_mv_ch3
     - 311.09
   * - crossing
     - f_low_ch1_mhz
     - 3200.67
   * - crossing
     - tank_max_v
     - 1.304
   * - crossing
     - tank_min_v
     - 0.863
   * - crossing
     - pwell_forward_v
     - 0.224
   * - crossing
     - nsub_forward_v
     - 0.027
   * - crossing
     - junction_ua
     - 0.004469
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.302
   * - crossing
     - tank_max_top_v
     - 1.387
   * - crossing
     - pwell_forward_top_v
     - 0.302
   * - crossing
     - stress_devices_top
     - 0
   * - crossing
     - stress_worst_top_v
     - 1.388
   * - crossing
     - supply_ring_mv
     - 18.14
   * - crossing
     - droop_mv
     - 28.53

ff_wcs_high: ff with res and cap wcs, held at 1.32 V
----------------------------------------------------

ff, 1.32 V, 27 C, res and cap wcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 0.8965
   * - function
     - vpp_min_mv
     - 261.43
   * - sleep
     - sleep_ua
     - 0.10019
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - -3.5
   * - crossing
     - bw_mhz_ch1
     - 538.01
   * - crossing
     - bw_long_mhz_ch1
     - 504.74
   * - crossing
     - vpp_mv_ch1
     - 274.48
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -14.05
   * - crossing
     - bw_mhz_ch2
     - 532.23
   * - crossing
     - bw_long_mhz_ch2
     - 503.07
   * - crossing
     - vpp_mv_ch2
     - 290.96
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 20.09
   * - crossing
     - bw_mhz_ch3
     - 524.42
   * - crossing
     - bw_long_mhz_ch3
     - 491.32, MISS
   * - crossing
     - vpp_mv_ch3
     - 335.18
   * - crossing
     - f_low_ch1_mhz
     - 3221.89
   * - crossing
     - tank_max_v
     - 1.567
   * - crossing
     - tank_min_v
     - 1.085
   * - crossing
     - pwell_forward_v
     - 0.237
   * - crossing
     - nsub_forward_v
     - 0.024
   * - crossing
     - junction_ua
     - 0.004891
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.561
   * - crossing
     - tank_max_top_v
     - 1.655
   * - crossing
     - pwell_forward_top_v
     - 0.321
   * - crossing
     - stress_devices_top
     - 17
   * - crossing
     - stress_worst_top_v
     - 1.651
   * - crossing
     - supply_ring_mv
     - 22.55
   * - crossing
     - droop_mv
     - 32.57

ss_bcs_high_cold: ss with res and cap bcs, held at 1.32 V and 0 C
-----------------------------------------------------------------

ss, 1.32 V, 0 C, res and cap bcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 0.9042
   * - function
     - vpp_min_mv
     - 270.83
   * - sleep
     - sleep_ua
     - 0.0033512
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - 0.77
   * - crossing
     - bw_mhz_ch1
     - 547.52
   * - crossing
     - bw_long_mhz_ch1
     - 510.85
   * - crossing
     - vpp_mv_ch1
     - 229.05
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 17.46
   * - crossing
     - bw_mhz_ch2
     - 536.06
   * - crossing
     - bw_long_mhz_ch2
     - 509.24
   * - crossing
     - vpp_mv_ch2
     - 256.91
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 26.73
   * - crossing
     - bw_mhz_ch3
     - 532.77
   * - crossing
     - bw_long_mhz_ch3
     - 500.48
   * - crossing
     - vpp_mv_ch3
     - 302.32
   * - crossing
     - f_low_ch1_mhz
     - 3221.42
   * - crossing
     - tank_max_v
     - 1.576
   * - crossing
     - tank_min_v
     - 1.057
   * - crossing
     - pwell_forward_v
     - 0.254
   * - crossing
     - nsub_forward_v
     - 0.033
   * - crossing
     - junction_ua
     - 3.981e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.576
   * - crossing
     - tank_max_top_v
     - 1.679
   * - crossing
     - pwell_forward_top_v
     - 0.357
   * - crossing
     - stress_devices_top
     - 29
   * - crossing
     - stress_worst_top_v
     - 1.68
   * - crossing
     - supply_ring_mv
     - 27.58
   * - crossing
     - droop_mv
     - 31.96

ss_bcs_high_hot: ss with res and cap bcs, held at 1.32 V and 70 C
-----------------------------------------------------------------

ss, 1.32 V, 70 C, res and cap bcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 1.0294
   * - function
     - vpp_min_mv
     - 269.01
   * - sleep
     - sleep_ua
     - 0.0087291
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - -3.27
   * - crossing
     - bw_mhz_ch1
     - 565.54
   * - crossing
     - bw_long_mhz_ch1
     - 528.4
   * - crossing
     - vpp_mv_ch1
     - 223.06
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 13.4
   * - crossing
     - bw_mhz_ch2
     - 547.77
   * - crossing
     - bw_long_mhz_ch2
     - 519.88
   * - crossing
     - vpp_mv_ch2
     - 254.14
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 22.97
   * - crossing
     - bw_mhz_ch3
     - 540.68
   * - crossing
     - bw_long_mhz_ch3
     - 507.58
   * - crossing
     - vpp_mv_ch3
     - 303.72
   * - crossing
     - f_low_ch1_mhz
     - 3208.36
   * - crossing
     - tank_max_v
     - 1.576
   * - crossing
     - tank_min_v
     - 1.056
   * - crossing
     - pwell_forward_v
     - 0.252
   * - crossing
     - nsub_forward_v
     - 0.031
   * - crossing
     - junction_ua
     - 3.9e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.574
   * - crossing
     - tank_max_top_v
     - 1.676
   * - crossing
     - pwell_forward_top_v
     - 0.353
   * - crossing
     - stress_devices_top
     - 29
   * - crossing
     - stress_worst_top_v
     - 1.677
   * - crossing
     - supply_ring_mv
     - 27.79
   * - crossing
     - droop_mv
     - 32.38

ff_wcs_high_cold: ff with res and cap wcs, held at 1.32 V and 0 C
-----------------------------------------------------------------

ff, 1.32 V, 0 C, res and cap wcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 0.8914
   * - function
     - vpp_min_mv
     - 262.49
   * - sleep
     - sleep_ua
     - 0.059268
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - -2.53
   * - crossing
     - bw_mhz_ch1
     - 533.42
   * - crossing
     - bw_long_mhz_ch1
     - 500.38
   * - crossing
     - vpp_mv_ch1
     - 275.73
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -13.11
   * - crossing
     - bw_mhz_ch2
     - 529.24
   * - crossing
     - bw_long_mhz_ch2
     - 500.5
   * - crossing
     - vpp_mv_ch2
     - 291.37
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 20.84
   * - crossing
     - bw_mhz_ch3
     - 522.9
   * - crossing
     - bw_long_mhz_ch3
     - 489.87, MISS
   * - crossing
     - vpp_mv_ch3
     - 334.04
   * - crossing
     - f_low_ch1_mhz
     - 3225.16
   * - crossing
     - tank_max_v
     - 1.568
   * - crossing
     - tank_min_v
     - 1.084
   * - crossing
     - pwell_forward_v
     - 0.237
   * - crossing
     - nsub_forward_v
     - 0.027
   * - crossing
     - junction_ua
     - 0.004907
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.562
   * - crossing
     - tank_max_top_v
     - 1.657
   * - crossing
     - pwell_forward_top_v
     - 0.324
   * - crossing
     - stress_devices_top
     - 17
   * - crossing
     - stress_worst_top_v
     - 1.652
   * - crossing
     - supply_ring_mv
     - 22.4
   * - crossing
     - droop_mv
     - 32.32

ff_wcs_high_hot: ff with res and cap wcs, held at 1.32 V and 70 C
-----------------------------------------------------------------

ff, 1.32 V, 70 C, res and cap wcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - function
     - symbol_errors
     - 0
   * - function
     - startup_ns
     - 1.0235
   * - function
     - vpp_min_mv
     - 256.03
   * - sleep
     - sleep_ua
     - 0.32166
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - -6.19
   * - crossing
     - bw_mhz_ch1
     - 547.83
   * - crossing
     - bw_long_mhz_ch1
     - 514.36
   * - crossing
     - vpp_mv_ch1
     - 269.96
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -17.25
   * - crossing
     - bw_mhz_ch2
     - 539.64
   * - crossing
     - bw_long_mhz_ch2
     - 509.15
   * - crossing
     - vpp_mv_ch2
     - 287.88
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 16.22
   * - crossing
     - bw_mhz_ch3
     - 528.19
   * - crossing
     - bw_long_mhz_ch3
     - 494.82, MISS
   * - crossing
     - vpp_mv_ch3
     - 334.7
   * - crossing
     - f_low_ch1_mhz
     - 3214.3
   * - crossing
     - tank_max_v
     - 1.562
   * - crossing
     - tank_min_v
     - 1.088
   * - crossing
     - pwell_forward_v
     - 0.234
   * - crossing
     - nsub_forward_v
     - 0.023
   * - crossing
     - junction_ua
     - 0.004792
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.56
   * - crossing
     - tank_max_top_v
     - 1.648
   * - crossing
     - pwell_forward_top_v
     - 0.315
   * - crossing
     - stress_devices_top
     - 14
   * - crossing
     - stress_worst_top_v
     - 1.648
   * - crossing
     - supply_ring_mv
     - 22.81
   * - crossing
     - droop_mv
     - 33

fast_hot: fast_hot corner of CI
-------------------------------

ff, 1.32 V, 70 C, res and cap bcs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - crossing
     - fine_ch1
     - 6
   * - crossing
     - tail_ch1
     - 1
   * - crossing
     - fc_error_mhz_ch1
     - 13.83
   * - crossing
     - bw_mhz_ch1
     - 556.44
   * - crossing
     - bw_long_mhz_ch1
     - 521.6
   * - crossing
     - vpp_mv_ch1
     - 245.74
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -5.18
   * - crossing
     - bw_mhz_ch2
     - 546.07
   * - crossing
     - bw_long_mhz_ch2
     - 515.64
   * - crossing
     - vpp_mv_ch2
     - 268.4
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -15.69
   * - crossing
     - bw_mhz_ch3
     - 541.91
   * - crossing
     - bw_long_mhz_ch3
     - 507.73
   * - crossing
     - vpp_mv_ch3
     - 254.05
   * - crossing
     - f_low_ch1_mhz
     - 3230.01
   * - crossing
     - tank_max_v
     - 1.573
   * - crossing
     - tank_min_v
     - 1.063
   * - crossing
     - pwell_forward_v
     - 0.246
   * - crossing
     - nsub_forward_v
     - 0.023
   * - crossing
     - junction_ua
     - 0.005233
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.569
   * - crossing
     - tank_max_top_v
     - 1.677
   * - crossing
     - pwell_forward_top_v
     - 0.343
   * - crossing
     - stress_devices_top
     - 33
   * - crossing
     - stress_worst_top_v
     - 1.681
   * - crossing
     - supply_ring_mv
     - 33.25
   * - crossing
     - droop_mv
     - 36.36

Misses
------

- slow_cold_high crossing.bw_long_mhz_ch1 = 496.4
- slow_cold_high crossing.bw_long_mhz_ch2 = 496.75
- slow_cold_high crossing.bw_long_mhz_ch3 = 493.57
- ff_wcs_high crossing.bw_long_mhz_ch3 = 491.32
- ff_wcs_high_cold crossing.bw_long_mhz_ch3 = 489.87
- ff_wcs_high_hot crossing.bw_long_mhz_ch3 = 494.82
