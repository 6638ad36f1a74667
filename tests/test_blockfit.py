# ---------------------------------------------------------------------------
# test_blockfit.py  block fit records: writing, reading and their checks
# ---------------------------------------------------------------------------
import json
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import pytest

from lickstart import blockfit, fits, spice
from lickstart.benches import ring
from lickstart.blockfit import BlockfitError


def record():
    return {
        "corner": "tt",
        "source": "written by python3 -m lickstart.blockfit from transistor block runs (schematic) at tt on 2026-12-21",
        "vdd_v": 0.7, "temp_c": 25.0,
        "ring": {"period_s": 84e-12, "coarse_s": [0.4e-12 * 2 ** bit for bit in range(7)],
                 "coarse_exponent": 0.1, "carry_s": [90e-12 + 1e-12 * index for index in range(8)], "fine_coarse": 33,
                 "fine_s": 0.13e-12, "prop_s": [0.03e-12, 0.12e-12], "supply_per_v": -1.6,
                 "temperature_per_k": 4e-4, "start_s": 49e-12, "first_extra_s": 1.5e-12},
        "retimer": {"ring_s": [140e-12 + 2e-12 * code for code in range(32)], "div_s": 120e-12},
        "dividers": {"div4_s": 30e-12, "div678_s": 35e-12},
        "detector": {"offset_s": -1e-12},
    }


def test_round_trip(tmp_path):
    path = tmp_path / "model_tt.json"
    blockfit.write(path, record())
    assert blockfit.read(path) == record()


@pytest.mark.parametrize("table, key", [(None, "vdd_v"), ("ring", "fine_s"), ("retimer", "div_s"),
                                        ("detector", "offset_s")])
def test_missing_key_raises(tmp_path, table, key):
    broken = record()
    del (broken[table] if table else broken)[key]
    with pytest.raises(BlockfitError, match=key):
        blockfit.write(tmp_path / "model.json", broken)
    assert not (tmp_path / "model.json").exists()


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1e-12", True])
def test_non_finite_value_raises(tmp_path, value):
    broken = record()
    broken["ring"]["period_s"] = value
    with pytest.raises(BlockfitError, match="period_s"):
        blockfit.write(tmp_path / "model.json", broken)


def test_non_finite_list_entry_raises(tmp_path):
    broken = record()
    broken["retimer"]["ring_s"][5] = float("nan")
    with pytest.raises(BlockfitError, match="ring_s"):
        blockfit.write(tmp_path / "model.json", broken)


@pytest.mark.parametrize("length", [6, 8])
def test_list_of_wrong_length_raises(tmp_path, length):
    broken = record()
    broken["ring"]["coarse_s"] = [1e-12] * length
    with pytest.raises(BlockfitError, match="coarse_s"):
        blockfit.write(tmp_path / "model.json", broken)


def test_unknown_key_raises(tmp_path):
    broken = record()
    broken["dividers"]["div8_s"] = 1e-12
    with pytest.raises(BlockfitError, match="div8_s"):
        blockfit.write(tmp_path / "model.json", broken)


def test_reading_checks_the_file(tmp_path):
    broken = record()
    broken["ring"]["fine_coarse"] = 33.0
    path = tmp_path / "model.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(BlockfitError, match="fine_coarse"):
        blockfit.read(path)
    with pytest.raises(BlockfitError, match="no block fit file"):
        blockfit.read(tmp_path / "absent.json")



def test_exponent_from_known_carries():
    """Carries made with exponent 0.12 give it back, and exponent 0 makes the bits add."""
    base, bits = 84e-12, [1.2e-12 * 2 ** bit for bit in range(7)]
    assert blockfit.carry_periods(base, bits, 0.0, (3, 127)) == pytest.approx([base + 3.6e-12, base + 152.4e-12])
    carries = blockfit.carry_periods(base, bits, 0.12)
    assert blockfit.fit_exponent(base, bits, carries) == pytest.approx(0.12, abs=1e-4)
    assert carries[6] > base + sum(bits[:6]) + 1e-12


# ---------------------------------------------------------------------------
# runs of the block fits
# ---------------------------------------------------------------------------
class Pool:
    """Runs every job as it is submitted."""

    def submit(self, function, *arguments, **options):
        job = Future()
        try:
            job.set_result(function(*arguments, **options))
        except Exception as error:
            job.set_exception(error)
        return job


def test_runs_take_the_loop_step_and_follow_the_search(monkeypatch, tmp_path):
    """Every run but the elements' releases takes the loop's step, and only the search runs before the code."""
    events = []

    def release(at, folder, coarse, fine, prop, period_s=ring.SLOWEST_PERIOD_S, window=ring.WINDOW_EDGES,
                step=ring.STEP):
        events.append(("release", Path(folder).name, coarse, fine, window, step))
        period = (100 + 0.4 * coarse + 0.04 * fine + 0.01 * prop) * 1e-12
        return {"freq_hz": 1 / period, "start_delay_s": 20e-12}

    def chain(at, folder, coarse, units, trim, start4, start678, ratio=None, step=None):
        events.append(("chain", step))
        return {}

    def retimer(at, folder):
        events.append(("retimer",))
        return 140e-12, 200e-12, 120e-12

    def detector(at, folder):
        events.append(("detector",))
        return SimpleNamespace(offset_s=-1e-12)

    timing = {"ring_start": 49e-12, "first_extra": 1.5e-12, "div4_tcq": 30e-12, "div678_tcq": 35e-12,
              "period": 125e-12}
    monkeypatch.setattr(ring, "measure", release)
    monkeypatch.setattr(blockfit, "chain_run", chain)
    monkeypatch.setattr(blockfit, "retimer_ends", retimer)
    monkeypatch.setattr(blockfit.bbpd, "threshold", detector)
    monkeypatch.setattr(blockfit, "fit_chain", lambda wave, at, start4, start678, ratio: timing)
    monkeypatch.setattr(blockfit, "anchored", lambda record, at, period: record)

    record, _ = blockfit.fits_and_chain(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, Pool(),
                                        on_coarse=lambda code, period: events.append(("coarse", code, period)))
    assert record["ring"]["fine_coarse"] == 59
    elements = [event for event in events if event[0] == "release" and event[4] == ring.PROP_WINDOW_EDGES]
    assert len(elements) == 3 and {event[-1] for event in elements} == {ring.STEP}
    assert {event[-1] for event in events if event[0] in ("release", "chain") and event not in elements} == {fits.STEP}
    found = next(index for index, event in enumerate(events) if event[:2] == ("coarse", 59))
    assert events[found][2] > 0
    assert found > 2 and all(event[:2] == ("release", "ring") and event[3] == 32 for event in events[:found])
    assert events[found + 1:found + 4] == [("retimer",), ("chain", fits.STEP), ("detector",)]
