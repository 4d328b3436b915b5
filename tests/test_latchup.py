# =============================================================================
# test_latchup.py  latch-up spacing read for each part of a shape
# =============================================================================
# Each case draws a small layout with known distances from devices to ties,
# on the kit's layer numbers, and runs the check on it.

import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "latchup.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(path, boxes, topcell="top"):
    """boxes: list of (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(topcell)
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def run(path, topcell="top"):
    return subprocess.run([sys.executable, SCRIPT, path, topcell], capture_output=True, text=True)


def substrate_tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def nwell_tie(x1, y1, x2, y2):
    return [(NWELL, x1 - 1, y1 - 1, x2 + 1, y2 + 1), (ACTIV, x1, y1, x2, y2)]


def parts(output, rule):
    """Centres and areas printed under one rule."""
    found, current = [], None
    for line in output.splitlines():
        if line.startswith("LU."):
            current = line.split(":")[0]
        elif line.startswith("  at") and current == rule:
            centre, area = line.split("),")
            x, y = centre.split("(")[1].split(",")
            found.append((float(x), float(y), float(area.split()[0])))
    return found


@pytest.mark.parametrize("gap, passes", [(19.5, True), (20.0, True), (20.5, False), (39.0, False)])
def test_nmos_distance_along_x(tmp_path, gap, passes):
    # tie from x 0 to 1; the far side of a 1 um square device lies gap um
    # from the tie. A disc of 10 um would fail 19.5, and one of 40 um would
    # pass 20.5 and 39.
    boxes = substrate_tie(0, 0, 1, 1) + [(ACTIV, gap, 0, 1 + gap, 1)]
    result = run(draw(tmp_path / "a.gds", boxes))
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    assert ("LU.b: 0 parts" in result.stdout) == passes


def test_nmos_distance_along_y(tmp_path):
    boxes = substrate_tie(0, 0, 1, 1) + [(ACTIV, 0, 21.5, 1, 22.5)]
    result = run(draw(tmp_path / "a.gds", boxes))
    assert result.returncode == 1
    assert parts(result.stdout, "LU.b") == [(0.5, 22.0, pytest.approx(1.0))]


def test_only_the_far_part_of_a_long_device(tmp_path):
    # device from x 11 to 41 beside a tie ending at x 1: the part beyond x 21
    # is reported, 20 um by 1 um, centred at x 31
    boxes = substrate_tie(0, 0, 1, 1) + [(ACTIV, 11, 0, 41, 1)]
    result = run(draw(tmp_path / "a.gds", boxes))
    assert result.returncode == 1
    [(x, y, area)] = parts(result.stdout, "LU.b")
    assert x == pytest.approx(31.0, abs=0.01)
    assert y == pytest.approx(0.5, abs=0.01)
    assert area == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_unequal_devices_in_both_orders(tmp_path, order):
    near = (ACTIV, 10, 0, 11, 1)
    far = (ACTIV, 30, 0, 31, 1)
    devices = [near, far] if order == "near first" else [far, near]
    result = run(draw(tmp_path / "a.gds", substrate_tie(0, 0, 1, 1) + devices))
    assert result.returncode == 1
    assert [(x, y) for x, y, _ in parts(result.stdout, "LU.b")] == [(30.5, 0.5)]


def test_a_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    # the same P+ square as a substrate tie, but inside NWell: the device
    # beside it is 5 um away and still has no substrate tie
    boxes = substrate_tie(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2), (ACTIV, 6, 0, 7, 1)]
    result = run(draw(tmp_path / "a.gds", boxes))
    assert result.returncode == 1
    assert [(x, y) for x, y, _ in parts(result.stdout, "LU.b")] == [(6.5, 0.5)]


def test_pmos_needs_an_nwell_tie(tmp_path):
    # P+ device in one NWell, its far side 20 um and 21.5 um from an NWell tie
    near = nwell_tie(0, 0, 1, 1) + [(NWELL, 0, 0, 25, 1), (ACTIV, 20, 0, 21, 1), (PSD, 20, 0, 21, 1)]
    result = run(draw(tmp_path / "near.gds", near))
    assert result.returncode == 0, result.stdout
    far = nwell_tie(0, 0, 1, 1) + [(NWELL, 0, 0, 25, 1), (ACTIV, 21.5, 0, 22.5, 1), (PSD, 21.5, 0, 22.5, 1)]
    result = run(draw(tmp_path / "far.gds", far))
    assert result.returncode == 1
    assert [(x, y) for x, y, _ in parts(result.stdout, "LU.a")] == [(22.0, 0.5)]
    assert "LU.b: 0 parts" in result.stdout


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    assert run(str(tmp_path / "none.gds")).returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert run(str(garbled)).returncode == 2
    good = draw(tmp_path / "a.gds", substrate_tie(0, 0, 1, 1))
    assert run(good).returncode == 0
    assert run(good, "nocell").returncode == 2
    empty = draw(tmp_path / "empty.gds", [(NWELL, 0, 0, 5, 5)])
    result = run(empty)
    assert result.returncode == 2
    assert "no Activ" in result.stderr
