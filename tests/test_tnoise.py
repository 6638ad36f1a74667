# ---------------------------------------------------------------------------
# test_tnoise.py  accumulated jitter, noise sequences and their inputs
# ---------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest
from scipy import signal

from lickstart import sources, tnoise
from lickstart.tnoise import NoiseRunError

PERIOD = 125e-12
WHITE_C = 5e-17               # s, 79 fs rms a cycle
FLICKER_Q = 1e-22
INTERVAL = 1e-12


def random_walk(rng, count, white, period=PERIOD):
    return np.arange(count) * period + np.cumsum(rng.standard_normal(count) * math.sqrt(white * period))


# ---------------------------------------------------------------------------
# accumulated jitter
# ---------------------------------------------------------------------------
def test_alternating_edges_give_exact_lag_variances():
    edges = np.arange(101) * PERIOD + 2e-15 * (-1.0) ** np.arange(101)
    found = tnoise.lag_variance(edges, (1, 2, 3)) / 16e-30
    assert found == pytest.approx([1.0, 0.0, 1.0], rel=1e-6, abs=1e-6)


def test_white_noise_grows_linearly_with_its_slope():
    rng = np.random.default_rng(7)
    lags = (1, 10, 100)
    found = tnoise.lag_variance(random_walk(rng, 400001, WHITE_C), lags)
    slope = found / (np.array(lags) * PERIOD * WHITE_C)
    assert slope == pytest.approx([1.0] * 3, rel=0.05)

    doubled = tnoise.lag_variance(random_walk(rng, 400001, 2 * WHITE_C), lags) / (np.array(lags) * PERIOD * WHITE_C)
    assert doubled != pytest.approx([1.0] * 3, rel=0.05)
    assert doubled / slope == pytest.approx([2.0] * 3, rel=0.1)


def test_expected_variance_of_white_noise_is_c_k_t_less_the_run_mean():
    lags = np.array(tnoise.LAGS)
    expected = tnoise.expected_variance(WHITE_C, 0.0, PERIOD, 4001, lags) / (WHITE_C * PERIOD)
    assert expected[0] == pytest.approx(1.0, rel=1e-3)

    # Step j of the walk is in as many of the N - k differences as count[j], so the run's mean
    # has a variance of c T sum(count^2) / (N - k)^2.
    exact = []
    for lag in lags:
        count = np.array([min(step, lag, 4001 - lag, 4001 - step) for step in range(1, 4001)])
        exact.append(lag - np.sum(count ** 2) / (4001 - lag) ** 2)
    assert expected == pytest.approx(exact, rel=2e-3)


def test_expected_variance_matches_synthetic_runs():
    rng = np.random.default_rng(11)
    lags = (1, 10, 100)
    count = 2001
    runs = [tnoise.lag_variance(random_walk(rng, count, WHITE_C), lags) for _ in range(300)]
    expected = tnoise.expected_variance(WHITE_C, 0.0, PERIOD, count, lags)
    assert np.mean(runs, axis=0) / expected == pytest.approx([1.0] * 3, rel=0.05)


def test_flicker_grows_faster_than_white():
    lags = np.array((10, 100, 1000))
    flicker = tnoise.expected_variance(0.0, FLICKER_Q, PERIOD, 4001, lags)
    growth = flicker[1:] / flicker[:-1]
    # close to k^2, less the run's mean
    assert np.all(growth > 30) and np.all(growth < 100)
    both = tnoise.expected_variance(WHITE_C, FLICKER_Q, PERIOD, 4001, lags)
    white = tnoise.expected_variance(WHITE_C, 0.0, PERIOD, 4001, lags)
    assert both / (white + flicker) == pytest.approx([1.0] * 3, rel=1e-9)


def test_expected_flicker_matches_synthetic_runs():
    rng = np.random.default_rng(3)
    count = 4001
    poles = tnoise.flicker_poles(1e4, 0.5 / PERIOD)
    runs = [tnoise.lag_variance(np.arange(count) * PERIOD
                                + np.cumsum(PERIOD * tnoise.flicker_sequence(rng, count, PERIOD, 2 * FLICKER_Q, poles)),
                                (10, 30))
            for _ in range(150)]
    expected = tnoise.expected_variance(0.0, FLICKER_Q, PERIOD, count, (10, 30))
    assert np.mean(runs, axis=0) / expected == pytest.approx([1.0, 1.0], rel=0.12)


@pytest.mark.parametrize("edges, lags", [
    ([0.0, 2.0, 1.0, 3.0, 4.0], (1,)),            # out of order
    ([0.0, 1.0, float("nan"), 3.0, 4.0], (1,)),   # not finite
    (np.arange(10.0), (6,)),                      # too few edges for the lag
    (np.arange(10.0), (0,)),
    (np.arange(10.0), ()),
])
def test_bad_edges_fail(edges, lags):
    with pytest.raises(NoiseRunError):
        tnoise.lag_variance(edges, lags)


def test_white_fit_reads_the_slope_back():
    lags = np.array((1, 2, 5, 10))
    spread = np.array((0.05, 0.07, 0.1, 0.15))
    white = tnoise.expected_variance(WHITE_C, 0.0, PERIOD, 1001, lags)
    flicker = tnoise.expected_variance(0.0, FLICKER_Q, PERIOD, 1001, lags)
    for factor in (2.0, 0.5):
        found, error = tnoise.fit_white(factor * white + flicker, white, flicker, WHITE_C, spread, lags, 1000)
        assert found / WHITE_C == pytest.approx(factor, rel=1e-9)
        assert error == 0.05

    # a lag with too few differences of its own is left out
    net = factor * white + flicker
    net[-1] *= 10
    found, _ = tnoise.fit_white(net, white, flicker, WHITE_C, spread, lags, 999)
    assert found / WHITE_C == pytest.approx(factor, rel=1e-9)
    with pytest.raises(NoiseRunError):
        tnoise.fit_white(11 * white, white, 10 * white, WHITE_C, spread, lags, 1000)


# ---------------------------------------------------------------------------
# noise sequences
# ---------------------------------------------------------------------------
def test_white_sequence_has_its_density():
    rng = np.random.default_rng(5)
    density = 4e-23
    samples = tnoise.white_sequence(rng, 1 << 20, INTERVAL, density)
    frequency, found = signal.welch(samples, fs=1 / INTERVAL, nperseg=4096)
    band = (frequency > 1e9) & (frequency < 1e11)
    assert np.mean(found[band]) / density == pytest.approx(1.0, rel=0.03)
    assert np.var(samples) * 2 * INTERVAL / density == pytest.approx(1.0, rel=0.01)


def test_flicker_density_follows_one_over_f_between_its_poles():
    poles = tnoise.flicker_poles(1e4, 1e10)
    frequency = np.geomspace(1e5, 1e9, 200)
    density = tnoise.flicker_density(frequency, INTERVAL, 3e-16, poles)
    assert density * frequency / 3e-16 == pytest.approx(np.ones_like(frequency), rel=0.05)


def test_flicker_sequence_has_its_density():
    rng = np.random.default_rng(9)
    interval = 1e-9
    poles = tnoise.flicker_poles(1e3, 5e8)
    samples = tnoise.flicker_sequence(rng, 1 << 20, interval, 2e-16, poles)
    frequency, found = signal.welch(samples, fs=1 / interval, nperseg=1 << 14)
    for low, high in ((1e5, 1e6), (1e6, 1e7), (1e7, 1e8)):
        band = (frequency >= low) & (frequency < high)
        target = np.mean(2e-16 / frequency[band])
        exact = np.mean(tnoise.flicker_density(frequency[band], interval, 2e-16, poles))
        assert np.mean(found[band]) / target == pytest.approx(1.0, rel=0.15)
        assert np.mean(found[band]) / exact == pytest.approx(1.0, rel=0.15)


def test_sequences_repeat_for_a_seed():
    poles = tnoise.flicker_poles()
    first = tnoise.flicker_sequence(np.random.default_rng(1), 1000, INTERVAL, 1.0, poles)
    again = tnoise.flicker_sequence(np.random.default_rng(1), 1000, INTERVAL, 1.0, poles)
    other = tnoise.flicker_sequence(np.random.default_rng(2), 1000, INTERVAL, 1.0, poles)
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_bad_sequences_fail():
    with pytest.raises(NoiseRunError):
        tnoise.white_sequence(np.random.default_rng(1), 10, 0.0, 1.0)
    with pytest.raises(NoiseRunError):
        tnoise.flicker_poles(1e6, 1e3)
    with pytest.raises(NoiseRunError):
        tnoise.flicker_sequence(np.random.default_rng(1), 10, INTERVAL, 1.0, [1e6])


# ---------------------------------------------------------------------------
# sources over the cycle
# ---------------------------------------------------------------------------
def test_smoothing_keeps_dc_and_damps_harmonics():
    grid = np.arange(480) / 480
    h = 400 + 100 * np.cos(2 * np.pi * 12 * grid)
    found = tnoise.smoothed(h[None, :], 8e9, INTERVAL)[0]
    assert np.mean(found) == pytest.approx(400, rel=1e-12)
    assert np.ptp(found) / 200 == pytest.approx(np.sinc(12 * 8e9 * INTERVAL) ** 2, rel=1e-9)


def test_cycle_place_and_grid_reading():
    place = tnoise.cycle_place([10e-12, 72.5e-12, 135e-12], 10e-12, 125e-12)
    assert place == pytest.approx([0.0, 0.5, 0.0])
    curve = np.array([0.0, 2.0, 4.0, 2.0])
    assert tnoise.on_grid(curve, [0.125, 0.875, 0.5]) == pytest.approx([1.0, 1.0, 4.0])


def node_sources(devices=None):
    grid = np.arange(sources.GRID) / sources.GRID
    h = np.array([400 * np.sin(2 * np.pi * (grid - shift)) + 100 for shift in (0, 1 / 3, 2 / 3)])
    white = np.full((3, sources.GRID), 1e-23)
    up = np.where(grid < 0.5, 1e-16, 0.0)
    devices = devices or [{"up": up, "down": 1e-16 - up, "small": np.full(sources.GRID, 1e-20)} for _ in range(3)]
    return tnoise.NodeSources(8e9, h, white, devices, sources.white_coefficient(h, white),
                              sources.flicker_coefficient(h, [np.array(list(node.values())) for node in devices]))


def test_placed_sources_take_the_largest_devices_first():
    found = node_sources()
    kept = tnoise.placed(found, INTERVAL)
    assert {name for _, name in kept["devices"]} == {"up", "down"}
    assert kept["flicker"] / found.model_flicker == pytest.approx(1.0, rel=0.01)
    assert kept["white"] / found.model_white == pytest.approx(1.0, rel=0.01)
    assert kept["white"] < found.model_white


def test_node_currents_follow_the_cycle():
    found = node_sources()
    kept = [(index, "up") for index in range(3)]
    times, currents = tnoise.node_currents(found, kept, np.random.default_rng(4), 0.0, 2e-8, INTERVAL, 0.0, 125e-12)
    place = tnoise.cycle_place(times, 0.0, 125e-12)
    assert len(currents) == 3 and currents[0].size == times.size
    # the white part alone where the pull-up is off
    late = place > 0.55
    assert np.var(currents[0][late]) * 2 * INTERVAL / 1e-23 == pytest.approx(1.0, rel=0.05)


# ---------------------------------------------------------------------------
# records
# ---------------------------------------------------------------------------
def sources_record(tmp_path, **changes):
    tau = (np.arange(20) * 125e-12 / 20).tolist()
    isf = {node: {"tau_s": tau, "h_s_per_c": (400 * np.sin(2 * np.pi * np.arange(20) / 20) + 100).tolist()}
           for node in sources.NODES}
    noise = {node: {"white_a2_per_hz": [1e-23] * 20,
                    "device_flicker_a2": {"up": [1e-16] * 10 + [0.0] * 10, "down": [0.0] * 10 + [1e-16] * 10}}
             for node in sources.NODES}
    h = np.array([sources.periodic(tau, isf[node]["h_s_per_c"], 125e-12) for node in sources.NODES])
    white = np.array([sources.periodic(tau, noise[node]["white_a2_per_hz"], 125e-12) for node in sources.NODES])
    flicker = [np.array([sources.periodic(tau, values, 125e-12) for values in noise[node]["device_flicker_a2"].values()])
               for node in sources.NODES]
    ring = sources.ring_noise(8e9, h, white, flicker)
    details = {"corner": "tt", "coarse": 33, "units": 44, "f0_bias_hz": 8e9, "bias": {"tau_s": tau},
               "isf": isf, "noise": noise,
               "ring": {"f0_hz": 8e9, "white_hz": ring.white_hz, "flicker_hz2": ring.flicker_hz2}}
    details.update(changes)
    path = tmp_path / "sources.json"
    path.write_text(json.dumps(details))
    return path, ring


def test_a_sources_record_gives_its_own_coefficients(tmp_path):
    path, ring = sources_record(tmp_path)
    found = tnoise.read_sources(path)
    assert found.model_white * 8e9 ** 2 / ring.white_hz == pytest.approx(1.0, rel=1e-9)
    assert found.model_flicker * 8e9 ** 2 / ring.flicker_hz2 == pytest.approx(1.0, rel=1e-9)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(NoiseRunError):
        tnoise.read_sources(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"ring\": ")
    with pytest.raises(NoiseRunError):
        tnoise.read_sources(garbled)
    path, ring = sources_record(tmp_path, ring={"f0_hz": 8e9, "white_hz": 1.0, "flicker_hz2": 1.0})
    with pytest.raises(NoiseRunError, match="white coefficient"):
        tnoise.read_sources(path)
    path, _ = sources_record(tmp_path, noise={node: {"white_a2_per_hz": [1e-23] * 20} for node in sources.NODES})
    with pytest.raises(NoiseRunError):
        tnoise.read_sources(path)


# ---------------------------------------------------------------------------
# figure of merit
# ---------------------------------------------------------------------------
def test_figure_of_merit():
    # -85 dBc/Hz at 1 MHz from 8 GHz and 1 mW
    assert tnoise.figure_of_merit(-85.0, 8e9, 1e6, 1e-3) == pytest.approx(85 + 20 * math.log10(8000))
    assert tnoise.figure_of_merit(-85.0, 8e9, 1e6, 2e-3) == pytest.approx(85 + 20 * math.log10(8000) - 3.0103,
                                                                          abs=1e-4)
    with pytest.raises(NoiseRunError):
        tnoise.figure_of_merit(-85.0, 8e9, 1e6, 0.0)


def test_thermal_bound_at_room_temperature():
    # 3 / (8 kT) in mW at 300 K
    assert tnoise.thermal_bound(26.85) == pytest.approx(10 * math.log10(3e-3 / (8 * 1.380649e-23 * 300)), abs=1e-9)
    assert tnoise.thermal_bound(125) < tnoise.thermal_bound(-40)


# ---------------------------------------------------------------------------
# flicker conversion
# ---------------------------------------------------------------------------
def test_a_current_against_a_flat_isf_moves_the_period_by_its_charge():
    found = node_sources()
    flat = tnoise.NodeSources(8e9, np.full((3, sources.GRID), 400.0), found.white, found.devices,
                              found.model_white, found.model_flicker)
    shape = np.full((3, sources.GRID), 0.5)
    # 3 nodes x 1 uA x 0.5 x 400 s/C over 125 ps
    change = tnoise.period_change(flat, shape, 1e-6, INTERVAL)
    assert change / (-3 * 0.5e-6 * 400 * 125e-12) == pytest.approx(1.0, rel=1e-9)
    assert tnoise.period_change(flat, -shape, 1e-6, INTERVAL) / change == pytest.approx(-1.0, rel=1e-9)


def test_device_kinds_are_shaped_per_node():
    found = node_sources()
    kept = [(0, "x.xstage1.up"), (1, "x.xstage2.up"), (2, "x.xstage3.up")]
    devices = [{"x.xstage1.up": found.devices[0]["up"]}, {"x.xstage2.up": 4 * found.devices[1]["up"]},
               {"x.xstage3.up": found.devices[2]["up"]}]
    found = tnoise.NodeSources(8e9, found.h, found.white, devices, found.model_white, found.model_flicker)
    shape = tnoise.kind_shape(found, kept, "up")
    assert tnoise.device_kind("x.xstage2.up") == "up"
    assert np.max(shape[1]) == 1.0 and np.max(shape[0]) == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(NoiseRunError):
        tnoise.kind_shape(found, kept, "down")


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_a_missing_or_foreign_sources_record_stops_the_run(tmp_path, capsys):
    arguments = ["--corner", "tt", "--coarse", "33", "--out", str(tmp_path / "run")]
    assert tnoise.main(arguments + ["--units", "44", "--sources", str(tmp_path / "none")]) == 1
    assert "no sources record" in capsys.readouterr().err

    sources_record(tmp_path)
    assert tnoise.main(arguments + ["--units", "40", "--sources", str(tmp_path)]) == 1
    assert "not at these codes" in capsys.readouterr().err
    assert not (tmp_path / "run" / "tnoise.json").exists()
