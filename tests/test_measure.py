# ---------------------------------------------------------------------------
# test_measure.py  known answers for the measurement code
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from lickstart import measure
from lickstart.measure import MeasureError


def square_wave(period, duty, cycles, rise=10e-12, delay=50e-12, vdd=0.7):
    """Trapezoid clock given by its corner points, so its 50 % crossings are exactly known."""
    rises = delay + period * np.arange(cycles)
    falls = rises + duty * period
    corners = np.column_stack([rises - rise / 2, rises + rise / 2, falls - rise / 2, falls + rise / 2]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], cycles)
    return np.concatenate([[0.0], corners]), np.concatenate([[0.0], levels]), rises, falls


# ---------------------------------------------------------------------------
# edges and periods
# ---------------------------------------------------------------------------
def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 0.2, 0.6, 0.7])
    assert measure.edges(time, volts, 0.35) == pytest.approx([1.375])
    assert measure.edges(time, volts, 0.35, rising=False).size == 0


def test_edges_of_a_clock():
    time, volts, rises, falls = square_wave(125e-12, 0.4, 20)
    assert measure.edges(time, volts, 0.35) == pytest.approx(rises, abs=1e-15)
    assert measure.edges(time, volts, 0.35, rising=False) == pytest.approx(falls, abs=1e-15)


def test_period_and_frequency_of_eight_gigahertz():
    time, volts, _, _ = square_wave(125e-12, 0.5, 40)
    rising = measure.edges(time, volts, 0.35)
    assert measure.periods(rising) == pytest.approx(np.full(rising.size - 1, 125e-12), rel=1e-9)
    assert measure.frequency(rising) == pytest.approx(8e9, rel=1e-9)


def test_duty_cycle_is_high_time_over_period():
    time, volts, _, _ = square_wave(125e-12, 0.4, 20)
    rising = measure.edges(time, volts, 0.35)
    falling = measure.edges(time, volts, 0.35, rising=False)
    assert measure.duty_cycle(rising, falling) == pytest.approx(40.0, abs=1e-6)

    time, volts, _, _ = square_wave(125e-12, 0.6, 20)
    rising = measure.edges(time, volts, 0.35)
    falling = measure.edges(time, volts, 0.35, rising=False)
    assert measure.duty_cycle(rising, falling) == pytest.approx(60.0, abs=1e-6)


def test_duty_cycle_with_swapped_edges_fails():
    rising = np.array([0.0, 100.0, 200.0])
    falling = np.array([40.0, 50.0, 140.0])
    with pytest.raises(MeasureError, match="falling edges"):
        measure.duty_cycle(rising, falling)


# ---------------------------------------------------------------------------
# phase error
# ---------------------------------------------------------------------------
def test_phase_error_sign():
    reference = 4e-9 * np.arange(1, 6)
    _, late = measure.phase_error(reference, reference + 7e-12, 1e-9)
    _, early = measure.phase_error(reference, reference - 7e-12, 1e-9)
    assert late == pytest.approx(np.full(5, 7e-12))
    assert early == pytest.approx(np.full(5, -7e-12))


def test_phase_error_pairs_the_nearest_edge():
    reference = np.array([4e-9, 8e-9, 12e-9])
    divided = np.array([3.95e-9, 4.02e-9, 8.03e-9, 11.9e-9])
    times, error = measure.phase_error(reference, divided, 0.5e-9)
    assert times == pytest.approx(reference)
    assert error == pytest.approx([20e-12, 30e-12, -100e-12])


def test_phase_error_skips_reference_edges_with_no_divided_edge():
    reference = np.array([4e-9, 8e-9, 12e-9])
    times, error = measure.phase_error(reference, np.array([8.01e-9]), 0.5e-9)
    assert times == pytest.approx([8e-9])
    assert error == pytest.approx([10e-12])


def test_phase_error_with_a_window_too_wide_fails():
    reference = np.array([4e-9, 4.1e-9])
    with pytest.raises(MeasureError, match="window"):
        measure.phase_error(reference, np.array([4.05e-9]), 1e-9)


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude([-9.0, 3.0]) == -9.0
    assert measure.largest_magnitude([3.0, -9.0]) == -9.0
    assert measure.largest_magnitude([9.0, -3.0]) == 9.0
    assert measure.largest_magnitude([-3.0, 9.0]) == 9.0


# ---------------------------------------------------------------------------
# counts and averages
# ---------------------------------------------------------------------------
def test_cycle_counts_between_divided_edges():
    fast = 125e-12 * np.arange(100) + 10e-12
    slow = np.array([0.0, 32 * 125e-12, 63 * 125e-12])
    assert list(measure.cycle_counts(fast, slow)) == [32, 31]


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.average(time, time, 0.2, 0.8) == pytest.approx(0.5)
    assert measure.average(time, 2 * time, 0.0, 0.5) == pytest.approx(0.5)


def test_average_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.average(np.linspace(0, 1, 11), np.ones(11), 0.5, 1.5)


# ---------------------------------------------------------------------------
# step response
# ---------------------------------------------------------------------------
STEP_EDGE = 3


def step_response():
    """Divided less reference: a 15 ps step on edge 3, corrected in 12 equal edges, then held."""
    correction = np.concatenate([np.linspace(0, 15e-12, 13), np.full(5, 15e-12)])
    return np.concatenate([np.zeros(STEP_EDGE), correction - 15e-12])


def test_step_error_of_a_scaled_response():
    model = step_response()
    assert measure.step_error(1.3 * model, model, STEP_EDGE) == pytest.approx(30.0, rel=1e-9, abs=0)


def test_step_error_in_both_orders():
    model, larger = step_response(), 1.3 * step_response()
    assert measure.step_error(larger, model, STEP_EDGE) == pytest.approx(30.0, rel=1e-9, abs=0)
    assert measure.step_error(model, larger, STEP_EDGE) == pytest.approx(100 * 0.3 / 1.3, rel=1e-9, abs=0)


def test_step_error_catches_a_lag_of_one_edge():
    """A correction one edge late differs by the largest one-edge change, 1.25 ps of 15 ps."""
    model = step_response()
    late = np.concatenate([model[:STEP_EDGE + 1], model[STEP_EDGE:-1]])
    assert measure.step_error(late, model, STEP_EDGE) == pytest.approx(100 * 1.25 / 15, rel=1e-9, abs=0)


def test_step_error_of_identical_responses():
    assert measure.step_error(step_response(), step_response(), STEP_EDGE) == 0.0


def test_step_error_rejects_bad_responses():
    model = step_response()
    with pytest.raises(MeasureError, match="not empty"):
        measure.step_error([], [], 0)
    with pytest.raises(MeasureError, match="equal length"):
        measure.step_error(model[:-1], model, STEP_EDGE)
    with pytest.raises(MeasureError, match="not finite"):
        measure.step_error(np.where(np.arange(model.size) == 6, np.nan, model), model, STEP_EDGE)
    with pytest.raises(MeasureError, match="not finite"):
        measure.step_error(model, np.where(np.arange(model.size) == 6, np.nan, model), STEP_EDGE)
    for first in (-1, model.size - 2, model.size, 3.0):
        with pytest.raises(MeasureError, match="step edge"):
            measure.step_error(model, model, first)
    with pytest.raises(MeasureError, match="does not correct"):
        measure.step_error(model, np.full(model.size, -15e-12), STEP_EDGE)


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
def test_missing_waveform_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["ck"])


def test_garbled_waveform_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 oops 1e-12 0.3\n")
    with pytest.raises(MeasureError, match="not a wrdata table"):
        measure.read_wrdata(path, ["ck", "div"])


def test_waveform_file_with_missing_column(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0.1 0\n1e-12 0.2 1e-12\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(path, ["ck", "div"])


def test_waveform_file_reads_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    table = measure.read_wrdata(path, ["ck", "div"])
    assert table["time"] == pytest.approx([0, 1e-12])
    assert table["ck"] == pytest.approx([0.1, 0.3])
    assert table["div"] == pytest.approx([0.2, 0.4])


def test_edges_reject_bad_waveforms():
    with pytest.raises(MeasureError):
        measure.edges([0.0], [0.0], 0.35)
    with pytest.raises(MeasureError):
        measure.edges([0.0, 1.0], [0.0, np.nan], 0.35)
    with pytest.raises(MeasureError):
        measure.edges([1.0, 0.0], [0.0, 0.7], 0.35)
    with pytest.raises(MeasureError):
        measure.periods([1.0])
    with pytest.raises(MeasureError):
        measure.phase_error([], [1.0], 1.0)
    with pytest.raises(MeasureError):
        measure.largest_magnitude([])


# ---------------------------------------------------------------------------
# integrated jitter, in ps to keep the tolerances meaningful
# ---------------------------------------------------------------------------
def jitter_ps(offset, dbc, low, high, carrier=8e9):
    return measure.integrated_jitter(offset, dbc, low, high, carrier) * 1e12


def test_flat_phase_noise_over_a_decade():
    offset = np.array([1e5, 1e6, 1e7, 1e8])
    expected = math.sqrt(2 * 1e-10 * 9e6) / (2 * math.pi * 8e9) * 1e12
    assert jitter_ps(offset, np.full(4, -100.0), 1e6, 1e7) == pytest.approx(expected, rel=1e-9)


def test_twenty_decibels_a_decade_integrates_exactly():
    offset = np.logspace(5, 8, 4)
    white = 1e2
    expected = math.sqrt(2 * white * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * 8e9) * 1e12
    assert jitter_ps(offset, 10 * np.log10(white / offset ** 2), 1e6, 1e8) == pytest.approx(expected, rel=1e-9)


def test_a_factor_of_two_in_frequency_shows():
    offset = np.array([1e5, 1e6, 1e7, 1e8])
    dbc = np.full(4, -110.0)
    base = jitter_ps(offset, dbc, 1e6, 2e6)
    assert jitter_ps(offset, dbc, 1e6, 3e6) == pytest.approx(math.sqrt(2) * base, rel=1e-9)
    assert jitter_ps(offset, dbc, 1e6, 2e6, carrier=16e9) == pytest.approx(base / 2, rel=1e-9)


def test_band_edges_fall_between_grid_points():
    offset = np.array([1e5, 3e5, 3e6, 3e7, 2e8])
    white = 1e3
    expected = math.sqrt(2 * white * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * 8e9) * 1e12
    assert jitter_ps(offset, 10 * np.log10(white / offset ** 2), 1e6, 1e8) == pytest.approx(expected, rel=1e-9)


def test_jitter_integration_rejects_bad_grids():
    offset = np.array([1e5, 1e6, 1e7, 1e8])
    dbc = np.full(4, -100.0)
    with pytest.raises(MeasureError, match="at least two"):
        measure.integrated_jitter([], [], 1e6, 1e8, 8e9)
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.integrated_jitter(offset[::-1], dbc, 1e6, 1e8, 8e9)
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.integrated_jitter([1e5, 1e6, 1e6, 1e8], dbc, 1e6, 1e8, 8e9)
    with pytest.raises(MeasureError, match="do not cover"):
        measure.integrated_jitter(offset[:3], dbc[:3], 1e6, 1e8, 8e9)
    with pytest.raises(MeasureError, match="not finite"):
        measure.integrated_jitter(offset, [-100.0, np.nan, -100.0, -100.0], 1e6, 1e8, 8e9)
    with pytest.raises(MeasureError, match="equal length"):
        measure.integrated_jitter(offset, dbc[:3], 1e6, 1e8, 8e9)
    with pytest.raises(MeasureError, match="empty"):
        measure.integrated_jitter(offset, dbc, 1e7, 1e6, 8e9)
    with pytest.raises(MeasureError, match="carrier"):
        measure.integrated_jitter(offset, dbc, 1e6, 1e8, 0.0)
