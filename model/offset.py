"""Sense amplifier input offset: Pelgrom's law on the latch pair, and a mismatch run of many amplifiers."""
import math
import os
import pathlib
import re

import numpy as np

from model import blocks, readback

# latch input pair of cells/sense_amp.sp (xnl, xnr)
PAIR_WIDTH = 1.5e-6
PAIR_LENGTH = 0.40e-6

SAMPLES = 40
COMMON_MODE_DROP = 0.05
CYCLE = 2.5e-9
RESET = 1.5e-9
COARSE_SPAN = 0.040
COARSE_STEPS = 41
FINE_STEPS = 17

LIBRARY = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*$", re.IGNORECASE)


def mismatch_coefficient(device="nmos", models=None):
    """A_VT in V um of an sg13_lv device, read from the kit's mismatch parameters."""
    if models is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set")
        models = pathlib.Path(root) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    text = pathlib.Path(models).read_text()
    found = re.search(rf"^\.param\s+sg13g2_lv_{device}_delvto_mm\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not found:
        raise ValueError(f"{models}: no delvto mismatch coefficient for {device}")
    return float(found[1])


def pelgrom_sigma(coefficient, width, length):
    """Threshold mismatch sigma in volts of one device; coefficient in V um, sizes in metres."""
    if width <= 0 or length <= 0 or coefficient <= 0:
        raise ValueError("coefficient, width and length must be positive")
    return coefficient / math.sqrt(width * length * 1e12)


def pair_offset_sigma(coefficient, width=PAIR_WIDTH, length=PAIR_LENGTH):
    """Offset sigma of a differential pair: both thresholds vary on their own."""
    return math.sqrt(2.0) * pelgrom_sigma(coefficient, width, length)


def mismatch_header(text):
    """The corner's header with its MOS section swapped for the kit's _mismatch section.

    A nominal run's header loads mos_tt; a sample run's loads mos_tt_mismatch, which gives every
    device instance its own agauss draw of threshold, mobility, width and length. The draws
    follow ngspice's seed, which the header fixes."""
    lines, swapped = [], 0
    for line in text.split("\n"):
        match = LIBRARY.match(line.strip())
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
            swapped += 1
        lines.append(line)
    if swapped != 1:
        raise ValueError(f"the header has {swapped} sg13_lv MOS library lines, not one")
    return "\n".join(lines)


def sweep_deck(sweeps, vdd, header):
    """Every amplifier fired once a cycle, with its own input difference per cycle."""
    count = len(sweeps)
    cycles = len(sweeps[0])
    netlist = os.environ["SIGNOFF_NETLIST"]
    stop = cycles * CYCLE
    common = vdd - COMMON_MODE_DROP
    sae = ["0 0"]
    for cycle in range(cycles):
        start = cycle * CYCLE
        sae += [f"{start + RESET:.4e} 0", f"{start + RESET + 50e-12:.4e} {vdd}",
                f"{start + CYCLE - 50e-12:.4e} {vdd}", f"{start + CYCLE:.4e} 0"]
    lines = ["sense amplifier offset", f'.include "{header}"', f'.include "{netlist}"',
             f"vvdd vdd 0 {vdd}", f"vsae sae_source 0 pwl({' '.join(sae)})"]
    for index, differences in enumerate(sweeps):
        positive, negative = [], []
        for cycle, difference in enumerate(differences):
            start = cycle * CYCLE
            for points, sign in ((positive, 1), (negative, -1)):
                level = common + sign * difference / 2
                if cycle:
                    points.append(f"{start + 50e-12:.4e} {level:.6f}")
                else:
                    points.append(f"0 {level:.6f}")
                points.append(f"{start + CYCLE - 100e-12:.4e} {level:.6f}")
        lines.append(f"vbl{index} bl{index} 0 pwl({' '.join(positive)})")
        lines.append(f"vblb{index} blb{index} 0 pwl({' '.join(negative)})")
        lines.append(f"xsae{index} sae_source sae{index} vdd 0 driver")
        lines.append(f"xsa{index} bl{index} blb{index} sae{index} out{index} outb{index} vdd 0 sense_amp")
        lines.append(f"cout{index} out{index} 0 5f")
        lines.append(f"coutb{index} outb{index} 0 5f")
    saves = " ".join(f"v(out{index})" for index in range(count))
    lets = "\n".join(f"let out{index} = v(out{index})" for index in range(count))
    lines += [
        "* two inverters give sae a real edge",
        ".subckt driver in out vdd vss",
        "xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u",
        "xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u",
        ".ends",
        f".tran 10p {stop:.4e} 0 20p",
        ".control",
        f"save {saves}",
        "run",
        lets,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata offset.txt {' '.join(f'out{index}' for index in range(count))}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decisions(time, out, cycles, vdd):
    """1 where the amplifier's out is high at the end of a cycle's firing (bl won), else 0."""
    at = [cycle * CYCLE + CYCLE - 100e-12 for cycle in range(cycles)]
    levels = readback.sample(time, out, at)
    return [int(level > vdd / 2) for level in levels]


def threshold(differences, decided):
    """The input difference at which the decision turns from 0 to 1, midway between the last 0
    and the first 1 of an ascending sweep. A sweep that never turns, or turns more than once,
    fails."""
    differences = np.asarray(differences, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if differences.shape != decided.shape or differences.size < 2:
        raise ValueError("differences and decisions differ in length or are too few")
    if np.any(np.diff(differences) <= 0):
        raise ValueError("the differences must ascend")
    turns = np.flatnonzero(np.diff(decided) != 0)
    if turns.size != 1 or decided[0] != 0 or decided[-1] != 1:
        raise ValueError(f"the decisions {decided.tolist()} do not turn once from 0 to 1")
    index = turns[0]
    return float(0.5 * (differences[index] + differences[index + 1]))


def measured_offsets(folder, vdd, count=SAMPLES):
    """Offsets of `count` amplifiers with their own mismatch: a coarse sweep over the whole span,
    then a fine sweep of each amplifier around its own turn."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    coarse = np.linspace(-COARSE_SPAN, COARSE_SPAN, COARSE_STEPS)
    step = coarse[1] - coarse[0]
    centres = _sweep(folder, "coarse", [coarse] * count, vdd)
    fine = [np.linspace(centre - step, centre + step, FINE_STEPS) for centre in centres]
    return _sweep(folder, "fine", fine, vdd)


def _sweep(folder, name, sweeps, vdd):
    # a first firing from the operating point is not reset like the others, so it is repeated
    # and its decision dropped
    sweeps = [np.concatenate(([sweep[0]], sweep)) for sweep in sweeps]
    header = folder.resolve() / "mismatch_header.spice"
    header.write_text(mismatch_header(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    deck = sweep_deck(sweeps, vdd, header)
    blocks.run(deck, f"offset_{name}", folder)
    waves = readback.load_wrdata(folder / "offset.txt")
    (folder / "offset.txt").rename(folder / f"offset_{name}.txt")
    return [threshold(sweep[1:], decisions(waves["time"], waves[f"out{index}"], len(sweep), vdd)[1:])
            for index, sweep in enumerate(sweeps)]


def sigma(offsets):
    """Sample standard deviation."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise ValueError("a sigma needs two offsets or more")
    return float(np.std(offsets, ddof=1))
