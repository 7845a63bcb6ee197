"""Tests of deck.run's treatment of ngspice's errors, with a stand-in ngspice."""

import os
import stat

import pytest

import deck

STAND_IN = """#!/bin/sh
# stand-in for ngspice: an overflow in dynamic gmin stepping unless the deck asks for true gmin
# stepping; a deck that holds BROKEN fails whatever its options
if grep -q BROKEN "$2"; then echo "Error: no such vector x"; echo bench_done; exit 0; fi
if grep -q gminsteps "$2"; then echo "Note: Source stepping completed"; echo bench_done; exit 0; fi
echo "Error: 4.5e+275, 2 out of range for ^"
echo bench_done
"""


class Corner:
    def __init__(self, folder):
        self.dir = str(folder)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "ngspice"
    tool.write_text(STAND_IN)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return Corner(run_dir)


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
