import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kanrise import run_bench
from kanrise.symbols import classify, peak_to_peak, startup_time, window_energy
from kanrise.waveform import read_run

PATTERN = [1, 0, 1, 1, 1, 1, 0, 0, 1, 0]
PERIOD = 100e-9
RUN_OF_ONS = [2, 3, 4, 5]


def main():
    time, vout, edges = read_run("function.txt", len(PATTERN))

    on_energy, on_vpp, off_energy, startups = [], [], [], []
    for k, (bit, edge) in enumerate(zip(PATTERN, edges)):
        start, stop = k * PERIOD, (k + 1) * PERIOD
        energy = window_energy(time, vout, start, stop)
        if bit:
            on_energy.append(energy)
            on_vpp.append(peak_to_peak(time, vout, start, stop))
            startups.append(startup_time(time, vout, edge, edge + 20e-9))
        else:
            off_energy.append(energy)
        print(f"* symbol {k} data {bit}: energy {energy * 1e12:.4g} pJ")

    errors, wrong = classify(on_energy, on_vpp, off_energy)
    for kind, index, reason in wrong:
        print(f"* wrong {kind}-symbol {index}: {reason}")
    print(f"symbol_errors = {errors}")

    # a symbol that never reaches 30 mV leaves the figure out, so the row fails
    if None in startups:
        print("* start-up: an on-symbol never reached 30 mV")
    else:
        print(f"startup_ns = {max(startups) * 1e9:.4f}")

    run_vpp = [on_vpp[PATTERN[:i].count(1)] for i in RUN_OF_ONS]
    spread = (max(run_vpp) - min(run_vpp)) / np.mean(run_vpp)
    print(f"swing_spread_pct = {spread * 100:.3f}")
    print(f"vpp_min_mv = {min(on_vpp) * 1e3:.2f}")


if __name__ == "__main__":
    run_bench(main, "function")
