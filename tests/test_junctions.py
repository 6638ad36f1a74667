# ---------------------------------------------------------------------------
# test_junctions.py  junction areas and perimeters of every leaf device
# ---------------------------------------------------------------------------
import re
from collections import defaultdict
from pathlib import Path

import pytest

from lickstart import mismatch

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "build" / "xschem").glob("*.spice"))
SHEETS = sorted((ROOT / "xschem").glob("*.sch"))

# ASAP7 diffusion geometry, in metres
FIN_PITCH = 27e-9
FIN_WIDTH = 7e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 20e-9

JUNCTIONS = ("asej", "adej", "psej", "pdej")
PARAMETER = re.compile(r"(\w+)=(\{[^}]*\}|\S+)")
NUMBER = re.compile(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def expected(nfin, open_end):
    """Area and perimeter of one source or drain: its own diffusion, or half of one shared in a stack."""
    width = (nfin - 1) * FIN_PITCH + FIN_WIDTH
    length = (GATE_PITCH - GATE_LENGTH) * (1.0 if open_end else 0.5)
    return width * length, 2 * length + (width if open_end else 0.0)


def evaluate(expression):
    """A brace expression of numbers with SPICE scale suffixes."""
    text = expression.strip("{}")
    if not re.fullmatch(r"[\d.eE+\-*/() fpnumFPNUM]+", text):
        raise ValueError(f"not a plain arithmetic expression: {expression}")
    return eval(NUMBER.sub(lambda m: f"({m[1]}*{SCALE[m[2].lower()]})", text), {"__builtins__": {}})


def devices(text):
    """(name, drain, gate, source, model, parameters) of each device, and the subcircuit's ports."""
    ports, found = [], []
    for line in mismatch.logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Nn":
            parameters = dict(PARAMETER.findall(line))
            found.append((words[0], words[1], words[2], words[3], words[5], parameters))
    return ports, found


def shared_terminals(ports, found):
    """Terminals whose net joins exactly two devices of one type in series and nothing else."""
    gates = {gate for _, _, gate, _, _, _ in found}
    users = defaultdict(list)
    for name, drain, _, source, model, _ in found:
        users[drain].append((name, "d", model[0]))
        users[source].append((name, "s", model[0]))
    shared = set()
    for net, terminals in users.items():
        if net in ports or net in gates or len(terminals) != 2:
            continue
        (first, side1, type1), (second, side2, type2) = terminals
        if first != second and type1 == type2:
            shared |= {(first, side1), (second, side2)}
    return shared


@pytest.mark.parametrize("path", NETLISTS, ids=[path.stem for path in NETLISTS])
def test_every_device_carries_its_junctions(path):
    ports, found = devices(path.read_text())
    assert found, f"{path.name} holds no device"
    shared = shared_terminals(ports, found)
    for name, _, _, _, _, parameters in found:
        missing = [key for key in JUNCTIONS if key not in parameters]
        assert not missing, f"{path.stem}.{name} has no {', '.join(missing)}"
        nfin = float(parameters["nfin"])
        for side, area, perimeter in (("s", "asej", "psej"), ("d", "adej", "pdej")):
            want_area, want_perimeter = expected(nfin, (name, side) not in shared)
            assert evaluate(parameters[area]) == pytest.approx(want_area, rel=1e-9), f"{path.stem}.{name} {area}"
            assert evaluate(parameters[perimeter]) == pytest.approx(want_perimeter, rel=1e-9), f"{path.stem}.{name} {perimeter}"


def test_every_sheet_was_netlisted():
    assert SHEETS and {path.stem for path in SHEETS} <= {path.stem for path in NETLISTS}


def test_geometry_of_a_known_device():
    # 4 fins, own diffusion: 88 nm wide, 34 nm long
    area, perimeter = expected(4, True)
    assert area == pytest.approx(88e-9 * 34e-9)
    assert perimeter == pytest.approx(88e-9 + 68e-9)
    area, perimeter = expected(4, False)
    assert area == pytest.approx(88e-9 * 17e-9)
    assert perimeter == pytest.approx(34e-9)


def test_a_stack_node_is_shared_and_a_parallel_node_is_not():
    text = (".subckt nand2 a b y vdd vss\n"
            "Npa y a vdd vdd pmos_lvt nfin=2\nNpb y b vdd vdd pmos_lvt nfin=2\n"
            "Nna y a mid vss nmos_lvt nfin=2\nNnb mid b vss vss nmos_lvt nfin=2\n.ends\n")
    ports, found = devices(text)
    assert shared_terminals(ports, found) == {("Nna", "s"), ("Nnb", "d")}


def test_a_garbled_expression_fails():
    with pytest.raises(ValueError):
        evaluate("{__import__('os')}")
