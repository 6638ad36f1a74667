# ---------------------------------------------------------------------------
# test_datasheet.py  characteristics table from a signoff report
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from lickstart import datasheet
from lickstart.wire_report import Unreadable

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def run(tmp_path):
    """A copy of the case's report, values and document."""
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(folder):
    return datasheet.main([str(folder / "report.json"), "--run-name", "abc1234", "--run-date", "2026-12-23",
                           "--limits", str(folder / "limits.toml"), "--doc", str(folder / "datasheet.rst")])


def by_name(folder):
    return {line.row.name: line for line in datasheet.lines(folder / "report.json", folder / "limits.toml")}


def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def test_min_typ_max_in_both_orders(run):
    found = by_name(run)

    # restart: tt between ss (largest) and ff (smallest); start: ss smallest, ff largest
    assert datasheet.spread(found["restart"]) == ("1.75", "2.5", "5.25")
    assert datasheet.spread(found["start"]) == ("48.5", "52", "61")
    assert datasheet.result(found["restart"]) == "met"
    assert datasheet.result(found["overlap"]) == "missed at ff"


def test_one_corner_rows(run):
    found = by_name(run)

    # ss alone on the side of its maximum, tt alone under typ
    assert datasheet.spread(found["jitter"]) == ("", "", "2.01")
    assert datasheet.spread(found["power"]) == ("", "0.757", "")
    assert datasheet.corners_cell(found["jitter"]) == "ss only"
    assert found["jitter"].source == "model"
    assert found["power"].source == "schematic"


def test_row_without_bench_is_not_run(run):
    found = by_name(run)
    assert datasheet.spread(found["routing"]) == ("not run",) * 3
    assert "no flow bench" in found["routing"].not_run


def test_table_in_document(run):
    assert generate(run) == 0
    text = (run / "datasheet.rst").read_text()
    assert "commit abc1234 (2026-12-23)" in text
    assert "an old table" not in text
    line = next(line for line in text.splitlines() if "(restart)" in line)
    assert [cell.strip() for cell in line.strip("|").split("|")][1:4] == ["1.75", "2.5", "5.25"]


def test_text_outside_markers_unchanged(run):
    before = (run / "datasheet.rst").read_bytes()
    assert generate(run) == 0
    after = (run / "datasheet.rst").read_bytes()
    begin, end = datasheet.BEGIN.encode() + b"\n", datasheet.END.encode()
    assert after[:after.index(begin) + len(begin)] == before[:before.index(begin) + len(begin)]
    assert after[after.index(end):] == before[before.index(end):]

    # a second run over its own output changes nothing
    assert generate(run) == 0
    assert (run / "datasheet.rst").read_bytes() == after


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(Unreadable, match="no report"):
        by_name(run)
    assert generate(run) == 1


def test_report_without_figures_fails(run):
    edit_report(run, lambda report: report.pop("figures"))
    with pytest.raises(Unreadable, match="no figures section"):
        by_name(run)


def test_garbled_figure_fails(run):
    edit_report(run, lambda report: report["figures"].update({"spec.restart": "5.25 ps"}))
    with pytest.raises(Unreadable, match="not a number"):
        by_name(run)


def test_garbled_value_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("restart,ss,5.25", "restart,ss,5.2.5"))
    with pytest.raises(Unreadable, match="not a plain number"):
        by_name(run)


def test_report_and_values_must_agree(run):
    edit_report(run, lambda report: report["figures"].update({"spec.restart": 2 * 5.25}))
    with pytest.raises(Unreadable, match="none of its figures"):
        by_name(run)


def test_missing_figure_not_said_to_be_unrun_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("power,")))
    edit_report(run, lambda report: report["figures"].pop("spec.power"))
    with pytest.raises(Unreadable, match="does not say that it was not run"):
        by_name(run)


def test_missing_corner_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("start,ff,61.0,ps,schematic\n", ""))
    with pytest.raises(Unreadable, match="no figure of start at ff"):
        by_name(run)


def test_document_without_markers_fails(run):
    path = run / "datasheet.rst"
    before = path.read_text()
    path.write_text(before.replace(datasheet.END, ""))
    assert generate(run) == 1
    assert path.read_text() == before.replace(datasheet.END, "")
