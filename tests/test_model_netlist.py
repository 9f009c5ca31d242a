import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import netlist  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "model_capacitors.spice").read_text()
# 100 fF for a 6.92 um square unit
DENSITY = 100e-15 / (6.92 * 6.92)


def test_values_with_suffixes():
    assert netlist.value("5.5f") == pytest.approx(5.5e-15)
    assert netlist.value("2.5e-14") == pytest.approx(25e-15)
    assert netlist.value("25meg") == pytest.approx(25e6)
    assert netlist.value("1.5pF") == pytest.approx(1.5e-12)
    with pytest.raises(netlist.NetlistError):
        netlist.value("five")


def test_units_wiring_and_counts():
    pairs = netlist.capacitances(netlist.subcircuit(CASE, "stage"), DENSITY)
    positive = netlist.couplings(pairs, "xp")
    negative = netlist.couplings(pairs, "xn")
    assert positive["outp"] == pytest.approx(200e-15)
    assert positive["bp"] == pytest.approx(205.5e-15)
    assert positive["vss"] == pytest.approx(25e-15)
    assert negative["outn"] == pytest.approx(200e-15)
    # half-area units, four copies
    assert negative["bn"] == pytest.approx(200e-15)
    assert positive["xn"] == negative["xp"] == pytest.approx(1.1e-15)
    assert "other" not in str(pairs)


def test_missing_and_garbled():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit(CASE, "absent")
    with pytest.raises(netlist.NetlistError):
        netlist.capacitances(["C1 a b"], DENSITY)
    with pytest.raises(netlist.NetlistError):
        netlist.capacitances(["X1 a b sky130_fd_pr__cap_mim_m3_1 W=6.92"], DENSITY)
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit(".subckt open a b\nC1 a b 1f\n", "open")
    pairs = netlist.capacitances(netlist.subcircuit(CASE, "stage"), DENSITY)
    with pytest.raises(netlist.NetlistError):
        netlist.couplings(pairs, "nowhere")
