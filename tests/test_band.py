# ---------------------------------------------------------------------------
# test_band.py  band move figures and parsing against known answers
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lickstart import band, loop
from lickstart.band import BandError
from lickstart.fits import LoopError
from lickstart.model import Parameters

CASES      = Path(__file__).resolve().parent / "cases"
PARAMETERS = Parameters.read(CASES / "model_tt.json")
PS         = 1e-12


# ---------------------------------------------------------------------------
# the carry
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("lower, bits", [(63, 7), (31, 6), (47, 5), (30, 1), (0, 1), (126, 1)])
def test_carry_bits(lower, bits):
    assert band.carry_bits(lower) == bits


@pytest.mark.parametrize("lower", [127, -1])
def test_carry_bits_without_a_code_above_fails(lower):
    with pytest.raises(BandError, match="no carry"):
        band.carry_bits(lower)


def test_lock_code_of_a_straight_curve():
    # 8.1 GHz falling 5 MHz a unit reaches 8.0 GHz at 20 units
    curve = {units: 8.1e9 - 5e6 * units for units in band.FINE_POINTS}
    assert band.lock_code(curve, 8.0e9) == pytest.approx(20.0, abs=1e-9)


def test_lock_code_of_a_bent_curve():
    # 8.1 GHz - 2 MHz * u - 25 kHz * u^2 reaches 7.98 GHz at u = 40
    curve = {units: 8.1e9 - 2e6 * units - 25e3 * units ** 2 for units in band.FINE_POINTS}
    assert band.lock_code(curve, 7.98e9) == pytest.approx(40.0, abs=1e-6)


def test_lock_code_outside_the_bank_fails():
    curve = {units: 8.1e9 - 1e6 * units for units in band.FINE_POINTS}
    with pytest.raises(BandError, match="no fine code"):
        band.lock_code(curve, 8.0e9)


def test_lock_code_without_every_point_fails():
    with pytest.raises(BandError, match="fine codes"):
        band.lock_code({0: 8.1e9, 64: 7.9e9}, 8.0e9)


def test_model_locks_straddle_the_carry():
    # model_tt.json at ratio 32: lock code 44.4 units at coarse 33, 33 slower than 34
    locks = band.model_locks(PARAMETERS, (33, 34), 32)
    assert locks[33] == pytest.approx(44.42, abs=0.05)
    assert locks[34] < locks[33] - 30


def test_model_scale_moves_the_lock_code():
    scale = band.model_scale(PARAMETERS, 33, 50.0, 32)
    period = PARAMETERS.ring_period(33, 50.0, 0) / scale
    assert period == pytest.approx(125e-12, rel=1e-12)
    assert scale > 1.0
    assert band.model_locks(PARAMETERS, (33,), 32, scale)[33] == pytest.approx(50.0, abs=1e-3)


def test_start_codes_are_the_last_early_ones():
    trim, presets = band.start_codes(PARAMETERS, 33, 44, 32, 1.0)
    error = loop.first_error(PARAMETERS, 33, 44, trim, *presets, 32, 1.0)
    later = loop.first_error(PARAMETERS, 33, 44, trim + 1, *presets, 32, 1.0)
    assert error < PARAMETERS.offset <= later
    assert 0 <= trim < 31


# ---------------------------------------------------------------------------
# register writes
# ---------------------------------------------------------------------------
def test_register_script_known_writes():
    # presets 7 << 2 | 2, sel 0 for ratio 24 with manual
    writes = band.writes_for(63, 57, 4, (2, 7), 23, 24)
    assert writes == [(10, 63), (11, 57), (12, 4), (13, 30), (14, 23), (0, 16)]
    lines = [line for line in band.register_script(writes, 64).split("\n") if line and not line.startswith("#")]
    assert lines == ["write 10 63", "write 11 57", "write 12 4", "write 13 30", "write 14 23", "write 0 16",
                     "until 10 127 64", "until 8 1 1", f"stop {band.AFTER}"]


@pytest.mark.parametrize("coarse, units, step", [(128, 40, 23), (63, 64, 23), (-1, 40, 23), (63, 40, 0),
                                                 (63, 40, 256)])
def test_writes_of_codes_out_of_range_fail(coarse, units, step):
    with pytest.raises(BandError, match="no manual start codes"):
        band.writes_for(coarse, units, 4, (2, 7), step, 24)


# ---------------------------------------------------------------------------
# move figures
# ---------------------------------------------------------------------------
def rows(hit=30.0, before=-1.0, back=10, move=5, size=20):
    """A run of size edges: locked from edge 2, the move on edge move (0-based), the narrow gear back on edge
    move + back, the integral 3600 before the move and 2200 from the return on."""
    errors = np.full(size, 0.5) * PS
    errors[move - 1] = before * PS
    errors[move + 2] = hit * PS
    errors[move + 4] = -hit / 2 * PS
    coarse = [63] * move + [64] * (size - move)
    narrow = [index < move or index >= move + back for index in range(size)]
    locked = [2 <= index < move or index >= move + back + 1 for index in range(size)]
    integral = [3600] * move + [1200] * (back) + [2200] * (size - move - back)
    return errors, coarse, narrow, locked, integral


def test_move_figures_known_answer():
    figures = band.move_figures(*rows())
    assert figures["move_edge"] == 6
    assert (figures["coarse_from"], figures["coarse_to"], figures["moves"]) == (63, 64, 1)
    assert figures["locked_before"] == 3
    assert figures["locked_integral"] == pytest.approx(3600)
    assert figures["move_integral"] == 3600
    assert figures["before_ps"] == pytest.approx(-1.0)
    assert figures["hit_ps"] == pytest.approx(30.0)
    assert figures["hit_edges"] == 2
    assert figures["window_hit_ps"] == pytest.approx(30.0)
    assert figures["narrow_cycles"] == 10
    assert figures["locked_cycles"] == 11
    assert figures["learned_step"] == 1400
    assert figures["held_ps"] == pytest.approx(0.5)


def test_move_figures_keep_the_sign_of_the_larger_error():
    errors, *codes = rows()
    errors[7], errors[9] = 12 * PS, -25 * PS
    assert band.move_figures(errors, *codes)["hit_ps"] == pytest.approx(-25.0)
    errors[7], errors[9] = -12 * PS, 25 * PS
    assert band.move_figures(errors, *codes)["hit_ps"] == pytest.approx(25.0)


def test_move_figures_take_no_error_before_the_move_as_its_hit():
    errors, *codes = rows(hit=3.0, before=-40.0)
    figures = band.move_figures(errors, *codes)
    assert figures["hit_ps"] == pytest.approx(3.0)
    assert figures["before_ps"] == pytest.approx(-40.0)


def test_move_figures_of_a_move_down():
    errors, coarse, narrow, locked, integral = rows()
    coarse = [64 if code == 63 else 63 for code in coarse]
    integral = [400] * 5 + [2000] * 10 + [1700] * 5
    figures = band.move_figures(errors, coarse, narrow, locked, integral)
    assert (figures["coarse_from"], figures["coarse_to"]) == (64, 63)
    assert figures["learned_step"] == -1300


def test_move_figures_without_a_move_fail():
    errors, coarse, narrow, locked, integral = rows()
    with pytest.raises(BandError, match="stayed at 63"):
        band.move_figures(errors, [63] * len(coarse), narrow, locked, integral)


def test_move_figures_without_the_narrow_gear_back_fail():
    errors, coarse, narrow, locked, integral = rows()
    narrow = [index < 5 for index in range(len(narrow))]
    with pytest.raises(BandError, match="did not return"):
        band.move_figures(errors, coarse, narrow, locked, integral)


def test_move_figures_with_a_missing_error_fail():
    errors, *codes = rows()
    errors = list(errors)
    errors[8] = None
    with pytest.raises(BandError, match="no phase error"):
        band.move_figures(errors, *codes)


def test_move_figures_of_unequal_rows_fail():
    errors, coarse, narrow, locked, integral = rows()
    with pytest.raises(BandError, match="same edges"):
        band.move_figures(errors, coarse[:-1], narrow, locked, integral)


def test_locked_integral_without_lock_is_not_a_number():
    assert math.isnan(band.locked_integral([3600, 3601], [False, False]))
    assert band.locked_integral([3600, 3602, 3700], [True, True, False]) == pytest.approx(3601)


# ---------------------------------------------------------------------------
# parsing
# ---------------------------------------------------------------------------
TRACE_HEADER = ("# cycle  time_ps  state    gear     early  stepped  units  prop  integral  accumulator  locked  "
                "command  coarse")


def test_trace_with_the_coarse_code(tmp_path):
    path = tmp_path / "loop.trace"
    path.write_text("\n".join([TRACE_HEADER,
                               "     40      160502.000 LOCKED   narrow       1       1     56    01      3590"
                               "           17       1        8      63",
                               "     41      164502.000 ACQUIRE  acquire      0       0     40    00      2400"
                               "            0       0        9      64"]) + "\n")
    trace = loop.read_trace(path, coarse=True)
    assert trace["coarse"].tolist() == [63, 64]
    assert trace["integral"].tolist() == [3590, 2400]
    assert "coarse" not in loop.read_trace(path)


def test_trace_without_the_coarse_code_fails(tmp_path):
    path = tmp_path / "loop.trace"
    path.write_text(TRACE_HEADER + "\n     40      160502.000 LOCKED   narrow       1       1     56    01      3590"
                                   "           17       1        8\n")
    with pytest.raises(LoopError, match="can't read"):
        loop.read_trace(path, coarse=True)


def model_rows(path, **changes):
    rows = {"release": 6, "error_s": [None, 1e-12, 2e-12], "coarse": [63, 63, 64], "narrow": [0, 1, 0],
            "locked": [0, 1, 0], "state": ["ACQUIRE", "LOCKED", "ACQUIRE"], "integral": [3584, 3590, 2400]}
    rows.update(changes)
    path.write_text(json.dumps({key: value for key, value in rows.items() if value is not None}))
    return path


def test_read_model_known_rows(tmp_path):
    found = band.read_model(model_rows(tmp_path / "move.json"))
    assert found["coarse"] == [63, 63, 64]
    assert found["errors"] == [None, 1e-12, 2e-12]


@pytest.mark.parametrize("changes", [{"coarse": None}, {"integral": [3584, 3590]}])
def test_read_model_of_garbled_rows_fails(tmp_path, changes):
    with pytest.raises(BandError):
        band.read_model(model_rows(tmp_path / "move.json", **changes))


def test_read_model_of_a_broken_file_fails(tmp_path):
    path = tmp_path / "move.json"
    path.write_text('{"coarse": [63, ')
    with pytest.raises(BandError, match="can't be read"):
        band.read_model(path)
    with pytest.raises(BandError, match="can't be read"):
        band.read_model(tmp_path / "absent.json")
