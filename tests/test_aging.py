import math
import pathlib

import pytest

from model import aging, guard

YEAR = aging.YEAR


def dc(years, voltage=1.32, temperature=85.0):
    return [(years * YEAR, voltage, temperature)]


def test_calibration_point():
    assert aging.shift(dc(10)) == pytest.approx(0.040, rel=1e-9)


def test_shift_grows_as_the_sixth_root_of_time():
    ratio = aging.shift(dc(10)) / aging.shift(dc(1))
    assert ratio == pytest.approx(10 ** (1 / 6), rel=1e-9)
    assert ratio == pytest.approx(1.4678, rel=1e-4)


def test_pbti_is_half_of_nbti_at_equal_stress():
    # the NMOS threshold sits 30 mV above the PMOS one at typical, so equal overdrive is 30 mV more gate
    nbti = aging.shift(dc(10, 1.20), "nbti", "tt")
    pbti = aging.shift(dc(10, 1.23), "pbti", "tt")
    assert pbti / nbti == pytest.approx(0.5, rel=1e-9)


def test_shift_rises_with_voltage_and_temperature():
    assert aging.shift(dc(10, 1.08)) < aging.shift(dc(10, 1.20)) < aging.shift(dc(10, 1.32))
    assert aging.shift(dc(10, 1.32, 25.0)) < aging.shift(dc(10, 1.32, 85.0))


def test_square_root_of_overdrive():
    # 1.32 V and 0.6525 V leave overdrives of 0.85 V and 0.1825 V at typical, a ratio of 4.66
    ratio = aging.shift(dc(10, 1.32)) / aging.shift(dc(10, 0.6525))
    assert ratio == pytest.approx(math.sqrt(0.85 / 0.1825), rel=1e-9)


def test_phases_add_by_equivalent_time():
    # half the life at the reference stress and half with the device off is five years of DC stress
    phases = [(5 * YEAR, 1.32, 85.0), (5 * YEAR, 0.3, 85.0)]
    assert aging.equivalent_time(phases) == pytest.approx(5 * YEAR, rel=1e-9)
    assert aging.shift(phases) == pytest.approx(0.040 * 0.5 ** (1 / 6), rel=1e-9)


def test_cell_shifts_at_the_guard_band_stress():
    pmos, nmos = aging.cell_shifts(0.40, "tt")
    assert pmos == pytest.approx(0.040 * 0.5 ** (1 / 6), rel=1e-6)
    assert nmos == pytest.approx(0.5 * pmos * math.sqrt(0.82 / 0.85), rel=1e-6)


def test_fast_corner_ages_more_than_slow():
    assert aging.cell_shifts(0.40, "ff")[0] > aging.cell_shifts(0.40, "tt")[0] > aging.cell_shifts(0.40, "ss")[0]


def linear_snm(shift, slope=0.0145, loss=0.6):
    """Hold SNM against code that rises 14.5 mV a code and loses `loss` of the PMOS shift."""
    return {code: 0.030 + slope * code - loss * shift for code in range(16)}


def test_restoring_codes_known_answer():
    fresh = linear_snm(0.0)
    assert guard.restoring_codes(fresh, linear_snm(0.036), 5) == 2
    assert guard.restoring_codes(fresh, fresh, 5) == 0
    assert guard.restoring_codes(fresh, linear_snm(0.5), 5) == 11


def test_guard_band_never_falls_with_lifetime():
    fresh = linear_snm(0.0)
    bands = []
    for years in (0.1, 1, 2, 5, 10, 20, 40):
        pmos, _ = aging.cell_shifts(0.40, "tt", lifetime=years * YEAR)
        bands.append(guard.restoring_codes(fresh, linear_snm(pmos), 4))
    assert bands == sorted(bands)
    assert bands[0] < bands[-1]


@pytest.mark.parametrize("phases", [[(-1.0, 1.32, 85.0)], [("ten years", 1.32, 85.0)], [(YEAR, float("nan"), 85.0)],
                                    [(YEAR, 1.32, None)], [(YEAR, 1.32, -300.0)]])
def test_garbled_stress_fails(phases):
    with pytest.raises((ValueError, TypeError)):
        aging.shift(phases)


def test_unknown_corner_and_kind_fail():
    with pytest.raises(KeyError):
        aging.cell_shifts(0.40, "nokit")
    with pytest.raises(KeyError):
        aging.shift(dc(10), "hci")
    with pytest.raises(ValueError):
        aging.cell_shifts(0.40, "tt", awake_share=1.5)
    with pytest.raises(TypeError):
        aging.cell_shifts("0.4", "tt")


def test_aged_half_cell_offsets_the_storage_gates_only():
    from model import blocks
    lines = blocks.aged_half_cell().splitlines()
    assert lines[0] == ".subckt bitcell_half_aged in out wl bit vvdd vnw vss pshift=0 nshift=0"
    assert "vxpu xpu_gate in {pshift}" in lines
    assert "vxpd xpd_gate in {-nshift}" in lines
    pull_up = next(line for line in lines if line.startswith("xpu "))
    assert pull_up.split()[:6] == ["xpu", "out", "xpu_gate", "vvdd", "vnw", "sg13_lv_pmos"]
    assert "w=0.15u" in pull_up and "$" not in pull_up
    access = next(line for line in lines if line.startswith("xpg "))
    assert access.split()[2] == "wl"


def test_aged_half_cell_without_a_pulldown_fails():
    from model import blocks
    with pytest.raises(ValueError):
        blocks.aged_half_cell(pathlib.Path(__file__).parent / "cases/bitcell_half_no_pulldown.sp")


def test_header_overrides_follow_the_includes(tmp_path, monkeypatch):
    from model import blocks
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    lines = blocks.header(1.2, 25).splitlines()
    assert [line.split()[0] for line in lines] == [".include", ".include", ".temp", ".param"]
    assert lines[2:] == [".temp 25", ".param vdd=1.2"]
    assert len(blocks.header().splitlines()) == 2
    with pytest.raises(ValueError):
        blocks.header(1.2, "hot")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(RuntimeError):
        blocks.header(1.2, 25)
