#!/usr/bin/env python3
"""Runs the trim search's self-checking cases in Icarus and prints failures and unknowns."""
import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import search  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", default=str(ROOT / "tests/cases/logic/cases.toml"))
    parser.add_argument("--work", default="build/logic")
    options = parser.parse_args()
    work = pathlib.Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases = tomllib.loads(pathlib.Path(options.cases).read_text())["case"]
    binary = search.compile_bench(work)
    failures = unknowns = 0
    for case in cases:
        codes = search.table(case["lowest"], case["lowest"], case.get("weak", []))
        passed, unknown, lowest, shipped, fail = search.run(
            binary, work, case["name"], codes, case["guard"], case["expect_fail"],
            case.get("expect_lowest"), case.get("expect_shipped"), case.get("stuck_not_ready", False),
            {key: case[key] for key in ("unknown_row", "floating_row", "reset_at") if key in case})
        failures += not passed
        unknowns += unknown
        print(f"{case['name']}: {'pass' if passed else 'FAIL'} (fail={fail} lowest={lowest} shipped={shipped})")
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    sys.exit(main())
