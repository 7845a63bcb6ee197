"""Tests of the noise bench's readers on a small noise plot with known contributions."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import deck                                            # noqa: E402
import noise_line                                      # noqa: E402
from model.noise import NoiseError                     # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_spectra_small.txt"


def test_read_raw_gives_every_vector():
    vectors = noise_line.read_raw(CASE)
    assert vectors["frequency"] == pytest.approx([1e5, 1e6, 1e7, 1e8])
    assert len(vectors) == 9


def test_split_sources_refers_each_contribution_to_the_outputs():
    white, flicker, exponents = noise_line.split_sources(noise_line.read_raw(CASE))
    assert white["tails"] == pytest.approx([4e-24] * 4, rel=1e-6)
    assert flicker["tails"] == pytest.approx(4e-19 / np.array([1e5, 1e6, 1e7, 1e8]), rel=1e-6)
    assert exponents["tails"] == pytest.approx(1.0, rel=1e-6)
    # the replica's diode and a bias resistor, both shared
    assert white["bias and control"] == pytest.approx([1e-23] * 4, rel=1e-6)
    assert set(white) == {"tails", "bias and control"}


@pytest.mark.parametrize("path, group", [
    ("xcore.xline.xc3.xm1", "input pair"), ("xcore.xline.xc3.xm4", "cross-coupled pair"),
    ("xcore.xline.xc3.xm6", "tails"), ("xcore.xline.xc3.xm10", "loads"),
    ("xcore.xline.xc4.xm1", "next stage"), ("xcore.xline.xc13.xm1", "bias and control"),
    ("xcore.xline.xrep.xmb0", "bias and control"),
])
def test_group_of(path, group):
    assert noise_line.group_of(path) == group


def test_read_raw_refuses_a_cut_file(tmp_path):
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(CASE.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(NoiseError, match="values for"):
        noise_line.read_raw(cut)
    other = tmp_path / "other.txt"
    other.write_text("time v(a)\n0 1\n")
    with pytest.raises(NoiseError, match="not an ngspice"):
        noise_line.read_raw(other)


def test_kicks_fall_between_the_tap_edges_they_belong_to():
    T = 1 / noise_line.F_NOISE
    lag = 360e-12
    kicks, cycles = noise_line.kick_times(10e-9, lag, 1)
    assert kicks.size == noise_line.KICKS_NEAR + noise_line.KICKS_FAR
    offsets = (kicks - 10e-9) - np.round((kicks - 10e-9 - lag) / T + 0.5) * T
    assert np.all(offsets > lag - T) and np.all(offsets < lag)
    cycle = np.floor((kicks - 10e-9 - lag) / T) + 1
    assert np.unique(cycle).size == kicks.size
    assert cycles > cycle.max()


EXTRACTED = ROOT / "tests" / "cases" / "line_extracted_part.spice"


def test_line_parts_names_each_extracted_device_by_cell_and_part():
    parts = deck.line_parts(EXTRACTED)
    assert parts["xcore.xline.x1"] == (3, "xm1") and parts["xcore.xline.x2"] == (3, "xm1")
    assert parts["xcore.xline.x3"] == (3, "xm5") and parts["xcore.xline.x6"] == (3, "xm6")
    assert parts["xcore.xline.x4"] == (3, "xm3") and parts["xcore.xline.x5"] == (3, "xm3")
    assert parts["xcore.xline.x7"] == (3, "xm7") and parts["xcore.xline.x10"] == (3, "xm8")
    # a diode drawn with its source first is still the cell's diode load
    assert parts["xcore.xline.x8"] == (3, "xm8")
    # replica, dummy and wiring belong to no cell
    assert not {"xcore.xline.x0", "xcore.xline.x13", "xcore.xline.x14"} & set(parts)
    assert noise_line.group_of("xcore.xline.x6", parts) == "tails"
    assert noise_line.group_of("xcore.xline.x12", parts) == "bias and control"
    assert noise_line.group_of("xcore.xline.x14", parts) == "bias and control"


def test_line_parts_of_the_schematic_is_empty():
    assert deck.line_parts(ROOT / "spice" / "dll_line.spice") == {}
