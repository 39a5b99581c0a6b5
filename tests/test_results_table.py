import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)
CASES = ROOT / "tests/cases/results"


def test_samples_and_temperatures_fold_into_their_corner():
    measured = results_table.values(CASES / "values.csv")
    assert sorted(measured["hold_snm"]["ss"]) == [70.25, 80.5]
    assert measured["access_time"]["ss"] == [3.3, 3.4]
    assert "qcrit_ratio" not in measured


def test_worst_follows_the_limit_in_both_orders():
    assert results_table.worst({"min": 60}, [80.5, 70.25]) == 70.25
    assert results_table.worst({"min": 60}, [70.25, 80.5]) == 70.25
    assert results_table.worst({"max": 5}, [3.3, 3.4]) == 3.4
    assert results_table.worst({"max": 5}, [3.4, 3.3]) == 3.4


def test_table_puts_each_worst_under_its_corner():
    measured = results_table.values(CASES / "values.csv")
    rows = [{"name": "hold_snm", "figure": "hold_snm.snm_mv", "min": 60, "unit": "mV"},
            {"name": "qcrit_ratio", "figure": "trim.qcrit_ratio", "min": 1.5, "stretch": True}]
    lines = results_table.table(rows, measured)
    start = lines.index("   * - hold_snm")
    assert lines[start + 1:start + 9] == ["     - at least 60", "     - mV", "     - ", "     - 70.25",
                                          "     - 90", "     - ", "     - ", "     - schematic"]
    start = lines.index("   * - qcrit_ratio (stretch)")
    assert lines[start + 3] == "     - not run"


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        results_table.values(CASES / "garbled.csv")


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        results_table.values(CASES / "absent.csv")


def test_markdown_row_matches_the_table():
    measured = results_table.values(CASES / "values.csv")
    rows = [{"name": "access_time", "figure": "access.access_ns", "max": 5.0, "unit": "ns"}]
    assert results_table.markdown(rows, measured)[2] == (
        "| access_time | at most 5 | ns |  | 3.4 |  |  |  | macro, extracted column |")
