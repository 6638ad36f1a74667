# ---------------------------------------------------------------------------
# acquisition.py  phase-domain model of the loop from release to lock
# ---------------------------------------------------------------------------
import argparse
import itertools
import sys
from dataclasses import dataclass

import numpy as np

# ---------------------------------------------------------------------------
# loop constants
# ---------------------------------------------------------------------------
F_TARGET    = 8.0e9
T_REF       = 4e-9
RATIO       = 32
LATENCY     = 2             # reference edges from a decision to the codes that answer it
STEPS       = 64            # integral steps in one fine unit
UNITS       = 64            # fine units in the bank
WINDOW      = 16            # decisions the gear shift counts sign changes over
HOLD_WINDOW = 16


class AcquisitionError(ValueError):
    pass


# ---------------------------------------------------------------------------
# filter registers
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Registers:
    ki_acquire: int
    ki_wide: int
    ki_narrow: int
    prop_acquire: int       # fine units added by an early decision while acquiring
    prop_wide: int          # element select, bit 1 the unit element, bit 0 the quarter element
    prop_narrow: int
    acquire_changes: int    # sign changes that end the acquisition, 0 for none
    gear_changes: int       # sign changes in the window that shift to the narrow gear, 0 for never

    def half_weight(self, elements, units=0):
        """Mean weight of a proportional step that toggles, in integral steps, at the elements' nominal sizes."""
        return 32 * ((elements >> 1) & 1) + 8 * (elements & 1) + 32 * units


# The values of the closed-loop runs, chosen with worst_case() below.
REGISTERS = Registers(ki_acquire=12, ki_wide=2, ki_narrow=1, prop_acquire=4, prop_wide=3, prop_narrow=1,
                      acquire_changes=6, gear_changes=2)


def start_integral(lock_units, registers=REGISTERS):
    """Preset for a loop that starts in acquisition: the lock code less half the acquisition's step."""
    acquire = registers.acquire_changes != 0
    half = registers.half_weight(registers.prop_wide, registers.prop_acquire if acquire else 0)
    return np.rint(np.asarray(lock_units) * STEPS).astype(np.int64) - half


def popcount(bits, width):
    return sum((bits >> position) & 1 for position in range(width))


# ---------------------------------------------------------------------------
# loop filter, as rtl/lickstart_filter.sv
# ---------------------------------------------------------------------------
class Filter:
    """The filter's registers for many runs at once, in 1/64 unit like the RTL.

    Every update is one rising edge on which the loop is running (a step) or a preset.
    """

    HISTORY = (1 << (WINDOW - 1)) - 1

    def __init__(self, registers, runs):
        self.registers = registers
        zeros = np.zeros(runs, np.int64)
        self.integral = zeros.copy()
        self.accumulator = zeros.copy()
        self.history = zeros.copy()
        self.history_valid = zeros.copy()
        self.changes_seen = zeros.copy()
        self.acquiring = np.zeros(runs, bool)
        self.narrow = np.zeros(runs, bool)
        self.units = zeros.copy()
        self.prop = zeros.copy()

    def preset(self, integ_init, narrow_force=False):
        r = self.registers
        runs = self.integral.size
        self.integral = np.minimum(np.broadcast_to(np.asarray(integ_init, np.int64), runs), UNITS * STEPS).copy()
        self.accumulator[:] = 0
        self.history[:] = 0
        self.history_valid[:] = 0
        self.changes_seen[:] = 0
        self.acquiring[:] = r.acquire_changes != 0 and not narrow_force
        self.narrow[:] = narrow_force
        rounded = (self.integral + STEPS // 2) // STEPS
        self.units = np.where(self.narrow, self.integral // STEPS, rounded)
        self.prop = np.zeros(runs, np.int64)

    def step(self, early):
        r = self.registers
        early = np.asarray(early, bool)

        # sign changes
        window = (self.history << 1) | early
        valid = (self.history_valid << 1) | 1
        flips = ((window >> 1) ^ window) & (valid >> 1) & self.HISTORY
        changes = popcount(flips, WINDOW - 1)
        self.changes_seen = (self.changes_seen + (self.acquiring & ((flips & 1) == 1))) & 31

        # phase and gear
        acquired = self.acquiring & (self.changes_seen >= r.acquire_changes)
        acquire_step = self.acquiring & ~acquired
        shift = ~self.narrow & ~self.acquiring & (r.gear_changes != 0) & (changes >= r.gear_changes)
        gear = self.narrow | shift

        # integral, with the bump that keeps the mean weight across a change of gains
        bump = np.where(shift, r.half_weight(r.prop_wide) - r.half_weight(r.prop_narrow),
                        np.where(acquired, r.half_weight(0, r.prop_acquire), 0))
        size = np.where(gear, r.ki_narrow, np.where(acquire_step, r.ki_acquire, r.ki_wide))
        self.integral = np.clip(self.integral + bump + np.where(early, size, -size), 0, UNITS * STEPS)

        # unit count: sigma-delta in the narrow gear, rounding otherwise
        total = self.accumulator + self.integral % STEPS
        carry = np.where(gear, total // STEPS, 0)
        self.accumulator = np.where(gear, total % STEPS, 0)
        rounded = (self.integral + STEPS // 2) // STEPS
        boosted = np.minimum(rounded + np.where(acquire_step & early, r.prop_acquire, 0), UNITS)
        self.units = np.where(gear, self.integral // STEPS + carry, boosted)
        self.prop = np.where(early, np.where(gear, r.prop_narrow, r.prop_wide), 0)

        # state
        self.history = np.where(acquired, 0, window & self.HISTORY)
        self.history_valid = np.where(acquired, 0, valid & self.HISTORY)
        self.acquiring = acquire_step
        self.narrow = gear


# ---------------------------------------------------------------------------
# ring
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Ring:
    """f = f0 + kfine u + kfine2 u^2 + kprop0 prop[0] + kprop1 prop[1], u the fine units on (Hz)."""
    f0: object
    kfine: object
    kfine2: object
    kprop0: object
    kprop1: object

    @classmethod
    def about(cls, lock_units, unit_step, element0, element1, curvature=0.0):
        """A ring at F_TARGET at lock_units, whose fine unit there is unit_step of F_TARGET, whose elements
        are element0 and element1 units, and whose unit step changes by curvature across the bank."""
        slope = -np.asarray(unit_step) * F_TARGET
        kfine2 = np.asarray(curvature) * slope / (2 * UNITS)
        kfine = slope - 2 * kfine2 * lock_units
        f0 = F_TARGET - kfine * lock_units - kfine2 * lock_units ** 2
        return cls(f0, kfine, kfine2, np.asarray(element0) * slope, np.asarray(element1) * slope)

    def frequency(self, units, prop):
        return (self.f0 + self.kfine * units + self.kfine2 * units ** 2
                + self.kprop0 * (prop & 1) + self.kprop1 * ((prop >> 1) & 1))

    def lock_units(self):
        """Fine units at F_TARGET with both elements off."""
        a, b, c = np.broadcast_arrays(*(np.asarray(value, float) for value in (self.kfine2, self.kfine, self.f0 - F_TARGET)))
        with np.errstate(divide="ignore", invalid="ignore"):
            root = np.sqrt(b * b - 4 * a * c)
            quadratic = np.where(b < 0, 2 * c / (-b + root), 2 * c / (-b - root))
        units = np.where(a == 0, -c / b, quadratic)
        if not np.all(np.isfinite(units) & (units >= 0) & (units <= UNITS)):
            raise AcquisitionError("the ring does not reach the target frequency within the fine bank")
        return units

    def stability(self, registers):
        """Half the proportional step over the integral step, both in fine units, for each phase.

        The wide gear needs at least 4 at the two-edge latency, and so does every other phase.
        """
        unit = self.kfine + 2 * self.kfine2 * self.lock_units()
        elements = lambda select: (self.kprop1 * ((select >> 1) & 1) + self.kprop0 * (select & 1)) / unit
        half = {"acquire": (elements(registers.prop_wide) + registers.prop_acquire) / 2,
                "wide":    elements(registers.prop_wide) / 2,
                "narrow":  elements(registers.prop_narrow) / 2}
        steps = {"acquire": registers.ki_acquire, "wide": registers.ki_wide, "narrow": registers.ki_narrow}
        return {phase: half[phase] * STEPS / max(steps[phase], 1e-9) for phase in half}


# ---------------------------------------------------------------------------
# closed loop
# ---------------------------------------------------------------------------
@dataclass
class Trace:
    errors: np.ndarray      # divided edge less reference edge (s), one row per compared edge
    early: np.ndarray
    units: np.ndarray       # codes after each edge
    prop: np.ndarray
    integral: np.ndarray
    acquiring: np.ndarray
    narrow: np.ndarray

    def narrow_cycle(self):
        """Compared edge (from 1) after which the narrow gear holds, or 0 when never reached."""
        reached = self.narrow.any(axis=0)
        return np.where(reached, self.narrow.argmax(axis=0) + 1, 0)

    def excursion(self):
        return np.abs(self.errors).max(axis=0)

    def hold(self, window=HOLD_WINDOW):
        return np.abs(self.errors[-window:]).max(axis=0)


def settle(ring, registers, integ_init, start_error, offset=0.0, cycles=250, delay=0.0, narrow_force=False):
    """The loop from its first compared edge, which sees start_error, for cycles compared edges.

    The codes change on each reference edge. The ring runs from the preset codes until the first decision
    lands, LATENCY edges after it was made. delay is the time from the ring edge to the divided edge, which
    sets the frequency that applies to a divided edge arriving just before a reference edge. The detector
    decides early when the error is below offset. Every argument may be an array of runs.
    """
    runs = np.broadcast(np.asarray(integ_init), np.asarray(start_error), np.asarray(offset),
                        *(np.asarray(value) for value in (ring.f0, ring.kfine, ring.kfine2, ring.kprop0, ring.kprop1))).size
    loop_filter = Filter(registers, runs)
    loop_filter.preset(integ_init, narrow_force)
    columns = {name: [] for name in ("errors", "early", "units", "prop", "integral", "acquiring", "narrow")}

    # Ring phase at the reference edge in cycles, past the ring edge that makes this divided edge. That
    # ring edge ran at the codes before the reference edge if it came first, and at the new codes if not.
    frequency = np.broadcast_to(ring.frequency(loop_filter.units, loop_filter.prop), runs)
    phase = (delay - np.broadcast_to(start_error, runs)) * frequency
    for edge in range(cycles):
        if edge >= LATENCY:
            loop_filter.step(columns["early"][edge - LATENCY])
        before, frequency = frequency, ring.frequency(loop_filter.units, loop_filter.prop)

        error = delay - np.where(phase > 0, phase / before, phase / frequency)
        columns["errors"].append(error)
        columns["early"].append(error < offset)
        for name in ("units", "prop", "integral", "acquiring", "narrow"):
            columns[name].append(getattr(loop_filter, name).copy())

        phase = phase + frequency * T_REF - RATIO
    return Trace(**{name: np.array(rows) for name, rows in columns.items()})


# ---------------------------------------------------------------------------
# acquisition budget
# ---------------------------------------------------------------------------
BUDGET_CYCLES   = 250
EXCURSION_LIMIT = 100e-12
HOLD_LIMIT      = 10e-12


@dataclass(frozen=True)
class Grid:
    start_errors: tuple   = (-55e-12, -47.5e-12, -40e-12, 40e-12, 47.5e-12, 55e-12)
    preset_errors: tuple  = tuple(np.arange(-5.0, 5.01, 0.5))       # fine units from the lock code
    offsets: tuple        = (-2e-12, 0.0, 2e-12)
    unit_steps: tuple     = (0.020e-2, 0.025e-2, 0.030e-2)          # of F_TARGET
    elements1: tuple      = (0.9, 1.0, 1.1)                         # fine units
    elements0: tuple      = (0.15, 0.25, 0.35)
    curvatures: tuple     = (-0.04, 0.04)
    lock_fractions: tuple = (0.0, 0.25, 0.5, 0.75)
    lock_whole: int       = 32

    NAMES = ("unit_step", "element1", "element0", "curvature", "lock_fraction", "preset_error", "start_error", "offset")

    def points(self):
        axes = (self.unit_steps, self.elements1, self.elements0, self.curvatures, self.lock_fractions,
                self.preset_errors, self.start_errors, self.offsets)
        return np.array(list(itertools.product(*axes)), float)


CORNERS = Grid(start_errors=(-55e-12, -40e-12, 40e-12, 55e-12), preset_errors=(-3.5, 0.0, 3.5),
               unit_steps=(0.020e-2, 0.030e-2), elements1=(0.9, 1.1), elements0=(0.15, 0.35),
               lock_fractions=(0.0, 0.5))


def worst_case(registers=REGISTERS, grid=Grid(), cycles=BUDGET_CYCLES):
    """Runs every point of the grid and returns the worst figures, each with the point that gave it."""
    points = grid.points()
    if points.size == 0:
        raise AcquisitionError("the grid holds no point")
    unit_step, element1, element0, curvature, fraction, preset_error, start_error, offset = points.T
    lock = grid.lock_whole + fraction
    ring = Ring.about(lock, unit_step, element0, element1, curvature)
    preset = start_integral(lock + preset_error, registers)
    trace = settle(ring, registers, preset, start_error, offset, cycles)

    narrow = trace.narrow_cycle()
    narrow_late = np.where(narrow == 0, cycles + 1, narrow)
    excursion, hold = trace.excursion(), trace.hold()
    stability = ring.stability(registers)
    missed = (narrow == 0) | (excursion > EXCURSION_LIMIT) | (hold > HOLD_LIMIT) \
        | np.any([ratio < 4 for ratio in stability.values()], axis=0)

    def at(index):
        return dict(zip(Grid.NAMES, points[index]))

    worst = {"narrow_cycle": (int(narrow_late.max()), at(np.argmax(narrow_late))),
             "excursion_ps": (float(excursion.max() * 1e12), at(np.argmax(excursion))),
             "hold_ps":      (float(hold.max() * 1e12), at(np.argmax(hold)))}
    for phase, ratio in stability.items():
        worst[f"stability_{phase}"] = (float(np.min(ratio)), at(np.argmin(ratio)))
    return worst, int(np.count_nonzero(missed)), len(points)


def shortest_run(registers=REGISTERS, grid=Grid(), longest=BUDGET_CYCLES):
    """Fewest compared edges after which every grid point is in the narrow gear and holds within HOLD_LIMIT."""
    points = grid.points()
    unit_step, element1, element0, curvature, fraction, preset_error, start_error, offset = points.T
    lock = grid.lock_whole + fraction
    trace = settle(Ring.about(lock, unit_step, element0, element1, curvature), registers,
                   start_integral(lock + preset_error, registers), start_error, offset, longest)
    for length in range(HOLD_WINDOW, longest + 1):
        narrow = trace.narrow[length - 1]
        held = np.abs(trace.errors[length - HOLD_WINDOW:length]).max(axis=0) <= HOLD_LIMIT
        if np.all(narrow & held):
            return length
    return 0


def describe(point):
    return (f"unit {point['unit_step'] * 100:.3f} %, elements {point['element1']:.2f} and {point['element0']:.2f}, "
            f"curvature {point['curvature']:+.2f}, lock {point['lock_fraction']:.2f} past a unit, "
            f"preset {point['preset_error']:+.1f} units, start {point['start_error'] * 1e12:+.1f} ps, "
            f"offset {point['offset'] * 1e12:+.1f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst case of the loop's acquisition over the budget grid (model)")
    parser.add_argument("--cycles", type=int, default=BUDGET_CYCLES)
    args = parser.parse_args(argv)
    worst, missed, points = worst_case(cycles=args.cycles)
    print(f"registers         {REGISTERS}")
    print(f"grid points       {points}, {args.cycles} compared edges each")
    for name, (value, point) in worst.items():
        print(f"{name:<17} {value:8.2f}   at {describe(point)}")
    print(f"shortest_run      {shortest_run(longest=args.cycles):5d}      compared edges to the narrow gear and the hold")
    print(f"missed            {missed:5d}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
