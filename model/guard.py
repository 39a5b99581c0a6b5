"""The guard band that the tester adds to the lowest retaining code."""
import pathlib

from model import aging, blocks, butterfly

# Mismatch: codes above a corner's nominal lowest retaining code that keep the worst cell's fresh
# hold SNM at 60 mV or more (the largest mismatch_codes over the samples of the hold_snm bench,
# drawn on another seed than the judged one), from
#   signoff sim signoff/niadrowsy.toml hold_snm --corner ss,ff --seed 2 --samples 120
#   signoff sim signoff/niadrowsy.toml hold_snm --corner tt,sf,fs --seed 2 --samples 40
MISMATCH = {"tt": 4, "ss": 3, "ff": 5, "sf": 0, "fs": 6}

# Aging and tester condition: live_parts at each corner, from
#   signoff sim scripts/guard_parts.toml guard_parts --corner tt,ss,ff,sf,fs -j 3 --out build/sim-guard
# The model bench recomputes them at every corner in CI, and row guard_band_covers fails when the
# programmed band falls short of their sum.
AGING = {"tt": 2, "ss": 2, "ff": 2, "sf": 2, "fs": 2}
TESTER = {"tt": 0, "ss": 0, "ff": 0, "sf": 0, "fs": 1}

TESTER_VDD = 1.20
TESTER_TEMP = 25.0
EXTREMES = [(1.08, -20.0), (1.08, 85.0), (1.32, -20.0), (1.32, 85.0)]

# lifetime stress at the top of the supply and temperature ranges
STRESS_VDD = 1.32
STRESS_TEMP = 85.0


def at(corner):
    """The three parts' sum at one characterized corner."""
    if corner not in MISMATCH:
        raise KeyError(f"no guard band is characterized at corner {corner}")
    return MISMATCH[corner] + AGING[corner] + TESTER[corner]


def codes():
    """The guard band programmed into every die: the worst over the characterized corners."""
    return max(at(corner) for corner in MISMATCH)


def restoring_codes(fresh, aged, start):
    """Codes above start at which the aged hold SNM first reaches the fresh hold SNM at start.

    fresh and aged map a code to its hold SNM. Returns 16 - start when no code up to 15 does,
    so that start plus the result overflows the code range.
    """
    if start not in fresh:
        raise KeyError(f"no fresh hold SNM at code {start}")
    for code in range(start, 16):
        if code not in aged:
            raise KeyError(f"no aged hold SNM at code {code}")
        if aged[code] >= fresh[start]:
            return code - start
    return 16 - start


def aging_part(folder, vdd, corner, vvdd, fresh_lobes, start, lifetime=aging.LIFETIME):
    """Codes above start that win back the hold SNM that the nominal cell loses to BTI over the
    lifetime, and the aged lobes behind that answer. A start past code 15 gives 0, since the band
    overflows there anyway.

    The cell holds q = 1 through its life at STRESS_VDD and STRESS_TEMP, drowsy at the vvdd of
    the code under test, and its aged butterfly is compared at each code from start upwards
    with the fresh one at start.
    """
    if start > 15:
        return 0, {}
    candidates = list(range(start, 16))
    shifts = {code: aging.cell_shifts(vvdd[code], corner, lifetime, STRESS_VDD, STRESS_TEMP)
              for code in candidates}
    curves = blocks.aged_butterflies(folder, [(vvdd[code], *shifts[code]) for code in candidates], vdd=vdd)
    aged = {code: min(butterfly.lobes(vin, q, vin, qb)) for code, (vin, q, qb) in zip(candidates, curves)}
    fresh = {code: min(fresh_lobes[code]) for code in fresh_lobes}
    return restoring_codes(fresh, aged, start), {"aged": aged, "fresh": fresh, "shifts": shifts}


def tester_part(folder):
    """Shift of the lowest retaining code from the tester's condition to the worst supply and
    temperature of the range, at the header's process, and the codes behind it."""
    folder = pathlib.Path(folder)
    lowest = {}
    for vdd, temp in [(TESTER_VDD, TESTER_TEMP), *EXTREMES]:
        lowest[(vdd, temp)] = max(blocks.lowest_codes(folder / f"vdd{vdd:g}_temp{temp:g}", vdd, temp))
    worst = max(lowest[condition] for condition in EXTREMES)
    return max(worst - lowest[(TESTER_VDD, TESTER_TEMP)], 0), lowest


def live_parts(folder, vdd, corner):
    """The guard band's three parts recomputed at the header's corner, with the figures behind
    them. The mismatch part is the characterized one, since this run has no mismatch draw."""
    if corner not in MISMATCH:
        raise KeyError(f"no mismatch part is characterized at corner {corner}")
    folder = pathlib.Path(folder)
    vvdd, lobes = blocks.retention(folder / "corner", vdd)
    lowest = max(blocks.lowest_retaining(lobes, 1), blocks.lowest_retaining(lobes, 0))
    start = lowest + MISMATCH[corner]
    aging_codes, behind = aging_part(folder / "corner", vdd, corner, vvdd, lobes, start)
    tester_codes, tester_lowest = tester_part(folder / "tester")
    band = MISMATCH[corner] + aging_codes + tester_codes
    return {"lowest": lowest, "mismatch": MISMATCH[corner], "aging": aging_codes, "tester": tester_codes,
            "band": band, "overflow": int(lowest + band > 15), "start": start, "vvdd": vvdd,
            "tester_lowest": tester_lowest, **behind}
