# ---------------------------------------------------------------------------
# ratios.py  restarts on transistors at 6.0 and 7.0 GHz
# ---------------------------------------------------------------------------
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lickstart import blockfit, crossings, loop, measure, phasenoise, spice
from lickstart.benches import logic
from lickstart.fits import STEP, LoopError, behavioural, say
from lickstart.model import ModelError, Parameters

RATIOS    = (24, 28)
CORNERS   = ("tt", "ss", "ff")
WORKERS   = 2             # block fits of one ratio and corner; its transistor run follows
LONGEST   = 160           # reference edges at most, should the loop not lock sooner
LIMIT_PS  = 30.0
RECORD    = Path("doc") / "runs" / "restart_ratios.txt"


# ---------------------------------------------------------------------------
# one corner
# ---------------------------------------------------------------------------
def restart_run(at, folder, parameters, chain, ratio, step):
    """The loop bench's transistor run at ratio from the codes that the logic's calibration around the model
    chose. A model that puts the band elsewhere than the transistors do never stops the run: both are
    reported."""
    began = time.monotonic()
    result = {"corner": at.name, "ratio": ratio}
    try:
        codes = loop.calibrate(folder / "logic", folder / f"model_{at.name}.json", ratio)
        (folder / "codes.json").write_text(json.dumps(codes, indent=1))
        result["codes"] = codes
        found = behavioural(parameters, codes["coarse"], codes["start4"], codes["start678"], chain["div_edge"],
                            ratio)
        result["model_units"] = codes["integral"] / 64
        result["curve_units"] = float(found.units)

        # The step is the loop bench's own choice; a model that finds none runs the restart without it.
        try:
            size, _, _ = loop.step_size(parameters, codes, ratio)
        except (LoopError, ModelError, phasenoise.NoiseError) as error:
            size = 0.0
            result["step_note"] = str(error)
        result["step_ps"] = size * 1e12
        say(at, f"ratio {ratio}: coarse {codes['coarse']}, integral {codes['integral']}, trim {codes['trim']}, "
                f"presets {codes['start4']} and {codes['start678']}, transistor run started")

        run = loop.transistor_run(at, folder / "transistor", codes, ratio, size, step, longest=LONGEST)
        result.update(minutes_transistor=run["minutes"], cost_us=run["cost"] * 1e6, devices=run["devices"])
        wave = measure.read_wrdata(folder / "transistor" / "loop.txt", loop.WAVES)
        trace = loop.read_trace(folder / "transistor" / "loop.trace")
        lock, after = loop.parts(wave, trace, at)
        result.update(loop.restart_figures(lock.errors, after.errors))
        result["count_error"] = sum(loop.count_errors(wave, part.references, ratio, at)[0] for part in (lock, after))
        result["lock_integral"] = float(np.mean(lock.integral[-loop.LOCKED_EDGES:]))
        result["restart_ps"] = (after.errors * 1e12).tolist()
    except (LoopError, ModelError, logic.BenchError, phasenoise.NoiseError, spice.SimulationError,
            measure.MeasureError, OSError) as error:
        result["failed"] = str(error)
    result["minutes"] = (time.monotonic() - began) / 60
    (folder / "restart.json").write_text(json.dumps(result, indent=1, default=float))
    return result


def ratio_run(corner, ratio, out, workers, step):
    """Block fits in the band that runs at ratio, then the restart there."""
    at = spice.corner(corner, None)
    folder = Path(out) / corner / f"ratio{ratio}"
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            record, chain = blockfit.fits_and_chain(at, folder / "blocks", pool, step=step, ratio=ratio)
        blockfit.write(folder / f"model_{at.name}.json",
                       {"corner": at.name,
                        "source": f"written by python3 -m lickstart.ratios from transistor block runs (schematic) "
                                  f"at {at.label}, in the band of ratio {ratio}",
                        "vdd_v": at.vdd, "temp_c": at.temp, **record})
        parameters = Parameters.read(folder / f"model_{at.name}.json")
    except (LoopError, blockfit.BlockfitError, ModelError, spice.SimulationError, OSError) as error:
        return {"corner": corner, "ratio": ratio, "failed": f"block fits: {error}",
                "minutes_fits": (time.monotonic() - began) / 60}
    fit_minutes = (time.monotonic() - began) / 60
    result = restart_run(at, folder, parameters, chain, ratio, step)
    result["minutes_fits"] = fit_minutes
    return result


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
def lines_of(results, at_commit, minutes, step=STEP):
    lines = [f"# written by python3 -m lickstart.ratios (make ratios) at {at_commit}: the loop bench's transistor",
             "# run (schematic, every analog block on transistors, all of lickstart_logic in d_cosim) from the codes",
             "# that the logic's calibration chose around the model fitted in that ratio's band, standby through",
             "# the register bus and the sequencer's restart; restart error over compared edges 8 to 16 against",
             "# the locked value. model_units is the integral that the logic chose (units), curve_units the lock",
             "# code of the model's fine curve at that coarse code, lock_integral the transistor run's own in lock;",
             f"# largest step {step * 1e12:g} ps under trap in the block fits' chain and the transistor run",
             f"{'ratio':<6} {'corner':<7} {'restart_ps':>10} {'first_ps':>9} {'locked_ps':>9} {'within':>7} "
             f"{'coarse':>6} {'integral':>8} {'trim':>4} {'presets':>7} {'model_units':>11} {'curve_units':>11} "
             f"{'lock_integral':>13} {'count':>5} {'minutes':>7}"]
    met = True
    for result in sorted(results, key=lambda entry: (entry["ratio"], CORNERS.index(entry["corner"]))):
        if "failed" in result or "restart_error_ps" not in result:
            met = False
            lines.append(f"{result['ratio']:<6} {result['corner']:<7} failed: {result.get('failed', 'no figure')}")
            continue
        codes = result["codes"]
        within = result["restart_error_ps"] <= LIMIT_PS
        met = met and within
        lines.append(f"{result['ratio']:<6} {result['corner']:<7} {result['restart_error_ps']:>10.2f} "
                     f"{result['restart_first_ps']:>9.2f} {result['locked_ps']:>9.2f} {'yes' if within else 'NO':>7} "
                     f"{codes['coarse']:>6} {codes['integral']:>8} {codes['trim']:>4} "
                     f"{str(codes['start4']) + ',' + str(codes['start678']):>7} {result['model_units']:>11.2f} "
                     f"{result['curve_units']:>11.2f} {result['lock_integral']:>13.1f} {result['count_error']:>5} "
                     f"{result['minutes_fits'] + result['minutes']:>7.1f}")
    for result in results:
        if "step_note" in result:
            lines.append(f"# {result['ratio']} {result['corner']}: no reference step, {result['step_note']}")
    lines.append(f"# every restart within {LIMIT_PS:g} ps: {'yes' if met else 'no'}; {minutes:.1f} minutes in all")
    return lines, met


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop bench's restart on transistors at ratios 24 and 28 "
                                                 "at every corner, side by side")
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build" / "runs" / "ratios")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--ratio", action="append", type=int, choices=RATIOS, help="only these ratios")
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help="largest time step (ps) of the chain and the transistor run, the loop bench's by default")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs of one corner's block fits")
    parser.add_argument("--record", type=Path, default=spice.ROOT / RECORD)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    if not 0 < args.step <= STEP * 1e12:
        parser.error(f"--step must be above 0 and at most the loop bench's {STEP * 1e12:g} ps")
    corners, ratios, step = args.corner or list(CORNERS), args.ratio or list(RATIOS), args.step * 1e-12
    began = time.monotonic()
    try:
        at_commit = crossings.commit_of(table=RECORD)
        loop.images()
        with ThreadPoolExecutor(max_workers=len(corners) * len(ratios)) as pool:
            jobs = [pool.submit(ratio_run, corner, ratio, args.out, args.workers, step)
                    for corner in corners for ratio in ratios]
            results = [job.result() for job in jobs]
        lines, met = lines_of(results, at_commit, (time.monotonic() - began) / 60, step)
    except (LoopError, crossings.Unreadable, OSError) as error:
        print(f"ratios: {error}", file=sys.stderr)
        return 1
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
