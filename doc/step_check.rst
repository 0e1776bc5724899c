Step check
==========

Made by ``make step-check`` (scripts/step_check.py) at typical, 1.2 V and 27 C, on the schematic.
Each channel runs one single pulse (maximum step 2 ps, then 1 ps) and one three-period run
(trapezoidal rule at 10 ps, then 5 ps) at the codes below. The limits are 5 MHz for the centre
frequency and 2% for energy, swing and start-up.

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
     - +0.42
     - -0.02
     - +0.40
     - -0.33
   * - 3993.6 MHz
     - 4, 1
     - +0.55
     - +0.03
     - +0.30
     - -0.45
   * - 4492.8 MHz
     - 4, 1
     - +0.87
     - -0.01
     - +0.54
     - -1.00

Every shift is within its limit.
