import importlib.util
import os

import numpy as np
import pytest

from kanrise import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("extraction_forms", os.path.join(ROOT, "scripts", "extraction_forms.py"))
forms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(forms)

CELLS = """* cells
.subckt tx_core A B VDD VSS
X0 A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends tx_core

.subckt ook_mod A B VDD VSS
X1 A B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends ook_mod
"""


def merged_case():
    with open(os.path.join(ROOT, "tests", "cases", "fingers.spice")) as handle:
        text, _, _ = forms.merge_fingers.merge(handle.read())
    return text


def devices(text):
    return {fields[0]: dict(item.split("=") for item in fields[6:])
            for fields in (line.split() for line in text.splitlines()) if forms.is_mosfet(fields)}


def test_ng_at_one_keeps_summed_sizes():
    merged = devices(merged_case())
    single = devices(forms.ng_left_at_one(merged_case()))
    assert merged["XM0"]["ng"] == "3" and single["XM0"]["ng"] == "1"
    for name in merged:
        assert single[name] == {**merged[name], "ng": "1"}
    assert "X5 TP c0p cap_cmim" in forms.ng_left_at_one(merged_case())
    with pytest.raises(MeasurementError):
        forms.ng_left_at_one(merged_case().replace(" ng=3", ""))


def test_swap_replaces_tx_core_alone():
    core = ".subckt tx_core A B VDD VSS\nX0 A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n" \
           "X1 A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n.ends tx_core\n"
    swapped = forms.swap_core(CELLS, core)
    assert forms.mosfet_count(CELLS) == 1 and forms.mosfet_count(swapped) == 2
    assert forms.subcircuit(swapped, "ook_mod") == forms.subcircuit(CELLS, "ook_mod")
    with pytest.raises(MeasurementError, match="ports"):
        forms.swap_core(CELLS, core.replace("A B VDD VSS", "B A VDD VSS", 1))
    with pytest.raises(MeasurementError, match="expected one"):
        forms.swap_core(CELLS + CELLS, core)


def test_supply_energy_known_answers():
    time = np.linspace(0, 5e-9, 501)
    assert forms.supply_energy(time, np.full(501, 2e-3), 1.2) == pytest.approx(12e-12)

    # a triangle of 4 mA peak over 5 ns holds 10 pC
    triangle = 4e-3 * (1 - np.abs(time - 2.5e-9) / 2.5e-9)
    assert forms.supply_energy(time, triangle, 1.2) == pytest.approx(12e-12, rel=1e-4)
    assert forms.supply_energy(time, -triangle, 1.2) == pytest.approx(-12e-12, rel=1e-4)
    with pytest.raises(MeasurementError):
        forms.supply_energy(time[::-1], triangle, 1.2)
    with pytest.raises(MeasurementError):
        forms.supply_energy(time, triangle[:-1], 1.2)
    with pytest.raises(MeasurementError):
        forms.supply_energy(time, triangle, 0.0)
