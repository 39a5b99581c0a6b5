import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("row_latch", ROOT / "benches/row_latch.py")
row_latch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(row_latch)

VDD = 1.2
TIME = np.linspace(0.0, 60e-9, 60001)


def pulse(start, stop):
    return np.where((TIME >= start) & (TIME < stop), VDD, 0.0)


def bench(outcomes):
    """Cycles 10 ns apart, clock high for 5 ns from each edge; each outcome is (offset, line
    width, sleep rises in the high phase)."""
    waves = {"time": TIME, "clock": np.zeros_like(TIME)}
    cycles = []
    for row, (offset, width, early_sleep) in enumerate(outcomes):
        edge = 5e-9 + 10e-9 * row
        waves["clock"] = waves["clock"] + pulse(edge, edge + 5e-9)
        waves[f"drowsy{row}"] = pulse(edge + offset, 60e-9)
        sleep_at = edge + offset + 0.2e-9 if early_sleep else edge + 5.2e-9
        waves[f"sleep{row}"] = pulse(sleep_at, 60e-9)
        waves[f"line{row}"] = pulse(edge + 1e-9, edge + 1e-9 + width)
        cycles.append({"row": row, "edge": edge})
    return waves, cycles


def test_outcomes_and_limits():
    waves, cycles = bench([(-0.3e-9, 0.0, True), (0.1e-9, 0.0, True), (0.2e-9, 0.3e-9, True),
                           (0.4e-9, 0.64e-9, False), (0.8e-9, 0.64e-9, False)])
    results = row_latch.classify(waves, cycles, VDD)
    assert [r["outcome"] for r in results] == ["blocked", "blocked", "violation", "full", "full"]
    setup, hold = row_latch.setup_hold(results)
    assert setup == pytest.approx(-0.1, abs=0.01)
    assert hold == pytest.approx(0.4, abs=0.01)


def test_order_of_cycles_does_not_matter():
    outcomes = [(0.8e-9, 0.64e-9, False), (0.4e-9, 0.64e-9, False), (-0.3e-9, 0.0, True)]
    waves, cycles = bench(outcomes)
    setup, hold = row_latch.setup_hold(row_latch.classify(waves, cycles, VDD))
    assert setup == pytest.approx(0.3, abs=0.01)
    assert hold == pytest.approx(0.4, abs=0.01)


def test_a_short_word_line_is_a_violation():
    waves, cycles = bench([(-0.3e-9, 0.0, True), (0.3e-9, 0.3e-9, False), (0.8e-9, 0.64e-9, False)])
    results = row_latch.classify(waves, cycles, VDD)
    assert results[1]["outcome"] == "violation"


def test_offsets_that_miss_either_end_fail():
    waves, cycles = bench([(0.4e-9, 0.64e-9, False), (0.8e-9, 0.64e-9, False)])
    with pytest.raises(ValueError):
        row_latch.setup_hold(row_latch.classify(waves, cycles, VDD))
    waves, cycles = bench([(-0.3e-9, 0.0, True), (0.1e-9, 0.0, True)])
    with pytest.raises(ValueError):
        row_latch.classify(waves, cycles, VDD)
