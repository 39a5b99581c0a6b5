#!/usr/bin/env python3
"""Draws the datasheet's plots (doc/plots/*.png) from the figures that signoff runs printed."""
import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
LINE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$")


def figures(path):
    """name = value lines of a testbench's log."""
    path = pathlib.Path(path)
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise ValueError(f"{path}: no figures")
    return found


def log(spec, bench, corner):
    folder = pathlib.Path(spec) / bench / corner
    for name in ("command.log", "post.log"):
        if (folder / name).exists():
            return figures(folder / name)
    raise FileNotFoundError(f"{folder}: no log of figures")


def per_code(found, pattern):
    """{code: value} of the figures named by pattern with {code} in it; every code must be there."""
    values = {}
    for code in range(16):
        name = pattern.format(code=code)
        if name not in found:
            raise KeyError(f"no figure {name}")
        values[code] = found[name]
    return values


def figure(title, xlabel, ylabel):
    plot, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    return plot, axes


def save(plot, name, source):
    plot.text(0.01, 0.01, source, fontsize=5, color="grey")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(ROOT / "doc/plots" / name)
    plt.close(plot)


def leakage_plot(spec, run, leakage_spec=None, leakage_run=None):
    """The model bench at tt against the macro, and the leakage bench's settled ratio at ff, which
    may come from a run of its own."""
    model = log(spec, "model", "tt")
    leakage = log(leakage_spec or spec, "leakage", "ff")
    plot, axes = figure("Drowsy array current against code", "trim code", "current (nA)")
    codes = list(range(16))
    modelled = per_code(model, "leak_model_code{code}_na")
    macro = per_code(model, "leak_macro_code{code}_na")
    axes.plot(codes, [macro[c] for c in codes], "o-", label="transistors, tt")
    axes.plot(codes, [modelled[c] for c in codes], "s--", label="model, tt")
    axes.legend(fontsize=7, loc="upper left")

    ratio = per_code(leakage, "ratio_code{code}_pct")
    from_vdd = per_code(leakage, "vdd_code{code}_ua")
    active = leakage["active_ua"]
    twin = axes.twinx()
    twin.plot(codes, [ratio[c] for c in codes], "^:", color="tab:red", label="ratio to active, ff 85 C")
    twin.plot(codes, [100.0 * from_vdd[c] / active for c in codes], "v:", color="tab:orange",
              label="from VDD alone, ff 85 C")
    twin.set_ylim(0, 50)
    twin.set_ylabel("drowsy / active (%)", fontsize=8)
    twin.tick_params(labelsize=7)
    twin.legend(fontsize=7, loc="lower right")
    if leakage_spec is None:
        source = f"{run}; model bench at tt, leakage bench at ff"
    elif leakage_run:
        source = f"model bench at tt: {run}; leakage bench at ff: {leakage_run}"
    else:
        raise ValueError("a leakage run of its own needs its name")
    save(plot, "leakage_vs_code.png", source)


def snm_plot(spec, run):
    plot, axes = figure("Hold SNM against code, nominal cell", "trim code", "hold SNM (mV)")
    for corner, style in (("ss", "-"), ("ff", "--")):
        found = log(spec, "model", corner)
        fresh = per_code(found, "snm_fresh_code{code}_mv")
        aged = per_code(found, "snm_aged_code{code}_mv")
        axes.plot(list(fresh), list(fresh.values()), "o" + style, markersize=3, label=f"fresh, {corner}")
        axes.plot(list(aged), list(aged.values()), "x" + style, markersize=3, label=f"ten years, {corner}")
    axes.axhline(60, color="grey", linewidth=0.8)
    axes.legend(fontsize=7)
    save(plot, "snm_vs_code.png", f"{run}; model bench")


def guard_plot(spec, run):
    plot, axes = figure("Guard band against lifetime", "lifetime (years)", "guard band (codes)")
    for corner in CORNERS:
        found = log(spec, "model", corner)
        years = sorted(float(name.split("_years")[1].removesuffix("_codes").replace("p", "."))
                       for name in found if name.startswith("guard_years"))
        if not years:
            raise KeyError(f"no guard_years figures at {corner}")
        values = [found[f"guard_years{format(y, 'g').replace('.', 'p')}_codes"] for y in years]
        axes.step(years, values, where="post", label=corner)
    axes.set_xscale("log")
    axes.legend(fontsize=7, ncol=3)
    save(plot, "guard_vs_lifetime.png", f"{run}; model bench")


def access_plot(spec, char, run, char_run):
    values = {}
    for corner in ("tt", "ff", "sf", "fs"):
        values[corner] = log(char, "access", corner)["access_ns"]
    for folder in sorted((pathlib.Path(spec) / "access").glob("ss_temp_*")):
        values[f"ss {folder.name.split('_')[-1]} C"] = log(spec, "access", folder.name)["access_ns"]
    plot, axes = figure("Access time against corner", "corner", "clk to dout (ns)")
    names = list(values)
    axes.bar(names, [values[name] for name in names], color="tab:blue")
    axes.axhline(5.0, color="grey", linewidth=0.8)
    axes.tick_params(axis="x", labelsize=6)
    save(plot, "access_vs_corner.png", f"ss: {run}; others: {char_run}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/niadrowsy.toml")
    parser.add_argument("--run", required=True, help="that run, in words")
    parser.add_argument("--char", required=True, help="spec folder of the access runs of char/macro.toml")
    parser.add_argument("--char-run", required=True, help="that run, in words")
    parser.add_argument("--leakage", help="spec folder of a leakage run at ff of its own, if not the sign-off run")
    parser.add_argument("--leakage-run", help="that run, in words")
    options = parser.parse_args()
    (ROOT / "doc/plots").mkdir(exist_ok=True)
    leakage_plot(options.spec, options.run, options.leakage, options.leakage_run)
    snm_plot(options.spec, options.run)
    guard_plot(options.spec, options.run)
    access_plot(options.spec, options.char, options.run, options.char_run)


if __name__ == "__main__":
    main()
