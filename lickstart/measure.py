# ---------------------------------------------------------------------------
# measure.py  edges, periods, duty cycle and phase error
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# waveform files
# ---------------------------------------------------------------------------
def read_wrdata(path, names):
    """Columns of an ngspice 'wrdata' file as {name: array}, with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a wrdata table: {error}") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path} has a time column that goes backwards")
    return {"time": time} | {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


# ---------------------------------------------------------------------------
# edges
# ---------------------------------------------------------------------------
def edges(time, volts, level, rising=True):
    """Times where volts crosses level in one direction, interpolated linearly between samples."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise MeasureError("time and volts must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time axis goes backwards")

    above = volts >= level
    if rising:
        where = np.flatnonzero(~above[:-1] & above[1:])
    else:
        where = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = volts[where], volts[where + 1]
    fraction = (level - before) / (after - before)
    return time[where] + fraction * (time[where + 1] - time[where])


def periods(edge_times):
    edge_times = np.asarray(edge_times, float)
    if edge_times.size < 2:
        raise MeasureError("a period needs at least two edges")
    return np.diff(edge_times)


def frequency(edge_times):
    """Mean frequency over whole cycles between the first and the last edge."""
    edge_times = np.asarray(edge_times, float)
    if edge_times.size < 2:
        raise MeasureError("a frequency needs at least two edges")
    return (edge_times.size - 1) / (edge_times[-1] - edge_times[0])


def duty_cycle(rise_times, fall_times):
    """High time over period in percent, for each cycle that starts on a rising edge and ends on the next."""
    rise_times, fall_times = np.asarray(rise_times, float), np.asarray(fall_times, float)
    if rise_times.size < 2 or fall_times.size < 1:
        raise MeasureError("a duty cycle needs two rising edges and a falling edge between them")
    duty = []
    for start, end in zip(rise_times[:-1], rise_times[1:]):
        inside = fall_times[(fall_times > start) & (fall_times < end)]
        if inside.size != 1:
            raise MeasureError(f"the cycle from {start:.6g} s holds {inside.size} falling edges")
        duty.append(100 * (inside[0] - start) / (end - start))
    return np.array(duty)


# ---------------------------------------------------------------------------
# phase
# ---------------------------------------------------------------------------
def phase_error(reference, divided, window):
    """Divided edge minus reference edge, for each reference edge that has a divided edge within window of it.

    Positive means the divided edge is late. Each reference edge pairs with its nearest divided edge, and a
    divided edge may pair only once.
    """
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size == 0 or divided.size == 0:
        raise MeasureError("phase error needs reference and divided edges")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise MeasureError("edge times must rise strictly")

    later = np.clip(np.searchsorted(divided, reference), 0, divided.size - 1)
    earlier = np.clip(later - 1, 0, divided.size - 1)
    nearest = np.where(np.abs(divided[earlier] - reference) <= np.abs(divided[later] - reference), earlier, later)
    error = divided[nearest] - reference
    paired = np.abs(error) <= window
    if np.unique(nearest[paired]).size != np.count_nonzero(paired):
        raise MeasureError("two reference edges pair with one divided edge; the window is too wide")
    return reference[paired], error[paired]


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval between successive slow edges, counting [start, end)."""
    fast_edges, slow_edges = np.asarray(fast_edges, float), np.asarray(slow_edges, float)
    if slow_edges.size < 2:
        raise MeasureError("counting needs at least two slow edges")
    positions = np.searchsorted(fast_edges, slow_edges, side="left")
    return np.diff(positions)


def average(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def largest_magnitude(values):
    """The value of greatest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("no values to take the largest of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return values[np.argmax(np.abs(values))]


# ---------------------------------------------------------------------------
# step response
# ---------------------------------------------------------------------------
def step_error(transistor, model, first):
    """Largest difference of two loops' corrections to a reference step, in percent of the model's largest.

    Both runs are divided less reference edge errors (s) at the same edges, and first is the edge that sees
    the step. A run's correction at edge k is its error there less its error at first.
    """
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.ndim != 1 or transistor.size == 0 or transistor.shape != model.shape:
        raise MeasureError("the two step responses must be one-dimensional, not empty and of equal length")
    if not isinstance(first, (int, np.integer)) or not 0 <= first <= transistor.size - 3:
        raise MeasureError(f"step edge {first!r} must lie in the {transistor.size} edges with three from it on")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise MeasureError("a step response holds a value that is not finite")

    transistor_correction = transistor[first:] - transistor[first]
    model_correction = model[first:] - model[first]
    largest = np.max(np.abs(model_correction))
    if largest == 0:
        raise MeasureError("the model does not correct the step")
    return float(100 * np.max(np.abs(transistor_correction - model_correction)) / largest)


# ---------------------------------------------------------------------------
# phase noise
# ---------------------------------------------------------------------------
def integrated_jitter(offset_hz, l_dbc, low, high, carrier_hz):
    """rms timing jitter (s) of a single-sided phase noise L(f) in dBc/Hz, integrated from low to high.

    L is taken as a power law between grid points, so that a straight line on a log-log plot integrates exactly:
    jitter = sqrt(2 * integral of L) / (2 pi carrier).
    """
    offset_hz, l_dbc = np.asarray(offset_hz, float), np.asarray(l_dbc, float)
    if offset_hz.ndim != 1 or offset_hz.shape != l_dbc.shape:
        raise MeasureError("offsets and phase noise must be one-dimensional and of equal length")
    if offset_hz.size < 2:
        raise MeasureError("an integration needs at least two offsets")
    if not np.all(np.isfinite(offset_hz)) or not np.all(np.isfinite(l_dbc)):
        raise MeasureError("an offset or a phase noise value is not finite")
    if offset_hz[0] <= 0 or np.any(np.diff(offset_hz) <= 0):
        raise MeasureError("the offsets must be positive and rise strictly")
    if not 0 < low < high:
        raise MeasureError(f"the band {low:.4g} to {high:.4g} Hz is empty")
    if low < offset_hz[0] or high > offset_hz[-1]:
        raise MeasureError(f"the offsets {offset_hz[0]:.4g} to {offset_hz[-1]:.4g} Hz do not cover "
                           f"{low:.4g} to {high:.4g} Hz")
    if not carrier_hz > 0:
        raise MeasureError(f"carrier {carrier_hz!r} Hz is not positive")

    # band edges by the power law of their segments
    log_f, log_l = np.log(offset_hz), np.log(10.0) * l_dbc / 10
    inside = (offset_hz > low) & (offset_hz < high)
    grid = np.concatenate([[low], offset_hz[inside], [high]])
    level = np.exp(np.interp(np.log(grid), log_f, log_l))

    # each segment as L1 (f / f1) ** slope
    f1, f2, l1, l2 = grid[:-1], grid[1:], level[:-1], level[1:]
    ratio = f2 / f1
    slope = np.log(l2 / l1) / np.log(ratio)
    rising = slope + 1
    flat = np.abs(rising) < 1e-9
    safe = np.where(flat, 1.0, rising)
    area = np.where(flat, l1 * f1 * np.log(ratio), l1 * f1 * (ratio ** safe - 1) / safe)
    return float(np.sqrt(2 * area.sum()) / (2 * np.pi * carrier_hz))
