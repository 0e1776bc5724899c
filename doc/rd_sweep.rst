Quench resistor against fall time
=================================

Made by ``make rd-sweep`` (scripts/rd_sweep.py) at typical, 1.2 V and 27 C, on the schematic, with
FINE 4 and TAIL 1 on the 3494.4 and 4492.8 MHz channels. Only the length of the two rppd resistors
of SW1 changes (the design uses 1.4 um, about 440 ohm each).

.. list-table::
   :header-rows: 1

   * - rppd length (um)
     - t_f 3494.4 MHz (ns)
     - bandwidth 3494.4 MHz (MHz)
     - lower edge 3494.4 MHz (MHz)
     - t_f 4492.8 MHz (ns)
     - bandwidth 4492.8 MHz (MHz)
   * - 0.7
     - 0.996
     - 633
     - 3135
     - 0.766
     - 570
   * - 1.4
     - 1.068
     - 619
     - 3140
     - 0.837
     - 561
   * - 2.8
     - 1.136
     - 607
     - 3145
     - 0.907
     - 552
   * - 5.6
     - 1.188
     - 598
     - 3149
     - 0.962
     - 545
