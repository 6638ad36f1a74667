# ---------------------------------------------------------------------------
# test_generated.py  committed files equal their generators' output
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = [
    ("tools/ring/cells.py",     "xschem",  ["ring_*.sch"]),
    ("tools/ring/block.py",     "spice",   ["ring.sp"]),
    ("tools/ring/bench.py",     "benches", ["ring.sp"]),
    ("tools/bbpd/cells.py",     "xschem",  ["bbpd_*.sch"]),
    ("tools/div4/cells.py",     "xschem",  ["div4_*.sch"]),
    ("tools/retimer/cells.py",  "xschem",  ["retimer_*.sch"]),
    ("tools/gate/cells.py",     "xschem",  ["ckgate_*.sch", "outbuf_*.sch"]),
    ("tools/counters/cells.py", "xschem",  ["cnt_dff.sch", "div678_*.sch", "cntfe_*.sch"]),
]


@pytest.mark.parametrize("script, folder, patterns", GENERATORS, ids=[row[0] for row in GENERATORS])
def test_committed_file_is_the_generated_one(tmp_path, script, folder, patterns):
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    kept = sorted({path.name for pattern in patterns for path in (ROOT / folder).glob(pattern)})
    assert made and made == kept
    for name in made:
        assert (tmp_path / name).read_text() == (ROOT / folder / name).read_text(), f"{folder}/{name} differs from {script}"
