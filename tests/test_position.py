# ---------------------------------------------------------------------------
# test_position.py  the locked gears over the lock code's place in its unit
# ---------------------------------------------------------------------------
import argparse
import json
from pathlib import Path

import pytest

from lickstart import phasenoise, position

CASES = Path(__file__).parent / "cases"

# Noise sources of the order the model bench measures at tt (schematic), written here as inputs.
SOURCES = {"f0_hz": 8.0e9, "white_hz": 1600.0, "flicker_hz2": 1.0e9, "refbuf_s": 80e-15, "detector_s": 110e-15}


@pytest.fixture
def run(tmp_path):
    (tmp_path / position.RECORD).write_text((CASES / "model_tt.json").read_text())
    (tmp_path / position.SPECTRA).write_text(json.dumps({"sources": SOURCES}))
    return tmp_path


def test_a_missing_run_says_what_is_missing(tmp_path):
    with pytest.raises(position.PositionError, match="model_record.json is missing"):
        position.read_run(tmp_path)


def test_a_run_without_sources_is_refused(run):
    (run / position.SPECTRA).write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(position.PositionError, match="cannot be read"):
        position.read_run(run)


def test_the_sweep_spans_one_unit_about_the_record_and_keeps_its_middle(run):
    parameters, noise = position.read_run(run)
    rows = position.sweep(parameters, noise, phasenoise.Registers(), places=3)
    model = phasenoise.Model(parameters, noise, position.RATIO, resolution=position.RESOLUTION)
    middle = model.gear("wide")
    assert rows[1][0] == pytest.approx(model.lock_units("wide"), abs=1e-6)
    assert rows[1][1] == pytest.approx(middle.bandwidth, rel=1e-9)
    assert rows[0][0] - rows[2][0] == pytest.approx(1.0, abs=0.05)


def test_registers_are_four_whole_numbers():
    assert position.registers_of("2,1,3,1") == phasenoise.Registers()
    for text in ("2,1,3", "2,1,x,1", "2,1,4,1"):
        with pytest.raises(argparse.ArgumentTypeError):
            position.registers_of(text)


def test_the_command_fails_on_a_folder_without_a_run(tmp_path, capsys):
    assert position.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err

