# ---------------------------------------------------------------------------
# test_acquisition.py  acquisition model against known answers and the RTL
# ---------------------------------------------------------------------------
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lickstart import acquisition
from lickstart.acquisition import AcquisitionError, Filter, Registers, Ring, settle

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FILTER = ROOT / "rtl" / "lickstart_filter.sv"
MODELS = [ROOT / "beh" / f"{name}.sv" for name in ("beh_params", "refbuf", "retimer", "ring", "divider", "bbpd")]
WRAPPER = ROOT / "benches" / "cosim" / "loop_cosim.sv"
FIELDS = ("integ_init", "ki_acquire", "ki_wide", "ki_narrow", "prop_acquire", "prop_wide", "prop_narrow",
          "acquire_changes", "gear_changes", "narrow_force")

STILL = Registers(ki_acquire=0, ki_wide=0, ki_narrow=0, prop_acquire=0, prop_wide=0, prop_narrow=0,
                  acquire_changes=0, gear_changes=0)
TYPICAL = Ring.about(32.0, 0.025e-2, 0.25, 1.0)


# ---------------------------------------------------------------------------
# Building and running in Icarus
# ---------------------------------------------------------------------------
def compile_image(folder, top, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the model cannot be compared with the RTL")
    missing = [str(path.relative_to(ROOT)) for path in sources if not path.is_file()]
    if missing:
        pytest.fail(f"missing source {missing[0]}")
    image = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches" / "cosim"), "-s", top, "-o",
                           str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return image


@pytest.fixture(scope="module")
def trace_bench(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("filter_trace"), "filter_trace_tb",
                         [FILTER, CASES / "filter_trace_tb.sv"])


@pytest.fixture(scope="module")
def loop_bench(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("loop"), "beh_loop_tb",
                         MODELS + [FILTER, WRAPPER, CASES / "beh_loop_tb.sv"])


def streams():
    path = CASES / "filter_streams.txt"
    if not path.is_file():
        pytest.fail(f"missing stimulus {path.relative_to(ROOT)}")
    cases = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != len(FIELDS) + 2 or set(words[-1]) - {"0", "1"}:
            pytest.fail(f"unreadable stimulus line: {line[:60]}")
        cases[words[0]] = (dict(zip(FIELDS, map(int, words[1:-1]))), words[-1])
    return cases


STREAMS = streams()


# ---------------------------------------------------------------------------
# Filter against the RTL, edge for edge
# ---------------------------------------------------------------------------
def rtl_rows(image, fields, decisions):
    arguments = ["vvp", "-n", str(image), *(f"+{name}:{value}" for name, value in fields.items()),
                 f"+decisions:{decisions}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    assert f"END {len(decisions)}" in lines, "the filter testbench did not finish:\n" + "\n".join(lines[-10:])
    rows = []
    for line in lines:
        if line.startswith("edge "):
            words = line.split()
            rows.append({words[k]: int(words[k + 1]) for k in range(0, len(words), 2)})
    assert [row["edge"] for row in rows] == list(range(len(decisions))), "the testbench skipped an edge"
    return rows


def model_rows(fields, decisions):
    registers = Registers(**{name: value for name, value in fields.items() if name not in ("integ_init", "narrow_force")})
    loop_filter = Filter(registers, 1)
    loop_filter.preset(fields["integ_init"], bool(fields["narrow_force"]))
    early = [character == "1" for character in decisions]
    rows = []
    # the release edge (0) and the edge after it step nothing; edge e applies the decision of edge e - 2
    for edge in range(len(decisions)):
        if edge >= 1 + acquisition.LATENCY:
            loop_filter.step([early[edge - acquisition.LATENCY]])
        rows.append({"edge": edge, "integral": int(loop_filter.integral[0]),
                     "accumulator": int(loop_filter.accumulator[0]), "units": int(loop_filter.units[0]),
                     "prop": int(loop_filter.prop[0]), "narrow": int(loop_filter.narrow[0]),
                     "acquiring": int(loop_filter.acquiring[0])})
    return rows


@pytest.mark.parametrize("name", sorted(STREAMS))
def test_filter_matches_rtl(trace_bench, name):
    fields, decisions = STREAMS[name]
    rtl, model = rtl_rows(trace_bench, fields, decisions), model_rows(fields, decisions)
    for expected, got in zip(rtl, model):
        assert got == expected, f"{name}: first difference at edge {expected['edge']}"


def test_streams_reach_every_phase():
    """The stimulus must cover the end of the acquisition, the gear shift, and both clamps."""
    seen = {"acquired": False, "shift": False, "top": False, "bottom": False, "boost": False}
    for fields, decisions in STREAMS.values():
        rows = model_rows(fields, decisions)
        for before, after in zip(rows, rows[1:]):
            seen["acquired"] |= before["acquiring"] == 1 and after["acquiring"] == 0
            seen["shift"] |= before["narrow"] == 0 and after["narrow"] == 1
            seen["top"] |= after["integral"] == 4096
            seen["bottom"] |= after["integral"] == 0
            seen["boost"] |= after["acquiring"] == 1 and after["units"] == 64 and after["integral"] < 4064
    assert all(seen.values()), seen


def test_planted_filter_bug_is_caught(trace_bench, tmp_path):
    """A copy of the filter whose acquisition bump is dropped must disagree with the model."""
    source = FILTER.read_text()
    wrong = source.replace("bump = 10'({prop_acquire, 5'b00000});", "bump = 10'sd0;")
    assert wrong != source, "the acquisition bump line has moved"
    planted = tmp_path / "lickstart_filter.sv"
    planted.write_text("// deliberate test bug: the acquisition bump is dropped\n" + wrong)
    image = compile_image(tmp_path, "filter_trace_tb", [planted, CASES / "filter_trace_tb.sv"])
    fields, decisions = STREAMS["loop_late_slow"]
    assert rtl_rows(image, fields, decisions) != model_rows(fields, decisions)


# ---------------------------------------------------------------------------
# Closed loop against the behavioural loop in Icarus
# ---------------------------------------------------------------------------
def read_params(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            table[words[0]] = words[1:]
    return table


def behavioural_run(image, folder, cycles, **changes):
    table = read_params(CASES / "beh_typical.params")
    for name, value in changes.items():
        table[name] = [str(value)]
    params = folder / "run.params"
    params.write_text("".join(f"{name} {' '.join(values)}\n" for name, values in table.items()))
    done = subprocess.run(["vvp", "-n", str(image), f"+params:{params}", "+out_advance:0", "+in_lag:0",
                           "+beh:refbuf:retimer:ring:div4:div678:bbpd", "+trace:trace.txt", f"+cycles:{cycles + 12}"],
                          capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in (folder / "trace.txt").read_text().splitlines() if not line.startswith("#")]
    compared = [row for row in rows if row[2] != "nan"]
    assert len(compared) >= cycles, f"the behavioural loop compared only {len(compared)} edges"
    return {name: float(values[0]) for name, values in table.items() if name != "ret_trim_s"}, compared[:cycles]


LOOP_CASES = {
    "late_start_fast_preset": dict(integ_init=1688, ret_trim_code=8),
    "early_start_slow_preset": dict(integ_init=2072, div4_k0=3, ret_trim_code=10, pd_offset_s=2e-12),
}


@pytest.mark.parametrize("name", sorted(LOOP_CASES))
def test_loop_matches_behavioural_loop(loop_bench, tmp_path, name):
    cycles = 200
    registers = acquisition.REGISTERS
    fields = {"ki_acquire": registers.ki_acquire, "ki_wide": registers.ki_wide, "ki_narrow": registers.ki_narrow,
              "prop_acquire": registers.prop_acquire, "prop_wide": registers.prop_wide,
              "prop_narrow": registers.prop_narrow, "acquire_changes": registers.acquire_changes,
              "gear_changes": registers.gear_changes}
    table, rows = behavioural_run(loop_bench, tmp_path, cycles, **fields, **LOOP_CASES[name])
    errors = np.array([float(row[2]) for row in rows]) * 1e-12
    ring = Ring(table["ring_f0_hz"], table["ring_kfine_hz"], table["ring_kfine2_hz"],
                table["ring_kprop0_hz"], table["ring_kprop1_hz"])
    trace = settle(ring, registers, int(table["integ_init"]), errors[0], table["pd_offset_s"], cycles,
                   delay=table["div4_tcq_s"] + table["div678_tcq_s"])

    gear = np.where(trace.narrow[:, 0], "narrow", np.where(trace.acquiring[:, 0], "acquire", "wide"))
    assert abs(errors[0]) > 40e-12, "the case must start at least 40 ps away"
    assert [row[7] for row in rows] == list(gear)
    assert [row[3] == "1" for row in rows] == list(trace.early[:, 0])
    assert [int(row[5]) for row in rows] == list(trace.units[:, 0])
    assert [int(row[6], 2) for row in rows] == list(trace.prop[:, 0])
    assert [int(row[8]) for row in rows] == list(trace.integral[:, 0])
    assert np.max(np.abs(trace.errors[:, 0] - errors)) < 2e-15
    assert "acquire" in gear and "narrow" in gear


# ---------------------------------------------------------------------------
# Phase domain, known answers
# ---------------------------------------------------------------------------
def test_error_holds_at_the_target_frequency():
    trace = settle(TYPICAL, STILL, 32 * 64, 12e-12, cycles=20)
    assert trace.errors[:, 0] == pytest.approx(np.full(20, 12e-12), abs=1e-18)


@pytest.mark.parametrize("units, sign", [(33, 1), (31, -1)])
def test_error_drifts_by_the_frequency_error(units, sign):
    """A code above the lock code runs slow, so each divided edge comes 32/f - T later."""
    trace = settle(TYPICAL, STILL, units * 64, 0.0, cycles=10)
    frequency = TYPICAL.frequency(units, 0)
    step = acquisition.RATIO / frequency - acquisition.T_REF
    assert np.sign(step) == sign
    assert np.diff(trace.errors[:, 0]) == pytest.approx(np.full(9, step), rel=1e-6)
    assert abs(step) == pytest.approx(acquisition.T_REF * 0.025e-2, rel=0.01)


def test_decision_lands_two_edges_later():
    """An early decision on edge 0 switches the unit element on at edge 2, so edge 3 is the first that moves."""
    registers = replace(STILL, prop_wide=2)
    trace = settle(TYPICAL, registers, 32 * 64, -1e-12, cycles=5)
    assert list(trace.early[:3, 0]) == [True, True, True]
    assert list(trace.prop[:, 0]) == [0, 0, 2, 2, 2]
    moved = np.diff(trace.errors[:, 0])
    assert moved[:2] == pytest.approx([0.0, 0.0], abs=1e-18)
    assert moved[2] == pytest.approx(acquisition.RATIO / TYPICAL.frequency(32, 2) - acquisition.T_REF, rel=1e-3)
    assert moved[2] > 0


@pytest.mark.parametrize("error, offset, early", [(1e-12, 2e-12, True), (3e-12, 2e-12, False),
                                                  (-1e-12, -2e-12, False), (-3e-12, -2e-12, True)])
def test_detector_offset(error, offset, early):
    trace = settle(TYPICAL, STILL, 32 * 64, error, offset, cycles=1)
    assert bool(trace.early[0, 0]) == early


def test_ring_about_its_lock_code():
    ring = Ring.about(30.25, 0.02e-2, 0.15, 0.9, curvature=0.04)
    assert ring.frequency(30.25, 0) == pytest.approx(8e9, rel=1e-12)
    assert float(ring.lock_units()) == pytest.approx(30.25, abs=1e-9)
    slope = ring.kfine + 2 * ring.kfine2 * 30.25
    assert slope == pytest.approx(-1.6e6, rel=1e-9)
    assert ring.frequency(30.25, 2) - ring.frequency(30.25, 0) == pytest.approx(0.9 * slope, rel=1e-9)
    assert ring.frequency(30.25, 1) - ring.frequency(30.25, 0) == pytest.approx(0.15 * slope, rel=1e-9)
    assert 2 * ring.kfine2 * 64 / slope == pytest.approx(0.04, rel=1e-9)


@pytest.mark.parametrize("ring", [Ring(7.9e9, -2e6, 0.0, 0.0, 0.0),      # 8 GHz at -50 units
                                  Ring(7.9e9, 2e6, -1e6, 0.0, 0.0)])     # never 8 GHz
def test_ring_out_of_reach_fails(ring):
    with pytest.raises(AcquisitionError):
        ring.lock_units()


def test_start_integral():
    registers = acquisition.REGISTERS
    # half of 4 units, one unit element and one quarter element: 128 + 32 + 8
    assert int(acquisition.start_integral(37.5, registers)) == 2400 - 168
    assert int(acquisition.start_integral(37.5, replace(registers, acquire_changes=0))) == 2400 - 40


def test_stability_ratios():
    ratio = TYPICAL.stability(acquisition.REGISTERS)
    assert ratio["acquire"] == pytest.approx((1.25 + 4) / 2 / (12 / 64))
    assert ratio["wide"] == pytest.approx(1.25 / 2 / (2 / 64))
    assert ratio["narrow"] == pytest.approx(0.25 / 2 / (1 / 64))


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------
def test_registers_meet_the_budget_at_the_corners():
    worst, missed, points = acquisition.worst_case(grid=acquisition.CORNERS)
    assert points == 2 * 2 * 2 * 2 * 2 * 3 * 4 * 3
    assert missed == 0, worst
    assert worst["narrow_cycle"][0] <= acquisition.BUDGET_CYCLES - acquisition.HOLD_WINDOW
    assert worst["excursion_ps"][0] <= acquisition.EXCURSION_LIMIT * 1e12
    assert worst["hold_ps"][0] <= acquisition.HOLD_LIMIT * 1e12
    assert min(worst[f"stability_{phase}"][0] for phase in ("acquire", "wide", "narrow")) >= 4


def test_old_wide_gear_misses_the_budget():
    """The wide gear without acquisition (1/64 unit, both elements) cannot take 3.5 units of preset error."""
    old = Registers(ki_acquire=0, ki_wide=1, ki_narrow=1, prop_acquire=0, prop_wide=3, prop_narrow=1,
                    acquire_changes=0, gear_changes=2)
    worst, missed, _ = acquisition.worst_case(old, grid=acquisition.CORNERS)
    assert missed > 0
    assert worst["narrow_cycle"][0] > acquisition.BUDGET_CYCLES


def test_empty_grid_fails():
    with pytest.raises(AcquisitionError):
        acquisition.worst_case(grid=acquisition.Grid(offsets=()))
