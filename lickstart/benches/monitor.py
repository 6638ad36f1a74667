# ---------------------------------------------------------------------------
# monitor.py  frequency monitor bench driver: cntfe on transistors, logic in d_cosim
# ---------------------------------------------------------------------------
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lickstart import loop, spice
from lickstart.fits import LOGIC_PIN, ROUTE

DECK = spice.ROOT / "benches" / "monitor.sp"
IMAGE = spice.ROOT / "build" / "cosim" / "monitor_cosim.vvp"
SOURCES = [spice.ROOT / "rtl" / "lickstart_sync.sv", spice.ROOT / "rtl" / "lickstart_edges.sv",
           spice.ROOT / "rtl" / "lickstart_monitor.sv", spice.ROOT / "benches" / "cosim" / "monitor_cosim.sv"]

RATIO = 32
SELECT = 2                     # sel of ratio 32
T_REF = 4e-9
CYCLES = 32                    # reference cycles of a window
NOMINAL_EDGES = 8 * RATIO      # ck4 edges of a window at the nominal frequency
F_NOMINAL = RATIO / 4 / T_REF  # ck4 at ratio 32, 2.0 GHz
TOTAL_BITS = 9
ERROR_BITS = 10

# The three runs: ck4 at the nominal frequency and 2 % above and below it.
STEPS = {"nominal": 0.0, "up": 0.02, "down": -0.02}

# The self-test run, at tt only: ck4 at its nominal frequency, the test requested before the first window, and its
# result read after the windows of 31 and 33 cycles and the normal one that judges them (the deck's nlat).
SELFTEST_CORNER = "tt"
SELFTEST_LATENCY = 37 + 31 + 33
TRACE = "monitor.trace"

# Largest time step: 100 steps a cycle of the fastest clock in the deck, ck4 at +2 %, rounded down to 0.1 ps,
# 4.9 ps. At 50 steps a cycle (9.8 ps) runs stopped with "Timestep too small" at a step of 1.2e-23 s, an
# eighth of ngspice's least step there, 4 to 22 ps after the end of a ck4 edge: every run at ff, under trap
# and under gear, and the +2 % run at tt under trap (design notes, monitor 2). At 4.9 ps every run of the
# three corners ran through under trap.
STEPS_PER_CYCLE = 100
STEP_S = math.floor(1 / (F_NOMINAL * (1 + max(STEPS.values()))) / STEPS_PER_CYCLE * 1e13) / 1e13

WORKERS = 2                    # ngspice processes side by side, one thread each


@dataclass(frozen=True)
class Reading:
    total: int      # ck4 edges counted over the window
    error: int      # total less the nominal count
    up: int
    down: int


# ---------------------------------------------------------------------------
# the monitor's outputs from the log
# ---------------------------------------------------------------------------
def word(figures, tag, width):
    """Unsigned word of the bit samples tag_v<width-1> .. tag_v0, each against half supply."""
    if "vdd_v" not in figures:
        raise spice.SimulationError("no supply sample vdd_v in the log")
    value = 0
    for bit in range(width):
        key = f"{tag}_v{bit}"
        if key not in figures:
            raise spice.SimulationError(f"no sample {key} in the log")
        value |= int(figures[key] > figures["vdd_v"] / 2) << bit
    return value


def signed(value, width):
    """Two's complement value of an unsigned word of width bits."""
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} is not a {width}-bit word")
    return value - (1 << width) if value >> (width - 1) else value


def level(figures, key):
    if key not in figures:
        raise spice.SimulationError(f"no sample {key} in the log")
    return int(figures[key] > figures["vdd_v"] / 2)


@dataclass(frozen=True)
class SelfTest:
    busy: int
    passed: int
    failed: int
    short: int      # error of the 31-cycle window against the 32-cycle nominal, edges
    long: int       # and of the 33-cycle window


def reading(figures, name="run"):
    """The monitor's result read after its first window, which must have ended before the read."""
    for key in ("vdd_v", "tread_s"):
        if key not in figures:
            raise spice.SimulationError(f"{name}: no figure {key} in the log")
    if "t_done" not in figures or figures["t_done"] > figures["tread_s"] or not level(figures, "done_v"):
        raise spice.SimulationError(f"{name}: the monitor's window never ended "
                                    f"(done not raised by {figures['tread_s'] * 1e9:.1f} ns)")
    result = Reading(word(figures, "total", TOTAL_BITS), signed(word(figures, "error", ERROR_BITS), ERROR_BITS),
                     level(figures, "up_v"), level(figures, "down_v"))
    if result.error != result.total - NOMINAL_EDGES:
        raise spice.SimulationError(f"{name}: the monitor gave error {result.error} for total {result.total}, "
                                    f"not the total less {NOMINAL_EDGES}")
    return result


def window_errors(text, rises=SELFTEST_LATENCY):
    """The errors of the 31 and 33-cycle windows from the logic's cycle trace, whose columns short and long hold
    them from each window's end. The trace has one line a reference rise from the first, which comes before rst_n
    rises, and must reach the rise rises after it, where the test's result comes."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise spice.SimulationError("the cycle trace has no header")
    columns = lines[0].lstrip("#").split()
    missing = [name for name in ("cycle", "rst_n", "short", "long") if name not in columns]
    if missing:
        raise spice.SimulationError(f"the cycle trace has no column {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != len(columns):
                raise ValueError
            row = {name: float(word) if name == "time_ps" else int(word) for name, word in zip(columns, words)}
        except ValueError:
            raise spice.SimulationError(f"line {number} of the cycle trace is garbled: {line.strip()!r}") from None
        if row["cycle"] != len(rows) + 1:
            raise spice.SimulationError(f"line {number} of the cycle trace is cycle {row['cycle']}, "
                                        f"not {len(rows) + 1}")
        rows.append(row)
    if len(rows) <= rises:
        raise spice.SimulationError(f"the cycle trace ends {len(rows) - 1} reference rises after reset, before "
                                    f"the self-test's result on rise {rises}")
    result = rows[rises]
    if result["rst_n"] != 1:
        raise spice.SimulationError("the cycle trace has rst_n low at the self-test's result")
    return result["short"], result["long"]


def selftest(figures, trace, name="selftest"):
    """The self-test's status, read with the window that judged it, and the errors of its two windows."""
    reading(figures, name)
    short, long = window_errors(trace)
    return SelfTest(level(figures, "busy_v"), level(figures, "pass_v"), level(figures, "fail_v"), short, long)


def selftest_figures(result):
    """selftest_pass is 1 only for a finished test that passed and did not fail."""
    return {"selftest_pass": int(result.passed == 1 and result.failed == 0 and result.busy == 0),
            "selftest_short": result.short, "selftest_long": result.long}


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def frequency(total):
    """ck4 frequency that a window total stands for."""
    return total / (CYCLES * T_REF)


def deviation_pct(total, source_hz):
    """Monitor frequency less the source's, in percent of the source's."""
    return (frequency(total) - source_hz) / source_hz * 100


def figures(readings, sources):
    """The bench's figures from the readings and source frequencies of the runs named in STEPS."""
    missing = [name for name in STEPS if name not in readings or name not in sources]
    if missing:
        raise spice.SimulationError(f"no reading of the {missing[0]} run")
    return {
        "error_pct": max(abs(deviation_pct(readings[name].total, sources[name])) for name in STEPS),
        "up_flag": int(readings["up"].up == 1 and readings["up"].down == 0),
        "down_flag": int(readings["down"].down == 1 and readings["down"].up == 0),
        "nominal_flag": int(readings["nominal"].up == 1 or readings["nominal"].down == 1),
        **{f"total_{name}": readings[name].total for name in STEPS},
    }


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def check_image():
    """The d_cosim image must exist and be newer than every source it is built from."""
    shown = IMAGE.relative_to(spice.ROOT) if IMAGE.is_relative_to(spice.ROOT) else IMAGE
    if not IMAGE.is_file():
        raise spice.SimulationError(f"no d_cosim image {shown}: run 'make cosim'")
    stale = [path for path in SOURCES if path.stat().st_mtime > IMAGE.stat().st_mtime]
    if stale:
        raise spice.SimulationError(f"the d_cosim image {shown} is older than {stale[0].relative_to(spice.ROOT)}: "
                                    "run 'make cosim'")


def body(fck, test=False):
    params = {"fck": f"{fck:.9g}", "tstep": f"{STEP_S:.4g}", "sel": SELECT, "cpin": f"{LOGIC_PIN:.4g}",
              "croute": ROUTE}
    if test:
        params.update(test=1, nlat=SELFTEST_LATENCY)
    return spice.deck(DECK, params)


def run(at, folder, name, fck, test=False):
    """One run at ck4 frequency fck in its own folder, where d_cosim finds the image and writes its trace.
    Returns its figures, the deck body and its wall seconds."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of sim_args, and d_cosim opens files from the run folder
    link = folder / IMAGE.name
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE.resolve())
    text = body(fck, test)
    began = time.monotonic()
    log = spice.run(text, folder, f"monitor_{name}", at, title=f"monitor bench, ck4 at {fck / 1e9:.3f} GHz"
                    + (", self-test" if test else ""))
    return spice.values(log, optional=("t_done",)), log, text, time.monotonic() - began


def measure(at, folder, name, fck):
    return reading(run(at, folder, name, fck)[0], name)


def measure_selftest(at, folder):
    """The self-test run, with its wall minutes and its cost a transistor and step from ngspice's usage."""
    values, log, text, seconds = run(at, folder, "selftest", F_NOMINAL, test=True)
    trace = Path(folder) / "selftest" / TRACE
    if not trace.is_file():
        raise spice.SimulationError(f"selftest: the logic wrote no {TRACE}")
    result = selftest(values, trace.read_text())
    try:
        count = loop.devices(text, Path(folder) / "selftest")
        cost, points = loop.cost(log, count)
    except loop.LoopError as error:
        raise spice.SimulationError(f"selftest: {error}") from None
    return result, {"minutes": seconds / 60, "cost_us": cost * 1e6, "devices": count, "points": points}


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="frequency monitor reading of cntfe at ck4 nominal and 2 % off")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)
    sources = {name: F_NOMINAL * (1 + step) for name, step in STEPS.items()}
    try:
        at = spice.corner(args.corner, args.at)
        check_image()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            # the longest run first
            test = pool.submit(measure_selftest, at, args.out) if at.name == SELFTEST_CORNER else None
            jobs = {name: pool.submit(measure, at, args.out, name, fck) for name, fck in sources.items()}
            readings = {name: job.result() for name, job in jobs.items()}
            tested = test.result() if test else None
        result = figures(readings, sources)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1

    print(f"# three runs at {at.label}, schematic, time step {STEP_S * 1e12:.1f} ps")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if tested is None:
        return 0

    outcome, cost = tested
    print(f"# self-test run at {at.label}, schematic: busy {outcome.busy}, pass {outcome.passed}, "
          f"fail {outcome.failed}; {cost['minutes']:.2f} minutes, {cost['cost_us']:.2f} us a transistor and step "
          f"({cost['devices']} transistors, {cost['points']} accepted steps)")
    for name, value in selftest_figures(outcome).items():
        print(f"{name} = {value}")
    if not selftest_figures(outcome)["selftest_pass"]:
        print(f"monitor: the self-test did not pass at {at.name} (busy {outcome.busy}, pass {outcome.passed}, "
              f"fail {outcome.failed}, window errors {outcome.short} and {outcome.long} edges)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
