#!/usr/bin/env python3
"""Set-up and hold of addr, din and we at the input registers, from the input register testbench."""
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import readback, waveform  # noqa: E402

SAMPLE_AFTER_EDGE = 4e-9


def captured(waves, cycles, pins, vdd):
    """For each pin, each cycle as (offset of the pin's move from the clock edge at 50% in ns, True
    when the register took the level that the pin held before its move)."""
    time = waves["time"]
    result = {}
    for pin in pins:
        outcomes = []
        for cycle in cycles:
            edge = waveform.crossing(time, waves["clock"], vdd / 2, "rise", after=cycle["edge"] - 1e-9)
            if abs(edge - cycle["edge"]) > 1e-9:
                raise ValueError(f"no clock edge near {cycle['edge'] * 1e9:.1f} ns")
            move = waveform.crossing(time, waves[f"in_{pin}"], vdd / 2, "fall" if cycle["before"] else "rise",
                                     after=edge + cycle["offset_ns"] * 1e-9 - 0.3e-9)
            value = readback.sample(time, waves[f"out_{pin}"], edge + SAMPLE_AFTER_EDGE)[0]
            if min(value, vdd - value) > 0.2 * vdd:
                raise ValueError(f"{pin}: the register output sits at {value:.3f} V after the edge at "
                                 f"{edge * 1e9:.1f} ns")
            outcomes.append(((move - edge) * 1e9, int(value > vdd / 2) == cycle["before"]))
        result[pin] = outcomes
    return result


def setup_hold(outcomes):
    """Set-up: the shortest lead of a move before the edge from which every earlier move was
    taken; hold: the shortest lag after the edge from which every later move was left out."""
    ordered = sorted(outcomes)
    if ordered[0][1] or not ordered[-1][1]:
        raise ValueError("the offsets do not span a taken and a missed move")
    last_taken = 0
    while not ordered[last_taken + 1][1]:
        last_taken += 1
    first_missed = len(ordered) - 1
    while ordered[first_missed - 1][1]:
        first_missed -= 1
    return -ordered[last_taken][0], ordered[first_missed][0]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = readback.load_wrdata(folder / "readback.txt")
    expect = json.loads((pathlib.Path(__file__).parent / "input_register.expect.json").read_text())
    worst_setup = worst_hold = None
    for pin, outcomes in captured(waves, expect["cycles"], expect["pins"], vdd).items():
        setup, hold = setup_hold(outcomes)
        print(f"setup_{pin}_ns = {setup:.3f}")
        print(f"hold_{pin}_ns = {hold:.3f}")
        worst_setup = setup if worst_setup is None else max(worst_setup, setup)
        worst_hold = hold if worst_hold is None else max(worst_hold, hold)
    print(f"setup_ns = {worst_setup:.3f}")
    print(f"hold_ns = {worst_hold:.3f}")


if __name__ == "__main__":
    main()
