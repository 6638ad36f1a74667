# ---------------------------------------------------------------------------
# test_limits.py  operating limits: detector, disturbances, searches, record
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from icarus import compile_image

from lickstart import limits
from lickstart.model import T_REF

ROOT = Path(__file__).resolve().parents[1]
LOCK_SOURCES = [ROOT / "rtl" / "lickstart_lock.sv", ROOT / "tests" / "cases" / "lock_tb.sv"]


@pytest.fixture(scope="module")
def tt():
    return limits.loop_at(limits.read_fits(limits.MODELS, "tt"), 32)


# ---------------------------------------------------------------------------
# run detector against rtl/lickstart_lock.sv
# ---------------------------------------------------------------------------
def runs(*lengths, first=True):
    """Decisions in runs of the given lengths, alternating in sign."""
    decisions, sign = [], first
    for length in lengths:
        decisions += [sign] * length
        sign = not sign
    return decisions


def test_a_run_of_96_is_a_loss_and_95_is_not():
    assert limits.losses(runs(96, 1)) == [96]
    assert limits.losses(runs(95, 1)) == []
    assert limits.losses(runs(1, 96, 1)) == [97]


def test_four_runs_of_32_are_a_loss():
    assert limits.losses(runs(40, 40, 40, 32, 1)) == [152]
    assert limits.losses(runs(40, 40, 40, 31, 1)) == []
    assert limits.losses(runs(40, 40, 31, 40, 40, 40, 32, 1)) == [263]


STREAMS = {
    "single runs": runs(95, 96, 1, 200, 3),
    "slips": runs(33, 33, 33, 33, 33, 31, 32, 32, 32, 32, 5),
    "mixed": runs(10, 60, 2, 31, 32, 32, 32, 70, 96, 1, first=False),
}


@pytest.fixture(scope="module")
def lock_image(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("lock"), "lock_tb", LOCK_SOURCES)


def rtl_losses(image, folder, decisions, windows=False):
    path = folder / "stream.txt"
    path.write_text("".join("1" if decision else "0" for decision in decisions))
    done = subprocess.run(["vvp", "-n", str(image), f"+stream={path}"] + ["+windows"] * windows,
                          capture_output=True, text=True)
    assert f"DONE {len(decisions)}" in done.stdout and "ERROR" not in done.stdout, done.stdout + done.stderr
    return [int(index) for index in re.findall(r"^LOST (\d+)$", done.stdout, re.M)]


@pytest.mark.parametrize("name", sorted(STREAMS))
def test_the_detector_agrees_with_the_rtl(lock_image, tmp_path, name):
    found = rtl_losses(lock_image, tmp_path, STREAMS[name])
    assert found, "every stream holds a loss"
    assert limits.losses(STREAMS[name]) == found


@pytest.mark.parametrize("name", sorted(STREAMS))
def test_with_the_windows_running_the_detector_agrees_with_the_rtl(lock_image, tmp_path, name):
    assert limits.losses(STREAMS[name], windows=True) == rtl_losses(lock_image, tmp_path, STREAMS[name], windows=True)


def test_with_the_windows_running_four_runs_of_32_are_no_loss():
    assert limits.losses(runs(40, 40, 40, 32, 1), windows=True) == []
    assert limits.losses(STREAMS["slips"], windows=True) == []
    assert limits.losses(runs(40, 40, 40, 96, 1), windows=True) == [216]


def test_the_windows_count_a_slip_and_not_a_few_ps():
    ratio, delay = 32, 30e-12
    quarter = 4 * T_REF / ratio
    wander = 5e-12 * np.sin(np.arange(1024) / 9)
    assert limits.count_losses(wander, ratio, delay) == []
    # a ring 1 % slow: the divided edge 40 ps later every cycle, four edges (2 ns) in 50 cycles
    slipping = 40e-12 * np.arange(256)
    first = limits.count_losses(slipping, ratio, delay)[0]
    assert first == 64 and slipping[first] >= 3 * quarter
    # a window of 4 edges is 1/64 of the nominal 256 at ratio 32, 3 of 144 at 24
    step = np.zeros(128)
    step[40:] = -4 * quarter + 1e-12
    assert limits.count_losses(step, ratio, delay)[0] == 64
    assert limits.count_losses(-np.arange(128) * 3 * 4 * T_REF / 24 / 32, 24, delay)[0] == 32


def test_the_detector_agrees_with_the_rtl_on_a_loop_run(lock_image, tmp_path, tt):
    trace = limits.gear_run(tt, "narrow", limits.supply_step(tt.parameters, 0.3e-3, 1600, at=200))
    decisions = list(trace.error < 0)
    found = rtl_losses(lock_image, tmp_path, decisions)
    assert found and limits.losses(decisions) == found


# ---------------------------------------------------------------------------
# ring and disturbances
# ---------------------------------------------------------------------------
def test_pushing_from_the_fits(tt):
    push = limits.pushing(tt)
    assert push.supply_percent == pytest.approx(100e-3 * -tt.parameters.supply_per_v, rel=1e-12)
    assert push.supply_percent == pytest.approx(0.1309, abs=1e-4)
    assert push.temperature_percent == pytest.approx(-0.1029, abs=1e-4)
    # one fine unit is about fine_s over the 125 ps period
    assert push.unit_percent == pytest.approx(100 * tt.parameters.fine / 125e-12, rel=0.05)
    assert push.supply_units == pytest.approx(push.supply_percent / push.unit_percent, rel=1e-12)
    assert push.supply_units > 0 > push.temperature_units


def test_the_lock_lies_in_the_bank_at_every_ratio():
    fits = limits.read_fits(limits.MODELS, "ss")
    for ratio in (24, 28, 32):
        loop = limits.loop_at(fits, ratio)
        mean = (loop.ring.period(loop.lock, 0) + loop.ring.period(loop.lock, 1)) / 2
        assert mean == pytest.approx(T_REF / ratio, rel=1e-9, abs=0)
        assert 8 < loop.lock < 56


def test_a_supply_step_drifts_the_divided_edge(tt):
    drift = limits.supply_step(tt.parameters, 1e-3, 50, at=20)
    per_cycle = T_REF * math.expm1(tt.parameters.supply_per_v * 1e-3)
    assert per_cycle == pytest.approx(-5.23e-12, rel=0.01, abs=0)
    assert drift[20] == 0 and drift[19] == 0
    assert drift[30] == pytest.approx(10 * per_cycle, rel=1e-12, abs=0)


def test_a_temperature_ramp_grows_as_the_square_and_then_as_a_line(tt):
    rate = 1e6
    drift = limits.temperature_ramp(tt.parameters, rate, 100, 300, at=50)
    slope = tt.parameters.temperature_per_k * rate * T_REF * T_REF
    assert drift[51] == 0
    assert drift[71] == pytest.approx(slope * 20 * 21 / 2, rel=1e-3, abs=0)
    # after the ramp each cycle keeps the last cycle's lengthening
    assert drift[260] - drift[250] == pytest.approx(10 * slope * 100, rel=1e-3, abs=0)
    assert drift[71] > 0


# ---------------------------------------------------------------------------
# gears held alone
# ---------------------------------------------------------------------------
def test_the_narrow_gear_holds_a_tenth_of_a_millivolt_but_not_a_fifth(tt):
    for sign in (1, -1):
        assert limits.step_trial(tt, "narrow", sign * 0.1e-3).held
        failed = limits.step_trial(tt, "narrow", sign * 0.2e-3)
        assert not failed.held and failed.lost is not None and not failed.bank


def test_the_wide_gear_holds_more_than_the_narrow(tt):
    assert limits.step_trial(tt, "wide", 0.3e-3).held
    assert not limits.step_trial(tt, "wide", 0.5e-3).held


def test_the_held_acquisition_holds_a_millivolt_but_not_three(tt):
    assert limits.step_trial(tt, "acquisition", 1e-3).held
    assert not limits.step_trial(tt, "acquisition", 3e-3).held


def test_a_ramp_at_half_the_narrow_slew_holds_and_at_twice_it_fails(tt):
    slew = tt.unit / 64 / T_REF / tt.parameters.temperature_per_k
    for sign in (1, -1):
        assert limits.ramp_trial(tt, "narrow", sign * 0.5 * slew).held
        assert not limits.ramp_trial(tt, "narrow", sign * 2 * slew).held


def test_a_step_past_the_bank_is_not_held_and_says_so():
    loop = limits.loop_at(limits.read_fits(limits.MODELS, "tt"), 24)
    assert loop.lock > 50
    trial = limits.step_trial(loop, "acquisition", 1.2e-3)
    assert not trial.held and trial.bank
    assert not limits.step_trial(loop, "narrow", 1.2e-3).bank


def test_no_such_gear(tt):
    with pytest.raises(limits.LimitsError):
        limits.step_trial(tt, "medium", 0.1e-3)


# ---------------------------------------------------------------------------
# searches
# ---------------------------------------------------------------------------
def test_the_search_finds_a_threshold():
    tried = []

    def trial(value):
        tried.append(value)
        return value < 0.37

    limit = limits.drive(limits.limit_search(0.25, iterations=12), trial)
    assert tried[:3] == [0.0, 0.25, 0.5]
    assert limit.value < 0.37 <= limit.failing
    assert limit.failing - limit.value == pytest.approx(0.25 / 4096)
    assert limit.monotonic and not limit.capped


def test_the_search_marks_a_gap_below_the_limit():
    limit = limits.drive(limits.limit_search(0.5, iterations=8), lambda value: value < 3 and not 1.4 < value < 1.6)
    assert limit.value == pytest.approx(3, abs=2 / 256)
    assert not limit.monotonic and all(1.4 < gap < 1.6 for gap in limit.gaps)


def test_a_capped_search_that_holds_says_so():
    limit = limits.drive(limits.limit_search(5.0, cap=5.0), lambda value: True)
    assert limit.capped and limit.value == 5.0 and limit.failing is None
    assert limits.figure(limit, 1.0) == "> 5.00"


def test_a_search_that_never_fails_or_fails_at_zero_is_an_error():
    with pytest.raises(limits.LimitsError):
        limits.drive(limits.limit_search(1.0, doublings=4), lambda value: True)
    with pytest.raises(limits.LimitsError):
        limits.drive(limits.limit_search(1.0), lambda value: False)
    with pytest.raises(limits.LimitsError):
        limits.drive(limits.limit_search(0.0), lambda value: True)


def test_the_worse_limit_in_either_order():
    small, large = limits.Limit(0.2, 0.21, False), limits.Limit(0.3, 0.31, False)
    assert limits.worse(small, large) is small and limits.worse(large, small) is small
    capped = limits.Limit(0.2, None, True)
    assert limits.worse(capped, small) is small and limits.worse(small, capped) is small


# ---------------------------------------------------------------------------
# harness outcomes
# ---------------------------------------------------------------------------
def slot(state="LOCKED", locked=1, narrow=1, gate_en=1, alarm=0, error=0.0):
    return SimpleNamespace(state=state, locked=locked, narrow=narrow, gate_en=gate_en, alarm=alarm, error=error)


def test_recovery_outcomes():
    tracking = [slot()] * limits.QUIET
    fallback = [slot(state="ACQUIRE", locked=0, narrow=0)] * 50
    assert limits.recovery_outcome(tracking * 2) == "held"
    assert limits.recovery_outcome(tracking + fallback + tracking) == "recovered"
    assert limits.recovery_outcome(fallback + [slot(state="SEARCH", locked=0, gate_en=0)] + tracking) == "searched"
    assert limits.recovery_outcome(fallback + [slot(gate_en=0)] + tracking) == "not recovered"
    assert limits.recovery_outcome(tracking + fallback) == "not recovered"
    assert limits.recovery_outcome(fallback + [slot(state="ALARM", alarm=1)] * 5) == "alarm"
    with pytest.raises(limits.LimitsError):
        limits.recovery_outcome([])


def test_a_recovery_run_ends_on_a_search_or_when_settled():
    assert limits.recovery_done([slot(state="SEARCH", locked=0)])
    assert not limits.recovery_done([slot()] * (limits.RECOVER_MIN - 1))
    assert limits.recovery_done([slot()] * limits.RECOVER_MIN)
    assert not limits.recovery_done([slot()] * limits.RECOVER_MIN + [slot(state="ACQUIRE", locked=0)])


def test_the_restart_error_takes_compared_edges_8_to_16():
    errors = [None, 50e-12, *[1e-12] * 6, -3e-12, None, *[2e-12] * 8, 40e-12]
    assert limits.restart_error(errors) == pytest.approx(3e-12, abs=0)
    errors[17] = -31e-12
    assert limits.restart_error(errors) == pytest.approx(31e-12, abs=0)
    with pytest.raises(limits.LimitsError):
        limits.restart_error(errors[:10])


# ---------------------------------------------------------------------------
# record and document
# ---------------------------------------------------------------------------
MOVE = {"kind": "move", "corner": "tt", "ratio": 32, "direction": "up", "from": 33, "to": 34, "band_units": 40,
        "learned_units": 39.6, "before_ps": -0.7, "largest_ps": 37.4, "window_ps": 37.4, "relock": 100,
        "ramp_k_per_us": 0.23, "ramp_cycles": 3002}


def test_the_record_is_read_and_picked(tmp_path):
    path = tmp_path / "harness.jsonl"
    path.write_text(json.dumps(MOVE) + "\n" + json.dumps({**MOVE, "direction": "down", "to": 32}) + "\n")
    entries = limits.read_record(path)
    assert limits.pick(entries, "move", corner="tt", ratio=32, direction="down")["to"] == 32
    with pytest.raises(limits.LimitsError):
        limits.pick(entries, "move", corner="ss", ratio=32, direction="up")
    with pytest.raises(limits.LimitsError):
        limits.pick(entries + entries, "move", corner="tt", ratio=32, direction="up")


@pytest.mark.parametrize("text", ['{"kind": "move", "corner"\n', '{"kind": "other"}\n',
                                  json.dumps({k: v for k, v in MOVE.items() if k != "relock"}) + "\n"])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "harness.jsonl"
    path.write_text(text)
    with pytest.raises(limits.LimitsError):
        limits.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(limits.LimitsError):
        limits.read_record(tmp_path / "harness.jsonl")


def test_blocks_fill_their_places():
    text = "title\n\n.. generated: one\n\nold\n\n.. end\n\nmiddle\n.. generated: two\n.. end\ntail\n"
    filled = limits.fill(text, {"one": "first", "two": "second"})
    assert "old" not in filled and filled.index("first") < filled.index("middle") < filled.index("second")
    assert filled.endswith("tail\n") and limits.fill(filled, {"one": "first", "two": "second"}) == filled
    with pytest.raises(limits.LimitsError):
        limits.fill(text, {"one": "first"})
    with pytest.raises(limits.LimitsError):
        limits.fill(text, {"one": "first", "two": "second", "three": "third"})
    with pytest.raises(limits.LimitsError):
        limits.fill(".. generated: one\nno end\n", {"one": "first"})


def test_a_table_aligns_its_columns():
    lines = limits.table(["a", "long header"], [["12345", "x"]]).splitlines()
    assert lines[0] == "=====  ===========" == lines[2] == lines[-1]
    assert lines[3] == "12345  x"


# ---------------------------------------------------------------------------
# bad inputs
# ---------------------------------------------------------------------------
def test_missing_or_garbled_fits_fail(tmp_path):
    with pytest.raises(limits.LimitsError, match="no model parameters"):
        limits.read_fits(tmp_path, "tt")
    (tmp_path / "model_tt.json").write_text('{"corner": "tt", "ring": {')
    with pytest.raises(limits.LimitsError):
        limits.read_fits(tmp_path, "tt")
    record = json.loads((limits.MODELS / "model_ss.json").read_text())
    (tmp_path / "model_tt.json").write_text(json.dumps(record))
    with pytest.raises(limits.LimitsError, match="not of tt"):
        limits.read_fits(tmp_path, "tt")
    del record["ring"]["supply_per_v"]
    (tmp_path / "model_ss.json").write_text(json.dumps(record))
    with pytest.raises(limits.LimitsError):
        limits.read_fits(tmp_path, "ss")


def test_unknown_corner_or_ratio_fails():
    with pytest.raises(limits.LimitsError):
        limits.read_fits(limits.MODELS, "sf")
    with pytest.raises(limits.LimitsError):
        limits.select_of(30)


@pytest.mark.parametrize("argv", [["--corner", "sf"], ["--ratio", "30"], ["--models", "absent"]])
def test_the_script_fails_clearly(capsys, argv):
    assert limits.main([*argv, "--no-harness"]) == 1
    assert capsys.readouterr().err.startswith("limits: ")


def test_a_flat_ring_has_no_ramp(tt):
    flat = dataclasses.replace(tt, parameters=dataclasses.replace(tt.parameters, temperature_per_k=0.0))
    with pytest.raises(limits.LimitsError):
        limits.fastest_ramp(flat, 1)


def test_the_tables_carry_the_record_in_its_units(tt):
    limit = limits.Limit(0.155e-3, 0.156e-3, False)
    holds = {("tt", 32, gear): limits.Hold(gear, limit, limit, limits.Limit(8.4e5, 8.5e5, False),
                                           limits.Limit(3.26e6, None, True)) for gear in limits.GEARS}
    recovery = [{"kind": "recovery", "corner": "tt", "ratio": 32, "sign": sign, "limit_mv": 2.0, "failing_mv": 2.01,
                 "gaps_mv": [], "trials": [{"mv": 0.0, "outcome": "held", "largest_ps": 1.0, "relock": None},
                                           {"mv": sign * 2.0, "outcome": "recovered", "largest_ps": 150.0,
                                            "relock": 300}]} for sign in (1, -1)]
    standby = [{"kind": "standby", "corner": "tt", "ratio": 32, "quantity": quantity, "sign": sign,
                "limit": 0.38 if quantity == "supply" else 0.62, "failing": 0.39, "gaps": [], "baseline_ps": 4.8,
                "trials": []} for quantity in ("supply", "temperature") for sign in (1, -1)]
    moves = [MOVE, {**MOVE, "direction": "down", "to": 32}]
    run = dict(commit="0123abcd", date="2026-12-22", corners=["tt"], ratios=[32], wall=1.0, processor=1.0,
               harness_wall=0.5)
    blocks = limits.blocks_of(run, {("tt", 32): tt}, holds, recovery + standby + moves)
    assert "tt      narrow       0.155             0.155             0.84            > 3.26" in blocks["holds"]
    assert "32     tt      2.00       150.0       300" in blocks["recovery"]
    assert "32     tt      4.8             0.38              0.38              0.62         0.62" in blocks["standby"]
    assert "33 to 34  2" in blocks["moves"] and "33 to 32  1" in blocks["moves"]
    assert "0123abcd" in blocks["pushing"] and "Model figures" in blocks["moves"]
