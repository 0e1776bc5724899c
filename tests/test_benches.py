import importlib.util
import os

import numpy as np
import pytest

from kanrise import MeasurementError, pulse
from kanrise.ngspice import Simulator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "scripts", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def burst(time, start, frequency, peak, rise, fall):
    envelope = np.where(time < start, 0.0, np.where(time < start + rise, (time - start) / rise,
                        np.clip(1 - (time - start - rise) / fall, 0, None)))
    # carrier crest at the envelope peak, so that the peak-to-peak output is exactly twice the peak
    return peak * envelope * np.cos(2 * np.pi * frequency * (time - start - rise))


def burst_vpp(frequency, peak, rise, fall):
    # the trough next to the crest lies half a carrier period down the longer slope
    return peak * (2 - 0.5 / frequency / max(rise, fall))


def function_table(path, peaks):
    time = np.arange(0, 1.01e-6, 5e-12)
    pclk = np.zeros_like(time)
    vout = np.zeros_like(time)
    for k, peak in enumerate(peaks):
        edge = k * 100e-9 + 20e-9
        pclk[(time >= edge) & (time < edge + 2.9e-9)] = 1.2
        if peak:
            vout += burst(time, edge + 0.3e-9, 3993.6e6, peak, 2e-9, 1e-9)
    write_table(path, time, {"vout": vout, "v(xfix.pclk)": pclk})


@pytest.fixture
def function_post():
    return load("function_post")


def run_post(module, folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    module.main()
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_function_healthy_pattern(function_post, tmp_path, capsys, monkeypatch):
    function_table(tmp_path / "function.txt", [0.15 * bit for bit in function_post.PATTERN])
    figures = run_post(function_post, tmp_path, capsys, monkeypatch)
    assert figures["symbol_errors"] == 0
    # the envelope reaches 30 mV a fifth of the way up a 2 ns rise, 0.3 ns after the edge,
    # and the carrier's next crest follows within half a period
    assert 0.7 <= figures["startup_ns"] <= 0.7 + 1e9 / 3993.6e6 / 2
    assert figures["vpp_min_mv"] == pytest.approx(1e3 * burst_vpp(3993.6e6, 0.15, 2e-9, 1e-9), rel=0.01)


def test_function_dead_oscillator(function_post, tmp_path, capsys, monkeypatch):
    function_table(tmp_path / "function.txt", [0.005 * bit for bit in function_post.PATTERN])
    figures = run_post(function_post, tmp_path, capsys, monkeypatch)
    assert figures["symbol_errors"] == 6
    assert "startup_ns" not in figures


def test_function_leaking_off_symbol_and_weak_on_symbol(function_post, tmp_path, capsys, monkeypatch):
    peaks = [0.15 * bit for bit in function_post.PATTERN]
    peaks[1] = 0.01
    peaks[4] = 0.05
    function_table(tmp_path / "function.txt", peaks)
    figures = run_post(function_post, tmp_path, capsys, monkeypatch)
    assert figures["symbol_errors"] == 2
    assert figures["swing_spread_pct"] == pytest.approx(100 * (0.3 - 0.1) / 0.25, rel=0.02)


def test_function_missing_edge_fails(function_post, tmp_path, capsys, monkeypatch):
    time = np.arange(0, 1.01e-6, 1e-10)
    write_table(tmp_path / "function.txt", time, {"vout": np.zeros_like(time), "v(xfix.pclk)": np.zeros_like(time)})
    with pytest.raises(MeasurementError, match="pclk edges"):
        run_post(function_post, tmp_path, capsys, monkeypatch)


def test_function_missing_file_fails(function_post, tmp_path, capsys, monkeypatch):
    with pytest.raises(MeasurementError):
        run_post(function_post, tmp_path, capsys, monkeypatch)


def test_wake_first_against_third(tmp_path, capsys, monkeypatch):
    wake = load("wake_post")
    time = np.arange(0.99e-6, 1.225e-6, 2e-12)
    pclk = np.zeros_like(time)
    vout = np.zeros_like(time)
    for k, (peak, frequency) in enumerate([(0.20, 3990e6), (0.21, 4000e6), (0.22, 4010e6)]):
        edge = 1.01e-6 + k * 100e-9
        pclk[(time >= edge) & (time < edge + 2.9e-9)] = 1.2
        vout += burst(time, edge, frequency, peak, 1.5e-9, 1.5e-9)
    write_table(tmp_path / "wake.txt", time, {"vout": vout, "v(xfix.pclk)": pclk})
    figures = run_post(wake, tmp_path, capsys, monkeypatch)
    assert figures["swing_change_pct"] == pytest.approx(100 * (1 - 0.20 / 0.22), rel=0.02)
    assert figures["fc_change_mhz"] == pytest.approx(20, abs=2)


def test_pulse_single_measures_known_burst():
    time = np.arange(0, 8e-9, 1e-12)
    vout = burst(time, 0.5e-9, 4492.8e6, 0.2, 1.5e-9, 1.5e-9)
    result = pulse.PulseBench._single({"time": time, "vout": vout})
    assert result["fc"] == pytest.approx(4492.8e6, abs=3e6)
    assert result["vpp"] == pytest.approx(burst_vpp(4492.8e6, 0.2, 1.5e-9, 1.5e-9), rel=0.01)
    assert result["ratio"] == pytest.approx(1.0, abs=0.1)


def test_pulse_periods_energy_and_off_symbol():
    time = np.arange(0, 300.005e-9, 10e-12)
    pclk = np.zeros_like(time)
    vout = np.zeros_like(time)
    for k, peak in enumerate([0.2, 0.002, 0.2]):
        edge = k * 100e-9 + pulse.EDGE
        pclk[(time >= edge) & (time < edge + 2.9e-9)] = 1.2
        vout += burst(time, edge + 0.3e-9, 3993.6e6, peak, 1.5e-9, 1.5e-9)
    supply = np.where((time % 100e-9) < 4e-9, 5e-3, 10e-6)
    result = pulse.PulseBench._periods({"time": time, "vout": vout, "supply": supply, "v(xfix.pclk)": pclk,
                                        "v(xfix.vddm)": np.full_like(time, 1.2), "v(xfix.vssm)": np.zeros_like(time)},
                                       1.2)
    assert result["energy"] == pytest.approx(1.2 * (5e-3 * 4e-9 + 10e-6 * 96e-9), rel=0.01)
    assert result["off_on"] == pytest.approx(-40, abs=0.2)
    assert result["vpp"] == pytest.approx(burst_vpp(3993.6e6, 0.2, 1.5e-9, 1.5e-9), rel=0.01)


def test_simulator_runs_a_known_rc(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=9\n.param keep=1\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    simulator = Simulator(str(tmp_path), str(header), str(cells), ROOT)
    assert simulator.header == [".param keep=1"]
    body = """
V1 IN 0 PULSE(0 1 0 1p 1p 1 2)
R1 IN OUT 1k
C1 OUT 0 1n
.control
tran 10n 3u 0 10n
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(out)
.endc
"""
    table = simulator.run("rc", body, ["v(out)"])
    at_tau = np.interp(1e-6, table["time"], table["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_simulator_prints_a_progress_line_for_each_run(tmp_path, capsys):
    (tmp_path / "header.spice").write_text("\n")
    (tmp_path / "cells.spice").write_text("\n")
    simulator = Simulator(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), ROOT)
    body = "V1 IN 0 1\nR1 IN 0 1k\n.control\nop\n.endc\n"
    simulator.execute("first", body)
    simulator.execute("second", body, cells=False)
    assert capsys.readouterr().err.splitlines() == ["* ngspice run 1: first", "* ngspice run 2: second"]
    assert simulator.count == 1


def test_simulator_fails_on_a_broken_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n")
    simulator = Simulator(str(tmp_path), str(header), str(cells), ROOT)
    with pytest.raises(MeasurementError):
        simulator.run("broken", "X1 A B nosuchcell\n.control\ntran 1n 10n\nwrdata @TABLE@ v(a)\n.endc\n", ["v(a)"])


def core_table(path, peak, delay):
    time = np.arange(0, 30e-9, 5e-12)
    enable = np.where((time >= 20e-9) & (time < 22.9e-9), 1.2, 0.0)
    vout = burst(time, 20e-9 + delay, 3993.6e6, peak, 2e-9, 1e-9)
    write_table(path, time, {"vout": vout, "v(en)": enable})


def test_core_startup_and_swing(tmp_path, capsys, monkeypatch):
    core = load("core_post")
    core_table(tmp_path / "core.txt", 0.15, 0.3e-9)
    figures = run_post(core, tmp_path, capsys, monkeypatch)
    # 30 mV is a fifth of the way up the 2 ns rise, within half a carrier period
    assert 0.7 <= figures["startup_ns"] <= 0.7 + 1e9 / 3993.6e6 / 2
    assert figures["vpp_mv"] == pytest.approx(1e3 * burst_vpp(3993.6e6, 0.15, 2e-9, 1e-9), rel=0.01)


def test_core_dead_tank_and_missing_file_fail(tmp_path, capsys, monkeypatch):
    core = load("core_post")
    with pytest.raises(MeasurementError):
        run_post(core, tmp_path, capsys, monkeypatch)
    core_table(tmp_path / "core.txt", 0.02, 0.3e-9)
    with pytest.raises(MeasurementError, match="30 mV"):
        run_post(core, tmp_path, capsys, monkeypatch)


def test_crossing_stress_figures_pick_the_worst_node():
    crossings = load_script("crossings")
    tank, sw1, plates = ["tp", "tn"], ["xa", "xb"], ["f0p", "f0n"]
    peaks = {"tp": (0.70, 1.70), "tn": (0.75, 1.65), "xa": (1.0, 1.45), "xb": (1.0, 1.35),
             "f0p": (-0.10, 1.25), "f0n": (-0.05, 1.30)}
    assert crossings.stress_figures(1.2, peaks, tank, sw1, plates) == pytest.approx((1.70, 0.70, 0.25, 0.10))
    swapped = {"tp": peaks["tn"], "tn": peaks["tp"], "xa": peaks["xb"], "xb": peaks["xa"],
               "f0p": peaks["f0n"], "f0n": peaks["f0p"]}
    assert crossings.stress_figures(1.2, swapped, tank, sw1, plates) == pytest.approx((1.70, 0.70, 0.25, 0.10))
    with pytest.raises(KeyError):
        crossings.stress_figures(1.2, {"tp": (0.7, 1.7)}, tank, sw1, plates)


def test_crossing_tank_nets_of_schematic_and_extraction(tmp_path):
    crossings = load_script("crossings")
    plates = [f"{kind}{bit}{side}" for kind, bits in (("c", 2), ("f", 9)) for bit in range(bits) for side in "pn"]
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("\n".join([
        ".subckt tx_core TP TN VDD VSS", "XCORE TP TN TAIL osc_core", "XBANK TP TN cap_bank", ".ends",
        ".subckt cap_bank TP TN", *(f"XC{n} TP {n} cap_cmim w=5u l=5u" for n in plates), ".ends", ""]))
    tank, sw1, found = crossings.tank_nets(str(schematic))
    assert tank == ["xfix.tp", "xfix.tn"]
    assert sw1 == ["xfix.xdut.xcore.xcore.xa", "xfix.xdut.xcore.xcore.xb"]
    assert found == sorted(f"xfix.xdut.xcore.xbank.{n}" for n in plates)

    flat = tmp_path / "flat.spice"
    flat.write_text("\n".join([
        ".subckt tx_core TP TN VDD VSS", "XM0 xcore_xa A xcore_xb VDD sg13_lv_pmos w=8u l=0.13u",
        *(f"X{k} TP xbank_{n} cap_cmim l=5u w=5u" for k, n in enumerate(plates)), ".ends", ""]))
    _, sw1, found = crossings.tank_nets(str(flat))
    assert sw1 == ["xfix.xdut.xcore.xcore_xa", "xfix.xdut.xcore.xcore_xb"]
    assert len(found) == 22 and found[0] == "xfix.xdut.xcore.xbank_c0n"

    flat.write_text(".subckt tx_core TP TN\nXM0 xcore_xa A TP VDD sg13_lv_pmos\n.ends\n")
    with pytest.raises(MeasurementError):
        crossings.tank_nets(str(flat))
    with pytest.raises(FileNotFoundError):
        crossings.tank_nets(str(tmp_path / "nothing.spice"))


def test_results_table_cells_take_a_rows_own_conditions():
    table = load_script("results_table")
    found = {"typ": 525.86, "slow_cold temp=0 vdd=1.32": 496.4, "typ sample 1": 530.1, "fast_hot": 521.6}
    assert table.corner_cell(found, "typ") == "525.9"
    assert table.corner_cell(found, "slow_cold") == "496.4 (temp=0 vdd=1.32)"
    assert table.corner_cell(found, "slow_hot") == ""
    assert table.corner_cell({"typ sample 1": 530.1}, "typ") == ""
    with pytest.raises(MeasurementError):
        table.corner_cell({"typ temp=0 vdd=1.32": 507.8, "typ temp=70 vdd=1.32": 512.0}, "typ")
