"""Tests of tworun400's readings on synthetic waveforms with known delays and edges."""

import numpy as np
import pytest

import tworun400
from measure import MeasureError, Waveforms

VDD = 1.8
T = tworun400.T
STEP = 1e-12
EDGE = 40e-12


def ramp(t, rises, low, high, width=T / 2):
    """Linear edges of EDGE between low and high, rising at each time in `rises`, high for `width`."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / EDGE + 0.5, 0, 1) - np.clip((t - r - width) / EDGE + 0.5, 0, 1)
    return low + (high - low) * np.clip(v, 0, 1)


def pair(t, rises, width=T / 2):
    """A CML pair (0.4 V swing below VDD) crossing up at each time in `rises`, down `width` later."""
    p = ramp(t, rises, VDD - tworun400.SWING, VDD, width)
    return p, 2 * VDD - tworun400.SWING - p


# ---------------------------------------------------------------------------------------------
# The tuning transient's path

RX, CELL, FIRST, MUX, BUFFER = 60e-12, 230e-12, 222e-12, 170e-12, 215e-12


def tuning_run(cell=CELL, skip=None, vctrl=0.99, vctrlb=1.08, high=T / 2, stretch=0.0):
    """ext_clk high for `high`; each tap's falling crossing `stretch` later per tap than its
    rising crossing's half period."""
    t = np.arange(0, 6 * T, STEP)
    ext = T / 2 + T * np.arange(5)
    w = {"time": t, "v(ext_clk)": ramp(t, ext, 0, VDD, high)}
    rx = ext + RX
    w["v(xcore.rx_p)"], w["v(xcore.rx_n)"] = pair(t, rx, high)
    last = rx
    for k in tworun400.TAPS:
        last = last + (FIRST if k == 1 else cell)
        w[f"v(xcore.t{k}_p)"], w[f"v(xcore.t{k}_n)"] = pair(t, [] if k == skip else last,
                                                            high + k * stretch)
    mux = last + MUX
    w["v(xcore.mux_p)"], w["v(xcore.mux_n)"] = pair(t, mux)
    w["v(int_clk)"] = ramp(t, mux + BUFFER, 0, VDD)
    w["v(xcore.vctrl)"] = np.full_like(t, vctrl)
    w["v(xcore.vctrlb)"] = np.full_like(t, vctrlb)
    return Waveforms(w, "synthetic")


def test_path_delays_known_path():
    p = tworun400.path_delays(tuning_run(), VDD, "run")
    assert p["rx"] == pytest.approx(RX, abs=0.5e-12)
    expected = FIRST + CELL * np.arange(16)
    assert p["taps"] == pytest.approx(expected, abs=0.5e-12)
    assert p["mux"] == pytest.approx(MUX, abs=0.5e-12)
    assert p["c2c"] == pytest.approx(BUFFER, abs=0.5e-12)
    assert (p["vctrl"], p["vctrlb"]) == pytest.approx((0.99, 1.08))
    td, a = tworun400.line_fit(p["taps"])
    assert td == pytest.approx(CELL, abs=0.1e-12) and a == pytest.approx(FIRST - CELL, abs=1e-12)


@pytest.mark.parametrize("high, stretch", [(0.45 * T, 3e-12), (0.55 * T, -3e-12)])
def test_path_delays_falling_path(high, stretch):
    p = tworun400.path_delays(tuning_run(high=high, stretch=stretch), VDD, "run")
    k = np.arange(1, 17)
    assert p["half"] == pytest.approx(high, abs=0.5e-12)
    assert p["fall"] == pytest.approx(RX + FIRST + CELL * (k - 1) + stretch * k, abs=0.5e-12)
    assert p["taps"] == pytest.approx(FIRST + CELL * (k - 1), abs=0.5e-12)
    inverted = tworun400.inverted_path_of(p)
    assert inverted == pytest.approx(p["fall"] + MUX + BUFFER, abs=0.5e-12)
    assert tworun400.path_of(p) - inverted == pytest.approx(-stretch * k, abs=1e-12)


def test_path_delays_controls_not_swapped():
    p = tworun400.path_delays(tuning_run(vctrl=0.9, vctrlb=1.2), VDD, "run")
    assert p["vctrl"] == pytest.approx(0.9) and p["vctrlb"] == pytest.approx(1.2)


def test_path_delays_cell_not_doubled():
    slow = tworun400.path_delays(tuning_run(cell=2 * CELL), VDD, "run")
    assert tworun400.line_fit(slow["taps"])[0] == pytest.approx(2 * CELL, abs=0.1e-12)


def test_path_delays_missing_tap_edge():
    with pytest.raises(MeasureError, match="no rising edge"):
        tworun400.path_delays(tuning_run(skip=7), VDD, "run")


def test_path_delays_missing_column():
    w = tuning_run()
    del w["v(xcore.t3_p)"]
    with pytest.raises(MeasureError, match="no column"):
        tworun400.path_delays(w, VDD, "run")


# ---------------------------------------------------------------------------------------------
# The ten held cycles

T_ENABLE = 5 * T
CYCLES = tworun400.CYCLES


def held_run(errors, lag_cycle=None, lead_cycle=None, cycles=CYCLES, end=None):
    """ext_clk from T/2 every T; int_clk offset by errors[i] on the i-th ext edge after T_ENABLE
    (the earlier edges at the first error); lag or lead high for the given cycle only."""
    end = end or T_ENABLE + (cycles + 1) * T
    t = np.arange(0, end, STEP)
    ext = T / 2 + T * np.arange(int(end / T) + 1)
    after = ext > T_ENABLE
    offset = np.full(ext.size, errors[0])
    index = np.flatnonzero(after)[:len(errors)]
    offset[index] = errors[:index.size]
    w = {"time": t, "v(ext_clk)": ramp(t, ext, 0, VDD), "v(int_clk)": ramp(t, ext + offset, 0, VDD)}
    first = np.flatnonzero(after)[0]
    for name, cycle in (("lag", lag_cycle), ("lead", lead_cycle)):
        v = np.zeros_like(t)
        if cycle is not None:
            v[(t > ext[first + cycle]) & (t < ext[first + cycle] + 0.8 * T)] = VDD
        w[f"v({name})"] = v
    return Waveforms(w, "synthetic")


def test_held_cycles_known_errors_both_signs():
    errors = np.linspace(-40e-12, 35e-12, CYCLES)
    r = tworun400.held_cycles(held_run(errors), T_ENABLE, CYCLES, VDD, "run")
    assert r["errors"] == pytest.approx(errors, abs=0.5e-12)
    assert r["ext"].size == CYCLES and r["ext"][0] > T_ENABLE
    assert not r["levels"]["lag"].any() and not r["levels"]["lead"].any()


def test_held_cycles_int_clk_late_is_positive():
    r = tworun400.held_cycles(held_run(np.full(CYCLES, 30e-12)), T_ENABLE, CYCLES, VDD, "run")
    assert r["errors"] == pytest.approx(np.full(CYCLES, 30e-12), abs=0.5e-12)


@pytest.mark.parametrize("which", ["lag", "lead"])
def test_held_cycles_one_sampler_cycle(which):
    r = tworun400.held_cycles(held_run(np.zeros(CYCLES), **{f"{which}_cycle": 3}), T_ENABLE,
                              CYCLES, VDD, "run")
    expected = np.zeros(CYCLES, dtype=int)
    expected[3] = 1
    assert (r["levels"][which] == expected).all()
    other = "lead" if which == "lag" else "lag"
    assert not r["levels"][other].any()


def test_held_cycles_too_short():
    with pytest.raises(MeasureError, match="ext_clk edges"):
        tworun400.held_cycles(held_run(np.zeros(CYCLES), end=T_ENABLE + 6 * T), T_ENABLE,
                              CYCLES, VDD, "run")


def test_held_cycles_no_int_clk():
    w = held_run(np.zeros(CYCLES))
    w["v(int_clk)"] = np.zeros_like(w.time)
    r = tworun400.held_cycles(w, T_ENABLE, CYCLES, VDD, "run")
    assert np.isnan(r["errors"]).all()


# ---------------------------------------------------------------------------------------------
# The settled pump and the start offsets

def pump_run(vd_early, vd_late, cm=0.78, cycles=100):
    t = np.linspace(0, cycles * T, 20 * cycles + 1)
    vd = np.where(t < t[-1] - 32 * T, vd_early, vd_late)
    return Waveforms({"time": t, "v(xcore.vcp_p)": cm + vd / 2, "v(xcore.vcp_n)": cm - vd / 2},
                     "synthetic")


@pytest.mark.parametrize("vd", [+0.042, -0.042])
def test_pump_at_end_reads_the_last_cycles_only(vd):
    got, cm = tworun400.pump_at_end(pump_run(0.2, vd))
    assert got == pytest.approx(vd, abs=1e-3) and cm == pytest.approx(0.78)


def test_pump_at_end_short_or_garbled():
    with pytest.raises(MeasureError, match="cycles"):
        tworun400.pump_at_end(pump_run(0, 0, cycles=20))
    w = pump_run(0, 0)
    w["v(xcore.vcp_p)"][5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tworun400.pump_at_end(w)


# ---------------------------------------------------------------------------------------------
# The transistor loop's lock point

VDS = np.array(tworun400.VD_POINTS)


def quadratic(vd, at0=2 * T + 20e-12, slope=-1.5e-9, curve=0.8e-9):
    return at0 + slope * vd + curve * vd ** 2


@pytest.mark.parametrize("target", [-14e-12, +14e-12])
def test_lock_point_known_quadratic(target):
    p = tworun400.lock_point(quadratic(VDS), quadratic(VDS), target, 0.05)
    assert quadratic(p.vd) - 2 * T == pytest.approx(target, abs=0.01e-12)
    assert p.gain == pytest.approx(-1.5e-9 + 1.6e-9 * p.vd, rel=1e-6)
    assert p.delay == pytest.approx(quadratic(p.vd), abs=0.01e-12)
    assert p.error == pytest.approx(quadratic(0.05) - 2 * T, abs=0.01e-12)


def test_lock_point_skew_moves_the_vd_the_right_way():
    early = tworun400.lock_point(quadratic(VDS), quadratic(VDS), -14e-12, 0.0)
    late = tworun400.lock_point(quadratic(VDS), quadratic(VDS), +14e-12, 0.0)
    # int_clk earlier needs a shorter path, so more vd
    assert early.vd > late.vd
    assert (early.vd - late.vd) * 1.5e-9 == pytest.approx(28e-12, rel=0.1)


def test_lock_point_inverted_takes_the_delay_apart_from_the_lead():
    delays = quadratic(VDS, at0=1.5 * T + 10e-12)
    halves = np.full(VDS.size, T / 2)
    p = tworun400.lock_point(delays + halves, delays, 0.0, 0.0)
    assert quadratic(p.vd, at0=1.5 * T + 10e-12) == pytest.approx(1.5 * T, abs=0.01e-12)
    assert p.delay == pytest.approx(1.5 * T, abs=0.01e-12)


def test_lock_point_rising_slope_is_no_lock():
    # the path has its least delay at vd = 0.1 V: the root above it is on the wrong slope,
    # even where the hybrid's vd lies nearer to it
    leads = 2 * T + 1e-9 * (VDS - 0.1) ** 2 - 5e-12
    p = tworun400.lock_point(leads, leads, 0.0, 0.2)
    assert p.vd == pytest.approx(0.1 - np.sqrt(5e-12 / 1e-9), abs=1e-6)


def test_lock_point_nearest_turn_of_the_period():
    # a path a whole period longer locks at the same vd
    one = tworun400.lock_point(quadratic(VDS), quadratic(VDS), 0.0, 0.0)
    two = tworun400.lock_point(quadratic(VDS) + T, quadratic(VDS) + T, 0.0, 0.0)
    assert two.vd == pytest.approx(one.vd, abs=1e-9)
    assert two.delay - one.delay == pytest.approx(T, abs=0.01e-12)


@pytest.mark.parametrize("moved", [+20e-12, -20e-12])
def test_read_point_moves_the_path_through_the_reading(moved):
    table = tworun400.lock_point(quadratic(VDS), quadratic(VDS), -14e-12, 0.05)
    p = tworun400.read_point(quadratic(VDS), quadratic(VDS), -14e-12, 0.05, table.error + moved)
    assert p.error == pytest.approx(table.error + moved, abs=0.01e-12)
    assert quadratic(p.vd) + moved - 2 * T == pytest.approx(-14e-12, abs=0.01e-12)
    # a path read longer than the table's needs more vd to lock
    assert (p.vd - table.vd) * moved > 0
    assert p.delay == pytest.approx(quadratic(p.vd) + moved, abs=0.01e-12)


def test_read_point_garbled_reading():
    with pytest.raises(MeasureError, match="finite"):
        tworun400.read_point(quadratic(VDS), quadratic(VDS), 0.0, 0.0, np.nan)


def test_loop_target_signs():
    # hybrid settled 4.6 ps late with its int_clk side 1.7 ps early; transistor skew 16.9 ps
    assert tworun400.loop_target(4.6e-12, -1.7e-12, 16.9e-12) == pytest.approx(-14.0e-12)
    assert tworun400.loop_target(0.0, 0.0, 16.9e-12) == pytest.approx(-16.9e-12)
    assert tworun400.loop_target(0.0, 5e-12, 0.0) == pytest.approx(5e-12)


def test_loop_target_garbled():
    with pytest.raises(MeasureError, match="settled error"):
        tworun400.loop_target(np.nan, 0.0, 0.0)


def test_lock_point_outside_the_span():
    with pytest.raises(MeasureError, match="nowhere inside the span"):
        tworun400.lock_point(quadratic(VDS, slope=-0.05e-9, curve=0), quadratic(VDS), -0.6 * T / 2, 0.0)


@pytest.mark.parametrize("leads, near", [(np.ones(4), 0.0), (np.array([1, 2, np.nan, 4, 5.0]), 0.0),
                                         (quadratic(VDS), np.nan)])
def test_lock_point_garbled(leads, near):
    with pytest.raises(MeasureError, match="finite"):
        tworun400.lock_point(leads, quadratic(VDS), 0.0, near)


def test_op_failed_only_when_source_stepping_gives_up():
    stepped = ("Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\n"
               "Note: Starting source stepping\n")
    assert tworun400.op_failed(stepped + "Warning: source stepping failed\n")
    assert not tworun400.op_failed(stepped + "Note: Source stepping completed\n")
    assert not tworun400.op_failed("Note: True gmin stepping completed\n")


# ---------------------------------------------------------------------------------------------
# Preset decks: from the centred core's voltages, else from zero

STAND_IN = """#!/bin/sh
echo "$2" >> calls
if grep -q "^.nodeset" "$2"; then echo "Warning: source stepping failed"; fi
if grep -q "^* zero fails" "$2" && ! grep -q "^.nodeset" "$2"; then echo "Warning: source stepping failed"; fi
echo bench_done
"""


def preset_deck(fails=False):
    def make(options, nodeset):
        return "preset deck\n" + ("* zero fails\n" if fails else "") + nodeset + options + ".end\n"
    return make


def test_preset_run_falls_back_once_then_starts_from_zero(tmp_path, monkeypatch):
    from conftest import stand_in_ngspice
    folder = stand_in_ngspice(tmp_path, monkeypatch, STAND_IN)
    monkeypatch.setattr(tworun400, "from_zero", False)
    monkeypatch.chdir(folder.dir)
    tworun400.preset_run(folder, "tune_0", preset_deck(), ".nodeset v(a)=1\n")
    assert tworun400.from_zero
    with open("tune_0.sp") as f:
        text = f.read()
    assert ".nodeset" not in text and tworun400.ZERO_OPTIONS[tworun400.NEWTON_OPTIONS] in text
    tworun400.preset_run(folder, "tune_1", preset_deck(), ".nodeset v(a)=1\n")
    with open("calls") as f:
        assert [line.rsplit("/", 1)[-1] for line in f.read().split()] == ["tune_0.sp", "tune_0.sp", "tune_1.sp"]


def test_preset_run_keeps_the_centred_start_where_it_works(tmp_path, monkeypatch):
    from conftest import stand_in_ngspice
    folder = stand_in_ngspice(tmp_path, monkeypatch, STAND_IN.replace("^.nodeset", "^never"))
    monkeypatch.setattr(tworun400, "from_zero", False)
    monkeypatch.chdir(folder.dir)
    tworun400.preset_run(folder, "tune_0", preset_deck(), ".nodeset v(a)=1\n")
    assert not tworun400.from_zero
    with open("tune_0.sp") as f:
        assert ".nodeset" in f.read()


def test_preset_run_stops_where_zero_fails_too(tmp_path, monkeypatch):
    from conftest import stand_in_ngspice
    folder = stand_in_ngspice(tmp_path, monkeypatch, STAND_IN)
    monkeypatch.setattr(tworun400, "from_zero", False)
    monkeypatch.chdir(folder.dir)
    with pytest.raises(SystemExit, match="operating point failed"):
        tworun400.preset_run(folder, "tune_0", preset_deck(fails=True), ".nodeset v(a)=1\n")


HYBRID_STAND_IN = """#!/bin/sh
echo "$2" >> calls
for f in $(sed -n 's/^\\.include //p' "$2"); do
  if [ -f "$f" ] && grep -q "^.nodeset" "$f"; then echo "Warning: source stepping failed"; fi
done
echo bench_done
"""
FIT = dict(tdc=225e-12, vt=0.3, ratio=1.2, a1=-1.0, a2=0.8, a3=-1.1, mux=160e-12, c2c=210e-12,
           div=466e-12)


class HybridFolder:
    """The part of deck.Corner that the hybrid decks use."""

    def __init__(self, folder):
        self.dir = str(folder)
        self.name = "tt"
        self.vdd = VDD
        self.header = str(folder / "header.spice")
        self.netlist = str(folder / "netlist.spice")
        with open(self.header, "w") as f:
            f.write("* stand-in\n")
        with open(self.netlist, "w") as f:
            f.write("".join(f".subckt {name} a b\n.ends\n" for name in tworun400.BEHAV))

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def test_hybrid_run_falls_back_once(tmp_path, monkeypatch):
    from conftest import stand_in_ngspice
    stand_in_ngspice(tmp_path, monkeypatch, HYBRID_STAND_IN)
    folder = HybridFolder(tmp_path / "run")
    monkeypatch.setattr(tworun400, "hybrid_from_zero", False)
    monkeypatch.chdir(folder.dir)
    tworun400.hybrid_run(folder, FIT, ".nodeset v(xcore.vcm)=0.76\n", "hybrid1")
    assert tworun400.hybrid_from_zero
    with open("hybrid_netlist.spice") as f:
        assert ".nodeset" not in f.read()
    with open("hybrid1.sp") as f:
        assert tworun400.ZERO_OPTIONS[tworun400.LOCK_OPTIONS] in f.read()
    tworun400.hybrid_run(folder, FIT, ".nodeset v(xcore.vcm)=0.76\n", "hybrid2")
    with open("calls") as f:
        assert [line.rsplit("/", 1)[-1] for line in f.read().split()] == ["hybrid1.sp", "hybrid1.sp", "hybrid2.sp"]
