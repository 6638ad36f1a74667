# ---------------------------------------------------------------------------
# test_sequencer_presets.py  the sequencer's preset table against the model's, in Icarus
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest
from icarus import compile_image

from lickstart.model import first_quarter, presets_for

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "lickstart_sequencer.sv", ROOT / "tests" / "cases" / "sequencer_tb.sv"]
EDGE = re.compile(r"^EDGE (\d+) (\d+) presets=(\d+) first=(\d+) earlier=(\d+)$", re.M)
PRESETS = re.compile(r"^PRESETS (\d+) (\d+) edges=(\d+)$", re.M)


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    image = compile_image(tmp_path_factory.mktemp("sequencer"), "sequencer_tb", SOURCES)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert "DONE" in done.stdout, done.stdout + done.stderr
    edges = {(int(ratio), int(count)): tuple(map(int, rest)) for ratio, count, *rest in EDGE.findall(done.stdout)}
    codes = {(int(ratio), int(code)): int(count) for ratio, code, count in PRESETS.findall(done.stdout)}
    return edges, codes


def code(edges, ratio):
    start4, start678 = presets_for(edges, ratio // 4)
    return start678 << 2 | start4


def test_every_ring_edge_of_every_ratio_is_printed(printed):
    edges, codes = printed
    assert sorted(edges) == [(ratio, count) for ratio in (24, 28, 32) for count in range(1, ratio + 1)]
    assert sorted(codes) == [(ratio, preset) for ratio in (24, 28, 32) for preset in range(32)]


def test_presets_follow_the_model_for_all_84_edge_counts(printed):
    edges, _ = printed
    wrong = {key: found[0] for key, found in edges.items() if found[0] != code(key[1], key[0])}
    assert not wrong


def test_edges_of_every_preset_code_invert_the_model_table(printed):
    """edges_for gives the ring edge of any preset in force, a manual start's ones included, whose div678
    starts 4 and 5 at modulus 6 presets_for never chooses."""
    _, codes = printed
    for (ratio, preset), count in codes.items():
        start678, start4 = preset >> 2, preset & 3
        assert count == 4 * (first_quarter(start678, ratio // 4) - 1) + start4 + 1, f"ratio {ratio} code {preset}"


def test_edges_of_the_presets_for_an_edge_are_that_edge(printed):
    edges, codes = printed
    for (ratio, count), found in edges.items():
        assert codes[ratio, found[0]] == count


def test_realign_counts_ring_edges_modulo_the_ratio(printed):
    """REALIGN's first trial is three ring edges after the restart's, and each trial one ring edge earlier,
    both taken round the ratio."""
    edges, _ = printed
    for (ratio, count), (_, first, earlier) in edges.items():
        assert first == (count + 2) % ratio + 1
        assert earlier == (count - 2) % ratio + 1
        assert 1 <= first <= ratio and 1 <= earlier <= ratio
