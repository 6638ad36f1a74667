# ---------------------------------------------------------------------------
# model.py  model bench: block runs, noise sources, loop model
# ---------------------------------------------------------------------------
import argparse
import importlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lickstart import blockfit, loop, measure, phasenoise, spice
from lickstart.benches import bbpd, logic
from lickstart.model import ModelError, Parameters

RATIO      = 32
WORKERS    = 3
CASES      = "lickstart.benches.model_cases"
RECORD     = "model_record.json"
SPECTRA    = "phase_noise.json"

# Inside the bracket that blockfit's bisection leaves around the detector's threshold the decision is not
# known, so the model's detector keeps its last decision there.
RESOLUTION = (bbpd.HIGH - bbpd.LOW) / 2 ** bbpd.STEPS


class BenchError(RuntimeError):
    pass


def noise_sources():
    try:
        return importlib.import_module("lickstart.sources")
    except ModuleNotFoundError as error:
        if error.name != "lickstart.sources":
            raise
        raise BenchError("lickstart.sources, which measures the ring, refbuf and detector noise, is not in this "
                         "checkout, so the model has no noise sources") from None


# ---------------------------------------------------------------------------
# block runs
# ---------------------------------------------------------------------------
def measure_blocks(at, folder, workers):
    """Block fits at the corner, written as a model record, the noise sources and the cold start around it.

    The bias run and the ISF runs take workers of their own as soon as the coarse search has found its
    code, the kicks spaced by the period of the search's release at that code, and the short noise runs
    follow the bias run on its worker, beside the block runs. The cold start follows the block runs.
    """
    sources = noise_sources()
    pool = ThreadPoolExecutor(max_workers=workers)
    isf_pool = ThreadPoolExecutor(max_workers=sources.ISF_RUNS + 1)     # the bias run beside them
    noise_thread = ThreadPoolExecutor(max_workers=1)
    started = []

    def start_noise(coarse, period):
        started.append(noise_thread.submit(sources.measure, at, folder / "noise", isf_pool, coarse,
                                           blockfit.FINE_MID, 0, period=period))

    try:
        fitted = blockfit.fits(at, folder / "blocks", pool, on_coarse=start_noise)
        record = folder / RECORD
        blockfit.write(record, {"corner": at.name,
                                "source": f"written by python3 -m lickstart.benches.model from transistor block runs "
                                          f"(schematic) at {at.label}",
                                "vdd_v": at.vdd, "temp_c": at.temp, **fitted})
        parameters = Parameters.read(record)
        coldstart = pool.submit(cold_start, record, folder / "cold_start")
        if not started:
            raise BenchError("the block fits never reported their coarse code, so no noise run was started")
        noise = started[0].result()
        narrow_us = coldstart.result()
    finally:
        # Queued runs are dropped first, so that a failure waits only for the runs under way.
        pool.shutdown(cancel_futures=True)
        isf_pool.shutdown(cancel_futures=True)
        noise_thread.shutdown(cancel_futures=True)
    return record, parameters, blockfit.FINE_MID, noise, narrow_us


# ---------------------------------------------------------------------------
# cold start
# ---------------------------------------------------------------------------
def cold_start(record, folder):
    """Reset release to the narrow gear (us): the RTL in Icarus under cocotb around this run's model."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "cold_start.json"
    result.unlink(missing_ok=True)
    results = logic.run_cases(folder, CASES, {"LICKSTART_MODEL_RECORD": str(Path(record).resolve()),
                                              "LICKSTART_COLD_START": str(result)})
    failed, count = logic.crashed(Path(results))
    if failed or count != 1:
        raise BenchError(f"the cold-start case did not run to its end (see {folder / 'test.log'})")
    if not result.is_file():
        raise BenchError("the cold-start case wrote no result")
    outcome = json.loads(result.read_text())
    if outcome["narrow_us"] is None:
        raise BenchError(f"the logic did not reach the narrow gear in {outcome['cycles']} reference cycles "
                         f"(state {outcome['state']}, alarm {outcome['alarm']})")
    return outcome["narrow_us"]


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def spectra(model, results, noise, at):
    """Output phase noise by source, for lickstart.plots noise."""
    grid = phasenoise.GRID
    ring = noise.ring
    gears = {}
    for name, result in results.items():
        gears[name] = {
            "random": {source: phasenoise.to_dbc(psd, model.carrier).tolist() for source, psd in result.output.items()},
            "steady": {kind: {"offset_hz": frequency.tolist(),
                              "dbc": phasenoise.to_dbc(np.maximum(psd, 1e-60), model.carrier).tolist()}
                       for kind, (frequency, psd) in result.steady.items()},
            "jitter_ps": {source: value * 1e12 for source, value in result.jitter.items()},
            "bandwidth_mhz": result.bandwidth / 1e6,
        }
    free = 10 * np.log10(ring.white_hz / grid ** 2 + ring.flicker_hz2 / grid ** 3)
    return {"corner": at.label, "carrier_hz": model.carrier,
            "sources": {"f0_hz": ring.f0_hz, "white_hz": ring.white_hz, "flicker_hz2": ring.flicker_hz2,
                        "refbuf_s": noise.refbuf_s, "detector_s": noise.detector_s},
            "offset_hz": grid.tolist(),
            "ring_free_dbc": (free + 20 * math.log10(model.carrier / ring.f0_hz)).tolist(), "gears": gears}


def report(at, units, noise, model, results, checks, spur, coldstart, minutes):
    narrow, wide = results["narrow"], results["wide"]
    lines = [f"# model bench at {at.label}: block fits and noise sources from transistor runs (schematic), "
             "then the phase-domain model",
             "# random jitter, sigma and phase noise are estimates from simulated sensitivities and device noise; "
             f"the reference is assumed at {phasenoise.REFERENCE_DBC:.0f} dBc/Hz flat at 250 MHz",
             f"lock_coarse = {model.parameters.fine_coarse}",
             f"lock_units = {model.lock_units():.3f}",
             f"noise_units = {units}",
             f"ring_l1mhz_dbc = {noise.ring.dbc(1e6):.2f}",
             f"ring_corner_mhz = {noise.ring.corner_hz() / 1e6:.3f}",
             f"refbuf_fs = {noise.refbuf_s * 1e15:.2f}",
             f"detector_fs = {noise.detector_s * 1e15:.2f}"]
    for name, result in results.items():
        lines += [f"sigma_{name}_ps = {result.sigma * 1e12:.4f}",
                  f"gain_margin_{name}_db = {20 * math.log10(result.gain_margin):.2f}",
                  f"phase_margin_{name}_deg = {result.phase_margin:.1f}"]
        for source, value in result.sigmas.items():
            lines.append(f"sigma_{name}_{source.replace(' ', '_')}_ps = {value * 1e12:.4f}")
    for source, value in narrow.jitter.items():
        lines.append(f"jitter_{source.replace(' ', '_')}_ps = {value * 1e12:.4f}")
    lines.append(f"jitter_wide_ps = {wide.total_jitter * 1e12:.4f}")
    for name, (sigma, jitter) in checks.items():
        linear = results[name]
        lines += [f"# time-domain check, {name} gear, seed {phasenoise.SEED}, {phasenoise.RUN_CYCLES} edges: "
                  f"sigma {sigma * 1e12:.3f} against {linear.sigma * 1e12:.3f} ps linearised, "
                  f"jitter {jitter * 1e12:.3f} against {linear.total_jitter * 1e12:.3f} ps",
                  f"td_sigma_{name}_ps = {sigma * 1e12:.4f}",
                  f"td_sigma_{name}_diff_pct = {100 * (sigma / linear.sigma - 1):.2f}",
                  f"td_jitter_{name}_ps = {jitter * 1e12:.4f}",
                  f"td_jitter_{name}_diff_pct = {100 * (jitter / linear.total_jitter - 1):.2f}"]
    lines += [f"spur_mhz = {spur[1] / 1e6:.3f}",
              f"jitter_ps = {narrow.total_jitter * 1e12:.4f}",
              f"bw_wide_mhz = {wide.bandwidth / 1e6:.3f}",
              f"bw_narrow_mhz = {narrow.bandwidth / 1e6:.3f}",
              f"spur_dbc = {spur[0]:.2f}",
              f"coldstart_us = {coldstart:.3f}",
              f"minutes = {minutes:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block fits and noise sources at a corner, the "
                                                 "phase-domain loop model, and the logic's cold start around it")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice runs side by side for the block fits, beside those of the bias and ISF runs")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    began = time.monotonic()
    try:
        at = spice.corner(args.corner, args.at)
        args.out.mkdir(parents=True, exist_ok=True)
        record, parameters, units, noise, coldstart = measure_blocks(at, args.out, args.workers)
        model = phasenoise.Model(parameters, noise, RATIO, resolution=RESOLUTION)
        results = {name: model.gear(name) for name in ("wide", "narrow")}
        checks = {name: model.time_domain(name) for name in ("wide", "narrow")}
        spur = model.spur()
        (args.out / SPECTRA).write_text(json.dumps(spectra(model, results, noise, at)) + "\n")
    except (BenchError, phasenoise.NoiseError, blockfit.BlockfitError, loop.LoopError, spice.SimulationError,
            measure.MeasureError, ModelError, ValueError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    minutes = (time.monotonic() - began) / 60
    print("\n".join(report(at, units, noise, model, results, checks, spur, coldstart, minutes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
