# ---------------------------------------------------------------------------
# refbuf.py  reference buffer testbench: edges, delay and power
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from lickstart import spice

DECK = spice.ROOT / "benches" / "refbuf.sp"
FIGURES = ("rise_ps", "fall_ps", "delay_ps", "power_uw")


def measure(at, folder):
    log = spice.run(spice.deck(DECK), folder, "refbuf", at, title="refbuf testbench")
    figures = spice.values(log)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"the refbuf run printed no {missing[0]}")
    return {name: figures[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference buffer testbench: edges and delay into its loads, and power")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)

    try:
        figures = measure(spice.corner(args.corner, args.at), args.out)
    except (spice.SimulationError, OSError) as error:
        print(f"refbuf: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
