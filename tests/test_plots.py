# ---------------------------------------------------------------------------
# test_plots.py  datasheet plots from signoff bench folders
# ---------------------------------------------------------------------------
import json

import pytest

from lickstart import plots

TUNING = "coarse,fine,prop,window,freq_ghz,duty_pct,power_mw\n"


def ring_folder(root, corners=plots.CORNERS, line="0,0,0,8,11.9,49.6,0.80\n64,0,0,8,6.2,49.6,0.70\n"):
    for corner in corners:
        (root / corner).mkdir(parents=True)
        (root / corner / "tuning.csv").write_text(TUNING + line + "127,64,3,8,4.1,49.6,0.65\n")
    return root


def loop_folder(root, edges=16):
    for corner in plots.CORNERS:
        (root / corner).mkdir(parents=True)
        summary = {"transistor": {"restart": {"errors_ps": [-6.0 + 0.5 * edge for edge in range(edges)]}},
                   "figures": {"locked_ps": -2.0, "restart_error_ps": 3.5}}
        (root / corner / "loop.json").write_text(json.dumps(summary))
    return root


def test_tuning_at_every_corner(tmp_path):
    target = tmp_path / "tuning.png"
    assert plots.main(["tuning-corners", str(ring_folder(tmp_path / "ring")), str(target)]) == 0
    assert target.stat().st_size > 1000


def test_tuning_without_a_corner_fails(tmp_path):
    folder = ring_folder(tmp_path / "ring", corners=("tt", "ff"))
    with pytest.raises(ValueError, match="ss"):
        plots.tuning_corners(folder, tmp_path / "tuning.png")


def test_garbled_tuning_fails(tmp_path):
    folder = ring_folder(tmp_path / "ring", line="0,0,0,8,fast,49.6,0.80\n64,0,0,8,6.2,49.6,0.70\n")
    assert plots.main(["tuning-corners", str(folder), str(tmp_path / "tuning.png")]) == 1


def test_restart_at_every_corner(tmp_path):
    target = tmp_path / "restart.png"
    assert plots.main(["restart", str(loop_folder(tmp_path / "loop")), str(target)]) == 0
    assert target.stat().st_size > 1000


def test_restart_short_of_the_judged_edges_fails(tmp_path):
    folder = loop_folder(tmp_path / "loop", edges=plots.JUDGED[1] - 1)
    with pytest.raises(ValueError, match="fewer than"):
        plots.restart(folder, tmp_path / "restart.png")


def test_missing_folder_fails(tmp_path):
    assert plots.main(["restart", str(tmp_path / "none"), str(tmp_path / "restart.png")]) == 1
