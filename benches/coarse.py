"""The coarse lock on the line bench's delay table, and the line rows' figures."""

import json
import math
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, figure, note

TAPS = 16             # taps 1..16
FIRST_TAP = 4         # CENTRE sets 4 taps; SEARCH starts there
MIN_POINTS = 11       # control points over the span, at least
SPAN = (0.0, 100.0)   # %
FINE_BAND = (20.0, 80.0)        # the locked Vctrl must lie in 20-80 % of the span
GRID_MHZ = (50.0, 5000.0, 1.01)  # 1 % frequency grid over 50 MHz..5 GHz: f_j = 150 * 1.01**j
GRID_ANCHOR_MHZ = 150.0
CENTRE_MHZ = 375.0              # the wide range is the run of good grid points around it
ROW_MHZ = (250.0, 500.0)        # the binding row's range
FALLBACK_MHZ = 250.0
OF_INTEREST_MHZ = (250.0, 375.0, 400.0, 500.0)


# ---------------------------------------------------------------------------------------------
# The measured table

@dataclass
class LineTable:
    """One corner's measured line, checked when made."""

    p: object        # control points, % of the span
    vd: object       # V at each point
    D: object        # D[inv][k][i], ps
    W: float         # window, ps, at p_c
    z: float         # early's zero, ps, at p_c
    p_c: float       # the centre's position, %
    lag: float       # lag's threshold, ps, at p_c
    corner: str = ""

    def __post_init__(self):
        self.p = _points(self.p)
        n = self.p.size
        self.vd = _series(self.vd, "vd", n)
        self.W = _number(self.W, "W")
        self.z = _number(self.z, "z")
        self.lag = _number(self.lag, "lag")
        if self.W <= 0:
            raise MeasureError(f"W = {self.W:g} ps: the window must be positive")
        if not self.z < self.lag < self.W:
            raise MeasureError(f"lag's threshold {self.lag:g} ps does not lie between early's zero "
                               f"{self.z:g} ps and W = {self.W:g} ps")
        self.p_c = _number(self.p_c, "p_c")
        if not SPAN[0] <= self.p_c <= SPAN[1]:
            raise MeasureError(f"p_c = {self.p_c:g} % lies outside the span 0..100 %")
        self.D = _delays(self.D, self.p)
        self.corner = str(self.corner)

    # Everything is linear in p between control points.

    def delay(self, inv, k, p):
        """D[inv][k](p), ps."""
        return float(np.interp(p, self.p, self.D[inv, k - 1]))

    def position(self, inv, k, delay):
        """The p at which D[inv][k](p) = delay; outside the measured delays, extrapolated from
        the end segment (a lock point outside the span, and how far)."""
        d = self.D[inv, k - 1]
        if delay < d[0]:
            i = 0
        elif delay > d[-1]:
            i = d.size - 2
        else:
            return float(np.interp(delay, d, self.p))
        return float(self.p[i] + (delay - d[i]) * (self.p[i + 1] - self.p[i]) / (d[i + 1] - d[i]))


    def control(self, p):
        """vd(p), V, inside the span."""
        return float(np.interp(p, self.p, self.vd))

    @classmethod
    def from_dict(cls, data, where="table"):
        """A LineTable from a dict with the names of the JSON layout."""
        if not isinstance(data, Mapping):
            raise MeasureError(f"{where}: not a JSON object of named entries")
        needed = ("p", "vd", "D", "W", "z", "p_c", "lag")
        missing = [name for name in needed if name not in data]
        if missing:
            raise MeasureError(f"{where}: no {', '.join(repr(name) for name in missing)}")
        extra = sorted(set(data) - set(needed) - {"corner"})
        if extra:
            raise MeasureError(f"{where}: unknown {', '.join(repr(name) for name in extra)}")
        try:
            return cls(**{name: data[name] for name in needed}, corner=data.get("corner", ""))
        except MeasureError as error:
            raise MeasureError(f"{where}: {error}") from None


# JSON layout (tests/cases/coarse_ideal.json):
#   {"corner": "tt", "p": [0, ..., 100], "vd": [...], "W": 415.1, "z": 0.0, "p_c": 48.7,
#    "lag": 140.0, "D": {"0": {"1": [...], ..., "16": [...]}, "1": {...}}}
# p and p_c in % of the span, vd in V, W, z, lag and D in ps; corner is optional.

def read_table(path):
    """Read a LineTable from a JSON file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error.msg} at line {error.lineno}, "
                           f"column {error.colno}") from None
    return LineTable.from_dict(data, str(path))


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is {number} (not a finite number)")
    return number


def _series(values, what, n):
    if isinstance(values, (str, bytes, Mapping)) or not hasattr(values, "__len__"):
        raise MeasureError(f"{what} must be a list of numbers, one a control point")
    if len(values) != n:
        raise MeasureError(f"{what} has {len(values)} values for {n} control points")
    return np.array([_number(value, f"{what}[{i}]") for i, value in enumerate(values)])


def _points(p):
    if isinstance(p, (str, bytes, Mapping)) or not hasattr(p, "__len__"):
        raise MeasureError("p must be a list of span positions, %")
    if len(p) < MIN_POINTS:
        raise MeasureError(f"only {len(p)} control points: the line bench needs {MIN_POINTS} or more "
                           "over the span")
    p = _series(p, "p", len(p))
    steps = np.diff(p)
    if (steps <= 0).any():
        i = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"control points do not increase at p[{i}] ({p[i]:g} % after {p[i - 1]:g} %)")
    tol = 1e-6
    if abs(p[0] - SPAN[0]) > tol or abs(p[-1] - SPAN[1]) > tol:
        raise MeasureError(f"control points run from {p[0]:g} to {p[-1]:g} %: they must cover the span, "
                           "from 0 to 100 %")
    return p


def _entry(container, key, what):
    """container[key] where keys may be ints or their decimal strings (JSON)."""
    if isinstance(container, Mapping):
        for candidate in (key, str(key)):
            if candidate in container:
                return container[candidate]
    elif isinstance(container, (list, tuple)) and 0 <= key < len(container):
        return container[key]
    raise MeasureError(f"{what} is missing")


def _delays(D, p):
    """D[inv][k][i] as an array [inv, k - 1, i], checked: both inversions, taps 1..16, one finite
    value a point, strictly increasing with k and with p."""
    if isinstance(D, (list, tuple)) and len(D) != 2:
        raise MeasureError(f"D has {len(D)} entries: it needs inv 0 and inv 1")
    if isinstance(D, Mapping):
        extra = sorted(str(key) for key in D if str(key) not in ("0", "1"))
        if extra:
            raise MeasureError(f"D has inv {', '.join(extra)}: inv is 0 or 1")
    table = np.empty((2, TAPS, p.size))
    for inv in (0, 1):
        taps = _entry(D, inv, f"D: inv {inv}")
        if not isinstance(taps, Mapping):
            raise MeasureError(f"D[inv={inv}] must map tap numbers 1..16 to delays")
        extra = sorted(str(key) for key in taps if str(key) not in {str(k) for k in range(1, TAPS + 1)})
        if extra:
            raise MeasureError(f"D[inv={inv}] has tap {', '.join(extra)}: taps run 1..16")
        for k in range(1, TAPS + 1):
            if str(k) not in taps and k not in taps:
                raise MeasureError(f"D[inv={inv}] has no tap {k} (taps 1..16 are all needed)")
            name = f"D[inv={inv}][tap {k}]"
            table[inv, k - 1] = _series(_entry(taps, k, name), name, p.size)
        for k in range(2, TAPS + 1):
            low = np.flatnonzero(table[inv, k - 1] <= table[inv, k - 2])
            if low.size:
                i = int(low[0])
                raise MeasureError(f"D not increasing in k: D[inv={inv}] at p = {p[i]:g} %: tap {k}'s "
                                   f"{table[inv, k - 1, i]:g} ps is not above tap {k - 1}'s "
                                   f"{table[inv, k - 2, i]:g} ps")
        for k in range(1, TAPS + 1):
            flat = np.flatnonzero(np.diff(table[inv, k - 1]) <= 0)
            if flat.size:
                i = int(flat[0])
                raise MeasureError(f"D not increasing in p: D[inv={inv}][tap {k}] goes from "
                                   f"{table[inv, k - 1, i]:g} to {table[inv, k - 1, i + 1]:g} ps "
                                   f"between {p[i]:g} and {p[i + 1]:g} %")
    return table


# ---------------------------------------------------------------------------------------------
# The algorithm

@dataclass
class Coarse:
    """Where the coarse lock ends at one frequency."""

    f_mhz: float
    state: str                 # "FINE" or "FAIL"
    reason: str                # FAIL's code: "too fast" or "range"; "" for FINE
    taps: int                  # the tap count it ended at
    inv: int
    lag_ps: float = math.nan   # the error the fine loop removes (int late = positive)
    lock_pct: float = math.nan  # the lock point, % (extrapolated outside the span)
    stepped_back: bool = False  # FINE one tap below the search's first (1, 0)

    @property
    def locks_in_span(self):
        return self.state == "FINE" and SPAN[0] <= self.lock_pct <= SPAN[1]

    @property
    def locks_in_band(self):
        """FINE with the lock point inside 20..80 % (the wide range's test)."""
        return self.state == "FINE" and FINE_BAND[0] <= self.lock_pct <= FINE_BAND[1]

    def describe(self):
        head = f"{self.f_mhz:g} MHz: {self.state}"
        if self.state == "FAIL":
            return f"{head} ({self.reason}) at taps {self.taps}, inv {self.inv}"
        where = "" if self.locks_in_span else " (outside the span: unlockable)"
        back = " (one tap back)" if self.stepped_back else ""
        return (f"{head}, taps {self.taps}{back}, inv {self.inv}, lag {self.lag_ps:.1f} ps, "
                f"lock point {self.lock_pct:.2f} %{where}")


def period_ps(f_mhz):
    return 1e6 / f_mhz


def nearest_edge_error(t, T):
    """An edge t after an ext_clk rising edge, as the PD sees it: against the nearest rising edge,
    in [-T/2, T/2) (int late = positive). The PD arms only while both inputs are low."""
    return (t + T / 2) % T - T / 2


def edge_time(line, k, inv, T):
    """t_e: int_clk's rising edge after ext_clk's rising edge, in [0, T), with Vctrl centred.
    Inverted, the line starts from the falling edge, T/2 after the rising one."""
    return (line.delay(inv, k, line.p_c) + inv * T / 2) % T


def samplers(line, k, inv, T):
    """(early, late, lag) at taps k and inversion inv, with Vctrl centred (W, z and lag's
    threshold at p_c)."""
    t_e = edge_time(line, k, inv, T)
    early = (t_e - line.z) % T < T / 2
    late = (t_e - line.W) % T < T / 2
    lag = (t_e - line.lag) % T < T / 2
    return int(early), int(late), int(lag)


def fine_lock(line, k, inv, T):
    """FINE from Vctrl centred: the loop removes the PD's error by moving the delay of tap k, so
    it locks where D[inv][k](p) = D[inv][k](p_c) - error. Returns (error, lock point %).

    After a (1, 0) the error is t_e itself, in [0, W), when z >= 0; with z < 0 an edge up to |z|
    before ext_clk's also reads (1, 0), and the PD, pairing nearest edges, sees it as int early
    (a negative error): the loop then raises the delay."""
    error = nearest_edge_error(edge_time(line, k, inv, T), T)
    return error, line.position(inv, k, line.delay(inv, k, line.p_c) - error)


def coarse_lock(line, f_mhz):
    """Wide mode at f_mhz: CENTRE, INVERT, SEARCH, FINE."""
    T = period_ps(f_mhz)

    # CENTRE: Vctrl centred, 4 taps, inv = MODE's start inversion (0).
    taps, inv = FIRST_TAP, 0

    # INVERT: early = 1 means more than T/2 of delay is still needed (phase error above pi).
    early, _, _ = samplers(line, taps, inv, T)
    inv ^= early

    # SEARCH: add taps until the edge falls in [0, W), i.e. (early, late) = (1, 0); one tap
    # back when lag reads it past lag's threshold, never below 4 taps.
    while True:
        early, late, lag = samplers(line, taps, inv, T)
        if (early, late) == (1, 0):
            back = bool(lag) and taps > FIRST_TAP
            taps -= int(back)
            break
        if (early, late) == (1, 1) and taps > FIRST_TAP:
            # While td_c < W < T/2 a step of one cell cannot jump over [0, W) (R8).
            return Coarse(f_mhz, "FAIL", "too fast", taps, inv)
        # (1, 1) at the first count, before any step, is not a failure: the logic adds a tap
        # there, as it does for (0, 0) and (0, 1).
        if taps == TAPS:
            return Coarse(f_mhz, "FAIL", "range", taps, inv)
        taps += 1

    # FINE: the error left, lag under lag's threshold or lead under td_c minus it, is removed
    # by the fine loop.
    error, lock_pct = fine_lock(line, taps, inv, T)
    return Coarse(f_mhz, "FINE", "", taps, inv, error, lock_pct, back)


def fallback_lock(line, f_mhz=FALLBACK_MHZ):
    """Fallback mode: 16 taps, inv = 0, no coarse steps; FINE from Vctrl centred.

    The PD pairs the nearest rising edges (it arms only while both inputs are low), so from p_c
    the loop removes e = ((D[0][16](p_c) + T/2) mod T) - T/2 and aims at D[0][16](p_c) - e.
    Returns (p_f, margin): the lock point, % (extrapolated outside the span), and
    min(p_f, 100 - p_f), negative when p_f lies outside.

    We do not take the nearest reachable multiple of T. Where the nearest-edge target lies
    outside the span, the loop drives Vctrl to the clamp and stays there with the error still
    on, so such a line fails here even when another multiple of T lies inside the span.
    """
    _, p_f = fine_lock(line, TAPS, 0, period_ps(f_mhz))
    return p_f, min(p_f - SPAN[0], SPAN[1] - p_f)


def fallback_multiple(line, f_mhz):
    """The multiple of T that the fallback loop goes for from Vctrl centred: the nearest to
    D[0][16](p_c), as the PD pairs the nearest edges."""
    T = period_ps(f_mhz)
    d = line.delay(0, TAPS, line.p_c)
    return round((d - nearest_edge_error(d, T)) / T)


def fallback_range(line):
    """The fallback mode's locking range: the continuous run of grid points around the one
    nearest 250 MHz at which the fallback loop, from Vctrl centred, goes for the same multiple
    of T as there and locks inside the span. Returns (lowest, highest, why_low, why_high) in MHz,
    each why saying what ends the run on that side, or None when the point nearest 250 MHz
    itself fails.

    We count one multiple only. Above some frequency every period puts some multiple of T
    within T/2 of D[0][16](p_c), so the run of any lock at all would always reach the grid's end;
    a jump to another multiple is a harmonic lock and ends the run."""
    grid = frequency_grid()
    centre = min(range(len(grid)), key=lambda j: abs(grid[j] - FALLBACK_MHZ))
    n = fallback_multiple(line, grid[centre])

    def why(j):
        """'' when grid point j locks on multiple n inside the span, else the reason it fails."""
        multiple = fallback_multiple(line, grid[j])
        if multiple != n:
            return f"the loop goes for {multiple} T at {grid[j]:.1f} MHz"
        p_f, _ = fallback_lock(line, grid[j])
        if not SPAN[0] <= p_f <= SPAN[1]:
            return f"the lock point leaves the span at {grid[j]:.1f} MHz ({p_f:.1f} %)"
        return ""

    if n < 1 or why(centre):
        return None
    ends = []
    for step in (-1, 1):
        j = centre
        while 0 <= j + step < len(grid) and not why(j + step):
            j += step
        if not 0 <= j + step < len(grid):
            raise MeasureError(f"the fallback range reaches the end of the {grid[0]:.1f}-{grid[-1]:.1f} "
                               "MHz grid: its end is the grid's, not the line's")
        ends.append((grid[j], why(j + step)))
    (low, why_low), (high, why_high) = ends
    return low, high, why_low, why_high


def overlap_min(line):
    """Least overlap of adjacent tap counts over the fine band: the least, over k = 4..15 and
    inv 0 and 1, of D[inv][k](80 %) - D[inv][k+1](20 %), ps (negative: a gap between the
    delays k taps and k + 1 taps reach inside 20..80 %). Returns (ps, k, inv)."""
    low, high = FINE_BAND
    return min((line.delay(inv, k, high) - line.delay(inv, k + 1, low), k, inv)
               for k in range(FIRST_TAP, TAPS) for inv in (0, 1))


def frequency_grid():
    """The 1 % grid f_j = 150 * 1.01**j, MHz, over 50..5000 MHz (j from -110 to 352)."""
    start, stop, ratio = GRID_MHZ
    low = math.ceil(math.log(start / GRID_ANCHOR_MHZ) / math.log(ratio) - 1e-9)
    high = math.floor(math.log(stop / GRID_ANCHOR_MHZ) / math.log(ratio) + 1e-9)
    return [GRID_ANCHOR_MHZ * ratio ** j for j in range(low, high + 1)]


def wide_range(results):
    """The continuous run of grid results, around the grid point nearest 375 MHz, that reach
    FINE with the lock point inside 20..80 %: (lowest, highest) MHz, or None when the point
    nearest 375 MHz itself fails."""
    centre = min(range(len(results)), key=lambda j: abs(results[j].f_mhz - CENTRE_MHZ))
    if not results[centre].locks_in_band:
        return None
    low = high = centre
    while low > 0 and results[low - 1].locks_in_band:
        low -= 1
    while high < len(results) - 1 and results[high + 1].locks_in_band:
        high += 1
    return results[low].f_mhz, results[high].f_mhz


# ---------------------------------------------------------------------------------------------
# Figures

def report(line, file=None):
    """Print the line rows' figures (with figure()) and remarks (with note()) for one corner.

    - wide_fmin_mhz, wide_fmax_mhz: the continuous run of grid points around 375 MHz that lock
      inside 20..80 % (375 for both, with a note, if the point nearest 375 MHz fails);
    - lock_vctrl_min_pct, lock_vctrl_max_pct: the extreme lock points over the grid points in
      250..500 MHz that reach FINE (extrapolated outside the span), and wide_fail_count, the
      number of those grid points that end in FAIL (each noted);
    - overlap_min_ps: see overlap_min();
    - fallback_lock_pct, fallback_margin_pct: see fallback_lock(), at 250 MHz;
    - fallback_fmin_mhz, fallback_fmax_mhz: see fallback_range() (250 for both, with a note, if
      the point nearest 250 MHz fails);
    - taps_400, inv_400, lock_pct_400 (this one only if 400 MHz reaches FINE), and a note for
      each of 250, 375, 400 and 500 MHz.
    """
    def say(text):
        note(text, file=file)

    td_c = (line.delay(0, TAPS, line.p_c) - line.delay(0, 1, line.p_c)) / (TAPS - 1)
    say(f"corner {line.corner or '?'}: centre p_c = {line.p_c:.2f} %, W = {line.W:.1f} ps, "
        f"z = {line.z:.1f} ps, td_c ~ {td_c:.1f} ps (mean step, taps 1..16, inv 0)")

    results = [coarse_lock(line, f) for f in frequency_grid()]

    span = wide_range(results)
    if span is None:
        nearest = min(results, key=lambda r: abs(r.f_mhz - CENTRE_MHZ))
        say(f"375 MHz fails: {nearest.describe()}; wide range printed as 375..375")
        span = (CENTRE_MHZ, CENTRE_MHZ)
    else:
        grid = frequency_grid()
        if span[0] == grid[0] or span[1] == grid[-1]:
            raise MeasureError(f"the wide range {span[0]:.1f}-{span[1]:.1f} MHz reaches the end of the "
                               f"{grid[0]:.1f}-{grid[-1]:.1f} MHz grid: its end is the grid's, not the line's")
    figure("wide_fmin_mhz", span[0], file=file)
    figure("wide_fmax_mhz", span[1], file=file)

    row = [r for r in results if ROW_MHZ[0] <= r.f_mhz <= ROW_MHZ[1]]
    fails = [r for r in row if r.state == "FAIL"]
    for r in fails:
        say(r.describe())
    fine = [r for r in row if r.state == "FINE"]
    outside = [r for r in fine if not r.locks_in_span]
    if outside:
        say(f"{len(outside)} grid points in 250-500 MHz lock outside the span (unlockable), "
            f"e.g. {outside[0].describe()}")
    if fine:
        lowest = min(fine, key=lambda r: r.lock_pct)
        highest = max(fine, key=lambda r: r.lock_pct)
        say(f"extreme lock points over 250-500 MHz: {lowest.describe()}; {highest.describe()}")
        if fails:
            say("lock points from the grid points that reached FINE only")
        figure("lock_vctrl_min_pct", lowest.lock_pct, file=file)
        figure("lock_vctrl_max_pct", highest.lock_pct, file=file)
    else:
        say("no grid point in 250-500 MHz reaches FINE: no lock points to print")
    figure("wide_fail_count", len(fails), file=file)

    overlap, k, inv = overlap_min(line)
    say(f"least overlap: taps {k} at 80 % against taps {k + 1} at 20 %, inv {inv}")
    figure("overlap_min_ps", overlap, file=file)

    p_f, margin = fallback_lock(line)
    say(f"fallback at {FALLBACK_MHZ:g} MHz: taps 16, inv 0, lock point {p_f:.2f} %"
        + ("" if SPAN[0] <= p_f <= SPAN[1] else " (nearest-edge target outside the span: clamps)"))
    figure("fallback_lock_pct", p_f, file=file)
    figure("fallback_margin_pct", margin, file=file)

    band = fallback_range(line)
    if band is None:
        say(f"fallback fails at {FALLBACK_MHZ:g} MHz; fallback range printed as "
            f"{FALLBACK_MHZ:g}..{FALLBACK_MHZ:g}")
        band = (FALLBACK_MHZ, FALLBACK_MHZ)
    else:
        say(f"fallback range on {fallback_multiple(line, FALLBACK_MHZ)} T: below it {band[2]}, "
            f"above it {band[3]}")
    figure("fallback_fmin_mhz", band[0], file=file)
    figure("fallback_fmax_mhz", band[1], file=file)

    for f in OF_INTEREST_MHZ:
        r = coarse_lock(line, f)
        say(r.describe() + (f", vd {line.control(r.lock_pct) * 1e3:.0f} mV" if r.locks_in_span else ""))
    at_400 = coarse_lock(line, 400.0)
    figure("taps_400", at_400.taps, file=file)
    figure("inv_400", at_400.inv, file=file)
    if at_400.state == "FINE":
        figure("lock_pct_400", at_400.lock_pct, file=file)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python3 benches/coarse.py table.json   (layout: read_table)", file=sys.stderr)
        return 2
    try:
        report(read_table(argv[0]))
    except MeasureError as error:
        print(f"coarse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
