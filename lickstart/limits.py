# ---------------------------------------------------------------------------
# limits.py  operating limits of the loop from the model
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import re
import resource
import sys
import textwrap
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from lickstart import acquisition, crossings, phasenoise, spice
from lickstart.fits import SELECTS
from lickstart.model import COARSE, T_REF, UNITS, ModelError, Parameters

CORNERS     = ("tt", "ss", "ff")
RATIOS      = (32, 24, 28)
MODELS      = spice.ROOT / "tests" / "cases"
DOC         = Path("doc") / "limits.rst"
CASES       = "lickstart.benches.limits_cases"
COMMAND     = "make limits"

# lickstart_lock and lickstart_monitor
RUN         = 96              # decisions of one sign
SLIP        = 32              # decisions of the four successive runs that mark slips without the windows
SLIP_RUNS   = 4
WINDOW      = 32              # reference cycles of a monitor window
DRIFT       = 4               # ck4 edges that the windows' running count may be off, in lock

# the gears' own loop
GEARS       = ("narrow", "wide", "acquisition")
SETTLE      = 1024            # edges in lock before the disturbance
WATCH       = 4096            # edges after a step
RAMP_UNITS  = 14              # fine units a ramp moves the ring at most
RAMP_LEAST  = 256             # edges of the fastest ramp tried
BANK_ROOM   = 4               # fine units a ramp leaves to the bank's end
FIRST_STEP  = 0.25e-3         # V, the first step tried
ITERATIONS  = 12
DOUBLINGS   = 12
CHECKS      = (0.25, 0.5, 0.75)

# The count of sign changes that ends the acquisition is set past its five-bit counter, so that the
# acquisition's gains stay in force for a whole run.
HELD_ACQUISITION = dataclasses.replace(acquisition.REGISTERS, acquire_changes=32)
LOCKED_GEARS = phasenoise.gears(phasenoise.Registers(
    ki_wide=acquisition.REGISTERS.ki_wide, ki_narrow=acquisition.REGISTERS.ki_narrow,
    prop_wide=acquisition.REGISTERS.prop_wide, prop_narrow=acquisition.REGISTERS.prop_narrow))


class LimitsError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------
def read_fits(models, corner):
    if corner not in CORNERS:
        raise LimitsError(f"no corner {corner!r}: the block fits are made at {', '.join(CORNERS)}")
    path = Path(models) / f"model_{corner}.json"
    try:
        parameters = Parameters.read(path)
    except ModelError as error:
        raise LimitsError(f"block fits of {corner}: {error}") from None
    if parameters.corner != corner:
        raise LimitsError(f"{path} holds the block fits of {parameters.corner!r}, not of {corner}")
    return parameters


def select_of(ratio):
    if ratio not in SELECTS:
        raise LimitsError(f"no ratio {ratio!r}: the loop multiplies by {', '.join(map(str, sorted(SELECTS)))}")
    return SELECTS[ratio]


@dataclass(frozen=True, eq=False)
class Loop:
    """The ring of one corner at one ratio, at the coarse code whose narrow-gear lock code lies nearest the
    middle of the fine bank."""
    parameters: Parameters
    ratio: int
    coarse: int
    ring: phasenoise.Ring
    lock: float                  # narrow gear's lock code, fine units
    unit: float                  # one fine unit at the lock code, relative to the period


def loop_at(parameters, ratio):
    select_of(ratio)
    target = T_REF / ratio
    places = []
    for coarse in range(1 << COARSE):
        if not parameters.ring_period(coarse, 0, 0) < target < parameters.ring_period(coarse, UNITS, 0):
            continue
        ring = phasenoise.Ring.fitted(parameters, ratio, coarse)
        try:
            lock = ring.lock_units(LOCKED_GEARS["narrow"])
        except phasenoise.NoiseError:
            continue
        places.append((abs(lock - UNITS / 2), coarse, ring, lock))
    if not places:
        raise LimitsError(f"no coarse code brings the {parameters.corner} ring to ratio {ratio}")
    _, coarse, ring, lock = min(places, key=lambda place: place[:2])
    whole = min(int(lock), UNITS - 1)
    unit = (ring.periods[whole + 1, 0] - ring.periods[whole, 0]) / target
    return Loop(parameters, ratio, coarse, ring, lock, unit)


# ---------------------------------------------------------------------------
# pushing
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Pushing:
    supply_percent: float        # frequency, % a mV
    temperature_percent: float   # frequency, % a kelvin
    unit_percent: float          # one fine unit, % of the period
    supply_units: float          # lock code, fine units a mV
    temperature_units: float     # lock code, fine units a kelvin


def pushing(loop):
    """The ring's frequency against supply and temperature, from the block fits' slopes of its log period. A
    faster ring needs more fine units, so the lock code moves with the frequency."""
    supply = -loop.parameters.supply_per_v * 1e-3
    temperature = -loop.parameters.temperature_per_k
    return Pushing(100 * supply, 100 * temperature, 100 * loop.unit, supply / loop.unit, temperature / loop.unit)


# ---------------------------------------------------------------------------
# loss of lock
# ---------------------------------------------------------------------------
class RunDetector:
    """The loss in phase of rtl/lickstart_lock.sv, enabled throughout, one decision a reference edge. With the
    monitor's windows running, as in lock, the four runs of SLIP no longer declare a loss."""

    def __init__(self, windows=False):
        self.windows = windows
        self.last = False
        self.run = 0
        self.longs = 0

    def step(self, decision):
        """True on the edge on which lost_phase is set, where decision is the one this edge registers."""
        lost = self.run == RUN - 1 or (not self.windows and self.longs == SLIP_RUNS - 1 and self.run == SLIP - 1)
        if lost:
            self.run, self.longs = 0, 0
        elif bool(decision) == self.last:
            self.run += 1
        else:
            slip = not self.windows and self.run >= SLIP - 1
            self.longs = min(self.longs + 1, SLIP_RUNS - 1) if slip else 0
            self.run = 0
        self.last = bool(decision)
        return lost


def losses(decisions, windows=False):
    detector = RunDetector(windows)
    return [edge for edge, decision in enumerate(decisions) if detector.step(decision)]


def count_losses(errors, ratio, delay):
    """Edges on which the monitor's windows of rtl/lickstart_monitor.sv declare a loss in frequency, from the
    divided edge less the reference edge of every edge (s): a window off by 1/64 of its nominal count, or the
    running count of the windows since the first edge off by DRIFT ck4 edges. ck4 leads the divided edge by delay,
    and an edge that leads the reference edge is counted in its cycle, so the count of edge k less its nominal is
    floor((delay - error) / ck4 period) plus a constant."""
    quarter = 4 * T_REF / ratio
    count = np.floor((delay - np.asarray(errors, float)) / quarter)
    lost = []
    for end in range(WINDOW, count.size, WINDOW):
        reading = count[end] - count[end - WINDOW]
        if 8 * abs(reading) >= ratio or abs(count[end] - count[0]) >= DRIFT:
            lost.append(end)
    return lost


# ---------------------------------------------------------------------------
# disturbances as the divided edge's drift
# ---------------------------------------------------------------------------
def supply_step(parameters, volts, cycles, at=SETTLE):
    """A supply step on edge at lengthens every later reference cycle by T_REF (exp(supply_per_v volts) - 1)."""
    lengthening = T_REF * math.expm1(parameters.supply_per_v * volts)
    return np.maximum(np.arange(cycles) - at, 0) * lengthening


def temperature_ramp(parameters, kelvin_per_second, ramp_cycles, cycles, at=SETTLE):
    """A temperature ramp from edge at for ramp_cycles, after which it stays. Each cycle runs at the
    temperature of the edge that begins it."""
    elapsed = np.clip(np.arange(cycles) - at, 0, ramp_cycles) * T_REF
    lengthening = T_REF * np.expm1(parameters.temperature_per_k * kelvin_per_second * elapsed)
    return np.concatenate(([0.0], np.cumsum(lengthening)[:-1]))


def ramp_span(loop, sign):
    """Fine units that a ramp of the sign (+1 rising) may move the lock code: a warmer ring is slower and
    needs fewer units."""
    if loop.parameters.temperature_per_k == 0:
        raise LimitsError(f"the {loop.parameters.corner} block fits give the ring no temperature slope")
    rising = sign * loop.parameters.temperature_per_k > 0
    room = (loop.lock if rising else UNITS - loop.lock) - BANK_ROOM
    if room < RAMP_UNITS / 2:
        raise LimitsError(f"the lock code {loop.lock:.1f} leaves {room:.1f} fine units for a ramp")
    return min(RAMP_UNITS, room)


def ramp_edges(loop, kelvin_per_second):
    """Edges of a ramp at the rate over its span."""
    units_per_edge = abs(loop.parameters.temperature_per_k * kelvin_per_second) * T_REF / loop.unit
    return max(1, int(round(ramp_span(loop, kelvin_per_second) / units_per_edge)))


def fastest_ramp(loop, sign):
    """The rate (K/s, signed) of a ramp over its span in RAMP_LEAST edges."""
    rate = ramp_span(loop, sign) * loop.unit / (abs(loop.parameters.temperature_per_k) * T_REF * RAMP_LEAST)
    return math.copysign(rate, sign)


# ---------------------------------------------------------------------------
# one gear held alone
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Trial:
    held: bool
    lost: object                 # edge of the first loss of lock, or None
    bank: bool                   # the fine code met an end of the bank before any loss
    largest: float               # largest error at the detector after the disturbance began (s)


def gear_run(loop, gear, drift):
    """The gear's own loop from lock through a drift of the divided edge, with the detector's fitted offset."""
    cycles = drift.size
    quiet = np.zeros(cycles)
    disturbance = phasenoise.Disturbance(drift, quiet, quiet)
    offset = loop.parameters.offset
    if gear == "acquisition":
        off = loop.ring.lock_units(phasenoise.Gear("off", 0, 0, False))
        start = phasenoise.Start(int(acquisition.start_integral(off)), 0.0)
        return phasenoise.run(loop.ring, HELD_ACQUISITION, cycles, disturbance, offset, start=start)
    if gear not in LOCKED_GEARS:
        raise LimitsError(f"no gear {gear!r}")
    return phasenoise.run(loop.ring, LOCKED_GEARS[gear], cycles, disturbance, offset)


def judge(trace, loop, gear, at=SETTLE):
    """Held when lickstart_lock never declares a loss over the run's own decisions, nor in lock (the narrow
    gear) over the monitor's count, and the fine code stays off both ends of the bank."""
    windows = gear == "narrow"
    lost = losses(trace.error < 0, windows)
    if windows:
        lost = sorted(lost + count_losses(trace.output, loop.ratio, loop.parameters.div678_delay))
    ends = np.flatnonzero((trace.units <= 0) | (trace.units >= UNITS))
    bank = ends.size > 0 and (not lost or ends[0] < lost[0])
    return Trial(not lost and not ends.size, lost[0] if lost else None, bool(bank),
                 float(np.max(np.abs(trace.error[at:]))))


def step_trial(loop, gear, volts):
    return judge(gear_run(loop, gear, supply_step(loop.parameters, volts, SETTLE + WATCH)), loop, gear)


def ramp_trial(loop, gear, kelvin_per_second):
    if kelvin_per_second == 0:
        return judge(gear_run(loop, gear, np.zeros(SETTLE + WATCH)), loop, gear)
    edges = ramp_edges(loop, kelvin_per_second)
    drift = temperature_ramp(loop.parameters, kelvin_per_second, edges, SETTLE + edges + WATCH // 2)
    return judge(gear_run(loop, gear, drift), loop, gear)


# ---------------------------------------------------------------------------
# the largest disturbance that holds
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Limit:
    value: float                 # largest magnitude seen to hold
    failing: object              # least magnitude seen to fail, None when the cap held
    capped: bool                 # the cap held, so the limit lies above it
    gaps: tuple = ()             # magnitudes below value that failed
    bank: bool = False           # the least failing magnitude met an end of the fine bank before any loss

    @property
    def monotonic(self):
        return not self.gaps


def limit_search(first, iterations=ITERATIONS, doublings=DOUBLINGS, cap=None, checks=CHECKS):
    """The magnitudes to try, as a generator that is sent each one's outcome (True when it held) and returns
    the Limit.

    Zero must hold. From first the magnitude doubles until one fails, or with a cap only the cap is tried.
    Then iterations halvings of the bracket, and the points at checks of the result, which should hold too.
    """
    if not first > 0 or (cap is not None and not cap > 0):
        raise LimitsError(f"a search needs a positive first magnitude and cap, not {first!r} and {cap!r}")
    if not (yield 0.0):
        raise LimitsError("the loop does not hold even without a disturbance")
    holding, failing = 0.0, None
    if cap is not None:
        if (yield cap):
            return Limit(cap, None, True)
        failing = cap
    else:
        value = first
        for _ in range(doublings):
            if not (yield value):
                failing = value
                break
            holding, value = value, 2 * value
        else:
            raise LimitsError(f"the loop still held at {holding:.4g} after {doublings} doublings")
    for _ in range(iterations):
        middle = (holding + failing) / 2
        if (yield middle):
            holding = middle
        else:
            failing = middle
    gaps = []
    for fraction in checks:
        if holding > 0 and not (yield fraction * holding):
            gaps.append(fraction * holding)
    return Limit(holding, failing, False, tuple(gaps))


def drive(search, trial):
    """Runs a limit_search with trial(magnitude) -> bool. Returns the Limit."""
    try:
        magnitude = next(search)
        while True:
            magnitude = search.send(bool(trial(magnitude)))
    except StopIteration as stop:
        return stop.value


def worse(first, second):
    """The smaller of two limits, the one that capped losing to one that did not."""
    return min((first, second), key=lambda limit: (limit.value, limit.capped))


@dataclass(frozen=True)
class Hold:
    gear: str
    step_up: Limit               # V
    step_down: Limit
    ramp_rising: Limit           # K/s
    ramp_falling: Limit


def gear_holds(loop, gear):
    def searched(search, trial):
        trials = {}

        def held(magnitude):
            trials[magnitude] = trial(magnitude)
            return trials[magnitude].held
        limit = drive(search, held)
        return dataclasses.replace(limit, bank=limit.failing is not None and trials[limit.failing].bank)

    def step(sign):
        return searched(limit_search(FIRST_STEP), lambda volts: step_trial(loop, gear, sign * volts))

    def ramp(sign):
        cap = abs(fastest_ramp(loop, sign))
        return searched(limit_search(cap, cap=cap), lambda rate: ramp_trial(loop, gear, sign * rate))

    return Hold(gear, step(1), step(-1), ramp(1), ramp(-1))


# ---------------------------------------------------------------------------
# logic harness runs
# ---------------------------------------------------------------------------
KINDS = ("recovery", "standby", "move")


def harness_cases(corners):
    return [f"{kind}_{corner}" for corner in corners for kind in KINDS]


def run_harness(out, models, corners, ratios):
    """The cases of limits_cases on the RTL in Icarus around the model, one process. Returns the entries of
    its record."""
    from lickstart.benches import logic

    out = Path(out).resolve()
    record = out / "harness.jsonl"
    record.unlink(missing_ok=True)
    names = harness_cases(corners)
    env = {"LICKSTART_MODELS": str(Path(models).resolve()), "LICKSTART_LIMITS": str(record),
           "LICKSTART_RATIOS": ",".join(map(str, ratios))}
    try:
        built = logic.build(out)
        logic.execute(out, built, CASES, env, test_filter=logic.pattern(CASES, names))
    except SystemExit as error:
        raise LimitsError(f"the logic harness ended with status {error.code}, see {out / 'test.log'}") from None
    try:
        found, ran, failed = logic.outcomes(out / "results.xml")
    except logic.BenchError as error:
        raise LimitsError(str(error)) from None
    missing = [name for name in names if name not in ran]
    if missing or failed:
        raise LimitsError(f"harness cases {', '.join(missing + failed)} did not run to their end, "
                          f"see {out / 'test.log'}")
    return read_record(record)


FIELDS = {
    "recovery": ("corner", "ratio", "sign", "limit_mv", "failing_mv", "gaps_mv", "trials"),
    "standby":  ("corner", "ratio", "quantity", "sign", "limit", "failing", "gaps", "baseline_ps", "trials"),
    "move":     ("corner", "ratio", "direction", "from", "to", "band_units", "learned_units", "before_ps",
                 "largest_ps", "window_ps", "relock", "ramp_k_per_us", "ramp_cycles"),
}


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"the harness wrote no record ({path.name})")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise LimitsError(f"{path.name} line {number} is garbled: {line!r}") from None
        kind = entry.get("kind") if isinstance(entry, dict) else None
        if kind not in FIELDS:
            raise LimitsError(f"{path.name} line {number} holds no known kind of entry")
        absent = [name for name in FIELDS[kind] if name not in entry]
        if absent:
            raise LimitsError(f"{path.name} line {number} ({kind}) lacks {', '.join(absent)}")
        entries.append(entry)
    return entries


def pick(entries, kind, **keys):
    found = [entry for entry in entries if entry["kind"] == kind
             and all(entry[name] == value for name, value in keys.items())]
    if len(found) != 1:
        where = ", ".join(f"{name} {value}" for name, value in keys.items())
        raise LimitsError(f"the harness record holds {len(found)} {kind} entries at {where}, not one")
    return found[0]


# ---------------------------------------------------------------------------
# recovery and restart outcomes of the harness
# ---------------------------------------------------------------------------
RESTART_LIMIT = 30e-12
QUIET       = 400             # cycles locked in tracking that end a recovery
RECOVER_MIN = 600             # cycles after the step before a recovery may end
RECOVER_MAX = 2000


def recovery_outcome(slots):
    """The sequencer's outcome over the slots after a disturbance in lock: held (locked never fell), recovered
    (back in tracking for the last QUIET slots with the gate never closed and no search), searched, alarm, or
    not recovered."""
    if not slots:
        raise LimitsError("no slot after the disturbance")
    if any(slot.state == "SEARCH" for slot in slots):
        return "searched"
    if any(slot.alarm for slot in slots):
        return "alarm"
    tail = slots[-QUIET:]
    tracking = len(tail) == QUIET and all(slot.locked and slot.state == "LOCKED" and slot.narrow for slot in tail)
    if all(slot.locked for slot in slots) and tracking:
        return "held"
    if tracking and all(slot.gate_en for slot in slots):
        return "recovered"
    return "not recovered"


def recovery_done(slots):
    """Whether a recovery run can stop: a search or an alarm, or QUIET slots in tracking after RECOVER_MIN."""
    last = slots[-1]
    if last.state == "SEARCH" or last.alarm:
        return True
    return len(slots) >= RECOVER_MIN and all(slot.locked and slot.state == "LOCKED" for slot in slots[-QUIET:])


def restart_error(errors, first=8, last=16):
    """Largest error magnitude over compared edges first to last after a release (s)."""
    compared = [error for error in errors if error is not None]
    if len(compared) < last:
        raise LimitsError(f"{len(compared)} compared edges after the release, fewer than {last}")
    return max(abs(error) for error in compared[first - 1:last])


# ---------------------------------------------------------------------------
# document
# ---------------------------------------------------------------------------
def table(headers, rows):
    """A simple reStructuredText table, every column as wide as its widest cell."""
    cells = [[str(cell) for cell in row] for row in [headers, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join([*lines, rule])


def figure(limit, scale, digits=2):
    """A limit in the table's unit: above the cap, or a bracket's holding value, marked (a) where a smaller
    magnitude failed and (b) where the bank's end set it."""
    text = f"{limit.value * scale:.{digits}f}"
    if limit.capped:
        return f"> {text}"
    return text + " (a)" * bool(limit.gaps) + " (b)" * limit.bank


def signed(value, digits):
    return f"{value:+.{digits}f}"


WIDTH  = 78
MARKER = re.compile(r"^\.\. generated: (\S+)\s*$")


def fill(text, blocks):
    """text with the lines between each '.. generated: NAME' and the next '.. end' replaced by blocks[NAME].
    Every block must have its place, and every place its block."""
    lines, out, seen = text.splitlines(), [], set()
    index = 0
    while index < len(lines):
        match = MARKER.match(lines[index])
        out.append(lines[index])
        index += 1
        if not match:
            continue
        name = match[1]
        end = next((later for later in range(index, len(lines)) if lines[later].strip() == ".. end"), None)
        if end is None:
            raise LimitsError(f"the block {name} has no '.. end'")
        if name not in blocks:
            raise LimitsError(f"the document has a place for {name}, which the run did not make")
        out += ["", blocks[name].rstrip(), "", ".. end"]
        seen.add(name)
        index = end + 1
    unplaced = sorted(set(blocks) - seen)
    if unplaced:
        raise LimitsError(f"the document has no place for {', '.join(unplaced)}")
    return "\n".join(out) + "\n"


def stamp(run):
    return textwrap.fill(f"Model figures from ``{COMMAND}`` (``python3 -m lickstart.limits``) at commit "
                         f"{run['commit']}, run on {run['date']}.", WIDTH)


def listed(values):
    values = [str(value) for value in values]
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


def at_limit(entry):
    """The largest error (ps) and the longest relock (cycles, or the outcome where none) over the instants of a
    recovery search's limit."""
    target = entry["sign"] * entry["limit_mv"]
    trials = [trial for trial in entry["trials"] if math.isclose(trial["mv"], target, rel_tol=1e-9, abs_tol=1e-12)]
    if not trials:
        raise LimitsError(f"the recovery record at {entry['corner']} and ratio {entry['ratio']} has no trial at "
                          f"its limit")
    relocks = [trial["relock"] for trial in trials if trial["outcome"] == "recovered"]
    return max(trial["largest_ps"] for trial in trials), str(max(relocks)) if relocks else trials[0]["outcome"]


def mark(value, gaps, digits):
    return f"{value:.{digits}f}" + (" (a)" if gaps else "")


def blocks_of(run, loops, holds, entries):
    """The document's tables from one run at every corner, ratio 32 first."""
    corners, ratios = run["corners"], run["ratios"]
    stamped = "\n\n" + stamp(run)
    blocks = {"run": textwrap.fill(
        f"The run at commit {run['commit']} on {run['date']}, at ratio{'s' * (len(ratios) > 1)} {listed(ratios)}, "
        f"took {run['wall']:.1f} minutes of wall time and {run['processor']:.1f} processor minutes in one "
        f"process at a time, of which the logic harness took {run['harness_wall']:.1f} minutes.", WIDTH)}

    rows = []
    for corner in corners:
        loop = loops[corner, 32]
        push = pushing(loop)
        rows.append([corner, signed(push.supply_percent, 3), signed(push.temperature_percent, 3),
                     f"{push.unit_percent:.4f}", str(loop.coarse), f"{loop.lock:.1f}",
                     signed(push.supply_units, 2), signed(push.temperature_units, 2)])
    blocks["pushing"] = table(["corner", "%/mV", "%/K", "unit (%)", "coarse", "lock code", "units/mV", "units/K"],
                              rows) + stamped

    rows = []
    for corner in corners:
        for gear in GEARS:
            hold = holds[corner, 32, gear]
            rows.append([corner, gear, figure(hold.step_up, 1e3, 3), figure(hold.step_down, 1e3, 3),
                         figure(hold.ramp_rising, 1e-6), figure(hold.ramp_falling, 1e-6)])
    blocks["holds"] = table(["corner", "gear", "supply rise (mV)", "supply fall (mV)", "warming (K/us)",
                             "cooling (K/us)"], rows) + stamped

    rows = []
    for ratio in [ratio for ratio in ratios if ratio != 32]:
        for corner in corners:
            loop = loops[corner, ratio]
            cells = [str(ratio), corner, str(loop.coarse), f"{loop.lock:.1f}"]
            for gear in GEARS:
                hold = holds[corner, ratio, gear]
                cells.append(f"{figure(worse(hold.step_up, hold.step_down), 1e3, 3)}, "
                             f"{figure(worse(hold.ramp_rising, hold.ramp_falling), 1e-6)}")
            rows.append(cells)
    blocks["holds_ratios"] = (table(["ratio", "corner", "coarse", "lock code", *GEARS], rows) + stamped
                              if rows else "No other ratio was run.")

    rows = []
    for ratio in ratios:
        for corner in corners:
            cells = [str(ratio), corner]
            for sign in (1, -1):
                entry = pick(entries, "recovery", corner=corner, ratio=ratio, sign=sign)
                largest, relock = at_limit(entry)
                cells += [mark(entry["limit_mv"], entry["gaps_mv"], 2), f"{largest:.1f}", relock]
            rows.append(cells)
    blocks["recovery"] = table(["ratio", "corner", "rise (mV)", "error (ps)", "relock", "fall (mV)", "error (ps)",
                                "relock"], rows) + stamped

    rows = []
    for ratio in ratios:
        for corner in corners:
            found = {(quantity, sign): pick(entries, "standby", corner=corner, ratio=ratio, quantity=quantity,
                                            sign=sign)
                     for quantity in ("supply", "temperature") for sign in (1, -1)}
            cells = [str(ratio), corner, f"{found['supply', 1]['baseline_ps']:.1f}"]
            for entry in found.values():
                cells.append(mark(entry["limit"], entry["gaps"], 2))
            rows.append(cells)
    blocks["standby"] = table(["ratio", "corner", "no change (ps)", "supply rise (mV)", "supply fall (mV)",
                               "warming (K)", "cooling (K)"], rows) + stamped

    rows = []
    for ratio in ratios:
        for corner in corners:
            for direction in ("up", "down"):
                move = pick(entries, "move", corner=corner, ratio=ratio, direction=direction)
                rows.append([str(ratio), corner, f"{move['from']} to {move['to']}",
                             str(bin(move["from"] ^ move["to"]).count("1")), str(move["band_units"]),
                             f"{move['learned_units']:.1f}", f"{move['before_ps']:+.1f}",
                             f"{move['window_ps']:.1f}", f"{move['largest_ps']:.1f}", str(move["relock"])])
    blocks["moves"] = table(["ratio", "corner", "coarse", "bits", "search step", "learned step", "lag (ps)",
                             "8 cycles (ps)", "hit (ps)", "relock"], rows) + stamped
    return blocks


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def processor_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def report(loops, holds):
    lines = []
    for (corner, ratio), loop in loops.items():
        push = pushing(loop)
        lines.append(f"{corner} ratio {ratio}: coarse {loop.coarse}, lock {loop.lock:.2f} units, "
                     f"{push.supply_percent:+.4f} %/mV, {push.temperature_percent:+.4f} %/K, "
                     f"unit {push.unit_percent:.5f} %, {push.supply_units:+.3f} units/mV, "
                     f"{push.temperature_units:+.3f} units/K")
        for gear in GEARS:
            hold = holds[corner, ratio, gear]
            lines.append(f"  {gear:<12} supply rise {figure(hold.step_up, 1e3, 4)} mV, "
                         f"fall {figure(hold.step_down, 1e3, 4)} mV, "
                         f"warming {figure(hold.ramp_rising, 1e-6, 3)} K/us, "
                         f"cooling {figure(hold.ramp_falling, 1e-6, 3)} K/us")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating limits of the loop from the model and the logic "
                                                 "harness")
    parser.add_argument("--corner", action="append", help="only these corners (tt, ss, ff)")
    parser.add_argument("--ratio", action="append", type=int, help="only these ratios (24, 28, 32)")
    parser.add_argument("--models", type=Path, default=MODELS, help="folder of model_<corner>.json")
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build" / "runs" / "limits")
    parser.add_argument("--doc", type=Path, help="datasheet section to fill, every corner and ratio 32 needed")
    parser.add_argument("--no-harness", action="store_true", help="the gears' own loop only")
    args = parser.parse_args(argv)
    began = time.monotonic()
    corners = args.corner or list(CORNERS)
    ratios = args.ratio or list(RATIOS)
    try:
        for ratio in ratios:
            select_of(ratio)
        fits = {corner: read_fits(args.models, corner) for corner in corners}
        if args.doc and (set(corners) != set(CORNERS) or 32 not in ratios or args.no_harness):
            raise LimitsError("the document takes a whole run: every corner, ratio 32 and the harness")
        if args.doc and not args.doc.is_file():
            raise LimitsError(f"no document {args.doc} to fill")
        commit = crossings.commit_of(table=args.doc or DOC)

        loops, holds = {}, {}
        for corner in corners:
            for ratio in ratios:
                loops[corner, ratio] = loop_at(fits[corner], ratio)
                for gear in GEARS:
                    holds[corner, ratio, gear] = gear_holds(loops[corner, ratio], gear)
        print("\n".join(report(loops, holds)), flush=True)

        entries, harness_wall = [], 0.0
        if not args.no_harness:
            started = time.monotonic()
            entries = run_harness(args.out, args.models, corners, ratios)
            harness_wall = (time.monotonic() - started) / 60
            for entry in entries:
                print(json.dumps({key: value for key, value in entry.items() if key != "trials"}))

        run = dict(commit=commit, date=date.today().isoformat(), corners=corners, ratios=ratios,
                   wall=(time.monotonic() - began) / 60, processor=processor_minutes(), harness_wall=harness_wall)
        print(f"minutes: {run['wall']:.1f} wall, {run['processor']:.1f} processor, harness {harness_wall:.1f} wall")
        if args.doc:
            args.doc.write_text(fill(args.doc.read_text(), blocks_of(run, loops, holds, entries)))
    except (LimitsError, ModelError, phasenoise.NoiseError, crossings.Unreadable, OSError) as error:
        print(f"limits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
