# ---------------------------------------------------------------------------
# blockfit.py  block fits of the phase-domain loop model at one corner
# ---------------------------------------------------------------------------
import argparse
import datetime
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from scipy.optimize import minimize_scalar

from lickstart import measure, spice
from lickstart.fits import (RATIO, STEP, T_REF, LoopError, chain_run, choose_coarse, fit_chain, presets_for, target_for,
                            trim_end)
from lickstart.model import COARSE, Parameters, coarse_loads, loaded_period
from lickstart.benches import bbpd
from lickstart.benches import retimer as retimer_bench
from lickstart.benches import ring as ring_bench

WORKERS = 4
COARSE_BITS = 7
FINE_MID = ring_bench.FINE_MAX // 2
SUPPLY_STEP = 0.05            # vdd moved by this fraction either side of the corner's
TEMPERATURES = (-40.0, 125.0)
DIVIDER_GUESS = 60e-12        # div4 and div678 delay for the chain's first preset
RING_TIMES = ("period_s", "coarse_s", "carry_s", "fine_s", "prop_s")

# Codes either side of each carry of the upper coarse bits, at fine 0. The single bits do not add up to
# these, so they set the exponent of the bank's load.
CARRY_CODES = (15, 16, 31, 32, 47, 48, 63, 64)

# What a record holds: a type, or the length of a list of numbers.
LAYOUT = {
    "corner": str, "source": str, "vdd_v": float, "temp_c": float,
    "ring": {"period_s": float, "coarse_s": COARSE_BITS, "coarse_exponent": float, "carry_s": len(CARRY_CODES),
             "fine_coarse": int, "fine_s": float, "prop_s": 2,
             "supply_per_v": float, "temperature_per_k": float, "start_s": float, "first_extra_s": float},
    "retimer": {"ring_s": retimer_bench.CODES, "div_s": float},
    "dividers": {"div4_s": float, "div678_s": float},
    "detector": {"offset_s": float},
}


class BlockfitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check(record, layout=LAYOUT, where="record"):
    """Raises unless record holds exactly the keys of layout, each with a value of its kind."""
    if not isinstance(record, dict):
        raise BlockfitError(f"{where} is not a table")
    missing, extra = layout.keys() - record.keys(), record.keys() - layout.keys()
    if missing or extra:
        raise BlockfitError(f"{where} " + (f"has no {sorted(missing)[0]}" if missing else f"has an unknown {sorted(extra)[0]}"))
    for key, kind in layout.items():
        value, name = record[key], f"{where}.{key}"
        if isinstance(kind, dict):
            check(value, kind, name)
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise BlockfitError(f"{name} is not a text")
        elif kind is int:
            if not isinstance(value, int) or isinstance(value, bool):
                raise BlockfitError(f"{name} is {value!r}, not a code")
        elif kind is float:
            if not finite(value):
                raise BlockfitError(f"{name} is {value!r}, not a finite number")
        elif not isinstance(value, list) or len(value) != kind or not all(map(finite, value)):
            raise BlockfitError(f"{name} is not a list of {kind} finite numbers")


def write(path, record):
    check(record)
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BlockfitError(f"no block fit file {path}")
    record = json.loads(path.read_text())
    check(record, where=path.name)
    return record


# ---------------------------------------------------------------------------
# bank load
# ---------------------------------------------------------------------------
def carry_periods(base, bits, exponent, codes=CARRY_CODES):
    """Periods at codes from the single bits' steps, each bit's load growing with the period by exponent."""
    loads = coarse_loads(base, bits, exponent)
    return [loaded_period(base, sum(loads[bit] for bit in range(COARSE) if code >> bit & 1), exponent)
            for code in codes]


def fit_exponent(base, bits, carries, codes=CARRY_CODES):
    """The exponent that brings the single bits closest to the measured carries, least squares."""
    def error(exponent):
        return sum((model - measured) ** 2
                   for model, measured in zip(carry_periods(base, bits, exponent, codes), carries))
    result = minimize_scalar(error, bounds=(0.0, 0.9), method="bounded", options={"xatol": 1e-5})
    if not result.success:
        raise BlockfitError(f"the bank's exponent did not converge: {result.message}")
    return float(result.x)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def moved(at, name, value):
    """at with one more condition moved, keeping the moves it has."""
    at_moved = spice.crossing(at, [f"{name}={value:.6g}"])
    return replace(at_moved, moved=tuple(key for key in ("temp", "vdd", *at.params) if key in at.moved + (name,)))


def say(at, text):
    print(f"blockfit {at.label}: {text}", flush=True)


def retimer_ends(at, folder):
    """ref to rel_ring at the first and last trim code, and ref to rel_div, from the retimer deck."""
    last = retimer_bench.CODES - 1
    found = {}
    for code in (0, last):
        try:
            trim_end(at, folder, code)
        except KeyError:
            raise BlockfitError(f"the retimer at trim {code} printed no ring_delay_s") from None
        found[code] = spice.values(Path(folder, f"trim{code}.log").read_text())
    if "div_delay_s" not in found[0]:
        raise BlockfitError("the retimer at trim 0 printed no div_delay_s")
    return found[0]["ring_delay_s"], found[last]["ring_delay_s"], found[0]["div_delay_s"]


def fits(at, folder, pool, on_coarse=None):
    """Every figure of the record but its heading, from block runs side by side in pool.

    on_coarse, when given, is called with the coarse code and the period of its release at the mid fine code
    as soon as the search has found it.
    """
    return fits_and_chain(at, folder, pool, on_coarse)[0]


def fits_and_chain(at, folder, pool, on_coarse=None, step=STEP, ratio=RATIO):
    """The record of fits(), and the chain run's own timing (fits.fit_chain) beside it. The chain and the ring
    releases take step, the releases of the proportional elements no more than the ring bench's own. The
    coarse code, the elements and the chain are those of the band that runs at ratio."""
    folder = Path(folder)
    releases = {}

    def release(place, coarse, fine, prop=0, guess=ring_bench.SLOWEST_PERIOD_S, window=ring_bench.WINDOW_EDGES,
               where=at, time_step=step):
        key = (place, coarse, fine, prop, window, time_step)
        if key not in releases:
            releases[key] = pool.submit(ring_bench.measure, where, folder / place, coarse, fine, prop, guess, window,
                                        time_step)
        return releases[key]

    def period(job):
        return 1 / job.result()["freq_hz"]

    # The search has the pool to itself. The noise runs wait for its code, and the detector and the
    # retimer are off the critical path.
    code, scanned, found = choose_coarse(at, folder / "ring", pool, target=target_for(ratio), step=step)
    say(at, f"coarse code {code} at {scanned[code] / 1e9:.4f} GHz with fine {FINE_MID}")
    mid = 1 / found[code]["freq_hz"]
    if on_coarse is not None:
        on_coarse(code, mid)

    # The chain is the longest run and needs the retimer's ends for its presets, so both share one job
    # ahead of the detector and the releases.
    def retimer_and_chain():
        trim0, trim31, div = retimer_ends(at, folder / "retimer")
        trims = np.linspace(trim0, trim31, retimer_bench.CODES)
        probe = retimer_bench.CODES // 2
        count = int(round((T_REF - (trims[probe] + found[code]["start_delay_s"] + DIVIDER_GUESS)) / mid)) + 1
        start4, start678 = presets_for(count, ratio)
        wave = chain_run(at, folder / "chain", code, FINE_MID, probe, start4, start678, ratio=ratio, step=step)
        return trims, div, start4, start678, wave

    chain = pool.submit(retimer_and_chain)
    detector = pool.submit(bbpd.threshold, at, folder / "bbpd")

    # The elements are a few fs of the period. At 2 ps they came out 2 % and 6 % smaller than at 1 ps (tt),
    # where 0.5 ps moved them by 1.4 % and 0.7 %, so their releases keep the ring bench's own step. They are
    # the longest releases and go first.
    element_step = min(step, ring_bench.STEP)
    elements = [release("ring", code, FINE_MID, prop, 1.05 * mid, ring_bench.PROP_WINDOW_EDGES, time_step=element_step)
                for prop in (0, 1, 2)]

    # coarse bits at fine 0, the fine ends at the code, and the code at moved conditions
    top = release("ring", 0, 0, guess=ring_bench.period_guess(scanned, 0))
    bits = [release("ring", 1 << bit, 0, guess=ring_bench.period_guess(scanned, 1 << bit)) for bit in range(COARSE_BITS)]
    carries = [release("ring", carry, 0, guess=ring_bench.period_guess(scanned, carry)) for carry in CARRY_CODES]
    fine = [release("ring", code, units, guess=1.25 * mid) for units in (0, ring_bench.FINE_MAX)]
    supplies = [moved(at, "vdd", at.vdd * (1 + sign * SUPPLY_STEP)) for sign in (-1, 1)]
    temperatures = [moved(at, "temp", temp) for temp in TEMPERATURES]
    conditions = [release(place, code, FINE_MID, guess=1.25 * mid, where=where)
                  for place, where in zip(("vdd_low", "vdd_high", "cold", "hot"), supplies + temperatures)]

    base = period(top)
    steps = [period(job) - base for job in bits]
    carry = [period(job) for job in carries]
    exponent = fit_exponent(base, steps, carry)
    say(at, f"bank load exponent {exponent:.4f}, carries within "
            f"{max(abs(a - b) for a, b in zip(carry_periods(base, steps, exponent), carry)) * 1e12:.2f} ps")
    fine_empty, fine_full = map(period, fine)
    element_off, prop0, prop1 = map(period, elements)
    vdd_low, vdd_high, cold, hot = (math.log(period(job)) for job in conditions)
    trims, div, start4, start678, wave = chain.result()
    timing = fit_chain(wave, at, start4, start678, ratio)
    record = {
        "ring": {"period_s": base,
                 "coarse_s": steps,
                 "coarse_exponent": exponent,
                 "carry_s": carry,
                 "fine_coarse": int(code),
                 "fine_s": (fine_full - fine_empty) / ring_bench.FINE_MAX,
                 "prop_s": [prop0 - element_off, prop1 - element_off],
                 "supply_per_v": (vdd_high - vdd_low) / (supplies[1].vdd - supplies[0].vdd),
                 "temperature_per_k": (hot - cold) / (temperatures[1].temp - temperatures[0].temp),
                 "start_s": float(timing["ring_start"]),
                 "first_extra_s": float(timing["first_extra"])},
        "retimer": {"ring_s": [float(value) for value in trims], "div_s": div},
        "dividers": {"div4_s": float(timing["div4_tcq"]), "div678_s": float(timing["div678_tcq"])},
        "detector": {"offset_s": detector.result().offset_s},
    }
    return anchored(record, at, timing["period"]), timing


def anchored(record, at, chain_period):
    """The record with every ring period scaled so that the model's ring at the chosen code and mid fine code
    runs at the chain's settled period.

    The ring bench's releases are short and lightly loaded, and the chain's ring ran 0.08 % (tt) to 0.11 % (ss)
    slower than a release at the same code and step (design notes, loop bench 6). A load and a base period
    scaled alike scale every period, so one factor serves every code."""
    ring = record["ring"]
    model = Parameters.from_record({"corner": at.name, "vdd_v": at.vdd, "temp_c": at.temp, **record})
    scale = chain_period / model.ring_period(ring["fine_coarse"], FINE_MID, 0)
    if not 0.9 < scale < 1.1:
        raise BlockfitError(f"the chain's ring runs {scale:.4f} times the releases' period, not within 10 %")
    scaled = {key: ([value * scale for value in ring[key]] if isinstance(ring[key], list) else ring[key] * scale)
              for key in RING_TIMES}
    say(at, f"ring periods scaled by {scale:.6f} to the chain's {chain_period * 1e12:.4f} ps")
    return {**record, "ring": {**ring, **scaled}}


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="block fits of the phase-domain loop model at one corner, as JSON")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--write", type=Path, required=True, help="JSON file to write")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--by", default=None, help="the command that runs this one, named in the source")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    began = time.monotonic()
    try:
        at = spice.corner(args.corner, args.at)
        # a failed run leaves the queued ones unstarted
        pool = ThreadPoolExecutor(max_workers=args.workers)
        try:
            measured = fits(at, args.out, pool)
        finally:
            pool.shutdown(cancel_futures=True)
        command = "python3 -m lickstart.blockfit" + (f" ({args.by})" if args.by else "")
        record = {"corner": at.name,
                  "source": f"written by {command} from transistor block runs (schematic) at {at.label} "
                            f"on {datetime.date.today().isoformat()}",
                  "vdd_v": at.vdd, "temp_c": at.temp, **measured}
        write(args.write, record)
    except (BlockfitError, LoopError, spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"blockfit: {error}", file=sys.stderr)
        return 1
    say(at, f"{args.write} written after {(time.monotonic() - began) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
