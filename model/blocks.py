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


def header(vdd=None, temp=None):
    """Includes of signoff's header and netlist, with the supply and temperature overridden when
    given. In ngspice-45 a .temp or .param after the header's own wins, while .options temp= and
    any line before the header are ignored."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not pathlib.Path(path).exists():
            raise RuntimeError(f"{variable} names no file; run this through signoff")
        lines.append(f'.include "{path}"')
    if temp is not None:
        lines.append(f".temp {float(temp):g}")
    if vdd is not None:
        lines.append(f".param vdd={float(vdd):g}")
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


def row_levels(folder, vdd, codes=CODES, settle=400e-9, temp=None):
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
{header(vdd, temp)}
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


def butterflies(folder, supplies, bit_line=0.0, vdd=None, temp=None):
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
{header(vdd, temp)}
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


def retention(folder, vdd, temp=None):
    """vvdd and the fresh lobes at each code, with the row at vdd and temp: rail and switch per
    code, then the butterflies at each code's vvdd."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = row_levels(folder, vdd, temp=temp)
    vvdd = {code: levels[code][1] for code in levels}
    return vvdd, snm_by_code(butterflies(folder, vvdd.values(), vdd=vdd, temp=temp), vvdd)


def lowest_codes(folder, vdd, temp=None):
    """Lowest retaining code of each state, (state 1, state 0), with the row at vdd and temp."""
    _, lobes = retention(folder, vdd, temp)
    return lowest_retaining(lobes, 1), lowest_retaining(lobes, 0)


def half_cell_devices(path=ROOT / "cells/bitcell_half.sp"):
    """Port list and device lines of the half cell, comments dropped."""
    ports, devices = None, []
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt bitcell_half "):
            ports = line.split()[2:]
        elif ports is not None and line.lower().startswith(".ends"):
            break
        elif ports is not None and line[:1].lower() == "x":
            devices.append(line.split())
    if not ports or not devices:
        raise ValueError(f"{path}: no bitcell_half devices")
    return ports, devices


def aged_half_cell(path=ROOT / "cells/bitcell_half.sp"):
    """The half cell with a gate offset on each device driven by its storage input: pshift raises
    the PMOS threshold magnitude and nshift the NMOS threshold, both in volts."""
    ports, devices = half_cell_devices(path)
    storage_input = ports[0]
    lines = [f".subckt bitcell_half_aged {' '.join(ports)} pshift=0 nshift=0"]
    aged = 0
    for fields in devices:
        name, drain, gate, source, bulk, model, *parameters = fields
        if gate == storage_input:
            if "pmos" in model:
                lines.append(f"v{name} {name}_gate {gate} {{pshift}}")
            elif "nmos" in model:
                lines.append(f"v{name} {name}_gate {gate} {{-nshift}}")
            else:
                raise ValueError(f"{path}: device {name} is neither NMOS nor PMOS")
            gate = f"{name}_gate"
            aged += 1
        lines.append(" ".join([name, drain, gate, source, bulk, model, *parameters]))
    if aged != 2:
        raise ValueError(f"{path}: expected one pull-up and one pull-down on {storage_input}, found {aged}")
    lines.append(".ends")
    return "\n".join(lines)


def aged_butterflies(folder, cases, bit_line=0.0, vdd=None, temp=None):
    """Hold transfer curves of a cell that has held q = 1 through its life, one per case
    (supply, PMOS shift, NMOS shift): the half driving q has its pull-up aged, the half driving
    qb its pull-down. Returns [(vin, q, qb)] in the order of the cases."""
    cases = list(cases)
    circuit, loops = [], []
    for index, (supply, pshift, nshift) in enumerate(cases):
        circuit += [f"vsupply{index} vv{index} 0 {supply:.6f}", f"vin{index} vin{index} 0 0",
                    f"xtrue{index} vin{index} q{index} 0 bit vv{index} vnw 0 bitcell_half_aged "
                    f"pshift={pshift:.6f} nshift=0",
                    f"xcomp{index} vin{index} qb{index} 0 bit vv{index} vnw 0 bitcell_half_aged "
                    f"pshift=0 nshift={nshift:.6f}"]
        loops.append(f"dc vin{index} 0 {supply:.6f} {supply / 400:.6e}\n"
                     f"let q_out = v(q{index})\nlet qb_out = v(qb{index})\nlet vin_level = v(vin{index})\n"
                     f"wrdata aged{index}.txt vin_level q_out qb_out\ndestroy")
    deck = f"""aged hold butterflies
{header(vdd, temp)}
{aged_half_cell()}
vnwell vnw 0 {{vdd}}
vbit bit 0 {bit_line}
{chr(10).join(circuit)}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(loops)}
.endc
.end
"""
    run(deck, "aged_butterflies", folder)
    curves = []
    for index in range(len(cases)):
        waves = readback.load_wrdata(pathlib.Path(folder) / f"aged{index}.txt")
        curves.append((waves["vin_level"], waves["q_out"], waves["qb_out"]))
    return curves
