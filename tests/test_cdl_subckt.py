import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("cdl_subckt", os.path.join(ROOT, "scripts", "cdl_subckt.py"))
cdl_subckt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdl_subckt)

LIBRARY = """
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""
PORTS = ["Y1", "Y0", "A1", "A0", "VDD", "VSS"]


def case():
    with open(os.path.join(ROOT, "tests", "cases", "small.cdl")) as handle:
        return handle.read()


def test_buses_flattened_in_the_given_port_order():
    text, count = cdl_subckt.convert(case(), LIBRARY, PORTS)
    lines = text.splitlines()
    assert count == 3
    assert lines[0] == ".subckt small Y1 Y0 A1 A0 VDD VSS"
    assert "X_1_ n1 A0 A1 VDD VSS sg13g2_nand2_1" in lines
    assert "Xout1 Y1 A1 VDD VSS sg13g2_inv_1" in lines
    assert lines[-1] == ".ends small"


@pytest.mark.parametrize("old, new", [
    ("Xout1 Y[1] A[1] VDD VSS sg13g2_inv_1", "Xout1 Y[1] A[1] VDD VSS sg13g2_nor9_1"),
    ("Xout1 Y[1] A[1] VDD VSS", "Xout1 Y[1] A[1] VSS"),
    ("Xout0 Y[0] n1 VDD VSS", "Xout0 Y[0] n1 VSS VDD"),
    ("+ Y[1] VDD VSS", "+ Y[1] Y[2] VDD VSS"),
    ("Xout1 Y[1] A[1] VDD VSS sg13g2_inv_1\n", ""),
    (".ENDS small", ""),
    ("X_1_ n1 A[0]", "X_1_ n1 A_0_ A[0]"),
])
def test_wrong_netlist_fails(old, new):
    with pytest.raises(cdl_subckt.NetlistError):
        cdl_subckt.convert(case().replace(old, new), LIBRARY, PORTS)


def test_colliding_names_fail():
    text = case().replace("X_1_ n1 A[0] A[1]", "X_1_ A0 A[0] A[1]").replace("n1 VDD VSS sg13g2_buf_1",
                                                                             "A0 VDD VSS sg13g2_buf_1")
    with pytest.raises(cdl_subckt.NetlistError):
        cdl_subckt.convert(text, LIBRARY, PORTS)
