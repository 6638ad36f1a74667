# ---------------------------------------------------------------------------
# ring.py  ring oscillator testbench: range, steps, bands and release
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lickstart import measure as edge_measure
from lickstart import spice

DECK = spice.ROOT / "benches" / "ring.sp"
BANDS_DECK = spice.ROOT / "benches" / "ring_bands.sp"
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
CURVE_CODES = (96, COARSE_MAX)

# band sweep: every coarse code whose band (fine 64 to fine 0) meets the tuning range
BAND_LOW_HZ = 6.0e9
BAND_HIGH_HZ = 8.0e9
BAND_FINE_GUESS = 0.03        # fine range assumed when placing the span, above any measured
BAND_MARGIN_CODES = 2         # codes swept beyond the estimated span at either end
BAND_RUNS = 3                 # sweeps side by side, beside the releases that follow them
BAND_SLOT_S = 1.2e-9          # time at each setting of the code lines
BAND_SKIP_S = 0.4e-9          # start of each setting left out of its frequency
BAND_START_S = 0.5e-9         # first setting's start, 0.4 ns after the release
BAND_MIN_EDGES = 3
BAND_STEP = 2e-12             # the sweep's largest time step: ratios within 0.3 % of those at 1 ps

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
# band sweep
# ---------------------------------------------------------------------------
def band_slots(first, ncodes):
    """(coarse, fine) of each setting of a band sweep, in order."""
    slots = []
    for coarse in range(first, first + ncodes):
        slots += [(coarse, 0), (coarse, FINE_MAX)]
    return slots + [(first + ncodes, 0)]


def slot_frequencies(rises, slots, start=BAND_START_S, slot=BAND_SLOT_S, skip=BAND_SKIP_S):
    """{(coarse, fine): frequency} from the rising ck edges of a band sweep."""
    rises = np.asarray(rises, float)
    found = {}
    for index, code in enumerate(slots):
        begin = start + index * slot
        inside = rises[(rises >= begin + skip) & (rises < begin + slot)]
        if inside.size < BAND_MIN_EDGES:
            raise spice.SimulationError(f"the band sweep gave {inside.size} ck edges at coarse {code[0]}, "
                                        f"fine {code[1]}, fewer than {BAND_MIN_EDGES}")
        found[code] = edge_measure.frequency(inside)
    return found


def band_sweep(at, folder, first, ncodes, step=BAND_STEP):
    """Release the ring at coarse first and move the code lines through band_slots. Returns band_slots' frequencies."""
    if not (isinstance(first, int) and isinstance(ncodes, int) and ncodes >= 1 and 0 <= first
            and first + ncodes <= COARSE_MAX):
        raise ValueError(f"a band sweep of {ncodes!r} codes from coarse {first!r} does not fit codes 0 to {COARSE_MAX}")
    slots = band_slots(first, ncodes)
    name = f"bands_c{first}_n{ncodes}"
    where = Path(folder) / name
    params = {"first": first, "ncodes": ncodes, "trel": RELEASE_S, "tstart": BAND_START_S, "tslot": BAND_SLOT_S,
              "tstep": step}
    spice.run(body(params, BANDS_DECK), where, name, at, title=f"ring band sweep, {name}")
    wave = edge_measure.read_wrdata(where / "ring_bands.txt", ["ck"])
    rises = edge_measure.edges(wave["time"], wave["ck"], at.vdd / 2)
    return slot_frequencies(rises, slots)


def band_span(curve):
    """(first, last) coarse codes to sweep, from the curve at fine 0: every band that may meet the range.

    The period is interpolated in code between the measured points; the fine range is taken as BAND_FINE_GUESS.
    """
    if 0 not in curve or COARSE_MAX not in curve:
        raise ValueError(f"a band span needs the curve at coarse 0 and {COARSE_MAX}")
    codes = np.arange(COARSE_MAX + 1)
    frequency = np.array([1 / period_guess(curve, code) for code in codes])
    meets = (frequency * (1 - BAND_FINE_GUESS) <= BAND_HIGH_HZ) & (frequency >= BAND_LOW_HZ)
    if not meets.any():
        raise ValueError(f"no coarse code's band meets {BAND_LOW_HZ / 1e9:.1f} to {BAND_HIGH_HZ / 1e9:.1f} GHz "
                         f"(fine 0 from {frequency.max() / 1e9:.3f} to {frequency.min() / 1e9:.3f} GHz)")
    first = max(int(codes[meets].min()) - BAND_MARGIN_CODES, 0)
    last = min(int(codes[meets].max()) + BAND_MARGIN_CODES, COARSE_MAX - 1)
    return first, last


def band_chunks(first, last, runs=BAND_RUNS):
    """(first, ncodes) of each sweep run: the span in runs of consecutive codes."""
    if not 0 <= first <= last < COARSE_MAX:
        raise ValueError(f"a band span from {first} to {last} does not fit codes 0 to {COARSE_MAX - 1}")
    size = math.ceil((last - first + 1) / runs)
    return [(start, min(size, last + 1 - start)) for start in range(first, last + 1, size)]


def band_overlaps(sweeps):
    """Every swept band as {coarse: (fine-64 frequency, fine-0 frequency, fine range, step to the next code)}."""
    bands = {}
    for found in sweeps:
        for (coarse, fine) in found:
            if fine == 0 and (coarse, FINE_MAX) in found:
                if (coarse + 1, 0) not in found:
                    raise ValueError(f"the band sweep holds no fine 0 at coarse {coarse + 1}")
                top, bottom, below = found[coarse, 0], found[coarse, FINE_MAX], found[coarse + 1, 0]
                bands[coarse] = (bottom, top, relative_step(top, bottom), relative_step(top, below))
    if not bands:
        raise ValueError("the band sweep holds no band")
    return bands


def bands_in_range(bands):
    """Coarse codes of the bands that meet the range. The swept span must hold every one of them."""
    codes = sorted(bands)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"the band sweep skipped a code between {codes[0]} and {codes[-1]}")
    if codes[0] > 0 and bands[codes[0]][0] <= BAND_HIGH_HZ:
        raise ValueError(f"the band sweep starts inside the range: coarse {codes[0]} reaches "
                         f"{bands[codes[0]][0] / 1e9:.4f} GHz at fine 64")
    if codes[-1] < COARSE_MAX - 1 and bands[codes[-1]][1] >= BAND_LOW_HZ:
        raise ValueError(f"the band sweep ends inside the range: coarse {codes[-1]} reaches "
                         f"{bands[codes[-1]][1] / 1e9:.4f} GHz at fine 0")
    inside = [code for code in codes if bands[code][0] <= BAND_HIGH_HZ and bands[code][1] >= BAND_LOW_HZ]
    if not inside:
        raise ValueError("no swept band meets the range")
    return inside


def write_bands(path, bands, inside):
    """bands as band_overlaps gives them, inside the codes of those that meet the range."""
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["coarse", "fine64_ghz", "fine0_ghz", "fine_range_pct", "step_pct", "ratio", "in_range"])
        for coarse, (bottom, top, fine_range, step) in sorted(bands.items()):
            table.writerow([coarse, f"{bottom / 1e9:.6f}", f"{top / 1e9:.6f}", f"{fine_range * 100:.4f}",
                            f"{step * 100:.4f}", f"{fine_range / step:.4f}", int(coarse in inside)])


# ---------------------------------------------------------------------------
# sweep
# ---------------------------------------------------------------------------
def sweep(at, folder):
    """About two dozen releases over the codes and a band sweep beside them.

    Returns the figures, every release by (coarse, fine, prop, window), and every swept band by coarse code with
    the codes of those that meet the range.
    """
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

    # every band near the range, swept beside the releases that follow
    with ThreadPoolExecutor(max_workers=BAND_RUNS) as pool:
        pending = [pool.submit(band_sweep, at, folder, start, count) for start, count in band_chunks(*band_span(curve))]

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

        bands = band_overlaps([future.result() for future in pending])

    inside = bands_in_range(bands)
    tightest = min(inside, key=lambda coarse: bands[coarse][2] / bands[coarse][3])
    _, _, band_range, band_step = bands[tightest]

    figures = {
        "f_low_ghz": bottom["freq_hz"] / 1e9,
        "f_high_ghz": top["freq_hz"] / 1e9,
        "coarse_step_max_pct": step * 100,
        "coarse_step_max_code": step_code,
        "fine_unit_pct": unit_hz / at_code["freq_hz"] * 100,
        "fine_range_pct": fine_range * 100,
        "fine_over_coarse": band_range / band_step,
        "fine_over_coarse_code": tightest,
        "band_fine_range_pct": band_range * 100,
        "band_step_pct": band_step * 100,
        "bands_first_code": inside[0],
        "bands_last_code": inside[-1],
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
    return figures, runs, (bands, inside)


def write_curve(path, runs):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["coarse", "fine", "prop", "window", "freq_ghz", "duty_pct", "power_mw"])
        for (coarse, fine, prop, window), result in sorted(runs.items()):
            table.writerow([coarse, fine, prop, window, f"{result['freq_hz'] / 1e9:.6f}",
                            f"{result['duty_pct']:.3f}", f"{result['power_w'] * 1e3:.4f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring oscillator testbench: range, coarse steps, bands, fine unit "
                                                 "and release")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)

    try:
        at = spice.corner(args.corner, args.at)
        figures, runs, (bands, inside) = sweep(at, args.out)
        write_curve(args.out / "tuning.csv", runs)
        write_bands(args.out / "bands.csv", bands, inside)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    print(f"# {len(runs)} releases and a sweep of {len(bands)} bands at {at.label}, schematic; "
          f"curve in tuning.csv, bands in bands.csv")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
