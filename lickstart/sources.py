# ---------------------------------------------------------------------------
# sources.py  loop noise sources from transistor runs
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lickstart import fits, loop, spice
from lickstart.measure import MeasureError, edges, read_wrdata

BENCHES = spice.ROOT / "benches"
RING_ISF = BENCHES / "ring_isf.sp"
RING_NOISE = BENCHES / "ring_noise.sp"
REFBUF_NOISE = BENCHES / "refbuf_noise.sp"
BBPD_NOISE = BENCHES / "bbpd_noise.sp"
BBPD_BUFFER_NOISE = BENCHES / "bbpd_buffer_noise.sp"
BBPD_WINDOW = BENCHES / "bbpd_window.sp"

WORKERS = 2
NODES = ("node1", "node2", "node3")
WAVES = ["ref_node1", "ref_node2", "ref_node3", "kicked1_node1", "kicked2_node1", "kicked3_node1"]

# kicks
KICKS = 24                    # kicks on each node in the ISF runs
ISF_RUNS = 3                  # runs side by side that share the kicks, each keeping the spacing
CHECK_KICKS = 6               # kicks on each node in the step and linearity runs
KICK_CHARGE = 0.5e-15         # C, 0.85 ps of shift at the ISF's peak at ss
SPACING_PERIODS = 3           # whole periods between kicks, plus 1/KICKS of a period
SETTLE_PERIODS = 1.5          # after a kick, before its shift is read
KICK_WIDTH = 1e-12            # flat top of the trapezoid
KICK_EDGE = 1e-12
RELEASE = 100e-12
FIRST_KICK = 700e-12          # about five periods after the release
STEP = 1e-12
FINE_STEP = 0.5e-12
DEVICE_POINTS = 15e6          # largest devices times time points of one ISF run, 10 min at 40 us each
BIAS_STOP = 1.5e-9            # unkicked run for the period and the bias points
SETTLED = 500e-12             # edges after it count for the period

# ring device noise
BIAS_POINTS = 20
FIT_BAND = (1e3, 1e9)         # above it the node capacitances shape the short-circuit noise
GRID = 480                    # points a period for the cycle integrals

# refbuf and detector
REFERENCE_HZ = 1 / loop.T_REF
TAIL_SHARE = 0.05             # largest share of a noise integral left above the sweep
OFFSET_HZ = 1e6


class SourcesError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# results
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class RingNoise:
    f0_hz: float          # free-running frequency at the measured codes
    white_hz: float       # a in L(f) = a / f**2 + b / f**3 (L one-sided, linear, per Hz)
    flicker_hz2: float    # b

    def dbc(self, offset_hz):
        offset_hz = np.asarray(offset_hz, float)
        return 10 * np.log10(self.white_hz / offset_hz ** 2 + self.flicker_hz2 / offset_hz ** 3)

    def corner_hz(self):
        return self.flicker_hz2 / self.white_hz


@dataclass(frozen=True)
class Sources:
    ring: RingNoise
    refbuf_s: float       # rms timing noise that refbuf adds to one reference edge (s)
    detector_s: float     # rms input-referred timing noise of the detector for one decision (s)
    details: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------
# ngspice output files
# ---------------------------------------------------------------------------
def read_raw(path):
    """{name: array} of a binary ngspice raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise SourcesError(f"no raw file {path}")
    data = path.read_bytes()
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise SourcesError(f"{path} is not a binary raw file")
    text = head.decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", text)
    points = re.search(r"No\. Points:\s*(\d+)", text)
    if not count or not points or "Flags: real" not in text or "\nVariables:\n" not in text:
        raise SourcesError(f"{path} has no variable count, point count or real flag")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"^\t\d+\t(\S+)\t", text.split("\nVariables:\n", 1)[1], re.M)
    if len(names) != count or len(body) < 8 * count * points:
        raise SourcesError(f"{path} lists {len(names)} of {count} variables or is cut short")
    table = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def read_spectrum(path, columns=1):
    """Frequency and the spectra of a wrdata file of noise densities."""
    path = Path(path)
    if not path.is_file():
        raise SourcesError(f"no spectrum file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SourcesError(f"{path} is not a wrdata table: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 10:
        raise SourcesError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows")
    frequency = table[:, 0]
    spectra = [table[:, 2 * index + 1] for index in range(columns)]
    if np.any(np.diff(frequency) <= 0) or not all(np.all(np.isfinite(s) & (s >= 0)) for s in spectra):
        raise SourcesError(f"{path} holds a frequency out of order or a density that is not a finite size")
    return frequency, spectra


def figure(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise SourcesError(f"{where} printed no {name}")
    return found[name]


# ---------------------------------------------------------------------------
# impulse sensitivity
# ---------------------------------------------------------------------------
def kick_times(first, spacing, count):
    return first + spacing * np.arange(count)


def kick_response(reference, kicked, kicks, period, charge, settle, centre):
    """Place in the cycle and ISF of each kick, from rising edges of the same node of two ring copies.

    reference and kicked are edge times of the unkicked and the kicked copy, kicks the start of each
    kick and centre the time from a kick's start to its charge centroid. Returns tau (s after the
    kicked copy's own rising edge), h (s/C, positive when the kick brings the later edges forward) and
    the largest spread of the edge difference inside one settled window (s).
    """
    reference, kicked, kicks = (np.asarray(values, float) for values in (reference, kicked, kicks))
    if charge == 0 or period <= 0 or settle <= 0:
        raise SourcesError("a kick response needs a charge, a period and a settling time")
    if kicks.size == 0:
        raise SourcesError("no kicks found")
    count = min(reference.size, kicked.size)
    if count < 2:
        raise SourcesError("too few ring edges for a kick response")
    difference = kicked[:count] - reference[:count]
    if np.any(np.abs(difference) > period / 4):
        raise SourcesError("the kicked copy drifted a quarter period from the reference copy")
    times = kicked[:count]

    # settled windows: before the first kick, then after each kick up to the next
    bounds = np.append(kicks, times[-1] + period)
    windows = [(times > bounds[0] - SPACING_PERIODS * period) & (times < bounds[0])]
    windows += [(times >= start + settle) & (times < end) for start, end in zip(bounds[:-1], bounds[1:])]
    levels, spread = [], 0.0
    for number, inside in enumerate(windows):
        if not inside.any():
            raise SourcesError(f"no settled ring edge {'before the first kick' if number == 0 else f'after kick {number}'}")
        levels.append(difference[inside].mean())
        spread = max(spread, float(np.ptp(difference[inside])))
    shift = np.diff(levels)
    h = -shift / charge

    # place of each kick's centroid after the kicked copy's last rising edge
    tau = []
    for start in kicks + centre:
        before = kicked[kicked <= start]
        if before.size == 0 or start - before[-1] > 1.05 * period:
            raise SourcesError(f"no kicked edge in the period before the kick at {start * 1e9:.4f} ns")
        tau.append((start - before[-1]) % period)
    return np.array(tau), h, spread


def periodic(tau, values, period, points=GRID):
    """values at tau, taken around the period and interpolated linearly onto a uniform grid."""
    tau, values = np.asarray(tau, float), np.asarray(values, float)
    if tau.shape != values.shape or tau.size < 3:
        raise SourcesError("an ISF or noise curve needs at least three points, and as many places as values")
    order = np.argsort(tau % period)
    grid = np.arange(points) * period / points
    return np.interp(grid, tau[order] % period, values[order], period=period)


# ---------------------------------------------------------------------------
# phase noise from ISF and device noise
# ---------------------------------------------------------------------------
def check_grids(h, curve, rows=None):
    """h as (nodes, grid), after checking that curve has rows (nodes when None) of the same grid."""
    h, curve = np.asarray(h, float), np.asarray(curve, float)
    if h.ndim != 2 or h.shape[1] < 3:
        raise SourcesError("the ISF must be one row of at least three grid points a node")
    expected = (h.shape[0] if rows is None else rows, h.shape[1])
    if curve.shape != expected:
        raise SourcesError(f"a noise curve of shape {curve.shape} does not match the ISF's grid, {expected}")
    if not np.all(np.isfinite(h)):
        raise SourcesError("the ISF holds a value that is not finite")
    if not np.all(np.isfinite(curve)) or np.any(curve < 0):
        raise SourcesError("a noise density is negative or not finite")
    return h


def white_coefficient(h, white):
    """c = (1/T) sum over nodes of the integral over a period of h**2 * S_white / 2.

    h (s/C) and white (A^2/Hz, one-sided) are given on one uniform grid over a period, one row a node,
    so (1/T) times the integral is the mean over the grid.
    """
    h = check_grids(h, white)
    return float(np.sum(np.mean(h ** 2 * np.asarray(white, float), axis=1)) / 2)


def flicker_coefficient(h, flicker):
    """sum over sources of (1/T integral over a period of h * sqrt(K))**2 / 2.

    flicker holds, for each node, one row of K (A^2, in S = K/f) a source, so its shape is (nodes,
    sources, grid). Each source is a stationary 1/f noise scaled by its bias over the cycle, and only
    the DC part of h * sqrt(K) turns it into phase noise near the carrier.
    """
    h = np.asarray(h, float)
    if len(flicker) != h.shape[0]:
        raise SourcesError(f"flicker sources for {len(flicker)} nodes against an ISF of {h.shape[0]}")
    total = 0.0
    for row, sources in zip(h, flicker):
        sources = np.atleast_2d(np.asarray(sources, float))
        check_grids(row[None, :], sources, rows=sources.shape[0])
        dc = np.mean(row[None, :] * np.sqrt(sources), axis=1)
        total += float(np.sum(dc ** 2)) / 2
    return total


def ring_noise(f0, h, white, flicker):
    """The free-running ring's L(f) = a / f**2 + b / f**3, one-sided, from ISF and device noise.

        a = f0**2 * c,   c = (1/T) * sum_n integral_T h_n(tau)**2 * S_white,n(tau) / 2 dtau
        b = f0**2 * sum_n sum_d ((1/T) * integral_T h_n(tau) * sqrt(K_n,d(tau)) dtau)**2 / 2

    with n the ring nodes and d the flicker sources into node n. c is the growth of the edges' timing
    variance per second, so the phase-time wanders as a random walk.
    """
    if not f0 > 0:
        raise SourcesError(f"the ring frequency {f0!r} is not positive")
    a = f0 ** 2 * white_coefficient(h, white)
    b = f0 ** 2 * flicker_coefficient(h, flicker)
    if not a > 0:
        raise SourcesError("the ring's white phase noise came out as zero")
    return RingNoise(f0, a, b)


# ---------------------------------------------------------------------------
# noise spectra
# ---------------------------------------------------------------------------
def fit_noise(frequency, density, band=FIT_BAND):
    """S_white and K of S(f) = S_white + K/f, least squares in relative error over the band."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 4:
        raise SourcesError("fewer than four noise points inside the fit band")
    f, s = frequency[inside], density[inside]
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise SourcesError("a noise density in the fit band is not positive")
    rows = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(s), rcond=None)
    if not white > 0 or flicker < 0:
        raise SourcesError(f"the noise fit gave S_white {white:.3g} and K {flicker:.3g}")
    error = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(flicker), error


def integrate(frequency, density, weight, low, high):
    """Integral of density * weight(f) over [low, high], density taken log-log between the points.

    Returns the integral and an estimate of the share left above high, taking the weighted density to
    fall as 1/f**2 beyond it (the node's pole or the window's sinc).
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if low < frequency[0] * 0.999 or high > frequency[-1] * 1.001 or not low < high:
        raise SourcesError(f"the band {low:.3g} to {high:.3g} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise SourcesError("a noise density is not positive")
    grid = np.geomspace(low, high, 40000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density))) * weight(grid)
    total = float(np.trapezoid(values, grid))
    top = grid >= 0.8 * high
    return total, float(np.mean(values[top])) * high / total


def edge_noise(frequency, density, transition):
    """Mean square change of a noise voltage over one transition, the integral of S(f) 4 sin^2(pi f T).

    Noise slower than the transition moves the edge and its neighbours alike, and the node's own pole
    ends the spectrum above it, so the two ends of the band are bounded by the circuit.
    """
    return integrate(frequency, density, lambda f: 4 * np.sin(np.pi * f * transition) ** 2,
                     frequency[0], frequency[-1])


def window_noise(frequency, density, window):
    """Mean square of a noise voltage averaged over one window, the integral of S(f) sinc^2(f T).

    The window bounds the band above. Below, it is bounded at the reference frequency, because
    slower noise moves the threshold of successive decisions alike.
    """
    return integrate(frequency, density, lambda f: np.sinc(f * window) ** 2, REFERENCE_HZ, frequency[-1])


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def code_params(coarse, units, prop):
    return {"coarse": coarse, "nfine": units, "prop": prop}


def devices(body):
    """Transistors in a deck whose includes are named from the project's root."""
    return loop.devices(re.sub(r"(?im)^\.include\s+(\S+)", lambda found: f".include {spice.ROOT / found[1]}", body))


def isf_run(at, folder, codes, period, kicks, step, charge, stop=None, part=0, parts=1):
    """The ISF deck with kicks spaced by SPACING_PERIODS + 1/kicks periods.

    With parts runs, run part takes kicks/parts of them, its first one part/parts of a period after
    FIRST_KICK, so that the runs together place their kicks where one run of all of them would.
    Returns the waves, the kick starts and the run's size and cost.
    """
    if parts < 1 or kicks % parts or not 0 <= part < parts:
        raise SourcesError(f"{kicks} kicks can't be shared as part {part} of {parts} runs")
    spacing = (SPACING_PERIODS + 1 / kicks) * period
    first = FIRST_KICK + part * period / parts
    kicks //= parts
    stop = stop or first + kicks * spacing
    params = {**codes, "qkick": charge, "tkick": first, "tspace": spacing, "twidth": KICK_WIDTH,
              "tedge": KICK_EDGE, "trel": RELEASE, "tstop": stop, "tstep": step}
    body = spice.deck(RING_ISF, params)

    # size before the run
    count = devices(body)
    if count * stop / step > DEVICE_POINTS:
        raise SourcesError(f"an ISF run of {count} devices over {stop / step:.0f} steps exceeds "
                           f"{DEVICE_POINTS:.3g} device time points")

    log = spice.run(body, folder, "ring_isf", at, title="ring ISF testbench")
    waves = read_wrdata(Path(folder) / "ring_isf.txt", WAVES)
    cost, points = loop.cost(log, count)
    return waves, kick_times(first, spacing, kicks), {"devices": count, "points": points, "cost_s": cost}


def rising(waves, name, at):
    return edges(waves["time"], waves[name], at.vdd / 2)


def isf_from(waves, kicks, at, period, charge):
    """Per node: tau, h and the largest window spread."""
    reference = rising(waves, "ref_node1", at)
    found = {}
    for number, node in enumerate(NODES, 1):
        kicked = rising(waves, f"kicked{number}_node1", at)
        found[node] = kick_response(reference, kicked, kicks, period, charge, SETTLE_PERIODS * period,
                                    KICK_EDGE + KICK_WIDTH / 2)
    return found


def settled_edges(waves, at):
    rises = rising(waves, "ref_node1", at)
    settled = rises[rises > SETTLED]
    if settled.size < 3:
        raise SourcesError("the unkicked ring gave fewer than three settled rising edges")
    return settled


def bias_points(waves, at, points=BIAS_POINTS):
    """f0 and the three node voltages at points places over the last whole period of the reference copy."""
    settled = settled_edges(waves, at)
    period = float(np.mean(np.diff(settled)))
    start = settled[-2]
    tau = np.arange(points) * period / points
    volts = {node: np.interp(start + tau, waves["time"], waves[f"ref_{node}"]) for node in NODES}
    return 1 / period, tau, volts


def node_noise(at, folder, codes, volts):
    """Fitted white and flicker noise current into each held node, and K of each device there."""
    params = {**codes, **{f"v{node}": f"{volts[node]:.6f}" for node in NODES}}
    spice.run(spice.deck(RING_NOISE, params), folder, "ring_noise", at, title="ring device noise testbench")
    found = {}
    for node in NODES:
        vectors = read_raw(Path(folder) / f"ring_noise_{node}.raw")
        if "frequency" not in vectors or "onoise_spectrum" not in vectors:
            raise SourcesError(f"the noise run of {node} wrote no frequency or onoise_spectrum")
        frequency, density = vectors["frequency"], vectors["onoise_spectrum"] ** 2
        white, flicker, error = fit_noise(frequency, density)

        # each device's 1/f part at the lowest frequency of the fit band
        low = np.argmin(np.abs(frequency - FIT_BAND[0]))
        devices = {name[len("onoise_"):-len("_1overf")]: float(values[low] ** 2 * frequency[low])
                   for name, values in vectors.items() if name.startswith("onoise_") and name.endswith("_1overf")}
        if not devices:
            raise SourcesError(f"the noise run of {node} kept no device's 1/f noise")
        found[node] = {"white": white, "flicker": flicker, "fit_error": error, "devices": devices}
    return found


def refbuf_noise(at, folder):
    log = spice.run(spice.deck(REFBUF_NOISE), folder, "refbuf_noise", at, title="refbuf noise testbench")
    found = spice.values(log)
    slew = figure(found, "slew_v_per_s", "refbuf noise")
    transition = figure(found, "rise_s", "refbuf noise")
    figure(found, "vswitch", "refbuf noise")
    frequency, (density,) = read_spectrum(Path(folder) / "refbuf_noise.txt")
    square, tail = edge_noise(frequency, density ** 2, transition)
    if tail > TAIL_SHARE:
        raise SourcesError(f"refbuf's output noise leaves {tail:.0%} of its integral above the sweep")
    return {"timing_s": math.sqrt(square) / slew, "noise_v": math.sqrt(square), "slew_v_per_s": slew,
            "transition_s": transition, "tail": tail}


def detector_noise(at, folder):
    """Sampler and d buffer noise over the buffered d slew at the sampling instant."""
    folder = Path(folder)
    window_log = spice.run(spice.deck(BBPD_WINDOW), folder, "bbpd_window", at, title="bbpd window testbench")
    found = spice.values(window_log, optional=("t_sn", "t_rn"))
    start = figure(found, "t_clk", "bbpd window")
    ends = [found[name] for name in ("t_sn", "t_rn") if name in found and found[name] > start]
    if not ends:
        raise SourcesError("neither sense node of the detector fell in the window run")
    window = min(ends) - start
    slew = figure(found, "dsa_slew_v_per_s", "bbpd window")
    transition = figure(found, "dsa_edge_s", "bbpd window")
    d_slew = figure(found, "d_slew_v_per_s", "bbpd window")

    spice.run(spice.deck(BBPD_NOISE), folder, "bbpd_noise", at, title="bbpd sampler noise testbench")
    frequency, (sampler,) = read_spectrum(folder / "bbpd_noise.txt")
    sampler_square, sampler_tail = window_noise(frequency, sampler ** 2, window)
    spice.run(spice.deck(BBPD_BUFFER_NOISE), folder, "bbpd_buffer_noise", at, title="bbpd d buffer noise testbench")
    frequency, (buffer,) = read_spectrum(folder / "bbpd_buffer_noise.txt")
    buffer_square, buffer_tail = edge_noise(frequency, buffer ** 2, transition)
    if max(sampler_tail, buffer_tail) > TAIL_SHARE:
        raise SourcesError(f"a detector noise integral leaves more than {TAIL_SHARE:.0%} of itself above the sweep")
    return {"timing_s": math.sqrt(sampler_square + buffer_square) / slew,
            "sampler_s": math.sqrt(sampler_square) / slew, "buffer_s": math.sqrt(buffer_square) / slew,
            "window_s": window, "dsa_slew_v_per_s": slew, "dsa_transition_s": transition,
            "d_slew_v_per_s": d_slew, "tails": [sampler_tail, buffer_tail]}


# ---------------------------------------------------------------------------
# checks of the ISF run
# ---------------------------------------------------------------------------
def matched(found, curve, period):
    """h of a check run moved to the places of its kicks in the compared run along the ISF curve.

    Earlier kicks move a copy's phase by a different amount in each run, so the same kick time lands
    at slightly different places of the cycle (up to 1.6 ps apart at ss).
    """
    tau, h = found[:2]
    order = np.argsort(curve[0] % period)
    return lambda places: h + (np.interp(places, curve[0][order] % period, curve[1][order], period=period)
                               - np.interp(tau, curve[0][order] % period, curve[1][order], period=period))


def check_error(base, other, curve, period):
    """Largest difference of h between two runs of the same kicks, in % of the ISF's peak."""
    peak = max(np.max(np.abs(curve[node][1])) for node in NODES)
    worst = 0.0
    for node in NODES:
        moved = matched(other[node], curve[node], period)(base[node][0])
        worst = max(worst, float(np.max(np.abs(moved - base[node][1]))))
    return 100 * worst / peak


# ---------------------------------------------------------------------------
# the measurement
# ---------------------------------------------------------------------------
def measure(at, folder, pool, coarse, units, prop=0, checks=False, period=None):
    """Ring ISF and device noise, refbuf and detector noise at one corner, from transistor runs.

    pool is the executor of every run: the bias and ISF transients first, then the short runs. period, when
    given, is a period of the ring at these codes that spaces the kicks, and the ISF
    runs are queued at once behind the bias run; without it the bias run ends first and gives the period. The
    kicks' places are read from the kicked copies' own edges either way, so the spacing only spreads them
    over the cycle."""
    folder = Path(folder)
    began = time.monotonic()
    codes = code_params(coarse, units, prop)
    minutes = {}

    def timed(name, function, *arguments):
        def run():
            start = time.monotonic()
            result = function(*arguments)
            minutes[name] = (time.monotonic() - start) / 60
            return result
        return pool.submit(run)

    if period is not None and not (math.isfinite(period) and period > 0):
        raise SourcesError(f"a ring period of {period!r} s spaces no kicks")

    # unkicked copies: one period gives the bias points, and without a period given the kick spacing
    bias_run = timed("bias", isf_run, at, folder / "bias", codes, BIAS_STOP, 1, STEP, 0.0, BIAS_STOP)
    spacing = period if period is not None else 1 / bias_points(bias_run.result()[0], at, BIAS_POINTS)[0]

    # The kicks are shared by ISF_RUNS runs side by side, the longest path of the bench.
    main = [timed(f"isf{part}", isf_run, at, folder / f"isf{part}", codes, spacing, KICKS, STEP, KICK_CHARGE,
                  None, part, ISF_RUNS) for part in range(ISF_RUNS)]
    waves, _, _ = bias_run.result()
    f0_bias, tau_bias, volts = bias_points(waves, at, BIAS_POINTS)
    period = 1 / f0_bias
    if checks:
        check_runs = {name: timed(f"isf_{name}", isf_run, at, folder / f"isf_{name}", codes, spacing, CHECK_KICKS,
                                  step, charge)
                      for name, step, charge in (("coarse", STEP, KICK_CHARGE), ("fine", FINE_STEP, KICK_CHARGE),
                                                 ("double", STEP, 2 * KICK_CHARGE))}

    # short runs, queued behind the ISF run
    refbuf = timed("refbuf", refbuf_noise, at, folder / "refbuf")
    detector = timed("detector", detector_noise, at, folder / "bbpd")
    noise_runs = [timed(f"noise{index}", node_noise, at, folder / f"noise{index:02d}", codes,
                        {node: volts[node][index] for node in NODES})
                  for index in range(BIAS_POINTS)]

    # ISF from the long runs, their kicks joined; the period is the mean of theirs
    runs = [job.result() for job in main]
    f0 = 1 / float(np.mean([np.mean(np.diff(settled_edges(waves, at))) for waves, _, _ in runs]))
    parts = [isf_from(waves, kicks, at, 1 / f0, KICK_CHARGE) for waves, kicks, _ in runs]
    isf = {node: (np.concatenate([part[node][0] for part in parts]), np.concatenate([part[node][1] for part in parts]),
                  max(part[node][2] for part in parts)) for node in NODES}
    points = sum(run[2]["points"] for run in runs)
    usage = {"devices": runs[0][2]["devices"], "points": points, "runs": len(runs),
             "cost_s": sum(run[2]["cost_s"] * run[2]["points"] for run in runs) / points}
    h = np.array([periodic(*isf[node][:2], 1 / f0) for node in NODES])

    # device noise over the cycle on the same grid
    noise = [job.result() for job in noise_runs]
    grid = np.arange(GRID) * period / GRID
    white = np.array([periodic(tau_bias, [point[node]["white"] for point in noise], period) for node in NODES])
    node_flicker = np.array([periodic(tau_bias, [point[node]["flicker"] for point in noise], period)
                             for node in NODES])
    flicker = []
    for node in NODES:
        names = sorted(noise[0][node]["devices"])
        if any(sorted(point[node]["devices"]) != names for point in noise):
            raise SourcesError(f"the bias points of {node} kept different devices")
        flicker.append(np.array([periodic(tau_bias, [point[node]["devices"][name] for point in noise], period)
                                 for name in names]))
    ring = ring_noise(f0, h, white, flicker)

    # The devices of a node summed before the square root, for comparison only. That form is no bound:
    # pull-up and pull-down noise falls where h has opposite signs and cancels there.
    node_sum = f0 ** 2 * flicker_coefficient(h, [row[None, :] for row in node_flicker])

    details = {
        "corner": at.label, "coarse": coarse, "units": units, "prop": prop,
        "ring": {"f0_hz": ring.f0_hz, "white_hz": ring.white_hz, "flicker_hz2": ring.flicker_hz2},
        "f0_bias_hz": f0_bias, "kick_charge_c": KICK_CHARGE, "kicks": KICKS, "isf_run": usage,
        "isf": {node: {"tau_s": isf[node][0].tolist(), "h_s_per_c": isf[node][1].tolist(),
                       "window_spread_s": isf[node][2]} for node in NODES},
        "bias": {"tau_s": tau_bias.tolist(), **{node: volts[node].tolist() for node in NODES}},
        "noise": {node: {"white_a2_per_hz": [point[node]["white"] for point in noise],
                         "flicker_a2": [point[node]["flicker"] for point in noise],
                         "device_flicker_a2": {name: [point[node]["devices"][name] for point in noise]
                                               for name in sorted(noise[0][node]["devices"])
                                               if any(point[node]["devices"][name] > 0 for point in noise)},
                         "fit_error": max(point[node]["fit_error"] for point in noise)} for node in NODES},
        "grid_s": grid.tolist(),
        "flicker_node_sum_hz2": node_sum,
        "refbuf": refbuf.result(),
        "detector": detector.result(),
    }
    if checks:
        found = {name: isf_from(*job.result()[:2], at, 1 / f0, KICK_CHARGE * (2 if name == "double" else 1))
                 for name, job in check_runs.items()}
        details["step_error_pct"] = check_error(found["coarse"], found["fine"], isf, 1 / f0)
        details["linearity_error_pct"] = check_error(found["coarse"], found["double"], isf, 1 / f0)
        details["checks"] = {name: {node: {"tau_s": value[node][0].tolist(), "h_s_per_c": value[node][1].tolist()}
                                    for node in NODES} for name, value in found.items()}
    details["minutes"] = {**minutes, "total": (time.monotonic() - began) / 60}
    return Sources(ring, details["refbuf"]["timing_s"], details["detector"]["timing_s"], details)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def printed(sources):
    ring, details = sources.ring, sources.details
    lines = {"f0_ghz": ring.f0_hz / 1e9,
             "white_hz": ring.white_hz,
             "flicker_hz2": ring.flicker_hz2,
             "l_1mhz_dbc": float(ring.dbc(OFFSET_HZ)),
             "flicker_corner_hz": ring.corner_hz(),
             "refbuf_s": sources.refbuf_s,
             "detector_s": sources.detector_s}
    for name in ("step_error_pct", "linearity_error_pct"):
        if name in details:
            lines[name] = details[name]
    lines["minutes"] = details["minutes"]["total"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring phase noise, refbuf and detector noise from transistor runs")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--coarse", type=int, default=None, help="coarse code, found near 8.0 GHz when not given")
    parser.add_argument("--units", type=int, default=None, help="fine units, 32 when not given")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--checks", action="store_true", help="also run the step and linearity checks of the ISF")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        at = spice.corner(args.corner, args.at)
        pool = ThreadPoolExecutor(max_workers=args.workers)
        try:
            coarse, units = args.coarse, 32 if args.units is None else args.units
            if coarse is None:
                coarse, scanned, _ = fits.choose_coarse(at, args.out / "ring", pool)
                print(f"# coarse code {coarse} at {scanned[coarse] / 1e9:.4f} GHz with fine 32", flush=True)
            sources = measure(at, args.out, pool, coarse, units, checks=args.checks)
        finally:
            pool.shutdown(cancel_futures=True)
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "sources.json").write_text(json.dumps(sources.details, indent=1) + "\n")
    except (SourcesError, loop.LoopError, spice.SimulationError, MeasureError, ValueError, OSError) as error:
        print(f"sources: {error}", file=sys.stderr)
        return 1

    print(f"# estimates from simulated sensitivities and device noise, schematic, at {at.label}, "
          f"coarse {coarse}, fine {units}")
    for name, value in printed(sources).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
