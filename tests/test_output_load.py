# ---------------------------------------------------------------------------
# test_output_load.py  ck_tx load table and its document section
# ---------------------------------------------------------------------------
import re

import pytest

from lickstart import crossings, output_load, spice
from lickstart.benches import duty, gate
from lickstart.output_load import Point, Unreadable

TT = spice.corners()["tt"]


def place_of(load, route):
    return "at the buffer" if load == 10 else f"behind {route} um of M4"


def gate_text(load=40, corner="tt", pulse=47.25, place=None, route=50):
    place = place or place_of(load, route)
    return (f"# load {load} fF {place} at {corner}\n# step  0: min_pulse_pct {pulse:.4g}\n"
            f"min_pulse_pct = {pulse}\nduty_pct = 49.4\nduty_shift_pct = -0.1\npower_mw = 0.12\n")


def duty_text(load=40, corner="tt", low=48.1, high=49.9, seeds=20, route=50):
    return (f"# load {load} fF {place_of(load, route)} at {corner}\n# coarse 33 at {corner}, schematic\n"
            f"min_pct = {low}\nmax_pct = {high}\nnominal_pct = 49.3\nck_nominal_pct = 49.4\n"
            f"worst_shift_pct = 0.5\nseeds = {seeds}\ncoarse_code = 33\nfreq_ghz = 8.03\n")


def write_run(folder, bench, point, text, status="0", error=""):
    stem = folder / f"{bench}_{point.name}"
    stem.with_suffix(".out").write_text(text)
    stem.with_suffix(".err").write_text(error)
    stem.with_suffix(".status").write_text(status + "\n")


def write_all(folder, corners=("tt",), pulse=47.0, low=48.0, high=50.0):
    for point in output_load.load_points(corners, gate.ROUTES):
        write_run(folder, "gate", point, gate_text(point.load, point.corner, pulse, route=point.route))
        write_run(folder, "duty", point, duty_text(point.load, point.corner, low, high, route=point.route))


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


def test_unknown_route_has_no_deck():
    with pytest.raises(spice.SimulationError, match="no deck for a 20 um route"):
        gate.load_params(40, 20)
    with pytest.raises(spice.SimulationError, match="no deck for 10 fF behind a route"):
        gate.load_params(10, 50)
    for driver in (gate, duty):
        with pytest.raises(SystemExit):
            driver.main(["--corner", "tt", "--load", "40", "--route", "20", "--out", "unused"])
    assert gate.main(["--corner", "tt", "--load", "10", "--route", "10", "--out", "unused"]) == 1


def test_signoff_load_writes_no_parameter():
    assert gate.load_params(10) == {}
    assert gate.body(0, params=gate.load_params(10)) == gate.body(0)
    assert gate.body(0).endswith("\n.param step=0\n")


def test_routed_load_names_its_route():
    assert gate.load_params(40) == {"load": "40f", "route": 50}
    assert gate.load_params(20, 10) == {"load": "20f", "route": 10}
    assert gate.body(0, params=gate.load_params(40)).endswith("\n.param step=0\n.param load=40f\n.param route=50\n")
    assert gate.body(0, params=gate.load_params(40, 10)).endswith("\n.param load=40f\n.param route=10\n")


@pytest.mark.parametrize("deck", [gate.DECK, duty.DECK])
def test_decks_hold_every_route(deck):
    text = deck.read_text()
    for route in gate.ROUTES:
        assert len(re.findall(rf"(?m)^\.(?:else)?if \(route == {route}\)$", text)) >= 1
    assert re.search(r"(?m)^x\w+\s+ck_tx\s+\w+\s+0\s+tx_route_short\s*$", text)
    assert re.search(r"(?m)^x\w+\s+ck_tx\s+\w+\s+0\s+tx_route\s*$", text)


def test_routes_scale_with_length():
    text = (spice.BLOCKS / "tx_route.sp").read_text()
    totals = {}
    for name in ("tx_route", "tx_route_short"):
        body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", text)[0]
        ohms = sum(float(value) for value in re.findall(r"(?m)^r\d\s+\S+\s+\S+\s+\{([\d.]+)\*rscale\}", body))
        farads = sum(float(value) for value in re.findall(r"(?m)^c\d\s+\S+\s+\S+\s+\{([\d.]+)f\*cscale\}", body))
        totals[name] = (ohms, farads)
    assert totals["tx_route"] == pytest.approx((50 * 20.3083, 50 * 0.189434))
    assert totals["tx_route_short"] == pytest.approx((10 * 20.3083, 10 * 0.189434))


@pytest.mark.parametrize("deck", [gate.DECK, duty.DECK])
def test_decks_default_to_the_signoff_load(deck):
    text = deck.read_text()
    assert re.search(r"(?m)^\.param load\s*=\s*10f\s*$", text)
    assert re.search(r"(?m)^\.param route\s*=\s*0\s*$", text)


def test_load_line_is_read_back():
    assert gate.load_line(40, None, TT) == "# load 40 fF behind 50 um of M4 at tt"
    for point in output_load.load_points(["tt"], gate.ROUTES):
        found = output_load.LOAD_LINE.match(gate.load_line(point.load, point.route, TT))
        assert found and int(found[1]) == point.load and found[3] == "tt"
        assert (int(found[2]) if found[2] else None) == point.route


def test_points_are_the_signoff_load_and_each_route():
    names = [point.name for point in output_load.load_points(["tt", "ss"], (50, 10))]
    assert names == ["tt_10", "tt_20_10", "tt_20_50", "tt_40_10", "tt_40_50",
                     "ss_10", "ss_20_10", "ss_20_50", "ss_40_10", "ss_40_50"]


# ---------------------------------------------------------------------------
# one run's figures
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    assert output_load.figures(gate_text(pulse=46.5), "gate", Point("tt", 40, 50)) == {"min_pulse_pct": 46.5}
    taken = output_load.figures(duty_text(low=47.9, high=51.2, route=10), "duty", Point("tt", 40, 10))
    assert taken == {"min_pct": 47.9, "max_pct": 51.2, "seeds": 20}
    assert output_load.figures(gate_text(load=10, pulse=49.4), "gate", Point("tt", 10)) == {"min_pulse_pct": 49.4}


@pytest.mark.parametrize("text, match", [
    (gate_text(load=20), "names load 20 fF"),
    (gate_text(corner="ss"), "at ss"),
    (gate_text(place="at the buffer"), "at the buffer"),
    (gate_text(route=10), "behind 10 um"),
    (gate_text(place="behind tx_route"), "no single '# load' line"),
    (gate_text().replace("# load", "# weight"), "no single '# load' line"),
    (gate_text() + gate_text().splitlines()[0] + "\n", "no single '# load' line"),
    (gate_text().replace("min_pulse_pct = 47.25", "min_pulse_pct = nan"), "not a plain number"),
    (gate_text().replace("min_pulse_pct = 47.25", "shortest pulse 47.25"), "unparsed line"),
    (gate_text().replace("min_pulse_pct = 47.25\n", ""), "no min_pulse_pct"),
])
def test_wrong_or_garbled_gate_run_fails(text, match):
    with pytest.raises(Unreadable, match=match):
        output_load.figures(text, "gate", Point("tt", 40, 50))


def test_duty_run_with_fewer_seeds_fails():
    with pytest.raises(Unreadable, match="19 seeds"):
        output_load.figures(duty_text(seeds=19), "duty", Point("tt", 40, 50))


def test_failed_or_unfinished_run_fails(tmp_path):
    point = Point("ss", 40, 50)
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
    first, second = Point("tt", 20, 50), Point("ss", 40, 10)
    for points in ([first, second], [second, first]):
        found = output_load.misses(points, {first: good, second: bad}, BOUNDS)
        assert found == ["ss at 40 fF behind 10 um: gate.min_pulse_pct 44.00 % (row gate_pulse)",
                         "ss at 40 fF behind 10 um: duty.max_pct 53.50 % (row duty_high)"]


def test_longest_route_that_meets_every_row():
    good = output_load.margins({"min_pulse_pct": 49.0}, {"min_pct": 48.0, "max_pct": 51.0}, BOUNDS)
    bad = output_load.margins({"min_pulse_pct": 34.0}, {"min_pct": 48.0, "max_pct": 51.0}, BOUNDS)
    points = output_load.load_points(["tt", "ss"], gate.ROUTES)
    results = {point: good for point in points}
    results[Point("ss", 20, 50)] = bad
    results[Point("tt", 40, 50)] = bad
    results[Point("tt", 40, 10)] = bad
    longest = output_load.longest_routes(points, results, BOUNDS)
    assert longest == {20: 10, 40: None}
    assert output_load.reach(longest) == ("The longest route measured that meets every row at every corner is "
                                          "10 um with 20 fF, and no route measured does so with 40 fF.")
    results[Point("tt", 40, 10)] = good
    results[Point("ss", 20, 50)] = good
    longest = output_load.longest_routes(points, results, BOUNDS)
    assert longest == {20: 50, 40: 10}
    assert output_load.reach(longest).endswith("is 50 um with 20 fF and 10 um with 40 fF.")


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
    assert re.search(r"(?m)^tt\s+10\s+40\s+47\.00\s+\+2\.00\s+48\.00\s+\+1\.00\s+50\.00\s+\+3\.00$", text)
    assert re.search(r"(?m)^tt\s+none\s+10\s+47\.00\s", text)
    assert [found for found in re.findall(r"(?m)^tt\s+(\w+)\s+(\d+)\s", text)] == [
        ("none", "10"), ("10", "20"), ("50", "20"), ("10", "40"), ("50", "40")]
    assert "20 and 40 fF behind 10 and 50 um" in " ".join(text.split())
    assert "is 50 um with 20 fF and 50 um with 40 fF." in " ".join(text.split())


def test_report_with_a_miss_writes_and_fails(tmp_path):
    write_all(tmp_path, low=46.5)
    document = tmp_path / "limits.rst"
    assert output_load.main([str(tmp_path), str(document), "--corner", "tt", "--commit", "0123456789ab"]) == 1
    assert "tt at 40 fF behind 10 um: duty.min_pct 46.50 % (row duty_low)" in document.read_text()
    assert "tt at 10 fF: duty.min_pct 46.50 % (row duty_low)" in document.read_text()


@pytest.mark.parametrize("missing", ["duty_tt_20_10", "gate_tt_40_50", "gate_tt_10"])
def test_report_with_a_missing_run_writes_nothing(tmp_path, missing):
    write_all(tmp_path)
    (tmp_path / f"{missing}.status").unlink()
    document = tmp_path / "limits.rst"
    document.write_text("kept\n")
    assert output_load.main([str(tmp_path), str(document), "--corner", "tt", "--commit", "0123456789ab"]) == 1
    assert document.read_text() == "kept\n"


def test_report_at_one_route_needs_no_other(tmp_path):
    write_all(tmp_path)
    for stem in ("gate_tt_20_10", "duty_tt_40_10"):
        (tmp_path / f"{stem}.status").unlink()
    document = tmp_path / "limits.rst"
    assert output_load.main([str(tmp_path), str(document), "--corner", "tt", "--route", "50",
                             "--commit", "0123456789ab"]) == 0
    assert len(re.findall(r"(?m)^tt\s+(none|50)\s", document.read_text())) == 3


def test_report_at_an_unknown_route_fails(tmp_path):
    write_all(tmp_path)
    with pytest.raises(SystemExit):
        output_load.main([str(tmp_path), str(tmp_path / "limits.rst"), "--route", "30"])
