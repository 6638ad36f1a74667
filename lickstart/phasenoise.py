# ---------------------------------------------------------------------------
# phasenoise.py  phase-domain noise model of the locked loop
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, signal, special

from lickstart import acquisition, measure
from lickstart.model import T_REF, UNITS

F_REF       = 1 / T_REF
LATENCY     = 2               # reference edges from a decision to the codes that answer it
STEPS       = 64              # integral steps in one fine unit
FULL        = UNITS * STEPS
BAND        = (1e6, 100e6)    # jitter integration
SLICER      = math.sqrt(2 / math.pi)
SEED        = 20261221

# The reference is not simulated: it is taken as -150 dBc/Hz flat at 250 MHz, an assumption of the
# architecture, and every figure that carries it says so.
REFERENCE_DBC = -150.0

# frequency grid of the linear model, up to half the reference rate
GRID = np.logspace(2, math.log10(F_REF / 2), 6000)

# nonlinear runs
RUN_CYCLES    = 1 << 15
SETTLE_CYCLES = 1 << 11
WELCH_LENGTH  = 1 << 12
SPUR_CYCLES   = 1 << 13
SPUR_SETTLE   = 1 << 12
SPUR_FLOOR    = 6             # flat-top bins next to DC left out of the tone search


class NoiseError(ValueError):
    pass


# ---------------------------------------------------------------------------
# registers and gears
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Registers:
    """Locked-gear fields of rtl/lickstart_registers.sv, reset values by default."""
    ki_wide: int = 2
    ki_narrow: int = 1
    prop_wide: int = 3
    prop_narrow: int = 1

    def __post_init__(self):
        for name in ("ki_wide", "ki_narrow"):
            if not 0 <= getattr(self, name) < 64:
                raise NoiseError(f"{name} {getattr(self, name)} is not a 6-bit step")
        for name in ("prop_wide", "prop_narrow"):
            if not 0 <= getattr(self, name) < 4:
                raise NoiseError(f"{name} {getattr(self, name)} is not a 2-bit element select")


@dataclass(frozen=True)
class Gear:
    name: str
    elements: int                # prop select, bit 0 the quarter element, bit 1 the unit element
    ki: int                      # integral step in 1/64 unit
    sigma_delta: bool            # fraction on one unit by sigma-delta, or the integral rounded


def gears(registers=Registers()):
    return {"wide":   Gear("wide", registers.prop_wide, registers.ki_wide, False),
            "narrow": Gear("narrow", registers.prop_narrow, registers.ki_narrow, True)}


@dataclass(frozen=True)
class Steps:
    """Ring period steps at the lock code, from the block fits."""
    ratio: int
    fine: float                  # one fine unit (s)
    elements: tuple              # quarter and unit element (s)

    def __post_init__(self):
        if self.ratio < 1 or not self.fine > 0 or len(self.elements) != 2 or min(self.elements) < 0:
            raise NoiseError(f"ratio {self.ratio}, fine step {self.fine!r} and elements {self.elements!r} "
                             "are not a ring")

    def element(self, select):
        return self.elements[0] * (select & 1) + self.elements[1] * (select >> 1 & 1)

    def loop(self, gear, latency=LATENCY):
        """The gear's loop. An element toggles between off and on, so a decision of +-1 moves the period by
        half its step about the mean, and the integral moves it by ki/64 of a unit."""
        return Loop(self.ratio, self.element(gear.elements) / 2, gear.ki / STEPS * self.fine, latency)


# ---------------------------------------------------------------------------
# linear loop at the reference rate
# ---------------------------------------------------------------------------
def delay(frequency):
    """z^-1 at frequency."""
    return np.exp(-2j * np.pi * np.asarray(frequency, float) * T_REF)


@dataclass(frozen=True)
class Loop:
    """Decision d = +-1 to divided-edge timing, per reference cycle:

        theta[k+1] = theta[k] + ratio * (proportional * d[k - latency] + I[k])
        I[k]       = I[k-1] + integral * d[k - latency]

    so that with the detector linearised as d = -gain * x,

        L(z) = gain * z^-latency * z^-1 / (1 - z^-1) * (beta + alpha / (1 - z^-1)),

    beta and alpha the proportional and integral steps of the divided edge.
    """
    ratio: int
    proportional: float          # period per decision (s)
    integral: float              # period step per decision (s)
    latency: int = LATENCY

    @property
    def beta(self):
        return self.ratio * self.proportional

    @property
    def alpha(self):
        return self.ratio * self.integral

    def open(self, gain, frequency):
        z1 = delay(frequency)
        return gain * z1 ** self.latency * z1 / (1 - z1) * (self.beta + self.alpha / (1 - z1))

    def transfers(self, gain, frequency):
        """Reference to output H = L / (1 + L), and error S = 1 / (1 + L)."""
        loop_gain = self.open(gain, frequency)
        return loop_gain / (1 + loop_gain), 1 / (1 + loop_gain)

    # stability
    def poles(self, gain):
        """Roots of z^latency (z - 1)^2 + gain ((beta + alpha) z - beta), or without an integral path of
        z^latency (z - 1) + gain beta."""
        if self.alpha == 0:
            polynomial = np.polymul([1.0, -1.0], [1.0] + [0.0] * self.latency)
            polynomial[-1] += gain * self.beta
        else:
            polynomial = np.polymul([1.0, -2.0, 1.0], [1.0] + [0.0] * self.latency)
            polynomial[-2:] += gain * np.array([self.beta + self.alpha, -self.beta])
        return np.roots(polynomial)

    def stable(self, gain):
        return bool(np.max(np.abs(self.poles(gain))) < 1)

    def gain_margin(self, gain):
        """Factor by which the detector gain can grow before a pole leaves the unit circle."""
        if not self.stable(gain):
            raise NoiseError(f"the {self.describe()} loop is unstable at a detector gain of {gain:.4g} /s")
        low, high = gain, 2 * gain
        for _ in range(200):
            if not self.stable(high):
                break
            low, high = high, 2 * high
        else:
            raise NoiseError(f"the {self.describe()} loop stays stable at any detector gain")
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if self.stable(middle) else (low, middle)
        return low / gain

    def phase_margin(self, gain, grid=GRID):
        """180 degrees plus the phase of L where |L| first falls through 1 (degrees).

        With z = e^(j w), the phase of L is atan2((2 beta + alpha) sin(w/2), alpha cos(w/2)) - w (latency + 1/2) - pi.
        """
        magnitude = np.abs(self.open(gain, grid))
        below = np.flatnonzero(magnitude < 1)
        if below.size == 0 or below[0] == 0:
            raise NoiseError(f"the {self.describe()} loop gain does not cross unity below half the reference rate")
        index = below[0]
        crossing = optimize.brentq(lambda f: abs(self.open(gain, f)) - 1, grid[index - 1], grid[index])
        omega = 2 * np.pi * crossing * T_REF
        lift = math.atan2((2 * self.beta + self.alpha) * math.sin(omega / 2), self.alpha * math.cos(omega / 2))
        return math.degrees(lift - omega * (self.latency + 0.5))

    def bandwidth(self, gain, grid=GRID):
        """Lowest frequency at which |H| falls through -3 dB (Hz)."""
        if not self.stable(gain):
            raise NoiseError(f"the {self.describe()} loop is unstable at a detector gain of {gain:.4g} /s")

        def excess(frequency):
            return abs(self.transfers(gain, frequency)[0]) ** 2 - 0.5
        level = np.abs(self.transfers(gain, grid)[0]) ** 2 - 0.5
        below = np.flatnonzero(level < 0)
        if below.size == 0:
            raise NoiseError(f"the {self.describe()} loop has no -3 dB point below half the reference rate")
        if below[0] == 0:
            raise NoiseError(f"the {self.describe()} loop is below -3 dB at {grid[0]:.3g} Hz already")
        return optimize.brentq(excess, grid[below[0] - 1], grid[below[0]])

    def describe(self):
        return f"beta {self.beta * 1e12:.3f} ps, alpha {self.alpha * 1e15:.2f} fs"


def detector_gain(sigma):
    """Sign detector linearised for a Gaussian timing error of rms sigma (decisions per second)."""
    return SLICER / sigma


# ---------------------------------------------------------------------------
# noise sources as one-sided timing spectra (s^2/Hz) up to half the reference rate
# ---------------------------------------------------------------------------
def timing_psd(l_linear, carrier_hz):
    """Timing spectrum of a phase noise L (linear, per Hz) at carrier_hz."""
    return 2 * np.asarray(l_linear) / (2 * np.pi * carrier_hz) ** 2


def to_dbc(timing, carrier_hz):
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * np.asarray(timing) / 2)


def ring_psd(ring, frequency):
    """The free-running ring's L(f) = a / f^2 + b / f^3 as timing sampled once a reference cycle, every
    image folded in: the sum over m of 1 / |f + m fref|^n is (zeta(n, u) + zeta(n, 1 - u)) / fref^n, u = f / fref."""
    u = np.asarray(frequency, float) / F_REF
    white = ring.white_hz * (special.zeta(2, u) + special.zeta(2, 1 - u)) / F_REF ** 2
    flicker = ring.flicker_hz2 * (special.zeta(3, u) + special.zeta(3, 1 - u)) / F_REF ** 3
    return timing_psd(white + flicker, ring.f0_hz)


def reference_psd(frequency):
    """Assumed reference edge noise, -150 dBc/Hz flat at 250 MHz."""
    return np.full(np.shape(frequency), timing_psd(10 ** (REFERENCE_DBC / 10), F_REF))


def white_psd(rms, frequency):
    """Independent timing noise of rms on each reference edge."""
    return np.full(np.shape(frequency), 2 * rms ** 2 * T_REF)


@dataclass(frozen=True)
class Source:
    name: str
    psd: np.ndarray              # as it enters (s^2/Hz)
    entry: str                   # "reference" edge, "divided" edge or "decision"


def sources_of(noise, frequency=GRID):
    return [Source("ring", ring_psd(noise.ring, frequency), "divided"),
            Source("reference", reference_psd(frequency), "reference"),
            Source("refbuf", white_psd(noise.refbuf_s, frequency), "reference"),
            Source("detector", white_psd(noise.detector_s, frequency), "reference")]


def decision_source(gain, frequency=GRID):
    """The sign's own error, sgn(x) - K x: uncorrelated with x, of variance 1 - 2/pi, and taken as white. It
    is referred to the detector's input by 1/K."""
    return Source("decision", white_psd(math.sqrt(1 - SLICER ** 2) / gain, frequency), "decision")


def paths(loop, gain, frequency=GRID):
    """|transfer|^2 to the output and to the detector's input from each entry.

    The detector's input x = theta_div - theta_ref + n sees the edges through S; the decision's error reaches
    both the output and x through H.
    """
    reference, error = (np.abs(transfer) ** 2 for transfer in loop.transfers(gain, frequency))
    return {"reference": (reference, error), "divided": (error, error), "decision": (reference, reference)}


# ---------------------------------------------------------------------------
# nonlinear loop
# ---------------------------------------------------------------------------
@dataclass(frozen=True, eq=False)
class Ring:
    """Ring period by fine units (0 to 64) and element code (0 to 3) at one coarse code."""
    ratio: int
    periods: np.ndarray

    @classmethod
    def fitted(cls, parameters, ratio, coarse=None):
        coarse = parameters.fine_coarse if coarse is None else coarse
        table = [[parameters.ring_period(coarse, units, prop) for prop in range(4)] for units in range(UNITS + 1)]
        return cls(ratio, np.array(table))

    def period(self, units, prop):
        """Period at a fractional unit count, linear between whole ones."""
        whole = min(int(units), UNITS - 1)
        fraction = units - whole
        return (1 - fraction) * self.periods[whole, prop] + fraction * self.periods[whole + 1, prop]

    def lock_units(self, gear):
        """Units at which the mean period, the gear's elements on half the time, is the reference over ratio."""
        target = T_REF / self.ratio

        def excess(units):
            return (self.period(units, 0) + self.period(units, gear.elements)) / 2 - target
        if excess(0) * excess(UNITS) > 0:
            raise NoiseError(f"the ring runs from {1e-9 / self.periods[0, 0]:.4f} to "
                             f"{1e-9 / self.periods[UNITS, 0]:.4f} GHz over its fine bank and misses "
                             f"{1e-9 / target:.4f} GHz")
        return optimize.brentq(excess, 0, UNITS, xtol=1e-9)


class Filter:
    """rtl/lickstart_filter.sv held in one gear, in 1/64 unit, one decision an edge. Unquantised, the
    integral reaches the ring as a fractional unit count."""

    def __init__(self, gear, integral, quantised=True, accumulator=0, prop=0):
        self.gear = gear
        self.quantised = quantised
        self.integral = int(round(integral)) if quantised else float(integral)
        self.accumulator = accumulator
        self.prop = prop
        if quantised and gear.sigma_delta:
            # The accumulator holds less than the fraction exactly when its last count carried. A zero
            # accumulator is taken as a preset's, which clears the sigma-delta and counts whole units.
            carry = 0 < accumulator < self.integral % STEPS
            self.units = self.integral // STEPS + int(carry)
        else:
            self.count_units()

    def step(self, early):
        size = self.gear.ki if early else -self.gear.ki
        self.integral = min(max(self.integral + size, 0), FULL)
        self.count_units()
        self.prop = self.gear.elements if early else 0

    def count_units(self):
        if not self.quantised:
            self.units = self.integral / STEPS
        elif self.gear.sigma_delta:
            total = self.accumulator + self.integral % STEPS
            self.accumulator = total % STEPS
            self.units = self.integral // STEPS + total // STEPS
        else:
            self.units = (self.integral + STEPS // 2) // STEPS


@dataclass
class Trace:
    error: np.ndarray            # timing error at the detector less its threshold (s)
    output: np.ndarray           # divided edge timing (s)
    units: np.ndarray
    prop: np.ndarray
    gear: tuple = ()             # acquire, wide or narrow on each edge, for a sequenced filter


class Sequenced:
    """rtl/lickstart_filter.sv from a preset into its acquisition, then its wide and narrow gears, one run of
    lickstart.acquisition's filter, which is checked against the RTL edge by edge."""

    def __init__(self, registers, integral):
        self.filter = acquisition.Filter(registers, 1)
        self.filter.preset(integral)
        self.read()

    def step(self, early):
        self.filter.step(np.array([early]))
        self.read()

    def read(self):
        state = self.filter
        self.units, self.prop = int(state.units[0]), int(state.prop[0])
        self.gear = "narrow" if state.narrow[0] else ("acquire" if state.acquiring[0] else "wide")


@dataclass(frozen=True)
class Disturbance:
    """Noise samples of one run, each one value a reference edge (s). A positive reference sample is a late
    reference edge."""
    ring: np.ndarray
    reference: np.ndarray
    detector: np.ndarray


def reference_step(size, edge, cycles):
    """A reference edge that moves by size (s, positive later) on edge and stays there."""
    quiet = np.zeros(cycles)
    stepped = np.where(np.arange(cycles) >= edge, float(size), 0.0)
    return Disturbance(quiet, stepped, quiet)


@dataclass(frozen=True)
class Start:
    """Loop state at the first edge of a run."""
    integral: int                # filter integral in 1/64 unit
    error: float                 # divided edge less reference edge at the first edge (s)
    accumulator: int = 0         # sigma-delta, zero after a preset
    prop: int = 0                # element code in force at the first edge
    pending: tuple = ()          # decisions made whose codes have not landed, oldest first

    def __post_init__(self):
        for name, top in (("integral", FULL), ("accumulator", STEPS - 1), ("prop", 3)):
            value = getattr(self, name)
            if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise NoiseError(f"start {name} {value!r} is not a whole number from 0 to {top}")
        if not (isinstance(self.error, (int, float)) and math.isfinite(self.error)):
            raise NoiseError(f"start error {self.error!r} is not a finite time")
        if len(self.pending) > LATENCY:
            raise NoiseError(f"{len(self.pending)} decisions pending, more than the latency of {LATENCY} edges")


def run(ring, gear, cycles, disturbance=None, offset=0.0, resolution=0.0, quantised=True, start=None):
    """The locked loop edge by edge, from its lock code with no error unless a Start is given.

    gear is a Gear, held throughout, or an acquisition.Registers, for the filter's own sequence of gears from
    a preset at the Start's integral.

    The codes set on edge k answer the decision of edge k - LATENCY and hold until edge k + 1, so pending
    decisions land on the first edges and a start without any holds its codes for LATENCY edges, as the RTL
    filter does after a preset. The detector decides early when the divided edge less the reference is below
    its offset, as lickstart.model's does, and inside its resolution it keeps its last decision.
    """
    sequenced = isinstance(gear, acquisition.Registers)
    if sequenced and (start is None or start.accumulator or start.prop or not quantised):
        raise NoiseError("a sequenced filter starts quantised from a preset, with a Start")
    if start is None:
        loop_filter = Filter(gear, ring.lock_units(gear) * STEPS, quantised)
        theta, pending = 0.0, []
    else:
        loop_filter = (Sequenced(gear, start.integral) if sequenced
                       else Filter(gear, start.integral, quantised, start.accumulator, start.prop))
        theta, pending = float(start.error), [bool(early) for early in start.pending]
    periods = ring.periods.tolist()
    if disturbance is None:
        quiet = np.zeros(cycles)
        disturbance = Disturbance(quiet, quiet, quiet)
    if any(len(samples) < cycles for samples in (disturbance.ring, disturbance.reference, disturbance.detector)):
        raise NoiseError(f"the noise samples are shorter than the run of {cycles} edges")
    ring_noise, reference, detector = (samples.tolist() for samples in
                                       (disturbance.ring, disturbance.reference, disturbance.detector))

    # decisions[k] is the decision of edge k - LATENCY, None before the run
    error, output, units, prop, gears = [], [], [], [], []
    decisions = [None] * (LATENCY - len(pending)) + pending
    early = bool(decisions[-1])
    for edge in range(cycles):
        if decisions[edge] is not None:
            loop_filter.step(decisions[edge])
        divided = theta + ring_noise[edge]
        seen = divided - reference[edge] + detector[edge] - offset
        if abs(seen) >= resolution / 2:
            early = seen < 0
        decisions.append(early)
        error.append(seen)
        output.append(divided)
        units.append(loop_filter.units)
        prop.append(loop_filter.prop)
        if sequenced:
            gears.append(loop_filter.gear)

        count = loop_filter.units
        if isinstance(count, int):
            period = periods[count][loop_filter.prop]
        else:
            period = ring.period(count, loop_filter.prop)
        theta += ring.ratio * period - T_REF
    return Trace(np.array(error), np.array(output), np.array(units, float), np.array(prop), tuple(gears))


def phase_error(trace, disturbance=None):
    """Divided edge less reference edge on every edge of a run (s), positive when the divided edge is late."""
    if disturbance is None:
        return trace.output.copy()
    return trace.output - np.asarray(disturbance.reference, float)[:trace.output.size]


def spectral_samples(psd, cycles, rng):
    """A sequence of cycles samples whose one-sided spectrum is psd(f) at the FFT frequencies, DC left out."""
    frequency = np.fft.rfftfreq(cycles, T_REF)[1:]
    variance = cycles * psd(frequency) / 2 * F_REF
    real, imaginary = rng.standard_normal((2, frequency.size))
    spectrum = np.zeros(frequency.size + 1, complex)
    spectrum[1:] = np.sqrt(variance / 2) * (real + 1j * imaginary)
    if cycles % 2 == 0:
        spectrum[-1] = np.sqrt(variance[-1]) * rng.standard_normal()
    return np.fft.irfft(spectrum, cycles)


def draw(noise, cycles, rng):
    """Ring, reference with refbuf, and detector samples for one run. The ring's wander is taken from its first
    edge, where the run starts in lock."""
    reference_rms = math.sqrt(reference_psd(0.0) * F_REF / 2 + noise.refbuf_s ** 2)
    wander = spectral_samples(lambda f: ring_psd(noise.ring, f), cycles, rng)
    return Disturbance(ring=wander - wander[0],
                       reference=reference_rms * rng.standard_normal(cycles),
                       detector=noise.detector_s * rng.standard_normal(cycles))


def welch(output, length=WELCH_LENGTH):
    """One-sided timing spectrum of a run's divided edges, without its DC bin."""
    frequency, psd = signal.welch(output, fs=F_REF, window="hann", nperseg=length, detrend="linear")
    return frequency[1:], psd[1:]


def run_jitter(output, carrier_hz, band=BAND):
    frequency, psd = welch(output)
    return measure.integrated_jitter(frequency, to_dbc(np.maximum(psd, 1e-60), carrier_hz), *band, carrier_hz)


def largest_tone(output, carrier_hz):
    """Largest tone of the output phase (dBc) and its frequency, from a flat-top spectrum of the divided edges.

    Between reference edges the phase moves linearly, which weights a tone at f by sinc^2(f / fref).
    """
    samples = np.asarray(output, float) - np.mean(output)
    window = signal.windows.flattop(samples.size, sym=False)
    spectrum = np.fft.rfft(samples * window)
    frequency = np.fft.rfftfreq(samples.size, T_REF)
    amplitude = 2 * np.abs(spectrum) / window.sum() * np.sinc(frequency / F_REF) ** 2
    amplitude[:SPUR_FLOOR] = 0
    index = int(np.argmax(amplitude))
    phase = 2 * np.pi * carrier_hz * amplitude[index]
    if phase == 0:
        raise NoiseError("the run holds no tone at all")
    return 20 * math.log10(phase / 2), float(frequency[index])


# ---------------------------------------------------------------------------
# sigma at the detector
# ---------------------------------------------------------------------------
def detector_variances(loop, gain, sources, frequency=GRID):
    """Variance at the detector's input by source, the decision's own error among them."""
    transfers = paths(loop, gain, frequency)
    return {source.name: float(np.trapezoid(source.psd * transfers[source.entry][1], frequency))
            for source in [*sources, decision_source(gain, frequency)]}


def solve_sigma(loop, sources, steady_variance, limit=400):
    """sigma such that sigma^2 is the variance at the detector with K = sqrt(2/pi) / sigma, found by bisection
    in log sigma between a sigma that gives more and one that gives less. steady_variance is what the
    deterministic runs add."""
    def mismatch(log_sigma):
        sigma = math.exp(log_sigma)
        gain = detector_gain(sigma)
        if not loop.stable(gain):
            return math.inf
        total = sum(detector_variances(loop, gain, sources).values()) + steady_variance
        return 0.5 * math.log(total) - log_sigma

    high = math.log(1e-12)
    for _ in range(limit):
        if mismatch(high) < 0:
            break
        high += math.log(2)
    else:
        raise NoiseError(f"no sigma up to {math.exp(high):.3g} s covers the loop's own noise")
    low = high - math.log(2)
    for _ in range(limit):
        if mismatch(low) > 0:
            break
        low -= math.log(2)
    else:
        raise NoiseError(f"no sigma down to {math.exp(low):.3g} s exceeds the loop's own noise")
    for _ in range(limit):
        middle = (low + high) / 2
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
        if high - low < 1e-10:
            return math.exp((low + high) / 2)
    raise NoiseError("the detector's sigma did not converge")


# ---------------------------------------------------------------------------
# the model of one gear
# ---------------------------------------------------------------------------
@dataclass
class GearResult:
    gear: Gear
    loop: Loop
    sigma: float                 # rms timing error at the detector (s)
    gain: float                  # detector gain (1/s)
    bandwidth: float             # Hz
    phase_margin: float          # degrees
    gain_margin: float           # factor
    output: dict                 # output timing spectrum (s^2/Hz) of each random source on GRID
    steady: dict                 # (frequency, spectrum) of the noiseless runs, quantised and not
    sigmas: dict = field(default_factory=dict)     # at the detector by source (s)
    jitter: dict = field(default_factory=dict)     # 1 to 100 MHz by source (s)

    @property
    def total_jitter(self):
        return math.sqrt(sum(value ** 2 for value in self.jitter.values()))


def excess(total, part):
    """What total adds to part in quadrature, zero when the total is the smaller."""
    return math.sqrt(max(total ** 2 - part ** 2, 0.0))


class Model:
    """The locked loop at ratio with the ring of the block fits and the noise of Sources.

    parameters is a lickstart.model.Parameters, noise anything with ring (f0_hz, white_hz, flicker_hz2),
    refbuf_s and detector_s.
    """

    def __init__(self, parameters, noise, ratio=32, registers=Registers(), resolution=0.0):
        for value in (noise.ring.f0_hz, noise.ring.white_hz, noise.ring.flicker_hz2, noise.refbuf_s, noise.detector_s):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise NoiseError(f"a noise source is {value!r}, not a finite non-negative number")
        if not noise.ring.f0_hz > 0:
            raise NoiseError("the ring's free-running frequency must be positive")
        if not resolution >= 0:
            raise NoiseError(f"detector resolution {resolution!r} is negative")
        self.parameters = parameters
        self.noise = noise
        self.ratio = ratio
        self.carrier = ratio * F_REF
        self.steps = Steps(ratio, parameters.fine, tuple(parameters.prop))
        self.ring = Ring.fitted(parameters, ratio)
        self.offset = parameters.offset
        self.resolution = resolution
        self.gears = gears(registers)

    def lock_units(self, name="narrow"):
        return self.ring.lock_units(self.gears[name])

    def steady(self, gear, quantised=True):
        """Noiseless run from the lock code with the detector's offset and resolution, after it settles.
        Quantised it carries the fine bank's steps (and the narrow gear's sigma-delta) with the limit cycle;
        unquantised, the limit cycle of the proportional and integral steps alone."""
        trace = run(self.ring, gear, SPUR_SETTLE + SPUR_CYCLES, offset=self.offset, resolution=self.resolution,
                    quantised=quantised)
        return trace.error[SPUR_SETTLE:], trace.output[SPUR_SETTLE:]

    def gear(self, name):
        """sigma, bandwidth, margins, and jitter by source of one gear.

        The random sources pass the linearised loop. The fine bank and the limit cycle are deterministic: they
        come from the noiseless runs, the fine bank as what the quantised run adds to the unquantised one.
        """
        gear = self.gears[name]
        loop = self.steps.loop(gear)
        sources = sources_of(self.noise)
        steps_error, steps_output = self.steady(gear, quantised=True)
        cycle_error, cycle_output = self.steady(gear, quantised=False)
        steady_variance = float(np.mean(steps_error ** 2))

        sigma = solve_sigma(loop, sources, steady_variance)
        gain = detector_gain(sigma)
        transfers = paths(loop, gain)
        output = {source.name: source.psd * transfers[source.entry][0]
                  for source in [*sources, decision_source(gain)]}
        steady = {"quantised": welch(steps_output), "unquantised": welch(cycle_output)}
        result = GearResult(gear, loop, sigma, gain, loop.bandwidth(gain), loop.phase_margin(gain),
                            loop.gain_margin(gain), output, steady)

        for key, value in detector_variances(loop, gain, sources).items():
            result.sigmas[key] = math.sqrt(value)
        cycle_sigma = math.sqrt(float(np.mean(cycle_error ** 2)))
        result.sigmas["fine bank"] = excess(math.sqrt(steady_variance), cycle_sigma)
        result.sigmas["limit cycle"] = cycle_sigma

        for key, psd in output.items():
            result.jitter[key] = measure.integrated_jitter(GRID, to_dbc(psd, self.carrier), *BAND, self.carrier)
        steps_jitter, cycle_jitter = run_jitter(steps_output, self.carrier), run_jitter(cycle_output, self.carrier)
        result.jitter["fine bank"] = excess(steps_jitter, cycle_jitter)
        result.jitter["limit cycle"] = cycle_jitter
        return result

    # checks by nonlinear runs
    def time_domain(self, name, seed=SEED, cycles=RUN_CYCLES, settle=SETTLE_CYCLES):
        """rms detector error and 1 to 100 MHz jitter of a seeded run of the quantised loop with every source
        drawn, after settle edges."""
        rng = np.random.default_rng(seed)
        disturbance = draw(self.noise, cycles, rng)
        trace = run(self.ring, self.gears[name], cycles, disturbance, self.offset, self.resolution)
        error, output = trace.error[settle:], trace.output[settle:]
        return math.sqrt(float(np.mean(error ** 2))), run_jitter(output, self.carrier)

    def spur(self):
        """Largest deterministic tone of the locked narrow gear: a noiseless run of the quantised loop with the
        detector's offset and resolution. Returns dBc and the tone's frequency."""
        return largest_tone(self.steady(self.gears["narrow"])[1], self.carrier)
