# Kanrise

Kanrise is an on-off-keyed impulse-radio UWB transmitter macro in IHP SG13G2 low-voltage MOS at 1.2 V, for a body-worn sensor patch. It serves the three IEEE 802.15.4a low-band channels at 3494.4, 3993.6 and 4492.8 MHz. A NAND of the data bit and a 10 MHz pulse clock starts a quenched LC oscillator for the clock's high time. The antenna sees one pulse of near-triangular envelope for each data bit that is 1, and nothing for a 0. Between pulses the tail current is switched off, so the macro draws only leakage and its 10 uA bias current.

The generator is the two-switch quenched LC oscillator of Phan et al., "A 18-pJ/Pulse OOK CMOS Transmitter for Multiband UWB Impulse Radio" (IEEE Microwave and Wireless Components Letters, 2007), Section III. SW2 gates the tail current of an NMOS cross-coupled pair, and SW1 shorts the tank through R_D to quench it. The pulse rises by the oscillator's own growth and falls with the quench, and a 2-bit tail trim sets the rise against the fall. The tail current follows the channel, because the coarse bits that select the channel also switch two legs of the mirror, so the four TAIL codes of each channel cover that channel's own process range in steps of 1.1 to 1.2. The production trim keeps the tank's peak within a bound that holds every device under the kit's 1.6 V at 1.32 V, and the macro carries 24 pF of its own decoupling.

```
                 +---------+  A, B: enable       +-------------------------------------+
  DATA --------->| ook_mod |-------------------->| tx_core                             |
  PCLK --------->|         |  K, KB: kick ------>|   tail_mirror  legs, SW2 on A, CB   |
                 +---------+                     |   osc_core     pair, SW1 and R_D,   |---> OUTP
  BAND[1:0] ---->+----------+  CB[1:0] FE[8:0]   |                kick, Cc             |---> OUTN
  FINE[2:0] ---->| trim_dec |------------------->|   cap_bank     coarse, 3 x 3 fine   |   100 ohm
  TAIL[1:0] ---->|          |  TE[1:0]           +-------------------------------------+   antenna
                 +----------+                       ^ IBIAS            TP |  | TN
                                                                     coil, centre tap to VDD
```

## Results

Every figure below comes from the `.ci/run` of d292ac6 on a clean clone, simulated in ngspice 45 with the kit's models. "extracted" rows run tx_core as the merged extraction of its layout (capacitance only), ook_mod as its schematic and trim_dec as its routed netlist, with the macro fed through 1 nH and 0.5 ohm a rail. "model" rows come from the Verilog-A resonator model (`doc/model.rst`), fitted at the same corner. Typical is tt, 1.2 V and 27 C, after the production trim. The corners are slow_cold and slow_hot (ss, 1.08 V, 0 and 70 C) and fast_hot (ff, 1.32 V, 70 C), and the samples are 8 fixed mismatch seeds at typical. The table was written by `scripts/results_table.py` from that run's `build/signoff/kanrise/spec/values.csv`, which also gives `doc/results.rst`, the table of every corner in the datasheet (`doc/datasheet.rst`).

| Row | Limit | Typical | Worst over corners and samples | Source |
|---|---|---|---|---|
| `function_typ` | at most 0 | 0 | 0 (typ) | extracted |
| `function` | at most 0 | 0 | 0 (typ) | extracted |
| `startup` | at most 2.5 ns | 1.067 | 1.6 (slow_hot) | extracted |
| `startup_mismatch` | at most 2.5 ns |  | 1.209 (typ sample 1) | extracted |
| `fc_ch1` | -60 to 60 MHz | 1.16 | 13.83 (fast_hot) | extracted |
| `fc_ch2` | -60 to 60 MHz | 7.47 | 7.47 (typ) | extracted |
| `fc_ch3` | -60 to 60 MHz | 6.09 | -34.27 (slow_hot) | extracted |
| `fc_ch1_mismatch` | -60 to 60 MHz |  | 5.07 (typ sample 4) | extracted |
| `fc_ch2_mismatch` | -60 to 60 MHz |  | 13.06 (typ sample 7) | extracted |
| `fc_ch3_mismatch` | -60 to 60 MHz |  | 12.79 (typ sample 4) | extracted |
| `bw_ch1` | at least 500 MHz | 563.2 | 556.4 (fast_hot) | extracted |
| `bw_ch2` | at least 500 MHz | 549.5 | 546.1 (fast_hot) | extracted |
| `bw_ch3` | at least 500 MHz | 542.1 | 541.9 (fast_hot) | extracted |
| `f_low_ch1` | at least 3100 MHz | 3214 | 3207 (slow_hot) | extracted |
| `bw_ch1_mismatch` | at least 500 MHz |  | 559.7 (typ sample 7) | extracted |
| `bw_ch2_mismatch` | at least 500 MHz |  | 544.7 (typ sample 4) | extracted |
| `bw_ch3_mismatch` | at least 500 MHz |  | 538.8 (typ sample 4) | extracted |
| `f_low_ch1_mismatch` | at least 3100 MHz |  | 3209 (typ sample 2) | extracted |
| `energy` | at most 30 pJ | 14.61 | 14.61 (typ) | extracted |
| `vpp_slow` | at least 120 mV |  | 235.9 (slow_hot) | extracted |
| `off_on` | at most -30 dB | -102 | -98.42 (fast_hot) | extracted |
| `sleep` | at most 1 uA |  | 0.3217 (fast_hot) | extracted |
| `sidelobe` | at least 15 dB | 20.54 | 20.54 (typ) | model |
| `sidelobe_stretch` | at least 20 dB | 20.54 | 20.54 (typ) | model |
| `model_bw` | at most 10 % | 3.324 | 5.546 (slow_hot) | model |
| `logic_bench` | at most 0 | 0 | 0 (typ) | RTL and routed gates |
| `logic_reset` | at most 0 | 0 | 0 (typ) | RTL and routed gates |
| `flow_setup` | at least 0 ns | 58.57 | 58.57 (typ) | routed design |
| `flow_hold` | at least 0 ns | 40.12 | 40.12 (typ) | routed design |
| `flow_route` | at most 0 | 0 | 0 (typ) | routed design |
| `swing_flatness` | at most 5 % | 0.13 | 0.316 (slow_hot) | extracted |
| `wake_swing` | at most 5 % | 0.434 | 1.351 (slow_cold) | extracted |
| `wake_fc` | at most 10 MHz | 0.079 | 0.183 (fast_hot) | extracted |
| `tr_tf_bottom` | at least 1 | 1.306 | 1.194 (fast_hot) | extracted |
| `tr_tf_top` | at most 1 | 0.923 | 0.942 (slow_cold) | extracted |
| `tail_step` | at most 1.3 | 1.254 | 1.254 (typ) | extracted |
| `bw_long_ch1` | at least 500 MHz | 525.9 | 521.6 (fast_hot) | extracted |
| `bw_long_ch2` | at least 500 MHz | 520.6 | 515.6 (fast_hot) | extracted |
| `bw_long_ch3` | at least 500 MHz | 507.7 | 507.7 (typ) | extracted |
| `bw_long_high_ch1` | at least 500 MHz |  | 496.4 (slow_cold temp=0 vdd=1.32) | extracted |
| `bw_long_high_ch2` | at least 500 MHz |  | 496.8 (slow_cold temp=0 vdd=1.32) | extracted |
| `bw_long_high_ch3` | at least 500 MHz |  | 493.6 (slow_cold temp=0 vdd=1.32) | extracted |
| `f_low_short_ch1` | at least 3100 MHz | 3196 | 3193 (slow_hot) | extracted |
| `model_swing` | -15 to 15 % | -5.537 | -8.407 (slow_hot) | model |
| `model_swing_typ` | -15 to 15 % | -5.537 | -5.537 (typ) | model |
| `model_fc` | -20 to 20 MHz | -12.66 | -12.66 (typ) | model |
| `model_sidelobe` | -2 to 2 dB | -1.239 | -1.629 (slow_cold) | model |
| `droop` | at most 50 mV | 30.22 | 30.22 (typ) | extracted |
| `stress_devices` | at most 0 | 0 | 0 (typ) | extracted |
| `hrp_mask` | at least 0 dB | -0.57 | -2.11 (slow_hot) | extracted |

Every row is met except the project row `hrp_mask`, the margin to the IEEE 802.15.4 HRP transmit mask, which misses by 0.18 to 2.11 dB on the worst channel (-2.11 dB at slow_hot), and the project rows `bw_long_high_ch1` to `_ch3`, the bandwidth at the longest PCLK high time (3.3 ns) at 1.32 V and 0 C on typical and slow transistors, which every channel misses with slow transistors (496.4, 496.8 and 493.6 MHz) and 4492.8 MHz with typical ones (498.0 MHz). All four stand in `signoff/pending`. At 1.32 V and 0 C the pulse starts sooner after the enable rises, partly because the kick's charge follows the supply (8.6 of the 21.3 MHz that 4492.8 MHz loses from 1.08 to 1.32 V at ss and 0 C), and a kick swing from a PTAT reference, tried in transistors with two drives, met these rows at no kick size without the mask on 3494.4 MHz falling by more than a tenth, so after three recorded attempts the rows stand unmet (Design failures, Bandwidth at 1.32 V and 0 C). The PCLK high time went from 2.9 to 3.1 ns for the mask, which narrowed every pulse by about 40 MHz and moved the worst margin from -4.56 to -2.11 dB, and costs about 6% of energy per pulse (14.62 pJ against 13.80 pJ on 3494.4 MHz at typ). The bandwidth window that the mask leaves between the corners is recorded in `doc/window_budget.rst`, and the levers that missed in `doc/failures.rst`. The production trim still uses the 3-bit fine bank. A 7-bit bank, its decoder and the 7-bit trim are on the branch land7 and not yet in main (pending `fine_bank_7bit`): a clean-clone CI of 447800f there met every row but `hrp_mask` (-0.97 dB at slow_hot) and the project row `model_sidelobe` (-2.171 dB at slow_cold), and took 8,948 CPU seconds. No MOSFET of the macro exceeds the kit's 1.6 V on any terminal pair at any corner of the run (`stress_devices`).

The plots in `doc/` were drawn from the run of 0d095d9: the trimmed pulses and their spectra (`pulses_typ.png`, `scripts/plot_pulses.py`), the supply current and the macro's supply during a pulse (`supply_typ.png`, `scripts/plot_supply.py`), the model's PRBS PSD with the FCC indoor mask (`prbs_psd.png`, `scripts/plot_psd.py`), figures against corner (`corners.png`, `scripts/plot_corners.py`) and the layout (`tx_core_layout.png`, `make layout-plot`).

## CI time

`.ci/run` prints its wall time, the CPU seconds of its children (bash `times`) and the wall and CPU seconds of each configuration. The `.ci/run` of d292ac6 ran from a clean clone with an empty HOME on an 8-core machine with nothing else running:

| Part | Wall | CPU (user and system) |
|---|---|---|
| `signoff/kanrise.toml` | 775 s | 4350 s |
| `signoff/tx_core.toml` | 31 s | 85 s |
| whole `.ci/run`, build and tests included | 908 s | 4544 s |

The rows at 1.32 V and 0 C run the pulse bench in its `--long` mode (bench `pulse_long`), the trim and the pulse at the longest PCLK high time alone, 19 ngspice runs where the whole bench makes 27. In the same session the `.ci/run` of ab62be9, which ran the whole pulse bench there, took 5,074 CPU seconds, so the mode saves about 10% of CI. The runs of 2a5564f (3,587 s), 6a12af9 (3,853 s) and b58a0ac (4,383 s) were made in earlier sessions, so no ratio is claimed against them.

Single pulses stop 3.5 ns after PCLK falls, and the bench fails a pulse still above 1% of its peak at the stop. The function, wake and three-period runs keep truncation-error control with trtol 1 but let the step grow to 1 ns in the idle time between pulses, which takes a function run of the 7-bit netlist from 27,512 to 12,004 time points and a three-period run from 7,958 to 3,320, in scratch runs at typical and slow_hot, with start-up unchanged, swing within 0.15% and energy within 0.04%. The slowest bench is pulse, about 25 ngspice runs a corner (trim pulses, the corner pulse with every terminal of the macro saved, the long and short PCLK high times and the three-period run). The CI run of 447800f on land7 (7-bit bank, 321 MOSFETs in the macro against 181) took 8,948 CPU seconds beside the same two simulations as the run of 0d095d9, 1.89 times as many.

Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DATA | in | OOK bit, stable from 1 ns before PCLK rises until PCLK falls |
| PCLK | in | 10 MHz pulse clock, high time 3.1 ns ± 0.2 ns at the pin, edges 100 ps |
| IBIAS | in | 10 uA sunk from a source on VDD, removed in sleep, wake-up within 1 us |
| BAND[1:0] | in, static | 00 3494.4 MHz, 01 3993.6 MHz, 10 4492.8 MHz, 11 decoded as 01 |
| FINE[2:0] | in, static | fine code of the selected channel, a higher code lowers the frequency |
| TAIL[1:0] | in, static | tail current code: 200, 240, 280 and 320 times IBIAS on 4492.8 MHz, 40 more on 3993.6 MHz and 120 more on 3494.4 MHz |
| OUTP, OUTN | out | 100 ohm differential antenna, coupled through 0.25 pF a side |

## Use

The machine needs, on its PATH, ngspice 45, xschem, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD and the project's sign-off command `signoff`, with Python 3.11 or later and its venv module. `PDK_ROOT` must name the folder that holds the IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`), `FLOW_HOME` the OpenROAD flow scripts' `flow` folder, and `PYTHON_EXE` a Python with KLayout's module, for the layout plot alone. The Python packages in `requirements.txt` (numpy 2 or later, scipy, pytest and matplotlib) are installed into `.venv` by the build. `.ci/run` installs the Debian packages it needs and sets `PDK_ROOT` to `/opt/pdk` where it is unset.

On a clean clone, two commands do all set-up. Each builds what it needs when it is missing: the Python environment and the netlists for both, and the layout of tx_core and its extraction for the main job. The netlist of trim_dec comes from its routed design, so the netlists include a run of the OpenROAD flow (`make flow`, about a minute, described in `doc/decoder.rst`).

The main job, the production trim and the pulse measurements of all three channels at the typical corner, on the extracted core:

    make pulse-typ

It prints every row that the pulse bench judges, and exits non-zero while one of them misses, as `hrp_mask` does now. The run leaves its decks, ngspice logs and tables in `build/signoff/kanrise.sim.pulse/spec/pulse/typ/`, with the bench's own printout in `command.log` there, and the figures in `build/signoff/kanrise.sim.pulse/spec/values.csv` and `table.md`. The bench takes about 6 minutes of one core; `signoff sim` keeps the bench's standard error in `command.log`, so the progress line of each ngspice run (`* ngspice run N: deck`) can be followed with `tail -f` on that file.

The tests of the measurement and build code:

    make test

Longer runs that CI does not make are make targets that write their record into `doc/`:

| Target | Record |
|---|---|
| `make step-check` | `doc/step_check.rst`, every run kind with its step or trtol halved once |
| `make model-step` | `doc/model_step.rst`, the model's single pulses and PRBS trains with the step halved, from a model bench run (`RUN=folder`, CI's typical folder by default) |
| `make crossings` | `doc/crossings.rst`, function, sleep and trimmed pulses at the crossings, with peak tank voltages and junction forward bias |
| `make rd-sweep` | `doc/rd_sweep.rst`, fall time against SW1's resistors (schematic) |
| `make tail-fault-record` | `doc/tail_fault_run.txt`, the function bench with the planted tail fault |
| `make extraction-forms` | `doc/extraction_forms.rst`, one pulse a channel at typical in three device forms of the extraction |
| `make layout-plot` | `doc/tx_core_layout.png`, drawn with KLayout's Python module (`PYTHON_EXE`) |
| `make window-budget` | `doc/window_budget.rst`, the PCLK high times at which each channel passes the transmit mask at every corner against those that keep 500 MHz at t_hi + 0.2 ns, from pulse bench runs at the four corners (`PULSE_RUNS`, CI's folders by default, `RUNS_AT` their revision) |
| `make shape-levers` | `doc/shape_levers.rst`, a quench ramp applied to the trimmed pulses of the same runs at typ and slow_hot |

## Layout

tx_core (decoupling, mirror, core and bank, 92 um by 557.1 um) is drawn by `layout/tx_core.tcl` in Magic with the kit's device generators and explicit wires, one file for each block, which share the drawing procedures of `layout/draw.tcl`. `make layout` writes `build/layout/tx_core.gds`, and `layout/extblock.py` adds the EXTBlock layer that Magic leaves off the rppd resistors. The floorplan is symmetric about the TP/TN axis. The cross-coupled pair sits at the centre of the core block in common centroid (A B / B A), with SW1 and its resistors on the axis between the drain wires. The kick and coupling capacitors are mirrored pairs, and the bank is two mirrored halves with each bit's switch on the axis. The mirror sits below the core with its reference finger among the leg fingers, and its channel switches sit between its tail bus and its top edge. TP and TN run on TopMetal2 rails 29.9 um wide from the core to the coil ports at the top edge, and the 24 pF of cap_cmim decoupling sits below the mirror, at the far end from the coil. TP, TN and the straps that carry tank current stay under 0.2 ohm from their drawn size and the kit's sheet resistance (datasheet, Tank rails and straps).

`make extracted` runs `signoff extract` and merges the parallel gate fingers of its netlist into one instance each (`scripts/merge_fingers.py`), which turns 1,040 extracted MOSFETs into 83 and keeps every wiring capacitor. Each merged instance carries the finger count as ng and the summed junction areas, the form that the kit's MOS wrapper asks of an extractor; `make extraction-forms` records how far the other forms move the pulse (`doc/extraction_forms.rst`). That netlist is the `extracted` view of tx_core in both configurations, and `make counts` (part of `make all`) prints the MOSFET count of each bench's netlist.

## Sign-off

The project needs the `signoff` tool, which CI runs on every configuration in `signoff/` (`.ci/run`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The limits in `signoff/kanrise.limits.toml` are the specification's and are copied unchanged.

| Configuration | Kind | Holds |
|---|---|---|
| `signoff/kanrise.toml` | models | every row of the specification, with ook_mod as a schematic, trim_dec as its routed netlist and tx_core as its merged extraction |
| `signoff/tx_core.toml` | analog | DRC, LVS and extraction of the drawn core, and its start-up on its own (bench `core`) at typ, slow_hot and fast_cold |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: ook_mod, tail_mirror, osc_core, cap_bank |
| `layout/` | the Magic Tcl layout of tx_core, one file a block, and the EXTBlock step |
| `spice/` | tx_core, the top level kanrise_tx and the coil model |
| `rtl/` | trim_dec in SystemVerilog |
| `model/` | the Verilog-A resonator model, compiled by `make model` |
| `flow/` | the OpenROAD flow configuration of trim_dec, its constraints and the CDL step |
| `benches/` | ngspice decks, the pulse and model benches, and the logic and flow benches of trim_dec |
| `kanrise/` | the single-pulse bench, spectrum, transmit masks, sidelobe, envelope, tank, symbol, device-stress, SOA-log and trim measurements, and the model's parameters |
| `scripts/` | finger merging, MOSFET counts, records outside CI and plots |
| `tests/` | tests of the measurement and build code, test inputs in `tests/cases/`, and the planted faults |
| `doc/` | the datasheet, the model and the trim decoder, design review, design failures and recorded runs |
