#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import pulse, run_bench
from kanrise.ngspice import Simulator
from kanrise.records import signoff_sim

FOLDER = os.path.join("build", "step_check")
CONFIG = os.path.join(FOLDER, "check.toml")
DECKS = {"function": ("benches/function.sp", "function_post"), "wake": ("benches/wake.sp", "wake_post")}
FIGURES = {"function": ["startup_ns", "vpp_min_mv"], "wake": ["swing_change_pct", "fc_change_mhz"]}
LIMITS = {"fc": 5.0, "relative": 2.0}


def halve_deck(path):
    """The deck with its step ceiling and trtol halved."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    text, options = re.subn(r"option trtol=1\b", "option trtol=0.5", text)
    text, steps = re.subn(r"tran 50p (\S+) 0 1n", r"tran 25p \1 0 0.5n", text)
    if options != 1 or steps != 1:
        raise SystemExit(f"{path}: no single 'option trtol=1' and 'tran 50p ... 0 1n' to halve")
    return text


def write_config():
    os.makedirs(os.path.join(ROOT, FOLDER), exist_ok=True)
    lines = ['include = "signoff/kanrise.toml"', 'name = "kanrise_step"', ""]
    for channel in pulse.CHANNELS:
        lines += ["[[bench]]", f'name = "step_pulse_ch{channel}"',
                  f'command = "env STEP_CHANNEL={channel} .venv/bin/python scripts/step_check.py pulse"',
                  'cell = ["ook_mod", "trim_dec", "tx_core"]', ""]
    for bench, (deck, post) in DECKS.items():
        half = os.path.join(FOLDER, f"{bench}_half.sp")
        with open(os.path.join(ROOT, half), "w") as handle:
            handle.write(halve_deck(deck))
        lines += ["[[bench]]", f'name = "{bench}_half"', f'deck = "{half}"',
                  f'post = ".venv/bin/python benches/{post}.py"', ""]
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write("\n".join(lines))


def simulate(config, bench):
    return signoff_sim(ROOT, config, bench, "typ", os.path.join(FOLDER, bench))


def measure_channel():
    """Inside signoff: one channel at its nominal codes, at the benches' steps and at half."""
    channel = int(os.environ["STEP_CHANNEL"])
    simulator = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT)
    fine, tail = pulse.NOMINAL[channel]
    for label, scale in (("base", 1.0), ("half", 0.5)):
        bench = pulse.PulseBench(simulator, pulse.TRIM_VDD, pulse.TRIM_TEMP, step_scale=scale)
        single = bench.single(channel, fine, tail)
        periods = bench.periods(channel, fine, tail)
        print(f"{label}_fc_mhz = {single['fc'] / 1e6:.4f}")
        print(f"{label}_energy_pj = {periods['energy'] * 1e12:.5f}")
        print(f"{label}_vpp_mv = {periods['vpp'] * 1e3:.4f}")
        print(f"{label}_startup_ns = {periods['startup'] * 1e9:.5f}")


def shift(base, half):
    return 100 * (half - base) / base


def main():
    write_config()
    jobs = [(CONFIG, f"step_pulse_ch{c}") for c in pulse.CHANNELS]
    jobs += [("signoff/kanrise.toml", bench) for bench in DECKS] + [(CONFIG, f"{bench}_half") for bench in DECKS]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "6"))) as pool:
        results = dict(zip([bench for _, bench in jobs], pool.map(lambda job: simulate(*job), jobs)))

    rows, worst = [], 0.0
    for channel in pulse.CHANNELS:
        r = results[f"step_pulse_ch{channel}"]
        fc = r["half_fc_mhz"] - r["base_fc_mhz"]
        others = [shift(r[f"base_{k}"], r[f"half_{k}"]) for k in ("energy_pj", "vpp_mv", "startup_ns")]
        worst = max(worst, abs(fc) / LIMITS["fc"], *(abs(x) / LIMITS["relative"] for x in others))
        fine, tail = pulse.NOMINAL[channel]
        rows.append([f"{pulse.CHANNELS[channel] / 1e6:.1f} MHz", f"{fine}, {tail}", f"{fc:+.2f}"]
                    + [f"{x:+.2f}" for x in others])
    deck_rows = []
    for bench in DECKS:
        for figure in FIGURES[bench]:
            base, half = results[bench][figure], results[f"{bench}_half"][figure]
            relative = figure.endswith(("_ns", "_mv"))
            value = shift(base, half) if relative else half - base
            if relative:
                worst = max(worst, abs(value) / LIMITS["relative"])
            deck_rows.append([bench, figure, f"{base:.4g}", f"{half:.4g}",
                              f"{value:+.2f} %" if relative else f"{value:+.3g}"])

    lines = ["Step check", "==========", "",
             "Made by ``make step-check`` (scripts/step_check.py) with ``signoff sim`` at the typical corner,",
             "1.2 V and 27 C, on the netlists that the sign-off configuration names. Each channel runs one",
             "single pulse (maximum step 2 ps, then 1 ps) and one three-period run (truncation error control",
             "with trtol 1 and a 1 ns ceiling, then trtol 0.5 and 0.5 ns) at its nominal codes. The function",
             "and wake benches run once as committed and once with trtol and the ceiling halved. The limits",
             "are 5 MHz for the centre frequency and 2% for energy, swing and start-up.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Channel", "     - FINE, TAIL", "     - Centre shift (MHz)", "     - Energy shift (%)",
             "     - Swing shift (%)", "     - Start-up shift (%)"]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Figure", "     - Committed step", "     - Halved", "     - Shift"]
    for row in deck_rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    lines += ["", "The wake bench's figures are differences between two pulses of one run, so their shift is",
              "given as a difference and has no limit of its own.", "",
              "Every shift is within its limit." if worst <= 1 else
              "At least one shift exceeds its limit, so the steps of the benches must be reviewed.", ""]
    with open(os.path.join(ROOT, "doc", "step_check.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    if sys.argv[1:] == ["pulse"]:
        run_bench(measure_channel, "step check")
    else:
        main()
