# ---------------------------------------------------------------------------
# crossings.py  block figures at the corner crossings, one table
# ---------------------------------------------------------------------------
import argparse
import datetime
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lickstart import spice

TABLE = Path("doc") / "runs" / "crossings.rst"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
DEFINITION = re.compile(r"^(\w+)=(\w+):(\S+)$")


class Unreadable(ValueError):
    pass


class Failed(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    at: spice.Corner


@dataclass
class Run:
    block: str
    crossing: str
    figures: dict = field(default_factory=dict)
    fault: str = ""
    status: str = ""


@dataclass(frozen=True)
class Limit:
    row: str
    low: float = None
    high: float = None

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    @property
    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


# ---------------------------------------------------------------------------
# definitions
# ---------------------------------------------------------------------------
def crossing(text):
    """A crossing from 'NAME=CORNER:NAME=VALUE,...'."""
    found = DEFINITION.match(text.strip())
    if not found:
        raise Unreadable(f"crossing {text!r} is not NAME=CORNER:NAME=VALUE,...")
    name, corner, moves = found.groups()
    try:
        return Crossing(name, spice.crossing(spice.corners()[corner], [moves]))
    except KeyError:
        raise Unreadable(f"crossing {name}: there is no corner {corner!r}") from None
    except spice.SimulationError as error:
        raise Unreadable(f"crossing {name}: {error}") from None


def limits(path=spice.LIMITS):
    """{figure: [Limit]} from the specification rows that hold at every corner and gate something."""
    with open(path, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    found = {}
    for row in rows:
        if "corners" in row or row.get("stretch"):
            continue
        found.setdefault(row["figure"], []).append(Limit(row["name"], row.get("min"), row.get("max")))
    return found


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------
def number(word, name):
    try:
        return spice.number(word, name)
    except spice.SimulationError as error:
        raise Unreadable(str(error)) from None


def driver_figures(text):
    """{name: value} from a driver's output, in which every line is a comment or 'name = number'."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        found = FIGURE.match(line)
        if not found:
            raise Unreadable(f"unparsed line {line!r}")
        if found[1] in figures:
            raise Unreadable(f"{found[1]} printed twice")
        figures[found[1]] = number(found[2], found[1])
    return figures


def signoff_figures(text, bench, at):
    """{name: value} from the output of 'signoff sim' for one bench at one point.

    The summary line of a run that failed gives signoff's reason, which is raised.
    """
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("row ") or line.startswith("Not a sign-off."):
            continue
        label, colon, rest = line.partition(": ")
        if not colon or label.split()[0] != bench:
            raise Unreadable(f"unparsed line {line!r}")
        summaries.append((label.split()[1:], rest))
    if len(summaries) != 1:
        raise Unreadable(f"{len(summaries)} summary lines for bench {bench}, where one was expected")
    (corner, *changes), rest = summaries[0]

    # the point that signoff ran must be the crossing
    moved = {}
    for word in changes:
        pair = PAIR.match(word)
        if not pair:
            raise Unreadable(f"unparsed condition {word!r} of bench {bench}")
        moved[pair[1]] = number(pair[2], pair[1])
    if corner != at.name or moved != {name: at.value(name) for name in at.moved}:
        shown = " ".join([corner] + changes)
        raise Unreadable(f"signoff ran bench {bench} at {shown}, not at {at.label}")

    words = rest.split(", ")
    if not all(PAIR.match(word) for word in words):
        raise Failed(rest)
    figures = {}
    for word in words:
        name, value = PAIR.match(word).groups()
        if name in figures:
            raise Unreadable(f"{name} printed twice")
        figures[name] = number(value, name)
    return figures


def read(runs, block, place, signoff):
    """The run of block at one crossing, from its .out, .err and .status files under runs."""
    run = Run(block, place.name)
    paths = {kind: Path(runs) / place.name / f"{block}.{kind}" for kind in ("out", "err", "status")}
    if not all(path.is_file() for path in paths.values()):
        run.fault = "the run did not finish (no exit status or output)"
        return run
    status = paths["status"].read_text().strip()
    errors = [line.strip() for line in paths["err"].read_text().splitlines() if line.strip()]
    reason = f": {errors[-1]}" if errors else ""
    if not re.fullmatch(r"\d+", status):
        run.fault = f"unreadable exit status {status!r}"
        return run

    # signoff sim exits 1 when a row is missed, so its summary line decides
    run.status = status
    if status not in (("0", "1") if signoff else ("0",)):
        run.fault = f"exit status {status}{reason}"
        return run
    try:
        text = paths["out"].read_text()
        run.figures = signoff_figures(text, block, place.at) if signoff else driver_figures(text)
    except Unreadable as error:
        run.fault = str(error)
        return run
    except Failed as error:
        run.fault = f"signoff: {error}"
        return run
    if not run.figures:
        run.fault = f"no figure printed{reason}"
    return run


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
@dataclass
class Table:
    rows: list          # (figure, limit text, [cell for each crossing])
    faults: list        # lines for the failure list
    misses: list
    missing: list


def judge(blocks, places, runs, bounds):
    """Rows of the table. runs is {(block, crossing): Run} and bounds {figure: [Limit]}."""
    rows, faults, misses, missing = [], [], [], []
    for block in blocks:
        names = []
        for place in places:
            names += [name for name in runs[block, place.name].figures if name not in names]
        names += [figure.split(".", 1)[1] for figure in bounds
                  if figure.startswith(f"{block}.") and figure.split(".", 1)[1] not in names]

        # broken limits of each run, and an exit status of 1 that none of them explains
        broken = {}
        for place in places:
            run = runs[block, place.name]
            broken[place.name] = {name: [limit.row for limit in bounds.get(f"{block}.{name}", []) if not limit.holds(value)]
                                  for name, value in run.figures.items()}
            if not run.fault and run.status == "1" and not any(broken[place.name].values()):
                run.fault = "signoff sim exited 1, though no figure missed its limit"
            if run.fault:
                faults.append(f"{block} at {place.name}: {run.fault}")

        if not names:
            rows.append((f"{block} (no figure)", "", ["FAILED"] * len(places)))
            continue
        for name in names:
            figure = f"{block}.{name}"
            cells = []
            for place in places:
                run = runs[block, place.name]
                if run.fault:
                    cells.append("FAILED")
                elif name not in run.figures:
                    cells.append("MISSING")
                    missing.append(f"{figure} at {place.name}")
                else:
                    value, rows_missed = run.figures[name], broken[place.name][name]
                    cells.append(f"{value:.4g}" + " MISS" * bool(rows_missed))
                    misses += [f"{figure} at {place.name}: {value:.6g} (row {row})" for row in rows_missed]
            rows.append((figure, ", ".join(limit.text for limit in bounds.get(figure, [])), cells))
    return Table(rows, faults, misses, missing)


def simple_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(word.ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(word).ljust(width) for word, width in zip(line, widths)).rstrip() for line in rows]
    return "\n".join(lines + [rule])


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78)


def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else names[0]


def how(signoff_benches, drivers):
    """Which benches ran through signoff sim and which through their drivers, as a sentence."""
    parts = []
    for names, means in ((signoff_benches, "``signoff sim``"), (drivers, "their own drivers" if len(drivers) > 1 else "its own driver")):
        if names:
            plural = len(names) > 1
            parts.append((f"the {listed(names)} bench{'es' * plural}", "were" if plural else "was", means))
    sentence = f"{parts[0][0]} {parts[0][1]} run through {parts[0][2]}"
    if len(parts) > 1:
        sentence += f", and {parts[1][0]} through {parts[1][2]}"
    return sentence[0].upper() + sentence[1:] + "."


def document(places, signoff_benches, drivers, table, date, commit):
    banner = "\n".join([".. " + "-" * 75,
                        ".. crossings.rst  block benches at the corner crossings",
                        ".. " + "-" * 75,
                        ".. Written by 'make crossings' (python3 -m lickstart.crossings), not by hand."])
    title = "lickstart corner crossings"
    parts = [banner, "", "=" * len(title), title, "=" * len(title), "",
             "1 Runs", "======", "",
             paragraph(f"""Each block's shortest bench was run once at every crossing below, in ngspice on
                       {date} at commit {commit}. Every figure comes from the schematics, since no layout is
                       drawn. {how(signoff_benches, drivers)}"""), "",
             "The crossings are listed in the following table.", "",
             simple_table(["crossing", "corner", "moved from the corner"],
                          [[place.name, place.at.name, place.at.label.split(" with ", 1)[1]] for place in places]), "",
             "2 Figures", "=========", "",
             paragraph("""The following table gives every figure that the benches printed, with one column
                       for each crossing. The limit is that of the specification's row for the figure, where
                       it has one. MISS marks a figure outside its limit, FAILED a run that did not finish or
                       printed a line that could not be read, and MISSING a figure that a run left out."""), "",
             simple_table(["figure", "limit"] + [place.name for place in places],
                          [[figure, limit or "", *cells] for figure, limit, cells in table.rows]), "",
             "3 Failures and misses", "=====================", ""]
    problems = table.faults + [f"{item}: missing" for item in table.missing] + [f"{item}: missed" for item in table.misses]
    if problems:
        parts += ["The following runs failed or missed a limit::", ""] + [f"   {line}" for line in problems]
    else:
        parts.append(paragraph("Every run finished and printed every figure, and no figure missed its limit."))
    return "\n".join(parts) + "\n"


def commit_of(root=spice.ROOT, table=TABLE):
    """The checked-out commit, and whether tracked files other than the table differ from it."""
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise Unreadable(f"git gave no commit: {head.stderr.strip()}")
    changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no", "--", ".",
                              f":!{table.as_posix()}"], capture_output=True, text=True)
    if changed.returncode != 0:
        raise Unreadable(f"git status failed: {changed.stderr.strip()}")
    return head.stdout.strip() + " with uncommitted changes" * bool(changed.stdout.strip())


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="collect the crossing runs' figures into one table")
    parser.add_argument("runs", type=Path, help="run folder of make crossings")
    parser.add_argument("table", type=Path, help="reStructuredText table to write")
    parser.add_argument("--crossing", action="append", default=[], metavar="NAME=CORNER:NAME=VALUE,...")
    parser.add_argument("--bench", action="append", default=[], help="a bench run through signoff sim")
    parser.add_argument("--driver", action="append", default=[], help="a bench run through its driver")
    parser.add_argument("--date", default=None, help="run date, today when not given")
    parser.add_argument("--commit", default=None, help="commit, that of the checkout when not given")
    args = parser.parse_args(argv)

    try:
        places = [crossing(text) for text in args.crossing]
        if not places or not args.bench + args.driver:
            raise Unreadable("no crossing or no bench was given")
        commit = args.commit or commit_of()
    except Unreadable as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    date = args.date or datetime.date.today().isoformat()

    blocks = args.bench + args.driver
    runs = {(block, place.name): read(args.runs, block, place, block in args.bench) for block in blocks for place in places}
    table = judge(blocks, places, runs, limits())
    args.table.write_text(document(places, args.bench, args.driver, table, date, commit))

    print(f"crossings: {len(runs)} runs, {len(table.faults)} failed, {len(table.missing)} figures missing, "
          f"{len(table.misses)} misses; table in {args.table}")
    for line in table.faults + table.missing + table.misses:
        print(f"  {line}")
    return 1 if table.faults or table.missing or table.misses else 0


if __name__ == "__main__":
    sys.exit(main())
