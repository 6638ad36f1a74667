# ---------------------------------------------------------------------------
# gate.py  clock gate testbench, enable swept over a period
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from lickstart import spice

DECK = spice.ROOT / "benches" / "gate.sp"
STEPS = 16
FIGURES = ("min_pulse_pct", "duty_pct", "duty_ck_pct", "power_mw")
BLOCK = re.compile(r"(?im)^\.include\s+spice/(\w+)\.sp\s*$")

# ck_tx loads in fF and the deck parameters that set them, 10 fF being the deck as written
LOADS = {10: {},
         20: {"load": "20f"},
         40: {"load": "40f"}}

# route lengths in um that the decks hold, and that of a routed load when none is named
ROUTES = (10, 50)
ROUTE = 50


def load_params(load_ff, route_um=None):
    """The deck parameters of a ck_tx load in fF, behind a route of route_um when the load is routed."""
    if load_ff not in LOADS:
        raise spice.SimulationError(f"no deck for a {load_ff} fF load; the loads are "
                                    + ", ".join(f"{load} fF" for load in LOADS))
    if not LOADS[load_ff]:
        if route_um is not None:
            raise spice.SimulationError(f"no deck for {load_ff} fF behind a route; it sits at the buffer")
        return {}

    route_um = ROUTE if route_um is None else route_um
    if route_um not in ROUTES:
        raise spice.SimulationError(f"no deck for a {route_um} um route; the routes are "
                                    + ", ".join(f"{route} um" for route in ROUTES))
    return {**LOADS[load_ff], "route": route_um}


def load_line(load_ff, route_um, at):
    """The comment line that names a run's ck_tx load, route and corner."""
    params = load_params(load_ff, route_um)
    place = f"behind {params['route']} um of M4" if params else "at the buffer"
    return f"# load {load_ff} fF {place} at {at.label}"


def load_options(parser):
    parser.add_argument("--load", type=int, choices=sorted(LOADS), default=10,
                        help="ck_tx load in fF, 20 and 40 behind a route")
    parser.add_argument("--route", type=int, choices=ROUTES, default=None,
                        help=f"route length in um for 20 and 40 fF, {ROUTE} when not given")


def body(step, deck=DECK, params=None):
    """The testbench deck without its title line and .end, with the enable step and any parameters set."""
    text = Path(deck).read_text()
    if not text.startswith("*"):
        raise spice.SimulationError(f"{Path(deck).name} does not begin with a title line")
    text = re.sub(r"(?im)^\.end\s*$", "", text.split("\n", 1)[1])

    # Block includes become absolute, so the deck runs in any run folder.
    text = BLOCK.sub(lambda found: spice.blocks([found.group(1)]).strip(), text)
    text += f"\n.param step={step}\n"
    return text + "".join(f".param {name}={value}\n" for name, value in (params or {}).items())


def run_step(step, at, folder, params=None):
    log = spice.run(body(step, params=params), folder, f"gate_{step:02d}", at,
                    title=f"gate testbench, enable step {step}")
    figures = spice.values(log)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"enable step {step} printed no {missing[0]}")
    return {name: figures[name] for name in FIGURES}


def summary(results):
    """Worst case over the enable steps: shortest pulse, duty cycle furthest from 50 %, highest power."""
    if not results:
        raise ValueError("no enable step was simulated")
    worst = max(results, key=lambda result: abs(result["duty_pct"] - 50))
    return {"min_pulse_pct": min(result["min_pulse_pct"] for result in results),
            "duty_pct": worst["duty_pct"],
            "duty_shift_pct": worst["duty_pct"] - worst["duty_ck_pct"],
            "power_mw": max(result["power_mw"] for result in results)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock gate testbench: enable swept over one clock period")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    load_options(parser)
    args = parser.parse_args(argv)

    try:
        at = spice.corner(args.corner, args.at)
        params = load_params(args.load, args.route)
        results = [run_step(step, at, args.out, params) for step in range(STEPS)]
    except (spice.SimulationError, OSError) as error:
        print(f"gate: {error}", file=sys.stderr)
        return 1

    print(load_line(args.load, args.route, at))
    for step, result in enumerate(results):
        print(f"# step {step:2d}: " + "  ".join(f"{name} {value:.4g}" for name, value in result.items()))
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
