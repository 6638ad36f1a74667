# ---------------------------------------------------------------------------
# test_monitor.py  edge counter and frequency monitor cases in Icarus
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest
from icarus import compile_image, run_case

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "lickstart_sync.sv", ROOT / "rtl" / "lickstart_edges.sv",
           ROOT / "rtl" / "lickstart_monitor.sv", ROOT / "tests" / "cases" / "monitor_tb.sv"]

# ratio 24, 28 and 32 at the nominal ck4 frequency and 2 % above and below it,
# and a counter that starts away from zero
CASES = [f"r{ratio}_{step}" for ratio in (24, 28, 32) for step in ("nominal", "up", "down")] + ["stray_start"]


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
