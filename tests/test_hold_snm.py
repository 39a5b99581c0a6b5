import importlib.util
import pathlib

import numpy as np
import pytest

from model import blocks, guard

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("hold_snm", ROOT / "benches/hold_snm.py")
hold_snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold_snm)


def rising(lowest, slope=0.0145, floor_margin=0.004):
    """Lobes that rise by slope a code and pass the floor first at `lowest`."""
    start = blocks.RETENTION_FLOOR + floor_margin
    return {code: (start + slope * (code - lowest), start + slope * (code - lowest) + 0.002) for code in range(16)}


def test_floor_is_a_few_times_the_node_noise():
    noise = blocks.thermal_noise(1e-15, 85.0)
    assert noise == pytest.approx(2.22e-3, rel=0.02)
    assert 3 * noise < blocks.RETENTION_FLOOR < 6 * noise


def test_lowest_retaining_honours_the_floor():
    lobes = rising(4)
    assert blocks.lowest_retaining(lobes, 1) == 4
    assert blocks.lowest_retaining(lobes, 0) == 4
    # a lobe of a few microvolts does not retain
    lobes[3] = (5e-6, 5e-6)
    assert blocks.lowest_retaining(lobes, 1) == 4
    assert blocks.lowest_retaining(lobes, 1, floor=0.0) == 3
    # a dip above the lowest code ends the run there
    lobes[6] = (0.0, 0.05)
    assert blocks.lowest_retaining(lobes, 1) == 7
    assert blocks.lowest_retaining(lobes, 0) == 4


def test_lowest_retaining_at_the_ends():
    assert blocks.lowest_retaining({code: (0.2, 0.2) for code in range(16)}, 1) == 0
    assert blocks.lowest_retaining({code: (0.0, 0.0) for code in range(16)}, 0) == 16


def test_bench_lowest_code_by_state_and_target():
    lobes = {code: (0.010 * code, 0.020 * code) for code in range(16)}
    assert hold_snm.lowest_code(lobes, 0, 0.060) == 7
    assert hold_snm.lowest_code(lobes, 1, 0.060) == 4
    assert hold_snm.lowest_code(lobes, 0, 0.2) == 16


def test_nominal_code_is_the_lower_median_of_both_states():
    cells = {"a": rising(2), "b": rising(3), "c": rising(9), "d": rising(5)}
    # states: 2 2 3 3 9 9 5 5 -> sorted 2 2 3 3 5 5 9 9, lower median 3
    assert hold_snm.nominal_code(cells) == 3
    reordered = {"d": rising(5), "c": rising(9), "b": rising(3), "a": rising(2)}
    assert hold_snm.nominal_code(reordered) == 3
    # a state that never retains moves the median by one rank only
    cells["a"] = {code: (pair[0], 0.0) for code, pair in rising(2).items()}
    assert hold_snm.nominal_code(cells) == 5
    assert hold_snm.nominal_code({name: rising(12) for name in "abc"} | {"d": rising(1)}) == 12


def test_cell_lobes_from_a_sweep():
    vin = np.linspace(0.0, 0.4, 401)
    good = 0.2 * (1.0 - np.tanh(40.0 * (vin - 0.2)))
    waves = {"v-sweep": vin, "q3": good, "qb3": good}
    one, zero = hold_snm.cell_lobes(waves, 3)
    assert one == pytest.approx(zero, rel=0.01)
    assert 0.1 < one < 0.2
    with pytest.raises(KeyError):
        hold_snm.cell_lobes(waves, 4)


def test_guard_band_adds_its_parts_and_takes_the_worst_corner(monkeypatch):
    monkeypatch.setattr(guard, "MISMATCH", {"ss": 2, "ff": 4})
    monkeypatch.setattr(guard, "AGING", {"ss": 3, "ff": 1})
    monkeypatch.setattr(guard, "TESTER", {"ss": 1, "ff": 0})
    assert guard.at("ss") == 6
    assert guard.at("ff") == 5
    assert guard.codes() == 6
    monkeypatch.setattr(guard, "AGING", {"ss": 0, "ff": 1})
    assert guard.codes() == 5
    with pytest.raises(KeyError):
        guard.at("nokit_corner")


def test_snm_by_code_reads_each_code_at_its_own_supply():
    def curve(supply, trip):
        vin = np.linspace(0.0, supply, 301)
        return vin, supply * 0.5 * (1.0 - np.tanh(60.0 * (vin - trip) / supply))
    wide = curve(0.5, 0.25)
    narrow = curve(0.3, 0.15)
    curves = {0.5: (wide[0], wide[1], wide[1]), 0.3: (narrow[0], narrow[1], narrow[1])}
    lobes = blocks.snm_by_code(curves, {3: 0.3, 11: 0.5})
    assert lobes[11][0] > lobes[3][0] > 0
    assert lobes[11][0] == pytest.approx(0.5 / 0.3 * lobes[3][0], rel=0.02)
    with pytest.raises(KeyError):
        blocks.snm_by_code(curves, {5: 0.4})
