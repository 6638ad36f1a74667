# ---------------------------------------------------------------------------
# div678.py  6/7/8 counter bench driver
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lickstart import model, spice

DECK = spice.ROOT / "benches" / "div678.sp"
MODULUS = {0: 6, 1: 7, 2: 8, 3: 8}
F_USE = 2e9
F_MAX = 3e9

# The held state is dynamic from release to the first ck4 edge, which can come
# four ring periods at 6 GHz and div4's delay after rel. Every flip-flop's held
# level is checked both ways across a far longer gap.
LATE_RELEASE = 2e-9
LATE_STARTS = (0, 7)


@dataclass(frozen=True)
class Result:
    m0: int
    modulus: float
    tcq_s: float
    power_w: float


def expected_m0(sel, start):
    """ck4 edge that first sets div, from the model's first-edge table (start + 1, less the skipped states
    for a held state with q2 set)."""
    if sel not in MODULUS or start not in range(8):
        raise ValueError(f"no such setting: sel={sel} start={start}")
    return model.first_quarter(start, MODULUS[sel])


def body(**params):
    text = DECK.read_text()
    if text.startswith("*"):
        text = text.split("\n", 1)[1]
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    return text + "".join(f"\n.param {name}={value}" for name, value in params.items()) + "\n"


def measure(at, folder, sel, start, fck=F_USE, ahead=None):
    """One release from the held state of start; ahead is the time from rel to the first ck4 edge."""
    if sel not in MODULUS or start not in range(8):
        raise ValueError(f"no such setting: sel={sel} start={start}")
    name = f"div678_sel{sel}_start{start}_{fck / 1e9:g}ghz"
    params = {"sel": sel, "start": start, "fck": fck}
    if ahead is not None:
        name += f"_{ahead * 1e9:g}ns"
        params["ahead"] = ahead
    figures = spice.values(spice.run(body(**params), folder, name, at))
    missing = [key for key in ("m0", "modulus", "tcq_ps", "power_mw") if key not in figures]
    if missing:
        raise spice.SimulationError(f"{name}: no figure {missing[0]} in the log")
    m0 = figures["m0"]
    if abs(m0 - round(m0)) > 1e-6:
        raise spice.SimulationError(f"{name}: m0 = {m0} is not a whole edge count")
    return Result(int(round(m0)), figures["modulus"], figures["tcq_ps"] * 1e-12, figures["power_mw"] * 1e-3)


def counts_right(result, sel, start):
    return result.m0 == expected_m0(sel, start) and abs(result.modulus - MODULUS[sel]) < 0.01


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="div678 preset map, modulus, clock to div and power at a corner")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        at = spice.corner(args.corner, args.at)
        figures = {}

        # preset map at modulus 8
        nominal = None
        for start in range(8):
            result = measure(at, args.out, 2, start)
            figures[f"m0_start{start}"] = result.m0
            if start == 0:
                nominal = result

        # modulus for each select
        figures["modulus_sel0"] = measure(at, args.out, 0, 0).modulus
        figures["modulus_sel1"] = measure(at, args.out, 1, 0).modulus
        figures["modulus_sel2"] = nominal.modulus
        figures["tcq_ps"] = nominal.tcq_s * 1e12
        figures["power_mw"] = nominal.power_w * 1e3

        # top input frequency, every select, a held state with q2 set
        fast = [counts_right(measure(at, args.out, sel, 7, F_MAX), sel, 7) for sel in (0, 1, 2)]
        figures["map_ok"] = int(all(figures[f"m0_start{start}"] == expected_m0(2, start) for start in range(8)))
        figures["counts_3ghz_ok"] = int(all(fast))

        # held state kept across a long gap after release
        late = [counts_right(measure(at, args.out, 2, start, F_USE, LATE_RELEASE), 2, start) for start in LATE_STARTS]
        figures["late_release_ok"] = int(all(late))
    except (spice.SimulationError, OSError) as error:
        print(f"div678: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
