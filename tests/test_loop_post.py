import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_post  # noqa: E402
from loop_post import middlebrook, phase_margin, read_operating_point, read_table, side_gm, worst  # noqa: E402

CASES = ROOT / "tests" / "cases"

# two poles, the second at the crossover: A = sqrt(2 (1 + (10 MHz / 10 kHz)^2)) crosses at 10 MHz
# with 180 - atan(1000) - 45 = 45.057 deg
GAIN = math.sqrt(2 * (1 + 1000 ** 2))
POLE1, POLE2 = 10e3, 10e6


def frequencies():
    return [10 ** (3 + k / 200) for k in range(6 * 200 + 1)]


def two_pole(scale=1.0):
    return [scale * GAIN / ((1 + 1j * f / POLE1) * (1 + 1j * f / POLE2)) for f in frequencies()]


def injections(loop):
    """Both Middlebrook runs of a loop split as forward gain -A into Zo, loading Zi, for each loop value."""
    runs = []
    for gain in loop:
        source_impedance, load_impedance = 1000 + 0j, 4000 + 0j
        amplifier = gain * (load_impedance + source_impedance) / load_impedance
        denominator = source_impedance + (1 + amplifier) * load_impedance
        forward_v = load_impedance / denominator
        runs.append((forward_v - 1, forward_v, source_impedance / denominator, 1 + 0j))
    return [list(column) for column in zip(*runs)]


def test_two_pole_margin_by_hand():
    crossover, margin = phase_margin(frequencies(), two_pole())
    assert crossover == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(1000)) - 45, abs=0.3)


def test_double_gain_moves_the_margin():
    crossover, margin = phase_margin(frequencies(), two_pole(2.0))
    assert crossover > 14e6
    assert margin < 36


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError):
        phase_margin(frequencies(), [-value for value in two_pole()])


def test_no_crossover_is_refused():
    with pytest.raises(ValueError):
        phase_margin(frequencies(), [value * 1e-6 for value in two_pole()])


def test_middlebrook_recovers_the_loop():
    loop = two_pole()
    found = middlebrook(*injections(loop))
    assert all(abs(a - b) < 1e-9 * abs(b) for a, b in zip(found, loop))


def test_middlebrook_swapped_sides_differ():
    loop = two_pole()
    return_v, forward_v, forward_i, injected = injections(loop)
    found = middlebrook(forward_v, return_v, forward_i, injected)
    assert abs(found[0] - loop[0]) > 0.01 * abs(loop[0])


def test_worst_in_both_orders():
    assert worst({"stage1": 72.0, "backend": 65.0}) == 65.0
    assert worst({"backend": 65.0, "stage1": 72.0}) == 65.0
    assert worst({"stage1": 61.0, "backend": 80.0}) == 61.0


def core_case(naming):
    netlist = (CASES / f"loop_{naming}_cells.spice").read_text()
    listing = (CASES / f"loop_{naming}_operating_point.txt").read_text()
    return netlist, listing


def test_schematic_pair_by_its_nets():
    netlist, listing = core_case("schematic")
    devices = read_operating_point(listing)
    assert side_gm(netlist, devices, "xp") == pytest.approx(1.12e-3, rel=1e-6)
    assert side_gm(netlist, devices, "xn") == pytest.approx(0.98e-3, rel=1e-6)


def test_extracted_fingers_add_up():
    # four fingers a side, two of each with drain and source swapped, beside devices that share a net
    netlist, listing = core_case("extracted")
    devices = read_operating_point(listing)
    assert side_gm(netlist, devices, "xp") == pytest.approx(1.00e-3, rel=1e-6)
    assert side_gm(netlist, devices, "xn") == pytest.approx(1.20e-3, rel=1e-6)


def test_missing_finger_fails():
    netlist, listing = core_case("extracted")
    devices = read_operating_point(listing)
    del devices["m.xcore.x323.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(ValueError):
        side_gm(netlist, devices, "xp")


def test_netlist_without_the_pair_fails():
    netlist, listing = core_case("extracted")
    devices = read_operating_point(listing)
    with pytest.raises(ValueError):
        side_gm(netlist.replace(" tail ", " tailx "), devices, "xp")
    with pytest.raises(ValueError):
        side_gm(netlist.replace("mdac1_core", "other_core"), devices, "xp")


def test_multiplied_device_counted_once():
    # the listing's gm already includes the multiplier, as merged fingers are listed
    netlist, listing = core_case("schematic")
    devices = read_operating_point(listing)
    multiplied = netlist.replace("sd=0 mult=1 m=1", "sd=0 mult=2 m=2")
    assert multiplied != netlist
    assert side_gm(multiplied, devices, "xp") == pytest.approx(1.12e-3, rel=1e-6)


def test_garbled_listing_fails():
    _, listing = core_case("extracted")
    with pytest.raises(ValueError):
        read_operating_point(listing.replace("gm           0.00025", "gm 0.00025 0.1"))
    with pytest.raises(ValueError):
        read_operating_point("")
    netlist, _ = core_case("extracted")
    devices = read_operating_point(listing.replace("0.00026", "nan"))
    with pytest.raises(ValueError):
        side_gm(netlist, devices, "xp")


def write_run(folder, loop, loops=None):
    netlist, listing = core_case("extracted")
    (folder / "cells.spice").write_text(netlist)
    (folder / "operating_point.txt").write_text(listing)
    for network in loop_post.NETWORKS:
        for mode in ("dm", "cm"):
            return_v, forward_v, forward_i, injected = injections((loops or {}).get((network, mode), loop))
            with open(folder / f"{network}_{mode}_voltage.txt", "w") as out:
                out.write(" frequency return return forward forward\n")
                for f, a, b in zip(frequencies(), return_v, forward_v):
                    out.write(f" {f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}\n")
            with open(folder / f"{network}_{mode}_current.txt", "w") as out:
                out.write(" frequency forward forward injected injected\n")
                for f, a, b in zip(frequencies(), forward_i, injected):
                    out.write(f" {f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_margin(tmp_path):
    write_run(tmp_path, two_pole())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["dm_pm_deg"]) == pytest.approx(45.06, abs=0.3)
    assert float(figures["stage1_cm_ugf_mhz"]) == pytest.approx(10.0, rel=0.01)
    assert float(figures["gm1_ms"]) == pytest.approx(1.00, rel=1e-6)


def test_missing_listing_fails(tmp_path):
    write_run(tmp_path, two_pole())
    (tmp_path / "operating_point.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def figures_of(tmp_path, changed):
    """Figures printed for a run of two-pole loops with some loops changed, by name"""
    write_run(tmp_path, two_pole(), changed)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_each_figure_comes_from_its_own_loop(tmp_path):
    figures = figures_of(tmp_path, {("backend", "dm"): two_pole(2.0), ("stage1", "cm"): two_pole(2.0)})
    assert figures["stage1_dm_pm_deg"] == pytest.approx(45.06, abs=0.3)
    assert figures["backend_dm_pm_deg"] < 36
    assert figures["backend_cm_pm_deg"] == pytest.approx(45.06, abs=0.3)
    assert figures["dm_pm_deg"] == figures["backend_dm_pm_deg"]
    assert figures["cm_pm_deg"] == figures["stage1_cm_pm_deg"]
    assert figures["backend_dm_ugf_mhz"] > 14


def test_scaled_stage_sets_the_worst_margin(tmp_path):
    figures = figures_of(tmp_path, {("stage4", "dm"): two_pole(2.0), ("stage5", "cm"): two_pole(2.0)})
    assert figures["backend_dm_pm_deg"] == pytest.approx(45.06, abs=0.3)
    assert figures["dm_pm_deg"] == figures["stage4_dm_pm_deg"] < 36
    assert figures["cm_pm_deg"] == figures["stage5_cm_pm_deg"] < 36
    assert figures["stage3_cm_pm_deg"] == pytest.approx(45.06, abs=0.3)


def test_missing_scaled_stage_fails(tmp_path):
    write_run(tmp_path, two_pole())
    (tmp_path / "stage5_dm_voltage.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, two_pole())
    (tmp_path / "backend_cm_current.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, two_pole())
    path = tmp_path / "stage1_dm_voltage.txt"
    path.write_text(path.read_text().replace("e+0", "x+0", 3))
    assert run_post(tmp_path).returncode != 0
    with pytest.raises(ValueError):
        read_table(path)


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
