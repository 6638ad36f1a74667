# ---------------------------------------------------------------------------
# test_bench_ring.py  ring driver sweep on a model ring
# ---------------------------------------------------------------------------
import csv
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lickstart import measure, spice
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
    def __init__(self, bulge=0.0, base=BASE, slope=COARSE):
        self.bulge = bulge
        self.shift = base - BASE
        self.slope = slope - COARSE
        self.extra = {}
        self.calls = []
        self.sweeps = []

    def period(self, coarse, fine, prop):
        """extra {code: ps} lengthens the period from that code up, a larger step to it."""
        added = sum(value for code, value in self.extra.items() if coarse >= code)
        return model_period(coarse, fine, prop, self.bulge) + self.shift + self.slope * coarse + added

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


    def band_sweep(self, at, folder, first, ncodes, step=ring.BAND_STEP):
        self.sweeps.append((first, ncodes))
        return {(coarse, fine): 1e12 / self.period(coarse, fine, 0) for coarse, fine in ring.band_slots(first, ncodes)}


def swept(monkeypatch, tmp_path, model):
    """Figures and releases of the sweep on the model ring."""
    figures, runs, _ = swept_bands(monkeypatch, tmp_path, model)
    return figures, runs


def swept_bands(monkeypatch, tmp_path, model):
    monkeypatch.setattr(ring, "measure", model.measure)
    monkeypatch.setattr(ring, "band_sweep", model.band_sweep)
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
    with pytest.raises(ValueError, match="no coarse code's band meets 6.0 to 8.0 GHz"):
        swept(monkeypatch, tmp_path, ModelRing(base=60.0))


# ---------------------------------------------------------------------------
# runs of the sweep
# ---------------------------------------------------------------------------
def test_each_setting_is_released_once(monkeypatch, tmp_path):
    model = ModelRing()
    _, runs = swept(monkeypatch, tmp_path, model)
    settings = [setting for setting, _, _ in model.calls]
    assert len(settings) == len(set(settings)) == len(runs) == 24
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
# band sweep
# ---------------------------------------------------------------------------
def model_curve(model):
    codes = ring.STEP_CODES + ring.CURVE_CODES
    return {code: 1e12 / model.period(code, 0, 0) for code in codes}


def test_band_slots_hold_each_code_at_both_fine_ends_then_the_next_code():
    assert ring.band_slots(50, 2) == [(50, 0), (50, 64), (51, 0), (51, 64), (52, 0)]


def test_slot_frequency_from_the_edges_after_the_skip():
    start, slot, skip = ring.BAND_START_S, ring.BAND_SLOT_S, ring.BAND_SKIP_S
    first = [start + 0.05e-9 + k * 125e-12 for k in range(9)]             # 8.0 GHz, the first three skipped
    second = [start + slot + skip + 0.01e-9 + k * 160e-12 for k in range(5)]
    found = ring.slot_frequencies(first + second, [(3, 0), (3, 64)])
    assert found == {(3, 0): pytest.approx(8e9), (3, 64): pytest.approx(6.25e9)}


def test_slot_with_too_few_edges_fails():
    start, slot = ring.BAND_START_S, ring.BAND_SLOT_S
    rises = [start + 0.5e-9 + k * 125e-12 for k in range(5)] + [start + slot + 0.5e-9, start + slot + 0.6e-9]
    with pytest.raises(spice.SimulationError, match="2 ck edges at coarse 3, fine 64"):
        ring.slot_frequencies(rises, [(3, 0), (3, 64)])


def test_band_span_from_the_curve():
    # 8 GHz / 0.97 is a period of 121.25 ps, reached at code 53; 6 GHz is below code 127, so the span stops at 126
    assert ring.band_span(model_curve(ModelRing())) == (51, 126)


def steep():
    """A model ring whose bands meet 6.0 to 8.0 GHz from code 38 to code 109."""
    return ModelRing(slope=0.6)


def test_band_span_ends_past_the_low_end_of_the_range():
    assert ring.band_span(model_curve(steep())) == (34, 111)


def test_band_span_needs_both_curve_ends():
    curve = model_curve(ModelRing())
    del curve[ring.COARSE_MAX]
    with pytest.raises(ValueError, match="coarse 0 and 127"):
        ring.band_span(curve)


def test_band_span_outside_the_range_fails():
    with pytest.raises(ValueError, match="no coarse code's band meets"):
        ring.band_span(model_curve(ModelRing(base=200.0)))


def test_band_chunks_cover_the_span_in_consecutive_runs():
    assert ring.band_chunks(51, 126, 3) == [(51, 26), (77, 26), (103, 24)]
    assert ring.band_chunks(10, 11, 3) == [(10, 1), (11, 1)]
    with pytest.raises(ValueError):
        ring.band_chunks(60, 127)


def test_sweeps_run_the_chunks_of_the_span(monkeypatch, tmp_path):
    model = ModelRing()
    swept(monkeypatch, tmp_path, model)
    assert sorted(model.sweeps) == ring.band_chunks(51, 126)


def test_overlap_is_the_tightest_band_in_the_range(monkeypatch, tmp_path):
    model = ModelRing()
    model.extra = {91: 1.2}                           # 1.6 ps from code 90 to 91 against 1.4 at the carry
    figures, _, (bands, inside) = swept_bands(monkeypatch, tmp_path, model)
    top, bottom, below = (1e3 / model.period(code, fine, 0) for code, fine in ((90, 0), (90, 64), (91, 0)))
    fine_range, step = ring.relative_step(top, bottom), ring.relative_step(top, below)
    assert figures["fine_over_coarse_code"] == 90
    assert figures["fine_over_coarse"] == pytest.approx(fine_range / step)
    assert figures["band_fine_range_pct"] == pytest.approx(fine_range * 100)
    assert figures["band_step_pct"] == pytest.approx(step * 100)
    assert figures["coarse_step_max_code"] == 63      # the releases' curve holds no code 90 and 91
    assert bands[90][2:] == (pytest.approx(fine_range), pytest.approx(step))
    assert inside == ring.bands_in_range(bands)


def test_largest_step_above_the_range_is_not_the_overlap(monkeypatch, tmp_path):
    model = ModelRing()
    model.extra = {16: 2.0}                           # the largest step, from 15 to 16, near 9.4 GHz
    figures, _, _ = swept_bands(monkeypatch, tmp_path, model)
    assert figures["coarse_step_max_code"] == 15
    assert figures["fine_range_pct"] / figures["coarse_step_max_pct"] < 1.2
    assert figures["fine_over_coarse_code"] == 63
    assert figures["fine_over_coarse"] > 1.6


def test_bands_in_the_range():
    model = steep()
    bands = ring.band_overlaps([model.band_sweep(TT, None, 30, 90)])
    assert ring.bands_in_range(bands) == list(range(38, 110))
    assert 1e3 / model.period(37, 64, 0) > 8.0 >= 1e3 / model.period(38, 64, 0)
    assert 1e3 / model.period(109, 0, 0) >= 6.0 > 1e3 / model.period(110, 0, 0)


@pytest.mark.parametrize("first, ncodes, message", [(45, 80, "starts inside"), (10, 50, "ends inside")])
def test_span_that_does_not_hold_the_range_fails(first, ncodes, message):
    bands = ring.band_overlaps([steep().band_sweep(TT, None, first, ncodes)])
    with pytest.raises(ValueError, match=message):
        ring.bands_in_range(bands)


def test_skipped_code_in_the_bands_fails():
    model = steep()
    bands = ring.band_overlaps([model.band_sweep(TT, None, 30, 20), model.band_sweep(TT, None, 51, 60)])
    with pytest.raises(ValueError, match="skipped a code between 30 and 110"):
        ring.bands_in_range(bands)


def test_band_without_the_next_code_fails():
    found = ModelRing().band_sweep(TT, None, 60, 3)
    del found[63, 0]
    with pytest.raises(ValueError, match="no fine 0 at coarse 63"):
        ring.band_overlaps([found])


def test_bands_file(tmp_path):
    bands = ring.band_overlaps([steep().band_sweep(TT, None, 30, 90)])
    ring.write_bands(tmp_path / "bands.csv", bands, ring.bands_in_range(bands))
    with open(tmp_path / "bands.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [int(row["coarse"]) for row in rows] == list(range(30, 120))
    assert [int(row["coarse"]) for row in rows if row["in_range"] == "1"] == list(range(38, 110))
    row = rows[50 - 30]
    assert float(row["ratio"]) == pytest.approx(bands[50][2] / bands[50][3], abs=1e-4)


def test_band_sweep_outside_the_codes_fails_before_a_run(tmp_path):
    for first, ncodes in ((120, 8), (-1, 3), (5, 0)):
        with pytest.raises(ValueError, match="does not fit"):
            ring.band_sweep(TT, tmp_path, first, ncodes)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("first", [0, 45, 63, 100])
def test_band_code_lines_in_ngspice(tmp_path, first):
    """The band sweep's code-line sources, run in ngspice alone, give each slot's code in the middle of the slot."""
    ncodes = min(27, ring.COARSE_MAX - first)
    slot, start = 100e-12, 50e-12
    slots = ring.band_slots(first, ncodes)
    lines = [f"coarse{bit}" for bit in range(7)] + [f"fine{unit}" for unit in (0, 31, 63)]
    deck = tmp_path / "codes.sp"
    deck.write_text("* band code lines alone\n"
                    f".param vdd=0.7 first={first} tstart={start} tslot={slot} redge=20p rline=1k\n"
                    f".include {spice.ROOT / 'benches' / 'ring_band_codes.sp'}\n"
                    + "".join(f"c{name} {name} 0 1f\n" for name in lines)
                    + f".tran 1p {start + len(slots) * slot}\n.control\nrun\n"
                    + f"wrdata codes.txt {' '.join(f'v({name})' for name in lines)}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    wave = measure.read_wrdata(tmp_path / "codes.txt", lines)
    for index, (coarse, fine) in enumerate(slots):
        middle = start + (index + 0.5) * slot
        levels = ring.line_levels(coarse, fine, 0)
        for name in lines:
            volts = np.interp(middle, wave["time"], wave[name])
            assert volts == pytest.approx(0.7 * levels[name], abs=0.01), (index, coarse, fine, name)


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
