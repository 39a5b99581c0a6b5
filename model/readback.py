"""Reads a macro bench's waveforms back into words and counts the wrong bits."""
import json
import pathlib

import numpy as np

WIDTH = 16


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(names) < 2 or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a row has {len(rows[0])} values for {len(names)} names")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def sample(time, values, at):
    """Values at the given times, linearly interpolated; a time outside the run fails."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise ValueError(f"a sample time lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(at, time, values)


def word(levels, vdd):
    """A word from its 16 bit voltages, and the bits that sit between 30% and 70% of vdd."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (WIDTH,):
        raise ValueError(f"a word needs {WIDTH} levels, got {levels.shape}")
    value = sum(1 << bit for bit in range(WIDTH) if levels[bit] > vdd / 2)
    undecided = sum(1 << bit for bit in range(WIDTH) if 0.3 * vdd < levels[bit] < 0.7 * vdd)
    return value, undecided


def bit_errors(read, expected, undecided=0):
    """Wrong bits of one word; an undecided bit counts as wrong."""
    for value in (read, expected, undecided):
        if not 0 <= value < 1 << WIDTH:
            raise ValueError(f"{value} is not a {WIDTH}-bit word")
    return bin((read ^ expected) | undecided).count("1")


def drift_errors(q, qb, vvdd):
    """Cells whose |Q - QB| is under half of their supply."""
    q, qb, vvdd = (np.asarray(a, dtype=float) for a in (q, qb, vvdd))
    if not q.shape == qb.shape == vvdd.shape or q.size == 0:
        raise ValueError("q, qb and vvdd differ in length or are empty")
    return int(np.count_nonzero(np.abs(q - qb) < 0.5 * vvdd))


def read_errors(waves, reads, vdd, prefix="dout"):
    """Wrong bits over the listed reads, each {"t": seconds, "word": value}."""
    errors = 0
    for read in reads:
        levels = [sample(waves["time"], waves[f"{prefix}{bit}"], read["t"])[0] for bit in range(WIDTH)]
        value, undecided = word(levels, vdd)
        errors += bit_errors(value, read["word"], undecided)
    return errors


def load_expectations(path):
    expectations = json.loads(pathlib.Path(path).read_text())
    if "reads" not in expectations:
        raise ValueError(f"{path}: no reads listed")
    return expectations


FALLBACKS = ("source stepping failed", "transient op started")


def check_operating_point(log):
    """Fails when ngspice reached no operating point by Newton, gmin or source stepping and fell
    back to a transient, whose end need not be a DC solution."""
    for line in log.splitlines():
        if any(fallback in line.lower() for fallback in FALLBACKS):
            raise RuntimeError(f"no operating point: {line.strip()}")
