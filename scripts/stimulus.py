"""Pin schedules for the macro benches, typed out as PWL sources behind real inverters."""
import json

ROWS = COLUMNS = 16
PERIOD = 10e-9
EDGE = 100e-12
SAMPLE_AFTER_EDGE = 9.5e-9

PINS = (["clk"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(COLUMNS)] + ["we"]
        + [f"dr{i}" for i in range(ROWS)] + [f"c{i}" for i in range(4)])

DRIVER = """.subckt bench_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends"""


class Schedule:
    """Logic levels of every input pin over time, and the reads to check."""

    def __init__(self, code=15):
        self.time = 0.0
        self.levels = {pin: [(0.0, 0)] for pin in PINS}
        self.reads = []
        self.marks = {}
        self.set_code(code)

    def set(self, pin, level, at=None):
        at = self.time if at is None else at
        points = self.levels[pin]
        if at == 0.0:
            points[0] = (0.0, level)
        elif points[-1][1] != level:
            if at < points[-1][0] + EDGE:
                raise ValueError(f"{pin} changes twice within one edge at {at:g} s")
            points.append((at, level))

    def set_bus(self, prefix, width, value, at=None):
        for bit in range(width):
            self.set(f"{prefix}{bit}", (value >> bit) & 1, at)

    def set_code(self, code):
        self.set_bus("c", 4, code)

    def set_drowsy(self, mask):
        self.set_bus("dr", ROWS, mask)

    def idle(self, seconds):
        self.time += seconds

    def mark(self, name):
        self.marks[name] = self.time

    def cycle(self, row, word=None, write=False, expect=None):
        """One access: inputs change at the start, clk rises half a period later."""
        self.set_bus("a", 4, row)
        self.set("we", int(write))
        if write:
            self.set_bus("d", COLUMNS, word)
        edge = self.time + PERIOD / 2
        self.set("clk", 1, edge)
        self.set("clk", 0, edge + PERIOD / 2)
        if expect is not None:
            self.reads.append({"t": edge + SAMPLE_AFTER_EDGE, "edge": edge, "row": row, "word": expect})
        self.time += PERIOD
        return edge

    def write(self, row, word):
        return self.cycle(row, word, write=True)

    def read(self, row, expect=None):
        return self.cycle(row, expect=expect)

    def sources(self, vdd="{vdd}"):
        """PWL sources of the inverted levels and the driver that inverts them back."""
        lines = []
        for pin in PINS:
            points = []
            for at, level in self.levels[pin]:
                value = "0" if level else vdd
                other = vdd if level else "0"
                if at > 0:
                    points.append(f"{at:.4e} {other}")
                    points.append(f"{at + EDGE:.4e} {value}")
                else:
                    points.append(f"0 {value}")
            lines.append(wrap(f"vs_{pin} s_{pin} 0 pwl({' '.join(points)})"))
            lines.append(f"xd_{pin} s_{pin} {pin} vdd 0 bench_driver")
        return "\n".join(lines)

    def expectations(self, **extra):
        return json.dumps({"reads": self.reads, "marks": self.marks, **extra}, indent=1) + "\n"


def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def dut(core=True):
    pins = " ".join(PINS)
    outputs = " ".join(f"q{i}" for i in range(COLUMNS))
    if core:
        return wrap(f"xdut {pins} vref {outputs} wake_ready vdd vdda vret_gen vret_arr 0 niadrowsy_core")
    return wrap(f"xdut {pins} vref {outputs} wake_ready vdd 0 niadrowsy")


def supplies(core=True):
    # the 10 ohm keeps the meter out of a loop of capacitors, which stalls the solver
    meters = ["vvdda vdda 0 {vdd}", "vmeter vret_gen vret_meter 0", "rmeter vret_meter vret_arr 10"] if core else []
    return "\n".join(["vvdd vdd 0 {vdd}"] + meters + [
        "vvref vref_source 0 {vref}",
        "* the reference comes through a source impedance",
        "rref vref_source vref 10k",
    ] + [f"cload{i} q{i} 0 10f" for i in range(COLUMNS)] + ["cload_ready wake_ready 0 10f"])


def power_up(prefix="xdut.xcore"):
    """Initial conditions for the operating point: every bit cell, output latch and register
    slave is set, so that no storage loop rests at its metastable point."""
    lines = ["* power-up state"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            one = (row + column) % 2
            cell = f"{prefix}.xcol{column}.xc{row}"
            lines.append(f".ic v({cell}.q)={one} v({cell}.qb)={1 - one}")
    for column in range(COLUMNS):
        lines.append(f".ic v({prefix}.xcol{column}.xol.q)=0 v({prefix}.xcol{column}.xol.qb)=1")
    registers = [f"xra{bit}" for bit in range(4)] + [f"xrd{bit}" for bit in range(COLUMNS)] + ["xrwe"]
    for register in registers:
        lines.append(f".ic v({prefix}.xcontrol.{register}.s)=0")
    return "\n".join(lines)
