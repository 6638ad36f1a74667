# ---------------------------------------------------------------------------
# test_bench_div678.py  6/7/8 counter driver, known answers
# ---------------------------------------------------------------------------
import re

import pytest

from lickstart import model, spice
from lickstart.benches import div678

TT = spice.Corner("tt", "tt", 0.7, 25.0)
LOAD = {0: 2, 1: 1, 2: 0, 3: 0}


def held_state(start):
    """State held in standby: q2 is start2, q1 and q0 are the complement of start1 and start0."""
    return (start & 4) | (~start & 3)


def following(state, sel):
    return LOAD[sel] if state == 7 else state + 1


def first_div_edge(sel, start):
    """ck4 edge on which q2 first rises after release, found by stepping the counter."""
    state = held_state(start)
    for edge in range(1, 17):
        state, previous = following(state, sel), state
        if state >= 4 > previous:
            return edge
    raise AssertionError("q2 never rose")


def cycle_length(sel):
    state, edges = 4, 0
    while True:
        state, edges = following(state, sel), edges + 1
        if state == 4:
            return edges


def last_param(text, name):
    """The value of the .param that wins, the last one given for name."""
    return re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", text)[-1]


def log(**figures):
    return "\n".join(f"{name:<20}=  {value:.9e}" for name, value in figures.items()) + "\n"


def result(m0, modulus):
    return div678.Result(m0=m0, modulus=modulus, tcq_s=30e-12, power_w=0.1e-3)


# ---------------------------------------------------------------------------
# preset map
# ---------------------------------------------------------------------------
def test_first_edge_at_modulus_eight_is_start_plus_one():
    assert [div678.expected_m0(2, start) for start in range(8)] == [1, 2, 3, 4, 5, 6, 7, 8]
    assert [div678.expected_m0(3, start) for start in range(8)] == [1, 2, 3, 4, 5, 6, 7, 8]


def test_held_states_with_q2_set_skip_the_unused_states():
    assert [div678.expected_m0(0, start) for start in range(8)] == [1, 2, 3, 4, 3, 4, 5, 6]
    assert [div678.expected_m0(1, start) for start in range(8)] == [1, 2, 3, 4, 4, 5, 6, 7]


@pytest.mark.parametrize("sel", range(4))
def test_map_agrees_with_stepping_the_counter(sel):
    for start in range(8):
        assert div678.expected_m0(sel, start) == first_div_edge(sel, start), f"start {start}"


@pytest.mark.parametrize("sel", range(4))
def test_modulus_agrees_with_stepping_the_counter(sel):
    assert div678.MODULUS[sel] == cycle_length(sel)


@pytest.mark.parametrize("start", [8, -1])
def test_unknown_start_code_fails(start):
    with pytest.raises(ValueError):
        div678.expected_m0(2, start)


def test_unknown_select_fails():
    with pytest.raises((ValueError, KeyError)):
        div678.expected_m0(4, 0)


# ---------------------------------------------------------------------------
# count check
# ---------------------------------------------------------------------------
def test_right_count_passes():
    assert div678.counts_right(result(8, 8.0), 2, 7)
    assert div678.counts_right(result(6, 6.0), 0, 7)
    assert div678.counts_right(result(3, 7.004), 1, 2)


@pytest.mark.parametrize("m0", [5, 7])
def test_first_edge_one_off_fails(m0):
    assert not div678.counts_right(result(m0, 8.0), 2, 5)


@pytest.mark.parametrize("modulus", [4.0, 16.0, 7.0, 8.02, 7.98])
def test_wrong_modulus_fails(modulus):
    assert not div678.counts_right(result(6, modulus), 2, 5)


def test_map_of_modulus_eight_fails_at_modulus_six():
    assert not div678.counts_right(result(8, 6.0), 0, 7)


# ---------------------------------------------------------------------------
# log parsing
# ---------------------------------------------------------------------------
class Simulator:
    def __init__(self, text):
        self.log = text
        self.runs = []

    def run(self, body, folder, name, at, **options):
        self.runs.append((name, body))
        return self.log


@pytest.fixture
def simulator(monkeypatch):
    fake = Simulator(log(m0=3.0, modulus=7.0, tcq_ps=21.5, power_mw=0.125))
    monkeypatch.setattr(spice, "run", fake.run)
    return fake


def test_figures_in_si_units(simulator, tmp_path):
    measured = div678.measure(TT, tmp_path, 1, 2, 3e9)
    assert measured == div678.Result(m0=3, modulus=7.0, tcq_s=pytest.approx(21.5e-12), power_w=pytest.approx(0.125e-3))
    assert isinstance(measured.m0, int)


def test_settings_follow_the_deck_defaults(simulator, tmp_path):
    div678.measure(TT, tmp_path, 0, 6, 3e9)
    name, body = simulator.runs[0]
    assert name == "div678_sel0_start6_3ghz"
    assert (last_param(body, "sel"), last_param(body, "start"), last_param(body, "fck")) == ("0", "6", "3000000000.0")


def test_late_release_sets_the_gap_to_the_first_clock(simulator, tmp_path):
    div678.measure(TT, tmp_path, 2, 7, 2e9, ahead=2e-9)
    name, body = simulator.runs[0]
    assert name == "div678_sel2_start7_2ghz_2ns"
    assert last_param(body, "ahead") == "2e-09"


def test_default_release_keeps_the_deck_gap(simulator, tmp_path):
    div678.measure(TT, tmp_path, 2, 7)
    _, body = simulator.runs[0]
    assert last_param(body, "ahead") == "300p"


def test_fractional_edge_count_fails(simulator, tmp_path):
    simulator.log = log(m0=3.4, modulus=7.0, tcq_ps=21.5, power_mw=0.125)
    with pytest.raises(spice.SimulationError, match="whole edge count"):
        div678.measure(TT, tmp_path, 1, 2)


def test_missing_figure_fails(simulator, tmp_path):
    simulator.log = log(m0=3.0, modulus=7.0, power_mw=0.125)
    with pytest.raises(spice.SimulationError, match="tcq_ps"):
        div678.measure(TT, tmp_path, 1, 2)


def test_failed_measure_fails(simulator, tmp_path):
    simulator.log = ("Error: measure  t_div2_s  when(WHEN) : out of interval\n"
                     + log(m0=3.0, modulus=7.0, tcq_ps=21.5, power_mw=0.125))
    with pytest.raises(spice.SimulationError, match="t_div2_s"):
        div678.measure(TT, tmp_path, 1, 2)


@pytest.mark.parametrize("sel, start", [(4, 0), (0, 8), (2, -1)])
def test_unknown_setting_fails_before_a_run(simulator, tmp_path, sel, start):
    with pytest.raises(ValueError):
        div678.measure(TT, tmp_path, sel, start)
    assert not simulator.runs


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------
def printed(monkeypatch, capsys, tmp_path, counter):
    monkeypatch.setattr(div678, "measure", counter)
    code = div678.main(["--corner", "tt", "--out", str(tmp_path)])
    return code, spice.values(capsys.readouterr().out)


def right_counter(at, folder, sel, start, fck=div678.F_USE, ahead=None):
    return div678.Result(div678.expected_m0(sel, start), float(div678.MODULUS[sel]), 25e-12 + start * 1e-12, 0.2e-3)


def test_right_counter_prints_its_map_and_moduli(monkeypatch, capsys, tmp_path):
    code, figures = printed(monkeypatch, capsys, tmp_path, right_counter)
    assert code == 0
    assert [figures[f"m0_sel2_start{start}"] for start in range(8)] == [1, 2, 3, 4, 5, 6, 7, 8]
    assert [figures[f"m0_sel1_start{start}"] for start in range(8)] == [1, 2, 3, 4, 4, 5, 6, 7]
    assert [figures[f"m0_sel0_start{start}"] for start in range(8)] == [1, 2, 3, 4, 3, 4, 5, 6]
    assert figures["first_edge_misses"] == 0
    assert (figures["modulus_sel0"], figures["modulus_sel1"], figures["modulus_sel2"]) == (6, 7, 8)
    assert figures["tcq_ps"] == pytest.approx(25.0)
    assert figures["power_mw"] == pytest.approx(0.2)
    assert figures["map_ok"] == 1 and figures["counts_3ghz_ok"] == 1
    assert figures["late_release_ok"] == 1


def test_every_start_is_measured_at_every_modulus(monkeypatch, capsys, tmp_path):
    settings = []

    def counter(at, folder, sel, start, fck=div678.F_USE, ahead=None):
        if fck == div678.F_USE and ahead is None:
            settings.append((sel, start))
        return right_counter(at, folder, sel, start, fck, ahead)

    printed(monkeypatch, capsys, tmp_path, counter)
    assert sorted(settings) == [(sel, start) for sel in (0, 1, 2) for start in range(8)]


def test_wrong_preset_clears_map_ok(monkeypatch, capsys, tmp_path):
    def counter(at, folder, sel, start, fck=div678.F_USE, ahead=None):
        found = right_counter(at, folder, sel, start, fck)
        return div678.Result(4 if start == 5 and sel == 2 else found.m0, found.modulus, found.tcq_s, found.power_w)

    _, figures = printed(monkeypatch, capsys, tmp_path, counter)
    assert figures["first_edge_misses"] == 1
    assert figures["map_ok"] == 0
    assert figures["counts_3ghz_ok"] == 1


def test_table_of_start_plus_one_at_every_modulus_counts_each_skipped_start(monkeypatch, capsys, tmp_path):
    """The table that the model and the sequencer assumed before: starts 4 to 7 at moduli 6 and 7 miss."""
    def counter(at, folder, sel, start, fck=div678.F_USE, ahead=None):
        found = right_counter(at, folder, sel, start, fck)
        return div678.Result(start + 1, found.modulus, found.tcq_s, found.power_w)

    code, figures = printed(monkeypatch, capsys, tmp_path, counter)
    assert code == 0
    assert figures["first_edge_misses"] == 8
    assert figures["map_ok"] == 0
    assert [figures[f"m0_sel0_start{start}"] for start in range(8)] == [1, 2, 3, 4, 5, 6, 7, 8]


@pytest.mark.parametrize("table, misses", [
    ({(0, 4): 3, (1, 4): 4, (2, 4): 5}, 0),
    ({(0, 4): 5, (1, 4): 4, (2, 4): 5}, 1),
    ({(0, 5): 6, (0, 6): 7, (1, 7): 8, (2, 7): 8}, 3),
    ({}, 0),
])
def test_first_edge_misses_against_the_model(table, misses):
    assert div678.first_edge_misses(table) == misses


def test_first_edge_misses_follow_the_model_table():
    table = {(sel, start): model.first_quarter(start, div678.MODULUS[sel]) for sel in (0, 1, 2) for start in range(8)}
    assert div678.first_edge_misses(table) == 0


def test_miscount_at_three_gigahertz_clears_counts_ok(monkeypatch, capsys, tmp_path):
    def counter(at, folder, sel, start, fck=div678.F_USE, ahead=None):
        found = right_counter(at, folder, sel, start, fck)
        slow = fck == div678.F_MAX and sel == 0
        return div678.Result(found.m0, 7.0 if slow else found.modulus, found.tcq_s, found.power_w)

    _, figures = printed(monkeypatch, capsys, tmp_path, counter)
    assert figures["map_ok"] == 1
    assert figures["counts_3ghz_ok"] == 0


@pytest.mark.parametrize("lost", div678.LATE_STARTS)
def test_held_state_lost_before_a_late_first_clock_clears_late_release_ok(monkeypatch, capsys, tmp_path, lost):
    def counter(at, folder, sel, start, fck=div678.F_USE, ahead=None):
        found = right_counter(at, folder, sel, start, fck)
        if ahead is not None and start == lost:
            return div678.Result(found.m0 + 1, found.modulus, found.tcq_s, found.power_w)
        return found

    _, figures = printed(monkeypatch, capsys, tmp_path, counter)
    assert figures["map_ok"] == 1 and figures["counts_3ghz_ok"] == 1
    assert figures["late_release_ok"] == 0


def test_late_release_covers_both_levels_of_every_flip_flop():
    first, second = (held_state(start) for start in div678.LATE_STARTS)
    assert first ^ second == 0b111


def test_failed_run_returns_an_error(monkeypatch, capsys, tmp_path):
    def counter(at, folder, sel, start, fck=div678.F_USE, ahead=None):
        raise spice.SimulationError("ngspice failed")

    code, figures = printed(monkeypatch, capsys, tmp_path, counter)
    assert code == 1
    assert figures == {}
