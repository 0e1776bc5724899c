import os
import re
import subprocess
import sys

from . import MeasurementError
from .waveform import read_table

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class Simulator:
    """Runs decks built on the sign-off header and cell netlist in one run folder."""

    def __init__(self, run_dir, header, netlist, root, osdi=()):
        self.run_dir = run_dir
        self.root = root
        self.osdi = [os.path.join(root, path) for path in osdi]
        self.count = 0
        self.runs = 0
        with open(header) as handle:
            lines = handle.read().splitlines()

        # supply and temperature are set by each deck
        self.header = [line for line in lines
                       if not re.match(r"\s*\.temp\b", line, re.I)
                       and not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
        self.netlist = os.path.abspath(netlist)
        self._write_spiceinit()

    def _write_spiceinit(self):
        models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        lines += [f"osdi {os.path.join(models, name)}" for name in OSDI]
        lines += [f"osdi {path}" for path in self.osdi]
        with open(os.path.join(self.run_dir, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def include(self, path):
        return f".include {os.path.join(self.root, path)}"

    def execute(self, name, body, cells=True):
        """Writes NAME.sp from the header, the cells and body, runs it and returns its output.
        Without cells, the deck holds body alone and is not counted as a transistor run."""
        deck = os.path.join(self.run_dir, f"{name}.sp")
        if cells:
            self.count += 1
            text = [f"{name}", *self.header, f".include {self.netlist}", body, ".end", ""]
        else:
            text = [f"{name}", body, ".end", ""]
        with open(deck, "w") as handle:
            handle.write("\n".join(text))
        self.runs += 1
        print(f"* ngspice run {self.runs}: {name}", file=sys.stderr, flush=True)
        done = subprocess.run(["ngspice", "-b", deck], cwd=self.run_dir, capture_output=True, text=True)
        output = done.stdout + done.stderr
        with open(os.path.join(self.run_dir, f"{name}.log"), "w") as handle:
            handle.write(output)
        if done.returncode != 0 or re.search(r"^\s*error\b|simulation\(s\) aborted|timestep too small",
                                              output, re.I | re.M):
            raise MeasurementError(f"{name}: ngspice failed, see {name}.log")
        return output

    def run(self, name, body, columns, cells=True):
        """Runs a deck whose body writes @TABLE@ and returns that table."""
        table = f"{name}.txt"
        path = os.path.join(self.run_dir, table)
        if os.path.exists(path):
            os.remove(path)
        self.execute(name, body.replace("@TABLE@", table), cells)
        return read_table(path, columns)
