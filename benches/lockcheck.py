"""Judgements of the held-code runs of tworun400 and pullin250fb."""

import math
from typing import NamedTuple

import numpy as np

import measure
from measure import MeasureError


def _levels(bits, what, count):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size != count:
        raise MeasureError(f"{what}: {count} levels needed, one a cycle (got shape {bits.shape})")
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError(f"{what}: levels must be 0 or 1 (got {sorted(set(bits.tolist()))})")
    return bits.astype(int)


def count_ok(errors, lag, lead, limit=80e-12, cycles=10):
    """The ten reference cycles on transistors hold the tap count and inversion: lag and lead
    stay 0 every cycle and every edge error lies within +-limit."""
    errors = measure._values(errors, "edge errors")
    if errors.size != cycles:
        raise MeasureError(f"{cycles} edge errors needed, one a cycle (got {errors.size})")
    if not (math.isfinite(limit) and limit > 0):
        raise MeasureError(f"the error limit must be positive (got {limit})")
    lag = _levels(lag, "lag", cycles)
    lead = _levels(lead, "lead", cycles)
    return bool(not lag.any() and not lead.any() and (np.abs(errors) <= limit).all())


class Sign(NamedTuple):
    ok: bool
    early_moved: float    # last minus first edge error of the early start (later > 0)
    late_moved: float     # the same for the late start (earlier < 0)


def sign_ok(early, late, solver_error):
    """An edge started early moves later and one started late moves earlier, each by more than
    three times the solver's edge error. `early` and `late` are each run's edge errors, first
    cycle first; the early start must begin before the late one."""
    early = measure._values(early, "early start's errors")
    late = measure._values(late, "late start's errors")
    if early.size < 2 or late.size < 2:
        raise MeasureError("a move needs at least two edge errors a run")
    if not (math.isfinite(solver_error) and solver_error >= 0):
        raise MeasureError(f"the solver's edge error must be 0 or more (got {solver_error})")
    early_moved = float(early[-1] - early[0])
    late_moved = float(late[-1] - late[0])
    margin = 3 * solver_error
    ok = early[0] < late[0] and early_moved > margin and late_moved < -margin
    return Sign(bool(ok), early_moved, late_moved)


def edge_difference(edges, reference, start, stop):
    """Largest |difference| between two runs' edge times over [start, stop]; both runs must have
    the same number of edges there. Used for the solver's edge error (a tighter run against the
    bench's own)."""
    edges = measure._edge_list(edges, "edges")
    reference = measure._edge_list(reference, "reference run's edges")
    if not stop > start:
        raise MeasureError(f"an empty stretch ({start:.6g} to {stop:.6g})")
    a = edges[(edges >= start) & (edges <= stop)]
    b = reference[(reference >= start) & (reference <= stop)]
    if a.size == 0 or a.size != b.size:
        raise MeasureError(f"the runs have {a.size} and {b.size} edges over the stretch")
    return float(np.abs(a - b).max())


def one_edge_a_cycle(ref, fb, period):
    """For each reference edge, whether exactly one feedback edge lies within half a period of it."""
    ref = measure._edge_list(ref, "reference edges")
    fb = measure._edge_list(fb, "feedback edges") if np.size(fb) else np.array([])
    low = np.searchsorted(fb, ref - period / 2, side="left")
    high = np.searchsorted(fb, ref + period / 2, side="left")
    return (high - low) == 1


class Hold(NamedTuple):
    ok: bool
    single: bool     # exactly one feedback edge within half a period of each reference edge
    within: bool     # every edge error within +-limit
    mean: float      # mean edge error (NaN where an edge is missing)


def hold(ref, fb, period, limit=80e-12):
    """Whether the loop holds over the reference edges given (the settled windows of a pull-in):
    one feedback edge for each reference edge, and every edge error within +-limit."""
    ref = measure._edge_list(ref, "reference edges")
    if not (math.isfinite(limit) and limit > 0):
        raise MeasureError(f"the error limit must be positive (got {limit})")
    single = bool(one_edge_a_cycle(ref, fb, period).all())
    if np.size(fb) == 0:
        return Hold(False, False, False, math.nan)
    errors = measure.phase_error(ref, fb, period=period, strict=False)
    within = bool((np.abs(errors) <= limit).all())
    mean = float(np.mean(errors))
    return Hold(single and within, single, within, mean)
