# ---------------------------------------------------------------------------
# test_sources.py  phase-noise arithmetic, kick reading and noise spectra
# ---------------------------------------------------------------------------
import math
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lickstart import sources, spice

F0 = 8e9
PERIOD = 1 / F0
H0 = 400.0            # s/C, 0.2 ps for 0.5 fC
WHITE = 4e-23         # A^2/Hz
FLICKER = 8e-17       # A^2
GRID = 96
TAU = np.arange(GRID) * PERIOD / GRID


def constant(value, rows=1):
    return np.full((rows, GRID), value)


# ---------------------------------------------------------------------------
# phase noise from ISF and device noise
# ---------------------------------------------------------------------------
def test_constant_isf_with_white_noise():
    ring = sources.ring_noise(F0, constant(H0), constant(WHITE), [constant(0.0)])
    assert ring.white_hz == pytest.approx(F0 ** 2 * H0 ** 2 * WHITE / 2, rel=1e-12)
    assert ring.flicker_hz2 == 0
    assert ring.dbc(1e6) == pytest.approx(10 * math.log10(ring.white_hz / 1e12), abs=1e-9)


def test_two_nodes_add_their_cycle_means():
    sine = H0 * np.sin(2 * np.pi * TAU / PERIOD)
    half = np.where(TAU < PERIOD / 2, 2 * WHITE, 0.0)
    h = np.array([sine, np.full(GRID, H0)])
    white = np.array([np.full(GRID, WHITE), half])
    # node 1: mean of sin^2 is 1/2; node 2: 2 S for half the cycle
    expected = F0 ** 2 * (H0 ** 2 * WHITE / 2 + H0 ** 2 * WHITE) / 2
    ring = sources.ring_noise(F0, h, white, [constant(0.0), constant(0.0)])
    assert ring.white_hz == pytest.approx(expected, rel=1e-9)


def test_flicker_upconverts_through_the_dc_part_of_the_isf():
    h = H0 * (1 + np.sin(2 * np.pi * TAU / PERIOD))[None, :]
    ring = sources.ring_noise(F0, h, constant(WHITE), [constant(FLICKER)])
    assert ring.flicker_hz2 == pytest.approx(F0 ** 2 * H0 ** 2 * FLICKER / 2, rel=1e-9)
    assert ring.corner_hz() == pytest.approx(ring.flicker_hz2 / ring.white_hz)
    assert ring.dbc(1e6) == pytest.approx(10 * math.log10(ring.white_hz / 1e12 + ring.flicker_hz2 / 1e18))


def test_flicker_of_two_devices_in_opposite_halves_does_not_cancel():
    h = np.where(TAU < PERIOD / 2, H0, -H0)[None, :]
    pull_up = np.where(TAU < PERIOD / 2, FLICKER, 0.0)
    pull_down = FLICKER - pull_up
    ring = sources.ring_noise(F0, h, constant(WHITE), [np.array([pull_up, pull_down])])
    # each device: DC part h0 sqrt(K) / 2
    assert ring.flicker_hz2 == pytest.approx(F0 ** 2 * 2 * (H0 * math.sqrt(FLICKER) / 2) ** 2 / 2, rel=1e-9)
    summed = F0 ** 2 * sources.flicker_coefficient(h, [(pull_up + pull_down)[None, :]])
    assert summed == pytest.approx(0, abs=1e-12 * ring.flicker_hz2)


def test_isf_of_the_wrong_length_raises():
    with pytest.raises(sources.SourcesError):
        sources.ring_noise(F0, constant(H0), np.full((1, GRID - 1), WHITE), [constant(0.0)])
    with pytest.raises(sources.SourcesError):
        sources.ring_noise(F0, constant(H0, 3), constant(WHITE, 2), [constant(0.0)] * 3)
    with pytest.raises(sources.SourcesError):
        sources.ring_noise(F0, constant(H0), constant(-WHITE), [constant(0.0)])


# ---------------------------------------------------------------------------
# reading kicks
# ---------------------------------------------------------------------------
def kicked_ring(charge, h_of_tau, kicks, count=120, start=1e-10):
    """Rising edges of an unkicked and a kicked ring: each kick moves every later edge by -h q."""
    reference = start + PERIOD * np.arange(count)
    kicked = reference.copy()
    for kick in kicks:
        tau = (kick - start) % PERIOD
        kicked[reference > kick] -= h_of_tau(tau) * charge
    return reference, kicked


def isf_shape(tau):
    return H0 * np.sin(2 * np.pi * tau / PERIOD) + H0 / 4


KICKS = sources.kick_times(5.3 * PERIOD, (3 + 1 / 8) * PERIOD, 8)
CHARGE = 0.5e-15


def test_kick_response_returns_the_isf_at_each_place():
    reference, kicked = kicked_ring(CHARGE, isf_shape, KICKS)
    tau, h, spread = sources.kick_response(reference, kicked, KICKS, PERIOD, CHARGE, 1.5 * PERIOD, 0.0)
    assert spread == pytest.approx(0, abs=1e-18)
    # the place is read from the kicked copy's own edges, which earlier kicks have moved
    own = [kick - kicked[kicked <= kick][-1] for kick in KICKS]
    assert tau == pytest.approx(own, abs=1e-16)
    assert h == pytest.approx(isf_shape((KICKS - 1e-10) % PERIOD), rel=1e-6)


def test_kick_response_shows_a_wrong_charge_or_a_swapped_copy():
    reference, kicked = kicked_ring(CHARGE, isf_shape, KICKS)
    _, doubled, _ = sources.kick_response(reference, kicked, KICKS, PERIOD, 2 * CHARGE, 1.5 * PERIOD, 0.0)
    assert doubled == pytest.approx(isf_shape((KICKS - 1e-10) % PERIOD) / 2, rel=1e-6)
    _, swapped, _ = sources.kick_response(kicked, reference, KICKS, PERIOD, CHARGE, 1.5 * PERIOD, 0.0)
    assert swapped == pytest.approx(-isf_shape((KICKS - 1e-10) % PERIOD), rel=1e-3)


def test_kick_response_without_kicks_or_edges_raises():
    reference, kicked = kicked_ring(CHARGE, isf_shape, KICKS)
    with pytest.raises(sources.SourcesError, match="no kicks"):
        sources.kick_response(reference, kicked, [], PERIOD, CHARGE, 1.5 * PERIOD, 0.0)
    with pytest.raises(sources.SourcesError):
        sources.kick_response(reference[:20], kicked[:20], KICKS, PERIOD, CHARGE, 1.5 * PERIOD, 0.0)
    with pytest.raises(sources.SourcesError, match="drifted"):
        sources.kick_response(reference, kicked + PERIOD / 2, KICKS, PERIOD, CHARGE, 1.5 * PERIOD, 0.0)


def test_check_runs_compare_at_the_same_place():
    curve_tau = np.arange(24) * PERIOD / 24
    curves = {node: (curve_tau, isf_shape(curve_tau)) for node in sources.NODES}
    tau = np.array([0.1, 0.35, 0.6, 0.85]) * PERIOD
    base = {node: (tau, isf_shape(tau)) for node in sources.NODES}

    # a run whose kicks landed 1 ps later reads the curve there and matches after the move
    later = {node: (tau + 1e-12, isf_shape(tau + 1e-12)) for node in sources.NODES}
    assert sources.check_error(base, later, curves, PERIOD) < 0.5

    # twice the shift read with the single charge is the whole of h again
    doubled = {node: (tau, 2 * isf_shape(tau)) for node in sources.NODES}
    peak = np.max(np.abs(isf_shape(curve_tau)))
    assert sources.check_error(base, doubled, curves, PERIOD) == pytest.approx(
        100 * np.max(np.abs(isf_shape(tau))) / peak, rel=1e-9)


def test_an_isf_run_too_large_for_its_limit_raises_before_it_starts(monkeypatch, tmp_path):
    monkeypatch.setattr(sources, "DEVICE_POINTS", 1e6)
    with pytest.raises(sources.SourcesError, match="device time points"):
        sources.isf_run(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, sources.code_params(33, 32, 0), PERIOD,
                        24, sources.STEP, CHARGE)
    assert not (tmp_path / "ring_isf.sp").exists()


def kick_places(monkeypatch, tmp_path, *parts):
    """Kick times of isf_run's deck parameters, the run stopped before ngspice starts."""
    captured = []

    def stop(body):
        raise Stop

    monkeypatch.setattr(sources.spice, "deck", lambda path, params: captured.append(params) or "")
    monkeypatch.setattr(sources, "devices", stop)
    with pytest.raises(Stop):
        sources.isf_run(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, sources.code_params(33, 32, 0), PERIOD,
                        24, sources.STEP, CHARGE, None, *parts)
    params = captured[0]
    count = round((params["tstop"] - params["tkick"]) / params["tspace"])
    return params["tkick"] + params["tspace"] * np.arange(count)


def test_isf_runs_side_by_side_place_their_kicks_where_one_run_would(monkeypatch, tmp_path):
    one = kick_places(monkeypatch, tmp_path, 0, 1)
    shared = np.concatenate([kick_places(monkeypatch, tmp_path, part, 2) for part in range(2)])
    assert one.size == shared.size == 24
    places = [np.sort((times - sources.FIRST_KICK) % PERIOD) for times in (one, shared)]
    assert np.allclose(places[0], places[1], rtol=0, atol=1e-18)
    # the later part's last kick comes half a period after the single run's twelfth, so each run is half as long
    assert shared.max() == pytest.approx(one[11] + PERIOD / 2, rel=0, abs=1e-18)


@pytest.mark.parametrize("part, parts", [(0, 5), (2, 2), (-1, 2), (0, 0)])
def test_kicks_that_do_not_share_evenly_raise(part, parts, tmp_path):
    with pytest.raises(sources.SourcesError, match="can't be shared"):
        sources.isf_run(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, sources.code_params(33, 32, 0), PERIOD,
                        24, sources.STEP, CHARGE, None, part, parts)


def test_periodic_resampling_wraps_around_the_period():
    tau = np.array([0.1, 0.4, 0.7]) * PERIOD
    grid = sources.periodic(tau, [1.0, 4.0, 7.0], PERIOD, points=10)
    assert grid[0] == pytest.approx(2.5)         # 3/4 of the way from 7 at 0.7 T to 1 at 1.1 T
    assert grid[4] == pytest.approx(4.0)
    with pytest.raises(sources.SourcesError):
        sources.periodic(tau, [1.0, 4.0], PERIOD)


# ---------------------------------------------------------------------------
# noise spectra
# ---------------------------------------------------------------------------
FREQUENCY = np.geomspace(1e3, 1e12, 91)


def test_noise_fit_recovers_white_and_flicker():
    white, flicker, error = sources.fit_noise(FREQUENCY, WHITE + FLICKER / FREQUENCY)
    assert white == pytest.approx(WHITE, rel=1e-6)
    assert flicker == pytest.approx(FLICKER, rel=1e-6)
    assert error < 1e-6


def test_noise_fit_of_a_garbled_spectrum_raises():
    with pytest.raises(sources.SourcesError):
        sources.fit_noise(FREQUENCY, -(WHITE + FLICKER / FREQUENCY))
    with pytest.raises(sources.SourcesError):
        sources.fit_noise(FREQUENCY[:3], WHITE + FLICKER / FREQUENCY[:3])


def test_edge_noise_of_white_noise():
    transition = 8e-12
    square, _ = sources.edge_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-12), transition)
    low, high = FREQUENCY[0], FREQUENCY[-1]
    # 4 sin^2(x) = 2 - 2 cos(2x)
    expected = 1e-12 * (2 * (high - low) - (np.sin(2 * np.pi * high * transition)
                                            - np.sin(2 * np.pi * low * transition)) / (np.pi * transition))
    assert square == pytest.approx(expected, rel=1e-3)


def test_window_noise_of_white_noise_is_bounded_by_the_window():
    window = 15e-12
    square, tail = sources.window_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-16), window)
    # S / (2 T), less the band below the reference frequency and the tail above the sweep
    above = 1 / (2 * np.pi ** 2 * window ** 2 * FREQUENCY[-1])
    assert square == pytest.approx(1e-16 * (1 / (2 * window) - sources.REFERENCE_HZ - above), rel=0.002)
    assert tail == pytest.approx(above / (1 / (2 * window)), rel=0.35)


def test_missing_or_garbled_files_raise(tmp_path):
    with pytest.raises(sources.SourcesError):
        sources.read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("1e3 1e-9\n1e4 1e-9\n")
    with pytest.raises(sources.SourcesError):
        sources.read_spectrum(tmp_path / "short.txt")
    (tmp_path / "noise.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 4\nBinary:\n")
    with pytest.raises(sources.SourcesError):
        sources.read_raw(tmp_path / "noise.raw")


def test_a_failed_measure_in_the_refbuf_run_raises(fake_ngspice, tmp_path):
    fake_ngspice("Error: measure  slew_v_per_s failed:\nvswitch = 0.33\n")
    with pytest.raises(spice.SimulationError, match="slew_v_per_s"):
        sources.refbuf_noise(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path / "refbuf")


# ---------------------------------------------------------------------------
# the detector on transistors
# ---------------------------------------------------------------------------
def test_detector_noise_at_tt(tmp_path):
    at = spice.corner("tt")
    found = sources.detector_noise(at, tmp_path)
    assert 5e-12 < found["window_s"] < 60e-12
    assert 10e9 < found["dsa_slew_v_per_s"] < 500e9
    assert 1e-15 < found["sampler_s"] < found["timing_s"] < 1e-12
    assert found["timing_s"] == pytest.approx(math.hypot(found["sampler_s"], found["buffer_s"]), rel=1e-9)


# ---------------------------------------------------------------------------
# scheduling of the runs
# ---------------------------------------------------------------------------
class Pool:
    """Runs every job as it is submitted, noting its own name for each."""

    def __init__(self, name, log):
        self.name, self.log = name, log

    def submit(self, function):
        self.log.append(self.name)
        job = Future()
        job.set_result(function())
        return job


class Stop(Exception):
    pass


def test_the_short_runs_queue_behind_the_isf_runs(monkeypatch, tmp_path):
    pools, folders = [], []

    def run(at, folder, *arguments):
        folders.append(folder.name)
        return None, None, None

    def settled(waves, at):
        raise Stop

    for name in ("isf_run", "refbuf_noise", "detector_noise", "node_noise"):
        monkeypatch.setattr(sources, name, run)
    monkeypatch.setattr(sources, "bias_points", lambda waves, at, points: (
        F0, TAU[:points], {node: np.zeros(points) for node in sources.NODES}))
    monkeypatch.setattr(sources, "settled_edges", settled)
    isf = Pool("isf", pools)
    with pytest.raises(Stop):
        sources.measure(spice.Corner("tt", "tt", 0.7, 25.0), tmp_path, isf, 33, 32)
    names = ["refbuf", "bbpd"] + [f"noise{index:02d}" for index in range(sources.BIAS_POINTS)]
    isf_runs = [("isf", f"isf{part}") for part in range(sources.ISF_RUNS)]
    assert list(zip(pools, folders)) == [("isf", "bias")] + isf_runs + [("isf", name) for name in names]


# ---------------------------------------------------------------------------
# order of the runs
# ---------------------------------------------------------------------------
def stand_in_isf(monkeypatch, calls):
    def isf_run(at, folder, codes, period, kicks, step, charge, stop=None, part=0, parts=1):
        calls.append((Path(folder).name, period, kicks, parts))
        raise sources.SourcesError("stand-in run")
    monkeypatch.setattr(sources, "isf_run", isf_run)


def test_a_given_period_spaces_the_kicks_before_the_bias_run_ends(monkeypatch, tmp_path):
    calls = []
    stand_in_isf(monkeypatch, calls)
    with ThreadPoolExecutor(max_workers=1) as pool, pytest.raises(sources.SourcesError, match="stand-in"):
        sources.measure(spice.Corner("ss", "ss", 0.63, 100.0), tmp_path, pool, 8, 32, period=125e-12)
    assert calls[0][0] == "bias"
    assert calls[1:] == [(f"isf{part}", 125e-12, sources.KICKS, sources.ISF_RUNS)
                         for part in range(sources.ISF_RUNS)]


def test_without_a_period_the_bias_run_comes_first(monkeypatch, tmp_path):
    calls = []
    stand_in_isf(monkeypatch, calls)
    with ThreadPoolExecutor(max_workers=1) as pool, pytest.raises(sources.SourcesError, match="stand-in"):
        sources.measure(spice.Corner("ss", "ss", 0.63, 100.0), tmp_path, pool, 8, 32)
    assert [call[0] for call in calls] == ["bias"]


@pytest.mark.parametrize("period", [0.0, -1e-12, math.nan])
def test_a_period_that_spaces_no_kicks_fails(tmp_path, period):
    with ThreadPoolExecutor(max_workers=1) as pool, pytest.raises(sources.SourcesError, match="spaces no kicks"):
        sources.measure(spice.Corner("ss", "ss", 0.63, 100.0), tmp_path, pool, 8, 32, period=period)
