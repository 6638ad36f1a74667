# ---------------------------------------------------------------------------
# loop.py  closed-loop lock bench at one corner
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from lickstart import measure, mismatch, spice
from lickstart.fits import (ACQUIRE_CHANGES, ANALOG, BRIDGE_DELAY, BRIDGES, COSIM_DELAY, GEAR_CHANGES, KI_ACQUIRE,
                            KI_NARROW, KI_WIDE, PROP_ACQUIRE, PROP_NARROW, PROP_WIDE, RATIO, RELEASE, SETTLE_WINDOWS,
                            T_REF, WORKERS, LoopError, blocks, chain, coarse_lines, controls, driven_lines, fit,
                            front_end, lock_integral, nearest_trim, probe_error, reference_edge, ring_hz, say,
                            sequence, side_by_side, start_integral, transient)

# ---------------------------------------------------------------------------
# plan of a run
# ---------------------------------------------------------------------------
SETTLE_CYCLES     = 180
TRANSISTOR_CYCLES = 12
FULL_CYCLES       = 130
START_ERROR       = 50e-12      # deliberate error of the first comparison
HOLD_WINDOW       = 16

# The transistor run's phase response to its element must lie within this factor of the fit's prediction.
PHASE_RANGE       = 2.0

# A run started in the narrow gear holds the whole unit code for its first three reference cycles, because
# the filter's first update comes on the third edge after the release and its cleared sigma-delta can't
# carry then. The transistor run's first comparison is aimed so that its error is near zero after them.
HELD_CYCLES       = 3
# The transistor run's reference moves 12 ps late at compared edge 4 and 24 ps early at edge 7. The phase
# error then lies on both sides of any detector threshold within about 10 ps of the start error, so the element
# is on over cycles 6 to 8 and off from cycle 9 even where the trim step leaves the start several ps off.
EXCURSION         = ((4, 12e-12), (7, -24e-12))

PROGRESS_CYCLES   = 10
VVP               = spice.ROOT / "build" / "cosim" / "loop_cosim.vvp"


# ---------------------------------------------------------------------------
# deck pieces
# ---------------------------------------------------------------------------
def cosim(folder, params, behavioural, trace, drive_codes):
    """The logic, and the behavioural blocks where there are any, in one Icarus image."""
    if not VVP.is_file():
        raise LoopError(f"no d_cosim image {VVP.relative_to(spice.ROOT)}: run 'make cosim'")
    # ngspice lowers the case of sim_args and d_cosim opens files from the run folder
    for name, target in (("loop_cosim.vvp", VVP), ("loop.params", params)):
        link = Path(folder) / name
        link.unlink(missing_ok=True)
        link.symlink_to(Path(target).resolve())

    fine_digital = " ".join(f"fine{index}_d" for index in reversed(range(64)))
    fine_driven = " ".join(f"fine{index}_src" for index in reversed(range(64)))
    transistor_div = "div678" not in behavioural
    lines = [
        BRIDGES.rstrip("\n"),
        "actl [rst_n preset run_ring run_div ref ref early rel_ring rel_div 0 0 "
        f"{'div' if transistor_div else '0'}] "
        "[rst_d preset_d runr_d rund_d raw_d clk_d early_d relr_d reld_d ck_d ck4_d div_in_d] ctl_bridge",
        f"acosim [rst_d preset_d runr_d rund_d raw_d clk_d early_d relr_d reld_d ck_d ck4_d div_in_d] "
        f"[clkref_o relring_o reldiv_o ck_o ck4_o div_d early_o prop1_d prop0_d narrow_d {fine_digital}] loop",
        f".model loop d_cosim simulation=\"ivlng\" delay={COSIM_DELAY}",
        "+ sim_args=[\"loop_cosim.vvp\" \"+params:loop.params\""
        f" \"+beh:{':'.join(behavioural) or 'none'}\" \"+show:narrow{':prop:fine' if drive_codes else ''}\""
        f" \"+out_advance:0\" \"+in_lag:{BRIDGE_DELAY}\" \"+trace:{trace}\"]",
        f"anarrow [narrow_d] [narrow] code_bridge",
    ]
    if drive_codes:
        lines.append(f"acode [prop1_d prop0_d {fine_digital}] [prop1_src prop0_src {fine_driven}] code_bridge")
        lines.append(driven_lines(["prop1", "prop0"] + [f"fine{index}" for index in range(64)]).rstrip("\n"))
    return "\n".join(lines) + "\n"


def divided_bridge(rise):
    return (f".model div_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise={rise} t_fall={rise})\n"
            "adiv [div_d] [div] div_bridge\n")


def settle_loads():
    """The retimer's own stand-ins for the ring and divider release inputs."""
    return ("xload_ring rel_ring load_ring vdd 0 retimer_load_nand\n"
            "xload_div1 rel_div load_div1 vdd 0 retimer_load_inv2\n"
            "xload_div2 rel_div load_div2 vdd 0 retimer_load_inv2\n")


def devices(body):
    """Transistors in a deck once every subcircuit is expanded."""
    inline = [spice.leaf_cells()]
    for line in body.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2 or not Path(words[1]).is_file():
                raise LoopError(f"the deck includes a file that is not there: {line.strip()}")
            inline.append(Path(words[1]).read_text())
        else:
            inline.append(line)
    try:
        flat = mismatch.flatten("\n".join(inline))
    except mismatch.NetlistError as error:
        raise LoopError(f"the deck can't be expanded: {error}") from None

    # a transistor is an N element with four nodes and a model, outside the control block
    count, control = 0, False
    for line in flat.split("\n"):
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word[:1] == "n" and not control:
            if len(words) < 6:
                raise LoopError(f"a transistor line has no model or too few nodes: {line.strip()}")
            count += 1
    if count == 0:
        raise LoopError("the deck holds no transistor")
    return count


USAGE = {"points":   "Transient timepoints",
         "accepted": "Accepted timepoints",
         "rejected": "Rejected timepoints",
         "seconds":  "Transient analysis time"}


def cost(log, count):
    """Seconds of transient analysis per device and accepted time point, from ngspice's rusage.

    ngspice's 'Transient timepoints' also counts rejected points, and with XSPICE events a few points
    that are neither, so the accepted count is used.
    """
    usage = {}
    for key, label in USAGE.items():
        found = re.findall(rf"{label}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise LoopError(f"ngspice printed {len(found)} lines of '{label}', not one")
        try:
            usage[key] = float(found[0]) if key == "seconds" else int(found[0])
        except ValueError:
            raise LoopError(f"ngspice's usage line holds {found[0]!r}, not a number") from None
    if usage["accepted"] + usage["rejected"] > usage["points"]:
        raise LoopError(f"ngspice's accepted ({usage['accepted']}) and rejected ({usage['rejected']}) points "
                        f"exceed its time points ({usage['points']})")
    if usage["accepted"] <= 0 or count <= 0 or usage["seconds"] <= 0:
        raise LoopError("a cost needs accepted time points, devices and analysis time")
    return usage["seconds"] / (usage["accepted"] * count), usage["accepted"]


# ---------------------------------------------------------------------------
# progress
# ---------------------------------------------------------------------------
def watch(at, name, cycles):
    """A progress callback for ngspice's simulated time: one line every ten reference cycles."""
    began = time.monotonic()
    shown = [0]

    def seen(now):
        cycle = min(int((now - reference_edge(RELEASE)) // T_REF), cycles)
        while shown[0] + PROGRESS_CYCLES <= cycle:
            shown[0] += PROGRESS_CYCLES
            say(at, f"{name} run at reference cycle {shown[0]} of {cycles} "
                    f"after {(time.monotonic() - began) / 60:.1f} min")
    return seen


# ---------------------------------------------------------------------------
# parameter file of the d_cosim image
# ---------------------------------------------------------------------------
def write_params(path, fit, trim, integral, narrow_force, ratio=RATIO):
    # a bridged div edge crosses half supply the d_cosim delay and half its ramp after model time
    div678_tcq = fit.div678_tcq - COSIM_DELAY - fit.div_edge / 2
    lines = [
        "# written by lickstart.loop from the block runs of this corner",
        "ref_delay_s         0",
        "ret_tcq_s           0",
        f"ret_trim_code       {trim}",
        "ret_trim_s          " + " ".join(f"{value:.6e}" for value in fit.trims),
        f"ring_start_s        {fit.ring_start:.6e}",
        f"ring_first_extra_s  {fit.first_extra:.6e}",
        f"ring_f0_hz          {fit.f0:.9e}",
        f"ring_kfine_hz       {fit.kfine:.6e}",
        f"ring_kfine2_hz      {fit.kfine2:.6e}",
        f"ring_kprop0_hz      {fit.kprop0:.6e}",
        f"ring_kprop1_hz      {fit.kprop1:.6e}",
        f"div4_tcq_s          {fit.div4_tcq:.6e}",
        f"div4_k0             {fit.div4_k0}",
        f"div678_tcq_s        {div678_tcq:.6e}",
        f"div678_m0           {fit.div678_m0}",
        f"div678_modulus      {ratio // 4}",
        "pd_offset_s         0",
        "pd_tcq_s            40e-12",
        f"integ_init          {integral}",
        f"ki_acquire          {KI_ACQUIRE}",
        f"ki_wide             {KI_WIDE}",
        f"ki_narrow           {KI_NARROW}",
        f"prop_acquire        {PROP_ACQUIRE}",
        f"prop_wide           {PROP_WIDE}",
        f"prop_narrow         {PROP_NARROW}",
        f"acquire_changes     {ACQUIRE_CHANGES}",
        f"gear_changes        {GEAR_CHANGES}",
        f"narrow_force        {int(narrow_force)}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# closed-loop runs
# ---------------------------------------------------------------------------
@dataclass
class Run:
    name: str
    references: np.ndarray
    errors: np.ndarray
    decisions: np.ndarray
    units: np.ndarray
    prop: np.ndarray
    narrow: np.ndarray
    integral: np.ndarray
    minutes: float
    wave: dict
    devices: int = 0
    points: int = 0
    cost: float = 0.0
    early_inputs: int = 0
    moves: tuple = ()


def read_trace(path):
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not rows:
        raise LoopError(f"the cycle trace {path} is empty")
    try:
        return {"time":     np.array([float(row[1]) for row in rows]) * 1e-12,
                "units":    np.array([int(row[5]) for row in rows]),
                "prop":     np.array([int(row[6], 2) for row in rows]),
                "narrow":   np.array([row[7] == "narrow" for row in rows]),
                "integral": np.array([int(row[8]) for row in rows])}
    except (IndexError, ValueError) as error:
        raise LoopError(f"the cycle trace {path} has a line it can't read: {error}") from None


def trace_rows(trace, compared):
    """Index of the trace line of each compared reference edge. A line more than a quarter cycle away
    belongs to another edge, so an edge without its own line fails."""
    nearest = np.array([np.argmin(np.abs(trace["time"] - edge)) for edge in compared], int)
    apart = np.abs(trace["time"][nearest] - np.asarray(compared))
    if np.any(apart > T_REF / 4):
        missing = np.asarray(compared)[apart > T_REF / 4]
        raise LoopError(f"the cycle trace has no line for {missing.size} compared reference edges, "
                        f"the first at {missing[0] * 1e9:.3f} ns")
    return nearest


def closed_loop(at, folder, name, fit, trim, integral, narrow_force, cycles, behavioural, step, method, moves=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start4, start678 = fit.start4, fit.start678
    params = write_params(folder / f"{name}.params", fit, trim, integral, narrow_force)
    # The trace line of an edge is written on the falling reference edge after it, so the run goes a
    # quarter cycle past the last one.
    stop = reference_edge(RELEASE + cycles) + 3 * T_REF / 4
    vectors = ["v(ref)", "v(div)", "v(early)", "v(narrow)", "i(vsup)"]
    if behavioural:
        body = (blocks(["refbuf", "retimer", "bbpd"]) + front_end() + settle_loads()
                + divided_bridge(fit.div_edge)
                + cosim(folder, params, behavioural, f"{name}.trace", drive_codes=False))
    else:
        body = (blocks(ANALOG) + front_end(moves, cycles) + chain() + coarse_lines(fit.coarse)
                + cosim(folder, params, [], f"{name}.trace", drive_codes=True))
        vectors += ["v(ck)", "v(prop1)", "v(prop0)"] + [f"v(fine{index})" for index in range(64)]
    body += controls(trim, start4, start678) + sequence() + transient(stop, step, vectors, name, method)

    began = time.monotonic()
    log = spice.run(body, folder, name, at, title=f"closed loop, {name}", progress=watch(at, name, cycles))
    minutes = (time.monotonic() - began) / 60
    say(at, f"{name} run done after {minutes:.1f} min")
    if "FATAL" in log:
        line = next(line for line in log.split("\n") if "FATAL" in line)
        raise LoopError(f"the logic stopped the {name} run: {line.strip()}")
    # An input within the d_cosim delay of an output change reaches the logic up to that delay early.
    # The logic only reads it on the next clock edge, and a divided edge lost with it would fail the
    # edge check below, so such inputs are counted rather than fatal.
    early_inputs = log.count("warning: input")

    count = devices(body)
    per_step, points = cost(log, count)

    names = [vector[2:-1].replace("vsup", "supply") for vector in vectors]
    wave = measure.read_wrdata(folder / f"{name}.txt", names)
    references = measure.edges(wave["time"], wave["ref"], at.vdd / 2)
    divided = measure.edges(wave["time"], wave["div"], at.vdd / 2)
    compared = references[RELEASE + 1:RELEASE + 1 + cycles]
    if compared.size < cycles:
        raise LoopError(f"the {name} run ended after {compared.size} of {cycles} reference cycles")
    times, errors = measure.phase_error(compared, divided, T_REF / 2)
    if times.size != compared.size:
        raise LoopError(f"the {name} run lost the divided clock: {compared.size - times.size} reference edges had no divided edge")
    decisions = np.interp(compared + T_REF / 2, wave["time"], wave["early"]) > at.vdd / 2

    trace = read_trace(folder / f"{name}.trace")
    if behavioural:
        nearest = trace_rows(trace, compared)
        units, prop = trace["units"][nearest], trace["prop"][nearest]
        narrow, integral_trace = trace["narrow"][nearest], trace["integral"][nearest]
    else:
        sample = compared + T_REF / 4
        lines = np.array([np.interp(sample, wave["time"], wave[f"fine{index}"]) for index in range(64)]) > at.vdd / 2
        units = lines.sum(axis=0)
        prop = 2 * (np.interp(sample, wave["time"], wave["prop1"]) > at.vdd / 2) + (np.interp(sample, wave["time"], wave["prop0"]) > at.vdd / 2)
        narrow = np.interp(sample, wave["time"], wave["narrow"]) > at.vdd / 2
        nearest = trace_rows(trace, compared)
        integral_trace = trace["integral"][nearest]
    return Run(name, compared, errors, decisions, units, prop.astype(int), narrow, integral_trace, minutes, wave,
               count, points, per_step, early_inputs, tuple(moves))


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def wrong_signs(run):
    """Code updates that oppose the decision that caused them, two reference edges earlier.

    The element of the gear in force must equal the decision (set when early). In the wide gear the unit
    count follows the integral alone, so a unit step against the decision is wrong as well. In the narrow
    gear the sigma-delta moves the unit count every cycle by design, so only the element is judged.
    """
    wrong = 0
    for made in range(run.decisions.size - 2):
        landed = made + 2
        early = run.decisions[made]
        element = 1 if run.narrow[landed] else 2
        if bool(run.prop[landed] & element) != bool(early):
            wrong += 1
            continue
        if not run.narrow[landed]:
            step = run.units[landed] - run.units[landed - 1]
            if step * (1 if early else -1) < 0:
                wrong += 1
    return wrong


def cycle_step(found, units, prop):
    """Change of phase error over one reference cycle that the fit predicts at a code (s)."""
    return RATIO / ring_hz(found, units, prop) - T_REF


def phase_response(run, found):
    """Measured over predicted phase response of the elements, and the same for the unit count.

    The change of phase error over each reference cycle is fitted to the codes that the ring ran at in it:
    a constant, the fit's unit response scaled by one factor, and the fit's element response scaled by
    another. Returns both factors and the fit's element response in s per cycle, averaged where on.
    """
    steps = np.diff(np.asarray(run.errors, float)) * 1e12
    units = np.asarray(run.units[:-1], float)
    prop = np.asarray(run.prop[:-1], int)

    # The ring is still settling from its release over the first cycles, and a cycle whose reference edge
    # moved carries the move, not the ring.
    kept = np.ones(steps.size, bool)
    kept[:SETTLE_WINDOWS] = False
    for edge, _ in run.moves:
        if not 1 <= edge <= steps.size:
            raise LoopError(f"the reference of the {run.name} run moved at compared edge {edge}, outside the run")
        kept[edge - 1] = False
    steps, units, prop = steps[kept], units[kept], prop[kept]
    if steps.size < 3:
        raise LoopError(f"a phase response needs at least four compared reference edges, not {steps.size + 1}")
    element = (cycle_step(found, units, prop) - cycle_step(found, units, 0)) * 1e12
    on = prop != 0
    if on.all() or not on.any():
        raise LoopError(f"the elements never switched in the {run.name} run, so its phase response can't be judged")
    unit = (cycle_step(found, units, 0) - cycle_step(found, np.mean(units), 0)) * 1e12
    columns = [np.ones(steps.size), element]
    if np.ptp(units) > 0:
        columns.insert(1, unit)
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, steps, rcond=None)
    if rank < design.shape[1]:
        raise LoopError(f"the element and unit steps of the {run.name} run can't be told apart")
    return dict(element_ratio=solution[-1], unit_ratio=solution[1] if np.ptp(units) > 0 else float("nan"),
                predicted=float(np.mean(element[on])) * 1e-12)


def step_error(response):
    """Model agreement on the phase step (%): the transistor run's correction per cycle against the model's.

    The element carries the correction after each reference step in the narrow gear, so the agreement is the
    fitted ratio of the measured element response to the one the block fits predict, as a magnitude.
    """
    ratio = response["element_ratio"]
    if not np.isfinite(ratio):
        raise LoopError("the element response of the transistor run is not a number")
    return abs(ratio - 1) * 100


def phase_wrong(response):
    """1 when the element's phase response has the wrong sign or lies outside the range about the fit."""
    return int(not 1 / PHASE_RANGE <= response["element_ratio"] <= PHASE_RANGE)


def count_errors(run, at):
    """Reference cycles whose ring cycles between divided edges differ from the ratio."""
    clocks = measure.edges(run.wave["time"], run.wave["ck"], at.vdd / 2)
    divided = measure.edges(run.wave["time"], run.wave["div"], at.vdd / 2)
    divided = divided[divided > run.references[0] - T_REF / 2]
    counts = measure.cycle_counts(clocks, divided)
    return int(np.count_nonzero(counts != RATIO)), counts


def power(run, at, cycles=4):
    stop = run.references[-1]
    return measure.average(run.wave["time"], -run.wave["supply"], stop - cycles * T_REF, stop) * at.vdd


def settled(run):
    """Figures common to every closed-loop run."""
    if run.errors.size < HOLD_WINDOW + 1:
        raise LoopError(f"the {run.name} run compared {run.errors.size} reference edges, "
                        f"fewer than the hold window of {HOLD_WINDOW} and a start")
    shift = np.flatnonzero(run.narrow)
    return {"start_error_ps": abs(run.errors[0]) * 1e12,
            "hold_error_ps":  np.max(np.abs(run.errors[-HOLD_WINDOW:])) * 1e12,
            "narrow_cycle":   int(shift[0]) + 1 if shift.size else -1,
            "wrong_signs":    wrong_signs(run)}


def full_lock(at, folder, found, trim_start, preset, cycles):
    """Lock on transistors alone from the deliberate start error, and its record."""
    record = spice.ROOT / "doc" / "runs" / f"full_lock_{at.name}.txt"
    record.parent.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    lines = [f"# written by 'make lock-full' (python3 -m lickstart.loop --full) at corner {at.name}",
             f"# schematic, every analog block on transistors, logic in d_cosim, {cycles} reference cycles"]
    try:
        # trap for the ring's frequency; the run is as long as the settling run, so it risks the same stop
        run = closed_loop(at, folder / "full", "full", found, trim_start, preset, False, cycles, [], 1e-12, "trap")
        counts_wrong, _ = count_errors(run, at)
        response = phase_response(run, found)
        figures = settled(run)
        figures["wrong_signs"] += phase_wrong(response)
        figures |= {"phase_response_ps": response["element_ratio"] * response["predicted"] * 1e12,
                    "phase_response_predicted_ps": response["predicted"] * 1e12,
                    "count_error": counts_wrong, "power_mw": power(run, at) * 1e3,
                                  "devices": run.devices, "time_points": run.points,
                                  "cost_us_per_device_step": run.cost * 1e6, "minutes": run.minutes}
        lines += [f"{name:<26} {value:.6g}" for name, value in figures.items()]
        lines.append("errors_ps " + " ".join(f"{value:.2f}" for value in run.errors * 1e12))
        status = 0
    except (LoopError, spice.SimulationError, measure.MeasureError) as error:
        lines += [f"failed                     {error}",
                  f"minutes                    {(time.monotonic() - began) / 60:.1f}"]
        status = 1
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock at a corner, in the two-run form")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None, help="run folder (SIGNOFF_DIR under signoff)")
    parser.add_argument("--full", action="store_true", help="lock on transistors alone from the start error instead")
    parser.add_argument("--cycles", type=int, default=None,
                        help=f"reference cycles of the --full run ({FULL_CYCLES} when not given)")
    args = parser.parse_args(argv)
    if args.cycles is not None and not args.full:
        parser.error("--cycles sets the length of the --full run only")
    cycles = FULL_CYCLES if args.cycles is None else args.cycles
    if cycles <= HOLD_WINDOW:
        parser.error(f"--cycles must exceed the hold window of {HOLD_WINDOW} reference cycles")
    at = spice.corner(args.corner)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LoopError("no run folder: pass --out or set SIGNOFF_DIR")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = fit(at, folder / "fit", pool)
        fit_minutes = (time.monotonic() - began) / 60
        say(at, f"fit done after {fit_minutes:.1f} min")

        # trims: the deliberate late start, and the aligned start at the lock code
        preset = start_integral(found)
        locked = lock_integral(found)
        trim_start, _ = nearest_trim(found.trims, found.trim_probe, START_ERROR - found.error_probe)
        whole = locked // 64
        aim = -HELD_CYCLES * cycle_step(found, whole, 0)
        trim_lock, _ = nearest_trim(found.trims, found.trim_probe, aim - probe_error(found, whole))
        if args.full:
            return full_lock(at, folder, found, trim_start, preset, cycles)

        # Under trap the settling run stopped at 412 ns with "Timestep too small" at ngspice's least step
        # (1e-11 of the largest, 1e-23 s), below the resolution of the time there (5e-23 s); the same deck
        # under gear ran through (see the design notes). Its ring and dividers are behavioural, so gear
        # integrates only refbuf, retimer and bbpd; the transistor run keeps trap for the ring's frequency.
        # The transistor run starts in lock from the fit alone, so the two runs go side by side.
        say(at, f"settling run ({SETTLE_CYCLES} cycles) and transistor run ({TRANSISTOR_CYCLES} cycles) started")
        settle, transistor = side_by_side(pool, [
            (closed_loop, at, folder / "settle", "settle", found, trim_start, preset, False,
             SETTLE_CYCLES, ["ring", "div4", "div678"], 1e-12, "gear"),
            (closed_loop, at, folder / "transistor", "transistor", found, trim_lock, locked, True,
             TRANSISTOR_CYCLES, [], 1e-12, "trap", EXCURSION)])

    # both runs are kept before they are judged, so a failed judgement can be read
    summary = {"corner": at.name, "fit": asdict(found),
               "settle": {"errors_ps": (settle.errors * 1e12).tolist(), "units": settle.units.tolist(),
                          "narrow": settle.narrow.tolist()},
               "transistor": {"errors_ps": (transistor.errors * 1e12).tolist(), "units": transistor.units.tolist(),
                              "prop": transistor.prop.tolist(), "narrow": transistor.narrow.tolist()}}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))
    if not settle.narrow[-1]:
        raise LoopError(f"the settling run ended in the wide gear after {SETTLE_CYCLES} reference cycles")

    counts_wrong, counts = count_errors(transistor, at)
    from_settle = settled(settle)
    response = phase_response(transistor, found)
    figures = {
        "start_error_ps":              from_settle["start_error_ps"],
        "hold_error_ps":               from_settle["hold_error_ps"],
        "narrow_cycle":                from_settle["narrow_cycle"],
        "settle_wrong_signs":          from_settle["wrong_signs"],
        "element_fit_error_pct":       (response["element_ratio"] - 1) * 100,
        "step_error_pct":              step_error(response),
        "count_error":                 counts_wrong,
        "wrong_signs":                 wrong_signs(transistor) + phase_wrong(response),
        "phase_response_ps":           response["element_ratio"] * response["predicted"] * 1e12,
        "phase_response_predicted_ps": response["predicted"] * 1e12,
        "power_mw":                    power(transistor, at) * 1e3,
        "transistor_error_ps":         np.max(np.abs(transistor.errors)) * 1e12,
        "transistor_first_ps":         transistor.errors[0] * 1e12,
        "transistor_integral":         locked,
        "transistor_aim_ps":           aim * 1e12,
        "coarse_code":                 found.coarse,
        "lock_units":                  found.units,
        "kprop0_mhz":                  found.kprop0 / 1e6,
        "kprop1_mhz":                  found.kprop1 / 1e6,
        "kprop0_static_mhz":           found.kprop0_static / 1e6,
        "kprop1_static_mhz":           found.kprop1_static / 1e6,
        "trim_start":                  trim_start,
        "trim_lock":                   trim_lock,
        "devices":                     transistor.devices,
        "accepted_points":             transistor.points,
        "cost_us_per_device_step":     transistor.cost * 1e6,
        "early_inputs":                settle.early_inputs + transistor.early_inputs,
        "fit_minutes":                 fit_minutes,
        "settle_minutes":              settle.minutes,
        "transistor_minutes":          transistor.minutes,
        "wall_minutes":                (time.monotonic() - began) / 60,
    }
    # the unit response is only known when the sigma-delta moved the unit count
    if np.isfinite(response["unit_ratio"]):
        figures["unit_fit_error_pct"] = (response["unit_ratio"] - 1) * 100
    summary["figures"] = figures
    summary["transistor"]["counts"] = counts.tolist()
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))

    # The settling run's sign figure is printed under the judged name as well, so both runs are held to it.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wrong_signs = {figures['settle_wrong_signs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, spice.SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
