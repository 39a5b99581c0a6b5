import numpy as np
import pytest

from model import waveform


def ramp():
    time = np.linspace(0.0, 10e-9, 101)
    return time, np.clip((time - 2e-9) / 2e-9, 0.0, 1.0) * 1.2


def test_crossing_finds_the_half_point():
    time, volts = ramp()
    assert waveform.crossing(time, volts, 0.6, "rise") == pytest.approx(3e-9)


def test_crossing_keeps_edges_apart():
    time = np.linspace(0.0, 10e-9, 1001)
    volts = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    rise = waveform.crossing(time, volts, 0.6, "rise")
    fall = waveform.crossing(time, volts, 0.6, "fall")
    assert rise == pytest.approx(2e-9, abs=2e-11)
    assert fall == pytest.approx(6e-9, abs=2e-11)
    with pytest.raises(ValueError):
        waveform.crossing(time, volts, 0.6, "rise", after=3e-9)
    with pytest.raises(ValueError):
        waveform.crossing(time, volts, 0.6, "up")


def test_mean_of_a_step_is_weighted_by_time():
    time = np.array([0.0, 1e-9, 1e-9, 4e-9])
    amps = np.array([4e-6, 4e-6, 1e-6, 1e-6])
    assert waveform.mean(time, amps, 0.0, 4e-9) == pytest.approx(1.75e-6)
    assert waveform.mean(time, amps, 2e-9, 4e-9) == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        waveform.mean(time, amps, 0.0, 5e-9)


def test_settle_time_from_a_decaying_step():
    time = np.linspace(0.0, 500e-9, 5001)
    volts = 0.25 + 0.1 * np.exp(-time / 20e-9)
    settled = waveform.settle_time(time, volts, 0.0, 500e-9, 0.25, 0.005)
    # 0.1 exp(-t/20 ns) = 5 mV at 20 ns x ln(20)
    assert settled == pytest.approx(20e-9 * np.log(20.0), rel=0.01)
    with pytest.raises(ValueError):
        waveform.settle_time(time, volts, 0.0, 30e-9, 0.25, 0.005)


def test_garbled_waves_fail():
    with pytest.raises(ValueError):
        waveform.crossing([0.0, 1.0], [0.0], 0.5, "rise")
    with pytest.raises(ValueError):
        waveform.mean([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 2.0)


def test_crossings_lists_every_edge_in_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waveform.crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert waveform.crossings(time, values, 0.25, "fall") == pytest.approx([1.75, 3.75])
    with pytest.raises(ValueError):
        waveform.crossings(time, values, 0.25, "up")
