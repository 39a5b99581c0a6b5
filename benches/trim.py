#!/usr/bin/env python3
"""Trim at one corner: the model's retention per code, the search in Icarus, then the
checkerboard and its inverse held on the transistor macro at the picked and the lowest code."""
import concurrent.futures
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from model import blocks, readback, search, waveform  # noqa: E402
from stimulus import COLUMNS, DRIVER, ROWS, Schedule, column_node, dut, initial_state, supplies, wrap  # noqa: E402

GUARD_CODES = 0  # the search here adds no guard band yet, so the picked code is the lowest retaining one
DWELL = 1e-6
FAIL_ERRORS = 256
TOLERANCE = 0.005
TESTER_PERIOD = 5e-9


def settle_allowance(source=ROOT / "rtl/trim_search.sv"):
    """The search's wait before it counts the dwell, in seconds: SETTLE_CYCLES of its tester clock."""
    cycles = re.search(r"parameter int SETTLE_CYCLES = (\d+)", pathlib.Path(source).read_text())
    if not cycles:
        raise ValueError(f"{source}: no SETTLE_CYCLES")
    return int(cycles[1]) * TESTER_PERIOD


def checkerboard(row, inverse):
    return (0xAAAA if row % 2 else 0x5555) ^ (0xFFFF if inverse else 0)


def retention_deck(code, inverse, settle):
    """The pattern stored by the initial state, every row drowsy from 10 ns for the search's
    settle time and the dwell, then a wake and 16 reads."""
    words = {row: checkerboard(row, inverse) for row in range(ROWS)}
    s = Schedule(code=code)
    s.idle(10e-9)
    entry = s.time
    s.set_drowsy((1 << ROWS) - 1)
    s.idle(settle + DWELL)
    dwell_end = s.time
    s.set_drowsy(0)
    s.idle(30e-9)
    for row in range(ROWS):
        s.read(row, expect=words[row])
    s.idle(10e-9)
    cells = [f"v({column_node('xdut.xcore', c, f'xc{r}.{node}')})" for r in range(ROWS) for c in range(COLUMNS)
             for node in ("q", "qb")]
    rows = [f"v(xdut.xcore.vv{r})" for r in range(ROWS)]
    outputs = [f"v(q{i})" for i in range(COLUMNS)]
    probes = outputs + rows + cells
    lets = [f"let w{index} = {probe}" for index, probe in enumerate(probes)]
    deck = "\n".join([
        "retention at one code",
        blocks.header(),
        f".include {ROOT}/cells/niadrowsy_core.sp",
        f".include {ROOT}/cells/niadrowsy.sp",
        DRIVER, supplies(core=False), dut(core=False), s.sources(),
        initial_state(words=words, code=code, pins=s.first_levels()),
        f".tran 20p {s.time:.4e} 0 10n",
        ".control",
        wrap("save " + " ".join(probes)),
        "run",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        wrap("wrdata retention.txt " + " ".join(f"w{index}" for index in range(len(probes)))),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, s, entry, dwell_end


def settle_time(time, supplies, entry, dwell_end, window=50e-9):
    """Time from the drowsy entry until the last row supply stays within 5 mV of its level,
    the level being its mean over the last `window` of the dwell."""
    worst = 0.0
    for values in supplies:
        final = waveform.mean(time, values, dwell_end - window, dwell_end)
        try:
            worst = max(worst, waveform.settle_time(time, values, entry, dwell_end, final, TOLERANCE))
        except ValueError:
            return dwell_end - entry
    return worst


def held_errors(folder, code, inverse, vdd, settle):
    """Wrong or drifting bits of one pattern held at one code, the time its rows took to settle,
    and the dwell that followed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, schedule, entry, dwell_end = retention_deck(code, inverse, settle)
    blocks.run(deck, "retention", folder)
    waves = readback.load_wrdata(folder / "retention.txt")
    time = waves["time"]
    settled = settle_time(time, [waves[f"w{COLUMNS + row}"] for row in range(ROWS)], entry, dwell_end)
    wrong = 0
    for read in schedule.reads:
        row = read["row"]
        levels = [readback.sample(time, waves[f"w{bit}"], read["t"])[0] for bit in range(COLUMNS)]
        value, undecided = readback.word(levels, vdd)
        bad = (value ^ read["word"]) | undecided
        vv = readback.sample(time, waves[f"w{COLUMNS + row}"], dwell_end)[0]
        for column in range(COLUMNS):
            index = 2 * COLUMNS + 2 * (row * COLUMNS + column)
            q = readback.sample(time, waves[f"w{index}"], dwell_end)[0]
            qb = readback.sample(time, waves[f"w{index + 1}"], dwell_end)[0]
            if readback.drift_errors([q], [qb], [vv]):
                bad |= 1 << column
        wrong += bin(bad).count("1")
    return wrong, settled, dwell_end - entry - settled


def check_dwell(code, results):
    """Prints each hold's settle time and dwell; a dwell under 1 us fails the bench."""
    for name, (_, settled, dwell) in results.items():
        print(f"settle_code{code}_{name}_ns = {settled * 1e9:.1f}")
        print(f"dwell_code{code}_{name}_ns = {dwell * 1e9:.1f}")
    short = [name for name, (_, _, dwell) in results.items() if dwell < DWELL - 1e-9]
    if short:
        raise SystemExit(f"code {code}: vvdd settled too late for a 1 us dwell in the {' and '.join(short)} hold")


def held(folder, code, vdd, settle):
    """Checkerboard and inverse at one code, in two simulations side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(held_errors, folder / f"code{code}_{name}", code, inverse, vdd, settle)
                for name, inverse in (("checkerboard", False), ("inverse", True))}
        results = {name: run.result() for name, run in runs.items()}
    check_dwell(code, results)
    return [results["checkerboard"], results["inverse"]]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/trim")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # model: rail and switch per code, then the butterfly at each vvdd
    levels = blocks.row_levels(folder, vdd)
    vvdd = {code: levels[code][1] for code in levels}
    for code in sorted(levels):
        print(f"vret_code{code}_mv = {levels[code][0] * 1e3:.2f}")
        print(f"vvdd_code{code}_mv = {levels[code][1] * 1e3:.2f}")
    curves = blocks.butterflies(folder, vvdd.values())
    lobes = blocks.snm_by_code(curves, vvdd)
    lowest_one = blocks.lowest_retaining(lobes, 1)
    lowest_zero = blocks.lowest_retaining(lobes, 0)
    print(f"model_lowest_one = {lowest_one}")
    print(f"model_lowest_zero = {lowest_zero}")

    # search in Icarus against the behavioural macro carrying that retention
    work = folder / "search"
    work.mkdir(exist_ok=True)
    binary = search.compile_bench(work)
    _, _, lowest, shipped, fail = search.run(binary, work, "corner", search.table(lowest_one, lowest_zero),
                                             GUARD_CODES)
    print(f"lowest_code = {lowest}")
    print(f"guard_codes = {GUARD_CODES}")
    print(f"code = {shipped}")
    print(f"search_fail = {fail}")
    if fail:
        for name in ("errors_checkerboard", "errors_inverse", "errors_at_lowest"):
            print(f"{name} = {FAIL_ERRORS}")
        return

    # both patterns held on the transistor macro
    settle = settle_allowance()
    picked = held(folder, shipped, vdd, settle)
    at_lowest = picked if lowest == shipped else held(folder, lowest, vdd, settle)
    holds = picked + ([] if lowest == shipped else at_lowest)
    print(f"settle_ns = {max(result[1] for result in holds) * 1e9:.1f}")
    print(f"dwell_ns = {min(result[2] for result in holds) * 1e9:.1f}")
    print(f"errors_checkerboard = {picked[0][0]}")
    print(f"errors_inverse = {picked[1][0]}")
    print(f"errors_at_lowest = {at_lowest[0][0] + at_lowest[1][0]}")


if __name__ == "__main__":
    main()
