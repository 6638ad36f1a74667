# ---------------------------------------------------------------------------
# test_logic_cases.py  helpers of the logic bench's cases and their listed misses
# ---------------------------------------------------------------------------
from types import SimpleNamespace

from lickstart import spice
from lickstart.benches import logic_cases
from lickstart.harness import Slot

HEADING = "# logic bench cases missed"


def slot(index, early=0, coarse=33, locked=1, error=0.0, present=True):
    return Slot(index=index, time=index * 4e-9, present=present, state="LOCKED" if locked else "ACQUIRE",
                coarse=coarse, units=32, prop=0, trim=0, run_ring=1, run_div=1, gate_en=1, locked=locked, alarm=0,
                holdover=0, narrow=locked, early=early, error=error)


def test_every_listed_miss_has_its_pending_key_under_its_heading():
    text = (spice.ROOT / "signoff" / "pending").read_text()
    assert HEADING in text
    section = text.split(HEADING, 1)[1].split("\n#", 1)[0]
    keys = {line.split()[0] for line in section.splitlines() if line.strip()}
    listed = set(logic_cases.MISSES.values()) | set(logic_cases.WIDE_MISSES.values())
    assert listed <= keys
    assert not any(":" in key for key in listed)


def test_opposite_runs_takes_the_shorter_of_two_successive_runs():
    pattern = [0] * 5 + [1] * 40 + [0] * 33 + [1] * 2
    slots = [slot(index, early) for index, early in enumerate(pattern)]
    assert logic_cases.opposite_runs(slots) == 33
    # a slot without a reference edge neither ends nor lengthens a run
    slots.insert(10, slot(99, 0, present=False))
    assert logic_cases.opposite_runs(slots) == 33
    assert logic_cases.opposite_runs([]) == 0


def test_band_moves_record_the_hit_apart_from_the_error_before():
    slots = [slot(index, error=-1e-12) for index in range(20)]
    for index in range(10, 15):
        slots[index] = slot(index, coarse=34, locked=0, error=(index - 9) * 10e-12)
    for index in range(15, 20):
        slots[index] = slot(index, coarse=34, error=2e-12)
    moves = logic_cases.band_moves(SimpleNamespace(slots=slots), 0)
    assert len(moves) == 1
    move = moves[0]
    assert (move["cycle"], move["from"], move["to"], move["relock"]) == (10, 33, 34, 5)
    assert abs(move["before_ps"] + 1.0) < 1e-9
    # the largest error within HIT_WINDOW cycles is 50 ps, less the 1 ps before
    assert abs(move["hit_ps"] - 49.0) < 1e-9
    assert abs(move["worst_ps"] - 50.0) < 1e-9
