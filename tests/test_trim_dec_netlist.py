import os
import re
import subprocess

from kanrise.ngspice import OSDI

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "rtl", "trim_dec.spice")
VDD = 1.2
FINE = [f"FINE{bit}" for bit in range(6, -1, -1)]
FE = [f"FE{bit}" for bit in range(20, -1, -1)]
PORTS = ["BAND1", "BAND0", *FINE, "TAIL1", "TAIL0", "CB1", "CB0", *FE, "TE1", "TE0"]
INPUTS = PORTS[:11]
OUTPUTS = PORTS[11:]

# (BAND, FINE, TAIL) and the enabled outputs, one code a channel and the reserved BAND code
CODES = {
    (0, 0b1000101, 1): {"CB1", "CB0", "FE6", "FE2", "FE0", "TE0"},
    (1, 0b0111010, 2): {"CB0", "FE12", "FE11", "FE10", "FE8", "TE1"},
    (2, 0b1100011, 3): {"FE20", "FE19", "FE15", "FE14", "TE1", "TE0"},
    (3, 0b0011000, 0): {"CB0", "FE11", "FE10"},
}


def input_levels(band, fine, tail):
    word = band << 9 | fine << 2 | tail
    return {name: word >> (10 - index) & 1 for index, name in enumerate(INPUTS)}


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


def instance_nets(path, name):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == name:
                return fields[1:-1]
    raise AssertionError(f"no {name} in {path}")


def test_routed_ports_follow_the_top_level_instance():
    assert os.path.isfile(NETLIST), "build/rtl/trim_dec.spice is not built"
    with open(NETLIST) as handle:
        header = next(line for line in handle if line.lower().startswith(".subckt"))
    assert header.split()[2:] == [*PORTS, "VDD", "VSS"]
    assert instance_nets(os.path.join(ROOT, "spice", "kanrise_tx.spice"), "XDEC") == [*PORTS, "VDD", "VSS"]


FIXTURE_CODES = (0, 1, 8, 72, 85, 127)


def test_fixture_drives_every_fine_bit_from_the_deck_parameter(tmp_path):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    init = ["set num_threads=1", *(f"osdi {os.path.join(models, 'osdi', name)}" for name in OSDI)]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")

    pins = instance_nets(os.path.join(ROOT, "benches", "fixture.spice"), "XPINS")
    assert pins[4:15] == INPUTS
    deck = ["bench fixture pin drivers at several fine codes",
            f".lib {os.path.join(models, 'models', 'cornerMOSlv.lib')} mos_tt",
            f".include {cells}", f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
            f".param vdd={VDD} band=2 fine=0 tail=1", "VDD VDRV 0 {vdd}",
            f"XPINS 0 0 DATA PCLK {' '.join(INPUTS)} VDRV 0 kanrise_pins", ".control"]
    for code in FIXTURE_CODES:
        deck += [f"alterparam fine = {code}", "reset", "op", f"echo code {code}",
                 *(f"print v({name})" for name in FINE)]
    deck += [".endc", ".end", ""]
    (tmp_path / "fixture.sp").write_text("\n".join(deck))

    done = subprocess.run(["ngspice", "-b", "fixture.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    blocks = re.split(r"^code (\d+)$", done.stdout, flags=re.M)[1:]
    assert [int(code) for code in blocks[::2]] == list(FIXTURE_CODES), done.stdout
    for code, text in zip(blocks[::2], blocks[1::2]):
        levels = dict(re.findall(r"^v\((fine\d)\) = (\S+)", text, re.M))
        assert len(levels) == 7, text
        bits = [float(levels[name.lower()]) > 0.5 * VDD for name in FINE]
        assert sum(bit << (6 - index) for index, bit in enumerate(bits)) == int(code)
