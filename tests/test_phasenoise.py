# ---------------------------------------------------------------------------
# test_phasenoise.py  known answers for the loop's noise model
# ---------------------------------------------------------------------------
import json
import math
import sys
import types
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from lickstart import acquisition, blockfit, phasenoise
from lickstart.benches import model as bench
from lickstart.model import Parameters
from lickstart.phasenoise import F_REF, STEPS, T_REF, Loop, NoiseError


# stand-ins for lickstart.sources
@dataclass(frozen=True)
class RingNoise:
    f0_hz: float
    white_hz: float
    flicker_hz2: float

    def dbc(self, offset_hz):
        return 10 * math.log10(self.white_hz / offset_hz ** 2 + self.flicker_hz2 / offset_hz ** 3)

    def corner_hz(self):
        return self.flicker_hz2 / self.white_hz


@dataclass(frozen=True)
class Sources:
    ring: RingNoise
    refbuf_s: float
    detector_s: float
    details: dict = field(default_factory=dict)


def ring_parameters(fine=30e-15, elements=(8e-15, 30e-15), lock_units=32.4, offset=0.0):
    """A ring whose bank loads add linearly (exponent 0), at 8 GHz with lock_units fine units on."""
    return Parameters(corner="tt", vdd=0.7, temp=25.0, period=T_REF / 32 - lock_units * fine,
                      coarse=tuple(1.2e-12 * 2 ** bit for bit in range(7)), exponent=0.0, fine_coarse=0, fine=fine,
                      prop=elements, supply_per_v=-1.3, temperature_per_k=1e-3, ring_start=45e-12,
                      first_extra=1e-12, trims=tuple(150e-12 + 9e-12 * code for code in range(32)),
                      div_release=28e-12, div4_delay=45e-12, div678_delay=44e-12, offset=offset)


def quiet_ring(white=10.0, flicker=0.0):
    return RingNoise(8e9, white, flicker)


def first_order(beta):
    """theta[k+1] = theta[k] + beta d[k]: H = K beta z^-1 / (1 - (1 - K beta) z^-1)."""
    return Loop(1, beta, 0.0, latency=0)


# ---------------------------------------------------------------------------
# loop
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("loop_gain", [0.05, 0.1, 0.4])
def test_first_order_bandwidth_by_hand(loop_gain):
    beta = 1e-12
    gain = loop_gain / beta
    pole = 1 - loop_gain
    # |H|^2 = (K beta)^2 / (1 - 2 p cos w + p^2) = 1/2
    omega = math.acos((1 + pole ** 2 - 2 * loop_gain ** 2) / (2 * pole))
    assert first_order(beta).bandwidth(gain) == pytest.approx(omega / (2 * math.pi * T_REF), rel=1e-6, abs=0)


def test_small_loop_gain_gives_the_continuous_bandwidth():
    loop = first_order(1e-12)
    assert loop.bandwidth(0.01 / 1e-12) == pytest.approx(0.01 * F_REF / (2 * math.pi), rel=0.01, abs=0)
    assert loop.bandwidth(0.02 / 1e-12) == pytest.approx(0.02 * F_REF / (2 * math.pi), rel=0.02, abs=0)


def test_first_order_margins_by_hand():
    loop = first_order(1e-12)
    gain = 0.25e12
    assert loop.gain_margin(gain) == pytest.approx(2 / 0.25, rel=1e-6, abs=0)
    omega = 2 * math.asin(0.25 / 2)        # |z - 1| = K beta
    assert loop.phase_margin(gain) == pytest.approx(90 - math.degrees(omega / 2), abs=1e-4)


def test_latency_limits_the_first_order_gain():
    """z^3 - z^2 + K beta = 0 keeps its roots inside for K beta below 2 sin(pi / 10)."""
    loop = Loop(1, 1e-12, 0.0, latency=2)
    assert loop.gain_margin(0.1e12) == pytest.approx(2 * math.sin(math.pi / 10) / 0.1, rel=1e-6, abs=0)
    assert not loop.stable(0.62e12)
    with pytest.raises(NoiseError, match="unstable"):
        loop.bandwidth(0.7e12)


def test_gear_gains_from_registers():
    steps = phasenoise.Steps(32, 30e-15, (8e-15, 32e-15))
    gears = phasenoise.gears(phasenoise.Registers())
    wide, narrow = steps.loop(gears["wide"]), steps.loop(gears["narrow"])
    assert wide.beta == pytest.approx(32 * 40e-15 / 2, rel=1e-12, abs=0)
    assert narrow.beta == pytest.approx(32 * 8e-15 / 2, rel=1e-12, abs=0)
    assert wide.alpha == pytest.approx(32 * 30e-15 * 2 / 64, rel=1e-12, abs=0)
    assert narrow.alpha == pytest.approx(32 * 30e-15 / 64, rel=1e-12, abs=0)


# ---------------------------------------------------------------------------
# noise through the loop
# ---------------------------------------------------------------------------
def white(name, rms):
    return phasenoise.Source(name, phasenoise.white_psd(rms, phasenoise.GRID), "reference")


def test_white_timing_noise_through_a_first_order_loop():
    """h[n] = K beta p^(n-1): output variance sigma^2 K beta / (2 - K beta), detector 2 sigma^2 / (2 - K beta)."""
    beta, loop_gain, rms = 1e-12, 0.2, 1e-12
    loop, gain = first_order(beta), loop_gain / beta
    output = np.abs(loop.transfers(gain, phasenoise.GRID)[0]) ** 2 * phasenoise.white_psd(rms, phasenoise.GRID)
    expected = rms ** 2 * loop_gain / (2 - loop_gain)
    assert np.trapezoid(output, phasenoise.GRID) == pytest.approx(expected, rel=1e-3, abs=0)
    at_detector = phasenoise.detector_variances(loop, gain, [white("detector", rms)])["detector"]
    assert at_detector == pytest.approx(2 * rms ** 2 / (2 - loop_gain), rel=1e-3, abs=0)


def test_sigma_iteration_converges_to_the_hand_answer():
    """With the detector's noise and the decision's own error, sigma^2 (2 - K beta) = 2 sigma_n^2 +
    (1 - 2/pi) beta / K, K = c / sigma, so 2 sigma^2 - sqrt(pi/2) beta sigma - 2 sigma_n^2 = 0."""
    beta, rms = 0.5e-12, 1e-12
    sigma = phasenoise.solve_sigma(first_order(beta), [white("detector", rms)], 0.0)
    root = (math.sqrt(math.pi / 2) * beta + math.sqrt(math.pi / 2 * beta ** 2 + 16 * rms ** 2)) / 4
    assert sigma == pytest.approx(root, rel=1e-6, abs=0)


def test_sigma_is_consistent_in_the_latency_loop():
    loop = phasenoise.Steps(32, 30e-15, (8e-15, 30e-15)).loop(phasenoise.gears()["narrow"])
    ring = phasenoise.Source("ring", phasenoise.ring_psd(quiet_ring(2e3, 1e9), phasenoise.GRID), "divided")
    sources = [white("detector", 0.3e-12), ring]
    steady = (0.2e-12) ** 2
    sigma = phasenoise.solve_sigma(loop, sources, steady)
    total = sum(phasenoise.detector_variances(loop, phasenoise.detector_gain(sigma), sources).values()) + steady
    assert math.sqrt(total) == pytest.approx(sigma, rel=1e-6, abs=0)
    assert sigma > math.sqrt(steady)


def test_ring_spectrum_folds_its_images():
    ring = quiet_ring(white=1e3, flicker=1e9)
    low = 1e5
    alone = 2 * (ring.white_hz / low ** 2 + ring.flicker_hz2 / low ** 3) / (2 * math.pi * ring.f0_hz) ** 2
    assert phasenoise.ring_psd(ring, low) == pytest.approx(alone, rel=1e-3, abs=0)
    middle = F_REF / 2
    images = sum(ring.white_hz / (middle + m * F_REF) ** 2 + ring.flicker_hz2 / abs(middle + m * F_REF) ** 3
                 for m in range(-20000, 20000))
    expected = 2 * images / (2 * math.pi * ring.f0_hz) ** 2
    assert phasenoise.ring_psd(ring, middle) == pytest.approx(expected, rel=1e-4, abs=0)


def test_spectral_samples_hold_their_variance():
    rng = np.random.default_rng(5)
    level = 2e-33
    samples = phasenoise.spectral_samples(lambda f: np.full(f.shape, level), 1 << 14, rng)
    assert np.var(samples) == pytest.approx(level * F_REF / 2, rel=0.03, abs=0)


# ---------------------------------------------------------------------------
# nonlinear loop
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["wide", "narrow"])
def test_filter_matches_the_acquisition_model(name):
    """The locked filter against lickstart.acquisition.Filter, which the RTL checks edge for edge."""
    registers = acquisition.Registers(ki_acquire=12, ki_wide=2, ki_narrow=1, prop_acquire=4, prop_wide=3,
                                      prop_narrow=1, acquire_changes=0, gear_changes=0)
    reference = acquisition.Filter(registers, 1)
    reference.preset(2077, narrow_force=name == "narrow")
    ours = phasenoise.Filter(phasenoise.gears()[name], 2077)
    rng = np.random.default_rng(11)
    for early in rng.random(400) < 0.55:
        reference.step([early])
        ours.step(bool(early))
        assert (ours.integral, ours.units, ours.prop) == \
            (int(reference.integral[0]), int(reference.units[0]), int(reference.prop[0]))


def test_time_domain_run_agrees_with_the_linear_model():
    """With the detector's own noise well above the element step, the sign detector is linear enough: within
    10 % on sigma and 15 % on the jitter."""
    noise = Sources(quiet_ring(white=100.0), refbuf_s=0.1e-12, detector_s=1.0e-12)
    model = phasenoise.Model(ring_parameters(), noise)
    linear = model.gear("narrow")
    sigma, jitter = model.time_domain("narrow", cycles=1 << 14)
    assert sigma == pytest.approx(linear.sigma, rel=0.10, abs=0)
    assert jitter == pytest.approx(linear.total_jitter, rel=0.15, abs=0)


def test_proportional_limit_cycle_follows_the_latency():
    """Noiseless and without an integral step the loop cycles with half-periods of 2 * latency + 1 decisions
    and (2 * latency + 1) element steps peak to peak."""
    parameters = ring_parameters(elements=(8e-15, 30e-15), offset=0.05e-12)
    model = phasenoise.Model(parameters, Sources(quiet_ring(), 0.0, 0.0))
    gear = phasenoise.Gear("proportional", elements=1, ki=0, sigma_delta=True)
    trace = phasenoise.run(model.ring, gear, 400, offset=parameters.offset, quantised=False)
    early = (trace.error[-100:] < 0).astype(int)
    half = 2 * phasenoise.LATENCY + 1
    assert np.array_equal(early[2 * half:], early[:-2 * half])
    assert early[:2 * half].sum() == half
    beta = 32 * 8e-15 / 2
    assert np.ptp(trace.output[-100:]) == pytest.approx(half * beta, rel=1e-6, abs=0)


def test_lock_code_and_steady_run():
    model = phasenoise.Model(ring_parameters(lock_units=32.4), Sources(quiet_ring(), 0.0, 0.0))
    narrow = model.gears["narrow"]
    assert model.lock_units() == pytest.approx(32.4 - 8e-15 / 2 / 30e-15, abs=1e-6)
    error, output = model.steady(narrow)
    assert abs(np.mean(error)) < 0.2e-12
    assert np.std(output) < 1e-12


def test_largest_tone_of_a_sine():
    cycles = 1 << 13
    amplitude, frequency = 0.1e-12, 10.3e6
    output = amplitude * np.sin(2 * np.pi * frequency * T_REF * np.arange(cycles))
    dbc, found = phasenoise.largest_tone(output, 8e9)
    expected = 20 * math.log10(2 * math.pi * 8e9 * amplitude * np.sinc(frequency / F_REF) ** 2 / 2)
    assert dbc == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(frequency, abs=F_REF / cycles)
    assert phasenoise.largest_tone(2 * output, 8e9)[0] == pytest.approx(expected + 6.02, abs=0.05)


# ---------------------------------------------------------------------------
# runs from a given state
# ---------------------------------------------------------------------------
def typical_ring():
    return phasenoise.Ring.fitted(Parameters.read(Path(__file__).parent / "cases" / "model_tt.json"), 32)


@pytest.mark.parametrize("name", ["wide", "narrow"])
def test_start_at_the_lock_code_repeats_the_plain_run(name):
    ring, gear = typical_ring(), phasenoise.gears()[name]
    lock = round(ring.lock_units(gear) * STEPS)
    plain = phasenoise.run(ring, gear, 200)
    started = phasenoise.run(ring, gear, 200, start=phasenoise.Start(integral=lock, error=0.0))
    for array in ("error", "output", "units", "prop"):
        assert np.array_equal(getattr(started, array), getattr(plain, array)), array


def test_start_error_is_the_first_edge_less_reference():
    ring, wide = typical_ring(), phasenoise.gears()["wide"]
    lock = round(ring.lock_units(wide) * STEPS)
    trace = phasenoise.run(ring, wide, 2, start=phasenoise.Start(lock, -2e-12))
    held = ring.ratio * ring.periods[(lock + STEPS // 2) // STEPS, 0] - T_REF
    assert phasenoise.phase_error(trace) == pytest.approx([-2e-12, held - 2e-12], rel=1e-9, abs=0)


def test_pending_decisions_land_on_the_first_edges():
    """50 units and 31 steps round to 50 units, one early step of 2 takes them to 51."""
    ring, wide = typical_ring(), phasenoise.gears()["wide"]
    integral = 50 * STEPS + 31
    both = phasenoise.run(ring, wide, 3, start=phasenoise.Start(integral, 0.0, pending=(True, False)))
    assert list(both.units[:2]) == [51, 50]
    assert list(both.prop[:2]) == [3, 0]

    # a single pending decision is the last edge's, so it lands on edge 1
    one = phasenoise.run(ring, wide, 3, start=phasenoise.Start(integral, 0.0, pending=(True,)))
    assert list(one.units[:2]) == [50, 51]
    assert list(one.prop[:2]) == [0, 3]


def test_narrow_start_counts_units_as_the_sigma_delta():
    """50 units and 40 steps: a preset counts 50, an accumulator below 40 has just carried. One early step of
    1 then adds 41 to the accumulator."""
    ring, narrow = typical_ring(), phasenoise.gears()["narrow"]
    integral = 50 * STEPS + 40
    for accumulator, units in ((0, [50, 50]), (30, [51, 51]), (50, [50, 51])):
        start = phasenoise.Start(integral, 0.0, accumulator, pending=(True,))
        assert list(phasenoise.run(ring, narrow, 2, start=start).units) == units, accumulator


def test_reference_step_in_the_wide_gear():
    """A reference 15 ps later from edge 2 lands whole. From edge 3 the elements are on and each edge takes
    back half their period step plus what the rounded unit count adds, times the ratio."""
    ring, wide = typical_ring(), phasenoise.gears()["wide"]
    lock_units = ring.lock_units(wide)
    lock = round(lock_units * STEPS)
    size, cycles = 15e-12, 14
    step = phasenoise.reference_step(size, 2, cycles)
    trace = phasenoise.run(ring, wide, cycles, step, start=phasenoise.Start(lock, 0.0))
    phase = phasenoise.phase_error(trace, step)

    # start codes held on edges 0 and 1
    held = ring.ratio * ring.periods[(lock + STEPS // 2) // STEPS, 0] - T_REF
    assert held < 0
    assert phase[:3] == pytest.approx([0.0, held, 2 * held - size], rel=1e-9, abs=0)

    # edge 2 answers the late decision of edge 0 (an error of exactly zero), edge 3 on the early ones after it
    for edge in range(2, cycles - 1):
        units = (lock + wide.ki * (edge - 3) + STEPS // 2) // STEPS
        prop = 0 if edge == 2 else wide.elements
        assert (trace.units[edge], trace.prop[edge]) == (units, prop), edge
        moved = ring.ratio * ring.periods[units, prop] - T_REF
        assert phase[edge + 1] - phase[edge] == pytest.approx(moved, rel=1e-9, abs=0), edge

    # shrinking by about the elements' half step and the rounding
    rise = np.diff(phase[3:])
    assert np.all(rise > 0) and phase[-1] < 0
    units = trace.units[3:-1].astype(int)
    half = ring.ratio * (ring.periods[units, 3] - ring.periods[units, 0]) / 2
    fine = ring.periods[units + 1, 0] - ring.periods[units, 0]
    assert rise == pytest.approx(half + ring.ratio * fine * (units - lock_units), rel=1e-3, abs=0)


# ---------------------------------------------------------------------------
# failing inputs
# ---------------------------------------------------------------------------
def test_bad_registers_and_steps_fail():
    with pytest.raises(NoiseError, match="6-bit"):
        phasenoise.Registers(ki_wide=64)
    with pytest.raises(NoiseError, match="element select"):
        phasenoise.Registers(prop_narrow=4)
    with pytest.raises(NoiseError, match="not a ring"):
        phasenoise.Steps(32, -30e-15, (8e-15, 30e-15))


def test_bad_noise_fails():
    with pytest.raises(NoiseError, match="not a finite"):
        phasenoise.Model(ring_parameters(), Sources(quiet_ring(white=math.nan), 0.0, 0.0))
    with pytest.raises(NoiseError, match="not a finite"):
        phasenoise.Model(ring_parameters(), Sources(quiet_ring(), -1e-12, 0.0))


def test_ring_that_misses_the_target_fails():
    model = phasenoise.Model(ring_parameters(lock_units=80), Sources(quiet_ring(), 0.0, 0.0))
    with pytest.raises(NoiseError, match="misses"):
        model.lock_units()


def test_short_noise_samples_fail():
    model = phasenoise.Model(ring_parameters(), Sources(quiet_ring(), 0.0, 0.0))
    short = phasenoise.Disturbance(np.zeros(10), np.zeros(10), np.zeros(10))
    with pytest.raises(NoiseError, match="shorter"):
        phasenoise.run(model.ring, model.gears["narrow"], 100, short)


def test_bad_start_fails():
    with pytest.raises(NoiseError, match="pending"):
        phasenoise.Start(3236, 0.0, pending=(True,) * (phasenoise.LATENCY + 1))
    with pytest.raises(NoiseError, match="integral"):
        phasenoise.Start(phasenoise.FULL + 1, 0.0)
    with pytest.raises(NoiseError, match="accumulator"):
        phasenoise.Start(3236, 0.0, accumulator=STEPS)
    with pytest.raises(NoiseError, match="not a finite time"):
        phasenoise.Start(3236, math.nan)


def test_loop_without_a_crossing_fails():
    with pytest.raises(NoiseError, match="unity"):
        first_order(1e-12).phase_margin(1e6)


# ---------------------------------------------------------------------------
# model bench, with its ngspice runs replaced
# ---------------------------------------------------------------------------
def stand_in_runs(monkeypatch, calls):
    record = json.loads((Path(__file__).parent / "cases" / "model_ss.json").read_text())
    fitted = {key: record[key] for key in ("ring", "retimer", "dividers", "detector")}
    def fits(at, folder, pool, on_coarse=None):
        if on_coarse is not None:
            on_coarse(fitted["ring"]["fine_coarse"], fitted["ring"]["period_s"])
        return fitted
    monkeypatch.setattr(blockfit, "fits", fits)

    def measure(at, folder, pool, coarse, units, prop=0, period=None):
        calls.append((at.name, coarse, units, prop, period))
        return Sources(RingNoise(8e9, 500.0, 1e9), refbuf_s=0.1e-12, detector_s=0.2e-12)
    module = types.ModuleType("lickstart.sources")
    module.measure = measure
    module.ISF_RUNS = 3
    monkeypatch.setitem(sys.modules, "lickstart.sources", module)
    return fitted


def test_model_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    calls = []
    fitted = stand_in_runs(monkeypatch, calls)
    assert bench.main(["--corner", "ss", "--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    for name in ("jitter_ps", "bw_wide_mhz", "bw_narrow_mhz", "spur_dbc", "coldstart_us", "minutes"):
        assert math.isfinite(float(printed[name])), name
    assert float(printed["spur_dbc"]) < 0
    assert 1 < float(printed["coldstart_us"]) < 4
    assert calls == [("ss", fitted["ring"]["fine_coarse"], blockfit.FINE_MID, 0, fitted["ring"]["period_s"])]
    assert int(printed["noise_units"]) == blockfit.FINE_MID
    assert json.loads((tmp_path / bench.RECORD).read_text())["corner"] == "ss"


def test_model_bench_without_noise_sources_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "lickstart.sources", None)
    assert bench.main(["--corner", "ss", "--out", str(tmp_path)]) == 1
    assert "lickstart.sources" in capsys.readouterr().err


def test_model_bench_without_a_coarse_code_fails(monkeypatch, tmp_path, capsys):
    fitted = stand_in_runs(monkeypatch, [])
    monkeypatch.setattr(blockfit, "fits", lambda at, folder, pool, on_coarse=None: fitted)
    assert bench.main(["--corner", "ss", "--out", str(tmp_path)]) == 1
    assert "coarse code" in capsys.readouterr().err
