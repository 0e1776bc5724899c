#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, pulse, run_bench
from kanrise.ngspice import Simulator
from kanrise.records import revision, signoff_sim
from kanrise.stress import LIMIT, over_limit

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
    "ss_bcs_high_cold": ("ss", 1.32, 0, "bcs", "ss with res and cap bcs, held at 1.32 V and 0 C"),
    "ss_bcs_high_hot": ("ss", 1.32, 70, "bcs", "ss with res and cap bcs, held at 1.32 V and 70 C"),
    "ff_wcs_high_cold": ("ff", 1.32, 0, "wcs", "ff with res and cap wcs, held at 1.32 V and 0 C"),
    "ff_wcs_high_hot": ("ff", 1.32, 70, "wcs", "ff with res and cap wcs, held at 1.32 V and 70 C"),
}
STRESS_ONLY = {"fast_hot": ("ff", 1.32, 70, "bcs", "fast_hot corner of CI")}
BENCHES = ("function", "sleep", "crossing")
FIGURES = {
    "function": ["symbol_errors", "startup_ns", "vpp_min_mv"],
    "sleep": ["sleep_ua"],
    "crossing": [f"{name}_ch{c}" for c in pulse.CHANNELS for name in ("fine", "tail", "fc_error_mhz", "bw_mhz",
                                                                       "bw_long_mhz", "vpp_mv")]
    + ["f_low_ch1_mhz", "tank_max_v", "tank_min_v", "pwell_forward_v", "nsub_forward_v", "junction_ua",
       "stress_devices", "stress_worst_v", "tank_max_top_v", "pwell_forward_top_v", "stress_devices_top",
       "stress_worst_top_v", "supply_ring_mv", "droop_mv"],
}
LIMITS = {"symbol_errors": (None, 0), "startup_ns": (None, 2.5), "sleep_ua": (None, 1.0),
          "fc_error_mhz": (-60, 60), "bw_mhz": (500, None), "bw_long_mhz": (500, None),
          "f_low_ch1_mhz": (3100, None), "vpp_mv": (120, None), "pwell_forward_v": (None, 0.3),
          "nsub_forward_v": (None, 0.3), "stress_devices": (None, 0), "stress_worst_v": (None, 1.6)}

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


# SW1 with its channel held off, its drain junction forward-biased against the well
JUNCTION = """
VWELL WELL 0 {vdd}
VDRAIN DRAIN 0 {drain}
XSW1 DRAIN DRAIN WELL WELL sg13_lv_pmos w=8u l=0.13u ng=4
.control
op
let junction_ua = i(vdrain) * -1e6
print junction_ua
.endc
"""


def junction_current(sim, vdd, forward):
    """Current that the kit's junction model gives SW1's drain at the forward bias, in uA."""
    output = sim.execute("junction", JUNCTION.format(vdd=vdd, drain=vdd + forward))
    match = re.search(r"^junction_ua\s*=\s*(\S+)", output, re.M)
    if not match:
        raise MeasurementError("junction deck printed no current")
    return float(match.group(1))


def bench():
    """Inside signoff: trim each channel, then one single pulse at the corner with every terminal of
    the macro saved, at the trimmed codes and at TAIL 3, the longest PCLK high time at the trimmed
    codes, and the three-period run for the supply."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    tank, sw1, plates = tank_nets(netlist)
    sim = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], netlist, ROOT)
    run = pulse.PulseBench(sim, vdd, float(os.environ["SIGNOFF_TEMP"]))
    trimmed, topped, counts, worst, counts_top, worst_top, rings, droops = [], [], [], [], [], [], [], []
    for channel, target in pulse.CHANNELS.items():
        fine, tail, _, _, _ = run.trim(channel)
        single = run.corner(channel, fine, tail)
        print(f"fine_ch{channel} = {fine}")
        print(f"tail_ch{channel} = {tail}")
        print(f"fc_error_mhz_ch{channel} = {(single['fc'] - target) / 1e6:.2f}")
        print(f"bw_mhz_ch{channel} = {single['bw'] / 1e6:.2f}")
        print(f"vpp_mv_ch{channel} = {single['vpp'] * 1e3:.2f}")
        if channel == 1:
            print(f"f_low_ch1_mhz = {single['f_low'] / 1e6:.2f}")
        long = run.single(channel, fine, tail, thi=pulse.T_HIGH + pulse.T_TOLERANCE)
        print(f"bw_long_mhz_ch{channel} = {long['bw'] / 1e6:.2f}")
        top_pulse = run.corner(channel, fine, pulse.TAIL_CODES - 1)
        figures = stress_figures(vdd, single["extremes"], tank, sw1, plates)
        top = stress_figures(vdd, top_pulse["extremes"], tank, sw1, plates)
        periods = run.periods(channel, fine, tail)
        for result, count, largest in ((single, counts, worst), (top_pulse, counts_top, worst_top)):
            count.append(len(over_limit(result["stress"])))
            largest.append(result["stress"][0])
        rings.append(periods["ring"])
        droops.append(periods["droop"])
        print(f"* ch{channel} trimmed: tank {figures[1]:.3f} to {figures[0]:.3f} V, p+ forward {figures[2]:.3f} V, "
              f"n+ forward {figures[3]:.3f} V, {counts[-1]} MOSFETs over {LIMIT} V, largest {worst[-1][2]:.3f} V "
              f"({worst[-1][1]} of {worst[-1][0]}); TAIL 3: tank up to {top[0]:.3f} V, p+ forward {top[2]:.3f} V, "
              f"{counts_top[-1]} MOSFETs over, largest {worst_top[-1][2]:.3f} V ({worst_top[-1][1]} of "
              f"{worst_top[-1][0]}); supply droop {droops[-1] * 1e3:.1f} mV, ring {rings[-1] * 1e3:.1f} mV")
        trimmed.append(figures)
        topped.append(top)
    forward = max(f[2] for f in trimmed)
    print(f"tank_max_v = {max(f[0] for f in trimmed):.3f}")
    print(f"tank_min_v = {min(f[1] for f in trimmed):.3f}")
    print(f"pwell_forward_v = {forward:.3f}")
    print(f"nsub_forward_v = {max(f[3] for f in trimmed):.3f}")
    print(f"junction_ua = {junction_current(sim, vdd, forward):.4g}")
    print(f"stress_devices = {max(counts)}")
    print(f"stress_worst_v = {max(item[2] for item in worst):.3f}")
    print(f"tank_max_top_v = {max(f[0] for f in topped):.3f}")
    print(f"pwell_forward_top_v = {max(f[2] for f in topped):.3f}")
    print(f"stress_devices_top = {max(counts_top)}")
    print(f"stress_worst_top_v = {max(item[2] for item in worst_top):.3f}")
    print(f"supply_ring_mv = {max(rings) * 1e3:.2f}")
    print(f"droop_mv = {max(droops) * 1e3:.2f}")


def simulate(bench_name, corner):
    try:
        return signoff_sim(ROOT, CONFIG, bench_name, corner, os.path.join(FOLDER, f"{bench_name}_{corner}")), []
    except MeasurementError as error:
        return None, [str(error)]


def main():
    at = revision(ROOT, "doc/crossings.rst")
    write_config()
    cases = [(b, c) for c in CROSSINGS for b in BENCHES] + [("crossing", c) for c in STRESS_ONLY]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "7"))) as pool:
        results = dict(zip(cases, pool.map(lambda case: simulate(*case), cases)))

    lines = ["Crossing runs", "=============", "",
             f"Made by ``make crossings`` (scripts/crossings.py) at revision {at} with ``signoff sim`` on the netlists that the",
             "sign-off configuration names, at the crossings below and, for the device-stress figures, at",
             "fast_hot. Each case runs the function and sleep benches and one trimmed single pulse a channel",
             "(the production trim at 1.2 V and 27 C of that process and those passives, codes held at the",
             "case's supply and temperature), with every terminal of the macro's MOSFETs saved, at the",
             "trimmed codes and at TAIL 3, one more pulse at the trimmed codes with the longest PCLK high",
             f"time ({(pulse.T_HIGH + pulse.T_TOLERANCE) * 1e9:.1f} ns, bw_long_mhz), and the three-period run at "
             "the trimmed codes for the supply's",
             "droop and its ring after the pulse. The device figures count the MOSFETs whose largest",
             "terminal difference exceeds the kit's 1.6 V. A p+ diffusion in an n-well at VDD (SW1 and the",
             "bank's pull-ups) is forward-biased by its voltage above the supply source, an n+ diffusion in",
             "the substrate by its voltage below 0 V, and junction_ua is the current that the kit's model",
             "gives SW1's drain junction at the largest forward bias of the trimmed codes (DC, channel off).",
             "Figures outside a limit are marked MISS; the TAIL 3 figures are records without a limit.", ""]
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
