# ---------------------------------------------------------------------------
# selftest_fault_case.py  self-test on a logic with a faulty monitor
# ---------------------------------------------------------------------------
import cocotb

from lickstart.benches.logic_cases import TEST_CYCLES, ask_selftest, check_lock, cold_start, record, settle
from lickstart.regmap import SEQUENCE, TEST_FAIL


@cocotb.test()
async def selftest_fault(dut):
    """The self-test in lock at tt and ratio 32 must end with fail alone, 97 cycles after the request is taken."""
    name = "selftest_fault"
    harness = await cold_start(dut, "tt", 2)
    if check_lock(name, harness) is None:
        return
    await settle(harness)
    asked = ask_selftest(harness, 2)
    await harness.run(TEST_CYCLES + 4)
    end = harness.slots[asked + TEST_CYCLES]
    record(name, "fail alone at the result", end.test_fail and not end.test_pass and not end.test_busy,
           f"busy {end.test_busy}, pass {end.test_pass}, fail {end.test_fail}")
    status = await harness.read_register(SEQUENCE)
    record(name, "sequence register: fail, LOCKED", status == TEST_FAIL | 8, f"sequence {status:#04x}")
    record(name, "locked held", all(slot.locked for slot in harness.slots[asked:]))
