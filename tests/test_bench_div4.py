# ---------------------------------------------------------------------------
# test_bench_div4.py  divide-by-4 driver, known answers
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from lickstart import spice
from lickstart.benches import div4

TT = spice.Corner("tt", "tt", 0.7, 25.0)

# ngspice's lines for a when measure that finds no crossing, with a param that uses it
NO_Q_EDGE = """
  Measurements for Transient Analysis

Error: measure  q_rise1_s  when(WHEN) : out of interval
 .meas tran q_rise1_s   when v(q)=vmid   rise=1  td={tlook} failed!

Netlist line no. 61:
Undefined parameter [q_rise1_s]
Netlist line no. 61:
 Expression err: floor((q_rise1_s - ck_rise1_s)/ck_period_s) + 1}
Netlist line no. 61:
Cannot compute substitute
k0                  =   failed
"""


def last_param(text, name):
    """The value of the .param that wins, the last one given for name."""
    return re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", text)[-1]


def log(**figures):
    return "\n".join(f"{name:<20}=  {value:.9e}" for name, value in figures.items()) + "\n"


def result(start, modulus=4.0, duty=50.0, tcq=20e-12, first=21e-12, power=0.3e-3):
    return div4.Result(k0=start + 1, tcq_s=tcq, power_w=power, tcq_first_s=first, modulus=modulus, duty_pct=duty)


# ---------------------------------------------------------------------------
# division check
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("start", div4.CODES)
def test_clean_division_passes(start):
    assert div4.divides(result(start), start)
    assert div4.divides(result(start, modulus=4.0005, duty=41.0), start)
    assert div4.divides(result(start, duty=59.0), start)


@pytest.mark.parametrize("k0", [1, 3])
def test_first_edge_one_off_fails(k0):
    assert not div4.divides(div4.Result(k0, 20e-12, 0.3e-3, 21e-12, 4.0, 50.0), 1)


@pytest.mark.parametrize("modulus", [2.0, 8.0, 3.0, 4.002, 3.998])
def test_wrong_modulus_fails(modulus):
    assert not div4.divides(result(0, modulus=modulus), 0)


@pytest.mark.parametrize("duty", [39.9, 60.1, 25.0, 75.0])
def test_duty_cycle_out_of_band_fails(duty):
    assert not div4.divides(result(0, duty=duty), 0)


# ---------------------------------------------------------------------------
# setup search
# ---------------------------------------------------------------------------
def divider(thresholds, slip=3e-12, slip_scale=0.3e-12, no_edge_below=None):
    """A divider that counts the right edge once setup reaches its threshold, with a first edge
    that comes late by slip * exp(-margin / slip_scale) near it."""
    calls = []

    def measure(at, folder, start, freq_hz, setup_s=div4.SETUP, standby_s=div4.SHORT_STANDBY):
        calls.append((start, setup_s))
        if no_edge_below is not None and setup_s < no_edge_below:
            raise div4.NoOutput(f"start {start}: no q edge")
        margin = setup_s - thresholds[start]
        base = 18e-12 + start * 0.5e-12
        if margin < 0:
            return div4.Result(start + 2, 20e-12, 0.3e-3, base, 4.0, 50.0)
        return div4.Result(start + 1, 20e-12, 0.3e-3, base + slip * math.exp(-margin / slip_scale), 4.0, 50.0)

    measure.calls = calls
    return measure


# With a 7.3 ps threshold the first edge slips by 1 ps at 7.3 + 0.3 ln 3 = 7.63 ps of setup. The
# bisection grid of 60/128 ps then returns 7.96875 ps, or 7.5 ps if only the edge count were judged.
@pytest.mark.parametrize("hardest", div4.CODES)
def test_setup_is_set_by_the_hardest_start_code(monkeypatch, tmp_path, hardest):
    thresholds = {start: -5e-12 + start * 1e-12 for start in div4.CODES}
    thresholds[hardest] = 7.3e-12
    monkeypatch.setattr(div4, "measure", divider(thresholds))
    assert div4.setup_time(TT, tmp_path) == pytest.approx(7.96875e-12)


def test_small_slip_leaves_the_edge_count_to_decide(monkeypatch, tmp_path):
    monkeypatch.setattr(div4, "measure", divider({start: 7.3e-12 for start in div4.CODES}, slip=0.5e-12))
    assert div4.setup_time(TT, tmp_path) == pytest.approx(7.5e-12)


def test_release_without_a_q_edge_is_a_failed_release(monkeypatch, tmp_path):
    thresholds = {start: 7.3e-12 for start in div4.CODES}
    monkeypatch.setattr(div4, "measure", divider(thresholds, no_edge_below=0.0))
    assert div4.setup_time(TT, tmp_path) == pytest.approx(7.96875e-12)


def test_reference_edges_come_from_an_ample_setup(monkeypatch, tmp_path):
    measure = divider({start: 0.0 for start in div4.CODES})
    monkeypatch.setattr(div4, "measure", measure)
    div4.setup_time(TT, tmp_path)
    assert measure.calls[:4] == [(start, div4.AMPLE_SETUP) for start in div4.CODES]


def test_clean_release_at_the_early_bound_is_returned(monkeypatch, tmp_path):
    monkeypatch.setattr(div4, "measure", divider({start: -40e-12 for start in div4.CODES}))
    assert div4.setup_time(TT, tmp_path) == div4.SETUP_BOUNDS[0]


def test_no_clean_release_at_the_late_bound_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(div4, "measure", divider({0: 0.0, 1: 0.0, 2: 35e-12, 3: 0.0}))
    with pytest.raises(spice.SimulationError, match="no clean release"):
        div4.setup_time(TT, tmp_path)


def test_first_edge_earlier_than_the_reference_is_clean(monkeypatch, tmp_path):
    reference = {start: 20e-12 for start in div4.CODES}
    monkeypatch.setattr(div4, "measure", lambda at, folder, start, freq_hz, setup_s: result(start, first=15e-12))
    assert div4.releases(TT, tmp_path, 0.0, reference)
    monkeypatch.setattr(div4, "measure", lambda at, folder, start, freq_hz, setup_s: result(start, first=21.5e-12))
    assert not div4.releases(TT, tmp_path, 0.0, reference)


# ---------------------------------------------------------------------------
# one release
# ---------------------------------------------------------------------------
FIGURES = {"k0": 3.0, "tcq_ps": 19.25, "tcq_first_ps": 20.5, "power_mw": 0.31, "modulus": 4.0, "duty_pct": 49.2}


@pytest.fixture
def ngspice(fake_ngspice):
    """ngspice printing the log of FIGURES."""
    return fake_ngspice(log(**FIGURES))


def test_release_in_si_units(ngspice, tmp_path):
    measured = div4.measure(TT, tmp_path / "run", 2, 8e9, setup_s=-4e-12)
    assert measured == div4.Result(k0=3, tcq_s=pytest.approx(19.25e-12), power_w=pytest.approx(0.31e-3),
                                   tcq_first_s=pytest.approx(20.5e-12), modulus=4.0, duty_pct=49.2)
    assert isinstance(measured.k0, int)


def test_release_settings_follow_the_deck_defaults(ngspice, tmp_path):
    div4.measure(TT, tmp_path / "run", 2, 10e9, setup_s=-4e-12, standby_s=20e-9)
    deck = ngspice.decks[0]
    assert [last_param(deck, name) for name in ("start", "freq", "setup", "tstandby")] == ["2", "1e+10", "-4e-12", "2e-08"]


def test_missing_figure_fails(ngspice, tmp_path):
    ngspice.log = log(**{name: value for name, value in FIGURES.items() if name != "duty_pct"})
    with pytest.raises(spice.SimulationError, match="duty_pct"):
        div4.measure(TT, tmp_path / "run", 0, 8e9)


def test_aborted_run_is_not_taken_for_a_missing_edge(ngspice, tmp_path):
    ngspice.log = "Error: Transient op failed, timestep too small\n" + NO_Q_EDGE
    with pytest.raises(spice.SimulationError) as raised:
        div4.measure(TT, tmp_path / "run", 0, 8e9)
    assert not isinstance(raised.value, div4.NoOutput)


def test_release_without_a_q_edge_is_no_output(ngspice, tmp_path):
    ngspice.log = NO_Q_EDGE
    with pytest.raises(div4.NoOutput):
        div4.measure(TT, tmp_path / "run", 0, 12e9)


def test_unknown_start_code_fails_before_a_run(ngspice, tmp_path):
    for start in (4, -1):
        with pytest.raises(ValueError):
            div4.measure(TT, tmp_path / "run", start, 8e9)
    assert not ngspice.decks


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------
def printed(monkeypatch, capsys, tmp_path, measure, setup=6.5e-12):
    monkeypatch.setattr(div4, "measure", measure)
    monkeypatch.setattr(div4, "setup_time", lambda at, folder: setup)
    code = div4.main(["--corner", "tt", "--out", str(tmp_path)])
    return code, spice.values(capsys.readouterr().out)


def shifted(shifts, fast=None):
    def measure(at, folder, start, freq_hz, setup_s=div4.SETUP, standby_s=div4.SHORT_STANDBY):
        if freq_hz == div4.HIGHEST_HZ["tt"] and fast:
            return fast(start)
        return result(start, tcq=20e-12 + start * 1e-12, first=20e-12 + start * 1e-12 + shifts[start],
                      power=0.3e-3 + start * 0.01e-3)
    return measure


def test_nominal_figures(monkeypatch, capsys, tmp_path):
    code, figures = printed(monkeypatch, capsys, tmp_path, shifted({0: 0.5e-12, 1: 1e-12, 2: 0.2e-12, 3: 0.0}))
    assert code == 0
    assert [figures[f"k0_start{start}"] for start in div4.CODES] == [1, 2, 3, 4]
    assert figures["tcq_ps"] == pytest.approx(20.0)
    assert figures["setup_ps"] == pytest.approx(6.5)
    assert figures["power_mw"] == pytest.approx(0.3)
    assert figures["f_max_ghz"] == pytest.approx(div4.HIGHEST_HZ["tt"] / 1e9)
    assert figures["divides_max"] == 1


@pytest.mark.parametrize("shifts", [{0: 0.5e-12, 1: 3e-12, 2: 1e-12, 3: 0.0},
                                    {0: 0.5e-12, 1: 1e-12, 2: 3e-12, 3: 0.0}])
def test_first_shift_is_the_latest_first_edge_in_either_order(monkeypatch, capsys, tmp_path, shifts):
    _, figures = printed(monkeypatch, capsys, tmp_path, shifted(shifts))
    assert figures["first_shift_ps"] == pytest.approx(3.0)


@pytest.mark.parametrize("shifts", [{0: 0.5e-12, 1: -3e-12, 2: 1e-12, 3: 0.0},
                                    {0: 0.5e-12, 1: 1e-12, 2: -3e-12, 3: 0.0}])
def test_first_shift_is_the_one_furthest_from_zero(monkeypatch, capsys, tmp_path, shifts):
    _, figures = printed(monkeypatch, capsys, tmp_path, shifted(shifts))
    assert figures["first_shift_ps"] == pytest.approx(-3.0)


def test_start_code_without_output_at_top_speed_clears_divides_max(monkeypatch, capsys, tmp_path):
    def fast(start):
        if start == 2:
            raise div4.NoOutput("start 2: q made no edge")
        return result(start)

    code, figures = printed(monkeypatch, capsys, tmp_path, shifted({start: 0.0 for start in div4.CODES}, fast))
    assert code == 0
    assert figures["divides_max"] == 0


def test_halving_at_top_speed_clears_divides_max(monkeypatch, capsys, tmp_path):
    fast = lambda start: result(start, modulus=2.0 if start == 3 else 4.0)
    _, figures = printed(monkeypatch, capsys, tmp_path, shifted({start: 0.0 for start in div4.CODES}, fast))
    assert figures["divides_max"] == 0


def test_failed_run_returns_an_error(monkeypatch, capsys, tmp_path):
    def measure(*args, **options):
        raise spice.SimulationError("ngspice failed")

    code, figures = printed(monkeypatch, capsys, tmp_path, measure)
    assert code == 1
    assert figures == {}
