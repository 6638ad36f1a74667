# ---------------------------------------------------------------------------
# datasheet.py  electrical characteristics table from a signoff run
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from lickstart import spice
from lickstart.wire_report import Unreadable, every_row, listed, shown, values

DOCUMENT = Path("doc") / "datasheet.rst"
BEGIN = ".. begin generated: characteristics"
END = ".. end generated: characteristics"
DATE = re.compile(r"^\d{4}-\d\d-\d\d$")
NAME = re.compile(r"^[\w.-]+$")
NO_BENCH = re.compile(r"^there is no \[\[bench\]\] named (\w+) yet$")
TYPICAL = "tt"

# What a bench's figures come from. The model and logic benches run the loop model (the logic's RTL in
# Icarus around it), whose block fits come from schematic runs; the others take the netlist of the run.
SOURCES = {"model": "model", "logic": "model", "flow": "stock flow"}
NETLISTS = ("schematic", "configured", "extracted")


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
@dataclass
class Line:
    row: object
    figures: dict          # {corner: value}, empty for a row that was not run
    source: str
    not_run: str = ""      # why the report did not run the row

    @property
    def single(self):
        return len(self.row.corners) == 1

    @property
    def missed(self):
        return [corner for corner, value in self.figures.items() if self.row.margin(value) < 0]


def load_report(path):
    """The report's spec items by row name and its figures section; a report without them fails."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no report {path}")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Unreadable(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise Unreadable(f"{path} is not a signoff report")
    if not isinstance(report.get("figures"), dict):
        raise Unreadable(f"{path} has no figures section")
    if not isinstance(report.get("not_run"), list):
        raise Unreadable(f"{path} does not list the checks it did not run")
    spec = report.get("checks", {}).get("spec")
    if "spec" in report["not_run"]:
        return {}, report["figures"], True
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise Unreadable(f"{path} holds no spec check with items")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise Unreadable(f"{path}: unparsed spec item {item!r}")
        items[item["name"]] = item
    return items, report["figures"], False


def reported(figures, name):
    """The worst figure of a row in the report's figures section, or None where it has none."""
    keys = [key for key in (f"spec.{name}", f"spec.{name}.schematic") if key in figures]
    if len(keys) > 1:
        raise Unreadable(f"the report's figures give {name} twice")
    if not keys:
        return None
    value = figures[keys[0]]
    if isinstance(value, dict):
        value = value.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Unreadable(f"the report's figure {keys[0]} is {value!r}, not a number")
    return float(value)


def not_run_reason(items, name, skipped):
    """Why the report says a row was not run, or '' where it does not say so."""
    if skipped:
        return "the run left the spec check out"
    item = items.get(name)
    found = NO_BENCH.match(item.get("text", "")) if item else None
    return f"no {found[1]} bench in the run" if found else ""


def lines(report_path, limits_path=spice.LIMITS):
    """A Line for every row of the limits file, from a signoff report.json and the spec/values.csv beside it."""
    found_rows = every_row(limits_path)
    items, figures, skipped = load_report(report_path)
    table = Path(report_path).parent / "spec" / "values.csv"
    wanted = {row.name for row in found_rows}
    per_corner = {} if skipped else values(table, 1, wanted, NETLISTS)
    netlists = {}
    if not skipped:
        with open(table, newline="") as stream:
            for name, *_, netlist in list(csv.reader(stream))[1:]:
                netlists[name] = netlist

    out = []
    for row in found_rows:
        held = {corner: per_corner[row.name, corner] for corner in row.corners if (row.name, corner) in per_corner}
        worst = reported(figures, row.name)
        if not held:
            reason = not_run_reason(items, row.name, skipped)
            if not reason:
                text = items.get(row.name, {}).get("text", "no item")
                raise Unreadable(f"no figure of {row.name} in {table}, and the report does not say that it was not "
                                 f"run ({text})")
            if worst is not None:
                raise Unreadable(f"the report gives {row.name} a figure but {table} has none")
            out.append(Line(row, {}, SOURCES.get(row.bench, "not run"), reason))
            continue

        missing = [corner for corner in row.corners if corner not in held]
        if missing:
            raise Unreadable(f"no figure of {row.name} at {listed(missing)} in {table}")
        for corner, (value, unit) in held.items():
            if unit != row.unit:
                raise Unreadable(f"{row.name} at {corner} is in {unit!r}, not {row.unit!r}")
        if worst is None:
            raise Unreadable(f"the report's figures section has no figure of {row.name}")
        if not any(math.isclose(worst, value, rel_tol=1e-6, abs_tol=1e-12) for value, _ in held.values()):
            raise Unreadable(f"the report gives {row.name} as {worst:g}, which is none of its figures in {table}")
        kind = SOURCES.get(row.bench, netlists.get(row.name))
        out.append(Line(row, {corner: value for corner, (value, _) in held.items()}, kind))
    return out


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def spread(line):
    """(min, typ, max) cells of a line. A row judged at one corner gives its figure under typ at tt and on the
    side of its limit elsewhere."""
    if line.not_run:
        return ("not run",) * 3
    if line.single:
        (corner, value), = line.figures.items()
        cells = ["", "", ""]
        place = 1 if corner == TYPICAL else 2 if line.row.high is not None else 0
        cells[place] = shown(value)
        return tuple(cells)
    numbers = list(line.figures.values())
    typical = shown(line.figures[TYPICAL]) if TYPICAL in line.figures else ""
    return shown(min(numbers)), typical, shown(max(numbers))


def corners_cell(line):
    if line.single:
        return f"{line.row.corners[0]} only"
    return ", ".join(line.row.corners)


def result(line):
    if line.not_run:
        return "not run"
    if line.missed:
        return f"missed at {listed(line.missed)}"
    return "met"


def limit_cell(row):
    return row.limit + (" (stretch)" if row.stretch else "")


def grid_table(header, rows, widths):
    """An rst grid table whose columns wrap at the given widths (None: as wide as the widest cell)."""
    wrapped = [[textwrap.wrap(str(cell), width, break_on_hyphens=False) if width and cell else [str(cell)]
                for cell, width in zip(line, widths)] for line in [header] + rows]
    sizes = [max(len(text) for line in wrapped for text in line[column]) for column in range(len(header))]
    rule = "+" + "+".join("-" * (size + 2) for size in sizes) + "+"
    out = [rule]
    for index, line in enumerate(wrapped):
        height = max(len(cell) for cell in line)
        for level in range(height):
            words = [cell[level] if level < len(cell) else "" for cell in line]
            out.append("| " + " | ".join(word.ljust(size) for word, size in zip(words, sizes)) + " |")
        out.append(rule.replace("-", "=") if index == 0 else rule)
    return "\n".join(out)


def literals(names):
    return listed(f"``{name}``" for name in names)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78, break_on_hyphens=False)


def generated(found, run_name, run_date):
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Corners", "Result", "Source"]
    rows = [[f"{line.row.about} ({line.row.name})", *spread(line), line.row.unit, limit_cell(line.row),
             corners_cell(line), result(line), f"{line.row.bench} bench, {line.source}"] for line in found]
    widths = [44, None, None, None, 11, None, None, 14, 14]     # wrapped columns
    text = [paragraph(f"The following table is generated by ``make datasheet`` from the signoff run of commit "
                      f"{run_name} ({run_date}). Min and max are taken over the corners at which a row is judged, "
                      f"and typ is the figure at tt. A row judged at one other corner gives its figure on the side "
                      f"that its limit bounds."),
            "", grid_table(header, rows, widths)]

    # rows at one corner, by reason
    single = {}
    for line in found:
        if line.single and not line.not_run:
            single.setdefault((line.row.corners[0], line.row.reason), []).append(line.row.name)
    if single:
        text += ["", "The following rows are judged at one corner only:", ""]
        for (corner, reason), names in single.items():
            because = f", because {reason}" if reason else ""
            text.append(paragraph(f"* {literals(names)} at {corner}{because}.").replace("\n", "\n  "))

    # rows not run
    absent = {}
    for line in found:
        if line.not_run:
            absent.setdefault(line.not_run, []).append(line.row.name)
    for reason, names in absent.items():
        text += ["", paragraph(f"The rows {literals(names)} were not run in this signoff run ({reason}).")]
    return "\n".join(text) + "\n"


def insert(document, block):
    """The document with the text between its two markers replaced by block; nothing else moves."""
    lines_in = document.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines_in) if line.rstrip("\r\n") == BEGIN]
    ends = [index for index, line in enumerate(lines_in) if line.rstrip("\r\n") == END]
    if len(starts) != 1 or len(ends) != 1:
        raise Unreadable(f"the document must hold exactly one {BEGIN!r} and one {END!r} line")
    if ends[0] < starts[0]:
        raise Unreadable(f"{END!r} comes before {BEGIN!r}")
    head, tail = lines_in[:starts[0] + 1], lines_in[ends[0]:]
    return "".join(head) + "\n" + block + "\n" + "".join(tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="electrical characteristics of the datasheet from a signoff run")
    parser.add_argument("report", type=Path, help="report.json of a signoff run, with spec/values.csv beside it")
    parser.add_argument("--run-name", required=True, help="the commit of the run")
    parser.add_argument("--run-date", required=True, help="the date of the run, YYYY-MM-DD")
    parser.add_argument("--limits", type=Path, default=spice.LIMITS)
    parser.add_argument("--doc", type=Path, default=spice.ROOT / DOCUMENT)
    args = parser.parse_args(argv)
    try:
        if not NAME.match(args.run_name):
            raise Unreadable(f"run name {args.run_name!r} is not a commit or a plain name")
        if not DATE.match(args.run_date):
            raise Unreadable(f"run date {args.run_date!r} is not YYYY-MM-DD")
        if not args.doc.is_file():
            raise Unreadable(f"no {args.doc}")
        found = lines(args.report, args.limits)
        text = insert(args.doc.read_text(), generated(found, args.run_name, args.run_date))
    except Unreadable as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    args.doc.write_text(text)
    missed = [line.row.name for line in found if line.missed]
    print(f"datasheet: {len(found)} rows from {args.report}, {sum(bool(line.not_run) for line in found)} not run, "
          f"{len(missed)} missed; written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
