"""The trim search in Icarus against the behavioural macro."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/trim_search.sv", "rtl/sim/macro_model.sv", "rtl/sim/tb_trim_search.sv"]


def compile_bench(work):
    binary = pathlib.Path(work) / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / s) for s in SOURCES]], check=True)
    return binary


def table(lowest_one, lowest_zero, weak=()):
    """512 lowest retaining codes: value 1 of the 256 bits, then value 0 (16: none retains)."""
    codes = [int(lowest_one)] * 256 + [int(lowest_zero)] * 256
    for entry in weak:
        codes[(0 if entry["value"] else 256) + 16 * entry["row"] + entry["bit"]] = int(entry["lowest"])
    if any(not 0 <= code <= 16 for code in codes):
        raise ValueError("a lowest retaining code lies outside 0 to 16")
    return codes


def run(binary, work, name, codes, guard, expect_fail=0, expect_lowest=None, expect_shipped=None,
        stuck_not_ready=False, plusargs=None):
    """Runs one search; returns (passed, unknowns, lowest, shipped, fail)."""
    path = pathlib.Path(work) / f"{name}.memh"
    path.write_text("".join(f"{code:02x}\n" for code in codes))
    arguments = ["vvp", "-n", str(binary), f"+retention={path}", f"+guard={guard}", f"+expect_fail={expect_fail}"]
    if expect_lowest is not None:
        arguments.append(f"+expect_lowest={expect_lowest}")
    if expect_shipped is not None:
        arguments.append(f"+expect_shipped={expect_shipped}")
    if stuck_not_ready:
        arguments.append("+stuck_not_ready")
    arguments += [f"+{key}={value}" for key, value in (plusargs or {}).items()]
    output = subprocess.run(arguments, capture_output=True, text=True, timeout=600).stdout
    found = {key: re.search(rf"^{key} = (\d+)$", output, re.M) for key in ("unknowns", "lowest_code", "shipped_code", "fail")}
    result = re.search(r"^result: (PASS|FAIL)", output, re.M)
    if not result or not all(found.values()):
        raise RuntimeError(f"search {name}: the bench printed no result\n{output}")
    values = {key: int(match[1]) for key, match in found.items()}
    return result[1] == "PASS", values["unknowns"], values["lowest_code"], values["shipped_code"], values["fail"]
