# ---------------------------------------------------------------------------
# test_logic_bench.py  logic bench driver: records, results, synthesis
# ---------------------------------------------------------------------------
import json
import shutil
import subprocess

import pytest

from lickstart import spice
from lickstart.benches import logic


def write(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))


def test_checks_and_figures(tmp_path):
    path = tmp_path / "checks.jsonl"
    write(path, [dict(case="a", check="one", passed=True, detail=""),
                 dict(case="a", check="two", passed=False, detail="off"),
                 dict(case="reset", figure="unknown_outputs", value=3)])
    checks, figures = logic.read_checks(path)
    assert [entry["passed"] for entry in checks] == [True, False]
    assert figures[("reset", "unknown_outputs")] == 3
    lines = logic.report(checks, figures, ["b"])
    assert sum("FAIL" in line for line in lines) == 2


def test_a_listed_miss_is_reported_apart(tmp_path):
    path = tmp_path / "checks.jsonl"
    write(path, [dict(case="a", check="held", passed=False, detail="lost", listed="logic_supply_step"),
                 dict(case="a", check="kept", passed=True, detail="", listed="logic_supply_step"),
                 dict(case="b", check="other", passed=False, detail="off")])
    checks, figures = logic.read_checks(path)
    lines = logic.report(checks, figures, [])
    assert sum("MISS" in line and "listed: logic_supply_step" in line for line in lines) == 1
    assert sum("FAIL" in line for line in lines) == 1


def test_a_listed_miss_needs_its_pending_key(tmp_path):
    path = tmp_path / "checks.jsonl"
    write(path, [dict(case="a", check="held", passed=False, detail="lost", listed="")])
    with pytest.raises(logic.BenchError):
        logic.read_checks(path)


def test_garbled_or_missing_checks(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_checks(tmp_path / "absent.jsonl")
    (tmp_path / "garbled.jsonl").write_text('{"case": "a", "check"\n')
    with pytest.raises(logic.BenchError):
        logic.read_checks(tmp_path / "garbled.jsonl")
    write(tmp_path / "neither.jsonl", [dict(case="a")])
    with pytest.raises(logic.BenchError):
        logic.read_checks(tmp_path / "neither.jsonl")


def test_results_count_failed_cases(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="reset"/>'
                       '<testcase name="cold"><failure message="x"/></testcase>'
                       '<testcase name="monitor"><error message="y"/></testcase></testsuite></testsuites>')
    assert logic.crashed(results) == (["cold", "monitor"], 3)
    with pytest.raises(logic.BenchError):
        logic.crashed(tmp_path / "absent.xml")


def test_every_module_reads_in_yosys(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not installed"
    files = " ".join(str(path) for path in logic.sources())
    script = f"read_slang {files} --top {logic.TOP}; hierarchy -check -top {logic.TOP}; proc; check -assert"
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
