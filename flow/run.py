#!/usr/bin/env python3
"""The trim search through the kit's stock OpenROAD flow, then timed at the slow and fast corners."""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

FLOW = pathlib.Path(__file__).resolve().parent
DESIGN = "trim_search"
PLATFORM = "ihp-sg13g2"

# liberty and capacitance scale of each corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}


class FlowError(Exception):
    pass


def route_violations(log_text):
    """Violations left by detailed routing: the last count that the route log prints."""
    counts = re.findall(r"Number of violations = (.*)$", log_text, re.M)
    if not counts:
        raise FlowError("the route log has no violation count")
    count = counts[-1].strip().removesuffix(".")
    if not count.isdigit():
        raise FlowError(f"the route log's violation count is garbled: {counts[-1]!r}")
    return int(count)


def slacks(report_text):
    """Worst setup and hold slack, in ns, from the output of timing.tcl."""
    found = {}
    for kind in ("setup", "hold"):
        lines = re.findall(rf"^{kind}_slack = (.*)$", report_text, re.M)
        if len(lines) != 1:
            raise FlowError(f"the timing report has {len(lines)} {kind} slack lines")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"the {kind} slack is garbled: {lines[0]!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"the {kind} slack is not a timed path: {lines[0]!r}")
        found[kind] = value
    return found["setup"], found["hold"]


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    options = parser.parse_args()
    work = pathlib.Path(options.work).resolve() / "orfs"
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / PLATFORM

    # a changed config.mk rebuilds nothing, so every run starts empty
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=2", "finish"], work / "flow.log")

    base = f"{PLATFORM}/{DESIGN}/base"
    route_log = work / "logs" / base / "5_2_route.log"
    odb = work / "results" / base / "6_final.odb"
    if not route_log.exists() or not odb.exists():
        raise FlowError("the flow left no route log or final database")
    figures = {"route_violations": route_violations(route_log.read_text())}

    for corner, (liberty, scale) in CORNERS.items():
        environment = dict(os.environ, TIMING_ODB=str(odb), TIMING_LIB=str(platform / "lib" / liberty),
                           TIMING_RCX=str(platform / "rcx_patterns.rules"), TIMING_RC=str(scale),
                           TIMING_SPEF=str(work / f"{corner}.spef"), TIMING_SDC=str(FLOW / "trim_search.sdc"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], log, environment)
        setup, hold = slacks(log.read_text())
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
