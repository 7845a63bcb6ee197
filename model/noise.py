"""The line's random jitter from its impulse sensitivity and its device noise."""

import math
from dataclasses import dataclass

import numpy as np

from . import fit


class NoiseError(ValueError):
    """Kicks, edges or densities that cannot be combined as asked."""


def _array(values, what, minimum=1):
    return fit._array(values, what, minimum, NoiseError)


# ---------------------------------------------------------------------------------------------
# Impulse sensitivity

def kick_shifts(kicks, edges, period):
    """Each kick's shift of the first edge after it, against the edges that no kick touched.

    kicks: kick times; edges: the tap's rising edges, one a period. An edge is clean when no
    kick falls in the period before it. The clean edges' offsets from a period grid are
    interpolated over the kicked ones, so a slow drift of the line does not read as a shift.
    Returns (shift, the clean edge's expected time) for every kick.
    """
    kicks = _array(kicks, "kick times", 1)
    edges = _array(edges, "edges", 3)
    if period <= 0:
        raise NoiseError(f"period {period:g} s must be positive")
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("edges are not in time order")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.25 * period):
        raise NoiseError(f"edges {spacing.min() * 1e12:.0f} to {spacing.max() * 1e12:.0f} ps "
                         f"apart, not one period of {period * 1e12:.0f} ps")
    owner = np.searchsorted(edges, kicks)
    if np.any(owner == 0) or np.any(owner >= edges.size):
        raise NoiseError("a kick has no edge before it or none after it")
    if np.unique(owner).size != owner.size:
        raise NoiseError("two kicks fall before the same edge")
    clean = np.setdiff1d(np.arange(1, edges.size), owner)
    if clean.size < 2:
        raise NoiseError(f"{clean.size} clean edges: at least 2 are needed for the reference")
    index = np.arange(edges.size)
    offset = edges - index * period
    expected = index * period + np.interp(index, clean, offset[clean])
    return edges[owner] - expected[owner], expected[owner]


@dataclass
class Isf:
    """h(tau) at kick phases tau in [0, T), in seconds of edge shift per coulomb."""
    phase: np.ndarray
    h: np.ndarray
    period: float

    def integral(self, weight=None):
        """Integral over one period of h times weight (an array at the phases, or 1)."""
        y = self.h if weight is None else self.h * weight
        return periodic_integral(self.phase, y, self.period)

    def integral_squared(self, weight=None):
        y = self.h ** 2 if weight is None else self.h ** 2 * weight
        return periodic_integral(self.phase, y, self.period)


def isf(kicks, shifts, charge, period, reference):
    """The Isf from kick times, their shifts and the charge of each kick; `reference` is a
    time at phase zero (an ext_clk edge, say)."""
    kicks = _array(kicks, "kick times", 8)
    shifts = _array(shifts, "shifts", 8)
    if shifts.size != kicks.size:
        raise NoiseError(f"{kicks.size} kicks but {shifts.size} shifts")
    if charge == 0 or not math.isfinite(charge):
        raise NoiseError(f"kick charge {charge!r} must be finite and not zero")
    phase = (kicks - reference) % period
    order = np.argsort(phase)
    phase, h = phase[order], shifts[order] / charge
    if np.unique(phase).size != phase.size:
        raise NoiseError("two kicks share a phase")
    return Isf(phase, h, period)


def periodic_integral(x, y, period):
    """Trapezoidal integral of samples y at sorted points x in [0, period) over one period,
    closing the last interval onto the first sample one period on."""
    x = _array(x, "phases", 2)
    y = _array(y, "samples", 2)
    if x.size != y.size:
        raise NoiseError(f"{x.size} phases but {y.size} samples")
    if np.any(np.diff(x) <= 0) or x[0] < 0 or x[-1] >= period:
        raise NoiseError("phases must rise strictly inside [0, period)")
    xs = np.append(x, x[0] + period)
    ys = np.append(y, y[0])
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(xs)))


# ---------------------------------------------------------------------------------------------
# Device noise

def flicker_coefficient(f1, s1, f2, s2):
    """K and the exponent of S = K / f^a through two one-sided densities; K is given at f1
    as s1 f1, so the 1/f form holds there."""
    if min(f1, f2) <= 0 or f1 == f2:
        raise NoiseError(f"frequencies {f1:g} and {f2:g} Hz must be positive and apart")
    if s1 < 0 or s2 < 0:
        raise NoiseError("a noise density is negative")
    if s1 == 0 or s2 == 0:
        return 0.0, 1.0
    return s1 * f1, math.log(s1 / s2) / math.log(f2 / f1)


@dataclass
class Source:
    """One group of noise currents across the cell's outputs, against the cell's input
    difference: thermal and flicker densities (A^2/Hz), a row a bias point and a column a
    frequency, or one value a bias point (the flicker then as K of K / f, in A^2). `shared` marks a group common to every cell,
    which reaches it through the bias rails: slow against the cycle, and coherent along the
    line."""
    name: str
    vin: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    shared: bool = False

    def at(self, vin):
        """White and flicker at input differences vin, by |vin| (the cell is symmetric). A white
        table with a column for each of several frequencies gives one column each."""
        x = np.abs(np.asarray(vin, dtype=float))
        order = np.argsort(self.vin)

        def read(table):
            table = np.asarray(table, dtype=float)[order]
            if table.ndim == 1:
                return np.interp(x, self.vin[order], table)
            return np.stack([np.interp(x, self.vin[order], column) for column in table.T], axis=-1)

        return read(self.white), read(self.flicker)


@dataclass
class CellNoise:
    """One cell's delay noise from one source: white variance per edge (s^2) and flicker
    delay density coefficient (s^2, density F / f)."""
    white_variance: float
    flicker: float


def cell_noise(isf_, white, flicker):
    """Combine the ISF with densities given at its phases."""
    white = _array(white, "white density", isf_.phase.size)
    flicker = _array(flicker, "flicker coefficient", isf_.phase.size)
    if white.size != isf_.phase.size or flicker.size != isf_.phase.size:
        raise NoiseError("densities must be given at every kick phase")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    return CellNoise(0.5 * isf_.integral_squared(white), isf_.integral(np.sqrt(flicker)) ** 2)


def slow_density(isf_, density):
    """One cell's delay density (s^2/Hz) from a current noise far slower than the cycle, with
    one-sided density `density` (A^2/Hz) at the ISF's phases: (integral h sqrt(S) dtau)^2."""
    density = _array(density, "density", isf_.phase.size)
    if density.size != isf_.phase.size:
        raise NoiseError("densities must be given at every kick phase")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return isf_.integral(np.sqrt(density)) ** 2


def log_interpolate(f, points, values):
    """Values at points (rising, positive) read at f on log-log axes, held flat past the ends;
    a zero value stays zero."""
    points = _array(points, "frequency points", 1)
    values = _array(values, "values", points.size)
    if values.size != points.size or np.any(np.diff(points) <= 0) or points[0] <= 0:
        raise NoiseError("frequency points must rise from above zero, one value each")
    if np.any(values < 0):
        raise NoiseError("a noise density is negative")
    if points.size == 1:
        return np.full(np.shape(f), values[0])
    floor = np.where(values > 0, values, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(points), np.log(floor))) * (values.max() > 0)


def line_scale(cells, shared):
    """Variance factor for `cells` cells in a row: independent sources add, a shared one adds
    coherently."""
    if cells < 1:
        raise NoiseError(f"{cells} cells in the line")
    return cells ** 2 if shared else cells


# ---------------------------------------------------------------------------------------------
# The loop and the integral

def delay_density(f, noise, f_ref):
    """One-sided density (s^2/Hz) of the delay sequence, sampled once a reference cycle."""
    f = np.asarray(f, dtype=float)
    return 2.0 * noise.white_variance / f_ref + noise.flicker / f


def loop_transfer(f, f_ref, beta, m):
    """|E/D|^2 from the line's delay noise to int_clk's edge error, for the sampled loop
    e[n+1] = e[n] - beta e[n-m] + d[n+1] - d[n]."""
    if beta < 0 or m < 0:
        raise NoiseError(f"beta {beta:g} and m {m} must not be negative")
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    return np.abs((z - 1.0) / (z - 1.0 + beta * z ** (-m))) ** 2


def frequency_grid(low, high, points=4000):
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz")
    return np.geomspace(low, high, points)


def integrate(f, density):
    """Trapezoidal integral of a density on a grid."""
    f = _array(f, "frequencies", 2)
    density = _array(density, "density", 2)
    if f.size != density.size:
        raise NoiseError(f"{f.size} frequencies but {density.size} densities")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must rise")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f)))


def rms_jitter(f, density, f_ref, beta, m):
    """rms edge error (s) over the grid f from a line delay density."""
    return math.sqrt(integrate(f, density * loop_transfer(f, f_ref, beta, m)))


def phase_noise_dbc(f_ref, delay_density_):
    """L(f) in dBc/Hz of int_clk from a delay density in s^2/Hz."""
    return 10.0 * np.log10(0.5 * (2.0 * np.pi * f_ref) ** 2 * np.asarray(delay_density_))
