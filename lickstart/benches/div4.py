# ---------------------------------------------------------------------------
# div4.py  divide-by-4 testbench: start map, setup and speed
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lickstart import spice
from lickstart.benches import RING_HIGHEST_HZ

DECK = spice.ROOT / "benches" / "div4.sp"
CODES = range(4)
NOMINAL_HZ = 8e9
HIGHEST_HZ = RING_HIGHEST_HZ

# release timing, seconds
SETUP = 20e-12
AMPLE_SETUP = 200e-12
SETUP_BOUNDS = (-30e-12, 30e-12)
SETUP_STEPS = 7
FIRST_EDGE_SLIP = 1e-12

# standby, seconds
STANDBY = 20e-9
SHORT_STANDBY = 1e-9

FIGURES = ("k0", "tcq_ps", "tcq_first_ps", "power_mw", "modulus", "duty_pct")
Q_MEASURE = re.compile(r"measure\s+(q_\w+)")
Q_UNDEFINED = re.compile(r"Undefined parameter \[(q_\w+)\]")


@dataclass(frozen=True)
class Result:
    k0: int
    tcq_s: float
    power_w: float
    tcq_first_s: float
    modulus: float
    duty_pct: float


class NoOutput(spice.SimulationError):
    """q made too few edges to be measured."""


def body(params, deck=DECK):
    """The testbench deck without its title line and .end, with params appended."""
    text = Path(deck).read_text()
    if not text.startswith("*"):
        raise spice.SimulationError(f"{Path(deck).name} does not begin with a title line")
    text = re.sub(r"(?im)^\.end\s*$", "", text.split("\n", 1)[1])
    return text + "".join(f"\n.param {name}={value:.6g}" for name, value in params.items()) + "\n"


def simulate(at, folder, name, params):
    # ngspice names a missing q edge either as a failed measure or, further on, as an undefined parameter
    try:
        log = spice.run(body(params), folder, name, at, title=f"div4 testbench, {name}")
        figures = spice.values(log)
    except spice.SimulationError as error:
        missing = Q_MEASURE.search(str(error)) or Q_UNDEFINED.search(str(error))
        if missing:
            raise NoOutput(f"{name}: q made no edge for {missing[1]}") from error
        raise
    absent = [figure for figure in FIGURES if figure not in figures]
    if absent:
        raise spice.SimulationError(f"{name} printed no {absent[0]}")
    return figures


def measure(at, folder, start, freq_hz, setup_s=SETUP, standby_s=SHORT_STANDBY):
    """One release from the held state of start, counted at freq_hz."""
    if start not in CODES:
        raise ValueError(f"start code {start} is not one of {list(CODES)}")
    name = f"start{start}_{freq_hz / 1e9:.2f}ghz_{setup_s * 1e12:+.1f}ps_{standby_s * 1e9:g}ns"
    figures = simulate(at, folder, name, {"start": start, "freq": freq_hz, "setup": setup_s, "tstandby": standby_s})
    return Result(k0=round(figures["k0"]),
                  tcq_s=figures["tcq_ps"] * 1e-12,
                  power_w=figures["power_mw"] * 1e-3,
                  tcq_first_s=figures["tcq_first_ps"] * 1e-12,
                  modulus=figures["modulus"],
                  duty_pct=figures["duty_pct"])


def divides(result, start):
    return result.k0 == start + 1 and abs(result.modulus - 4) < 1e-3 and 40 < result.duty_pct < 60


# ---------------------------------------------------------------------------
# setup
# ---------------------------------------------------------------------------
def releases(at, folder, setup_s, reference):
    """Every code counts the right edge, and its first q edge is within the slip of an ample release."""
    for start in CODES:
        try:
            result = measure(at, folder, start, NOMINAL_HZ, setup_s)
        except NoOutput:
            return False
        if result.k0 != start + 1 or result.tcq_first_s - reference[start] > FIRST_EDGE_SLIP:
            return False
    return True


def setup_time(at, folder):
    """Least time from rel to the first ck edge that still releases cleanly, by bisection."""
    reference = {start: measure(at, folder, start, NOMINAL_HZ, AMPLE_SETUP).tcq_first_s for start in CODES}
    early, late = SETUP_BOUNDS
    if releases(at, folder, early, reference):
        return early
    if not releases(at, folder, late, reference):
        raise spice.SimulationError(f"no clean release even with ck {late * 1e12:.0f} ps after rel")
    for _ in range(SETUP_STEPS):
        middle = (early + late) / 2
        if releases(at, folder, middle, reference):
            late = middle
        else:
            early = middle
    return late


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="divide-by-4 testbench: start map, tcq, setup, power and top speed")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)

    try:
        at = spice.corner(args.corner, args.at)
        if at.name not in HIGHEST_HZ:
            raise spice.SimulationError(f"no top input frequency is set for corner {at.name}")
        highest = HIGHEST_HZ[at.name]
        nominal = {start: measure(at, args.out, start, NOMINAL_HZ, standby_s=STANDBY) for start in CODES}
        setup_s = setup_time(at, args.out)
        fast = {}
        for start in CODES:
            try:
                fast[start] = measure(at, args.out, start, highest)
            except NoOutput as error:
                print(f"# {error}", file=sys.stderr)
                fast[start] = None
    except (spice.SimulationError, OSError) as error:
        print(f"div4: {error}", file=sys.stderr)
        return 1

    for start, result in nominal.items():
        print(f"# start {start}: k0 {result.k0}  tcq {result.tcq_s * 1e12:.2f} ps  "
              f"first edge {result.tcq_first_s * 1e12:.2f} ps  duty {result.duty_pct:.2f} %")
    for start, result in fast.items():
        state = "no output" if result is None else f"k0 {result.k0}  modulus {result.modulus:.4f}  duty {result.duty_pct:.2f} %"
        print(f"# start {start} at {highest / 1e9:.1f} GHz: {state}")

    for start, result in nominal.items():
        print(f"k0_start{start} = {result.k0}")
    print(f"tcq_ps = {nominal[0].tcq_s * 1e12:.6g}")
    shifts = [result.tcq_first_s - result.tcq_s for result in nominal.values()]
    print(f"first_shift_ps = {max(shifts, key=abs) * 1e12:.6g}")
    print(f"setup_ps = {setup_s * 1e12:.6g}")
    print(f"power_mw = {nominal[0].power_w * 1e3:.6g}")
    print(f"f_max_ghz = {highest / 1e9:.6g}")
    print(f"divides_max = {int(all(result is not None and divides(result, start) for start, result in fast.items()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
