#!/usr/bin/env python3
"""Trim at one corner: the model's retention per code, the search in Icarus, then the
checkerboard and its inverse held on the transistor macro at the picked and the lowest code."""
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from model import blocks, readback, search  # noqa: E402
from stimulus import COLUMNS, DRIVER, ROWS, Schedule, dut, power_up, supplies, wrap  # noqa: E402

GUARD_CODES = 0  # the aging model is not built yet
SETTLE = 300e-9
DWELL = 1e-6
FAIL_ERRORS = 256


def checkerboard(row, inverse):
    return (0xAAAA if row % 2 else 0x5555) ^ (0xFFFF if inverse else 0)


def retention_deck(code, inverse):
    s = Schedule(code=code)
    s.idle(20e-9)
    for row in range(ROWS):
        s.write(row, checkerboard(row, inverse))
    s.set_drowsy((1 << ROWS) - 1)
    s.idle(SETTLE + DWELL)
    dwell_end = s.time
    s.set_drowsy(0)
    s.idle(30e-9)
    for row in range(ROWS):
        s.read(row, expect=checkerboard(row, inverse))
    s.idle(10e-9)
    cells = [f"v(xdut.xcore.xcol{c}.xc{r}.{node})" for r in range(ROWS) for c in range(COLUMNS) for node in ("q", "qb")]
    rows = [f"v(xdut.xcore.vv{r})" for r in range(ROWS)]
    outputs = [f"v(q{i})" for i in range(COLUMNS)]
    probes = outputs + rows + cells
    lets = [f"let w{index} = {probe}" for index, probe in enumerate(probes)]
    deck = "\n".join([
        "retention at one code",
        blocks.header(),
        f".include {ROOT}/cells/niadrowsy_core.sp",
        f".include {ROOT}/cells/niadrowsy.sp",
        DRIVER, supplies(core=False), dut(core=False), s.sources(), power_up(),
        ".option interp",
        f".tran 1n {s.time:.4e} 0 1n",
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
    return deck, s, dwell_end


def held_errors(folder, code, inverse, vdd):
    """Wrong or drifting bits of one pattern held at one code."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, schedule, dwell_end = retention_deck(code, inverse)
    blocks.run(deck, "retention", folder)
    waves = readback.load_wrdata(folder / "retention.txt")
    time = waves["time"]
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
    return wrong


def held(folder, code, vdd):
    """Checkerboard and inverse at one code, in two simulations side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(held_errors, folder / f"code{code}_{name}", code, inverse, vdd)
                for name, inverse in (("checkerboard", False), ("inverse", True))]
        return [run.result() for run in runs]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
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
    picked = held(folder, shipped, vdd)
    at_lowest = picked if lowest == shipped else held(folder, lowest, vdd)
    print(f"errors_checkerboard = {picked[0]}")
    print(f"errors_inverse = {picked[1]}")
    print(f"errors_at_lowest = {sum(at_lowest)}")


if __name__ == "__main__":
    main()
