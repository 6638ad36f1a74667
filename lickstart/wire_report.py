# ---------------------------------------------------------------------------
# wire_report.py  margins at doubled ring wire load, one table
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lickstart import spice

DOCUMENT = Path("doc") / "wire_loads.rst"
RING_WIRE = 2
CORNERS = ("tt", "ss", "ff")
HEADER = ["row", "where", "value", "unit", "netlist"]
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
STAMP = re.compile(r"^commit (\S.*)\ndate (\d{4}-\d\d-\d\d)\n?$")
RUN_NAME = re.compile(r"^([a-z]+)(?:-(tt|ss|ff))?$")
PENDING = spice.ROOT / "signoff" / "pending"
FAILED_KEY = "ring_wire_{bench}_{corner}"      # pending key of a bench's run that failed at a corner

# Benches whose decks hold no ring cell, so that ring_wire cannot move them
NO_RING = {"gate": "drives the clock gate from a stand-in for the ring's tap",
           "monitor": "feeds the counter front end from a pulse source"}

# Rows of these benches do not see the ring's wire load.
NOT_RING_WIRE = {"logic": "the logic bench runs the RTL around the loop model at no analog corner",
                 "flow": "the logic's flow is not built yet"}


class Unreadable(ValueError):
    pass


# ---------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str
    low: float = None
    high: float = None
    corners: tuple = CORNERS
    stretch: bool = False
    about: str = ""
    reason: str = ""

    def margin(self, value):
        """Distance inside the limit in the row's unit, negative outside it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


def every_row(path=spice.LIMITS):
    """Every row of the specification, in the order of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no {path}")
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise Unreadable(f"{path}: {error}") from None
    for corner in table.get("corner", []):
        if corner.get("params", {}).get("ring_wire") != 1:
            raise Unreadable(f"corner {corner.get('name')} does not set ring_wire = 1")
    found = []
    for entry in table.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise Unreadable(f"row {entry['name']} has no limit")
        found.append(Row(entry["name"], entry["figure"].split(".", 1)[0], entry.get("unit", ""), entry.get("min"),
                         entry.get("max"), tuple(entry.get("corners", CORNERS)), bool(entry.get("stretch")),
                         entry.get("about", ""), entry.get("reason", "")))
    if not found:
        raise Unreadable(f"{path} holds no row")
    return found


def rows(path=spice.LIMITS):
    """(ring-wire rows, {bench: [row names]} of the others) from the specification's rows."""
    found, others = [], {}
    for row in every_row(path):
        if row.bench in NOT_RING_WIRE:
            others.setdefault(row.bench, []).append(row.name)
        else:
            found.append(row)
    if not found:
        raise Unreadable(f"{path} holds no ring-wire row")
    return found, others


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def number(word, what):
    try:
        return spice.number(word, what)
    except spice.SimulationError as error:
        raise Unreadable(str(error)) from None


def place(where, ring_wire):
    """The corner of a values.csv 'where', which must be a plain corner at the given ring_wire."""
    corner, *changes = where.split()
    moved = {}
    for word in changes:
        pair = PAIR.match(word)
        if not pair:
            raise Unreadable(f"unparsed condition {word!r} in {where!r}")
        moved[pair[1]] = number(pair[2], pair[1])
    if ring_wire == 1:
        moved.setdefault("ring_wire", 1.0)
    if corner not in CORNERS or moved != {"ring_wire": ring_wire}:
        raise Unreadable(f"a figure at {where!r}, where {' or '.join(CORNERS)} at ring_wire = {ring_wire} was wanted")
    return corner


def values(path, ring_wire, wanted=None, netlists=("schematic",)):
    """{(row, corner): (value, unit)} of the wanted rows from a signoff spec/values.csv, each from one of the
    given netlists.

    A whole signoff run's table also holds the rows that are not ring-wire rows, at places of their own.
    """
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise Unreadable(f"{path} does not begin with the header {','.join(HEADER)}")
    found = {}
    for line in lines[1:]:
        if len(line) != len(HEADER):
            raise Unreadable(f"{path}: unparsed line {','.join(line)!r}")
        row, where, word, unit, netlist = line
        if wanted is not None and row not in wanted:
            continue
        if netlist not in netlists:
            raise Unreadable(f"{path}: {row} comes from a {netlist} netlist, not from {' or '.join(netlists)}")
        key = (row, place(where, ring_wire))
        if key in found:
            raise Unreadable(f"{path}: {row} at {key[1]} is given twice")
        found[key] = (number(word, f"{row} at {where}"), unit)
    return found


def stamp(path):
    """(commit, date) of a run, from the stamp that make writes beside its folder."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no {path}")
    found = STAMP.match(path.read_text())
    if not found:
        raise Unreadable(f"{path} is not 'commit ...' and 'date YYYY-MM-DD'")
    return found[1], found[2]


@dataclass
class Run:
    name: str
    bench: str
    corners: tuple
    code: int
    commit: str
    date: str
    wall_min: float
    cpu_min: float
    figures: dict


def minutes(path, code):
    """(wall, processor) minutes from the 'wall user system' seconds that GNU time wrote."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no {path}")

    # GNU time puts its own line about a non-zero status before the format's
    lines = path.read_text().strip().splitlines()
    if len(lines) == 2 and lines[0] == f"Command exited with non-zero status {code}":
        lines = lines[1:]
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) != 3:
        raise Unreadable(f"{path} is not 'wall user system' in seconds")
    wall, user, system = (number(word, str(path)) for word in words)
    return wall / 60, (user + system) / 60


def wire_run(folder, benches):
    """One run at ring_wire = 2, from a folder named BENCH (every corner) or BENCH-CORNER."""
    folder = Path(folder)
    found = RUN_NAME.match(folder.name)
    if not found:
        raise Unreadable(f"run folder {folder.name!r} is not named BENCH or BENCH-CORNER")
    bench, corner = found.groups()
    corners = (corner,) if corner else CORNERS
    status = Path(f"{folder}.status")
    if not status.is_file():
        raise Unreadable(f"no {status}: the run did not finish")
    code = status.read_text().strip()
    if code not in ("0", "1"):
        raise Unreadable(f"signoff sim in {folder} ended with status {code!r}")
    figures = values(folder / "spec" / "values.csv", RING_WIRE)
    for name, where in figures:
        if benches.get(name) != bench or where not in corners:
            raise Unreadable(f"{folder} holds {name} at {where}, which is not a figure of bench {bench} at "
                             f"{listed(corners)}")
    commit, date = stamp(f"{folder}.stamp")
    return Run(folder.name, bench, corners, int(code), commit, date, *minutes(f"{folder}.time", code), figures)


def pending(path=PENDING):
    """{key: reason} of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no {path}")
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def base_values(path, wanted):
    """Figures at ring_wire = 1: a signoff run's report.json, or a signoff sim folder."""
    path = Path(path)
    if path.suffix == ".json":
        try:
            report = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise Unreadable(f"{path}: {error}") from None
        if not isinstance(report, dict) or "spec" not in report.get("checks", {}):
            raise Unreadable(f"{path} holds no spec check")
        path = path.parent
    elif not path.is_dir():
        raise Unreadable(f"no {path}")
    return values(path / "spec" / "values.csv", 1, wanted)


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
@dataclass
class Line:
    row: Row
    corner: str
    base: float = None      # None where the bench's run failed at the corner
    wire: float = None

    @property
    def failed(self):
        return self.base is None or self.wire is None

    @property
    def missed(self):
        return self.wire is not None and self.row.margin(self.wire) < 0

    @property
    def change(self):
        return self.row.margin(self.wire) - self.row.margin(self.base)


def failed_corners(found_rows, base, wire, listed_rows):
    """{(bench, corner): reason} where the pending list names a bench's run that failed at a corner, and no
    row of the bench has a figure there at ring_wire = 1 or at 2."""
    failed = {}
    for bench in dict.fromkeys(row.bench for row in found_rows):
        for corner in CORNERS:
            held = [row for row in found_rows if row.bench == bench and corner in row.corners]
            key = FAILED_KEY.format(bench=bench, corner=corner)
            if not held or key not in listed_rows:
                continue
            empty = [not any((row.name, corner) in figures for row in held) for figures in (base, wire)]
            if not any(empty):
                raise Unreadable(f"the pending row {key} names a failed run, but bench {bench} has every figure "
                                 f"at {corner}: remove the row")
            failed[bench, corner] = listed_rows[key]
    return failed


def judge(found_rows, base, wire, failed):
    """A Line for each ring-wire row at each of its corners; a missing figure or unit fails."""
    lines, missing = [], []
    for row in found_rows:
        for corner in row.corners:
            pair = []
            for name, figures in (("ring_wire = 1", base), (f"ring_wire = {RING_WIRE}", wire)):
                if (row.name, corner) not in figures:
                    if (row.bench, corner) in failed and not any((other.name, corner) in figures
                                                                 for other in found_rows
                                                                 if other.bench == row.bench):
                        pair.append(None)
                    else:
                        missing.append(f"{row.name} at {corner}, {name}")
                    continue
                value, unit = figures[row.name, corner]
                if unit != row.unit:
                    raise Unreadable(f"{row.name} at {corner}, {name}, is in {unit!r}, not {row.unit!r}")
                pair.append(value)
            if len(pair) == 2:
                lines.append(Line(row, corner, *pair))
    if missing:
        raise Unreadable("no figure for " + "; ".join(missing))
    return lines


def check_status(runs, found_rows):
    """An exit status of 1 must come from a missed row or a row without a figure at one of the run's corners.

    signoff sim also judges a row with corners of its own at the corners it is given, where it may find the
    figure implausible (power at ss) and leave it out.
    """
    for run in runs:
        held = [row for row in found_rows if row.bench == run.bench and not row.stretch]
        missed = any(row.margin(run.figures[row.name, corner][0]) < 0
                     for row in held for corner in run.corners if (row.name, corner) in run.figures)
        lacking = any((row.name, corner) not in run.figures for row in held for corner in run.corners)
        if run.code == 1 and not (missed or lacking):
            raise Unreadable(f"signoff sim of {run.name} ended with status 1, though every figure meets its limit")


def shown(value):
    text = f"{value:.4g}"
    return "0" if re.fullmatch(r"-?0(\.0*)?", text) else text


def signed(value):
    text = shown(value)
    return text if text == "0" or text.startswith("-") else "+" + text


def simple_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(word.ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(word).ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(out + [rule])


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78)


def listed(names):
    names = list(names)
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else names[0]


def cells(line):
    """The table's figures at 1 and 2, change and outcome of a line."""
    base = "failed" if line.base is None else shown(line.base)
    if line.wire is None:
        return [base, "failed", "failed", "failed"]
    outcome = "missed" if line.missed else "met"
    return [base, shown(line.wire), "failed" if line.base is None else signed(line.change), outcome]


def document(lines, others, runs, base_run, failed):
    banner = "\n".join([".. " + "-" * 75,
                        ".. wire_loads.rst  margins at doubled ring wire load",
                        ".. " + "-" * 75,
                        ".. Written by 'make wire-report' (python3 -m lickstart.wire_report), not by hand."])
    title = "lickstart at doubled ring wire load"
    excluded = ""
    if others:
        groups = listed(f"the {bench} rows ({listed(names)})" for bench, names in others.items())
        excluded = (f"{groups[0].upper()}{groups[1:]} are not ring-wire rows, because "
                    f"{listed(NOT_RING_WIRE[bench] for bench in others)}.")
    benches = [bench for bench in dict.fromkeys(run.bench for run in runs) if bench in NO_RING]
    reasons = [f"the {bench} bench {NO_RING[bench]}" for bench in benches]
    unmoved = f"The {listed(benches)} bench{'es' * (len(benches) > 1)}" if benches else ""
    missed = [line for line in lines if line.missed]
    voided = [f"Run {run.name}" for run in runs if not run.figures and len(run.corners) > 1]
    dates = sorted({run.date for run in runs})
    parts = [banner, "", "=" * len(title), title, "=" * len(title), "",
             "1 Conditions", "============", "",
             paragraph("""No analog block of lickstart is drawn, so the gated ring's estimated wire load is
                       doubled to stand in for its layout. Every wire load in the ring's leaf cells is
                       ``cwire*cscale*ring_wire``, which covers the stage outputs and inner nets, the coarse
                       slices and their code inverters, the taps and the clock driver. ``ring_wire`` is 1 at
                       every corner of the sign-off and 2 in these runs, and every other block is unchanged."""),
             "",
             paragraph(f"""Every figure comes from ngspice on the schematics, and the model rows from the
                       phase-domain model whose block fits and noise sources the model bench measures again on
                       transistors at the doubled load. Jitter is an estimate from simulated sensitivities and
                       device noise. {excluded}"""), "",
             *([paragraph(f"""{unmoved} hold no ring cell ({listed(reasons)}), so ``ring_wire`` cannot move
                          their figures. They are run all the same, as every bench that bears on a row
                          is."""), ""] if reasons else []),
             "2 Margins", "=========", "",
             paragraph(f"""The following table gives each ring-wire row at each of its corners at
                       ``ring_wire`` = 1 and {RING_WIRE}. The margin is the figure's distance inside its limit
                       in the row's unit (the limit less the figure for a maximum, the figure less the limit
                       for a minimum), and the change is the margin at {RING_WIRE} less that at 1, so a
                       negative change is lost margin. A row with its own corners appears at those alone,
                       and the last column says whether the figure at {RING_WIRE} meets the limit."""), "",
             simple_table(["row", "limit", "unit", "corner", "ring_wire 1", f"ring_wire {RING_WIRE}", "change",
                           f"at {RING_WIRE}"],
                          [[line.row.name + " (stretch)" * line.row.stretch, line.row.limit, line.row.unit,
                            line.corner, *cells(line)] for line in lines]), "",
             "3 Runs", "======", "",
             paragraph(f"""Each run is ``signoff sim signoff/lickstart.toml BENCH --corner CORNERS
                       --at ring_wire={RING_WIRE}`` ({listed(dates)}), at every corner in one run or, for a
                       bench named with its corner, at that corner alone. The figures at ``ring_wire`` = 1
                       come from {base_run}. The following table gives the commit of each run at {RING_WIRE},
                       its wall time and the processor time of signoff and every process it started."""), "",
             simple_table(["run", "commit", "date", "minutes", "processor minutes"],
                          [[run.name, run.commit, run.date, f"{run.wall_min:.1f}", f"{run.cpu_min:.1f}"]
                           for run in runs]), "",
             *([paragraph(f"""{listed(voided)} gave no figure, because one of {'its' if len(voided) == 1
                          else 'their'} corners failed and signoff then gives a row no figure at any corner. The
                          corners that ran through were run again alone."""), ""] if voided else []),
             paragraph(f"""The runs at ``ring_wire`` = {RING_WIRE} took {sum(run.cpu_min for run in runs):.0f}
                       processor minutes in all."""), "",
             "4 Rows missed", "=============", ""]
    if missed:
        parts += ["The following rows miss their limit at the doubled load::", ""]
        parts += [f"   {line.row.name}{' (stretch)' * line.row.stretch} at {line.corner}: {line.wire:.6g} "
                  f"{line.row.unit} ({line.row.limit}), against "
                  + ("no figure at ring_wire = 1" if line.base is None else
                     f"{line.base:.6g} at ring_wire = 1, which "
                     + ("misses it too" if line.row.margin(line.base) < 0 else "meets it")) for line in missed]
    else:
        parts.append(paragraph(f"Every ring-wire row that was measured meets its limit at ``ring_wire`` = "
                               f"{RING_WIRE}."))
    if failed:
        parts += ["", "The following runs failed, so their rows have no figure where the table says so::", ""]
        parts += [f"   {bench} at {corner}: {reason}" for (bench, corner), reason in failed.items()]
    return "\n".join(parts) + "\n"


def base_described(paths, commit, date):
    """The sentence's words for the runs at ring_wire = 1."""
    reports = [path for path in paths if Path(path).suffix == ".json"]
    folders = [path for path in paths if Path(path).suffix != ".json"]
    parts = []
    if reports:
        if not (commit and date):
            raise Unreadable(f"give the commit and date of the run of {reports[0]} (--base-commit, --base-date)")
        parts.append(f"the signoff run of {commit} ({date})")
    if folders:
        stamps = [stamp(f"{Path(path)}.stamp") for path in folders]
        commits = listed(sorted({one for one, _ in stamps}))
        dates = listed(sorted({one for _, one in stamps}))
        parts.append(f"the same ``signoff sim`` runs without ``--at`` at commit {commits} ({dates})")
    return listed(parts)


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="margins of every ring-wire row at ring_wire = 2, one table")
    parser.add_argument("--base", action="append", default=[], type=Path,
                        help="a signoff run's report.json, or a signoff sim folder at ring_wire = 1")
    parser.add_argument("--base-commit", default=None, help="commit of the run of a report.json")
    parser.add_argument("--base-date", default=None, help="date of the run of a report.json")
    parser.add_argument("--wire", action="append", default=[], type=Path,
                        help="a signoff sim folder at ring_wire = 2, named BENCH or BENCH-CORNER")
    parser.add_argument("--limits", type=Path, default=spice.LIMITS, help="the specification's limits")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the pending list")
    parser.add_argument("--out", type=Path, default=DOCUMENT, help="document to write")
    args = parser.parse_args(argv)

    try:
        if not args.base or not args.wire:
            raise Unreadable("give at least one --base and one --wire")
        found_rows, others = rows(args.limits)
        benches = {row.name: row.bench for row in found_rows}
        base, wire, runs = {}, {}, []
        for path in args.base:
            for key, value in base_values(path, benches).items():
                if key in base:
                    raise Unreadable(f"{key[0]} at {key[1]} at ring_wire = 1 is given by two runs")
                base[key] = value
        for folder in args.wire:
            run = wire_run(folder, benches)
            if set(run.figures) & set(wire):
                raise Unreadable(f"{folder} repeats figures of another run")
            wire.update(run.figures)
            runs.append(run)

        # A run whose one failed corner left every corner without figures is kept in the list, so its
        # corners may be run again alone.
        order = list(dict.fromkeys(run.bench for run in runs))
        unknown = sorted({row.bench for row in found_rows} - set(order))
        if unknown:
            raise Unreadable(f"no run at ring_wire = {RING_WIRE} of bench {listed(unknown)}")
        found_rows.sort(key=lambda row: order.index(row.bench))

        failed = failed_corners(found_rows, base, wire, pending(args.pending))
        lines = judge(found_rows, base, wire, failed)
        check_status(runs, found_rows)
        text = document(lines, others, runs, base_described(args.base, args.base_commit, args.base_date), failed)
    except Unreadable as error:
        print(f"wire_report: {error}", file=sys.stderr)
        return 1

    args.out.write_text(text)
    missed = [line for line in lines if line.missed]
    print(f"wire_report: {len(lines)} figures from {len(runs)} runs, {len(missed)} outside their limit, "
          f"{len(failed)} failed corners listed as pending; written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
