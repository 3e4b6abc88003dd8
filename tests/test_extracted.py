import pytest

from hipxo.extracted import capacitance, has_subcircuit, is_extracted
from hipxo.measure import MeasurementError

NETLIST = """* core, extracted by Magic
.subckt core vdd vss xi xo
X0 xo xi vss vss sg13_lv_nmos w=1u l=0.13u
C0 xi xo 1.5f
Cw1 xo xi 2.5e-15 $ **FLOATING
Cw2 XI
+ XO 0.001p
Cw3 xi vss 40f
Cw4 xo vdd 7f
.ends core
.subckt other a xi xo
C9 xi xo 1p
.ends other
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_sum_in_both_orders(netlist):
    assert capacitance(netlist, "xi", "xo", "core") == pytest.approx(5e-15)
    assert capacitance(netlist, "xo", "xi", "core") == pytest.approx(5e-15)
    assert capacitance(netlist, "xi", "vdd", "core") == 0
    assert capacitance(netlist, "xi", "xo") == pytest.approx(1.005e-12)


def test_extracted_subcircuit(netlist):
    assert is_extracted(netlist, "core")
    assert not is_extracted(netlist, "other")


def test_subcircuit_present(netlist):
    assert has_subcircuit(netlist, "core") and has_subcircuit(netlist, "OTHER")
    assert not has_subcircuit(netlist, "absent")


def test_missing_file_or_net(netlist, tmp_path):
    with pytest.raises(MeasurementError):
        capacitance(tmp_path / "absent.spice", "xi", "xo")
    with pytest.raises(MeasurementError):
        is_extracted(tmp_path / "absent.spice", "core")
    with pytest.raises(MeasurementError):
        capacitance(netlist, "xi", "x0", "core")
    with pytest.raises(MeasurementError):
        capacitance(netlist, "xi", "xo", "absent")
