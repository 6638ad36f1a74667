# ---------------------------------------------------------------------------
# test_generated.py  committed ring files equal their generators' output
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = [("tools/ring/cells.py", "xschem", "ring_*.sch"),
              ("tools/ring/block.py", "spice", "ring.sp"),
              ("tools/ring/bench.py", "benches", "ring.sp")]


@pytest.mark.parametrize("script, folder, pattern", GENERATORS)
def test_committed_file_is_the_generated_one(tmp_path, script, folder, pattern):
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.glob(pattern))
    kept = sorted(path.name for path in (ROOT / folder).glob(pattern))
    assert made and made == kept
    for name in made:
        assert (tmp_path / name).read_text() == (ROOT / folder / name).read_text(), f"{folder}/{name} differs from {script}"
