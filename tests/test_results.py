"""Results table of the README and the datasheet"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/results"
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402


def test_rows_give_figure_limit_and_worst_corner():
    report = json.loads((CASES / "report.json").read_text())
    rows = results.rows(report, "tgate")
    assert ("drc of tgate", "no violation", "", "", "pass") in rows
    assert ("ron_spread", "1.6199 kOhm", "at most 2.5", "ss_cold", "pass") in rows
    assert ("settling_error", "0.01668 LSB", "at most 0.02", "ff_hot (worst of 5)", "pass") in rows
    assert ("offset_difference", "2.653351 mV", "at most 6", "tt, sigma of 30 samples", "pass") in rows
    assert not any(row[0] == "corners" for row in rows)


def test_an_item_that_does_not_parse_stops_the_table():
    report = json.loads((CASES / "garbled.json").read_text())
    with pytest.raises(ValueError, match="can't read the item settling_error"):
        results.rows(report, "obelisk")


def test_a_report_without_its_spec_check_stops_the_table():
    with pytest.raises(ValueError, match="no spec check"):
        results.rows({"verdict": "FAIL", "checks": {}}, "obelisk")
