import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "crossings"))
import record  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_rows_with_their_verdicts_and_worst_figures():
    found = record.rows((CASES / "crossing_settle.log").read_text())
    assert found == [("s1_settling", "met", "0.1214 mV"), ("s1_noise", "missed", "412.5 uV")]


def test_table_marks_missing_and_failed_runs():
    log = (CASES / "crossing_settle.log").read_text()
    runs = {("settle", "ss_hot"): log, ("settle", "ff_low"): None, ("settle", "ss_passives_low"): "settle: error"}
    text = record.table(runs, ("ss_hot", "ff_low", "ss_passives_low", "ff_passives_high"), {("settle", "ss_passives_low")})
    assert "met, 0.1214 mV" in text and "missed, 412.5 uV" in text
    assert "no log" in text and "run failed" in text and "not run" in text


def test_row_missing_from_a_run_is_not_reported():
    log = (CASES / "crossing_settle.log").read_text()
    runs = {("settle", "ss_hot"): log, ("settle", "ff_low"): log.replace("row s1_noise", "line s1_noise")}
    text = record.table(runs, ("ss_hot", "ff_low", "ss_passives_low"))
    cells = [line.strip() for line in text.split("settle, s1_noise")[1].splitlines()[1:]]
    assert cells == ["- missed, 412.5 uV", "- not reported", "- not run"]


def test_garbled_row_fails():
    with pytest.raises(record.RecordError):
        record.rows("row s1_settling met 0.1 mV\n")
