#!/usr/bin/env python3
"""Prints the guard band's parts at the header's corner, with the figures behind them."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import guard  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/guard_parts"))
    parts = guard.live_parts(folder, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    for name in ("lowest", "mismatch", "aging", "tester", "band"):
        print(f"{name}_codes = {parts[name]}")
    print(f"overflow = {parts['overflow']}")
    start = parts["start"]
    if start <= 15:
        pshift, nshift = parts["shifts"][start]
        print(f"pmos_shift_mv = {pshift * 1e3:.2f}")
        print(f"nmos_shift_mv = {nshift * 1e3:.2f}")
        print(f"fresh_snm_mv = {parts['fresh'][start] * 1e3:.2f}")
        for code, snm in sorted(parts["aged"].items()):
            print(f"aged_snm_code{code}_mv = {snm * 1e3:.2f}")
    for (vdd, temp), code in parts["tester_lowest"].items():
        print(f"lowest_vdd{vdd * 1e3:.0f}mv_temp{temp:+.0f}c = {code}".replace("+", "p").replace("-", "m"))


if __name__ == "__main__":
    main()
