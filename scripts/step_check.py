#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pulse
from kanrise.ngspice import Simulator

MODELS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
CELLS = ["build/xschem/ook_mod.spice", "build/rtl/trim_dec.spice", "spice/tx_core.spice",
         "build/xschem/tail_mirror.spice", "build/xschem/osc_core.spice", "build/xschem/cap_bank.spice"]
CODES = {1: (3, 2), 2: (4, 1), 3: (4, 1)}


def prepare(folder):
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        for name, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                              ("cornerCAP.lib", "cap_typ")):
            handle.write(f".lib {os.path.join(MODELS, name)} {section}\n")
        handle.write(f".include {STDCELLS}\n.option seed=1\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for path in CELLS:
            with open(os.path.join(ROOT, path)) as cell:
                handle.write(cell.read() + "\n")
    return header, netlist


def measure(job):
    channel, scale = job
    folder = os.path.join(ROOT, "build", "step_check", f"ch{channel}_x{scale:g}")
    header, netlist = prepare(folder)
    bench = pulse.PulseBench(Simulator(folder, header, netlist, ROOT), 1.2, 27.0, step_scale=scale)
    fine, tail = CODES[channel]
    single = bench.single(channel, fine, tail)
    periods = bench.periods(channel, fine, tail)
    return channel, scale, single["fc"], periods["energy"], periods["vpp"], periods["startup"]


def main():
    jobs = [(channel, scale) for channel in CODES for scale in (1.0, 0.5)]
    with ProcessPoolExecutor(max_workers=int(os.environ.get("JOBS", "6"))) as pool:
        results = {(r[0], r[1]): r[2:] for r in pool.map(measure, jobs)}

    lines = ["Step check", "==========", "",
             "Made by ``make step-check`` (scripts/step_check.py) at typical, 1.2 V and 27 C, on the schematic.",
             "Each channel runs one single pulse (maximum step 2 ps, then 1 ps) and one three-period run",
             "(trapezoidal rule at 10 ps, then 5 ps) at the codes below. The limits are 5 MHz for the centre",
             "frequency and 2% for energy, swing and start-up.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Channel", "     - FINE, TAIL", "     - Centre shift (MHz)", "     - Energy shift (%)",
             "     - Swing shift (%)", "     - Start-up shift (%)"]
    worst = 0.0
    for channel in CODES:
        base, half = results[(channel, 1.0)], results[(channel, 0.5)]
        fc_shift = (half[0] - base[0]) / 1e6
        shifts = [100 * (h - b) / b for b, h in zip(base[1:], half[1:])]
        worst = max(worst, abs(fc_shift) / 5, *(abs(x) / 2 for x in shifts))
        lines += [f"   * - {pulse.CHANNELS[channel] / 1e6:.1f} MHz", f"     - {CODES[channel][0]}, {CODES[channel][1]}",
                  f"     - {fc_shift:+.2f}"] + [f"     - {x:+.2f}" for x in shifts]
    lines += ["", "Every shift is within its limit." if worst <= 1 else
              "At least one shift exceeds its limit, so the steps of the benches must be reviewed.", ""]
    with open(os.path.join(ROOT, "doc", "step_check.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
