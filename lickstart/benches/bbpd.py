# ---------------------------------------------------------------------------
# bbpd.py  detector threshold, resolution and power
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lickstart import spice

DECK = spice.ROOT / "benches" / "bbpd.sp"
FIGURES = ("early", "agree", "skew_ps", "clk_to_q_ps", "power_uw", "q1_v", "q3_v", "hold1_v", "hold3_v")

LOW = -40e-12        # bisection bracket, source offset
HIGH = 40e-12
STEPS = 12           # 20 fs at the end
NEAR = 1e-12         # resolution test, either side of the threshold
CLEAR = 20e-12       # settled input for the nominal clk-to-q


@dataclass(frozen=True)
class Decision:
    early: bool          # decision from q low
    agree: bool          # same decision from q high
    clk_to_q_s: float
    skew_s: float
    power_w: float


@dataclass(frozen=True)
class Threshold:
    source_s: float      # offset at the sources where the decision flips
    offset_s: float      # d edge against the clk edge at the detector pins


def body(offset_s, deck=DECK):
    """The testbench deck without its title line and .end, with the d offset set."""
    text = Path(deck).read_text()
    if not text.startswith("*"):
        raise spice.SimulationError(f"{Path(deck).name} does not begin with a title line")
    text = re.sub(r"(?im)^\.end\s*$", "", text.split("\n", 1)[1])
    return text + f"\n.param offset={offset_s:.9e}\n"


def run_name(offset_s):
    tag = f"{offset_s * 1e15:+.1f}".replace("+", "p").replace("-", "m").replace(".", "_")
    return f"bbpd_{tag}fs"


def measure(at, folder, offset_s):
    """One testbench run with the d edge moved by offset_s at its source."""
    log = spice.run(body(offset_s), folder, run_name(offset_s), at,
                    title=f"bbpd testbench, d offset {offset_s * 1e12:+.4f} ps")
    figures = spice.values(log)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"offset {offset_s * 1e12:+.4f} ps printed no {missing[0]}")

    # both decisions must hold through clk low
    half = at.vdd / 2
    for sampled, held in (("q1_v", "hold1_v"), ("q3_v", "hold3_v")):
        if (figures[sampled] > half) != (figures[held] > half):
            raise spice.SimulationError(f"offset {offset_s * 1e12:+.4f} ps: {sampled} was not held through clk low")

    return Decision(early=figures["early"] == 1,
                    agree=figures["agree"] == 1,
                    clk_to_q_s=figures["clk_to_q_ps"] * 1e-12,
                    skew_s=figures["skew_ps"] * 1e-12,
                    power_w=figures["power_uw"] * 1e-6)


def threshold(at, folder, low=LOW, high=HIGH, steps=STEPS):
    """Timing offset where the decision flips, by bisection over the source offset."""
    first, last = measure(at, folder, low), measure(at, folder, high)
    if not first.early or last.early:
        raise spice.SimulationError(f"no flip between {low * 1e12:+.1f} and {high * 1e12:+.1f} ps of source offset")
    shift = last.skew_s - high

    for _ in range(steps):
        middle = (low + high) / 2
        trial = measure(at, folder, middle)
        shift = trial.skew_s - middle
        if trial.early:
            low = middle
        else:
            high = middle

    source = (low + high) / 2
    return Threshold(source_s=source, offset_s=source + shift)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bbpd testbench: threshold, clk-to-q, resolution and power")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)

    try:
        at = spice.corner(args.corner, args.at)
        flip = threshold(at, args.out)
        near = [measure(at, args.out, flip.source_s - NEAR), measure(at, args.out, flip.source_s + NEAR)]
        clear = [measure(at, args.out, flip.source_s - CLEAR), measure(at, args.out, flip.source_s + CLEAR)]
        for (early, late), span in ((near, NEAR), (clear, CLEAR)):
            if not early.early or late.early:
                raise spice.SimulationError(f"wrong decision {span * 1e12:.0f} ps from the threshold")
            if not early.agree or not late.agree:
                raise spice.SimulationError(f"decision {span * 1e12:.0f} ps from the threshold depends on the previous one")
    except (spice.SimulationError, OSError) as error:
        print(f"bbpd: {error}", file=sys.stderr)
        return 1

    for label, pair in (("1 ps", near), ("20 ps", clear)):
        print(f"# {label}: clk-to-q early {pair[0].clk_to_q_s * 1e12:.2f} ps, late {pair[1].clk_to_q_s * 1e12:.2f} ps")
    print(f"offset_ps = {flip.offset_s * 1e12:.6g}")
    print(f"clk_to_q_ps = {max(run.clk_to_q_s for run in clear) * 1e12:.6g}")
    print(f"resolve_1ps_ps = {max(run.clk_to_q_s for run in near) * 1e12:.6g}")
    print(f"power_uw = {max(run.power_w for run in clear + near) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
