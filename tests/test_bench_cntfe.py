# ---------------------------------------------------------------------------
# test_bench_cntfe.py  Johnson counter driver, known answers
# ---------------------------------------------------------------------------
import re

import pytest

from lickstart import spice
from lickstart.benches import RING_HIGHEST_HZ, cntfe

TT = spice.Corner("tt", "tt", 0.7, 25.0)
SEQUENCE = [0x00, 0x01, 0x03, 0x07, 0x0f, 0x1f, 0x3f, 0x7f, 0xff, 0xfe, 0xfc, 0xf8, 0xf0, 0xe0, 0xc0, 0x80]
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)
CLOCKS = [cntfe.F_USE] + sorted(highest / 4 for highest in RING_HIGHEST_HZ.values())
SAMPLE = re.compile(r"^\.meas tran (e\d+|clear|resumed)_v0 find v\(count0\) at=\{(.+)\}$", re.M)


def decode(word):
    """State number as the testbench's own state measures count it."""
    ones = bin(word).count("1")
    return ones if word & 1 else (16 - ones) * (ones > 0)


def samples(word, tag, vdd=0.7):
    return {f"{tag}_v{bit}": vdd * 0.98 if word >> bit & 1 else vdd * 0.01 for bit in range(8)}


def log(**figures):
    return "\n".join(f"{name:<20}=  {value:.9e}" for name, value in figures.items()) + "\n"


def result(words=None, in_clear=0, resumed=0x07):
    words = [SEQUENCE[edge % 16] for edge in range(cntfe.FREE_EDGES + 1)] if words is None else words
    return cntfe.Result(words=words, word_in_clear=in_clear, word_resumed=resumed, clear_s=40e-12, power_w=0.1e-3)


# ---------------------------------------------------------------------------
# Johnson states
# ---------------------------------------------------------------------------
def test_sequence_from_the_cleared_state():
    assert [cntfe.johnson(edge) for edge in range(16)] == SEQUENCE
    assert cntfe.johnson(16) == 0
    assert cntfe.johnson(20) == 0x0f


def test_one_bit_changes_per_edge_over_sixteen_states():
    words = [cntfe.johnson(edge) for edge in range(48)]
    assert len(set(words)) == 16
    for before, after in zip(words, words[1:]):
        assert bin(before ^ after).count("1") == 1
    assert words[16:32] == words[:16]


def test_states_agree_with_the_testbench_state_count():
    assert [decode(cntfe.johnson(edge)) for edge in range(40)] == [edge % 16 for edge in range(40)]


# ---------------------------------------------------------------------------
# stray states
# ---------------------------------------------------------------------------
def test_next_word_follows_the_count():
    assert [cntfe.next_word(cntfe.johnson(edge)) for edge in range(32)] == [cntfe.johnson(edge + 1) for edge in range(32)]


@pytest.mark.parametrize("word, following", [(0x02, 0x07), (0x12, 0x25), (0x80, 0x00), (0x4d, 0x9b)])
def test_next_word_of_a_stray_state(word, following):
    assert cntfe.next_word(word) == following


def test_stray_enters_the_count_on_edge_thirteen():
    words = cntfe.stray_words(cntfe.STRAY)
    first = next(edge for edge, word in enumerate(words) if word in SEQUENCE)
    assert first == 13
    assert words[first:] == [SEQUENCE[(SEQUENCE.index(words[first]) + step) % 16] for step in range(len(words) - first)]


def test_no_state_is_further_from_the_count():
    def distance(word):
        edges = 0
        while word not in SEQUENCE:
            word, edges = cntfe.next_word(word), edges + 1
        return edges

    assert max(distance(word) for word in range(256)) == distance(cntfe.STRAY)


def test_recovery_must_match_every_word():
    assert cntfe.recovers_right(result(cntfe.stray_words(0x4d)), 0x4d)
    words = cntfe.stray_words(0x4d)
    words[5] ^= 0x10
    assert not cntfe.recovers_right(result(words), 0x4d)
    assert not cntfe.recovers_right(result(), 0x4d)
    assert not cntfe.recovers_right(result(cntfe.stray_words(0x4d)[:12]), 0x4d)


def test_stray_deck_skips_the_first_clear_and_sets_every_stage():
    body = cntfe.body(cntfe.F_USE, 0x4d)
    assert re.findall(r"(?m)^\.param clr0=(\S+)$", body) == ["0"]
    levels = dict(re.findall(r"v\(xdut\.q(\d)b\)=\{(\d)\*vdd\}", body))
    assert sorted(levels) == [str(bit) for bit in range(8)]
    assert sum((1 - int(level)) << int(bit) for bit, level in levels.items()) == 0x4d


def test_counting_deck_keeps_the_first_clear():
    body = cntfe.body(cntfe.F_USE)
    assert not re.search(r"(?m)^\.ic\b", body)
    assert not re.search(r"(?m)^\.param clr0=", body)


@pytest.mark.parametrize("stray", [256, -1])
def test_stray_outside_the_word_fails(stray):
    with pytest.raises(ValueError):
        cntfe.body(cntfe.F_USE, stray)


# ---------------------------------------------------------------------------
# sampled words
# ---------------------------------------------------------------------------
def test_count0_is_the_least_significant_bit():
    figures = {"vdd_v": 0.7, **samples(0x01, "e1")}
    assert cntfe.sampled_word(figures, "e1") == 0x01
    figures = {"vdd_v": 0.7, **samples(0x80, "e15")}
    assert cntfe.sampled_word(figures, "e15") == 0x80


def test_word_from_levels():
    figures = {"vdd_v": 0.7, **samples(0xf8, "e11"), **samples(0x07, "resumed")}
    assert cntfe.sampled_word(figures, "e11") == 0xf8
    assert cntfe.sampled_word(figures, "resumed") == 0x07


def test_threshold_is_half_the_measured_supply():
    figures = {f"e2_v{bit}": 0.0 for bit in range(8)}
    figures["e2_v1"] = 0.34
    assert cntfe.sampled_word({**figures, "vdd_v": 0.665}, "e2") == 0x02
    assert cntfe.sampled_word({**figures, "vdd_v": 0.735}, "e2") == 0x00


def test_missing_bit_fails():
    figures = {"vdd_v": 0.7, **samples(0x0f, "e4")}
    del figures["e4_v5"]
    with pytest.raises(spice.SimulationError, match="e4_v5"):
        cntfe.sampled_word(figures, "e4")


def test_missing_supply_fails():
    with pytest.raises(spice.SimulationError):
        cntfe.sampled_word(samples(0x0f, "e4"), "e4")


# ---------------------------------------------------------------------------
# count and clear checks
# ---------------------------------------------------------------------------
def test_right_sequence_passes():
    assert cntfe.counts_right(result())


def test_one_wrong_word_fails():
    words = result().words
    words[13] = 0xf0
    assert not cntfe.counts_right(result(words))


def test_two_swapped_words_fail():
    words = result().words
    words[6], words[7] = words[7], words[6]
    assert not cntfe.counts_right(result(words))


def test_counter_on_every_second_edge_fails():
    words = [SEQUENCE[(edge // 2) % 16] for edge in range(cntfe.FREE_EDGES + 1)]
    assert not cntfe.counts_right(result(words))


def test_counter_shifting_from_the_msb_fails():
    reversed_bits = [int(f"{word:08b}"[::-1], 2) for word in result().words]
    assert not cntfe.counts_right(result(reversed_bits))


@pytest.mark.parametrize("count", [0, 5])
def test_short_sample_list_does_not_pass(count):
    try:
        passed = cntfe.counts_right(result(result().words[:count]))
    except (ValueError, spice.SimulationError):
        return
    assert not passed


def test_clean_clear_passes():
    assert cntfe.clears_right(result())


def test_word_before_the_first_edge_must_be_zero():
    words = result().words
    words[0] = 0x01
    assert not cntfe.clears_right(result(words))


def test_word_during_the_clear_must_be_zero():
    assert not cntfe.clears_right(result(in_clear=0x01))


@pytest.mark.parametrize("resumed", [0x03, 0x0f, 0x00])
def test_resume_must_be_exactly_three_edges(resumed):
    assert not cntfe.clears_right(result(resumed=resumed))


# ---------------------------------------------------------------------------
# top clock
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_top_clock_is_a_quarter_of_the_highest_ring_frequency(monkeypatch, name):
    monkeypatch.setattr(cntfe, "RING_HIGHEST_HZ", {"tt": 12e9, "ss": 9e9})
    assert cntfe.fastest(spice.Corner(name, name, 0.7, 25.0)) == {"tt": 3e9, "ss": 2.25e9}[name]


def test_corner_without_a_highest_ring_frequency_fails():
    with pytest.raises(spice.SimulationError, match="hot"):
        cntfe.fastest(spice.Corner("hot", "tt", 0.7, 125.0))


def test_fast_run_uses_the_corner_top_clock(monkeypatch, capsys, tmp_path):
    clocks = []

    def counter(at, folder, fck=cntfe.F_USE, stray=None):
        clocks.append((fck, stray))
        return right_counter(at, folder, fck, stray)

    monkeypatch.setattr(cntfe, "measure", counter)
    assert cntfe.main(["--corner", "ss", "--out", str(tmp_path)]) == 0
    assert clocks == [(cntfe.F_USE, None), (pytest.approx(RING_HIGHEST_HZ["ss"] / 4), None), (cntfe.F_USE, cntfe.STRAY)]
    assert spice.values(capsys.readouterr().out)["f_max_ghz"] == pytest.approx(RING_HIGHEST_HZ["ss"] / 4e9)


# ---------------------------------------------------------------------------
# sample times
# ---------------------------------------------------------------------------
def deck_params(text):
    """Deck parameters as ngspice resolves them, the last .param of a name winning."""
    expressions = {name: re.sub(r"(?<=\d)p$", "e-12", value.strip("{}")) for name, value in PARAM.findall(text)}
    values = {}
    while len(values) < len(expressions):
        known = len(values)
        for name, expression in expressions.items():
            try:
                values[name] = eval(expression, {"__builtins__": {}}, dict(values))
            except NameError:
                pass
        assert len(values) > known, "unresolved deck parameters"
    return values


def sample_times(fck):
    body = cntfe.body(fck)
    params = deck_params(body)
    times = {tag: eval(expression, {"__builtins__": {}}, params) for tag, expression in SAMPLE.findall(body)}
    return times, params


def ck4_edge(params, number):
    """Middle of ck4 rising edge number (from 1) in the deck's clock source."""
    return params["tck0"] + (number - 1) * params["tper"]


@pytest.mark.parametrize("fck", CLOCKS)
def test_deck_runs_at_the_requested_clock(fck):
    _, params = sample_times(fck)
    assert params["tper"] == pytest.approx(1 / fck)
    assert params["nfree"] == cntfe.FREE_EDGES


@pytest.mark.parametrize("fck", CLOCKS)
def test_each_word_is_sampled_between_its_edge_and_the_next(fck):
    times, params = sample_times(fck)
    tper = params["tper"]
    assert params["tclr0"] < times["e0"] < ck4_edge(params, 1) - 0.1 * tper
    for edge in range(1, cntfe.FREE_EDGES + 1):
        assert ck4_edge(params, edge) + 0.2 * tper < times[f"e{edge}"] < ck4_edge(params, edge + 1) - 0.2 * tper
    assert times[f"e{cntfe.FREE_EDGES}"] < params["tclr1"]


@pytest.mark.parametrize("fck", CLOCKS)
def test_clear_sample_falls_within_the_clear(fck):
    times, params = sample_times(fck)
    edges = [ck4_edge(params, number) for number in range(1, 40)]
    assert params["tclr1"] < times["clear"] < params["tclr2"]
    assert sum(params["tclr1"] < edge < times["clear"] for edge in edges) == 2


@pytest.mark.parametrize("fck", CLOCKS)
def test_resume_sample_follows_exactly_three_edges(fck):
    times, params = sample_times(fck)
    edges = [ck4_edge(params, number) for number in range(1, 40)]
    assert sum(params["tclr2"] < edge < times["resumed"] for edge in edges) == 3
    assert times["resumed"] <= params["tstop"]


def test_every_bit_is_sampled():
    body = cntfe.body(cntfe.F_USE)
    for tag in [f"e{edge}" for edge in range(cntfe.FREE_EDGES + 1)] + ["clear", "resumed"]:
        for bit in range(8):
            assert f".meas tran {tag}_v{bit} find v(count{bit}) " in body
    assert ".meas tran vdd_v param='vdd'" in body


# ---------------------------------------------------------------------------
# log parsing
# ---------------------------------------------------------------------------
def counter_log(words=None, in_clear=0, resumed=0x07, **extra):
    words = [cntfe.johnson(edge) for edge in range(cntfe.FREE_EDGES + 1)] if words is None else words
    figures = {"vdd_v": 0.7}
    for edge, word in enumerate(words):
        figures.update(samples(word, f"e{edge}"))
    figures.update(samples(in_clear, "clear"))
    figures.update(samples(resumed, "resumed"))
    figures.update(extra)
    return figures


class Simulator:
    def __init__(self, figures):
        self.figures = figures
        self.runs = []

    def run(self, body, folder, name, at, **options):
        self.runs.append(name)
        return log(**self.figures)


@pytest.fixture
def simulator(monkeypatch):
    fake = Simulator(counter_log(clear_ps=42.0, power_mw=0.25))
    monkeypatch.setattr(spice, "run", fake.run)
    return fake


def test_result_from_a_log(simulator, tmp_path):
    measured = cntfe.measure(TT, tmp_path, 3e9)
    assert measured.words == [cntfe.johnson(edge) for edge in range(21)]
    assert (measured.word_in_clear, measured.word_resumed) == (0x00, 0x07)
    assert measured.clear_s == pytest.approx(42e-12)
    assert measured.power_w == pytest.approx(0.25e-3)
    assert simulator.runs == ["cntfe_3ghz"]
    assert cntfe.counts_right(measured) and cntfe.clears_right(measured)


@pytest.mark.parametrize("name", ["clear_ps", "power_mw", "resumed_v7", "e20_v0", "clear_v3"])
def test_missing_figure_fails(simulator, tmp_path, name):
    del simulator.figures[name]
    with pytest.raises(spice.SimulationError, match=name):
        cntfe.measure(TT, tmp_path)


def test_missing_supply_is_named(simulator, tmp_path):
    del simulator.figures["vdd_v"]
    with pytest.raises(spice.SimulationError, match="vdd_v"):
        cntfe.measure(TT, tmp_path)


def test_failed_measure_fails(simulator, tmp_path, monkeypatch):
    text = "Error: measure  t_low_s  when(WHEN) : out of interval\n" + log(**simulator.figures)
    monkeypatch.setattr(spice, "run", lambda body, folder, name, at, **options: text)
    with pytest.raises(spice.SimulationError, match="t_low_s"):
        cntfe.measure(TT, tmp_path)


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------
def right_counter(at, folder, fck=cntfe.F_USE, stray=None):
    return result() if stray is None else result(cntfe.stray_words(stray))


def test_fast_run_that_does_not_clear_fails_counts_ok(monkeypatch, capsys, tmp_path):
    def counter(at, folder, fck=cntfe.F_USE, stray=None):
        if stray is not None:
            return right_counter(at, folder, fck, stray)
        return result(resumed=0x07 if fck == cntfe.F_USE else 0x0f)

    monkeypatch.setattr(cntfe, "measure", counter)
    assert cntfe.main(["--corner", "tt", "--out", str(tmp_path)]) == 0
    figures = spice.values(capsys.readouterr().out)
    assert figures == {"counts_ok": 1, "clear_ok": 1, "clear_ps": pytest.approx(40.0),
                       "power_mw": pytest.approx(0.1), "f_max_ghz": pytest.approx(RING_HIGHEST_HZ["tt"] / 4e9), "counts_max_ok": 0,
                       "recovers_ok": 1}


def test_nominal_miscount_clears_counts_ok(monkeypatch, capsys, tmp_path):
    def counter(at, folder, fck=cntfe.F_USE, stray=None):
        if stray is not None:
            return right_counter(at, folder, fck, stray)
        words = result().words
        if fck == cntfe.F_USE:
            words[9] = 0xff
        return result(words)

    monkeypatch.setattr(cntfe, "measure", counter)
    cntfe.main(["--corner", "tt", "--out", str(tmp_path)])
    figures = spice.values(capsys.readouterr().out)
    assert (figures["counts_ok"], figures["clear_ok"], figures["counts_max_ok"], figures["recovers_ok"]) == (0, 1, 1, 1)


def test_counter_that_comes_up_cleared_fails_recovers_ok(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cntfe, "measure", lambda at, folder, fck=cntfe.F_USE, stray=None: result())
    cntfe.main(["--corner", "tt", "--out", str(tmp_path)])
    figures = spice.values(capsys.readouterr().out)
    assert (figures["counts_ok"], figures["counts_max_ok"], figures["recovers_ok"]) == (1, 1, 0)
