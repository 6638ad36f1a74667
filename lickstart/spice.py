# ---------------------------------------------------------------------------
# spice.py  ngspice runs at a named corner
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lickstart.limits.toml"
LEAF_NETLISTS = ROOT / "build" / "xschem"
BLOCKS = ROOT / "spice"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    moved: tuple = ()    # conditions set away from the named corner

    def value(self, name):
        return {"vdd": self.vdd, "temp": self.temp}.get(name, self.params.get(name))

    @property
    def label(self):
        if not self.moved:
            return self.name
        return f"{self.name} with " + ", ".join(f"{name}={self.value(name):g}" for name in self.moved)


def corners():
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], dict(entry.get("params", {})))
            for entry in table["corner"]}


# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def number(word, what):
    if not NUMBER.fullmatch(word.strip()) or not math.isfinite(float(word)):
        raise SimulationError(f"{what}: {word.strip()!r} is not a plain number")
    return float(word)


def crossing(at, items):
    """at with temp, vdd or its parameters moved, from texts 'NAME=VALUE,NAME=VALUE'."""
    known = ["temp", "vdd", *at.params]
    values = {}
    for text in items:
        for item in text.split(","):
            name, equals, word = (part.strip() for part in item.partition("="))
            if not equals or not name:
                raise SimulationError(f"--at takes NAME=VALUE with commas between them, not {item.strip()!r}")
            if name not in known:
                raise SimulationError(f"--at cannot set {name!r}; corner {at.name} has {', '.join(known)}")
            if name in values:
                raise SimulationError(f"--at sets {name} twice")
            values[name] = number(word, f"--at {name}")
    if not values:
        raise SimulationError("--at sets nothing")
    params = {name: values.get(name, value) for name, value in at.params.items()}
    return Corner(at.name, at.process, values.get("vdd", at.vdd), values.get("temp", at.temp), params,
                  tuple(name for name in known if name in values))


def signoff_moves(at):
    """The conditions that signoff gives away from its corner, as 'NAME=VALUE' texts."""
    moves = []
    for name in ("temp", "vdd", *at.params):
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        if given is not None and number(given, f"SIGNOFF_{name.upper()}") != at.value(name):
            moves.append(f"{name}={given.strip()}")
    return moves


def corner(name=None, moves=()):
    """The named corner, or that of signoff, with the conditions of --at moved."""
    name = name or os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise SimulationError("no corner given: pass --corner or set SIGNOFF_CORNER")
    known = corners()
    if name not in known:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(known)}")
    at = known[name]

    # Under signoff its own header sets the conditions, so a --at would be lost.
    if moves and os.environ.get("SIGNOFF_HEADER"):
        raise SimulationError("--at cannot be used under signoff, whose own header sets the conditions")
    if not moves and os.environ.get("SIGNOFF_CORNER") == name:
        moves = signoff_moves(at)
    return crossing(at, moves) if moves else at


def corner_options(parser):
    parser.add_argument("--corner", default=None, help="corner name, SIGNOFF_CORNER when not given")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE,...",
                        help="temp, vdd or corner parameters moved off the corner")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SimulationError("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


# ---------------------------------------------------------------------------
# deck parts
# ---------------------------------------------------------------------------
def header(at):
    """Models, temperature and corner parameters. Under signoff its own header is used."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    lines = [f".include {pdk_root()}/asap7/models/ngspice/7nm_{at.process.upper()}.pm",
             f".temp {at.temp}",
             f".param vdd={at.vdd}"]
    lines += [f".param {name}={value}" for name, value in at.params.items()]
    return "\n".join(lines) + "\n"


def leaf_cells():
    """The xschem leaf cells as netlisted by the build. Under signoff its own netlist is used."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    files = sorted(LEAF_NETLISTS.glob("*.spice"))
    if not files:
        raise SimulationError(f"no leaf netlists in {LEAF_NETLISTS.relative_to(ROOT)}: run 'make netlists'")
    return "\n".join(path.read_text() for path in files)


def blocks(names):
    lines = []
    for name in names:
        path = BLOCKS / f"{name}.sp"
        if not path.is_file():
            raise SimulationError(f"no block netlist {path.relative_to(ROOT)}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def deck(path, params=None):
    """A bench deck's body without its title line and .end, with .param overrides after it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no bench deck {path}")
    body = path.read_text()
    if body.startswith("*"):
        body = body.split("\n", 1)[1]
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return body + "".join(f"\n.param {name}={value}" for name, value in (params or {}).items()) + "\n"


# ---------------------------------------------------------------------------
# running
# ---------------------------------------------------------------------------
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])(?!\s+bytes)", re.M)
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s")


def environment(folder):
    """ngspice's start-up file. Under signoff its own is used."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in os.environ:
        # Runs side by side share a folder, so the file is replaced whole and never seen half written.
        init = Path(folder) / ".spiceinit"
        draft = Path(folder) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        draft.write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                         f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n"
                         f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        os.replace(draft, init)
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def watched(command, folder, env, progress):
    """Run ngspice and pass each simulated time that it reports to progress. Returns the log and exit code.

    ngspice prints 'Reference value' lines, ended by a carriage return, a few times a second.
    """
    process = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    chunks, tail = [], b""
    while True:
        chunk = process.stdout.read1(1 << 16)
        if not chunk:
            break
        chunks.append(chunk)
        found = REFERENCE.findall(tail + chunk)
        if found:
            progress(float(found[-1]))
        tail = chunk[-80:]
    code = process.wait()
    return b"".join(chunks).decode(errors="replace").replace("\r", "\n"), code


def run(body, folder, name, at, cells=True, title=None, progress=None, tolerated=None):
    """Write and run one deck in folder. Returns the log text; any ngspice error raises.

    progress, when given, is called with the simulated time as the run goes on. tolerated, a compiled
    pattern, names error lines that the caller judges from the log itself.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    parts = [f"* {title or name} at {at.label}", header(at)]
    if cells:
        parts.append(leaf_cells())
    parts += [body, ".end\n"]
    deck.write_text("\n".join(parts))
    command = ["ngspice", "-b", deck.name]
    if progress is None:
        done = subprocess.run(command, cwd=folder, env=environment(folder), capture_output=True, text=True)
        log, code = done.stdout + done.stderr, done.returncode
    else:
        log, code = watched(command, folder, environment(folder), progress)
    (folder / f"{name}.log").write_text(log)
    # a failed measure is judged by values(), which knows the optional ones
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED.match(line)
              and not (tolerated and tolerated.search(line))]
    if errors or code != 0:
        cause = errors[0] if errors else f"exit code {code}"
        raise SimulationError(f"ngspice failed on {deck}: {cause}")
    return log


def values(log, optional=()):
    """{name: value} of the 'name = number' lines. A failed measure raises unless it is optional."""
    failed = [a or b for a, b in FAILED.findall(log)]
    missing = [name for name in failed if name.lower() not in {item.lower() for item in optional}]
    if missing:
        raise SimulationError(f"measure {missing[0]} failed")
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck at a corner and print its figures")
    parser.add_argument("deck", type=Path)
    corner_options(parser)
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, added after the deck")
    args = parser.parse_args(argv)
    at = corner(args.corner, args.at)
    params = dict(item.split("=", 1) for item in args.param)
    log = run(deck(args.deck, params), args.out, args.deck.stem, at)
    for key, value in values(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
