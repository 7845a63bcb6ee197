"""Tests of deck.run's treatment of ngspice's errors, with a stand-in ngspice."""

import os
from pathlib import Path

import pytest

import deck
from conftest import stand_in_ngspice

ROOT = Path(__file__).resolve().parent.parent

STAND_IN = """#!/bin/sh
# stand-in for ngspice: an overflow in dynamic gmin stepping (a transient with no first step
# for FALSE) unless the deck asks for true gmin stepping; a deck that holds BROKEN fails
# whatever its options
if grep -q BROKEN "$2"; then echo "Error: no such vector x"; echo bench_done; exit 0; fi
if grep -q gminsteps "$2"; then echo "Note: Source stepping completed"; echo bench_done; exit 0; fi
if grep -q FALSE "$2"; then
  echo "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded."
  echo "Error: incomplete or empty netlist"; echo bench_done; exit 0
fi
echo "Error: 4.5e+275, 2 out of range for ^"
echo bench_done
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    return stand_in_ngspice(tmp_path, monkeypatch, STAND_IN)


def test_overflow_repeats_with_true_gmin_stepping(stand_in, capsys):
    out, _ = deck.run(stand_in, "probe", "title\n" + deck.OPTIONS + ".end\n")
    assert "Source stepping completed" in out
    assert os.path.exists(os.path.join(stand_in.dir, "probe_stepped.sp"))
    assert "true gmin stepping" in capsys.readouterr().out


def test_false_start_repeats_with_true_gmin_stepping(stand_in, capsys):
    out, _ = deck.run(stand_in, "probe", "title FALSE\n" + deck.OPTIONS + ".end\n")
    assert "Source stepping completed" in out
    assert "left the transient no first step" in capsys.readouterr().out


def test_false_start_without_the_options_line_fails(stand_in):
    with pytest.raises(SystemExit, match="probe.sp"):
        deck.run(stand_in, "probe", "title FALSE\n.options method=trap\n.end\n")


def test_overflow_without_the_options_line_fails(stand_in):
    with pytest.raises(SystemExit, match="probe.sp"):
        deck.run(stand_in, "probe", "title\n.options method=trap\n.end\n")


def test_other_errors_fail(stand_in):
    with pytest.raises(SystemExit, match="probe.sp"):
        deck.run(stand_in, "probe", "title BROKEN\n" + deck.OPTIONS + ".end\n")


EXTRACTED = ROOT / "tests" / "cases" / "line_extracted_part.spice"


def test_line_tail_in_the_schematic_names_the_cells_device():
    assert deck.line_tail(ROOT / "spice" / "dll_line.spice", "i1") == \
        "@m.xcore.xline.xc8.xm6.msky130_fd_pr__nfet_01v8[id]"


def test_line_tail_in_the_extracted_line_finds_the_device_by_its_nets():
    # drawn drain-first and source-first
    assert deck.line_tail(EXTRACTED, "i1") == "@m.xcore.xline.x11.msky130_fd_pr__nfet_01v8[id]"
    assert deck.line_tail(EXTRACTED, "i2") == "@m.xcore.xline.x12.msky130_fd_pr__nfet_01v8[id]"
    assert deck.line_tail(EXTRACTED, "i1", cell=3) == "@m.xcore.xline.x6.msky130_fd_pr__nfet_01v8[id]"


def test_line_tail_refuses_a_missing_device_or_subcircuit(tmp_path):
    with pytest.raises(ValueError, match="not one"):
        deck.line_tail(EXTRACTED, "i1", cell=5)
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt dll_line a b\nX1 a b vss vss sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(ValueError, match="no complete"):
        deck.line_tail(cut, "i1")
