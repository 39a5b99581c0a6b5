import numpy as np
import pytest

from model import butterfly


def inverter(vin, vdd, trip, gain):
    return 0.5 * vdd * (1.0 - np.tanh(0.5 * gain * (vin - trip) / vdd))


def curves(vdd=1.0, trip_a=0.5, trip_b=0.5, gain=60.0):
    vin = np.linspace(0.0, vdd, 801)
    return vin, inverter(vin, vdd, trip_a, gain), vin, inverter(vin, vdd, trip_b, gain)


def test_ideal_inverters_give_half_supply():
    one, zero = butterfly.lobes(*curves(gain=2000.0))
    assert one == pytest.approx(0.5, abs=0.01)
    assert zero == pytest.approx(0.5, abs=0.01)


def test_scales_with_supply():
    small = butterfly.hold_snm(*curves(vdd=0.5, trip_a=0.25, trip_b=0.25, gain=2000.0))
    assert small == pytest.approx(0.25, abs=0.01)


def test_skewed_cell_favours_one_state():
    # a half-cell driving q that trips low makes q=1 harder to hold
    one, zero = butterfly.lobes(*curves(trip_a=0.35, trip_b=0.5, gain=2000.0))
    assert one == pytest.approx(0.35, abs=0.01)
    assert zero == pytest.approx(0.5, abs=0.01)
    swapped_one, swapped_zero = butterfly.lobes(*curves(trip_a=0.5, trip_b=0.35, gain=2000.0))
    assert swapped_one == pytest.approx(0.5, abs=0.01)
    assert swapped_zero == pytest.approx(0.35, abs=0.01)
    assert butterfly.hold_snm(*curves(trip_a=0.35, trip_b=0.5, gain=2000.0)) == pytest.approx(0.35, abs=0.01)
    assert butterfly.hold_snm(*curves(trip_a=0.5, trip_b=0.35, gain=2000.0)) == pytest.approx(0.35, abs=0.01)


def test_gain_below_one_is_not_bistable():
    vin = np.linspace(0.0, 0.2, 201)
    weak = 0.1 - 0.5 * (vin - 0.1)
    assert butterfly.lobes(vin, weak, vin, weak) == (0.0, 0.0)
    assert not butterfly.bistable(vin, weak, vin, weak)


def test_soft_inverters_lose_margin():
    soft = butterfly.hold_snm(*curves(gain=8.0))
    sharp = butterfly.hold_snm(*curves(gain=60.0))
    assert 0.0 < soft < sharp < 0.5


@pytest.mark.parametrize("bad", [
    ([0.0, 1.0], [1.0, 0.0]),
    ([0.0, 0.5, 1.0], [1.0, np.nan, 0.0]),
    ([0.0, 0.5, 1.0], [1.0, 0.0]),
])
def test_garbled_curves_fail(bad):
    vin, out = bad
    with pytest.raises(ValueError):
        butterfly.lobes(vin, out, [0.0, 0.5, 1.0], [1.0, 0.5, 0.0])
