# ---------------------------------------------------------------------------
# model.py  time-domain loop model, one reference slot a step
# ---------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from lickstart.benches.cntfe import johnson

T_REF     = 4e-9
MODULUS   = {0: 6, 1: 7, 2: 8}       # div678 modulus by sel
COARSE    = 7
UNITS     = 64
TRIMS     = 32


class ModelError(ValueError):
    pass


def ratio(select):
    if select not in MODULUS:
        raise ModelError(f"sel {select} selects no ratio")
    return 4 * MODULUS[select]


def first_quarter(start678, modulus):
    """ck4 edge (from 1) on which div678 first sets div after its release from the held state of start678.
    A held state with the counter's top bit set skips the states that the modulus leaves out, so at moduli 6
    and 7 the starts 4 to 7 give their first edge 8 - modulus ck4 edges sooner (div678 bench, first edges)."""
    if modulus not in MODULUS.values() or start678 not in range(8):
        raise ModelError(f"div678 has no start {start678!r} at modulus {modulus!r}")
    return start678 + 1 - (8 - modulus) * (start678 >= 4)


def presets_for(edges, modulus):
    """div4 and div678 start codes whose first divided edge falls on ring edge edges (1 to 4 * modulus) after
    the release: the inverse of first_quarter, as the sequencer's presets_for."""
    if modulus not in MODULUS.values() or not 1 <= edges <= 4 * modulus:
        raise ModelError(f"no preset gives a first divided edge on ring edge {edges!r} at modulus {modulus!r}")
    quarter = (edges - 1) // 4 + 1
    return (edges - 1) % 4, quarter - 1 + (8 - modulus) * (quarter > 4)


def coarse_loads(base, steps, exponent):
    """Load of each coarse bit from its step measured alone: step = (1 + step / base) ** exponent * load."""
    return [step / (1 + step / base) ** exponent for step in steps]


def loaded_period(base, load, exponent):
    """The period T that solves T = base + (T / base) ** exponent * load."""
    period = base + load
    for _ in range(60):
        following = base + (period / base) ** exponent * load
        if abs(following - period) < 1e-9 * base:
            return following
        period = following
    raise ModelError(f"the ring's period does not settle for a load of {load:.3g} s and exponent {exponent}")


# ---------------------------------------------------------------------------
# parameters of one corner
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    temp: float
    period: float                # coarse 0, fine 0, prop 0
    coarse: tuple                # period of each coarse bit alone
    exponent: float              # growth of a bank's load with the period
    fine_coarse: int             # code at which the fine and element steps were measured
    fine: float                  # period of one fine unit at fine_coarse
    prop: tuple                  # period of the quarter and the unit element at fine_coarse
    supply_per_v: float          # d ln(period) / d vdd
    temperature_per_k: float
    ring_start: float            # rel_ring to the first ck edge
    first_extra: float           # first ring period less a settled one
    trims: tuple                 # ref edge to rel_ring, by trim code
    div_release: float           # ref edge to rel_div
    div4_delay: float            # ck edge to ck4 edge
    div678_delay: float          # ck4 edge to div edge
    offset: float                # div less ref where the detector flips

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no model parameters {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error!r}") from error
        return cls.from_record(data, path)

    @classmethod
    def from_record(cls, data, source="record"):
        try:
            ring, retimer = data["ring"], data["retimer"]
            parameters = cls(corner=data["corner"], vdd=data["vdd_v"], temp=data["temp_c"],
                             period=ring["period_s"], coarse=tuple(ring["coarse_s"]),
                             exponent=ring["coarse_exponent"], fine_coarse=ring["fine_coarse"], fine=ring["fine_s"],
                             prop=tuple(ring["prop_s"]), supply_per_v=ring["supply_per_v"],
                             temperature_per_k=ring["temperature_per_k"], ring_start=ring["start_s"],
                             first_extra=ring["first_extra_s"], trims=tuple(retimer["ring_s"]),
                             div_release=retimer["div_s"], div4_delay=data["dividers"]["div4_s"],
                             div678_delay=data["dividers"]["div678_s"], offset=data["detector"]["offset_s"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"{source}: {error!r}") from error
        parameters.check(source)
        return parameters

    def check(self, source):
        values = [self.vdd, self.temp, self.period, *self.coarse, self.exponent, self.fine, *self.prop, self.supply_per_v,
                  self.temperature_per_k, self.ring_start, self.first_extra, *self.trims, self.div_release,
                  self.div4_delay, self.div678_delay, self.offset]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"{source}: a parameter is not a finite number")
        if len(self.coarse) != COARSE or len(self.prop) != 2 or len(self.trims) != TRIMS:
            raise ModelError(f"{source}: {len(self.coarse)} coarse bits, {len(self.prop)} elements and "
                             f"{len(self.trims)} trims, not {COARSE}, 2 and {TRIMS}")
        if self.period <= 0 or self.fine <= 0 or min(self.coarse) <= 0:
            raise ModelError(f"{source}: the ring's period and steps must be positive")
        if not 0 <= self.exponent < 1 or not 0 <= self.fine_coarse < 1 << COARSE:
            raise ModelError(f"{source}: exponent {self.exponent} or fine code {self.fine_coarse} out of range")

    # Each bank slice loads the ring through its switch, so a slower edge sees more of its capacitance. A
    # slice's load L adds (T / T0) ** exponent * L to the period T, where T0 has every slice off.
    @cached_property
    def slice_loads(self):
        """Load of each coarse bit, of a fine unit and of each element, in seconds at the base period."""
        coarse = coarse_loads(self.period, self.coarse, self.exponent)
        operating = loaded_period(self.period, self.coarse_load(coarse, self.fine_coarse), self.exponent)
        operating += 32 * self.fine
        slope = (operating / self.period) ** self.exponent / (1 - self.exponent * (1 - self.period / operating))
        return coarse, self.fine / slope, [step / slope for step in self.prop]

    @staticmethod
    def coarse_load(loads, code):
        return sum(loads[bit] for bit in range(COARSE) if code >> bit & 1)

    def ring_period(self, coarse, units, prop, vdd=None, temp=None):
        """Period from the switched load, scaled by the drift from the corner's conditions."""
        if not 0 <= coarse < 1 << COARSE or not 0 <= units <= UNITS or not 0 <= prop <= 3:
            raise ModelError(f"codes coarse {coarse}, fine {units}, prop {prop} out of range")
        bits, unit, elements = self.slice_loads
        load = self.coarse_load(bits, coarse) + units * unit + elements[0] * (prop & 1) + elements[1] * (prop >> 1)
        period = loaded_period(self.period, load, self.exponent)
        drift = (self.supply_per_v * ((self.vdd if vdd is None else vdd) - self.vdd)
                 + self.temperature_per_k * ((self.temp if temp is None else temp) - self.temp))
        return period * math.exp(drift)


# ---------------------------------------------------------------------------
# ring, dividers and counter
# ---------------------------------------------------------------------------
@dataclass
class Codes:
    coarse: int = 0
    units: int = 0
    prop: int = 0


class Oscillator:
    """The ring, div4, div678 and cntfe as edge times.

    Every ring edge takes the period of the codes at its launch. The dividers count ring edges after
    rel_div, their first edges set by the start codes, and cntfe counts ck4 edges while clr is low.
    """

    def __init__(self, parameters, select=2):
        self.parameters = parameters
        self.modulus = MODULUS[select] if select in MODULUS else None
        if self.modulus is None:
            raise ModelError(f"sel {select} selects no ratio")
        self.codes = Codes()
        self.pending = []            # (time, Codes) not yet in force
        self.vdd = parameters.vdd
        self.temp = parameters.temp
        self.scale = 1.0             # extra frequency factor of a test
        self.next_edge = None        # time of the next ck edge, None while held
        self.ring_edges = 0
        self.dividing = False
        self.divider_release = None
        self.to_quarter = 0          # ring edges to the next ck4 edge
        self.to_divided = 0          # ck4 edges to the next div edge
        self.quarters = 0            # cntfe's count since clr fell
        self.clear = True
        self.divided = []            # div rising edges
        self.first = False
        self.period_key = None
        self.period_value = None

    # controls
    def set_codes(self, time, codes):
        self.pending.append((time, Codes(codes.coarse, codes.units, codes.prop)))

    def set_select(self, select):
        if select not in MODULUS:
            raise ModelError(f"sel {select} selects no ratio")
        self.modulus = MODULUS[select]

    def period(self):
        key = (self.codes.coarse, self.codes.units, self.codes.prop, self.vdd, self.temp, self.scale)
        if key != self.period_key:
            self.period_key = key
            self.period_value = self.parameters.ring_period(*key[:5]) / self.scale
        return self.period_value

    def hold(self, time):
        """Ring and dividers held by the release edge at time."""
        self.advance(time)
        self.next_edge = None
        self.dividing = False

    def hold_dividers(self, time):
        self.advance(time)
        self.dividing = False

    def release(self, time, trim, start4, start678):
        """Ring and dividers released by the reference edge at time."""
        if not 0 <= trim < TRIMS:
            raise ModelError(f"trim {trim} out of range")
        self.advance(time)
        rel_ring = time + self.parameters.trims[trim]
        self.release_dividers(time, start4, start678)
        if self.next_edge is None:
            self.apply_codes(rel_ring)
            self.next_edge = rel_ring + self.parameters.ring_start
            self.first = True

    def release_dividers(self, time, start4, start678):
        if not 0 <= start4 < 4 or not 0 <= start678 < 8:
            raise ModelError(f"divider starts {start4} and {start678} out of range")
        self.dividing = True
        self.divider_release = time + self.parameters.div_release
        self.to_quarter = start4 + 1
        self.to_divided = first_quarter(start678, self.modulus)

    def set_clear(self, time, clear):
        self.advance(time)
        self.clear = clear
        if clear:
            self.quarters = 0

    # time
    def apply_codes(self, time):
        while self.pending and self.pending[0][0] <= time:
            self.codes = self.pending.pop(0)[1]

    def advance(self, until):
        """Every edge up to until."""
        while self.next_edge is not None and self.next_edge <= until:
            edge = self.next_edge
            self.apply_codes(edge)
            self.ring_edges += 1
            if self.dividing and edge > self.divider_release:
                self.to_quarter -= 1
                if self.to_quarter == 0:
                    self.to_quarter = 4
                    self.quarter_edge(edge + self.parameters.div4_delay)
            extra = self.parameters.first_extra if self.first else 0.0
            self.first = False
            self.next_edge = edge + self.period() + extra
        self.apply_codes(until)

    def quarter_edge(self, time):
        if not self.clear:
            self.quarters += 1
        self.to_divided -= 1
        if self.to_divided == 0:
            self.to_divided = self.modulus
            self.divided.append(time + self.parameters.div678_delay)

    def count(self):
        return johnson(self.quarters)

    # detector
    def high_time(self):
        """div stays high for half a divided period after each of its edges."""
        return 0.5 * 4 * self.modulus * self.period()

    def early(self, reference):
        """The detector samples div at the reference edge: high, so early, for half a divided period
        after each div edge, and the threshold sits at its offset."""
        moment = reference + self.parameters.offset
        last = [edge for edge in self.divided[-4:] if edge <= moment]
        if not last:
            return 0
        return int(moment - last[-1] < self.high_time())

    def phase_error(self, reference):
        """div less the reference edge, for the div edge nearest it, or None with no div edge near."""
        near = [edge - reference for edge in self.divided[-4:] if abs(edge - reference) < T_REF / 2]
        return min(near, key=abs) if near else None

    def forget(self, before):
        self.divided = [edge for edge in self.divided if edge >= before]
