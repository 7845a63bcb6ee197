"""Tests of the model bench's deck pieces and readers on known inputs."""

import re
import types

import numpy as np
import pytest

import deck
import inlock
import measure
import model_bench
from model import fit, loop
from model.path import FitError

PS = 1e-12
NS = 1e-9

CORE = """* dll_core: the analog blocks wired together
.subckt dll_core ext_clk int_clk inv vdd vss
xrx ext_clk inv ib_rx rx_p rx_n vdd vss dll_rx
xpd ext_clk int_clk pd_en up upb dn dnb vdd vss dll_pd
xwin ext_clk int_clk vctrl vctrlb ib_win clr early late lag lead alive vdd vss dll_window
.ends dll_core
"""


class Stub:
    vdd = 1.8


def write_core(tmp_path, text):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "dll_core.spice").write_text(text)


# compare: the PD's ref on a port of its own

def test_split_core_renames_only_the_pd_ref(tmp_path, monkeypatch):
    write_core(tmp_path, CORE)
    monkeypatch.setattr(deck, "ROOT", str(tmp_path))
    text = model_bench.split_core()
    assert ".subckt dll_core_pd_ref pd_ref ext_clk int_clk inv vdd vss" in text
    assert "\nxpd pd_ref int_clk pd_en" in text
    assert "\nxrx ext_clk inv" in text
    assert "\nxwin ext_clk int_clk" in text
    assert text.rstrip().endswith(".ends dll_core_pd_ref")
    assert len(text.splitlines()) == len(CORE.splitlines())


def test_split_core_on_the_project_core():
    text = model_bench.split_core()
    pd = [line for line in text.splitlines() if line.startswith("xpd ")]
    assert pd and pd[0].split()[1:3] == ["pd_ref", "int_clk"]
    assert len(re.findall(r"\bpd_ref\b", text)) == 2


@pytest.mark.parametrize("garbled", [
    CORE.replace("xpd ext_clk", "xpd refclk"),
    CORE + CORE,
    CORE.replace(".subckt dll_core ext_clk", ".subckt dll_core int_clk ext_clk"),
])
def test_split_core_refuses_a_changed_core(tmp_path, monkeypatch, garbled):
    write_core(tmp_path, garbled)
    monkeypatch.setattr(deck, "ROOT", str(tmp_path))
    with pytest.raises(FitError, match="PD's instance"):
        model_bench.split_core()


@pytest.mark.parametrize("m, settle", [(1, 96), (2, 104)])
def test_compare_edges_step_only_the_ref_and_then_the_frequency(m, settle):
    ext, ref, start, step, freq = model_bench.compare_edges(m, settle)
    T, T2 = 1 / 400e6, 1 / 416e6
    assert start == m + 3
    assert step - start == settle
    assert freq - step == model_bench.PHASE_CYCLES == 50
    assert ext.size == freq + model_bench.FREQUENCY_CYCLES + 2
    assert ext[0] == pytest.approx(T / 2)
    assert np.diff(ext[:freq + 1]) == pytest.approx(np.full(freq, T))
    assert np.diff(ext[freq:]) == pytest.approx(np.full(ext.size - freq - 1, T2))
    assert ref[:step] == pytest.approx(ext[:step], abs=1e-18)
    assert ref[step:] - ext[step:] == pytest.approx(np.full(ext.size - step, 100 * PS))


def pulse_of(text):
    return [float(x) for x in re.search(r"pulse\(([^)]*)\)", text).group(1).split()]


def test_clock_is_high_half_of_each_cycle_through_the_driver():
    source, driver = model_bench.clock("pd_ref", 1.8, 1.25 * NS, 2.5 * NS).splitlines()
    assert source.startswith("vpd_ref pd_ref_src 0 pulse(")
    assert driver == "xdrv_pd_ref pd_ref_src pd_ref vdd 0 bench_driver"
    low, high, delay, rise, fall, width, period = pulse_of(source)
    assert (low, high) == (0, 1.8)
    assert delay == pytest.approx(1.25 * NS)
    assert period == pytest.approx(2.5 * NS)
    assert rise + width == pytest.approx(period / 2)
    assert rise == fall == pytest.approx(50 * PS)


def test_retime_gives_the_source_new_edges_of_the_same_shape():
    command = model_bench.retime("ext_clk", 1.8, 101.25 * NS, 1 / 416e6)
    assert command.startswith("alter @vext_clk[pulse] = [ ")
    values = [float(x) for x in command.split("[ ")[1].rstrip(" ]").split()]
    first = pulse_of(model_bench.clock("ext_clk", 1.8, 101.25 * NS, 1 / 416e6))
    assert values == pytest.approx(first)
    assert values[2] == pytest.approx(101.25 * NS)
    assert values[6] == pytest.approx(1 / 416e6)


@pytest.mark.parametrize("n", [4, 57, 200])
def test_quiet_lies_where_both_clocks_are_low_with_or_without_the_step(n):
    T = 1 / 400e6
    t = model_bench.quiet(n)
    rise = T / 2 + n * T
    previous_fall_ends = rise - T / 2 + 50 * PS + 100 * PS
    assert previous_fall_ends < t < rise
    assert rise - t == pytest.approx(T / 4)


# the taps deck's start

PRINTED = """Node                                   Voltage
xcore.vcm = 8.4023022357e-01
xcore.vcp_p = 8.40e-01
xcore.vcp_n = 8.41e-01
xcore.xbias.xrb3.t2 = 1.2e+00
xcore.xline.x1#dbody = 0.5
ext_clk = 0.000000e+00
"""


def test_nodeset_keeps_the_core_less_the_pump_outputs():
    text = model_bench.nodeset(PRINTED)
    assert text.splitlines() == [".nodeset", "+ v(xcore.vcm)=0.84023", "+ v(xcore.xbias.xrb3.t2)=1.2"]


def test_nodeset_without_vcm_is_an_error():
    with pytest.raises(FitError, match="no vcm"):
        model_bench.nodeset(PRINTED.replace("xcore.vcm", "xcore.vcmx"))


class Wave:
    """A wrdata result held in memory: `time` and the vectors by name."""

    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


def pulses(t, rises, width=0.3 * NS, low=0.0, high=1.8):
    """A signal high for `width` after each of `rises`, with 10 ps edges."""
    v = np.full(t.size, low)
    for r in rises:
        v = np.maximum(v, low + (high - low) * np.clip(np.minimum(t - r, r + width - t) / (10 * PS) + 0.5, 0, 1))
    return v


def taps_wave(delay, vd_of):
    """The taps deck's waveform for a path whose delay to tap k is delay(k, vd) at the vd of
    the ext_clk edge entering it; int_clk 100 ps after tap 16."""
    t = np.arange(0, model_bench.segments()[-1][2], 5 * PS)
    ext = 1 * NS + 2 * NS * np.arange(90)
    ext = ext[ext < model_bench.segments()[-1][2] - 4 * NS]
    vectors = {"ext_clk": pulses(t, ext)}
    vds = np.array([vd_of(e) for e in ext])
    for k in range(1, 17):
        rises = ext + np.array([delay(k, v) for v in vds])
        vectors[f"xcore.t{k}_p"] = pulses(t, rises, low=-0.2, high=0.2)
        vectors[f"xcore.t{k}_n"] = np.zeros(t.size)
    vectors["int_clk"] = pulses(t, ext + np.array([delay(16, v) for v in vds]) + 100 * PS)
    level = np.array([vd_of(x) for x in t])
    vectors["xcore.vcp_p"] = 0.8 + level / 2
    vectors["xcore.vcp_n"] = 0.8 - level / 2
    return Wave(t, vectors)


def held_vd(time):
    """vd as the taps deck holds it, ramps taken at their ends."""
    vd = 0.0
    for (start, _, _), point in zip(model_bench.segments(), model_bench.VD_POINTS):
        if time >= start + model_bench.RAMP:
            vd = point
    return vd


class Corner:
    vdd = 1.8
    dir = "/nonexistent"
    name = "test"

    def includes(self):
        return ""


def test_read_taps_takes_each_point_after_its_settling(monkeypatch):
    delay = lambda k, vd: 450 * PS + k * (200 * PS - 150 * PS * vd)
    monkeypatch.setattr(model_bench.measure, "read_wrdata", lambda path: taps_wave(delay, held_vd))
    rows = model_bench.read_taps(Corner())
    assert [r[1] for r in rows] == pytest.approx(model_bench.VD_POINTS)
    for (delays, start, end), vd in zip(rows, model_bench.VD_POINTS):
        assert start == end
        for k in (1, 8, 16):
            assert delays[k] == pytest.approx(delay(k, vd) + 100 * PS, abs=3 * PS)


def test_read_taps_refuses_an_edge_that_outlives_its_point(monkeypatch):
    slow = lambda k, vd: 450 * PS + k * 600 * PS
    monkeypatch.setattr(model_bench.measure, "read_wrdata", lambda path: taps_wave(slow, held_vd))
    with pytest.raises(FitError, match="after vd moves on"):
        model_bench.read_taps(Corner())


def test_taps_deck_holds_each_point_for_a_segment():
    text = model_bench.taps_deck(Corner(), ".nodeset\n+ v(xcore.vcm)=0.8\n")
    source = [line for line in text.splitlines() if line.startswith("vhold_p ")][0]
    values = [float(x) for x in re.search(r"pwl\((.*)\)", source).group(1).split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) > 0)
    parts = model_bench.segments()
    assert parts[1][1] - parts[1][0] == pytest.approx(model_bench.RAMP + model_bench.SETTLE)
    assert parts[0][1] - parts[0][0] > parts[1][1] - parts[1][0]
    for (start, read, moves), vd in zip(parts, model_bench.VD_POINTS):
        assert np.interp(read, t, v) == pytest.approx(vd / 2)
        assert np.interp(moves - 1 * PS, t, v) == pytest.approx(vd / 2)
    assert "\n.nodeset\n" in text and ".options method=trap\n" in text



@pytest.mark.parametrize("steps, longest", [(model_bench.STEPS, 20 * PS), (model_bench.COMPARE_TAPS_STEPS, 40 * PS)])
def test_taps_deck_longest_step(steps, longest):
    text = model_bench.taps_deck(Corner(), "", steps)
    words = [line for line in text.splitlines() if line.startswith("tran ")][0].split()
    assert float(words[4]) == pytest.approx(longest)

def table(points, rise_at=None, by=3 * PS):
    """Rows as read_taps gives them for a line falling with vd, tap k's delay raised by `by`
    at the point `rise_at`."""
    rows = []
    for i, vd in enumerate(points):
        delays = {k: 450 * PS + k * (200 * PS - 150 * PS * vd) for k in range(1, 17)}
        if i == rise_at:
            delays = {k: d + k * 150 * PS * 0.15 + by for k, d in delays.items()}
        rows.append((delays, vd, vd))
    return rows


def test_falling_keeps_a_monotone_table():
    assert model_bench.falling(table(model_bench.VD_POINTS)) == list(range(7))


@pytest.mark.parametrize("end, kept", [(0, [1, 2, 3, 4, 5, 6]), (6, [0, 1, 2, 3, 4, 5])])
def test_falling_leaves_out_an_end_where_the_delay_turns(end, kept):
    # the end point's delay a few ps above its neighbour's, the fast end (+0.45 V) or the slow
    rows = table(model_bench.VD_POINTS, rise_at=end, by=3 * PS if end == 0 else -80 * PS)
    assert model_bench.falling(rows) == kept


def test_falling_leaves_a_break_inside_the_span_to_the_line():
    rows = table(model_bench.VD_POINTS, rise_at=3, by=40 * PS)
    assert model_bench.falling(rows) == list(range(7))


# compare: the reader on synthetic clocks

class Run:
    vdd = 1.8
    name = "tt"

    def __init__(self, folder):
        self.dir = str(folder)


SETTLE = 96
GAIN = 1.5e-9           # s/V
KCP = 4e7               # V/s
PRESET = inlock.Preset(1, 5, 0.1, 0.8, 2.2e-9, -GAIN, 1, 0.12, 0.0)


def stub_dll():
    line = types.SimpleNamespace(gain=lambda k, vd: GAIN, delay=lambda k, vd: 2.2e-9)
    return types.SimpleNamespace(line=line, pump=types.SimpleNamespace(dn=KCP, up=KCP))


def square(rises, high=1.2 * NS, vdd=1.8):
    points = []
    for r in rises:
        points += [(r - 10 * PS, 0.0), (r + 10 * PS, vdd), (r + high - 10 * PS, vdd), (r + high + 10 * PS, 0.0)]
    return np.array(points)


def waveforms(ref_delay=30 * PS, bumps=(), moved=None, drop_ext=None):
    """Clocks as the compare run would give them: pd_ref and ext_clk behind their sources,
    int_clk settled 20 ps early, then following the model's phase response plus `bumps`
    ({cycle after the step: ps}) and, after the frequency step, the model's response."""
    ext, ref, start, step, freq = model_bench.compare_edges(PRESET.latency, SETTLE)
    ref_at = ref + ref_delay
    if moved is not None:
        ref_at[moved] += 8 * PS
    ext_at = ext + 50 * PS
    if drop_ext is not None:
        ext_at = np.delete(ext_at, drop_ext)
    b = KCP * GAIN
    error = np.full(ref.size, -20 * PS)
    phase = loop.first_order(0.0, b, 1, model_bench.PHASE_CYCLES, step=-100 * PS)
    for cycle, size in dict(bumps).items():
        phase[cycle] += size * PS
    error[step:freq] += phase
    base = error[freq - model_bench.FREQUENCY_BASE:freq].mean()
    j = round(2.2e-9 / (1 / 400e6) + 0.5)
    falls = ext[:-1] + np.diff(ext) / 2
    needed = fit.needed_delays(ref, falls, j, freq, model_bench.FREQUENCY_CYCLES)
    error[freq:freq + model_bench.FREQUENCY_CYCLES] = base + loop.track(needed, b, 1, needed[0])
    signals = {"v(pd_ref)": square(ref_at), "v(ext_clk)": square(ext_at),
               "v(int_clk)": square(ref_at[start:freq + model_bench.FREQUENCY_CYCLES]
                                    + error[start:freq + model_bench.FREQUENCY_CYCLES])}
    t = np.unique(np.concatenate([0.0, ext[-1] + 2 * NS], axis=None).tolist()
                  + [p[0] for s in signals.values() for p in s])
    columns = {"time": t}
    for name, points in signals.items():
        columns[name] = np.interp(t, points[:, 0], points[:, 1], left=0.0, right=0.0)
    columns["v(xcore.vcp_p)"] = np.full(t.size, 0.85)
    columns["v(xcore.vcp_n)"] = np.full(t.size, 0.75)
    return measure.Waveforms(columns, "synthetic")


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def test_read_compare_matches_the_model_exactly(tmp_path, capsys):
    model_bench.read_compare(Run(tmp_path), stub_dll(), PRESET, SETTLE, waveforms())
    got = figures(capsys.readouterr().out)
    assert got["m"] == 1
    assert got["beta"] == pytest.approx(0.06)
    assert got["step_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert got["freq_step_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert got["ref_skew_ps"] == pytest.approx(-20.0, abs=0.05)
    assert (tmp_path / "compare_response.json").exists()


@pytest.mark.parametrize("bumps", [{10: 15, 30: -8}, {10: 8, 30: -15}])
def test_read_compare_takes_the_largest_difference_in_percent_of_the_step(tmp_path, capsys, bumps):
    model_bench.read_compare(Run(tmp_path), stub_dll(), PRESET, SETTLE, waveforms(bumps=bumps))
    assert figures(capsys.readouterr().out)["step_error_pct"] == pytest.approx(15.0, abs=0.05)


def test_read_compare_refuses_a_ref_that_moves_besides_the_step(tmp_path):
    with pytest.raises(measure.MeasureError, match="move up to 7.9 ps"):
        model_bench.read_compare(Run(tmp_path), stub_dll(), PRESET, SETTLE, waveforms(moved=60))


def test_read_compare_refuses_a_missing_clock_edge(tmp_path):
    with pytest.raises(measure.MeasureError, match="rising edges, the sources drew"):
        model_bench.read_compare(Run(tmp_path), stub_dll(), PRESET, SETTLE, waveforms(drop_ext=40))


class Settling(model_bench.CompareRun):
    """The compare run's settling checks on the synthetic clocks: edges settled 20 ps early
    from the loop's closing, the pump's common mode falling 30 mV with a time constant of
    `tau` cycles."""

    def __init__(self, folder, tau):
        self.c, self.preset, self.period = Run(folder), PRESET, 1 / model_bench.F_COMPARE
        self.start = PRESET.latency + 3
        self.tau, self.stops = tau, []

    def run_to(self, t_stop):
        self.stops.append(t_stop)

    def waveforms(self):
        w = waveforms()
        cycles = (w.time - self.start / model_bench.F_COMPARE) * model_bench.F_COMPARE
        cm = 0.77 + 0.03 * np.exp(-np.clip(cycles, 0, None) / self.tau)
        w["v(xcore.vcp_p)"], w["v(xcore.vcp_n)"] = cm + 0.05, cm - 0.05
        return w


@pytest.mark.parametrize("tau, cycles", [(2.0, 42), (20.0, 66)])
def test_compare_settles_once_the_common_mode_has(tmp_path, tau, cycles):
    # beta 0.12: windows of 14 cycles, the first check after 42, then every 8; with a time
    # constant of 20 cycles the common mode's travel to come is 30 mV e^(-(n - 14)/20) times
    # a window's mean of e^(-j/20): 5.5 mV after 42 cycles, 3.7 after 50, 2.5 after 58 and
    # 1.6 after 66 (the edges lie a little after whole cycles)
    run = Settling(tmp_path, tau)
    ok, settled_at, diff, travel = run.settle()
    assert ok and settled_at == cycles
    assert diff == pytest.approx(0.0, abs=0.05e-12)
    left = 30e-3 * np.exp(-(cycles - 14) / tau) * np.exp(-np.arange(14) / tau).mean()
    assert travel == pytest.approx(left, rel=0.05, abs=1e-6)
    assert run.stops[0] == pytest.approx(model_bench.quiet(run.start + 42))
    assert len(run.stops) == 1 + (cycles - 42) // model_bench.CHECK_CYCLES


# the loop gain over the lock points

def band_dll(d0=700 * PS, kcp=4e7):
    from model import sequence
    from model.dll import Dll
    from model.path import Line, Window
    vd = np.linspace(0.45, -0.45, 7)
    line = Line(vd, {k: [d0 + k * (229 * PS - 250 * PS * v) for v in vd] for k in range(1, 17)})
    pump = loop.Pump(kcp, kcp)
    cap = 2e-12
    return Dll(line, pump, Window(1.375 * 229 * PS), sequence.load_counts(),
               icp_by_taps={k: pump.kcp * cap / 2 for k in range(4, 17)}, cap=cap)


def test_report_band_prints_the_extremes(capsys):
    from model.dll import band_frequencies, beta_band
    dll = band_dll()
    model_bench.report_band(types.SimpleNamespace(name="synthetic"), dll)
    got = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}
    points, missing = beta_band(dll, band_frequencies())
    assert got["beta_points"] == len(points) == 2 * 26 + 1 and got["beta_missing"] == len(missing) == 0
    betas = [p[0] for p in points]
    assert got["beta_min"] == pytest.approx(min(betas), rel=1e-5)
    assert got["beta_max"] == pytest.approx(max(betas), rel=1e-5)
    # on the linear line beta = 2 Icp k 250 ps/V / C = 0.01 k: 16 taps in fallback is the largest
    assert got["beta_max"] == pytest.approx(0.16, rel=1e-5)
    assert got["lock_pos_min_pct"] == pytest.approx(min(p[1] for p in points), rel=1e-5)
    assert got["lock_pos_max_pct"] == pytest.approx(max(p[1] for p in points), rel=1e-5)
    assert 0 <= got["lock_pos_min_pct"] < got["lock_pos_max_pct"] <= 100


def test_report_band_with_no_lock_point_is_an_error(monkeypatch):
    dll = band_dll()
    monkeypatch.setattr(model_bench, "beta_band", lambda d, f: ([], [(250e6, "wide", "FAIL (range)")]))
    with pytest.raises(FitError, match="no lock point"):
        model_bench.report_band(types.SimpleNamespace(name="synthetic"), dll)


# codes deck: every code's pulses fall on the clock, and each code's enables and levels

def test_codes_deck_pulses_on_the_clock():
    c = types.SimpleNamespace(vdd=1.8, includes=lambda: ".include cells\n")
    text = model_bench.codes_deck(c)
    first = float(re.search(r"vclk clk 0 pulse\(0 1 (\S+) ", text).group(1))
    for code in (0, 7, 15):
        for n in range(2 * model_bench.CODE_PULSES):
            start = model_bench.code_cycle(code, n) + 0.5 * NS
            cycles = (start - first) / model_bench.CODE_PERIOD
            assert cycles == pytest.approx(round(cycles), abs=1e-6)
    sel3 = re.search(r"vsel3 sel3 0 pwl\((.*?)\)", text, re.S).group(1).replace("\n+", " ").split()
    levels = [float(v) for v in sel3[1::2]]
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(1.8)
    assert "xcp up upb dn dnb centre sel0 sel1 sel2 sel3 ib_cp vcm" in text
