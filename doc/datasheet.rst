Kanrise IR-UWB transmitter
==========================

Kanrise is an on-off-keyed impulse-radio UWB transmitter macro in IHP SG13G2 low-voltage MOS at 1.2 V, for a body-worn sensor patch. It serves the three IEEE 802.15.4a low-band channels, centred at 3494.4, 3993.6 and 4492.8 MHz, and emits one pulse of 540 to 585 MHz of -10 dB bandwidth at the four CI corners for each data bit that is 1, at a 10 MHz pulse clock. It takes 14.6 pJ per pulse at typical on the lowest channel, and its sleep current is 0.32 uA at the fast corner with BAND 01, FINE 4 and TAIL 1, the codes of the sleep bench. The sleep current depends on the codes, since they set which gates and switches leak.

The pulse generator is a two-switch quenched LC oscillator. SW2 switches the tail current of an NMOS cross-coupled pair with the pulse clock, so the core draws no static current, and SW1 shorts the tank through R_D when the pulse ends. The oscillation grows from a kick for the pulse clock's high time and is stopped near its current limit, which gives a near-triangular envelope. A 3-bit fine code for each channel trims the centre frequency, and a 2-bit tail code sets the rise of the envelope against its fall. The tail current follows the channel through two mirror legs that the coarse bits switch, so each channel's four tail codes cover its own process range, and the trim keeps the tank's peak within the kit's device limits at the highest supply. The macro carries 24 pF of its own decoupling.

.. code-block:: text

                    +---------+  A, B: enable       +-------------------------------------+
     DATA --------->| ook_mod |-------------------->| tx_core                             |
     PCLK --------->|         |  K, KB: kick ------>|   tail_mirror  legs, SW2 on A, CB   |
                    +---------+                     |   osc_core     pair, SW1 and R_D,   |---> OUTP
     BAND[1:0] ---->+----------+  CB[1:0] FE[8:0]   |                kick, Cc             |---> OUTN
     FINE[2:0] ---->| trim_dec |------------------->|   cap_bank     coarse, 3 x 3 fine   |   100 ohm
     TAIL[1:0] ---->|          |  TE[1:0]           +-------------------------------------+   antenna
                    +----------+                       ^ IBIAS            TP |  | TN
                                                                        coil, centre tap to VDD

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Form
     - Function
   * - ook_mod
     - xschem
     - NAND of DATA and PCLK, the enable A and its complement B, and the kick drives K and KB
   * - trim_dec
     - SystemVerilog, routed with the kit's cells
     - decodes BAND into the coarse enables and passes FINE to the selected channel's fine bank (``doc/decoder.rst``)
   * - tail_mirror
     - xschem, drawn
     - NMOS mirror from IBIAS, a 200-unit base leg and TAIL legs of 40 and 80 units switched by SW2 on A, and channel legs of 40 and 80 units on CB0 and CB1, each behind its A switch and a static CB switch
   * - osc_core
     - xschem, drawn
     - cross-coupled pair (2 x 256 um), PMOS SW1 with its rppd resistors, 18 fF kick capacitors, 0.25 pF coupling to the antenna
   * - cap_bank
     - xschem, drawn
     - two coarse steps and a 3-bit binary fine bank for each channel, cap_cmim with NMOS switches
   * - coil
     - SPICE model, off the macro
     - centre-tapped, 1.5 nH differential, Q of 10 at 4 GHz, 20 fF a side

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - DATA
     - in
     - OOK bit, stable from 1 ns before PCLK rises until PCLK falls
   * - PCLK
     - in
     - 10 MHz pulse clock, high time 3.1 ns ± 0.2 ns at the pin, edges 100 ps
   * - IBIAS
     - in
     - 10 uA sunk from a source on VDD, removed in sleep
   * - BAND[1:0]
     - in, static
     - 00 3494.4 MHz, 01 3993.6 MHz, 10 4492.8 MHz, 11 decoded as 01
   * - FINE[2:0]
     - in, static
     - fine code of the selected channel, a higher code lowers the frequency
   * - TAIL[1:0]
     - in, static
     - tail current: 200, 240, 280 and 320 times IBIAS on 4492.8 MHz, 40 more on 3993.6 MHz and 120 more on 3494.4 MHz
   * - TP, TN
     - analog
     - tank, to the ends of the external coil, whose centre tap is on VDD
   * - OUTP, OUTN
     - out
     - 100 ohm differential antenna, coupled through 0.25 pF a side

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Pulse clock
     - 10 MHz, high time 3.1 ns ± 0.2 ns, edges 100 ps
   * - Bias
     - 10 uA, applied at least 1 us before the first pulse
   * - Load
     - 100 ohm differential, 10 kohm from each side to ground
   * - Static pins
     - changed only while PCLK is low

A pulse is emitted for each PCLK high time in which DATA is high. With DATA low the oscillator stays off, and the antenna sees more than 97 dB less energy than in an on period. The macro has no sleep pin: sleep is IBIAS removed with DATA and PCLK low, and the first pulse 1 us after IBIAS returns matches the third within 1.5% in swing and 0.4 MHz in centre frequency at every corner.

Production trim
---------------

Each die is trimmed once at 1.2 V and 27 C, channel by channel, from single-pulse transients. The search (``kanrise.trim.production_trim``) keeps the TAIL codes whose output reaches 200 mV peak-to-peak and whose tank peaks at most 0.25 V over the supply, takes the one whose t_r is nearest t_f, and picks the FINE code nearest the channel. The tank bound keeps the same codes about 30 mV under the kit's 1.6 V at 1.32 V and 70 C on the fast corner (Device voltages). It predicts the codes from the pulses it has, since the frequency falls as (C_0 + n·C_LSB)^(-1/2), and confirms them, so it usually needs four to six pulses a channel, and the bench stops a search that takes more than eight. The host stores the three pairs of codes, 15 bits in all, and sets BAND, FINE and TAIL for the channel it uses. The codes are held over supply and temperature.

The trim at each process corner of the CI run of d292ac6, at the 3.1 ns PCLK high time, picked these FINE codes (TAIL in brackets), with the residual at the trim conditions:

.. list-table::
   :header-rows: 1

   * - Process
     - 3494.4 MHz
     - 3993.6 MHz
     - 4492.8 MHz
   * - tt
     - 3 (1), +1.2 MHz
     - 3 (1), +7.5 MHz
     - 3 (1), +6.1 MHz
   * - ss, res and cap wcs
     - 0 (2), +13.5 MHz
     - 1 (2), +6.8 MHz
     - 2 (1), -20.2 MHz
   * - ff, res and cap bcs
     - 6 (1), +15.1 MHz
     - 6 (1), -5.7 MHz
     - 5 (0), -19.5 MHz

The lowest channel uses nearly its whole fine span over the process corners, so a die beyond them is trimmed to an end code and its residual grows. In the run of b58a0ac the tank bound decided the TAIL code on seven of the nine pairs of channel and process: there the next code up would peak more than 0.25 V over the supply, so the rise ran 1.1 to 1.3 times the fall rather than equal to it.

Results
-------

Every figure comes from one ``.ci/run`` on a clean clone, the run named in the README, in ngspice 45 with the kit's models. The transistor rows (source "extracted") simulate tx_core as the merged extraction of its layout, capacitance only, with ook_mod as its schematic and trim_dec as its routed netlist. The model rows come from the resonator model of ``doc/model.rst``, fitted at the same corner. Typical is tt, 1.2 V and 27 C. The corners are slow_cold and slow_hot (ss, 1.08 V, 0 and 70 C, passives wcs) and fast_hot (ff, 1.32 V, 70 C, passives bcs), and the samples are 8 fixed mismatch seeds at typical. Rows from ``signoff/kanrise.limits.toml`` are the specification's, and the others are the project's.

.. include:: results.rst

Every row is met except the project row ``hrp_mask``, at -0.57 dB at typical and -2.11 dB at slow_hot on the worst channel (Transmit spectrum), and the project rows ``bw_long_high_ch1`` to ``_ch3``, the bandwidth at the longest PCLK high time at 1.32 V and 0 C, at 496.4, 496.75 and 493.57 MHz with slow transistors (497.98 MHz on 4492.8 MHz with typical ones). The stretch row ``sidelobe_stretch`` is met at typical, at 20.54 dB. The plots below are from the run of 0d095d9, and the tables that predate the 3.1 ns PCLK high time say so.

.. image:: pulses_typ.png

The three trimmed pulses and their energy spectra at typical (``scripts/plot_pulses.py``, from the pulse bench's typical folder).

.. image:: prbs_psd.png

The Welch PSD of 127-bit PRBS trains at 10 MHz on the model, at the model's trimmed codes at each corner, into the 100 ohm antenna, with the FCC indoor UWB mask (``scripts/plot_psd.py``). The estimate has 10 MHz bins, one pulse-clock period a segment, so each comb line of the pulse clock is spread over its bin, and a 1 MHz resolution bandwidth would read an OOK train with equal ones and zeros up to about 7 dB higher. The highest point, -53.9 dBm/MHz on 4492.8 MHz at slow_hot, is 12.6 dB under the mask, so about 5 dB remain after that correction, in line with the transistor pulses' exact comb-line figure of 5.93 dB at typical (Transmit spectrum). The figures assume a 0 dBi antenna.

.. image:: corners.png

Figures against corner (``scripts/plot_corners.py``, from the run's ``values.csv``).

Energy budget
-------------

The energy per pulse counts the supply and the bias source over a whole 100 ns period with DATA high. At typical the trim picks TAIL 1 on every channel, and the pulse bench gives the figures below. The tail current below is the mirror's nominal one, its units times IBIAS, which puts about 12.5, 9.7 and 8.4 pJ into a 2.9 ns high time (this paragraph and its table predate the 3.1 ns high time, which takes the lowest channel from 13.80 to 14.62 pJ at typical), and the bias branch takes 1.2 pJ of each period. The run has no separate supplies, so that split is an estimate and was not measured.

.. list-table::
   :header-rows: 1

   * - Channel
     - Mirror units at TAIL 1
     - Nominal tail current
     - Energy per pulse
   * - 3494.4 MHz
     - 360
     - 3.6 mA
     - 13.80 pJ
   * - 3993.6 MHz
     - 280
     - 2.8 mA
     - 11.03 pJ
   * - 4492.8 MHz
     - 240
     - 2.4 mA
     - 9.68 pJ

Layout
------

.. image:: tx_core_layout.png

tx_core, 92 um by 557.1 um with its decoupling, is drawn in Magic Tcl with the kit's device generators and explicit wires (``layout/``). The floorplan is symmetric about the TP/TN axis, with the pair in common centroid at the centre of the core, SW1 on the axis and the bank in two mirrored halves. ``signoff/tx_core.toml`` finds no DRC error and an LVS match, and the core starts within 1.64 ns at its slowest corner on its own.

Supply decoupling
-----------------

tx_core carries 24.06 pF between VDD and VSS in ten cap_cmim units of 40 um by 40 um (the kit's MIM dielectric, 1.5 fF/um2 and 40 aF/um of perimeter at typical), 16,000 um2 of MIM in a block of 92 um by 216.1 um below the mirror, which makes tx_core 92 um by 557.1 um. The top plates form one TopMetal1 plane on VDD and the bottom plates one Metal5 plane on VSS, and a VSS bus of Metal2 to Metal5 runs along the block's top edge, where the legs' VSS straps land. Each supply has a pin at both side edges of the block. The decoupling sits at the far end of the macro from the coil ports, and none of its plates runs under or beside TP and TN.

A MOS capacitor would need about an eighth of the area, but in operating-point and AC runs of a 10 um by 10 um device the kit's sg13_lv_nmos model draws 3.4 nA of gate current for each um2 of gate at ff, 1.32 V and 70 C and has about 12.7 fF/um2 at typical, so 24 pF of it would add about 6 uA to the sleep current. The sleep bench gives 0.322 uA at fast_hot in the CI run, with the decoupling in place.

The droop is the largest fall of the macro's own supply, v(xfix.vddm) - v(xfix.vssm), below the source's voltage during an on period, and the ring its largest rise above it after a pulse, both from the three-period runs of the pulse bench at the trimmed codes, through the fixture's 1 nH and 0.5 ohm a rail. The project row ``droop`` holds it to 50 mV at typical. Before the decoupling was drawn the same bench gave 94.7, 79.9 and 76.4 mV of droop at typical (``signoff sim`` at 18f9959).

.. list-table:: Droop and ring in the CI run of d292ac6
   :header-rows: 1

   * - Channel
     - Droop, typical
     - Ring, typical
     - Droop, fast_hot
     - Ring, fast_hot
   * - 3494.4 MHz
     - 30.2 mV
     - 22.7 mV
     - 36.4 mV
     - 33.2 mV
   * - 3993.6 MHz
     - 24.2 mV
     - 20.7 mV
     - 29.6 mV
     - 30.0 mV
   * - 4492.8 MHz
     - 21.3 mV
     - 21.0 mV
     - 23.8 mV
     - 26.2 mV

.. image:: supply_typ.png

The supply current of one pulse at the ideal source and the macro's own VDD to VSS behind the network, from the three-period runs of the pulse bench at typical in the CI run of 0d095d9 (``scripts/plot_supply.py``). The current at the source peaks at 4 to 6 mA after the tail turns on, and the 2 nH of the loop and the 24 pF of decoupling ring at about 0.7 GHz for some 8 ns after each step.

Tank rails and straps
---------------------

The extraction is capacitance only, so the series resistance of the wiring that carries tank current is bounded from the drawing instead. Each rail and strap below stays under 0.2 ohm from its drawn length and width and the kit's typical sheet resistance: 11 mohm/sq for TopMetal2, 18 for TopMetal1, 88 for Metal2 to Metal5 and 110 for Metal1, from the CONDUCTOR entries of the kit's interconnect technology file, which its Magic extraction rules repeat. Layers that run together with via stitching count as one sheet (44 mohm/sq for two of Metal2 to Metal5, 29.3 for three, 22 for four, 23.2 for Metal1 to Metal4). The via arrays in series are listed apart, at the same file's resistance per cut: 1.1 ohm for TopVia2, 2.2 ohm for TopVia1 and 9 ohm for Via1 to Via4.

TP and TN run from the coil ports at the top edge to the core on TopMetal2 rails 29.9 um wide, under the 30 um that TopMetal2 may have without slits, stitched by TopVia2 to the bank's TopMetal1 rails. In the core each of the pair's four drain buses carries an apron of Metal3 to Metal5 over the drain half of its row, with Via2 on every drain finger, and a TopMetal1 piece over it. TP joins its two pieces (top left and bottom right) by a TopMetal1 jog on the axis and TN its two by a TopMetal2 bridge over that jog. The arithmetic runs from the coil port to the piece of each drain bus.

.. list-table::
   :header-rows: 1

   * - Rail
     - Segment
     - Layer
     - Length (um)
     - Width (um)
     - Squares
     - Sheet (mohm/sq)
     - Resistance (mohm)
   * - TP, TN
     - coil port to the core's top edge
     - TopMetal2
     - 240.4
     - 29.9
     - 240.4 / 29.9 = 8.04
     - 11
     - 88.4
   * - TP, TN
     - core's top edge to the centre of the TopVia2 landing
     - TopMetal2
     - 18.75
     - 32.4
     - 18.75 / 32.4 = 0.58
     - 11
     - 6.4
   * - TP to the bottom right bus
     - jog on the axis
     - TopMetal1
     - 1.64
     - 1.64
     - 1.00
     - 18
     - 18.0
   * - TN to the bottom left bus
     - bridge across the axis
     - TopMetal2
     - 4.92
     - 4.0
     - 4.92 / 4.0 = 1.23
     - 11
     - 13.5

TP and TN come to 94.8 mohm at the top row's buses, and to 112.8 mohm (TP) and 108.3 mohm (TN) at the bottom row's. The bank's TopMetal1 rails, 4 um wide and in parallel with the TopMetal2 over 214.9 um, are left out of the sum.

.. list-table:: Via arrays from the rails to each drain bus
   :header-rows: 1

   * - Via
     - Cuts
     - Resistance (mohm)
   * - TopVia2, rail to the TopMetal1 piece and wire
     - 62 (TN's bridge to its bottom left piece: 51)
     - 1.1 / 62 = 17.7 (21.6)
   * - TopVia1, piece to apron
     - 156
     - 2.2 / 156 = 14.1
   * - Via4
     - 544
     - 9 / 544 = 16.5
   * - Via3
     - 544
     - 9 / 544 = 16.5
   * - Via2, apron to the drain bus and fingers
     - 432
     - 9 / 432 = 20.8

The vias add 85.6 mohm (89.5 mohm to TN's bottom left bus), so the worst rail with its vias is 198.4 mohm, TP to the bottom right bus.

The tail strap runs from the riser on the axis above the mirror's SW2 tail bus through the Via2 array that joins it to the core (the array that the planted tail fault removes) and across the channel between the pair's left and right halves, widened to 6 um for it, to both source buses. The base leg's switch sits under the riser, and each other leg reaches the riser through its own stretch of the tail bus or, for the channel legs, through its CB switch and the Metal3 and Metal4 band above it. The far end is the top row's source bus. Metal4 on the riser breaks for 1.1 um where the CB0 line crosses the axis.

.. list-table::
   :header-rows: 1

   * - Segment
     - Layers
     - Length (um)
     - Width (um)
     - Squares
     - Sheet (mohm/sq)
     - Resistance (mohm)
   * - riser to the mirror's top edge
     - Metal2 to Metal4
     - 4.95
     - 8.0
     - 0.62
     - 29.3
     - 18.1
   * - riser where the CB0 line crosses
     - Metal2, Metal3
     - 1.1
     - 8.0
     - 0.14
     - 44
     - 6.1
   * - gap to the core
     - Metal2, Metal3
     - 3.5
     - 8.0
     - 0.44
     - 44
     - 19.3
   * - gap to the core, last 0.5 um
     - Metal2
     - 0.5
     - 8.0
     - 0.06
     - 88
     - 5.5
   * - core's bottom edge to the bottom source bus
     - Metal2, Metal3
     - 1.75
     - 8.0
     - 0.22
     - 44
     - 9.6
   * - channel, bottom to top source bus
     - Metal1 to Metal4
     - 10.6
     - 5.0
     - 2.12
     - 23.2
     - 49.2

That is 107.8 mohm to the top row's sources and 58.6 mohm to the bottom row's. The joining Via2 array (304 cuts) adds 29.6 mohm, 137.4 mohm in all to the top row.

The legs return their current through the mirror's Metal1 straps, which carry Metal2 to Metal4 straps 20.8 um wide (Via1 stitched, 224 cuts a side), down to the decoupling's VSS bus and along it to the VSS pin at each side edge. The twelve tap rows feed each strap evenly over 33 um that start 17.15 um above the mirror's bottom edge, which counts as 17.15 + 33 / 3 = 28.15 um. On the TP side the strap crosses the IBIAS and B wires below the mirror on Metal4 alone, and on the TN side the bus is Metal5 alone for its last 4.4 um, past the VDD strap.

.. list-table::
   :header-rows: 1

   * - Segment
     - Layers
     - Length (um)
     - Width (um)
     - Squares
     - Sheet (mohm/sq)
     - Resistance (mohm)
   * - strap, tap rows to the mirror's bottom edge
     - Metal2 to Metal4
     - 28.15
     - 20.8
     - 1.35
     - 29.3
     - 39.7
   * - gap below the mirror, TP side
     - Metal4
     - 3.0
     - 20.8
     - 0.14
     - 88
     - 12.7
   * - gap below the mirror, TN side
     - Metal2 to Metal4
     - 3.0
     - 20.8
     - 0.14
     - 29.3
     - 4.2
   * - bus to the VSS pin, TP side
     - Metal2 to Metal5
     - 14.9
     - 10.2
     - 1.46
     - 22
     - 32.1
   * - bus to the VSS strap clearance, TN side
     - Metal2 to Metal5
     - 10.5
     - 10.2
     - 1.03
     - 22
     - 22.6
   * - bus to the VSS pin, TN side
     - Metal5
     - 4.4
     - 10.2
     - 0.43
     - 88
     - 38.0

That is 84.5 mohm on the TP side and 104.5 mohm on the TN side, and the Via1 stitching adds at most 9 / 224 = 40.2 mohm. The coil's centre tap is on the macro's VDD pins, as in the bench fixture, so the tank current passes no VDD wiring inside the macro.

Left out, because they belong to the devices and to the mirror's own drawing: the pair's drain and source buses (Metal2 and Metal3, 1.2 um by 33 um, into which the aprons and the tail strap land), the mirror's tap rows (Metal1 0.5 um wide, about 1.65 ohm a half row, 75 to 165 mohm over the 22 to 10 half rows that the codes switch on), each leg's own stretch from its switch to the riser (at most 7.9 um of the 1.2 um tail bus, 0.29 ohm, for the 80-unit TAIL leg), and the one Via2 on each finger of the SW2 and CB switches (9 ohm a cut, 1.1 to 4.5 ohm). Each of those is in series with one leg and its switches, whose on-resistance is tens of ohms.

Device voltages
---------------

The coil's centre tap holds TP and TN at VDD, so every device with a terminal on the tank and its bulk on VSS (the pair's drains, SW1 at the quench, the bank's plates and switches) sees the supply plus the tank's single-ended peak, which must stay under 0.28 V at 1.32 V for the kit's 1.6 V limit on each terminal pair. The production trim takes only TAIL codes whose tank peaks at most 0.25 V over the supply at 1.2 V and 27 C, and the same codes peak about 20 mV higher at ff, 1.32 V and 70 C.

The pulse bench saves every terminal of the macro's 181 MOSFETs (tx_core, ook_mod and trim_dec's cells) on each channel's trimmed pulse at the corner and counts the devices whose largest terminal difference exceeds 1.6 V (``kanrise.stress``). The kit's own check (SWSOA = 1, set after the model libraries) runs on the same pulse as a cross-check and is read from the transient alone, because the Newton steps of the operating point name nearly every device. In the CI run no device exceeds 1.6 V at any corner and the kit's check names none: the largest difference is 1.437 V at typical, 1.30 V at the slow corners and 1.569 V at fast_hot, the pair's drain to bulk. ``make crossings`` (``doc/crossings.rst``, d5ca9b5, at the 3.1 ns PCLK high time) finds none over the limit at any crossing either, at most 1.578 V (ss, 1.32 V, 0 C, and ff, 1.32 V, 0 C). TAIL 3, which the trim does not pick where the bound binds, would put up to 36 devices over the limit, at 1.688 V.

SW1's source and drain and the bank's pull-up drains are p+ diffusions in n-wells at VDD, so they are forward-biased by the tank's amplitude. At the trimmed codes the crossings give at most 0.256 V, and the kit's junction model gives SW1's drain 5.6 nA at the largest case (ff, 1.32 V, 0 C, 0.256 V).

Transmit spectrum
-----------------

The channels are those of the IEEE 802.15.4 HRP UWB PHY, whose transmit PSD mask (IEEE 802.15.4a-2007, transmit PSD mask clause) lies 10 dB under the peak for 0.65/Tp < abs(f - fc) < 0.8/Tp and 18 dB under it beyond 0.8/Tp, with Tp = 2 ns and fc the nominal channel centre. The pulse bench gives each trimmed pulse's worst margin to it over 1 to 10.6 GHz (``kanrise.spectrum.hrp_mask_margin``), at the nominal PCLK high time, 0.2 ns either side and with the spectrum moved 10 MHz each way. In that run the worst channel misses the mask by 0.57 dB at typical, 0.18 dB at slow_cold, 2.11 dB at slow_hot and 0.72 dB at fast_hot, always 3494.4 MHz on the high-side skirt at +400 MHz. At 2.9 ns it had missed by 2.89 to 4.56 dB. The skirt follows the -10 dB bandwidth, the chirp of the early growth (88 to 109 MHz under the channel at 10 to 30% of the peak at typical, against 2 to 9 MHz near the peak, from the bench's zero-crossing periods) and the centring error, so the project row ``hrp_mask`` stands in ``signoff/pending``.

The table gives each trimmed pulse's margin at the nominal 3.1 ns, the PCLK high time from which the mask holds with the codes as trimmed, and the high time up to which the pulse 0.2 ns longer keeps 500 MHz, each read on the line through the pulses at 2.9, 3.1 and 3.3 ns of the CI run of 0d095d9 (``make window-budget``, ``doc/window_budget.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - 3494.4 MHz
     - 3993.6 MHz
     - 4492.8 MHz
   * - typ
     - -0.57 dB, 3.155 to 3.238 ns
     - +0.15 dB, 3.075 to 3.242 ns
     - +2.56 dB, 2.942 to 3.144 ns
   * - slow_cold
     - -0.18 dB, 3.114 to 3.230 ns
     - +2.17 dB, 2.906 to 3.237 ns
     - +1.90 dB, 2.909 to 3.180 ns
   * - slow_hot
     - -2.11 dB, 3.329 to 3.347 ns
     - +0.12 dB, 3.087 to 3.343 ns
     - +0.73 dB, 3.051 to 3.240 ns
   * - fast_hot
     - -0.72 dB, 3.159 to 3.224 ns
     - +1.13 dB, 2.904 to 3.203 ns
     - +1.69 dB, 2.931 to 3.145 ns

The pulse's length follows the PCLK high time, so the bandwidth falls by 29 to 38 MHz for each 0.2 ns, and it is 21 to 28 MHz wider at slow_hot than at fast_hot at the codes that each trims. On 3494.4 MHz the 3-bit trim's residual (up to 15 MHz) and the drift from the trim conditions leave the pulse where the mask at slow_hot needs 3.33 ns, past the 3.22 ns up to which fast_hot keeps 500 MHz 0.2 ns longer. Centred at its best, the same pulses pass at every corner from 3.144 ns up to 3.224 ns on 3494.4 MHz, from 2.967 to 3.203 ns on 3993.6 MHz and from 2.980 to 3.144 ns on 4492.8 MHz, before any sample spread. 3.1 ns serves the two upper channels and keeps bw_long at the four CI corners. At 1.32 V and 0 C the pulse starts sooner after A rises, partly because the kick's charge follows the supply, and at 3.3 ns the bandwidth falls under 500 MHz on every channel at ss with wcs passives (493.6 to 496.8 MHz) and on 4492.8 MHz at tt (498.0 MHz), in single pulses on the netlists of 2b5e6cf (Design failures, Bandwidth at 1.32 V and 0 C). The rows ``bw_long_high_ch1`` to ``_ch3`` hold it at typ and slow_cold and stand in ``signoff/pending``. The levers tried and their figures are in Design failures (quench ramp, channel-selected pulse length, trim targets under the channels, the 7-bit bank).

The FCC indoor limit (-41.3 dBm/MHz EIRP in 3.1 to 10.6 GHz) is taken on the transistor pulses, counting a 10 MHz comb line of an OOK train with equal ones and zeros in a 1 MHz bin exactly, 7.4 dB over the smooth average PSD (``kanrise.spectrum.fcc_margin``), into the 100 ohm antenna with a 0 dBi antenna. In the CI run of d292ac6 the worst channel has 5.93 dB of margin at typical (4492.8 MHz), 6.92 dB at slow_cold, 7.47 dB at slow_hot and 7.35 dB at fast_hot (``fcc_margin_db`` of the pulse bench), so an antenna with more than 5.9 dBi of gain takes the typical pulse past the limit.

Extraction form
---------------

The simulated extraction merges each group of parallel gate fingers into one device with ng the finger count and the junction areas and perimeters summed, the form that the kit's MOS wrapper asks of an extractor. The kit's model scales its outer fringe capacitance as 2e-16/ng per micron of finger width, so the form moves the physics. ``make extraction-forms`` (``doc/extraction_forms.rst``, 70c8285) runs one pulse a channel at typical in three forms. Magic's finger-by-finger netlist puts the centre 4.7 to 8.3% lower (163 to 373 MHz), and the merge with ng left at 1, as the kit's KLayout LVS netlist writes a device, 5.3 to 9.0% lower with 1.6 to 1.9 times the swing, because the mirror's 0.5 um fingers then lose their narrow-width behaviour. Up to 8.3% of the centre frequency is therefore a model-form uncertainty of one drawn layout, which the trim's fine span does not cover on its own.

Verification
------------

CI (``.ci/run``) builds everything from source, runs the tests of the measurement and build code, and runs ``signoff run`` on ``signoff/kanrise.toml`` and ``signoff/tx_core.toml``. Four planted faults must be caught there:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``tail_open.patch``
     - the mirror output on a misspelt net, and no via from the mirror to the core
     - ``function_typ``
   * - ``feed_on_a.patch``
     - the mirror's feed capacitor wired to A instead of B
     - ``model_swing_typ``
   * - ``fine_swap.patch``
     - two fine bits swapped in the decoder
     - ``logic_bench``
   * - ``kick_swap.patch``
     - K and KB swapped at the top level of the layout
     - LVS in ``signoff/tx_core.toml``

Longer records are make targets outside CI: ``make crossings`` (``doc/crossings.rst``), ``make extraction-forms`` (``doc/extraction_forms.rst``), ``make step-check`` (``doc/step_check.rst``), ``make model-step`` (``doc/model_step.rst``), ``make tail-fault-record``, ``make rd-sweep``, ``make window-budget`` (``doc/window_budget.rst``) and ``make shape-levers`` (``doc/shape_levers.rst``). The crossings record was made again at the 3.1 ns PCLK high time (d5ca9b5). None of the others was run again at 3.1 ns, except that the window and quench-ramp records were made from the corner runs at 2.9 ns. The step-check, model-step, tail-fault and R_D records were made before the supply network, the decoupling and the channel legs, and were not run again.

Open items
----------

These stand in ``signoff/pending``, which CI prints:

- ``hrp_mask``: the trimmed pulses miss the IEEE 802.15.4 HRP transmit mask, by 2.11 dB at slow_hot on the worst channel, on the high-side skirt (Transmit spectrum).
- ``bw_long_high_ch1`` to ``_ch3``: at 1.32 V and 0 C the pulse starts sooner in the PCLK high time, and at 3.3 ns every channel has less than 500 MHz of bandwidth with slow transistors and wcs passives, down to 493.6 MHz, and 4492.8 MHz down to 489.9 MHz with fast transistors and wcs passives (``doc/crossings.rst``). A kick from a PTAT reference, tried in transistors with two drives, met these rows at no kick size without the mask on 3494.4 MHz falling by more than a tenth, and the rows stand unmet after three recorded attempts (Design failures, Bandwidth at 1.32 V and 0 C).
- ``fine_bank_7bit``: the 7-bit fine bank, its decoder and the 7-bit trim are on the branch land7. There the narrowed pull-ups mend tr_tf_top and model_fc, but its CI run of 447800f missed model_sidelobe at slow_cold and took 8,948 CPU seconds (Design failures, The 7-bit bank against the tail and model rows).
- ``fll_calibration``: the 7-bit fine trim with on-chip frequency-locked calibration, which the specification names as later work, is not built.
