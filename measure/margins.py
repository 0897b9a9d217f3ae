import math

import numpy as np

from .waves import MeasureError, read_table

# gaps under 0.1 mV count as touching, so a stable point at the very end of a
# sweep still bounds its lobe and a lost lobe still reads 0 instead of failing
TOUCH = 1e-4


def read_columns(path, names):
    """The named columns of a DC sweep, in that order."""
    columns = read_table(path, names, scale=None)
    count = len(columns[names[0].lower()])
    if count < 10:
        raise MeasureError(f"{path} holds {count} points, too few for a sweep")
    return [columns[name.lower()] for name in names]


def _rotated(q, qb):
    u = (q - qb) / math.sqrt(2)
    v = (q + qb) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def butterfly_lobes(q_first, qb_first, q_second, qb_second):
    """Sides of the largest square in each lobe of a butterfly plot, in volts.

    The first curve is QB against Q, the second Q against QB. In axes turned by
    45 degrees a square's diagonal is the vertical gap between the curves, so a
    side is that gap over sqrt(2). The gap falls through zero at the metastable
    point and rises through zero at a stable one, which bounds each lobe. A cell
    with no metastable point has lost a lobe, and both sides come out 0.
    """
    u_first, v_first = _rotated(np.asarray(q_first, float), np.asarray(qb_first, float))
    u_second, v_second = _rotated(np.asarray(q_second, float), np.asarray(qb_second, float))
    if len(u_first) < 2 or len(u_second) < 2:
        raise MeasureError("a butterfly curve has fewer than two distinct points")

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if low >= high:
        raise MeasureError("the butterfly curves do not overlap")
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)

    signed = np.flatnonzero(np.abs(gap) > TOUCH)
    change = np.flatnonzero(np.sign(gap[signed[:-1]]) != np.sign(gap[signed[1:]]))
    if len(change) == 0 and len(signed) == len(gap):
        raise MeasureError("the butterfly curves never cross")
    falling = [signed[i + 1] for i in change if gap[signed[i]] > 0]
    rising = [signed[i + 1] for i in change if gap[signed[i]] < 0]
    if not falling:
        return 0.0, 0.0
    if len(falling) > 1:
        raise MeasureError(f"the butterfly curves show {len(falling)} metastable points")

    middle = falling[0]
    start = max([index for index in rising if index < middle], default=0)
    stop = min([index for index in rising if index > middle], default=len(gap))
    positive = max(0.0, float(gap[start:middle].max())) / math.sqrt(2)
    negative = max(0.0, float(-gap[middle:stop].min())) / math.sqrt(2)
    return positive, negative


def read_snm(q_first, qb_first, q_second, qb_second):
    return min(butterfly_lobes(q_first, qb_first, q_second, qb_second))


def write_margin(bitline, q, qb):
    """Highest bitline voltage at which the cell has flipped from Q = 1, in volts.

    The points are in sweep order, bitline falling. The flip is the first sign
    change of Q - QB, interpolated between the two points around it.
    """
    bitline, q, qb = (np.asarray(column, float) for column in (bitline, q, qb))
    if np.any(np.diff(bitline) >= 0):
        raise MeasureError("the write sweep does not move the bitline steadily down")
    difference = q - qb
    if difference[0] <= 0:
        raise MeasureError(f"the cell does not hold Q = 1 at the start of the write sweep (Q - QB = {difference[0]:.3f} V)")
    flipped = np.flatnonzero(difference <= 0)
    if len(flipped) == 0:
        raise MeasureError("the cell never flips in the write sweep")

    after = flipped[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before]))


def butterfly_file(path):
    q_first, qb_first, q_second, qb_second = read_columns(path, ["v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"])
    return read_snm(q_first, qb_first, q_second, qb_second)


def write_file(path):
    return write_margin(*read_columns(path, ["v(blw)", "v(xw.q)", "v(xw.qb)"]))
