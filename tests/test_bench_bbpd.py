# ---------------------------------------------------------------------------
# test_bench_bbpd.py  detector driver, known answers
# ---------------------------------------------------------------------------
import pytest

from lickstart import spice
from lickstart.benches import bbpd

TT = spice.Corner("tt", "tt", 0.7, 25.0)
SS = spice.Corner("ss", "ss", 0.665, 125.0)
RESOLUTION = (bbpd.HIGH - bbpd.LOW) / 2 ** (bbpd.STEPS + 1)


def log(**figures):
    return "\n".join(f"{name:<20}=  {value:.9e}" for name, value in figures.items()) + "\n"


def decision(early, clk_to_q=40e-12, power=10e-6, agree=True, skew=0.0):
    return bbpd.Decision(early=early, agree=agree, clk_to_q_s=clk_to_q, skew_s=skew, power_w=power)


def detector(flip, pin_shift, calls=None):
    """A detector that says early for every source offset below flip, with a fixed path skew."""
    def measure(at, folder, offset_s):
        if calls is not None:
            calls.append(offset_s)
        return decision(offset_s < flip, skew=offset_s + pin_shift)
    return measure


# ---------------------------------------------------------------------------
# deck and run names
# ---------------------------------------------------------------------------
def test_offset_follows_the_deck_default(tmp_path):
    deck = tmp_path / "bbpd.sp"
    deck.write_text("* detector\n.param offset = -20p\n.tran 1p 20n\n.end\n")
    text = bbpd.body(-1.25e-12, deck)
    assert ".end\n" not in text
    assert text.index(".param offset = -20p") < text.index(".param offset=-1.250000000e-12")


def test_deck_without_title_line_fails(tmp_path):
    deck = tmp_path / "bbpd.sp"
    deck.write_text(".param offset = -20p\n.end\n")
    with pytest.raises(spice.SimulationError, match="title"):
        bbpd.body(0.0, deck)


def test_run_names():
    assert bbpd.run_name(-1.25e-12) == "bbpd_m1250_0fs"
    assert bbpd.run_name(40e-12) == "bbpd_p40000_0fs"
    assert bbpd.run_name(19.53125e-15) == "bbpd_p19_5fs"


def test_every_bisection_offset_gets_its_own_run(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bbpd, "measure", detector(3.1e-12, 0.0, calls))
    bbpd.threshold(TT, tmp_path)
    names = [bbpd.run_name(offset) for offset in calls]
    assert len(set(names)) == len(names)


# ---------------------------------------------------------------------------
# one run
# ---------------------------------------------------------------------------
LEVELS = {"q1_v": 0.69, "q3_v": 0.69, "hold1_v": 0.68, "hold3_v": 0.68}
FIGURES = {"early": 1.0, "agree": 1.0, "skew_ps": -1.5, "clk_to_q_ps": 42.5, "power_uw": 12.5, **LEVELS}


class Simulator:
    def __init__(self, figures):
        self.figures = dict(figures)
        self.prefix = ""
        self.runs = []

    def run(self, body, folder, name, at, **options):
        self.runs.append(name)
        return self.prefix + log(**self.figures)


@pytest.fixture
def simulator(monkeypatch):
    fake = Simulator(FIGURES)
    monkeypatch.setattr(spice, "run", fake.run)
    return fake


def test_decision_in_si_units(simulator, tmp_path):
    assert bbpd.measure(TT, tmp_path, -2e-12) == bbpd.Decision(
        early=True, agree=True, clk_to_q_s=pytest.approx(42.5e-12), skew_s=pytest.approx(-1.5e-12),
        power_w=pytest.approx(12.5e-6))
    assert simulator.runs == ["bbpd_m2000_0fs"]


def test_late_decision_that_disagrees(simulator, tmp_path):
    simulator.figures.update(early=0.0, agree=0.0, q3_v=0.01, hold3_v=0.02)
    measured = bbpd.measure(TT, tmp_path, 2e-12)
    assert (measured.early, measured.agree) == (False, False)


@pytest.mark.parametrize("sampled, held", [("q1_v", "hold1_v"), ("q3_v", "hold3_v")])
def test_decision_lost_in_clk_low_fails(simulator, tmp_path, sampled, held):
    simulator.figures[held] = 0.05
    with pytest.raises(spice.SimulationError, match=f"{sampled} was not held"):
        bbpd.measure(TT, tmp_path, 0.0)


def test_hold_is_judged_at_half_the_corner_supply(simulator, tmp_path):
    simulator.figures.update(q1_v=0.34, hold1_v=0.30)
    bbpd.measure(TT, tmp_path, 0.0)
    with pytest.raises(spice.SimulationError, match="q1_v was not held"):
        bbpd.measure(SS, tmp_path, 0.0)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_figure_fails(simulator, tmp_path, name):
    del simulator.figures[name]
    with pytest.raises(spice.SimulationError, match=name):
        bbpd.measure(TT, tmp_path, 0.0)


def test_failed_measure_fails(simulator, tmp_path):
    simulator.prefix = "Error: measure  trise  when(WHEN) : out of interval\n"
    with pytest.raises(spice.SimulationError, match="trise"):
        bbpd.measure(TT, tmp_path, 0.0)


# ---------------------------------------------------------------------------
# threshold
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("flip, pin_shift", [(3.1e-12, -1.5e-12), (-17.3e-12, 2.25e-12), (0.0, 0.0)])
def test_threshold_by_bisection(monkeypatch, tmp_path, flip, pin_shift):
    calls = []
    monkeypatch.setattr(bbpd, "measure", detector(flip, pin_shift, calls))
    found = bbpd.threshold(TT, tmp_path)
    assert found.source_s == pytest.approx(flip, abs=RESOLUTION)
    assert found.offset_s == pytest.approx(flip + pin_shift, abs=RESOLUTION)
    assert len(calls) == 2 + bbpd.STEPS
    assert calls[:2] == [bbpd.LOW, bbpd.HIGH]


def test_resolution_follows_the_step_count(monkeypatch, tmp_path):
    monkeypatch.setattr(bbpd, "measure", detector(3.1e-12, 0.0))
    coarse = bbpd.threshold(TT, tmp_path, steps=4)
    assert coarse.source_s == pytest.approx(2.5e-12)
    assert abs(coarse.source_s - 3.1e-12) <= (bbpd.HIGH - bbpd.LOW) / 2 ** 5


def test_detector_of_opposite_sense_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bbpd, "measure", lambda at, folder, offset_s: decision(offset_s > 3e-12))
    with pytest.raises(spice.SimulationError, match="no flip"):
        bbpd.threshold(TT, tmp_path)


@pytest.mark.parametrize("flip", [-50e-12, 50e-12])
def test_flip_outside_the_bracket_fails(monkeypatch, tmp_path, flip):
    monkeypatch.setattr(bbpd, "measure", detector(flip, 0.0))
    with pytest.raises(spice.SimulationError, match="no flip"):
        bbpd.threshold(TT, tmp_path)


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------
def printed(monkeypatch, capsys, tmp_path, measure, flip=bbpd.Threshold(source_s=2e-12, offset_s=0.5e-12)):
    monkeypatch.setattr(bbpd, "threshold", lambda at, folder: flip)
    monkeypatch.setattr(bbpd, "measure", measure)
    code = bbpd.main(["--corner", "tt", "--out", str(tmp_path)])
    return code, spice.values(capsys.readouterr().out)


def sided(near_early, near_late, clear_early, clear_late, powers=(11e-6, 12e-6, 13e-6, 14e-6)):
    """Detector with the threshold at 2 ps of source offset and the given clk-to-q on each side."""
    table = {-1: (near_early, powers[0]), 1: (near_late, powers[1]),
             -20: (clear_early, powers[2]), 20: (clear_late, powers[3])}

    def measure(at, folder, offset_s):
        clk_to_q, power = table[round((offset_s - 2e-12) * 1e12)]
        return decision(offset_s < 2e-12, clk_to_q=clk_to_q, power=power)
    return measure


def test_offset_at_the_detector_pins(monkeypatch, capsys, tmp_path):
    code, figures = printed(monkeypatch, capsys, tmp_path, sided(80e-12, 90e-12, 40e-12, 35e-12))
    assert code == 0
    assert figures["offset_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_decision_on_either_side(monkeypatch, capsys, tmp_path, order):
    near = (80e-12, 95e-12)
    clear = (41e-12, 36e-12)
    measure = sided(near[order[0]], near[order[1]], clear[order[0]], clear[order[1]])
    _, figures = printed(monkeypatch, capsys, tmp_path, measure)
    assert figures["resolve_1ps_ps"] == pytest.approx(95.0)
    assert figures["clk_to_q_ps"] == pytest.approx(41.0)


@pytest.mark.parametrize("powers", [(11e-6, 12e-6, 13e-6, 19e-6), (19e-6, 12e-6, 13e-6, 11e-6)])
def test_highest_power_of_the_four_runs(monkeypatch, capsys, tmp_path, powers):
    _, figures = printed(monkeypatch, capsys, tmp_path, sided(80e-12, 90e-12, 40e-12, 35e-12, powers))
    assert figures["power_uw"] == pytest.approx(19.0)


@pytest.mark.parametrize("wrong", [-1e-12, 1e-12, -20e-12, 20e-12])
def test_wrong_decision_near_the_threshold_fails(monkeypatch, capsys, tmp_path, wrong):
    def measure(at, folder, offset_s):
        early = offset_s < 2e-12
        if abs(offset_s - 2e-12 - wrong) < 1e-15:
            early = not early
        return decision(early)

    code, figures = printed(monkeypatch, capsys, tmp_path, measure)
    assert code == 1
    assert "offset_ps" not in figures


def test_decision_that_follows_the_previous_one_fails(monkeypatch, capsys, tmp_path):
    def measure(at, folder, offset_s):
        return decision(offset_s < 2e-12, agree=abs(offset_s - 2e-12) > 10e-12)

    code, _ = printed(monkeypatch, capsys, tmp_path, measure)
    assert code == 1
