# ---------------------------------------------------------------------------
# band.py  a tracking band move on transistors and around the model
# ---------------------------------------------------------------------------
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lickstart import blockfit, crossings, fits, loop, measure, spice
from lickstart.benches import logic
from lickstart.benches import ring as ring_bench
from lickstart.fits import RATIO, SELECTS, STEP, T_REF, LoopError, model_scale, say, select_for, target_for
from lickstart.model import ModelError
from lickstart.regmap import BAND_STEP, COARSE, CONTROL, LOCKED, MANUAL, PRESETS, STATUS, TRIM, UNITS

CASES         = "lickstart.benches.band_cases"
WORKERS       = 2             # ngspice runs side by side in the block fits and the ring releases
LONGEST       = 320           # reference edges of the transistor run at most
AFTER         = 16            # compared edges after locked rises again
HIT_WINDOW    = 8             # compared edges from the move in which the logic bench takes a move's hit
MARGIN_HIGH   = 56            # upper tracking margin of the narrow gear's integral (units)
FINE_POINTS   = (0, 32, 64)   # fine codes of the ring releases on either side of the carry
PRESET_TRIALS = 8
TRIM_BITS     = 5


class BandError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# the carry on transistors and in the model
# ---------------------------------------------------------------------------
def carry_bits(lower):
    """Coarse bits that the carry from lower to lower + 1 toggles."""
    if not 0 <= lower < 127:
        raise BandError(f"coarse code {lower} has no carry above it")
    return bin(lower ^ (lower + 1)).count("1")


def lock_code(frequencies, target):
    """Fine code where the curve through {units: Hz} at FINE_POINTS reaches target."""
    if sorted(frequencies) != sorted(FINE_POINTS):
        raise BandError(f"a lock code needs the ring at fine codes {FINE_POINTS}")
    try:
        return fits.lock_units(*fits.quadratic(frequencies), target)
    except LoopError as error:
        raise BandError(str(error)) from None


def model_locks(parameters, codes, ratio, scale=1.0):
    """The model's lock code at each coarse code of codes, its ring scaled by scale."""
    return {code: lock_code({units: 1 / parameters.ring_period(code, units, 0) for units in FINE_POINTS},
                            target_for(ratio) / scale) for code in codes}


def ring_locks(at, folder, pool, parameters, codes, ratio, step=STEP):
    """Lock codes of the transistor ring's own releases at each coarse code of codes. The releases are scaled as
    the model's ring is scaled to the chain run (blockfit.anchored), by the release at the model's own code and
    mid fine code."""
    anchor_code = (parameters.fine_coarse, FINE_POINTS[1])
    wanted = sorted({(code, units) for code in codes for units in FINE_POINTS} | {anchor_code})
    jobs = {key: pool.submit(ring_bench.measure, at, folder, *key, 0, 1.25 / target_for(ratio),
                             ring_bench.WINDOW_EDGES, step) for key in wanted}
    found = {key: job.result()["freq_hz"] for key, job in jobs.items()}
    scale = parameters.ring_period(*anchor_code, 0) * found[anchor_code]
    if not 0.9 < scale < 1.1:
        raise BandError(f"the model's ring runs {scale:.4f} times the release's period, not within 10 %")
    return {code: lock_code({units: found[(code, units)] for units in FINE_POINTS}, target_for(ratio) * scale)
            for code in codes}, scale


def start_codes(parameters, coarse, units, ratio, scale):
    """Presets and trim as the logic's calibration finds them, from the model's first comparison: the latest
    first divided edge that is early at trim 0, then the largest trim whose edge is still early."""
    def early(trim, presets):
        return loop.first_error(parameters, coarse, units, trim, *presets, ratio, scale) < parameters.offset

    for edges in range(ratio, ratio - PRESET_TRIALS, -1):
        presets = fits.presets_for(edges, ratio)
        if early(0, presets):
            break
    else:
        raise BandError(f"no first divided edge of the last {PRESET_TRIALS} is early at trim 0")
    trim = 0
    for bit in reversed(range(TRIM_BITS)):
        if early(trim | 1 << bit, presets):
            trim |= 1 << bit
    return trim, presets


# ---------------------------------------------------------------------------
# register writes
# ---------------------------------------------------------------------------
def writes_for(coarse, units, trim, presets, band, ratio):
    """Register writes of a manual start, the band step in whole fine units among them."""
    if not 0 <= coarse < 128 or not 0 <= units < 64 or not 0 < band < 256:
        raise BandError(f"coarse {coarse}, units {units} and band step {band} are no manual start codes")
    start4, start678 = presets
    return [(COARSE, coarse), (UNITS, units), (TRIM, trim), (PRESETS, start678 << 2 | start4), (BAND_STEP, band),
            (CONTROL, select_for(ratio) | MANUAL)]


def register_script(writes, target, after=AFTER):
    """The writes, a wait for the coarse code to reach target and then for locked, and the end."""
    lines = ["# written by lickstart.band: a manual start, then the band move and the relock"]
    lines += [f"write {address} {data}" for address, data in writes]
    lines += [f"until {COARSE} 127 {target}",
              f"until {STATUS} {LOCKED} {LOCKED}",
              f"stop {after}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# figures of a move
# ---------------------------------------------------------------------------
def locked_integral(integral, locked):
    """Mean integral over the edges with locked high (1/64 unit), NaN without one."""
    held = np.asarray(integral, float)[np.asarray(locked, bool)]
    return float(np.mean(held)) if held.size else math.nan


def move_figures(errors, coarse, narrow, locked, integral):
    """Figures of the first band move in rows of one compared edge each, from the first after the release.

    The move edge is the first that drives a new coarse code, and the error on it was still made at the old
    code. The hit is the largest error, in magnitude with its sign, from the move edge until the narrow gear
    returns. The learned step is the integral's change from the edge before the move to that return, as the
    sequencer takes it.
    """
    errors = np.asarray([math.nan if value is None else value for value in errors], float)
    coarse, integral = np.asarray(coarse, int), np.asarray(integral, int)
    narrow, locked = np.asarray(narrow, bool), np.asarray(locked, bool)
    if not errors.size == coarse.size == narrow.size == locked.size == integral.size:
        raise BandError("the errors and codes of a run must cover the same edges")
    if coarse.size < 2:
        raise BandError(f"{coarse.size} compared edges hold no move")
    moves = np.flatnonzero(np.diff(coarse)) + 1
    if moves.size == 0:
        raise BandError(f"the coarse code stayed at {coarse[0]} over {coarse.size} compared edges, the narrow "
                        f"gear's integral {locked_integral(integral, locked) / 64:.3f} units in lock")
    move = int(moves[0])
    returns = np.flatnonzero(narrow[move + 1:])
    if returns.size == 0:
        raise BandError(f"the narrow gear did not return within {coarse.size - move - 1} compared edges of the move")
    back = move + 1 + int(returns[0])
    relocks = np.flatnonzero(locked[move:])
    window = errors[move - 1:back + 1]
    if not np.all(np.isfinite(window)):
        raise BandError("a compared edge around the move has no phase error")
    hit = move + int(np.argmax(np.abs(window[1:])))
    first = errors[move:move + HIT_WINDOW]
    held = errors[move + int(relocks[0]):] if relocks.size else errors[:0]
    return {"move_edge":        move + 1,
            "coarse_from":      int(coarse[move - 1]),
            "coarse_to":        int(coarse[move]),
            "moves":            int(moves.size),
            "locked_before":    int(np.count_nonzero(locked[:move])),
            "locked_integral":  locked_integral(integral[:move], locked[:move]),
            "move_integral":    int(integral[move - 1]),
            "before_ps":        errors[move - 1] * 1e12,
            "hit_ps":           errors[hit] * 1e12,
            "hit_edges":        hit - move,
            "window_hit_ps":    first[np.argmax(np.abs(first))] * 1e12,
            "narrow_cycles":    back - move,
            "locked_cycles":    int(relocks[0]) if relocks.size else -1,
            "learned_step":     int(integral[move - 1] - integral[back]),
            "held_ps":          float(np.max(np.abs(held))) * 1e12 if held.size else math.nan}


# ---------------------------------------------------------------------------
# transistor run
# ---------------------------------------------------------------------------
def transistor_move(at, folder, writes, target, step=STEP, longest=LONGEST):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "registers.txt").write_text(register_script(writes, target))
    (folder / "reference.sp").write_text(loop.reference_source(0, 0.0, longest + 1))
    stop = fits.FIRST_EDGE + longest * T_REF
    log, minutes, count = loop.simulate(at, folder, loop.DECK, {"tstop": f"{stop:.6e}", "tstep": f"{step:.3e}"},
                                        "loop", longest)
    per_step, points = loop.cost(log, count)
    count_reversed, largest = loop.reversals(log, step)
    return {"stopped": loop.STOPPED in log, "minutes": minutes, "devices": count, "points": points,
            "cost": per_step, "reversals": count_reversed, "reversal_max": largest}


def read_transistor(at, folder, release, ratio):
    """Rows of the transistor run from its wave and trace, one a compared edge after the release, with its
    count errors and wrong signs."""
    folder = Path(folder)
    wave = measure.read_wrdata(folder / "loop.txt", loop.WAVES)
    trace = loop.read_trace(folder / "loop.trace", coarse=True)
    references = loop.edges(wave, "ref", at)
    releases = loop.edges(wave, "rel_ring", at)
    holds = loop.edges(wave, "rel_ring", at, rising=False)
    if releases.size != 1 or np.any(holds > releases[0]):
        raise BandError(f"the ring was released {releases.size} times and held "
                        f"{np.count_nonzero(holds > releases[0]) if releases.size else 0} times after, "
                        "not once and never")
    start = int(np.searchsorted(references, releases[0])) - 1
    if start != release:
        raise BandError(f"the manual start released the ring on reference edge {start}, not {release}")
    compared = references[references > releases[0]]
    times, errors = measure.phase_error(compared, loop.edges(wave, "div", at), T_REF / 2)
    if times.size != compared.size:
        raise BandError(f"{compared.size - times.size} compared edges had no divided edge")
    rows = loop.trace_rows(trace["time"], compared)
    decisions = np.interp(compared + T_REF / 2, wave["time"], wave["early"]) > at.vdd / 2
    narrow = np.array([trace["gear"][row] == "narrow" for row in rows])
    return {"errors": errors, "coarse": trace["coarse"][rows], "narrow": narrow, "locked": trace["locked"][rows],
            "integral": trace["integral"][rows],
            "count_error": loop.count_errors(wave, compared, ratio, at)[0],
            "wrong_signs": loop.wrong_signs(decisions, trace["prop"][rows], trace["units"][rows], narrow,
                                            trace["stepped"][rows])}


# ---------------------------------------------------------------------------
# the same move around the model
# ---------------------------------------------------------------------------
def model_move(folder, record, writes, ratio, scale, cycles=LONGEST, after=AFTER):
    """The logic's run around the model, its ring scaled by scale, from the same writes. Returns its rows."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "move.json"
    result.unlink(missing_ok=True)
    env = {"LICKSTART_RECORD": str(Path(record).resolve()), "LICKSTART_RATIO": str(ratio),
           "LICKSTART_WRITES": json.dumps(writes), "LICKSTART_SCALE": repr(scale), "LICKSTART_CYCLES": str(cycles),
           "LICKSTART_AFTER": str(after), "LICKSTART_RESULT": str(result)}
    failed = loop.failures(logic.run_cases(folder, CASES, env))
    if failed:
        raise BandError(f"the logic's run around the model failed: {failed[0]}")
    return read_model(result)


def read_model(path):
    try:
        rows = json.loads(Path(path).read_text())
        found = {"errors": rows["error_s"], "coarse": rows["coarse"], "narrow": rows["narrow"],
                 "locked": rows["locked"], "integral": rows["integral"]}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BandError(f"the model's rows can't be read: {error!r}") from None
    if len({len(value) for value in found.values()}) != 1:
        raise BandError("the model's rows are of unequal length")
    return found


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def plan_move(at, folder, coarse, units, ratio, workers=WORKERS, step=STEP):
    """Block fits at the conditions, the ring's own releases at both codes of the carry, and the codes of the
    manual start."""
    began = time.monotonic()
    target = coarse + 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        parameters, _, _ = loop.model_side(at, folder, pool, ratio, step, calibrated=False,
                                           by="python3 -m lickstart.band")
        model = model_locks(parameters, (coarse, target), ratio)
        ring, anchor = ring_locks(at, folder / "ring", pool, parameters, (coarse, target), ratio, step)
    scale = model_scale(parameters, coarse, ring[coarse], ratio)
    scaled = model_locks(parameters, (coarse, target), ratio, scale)
    trim, presets = start_codes(parameters, coarse, units, ratio, scale)
    plan = {"coarse": coarse, "target": target, "bits": carry_bits(coarse), "units": units, "trim": trim,
            "presets": presets, "model_locks": model, "ring_locks": ring, "anchor": anchor, "scale": scale,
            "band": round(ring[coarse] - ring[target]), "model_band": round(scaled[coarse] - scaled[target]),
            "record": folder / f"model_{at.name}.json", "fit_minutes": (time.monotonic() - began) / 60}
    say(at, f"carry from coarse {coarse} ({plan['bits']} bits): lock codes {ring[coarse]:.2f} and {ring[target]:.2f} "
            f"units on the ring's releases, {model[coarse]:.2f} and {model[target]:.2f} in the model (scaled by "
            f"{scale:.6f}); manual start at {units} units, trim {trim}, presets {presets[0]} and {presets[1]}, "
            f"band step {plan['band']} units (the model's own {plan['model_band']})")
    return plan


def model_side(folder, plan, writes, ratio, longest=LONGEST):
    try:
        rows = model_move(folder, plan["record"], writes, ratio, plan["scale"], longest)
        return {**move_figures(rows["errors"], rows["coarse"], rows["narrow"], rows["locked"], rows["integral"]),
                "errors": rows["errors"]}
    except (BandError, logic.BenchError) as error:
        return {"failed": str(error)}


def transistor_side(at, folder, writes, target, ratio, step=STEP, longest=LONGEST):
    figures = {}
    try:
        run = transistor_move(at, folder, writes, target, step, longest)
        figures["run"] = run
        rows = read_transistor(at, folder, len(writes) + 3, ratio)
        figures |= {"count_error": rows["count_error"], "wrong_signs": rows["wrong_signs"],
                    "locked_integral": locked_integral(rows["integral"], rows["locked"])}
        figures |= move_figures(rows["errors"], rows["coarse"], rows["narrow"], rows["locked"], rows["integral"])
        figures["errors"] = rows["errors"].tolist()
        if not run["stopped"]:
            raise BandError(f"the logic never ended the run within {longest} reference edges")
    except (BandError, LoopError, spice.SimulationError, measure.MeasureError) as error:
        figures["failed"] = str(error)
    return figures


def bench(at, folder, coarse, units, ratio, workers=WORKERS, step=STEP, longest=LONGEST):
    """The plan, then the move around the model and on transistors from the same writes."""
    loop.images()
    began = time.monotonic()
    plan = plan_move(at, folder, coarse, units, ratio, workers, step)
    writes = writes_for(coarse, units, plan["trim"], plan["presets"], plan["band"], ratio)
    own = writes_for(coarse, units, plan["trim"], plan["presets"], plan["model_band"], ratio)
    sides = {"model": model_side(folder / "model", plan, writes, ratio, longest),
             "model_own": model_side(folder / "model_own", plan, own, ratio, longest)}
    for side in ("model", "model_own"):
        say(at, f"around the model, {side}: " + ", ".join(f"{name} {value}" for name, value in sides[side].items()
                                                          if name != "errors"))
    sides["transistors"] = transistor_side(at, folder / "transistor", writes, plan["target"], ratio, step, longest)
    plan["minutes"] = (time.monotonic() - began) / 60
    return plan, sides


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
FIGURES = [
    ("move_edge",       "d",   "compared edge (from the release) that drives the new coarse code"),
    ("coarse_from",     "d",   "coarse code before the move"),
    ("coarse_to",       "d",   "coarse code after the move"),
    ("moves",           "d",   "coarse moves in the run"),
    ("locked_before",   "d",   "compared edges with locked high before the move"),
    ("locked_integral", ".1f", "narrow gear's mean integral with locked high before the move (1/64 unit)"),
    ("move_integral",   "d",   "narrow gear's integral on the edge before the move (1/64 unit)"),
    ("before_ps",       ".2f", "phase error on the edge before the move (ps)"),
    ("hit_ps",          ".2f", "largest phase error from the move to the narrow gear's return (ps)"),
    ("hit_edges",       "d",   "compared edges from the move to that error"),
    ("window_hit_ps",   ".2f", f"largest phase error over the {HIT_WINDOW} edges from the move (ps)"),
    ("narrow_cycles",   "d",   "reference cycles from the move to the narrow gear's return"),
    ("locked_cycles",   "d",   "reference cycles from the move to locked high"),
    ("learned_step",    "d",   "band step that the sequencer learns from the move (1/64 unit)"),
    ("held_ps",         ".2f", f"largest phase error over the {AFTER} edges from locked high on (ps)"),
    ("count_error",     "d",   "compared cycles whose ring cycle count is not the ratio"),
    ("wrong_signs",     "d",   "code updates against the decision two edges earlier"),
]


def cell(figures, name, form):
    value = figures.get(name)
    if value is None or isinstance(value, float) and math.isnan(value):
        return "-"
    return format(value, form)


def error_line(side, figures):
    """The phase errors from the edge before the move to the edge after the narrow gear's return."""
    first, last = figures["move_edge"] - 2, figures["move_edge"] + figures["narrow_cycles"]
    errors = [math.nan if value is None else value * 1e12 for value in figures["errors"][first:last + 1]]
    return f"errors_ps {side:<12} edges {first + 1} to {last + 1}: " + " ".join(f"{value:.2f}" for value in errors)


def lines_of(at, ratio, plan, sides, at_commit, nominal, step=STEP):
    coarse, target = plan["coarse"], plan["target"]
    ring, model = plan["ring_locks"], plan["model_locks"]
    largest = ", the bank's largest, where the binary slices add up least exactly" if plan["bits"] == 7 else ""
    lines = [
        f"# written by python3 -m lickstart.band (make band-move) at {at_commit} on {time.strftime('%Y-%m-%d')}",
        f"# a tracking move of the coarse code from {coarse} to {target}, a carry of {plan['bits']} bits{largest},",
        f"# at {at.name} and ratio {ratio} with the supply at {at.vdd:g} V ({(at.vdd - nominal) * 1e3:+.2f} mV from "
        f"the corner's {nominal:g} V, a static offset as a drift",
        f"# would give), so that the narrow gear's integral at coarse {coarse} settles past its margin of "
        f"{MARGIN_HIGH} units and the sequencer moves on its own",
        f"# lock codes on the ring's own releases, scaled to the chain by {plan['anchor']:.6f} as the model is: "
        f"{ring[coarse]:.2f} units at {coarse}, {ring[target]:.2f} at {target},",
        f"# a step of {ring[coarse] - ring[target]:.2f} units; in the model fitted there {model[coarse]:.2f} and "
        f"{model[target]:.2f}, a step of {model[coarse] - model[target]:.2f} units",
        f"# register writes after reset: a manual start at coarse {coarse}, {plan['units']} units, trim "
        f"{plan['trim']}, presets {plan['presets'][0]} and {plan['presets'][1]} (the model's first",
        f"# comparison, as the logic's preset and trim calibration finds them) and a band step of {plan['band']} "
        "units, the ring's own step at the carry",
        "# transistors: schematic, every analog block on transistors, all of lickstart_logic in d_cosim, largest "
        f"step {step * 1e12:g} ps under trap",
        "# model: the same RTL in Icarus under cocotb around the loop model fitted from transistor block runs "
        f"(schematic) there, its ring {plan['scale']:.6f} times",
        f"# faster so that its lock code at {coarse} meets the releases'; from the same writes, and with the band "
        f"step of {plan['model_band']} units, the model's own",
        f"{'figure':<16} {'transistors':>12} {'model':>12} {'model_own':>12}  meaning",
    ]
    lines += [f"{name:<16} {cell(sides['transistors'], name, form):>12} {cell(sides['model'], name, form):>12} "
              f"{cell(sides['model_own'], name, form):>12}  {meaning}" for name, form, meaning in FIGURES]
    for side in ("transistors", "model", "model_own"):
        if "failed" in sides[side]:
            lines.append(f"# {side} failed: {sides[side]['failed']}")
        elif "move_edge" in sides[side]:
            lines.append(error_line(side, sides[side]))
    run = sides["transistors"].get("run")
    if run:
        lines.append(f"# transistor run: {run['devices']} transistors, {run['points']} accepted points, "
                     f"{run['cost'] * 1e6:.1f} us a transistor and point, {run['reversals']} shim reversals, "
                     f"{run['minutes']:.1f} minutes")
    lines.append(f"# {plan['fit_minutes']:.1f} minutes of block fits and ring releases, {plan['minutes']:.1f} "
                 "minutes in all")
    return lines


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="a tracking band move across a carry, on transistors and around "
                                                 "the model from the same register writes")
    spice.corner_options(parser)
    parser.add_argument("--coarse", type=int, required=True, help="coarse code of the manual start, moved one up")
    parser.add_argument("--units", type=int, required=True, help="unit count of the manual start")
    parser.add_argument("--ratio", type=int, default=RATIO, choices=sorted(SELECTS))
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build" / "runs" / "band_move")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side before the "
                                                                     "transistor run")
    parser.add_argument("--longest", type=int, default=LONGEST, help="reference edges of the transistor run at most")
    parser.add_argument("--record", type=Path, default=None, help="the record, doc/runs/band_move_CORNER.txt by "
                                                                  "default")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    if not 16 < args.longest < 1000:
        parser.error("--longest takes 17 to 999 reference edges")
    try:
        carry_bits(args.coarse)
        at = spice.corner(args.corner, args.at)
        nominal = spice.corners()[at.name].vdd
        record = (args.record or spice.ROOT / "doc" / "runs" / f"band_move_{at.name}.txt").resolve()
        at_commit = crossings.commit_of(table=record.relative_to(spice.ROOT) if record.is_relative_to(spice.ROOT)
                                        else record)
        args.out.mkdir(parents=True, exist_ok=True)
        plan, sides = bench(at, args.out, args.coarse, args.units, args.ratio, args.workers, STEP, args.longest)
        lines = lines_of(at, args.ratio, plan, sides, at_commit, nominal)
    except (BandError, LoopError, blockfit.BlockfitError, logic.BenchError, ModelError, spice.SimulationError,
            measure.MeasureError, crossings.Unreadable, OSError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if not any("failed" in sides[side] for side in sides) else 1


if __name__ == "__main__":
    sys.exit(main())
