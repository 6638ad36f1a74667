# ---------------------------------------------------------------------------
# position.py  the locked gears over the lock code's place in its fine unit
# ---------------------------------------------------------------------------
# The wide gear rounds its integral to whole fine units, so whether the fine bank
# toggles in lock depends on where the lock code falls inside its unit: on a
# whole unit the bank rests and the elements' limit cycle alone sets sigma at
# the detector. Process and temperature place the lock code anywhere in its
# unit, so a gear's bandwidth and margins must hold over the whole unit.
#
# The ring of the model bench's record is slowed or sped up by a fraction of a
# fine unit, which moves the lock code by that fraction, and each gear is
# linearised again with the loop's own jitter. Model figures; sigma and the
# bandwidth are estimates from simulated sensitivities and device noise.
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from lickstart import phasenoise
from lickstart.benches.model import RESOLUTION
from lickstart.model import UNITS, ModelError, Parameters
from lickstart.sources import RingNoise, Sources

RATIO      = 32
PLACES     = 25            # lock code places over one fine unit, both ends included
RECORD     = "model_record.json"
SPECTRA    = "phase_noise.json"


class PositionError(RuntimeError):
    pass


def read_run(folder):
    """Model parameters and noise sources of a model bench's run folder."""
    folder = Path(folder)
    try:
        record = json.loads((folder / RECORD).read_text())
        sources = json.loads((folder / SPECTRA).read_text())["sources"]
        noise = Sources(RingNoise(sources["f0_hz"], sources["white_hz"], sources["flicker_hz2"]),
                        sources["refbuf_s"], sources["detector_s"])
        return Parameters.from_record(record), noise
    except FileNotFoundError as error:
        raise PositionError(f"{error.filename} is missing: give the run folder of a model bench") from None
    except (KeyError, TypeError, ValueError, ModelError) as error:
        raise PositionError(f"the run in {folder} cannot be read: {error}") from None


def shifted(ring, parameters, units):
    """The ring with every period moved by units fine steps at the mid code, so that the lock code moves by
    about units."""
    scale = 1 + units * parameters.fine / ring.periods[UNITS // 2, 0]
    return phasenoise.Ring(ring.ratio, ring.periods * scale)


def sweep(parameters, noise, registers, gear="wide", places=PLACES, ratio=RATIO, resolution=RESOLUTION):
    """Rows (lock units, bandwidth Hz, sigma s, phase margin degrees, gain margin dB) of the gear, with the lock
    code moved over one fine unit about the record's own."""
    if places < 2:
        raise PositionError(f"{places} places cannot span a unit")
    model = phasenoise.Model(parameters, noise, ratio, registers=registers, resolution=resolution)
    ring = model.ring
    rows = []
    for units in np.linspace(-0.5, 0.5, places):
        model.ring = shifted(ring, parameters, units)
        result = model.gear(gear)
        rows.append((model.lock_units(gear), result.bandwidth, result.sigma, result.phase_margin,
                     20 * math.log10(result.gain_margin)))
    return rows


def registers_of(text):
    """Registers from 'ki_wide,ki_narrow,prop_wide,prop_narrow'."""
    try:
        values = [int(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not four whole numbers") from None
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"{text!r} holds {len(values)} numbers, not ki_wide, ki_narrow, "
                                         "prop_wide and prop_narrow")
    try:
        return phasenoise.Registers(*values)
    except phasenoise.NoiseError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="a locked gear's bandwidth, sigma and margins with the lock code "
                                                 "moved over one fine unit (model figures)")
    parser.add_argument("run", type=Path, help="run folder of the model bench")
    parser.add_argument("--gear", choices=("wide", "narrow"), default="wide")
    parser.add_argument("--registers", type=registers_of, action="append",
                        help="ki_wide,ki_narrow,prop_wide,prop_narrow (the reset values if none is given)")
    parser.add_argument("--places", type=int, default=PLACES)
    args = parser.parse_args(argv)
    try:
        parameters, noise = read_run(args.run)
        for registers in args.registers or [phasenoise.Registers()]:
            rows = sweep(parameters, noise, registers, args.gear, args.places)
            bandwidth = [row[1] / 1e6 for row in rows]
            print(f"# {args.gear} gear, {registers}")
            print("# lock units, bandwidth (MHz), sigma (ps), phase margin (degrees), gain margin (dB)")
            for units, band, sigma, phase, gain in rows:
                print(f"{units:8.3f} {band / 1e6:7.2f} {sigma * 1e12:6.3f} {phase:6.1f} {gain:6.2f}")
            print(f"bandwidth_min_mhz = {min(bandwidth):.2f}")
            print(f"bandwidth_max_mhz = {max(bandwidth):.2f}")
            print(f"phase_margin_min_deg = {min(row[3] for row in rows):.1f}")
    except (PositionError, phasenoise.NoiseError) as error:
        print(f"position: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
