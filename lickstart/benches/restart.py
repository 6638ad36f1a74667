# ---------------------------------------------------------------------------
# restart.py  restart from standby on transistors at one corner
# ---------------------------------------------------------------------------
import argparse
import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lickstart import blockfit, fits, loop, measure, spice
from lickstart.benches import logic
from lickstart.fits import EDGE, RELEASE, ROUTE, T_REF, LoopError, reference_edge

RATIOS      = (24, 28, 32)
WORKERS     = 3
CASES       = "lickstart.benches.restart_cases"
NAME        = "restart"
STEP        = 1e-12
NICENESS    = 10

# The run starts in lock, compares LOCK_EDGES reference edges, is held on HOLD_EDGE and released again on
# RESTART, two reference cycles later, then compares AFTER_EDGES edges. The figure takes the compared edges
# from JUDGED_FROM on.
LOCK_EDGES  = 5
HOLD_EDGE   = RELEASE + LOCK_EDGES + 1
RESTART     = HOLD_EDGE + 2
AFTER_EDGES = 10
JUDGED_FROM = 8

VECTORS     = ["v(ref)", "v(div)", "v(rel_ring)", "v(rel_div)", "v(ck)", "v(early)", "i(vsup)"]


class RestartError(RuntimeError):
    pass


def say(at, text):
    print(f"restart {at.name}: {text}", flush=True)


# ---------------------------------------------------------------------------
# logic around the model
# ---------------------------------------------------------------------------
def failures(results):
    """Message of every failed cocotb test in a results file."""
    if not Path(results).is_file():
        raise RestartError(f"cocotb wrote no {Path(results).name}")
    messages = []
    for test in ElementTree.parse(results).iter("testcase"):
        for fault in (test.find("failure"), test.find("error")):
            if fault is not None:
                text = fault.get("error_msg") or fault.get("message") or fault.text or "failed"
                messages.append(f"{test.get('name')}: {text.splitlines()[0]}")
    return messages


def calibrate(out, record, ratio):
    """The logic's cold start, preset search, trim calibration and refinement around the model with the
    parameters in record, then one standby and restart. Returns the codes it held and the model's errors."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    result = out / "codes.json"
    result.unlink(missing_ok=True)
    results = logic.run_cases(out, CASES, {"LICKSTART_RECORD": str(Path(record).resolve()),
                                           "LICKSTART_RATIO": str(ratio), "LICKSTART_RESULT": str(result)})
    failed = failures(results)
    if failed:
        raise RestartError(f"the logic's calibration failed: {failed[0]}")
    if not result.is_file():
        raise RestartError("the logic's calibration wrote no codes")
    return json.loads(result.read_text())


def model_side(at, folder, pool, ratio):
    """Block fits of the model at the corner, written into the run folder, and the logic around them."""
    measured = blockfit.fits(at, folder / "model", pool)
    record = {"corner": at.name,
              "source": f"written by python3 -m lickstart.benches.restart from transistor block runs (schematic) "
                        f"at {at.label}",
              "vdd_v": at.vdd, "temp_c": at.temp, **measured}
    path = folder / f"model_{at.name}.json"
    blockfit.write(path, record)
    say(at, f"model parameters in {path.name}, logic calibration at ratio {ratio}")
    return calibrate(folder / "logic", path, ratio)


# ---------------------------------------------------------------------------
# transistor deck
# ---------------------------------------------------------------------------
def stepped_line(node, first, changes):
    """A logic output at level first that takes each (time, level) of changes in turn, with a static line's
    resistance and route."""
    def volts(level):
        return "{vdd}" if level else "0"

    points, level = [f"0 {volts(first)}"], first
    for moment, new in changes:
        points += [f"{moment:.6e} {volts(level)}", f"{moment + EDGE:.6e} {volts(new)}"]
        level = new
    return f"v{node} {node}_src 0 pwl({' '.join(points)})\nr{node} {node}_src {node} 1k\nc{node} {node} 0 {ROUTE}\n"


def request(edge):
    """A logic output change for the retimer to take on reference edge edge."""
    return reference_edge(edge) - T_REF / 2


def restart_controls(start, restart, select):
    """Trim and presets (trim, start4, start678) of the first release, switched in standby to those of the
    restart, with sel held."""
    switch = reference_edge(HOLD_EDGE) + T_REF / 2
    lines = []
    for (bus, width), before, after in zip((("trim", 5), ("sfour", 2), ("seight", 3)), start, restart):
        for node, low, high in zip(fits.bus(bus, width).split(), fits.bits(before, width), fits.bits(after, width)):
            lines.append(stepped_line(node, low, [(switch, high)]))
    lines += [fits.static_line(node, level) for node, level in zip(fits.bus("sel", 2).split(), fits.bits(select, 2))]
    return "".join(lines)


def restart_sequence():
    """Reset and preset, the first release, the hold and the restart. The gate closes with the hold and
    opens with the restart, as the logic drives it."""
    run = [(request(RELEASE), 1), (request(HOLD_EDGE), 0), (request(RESTART), 1)]
    return (fits.logic_line("rst_n", 0.2e-9, True) + fits.logic_line("preset", 2e-9, False)
            + fits.logic_line("clr", request(RELEASE), False)
            + stepped_line("run_ring", 0, run) + stepped_line("run_div", 0, run)
            + stepped_line("gate_en", 1, run[1:]))


def stop_time():
    return reference_edge(RESTART + AFTER_EDGES) + 3 * T_REF / 4


def restart_run(at, folder, found, ratio, start, restart, integral):
    """The whole loop on transistors with the filter in d_cosim: lock, standby and restart."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = loop.write_params(folder / f"{NAME}.params", found, start[0], integral, True, ratio)
    body = (fits.blocks(fits.ANALOG) + fits.front_end() + fits.chain() + fits.coarse_lines(found.coarse)
            + loop.cosim(folder, params, [], f"{NAME}.trace", drive_codes=True)
            + restart_controls(start, restart, fits.select_for(ratio)) + restart_sequence()
            + fits.transient(stop_time(), STEP, VECTORS, NAME, "trap"))
    began = time.monotonic()
    log = spice.run(body, folder, NAME, at, title="standby and restart on transistors",
                    progress=loop.watch(at, NAME, RESTART + AFTER_EDGES - RELEASE))
    minutes = (time.monotonic() - began) / 60
    if "FATAL" in log:
        line = next(line for line in log.split("\n") if "FATAL" in line)
        raise RestartError(f"the logic stopped the run: {line.strip()}")
    count = loop.devices(body)
    per_step, points = loop.cost(log, count)
    return {"minutes": minutes, "devices": count, "points": points, "cost": per_step}


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def read_run(folder, at, name=NAME):
    """Reference and divided edges of a run, and its cycle trace."""
    names = [vector[2:-1].replace("vsup", "supply") for vector in VECTORS]
    wave = measure.read_wrdata(Path(folder) / f"{name}.txt", names)
    references = measure.edges(wave["time"], wave["ref"], at.vdd / 2)
    divided = measure.edges(wave["time"], wave["div"], at.vdd / 2)
    trace = Path(folder) / f"{name}.trace"
    if not trace.is_file():
        raise RestartError(f"the run wrote no cycle trace {trace.name}")
    return references, divided, loop.read_trace(trace)


def restart_errors(references, divided):
    """Phase errors (s) of the compared edges in lock and after the restart. No divided edge may fall in
    standby, and every compared edge must have its own."""
    after = references.size - RESTART - 1
    if after < AFTER_EDGES:
        raise RestartError(f"the run ended {max(after, 0)} reference edges after the restart, not {AFTER_EDGES}")
    held = divided[(divided > references[HOLD_EDGE] + T_REF / 2) & (divided < references[RESTART])]
    if held.size:
        raise RestartError(f"{held.size} divided edges in standby: the dividers were not held")
    errors = []
    for part, first, count in (("lock", RELEASE + 1, LOCK_EDGES), ("restart", RESTART + 1, AFTER_EDGES)):
        compared = references[first:first + count]
        times, error = measure.phase_error(compared, divided, T_REF / 2)
        if times.size != compared.size:
            raise RestartError(f"{compared.size - times.size} compared edges of the {part} part had no divided edge")
        errors.append(error)
    return errors


def restart_figures(lock, after, held=loop.HELD_CYCLES, judged_from=JUDGED_FROM):
    """The locked value (mean error after the held cycles), the first error after the restart, and the
    largest distance from the locked value from compared edge judged_from after the restart on."""
    lock, after = np.asarray(lock, float), np.asarray(after, float)
    if lock.size <= held:
        raise RestartError(f"{lock.size} compared edges in lock leave none after the {held} held cycles")
    if after.size < judged_from:
        raise RestartError(f"{after.size} compared edges after the restart, fewer than the {judged_from} the figure needs")
    if not np.all(np.isfinite(lock)) or not np.all(np.isfinite(after)):
        raise RestartError("a phase error is not a finite number")
    locked = float(np.mean(lock[held:]))
    return {"error_ps":        float(np.max(np.abs(after[judged_from - 1:] - locked))) * 1e12,
            "first_error_ps":  float(after[0]) * 1e12,
            "first_from_locked_ps": float(after[0] - locked) * 1e12,
            "locked_ps":       locked * 1e12}


def frozen(trace, references):
    """Integral of the filter on the last locked edge and on every edge of the standby up to the restart."""
    rows = loop.trace_rows(trace, references[HOLD_EDGE - 1:RESTART + 1])
    return trace["integral"][rows]


def model_figures(codes):
    """The same figures from the model's restart around the logic."""
    errors = codes["errors_s"][:AFTER_EDGES]
    if len(errors) < AFTER_EDGES or any(error is None for error in errors):
        raise RestartError("the model's restart lost a divided edge within the compared edges")
    lock = [error for error in codes["lock_errors_s"] if error is not None]
    return restart_figures(lock, errors, held=0)


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def bench(at, folder, ratio, workers):
    began = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)

    # The model's block fits and the logic around them go beside the loop's own fit, whose element runs are
    # left out: the restart needs the lock code and the chain's timing, and a narrow element from the
    # static releases moves the lock integral by under 0.05 unit.
    pool = ThreadPoolExecutor(max_workers=workers)
    side = ThreadPoolExecutor(max_workers=1)
    try:
        model = side.submit(model_side, at, folder, pool, ratio)
        found = fits.fit(at, folder / "fit", pool, ratio, elements=False)
        codes = model.result()
    finally:
        pool.shutdown(cancel_futures=True)
        side.shutdown(cancel_futures=True)
    fit_minutes = (time.monotonic() - began) / 60
    say(at, f"fits and calibration done after {fit_minutes:.1f} min")
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))

    if codes["coarse"] != found.coarse:
        raise RestartError(f"the logic chose coarse code {codes['coarse']} around the model and the transistor fit "
                           f"{found.coarse}, so the logic's trim and presets do not belong to the transistor ring")

    # first release aimed as the loop's transistor run is, from the transistor chain
    integral = fits.lock_integral(found)
    whole = integral // 64
    aim = -loop.HELD_CYCLES * (ratio / fits.ring_hz(found, whole) - T_REF)
    trim, _ = fits.nearest_trim(found.trims, found.trim_probe, aim - fits.probe_error(found, whole))
    start = (trim, found.start4, found.start678)
    restart = (codes["trim"], codes["start4"], codes["start678"])
    say(at, f"transistor run: lock at integral {integral}, trim {trim}, presets {found.start4} and {found.start678}; "
            f"restart with trim {restart[0]}, presets {restart[1]} and {restart[2]}")
    cost = restart_run(at, folder / "run", found, ratio, start, restart, integral)
    references, divided, trace = read_run(folder / "run", at)
    lock, after = restart_errors(references, divided)
    integrals = frozen(trace, references)
    (folder / "restart.json").write_text(json.dumps(
        {"corner": at.name, "ratio": ratio, "lock_errors_ps": (lock * 1e12).tolist(),
         "after_errors_ps": (after * 1e12).tolist(), "integral": integrals.tolist(), "codes": codes,
         "start": start, "restart": restart}, indent=1, default=float))
    if np.ptp(integrals):
        raise RestartError(f"the filter's integral moved in standby: {integrals.tolist()}")

    figures = restart_figures(lock, after)
    predicted = model_figures(codes)
    trims = np.asarray(found.trims)
    figures |= {
        "predicted_first_error_ps": predicted["first_error_ps"],
        "predicted_error_ps":       predicted["error_ps"],
        "trim":                     codes["trim"],
        "div4_start":               codes["start4"],
        "div678_start":             codes["start678"],
        "coarse_code":              found.coarse,
        "logic_units":              float(np.mean(codes["units"])),
        "lock_units":               found.units,
        "lock_integral":            integral,
        "start_trim":               trim,
        "trim_step_ps":             (trims[-1] - trims[0]) / (trims.size - 1) * 1e12,
        "trim_range_ps":            (trims[-1] - trims[0]) * 1e12,
        "ratio":                    ratio,
        "devices":                  cost["devices"],
        "cost_us_per_device_step":  cost["cost"] * 1e6,
        "fit_minutes":              fit_minutes,
        "run_minutes":              cost["minutes"],
        "minutes":                  (time.monotonic() - began) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="standby and restart on transistors after the logic's calibration")
    spice.corner_options(parser)
    parser.add_argument("--out", default=None, help="run folder (SIGNOFF_DIR under signoff)")
    parser.add_argument("--ratio", type=int, default=fits.RATIO, choices=RATIOS)
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: pass --out or set SIGNOFF_DIR")
    try:
        at = spice.corner(args.corner, args.at)
        bench(at, Path(folder), args.ratio, args.workers)
    except (RestartError, LoopError, blockfit.BlockfitError, logic.BenchError, spice.SimulationError,
            measure.MeasureError, ValueError, OSError) as error:
        print(f"restart: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # The sign-off starts this bench before the model and loop benches and then waits on the loop, so the
    # bench and its ngspice runs give way to them at a lower priority. Its figures do not depend on it.
    os.nice(NICENESS)
    sys.exit(main())
