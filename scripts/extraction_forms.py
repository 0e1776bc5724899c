#!/usr/bin/env python3
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_fingers
from kanrise import MeasurementError, run_bench
from kanrise.ngspice import Simulator
from kanrise.records import revision, signoff_sim
from kanrise.waveform import check_trace

from kanrise.pulse import CHANNELS, EDGE, NOMINAL, T_HIGH, TRIM_TEMP, TRIM_VDD, PulseBench

FOLDER = os.path.join("build", "extraction_forms")
CONFIG = os.path.join(FOLDER, "check.toml")
MERGED = os.path.join("build", "extracted", "tx_core_merged.spice")
FINGERS = os.path.join("build", "extracted", "tx_core.spice")
SINGLE_NG = os.path.join(FOLDER, "tx_core_ng1.spice")
JOBS = 2

# name: netlist of tx_core, description
FORMS = {
    "merged": (MERGED, "merged with ng the finger count (in use)"),
    "fingers": (FINGERS, "finger by finger, as Magic extracts it"),
    "ng1": (SINGLE_NG, "merged with W summed and ng left at 1"),
}
FIGURES = ["fc_mhz", "bw_mhz", "vpp_mv", "energy_pj", "window_ns", "mosfets", "cpu_s"]


def is_mosfet(fields):
    return len(fields) >= 6 and fields[0].upper().startswith("X") and fields[5] in merge_fingers.MOSFETS


def ng_left_at_one(text):
    """The netlist with every MOSFET's ng set to 1 and every other figure kept."""
    lines = []
    for line in merge_fingers.logical_lines(text):
        fields = line.split()
        if is_mosfet(fields):
            if sum(field.startswith("ng=") for field in fields) != 1:
                raise MeasurementError(f"no single ng on {line}")
            line = " ".join("ng=1" if field.startswith("ng=") else field for field in fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def subcircuit(text, name="tx_core"):
    found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} subcircuits {name}, expected one")
    return found[0]


def swap_core(cells, core):
    """The cells' netlist with its tx_core replaced by the one in core, whose ports must be the same."""
    old, new = subcircuit(cells), subcircuit(core)
    if old.splitlines()[0].split() != new.splitlines()[0].split():
        raise MeasurementError("tx_core ports differ between the forms")
    return cells.replace(old, new)


def mosfet_count(text):
    return sum(is_mosfet(line.split()) for line in merge_fingers.logical_lines(subcircuit(text)))


def supply_energy(time, current, vdd):
    """vdd times the charge drawn over the whole trace (J)."""
    time, current = check_trace(time, current)
    if not vdd > 0:
        raise MeasurementError(f"supply must be positive, got {vdd}")
    return float(vdd * np.trapezoid(current, time))


class RecordingSimulator(Simulator):
    """Keeps the last table, for the supply current that the single-pulse result leaves out."""

    def run(self, name, body, columns, cells=True):
        self.table = super().run(name, body, columns, cells)
        return self.table


def bench():
    """Inside signoff: one single pulse of one channel with tx_core in one form."""
    form, channel = os.environ["FORM"], int(os.environ["CHANNEL"])
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = handle.read()
    with open(os.path.join(ROOT, MERGED)) as handle:
        if subcircuit(cells) != subcircuit(handle.read()):
            raise MeasurementError("the sign-off netlist's tx_core is not the merged extraction")
    with open(os.path.join(ROOT, FORMS[form][0])) as handle:
        cells = swap_core(cells, handle.read())
    netlist = os.path.join(os.environ["SIGNOFF_DIR"], f"cells_{form}.spice")
    with open(netlist, "w") as handle:
        handle.write(cells)

    simulator = RecordingSimulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], netlist, ROOT)
    fine, tail = NOMINAL[channel]
    single = PulseBench(simulator, TRIM_VDD, TRIM_TEMP).single(channel, fine, tail)
    time = simulator.table["time"]
    print(f"fc_mhz = {single['fc'] / 1e6:.2f}")
    print(f"bw_mhz = {single['bw'] / 1e6:.2f}")
    print(f"vpp_mv = {single['vpp'] * 1e3:.1f}")
    print(f"energy_pj = {supply_energy(time, simulator.table['supply'], TRIM_VDD) * 1e12:.3f}")
    print(f"window_ns = {(time[-1] - time[0]) * 1e9:.3f}")
    print(f"mosfets = {mosfet_count(cells)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def write_config():
    os.makedirs(os.path.join(ROOT, FOLDER), exist_ok=True)
    with open(os.path.join(ROOT, MERGED)) as handle:
        text = ng_left_at_one(handle.read())
    with open(os.path.join(ROOT, SINGLE_NG), "w") as handle:
        handle.write("* made by scripts/extraction_forms.py from the merged extraction, ng set to 1\n" + text)
    lines = ['include = "signoff/kanrise.toml"', 'name = "kanrise_forms"', ""]
    for form in FORMS:
        for channel in CHANNELS:
            lines += ["[[bench]]", f'name = "{form}_ch{channel}"',
                      f'command = "env FORM={form} CHANNEL={channel} .venv/bin/python scripts/extraction_forms.py bench"',
                      'cell = ["ook_mod", "trim_dec", "tx_core"]', "minutes = 60", ""]
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write("\n".join(lines))


def simulate(name):
    return signoff_sim(ROOT, CONFIG, name, "typ", os.path.join(FOLDER, name))


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main():
    at = revision(ROOT, "doc/extraction_forms.rst")
    write_config()

    # the slow finger-by-finger runs go first, beside the others
    names = [f"{form}_ch{channel}" for form in ("fingers", "merged", "ng1") for channel in CHANNELS]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(names, pool.map(simulate, names)))
    for name, figures in results.items():
        missing = [figure for figure in FIGURES if figure not in figures]
        if missing:
            raise SystemExit(f"{name}: no {', '.join(missing)}")
    windows = {results[name]["window_ns"] for name in names}
    if len(windows) != 1:
        raise SystemExit(f"single-pulse windows differ: {sorted(windows)}")

    lines = ["Extraction forms", "================", "",
             f"Made by ``make extraction-forms`` (scripts/extraction_forms.py) at revision {at},",
             f"in ``signoff sim`` runs at the typical corner (tt, 1.2 V, 27 C) under ``{FOLDER}``.",
             "Each channel runs one single pulse at its typical trimmed codes with the pulse bench's deck",
             "and 2 ps step, on the netlists that the sign-off configuration names, with tx_core's",
             "subcircuit swapped for each form. The energy is the supply energy at the ideal VDD source",
             f"over the whole single-pulse run, 0 to {windows.pop():.2f} ns (PCLK rises at {EDGE * 1e9:.2f} ns "
             f"and stays high for {T_HIGH * 1e9:.1f} ns),",
             "and includes the bias source and the fixture's supply network. It is not the energy per",
             "period of the pulse bench.", ""]

    forms = []
    for form, (path, about) in FORMS.items():
        counts = {results[f"{form}_ch{c}"]["mosfets"] for c in CHANNELS}
        cpu = sum(results[f"{form}_ch{c}"]["cpu_s"] for c in CHANNELS) / len(CHANNELS)
        forms.append([about, f"``{path}``", f"{min(counts):.0f}" if len(counts) == 1 else "differs", f"{cpu:.0f}"])
    lines += ["The three forms differ only in tx_core's MOSFET instances. The third is made from the merged",
              "netlist by setting every ng to 1, as the kit's KLayout LVS netlist writes a device (W summed,",
              "no ng), and keeps the same parasitic capacitors and junction areas. The KLayout LVS netlist",
              "itself was not simulated. The MOSFET count is that of tx_core, and the ngspice CPU time is the",
              "mean over the three single pulses of a form.", ""]
    lines += table(["Form", "tx_core netlist", "MOSFETs", "ngspice CPU (s)"], forms)

    rows, shifts = [], {form: {} for form in FORMS}
    for channel, target in CHANNELS.items():
        fine, tail = NOMINAL[channel]
        base = results[f"merged_ch{channel}"]["fc_mhz"]
        for form, (_, about) in FORMS.items():
            r = results[f"{form}_ch{channel}"]
            shifts[form][channel] = r["fc_mhz"] - base
            rows.append([f"{target / 1e6:.1f} MHz", f"{fine}, {tail}", about, f"{r['fc_mhz']:.1f}",
                         f"{r['bw_mhz']:.1f}", f"{r['vpp_mv']:.0f}", f"{r['energy_pj']:.2f}"])
    lines += table(["Channel", "FINE, TAIL", "Form", "Centre (MHz)", "-10 dB bandwidth (MHz)",
                    "Peak-to-peak (mV)", "Energy (pJ)"], rows)

    def listed(values):
        texts = [f"{values[c]:+.1f}" for c in CHANNELS]
        return ", ".join(texts[:-1]) + " and " + texts[-1]

    moved, percent = {}, {}
    for form in ("fingers", "ng1"):
        moved[form] = listed(shifts[form])
        percent[form] = listed({c: shifts[form][c] / results[f"merged_ch{c}"]["fc_mhz"] * 100 for c in CHANNELS})
    ratio = {figure: [results[f"ng1_ch{c}"][figure] / results[f"merged_ch{c}"][figure] for c in CHANNELS]
             for figure in ("vpp_mv", "energy_pj")}
    largest = max(abs(shifts["fingers"][c]) / results[f"merged_ch{c}"]["fc_mhz"] * 100 for c in CHANNELS)
    lines += ["Form in use", "-----------", "",
              "The kit's MOS subcircuit takes ng and the junction areas and perimeters as the extractor gives",
              "them, and its model scales the outer fringe capacitance per micron of finger width as 2e-16/ng.",
              "A device drawn with N fingers and simulated with ng = N therefore carries the outer fringe of",
              "one finger, while N single fingers carry it N times. With ng left at 1 the merged device is",
              "one wide finger, so the mirror's 0.5 um leg fingers lose their narrow-width behaviour and the",
              "tail current rises. The merge with ng the finger count is the form that the kit's model is",
              "written for, and it is the form simulated by every bench.", "",
              "Model-form uncertainty", "----------------------", "",
              "Against the form in use, the finger-by-finger netlist moves the centre frequency by",
              f"{moved['fingers']} MHz ({percent['fingers']}%) on the three channels. That difference",
              f"is the model-form uncertainty of the centre frequency, up to {largest:.1f}% on one drawn layout.",
              f"With ng left at 1 the frequency moves by {moved['ng1']} MHz ({percent['ng1']}%), and",
              f"the swing grows {min(ratio['vpp_mv']):.2f} to {max(ratio['vpp_mv']):.2f} times and the energy "
              f"{min(ratio['energy_pj']):.2f} to {max(ratio['energy_pj']):.2f} times with the",
              "tail current, so that form simulates a different bias as well as different capacitances.", ""]
    with open(os.path.join(ROOT, "doc", "extraction_forms.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    if sys.argv[1:] == ["bench"]:
        run_bench(bench, "extraction forms")
    else:
        main()
