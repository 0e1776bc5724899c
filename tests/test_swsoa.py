import os
import shutil
import subprocess

import pytest

from kanrise import MeasurementError
from kanrise.soa import soa_excesses

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PMOS = "n.xfix.xdut.xcore.xm13.nsg13_lv_pmos"
NMOS = "n.xfix.xdut.xcore.xm3.nsg13_lv_nmos"


def run_deck(tmp_path, text):
    """Runs a deck with the kit's own ngspice start-up file, on one thread, and returns its log."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(kit) as handle:
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + handle.read())
    (tmp_path / "swsoa.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "swsoa.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "swsoa.log").write_text(done.stdout + done.stderr)
    return tmp_path / "swsoa.log"


def deck():
    with open(os.path.join(CASES, "swsoa.sp")) as handle:
        return handle.read()


def test_deck_names_the_device_at_1v7_alone(tmp_path):
    found = soa_excesses(run_deck(tmp_path, deck()))
    assert set(found) == {"n.xover.nsg13_lv_nmos"}
    assert found["n.xover.nsg13_lv_nmos"] == {"Vds": pytest.approx(1.7)}


def test_swsoa_set_before_the_lib_is_reset_by_the_library_and_names_nothing(tmp_path):
    lines = deck().splitlines()
    assert lines.count(".param SWSOA=1") == 1
    lines.remove(".param SWSOA=1")
    lines.insert(1, ".param SWSOA=1")
    assert lines[2].startswith(".lib ")
    assert soa_excesses(run_deck(tmp_path, "\n".join(lines) + "\n")) == {}


def test_two_devices_counted_once_with_their_largest_values():
    found = soa_excesses(os.path.join(CASES, "swsoa_two_devices.log"))
    assert set(found) == {PMOS, NMOS}
    assert found[PMOS] == {"Vgd": pytest.approx(1.83), "Vgs": pytest.approx(1.7)}
    assert found[NMOS] == {"Vdb": pytest.approx(1.64123)}


def test_largest_value_does_not_depend_on_the_order(tmp_path):
    with open(os.path.join(CASES, "swsoa_two_devices.log")) as handle:
        lines = handle.read().splitlines()
    excesses = [line for line in lines if line.startswith("OSDI")]
    others = [line for line in lines if not line.startswith("OSDI")]
    (tmp_path / "reversed.log").write_text("\n".join(others + excesses[::-1]) + "\n")
    found = soa_excesses(tmp_path / "reversed.log")
    assert found[PMOS]["Vgd"] == pytest.approx(1.83) and found[NMOS]["Vdb"] == pytest.approx(1.64123)


def test_signed_value_is_taken_as_its_magnitude(tmp_path):
    with open(os.path.join(CASES, "swsoa_two_devices.log")) as handle:
        text = handle.read().replace("Vgd=1.83 ", "Vgd=-1.9 ")
    (tmp_path / "signed.log").write_text(text)
    assert soa_excesses(tmp_path / "signed.log")[PMOS]["Vgd"] == pytest.approx(1.9)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasurementError, match="unreadable"):
        soa_excesses(os.path.join(CASES, "swsoa_garbled.log"))
    with open(os.path.join(CASES, "swsoa_two_devices.log")) as handle:
        text = handle.read()
    for wrong in (text.replace("Vgs=1.7 has exceeded Vgs_max", "Vgs=1.7 has exceeded Vds_max"),
                  text.replace("Vdb=1.62 ", "Vdb=1..62 ")):
        (tmp_path / "wrong.log").write_text(wrong)
        with pytest.raises(MeasurementError, match="unreadable"):
            soa_excesses(tmp_path / "wrong.log")


def test_missing_or_foreign_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no ngspice log"):
        soa_excesses(tmp_path / "absent.log")
    with pytest.raises(MeasurementError, match="not an ngspice log"):
        soa_excesses(os.path.join(CASES, "flow_corners.rpt"))
    with pytest.raises(MeasurementError, match="no analysis"):
        soa_excesses(os.path.join(CASES, "swsoa_no_analysis.log"))
    shutil.copy(os.path.join(CASES, "swsoa_two_devices.log"), tmp_path / "aborted.log")
    with open(tmp_path / "aborted.log", "a") as handle:
        handle.write("tran simulation(s) aborted\n")
    with pytest.raises(MeasurementError, match="stopped"):
        soa_excesses(tmp_path / "aborted.log")


def test_transient_only_leaves_out_the_operating_point():
    path = os.path.join(CASES, "swsoa_transient.log")
    assert soa_excesses(path, transient=True) == {
        "n.xfix.xdut.xcore.xm3.nsg13_lv_nmos": {"Vdb": pytest.approx(1.612)},
        "n.xfix.xdut.xcore.x880.nr1": {"V(i2,c)": 0.0}}
    whole = soa_excesses(path)
    assert whole["n.xfix.xdut.xcore.xm3.nsg13_lv_nmos"]["Vdb"] == pytest.approx(2.29256)
    assert set(whole) == {"n.xfix.xdut.xcore.xm0.nsg13_lv_nmos", "n.xfix.xdut.xcore.xm3.nsg13_lv_nmos",
                          "n.xfix.xdut.xcore.x601.nr1", "n.xfix.xdut.xcore.x880.nr1"}


def test_transient_only_fails_without_a_transient():
    with pytest.raises(MeasurementError):
        soa_excesses(os.path.join(CASES, "swsoa_two_devices.log"), transient=True)
