# ---------------------------------------------------------------------------
# monitor.py  frequency monitor bench driver: cntfe on transistors, logic in d_cosim
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lickstart import spice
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


def body(fck):
    return spice.deck(DECK, {"fck": f"{fck:.9g}", "tstep": f"{STEP_S:.4g}", "sel": SELECT,
                             "cpin": f"{LOGIC_PIN:.4g}", "croute": ROUTE})


def measure(at, folder, name, fck):
    """One run at ck4 frequency fck in its own folder, where d_cosim finds the image and writes its trace."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowers the case of sim_args, and d_cosim opens files from the run folder
    link = folder / IMAGE.name
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE.resolve())
    log = spice.run(body(fck), folder, f"monitor_{name}", at, title=f"monitor bench, ck4 at {fck / 1e9:.3f} GHz")
    return reading(spice.values(log, optional=("t_done",)), name)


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
            jobs = {name: pool.submit(measure, at, args.out, name, fck) for name, fck in sources.items()}
            readings = {name: job.result() for name, job in jobs.items()}
        result = figures(readings, sources)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1

    print(f"# three runs at {at.label}, schematic, time step {STEP_S * 1e12:.1f} ps")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
