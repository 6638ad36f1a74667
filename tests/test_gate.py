# ---------------------------------------------------------------------------
# test_gate.py  worst case over the gate bench's enable steps
# ---------------------------------------------------------------------------
import pytest

from lickstart.benches.gate import summary


def step(pulse, duty, duty_ck, power):
    return {"min_pulse_pct": pulse, "duty_pct": duty, "duty_ck_pct": duty_ck, "power_mw": power}


def test_worst_pulse_duty_and_power_in_both_orders():
    first = step(49.5, 49.0, 49.6, 0.11)
    second = step(47.0, 50.6, 50.5, 0.10)
    for results in ([first, second], [second, first]):
        worst = summary(results)
        assert worst["min_pulse_pct"] == 47.0
        assert worst["duty_pct"] == 49.0
        assert worst["duty_shift_pct"] == pytest.approx(-0.6)
        assert worst["power_mw"] == 0.11


def test_duty_furthest_from_half_on_either_side():
    high = step(49.0, 51.2, 51.0, 0.1)
    low = step(49.0, 49.1, 49.0, 0.1)
    assert summary([high, low])["duty_pct"] == 51.2
    assert summary([low, high])["duty_pct"] == 51.2


def test_no_step_fails():
    with pytest.raises(ValueError, match="no enable step"):
        summary([])
