#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench
from kanrise.bank import BITS, bank_steps
from kanrise.pulse import CHANNELS
from kanrise.records import revision

FOLDER = os.path.join("build", "bank_steps")
CONFIG = os.path.join(FOLDER, "check.toml")
RECORD = os.path.join("doc", "bank_steps.rst")
COMMAND = "make bank-steps"
LIMIT = 0.5

# name: process, vdd, temp, passives; the corners of CI come from signoff/kanrise.toml
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
CROSSINGS = {
    "slow_cold_high": ("ss", 1.32, 0, "wcs"),
    "fast_hot_low": ("ff", 1.08, 70, "bcs"),
    "fast_cold": ("ff", 1.32, 0, "bcs"),
    "ss_bcs_low": ("ss", 1.08, 27, "bcs"),
    "ss_bcs_high": ("ss", 1.32, 27, "bcs"),
    "ff_wcs_low": ("ff", 1.08, 27, "wcs"),
    "ff_wcs_high": ("ff", 1.32, 27, "wcs"),
}
CONDITIONS = {
    "typ": "tt, 1.2 V, 27 C",
    "slow_cold": "ss, 1.08 V, 0 C, passives wcs",
    "slow_hot": "ss, 1.08 V, 70 C, passives wcs",
    "fast_hot": "ff, 1.32 V, 70 C, passives bcs",
    **{name: f"{p}, {v} V, {t} C, passives {r}" for name, (p, v, t, r) in CROSSINGS.items()},
}


def write_config():
    os.makedirs(os.path.join(ROOT, FOLDER), exist_ok=True)
    lines = ['include = "signoff/kanrise.toml"', 'name = "kanrise_bank_steps"', ""]
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"', ""]
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write("\n".join(lines))


def read_printout(path):
    """Figures that the bank bench printed, 'name = value' a line."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: the bank bench left no printout")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{path}: unreadable line {line.strip()!r}") from None
    return figures


def channel_steps(figures, channel):
    names = [f"bank_off_ch{channel}_ff"] + [f"bank_w{bit}_ch{channel}_ff" for bit in range(BITS)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the bank bench's printout")
    off, *weights = (figures[name] * 1e-15 for name in names)
    return off, weights, bank_steps(off, weights)


def run_corner(corner):
    """One bench run at the corner. The figures are read from the bench's own printout, since
    signoff sim shortens its summary line; a missed row still gives them."""
    out = os.path.join(FOLDER, corner)
    log = os.path.join(ROOT, out, "spec", "bank", corner, "command.log")
    if os.path.exists(log):
        os.remove(log)
    subprocess.run(["signoff", "sim", CONFIG, "bank", "--corner", corner, "--samples", "0", "--out", out],
                   cwd=ROOT, capture_output=True, text=True)
    printout = read_printout(log)
    if "bank_dnl_lsb" not in printout:
        raise MeasurementError(f"bank at {corner}: the bench printed no bank_dnl_lsb, see {log}")
    return corner, {channel: channel_steps(printout, channel) for channel in CHANNELS}


def step_block(steps):
    """The 127 steps of one channel in MHz with their DNL in LSB, eight codes a line."""
    lines = []
    for start in range(0, len(steps.step), 8):
        codes = range(start, min(start + 8, len(steps.step)))
        lines.append(f"   {start:3d}-{codes[-1] + 1:3d}  " + " ".join(f"{steps.step[k] / 1e6:6.3f}" for k in codes))
        lines.append("            " + " ".join(f"{steps.dnl[k]:+6.3f}" for k in codes))
    return lines


def write_record(results, name):
    corners = list(CORNERS) + list(CROSSINGS)
    worst = max(((s.worst_dnl, corner, channel) for corner in corners
                 for channel, (_, _, s) in results[corner].items()))
    negative = sum(s.negative for corner in corners for _, _, s in results[corner].values())
    lines = ["Fine bank steps", "===============", "",
             f"Run at {name} with ``{COMMAND}``, which runs the bank bench (``benches/bank.py``) through "
             "``signoff sim`` at each corner and crossing and reduces its bit weights with "
             "``kanrise.bank.bank_steps``.", "",
             "Each channel's fine bank is measured on the merged extraction of tx_core at that channel's "
             "frequency, with the tail off, SW1 open, the tank held at VDD and every code static. The "
             "differential capacitance between TP and TN is read from an AC analysis with all seven bits off and "
             "with each bit on alone, and a bit's weight is its difference from all bits off. Every code's "
             "capacitance is the sum of its bits' weights, and its frequency that of the coil's 1.5 nH alone on it. "
             "A step is the fall in frequency from one code to the next, so a negative step breaks monotonicity. "
             "The DNL of a step is taken against the step of an exact binary bank with the same end "
             "capacitances, so that the 1/sqrt(C) curve of the tank is not counted, and is given in LSB.", "",
             f"Over {len(corners)} corners and crossings the largest DNL is {worst[0]:.3f} LSB "
             f"({CHANNELS[worst[2]] / 1e6:.1f} MHz channel, {worst[1]}) against {LIMIT} LSB, "
             f"and {negative} steps are negative.", "",
             "Summary", "-------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Conditions", "     - Channel (MHz)", "     - All off (fF)",
             "     - Bit 4 (fF)", "     - Bits 0 to 6 over bit 4", "     - LSB (MHz)", "     - Worst DNL (LSB)",
             "     - At code", "     - Negative steps"]
    for corner in corners:
        for channel, (off, weights, steps) in results[corner].items():
            ratios = ", ".join(f"{w / weights[4]:.4f}" for w in weights)
            lines += [f"   * - {corner}", f"     - {CONDITIONS[corner]}", f"     - {CHANNELS[channel] / 1e6:.1f}",
                      f"     - {off * 1e15:.2f}", f"     - {weights[4] * 1e15:.3f}", f"     - {ratios}", f"     - {steps.lsb / 1e6:.3f}",
                      f"     - {steps.dnl[steps.worst_code]:+.3f}", f"     - {steps.worst_code} to "
                      f"{steps.worst_code + 1}", f"     - {steps.negative}"]
    lines += ["", "Steps", "-----", "",
              "Each block lists the steps of one channel at one corner in MHz, eight codes a line, with "
              "the DNL of each step in LSB below it.", ""]
    for corner in corners:
        for channel, (_, _, steps) in results[corner].items():
            lines += [f"{corner}, {CHANNELS[channel] / 1e6:.1f} MHz, codes 0 to 127 from "
                      f"{steps.frequency[0] / 1e6:.1f} to {steps.frequency[-1] / 1e6:.1f} MHz:", "", "::", ""]
            lines += step_block(steps) + [""]
    with open(os.path.join(ROOT, RECORD), "w") as handle:
        handle.write("\n".join(lines))


def main():
    name = revision(ROOT, RECORD)
    write_config()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(run_corner, list(CORNERS) + list(CROSSINGS)))
    write_record(results, name)
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    run_bench(main, "bank steps")
