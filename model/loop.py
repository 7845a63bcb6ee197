"""The fine loop, sampled once a reference cycle."""

import math
from dataclasses import dataclass, field

import numpy as np


def beta(icp, gain, cap):
    """Per-cycle correction: icp in A, gain K_k in s/V, cap C in F (one side)."""
    return 2.0 * icp * gain / cap


def bandwidth_ratio(beta_value):
    """Loop bandwidth over the reference frequency."""
    return beta_value / (2.0 * math.pi)


def latency(path_delay, period):
    """Cycles before a correction reaches int_clk: m = ceil(D / T)."""
    if path_delay <= 0 or period <= 0:
        raise ValueError(f"path delay {path_delay:g} s and period {period:g} s must be positive")
    return math.ceil(path_delay / period - 1e-9)


def wrap(error, period):
    """An edge error folded into [-T/2, T/2)."""
    return (error + period / 2) % period - period / 2


@dataclass
class Pump:
    """The PD and pump as the loop sees them, in volts of vd per second of edge error.

    up and dn are kcp for each sign of the error; drift is what the reset pulse's up/dn
    mismatch adds to vd every cycle (V); errors inside +-dead_zone move nothing. icp_by_taps
    is the pump current (A) at each tap count, 1..16, as the pump's own decoder sets it.
    """
    up: float
    dn: float
    drift: float = 0.0
    dead_zone: float = 0.0
    icp_by_taps: dict = field(default_factory=dict)

    @property
    def kcp(self):
        return (self.up + self.dn) / 2

    @property
    def mismatch(self):
        return (self.up - self.dn) / self.kcp

    def step(self, error):
        """Change of vd for one cycle's edge error."""
        if abs(error) <= self.dead_zone:
            correction = 0.0
        elif error > 0:
            correction = self.up * error
        else:
            correction = self.dn * error
        return correction + self.drift


def first_order(e0, beta_value, m, cycles, step=0.0):
    """Linear loop from error e0: e[n+1] = e[n] - beta e[n-m] (no error before cycle 0).

    `step` is added to the error at cycle 0 on top of e0: a phase step on the PD's ref alone
    appears at once in the error, while the corrections it causes arrive m cycles late.
    """
    if m < 0 or cycles < 1:
        raise ValueError(f"latency {m} and cycles {cycles} must be >= 0 and >= 1")
    e = np.zeros(cycles)
    e[0] = e0 + step
    for n in range(cycles - 1):
        e[n + 1] = e[n] - beta_value * (e[n - m] if n >= m else 0.0)
    return e


def track(needed, beta_value, m, delay0=None):
    """Linear loop following a needed delay: e[n] = d[n] - needed[n], with
    d[n+1] = d[n] - beta e[n-m] and d[0] = delay0 (needed[0] unless given).

    A phase step on the PD's ref alone is a step in `needed`; a frequency step changes it
    over the cycles in which the line still holds edges of the old period.
    """
    needed = np.asarray(needed, dtype=float)
    if m < 0 or needed.ndim != 1 or needed.size < 1:
        raise ValueError(f"latency {m} must be >= 0 and needed delays a 1-D array")
    d = needed[0] if delay0 is None else delay0
    e = np.zeros(needed.size)
    for n in range(needed.size):
        e[n] = d - needed[n]
        d -= beta_value * (e[n - m] if n >= m else 0.0)
    return e


def fine_lock(delay, pump, period, m, vd0=0.0, cycles=512, span=(-0.45, 0.45)):
    """The loop with its real delay curve: errors and vd over `cycles` reference cycles.

    delay(vd) is the path's delay (inversion included) at the loop's tap count. vd stops at the
    span's ends, where the control buffer's clamp holds I1. Returns (e, vd) arrays, e[n] being
    the error of the n-th int_clk edge after the loop starts and vd[n] the voltage before it.
    """
    low, high = span
    vd = np.empty(cycles + 1)
    e = np.empty(cycles)
    vd[0] = vd0
    for n in range(cycles):
        e[n] = wrap(delay(vd[max(n - m, 0)]), period)
        vd[n + 1] = min(max(vd[n] + pump.step(e[n]), low), high)
    return e, vd[:-1]
