# ---------------------------------------------------------------------------
# test_bench_ring.py  ring driver sweep on a model ring
# ---------------------------------------------------------------------------
import csv
import re
from pathlib import Path

import pytest

from lickstart import spice
from lickstart.benches import ring

TT = spice.Corner("tt", "tt", 0.7, 25.0)
PROP_UNITS = {0: 0.0, 1: 0.25, 2: 1.0, 3: 1.25}

# model ring, periods in ps
BASE      = 100.2
COARSE    = 0.4
CARRY     = 1.0       # extra period from code 64 up, so the largest step is 63 to 64
FINE      = 0.0375

MISSING_EDGE = ("Error: measure  last_s  when(WHEN) : out of interval\n"
                " .meas tran last_s when v(ck)=vmid rise={nset+nwin} failed!\n"
                "Netlist line no. 225:\nUndefined parameter [last_s]\n")


def model_period(coarse, fine, prop, bulge=0.0):
    """Period in ps. bulge bows the coarse curve between the measured codes 32 and 63."""
    period = BASE + COARSE * coarse + CARRY * (coarse >= 64) + FINE * (fine + PROP_UNITS[prop])
    if 32 <= coarse <= 63:
        period += bulge * (coarse - 32) * (63 - coarse)
    return period


class ModelRing:
    def __init__(self, bulge=0.0, base=BASE):
        self.bulge = bulge
        self.shift = base - BASE
        self.calls = []

    def period(self, coarse, fine, prop):
        return model_period(coarse, fine, prop, self.bulge) + self.shift

    def measure(self, at, folder, coarse, fine, prop, period_s=ring.SLOWEST_PERIOD_S, window=ring.WINDOW_EDGES):
        ring.check_codes(coarse, fine, prop)
        period = self.period(coarse, fine, prop) * 1e-12
        self.calls.append(((coarse, fine, prop, window), period_s, period))
        return {"freq_hz": 1 / period,
                "start_delay_s": (20 + 0.01 * coarse) * 1e-12,
                "first_period_s": period + 2e-12,
                "settled_period_s": period,
                "start_phase_error_s": -3.5e-12,
                "duty_pct": 50 + coarse / 100 + fine / 1000,
                "power_w": (1 + coarse / 1000 + fine / 10000) * 1e-3}


def swept(monkeypatch, tmp_path, model):
    monkeypatch.setattr(ring, "measure", model.measure)
    return ring.sweep(TT, tmp_path)


# ---------------------------------------------------------------------------
# figures from the tuning curve
# ---------------------------------------------------------------------------
def test_range_ends(monkeypatch, tmp_path):
    figures, _ = swept(monkeypatch, tmp_path, ModelRing())
    assert figures["f_high_ghz"] == pytest.approx(1e3 / 100.2)
    assert figures["f_low_ghz"] == pytest.approx(1e3 / 154.446875)


def test_largest_coarse_step_at_the_carry(monkeypatch, tmp_path):
    figures, _ = swept(monkeypatch, tmp_path, ModelRing())
    assert figures["coarse_step_max_code"] == 63
    assert figures["coarse_step_max_pct"] == pytest.approx(2 * 1.4 / (125.4 + 126.8) * 100)


def test_fine_range_and_overlap_at_the_carry(monkeypatch, tmp_path):
    figures, _ = swept(monkeypatch, tmp_path, ModelRing())
    fine_range = 2 * 2.4 / (125.4 + 127.8)
    assert figures["fine_range_pct"] == pytest.approx(fine_range * 100)
    assert figures["fine_over_coarse"] == pytest.approx(fine_range / (2 * 1.4 / (125.4 + 126.8)))


def test_nominal_code_and_its_release(monkeypatch, tmp_path):
    figures, _ = swept(monkeypatch, tmp_path, ModelRing())
    assert figures["nominal_code"] == 59
    assert figures["nominal_ghz"] == pytest.approx(8.0)
    assert figures["first_period_error_ps"] == pytest.approx(2.0)
    assert figures["start_phase_error_ps"] == pytest.approx(-3.5)
    assert figures["start_delay_ps"] == pytest.approx(20.59)
    assert figures["duty_pct"] == pytest.approx(50.622)
    assert figures["power_mw"] == pytest.approx(1.0622)


def test_fine_unit_and_proportional_elements(monkeypatch, tmp_path):
    figures, _ = swept(monkeypatch, tmp_path, ModelRing())
    assert figures["fine_unit_pct"] == pytest.approx((1 / 123.8 - 1 / 126.2) / 64 * 125 * 100)
    assert figures["fine_unit_pct"] == pytest.approx(0.03, rel=1e-3)
    assert figures["prop0_units"] == pytest.approx(0.25, rel=1e-3)
    assert figures["prop1_units"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("bulge, candidate, nominal", [(0.003, 59, 58), (-0.003, 59, 60)])
def test_neighbour_code_on_either_side(monkeypatch, tmp_path, bulge, candidate, nominal):
    model = ModelRing(bulge)
    figures, runs = swept(monkeypatch, tmp_path, model)
    closest = min(range(ring.COARSE_MAX + 1), key=lambda code: abs(1e3 / model.period(code, 32, 0) - 8.0))
    assert closest == nominal
    assert figures["nominal_code"] == nominal
    assert (candidate, ring.FINE_MAX // 2, 0, ring.WINDOW_EDGES) in runs
    assert figures["nominal_ghz"] == pytest.approx(1e3 / model.period(nominal, 32, 0))


def test_target_outside_the_range_fails(monkeypatch, tmp_path):
    with pytest.raises(ValueError, match="outside the measured curve"):
        swept(monkeypatch, tmp_path, ModelRing(base=60.0))


# ---------------------------------------------------------------------------
# runs of the sweep
# ---------------------------------------------------------------------------
def test_each_setting_is_released_once(monkeypatch, tmp_path):
    model = ModelRing()
    _, runs = swept(monkeypatch, tmp_path, model)
    settings = [setting for setting, _, _ in model.calls]
    assert len(settings) == len(set(settings)) == len(runs) == 23
    for prop in range(3):
        assert (59, 32, prop, ring.PROP_WINDOW_EDGES) in runs


def test_period_guesses_are_near_the_period(monkeypatch, tmp_path):
    model = ModelRing()
    swept(monkeypatch, tmp_path, model)
    for setting, guess, period in model.calls:
        assert 0.75 < guess / period < 1.3, setting


def test_curve_file(tmp_path):
    runs = {(59, 32, 0, 8): {"freq_hz": 8.0e9, "duty_pct": 50.1234, "power_w": 1.5e-3},
            (0, 0, 0, 8): {"freq_hz": 9.98e9, "duty_pct": 49.5, "power_w": 1.2e-3}}
    ring.write_curve(tmp_path / "tuning.csv", runs)
    with open(tmp_path / "tuning.csv", newline="") as stream:
        rows = list(csv.reader(stream))
    assert rows == [["coarse", "fine", "prop", "window", "freq_ghz", "duty_pct", "power_mw"],
                    ["0", "0", "0", "8", "9.980000", "49.500", "1.2000"],
                    ["59", "32", "0", "8", "8.000000", "50.123", "1.5000"]]


# ---------------------------------------------------------------------------
# one release
# ---------------------------------------------------------------------------
FIGURES = {"freq_ghz": 8.0, "start_delay_ps": 21.0, "first_period_ps": 127.0, "settled_period_ps": 125.0,
           "start_phase_error_ps": -1.5, "duty_pct": 49.8, "power_mw": 1.1}


class Releases:
    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.params = []

    def simulate(self, at, folder, name, params):
        self.params.append(dict(params))
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


def test_release_in_si_units(monkeypatch, tmp_path):
    releases = Releases([FIGURES])
    monkeypatch.setattr(ring, "simulate", releases.simulate)
    measured = ring.measure(TT, tmp_path, 59, 32, 0, 125e-12)
    assert measured == {"freq_hz": pytest.approx(8e9), "start_delay_s": pytest.approx(21e-12),
                        "first_period_s": pytest.approx(127e-12), "settled_period_s": pytest.approx(125e-12),
                        "start_phase_error_s": pytest.approx(-1.5e-12), "duty_pct": 49.8,
                        "power_w": pytest.approx(1.1e-3)}
    assert releases.params[0]["tstop"] == pytest.approx(100e-12 + 14 * 125e-12 * 1.15)
    assert (releases.params[0]["coarse"], releases.params[0]["nfine"], releases.params[0]["prop"]) == (59, 32, 0)


def test_short_run_is_repeated_at_the_slowest_period(monkeypatch, tmp_path):
    releases = Releases([ring.TooFewEdges("no edge for last_s"), FIGURES])
    monkeypatch.setattr(ring, "simulate", releases.simulate)
    ring.measure(TT, tmp_path, 59, 32, 0, 100e-12, window=24)
    assert [params["tstop"] for params in releases.params] == [
        pytest.approx(100e-12 + 30 * 115e-12), pytest.approx(100e-12 + 30 * 300e-12)]
    assert releases.params[1]["nwin"] == 24


def test_second_short_run_fails(monkeypatch, tmp_path):
    releases = Releases([ring.TooFewEdges("no edge"), ring.TooFewEdges("no edge")])
    monkeypatch.setattr(ring, "simulate", releases.simulate)
    with pytest.raises(ring.TooFewEdges):
        ring.measure(TT, tmp_path, 59, 32, 0, 125e-12)


def test_failed_run_is_not_repeated(monkeypatch, tmp_path):
    releases = Releases([spice.SimulationError("timestep too small"), FIGURES])
    monkeypatch.setattr(ring, "simulate", releases.simulate)
    with pytest.raises(spice.SimulationError, match="timestep"):
        ring.measure(TT, tmp_path, 59, 32, 0, 125e-12)
    assert len(releases.params) == 1


def test_release_takes_the_step(monkeypatch, tmp_path):
    releases = Releases([FIGURES, FIGURES])
    monkeypatch.setattr(ring, "simulate", releases.simulate)
    ring.measure(TT, tmp_path, 59, 32, 0, 125e-12)
    ring.measure(TT, tmp_path, 59, 32, 0, 125e-12, step=2e-12)
    assert [params["tstep"] for params in releases.params] == [1e-12, 2e-12]
    assert re.search(r"(?m)^\.param\s+tstep\s*=\s*1p\s*$", ring.DECK.read_text())


def test_release_step_reaches_the_deck(ngspice, tmp_path):
    ring.measure(TT, tmp_path / "run", 59, 32, 0, 125e-12, step=2e-12)
    ring.measure(TT, tmp_path / "run", 59, 32, 0, 125e-12)
    assert [last_param(deck, "tstep") for deck in ngspice.decks] == ["2e-12", "1e-12"]
    assert sorted(path.name for path in (tmp_path / "run").glob("*.sp")) == ["c59_f32_p0.sp", "c59_f32_p0_s2.sp"]


def test_unknown_code_fails_before_a_run(monkeypatch, tmp_path):
    releases = Releases([FIGURES])
    monkeypatch.setattr(ring, "simulate", releases.simulate)
    with pytest.raises(ValueError):
        ring.measure(TT, tmp_path, 128, 0, 0)
    assert not releases.params


# ---------------------------------------------------------------------------
# ngspice logs
# ---------------------------------------------------------------------------
def last_param(text, name):
    """The value of the .param that wins, the last one given for name."""
    return re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", text)[-1]


def log(**figures):
    return "\n".join(f"{name:<20}=  {value:.9e}" for name, value in figures.items()) + "\n"


@pytest.fixture
def ngspice(fake_ngspice):
    """ngspice printing the log of FIGURES."""
    return fake_ngspice(log(**FIGURES))


def test_figures_from_a_log(ngspice, tmp_path):
    figures = ring.simulate(TT, tmp_path / "run", "c59_f32_p0", {"coarse": 59, "nfine": 32})
    assert figures["freq_ghz"] == 8.0 and figures["start_phase_error_ps"] == -1.5
    assert (last_param(ngspice.decks[0], "coarse"), last_param(ngspice.decks[0], "nfine")) == ("59", "32")


def test_missing_edge_in_a_finished_run_is_too_few_edges(ngspice, tmp_path):
    ngspice.log = MISSING_EDGE + log(**FIGURES)
    with pytest.raises(ring.TooFewEdges, match="last_s"):
        ring.simulate(TT, tmp_path / "run", "c59_f32_p0", {"coarse": 59})


def test_missing_edge_in_an_aborted_run_is_a_failure(ngspice, tmp_path):
    ngspice.log = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10\n" + MISSING_EDGE
    with pytest.raises(spice.SimulationError) as raised:
        ring.simulate(TT, tmp_path / "run", "c59_f32_p0", {"coarse": 59})
    assert not isinstance(raised.value, ring.TooFewEdges)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_figure_fails(ngspice, tmp_path, name):
    ngspice.log = log(**{key: value for key, value in FIGURES.items() if key != name})
    with pytest.raises(spice.SimulationError, match=f"printed no {name}"):
        ring.simulate(TT, tmp_path / "run", "c59_f32_p0", {"coarse": 59})
