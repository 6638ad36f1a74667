# ---------------------------------------------------------------------------
# test_mismatch.py  threshold offsets and flattening
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from lickstart.mismatch import NetlistError, flatten, sigma, with_mismatch

OFFSET = re.compile(r"delvtrand=(\S+)")


def devices(count, nfin, model="nmos_lvt"):
    return "\n".join(f"N{nfin}_{index} d g s b {model} l=20n nfin={nfin}" for index in range(count))


def offsets(text, nfin=None):
    found = []
    for line in text.splitlines():
        if line.startswith("N") and (nfin is None or f"nfin={nfin} " in line + " "):
            found.append(float(OFFSET.search(line).group(1)))
    return np.array(found)


# ---------------------------------------------------------------------------
# sigma per fin count
# ---------------------------------------------------------------------------
def test_sigma_of_one_and_sixteen_fins():
    assert sigma(1) == pytest.approx(0.015)
    assert sigma(16) == pytest.approx(0.00375)
    assert sigma(4) == pytest.approx(0.0075)


@pytest.mark.parametrize("nfin", [1, 4, 16, 64])
def test_drawn_spread_follows_fin_count(nfin):
    text = with_mismatch(devices(4000, nfin), seed=7)
    drawn = offsets(text)
    assert len(drawn) == 4000
    assert np.std(drawn) == pytest.approx(0.015 / np.sqrt(nfin), rel=0.05)
    assert abs(np.mean(drawn)) < 4 * 0.015 / np.sqrt(nfin) / np.sqrt(4000)


def test_mixed_fin_counts_draw_each_device_from_its_own():
    text = with_mismatch(devices(3000, 1) + "\n" + devices(3000, 16, "pmos_lvt"), seed=3)
    assert np.std(offsets(text, 1)) == pytest.approx(0.015, rel=0.05)
    assert np.std(offsets(text, 16)) == pytest.approx(0.00375, rel=0.05)


def test_first_offset_is_the_first_normal_draw():
    text = with_mismatch("N1 d g s b nmos_lvt l=20n nfin=9", seed=11)
    expected = 0.005 * np.random.default_rng(11).standard_normal()
    assert offsets(text)[0] == pytest.approx(expected, rel=1e-5)


# ---------------------------------------------------------------------------
# repeatability and untouched lines
# ---------------------------------------------------------------------------
def test_same_seed_same_netlist():
    text = devices(50, 2)
    assert with_mismatch(text, 5) == with_mismatch(text, 5)
    assert with_mismatch(text, 5) != with_mismatch(text, 6)


def test_other_lines_and_comments_kept():
    text = "* title\nvsup vdd 0 0.7\nNa y a vss vss nmos_lvt l=20n nfin=4 $ keeps its comment\n.tran 1p 1n\n"
    lines = with_mismatch(text, 1).splitlines()
    assert lines[0] == "* title"
    assert lines[1] == "vsup vdd 0 0.7"
    assert re.fullmatch(r"Na y a vss vss nmos_lvt l=20n nfin=4 delvtrand=\S+ \$ keeps its comment", lines[2])
    assert lines[3] == ".tran 1p 1n"


def test_continuation_line_with_nfin():
    text = with_mismatch("Nb y a vss vss nmos_lvt\n+ l=20n nfin=16", 2)
    assert len(offsets(text)) == 1


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
def test_device_without_nfin_raises():
    with pytest.raises(NetlistError, match="no nfin"):
        with_mismatch("N1 d g s b nmos_lvt l=20n", 1)


def test_nfin_not_a_number_raises():
    with pytest.raises(NetlistError, match="not a number"):
        with_mismatch("N1 d g s b nmos_lvt l=20n nfin={fins}", 1)


def test_device_inside_subcircuit_raises():
    text = ".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt l=20n nfin=2\n.ends\n"
    with pytest.raises(NetlistError, match="flatten"):
        with_mismatch(text, 1)


def test_offset_given_twice_raises():
    with pytest.raises(NetlistError, match="already"):
        with_mismatch("N1 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01", 1)


# ---------------------------------------------------------------------------
# flattening
# ---------------------------------------------------------------------------
CELLS = """\
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=16
Nn out in vss vss nmos_lvt l=20n nfin=16
Cw1 out vss {cwire*cscale} m=1
.ends
.subckt pair a y vdd vss
x1 a mid vdd vss inv  $ first
x2 mid y vdd vss inv
.ends pair
"""


def test_flatten_two_levels():
    flat = flatten(CELLS + "vsup vdd 0 0.7\nxtop in out vdd 0 pair\n").splitlines()
    assert flat == ["vsup vdd 0 0.7",
                    "N.xtop.x1.Np xtop.mid in vdd vdd pmos_lvt l=20n nfin=16",
                    "N.xtop.x1.Nn xtop.mid in 0 0 nmos_lvt l=20n nfin=16",
                    "C.xtop.x1.Cw1 xtop.mid 0 {cwire*cscale} m=1",
                    "N.xtop.x2.Np out xtop.mid vdd vdd pmos_lvt l=20n nfin=16",
                    "N.xtop.x2.Nn out xtop.mid 0 0 nmos_lvt l=20n nfin=16",
                    "C.xtop.x2.Cw1 out 0 {cwire*cscale} m=1"]


def test_instances_of_one_cell_get_their_own_offsets():
    text = with_mismatch(flatten(CELLS + "xa in y vdd 0 inv\nxb y z vdd 0 inv\n"), 4)
    drawn = offsets(text)
    assert len(drawn) == 4
    assert len(set(drawn)) == 4


def test_flatten_unknown_subcircuit_raises():
    with pytest.raises(NetlistError, match="unknown subcircuit"):
        flatten(CELLS + "xa in y vdd 0 nand\n")


def test_flatten_wrong_node_count_raises():
    with pytest.raises(NetlistError, match="ports"):
        flatten(CELLS + "xa in y vdd inv\n")


def test_flatten_include_raises():
    with pytest.raises(NetlistError, match="inline"):
        flatten(".include spice/ckgate.sp\n")
