#!/usr/bin/env python3
"""Set-up and hold of the drowsy bits at the row latch, from the row latch timing testbench."""
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import readback, waveform  # noqa: E402

BLOCKED_PCT = 10.0
FULL_WIDTH = 0.95


def classify(waves, cycles, vdd):
    """Each cycle as (offset_ns, word-line peak in % of vdd, pulse width in ns, outcome)."""
    time, clock = waves["time"], waves["clock"]
    results = []
    for cycle in cycles:
        row = cycle["row"]
        edge = waveform.crossing(time, clock, vdd / 2, "rise", after=cycle["edge"] - 1e-9)
        fall = waveform.crossing(time, clock, vdd / 2, "fall", after=edge)
        bit = waveform.crossing(time, waves[f"drowsy{row}"], vdd / 2, "rise", after=cycle["edge"] - 2e-9)
        sleep = waveform.crossing(time, waves[f"sleep{row}"], vdd / 2, "rise", after=bit - 1e-9)
        t, line = waveform.window(time, waves[f"line{row}"], edge, fall)
        peak = 100.0 * line.max() / vdd
        width = 0.0
        if peak > 50.0:
            rise = waveform.crossing(time, waves[f"line{row}"], vdd / 2, "rise", after=edge)
            end = waveform.crossing(time, waves[f"line{row}"], vdd / 2, "fall", after=rise)
            width = (end - rise) * 1e9
        results.append({"offset_ns": (bit - edge) * 1e9, "peak_pct": peak, "width_ns": width,
                        "sleep_before_fall": sleep < fall})
    reference = max(result["width_ns"] for result in results)
    if reference <= 0:
        raise ValueError("no cycle raised its word line")
    for result in results:
        if result["peak_pct"] < BLOCKED_PCT:
            result["outcome"] = "blocked"
        elif result["width_ns"] >= FULL_WIDTH * reference and not result["sleep_before_fall"]:
            result["outcome"] = "full"
        else:
            result["outcome"] = "violation"
    return results


def setup_hold(results):
    """Set-up: the latest edge before which every earlier bit blocked its access; hold: the
    earliest edge after which every later bit left its access whole."""
    ordered = sorted(results, key=lambda result: result["offset_ns"])
    if ordered[0]["outcome"] != "blocked" or ordered[-1]["outcome"] != "full":
        raise ValueError("the offsets do not span a blocked and a whole access")
    last_blocked = 0
    while ordered[last_blocked + 1]["outcome"] == "blocked":
        last_blocked += 1
    first_full = len(ordered) - 1
    while ordered[first_full - 1]["outcome"] == "full":
        first_full -= 1
    return -ordered[last_blocked]["offset_ns"], ordered[first_full]["offset_ns"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = readback.load_wrdata(folder / "readback.txt")
    cycles = json.loads((pathlib.Path(__file__).parent / "row_latch.expect.json").read_text())["cycles"]
    results = classify(waves, cycles, vdd)
    for index, result in enumerate(results):
        print(f"cycle{index}: offset {result['offset_ns']:.3f} ns, word line {result['peak_pct']:.1f}%, "
              f"{result['width_ns']:.3f} ns, {result['outcome']}")
    setup, hold = setup_hold(results)
    print(f"setup_ns = {setup:.3f}")
    print(f"hold_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
