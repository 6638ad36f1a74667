# ---------------------------------------------------------------------------
# test_bench_retimer.py  retimer driver, known answers
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from lickstart import spice
from lickstart.benches import retimer

TT = spice.Corner("tt", "tt", 0.7, 25.0)
POINT = re.compile(r"([-+.\deE]+) \{([^}]*)\}")
RING_MEASURE = re.compile(r"^\.meas tran ring_(\d+)_s trig v\(ref\) val=\{vdd/2\} rise=(\d+) "
                          r"targ v\(rel_ring\) val=\{vdd/2\} rise=(\d+)$", re.M)


def level(wave, time):
    points = POINT.findall(wave)
    times = [float(point) for point, _ in points]
    levels = [eval(value, {"__builtins__": {}}, {"vdd": 1.0}) for _, value in points]
    return float(np.interp(time, times, levels))


def trim_code(time):
    return sum(round(level(retimer.trim_wave(bit), time)) << bit for bit in range(5))


def ref_rise(number):
    """Middle of the ref source's rising edge by count, the first being number 1."""
    return retimer.FIRST + retimer.EDGE / 2 + (number - 1) * retimer.PERIOD


def release(ring, div=70e-12, edges=None, power=25e-6):
    edges = np.full(retimer.CODES, 12e-12) if edges is None else np.asarray(edges)
    return retimer.Release(ring=np.asarray(ring), div=div, edges=edges, power=power)


LINEAR = 100e-12 + 6e-12 * np.arange(retimer.CODES)


# ---------------------------------------------------------------------------
# control waves
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("wave", [retimer.run_wave()] + [retimer.trim_wave(bit) for bit in range(5)])
def test_wave_times_rise_strictly(wave):
    times = [float(point) for point, _ in POINT.findall(wave)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_trim_holds_each_code_through_its_release():
    for code in range(retimer.CODES):
        released = retimer.edge(retimer.release_edge(code))
        assert trim_code(released - 2e-9) == code
        assert trim_code(released + 1.4e-9) == code


def test_run_is_high_only_at_its_own_release_edge():
    wave = retimer.run_wave()
    for code in range(retimer.CODES):
        released = retimer.release_edge(code)
        assert level(wave, retimer.edge(released - 1)) == 0
        assert level(wave, retimer.edge(released)) == 1
        assert level(wave, retimer.edge(released + 1)) == 0


def test_trim_changes_while_run_is_low():
    run = retimer.run_wave()
    for code in range(1, retimer.CODES):
        change = retimer.edge(retimer.release_edge(code) - 1) + 1.5e-9
        assert level(run, change - 1e-12) == 0
        assert level(run, change + retimer.CONTROL + 1e-12) == 0


def test_each_delay_is_measured_from_its_own_release_edge():
    found = RING_MEASURE.findall(retimer.deck())
    assert len(found) == retimer.CODES
    run = retimer.run_wave()
    for code, ref_number, ring_number in found:
        code, ref_number, ring_number = int(code), int(ref_number), int(ring_number)
        released = ref_rise(ref_number)
        assert released == pytest.approx(retimer.edge(retimer.release_edge(code)) + retimer.EDGE / 2)
        assert level(run, released) == 1
        assert trim_code(released) == code
        assert ring_number == code + 1


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def test_figures_of_a_linear_trim():
    figures = retimer.figures(release(LINEAR, edges=np.linspace(10e-12, 14e-12, retimer.CODES)))
    assert figures == {"trim_step_ps": pytest.approx(6.0), "trim_step_min_ps": pytest.approx(6.0),
                       "trim_step_max_ps": pytest.approx(6.0), "trim_range_ps": pytest.approx(186.0),
                       "base_delay_ps": pytest.approx(100.0), "div_ahead_ps": pytest.approx(30.0),
                       "rel_edge_ps": pytest.approx(14.0), "power_uw": pytest.approx(25.0)}


@pytest.mark.parametrize("wide, narrow", [(10, 20), (20, 10)])
def test_uneven_steps_in_either_order(wide, narrow):
    steps = np.full(retimer.CODES - 1, 6e-12)
    steps[wide - 1] = 9e-12
    steps[narrow - 1] = 3e-12
    ring = 100e-12 + np.concatenate([[0.0], np.cumsum(steps)])
    figures = retimer.figures(release(ring))
    assert figures["trim_step_min_ps"] == pytest.approx(3.0)
    assert figures["trim_step_max_ps"] == pytest.approx(9.0)
    assert figures["trim_step_ps"] == pytest.approx(6.0)
    assert figures["trim_range_ps"] == pytest.approx(186.0)


@pytest.mark.parametrize("slowest", [0, 31])
def test_slowest_edge_in_either_order(slowest):
    edges = np.full(retimer.CODES, 12e-12)
    edges[slowest] = 17e-12
    edges[15] = 8e-12
    assert retimer.figures(release(LINEAR, edges=edges))["rel_edge_ps"] == pytest.approx(17.0)


def test_div_lagging_the_ring_gives_a_negative_figure():
    assert retimer.figures(release(LINEAR, div=112e-12))["div_ahead_ps"] == pytest.approx(-12.0)


def test_non_monotonic_trim_shows_a_negative_step():
    ring = LINEAR.copy()
    ring[5] = ring[4] - 2e-12
    figures = retimer.figures(release(ring))
    assert figures["trim_step_min_ps"] == pytest.approx(-2.0)
    assert figures["trim_step_max_ps"] == pytest.approx(14.0)
    assert figures["trim_range_ps"] == pytest.approx(186.0)


# ---------------------------------------------------------------------------
# log parsing
# ---------------------------------------------------------------------------
def run_figures():
    figures = {f"ring_{code}_s": 100e-12 + 6e-12 * code for code in range(retimer.CODES)}
    figures.update({f"edge_{code}_s": 10e-12 + 0.1e-12 * code for code in range(retimer.CODES)})
    figures.update(div_s=70e-12, supply_a=35.7e-6, power_w=25e-6)
    return figures


def log(figures):
    return "\n".join(f"{name:<20}=  {value:.9e}" for name, value in figures.items()) + "\n"


class Simulator:
    def __init__(self, figures):
        self.figures = figures
        self.prefix = ""
        self.runs = []

    def run(self, body, folder, name, at, **options):
        self.runs.append(name)
        return self.prefix + log(self.figures)


@pytest.fixture
def simulator(monkeypatch):
    fake = Simulator(run_figures())
    monkeypatch.setattr(spice, "run", fake.run)
    return fake


def test_delays_in_code_order(simulator, tmp_path):
    result = retimer.measure(TT, tmp_path)
    assert result.ring == pytest.approx(LINEAR)
    assert result.ring[10] == pytest.approx(160e-12)
    assert result.edges[31] == pytest.approx(13.1e-12)
    assert (result.div, result.power) == (pytest.approx(70e-12), pytest.approx(25e-6))
    ring, div = retimer.delays(TT, tmp_path)
    assert ring == pytest.approx(LINEAR) and div == pytest.approx(70e-12)


@pytest.mark.parametrize("name", ["ring_0_s", "ring_17_s", "edge_31_s", "div_s", "power_w"])
def test_missing_figure_fails(simulator, tmp_path, name):
    del simulator.figures[name]
    with pytest.raises(spice.SimulationError, match=name):
        retimer.measure(TT, tmp_path)


def test_failed_measure_fails(simulator, tmp_path):
    simulator.prefix = "Error: measure  ring_31_s  trig : out of interval\n"
    with pytest.raises(spice.SimulationError, match="ring_31_s"):
        retimer.measure(TT, tmp_path)


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------
def printed(monkeypatch, capsys, tmp_path, ring):
    monkeypatch.setattr(retimer, "measure", lambda at, folder: release(ring))
    code = retimer.main(["--corner", "tt", "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    return code, spice.values(out), err


def test_monotonic_trim_passes(monkeypatch, capsys, tmp_path):
    code, figures, err = printed(monkeypatch, capsys, tmp_path, LINEAR)
    assert code == 0
    assert figures["trim_step_ps"] == pytest.approx(6.0)
    assert err == ""


@pytest.mark.parametrize("step", [-2e-12, 0.0])
def test_non_monotonic_trim_fails_naming_the_code(monkeypatch, capsys, tmp_path, step):
    ring = LINEAR.copy()
    ring[5] = ring[4] + step
    ring[20] = ring[19] - 1e-12
    code, figures, err = printed(monkeypatch, capsys, tmp_path, ring)
    assert code == 1
    assert figures["trim_step_min_ps"] == pytest.approx(min(step * 1e12, -1.0))
    assert "at code 5 " in err


def test_failed_run_returns_an_error(monkeypatch, capsys, tmp_path):
    def measure(at, folder):
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(retimer, "measure", measure)
    assert retimer.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
