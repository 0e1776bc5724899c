import os
import re
import subprocess

from kanrise.ngspice import OSDI

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "rtl", "trim_dec.spice")
VDD = 1.2
PORTS = "BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0".split()
INPUTS = PORTS[:7]
OUTPUTS = PORTS[7:]

# (BAND, FINE, TAIL) and the enabled outputs, one code a channel and the reserved BAND code
CODES = {
    (0, 5, 1): {"CB1", "CB0", "FE2", "FE0", "TE0"},
    (1, 6, 2): {"CB0", "FE5", "FE4", "TE1"},
    (2, 3, 3): {"FE7", "FE6", "TE1", "TE0"},
    (3, 1, 0): {"CB0", "FE3"},
}


def input_levels(band, fine, tail):
    word = band << 5 | fine << 2 | tail
    return {name: word >> (6 - index) & 1 for index, name in enumerate(INPUTS)}


def test_routed_netlist_decodes_in_ngspice(tmp_path):
    assert os.path.isfile(NETLIST), "build/rtl/trim_dec.spice is not built"
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    init = ["set num_threads=1", *(f"osdi {os.path.join(models, 'osdi', name)}" for name in OSDI)]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")

    deck = ["trim_dec routed netlist at four codes",
            f".lib {os.path.join(models, 'models', 'cornerMOSlv.lib')} mos_tt",
            f".include {cells}", f".include {NETLIST}", f"VDD VDD 0 {VDD}"]
    probes = []
    for index, code in enumerate(CODES):
        levels = input_levels(*code)
        nodes = [("VDD" if levels[name] else "0") for name in INPUTS]
        nodes += [f"d{index}_{name}" for name in OUTPUTS]
        deck.append(f"XD{index} {' '.join(nodes)} VDD 0 trim_dec")
        probes += [f"v(d{index}_{name})" for name in OUTPUTS]
    deck += [".control", "op", *(f"print {probe}" for probe in probes), ".endc", ".end", ""]
    (tmp_path / "decode.sp").write_text("\n".join(deck))

    done = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {name.lower(): float(value) for name, value in
              re.findall(r"^(v\(\S+\)) = (\S+)", done.stdout, re.M)}
    assert len(values) == len(probes), done.stdout

    for index, (code, enabled) in enumerate(CODES.items()):
        for name in OUTPUTS:
            level = values[f"v(d{index}_{name})".lower()]
            if name in enabled:
                assert level > 0.9 * VDD, f"{name} at {level} V for code {code}"
            else:
                assert level < 0.1 * VDD, f"{name} at {level} V for code {code}"
