Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below was worked as a concrete case, and the plan was changed for it. The last column names the row, bench or run that covers the case now. Rows marked pending are listed in ``signoff/pending`` until their part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Row
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - R1
     - serious
     - A pulse stopped deep in exponential growth moves its swing by a factor of 2 to 3 for 10% of g_m, so codes trimmed at 27 C give 30 to 110 mV at slow_hot.
     - The pulse is stopped near its current limit, at 70 to 90% of it by the end of t_hi.
     - Row ``vpp_slow`` (pulse bench at slow_cold and slow_hot with codes trimmed at 27 C); project row ``tail_step`` holds the swing ratio of adjacent TAIL codes under 1.3 at typical.
   * - R2
     - serious
     - A mirror switched at its gates from 10 uA cannot charge the leg gates within the pulse, and a large reservoir makes the swing depend on the preceding data.
     - Leg gates sit on a static, decoupled bias node, and SW2 sits in series with each leg between its drain and the tail node, so an idle leg rests in triode at 0 V and every pulse starts from the same state. A 73 fF capacitor from B cancels the channel charge the legs release at turn-on.
     - Function bench pattern 1 0 1 1 1 1 0 0 1 0; project row ``swing_flatness`` on the four on-symbols in a row.
   * - R3
     - serious
     - An NMOS SW1 between two nodes at VDD never conducts, so the quench does nothing.
     - SW1 is a PMOS in series with two rppd resistors, gate on A.
     - Row ``off_on`` at every corner; ``make rd-sweep`` records the fall time against the resistor in ``doc/rd_sweep.rst``.
   * - R4
     - serious
     - R_D of 300 ohm widens the 3494.4 MHz pulse and puts its lower edge under 3100 MHz.
     - R_D near 1 kohm differential, and t_hi fixed at 2.9 ns in the first design.
     - Rows ``bw_ch1`` and ``f_low_ch1`` at every corner and in the mismatch samples.
   * - R5
     - serious
     - A fine LSB of 1.4% at 4492.8 MHz, with drift and measurement error, reaches 61 to 71 MHz of error.
     - A separate LSB for each channel near 1.2% of frequency; the trim prints the residual.
     - Rows ``fc_ch1`` to ``fc_ch3`` at every corner and with mismatch; the crossing runs of the passives against the transistors in ``doc/crossings.rst``.
   * - R6
     - serious
     - A TAIL search that only matches t_r to t_f picks low-current codes with small swing.
     - Only codes reaching 200 mV at the trim conditions are kept, and TAIL is checked again after FINE.
     - Test ``test_trim.py`` (equal asymmetry, three times the swing, both orders); the pulse bench prints codes and swing at every corner.
   * - R7
     - serious
     - Sleep current read at the VDD pin alone leaves out the 10 uA bias branch.
     - Sleep counts the bias source with IBIAS removed; a wake-up time of at most 1 us.
     - Row ``sleep`` at fast_hot; project rows ``wake_swing`` and ``wake_fc`` compare the first pulse 1 us after IBIAS is applied with the third.
   * - R8
     - minor
     - A linear Verilog-A resonator never starts in a noiseless transient.
     - The model carries the kick and a tanh-limited conductance.
     - Model bench at every corner (``benches/model.py``), which prints the kick capacitance and the tail current of each channel; ``tests/test_resonator.py`` checks that the kick scales with its capacitor and that the limit is (2/π)·I_T·R_T.
   * - R9
     - minor
     - The unclocked decoder gives no slack figure in the flow.
     - A virtual clock of 100 ns with input and output delays.
     - Flow bench (``benches/flow.py``) prints the setup and hold slack of real paths at the slow and fast corners with the derate, and fails on a corner without one; rows ``flow_setup`` and ``flow_hold`` (``doc/decoder.rst``).
   * - R10
     - minor
     - The pulse bench took about 8 minutes of CPU a point.
     - Frequency and band from single pulses of about 8 ns.
     - The CI log prints the run time; the README records the slowest bench.
   * - R11
     - minor
     - Fast and cold, and the passive corners paired against the MOS ones, are not in the corner list.
     - Crossing runs outside CI before the corners count as closed.
     - ``make crossings`` (``doc/crossings.rst``), with device stress, supply ring and junction current since R29.
   * - R12
     - serious
     - With one RC ramp on the tail, stepping TAIL scales the swing but leaves the normalised envelope unchanged, so no code restores t_r = t_f.
     - SW2 is switched by A with no shaping network, so the rise is the oscillator's own growth and TAIL sets it. Cc of 0.25 pF a leg keeps R_T at 240 to 310 ohm.
     - Project rows ``tr_tf_bottom`` and ``tr_tf_top`` (the ratio at the lowest code at least 1, at the highest at most 1, every channel, every corner).
   * - R13
     - serious
     - Trapezoidal integration at 10 to 30 ps reads an LC frequency 30 to 115 MHz low, and trim and measurement share the error.
     - Frequency and band come from single pulses with a maximum step of 2 ps.
     - ``make step-check`` halves the steps once and records the shifts in ``doc/step_check.rst``.
   * - R14
     - serious (model)
     - The model's conductance saturates at twice the current a cross-coupled pair can drive.
     - i = (I_T/2)·tanh(g_m·v/I_T) with I_T measured, and the model's swing compared with the transistors.
     - Project row ``model_swing`` at every corner; ``tests/test_resonator.py`` holds the limited amplitude to (2/π)·I_T·R_T within 5%, which a limit of I_T would double. The planted fault ``tests/faults/feed_on_a.patch`` makes the pulse's tail current depart from the operating point's and is caught by ``model_swing_typ``, the typical-corner copy of ``model_swing``.
   * - R15
     - serious
     - With the tail off, the kick still rings the tank at every on-symbol, so symbol_errors stays 0 and the old start-up definition passes.
     - An on-symbol is also wrong below 120 mV peak-to-peak, and start-up is timed to 30 mV.
     - Planted fault ``tests/faults/tail_open.patch``, caught by ``function_typ``; the tail-disabled run is recorded in ``doc/tail_fault_run.txt``.
   * - R16
     - serious
     - The bandwidth falls one for one with PCLK's high time, which had no tolerance at the pin.
     - t_hi is 2.9 ns with ±0.2 ns at the pin.
     - Project rows ``bw_long_ch1`` to ``bw_long_ch3`` (t_hi + 0.2 ns) and ``f_low_short_ch1`` (t_hi − 0.2 ns) at every corner.
   * - R17
     - serious
     - The 10 to 90% rise of a pulse stopped near its limit is set by the approach to the limit and never brackets t_f over the codes.
     - t_r and t_f are ln 9 over the exponential rates fitted between 10% and 50% of the peak.
     - The pulse bench prints both definitions at every code; rows ``tr_tf_bottom`` and ``tr_tf_top``.
   * - R18
     - serious
     - A slow kick edge filters the kick, and start-up at slow_hot missed 2.5 ns.
     - The kick capacitors have their own inverters in ook_mod, with a transmission gate matching the two paths.
     - Rows ``startup`` and ``vpp_slow`` at the slow corners; the function bench at every corner.
   * - R19
     - serious
     - A 2 ps step in every ringing run puts CI near 29 minutes before the model and layout.
     - 2 ps only for single pulses. The function, 3-period and wake runs first used the trapezoidal rule at a fixed 10 ps and now use truncation-error control (R26).
     - ``make step-check``; CI time printed by ``.ci/run``.
   * - R20
     - minor
     - A nominal bandwidth at either end of 540 to 620 MHz leaves the t_hi window.
     - t_hi chosen with the mid-code loop gain.
     - Rows ``bw_long_ch1`` to ``bw_long_ch3`` and ``f_low_short_ch1``.
   * - R21
     - serious
     - Magic extracts every gate finger as its own device, so the extracted tx_core holds 1,065 MOSFETs against 77 in the schematic and every extracted run costs about five times as much. The stage 2 and 3 runs then exceed half the CPU time of the first CI.
     - ``scripts/merge_fingers.py`` merges the parallel fingers of the sign-off command's own extraction into one instance each, and the result is the cell's ``extracted`` netlist. Mismatch samples start their trim at the nominal codes and run only their own rows.
     - The build prints the instance count (1,040 merged into 83 since the channel legs); ``.ci/run`` prints its wall and CPU seconds, and those of each configuration.
   * - R22
     - serious
     - The cap_cmim corners move the ideal fine code on 3494.4 MHz by about 6.3 codes, and the extraction (pre_layout=0, drawn wiring, the off-state load of the coarse bits) moves every channel by up to 4 codes.
     - The fixed and coarse capacitors were re-sized from pulse-bench runs of the extracted core at typ, slow_cold and fast_hot, placing the midpoint of the slow and fast ideal codes near 3.5 on each channel.
     - Rows ``fc_ch1`` to ``fc_ch3`` and their mismatch rows on the extracted core; the pulse bench prints each channel's code and residual; ``doc/crossings.rst``.
   * - R23
     - serious
     - A model bench that trims on transistors needs about 27 transistor runs a corner.
     - The model bench characterises tx_core with small-signal runs and one block pulse a channel, trims the model with the production search and runs one transistor pulse a channel at the model's codes, six transistor transients a corner in all.
     - Model rows ``sidelobe`` and ``model_bw`` and project rows ``model_swing``, ``model_fc`` and ``model_sidelobe`` at every corner; the bench fails past six transistor transients.
   * - R24
     - serious
     - A ring-down with the tail off misses the pair's inversion charge, so a one-capacitor model runs 5 to 9% high in frequency while the pulse grows.
     - The model gets separate growth and decay capacitances under one smooth enable. At large swing the growing pulse was found to run about 2% above the small-signal growth frequency and above the decaying one, so C_G is the small-signal value less the share that a block pulse shows at large swing (``doc/failures.rst``).
     - Project rows ``model_fc`` and ``model_swing`` and row ``model_bw`` at every corner.
   * - R25
     - serious
     - Sidelobes taken beyond one bandwidth from the centre cannot fail for a sharp-peaked pulse.
     - Sidelobe rejection is taken beyond the first spectral minimum on each side, within two bandwidths of the centre, else from one bandwidth off the centre, with the rule used printed. The model's enable follows A's edges, moved to the quench and spread until its fall time matches the block pulse's.
     - Rows ``sidelobe`` and ``sidelobe_stretch`` and project row ``model_sidelobe``; ``tests/test_sidelobes.py`` (triangular envelope at 26.5 dB, Lorentzian without a minimum, swapped sides, distant minimum, bad input).
   * - R26
     - serious
     - A fixed 10 ps step in every 1 us run puts the first design's CI at 80 to 125 minutes on 2 cores.
     - The function, wake and three-period runs use truncation-error control with trtol = 1 and a 1 ns ceiling, which the idle time between pulses reaches, and the trim predicts its codes from at most six single pulses a channel.
     - ``make step-check`` (``doc/step_check.rst``) for every changed run kind; ``.ci/run`` prints its CPU seconds.
   * - R27
     - serious
     - The device form of the simulated extraction moves the frequency by 6%, and nothing recorded it: merged with ng the finger count, finger by finger as Magic writes it, and with W summed and ng left at 1 as the kit's KLayout LVS netlist writes a device.
     - The merge with ng the finger count stays, because the kit's MOS wrapper asks an extractor for ng and the junction areas; the datasheet states the difference as a model-form uncertainty of the frequency. The merge also keeps fingers of different widths apart.
     - ``make extraction-forms`` (``doc/extraction_forms.rst``); ``tests/test_merge_fingers.py`` (W/ng equal to the drawn finger width, junction areas and perimeters summed, unequal widths kept apart).
   * - R28
     - serious
     - Ideal supplies at the macro's pins and no decoupling on tx_core hide about 0.1 V of bounce through the package.
     - The fixture feeds VDD and VSS through 1 nH and 0.5 ohm a rail with the coil's centre tap inside; tx_core carries its own cap_cmim decoupling, drawn.
     - Project row ``droop`` (pulse bench, typical); every row runs with the network in place.
   * - R29
     - serious
     - Nothing ran the kit's 1.6 V terminal limits, and SW1, the pair and the off bank switches exceed them at 1.32 V.
     - The pulse bench saves every terminal of the macro's MOSFETs on each trimmed corner pulse and counts the devices over 1.6 V; the kit's SWSOA check runs on the same pulse as a cross-check, read from the transient alone (the operating point's Newton steps name nearly every device). The tail current now tracks the channel (R34).
     - Project row ``stress_devices`` at every corner; ``tests/test_stress.py``; ``tests/test_swsoa.py`` (a device at 1.7 V named, one at 1.5 V not, SWSOA set before the model library names nothing); ``make crossings`` at the trimmed codes and at TAIL 3.
   * - R30
     - serious
     - The trimmed pulses miss the IEEE 802.15.4 HRP transmit mask on 3494.4 MHz, on the high-side skirt at +400 MHz.
     - The pulse bench prints each trimmed pulse's margin to the mask at the nominal PCLK high time, at 0.2 ns either side and with the spectrum moved by 10 MHz each way. Shaping the pulse to meet it is later work with the 7-bit trim.
     - Project row ``hrp_mask`` at every corner (pending while it misses); ``tests/test_mask.py`` (triangular envelopes of 590, 620 and 556 MHz at 2.53, 0.62 and 4.47 dB, a pulse 60 MHz off centre, unequal skirts in both orders, bad spectra).
   * - R31
     - serious
     - The capacitance-only extraction leaves out the series resistance of TP, TN and the straps that carry tank current, about 1 ohm a side against the coil's 1.9 ohm.
     - TP, TN and those straps are drawn wide enough that each stays under 0.2 ohm from its drawn length and width and the kit's sheet resistance.
     - The datasheet's rail table; DRC and LVS of the widened rails in ``signoff/tx_core.toml``.
   * - R32
     - serious
     - Five wrong versions of the measurement code passed all 183 tests: the production trim with its FINE search after a TAIL move left out, the model's g_m halved, tr_tf_top taken from TAIL code 0, tail_step reduced by the smallest step instead of the largest, and the results table's distance to a limit with its sign flipped. The tank test's conductance check could not fail, because a parallel RLC has the same real admittance at every frequency.
     - Each reduction that turns runs into a figure is a pure function in ``kanrise`` with a known-answer test: the trim on synthetic dies whose frequency moves with TAIL, the model's parameters from fake block runs of known g_m, loss and capacitance, and the worst-channel and neighbour figures (``kanrise.pulse.tail_bracket``, ``tail_step``) and the results table's worst corner (``kanrise.records.worst_where``) on unequal values in both orders. The tank test adds a coil with series loss, whose conductance changes by 0.1 to 2% between sweep points.
     - Each mutant, applied to a scratch copy, fails the suite: the FINE search left out fails ``test_production_trim_searches_fine_again_after_a_tail_move`` (9 cases) and ``test_production_trim_takes_the_tank_bound``; g_m halved fails ``test_parameters_of_a_known_channel`` (5 cases); tr_tf_top from code 0 fails ``test_tail_bracket_reads_the_end_codes_and_the_worst_channel``; tail_step by the smallest step fails ``test_tail_step_is_the_largest_step_of_the_worst_channel``; the distance's sign flipped fails ``test_distance_grows_towards_and_past_each_limit`` and ``test_worst_where_picks_the_value_nearest_the_limit_in_either_order``; the resonance conductance taken at a sweep point fails ``test_resonance_with_a_frequency_dependent_loss`` (3 cases).
   * - R33
     - serious
     - The calibration's offset between continuous wave and pulse is not a channel constant but moves with TAIL and process.
     - A table over channel and TAIL taken at typical, calibration with SW1 held closed.
     - Pending with the 7-bit calibration (``fll_calibration`` in ``signoff/pending``).
   * - R34
     - serious
     - With the centre tap at VDD, a single-ended tank peak over 0.28 V takes every device on the tank past 1.6 V at 1.32 V, and one TAIL step of 1.33 to 1.46 in swing leaves no code between 200 mV at the antenna and that bound on some channels.
     - The production trim accepts only TAIL codes between 200 mV of swing and 0.25 V of tank peak over the supply at the trim conditions. The mirror gains two channel legs switched by CB0 and CB1 in series with their A switches, so each channel's four TAIL codes span its own range (200 to 320, 240 to 360 and 320 to 440 times 10 uA) in steps of 1.1 to 1.2, and the swing step falls under 1.3.
     - Rows ``stress_devices`` and ``tail_step``; ``tests/test_trim.py`` (codes over the tank bound, all over, both orders).
   * - R35
     - serious
     - Seven 12.8 us windows a channel at the trimmed TAIL code exceed 1 uJ with a buffer and divider.
     - Windows that grow with the bit.
     - Pending with the 7-bit calibration.
   * - R36
     - serious
     - The calibration logic routed with trim_dec would add about 2,000 MOSFETs to every transmit bench.
     - cal_fll routed alone and kept out of the transmit benches; the build prints each bench netlist's MOSFET count.
     - ``make counts`` (part of ``make all``) prints the counts; the calibration itself is pending.
   * - R37
     - minor
     - 20 to 40 pF of decoupling is most of tx_core's area again in cap_cmim, and a MOS capacitor leaks through its gate into the sleep row.
     - cap_cmim, with its value, dielectric and area in the datasheet.
     - Row ``sleep`` at fast_hot with the decoupling in place.
   * - R38
     - serious
     - On 3494.4 MHz the high-side -18 dB point of the mask needs a centring error under 373 - 0.64 B, which a 3-bit trim cannot give.
     - The bench prints the margin with the spectrum moved by 10 MHz each way; a trim target below nominal on that channel and the 7-bit centring are later work.
     - ``mask_margin_shift_db`` printed by the pulse bench at every corner; row ``hrp_mask``.
   * - R39
     - serious
     - The present fine bits are not binary: each switched node carries a parasitic that does not scale with the bit, so the carry step FINE 3 to 4 is 13 to 25% longer than the step that adds bit 0, and four bits below them can suit only one kind of step.
     - The top bits drawn as 1, 2 and 4 copies of one unit cell and the four new bits sized against that cell's weight.
     - Pending: the 7-bit bank and its record of bit weights and DNL are not built (``signoff/pending``).
   * - R40
     - serious
     - DNL under 1 LSB allows a die 1 LSB from both codes, and a prediction from the secant of two top codes or from pulses at other TAIL codes lands up to 1.6 codes short.
     - DNL of at most 0.5 LSB; the low bits predicted from the low bank's own weight, anchored on a pulse at the final TAIL and top code, and corrected along the secant of the low-code pulses.
     - ``kanrise.trim.production_trim7`` with known-answer tests on synthetic code maps (25% long carry, 15 MHz TAIL offsets, both ends of the span, bits half an LSB off), each failing above LSB/2 plus 1 MHz or on a third extra pulse. The bench does not call it until the bank is built.
   * - R41
     - serious
     - Two more pulses a channel for the 7-bit trim and a larger bank and decoder would take CI from about 4,300 to 6,400 to 8,700 CPU seconds.
     - Runs and MOSFETs counted before drawing; single pulses stop sooner after the quench; the build prints MOSFETs per bench.
     - Single pulses stop 3.5 ns after PCLK falls (12.7% fewer time points, mask margins within 0.01 dB of the 4.5 ns stop at typical) and fail when still ringing; function, wake and three-period runs step up to 1 ns between pulses; ``.ci/run`` prints CPU seconds per configuration (3,587 s for the 3-bit macro at 2a5564f alone on the machine; 4,740 s at 0d095d9 and 8,948 s for the 7-bit macro at 447800f, both beside two other simulations, so the 7-bit bank waits for fewer runs).
   * - R42
     - serious
     - The decay runs under the late growth, and the low carrier is the early growth; a capacitance switched in at the quench moves the decay further down, and a smaller pair runs into the tank bound.
     - Both levers dropped as first written; any carrier correction sized from each phase's measured carrier, sign included.
     - The pulse bench prints the carrier of the early growth, late growth and decay and the period across A's fall for each trimmed corner pulse (``kanrise.carrier``, with known-answer tests).
   * - R43
     - serious
     - One shaping for all channels leaves a window of a few MHz between the mask at the nominal t_hi and 500 MHz at t_hi + 0.2 ns.
     - A window budget for each channel written before drawing; each lever checked on the trimmed pulses before it is drawn.
     - ``make window-budget`` (``doc/window_budget.rst``) and ``make shape-levers`` (``doc/shape_levers.rst``); rows ``hrp_mask`` and ``bw_long`` at every corner; the levers tried are in ``doc/failures.rst``.
   * - R44
     - minor
     - At 1.32 V, 0 C and t_hi + 0.2 ns: 493.6 MHz (ss), 489.9 MHz (ff, wcs passives).
     - PTAT kick in transistors (two drives) trades these rows against the 3494.4 MHz mask.
     - Rows ``bw_long_high_ch1`` to ``_ch3`` (pending); ``make crossings``.
