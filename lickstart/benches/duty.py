# ---------------------------------------------------------------------------
# duty.py  duty cycle testbench over fixed mismatch seeds
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

from lickstart import mismatch, spice
from lickstart.benches import gate, ring

DECK = spice.ROOT / "benches" / "duty.sp"
TARGET_HZ = 8e9
FINE = 32
PROP = 0
SEEDS = tuple(range(1, 21))

# blocks that get offsets, not the div4_load stand-ins
UNDER_TEST = ("xring", "xdiv4", "xckgate", "xoutbuf")

FIGURES = ("duty_pct", "duty_ck_pct", "freq_ghz", "tx_freq_ghz")
TX_FREQUENCY_TOLERANCE = 0.01

# coarse search
SEARCH_STEPS = 7
SEARCH_WINDOW = 4

INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$""", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


# ---------------------------------------------------------------------------
# coarse code near 8 GHz
# ---------------------------------------------------------------------------
def nearest_code(frequency_of, target_hz=TARGET_HZ):
    """(code, frequency) of the coarse code whose frequency is nearest target_hz.

    frequency_of(code) must fall as the code rises. Code -1 stands for "above
    the range" and is never simulated, so the bisection always takes
    SEARCH_STEPS runs, and one more when it ends at code 127.
    """
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = frequency_of(code)
        return measured[code]

    low, high = -1, ring.COARSE_MAX
    for _ in range(SEARCH_STEPS):
        middle = (low + high) // 2
        if frequency(middle) > target_hz:
            low = middle
        else:
            high = middle
    if high - low != 1:
        raise ValueError(f"the bisection ended between codes {low} and {high}")

    if low < 0:
        raise ValueError(f"{target_hz / 1e9:.3f} GHz is above the ring's range "
                         f"(coarse 0 gives {frequency(0) / 1e9:.3f} GHz)")
    if frequency(high) > target_hz:
        raise ValueError(f"{target_hz / 1e9:.3f} GHz is below the ring's range "
                         f"(coarse {high} gives {frequency(high) / 1e9:.3f} GHz)")
    code = min((low, high), key=lambda candidate: (abs(frequency(candidate) - target_hz), candidate))
    return code, frequency(code)


def search(at, folder):
    """Coarse code nearest 8 GHz at fine 32 from ring testbench releases."""
    found = {}

    def frequency_of(code):
        # A slower code already measured bounds the period, so the first try is long enough.
        slower = [frequency for other, frequency in found.items() if other > code]
        period = 1 / max(slower) if slower else ring.SLOWEST_PERIOD_S
        found[code] = ring.measure(at, folder, code, FINE, PROP, period, SEARCH_WINDOW)["freq_hz"]
        return found[code]

    return nearest_code(frequency_of)


# ---------------------------------------------------------------------------
# flat netlist
# ---------------------------------------------------------------------------
def inline(text, depth=0):
    """text with every .include replaced by the file it names, relative paths from the project root."""
    if depth > 10:
        raise spice.SimulationError("includes nested too deeply")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line.strip())
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1))
        path = path if path.is_absolute() else spice.ROOT / path
        if not path.is_file():
            raise spice.SimulationError(f"included file {found.group(1)} does not exist")
        lines.append(inline(path.read_text(), depth + 1))
    return "\n".join(lines)


def first_definitions(text):
    """text with every later .subckt of an already defined name left out.

    ngspice keeps the first definition of a subcircuit, while the flattener
    would keep the last, so repeats are dropped here.
    """
    lines, seen, skipping = [], set(), False
    for line in mismatch.logical_lines(text):
        opened = SUBCKT.match(line.strip())
        if opened:
            name = opened.group(1).lower()
            skipping = name in seen
            seen.add(name)
        if not skipping:
            lines.append(line)
        if ENDS.match(line.strip()):
            skipping = False
    return "\n".join(lines) + "\n"


def circuit(params):
    """The deck and every cell it uses as one flat netlist, without title or .end."""
    text = spice.leaf_cells() + "\n" + spice.deck(DECK, params)
    return mismatch.flatten(first_definitions(inline(text)))


def instance_of(line):
    """The top-level instance that a flat device line belongs to, or None."""
    parts = line.split()[0].split(".") if line.strip() else []
    return parts[1].lower() if len(parts) > 2 and parts[0] in ("N", "n") else None


def with_offsets(flat, seed, instances=UNDER_TEST):
    """flat with a delvtrand drawn from seed on every device inside instances."""
    lines = flat.splitlines()
    chosen = [index for index, line in enumerate(lines) if instance_of(line) in instances]
    for instance in instances:
        if not any(instance_of(lines[index]) == instance for index in chosen):
            raise mismatch.NetlistError(f"the netlist has no device inside {instance}")

    drawn = mismatch.with_mismatch("\n".join(lines[index] for index in chosen), seed).splitlines()
    for index, line in zip(chosen, drawn):
        lines[index] = line
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def figures(values, name):
    """The run's figures, checked: every one present and ck_tx at the frequency of ck."""
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise spice.SimulationError(f"{name} printed no {missing[0]}")
    taken = {figure: values[figure] for figure in FIGURES}
    if abs(taken["tx_freq_ghz"] / taken["freq_ghz"] - 1) > TX_FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"{name}: ck_tx runs at {taken['tx_freq_ghz']:.4g} GHz and ck at "
                                    f"{taken['freq_ghz']:.4g} GHz, so the gate dropped or added a pulse")
    return taken


def summary(nominal, seeded):
    """Extremes at ck_tx over the nominal run and the seeds, and the largest shift from nominal."""
    if not seeded:
        raise ValueError("no mismatch seed was simulated")
    duties = [nominal["duty_pct"]] + [result["duty_pct"] for result in seeded]
    return {"min_pct": min(duties),
            "max_pct": max(duties),
            "nominal_pct": nominal["duty_pct"],
            "ck_nominal_pct": nominal["duty_ck_pct"],
            "worst_shift_pct": max(abs(result["duty_pct"] - nominal["duty_pct"]) for result in seeded),
            "seeds": len(seeded)}


def simulate(netlist, at, folder, name):
    log = spice.run(netlist, folder, name, at, cells=False, title=f"duty testbench, {name}")
    return figures(spice.values(log), name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty cycle testbench: nominal and fixed mismatch seeds")
    spice.corner_options(parser)
    parser.add_argument("--out", type=Path, default=None, help="run folder, SIGNOFF_DIR when not given")
    gate.load_options(parser)
    args = parser.parse_args(argv)
    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        parser.error("no run folder: pass --out or set SIGNOFF_DIR")

    try:
        at = spice.corner(args.corner, args.at)
        load = gate.load_params(args.load, args.route)
        code, frequency = search(at, folder / "search")
        flat = circuit({"coarse": code, "nfine": FINE, "tper": f"{1 / frequency:.6g}", **load})
        nominal = simulate(flat, at, folder, "nominal")
        seeded = [simulate(with_offsets(flat, seed), at, folder, f"seed{seed:02d}") for seed in SEEDS]
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1

    print(gate.load_line(args.load, args.route, at))
    print(f"# coarse {code} at {at.label}, schematic, ck_tx and ck duty in %")
    print(f"# nominal  {nominal['duty_pct']:.4f}  {nominal['duty_ck_pct']:.4f}")
    for seed, result in zip(SEEDS, seeded):
        print(f"# seed {seed:2d}  {result['duty_pct']:.4f}  {result['duty_ck_pct']:.4f}")
    for name, value in summary(nominal, seeded).items():
        print(f"{name} = {value:.6g}")
    print(f"coarse_code = {code}")
    print(f"freq_ghz = {nominal['freq_ghz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
