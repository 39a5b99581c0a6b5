#!/usr/bin/env python3
"""Figures of the macro benches from the waveforms that each run writes."""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import readback, waveform  # noqa: E402

WIDTH = 16
SETTLED_PCT = 5.0
# a drowsy bit acts only once clk has fallen, so a read's own row supply is taken while clk is high
CLOCK_HIGH = 5e-9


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

    # row supplies above vdd: rows entering drowsy, and a row being read at its word-line edges
    supplies = {}
    for name in expect.get("probes", []):
        match = re.fullmatch(r"v\(.*\.vv(\d+)\)", name)
        if match:
            supplies[int(match[1])] = name
    if not supplies:
        raise ValueError("the expectations list no row supply among the probes")
    for name in supplies.values():
        if not np.all(np.isfinite(waves[name])):
            raise ValueError(f"{name} holds a value that is not a number")
    time = waves["time"]
    read_peaks = []
    for read in expect["reads"]:
        if read["row"] in supplies:
            _, supply = waveform.window(time, waves[supplies[read["row"]]], read["edge"],
                                        read["edge"] + CLOCK_HIGH)
            read_peaks.append(supply.max())
    if not read_peaks:
        raise ValueError("no read is of a row whose supply is probed")
    print(f"vvdd_peak_mv = {max(np.max(waves[name]) for name in supplies.values()) * 1e3:.2f}")
    print(f"read_vvdd_peak_mv = {max(read_peaks) * 1e3:.2f}")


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
    falls = [waveform.crossings(time, pin, vdd / 2, "fall") for pin in pins]
    early = 0
    for edge in waveform.crossings(time, waves["v(wake_ready)"], vdd / 2, "rise"):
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
    stated = float(expect["blocking"])
    rises = waveform.crossings(time, waves["v(wake_ready)"], vdd / 2, "rise")
    times, lowest_ready, lost, blocking, pulses = {}, 100.0, [], [], 0
    for case in cases:
        fall = waveform.crossing(time, pin, vdd / 2, "fall", after=expect["marks"][f"wake_{case}"])
        held = readback.sample(time, waves[f"v(xdut.xcore.vv{expect['row']})"], fall - 1e-9)[0]
        print(f"vvdd_before_{case}_mv = {held * 1e3:.1f}")
        if readback.sample(time, waves["v(wake_ready)"], fall)[0] > vdd / 2:
            blocking.append(waveform.crossing(time, waves["v(wake_ready)"], vdd / 2, "fall", after=fall) - fall)

        # wake_ready speaks for a falling bit only from the stated blocking time after it, so a rise
        # inside that time, from the other rows' readiness, is counted apart and not taken as ready
        valid = fall + stated
        pulses += int(np.count_nonzero((rises > fall) & (rises < valid)))
        if readback.sample(time, waves["v(wake_ready)"], valid)[0] > vdd / 2:
            ready = valid
        else:
            ready = waveform.crossing(time, waves["v(wake_ready)"], vdd / 2, "rise", after=valid)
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
    print(f"pulses_in_blocking = {pulses}")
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


def settling(time, current, start, stop):
    """Change of a current from the first half of a window to the second, in % of its mean."""
    middle = (start + stop) / 2
    first = waveform.mean(time, current, start, middle)
    second = waveform.mean(time, current, middle, stop)
    if first + second <= 0:
        raise ValueError(f"no current drawn between {start:g} and {stop:g} s")
    return 200.0 * abs(second - first) / (first + second)


def leakage(waves, expect, vdd):
    """Drowsy array current, from VDD through the array supply and from the rail, against the
    whole array at VDD, each code once its window has settled. The awake rows' VRET switches
    leak from their row supplies into the rail, and that current counts in the active array
    current, as the architecture counts the row supplies through both switches.

    After each step up the rail sits a few millivolts high and drifts down while the array's
    leakage discharges it, so part of that leakage comes from the array's own capacitance and
    not through the meter. The drift across each window is printed to show that part."""
    time = waves["time"]
    from_vdd = -waves["i(vvdda)"]
    from_rail = waves["i(vmeter)"]
    rail = waves["v(vret_arr)"]
    total = from_vdd + from_rail
    start, stop = expect["active"]["start"], expect["active"]["stop"]
    active = waveform.mean(time, from_vdd, start, stop)
    if active <= 0:
        raise ValueError("the active array draws no current")

    settle = {"active": settling(time, from_vdd, start, stop)}
    for entry in expect["windows"]:
        settle[f"code{entry['code']}"] = settling(time, total, entry["start"], entry["stop"])
    for name, value in settle.items():
        print(f"settle_{name}_pct = {value:.3f}")
    unsettled = [name for name, value in settle.items() if value >= SETTLED_PCT]
    if unsettled:
        raise ValueError(f"not settled to {SETTLED_PCT:g}% across the window: {', '.join(unsettled)}")

    worst = 0.0
    for entry in expect["windows"]:
        code = entry["code"]
        drowsy_vdd = waveform.mean(time, from_vdd, entry["start"], entry["stop"])
        drowsy_rail = waveform.mean(time, from_rail, entry["start"], entry["stop"])
        ratio = 100.0 * (drowsy_vdd + drowsy_rail) / active
        print(f"vdd_code{code}_ua = {drowsy_vdd * 1e6:.5f}")
        print(f"rail_code{code}_ua = {drowsy_rail * 1e6:.5f}")
        print(f"ratio_code{code}_pct = {ratio:.3f}")
        before, after = readback.sample(time, rail, [entry["start"], entry["stop"]])
        print(f"vret_drift_code{code}_mv = {(after - before) * 1e3:.3f}")
        worst = max(worst, ratio)
    print(f"switch_leak_ua = {-waveform.mean(time, from_rail, start, stop) * 1e6:.5f}")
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


def rail_supply(waves, expect, vdd):
    """Per event the peak kick from the level before it, the time back within 5 mV of the level
    that VRET settles to by the end of the window, and that level against its code's. The kicks
    of supply edges and of load steps are printed apart, since rows entering share their charge
    with the decoupling and rail_entry judges that."""
    time, rail = waves["time"], waves["v(vret)"]
    if not any(not event.get("load") for event in expect["events"]):
        raise ValueError("the expectations list no supply edge")
    kicks = {False: 0.0, True: 0.0}
    recover = error = 0.0
    unsettled = []
    for event in expect["events"]:
        name, stop = event["name"], event["stop"]
        before = waveform.mean(time, rail, event["level_from"], event["at"])
        _, v = waveform.window(time, rail, event["at"], stop)
        settled = waveform.mean(time, rail, stop - 100e-9, stop)
        drift = settled - waveform.mean(time, rail, stop - 400e-9, stop - 300e-9)
        this_kick = v.max() - before if v.max() - before > before - v.min() else v.min() - before
        this_error = settled - (0.250 + 0.025 * event["code"])
        print(f"{name}_kick_mv = {this_kick * 1e3:.3f}")
        print(f"{name}_level_error_mv = {this_error * 1e3:.3f}")
        load = bool(event.get("load"))
        kicks[load] = max(kicks[load], abs(this_kick))
        error = max(error, abs(this_error))
        try:
            if abs(drift) > 1e-3:
                raise ValueError(f"VRET still moves, by {drift * 1e3:.2f} mV over the last 300 ns")
            this_recover = waveform.settle_time(time, rail, event["at"], stop, settled, 0.005)
        except ValueError as problem:
            unsettled.append(f"{name} ({problem})")
            continue
        print(f"{name}_recover_ns = {this_recover * 1e9:.3f}")
        recover = max(recover, this_recover)
    print(f"kick_mv = {kicks[False] * 1e3:.3f}")
    print(f"load_kick_mv = {kicks[True] * 1e3:.3f}")
    print(f"level_error_mv = {error * 1e3:.3f}")
    if unsettled:
        # no recovery figure at all, because the window's length would read as a pass
        raise SystemExit("rail_supply: VRET not settled within its window after " + "; ".join(unsettled))
    print(f"recover_ns = {recover * 1e9:.3f}")


if __name__ == "__main__":
    bench = sys.argv[1]
    handlers = {f.__name__: f for f in (function, access, wake, wake_free_clock, leakage, drowsy_current,
                                          rail_entry, rail_supply)}
    handlers[bench](*load(bench))
