Resonator model
===============

``model/kanrise_resonator.va`` is a behavioural model of the oscillator, its switches and the antenna coupling, compiled with OpenVAF (``make model``) and loaded through the ``[spice] osdi`` key of ``signoff/kanrise.toml``. It is written with ``ddt`` alone and holds no events, so it runs in any transient without breakpoints of its own. The model bench (``benches/model.py``) fits it to tx_core at each corner, trims it with the production search and uses it for the spectra of long pulse trains, which would cost too much on transistors.

Equations
---------

With v the differential tank voltage V(tp, tn) and s the enable, a smooth step of V(a)/vdd (3x² − 2x³ on the clipped ratio), the tank current is

.. code-block:: text

   i = d/dt[(C_D + (C_G - C_D) s) v] + v/R_T - s (I_T/2) tanh(g_m v / I_T)
       + (1 - s) v/R_D - C_K dV(a)/dt + i_L,        L di_L/dt = v

The growth-phase capacitance C_G and the negative conductance hold while the enable is high, the decay-phase capacitance C_D and the shunt R_D while it is low, because SW2 and SW1 are both driven by A. A cross-coupled pair steers at most its tail current I_T between the two sides, so the differential current into the tank is limited to I_T/2 and the limited amplitude is (2/π)·I_T·R_T. The kick is a capacitor C_K from the enable. The antenna voltage on ``out`` is the tank voltage through the coupling capacitance C_C into the 100 ohm antenna R_A, with no load on the tank, since that load is already in R_T, C_G and C_D.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - tp, tn
     - tank, differential
   * - a
     - enable, 0 to vdd
   * - out
     - antenna voltage OUTP − OUTN, referred to ground

Parameters
----------

Every parameter is taken at the corner from short transistor runs of tx_core with its pin drivers, coil and antenna.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
   * - l
     - the coil model, 1.5 nH differential
   * - it
     - the supply current of the operating point with A high, less IBIAS, at each TAIL code
   * - gm
     - twice the difference of the tank conductance with the tail off and with the tail on, both small-signal at the resonance, the pair at I_T/2 a side
   * - cg
     - the small-signal tank capacitance with the tail on, less the share that the block pulse shows at large swing
   * - cd
     - the decay of the block pulse with the tail off and SW1 closed, moved with FINE by the small-signal change
   * - rt
     - the small-signal tank conductance with the tail off and SW1 open, at each FINE code
   * - rd
     - the decay rate of the block pulse, less the conductance of rt
   * - ck
     - the tank amplitude in the first nanosecond of the block pulse, matched by a model run
   * - cc
     - the ratio of antenna and tank amplitudes in the decay of the block pulse
   * - edges of a
     - the 50% times and 10 to 90% durations of A in the block pulse, the falling edge moved to the quench and widened until the model's 90 to 10% fall matches the block pulse's

Small-signal runs are an AC analysis of the tank, driven by a differential current source, for each FINE code at the nominal TAIL code and each TAIL code at the nominal FINE code, with the tail on, and for each FINE code with IBIAS removed. The resonance is taken where the admittance turns from inductive to capacitive, and the capacitance follows from the coil's inductance. Between codes the growth-phase figures add the FINE and TAIL dependences (``kanrise.resonator.parameters``), and ``kanrise/tank.py`` holds the resonance and ring-down fits.

The block pulse is one transistor pulse of tx_core driven by the modulator. The kick is fitted over 0.15 to 1.0 ns after A rises, the growth-phase capacitance from the ringing frequency over the time the pulse is above half its peak, and the decay between half and a tenth of the peak after A falls, where t_f is measured. The decay sets in after A falls by the quench delay, about 100 ps at typical and 200 ps at the slow corners, because the pair keeps its current for a while. The model's enable falls at that delay and over a spread fitted from a scan of eleven widths.

Bench
-----

For each channel the bench runs the small-signal cases, then trims a first model built on the design's large-swing shares (``DESIGN`` in the bench), so that the block pulse runs at the codes that the final trim will come close to. The final model is trimmed with ``kanrise.trim.production_trim`` at the corner's own supply and temperature, because its parameters come from that corner. The model has no supply node, so the tank's peak over the supply that its trim holds to the bound is half the model's differential tank peak, scaled by the ratio that the block pulse shows between the higher of its own TP and TN over the supply and the model's half differential peak at the block pulse's codes (1.10 to 1.18 at typical). Half the differential peak alone read 31 to 44 mV under the transistors' tank peak at TAIL 2 and kept that code on every channel, where the transistor trim takes TAIL 1 (``signoff sim signoff/kanrise.toml model --corner typ`` at 171548f). The first model takes a typical ratio of 1.15 from ``DESIGN``. One transistor single pulse at the model's codes is then compared with the model's single pulse, and the model runs a 127-bit PRBS train at 10 MHz. A corner costs six transistor transients (three block pulses and three comparison pulses) and three small-signal runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``model.bw_error_pct``
     - largest magnitude over the channels of the model's -10 dB bandwidth against the transistors', in %
   * - ``model.swing_error_pct``
     - peak-to-peak output, model against transistors, in %, largest magnitude with its sign
   * - ``model.fc_error_mhz``
     - centre frequency, model less transistors, largest magnitude with its sign
   * - ``model.sidelobe_error_db``
     - sidelobe rejection of the single pulses, model less transistors, largest magnitude with its sign
   * - ``model.sidelobe_db``
     - smallest sidelobe rejection over the channels, from the Welch PSD of the model's PRBS train

The PSD records (``psd_ch1.txt`` to ``psd_ch3.txt`` in the bench's run folder) hold frequency, the PSD in V²/Hz and the same in dBm/MHz into the 100 ohm antenna. The PRBS runs let the step grow where the tank is idle (trtol 0.15, 50 ps ceiling), and ``make model-step`` records what halving both moves.

Sidelobe rejection is the main-lobe peak over the highest PSD beyond the first spectral minimum on each side, within 1 to 10.6 GHz (``kanrise.spectrum.sidelobe_rejection``). A minimum counts where the PSD, averaged over five bins, rises again by 3 dB before the band edge, and only within two -10 dB bandwidths of the centre. A side without one is taken from one -10 dB bandwidth off the centre. The bench prints the rule that served on each side.
