"""Block simulations that the model is fitted to, run through signoff's header and netlist."""
import os
import pathlib
import subprocess

import numpy as np

from model import butterfly, readback

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(16)

# A code retains a state when its hold lobe is at least this wide. About four times the kT/C
# noise of a 1 fF storage node at 85 C (2.2 mV rms), so that a lobe which only a noiseless
# simulation holds does not count.
RETENTION_FLOOR = 0.010


def level(code):
    """Retention rail set point in volts."""
    return 0.250 + 0.025 * code


def code_sources(code, prefix="c"):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if (code >> bit) & 1 else 0}}}" for bit in range(4))


def header():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not pathlib.Path(path).exists():
            raise RuntimeError(f"{variable} names no file; run this through signoff")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def run(deck, name, folder, timeout=3000):
    """Runs ngspice on a deck in folder and fails on any simulator error."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {name}: {bad[:3] or result.returncode}")
    readback.check_operating_point(log)
    return log


def row_levels(folder, vdd, codes=CODES, settle=400e-9):
    """vvdd of one drowsy row held by its switch from the rail, code by code, high to low.

    One transient steps the code down every `settle` seconds. The other 15 rows
    are not simulated, so the rail carries one row's leakage.
    """
    codes = sorted(codes, reverse=True)
    steps = []
    for index, code in enumerate(codes):
        start = index * settle
        steps.append((start, code))
    bits = []
    for bit in range(4):
        points = []
        for start, code in steps:
            value = vdd if (code >> bit) & 1 else 0.0
            points += [f"{start + 1e-9:.4e} {value}" if start else f"0 {value}"]
            points += [f"{start + settle:.4e} {value}"]
        bits.append(f"vc{bit} c{bit} 0 pwl({' '.join(points)})")
    cells = "\n".join(f"xcell{column} bl{column} blb{column} 0 vv vdd 0 bitcell" for column in range(16))
    floating = "\n".join(f"cbl{column} bl{column} 0 30f\ncblb{column} blb{column} 0 30f" for column in range(16))
    stop = len(codes) * settle
    deck = f"""row levels
{header()}
vvdd vdd 0 {{vdd}}
vvref vref_source 0 {{vref}}
rref vref_source vref 10k
{chr(10).join(bits)}
xrail vref c0 c1 c2 c3 vret vdd 0 rail_generator
vsleep sleep 0 {{vdd}}
xswitch sleep vret vv vdd 0 drowsy_switch
{cells}
{floating}
.tran 1n {stop:.4e} 0 5n
.control
save v(vret) v(vv)
run
set wr_singlescale
set wr_vecnames
let vret_level = v(vret)
let vvdd_level = v(vv)
wrdata row_levels.txt vret_level vvdd_level
.endc
.end
"""
    run(deck, "row_levels", folder)
    waves = readback.load_wrdata(pathlib.Path(folder) / "row_levels.txt")
    result = {}
    for start, code in steps:
        stop_at = start + settle
        inside = (waves["time"] > stop_at - 50e-9) & (waves["time"] <= stop_at)
        result[code] = (float(np.mean(waves["vret_level"][inside])), float(np.mean(waves["vvdd_level"][inside])))
    return result


def butterflies(folder, supplies, bit_line=0.0):
    """Hold transfer curves of both half-cells at each supply: {supply: (vin, q, qb)}.

    The bit lines float in full drowsy; here they are held at bit_line volts.
    """
    supplies = list(supplies)
    loops = []
    for index, supply in enumerate(supplies):
        loops.append(f"alter vsupply dc = {supply:.6f}\ndc vin 0 {supply:.6f} {supply / 400:.6e}\n"
                     f"let q_out = v(q)\nlet qb_out = v(qb)\nlet vin_level = v(vin)\n"
                     f"wrdata butterfly{index}.txt vin_level q_out qb_out\ndestroy")
    deck = f"""hold butterflies
{header()}
vsupply vv 0 0.5
vnwell vnw 0 {{vdd}}
vbit bit 0 {bit_line}
vin vin 0 0
xtrue vin q 0 bit vv vnw 0 bitcell_half
xcomp vin qb 0 bit vv vnw 0 bitcell_half
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(loops)}
.endc
.end
"""
    run(deck, "butterflies", folder)
    curves = {}
    for index, supply in enumerate(supplies):
        waves = readback.load_wrdata(pathlib.Path(folder) / f"butterfly{index}.txt")
        curves[supply] = (waves["vin_level"], waves["q_out"], waves["qb_out"])
    return curves


def snm_by_code(curves, vvdd):
    """Lobes (state 1, state 0) in volts for each code, from the curves at that code's vvdd."""
    result = {}
    for code, supply in vvdd.items():
        vin, q, qb = curves[supply]
        result[code] = butterfly.lobes(vin, q, vin, qb)
    return result


def thermal_noise(capacitance, temperature):
    """kT/C noise in volts rms."""
    return (1.380649e-23 * (temperature + 273.15) / capacitance) ** 0.5


def lowest_retaining(lobes, state, floor=RETENTION_FLOOR):
    """Lowest code at and above which the state's lobe exceeds the floor; 16 when code 15 fails."""
    lowest = 16
    for code in sorted(lobes, reverse=True):
        if lobes[code][0 if state else 1] > floor:
            lowest = code
        else:
            break
    return lowest
