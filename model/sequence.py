"""The start-up sequence from reset to LOCKED, in the sequencer's divided cycles."""

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

import numpy as np

DIVIDE = 8
# The divider has no reset, so the reset is released between two clk_div edges and the
# sequencer starts on the third edge after it, behind the two-stage reset synchroniser.
RESET_SYNC_EDGES = 2
TAPS_FIRST, TAPS_LAST = 4, 16
COUNTS_FILE = Path(__file__).resolve().parent / "sequencer_counts.json"
COUNT_NAMES = ("centre_cycles", "settle_cycles", "sync_cycles", "invert_agree",
               "invert_max_samples", "search_agree", "fine_clean", "fine_timeout",
               "loss_cycles", "probe_period")


@dataclass(frozen=True)
class Counts:
    centre_cycles: int
    settle_cycles: int
    sync_cycles: int
    invert_agree: int
    invert_max_samples: int
    search_agree: int
    fine_clean: int
    fine_timeout: int
    loss_cycles: int
    probe_period: int

    @property
    def invert_cycles(self):
        return self.settle_cycles + self.sync_cycles + self.invert_agree

    @property
    def search_cycles(self):
        return self.settle_cycles + self.sync_cycles + self.search_agree


def load_counts(path=COUNTS_FILE):
    """The sequencer's counts; a missing, extra or non-integer key raises ValueError."""
    with open(path) as file:
        table = json.load(file)
    if not isinstance(table, dict) or set(table) != set(COUNT_NAMES):
        raise ValueError(f"{path}: expected the keys {', '.join(COUNT_NAMES)}")
    for name, value in table.items():
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{path}: {name} = {value!r} is not a positive integer")
    return Counts(**table)


@dataclass
class Outcome:
    locked: bool
    edges: int                 # sequencer edges from its first to LOCKED (or to FAIL)
    taps: int
    inv: int
    fail: str = ""
    fine_edges: int = 0
    fine_error: Optional[np.ndarray] = None
    stepped_back: bool = False


def fine_edges(errors, delta, counts):
    """Sequencer edges spent in FINE before LOCKED, from the loop's per-cycle errors.

    errors[n] is the n-th int_clk edge's error after pd_en rose. FINE edge t (t = 0 on the
    first edge after entry) holds the lag and lead samplers' state from the last int_clk edge
    before it, cycle 8 (t + 1) - 1, and reads it sync_cycles edges later. Returns the number
    of FINE edges up to and including the locking one, or None when FINE times out.
    """
    clean = 0
    for t in range(counts.fine_timeout):
        read = t - counts.sync_cycles
        if read >= 0:
            n = DIVIDE * (read + 1) - 1
            if n >= len(errors):
                raise ValueError(f"the fine loop ran {len(errors)} cycles; FINE needs cycle {n}")
            clean = clean + 1 if abs(errors[n]) <= delta else 0
            if clean == counts.fine_clean:
                return t + 1
    return None


def run(sample: Callable, fine: Callable, counts: Counts, wide=True, start_inv=0, delta=140e-12):
    """The sequence from the sequencer's first edge.

    sample(taps, inv) gives the window's (early, late, lag) with Vctrl centred; fine(taps, inv)
    gives the fine loop's errors, one a reference cycle from pd_en's rise. At the first (1, 0)
    with lag = 1 the search steps back one tap, never below 4, on the same edge that enters FINE.
    """
    edges = counts.centre_cycles
    back = False
    if wide:
        taps, inv = TAPS_FIRST, start_inv
        early, _, _ = sample(taps, inv)
        inv ^= int(early)
        edges += counts.invert_cycles
        stepped = False
        while True:
            edges += counts.search_cycles
            early, late, lag = sample(taps, inv)
            if early and not late:
                back = bool(lag) and taps > TAPS_FIRST
                taps -= int(back)
                break
            if early and late and stepped:
                return Outcome(False, edges, taps, inv, "too fast")
            if taps == TAPS_LAST:
                return Outcome(False, edges, taps, inv, "range")
            taps += 1
            stepped = True
    else:
        taps, inv = TAPS_LAST, 0
    errors = fine(taps, inv)
    spent = fine_edges(errors, delta, counts)
    if spent is None:
        return Outcome(False, edges + counts.fine_timeout, taps, inv, "lock",
                       counts.fine_timeout, errors, back)
    return Outcome(True, edges + spent, taps, inv, "", spent, errors, back)


def reference_cycles(edges, divider_phase):
    """Reference cycles from the reset's release to the sequencer's `edges`-th edge.

    divider_phase (1..8) is how many reference cycles after the release the first clk_div
    edge comes.
    """
    if not 1 <= divider_phase <= DIVIDE:
        raise ValueError(f"divider phase {divider_phase} is not in 1..{DIVIDE}")
    return divider_phase + DIVIDE * (RESET_SYNC_EDGES + edges - 1)


def reset_phases():
    """The 16 reset phases: the divider's 8 alignments, each with MODE's start inversion 0 and
    1 (the start taken below and above pi)."""
    return [(phase, start_inv) for start_inv in (0, 1) for phase in range(1, DIVIDE + 1)]


def worst(values):
    """The largest of a run's values, and where it was."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    if any(not math.isfinite(v) for v in values):
        raise ValueError(f"a value is not finite: {values}")
    index = int(np.argmax(values))
    return values[index], index
