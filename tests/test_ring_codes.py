# ---------------------------------------------------------------------------
# test_ring_codes.py  ring codes and tuning-curve figures
# ---------------------------------------------------------------------------
import math
import re

import pytest

from lickstart.benches import ring


# ---------------------------------------------------------------------------
# code lines
# ---------------------------------------------------------------------------
def test_coarse_bits_msb_and_lsb():
    levels = ring.line_levels(65, 0, 0)
    assert [levels[f"coarse{bit}"] for bit in range(6, -1, -1)] == [1, 0, 0, 0, 0, 0, 1]


def test_fine_is_thermometer_from_unit_zero():
    levels = ring.line_levels(0, 3, 0)
    assert [levels[f"fine{unit}"] for unit in range(5)] == [1, 1, 1, 0, 0]
    assert sum(levels[f"fine{unit}"] for unit in range(64)) == 3
    full = ring.line_levels(0, 64, 0)
    assert all(full[f"fine{unit}"] for unit in range(64))


def test_prop_bit_one_is_the_whole_unit():
    assert (ring.line_levels(0, 0, 2)["prop1"], ring.line_levels(0, 0, 2)["prop0"]) == (1, 0)
    assert (ring.line_levels(0, 0, 1)["prop1"], ring.line_levels(0, 0, 1)["prop0"]) == (0, 1)


@pytest.mark.parametrize("codes", [(128, 0, 0), (-1, 0, 0), (0, 65, 0), (0, 0, 4), (1.5, 0, 0), ("3", 0, 0), (True, 0, 0)])
def test_unknown_codes_fail(codes):
    with pytest.raises(ValueError):
        ring.line_levels(*codes)


# ---------------------------------------------------------------------------
# steps
# ---------------------------------------------------------------------------
def test_relative_step_of_one_percent():
    assert ring.relative_step(10.05e9, 9.95e9) == pytest.approx(0.01)
    assert ring.relative_step(9.95e9, 10.05e9) == pytest.approx(0.01)


def test_relative_step_needs_positive_frequencies():
    with pytest.raises(ValueError):
        ring.relative_step(0.0, 8e9)


def test_largest_step_found_in_either_order():
    falling = {0: 10.0e9, 1: 9.9e9, 2: 9.7e9, 3: 9.65e9}
    assert ring.largest_step(falling) == (pytest.approx(2 * 0.2 / 19.6), 1)
    rising = {0: 9.65e9, 1: 9.7e9, 2: 9.9e9, 3: 10.0e9}
    assert ring.largest_step(rising) == (pytest.approx(2 * 0.2 / 19.6), 1)


def test_largest_step_skips_codes_that_are_not_adjacent():
    curve = {0: 10.0e9, 1: 9.9e9, 7: 9.0e9, 8: 8.95e9}
    step, code = ring.largest_step(curve)
    assert code == 0
    assert step == pytest.approx(2 * 0.1 / 19.9)


def test_largest_step_needs_adjacent_codes():
    with pytest.raises(ValueError):
        ring.largest_step({0: 10e9, 2: 9.8e9})


# ---------------------------------------------------------------------------
# code search and units
# ---------------------------------------------------------------------------
def test_code_for_eight_gigahertz_on_a_linear_period():
    curve = {code: 1 / (100e-12 + code * 1e-12) for code in (0, 16, 32, 64, 127)}
    assert ring.code_for(curve, 8e9) == 25
    assert ring.code_for(curve, 8e9 / 1.01, fine_fraction=0.01) == 25


def test_code_for_a_target_off_the_curve_fails():
    curve = {0: 10e9, 127: 6e9}
    with pytest.raises(ValueError):
        ring.code_for(curve, 12e9)


def test_period_guess_interpolates_in_code():
    assert ring.period_guess({0: 10e9, 100: 5e9}, 50) == pytest.approx(150e-12)


def test_prop_units_against_the_fine_unit():
    assert ring.units_of(8.0e9, 8.0e9 - 600e3, 2.4e6) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        ring.units_of(8.0e9, 7.9e9, 0.0)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def test_a_short_run_is_told_from_a_failed_one():
    short = "Error: measure  last_s  when(WHEN) : out of interval\nUndefined parameter [last_s]\n"
    assert ring.missing_edge(short) == "last_s"
    assert ring.missing_edge("Undefined parameter [rise2_s]\n") == "rise2_s"
    assert ring.missing_edge("Error: Transient op failed, timestep too small\n" + short) is None
    assert ring.missing_edge("Undefined parameter [vdd]\n") is None


def test_deck_without_title_line_fails(tmp_path):
    deck = tmp_path / "ring.sp"
    deck.write_text(".include spice/ring.sp\n.end\n")
    with pytest.raises(ring.spice.SimulationError):
        ring.body({"coarse": 1}, deck)


def test_deck_gets_the_codes_after_its_own_params(tmp_path):
    deck = tmp_path / "ring.sp"
    deck.write_text("* title\n.param coarse = 64\n.end\n")
    text = ring.body({"coarse": 5, "nfine": 12}, deck)
    assert ".end" not in text
    assert text.index(".param coarse = 64") < text.index(".param coarse=5")
    assert ".param nfine=12" in text


# ---------------------------------------------------------------------------
# shared code-line deck
# ---------------------------------------------------------------------------
CODE_DECK = ring.spice.ROOT / "benches" / "ring_codes.sp"
SOURCE = re.compile(r"^(v[cf]\d+)\s+(\w+)\s+0\s+\{(.+)\}$", re.I)
LINE = re.compile(r"^(r[cf]\d+)\s+(\w+)\s+(\w+)\s+\{rline\}$", re.I)
CHOICE = re.compile(r"^(.+?)\?(.+?):(.+)$")


def line_volts(coarse, fine):
    """Level of every coarse and fine line, in units of vdd, from the shared deck's sources."""
    sources, lines = {}, {}
    for text in CODE_DECK.read_text().splitlines():
        if found := SOURCE.match(text.strip()):
            expression = found[3]
            if choice := CHOICE.match(expression):
                expression = f"({choice[2]}) if ({choice[1]}) else ({choice[3]})"
            sources[found[2]] = eval(expression, {"floor": math.floor, "vdd": 1, "coarse": coarse, "nfine": fine})
        elif found := LINE.match(text.strip()):
            lines[found[3]] = found[2]
    return {pin: sources[node] for pin, node in lines.items()}


@pytest.mark.parametrize("bench", ["ring.sp", "duty.sp"])
def test_each_bench_takes_the_code_lines_from_the_shared_deck(bench):
    text = (ring.spice.ROOT / "benches" / bench).read_text()
    assert len(re.findall(r"(?im)^\.include\s+benches/ring_codes\.sp\s*$", text)) == 1
    assert not re.search(r"(?im)^[vr][cf]\d+\s", text)


@pytest.mark.parametrize("bench", ["ring.sp", "ring_bands.sp"])
def test_each_ring_bench_takes_the_loaded_ring_from_the_shared_deck(bench):
    text = (ring.spice.ROOT / "benches" / bench).read_text()
    assert len(re.findall(r"(?im)^\.include\s+benches/ring_loaded\.sp\s*$", text)) == 1
    assert not re.search(r"(?im)^(x\w+|cload|\.include\s+spice/|\.nodeset|\.option)\b", text)


def test_shared_deck_drives_the_levels_of_the_driver():
    codes = [(coarse, 0) for coarse in range(ring.COARSE_MAX + 1)] + [(5, fine) for fine in range(ring.FINE_MAX + 1)]
    for coarse, fine in codes:
        levels = ring.line_levels(coarse, fine, 0)
        volts = line_volts(coarse, fine)
        assert set(volts) == {name for name in levels if not name.startswith("prop")}
        assert all(volts[name] == levels[name] for name in volts), (coarse, fine)
