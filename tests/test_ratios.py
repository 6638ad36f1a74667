# ---------------------------------------------------------------------------
# test_ratios.py  record of the restarts at 6.0 and 7.0 GHz
# ---------------------------------------------------------------------------
from lickstart import ratios

CODES = {"coarse": 40, "integral": 2000, "trim": 9, "start4": 3, "start678": 7}


def result(corner, ratio, error):
    return {"corner": corner, "ratio": ratio, "codes": CODES, "restart_error_ps": error, "restart_first_ps": -4.0,
            "locked_ps": 1.0, "model_units": 31.25, "curve_units": 31.0, "lock_integral": 1990.0,
            "count_error": 0, "minutes": 40.0, "minutes_fits": 9.0}


def test_every_restart_within_the_limit_is_met():
    lines, met = ratios.lines_of([result("ss", 28, 12.0), result("tt", 24, 29.9)], "abc1234", 61.0)
    assert met
    assert lines[-1].startswith("# every restart within 30 ps: yes")
    rows = [line for line in lines if not line.startswith("#")][1:]
    assert [row.split()[:2] for row in rows] == [["24", "tt"], ["28", "ss"]]


def test_a_restart_over_the_limit_misses():
    lines, met = ratios.lines_of([result("tt", 24, 31.0)], "abc1234", 61.0)
    assert not met
    assert " NO " in lines[-2]


def test_a_failed_run_is_listed_and_misses():
    failed = {"corner": "ff", "ratio": 24, "failed": "the logic never ended the transistor run"}
    lines, met = ratios.lines_of([result("tt", 24, 5.0), failed], "abc1234", 61.0)
    assert not met
    assert any("failed: the logic never ended" in line for line in lines)


def test_the_record_names_its_step():
    lines, _ = ratios.lines_of([result("ff", 28, 5.0)], "abc1234", 61.0, step=1e-12)
    assert "# largest step 1 ps under trap in the block fits' chain and the transistor run" in lines


def test_a_step_above_the_loop_benchs_is_refused(capsys):
    try:
        ratios.main(["--step", "3", "--record", "/dev/null"])
    except SystemExit as stop:
        assert stop.code == 2
    else:
        raise AssertionError("a step of 3 ps was taken")
    assert "--step must be" in capsys.readouterr().err
