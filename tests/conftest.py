# ---------------------------------------------------------------------------
# conftest.py  shared pytest stand-ins
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path
from types import SimpleNamespace

from lickstart import spice


def fake_ngspice(monkeypatch, folder, log):
    """Stands in for the ngspice binary under the real runner, printing log for every deck.

    Returns a namespace whose log may be changed and whose decks lists the text of every deck run.
    """
    header = folder / "header.sp"
    header.write_text(".param vdd=0.7\n")
    cells = folder / "cells.sp"
    cells.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    fake = SimpleNamespace(log=log, decks=[])

    def run(command, cwd, **options):
        fake.decks.append(Path(cwd, command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, fake.log, "")

    monkeypatch.setattr(spice, "subprocess", SimpleNamespace(run=run))
    return fake
