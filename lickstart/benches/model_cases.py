# ---------------------------------------------------------------------------
# model_cases.py  cold start of the logic around one run's model
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb

from lickstart.harness import Harness
from lickstart.model import Parameters

SLOTS = 1400                 # reference cycles after reset, 5.6 us


@cocotb.test()
async def cold_start(dut):
    """Reset release to the narrow gear at ratio 32, the model fitted by the bench that runs this case."""
    parameters = Parameters.read(os.environ["LICKSTART_MODEL_RECORD"])
    harness = Harness(dut, parameters, select=2)
    await harness.begin()
    await harness.run(SLOTS, until=lambda slot: slot.narrow or slot.alarm)
    narrow = harness.first(lambda slot: slot.narrow, harness.reset_slot)
    last = harness.slots[-1]
    result = {"corner": parameters.corner,
              "cycles": last.index - harness.reset_slot,
              "state": last.state,
              "alarm": last.alarm,
              "narrow_us": None if narrow is None else harness.since_reset(narrow) * 1e6}
    Path(os.environ["LICKSTART_COLD_START"]).write_text(json.dumps(result) + "\n")
