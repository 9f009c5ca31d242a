import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

# case file and where the flow leaves it
LAYOUT = {
    "flow_drc.rpt": "reports/5_route_drc.rpt",
    "flow_route.log": "logs/5_2_route.log",
    "flow_corners.rpt": "reports/6_corners.rpt",
    "flow_final.sdc": "results/6_final.sdc",
}


def make_run(folder):
    for case, place in LAYOUT.items():
        target = folder / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    (folder / "reports" / "drt_antennas.log").write_text("")
    return folder / "reports", folder / "logs", folder / "results"


def case(name):
    return (CASES / name).read_text()


def test_known_answer(tmp_path):
    found = figures.figures(*make_run(tmp_path))
    assert found["violations"] == 4
    assert found["setup_slack_ns"] == pytest.approx(4.7991)
    assert found["hold_slack_ns"] == pytest.approx(-0.062)


def test_last_route_and_the_antenna_check_after_it():
    assert figures.route_counts(case("flow_route.log")) == (2, 2)
    assert figures.drc_records(case("flow_drc.rpt")) == 2
    assert figures.drc_records("") == 0


def swap_corners(text):
    return text.replace("slow", "other").replace("fast", "slow").replace("other", "fast")


def test_worst_corner_in_both_orders():
    text = case("flow_corners.rpt")
    for version in (text, swap_corners(text)):
        worst = figures.corner_slacks(version)
        assert worst["setup_slack_ns"] == pytest.approx(4.7991)
        assert worst["hold_slack_ns"] == pytest.approx(-0.062)
    flipped = text.replace("4.7991", "12.5000").replace("-0.0620", "0.3000")
    for version in (flipped, swap_corners(flipped)):
        worst = figures.corner_slacks(version)
        assert worst["setup_slack_ns"] == pytest.approx(9.86)
        assert worst["hold_slack_ns"] == pytest.approx(0.1985)


@pytest.mark.parametrize("place", list(LAYOUT.values()) + ["reports/drt_antennas.log"])
def test_missing_report_fails(tmp_path, place):
    paths = make_run(tmp_path)
    (tmp_path / place).unlink()
    with pytest.raises(figures.FlowReportError):
        figures.figures(*paths)


@pytest.mark.parametrize("name, old, new", [
    ("flow_corners.rpt", "corner slow setup_slack_ns 4.7991", "corner slow setup_slack_ns 4.79xx"),
    ("flow_corners.rpt", "corner fast hold_slack_ns -0.0620\n", ""),
    ("flow_corners.rpt", "constraint_warnings 0", "constraint_warnings 2"),
    ("flow_corners.rpt", "constraint_warnings 0", ""),
    ("flow_corners.rpt", "9.8600", "1000000000000000019884624838656.0000"),
    ("flow_drc.rpt", "violation type: Short", "violation: Short"),
    ("flow_drc.rpt", "violation type: Short\n", ""),
    ("flow_route.log", "Number of violations = 2.", "Number of violations = two."),
    ("flow_route.log", "Design area", "[INFO DRT-0199]   Number of violations = 2.\nDesign area"),
    ("flow_final.sdc", "set_timing_derate -late 1.0500\n", ""),
    ("flow_final.sdc", "-early 0.9500", "-early 0.9000"),
])
def test_garbled_report_fails(tmp_path, name, old, new):
    paths = make_run(tmp_path)
    target = tmp_path / LAYOUT[name]
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    with pytest.raises(figures.FlowReportError):
        figures.figures(*paths)


def test_command_prints_figures_and_fails_without_reports(tmp_path):
    script = ROOT / "flow" / "figures.py"
    paths = [str(path) for path in make_run(tmp_path / "run")]
    result = subprocess.run([sys.executable, script, *paths], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 4", "setup_slack_ns = 4.7991", "hold_slack_ns = -0.0620"]
    empty = [str(tmp_path / "none" / part) for part in ("reports", "logs", "results")]
    result = subprocess.run([sys.executable, script, *empty], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
