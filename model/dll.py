"""The whole loop at one corner: line, pump and window through the sequence."""

from dataclasses import dataclass
from typing import Optional

import numpy as np

from . import loop, sequence
from .path import Line, Window

DELTA = 140e-12        # lag and lead samplers' threshold
FAILED = 1_000_000     # lock time printed for a sequence that ends in FAIL


@dataclass
class Dll:
    """The loop at one corner. icp_by_taps gives the pump's current (A) at each tap count and
    cap the loop capacitor (F, one side); the fitted pump stands for icp_by_taps' current at
    its own tap count, and is scaled by the current at any other."""
    line: Line
    pump: loop.Pump
    window: Window
    counts: sequence.Counts
    delta: float = DELTA
    icp_by_taps: Optional[dict] = None
    cap: Optional[float] = None

    def __post_init__(self):
        if (self.icp_by_taps is None) != (self.cap is None):
            raise ValueError("icp_by_taps and cap come together")
        if self.icp_by_taps is not None:
            missing = [k for k in range(sequence.TAPS_FIRST, sequence.TAPS_LAST + 1)
                       if k not in self.icp_by_taps]
            if missing:
                raise ValueError(f"icp_by_taps has no current for {missing} taps")
            bad = {k: i for k, i in self.icp_by_taps.items()
                   if not (isinstance(i, (int, float)) and np.isfinite(i) and i > 0)}
            if bad:
                raise ValueError(f"icp_by_taps: {bad} are not positive currents")
            if not (np.isfinite(self.cap) and self.cap > 0):
                raise ValueError(f"loop capacitor {self.cap!r} F is not positive")

    def edge_time(self, k, inv, vd, period):
        """t_e: int_clk's edge after ext_clk's, in [0, T)."""
        return (self.line.delay(k, vd) + inv * period / 2) % period

    def latency(self, k, vd, period):
        return loop.latency(self.line.delay(k, vd), period)

    def pump_at(self, k):
        """The pump as the loop sees it at k taps."""
        if self.icp_by_taps is None:
            return self.pump
        scale = self.icp_by_taps[k] / (self.pump.kcp * self.cap / 2)
        return loop.Pump(self.pump.up * scale, self.pump.dn * scale, self.pump.drift * scale,
                         self.pump.dead_zone)

    def samplers(self, k, inv, period):
        """(early, late, lag) with Vctrl centred."""
        t_e = self.edge_time(k, inv, 0.0, period)
        early, late = self.window.sample(t_e, period)
        return early, late, int((t_e - self.delta) % period < period / 2)

    def fine(self, k, inv, period, cycles):
        m = self.latency(k, 0.0, period)
        errors, _ = loop.fine_lock(lambda vd: self.line.delay(k, vd) + inv * period / 2,
                                   self.pump_at(k), period, m, 0.0, cycles, self.line.span)
        return errors

    def sequence(self, period, wide=True, start_inv=0):
        cycles = sequence.DIVIDE * (self.counts.fine_timeout + 1)
        return sequence.run(lambda k, inv: self.samplers(k, inv, period),
                            lambda k, inv: self.fine(k, inv, period, cycles),
                            self.counts, wide, start_inv, self.delta)

    def lock_time(self, period, wide=True):
        """Worst reference cycles from reset to LOCKED over the 16 reset phases, and the outcome."""
        outcomes = {start_inv: self.sequence(period, wide, start_inv) for start_inv in (0, 1)}
        times = [sequence.reference_cycles(outcomes[start_inv].edges, phase)
                 if outcomes[start_inv].locked else FAILED
                 for phase, start_inv in sequence.reset_phases()]
        cycles, index = sequence.worst(times)
        return cycles, outcomes[sequence.reset_phases()[index][1]]

    def lock_point(self, period, wide=True, reached=False, start_inv=0):
        """(taps, inv, vd, K_k, m) where the loop locks, or None. With reached, also where FINE
        starts and never locks, as a loop too fast to settle does: its bandwidth still counts."""
        outcome = self.sequence(period, wide, start_inv)
        if not (outcome.locked or (reached and outcome.fail == "lock")):
            return None
        k, inv = outcome.taps, outcome.inv
        start = self.line.delay(k, 0.0) + inv * period / 2
        target = start - loop.wrap(start, period)
        vd = self.line.lock_point(k, target - inv * period / 2)
        if vd is None:
            return None
        return k, inv, vd, self.line.gain(k, vd), loop.latency(self.line.delay(k, vd), period)

    def beta(self, k, vd):
        """The larger side's per-cycle correction, for the bandwidth."""
        pump = self.pump_at(k)
        return max(pump.up, pump.dn) * self.line.gain(k, vd)

    def loop_beta(self, k, vd):
        """beta = 2 Icp(k) K_k / C at a lock point."""
        if self.icp_by_taps is None:
            raise ValueError("beta needs icp_by_taps and the loop capacitor")
        return loop.beta(self.icp_by_taps[k], self.line.gain(k, vd), self.cap)

    def span_position(self, vd):
        """vd's place in the model's span, % (0 at the shortest delay)."""
        low, high = self.line.span
        return 100.0 * (high - vd) / (high - low)


def frequency_grid(low=250e6, high=500e6, step=0.01):
    """Frequencies from low to high on a 1 % grid, both ends included."""
    grid = [low]
    while grid[-1] * (1 + step) < high:
        grid.append(grid[-1] * (1 + step))
    return np.array(grid + [high])


def beta_band(dll, wide_frequencies, fallback_frequency=250e6):
    """beta and the span position at every lock point the sequence reaches: wide mode at each
    frequency from each of the 16 reset phases, and fallback at fallback_frequency.

    The divider's phase moves only when each decision falls, not what it reads, so the 16
    phases give the lock points of the two start inversions. Returns (points, missing): points
    a list of (beta, position %, f, taps, inv, mode) and missing a list of (f, mode, why) for
    sequences that end in FAIL or lock outside the span.
    """
    points, missing = [], []
    cases = [(f, True, s) for f in wide_frequencies for s in sorted({s for _, s in sequence.reset_phases()})]
    cases.append((fallback_frequency, False, 0))
    for f, wide, start_inv in cases:
        mode = "wide" if wide else "fallback"
        point = dll.lock_point(1 / f, wide, reached=True, start_inv=start_inv)
        if point is None:
            outcome = dll.sequence(1 / f, wide, start_inv)
            reached = outcome.locked or outcome.fail == "lock"
            missing.append((f, mode, "no lock point in the span" if reached else f"FAIL ({outcome.fail})"))
            continue
        k, inv, vd, _, _ = point
        points.append((dll.loop_beta(k, vd), dll.span_position(vd), f, k, inv, mode))
    return points, missing


def band_frequencies(low=250e6, high=500e6, step=10e6):
    """low to high in steps of `step`, both ends included."""
    count = round((high - low) / step)
    if count < 1 or abs(low + count * step - high) > 1e-6 * step:
        raise ValueError(f"{low:g}..{high:g} Hz is not a whole number of {step:g} Hz steps")
    return low + step * np.arange(count + 1)
