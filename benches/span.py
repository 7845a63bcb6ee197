"""The span of the control buffer: where I1 meets its clamp limits, at the pump's own common mode.

A bench adds sweep_elements() to its deck and runs sweep_command() in its .control block: vd is
swept with vcp_p = vcm + dcm + vd/2 and vcp_n = vcm + dcm - vd/2 around the bias's own vcm
(dcm = 0 unless a common-mode step is asked for). ends() reads the sweep: the span's short end
is the vd above the steepest point where |dI1/dvd| has fallen to CLAMP_FRACTION of its largest
value, the long end the same below it (I1 falls as vd rises: sign chain).
"""

import numpy as np

from measure import MeasureError

CLAMP_FRACTION = 0.1
SOURCE = "vspan_vd"
CM_SOURCE = "vspan_cm"


def sweep_elements(vcp_p="vcp_p", vcp_n="vcp_n", vcm="vcm", cm_offset=0.0):
    """Element lines that hold vcp_p, vcp_n at vcm + cm_offset +- vd/2, vd = V(SOURCE)."""
    return (f"* span sweep: {vcp_p} = {vcm} + dcm + vd/2, {vcp_n} = {vcm} + dcm - vd/2\n"
            f"{SOURCE} span_vd 0 dc 0\n"
            f"{CM_SOURCE} span_cm 0 dc {cm_offset:.6g}\n"
            f"espan_c span_c {vcm} span_cm 0 1\n"
            f"espan_p {vcp_p} span_c span_vd 0 0.5\n"
            f"espan_n span_c {vcp_n} span_vd 0 0.5\n")


def sweep_command(vd_from=-0.8, vd_to=0.8, step=0.01):
    """The .control line that sweeps vd from vd_from to vd_to."""
    if step <= 0 or vd_from == vd_to:
        raise MeasureError(f"span sweep from {vd_from} to {vd_to} V in steps of {step} V is empty")
    signed = step if vd_to > vd_from else -step
    return f"dc {SOURCE} {vd_from:.6g} {vd_to:.6g} {signed:.6g}\n"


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


def read_sweep(path):
    """Columns of a DC sweep written by wrdata (set wr_singlescale, set wr_vecnames): the first
    named 'v-sweep', the sweep's values. Raises MeasureError for an empty file, a missing header,
    a ragged row, a word that is not a number, or NaN and inf."""
    with open(path) as sweep:
        rows = [line.split() for line in sweep if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    names = rows[0]
    if names[0].lower() != "v-sweep":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not 'v-sweep' (a DC sweep written "
                           "with 'set wr_singlescale' and 'set wr_vecnames')")
    if len(rows) < 2:
        raise MeasureError(f"{path}: header only, no data rows")
    for number, words in enumerate(rows[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}: ragged row {number}: {len(words)} values for {len(names)} names")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: NaN or inf in the sweep")
    return {name: table[:, i] for i, name in enumerate(names)}
