#!/usr/bin/env python3
"""Model bench: drowsy leakage fitted to block runs against the transistor macro, and the sense
amplifier offset from the kit's mismatch coefficients against a mismatch run."""
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from model import aging, blocks, butterfly, guard, leakage, offset, readback, waveform  # noqa: E402
from stimulus import ALL_ROWS, DRIVER, ROWS, Schedule, dut, initial_state, supplies, wrap  # noqa: E402

HOLD = 2e-6
# a step up at the low codes leaves the cells' high nodes behind their supply for microseconds
LOW_CODES_HOLD = 4e-6
STEP_CHARGE = 300e-9
WINDOW = 200e-9
# the window ends this long before the next code step, whose edge the last time step would average in
GAP = 20e-9
JUDGED = ("tt",)
LIFETIMES_YEARS = (1, 3, 10, 20)


def macro_deck():
    """The leakage testbench's circuit with every row drowsy from the start, the code stepped up
    from 0 to 15, each code's current averaged over the end of its hold. Stepping up lets the
    pass device set each level at once, where a step down waits for the sink and the array's own
    leakage, and the windows would see the row supplies still falling."""
    s = Schedule(code=0)
    s.set_drowsy(ALL_ROWS)
    windows = []
    for code in range(16):
        step = s.time
        if code:
            s.set_code(code)
        s.idle(LOW_CODES_HOLD if code < 4 else HOLD)
        windows.append((code, step, s.time - GAP - WINDOW, s.time - GAP))
    s.idle(10e-9)
    probes = ["i(vvdda)", "i(vmeter)", "v(vret_arr)"] + [f"v(xdut.vv{row})" for row in (0, 15)]
    lets = [f"let probe{index} = {probe}" for index, probe in enumerate(probes)]
    deck = "\n".join([
        "drowsy leakage of the macro at each code",
        blocks.header(),
        f".include {ROOT}/cells/niadrowsy_core.sp",
        DRIVER, supplies(core=True), dut(core=True), s.sources(),
        initial_state("xdut", drowsy=ALL_ROWS, code=0),
        f".tran 20p {s.time:.4e} 0 10n",
        ".control",
        wrap("save " + " ".join(probes)),
        "run",
        *lets,
        "set wr_singlescale",
        "set wr_vecnames",
        wrap("wrdata macro.txt " + " ".join(f"probe{index}" for index in range(len(probes)))),
        ".endc",
        ".end",
    ]) + "\n"
    return deck, windows


def displacement(time, current, rail, step, start, stop):
    """The array's capacitance from the charge that a code step puts into it (the current above
    the settled one for STEP_CHARGE after the step, over the rail's rise), and the current that
    the rail's drift in the window draws from that capacitance."""
    settled = waveform.mean(time, current, start, stop)
    rise = waveform.mean(time, rail, start, stop) - waveform.mean(time, rail, step - 100e-9, step)
    if rise < 5e-3:
        raise ValueError(f"the rail rose {rise * 1e3:.2f} mV at the code step at {step * 1e9:.0f} ns, not a step")
    charge = (waveform.mean(time, current, step, step + STEP_CHARGE) - settled) * STEP_CHARGE
    capacitance = charge / rise
    before, after = readback.sample(time, rail, [start, stop])
    return capacitance, capacitance * (after - before) / (stop - start)


def macro_leakage(folder):
    """Array current (from VDD through the array supply, and from the rail) in each code's window,
    less the current that the rail's slow fall after each step up draws from the array's own
    capacitance. The rail overshoots a step and sits a few millivolts high, inside the sink's
    dead band, while the array's leakage alone brings it down."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, windows = macro_deck()
    blocks.run(deck, "macro", folder)
    waves = readback.load_wrdata(folder / "macro.txt")
    time = waves["time"]
    total = -waves["probe0"] + waves["probe1"]
    rail = waves["probe2"]
    result = {}
    for code, step, start, stop in windows:
        measured = waveform.mean(time, total, start, stop)
        capacitance, drawn = (displacement(time, total, rail, step, start, stop) if code
                              else (float("nan"), 0.0))
        result[code] = (measured - drawn, measured, capacitance, waveform.mean(time, rail, start, stop))
    return result


def guard_band(folder, vdd, corner):
    """The guard band's three parts at this corner against the band that every die gets, the
    nominal cell's hold SNM at every code fresh and after the lifetime, and the band at other
    lifetimes."""
    parts = guard.live_parts(folder, vdd, corner)
    programmed = guard.codes()
    for name in ("lowest", "mismatch", "aging", "tester", "band"):
        print(f"guard_{name}_codes = {parts[name]}")
    print(f"guard_programmed_codes = {programmed}")
    print(f"guard_shortfall_codes = {parts['band'] - programmed}")
    print(f"guard_overflow = {int(parts['lowest'] + programmed > 15)}")

    vvdd = parts["vvdd"]
    for part in ["aged", *(f"years{years}" for years in LIFETIMES_YEARS)]:
        (folder / part).mkdir(parents=True, exist_ok=True)
    cases = [(vvdd[code], *aging.cell_shifts(vvdd[code], corner, aging.LIFETIME, guard.STRESS_VDD,
                                             guard.STRESS_TEMP)) for code in blocks.CODES]
    curves = blocks.aged_butterflies(folder / "aged", cases, vdd=vdd)
    for code, (vin, q, qb) in zip(blocks.CODES, curves):
        print(f"snm_fresh_code{code}_mv = {parts['fresh'][code] * 1e3:.2f}")
        print(f"snm_aged_code{code}_mv = {min(butterfly.lobes(vin, q, vin, qb)) * 1e3:.2f}")

    lobes = {code: (value, value) for code, value in parts["fresh"].items()}
    for years in LIFETIMES_YEARS:
        codes, _ = guard.aging_part(folder / f"years{years}", vdd, corner, vvdd, lobes, parts["start"],
                                    years * aging.YEAR)
        print(f"guard_years{years}_codes = {parts['mismatch'] + codes + parts['tester']}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    for part in ("levels", "parts", "offset"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        macro = pool.submit(macro_leakage, folder / "macro") if corner in JUDGED else None

        # drowsy leakage model
        levels = blocks.row_levels(folder / "levels", vdd)
        vvdd = {code: levels[code][1] for code in levels}
        parts = leakage.part_runs(folder / "parts", vdd, float(os.environ["SIGNOFF_TEMP"]))
        fit = leakage.fit(parts)
        for name, value in fit.printable().items():
            print(f"{name} = {value}")
        model = {code: leakage.array_current(fit, vvdd[code]) for code in sorted(vvdd)}
        for code, current in model.items():
            print(f"leak_model_code{code}_na = {current * 1e9:.4f}")

        # sense amplifier offset
        if corner in JUDGED:
            coefficient = offset.mismatch_coefficient("nmos")
            sigma_model = offset.pair_offset_sigma(coefficient)
            sigma_blocks = offset.sigma(offset.measured_offsets(folder / "offset", vdd))
            print(f"offset_sigma_model_mv = {sigma_model * 1e3:.3f}")
            print(f"offset_sigma_blocks_mv = {sigma_blocks * 1e3:.3f}")
            print(f"offset_error_pct = {abs(sigma_model - sigma_blocks) / sigma_blocks * 100:.2f}")

        # guard band
        guard_band(folder / "guard", vdd, corner)

        # the model against the transistor macro
        if macro is not None:
            transistors = macro.result()
            for code, (current, measured, capacitance, rail) in sorted(transistors.items()):
                print(f"leak_macro_code{code}_na = {current * 1e9:.4f}")
                print(f"leak_macro_measured_code{code}_na = {measured * 1e9:.4f}")
                if code:
                    print(f"array_capacitance_code{code}_pf = {capacitance * 1e12:.3f}")
                print(f"vret_macro_code{code}_mv = {rail * 1e3:.2f}")
            errors = leakage.errors(model, {code: value[0] for code, value in transistors.items()})
            for code, error in sorted(errors.items()):
                print(f"leak_error_code{code}_pct = {error:.2f}")
            code, error = leakage.worst(model, {code: value[0] for code, value in transistors.items()})
            print(f"leak_error_worst_code = {code}")
            print(f"leak_error_pct = {error:.2f}")


if __name__ == "__main__":
    main()
