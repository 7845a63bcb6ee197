"""Reading ngspice waveforms and measuring edges, phase, jitter and lock."""

import io
import math
import re
import sys
import warnings
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np


class MeasureError(ValueError):
    """A waveform or an edge list that cannot be measured as asked."""


# ---------------------------------------------------------------------------------------------
# Reading ngspice wrdata files

class Waveforms(dict):
    """Columns of a wrdata file by their header names ('time', 'v(ext_clk)', ...).

    A missing name is also looked up without case and with or without ngspice's 'v(...)', so
    w['ext_clk'] finds 'v(ext_clk)'; a name found nowhere raises MeasureError listing the columns.
    """

    def __init__(self, columns, path):
        super().__init__(columns)
        self.path = str(path)

    def __missing__(self, name):
        plain = name.lower()
        bare = plain[2:-1] if plain.startswith("v(") and plain.endswith(")") else plain
        for key in self:
            low = key.lower()
            if low in (plain, bare, f"v({bare})"):
                return self[key]
        raise MeasureError(f"{self.path}: no column {name!r}; the file has {', '.join(self)}")

    @property
    def time(self):
        return self[next(iter(self))]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check_wrdata(path, text):
    """The line-by-line reading of read_wrdata, which names the first fault it finds."""
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file (no header, no data)")
    header_line, names = numbered[0]
    if all(_is_number(word) for word in names):
        raise MeasureError(f"{path}: missing header: line {header_line} is numbers, not names "
                           "(write with 'set wr_vecnames')")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not 'time' (a transient written "
                           "with 'set wr_singlescale')")
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise MeasureError(f"{path}: header repeats {', '.join(repeated)} (written without 'set wr_singlescale'?)")
    rows = numbered[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    for number, words in rows:
        if len(words) != len(names):
            raise MeasureError(f"{path}: ragged row: line {number} has {len(words)} values, "
                               f"the header has {len(names)} names")
    flat = [word for _, words in rows for word in words]
    try:
        table = np.array(flat, dtype=float).reshape(len(rows), len(names))
    except ValueError:
        for number, words in rows:
            for name, word in zip(names, words):
                if not _is_number(word):
                    raise MeasureError(f"{path}: line {number}, column {name!r}: {word!r} is not a number") from None
        raise
    bad = ~np.isfinite(table)
    if bad.any():
        row, col = map(int, np.argwhere(bad)[0])
        raise MeasureError(f"{path}: line {rows[row][0]}, column {names[col]!r}: {rows[row][1][col]} "
                           "(not a finite number)")
    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase at line {rows[row][0]} "
                           f"(t = {table[row, 0]:.9g} after {table[row - 1, 0]:.9g})")
    return names, table


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    The first non-blank line holds the names (the first is 'time'), every other non-blank line one
    row of numbers. Returns a Waveforms dict of 1-D float arrays. Raises MeasureError for an empty
    file, a missing or duplicated header, no rows, a ragged row, a word that is not a number, NaN
    or inf, and a time column that does not strictly increase.
    """
    path = Path(path)
    text = path.read_text(errors="replace")
    names = text.split("\n", 1)[0].split()
    if len(names) > 1 and names[0].lower() == "time" and len(set(names)) == len(names) and "\n" in text:
        # Fast path for a sound file (C parser); any doubt goes to the line-by-line check below.
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")  # "input contained no data": the check below says so
                table = np.loadtxt(io.StringIO(text.split("\n", 1)[1]), comments=None, ndmin=2)
        except ValueError:
            table = None
        if (table is not None and table.shape[0] > 0 and table.shape[1] == len(names)
                and np.isfinite(table).all() and (np.diff(table[:, 0]) > 0).all()):
            return Waveforms({name: table[:, i].copy() for i, name in enumerate(names)}, path)
    names, table = _check_wrdata(path, text)
    return Waveforms({name: table[:, i].copy() for i, name in enumerate(names)}, path)


# ---------------------------------------------------------------------------------------------
# Edges

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and signal must be 1-D arrays of one length (got {t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError(f"a waveform needs at least two samples (got {t.size})")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("waveform holds NaN or inf")
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"time does not increase at sample {int(np.argmax(np.diff(t) <= 0)) + 1}")
    return t, v


def _edge_list(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what} must be a 1-D list of times")
    if edges.size == 0:
        raise MeasureError(f"no {what}")
    if not np.isfinite(edges).all():
        raise MeasureError(f"{what} hold NaN or inf")
    if (np.diff(edges) <= 0).any():
        raise MeasureError(f"{what} do not increase at index {int(np.argmax(np.diff(edges) <= 0)) + 1}")
    return edges


def edges(t, v, level, kind="rise", hysteresis=0.1):
    """Times at which v crosses `level` going up (kind='rise') or down ('fall').

    A Schmitt trigger with thresholds level -+ hysteresis/2 (hysteresis is the full band, in the
    signal's unit, > 0): a rising edge needs the signal at or below the lower threshold, then at or
    above the upper one; its time is the last crossing of `level` between the two, by linear
    interpolation between the samples around it. A runt (a pulse that misses either threshold) or
    ringing inside the band gives no edge. Returns a float array, possibly empty.
    """
    t, v = _waveform(t, v)
    if kind not in ("rise", "fall"):
        raise MeasureError(f"kind must be 'rise' or 'fall', not {kind!r}")
    if not (math.isfinite(level) and math.isfinite(hysteresis) and hysteresis > 0):
        raise MeasureError(f"level must be finite and hysteresis positive (got {level}, {hysteresis})")
    if kind == "fall":
        v, level = -v, -level
    low, high = level - hysteresis / 2, level + hysteresis / 2
    # Schmitt state after each sample: -1 armed (was low), +1 high, 0 not yet known.
    mark = np.where(v >= high, 1, np.where(v <= low, -1, 0))
    last = np.maximum.accumulate(np.where(mark != 0, np.arange(v.size), 0))
    state = mark[last]
    triggers = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1
    # Upward crossings of the level: segment k runs from sample k to k+1.
    cross = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    k = cross[np.searchsorted(cross, triggers) - 1]  # the last crossing before each trigger
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# ---------------------------------------------------------------------------------------------
# Phase error

def _period_of(ref, period):
    if period is None:
        if ref.size < 2:
            raise MeasureError("one reference edge: give the period")
        period = float(np.median(np.diff(ref)))
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive (got {period})")
    gaps = np.diff(ref)
    irregular = (gaps < 0.5 * period) | (gaps > 1.5 * period)
    if irregular.any():
        i = int(np.argmax(irregular))
        raise MeasureError(f"reference edges {i} and {i + 1} are {gaps[i]:.6g} apart, not about one period "
                           f"({period:.6g}): a reference edge is missing or extra")
    return period


def phase_error(t_ref_edges, t_fb_edges, period=None, strict=True):
    """For each reference edge, the nearest feedback edge's time minus its own (fb late = positive).

    Pairs the nearest edges, so it is right whether fb comes before or after ref. `period` defaults
    to the median spacing of the reference edges, which must each lie 0.5..1.5 periods apart. A
    reference edge with no feedback edge within half a period raises MeasureError (strict) or gets
    NaN (strict=False, for plots of runs in which fb starts late or drops pulses). A tie at exactly
    half a period is paired with the later fb edge.
    """
    ref = _edge_list(t_ref_edges, "reference edges")
    fb = _edge_list(t_fb_edges, "feedback edges")
    period = _period_of(ref, period)
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late, early = fb[after] - ref, fb[before] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)
    missing = np.abs(error) > period / 2
    if missing.any():
        if strict:
            i = int(np.argmax(missing))
            raise MeasureError(f"no feedback edge within half a period ({period / 2:.6g}) of reference edge {i} "
                               f"at t = {ref[i]:.9g} (the nearest is {error[i]:+.6g} away): missing edges")
        error = np.where(missing, np.nan, error)
    return error


def needed_delay(t_ref_edges, t_fb_edges):
    """For each feedback edge, the time to the next reference edge at or after it.

    This is the delay the line must still add (the phase error exceeds pi when it exceeds half a
    period); loop400 prints it in degrees as `start_error_deg`. Feedback edges after the last
    reference edge are left out.
    """
    ref = _edge_list(t_ref_edges, "reference edges")
    fb = _edge_list(t_fb_edges, "feedback edges")
    nxt = np.searchsorted(ref, fb, side="left")
    keep = nxt < ref.size
    if not keep.any():
        raise MeasureError("no reference edge after any feedback edge")
    return ref[nxt[keep]] - fb[keep]


# ---------------------------------------------------------------------------------------------
# Statistics over edges and cycles

def _values(values, what="values"):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"no {what}")
    if not np.isfinite(values).all():
        raise MeasureError(f"{what} hold NaN or inf (at index {int(np.argmax(~np.isfinite(values)))})")
    return values


def window(values, count, start=None):
    """`count` values from index `start` (default: the last `count`); MeasureError if too few."""
    values = _values(values)
    if count < 1:
        raise MeasureError(f"a window needs a positive count (got {count})")
    if start is None:
        start = values.size - count
    if start < 0 or start + count > values.size:
        raise MeasureError(f"window of {count} from index {start} does not fit in {values.size} values")
    return values[start:start + count]


def window_mean(values, count, start=None):
    """Mean of a window of values (see window), e.g. the mean edge error over 32 cycles."""
    return float(np.mean(window(values, count, start)))


def peak_to_peak(values):
    """Largest minus smallest value, e.g. jitter from an edge-error series."""
    values = _values(values)
    return float(values.max() - values.min())


def periods(edge_times):
    """Successive differences of an edge list: one period a cycle."""
    edge_times = _edge_list(edge_times, "edges")
    if edge_times.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(edge_times)


def frequency(edge_times):
    """Mean frequency over an edge list: full cycles over the time they span."""
    edge_times = _edge_list(edge_times, "edges")
    if edge_times.size < 2:
        raise MeasureError("a frequency needs two edges")
    return (edge_times.size - 1) / (edge_times[-1] - edge_times[0])


def duty_cycles(t, v, level, hysteresis=0.1):
    """High time over period (0..1) of each full cycle, rising edge to rising edge."""
    rise = edges(t, v, level, "rise", hysteresis)
    fall = edges(t, v, level, "fall", hysteresis)
    if rise.size < 2:
        raise MeasureError(f"duty cycle needs two rising edges (found {rise.size})")
    # With one Schmitt band for both kinds, exactly one falling edge lies between successive rises.
    after = np.searchsorted(fall, rise[:-1])
    return (fall[after] - rise[:-1]) / np.diff(rise)


def duty_cycle(t, v, level, hysteresis=0.1):
    """Mean duty cycle (0..1) over the full cycles of v."""
    return float(np.mean(duty_cycles(t, v, level, hysteresis)))


# ---------------------------------------------------------------------------------------------
# Lock and settling

class Lock(NamedTuple):
    holds: bool           # |error| <= tol over (at least) the last `count` cycles
    first: Optional[int]  # first cycle from which |error| <= tol for every later cycle; None if the last is out


# Every function keeps the unit it is given (s from ngspice), so a tolerance must be in the
# unit of its error series.

def lock(errors, tol, count):
    """Whether an error series holds within +-tol over its last `count` cycles, and since when.

    E.g. lock(phase_error(...), 80e-12, 64) for loop400. Fewer than `count` values raise
    MeasureError: a run too short to judge is not a lock.
    """
    errors = _values(errors, "errors")
    if not (tol > 0 and count >= 1):
        raise MeasureError(f"tolerance and count must be positive (got {tol}, {count})")
    if errors.size < count:
        raise MeasureError(f"lock over the last {count} cycles needs {count} errors (got {errors.size})")
    outside = np.flatnonzero(np.abs(errors) > tol)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first == errors.size:
        return Lock(False, None)
    return Lock(errors.size - first >= count, first)


def held_high(t, v, level, since):
    """Whether a logic signal (e.g. the `locked` flag through its bridge) stays above `level` from
    time `since` to the end of the run; MeasureError if no sample lies that late."""
    t, v = _waveform(t, v)
    late = t >= since
    if not late.any():
        raise MeasureError(f"no sample at or after t = {since:.9g} (the run ends at {t[-1]:.9g})")
    return bool((v[late] > level).all())


class Settle(NamedTuple):
    settled: bool
    cycle: Optional[int]  # the cycle after the two agreeing windows (measure from here); None if never
    diff: float           # |mean(second window) - mean(first)| there; else that of the last two windows


def settle(errors, tol, window=32, min_cycles=0):
    """Architecture section 6, "Started in lock": the first pair of successive `window`-cycle windows
    whose mean errors agree within tol (1 ps), the first window starting at cycle `min_cycles` or
    later (at least 5/beta cycles into the run). The bench prints `diff` as `settle_ps`.
    """
    errors = _values(errors, "errors")
    if not (tol > 0 and window >= 1 and min_cycles >= 0):
        raise MeasureError(f"tolerance and window must be positive (got {tol}, {window}, {min_cycles})")
    if errors.size < min_cycles + 2 * window:
        raise MeasureError(f"settling needs {min_cycles} + 2 x {window} errors (got {errors.size})")
    sums = np.concatenate(([0.0], np.cumsum(errors)))
    means = (sums[window:] - sums[:-window]) / window   # means[k]: cycles k .. k+window-1
    diff = np.abs(means[window:] - means[:-window])     # diff[k]: window at k against the one at k+window
    good = np.flatnonzero(diff[min_cycles:] <= tol)
    if good.size == 0:
        return Settle(False, None, float(diff[-1]))
    k = int(good[0]) + min_cycles
    return Settle(True, k + 2 * window, float(diff[k]))


# ---------------------------------------------------------------------------------------------
# The simulator's work

class Work(NamedTuple):
    timepoints: int
    iterations: int


def solver_work(log):
    """Transient timepoints and Newton iterations from the last 'rusage all' report in a log.

    CPU seconds on a shared machine follow the load beside the run; these counts do not.
    """
    counts = []
    for label in ("Transient timepoints", "Transient iterations"):
        found = re.findall(rf"^{label} = (.*?)\s*$", log, re.MULTILINE)
        if not found:
            raise MeasureError(f"no '{label} = ' line in the log: the deck needs 'rusage all'")
        try:
            counts.append(int(found[-1]))
        except ValueError:
            raise MeasureError(f"'{label} = {found[-1]}' is not a count") from None
    return Work(*counts)


# ---------------------------------------------------------------------------------------------
# Printing figures

# A bench reports a figure as a line 'name = number' (the form the sign-off's manual gives for
# figures). Only figure() prints lines of that form; remarks go through note().
_NAME = re.compile(r"[A-Za-z_]\w*")


def figure(name, value, file=None):
    """Print one figure as 'name = number' for the sign-off. NaN, inf or a bad name raise MeasureError."""
    if not _NAME.fullmatch(str(name)):
        raise MeasureError(f"figure name {name!r} is not a word")
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"figure {name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"figure {name} is {number}: not measured")
    text = str(int(number)) if number == int(number) and abs(number) < 1e15 else format(number, ".6g")
    print(f"{name} = {text}", file=file or sys.stdout, flush=True)


def note(text, file=None):
    """Print a remark that the sign-off will not read as a figure: every line starts with '# '."""
    for line in str(text).splitlines() or [""]:
        print(f"# {line}", file=file or sys.stdout, flush=True)
