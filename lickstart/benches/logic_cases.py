# ---------------------------------------------------------------------------
# logic_cases.py  self-checking cases of the logic around the model
# ---------------------------------------------------------------------------
import json
import math
import os
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from lickstart import spice
from lickstart.fits import model_scale
from lickstart.harness import RESET_SLOTS, Conditions, Harness, worst
from lickstart.model import T_REF, Parameters
from lickstart.regmap import CODES, CONTROL, MANUAL, RECALIBRATE, SELFTEST, SEQUENCE, STANDBY, TEST_PASS

COLD_SLOTS    = 1400          # reset to lock must take fewer
COLD_LIMIT    = 1000          # reference cycles, 4 us
SLIP          = 100e-12       # phase error that counts as a slip
RESTART_LIMIT = 30e-12
HIT_WINDOW    = 8             # cycles after a band move in which its phase hit is taken
MOVE_LIMIT    = 200           # reference cycles from a band move to locked again
RECOVER_LIMIT = 500           # reference cycles, 2 us, from a disturbance to locked again: a cold start takes 760
SHIFT         = 1.005         # ring shift over standby or holdover
WATCH         = 2000          # reference cycles watched after a disturbance
CLAMP_UNITS   = 62            # units written for the clamp cases
CLAMP_NEED    = 66            # units the ring then needs at the written coarse code
RATIOS        = {0: 24, 1: 28, 2: 32}
MANUAL_LIMIT  = 100           # release to locked, reference cycles
CALIBRATION   = ("SEARCH", "PRESET", "TRIM", "START", "REFINE", "RESUME")


def parameters(corner):
    return Parameters.read(Path(os.environ["LICKSTART_MODELS"]) / f"model_{corner}.json")


def record(case, check, passed, detail="", listed=None):
    """One check of one case, appended to the bench's record. listed is the key in signoff/pending of a check
    known to miss, which the bench reports apart from its failures."""
    entry = dict(case=case, check=check, passed=bool(passed), detail=str(detail))
    if listed is not None:
        entry["listed"] = listed
    with open(os.environ["LICKSTART_CHECKS"], "a") as stream:
        stream.write(json.dumps(entry) + "\n")


def figure(case, name, value):
    with open(os.environ["LICKSTART_CHECKS"], "a") as stream:
        stream.write(json.dumps(dict(case=case, figure=name, value=value)) + "\n")


def ps(seconds):
    return "none" if seconds is None or not math.isfinite(seconds) else f"{seconds * 1e12:.1f} ps"


def named_case(case, name):
    """The cocotb test of a case made for one corner, ratio or size, under its own name."""
    case.__name__ = name
    case.__qualname__ = name
    return cocotb.test()(case)


async def cold_start(dut, corner, select, conditions=None, slots=COLD_SLOTS, model=None):
    """A harness after reset at sel, run until locked or slots end, around model or the fit at corner."""
    conditions = conditions or Conditions()
    if select != 2:
        conditions.writes.setdefault(RESET_SLOTS, []).append((CONTROL, select))
    harness = Harness(dut, model or parameters(corner), select, conditions)
    await harness.begin()
    await harness.run(slots, until=lambda slot: slot.locked or slot.alarm)
    return harness


def timeline(harness):
    """Reference cycle from reset at which each state of the sequencer begins."""
    entries, last = [], None
    for slot in harness.slots[harness.reset_slot:]:
        if slot.state != last:
            entries.append(f"{slot.state} {slot.index - harness.reset_slot}")
            last = slot.state
    return ", ".join(entries)


def lock_slot(harness):
    return harness.first(lambda slot: slot.locked, harness.reset_slot)


def check_lock(case, harness):
    """Locked with no alarm. Returns the lock slot or None."""
    locked = lock_slot(harness)
    record(case, "locked", locked is not None and not harness.slots[-1].alarm,
           f"state {harness.slots[-1].state}, alarm {harness.slots[-1].alarm}")
    return locked


async def hold_lock(harness, slots):
    start = len(harness.slots)
    await harness.run(slots)
    return harness.slots[start:]


# ---------------------------------------------------------------------------
# reset
# ---------------------------------------------------------------------------
OUTPUTS = ("reg_rdata", "coarse", "fine", "prop", "run_ring", "run_div", "trim", "sel", "div4_start",
           "div678_start", "clr", "gate_en", "locked", "holdover", "alarm")


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        count += sum(bit not in "01" for bit in text) if text else 1
    return count


@cocotb.test()
async def reset(dut):
    """Every register starts unknown; after reset every output bit is known."""
    for name in ("clk_ref", "clk_div", "early", "count", "reg_addr", "reg_wdata", "reg_write"):
        getattr(dut, name).value = 0
    await Timer(2, unit="ns")
    before = unknown_bits(dut)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    during = unknown_bits(dut)
    dut.rst_n.value = 1
    for _ in range(8):
        dut.clk_ref.value = 1
        dut.clk_div.value = 1
        await Timer(2, unit="ns")
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        await Timer(2, unit="ns")
    after = unknown_bits(dut)
    figure("reset", "unknown_before", before)
    figure("reset", "unknown_outputs", max(during, after))
    record("reset", "outputs unknown before reset", before > 0, f"{before} bits")
    record("reset", "outputs known in and after reset", during == 0 and after == 0,
           f"{during} bits in reset, {after} after")


# ---------------------------------------------------------------------------
# cold start at each ratio and corner
# ---------------------------------------------------------------------------
def cold_case(corner, select):
    async def case(dut):
        name = f"cold_{corner}_{RATIOS[select]}"
        harness = await cold_start(dut, corner, select)
        locked = check_lock(name, harness)
        if locked is None:
            return
        narrow = harness.first(lambda slot: slot.state == "REFINE", harness.reset_slot)
        cycles = locked.index - harness.reset_slot
        figure(name, "coldstart_us", harness.since_reset(locked) * 1e6)
        figure(name, "timeline", timeline(harness))
        figure(name, "narrow_us", harness.since_reset(narrow) * 1e6 if narrow else None)
        record(name, "locked within 1000 reference cycles", cycles <= COLD_LIMIT, f"{cycles} cycles")

        # gate closed and locked low until refinement and relock are over, then continuous
        before = [slot for slot in harness.slots[harness.reset_slot:locked.index]]
        record(name, "gate closed before lock", not any(slot.gate_en or slot.locked for slot in before))
        record(name, "refined before lock", any(slot.state == "REFINE" for slot in before))
        after = await hold_lock(harness, 200)
        record(name, "gate and lock held after lock", all(slot.gate_en and slot.locked for slot in after))
        record(name, "phase held in lock", worst(slot.error for slot in after[-64:]) < 20e-12,
               ps(worst(slot.error for slot in after[-64:])))
    return named_case(case, f"cold_{corner}_{RATIOS[select]}")


cold_tt_24 = cold_case("tt", 0)
cold_tt_28 = cold_case("tt", 1)
cold_tt_32 = cold_case("tt", 2)
cold_ss_24 = cold_case("ss", 0)
cold_ss_28 = cold_case("ss", 1)
cold_ss_32 = cold_case("ss", 2)
cold_ff_24 = cold_case("ff", 0)
cold_ff_28 = cold_case("ff", 1)
cold_ff_32 = cold_case("ff", 2)


# ---------------------------------------------------------------------------
# calibration that can't succeed
# ---------------------------------------------------------------------------
@cocotb.test()
async def no_band(dut):
    """A ring twice as fast as the slowest band must end in alarm with the loop open."""
    name = "no_band"
    harness = await cold_start(dut, "tt", 2, Conditions(scale=lambda index: 2.0))
    last = harness.slots[-1]
    record(name, "alarm set", last.alarm == 1, f"state {last.state}")
    tail = await hold_lock(harness, 64)
    record(name, "gate closed and not locked", not any(slot.gate_en or slot.locked for slot in tail))
    record(name, "loop open (codes static)",
           len({(slot.coarse, slot.units, slot.prop) for slot in tail}) == 1)


# ---------------------------------------------------------------------------
# one-edge count phase at ff and 6 GHz
# ---------------------------------------------------------------------------
@cocotb.test()
async def count_phase(dut):
    """The ring frequency moved in steps of a quarter edge of a 16-cycle count at ff and ratio 24: every
    search ends locked, and at least one ended on another band than its successive approximation's."""
    name = "count_phase"
    moves = 0
    for step in range(8):
        scale = 1.0 + (step - 4) * 0.0025
        harness = await cold_start(dut, "ff", 0, Conditions(scale=lambda index, scale=scale: scale))
        locked = lock_slot(harness)
        record(name, f"locked at scale {scale:.4f}", locked is not None and not harness.slots[-1].alarm,
               f"state {harness.slots[-1].state}")
        moves += int(dut.search.coarse.value) != int(dut.search.base.value)
    record(name, "coarse correction exercised", moves > 0, f"{moves} of 8 searches moved the coarse code")


# ---------------------------------------------------------------------------
# cold starts over a narrow span of the ring's frequency
# ---------------------------------------------------------------------------
SCALE_SPAN = [round(1.006 + step * 0.0001, 4) for step in range(21)]


@cocotb.test()
async def search_scale_tt_28(dut):
    """Cold starts at tt and ratio 28 with the ring 0.60 to 0.80 % fast in steps of 0.01 %, where the lock
    code crosses the band edge between coarse 48 and 49: every one must lock."""
    name = "search_scale_tt_28"
    failed = []
    for scale in SCALE_SPAN:
        harness = await cold_start(dut, "tt", 1, Conditions(scale=lambda index, scale=scale: scale))
        if lock_slot(harness) is None or harness.slots[-1].alarm:
            failed.append(f"{scale:.4f} {harness.slots[-1].state}")
    record(name, f"every one of {len(SCALE_SPAN)} cold starts locked", not failed,
           ", ".join(failed) or f"scales {SCALE_SPAN[0]:.4f} to {SCALE_SPAN[-1]:.4f}")


# The successive approximation takes 300 reference cycles after HOLD, whatever the ring does, so a jump on this
# slot falls after its last count and before the fine search's first 128-cycle count ends.
JUMP_SLOT = RESET_SLOTS + 16 + 310


@cocotb.test()
async def search_jump(dut):
    """The ring 2 % faster or slower from the end of the successive approximation, about three bands, at ratio 32
    at every corner: the fine search walks past the bands that the coarse trials pointed to, and every cold start
    locks."""
    name = "search_jump"
    walked = 0
    for corner in ("tt", "ss", "ff"):
        for jump in (1.02, 0.98):
            conditions = Conditions(scale=lambda index, jump=jump: jump if index >= JUMP_SLOT else 1.0)
            harness = await cold_start(dut, corner, 2, conditions)
            locked = lock_slot(harness)
            looks = int(dut.search.looks.value) + 1
            walked += looks > 2
            record(name, f"locked at {corner} with the ring {jump:.2f} times as fast",
                   locked is not None and not harness.slots[-1].alarm,
                   f"state {harness.slots[-1].state}, {looks} fine counts, coarse {int(dut.search.base.value)} to "
                   f"{int(dut.search.coarse.value)}")
    record(name, "the fine search walked past its second band", walked > 0, f"in {walked} of 6 cold starts")


# ---------------------------------------------------------------------------
# lock held against the ring's own thermal noise
# ---------------------------------------------------------------------------
NOISE_RECORDS = spice.ROOT / "doc" / "runs"
NOISE_SEEDS   = range(1, 21)  # one numpy generator a record
NOISE_CYCLES  = 2000          # reference cycles watched in each record
NOISE_AFTER   = 100           # cycles in lock before the noise starts


def white_jitter(corner):
    """Relative rms change of one reference cycle's ring period from the ring's white noise at corner: the
    ISF estimate of the white coefficient c in the ring noise check's record (lickstart.tnoise), c the variance
    of the ring's accumulated jitter per second of delay, over one reference cycle T_REF. An estimate from
    simulated sensitivities and device noise; flicker is left out."""
    path = NOISE_RECORDS / f"ring_noise_check_{corner}.txt"
    if not path.is_file():
        raise FileNotFoundError(f"no ring noise record {path}")
    values = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.lstrip("# ").partition(" = ")
        if equals:
            values[key] = value
    try:
        level = 10 ** (float(values["l_white_1mhz_estimate_dbc"]) / 10)      # L(1 MHz) = f0^2 c / (1 MHz)^2
        f0 = float(values["f0_ghz"]) * 1e9
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path} holds no white level or frequency: {error!r}") from None
    c = level * 1e6 ** 2 / f0 ** 2
    return math.sqrt(c / T_REF)


def noise_case(corner, select):
    async def case(dut):
        """Cold starts at the ratio of select, each held NOISE_CYCLES reference cycles after lock with every reference
        cycle's ring period scaled by 1 + sigma N(0, 1), sigma the ring's white period jitter over one reference
        cycle: no record may leave LOCKED."""
        name = f"noise_lock_{corner}_{RATIOS[select]}"
        sigma = white_jitter(corner)
        figure(name, "cycle_jitter_fs", sigma * T_REF * 1e15)
        exits, unlocked, worst_rms = [], [], 0.0
        for seed in NOISE_SEEDS:
            draws = {}
            conditions = Conditions(scale=lambda index, draws=draws: draws.get(index, 1.0))
            harness = await cold_start(dut, corner, select, conditions)
            locked = lock_slot(harness)
            if locked is None or harness.slots[-1].alarm:
                unlocked.append(f"seed {seed} {harness.slots[-1].state}")
                continue
            await harness.run(NOISE_AFTER)
            start = len(harness.slots)
            periods = 1 + sigma * np.random.default_rng(seed).standard_normal(NOISE_CYCLES)
            draws.update({start + offset: 1 / period for offset, period in enumerate(periods)})
            await hold_lock(harness, NOISE_CYCLES)
            watched = harness.slots[start - 1:]
            left = [after.index - start for before, after in zip(watched, watched[1:])
                    if before.state == "LOCKED" and after.state != "LOCKED"]
            if left or not all(slot.locked for slot in watched):
                exits.append(f"seed {seed}: {len(left)} exits, at cycles {left}")
            errors = [slot.error for slot in watched if slot.error is not None]
            rms = math.sqrt(sum(error * error for error in errors) / len(errors)) if errors else math.inf
            worst_rms = max(worst_rms, rms)
        record(name, f"every one of {len(NOISE_SEEDS)} cold starts locked", not unlocked, ", ".join(unlocked))
        record(name, f"no exit from LOCKED in {len(NOISE_SEEDS)} records of {NOISE_CYCLES} cycles", not exits,
               "; ".join(exits) or f"largest phase error {ps(worst_rms)} rms in a record")
    return named_case(case, f"noise_lock_{corner}_{RATIOS[select]}")


noise_lock_tt_24 = noise_case("tt", 0)
noise_lock_tt_28 = noise_case("tt", 1)
noise_lock_tt_32 = noise_case("tt", 2)
noise_lock_ss_24 = noise_case("ss", 0)
noise_lock_ss_28 = noise_case("ss", 1)
noise_lock_ss_32 = noise_case("ss", 2)
noise_lock_ff_24 = noise_case("ff", 0)
noise_lock_ff_28 = noise_case("ff", 1)
noise_lock_ff_32 = noise_case("ff", 2)


# ---------------------------------------------------------------------------
# preset search at 6 GHz with the slow and fast release delays
# ---------------------------------------------------------------------------
def preset_case(corner):
    async def case(dut):
        name = f"preset_{corner}_24"
        harness = await cold_start(dut, corner, 0)
        if check_lock(name, harness) is None:
            return
        start = harness.first(lambda slot: slot.state == "ACQUIRE", harness.reset_slot)
        trims = harness.parameters.trims
        step = max(later - earlier for earlier, later in zip(trims, trims[1:]))
        first = harness.first(lambda slot: slot.error is not None, start.index + 1)
        error = first.error if first else None
        record(name, "first edge after the aligned start within a trim step",
               error is not None and abs(error) <= step + 2e-12, f"{ps(error)} against a step of {ps(step)}")
        figure(name, "start_error_ps", None if error is None else error * 1e12)
    return named_case(case, f"preset_{corner}_24")


preset_ss_24 = preset_case("ss")
preset_ff_24 = preset_case("ff")


# ---------------------------------------------------------------------------
# supply and temperature drift while locked
# ---------------------------------------------------------------------------
def ramp(points, index):
    """Piecewise-linear value at index from (index, value) points."""
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= index <= stop:
            return low + (high - low) * (index - start) / (stop - start)
    return points[-1][1]


def ramp_case(corner, drift):
    """Supply (0.7 to 0.735 to 0.665 to 0.7 V at tt) or temperature (25 to 125 to -40 C) ramped in lock after a
    cold start. The two ramps are cases of their own, each from its own cold start at the nominal conditions,
    so that they run side by side."""
    async def case(dut):
        name = f"drift_{drift}_{corner}"
        model = parameters(corner)
        # A drift rate of half the narrow gear's integral slew (1/64 unit a cycle) keeps the loop in lock.
        slew = 0.5 / 64 * model.fine / model.ring_period(64, 32, 0)
        settle = COLD_SLOTS
        if drift == "supply":
            cycles = int(abs(model.supply_per_v) * 0.035 / slew)
            points = [(0, model.vdd), (settle, model.vdd), (settle + cycles, model.vdd * 1.05),
                      (settle + 3 * cycles, model.vdd * 0.95), (settle + 4 * cycles, model.vdd)]
            conditions = Conditions(vdd=lambda index: ramp(points, index))
        else:
            cycles = int(abs(model.temperature_per_k) * 100 / slew)
            points = [(0, model.temp), (settle, model.temp), (settle + cycles, 125.0),
                      (settle + cycles + int(cycles * 165 / 100), -40.0)]
            conditions = Conditions(temp=lambda index: ramp(points, index))
        figure(name, f"{drift}_cycles", cycles)
        harness = await cold_start(dut, corner, 2, conditions, slots=settle)
        locked = check_lock(name, harness)
        if locked is None:
            return
        await harness.run(points[-1][0] - len(harness.slots) + 200)
        tracked = harness.slots[locked.index:]
        moves = band_moves(harness, locked.index)
        figure(name, "moves", moves)
        figure(name, "move_hits_ps", [move["hit_ps"] for move in moves])
        figure(name, "timeline", "; ".join(f"move {number} at {move['cycle']}: coarse {move['from']} to "
                                           f"{move['to']}, {move['before_ps']:+.1f} ps before, hit "
                                           f"{move['hit_ps']:+.1f} ps, locked again after {move['relock']}"
                                           for number, move in enumerate(moves, 1)))
        # Locked is low from each move until the narrow gear returns, and high everywhere else.
        through = set()
        for move in moves:
            end = move["cycle"] + (move["relock"] if move["relock"] is not None else len(tracked))
            through.update(range(move["cycle"], end))
        record(name, "locked throughout but through band moves",
               all(slot.locked for offset, slot in enumerate(tracked) if offset not in through),
               f"{sum(not slot.locked for slot in tracked)} cycles with locked low in {len(moves)} moves")
        record(name, "locked low through each move until the narrow gear returns",
               all(not slot.locked and (slot.state == "ACQUIRE")
                   for move in moves for slot in tracked[move["cycle"]:move["cycle"] + (move["relock"] or 0)])
               and all(move["relock"] is not None and tracked[move["cycle"] + move["relock"]].narrow for move in moves))
        record(name, f"every move locked again within {MOVE_LIMIT} cycles",
               all(move["relock"] is not None and move["relock"] <= MOVE_LIMIT for move in moves),
               f"{max((move['relock'] or math.inf for move in moves), default=0)} cycles at most")
        record(name, "no search and the gate open throughout",
               all(slot.gate_en and slot.state != "SEARCH" for slot in tracked))
        record(name, "no slip", worst(slot.error for slot in tracked) < SLIP, ps(worst(slot.error for slot in tracked)))
        figure(name, "longest_opposite_runs", opposite_runs(tracked))
        coarse = [slot.coarse for slot in tracked]
        figure(name, "coarse_range", [min(coarse), max(coarse)])
        record(name, "coarse code followed the drift", max(coarse) - min(coarse) >= 2,
               f"coarse from {min(coarse)} to {max(coarse)}")
        record(name, "fine code kept off its ends", all(4 <= slot.units <= 60 for slot in tracked if slot.narrow),
               f"units from {min(slot.units for slot in tracked)} to {max(slot.units for slot in tracked)}")
    return named_case(case, f"drift_{drift}_{corner}")


drift_supply_tt = ramp_case("tt", "supply")
drift_temperature_tt = ramp_case("tt", "temperature")


def band_moves(harness, start):
    """Each change of the coarse code from slot start on, as a record: cycle from start, codes, the phase error
    just before, the largest within HIT_WINDOW cycles after, the hit (the one less the other, in magnitude) and
    the cycles until locked is high again."""
    slots, moves = harness.slots[start:], []
    for offset in range(1, len(slots)):
        if slots[offset].coarse == slots[offset - 1].coarse:
            continue
        before = next((slot.error for slot in reversed(slots[:offset]) if slot.error is not None), None)
        after = [slot.error for slot in slots[offset:offset + HIT_WINDOW] if slot.error is not None]
        largest = max(after, key=abs) if after else None
        relock = next((later for later in range(offset, len(slots)) if slots[later].locked), None)
        moves.append(dict(cycle=offset, to=slots[offset].coarse, relock=None if relock is None else relock - offset,
                          before_ps=None if before is None else before * 1e12,
                          largest_ps=None if largest is None else largest * 1e12,
                          hit_ps=None if before is None or largest is None else (abs(largest) - abs(before)) * 1e12,
                          worst_ps=worst(slot.error for slot in slots[offset:relock]) * 1e12 if relock else None,
                          **{"from": slots[offset - 1].coarse}))
    return moves


def opposite_runs(slots):
    """The longest two successive runs of opposite decisions, as the shorter of the two, over slots with a
    reference edge: how close tracking comes to the pattern of a cycle slip."""
    runs, last = [], None
    for slot in slots:
        if not slot.present:
            continue
        if runs and slot.early == last:
            runs[-1] += 1
        else:
            runs.append(1)
        last = slot.early
    return max((min(first, second) for first, second in zip(runs, runs[1:])), default=0)


# ---------------------------------------------------------------------------
# bands whose overlap is under the two tracking margins
# ---------------------------------------------------------------------------
# The model fitted at ss with the first coarse bit's weight raised so that the step from coarse 36 to 37, a carry
# of that bit alone, is as wide as the ring's band sweep gives: 49.0 fine units at ss in the signoff run of
# add2901 and 56.5 slow and cold in make crossings at 9754d6a. Each is over the 48 units of bank that the two
# tracking margins of 8 leave, so at ratio 24 some ring scales put the lock code in 36's upper margin and in
# 37's lower one.
WIDE_BAND     = 36            # lower code of the carry
WIDE_STEP     = 1e-4          # ring scale step of the cold starts
WIDE_SIDE     = 3             # steps of the cold starts past each end of that window
WIDE_FROM     = 40.0          # lock code at 36 where the drift starts
WIDE_TO       = 24.0          # lock code at 37 where it turns
WIDE_CYCLES   = 10000         # reference cycles of each drift
WIDE_HOLD     = 500           # reference cycles held at each end


def wide_step_model(units):
    """The ss fit with coarse bit 0 weighted so that WIDE_BAND to WIDE_BAND + 1 is a step of units fine units."""
    from scipy.optimize import brentq

    model = parameters("ss")

    def weighted(factor):
        return replace(model, coarse=(model.coarse[0] * factor,) + tuple(model.coarse[1:]))

    def step(factor):
        ring = weighted(factor)
        unit = ring.ring_period(WIDE_BAND, 33, 0) - ring.ring_period(WIDE_BAND, 32, 0)
        return (ring.ring_period(WIDE_BAND + 1, 32, 0) - ring.ring_period(WIDE_BAND, 32, 0)) / unit - units
    return weighted(brentq(step, 0.5, 2.0))


def wide_step_cases(units, tag):
    """Cold starts over the ring scales that put the lock code in both margins and a few steps past, and a
    drift in lock through that window and back: every start locks within its bound, and the drift crosses with
    one band move each way, each locked again within its bound, with no search and the gate open."""
    async def cold(dut):
        name = f"wide_step_cold_{tag}"
        model = wide_step_model(units)
        low = model_scale(model, WIDE_BAND, 56.0, RATIOS[0])
        high = model_scale(model, WIDE_BAND + 1, 8.0, RATIOS[0])
        first = math.floor(low / WIDE_STEP) - WIDE_SIDE
        scales = [round(index * WIDE_STEP, 6) for index in range(first, math.ceil(high / WIDE_STEP) + WIDE_SIDE + 1)]
        figure(name, "window", [round(low, 6), round(high, 6)])
        for scale in scales:
            harness = await cold_start(dut, "ss", 0, Conditions(scale=lambda index, scale=scale: scale), model=model)
            locked, last = lock_slot(harness), harness.slots[-1]
            record(name, f"scale {scale:.4f}: locked within {COLD_SLOTS} cycles, no alarm",
                   locked is not None and not last.alarm,
                   f"{'LOCKED' if locked and not last.alarm else last.state} at coarse {last.coarse}, "
                   f"{last.units} units", listed=WIDE_MISSES.get((tag, scale)))

    async def drift(dut):
        name = f"wide_step_drift_{tag}"
        model = wide_step_model(units)
        start = model_scale(model, WIDE_BAND, WIDE_FROM, RATIOS[0])
        turn = model_scale(model, WIDE_BAND + 1, WIDE_TO, RATIOS[0])
        points = [(0, start), (COLD_SLOTS, start), (COLD_SLOTS + WIDE_CYCLES, turn),
                  (COLD_SLOTS + WIDE_CYCLES + WIDE_HOLD, turn), (COLD_SLOTS + 2 * WIDE_CYCLES + WIDE_HOLD, start)]
        harness = await cold_start(dut, "ss", 0, Conditions(scale=lambda index: ramp(points, index)), model=model)
        locked = check_lock(name, harness)
        if locked is None:
            return
        await harness.run(points[-1][0] + WIDE_HOLD - len(harness.slots))
        tracked = harness.slots[locked.index:]
        moves = band_moves(harness, locked.index)
        figure(name, "timeline", "; ".join(f"move {number} at {move['cycle']}: coarse {move['from']} to "
                                           f"{move['to']}, locked again after {move['relock']}"
                                           for number, move in enumerate(moves, 1)))
        record(name, "one move up and one back",
               [(move["from"], move["to"]) for move in moves] == [(WIDE_BAND, WIDE_BAND + 1), (WIDE_BAND + 1, WIDE_BAND)],
               f"{len(moves)} moves")
        record(name, f"every move locked again within {MOVE_LIMIT} cycles",
               all(move["relock"] is not None and move["relock"] <= MOVE_LIMIT for move in moves),
               f"{sum(not slot.locked for slot in tracked)} cycles with locked low")
        record(name, "no search and the gate open throughout",
               all(slot.gate_en and slot.state != "SEARCH" and not slot.alarm for slot in tracked))
    return named_case(cold, f"wide_step_cold_{tag}"), named_case(drift, f"wide_step_drift_{tag}")


# cold starts whose search ends on a code with its lock code within a few units of an end of the bank
WIDE_MISSES = {("ss_cold", 1.0364): "logic_search_bank_end"}
wide_step_cold_ss, wide_step_drift_ss = wide_step_cases(49.0, "ss")
wide_step_cold_ss_cold, wide_step_drift_ss_cold = wide_step_cases(56.5, "ss_cold")


# ---------------------------------------------------------------------------
# missing reference
# ---------------------------------------------------------------------------
async def missing_reference(dut, name, corner, select, harness=None):
    """40 reference cycles missing in lock: holdover, codes frozen, the dividers realigned by REALIGN's trial
    releases with the ring running and the gate open, and the first divided edge after the final release
    within one ring period of the reference. harness, run until locked, replaces the cold start."""
    gap = 40
    harness = harness or await cold_start(dut, corner, select)
    locked = check_lock(name, harness)
    if locked is None:
        return
    await harness.run(100)
    first_missing = len(harness.slots)
    harness.conditions.present = lambda index: not first_missing <= index < first_missing + gap
    await harness.run(gap + 400)
    during = harness.slots[first_missing:first_missing + gap]
    record(name, "holdover entered", any(slot.holdover for slot in during))
    record(name, "codes frozen", len({(slot.coarse, slot.units, slot.prop) for slot in during}) == 1)
    back = harness.slots[first_missing + gap:]
    record(name, "dividers realigned", any(slot.state == "REALIGN" for slot in back)
           and any(not slot.run_div for slot in back) and all(slot.run_ring for slot in back))
    record(name, "no gap in the gate enable", all(slot.gate_en for slot in harness.slots[locked.index:]))
    realign = harness.first(lambda slot: slot.state == "REALIGN", first_missing + gap)
    relock = harness.first(lambda slot: slot.locked, realign.index) if realign else None
    record(name, "locked again", relock is not None)
    if realign is None:
        record(name, "first edge after the return within one ring period", False, "no REALIGN")
        return

    realigned_edge(name, harness, realign, relock, select)
    kept = harness.slots[first_missing - 1].presets
    record(name, "restart presets put back", harness.slots[-1].presets == kept,
           f"presets {kept} before, {harness.slots[-1].presets} after")
    if relock:
        figure(name, "relock_cycles", relock.index - realign.index)
        record(name, "phase held after return", worst(slot.error for slot in harness.slots[-32:]) < 20e-12,
               ps(worst(slot.error for slot in harness.slots[-32:])))


def realigned_edge(name, harness, realign, relock, select):
    """The first divided edge after REALIGN's last release, within one ring period of the detector's threshold,
    on whose side the trials judge it. It meets the reference three slots after the last slot that drove run_div
    low."""
    held = [slot.index for slot in harness.slots[realign.index:relock.index if relock else None] if not slot.run_div]
    first = harness.first(lambda slot: slot.error is not None, held[-1] + 3) if held else None
    period = T_REF / RATIOS[select]
    error = first.error if first else None
    offset = harness.parameters.offset
    figure(name, "first_error_ps", None if error is None else error * 1e12)
    figure(name, "ring_period_ps", period * 1e12)
    figure(name, "realign_cycles", sum(slot.state == "REALIGN" for slot in harness.slots[realign.index:]))
    record(name, "first edge after the return within one ring period",
           error is not None and abs(error - offset) <= period,
           f"{ps(error)} against {ps(period)} from the detector's threshold at {ps(offset)}")


@cocotb.test()
async def holdover(dut):
    await missing_reference(dut, "holdover", "tt", 2)


# REALIGN's trial edge counts wrap round the ratio, so the return is run at every ratio and corner.
def holdover_case(corner, select):
    async def case(dut):
        await missing_reference(dut, f"holdover_{corner}_{RATIOS[select]}", corner, select)
    return named_case(case, f"holdover_{corner}_{RATIOS[select]}")


holdover_tt_24 = holdover_case("tt", 0)
holdover_tt_28 = holdover_case("tt", 1)
holdover_ss_24 = holdover_case("ss", 0)
holdover_ss_28 = holdover_case("ss", 1)
holdover_ss_32 = holdover_case("ss", 2)
holdover_ff_24 = holdover_case("ff", 0)
holdover_ff_28 = holdover_case("ff", 1)
holdover_ff_32 = holdover_case("ff", 2)


@cocotb.test()
async def holdover_manual(dut):
    """The return after a manual start, whose presets REALIGN takes from the registers: codes read in lock
    after a cold start at tt and ratio 32, written after a reset with manual set."""
    name = "holdover_manual"
    first = await cold_start(dut, "tt", 2)
    if check_lock(name, first) is None:
        return
    await settle(first)
    codes = [await first.read_register(address) for address in CODES]
    writes = [(address, code) for address, code in zip(CODES, codes)] + [(CONTROL, 2 | MANUAL)]
    harness = Harness(dut, parameters("tt"), 2, Conditions(writes={RESET_SLOTS: writes}))
    await harness.begin()
    await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
    record(name, "manual start, no calibration", not {slot.state for slot in harness.slots} & set(CALIBRATION))
    await missing_reference(dut, name, "tt", 2, harness)


# ---------------------------------------------------------------------------
# standby, restart and loss of lock
# ---------------------------------------------------------------------------
STANDBY_CYCLES  = 40
SETTLED         = 64          # cycles in the narrow gear on one coarse code before standby
RESTART_EDGES   = (8, 40)     # compared edges after the restart that are judged, first and last


async def settle(harness, slots=COLD_SLOTS):
    """Runs on until the last SETTLED slots were locked in the narrow gear on one coarse code."""
    def settled(slot):
        tail = harness.slots[-SETTLED:]
        return (len(tail) == SETTLED and all(entry.locked and entry.narrow and entry.state == "LOCKED"
                                             and entry.coarse == slot.coarse for entry in tail))
    return await harness.run(slots, until=settled)


def restart_phase(name, harness, release):
    """The restart row from slot release on: phase within RESTART_LIMIT over the compared edges RESTART_EDGES."""
    first, last = RESTART_EDGES
    compared = [slot.error for slot in harness.slots[release.index:] if slot.error is not None]
    errors = compared[first - 1:last]
    record(name, f"phase within 30 ps from compared edge {first} to {last}",
           len(errors) == last - first + 1 and worst(errors) <= RESTART_LIMIT,
           f"{ps(worst(errors))} over {len(errors)} edges")
    figure(name, "restart_error_ps", worst(errors) * 1e12 if errors else None)
    figure(name, "first_error_ps", compared[0] * 1e12 if compared else None)


async def standby_restart(dut, name, corner, select):
    """Cold start at the ratio, lock, standby through the register bus and wake. Checks the gate and ring held
    with every code kept and cntfe cleared through standby, and the phase and lock after the restart."""
    harness = await cold_start(dut, corner, select)
    locked = check_lock(name, harness)
    if locked is None:
        return
    await settle(harness)
    before = harness.slots[-1]
    request = len(harness.slots)
    harness.conditions.writes[request] = [(CONTROL, select | STANDBY)]
    harness.conditions.writes[request + STANDBY_CYCLES] = [(CONTROL, select)]
    await harness.run(STANDBY_CYCLES)
    held = harness.slots[request + 8:]
    record(name, "gate closed and ring held", all(not slot.gate_en and not slot.run_ring for slot in held))
    record(name, "codes kept in standby", all((slot.coarse, slot.units, slot.trim) ==
                                              (before.coarse, held[0].units, before.trim) for slot in held)
           and abs(held[0].units - before.units) <= 1)
    await harness.run(240)

    # cntfe is cleared from the hold to the restart's release and counts from then on
    hold = harness.first(lambda slot: not slot.run_ring, request)
    release = harness.first(lambda slot: slot.run_ring, hold.index) if hold else None
    if release is None:
        record(name, "ring released after standby", False)
        return
    record(name, "clr held from the hold to the release",
           all(slot.clr for slot in harness.slots[hold.index:release.index]) and not harness.slots[request].clr,
           "clr " + "".join(str(slot.clr) for slot in harness.slots[request:release.index + 1])
           + f" from the request to the release (slots {request} to {release.index})")
    record(name, "clr low from the release on", not any(slot.clr for slot in harness.slots[release.index:]))

    restart_phase(name, harness, release)
    record(name, "locked again with the same coarse code",
           harness.slots[-1].locked and harness.slots[-1].coarse == before.coarse,
           f"locked {harness.slots[-1].locked}, coarse {before.coarse} to {harness.slots[-1].coarse}")


@cocotb.test()
async def standby(dut):
    await standby_restart(dut, "standby", "tt", 2)


def restart_case(corner, select):
    async def case(dut):
        await standby_restart(dut, f"restart_{corner}_{RATIOS[select]}", corner, select)
    return named_case(case, f"restart_{corner}_{RATIOS[select]}")


restart_tt_24 = restart_case("tt", 0)
restart_tt_28 = restart_case("tt", 1)
restart_tt_32 = restart_case("tt", 2)
restart_ss_24 = restart_case("ss", 0)
restart_ss_28 = restart_case("ss", 1)
restart_ss_32 = restart_case("ss", 2)
restart_ff_24 = restart_case("ff", 0)
restart_ff_28 = restart_case("ff", 1)
restart_ff_32 = restart_case("ff", 2)


@cocotb.test()
async def loss_of_lock(dut):
    """A ring step of 0.3 %: the narrow gear's run of same-sign decisions declares the first loss, and the loop
    falls back into the acquisition with the gate open; the acquisition can't hold that step either, and the
    second loss before lock returns starts a search. Then a step of 3 %, which the monitor flags: a loss in frequency
    goes to a search at once, and the loop locks on a new band."""
    name = "loss_of_lock"
    scale = {"value": 1.0}
    harness = await cold_start(dut, "tt", 2, Conditions(scale=lambda index: scale["value"]))
    locked = check_lock(name, harness)
    if locked is None:
        return
    await harness.run(100)
    at = len(harness.slots)
    scale["value"] = 1.003
    await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "LOCKED" and slot.index > at + 200)
    figure(name, "timeline", "0.3 %: " + states_after(harness, at))
    first = harness.first(lambda slot: not slot.locked, at)
    search = harness.first(lambda slot: slot.state == "SEARCH", at)
    record(name, "first loss: locked low", first is not None)
    if first is None or search is None:
        record(name, "second loss: search", False, "no search")
        return
    fallback = harness.slots[first.index:search.index]
    record(name, "first loss: acquisition with the gate open, no search",
           all(slot.gate_en and slot.state == "ACQUIRE" for slot in fallback) and len(fallback) > 1
           and fallback[1].acquiring, f"{len(fallback)} cycles in the fallback")
    record(name, "second loss before lock returns: search", not any(slot.locked for slot in fallback),
           f"search {search.index - first.index} cycles after the first loss")
    relock = harness.first(lambda slot: slot.locked, search.index)
    record(name, "locked again after the search", relock is not None and harness.slots[-1].locked)

    await harness.run(100)
    at = len(harness.slots)
    before = harness.slots[-1].coarse
    scale["value"] *= 1.03
    await harness.run(COLD_SLOTS, until=lambda slot: slot.index > at + 50 and slot.locked)
    lost = harness.first(lambda slot: not slot.locked, at)
    record(name, "3 %: lock lost in frequency, search at once", lost is not None and lost.state == "SEARCH",
           f"state {lost.state if lost else 'none'} on the loss")
    record(name, "3 %: locked again on a new band", harness.slots[-1].locked and harness.slots[-1].coarse != before,
           f"coarse {before} to {harness.slots[-1].coarse}")


SLIP_STEPS    = (1.0055, 0.99, 1.015)   # ring steps between the run of 96 and the monitor's 1.5 %
SLIP_DETECT   = 160           # reference cycles from the step to locked low: five ck4 edges of drift at 0.55 %
                              # (114 cycles at ratio 32) and one 32-cycle window


def slip_case(corner, select):
    async def case(dut):
        """Ring steps in lock that the narrow gear can't hold, slips that neither a run of 96 decisions nor one
        monitor window off by 1.5 % need catch: locked falls within SLIP_DETECT cycles, and lock returns."""
        name = f"slip_steps_{corner}_{RATIOS[select]}"
        for step in SLIP_STEPS:
            scale = {"value": 1.0}
            harness = await cold_start(dut, corner, select, Conditions(scale=lambda index, scale=scale: scale["value"]))
            if check_lock(name, harness) is None:
                return
            await harness.run(100)
            at = len(harness.slots)
            scale["value"] = step
            await harness.run(COLD_SLOTS, until=lambda slot: slot.index > at + 200 and slot.state == "LOCKED")
            lost = harness.first(lambda slot: not slot.locked, at)
            cycles = lost.index - at if lost else None
            figure(name, f"timeline_{step:.4f}", states_after(harness, at))
            record(name, f"ring {step:.4f} times as fast: locked low within {SLIP_DETECT} cycles",
                   cycles is not None and cycles <= SLIP_DETECT,
                   f"after {cycles} cycles, into {lost.state if lost else 'none'}")
            record(name, f"ring {step:.4f} times as fast: locked again", harness.slots[-1].locked,
                   f"state {harness.slots[-1].state}")
    return named_case(case, f"slip_steps_{corner}_{RATIOS[select]}")


slip_steps_tt_24 = slip_case("tt", 0)
slip_steps_tt_28 = slip_case("tt", 1)
slip_steps_tt_32 = slip_case("tt", 2)
slip_steps_ss_24 = slip_case("ss", 0)
slip_steps_ss_28 = slip_case("ss", 1)
slip_steps_ss_32 = slip_case("ss", 2)
slip_steps_ff_24 = slip_case("ff", 0)
slip_steps_ff_28 = slip_case("ff", 1)
slip_steps_ff_32 = slip_case("ff", 2)


# ---------------------------------------------------------------------------
# disturbances in lock and over a restart, at tt and ss
# ---------------------------------------------------------------------------
# The pending key (signoff/pending) of each case whose checks of recovery miss; doc/logic.rst section 10.4 gives
# their outcomes. The ring follows its supply at about 0.13 % a millivolt (the corner's supply_per_v), and after a
# loss of lock in phase only the acquisition is left before a search, so a step that the acquisition can't slew
# within 96 decisions misses. A ring shift over a restart misses too, because the wide gear after a wake and the
# acquisition after the reference's return have no fallback of their own.
MISSES = {
    "supply_tt_1mv": "logic_supply_step",
    "supply_tt_5mv": "logic_supply_step",
    "supply_ss_5mv": "logic_supply_step",
    "supply_ff_5mv": "logic_supply_step",
    "standby_shift_tt": "logic_ring_shift",
    "standby_shift_ss": "logic_ring_shift",
    "holdover_shift_tt": "logic_ring_shift",
    "holdover_shift_ss": "logic_ring_shift",
}


def states_after(harness, start):
    """Reference cycle from start at which each state begins, with locked, gate and gear changes."""
    entries, last = [], None
    for slot in harness.slots[start:]:
        key = (slot.state, slot.locked, slot.gate_en)
        if key != last:
            entries.append(f"{slot.state}{'+locked' if slot.locked else ''}{'' if slot.gate_en else ' gate closed'} "
                           f"{slot.index - start}")
            last = key
    return ", ".join(entries)


def recovery(name, harness, event, gate_from):
    """The outcome of a disturbance at slot event, with the gate expected open from slot gate_from on:
    held (locked stayed high, no slip), recovered without a cold start (the gate never closed, no search),
    recovered through a search, or not recovered. Records it as figures and checks it."""
    after = harness.slots[event:]
    largest = worst(slot.error for slot in after)
    searched = any(slot.state == "SEARCH" for slot in after)
    gate_closed = any(not slot.gate_en for slot in harness.slots[gate_from:])
    tail = [slot.error for slot in after[-32:]]
    final = after[-1].locked and after[-1].state == "LOCKED" and worst(tail) < 20e-12
    low = [offset for offset, slot in enumerate(after) if not slot.locked]
    relock = None
    if final:
        relock = 0 if not low else low[-1] + 1
    if not final:
        outcome = ("slipping with locked high" if after[-1].locked else
                   "not recovered, alarm" if after[-1].alarm else "not recovered")
    elif not low and largest < SLIP:
        outcome = "held"
    elif searched:
        outcome = "recovered through a search"
    elif not gate_closed:
        outcome = "recovered without a cold start"
    else:
        outcome = "recovered with the gate closed"
    figure(name, "outcome", outcome)
    figure(name, "largest_error_ps", largest * 1e12)
    figure(name, "relock_cycles", relock)
    figure(name, "timeline", states_after(harness, event))
    listed = MISSES.get(name)
    detail = f"{outcome}, largest error {ps(largest)}, locked again after {relock} cycles"
    record(name, "recovered without a cold start", outcome in ("held", "recovered without a cold start"), detail,
           listed=listed)
    record(name, f"locked again within {RECOVER_LIMIT} cycles", relock is not None and relock <= RECOVER_LIMIT,
           detail, listed=listed)


async def until_relocked(harness, event):
    """Runs WATCH cycles after slot event, or fewer once the loop has been back in LOCKED for 64 cycles after a
    search, since nothing is left to see then."""
    def done(slot):
        if slot.index < event + 200 or not slot.locked:
            return False
        since = harness.slots[event:]
        return any(entry.state == "SEARCH" for entry in since) and all(entry.locked for entry in since[-64:])
    await harness.run(event + WATCH - len(harness.slots), until=done)


def supply_case(corner, millivolts):
    """A supply step in lock; the ring's pushing is the corner's block fit (supply_per_v)."""
    async def case(dut):
        name = f"supply_{corner}_{str(millivolts).replace('.', 'p').replace('p0', '')}mv"
        model = parameters(corner)
        at = {"slot": None}
        conditions = Conditions(vdd=lambda index: model.vdd + (millivolts * 1e-3 if at["slot"] is not None
                                                               and index >= at["slot"] else 0.0))
        harness = await cold_start(dut, corner, 2, conditions)
        if check_lock(name, harness) is None:
            return
        await harness.run(100)
        at["slot"] = len(harness.slots)
        figure(name, "pushing_pct", -model.supply_per_v * millivolts * 1e-3 * 100)
        await until_relocked(harness, at["slot"])
        recovery(name, harness, at["slot"], at["slot"])
    return named_case(case, f"supply_{corner}_{str(millivolts).replace('.', 'p').replace('p0', '')}mv")


def shift_case(corner, where):
    """The ring shifted by SHIFT while in standby (40 cycles) or while the reference is missing (40 cycles)."""
    async def case(dut):
        name = f"{where}_shift_{corner}"
        scale = {"value": 1.0}
        harness = await cold_start(dut, corner, 2, Conditions(scale=lambda index: scale["value"]))
        if check_lock(name, harness) is None:
            return
        await harness.run(100)
        begin, gap = len(harness.slots), 40
        if where == "standby":
            harness.conditions.writes[begin] = [(CONTROL, 2 | 4)]
            harness.conditions.writes[begin + gap] = [(CONTROL, 2)]
        else:
            harness.conditions.present = lambda index: not begin <= index < begin + gap
        await harness.run(gap // 2)
        scale["value"] = SHIFT
        await harness.run(gap // 2)
        event = begin + gap
        if where == "standby":
            await harness.run(8)
            opened = harness.first(lambda slot: slot.gate_en, event)
            gate_from = opened.index if opened else event
        else:
            gate_from = begin
        await until_relocked(harness, event)
        recovery(name, harness, event, gate_from)
    return named_case(case, f"{where}_shift_{corner}")


def clamp_case(top):
    """ACQUIRE's exit at the integral's clamp. After a cold start at tt the loop restarts from its own codes
    (manual start with recalibrate, so the search's band step is kept) with the units written at 62 and the ring
    made faster so that its coarse code needs 66 units: the wide gear runs the integral into its clamp, and a band
    move brings the loop back without a search. With top set the written coarse code is 127, where no move
    serves, and the search that follows ends in its own alarm because no band serves."""
    async def case(dut):
        name = "acquire_clamp_end" if top else "acquire_clamp"
        model = parameters("tt")
        scale = {"value": 1.0}
        harness = await cold_start(dut, "tt", 2, Conditions(scale=lambda index: scale["value"]))
        if check_lock(name, harness) is None:
            return
        await harness.run(100)
        codes = [await harness.read_register(address) for address in CODES]
        coarse = 127 if top else codes[0]
        written = [coarse, CLAMP_UNITS, *codes[2:]]
        request = len(harness.slots)
        harness.conditions.writes[request] = [(address, code) for address, code in zip(CODES, written)] \
            + [(CONTROL, 2 | MANUAL | RECALIBRATE)]
        release = request + len(CODES) + 1
        await harness.run(release - len(harness.slots))
        # The ring's period at CLAMP_NEED units, past the bank's end by the last unit's step.
        top_period = model.ring_period(coarse, 64, 0)
        need = top_period + (CLAMP_NEED - 64) * (top_period - model.ring_period(coarse, 63, 0))
        scale["value"] = need / (T_REF / 32)
        figure(name, "scale", scale["value"])
        await harness.run(COLD_SLOTS, until=lambda slot: slot.locked or slot.alarm)
        await harness.run(64)
        after = harness.slots[release:]
        figure(name, "timeline", states_after(harness, release))
        clamped = harness.first(lambda slot: slot.state == "ACQUIRE" and slot.units >= 64, release)
        record(name, "integral at its clamp in ACQUIRE", clamped is not None,
               f"cycle {clamped.index - release}" if clamped else "never")
        search = harness.first(lambda slot: slot.state == "SEARCH", release)
        if top:
            record(name, "coarse code at its end: a new search", search is not None and clamped is not None
                   and clamped.coarse == 127 and harness.slots[search.index - 1].coarse == 127,
                   f"search at cycle {search.index - release}" if search else "no search")
            last = harness.slots[-1]
            record(name, "no band serves: alarm with the gate closed",
                   last.alarm and last.state == "ALARM" and not last.gate_en and not last.locked,
                   f"state {last.state}" + (f" from cycle {harness.first(lambda slot: slot.alarm, release).index - release}"
                                            if last.alarm else "")
                   + (", after the cold start's acquisition clamped" if any(slot.state == "START" for slot in after)
                      else ", after the search"))
            return
        moved = harness.first(lambda slot: slot.coarse == coarse + 1, release)
        record(name, "band move up from the clamp", moved is not None and moved.state == "ACQUIRE"
               and not moved.locked, f"coarse {coarse} to {moved.coarse if moved else coarse}")
        relock = harness.first(lambda slot: slot.locked, release)
        record(name, "locked again without a search, gate open from the release",
               relock is not None and search is None and all(slot.gate_en for slot in after[2:]),
               f"locked after {relock.index - release if relock else None} cycles, coarse {after[-1].coarse}")
        record(name, f"locked within {RECOVER_LIMIT} cycles of the release",
               relock is not None and relock.index - release <= RECOVER_LIMIT)
        record(name, "phase held after the move", worst(slot.error for slot in after[-32:]) < 20e-12,
               ps(worst(slot.error for slot in after[-32:])))
    return named_case(case, "acquire_clamp_end" if top else "acquire_clamp")


acquire_clamp = clamp_case(False)
acquire_clamp_end = clamp_case(True)
standby_shift_tt = shift_case("tt", "standby")
standby_shift_ss = shift_case("ss", "standby")
holdover_shift_tt = shift_case("tt", "holdover")
holdover_shift_ss = shift_case("ss", "holdover")
supply_tt_0p2mv = supply_case("tt", 0.2)
supply_tt_0p5mv = supply_case("tt", 0.5)
supply_tt_1mv = supply_case("tt", 1.0)
supply_tt_5mv = supply_case("tt", 5.0)
supply_ss_0p2mv = supply_case("ss", 0.2)
supply_ss_0p5mv = supply_case("ss", 0.5)
supply_ss_1mv = supply_case("ss", 1.0)
supply_ss_5mv = supply_case("ss", 5.0)
supply_ff_0p2mv = supply_case("ff", 0.2)
supply_ff_0p5mv = supply_case("ff", 0.5)
supply_ff_1mv = supply_case("ff", 1.0)
supply_ff_5mv = supply_case("ff", 5.0)


# ---------------------------------------------------------------------------
# manual start from the codes of an earlier calibration
# ---------------------------------------------------------------------------
async def manual_start(name, harness, codes, release_at):
    """Runs a manual start from codes until lock and 64 cycles on, with the ring expected to be released in
    slot release_at."""
    begin = release_at - 3
    await harness.run(COLD_SLOTS, until=lambda slot: slot.index > release_at and slot.locked)
    after = await hold_lock(harness, 64)
    started = harness.slots[begin:]
    states = sorted({slot.state for slot in started} & set(CALIBRATION))
    record(name, "no search, preset or trim calibration", not states, ", ".join(states) or "none")

    held = harness.first(lambda slot: not slot.run_ring, begin)
    release = harness.first(lambda slot: slot.run_ring, held.index) if held else None
    if release is None:
        record(name, "ring released", False)
        return
    driven = (release.coarse, release.units, release.trim, release.presets, release.band)
    record(name, "ring released on the cycle after HOLD sees manual", release.index == release_at,
           f"slot {release.index} against {release_at}")

    record(name, "released with the written codes", driven == codes,
           f"coarse, units, trim, presets, band step {driven} against {codes}")
    record(name, "gate open from the release on", all(slot.gate_en for slot in harness.slots[release.index:]))

    narrow = harness.first(lambda slot: slot.narrow, release.index)
    locked = harness.first(lambda slot: slot.locked, release.index)
    cycles = [None if slot is None else slot.index - release.index for slot in (narrow, locked)]
    record(name, f"narrow gear and locked within {MANUAL_LIMIT} cycles of the release",
           locked is not None and narrow is not None and cycles[1] <= MANUAL_LIMIT,
           f"narrow gear at {cycles[0]}, locked at {cycles[1]} cycles")
    record(name, "locked to the end", all(slot.locked for slot in after) and after[-1].state == "LOCKED",
           f"state {after[-1].state}")

    compared = [slot.error for slot in harness.slots[release.index:] if slot.error is not None]
    errors = compared[7:]
    record(name, "phase within 30 ps from the eighth compared edge", worst(errors) <= RESTART_LIMIT,
           f"{ps(worst(errors))} over {len(errors)} edges")


@cocotb.test()
async def manual(dut):
    """Codes read back after a cold start, written after a reset with manual set, restart the loop without a
    calibration, and a recalibrate pulse with manual still set restarts it from them again."""
    name = "manual"

    # cold start, codes read over the bus
    first = await cold_start(dut, "tt", 2)
    if check_lock(name, first) is None:
        return
    await first.run(100)
    tail = first.slots[-32:]
    record(name, "coarse code held in the narrow gear before the read",
           all(slot.narrow and slot.state == "LOCKED" and slot.coarse == tail[0].coarse for slot in tail))

    codes = tuple([await first.read_register(address) for address in CODES])
    last = first.slots[-1]
    driven = (last.coarse, last.units, last.trim, last.presets, last.band)

    # The units register reads the integral, and the ring gets its sigma-delta carry on top.
    record(name, "codes read back as driven",
           codes[0] == driven[0] and codes[2:] == driven[2:] and abs(codes[1] - driven[1]) <= 1,
           f"coarse, units, trim, presets, band step {codes}, driven {driven}")

    # reset, codes written back with manual set
    writes = [(address, code) for address, code in zip(CODES, codes)] + [(CONTROL, 2 | MANUAL)]
    harness = Harness(dut, parameters("tt"), 2, Conditions(writes={RESET_SLOTS: writes}))
    await harness.begin()
    await manual_start(name, harness, codes, RESET_SLOTS + len(writes) + 1)
    figure(name, "timeline", timeline(harness))

    # recalibrate with manual still set
    request = len(harness.slots)
    harness.conditions.writes[request] = [(CONTROL, 2 | MANUAL | RECALIBRATE)]
    await manual_start("manual_restart", harness, codes, request + 3)


# ---------------------------------------------------------------------------
# monitor
# ---------------------------------------------------------------------------
@cocotb.test()
async def monitor(dut):
    name = "monitor"
    scale = {"value": 1.0}
    harness = await cold_start(dut, "tt", 2, Conditions(scale=lambda index: scale["value"]))
    if check_lock(name, harness) is None:
        return

    async def next_window():
        return await harness.run(200, until=lambda slot: slot.monitor_end)

    await next_window()
    window = await next_window()
    record(name, "nominal: no flag", window is not None and window.monitor_end
           and not window.monitor_up and not window.monitor_down)
    for factor, flag in ((1.02, "up"), (0.98, "down")):
        await next_window()
        scale["value"] *= factor
        window = await next_window()
        raised = window is not None and window.monitor_end and getattr(window, f"monitor_{flag}")
        other = window is not None and getattr(window, "monitor_down" if flag == "up" else "monitor_up")
        record(name, f"{factor - 1:+.0%}: {flag} flag", raised and not other,
               f"up {window.monitor_up}, down {window.monitor_down}" if window else "no window")
        await harness.run(COLD_SLOTS, until=lambda slot: slot.locked and slot.state == "LOCKED"
                          and slot.index > window.index + 40)


# ---------------------------------------------------------------------------
# standby requested in every state
# ---------------------------------------------------------------------------
SEARCH_WAIT  = 50            # cycles into SEARCH before the request
MOVE_WAIT    = 6             # cycles into a band move's ACQUIRE before a request
REALIGN_WAIT = 6             # cycles into REALIGN before the request
TRACK_SLOTS  = 6000          # reference cycles allowed for a ramp to reach a tracking move
WAKE_SLOTS   = 240           # cycles watched after a wake


def held_off(name, harness, request, clear):
    """gate_en and locked low from the slot after the request was written through the slot that clears it."""
    window = harness.slots[request + 1:clear + 1]
    opened = sum(slot.gate_en for slot in window)
    pulses = sum(slot.locked for slot in window)
    record(name, "gate closed and locked low while standby is requested", window and not opened and not pulses,
           f"{len(window)} cycles requested, gate open in {opened}, locked in {pulses}")


async def wake_restart(name, harness, clear):
    """The wake after the request is cleared in slot clear: ring held until then, released, the restart row met
    and locked again in the narrow gear."""
    await harness.run(WAKE_SLOTS)
    record(name, "ring held when the request clears", not harness.slots[clear].run_ring,
           f"state {harness.slots[clear].state}")
    release = harness.first(lambda slot: slot.run_ring, clear)
    if release is None:
        record(name, "ring released after the wake", False)
        return
    restart_phase(name, harness, release)
    last = harness.slots[-1]
    figure(name, "timeline", states_after(harness, clear))
    record(name, "locked again after the wake", last.locked and last.state == "LOCKED",
           f"state {last.state}, locked {last.locked}")


async def rest_in_standby(name, harness, request):
    """Runs until the ring is held in STANDBY with cntfe cleared, at least two slots after the one that wrote the
    request, and STANDBY_CYCLES on. Returns the slot that clears the request."""
    rested = await harness.run(COLD_SLOTS, until=lambda slot: slot.index > request + 1 and slot.state == "STANDBY"
                               and not slot.run_ring and slot.clr)
    await harness.run(STANDBY_CYCLES)
    resting = harness.slots[rested.index:] if rested and rested.state == "STANDBY" else []
    record(name, "resting in STANDBY with the ring held and clr high",
           resting and all(slot.state == "STANDBY" and not slot.run_ring and slot.clr for slot in resting),
           f"from cycle {rested.index - request} after the request" if resting else "never")
    return len(harness.slots)


def request(harness, select, standby, extra=0):
    """CONTROL written in the next slot, with standby set or clear. Returns that slot."""
    slot = len(harness.slots)
    harness.conditions.writes[slot] = [(CONTROL, select | (STANDBY if standby else 0) | extra)]
    return slot


def standby_manual_case(corner):
    """CONTROL written with manual and standby together after reset, the codes of a cold start written before it:
    HOLD waits with the ring held and the gate closed, and the manual start runs when the request clears."""
    async def case(dut):
        name = f"standby_manual_{corner}"
        first = await cold_start(dut, corner, 2)
        if check_lock(name, first) is None:
            return
        await settle(first)
        codes = [await first.read_register(address) for address in CODES]
        writes = [(address, code) for address, code in zip(CODES, codes)] + [(CONTROL, 2 | MANUAL | STANDBY)]
        harness = Harness(dut, parameters(corner), 2, Conditions(writes={RESET_SLOTS: writes}))
        await harness.begin()
        asked = RESET_SLOTS + len(writes) - 1
        await harness.run(asked + STANDBY_CYCLES - len(harness.slots))
        clear = request(harness, 2, False, MANUAL)
        await harness.run(1)
        record(name, "manual start waits in HOLD", all(slot.state == "HOLD" and not slot.run_ring
                                                        for slot in harness.slots[asked + 1:clear + 1]))
        held_off(name, harness, asked, clear)
        await wake_restart(name, harness, clear)
    return named_case(case, f"standby_manual_{corner}")


standby_manual_tt = standby_manual_case("tt")
standby_manual_ss = standby_manual_case("ss")
standby_manual_ff = standby_manual_case("ff")


def standby_search_case(corner, select):
    """Standby written during the cold start's SEARCH: the search, presets and both trim calibrations finish with
    the gate closed, and a band move too where the refinement ends in a tracking margin, with locked low; the loop
    rests in STANDBY, and the wake restarts it."""
    async def case(dut):
        name = f"standby_search_{corner}_{RATIOS[select]}"
        conditions = Conditions()
        if select != 2:
            conditions.writes[RESET_SLOTS] = [(CONTROL, select)]
        harness = Harness(dut, parameters(corner), select, conditions)
        await harness.begin()
        await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "SEARCH")
        await harness.run(SEARCH_WAIT)
        asked = request(harness, select, True)
        clear = await rest_in_standby(name, harness, asked)
        request(harness, select, False)
        await harness.run(1)
        states = {slot.state for slot in harness.slots[asked:clear]}
        record(name, "calibration finished before STANDBY", {"PRESET", "TRIM", "REFINE"} <= states
               and not states & {"LOCKED", "ALARM"}, ", ".join(sorted(states)))
        held_off(name, harness, asked, clear)
        await wake_restart(name, harness, clear)
    return named_case(case, f"standby_search_{corner}_{RATIOS[select]}")


standby_search_tt_24 = standby_search_case("tt", 0)
standby_search_tt_28 = standby_search_case("tt", 1)
standby_search_tt_32 = standby_search_case("tt", 2)
standby_search_ss_24 = standby_search_case("ss", 0)
standby_search_ss_28 = standby_search_case("ss", 1)
standby_search_ss_32 = standby_search_case("ss", 2)
standby_search_ff_24 = standby_search_case("ff", 0)
standby_search_ff_28 = standby_search_case("ff", 1)
standby_search_ff_32 = standby_search_case("ff", 2)


def standby_sel_case(corner):
    """A sel write in STANDBY with standby held: a cold start at the new ratio with the gate closed, rest in
    STANDBY, and a wake at that ratio."""
    async def case(dut):
        name = f"standby_sel_{corner}"
        harness = await cold_start(dut, corner, 2)
        if check_lock(name, harness) is None:
            return
        await settle(harness)
        asked = request(harness, 2, True)
        await harness.run(STANDBY_CYCLES)
        changed = request(harness, 0, True)
        clear = await rest_in_standby(name, harness, changed)
        request(harness, 0, False)
        await harness.run(1)
        states = {slot.state for slot in harness.slots[changed:clear]}
        record(name, "cold start at ratio 24 before STANDBY", {"SEARCH", "REFINE"} <= states
               and "LOCKED" not in states and int(dut.sel.value) == 0, ", ".join(sorted(states)))
        held_off(name, harness, asked, clear)
        await wake_restart(name, harness, clear)
    return named_case(case, f"standby_sel_{corner}")


standby_sel_tt = standby_sel_case("tt")
standby_sel_ss = standby_sel_case("ss")
standby_sel_ff = standby_sel_case("ff")


def standby_wake_case(corner):
    """Standby written again on WAKE's release cycle: back to STANDBY with the gate never opened, then a wake."""
    async def case(dut):
        name = f"standby_wake_{corner}"
        harness = await cold_start(dut, corner, 2)
        if check_lock(name, harness) is None:
            return
        await settle(harness)
        request(harness, 2, True)
        await harness.run(STANDBY_CYCLES)
        request(harness, 2, False)
        await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "WAKE")
        asked = request(harness, 2, True)
        await harness.run(STANDBY_CYCLES)
        record(name, "back to STANDBY from WAKE", harness.slots[asked].state == "WAKE"
               and all(slot.state in ("WAKE", "STANDBY") for slot in harness.slots[asked:]),
               states_after(harness, asked))
        clear = request(harness, 2, False)
        await harness.run(1)
        held_off(name, harness, asked, clear)
        await wake_restart(name, harness, clear)
    return named_case(case, f"standby_wake_{corner}")


standby_wake_tt = standby_wake_case("tt")
standby_wake_ss = standby_wake_case("ss")
standby_wake_ff = standby_wake_case("ff")


async def tracking_move(harness, model):
    """Ramps the ring faster at half the narrow gear's integral slew from the last slot until the coarse code
    moves, and holds it there. Returns the slot of the move, or None."""
    start, coarse = len(harness.slots), harness.slots[-1].coarse
    slew = 0.5 / 64 * model.fine / model.ring_period(64, 32, 0)
    stop = {"slot": None}

    def scale(index):
        end = index if stop["slot"] is None else stop["slot"]
        return 1.0 + slew * max(0, end - start)
    harness.conditions.scale = scale
    moved = await harness.run(TRACK_SLOTS, until=lambda slot: slot.coarse != coarse)
    stop["slot"] = len(harness.slots)
    return moved if moved is not None and moved.coarse != coarse else None


def standby_moving_case(corner):
    """Standby written in a tracking move's ACQUIRE while the filter acquires: STANDBY at once, and the wake goes
    back into the acquisition from the same mean code."""
    async def case(dut):
        name = f"standby_moving_{corner}"
        harness = await cold_start(dut, corner, 2)
        if check_lock(name, harness) is None:
            return
        await settle(harness)
        moved = await tracking_move(harness, harness.parameters)
        record(name, "band move up", moved is not None, f"coarse {moved.coarse}" if moved else "no move")
        if moved is None:
            return
        await harness.run(MOVE_WAIT)
        asked = request(harness, 2, True)
        await harness.run(2)
        before = harness.slots[asked]
        record(name, "STANDBY from the move's acquisition", before.state == "ACQUIRE" and before.acquiring
               and harness.slots[asked + 1].state == "STANDBY", f"state {before.state}, acquiring {before.acquiring}")
        await harness.run(STANDBY_CYCLES)
        clear = request(harness, 2, False)
        await harness.run(1)
        held_off(name, harness, asked, clear)
        await wake_restart(name, harness, clear)
        woke = harness.first(lambda slot: slot.state == "ACQUIRE", clear)
        record(name, "wake into the acquisition", woke is not None and woke.acquiring)
    return named_case(case, f"standby_moving_{corner}")


standby_moving_tt = standby_moving_case("tt")
standby_moving_ss = standby_moving_case("ss")
standby_moving_ff = standby_moving_case("ff")


def standby_realign_case(corner, select):
    """Standby written during REALIGN after 40 missing reference cycles: STANDBY at once with the restart's
    presets put back, and the wake restarts the loop."""
    async def case(dut):
        name = f"standby_realign_{corner}_{RATIOS[select]}"
        harness = await cold_start(dut, corner, select)
        if check_lock(name, harness) is None:
            return
        await harness.run(100)
        kept = harness.slots[-1].presets
        gap = len(harness.slots)
        harness.conditions.present = lambda index: not gap <= index < gap + 40
        realign = await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "REALIGN")
        await harness.run(REALIGN_WAIT)
        asked = request(harness, select, True)
        await harness.run(2)
        record(name, "STANDBY from REALIGN", realign is not None and harness.slots[asked].state == "REALIGN"
               and harness.slots[asked + 1].state == "STANDBY", states_after(harness, gap + 40))
        clear = await rest_in_standby(name, harness, asked)
        request(harness, select, False)
        await harness.run(1)
        hold = harness.first(lambda slot: not slot.run_ring, asked)
        record(name, "restart presets put back, holdover low at the hold",
               hold is not None and hold.presets == kept and not hold.holdover,
               f"presets {kept} before the gap, {hold.presets if hold else None} at the hold")
        held_off(name, harness, asked, clear)
        await wake_restart(name, harness, clear)
    return named_case(case, f"standby_realign_{corner}_{RATIOS[select]}")


standby_realign_tt_24 = standby_realign_case("tt", 0)
standby_realign_tt_28 = standby_realign_case("tt", 1)
standby_realign_tt_32 = standby_realign_case("tt", 2)
standby_realign_ss_24 = standby_realign_case("ss", 0)
standby_realign_ss_28 = standby_realign_case("ss", 1)
standby_realign_ss_32 = standby_realign_case("ss", 2)
standby_realign_ff_24 = standby_realign_case("ff", 0)
standby_realign_ff_28 = standby_realign_case("ff", 1)
standby_realign_ff_32 = standby_realign_case("ff", 2)


def standby_alarm_case(corner):
    """Standby in ALARM (a ring too fast for every band): STANDBY with the ring held and alarm high, and a wake
    back to ALARM. With the ring mended, recalibrate with standby held runs the cold start with the gate closed into
    STANDBY, and the wake restarts the loop."""
    async def case(dut):
        name = f"standby_alarm_{corner}"
        # The ring 25 % above the target at its slowest code, so that no band serves at any corner.
        scale = {"value": 1.25 * parameters(corner).ring_period(127, 64, 0) * 32 / T_REF}
        harness = await cold_start(dut, corner, 2, Conditions(scale=lambda index: scale["value"]))
        record(name, "alarm set", harness.slots[-1].alarm == 1, f"state {harness.slots[-1].state}")
        asked = request(harness, 2, True)
        await harness.run(STANDBY_CYCLES)
        held = harness.slots[asked + 4:]
        record(name, "STANDBY from ALARM, ring held, alarm high",
               all(slot.state == "STANDBY" and not slot.run_ring and slot.alarm for slot in held))
        woken = request(harness, 2, False)
        await harness.run(STANDBY_CYCLES)
        back = harness.slots[woken + 2:]
        record(name, "wake back to ALARM, ring held, gate closed",
               all(slot.state == "ALARM" and slot.alarm and not slot.run_ring and not slot.gate_en for slot in back),
               states_after(harness, woken))
        request(harness, 2, True)
        await harness.run(STANDBY_CYCLES)
        scale["value"] = 1.0
        restarted = request(harness, 2, True, RECALIBRATE)
        clear = await rest_in_standby(name, harness, restarted)
        request(harness, 2, False)
        await harness.run(1)
        states = {slot.state for slot in harness.slots[restarted:clear]}
        record(name, "cold start into STANDBY after recalibrate", {"SEARCH", "REFINE"} <= states
               and not states & {"LOCKED", "ALARM"} and not harness.slots[clear].alarm,
               ", ".join(sorted(states)))
        held_off(name, harness, asked, clear)
        await wake_restart(name, harness, clear)
    return named_case(case, f"standby_alarm_{corner}")


standby_alarm_tt = standby_alarm_case("tt")
standby_alarm_ss = standby_alarm_case("ss")
standby_alarm_ff = standby_alarm_case("ff")


# ---------------------------------------------------------------------------
# a second gap in the reference during REALIGN, and a gap during a move
# ---------------------------------------------------------------------------
FIRST_GAP     = 40
SECOND_GAP    = 20
SECOND_AFTER  = 14           # cycles from the reference's return to the second gap


def holdover_gap_case(corner, select):
    """A second gap of SECOND_GAP cycles SECOND_AFTER cycles after the reference returns, while REALIGN's trials
    run: holdover high through it, REALIGN's trials again from the restart's presets, the first divided edge
    after the return within one ring period, and lock. The gap starts on a cycle whose dividers run, because a
    gap that starts while a trial holds them stops clk_div and cannot be seen."""
    async def case(dut):
        name = f"holdover_gap_{corner}_{RATIOS[select]}"
        harness = await cold_start(dut, corner, select)
        if check_lock(name, harness) is None:
            return
        await harness.run(100)
        kept = harness.slots[-1].presets
        first = len(harness.slots)
        back = first + FIRST_GAP
        second = {"slot": None}

        def present(index):
            if first <= index < back:
                return False
            return second["slot"] is None or not second["slot"] <= index < second["slot"] + SECOND_GAP
        harness.conditions.present = present
        await harness.run(back + SECOND_AFTER - 1 - len(harness.slots))
        start = await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "REALIGN"
                                  and not slot.holdover and harness.slots[-2].run_div)
        second["slot"] = len(harness.slots)
        record(name, "second gap during REALIGN's trials", start is not None and start.state == "REALIGN",
               f"{second['slot'] - back} cycles after the return")
        await harness.run(SECOND_GAP + 400)
        returned = second["slot"] + SECOND_GAP
        during = harness.slots[second["slot"] + 6:returned]
        record(name, "holdover high through the second gap", during and all(slot.holdover for slot in during))
        realign = harness.first(lambda slot: slot.state == "REALIGN", returned)
        relock = harness.first(lambda slot: slot.locked, returned)
        trials = harness.first(lambda slot: not slot.run_div, returned)
        record(name, "REALIGN's trials again after it", realign is not None and trials is not None
               and trials.state == "REALIGN")
        record(name, "no gap in the gate enable, no search",
               all(slot.gate_en and slot.state != "SEARCH" for slot in harness.slots[first:]))
        record(name, "locked again", relock is not None)
        if realign is None:
            return
        realigned_edge(name, harness, realign, relock, select)
        record(name, "restart presets put back", harness.slots[-1].presets == kept,
               f"presets {kept} before, {harness.slots[-1].presets} after")
        figure(name, "timeline", states_after(harness, first))
        if relock:
            figure(name, "relock_cycles", relock.index - returned)
            record(name, "phase held after return", worst(slot.error for slot in harness.slots[-32:]) < 20e-12,
                   ps(worst(slot.error for slot in harness.slots[-32:])))
    return named_case(case, f"holdover_gap_{corner}_{RATIOS[select]}")


holdover_gap_tt_24 = holdover_gap_case("tt", 0)
holdover_gap_tt_28 = holdover_gap_case("tt", 1)
holdover_gap_tt_32 = holdover_gap_case("tt", 2)
holdover_gap_ss_24 = holdover_gap_case("ss", 0)
holdover_gap_ss_28 = holdover_gap_case("ss", 1)
holdover_gap_ss_32 = holdover_gap_case("ss", 2)
holdover_gap_ff_24 = holdover_gap_case("ff", 0)
holdover_gap_ff_28 = holdover_gap_case("ff", 1)
holdover_gap_ff_32 = holdover_gap_case("ff", 2)


def holdover_moving_case(corner):
    """40 missing reference cycles from a tracking move's acquisition: REALIGN from the acquisition's mean code,
    the first divided edge within one ring period, and lock without a search."""
    async def case(dut):
        name = f"holdover_moving_{corner}"
        harness = await cold_start(dut, corner, 2)
        if check_lock(name, harness) is None:
            return
        await settle(harness)
        moved = await tracking_move(harness, harness.parameters)
        record(name, "band move up", moved is not None, f"coarse {moved.coarse}" if moved else "no move")
        if moved is None:
            return
        await harness.run(MOVE_WAIT)
        gap = len(harness.slots)
        record(name, "gap from the move's acquisition", harness.slots[-1].acquiring)
        harness.conditions.present = lambda index: not gap <= index < gap + FIRST_GAP
        await harness.run(FIRST_GAP + 400)
        realign = harness.first(lambda slot: slot.state == "REALIGN", gap)
        relock = harness.first(lambda slot: slot.locked, gap)
        record(name, "holdover entered", any(slot.holdover for slot in harness.slots[gap:gap + FIRST_GAP]))
        record(name, "no gap in the gate enable, no search",
               all(slot.gate_en and slot.state != "SEARCH" for slot in harness.slots[gap:]))
        record(name, "locked again", relock is not None and harness.slots[-1].locked)
        figure(name, "timeline", states_after(harness, gap))
        if realign is None:
            record(name, "first edge after the return within one ring period", False, "no REALIGN")
            return
        realigned_edge(name, harness, realign, relock, 2)
        record(name, "phase held after return", worst(slot.error for slot in harness.slots[-32:]) < 20e-12,
               ps(worst(slot.error for slot in harness.slots[-32:])))
    return named_case(case, f"holdover_moving_{corner}")


holdover_moving_tt = holdover_moving_case("tt")
holdover_moving_ss = holdover_moving_case("ss")
holdover_moving_ff = holdover_moving_case("ff")


# ---------------------------------------------------------------------------
# band step with the manual codes, recalibrate during a move
# ---------------------------------------------------------------------------
HALF_NARROW  = 8             # the narrow gear's mean element weight, 1/64 unit, at the reset gains
HALF_ACQUIRE = 168           # the acquisition's mean units and elements


def manual_band_step_case(corner):
    """The band step read in lock after a cold start and written back with the other codes: a manual start from
    reset loads it, and the first tracking move offsets the integral by exactly that step."""
    async def case(dut):
        name = f"manual_band_step_{corner}"
        first = await cold_start(dut, corner, 2)
        if check_lock(name, first) is None:
            return
        await settle(first)
        codes = [await first.read_register(address) for address in CODES]
        # A tracking move while the case settled replaces the search's step by the step it learned.
        measured, held = int(dut.search.band_units.value), int(dut.band_step.value)
        record(name, "band step read back as the sequencer holds it", codes[4] == held and held > 0,
               f"read {codes[4]}, held {held}, search {measured}")
        writes = [(address, code) for address, code in zip(CODES, codes)] + [(CONTROL, 2 | MANUAL)]
        harness = Harness(dut, parameters(corner), 2, Conditions(writes={RESET_SLOTS: writes}))
        await harness.begin()
        await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
        await settle(harness)
        record(name, "manual start with the written step", harness.slots[-1].band == codes[4]
               and not {slot.state for slot in harness.slots} & set(CALIBRATION), f"band step {harness.slots[-1].band}")
        moved = await tracking_move(harness, harness.parameters)
        if moved is None:
            record(name, "tracking move", False, "no move")
            return
        await harness.run(1)
        before, preset = harness.slots[moved.index - 1], harness.slots[moved.index + 1]
        offset = before.integral + HALF_NARROW - HALF_ACQUIRE - preset.integral
        figure(name, "move_offset_units", offset / 64)
        record(name, "the move offsets the integral by the written step", offset == 64 * codes[4],
               f"{offset / 64:.3f} units against {codes[4]}, coarse {before.coarse} to {moved.coarse}")
        await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
        record(name, "locked again after the move", harness.slots[-1].locked)
    return named_case(case, f"manual_band_step_{corner}")


manual_band_step_tt = manual_band_step_case("tt")
manual_band_step_ss = manual_band_step_case("ss")
manual_band_step_ff = manual_band_step_case("ff")


def recalibrate_moving_case(corner):
    """A recalibrate pulse with manual set in a tracking move's ACQUIRE, the codes of that moment written for the
    manual start: the restart's first narrow gear learns no step from the interrupted move. A cold start would
    not show it, because its own acquisition clears the move before its first narrow gear."""
    async def case(dut):
        name = f"recalibrate_moving_{corner}"
        harness = await cold_start(dut, corner, 2)
        if check_lock(name, harness) is None:
            return
        await settle(harness)
        moved = await tracking_move(harness, harness.parameters)
        record(name, "band move up", moved is not None, f"coarse {moved.coarse}" if moved else "no move")
        if moved is None:
            return
        await harness.run(MOVE_WAIT)

        # The live codes of the move, with the units the ring needs at the new band, so that the restart reaches the
        # narrow gear within the wide gear's pull-in.
        codes = [await harness.read_register(address) for address in CODES]
        scale = harness.conditions.scale(len(harness.slots))
        codes[1] = min(range(65), key=lambda units: abs(harness.parameters.ring_period(codes[0], units, 0) / scale
                                                        - T_REF / 32))
        asked = len(harness.slots) + len(CODES)
        harness.conditions.writes[len(harness.slots)] = [(address, code) for address, code in zip(CODES, codes)] \
            + [(CONTROL, 2 | MANUAL | RECALIBRATE)]
        await harness.run(len(CODES) + 2)
        record(name, "recalibrate during the move's ACQUIRE", harness.slots[asked].state == "ACQUIRE"
               and harness.slots[asked + 1].state == "HOLD", f"state {harness.slots[asked].state}")

        # A stale move would be learned on the edge after the restart's first narrow gear.
        narrow = await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "ACQUIRE" and slot.narrow)
        await harness.run(1)
        learned = int(dut.sequencer.stepped.value)
        band = int(dut.band_step.value)
        record(name, "manual restart to the narrow gear", narrow is not None and narrow.narrow
               and not {slot.state for slot in harness.slots[asked:]} & set(CALIBRATION))
        record(name, "no step learned at the first narrow gear", learned == 0 and band == codes[4],
               f"learned carries {learned:07b}, band step {band} against the written {codes[4]}, units "
               f"{harness.slots[-1].integral / 64:.1f} against {harness.slots[moved.index - 1].integral / 64:.1f} "
               f"before the move")
        locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
        figure(name, "timeline", states_after(harness, asked))
        record(name, "locked", locked is not None and locked.locked)
    return named_case(case, f"recalibrate_moving_{corner}")


recalibrate_moving_tt = recalibrate_moving_case("tt")
recalibrate_moving_ss = recalibrate_moving_case("ss")
recalibrate_moving_ff = recalibrate_moving_case("ff")




# ---------------------------------------------------------------------------
# monitor self-test
# ---------------------------------------------------------------------------
# The request is taken on the edge that writes it and reaches the monitor on the next. The windows start one edge
# later, and the normal window after the 31 and 33 cycles of test ends with the result: busy in the slots from the
# one after the write up to TEST_CYCLES after it. A normal window may still end on the edge that takes the request,
# but none after it until the result. From the slot where LOCKED begins the result comes in TEST_CYCLES - 1.
TEST_CYCLES  = 1 + 1 + 31 + 33 + 32
TEST_STEP    = 1.03          # ring step during a test, past what the window that judges it lets by


def ask_selftest(harness, select, extra=0):
    """The self-test requested in the next slot, with CONTROL's other bits as extra. Returns that slot."""
    return request(harness, select, False, SELFTEST | extra)


def selftest_held(name, harness, start, stop, what):
    """busy high and no result from slot start through slot stop."""
    window = harness.slots[start:stop + 1]
    record(name, f"busy with no result {what}", window and all(slot.test_busy and not slot.test_pass
                                                                 and not slot.test_fail for slot in window),
           f"{len(window)} cycles, busy low in {sum(not slot.test_busy for slot in window)}, a result in "
           f"{sum(slot.test_pass or slot.test_fail for slot in window)}")


async def selftest_result(name, harness, begin, held_from, during, what="after lock"):
    """The result TEST_CYCLES - 1 slots after slot begin, where LOCKED begins or the request reaches the monitor: busy
    with no result from slot held_from up to it, then a pass held while the loop stays locked, and the sequence
    register read with it. Returns the result's slot."""
    await harness.run(begin.index + TEST_CYCLES + 8 - len(harness.slots))
    end = harness.slots[begin.index + TEST_CYCLES - 1]
    selftest_held(name, harness, held_from, end.index - 1, during)
    record(name, f"pass {TEST_CYCLES - 1} cycles {what}", end.test_pass and not end.test_fail and not end.test_busy,
           f"busy {end.test_busy}, pass {end.test_pass}, fail {end.test_fail}")
    tail = harness.slots[begin.index:]
    record(name, "locked and the gate open through the test, no search or band move",
           all(slot.locked and slot.gate_en and slot.state == "LOCKED" and slot.coarse == begin.coarse
               for slot in tail),
           states_after(harness, begin.index))
    status = await harness.read_register(SEQUENCE)
    control = await harness.read_register(CONTROL)
    record(name, "sequence register: pass, LOCKED; CONTROL's request bit reads 0",
           status == TEST_PASS | 8 and not control & SELFTEST, f"sequence {status:#04x}, control {control:#04x}")
    return end


def selftest_lock_case(corner, select):
    """The self-test in lock after a cold start: busy from the request, a pass after the test windows and the normal
    window that judges them, the loop locked throughout, and no window end or monitor flag until that window."""
    async def case(dut):
        name = f"selftest_{corner}_{RATIOS[select]}"
        harness = await cold_start(dut, corner, select)
        if check_lock(name, harness) is None:
            return
        await settle(harness)
        status = await harness.read_register(SEQUENCE)
        record(name, "no result before the first request", status >> 4 == 0, f"sequence {status:#04x}")
        asked = ask_selftest(harness, select)
        await harness.run(2)
        end = await selftest_result(name, harness, harness.slots[asked + 1], asked + 1, "from the request",
                                    "after the request reaches the monitor")
        inside = harness.slots[asked + 2:end.index]
        record(name, "no window end and no monitor flag in the test windows",
               not any(slot.monitor_end or slot.monitor_up or slot.monitor_down for slot in inside),
               f"{sum(slot.monitor_end for slot in inside)} window ends")
        record(name, "the judging window ends quiet with the result", end.monitor_end and not end.monitor_up
               and not end.monitor_down)
        figure(name, "selftest", "pass" if end.test_pass else "fail" if end.test_fail else "none")
    return named_case(case, f"selftest_{corner}_{RATIOS[select]}")


selftest_tt_24 = selftest_lock_case("tt", 0)
selftest_tt_28 = selftest_lock_case("tt", 1)
selftest_tt_32 = selftest_lock_case("tt", 2)
selftest_ss_24 = selftest_lock_case("ss", 0)
selftest_ss_28 = selftest_lock_case("ss", 1)
selftest_ss_32 = selftest_lock_case("ss", 2)
selftest_ff_24 = selftest_lock_case("ff", 0)
selftest_ff_28 = selftest_lock_case("ff", 1)
selftest_ff_32 = selftest_lock_case("ff", 2)


def selftest_cold_case(state):
    """The self-test requested during the cold start's SEARCH or its first ACQUIRE: busy with no result through the
    calibration, and the test from the lock on."""
    async def case(dut):
        name = f"selftest_{state.lower()}"
        harness = Harness(dut, parameters("tt"), 2, Conditions())
        await harness.begin()
        await harness.run(COLD_SLOTS, until=lambda slot: slot.state == state)
        await harness.run(SEARCH_WAIT if state == "SEARCH" else MOVE_WAIT)
        asked = ask_selftest(harness, 2)
        locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
        record(name, f"request in {state}", harness.slots[asked].state == state, f"state {harness.slots[asked].state}")
        if locked is None or not locked.locked:
            record(name, "locked", False)
            return
        await selftest_result(name, harness, locked, asked + 1, "through the calibration")
        figure(name, "timeline", states_after(harness, asked))
    return named_case(case, f"selftest_{state.lower()}")


selftest_search = selftest_cold_case("SEARCH")
selftest_acquire = selftest_cold_case("ACQUIRE")


@cocotb.test()
async def selftest_standby(dut):
    """The self-test requested while resting in STANDBY: busy with no result through standby and the wake, and the
    test from the lock after the wake."""
    name = "selftest_standby"
    harness = await cold_start(dut, "tt", 2)
    if check_lock(name, harness) is None:
        return
    await settle(harness)
    rest = request(harness, 2, True)
    await harness.run(STANDBY_CYCLES)
    asked = ask_selftest(harness, 2, STANDBY)
    await harness.run(STANDBY_CYCLES)
    record(name, "request in STANDBY", all(slot.state == "STANDBY" for slot in harness.slots[rest + 4:]))
    request(harness, 2, False)
    locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
    if locked is None or not locked.locked:
        record(name, "locked again after the wake", False)
        return
    await selftest_result(name, harness, locked, asked + 1, "through standby and the wake")
    figure(name, "timeline", states_after(harness, rest))


def selftest_break_case(event):
    """A test broken 40 cycles in by a standby request (40 cycles) or by 40 missing reference cycles: abandoned
    with no result, and run again whole from the next lock."""
    async def case(dut):
        name = f"selftest_{event}_break"
        harness = await cold_start(dut, "tt", 2)
        if check_lock(name, harness) is None:
            return
        await settle(harness)
        asked = ask_selftest(harness, 2)
        await harness.run(40)
        begin = len(harness.slots)
        if event == "standby":
            harness.conditions.writes[begin] = [(CONTROL, 2 | STANDBY)]
            harness.conditions.writes[begin + 40] = [(CONTROL, 2)]
        else:
            harness.conditions.present = lambda index: not begin <= index < begin + 40
        # The sequencer sees a missing reference only once it returns, so locked falls after the gap.
        await harness.run(41)
        await harness.run(COLD_SLOTS, until=lambda slot: not slot.locked)
        locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
        if locked is None or not locked.locked:
            record(name, "locked again", False)
            return
        record(name, "no search", not any(slot.state == "SEARCH" for slot in harness.slots[begin:]))
        await selftest_result(name, harness, locked, asked + 1, f"through the {event} and relock")
        figure(name, "timeline", states_after(harness, begin))
    return named_case(case, f"selftest_{event}_break")


selftest_standby_break = selftest_break_case("standby")
selftest_holdover_break = selftest_break_case("holdover")


@cocotb.test()
async def selftest_realign(dut):
    """The self-test requested in REALIGN after 40 missing reference cycles: busy until the lock that follows, then
    the test. No request can be taken while the reference is missing, because the registers run on it."""
    name = "selftest_realign"
    harness = await cold_start(dut, "tt", 2)
    if check_lock(name, harness) is None:
        return
    await settle(harness)
    gap = len(harness.slots)
    harness.conditions.present = lambda index: not gap <= index < gap + 40
    await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "REALIGN")
    await harness.run(REALIGN_WAIT)
    asked = ask_selftest(harness, 2)
    locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
    record(name, "request in REALIGN", harness.slots[asked].state == "REALIGN", f"state {harness.slots[asked].state}")
    if locked is None or not locked.locked:
        record(name, "locked again", False)
        return
    await selftest_result(name, harness, locked, asked + 1, "through REALIGN and relock")
    figure(name, "timeline", states_after(harness, gap))


@cocotb.test()
async def selftest_alarm(dut):
    """A request during the SEARCH of a cold start that ends in alarm is dropped there with no result, and a request
    in ALARM is not taken."""
    name = "selftest_alarm"
    # The ring 25 % above the target at its slowest code, as in the standby alarm cases.
    scale = 1.25 * parameters("tt").ring_period(127, 64, 0) * 32 / T_REF
    harness = Harness(dut, parameters("tt"), 2, Conditions(scale=lambda index: scale))
    await harness.begin()
    await harness.run(COLD_SLOTS, until=lambda slot: slot.state == "SEARCH")
    await harness.run(SEARCH_WAIT)
    asked = ask_selftest(harness, 2)
    alarm = await harness.run(COLD_SLOTS, until=lambda slot: slot.alarm)
    if alarm is None or not alarm.alarm:
        record(name, "alarm set", False, f"state {harness.slots[-1].state}")
        return
    await harness.run(8)
    selftest_held(name, harness, asked + 1, alarm.index - 1, "until the alarm")
    after = harness.slots[alarm.index + 1:]
    record(name, "dropped with no result at the alarm", all(not slot.test_busy and not slot.test_pass
                                                             and not slot.test_fail for slot in after))
    again = ask_selftest(harness, 2)
    await harness.run(TEST_CYCLES)
    record(name, "a request in ALARM is not taken", all(slot.state == "ALARM" and not slot.test_busy
                                                        and not slot.test_pass and not slot.test_fail
                                                        for slot in harness.slots[again:]))
    status = await harness.read_register(SEQUENCE)
    record(name, "sequence register: ALARM with no busy, pass or fail", status == 12, f"sequence {status:#04x}")


@cocotb.test()
async def selftest_manual_hold(dut):
    """The self-test requested while a manual start waits in HOLD for its standby request to clear: busy until the
    manual start locks, then the test."""
    name = "selftest_manual_hold"
    first = await cold_start(dut, "tt", 2)
    if check_lock(name, first) is None:
        return
    await settle(first)
    codes = [await first.read_register(address) for address in CODES]
    writes = [(address, code) for address, code in zip(CODES, codes)] + [(CONTROL, 2 | MANUAL | STANDBY)]
    harness = Harness(dut, parameters("tt"), 2, Conditions(writes={RESET_SLOTS: writes}))
    await harness.begin()
    await harness.run(RESET_SLOTS + len(writes) + STANDBY_CYCLES - len(harness.slots))
    asked = ask_selftest(harness, 2, MANUAL | STANDBY)
    await harness.run(STANDBY_CYCLES)
    record(name, "request in HOLD", all(slot.state == "HOLD" and not slot.run_ring for slot in harness.slots[asked:]))
    request(harness, 2, False, MANUAL)
    locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
    if locked is None or not locked.locked:
        record(name, "manual start locked", False)
        return
    await selftest_result(name, harness, locked, asked + 1, "through the manual start")
    figure(name, "timeline", states_after(harness, asked))


@cocotb.test()
async def selftest_band_move(dut):
    """Self-tests requested back to back while the ring is ramped to a tracking move: each test that ends passes,
    the one broken by the move (or requested at it) runs again from the lock after the move, and passes."""
    name = "selftest_band_move"
    harness = await cold_start(dut, "tt", 2)
    if check_lock(name, harness) is None:
        return
    await settle(harness)
    model, start, coarse = harness.parameters, len(harness.slots), harness.slots[-1].coarse
    slew = 0.5 / 64 * model.fine / model.ring_period(64, 32, 0)
    stop = {"slot": None}

    def scale(index):
        end = index if stop["slot"] is None else stop["slot"]
        return 1.0 + slew * max(0, end - start)
    harness.conditions.scale = scale
    asked = ask_selftest(harness, 2)
    moved = None
    for _ in range(TRACK_SLOTS):
        slot = await harness.step()
        if slot.coarse != coarse:
            moved = slot
            break
        if slot.index > asked + 1 and not slot.test_busy:
            asked = ask_selftest(harness, 2)
    stop["slot"] = len(harness.slots)
    if moved is None:
        record(name, "band move up", False, "no move")
        return
    ramp = harness.slots[start:moved.index]
    results = [slot for slot in ramp if slot.test_pass and not harness.slots[slot.index - 1].test_pass]
    figure(name, "tests_before_move", len(results))
    record(name, "every test before the move passed", results and not any(slot.test_fail for slot in ramp),
           f"{len(results)} passes")
    running = moved.test_busy
    if not running:
        asked = ask_selftest(harness, 2)
    locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
    if locked is None or not locked.locked:
        record(name, "locked again after the move", False)
        return
    record(name, "move through ACQUIRE, no search", all(slot.state == "ACQUIRE" for slot in
                                                        harness.slots[moved.index:locked.index]))
    await selftest_result(name, harness, locked, moved.index if running else asked + 1,
                          "from the move through its relock" if running else "from a request at the move",
                          "after the lock that follows the move")
    figure(name, "broken_by_move", int(running))


@cocotb.test()
async def selftest_repeat(dut):
    """A second request while busy is not taken: the test ends when the first request set it to. A request after
    the result clears it, and the test runs again."""
    name = "selftest_repeat"
    harness = await cold_start(dut, "tt", 2)
    if check_lock(name, harness) is None:
        return
    await settle(harness)
    asked = ask_selftest(harness, 2)
    await harness.run(40)
    ask_selftest(harness, 2)
    await harness.run(1)
    end = await selftest_result(name, harness, harness.slots[asked + 1], asked + 1,
                                "from the first request through the second", "after the first request")
    again = ask_selftest(harness, 2)
    await harness.run(TEST_CYCLES + 4)
    cleared = harness.slots[again + 1]
    record(name, "a request after the result clears it", cleared.test_busy and not cleared.test_pass
           and not cleared.test_fail, f"busy {cleared.test_busy}, pass {cleared.test_pass}")
    record(name, "and passes again", harness.slots[again + TEST_CYCLES].test_pass and end.test_pass)


@cocotb.test()
async def selftest_loss(dut):
    """The ring stepped 3 % fast ten cycles into a test: the flags of the test windows reach nothing, the normal
    window that judges them flags up, the loss of lock in frequency follows with a search, and the test runs again
    from the new lock, with no result before."""
    name = "selftest_loss"
    step = {"slot": None}
    conditions = Conditions(scale=lambda index: TEST_STEP if step["slot"] is not None and index >= step["slot"]
                            else 1.0)
    harness = await cold_start(dut, "tt", 2, conditions)
    if check_lock(name, harness) is None:
        return
    await settle(harness)
    asked = ask_selftest(harness, 2)
    step["slot"] = asked + 10
    await harness.run(TEST_CYCLES + 4)
    judged = harness.slots[asked + TEST_CYCLES]
    record(name, "the judging window flags up", judged.monitor_end and judged.monitor_up,
           f"window end {judged.monitor_end}, up {judged.monitor_up}")
    record(name, "no window end in the test windows",
           not any(slot.monitor_end for slot in harness.slots[asked + 2:judged.index]))
    fell = harness.first(lambda slot: not slot.locked, asked)
    record(name, "locked falls after the judging window", fell is not None and fell.index > judged.index,
           f"{fell.index - asked if fell else None} cycles after the request")
    locked = await harness.run(COLD_SLOTS, until=lambda slot: slot.locked)
    if locked is None or not locked.locked:
        record(name, "locked again", False)
        return
    record(name, "a search after the loss", any(slot.state == "SEARCH" for slot in harness.slots[judged.index:]))
    await selftest_result(name, harness, locked, asked + 1, "through the loss and the search")
    figure(name, "timeline", states_after(harness, asked))
