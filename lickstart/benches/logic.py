# ---------------------------------------------------------------------------
# logic.py  logic testbench: cocotb on Icarus around the loop model
# ---------------------------------------------------------------------------
import argparse
import importlib
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lickstart import spice

RTL     = spice.ROOT / "rtl"
MODELS  = spice.ROOT / "tests" / "cases"
TOP     = "lickstart_logic"
CASES   = "lickstart.benches.logic_cases"
WORKERS = 3

# Reference cycles that each case runs (its simulated time over the 4 ns reference period), by which the
# cases are shared among the workers. A case missing here is taken as a cold start held 200 cycles in lock.
COSTS = {
    "reset":                10,
    "count_phase":          6700,
    "search_scale_tt_28":   16800,
    "search_jump":          5600,
    **{f"noise_lock_{corner}_{ratio}": 59000 for corner in ("tt", "ss", "ff") for ratio in (24, 28, 32)},
    **{f"slip_steps_{corner}_{ratio}": 6500 for corner in ("tt", "ss", "ff") for ratio in (24, 28, 32)},
    "drift_supply_tt":      126400,
    "drift_temperature_tt": 187600,
    **{f"wide_step_cold_{tag}": cycles for tag, cycles in (("ss", 7 * 800), ("ss_cold", 23 * 800))},
    **{f"wide_step_drift_{tag}": 21900 for tag in ("ss", "ss_cold")},
    "holdover":             1300,
    "loss_of_lock":         1600,
    "monitor":              2400,
    "selftest_band_move":   4500,
    "selftest_manual_hold": 2300,
    "selftest_loss":        2300,
    **{f"{name}_{corner}": cycles for corner in ("tt", "ss", "ff") for name, cycles in (
        ("standby_moving",     4300),
        ("standby_alarm",      1900),
        ("standby_sel",        2000),
        ("holdover_moving",    4400),
        ("manual_band_step",   4500),
        ("recalibrate_moving", 4300))},
}
COST    = 1000


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise BenchError(f"no {TOP}.sv in {RTL}")
    return files


# ---------------------------------------------------------------------------
# build and run
# ---------------------------------------------------------------------------
def build(out, files=None):
    """The RTL, or the files given in its place, built for Icarus in out/build. Returns that folder."""
    from cocotb_tools.runner import get_runner

    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    get_runner("icarus").build(sources=files or sources(), hdl_toplevel=TOP, build_dir=out / "build", always=True,
                               timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=out / "build.log")
    return out / "build"


def execute(folder, built, module, env, cases=None, seed=1, test_filter=None):
    """The cocotb cases of module on the RTL in built, run in folder with env added. Returns the results file."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = get_runner("icarus").test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                        build_dir=built, test_dir=folder, testcase=cases,
                                        test_filter=test_filter, seed=seed,
                                        results_xml=str(folder / "results.xml"),
                                        extra_env={**env, "PYTHONPATH": str(spice.ROOT)},
                                        log_file=folder / "test.log")
    return Path(results)


def run_cases(out, module, env, cases=None, seed=1):
    """Build the RTL and run the cocotb cases of module in out, with env added. Returns the results file."""
    out = Path(out).resolve()
    return execute(out, build(out), module, env, cases, seed)


# ---------------------------------------------------------------------------
# cases and workers
# ---------------------------------------------------------------------------
def case_names(module=CASES):
    """The cases of module in the order cocotb finds them, by the same search of its names."""
    from cocotb._decorators import Parameterized, Test

    names = []
    for value in vars(importlib.import_module(module)).values():
        if isinstance(value, Test):
            names.append(value.name)
        elif isinstance(value, Parameterized):
            names += [test.name for test in value.generate_tests()]
    if not names:
        raise BenchError(f"{module} holds no cocotb case")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BenchError(f"{module} holds more than one case named {', '.join(twice)}")
    return names


def chosen(names, cases):
    """The cases named on the command line, in the module's order, or all of them."""
    if not cases:
        return list(names)
    unknown = [name for name in cases if name not in names]
    if unknown:
        raise BenchError(f"no case {', '.join(unknown)} in {CASES}")
    return [name for name in names if name in cases]


def groups(names, workers):
    """names shared among at most workers groups by COSTS, each group in the order of names.

    The costliest case goes first to the least loaded group, ties to the lower name and the first group, so
    the same names always give the same groups.
    """
    if workers < 1:
        raise BenchError(f"{workers} workers")
    loads, members = [0] * workers, [set() for _ in range(workers)]
    for name in sorted(names, key=lambda name: (-COSTS.get(name, COST), name)):
        index = loads.index(min(loads))
        members[index].add(name)
        loads[index] += COSTS.get(name, COST)
    return [[name for name in names if name in group] for group in members if group]


def pattern(module, group):
    """A cocotb test filter that matches the full names of group and nothing else."""
    return "^" + re.escape(module) + r"\.(" + "|".join(re.escape(name) for name in group) + ")$"


def simulate(out, models, cases, workers=WORKERS, seed=1):
    """The RTL built once and cases run in groups, one Icarus process a group. Returns the groups and their
    folders, each with its own results.xml, checks.jsonl and test.log."""
    out = Path(out).resolve()
    shares = groups(cases, workers)
    folders = [out / f"worker{index}" for index in range(1, len(shares) + 1)]
    for folder in folders:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "checks.jsonl").unlink(missing_ok=True)
        (folder / "results.xml").unlink(missing_ok=True)
    built = build(out)
    models = str(Path(models).resolve())

    # The runner raises SystemExit when a simulator fails. It is caught so that the error names the worker.
    def run(group, folder):
        env = {"LICKSTART_MODELS": models, "LICKSTART_CHECKS": str(folder / "checks.jsonl")}
        try:
            execute(folder, built, CASES, env, seed=seed, test_filter=pattern(CASES, group))
        except SystemExit as error:
            return f"{folder.name} ({', '.join(group)}) ended with status {error.code}, see {folder / 'test.log'}"
        return None

    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        errors = [error for error in pool.map(run, shares, folders) if error]
    if errors:
        raise BenchError("; ".join(errors))
    return shares, folders


# ---------------------------------------------------------------------------
# results
# ---------------------------------------------------------------------------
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


def outcomes(results):
    """Cases that cocotb found, ran and saw fail or raise, from one results file. A case left out by the
    filter is listed as skipped."""
    where = f"{results.parent.name}/{results.name}"
    if not results.is_file():
        raise BenchError(f"cocotb wrote no {where}")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise BenchError(f"{where} is garbled ({error})") from None
    found, ran, failed = [], [], []
    for test in tree.iter("testcase"):
        name = test.get("name")
        if not name:
            raise BenchError(f"{where} holds a case with no name")
        found.append(name)
        if test.find("skipped") is None:
            ran.append(name)
            if test.find("failure") is not None or test.find("error") is not None:
                failed.append(name)
    return found, ran, failed


def read_checks(path):
    path = Path(path)
    where = f"{path.parent.name}/{path.name}"
    if not path.is_file():
        raise BenchError(f"the cases wrote no checks ({where})")
    checks, figures = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"{where} line {number} is garbled: {line!r}") from error
        if "check" in entry:
            if "listed" in entry and not (isinstance(entry["listed"], str) and entry["listed"].strip()):
                raise BenchError(f"{where} line {number} is listed as a known miss with no pending key")
            checks.append(entry)
        elif "figure" in entry:
            figures[(entry["case"], entry["figure"])] = entry["value"]
        else:
            raise BenchError(f"{where} line {number} holds neither a check nor a figure")
    return checks, figures


def merge(names, shares, folders):
    """Checks, figures and failed cases of the workers, where the cases of each share ran in its folder.

    Every case of the shares must have run exactly once, and every case that cocotb found must be one of
    names. The checks are put in the order of names, so the report does not depend on the shares. A check
    under a name that is no case (a second part of one) stays behind the check before it.
    """
    where, failed, ranked, figures = {}, [], [], {}
    for worker, (share, folder) in enumerate(zip(shares, folders, strict=True)):
        found, ran, crashes = outcomes(folder / "results.xml")
        strange = [name for name in found if name not in names]
        if strange:
            raise BenchError(f"cocotb found {', '.join(strange)} in {folder.name}, which the bench did not")
        for name in ran:
            if name in where:
                raise BenchError(f"{name} ran twice, in {where[name]} and {folder.name}")
            if name not in share:
                raise BenchError(f"{name} ran in {folder.name}, which was not given it")
            where[name] = folder.name
        failed += crashes

        # A worker whose every case raised may have written no checks, and its failures still count.
        path = folder / "checks.jsonl"
        if not path.is_file() and ran and len(crashes) == len(ran):
            continue
        checks, values = read_checks(path)
        rank = -1
        for position, entry in enumerate(checks):
            rank = names.index(entry["case"]) if entry["case"] in names else rank
            ranked.append((rank, worker, position, entry))
        for key, value in values.items():
            if key in figures:
                raise BenchError(f"figure {key[1]} of {key[0]} was written by two workers")
            figures[key] = value

    missing = [name for share in shares for name in share if name not in where]
    if missing:
        raise BenchError(f"{', '.join(missing)} in no results file")
    checks = [entry for *_, entry in sorted(ranked, key=lambda item: item[:3])]
    return checks, figures, sorted(failed, key=names.index)


def tally(checks, failed_tests):
    """Failures and listed misses. A listed check that misses is no failure, a case that raised is one."""
    failures = sum(not entry["passed"] and "listed" not in entry for entry in checks) + len(failed_tests)
    return failures, sum(not entry["passed"] and "listed" in entry for entry in checks)


def report(checks, figures, failed_tests):
    width = max([16] + [len(entry["case"]) for entry in checks] + [len(name) for name in failed_tests])
    lines = [f"{'case':<{width}} {'check':<58} result"]
    for entry in checks:
        result = "pass" if entry["passed"] else "MISS" if "listed" in entry else "FAIL"
        listed = f"  (listed: {entry['listed']})" if "listed" in entry and not entry["passed"] else ""
        lines.append(f"{entry['case']:<{width}} {entry['check']:<58} {result}  {entry['detail']}{listed}")
    for name in failed_tests:
        lines.append(f"{name:<{width}} {'the case ran to its end':<58} FAIL")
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
    parser.add_argument("--workers", type=int, default=WORKERS, help="Icarus processes side by side")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        names = case_names()
        shares, folders = simulate(args.out, args.models, chosen(names, args.case), args.workers)
        checks, figures, failed_tests = merge(names, shares, folders)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if not checks:
        print("logic: no case ran", file=sys.stderr)
        return 1
    for folder, share in zip(folders, shares):
        print(f"{folder.name} ran {', '.join(share)}")
    print("\n".join(report(checks, figures, failed_tests)))
    failures, misses = tally(checks, failed_tests)
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    if ("reset", "unknown_outputs") in figures:
        print(f"unknown_outputs = {figures[('reset', 'unknown_outputs')]}")
    elif not args.case:
        print("logic: the reset case printed no unknown_outputs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
