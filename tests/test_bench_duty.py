# ---------------------------------------------------------------------------
# test_bench_duty.py  duty testbench search, netlist and worst case
# ---------------------------------------------------------------------------
import re

import pytest

from lickstart import spice
from lickstart.benches import duty
from lickstart.mismatch import NetlistError


def run(duty_pct, duty_ck_pct=50.0):
    return {"duty_pct": duty_pct, "duty_ck_pct": duty_ck_pct, "freq_ghz": 8.0, "tx_freq_ghz": 8.0}


# ---------------------------------------------------------------------------
# worst case over the seeds
# ---------------------------------------------------------------------------
def test_extremes_and_shift_in_both_orders():
    nominal = run(49.6, 49.5)
    low, high = run(48.8), run(51.3)
    for seeded in ([low, high], [high, low]):
        worst = duty.summary(nominal, seeded)
        assert worst["min_pct"] == 48.8
        assert worst["max_pct"] == 51.3
        assert worst["nominal_pct"] == 49.6
        assert worst["ck_nominal_pct"] == 49.5
        assert worst["worst_shift_pct"] == pytest.approx(1.7)
        assert worst["seeds"] == 2


def test_shift_is_largest_on_either_side():
    nominal = run(50.0)
    down, up = run(49.2), run(50.5)
    assert duty.summary(nominal, [down, up])["worst_shift_pct"] == pytest.approx(0.8)
    assert duty.summary(nominal, [up, down])["worst_shift_pct"] == pytest.approx(0.8)


def test_nominal_counts_in_the_extremes():
    worst = duty.summary(run(47.5), [run(48.0), run(48.5)])
    assert worst["min_pct"] == 47.5
    assert worst["max_pct"] == 48.5


def test_no_seed_fails():
    with pytest.raises(ValueError, match="no mismatch seed"):
        duty.summary(run(50.0), [])


# ---------------------------------------------------------------------------
# figures of one run
# ---------------------------------------------------------------------------
def test_figures_kept():
    values = dict(run(49.3, 49.4), other=1.0)
    assert duty.figures(values, "nominal") == run(49.3, 49.4)


@pytest.mark.parametrize("name", duty.FIGURES)
def test_missing_figure_fails(name):
    values = run(49.3)
    del values[name]
    with pytest.raises(spice.SimulationError, match=name):
        duty.figures(values, "seed03")


def test_dropped_pulse_at_the_buffer_fails():
    values = dict(run(49.3), tx_freq_ghz=8.0 * 4 / 5)
    with pytest.raises(spice.SimulationError, match="pulse"):
        duty.figures(values, "seed07")


# ---------------------------------------------------------------------------
# coarse code search
# ---------------------------------------------------------------------------
def curve(code):
    """A ring from 12 GHz at code 0 whose period grows 1 ps a code."""
    return 1 / (1 / 12e9 + code * 1e-12)


def counted(frequency_of):
    calls = []

    def measure(code):
        calls.append(code)
        return frequency_of(code)
    return measure, calls


def test_code_nearest_8_ghz_in_seven_runs():
    measure, calls = counted(curve)
    code, frequency = duty.nearest_code(measure)
    # 125 ps is 41.67 codes above 83.33 ps, so 42 is nearest
    assert code == 42
    assert frequency == pytest.approx(curve(42))
    assert len(calls) == 7


@pytest.mark.parametrize("target_code", [41.3, 41.7])
def test_either_side_of_the_bracket(target_code):
    target = curve(target_code)
    code, _ = duty.nearest_code(curve, target)
    assert code == round(target_code)


def test_target_above_the_range_fails():
    with pytest.raises(ValueError, match="above"):
        duty.nearest_code(curve, 13e9)


def test_target_below_the_range_fails():
    measure, calls = counted(curve)
    with pytest.raises(ValueError, match="below"):
        duty.nearest_code(measure, 1e9)
    assert calls[-1] == 127


# ---------------------------------------------------------------------------
# netlist under test
# ---------------------------------------------------------------------------
CELLS = """\
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=16
Nn out in vss vss nmos_lvt l=20n nfin=4
.ends
"""


def test_offsets_only_inside_the_blocks_under_test():
    flat = "\n".join(f"N.{name}.Nn out in 0 0 nmos_lvt l=20n nfin=4" for name in ("xring", "xload1", "xoutbuf"))
    lines = duty.with_offsets(flat, 5, ("xring", "xoutbuf")).splitlines()
    assert [bool(re.search(r"delvtrand=\S+", line)) for line in lines] == [True, False, True]


def test_block_without_devices_fails():
    with pytest.raises(NetlistError, match="xdiv4"):
        duty.with_offsets("N.xring.Nn out in 0 0 nmos_lvt l=20n nfin=4\n", 1, ("xring", "xdiv4"))


def test_first_definition_kept():
    later = CELLS.replace("nfin=16", "nfin=99")
    text = duty.first_definitions(CELLS + later + "xa a y vdd 0 inv\n")
    assert "nfin=99" not in text
    assert text.count(".subckt") == 1
    assert "xa a y vdd 0 inv" in text


def test_include_inlined(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    assert duty.inline(f'* cells\n.include "{cells}"\nxa a y vdd 0 inv') == "* cells\n" + CELLS.rstrip("\n") + "\nxa a y vdd 0 inv"


def test_missing_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="does not exist"):
        duty.inline(f".include {tmp_path / 'nothing.spice'}")
