# ---------------------------------------------------------------------------
# band_cases.py  a band move in lock around the model
# ---------------------------------------------------------------------------
import json
import os

import cocotb

from lickstart.fits import SELECTS
from lickstart.harness import RESET_SLOTS, Conditions, Harness
from lickstart.model import Parameters


@cocotb.test()
async def band_move(dut):
    """The transistor run's register writes after reset, then the loop around the model, its ring scaled, until
    the coarse code has moved, locked has risen after the move and the given cycles have followed, or the cycles
    run out. One row a compared edge from the first after the release."""
    parameters = Parameters.read(os.environ["LICKSTART_RECORD"])
    select = SELECTS[int(os.environ["LICKSTART_RATIO"])]
    writes = [tuple(write) for write in json.loads(os.environ["LICKSTART_WRITES"])]
    longest = int(os.environ["LICKSTART_CYCLES"])
    after = int(os.environ["LICKSTART_AFTER"])
    scale = float(os.environ["LICKSTART_SCALE"])

    harness = Harness(dut, parameters, select, Conditions(scale=lambda index: scale, writes={RESET_SLOTS: writes}))
    await harness.begin()

    # The retimer takes on each edge what the logic drove after the edge before, so the ring is released on
    # the edge after the first slot that drives run_ring.
    release, start, moved, relocked, rows = None, None, False, None, []
    for _ in range(longest):
        slot = await harness.step()
        if release is None:
            if slot.run_ring:
                release = slot.index + 1
            continue
        if slot.index <= release:
            continue
        if start is None:
            start = slot.coarse
        moved = moved or slot.coarse != start
        rows.append({"error_s": slot.error, "coarse": slot.coarse, "narrow": slot.narrow, "locked": slot.locked,
                     "state": slot.state, "integral": slot.integral})
        if moved and relocked is None and slot.locked:
            relocked = slot.index
        if relocked is not None and slot.index - relocked >= after:
            break

    assert release is not None, "the logic did not release the ring"
    record = {"release": release - harness.reset_slot,
              **{key: [row[key] for row in rows] for key in ("error_s", "coarse", "narrow", "locked", "state",
                                                             "integral")}}
    with open(os.environ["LICKSTART_RESULT"], "w") as stream:
        json.dump(record, stream, indent=1)
