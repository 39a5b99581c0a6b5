import importlib.util
import pathlib
import re

import numpy as np
import pytest

from model import readback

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


WORD, OTHER = 0x5A5A, 0xA5A5
WAKE_TIME = np.linspace(0.0, 330e-9, 66001)


def wake_waves(wakes):
    """Three wakes of row 5 at 30, 130 and 230 ns. Each entry gives the time from the drowsy bit
    to wake_ready, from the read edge to dout, the extra delay of bit 7, the word of the first
    read and of the second, and the lowest row supply at ready (row 3). A wake alone starts with
    the other rows awake and wake_ready high, which falls 0.25 ns after the bit (or after its
    own blocking time)."""
    time = WAKE_TIME
    waves = {"time": time}
    ready, clock, flag_low = (np.zeros_like(time) for _ in range(3))
    pins = [np.zeros_like(time) for _ in range(16)]
    dout = [np.zeros_like(time) for _ in range(16)]
    supplies = [np.full_like(time, 0.98 * VDD) for _ in range(16)]

    def show(at, word, late=0.0):
        for bit in range(16):
            dout[bit][time >= at + (late if bit == 7 else 0.0)] = VDD * ((word >> bit) & 1)

    marks = {}
    for fall, wake in zip((30e-9, 130e-9, 230e-9), wakes):
        marks[f"wake_{wake['name']}"] = fall - 10e-9
        show(fall - 25e-9, OTHER)
        asleep = (time >= fall - 20e-9) & (time < fall)
        for row in range(16) if not wake.get("alone") else [5]:
            pins[row][asleep] = VDD
        if wake.get("alone"):
            ready[(time >= fall - 20e-9) & (time < fall + wake.get("blocking", 0.25e-9))] = VDD
        up = fall + wake["ready"]
        ready[(time >= up) & (time < fall + 80e-9)] = VDD
        supplies[3][(time >= up - 1e-9) & (time < up + 1e-9)] = wake.get("vvdd", 0.98) * VDD
        supplies[5][(time >= up + 1e-9) & (time < up + 1.1e-9)] = wake.get("peak", 1.0) * VDD
        first = up + 0.3e-9
        second = first + 50e-9
        for edge in (first, second):
            clock[(time >= edge) & (time < edge + 5e-9)] = VDD
        show(first + wake["delay"], wake.get("first", WORD), wake.get("late", 0.0))
        show(second + wake["delay"], wake.get("second", WORD))
    for bit in range(16):
        waves[f"dout{bit}"] = dout[bit]
    for row in range(16):
        waves[f"v(xdut.xcore.vv{row})"] = supplies[row]
        waves[f"v(dr{row})"] = pins[row]
    waves["v(wake_ready)"], waves["v(clk)"] = ready, clock
    waves["v(xdut.xcore.xcontrol.prcb)"] = flag_low
    return waves, {"row": 5, "word": WORD, "marks": marks, "blocking": 0.3e-9}


def three_wakes(order):
    cases = {"cold": {"name": "cold", "ready": 4e-9, "delay": 2e-9, "late": 0.5e-9, "vvdd": 0.93},
             "code0": {"name": "code0", "ready": 3e-9, "delay": 2e-9, "vvdd": 0.96, "alone": True},
             "code15": {"name": "code15", "ready": 2e-9, "delay": 2e-9}}
    return wake_waves([cases[name] for name in order])


def test_wake_runs_from_the_drowsy_edge_to_the_last_output_bit(capsys):
    waves, expect = three_wakes(["cold", "code0", "code15"])
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    # ready, the tester's 0.3 ns, the output delay and the late bit
    assert found["wake_cold_ns"] == pytest.approx(6.8, abs=0.02)
    assert found["wake_code0_ns"] == pytest.approx(5.3, abs=0.02)
    assert found["wake_code15_ns"] == pytest.approx(4.3, abs=0.02)
    assert found["wake_ns"] == pytest.approx(6.8, abs=0.02)
    assert found["vvdd_at_ready_pct"] == pytest.approx(93.0, abs=0.1)


def test_wake_takes_the_worst_in_either_order(capsys):
    waves, expect = three_wakes(["code15", "code0", "cold"])
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["wake_ns"] == pytest.approx(6.8, abs=0.02)
    assert found["vvdd_at_ready_pct"] == pytest.approx(93.0, abs=0.1)


def test_wake_times_a_falling_bit_as_well_as_a_rising_one(capsys):
    # bit 7 of 0x5A5A is 0: it falls from 0xA5A5, and it is the late one
    waves, expect = wake_waves([{"name": "code0", "ready": 3e-9, "delay": 1e-9, "late": 2e-9, "alone": True}])
    evaluate.wake(waves, expect, VDD)
    assert figures(capsys.readouterr().out)["wake_ns"] == pytest.approx(6.3, abs=0.02)


def test_wake_from_the_second_read_when_the_first_is_wrong(capsys):
    waves, expect = wake_waves([{"name": "code0", "ready": 3e-9, "delay": 2e-9, "first": 0x0000, "alone": True},
                                {"name": "code15", "ready": 2e-9, "delay": 2e-9}])
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["wake_code0_ns"] == pytest.approx(55.3, abs=0.02)
    assert found["wake_ns"] == pytest.approx(55.3, abs=0.02)


@pytest.mark.parametrize("first", [0x0000, WORD])
def test_a_lost_word_fails_the_wake_bench_and_prints_no_figure(capsys, first):
    waves, expect = wake_waves([{"name": "code0", "ready": 3e-9, "delay": 2e-9},
                                {"name": "code15", "ready": 2e-9, "delay": 2e-9, "first": first,
                                 "second": 0x5A5B}])
    with pytest.raises(SystemExit) as stop:
        evaluate.wake(waves, expect, VDD)
    assert "code15" in str(stop.value)
    assert "wake_ns" not in capsys.readouterr().out


def test_wake_needs_dout_to_move(capsys):
    waves, expect = wake_waves([{"name": "code0", "ready": 3e-9, "delay": 2e-9}])
    for bit in range(16):
        waves[f"dout{bit}"] = np.full_like(WAKE_TIME, VDD * ((WORD >> bit) & 1))
    with pytest.raises(ValueError):
        evaluate.wake(waves, expect, VDD)


def test_wake_without_marks_fails():
    waves, expect = wake_waves([{"name": "code0", "ready": 3e-9, "delay": 2e-9}])
    expect["marks"] = {}
    with pytest.raises(ValueError):
        evaluate.wake(waves, expect, VDD)


def test_wake_counts_no_early_edge_and_prints_blocking_and_peak(capsys):
    waves, expect = three_wakes(["cold", "code0", "code15"])
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["early_ready_edges"] == 0
    assert found["blocking_ns"] == pytest.approx(0.25, abs=0.01)
    assert found["vvdd_peak_mv"] == pytest.approx(1200.0, abs=0.5)


def test_wake_takes_the_longest_blocking_and_highest_peak_in_either_order(capsys):
    quick = {"name": "quick", "ready": 3e-9, "delay": 2e-9, "alone": True, "blocking": 0.15e-9, "peak": 1.03}
    slow = {"name": "slow", "ready": 3e-9, "delay": 2e-9, "alone": True, "blocking": 0.4e-9, "peak": 1.01}
    for order in ([quick, slow], [slow, quick]):
        waves, expect = wake_waves(order)
        evaluate.wake(waves, expect, VDD)
        found = figures(capsys.readouterr().out)
        assert found["blocking_ns"] == pytest.approx(0.4, abs=0.01)
        assert found["vvdd_peak_mv"] == pytest.approx(1236.0, abs=0.5)
        assert found["vvdd_above_vdd_mv"] == pytest.approx(36.0, abs=0.5)


def test_wake_at_ready_passes_over_a_drowsy_row(capsys):
    waves, expect = three_wakes(["cold", "code0", "code15"])
    waves["v(dr12)"][:] = VDD
    waves["v(xdut.xcore.vv12)"][:] = 0.2 * VDD
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["vvdd_at_ready_pct"] == pytest.approx(93.0, abs=0.1)
    assert found["early_ready_edges"] == 0


def test_wake_without_a_wake_from_ready_fails():
    waves, expect = wake_waves([{"name": "cold", "ready": 4e-9, "delay": 2e-9}])
    with pytest.raises(ValueError):
        evaluate.wake(waves, expect, VDD)


def late_row_pulse(waves, fall, late, pulse):
    """Row 9 falls late, and wake_ready pulses while its supply is still at 40% of vdd."""
    time = waves["time"]
    waves["v(dr9)"][(time >= fall) & (time < fall + late)] = VDD
    waves["v(xdut.xcore.vv9)"][(time >= fall) & (time < pulse + 0.5e-9)] = 0.4 * VDD
    waves["v(wake_ready)"][(time >= pulse) & (time < pulse + 0.2e-9)] = VDD


@pytest.mark.parametrize("before, count", [(0.5e-9, 1), (0.1e-9, 0)])
def test_an_early_edge_counts_once_the_late_bit_has_fallen_the_blocking_time_before(capsys, before, count):
    waves, expect = three_wakes(["cold", "code0", "code15"])
    late = 1.5e-9
    late_row_pulse(waves, 130e-9, late, 130e-9 + late + before)
    evaluate.wake(waves, expect, VDD)
    out = capsys.readouterr().out
    assert figures(out)["early_ready_edges"] == count
    assert ("vv9 at 40.0%" in out) == bool(count)


@pytest.mark.parametrize("length, lowest", [(0.2e-9, 93.0), (0.4e-9, 28.0)])
def test_ready_is_taken_from_the_blocking_time_after_the_fall(capsys, length, lowest):
    """Row 5's own bit falls as the other rows' readiness raises wake_ready: a pulse that ends
    inside the blocking time is counted apart, one that outlasts it is ready at 28%."""
    waves, expect = three_wakes(["code15", "cold", "code0"])
    time = waves["time"]
    fall = 130e-9
    waves["v(xdut.xcore.vv5)"][(time >= fall) & (time < fall + 1e-9)] = 0.28 * VDD
    waves["v(wake_ready)"][(time >= fall + 0.04e-9) & (time < fall + 0.04e-9 + length)] = VDD
    evaluate.wake(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["vvdd_at_ready_pct"] == pytest.approx(lowest, abs=0.01)
    assert found["pulses_in_blocking"] == 1


def test_an_edge_with_the_bit_lines_not_precharged_is_early(capsys):
    waves, expect = three_wakes(["code15", "cold", "code0"])
    time = waves["time"]
    # the cold wake's ready at 134 ns, and a pulse in the last wake at 233 ns
    waves["v(xdut.xcore.xcontrol.prcb)"][(time >= 130e-9) & (time < 134.5e-9)] = VDD
    waves["v(xdut.xcore.xcontrol.prcb)"][(time >= 232e-9) & (time < 234e-9)] = VDD
    waves["v(wake_ready)"][(time >= 233e-9) & (time < 233.2e-9)] = VDD
    evaluate.wake(waves, expect, VDD)
    out = capsys.readouterr().out
    assert figures(out)["early_ready_edges"] == 2
    assert out.count("the precharged flag low") == 2


@pytest.mark.parametrize("garble", ["missing pin", "missing flag", "nan", "no blocking", "blocking in ns"])
def test_early_edges_need_every_input(garble):
    waves, expect = three_wakes(["cold", "code0", "code15"])
    if garble == "missing pin":
        del waves["v(dr12)"]
    elif garble == "missing flag":
        del waves["v(xdut.xcore.xcontrol.prcb)"]
    elif garble == "nan":
        waves["v(dr12)"][100] = np.nan
    elif garble == "no blocking":
        del expect["blocking"]
    else:
        expect["blocking"] = 0.3
    with pytest.raises((KeyError, ValueError)):
        evaluate.wake(waves, expect, VDD)


def free_clock_waves(correct_from):
    """Drowsy bit falling at 10.2 ns, reads at 20, 30 and 40 ns with dout 2 ns after each edge;
    the reads return the complement of the word until the one numbered correct_from."""
    waves = output_waves([(12e-9 + 10e-9 * index, WORD if index >= correct_from else OTHER) for index in (1, 2, 3)])
    waves["v(dr5)"] = step(10.2e-9, rise=False)
    reads = [{"edge": edge, "t": edge + 9.5e-9, "row": 5, "word": WORD} for edge in (10e-9, 20e-9, 30e-9, 40e-9)]
    return waves, {"row": 5, "word": WORD, "marks": {"wake_free": 5e-9}, "reads": reads}


@pytest.mark.parametrize("correct_from, cycles, nanoseconds", [(1, 1, 11.8), (2, 2, 21.8)])
def test_wake_free_clock_counts_edges_after_the_fall(capsys, correct_from, cycles, nanoseconds):
    waves, expect = free_clock_waves(correct_from)
    evaluate.wake_free_clock(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["wake_free_cycles"] == cycles
    assert found["wake_free_ns"] == pytest.approx(nanoseconds, abs=0.02)


def test_wake_free_clock_without_a_right_word_fails(capsys):
    waves, expect = free_clock_waves(4)
    with pytest.raises(SystemExit):
        evaluate.wake_free_clock(waves, expect, VDD)
    assert "wake_free_ns" not in capsys.readouterr().out
    del waves["v(dr5)"]
    with pytest.raises(KeyError):
        evaluate.wake_free_clock(waves, expect, VDD)


def function_waves(peaks=(1.225, 1.231), entry=1.24):
    """Four reads, two of them in the modes group, of rows 1, 2, 1 and 3. Rows 1 and 2 sit at VDD
    and each rises to a peak for 0.2 ns in its first read, and row 3 rises to entry 6 ns after
    the edge of its read, once clk has fallen, as a row entering drowsy does."""
    reads = [{"t": 9.5e-9, "edge": 0.0, "row": 1, "word": 0x1234},
             {"t": 19.5e-9, "edge": 10e-9, "row": 2, "word": 0xFFFF},
             {"t": 29.5e-9, "edge": 20e-9, "row": 1, "word": 0x00FF, "group": "modes"},
             {"t": 39.5e-9, "edge": 30e-9, "row": 3, "word": 0x5555, "group": "modes"}]
    changes = [(0.0, 0x1234), (10e-9, 0xFFFE), (20e-9, 0x00FF), (30e-9, 0x5557)]
    waves = output_waves(changes)
    probes = [f"v(xdut.xcore.vv{row})" for row in (1, 2, 3)] + ["v(xdut.xcore.wl1)"]
    for name, at, peak in zip(probes, (2e-9, 12e-9, 36e-9), (*peaks, entry)):
        supply = np.full_like(TIME, VDD)
        supply[(TIME >= at) & (TIME < at + 0.2e-9)] = peak
        waves[name] = supply
    # a word line above every row supply, which the peaks leave out
    waves["v(xdut.xcore.wl1)"] = step(12e-9) * 1.1
    return waves, {"reads": reads, "probes": probes}


def test_function_counts_its_own_reads_and_the_modes_reads_apart(capsys):
    waves, expect = function_waves()
    evaluate.function(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["errors"] == 1
    assert found["modes_errors"] == 1


@pytest.mark.parametrize("peaks", [(1.225, 1.231), (1.231, 1.225)])
def test_function_prints_the_highest_row_supply_and_that_of_a_row_being_read(capsys, peaks):
    waves, expect = function_waves(peaks)
    evaluate.function(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["read_vvdd_peak_mv"] == pytest.approx(1231.0, abs=0.01)
    assert found["vvdd_peak_mv"] == pytest.approx(1240.0, abs=0.01)


def test_function_leaves_a_peak_outside_the_read_cycles_to_the_whole_run(capsys):
    waves, expect = function_waves(entry=1.22)
    evaluate.function(waves, expect, VDD)
    found = figures(capsys.readouterr().out)
    assert found["vvdd_peak_mv"] == pytest.approx(1231.0, abs=0.01)
    assert found["read_vvdd_peak_mv"] == pytest.approx(1231.0, abs=0.01)
    expect["reads"][1]["row"] = 3
    evaluate.function(waves, expect, VDD)
    assert figures(capsys.readouterr().out)["read_vvdd_peak_mv"] == pytest.approx(1225.0, abs=0.01)


def test_function_without_modes_reads_fails():
    waves, expect = function_waves()
    expect["reads"] = expect["reads"][:2]
    with pytest.raises(ValueError):
        evaluate.function(waves, expect, VDD)


def test_function_without_a_row_supply_fails():
    waves, expect = function_waves()
    expect["probes"] = ["v(xdut.xcore.wl1)"]
    with pytest.raises(ValueError):
        evaluate.function(waves, expect, VDD)
    waves, expect = function_waves()
    del waves["v(xdut.xcore.vv2)"]
    with pytest.raises(KeyError):
        evaluate.function(waves, expect, VDD)
    for name in ("v(xdut.xcore.vv1)", "v(xdut.xcore.vv3)"):
        waves, expect = function_waves()
        waves[name][100] = np.nan
        with pytest.raises(ValueError):
            evaluate.function(waves, expect, VDD)
    waves, expect = function_waves()
    expect["probes"] = ["v(xdut.xcore.vv9)"]
    waves["v(xdut.xcore.vv9)"] = waves["v(xdut.xcore.vv1)"]
    with pytest.raises(ValueError):
        evaluate.function(waves, expect, VDD)


def drowsy_waves():
    time = np.linspace(0.0, 2e-6, 2001)
    core = np.where(time < 1e-6, -3e-6, -2e-6)
    array = np.where(time < 1e-6, -1e-6, -0.5e-6)
    return {"time": time, "i(vvdd)": core, "i(vvdda)": array}


def test_drowsy_current_adds_both_supplies_and_takes_the_worst_window(capsys):
    waves = drowsy_waves()
    windows = [{"code": 15, "start": 0.7e-6, "stop": 0.9e-6}, {"code": 0, "start": 1.7e-6, "stop": 1.9e-6}]
    evaluate.drowsy_current(waves, {"windows": windows}, VDD)
    found = figures(capsys.readouterr().out)
    assert found["idd_code15_ua"] == pytest.approx(4.0, abs=0.01)
    assert found["idd_code0_ua"] == pytest.approx(2.5, abs=0.01)
    assert found["idd_ua"] == pytest.approx(4.0, abs=0.01)
    evaluate.drowsy_current(waves, {"windows": windows[::-1]}, VDD)
    assert figures(capsys.readouterr().out)["idd_ua"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("supply, scale, idd", [("i(vvdda)", 0.0, 3.0), ("i(vvdd)", 0.0, 1.0),
                                                ("i(vvdda)", 2.0, 5.0), ("i(vvdd)", 2.0, 7.0)])
def test_drowsy_current_follows_each_supply(capsys, supply, scale, idd):
    waves = drowsy_waves()
    waves[supply] = waves[supply] * scale
    evaluate.drowsy_current(waves, {"windows": [{"code": 15, "start": 0.7e-6, "stop": 0.9e-6}]}, VDD)
    assert figures(capsys.readouterr().out)["idd_ua"] == pytest.approx(idd, abs=0.01)


def test_garbled_or_missing_expectations_fail(tmp_path, monkeypatch):
    cases = ROOT / "tests/cases/expect"
    with pytest.raises(ValueError):
        readback.load_expectations(cases / "garbled.expect.json")
    with pytest.raises(ValueError):
        readback.load_expectations(cases / "no_reads.expect.json")
    with pytest.raises(OSError):
        readback.load_expectations(tmp_path / "missing.expect.json")


def leakage_waves(drift=0.0):
    """Every row awake to 0.2 us, drowsy at code 14 to 0.6 us and at code 15 to 1 us. Awake, the
    array draws 10 nA from VDD and its rows leak 2 nA into the rail. Drowsy, it draws 1 nA from
    VDD and 2 nA (code 14) or 3 nA (code 15) from the rail, the rail's part at code 15 drifting
    by drift nA each 100 ns."""
    time = np.linspace(0.0, 1e-6, 10001)
    array = np.where(time < 0.2e-6, -10e-9, -1e-9)
    rail = np.where(time < 0.2e-6, -2e-9, np.where(time < 0.6e-6, 2e-9, 3e-9))
    late = time >= 0.6e-6
    rail[late] += drift * 1e-9 * (time[late] - 0.6e-6) / 100e-9
    # VRET falls 1 mV a microsecond at code 15
    level = np.where(late, 0.625 - 1e-3 * (time - 0.6e-6) / 1e-6, 0.6)
    return {"time": time, "i(vvdda)": array, "i(vmeter)": rail, "v(vret_arr)": level}


LEAKAGE_EXPECT = {"active": {"start": 0.05e-6, "stop": 0.15e-6},
                  "windows": [{"code": 14, "start": 0.4e-6, "stop": 0.5e-6},
                              {"code": 15, "start": 0.8e-6, "stop": 0.9e-6}]}


def leakage_expect(reverse=False):
    expect = {"active": dict(LEAKAGE_EXPECT["active"]),
              "windows": [dict(window) for window in LEAKAGE_EXPECT["windows"]]}
    if reverse:
        expect["windows"].reverse()
    return expect


@pytest.mark.parametrize("reverse", [False, True])
def test_leakage_counts_both_paths_and_takes_the_worst_code(capsys, reverse):
    evaluate.leakage(leakage_waves(), leakage_expect(reverse), VDD)
    found = figures(capsys.readouterr().out)
    assert found["ratio_code14_pct"] == pytest.approx(30.0, abs=0.1)
    assert found["ratio_code15_pct"] == pytest.approx(40.0, abs=0.1)
    assert found["ratio_pct"] == pytest.approx(40.0, abs=0.1)
    assert found["vdd_code15_ua"] == pytest.approx(0.001, abs=1e-5)
    assert found["rail_code15_ua"] == pytest.approx(0.003, abs=1e-5)
    assert found["active_ua"] == pytest.approx(0.010, abs=1e-5)
    assert found["settle_code15_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["vret_drift_code15_mv"] == pytest.approx(-0.1, abs=1e-3)
    assert found["vret_drift_code14_mv"] == pytest.approx(0.0, abs=1e-3)


def test_leakage_prints_the_switch_leakage_into_the_rail_and_keeps_it_in_the_active_current(capsys):
    waves = leakage_waves()
    waves["i(vmeter)"][waves["time"] < 0.2e-6] = -4e-9
    evaluate.leakage(waves, leakage_expect(), VDD)
    found = figures(capsys.readouterr().out)
    assert found["switch_leak_ua"] == pytest.approx(0.004, abs=1e-5)
    assert found["active_ua"] == pytest.approx(0.010, abs=1e-5)
    assert found["ratio_code15_pct"] == pytest.approx(40.0, abs=0.1)


def test_leakage_settling_compares_the_window_halves(capsys):
    # the rail's part rises 0.38 nA across the window, so its halves differ by 0.19 nA
    evaluate.leakage(leakage_waves(drift=0.38), leakage_expect(), VDD)
    found = figures(capsys.readouterr().out)
    assert found["settle_code15_pct"] == pytest.approx(100.0 * 0.19 / (4.0 + 0.38 * 2.5), rel=0.02)
    assert found["settle_code14_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("drift", [1.0, -1.0])
def test_an_unsettled_code_fails_the_leakage_bench_and_prints_no_ratio(capsys, drift):
    with pytest.raises(ValueError, match="code15"):
        evaluate.leakage(leakage_waves(drift=drift), leakage_expect(), VDD)
    out = capsys.readouterr().out
    assert "settle_code15_pct" in out
    assert "ratio_pct" not in out and "ratio_code14_pct" not in out


def test_an_unsettled_active_window_fails_the_leakage_bench(capsys):
    waves = leakage_waves()
    early = waves["time"] < 0.2e-6
    waves["i(vvdda)"][early] = -10e-9 * (1.0 + waves["time"][early] / 0.2e-6)
    with pytest.raises(ValueError, match="active"):
        evaluate.leakage(waves, leakage_expect(), VDD)


def test_leakage_with_a_missing_probe_a_garbled_wave_or_a_window_outside_the_run_fails():
    for probe in ("i(vmeter)", "v(vret_arr)"):
        waves = leakage_waves()
        del waves[probe]
        with pytest.raises(KeyError):
            evaluate.leakage(waves, leakage_expect(), VDD)
    waves = leakage_waves()
    waves["i(vvdda)"][5000] = np.nan
    with pytest.raises(ValueError):
        evaluate.leakage(waves, leakage_expect(), VDD)
    expect = leakage_expect()
    expect["windows"][1]["stop"] = 1.2e-6
    with pytest.raises(ValueError):
        evaluate.leakage(leakage_waves(), expect, VDD)
    expect = leakage_expect()
    del expect["active"]
    with pytest.raises(KeyError):
        evaluate.leakage(leakage_waves(), expect, VDD)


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


def test_leakage_windows_step_up_and_the_active_window_follows_the_wake():
    expect = readback.load_expectations(ROOT / "benches/leakage.expect.json")
    windows = expect["windows"]
    assert [window["code"] for window in windows] == list(range(16))
    for window, following in zip(windows, windows[1:]):
        assert window["stop"] - window["start"] == pytest.approx(200e-9)
        assert following["start"] - window["stop"] == pytest.approx(1e-6 - 200e-9)
    wake = expect["marks"]["active"]
    assert wake - windows[-1]["stop"] == pytest.approx(20e-9)
    assert expect["active"]["start"] - wake >= 1e-6
    assert expect["probes"][:3] == ["i(vvdda)", "i(vmeter)", "v(vret_arr)"]


def supply_event(name, at, code=0, window=1.3e-6):
    return {"name": name, "code": code, "level_from": at - 50e-9, "at": at, "stop": at + window}


def supply_waves(kicks, level=0.25, settled=None, tau=100e-9):
    """VRET at level with a kick at each (time, volts) that decays to settled with tau."""
    time = np.linspace(0.0, 4e-6, 40001)
    rail = np.full_like(time, level)
    for at, kick in kicks:
        after = time >= at
        final = level if settled is None else settled
        rail[after] = final + kick * np.exp(-(time[after] - at) / tau)
    return {"time": time, "v(vret)": rail}


def test_rail_supply_kick_recovery_and_level(capsys):
    waves = supply_waves([(0.5e-6, -0.020)], level=0.475, settled=0.477)
    evaluate.rail_supply(waves, {"events": [supply_event("drowsy_step_code9", 0.5e-6, code=9)]}, VDD)
    found = figures(capsys.readouterr().out)
    # the kick is taken from the level before the edge, the recovery from the settled level
    assert found["drowsy_step_code9_kick_mv"] == pytest.approx(-18.0, abs=0.1)
    assert found["kick_mv"] == pytest.approx(18.0, abs=0.1)
    # 20 mV exp(-t/100 ns) falls to 5 mV at 100 ns x ln(4)
    assert found["recover_ns"] == pytest.approx(100.0 * np.log(4.0), abs=0.5)
    assert found["level_error_mv"] == pytest.approx(2.0, abs=0.05)


def test_rail_supply_takes_the_worst_of_each_figure_in_either_order(capsys):
    waves = supply_waves([(0.5e-6, 0.010), (2.2e-6, -0.030)], tau=150e-9)
    early = supply_event("awake_step_code0", 0.5e-6)
    late = supply_event("awake_return_code0", 2.2e-6)
    for events in ([early, late], [late, early]):
        evaluate.rail_supply(waves, {"events": events}, VDD)
        found = figures(capsys.readouterr().out)
        assert found["awake_step_code0_kick_mv"] == pytest.approx(10.0, abs=0.1)
        assert found["awake_return_code0_kick_mv"] == pytest.approx(-30.0, abs=0.1)
        assert found["kick_mv"] == pytest.approx(30.0, abs=0.1)
        assert found["recover_ns"] == pytest.approx(150.0 * np.log(6.0), abs=0.5)


def test_rail_supply_level_error_keeps_the_larger_in_either_order(capsys):
    time = np.linspace(0.0, 4e-6, 40001)
    rail = np.where(time < 2e-6, 0.2520, 0.2465)
    waves = {"time": time, "v(vret)": rail}
    first, second = supply_event("drowsy_step_code0", 0.5e-6), supply_event("drowsy_return_code0", 2.2e-6)
    for events in ([first, second], [second, first]):
        evaluate.rail_supply(waves, {"events": events}, VDD)
        found = figures(capsys.readouterr().out)
        assert found["drowsy_step_code0_level_error_mv"] == pytest.approx(2.0, abs=0.01)
        assert found["drowsy_return_code0_level_error_mv"] == pytest.approx(-3.5, abs=0.01)
        assert found["level_error_mv"] == pytest.approx(3.5, abs=0.01)


def test_rail_supply_not_recovered_prints_no_recovery(capsys):
    waves = supply_waves([(0.5e-6, 0.030)], tau=2e-6)
    with pytest.raises(SystemExit, match="not settled"):
        evaluate.rail_supply(waves, {"events": [supply_event("drowsy_step_code0", 0.5e-6)]}, VDD)
    assert "recover_ns" not in figures(capsys.readouterr().out)


def test_rail_supply_slow_drift_inside_the_band_is_not_settled(capsys):
    time = np.linspace(0.0, 4e-6, 40001)
    # 4 mV/us from 1 us after the event, which stays inside the band around the final level
    rail = 0.25 + np.clip(time - 1.5e-6, 0.0, None) * 4e3
    waves = {"time": time, "v(vret)": rail}
    with pytest.raises(SystemExit, match="still moves"):
        evaluate.rail_supply(waves, {"events": [supply_event("awake_step_code0", 0.5e-6)]}, VDD)
    assert "recover_ns" not in figures(capsys.readouterr().out)


def test_rail_supply_keeps_load_steps_out_of_the_supply_kick(capsys):
    waves = supply_waves([(0.5e-6, 0.040), (2.2e-6, -0.012)])
    entry = supply_event("enter_code0", 0.5e-6) | {"load": True}
    edge = supply_event("drowsy_step_code0", 2.2e-6)
    for events in ([entry, edge], [edge, entry]):
        evaluate.rail_supply(waves, {"events": events}, VDD)
        found = figures(capsys.readouterr().out)
        assert found["kick_mv"] == pytest.approx(12.0, abs=0.1)
        assert found["load_kick_mv"] == pytest.approx(40.0, abs=0.1)


def test_rail_supply_without_the_rail_or_a_supply_edge_fails():
    waves = supply_waves([(0.5e-6, 0.010)])
    with pytest.raises(ValueError):
        evaluate.rail_supply(waves, {"events": []}, VDD)
    with pytest.raises(ValueError):
        evaluate.rail_supply(waves, {"events": [supply_event("wake_code0", 0.5e-6) | {"load": True}]}, VDD)
    del waves["v(vret)"]
    with pytest.raises(KeyError):
        evaluate.rail_supply(waves, {"events": [supply_event("awake_step_code0", 0.5e-6)]}, VDD)
