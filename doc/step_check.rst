Step check
==========

Made by ``make step-check`` (scripts/step_check.py) with ``signoff sim`` at the typical corner,
1.2 V and 27 C, on the netlists that the sign-off configuration names. Each channel runs one
single pulse (maximum step 2 ps, then 1 ps) and one three-period run (truncation error control
with trtol 1 and a 50 ps ceiling, then trtol 0.5 and 25 ps) at its nominal codes. The function
and wake benches run once as committed and once with trtol and the ceiling halved. The limits
are 5 MHz for the centre frequency and 2% for energy, swing and start-up.

.. list-table::
   :header-rows: 1

   * - Channel
     - FINE, TAIL
     - Centre shift (MHz)
     - Energy shift (%)
     - Swing shift (%)
     - Start-up shift (%)
   * - 3494.4 MHz
     - 3, 2
     - +0.40
     - -0.02
     - +0.36
     - -0.37
   * - 3993.6 MHz
     - 3, 1
     - +0.60
     - +0.00
     - -0.20
     - -0.35
   * - 4492.8 MHz
     - 3, 1
     - +0.90
     - -0.01
     - -0.23
     - -0.39

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Committed step
     - Halved
     - Shift
   * - function
     - startup_ns
     - 0.9336
     - 0.9301
     - -0.37 %
   * - function
     - vpp_min_mv
     - 290.6
     - 289.5
     - -0.37 %
   * - wake
     - swing_change_pct
     - 0.131
     - 0.402
     - +0.271
   * - wake
     - fc_change_mhz
     - 0.326
     - 0.255
     - -0.071

The wake bench's figures are differences between two pulses of one run, so their shift is
given as a difference and has no limit of its own.

Every shift is within its limit.
