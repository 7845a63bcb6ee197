"""Tests of the model bench's deck pieces and readers on known inputs."""

import re

import numpy as np
import pytest

import deck
import model_bench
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


@pytest.mark.parametrize("m", [1, 2])
def test_compare_edges_step_only_the_ref_and_then_the_frequency(m):
    ext, ref, start, step, freq = model_bench.compare_edges(m)
    T, T2 = 1 / 400e6, 1 / 416e6
    assert start == m + 3
    assert step - start == model_bench.SETTLE_CYCLES
    assert freq - step == model_bench.RESPONSE_CYCLES
    assert ext.size == freq + model_bench.RESPONSE_CYCLES + 2
    assert ext[0] == pytest.approx(T / 2)
    assert np.diff(ext[:freq + 1]) == pytest.approx(np.full(freq, T))
    assert np.diff(ext[freq:]) == pytest.approx(np.full(ext.size - freq - 1, T2))
    assert ref[:step] == pytest.approx(ext[:step], abs=1e-18)
    assert ref[step:] - ext[step:] == pytest.approx(np.full(ext.size - step, 100 * PS))


def test_pwl_clock_is_high_half_of_each_cycle():
    rises = np.array([1, 3.5, 6, 8.4]) * NS
    text = model_bench.pwl_clock("pd_ref", Stub(), rises, 2.4 * NS)
    source, driver = text.splitlines()
    assert driver == "xdrv_pd_ref pd_ref_src pd_ref vdd 0 bench_driver"
    values = [float(x) for x in re.search(r"pwl\((.*)\)", source).group(1).split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(t) > 0)
    rise_at = t[1:][(v[1:] == 1.8) & (v[:-1] == 0)]
    fall_at = t[1:][(v[1:] == 0) & (v[:-1] == 1.8)]
    assert rise_at == pytest.approx(rises + 50 * PS)
    assert fall_at == pytest.approx(rises + np.array([1.25, 1.25, 1.2, 1.2]) * NS + 50 * PS)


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


def test_hold_ramps_to_half_of_vd():
    assert model_bench.hold(-0.3) == "0 -0.15000 0.2n 0.5n 0.5n 1 2"
    assert model_bench.hold(0.45).split()[1] == "0.22500"
