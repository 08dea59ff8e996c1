import os
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import latchup  # noqa: E402

PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def cell_with(boxes):
    """A cell of (layer, datatype, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, datatype, *box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    return layout, cell


def nmos(height):
    """An N+ active 5 um wide and height tall, 0.6 um above a substrate tie (Activ + pSD)."""
    return [(1, 0, 0, 0.6, 5, 0.6 + height), (1, 0, 0, -0.2, 5, 0), (14, 0, -0.1, -0.3, 5.1, 0.1)]


def test_active_within_reach_passes():
    layout, cell = cell_with(nmos(16.0))
    assert latchup.far_parts(layout, cell) == []


def test_long_active_with_its_tie_at_one_end_is_found():
    # the grown tie touches this active, which is all that the kit deck's LU.b asks (its code
    # flags an active not interacting with the grown tie); the far end is not reached
    layout, cell = cell_with(nmos(40.0))
    found = latchup.far_parts(layout, cell)
    assert [rule for rule, _ in found] == ["LU.b"]
    box = found[0][1]
    assert 19.5 < box.bottom < 21.0 and abs(box.top - 40.6) < 1e-6


def diagonal(offset):
    """A 1 um N+ active offset um up and right of a 1 um substrate tie, corner to corner."""
    return [(1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1),
            (1, 0, 1 + offset, 1 + offset, 2 + offset, 2 + offset)]


def test_reach_is_measured_across_a_corner():
    # 14.5 um along each axis is 20.5 um corner to corner: a square growth would reach it
    layout, cell = cell_with(diagonal(14.5))
    assert [rule for rule, _ in latchup.far_parts(layout, cell)] == ["LU.b"]
    layout, cell = cell_with(diagonal(13.0))
    assert latchup.far_parts(layout, cell) == []


def test_active_with_no_tie_is_found():
    layout, cell = cell_with([(1, 0, 0, 0, 5, 5)])
    assert [rule for rule, _ in latchup.far_parts(layout, cell)] == ["LU.b"]


def test_pmos_in_nwell_far_from_its_well_tie_is_found():
    boxes = [(31, 0, -1, -1, 6, 42), (1, 0, 0, 0.6, 5, 40.6), (14, 0, -0.1, 0.5, 5.1, 40.7),
             (1, 0, 0, -0.2, 5, 0)]
    layout, cell = cell_with(boxes)
    assert [rule for rule, _ in latchup.far_parts(layout, cell)] == ["LU.a"]


def test_substrate_tie_does_not_serve_a_pmos_in_nwell():
    # a P+ active in NWell next to a substrate tie only: LU.a has no NWell tie to reach
    boxes = [(31, 0, -1, -1, 6, 6), (1, 0, 0, 0, 5, 5), (14, 0, -0.1, -0.1, 5.1, 5.1),
             (1, 0, 0, 7, 5, 8), (14, 0, -0.1, 6.9, 5.1, 8.1)]
    layout, cell = cell_with(boxes)
    assert [rule for rule, _ in latchup.far_parts(layout, cell)] == ["LU.a"]


def run_command(tmp_path, boxes, *cells):
    layout, _ = cell_with(boxes)
    path = str(tmp_path / "cell.gds")
    layout.write(path)
    return subprocess.run([PYTHON, os.path.join(ROOT, "layout", "latchup.py"), path, *cells],
                          capture_output=True, text=True)


def test_command_names_the_place_and_fails(tmp_path):
    run = run_command(tmp_path, nmos(40.0), "top")
    assert run.returncode == 1
    assert "top: LU.b: N+Activ outside NWell more than 20 um from a tie" in run.stdout


def test_command_passes_a_cell_within_reach(tmp_path):
    run = run_command(tmp_path, nmos(16.0), "top")
    assert run.returncode == 0 and "every active within 20 um of its tie in top" in run.stdout


def test_command_fails_on_a_missing_cell(tmp_path):
    run = run_command(tmp_path, nmos(16.0), "nocell")
    assert run.returncode != 0 and "no cell nocell" in run.stderr


def test_command_fails_with_no_cell_named(tmp_path):
    run = run_command(tmp_path, nmos(16.0))
    assert run.returncode != 0 and "usage" in run.stderr


def test_planted_long_fingers_in_the_segmenter_are_found(tmp_path):
    # the layout script draws a patched copy of the schematics; the planted fault must be caught
    for folder in ("ip", "layout"):
        shutil.copytree(os.path.join(ROOT, folder), str(tmp_path / folder))
    patch = os.path.join(ROOT, "tests", "faults", "layout_seg_cap_fingers.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=str(tmp_path), check=True)
    out = str(tmp_path / "gds")
    subprocess.run([PYTHON, "layout/kf_core.py", out], cwd=str(tmp_path), check=True)
    run = subprocess.run([PYTHON, "layout/latchup.py", os.path.join(out, "kf_seg.gds"), "kf_seg"],
                         cwd=str(tmp_path), capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.startswith("kf_seg: LU.b:")
