# ---------------------------------------------------------------------------
# test_bench_monitor.py  frequency monitor driver, known answers
# ---------------------------------------------------------------------------
import os
import re

import pytest

from lickstart import spice
from lickstart.benches import monitor

TT = spice.Corner("tt", "tt", 0.7, 25.0)
SOURCES = {"nominal": 2.0e9, "up": 2.04e9, "down": 1.96e9}
TREAD = 150.5e-9


def samples(total, error, up=0, down=0, done=1, vdd=0.7):
    """The log figures of one run whose monitor shows these outputs at the read."""
    figures = {"vdd_v": vdd, "tread_s": TREAD, "t_done": TREAD - 2e-9}
    level = {0: vdd * 0.01, 1: vdd * 0.99}
    figures.update({f"total_v{bit}": level[total >> bit & 1] for bit in range(monitor.TOTAL_BITS)})
    figures.update({f"error_v{bit}": level[error % (1 << monitor.ERROR_BITS) >> bit & 1]
                    for bit in range(monitor.ERROR_BITS)})
    figures.update({"done_v": level[done], "up_v": level[up], "down_v": level[down]})
    return figures


def readings(nominal=(256, 0, 0), up=(261, 1, 0), down=(251, 0, 1)):
    """Readings of the three runs from (total, up, down)."""
    return {name: monitor.Reading(total, total - monitor.NOMINAL_EDGES, flag_up, flag_down)
            for name, (total, flag_up, flag_down) in (("nominal", nominal), ("up", up), ("down", down))}


# ---------------------------------------------------------------------------
# plan
# ---------------------------------------------------------------------------
def test_step_is_the_largest_for_a_hundred_steps_a_cycle_of_the_fastest_clock():
    fastest = monitor.F_NOMINAL * (1 + max(monitor.STEPS.values()))
    assert monitor.F_NOMINAL == pytest.approx(2.0e9)
    assert monitor.STEP_S == pytest.approx(4.9e-12)
    assert monitor.STEP_S * 100 <= 1 / fastest
    assert (monitor.STEP_S + 0.1e-12) * 100 > 1 / fastest


def test_deck_carries_the_frequency_step_and_loads():
    body = monitor.body(2.04e9)
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", body))
    assert float(params["fck"]) == pytest.approx(2.04e9)
    assert float(params["tstep"]) == pytest.approx(4.9e-12)
    assert params["sel"] == str(monitor.SELECT)
    assert params["cpin"] == "5.59e-16"
    assert params["croute"] == "2f"


# ---------------------------------------------------------------------------
# outputs of one run
# ---------------------------------------------------------------------------
def test_signed_words():
    assert monitor.signed(5, 10) == 5
    assert monitor.signed(0x3fb, 10) == -5
    assert monitor.signed(0x200, 10) == -512
    with pytest.raises(ValueError):
        monitor.signed(1024, 10)


@pytest.mark.parametrize("total, up, down", [(256, 0, 0), (261, 1, 0), (251, 0, 1), (192, 0, 1)])
def test_reading_from_the_output_bits(total, up, down):
    result = monitor.reading(samples(total, total - 256, up, down))
    assert result == monitor.Reading(total, total - 256, up, down)


def test_threshold_is_half_the_measured_supply():
    figures = samples(256, 0)
    figures["total_v0"] = 0.34
    assert monitor.reading({**figures, "error_v0": 0.34, "vdd_v": 0.665}).total == 257
    assert monitor.reading({**figures, "error_v0": 0.34, "vdd_v": 0.735}).total == 256


@pytest.mark.parametrize("key", ["total_v3", "error_v9", "up_v", "down_v", "vdd_v", "tread_s"])
def test_missing_figure_fails(key):
    figures = samples(261, 5, 1, 0)
    del figures[key]
    with pytest.raises(spice.SimulationError, match=key):
        monitor.reading(figures)


def test_window_that_never_ends_fails():
    figures = samples(0, 0, done=0)
    del figures["t_done"]
    with pytest.raises(spice.SimulationError, match="never ended"):
        monitor.reading(figures)


def test_window_ending_after_the_read_fails():
    with pytest.raises(spice.SimulationError, match="never ended"):
        monitor.reading({**samples(256, 0), "t_done": TREAD + 1e-12})


def test_done_low_at_the_read_fails():
    with pytest.raises(spice.SimulationError, match="never ended"):
        monitor.reading(samples(256, 0, done=0))


def test_error_that_disagrees_with_the_total_fails():
    with pytest.raises(spice.SimulationError, match="error 4 for total 261"):
        monitor.reading(samples(261, 4, 1, 0))


# ---------------------------------------------------------------------------
# figures of the three runs
# ---------------------------------------------------------------------------
def test_figures_from_known_totals():
    found = monitor.figures(readings(), SOURCES)
    # 251 edges in 128 ns read 1.9609 GHz against 1.96 GHz, the largest of the three
    assert found["error_pct"] == pytest.approx((251 / 128e-9 - 1.96e9) / 1.96e9 * 100)
    assert found["error_pct"] == pytest.approx(0.04783, abs=1e-5)
    assert (found["up_flag"], found["down_flag"], found["nominal_flag"]) == (1, 1, 0)
    assert (found["total_nominal"], found["total_up"], found["total_down"]) == (256, 261, 251)


def test_error_is_the_largest_magnitude_on_either_side():
    found = monitor.figures(readings(nominal=(255, 0, 0), up=(262, 1, 0)), SOURCES)
    assert found["error_pct"] == pytest.approx(100 / 256)
    found = monitor.figures(readings(nominal=(258, 0, 0)), SOURCES)
    assert found["error_pct"] == pytest.approx(200 / 256)


def test_flags_in_the_wrong_order_fail():
    found = monitor.figures(readings(up=(261, 0, 1), down=(251, 1, 0)), SOURCES)
    assert (found["up_flag"], found["down_flag"]) == (0, 0)


def test_both_flags_raised_fail():
    found = monitor.figures(readings(up=(261, 1, 1), down=(251, 1, 1)), SOURCES)
    assert (found["up_flag"], found["down_flag"]) == (0, 0)


def test_no_flag_raised_fails():
    found = monitor.figures(readings(up=(261, 0, 0), down=(251, 0, 0)), SOURCES)
    assert (found["up_flag"], found["down_flag"]) == (0, 0)


@pytest.mark.parametrize("flags, expected", [((0, 0), 0), ((1, 0), 1), ((0, 1), 1), ((1, 1), 1)])
def test_either_flag_at_nominal_counts(flags, expected):
    found = monitor.figures(readings(nominal=(256, *flags)), SOURCES)
    assert found["nominal_flag"] == expected


def test_missing_run_fails():
    partial = readings()
    del partial["down"]
    with pytest.raises(spice.SimulationError, match="down"):
        monitor.figures(partial, SOURCES)


# ---------------------------------------------------------------------------
# one run under a stand-in ngspice
# ---------------------------------------------------------------------------
def log(figures):
    return "\n".join(f"{name:<20}=  {value:.9e}" for name, value in figures.items()) + "\n"


@pytest.fixture
def image(monkeypatch, tmp_path):
    path = tmp_path / "monitor_cosim.vvp"
    path.write_text("")
    monkeypatch.setattr(monitor, "IMAGE", path)
    return path


def test_missing_image_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(monitor, "IMAGE", tmp_path / "monitor_cosim.vvp")
    with pytest.raises(spice.SimulationError, match="make cosim"):
        monitor.check_image()


def test_image_older_than_its_sources_fails(image):
    monitor.check_image()
    os.utime(image, (0, 0))
    with pytest.raises(spice.SimulationError, match="older than"):
        monitor.check_image()


def test_run_reads_the_monitor_and_links_the_image(fake_ngspice, image, tmp_path):
    fake = fake_ngspice(log(samples(261, 5, 1, 0)))
    result = monitor.measure(TT, tmp_path / "runs", "up", 2.04e9)
    assert result == monitor.Reading(261, 5, 1, 0)
    assert (tmp_path / "runs" / "up" / "monitor_cosim.vvp").resolve() == image.resolve()
    assert re.search(r"(?m)^\.param fck=2\.04e\+09$", fake.decks[0])


def test_run_whose_window_never_ends_fails(fake_ngspice, image, tmp_path):
    figures = samples(0, 0, done=0)
    del figures["t_done"]
    fake_ngspice(log(figures) + " .meas tran t_done when v(done)=3.5e-01 rise=1 failed!\n")
    with pytest.raises(spice.SimulationError, match="never ended"):
        monitor.measure(TT, tmp_path / "runs", "nominal", 2.0e9)


def test_run_with_another_failed_measure_fails(fake_ngspice, image, tmp_path):
    figures = samples(256, 0)
    del figures["total_v4"]
    fake_ngspice(log(figures) + " .meas tran total_v4 find v(total4) at=1.505e-07 failed!\n")
    with pytest.raises(spice.SimulationError, match="total_v4"):
        monitor.measure(TT, tmp_path / "runs", "nominal", 2.0e9)


# ---------------------------------------------------------------------------
# self-test run
# ---------------------------------------------------------------------------
HEADER = "# cycle  time_ps  rst_n  valid  edges  done  total  error  up  down  busy  pass  fail  short  long"


def trace(cycles=103, short=-8, long=8, short_end=37, long_end=70):
    """A cycle trace whose test windows end on cycles short_end and long_end (rises 36 and 69 after reset)."""
    lines = [HEADER]
    for cycle in range(1, cycles + 1):
        first = short if cycle >= short_end else 0
        second = long if cycle >= long_end else 0
        lines.append(f"{cycle:7d} {(cycle - 1) * 4000 + 520.074:12.3f}      1 1 8 0 0 0 0 0 "
                     f"1 0 0 {first:6d} {second:5d}")
    return "\n".join(lines) + "\n"


def test_window_errors_at_the_result_rise():
    assert monitor.window_errors(trace()) == (-8, 8)
    assert monitor.window_errors(trace(short=-7, long=9)) == (-7, 9)
    # the result is read on rise 101 after reset, the trace's line 102
    assert monitor.window_errors(trace(cycles=102)) == (-8, 8)


def test_window_errors_take_the_result_rise_not_the_last():
    text = trace(cycles=110)
    lines = text.splitlines()
    lines[105] = lines[105].rsplit(None, 2)[0] + "      0     0"
    assert monitor.window_errors("\n".join(lines)) == (-8, 8)


def test_trace_that_ends_before_the_result_fails():
    with pytest.raises(spice.SimulationError, match="before the self-test's result"):
        monitor.window_errors(trace(cycles=101))


def line_changed(index, change):
    def apply(text):
        lines = text.splitlines()
        lines[index] = change(lines[index])
        return "\n".join(lines) + "\n"
    return apply


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "no header"),
    (lambda text: text.replace("short", "first"), "no column short"),
    (line_changed(60, lambda line: line.rsplit(None, 1)[0]), "line 61 of the cycle trace is garbled"),
    (line_changed(50, lambda line: line.replace(" 8 ", " x ", 1)), "line 51 of the cycle trace is garbled"),
    (line_changed(50, lambda line: "     51" + line[7:]), "cycle 51, not 50"),
    (lambda text: text.rstrip()[:-9], "line 104 of the cycle trace is garbled"),
])
def test_garbled_or_missing_trace_fails(change, message):
    with pytest.raises(spice.SimulationError, match=message):
        monitor.window_errors(change(trace()))


def status(busy=0, passed=1, failed=0):
    figures = samples(256, 0)
    level = {0: 0.007, 1: 0.693}
    figures.update(busy_v=level[busy], pass_v=level[passed], fail_v=level[failed])
    return figures


def test_selftest_reads_its_status_and_window_errors():
    result = monitor.selftest(status(), trace())
    assert result == monitor.SelfTest(0, 1, 0, -8, 8)
    assert monitor.selftest_figures(result) == {"selftest_pass": 1, "selftest_short": -8, "selftest_long": 8}


@pytest.mark.parametrize("flags", [(1, 0, 0), (0, 0, 1), (0, 1, 1), (1, 1, 0), (0, 0, 0)])
def test_selftest_pass_needs_a_finished_pass_alone(flags):
    assert monitor.selftest_figures(monitor.selftest(status(*flags), trace()))["selftest_pass"] == 0


@pytest.mark.parametrize("key", ["busy_v", "pass_v", "fail_v"])
def test_selftest_missing_status_fails(key):
    figures = status()
    del figures[key]
    with pytest.raises(spice.SimulationError, match=key):
        monitor.selftest(figures, trace())


def test_selftest_deck_requests_the_test_and_reads_after_it():
    body = monitor.body(2.0e9, test=True)
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", body))
    assert params["test"] == "1"
    assert params["nlat"] == "101"
    assert float(params["tstep"]) == pytest.approx(4.9e-12)
    assert "test" not in dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", monitor.body(2.0e9)))


def test_selftest_run_without_a_trace_fails(fake_ngspice, image, tmp_path):
    fake_ngspice(log(status()))
    with pytest.raises(spice.SimulationError, match="no monitor.trace"):
        monitor.measure_selftest(TT, tmp_path / "runs")


def test_bench_fails_at_tt_when_the_selftest_fails(monkeypatch, image, tmp_path, capsys):
    monkeypatch.setattr(monitor, "measure", lambda at, folder, name, fck: readings()[name])
    outcome = {"value": monitor.SelfTest(0, 0, 1, -8, 2)}
    monkeypatch.setattr(monitor, "measure_selftest", lambda at, folder: (
        outcome["value"], {"minutes": 1.0, "cost_us": 20.0, "devices": 100, "points": 1000}))
    assert monitor.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "selftest_pass = 0" in printed.out
    assert "the self-test did not pass at tt" in printed.err
    outcome["value"] = monitor.SelfTest(0, 1, 0, -8, 8)
    assert monitor.main(["--corner", "tt", "--out", str(tmp_path)]) == 0
    assert "selftest_pass = 1" in capsys.readouterr().out


def test_bench_runs_no_selftest_away_from_tt(monkeypatch, image, tmp_path, capsys):
    monkeypatch.setattr(monitor, "measure", lambda at, folder, name, fck: readings()[name])
    monkeypatch.setattr(monitor, "measure_selftest", lambda at, folder: pytest.fail("a self-test at ss"))
    assert monitor.main(["--corner", "ss", "--out", str(tmp_path)]) == 0
    assert "selftest" not in capsys.readouterr().out
