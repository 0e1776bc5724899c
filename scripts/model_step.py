#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench
from kanrise.pulse import PulseBench
from kanrise.resonator import OSDI, PRBS_STEP, PRBS_TRTOL
from kanrise.spectrum import band_edges, sidelobe_rejection, welch_psd
from kanrise.waveform import read_table

FOLDER = os.path.join(ROOT, "build", "model_step")
RECORD = os.path.join(ROOT, "doc", "model_step.rst")
LIMITS = {"fc": 5.0, "relative": 2.0, "db": 0.5}


def rerun(deck, name, replace):
    """The deck with each (pattern, text) of replace applied once, run in FOLDER; returns its table."""
    with open(deck) as handle:
        text = handle.read()
    for pattern, new in replace:
        text, count = re.subn(pattern, new, text)
        if count != 1:
            raise MeasurementError(f"{deck}: {pattern!r} found {count} times")
    text = re.sub(r"^wrdata \S+", f"wrdata {name}.txt", text, flags=re.M)
    with open(os.path.join(FOLDER, f"{name}.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=FOLDER, capture_output=True, text=True)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise MeasurementError(f"{name}: ngspice failed")
    return read_table(os.path.join(FOLDER, f"{name}.txt"), ["v(out)"])


def shown(run):
    """The run folder from its build/ onwards, as it lies in any clone."""
    path = os.path.abspath(run)
    return path[path.index("build" + os.sep):] if "build" + os.sep in path else os.path.relpath(path, ROOT)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/kanrise/spec/model/typ")
    shutil.rmtree(FOLDER, ignore_errors=True)
    os.makedirs(FOLDER)
    with open(os.path.join(FOLDER, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {os.path.join(ROOT, OSDI)}\n")
    with open(os.path.join(run, "command.log")) as handle:
        log = handle.read()

    rows = []
    trtol = f"{PRBS_TRTOL:g}"
    for channel in (1, 2, 3):
        fine = re.search(rf"^model_ch{channel}_fine = (\d+)", log, re.M).group(1)
        tail = re.search(rf"^model_ch{channel}_tail = (\d+)", log, re.M).group(1)

        # single pulse at 2 ps and 1 ps
        single = os.path.join(run, f"model_ch{channel}_f{fine}_t{tail}.sp")
        pulses = [PulseBench._single({**table, "vout": table["v(out)"]}) for table in
                  (rerun(single, f"single{channel}_base", []),
                   rerun(single, f"single{channel}_half", [(r"tran 2e-12 (\S+) 0 2e-12", r"tran 1e-12 \1 0 1e-12")]))]
        shifts = {"fc_mhz": (pulses[1]["fc"] - pulses[0]["fc"]) / 1e6,
                  "bw_pct": 100 * (pulses[1]["bw"] / pulses[0]["bw"] - 1),
                  "vpp_pct": 100 * (pulses[1]["vpp"] / pulses[0]["vpp"] - 1)}

        # PRBS train at the bench's step control and at half
        train = os.path.join(run, f"prbs_ch{channel}.sp")
        figures = []
        for label, replace in (("base", []), ("half", [(rf"option trtol={trtol}\b", f"option trtol={PRBS_TRTOL / 2:g}"),
                                                        (rf"tran {PRBS_STEP:g} (\S+) 0 {PRBS_STEP:g}",
                                                         rf"tran {PRBS_STEP / 2:g} \1 0 {PRBS_STEP / 2:g}")])):
            table = rerun(train, f"prbs{channel}_{label}", replace)
            f, psd = welch_psd(table["time"], table["v(out)"])
            figures.append((sidelobe_rejection(f, psd).rejection_db, 10 * np.log10(psd.max()), band_edges(f, psd)))
        shifts["sidelobe_db"] = figures[1][0] - figures[0][0]
        shifts["psd_peak_db"] = figures[1][1] - figures[0][1]
        shifts["prbs_fc_mhz"] = (figures[1][2].centre - figures[0][2].centre) / 1e6
        rows.append((channel, fine, tail, shifts))
        print(f"ch{channel}: " + ", ".join(f"{k} {v:+.3f}" for k, v in shifts.items()))

    fails = [f"ch{c} {k}" for c, _, _, s in rows for k, v in s.items()
             if abs(v) > (LIMITS["fc"] if k.endswith("mhz") else LIMITS["db"] if k.endswith("db") else LIMITS["relative"])]
    lines = ["Model step check", "================", "",
             f"``make model-step`` reruns the model bench's own decks from ``{shown(run)}``: each "
             "channel's single pulse at the trimmed codes with its 2 ps step and at 1 ps, and the 127-bit PRBS train "
             f"at trtol {PRBS_TRTOL:g} with a {PRBS_STEP * 1e12:g} ps ceiling and at half of both. The columns give "
             "the halved run less the bench's. The limits are 5 MHz for frequency, 2% for bandwidth and swing, and "
             "0.5 dB for the PSD figures.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Channel", "     - Codes", "     - Pulse fc (MHz)", "     - Pulse bw (%)", "     - Pulse vpp (%)",
             "     - PRBS sidelobes (dB)", "     - PRBS peak PSD (dB)", "     - PRBS fc (MHz)"]
    for channel, fine, tail, s in rows:
        lines += [f"   * - {channel}", f"     - FINE {fine}, TAIL {tail}", f"     - {s['fc_mhz']:+.2f}",
                  f"     - {s['bw_pct']:+.2f}", f"     - {s['vpp_pct']:+.2f}", f"     - {s['sidelobe_db']:+.2f}",
                  f"     - {s['psd_peak_db']:+.2f}", f"     - {s['prbs_fc_mhz']:+.2f}"]
    lines += ["", "Every shift is within its limit." if not fails else f"Over the limit: {', '.join(fails)}.", ""]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines))
    if fails:
        raise MeasurementError(f"step shifts over the limit: {', '.join(fails)}")


if __name__ == "__main__":
    run_bench(main, "model step")
