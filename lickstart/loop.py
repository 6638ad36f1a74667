# ---------------------------------------------------------------------------
# loop.py  closed-loop bench: settling run, transistor run, model step
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from lickstart import blockfit, measure, mismatch, phasenoise, spice
from lickstart.acquisition import REGISTERS
from lickstart.benches import bbpd, logic
from lickstart.fits import (ACQUIRE_CHANGES, COSIM_DELAY, EDGE, FIRST_EDGE, GEAR_CHANGES, KI_ACQUIRE, KI_NARROW,
                            KI_WIDE, PROP_ACQUIRE, PROP_NARROW, PROP_WIDE, RATIO, RELEASE, SELECTS, STEP, T_REF,
                            WORKERS, LoopError, behavioural, ring_hz, say, select_for, start_integral)
from lickstart.model import Codes, ModelError, Oscillator, Parameters

# ---------------------------------------------------------------------------
# plan of a run
# ---------------------------------------------------------------------------
SETTLE_CYCLES   = 180
SETTLE_RETRY_STEPS = (1.5e-12, 1e-12)   # finer largest steps of the settling run after a stop
START_ERROR     = 50e-12      # deliberate error of the settling run's first comparison
HOLD_WINDOW     = 16
CASES           = "lickstart.benches.loop_cases"

# Transistor run. The register master writes the logic's codes in four cycles and sets manual in the fifth,
# the sequencer starts on the next edge and the retimer releases the ring one edge later, so the ring is
# released on reference edge MANUAL_RELEASE into the wide gear. The reference moves by one of STEPS at compared
# edge STEP_EDGE, the one after which the model's own loop reaches the narrow gear soonest among those whose
# correction is at least LEAST_CORRECTION, and the run ends RESTART_EDGES compared edges after the restart.
MANUAL_RELEASE   = 8
STEP_EDGE        = 2
STEPS            = tuple(sign * size * 1e-12 for size in (10, 12, 14, 16, 18, 20) for sign in (-1, 1))
LEAST_CORRECTION = 8e-12
RESTART_EDGES    = 16
JUDGED           = (8, 16)    # compared edges after the restart that the restart figure takes
LOCKED_EDGES     = 4          # compared edges before the hold that give the locked value
LONGEST          = 110        # reference edges at most, should the logic never end the run
PREDICTED        = 100        # compared edges of the model's runs that choose the step
MANUAL           = 16         # CONTROL bit
STANDBY          = 4          # CONTROL bit
COARSE, UNITS, TRIM, PRESETS, CONTROL, STATUS = 10, 11, 12, 13, 0, 8

# A manual start, like a wake, skips the acquisition, so the filter runs its wide gear and then its narrow one.
WAKE_REGISTERS  = replace(REGISTERS, acquire_changes=0)

# Inside the bracket that the detector's bisection leaves around its threshold the decision is not known,
# so the model's detector keeps its last decision there.
RESOLUTION      = (bbpd.HIGH - bbpd.LOW) / 2 ** bbpd.STEPS

# The Icarus shim of d_cosim cannot step back when ngspice rejects a time point after it advanced, so it
# reports the reversal and applies the next inputs at its own later time. A reversal under one largest step
# moves a digital event by less than the step, so each is counted and the largest is held to the step.
REVERSAL        = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
STOPPED         = "condition met: stop  when v(done)"

PROGRESS_CYCLES = 10
DECK            = spice.ROOT / "benches" / "loop.sp"
SETTLE_DECK     = spice.ROOT / "benches" / "loop_settle.sp"
IMAGES          = [spice.ROOT / "build" / "cosim" / name for name in ("logic_cosim.vvp", "loop_cosim.vvp")]
WAVES           = ["ref", "div", "ck", "early", "rel_ring", "rel_div", "gate_en", "ck_tx", "locked", "narrow", "done",
                   "supply"]
SETTLE_WAVES    = ["ref", "div", "early", "narrow", "supply"]


# ---------------------------------------------------------------------------
# deck size and cost
# ---------------------------------------------------------------------------
def devices(body, folder=None):
    """Transistors in a deck once every subcircuit is expanded. A relative include is looked for in the run
    folder, then in the project, as ngspice does."""
    inline = [spice.leaf_cells()]
    for line in body.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(words[1]) if len(words) == 2 else None
            if path is not None and not path.is_absolute():
                path = next((base / path for base in (Path(folder or "."), spice.ROOT) if (base / path).is_file()),
                            spice.ROOT / path)
            if path is None or not path.is_file():
                raise LoopError(f"the deck includes a file that is not there: {line.strip()}")
            inline.append(path.read_text())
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


def watch(at, name, cycles):
    """A progress callback for ngspice's simulated time: one line every ten reference cycles."""
    began = time.monotonic()
    shown = [0]

    def seen(now):
        cycle = min(int((now - FIRST_EDGE) // T_REF), cycles)
        while shown[0] + PROGRESS_CYCLES <= cycle:
            shown[0] += PROGRESS_CYCLES
            say(at, f"{name} run at reference cycle {shown[0]} of at most {cycles} "
                    f"after {(time.monotonic() - began) / 60:.1f} min")
    return seen


def images():
    for image in IMAGES:
        if not image.is_file():
            raise LoopError(f"no d_cosim image {image.relative_to(spice.ROOT)}: run 'make cosim'")


def reversals(log, step):
    """Count and largest size (s) of the shim's time reversals in a log. One of a step or more fails."""
    found = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(log)]
    if log.count("time reversal") != len(found):
        raise LoopError("the log holds a time reversal line that can't be read")
    largest = max(found, default=0.0)
    if largest >= step:
        raise LoopError(f"the Icarus shim went back {largest * 1e12:.3f} ps, not less than the {step * 1e12:g} ps step")
    return len(found), largest


def simulate(at, folder, deck, params, name, cycles):
    """One run of a loop deck in its own folder. Returns the log, the minutes and the transistor count."""
    body = spice.deck(deck, params)
    began = time.monotonic()
    log = spice.run(body, folder, name, at, title=f"closed loop, {name} run", progress=watch(at, name, cycles),
                    tolerated=REVERSAL)
    minutes = (time.monotonic() - began) / 60
    say(at, f"{name} run done after {minutes:.1f} min")
    if "FATAL" in log:
        line = next(line for line in log.split("\n") if "FATAL" in line)
        raise LoopError(f"the logic stopped the {name} run: {line.strip()}")
    return log, minutes, devices(body, folder)


# ---------------------------------------------------------------------------
# the logic's calibration around the model
# ---------------------------------------------------------------------------
def failures(results):
    """Message of every failed cocotb test in a results file."""
    if not Path(results).is_file():
        raise LoopError(f"cocotb wrote no {Path(results).name}")
    messages = []
    for test in ElementTree.parse(results).iter("testcase"):
        for fault in (test.find("failure"), test.find("error")):
            if fault is not None:
                text = fault.get("error_msg") or fault.get("message") or fault.text or "failed"
                messages.append(f"{test.get('name')}: {text.splitlines()[0]}")
    return messages


def calibrate(out, record, ratio):
    """The logic's cold start, preset search, trim calibration and refinement around the model with the
    parameters in record. Returns the codes it holds in lock, as its registers read them."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    result = out / "codes.json"
    result.unlink(missing_ok=True)
    results = logic.run_cases(out, CASES, {"LICKSTART_RECORD": str(Path(record).resolve()),
                                           "LICKSTART_RATIO": str(ratio), "LICKSTART_RESULT": str(result)})
    failed = failures(results)
    if failed:
        raise LoopError(f"the logic's calibration failed: {failed[0]}")
    if not result.is_file():
        raise LoopError("the logic's calibration wrote no codes")
    return json.loads(result.read_text())


# ---------------------------------------------------------------------------
# settling run
# ---------------------------------------------------------------------------
def write_params(path, found, trim, integral, ratio=RATIO):
    # a bridged div edge crosses half supply the d_cosim delay and half its ramp after model time
    div678_tcq = found.div678_tcq - COSIM_DELAY - found.div_edge / 2
    lines = [
        "# written by lickstart.loop from the model's block fits of this corner",
        "ref_delay_s         0",
        "ret_tcq_s           0",
        f"ret_trim_code       {trim}",
        "ret_trim_s          " + " ".join(f"{value:.6e}" for value in found.trims),
        f"ring_start_s        {found.ring_start:.6e}",
        f"ring_first_extra_s  {found.first_extra:.6e}",
        f"ring_f0_hz          {found.f0:.9e}",
        f"ring_kfine_hz       {found.kfine:.6e}",
        f"ring_kfine2_hz      {found.kfine2:.6e}",
        f"ring_kprop0_hz      {found.kprop0:.6e}",
        f"ring_kprop1_hz      {found.kprop1:.6e}",
        f"div4_tcq_s          {found.div4_tcq:.6e}",
        f"div4_k0             {found.div4_k0}",
        f"div678_tcq_s        {div678_tcq:.6e}",
        f"div678_m0           {found.div678_m0}",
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
        "narrow_force        0",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def first_error(parameters, coarse, units, trim, start4, start678, ratio, scale=1.0):
    """The model's first comparison after a release at these codes (s), its ring's frequency times scale."""
    oscillator = Oscillator(parameters, select_for(ratio))
    oscillator.scale = scale
    release = FIRST_EDGE + RELEASE * T_REF
    oscillator.set_codes(0.0, Codes(coarse, units, 0))
    oscillator.release(release, trim, start4, start678)
    oscillator.advance(release + 1.5 * T_REF)
    error = oscillator.phase_error(release + T_REF)
    if error is None:
        raise LoopError(f"the model gives no divided edge near the first comparison at trim {trim}")
    return error


def late_trim(parameters, codes, units, ratio):
    """The trim whose first comparison, predicted by the model at the preset's unit count, comes nearest to
    START_ERROR late."""
    errors = {trim: first_error(parameters, codes["coarse"], units, trim, codes["start4"], codes["start678"], ratio)
              for trim in range(len(parameters.trims))}
    trim = min(errors, key=lambda code: abs(errors[code] - START_ERROR))
    return trim, errors[trim]


def finer_steps(step):
    """The largest steps of the settling run's attempts: the bench's own, then two finer ones."""
    return [step] + [size for size in SETTLE_RETRY_STEPS if size < step]


def settle_run(at, folder, found, trim, integral, ratio, step=STEP):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder / "settle.params", found, trim, integral, ratio)
    stop = FIRST_EDGE + EDGE / 2 + (RELEASE + SETTLE_CYCLES) * T_REF + 3 * T_REF / 4

    # Under trap the 180-cycle run stopped at 412 ns with "Timestep too small"; gear ran it through, and it
    # integrates only refbuf, retimer and bbpd (design notes, logic and co-simulation 9). Under gear the same
    # stop still comes at some fits, always about 36 ps after a reference edge, and a finer largest step runs
    # through it, so the run is repeated at a finer step once or twice before it fails (design notes, loop
    # bench 18 and 20).
    stopped = []
    for size in finer_steps(step):
        params = {"trim": trim, "tstop": f"{stop:.6e}", "tstep": f"{size:.3e}",
                  "div_rise": f"{found.div_edge:.4e}"}
        try:
            log, minutes, count = simulate(at, folder, SETTLE_DECK, params, "settle", RELEASE + SETTLE_CYCLES)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            stopped.append(size)
            kept = folder / f"settle_{size * 1e12:g}ps.log"
            (folder / "settle.log").replace(kept)
            say(at, f"settling run stopped on the least step at a {size * 1e12:g} ps largest step, its log kept "
                    f"as {kept.name}; repeated at a finer step")
            continue
        count_reversed, largest = reversals(log, size)
        return {"minutes": minutes, "reversals": count_reversed, "reversal_max": largest,
                "early_inputs": log.count("warning: input"), "step": size, "stopped": len(stopped)}
    raise LoopError(f"the settling run stopped with \"Timestep too small\" at every largest step "
                    f"({', '.join(f'{size * 1e12:g} ps' for size in stopped)})")


def read_settle(at, folder):
    """Compared edges of the settling run, with the codes of its cycle trace."""
    folder = Path(folder)
    wave = measure.read_wrdata(folder / "settle.txt", SETTLE_WAVES)
    references = edges(wave, "ref", at)
    compared = references[RELEASE + 1:RELEASE + 1 + SETTLE_CYCLES]
    if compared.size < SETTLE_CYCLES:
        raise LoopError(f"the settling run ended after {compared.size} of {SETTLE_CYCLES} reference cycles")
    times, errors = measure.phase_error(compared, edges(wave, "div", at), T_REF / 2)
    if times.size != compared.size:
        raise LoopError(f"the settling run lost the divided clock at {compared.size - times.size} reference edges")
    trace = read_settle_trace(folder / "settle.trace")
    rows = trace_rows(trace["time"], compared)
    return Settle(errors=errors, decisions=np.interp(compared + T_REF / 2, wave["time"], wave["early"]) > at.vdd / 2,
                  units=trace["units"][rows], prop=trace["prop"][rows], narrow=trace["narrow"][rows])


@dataclass
class Settle:
    errors: np.ndarray
    decisions: np.ndarray
    units: np.ndarray
    prop: np.ndarray
    narrow: np.ndarray


def read_settle_trace(path):
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")] \
        if Path(path).is_file() else []
    if not rows:
        raise LoopError(f"the cycle trace {Path(path).name} is missing or empty")
    try:
        return {"time":     np.array([float(row[1]) for row in rows]) * 1e-12,
                "units":    np.array([int(row[5]) for row in rows]),
                "prop":     np.array([int(row[6], 2) for row in rows]),
                "narrow":   np.array([row[7] == "narrow" for row in rows]),
                "integral": np.array([int(row[8]) for row in rows])}
    except (IndexError, ValueError) as error:
        raise LoopError(f"the cycle trace {Path(path).name} has a line it can't read: {error}") from None


# ---------------------------------------------------------------------------
# transistor run
# ---------------------------------------------------------------------------
def register_script(codes, ratio, end=RESTART_EDGES, standby=True):
    """The register master's commands: the codes that the calibration read, the manual start, a wait for
    locked, a standby request and its release, and the end of the run."""
    select = select_for(ratio)
    lines = ["# written by lickstart.loop: the logic's calibrated codes, loaded as a manual start",
             f"write {COARSE} {codes['coarse']}",
             f"write {UNITS} {codes['integral'] >> 6}",
             f"write {TRIM} {codes['trim']}",
             f"write {PRESETS} {codes['start678'] << 2 | codes['start4']}",
             f"write {CONTROL} {select | MANUAL}"]
    if standby:
        lines += [f"until {STATUS} 1 1",
                  f"write {CONTROL} {select | MANUAL | STANDBY}",
                  f"write {CONTROL} {select | MANUAL}"]
    lines.append(f"end {end}")
    return "\n".join(lines) + "\n"


def reference_source(moved_from, size, edges_count=LONGEST):
    """The reference at its source, its edges from index moved_from on size later."""
    if not (np.isfinite(size) and abs(size) < T_REF / 2 - EDGE):
        raise LoopError(f"a reference step of {size!r} s is no phase step within half a cycle")
    points = ["0 0"]
    for index in range(edges_count):
        start = FIRST_EDGE + index * T_REF + (size if index >= moved_from else 0.0)
        for moment, level in ((start, "0"), (start + EDGE, "{vdd}"), (start + T_REF / 2, "{vdd}"),
                              (start + T_REF / 2 + EDGE, "0")):
            points.append(f"{moment:.6e} {level}")
    lines = ["* written by lickstart.loop: reference source with its phase step",
             "vref ref_src 0 pwl("]
    lines += [f"+ {' '.join(points[index:index + 4])}" for index in range(0, len(points), 4)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def transistor_run(at, folder, codes, ratio, step_size, step=STEP, end=RESTART_EDGES, standby=True,
                   longest=LONGEST):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "registers.txt").write_text(register_script(codes, ratio, end, standby))
    (folder / "reference.sp").write_text(reference_source(MANUAL_RELEASE + STEP_EDGE, step_size, longest + 1))
    stop = FIRST_EDGE + longest * T_REF
    log, minutes, count = simulate(at, folder, DECK, {"tstop": f"{stop:.6e}", "tstep": f"{step:.3e}"},
                                   "loop", longest)
    if STOPPED not in log:
        raise LoopError(f"the logic never ended the transistor run within {longest} reference cycles")
    per_step, points = cost(log, count)
    count_reversed, largest = reversals(log, step)
    return {"log": log, "minutes": minutes, "devices": count, "points": points, "cost": per_step,
            "reversals": count_reversed, "reversal_max": largest, "early_inputs": log.count("warning: input")}


def read_trace(path, coarse=False):
    """The logic's cycle trace of the transistor run, one row a reference edge, with the coarse code when
    coarse is set."""
    path = Path(path)
    rows = [line.split() for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")] \
        if path.is_file() else []
    if not rows:
        raise LoopError(f"the cycle trace {path.name} is missing or empty")
    try:
        codes = {"coarse": np.array([int(row[12]) for row in rows])} if coarse else {}
        return {**codes,
                "time":        np.array([float(row[1]) for row in rows]) * 1e-12,
                "state":       [row[2] for row in rows],
                "gear":        [row[3] for row in rows],
                "early":       np.array([row[4] == "1" for row in rows]),
                "stepped":     np.array([row[5] == "1" for row in rows]),
                "units":       np.array([int(row[6]) for row in rows]),
                "prop":        np.array([int(row[7], 2) for row in rows]),
                "integral":    np.array([int(row[8]) for row in rows]),
                "accumulator": np.array([int(row[9]) for row in rows]),
                "locked":      np.array([row[10] == "1" for row in rows])}
    except (IndexError, ValueError) as error:
        raise LoopError(f"the cycle trace {path.name} has a line it can't read: {error}") from None


def trace_rows(times, compared):
    """Index of the trace line of each compared reference edge. A line more than a quarter cycle away
    belongs to another edge, so an edge without its own line fails."""
    times, compared = np.asarray(times, float), np.asarray(compared, float)
    nearest = np.array([np.argmin(np.abs(times - edge)) for edge in compared], int)
    apart = np.abs(times[nearest] - compared)
    if np.any(apart > T_REF / 4):
        missing = compared[apart > T_REF / 4]
        raise LoopError(f"the cycle trace has no line for {missing.size} compared reference edges, "
                        f"the first at {missing[0] * 1e9:.3f} ns")
    return nearest


def edges(wave, name, at, rising=True):
    return measure.edges(wave["time"], wave[name], at.vdd / 2, rising)


@dataclass
class Part:
    """The compared edges of one running stretch of the transistor run, release to hold or to the end."""
    references: np.ndarray
    errors: np.ndarray
    decisions: np.ndarray
    units: np.ndarray
    prop: np.ndarray
    narrow: np.ndarray
    wide: np.ndarray
    stepped: np.ndarray
    integral: np.ndarray


def parts(wave, trace, at):
    """The locked stretch from the manual start to the hold, and the stretch from the restart to the end."""
    references = edges(wave, "ref", at)
    divided = edges(wave, "div", at)
    # The retimer's flip-flop may come out of the operating point set, so rel_ring can fall once before the
    # first release.
    releases = edges(wave, "rel_ring", at)
    holds = edges(wave, "rel_ring", at, rising=False)
    holds = holds[holds > releases[0]] if releases.size else holds
    if releases.size != 2 or holds.size != 1 or not releases[0] < holds[0] < releases[1]:
        raise LoopError(f"the ring was released {releases.size} and held {holds.size} times, not twice and once "
                        "in between")
    start = int(np.searchsorted(references, releases[0])) - 1
    if start != MANUAL_RELEASE:
        raise LoopError(f"the manual start released the ring on reference edge {start}, not {MANUAL_RELEASE}, "
                        "so the reference step missed its edge")
    held = divided[(divided > holds[0] + T_REF / 2) & (divided < releases[1])]
    if held.size:
        raise LoopError(f"{held.size} divided edges in standby: the dividers were not held")

    # The reference edge that holds the ring comes a trim delay before rel_ring falls, and its divided edge
    # races the hold, so the locked stretch ends with the edge before it.
    found = []
    for first, last in ((releases[0], holds[0] - T_REF / 2), (releases[1], references[-1] + T_REF)):
        compared = references[(references > first) & (references < last)]
        times, errors = measure.phase_error(compared, divided, T_REF / 2)
        if times.size != compared.size:
            raise LoopError(f"{compared.size - times.size} compared edges had no divided edge")
        rows = trace_rows(trace["time"], compared)
        found.append(Part(references=compared, errors=errors,
                          decisions=np.interp(compared + T_REF / 2, wave["time"], wave["early"]) > at.vdd / 2,
                          units=trace["units"][rows], prop=trace["prop"][rows],
                          narrow=np.array([trace["gear"][row] == "narrow" for row in rows]),
                          wide=np.array([trace["gear"][row] == "wide" for row in rows]),
                          stepped=trace["stepped"][rows], integral=trace["integral"][rows]))
    if found[1].references.size < JUDGED[1]:
        raise LoopError(f"the run ended {found[1].references.size} compared edges after the restart, "
                        f"not {JUDGED[1]}")
    return found


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def wrong_signs(decisions, prop, units, narrow, stepped=None):
    """Code updates that oppose the decision that caused them, two reference edges earlier.

    The elements of the gear in force must be on when the decision was early and off when it was late. In
    the wide gear the unit count follows the integral alone, so a unit step against the decision is wrong as
    well. In the narrow gear the sigma-delta moves the unit count every cycle by design, so only the element is
    judged. stepped, when given, marks the edges that applied a decision; others are not judged.
    """
    if not len(decisions) == len(prop) == len(units) == len(narrow) or (stepped is not None
                                                                        and len(stepped) != len(decisions)):
        raise LoopError("the decisions and the codes of a run must cover the same edges")
    wrong = 0
    for made in range(len(decisions) - 2):
        landed = made + 2
        if stepped is not None and not stepped[landed]:
            continue
        early = bool(decisions[made])
        expected = (PROP_NARROW if narrow[landed] else PROP_WIDE) if early else 0
        if prop[landed] != expected:
            wrong += 1
            continue
        if not narrow[landed]:
            step = units[landed] - units[landed - 1]
            if step * (1 if early else -1) < 0:
                wrong += 1
    return wrong


def count_errors(wave, references, ratio, at):
    """Compared cycles whose ring cycles between divided edges differ from the ratio."""
    clocks = edges(wave, "ck", at)
    divided = edges(wave, "div", at)
    counted = divided[(divided > references[0] - T_REF / 2) & (divided < references[-1] + T_REF / 2)]
    counts = measure.cycle_counts(clocks, counted)
    return int(np.count_nonzero(counts != ratio)), counts


def power(wave, stop, at, cycles=4):
    return measure.average(wave["time"], -wave["supply"], stop - cycles * T_REF, stop) * at.vdd


def settled(errors, narrow):
    """Start error, largest error over the last hold window, and the cycle of the narrow gear."""
    if errors.size < HOLD_WINDOW + 1:
        raise LoopError(f"the run compared {errors.size} reference edges, fewer than the hold window of "
                        f"{HOLD_WINDOW} and a start")
    shift = np.flatnonzero(narrow)
    return {"start_error_ps": abs(errors[0]) * 1e12,
            "hold_error_ps":  np.max(np.abs(errors[-HOLD_WINDOW:])) * 1e12,
            "narrow_cycle":   int(shift[0]) + 1 if shift.size else -1}


def restart_figures(lock, after, judged=JUDGED, locked_edges=LOCKED_EDGES):
    """The locked value (mean error over the last compared edges before the hold), the first error after the
    restart, and the largest distance from the locked value over the judged compared edges (1 the first)."""
    lock, after = np.asarray(lock, float), np.asarray(after, float)
    if lock.size < locked_edges:
        raise LoopError(f"{lock.size} compared edges before the hold, fewer than the {locked_edges} of the "
                        "locked value")
    if after.size < judged[1]:
        raise LoopError(f"{after.size} compared edges after the restart, fewer than the {judged[1]} judged")
    if not np.all(np.isfinite(lock)) or not np.all(np.isfinite(after)):
        raise LoopError("a phase error is not a finite number")
    locked = float(np.mean(lock[-locked_edges:]))
    return {"restart_error_ps": float(np.max(np.abs(after[judged[0] - 1:judged[1]] - locked))) * 1e12,
            "restart_first_ps": float(after[0]) * 1e12,
            "locked_ps":        locked * 1e12}


def step_size(parameters, codes, ratio):
    """The reference step (s, later positive) of STEPS after which the model's own loop, from the manual start's
    codes and its own first comparison, reaches the narrow gear soonest with a correction of at least
    LEAST_CORRECTION. Returns the step, the model's first comparison and its narrow edge (from 1)."""
    first = first_error(parameters, codes["coarse"], codes["integral"] >> 6, codes["trim"], codes["start4"],
                        codes["start678"], ratio)
    ring = phasenoise.Ring.fitted(parameters, ratio, codes["coarse"])
    start = phasenoise.Start(integral=codes["integral"] >> 6 << 6, error=first)
    best = None
    for size in STEPS:
        disturbance = phasenoise.reference_step(size, STEP_EDGE - 1, PREDICTED)
        trace = phasenoise.run(ring, WAKE_REGISTERS, PREDICTED, disturbance, parameters.offset, RESOLUTION,
                               start=start)
        errors = phasenoise.phase_error(trace, disturbance)
        correction = np.max(np.abs(errors[STEP_EDGE - 1:] - errors[STEP_EDGE - 1]))
        narrow = trace.gear.index("narrow") + 1 if "narrow" in trace.gear else PREDICTED + 1
        if correction >= LEAST_CORRECTION and (best is None or narrow < best[2]):
            best = (size, first, narrow)
    if best is None:
        raise LoopError(f"no reference step of 10 to 20 ps gives the model a correction of "
                        f"{LEAST_CORRECTION * 1e12:g} ps")
    return best


def model_step(parameters, coarse, part, ratio, size, first=STEP_EDGE - 1):
    """The model's own loop through the same reference step, from the codes, integral and phase of the
    transistor run's first compared edge, with the filter's own wide and narrow gears from its preset, over the
    compared edges of the locked stretch. Returns the model's errors and its trace."""
    if not part.wide[0]:
        raise LoopError("the loop did not start in the wide gear after the manual start")
    count = part.errors.size
    if count < first + 3:
        raise LoopError(f"the locked stretch holds {count} compared edges, too few for a step response")
    ring = phasenoise.Ring.fitted(parameters, ratio, coarse)
    start = phasenoise.Start(integral=int(part.integral[0]), error=float(part.errors[0]))
    disturbance = phasenoise.reference_step(size, first, count)
    trace = phasenoise.run(ring, WAKE_REGISTERS, count, disturbance, parameters.offset, RESOLUTION, start=start)
    return phasenoise.phase_error(trace, disturbance), trace


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def model_side(at, folder, pool, ratio, step=STEP, calibrated=True, by="python3 -m lickstart.loop"):
    """Block fits at the corner, written as the model's record, and the logic's calibration around them
    unless calibrated is clear (the codes are then None)."""
    record, chain = blockfit.fits_and_chain(at, folder / "blocks", pool, step=step, ratio=ratio)
    path = folder / f"model_{at.name}.json"
    blockfit.write(path, {"corner": at.name,
                          "source": f"written by {by} from transistor block runs (schematic) at {at.label}",
                          "vdd_v": at.vdd, "temp_c": at.temp, **record})
    parameters = Parameters.read(path)
    if not calibrated:
        return parameters, chain, None
    say(at, f"model parameters in {path.name}, the logic's calibration at ratio {ratio}")
    codes = calibrate(folder / "logic", path, ratio)
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    return parameters, chain, codes


def bench(at, folder, ratio, workers, step=STEP):
    began = time.monotonic()
    images()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        parameters, chain, codes = model_side(at, folder, pool, ratio, step)
    fit_minutes = (time.monotonic() - began) / 60
    say(at, f"fits and calibration done after {fit_minutes:.1f} min: coarse {codes['coarse']}, integral "
            f"{codes['integral']}, trim {codes['trim']}, presets {codes['start4']} and {codes['start678']}")

    # settling run from the logic's band, late by about START_ERROR, the integral one search resolution low
    found = behavioural(parameters, codes["coarse"], codes["start4"], codes["start678"], chain["div_edge"], ratio)
    preset = start_integral(found, ratio)
    trim_start, predicted_start = late_trim(parameters, codes, (preset + 32) // 64, ratio)

    size, first, predicted_narrow = step_size(parameters, codes, ratio)

    with ThreadPoolExecutor(max_workers=2) as pool:
        say(at, f"settling run ({SETTLE_CYCLES} cycles, trim {trim_start}) and transistor run (reference step "
                f"{size * 1e12:+.2f} ps) started")
        settle_job = pool.submit(settle_run, at, folder / "settle", found, trim_start, preset, ratio, step)
        transistor_job = pool.submit(transistor_run, at, folder / "transistor", codes, ratio, size, step)
        settle, run = settle_job.result(), transistor_job.result()

    done = {"start_predicted_ps": predicted_start * 1e12, "trim_start": trim_start, "settle_integral": preset,
            "step_ps": size * 1e12, "manual_first_predicted_ps": first * 1e12,
            "model_narrow_predicted": predicted_narrow,
            "cosim_reversals": run["reversals"], "cosim_reversal_max_ps": run["reversal_max"] * 1e12,
            "settle_reversals": settle["reversals"], "early_inputs": settle["early_inputs"] + run["early_inputs"],
            "settle_step_ps": settle["step"] * 1e12, "settle_stops": settle["stopped"],
            "transistor_step_ps": step * 1e12, "devices": run["devices"],
            "accepted_points": run["points"], "cost_us_per_device_step": run["cost"] * 1e6,
            "fit_minutes": fit_minutes, "settle_minutes": settle["minutes"], "transistor_minutes": run["minutes"]}
    figures = judge(at, folder, ratio, parameters, codes, found, done)
    figures["minutes"] = (time.monotonic() - began) / 60

    # Both runs are held to the sign row under its judged name.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wrong_signs = {figures['transistor_wrong_signs']}")
    print(f"wrong_signs = {figures['settle_wrong_signs']}")
    return figures


def judge(at, folder, ratio, parameters, codes, found, done):
    """Figures of the two runs from their files in folder, with those of the runs themselves in done."""
    settle = read_settle(at, folder / "settle")
    wave = measure.read_wrdata(folder / "transistor" / "loop.txt", WAVES)
    trace = read_trace(folder / "transistor" / "loop.trace")
    lock, after = parts(wave, trace, at)
    model_errors, model_trace = model_step(parameters, codes["coarse"], lock, ratio, done["step_ps"] * 1e-12)
    step_error = measure.step_error(lock.errors, model_errors, STEP_EDGE - 1)
    counts_wrong = [count_errors(wave, part.references, ratio, at) for part in (lock, after)]
    restart = restart_figures(lock.errors, after.errors)

    summary = {"corner": at.name, "ratio": ratio, "codes": codes, "fit": asdict(found),
               "settle": {"errors_ps": (settle.errors * 1e12).tolist(), "units": settle.units.tolist(),
                          "narrow": settle.narrow.tolist()},
               "transistor": {part_name: {"errors_ps": (part.errors * 1e12).tolist(), "units": part.units.tolist(),
                                          "prop": part.prop.tolist(), "narrow": part.narrow.tolist(),
                                          "wide": part.wide.tolist(), "integral": part.integral.tolist()}
                              for part_name, part in (("lock", lock), ("restart", after))},
               "step": {"first": STEP_EDGE, "size_ps": done["step_ps"], "transistor_ps": (lock.errors * 1e12).tolist(),
                        "model_ps": (model_errors * 1e12).tolist(), "model_gear": list(model_trace.gear)}}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))
    if not settle.narrow[-1]:
        raise LoopError(f"the settling run ended in the wide gear after {SETTLE_CYCLES} reference cycles")

    from_settle = settled(settle.errors, settle.narrow)
    figures = {
        "start_error_ps":          from_settle["start_error_ps"],
        "hold_error_ps":           from_settle["hold_error_ps"],
        "narrow_cycle":            from_settle["narrow_cycle"],
        "settle_wrong_signs":      wrong_signs(settle.decisions, settle.prop, settle.units, settle.narrow),
        "count_error":             sum(wrong for wrong, _ in counts_wrong),
        "transistor_wrong_signs":  sum(wrong_signs(part.decisions, part.prop, part.units, part.narrow, part.stepped)
                                       for part in (lock, after)),
        "power_mw":                power(wave, after.references[-1], at) * 1e3,
        "step_error_pct":          step_error,
        "step_edges":              lock.errors.size - STEP_EDGE + 1,
        "model_narrow_edge":       model_trace.gear.index("narrow") + 1 if "narrow" in model_trace.gear else -1,
        "transistor_narrow_edge":  int(np.flatnonzero(lock.narrow)[0]) + 1 if lock.narrow.any() else -1,
        **restart,
        "compared_lock":           lock.references.size,
        "compared_restart":        after.references.size,
        "coarse_code":             codes["coarse"],
        "integral":                codes["integral"],
        "trim":                    codes["trim"],
        "div4_start":              codes["start4"],
        "div678_start":            codes["start678"],
        "lock_units":              found.units,
        **done,
    }
    summary["figures"] = figures
    summary["transistor"]["counts"] = [counts.tolist() for _, counts in counts_wrong]
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))
    return figures


def full_lock(at, folder, cycles, workers, step=STEP):
    """The transistor loop alone from the settling run's late start to lock over cycles compared edges, and
    its record in doc/runs."""
    record = spice.ROOT / "doc" / "runs" / f"full_lock_{at.name}.txt"
    began = time.monotonic()
    lines = [f"# written by 'make lock-full' (python3 -m lickstart.loop --full) at corner {at.label} on "
             f"{time.strftime('%Y-%m-%d')}",
             "# schematic, every analog block on transistors, the whole logic in d_cosim, started by the register "
             "bus as a manual start",
             f"# at the settling run's late trim and integral preset, {cycles} compared edges, {step * 1e12:g} ps step"]
    try:
        images()
        with ThreadPoolExecutor(max_workers=workers) as pool:
            parameters, chain, codes = model_side(at, folder, pool, RATIO, step)
        found = behavioural(parameters, codes["coarse"], codes["start4"], codes["start678"], chain["div_edge"])
        preset = start_integral(found)
        trim, predicted = late_trim(parameters, codes, (preset + 32) // 64, RATIO)
        late = {**codes, "integral": preset, "trim": trim}
        run = transistor_run(at, folder / "full", late, RATIO, 0.0, step, end=cycles, standby=False,
                             longest=MANUAL_RELEASE + cycles + 4)
        wave = measure.read_wrdata(folder / "full" / "loop.txt", WAVES)
        trace = read_trace(folder / "full" / "loop.trace")
        references = edges(wave, "ref", at)
        compared = references[references > edges(wave, "rel_ring", at)[0]][:cycles]
        times, errors = measure.phase_error(compared, edges(wave, "div", at), T_REF / 2)
        if times.size != compared.size or compared.size < cycles:
            raise LoopError(f"the run compared {times.size} of {cycles} reference edges")
        rows = trace_rows(trace["time"], compared)
        narrow = np.array([trace["gear"][row] == "narrow" for row in rows])
        decisions = np.interp(compared + T_REF / 2, wave["time"], wave["early"]) > at.vdd / 2
        figures = settled(errors, narrow)
        figures |= {"predicted_start_ps": predicted * 1e12, "trim": trim, "integral": preset,
                    "count_error": count_errors(wave, compared, RATIO, at)[0],
                    "wrong_signs": wrong_signs(decisions, trace["prop"][rows], trace["units"][rows], narrow,
                                               trace["stepped"][rows]),
                    "power_mw": power(wave, compared[-1], at) * 1e3, "devices": run["devices"],
                    "accepted_points": run["points"], "cost_us_per_device_step": run["cost"] * 1e6,
                    "cosim_reversals": run["reversals"], "run_minutes": run["minutes"],
                    "minutes": (time.monotonic() - began) / 60}
        lines += [f"{name:<26} {value:.6g}" for name, value in figures.items()]
        lines.append("errors_ps " + " ".join(f"{value:.2f}" for value in errors * 1e12))
        status = 0
    except (LoopError, blockfit.BlockfitError, logic.BenchError, ModelError, spice.SimulationError,
            measure.MeasureError) as error:
        lines += [f"failed                     {error}",
                  f"minutes                    {(time.monotonic() - began) / 60:.1f}"]
        status = 1
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop bench at a corner: settling run, transistor run with "
                                                 "the whole logic, and the model's step")
    spice.corner_options(parser)
    parser.add_argument("--out", default=None, help="run folder (SIGNOFF_DIR under signoff)")
    parser.add_argument("--ratio", type=int, default=RATIO, choices=sorted(SELECTS))
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side in the block fits")
    parser.add_argument("--step", type=float, default=STEP,
                        help="largest time step of the chain and transistor runs (s), for the accuracy check")
    parser.add_argument("--full", type=int, default=None, metavar="CYCLES",
                        help="lock on transistors alone from the late start over CYCLES compared edges instead")
    args = parser.parse_args(argv)
    if args.full is not None and not HOLD_WINDOW < args.full < 256:
        parser.error(f"--full takes more than {HOLD_WINDOW} and fewer than 256 compared edges")
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: pass --out or set SIGNOFF_DIR")
    try:
        at = spice.corner(args.corner, args.at)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if args.full is not None:
            return full_lock(at, folder, args.full, args.workers, args.step)
        bench(at, folder, args.ratio, args.workers, args.step)
    except (LoopError, blockfit.BlockfitError, logic.BenchError, phasenoise.NoiseError, ModelError,
            spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
