"""Critical charge of a drowsy cell's high node: a double-exponential current pulse drawn from the
node, its charge found by bisection."""
import math
import pathlib

import numpy as np

from model import blocks, readback

RISE = 20e-12
FALL = 200e-12
STRIKE = 20e-9
JUDGED = 20e-9
STEPS = 12
LOW, HIGH = 0.0, 5e-15
COLUMNS = 16
STRUCK = 5


def pulse_points(charge, start=STRIKE, rise=RISE, fall=FALL, points=80):
    """PWL points of I(t) = charge / (fall - rise) (exp(-t / fall) - exp(-t / rise)), from start
    to ten fall times, scaled so that the trapezoidal charge is exactly `charge`."""
    if charge < 0 or not rise < fall:
        raise ValueError("the charge must be at least zero and the rise shorter than the fall")
    times = np.concatenate(([0.0], np.geomspace(rise / 20, 10 * fall, points - 1)))
    shape = (np.exp(-times / fall) - np.exp(-times / rise)) / (fall - rise)
    shape[-1] = 0.0
    area = float(np.sum(0.5 * (shape[1:] + shape[:-1]) * np.diff(times)))
    currents = charge * shape / area
    return [(start + t, i) for t, i in zip(times, currents)]


def flipped(time, q, qb, at):
    """True when the struck node Q, which held 1, is below QB at `at`."""
    q_at = readback.sample(time, q, at)[0]
    qb_at = readback.sample(time, qb, at)[0]
    return bool(q_at < qb_at)


def critical_charge(flips, low=LOW, high=HIGH, steps=STEPS):
    """Bisection over the charge with a fixed count of steps: the midpoint of the last bracket.
    The low end must hold the cell and the high end flip it."""
    if flips(low):
        raise ValueError(f"the cell flips at the low end, {low * 1e15:g} fC")
    if not flips(high):
        raise ValueError(f"the cell holds at the high end, {high * 1e15:g} fC")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def ratio(shipped, lowest):
    if not shipped > 0 or not lowest > 0:
        raise ValueError("both critical charges must be positive")
    return shipped / lowest


def deck(code, charge, vdd):
    """The rail at the code, one drowsy row through its switch, and the pulse drawn from Q of one
    cell that holds 1. The bit lines float on their wire."""
    pulse = " ".join(f"{t:.6e} {i:.6e}" for t, i in pulse_points(charge))
    cells = [f"xcell{column} bl{column} blb{column} 0 vv vdd 0 bitcell" for column in range(COLUMNS)]
    floating = [f"cbl{column} bl{column} 0 30f\ncblb{column} blb{column} 0 30f" for column in range(COLUMNS)]
    level = blocks.level(code)
    states = [f".ic v(xcell{column}.q)={level if column % 2 == 0 else 0} "
              f"v(xcell{column}.qb)={0 if column % 2 == 0 else level}" for column in range(COLUMNS)]
    stop = STRIKE + JUDGED
    return "\n".join([
        "critical charge",
        blocks.header(),
        "vvdd vdd 0 {vdd}",
        "vvref vref_source 0 {vref}",
        "rref vref_source vref 10k",
        blocks.code_sources(code),
        "xrail vref c0 c1 c2 c3 vret vdd 0 rail_generator",
        "vsleep sleep 0 {vdd}",
        "xswitch sleep vret vv vdd 0 drowsy_switch",
        "cwire vv 0 20f",
        *cells,
        *floating,
        *states,
        "* the strike draws charge from the high node",
        f"istrike xcell{STRUCK - 1}.q 0 pwl({pulse})",
        f".tran 2p {stop:.4e} 0 1n",
        ".control",
        f"save v(xcell{STRUCK - 1}.q) v(xcell{STRUCK - 1}.qb) v(vv)",
        "run",
        f"let q_level = v(xcell{STRUCK - 1}.q)",
        f"let qb_level = v(xcell{STRUCK - 1}.qb)",
        "let vvdd_level = v(vv)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata strike.txt q_level qb_level vvdd_level",
        ".endc",
        ".end",
    ]) + "\n"


def strike(folder, code, charge, vdd):
    """Whether a pulse of `charge` flips the struck cell at `code`; each run keeps its own folder."""
    folder = pathlib.Path(folder) / f"code{code}_{charge * 1e18:.0f}ag"
    folder.mkdir(parents=True, exist_ok=True)
    blocks.run(deck(code, charge, vdd), "strike", folder)
    waves = readback.load_wrdata(folder / "strike.txt")
    time = waves["time"]
    before = readback.sample(time, waves["q_level"], STRIKE - 1e-9)[0]
    supply = readback.sample(time, waves["vvdd_level"], STRIKE - 1e-9)[0]
    if not before > 0.8 * supply:
        raise RuntimeError(f"{folder}: Q is at {before:.3f} V before the strike, not holding 1 at {supply:.3f} V")
    return flipped(time, waves["q_level"], waves["qb_level"], STRIKE + JUDGED)


def at_code(folder, code, vdd):
    return critical_charge(lambda charge: strike(folder, code, charge, vdd))
