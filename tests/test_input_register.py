import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("input_register", ROOT / "benches/input_register.py")
input_register = importlib.util.module_from_spec(spec)
spec.loader.exec_module(input_register)

VDD = 1.2
TIME = np.linspace(0.0, 80e-9, 80001)


def step(at, rising):
    return np.where(TIME >= at, VDD if rising else 0.0, 0.0 if rising else VDD)


def bench(offsets_ns, window_ns=(0.1, 0.3)):
    """Cycles 10 ns apart; the register takes the level at window's middle after the edge."""
    clock = np.zeros_like(TIME)
    cycles, pin, out = [], np.zeros_like(TIME), np.zeros_like(TIME)
    for index, offset in enumerate(offsets_ns):
        edge = 5e-9 + 10e-9 * index
        clock = clock + np.where((TIME >= edge) & (TIME < edge + 5e-9), VDD, 0.0)
        before = index % 2
        inside = (TIME >= edge - 4e-9) & (TIME < edge + 6e-9)
        pin = np.where(inside, step(edge + offset * 1e-9, not before), pin)
        taken = before if offset * 1e-9 > sum(window_ns) / 2 * 1e-9 else 1 - before
        out = np.where(inside & (TIME >= edge + 1e-9), VDD * taken, out)
        cycles.append({"offset_ns": offset, "edge": edge, "before": before})
    return {"time": TIME, "clock": clock, "in_d0": pin, "out_d0": out}, cycles


def test_known_window():
    waves, cycles = bench([-0.4, -0.1, 0.1, 0.15, 0.25, 0.4, 0.6])
    outcomes = input_register.captured(waves, cycles, ["d0"], VDD)["d0"]
    assert [taken for _, taken in outcomes] == [False, False, False, False, True, True, True]
    setup, hold = input_register.setup_hold(outcomes)
    assert setup == pytest.approx(-0.15, abs=0.005)
    assert hold == pytest.approx(0.25, abs=0.005)


def test_order_of_cycles_does_not_matter():
    waves, cycles = bench([0.6, 0.25, -0.4, 0.1, 0.4])
    setup, hold = input_register.setup_hold(input_register.captured(waves, cycles, ["d0"], VDD)["d0"])
    assert setup == pytest.approx(-0.1, abs=0.005)
    assert hold == pytest.approx(0.25, abs=0.005)


def test_a_late_taken_move_widens_the_window():
    outcomes = [(-0.4, False), (-0.1, False), (0.1, True), (0.15, False), (0.3, True), (0.5, True)]
    assert input_register.setup_hold(outcomes) == pytest.approx((0.1, 0.3))
    assert input_register.setup_hold(list(reversed(outcomes))) == pytest.approx((0.1, 0.3))


def test_offsets_that_do_not_span_the_edge_fail():
    with pytest.raises(ValueError):
        input_register.setup_hold([(0.3, True), (0.5, True)])
    with pytest.raises(ValueError):
        input_register.setup_hold([(-0.3, False), (-0.1, False)])


def test_output_between_levels_fails():
    waves, cycles = bench([-0.4, 0.6])
    waves["out_d0"] = np.full_like(TIME, VDD / 2)
    with pytest.raises(ValueError):
        input_register.captured(waves, cycles, ["d0"], VDD)


def test_missing_pin_fails():
    waves, cycles = bench([-0.4, 0.6])
    with pytest.raises(KeyError):
        input_register.captured(waves, cycles, ["a0"], VDD)
