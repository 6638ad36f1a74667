# ---------------------------------------------------------------------------
# test_monitor.py  edge counter and frequency monitor cases in Icarus
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "lickstart_sync.sv", ROOT / "rtl" / "lickstart_edges.sv",
           ROOT / "rtl" / "lickstart_monitor.sv", ROOT / "tests" / "cases" / "monitor_tb.sv"]
RESULT = re.compile(r"^RESULT (\S+) checks=(\d+) failures=(\d+)\s*$", re.M)

# ratio 24, 28 and 32 at the nominal ck4 frequency and 2 % above and below it,
# and a counter that starts away from zero
CASES = [f"r{ratio}_{step}" for ratio in (24, 28, 32) for step in ("nominal", "up", "down")] + ["stray_start"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found on PATH: the monitor tests need Icarus Verilog",
                    pytrace=False)
    path = tmp_path_factory.mktemp("monitor") / "monitor_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog could not compile the testbench:\n{done.stdout}{done.stderr}", pytrace=False)
    return path


def simulate(image, case):
    done = subprocess.run(["vvp", "-n", str(image), f"+case={case}"], capture_output=True, text=True)
    log = done.stdout + done.stderr
    result = RESULT.search(log)
    assert result, f"case {case} printed no result line:\n{log}"
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    return result[1], int(result[2]), int(result[3]), failed


@pytest.mark.parametrize("case", CASES)
def test_monitor(image, case):
    name, checks, failures, failed = simulate(image, case)
    assert name == case
    assert failures == 0 and not failed, "\n".join(failed)
    assert checks > 0, f"case {case} made no check"


def test_unknown_case_fails(image):
    name, checks, failures, failed = simulate(image, "no_such_case")
    assert failures == 1 and failed, "an unknown case name must be reported as a failure"
