# ---------------------------------------------------------------------------
# test_monitor.py  edge counter and frequency monitor cases in Icarus
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from icarus import compile_image, run_case

from lickstart.benches import logic

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "lickstart_sync.sv", ROOT / "rtl" / "lickstart_edges.sv",
           ROOT / "rtl" / "lickstart_monitor.sv", ROOT / "tests" / "cases" / "monitor_tb.sv"]

FAULT = ROOT / "tests" / "cases" / "monitor_up_stuck.patch"
SELFTEST = re.compile(r"^SELFTEST (\S+) busy=([01]) pass=([01]) fail=([01])$", re.M)

# ratio 24, 28 and 32 at the nominal ck4 frequency and 2 % above and below it,
# a counter that starts away from zero, the windows' running count of a ck4
# 0.7 % fast at 32 and 0.9 % slow at 24, and the self-test at each ratio, with
# ck4 2 % fast, and broken by the enable and by cancel
CASES = [f"r{ratio}_{step}" for ratio in (24, 28, 32) for step in ("nominal", "up", "down")] + ["stray_start"] \
    + ["drift_r32_fast", "drift_r24_slow"] \
    + [f"selftest_r{ratio}" for ratio in (24, 28, 32)] + ["selftest_off", "selftest_break"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("monitor"), "monitor_tb", SOURCES)


@pytest.mark.parametrize("case", CASES)
def test_monitor(image, case):
    name, checks, failures, failed = run_case(image, case)
    assert name == case
    assert failures == 0 and not failed, "\n".join(failed)
    assert checks > 0, f"case {case} made no check"


def test_unknown_case_fails(image):
    name, checks, failures, failed = run_case(image, "no_such_case")
    assert failures == 1 and failed, "an unknown case name must be reported as a failure"


def test_selftest_fails_with_the_up_flag_stuck_low(tmp_path):
    """The deliberate test bug of FAULT applied to a copy of the monitor: the self-test ends and reports fail."""
    assert FAULT.read_text().startswith("This is a deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch not found on PATH", pytrace=False)
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "lickstart_monitor.sv", tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], capture_output=True, text=True)
    assert done.returncode == 0, f"the fault does not apply:\n{done.stdout}{done.stderr}"
    sources = [tmp_path / "rtl" / "lickstart_monitor.sv" if path.name == "lickstart_monitor.sv" else path
               for path in SOURCES]
    image = compile_image(tmp_path, "monitor_fault_tb", sources)
    log = subprocess.run(["vvp", "-n", str(image), "+case=selftest_r32"], capture_output=True, text=True).stdout
    result = SELFTEST.search(log)
    assert result, f"the self-test printed no result:\n{log}"
    assert result.groups() == ("selftest_r32", "0", "0", "1"), result[0]


def test_selftest_of_the_logic_fails_with_the_up_flag_stuck_low(tmp_path, monkeypatch):
    """The whole logic built with the faulty monitor of FAULT and closed around the model: the self-test requested in
    lock through the register ends with fail in register 15. On the RTL as it is the same case reads pass."""
    # cocotb hands the simulator this process's path, where the case module must be found
    monkeypatch.syspath_prepend(str(ROOT))
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], capture_output=True, text=True)
    assert done.returncode == 0, f"the fault does not apply:\n{done.stdout}{done.stderr}"
    built = logic.build(tmp_path / "run", sorted(rtl.glob("*.sv")))
    checks = tmp_path / "checks.jsonl"
    env = {"LICKSTART_MODELS": str(logic.MODELS), "LICKSTART_CHECKS": str(checks)}
    results = logic.execute(tmp_path / "run", built, "tests.cases.selftest_fault_case", env)
    found, ran, failed = logic.outcomes(results)
    assert ran == ["selftest_fault"] and not failed
    entries, _ = logic.read_checks(checks)
    assert [entry["check"] for entry in entries] == ["locked", "fail alone at the result",
                                                     "sequence register: fail, LOCKED", "locked held"]
    assert all(entry["passed"] for entry in entries), [entry for entry in entries if not entry["passed"]]
