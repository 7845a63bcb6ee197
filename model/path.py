"""The path's delay from ext_clk to int_clk against vd, for each tap count."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

TAPS = range(1, 17)


class FitError(ValueError):
    """Bench data that cannot be fitted."""


class Line:
    def __init__(self, vd, delays):
        """vd: control points (V); delays[k]: D_k at each point (s), k = 1..16."""
        vd = np.asarray(vd, dtype=float)
        if vd.ndim != 1 or vd.size < 3:
            raise FitError(f"the line needs at least 3 control points, got {vd.size}")
        order = np.argsort(vd)
        self.vd = vd[order]
        if not np.all(np.diff(self.vd) > 0):
            raise FitError(f"control points repeat: {vd}")
        if set(delays) != set(TAPS):
            raise FitError(f"delays for taps {sorted(delays)}, not 1..16")
        self.table = {}
        for k in TAPS:
            d = np.asarray(delays[k], dtype=float)
            if d.shape != vd.shape or not np.isfinite(d).all():
                raise FitError(f"tap {k}: {d.size} finite delays needed, one a control point")
            self.table[k] = d[order]
        for k in TAPS:
            if not np.all(np.diff(self.table[k]) < 0):
                raise FitError(f"tap {k}: the delay does not fall as vd rises "
                               f"({', '.join(f'{x * 1e12:.0f}' for x in self.table[k])} ps)")
            if k > 1 and not np.all(self.table[k] > self.table[k - 1]):
                raise FitError(f"tap {k} is not later than tap {k - 1} at every point")
        self.curve = {k: PchipInterpolator(self.vd, self.table[k]) for k in TAPS}
        self.slope = {k: self.curve[k].derivative() for k in TAPS}

    @property
    def span(self):
        return float(self.vd[0]), float(self.vd[-1])

    def clamp(self, vd):
        return min(max(vd, self.vd[0]), self.vd[-1])

    def delay(self, k, vd):
        return float(self.curve[k](self.clamp(vd)))

    def gain(self, k, vd):
        """K_k at vd (s/V)."""
        return -float(self.slope[k](self.clamp(vd)))

    def cell_delay(self, vd):
        """One cell's delay, td = (D_16 - D_1) / 15."""
        return (self.delay(16, vd) - self.delay(1, vd)) / 15

    def lock_point(self, k, target):
        """The vd where D_k = target, or None when the span does not reach it."""
        low, high = self.span
        f = lambda v: self.delay(k, v) - target
        if f(low) < 0 or f(high) > 0:
            return None
        return brentq(f, low, high, xtol=1e-7)


@dataclass
class Window:
    """The window's samplers on int_clk's edge, t_e after ext_clk's, with Vctrl centred."""
    width: float          # W (s)

    def sample(self, t_e, period):
        t_e %= period
        early = t_e < period / 2
        late = (t_e - self.width) % period < period / 2
        return int(early), int(late)
