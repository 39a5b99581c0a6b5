import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def step(capacitance=1.2e-12, leakage=3e-9, slope=-1.5e-3 / 1e-6):
    """A rail stepped up 25 mV at 1 us that then falls slowly, and the array current that it draws:
    the charge of the step over 20 ns, then the leakage less the capacitance's share of the fall."""
    time = np.linspace(0.0, 3e-6, 300001)
    rail = np.where(time < 1e-6, 0.3, 0.325 + slope * (time - 1e-6))
    current = np.full_like(time, leakage)
    current[(time >= 1e-6) & (time < 1.02e-6)] += capacitance * 0.025 / 20e-9
    current[time >= 1e-6] += capacitance * slope
    return time, current, rail


def test_displacement_known_answer():
    time, current, rail = step()
    capacitance, drawn = bench.displacement(time, current, rail, 1e-6, 2.8e-6, 3e-6)
    # the slope also lowers the rail's rise over the window, hence the loose tolerance
    assert capacitance == pytest.approx(1.2e-12, rel=0.15)
    assert drawn == pytest.approx(1.2e-12 * -1.5e3, rel=0.15)
    corrected = np.mean(current[time > 2.8e-6]) - drawn
    assert corrected == pytest.approx(3e-9, rel=0.1)


def test_displacement_fails_without_a_step():
    time, current, _ = step()
    with pytest.raises(ValueError):
        bench.displacement(time, current, np.full_like(time, 0.3), 1e-6, 2.8e-6, 3e-6)


def test_windows_end_before_the_next_step(monkeypatch):
    monkeypatch.setattr(bench.blocks, "header", lambda: "* header")
    _, windows = bench.macro_deck()
    assert [window[0] for window in windows] == list(range(16))
    for (_, _, _, stop), (_, step, _, _) in zip(windows, windows[1:]):
        assert step - stop == pytest.approx(bench.GAP)
    for code, step, start, stop in windows:
        assert stop - start == pytest.approx(bench.WINDOW)
        assert stop - step == pytest.approx((bench.LOW_CODES_HOLD if code < 4 else bench.HOLD) - bench.GAP)
