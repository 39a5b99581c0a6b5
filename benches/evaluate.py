#!/usr/bin/env python3
"""Figures of the macro benches from the waveforms that each run writes."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import readback, waveform  # noqa: E402

WIDTH = 16


def load(bench):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    readback.check_operating_point((folder / "run.log").read_text())
    waves = readback.load_wrdata(folder / "readback.txt")
    expect = readback.load_expectations(pathlib.Path(__file__).parent / f"{bench}.expect.json")
    for index, name in enumerate(expect.get("probes", [])):
        waves[name] = waves.pop(f"probe{index}")
    return waves, expect, float(os.environ["SIGNOFF_VDD"])


def read_errors(waves, expect, vdd):
    return readback.read_errors(waves, expect["reads"], vdd)


def function(waves, expect, vdd):
    """The main function's reads, and those after the mode changes."""
    main = [read for read in expect["reads"] if read.get("group") is None]
    modes = [read for read in expect["reads"] if read.get("group") == "modes"]
    if not main or not modes:
        raise ValueError("the expectations list no function reads or no modes reads")
    print(f"errors = {readback.read_errors(waves, main, vdd)}")
    print(f"modes_errors = {readback.read_errors(waves, modes, vdd)}")


def access(waves, expect, vdd):
    """Clock 50% to each output bit's 50% crossing, over reads that change the bit."""
    time, clock = waves["time"], waves["v(clk)"]
    worst = 0.0
    previous = None
    for read in expect["reads"]:
        edge = waveform.crossing(time, clock, vdd / 2, "rise", after=read["edge"] - 1e-9)
        if previous is not None:
            for bit in range(WIDTH):
                before, after = (previous >> bit) & 1, (read["word"] >> bit) & 1
                if before != after:
                    done = waveform.crossing(time, waves[f"dout{bit}"], vdd / 2,
                                             "rise" if after else "fall", after=edge)
                    if done > read["t"]:
                        raise ValueError(f"bit {bit} of the read at {edge:g} s is not valid at its sample")
                    worst = max(worst, done - edge)
        previous = read["word"]
    print(f"access_ns = {worst * 1e9:.4f}")
    print(f"access_errors = {read_errors(waves, expect, vdd)}")


def output_valid(time, waves, word, edge, vdd):
    """Time at which dout shows word after a read edge: the last 50% crossing of the bits that
    differ from what dout held at the edge."""
    held, _ = readback.word([readback.sample(time, waves[f"dout{bit}"], edge)[0] for bit in range(WIDTH)], vdd)
    moving = held ^ word
    if not moving:
        raise ValueError(f"dout already holds {word:#06x} at the read edge {edge:g} s, so its delay is unseen")
    return max(waveform.crossing(time, waves[f"dout{bit}"], vdd / 2, "rise" if (word >> bit) & 1 else "fall",
                                 after=edge)
               for bit in range(WIDTH) if (moving >> bit) & 1)


def edges(time, values, level, edge):
    time, values = waveform.window(time, values, time[0], time[-1])
    above = values > level
    hits = np.flatnonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])
    return np.array([time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
                     for i in hits])


def early_edges(waves, expect, vdd):
    """Rising edges of wake_ready at which a row whose drowsy pin fell more than the blocking
    time before has vvdd below 90% of vdd, or at which the precharged flag is low."""
    time = waves["time"]
    blocking = float(expect["blocking"])
    if not 0 < blocking < 5e-9:
        raise ValueError(f"a blocking time of {blocking:g} s is not credible")
    pins = [waves[f"v(dr{row})"] for row in range(16)]
    supplies = [waves[f"v(xdut.xcore.vv{row})"] for row in range(16)]
    flag_low = waves["v(xdut.xcore.xcontrol.prcb)"]
    falls = [edges(time, pin, vdd / 2, "fall") for pin in pins]
    early = 0
    for edge in edges(time, waves["v(wake_ready)"], vdd / 2, "rise"):
        awake = [row for row in range(16) if readback.sample(time, pins[row], edge)[0] < vdd / 2
                 and not np.any((falls[row] > edge - blocking) & (falls[row] <= edge))]
        causes = []
        for row in awake:
            level = readback.sample(time, supplies[row], edge)[0]
            if level < 0.9 * vdd:
                causes.append(f"vv{row} at {100.0 * level / vdd:.1f}%")
        if awake and readback.sample(time, flag_low, edge)[0] > vdd / 2:
            causes.append("the precharged flag low")
        if causes:
            early += 1
            print(f"early wake_ready edge at {edge * 1e9:.4f} ns: {', '.join(causes)}")
    return early


def wake(waves, expect, vdd):
    """Drowsy bit falling to dout valid of the first read that returns the word, and the lowest
    awake row supply at wake_ready, worst over the wakes; a word lost in any wake fails the bench."""
    time = waves["time"]
    word = expect["word"]
    pin = waves[f"v(dr{expect['row']})"]
    cases = [name[len("wake_"):] for name in expect["marks"] if name.startswith("wake_")]
    if not cases:
        raise ValueError("the expectations mark no wake")
    times, lowest_ready, lost, blocking = {}, 100.0, [], []
    for case in cases:
        fall = waveform.crossing(time, pin, vdd / 2, "fall", after=expect["marks"][f"wake_{case}"])
        held = readback.sample(time, waves[f"v(xdut.xcore.vv{expect['row']})"], fall - 1e-9)[0]
        print(f"vvdd_before_{case}_mv = {held * 1e3:.1f}")
        if readback.sample(time, waves["v(wake_ready)"], fall)[0] > vdd / 2:
            blocking.append(waveform.crossing(time, waves["v(wake_ready)"], vdd / 2, "fall", after=fall) - fall)
        ready = waveform.crossing(time, waves["v(wake_ready)"], vdd / 2, "rise", after=fall)
        for row in range(16):
            if readback.sample(time, waves[f"v(dr{row})"], ready)[0] < vdd / 2:
                level = readback.sample(time, waves[f"v(xdut.xcore.vv{row})"], ready)[0]
                lowest_ready = min(lowest_ready, 100.0 * level / vdd)
        first = waveform.crossing(time, waves["v(clk)"], vdd / 2, "rise", after=ready)
        second = waveform.crossing(time, waves["v(clk)"], vdd / 2, "rise", after=first + 20e-9)
        good = []
        for edge in (first, second):
            levels = [readback.sample(time, waves[f"dout{bit}"], edge + 9.5e-9)[0] for bit in range(WIDTH)]
            value, undecided = readback.word(levels, vdd)
            good.append(readback.bit_errors(value, word, undecided) == 0)
        if not good[1]:
            lost.append(case)
            continue
        edge = first if good[0] else second
        times[case] = output_valid(time, waves, word, edge, vdd) - fall
    if lost:
        raise SystemExit(f"wake: the word of row {expect['row']} was lost in the {', '.join(lost)} wake")
    if not blocking:
        raise ValueError("no wake starts with wake_ready high, so the blocking time is unseen")
    early = early_edges(waves, expect, vdd)
    peak = max(float(np.max(waves[f"v(xdut.xcore.vv{row})"])) for row in range(16))
    for case in cases:
        print(f"wake_{case}_ns = {times[case] * 1e9:.4f}")
    print(f"blocking_ns = {max(blocking) * 1e9:.4f}")
    print(f"early_ready_edges = {early}")
    print(f"vvdd_peak_mv = {peak * 1e3:.1f}")
    print(f"vvdd_above_vdd_mv = {(peak - vdd) * 1e3:.1f}")
    print(f"vvdd_at_ready_pct = {lowest_ready:.3f}")
    print(f"wake_ns = {max(times.values()) * 1e9:.4f}")


def wake_free_clock(waves, expect, vdd):
    """With a free-running clock: edges from the drowsy bit's fall to the first read that returns
    the word, and the time from the fall to that read's valid dout."""
    time = waves["time"]
    fall = waveform.crossing(time, waves[f"v(dr{expect['row']})"], vdd / 2, "fall", after=expect["marks"]["wake_free"])
    reads = [read for read in expect["reads"] if read["edge"] > fall]
    if not reads:
        raise ValueError("no read follows the drowsy bit's fall")
    for count, read in enumerate(reads, 1):
        levels = [readback.sample(time, waves[f"dout{bit}"], read["t"])[0] for bit in range(WIDTH)]
        value, undecided = readback.word(levels, vdd)
        if readback.bit_errors(value, expect["word"], undecided) == 0:
            valid = output_valid(time, waves, expect["word"], read["edge"], vdd)
            print(f"wake_free_cycles = {count}")
            print(f"wake_free_ns = {(valid - fall) * 1e9:.4f}")
            return
    raise SystemExit(f"wake_free_clock: no read of row {expect['row']} returned its word")


def leakage(waves, expect, vdd):
    time = waves["time"]
    array = -waves["i(vvdda)"]
    rail = waves["i(vmeter)"]
    active = waveform.mean(time, array, expect["active"]["start"], expect["active"]["stop"])
    if active <= 0:
        raise ValueError("the active array draws no current")
    worst = 0.0
    for entry in expect["windows"]:
        from_vdd = waveform.mean(time, array, entry["start"], entry["stop"])
        from_rail = waveform.mean(time, rail, entry["start"], entry["stop"])
        ratio = 100.0 * (from_vdd + from_rail) / active
        print(f"ratio_code{entry['code']}_pct = {ratio:.3f}")
        worst = max(worst, ratio)
    print(f"active_ua = {active * 1e6:.4f}")
    print(f"ratio_pct = {worst:.3f}")


def drowsy_current(waves, expect, vdd):
    time = waves["time"]
    total = -(waves["i(vvdd)"] + waves["i(vvdda)"])
    worst = 0.0
    for entry in expect["windows"]:
        current = waveform.mean(time, total, entry["start"], entry["stop"])
        print(f"idd_code{entry['code']}_ua = {current * 1e6:.4f}")
        worst = max(worst, current)
    print(f"idd_ua = {worst * 1e6:.4f}")


def rail_entry(waves, expect, vdd):
    time, rail = waves["time"], waves["v(vret)"]
    settle = dip = peak = 0.0
    entry_peaks = []
    for event in expect["events"]:
        level = waveform.mean(time, rail, event["level_from"], event["entry"])
        t, v = waveform.window(time, rail, event["entry"], event["stop"])
        final = waveform.mean(time, rail, event["stop"] - 30e-9, event["stop"])
        try:
            this_settle = waveform.settle_time(time, rail, event["entry"], event["stop"], level, 0.005)
        except ValueError:
            # not back within 5 mV by the end of the window: the window is a lower bound
            this_settle = event["stop"] - event["entry"]
            print(f"{event['name']}_settled = 0")
        this_peak = (v.max() - level) * 1e3
        this_dip = max(0.0, (level - v.min()) * 1e3)
        print(f"{event['name']}_settle_ns = {this_settle * 1e9:.3f}")
        print(f"{event['name']}_peak_mv = {this_peak:.3f}")
        print(f"{event['name']}_dip_mv = {this_dip:.3f}")
        print(f"{event['name']}_shift_mv = {(final - level) * 1e3:.3f}")
        settle, dip, peak = max(settle, this_settle), max(dip, this_dip), max(peak, this_peak)
        if "row" in event:
            # the entering row floats between header and switch, so its supply can overshoot vdd
            _, row_supply = waveform.window(time, waves[f"v(vv{event['row']})"], event["entry"], event["stop"])
            entry_peaks.append(row_supply.max() * 1e3)
            print(f"{event['name']}_vvdd_peak_mv = {entry_peaks[-1]:.3f}")
    if entry_peaks:
        print(f"entry_vvdd_peak_mv = {max(entry_peaks):.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"dip_mv = {dip:.3f}")
    print(f"peak_mv = {peak:.3f}")


if __name__ == "__main__":
    bench = sys.argv[1]
    handlers = {f.__name__: f for f in (function, access, wake, wake_free_clock, leakage, drowsy_current,
                                          rail_entry)}
    handlers[bench](*load(bench))
