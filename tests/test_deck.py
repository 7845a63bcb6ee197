"""Tests of deck.run's treatment of ngspice's errors, with a stand-in ngspice."""

import os

import pytest

import deck
from conftest import stand_in_ngspice

STAND_IN = """#!/bin/sh
# stand-in for ngspice: an overflow in dynamic gmin stepping unless the deck asks for true gmin
# stepping; a deck that holds BROKEN fails whatever its options
if grep -q BROKEN "$2"; then echo "Error: no such vector x"; echo bench_done; exit 0; fi
if grep -q gminsteps "$2"; then echo "Note: Source stepping completed"; echo bench_done; exit 0; fi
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


def test_overflow_without_the_options_line_fails(stand_in):
    with pytest.raises(SystemExit, match="probe.sp"):
        deck.run(stand_in, "probe", "title\n.options method=trap\n.end\n")


def test_other_errors_fail(stand_in):
    with pytest.raises(SystemExit, match="probe.sp"):
        deck.run(stand_in, "probe", "title BROKEN\n" + deck.OPTIONS + ".end\n")
