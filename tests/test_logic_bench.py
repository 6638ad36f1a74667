# ---------------------------------------------------------------------------
# test_logic_bench.py  logic bench driver: records, workers, synthesis
# ---------------------------------------------------------------------------
import json
import re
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


# ---------------------------------------------------------------------------
# workers
# ---------------------------------------------------------------------------
NAMES = ["reset", "cold", "drift", "manual", "monitor"]


def worker(folder, ran, entries, failed=()):
    """A worker's folder as cocotb and the cases leave it, every other case of NAMES skipped by the filter."""
    folder.mkdir(parents=True)
    cases = []
    for name in NAMES:
        inner = "<skipped/>" if name not in ran else '<failure message="x"/>' if name in failed else ""
        cases.append(f'<testcase name="{name}">{inner}</testcase>')
    (folder / "results.xml").write_text(f"<testsuites><testsuite>{''.join(cases)}</testsuite></testsuites>")
    if entries is not None:
        write(folder / "checks.jsonl", entries)
    return folder


def check(case, passed, **extra):
    return dict(case=case, check=f"{case} check", passed=passed, detail="", **extra)


def test_groups_share_every_case_once_by_cost(monkeypatch):
    monkeypatch.setattr(logic, "COSTS", {"drift": 100, "cold": 3})
    monkeypatch.setattr(logic, "COST", 1)
    assert logic.groups(NAMES, 3) == [["drift"], ["cold"], ["reset", "manual", "monitor"]]
    assert logic.groups(NAMES, 2) == [["drift"], ["reset", "cold", "manual", "monitor"]]
    assert logic.groups(NAMES, 1) == [NAMES]
    assert logic.groups(NAMES, 8) == [["drift"], ["cold"], ["manual"], ["monitor"], ["reset"]]
    assert logic.groups(list(reversed(NAMES)), 3) == [["drift"], ["cold"], ["monitor", "manual", "reset"]]
    with pytest.raises(logic.BenchError):
        logic.groups(NAMES, 0)


def test_filter_matches_whole_names_only():
    pattern = re.compile(logic.pattern("lickstart.benches.logic_cases", ["manual", "cold_tt_24"]))
    assert pattern.search("lickstart.benches.logic_cases.manual")
    assert pattern.search("lickstart.benches.logic_cases.cold_tt_24")
    for name in ("manual_restart", "cold_tt_2", "cold_tt_245", "xmanual"):
        assert not pattern.search(f"lickstart.benches.logic_cases.{name}")


def test_chosen_cases_keep_the_module_order():
    assert logic.chosen(NAMES, None) == NAMES
    assert logic.chosen(NAMES, ["monitor", "reset"]) == ["reset", "monitor"]
    with pytest.raises(logic.BenchError):
        logic.chosen(NAMES, ["reset", "absent"])


def test_case_names_as_cocotb_finds_them(tmp_path, monkeypatch):
    (tmp_path / "bench_found.py").write_text(
        "import cocotb\n"
        "@cocotb.test()\n"
        "async def first(dut):\n    pass\n"
        "def factory(name):\n"
        "    async def case(dut):\n        pass\n"
        "    case.__name__ = case.__qualname__ = name\n"
        "    return cocotb.test()(case)\n"
        "made_a = factory('made_a')\n"
        "made_b = factory('made_b')\n"
        "async def helper(dut):\n    pass\n")
    (tmp_path / "bench_twice.py").write_text(
        "import cocotb\n"
        "def factory(name):\n"
        "    async def case(dut):\n        pass\n"
        "    case.__name__ = case.__qualname__ = name\n"
        "    return cocotb.test()(case)\n"
        "one = factory('same')\n"
        "two = factory('same')\n")
    (tmp_path / "bench_empty.py").write_text("import cocotb\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    assert logic.case_names("bench_found") == ["first", "made_a", "made_b"]
    with pytest.raises(logic.BenchError):
        logic.case_names("bench_twice")
    with pytest.raises(logic.BenchError):
        logic.case_names("bench_empty")


def test_merged_failures_are_the_sum(tmp_path):
    shares = [["drift"], ["reset", "cold"], ["manual", "monitor"]]
    folders = [worker(tmp_path / "worker1", ["drift"], [check("drift", False)]),
               worker(tmp_path / "worker2", ["reset", "cold"], [check("reset", True)], failed=["cold"]),
               worker(tmp_path / "worker3", ["manual", "monitor"],
                      [check("manual", False), check("manual_restart", False),
                       check("monitor", False, listed="logic_monitor")])]
    checks, figures, failed = logic.merge(NAMES, shares, folders)
    assert failed == ["cold"]
    assert logic.tally(checks, failed) == (4, 1)
    assert [entry["case"] for entry in checks] == ["reset", "drift", "manual", "manual_restart", "monitor"]


def test_a_worker_whose_cases_all_raised_needs_no_checks(tmp_path):
    folders = [worker(tmp_path / "worker1", ["reset", "cold", "drift", "manual"], [check("reset", True)]),
               worker(tmp_path / "worker2", ["monitor"], None, failed=["monitor"])]
    checks, figures, failed = logic.merge(NAMES, [NAMES[:4], ["monitor"]], folders)
    assert logic.tally(checks, failed) == (1, 0)
    folders = [worker(tmp_path / "again1", ["reset", "cold", "drift", "manual"], [check("reset", True)]),
               worker(tmp_path / "again2", ["monitor"], None)]
    with pytest.raises(logic.BenchError, match="no checks"):
        logic.merge(NAMES, [NAMES[:4], ["monitor"]], folders)


def test_a_case_in_no_results_file_fails(tmp_path):
    folders = [worker(tmp_path / "worker1", ["reset", "cold"], [check("reset", True)]),
               worker(tmp_path / "worker2", ["drift", "manual"], [check("drift", True)])]
    with pytest.raises(logic.BenchError, match="monitor in no results file"):
        logic.merge(NAMES, [["reset", "cold"], ["drift", "manual", "monitor"]], folders)


def test_a_case_run_twice_fails(tmp_path):
    folders = [worker(tmp_path / "worker1", ["reset", "cold", "drift"], [check("reset", True)]),
               worker(tmp_path / "worker2", ["drift", "manual", "monitor"], [check("drift", True)])]
    with pytest.raises(logic.BenchError, match="drift ran twice"):
        logic.merge(NAMES, [["reset", "cold", "drift"], ["drift", "manual", "monitor"]], folders)


def test_a_case_cocotb_found_and_the_bench_did_not_fails(tmp_path):
    folders = [worker(tmp_path / "worker1", NAMES, [check("reset", True)])]
    with pytest.raises(logic.BenchError, match="monitor"):
        logic.merge(NAMES[:4], [NAMES[:4]], folders)


def test_a_missing_or_garbled_results_file_fails(tmp_path):
    folders = [worker(tmp_path / "worker1", ["reset", "cold"], [check("reset", True)]),
               worker(tmp_path / "worker2", ["drift", "manual", "monitor"], [check("drift", True)])]
    shares = [["reset", "cold"], ["drift", "manual", "monitor"]]
    (folders[1] / "results.xml").write_text('<testsuites><testsuite><testcase name="drift"')
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.merge(NAMES, shares, folders)
    (folders[1] / "results.xml").unlink()
    with pytest.raises(logic.BenchError, match="no worker2/results.xml"):
        logic.merge(NAMES, shares, folders)


def test_a_failed_worker_fails_the_bench(tmp_path, monkeypatch):
    def execute(folder, built, module, env, cases=None, seed=1, test_filter=None):
        if "monitor" in test_filter:
            raise SystemExit(139)
        return folder / "results.xml"

    monkeypatch.setattr(logic, "build", lambda out: tmp_path / "build")
    monkeypatch.setattr(logic, "execute", execute)
    monkeypatch.setattr(logic, "COSTS", {})
    with pytest.raises(logic.BenchError, match="status 139"):
        logic.simulate(tmp_path, tmp_path, NAMES, workers=2)


def test_every_module_reads_in_yosys(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not installed"
    files = " ".join(str(path) for path in logic.sources())
    script = f"read_slang {files} --top {logic.TOP}; hierarchy -check -top {logic.TOP}; proc; check -assert"
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
