"""The whole loop at one corner: line, pump and window through the sequence."""

from dataclasses import dataclass

import numpy as np

from . import loop, sequence
from .path import Line, Window

DELTA = 140e-12        # lag and lead samplers' threshold
FAILED = 1_000_000     # lock time printed for a sequence that ends in FAIL


@dataclass
class Dll:
    line: Line
    pump: loop.Pump
    window: Window
    counts: sequence.Counts
    delta: float = DELTA

    def edge_time(self, k, inv, vd, period):
        """t_e: int_clk's edge after ext_clk's, in [0, T)."""
        return (self.line.delay(k, vd) + inv * period / 2) % period

    def latency(self, k, vd, period):
        return loop.latency(self.line.delay(k, vd), period)

    def fine(self, k, inv, period, cycles):
        m = self.latency(k, 0.0, period)
        errors, _ = loop.fine_lock(lambda vd: self.line.delay(k, vd) + inv * period / 2,
                                   self.pump, period, m, 0.0, cycles, self.line.span)
        return errors

    def sequence(self, period, wide=True, start_inv=0):
        cycles = sequence.DIVIDE * (self.counts.fine_timeout + 1)
        return sequence.run(lambda k, inv: self.window.sample(self.edge_time(k, inv, 0.0, period), period),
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

    def lock_point(self, period, wide=True, reached=False):
        """(taps, inv, vd, K_k, m) where the loop locks, or None. With reached, also where FINE
        starts and never locks, as a loop too fast to settle does: its bandwidth still counts."""
        outcome = self.sequence(period, wide)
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
        return max(self.pump.up, self.pump.dn) * self.line.gain(k, vd)


def frequency_grid(low=250e6, high=500e6, step=0.01):
    """Frequencies from low to high on a 1 % grid, both ends included."""
    grid = [low]
    while grid[-1] * (1 + step) < high:
        grid.append(grid[-1] * (1 + step))
    return np.array(grid + [high])
