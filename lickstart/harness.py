# ---------------------------------------------------------------------------
# harness.py  the logic closed around the loop model under cocotb
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from cocotb.triggers import Timer

from lickstart.model import T_REF, Codes, Oscillator

FS            = 1e-15
RESET_SLOTS   = 4
DETECTOR      = 40e-12        # ref edge to the detector's decision
CODE_DELAY    = 20e-12        # ref edge to a code line at the ring
STATES        = ("HOLD", "SEARCH", "PRESET", "TRIM", "START", "ACQUIRE", "REFINE", "RESUME",
                 "LOCKED", "STANDBY", "WAKE", "REALIGN", "ALARM")


def femto(seconds):
    return int(round(seconds / FS))


@dataclass
class Slot:
    """What the logic drove and the loop did in one reference slot."""
    index: int
    time: float
    present: bool
    state: str
    coarse: int
    units: int
    prop: int
    trim: int
    run_ring: int
    run_div: int
    gate_en: int
    locked: int
    alarm: int
    holdover: int
    narrow: int
    early: int
    error: object                # div less ref, s, or None
    monitor_end: int = 0
    monitor_up: int = 0
    monitor_down: int = 0
    presets: int = 0             # div678_start, div4_start as the PRESETS register
    clr: int = 0                 # cntfe's clear
    integral: int = 0            # the filter's integral, 1/64 unit
    acquiring: int = 0           # the filter in its acquisition
    band: int = 0                # band step in force, whole fine units as the BAND register
    test_busy: int = 0           # the self-test's status bits
    test_pass: int = 0
    test_fail: int = 0


@dataclass
class Conditions:
    """Test hooks, each a function of the slot index."""
    present: object = lambda index: True
    vdd: object = None
    temp: object = None
    scale: object = None
    writes: dict = field(default_factory=dict)     # slot -> [(address, data)]


class Harness:
    """Drives clk_ref, clk_div, early and count of lickstart_logic from the model, one slot a step.

    The retimer acts on each reference edge with the run, trim and start values that the logic drove on
    the edge before, and the codes reach the ring CODE_DELAY after the edge that drove them.
    """

    def __init__(self, dut, parameters, select=2, conditions=None):
        self.dut = dut
        self.parameters = parameters
        self.select = select
        self.conditions = conditions or Conditions()
        self.oscillator = Oscillator(parameters, select)
        self.slots = []
        self.now = 0                 # fs
        self.start = None            # fs of slot 0
        self.driven = dict(run_ring=0, run_div=0, trim=0, start4=0, start678=0)
        self.falls = []              # pending clk_div falls, fs
        self.reset_slot = None

    # -----------------------------------------------------------------------
    # signals
    # -----------------------------------------------------------------------
    def read(self, name):
        return int(getattr(self.dut, name).value)

    async def read_register(self, address):
        """reg_rdata at address, read between two reference edges."""
        self.dut.reg_addr.value = address
        await self.wait_until(self.now + 1)
        return self.read("reg_rdata")

    def outputs(self):
        fine = self.dut.fine.value
        return dict(coarse=self.read("coarse"), units=str(fine).count("1"), prop=self.read("prop"),
                    run_ring=self.read("run_ring"), run_div=self.read("run_div"), trim=self.read("trim"),
                    start4=self.read("div4_start"), start678=self.read("div678_start"), sel=self.read("sel"),
                    clr=self.read("clr"))

    async def wait_until(self, moment):
        if moment > self.now:
            await Timer(moment - self.now, unit="fs")
            self.now = moment

    async def begin(self, reset_slots=RESET_SLOTS):
        """Inputs at rest, reset asserted for reset_slots reference cycles."""
        dut = self.dut
        for name, value in (("clk_ref", 0), ("clk_div", 0), ("early", 0), ("count", 0), ("reg_addr", 0),
                            ("reg_wdata", 0), ("reg_write", 0), ("rst_n", 0)):
            getattr(dut, name).value = value
        await Timer(1, unit="ns")
        self.now = 0
        self.start = femto(1e-9) + femto(T_REF)
        self.now = femto(1e-9)
        for _ in range(reset_slots):
            await self.step()
        dut.rst_n.value = 1
        self.reset_slot = len(self.slots)

    # -----------------------------------------------------------------------
    # one reference slot
    # -----------------------------------------------------------------------
    async def step(self):
        dut, oscillator, conditions = self.dut, self.oscillator, self.conditions
        index = len(self.slots)
        time = self.start + index * femto(T_REF)
        seconds = time * FS
        present = conditions.present(index)
        if conditions.vdd:
            oscillator.vdd = conditions.vdd(index)
        if conditions.temp:
            oscillator.temp = conditions.temp(index)
        if conditions.scale:
            oscillator.scale = conditions.scale(index)

        # register bus and cntfe, set up before the edge
        await self.wait_until(time - femto(1e-12))
        oscillator.advance(seconds)
        dut.count.value = oscillator.count()
        writes = conditions.writes.get(index, [])
        if writes:
            address, data = writes[0]
            dut.reg_addr.value, dut.reg_wdata.value, dut.reg_write.value = address, data, 1
            if len(writes) > 1:
                conditions.writes.setdefault(index + 1, []).extend(writes[1:])
        await self.wait_until(time)

        # reference edge: the retimer takes what the logic drove before it
        if present:
            dut.clk_ref.value = 1
            self.retime(seconds)
        await Timer(1, unit="ps")
        self.now += femto(1e-12)
        dut.reg_write.value = 0
        driven = self.outputs()
        if present:
            oscillator.set_select(driven["sel"])
            oscillator.set_clear(seconds, bool(driven["clr"]))
            oscillator.set_codes(seconds + CODE_DELAY, Codes(driven["coarse"], driven["units"], driven["prop"]))
            self.driven = driven

        # divided edges and the decision over the slot
        end = seconds + T_REF
        oscillator.advance(end)
        rises = [edge for edge in oscillator.divided if seconds < edge <= end]
        self.falls += [femto(edge + oscillator.high_time()) for edge in rises]
        events = [(femto(edge), "div", 1) for edge in rises]
        events += [(fall, "div", 0) for fall in self.falls if fall <= time + femto(T_REF)]
        self.falls = [fall for fall in self.falls if fall > time + femto(T_REF)]
        early = oscillator.early(seconds) if present else int(dut.early.value)
        if present:
            events.append((time + femto(DETECTOR), "early", early))
            events.append((time + femto(T_REF / 2), "ref", 0))
        for moment, name, level in sorted(events):
            await self.wait_until(moment)
            if name == "div":
                dut.clk_div.value = level
            elif name == "early":
                dut.early.value = level
            else:
                dut.clk_ref.value = level
        oscillator.forget(seconds - T_REF)

        self.slots.append(Slot(index=index, time=seconds, present=present, state=self.state(),
                               coarse=driven["coarse"], units=driven["units"], prop=driven["prop"],
                               trim=driven["trim"], run_ring=driven["run_ring"], run_div=driven["run_div"],
                               gate_en=self.read("gate_en"), locked=self.read("locked"),
                               alarm=self.read("alarm"), holdover=self.read("holdover"),
                               narrow=int(dut.narrow.value), early=early,
                               error=oscillator.phase_error(seconds) if present else None,
                               monitor_end=int(dut.monitor_end.value), monitor_up=int(dut.monitor_up.value),
                               monitor_down=int(dut.monitor_down.value),
                               presets=driven["start678"] << 2 | driven["start4"], clr=driven["clr"],
                               integral=self.read("integral"), acquiring=self.read("acquiring"),
                               band=self.read("band_step"), test_busy=self.read("selftest_busy"),
                               test_pass=self.read("selftest_pass"), test_fail=self.read("selftest_fail")))
        return self.slots[-1]

    def retime(self, seconds):
        """The retimer's flip-flops on this reference edge."""
        oscillator, driven = self.oscillator, self.driven
        running = oscillator.next_edge is not None
        if driven["run_ring"] and not running:
            oscillator.release(seconds, driven["trim"], driven["start4"], driven["start678"])
        elif not driven["run_ring"] and running:
            oscillator.hold(seconds + self.parameters.trims[driven["trim"]])
        elif running and driven["run_div"] and not oscillator.dividing:
            oscillator.release_dividers(seconds, driven["start4"], driven["start678"])
        if not driven["run_div"] and oscillator.dividing:
            oscillator.hold_dividers(seconds + self.parameters.div_release)

    def state(self):
        code = int(self.dut.state_code.value)
        return STATES[code] if code < len(STATES) else f"state{code}"

    async def run(self, slots, until=None):
        """Up to slots more reference slots, or until until(slot) is true. Returns the last slot."""
        slot = None
        for _ in range(slots):
            slot = await self.step()
            if until and until(slot):
                break
        return slot

    # -----------------------------------------------------------------------
    # figures of a run
    # -----------------------------------------------------------------------
    def first(self, predicate, after=0):
        for slot in self.slots[after:]:
            if predicate(slot):
                return slot
        return None

    def since_reset(self, slot):
        return (slot.index - self.reset_slot) * T_REF


def worst(errors):
    errors = [abs(error) for error in errors if error is not None]
    return max(errors) if errors else math.inf
