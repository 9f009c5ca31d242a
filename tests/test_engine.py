import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import engine_bench  # noqa: E402

CASES = {case.name: case for case in engine_bench.engine_cases()}
UPDATE = "assign update = word_valid && middle_code && span_enable && !hold && hold_count == '0;"


def mutated_rtl(folder, old, new):
    rtl = Path(folder) / "rtl"
    shutil.copytree(engine_bench.RTL, rtl)
    source = rtl / "engine.sv"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    return rtl


@pytest.mark.parametrize("name", sorted(CASES))
def test_engine_matches_model(tmp_path, name):
    case = CASES[name]
    figures, _, log = engine_bench.run_engine(tmp_path, case)
    assert figures == {"compared": len(case.controls.freeze), "failures": 0}, log


def test_one_wrong_expectation_is_one_failure(tmp_path):
    figures, _, log = engine_bench.run_engine(tmp_path, CASES["tester"], corrupt=500)
    assert figures["failures"] == 1
    assert "error: cycle 500 " in log


@pytest.mark.parametrize("case, old, new", [
    # B1, updates on a constant input
    ("idle", UPDATE, UPDATE.replace(" && span_enable", "")),
    # B2, updates on every code
    ("overload", UPDATE, UPDATE.replace(" && middle_code", "")),
    # R4, the sum wraps
    ("saturation", "            if (corrected > 12'sd511)\n                dout <= 10'sd511;\n            else if", "            if"),
    # R7, force without freeze
    ("tester", "assign force_enable = freeze && (", "assign force_enable = ("),
    # R7, words with a forced N update once the force ends
    ("tester", UPDATE, UPDATE.replace(" && hold_count == '0", "")),
    # B5, every scan loads
    ("tester", "assign load = !shift_enable && shift_enable_last && shadow[32];",
     "assign load = !shift_enable && shift_enable_last;"),
    # the reciprocal one quotient bit short
    ("random", "localparam logic [4:0] DIVIDE_LAST = 5'd23;", "localparam logic [4:0] DIVIDE_LAST = 5'd22;"),
    # update truncated instead of rounded
    ("random", "assign rounded = {error[32], error} + HALF_STEP;", "assign rounded = {error[32], error};"),
])
def test_bench_catches_broken_rule(tmp_path, case, old, new):
    rtl = mutated_rtl(tmp_path, old, new)
    figures, _, _ = engine_bench.run_engine(tmp_path, CASES[case], rtl=rtl)
    assert figures["failures"] > 0


def test_rules_are_read_from_the_outputs(tmp_path):
    # the model follows the same broken rule, so only the rule checks can see it
    rtl = mutated_rtl(tmp_path, UPDATE, UPDATE.replace(" && middle_code", ""))
    case = CASES["overload"]
    _, trace, _ = engine_bench.run_engine(tmp_path, case, rtl=rtl, check=False)
    assert engine_bench.properties(case, trace) == ["a sample with D = -2 or 1 updated the estimate"]
    _, trace, _ = engine_bench.run_engine(tmp_path, case)
    assert engine_bench.properties(case, trace) == []


def test_random_reset_leaves_nothing_unknown(tmp_path):
    figures, _ = engine_bench.run_random_reset(tmp_path)
    assert figures["releases"] == 41
    assert figures["checks"] > 100000
    assert figures["unknown_outputs"] == 0
    assert figures["failures"] == 0


def test_random_reset_catches_missing_reset(tmp_path):
    rtl = mutated_rtl(tmp_path, "            dout <= '0;\n            dout_valid <= 1'b0;\n",
                      "            dout_valid <= 1'b0;\n")
    figures, _ = engine_bench.run_random_reset(tmp_path, rtl=rtl)
    assert figures["unknown_outputs"] > 0


@pytest.mark.parametrize("damage", ["missing", "short", "garbled"])
def test_bad_controls_stop_the_bench(tmp_path, damage):
    case = CASES["tester"]
    stimulus, controls, expected = engine_bench.write_engine_case(tmp_path, case)
    lines = controls.read_text().splitlines()
    if damage == "missing":
        controls.unlink()
    elif damage == "short":
        controls.write_text("\n".join(lines[:300]) + "\n")
    else:
        lines[40] = "1q_020"
        controls.write_text("\n".join(lines) + "\n")
    image = engine_bench.compile_bench(tmp_path, "engine_tb", parameters={"SHIFT": 6, "WINDOW": 4})
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+controls={controls}",
                             f"+expected={expected}", f"+samples={len(case.words.stage1)}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_unreadable_record_raises(tmp_path):
    record = tmp_path / "case.record"
    record.write_text("8_0c0_20000000\nx_0c0_20000000\n")
    with pytest.raises(RuntimeError):
        engine_bench.read_record(record, 2)
    record.write_text("8_0c0_20000000\n")
    with pytest.raises(RuntimeError):
        engine_bench.read_record(record, 2)


def test_record_fields():
    fields = engine_bench.unpack(engine_bench.pack(1, -512, 1, 0, 1, -5))
    assert fields == (1, -512, 1, 0, 1, -5)
    assert engine_bench.unpack("4_1ff_2000_0000") == (0, 511, 1, 0, 0, 1 << 29)
