# ---------------------------------------------------------------------------
# output_load.py  gate and duty figures at each ck_tx load and route
# ---------------------------------------------------------------------------
import argparse
import datetime
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lickstart import crossings, spice
from lickstart.benches import duty, gate

DOCUMENT = Path("doc") / "limits.rst"
CORNERS = ("tt", "ss", "ff")
TITLE = "Output load"

# figures each bench must print, and the specification rows they are held to
FIGURES = {"gate": ("min_pulse_pct",), "duty": ("min_pct", "max_pct", "seeds")}
ROWS = {"gate.min_pulse_pct": "gate_pulse", "duty.min_pct": "duty_low", "duty.max_pct": "duty_high"}

LOAD_LINE = re.compile(r"^# load (\d+) fF (?:behind (\d+) um of M4|at the buffer) at (.+)$")
HEADING = re.compile(r"^(\d+) (.+)\n(=+)$", re.M)


class Unreadable(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    load: int
    route: int | None = None    # um, None at the buffer

    @property
    def name(self):
        return f"{self.corner}_{self.load}" + (f"_{self.route}" if self.route else "")

    @property
    def label(self):
        return f"{self.corner} at {self.load} fF" + (f" behind {self.route} um" if self.route else "")


def load_points(corners, routes):
    """Every corner with the signoff load at the buffer, then each routed load behind each route."""
    chosen = []
    for corner in corners:
        for load, params in sorted(gate.LOADS.items()):
            for route in (sorted(routes) if params else [None]):
                gate.load_params(load, route)
                chosen.append(Point(corner, load, route))
    return chosen


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def figures(text, bench, point):
    """The figures of one driver's output, checked against the load and corner it names."""
    lines = [line.strip() for line in text.splitlines()]
    found = [LOAD_LINE.match(line) for line in lines if line.startswith("# load ")]
    if len(found) != 1 or not found[0]:
        raise Unreadable(f"{bench} at {point.name}: no single '# load' line")
    named = (int(found[0][1]), int(found[0][2]) if found[0][2] else None, found[0][3])
    if named != (point.load, point.route, point.corner):
        raise Unreadable(f"{bench} at {point.name}: the run names {found[0][0][2:]}")

    try:
        values = crossings.driver_figures(text)
    except crossings.Unreadable as error:
        raise Unreadable(f"{bench} at {point.name}: {error}") from None
    missing = [name for name in FIGURES[bench] if name not in values]
    if missing:
        raise Unreadable(f"{bench} at {point.name}: no {missing[0]}")
    if bench == "duty" and values["seeds"] != len(duty.SEEDS):
        raise Unreadable(f"duty at {point.name}: {values['seeds']:g} seeds, where {len(duty.SEEDS)} were run")
    return {name: values[name] for name in FIGURES[bench]}


def read(runs, bench, point):
    """One run's figures from its .out and .status files under runs."""
    stem = Path(runs) / f"{bench}_{point.name}"
    status, out, err = (stem.with_suffix(suffix) for suffix in (".status", ".out", ".err"))
    if not status.is_file() or not out.is_file():
        raise Unreadable(f"{bench} at {point.name}: the run did not finish")
    code = status.read_text().strip()
    if code != "0":
        errors = [line.strip() for line in err.read_text().splitlines() if line.strip()] if err.is_file() else []
        raise Unreadable(f"{bench} at {point.name}: exit status {code}" + (f": {errors[-1]}" if errors else ""))
    return figures(out.read_text(), bench, point)


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def limits(bounds):
    """{figure: Limit} of the three rows, each a single bound on the side the table expects."""
    chosen = {}
    for figure, row in ROWS.items():
        found = [limit for limit in bounds.get(figure, []) if limit.row == row]
        if len(found) != 1:
            raise Unreadable(f"the specification has no single row {row} on {figure}")
        chosen[figure] = found[0]
    if chosen["gate.min_pulse_pct"].low is None or chosen["duty.min_pct"].low is None \
            or chosen["duty.max_pct"].high is None:
        raise Unreadable("a pulse or duty row has no bound on the side that the table gives")
    return chosen


def margins(gate_figures, duty_figures, bounds):
    """Figures and their margins to the rows, positive where a row is met."""
    pulse = gate_figures["min_pulse_pct"]
    low, high = duty_figures["min_pct"], duty_figures["max_pct"]
    if not all(math.isfinite(value) for value in (pulse, low, high)):
        raise Unreadable("a figure is not finite")
    return {"pulse": pulse, "pulse_margin": pulse - bounds["gate.min_pulse_pct"].low,
            "low": low, "low_margin": low - bounds["duty.min_pct"].low,
            "high": high, "high_margin": bounds["duty.max_pct"].high - high}


def misses(points, results, bounds):
    """A line for each figure that misses its row."""
    lines = []
    for point in points:
        result = results[point]
        for key, figure in (("pulse", "gate.min_pulse_pct"), ("low", "duty.min_pct"), ("high", "duty.max_pct")):
            if result[f"{key}_margin"] < 0:
                lines.append(f"{point.label}: {figure} {result[key]:.2f} % (row {bounds[figure].row})")
    return lines


def longest_routes(points, results, bounds):
    """{load: the longest route measured at which every corner meets every row, or None} of each routed load."""
    missed = {(point.load, point.route) for point in points if misses([point], results, bounds)}
    routed = {(point.load, point.route) for point in points if point.route}
    return {load: max((route for other, route in routed if other == load and (load, route) not in missed),
                      default=None)
            for load in sorted({load for load, _ in routed})}


def reach(longest):
    """One sentence on the longest route that meets every row at each routed load."""
    met = [f"{route} um with {load} fF" for load, route in longest.items() if route]
    unmet = [f"{load}" for load, route in longest.items() if not route]
    if not met:
        return f"No route measured meets every row at every corner with {crossings.listed(unmet)} fF."
    sentence = f"The longest route measured that meets every row at every corner is {crossings.listed(met)}"
    if unmet:
        sentence += f", and no route measured does so with {crossings.listed(unmet)} fF"
    return sentence + "."


def table(points, results, bounds):
    header = ["corner", "route (um)", "load (fF)",
              "shortest pulse (%)", f"margin to {bounds['gate.min_pulse_pct'].low:g} %",
              "lowest duty (%)", f"margin to {bounds['duty.min_pct'].low:g} %",
              "highest duty (%)", f"margin to {bounds['duty.max_pct'].high:g} %"]
    rows = []
    for point in points:
        result = results[point]
        rows.append([point.corner, str(point.route) if point.route else "none", str(point.load)]
                    + [f"{result[key]:.2f}" if "margin" not in key else f"{result[key]:+.2f}"
                       for key in ("pulse", "pulse_margin", "low", "low_margin", "high", "high_margin")])
    return crossings.simple_table(header, rows)


# ---------------------------------------------------------------------------
# document
# ---------------------------------------------------------------------------
def section(number, points, results, bounds, date, commit):
    heading = f"{number} {TITLE}"
    loads = crossings.listed([str(load) for load in sorted({point.load for point in points if point.route})])
    routes = crossings.listed([str(route) for route in sorted({point.route for point in points if point.route})])
    found = misses(points, results, bounds)
    parts = [heading, "=" * len(heading), "",
             ".. Written by 'make load-report' (python3 -m lickstart.output_load), not by hand.", "",
             crossings.paragraph(f"""The transmitter's clock pin was loaded with {loads} fF behind {routes} um
                 of minimum-width M4 (``spice/tx_route.sp``), and with the 10 fF of the signoff decks at the buffer
                 output. Behind a route every edge is read at the pin. The gate and duty benches ran at each corner
                 (``make load-report``, one run at a time) in ngspice on {date} at commit {commit}. Every figure
                 comes from the schematics."""), "",
             crossings.paragraph(f"""The following table gives the shortest ``ck_tx`` pulse of the gate bench
                 over its enable sweep and the lowest and highest duty cycle of the duty bench over its nominal
                 run and {len(duty.SEEDS)} mismatch seeds. Each margin is taken to the row
                 ({', '.join(bound.row for bound in bounds.values())}) and is negative where the row is
                 missed."""), "",
             table(points, results, bounds), "",
             crossings.paragraph(reach(longest_routes(points, results, bounds))), ""]
    if found:
        parts += [crossings.paragraph("""The following figures miss their rows. Signoff holds these rows at 10 fF
                                      alone, and a miss at a heavier load stands as an open item. The design notes on
                                      the clock gate and output buffer give the cause."""), ""]
        parts += [f"* {line}" for line in found] + [""]
    else:
        parts += [crossings.paragraph("Every figure meets its row at every load."), ""]
    return "\n".join(parts)


def with_section(text, body):
    """text with its output load section replaced by body, or body added as the last section."""
    headings = [found for found in HEADING.finditer(text) if len(found[3]) == len(f"{found[1]} {found[2]}")]
    ours = [found for found in headings if found[2] == TITLE]
    if len(ours) > 1:
        raise Unreadable(f"{len(ours)} sections are titled {TITLE}")
    if ours:
        if headings[-1] is not ours[0]:
            raise Unreadable(f"the section {TITLE} is not the last one")
        number = int(ours[0][1])
        return text[:ours[0].start()] + body(number)
    number = max((int(found[1]) for found in headings), default=0) + 1
    return text.rstrip("\n") + "\n\n" + body(number)


def new_document():
    title = "lickstart operating limits"
    return "\n".join([".. " + "-" * 75,
                      ".. limits.rst  operating limits of lickstart",
                      ".. " + "-" * 75, "",
                      "=" * len(title), title, "=" * len(title), ""])


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="gate and duty figures at each ck_tx load, as a document section")
    parser.add_argument("runs", type=Path, help="run folder of make load-report")
    parser.add_argument("document", type=Path, help="reStructuredText document that takes the section")
    parser.add_argument("--corner", action="append", default=[], help="corners run, tt, ss and ff when not given")
    parser.add_argument("--route", action="append", type=int, choices=gate.ROUTES, default=[],
                        help="route lengths run in um, all when not given")
    parser.add_argument("--date", default=None, help="run date, today when not given")
    parser.add_argument("--commit", default=None, help="commit, that of the checkout when not given")
    args = parser.parse_args(argv)

    try:
        chosen = load_points(args.corner or CORNERS, args.route or gate.ROUTES)
        bounds = limits(crossings.limits())
        results = {point: margins(read(args.runs, "gate", point), read(args.runs, "duty", point), bounds)
                   for point in chosen}
        commit = args.commit or crossings.commit_of(table=args.document)
        date = args.date or datetime.date.today().isoformat()
        text = args.document.read_text() if args.document.is_file() else new_document()
        text = with_section(text, lambda number: section(number, chosen, results, bounds, date, commit))
    except (Unreadable, crossings.Unreadable, spice.SimulationError, OSError) as error:
        print(f"output_load: {error}", file=sys.stderr)
        return 1
    args.document.write_text(text)

    found = misses(chosen, results, bounds)
    print(f"output_load: {len(chosen)} points, {len(found)} misses; section {TITLE} in {args.document}")
    for line in found:
        print(f"  {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
