"""Bit-cell margin measurements"""

import math

import numpy as np

MIN_POINTS = 10


class MarginError(ValueError):
    pass


def _sweep(name, sweep, *traces):
    sweep = np.asarray(sweep, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]

    # shape and content
    if sweep.ndim != 1 or any(trace.shape != sweep.shape for trace in traces):
        raise MarginError(f"{name}: sweep and traces must be 1-D arrays of one length")
    if sweep.size < MIN_POINTS:
        raise MarginError(f"{name}: {sweep.size} points, at least {MIN_POINTS} needed")
    for values in (sweep, *traces):
        if not np.all(np.isfinite(values)):
            raise MarginError(f"{name}: NaN or infinite value in the data")

    # strictly monotonic sweep
    steps = np.diff(sweep)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MarginError(f"{name}: the sweep is not strictly monotonic")

    return sweep, traces


def _rotate(x, y):
    along = (x - y) / math.sqrt(2)
    across = (x + y) / math.sqrt(2)
    order = np.argsort(along, kind="stable")
    return along[order], across[order]


def lobe_squares(q_forced, qb_out, qb_forced, q_out):
    """Side of the largest square in each butterfly lobe, as (upper left, lower right)."""
    q_forced, (qb_out,) = _sweep("butterfly curve with Q forced", q_forced, qb_out)
    qb_forced, (q_out,) = _sweep("butterfly curve with QB forced", qb_forced, q_out)

    # each forced node must drive the other inverter down
    for name, sweep, output in (("QB", q_forced, qb_out), ("Q", qb_forced, q_out)):
        rise = np.sign(sweep[-1] - sweep[0])
        if rise * (output[-1] - output[0]) >= 0:
            raise MarginError(f"butterfly: {name} does not fall as its forced input rises")
        if np.ptp(output) < 0.5 * np.ptp(sweep):
            raise MarginError(f"butterfly: {name} barely moves, so the forced node drives nothing")

    # rotate by 45 degrees so that each curve is single valued
    along_a, across_a = _rotate(q_forced, qb_out)
    along_b, across_b = _rotate(q_out, qb_forced)

    # common stretch of both curves
    low = max(along_a[0], along_b[0])
    high = min(along_a[-1], along_b[-1])
    if high <= low:
        raise MarginError("butterfly: the two curves share no stretch")
    points = max(along_a.size, along_b.size) * 4
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, along_b, across_b) - np.interp(grid, along_a, across_a)

    # a diagonal of length d holds a square of side d / sqrt(2)
    upper_left = np.max(-gap) / math.sqrt(2)
    lower_right = np.max(gap) / math.sqrt(2)
    return upper_left, lower_right


def read_snm(q_forced, qb_out, qb_forced, q_out):
    """Read SNM: the side of the largest square in the smaller butterfly lobe.

    A cell with only one stable state has one lobe, and its figure is zero or negative.
    """
    return min(lobe_squares(q_forced, qb_out, qb_forced, q_out))


def read_critical_current(v_forced, i_in, v_other):
    """Read N-curve critical current: the peak of the current into the node holding 0.

    The region is the part of the sweep where the opposite node still stands above
    the forced one. A cell that flips has no positive current there, so its figure
    is zero or negative.
    """
    v_forced, (i_in, v_other) = _sweep("read N-curve", v_forced, i_in, v_other)
    region = v_other > v_forced
    if np.count_nonzero(region) < 2:
        raise MarginError("read N-curve: the opposite node is never above the forced one")
    return float(np.max(i_in[region]))


def write_critical_current(v_forced, i_in, v_other):
    """Write N-curve critical current: the least current into the node being written to 0.

    The region is the part of the sweep where the opposite node stands below the
    forced one, where the old state would hold. A cell that can't be written draws
    current of the other sign there, so its figure is zero or negative.
    """
    v_forced, (i_in, v_other) = _sweep("write N-curve", v_forced, i_in, v_other)
    region = v_other < v_forced
    if np.count_nonzero(region) < 2:
        raise MarginError("write N-curve: the opposite node is never below the forced one")
    return float(np.min(i_in[region]))


def write_trip_voltage(v_bl, v_q, v_qb):
    """Bitline write-trip voltage: BL at the point where the falling BL flips Q below QB."""
    v_bl, (v_q, v_qb) = _sweep("write trip", v_bl, v_q, v_qb)
    if v_bl[-1] > v_bl[0]:
        raise MarginError("write trip: BL must be swept downwards")

    # the cell starts holding 1 on the BL side
    split = v_q - v_qb
    if split[0] <= 0:
        raise MarginError("write trip: the cell does not hold 1 on Q at the start")

    # first point past the flip
    flipped = np.flatnonzero(split <= 0)
    if flipped.size == 0:
        raise MarginError("write trip: the cell never flips over the sweep")
    after = flipped[0]
    before = after - 1

    # interpolate BL at a zero split
    share = split[before] / (split[before] - split[after])
    return float(v_bl[before] + share * (v_bl[after] - v_bl[before]))
