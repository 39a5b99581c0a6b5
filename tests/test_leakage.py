import pathlib

import numpy as np
import pytest

from model import leakage

CASES = pathlib.Path(__file__).resolve().parent / "cases/model"
SUPPLIES = np.array(leakage.SUPPLIES)
KNOWN = leakage.Fit(fixed=0.2e-9, cells=0.05e-9, bits=0.18e-9, eta=0.1, knee=0.3, width=0.01, temperature=25.0)


def test_fit_recovers_a_known_row():
    found = leakage.fit_row(SUPPLIES, KNOWN.row(SUPPLIES), 25.0)
    assert found.row(SUPPLIES) == pytest.approx(KNOWN.row(SUPPLIES), rel=0.02)
    assert found.fixed == pytest.approx(0.2e-9, rel=0.05)
    assert found.knee == pytest.approx(0.3, abs=0.006)


def test_bit_line_part_is_subtracted():
    # far below the knee the bit lines' part is whole, far above it is gone
    assert KNOWN.row(0.15) == pytest.approx(0.2e-9 + 0.05e-9 * np.exp(0.1 * 0.15 / (1.3861 * 0.025693)) - 0.18e-9,
                                            rel=0.01)
    assert KNOWN.row(0.6) > KNOWN.row(0.45) > KNOWN.row(0.2)


def test_slope_factor_follows_the_kit_swing():
    # 82 mV/dec at 25 C
    assert leakage.slope_factor(25.0) == pytest.approx(1.386, abs=0.002)


def test_array_is_sixteen_sixteenths():
    assert leakage.array_current(KNOWN, 0.5) == pytest.approx(16 * KNOWN.row(0.5))


def test_errors_known_answer():
    found = leakage.errors({0: 1.2e-9, 1: 0.9e-9}, {0: 1.0e-9, 1: 1.0e-9})
    assert found[0] == pytest.approx(20.0)
    assert found[1] == pytest.approx(10.0)


@pytest.mark.parametrize("model", [{0: 1.5e-9, 1: 1.1e-9}, {0: 1.1e-9, 1: 1.5e-9}])
def test_worst_picks_the_larger_error_in_either_order(model):
    code, error = leakage.worst(model, {0: 1.0e-9, 1: 1.0e-9})
    assert error == pytest.approx(50.0)
    assert model[code] == pytest.approx(1.5e-9)


def test_errors_fail_on_missing_code_or_non_positive_current():
    with pytest.raises(ValueError):
        leakage.errors({0: 1e-9, 1: 1e-9}, {0: 1e-9})
    with pytest.raises(ValueError):
        leakage.errors({0: 1e-9}, {0: -1e-9})


def test_fit_fails_on_too_few_or_bad_points():
    with pytest.raises(ValueError):
        leakage.fit_row(SUPPLIES[:3], KNOWN.row(SUPPLIES[:3]), 25.0)
    currents = KNOWN.row(SUPPLIES)
    currents[4] = np.nan
    with pytest.raises(ValueError):
        leakage.fit_row(SUPPLIES, currents, 25.0)


def test_garbled_parts_file_fails():
    with pytest.raises(ValueError):
        leakage.read_part(CASES / "garbled_parts.txt")
