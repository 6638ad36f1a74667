# ---------------------------------------------------------------------------
# loop_cases.py  the logic's calibration around the model, for the loop bench
# ---------------------------------------------------------------------------
import json
import os

import cocotb

from lickstart.fits import SELECTS
from lickstart.harness import RESET_SLOTS, Conditions, Harness
from lickstart.model import Parameters
from lickstart.regmap import CONTROL, STANDBY

COLD_SLOTS    = 1400
HOLD_SLOTS    = 64            # reference cycles held in lock before the codes are read
HOLD_ROUNDS   = 8
STANDBY_SLOTS = 40
AFTER_SLOTS   = 40


def released(harness, after):
    """Index of the slot whose reference edge releases the ring again after slot after. The retimer takes
    on each edge what the logic drove after the edge before."""
    for earlier, later in zip(harness.slots[after:], harness.slots[after + 1:]):
        if not earlier.run_ring and later.run_ring:
            return later.index + 1
    return None


@cocotb.test()
async def calibrate(dut):
    """Cold start at the bench's ratio, codes read in lock after the trim refinement, then one standby and
    restart whose divided edges the model predicts."""
    parameters = Parameters.read(os.environ["LICKSTART_RECORD"])
    ratio = int(os.environ["LICKSTART_RATIO"])
    select = SELECTS[ratio]

    # cold start
    conditions = Conditions()
    if select != 2:
        conditions.writes.setdefault(RESET_SLOTS, []).append((CONTROL, select))
    harness = Harness(dut, parameters, select, conditions)
    await harness.begin()
    await harness.run(COLD_SLOTS, until=lambda slot: slot.locked or slot.alarm)
    last = harness.slots[-1]
    assert last.locked and not last.alarm, f"the logic ended the cold start in {last.state}, alarm {last.alarm}"
    refined = any(slot.state == "REFINE" for slot in harness.slots)
    assert refined, "the logic locked without refining its trim"

    # Codes held in lock. A tracking move of the coarse code right after lock is waited out, up to
    # HOLD_ROUNDS holds.
    for _ in range(HOLD_ROUNDS):
        await harness.run(HOLD_SLOTS)
        held = harness.slots[-HOLD_SLOTS:]
        if all(slot.locked and slot.narrow and slot.coarse == held[0].coarse for slot in held):
            break
    else:
        raise AssertionError(f"the logic held no coarse code in lock for {HOLD_SLOTS} reference cycles")
    codes = {key: harness.driven[key] for key in ("trim", "start4", "start678")}
    record = {"ratio": ratio, "corner": parameters.corner, "coarse": held[-1].coarse,
              "units": [slot.units for slot in held], "integral": int(dut.filter.integral.value),
              "lock_errors_s": [slot.error for slot in held],
              "lock_cycle": last.index - harness.reset_slot, **codes}

    # standby and restart
    request = len(harness.slots)
    harness.conditions.writes[request] = [(CONTROL, select | STANDBY)]
    harness.conditions.writes[request + STANDBY_SLOTS] = [(CONTROL, select)]
    await harness.run(STANDBY_SLOTS + AFTER_SLOTS)
    release = released(harness, request)
    assert release is not None and release < len(harness.slots), "the logic did not restart the ring"
    restart = {key: harness.slots[release - 1].__dict__[key] for key in ("trim", "coarse", "units")}
    assert restart["trim"] == codes["trim"] and restart["coarse"] == record["coarse"], \
        f"the logic restarted with trim {restart['trim']} and coarse {restart['coarse']}, not the codes it held"
    record["restart_units"] = restart["units"]
    record["errors_s"] = [slot.error for slot in harness.slots[release + 1:]]

    with open(os.environ["LICKSTART_RESULT"], "w") as stream:
        json.dump(record, stream, indent=1)
