# ---------------------------------------------------------------------------
# ring.py  ring oscillator testbench: range, steps and release
# ---------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from lickstart import spice

DECK = spice.ROOT / "benches" / "ring.sp"
COARSE_MAX = 127
FINE_MAX = 64
PROP_MAX = 3
NOMINAL_HZ = 8e9
STEP = 1e-12                  # the deck's own largest time step

# ck rising edges: settling, measured window, and the longer window for the small proportional steps
SETTLE_EDGES = 4
WINDOW_EDGES = 8
PROP_WINDOW_EDGES = 24
RELEASE_S = 100e-12
SLOWEST_PERIOD_S = 200e-12
PERIOD_MARGIN = 1.15

# coarse codes at fine 0: the lowest code of every carry, then the rest of the curve
STEP_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64)
CURVE_CODES = (96,)

FIGURES = ("freq_ghz", "start_delay_ps", "first_period_ps", "settled_period_ps", "start_phase_error_ps",
           "duty_pct", "power_mw")
ABORTED = re.compile(r"timestep too small|op failed|aborted|interrupted", re.I)
EDGE_MEASURE = re.compile(r"(?:measure\s+|Undefined parameter \[)(rise\d+_s|first_s|last_s|fall_s|edge_s|q_first|q_last)\b")


class TooFewEdges(spice.SimulationError):
    """ck gave too few edges for the window."""


# ---------------------------------------------------------------------------
# codes
# ---------------------------------------------------------------------------
def check_codes(coarse, fine, prop):
    for name, value, top in (("coarse", coarse, COARSE_MAX), ("fine", fine, FINE_MAX), ("prop", prop, PROP_MAX)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"{name} code {value!r} is not an integer from 0 to {top}")


def line_levels(coarse, fine, prop):
    """Level of every code line, 1 for vdd, as the testbench drives them."""
    check_codes(coarse, fine, prop)
    levels = {f"coarse{bit}": (coarse >> bit) & 1 for bit in range(7)}
    levels.update({f"fine{unit}": int(unit < fine) for unit in range(FINE_MAX)})
    levels.update({"prop1": (prop >> 1) & 1, "prop0": prop & 1})
    return levels


# ---------------------------------------------------------------------------
# one release
# ---------------------------------------------------------------------------
def body(params, deck=DECK):
    """The testbench deck without its title line and .end, with params appended."""
    text = Path(deck).read_text()
    if not text.startswith("*"):
        raise spice.SimulationError(f"{Path(deck).name} does not begin with a title line")
    text = re.sub(r"(?im)^\.end\s*$", "", text.split("\n", 1)[1])
    return text + "".join(f"\n.param {name}={value:.6g}" for name, value in params.items()) + "\n"


def missing_edge(log_text):
    """The edge measure that found no ck edge in a run that did finish, or None."""
    missing = EDGE_MEASURE.search(log_text)
    if missing and not ABORTED.search(log_text):
        return missing[1]
    return None


def simulate(at, folder, name, params):
    try:
        log = spice.run(body(params), folder, name, at, title=f"ring testbench, {name}")
    except spice.SimulationError as error:
        # ngspice names a missing edge either as a failed measure or as an undefined parameter further on.
        record = Path(folder, f"{name}.log")
        text = record.read_text() if record.is_file() else str(error)
        missing = missing_edge(text)
        if missing:
            raise TooFewEdges(f"{name}: ck gave no edge for {missing}") from error
        raise
    figures = spice.values(log)
    absent = [figure for figure in FIGURES if figure not in figures]
    if absent:
        raise spice.SimulationError(f"{name} printed no {absent[0]}")
    return figures


def measure(at, folder, coarse, fine, prop, period_s=SLOWEST_PERIOD_S, window=WINDOW_EDGES, step=STEP):
    """Release the ring at one code and measure ck. period_s is a guess that only sets the run length."""
    check_codes(coarse, fine, prop)
    if not 0 < step < RELEASE_S:
        raise ValueError(f"a time step of {step!r} s does not fit the release")
    name = (f"c{coarse}_f{fine}_p{prop}" + ("" if window == WINDOW_EDGES else f"_w{window}")
            + ("" if step == STEP else f"_s{step * 1e12:g}"))
    params = {"coarse": coarse, "nfine": fine, "prop": prop, "nset": SETTLE_EDGES, "nwin": window, "trel": RELEASE_S,
              "tstep": step}

    # A short guess only costs one retry at the slowest period.
    guesses = [period_s * PERIOD_MARGIN, max(period_s * PERIOD_MARGIN, SLOWEST_PERIOD_S) * 1.5]
    for attempt, guess in enumerate(guesses):
        params["tstop"] = RELEASE_S + (SETTLE_EDGES + window + 2) * guess
        try:
            figures = simulate(at, folder, name, params)
            break
        except TooFewEdges:
            if attempt == len(guesses) - 1:
                raise
    return {"freq_hz": figures["freq_ghz"] * 1e9,
            "start_delay_s": figures["start_delay_ps"] * 1e-12,
            "first_period_s": figures["first_period_ps"] * 1e-12,
            "settled_period_s": figures["settled_period_ps"] * 1e-12,
            "start_phase_error_s": figures["start_phase_error_ps"] * 1e-12,
            "duty_pct": figures["duty_pct"],
            "power_w": figures["power_mw"] * 1e-3}


# ---------------------------------------------------------------------------
# figures from the tuning curve
# ---------------------------------------------------------------------------
def relative_step(f_from, f_to):
    """Frequency step as a fraction of the mean of the two frequencies."""
    if f_from <= 0 or f_to <= 0:
        raise ValueError(f"frequencies must be positive, got {f_from} and {f_to}")
    return 2 * abs(f_from - f_to) / (f_from + f_to)


def largest_step(curve):
    """(step, code) of the largest step between adjacent coarse codes in curve {code: frequency}."""
    pairs = [(relative_step(curve[code], curve[code + 1]), code) for code in sorted(curve) if code + 1 in curve]
    if not pairs:
        raise ValueError("the curve holds no two adjacent coarse codes")
    return max(pairs)


def period_guess(curve, coarse):
    """Period at a coarse code from the measured curve, linear in code between the nearest points."""
    codes = sorted(curve)
    if len(codes) < 2:
        raise ValueError("a period guess needs at least two coarse codes")
    periods = [1 / curve[code] for code in codes]
    return float(np.interp(coarse, codes, periods, left=periods[0], right=periods[-1]))


def code_for(curve, target_hz, fine_fraction=0.0):
    """Coarse code whose frequency at fine 0, lowered by fine_fraction, is closest to target_hz."""
    codes = sorted(curve)
    if len(codes) < 2:
        raise ValueError("a code search needs at least two coarse codes")
    frequencies = np.array([curve[code] for code in codes]) * (1 - fine_fraction)
    if not frequencies.min() <= target_hz <= frequencies.max():
        raise ValueError(f"{target_hz / 1e9:.3f} GHz is outside the measured curve "
                         f"({frequencies.min() / 1e9:.3f} to {frequencies.max() / 1e9:.3f} GHz)")
    # The period is nearly linear in code, so interpolate there.
    periods = 1 / frequencies
    return int(round(np.interp(1 / target_hz, periods, codes)))


def units_of(f_reference, f_stepped, unit_hz):
    """Size of a frequency step in fine units."""
    if unit_hz <= 0:
        raise ValueError(f"the fine unit must be positive, got {unit_hz}")
    return (f_reference - f_stepped) / unit_hz


# ---------------------------------------------------------------------------
# sweep
# ---------------------------------------------------------------------------
def sweep(at, folder):
    """About two dozen releases over the codes. Returns the figures and every run by (coarse, fine, prop, window)."""
    runs = {}

    def run(coarse, fine, prop, guess_s, window=WINDOW_EDGES):
        key = (coarse, fine, prop, window)
        if key not in runs:
            runs[key] = measure(at, folder, coarse, fine, prop, guess_s, window)
        return runs[key]

    # range ends
    top = run(0, 0, 0, SLOWEST_PERIOD_S / 2)
    bottom = run(COARSE_MAX, FINE_MAX, PROP_MAX, SLOWEST_PERIOD_S)
    ends = {0: top["freq_hz"], COARSE_MAX: bottom["freq_hz"]}

    # coarse curve at fine 0
    curve = {0: top["freq_hz"]}
    for coarse in STEP_CODES + CURVE_CODES:
        curve[coarse] = run(coarse, 0, 0, period_guess(ends, coarse))["freq_hz"]
    step, step_code = largest_step(curve)

    # fine range where the coarse step is largest
    wide = run(step_code, FINE_MAX, 0, period_guess(curve, step_code))
    fine_range = relative_step(curve[step_code], wide["freq_hz"])

    # the code closest to 8 GHz with the fine code at mid range
    candidate = code_for(curve, NOMINAL_HZ, fine_range / 2)
    nominal = {candidate: run(candidate, FINE_MAX // 2, 0, period_guess(curve, candidate))}
    neighbour = candidate + 1 if nominal[candidate]["freq_hz"] > NOMINAL_HZ else candidate - 1
    if 0 <= neighbour <= COARSE_MAX:
        nominal[neighbour] = run(neighbour, FINE_MAX // 2, 0, period_guess(curve, neighbour))
    code = min(nominal, key=lambda coarse: abs(nominal[coarse]["freq_hz"] - NOMINAL_HZ))
    at_code = nominal[code]
    guess = period_guess(curve, code)

    # fine unit and proportional elements at that code
    empty = run(code, 0, 0, guess)
    full = run(code, FINE_MAX, 0, guess)
    unit_hz = (empty["freq_hz"] - full["freq_hz"]) / FINE_MAX
    centre = run(code, FINE_MAX // 2, 0, guess, PROP_WINDOW_EDGES)
    prop0 = run(code, FINE_MAX // 2, 1, guess, PROP_WINDOW_EDGES)
    prop1 = run(code, FINE_MAX // 2, 2, guess, PROP_WINDOW_EDGES)

    figures = {
        "f_low_ghz": bottom["freq_hz"] / 1e9,
        "f_high_ghz": top["freq_hz"] / 1e9,
        "coarse_step_max_pct": step * 100,
        "coarse_step_max_code": step_code,
        "fine_unit_pct": unit_hz / at_code["freq_hz"] * 100,
        "fine_range_pct": fine_range * 100,
        "fine_over_coarse": fine_range / step,
        "prop0_units": units_of(centre["freq_hz"], prop0["freq_hz"], unit_hz),
        "prop1_units": units_of(centre["freq_hz"], prop1["freq_hz"], unit_hz),
        "first_period_error_ps": (at_code["first_period_s"] - at_code["settled_period_s"]) * 1e12,
        "start_phase_error_ps": at_code["start_phase_error_s"] * 1e12,
        "start_delay_ps": at_code["start_delay_s"] * 1e12,
        "duty_pct": at_code["duty_pct"],
        "power_mw": at_code["power_w"] * 1e3,
        "nominal_code": code,
        "nominal_ghz": at_code["freq_hz"] / 1e9,
    }
    return figures, runs


def write_curve(path, runs):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["coarse", "fine", "prop", "window", "freq_ghz", "duty_pct", "power_mw"])
        for (coarse, fine, prop, window), result in sorted(runs.items()):
            table.writerow([coarse, fine, prop, window, f"{result['freq_hz'] / 1e9:.6f}",
                            f"{result['duty_pct']:.3f}", f"{result['power_w'] * 1e3:.4f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring oscillator testbench: range, coarse steps, fine unit and release")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)

    try:
        at = spice.corner(args.corner, args.at)
        figures, runs = sweep(at, args.out)
        write_curve(args.out / "tuning.csv", runs)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    print(f"# {len(runs)} releases at {at.label}, schematic; curve in tuning.csv")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
