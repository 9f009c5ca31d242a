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


def test_expressions_of_a_scale():
    assert netlist.evaluate("'6.92*sqrt(scale)'", {"scale": 0.25}) == pytest.approx(3.46)
    assert netlist.evaluate("{6.92*sqrt(scale)}", {"scale": 0.5}) == pytest.approx(4.893, abs=1e-3)
    assert netlist.evaluate("'10f*scale'", {"scale": 0.5}) == pytest.approx(5e-15)
    assert netlist.evaluate("'-2*max(1, x) + 1e-1'", {"x": 3}) == pytest.approx(-5.9)
    assert netlist.evaluate("4.5u") == pytest.approx(4.5e-6)
    for garbled in ("'6.92*sqrt(scale'", "'__import__(1)'", "'a.b'", "'1/0'", "'x if x else 1'"):
        with pytest.raises(netlist.NetlistError):
            netlist.evaluate(garbled, {"x": 1, "scale": 1})
    with pytest.raises(netlist.NetlistError):
        netlist.evaluate("'2*scale'")


def test_scaled_cell_at_its_scale():
    lines = netlist.subcircuit(CASE, "scaled")
    defaults = netlist.defaults(CASE, "scaled")
    assert defaults == {"scale": 1.0}
    for scale in (1.0, 0.5, 0.25):
        pairs = netlist.capacitances(lines, DENSITY, dict(defaults, scale=scale))
        found = netlist.couplings(pairs, "xp")
        assert found["fp"] == pytest.approx(100e-15 * scale)
        assert found["sp"] == pytest.approx(100e-15 * scale)
        assert found["vss"] == pytest.approx(10e-15 * scale)
    with pytest.raises(netlist.NetlistError):
        netlist.capacitances(lines, DENSITY)


def test_instances_and_their_parameters():
    assert netlist.instance(CASE, "top", "xone") == ("scaled", {"scale": 0.25})
    assert netlist.instance(CASE, "top", "xtwo") == ("scaled", {})
    with pytest.raises(netlist.NetlistError):
        netlist.instance(CASE, "top", "xthree")
    with pytest.raises(netlist.NetlistError):
        netlist.defaults(CASE, "absent")
    with pytest.raises(netlist.NetlistError):
        netlist.split("C1 a b '2*scale m=1")
