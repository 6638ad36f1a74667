# ---------------------------------------------------------------------------
# flow.py  stock ORFS flow of the logic and its routed figures
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from lickstart import spice

CONFIG   = spice.ROOT / "flow" / "config.mk"
DESIGN   = "lickstart_logic"
PLATFORM = "asap7"
CORES    = 3

# ORFS corner names and the corners of the specification's rows
CORNERS = {"slow": "ss", "fast": "ff"}

# Reports under the flow's own folders
CORNER_REPORT = "6_corners.rpt"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

TIME_UNITS  = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
POWER_UNITS = {"Watts": 1.0, "W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12}
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    setup_s: float
    hold_s: float
    power_w: float


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def folders(work):
    """The flow's logs, reports and results folders under its WORK_HOME."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: Path(work) / name / tail for name in ("logs", "reports", "results")}


def run(work, cores, log):
    """The whole stock flow into work, its output in log. Returns the wall time in s."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no {PLATFORM} platform")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"LICKSTART_ROOT={spice.ROOT}",
               f"WORK_HOME={Path(work).resolve()}", f"NUM_CORES={cores}", "finish"]
    # A step that failed can leave its log behind, and make then takes it as done.
    shutil.rmtree(work, ignore_errors=True)
    Path(work).mkdir(parents=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow ended with status {status}, see {log}")
    return time.monotonic() - start


# ---------------------------------------------------------------------------
# reports
# ---------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is no JSON: {error}") from None


def time_unit(text, path):
    """Seconds of the report's time unit, from the 'time 1ps' line of report_units."""
    found = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path} gives {len(found)} time units, not one")
    match = re.fullmatch(rf"({NUMBER})?([a-z]+)", found[0])
    if not match or match[2] not in TIME_UNITS:
        raise FlowError(f"{path}: unknown time unit {found[0]!r}")
    return float(match[1] or 1) * TIME_UNITS[match[2]]


def corners(path):
    """{ORFS corner: Corner} from the final report's own corner file (flow/figures.tcl)."""
    text = read_text(path)
    unit = time_unit(text, path)
    parts = re.split(r"^corner (\S+)[ \t]*$", text, flags=re.MULTILINE)
    found = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise FlowError(f"{path}: corner {name} is given twice")
        sections = dict(zip(*[iter(re.split(r"^(slack max|slack min|power)[ \t]*$", body,
                                             flags=re.MULTILINE)[1:])] * 2))
        missing = [key for key in ("slack max", "slack min", "power") if key not in sections]
        if missing:
            raise FlowError(f"{path}, corner {name}: no {', '.join(missing)}")
        found[name] = Corner(setup_s=worst(sections["slack max"], path, name) * unit,
                             hold_s=worst(sections["slack min"], path, name) * unit,
                             power_w=power(sections["power"], path, name))
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise FlowError(f"{path} has no corner {', '.join(missing)}")
    return found


def worst(section, path, corner):
    """Least slack over the path groups of a report_checks -format slack_only table."""
    lines = [line for line in section.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1].strip()) != {"-"}:
        raise FlowError(f"{path}, corner {corner}: no slack table")
    slacks = []
    for line in lines[2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"{path}, corner {corner}: cannot read {line.strip()!r}")
        slacks.append(float(match[2]))
    return min(slacks)


def power(section, path, corner):
    """Total power in W from report_power's table, its unit read from the header."""
    header = re.search(r"Power \((\w+)\)", section)
    if not header or header[1] not in POWER_UNITS:
        raise FlowError(f"{path}, corner {corner}: report_power gives no known unit")
    lines = [line for line in section.splitlines() if line.startswith("Total")]
    if len(lines) != 1:
        raise FlowError(f"{path}, corner {corner}: {len(lines)} power totals, not one")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%\s*", lines[0])
    if not match:
        raise FlowError(f"{path}, corner {corner}: cannot read {lines[0].strip()!r}")
    return float(match[4]) * POWER_UNITS[header[1]]


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(path):
    """Violations left by the detailed router, from its own metrics."""
    return int(metric(read_json(path), "detailedroute__route__drc_errors", path))


def figures(work):
    """Every printed figure from the reports of a finished flow under work."""
    where = folders(work)
    found = corners(where["reports"] / CORNER_REPORT)
    final = read_json(where["logs"] / FINAL_METRICS)
    lines = [f"route_violations = {route_violations(where['logs'] / ROUTE_METRICS)}"]
    for name, corner in CORNERS.items():
        lines.append(f"setup_slack_{corner}_ps = {found[name].setup_s * 1e12:.6g}")
        lines.append(f"hold_slack_{corner}_ps = {found[name].hold_s * 1e12:.6g}")
    lines.append(f"area_um2 = {metric(final, 'finish__design__instance__area__stdcell', FINAL_METRICS):.6g}")
    lines.append(f"cells = {int(metric(final, 'finish__design__instance__count__stdcell', FINAL_METRICS))}")
    for name, corner in CORNERS.items():
        lines.append(f"power_{corner}_uw = {found[name].power_w * 1e6:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the stock ORFS flow, and its routed figures")
    parser.add_argument("--out", default="build/runs/flow")
    parser.add_argument("--cores", type=int, default=CORES, help="threads of the flow's tools")
    parser.add_argument("--reports", action="store_true", help="read the reports of an earlier run in --out")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    out = Path(args.out)
    work = out / "orfs"
    try:
        if not args.reports:
            out.mkdir(parents=True, exist_ok=True)
            wall = run(work, args.cores, out / "flow.log")
            print(f"# flow: {wall / 60:.1f} minutes on {args.cores} threads")
        lines = figures(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("# power: estimate of report_power at each corner, default switching activity")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
