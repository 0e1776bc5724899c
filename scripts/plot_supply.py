#!/usr/bin/env python3
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise.pulse import CHANNELS, EDGE, RAILS, T_HIGH, TRIM_TEMP, TRIM_VDD, deck_name
from kanrise.waveform import read_table

# the first period of the three-period run, from just before PCLK rises
WINDOW = (EDGE - 0.5e-9, EDGE + 12e-9)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/kanrise/spec/pulse/typ")
    with open(os.path.join(run, "command.log")) as handle:
        log = handle.read()
    figure, (current, rail) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for channel, target in CHANNELS.items():
        name = f"{target / 1e6:.1f} MHz"
        fine = int(re.search(rf"trim_ch{channel}_fine = (\d+)", log).group(1))
        tail = int(re.search(rf"trim_ch{channel}_tail = (\d+)", log).group(1))
        path = os.path.join(run, deck_name("periods", channel, fine, tail, T_HIGH, TRIM_VDD, TRIM_TEMP) + ".txt")
        table = read_table(path, ["supply", *RAILS])
        time = table["time"]
        keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
        current.plot(time[keep] * 1e9, table["supply"][keep] * 1e3, lw=0.8, label=name)
        rail.plot(time[keep] * 1e9, (table[RAILS[0]] - table[RAILS[1]])[keep] * 1e3, lw=0.8, label=name)
    current.set_ylabel("supply current (mA)")
    current.legend(loc="upper right", fontsize=8)
    rail.set_ylabel("macro VDD - VSS (mV)")
    rail.set_xlabel("time (ns)")
    figure.suptitle("Supply of one pulse behind 1 nH and 0.5 ohm a rail, typical corner, extracted core",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "supply_typ.png"), dpi=80)


if __name__ == "__main__":
    main()
