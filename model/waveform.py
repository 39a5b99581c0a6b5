"""Times, levels and averages taken from transient waveforms."""
import numpy as np


def _checked(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal one-dimensional arrays of two points or more")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(values)):
        raise ValueError("time runs backwards or a value is not a number")
    return time, values


def crossings(time, values, level, edge):
    """Every time at which the wave crosses level rising or falling, in order."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    time, values = _checked(time, values)
    above = values > level
    if edge == "rise":
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[hits], time[hits + 1], values[hits], values[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, values, level, edge, after=0.0):
    """First time after `after` at which the wave crosses level rising or falling."""
    for at in crossings(time, values, level, edge):
        if at >= after:
            return float(at)
    raise ValueError(f"no {edge} through {level:g} after {after:g} s")


def mean(time, values, start, stop):
    """Time average over [start, stop]."""
    time, values = _checked(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def window(time, values, start, stop):
    time, values = _checked(time, values)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start:g} and {stop:g} s")
    return time[inside], values[inside]


def settle_time(time, values, start, stop, target, tolerance):
    """Time from start until the wave last leaves target +- tolerance within [start, stop]."""
    t, v = window(time, values, start, stop)
    outside = np.flatnonzero(np.abs(v - target) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError("the wave has not settled by the end of the window")
    return float(t[last + 1] - start)
