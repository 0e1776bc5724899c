#!/usr/bin/env python3
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench
from kanrise.stress import devices

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")

# the instance lines of the benches' own decks
CHAIN = "XFIX DATA_SRC PCLK_SRC IBIAS OUTP OUTN VDD VDRV 0 kanrise_fixture"
CORE = "XDUT IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 TP TN OUTP OUTN VDD 0 tx_core"


def read(paths):
    text = []
    for path in paths:
        if not os.path.exists(path):
            raise MeasurementError(f"{path}: missing")
        with open(path) as handle:
            text.append(handle.read())
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="MOSFETs in the netlists that the benches simulate")
    parser.add_argument("cells", nargs="+", help="cell netlists as the configuration lists them")
    args = parser.parse_args()
    text = read([STDCELLS, *args.cells, os.path.join(ROOT, "spice", "kanrise_tx.spice"),
                 os.path.join(ROOT, "spice", "coil.spice"), os.path.join(ROOT, "benches", "fixture.spice")])
    chain = devices(text, CHAIN)
    macro = [path for path, _ in chain if path.startswith("xfix.xdut.")]
    core = devices(text, CORE)
    print(f"function, pulse, sleep, wake and model benches: {len(chain)} MOSFETs, {len(macro)} of them in the macro")
    print(f"tx_core alone, as the core bench and the model's block runs hold it: {len(core)} MOSFETs, drivers not counted")


if __name__ == "__main__":
    run_bench(main, "mosfet count")
