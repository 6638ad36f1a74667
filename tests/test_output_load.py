# ---------------------------------------------------------------------------
# test_output_load.py  ck_tx load table and its document section
# ---------------------------------------------------------------------------
import re

import pytest

from lickstart import crossings, output_load, spice
from lickstart.benches import duty, gate
from lickstart.output_load import Point, Unreadable

TT = spice.corners()["tt"]


def gate_text(load=40, corner="tt", pulse=47.25, place=None):
    place = place or ("behind tx_route" if load != 10 else "at the buffer")
    return (f"# load {load} fF {place} at {corner}\n# step  0: min_pulse_pct {pulse:.4g}\n"
            f"min_pulse_pct = {pulse}\nduty_pct = 49.4\nduty_shift_pct = -0.1\npower_mw = 0.12\n")


def duty_text(load=40, corner="tt", low=48.1, high=49.9, seeds=20):
    place = "behind tx_route" if load != 10 else "at the buffer"
    return (f"# load {load} fF {place} at {corner}\n# coarse 33 at {corner}, schematic\n"
            f"min_pct = {low}\nmax_pct = {high}\nnominal_pct = 49.3\nck_nominal_pct = 49.4\n"
            f"worst_shift_pct = 0.5\nseeds = {seeds}\ncoarse_code = 33\nfreq_ghz = 8.03\n")


def write_run(folder, bench, point, text, status="0", error=""):
    stem = folder / f"{bench}_{point.name}"
    stem.with_suffix(".out").write_text(text)
    stem.with_suffix(".err").write_text(error)
    stem.with_suffix(".status").write_text(status + "\n")


def write_all(folder, corners=("tt",), pulse=47.0, low=48.0, high=50.0):
    for corner in corners:
        for load in gate.LOADS:
            point = Point(corner, load)
            write_run(folder, "gate", point, gate_text(load, corner, pulse))
            write_run(folder, "duty", point, duty_text(load, corner, low, high))


BOUNDS = output_load.limits(crossings.limits())


# ---------------------------------------------------------------------------
# loads of the drivers
# ---------------------------------------------------------------------------
def test_unknown_load_has_no_deck():
    with pytest.raises(spice.SimulationError, match="no deck for a 30 fF load"):
        gate.load_params(30)
    for driver in (gate, duty):
        with pytest.raises(SystemExit):
            driver.main(["--corner", "tt", "--load", "30", "--out", "unused"])


def test_signoff_load_writes_no_parameter():
    assert gate.load_params(10) == {}
    assert gate.body(0, params=gate.load_params(10)) == gate.body(0)
    assert gate.body(0).endswith("\n.param step=0\n")
    assert gate.body(0, params=gate.load_params(40)).endswith("\n.param step=0\n.param load=40f\n.param route=1\n")


@pytest.mark.parametrize("deck", [gate.DECK, duty.DECK])
def test_decks_default_to_the_signoff_load(deck):
    text = deck.read_text()
    assert re.search(r"(?m)^\.param load\s*=\s*10f\s*$", text)
    assert re.search(r"(?m)^\.param route\s*=\s*0\s*$", text)


def test_load_line_is_read_back():
    for load in gate.LOADS:
        found = output_load.LOAD_LINE.match(gate.load_line(load, TT))
        assert found and int(found[1]) == load and found[3] == "tt"


# ---------------------------------------------------------------------------
# one run's figures
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    assert output_load.figures(gate_text(pulse=46.5), "gate", Point("tt", 40)) == {"min_pulse_pct": 46.5}
    taken = output_load.figures(duty_text(low=47.9, high=51.2), "duty", Point("tt", 40))
    assert taken == {"min_pct": 47.9, "max_pct": 51.2, "seeds": 20}


@pytest.mark.parametrize("text, match", [
    (gate_text(load=20), "names load 20 fF"),
    (gate_text(corner="ss"), "at ss"),
    (gate_text(place="at the buffer"), "at the buffer"),
    (gate_text().replace("# load", "# weight"), "no single '# load' line"),
    (gate_text() + gate_text().splitlines()[0] + "\n", "no single '# load' line"),
    (gate_text().replace("min_pulse_pct = 47.25", "min_pulse_pct = nan"), "not a plain number"),
    (gate_text().replace("min_pulse_pct = 47.25", "shortest pulse 47.25"), "unparsed line"),
    (gate_text().replace("min_pulse_pct = 47.25\n", ""), "no min_pulse_pct"),
])
def test_wrong_or_garbled_gate_run_fails(text, match):
    with pytest.raises(Unreadable, match=match):
        output_load.figures(text, "gate", Point("tt", 40))


def test_duty_run_with_fewer_seeds_fails():
    with pytest.raises(Unreadable, match="19 seeds"):
        output_load.figures(duty_text(seeds=19), "duty", Point("tt", 40))


def test_failed_or_unfinished_run_fails(tmp_path):
    point = Point("ss", 40)
    with pytest.raises(Unreadable, match="did not finish"):
        output_load.read(tmp_path, "duty", point)
    write_run(tmp_path, "duty", point, "", status="1", error="duty: measure tx_rise4 failed\n")
    with pytest.raises(Unreadable, match="exit status 1: duty: measure tx_rise4 failed"):
        output_load.read(tmp_path, "duty", point)


# ---------------------------------------------------------------------------
# margins
# ---------------------------------------------------------------------------
def test_limits_are_the_rows():
    assert BOUNDS["gate.min_pulse_pct"].low == 45
    assert BOUNDS["duty.min_pct"].low == 47
    assert BOUNDS["duty.max_pct"].high == 53


def test_missing_row_fails():
    with pytest.raises(Unreadable, match="duty_high"):
        output_load.limits({figure: limits for figure, limits in crossings.limits().items() if figure != "duty.max_pct"})


def test_margins_sign_and_size():
    met = output_load.margins({"min_pulse_pct": 49.0}, {"min_pct": 48.0, "max_pct": 51.0}, BOUNDS)
    assert met["pulse_margin"] == pytest.approx(4.0)
    assert met["low_margin"] == pytest.approx(1.0)
    assert met["high_margin"] == pytest.approx(2.0)
    missed = output_load.margins({"min_pulse_pct": 34.0}, {"min_pct": 46.0, "max_pct": 54.5}, BOUNDS)
    assert missed["pulse_margin"] == pytest.approx(-11.0)
    assert missed["low_margin"] == pytest.approx(-1.0)
    assert missed["high_margin"] == pytest.approx(-1.5)


def test_misses_name_each_missed_row_in_any_order():
    good = output_load.margins({"min_pulse_pct": 49.0}, {"min_pct": 48.0, "max_pct": 51.0}, BOUNDS)
    bad = output_load.margins({"min_pulse_pct": 44.0}, {"min_pct": 48.0, "max_pct": 53.5}, BOUNDS)
    first, second = Point("tt", 20), Point("ss", 40)
    for points in ([first, second], [second, first]):
        found = output_load.misses(points, {first: good, second: bad}, BOUNDS)
        assert found == ["ss at 40 fF: gate.min_pulse_pct 44.00 % (row gate_pulse)",
                         "ss at 40 fF: duty.max_pct 53.50 % (row duty_high)"]


# ---------------------------------------------------------------------------
# document
# ---------------------------------------------------------------------------
def body(number):
    return f"{number} Output load\n{'=' * (len(str(number)) + 12)}\n\nnew text\n"


def test_section_added_after_the_last():
    text = "title\n\n1 Operation\n===========\n\nold\n\n2 Supply\n========\n\nold\n"
    assert output_load.with_section(text, body).endswith("old\n\n3 Output load\n=============\n\nnew text\n")


def test_section_replaced_with_its_number():
    text = "1 Operation\n===========\n\nold\n\n4 Output load\n=============\n\nstale\n"
    replaced = output_load.with_section(text, body)
    assert replaced == "1 Operation\n===========\n\nold\n\n4 Output load\n=============\n\nnew text\n"


def test_section_that_is_not_last_fails():
    text = "1 Output load\n=============\n\nstale\n\n2 Supply\n========\n\nold\n"
    with pytest.raises(Unreadable, match="not the last"):
        output_load.with_section(text, body)


def test_report_writes_the_table(tmp_path):
    write_all(tmp_path)
    document = tmp_path / "limits.rst"
    code = output_load.main([str(tmp_path), str(document), "--corner", "tt", "--date", "2026-12-22",
                             "--commit", "0123456789ab"])
    text = document.read_text()
    assert code == 0
    assert "1 Output load\n=============" in text
    assert "2026-12-22 at commit 0123456789ab" in text
    assert re.search(r"(?m)^tt\s+40\s+47\.00\s+\+2\.00\s+48\.00\s+\+1\.00\s+50\.00\s+\+3\.00$", text)
    assert len(re.findall(r"(?m)^tt\s+(10|20|40)\s", text)) == 3


def test_report_with_a_miss_writes_and_fails(tmp_path):
    write_all(tmp_path, low=46.5)
    document = tmp_path / "limits.rst"
    assert output_load.main([str(tmp_path), str(document), "--corner", "tt", "--commit", "0123456789ab"]) == 1
    assert "tt at 40 fF: duty.min_pct 46.50 % (row duty_low)" in document.read_text()


def test_report_with_a_missing_run_writes_nothing(tmp_path):
    write_all(tmp_path)
    (tmp_path / "duty_tt_20.status").unlink()
    document = tmp_path / "limits.rst"
    document.write_text("kept\n")
    assert output_load.main([str(tmp_path), str(document), "--corner", "tt", "--commit", "0123456789ab"]) == 1
    assert document.read_text() == "kept\n"
