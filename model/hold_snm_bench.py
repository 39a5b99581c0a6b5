#!/usr/bin/env python3
"""Hold SNM of one mismatch sample at the code that the tester would ship for it."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

GUARD_CODES = 0  # one guard band for every sample of a corner; the aging model is not built yet


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/hold_snm"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = blocks.row_levels(folder, vdd)
    vvdd = {code: levels[code][1] for code in levels}
    lobes = blocks.snm_by_code(blocks.butterflies(folder, vvdd.values()), vvdd)
    lowest = max(blocks.lowest_retaining(lobes, 1), blocks.lowest_retaining(lobes, 0))
    print(f"lowest_code = {lowest}")
    if lowest > 15 or lowest + GUARD_CODES > 15:
        print("code = 15")
        print("snm_mv = 0")
        return
    code = lowest + GUARD_CODES
    print(f"code = {code}")
    print(f"vvdd_mv = {vvdd[code] * 1e3:.2f}")
    print(f"snm_mv = {min(lobes[code]) * 1e3:.3f}")


if __name__ == "__main__":
    main()
