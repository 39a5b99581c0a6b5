"""Hold static noise margin from the two half-cell transfer curves.

Curve a is q against qb (the half-cell that drives q), curve b is qb against q.
In coordinates turned by 45 degrees, u = (x - y)/sqrt(2) along the anti-diagonal
and w = (x + y)/sqrt(2) along the diagonal, with x = qb and y = q, each curve is
single-valued in u. The largest square in a lobe has its diagonal on a line of
constant u, so its side is the largest |w_a - w_b| in that lobe over sqrt(2).
"""
import numpy as np


def _rotated(x, y):
    u = (x - y) / np.sqrt(2.0)
    w = (x + y) / np.sqrt(2.0)
    order = np.argsort(u)
    return u[order], w[order]


def _padded(vin, out):
    """The curve held flat one span beyond each end, so that a stable point at
    a corner of the plot becomes a crossing like any other."""
    order = np.argsort(vin)
    vin, out = vin[order], out[order]
    span = vin[-1] - vin[0]
    return (np.concatenate(([vin[0] - span], vin, [vin[-1] + span])),
            np.concatenate(([out[0]], out, [out[-1]])))


def lobes(vin_a, qa, vin_b, qbb, points=4001):
    """Side of the largest square in each lobe, (state q=1, state q=0), in volts.

    vin_a, qa: input qb and output q of the half-cell driving q.
    vin_b, qbb: input q and output qb of the half-cell driving qb.
    A state that is not stable has 0.
    """
    arrays = [np.asarray(a, dtype=float) for a in (vin_a, qa, vin_b, qbb)]
    if any(a.ndim != 1 or a.size < 3 for a in arrays):
        raise ValueError("each transfer curve needs at least three points")
    if arrays[0].size != arrays[1].size or arrays[2].size != arrays[3].size:
        raise ValueError("input and output of a transfer curve differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a transfer curve holds a value that is not a number")
    (vin_a, qa), (vin_b, qbb) = _padded(arrays[0], arrays[1]), _padded(arrays[2], arrays[3])

    ua, wa = _rotated(vin_a, qa)     # x = qb = vin_a, y = q
    ub, wb = _rotated(qbb, vin_b)    # x = qb, y = q = vin_b
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not high > low:
        raise ValueError("the transfer curves do not overlap")
    u = np.linspace(low, high, points)
    d = np.interp(u, ua, wa) - np.interp(u, ub, wb)

    sign = np.where(d > 0.0, 1, -1)
    crossings = np.flatnonzero(sign[:-1] != sign[1:]) + 1
    one = zero = 0.0
    for start, stop in zip(crossings[:-1], crossings[1:]):
        segment = d[start:stop]
        peak = segment[np.argmax(np.abs(segment))]
        if peak > 0:
            one = max(one, peak / np.sqrt(2.0))
        else:
            zero = max(zero, -peak / np.sqrt(2.0))
    return one, zero


def hold_snm(vin_a, qa, vin_b, qbb):
    """Worst of both states' hold SNM in volts, 0 where the cell is not bistable."""
    return min(lobes(vin_a, qa, vin_b, qbb))


def bistable(vin_a, qa, vin_b, qbb, floor=0.0):
    one, zero = lobes(vin_a, qa, vin_b, qbb)
    return one > floor and zero > floor
