import numpy as np
import pytest

from model import readback


def test_word_thresholds_at_half_supply():
    levels = [1.2 if bit in (0, 3, 15) else 0.0 for bit in range(16)]
    assert readback.word(levels, 1.2) == (0x8009, 0)
    levels[5] = 0.55
    value, undecided = readback.word(levels, 1.2)
    assert undecided == 1 << 5
    assert value & (1 << 5) == 0


def test_bit_errors_counts_each_wrong_bit():
    assert readback.bit_errors(0x5555, 0x5555) == 0
    assert readback.bit_errors(0x5555, 0xAAAA) == 16
    assert readback.bit_errors(0x5554, 0x5555) == 1
    assert readback.bit_errors(0x5555, 0x5555, undecided=0x0003) == 2


def test_bit_errors_rejects_wide_words():
    with pytest.raises(ValueError):
        readback.bit_errors(0x10000, 0)
    with pytest.raises(ValueError):
        readback.bit_errors(0, -1)


def test_drift_errors_uses_half_the_cell_supply():
    q = [0.60, 0.30, 0.05, 0.20]
    qb = [0.00, 0.05, 0.60, 0.10]
    vvdd = [0.60, 0.60, 0.60, 0.30]
    # |q - qb| of 0.25 and 0.10 sit under 0.30 and 0.15
    assert readback.drift_errors(q, qb, vvdd) == 2
    assert readback.drift_errors(qb, q, vvdd) == 2


def test_drift_errors_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        readback.drift_errors([0.6], [0.0, 0.0], [0.6])
    with pytest.raises(ValueError):
        readback.drift_errors([], [], [])


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 1.0, 0.0])
    assert readback.sample(time, volts, 0.5e-9)[0] == pytest.approx(0.5)
    assert readback.sample(time, volts, 1.5e-9)[0] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        readback.sample(time, volts, 3e-9)


def test_read_errors_takes_the_sample_at_its_time():
    time = np.array([0.0, 10e-9, 10.1e-9, 20e-9])
    waves = {"time": time}
    for bit in range(16):
        waves[f"dout{bit}"] = np.array([0.0, 0.0, 1.2, 1.2]) if bit % 2 == 0 else np.zeros(4)
    early = [{"t": 5e-9, "word": 0x5555}]
    late = [{"t": 15e-9, "word": 0x5555}]
    assert readback.read_errors(waves, early, 1.2) == 8
    assert readback.read_errors(waves, late, 1.2) == 0


def test_wrdata_garbled_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert readback.load_wrdata(good)["v(a)"][1] == 2
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(ValueError):
        readback.load_wrdata(short)
    with pytest.raises(OSError):
        readback.load_wrdata(tmp_path / "missing.txt")


def test_an_operating_point_by_source_stepping_passes():
    readback.check_operating_point("Warning: singular matrix:  check node x\n\nNote: Starting source stepping\n"
                                   "Note: Source stepping completed\n")


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started"])
def test_a_transient_fallback_fails(line):
    with pytest.raises(RuntimeError):
        readback.check_operating_point(f"Note: Starting source stepping\n{line}\nNote: Transient op finished successfully\n")
