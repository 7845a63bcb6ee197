"""Put benches/ on the import path, as the benches have it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))


class RunFolder:
    """The part of deck.Corner that the runners use: the run folder."""

    def __init__(self, folder):
        self.dir = str(folder)


def stand_in_ngspice(tmp_path, monkeypatch, script):
    """Put an executable `ngspice` holding `script` first on PATH; returns a RunFolder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "ngspice"
    tool.write_text(script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return RunFolder(run_dir)
