# ---------------------------------------------------------------------------
# test_model.py  loop model: periods, release timing, dividers, detector
# ---------------------------------------------------------------------------
import json

import pytest

from lickstart.model import T_REF, Codes, ModelError, Oscillator, Parameters, first_quarter, presets_for, ratio

PARAMETERS = {
    "corner": "tt", "source": "test", "vdd_v": 0.7, "temp_c": 25,
    "ring": {"period_s": 100e-12, "coarse_s": [1e-12 * 2 ** bit for bit in range(7)], "fine_coarse": 20,
             "coarse_exponent": 0.0,
             "fine_s": 0.05e-12, "prop_s": [0.01e-12, 0.05e-12], "supply_per_v": -2.0,
             "temperature_per_k": 1e-3, "start_s": 20e-12, "first_extra_s": 4e-12},
    "retimer": {"ring_s": [50e-12 + 10e-12 * code for code in range(32)], "div_s": 30e-12},
    "dividers": {"div4_s": 40e-12, "div678_s": 30e-12},
    "detector": {"offset_s": 1e-12},
}


@pytest.fixture
def parameters(tmp_path):
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(PARAMETERS))
    return Parameters.read(path)


def test_ratios():
    assert [ratio(select) for select in (0, 1, 2)] == [24, 28, 32]
    with pytest.raises(ModelError):
        ratio(3)


def test_period_adds_each_bit(parameters):
    assert parameters.ring_period(0, 0, 0) == pytest.approx(100e-12)
    assert parameters.ring_period(5, 0, 0) == pytest.approx(105e-12)
    assert parameters.ring_period(64, 10, 2) == pytest.approx(100e-12 + 64e-12 + 0.5e-12 + 0.05e-12)
    assert parameters.ring_period(0, 0, 1) == pytest.approx(100.01e-12)


def test_load_grows_with_the_period(tmp_path):
    """With an exponent, a single bit still gives its measured step, and bits together give more than their
    sum because each sees the slower edge of the others."""
    grown = dict(PARAMETERS, ring=dict(PARAMETERS["ring"], coarse_exponent=0.2))
    (tmp_path / "grown.json").write_text(json.dumps(grown))
    parameters = Parameters.read(tmp_path / "grown.json")
    assert parameters.ring_period(32, 0, 0) == pytest.approx(132e-12, rel=1e-6)
    assert parameters.ring_period(64, 0, 0) == pytest.approx(164e-12, rel=1e-6)
    assert parameters.ring_period(96, 0, 0) > 196e-12 + 1e-12


def test_drift_scales_the_period(parameters):
    slower = parameters.ring_period(0, 0, 0, temp=35.0)
    faster = parameters.ring_period(0, 0, 0, vdd=0.75)
    assert slower == pytest.approx(100e-12 * 1.01005, rel=1e-4)
    assert faster == pytest.approx(100e-12 * 0.904837, rel=1e-4)


def test_codes_out_of_range(parameters):
    with pytest.raises(ModelError):
        parameters.ring_period(128, 0, 0)
    with pytest.raises(ModelError):
        parameters.ring_period(0, 65, 0)


def test_first_divided_edge(parameters):
    """Release at 0 with trim 2: ring edge 0 at 70 + 20 ps and edge k at 94 + 100 k ps after it. ck4 falls
    on ring edges 1, 5, 9 and so on, and div on the fourth ck4 edge."""
    oscillator = Oscillator(parameters, select=2)
    oscillator.set_clear(0.0, False)
    oscillator.release(0.0, trim=2, start4=1, start678=3)
    oscillator.advance(T_REF)
    assert oscillator.divided[0] == pytest.approx(94e-12 + 13 * 100e-12 + 40e-12 + 30e-12)
    assert oscillator.quarters == 10


# div678's first edges after release, as its bench measures them: a held state with the top bit set skips
# the states that moduli 6 and 7 leave out
FIRST_EDGES = {6: [1, 2, 3, 4, 3, 4, 5, 6], 7: [1, 2, 3, 4, 4, 5, 6, 7], 8: [1, 2, 3, 4, 5, 6, 7, 8]}


@pytest.mark.parametrize("select,modulus", [(0, 6), (1, 7), (2, 8)])
def test_first_divided_edge_of_every_start_at_every_modulus(parameters, select, modulus):
    """Starts 4 to 7 at moduli 6 and 7 give div 8 - modulus ck4 edges sooner, on the ring edge of the start
    that names that ck4 edge at modulus 8; the edges after it follow the modulus."""
    def divided(chosen, start678):
        oscillator = Oscillator(parameters, select=chosen)
        oscillator.release(0.0, trim=2, start4=0, start678=start678)
        oscillator.advance(4 * T_REF)
        return oscillator.divided, oscillator.period()

    for start678, quarter in enumerate(FIRST_EDGES[modulus]):
        assert first_quarter(start678, modulus) == quarter
        edges, period = divided(select, start678)
        assert edges[0] == pytest.approx(divided(2, quarter - 1)[0][0])
        assert edges[2] - edges[1] == pytest.approx(4 * modulus * period)


@pytest.mark.parametrize("modulus", [6, 7, 8])
def test_presets_put_the_first_edge_on_every_ring_edge(modulus):
    for edges in range(1, 4 * modulus + 1):
        start4, start678 = presets_for(edges, modulus)
        assert start4 + 1 + 4 * (first_quarter(start678, modulus) - 1) == edges


@pytest.mark.parametrize("edges,modulus", [(0, 8), (25, 6), (33, 8), (8, 5), (8, 9)])
def test_presets_out_of_range_fail(edges, modulus):
    with pytest.raises(ModelError):
        presets_for(edges, modulus)


def test_first_edge_of_no_start_fails():
    with pytest.raises(ModelError):
        first_quarter(8, 8)
    with pytest.raises(ModelError):
        first_quarter(0, 5)


def test_detector_sign_and_offset(parameters):
    oscillator = Oscillator(parameters, select=2)
    oscillator.divided = [1.0e-9]
    assert oscillator.early(1.0e-9 + 2e-12) == 1          # div 2 ps ahead
    assert oscillator.early(1.0e-9 - 2e-12) == 0          # div 2 ps behind
    assert oscillator.early(1.0e-9 - 0.5e-12) == 1        # inside the 1 ps offset
    assert oscillator.phase_error(1.0e-9 + 3e-12) == pytest.approx(-3e-12)


def test_hold_stops_every_edge(parameters):
    oscillator = Oscillator(parameters, select=2)
    oscillator.set_clear(0.0, False)
    oscillator.release(0.0, 0, 0, 0)
    oscillator.hold(1e-9)
    count = oscillator.quarters
    oscillator.advance(5e-9)
    assert oscillator.quarters == count and oscillator.next_edge is None


def test_codes_take_effect_after_their_time(parameters):
    oscillator = Oscillator(parameters, select=2)
    oscillator.set_codes(1e-9, Codes(coarse=10))
    oscillator.release(0.0, 0, 0, 0)
    assert oscillator.codes.coarse == 0
    oscillator.advance(2e-9)
    assert oscillator.codes.coarse == 10


def test_missing_or_garbled_parameters(tmp_path):
    with pytest.raises(ModelError):
        Parameters.read(tmp_path / "absent.json")
    broken = dict(PARAMETERS, ring=dict(PARAMETERS["ring"], coarse_s=[1e-12] * 6))
    (tmp_path / "short.json").write_text(json.dumps(broken))
    with pytest.raises(ModelError):
        Parameters.read(tmp_path / "short.json")
    missing = {key: value for key, value in PARAMETERS.items() if key != "detector"}
    (tmp_path / "missing.json").write_text(json.dumps(missing))
    with pytest.raises(ModelError):
        Parameters.read(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{ring")
    with pytest.raises(ModelError):
        Parameters.read(tmp_path / "garbled.json")
    infinite = dict(PARAMETERS, detector={"offset_s": float("inf")})
    (tmp_path / "infinite.json").write_text(json.dumps(infinite))
    with pytest.raises(ModelError):
        Parameters.read(tmp_path / "infinite.json")
