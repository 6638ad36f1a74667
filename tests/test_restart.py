# ---------------------------------------------------------------------------
# test_restart.py  restart bench figures against known answers
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lickstart import measure, spice
from lickstart.benches import restart
from lickstart.benches.restart import (AFTER_EDGES, HOLD_EDGE, JUDGED_FROM, LOCK_EDGES, RESTART, RestartError,
                                       restart_errors, restart_figures)
from lickstart.fits import RELEASE, T_REF, LoopError, reference_edge

TT = spice.Corner("tt", "tt", 0.7, 25.0)
PS = 1e-12
LOCK = np.array([20, 12, 6, 2, 4]) * PS          # held cycles, then a locked value of 3 ps


def after(tail, first=-9.0):
    """Errors after the restart: first, six settling edges, then the judged tail (ps)."""
    return np.array([first, -6, -3, -1, 1, 2, 40][:JUDGED_FROM - 1] + list(tail)) * PS


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def test_known_answer():
    figures = restart_figures(LOCK, after([5, -4, 3]))
    assert figures["locked_ps"] == pytest.approx(3.0)
    assert figures["error_ps"] == pytest.approx(7.0)
    assert figures["first_error_ps"] == pytest.approx(-9.0)
    assert figures["first_from_locked_ps"] == pytest.approx(-12.0)


@pytest.mark.parametrize("tail, answer", [([10, -1], 7.0), ([-1, 10], 7.0), ([-6, 8], 9.0), ([8, -6], 9.0)])
def test_unequal_values_in_both_orders(tail, answer):
    assert restart_figures(LOCK, after(tail))["error_ps"] == pytest.approx(answer)


def test_edges_before_the_eighth_are_not_judged():
    """The 40 ps of the seventh edge is left out, and the same value on the eighth counts."""
    assert restart_figures(LOCK, after([3, 3, 3]))["error_ps"] == pytest.approx(0.0)
    assert restart_figures(LOCK, after([40, 3, 3]))["error_ps"] == pytest.approx(37.0)


def test_the_locked_value_leaves_out_the_held_cycles():
    assert restart_figures(LOCK, after([3]), held=0)["locked_ps"] == pytest.approx(8.8)


def test_too_few_edges_after_the_restart_fail():
    with pytest.raises(RestartError, match="fewer than"):
        restart_figures(LOCK, after([])[:JUDGED_FROM - 1])


def test_no_locked_edge_after_the_held_cycles_fails():
    with pytest.raises(RestartError, match="held cycles"):
        restart_figures(LOCK[:3], after([3]))


def test_an_error_that_is_not_a_number_fails():
    with pytest.raises(RestartError, match="finite"):
        restart_figures(LOCK, after([float("nan")]))


# ---------------------------------------------------------------------------
# edges of a run
# ---------------------------------------------------------------------------
def edges(lock=LOCK, restarted=None, cycles=AFTER_EDGES):
    """Reference edges and divided edges at the given errors, none in standby."""
    restarted = (after([3, 3, 3]) if restarted is None else restarted)[:cycles]
    references = np.array([reference_edge(index) for index in range(RESTART + 1 + cycles)])
    divided = list(references[RELEASE + 1:RELEASE + 1 + LOCK_EDGES] + lock)
    divided += list(references[RESTART + 1:RESTART + 1 + restarted.size] + restarted)
    return references, np.array(divided)


def test_errors_of_each_part():
    lock, restarted = restart_errors(*edges())
    assert lock == pytest.approx(LOCK, abs=1e-18)
    assert restarted == pytest.approx(after([3, 3, 3]), abs=1e-18)


def test_a_run_that_ends_early_fails():
    with pytest.raises(RestartError, match="after the restart"):
        restart_errors(*edges(cycles=AFTER_EDGES - 1))


def test_a_divided_edge_in_standby_fails():
    references, divided = edges()
    divided = np.sort(np.append(divided, references[HOLD_EDGE + 1]))
    with pytest.raises(RestartError, match="standby"):
        restart_errors(references, divided)


def test_a_lost_divided_edge_fails():
    references, divided = edges()
    with pytest.raises(RestartError, match="no divided edge"):
        restart_errors(references, np.delete(divided, LOCK_EDGES + 4))


# ---------------------------------------------------------------------------
# files of a run
# ---------------------------------------------------------------------------
def write_run(folder, trace=True):
    """A waveform file of square ref and div at 250 MHz and a trace with one line an edge."""
    time = np.arange(0, reference_edge(4), 5e-12)
    square = ((time - reference_edge(0)) % T_REF < T_REF / 2) * TT.vdd
    table = []
    for vector in restart.VECTORS:
        table += [time, square if vector in ("v(ref)", "v(div)") else np.zeros(time.size)]
    np.savetxt(folder / "restart.txt", np.column_stack(table))
    if trace:
        lines = ["# cycle  time_ps  error_ps  early  used  units  prop  gear  integral"]
        lines += [f"{index + 1} {reference_edge(index) * 1e12:.3f} 0.0 1 0 40 01 narrow 2570" for index in range(4)]
        (folder / "restart.trace").write_text("\n".join(lines) + "\n")


def test_read_run(tmp_path):
    write_run(tmp_path)
    references, divided, trace = restart.read_run(tmp_path, TT)
    assert references.size == 4 and divided.size == 4
    assert references[1] == pytest.approx(reference_edge(1), abs=3e-12)
    assert trace["integral"].tolist() == [2570] * 4


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        restart.read_run(tmp_path, TT)


def test_a_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "restart.txt").write_text("0 0.7 0 0.7\n1e-12 garbled 1e-12 0.7\n")
    with pytest.raises(measure.MeasureError):
        restart.read_run(tmp_path, TT)


def test_a_missing_trace_fails(tmp_path):
    write_run(tmp_path, trace=False)
    with pytest.raises(RestartError, match="trace"):
        restart.read_run(tmp_path, TT)


def test_a_garbled_trace_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "restart.trace").write_text("1 4000.0 0.0 1 0 forty 01 narrow 2570\n")
    with pytest.raises(LoopError, match="can't read"):
        restart.read_run(tmp_path, TT)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def test_run_lines_release_hold_and_restart():
    sequence = restart.restart_sequence()
    line = next(text for text in sequence.split("\n") if text.startswith("vrun_ring "))
    times = [float(word) for word in line.split("(")[1].split()[0::2]]
    requests = [restart.request(edge) for edge in (RELEASE, HOLD_EDGE, RESTART)]
    assert times[1::2] == pytest.approx(requests, abs=1e-15)
    assert line.split()[-1] == "{vdd})"
    assert RESTART - HOLD_EDGE == 2


def test_codes_switch_in_standby():
    controls = restart.restart_controls((16, 0, 7), (9, 1, 7), 2)
    trim4 = next(text for text in controls.split("\n") if text.startswith("vtrim4 "))
    trim0 = next(text for text in controls.split("\n") if text.startswith("vtrim0 "))
    switch = reference_edge(HOLD_EDGE) + T_REF / 2
    assert trim4.startswith("vtrim4 trim4_src 0 pwl(0 {vdd}") and trim4.endswith(" 0)")
    assert trim0.startswith("vtrim0 trim0_src 0 pwl(0 0") and trim0.endswith("{vdd})")
    assert f"{switch:.6e}" in trim0
    assert "vsel1 sel1_src 0 {1*vdd}" in controls
