"""Drowsy array leakage against the row supply, in the subthreshold form of BTI and Leakage Aware
Dynamic Voltage Scaling for Reliable Low Power Cache Memories, Sec. II (eq. 2), with DIBL.

A device that is off conducts I0 exp((Vgs + eta Vds) / (m vt)) (1 - exp(-Vds / vt)), where I0 =
mu Cox (W/L) vt^2 exp(-Vth0 / (m vt)) lumps the threshold at zero drain bias. A drowsy row at
supply V draws three parts:

    I(V) = fixed + Icell exp(eta V / (m vt)) (1 - exp(-V / vt))
                 - Ibit / (1 + exp((V - Vknee) / Vwidth))

The fixed part (the switch's gate logic and the n-well junctions, on VDD) does not follow V. The
cells' off devices carry V. The access devices of the cells' high nodes see the bit lines near VDD
(Vds = VDD - V, Vgs = -V) and push current into the row, which flows back into the rail, so it
is subtracted. Above Vknee it falls exponentially; below, it is capped at Ibit, because a high
node that takes more current than its pull-down passes rises above the row supply and shuts its
own access device off. The access devices alone would give Vwidth = m vt / (1 + eta), about
27 mV at 25 C; the block runs fall about twice as steeply, so Vwidth is fitted.
"""
import dataclasses
import math
import pathlib

import numpy as np

from model import blocks, readback

ROWS = COLUMNS = 16
BOLTZMANN_OVER_Q = 8.617333e-5
SWING = 0.082
SUPPLIES = [round(0.225 + 0.025 * step, 3) for step in range(19)]
STEP = 1e-6
AVERAGED = 100e-9


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def slope_factor(temperature, swing=SWING):
    """m of the subthreshold swing m vt ln 10 (the kit's 82 mV/dec)."""
    return swing / (thermal_voltage(temperature) * math.log(10.0))


def shapes(supply, eta, knee, width, temperature):
    """The cells' and the bit lines' terms at unit current."""
    vt = thermal_voltage(temperature)
    m = slope_factor(temperature)
    supply = np.asarray(supply, dtype=float)
    cells = np.exp(eta * supply / (m * vt)) * (1.0 - np.exp(-supply / vt))
    bits = 1.0 / (1.0 + np.exp((supply - knee) / width))
    return cells, bits


@dataclasses.dataclass
class Fit:
    fixed: float
    cells: float
    bits: float
    eta: float
    knee: float
    width: float
    temperature: float

    def row(self, supply):
        """Current of a sixteenth of the drowsy array at its supply, in amperes."""
        cells, bits = shapes(supply, self.eta, self.knee, self.width, self.temperature)
        return self.fixed + self.cells * cells - self.bits * bits

    def printable(self):
        return {"leak_fixed_na": f"{self.fixed * 1e9:.4f}", "leak_cells_pa": f"{self.cells * 1e12:.4f}",
                "leak_bits_pa": f"{self.bits * 1e12:.4f}", "leak_eta": f"{self.eta:.4f}",
                "leak_knee_mv": f"{self.knee * 1e3:.1f}", "leak_width_mv": f"{self.width * 1e3:.1f}",
                "leak_slope_factor": f"{slope_factor(self.temperature):.4f}"}


@dataclasses.dataclass
class Parts:
    supplies: np.ndarray
    row: np.ndarray
    temperature: float


def nonnegative_least_squares(matrix, target):
    """Least squares with every coefficient at or above zero, by trying each set of free columns
    (three columns make seven sets). Returns the residual sum of squares and the coefficients."""
    columns = matrix.shape[1]
    best = (float(np.sum(target ** 2)), np.zeros(columns))
    for mask in range(1, 1 << columns):
        free = [column for column in range(columns) if (mask >> column) & 1]
        solution, *_ = np.linalg.lstsq(matrix[:, free], target, rcond=None)
        if np.any(solution < 0):
            continue
        coefficients = np.zeros(columns)
        coefficients[free] = solution
        error = float(np.sum((matrix @ coefficients - target) ** 2))
        if error < best[0]:
            best = (error, coefficients)
    return best


def fit_row(supplies, currents, temperature):
    """Least relative error of the law: the three currents are linear, at or above zero, for a
    given eta, knee and width, which are searched on a grid."""
    supplies, currents = np.asarray(supplies, dtype=float), np.asarray(currents, dtype=float)
    if supplies.shape != currents.shape or supplies.size < 6:
        raise ValueError("a fit needs six supply points or more, each with its current")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(supplies)):
        raise ValueError("a supply or a current is not a number")
    # a floor at a twentieth of the largest current keeps a point near zero from taking over
    weights = 1.0 / np.maximum(np.abs(currents), 0.05 * np.max(np.abs(currents)))

    def solve(eta, knee, width):
        cells, bits = shapes(supplies, eta, knee, width, temperature)
        matrix = np.column_stack([np.ones_like(supplies), cells, -bits]) * weights[:, None]
        return nonnegative_least_squares(matrix, currents * weights)

    best = None
    for eta in np.linspace(0.0, 0.3, 16):
        for knee in np.linspace(0.15, 0.45, 61):
            for width in (0.005, 0.0075, 0.010, 0.0125, 0.015, 0.020, 0.025, 0.030):
                error, coefficients = solve(eta, knee, width)
                if best is None or error < best[0]:
                    best = (error, eta, knee, width, coefficients)
    _, eta, knee, width, (fixed, cells, bits) = best
    return Fit(float(fixed), float(cells), float(bits), float(eta), float(knee), float(width), temperature)


def fit(parts):
    return fit_row(parts.supplies, parts.row, parts.temperature)


def array_current(fit, vvdd):
    """Every row drowsy at vvdd: sixteen times a column with its row switch."""
    return float(COLUMNS * fit.row(vvdd))


def errors(model, transistors):
    """|model - transistors| / transistors in percent, code by code."""
    if set(model) != set(transistors) or not model:
        raise ValueError(f"the model has codes {sorted(model)} and the transistors {sorted(transistors)}")
    result = {}
    for code, measured in transistors.items():
        if not measured > 0:
            raise ValueError(f"the transistor current at code {code} is {measured:g} A, not positive")
        result[code] = abs(model[code] - measured) / measured * 100.0
    return result


def worst(model, transistors):
    """The code with the largest error, and that error in percent."""
    found = errors(model, transistors)
    code = max(found, key=found.get)
    return code, found[code]


def parts_deck(vdd, supply):
    """A sixteenth of the array: one column (its 16 cells, precharge, write driver and the sense
    amplifier's leakage into its floating bit lines) and one row switch, every row supply at the
    rail source. Each supply gets its own run from cells set exactly at it, because a cell whose
    high node lags a step of its supply by a few millivolts changes the row's current by tens of
    percent for microseconds below about 0.35 V. The bit lines start at VDD, as in the macro's
    testbenches."""
    word_lines = " ".join("0" for _ in range(ROWS))
    row_supplies = " ".join("rail" for _ in range(ROWS))
    states = [f".ic v(xcolumn.xc{row}_q)={(row % 2) * supply} v(xcolumn.xc{row}_qb)={(1 - row % 2) * supply}"
              for row in range(ROWS)]
    return "\n".join([
        "leakage of the array's parts",
        blocks.header(),
        f"vrow vrow 0 {vdd}",
        f"vsense vsense 0 {vdd}",
        f"voff off 0 {vdd}",
        f"vretention rail 0 {supply}",
        "xswitch off rail rail vrow 0 drowsy_switch",
        wrap(f"xcolumn {word_lines} {row_supplies} off 0 0 0 dout vrow vsense 0 column"),
        "cdout dout 0 10f",
        *states,
        f".ic v(xcolumn.bl)={vdd} v(xcolumn.blb)={vdd}",
        f".ic v(xswitch.sleepb)=0 v(xswitch.hdrg)={vdd} v(xswitch.retg)=0 v(xswitch.hdra)=0",
        f".ic v(xswitch.hdrsense)={vdd} v(xswitch.reta)={vdd} v(xswitch.retsense)=0",
        f".tran 1n {STEP:.4e} 0 5n",
        ".control",
        "save i(vrow) i(vretention) v(rail)",
        "run",
        "let row_current = -i(vrow) - i(vretention)",
        "let vvdd_level = v(rail)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata parts.txt row_current vvdd_level",
        ".endc",
        ".end",
    ]) + "\n"


def wrap(text, words=12):
    """A netlist line continued every so many words."""
    fields = text.split()
    return "\n+ ".join(" ".join(fields[index:index + words]) for index in range(0, len(fields), words))


def read_part(path):
    """Row current and supply averaged over the end of one run."""
    waves = readback.load_wrdata(path)
    time = waves["time"]
    inside = (time > STEP - AVERAGED) & (time <= STEP)
    if np.count_nonzero(inside) < 2 or time[-1] < STEP * (1 - 1e-6):
        raise ValueError(f"{path}: the run ends at {time[-1]:g} s, before {STEP:g} s")
    return float(np.mean(waves["row_current"][inside])), float(np.mean(waves["vvdd_level"][inside]))


def part_runs(folder, vdd, temperature):
    rows, supplies = [], []
    for supply in SUPPLIES:
        run = pathlib.Path(folder) / f"supply{supply * 1e3:.0f}mv"
        run.mkdir(parents=True, exist_ok=True)
        blocks.run(parts_deck(vdd, supply), "parts", run)
        current, level = read_part(run / "parts.txt")
        rows.append(current)
        supplies.append(level)
    return Parts(np.array(supplies), np.array(rows), temperature)
