Crossing runs
=============

Made by ``make crossings`` (scripts/crossings.py) at revision 70db791 with ``signoff sim`` on the netlists that the
sign-off configuration names, at the crossings below and, for the device-stress figures, at
fast_hot. Each case runs the function and sleep benches and one trimmed single pulse a channel
(the production trim at 1.2 V and 27 C of that process and those passives, codes held at the
case's supply and temperature), with every terminal of the macro's MOSFETs saved, at the
trimmed codes and at TAIL 3, and the three-period run at the trimmed codes for the supply's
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
     - 0.9592
   * - function
     - vpp_min_mv
     - 241.83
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
     - 19.68
   * - crossing
     - bw_mhz_ch1
     - 570.77
   * - crossing
     - vpp_mv_ch1
     - 288.06
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -1.4
   * - crossing
     - bw_mhz_ch2
     - 559.87
   * - crossing
     - vpp_mv_ch2
     - 270.65
   * - crossing
     - fine_ch3
     - 2
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - -9.8
   * - crossing
     - bw_mhz_ch3
     - 563.8
   * - crossing
     - vpp_mv_ch3
     - 305.9
   * - crossing
     - f_low_ch1_mhz
     - 3228.7
   * - crossing
     - tank_max_v
     - 1.587
   * - crossing
     - tank_min_v
     - 1.08
   * - crossing
     - pwell_forward_v
     - 0.266
   * - crossing
     - nsub_forward_v
     - 0.034
   * - crossing
     - junction_ua
     - 4.4e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.578
   * - crossing
     - tank_max_top_v
     - 1.631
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
     - 16.64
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
     - 1.1722
   * - function
     - vpp_min_mv
     - 248.4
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
     - 12.26
   * - crossing
     - bw_mhz_ch1
     - 634.42
   * - crossing
     - vpp_mv_ch1
     - 207.11
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -13.29
   * - crossing
     - bw_mhz_ch2
     - 611.73
   * - crossing
     - vpp_mv_ch2
     - 233.5
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -28.98
   * - crossing
     - bw_mhz_ch3
     - 610.34
   * - crossing
     - vpp_mv_ch3
     - 226.73
   * - crossing
     - f_low_ch1_mhz
     - 3189.4
   * - crossing
     - tank_max_v
     - 1.302
   * - crossing
     - tank_min_v
     - 0.86
   * - crossing
     - pwell_forward_v
     - 0.214
   * - crossing
     - nsub_forward_v
     - 0.026
   * - crossing
     - junction_ua
     - 0.004152
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.297
   * - crossing
     - tank_max_top_v
     - 1.41
   * - crossing
     - pwell_forward_top_v
     - 0.321
   * - crossing
     - stress_devices_top
     - 0
   * - crossing
     - stress_worst_top_v
     - 1.412
   * - crossing
     - supply_ring_mv
     - 21.84
   * - crossing
     - droop_mv
     - 31.5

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
     - 0.8461
   * - function
     - vpp_min_mv
     - 285.15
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
     - 19.17
   * - crossing
     - bw_mhz_ch1
     - 582.86
   * - crossing
     - vpp_mv_ch1
     - 248.29
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -4.58
   * - crossing
     - bw_mhz_ch2
     - 565.6
   * - crossing
     - vpp_mv_ch2
     - 269.3
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -12.51
   * - crossing
     - bw_mhz_ch3
     - 573.14
   * - crossing
     - vpp_mv_ch3
     - 253.87
   * - crossing
     - f_low_ch1_mhz
     - 3222.1
   * - crossing
     - tank_max_v
     - 1.583
   * - crossing
     - tank_min_v
     - 1.052
   * - crossing
     - pwell_forward_v
     - 0.262
   * - crossing
     - nsub_forward_v
     - 0.027
   * - crossing
     - junction_ua
     - 0.0059
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.578
   * - crossing
     - tank_max_top_v
     - 1.691
   * - crossing
     - pwell_forward_top_v
     - 0.357
   * - crossing
     - stress_devices_top
     - 36
   * - crossing
     - stress_worst_top_v
     - 1.688
   * - crossing
     - supply_ring_mv
     - 25.82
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
     - 1.2861
   * - function
     - vpp_min_mv
     - 228.16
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
     - -0.89
   * - crossing
     - bw_mhz_ch1
     - 635.81
   * - crossing
     - vpp_mv_ch1
     - 180.74
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 1.67
   * - crossing
     - bw_mhz_ch2
     - 607.56
   * - crossing
     - vpp_mv_ch2
     - 215.87
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -2.19
   * - crossing
     - bw_mhz_ch3
     - 614.31
   * - crossing
     - vpp_mv_ch3
     - 214.1
   * - crossing
     - f_low_ch1_mhz
     - 3175.6
   * - crossing
     - tank_max_v
     - 1.28
   * - crossing
     - tank_min_v
     - 0.877
   * - crossing
     - pwell_forward_v
     - 0.199
   * - crossing
     - nsub_forward_v
     - 0.022
   * - crossing
     - junction_ua
     - 2.519e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.281
   * - crossing
     - tank_max_top_v
     - 1.4
   * - crossing
     - pwell_forward_top_v
     - 0.319
   * - crossing
     - stress_devices_top
     - 0
   * - crossing
     - stress_worst_top_v
     - 1.4
   * - crossing
     - supply_ring_mv
     - 15.27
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
     - 0.9143
   * - function
     - vpp_min_mv
     - 268.32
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
     - 1.4
   * - crossing
     - bw_mhz_ch1
     - 593.22
   * - crossing
     - vpp_mv_ch1
     - 222.43
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 11.39
   * - crossing
     - bw_mhz_ch2
     - 573.59
   * - crossing
     - vpp_mv_ch2
     - 252.95
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - 12.68
   * - crossing
     - bw_mhz_ch3
     - 580.29
   * - crossing
     - vpp_mv_ch3
     - 241.33
   * - crossing
     - f_low_ch1_mhz
     - 3199.2
   * - crossing
     - tank_max_v
     - 1.561
   * - crossing
     - tank_min_v
     - 1.082
   * - crossing
     - pwell_forward_v
     - 0.238
   * - crossing
     - nsub_forward_v
     - 0.033
   * - crossing
     - junction_ua
     - 3.484e-05
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.557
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
     - 21.85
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
     - 224.74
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
     - -6.86
   * - crossing
     - bw_mhz_ch1
     - 609.52
   * - crossing
     - vpp_mv_ch1
     - 235.22
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -23.81
   * - crossing
     - bw_mhz_ch2
     - 591.6
   * - crossing
     - vpp_mv_ch2
     - 257.61
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 6.28
   * - crossing
     - bw_mhz_ch3
     - 584.07
   * - crossing
     - vpp_mv_ch3
     - 309.02
   * - crossing
     - f_low_ch1_mhz
     - 3182.8
   * - crossing
     - tank_max_v
     - 1.302
   * - crossing
     - tank_min_v
     - 0.861
   * - crossing
     - pwell_forward_v
     - 0.219
   * - crossing
     - nsub_forward_v
     - 0.027
   * - crossing
     - junction_ua
     - 0.00429
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.302
   * - crossing
     - tank_max_top_v
     - 1.386
   * - crossing
     - pwell_forward_top_v
     - 0.301
   * - crossing
     - stress_devices_top
     - 0
   * - crossing
     - stress_worst_top_v
     - 1.388
   * - crossing
     - supply_ring_mv
     - 15.23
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
     - 0.8962
   * - function
     - vpp_min_mv
     - 257.02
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
     - -3.36
   * - crossing
     - bw_mhz_ch1
     - 579.5
   * - crossing
     - vpp_mv_ch1
     - 268.89
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -17.38
   * - crossing
     - bw_mhz_ch2
     - 560.15
   * - crossing
     - vpp_mv_ch2
     - 287.15
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 21.08
   * - crossing
     - bw_mhz_ch3
     - 561.44
   * - crossing
     - vpp_mv_ch3
     - 333.68
   * - crossing
     - f_low_ch1_mhz
     - 3201.3
   * - crossing
     - tank_max_v
     - 1.569
   * - crossing
     - tank_min_v
     - 1.078
   * - crossing
     - pwell_forward_v
     - 0.247
   * - crossing
     - nsub_forward_v
     - 0.028
   * - crossing
     - junction_ua
     - 0.005265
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
     - 0.331
   * - crossing
     - stress_devices_top
     - 17
   * - crossing
     - stress_worst_top_v
     - 1.651
   * - crossing
     - supply_ring_mv
     - 17.73
   * - crossing
     - droop_mv
     - 32.57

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
     - 15.39
   * - crossing
     - bw_mhz_ch1
     - 599.46
   * - crossing
     - vpp_mv_ch1
     - 241.04
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -8.58
   * - crossing
     - bw_mhz_ch2
     - 576.39
   * - crossing
     - vpp_mv_ch2
     - 264.44
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -15.41
   * - crossing
     - bw_mhz_ch3
     - 580
   * - crossing
     - vpp_mv_ch3
     - 250.91
   * - crossing
     - f_low_ch1_mhz
     - 3210.1
   * - crossing
     - tank_max_v
     - 1.58
   * - crossing
     - tank_min_v
     - 1.058
   * - crossing
     - pwell_forward_v
     - 0.254
   * - crossing
     - nsub_forward_v
     - 0.027
   * - crossing
     - junction_ua
     - 0.005561
   * - crossing
     - stress_devices
     - 0
   * - crossing
     - stress_worst_v
     - 1.569
   * - crossing
     - tank_max_top_v
     - 1.679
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
     - 26.4
   * - crossing
     - droop_mv
     - 36.36

Misses
------

No figure missed its limit.
