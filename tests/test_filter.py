# ---------------------------------------------------------------------------
# test_filter.py  loop filter cases in Icarus
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest
from icarus import compile_image, run_case

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "lickstart_filter.sv", ROOT / "tests" / "cases" / "filter_tb.sv"]

CASES = [
    "reset",
    "latency",
    "sample_edge",
    "sign",
    "step_wide",
    "step_narrow",
    "saturation",
    "ignored_first",
    "hold",
    "gear_threshold",
    "gear_window",
    "shift_bump",
    "sigma_delta",
    "thermometer",
    "preset",
    "preset_running",
    "acquire_step",
    "acquire_clamp",
    "acquire_end",
    "acquire_start",
]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("filter"), "filter_tb", SOURCES)


@pytest.mark.parametrize("case", CASES)
def test_filter(image, case):
    name, checks, failures, failed = run_case(image, case)
    assert name == case
    assert failures == 0 and not failed, "\n".join(failed)
    assert checks > 0, f"case {case} made no check"


def test_unknown_case_fails(image):
    name, checks, failures, failed = run_case(image, "no_such_case")
    assert failures == 1 and failed, "an unknown case name must be reported as a failure"
