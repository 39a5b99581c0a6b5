#!/usr/bin/env python3
"""Trim at one corner: the model's retention per code, the search in Icarus with the guard band,
then the checkerboard and its inverse held on the transistor macro at the picked and the lowest code."""
import concurrent.futures
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from model import blocks, guard, qcrit, readback, search, waveform  # noqa: E402
from stimulus import COLUMNS, DRIVER, ROWS, Schedule, column_node, dut, initial_state, supplies, wrap  # noqa: E402

DWELL = 1e-6
WOKEN = 30e-9
FAIL_ERRORS = 256
TOLERANCE = 0.005
TESTER_PERIOD = 5e-9
QCRIT_CORNERS = ("tt",)


def settle_allowance(source=ROOT / "rtl/trim_search.sv"):
    """The search's wait before it counts the dwell, in seconds: SETTLE_CYCLES of its tester clock."""
    cycles = re.search(r"parameter int SETTLE_CYCLES = (\d+)", pathlib.Path(source).read_text())
    if not cycles:
        raise ValueError(f"{source}: no SETTLE_CYCLES")
    return int(cycles[1]) * TESTER_PERIOD


def checkerboard(row, inverse):
    return (0xAAAA if row % 2 else 0x5555) ^ (0xFFFF if inverse else 0)


def retention_deck(codes, inverse, settle, vdd=None, temp=None):
    """The pattern stored by the initial state, held at each code in turn: every row drowsy for
    the search's settle time and the dwell, then woken. The code changes while the rows are
    awake, so that each hold enters drowsy from VDD. Every cell is judged at its own nodes, so
    no read cycles are spent here (the function testbench reads words back after a drowsy
    spell). The supply and temperature are the corner's unless given. Returns the deck, the
    words, and each hold's entry, dwell end and wake judgement."""
    words = {row: checkerboard(row, inverse) for row in range(ROWS)}
    s = Schedule(code=codes[0])
    s.idle(10e-9)
    holds = []
    for index, code in enumerate(codes):
        if index:
            s.set_code(code)
            s.idle(10e-9)
        entry = s.time
        s.set_drowsy((1 << ROWS) - 1)
        s.idle(settle + DWELL)
        dwell_end = s.time
        s.set_drowsy(0)
        s.idle(WOKEN)
        holds.append((entry, dwell_end, s.time))
    cells = [f"v({column_node('xdut.xcore', c, f'xc{r}.{node}')})" for r in range(ROWS) for c in range(COLUMNS)
             for node in ("q", "qb")]
    rows = [f"v(xdut.xcore.vv{r})" for r in range(ROWS)]
    probes = rows + cells
    lets = [f"let w{index} = {probe}" for index, probe in enumerate(probes)]
    deck = "\n".join([
        "retention held at " + " and ".join(f"code {code}" for code in codes),
        blocks.header(vdd, temp),
        f".include {ROOT}/cells/niadrowsy_core.sp",
        f".include {ROOT}/cells/niadrowsy.sp",
        DRIVER, supplies(core=False), dut(core=False), s.sources(),
        initial_state(words=words, code=codes[0]),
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
    return deck, words, holds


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


def cell_errors(time, waves, words, dwell_end, woken):
    """Cells whose |Q - QB| ends the dwell under half of their row supply, or that hold the
    wrong value once woken."""
    wrong = 0
    for row in range(ROWS):
        vv = readback.sample(time, waves[f"w{row}"], dwell_end)[0]
        for column in range(COLUMNS):
            index = ROWS + 2 * (row * COLUMNS + column)
            q, qb = (readback.sample(time, waves[f"w{index + node}"], dwell_end)[0] for node in (0, 1))
            q_woken, qb_woken = (readback.sample(time, waves[f"w{index + node}"], woken)[0] for node in (0, 1))
            expected = (words[row] >> column) & 1
            if readback.drift_errors([q], [qb], [vv]) or int(q_woken > qb_woken) != expected:
                wrong += 1
    return wrong


def held_errors(folder, codes, inverse, settle, condition=(None, None)):
    """One pattern held at each code in turn: for each hold its wrong or drifting bits, the time
    its rows took to settle, and the dwell that followed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, words, holds = retention_deck(codes, inverse, settle, *condition)
    blocks.run(deck, "retention", folder)
    waves = readback.load_wrdata(folder / "retention.txt")
    time = waves["time"]
    if time[-1] < holds[-1][2] - 1e-12:
        raise ValueError(f"{folder}: the run ended at {time[-1] * 1e9:.1f} ns, before {holds[-1][2] * 1e9:.1f} ns")
    supplies = [waves[f"w{row}"] for row in range(ROWS)]
    results = []
    for entry, dwell_end, woken in holds:
        settled = settle_time(time, supplies, entry, dwell_end)
        wrong = cell_errors(time, waves, words, dwell_end, woken)
        results.append((wrong, settled, dwell_end - entry - settled))
    return results


def check_dwell(codes, results, suffix=""):
    """Prints each hold's settle time and dwell; a dwell under 1 us fails the bench."""
    short = []
    for name, holds in results.items():
        for code, (_, settled, dwell) in zip(codes, holds):
            print(f"settle_code{code}_{name}{suffix}_ns = {settled * 1e9:.1f}")
            print(f"dwell_code{code}_{name}{suffix}_ns = {dwell * 1e9:.1f}")
            if dwell < DWELL - 1e-9:
                short.append(f"the {name} hold at code {code}")
    if short:
        raise SystemExit(f"vvdd settled too late for a 1 us dwell in {' and '.join(short)}")


def held(folder, codes, settle, condition=(None, None), suffix=""):
    """Checkerboard and inverse, each held at the listed codes in turn, in two simulations side
    by side; for each pattern the results of its holds in the order of the codes."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(held_errors, folder / f"{name}{suffix}", codes, inverse, settle, condition)
                for name, inverse in (("checkerboard", False), ("inverse", True))}
        results = {name: run.result() for name, run in runs.items()}
    check_dwell(codes, results, suffix)
    return results


def worst_condition(own, own_lowest, lowest):
    """The supply and temperature of the range at which this process retains worst in the model:
    the highest lowest retaining code, the corner's own condition on a tie, then the hotter and
    the higher supply. lowest maps (vdd, temp) to that condition's lowest retaining code."""
    if not lowest:
        raise ValueError("no condition of the range was run")
    highest = max(lowest.values())
    if own_lowest >= highest:
        return own
    return max((condition for condition, code in lowest.items() if code == highest),
               key=lambda condition: (condition[1], condition[0]))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/trim")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    guard_codes = guard.codes()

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
                                             guard_codes)
    print(f"lowest_code = {lowest}")
    print(f"guard_codes = {guard_codes}")
    print(f"code = {shipped}")
    print(f"search_fail = {fail}")

    # the same die trimmed on the tester, and the condition of the range where it retains worst
    tester_one, tester_zero = blocks.lowest_codes(folder / "tester", guard.TESTER_VDD, guard.TESTER_TEMP)
    _, _, tester_lowest, tester_code, tester_fail = search.run(
        binary, work, "tester", search.table(tester_one, tester_zero), guard_codes)
    print(f"lowest_code_tester = {tester_lowest}")
    print(f"code_tester = {tester_code}")
    print(f"search_fail_tester = {tester_fail}")
    extremes = {}
    for supply, temperature in guard.EXTREMES:
        extremes[(supply, temperature)] = max(blocks.lowest_codes(
            folder / f"vdd{supply:g}_temp{temperature:g}", supply, temperature))
        print(f"model_lowest_vdd{supply:g}_temp{temperature:g} = {extremes[(supply, temperature)]}")
    own = (vdd, float(os.environ["SIGNOFF_TEMP"]))
    shift = worst_condition(own, max(lowest_one, lowest_zero), extremes)
    print(f"shift_vdd = {shift[0]:g}")
    print(f"shift_temp = {shift[1]:g}")

    if fail:
        for name in ("errors_checkerboard", "errors_inverse", "errors_at_lowest"):
            print(f"{name} = {FAIL_ERRORS}")
    if tester_fail:
        print(f"errors_tester = {FAIL_ERRORS}")
    if fail and tester_fail:
        return

    # both patterns held on the transistor macro: the picked code, the code picked at the
    # tester's condition when it differs and this corner retains worst, then the lowest
    codes = [] if fail else [shipped]
    if not tester_fail and shift == own and tester_code not in codes:
        codes.append(tester_code)
    if not fail and lowest not in codes:
        codes.append(lowest)
    results = held(folder, codes, settle_allowance()) if codes else {}
    by_code = {code: results["checkerboard"][index][0] + results["inverse"][index][0]
               for index, code in enumerate(codes)}
    holds = [hold for pattern in results.values() for hold in pattern]
    if not fail:
        print(f"settle_ns = {max(hold[1] for hold in holds) * 1e9:.1f}")
        print(f"dwell_ns = {min(hold[2] for hold in holds) * 1e9:.1f}")
        print(f"errors_checkerboard = {results['checkerboard'][0][0]}")
        print(f"errors_inverse = {results['inverse'][0][0]}")
        print(f"errors_at_lowest = {by_code[lowest]}")

    # the tester's code at the worst condition of the range, in runs of its own when that
    # condition is not this corner's
    if not tester_fail:
        if shift == own:
            print(f"errors_tester = {by_code[tester_code]}")
        else:
            shifted = held(folder, [tester_code], settle_allowance(), shift, "_shift")
            print(f"errors_tester = {shifted['checkerboard'][0][0] + shifted['inverse'][0][0]}")

    # critical charge, judged at the typical corner only
    if os.environ.get("SIGNOFF_CORNER") in QCRIT_CORNERS:
        shipped_charge = qcrit.at_code(folder / "qcrit", shipped, vdd)
        lowest_charge = qcrit.at_code(folder / "qcrit", lowest, vdd)
        print(f"qcrit_shipped_fc = {shipped_charge * 1e15:.4f}")
        print(f"qcrit_lowest_fc = {lowest_charge * 1e15:.4f}")
        print(f"qcrit_ratio = {qcrit.ratio(shipped_charge, lowest_charge):.3f}")


if __name__ == "__main__":
    main()
