# ---------------------------------------------------------------------------
# sheets.py  drawn leaf sheets: reference netlists and pictures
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
PICTURES = ROOT / "doc" / "img"

# drawn sheets and the area each picture shows (x1, y1, x2, y2 in sheet units)
AREAS = {"ring_nand":    (-360, -560, 1420, 280),
         "ring_fine":    (-320, -260, 460, 180),
         "bbpd_sa":      (-860, -600, 860, 340),
         "div4_tspc1":   (-460, -420, 2840, 320),
         "ckgate_latch": (-600, -460, 1360, 360)}
DRAWN = tuple(AREAS)
PIXELS_PER_UNIT = 1.3
COLOURS = 64
LINE_WIDTH = 1.6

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


def render(cell, folder, target):
    """The sheet as xschem prints it in light colours, as a palette PNG on white."""
    from PIL import Image, PngImagePlugin

    for tool in ("xschem", "rsvg-convert"):
        if shutil.which(tool) is None:
            raise SheetError(f"{tool} is not installed")
    x1, y1, x2, y2 = AREAS[cell]
    width, height = round((x2 - x1) * PIXELS_PER_UNIT), round((y2 - y1) * PIXELS_PER_UNIT)
    svg, png = Path(folder) / f"{cell}.svg", Path(folder) / f"{cell}.png"
    home = Path(folder) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-q", "-x", "--rcfile", str(SCHEMATICS / "xschemrc"), "--tcl", "set dark_colorscheme 0",
               "--command", f"xschem line_width {LINE_WIDTH}; xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}",
               str(SCHEMATICS / f"{cell}.sch")]
    subprocess.run(command, capture_output=True, text=True, timeout=120, env={**os.environ, "HOME": str(home)})
    if not svg.is_file():
        raise SheetError(f"xschem printed no picture of {cell}")
    result = subprocess.run(["rsvg-convert", "--background-color", "white", "-o", str(png), str(svg)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise SheetError(f"rsvg-convert failed on {cell}: {result.stderr}")

    # a palette keeps each picture small
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Source", f"xschem/{cell}.sch")
    notes.add_text("Software", "make sheets (lickstart/sheets.py), xschem and rsvg-convert")
    picture = Image.open(png).convert("RGB")
    picture.quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT).save(target, optimize=True, pnginfo=notes)


def write_pictures(folder, destination):
    """Render every drawn sheet into destination as sheet_<cell>.png."""
    destination.mkdir(parents=True, exist_ok=True)
    for cell in DRAWN:
        target = destination / f"sheet_{cell}.png"
        render(cell, folder, target)
        print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


def write_references(folder):
    """Netlist every drawn sheet and write its canonical form beside the tests."""
    REFERENCES.mkdir(parents=True, exist_ok=True)
    for cell in DRAWN:
        text = canonical(netlist(cell, folder))
        (REFERENCES / f"{cell}.spice").write_text(text)
        print(f"wrote {(REFERENCES / f'{cell}.spice').relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference netlists and pictures of the drawn sheets")
    parser.add_argument("task", choices=("refs", "png"))
    parser.add_argument("--out", type=Path, default=PICTURES, help="folder of the pictures")
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        try:
            if arguments.task == "refs":
                write_references(folder)
            else:
                write_pictures(folder, arguments.out)
        except SheetError as error:
            sys.exit(f"sheets: {error}")


if __name__ == "__main__":
    main()
