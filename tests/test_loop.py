# ---------------------------------------------------------------------------
# test_loop.py  loop bench figures against known answers
# ---------------------------------------------------------------------------
import io
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lickstart import fits, loop, measure, spice
from lickstart.fits import LoopError

CASES = Path(__file__).resolve().parent / "cases"
TT = spice.Corner("tt", "tt", 0.7, 25.0)
VDD = TT.vdd
PERIOD = 125e-12


# ---------------------------------------------------------------------------
# synthetic waves
# ---------------------------------------------------------------------------
def pulses(rises, high, edge=10e-12):
    """Corner points of pulses whose rising 50 % points are rises, each high for high seconds."""
    rises = np.asarray(rises, float)
    corners = np.column_stack([rises - edge / 2, rises + edge / 2, rises + high - edge / 2, rises + high + edge / 2])
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    return corners.ravel(), levels


def steps(times, levels, edge=20e-12):
    """Corner points of a line that ramps to levels[k] centred on times[k], from 0."""
    corners, values, level = [], [], 0.0
    for time, new in zip(times, levels):
        corners += [time - edge / 2, time + edge / 2]
        values += [level, new]
        level = new
    return np.array(corners), np.array(values)


def sampled(signals, stop):
    """{name: (corners, levels)} on one time axis holding every corner, so each crossing is exact."""
    axis = np.unique(np.concatenate([[0.0, stop]] + [corners for corners, _ in signals.values()]))
    wave = {"time": axis}
    for name, (corners, levels) in signals.items():
        wave[name] = np.interp(axis, np.concatenate([[0.0], corners]), np.concatenate([[levels[0] * 0], levels]))
    return wave


def references(count):
    return np.array([fits.reference_edge(index) for index in range(count)])


def make_run(decisions=(), prop=None, units=None, narrow=None, errors=None, wave=None, compared=None):
    size = len(decisions) if errors is None else len(errors)
    return loop.Run(name="synthetic",
                    references=np.asarray(compared if compared is not None else references(size + 2)[2:], float),
                    errors=np.asarray(errors if errors is not None else np.zeros(size), float),
                    decisions=np.asarray(decisions, bool) if len(decisions) else np.zeros(size, bool),
                    units=np.asarray(units if units is not None else np.full(size, 14), int),
                    prop=np.asarray(prop if prop is not None else np.zeros(size), int),
                    narrow=np.asarray(narrow if narrow is not None else np.ones(size), bool),
                    integral=np.zeros(size, int), minutes=0.0, wave=wave or {})


def make_fit(**changes):
    found = fits.Fit(coarse=40, units=14.0, f0=8.28e9, kfine=-20e6, kfine2=0.0, kprop0=-5e6, kprop1=-20e6,
                     ring_start=30e-12, first_extra=4e-12, div4_k0=1, div4_tcq=40e-12, div678_m0=1,
                     div678_tcq=50e-12, div_edge=30e-12, trims=list(np.linspace(100e-12, 300e-12, 32)),
                     start4=0, start678=0, trim_probe=16, error_probe=0.0, power_chain=1e-3,
                     error_chain=-20e-12, period_chain=1 / 8e9, count=30)
    return replace(found, **changes)


# ---------------------------------------------------------------------------
# wrong_signs
# ---------------------------------------------------------------------------
DECISIONS = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1]


def answered(decisions, lag, element=1):
    """prop codes that answer each decision lag reference edges later."""
    prop = np.zeros(len(decisions), int)
    prop[lag:] = np.asarray(decisions[:len(decisions) - lag]) * element
    return prop


def test_wrong_signs_none_when_each_decision_lands_two_edges_later():
    assert loop.wrong_signs(make_run(DECISIONS, answered(DECISIONS, 2))) == 0


def test_wrong_signs_counts_a_decision_paired_one_edge_off():
    expected = sum(DECISIONS[made + 1] != DECISIONS[made] for made in range(len(DECISIONS) - 2))
    assert expected > 0
    assert loop.wrong_signs(make_run(DECISIONS, answered(DECISIONS, 1))) == expected


def test_wrong_signs_counts_every_update_of_an_inverted_element():
    inverted = 1 - answered(DECISIONS, 2)
    inverted[:2] = 0
    assert loop.wrong_signs(make_run(DECISIONS, inverted)) == len(DECISIONS) - 2


def test_wrong_signs_judges_the_wide_element_and_unit_steps():
    decisions = [0, 0, 1, 1, 0, 1]
    prop = answered(decisions, 2, element=fits.PROP_WIDE)
    units = [14, 14, 14, 13, 14, 14]
    wide = np.zeros(len(decisions), bool)
    assert loop.wrong_signs(make_run(decisions, prop, units, wide)) == 0

    # the narrow element alone in the wide gear
    assert loop.wrong_signs(make_run(decisions, answered(decisions, 2, element=1), units, wide)) == 2

    # a unit step down after an early decision, and up after a late one
    assert loop.wrong_signs(make_run(decisions, prop, [14, 14, 14, 13, 12, 14], wide)) == 1
    assert loop.wrong_signs(make_run(decisions, prop, [14, 14, 15, 13, 14, 14], wide)) == 1


# ---------------------------------------------------------------------------
# count_errors
# ---------------------------------------------------------------------------
def counted_run(divided_ring_edges, glitch=None):
    """Ring edges every period from 1 ns, div rising 20 ps after the given ring edges."""
    clocks = 1e-9 + PERIOD * np.arange(40 * fits.RATIO)
    divided = clocks[np.asarray(divided_ring_edges)] + 20e-12
    if glitch is not None:
        divided = np.concatenate([[glitch], divided])
    stop = clocks[-1] + 1e-9
    wave = sampled({"ck": pulses(clocks, PERIOD / 2, 5e-12), "div": pulses(divided, 1e-9)}, stop)
    return make_run(errors=np.zeros(divided.size), wave=wave, compared=divided[-len(divided_ring_edges):])


def test_count_errors_of_a_steady_ratio():
    count, counts = loop.count_errors(counted_run(fits.RATIO * np.arange(1, 12)), TT)
    assert count == 0
    assert counts.tolist() == [fits.RATIO] * 10


@pytest.mark.parametrize("moved", [+1, -1])
def test_count_errors_catches_one_ring_edge_either_way(moved):
    edges = fits.RATIO * np.arange(1, 12)
    edges[5] += moved
    count, counts = loop.count_errors(counted_run(edges), TT)
    assert count == 2
    assert counts[4] == fits.RATIO + moved and counts[5] == fits.RATIO - moved


def test_count_errors_skips_edges_before_the_first_comparison():
    edges = fits.RATIO * np.arange(1, 12)
    run = counted_run(edges, glitch=0.6e-9)
    assert loop.count_errors(run, TT)[0] == 0


def test_count_errors_without_a_divided_clock_fails():
    run = counted_run(fits.RATIO * np.arange(1, 12))
    run.wave["div"] = np.zeros_like(run.wave["div"])
    with pytest.raises(measure.MeasureError):
        loop.count_errors(run, TT)


# ---------------------------------------------------------------------------
# power
# ---------------------------------------------------------------------------
def supply_run(late, early):
    """Supply current (negative out of vsup) of early amperes up to four cycles before the last
    reference edge, and late amperes after it."""
    compared = references(12)[2:]
    switch = compared[-1] - 4 * fits.T_REF
    corners = np.array([switch - 1e-12, switch + 1e-12, compared[-1] + 1e-9])
    return make_run(errors=np.zeros(compared.size), compared=compared,
                    wave={"time": np.concatenate([[0.0], corners]), "supply": np.array([-early, -early, -late, -late])})


def test_power_is_the_late_current_times_the_supply():
    assert loop.power(supply_run(1e-3, 3e-3), TT) == pytest.approx(0.7e-3, rel=1e-3)


def test_power_takes_its_window_from_the_end():
    assert loop.power(supply_run(3e-3, 1e-3), TT) == pytest.approx(2.1e-3, rel=1e-3)


def test_power_outside_the_run_fails():
    run = supply_run(1e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        loop.power(run, TT, cycles=40)


# ---------------------------------------------------------------------------
# settled
# ---------------------------------------------------------------------------
def settling_errors(last):
    errors = np.concatenate([np.linspace(-52e-12, -5e-12, 30), np.full(20, 0.5e-12)])
    errors[-len(last):] = last
    return errors


@pytest.mark.parametrize("last", [[3e-12, -5e-12], [-5e-12, 3e-12]])
def test_settled_holds_the_largest_magnitude_of_the_last_window(last):
    errors = settling_errors(last)
    narrow = np.arange(errors.size) >= 33
    figures = loop.settled(make_run(errors=errors, narrow=narrow, decisions=np.zeros(errors.size)))
    assert figures["start_error_ps"] == pytest.approx(52.0)
    assert figures["hold_error_ps"] == pytest.approx(5.0)
    assert figures["narrow_cycle"] == 34


def test_settled_window_excludes_the_start():
    errors = settling_errors([0.5e-12])
    errors[-loop.HOLD_WINDOW - 1] = 9e-12
    figures = loop.settled(make_run(errors=errors, decisions=np.zeros(errors.size)))
    assert figures["hold_error_ps"] == pytest.approx(0.5)
    errors[-loop.HOLD_WINDOW] = 9e-12
    figures = loop.settled(make_run(errors=errors, decisions=np.zeros(errors.size)))
    assert figures["hold_error_ps"] == pytest.approx(9.0)


def test_settled_wide_gear_to_the_end():
    errors = settling_errors([0.5e-12])
    figures = loop.settled(make_run(errors=errors, narrow=np.zeros(errors.size), decisions=np.zeros(errors.size)))
    assert figures["narrow_cycle"] == -1


def test_settled_on_a_short_run_fails():
    with pytest.raises(LoopError, match="hold window"):
        loop.settled(make_run(errors=np.zeros(loop.HOLD_WINDOW), decisions=np.zeros(loop.HOLD_WINDOW)))


# ---------------------------------------------------------------------------
# fit_chain
# ---------------------------------------------------------------------------
CHAIN = dict(rel_ring=150e-12, rel_div=160e-12, ring_start=30e-12, extra=4e-12, tcq4=40e-12, tcq678=50e-12,
             div_rise=30e-12, start4=2, start678=5)


def chain_wave(start4=CHAIN["start4"], start678=CHAIN["start678"]):
    ref = references(3)
    release = ref[fits.RELEASE]
    rel_ring, rel_div = release + CHAIN["rel_ring"], release + CHAIN["rel_div"]
    first = rel_ring + CHAIN["ring_start"]
    clocks = np.concatenate([[first], first + CHAIN["extra"] + PERIOD * np.arange(1, 60)])
    quarters = clocks[start4::4][:14] + CHAIN["tcq4"]
    divided = quarters[start678] + CHAIN["tcq678"]
    stop = clocks[-1] + 100e-12

    # div is a linear ramp over div_rise, so its 10 to 90 % time is 0.8 of it
    ramp = CHAIN["div_rise"]
    div = (np.array([divided - ramp / 2, divided + ramp / 2]), np.array([0.0, VDD]))
    supply = (np.array([release + fits.T_REF / 2 - 1e-14, release + fits.T_REF / 2 + 1e-14,
                        ref[2] - 1e-14, ref[2] + 1e-14]), np.array([-5e-3, -1.5e-3, -1.5e-3, -9e-3]))
    signals = {"ref": pulses(ref, fits.T_REF / 2, fits.EDGE),
               "rel_ring": (np.array([rel_ring - 5e-12, rel_ring + 5e-12]), np.array([0, VDD])),
               "rel_div": (np.array([rel_div - 5e-12, rel_div + 5e-12]), np.array([0, VDD])),
               "ck": pulses(clocks, PERIOD / 2, 6e-12), "ck4": pulses(quarters, 2 * PERIOD, 8e-12), "div": div,
               "supply": supply}
    return sampled(signals, stop), dict(ref=ref, clocks=clocks, quarters=quarters, divided=divided)


def test_fit_chain_known_answers():
    wave, edges = chain_wave()
    timing = fits.fit_chain(wave, TT, CHAIN["start4"], CHAIN["start678"])
    assert timing["ring_start"] == pytest.approx(CHAIN["ring_start"], abs=1e-15)
    assert timing["first_extra"] == pytest.approx(CHAIN["extra"], abs=1e-15)
    assert timing["period"] == pytest.approx(PERIOD, rel=1e-9)
    assert (timing["div4_k0"], timing["div678_m0"]) == (3, 6)
    assert timing["div4_tcq"] == pytest.approx(CHAIN["tcq4"], abs=1e-15)
    assert timing["div678_tcq"] == pytest.approx(CHAIN["tcq678"], abs=1e-15)
    assert timing["div_edge"] == pytest.approx(CHAIN["div_rise"], abs=1e-15)
    assert timing["error"] == pytest.approx(edges["divided"] - edges["ref"][2], abs=1e-15)
    assert timing["power"] == pytest.approx(1.5e-3 * VDD, rel=1e-3)


def test_fit_chain_with_the_wrong_presets_fails():
    wave, _ = chain_wave()
    with pytest.raises(LoopError, match="counted 3 and 6"):
        fits.fit_chain(wave, TT, CHAIN["start4"] - 1, CHAIN["start678"])
    with pytest.raises(LoopError, match="counted 3 and 6"):
        fits.fit_chain(wave, TT, CHAIN["start4"], CHAIN["start678"] + 1)


def test_fit_chain_with_swapped_clocks_fails():
    wave, _ = chain_wave()
    wave["ck"], wave["ck4"] = wave["ck4"], wave["ck"]
    with pytest.raises(LoopError):
        fits.fit_chain(wave, TT, CHAIN["start4"], CHAIN["start678"])


def test_fit_chain_without_a_release_fails():
    wave, _ = chain_wave()
    wave["rel_div"] = np.zeros_like(wave["rel_div"])
    with pytest.raises(LoopError, match="did not release"):
        fits.fit_chain(wave, TT, CHAIN["start4"], CHAIN["start678"])


# ---------------------------------------------------------------------------
# presets_for
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("count, presets", [(1, (0, 0)), (4, (3, 0)), (5, (0, 1)), (7, (2, 1)), (32, (3, 7))])
def test_presets_for_known_counts(count, presets):
    assert fits.presets_for(count) == presets


def test_presets_for_every_count_returns_to_it():
    for count in range(1, fits.RATIO + 1):
        start4, start678 = fits.presets_for(count)
        assert 4 * start678 + start4 + 1 == count


@pytest.mark.parametrize("count", [0, 33, -4])
def test_presets_for_a_count_out_of_range_fails(count):
    with pytest.raises(LoopError):
        fits.presets_for(count)


@pytest.mark.parametrize("ratio, count, presets", [(24, 16, (3, 3)), (24, 17, (0, 6)), (24, 24, (3, 7)),
                                                   (28, 17, (0, 5)), (28, 28, (3, 7))])
def test_presets_for_the_held_states_of_a_shorter_modulus(ratio, count, presets):
    """div678 skips the states its modulus leaves out when held with its top bit set."""
    assert fits.presets_for(count, ratio) == presets
    assert 4 * (fits.first_quarter(presets[1], ratio) - 1) + presets[0] + 1 == count


@pytest.mark.parametrize("ratio, start678, edge", [(24, 4, 3), (24, 5, 4), (24, 7, 6), (28, 4, 4), (32, 4, 5)])
def test_first_quarter_follows_the_block_table(ratio, start678, edge):
    assert fits.first_quarter(start678, ratio) == edge


def test_presets_for_past_a_shorter_ratio_fails():
    with pytest.raises(LoopError):
        fits.presets_for(25, 24)


# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
CELLS = """.subckt inv a y vdd vss
Nn1 y a vss vss nmos_rvt nfin=2

Np1 y a vdd vdd pmos_rvt nfin=3
* a comment line

cwire y 0 0.15f
.ends

.subckt pair a y vdd vss
xfirst a middle vdd vss inv

xsecond middle y vdd vss inv
.ends
"""


@pytest.fixture
def cells(monkeypatch, tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return tmp_path


def test_devices_counts_transistors_not_blank_lines(cells):
    block = cells / "block.sp"
    block.write_text(".subckt block a y vdd vss\nxone a y vdd vss pair\n\n.ends\n")
    body = (f".include {block}\n\nxa in mid vdd 0 block\n\nxb mid out vdd 0 inv\nvsup vdd 0 0.7\n\n"
            ".control\nrun\nnoise v(out) vsup dec 1 1 2\n.endc\n")
    assert loop.devices(body) == 6


def test_devices_of_a_line_without_model_fails(cells):
    with pytest.raises(LoopError, match="no model"):
        loop.devices("xa in out vdd 0 inv\nNbad out in 0 0\n")


def test_devices_with_a_missing_include_fails(cells):
    with pytest.raises(LoopError, match="not there"):
        loop.devices(f".include {cells / 'absent.sp'}\nxa in out vdd 0 inv\n")


def test_devices_of_an_unknown_cell_fails(cells):
    with pytest.raises(LoopError, match="expanded"):
        loop.devices("xa in out vdd 0 nokit_inv\n")


def test_devices_without_transistors_fails(cells):
    with pytest.raises(LoopError, match="no transistor"):
        loop.devices("rload a 0 1k\n")


# ---------------------------------------------------------------------------
# cost
# ---------------------------------------------------------------------------
USAGE = (CASES / "rusage_transient.log").read_text()


def test_cost_divides_by_accepted_points_only():
    per_step, accepted = loop.cost(USAGE, 900)
    assert accepted == 40000
    assert per_step == pytest.approx(1440 / (40000 * 900), rel=1e-12)


def test_cost_reads_a_log_with_progress_returns():
    log = " Reference value :  3.9e-08\r Reference value :  4.0e-08\r\n" + USAGE
    assert loop.cost(log, 900)[0] == pytest.approx(4e-5, rel=1e-12)


@pytest.mark.parametrize("change", [
    ("Accepted timepoints = 40000\n", ""),
    ("Rejected timepoints = 10000\n", "Rejected timepoints = 10001\n"),
    ("Transient analysis time = 1440\n", "Transient analysis time = 14x0\n"),
    ("Transient timepoints = 50000\n", ""),
])
def test_cost_of_a_garbled_usage_fails(change):
    with pytest.raises(LoopError):
        loop.cost(USAGE.replace(*change), 900)


def test_cost_allows_points_that_were_neither_accepted_nor_rejected():
    log = USAGE.replace("Transient timepoints = 50000", "Transient timepoints = 50002")
    assert loop.cost(log, 900)[0] == pytest.approx(4e-5, rel=1e-12)


def test_cost_of_two_analyses_fails():
    with pytest.raises(LoopError, match="not one"):
        loop.cost(USAGE + USAGE, 900)


def test_cost_without_devices_fails():
    with pytest.raises(LoopError):
        loop.cost(USAGE, 0)


# ---------------------------------------------------------------------------
# element fit and phase response
# ---------------------------------------------------------------------------
BASE, KPROP0, KPROP1 = 8.0e9, -3e6, -12e6


def element_wave(states=fits.ELEMENT_RUNS[0], kprop0=KPROP0, kprop1=KPROP1, swap=False, settling=0.0):
    """Ring edges whose frequency follows the element states between code changes."""
    ref = references(len(states) + 4)
    first = fits.RELEASE + 1
    bounds = ref[first:first + len(states) + 1] + fits.CODE_DELAY
    # settling adds a frequency offset that halves every reference cycle after the release
    frequency = [BASE + settling * 0.5 ** index + kprop0 * (state & 1) + kprop1 * (state >> 1)
                 for index, state in enumerate(states)]

    # phase in cycles at each bound, then the ring edges where it crosses whole cycles
    start = ref[fits.RELEASE] + 200e-12
    knots = np.concatenate([[start], bounds, [ref[-1]]])
    rates = np.concatenate([[BASE], frequency, [BASE]])
    phase = np.concatenate([[0.0], np.cumsum(rates * np.diff(knots))])
    clocks = np.interp(np.arange(1, int(phase[-1])), phase, knots)

    lines = [steps(bounds[:-1], [VDD * ((state >> bit) & 1) for state in states]) for bit in (0, 1)]
    if swap:
        lines.reverse()
    signals = {"ref": pulses(ref, fits.T_REF / 2, fits.EDGE), "ck": pulses(clocks, 0.5 / BASE, 5e-12),
               "prop0": lines[0], "prop1": lines[1]}
    return sampled(signals, ref[-1])


def element_waves(**changes):
    return [element_wave(states, **changes) for states in fits.ELEMENT_RUNS]


def test_fit_elements_recovers_both_elements():
    found = fits.fit_elements(element_waves(), TT)
    assert found["kprop0"] == pytest.approx(KPROP0, rel=1e-3)
    assert found["kprop1"] == pytest.approx(KPROP1, rel=1e-3)
    assert found["base"] == pytest.approx(BASE, rel=1e-7)
    assert found["residual"] < 1e3


def test_fit_elements_leaves_out_the_settling_cycles():
    # an offset of 1 MHz halving each cycle, as large as the quarter element
    found = fits.fit_elements(element_waves(settling=1e6), TT)
    assert found["kprop0"] == pytest.approx(KPROP0, rel=0.05)
    assert found["kprop1"] == pytest.approx(KPROP1, rel=0.02)
    judged_from_the_start = fits.fit_elements(element_waves(settling=1e6), TT, settle=0)
    assert abs(judged_from_the_start["kprop0"] / KPROP0 - 1) > 0.1


def test_fit_elements_with_swapped_lines_fails():
    with pytest.raises(LoopError, match="did not follow"):
        fits.fit_elements(element_waves(swap=True), TT)


def test_fit_elements_that_cannot_separate_fails():
    runs = ((0, 0, 0, 1, 0, 1), (0, 0, 0, 1, 0, 1))
    with pytest.raises(LoopError, match="separate"):
        fits.fit_elements([element_wave(states) for states in runs], TT, runs)


def test_fit_elements_of_a_run_too_short_to_settle_fails():
    runs = ((0, 0, 1), (0, 0, 0, 2, 0, 3))
    with pytest.raises(LoopError, match="settling"):
        fits.fit_elements([element_wave(states) for states in runs], TT, runs)


def test_fit_elements_with_a_run_missing_fails():
    with pytest.raises(LoopError, match="for 2"):
        fits.fit_elements(element_waves()[:1], TT)


def test_fit_elements_without_the_ring_fails():
    waves = element_waves()
    waves[1]["ck"] = np.zeros_like(waves[1]["ck"])
    with pytest.raises(LoopError, match="did not run"):
        fits.fit_elements(waves, TT)


LOCKED_UNITS = [14, 15, 14, 14, 15, 14, 15, 15, 14, 14]
LOCKED_PROP = [0, 0, 1, 0, 1, 1, 0, 1, 0, 0]


def locked_run(found, prop=LOCKED_PROP, units=LOCKED_UNITS):
    """Phase errors that follow found's ring exactly over the codes given."""
    steps = [loop.cycle_step(found, unit, code) for unit, code in zip(units, prop)]
    errors = np.concatenate([[1e-12], 1e-12 + np.cumsum(steps[:-1])])
    return make_run(errors=errors, prop=prop, units=units)


@pytest.mark.parametrize("gain, wrong", [(1.0, 0), (1.6, 0), (0.6, 0), (-1.0, 1), (2.5, 1), (0.3, 1)])
def test_phase_response_against_the_fit(gain, wrong):
    found = make_fit()
    true = replace(found, kprop0=found.kprop0 * gain, kprop1=found.kprop1 * gain)
    response = loop.phase_response(locked_run(true), found)
    assert response["element_ratio"] == pytest.approx(gain, rel=0.01)
    assert response["unit_ratio"] == pytest.approx(1.0, rel=0.01)
    assert loop.phase_wrong(response) == wrong


def test_phase_response_predicts_from_the_element_weight():
    found = make_fit()
    response = loop.phase_response(locked_run(found), found)
    predicted = fits.RATIO / (fits.ring_hz(found, 14) + found.kprop0) - fits.RATIO / fits.ring_hz(found, 14)
    assert response["predicted"] == pytest.approx(predicted, rel=0.02)
    assert response["predicted"] > 0


def test_phase_response_keeps_units_apart():
    found = make_fit()
    true = replace(found, kfine=found.kfine * 0.8, f0=found.f0 + found.kfine * 0.2 * 14)
    response = loop.phase_response(locked_run(true), found)
    assert response["element_ratio"] == pytest.approx(1.0, rel=0.02)
    assert response["unit_ratio"] == pytest.approx(0.8, rel=0.02)


def test_phase_response_without_a_switched_element_fails():
    found = make_fit()
    with pytest.raises(LoopError, match="never switched"):
        loop.phase_response(locked_run(found, prop=[0] * 10), found)


def test_phase_response_of_units_that_follow_the_element_fails():
    found = make_fit()
    units = [14 + code for code in LOCKED_PROP]
    with pytest.raises(LoopError, match="told apart"):
        loop.phase_response(locked_run(found, units=units), found)


# ---------------------------------------------------------------------------
# coarse search
# ---------------------------------------------------------------------------
def falling(code):
    return 11.26e9 / (1 + 0.0131 * code)


@pytest.mark.parametrize("per_round", [1, 3])
def test_bracket_finds_the_code_nearest_the_target(per_round):
    rounds = []

    def frequencies(codes):
        rounds.append(list(codes))
        return {code: falling(code) for code in codes}

    code, found = fits.bracket(frequencies, 0, 127, per_round)
    best = min(range(128), key=lambda each: abs(falling(each) - fits.F_TARGET))
    assert code == best
    assert found[code] == falling(code)
    assert len(rounds) <= (8 if per_round == 1 else 5)


def test_bracket_outside_the_range_fails():
    with pytest.raises(LoopError, match="misses"):
        fits.bracket(lambda codes: {code: falling(code) + 5e9 for code in codes}, 0, 127, 3)


# ---------------------------------------------------------------------------
# deck pieces
# ---------------------------------------------------------------------------
LOGIC_READS = ["early", "early_b", "div"] + [f"count{bit}" for bit in range(8)]


def capacitors(deck, node):
    return sorted(line.split()[3] for line in deck.split("\n")
                  if line[:1] == "c" and len(line.split()) == 4 and line.split()[1:3] == [node, "0"])


@pytest.mark.parametrize("node", LOGIC_READS)
def test_logic_inputs_carry_a_pin_and_the_route(node):
    assert capacitors(fits.front_end() + fits.chain(), node) == sorted([f"{fits.LOGIC_PIN:.4g}", fits.ROUTE])
    assert fits.LOGIC_PIN == pytest.approx(0.559e-15, rel=0.01)


def driven(deck, bridge):
    """Line nodes behind a code bridge, each checked for its resistance and route."""
    line = next(text for text in deck.split("\n") if text.startswith(bridge))
    outputs = re.findall(r"\[([^]]*)\]", line)[1].split()
    for source in outputs:
        assert source.endswith("_src")
        node = source[:-4]
        assert f"r{node} {source} {node} 1k" in deck
        assert f"c{node} {node} 0 {fits.ROUTE}" in deck
    return [source[:-4] for source in outputs]


def test_loop_codes_carry_the_line_resistance_and_route(monkeypatch, tmp_path):
    (tmp_path / "image").mkdir()
    (tmp_path / "run").mkdir()
    image = tmp_path / "image" / "loop_cosim.vvp"
    image.write_text("")
    params = tmp_path / "image" / "run.params"
    params.write_text("")
    monkeypatch.setattr(loop, "VVP", image)
    deck = loop.cosim(tmp_path / "run", params, [], "run.trace", drive_codes=True)
    assert driven(deck, "acode") == ["prop1", "prop0"] + [f"fine{index}" for index in reversed(range(64))]


def test_element_lines_as_the_loop_drives_them():
    deck = fits.element_lines(fits.ELEMENT_RUNS[1])
    assert driven(deck, "aelement ") == ["prop1", "prop0"]
    assert f"t_rise={fits.CODE_EDGE}" in deck


def level(pwl, time):
    numbers = pwl[4:-1].replace("{vdd}", "1").split()
    points = np.array(numbers, float).reshape(-1, 2)
    return float(np.interp(time, points[:, 0], points[:, 1]))


def test_element_pattern_is_settled_at_each_loading_edge():
    states = fits.ELEMENT_RUNS[1]
    first = fits.RELEASE + 1
    for bit in (0, 1):
        pwl = fits.pattern([(state >> bit) & 1 for state in states], first)
        assert level(pwl, fits.reference_edge(first - 1)) == 0
        for index, state in enumerate(states):
            assert level(pwl, fits.reference_edge(first + index)) == (state >> bit) & 1


# ---------------------------------------------------------------------------
# progress
# ---------------------------------------------------------------------------
def test_watch_prints_every_ten_cycles(capsys):
    seen = loop.watch(TT, "settle", 25)
    for cycle in (5, 12, 12.5, 35, 60):
        seen(fits.reference_edge(fits.RELEASE) + cycle * fits.T_REF)
    lines = capsys.readouterr().out.strip().split("\n")
    assert [re.search(r"cycle (\d+) of 25", line)[1] for line in lines] == ["10", "20"]
    assert all("=" not in line for line in lines)


def test_run_passes_the_simulated_time(fake_ngspice, monkeypatch, tmp_path):
    fake = fake_ngspice("")
    output = b" Reference value :  1.0e-09\r Reference value :  2.5e-09\rresult = 3\n"

    def popen(command, cwd, **options):
        fake.decks.append(Path(cwd, command[-1]).read_text())
        return SimpleNamespace(stdout=io.BytesIO(output), wait=lambda: 0)

    monkeypatch.setattr(spice, "subprocess", SimpleNamespace(Popen=popen, PIPE=-1, STDOUT=-2))
    times = []
    log = spice.run("r1 a 0 1k\n", tmp_path, "probe", TT, cells=False, progress=times.append)
    assert times == [2.5e-9]
    assert "\r" not in log and spice.values(log)["result"] == 3
    assert len(fake.decks) == 1


# ---------------------------------------------------------------------------
# settling-run preset
# ---------------------------------------------------------------------------
def test_search_error_is_one_ck4_edge_of_the_last_fine_count():
    # 8 GHz over 1024 ck4 edges is 7.8125 MHz, 0.390625 units of 20 MHz
    assert fits.search_error(make_fit()) == pytest.approx(0.390625)
    assert fits.search_error(make_fit(kfine=-2e6)) == pytest.approx(3.90625)


def test_search_error_follows_the_local_slope():
    # slope at 14 units: -2 MHz + 2 * 0.05 MHz * 14 = -0.6 MHz a unit
    assert fits.search_error(make_fit(kfine=-2e6, kfine2=0.05e6)) == pytest.approx(7.8125 / 0.6)


def test_start_integral_sits_one_search_error_below_the_acquisition_preset():
    found = make_fit(kfine=-2e6, kprop0=-0.5e6, kprop1=-2e6)
    half_step = 0.5 * ((found.kprop1 + found.kprop0) / found.kfine + fits.PROP_ACQUIRE)
    assert fits.start_integral(found) == round((14.0 - 3.90625 - half_step) * 64)


# ---------------------------------------------------------------------------
# trace lines of the compared edges
# ---------------------------------------------------------------------------
def test_trace_rows_pairs_each_edge_with_its_own_line():
    trace = {"time": np.array([0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9]) + 3e-12}
    assert loop.trace_rows(trace, np.array([4.5e-9, 8.5e-9, 12.5e-9])).tolist() == [1, 2, 3]


def test_trace_rows_without_the_last_line_fails():
    # the last edge would otherwise take the line of the edge before it
    trace = {"time": np.array([0.5e-9, 4.5e-9, 8.5e-9])}
    with pytest.raises(fits.LoopError, match="no line for 1"):
        loop.trace_rows(trace, np.array([4.5e-9, 8.5e-9, 12.5e-9]))


# ---------------------------------------------------------------------------
# reference excursion of the transistor run
# ---------------------------------------------------------------------------
def reference_rises(text):
    """Times at which the piecewise-linear reference starts to rise."""
    values = [float(word) if "{" not in word else None for word in text.split("pwl(")[1].rstrip(")\n").split()]
    times, levels = values[0::2], values[1::2]
    return np.array([times[index] for index in range(1, len(times) - 1)
                     if levels[index] == 0 and levels[index + 1] is None])


def test_reference_source_without_moves_is_a_pulse_train():
    assert fits.reference_source().startswith("vref ref_src 0 pulse(")


def test_reference_source_moves_the_edges_from_the_compared_edge_on():
    rises = reference_rises(fits.reference_source(((4, 12e-12), (7, -24e-12)), 10))
    plain = fits.FIRST_EDGE + np.arange(rises.size) * fits.T_REF
    compared = np.arange(rises.size) - (fits.RELEASE + 1)
    want = np.where(compared >= 7, -12e-12, np.where(compared >= 4, 12e-12, 0.0))
    assert rises.size == fits.RELEASE + 2 + 10
    assert rises - plain == pytest.approx(want, abs=1e-18)


def test_phase_response_leaves_out_the_cycles_whose_reference_moved():
    found = make_fit()
    run = locked_run(found)
    moved = replace(run, errors=run.errors + np.where(np.arange(run.errors.size) >= 4, -12e-12, 0.0),
                    moves=((4, 12e-12),))
    assert loop.phase_response(moved, found)["element_ratio"] == pytest.approx(1.0, rel=0.01)
    # the same errors judged as if nothing had moved read the move as ring response
    unaware = loop.phase_response(replace(moved, moves=()), found)["element_ratio"]
    assert abs(unaware - 1.0) > 0.5


def test_phase_response_with_a_move_outside_the_run_fails():
    found = make_fit()
    with pytest.raises(LoopError, match="outside the run"):
        loop.phase_response(replace(locked_run(found), moves=((40, 12e-12),)), found)


def test_phase_response_leaves_out_the_settling_cycles():
    found = make_fit()
    run = locked_run(found)
    # the ring runs 0.4, 0.1 and 0.05 ps a cycle early over its first three cycles after the release
    settling = np.concatenate([[0.0], np.cumsum([-0.4e-12, -0.1e-12, -0.05e-12]), np.full(6, -0.55e-12)])
    settled = loop.phase_response(replace(run, errors=run.errors + settling), found)
    assert settled["element_ratio"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("ratio, error", [(1.2, 20.0), (0.8, 20.0), (0.5, 50.0), (1.0, 0.0)])
def test_step_error_is_the_element_response_off_the_model(ratio, error):
    assert loop.step_error({"element_ratio": ratio}) == pytest.approx(error)


def test_step_error_of_no_response_fails():
    with pytest.raises(loop.LoopError):
        loop.step_error({"element_ratio": float("nan")})
