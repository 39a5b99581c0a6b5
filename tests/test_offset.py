import pathlib

import numpy as np
import pytest

from model import offset

CASES = pathlib.Path(__file__).resolve().parent / "cases/model"


def test_coefficients_from_the_mismatch_parameters():
    assert offset.mismatch_coefficient("nmos", CASES / "mismatch.lib") == pytest.approx(0.0039)
    assert offset.mismatch_coefficient("pmos", CASES / "mismatch.lib") == pytest.approx(0.0022)


def test_garbled_coefficient_fails():
    with pytest.raises(ValueError):
        offset.mismatch_coefficient("nmos", CASES / "garbled.lib")


def test_pelgrom_known_answer():
    # 3.9 mV um over sqrt(1.5 um x 0.4 um), and sqrt(2) of that for the pair
    assert offset.pelgrom_sigma(0.0039, 1.5e-6, 0.4e-6) == pytest.approx(5.035e-3, rel=1e-3)
    assert offset.pair_offset_sigma(0.0039) == pytest.approx(7.120e-3, rel=1e-3)
    with pytest.raises(ValueError):
        offset.pelgrom_sigma(0.0039, 0.0, 0.4e-6)


def test_header_takes_the_mismatch_section():
    text = offset.mismatch_header((CASES / "header_tt.spice").read_text())
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert offset.mismatch_header(text).count("mos_tt_mismatch") == 1


def test_header_without_the_mos_section_fails():
    with pytest.raises(ValueError):
        offset.mismatch_header(".temp 25\n.param vdd=1.2\n")


def test_threshold_known_answer():
    differences = np.linspace(-0.01, 0.01, 21)
    decided = (differences > 0.0032).astype(int)
    assert offset.threshold(differences, decided) == pytest.approx(0.0035)
    decided = (differences > -0.0048).astype(int)
    assert offset.threshold(differences, decided) == pytest.approx(-0.0045)


def test_threshold_fails_on_a_sweep_that_does_not_turn_once():
    differences = np.linspace(-0.01, 0.01, 5)
    with pytest.raises(ValueError):
        offset.threshold(differences, [0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        offset.threshold(differences, [1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        offset.threshold(differences, [0, 1, 0, 1, 1])
    with pytest.raises(ValueError):
        offset.threshold(differences[::-1], [0, 0, 1, 1, 1])


def test_sigma_known_answer():
    assert offset.sigma([-0.002, 0.0, 0.002]) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        offset.sigma([0.001])
