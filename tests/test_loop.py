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

from lickstart import fits, loop, measure, phasenoise, spice
from lickstart.fits import LoopError
from lickstart.model import ModelError, Parameters

CASES      = Path(__file__).resolve().parent / "cases"
TT         = spice.Corner("tt", "tt", 0.7, 25.0)
VDD        = TT.vdd
PERIOD     = 125e-12
PS         = 1e-12
PARAMETERS = Parameters.read(CASES / "model_tt.json")

# coarse codes of model_tt.json whose mid fine code lies nearest each ratio's target
COARSE     = {24: 67, 28: 48, 32: 33}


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


def make_fit(**changes):
    found = fits.Fit(coarse=40, units=14.0, f0=8.28e9, kfine=-20e6, kfine2=0.0, kprop0=-5e6, kprop1=-20e6,
                     ring_start=30e-12, first_extra=4e-12, div4_k0=1, div4_tcq=40e-12, div678_m0=1,
                     div678_tcq=50e-12, div_edge=30e-12, trims=list(np.linspace(100e-12, 300e-12, 32)),
                     start4=0, start678=0, modulus=8)
    return replace(found, **changes)


def make_part(errors, wide, integral=3240):
    """A part whose integral starts at integral and climbs half a unit an edge."""
    size = len(errors)
    wide = np.asarray(wide, bool)
    return loop.Part(references=references(size + 9)[9:], errors=np.asarray(errors, float),
                     decisions=np.zeros(size, bool), units=np.full(size, 51), prop=np.zeros(size, int),
                     narrow=~wide, wide=wide, stepped=np.ones(size, bool), integral=integral + 32 * np.arange(size))


# ---------------------------------------------------------------------------
# wrong_signs
# ---------------------------------------------------------------------------
DECISIONS = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1]
GEARS     = [(True, fits.PROP_NARROW), (False, fits.PROP_WIDE)]


def answered(decisions, lag, element):
    """prop codes that answer each decision lag reference edges later."""
    prop = np.zeros(len(decisions), int)
    prop[lag:] = np.asarray(decisions[:len(decisions) - lag]) * element
    return prop


def judge(decisions, prop, units=None, narrow=True, stepped=None):
    size = len(decisions)
    units = np.full(size, 40) if units is None else np.asarray(units, int)
    narrow = np.full(size, narrow, bool) if np.ndim(narrow) == 0 else np.asarray(narrow, bool)
    return loop.wrong_signs(np.asarray(decisions, bool), np.asarray(prop, int), units, narrow, stepped)


@pytest.mark.parametrize("narrow, element", GEARS)
def test_wrong_signs_none_when_each_decision_lands_two_edges_later(narrow, element):
    assert judge(DECISIONS, answered(DECISIONS, 2, element), narrow=narrow) == 0


@pytest.mark.parametrize("narrow, element", GEARS)
def test_wrong_signs_counts_a_decision_paired_one_edge_off(narrow, element):
    # seven of the twelve judged decisions differ from the one after them
    assert judge(DECISIONS, answered(DECISIONS, 1, element), narrow=narrow) == 7


@pytest.mark.parametrize("narrow, element", GEARS)
def test_wrong_signs_counts_every_update_of_an_inverted_element(narrow, element):
    inverted = element - answered(DECISIONS, 2, element)
    inverted[:2] = 0
    assert judge(DECISIONS, inverted, narrow=narrow) == len(DECISIONS) - 2


@pytest.mark.parametrize("narrow, element", [(False, 1), (False, 2), (True, fits.PROP_WIDE), (True, 2)])
def test_wrong_signs_counts_the_element_of_the_other_gear(narrow, element):
    # six of the twelve judged decisions are early
    assert judge(DECISIONS, answered(DECISIONS, 2, element), narrow=narrow) == 6


def test_wrong_signs_judges_unit_steps_in_the_wide_gear_only():
    decisions = [0, 0, 1, 1, 0, 1]
    prop = answered(decisions, 2, fits.PROP_WIDE)
    assert judge(decisions, prop, [14, 14, 14, 13, 14, 14], narrow=False) == 0

    # a step down after an early decision, and up after a late one
    assert judge(decisions, prop, [14, 14, 14, 13, 12, 14], narrow=False) == 1
    assert judge(decisions, prop, [14, 14, 15, 13, 14, 14], narrow=False) == 1

    # the sigma-delta moves the count in the narrow gear
    narrow_prop = answered(decisions, 2, fits.PROP_NARROW)
    assert judge(decisions, narrow_prop, [14, 14, 15, 13, 12, 14], narrow=True) == 0


def test_wrong_signs_leaves_out_edges_that_applied_no_decision():
    inverted = fits.PROP_NARROW - answered(DECISIONS, 2, fits.PROP_NARROW)
    inverted[:2] = 0
    stepped = np.arange(len(DECISIONS)) < 6
    assert judge(DECISIONS, inverted, stepped=stepped) == 4
    assert judge(DECISIONS, inverted, stepped=np.zeros(len(DECISIONS), bool)) == 0


@pytest.mark.parametrize("codes", [len(DECISIONS) - 1, len(DECISIONS) + 1])
def test_wrong_signs_with_codes_and_decisions_of_unequal_length_fails(codes):
    prop = np.resize(answered(DECISIONS, 2, fits.PROP_NARROW), codes)
    with pytest.raises((LoopError, IndexError)):
        loop.wrong_signs(np.asarray(DECISIONS, bool), prop, np.full(codes, 40), np.ones(codes, bool))


# ---------------------------------------------------------------------------
# count_errors
# ---------------------------------------------------------------------------
def counted_wave(ring_edges, extra=()):
    """Ring edges every period from 1 ns, div rising 20 ps after the given ring edges and at the extra times.
    Returns the wave and the compared reference edges, 10 ps ahead of the divided edges of ring_edges."""
    clocks = 1e-9 + PERIOD * np.arange(16 * fits.RATIO)
    compared = clocks[np.asarray(ring_edges)] + 20e-12
    divided = np.sort(np.concatenate([compared, extra]))
    wave = sampled({"ck": pulses(clocks, PERIOD / 2, 5e-12), "div": pulses(divided, 1e-9)}, clocks[-1] + 1e-9)
    return wave, compared - 10e-12


def test_count_errors_of_a_steady_ratio():
    count, counts = loop.count_errors(*counted_wave(fits.RATIO * np.arange(1, 12)), fits.RATIO, TT)
    assert count == 0
    assert counts.tolist() == [fits.RATIO] * 10


def test_count_errors_against_another_ratio():
    count, _ = loop.count_errors(*counted_wave(fits.RATIO * np.arange(1, 12)), 28, TT)
    assert count == 10


@pytest.mark.parametrize("moved", [+1, -1])
def test_count_errors_catches_one_ring_edge_either_way(moved):
    ring_edges = fits.RATIO * np.arange(1, 12)
    ring_edges[5] += moved
    count, counts = loop.count_errors(*counted_wave(ring_edges), fits.RATIO, TT)
    assert count == 2
    assert (counts[4], counts[5]) == (fits.RATIO + moved, fits.RATIO - moved)


def test_count_errors_leaves_out_divided_edges_outside_the_compared_span():
    ring_edges = fits.RATIO * np.arange(1, 12)
    clocks = 1e-9 + PERIOD * np.arange(16 * fits.RATIO)
    outside = [0.6e-9, clocks[ring_edges[-1] + 37] + 20e-12, clocks[ring_edges[-1] + 70] + 20e-12]
    count, counts = loop.count_errors(*counted_wave(ring_edges, outside), fits.RATIO, TT)
    assert count == 0
    assert counts.size == 10


def test_count_errors_without_a_divided_clock_fails():
    wave, compared = counted_wave(fits.RATIO * np.arange(1, 12))
    wave["div"] = np.zeros_like(wave["div"])
    with pytest.raises(measure.MeasureError):
        loop.count_errors(wave, compared, fits.RATIO, TT)


# ---------------------------------------------------------------------------
# power
# ---------------------------------------------------------------------------
STOP = fits.reference_edge(30)


def supply_wave(last, before):
    """Supply current (negative out of vsup) of before amperes up to four cycles ahead of STOP, then last."""
    switch = STOP - 4 * fits.T_REF
    return {"time": np.array([0.0, switch - 2 * PS, switch, STOP + 1e-9]),
            "supply": -np.array([before, before, last, last])}


@pytest.mark.parametrize("last, before", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_power_is_the_last_four_cycles_times_the_supply(last, before):
    assert loop.power(supply_wave(last, before), STOP, TT) == pytest.approx(last * VDD, rel=0, abs=1e-9)


def test_power_over_more_cycles_takes_the_earlier_current_in():
    # five cycles: one of 3 mA, less the 2 ps ramp that averages 2 mA, and four of 1 mA
    charge = 3e-3 * (fits.T_REF - 2 * PS) + 2e-3 * 2 * PS + 1e-3 * 4 * fits.T_REF
    expected = charge / (5 * fits.T_REF) * VDD
    assert loop.power(supply_wave(1e-3, 3e-3), STOP, TT, cycles=5) == pytest.approx(expected, rel=0, abs=1e-9)


@pytest.mark.parametrize("stop, cycles", [(STOP, 40), (STOP + 2e-9, 4)])
def test_power_outside_the_run_fails(stop, cycles):
    with pytest.raises(measure.MeasureError):
        loop.power(supply_wave(1e-3, 1e-3), stop, TT, cycles)


# ---------------------------------------------------------------------------
# settled
# ---------------------------------------------------------------------------
def settling_errors(last):
    errors = np.concatenate([np.linspace(-52e-12, -5e-12, 30), np.full(20, 0.5e-12)])
    errors[-len(last):] = last
    return errors


@pytest.mark.parametrize("last", [[3e-12, -5e-12], [-5e-12, 3e-12], [5e-12, -3e-12], [-3e-12, 5e-12]])
def test_settled_holds_the_largest_magnitude_of_the_last_window(last):
    errors = settling_errors(last)
    narrow = np.arange(errors.size) >= 33
    figures = loop.settled(errors, narrow)
    assert figures["start_error_ps"] == pytest.approx(52.0, rel=0, abs=1e-9)
    assert figures["hold_error_ps"] == pytest.approx(5.0, rel=0, abs=1e-9)
    assert figures["narrow_cycle"] == 34


def test_settled_start_error_is_a_magnitude():
    errors = -settling_errors([0.5e-12])
    assert loop.settled(errors, np.ones(errors.size, bool))["start_error_ps"] == pytest.approx(52.0, rel=0, abs=1e-9)


def test_settled_window_excludes_the_start():
    errors = settling_errors([0.5e-12])
    narrow = np.ones(errors.size, bool)
    errors[-loop.HOLD_WINDOW - 1] = 9e-12
    assert loop.settled(errors, narrow)["hold_error_ps"] == pytest.approx(0.5, rel=0, abs=1e-9)
    errors[-loop.HOLD_WINDOW] = 9e-12
    assert loop.settled(errors, narrow)["hold_error_ps"] == pytest.approx(9.0, rel=0, abs=1e-9)


def test_settled_narrow_from_the_first_cycle():
    errors = settling_errors([0.5e-12])
    assert loop.settled(errors, np.ones(errors.size, bool))["narrow_cycle"] == 1


def test_settled_wide_gear_to_the_end():
    errors = settling_errors([0.5e-12])
    assert loop.settled(errors, np.zeros(errors.size, bool))["narrow_cycle"] == -1


def test_settled_on_a_short_run_fails():
    errors = np.zeros(loop.HOLD_WINDOW)
    with pytest.raises(LoopError, match="hold window"):
        loop.settled(errors, np.ones(errors.size, bool))


# ---------------------------------------------------------------------------
# restart_figures
# ---------------------------------------------------------------------------
# The last four locked errors average 3 ps; the last three, five or all of them do not.
LOCK = np.array([20, 12, 6, -7, 2, 4, 1, 5]) * PS


def after(judged, first=-9.0, seventh=40.0, seventeenth=60.0):
    """Errors after the restart (ps): first, five settling edges, the seventh, the judged eighth to sixteenth
    (padded with the locked value), and a seventeenth."""
    judged = list(judged) + [3.0] * (9 - len(judged))
    return np.array([first, -6, -3, -1, 1, 2, seventh] + judged + [seventeenth]) * PS


def test_restart_figures_known_answer():
    figures = loop.restart_figures(LOCK, after([5, -4]))
    assert figures["locked_ps"] == pytest.approx(3.0, rel=0, abs=1e-9)
    assert figures["restart_error_ps"] == pytest.approx(7.0, rel=0, abs=1e-9)
    assert figures["restart_first_ps"] == pytest.approx(-9.0, rel=0, abs=1e-9)


@pytest.mark.parametrize("judged, answer", [([10, -1], 7.0), ([-1, 10], 7.0), ([-6, 8], 9.0), ([8, -6], 9.0),
                                            ([3] * 8 + [-8], 11.0), ([-8] + [3] * 8, 11.0)])
def test_restart_figures_worst_in_both_orders(judged, answer):
    assert loop.restart_figures(LOCK, after(judged))["restart_error_ps"] == pytest.approx(answer, rel=0, abs=1e-9)


def test_restart_figures_judge_the_eighth_to_the_sixteenth_edge():
    assert loop.restart_figures(LOCK, after([]))["restart_error_ps"] == pytest.approx(0.0, rel=0, abs=1e-9)

    # the 40 ps of the seventh edge and the 60 ps of the seventeenth count once moved inside
    assert loop.restart_figures(LOCK, after([40]))["restart_error_ps"] == pytest.approx(37.0, rel=0, abs=1e-9)
    assert loop.restart_figures(LOCK, after([3] * 8 + [60]))["restart_error_ps"] == pytest.approx(57.0, rel=0,
                                                                                                   abs=1e-9)


def test_restart_figures_locked_value_over_the_last_edges_before_the_hold():
    figures = loop.restart_figures(LOCK, after([]), locked_edges=5)
    assert figures["locked_ps"] == pytest.approx(1.0, rel=0, abs=1e-9)
    assert figures["restart_error_ps"] == pytest.approx(2.0, rel=0, abs=1e-9)
    assert loop.restart_figures(LOCK[-4:], after([]))["locked_ps"] == pytest.approx(3.0, rel=0, abs=1e-9)


def test_restart_figures_with_too_few_edges_before_the_hold_fails():
    with pytest.raises(LoopError, match="before the hold"):
        loop.restart_figures(LOCK[-3:], after([]))


def test_restart_figures_with_too_few_edges_after_the_restart_fails():
    assert loop.restart_figures(LOCK, after([])[:16])["restart_error_ps"] == pytest.approx(0.0, rel=0, abs=1e-9)
    with pytest.raises(LoopError, match="after the restart"):
        loop.restart_figures(LOCK, after([])[:15])


@pytest.mark.parametrize("where", ["lock", "after"])
def test_restart_figures_of_an_error_that_is_not_a_number_fails(where):
    lock, restarted = LOCK.copy(), after([])
    (lock if where == "lock" else restarted)[-1] = np.nan
    with pytest.raises(LoopError, match="finite"):
        loop.restart_figures(lock, restarted)


# ---------------------------------------------------------------------------
# register_script
# ---------------------------------------------------------------------------
CODES = {"coarse": 41, "integral": 2623, "trim": 17, "start4": 3, "start678": 5}


def commands(script):
    return [line for line in script.split("\n") if line and not line.startswith("#")]


def test_register_script_known_codes():
    # integral 2623 is 40 units and 63/64, presets 5 << 2 | 3, sel 1 for ratio 28
    script = loop.register_script(CODES, 28, end=17)
    assert script.endswith("\n")
    assert commands(script) == ["write 10 41", "write 11 40", "write 12 17", "write 13 23", "write 0 17",
                                "until 8 1 1", "write 0 21", "write 0 17", "end 17"]


@pytest.mark.parametrize("ratio, control", [(24, 16), (32, 18)])
def test_register_script_sel_of_each_ratio(ratio, control):
    assert commands(loop.register_script(CODES, ratio))[4] == f"write 0 {control}"
    assert commands(loop.register_script(CODES, ratio))[-1] == f"end {loop.RESTART_EDGES}"


def test_register_script_without_standby():
    script = loop.register_script(CODES | {"start4": 0, "start678": 7}, 32, end=40, standby=False)
    assert commands(script) == ["write 10 41", "write 11 40", "write 12 17", "write 13 28", "write 0 18", "end 40"]


def test_register_script_of_an_unknown_ratio_fails():
    with pytest.raises(LoopError, match="ratio 30"):
        loop.register_script(CODES, 30)


def test_register_script_without_a_code_fails():
    codes = dict(CODES)
    del codes["trim"]
    with pytest.raises(KeyError):
        loop.register_script(codes, 32)


# ---------------------------------------------------------------------------
# reference_source
# ---------------------------------------------------------------------------
def pwl_points(text):
    """Times and levels (vdd as 1) of the reference source, checked for ngspice's continuation syntax."""
    lines = [line for line in text.split("\n") if line]
    source = next(index for index, line in enumerate(lines) if not line.startswith("*"))
    assert lines[source] == "vref ref_src 0 pwl("
    assert all(line.startswith("+ ") for line in lines[source + 1:])
    assert lines[-1] == "+ )"
    words = " ".join(line[2:] for line in lines[source + 1:-1]).split()
    assert len(words) % 2 == 0
    assert set(words[1::2]) <= {"0", "{vdd}"}
    times = np.array(words[0::2], float)
    levels = np.array([1.0 if word == "{vdd}" else 0.0 for word in words[1::2]])
    return times, levels


@pytest.mark.parametrize("size", [10e-12, -7.5e-12])
def test_reference_source_moves_the_edges_from_moved_from_on(size):
    moved_from, count = loop.MANUAL_RELEASE + loop.STEP_EDGE, 24
    times, levels = pwl_points(loop.reference_source(moved_from, size, count))
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    rises = measure.edges(times, levels, 0.5)
    index = np.arange(count)
    expected = fits.FIRST_EDGE + fits.EDGE / 2 + index * fits.T_REF + np.where(index >= moved_from, size, 0.0)
    assert rises.size == count
    assert rises == pytest.approx(expected, rel=0, abs=1e-15)
    assert rises[:moved_from] == pytest.approx(references(moved_from), rel=0, abs=1e-15)


def test_reference_source_of_the_whole_run():
    times, levels = pwl_points(loop.reference_source(10, 10e-12))
    rises = measure.edges(times, levels, 0.5)
    falls = measure.edges(times, levels, 0.5, rising=False)
    assert rises.size == falls.size == loop.LONGEST
    assert falls - rises == pytest.approx(np.full(loop.LONGEST, fits.T_REF / 2), rel=0, abs=1e-15)


@pytest.mark.parametrize("size", [np.nan, -fits.T_REF / 2])
def test_reference_source_of_a_step_that_is_no_time_shift_fails(size):
    # not a number, or a step that puts an edge ahead of the fall before it
    with pytest.raises(LoopError):
        loop.reference_source(10, size, 24)


# ---------------------------------------------------------------------------
# read_trace and trace_rows
# ---------------------------------------------------------------------------
TRACE_HEADER = ("# cycle  time_ps  state    gear     early  stepped  units  prop  integral  accumulator  locked  "
                "command")


def trace_line(cycle, time, state="LOCKED", gear="narrow", early=1, stepped=1, units=40, prop=1, integral=2570,
               accumulator=17, locked=1, command=9):
    """One line as benches/cosim/logic_cosim.sv writes it."""
    return (f"{cycle:7d} {time * 1e12:14.3f} {state:<8} {gear:<7} {early:6b} {stepped:7b} {units:6d} "
            f"{format(prop, '02b'):>5} {integral:9d} {accumulator:12d} {locked:7b} {command:8d}")


def write_trace(path, lines):
    path.write_text("\n".join([TRACE_HEADER] + lines) + "\n")
    return path


def test_read_trace_known_lines(tmp_path):
    path = write_trace(tmp_path / "loop.trace", [
        trace_line(9, 36.502e-9, "WAKE", "wide", 0, 0, 44, 0, 2856, 0, 0, 6),
        trace_line(10, 40.502e-9, "LOCKED", "wide", 1, 1, 45, 3, 2858, 0, 0, 6),
        trace_line(11, 44.502e-9, "LOCKED", "narrow", 0, 1, 46, 1, 2857, 63, 1, 7),
        trace_line(12, 48.502e-9, "ACQUIRE", "acquire", 1, 0, 47, 2, 2869, 5, 1, 9)])
    trace = loop.read_trace(path)
    assert trace["time"] == pytest.approx([36.502e-9, 40.502e-9, 44.502e-9, 48.502e-9], rel=0, abs=1e-16)
    assert trace["state"] == ["WAKE", "LOCKED", "LOCKED", "ACQUIRE"]
    assert trace["gear"] == ["wide", "wide", "narrow", "acquire"]
    assert trace["early"].tolist() == [False, True, False, True]
    assert trace["stepped"].tolist() == [False, True, True, False]
    assert trace["units"].tolist() == [44, 45, 46, 47]
    assert trace["prop"].tolist() == [0, 3, 1, 2]
    assert trace["integral"].tolist() == [2856, 2858, 2857, 2869]
    assert trace["accumulator"].tolist() == [0, 0, 63, 5]
    assert trace["locked"].tolist() == [False, False, True, True]


def test_read_trace_of_a_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="missing or empty"):
        loop.read_trace(tmp_path / "loop.trace")


def test_read_trace_of_an_empty_file_fails(tmp_path):
    with pytest.raises(LoopError, match="missing or empty"):
        loop.read_trace(write_trace(tmp_path / "loop.trace", []))


@pytest.mark.parametrize("garble", [
    lambda line: " ".join(line.split()[:-2]),
    lambda line: line.replace("  45 ", "  forty "),
    lambda line: line.replace(" 40502.000 ", " 40502.0x0 "),
    lambda line: line.replace("    11 ", "    21 "),
])
def test_read_trace_of_a_garbled_line_fails(tmp_path, garble):
    good = trace_line(9, 36.502e-9)
    bad = trace_line(10, 40.502e-9, units=45, prop=3)
    assert garble(bad) != bad
    with pytest.raises(LoopError, match="can't read"):
        loop.read_trace(write_trace(tmp_path / "loop.trace", [good, garble(bad)]))


def test_trace_rows_pairs_each_edge_with_its_own_line():
    times = np.array([0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9]) + 3 * PS
    assert loop.trace_rows(times, np.array([4.5e-9, 8.5e-9, 12.5e-9])).tolist() == [1, 2, 3]
    assert loop.trace_rows(times, np.array([12.5e-9, 0.5e-9])).tolist() == [3, 0]


def test_trace_rows_without_the_last_line_fails():
    # the last edge would otherwise take the line of the edge before it
    with pytest.raises(LoopError, match="no line for 1"):
        loop.trace_rows(np.array([0.5e-9, 4.5e-9, 8.5e-9]), np.array([4.5e-9, 8.5e-9, 12.5e-9]))


def test_trace_rows_within_a_quarter_cycle():
    compared = np.array([4.5e-9, 8.5e-9])
    near = compared + fits.T_REF / 4 - PS
    assert loop.trace_rows(near, compared).tolist() == [0, 1]
    with pytest.raises(LoopError, match="no line for 1"):
        loop.trace_rows(np.array([near[0], compared[1] + fits.T_REF / 4 + PS]), compared)


# ---------------------------------------------------------------------------
# parts of the transistor run
# ---------------------------------------------------------------------------
LOCK_ERRORS    = np.array([-31, -12, 4, 9, 3, -2, 1, 2, -1, 0, 1, 2]) * PS
RESTART_ERRORS = np.array([-14, -6, 8, 5, -1, -3, 2, 4, 1, -2, 0, 1, 3, -1, 0, 2, 1]) * PS
RETIMED        = 150e-12         # reference edge to rel_ring
TRACE_DELAY    = 3e-12           # reference edge at the source to the logic's clock


def early_of(edge):
    return (5 * edge + 2) % 7 < 3


def gear_of(edge, release, restart):
    if release < edge <= release + 5 or restart < edge <= restart + 3:
        return "wide"
    return "acquire" if edge <= release else "narrow"


def loop_run(folder, lock=LOCK_ERRORS, restarted=RESTART_ERRORS, release=loop.MANUAL_RELEASE, standby=(),
             once=False, missing=()):
    """The transistor run's waves and trace: the ring released on reference edge release, held on the edge
    after the compared edges of lock, released again three edges later and run for the compared edges of
    restarted. standby adds divided edges on those reference edges, and missing drops the trace lines of
    those."""
    hold = release + lock.size + 1
    restart = hold + 3
    count = restart + 1 + restarted.size
    ref = references(count)
    compared = {"lock": np.arange(release + 1, hold), "restart": np.arange(restart + 1, count)}
    divided = np.concatenate([ref[compared["lock"]] + lock, ref[compared["restart"]] + restarted,
                              ref[list(standby)] + 5 * PS])
    run = [ref[release] + RETIMED] if once else [ref[release] + RETIMED, ref[hold] + RETIMED,
                                                 ref[restart] + RETIMED]
    signals = {"ref": pulses(ref, fits.T_REF / 2, fits.EDGE),
               "div": pulses(np.sort(divided), fits.T_REF / 2),
               "rel_ring": steps(run, [VDD, 0.0, VDD][:len(run)]),
               "early": steps(ref + fits.T_REF / 4, [VDD * early_of(edge) for edge in range(count)])}
    wave = sampled(signals, ref[-1] + 0.75 * fits.T_REF)

    rows = {edge: dict(gear=gear_of(edge, release, restart), early=int(early_of(edge)),
                       stepped=int(edge % 5 != 0), units=20 + edge % 9, prop=edge % 4, integral=2500 + 3 * edge)
            for edge in range(count)}
    lines = [trace_line(edge + 1, ref[edge] + TRACE_DELAY, **rows[edge]) for edge in range(count)
             if edge not in missing]
    trace = loop.read_trace(write_trace(Path(folder) / "loop.trace", lines))
    return wave, trace, ref, compared, rows


def test_parts_split_the_run_at_the_hold_and_the_restart(tmp_path):
    wave, trace, ref, compared, rows = loop_run(tmp_path)
    lock, restarted = loop.parts(wave, trace, TT)
    for part, edges, errors in ((lock, compared["lock"], LOCK_ERRORS),
                                (restarted, compared["restart"], RESTART_ERRORS)):
        assert part.references == pytest.approx(ref[edges], rel=0, abs=1e-15)
        assert part.errors == pytest.approx(errors, rel=0, abs=1e-16)
        assert part.decisions.tolist() == [early_of(edge) for edge in edges]
        assert part.units.tolist() == [rows[edge]["units"] for edge in edges]
        assert part.prop.tolist() == [rows[edge]["prop"] for edge in edges]
        assert part.integral.tolist() == [rows[edge]["integral"] for edge in edges]
        assert part.stepped.tolist() == [bool(rows[edge]["stepped"]) for edge in edges]
        assert part.wide.tolist() == [rows[edge]["gear"] == "wide" for edge in edges]
        assert part.narrow.tolist() == [rows[edge]["gear"] == "narrow" for edge in edges]
    assert ref[compared["lock"][0]] == pytest.approx(fits.reference_edge(loop.MANUAL_RELEASE + 1), rel=0, abs=1e-15)
    assert lock.wide[:5].all() and not lock.wide[5:].any()


def test_parts_with_a_divided_edge_in_standby_fails(tmp_path):
    hold = loop.MANUAL_RELEASE + LOCK_ERRORS.size + 1
    wave, trace, *_ = loop_run(tmp_path, standby=[hold + 2])
    with pytest.raises(LoopError, match="standby"):
        loop.parts(wave, trace, TT)


@pytest.mark.parametrize("release", [loop.MANUAL_RELEASE - 1, loop.MANUAL_RELEASE + 1])
def test_parts_of_a_release_on_another_edge_fails(tmp_path, release):
    wave, trace, *_ = loop_run(tmp_path, release=release)
    with pytest.raises(LoopError, match=f"edge {release}, not {loop.MANUAL_RELEASE}"):
        loop.parts(wave, trace, TT)


def test_parts_with_too_few_compared_edges_after_the_restart_fails(tmp_path):
    wave, trace, *_ = loop_run(tmp_path, restarted=RESTART_ERRORS[:loop.JUDGED[1]])
    assert loop.parts(wave, trace, TT)[1].references.size == loop.JUDGED[1]
    wave, trace, *_ = loop_run(tmp_path, restarted=RESTART_ERRORS[:loop.JUDGED[1] - 1])
    with pytest.raises(LoopError, match="after the restart"):
        loop.parts(wave, trace, TT)


def test_parts_of_a_ring_released_once_fails(tmp_path):
    wave, trace, *_ = loop_run(tmp_path, once=True)
    with pytest.raises(LoopError, match="released 1 and held 0"):
        loop.parts(wave, trace, TT)


def test_parts_with_a_lost_divided_edge_fails(tmp_path):
    wave, trace, ref, compared, _ = loop_run(tmp_path)
    lost = ref[compared["lock"][4]] + LOCK_ERRORS[4]
    wave["div"] = np.where((wave["time"] > lost - 1e-9) & (wave["time"] < lost + 3e-9), 0.0, wave["div"])
    with pytest.raises(LoopError, match="1 compared edges had no divided edge"):
        loop.parts(wave, trace, TT)


def test_parts_without_the_trace_line_of_a_compared_edge_fails(tmp_path):
    wave, trace, *_ = loop_run(tmp_path, missing=[loop.MANUAL_RELEASE + 4])
    with pytest.raises(LoopError, match="no line for 1"):
        loop.parts(wave, trace, TT)


# ---------------------------------------------------------------------------
# model_step
# ---------------------------------------------------------------------------
# A wide-gear preset at the whole unit count below the model's narrow-gear lock code, as a manual start has it
START_INTEGRAL = int(phasenoise.Ring.fitted(PARAMETERS, 32, COARSE[32]).lock_units(phasenoise.gears()["narrow"])) * 64
START_ERROR, STEP = 4e-12, -12e-12


def model_response(size=STEP, first=loop.STEP_EDGE - 1, cycles=60, integral=START_INTEGRAL, error=START_ERROR):
    """The model's loop with the filter's own wide and narrow gears from a preset through a reference step, as
    divided less reference edges, and the gear on each edge."""
    ring = phasenoise.Ring.fitted(PARAMETERS, 32, COARSE[32])
    step = phasenoise.reference_step(size, first, cycles)
    trace = phasenoise.run(ring, loop.WAKE_REGISTERS, cycles, step, PARAMETERS.offset, loop.RESOLUTION,
                           start=phasenoise.Start(integral=integral, error=error))
    return phasenoise.phase_error(trace, step), trace.gear


def gear_part(errors, gears, integral=START_INTEGRAL):
    part = make_part(errors, [gear == "wide" for gear in gears], integral)
    part.narrow = np.array([gear == "narrow" for gear in gears])
    return part


def test_model_step_of_the_model_response_reads_no_step_error():
    errors, gears = model_response()
    assert gears[0] == "wide" and "narrow" in gears
    model, trace = loop.model_step(PARAMETERS, COARSE[32], gear_part(errors, gears), 32, STEP)
    assert model == pytest.approx(errors, rel=0, abs=1e-18)
    assert trace.gear == gears
    assert measure.step_error(errors, model, loop.STEP_EDGE - 1) == pytest.approx(0.0, rel=0, abs=1e-9)


@pytest.mark.parametrize("size, first", [(-STEP, loop.STEP_EDGE - 1), (STEP, loop.STEP_EDGE)])
def test_model_step_against_the_response_to_another_step(size, first):
    errors, gears = model_response(size, first)
    model, _ = loop.model_step(PARAMETERS, COARSE[32], gear_part(errors, gears), 32, STEP)
    assert measure.step_error(errors, model, loop.STEP_EDGE - 1) > 20.0


def test_model_step_starts_from_the_part_first_edge():
    # The first error lies between the detector's offset and zero, so its decision depends on the offset.
    assert PARAMETERS.offset < -0.15e-12 - loop.RESOLUTION
    errors, gears = model_response(integral=START_INTEGRAL + 64, error=-0.15e-12)
    model, _ = loop.model_step(PARAMETERS, COARSE[32], gear_part(errors, gears, START_INTEGRAL + 64), 32, STEP)
    assert model == pytest.approx(errors, rel=0, abs=1e-18)


def test_model_step_of_a_part_that_starts_outside_the_wide_gear_fails():
    errors, gears = model_response()
    for first in ("acquire", "narrow"):
        with pytest.raises(LoopError, match="wide gear"):
            loop.model_step(PARAMETERS, COARSE[32], gear_part(errors, (first,) + gears[1:]), 32, STEP)


def test_model_step_of_a_part_too_short_fails():
    errors, gears = model_response(cycles=3)
    with pytest.raises(LoopError, match="too few"):
        loop.model_step(PARAMETERS, COARSE[32], gear_part(errors, gears), 32, STEP)


def test_step_size_is_the_step_that_the_model_settles_soonest():
    codes = {"coarse": COARSE[32], "integral": START_INTEGRAL, "trim": 16, "start4": 1, "start678": 7}
    size, first, narrow = loop.step_size(PARAMETERS, codes, 32)
    assert first == pytest.approx(loop.first_error(PARAMETERS, COARSE[32], START_INTEGRAL >> 6, 16, 1, 7, 32),
                                  rel=0, abs=1e-18)
    assert size in loop.STEPS

    # every other step settles no sooner or corrects less
    ring = phasenoise.Ring.fitted(PARAMETERS, 32, COARSE[32])
    start = phasenoise.Start(integral=START_INTEGRAL >> 6 << 6, error=first)
    for other in loop.STEPS:
        step = phasenoise.reference_step(other, loop.STEP_EDGE - 1, loop.PREDICTED)
        trace = phasenoise.run(ring, loop.WAKE_REGISTERS, loop.PREDICTED, step, PARAMETERS.offset, loop.RESOLUTION,
                               start=start)
        errors = phasenoise.phase_error(trace, step)
        correction = np.max(np.abs(errors[1:] - errors[1]))
        settles = trace.gear.index("narrow") + 1 if "narrow" in trace.gear else loop.PREDICTED + 1
        assert correction < loop.LEAST_CORRECTION or settles >= narrow
        if other == size:
            assert settles == narrow and correction >= loop.LEAST_CORRECTION


# ---------------------------------------------------------------------------
# behavioural ring and dividers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [24, 28, 32])
def test_behavioural_curve_through_the_model(ratio):
    coarse = COARSE[ratio]
    found = fits.behavioural(PARAMETERS, coarse, 1, 5, 31e-12, ratio)
    for units in (0, 32, 64):
        model = 1 / PARAMETERS.ring_period(coarse, units, 0)
        assert fits.ring_hz(found, units) == pytest.approx(model, rel=0, abs=1.0)
    assert found.kfine < 0 and found.kfine2 != 0


@pytest.mark.parametrize("ratio, target", [(24, 6.0e9), (28, 7.0e9), (32, 8.0e9)])
def test_behavioural_lock_units_give_the_target(ratio, target):
    found = fits.behavioural(PARAMETERS, COARSE[ratio], 1, 5, 31e-12, ratio)
    assert 0 <= found.units <= 64
    assert fits.ring_hz(found, found.units) == pytest.approx(target, rel=0, abs=1.0)


@pytest.mark.parametrize("ratio", [24, 28, 32])
def test_behavioural_elements_are_the_model_steps_at_the_lock_code(ratio):
    coarse = COARSE[ratio]
    found = fits.behavioural(PARAMETERS, coarse, 1, 5, 31e-12, ratio)
    whole = int(round(found.units))
    base = 1 / PARAMETERS.ring_period(coarse, whole, 0)
    assert found.kprop0 == pytest.approx(1 / PARAMETERS.ring_period(coarse, whole, 1) - base, rel=0, abs=1.0)
    assert found.kprop1 == pytest.approx(1 / PARAMETERS.ring_period(coarse, whole, 2) - base, rel=0, abs=1.0)
    assert found.kprop1 < found.kprop0 < 0
    assert fits.ring_hz(found, found.units, 3) - fits.ring_hz(found, found.units) == pytest.approx(
        found.kprop0 + found.kprop1, rel=0, abs=1.0)


@pytest.mark.parametrize("ratio, start678, quarter, modulus", [(24, 5, 4, 6), (28, 5, 5, 7), (32, 5, 6, 8),
                                                               (24, 2, 3, 6), (28, 7, 7, 7), (32, 7, 8, 8)])
def test_behavioural_dividers(ratio, start678, quarter, modulus):
    found = fits.behavioural(PARAMETERS, COARSE[ratio], 2, start678, 31e-12, ratio)
    assert (found.div4_k0, found.div678_m0, found.modulus) == (3, quarter, modulus)
    assert found.div678_m0 == fits.first_quarter(start678, ratio)
    assert (found.start4, found.start678, found.coarse) == (2, start678, COARSE[ratio])
    assert found.div4_tcq == PARAMETERS.div4_delay and found.div678_tcq == PARAMETERS.div678_delay
    assert found.ring_start == PARAMETERS.ring_start and found.first_extra == PARAMETERS.first_extra
    assert found.trims == list(PARAMETERS.trims) and found.div_edge == 31e-12


def test_behavioural_band_that_misses_the_target_fails():
    with pytest.raises(LoopError, match="no fine code"):
        fits.behavioural(PARAMETERS, COARSE[24], 1, 5, 31e-12, 32)


def test_behavioural_of_an_unknown_ratio_fails():
    # coarse 40 reaches 7.5 GHz, so only the ratio can stop it
    with pytest.raises(LoopError):
        fits.behavioural(PARAMETERS, 40, 1, 5, 31e-12, 30)


# ---------------------------------------------------------------------------
# settling-run preset
# ---------------------------------------------------------------------------
def test_search_error_is_one_ck4_edge_of_the_last_fine_count():
    # 8 GHz over 1024 ck4 edges is 7.8125 MHz, 0.390625 units of 20 MHz
    assert fits.search_error(make_fit()) == pytest.approx(0.390625, rel=0, abs=1e-12)
    assert fits.search_error(make_fit(kfine=-2e6)) == pytest.approx(3.90625, rel=0, abs=1e-12)


def test_search_error_follows_the_local_slope():
    # slope at 14 units: -2 MHz + 2 * 0.05 MHz * 14 = -0.6 MHz a unit
    assert fits.search_error(make_fit(kfine=-2e6, kfine2=0.05e6)) == pytest.approx(7.8125 / 0.6, rel=0, abs=1e-9)


def test_start_integral_below_the_lock_code():
    found = make_fit(kfine=-2e6, kprop0=-0.5e6, kprop1=-2e6)
    half_weight = 0.5 * ((found.kprop1 + found.kprop0) / found.kfine + fits.PROP_ACQUIRE)
    assert fits.start_integral(found) == round((14.0 - 3.90625 - half_weight) * 64)


@pytest.mark.parametrize("ratio", [24, 28, 32])
def test_start_integral_of_the_model_fit(ratio):
    found = fits.behavioural(PARAMETERS, COARSE[ratio], 1, 5, 31e-12, ratio)
    slope = found.kfine + 2 * found.kfine2 * found.units
    resolution = fits.target_for(ratio) / (fits.SEARCH_CYCLES * ratio / 4) / abs(slope)
    half_weight = 0.5 * ((found.kprop0 + found.kprop1) / found.kfine + fits.PROP_ACQUIRE)
    preset = fits.start_integral(found, ratio)
    assert preset == round((found.units - resolution - half_weight) * 64)
    assert preset < found.units * 64


# ---------------------------------------------------------------------------
# settling-run parameters
# ---------------------------------------------------------------------------
def beh_names():
    text = (spice.ROOT / "beh" / "beh_params.sv").read_text()
    return set(re.findall(r'name == "(\w+)"', text))


def test_write_params_known_values(tmp_path):
    found = make_fit(div678_tcq=50e-12, div_edge=30e-12, div4_k0=3, div678_m0=5, kfine2=420.0)
    loop.write_params(tmp_path / "settle.params", found, 9, 2854, 28)
    rows = [line.split() for line in (tmp_path / "settle.params").read_text().split("\n")
            if line.strip() and not line.startswith("#")]
    params = {row[0]: row[1:] for row in rows}
    assert len(params) == len(rows)
    assert set(params) == beh_names()

    # a bridged div edge is placed half its ramp and the d_cosim delay ahead
    assert float(params["div678_tcq_s"][0]) == pytest.approx(34e-12, rel=0, abs=1e-17)
    assert float(params["div4_tcq_s"][0]) == pytest.approx(40e-12, rel=0, abs=1e-17)
    assert np.array(params["ret_trim_s"], float) == pytest.approx(found.trims, rel=0, abs=1e-16)
    assert float(params["ring_f0_hz"][0]) == pytest.approx(8.28e9, rel=0, abs=1.0)
    assert float(params["ring_kfine_hz"][0]) == pytest.approx(-20e6, rel=0, abs=1.0)
    assert float(params["ring_kfine2_hz"][0]) == pytest.approx(420.0, rel=0, abs=1e-3)
    assert float(params["ring_kprop0_hz"][0]) == pytest.approx(-5e6, rel=0, abs=1.0)
    assert float(params["ring_kprop1_hz"][0]) == pytest.approx(-20e6, rel=0, abs=1.0)
    assert float(params["ring_start_s"][0]) == pytest.approx(30e-12, rel=0, abs=1e-17)
    assert float(params["ring_first_extra_s"][0]) == pytest.approx(4e-12, rel=0, abs=1e-17)
    whole = {name: int(values[0]) for name, values in params.items() if re.fullmatch(r"-?\d+", values[0])}
    assert whole == {"ret_trim_code": 9, "div4_k0": 3, "div678_m0": 5, "div678_modulus": 7, "integ_init": 2854,
                     "ref_delay_s": 0, "ret_tcq_s": 0, "pd_offset_s": 0, "ki_acquire": 12, "ki_wide": 2,
                     "ki_narrow": 1, "prop_acquire": 4, "prop_wide": 3, "prop_narrow": 1, "acquire_changes": 6,
                     "gear_changes": 2, "narrow_force": 0}


# ---------------------------------------------------------------------------
# settling-run start
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("trim", [0, 10, 31])
def test_first_error_of_a_known_release(trim):
    # presets put the first divided edge on ring edge 30, after 29 periods and the first one's extra
    start4, start678 = fits.presets_for(30)
    error = loop.first_error(PARAMETERS, COARSE[32], 51, trim, start4, start678, 32)
    expected = (PARAMETERS.trims[trim] + PARAMETERS.ring_start + PARAMETERS.first_extra
                + 29 * PARAMETERS.ring_period(COARSE[32], 51, 0) + PARAMETERS.div4_delay + PARAMETERS.div678_delay
                - fits.T_REF)
    assert error == pytest.approx(expected, rel=0, abs=1e-16)


def test_first_error_of_a_trim_out_of_range_fails():
    with pytest.raises(ModelError, match="trim 32"):
        loop.first_error(PARAMETERS, COARSE[32], 51, 32, 1, 7, 32)


@pytest.mark.parametrize("errors, trim", [([10, 45, 56, 80], 1), ([80, 56, 45, 10], 2), ([-50, 20], 1),
                                          ([20, -50], 0), ([52, 49], 1), ([49, 52], 0)])
def test_late_trim_comes_nearest_the_start_error(monkeypatch, errors, trim):
    errors = [value * PS for value in errors]
    monkeypatch.setattr(loop, "first_error", lambda parameters, coarse, units, code, start4, start678, ratio:
                        errors[code])
    codes = {"coarse": 33, "start4": 1, "start678": 7}
    assert loop.late_trim(SimpleNamespace(trims=[0.0] * len(errors)), codes, 44, 32) == (trim, errors[trim])


# ---------------------------------------------------------------------------
# cocotb results and images
# ---------------------------------------------------------------------------
RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start" classname="loop_cases" time="1.0"/>
    <testcase name="trim_search" classname="loop_cases" time="1.0">
      <failure message="trim 31 never crossed">AssertionError: trim 31
second line</failure>
    </testcase>
    <testcase name="refine" classname="loop_cases" time="1.0">
      <failure error_msg="timeout after 200 cycles" message="Test failed"/>
    </testcase>
    <testcase name="restart" classname="loop_cases" time="1.0">
      <error>line one of the error
line two</error>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_failures_of_a_results_file(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS)
    assert loop.failures(tmp_path / "results.xml") == ["trim_search: trim 31 never crossed",
                                                       "refine: timeout after 200 cycles",
                                                       "restart: line one of the error"]


def test_failures_of_a_missing_results_file_fails(tmp_path):
    with pytest.raises(LoopError, match="results.xml"):
        loop.failures(tmp_path / "results.xml")


def test_images_without_a_cosim_image_fails(monkeypatch):
    monkeypatch.setattr(loop, "IMAGES", [spice.ROOT / "Makefile", spice.ROOT / "build" / "cosim" / "absent.vvp"])
    with pytest.raises(LoopError, match="make cosim"):
        loop.images()
    monkeypatch.setattr(loop, "IMAGES", [spice.ROOT / "Makefile"])
    loop.images()


# ---------------------------------------------------------------------------
# fits: constants and small helpers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, select, target", [(24, 0, 6.0e9), (28, 1, 7.0e9), (32, 2, 8.0e9)])
def test_select_and_target_of_each_ratio(ratio, select, target):
    assert fits.select_for(ratio) == select
    assert fits.target_for(ratio) == pytest.approx(target, rel=0, abs=1e-3)


def test_select_of_an_unknown_ratio_fails():
    with pytest.raises(LoopError, match="ratio 30"):
        fits.select_for(30)


def test_reference_edge_is_the_fifty_percent_point():
    assert fits.reference_edge(0) == pytest.approx(0.5125e-9, rel=0, abs=1e-18)
    assert fits.reference_edge(9) == pytest.approx(36.5125e-9, rel=0, abs=1e-18)


def test_quadratic_and_lock_units_known_answer():
    # f = 8.1 GHz - 3 MHz u + 10 kHz u^2 reaches 8.0 GHz at u = 150 - 50 sqrt(5)
    curve = {units: 8.1e9 - 3e6 * units + 1e4 * units ** 2 for units in (0, 32, 64)}
    f0, kfine, kfine2 = fits.quadratic(curve)
    assert (f0, kfine, kfine2) == pytest.approx((8.1e9, -3e6, 1e4), rel=0, abs=1e-3)
    assert fits.lock_units(f0, kfine, kfine2) == pytest.approx(150 - 50 * np.sqrt(5), rel=0, abs=1e-9)
    assert fits.lock_units(8.05e9, -2e6, 0.0) == pytest.approx(25.0, rel=0, abs=1e-9)


@pytest.mark.parametrize("f0", [8.2e9, 7.9e9])
def test_lock_units_outside_the_fine_bank_fails(f0):
    with pytest.raises(LoopError, match="no fine code"):
        fits.lock_units(f0, -1e6, 0.0)


def test_ring_hz_of_each_element():
    found = make_fit(kfine2=1e3)
    assert fits.ring_hz(found, 10) == pytest.approx(8.28e9 - 200e6 + 1e5, rel=0, abs=1e-3)
    assert fits.ring_hz(found, 10, 1) - fits.ring_hz(found, 10) == pytest.approx(-5e6, rel=0, abs=1e-3)
    assert fits.ring_hz(found, 10, 2) - fits.ring_hz(found, 10) == pytest.approx(-20e6, rel=0, abs=1e-3)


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


def test_devices_finds_a_relative_include_in_the_run_folder(cells):
    (cells / "block.sp").write_text(".subckt block a y vdd vss\nxone a y vdd vss pair\n.ends\n")
    assert loop.devices(".include block.sp\nxa in out vdd 0 block\n", cells) == 4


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
# progress and command line
# ---------------------------------------------------------------------------
def test_watch_prints_every_ten_cycles(capsys):
    seen = loop.watch(TT, "settle", 25)
    for cycle in (5, 12, 12.5, 35, 60):
        seen(fits.FIRST_EDGE + cycle * fits.T_REF)
    lines = capsys.readouterr().out.strip().split("\n")
    assert [re.search(r"cycle (\d+) of at most 25", line)[1] for line in lines] == ["10", "20"]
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


@pytest.mark.parametrize("arguments", [[], ["--workers", "0"], ["--ratio", "30"]])
def test_main_without_a_usable_command_line_fails(monkeypatch, tmp_path, arguments):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if arguments:
        arguments = ["--out", str(tmp_path)] + arguments
    with pytest.raises(SystemExit) as stopped:
        loop.main(arguments)
    assert stopped.value.code == 2


# ---------------------------------------------------------------------------
# settling run's finer steps after a stop
# ---------------------------------------------------------------------------
def stopping_simulate(stops, calls):
    """A stand-in for loop.simulate whose first stops runs stop with "Timestep too small"."""
    def simulate(at, folder, deck, params, name, cycles):
        calls.append(float(params["tstep"]))
        (Path(folder) / "settle.log").write_text("stopped\n" if len(calls) <= stops else "ran\n")
        if len(calls) <= stops:
            raise spice.SimulationError("ngspice failed on settle.sp: doAnalyses: TRAN:  Timestep too small; "
                                        "time = 3.36536e-07, timestep = 2.5e-24: cause unrecorded.")
        return "", 1.0, 100
    return simulate


def test_finer_steps_after_the_bench_step():
    assert loop.finer_steps(2e-12) == [2e-12, 1.5e-12, 1e-12]
    assert loop.finer_steps(1e-12) == [1e-12]


@pytest.mark.parametrize("stops, used", [(0, 2e-12), (1, 1.5e-12), (2, 1e-12)])
def test_settle_run_repeats_a_stopped_run_at_a_finer_step(tmp_path, monkeypatch, stops, used):
    calls = []
    monkeypatch.setattr(loop, "simulate", stopping_simulate(stops, calls))
    found = fits.behavioural(PARAMETERS, COARSE[32], 1, 5, 31e-12, 32)
    result = loop.settle_run(TT, tmp_path, found, 10, 2837, 32, 2e-12)
    assert calls == [2e-12, 1.5e-12, 1e-12][:stops + 1]
    assert result["step"] == used and result["stopped"] == stops
    assert sorted(path.name for path in tmp_path.glob("settle_*ps.log")) == \
        sorted(f"settle_{size * 1e12:g}ps.log" for size in calls[:stops])


def test_settle_run_fails_when_every_step_stops(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "simulate", stopping_simulate(3, calls))
    found = fits.behavioural(PARAMETERS, COARSE[32], 1, 5, 31e-12, 32)
    with pytest.raises(LoopError, match="every largest step"):
        loop.settle_run(TT, tmp_path, found, 10, 2837, 32, 2e-12)
    assert len(calls) == 3


def test_settle_run_does_not_repeat_other_failures(tmp_path, monkeypatch):
    def simulate(at, folder, deck, params, name, cycles):
        raise spice.SimulationError("ngspice failed on settle.sp: singular matrix")
    monkeypatch.setattr(loop, "simulate", simulate)
    found = fits.behavioural(PARAMETERS, COARSE[32], 1, 5, 31e-12, 32)
    with pytest.raises(spice.SimulationError, match="singular"):
        loop.settle_run(TT, tmp_path, found, 10, 2837, 32, 2e-12)
