# ---------------------------------------------------------------------------
# sheets.py  drawn leaf sheets and their reference netlists
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from lickstart import mismatch

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "xschem"
REFERENCES = ROOT / "tests" / "cases" / "sheets"

# the leaf sheets drawn with wires and a symbol
DRAWN = ("ring_nand", "ring_fine", "bbpd_sa", "div4_tspc1", "ckgate_latch")

PIN = re.compile(r"^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$")
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")
DIRECTIONS = {"in": "I", "out": "O", "inout": "B"}


class SheetError(ValueError):
    pass


def canonical(text):
    """A netlisted leaf with its path comment dropped, continuations joined and devices sorted."""
    header, devices, ends = [], [], []
    for line in mismatch.logical_lines(text):
        line = line.rstrip()
        if not line or line.startswith("**"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if header:
                raise SheetError("more than one .subckt")
            header.append(" ".join(line.split()))
        elif lowered.startswith("*.pininfo"):
            if not header:
                raise SheetError("*.PININFO before .subckt")
            header.append(" ".join(line.split()))
        elif lowered.startswith(".ends"):
            ends.append(".ends")
        elif line.startswith("*") or line.startswith("."):
            raise SheetError(f"unexpected line: {line}")
        else:
            if not header or ends:
                raise SheetError(f"device outside the subcircuit: {line}")
            devices.append(" ".join(line.split()))
    if not header or ends != [".ends"]:
        raise SheetError("no single .subckt ... .ends")
    if not devices:
        raise SheetError("the subcircuit holds no device")
    return "\n".join(header + sorted(devices) + ends) + "\n"


def netlist(cell, folder):
    """Netlist one sheet with xschem into folder. Returns the netlist text."""
    if shutil.which("xschem") is None:
        raise SheetError("xschem is not installed")
    sheet = SCHEMATICS / f"{cell}.sch"
    if not sheet.is_file():
        raise SheetError(f"no sheet {sheet.name}")
    home = Path(folder) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(SCHEMATICS / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(folder), str(sheet)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "HOME": str(home)})
    output = Path(folder) / f"{cell}.spice"
    if result.returncode != 0 or not output.is_file():
        raise SheetError(f"xschem did not netlist {cell}: {result.stdout}{result.stderr}")
    return output.read_text()


def symbol_pins(cell):
    """(name, direction letter) of each pin of the cell's symbol, in its order."""
    path = SCHEMATICS / f"{cell}.sym"
    if not path.is_file():
        raise SheetError(f"no symbol {path.name}")
    pins = []
    for line in path.read_text().splitlines():
        match = PIN.match(line)
        if match:
            attributes = dict(ATTRIBUTE.findall(match[1]))
            if "name" not in attributes or attributes.get("dir") not in DIRECTIONS:
                raise SheetError(f"{path.name}: unreadable pin {line}")
            pins.append((attributes["name"], DIRECTIONS[attributes["dir"]]))
    if not pins:
        raise SheetError(f"{path.name} has no pin")
    return pins


def ports(text):
    """(name, direction letter) of each port of a canonical netlist, from .subckt and *.PININFO."""
    lines = text.splitlines()
    names = lines[0].split()[2:]
    if len(lines) < 2 or not lines[1].lower().startswith("*.pininfo"):
        raise SheetError("no *.PININFO line")
    info = dict(word.split(":") for word in lines[1].split()[1:])
    if sorted(info) != sorted(names):
        raise SheetError("*.PININFO does not name the ports")
    return [(name, info[name]) for name in names]


def write_references(folder):
    """Netlist every drawn sheet and write its canonical form beside the tests."""
    REFERENCES.mkdir(parents=True, exist_ok=True)
    for cell in DRAWN:
        text = canonical(netlist(cell, folder))
        (REFERENCES / f"{cell}.spice").write_text(text)
        print(f"wrote {(REFERENCES / f'{cell}.spice').relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="renew the reference netlists of the drawn sheets")
    parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        try:
            write_references(folder)
        except SheetError as error:
            sys.exit(f"sheets: {error}")


if __name__ == "__main__":
    main()
