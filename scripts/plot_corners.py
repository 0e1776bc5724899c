#!/usr/bin/env python3
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
PANELS = (
    ("centre frequency error (MHz)", ("fc_ch1", "fc_ch2", "fc_ch3"), (-60, 60)),
    ("-10 dB bandwidth (MHz)", ("bw_ch1", "bw_ch2", "bw_ch3"), (500,)),
    ("start-up, PCLK to 30 mV (ns)", ("startup",), (2.5,)),
    ("sidelobe rejection, model (dB)", ("sidelobe",), (15, 20)),
    ("model against transistors (%)", ("model_bw", "model_swing"), (-15, 10, 15)),
    ("model against transistors, centre (MHz)", ("model_fc",), (-20, 20)),
)
LABELS = {"fc_ch1": "3494.4 MHz", "fc_ch2": "3993.6 MHz", "fc_ch3": "4492.8 MHz",
          "bw_ch1": "3494.4 MHz", "bw_ch2": "3993.6 MHz", "bw_ch3": "4492.8 MHz",
          "model_bw": "bandwidth", "model_swing": "swing"}


def read_values(path):
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            if entry["where"] in CORNERS and entry["value"] != "":
                values[(entry["row"], entry["where"])] = float(entry["value"])
    return values


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/kanrise/spec/values.csv")
    values = read_values(path)
    figure, axes = plt.subplots(3, 2, figsize=(9, 8))
    for axis, (title, rows, limits) in zip(axes.flat, PANELS):
        for row in rows:
            missing = [corner for corner in CORNERS if (row, corner) not in values]
            if missing:
                raise MeasurementError(f"{path}: no {row} at {', '.join(missing)}")
            axis.plot(range(len(CORNERS)), [values[(row, corner)] for corner in CORNERS], "o-", ms=4,
                      label=LABELS.get(row, row))
        for limit in limits:
            axis.axhline(limit, color="grey", lw=0.6, ls="--")
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
        axis.set_title(title, fontsize=9)
        axis.grid(lw=0.3)
        if len(rows) > 1:
            axis.legend(fontsize=7)
    figure.suptitle("Figures against corner, extracted core (model rows from the resonator model)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "corners.png"), dpi=80)


if __name__ == "__main__":
    main()
