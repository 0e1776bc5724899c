import importlib.util
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("leaf_schematics", os.path.join(ROOT, "scripts", "leaf_schematics.py"))
leaf_schematics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leaf_schematics)

DEVICES = {"ook_mod": 20, "tail_mirror": 27, "osc_core": 11}


def netlist(folder, cell):
    shutil.copy(os.path.join(ROOT, "xschem", f"{cell}.sym"), folder)
    os.makedirs(os.path.join(folder, ".xschem"), exist_ok=True)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl",
                           "set undo_type memory; set top_is_subckt 1", "-o", folder, "-N", f"{cell}.spice",
                           f"{cell}.sch"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "HOME": folder})
    assert done.returncode == 0, done.stderr
    with open(os.path.join(folder, f"{cell}.spice")) as handle:
        return handle.read()


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_sheet_netlists_with_every_device(tmp_path, cell):
    sheet = leaf_schematics.SHEETS[cell]()
    sheet.write(str(tmp_path / f"{cell}.sch"))
    text = netlist(str(tmp_path), cell)
    body = re.search(rf"(?ms)^\.subckt {cell} (.*?)\n(.*?)^\.ends", text)
    assert body, text
    devices = [line.split()[0] for line in body.group(2).splitlines() if line.startswith("X")]
    assert len(devices) == DEVICES[cell]
    assert devices == [f"X{name}" for name in sheet.order]
    # no pin of any device left to a net of its own
    nets = [field for line in body.group(2).splitlines() if line.startswith("X")
            for field in line.split()[1:] if "=" not in field]
    assert not [net for net in set(nets) if nets.count(net) == 1 and net.startswith("net")]


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_committed_sheet_is_the_generated_one(tmp_path, cell):
    leaf_schematics.SHEETS[cell]().write(str(tmp_path / f"{cell}.sch"))
    with open(os.path.join(ROOT, "xschem", f"{cell}.sch")) as committed:
        assert (tmp_path / f"{cell}.sch").read_text() == committed.read()


def small_sheet():
    sheet = leaf_schematics.Sheet("small", {"IN": "ipin", "OUT": "opin", "VDD": "iopin", "VSS": "iopin"},
                                  ["MP", "MN"])
    p = sheet.pmos("MP", 100, 0, "OUT", "IN", "VDD", l=0.13, w=2, ng=1)
    n = sheet.nmos("MN", 100, 120, "OUT", "IN", "VSS", l=0.13, w=1, ng=1)
    return sheet, p, n


def wire_inverter(sheet, p, n):
    sheet.wire("IN", (0, 60), (60, 60), (60, 0), p.pin("G"))
    sheet.wire("IN", (60, 60), (60, 120), n.pin("G"))
    sheet.wire("OUT", p.pin("D"), (120, 60), n.pin("D"))
    sheet.wire("OUT", (120, 60), (200, 60))
    sheet.stubs(p)
    sheet.stubs(n)
    sheet.port("IN", (0, 60))
    sheet.port("OUT", (200, 60))
    sheet.port("VDD", (-200, -200))
    sheet.port("VSS", (-200, -160))


def test_small_inverter_passes(tmp_path):
    sheet, p, n = small_sheet()
    wire_inverter(sheet, p, n)
    sheet.write(str(tmp_path / "small.sch"))
    assert p.pin("S") == (120, -30) and p.pin("D") == (120, 30) and n.pin("D") == (120, 90)


def test_wrong_pin_name_fails():
    sheet, p, _ = small_sheet()
    with pytest.raises(leaf_schematics.SheetError, match="no pin X"):
        p.pin("X")
    with pytest.raises(leaf_schematics.SheetError, match="not on"):
        sheet.device("sg13_lv_nmos", "MX", 0, 0, {"D": "A", "G": "B", "S": "C", "X": "VSS"}, l=0.13, w=1, ng=1)
    with pytest.raises(leaf_schematics.SheetError, match="not a port"):
        sheet.port("NOPE", (0, 0))


def test_wire_over_a_pin_of_another_net_fails(tmp_path):
    sheet, p, n = small_sheet()
    wire_inverter(sheet, p, n)
    # runs up the drain column through the pmos body pin
    sheet.wire("OUT", (120, 30), (120, -10))
    with pytest.raises(leaf_schematics.SheetError, match="lies on a wire of (OUT|VDD)"):
        sheet.write(str(tmp_path / "small.sch"))


def rewired_inverter(dropped, net, start, end):
    """The wired inverter with one drawn segment replaced by another of the given net."""
    sheet, p, n = small_sheet()
    wire_inverter(sheet, p, n)
    sheet.segments = [segment for segment in sheet.segments if segment[:2] != dropped]
    sheet.wire(net, start, end)
    return sheet


def test_swapped_gate_and_open_net_fail(tmp_path):
    sheet = rewired_inverter(((60, 60), (60, 120)), "OUT", (60, 60), (60, 120))
    with pytest.raises(leaf_schematics.SheetError, match="short"):
        sheet.write(str(tmp_path / "small.sch"))

    sheet = rewired_inverter(((120, 60), (200, 60)), "OUT", (140, 60), (200, 60))
    with pytest.raises(leaf_schematics.SheetError, match="piece of OUT carries no label"):
        sheet.write(str(tmp_path / "small.sch"))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(leaf_schematics.SheetError, match="PDK_ROOT"):
        leaf_schematics.SHEETS["osc_core"]()
