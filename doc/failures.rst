Design failures
===============

Each failure met while the design, its layout and its model were built, with its cause and the fix now in place. The figures come from single-pulse transients at typical, 1.2 V and 27 C, unless a corner is named.

Tail current half of the mirror ratio
-------------------------------------

The first mirror (legs at L = 0.3 um, reference switch as wide as its leg share would need) gave 2.1 mA where 4.0 mA was set. The legs ran near threshold, so the 40 mV across SW2 under their sources cut their current by two thirds. The legs now run at L = 0.5 um with 0.5 um fingers and a higher overdrive.

Bias node droop at turn-on
--------------------------

With SW2 under the leg sources, the bias node fell by 46 mV when the pulse started, because the legs draw their channel charge from it, and the tail current was 25% low for the whole pulse. A capacitor from A into the bias node returned that charge, but see the next entry.

First pulse after an idle period
--------------------------------

With SW2 under the leg sources, the first pulse 1 us after the bias current was applied came out 4.2% smaller than the third at slow_cold (6.3 pF of decoupling), and 5.4% smaller with 4 pF. Between pulses the leg sources float and charge up towards the gate voltage, so the charge kick at turn-on depends on how long the macro was idle. SW2 now sits between each leg's drain and the tail node. An idle leg stays in triode with its drain at 0 V, every pulse starts from the same state, and four pulses from the operating point agree within 0.1%. The legs release channel charge at turn-on in this arrangement, so the compensating capacitor (73 fF) is now driven from B.

Slow growth on the 3494.4 MHz channel
-------------------------------------

With a 128 um pair the pulse on 3494.4 MHz stayed in exponential growth: 66 to 178 mV peak-to-peak over the fine codes and t_r/t_f from 1.26 to 3.45 over the TAIL codes, so no code brought t_r to t_f. That channel has the lowest R_T and the largest C. The pair is now 256 um wide, about 24 mS at 2 mA a side, and the kick capacitors are 18 fF.

Bandwidth at the longest PCLK high time
---------------------------------------

With t_hi = 3.5 ns the 3993.6 MHz pulse had 528 MHz of bandwidth, which leaves nothing for t_hi + 0.2 ns. The bandwidth falls by about 22 MHz for each 0.1 ns of t_hi. t_hi was set to 3.0 ns, which gave about 625 MHz nominal and 580 MHz at 3.2 ns on that channel. After the kick drive was sharpened (next entry) the pulse limited earlier, and the 4492.8 MHz channel had only 507 MHz at 3.2 ns at typical. t_hi is now 2.9 ns.

Slow kick edges
---------------

The first kick drive, one inverter of 2 um PMOS and 1 um NMOS behind each path, gave K and KB edges of 190 ps (10 to 90%) at ss, 1.08 V and 0 C, against 50 ps wanted, because the NAND output that fed them also drives the large enable inverter. Each kick path now has three stages (the KB path a transmission gate and two inverters, the gate matching the first inverter), ending in a 12 um PMOS and 6 um NMOS. The edges are 45 ps at ss, 1.08 V and 0 C, 32 ps at typical and 25 ps at ff, 1.32 V and 70 C, with under 5 ps of skew.

Planted fault that did not disable the tail
-------------------------------------------

The first planted fault tied the base leg's SW2 gate to B. The base leg then ran between pulses, and with SW1 closed the tank still has a loop gain above 1, so the oscillator ran continuously and the off-symbols failed instead. That fault did not show what a dead oscillator does, so it was replaced by a mirror output wired to a misspelt net (``tests/faults/tail_open.patch``), which leaves only the kick.

Channels moved by the extraction
--------------------------------

The first pulse-bench runs on the extracted core (``signoff sim`` of the pulse bench at typ, slow_cold and fast_hot, before the bank was re-sized) trimmed 3494.4 MHz to fine codes 0, 2 and 6, 3993.6 MHz to 0, 1 and 4, and 4492.8 MHz to 0, 0 and 2. On 4492.8 MHz even code 0 sat 93 MHz low at slow, so the row fc_ch3 missed at slow_cold with -99 MHz. The extraction takes out the kit's pre-layout overlap allowance on the pair, which raises every channel, but it also adds the wiring of the bank's switched plates, whose load stays on the tank through the series capacitors while a bit is off. On 4492.8 MHz both coarse bits are off, so that channel fell by about four codes while 3993.6 MHz rose by three. The fixed capacitor went from 12.2 um to 10.35 um square and the coarse pairs from 17.3 and 21.4 um to 18.2 and 21.8 um, in two steps from the ideal codes of those runs, so that the slow and fast ideal codes of each channel sit either side of code 3.5.

Planted tail fault outside the simulated netlist
-----------------------------------------------

The first planted tail fault changed only ``spice/tx_core.spice``. Once the core was drawn, every row simulates the extraction of the layout, so that patch no longer reached the simulation and the fault would not have been caught. The fault now carries the same slip into the layout, as a designer who draws to a wrong schematic would: the mirror output on a misspelt net and no Via2 between the mirror's TAIL stripe and the core. LVS stays clean and the extracted pair gets no tail current.

Model growth capacitance at the balanced pair
---------------------------------------------

The first model took its growth-phase capacitance from the small-signal tank with the pair balanced at I_T/2 a side. On 3993.6 MHz at typical its pulse came out 100 MHz below the transistors' (3993 MHz against 4094 MHz at FINE 1, TAIL 2), so its trim picked FINE 1 where the transistors need FINE 3. Zero crossings of the transistor pulse showed the growing oscillation at 4082 to 4095 MHz once it is large and the decay at 4048 MHz, while the small-signal tank with the tail on resonates at 3989 MHz. At large swing each pair device spends much of the cycle cut off or in triode, and its gate capacitance is then below the saturated value of the balanced point. The growth-phase capacitance is now the small-signal value less the share that one transistor pulse of tx_core shows above half its peak, about 4% at typical.

Model decay taken over the quench
---------------------------------

The decay rate fitted from 0.15 to 1.0 ns after A falls gave the model a t_f of 1.17 ns on 3494.4 MHz at slow_hot, against 1.03 ns on the transistors. The transistor envelope decays at half its final rate for the first 100 to 200 ps after A falls, because the pair keeps its current for a while, so that window mixed two rates. The decay is now fitted between half and a tenth of the peak, where t_f is measured, and the model's enable falls at the quench delay and over a spread fitted to the block pulse's 90 to 10% fall. With a sharp fall at the quench, the model's sidelobe rejection ran 1.5 to 2.5 dB below the transistors' at the slow corners.

Model enable complement from B
------------------------------

The first model put R_D under the complement taken from B. B follows A through an inverter and reaches its midpoint 130 to 215 ps after A, while SW1 is driven by A, so the model quenched late and its t_f was 10 to 13% long at the slow corners. R_D now sits under the complement of the enable from A, and B's edges are only printed.

Sidelobe minimum far from the centre
------------------------------------

With the first spectral minimum taken wherever the PSD rose again by 3 dB, the model's pulse on 4492.8 MHz at slow_cold gave 52.6 dB against 21.2 dB for the transistors, on spectra that differ by under 1 dB. The model's skirt has a shoulder near -22 dB with a shallow dip, and the first minimum that qualified lay 2 GHz from the centre, so the shoulder counted as main lobe. A minimum now counts only within two -10 dB bandwidths of the centre (the first null of a triangular envelope lies 1.25 bandwidths out), and a side without one takes the one-bandwidth rule.

Planted model fault that broke the leg switches
-----------------------------------------------

The first model fault wired the mirror's B pin to A at the top level of the layout, to drive the feed capacitor from A. B also drives the pull-ups and pull-downs of the gated legs' switch logic inside the mirror, so that patch left the gated legs on between pulses. At fast_hot the oscillator then ran on after A fell, the block pulse never decayed to a tenth of its peak, and the model bench stopped with an error at three corners. A crash is no catch, so the fault was not counted. The fault now re-wires only the feed capacitor's plate inside the mirror, from the A lane down the left edge (``tests/faults/feed_on_a.patch``). Its extraction differs from the design's only in that capacitor's terminal, and ``model_swing`` read -19.3 to -20.6% at the four corners in ``signoff sim`` runs of a patched copy. CI reruns it at typical alone, as the row ``model_swing_typ``.

Port buffers of the routed decoder
----------------------------------

The first netlist of trim_dec from its routed design held 33 cells, 21 of them buffers that the stock flow puts on every port. That added 72 MOSFETs to every run of the chain, about a third more devices, and the pulse bench went from 235 to 360 s a corner in the CI run of a3f4fe7, which took 4993 CPU seconds in all. The decoder's pins are static, so the flow now adds no port buffers, and the netlist has the 15 cells of the synthesised logic.

Junction forward bias on the tank
---------------------------------

SW1's source and drain and the bank's pull-up drains are p+ diffusions in n-wells at VDD, and they follow the tank nodes, which swing about VDD. Such a junction is therefore forward-biased by the node's amplitude. Before the tank bound, ``make crossings`` gave 0.24 to 0.31 V at the trimmed codes, highest on SW1's drain on 4492.8 MHz, and one case passed the 0.3 V set for a mend: ff with res and cap wcs, held at 1.32 V, at 0.312 V. Neither a split switch nor a well tied to a switch terminal lowers the bias, because every such node still swings by the same amplitude, so the mend is a smaller swing on the tank: the trim's bound of 0.25 V of tank peak over the supply at the trim conditions (``Tank over the kit's device limits`` above). The crossings at 70db791 (``doc/crossings.rst``) give at most 0.266 V at the trimmed codes (ss, 1.32 V, 0 C), and the kit's junction model gives SW1's drain 5.9 nA at the largest forward bias of a crossing (ff, 1.32 V, 0 C, 0.262 V). TAIL 3, which the trim no longer picks where the bound binds, still reaches 0.357 V.

Swing step between TAIL codes
-----------------------------

The swing ratio between the trimmed TAIL code and its neighbours was 1.46 at typical, on 3993.6 MHz between TAIL 0 and 1, against 1.3. That step raised the tail current by 1.33 times, and because the pulses end short of their current limit, the swing grows as the current to the power 1.15 to 1.3 (the TAIL scans of the pulse bench at typical). A longer PCLK high time would bring the pulse nearer its limit, but the 4492.8 MHz channel had only 521.2 MHz of bandwidth at t_hi + 0.2 ns (CI run of ab50c6e).

Three attempts were run with single pulses and were not adopted. A larger kick (30 fF instead of 18 fF) moved the swing on 3494.4 MHz by under 2%. A wider pair (320 um instead of 256 um) moved the ratio on 3494.4 MHz from 1.37 to 1.35 between TAIL 1 and 2, and took t_r/t_f at the lowest code on 4492.8 MHz at ff down to 1.05, close to losing the bracket. Leg weights in a near-geometric series (1, 1.22, 1.49 and 1.71 times the base leg, a span of 1.71:1 instead of 2:1) gave 1.31 on 3993.6 MHz between TAIL 0 and 1 and 1.29 around the code the trim would pick there. That span left t_r/t_f at the top code on 3494.4 MHz at ss only 0.96.

The fourth attempt is in the design. Single pulses with the bias current scaled in place of the codes, at 1.2 V and 27 C for tt, ss and ff, showed that the current where t_r meets t_f differs more between the channels (about 1.6:1 from 3494.4 to 4492.8 MHz) than over the process on one channel (about 1.2:1), so four codes shared by all channels had to span 2:1. The mirror now has two channel legs, 40 units switched by CB0 and 80 by CB1, each behind a static CB switch in series with its own A switch, and TAIL legs of 40 and 80 units on a 200-unit base. Each channel's codes span its own range (200 to 320, 240 to 360 and 320 to 440 units) in steps of 1.10 to 1.20. The pulse bench at typical on the extracted core (``signoff sim`` of the pulse bench at 18f9959, before the decoupling was drawn) gave ``tail_step`` 1.257, with ``tr_tf_bottom`` 1.300 and ``tr_tf_top`` 0.931.

Tank over the kit's device limits
---------------------------------

Every device with a terminal on TP or TN and its bulk on VSS sees the supply plus the tank's single-ended peak. At the codes trimmed before the tank bound, the pair's drain to bulk reached 1.612 V at fast_hot and up to 1.641 V at the 1.32 V crossings, and TAIL 3 reached 1.83 V, against the kit's 1.6 V. On 4492.8 MHz at ff even the lowest code of the old mirror (240 units) peaked 0.27 V over the supply at the trim conditions. The trim now accepts only codes whose tank peak stays under 0.25 V over the supply at 1.2 V and 27 C, which keeps the same codes about 30 mV under 1.6 V at ff, 1.32 V and 70 C, and the channel legs (previous entry) put a code inside that bound and over 200 mV of swing on every channel and process.

SWSOA cross-check over the operating point
------------------------------------------

The first cross-check read every SWSOA line of a corner pulse's log and named nearly every MOSFET of the macro at typical, with values such as Vgb = 6.4 V. All of those lines came before the transient's initial solution, from the Newton steps of the operating point, and none from the pulse. The same log also holds the rppd model's own vmax warnings, which the first reader did not parse and so stopped the bench. The check is now read from the transient alone and the resistor warnings are kept as named devices (``tests/test_swsoa.py``).

Fingers of unequal width in the merge
-------------------------------------

``scripts/merge_fingers.py`` groups fingers by model, gate, bulk, length and diffusion nets, but not by width. A group whose fingers differ in width is merged into one device whose W/ng is their mean, so fingers of 2, 2 and 1 um become w = 5 um with ng = 3, which the kit's model reads as three fingers of 1.67 um. The extraction of tx_core has no such group (each of its 77 groups has a single finger width, counted on the extraction of 5abb516), so the simulated netlist is not affected. The merge now keys its groups on the finger width as well, so such fingers stay in separate devices (``tests/test_merge_fingers.py``), and the merged extraction of tx_core came out line for line the same.

Tests that passed wrong code
----------------------------

The reductions that turn runs into figures sat inline in the bench mains, where no test reached them, and five wrong versions of them passed all 183 tests (design review R32): the trim with its FINE search after a TAIL move left out, the model's g_m halved, tr_tf_top taken from TAIL code 0, tail_step reduced by its smallest step, and the results table's distance with its sign flipped. The tank test's conductance check used a parallel RLC, whose real admittance is the same at every frequency, so it could not tell an interpolated conductance from one read at a sweep point. Each reduction is now a pure function in ``kanrise`` with a known-answer test on synthetic dies, fake block runs or unequal channels in both orders, and the tank test adds a coil with series loss. Each of those mutants, applied to a scratch copy, now fails at least one test.

Supply droop through the package network
-----------------------------------------

With the macro fed through 1 nH and 0.5 ohm a rail and no decoupling of its own, the three-period runs of the pulse bench at typical give 76.7, 82.8 and 88.8 mV of droop between the macro's VDD and VSS on the three channels at the trimmed codes, and up to 76.2 mV of rise above the supply after a pulse, against the 50 mV budgeted for a pulse. The deepest point lies about 0.3 ns after PCLK rises at the pin, at the start of the pulse, where the current steps through 2 nH of loop. The mend is the macro's own decoupling between VDD and VSS in tx_core, 24 pF of cap_cmim below the mirror (datasheet, Supply decoupling), with which the CI run of b58a0ac gives 30.2 mV of droop at typical and 36.4 mV at fast_hot.

Channels moved by the tank rails
--------------------------------

The first pulse-bench run after TP and TN were widened (``signoff sim`` of the pulse bench at typ, fixed capacitor still 10.35 um square) trimmed FINE 2, 1 and 1 with residuals of -12.1, +9.1 and -7.6 MHz, where all three channels had trimmed to FINE 3, so the ideal codes had fallen by 1.5, 2.0 and 2.6 codes. The TopMetal2 rails over the bank, the drain aprons over the pair's rows and the TopMetal1 pieces added about 100 fF to each side of the tank. Against the extraction before the change, each tank node gained 28 fF to VSS and 19 fF to the tail node, and TP gained 18 fF to TN. The fixed capacitor went from 10.35 um to 8.7 um and then to 8.8 um square, from the ideal codes of those runs, and every channel trims to FINE 3 again at typical (+10.1, +11.5 and +23.3 MHz).

TopMetal2 rails without slits
-----------------------------

The first TopMetal2 rails over the bank were 32.4 um wide and failed Slt.c.TM2, which allows 30 um of TopMetal2 without slits. They are now 29.9 um wide.

First drawing of the decoupling against DRC
-------------------------------------------

The first decoupling block and its straps failed V4.a, V4.b and V4.b1 where the VSS strap's Via4 array at the top level overlapped the block's own array on its bus, M2.f to M5.f where straps wider than 5 um stood 0.21 to 0.5 um from the mirror's bias spine, the B wire, the VDD strap and the VDD column, and TV1.d at the foot of the VDD column. Via arrays at the top level now stop short of the block's bus, wide shapes keep 0.6 um from their neighbours, and the TopVia1 array starts 0.5 um inside the TopMetal1 plane.

Tail plates over the channel switches
-------------------------------------

The tank-rail work and the channel legs were drawn apart and first joined at 01903b1. The rail work had covered the mirror's top 6.65 um, from the tail bus to the top edge, with Metal3 and Metal4 plates on TAIL for a wider tail strap, and the channel legs had put their CB switches, feed buses and CB lines in that same band. The joined layout failed LVS with CB1 and CB0 shorted through the Metal4 plate, and DRC on merged Via3. The plates now cover the tail bus, the riser on the axis and the band above the CB switches only, Metal4 on the riser breaks where the CB0 line crosses, and the tail strap's resistance was worked again (datasheet, Tank rails and straps). The planted feed fault's wire, which ran down the mirror's TP edge, now runs beside the bias spine, clear of the VSS return straps, and its patched copy still passes DRC and LVS and moves ``model_swing`` to -22.9% at typical.

Quench ramp as the mask lever
-----------------------------

The first lever tried for the 802.15.4 mask was a rounded peak: the quench and the tail's turn-off spread over a ramp in place of one driver edge. Before drawing it, the ramp was applied to the trimmed pulses of the pulse bench at 171548f (``make shape-levers``, ``doc/shape_levers.rst``), with the growth rate turned into the decay rate along a linear ramp centred on the peak and the pulse rebuilt on its own carrier. A 0.8 ns ramp gained 0.1 to 0.7 dB at typical and 0.1 to 0.6 dB at slow_hot, with 3494.4 MHz still at -2.31 dB and -3.95 dB, while the peak fell by 5 to 10%. The pulse already limits near its peak, so its top is round and the ramp has little kink to remove. What sets the skirt at +400 MHz is the bandwidth itself (the pulse's length), the chirp of the early growth (94 to 114 MHz under the channel at 10 to 30% of the peak at typical) and the centring. The ramp was not drawn.

Channel-selected pulse length
-----------------------------

With t_hi at 3.1 ns and each channel's trim target set under the channel (Transmit spectrum), 3494.4 and 3993.6 MHz still missed the mask at slow_hot by about 0.5 dB, at 584 and 577 MHz, while 4492.8 MHz passed by 1.3 dB. The next lever was a longer pulse on the two lower channels alone, a slower fall of A selected by CB0. It was tried on transistors with longer PCLK high times standing in for the delayed quench, at the trimmed codes of the run at 171548f. At slow_hot, 3.16 ns gave -0.40 dB on 3494.4 MHz and 3.2 ns gave +0.06 dB on 3494.4 MHz and +0.24 dB on 3993.6 MHz (centred 16 and 24 MHz under the channels). At fast_hot the same pulses 0.2 ns longer gave 514.2 MHz at 3.36 ns (3494.4 MHz) and 493.9 MHz at 3.4 ns (3993.6 MHz), so bw_long would miss on 3993.6 MHz. The window between the mask at slow_hot and 500 MHz at t_hi + 0.2 ns at fast_hot is under 20 ps of pulse length on those channels (``doc/window_budget.rst``), and the lever was not drawn. The spread of the bandwidth between slow_hot and fast_hot (26 to 33 MHz at the same codes' high time) and the 38 to 44 MHz drop for 0.2 ns take the window, so the next levers are those that narrow the spread.
Period across the quench read at the envelope's peak
----------------------------------------------------

The first carrier reading took the period across the quench as the one that spans the envelope's peak. On the corner pulses of ``signoff sim signoff/kanrise.toml pulse --corner typ`` at 171548f it read +67.6, +4.3 and +112.6 MHz on the three channels, and the decay from 6.2 MHz over to 19.9 MHz under the late growth. The antenna envelope peaks between 50 ps before and 5 ps after A starts to fall, while the decay sets in near the end of A's fall, so on 3993.6 MHz the period across the peak ended before the short periods. On every channel two short periods are followed by a long one (-26.5 MHz on 3494.4 MHz), and the decay took in those that started after the peak. The period across the quench is now the one that spans A's fall through a tenth of the supply (+43.7, +34.4 and +42.3 MHz), and the decay starts after that period (9.7 to 33.4 MHz under the late growth).

Model tank peak without a supply node
-------------------------------------

The model's trim took half its differential tank peak as the tank's peak over the supply. At typical (``signoff sim signoff/kanrise.toml model --corner typ`` at 171548f) that read 231, 228 and 240 mV at TAIL 2, where the transistors reach 262, 263 and 284 mV at the same codes, so the model kept TAIL 2 under the 0.25 V bound on every channel while the transistor trim takes TAIL 1. The model's differential tank ran 9 to 13% under the transistors', and their common mode adds 5 to 9 mV more on the higher node. The model's estimate is now scaled by what the block pulse's own TP and TN reached, and the model trims to TAIL 1 on every channel at typical, 222, 223 and 237 mV against the transistors' 227, 221 and 235 mV.

Single pulses stopped 3 ns after the quench
-------------------------------------------

Stopping the single pulses at EDGE + t_hi + 3 ns rather than 4.5 ns took a pulse from 3,945 to 3,195 time points. In ``signoff sim signoff/kanrise.toml pulse --corner typ`` it moved the centre frequencies by at most 0.03 MHz and the bandwidths by at most 0.28 MHz, but every mask margin fell, by 0.03 dB on 3494.4 MHz and by 0.04 dB at the longest PCLK high time. The output is still at 0.11 to 0.48% of its peak at that stop, and cutting it off square spreads into the skirt at +400 MHz, where the mask binds at -18 dB. A stop at 3.5 ns (3,445 points, 0.04 to 0.14% left) moved no mask margin by more than 0.01 dB and no frequency by more than 0.05 MHz. The single pulses still stop 4.5 ns after PCLK falls, and the bench fails a single pulse that is still above 1% of its peak at the stop.

Low bits of the 7-bit trim one code off
---------------------------------------

The first 7-bit trim predicted the low four bits from the design weight of 0.075% taken at the anchor pulse's own frequency, and corrected along the plain secant of the anchor and the confirmation pulse. On random synthetic dice with a DNL of up to 0.5 LSB, a low bank up to 25% off its design weight and carries up to 25% long, the plain secant left 32 of 3000 targets above the bound of LSB/2 plus 1 MHz, and weighing the secant by the codes it spans against the predicted slope, counted as two codes, left 17. With that correction, maps with one low bit half an LSB off still put 1 to 5 of 384 targets (every code and a quarter LSB either side) one code past the nearest, 1.0 to 1.1 LSB off. The relative step of a bank that is linear in capacitance falls by about 19% over the 127 codes, so one relative weight is up to 10% wrong at the ends of the span. The design weight is now given at code 64 and moved to the anchor's code, and the die's own FINE[4] step over 16 replaces it where the final TAIL has one. Every target of those maps then meets the bound, and the trim tests hold them.

Trim targets under the channels with the 3-bit bank
---------------------------------------------------

With t_hi at 3.1 ns, the best position of each channel's spectrum for the 802.15.4 mask over the four CI corners, counting the drift of the centre from the trim conditions to each corner, lies 10, 24 and 10 MHz under the three channels (from the runs at 171548f). The trim was given those targets at 8938938 and run at typ, slow_hot and fast_hot (``signoff sim`` of the pulse bench). With a fine step of about 40 MHz the nearest code often lay far under the target: fc_ch2 came to -42.1 MHz at typical and -50.1 MHz at slow_hot, 10 MHz from the specification's 60 MHz, while the worst mask margin improved only from about -2.1 to -2.05 dB (3993.6 MHz at slow_hot; -0.57 dB at typical, +0.96 dB at fast_hot). The targets were taken out again, so the trim aims at the channel, and they wait for the 7-bit bank, whose step of about 3 MHz can hold them.

The 7-bit bank against the tail and model rows
----------------------------------------------

The 7-bit fine bank (top bits as 1, 2 and 4 copies of one unit, four binary bits below), the decoder with seven bits a channel and the 7-bit production trim were first joined at bb87c8a and run through a clean-clone ``.ci/run``. The trim centred every channel within 1 MHz of its target at typical, but two project rows that had been met missed: tr_tf_top read 1.008 at slow_cold (0.942 with the 3-bit bank) and model_fc -25.6 MHz at typical (-12.7 MHz before).

The model bench at typical gave the cause. The tank's parallel resistance with the tail off fell from 218.9, 261.5 and 302.2 ohm with the 3-bit bank to 209.2, 247.5 and 283.3 ohm. At slow_cold the TAIL 3 pulse on 3993.6 MHz rose 4% slower and fell 3% faster, which is what a parallel loss does to both. Each open plate is held at VDD by a pull-up of 0.5 um by 1 um, whose channel conductance of about 25 uS sits in series with the plate's capacitor. The 7-bit banks have 70 such unit pull-ups in place of 22, about 0.2 mS more across the tank. With every pull-up 0.15 um wide in a copy of the extracted netlist, an AC run put 3494.4 MHz back at 218.1 ohm. The lower swing had also let the model's trim take TAIL 2 under the tank bound, and the model's small-signal growth capacitance at a TAIL code other than its block pulse's is 20 to 25 MHz low.

On the branch land7 the pull-ups are 0.15 um wide, and the small bits were resized because the narrower pull-ups took parasitic off their plates (the carry step from 63 to 64 had reached -0.705 LSB; ``make bank-steps`` then gives 0.380 LSB at worst). The model bench at typical gives 218.1, 260.9 and 297.6 ohm, TAIL 1 on every channel and model_fc -13.5 MHz, and the pulse bench gives tr_tf_top 0.958 at slow_cold. The clean-clone ``.ci/run`` of 447800f on that branch met 46 of the 48 rows of its configuration. hrp_mask came to -0.97 dB at slow_hot and +1.38 dB at best. model_sidelobe, which had been met, read -2.171 dB at slow_cold against its 2 dB: on 3494.4 MHz the model trimmed to TAIL 3, where its rise ran 10% slower than the transistors' (1.075 against 0.980 ns), and the transistors' sidelobe figure took the spectrum's minimum as its low rule (24.43 dB against the model's 22.26 dB). The macro's 321 MOSFETs make each transistor run 1.78 times as dear as with 181 (a single pulse took 17.8 against 10.0 CPU seconds), and that CI run took 8,948 CPU seconds, beside two other simulations, where the 3-bit macro took 4,740 under the same load and 3,587 alone. At that ratio the 7-bit macro would take about 6,800 CPU seconds alone, against the 5,000 of stage 5. The 7-bit integration therefore stays on land7. Its next steps are a model block pulse at the TAIL code that the model's trim takes, and fewer transistor runs for the mismatch samples.

Narrow pull-ups against DRC
---------------------------

The first drawing of the bank's pull-ups at 0.15 um (branch land7, before e8caacd) kept the cell where the 0.5 um device had sat. The kit's generator draws the narrow device with its gate contact 0.17 um lower and its source and drain contacts only 0.16 um tall, so the gate via missed the gate line and the drain via lost its metal1 enclosure, and DRC gave 910 errors in five rules (M1.d, M1.b, M2.b, V1.c and V1.c1) while LVS still matched. The cell is now raised by 0.17 um, the drain via moves 0.03 um out and a metal1 tab joins it to the drain contact, and DRC is clean.

Bandwidth at 1.32 V and 0 C
---------------------------

At the longest PCLK high time (3.3 ns) the trimmed pulses lose 500 MHz of bandwidth at 1.32 V and 0 C: 496.4, 496.8 and 493.6 MHz on the three channels at ss with wcs passives, 498.0 MHz on 4492.8 MHz at tt, and 489.9 MHz on 4492.8 MHz at ff with wcs passives (trimmed there to FINE 1, TAIL 1). The CI corners never combine 1.32 V with typical or slow transistors, and the crossings record had been made at 2.9 ns and at the nominal high time only. The figures come from single pulses of the pulse bench's deck, at the codes that the production trim gives each process, run on copies of the netlists that ``signoff sim`` writes at 2b5e6cf.

Split on the same pulses (4492.8 MHz, ss, 0 C, 1.08 against 1.32 V), A's width stays within 8 ps and the fall within 60 ps, but the envelope reaches half its peak 0.245 ns sooner after A rises. The kick lifts the output to about 8% of its peak at once, and its charge follows the supply. With the kick capacitors scaled by 1.08/1.32 in the copy, the 1.32 V pulse gains 8.6 MHz (502.2 MHz). The tail current rises 11% over the same supply step (1.89 to 2.11 mA over A's high time), but holding it at its 1.2 V value (IBIAS scaled in the deck) gains only 0.8 MHz, because the lower swing is reached as early. The 4492.8 MHz channel starts soonest because its tank has the least capacitance, so the same kick capacitors lift it furthest.

Three levers were applied in the same way, with the codes held, at ss and tt at 1.32 V and 0 C and at ff with wcs passives at 1.32 V and 0 and 70 C for the longest high time, and at slow_hot and typ at 3.1 ns for the mask:

- Kick capacitors 15% smaller on every channel: the long bandwidth came to at least 500.5 MHz but for 496.7 MHz on 4492.8 MHz at ff with wcs passives and 0 C, and on 3494.4 MHz the mask fell from -2.11 to -2.88 dB at slow_hot and from -0.57 to -1.43 dB at typ, because the slow corners grow slowest and lose most time to a smaller kick. Left out.
- The kick held at its 1.2 V size at every supply (capacitors scaled by 1.2/VDD, an ideal drive): 3494.4 and 3993.6 MHz kept at least 500.8 MHz everywhere and the mask at slow_hot improved to -1.58 dB, but 4492.8 MHz stayed at 493.9 and 499.3 MHz (ff, wcs, 0 and 70 C) and 497.6 MHz (ss, 0 C). With the kick capacitors also 30% smaller on 4492.8 MHz alone, every channel kept at least 500.8 MHz in every case, also at slow_cold and fast_hot, and the worst mask margin was -1.58 dB (3494.4 MHz, slow_hot), though fast_hot fell from -0.72 to -1.22 dB.
- The same drive made real: the kick's swing taken from a copy of IBIAS through an rppd resistor, which holds it within 1.2% from 0 to 70 C but moves it with the kit's resistor corners (+9.9% at wcs and -9.9% at bcs in an operating point of 10 uA into 100 squares, taken as +9.6% and -10% in the emulation), with the 30% smaller kick on 4492.8 MHz. Emulated by scaling the kick capacitors and run also at slow_cold and fast_hot and at the longest high time at typ and fast_hot, it left 3494.4 and 3993.6 MHz at 496.6 and 496.9 MHz at ss, 1.32 V and 0 C with the kick at its 1.2 V size at typ, since the wcs resistor brings back the larger kick there. At 7% less kick they reached 500.3 and 500.0 MHz, while the mask at fast_hot fell from -0.72 to -2.11 dB and at typ from -0.57 to -0.96 dB (3494.4 MHz), because the bcs resistor shrinks the kick at fast_hot. No margin is left on either side, and it was not drawn.

A kick held at its 1.2 V size at 27 C, independent of supply and process and proportional to absolute temperature, with the same 30% less on 4492.8 MHz, was emulated on the same set of cases. Every channel kept at least 504.8 MHz at the longest high time (3993.6 MHz, ss, 1.32 V, 0 C), and the mask improved or held at every corner on 3494.4 MHz: -0.86 dB at slow_hot, -0.57 dB at typ, -0.50 dB at fast_hot and -0.12 dB at slow_cold, while the other channels stayed above 0 dB. A larger kick when hot starts the slow, hot pulse sooner, where the mask wants a narrower spectrum.

Two drives of such a kick were then built in transistors into copies of the same netlists. The production trim was rerun on each copy (12 trims at 1.2 V and 27 C on tt, on ss with wcs passives and on ff with wcs and with bcs passives), followed by the same 30 single pulses for each kick size. The swing comes from a PTAT reference fed from IBIAS, a stack of four self-cascode cells at 1 uA a cell (a narrow and a wide NMOS on a common gate, each cell adding U_T·ln(1 + K·I_1/I_2), with K the wide device's size over the narrow one's and I_1/I_2 the ratio of their currents), which needs no start-up circuit. The kick capacitors grow to keep the charge at the lower swing, the coarse capacitor shared by 3494.4 and 3993.6 MHz shrinks by the same capacitance so that these channels keep their codes, and 4492.8 MHz takes its swing from the third cell (0.81 of the top) through a switch on CB0. The first sizing mirrored the cells' current with 20 of the tail mirror's 0.5 um units, which carry 200 uA and not 1 uA because the diode on IBIAS is a single unit. The operating point showed the PMOS bias at 12 mV and the stack at 0.70 V, and the runs below take it from one long NMOS (0.5 um by 10 um). The stacks hold their output within 2.5% over the process corners, but their cells sit in moderate inversion and fall 4.5 to 8% short of proportional over 0 to 70 C.

- Plates driven from one NMOS stack (0.505 V at tt, 1.2 V and 27 C) through transmission gates, with a pull-down on each plate, 24 MOSFETs. The gates pass a 0.5 V rail poorly at 1.08 V on slow transistors, so the TP plate rises over 200 to 400 ps and the kick shrinks and lags at the slow corners. With 44 fF kick capacitors the rows at 1.32 V and 0 C were met (507.6, 504.1 and 512.9 MHz), but the mask on 3494.4 MHz fell to -2.56 dB at slow_hot, -1.25 at slow_cold, -0.90 at typ and -1.69 at fast_hot. With 54 fF the mask held except at slow_cold (-0.57 dB), and the bandwidth fell to 496.2 and 494.5 MHz on 3494.4 and 3993.6 MHz. Left out.
- Plates switched by full-swing devices, 38 MOSFETs. The TN plate is precharged to an NMOS stack's output (0.550 V) and pulled to VSS, and the TP plate is precharged to VDD less a PMOS stack's output (0.515 V, referred to VDD, 3.4% higher at 1.32 V than at 1.08 V on ss) and pulled to VDD, so both settle within 100 ps at every corner. With 47 fF kick capacitors 3993.6 MHz kept 497.6 MHz and the mask on 3494.4 MHz fell to -0.67 dB at typ and -1.30 dB at fast_hot. With 54 fF the mask held, but the three channels fell to 496.9, 491.5 and 498.0 MHz. Left out.

With ideal PTAT sources in place of the two stacks in the second drive (47 and 52 fF), linear interpolation between the two runs puts 3494.4 MHz at 500 MHz or more and its mask within a tenth of the present figures at every corner only between about 51 and 54 fF, a window of about ±2.6% in kick charge, and 3993.6 MHz needs 48 fF or less. The stacks' shortfall over temperature alone is larger than that window. The kick lever cannot hold 3494.4 MHz between its mask, which already misses at every corner, and 500 MHz at the longest high time. Both limits follow from the spread of the pulse length over the corners (Bandwidth window).

The circuit is unchanged. After these three recorded attempts (the 15% smaller kick and the two drives) the rows ``bw_long_high_ch1`` to ``_ch3`` stand in ``signoff/pending`` as unmet, at the figures of the CI run.
