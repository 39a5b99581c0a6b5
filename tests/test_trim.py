import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim", ROOT / "benches/trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

TIME = np.linspace(0.0, 2.5e-6, 25001)
ENTRY, END = 0.1e-6, 2.3e-6


def supplies(slow_row, slow_tau=200e-9, tau=50e-9):
    """Row supplies that fall from 1.2 V to 0.25 V after the entry, one of them slower."""
    rows = []
    for row in range(16):
        constant = slow_tau if row == slow_row else tau
        after = np.clip(TIME - ENTRY, 0.0, None)
        rows.append(0.25 + 0.95 * np.exp(-after / constant))
    return rows


@pytest.mark.parametrize("slow_row", [0, 15])
def test_settle_takes_the_slowest_row(slow_row):
    # 0.95 exp(-t/tau) falls to 5 mV at tau ln(190)
    settled = trim.settle_time(TIME, supplies(slow_row), ENTRY, END)
    assert settled == pytest.approx(200e-9 * np.log(190.0), abs=1e-9)


def test_settle_is_measured_from_the_level_reached_not_the_code():
    rows = [values + 0.012 for values in supplies(4)]
    assert trim.settle_time(TIME, rows, ENTRY, END) == pytest.approx(200e-9 * np.log(190.0), abs=1e-9)


def test_a_supply_still_moving_at_the_end_has_no_settled_time():
    rows = supplies(3)
    rows[7] = rows[7] + np.where(TIME > 2.25e-6, (TIME - 2.25e-6) * 4e5, 0.0)
    assert trim.settle_time(TIME, rows, ENTRY, END) == pytest.approx(END - ENTRY)


def test_a_short_dwell_fails_the_bench(capsys):
    trim.check_dwell([9, 4], {"checkerboard": [(0, 0.2e-6, 1.5e-6), (0, 0.7e-6, 1.0e-6)],
                              "inverse": [(0, 0.3e-6, 1.4e-6), (0, 0.6e-6, 1.1e-6)]})
    found = capsys.readouterr().out
    assert "settle_code4_checkerboard_ns = 700.0" in found
    assert "dwell_code4_inverse_ns = 1100.0" in found
    assert "settle_code9_inverse_ns = 300.0" in found
    with pytest.raises(SystemExit) as stop:
        trim.check_dwell([9, 4], {"checkerboard": [(0, 0.2e-6, 1.5e-6), (0, 0.5e-6, 1.2e-6)],
                                  "inverse": [(0, 0.3e-6, 1.4e-6), (0, 0.8e-6, 0.9e-6)]})
    assert "inverse hold at code 4" in str(stop.value) and "checkerboard" not in str(stop.value)


def test_settle_allowance_follows_the_search(tmp_path):
    source = tmp_path / "search.sv"
    source.write_text("module m #(\n    parameter int SETTLE_CYCLES = 240,  // wait\n) ();\nendmodule\n")
    assert trim.settle_allowance(source) == pytest.approx(1.2e-6)
    source.write_text("module m #(parameter int SETTLE = 240) ();\nendmodule\n")
    with pytest.raises(ValueError):
        trim.settle_allowance(source)


def test_the_shipped_search_covers_its_own_dwell():
    assert trim.settle_allowance() >= 0.5e-6


def held_waves(words, vv=0.3, vdd=1.2):
    """Row supplies and cell nodes: drowsy up to 3 us, woken after."""
    time = np.array([0.0, 3e-6, 3.01e-6, 3.03e-6])
    waves = {"time": time}
    for row in range(16):
        waves[f"w{row}"] = np.array([vdd, vv, vdd, vdd])
        for column in range(16):
            index = 16 + 2 * (row * 16 + column)
            high = np.array([vdd, vv, vdd, vdd])
            bit = (words[row] >> column) & 1
            waves[f"w{index}"] = high if bit else np.zeros(4)
            waves[f"w{index + 1}"] = np.zeros(4) if bit else high
    return waves


WORDS = {row: trim.checkerboard(row, False) for row in range(16)}


def test_cells_that_held_count_no_error():
    waves = held_waves(WORDS)
    assert trim.cell_errors(waves["time"], waves, WORDS, 3e-6, 3.03e-6) == 0


def test_a_cell_that_flipped_counts_once():
    waves = held_waves(WORDS)
    index = 16 + 2 * (5 * 16 + 9)
    waves[f"w{index}"], waves[f"w{index + 1}"] = waves[f"w{index + 1}"], waves[f"w{index}"]
    assert trim.cell_errors(waves["time"], waves, WORDS, 3e-6, 3.03e-6) == 1


def test_a_cell_that_ends_the_dwell_under_half_its_supply_counts():
    waves = held_waves(WORDS)
    index = 16 + 2 * (12 * 16 + 0)
    waves[f"w{index}"] = waves[f"w{index}"] * np.array([1, 0.4, 1, 1])
    waves[f"w{index + 1}"] = waves[f"w{index + 1}"] * np.array([1, 0.4, 1, 1])
    assert trim.cell_errors(waves["time"], waves, WORDS, 3e-6, 3.03e-6) == 1


def test_the_inverse_pattern_is_judged_against_its_own_words():
    inverse = {row: trim.checkerboard(row, True) for row in range(16)}
    waves = held_waves(WORDS)
    assert trim.cell_errors(waves["time"], waves, inverse, 3e-6, 3.03e-6) == 256


def test_a_missing_cell_wave_fails():
    waves = held_waves(WORDS)
    del waves["w300"]
    with pytest.raises(KeyError):
        trim.cell_errors(waves["time"], waves, WORDS, 3e-6, 3.03e-6)


def test_the_deck_holds_the_picked_code_and_then_the_lowest(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / variable
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    deck, words, holds = trim.retention_deck([5, 0], False, 1.2e-6)
    assert len(holds) == 2
    for entry, dwell_end, woken in holds:
        assert dwell_end - entry == pytest.approx(2.2e-6)
        assert woken - dwell_end == pytest.approx(trim.WOKEN)
    assert holds[1][0] - holds[0][2] == pytest.approx(10e-9)
    assert words[1] == 0xAAAA and words[2] == 0x5555
    assert ".tran 20p" in deck and "xc15_qb" in deck


def test_worst_condition_takes_the_highest_lowest_code():
    lowest = {(1.08, -20.0): 1, (1.08, 85.0): 1, (1.32, -20.0): 2, (1.32, 85.0): 3}
    assert trim.worst_condition((1.08, 85.0), 1, lowest) == (1.32, 85.0)
    assert trim.worst_condition((1.08, 85.0), 1, dict(reversed(list(lowest.items())))) == (1.32, 85.0)


def test_worst_condition_keeps_the_own_condition_on_a_tie():
    lowest = {(1.08, -20.0): 2, (1.32, 85.0): 2}
    assert trim.worst_condition((1.2, 25.0), 2, lowest) == (1.2, 25.0)
    assert trim.worst_condition((1.2, 25.0), 1, lowest) == (1.32, 85.0)


def test_worst_condition_breaks_a_tie_by_heat_then_supply():
    lowest = {(1.32, -20.0): 2, (1.08, 85.0): 2, (1.32, 85.0): 2, (1.08, -20.0): 0}
    assert trim.worst_condition((1.2, 25.0), 0, lowest) == (1.32, 85.0)
    del lowest[(1.32, 85.0)]
    assert trim.worst_condition((1.2, 25.0), 0, lowest) == (1.08, 85.0)


def test_worst_condition_needs_a_condition():
    with pytest.raises(ValueError):
        trim.worst_condition((1.2, 25.0), 0, {})
