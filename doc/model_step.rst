Model step check
================

``make model-step`` reruns the model bench's own decks from ``build/signoff/kanrise/spec/model/typ``: each channel's single pulse at the trimmed codes with its 2 ps step and at 1 ps, and the 127-bit PRBS train at trtol 0.15 with a 50 ps ceiling and at half of both. The columns give the halved run less the bench's. The limits are 5 MHz for frequency, 2% for bandwidth and swing, and 0.5 dB for the PSD figures.

.. list-table::
   :header-rows: 1

   * - Channel
     - Codes
     - Pulse fc (MHz)
     - Pulse bw (%)
     - Pulse vpp (%)
     - PRBS sidelobes (dB)
     - PRBS peak PSD (dB)
     - PRBS fc (MHz)
   * - 1
     - FINE 3, TAIL 2
     - +0.40
     - -0.01
     - -0.07
     - -0.01
     - +0.01
     - +2.61
   * - 2
     - FINE 3, TAIL 2
     - +0.60
     - -0.01
     - -0.10
     - +0.01
     - +0.01
     - +2.95
   * - 3
     - FINE 3, TAIL 1
     - +0.86
     - -0.01
     - -0.12
     - -0.00
     - +0.01
     - +3.46

Every shift is within its limit.
