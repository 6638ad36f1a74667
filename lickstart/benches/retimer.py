# ---------------------------------------------------------------------------
# retimer.py  release delays over every trim code
# ---------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

import numpy as np

from lickstart import spice

CODES     = 32
PERIOD    = 4e-9      # reference period, s
FIRST     = 1e-9      # start of the first reference edge, s
EDGE      = 25e-12    # reference rise and fall, s
CONTROL   = 20e-12    # run and trim edges, s
SOURCE_R  = 100       # run and trim source impedance, ohm


@dataclass(frozen=True)
class Release:
    ring: np.ndarray      # ref to rel_ring, one per trim code, s
    div: float            # ref to rel_div, s
    edges: np.ndarray     # rel_ring rise 10-90 %, one per trim code, s
    power: float          # retimer supply, W


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def edge(k):
    return FIRST + k * PERIOD


def release_edge(code):
    return 2 * code + 2


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {{{level}}}" for time, level in points) + ")"


# Each code is loaded 1.5 ns after the edge that enters standby, run_ring
# rises 1 ns later and the following edge releases it.
def run_wave():
    points = [(0, "0")]
    for code in range(CODES):
        rise = edge(release_edge(code) - 1) + 2.5e-9
        fall = edge(release_edge(code)) + 2e-9
        points += [(rise, "0"), (rise + CONTROL, "vdd"), (fall, "vdd"), (fall + CONTROL, "0")]
    return pwl(points)


def trim_wave(bit):
    points = [(0, "0")]
    for code in range(1, CODES):
        change = edge(release_edge(code) - 1) + 1.5e-9
        old, new = (code - 1) >> bit & 1, code >> bit & 1
        points += [(change, f"{old}*vdd"), (change + CONTROL, f"{new}*vdd")]
    return pwl(points)


def deck():
    """One transient that releases once for every code, in standby between releases."""
    stop = edge(release_edge(CODES - 1)) + 1.5e-9
    lines = [spice.blocks(["refbuf", "retimer"]),

             "* supplies",
             "vsup  vdd 0       {vdd}",
             "vmeas vdd vdd_ret 0",
             "",
             "* reference and controls",
             f"vref ref_src 0 pulse(0 {{vdd}} {FIRST:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             "rref ref_src ref_in 50",
             "xref ref_in ref vdd 0 refbuf",
             f"vrun run_src 0 {run_wave()}",
             f"rring run_src run_ring {SOURCE_R}",
             f"rdiv  run_src run_div  {SOURCE_R}"]
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_src 0 {trim_wave(bit)}",
                  f"rtrim{bit} trim{bit}_src trim{bit} {SOURCE_R}"]
    lines += ["",
              "* retimer and its loads",
              "xdut ref run_ring run_div trim4 trim3 trim2 trim1 trim0 rel_ring rel_div vdd_ret 0 retimer",
              "xring rel_ring ring_node vdd 0 retimer_load_nand",
              "xdiv4 rel_div div4_node vdd 0 retimer_load_inv2",
              "xdiv6 rel_div div6_node vdd 0 retimer_load_inv2",
              "",
              "* The flops power up in either state, and at slow-cold the operating point",
              "* needs more than the default 100 iterations to find one.",
              ".option method=trap itl1=1000",
              f".tran 0.5p {stop:.6g} 0 1p"]

    for code in range(CODES):
        ref_rise = release_edge(code) + 1
        lines += [f".meas tran ring_{code}_s trig v(ref) val={{vdd/2}} rise={ref_rise} "
                  f"targ v(rel_ring) val={{vdd/2}} rise={code + 1}",
                  f".meas tran edge_{code}_s trig v(rel_ring) val={{0.1*vdd}} rise={code + 1} "
                  f"targ v(rel_ring) val={{0.9*vdd}} rise={code + 1}"]
    lines += [f".meas tran div_s trig v(ref) val={{vdd/2}} rise={release_edge(0) + 1} "
              f"targ v(rel_div) val={{vdd/2}} rise=1",
              f".meas tran supply_a avg i(vmeas) from={edge(release_edge(0)) - 0.5e-9:.6g} "
              f"to={edge(release_edge(CODES - 1)) - 0.5e-9:.6g}",
              ".meas tran power_w param='supply_a*vdd'"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------
def measure(at, folder):
    log = spice.run(deck(), folder, "retimer_codes", at, title="retimer over every trim code")
    found = spice.values(log)
    names = [f"ring_{code}_s" for code in range(CODES)] + [f"edge_{code}_s" for code in range(CODES)]
    missing = [name for name in names + ["div_s", "power_w"] if name not in found]
    if missing:
        raise spice.SimulationError(f"no figure {missing[0]} in the retimer run")
    return Release(ring=np.array([found[f"ring_{code}_s"] for code in range(CODES)]),
                   div=found["div_s"],
                   edges=np.array([found[f"edge_{code}_s"] for code in range(CODES)]),
                   power=found["power_w"])


def delays(at, folder):
    """ref to rel_ring for every trim code (index = code) and ref to rel_div, in seconds."""
    result = measure(at, folder)
    return result.ring, result.div


def figures(result):
    steps = np.diff(result.ring)
    return {"trim_step_ps":     (result.ring[-1] - result.ring[0]) / (CODES - 1) * 1e12,
            "trim_step_min_ps": steps.min() * 1e12,
            "trim_step_max_ps": steps.max() * 1e12,
            "trim_range_ps":    (result.ring[-1] - result.ring[0]) * 1e12,
            "base_delay_ps":    result.ring[0] * 1e12,
            "div_ahead_ps":      (result.ring[0] - result.div) * 1e12,
            "rel_edge_ps":      result.edges.max() * 1e12,
            "power_uw":         result.power * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description="retimer trim step, range, release order and power at a corner")
    spice.corner_options(parser)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)

    try:
        result = measure(spice.corner(args.corner, args.at), args.out)
    except spice.SimulationError as error:
        print(f"retimer: {error}", file=sys.stderr)
        return 1

    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")

    steps = np.diff(result.ring)
    if (steps <= 0).any():
        code = int(np.argmax(steps <= 0)) + 1
        print(f"retimer: trim is not monotonic at code {code} ({steps[code - 1] * 1e12:.3g} ps)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
