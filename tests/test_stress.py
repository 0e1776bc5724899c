import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.stress import devices, over_limit, probe_nodes, terminal_stress

NETLIST = """
.subckt pair TP TN TAIL VSS
XM1 TP TN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 TN TP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
.subckt switch A B G VDD
XS A G
+ B VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt top TP TN VDD VSS
XPAIR TP TN tail VSS pair
XSW TP TN gate VDD switch
XCAP TP VSS cap_cmim w=5u l=5u
XBUF gate VDD VDD VSS sg13g2_inv_1
.ends
"""
TOP = "XT p n vdd 0 top"


def test_nodes_follow_the_hierarchy():
    placed = dict(devices(NETLIST, TOP))
    assert set(placed) == {"xt.xpair.xm1", "xt.xpair.xm2", "xt.xsw.xs"}
    assert placed["xt.xpair.xm1"] == {"d": "p", "g": "n", "s": "xt.tail", "b": "0"}
    assert placed["xt.xpair.xm2"] == {"d": "n", "g": "p", "s": "xt.tail", "b": "0"}
    assert placed["xt.xsw.xs"] == {"d": "p", "g": "xt.gate", "s": "n", "b": "vdd"}
    assert probe_nodes(devices(NETLIST, TOP)) == ["n", "p", "vdd", "xt.gate", "xt.tail"]


def test_bad_netlists_fail():
    with pytest.raises(MeasurementError):
        devices(NETLIST, "XT p n vdd 0 nosuch")
    with pytest.raises(MeasurementError):
        devices(NETLIST, "XT p n 0 top")
    with pytest.raises(MeasurementError):
        devices(".subckt top A\nXM1 A A sg13_lv_nmos w=1u\n.ends\n", "XT a top")
    with pytest.raises(MeasurementError):
        devices(".subckt top A\nR1 A 0 1k\n.ends\n", "XT a top")


def waves(peak):
    """Tank at 1.2 V plus a sine of the given amplitude, the tail at 0.1 V, gate at 0 V."""
    time = np.linspace(0, 1e-9, 401)
    swing = peak * np.sin(2 * np.pi * 4e9 * time)
    return {"p": 1.2 + swing, "n": 1.2 - swing, "vdd": np.full_like(time, 1.2),
            "xt.tail": np.full_like(time, 0.1), "xt.gate": np.zeros_like(time)}


def test_known_terminal_differences():
    placed = devices(NETLIST, TOP)
    results = {path: (pair, value) for path, pair, value in terminal_stress(placed, waves(0.3))}

    # drain and gate to bulk of the pair reach 1.2 V plus the amplitude, the switch's gate sees the same from its source
    assert results["xt.xpair.xm1"][0] in ("db", "gb")
    assert results["xt.xpair.xm1"][1] == pytest.approx(1.5, abs=1e-3)
    assert results["xt.xsw.xs"][1] == pytest.approx(1.5, abs=1e-3)
    assert over_limit(terminal_stress(placed, waves(0.3))) == []

    over = over_limit(terminal_stress(placed, waves(0.45)))
    assert sorted(path for path, _, _ in over) == ["xt.xpair.xm1", "xt.xpair.xm2", "xt.xsw.xs"]
    assert over[0][2] == pytest.approx(1.65, abs=1e-3)


def test_sign_and_order_of_the_worst():
    placed = [("xa", {"d": "p", "g": "q", "s": "0", "b": "0"}), ("xb", {"d": "q", "g": "p", "s": "0", "b": "0"})]
    time = np.linspace(0, 1, 11)

    # a negative excursion counts as much as a positive one, and the larger device comes first either way
    for first, second in ((-1.7, 1.2), (1.2, -1.7)):
        voltages = {"p": first * np.ones_like(time), "q": second * np.ones_like(time)}
        results = terminal_stress(placed, voltages)
        assert results[0][2] == pytest.approx(2.9)
        assert over_limit(results, 1.6)[0][2] == pytest.approx(2.9)
        values = {path: value for path, _, value in results}
        assert values["xa"] == values["xb"] == pytest.approx(2.9)

    single = [("xa", {"d": "p", "g": "0", "s": "0", "b": "0"})]
    assert terminal_stress(single, {"p": -1.7 * np.ones(3)})[0][2] == pytest.approx(1.7)
    assert terminal_stress(single, {"p": np.array([0.2, 1.62, 0.1])})[0][2] == pytest.approx(1.62)


def test_missing_or_garbled_waveforms_fail():
    placed = devices(NETLIST, TOP)
    voltages = waves(0.3)
    del voltages["xt.gate"]
    with pytest.raises(MeasurementError):
        terminal_stress(placed, voltages)
    voltages = waves(0.3)
    voltages["p"][5] = np.nan
    with pytest.raises(MeasurementError):
        terminal_stress(placed, voltages)
    voltages = waves(0.3)
    voltages["n"] = voltages["n"][:10]
    with pytest.raises(MeasurementError):
        terminal_stress(placed, voltages)
