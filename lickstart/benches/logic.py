# ---------------------------------------------------------------------------
# logic.py  logic testbench: cocotb on Icarus around the loop model
# ---------------------------------------------------------------------------
import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from lickstart import spice

RTL     = spice.ROOT / "rtl"
MODELS  = spice.ROOT / "tests" / "cases"
TOP     = "lickstart_logic"
CASES   = "lickstart.benches.logic_cases"


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise BenchError(f"no {TOP}.sv in {RTL}")
    return files


def run_cases(out, module, env, cases=None, seed=1):
    """Build the RTL and run the cocotb cases of module in out, with env added. Returns the results file."""
    from cocotb_tools.runner import get_runner

    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=out / "build", always=True,
                 timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=out / "build.log")
    results = runner.test(test_module=module, hdl_toplevel=TOP, build_dir=out / "build", test_dir=out,
                          testcase=cases, seed=seed, results_xml=str(out / "results.xml"),
                          extra_env={**env, "PYTHONPATH": str(spice.ROOT)}, log_file=out / "test.log")
    return Path(results)


def simulate(out, models, cases=None, seed=1):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    checks = out / "checks.jsonl"
    checks.unlink(missing_ok=True)
    results = run_cases(out, CASES, {"LICKSTART_MODELS": str(Path(models).resolve()), "LICKSTART_CHECKS": str(checks)},
                        cases, seed)
    return results, checks


def crashed(results):
    """Names of cocotb tests that failed or raised, from the results file."""
    if not results.is_file():
        raise BenchError(f"cocotb wrote no {results.name}")
    tree = ElementTree.parse(results)
    failed = []
    for test in tree.iter("testcase"):
        if test.find("failure") is not None or test.find("error") is not None:
            failed.append(test.get("name"))
    return failed, sum(1 for _ in tree.iter("testcase"))


def read_checks(path):
    if not Path(path).is_file():
        raise BenchError("the cases wrote no checks")
    checks, figures = [], {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"check line {number} is garbled: {line!r}") from error
        if "check" in entry:
            if "listed" in entry and not (isinstance(entry["listed"], str) and entry["listed"].strip()):
                raise BenchError(f"check line {number} is listed as a known miss with no pending key")
            checks.append(entry)
        elif "figure" in entry:
            figures[(entry["case"], entry["figure"])] = entry["value"]
        else:
            raise BenchError(f"check line {number} holds neither a check nor a figure")
    return checks, figures


def report(checks, figures, failed_tests):
    lines = [f"{'case':<16} {'check':<58} result"]
    for entry in checks:
        result = "pass" if entry["passed"] else "MISS" if "listed" in entry else "FAIL"
        listed = f"  (listed: {entry['listed']})" if "listed" in entry and not entry["passed"] else ""
        lines.append(f"{entry['case']:<16} {entry['check']:<58} {result}  {entry['detail']}{listed}")
    for name in failed_tests:
        lines.append(f"{name:<16} {'the case ran to its end':<58} FAIL")
    for (case, name), value in sorted(figures.items()):
        if name in ("coldstart_us", "narrow_us") and value is not None:
            lines.append(f"{case}: {name.replace('_us', '')} at {value:.3f} us")
        elif name == "timeline":
            lines.append(f"{case}: {value}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking logic bench around the loop model")
    parser.add_argument("--out", default="build/runs/logic")
    parser.add_argument("--models", default=str(MODELS), help="folder of model_<corner>.json")
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args(argv)
    try:
        results, path = simulate(args.out, args.models, args.case)
        failed_tests, tests = crashed(results)
        checks, figures = read_checks(path)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if tests == 0 or not checks:
        print("logic: no case ran", file=sys.stderr)
        return 1
    print("\n".join(report(checks, figures, failed_tests)))
    failures = sum(not entry["passed"] and "listed" not in entry for entry in checks) + len(failed_tests)
    print(f"failures = {failures}")
    print(f"listed_misses = {sum(not entry['passed'] and 'listed' in entry for entry in checks)}")
    if ("reset", "unknown_outputs") in figures:
        print(f"unknown_outputs = {figures[('reset', 'unknown_outputs')]}")
    elif not args.case:
        print("logic: the reset case printed no unknown_outputs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
