#!/usr/bin/env python3
"""Hold SNM of one mismatch sample's row at the code that the trim search picks at this corner.

The corner's nominal lowest retaining code is the lower median, over both states of cells drawn
apart from the row in the same sample, of each state's lowest retaining code. The guard band is
added to it, the row (rail generator, switch and 16 cells) settles at that code, and every cell
of the row is then opened into its butterfly at the row's own vvdd.
"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, butterfly, guard, readback  # noqa: E402

ROW_CELLS = 16
REFERENCE_CELLS = 16
POINTS = 150
TARGET = 0.060
SETTLE = 300e-9
SINK = "@n.xrail.xpass.xns.nsg13_lv_nmos[ids]"
# the reference cells take their own draws, apart from the row's
REFERENCE_SEED_OFFSET = 1000003


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines,
                      ".endc", ".end"])


def halves(name, true_input, complement_input, supply):
    return [f"xt{name} {true_input} q{name} 0 bit {supply} vdd 0 bitcell_half",
            f"xc{name} {complement_input} qb{name} 0 bit {supply} vdd 0 bitcell_half"]


def reference_deck(seed):
    """Butterflies of the reference cells at every code's level."""
    names = [f"r{k}" for k in range(REFERENCE_CELLS)]
    lines = ["hold snm reference cells", blocks.header(), f".option seed={seed}", "vvdd vdd 0 {vdd}",
             "vbit bit 0 0", "vsupply supply 0 0.5", "vin vin 0 0"]
    for name in names:
        lines += halves(name, "vin", "vin", "supply")
    outputs = " ".join(f"q{name} qb{name}" for name in names)
    sweeps = []
    for code in blocks.CODES:
        level = blocks.level(code)
        sweeps += [f"alter vsupply dc={level:.4f}", f"dc vin 0 {level:.4f} {level / POINTS:.6f}",
                   f"wrdata reference{code}.txt {outputs}"]
    return "\n".join(lines) + "\n" + control(sweeps)


def row_cells(closed):
    """The row's cells first in the netlist, so that both row decks draw them alike, and a witness
    device after them whose current shows that they did."""
    lines = ["vbit bit 0 0", "vwitness witness 0 0.3"]
    for k in range(ROW_CELLS):
        lines += halves(k, f"qb{k}" if closed else "vin", f"q{k}" if closed else "vin", "vcell")
    lines.append("xwitness witness witness 0 0 sg13_lv_nmos w=0.3u l=0.13u")
    return lines


def row_settle_deck(code):
    """The row held by its switch from the rail at the code."""
    level = blocks.level(code)
    lines = ["hold snm row at its code", blocks.header(), *row_cells(True),
             "vvdd vdd 0 {vdd}", "vvref vref_source 0 {vref}", "rref vref_source vref 10k",
             *(f"vc{bit} c{bit} 0 {{{'vdd' if (code >> bit) & 1 else 0}}}" for bit in range(4)),
             "xrail vref c0 c1 c2 c3 vret vdd 0 rail_generator",
             "vsleep sleep 0 {vdd}",
             "xswitch sleep vret vcell vdd 0 drowsy_switch"]
    for k in range(ROW_CELLS):
        high = k % 2 == 0
        lines.append(f".ic v(q{k})={level if high else 0} v(qb{k})={0 if high else level}")
    ends = []
    for k in range(ROW_CELLS):
        ends += [f"let end_q{k} = v(q{k})[final]", f"let end_qb{k} = v(qb{k})[final]"]
    steps = [f"tran 1n {SETTLE:.3e} 0 10n",
             f"meas tran vvdd_row avg v(vcell) from={SETTLE - 50e-9:.3e} to={SETTLE:.3e}",
             f"meas tran vret_row avg v(vret) from={SETTLE - 50e-9:.3e} to={SETTLE:.3e}",
             f"let row_sink = {SINK}",
             "let row_witness = -i(vwitness)",
             "let final = length(v(vcell)) - 1",
             *ends,
             "let row_vvdd = vvdd_row",
             "let row_vret = vret_row",
             "wrdata row.txt row_vvdd row_vret row_sink row_witness "
             + " ".join(f"end_q{k} end_qb{k}" for k in range(ROW_CELLS))]
    return "\n".join(lines) + "\n" + control(steps)


def row_butterfly_deck(vvdd):
    """The same cells opened, at the row's settled supply."""
    lines = ["hold snm row butterflies", blocks.header(), *row_cells(False), "vvdd vdd 0 {vdd}",
             f"vcell vcell 0 {vvdd:.6f}", "vin vin 0 0"]
    steps = ["op", "let witness = -i(vwitness)", "wrdata witness.txt witness",
             f"dc vin 0 {vvdd:.6f} {vvdd / (2 * POINTS):.6f}",
             "wrdata butterflies.txt " + " ".join(f"q{k} qb{k}" for k in range(ROW_CELLS))]
    return "\n".join(lines) + "\n" + control(steps)


def cell_lobes(waves, name):
    """(state 1, state 0) lobes in volts of the cell whose halves drive q<name> and qb<name>."""
    vin = waves["v-sweep"]
    return butterfly.lobes(vin, waves[f"q{name}"], vin, waves[f"qb{name}"])


def lowest_code(lobes_by_code, state, floor):
    """Lowest code at and above which the state's lobe exceeds floor; 16 when code 15 does not."""
    lowest = 16
    for code in sorted(lobes_by_code, reverse=True):
        if lobes_by_code[code][state] > floor:
            lowest = code
        else:
            break
    return lowest


def nominal_code(per_cell):
    """The lower median over every cell and both states of the lowest retaining code."""
    codes = sorted(lowest_code(by_code, state, blocks.RETENTION_FLOOR)
                   for by_code in per_cell.values() for state in (0, 1))
    return codes[(len(codes) - 1) // 2]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/hold_snm"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    folder.mkdir(parents=True, exist_ok=True)

    # the corner's code, from the reference cells
    blocks.run(reference_deck(seed + REFERENCE_SEED_OFFSET), "reference", folder)
    per_cell = {f"r{k}": {} for k in range(REFERENCE_CELLS)}
    for code in blocks.CODES:
        waves = readback.load_wrdata(folder / f"reference{code}.txt")
        for name in per_cell:
            per_cell[name][code] = cell_lobes(waves, name)
    nominal = nominal_code(per_cell)
    worst_target = max(lowest_code(by_code, state, TARGET) for by_code in per_cell.values() for state in (0, 1))
    guard_codes = guard.codes()
    code = nominal + guard_codes
    print(f"nominal_code = {nominal}")
    print(f"mismatch_codes = {worst_target - nominal}")
    print(f"guard_codes = {guard_codes}")
    print(f"guard_overflow = {int(code > 15)}")
    code = min(code, 15)
    print(f"code = {code}")

    # the row at that code
    blocks.run(row_settle_deck(code), "row", folder)
    row = readback.load_wrdata(folder / "row.txt")
    vvdd = float(row["row_vvdd"][0])
    print(f"vvdd_mv = {vvdd * 1e3:.2f}")
    print(f"vret_mv = {float(row['row_vret'][0]) * 1e3:.2f}")
    print(f"sink_ua = {float(row['row_sink'][0]) * 1e6:.4f}")

    # its cells opened
    blocks.run(row_butterfly_deck(vvdd), "butterflies", folder)
    witness = float(readback.load_wrdata(folder / "witness.txt")["witness"][0])
    if abs(witness - float(row["row_witness"][0])) > 1e-6 * abs(witness):
        raise RuntimeError("the two row decks drew the cells differently")
    waves = readback.load_wrdata(folder / "butterflies.txt")
    worst = None
    for k in range(ROW_CELLS):
        one, zero = cell_lobes(waves, k)
        print(f"snm_cell{k}_mv = {min(one, zero) * 1e3:.2f}")
        worst = min(one, zero) if worst is None else min(worst, one, zero)
    print(f"snm_mv = {worst * 1e3:.2f}")


if __name__ == "__main__":
    main()
