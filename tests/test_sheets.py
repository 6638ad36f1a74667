# ---------------------------------------------------------------------------
# test_sheets.py  drawn leaf sheets against their reference netlists
# ---------------------------------------------------------------------------
# The references in tests/cases/sheets are renewed with `make sheet-refs`
# (python3 -m lickstart.sheets refs) whenever a sheet's circuit changes on purpose.
import re

import pytest

from lickstart import sheets

WIRE = re.compile(r"^N \S+ \S+ \S+ \S+ \{")
LABEL = re.compile(r"^C \{lab_(pin|wire)\.sym\}")


@pytest.mark.parametrize("cell", sheets.DRAWN)
def test_sheet_netlists_as_its_reference(cell, tmp_path):
    reference = sheets.REFERENCES / f"{cell}.spice"
    assert reference.is_file(), f"no reference netlist for {cell}"
    assert sheets.canonical(sheets.netlist(cell, tmp_path)) == reference.read_text()


@pytest.mark.parametrize("cell", sheets.DRAWN)
def test_symbol_pins_follow_the_ports(cell):
    reference = (sheets.REFERENCES / f"{cell}.spice").read_text()
    assert sheets.symbol_pins(cell) == sheets.ports(reference)


@pytest.mark.parametrize("cell", sheets.DRAWN)
def test_sheet_is_drawn_with_wires(cell):
    lines = (sheets.SCHEMATICS / f"{cell}.sch").read_text().splitlines()
    wires = sum(bool(WIRE.match(line)) for line in lines)
    labels = sum(bool(LABEL.match(line)) for line in lines)
    assert wires > labels, f"{cell}: {wires} wires, {labels} labels"


# ---------------------------------------------------------------------------
# canonical form
# ---------------------------------------------------------------------------
NETLIST = """** sch_path: /somewhere/xschem/inv.sch
.subckt inv a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
Nn y a vss vss nmos_lvt l=20n nfin=2
+ pdej={34n}
Np y a vdd vdd pmos_lvt l=20n nfin=2
+ pdej={34n}
C1 y vss {cwire*cscale} m=1
.ends
"""


def test_canonical_joins_sorts_and_drops_the_path():
    assert sheets.canonical(NETLIST) == (
        ".subckt inv a y vdd vss\n*.PININFO a:I y:O vdd:B vss:B\n"
        "C1 y vss {cwire*cscale} m=1\n"
        "Nn y a vss vss nmos_lvt l=20n nfin=2 pdej={34n}\n"
        "Np y a vdd vdd pmos_lvt l=20n nfin=2 pdej={34n}\n.ends\n")


def test_canonical_ignores_device_order_but_not_a_moved_terminal():
    lines = NETLIST.splitlines()
    swapped = "\n".join(lines[:3] + lines[5:7] + lines[3:5] + lines[7:]) + "\n"
    assert sheets.canonical(swapped) == sheets.canonical(NETLIST)
    moved = NETLIST.replace("Nn y a vss vss", "Nn y vss a vss")
    assert sheets.canonical(moved) != sheets.canonical(NETLIST)


@pytest.mark.parametrize("text", ["", "Nn y a vss vss nmos_lvt\n", NETLIST.replace(".ends\n", ""),
                                  NETLIST + NETLIST, NETLIST.replace("Nn y a vss vss nmos_lvt l=20n nfin=2\n", "*.foo\n")])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(sheets.SheetError):
        sheets.canonical(text)


def test_ports_read_the_pininfo():
    assert sheets.ports(sheets.canonical(NETLIST)) == [("a", "I"), ("y", "O"), ("vdd", "B"), ("vss", "B")]
    with pytest.raises(sheets.SheetError):
        sheets.ports(sheets.canonical(NETLIST.replace("*.PININFO a:I y:O vdd:B vss:B", "*.PININFO a:I y:O")))


def test_a_missing_sheet_fails(tmp_path):
    with pytest.raises(sheets.SheetError):
        sheets.netlist("no_such_cell", tmp_path)


# ---------------------------------------------------------------------------
# pictures
# ---------------------------------------------------------------------------
PLACED = re.compile(r"^(?:N (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)|[CT] \{[^}]*\} (-?[\d.]+) (-?[\d.]+)) ")


@pytest.mark.parametrize("cell", sheets.DRAWN)
def test_picture_area_holds_the_sheet(cell):
    x1, y1, x2, y2 = sheets.AREAS[cell]
    for line in (sheets.SCHEMATICS / f"{cell}.sch").read_text().splitlines():
        match = PLACED.match(line)
        if match:
            numbers = [float(value) for value in match.groups() if value is not None]
            for x, y in zip(numbers[::2], numbers[1::2]):
                assert x1 < x < x2 and y1 < y < y2, f"{cell}: {line} lies outside its picture"


def test_a_missing_converter_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sheets.shutil, "which", lambda tool: None if tool == "rsvg-convert" else "/bin/true")
    with pytest.raises(sheets.SheetError, match="rsvg-convert"):
        sheets.render("ring_fine", tmp_path, tmp_path / "sheet.png")
