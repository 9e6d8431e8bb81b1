import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import latchup

ROOT = Path(__file__).resolve().parent.parent


def gds(folder, shapes, name="cell.gds"):
    """Write a one-cell layout of rectangles given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return str(path)


def nact(x1, y1, x2, y2):
    return (latchup.ACTIV, x1, y1, x2, y2)


def ptap(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def test_n_active_19_5_um_from_a_tie_passes_and_20_5_um_fails(tmp_path):
    # 1 um square; its far edge lies 19.5 um from the tie, then 20.5 um
    near = gds(tmp_path, [nact(0, 0, 1, 1), *ptap(19.5, 0, 20.5, 1)], "near.gds")
    far = gds(tmp_path, [nact(0, 0, 1, 1), *ptap(20.5, 0, 21.5, 1)], "far.gds")
    assert latchup.judge(near)[2] == []
    misses = latchup.judge(far)[2]
    assert [rule for rule, _, _ in misses] == ["LU.b"]
    # the half beyond 20 um
    assert misses[0][2] == pytest.approx(0.5, rel=0.01)


def test_far_end_of_a_long_finger_fails_though_its_near_end_is_in_reach(tmp_path):
    # 40 um long, a tie just below its lower end: the upper 20 um are out of reach
    path = gds(tmp_path, [nact(0, 0, 2, 40), *ptap(0, -2, 2, -1)])
    (rule, box, area), = latchup.judge(path)[2]
    assert rule == "LU.b"
    assert box[1] == pytest.approx(19.0, abs=0.05)
    assert box[3] == pytest.approx(40.0)
    assert area == pytest.approx(2 * 21.0, rel=0.01)


def test_reach_is_a_circle_not_a_square(tmp_path):
    # far corners 13.5 and 14.5 um from the tie's corner each way: 19.1 and 20.5 um
    inside = gds(tmp_path, [nact(14, 14, 14.5, 14.5), *ptap(0, 0, 1, 1)], "inside.gds")
    outside = gds(tmp_path, [nact(15, 15, 15.5, 15.5), *ptap(0, 0, 1, 1)], "outside.gds")
    assert latchup.judge(inside)[2] == []
    assert [rule for rule, _, _ in latchup.judge(outside)[2]] == ["LU.b"]


def test_p_active_in_a_well_is_no_substrate_tie(tmp_path):
    path = gds(tmp_path, [nact(0, 0, 2, 2), *ptap(4, 0, 5, 1), (latchup.NWELL, 3, -1, 6, 2),
                          nact(4.2, 1.2, 4.8, 1.8), *ptap(30, 0, 31, 1)])
    rules = [rule for rule, _, _ in latchup.judge(path)[2]]
    # the N+ device fails LU.b; the P+ in the well has its N+ tie beside it
    assert rules == ["LU.b"]


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        latchup.judge(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(ValueError):
        latchup.judge(str(garbled))
    with pytest.raises(ValueError, match="no Activ"):
        latchup.judge(gds(tmp_path, [(latchup.NWELL, 0, 0, 5, 5)], "empty.gds"))
    with pytest.raises(ValueError, match="no N\\+ Activ"):
        latchup.judge(gds(tmp_path, [*ptap(0, 0, 1, 1)], "ties_only.gds"))
    with pytest.raises(ValueError, match="DigiSub"):
        latchup.judge(gds(tmp_path, [nact(0, 0, 2, 2), *ptap(4, 0, 5, 1), (latchup.DIGISUB, 0, 0, 9, 9)],
                          "digisub.gds"))


def test_one_failing_cell_fails_the_run_in_either_order(tmp_path, capsys):
    good = gds(tmp_path, [nact(0, 0, 2, 10), *ptap(4, 0, 5, 1)], "good.gds")
    bad = gds(tmp_path, [nact(0, 0, 2, 10), *ptap(40, 0, 41, 1)], "bad.gds")
    assert latchup.main([good, bad]) == 1
    assert latchup.main([bad, good]) == 1
    assert latchup.main([good]) == 0
    assert "bad.gds: LU.b: 1 parts" in capsys.readouterr().out


def test_bias_cell_without_its_second_tie_strips_fails(tmp_path):
    """The planted fault of tests/faults/bias_deep_tie.patch, on a copy of the layout sources."""
    for tool in ("magic", "make", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    copy = tmp_path / "copy"
    for part in ("cells", "layout", "Makefile"):
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part)
        else:
            shutil.copy(source, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/bias_deep_tie.patch")],
                   cwd=copy, check=True)
    build = subprocess.run(["make", "-s", "build/gds/bias.gds"], cwd=copy, capture_output=True, text=True,
                           env={**os.environ, "MAKEFLAGS": ""})
    assert build.returncode == 0, build.stdout + build.stderr
    misses = latchup.judge(str(copy / "build/gds/bias.gds"))[2]
    assert [rule for rule, _, _ in misses] == ["LU.b"] * 11
