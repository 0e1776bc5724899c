import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench

TESTBENCH = "benches/logic/trim_dec_tb.sv"
GATES = "build/flow/results/ihp-sg13g2/trim_dec/base/6_final.v"
WORDS = 128
FIGURES = ("words", "unknown_outputs", "failures")


def cell_models():
    verilog = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [os.path.join(verilog, "sg13g2_stdcell.v"), os.path.join(verilog, "sg13g2_udp.v")]


def read_summary(text):
    """Returns the testbench's counts, each printed once as 'name = N', after checking that
    every input word was simulated."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise MeasurementError(f"{name} is not a count: {value!r}")
        if name in figures:
            raise MeasurementError(f"{name} is printed twice")
        figures[name] = int(value)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} line in the simulation output")
    if figures["words"] != WORDS:
        raise MeasurementError(f"{figures['words']} input words simulated, not {WORDS}")
    return figures


def simulate(view, sources, folder):
    image = os.path.join(folder, f"{view}.vvp")
    log = os.path.join(folder, f"{view}.log")
    steps = [["iverilog", "-g2012", "-o", image, TESTBENCH, *sources], ["vvp", "-n", image]]
    with open(log, "w") as handle:
        for command in steps:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            handle.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\n")
            if done.returncode != 0:
                raise MeasurementError(f"{view}: {command[0]} exited with {done.returncode}, see {log}")
    return read_summary(done.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    views = {"rtl": ["rtl/trim_dec.sv"], "gates": [GATES, *cell_models()]}
    for sources in views.values():
        for path in sources:
            if not os.path.isfile(os.path.join(ROOT, path)):
                raise MeasurementError(f"{path} is missing")

    totals = {"failures": 0, "unknown_outputs": 0}
    for view, sources in views.items():
        figures = simulate(view, sources, folder)
        print(f"{view}: failures {figures['failures']}, unknown outputs {figures['unknown_outputs']}",
              file=sys.stderr)
        for name in totals:
            totals[name] += figures[name]

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    run_bench(main, "logic")
