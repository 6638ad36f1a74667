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


def first_edge_misses(table):
    """How many of the measured first edges, {(sel, start): m0}, differ from the model's first-edge table."""
    return sum(m0 != expected_m0(sel, start) for (sel, start), m0 in table.items())


def counts_right(result, sel, start):
    return result.m0 == expected_m0(sel, start) and abs(result.modulus - MODULUS[sel]) < 0.01


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="div678 first-edge table at every modulus, modulus, clock to div "
                                                 "and power at a corner")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        at = spice.corner(args.corner, args.at)
        figures = {}

        # first-edge table at every modulus
        measured = {}
        for sel in (0, 1, 2):
            for start in range(8):
                measured[sel, start] = measure(at, args.out, sel, start)
                figures[f"m0_sel{sel}_start{start}"] = measured[sel, start].m0
        nominal = measured[2, 0]
        misses = first_edge_misses({key: result.m0 for key, result in measured.items()})

        # modulus for each select
        figures["modulus_sel0"] = measured[0, 0].modulus
        figures["modulus_sel1"] = measured[1, 0].modulus
        figures["modulus_sel2"] = nominal.modulus
        figures["tcq_ps"] = nominal.tcq_s * 1e12
        figures["power_mw"] = nominal.power_w * 1e3

        # top input frequency, every select, a held state with q2 set
        fast = [counts_right(measure(at, args.out, sel, 7, F_MAX), sel, 7) for sel in (0, 1, 2)]
        figures["first_edge_misses"] = misses
        figures["map_ok"] = int(misses == 0)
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
