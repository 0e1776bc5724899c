#!/usr/bin/env python3
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError
from kanrise.pulse import CHANNELS
from kanrise.spectrum import fcc_indoor_mask_dbm_mhz

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")


def read_psd(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 100:
        raise MeasurementError(f"{path}: expected three columns of a PSD record")
    return data[:, 0], data[:, 2]


def main():
    base = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/kanrise/spec/model")
    figure, axes = plt.subplots(3, 1, figsize=(7, 8), sharex=True)
    f_mask = np.linspace(1.0e9, 12e9, 2000)
    for axis, (channel, target) in zip(axes, CHANNELS.items()):
        name = f"{target / 1e6:.1f} MHz"
        for corner in CORNERS:
            f, level = read_psd(os.path.join(base, corner, f"psd_ch{channel}.txt"))
            keep = f >= 1e9
            axis.plot(f[keep] / 1e9, level[keep], lw=0.7, label=corner)
        axis.plot(f_mask / 1e9, fcc_indoor_mask_dbm_mhz(f_mask), color="black", lw=1.0, label="FCC indoor")
        axis.set_ylabel("dBm/MHz")
        axis.set_ylim(-110, -35)
        axis.set_title(f"{name}, 127-bit PRBS at 10 MHz", fontsize=9)
        axis.grid(lw=0.3)
    axes[0].legend(loc="upper right", fontsize=7, ncol=2)
    axes[-1].set_xlabel("frequency (GHz)")
    figure.suptitle("Welch PSD of the resonator model into 100 ohm, trimmed codes at each corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "prbs_psd.png"), dpi=80)


if __name__ == "__main__":
    main()
