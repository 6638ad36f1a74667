# ---------------------------------------------------------------------------
# search_sweep.py  cold starts over the ring's frequency at each corner
# ---------------------------------------------------------------------------
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from lickstart import crossings, spice
from lickstart.benches.logic_cases import COLD_LIMIT, COLD_SLOTS
from lickstart.limits import processor_minutes
from lickstart.model import T_REF

CASES      = "lickstart.benches.search_cases"
MODELS     = spice.ROOT / "tests" / "cases"
TABLE      = spice.ROOT / "doc" / "runs" / "search_sweep.txt"
SELECTS    = {24: 0, 28: 1, 32: 2}
CORNERS    = ("tt", "ss", "ff")
SPAN       = 0.015            # ring scale either side of 1
STEPS      = {"tt": 0.0001, "ss": 0.001, "ff": 0.001}
CHUNK      = 40               # cold starts of one Icarus process
WORKERS    = 8


class SweepError(RuntimeError):
    pass


def scales(step, span=SPAN):
    """Ring scales from 1 - span to 1 + span in steps of step, both ends included."""
    if step <= 0 or span < 0:
        raise SweepError(f"no sweep with a step of {step} over {span} either side")
    count = round(span / step)
    if abs(count * step - span) > 1e-9:
        raise SweepError(f"a step of {step} does not divide {span}")
    return [round(1 + index * step, 6) for index in range(-count, count + 1)]


def jobs(corners, ratios, steps=STEPS, chunk=CHUNK):
    """(corner, ratio, scales) of each Icarus process, the costliest lists first."""
    found = []
    for corner in corners:
        if corner not in steps:
            raise SweepError(f"no corner {corner!r}, only {', '.join(steps)}")
        for ratio in ratios:
            if ratio not in SELECTS:
                raise SweepError(f"no ratio {ratio!r}, only {', '.join(map(str, SELECTS))}")
            points = scales(steps[corner])
            found += [(corner, ratio, points[start:start + chunk]) for start in range(0, len(points), chunk)]
    return sorted(found, key=lambda job: -len(job[2]))


def run_jobs(out, models, planned, workers):
    """Every job in a folder of its own on one build of the RTL. Returns the rows of their records."""
    from lickstart.benches import logic

    out = Path(out).resolve()
    built = logic.build(out)
    models = str(Path(models).resolve())

    def run(index, job):
        corner, ratio, points = job
        folder = out / f"job{index:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        record = folder / "sweep.jsonl"
        record.unlink(missing_ok=True)
        env = {"LICKSTART_MODELS": models, "LICKSTART_CHECKS": str(folder / "checks.jsonl"),
               "LICKSTART_CORNER": corner, "LICKSTART_SELECT": str(SELECTS[ratio]),
               "LICKSTART_SCALES": json.dumps(points), "LICKSTART_SWEEP": str(record)}
        try:
            logic.execute(folder, built, CASES, env, test_filter=logic.pattern(CASES, ["scale_sweep"]))
        except SystemExit as error:
            raise SweepError(f"{folder.name} ended with status {error.code}, see {folder / 'test.log'}") from None
        found, ran, failed = logic.outcomes(folder / "results.xml")
        if failed or ran != ["scale_sweep"]:
            raise SweepError(f"{folder.name} did not run its cold starts to their end, see {folder / 'test.log'}")
        return read_rows(record, corner, ratio, points)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, range(len(planned)), planned))
    return [row for rows in results for row in rows]


FIELDS = ("corner", "select", "scale", "outcome", "lock_cycles", "narrow_cycles", "moved")


def read_rows(path, corner, ratio, points):
    """The record of one job, one row for each of its scales in order."""
    path = Path(path)
    where = f"{path.parent.name}/{path.name}"
    if not path.is_file():
        raise SweepError(f"the cases wrote no record {where}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = json.loads(line)
        except json.JSONDecodeError as error:
            raise SweepError(f"{where} line {number} is garbled ({error})") from None
        missing = [key for key in FIELDS if not isinstance(row, dict) or key not in row]
        if missing:
            raise SweepError(f"{where} line {number} has no {', '.join(missing)}")
        if row["corner"] != corner or row["select"] != SELECTS[ratio]:
            raise SweepError(f"{where} line {number} is a cold start at {row['corner']} and sel {row['select']}, "
                             f"not at {corner} and ratio {ratio}")
        if row["outcome"] not in ("locked", "alarm", "open"):
            raise SweepError(f"{where} line {number} ends in {row['outcome']!r}")
        row["ratio"] = ratio
        rows.append(row)
    if [row["scale"] for row in rows] != points:
        raise SweepError(f"{where} holds {len(rows)} cold starts, not the {len(points)} asked for")
    return rows


# ---------------------------------------------------------------------------
# summary
# ---------------------------------------------------------------------------
def failed(row):
    """A cold start fails on alarm, on no lock, or on a narrow gear after COLD_LIMIT reference cycles."""
    return row["outcome"] != "locked" or row["narrow_cycles"] is None or row["narrow_cycles"] > COLD_LIMIT


def late(row):
    return row["lock_cycles"] is not None and row["lock_cycles"] > COLD_LIMIT


def longest(rows, key):
    """The largest of key over rows in us, or none."""
    values = [row[key] for row in rows if row[key] is not None]
    return f"{max(values) * T_REF * 1e6:.3f}" if values else "none"


def summary(rows, corners, ratios):
    """One line for each corner and ratio, with its failed cold starts and those locked after 4 us."""
    lines = [f"{'corner':<7}{'ratio':>5}{'step':>8}{'starts':>8}{'locked':>8}{'alarm':>7}{'open':>6}{'moved':>7}"
             f"{'narrow_us':>11}{'lock_us':>9}  failed, and locked after 4 us"]
    for corner in corners:
        for ratio in ratios:
            mine = [row for row in rows if row["corner"] == corner and row["ratio"] == ratio]
            if not mine:
                raise SweepError(f"no cold start at {corner} and ratio {ratio}")
            count = {kind: sum(row["outcome"] == kind for row in mine) for kind in ("locked", "alarm", "open")}
            notes = [f"{row['scale']:.4f} {row['outcome']}" for row in mine if failed(row)]
            notes += [f"{row['scale']:.4f} locked after {row['lock_cycles']} cycles" for row in mine
                      if late(row) and not failed(row)]
            lines.append(f"{corner:<7}{ratio:>5}{STEPS[corner]:>8g}{len(mine):>8}{count['locked']:>8}"
                         f"{count['alarm']:>7}{count['open']:>6}{sum(row['moved'] for row in mine):>7}"
                         f"{longest(mine, 'narrow_cycles'):>11}{longest(mine, 'lock_cycles'):>9}  "
                         f"{', '.join(notes) or 'none'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold starts of the logic around the model over the ring's "
                                                 "frequency")
    parser.add_argument("--corner", action="append", help="only these corners (tt, ss, ff)")
    parser.add_argument("--ratio", action="append", type=int, help="only these ratios (24, 28, 32)")
    parser.add_argument("--models", type=Path, default=MODELS, help="folder of model_<corner>.json")
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build" / "runs" / "search_sweep")
    parser.add_argument("--workers", type=int, default=WORKERS, help="Icarus processes side by side")
    parser.add_argument("--table", type=Path, help="record to write, a whole sweep only")
    args = parser.parse_args(argv)
    began = time.monotonic()
    corners = args.corner or list(CORNERS)
    ratios = args.ratio or list(SELECTS)
    try:
        if args.workers < 1:
            raise SweepError(f"{args.workers} workers")
        if args.table and (corners != list(CORNERS) or ratios != list(SELECTS)):
            raise SweepError("the record takes a whole sweep: every corner and ratio")
        commit = crossings.commit_of(table=args.table or TABLE)
        rows = run_jobs(args.out, args.models, jobs(corners, ratios), args.workers)
        lines = summary(rows, corners, ratios)
    except (SweepError, crossings.Unreadable, OSError) as error:
        print(f"search_sweep: {error}", file=sys.stderr)
        return 1
    bad = sum(failed(row) for row in rows)
    lines.append(f"# {len(rows)} cold starts, {bad} failed, {sum(late(row) for row in rows)} locked after 4 us; "
                 f"{(time.monotonic() - began) / 60:.1f} minutes, {processor_minutes():.1f} processor minutes")
    print("\n".join(lines))
    if args.table:
        head = [f"# written by python3 -m lickstart.search_sweep (make search-sweep) at {commit} on "
                f"{date.today().isoformat()}",
                "# cold starts of lickstart_logic in Icarus around the loop model fitted at each corner "
                "(tests/cases/model_<corner>.json), the ring's",
                f"# frequency scaled by a constant from {1 - SPAN:g} to {1 + SPAN:g} in the given steps (model). A "
                "start fails on alarm, on no lock",
                f"# within {COLD_SLOTS} reference cycles, or on the narrow gear after {COLD_LIMIT} (4 us); moved counts the "
                "searches that ended on another band",
                "# than their successive approximation's; narrow_us and lock_us are the longest from reset"]
        args.table.write_text("\n".join(head + lines) + "\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
