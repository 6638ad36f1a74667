# ---------------------------------------------------------------------------
# mismatch.py  per-device threshold offsets from a fixed seed
# ---------------------------------------------------------------------------
import math
import re

import numpy as np

# A positive delvtrand lowers the threshold magnitude of both nmos and pmos
# in the ASAP7 cards. The draw is symmetric, so the sign needs no correction.
SIGMA_ONE_FIN = 0.015

_NFIN = re.compile(r"(?<![\w.])nfin\s*=\s*(\S+)", re.I)
_DELVTRAND = re.compile(r"(?<![\w.])delvtrand\s*=", re.I)
_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "m": 4, "n": 4}


class NetlistError(ValueError):
    pass


def sigma(nfin):
    """Threshold sigma in volts of a device with nfin fins."""
    if nfin <= 0:
        raise NetlistError(f"nfin must be positive, got {nfin}")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


# ---------------------------------------------------------------------------
# netlist lines
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _code(line):
    """A line without its inline comment."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()


def _is_device(line):
    return line[:1] in ("N", "n")


def _nfin(line):
    found = _NFIN.search(_code(line))
    if not found:
        raise NetlistError(f"device line has no nfin: {line.strip()}")
    try:
        return float(found.group(1))
    except ValueError:
        raise NetlistError(f"nfin is not a number: {line.strip()}") from None


# ---------------------------------------------------------------------------
# mismatch
# ---------------------------------------------------------------------------
def with_mismatch(netlist, seed):
    """The flat netlist with delvtrand=<volts> on every device line, drawn from seed.

    Offsets belong to device instances, so a device inside a .subckt is refused:
    flatten the netlist first.
    """
    generator = np.random.default_rng(seed)
    lines = []
    inside = None
    for line in logical_lines(netlist):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = line.split()[1] if len(line.split()) > 1 else "?"
        elif word == ".ends":
            inside = None
        elif _is_device(line):
            if inside is not None:
                raise NetlistError(f"device {line.split()[0]} sits in .subckt {inside}: "
                                   "flatten the netlist first, or every instance shares one offset")
            if _DELVTRAND.search(_code(line)):
                raise NetlistError(f"device line already has delvtrand: {line.strip()}")
            offset = sigma(_nfin(line)) * generator.standard_normal()
            code = _code(line)
            line = f"{code} delvtrand={offset:.6e}{line[len(code):]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# flattening
# ---------------------------------------------------------------------------
def _subcircuits(lines):
    """{name: (ports, body lines)} and the lines outside every .subckt."""
    found, top, current = {}, [], None
    for line in lines:
        words = _code(line).split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current[0]}")
            if len(words) < 2 or any("=" in item for item in words[2:]):
                raise NetlistError(f"subcircuit parameters are not supported: {line.strip()}")
            current = (words[1].lower(), words[2:], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found, top


def _expand(line, path, nodes, subcircuits, depth):
    """The flat lines of one element or instance, its local nodes renamed by path."""
    words = _code(line).split()
    if not words or words[0][0] == "*":
        return [] if path else [line]
    if words[0][0] == "." and path:
        raise NetlistError(f"control line inside a subcircuit is not supported: {line.strip()}")
    name = words[0]
    letter = name[0].lower()

    def node(local):
        if local.lower() in ("0", "gnd"):
            return local
        if local in nodes:
            return nodes[local]
        return f"{path}.{local}" if path else local

    def flat_name():
        return f"{name[0]}.{path}.{name}" if path else name

    if letter == "x":
        if depth > 50:
            raise NetlistError(f"instances nested too deeply at {name}")
        if any("=" in item for item in words[1:]):
            raise NetlistError(f"instance parameters are not supported: {line.strip()}")
        cell = words[-1].lower()
        if cell not in subcircuits:
            raise NetlistError(f"instance {name} of unknown subcircuit {words[-1]}")
        ports, body = subcircuits[cell]
        actual = [node(item) for item in words[1:-1]]
        if len(actual) != len(ports):
            raise NetlistError(f"instance {name} has {len(actual)} nodes, subcircuit {cell} has {len(ports)} ports")
        inner = f"{path}.{name}" if path else name
        mapping = dict(zip(ports, actual))
        flat = []
        for item in body:
            flat += _expand(item, inner, mapping, subcircuits, depth + 1)
        return flat
    if not path:
        return [line]
    if letter not in _NODES:
        raise NetlistError(f"element type {name[0]} is not supported inside a subcircuit: {line.strip()}")
    count = _NODES[letter]
    if len(words) <= count:
        raise NetlistError(f"element {name} has fewer than {count} nodes: {line.strip()}")
    return [" ".join([flat_name()] + [node(item) for item in words[1:count + 1]] + words[count + 1:])]


def flatten(netlist):
    """The netlist with every instance expanded down to its devices and the .subckt definitions dropped."""
    lines = logical_lines(netlist)
    subcircuits, top = _subcircuits(lines)
    flat, control = [], False
    for line in top:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include" or word == ".lib":
            raise NetlistError(f"inline {line.strip()} before flattening")
        if word == ".control":
            control = True
        if control or word == ".endc":
            flat.append(line)
            control = control and word != ".endc"
            continue
        flat += _expand(line, "", {}, subcircuits, 0)
    return "\n".join(flat) + "\n"
