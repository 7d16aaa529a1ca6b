"""Own layout rule scripts: LU.b and wide-metal spacing"""
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LUB = ROOT / "layout" / "rule_lub.py"
WIDE = ROOT / "layout" / "rule_wide_metal.py"
COLUMN = ROOT / "build" / "layout" / "gulf_column.gds"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(script, gds):
    print(f"running {script.name} on {Path(gds).name}")
    result = subprocess.run([sys.executable, str(script), str(gds)], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def figure(result, name):
    match = re.search(rf"^{name} = (\S+)", result.stdout, re.M)
    assert match, f"{name} not printed"
    return match.group(1)


def tie(x, y):
    """A contacted P+ substrate tie at (x, y)."""
    return [(ACTIV, x, y, x + 0.5, y + 0.5), (PSD, x - 0.05, y - 0.05, x + 0.55, y + 0.55), (CONT, x + 0.17, y + 0.17, x + 0.33, y + 0.33)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b
def test_lub_known_distance(tmp_path):
    # farthest N+ point is the corner (0, 1); the nearest tie point is (11, 0.5)
    gds = write(tmp_path / "known.gds", nplus(0, 0, 1, 1) + tie(11, 0))
    result = run(LUB, gds)
    assert result.returncode == 0
    assert float(figure(result, "lub_farthest_um")) == pytest.approx((11 ** 2 + 0.5 ** 2) ** 0.5, abs=0.05)


def test_lub_far_area_fails(tmp_path):
    gds = write(tmp_path / "far.gds", nplus(0, 0, 1, 1) + tie(30, 0))
    result = run(LUB, gds)
    assert result.returncode == 1
    assert float(figure(result, "lub_farthest_um")) > 29


def test_lub_every_part_of_a_long_area(tmp_path):
    # the strip touches the tie's reach at one end only, its far end is 40.5 um off
    gds = write(tmp_path / "strip.gds", nplus(0, 0, 40, 0.3) + tie(-1, 0))
    result = run(LUB, gds)
    assert result.returncode == 1
    assert float(figure(result, "lub_farthest_um")) == pytest.approx(40.5, abs=0.05)


@pytest.mark.parametrize("left, right", [(6, 14), (14, 6)])
def test_lub_worst_area_in_both_orders(tmp_path, left, right):
    # N+ areas whose far edges lie left and right um from one tie
    shapes = tie(0, 0) + nplus(-left, 0, -left + 0.5, 0.5) + nplus(right, 0, right + 0.5, 0.5)
    result = run(LUB, write(tmp_path / "two.gds", shapes))
    assert result.returncode == 0
    assert float(figure(result, "lub_farthest_um")) == pytest.approx(max(left, right), abs=0.05)


def test_lub_well_and_uncontacted_tap(tmp_path):
    # N+ in an NWell is not checked; P+ with no contact is no tie
    inside = write(tmp_path / "well.gds", nplus(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2)])
    assert run(LUB, inside).returncode == 0
    shapes = nplus(0, 0, 1, 1) + [shape for shape in tie(3, 0) if shape[0] != CONT]
    result = run(LUB, write(tmp_path / "bare.gds", shapes))
    assert result.returncode == 1
    assert figure(result, "lub_farthest_um") == "inf"


# wide-metal spacing
def wide_pair(layer, width, length, space, neighbour=0.2):
    """A wide line and a narrow neighbour beside it over the whole length."""
    return [(layer, 0, 0, length, width), (layer, 0, width + space, length, width + space + neighbour)]


@pytest.mark.parametrize("layer, width, space, fails", [
    (METAL1, 0.35, 0.20, True), (METAL1, 0.35, 0.23, False), (METAL1, 0.25, 0.20, False),
    (METAL2, 0.50, 0.22, True), (METAL2, 0.50, 0.25, False), (METAL2, 0.30, 0.22, False),
    (METAL3, 12.0, 0.50, True), (METAL3, 12.0, 0.65, False),
])
def test_wide_metal_lines(tmp_path, layer, width, space, fails):
    length = 12.0 if width > 10 else 5.0
    gds = write(tmp_path / "pair.gds", wide_pair(layer, width, length, space))
    result = run(WIDE, gds)
    assert result.returncode == (1 if fails else 0)
    assert int(figure(result, "wide_metal_violations")) == (1 if fails else 0)


def test_wide_metal_short_run(tmp_path):
    # 0.22 um beside a wide Metal2 line over 0.8 um is legal
    shapes = [(METAL2, 0, 0, 5, 0.5), (METAL2, 1, 0.72, 1.8, 0.92)]
    result = run(WIDE, write(tmp_path / "short.gds", shapes))
    assert result.returncode == 0


def test_wide_metal_top_metal2(tmp_path):
    failing = write(tmp_path / "tm2_fail.gds", wide_pair(TOPMETAL2, 6.0, 60.0, 4.0, neighbour=2.0))
    assert run(WIDE, failing).returncode == 1
    passing = write(tmp_path / "tm2_pass.gds", wide_pair(TOPMETAL2, 6.0, 60.0, 5.5, neighbour=2.0))
    assert run(WIDE, passing).returncode == 0


@pytest.mark.parametrize("first, second", [(0.22, 0.23), (0.23, 0.22)])
def test_wide_metal_worst_in_both_orders(tmp_path, first, second):
    # neighbours below and above one wide Metal2 line at unequal spaces
    shapes = [(METAL2, 0, 0, 5, 0.5), (METAL2, 0, -first - 0.2, 5, -first), (METAL2, 0, 0.5 + second, 5, 0.7 + second)]
    result = run(WIDE, write(tmp_path / "both.gds", shapes))
    assert result.returncode == 1
    assert int(figure(result, "wide_metal_violations")) == 2
    assert float(figure(result, "wide_metal_margin_um")) == pytest.approx(0.22 - 0.24, abs=1e-3)


# unreadable inputs
@pytest.mark.parametrize("script", [LUB, WIDE])
def test_missing_file_fails(tmp_path, script):
    result = run(script, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", [LUB, WIDE])
def test_garbled_file_fails(tmp_path, script):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + os.urandom(64))
    result = run(script, garbled)
    assert result.returncode != 0
    assert " = " not in result.stdout


# the drawn column
def test_column_meets_both_rules():
    print("building the column with make layout")
    subprocess.run(["make", "layout"], cwd=ROOT, check=True)
    for script in (LUB, WIDE):
        assert run(script, COLUMN).returncode == 0
