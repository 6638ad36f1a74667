# ---------------------------------------------------------------------------
# search_cases.py  cold starts over the ring's frequency around the model
# ---------------------------------------------------------------------------
import json
import os

import cocotb

from lickstart.benches.logic_cases import cold_start, lock_slot
from lickstart.harness import Conditions


def outcome(harness):
    """How one cold start ended: locked, alarm or neither within its slots."""
    last = harness.slots[-1]
    if last.alarm:
        return "alarm"
    return "locked" if lock_slot(harness) is not None else "open"


@cocotb.test()
async def scale_sweep(dut):
    """One cold start at each ring scale of the list, one row each in the record."""
    corner = os.environ["LICKSTART_CORNER"]
    select = int(os.environ["LICKSTART_SELECT"])
    scales = json.loads(os.environ["LICKSTART_SCALES"])
    for scale in scales:
        harness = await cold_start(dut, corner, select, Conditions(scale=lambda index, scale=scale: scale))
        locked = lock_slot(harness)
        narrow = harness.first(lambda slot: slot.state == "REFINE", harness.reset_slot)
        searched = harness.first(lambda slot: slot.state not in ("HOLD", "SEARCH"), harness.reset_slot)
        last = harness.slots[-1]
        row = dict(corner=corner, select=select, scale=scale, outcome=outcome(harness), state=last.state,
                   lock_cycles=None if locked is None else locked.index - harness.reset_slot,
                   narrow_cycles=None if narrow is None else narrow.index - harness.reset_slot,
                   search_cycles=None if searched is None else searched.index - harness.reset_slot,
                   coarse=last.coarse, units=last.units, band=last.band,
                   search_coarse=int(dut.search.coarse.value), search_units=int(dut.search.units.value),
                   search_band=int(dut.search.band_units.value),
                   moved=int(dut.search.coarse.value) != int(dut.search.base.value))
        with open(os.environ["LICKSTART_SWEEP"], "a") as stream:
            stream.write(json.dumps(row) + "\n")
