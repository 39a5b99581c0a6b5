"""Pin schedules for the macro benches, typed out as PWL sources behind real inverters."""
import json

ROWS = COLUMNS = 16
ALL_ROWS = (1 << ROWS) - 1
PERIOD = 10e-9
EDGE = 100e-12
# drowsy bits may change this long after the rising clock edge without touching that access
HOLD_TIME = 0.6e-9
# a falling drowsy bit holds wake_ready low within this time of its fall
BLOCKING_TIME = 0.5e-9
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
        self.group = None
        self.paced = []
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

    def set_drowsy(self, mask, at=None):
        self.set_bus("dr", ROWS, mask, at)

    def idle(self, seconds):
        self.time += seconds

    def mark(self, name):
        self.marks[name] = self.time

    def pace(self, seconds, step):
        """Breakpoints every step from now on, for a window in which nothing else sets the time
        step and a held node must not see a long one."""
        self.paced.append((self.time, self.time + seconds, step))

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
            read = {"t": edge + SAMPLE_AFTER_EDGE, "edge": edge, "row": row, "word": expect}
            if self.group:
                read["group"] = self.group
            self.reads.append(read)
        self.time += PERIOD
        return edge

    def write(self, row, word):
        return self.cycle(row, word, write=True)

    def read(self, row, expect=None):
        return self.cycle(row, expect=expect)

    def sources(self, vdd="{vdd}"):
        """PWL sources of the inverted levels and the driver that inverts them back. Times carry eight
        digits, because five round a 100 ps edge onto its own start past 10 us."""
        lines = []
        for pin in PINS:
            points = []
            for at, level in self.levels[pin]:
                value = "0" if level else vdd
                other = vdd if level else "0"
                if at > 0:
                    points.append(f"{at:.7e} {other}")
                    points.append(f"{at + EDGE:.7e} {value}")
                else:
                    points.append(f"0 {value}")
            lines.append(wrap(f"vs_{pin} s_{pin} 0 pwl({' '.join(points)})"))
            lines.append(f"xd_{pin} s_{pin} {pin} vdd 0 bench_driver")
        if self.paced:
            points = ["0 0"]
            for start, stop, step in self.paced:
                for index in range(round((stop - start) / step) + 1):
                    points.append(f"{start + index * step:.7e} {index % 2}")
            lines.append("* breakpoints only: the source drives nothing")
            lines.append(wrap(f"vpace pace 0 pwl({' '.join(points)})"))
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


def level(code):
    """Retention rail set point in volts."""
    return 0.250 + 0.025 * code


def default_word(row):
    return sum(1 << column for column in range(COLUMNS) if (row + column) % 2)


def column_node(prefix, column, path):
    """A net inside a column. The macro simulates the drawn column's extracted netlist, which is
    flat, so a cell's q (xc3.q in the schematic) is the net xc3_q there."""
    return f"{prefix}.xcol{column}.{path.replace('.', '_')}"


def initial_state(prefix="xdut.xcore", words=None, drowsy=0, code=15, dout=0, bit_lines="{vdd}"):
    """Initial conditions that hold one node of every storage loop that holds at time 0 (clk
    low) at a set state through the operating point, so that no latch rests metastable. The
    open latches follow their inputs, and every other net, the rail and the row supplies
    included, is left to the operating point, which has a single answer once the loops are set.

    words maps a row to its stored word (other rows hold a checkerboard), drowsy is the mask of
    rows that start from the rail. The bit lines float while every row is drowsy, and are held
    then at bit_lines (their precharged level unless given), or wherever bit_lines is given.
    """
    words = {row: default_word(row) for row in range(ROWS)} | dict(words or {})
    vret = f"{level(code):.4f}"
    high, low = "{vdd}", "0"

    # ngspice pins each .ic node by a pass over every node of the circuit in every
    # operating-point iteration, so the complement of each loop is left free. With 945 held
    # nodes an iteration on the whole macro took 0.32 s, against 0.04 s with none.
    lines = ["* initial state"]
    for row in range(ROWS):
        asleep = (drowsy >> row) & 1
        supply = vret if asleep else high

        # cells; a drowsy cell's high node is held as well, at the rail's level, as the testbenches'
        # figures were taken with it there and it settles 1 mV lower when left free
        for column in range(COLUMNS):
            one = (words[row] >> column) & 1
            held = f"v({column_node(prefix, column, f'xc{row}.q')})={supply if one else low}"
            if asleep:
                held += f" v({column_node(prefix, column, f'xc{row}.qb')})={low if one else supply}"
            lines.append(".ic " + held)

    # output latches, and the bit lines where they float
    for column in range(COLUMNS):
        node = f"{prefix}.xcol{column}"
        held = f"v({column_node(prefix, column, 'xol.q')})={high if (dout >> column) & 1 else low}"
        if bit_lines != high or drowsy == ALL_ROWS:
            held += f" v({node}.bl)={bit_lines} v({node}.blb)={bit_lines}"
        lines.append(".ic " + held)

    # input registers: the slave holds 0 while clk is low, the open master follows its pin
    registers = [f"xra{bit}" for bit in range(4)] + [f"xrd{bit}" for bit in range(COLUMNS)] + ["xrwe"]
    lines.append(wrap(".ic " + " ".join(f"v({prefix}.xcontrol.{register}.s)={low}" for register in registers)))
    return "\n".join(lines)
