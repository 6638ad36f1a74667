# ---------------------------------------------------------------------------
# limits_cases.py  operating limits of the logic around the model
# ---------------------------------------------------------------------------
import json
import math
import os

import cocotb

from lickstart import limits
from lickstart.benches.logic_cases import STANDBY_CYCLES, cold_start, parameters, settle
from lickstart.harness import Conditions, worst
from lickstart.model import T_REF
from lickstart.regmap import BAND_STEP, CONTROL, STANDBY

ITERATIONS     = 8
FIRST_STEP     = 0.5          # mV
INSTANTS       = range(0, 43, 7)  # cycles from settled tracking to a step
FIRST_DRIFT    = 0.125        # mV or K
WAKE_SLOTS     = 48           # slots run after the wake request
RAMP_FRACTION  = 0.25         # of the narrow gear's integral slew
RAMP_SLOTS     = 40000        # slots at most before a band move
MOVE_WATCH     = 1000         # slots at most from a move to locked
HIT_WINDOW     = 8


def ratios():
    text = os.environ.get("LICKSTART_RATIOS", "")
    try:
        values = [int(item) for item in text.split(",")]
    except ValueError:
        raise RuntimeError(f"LICKSTART_RATIOS {text!r} is not a list of ratios") from None
    for ratio in values:
        limits.select_of(ratio)
    return values


def write(entry):
    with open(os.environ["LICKSTART_LIMITS"], "a") as stream:
        stream.write(json.dumps(entry) + "\n")


async def drive(search, trial):
    """limits.drive with a trial that is awaited."""
    try:
        magnitude = next(search)
        while True:
            magnitude = search.send(bool(await trial(magnitude)))
    except StopIteration as stop:
        return stop.value


async def tracking(dut, corner, select, conditions):
    """A harness after a cold start, settled in tracking on one coarse code."""
    harness = await cold_start(dut, corner, select, conditions)
    last = await settle(harness)
    tail = harness.slots[-64:]
    if last is None or not all(slot.locked and slot.narrow and slot.state == "LOCKED" for slot in tail):
        raise RuntimeError(f"no lock at {corner} and sel {select}: state {harness.slots[-1].state}")
    return harness


def ps(seconds):
    return None if seconds is None or not math.isfinite(seconds) else round(seconds * 1e12, 2)


# ---------------------------------------------------------------------------
# supply step from tracking
# ---------------------------------------------------------------------------
async def recovery_trial(dut, corner, select, volts, trials, delay=0):
    model = parameters(corner)
    at = {"slot": math.inf}
    conditions = Conditions(vdd=lambda index: model.vdd + (volts if index >= at["slot"] else 0.0))
    harness = await tracking(dut, corner, select, conditions)
    await harness.run(delay)
    at["slot"] = start = len(harness.slots)
    await harness.run(limits.RECOVER_MAX, until=lambda slot: limits.recovery_done(harness.slots[start:]))
    after = harness.slots[start:]
    outcome = limits.recovery_outcome(after)
    low = [offset for offset, slot in enumerate(after) if not slot.locked]
    trials.append(dict(mv=volts * 1e3, delay=delay, outcome=outcome, cycles=len(after),
                       largest_ps=ps(worst(slot.error for slot in after)),
                       relock=low[-1] + 1 if low and outcome == "recovered" else None))
    return outcome in ("held", "recovered")


async def recovered_always(dut, corner, select, volts, trials):
    """The step recovered at every instant of INSTANTS, tried until one fails. The outcome of a step depends on
    where in the narrow gear's limit cycle it falls."""
    for delay in INSTANTS if volts else INSTANTS[:1]:
        if not await recovery_trial(dut, corner, select, volts, trials, delay):
            return False
    return True


def recovery_case(corner):
    async def case(dut):
        for ratio in ratios():
            select = limits.select_of(ratio)
            for sign in (1, -1):
                trials = []
                limit = await drive(limits.limit_search(FIRST_STEP, ITERATIONS),
                                    lambda mv: recovered_always(dut, corner, select, sign * mv * 1e-3, trials))
                write(dict(kind="recovery", corner=corner, ratio=ratio, sign=sign, limit_mv=limit.value,
                           failing_mv=limit.failing, gaps_mv=list(limit.gaps), trials=trials))
    case.__name__ = case.__qualname__ = f"recovery_{corner}"
    return cocotb.test()(case)


# ---------------------------------------------------------------------------
# supply or temperature change over standby
# ---------------------------------------------------------------------------
async def standby_trial(dut, corner, select, quantity, change, trials):
    """The restart's largest error over compared edges 8 to 16 after the ring's supply (V) or temperature (K)
    moved by change while it was held."""
    model = parameters(corner)
    shift = {"value": 0.0}
    if quantity == "supply":
        conditions = Conditions(vdd=lambda index: model.vdd + shift["value"])
    else:
        conditions = Conditions(temp=lambda index: model.temp + shift["value"])
    harness = await tracking(dut, corner, select, conditions)

    request = len(harness.slots)
    harness.conditions.writes[request] = [(CONTROL, select | STANDBY)]
    harness.conditions.writes[request + STANDBY_CYCLES] = [(CONTROL, select)]
    await harness.run(STANDBY_CYCLES // 2)
    if harness.slots[-1].run_ring:
        raise RuntimeError("the ring still runs halfway through standby")
    shift["value"] = change
    await harness.run(STANDBY_CYCLES - STANDBY_CYCLES // 2 + WAKE_SLOTS)

    hold = harness.first(lambda slot: not slot.run_ring, request)
    release = harness.first(lambda slot: slot.run_ring, hold.index) if hold else None
    if release is None:
        raise RuntimeError("the ring was not released after standby")
    error = limits.restart_error(slot.error for slot in harness.slots[release.index:])
    trials.append(dict(change=change, error_ps=ps(error)))
    return error < limits.RESTART_LIMIT


def standby_case(corner):
    async def case(dut):
        for ratio in ratios():
            select = limits.select_of(ratio)
            for quantity, unit in (("supply", 1e-3), ("temperature", 1.0)):
                for sign in (1, -1):
                    trials = []
                    limit = await drive(limits.limit_search(FIRST_DRIFT, ITERATIONS),
                                        lambda size: standby_trial(dut, corner, select, quantity, sign * size * unit,
                                                                   trials))
                    write(dict(kind="standby", corner=corner, ratio=ratio, quantity=quantity, sign=sign,
                               limit=limit.value, failing=limit.failing, gaps=list(limit.gaps),
                               baseline_ps=trials[0]["error_ps"], trials=trials))
    case.__name__ = case.__qualname__ = f"standby_{corner}"
    return cocotb.test()(case)


# ---------------------------------------------------------------------------
# band move in tracking
# ---------------------------------------------------------------------------
async def band_move(dut, corner, ratio, direction):
    """A slow temperature ramp from tracking until the coarse code moves one band up or down, and on until
    locked again."""
    model = parameters(corner)
    ramp = {"start": math.inf, "slope": 0.0}
    conditions = Conditions(temp=lambda index: model.temp + ramp["slope"] * max(0, index - ramp["start"]))
    harness = await tracking(dut, corner, limits.select_of(ratio), conditions)
    band = await harness.read_register(BAND_STEP)

    # A faster ring needs more fine units, so a move up needs the ring to speed up.
    last = harness.slots[-1]
    unit = (model.ring_period(last.coarse, last.units + 1, 0) - model.ring_period(last.coarse, last.units, 0)) \
        / model.ring_period(last.coarse, last.units, 0)
    rate = RAMP_FRACTION * unit / 64 / abs(model.temperature_per_k)
    faster = -math.copysign(1.0, model.temperature_per_k)
    ramp["slope"] = rate * (faster if direction == "up" else -faster)
    ramp["start"] = start = len(harness.slots)

    moved = await harness.run(RAMP_SLOTS, until=lambda slot: slot.coarse != last.coarse)
    if moved.coarse == last.coarse:
        raise RuntimeError(f"no band move within {RAMP_SLOTS} slots of the ramp")
    if moved.coarse != last.coarse + (1 if direction == "up" else -1):
        raise RuntimeError(f"the ramp moved the coarse code from {last.coarse} to {moved.coarse}")
    relocked = await harness.run(MOVE_WATCH, until=lambda slot: slot.locked)
    if not relocked.locked:
        raise RuntimeError(f"not locked within {MOVE_WATCH} slots of the move")
    learned = int(dut.sequencer.band.value) / 64
    await harness.run(32)

    before = next(slot.error for slot in reversed(harness.slots[start:moved.index]) if slot.error is not None)
    through = harness.slots[moved.index:relocked.index + 1]
    write(dict(kind="move", corner=corner, ratio=ratio, direction=direction, **{"from": last.coarse},
               to=moved.coarse, band_units=band, learned_units=learned, before_ps=ps(before),
               window_ps=ps(worst(slot.error for slot in through[:HIT_WINDOW])),
               largest_ps=ps(worst(slot.error for slot in through)), relock=relocked.index - moved.index,
               ramp_k_per_us=rate / T_REF * 1e-6, ramp_cycles=moved.index - start))


def move_case(corner):
    async def case(dut):
        for ratio in ratios():
            for direction in ("up", "down"):
                await band_move(dut, corner, ratio, direction)
    case.__name__ = case.__qualname__ = f"move_{corner}"
    return cocotb.test()(case)


recovery_tt = recovery_case("tt")
recovery_ss = recovery_case("ss")
recovery_ff = recovery_case("ff")
standby_tt = standby_case("tt")
standby_ss = standby_case("ss")
standby_ff = standby_case("ff")
move_tt = move_case("tt")
move_ss = move_case("ss")
move_ff = move_case("ff")
