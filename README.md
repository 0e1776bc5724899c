# Kanrise

Kanrise is an on-off-keyed impulse-radio UWB transmitter macro in IHP SG13G2 low-voltage MOS at 1.2 V, for a body-worn sensor patch. It serves the three IEEE 802.15.4a low-band channels at 3494.4, 3993.6 and 4492.8 MHz. A NAND of the data bit and a 10 MHz pulse clock starts a quenched LC oscillator for the clock's high time. The antenna sees one pulse of near-triangular envelope for each data bit that is 1, and nothing for a 0. Between pulses the tail current is switched off, so the macro draws only leakage and its 10 uA bias current.

The generator is the two-switch quenched LC oscillator of Phan et al., "A 18-pJ/Pulse OOK CMOS Transmitter for Multiband UWB Impulse Radio" (IEEE Microwave and Wireless Components Letters, 2007), Section III. SW2 gates the tail current of an NMOS cross-coupled pair, and SW1 shorts the tank through R_D to quench it. The pulse rises by the oscillator's own growth and falls with the quench, and a 2-bit tail trim sets the rise against the fall.

```
                 +---------+  A, B: enable       +-------------------------------------+
  DATA --------->| ook_mod |-------------------->| tx_core                             |
  PCLK --------->|         |  K, KB: kick ------>|   tail_mirror  legs, SW2 on A       |
                 +---------+                     |   osc_core     pair, SW1 and R_D,   |---> OUTP
  BAND[1:0] ---->+----------+  CB[1:0] FE[8:0]   |                kick, Cc             |---> OUTN
  FINE[2:0] ---->| trim_dec |------------------->|   cap_bank     coarse, 3 x 3 fine   |   100 ohm
  TAIL[1:0] ---->|          |  TE[1:0]           +-------------------------------------+   antenna
                 +----------+                       ^ IBIAS            TP |  | TN
                                                                     coil, centre tap to VDD
```

## Results

Every figure below was simulated in ngspice 45 with the kit's models on the drawn core: tx_core is the merged extraction of its layout (capacitance only), and ook_mod and trim_dec are schematics. Each comes from one `.ci/run` on a clean clone of this revision, from the bench named in the last column. Typical is tt, 1.2 V and 27 C, after the production trim. The corners are slow_cold and slow_hot (ss, 1.08 V, 0 and 70 C) and fast_hot (ff, 1.32 V, 70 C), and the mismatch samples are 8 fixed seeds at typical. Each run writes the full table of every corner and mismatch sample to `build/signoff/kanrise/spec/table.md`.

| Figure | Specification | Typical | Worst over the corners | Bench |
|---|---|---|---|---|
| Symbol errors, pattern 1 0 1 1 1 1 0 0 1 0, 3993.6 MHz, untrimmed | 0 | 0 | 0 | function |
| Start-up, PCLK to 30 mV | at most 2.5 ns | 0.93 ns | 1.34 ns (slow_hot) | function |
| Start-up with mismatch, 8 samples | at most 2.5 ns | | 0.95 ns (sample 6) | function |
| Centre frequency error, 3494.4 MHz | within 60 MHz | 8.0 MHz | -11.5 MHz (fast_hot) | pulse |
| Centre frequency error, 3993.6 MHz | within 60 MHz | 10.4 MHz | -16.0 MHz (slow_hot) | pulse |
| Centre frequency error, 4492.8 MHz | within 60 MHz | 23.8 MHz | 23.8 MHz (typ) | pulse |
| Centre frequency error with mismatch, worst channel | within 60 MHz | | 26.3 MHz (4492.8 MHz, sample 5) | pulse |
| -10 dB bandwidth, 3494.4 MHz | at least 500 MHz | 590 MHz | 586 MHz (fast_hot) | pulse |
| -10 dB bandwidth, 3993.6 MHz | at least 500 MHz | 568 MHz | 563 MHz (fast_hot) | pulse |
| -10 dB bandwidth, 4492.8 MHz | at least 500 MHz | 556 MHz | 556 MHz (typ) | pulse |
| -10 dB bandwidth with mismatch, worst channel | at least 500 MHz | | 554 MHz (4492.8 MHz, sample 3) | pulse |
| Lower -10 dB edge, 3494.4 MHz | above 3100 MHz | 3208 MHz | 3190 MHz (fast_hot) | pulse |
| Energy per pulse, worst channel | at most 30 pJ | 15.4 pJ | | pulse |
| Output, smallest channel, slow corners | at least 120 mV pp | 263 mV pp | 230 mV pp (slow_hot) | pulse |
| Off symbol against on pulse, worst channel | at most -30 dB | -118 dB | -116 dB (slow_hot) | pulse |
| Sleep current, fast_hot | at most 1 uA | | 0.33 uA (fast_hot) | sleep |
| Sidelobe rejection (model) | at least 15 dB, stretch 20 dB | not built | | |
| Start-up of tx_core alone, 3993.6 MHz | at most 2.5 ns (project) | 0.94 ns | 1.64 ns (slow_hot) | core |
| t_r/t_f at the lowest TAIL code, smallest channel | at least 1 (project) | 1.17 | 1.10 (fast_hot) | pulse |
| t_r/t_f at the highest TAIL code, largest channel | at most 1 (project) | 0.82 | 0.83 (slow_cold) | pulse |
| Swing step to the neighbouring TAIL codes | at most 1.3 (project) | 1.45 (3993.6 MHz), unmet | | pulse |
| Bandwidth at t_hi + 0.2 ns, worst channel | at least 500 MHz (project) | 521 MHz | 521 MHz (4492.8 MHz, typ) | pulse |
| Lower edge at t_hi - 0.2 ns, 3494.4 MHz | above 3100 MHz (project) | 3194 MHz | 3175 MHz (slow_hot) | pulse |
| Swing spread over four on-symbols in a row | at most 5% (project) | 0.05% | 0.15% (slow_hot) | function |
| First pulse after wake-up against the third, swing | at most 5% (project) | 0.13% | 0.28% (slow_cold) | wake |
| First pulse after wake-up against the third, centre | at most 10 MHz (project) | 0.33 MHz | 0.33 MHz (typ) | wake |

The core row comes from `signoff/tx_core.toml` at typ, slow_hot (ss, 1.08 V, 70 C) and fast_cold (ff, 1.32 V, 0 C). The production trim picked these FINE codes (TAIL in brackets) in that run, with the residual at the trim conditions:

| Process | 3494.4 MHz | 3993.6 MHz | 4492.8 MHz |
|---|---|---|---|
| tt | 3 (2), +8.0 MHz | 3 (1), +10.4 MHz | 3 (1), +23.8 MHz |
| ss, res and cap wcs | 0 (2), +10.2 MHz | 1 (1), -6.5 MHz | 2 (1), -6.7 MHz |
| ff, res and cap bcs | 7 (2), -9.0 MHz | 6 (1), +3.2 MHz | 5 (0), +8.4 MHz |

The crossing runs (`doc/crossings.rst`) stay within 26.2 MHz of every channel and meet every row there. The one figure over its threshold is the forward bias of SW1's drain, 0.312 V at ff with cap wcs held at 1.32 V, which is listed in `signoff/pending`.

## CI time

`.ci/run` prints its wall time and the CPU seconds of its children. In this session, on one 8-core machine, the `.ci/run` of the first design (16f3c97) and that of this revision gave:

| Revision | Wall | CPU (user and system) |
|---|---|---|
| 16f3c97, schematic core | 1441 s | 8163 s |
| this revision, extracted core | 429 s | 2484 s |

This revision takes 0.30 of the first design's CPU seconds. The slowest bench is pulse, 230 to 240 s a corner (the trim takes 4 or 5 single pulses a channel) and about 58 s a mismatch sample. The function bench takes 49 to 64 s a run and the wake bench about 53 s.

A plot of the three trimmed pulses and their energy spectra at the typical corner is in `doc/pulses_typ.png`, drawn by `scripts/plot_pulses.py` from the typical folder of the pulse bench in that run, and the layout is in `doc/tx_core_layout.png`.

Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DATA | in | OOK bit, stable from 1 ns before PCLK rises until PCLK falls |
| PCLK | in | 10 MHz pulse clock, high time 2.9 ns ± 0.2 ns at the pin, edges 100 ps |
| IBIAS | in | 10 uA sunk from a source on VDD, removed in sleep, wake-up within 1 us |
| BAND[1:0] | in, static | 00 3494.4 MHz, 01 3993.6 MHz, 10 4492.8 MHz, 11 decoded as 01 |
| FINE[2:0] | in, static | fine code of the selected channel, a higher code lowers the frequency |
| TAIL[1:0] | in, static | tail current code, 240, 320, 400 and 480 times IBIAS by the mirror ratio |
| OUTP, OUTN | out | 100 ohm differential antenna, coupled through 0.25 pF a side |

## Use

On a clean clone, two commands do all set-up. Each builds what it needs when it is missing: the Python environment and the netlists for both, and the layout of tx_core and its extraction for the main job. The netlist of trim_dec comes from its routed design, so the netlists include a run of the OpenROAD flow (`make flow`, about a minute, described in `doc/decoder.rst`).

The main job, the production trim and the pulse measurements of all three channels at the typical corner, on the extracted core:

    make pulse-typ

The tests of the measurement and build code:

    make test

Longer runs that CI does not make are make targets that write their record into `doc/`:

| Target | Record |
|---|---|
| `make step-check` | `doc/step_check.rst`, every run kind with its step or trtol halved once |
| `make crossings` | `doc/crossings.rst`, function, sleep and trimmed pulses at the crossings, with peak tank voltages and junction forward bias |
| `make rd-sweep` | `doc/rd_sweep.rst`, fall time against SW1's resistors (schematic) |
| `make tail-fault-record` | `doc/tail_fault_run.txt`, the function bench with the planted tail fault |
| `make layout-plot` | `doc/tx_core_layout.png`, drawn with KLayout's Python module (`PYTHON_EXE`) |

## Layout

tx_core (mirror, core and bank) is drawn by `layout/tx_core.tcl` in Magic with the kit's device generators and explicit wires, one file for each block. `make layout` writes `build/layout/tx_core.gds`, and `layout/extblock.py` adds the EXTBlock layer that Magic leaves off the rppd resistors. The floorplan is symmetric about the TP/TN axis. The cross-coupled pair sits at the centre of the core block in common centroid (A B / B A), with SW1 and its resistors on the axis between the drain wires. The kick and coupling capacitors are mirrored pairs, and the bank is two mirrored halves with each bit's switch on the axis. The mirror sits below the core with its reference finger among the leg fingers, and TP and TN leave at the top edge on TopMetal2 for the coil.

`make extracted` runs `signoff extract` and merges the parallel gate fingers of its netlist into one instance each (`scripts/merge_fingers.py`), which turns 1,065 extracted MOSFETs into 77 and keeps every wiring capacitor. That netlist is the `extracted` view of tx_core in both configurations.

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
| `flow/` | the OpenROAD flow configuration of trim_dec, its constraints and the CDL step |
| `benches/` | ngspice decks, the pulse bench, and the logic and flow benches of trim_dec |
| `kanrise/` | spectrum, envelope, symbol and trim measurements |
| `scripts/` | finger merging, records outside CI and plots |
| `tests/` | tests of the measurement and build code, test inputs in `tests/cases/`, and the planted faults |
| `doc/` | design review, design failures, the trim decoder and recorded runs |
