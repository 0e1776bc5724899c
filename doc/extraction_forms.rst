Extraction forms
================

Made by ``make extraction-forms`` (scripts/extraction_forms.py) at revision 70c8285,
in ``signoff sim`` runs at the typical corner (tt, 1.2 V, 27 C) under ``build/extraction_forms``.
Each channel runs one single pulse at its typical trimmed codes with the pulse bench's deck
and 2 ps step, on the netlists that the sign-off configuration names, with tx_core's
subcircuit swapped for each form. The energy is the supply energy at the ideal VDD source
over the whole single-pulse run, 0 to 7.85 ns (PCLK rises at 0.45 ns and stays high for 2.9 ns),
and includes the bias source and the fixture's supply network. It is not the energy per
period of the pulse bench.

The three forms differ only in tx_core's MOSFET instances. The third is made from the merged
netlist by setting every ng to 1, as the kit's KLayout LVS netlist writes a device (W summed,
no ng), and keeps the same parasitic capacitors and junction areas. The KLayout LVS netlist
itself was not simulated. The MOSFET count is that of tx_core, and the ngspice CPU time is the
mean over the three single pulses of a form.

.. list-table::
   :header-rows: 1

   * - Form
     - tx_core netlist
     - MOSFETs
     - ngspice CPU (s)
   * - merged with ng the finger count (in use)
     - ``build/extracted/tx_core_merged.spice``
     - 83
     - 10
   * - finger by finger, as Magic extracts it
     - ``build/extracted/tx_core.spice``
     - 1040
     - 64
   * - merged with W summed and ng left at 1
     - ``build/extraction_forms/tx_core_ng1.spice``
     - 83
     - 10

.. list-table::
   :header-rows: 1

   * - Channel
     - FINE, TAIL
     - Form
     - Centre (MHz)
     - -10 dB bandwidth (MHz)
     - Peak-to-peak (mV)
     - Energy (pJ)
   * - 3494.4 MHz
     - 3, 1
     - merged with ng the finger count (in use)
     - 3497.7
     - 603.7
     - 230
     - 12.50
   * - 3494.4 MHz
     - 3, 1
     - finger by finger, as Magic extracts it
     - 3334.8
     - 619.1
     - 205
     - 12.69
   * - 3494.4 MHz
     - 3, 1
     - merged with W summed and ng left at 1
     - 3314.0
     - 535.1
     - 427
     - 22.46
   * - 3993.6 MHz
     - 3, 1
     - merged with ng the finger count (in use)
     - 3996.4
     - 581.1
     - 257
     - 9.72
   * - 3993.6 MHz
     - 3, 1
     - finger by finger, as Magic extracts it
     - 3741.1
     - 608.8
     - 223
     - 9.85
   * - 3993.6 MHz
     - 3, 1
     - merged with W summed and ng left at 1
     - 3723.7
     - 535.6
     - 448
     - 17.65
   * - 4492.8 MHz
     - 3, 1
     - merged with ng the finger count (in use)
     - 4500.2
     - 579.3
     - 304
     - 8.34
   * - 4492.8 MHz
     - 3, 1
     - finger by finger, as Magic extracts it
     - 4127.5
     - 597.2
     - 258
     - 8.44
   * - 4492.8 MHz
     - 3, 1
     - merged with W summed and ng left at 1
     - 4094.6
     - 532.1
     - 499
     - 15.52

Form in use
-----------

The kit's MOS subcircuit takes ng and the junction areas and perimeters as the extractor gives
them, and its model scales the outer fringe capacitance per micron of finger width as 2e-16/ng.
A device drawn with N fingers and simulated with ng = N therefore carries the outer fringe of
one finger, while N single fingers carry it N times. With ng left at 1 the merged device is
one wide finger, so the mirror's 0.5 um leg fingers lose their narrow-width behaviour and the
tail current rises. The merge with ng the finger count is the form that the kit's model is
written for, and it is the form simulated by every bench.

Model-form uncertainty
----------------------

Against the form in use, the finger-by-finger netlist moves the centre frequency by
-162.9, -255.3 and -372.7 MHz (-4.7, -6.4 and -8.3%) on the three channels. That difference
is the model-form uncertainty of the centre frequency, up to 8.3% on one drawn layout.
With ng left at 1 the frequency moves by -183.7, -272.7 and -405.6 MHz (-5.3, -6.8 and -9.0%), and
the swing grows 1.64 to 1.85 times and the energy 1.80 to 1.86 times with the
tail current, so that form simulates a different bias as well as different capacitances.
