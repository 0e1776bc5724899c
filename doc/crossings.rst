Crossing runs
=============

Made by ``make crossings`` (scripts/crossings.py) with ``signoff sim`` on the netlists that the
sign-off configuration names, at the crossings below and, for the device-stress figures, at
fast_hot. Each case runs the function and sleep benches and one trimmed single pulse a channel
(the production trim at 1.2 V and 27 C of that process and those passives, codes held at the
case's supply and temperature). Peak tank voltages and the largest junction forward bias come
from single pulses at the trimmed codes and at TAIL 3. A p+ diffusion in an n-well at VDD (SW1
and the bank's pull-ups) is forward-biased by its voltage above VDD, an n+ diffusion in the
substrate by its voltage below 0 V. Figures outside a limit are marked MISS.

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
     - 0.8228
   * - function
     - vpp_min_mv
     - 281.97
   * - sleep
     - sleep_ua
     - 0.0033434
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - 11.95
   * - crossing
     - bw_mhz_ch1
     - 567.57
   * - crossing
     - vpp_mv_ch1
     - 285.19
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -1.48
   * - crossing
     - bw_mhz_ch2
     - 548.36
   * - crossing
     - vpp_mv_ch2
     - 313.7
   * - crossing
     - fine_ch3
     - 2
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 2.03
   * - crossing
     - bw_mhz_ch3
     - 545.2
   * - crossing
     - vpp_mv_ch3
     - 419.62
   * - crossing
     - f_low_ch1_mhz
     - 3222.6
   * - crossing
     - tank_max_v
     - 1.627
   * - crossing
     - tank_min_v
     - 1.032
   * - crossing
     - pwell_forward_v
     - 0.299
   * - crossing
     - nsub_forward_v
     - 0.021
   * - crossing
     - tank_max_top_v
     - 1.783
   * - crossing
     - pwell_forward_top_v
     - 0.449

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
     - 1.0406
   * - function
     - vpp_min_mv
     - 292.85
   * - sleep
     - sleep_ua
     - 0.24731
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - -9.5
   * - crossing
     - bw_mhz_ch1
     - 619.16
   * - crossing
     - vpp_mv_ch1
     - 234.35
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -1.51
   * - crossing
     - bw_mhz_ch2
     - 593.08
   * - crossing
     - vpp_mv_ch2
     - 277.85
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -1.81
   * - crossing
     - bw_mhz_ch3
     - 592.15
   * - crossing
     - vpp_mv_ch3
     - 285.38
   * - crossing
     - f_low_ch1_mhz
     - 3175.3
   * - crossing
     - tank_max_v
     - 1.347
   * - crossing
     - tank_min_v
     - 0.83
   * - crossing
     - pwell_forward_v
     - 0.257
   * - crossing
     - nsub_forward_v
     - 0.022
   * - crossing
     - tank_max_top_v
     - 1.548
   * - crossing
     - pwell_forward_top_v
     - 0.427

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
     - 0.7182
   * - function
     - vpp_min_mv
     - 331.29
   * - sleep
     - sleep_ua
     - 0.059701
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - -7.86
   * - crossing
     - bw_mhz_ch1
     - 569.94
   * - crossing
     - vpp_mv_ch1
     - 276.68
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 6.32
   * - crossing
     - bw_mhz_ch2
     - 551.92
   * - crossing
     - vpp_mv_ch2
     - 314.36
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - 14.8
   * - crossing
     - bw_mhz_ch3
     - 558.78
   * - crossing
     - vpp_mv_ch3
     - 312.44
   * - crossing
     - f_low_ch1_mhz
     - 3201.6
   * - crossing
     - tank_max_v
     - 1.618
   * - crossing
     - tank_min_v
     - 1.033
   * - crossing
     - pwell_forward_v
     - 0.295
   * - crossing
     - nsub_forward_v
     - 0.026
   * - crossing
     - tank_max_top_v
     - 1.832
   * - crossing
     - pwell_forward_top_v
     - 0.461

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
     - 1.1491
   * - function
     - vpp_min_mv
     - 271.58
   * - sleep
     - sleep_ua
     - 0.0014659
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - 10.82
   * - crossing
     - bw_mhz_ch1
     - 611.7
   * - crossing
     - vpp_mv_ch1
     - 213.31
   * - crossing
     - fine_ch2
     - 7
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -14.5
   * - crossing
     - bw_mhz_ch2
     - 587.88
   * - crossing
     - vpp_mv_ch2
     - 249.96
   * - crossing
     - fine_ch3
     - 6
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -17.95
   * - crossing
     - bw_mhz_ch3
     - 591.43
   * - crossing
     - vpp_mv_ch3
     - 259.45
   * - crossing
     - f_low_ch1_mhz
     - 3199.4
   * - crossing
     - tank_max_v
     - 1.318
   * - crossing
     - tank_min_v
     - 0.85
   * - crossing
     - pwell_forward_v
     - 0.238
   * - crossing
     - nsub_forward_v
     - 0.02
   * - crossing
     - tank_max_top_v
     - 1.544
   * - crossing
     - pwell_forward_top_v
     - 0.454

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
     - 0.7886
   * - function
     - vpp_min_mv
     - 313.53
   * - sleep
     - sleep_ua
     - 0.0042176
   * - crossing
     - fine_ch1
     - 7
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - 11.95
   * - crossing
     - bw_mhz_ch1
     - 579.81
   * - crossing
     - vpp_mv_ch1
     - 255.36
   * - crossing
     - fine_ch2
     - 7
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -4.9
   * - crossing
     - bw_mhz_ch2
     - 560.82
   * - crossing
     - vpp_mv_ch2
     - 289.7
   * - crossing
     - fine_ch3
     - 6
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - -2
   * - crossing
     - bw_mhz_ch3
     - 564.33
   * - crossing
     - vpp_mv_ch3
     - 291.05
   * - crossing
     - f_low_ch1_mhz
     - 3216.4
   * - crossing
     - tank_max_v
     - 1.599
   * - crossing
     - tank_min_v
     - 1.054
   * - crossing
     - pwell_forward_v
     - 0.273
   * - crossing
     - nsub_forward_v
     - 0.02
   * - crossing
     - tank_max_top_v
     - 1.826
   * - crossing
     - pwell_forward_top_v
     - 0.488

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
     - 1.0925
   * - function
     - vpp_min_mv
     - 267.59
   * - sleep
     - sleep_ua
     - 0.057022
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - -8.1
   * - crossing
     - bw_mhz_ch1
     - 596.99
   * - crossing
     - vpp_mv_ch1
     - 270.92
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -26.19
   * - crossing
     - bw_mhz_ch2
     - 577.95
   * - crossing
     - vpp_mv_ch2
     - 301.89
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 6.1
   * - crossing
     - bw_mhz_ch3
     - 560.13
   * - crossing
     - vpp_mv_ch3
     - 420.36
   * - crossing
     - f_low_ch1_mhz
     - 3187.8
   * - crossing
     - tank_max_v
     - 1.381
   * - crossing
     - tank_min_v
     - 0.797
   * - crossing
     - pwell_forward_v
     - 0.294
   * - crossing
     - nsub_forward_v
     - 0.022
   * - crossing
     - tank_max_top_v
     - 1.516
   * - crossing
     - pwell_forward_top_v
     - 0.407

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
     - 0.762
   * - function
     - vpp_min_mv
     - 301.2
   * - sleep
     - sleep_ua
     - 0.10217
   * - crossing
     - fine_ch1
     - 0
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - -7.65
   * - crossing
     - bw_mhz_ch1
     - 567.52
   * - crossing
     - vpp_mv_ch1
     - 306.1
   * - crossing
     - fine_ch2
     - 1
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - -20.78
   * - crossing
     - bw_mhz_ch2
     - 549.02
   * - crossing
     - vpp_mv_ch2
     - 333.44
   * - crossing
     - fine_ch3
     - 1
   * - crossing
     - tail_ch3
     - 1
   * - crossing
     - fc_error_mhz_ch3
     - 16.29
   * - crossing
     - bw_mhz_ch3
     - 541.35
   * - crossing
     - vpp_mv_ch3
     - 451.13
   * - crossing
     - f_low_ch1_mhz
     - 3203
   * - crossing
     - tank_max_v
     - 1.641
   * - crossing
     - tank_min_v
     - 1.016
   * - crossing
     - pwell_forward_v
     - 0.312, MISS
   * - crossing
     - nsub_forward_v
     - 0.027
   * - crossing
     - tank_max_top_v
     - 1.79
   * - crossing
     - pwell_forward_top_v
     - 0.424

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
     - 7
   * - crossing
     - tail_ch1
     - 2
   * - crossing
     - fc_error_mhz_ch1
     - -11.51
   * - crossing
     - bw_mhz_ch1
     - 585.92
   * - crossing
     - vpp_mv_ch1
     - 269.88
   * - crossing
     - fine_ch2
     - 6
   * - crossing
     - tail_ch2
     - 1
   * - crossing
     - fc_error_mhz_ch2
     - 0.7
   * - crossing
     - bw_mhz_ch2
     - 562.54
   * - crossing
     - vpp_mv_ch2
     - 309.45
   * - crossing
     - fine_ch3
     - 5
   * - crossing
     - tail_ch3
     - 0
   * - crossing
     - fc_error_mhz_ch3
     - 9.8
   * - crossing
     - bw_mhz_ch3
     - 567.07
   * - crossing
     - vpp_mv_ch3
     - 310.64
   * - crossing
     - f_low_ch1_mhz
     - 3189.9
   * - crossing
     - tank_max_v
     - 1.612
   * - crossing
     - tank_min_v
     - 1.04
   * - crossing
     - pwell_forward_v
     - 0.286
   * - crossing
     - nsub_forward_v
     - 0.023
   * - crossing
     - tank_max_top_v
     - 1.823
   * - crossing
     - pwell_forward_top_v
     - 0.442

Misses
------

- ff_wcs_high crossing.pwell_forward_v = 0.312
