# ---------------------------------------------------------------------------
# tnoise.py  ring phase noise from a seeded transient-noise run
# ---------------------------------------------------------------------------
import argparse
import datetime
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from lickstart import crossings, loop, sources, spice
from lickstart.measure import MeasureError, edges

DECK = spice.ROOT / "benches" / "ring_tnoise.sp"
NODES = sources.NODES
GRID = sources.GRID

# runs
STEP = 1e-12                  # largest time step and interval of the waveform files
FINE_STEP = 0.5e-12
CYCLES = 4000                 # ring cycles whose edges are measured
SETTLE_CYCLES = 40            # after the release, before the noise starts
RELEASE = 100e-12
PHASE_CYCLES = 200            # noiseless run that places the cycle for the waveform files
STEP_CHECK_CYCLES = 1000
SEED = 20261222
DEVICE_POINTS = 2.5e8         # transistors times time points of one run

# accumulated jitter
LAGS = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)
AGREEMENT = 0.30              # largest difference of variance from the ISF estimate
WHITE_RUNS = 100              # independent differences of a lag that reads c
SCATTER_SEEDS = 200           # synthetic runs for the statistical spread

# flicker sequence, a sum of first-order processes
FLICKER_LOW = 30e3            # lowest pole, well below the run's resolution
FLICKER_HIGH = 3e9
POLES_PER_DECADE = 3
DEVICE_SHARE = 0.995          # share of the flicker coefficient placed as sources

# flicker conversion, a modulated test current of each device type in turn
TEST_CURRENT = 2e-6           # peak, about 0.1 % of the period at tt
TEST_CYCLES = 60

# figure of merit
OFFSET_HZ = 1e6
BOLTZMANN = 1.380649e-23


class NoiseRunError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# seeded noise sequences
# ---------------------------------------------------------------------------
def white_sequence(rng, count, interval, density):
    """Samples every interval whose linear interpolation has the one-sided density near DC.

    Interpolated linearly, independent samples of variance density / (2 interval) give
    density * sinc(f interval)**4, flat within 6 % up to a tenth of 1 / interval.
    """
    if not interval > 0 or count < 1:
        raise NoiseRunError("a white sequence needs a positive interval and at least one sample")
    return rng.standard_normal(count) * math.sqrt(density / (2 * interval))


def flicker_poles(low=FLICKER_LOW, high=FLICKER_HIGH, per_decade=POLES_PER_DECADE):
    if not 0 < low < high or per_decade < 1:
        raise NoiseRunError(f"no flicker poles from {low:g} to {high:g} Hz at {per_decade} a decade")
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.geomspace(low, high, count)


def flicker_sequence(rng, count, interval, coefficient, poles):
    """Samples whose one-sided density is coefficient / f between the poles.

    Each pole is a first-order process of variance coefficient * ln(spacing) started in its
    steady state, so the sum follows 1/f within the ripple of the spacing.
    """
    poles = np.asarray(poles, float)
    if poles.size < 2 or not interval > 0 or coefficient < 0:
        raise NoiseRunError("a flicker sequence needs two poles, a positive interval and a coefficient")
    spacing = math.log(poles[1] / poles[0])
    variance = coefficient * spacing
    total = np.zeros(count)
    for pole in poles:
        rho = math.exp(-2 * math.pi * pole * interval)
        drive = rng.standard_normal(count) * math.sqrt(variance * (1 - rho ** 2))
        start = rng.standard_normal() * math.sqrt(variance)
        total += signal.lfilter([1.0], [1.0, -rho], drive, zi=[rho * start])[0]
    return total


def flicker_density(frequency, interval, coefficient, poles):
    """One-sided density of flicker_sequence's samples, exact for the sampled processes."""
    frequency, poles = np.asarray(frequency, float), np.asarray(poles, float)
    variance = coefficient * math.log(poles[1] / poles[0])
    rho = np.exp(-2 * np.pi * poles * interval)[:, None]
    turn = np.exp(-2j * np.pi * frequency * interval)[None, :]
    return np.sum(2 * interval * variance * (1 - rho ** 2) / np.abs(1 - rho * turn) ** 2, axis=0)


# ---------------------------------------------------------------------------
# accumulated jitter
# ---------------------------------------------------------------------------
def lag_variance(edge_times, lags=LAGS):
    """Variance over i of t[i+k] - t[i] for each lag k, the mean removed.

    The mean is that of the same run, so a constant period offset of the run is no jitter.
    """
    edge_times = np.asarray(edge_times, float)
    if edge_times.ndim != 1 or not np.all(np.isfinite(edge_times)):
        raise NoiseRunError("edge times must be one finite row")
    if np.any(np.diff(edge_times) <= 0):
        raise NoiseRunError("edge times must rise")
    lags = np.asarray(lags, int)
    if lags.size == 0 or np.any(lags < 1) or 2 * lags.max() > edge_times.size:
        raise NoiseRunError(f"{edge_times.size} edges cannot give lags up to {lags.max() if lags.size else 0}")
    return np.array([np.var(edge_times[lag:] - edge_times[:-lag]) for lag in lags])


def expected_variance(white, flicker, period, count, lags=LAGS, shape=None):
    """Expectation of lag_variance for a ring with timing white and flicker coefficients.

    The time deviation has the one-sided density white / (2 pi^2 f^2) + flicker r(f) / (2 pi^2 f^3),
    with r = shape(f) (1 when None), and is read once a period over count edges. white is c = a / f0^2
    and flicker b / f0^2 of L(f) = a / f^2 + b / f^3. Removing the run's mean keeps the Dirichlet
    kernel's share of each difference out of the variance.
    """
    if not period > 0 or count < 3 or white < 0 or flicker < 0:
        raise NoiseRunError("an expected variance needs a period, three edges and coefficients of no sign")
    lags = np.asarray(lags, int)
    # u = f T over one alias band, log-spaced near DC where the kernels change fastest
    u = np.unique(np.concatenate([np.geomspace(1e-9, 1e-3, 20000), np.linspace(1e-3, 0.5, 400001)]))
    frequency = u / period
    sine = np.sin(np.pi * u)
    # white frequency noise: every alias of 1/f^2 summed, pi^2 T^2 / sin^2(pi f T)
    density = white * period ** 2 / (2 * sine ** 2)
    if flicker > 0:
        ratio = np.ones_like(u) if shape is None else np.asarray(shape(frequency), float)
        density = density + flicker * ratio / (2 * np.pi ** 2 * frequency ** 3)
    spread = count - lags[:, None]
    dirichlet = np.sin(np.pi * u[None, :] * spread) / (spread * sine[None, :])
    kernel = 4 * np.sin(np.pi * u[None, :] * lags[:, None]) ** 2 * (1 - dirichlet ** 2)
    return np.trapezoid(density[None, :] * kernel, frequency, axis=1)


def scatter(white, flicker, period, count, lags=LAGS, seeds=SCATTER_SEEDS, seed=SEED):
    """Relative standard deviation of lag_variance over synthetic runs of the same coefficients."""
    rng = np.random.default_rng(seed)
    poles = flicker_poles(min(FLICKER_LOW, 0.1 / (count * period)), 0.5 / period)
    found = []
    for _ in range(seeds):
        steps = rng.standard_normal(count) * math.sqrt(white * period)
        if flicker > 0:
            # fractional frequency with density 2 flicker / f is the flicker of the time deviation
            steps += period * flicker_sequence(rng, count, period, 2 * flicker, poles)
        found.append(lag_variance(np.arange(count) * period + np.cumsum(steps), lags))
    found = np.array(found)
    return np.std(found, axis=0) / np.mean(found, axis=0)


# ---------------------------------------------------------------------------
# sources of the ISF estimate
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class NodeSources:
    f0_hz: float              # ring frequency of the ISF runs
    h: np.ndarray             # ISF, (nodes, GRID), s/C
    white: np.ndarray         # white current density, (nodes, GRID), A^2/Hz
    devices: list             # per node, {device: K over the grid (A^2)}
    model_white: float        # c of the ISF estimate (s)
    model_flicker: float      # b / f0^2 of the ISF estimate


def read_sources(path):
    """The ISF and the bias points' noise of a sources.json of lickstart.sources, on its grid."""
    path = Path(path)
    if not path.is_file():
        raise NoiseRunError(f"no sources record {path}")
    try:
        details = json.loads(path.read_text())
        f0 = float(details["ring"]["f0_hz"])
        bias_period = 1 / float(details["f0_bias_hz"])
        tau_bias = details["bias"]["tau_s"]
        h = np.array([sources.periodic(details["isf"][node]["tau_s"], details["isf"][node]["h_s_per_c"], 1 / f0)
                      for node in NODES])
        white = np.array([sources.periodic(tau_bias, details["noise"][node]["white_a2_per_hz"], bias_period)
                          for node in NODES])
        devices = [{name: sources.periodic(tau_bias, values, bias_period)
                    for name, values in details["noise"][node]["device_flicker_a2"].items()} for node in NODES]
        ring = details["ring"]
    except (KeyError, TypeError, ValueError, ZeroDivisionError, json.JSONDecodeError, sources.SourcesError) as error:
        raise NoiseRunError(f"{path} is not a full sources record: {error!r}") from None
    if not all(devices):
        raise NoiseRunError(f"{path} keeps no device flicker for some node")

    # the record's own coefficients, found again from its curves
    model_white = sources.white_coefficient(h, white)
    model_flicker = sources.flicker_coefficient(h, [np.array(list(node.values())) for node in devices])
    for name, found, recorded in (("white", model_white * f0 ** 2, ring["white_hz"]),
                                  ("flicker", model_flicker * f0 ** 2, ring["flicker_hz2"])):
        if not math.isclose(found, recorded, rel_tol=1e-6):
            raise NoiseRunError(f"{path}: the {name} coefficient {found:.6g} found from its curves is not "
                                f"the recorded {recorded:.6g}")
    return NodeSources(f0, h, white, devices, model_white, model_flicker)


def smoothed(h, f0, interval):
    """h seen by a current interpolated linearly between samples interval apart."""
    harmonics = np.fft.rfftfreq(h.shape[-1], 1 / h.shape[-1]) * f0
    return np.fft.irfft(np.fft.rfft(h, axis=-1) * np.sinc(harmonics * interval) ** 2, n=h.shape[-1], axis=-1)


def placed(found, interval, share=DEVICE_SHARE):
    """The flicker devices placed as sources, and the white and flicker coefficients of the placed sources.

    Devices are taken by their part of the flicker coefficient until share of it is placed.
    """
    h = smoothed(found.h, found.f0_hz, interval)
    parts = []
    for index, devices in enumerate(found.devices):
        for name, k in devices.items():
            parts.append((float(np.mean(h[index] * np.sqrt(k))) ** 2 / 2, index, name))
    parts.sort(reverse=True)
    total = sum(part for part, _, _ in parts)
    kept, running = [], 0.0
    for part, index, name in parts:
        if total > 0 and running >= share * total:
            break
        kept.append((index, name))
        running += part
    return {"devices": kept, "white": float(np.sum(np.mean(h ** 2 * found.white, axis=1)) / 2),
            "flicker": running}


# ---------------------------------------------------------------------------
# waveform files
# ---------------------------------------------------------------------------
def cycle_place(times, first_edge, period):
    """Place of each time in the ring's cycle, 0 to 1 from a node1 rising edge."""
    return ((np.asarray(times, float) - first_edge) / period) % 1.0


def on_grid(curve, place):
    """A curve over the cycle's grid read at places 0 to 1, linearly and around the period."""
    grid = np.arange(curve.size) / curve.size
    return np.interp(place, grid, curve, period=1.0)


def node_currents(found, kept, rng, start, stop, interval, first_edge, period):
    """Noise current into each node at times start, start + interval, ... up to stop.

    White and every placed device's flicker are drawn in a fixed order from rng, each scaled by
    the square root of its density at the sample's place in the cycle.
    """
    times = start + interval * np.arange(int(math.floor((stop - start) / interval)) + 1)
    place = cycle_place(times, first_edge, period)
    poles = flicker_poles()
    currents = []
    for index, node in enumerate(NODES):
        current = white_sequence(rng, times.size, interval, 1.0) * np.sqrt(on_grid(found.white[index], place))
        for name in (name for number, name in kept if number == index):
            unit = flicker_sequence(rng, times.size, interval, 1.0, poles)
            current += unit * np.sqrt(on_grid(found.devices[index][name], place))
        currents.append(current)
    return times, currents


def write_waveform(path, times, values):
    """A filesource file of two columns, time and value, from zero at time 0."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size and times[0] > 0:
        times, values = np.concatenate([[0.0, times[0] - 1e-15], times]), np.concatenate([[0.0, 0.0], values])
    np.savetxt(path, np.column_stack([times, values]), fmt="%.12e %.6e")


def silent(folder, stop):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for node in NODES:
        write_waveform(Path(folder) / f"ring_tnoise_{node}.txt", [0.0, stop], [0.0, 0.0])


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def stop_time(period, cycles):
    return RELEASE + (SETTLE_CYCLES + cycles + 4) * period


def tnoise_run(at, folder, codes, stop, step, noise):
    """One run of the deck. Returns node1's rising edges, the ring's power and the run's size and cost."""
    params = {**codes, "tstop": f"{stop:.9e}", "tstep": f"{step:.3e}", "gnoise": 1 if noise else 0}
    body = spice.deck(DECK, params)
    count = sources.devices(body)
    if count * stop / step > DEVICE_POINTS:
        raise NoiseRunError(f"a run of {count} devices over {stop / step:.0f} steps exceeds "
                            f"{DEVICE_POINTS:.3g} device time points")
    log = spice.run(body, folder, "ring_tnoise", at, title="ring transient noise testbench")
    waves = sources.read_raw(Path(folder) / "ring_tnoise.raw")
    if "time" not in waves or "v(xdut.node1)" not in waves or "i(vring)" not in waves:
        raise NoiseRunError(f"the run in {folder} wrote no time, node1 or ring supply current")
    time_axis = waves["time"]
    if time_axis[-1] < stop * (1 - 1e-6):
        raise NoiseRunError(f"the run in {folder} ended at {time_axis[-1]:.4g} s of {stop:.4g}")
    rises = edges(time_axis, waves["v(xdut.node1)"], at.vdd / 2)

    # power over whole cycles after the settling
    settled = rises[SETTLE_CYCLES:]
    if settled.size < 3:
        raise NoiseRunError(f"the run in {folder} gave fewer than three settled edges")
    inside = (time_axis >= settled[0]) & (time_axis <= settled[-1])
    supply = -waves["i(vring)"][inside]
    power = at.vdd * float(np.trapezoid(supply, time_axis[inside]) / (settled[-1] - settled[0]))
    cost, points = loop.cost(log, count)
    return rises, power, {"devices": count, "points": points, "cost_s": cost}


def settled_edges(rises, first, cycles, where):
    """cycles + 1 edges from the first at or after first."""
    chosen = rises[rises >= first]
    if chosen.size < cycles + 1:
        raise NoiseRunError(f"{where} gave {chosen.size} edges after the settling, fewer than {cycles + 1}")
    return chosen[:cycles + 1]


def phase_of(at, folder, codes, step, period_guess):
    """Time of edge SETTLE_CYCLES and the period of the noiseless ring, from a short run at step."""
    stop = stop_time(period_guess, PHASE_CYCLES)
    silent(folder, stop)
    rises, _, usage = tnoise_run(at, folder, codes, stop, step, noise=False)
    settled = rises[SETTLE_CYCLES:]
    if settled.size < PHASE_CYCLES // 2:
        raise NoiseRunError(f"the phase run in {folder} gave {settled.size} settled edges")
    index = np.arange(settled.size)
    period, first = np.polyfit(index, settled, 1)
    return first, period, usage


# ---------------------------------------------------------------------------
# the measurement
# ---------------------------------------------------------------------------
def measure(at, folder, codes, found, cycles=CYCLES, seed=SEED, workers=1, step_check=0, noise=True,
            test_currents=False):
    """Floor and noise runs at one corner, their accumulated jitter and the ISF estimate's prediction, and
    with test_currents the flicker conversion of each device kind."""
    folder = Path(folder)
    began = time.monotonic()
    minutes = {}
    kept = placed(found, STEP)

    def timed(name, function, *arguments):
        start = time.monotonic()
        result = function(*arguments)
        minutes[name] = (time.monotonic() - start) / 60
        return result

    # place of the cycle for the waveform files
    first, period, _ = timed("phase", phase_of, at, folder / "phase", codes, STEP, 1 / found.f0_hz)
    result = {"corner": at.label, **codes, "seed": seed, "step_s": STEP, "interval_s": STEP,
              "period_s": period, "f0_hz": 1 / period,
              "white_c_s": {"estimate": found.model_white, "placed": kept["white"]},
              "flicker_b_over_f0_squared": {"estimate": found.model_flicker, "placed": kept["flicker"]},
              "devices": [f"{NODES[index]}:{name}" for index, name in kept["devices"]]}
    if noise:
        result.update(noise_runs(at, folder, codes, found, kept, first, period, cycles, seed, workers, timed))
        if step_check:
            result["step_check"] = timed("step_check", check_step, at, folder, codes, found, kept, seed, step_check,
                                         result.pop("noise_edges"), period)
        result.pop("noise_edges", None)
    if test_currents:
        result["conversion"] = timed("conversion", conversion, at, folder / "conversion", codes, found,
                                     kept["devices"], first, period)
    result["minutes"] = {**minutes, "total": (time.monotonic() - began) / 60}
    return result


def place_currents(folder, found, kept, seed, first, stop, period):
    """The seeded noise current of each ring node from first to stop, written into folder as PWL files."""
    times, currents = node_currents(found, kept["devices"], np.random.default_rng(seed), first, stop, STEP,
                                    first, period)
    folder.mkdir(parents=True, exist_ok=True)
    for node, current in zip(NODES, currents):
        write_waveform(folder / f"ring_tnoise_{node}.txt", times, current)


def noise_runs(at, folder, codes, found, kept, first, period, cycles, seed, workers, timed):
    """The floor and the noise run beside each other, and their lag variances against the prediction."""
    stop = stop_time(period, cycles)
    place_currents(folder / "noise", found, kept, seed, first, stop, period)
    silent(folder / "floor", stop)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        floor_job = pool.submit(timed, "floor", tnoise_run, at, folder / "floor", codes, stop, STEP, False)
        noise_job = pool.submit(timed, "noise", tnoise_run, at, folder / "noise", codes, stop, STEP, True)
        floor_rises, power, floor_usage = floor_job.result()
        noise_rises, _, noise_usage = noise_job.result()
    begin = first + period / 2
    floor_edges = settled_edges(floor_rises, begin, cycles, "the floor run")
    noise_edges = settled_edges(noise_rises, begin, cycles, "the noise run")
    lags = np.array([lag for lag in LAGS if 2 * lag <= cycles])
    floor = lag_variance(floor_edges, lags)
    measured = lag_variance(noise_edges, lags)

    # prediction of the placed sources and of the whole ISF estimate
    poles = flicker_poles()
    shape = lambda f: flicker_density(f, STEP, 1.0, poles) * f
    white_part = expected_variance(kept["white"], 0.0, period, cycles + 1, lags)
    flicker_part = expected_variance(0.0, kept["flicker"], period, cycles + 1, lags, shape)
    predicted = white_part + flicker_part
    estimate = expected_variance(found.model_white, found.model_flicker, period, cycles + 1, lags, shape)
    spread = scatter(kept["white"], kept["flicker"], period, cycles + 1, lags)
    net = measured - floor
    white_c, white_error = fit_white(net, white_part, flicker_part, kept["white"], spread, lags, cycles)
    return {
        "cycles": cycles, "ring_power_w": power, "lags": lags.tolist(),
        "floor_s2": floor.tolist(), "measured_s2": measured.tolist(), "net_s2": net.tolist(),
        "predicted_s2": predicted.tolist(), "flicker_part_s2": flicker_part.tolist(),
        "estimate_s2": estimate.tolist(), "scatter": spread.tolist(),
        "ratio": (net / predicted).tolist(), "ratio_to_estimate": (net / estimate).tolist(),
        "white_c_s": {"estimate": found.model_white, "placed": kept["white"], "measured": white_c,
                      "error": white_error},
        "runs": {"floor": floor_usage, "noise": noise_usage}, "noise_edges": noise_edges,
    }


def fit_white(net, white, flicker, coefficient, spread, lags, cycles):
    """c read from the short lags, where white noise sets the prediction, and its relative error.

    white and flicker are the expected variances of the placed sources' parts, coefficient their c and
    spread the relative scatter of each lag's variance. Lags with fewer than WHITE_RUNS differences
    of their own, or with a flicker part over a tenth, are left out, and the rest are weighted by
    1 / spread^2.
    """
    net, white, flicker, spread, lags = (np.asarray(values, float) for values in (net, white, flicker, spread, lags))
    inside = (white >= 0.9 * (white + flicker)) & (lags * WHITE_RUNS <= cycles)
    if not inside.any():
        raise NoiseRunError("no lag is set by white noise, so no white coefficient can be read")
    weight = 1 / spread[inside] ** 2
    ratio = (net[inside] - flicker[inside]) / white[inside]
    return coefficient * float(np.sum(weight * ratio) / np.sum(weight)), float(np.min(spread[inside]))


def check_step(at, folder, codes, found, kept, seed, cycles, coarse_edges, coarse_period):
    """The noise run again at FINE_STEP over its first cycles: the same draws, placed on that run's cycle."""
    first, period, _ = phase_of(at, folder / "phase_fine", codes, FINE_STEP, 1 / found.f0_hz)
    stop = stop_time(period, cycles)
    place_currents(folder / "noise_fine", found, kept, seed, first, stop, period)
    rises, _, usage = tnoise_run(at, folder / "noise_fine", codes, stop, FINE_STEP, True)
    fine = settled_edges(rises, first + period / 2, cycles, "the fine-step noise run")
    coarse = coarse_edges[:cycles + 1]
    lags = np.array([lag for lag in LAGS if 2 * lag <= cycles])

    # edge by edge, with each run's own period taken out
    index = np.arange(cycles + 1)
    difference = (fine - np.polyval(np.polyfit(index, fine, 1), index)) - \
                 (coarse - np.polyval(np.polyfit(index, coarse, 1), index))
    return {"cycles": cycles, "fine_step_s": FINE_STEP, "period_s": period, "coarse_period_s": coarse_period,
            "fine_s2": lag_variance(fine, lags).tolist(), "coarse_s2": lag_variance(coarse, lags).tolist(),
            "lags": lags.tolist(), "edge_difference_rms_s": float(np.std(difference)), "run": usage}


# ---------------------------------------------------------------------------
# flicker conversion
# ---------------------------------------------------------------------------
def device_kind(name):
    """The device's own name within its stage, the same on every node."""
    return name.rsplit(".", 1)[-1]


def kind_shape(found, kept, kind):
    """Per node, the sum of sqrt(K) over the placed devices of one kind, scaled to a peak of 1."""
    rows = np.zeros((len(NODES), GRID))
    for index, name in kept:
        if device_kind(name) == kind:
            rows[index] += np.sqrt(found.devices[index][name])
    if not np.max(rows) > 0:
        raise NoiseRunError(f"no placed device of kind {kind} carries flicker noise")
    return rows / np.max(rows)


def period_change(found, shape, current, interval):
    """Period change of the ring for a current of current * shape into each node, from the ISF.

    A charge q at tau moves the later edges by -h q, so a current i over a cycle moves the next edge
    by -T mean(h i).
    """
    h = smoothed(found.h, found.f0_hz, interval)
    return -current * float(np.sum(np.mean(h * shape, axis=1))) / found.f0_hz


def conversion(at, folder, codes, found, kept, first, period):
    """Each device kind's test current at +TEST_CURRENT and -TEST_CURRENT: the period change against the ISF's.

    The test current has the shape of the devices' flicker modulation, so its period change is the DC
    part of h sqrt(K) on which the flicker coefficient rests. Half the difference of the two signs
    leaves out the even order.
    """
    folder = Path(folder)
    stop = stop_time(period, TEST_CYCLES)
    found_kinds = {}
    for kind in sorted({device_kind(name) for _, name in kept}):
        shape = kind_shape(found, kept, kind)
        times = first + STEP * np.arange(int(math.floor((stop - first) / STEP)) + 1)
        place = cycle_place(times, first, period)
        periods = {}
        for sign, label in ((1, "plus"), (-1, "minus")):
            run = folder / f"{kind}_{label}"
            run.mkdir(parents=True, exist_ok=True)
            for index, node in enumerate(NODES):
                write_waveform(run / f"ring_tnoise_{node}.txt", times,
                               sign * TEST_CURRENT * on_grid(shape[index], place))
            rises, _, _ = tnoise_run(at, run, codes, stop, STEP, noise=True)
            settled = rises[rises > first + 5 * period]
            if settled.size < TEST_CYCLES // 2:
                raise NoiseRunError(f"the test current run in {run} gave {settled.size} edges")
            periods[label] = float(np.polyfit(np.arange(settled.size), settled, 1)[0])

            # a slow state behind the nodes would keep moving the period after the current starts
            half = settled.size // 2
            periods[f"{label}_late"] = float(np.polyfit(np.arange(settled.size - half), settled[half:], 1)[0]) - \
                float(np.polyfit(np.arange(half + 1), settled[:half + 1], 1)[0])
        predicted = period_change(found, shape, TEST_CURRENT, STEP)
        measured = (periods["plus"] - periods["minus"]) / 2
        share = sum(float(np.mean(smoothed(found.h, found.f0_hz, STEP)[index] *
                                  np.sqrt(found.devices[index][name]))) ** 2 / 2
                    for index, name in kept if device_kind(name) == kind)
        found_kinds[kind] = {"predicted_s": predicted, "measured_s": measured, "ratio": measured / predicted,
                             "even_s": (periods["plus"] + periods["minus"]) / 2 - period,
                             "late_s": (periods["plus_late"] - periods["minus_late"]) / 2,
                             "flicker_share": share}
    placed_flicker = sum(item["flicker_share"] for item in found_kinds.values())
    return {"current_a": TEST_CURRENT, "cycles": TEST_CYCLES, "kinds": found_kinds,
            "flicker_ratio": sum(item["flicker_share"] * item["ratio"] ** 2 for item in found_kinds.values())
            / placed_flicker}


# ---------------------------------------------------------------------------
# figure of merit
# ---------------------------------------------------------------------------
def figure_of_merit(l_dbc, f0, offset, power):
    """FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW), dB."""
    if not (f0 > 0 and offset > 0 and power > 0):
        raise NoiseRunError("a figure of merit needs a frequency, an offset and a power")
    return -l_dbc + 20 * math.log10(f0 / offset) - 10 * math.log10(power / 1e-3)


def thermal_bound(temperature_c, eta=1.0, characteristic=1.0):
    """Highest FoM of a single-ended ring, L = 8/(3 eta) kT/P VDD/Vchar (f0/df)^2, with Vchar/VDD given."""
    if not (temperature_c > -273.15 and eta > 0 and characteristic > 0):
        raise NoiseRunError("a thermal bound needs a temperature above zero kelvin, eta and Vchar/VDD")
    kt = BOLTZMANN * (temperature_c + 273.15)
    return 10 * math.log10(3 * eta * characteristic * 1e-3 / (8 * kt))


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
def record_text(result, lines):
    """The run's tables and figures, with a header naming the run."""
    head = [f"# written by {result['command']} at {result['commit']} on {result['date']}: the loaded ring",
            f"# (schematic) free-running at {result['corner']}, coarse {result['coarse']}, fine {result['nfine']},",
            "# with noise currents at its three nodes sized from .noise at the bias points of lickstart.sources",
            f"# and modulated over the cycle; largest step and file interval {result['step_s'] * 1e12:g} ps under",
            "# trap; estimates from device noise."]
    rows = []
    if "lags" in result:
        head += [f"# {result['cycles']} cycles, seed {result['seed']}. sigma is the rms of t[i+k] - t[i] over the",
                 "# run, net the noise run's less the floor run's in power, predicted the ISF estimate's for the",
                 "# placed sources, estimate that of the whole ISF estimate and scatter the relative spread of",
                 "# the variance over synthetic runs",
                 "lag   floor_fs  sigma_fs    net_fs  predicted_fs  estimate_fs  ratio  scatter"]
        for index, lag in enumerate(result["lags"]):
            rows.append(f"{lag:<5d} {math.sqrt(result['floor_s2'][index]) * 1e15:9.2f} "
                        f"{math.sqrt(result['measured_s2'][index]) * 1e15:9.2f} "
                        f"{math.sqrt(max(result['net_s2'][index], 0.0)) * 1e15:9.2f} "
                        f"{math.sqrt(result['predicted_s2'][index]) * 1e15:13.2f} "
                        f"{math.sqrt(result['estimate_s2'][index]) * 1e15:12.2f} "
                        f"{result['ratio'][index]:6.3f} {result['scatter'][index]:8.3f}")
    if "conversion" in result:
        test = result["conversion"]
        rows += [f"# flicker conversion: each device kind's test current of {test['current_a'] * 1e6:g} uA peak, "
                 f"shaped as its sqrt(K) over the cycle,",
                 f"# at both signs over {test['cycles']} cycles; period change from the ISF and from the run",
                 "# (late is the second half's change less the first half's)",
                 "kind   predicted_fs  measured_fs  ratio  even_fs  late_fs  flicker_share"]
        placed_flicker = result["flicker_b_over_f0_squared"]["placed"]
        for kind, item in test["kinds"].items():
            rows.append(f"{kind:<6s} {item['predicted_s'] * 1e15:12.2f} {item['measured_s'] * 1e15:12.2f} "
                        f"{item['ratio']:6.3f} {item['even_s'] * 1e15:8.2f} {item['late_s'] * 1e15:8.2f} "
                        f"{item['flicker_share'] / placed_flicker:14.3f}")
    figures = [f"# {name} = {value:.6g}" for name, value in lines.items()]
    return "\n".join(head + rows + figures) + "\n"


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def printed(result, found):
    lines = {"f0_ghz": result["f0_hz"] / 1e9}
    white = result["white_c_s"]
    lines["white_placed_share"] = white["placed"] / white["estimate"]
    lines["flicker_placed_share"] = result["flicker_b_over_f0_squared"]["placed"] / found.model_flicker \
        if found.model_flicker > 0 else 1.0
    if "lags" in result:
        net, predicted, estimate = (np.array(result[name]) for name in ("net_s2", "predicted_s2", "estimate_s2"))
        lines["ring_power_mw"] = result["ring_power_w"] * 1e3
        for index, lag in enumerate(result["lags"]):
            if lag in (10, 100, 1000):
                lines[f"sigma{lag}_fs"] = math.sqrt(max(net[index], 0.0)) * 1e15
                lines[f"sigma{lag}_estimate_fs"] = math.sqrt(estimate[index]) * 1e15
                lines[f"floor{lag}_fs"] = math.sqrt(result["floor_s2"][index]) * 1e15
                lines[f"ratio{lag}"] = net[index] / predicted[index]
        lines["white_ratio"] = white["measured"] / white["placed"]
        lines["white_ratio_error"] = white["error"]
        lines["white_ratio_to_estimate"] = white["measured"] / white["estimate"]
        lines["white_agrees"] = int(abs(lines["white_ratio_to_estimate"] - 1) <= AGREEMENT)
        f0 = result["f0_hz"]
        for name, c in (("estimate", white["estimate"]), ("measured", white["measured"])):
            l_white = 10 * math.log10(c * f0 ** 2 / OFFSET_HZ ** 2)
            lines[f"l_white_1mhz_{name}_dbc"] = l_white
            lines[f"fom_{name}_db"] = figure_of_merit(l_white, f0, OFFSET_HZ, result["ring_power_w"])
    if "step_check" in result:
        check = result["step_check"]
        for index, lag in enumerate(check["lags"]):
            if lag in (1, 10, 100):
                lines[f"step_ratio{lag}"] = check["fine_s2"][index] / check["coarse_s2"][index]
    if "conversion" in result:
        lines["flicker_ratio"] = result["conversion"]["flicker_ratio"]
        lines["flicker_agrees"] = int(abs(lines["flicker_ratio"] - 1) <= AGREEMENT)
    lines["minutes"] = result["minutes"]["total"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring phase noise from a seeded transient-noise run")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--coarse", type=int, required=True, help="coarse code of the lock")
    parser.add_argument("--units", type=int, required=True, help="fine units of the lock")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="ring cycles measured")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--sources", type=Path, default=None,
                        help="folder of a lickstart.sources run at the same codes, measured again when not given")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs side by side")
    parser.add_argument("--step-check", type=int, nargs="?", const=STEP_CHECK_CYCLES, default=0, metavar="CYCLES",
                        help=f"also run the noise at the fine step over CYCLES ({STEP_CHECK_CYCLES} when not given)")
    parser.add_argument("--test-currents", action="store_true",
                        help="also run each device kind's test current for the flicker conversion")
    parser.add_argument("--no-noise", action="store_true", help="leave out the floor and noise runs")
    parser.add_argument("--record", type=Path, default=None, help="text record of the run's table and figures")
    args = parser.parse_args(argv)
    if args.workers < 1 or args.cycles < 2 * min(LAGS) or args.step_check < 0:
        parser.error("--workers must be at least 1, --cycles at least 2 and --step-check not negative")
    if args.no_noise and (args.step_check or not args.test_currents):
        parser.error("--no-noise needs --test-currents and leaves no noise run for --step-check")

    try:
        commit, date = crossings.commit_of(), datetime.date.today().isoformat()
        at = spice.corner(args.corner, args.at)
        codes = sources.code_params(args.coarse, args.units, 0)
        record = args.sources / "sources.json" if args.sources else args.out / "sources" / "sources.json"
        if args.sources is None:
            with ThreadPoolExecutor(max_workers=args.workers) as pool:
                measured = sources.measure(at, args.out / "sources", pool, args.coarse, args.units)
            record.parent.mkdir(parents=True, exist_ok=True)
            record.write_text(json.dumps(measured.details, indent=1) + "\n")
        found = read_sources(record)
        recorded = json.loads(record.read_text())
        if (recorded.get("corner"), recorded.get("coarse"), recorded.get("units")) != (at.label, args.coarse,
                                                                                       args.units):
            raise NoiseRunError(f"{record} was measured at {recorded.get('corner')}, coarse "
                                f"{recorded.get('coarse')}, fine {recorded.get('units')}, not at these codes")
        result = measure(at, args.out, codes, found, args.cycles, args.seed, args.workers, args.step_check,
                         not args.no_noise, args.test_currents)
        result.update(command="python3 -m lickstart.tnoise " + " ".join(argv if argv is not None else sys.argv[1:]),
                      commit=commit, date=date)
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "tnoise.json").write_text(json.dumps(result, indent=1) + "\n")
        lines = printed(result, found)
        if args.record:
            args.record.write_text(record_text(result, lines))
    except (NoiseRunError, sources.SourcesError, loop.LoopError, spice.SimulationError, MeasureError,
            crossings.Unreadable, ValueError, OSError) as error:
        print(f"tnoise: {error}", file=sys.stderr)
        return 1

    print(f"# estimates from device noise, schematic, at {at.label}, coarse {args.coarse}, fine {args.units}, "
          f"seed {args.seed}")
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
