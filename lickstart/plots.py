# ---------------------------------------------------------------------------
# plots.py  datasheet figures from bench results
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from lickstart.loop import JUDGED  # noqa: E402

STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 110, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
RESTART_LIMIT_PS = 30


def lock(source, target):
    """Phase error per reference cycle: the settling run, and the transistor run with the model's own loop
    through the same reference step."""
    summary = json.loads(Path(source).read_text())
    settle = summary["settle"]
    transistor = summary["transistor"]
    step = summary["step"]
    figures = summary["figures"]
    with plt.rc_context({**STYLE, "figure.figsize": (7.2, 3.8)}):
        figure, (left, right) = plt.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})
        cycles = range(1, len(settle["errors_ps"]) + 1)
        narrow = [cycle for cycle, flag in zip(cycles, settle["narrow"]) if flag]
        left.plot(cycles, settle["errors_ps"], ".-", markersize=2, linewidth=0.6)
        if narrow:
            left.axvline(narrow[0], color="grey", linestyle="--", linewidth=0.8)
            left.text(narrow[0], max(settle["errors_ps"]), " narrow gear", fontsize=8, va="top")
        left.set_xlabel("compared edge after the release")
        left.set_ylabel("divided less reference edge (ps)")
        left.set_title("settling run, behavioural ring and dividers", fontsize=9)

        lock, after = transistor["lock"]["errors_ps"], transistor["restart"]["errors_ps"]
        gap = 3
        right.plot(range(1, len(lock) + 1), lock, "o-", markersize=2.5, linewidth=0.7, label="transistors")
        right.plot(range(1, len(step["model_ps"]) + 1), step["model_ps"], "x--", markersize=3, linewidth=0.7,
                   label="model, same step")
        restart = range(len(lock) + gap + 1, len(lock) + gap + 1 + len(after))
        right.plot(restart, after, "o-", markersize=2.5, linewidth=0.7, color="tab:blue")
        right.axvspan(len(lock) + 0.5, len(lock) + gap + 0.5, color="grey", alpha=0.15)
        right.text(len(lock) + gap / 2 + 0.5, min(lock + after), "standby", fontsize=7, ha="center",
                   va="bottom", rotation=90)
        right.set_xlabel("compared edge, standby left out")
        moved = "earlier" if step["size_ps"] < 0 else "later"
        right.set_title(f"transistors, reference {abs(step['size_ps']):.0f} ps {moved}", fontsize=9)
        right.legend(fontsize=7, loc="upper right")
        figure.suptitle(f"{summary['corner']}: settling start {figures['start_error_ps']:.1f} ps and hold "
                        f"{figures['hold_error_ps']:.2f} ps; step {figures['step_error_pct']:.1f} % from the model; "
                        f"restart {figures['restart_error_ps']:.1f} ps", fontsize=9)
        figure.tight_layout()
        figure.savefig(target)


def tuning(source, target):
    """Ring frequency against coarse code at fine 0 and 64."""
    with open(source, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{source} holds no tuning points")
    with plt.rc_context(STYLE):
        figure, axis = plt.subplots()
        for fine in sorted({int(row["fine"]) for row in rows}):
            points = sorted((int(row["coarse"]), float(row["freq_ghz"])) for row in rows
                            if int(row["fine"]) == fine and int(row["prop"]) == 0)
            if len(points) > 1:
                axis.plot(*zip(*points), "o-", markersize=3, label=f"fine {fine}")
        axis.axhspan(6.0, 8.0, color="green", alpha=0.08, label="6.0 to 8.0 GHz")
        axis.set_xlabel("coarse code")
        axis.set_ylabel("ring frequency (GHz)")
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(target)


def tuning_points(source):
    """(coarse, fine, prop, GHz) of a ring bench's tuning.csv."""
    with open(source, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{source} holds no tuning points")
    try:
        return [(int(row["coarse"]), int(row["fine"]), int(row["prop"]), float(row["freq_ghz"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{source}: unparsed tuning point ({error})") from None


def corner_files(folder, name):
    """{corner: path} of a signoff bench folder's runs at tt, ss and ff; every corner must be there."""
    files = {corner: Path(folder) / corner / name for corner in CORNERS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return files


def tuning_corners(source, target):
    """Ring frequency against coarse code at fine 0 at every corner, with both ends of the range, from a
    signoff ring bench folder."""
    with plt.rc_context(STYLE):
        figure, axis = plt.subplots()
        for corner, path in corner_files(source, "tuning.csv").items():
            points = tuning_points(path)
            colour = COLOURS[corner]
            curve = sorted((coarse, ghz) for coarse, fine, prop, ghz in points if fine == 0 and prop == 0)
            if len(curve) < 2:
                raise ValueError(f"{path} holds fewer than two points at fine 0")
            axis.plot(*zip(*curve), "o-", color=colour, markersize=3, linewidth=1, label=f"{corner}, fine 0")
            slowest = [(coarse, ghz) for coarse, fine, prop, ghz in points if coarse == 127 and fine == 64 and prop == 3]
            if slowest:
                axis.plot(*zip(*slowest), "s", color=colour, markersize=5, markerfacecolor="none")
        axis.plot([], [], "s", color="grey", markerfacecolor="none", label="every unit on")
        axis.axhspan(6.0, 8.0, color="green", alpha=0.08, label="6.0 to 8.0 GHz")
        axis.set_xlabel("coarse code")
        axis.set_ylabel("ring frequency (GHz)")
        axis.set_title("ring bench at tt, ss and ff (schematic)", fontsize=9)
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(target)


def restart(source, target):
    """Phase error after the restart from standby, less its locked value, in the loop bench's transistor run
    at every corner, from a signoff loop bench folder."""
    with plt.rc_context(STYLE):
        figure, axis = plt.subplots()
        for corner, path in corner_files(source, "loop.json").items():
            summary = json.loads(path.read_text())
            try:
                errors = np.array(summary["transistor"]["restart"]["errors_ps"], float)
                locked = float(summary["figures"]["locked_ps"])
                worst = float(summary["figures"]["restart_error_ps"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{path}: no restart errors ({error})") from None
            if errors.size < JUDGED[1] or not np.all(np.isfinite(errors)):
                raise ValueError(f"{path}: {errors.size} restart errors, fewer than {JUDGED[1]} finite ones")
            edges = np.arange(1, errors.size + 1)
            axis.plot(edges, errors - locked, "o-", color=COLOURS[corner], markersize=3, linewidth=1,
                      label=f"{corner}: locked at {locked:+.2f} ps, largest {worst:.2f} ps")
        axis.axvspan(JUDGED[0] - 0.5, JUDGED[1] + 0.5, color="grey", alpha=0.1)
        for sign in (-1, 1):
            axis.hlines(sign * RESTART_LIMIT_PS, JUDGED[0] - 0.5, JUDGED[1] + 0.5, color="black",
                        linestyle="--", linewidth=0.9)
        axis.text(JUDGED[0] - 0.5, RESTART_LIMIT_PS, " limit of restart_phase", fontsize=7, va="bottom")
        axis.text(JUDGED[0] - 0.5, -1.35 * RESTART_LIMIT_PS, " judged edges", fontsize=7, va="bottom")
        axis.set_ylim(-1.4 * RESTART_LIMIT_PS, 1.4 * RESTART_LIMIT_PS)
        axis.set_xlabel("compared edge after the restart from standby")
        axis.set_ylabel("phase error less its locked value (ps)")
        axis.set_title("loop bench, transistor run (schematic), ratio 32", fontsize=9)
        axis.legend(fontsize=7, loc="upper left")
        figure.tight_layout()
        figure.savefig(target)


def noise(source, target):
    """Output phase noise of the narrow gear by source, from the model bench's phase_noise.json."""
    summary = json.loads(Path(source).read_text())
    offset = np.array(summary["offset_hz"])
    gear = summary["gears"]["narrow"]
    band = offset >= 1e5
    with plt.rc_context(STYLE):
        figure, axis = plt.subplots()
        axis.semilogx(offset[band], np.array(summary["ring_free_dbc"])[band], color="grey", linestyle=":",
                      linewidth=0.9, label="ring, free-running")
        random = {name: np.array(values) for name, values in gear["random"].items()}
        for name, values in random.items():
            axis.semilogx(offset[band], values[band], linewidth=0.9, label=name)
        total = 10 * np.log10(sum(10 ** (values / 10) for values in random.values()))
        axis.semilogx(offset[band], total[band], color="black", linewidth=1.2, label="random sources together")
        steady = gear["steady"]["quantised"]
        axis.semilogx(steady["offset_hz"], steady["dbc"], color="tab:brown", linewidth=0.6, alpha=0.8,
                      label="fine bank and limit cycle (noiseless run)")
        axis.axvspan(1e6, 1e8, color="green", alpha=0.05)
        axis.set_xlim(1e5, offset[-1])
        axis.set_ylim(max(np.min(total[band]) - 40, -180), np.max(total[band]) + 15)
        axis.set_xlabel("offset from the carrier (Hz)")
        axis.set_ylabel("L(f) at the output (dBc/Hz)")
        jitter = math.sqrt(sum(value ** 2 for value in gear["jitter_ps"].values()))
        axis.set_title(f"narrow gear at {summary['corner']}, model estimate: {jitter:.2f} ps rms "
                       f"from 1 to 100 MHz, bandwidth {gear['bandwidth_mhz']:.1f} MHz", fontsize=9)
        axis.legend(fontsize=7, ncol=2, loc="lower left")
        figure.tight_layout()
        figure.savefig(target)

    # The noiseless run's spectrum is a dense line, so a palette of 64 colours keeps the file small.
    Image.open(target).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(target, optimize=True)


def main(argv=None):
    kinds = {"lock": lock, "tuning": tuning, "noise": noise, "tuning-corners": tuning_corners, "restart": restart}
    folders = {"tuning-corners": "ring", "restart": "loop"}
    parser = argparse.ArgumentParser(description="datasheet figures")
    parser.add_argument("kind", choices=list(kinds))
    parser.add_argument("source", type=Path, help="a bench's result file, or for tuning-corners and restart "
                                                  "the ring or loop folder of a signoff run's spec")
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    wanted = args.source.is_dir() if args.kind in folders else args.source.is_file()
    if not wanted:
        print(f"plots: no such {'folder' if args.kind in folders else 'file'} {args.source}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    try:
        kinds[args.kind](args.source, args.target)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
