import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import engine_bench  # noqa: E402
import engine_cosim_check  # noqa: E402


def mutated_rtl(folder, *edits):
    rtl = Path(folder) / "rtl"
    shutil.copytree(engine_bench.RTL, rtl)
    source = rtl / "engine_front.sv"
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1
        text = text.replace(old, new)
    source.write_text(text)
    return rtl


# flash captured on the falling edge again, the edge on which its comparators fire
FLASH_ON_FALLING_EDGE = [
    ("            flash_capture <= '0;\n", ""),
    ("            flash_capture <= flash;\n", ""),
    ("            code4_capture <= '0;\n", "            code4_capture <= '0;\n            flash_capture <= '0;\n"),
    ("            code4_capture <= code4;\n", "            code4_capture <= code4;\n            flash_capture <= flash;\n"),
]


def test_words_match_model(tmp_path):
    figures, _ = engine_bench.run_front(tmp_path)
    assert figures == {"checked": engine_bench.SAMPLES, "failures": 0}


def test_reset_defines_every_output(tmp_path):
    figures, _ = engine_bench.run_reset(tmp_path)
    assert figures["checks"] > 10000
    assert figures["unknown_outputs"] == 0
    assert figures["failures"] == 0


def test_one_wrong_word_is_one_failure(tmp_path):
    figures, log = engine_bench.run_front(tmp_path, corrupt=37)
    assert figures["failures"] == 1
    assert "error: word 37 " in log


@pytest.mark.parametrize("edits", [
    [("code3_delay <= {code3_delay[0], code3_capture};", "code3_delay <= {code3_delay[0], code3};")],
    [("code5_delay, flash_capture);", "code5_capture, flash_capture);")],
    [("injection_delay <= {injection_delay[2:0], n};", "injection_delay <= {injection_delay[2:0], ~n};")],
    [("always_ff @(negedge clk or negedge rst_sync_n)", "always_ff @(posedge clk or negedge rst_sync_n)")],
    FLASH_ON_FALLING_EDGE,
])
def test_bench_catches_misalignment(tmp_path, edits):
    rtl = mutated_rtl(tmp_path, *edits)
    figures, _ = engine_bench.run_front(tmp_path, rtl=rtl)
    assert figures["failures"] > 100


def test_bench_catches_missing_reset(tmp_path):
    rtl = mutated_rtl(tmp_path, ("            word_backend <= '0;\n", ""))
    figures, _ = engine_bench.run_reset(tmp_path, rtl=rtl)
    assert figures["unknown_outputs"] > 0


@pytest.mark.parametrize("damage", ["missing", "short", "garbled"])
def test_bad_stimulus_stops_the_bench(tmp_path, damage):
    decisions, delays, words = engine_bench.make_case(200)
    stimulus, expected = engine_bench.write_case(tmp_path, decisions, delays, words)
    lines = stimulus.read_text().splitlines()
    if damage == "missing":
        stimulus.unlink()
    elif damage == "short":
        stimulus.write_text("\n".join(lines[:150]) + "\n")
    else:
        lines[40] = "5_2_2_0_3_3q_002_002_002_002_002_002"
        stimulus.write_text("\n".join(lines) + "\n")
    image = engine_bench.compile_bench(tmp_path, "engine_front_tb")
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+expected={expected}",
                             "+samples=200"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_rtl_does_not_compile(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(RuntimeError, match="does not compile"):
        engine_bench.run_front(tmp_path, rtl=tmp_path / "rtl")


def test_cosimulation_in_ngspice(tmp_path):
    figures = engine_cosim_check.run(tmp_path)
    assert figures == {"words": 90, "first_sample": 0, "missing_words": 0,
                       "word_mismatches": 0, "n_errors": 0, "n_off_edge": 0}
