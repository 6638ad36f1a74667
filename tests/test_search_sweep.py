# ---------------------------------------------------------------------------
# test_search_sweep.py  cold-start sweep: grid, jobs, record and summary
# ---------------------------------------------------------------------------
import json

import pytest

from lickstart import search_sweep as sweep


def row(scale, outcome="locked", lock=700, narrow=650, moved=False, corner="tt", select=1):
    return dict(corner=corner, select=select, scale=scale, outcome=outcome, lock_cycles=lock,
                narrow_cycles=narrow, moved=moved)


def write(path, rows):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in rows))
    return path


# ---------------------------------------------------------------------------
# grid and jobs
# ---------------------------------------------------------------------------
def test_scales_run_from_end_to_end_in_whole_steps():
    scales = sweep.scales(0.001)
    assert len(scales) == 31
    assert scales[0] == 0.985 and scales[15] == 1.0 and scales[-1] == 1.015
    assert len(sweep.scales(0.0001)) == 301


@pytest.mark.parametrize("step", [0.0, -0.001, 0.0007])
def test_a_step_that_does_not_divide_the_span_fails(step):
    with pytest.raises(sweep.SweepError):
        sweep.scales(step)


def test_jobs_hold_every_scale_of_every_corner_and_ratio_once():
    planned = sweep.jobs(["tt", "ss"], [24, 32])
    for corner, ratio in (("tt", 24), ("tt", 32), ("ss", 24), ("ss", 32)):
        held = [scale for job in planned if job[:2] == (corner, ratio) for scale in job[2]]
        assert sorted(held) == sweep.scales(sweep.STEPS[corner])
    assert all(len(job[2]) <= sweep.CHUNK for job in planned)


@pytest.mark.parametrize("corners, ratios", [(["xx"], [32]), (["tt"], [30])])
def test_an_unknown_corner_or_ratio_fails(corners, ratios):
    with pytest.raises(sweep.SweepError):
        sweep.jobs(corners, ratios)


# ---------------------------------------------------------------------------
# record of a job
# ---------------------------------------------------------------------------
def test_a_whole_record_is_read_in_order(tmp_path):
    path = write(tmp_path / "sweep.jsonl", [row(0.99), row(1.0, "alarm", None, None)])
    rows = sweep.read_rows(path, "tt", 28, [0.99, 1.0])
    assert [entry["outcome"] for entry in rows] == ["locked", "alarm"]
    assert all(entry["ratio"] == 28 for entry in rows)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no record"):
        sweep.read_rows(tmp_path / "sweep.jsonl", "tt", 28, [1.0])


@pytest.mark.parametrize("text", ["{not json\n", json.dumps({"corner": "tt"}) + "\n",
                                  json.dumps(row(1.0, outcome="maybe")) + "\n",
                                  json.dumps(row(1.0, corner="ss")) + "\n", json.dumps(row(1.0, select=2)) + "\n"])
def test_a_garbled_or_foreign_line_fails(tmp_path, text):
    path = tmp_path / "sweep.jsonl"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match="line 1"):
        sweep.read_rows(path, "tt", 28, [1.0])


def test_a_record_short_of_its_scales_fails(tmp_path):
    path = write(tmp_path / "sweep.jsonl", [row(0.99)])
    with pytest.raises(sweep.SweepError, match="1 cold starts, not the 2"):
        sweep.read_rows(path, "tt", 28, [0.99, 1.0])


# ---------------------------------------------------------------------------
# judgement and summary
# ---------------------------------------------------------------------------
def test_alarm_no_lock_and_a_late_narrow_gear_fail():
    assert not sweep.failed(row(1.0))
    assert sweep.failed(row(1.0, "alarm", None, None))
    assert sweep.failed(row(1.0, "open", None, 900))
    assert sweep.failed(row(1.0, narrow=sweep.COLD_LIMIT + 1, lock=sweep.COLD_LIMIT + 40))
    assert not sweep.failed(row(1.0, narrow=sweep.COLD_LIMIT, lock=sweep.COLD_LIMIT + 40))
    assert sweep.late(row(1.0, narrow=sweep.COLD_LIMIT, lock=sweep.COLD_LIMIT + 40))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_gives_the_longest_times_and_names_the_misses(order):
    rows = [row(0.99, lock=700, narrow=650, moved=True), row(1.0, lock=1019, narrow=806),
            row(1.01, "alarm", None, None)][::order]
    for entry in rows:
        entry["ratio"] = 28
    head, line = sweep.summary(rows, ["tt"], [28])
    assert line.split()[:10] == ["tt", "28", "0.0001", "3", "2", "1", "0", "1", "3.224", "4.076"]
    assert "1.0100 alarm" in line and "1.0000 locked after 1019 cycles" in line and "0.9900" not in line


def test_summary_of_a_corner_with_no_cold_start_fails():
    with pytest.raises(sweep.SweepError, match="no cold start at ss"):
        sweep.summary([dict(row(1.0), ratio=28)], ["ss"], [28])
