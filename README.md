# Kanrise

Kanrise is an on-off-keyed impulse-radio UWB transmitter macro in IHP SG13G2 low-voltage MOS at 1.2 V, for a body-worn sensor patch. It serves the three IEEE 802.15.4a low-band channels at 3494.4, 3993.6 and 4492.8 MHz. A NAND of the data bit and a 10 MHz pulse clock starts a quenched LC oscillator for the clock's high time. The antenna sees one pulse of near-triangular envelope for each data bit that is 1, and nothing for a 0. Between pulses the tail current is switched off, so the macro draws only leakage and its 10 uA bias current.

The generator is the two-switch quenched LC oscillator of Phan et al., "A 18-pJ/Pulse OOK CMOS Transmitter for Multiband UWB Impulse Radio" (IEEE Microwave and Wireless Components Letters, 2007), Section III. SW2 gates the tail current of an NMOS cross-coupled pair, and SW1 shorts the tank through R_D to quench it. The pulse rises by the oscillator's own growth and falls with the quench, and a 2-bit tail trim sets the rise against the fall.

```
                 +---------+  A, B: pulse enable   +-----------------------------------+
  DATA --------->| ook_mod |--------------------->| tx_core                           |
  PCLK --------->|         |  K, KB: kick drive -->|   tail_mirror  legs, SW2 on A      |
                 +---------+                      |   osc_core     pair, SW1 + R_D,    |---> OUTP
  BAND[1:0] ---->+----------+ CB[1:0] FE[8:0]     |                kick, Cc            |---> OUTN
  FINE[2:0] ---->| trim_dec |-------------------->|   cap_bank     coarse, 3 x 3 fine  |   100 ohm
  TAIL[1:0] ---->|          | TE[1:0]             +-----------------------------------+   antenna
                 +----------+                       ^ IBIAS           TP | | TN
                                                                     coil, centre tap to VDD
```

## Results

The figures below are from the schematic (no layout is drawn yet), simulated in ngspice 45 with the kit's models. Each comes from the `signoff run signoff/kanrise.toml` run of CI named in the last column, at the typical corner (tt, 1.2 V, 27 C) after the production trim, unless the row says otherwise. The full table of every corner and mismatch sample is written to `spec/table.md` by each run.

RESULTS_TABLE

Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DATA | in | OOK bit, stable from 1 ns before PCLK rises until PCLK falls |
| PCLK | in | 10 MHz pulse clock, high time 2.9 ns ± 0.2 ns at the pin, edges 100 ps |
| IBIAS | in | 10 uA sunk from a source on VDD, removed in sleep; wake-up 1 us |
| BAND[1:0] | in, static | 00 3494.4 MHz, 01 3993.6 MHz, 10 4492.8 MHz, 11 decoded as 01 |
| FINE[2:0] | in, static | fine code of the selected channel, a higher code lowers the frequency |
| TAIL[1:0] | in, static | tail current code, 240, 320, 400 and 480 times IBIAS by the mirror ratio |
| OUTP, OUTN | out | 100 ohm differential antenna, coupled through 0.25 pF a side |

## Use

Set-up, from a clean clone (installs the Python packages and builds the netlists from the xschem schematics and the decoder's RTL):

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && make netlists

The main job, the production trim and the pulse measurements of all three channels at the typical corner:

    make pulse-typ

The tests of the measurement code:

    make test

`make step-check` halves the simulation steps once and writes `doc/step_check.rst`, and `make tail-fault-record` reruns the function bench with the planted tail fault and writes `doc/tail_fault_run.txt`. Neither runs in CI.

## Sign-off

The project needs the `signoff` tool, which CI runs on every configuration in `signoff/` (`.ci/run`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The limits in `signoff/kanrise.limits.toml` are the specification's and are copied unchanged.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: ook_mod, tail_mirror, osc_core, cap_bank |
| `spice/` | tx_core, the top level kanrise_tx and the coil model |
| `rtl/` | trim_dec in SystemVerilog and its Yosys script |
| `benches/` | ngspice decks and the pulse bench |
| `kanrise/` | spectrum, envelope, symbol and trim measurements |
| `tests/` | tests of the measurement code, and the planted faults |
| `doc/` | design review, design failures and recorded runs |
