"""The control buffer's span, where I1 meets its clamp limits at the pump's own common mode."""

import numpy as np

from measure import MeasureError

CLAMP_FRACTION = 0.1
SOURCE = "vspan_vd"
CM_SOURCE = "vspan_cm"
RAMP = (-1.0, 1.0, 450e-9)   # vd from, to (V), and the time of one ramp
HOLD = 20e-9                 # held at each end before the ramp turns


# We ramp vd slowly each way instead of a DC sweep. Over the whole core a DC sweep fell back
# on gmin stepping at most points (the dynamic logic has floating nodes) and took 5-10 CPU
# minutes, more at ff, where a ramp costs under a minute. The mean of the two directions
# cancels the buffer's lag to first order.

def sweep_elements(vcp_p="vcp_p", vcp_n="vcp_n", vcm="vcm", cm_offset=0.0, ramp=RAMP, hold=HOLD):
    """Element lines that hold vcp_p, vcp_n at vcm + cm_offset +- vd/2, vd = V(SOURCE), which
    ramps from ramp[0] to ramp[1] and back."""
    low, high, time = ramp
    points = [(0, low), (hold, low), (hold + time, high), (2 * hold + time, high),
              (2 * hold + 2 * time, low)]
    return held_elements(vcp_p, vcp_n, vcm, points, cm_offset)


def held_elements(vcp_p, vcp_n, vcm, points, cm_offset=0.0):
    """Element lines that hold vcp_p, vcp_n at vcm + cm_offset +- vd/2, vd = V(SOURCE) following
    the (time, vd) points. The copy of vcm stands on the offset's source, so the current that
    the pump's common-mode loop pushes into its held outputs lands there, not in the bias's vcm
    (it pulled vcm from 0.80 to about 0.50 V in the line bench at tt)."""
    body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return (f"* span ramp: {vcp_p} = {vcm} + dcm + vd/2, {vcp_n} = {vcm} + dcm - vd/2\n"
            f"{SOURCE} span_vd 0 pwl({body})\n"
            f"{CM_SOURCE} span_cm 0 dc {cm_offset:.6g}\n"
            f"espan_c span_c span_cm {vcm} 0 1\n"
            f"espan_p {vcp_p} span_c span_vd 0 0.5\n"
            f"espan_n span_c {vcp_n} span_vd 0 0.5\n")


def ramp_command(ramp=RAMP, hold=HOLD):
    """The .control line of one ramp up and back down."""
    low, high, time = ramp
    if time <= 0 or low >= high:
        raise MeasureError(f"span ramp from {low} to {high} V in {time} s is empty")
    return f"tran 1n {2 * hold + 2 * time:.6g} 0 1n\n"


def read_ramp(t, vd, y, ramp=RAMP, hold=HOLD, step=0.01):
    """(grid of vd, y at each grid point as the mean of the rising and the falling ramp)."""
    low, high, time = ramp
    t, vd, y = (np.asarray(a, dtype=float) for a in (t, vd, y))
    up = (t >= hold) & (t <= hold + time)
    down = (t >= 2 * hold + time) & (t <= 2 * hold + 2 * time)
    if up.sum() < 20 or down.sum() < 20:
        raise MeasureError(f"span: {up.sum()} points on the rising ramp and {down.sum()} on the "
                           "falling one, 20 each needed")
    ends = (vd[up][0], vd[up][-1], vd[down][0], vd[down][-1])
    if ((np.diff(vd[up]) < 0).any() or (np.diff(vd[down]) > 0).any()
            or max(abs(x - e) for x, e in zip(ends, (low, high, high, low))) > 0.01):
        raise MeasureError(f"span: vd does not follow its ramps from {low:g} to {high:g} V and back")
    if not np.isfinite(y[up | down]).all():
        raise MeasureError("span: the ramp's reading holds NaN or inf")
    grid = np.arange(low + 2 * step, high - 1.99 * step, step)
    rising = np.interp(grid, vd[up], y[up])
    falling = np.interp(grid, vd[down][::-1], y[down][::-1])
    return grid, (rising + falling) / 2


def _curve(vd, i1):
    vd = np.asarray(vd, dtype=float)
    i1 = np.asarray(i1, dtype=float)
    if vd.ndim != 1 or i1.shape != vd.shape:
        raise MeasureError(f"span: vd and I1 must be 1-D arrays of one length (got {vd.shape} and {i1.shape})")
    if vd.size < 5:
        raise MeasureError(f"span: a sweep needs at least 5 points (got {vd.size})")
    if not (np.isfinite(vd).all() and np.isfinite(i1).all()):
        raise MeasureError("span: the sweep holds NaN or inf")
    steps = np.diff(vd)
    if not ((steps > 0).all() or (steps < 0).all()):
        raise MeasureError("span: vd neither rises nor falls throughout the sweep")
    order = np.argsort(vd)
    return vd[order], i1[order]


def slope(vd, i1):
    """dI1/dvd between neighbouring points, at the midpoints of vd (sorted, rising)."""
    vd, i1 = _curve(vd, i1)
    return (vd[1:] + vd[:-1]) / 2, np.diff(i1) / np.diff(vd)


def ends(vd, i1, fraction=CLAMP_FRACTION):
    """(vd_short, vd_long): where |dI1/dvd| has fallen to `fraction` of its largest value, above
    and below the steepest point, interpolated linearly between the slope's midpoints.

    Raises MeasureError for garbled input, an I1 that rises with vd (the sign chain reversed), a
    flat curve, and a sweep that stops before either end is reached: an end on the sweep's edge
    is not a measurement.
    """
    mid, s = slope(vd, i1)
    steepest = int(np.argmin(s))
    peak = -s[steepest]
    if not peak > 0:
        raise MeasureError("span: I1 does not fall anywhere as vd rises (sign chain reversed or no control)")
    if s.max() > fraction * peak:
        raise MeasureError(f"span: I1 rises with vd somewhere by {s.max():.3g} A/V, more than "
                           f"{fraction:g} of its steepest fall ({peak:.3g} A/V): sign chain reversed?")
    level = fraction * peak

    def crossing(indices):
        previous = steepest
        for j in indices:
            if -s[j] <= level:
                a, b = -s[previous], -s[j]
                return mid[previous] + (mid[j] - mid[previous]) * (a - level) / (a - b)
            previous = j
        return None

    short = crossing(range(steepest + 1, s.size))
    long = crossing(range(steepest - 1, -1, -1))
    if short is None:
        raise MeasureError(f"span: the sweep ends at vd = {mid[-1]:.3f} V before I1 reaches its low "
                           "clamp: widen it")
    if long is None:
        raise MeasureError(f"span: the sweep starts at vd = {mid[0]:.3f} V before I1 reaches its high "
                           "clamp: widen it")
    return float(short), float(long)


def value_at(vd, y, at):
    """y(vd) interpolated at vd = at, inside the sweep."""
    vd, y = _curve(vd, y)
    if not vd[0] <= at <= vd[-1]:
        raise MeasureError(f"span: vd = {at:.3f} V lies outside the sweep {vd[0]:.3f}..{vd[-1]:.3f} V")
    return float(np.interp(at, vd, y))
