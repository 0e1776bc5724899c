#!/usr/bin/env python3
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise.pulse import CHANNELS, T_HIGH, TRIM_TEMP, TRIM_VDD, deck_name
from kanrise.spectrum import energy_spectrum
from kanrise.waveform import read_table


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/kanrise/spec/pulse/typ")
    with open(os.path.join(run, "command.log")) as handle:
        log = handle.read()
    figure, (wave, spectrum) = plt.subplots(2, 1, figsize=(7, 6))
    for channel, target in CHANNELS.items():
        name = f"{target / 1e6:.1f} MHz"
        fine = int(re.search(rf"trim_ch{channel}_fine = (\d+)", log).group(1))
        tail = int(re.search(rf"trim_ch{channel}_tail = (\d+)", log).group(1))

        # the typical corner's own pulse, at the trim conditions
        path = os.path.join(run, deck_name("single", channel, fine, tail, T_HIGH, TRIM_VDD, TRIM_TEMP) + ".txt")
        table = read_table(path, ["vout"])
        time, vout = table["time"], table["vout"]
        wave.plot(time * 1e9, vout * 1e3 + (channel - 2) * 400, lw=0.7, label=name)
        f, density = energy_spectrum(time, vout)
        keep = (f > 1e9) & (f < 8e9)
        spectrum.plot(f[keep] / 1e9, 10 * np.log10(density[keep] / density.max()), lw=0.8, label=name)
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("OUTP - OUTN (mV, offset)")
    wave.legend(loc="upper right", fontsize=8)
    spectrum.set_xlabel("frequency (GHz)")
    spectrum.set_ylabel("energy spectrum (dB)")
    spectrum.set_ylim(-50, 3)
    spectrum.axhline(-10, color="grey", lw=0.5)
    spectrum.legend(loc="upper right", fontsize=8)
    figure.suptitle("Single pulses after trim, typical corner, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "pulses_typ.png"), dpi=80)


if __name__ == "__main__":
    main()
