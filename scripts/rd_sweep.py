#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import pulse
from kanrise.ngspice import Simulator

MODELS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
CELLS = ["build/xschem/ook_mod.spice", "build/rtl/trim_dec.spice", "spice/tx_core.spice",
         "build/xschem/tail_mirror.spice", "build/xschem/osc_core.spice", "build/xschem/cap_bank.spice"]
LENGTHS = [0.7, 1.4, 2.8, 5.6]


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


def measure(length):
    folder = os.path.join(ROOT, "build", "rd_sweep", f"l{length:g}")
    header, netlist = prepare(folder)
    with open(netlist) as handle:
        text = handle.read()

    # only the quench resistors change
    text, count = re.subn(r"(XR[12] \S+ \S+ VSS rppd w=1u) l=1.4u", rf"\1 l={length}u", text)
    if count != 2:
        raise SystemExit(f"found {count} quench resistors, expected 2")
    with open(netlist, "w") as handle:
        handle.write(text)
    bench = pulse.PulseBench(Simulator(folder, header, netlist, ROOT), 1.2, 27.0)
    return length, {channel: bench.single(channel, 4, 1) for channel in (1, 3)}


def main():
    with ProcessPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        results = dict(pool.map(measure, LENGTHS))
    lines = ["Quench resistor against fall time", "=================================", "",
             "Made by ``make rd-sweep`` (scripts/rd_sweep.py) at typical, 1.2 V and 27 C, on the schematic, with",
             "FINE 4 and TAIL 1 on the 3494.4 and 4492.8 MHz channels. Only the length of the two rppd resistors",
             "of SW1 changes (the design uses 1.4 um, about 440 ohm each).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - rppd length (um)", "     - t_f 3494.4 MHz (ns)", "     - bandwidth 3494.4 MHz (MHz)",
             "     - lower edge 3494.4 MHz (MHz)", "     - t_f 4492.8 MHz (ns)", "     - bandwidth 4492.8 MHz (MHz)"]
    for length in LENGTHS:
        low, high = results[length][1], results[length][3]
        lines += [f"   * - {length:g}", f"     - {low['t_f'] * 1e9:.3f}", f"     - {low['bw'] / 1e6:.0f}",
                  f"     - {low['f_low'] / 1e6:.0f}", f"     - {high['t_f'] * 1e9:.3f}", f"     - {high['bw'] / 1e6:.0f}"]
    lines.append("")
    with open(os.path.join(ROOT, "doc", "rd_sweep.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
