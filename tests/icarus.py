# ---------------------------------------------------------------------------
# icarus.py  self-checking Icarus testbenches run case by case
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

RESULT = re.compile(r"^RESULT (\S+) checks=(\d+) failures=(\d+)\s*$", re.M)


def compile_image(folder, name, sources):
    """The testbench image, or a failed test naming what is missing or what iverilog said."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found on PATH: the {name} tests need Icarus Verilog",
                    pytrace=False)
    path = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog could not compile the testbench:\n{done.stdout}{done.stderr}", pytrace=False)
    return path


def run_case(image, case):
    """Name, checks, failures and FAIL lines of one case, which must print its result line."""
    done = subprocess.run(["vvp", "-n", str(image), f"+case={case}"], capture_output=True, text=True)
    log = done.stdout + done.stderr
    result = RESULT.search(log)
    assert result, f"case {case} printed no result line:\n{log}"
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    return result[1], int(result[2]), int(result[3]), failed
