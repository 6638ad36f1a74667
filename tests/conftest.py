# ---------------------------------------------------------------------------
# conftest.py  shared pytest fixtures
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from lickstart import spice


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """Stands in for the ngspice binary under the real runner.

    Call it with the log to print for every deck. It returns a namespace whose log may be changed and
    whose decks lists the text of every deck run.
    """
    def install(log):
        header = tmp_path / "header.sp"
        header.write_text(".param vdd=0.7\n")
        cells = tmp_path / "cells.sp"
        cells.write_text("")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
        fake = SimpleNamespace(log=log, decks=[])

        def run(command, cwd, **options):
            fake.decks.append(Path(cwd, command[-1]).read_text())
            return subprocess.CompletedProcess(command, 0, fake.log, "")

        monkeypatch.setattr(spice, "subprocess", SimpleNamespace(run=run))
        return fake

    return install
