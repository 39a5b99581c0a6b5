import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("evaluate", ROOT / "benches/evaluate.py")
evaluate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(evaluate)

VDD = 1.2
TIME = np.linspace(0.0, 100e-9, 20001)


def step(at, rise=True):
    level = (TIME >= at).astype(float) * VDD
    return level if rise else VDD - level


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def output_waves(changes):
    """dout bits that follow a list of (time, word) changes."""
    waves = {"time": TIME}
    for bit in range(16):
        level = np.zeros_like(TIME)
        for at, word in changes:
            level[TIME >= at] = VDD * ((word >> bit) & 1)
        waves[f"dout{bit}"] = level
    return waves


def test_access_takes_the_slowest_bit_and_both_edges(capsys):
    clock = np.zeros_like(TIME)
    for edge in (10e-9, 30e-9, 50e-9):
        clock[(TIME >= edge) & (TIME < edge + 5e-9)] = VDD
    waves = output_waves([(12e-9, 0xFFFF), (32e-9, 0x0000), (50e-9 + 2.5e-9, 0xFFFE)])
    # bit 0 stays low on the last read; bit 15 rises late on the first read after the start
    waves["dout15"][(TIME >= 50e-9) & (TIME < 54e-9)] = 0.0
    waves["dout15"][TIME >= 54e-9] = VDD
    waves["v(clk)"] = clock
    expect = {"reads": [{"edge": 10e-9, "t": 19.5e-9, "word": 0xFFFF},
                        {"edge": 30e-9, "t": 39.5e-9, "word": 0x0000},
                        {"edge": 50e-9, "t": 59.5e-9, "word": 0xFFFE}]}
    evaluate.access(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["access_ns"] == pytest.approx(4.0, abs=0.02)
    assert found["access_errors"] == 0


def test_access_fails_on_a_late_bit():
    clock = np.zeros_like(TIME)
    for edge in (10e-9, 30e-9):
        clock[(TIME >= edge) & (TIME < edge + 5e-9)] = VDD
    waves = output_waves([(12e-9, 0xFFFF), (45e-9, 0x0000)])
    waves["v(clk)"] = clock
    expect = {"reads": [{"edge": 10e-9, "t": 19.5e-9, "word": 0xFFFF},
                        {"edge": 30e-9, "t": 39.5e-9, "word": 0x0000}]}
    with pytest.raises(ValueError):
        evaluate.access(waves, expect, VDD)


def wake_waves(ready_after, lost_first=False):
    """Two wakes at 10 ns and 60 ns; the tester reads 0.3 ns after wake_ready and 20 ns later."""
    waves = {"time": TIME}
    drowsy = np.zeros_like(TIME)
    ready = np.zeros_like(TIME)
    clock = np.zeros_like(TIME)
    words = []
    for fall in (10e-9, 60e-9):
        drowsy[(TIME >= fall - 5e-9) & (TIME < fall)] = VDD
        ready[(TIME >= fall + ready_after) & (TIME < fall + 45e-9)] = VDD
        first = fall + ready_after + 0.3e-9
        for edge in (first, first + 21e-9):
            clock[(TIME >= edge) & (TIME < edge + 2e-9)] = VDD
        words.append((first + 1e-9, 0x0000 if lost_first and fall < 30e-9 else 0x5A5A))
        words.append((first + 21e-9 + 1e-9, 0x5A5A))
    waves.update(output_waves(words))
    waves["v(dr5)"] = drowsy
    waves["v(wake_ready)"] = ready
    waves["v(clk)"] = clock
    for row in range(16):
        waves[f"v(xdut.xcore.vv{row})"] = np.full_like(TIME, 0.95 * VDD)
    return waves


def test_wake_measures_from_the_drowsy_edge(monkeypatch, capsys):
    waves = wake_waves(3e-9)
    expect = {"row": 5, "word": 0x5A5A, "marks": {"wake_code0": 4e-9, "wake_code15": 54e-9}}
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["wake_ns"] == pytest.approx(3.3, abs=0.02)
    assert found["vvdd_at_ready_pct"] == pytest.approx(95.0, abs=0.1)


def test_wake_tells_a_slow_wake_from_a_fast_one(capsys):
    waves = wake_waves(3e-9, lost_first=True)
    expect = {"row": 5, "word": 0x5A5A, "marks": {"wake_code0": 4e-9, "wake_code15": 54e-9}}
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["wake_code0_ns"] == pytest.approx(24.3, abs=0.05)
    assert found["wake_code15_ns"] == pytest.approx(3.3, abs=0.02)
    assert found["wake_ns"] == pytest.approx(24.3, abs=0.05)


def test_leakage_ratio_counts_both_paths_and_takes_the_worst(capsys):
    time = np.linspace(0.0, 1e-6, 1001)
    array = np.where(time < 0.3e-6, -10e-9, -1e-9)
    rail = np.where(time < 0.3e-6, 0.0, np.where(time < 0.6e-6, 2e-9, 3e-9))
    waves = {"time": time, "i(vvdda)": array, "i(vmeter)": rail}
    expect = {"active": {"start": 0.1e-6, "stop": 0.2e-6},
              "windows": [{"code": 15, "start": 0.4e-6, "stop": 0.5e-6},
                          {"code": 14, "start": 0.8e-6, "stop": 0.9e-6}]}
    evaluate.leakage(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["ratio_code15_pct"] == pytest.approx(30.0, abs=0.1)
    assert found["ratio_code14_pct"] == pytest.approx(40.0, abs=0.1)
    assert found["ratio_pct"] == pytest.approx(40.0, abs=0.1)
    expect["windows"].reverse()
    evaluate.leakage(waves, expect, VDD)
    assert figures(capsys.readouterr().out)["ratio_pct"] == pytest.approx(40.0, abs=0.1)


def test_rail_entry_peak_dip_and_settling(capsys):
    time = np.linspace(0.0, 600e-9, 60001)
    level = 0.25
    rail = np.full_like(time, level)
    after = time >= 100e-9
    rail[after] += 0.1 * np.exp(-(time[after] - 100e-9) / 20e-9)
    rail[(time >= 250e-9) & (time < 260e-9)] -= 0.004
    waves = {"time": time, "v(vret)": rail}
    expect = {"events": [{"name": "all_code0", "level_from": 50e-9, "entry": 100e-9, "stop": 500e-9}]}
    evaluate.rail_entry(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["peak_mv"] == pytest.approx(100.0, abs=0.5)
    assert found["dip_mv"] == pytest.approx(4.0, abs=0.1)
    # 0.1 exp(-t/20 ns) falls to 5 mV at 20 ns x ln(20)
    assert found["settle_ns"] == pytest.approx(20.0 * np.log(20.0), abs=0.2)


def test_rail_entry_that_never_settles_reports_the_window(capsys):
    time = np.linspace(0.0, 600e-9, 6001)
    rail = np.where(time >= 100e-9, 0.30, 0.25)
    waves = {"time": time, "v(vret)": rail}
    expect = {"events": [{"name": "all_code0", "level_from": 50e-9, "entry": 100e-9, "stop": 500e-9}]}
    evaluate.rail_entry(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(400.0)
    assert found["all_code0_settled"] == 0


def entry_waves(peaks):
    time = np.linspace(0.0, 1e-6, 10001)
    waves = {"time": time, "v(vret)": np.full_like(time, 0.25)}
    for row, (at, peak) in enumerate(peaks):
        supply = np.where(time < at, VDD, 0.25)
        bump = (time >= at) & (time < at + 1e-9)
        supply[bump] = peak
        waves[f"v(vv{row})"] = supply
    return waves


def test_rail_entry_prints_the_entering_rows_peak_supply(capsys):
    waves = entry_waves([(300e-9, 1.361)])
    expect = {"events": [{"name": "one_row_code0", "level_from": 200e-9, "entry": 300e-9, "stop": 600e-9,
                          "row": 0}]}
    evaluate.rail_entry(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["one_row_code0_vvdd_peak_mv"] == pytest.approx(1361.0, abs=0.5)
    assert found["entry_vvdd_peak_mv"] == pytest.approx(1361.0, abs=0.5)


def test_rail_entry_takes_the_highest_row_peak_in_either_order(capsys):
    waves = entry_waves([(300e-9, 1.30), (600e-9, 1.361)])
    first = {"name": "first", "level_from": 200e-9, "entry": 300e-9, "stop": 500e-9, "row": 0}
    second = {"name": "second", "level_from": 550e-9, "entry": 600e-9, "stop": 800e-9, "row": 1}
    for events in ([first, second], [second, first]):
        evaluate.rail_entry(waves, {"events": events}, VDD)
        found = figures(capsys.readouterr().out)
        assert found["first_vvdd_peak_mv"] == pytest.approx(1300.0, abs=0.5)
        assert found["entry_vvdd_peak_mv"] == pytest.approx(1361.0, abs=0.5)


def test_rail_entry_without_the_row_supply_fails():
    waves = entry_waves([(300e-9, 1.361)])
    del waves["v(vv0)"]
    expect = {"events": [{"name": "one_row_code0", "level_from": 200e-9, "entry": 300e-9, "stop": 600e-9,
                          "row": 0}]}
    with pytest.raises(KeyError):
        evaluate.rail_entry(waves, expect, VDD)
