# ---------------------------------------------------------------------------
# test_crossing_conditions.py  corners with conditions moved by --at
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from lickstart import spice
from lickstart.benches import bbpd, refbuf

SS = spice.Corner("ss", "ss", 0.665, 125.0, {"rscale": 1.2, "cscale": 1.2, "cwire": 0.15e-15, "ring_wire": 1})
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RSCALE",
           "SIGNOFF_CSCALE", "SIGNOFF_CWIRE", "SIGNOFF_RING_WIRE")


@pytest.fixture
def outside_signoff(monkeypatch, tmp_path):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    (tmp_path / "kit" / "asap7").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


# ---------------------------------------------------------------------------
# moved conditions
# ---------------------------------------------------------------------------
def test_slow_and_cold_keeps_the_rest_of_the_corner():
    at = spice.crossing(SS, ["temp=-40,vdd=0.665"])
    assert (at.name, at.process, at.temp, at.vdd) == ("ss", "ss", -40.0, 0.665)
    assert at.params == SS.params
    assert at.moved == ("temp", "vdd")
    assert at.label == "ss with temp=-40, vdd=0.665"


def test_passives_move_alone():
    at = spice.crossing(SS, ["cscale=0.8", "rscale=0.8"])
    assert at.params == {"rscale": 0.8, "cscale": 0.8, "cwire": 0.15e-15, "ring_wire": 1}
    assert (at.temp, at.vdd) == (125.0, 0.665)
    assert at.moved == ("rscale", "cscale")
    assert SS.params["rscale"] == 1.2


def test_header_carries_the_moved_conditions(outside_signoff):
    text = spice.header(spice.crossing(SS, ["temp=-40,rscale=0.8"]))
    assert ".temp -40.0" in text
    assert ".param vdd=0.665" in text
    assert ".param rscale=0.8" in text
    assert ".param cscale=1.2" in text
    assert "7nm_SS.pm" in text


def test_named_corner_takes_the_moves(outside_signoff):
    at = spice.corner("ff", ["temp=125,vdd=0.665"])
    assert (at.process, at.temp, at.vdd) == ("ff", 125.0, 0.665)
    assert at.params["rscale"] == 0.8


@pytest.mark.parametrize("items, words", [
    (["process=ss"], "cannot set 'process'"),
    (["tmep=-40"], "cannot set 'tmep'"),
    (["temp=cold"], "not a plain number"),
    (["temp="], "not a plain number"),
    (["temp=1_0"], "not a plain number"),
    (["temp=nan"], "not a plain number"),
    (["vdd=0.665V"], "not a plain number"),
    (["temp"], "NAME=VALUE"),
    (["=-40"], "NAME=VALUE"),
    (["temp=-40,"], "NAME=VALUE"),
    (["temp=-40;vdd=0.665"], "not a plain number"),
    (["temp=-40", "temp=125"], "twice"),
    ([], "sets nothing"),
])
def test_unknown_or_malformed_moves_fail(items, words):
    with pytest.raises(spice.SimulationError, match=words):
        spice.crossing(SS, items)


def test_moves_under_signoff_fail(outside_signoff, monkeypatch, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.665\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(spice.SimulationError, match="under signoff"):
        spice.corner("ss", ["temp=-40"])


def test_signoff_conditions_follow_its_environment(outside_signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "125.0")
    monkeypatch.setenv("SIGNOFF_RSCALE", "0.8")
    at = spice.corner()
    assert (at.vdd, at.temp, at.params["rscale"]) == (0.665, 125.0, 0.8)
    assert at.moved == ("temp", "vdd")


def test_signoff_at_its_own_corner_moves_nothing(outside_signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_CWIRE", "1.5e-16")
    assert spice.corner().moved == ()


def test_garbled_signoff_condition_fails(outside_signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_TEMP"):
        spice.corner()


# ---------------------------------------------------------------------------
# drivers
# ---------------------------------------------------------------------------
REFBUF_LOG = "rise_ps = 14.25\nfall_ps = 12.5\ndelay_ps = 21.75\npower_uw = 18.5\n"


@pytest.fixture
def simulator(outside_signoff, monkeypatch, tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    fake = SimpleNamespace(log=REFBUF_LOG, decks=[])

    def run(command, cwd, **options):
        fake.decks.append(Path(cwd, command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, fake.log, "")

    monkeypatch.setattr(spice, "subprocess", SimpleNamespace(run=run))
    return fake


def test_refbuf_prints_its_figures_at_a_crossing(simulator, capsys, tmp_path):
    code = refbuf.main(["--corner", "ff", "--at", "temp=125,vdd=0.665", "--out", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert spice.values(out) == {"rise_ps": 14.25, "fall_ps": 12.5, "delay_ps": 21.75, "power_uw": 18.5}
    deck = simulator.decks[0]
    assert deck.startswith("* refbuf testbench at ff with temp=125, vdd=0.665\n")
    assert ".temp 125.0" in deck and ".param vdd=0.665" in deck and "7nm_FF.pm" in deck


def test_refbuf_missing_figure_fails(simulator, capsys, tmp_path):
    simulator.log = REFBUF_LOG.replace("delay_ps = 21.75\n", "")
    assert refbuf.main(["--corner", "tt", "--out", str(tmp_path / "run")]) == 1
    assert "printed no delay_ps" in capsys.readouterr().err


def test_refbuf_failed_measure_fails(simulator, capsys, tmp_path):
    simulator.log = REFBUF_LOG + "Error: measure  delay_s  trig : out of interval\n"
    assert refbuf.main(["--corner", "tt", "--out", str(tmp_path / "run")]) == 1


@pytest.mark.parametrize("module", [refbuf, bbpd])
def test_driver_rejects_an_unknown_name(simulator, capsys, tmp_path, module):
    assert module.main(["--corner", "ss", "--at", "rwire=1", "--out", str(tmp_path / "run")]) == 1
    assert "cannot set 'rwire'" in capsys.readouterr().err
    assert simulator.decks == []


def test_driver_rejects_a_malformed_value(simulator, capsys, tmp_path):
    assert refbuf.main(["--corner", "ss", "--at", "temp=-40C", "--out", str(tmp_path / "run")]) == 1
    assert "'-40C' is not a plain number" in capsys.readouterr().err
