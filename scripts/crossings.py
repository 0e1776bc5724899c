#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, pulse, run_bench
from kanrise.ngspice import Simulator
from kanrise.records import signoff_sim

FOLDER = os.path.join("build", "crossings")
CONFIG = os.path.join(FOLDER, "check.toml")

# name: process, vdd, temp, passives, what the case stands for
CROSSINGS = {
    "slow_cold_high": ("ss", 1.32, 0, "wcs", "slow and cold at high supply"),
    "fast_hot_low": ("ff", 1.08, 70, "bcs", "fast and hot at low supply"),
    "fast_cold": ("ff", 1.32, 0, "bcs", "fast and cold"),
    "ss_bcs_low": ("ss", 1.08, 27, "bcs", "ss with res and cap bcs, held at 1.08 V"),
    "ss_bcs_high": ("ss", 1.32, 27, "bcs", "ss with res and cap bcs, held at 1.32 V"),
    "ff_wcs_low": ("ff", 1.08, 27, "wcs", "ff with res and cap wcs, held at 1.08 V"),
    "ff_wcs_high": ("ff", 1.32, 27, "wcs", "ff with res and cap wcs, held at 1.32 V"),
}
STRESS_ONLY = {"fast_hot": ("ff", 1.32, 70, "bcs", "fast_hot corner of CI")}
BENCHES = ("function", "sleep", "crossing")
FIGURES = {
    "function": ["symbol_errors", "startup_ns", "vpp_min_mv"],
    "sleep": ["sleep_ua"],
    "crossing": [f"{name}_ch{c}" for c in pulse.CHANNELS for name in ("fine", "tail", "fc_error_mhz", "bw_mhz",
                                                                       "vpp_mv")]
    + ["f_low_ch1_mhz", "tank_max_v", "tank_min_v", "pwell_forward_v", "nsub_forward_v",
       "tank_max_top_v", "pwell_forward_top_v"],
}
LIMITS = {"symbol_errors": (None, 0), "startup_ns": (None, 2.5), "sleep_ua": (None, 1.0),
          "fc_error_mhz": (-60, 60), "bw_mhz": (500, None), "f_low_ch1_mhz": (3100, None),
          "vpp_mv": (120, None), "pwell_forward_v": (None, 0.3), "nsub_forward_v": (None, 0.3)}

# tank-side nets with p+ diffusion in an n-well at VDD (SW1, bank pull-ups) and n+ in the substrate
SW1_NETS = ("xa", "xb")
PLATE = re.compile(r"[cf]\d[pn]$")


def write_config():
    os.makedirs(os.path.join(ROOT, FOLDER), exist_ok=True)
    lines = ['include = "signoff/kanrise.toml"', 'name = "kanrise_crossings"', ""]
    for name, (process, vdd, temp, passives, _) in {**CROSSINGS, **STRESS_ONLY}.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"', ""]
    lines += ["[[bench]]", 'name = "crossing"', 'command = ".venv/bin/python scripts/crossings.py bench"',
              'cell = ["ook_mod", "trim_dec", "tx_core"]', ""]
    with open(os.path.join(ROOT, CONFIG), "w") as handle:
        handle.write("\n".join(lines))


def tank_nets(netlist):
    """Probe paths of the tank nodes, SW1's p+ terminals and the bank's switched plates, for a
    hierarchical schematic or a flat extraction of tx_core."""
    with open(netlist) as handle:
        text = handle.read()
    subcircuits = dict(re.findall(r"(?ims)^\.subckt\s+(\w+)[^\n]*\n(.*?)^\.ends", text))
    if "tx_core" not in subcircuits:
        raise MeasurementError(f"{netlist}: no tx_core")

    def nets(body):
        found = set()
        for line in body.splitlines():
            fields = line.split()
            if fields and fields[0][0].upper() in "XCRM":
                found.update(field.lower() for field in fields[1:] if "=" not in field)
        return found

    core = nets(subcircuits["tx_core"])
    if any(n.endswith("xa") for n in core):
        sw1 = sorted(n for n in core if n.rsplit("_", 1)[-1] in SW1_NETS)
        plates = sorted(n for n in core if PLATE.search(n))
        prefix = {n: "xfix.xdut.xcore." + n for n in sw1 + plates}
    else:
        sw1 = list(SW1_NETS)
        plates = sorted(n for n in nets(subcircuits.get("cap_bank", "")) if PLATE.fullmatch(n))
        prefix = {**{n: "xfix.xdut.xcore.xcore." + n for n in sw1}, **{n: "xfix.xdut.xcore.xbank." + n for n in plates}}
    if len(sw1) != 2 or len(plates) != 22:
        raise MeasurementError(f"expected SW1's two nets and 22 plates, found {sw1} and {len(plates)} plates")
    return ["xfix.tp", "xfix.tn"], [prefix[n] for n in sw1], [prefix[n] for n in plates]


def stress_figures(vdd, peaks, tank, sw1, plates):
    tank_max = max(peaks[n][1] for n in tank)
    tank_min = min(peaks[n][0] for n in tank)
    pwell = max(peaks[n][1] - vdd for n in sw1 + plates)
    nsub = max(-peaks[n][0] for n in tank + plates)
    return tank_max, tank_min, pwell, nsub


def bench():
    """Inside signoff: trim each channel, then one single pulse at the corner with the tank side probed."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    tank, sw1, plates = tank_nets(netlist)
    probes = tank + sw1 + plates
    run = pulse.PulseBench(Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], netlist, ROOT),
                           vdd, float(os.environ["SIGNOFF_TEMP"]))
    trimmed, topped = [], []
    for channel, target in pulse.CHANNELS.items():
        fine, tail, _, _, _ = run.trim(channel)
        single = run.single(channel, fine, tail)
        print(f"fine_ch{channel} = {fine}")
        print(f"tail_ch{channel} = {tail}")
        print(f"fc_error_mhz_ch{channel} = {(single['fc'] - target) / 1e6:.2f}")
        print(f"bw_mhz_ch{channel} = {single['bw'] / 1e6:.2f}")
        print(f"vpp_mv_ch{channel} = {single['vpp'] * 1e3:.2f}")
        if channel == 1:
            print(f"f_low_ch1_mhz = {single['f_low'] / 1e6:.2f}")
        figures = stress_figures(vdd, run.stress(channel, fine, tail, probes), tank, sw1, plates)
        top = stress_figures(vdd, run.stress(channel, fine, 3, probes), tank, sw1, plates)
        print(f"* ch{channel} trimmed: tank {figures[1]:.3f} to {figures[0]:.3f} V, p+ forward {figures[2]:.3f} V, "
              f"n+ forward {figures[3]:.3f} V; TAIL 3: tank up to {top[0]:.3f} V, p+ forward {top[2]:.3f} V, "
              f"n+ forward {top[3]:.3f} V")
        trimmed.append(figures)
        topped.append(top)
    print(f"tank_max_v = {max(f[0] for f in trimmed):.3f}")
    print(f"tank_min_v = {min(f[1] for f in trimmed):.3f}")
    print(f"pwell_forward_v = {max(f[2] for f in trimmed):.3f}")
    print(f"nsub_forward_v = {max(f[3] for f in trimmed):.3f}")
    print(f"tank_max_top_v = {max(f[0] for f in topped):.3f}")
    print(f"pwell_forward_top_v = {max(f[2] for f in topped):.3f}")


def simulate(bench_name, corner):
    try:
        return signoff_sim(ROOT, CONFIG, bench_name, corner, os.path.join(FOLDER, f"{bench_name}_{corner}")), []
    except MeasurementError as error:
        return None, [str(error)]


def main():
    write_config()
    cases = [(b, c) for c in CROSSINGS for b in BENCHES] + [("crossing", c) for c in STRESS_ONLY]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "7"))) as pool:
        results = dict(zip(cases, pool.map(lambda case: simulate(*case), cases)))

    lines = ["Crossing runs", "=============", "",
             "Made by ``make crossings`` (scripts/crossings.py) with ``signoff sim`` on the netlists that the",
             "sign-off configuration names, at the crossings below and, for the device-stress figures, at",
             "fast_hot. Each case runs the function and sleep benches and one trimmed single pulse a channel",
             "(the production trim at 1.2 V and 27 C of that process and those passives, codes held at the",
             "case's supply and temperature). Peak tank voltages and the largest junction forward bias come",
             "from single pulses at the trimmed codes and at TAIL 3. A p+ diffusion in an n-well at VDD (SW1",
             "and the bank's pull-ups) is forward-biased by its voltage above VDD, an n+ diffusion in the",
             "substrate by its voltage below 0 V. Figures outside a limit are marked MISS.", ""]
    misses = []
    for corner, (process, vdd, temp, passives, about) in {**CROSSINGS, **STRESS_ONLY}.items():
        lines += [f"{corner}: {about}", "-" * len(f"{corner}: {about}"), "",
                  f"{process}, {vdd} V, {temp} C, res and cap {passives}.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figure", "     - Value"]
        for bench_name in BENCHES:
            if (bench_name, corner) not in results:
                continue
            figures, error = results[(bench_name, corner)]
            if figures is None:
                lines += [f"   * - {bench_name}", "     - failed", "     - " + " / ".join(error)]
                misses.append(f"{corner} {bench_name}: the run failed")
                continue
            for figure in FIGURES[bench_name]:
                if figure not in figures:
                    lines += [f"   * - {bench_name}", f"     - {figure}", "     - not printed, MISS"]
                    misses.append(f"{corner} {bench_name}.{figure}: not printed")
                    continue
                value = figures[figure]
                low, high = LIMITS.get(figure.rsplit("_ch", 1)[0] if "_ch" in figure and not
                                       figure.startswith("f_low") else figure, (None, None))
                miss = (low is not None and value < low) or (high is not None and value > high)
                if miss:
                    misses.append(f"{corner} {bench_name}.{figure} = {value:g}")
                lines += [f"   * - {bench_name}", f"     - {figure}", f"     - {value:g}{', MISS' if miss else ''}"]
        lines.append("")
    lines += ["Misses", "------", ""]
    lines += [f"- {m}" for m in misses] if misses else ["No figure missed its limit."]
    lines.append("")
    with open(os.path.join(ROOT, "doc", "crossings.rst"), "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    if sys.argv[1:] == ["bench"]:
        run_bench(bench, "crossing")
    else:
        main()
