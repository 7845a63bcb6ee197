"""Readers that turn the block benches' edges and samples into model parameters."""

import numpy as np

from .path import TAPS, FitError, Line
from .loop import Pump


def _array(values, what, minimum=1, error=FitError):
    a = np.asarray(values, dtype=float)
    if a.ndim != 1:
        raise error(f"{what}: a 1-D array is needed, got shape {a.shape}")
    if a.size < minimum:
        raise error(f"{what}: {a.size} values, at least {minimum} needed")
    if not np.isfinite(a).all():
        raise error(f"{what}: holds NaN or inf")
    return a


def tap_delays(ext, taps, out, n=2):
    """D_k for k = 1..16 from one transient with the mux on tap 16.

    ext, out: ext_clk's and int_clk's rising edges; taps[k]: tap k's differential rising
    edges. ext_clk's n-th edge is followed down the line: tap 1's first edge after it, then
    each tap's first edge after the tap before (a cell delays by less than a period), then
    int_clk's first edge after tap 16's. The first edges out of the operating point can die
    at the long end of the span, so n is not 0. D_k = tap k - ext + (int_clk - tap 16), the
    mux and output buffer being read on tap 16.
    """
    ext = _array(ext, "ext_clk edges", n + 1)
    out = _array(out, "int_clk edges", 1)
    if set(taps) != set(TAPS):
        raise FitError(f"edges for taps {sorted(taps)}, not 1..16")
    edge, last = {}, ext[n]
    for k in TAPS:
        later = _array(taps[k], f"tap {k} edges", 1)
        later = later[later > last]
        if later.size == 0:
            raise FitError(f"tap {k} has no rising edge after {last * 1e9:.3f} ns")
        edge[k] = last = later[0]
    later = out[out > last]
    if later.size == 0:
        raise FitError(f"int_clk has no rising edge after tap 16's at {last * 1e9:.3f} ns")
    after = later[0] - edge[16]
    if after > 1e-9:
        raise FitError(f"mux and output buffer read as {after * 1e12:.0f} ps: int_clk's edge "
                       "does not follow tap 16's")
    return {k: edge[k] - ext[n] + after for k in TAPS}


def line(vd, transients):
    """The Line from one tap_delays() result a control point."""
    if len(vd) != len(transients):
        raise FitError(f"{len(vd)} control points but {len(transients)} transients")
    return Line(vd, {k: [d[k] for d in transients] for k in TAPS})


def per_cycle(t, vd, ext, out, period):
    """Each reference cycle's edge error and the change of vd it caused.

    e[n] = the int_clk edge nearest ext_clk's n-th, minus it; dvd[n] = vd half a period after
    ext_clk's n-th edge minus vd half a period before, so the PD's pulses of cycle n lie between
    (errors and reset pulses well under T/2).
    """
    t = _array(t, "time", 2)
    vd = _array(vd, "vd", t.size)
    if vd.size != t.size:
        raise FitError(f"time has {t.size} samples, vd {vd.size}")
    ext = _array(ext, "ext_clk edges", 2)
    out = _array(out, "int_clk edges", 1)
    inside = ext[(ext - period / 2 >= t[0]) & (ext + period / 2 <= t[-1])]
    if inside.size == 0:
        raise FitError("no ext_clk edge with half a period of waveform on each side")
    nearest = out[np.clip(np.searchsorted(out, inside), 1, out.size - 1) - 1]
    later = out[np.clip(np.searchsorted(out, inside), 0, out.size - 1)]
    pick = np.where(np.abs(later - inside) < np.abs(nearest - inside), later, nearest)
    errors = pick - inside
    if np.any(np.abs(errors) >= period / 2):
        raise FitError("an int_clk edge lies half a period or more from its ext_clk edge")
    dvd = np.interp(inside + period / 2, t, vd) - np.interp(inside - period / 2, t, vd)
    return errors, dvd


def pump(errors, dvd, linear_from=50e-12, moving=0.5):
    """The Pump from per-cycle errors and vd changes, cycles with the PD enabled only.

    kcp up and dn and the per-cycle drift are a least-squares fit of
    dvd = up * max(e, 0) + dn * min(e, 0) + drift over the cycles with |e| >= linear_from, which
    must hold at least three of each sign. The dead zone is the largest |e| of a cycle below
    linear_from whose correction (dvd - drift) is less than `moving` times the fit's; with
    none, it is 0, resolved to the smallest |e| sampled, which is returned too.
    """
    e = _array(errors, "errors", 1)
    dvd = _array(dvd, "vd changes", 1)
    if e.size != dvd.size:
        raise FitError(f"{e.size} errors but {dvd.size} vd changes")
    big = np.abs(e) >= linear_from
    if (e[big] > 0).sum() < 3 or (e[big] < 0).sum() < 3:
        raise FitError(f"the fit needs three cycles of each sign beyond {linear_from * 1e12:.0f} ps; "
                       f"got {(e[big] > 0).sum()} late and {(e[big] < 0).sum()} early")
    # errors in ps keep the columns of one scale
    x = np.column_stack([np.maximum(e[big], 0) / 1e-12, np.minimum(e[big], 0) / 1e-12,
                         np.ones(big.sum())])
    (up, dn, drift), *_ = np.linalg.lstsq(x, dvd[big], rcond=None)
    up, dn = up / 1e-12, dn / 1e-12
    if up <= 0 or dn <= 0:
        raise FitError(f"kcp up {up:.3g} V/s, dn {dn:.3g} V/s: a late int_clk must raise vd "
                       "and an early one lower it")
    small = ~big
    if small.sum() < 3:
        raise FitError(f"the dead zone needs three cycles under {linear_from * 1e12:.0f} ps; "
                       f"got {small.sum()}")
    expected = np.where(e[small] > 0, up, dn) * e[small]
    still = np.abs(dvd[small] - drift) < moving * np.abs(expected)
    dead_zone = float(np.abs(e[small][still]).max()) if still.any() else 0.0
    resolution = float(np.abs(e[small]).min())
    return Pump(float(up), float(dn), float(drift), dead_zone), resolution


def code_currents(t, vd, windows, cap, width):
    """Pump current (A) of each code from one-sided pulse trains on the pump alone.

    `windows` maps a code to its (up, dn) lists of sample-time pairs: vd before and after each
    pulse of that direction. A pulse of `width` s moves vd by 2 Icp width / cap (both sides
    change by Icp width / cap); the code's current is the mean over its UP and DN pulses.
    """
    t = _array(t, "time", 2)
    vd = _array(vd, "vd", t.size)
    if cap <= 0 or width <= 0:
        raise FitError(f"capacitance {cap:g} F and pulse width {width:g} s must be positive")
    currents = {}
    for code, (up, dn) in sorted(windows.items()):
        if not up or not dn:
            raise FitError(f"code {code}: no pulses of one direction")
        steps = []
        for pairs, sign in ((up, 1.0), (dn, -1.0)):
            for before, after in pairs:
                if not t[0] <= before < after <= t[-1]:
                    raise FitError(f"code {code}: {before:g}..{after:g} s lies outside the waveform")
                step = sign * (np.interp(after, t, vd) - np.interp(before, t, vd))
                if step <= 0:
                    raise FitError(f"code {code}: a pulse moved vd the wrong way ({step * 1e3:.2f} mV)")
                steps.append(step)
        currents[code] = float(np.mean(steps)) * cap / (2 * width)
    return currents


def icp_by_taps(currents, taps, icp):
    """Pump current at each tap count (code + 1), scaled so that the tap count the core's
    pump deck ran at carries that deck's fitted current `icp`: the core's deck gives the
    level with the PD's own pulses, the pump alone the ratios between codes."""
    if taps - 1 not in currents:
        raise FitError(f"no current for code {taps - 1}, the core's pump deck's tap count {taps}")
    reference = currents[taps - 1]
    if reference <= 0 or icp <= 0:
        raise FitError(f"currents must be positive: {reference:g} A alone, {icp:g} A in the core")
    return {code + 1: icp * current / reference for code, current in sorted(currents.items())}


def capacitance(t, v, current, t1, t2):
    """C of a capacitor charged by a constant current between t1 and t2."""
    t = _array(t, "time", 2)
    v = _array(v, "capacitor voltage", t.size)
    if not t[0] <= t1 < t2 <= t[-1]:
        raise FitError(f"{t1:g}..{t2:g} s is not inside the waveform's {t[0]:g}..{t[-1]:g} s")
    rise = np.interp(t2, t, v) - np.interp(t1, t, v)
    if rise <= 0:
        raise FitError(f"the capacitor did not charge ({rise * 1e3:.2f} mV)")
    return current * (t2 - t1) / rise


def needed_delays(ref, source, j, first, count):
    """The delay the path must have for int_clk to meet the PD's ref edges first..first+count-1.

    The int_clk edge that meets ref edge n comes out of the path from the source edge n - j
    (ext_clk's rising edge, or its falling edge with the inversion on).
    """
    ref = _array(ref, "ref edges", 1)
    source = _array(source, "source edges", 1)
    if j < 0 or first - j < 0 or first + count > ref.size or first - j + count > source.size:
        raise FitError(f"edges {first}..{first + count - 1} with {j} in the path lie outside the "
                       f"{ref.size} ref and {source.size} source edges")
    return ref[first:first + count] - source[first - j:first - j + count]


def step_error(model, measured, size):
    """Largest |model - measured| over a response, in % of the step's size."""
    model = _array(model, "model response", 1)
    measured = _array(measured, "measured response", 1)
    if model.size != measured.size:
        raise FitError(f"model response has {model.size} cycles, the measured one {measured.size}")
    if size <= 0:
        raise FitError(f"step size {size:g} must be positive")
    return float(np.abs(model - measured).max() / size * 100)
