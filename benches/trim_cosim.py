#!/usr/bin/env python3
"""The whole trim search in d_cosim: the search in Icarus drives the transistor macro at one corner."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from model import blocks, guard, readback  # noqa: E402
from stimulus import COLUMNS, DRIVER, PINS, ROWS, column_node, dut, initial_state, supplies, wrap  # noqa: E402

SOURCES = ["rtl/trim_search.sv", "rtl/sim/trim_cosim.sv"]
TESTER_PERIOD = 5e-9
EDGE = 100e-12
# The tester clock is a smooth waveform with no breakpoints, sampled wherever ngspice steps, so a
# quiet span costs four time points a tester cycle. The step must stay under a quarter period so
# that no half cycle goes unsampled; an edge then reaches the search up to one step late.
MAX_STEP = 1.25e-9

# d_cosim vectors, most significant bit first, as trim_cosim packs them
SENSED = ["tester", "wake_ready"] + [f"q{bit}" for bit in reversed(range(COLUMNS))]
DRIVE = (["clk", "we"] + [f"a{bit}" for bit in reversed(range(4))] + [f"d{bit}" for bit in reversed(range(COLUMNS))]
         + [f"c{bit}" for bit in reversed(range(4))])
ROWS_OUT = ["done"] + [f"dr{row}" for row in reversed(range(ROWS))]

# cells read back at the end: row 0 and row 1, first two columns
PROBED = [(0, 0), (0, 1), (1, 0), (1, 1)]


def whole_search(source=ROOT / "rtl/trim_search.sv"):
    """Simulated time of the longest search: both patterns at all 16 codes, each with its writes,
    settle, dwell, the whole wake time-out, reads and check."""
    text = pathlib.Path(source).read_text()
    cycles = {}
    for name in ("DWELL_CYCLES", "SETTLE_CYCLES", "WAKE_TIMEOUT"):
        found = re.search(rf"parameter int {name} = (\d+)", text)
        if not found:
            raise ValueError(f"{source}: no {name}")
        cycles[name] = int(found[1])
    pattern = 2 * ROWS + 2 * ROWS + 2 + sum(cycles.values())
    return 2 * 16 * pattern * TESTER_PERIOD + 1e-6


def search_result(log):
    """(lowest_code, code, fail) from the line that the search prints when done, or None
    before done."""
    lines = [line for line in log.splitlines() if line.startswith("search_done")]
    if not lines:
        return None
    found = re.fullmatch(r"search_done lowest_code = (\d+) code = (\d+) fail = ([01]) at \d+ ns", lines[-1].strip())
    if len(lines) > 1 or not found:
        raise ValueError(f"the search's result is garbled: {lines}")
    return tuple(int(value) for value in found.groups())


def checkerboard_bit(row, column):
    return ((0xAAAA if row % 2 else 0x5555) >> column) & 1


def deck(stop, vdd, step=MAX_STEP):
    low, high = 0.4 * vdd, 0.6 * vdd
    pins = ["clk", "we", "a0", "d0", "dr0", "c0", "q0", "wake_ready", "done"]
    cells = [column_node("xdut.xcore", column, f"xc{row}.{node}") for row, column in PROBED for node in ("q", "qb")]
    probes = [f"v({node})" for node in pins + cells]

    return "\n".join([
        "trim search in d_cosim against the transistor macro",
        blocks.header(),
        f".include {ROOT}/cells/niadrowsy_core.sp",
        f".include {ROOT}/cells/niadrowsy.sp",
        DRIVER, supplies(core=False), dut(core=False),
        "",
        "* A sample of the clock inside an unknown band would reach the search as 0-X-1, two rising",
        "* edges, so its bridge has none. The outputs keep a band, so that a word read as X is wrong.",
        "atester_sense [tester] [g_tester] clock_sense",
        f".model clock_sense adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p",
        wrap(f"asense [{' '.join(SENSED[1:])}] [{' '.join(f'g_{pin}' for pin in SENSED[1:])}] sense"),
        f".model sense adc_bridge in_low={low:.4f} in_high={high:.4f} rise_delay=10p fall_delay=10p",
        "",
        "* the search; the pins leave it inverted, for the drivers that invert them back",
        wrap(f"asearch [{' '.join(f'g_{pin}' for pin in SENSED)}] ["
             + " ".join(f"~n_{pin}" for pin in DRIVE) + " g_done "
             + " ".join(f"~n_{pin}" for pin in ROWS_OUT[1:]) + "] search"),
        '.model search d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"] delay=100p',
        "",
        "* bridges with 100 ps edges into the pin drivers",
        wrap(f"aedges [{' '.join(f'n_{pin}' for pin in DRIVE + ROWS_OUT[1:])} g_done] ["
             + " ".join(f"s_{pin}" for pin in DRIVE + ROWS_OUT[1:]) + " done] edges"),
        f".model edges dac_bridge out_low=0 out_high={vdd:.4f} t_rise={EDGE:g} t_fall={EDGE:g}",
        *[f"xd_{pin} s_{pin} {pin} vdd 0 bench_driver" for pin in PINS],
        "rdone done 0 1meg",
        "",
        "* tester clock, low for its first half period, with edges of about 0.1 ns",
        f"btester tester 0 v={vdd:.4f} * (0.5 - 0.5 * tanh(20 * sin(2 * pi * time / {TESTER_PERIOD:g})))",
        "rtester tester 0 1meg",
        "",
        "* The code pins sit at 0 in the operating point, since the bridges start from 0, and",
        "* rise within the first 0.3 ns while every row is awake.",
        initial_state(),
        f".tran 20p {stop:.4e} 0 {step:g}",
        ".control",
        "set num_threads=1",
        wrap("save " + " ".join(probes)),
        f"stop when v(done) > {vdd / 2:.4f}",
        "run",
        *[f"let w{index} = {probe}" for index, probe in enumerate(probes)],
        "set wr_singlescale",
        "set wr_vecnames",
        wrap("wrdata cosim.txt " + " ".join(f"w{index}" for index in range(len(probes)))),
        ".endc",
        ".end",
    ]) + "\n", len(pins)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/trim_cosim")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    guard_codes = guard.codes()
    whole = whole_search()

    # a stop time shorter than the whole search, for a check that the two simulators talk
    requested = os.environ.get("COSIM_STOP_US")
    stop = float(requested) * 1e-6 if requested else whole
    step = float(os.environ.get("COSIM_MAX_STEP_NS") or MAX_STEP * 1e9) * 1e-9

    subprocess.run(["iverilog", "-g2012", f"-Ptrim_cosim.GUARD={guard_codes}", "-o", str(folder / "trim_cosim.vvp"),
                    *[str(ROOT / source) for source in SOURCES]], check=True)
    text, first_cell = deck(stop, vdd, step)
    log = blocks.run(text, "cosim", folder, timeout=48 * 3600)
    waves = readback.load_wrdata(folder / "cosim.txt")
    simulated = waves["time"][-1]
    print(f"guard_codes = {guard_codes}")
    print(f"simulated_us = {simulated * 1e6:.3f}")

    # the cells probed, against the checkerboard that the first writes store
    for index, (row, column) in enumerate(PROBED):
        q, qb = (waves[f"w{first_cell + 2 * index + node}"][-1] for node in (0, 1))
        print(f"cell_r{row}_c{column}_q_minus_qb_v = {q - qb:.3f}")
        print(f"cell_r{row}_c{column}_checkerboard = {checkerboard_bit(row, column)}")

    found = search_result(log)
    if found:
        for name, value in zip(("lowest_code", "code", "fail"), found):
            print(f"{name} = {value}")
    elif requested and simulated >= stop * (1 - 1e-6):
        print("search_done = 0")
    else:
        raise SystemExit(f"the search did not finish: the run ended at {simulated * 1e6:.3f} us of {stop * 1e6:.3f} us")


if __name__ == "__main__":
    main()
