import numpy as np
import pytest

from model import qcrit


def test_pulse_carries_its_charge():
    points = np.array(qcrit.pulse_points(0.3e-15))
    charge = np.sum(0.5 * (points[1:, 1] + points[:-1, 1]) * np.diff(points[:, 0]))
    assert charge == pytest.approx(0.3e-15, rel=1e-9)
    assert points[0, 0] == pytest.approx(qcrit.STRIKE)


def test_pulse_peaks_where_the_double_exponential_does():
    # t = ln(fall / rise) rise fall / (fall - rise), about 51 ps for 20 and 200 ps
    points = np.array(qcrit.pulse_points(1e-15, start=0.0, points=400))
    peak = points[np.argmax(points[:, 1]), 0]
    assert peak == pytest.approx(np.log(10.0) * 20e-12 * 200e-12 / 180e-12, rel=0.1)


def test_pulse_rejects_a_negative_charge():
    with pytest.raises(ValueError):
        qcrit.pulse_points(-1e-15)


def test_flip_is_judged_at_the_end():
    time = np.linspace(0.0, 40e-9, 401)
    falling = np.where(time > 20e-9, 0.0, 0.4)
    rising = np.where(time > 20e-9, 0.4, 0.0)
    assert qcrit.flipped(time, falling, rising, 39e-9)
    assert not qcrit.flipped(time, rising, falling, 39e-9)
    assert not qcrit.flipped(time, falling, rising, 10e-9)
    with pytest.raises(ValueError):
        qcrit.flipped(time, falling, rising, 50e-9)


@pytest.mark.parametrize("critical", [0.29e-15, 1.7e-15])
def test_bisection_finds_a_known_threshold(critical):
    found = qcrit.critical_charge(lambda charge: charge > critical)
    assert found == pytest.approx(critical, abs=qcrit.HIGH / 2 ** qcrit.STEPS)


def test_bisection_fails_outside_its_bracket():
    with pytest.raises(ValueError):
        qcrit.critical_charge(lambda charge: True)
    with pytest.raises(ValueError):
        qcrit.critical_charge(lambda charge: charge > 10e-15)


def test_ratio_in_both_orders():
    assert qcrit.ratio(0.55e-15, 0.29e-15) == pytest.approx(1.897, abs=1e-3)
    assert qcrit.ratio(0.29e-15, 0.55e-15) == pytest.approx(0.527, abs=1e-3)
    with pytest.raises(ValueError):
        qcrit.ratio(0.0, 0.29e-15)
