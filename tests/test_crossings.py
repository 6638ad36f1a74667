# ---------------------------------------------------------------------------
# test_crossings.py  crossing table from recorded bench output
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from lickstart import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
DEFINITIONS = {"ss_cold":    "ss_cold=ss:temp=-40,vdd=0.665",
               "ff_hot":     "ff_hot=ff:temp=125,vdd=0.665",
               "ss_rc_low":  "ss_rc_low=ss:rscale=0.8,cscale=0.8",
               "ff_rc_high": "ff_rc_high=ff:rscale=1.2,cscale=1.2"}
BENCHES = ("ring", "gate", "duty")

GOOD = {("gate", "ss_cold"): ("gate_ss_cold.out", None, "0"),
        ("gate", "ff_hot"):  ("gate_ff_hot.out", None, "0"),
        ("refbuf", "ss_cold"): ("refbuf_ss_cold.out", None, "0"),
        ("refbuf", "ff_hot"):  ("refbuf_ff_hot.out", None, "0")}


def collect(tmp_path, runs, places=("ss_cold", "ff_hot")):
    """Lay the case files out as make crossings does, then run the collector. Returns (code, table text, stdout)."""
    folder = tmp_path / "runs"
    blocks = list(dict.fromkeys(block for block, _ in runs))
    for (block, place), (out, err, status) in runs.items():
        (folder / place).mkdir(parents=True, exist_ok=True)
        if out is not None:
            shutil.copy(CASES / out, folder / place / f"{block}.out")
        if err is not None:
            shutil.copy(CASES / err, folder / place / f"{block}.err")
        else:
            (folder / place / f"{block}.err").write_text("")
        if status is not None:
            (folder / place / f"{block}.status").write_text(status + "\n")
    table = tmp_path / "crossings.rst"
    arguments = [str(folder), str(table), "--date", "2026-12-20", "--commit", "0123456789ab"]
    arguments += [word for place in places for word in ("--crossing", DEFINITIONS[place])]
    arguments += [word for block in blocks for word in ("--bench" if block in BENCHES else "--driver", block)]
    code = crossings.main(arguments)
    return code, table.read_text() if table.is_file() else "", arguments


def figures_table(text):
    lines = text.split("2 Figures", 1)[1].split("3 Failures", 1)[0].strip().splitlines()
    start = next(index for index, line in enumerate(lines) if index and line.startswith("="))
    return "\n".join(lines[start:])


def failures(text):
    return text.split("3 Failures and misses", 1)[1]


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_clean_runs_give_every_figure(tmp_path, capsys):
    code, text, _ = collect(tmp_path, GOOD)
    assert code == 0, capsys.readouterr().out
    assert figures_table(text) == "\n".join([
        "===================  ===========  =======  ======",
        "figure               limit        ss_cold  ff_hot",
        "===================  ===========  =======  ======",
        "gate.min_pulse_pct   at least 45  49.25    48.75",
        "gate.duty_pct                     49.5     50.5",
        "gate.duty_shift_pct               -0.125   0.25",
        "gate.power_mw                     0.1125   0.1875",
        "refbuf.rise_ps                    6.125    4.5",
        "refbuf.fall_ps                    5.25     3.75",
        "refbuf.delay_ps                   14       9.875",
        "refbuf.power_uw                   4.375    7.5",
        "===================  ===========  =======  ======"])
    assert "Every run finished and printed every figure" in failures(text)


def test_table_says_date_commit_schematic_and_conditions(tmp_path):
    _, text, _ = collect(tmp_path, GOOD)
    runs = " ".join(text.split("2 Figures", 1)[0].split())
    assert "on 2026-12-20 at commit 0123456789ab" in runs
    assert "from the schematics" in runs
    assert "The gate bench was run through ``signoff sim``, and the refbuf bench through its own driver." in runs
    assert "ss_cold ss temp=-40, vdd=0.665" in runs
    assert "ff_hot ff temp=125, vdd=0.665" in runs
    assert text.startswith(".. ----")
    assert "Written by 'make crossings'" in text


def test_ring_limits_both_ways_and_a_figure_no_run_printed(tmp_path):
    runs = {("ring", "ss_rc_low"): ("ring_ss_rc_low.out", None, "0"),
            ("ring", "ff_rc_high"): ("ring_ff_rc_high.out", None, "1")}
    code, text, _ = collect(tmp_path, runs, ("ss_rc_low", "ff_rc_high"))
    assert code == 1
    table = figures_table(text).splitlines()
    assert table[3].split() == ["ring.f_low_ghz", "at", "most", "6", "3.5", "6.25", "MISS"]
    assert table[4].split() == ["ring.f_high_ghz", "at", "least", "8", "8.25", "14.5"]
    assert table[-2].split() == ["ring.fine_over_coarse", "at", "least", "1.2", "MISSING", "MISSING"]
    assert "ring.f_low_ghz at ff_rc_high: 6.25 (row range_low): missed" in failures(text)
    assert "ring.fine_over_coarse at ss_rc_low: missing" in failures(text)


def test_duty_misses_on_both_sides(tmp_path):
    runs = {("duty", "ss_cold"): ("duty_ss_cold.out", None, "0"),
            ("duty", "ff_hot"): ("duty_ff_hot_miss.out", None, "1")}
    code, text, _ = collect(tmp_path, runs)
    assert code == 1
    table = figures_table(text).splitlines()
    assert table[3].split() == ["duty.min_pct", "at", "least", "47", "47.5", "46.5", "MISS"]
    assert table[4].split() == ["duty.max_pct", "at", "most", "53", "49.75", "53.25", "MISS"]
    assert "duty.min_pct at ff_hot: 46.5 (row duty_low): missed" in failures(text)
    assert "duty.max_pct at ff_hot: 53.25 (row duty_high): missed" in failures(text)


def test_gate_miss_is_marked(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("gate", "ff_hot"): ("gate_ff_hot_miss.out", None, "1")})
    assert code == 1
    assert figures_table(text).splitlines()[3].split() == ["gate.min_pulse_pct", "at", "least", "45", "49.25", "44.5", "MISS"]


# ---------------------------------------------------------------------------
# failures
# ---------------------------------------------------------------------------
def test_missing_figure_fails(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("refbuf", "ff_hot"): ("refbuf_ff_hot_missing.out", None, "0")})
    assert code == 1
    assert figures_table(text).splitlines()[-2].split() == ["refbuf.power_uw", "4.375", "MISSING"]
    assert "refbuf.power_uw at ff_hot: missing" in failures(text)


def test_garbled_driver_line_fails(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("refbuf", "ff_hot"): ("refbuf_ff_hot_garbled.out", None, "0")})
    assert code == 1
    rows = figures_table(text).splitlines()
    assert rows[-5].split() == ["refbuf.rise_ps", "6.125", "FAILED"]
    assert rows[-2].split() == ["refbuf.power_uw", "4.375", "FAILED"]
    assert "refbuf at ff_hot: delay_ps: '9.8.75' is not a plain number" in failures(text)


def test_garbled_signoff_figure_fails(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("gate", "ff_hot"): ("gate_ff_hot_garbled.out", None, "1")})
    assert code == 1
    assert figures_table(text).splitlines()[3].split() == ["gate.min_pulse_pct", "at", "least", "45", "49.25", "FAILED"]
    assert "gate at ff_hot: min_pulse_pct: 'none' is not a plain number" in failures(text)


def test_failed_driver_shows_its_reason(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("refbuf", "ss_cold"): ("refbuf_ff_hot_missing.out", "refbuf_failed.err", "1")})
    assert code == 1
    assert figures_table(text).splitlines()[-2].split() == ["refbuf.power_uw", "FAILED", "7.5"]
    assert "refbuf at ss_cold: exit status 1: refbuf: ngspice failed on" in failures(text)
    assert "timestep too small" in failures(text)


def test_block_failed_everywhere_keeps_a_row(tmp_path):
    runs = GOOD | {("refbuf", "ss_cold"): (None, "refbuf_failed.err", "1"),
                   ("refbuf", "ff_hot"): (None, "refbuf_failed.err", "1")}
    code, text, _ = collect(tmp_path, runs)
    assert code == 1
    assert figures_table(text).splitlines()[-2].split() == ["refbuf", "(no", "figure)", "FAILED", "FAILED"]


def test_unfinished_run_fails(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("refbuf", "ff_hot"): ("refbuf_ff_hot.out", None, None)})
    assert code == 1
    assert figures_table(text).splitlines()[-2].split() == ["refbuf.power_uw", "4.375", "FAILED"]
    assert "refbuf at ff_hot: the run did not finish" in failures(text)


def test_signoff_fault_fails(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("gate", "ff_hot"): ("gate_ff_hot_fault.out", None, "1")})
    assert code == 1
    assert "gate at ff_hot: signoff: ngspice failed on gate_07.sp: Timestep too small" in failures(text)


def test_signoff_at_the_wrong_point_fails(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("gate", "ff_hot"): ("gate_wrong_point.out", None, "0")})
    assert code == 1
    assert "signoff ran bench gate at ff temp=25.0 vdd=0.665, not at ff with temp=125, vdd=0.665" in failures(text)


@pytest.mark.parametrize("status", ["1", "2", "", "x"])
def test_unexplained_exit_status_fails(tmp_path, status):
    code, text, _ = collect(tmp_path, GOOD | {("gate", "ff_hot"): ("gate_ff_hot.out", None, status)})
    assert code == 1
    assert figures_table(text).splitlines()[3].split()[-1] == "FAILED"


def test_driver_exit_one_fails_even_with_figures(tmp_path):
    code, text, _ = collect(tmp_path, GOOD | {("refbuf", "ff_hot"): ("refbuf_ff_hot.out", None, "1")})
    assert code == 1
    assert "refbuf at ff_hot: exit status 1" in failures(text)


# ---------------------------------------------------------------------------
# parsing
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("line", ["delay_ps 13.94", "delay_ps = ", "delay_ps = nan", "delay_ps = 13.9 ps",
                                  "delay_ps = 1_3", "ngspice stopped", "delay_ps = 1\ndelay_ps = 2"])
def test_driver_lines_that_are_no_figure_fail(line):
    with pytest.raises(crossings.Unreadable):
        crossings.driver_figures("rise_ps = 4.5\n" + line + "\n")


def test_driver_figures_read_exactly():
    assert crossings.driver_figures("# note\n\n k0 = 1\ntcq_ps = -3.5e-1\n") == {"k0": 1.0, "tcq_ps": -0.35}


def test_signoff_summary_cut_short_fails():
    at = crossings.crossing(DEFINITIONS["ss_cold"]).at
    text = "gate ss temp=-40.0 vdd=0.665: min_pulse_pct=49.25, duty_pct=49.5 and 2 more\n"
    with pytest.raises(crossings.Failed):
        crossings.signoff_figures(text, "gate", at)


@pytest.mark.parametrize("text", ["", "gate ss temp=-40.0 vdd=0.665: a=1\ngate ss temp=-40.0 vdd=0.665: a=1\n",
                                  "note: something new\ngate ss temp=-40.0 vdd=0.665: a=1\n"])
def test_signoff_output_without_one_summary_fails(text):
    at = crossings.crossing(DEFINITIONS["ss_cold"]).at
    with pytest.raises(crossings.Unreadable):
        crossings.signoff_figures(text, "gate", at)


@pytest.mark.parametrize("text", ["ss_cold", "ss_cold=ss", "ss_cold=nocorner:temp=-40", "ss_cold=ss:tmep=-40",
                                  "ss_cold=ss:temp=cold"])
def test_bad_crossing_definition_fails(tmp_path, capsys, text):
    arguments = [str(tmp_path), str(tmp_path / "table.rst"), "--crossing", text, "--driver", "refbuf",
                 "--date", "2026-12-20", "--commit", "0123456789ab"]
    assert crossings.main(arguments) == 1
    assert "crossings:" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()
