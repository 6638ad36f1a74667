# ---------------------------------------------------------------------------
# test_wire_report.py  doubled ring wire report from signoff tables
# ---------------------------------------------------------------------------
import json

import pytest

from lickstart import wire_report

BENCHES = ("ring", "gate", "duty", "monitor", "model", "loop")

# figures at ring_wire = 1 and 2 with a known margin change
KNOWN = {("range_low", "ss"):    (2.99, 2.75),     # max 6: margin 3.01 to 3.25, +0.24
         ("fine_overlap", "ss"): (1.39, 1.05),     # min 1.2: margin 0.19 to -0.15, -0.34, missed
         ("cold_start", "ss"):   (3.10, 3.60)}     # max 4, ss alone: margin 0.9 to 0.4, -0.5


def figures(ring_wire):
    """A value for every ring-wire row at every corner, as signoff sim gives with --corner tt,ss,ff."""
    found_rows, _ = wire_report.rows()
    table = {}
    for row in found_rows:
        for corner in wire_report.CORNERS:
            pair = KNOWN.get((row.name, corner))
            if pair:
                value = pair[ring_wire - 1]
            elif row.low is not None:
                value = row.low + 1 + 0.01 * ring_wire
            else:
                value = row.high - 1 - 0.01 * ring_wire
            table[row.name, corner] = (value, row)
    return table


def write_values(folder, table, suffix, skip=(), garble=None):
    lines = ["row,where,value,unit,netlist"]
    for (name, corner), (value, row) in table.items():
        if (name, corner) in skip:
            continue
        word = garble if (name, corner) == ("range_low", "tt") and garble else f"{value:.6g}"
        lines.append(f"{name},{corner}{suffix},{word},{row.unit},schematic")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def lay_out(tmp_path, skip=(), garble=None, status="0", base_report=False, fail_loop_ff=False, listed=False,
            base_fail_loop_ff=False):
    """Base and wire runs as make wire-report leaves them, the loop bench a corner a run. Returns the report's
    arguments."""
    base, wire = figures(1), figures(2)
    arguments = []
    names = [(bench, None) for bench in BENCHES if bench != "loop"] + [("loop", corner) for corner in ("tt", "ss", "ff")]
    for bench, corner in names:
        name = f"{bench}-{corner}" if corner else bench
        folder = tmp_path / "wire" / name
        chosen = {key: item for key, item in wire.items() if item[1].bench == bench and corner in (None, key[1])}
        failed = fail_loop_ff and name == "loop-ff"
        write_values(folder, {} if failed else chosen, " ring_wire=2.0", skip, garble)
        (tmp_path / "wire" / f"{name}.status").write_text(("1" if failed else status) + "\n")
        (tmp_path / "wire" / f"{name}.time").write_text("600.0 1500.0 30.0\n")
        (tmp_path / "wire" / f"{name}.stamp").write_text("commit 0123abc\ndate 2026-12-23\n")
        arguments += ["--wire", str(folder)]
    if base_report:
        folder = tmp_path / "signoff"
        write_values(folder, base, "")
        (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": []}}}))
        arguments += ["--base", str(folder / "report.json"), "--base-commit", "4567def", "--base-date", "2026-12-24"]
    else:
        for bench in BENCHES:
            folder = tmp_path / "base" / bench
            chosen = {key: item for key, item in base.items() if item[1].bench == bench
                      and not (base_fail_loop_ff and bench == "loop" and key[1] == "ff")}
            write_values(folder, chosen, "")
            (tmp_path / "base" / f"{bench}.stamp").write_text("commit 0123abc\ndate 2026-12-23\n")
            arguments += ["--base", str(folder)]
    rows = ["# pending", "lickstart:spec:flow_routing  not built"]
    if listed:
        rows.append("ring_wire_loop_ff            settling run stopped: Timestep too small at 396.5 ns")
    (tmp_path / "pending").write_text("\n".join(rows) + "\n")
    return arguments + ["--pending", str(tmp_path / "pending"), "--out", str(tmp_path / "wire_loads.rst")]


def table_line(text, row, corner):
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [row] and corner in words:
            return words
    raise AssertionError(f"no line for {row} at {corner}")


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_margin_changes_have_the_right_size_and_sign(tmp_path):
    assert wire_report.main(lay_out(tmp_path)) == 0
    text = (tmp_path / "wire_loads.rst").read_text()
    assert table_line(text, "range_low", "ss")[-5:-1] == ["ss", "2.99", "2.75", "+0.24"]
    assert table_line(text, "fine_overlap", "ss")[-5:] == ["ss", "1.39", "1.05", "-0.34", "missed"]
    assert table_line(text, "range_low", "ss")[-1] == "met"
    assert table_line(text, "cold_start", "ss")[-5:-1] == ["ss", "3.1", "3.6", "-0.5"]
    assert "fine_overlap at ss: 1.05 ratio (at least 1.2), against 1.39 at ring_wire = 1, which meets it" in text


def test_rows_with_corners_appear_at_them_alone_and_stretch_is_marked(tmp_path):
    assert wire_report.main(lay_out(tmp_path)) == 0
    text = (tmp_path / "wire_loads.rst").read_text()
    lines = [line.split() for line in text.splitlines()]
    assert [words[words.index("us") + 1] for words in lines if words[:1] == ["cold_start"]] == ["ss"]
    assert [words[words.index("mW") + 1] for words in lines if words[:1] == ["power"]] == ["tt"]
    assert table_line(text, "jitter_stretch", "ss")[1] == "(stretch)"
    words = " ".join(text.split())
    assert "logic_bench" in words and "flow_routing" in words and "are not ring-wire rows" in words


def test_margin_takes_the_nearer_bound_in_either_order():
    row = wire_report.Row("both", "ring", "%", low=47, high=53)
    assert row.margin(48) == pytest.approx(1)
    assert row.margin(52.5) == pytest.approx(0.5)
    assert row.margin(46) == pytest.approx(-1)


def test_runs_are_named_with_commit_date_and_minutes(tmp_path):
    assert wire_report.main(lay_out(tmp_path, base_report=True)) == 0
    text = " ".join((tmp_path / "wire_loads.rst").read_text().split())
    assert "the signoff run of 4567def (2026-12-24)" in text
    assert "ring 0123abc 2026-12-23 10.0 25.5" in text
    assert "loop-ff 0123abc 2026-12-23 10.0 25.5" in text
    assert "The runs at ``ring_wire`` = 2 took 204 processor minutes in all." in text


# ---------------------------------------------------------------------------
# missing and garbled input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"skip": [("duty_high", "ff")]},
    {"skip": [("cold_start", "ss")]},
    {"garble": "nan"},
    {"garble": "4.1x"},
    {"status": "2"},
    {"status": "1"},
])
def test_bad_runs_fail_and_write_nothing(tmp_path, capsys, change):
    assert wire_report.main(lay_out(tmp_path, **change)) == 1
    assert "wire_report:" in capsys.readouterr().err
    assert not (tmp_path / "wire_loads.rst").exists()


def test_a_run_at_the_wrong_load_fails(tmp_path, capsys):
    arguments = lay_out(tmp_path)
    values = tmp_path / "wire" / "gate" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ring_wire=2.0", "ring_wire=1.0"))
    assert wire_report.main(arguments) == 1
    assert "ring_wire = 2 was wanted" in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    arguments = lay_out(tmp_path, base_report=True)
    (tmp_path / "wire" / "loop-ss.time").unlink()
    assert wire_report.main(arguments) == 1
    (tmp_path / "wire" / "loop-ss.time").write_text("600.0 1500.0 30.0\n")
    (tmp_path / "signoff" / "report.json").write_text("{\"checks\": ")
    assert wire_report.main(arguments) == 1
    (tmp_path / "signoff" / "report.json").unlink()
    assert wire_report.main(arguments) == 1
    assert capsys.readouterr().err.count("wire_report:") == 3
    assert not (tmp_path / "wire_loads.rst").exists()


def test_time_of_a_run_that_missed_a_row_is_read(tmp_path):
    arguments = lay_out(tmp_path)
    (tmp_path / "wire" / "ring.status").write_text("1\n")
    (tmp_path / "wire" / "ring.time").write_text("Command exited with non-zero status 1\n600.0 1500.0 30.0\n")
    assert wire_report.main(arguments) == 0
    (tmp_path / "wire" / "ring.time").write_text("Command exited with non-zero status 2\n600.0 1500.0 30.0\n")
    assert wire_report.main(arguments) == 1


def test_a_failed_corner_listed_as_pending_is_shown_as_failed(tmp_path):
    assert wire_report.main(lay_out(tmp_path, fail_loop_ff=True, listed=True)) == 0
    text = (tmp_path / "wire_loads.rst").read_text()
    assert table_line(text, "lock_count", "ff")[-3:] == ["failed", "failed", "failed"]
    assert table_line(text, "lock_count", "ss")[-1] == "met"
    assert "loop at ff: settling run stopped: Timestep too small at 396.5 ns" in text


def test_a_failed_corner_not_listed_fails(tmp_path, capsys):
    assert wire_report.main(lay_out(tmp_path, fail_loop_ff=True)) == 1
    assert "no figure for restart_phase at ff" in capsys.readouterr().err
    assert not (tmp_path / "wire_loads.rst").exists()


def test_a_failed_corner_at_both_loads_is_shown_in_both_columns(tmp_path):
    assert wire_report.main(lay_out(tmp_path, fail_loop_ff=True, base_fail_loop_ff=True, listed=True)) == 0
    text = (tmp_path / "wire_loads.rst").read_text()
    assert table_line(text, "power", "tt")[-4:-1] == ["18.99", "18.98", "+0.01"]
    assert table_line(text, "lock_count", "ff")[-4:] == ["failed", "failed", "failed", "failed"]


def test_a_failed_corner_only_at_one_load_keeps_the_other_figure(tmp_path):
    assert wire_report.main(lay_out(tmp_path, base_fail_loop_ff=True, listed=True)) == 0
    text = (tmp_path / "wire_loads.rst").read_text()
    assert table_line(text, "lock_count", "ff")[-4:] == ["failed", "-1.02", "failed", "met"]


def test_a_listed_corner_with_some_figures_still_fails(tmp_path, capsys):
    assert wire_report.main(lay_out(tmp_path, fail_loop_ff=True, skip=[("power", "tt")], listed=True)) == 1
    assert "no figure for power at tt" in capsys.readouterr().err
    assert wire_report.main(lay_out(tmp_path, skip=[("lock_count", "ff")], listed=True)) == 1
    assert "remove the row" in capsys.readouterr().err


def test_a_figure_given_by_two_runs_fails(tmp_path, capsys):
    arguments = lay_out(tmp_path)
    arguments[:0] = ["--wire", str(tmp_path / "wire" / "loop-tt")]
    assert wire_report.main(arguments) == 1
    assert "repeats figures" in capsys.readouterr().err


def test_a_bench_without_its_run_fails(tmp_path, capsys):
    arguments = lay_out(tmp_path)
    where = arguments.index(str(tmp_path / "wire" / "monitor"))
    del arguments[where - 1:where + 1]
    assert wire_report.main(arguments) == 1
    assert "no run at ring_wire = 2 of bench monitor" in capsys.readouterr().err


def test_a_run_voided_by_a_failed_corner_is_listed_beside_its_reruns(tmp_path):
    arguments = lay_out(tmp_path, fail_loop_ff=True, listed=True)
    folder = tmp_path / "wire" / "loop"
    write_values(folder, {}, " ring_wire=2.0")
    (tmp_path / "wire" / "loop.status").write_text("1\n")
    (tmp_path / "wire" / "loop.time").write_text("Command exited with non-zero status 1\n1200.0 3000.0 60.0\n")
    (tmp_path / "wire" / "loop.stamp").write_text("commit 0123abc\ndate 2026-12-22\n")
    assert wire_report.main(arguments + ["--wire", str(folder)]) == 0
    text = " ".join((tmp_path / "wire_loads.rst").read_text().split())
    assert "loop 0123abc 2026-12-22 20.0 51.0" in text
    assert "Run loop gave no figure, because one of its corners failed" in text
    assert "took 255 processor minutes in all" in text


def test_rows_that_are_not_ring_wire_rows_are_passed_over_in_a_whole_run(tmp_path):
    arguments = lay_out(tmp_path, base_report=True)
    values = tmp_path / "signoff" / "spec" / "values.csv"
    values.write_text(values.read_text() + "logic_bench,no corner,0,checks,configured\n")
    assert wire_report.main(arguments) == 0
