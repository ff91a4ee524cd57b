import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

RULES = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(path, shapes, extra_top=False):
    # shapes go in a child cell, so the script must read through the hierarchy
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    leaf = layout.create_cell("LEAF")
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            leaf.shapes(index).insert(db.DBox(*box))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))
    if extra_top:
        layout.create_cell("OTHER").shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(path, *cell):
    result = subprocess.run([sys.executable, RULES, str(path), *cell], capture_output=True, text=True)
    lines = result.stdout.splitlines()
    count = int(lines[-1].split()[-1]) if lines else None
    return result.returncode, count, result.stdout


def check(tmp_path, shapes):
    return run(write(tmp_path / "test.gds", shapes))


# latch-up: one contacted ptap at x 0..2, N+ strips to its right

def tie(contact=True):
    shapes = {ACTIV: [(0, 0, 2, 2)], PSD: [(0, 0, 2, 2)]}
    if contact:
        shapes[CONT] = [(0.9, 0.9, 1.06, 1.06)]
    return shapes


def with_nplus(shapes, *boxes):
    shapes[ACTIV] = shapes[ACTIV] + list(boxes)
    return shapes


def test_nplus_end_beyond_20um_fails(tmp_path):
    code, count, out = check(tmp_path, with_nplus(tie(), (3, 0.5, 22.5, 1.5)))
    assert (code, count) == (1, 1)
    assert "LU.b" in out and "20.500 um" in out


def test_nplus_end_within_20um_passes(tmp_path):
    assert check(tmp_path, with_nplus(tie(), (3, 0.5, 21.5, 1.5)))[:2] == (0, 0)


def test_nplus_diagonal_is_euclidean(tmp_path):
    # 22.5 degrees off the tie's corner: an octagon or square growth reaches past 20.5 um
    for reach, want in ((20.5, (1, 1)), (19.5, (0, 0))):
        x = 2 + reach * math.cos(math.pi / 8)
        y = 2 + reach * math.sin(math.pi / 8)
        assert check(tmp_path, with_nplus(tie(), (x - 0.5, y - 0.5, x, y)))[:2] == want


def test_nplus_partly_beyond_fails_near_part_close(tmp_path):
    code, count, out = check(tmp_path, with_nplus(tie(), (2.5, 0, 3, 2), (2.5, 0, 30, 0.5)))
    assert (code, count) == (1, 1)
    assert "28.000 um" in out


def test_two_nplus_violations_both_orders(tmp_path):
    for right, left in ((23, 21), (21, 23)):
        shapes = with_nplus(tie(), (3, 0.5, 2 + right, 1.5), (-left, 0.5, -1, 1.5))
        code, count, out = check(tmp_path, shapes)
        assert (code, count) == (1, 2)
        assert "21.000 um" in out and "23.000 um" in out


def test_nplus_in_nwell_not_flagged(tmp_path):
    shapes = with_nplus(tie(), (3, 0.5, 30, 1.5))
    shapes[NWELL] = [(2.6, 0, 31, 2)]
    assert check(tmp_path, shapes)[:2] == (0, 0)


def test_uncontacted_pplus_is_no_tie(tmp_path):
    code, count, out = check(tmp_path, with_nplus(tie(contact=False), (3, 0.5, 21.5, 1.5)))
    assert (code, count) == (1, 1)
    assert "no contacted tie" in out


# wide metal: a wide bar along y 0..width, neighbours above or below

def bar(layer, width, length, *neighbours):
    return {layer: [(0, 0, length, width), *neighbours]}


def above(width, gap, run, height=0.2):
    return (1, width + gap, 1 + run, width + gap + height)


@pytest.mark.parametrize("layer", [(10, 0), (30, 0), (50, 0), (67, 0)])
def test_metaln_wide_space(tmp_path, layer):
    assert check(tmp_path, bar(layer, 0.5, 10, above(0.5, 0.23, 2)))[:2] == (1, 1)
    assert check(tmp_path, bar(layer, 0.5, 10, above(0.5, 0.24, 2)))[:2] == (0, 0)
    assert check(tmp_path, bar(layer, 0.5, 10, above(0.5, 0.23, 0.9)))[:2] == (0, 0)


def test_metal2_narrow_lines_not_wide(tmp_path):
    assert check(tmp_path, bar(METAL2, 0.38, 10, above(0.38, 0.22, 5)))[:2] == (0, 0)


def test_metal1_wide_space(tmp_path):
    assert check(tmp_path, bar(METAL1, 0.35, 10, above(0.35, 0.21, 2, 0.16)))[:2] == (1, 1)
    assert check(tmp_path, bar(METAL1, 0.35, 10, above(0.35, 0.22, 2, 0.16)))[:2] == (0, 0)
    assert check(tmp_path, bar(METAL1, 0.35, 10, above(0.35, 0.21, 1, 0.16)))[:2] == (0, 0)


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL2, "M2.f")])
def test_10um_wide_space(tmp_path, layer, rule):
    code, count, out = check(tmp_path, bar(layer, 10.5, 30, above(10.5, 0.59, 12, 0.3)))
    assert (code, count) == (1, 1)
    assert rule in out and "space 0.590 um" in out
    assert check(tmp_path, bar(layer, 10.5, 30, above(10.5, 0.6, 12, 0.3)))[:2] == (0, 0)
    assert check(tmp_path, bar(layer, 10.5, 30, above(10.5, 0.59, 9, 0.3)))[:2] == (0, 0)


def test_topmetal2_wide_space(tmp_path):
    assert check(tmp_path, bar(TOPMETAL2, 6, 100, above(6, 4.9, 60, 2)))[:2] == (1, 1)
    assert check(tmp_path, bar(TOPMETAL2, 6, 100, above(6, 5.0, 60, 2)))[:2] == (0, 0)
    assert check(tmp_path, bar(TOPMETAL2, 6, 100, above(6, 4.9, 49, 2)))[:2] == (0, 0)


def test_topmetal2_under_inductor_not_wide(tmp_path):
    shapes = bar(TOPMETAL2, 6, 100, above(6, 4.9, 60, 2))
    shapes[IND] = [(-1, -1, 101, 6.5)]
    assert check(tmp_path, shapes)[:2] == (0, 0)


def test_two_wide_lines_counted_once(tmp_path):
    # the kit's shielded check passes this one
    code, count, out = check(tmp_path, bar(METAL2, 0.5, 10, (0, 0.73, 10, 1.23)))
    assert (code, count) == (1, 1)
    assert "space 0.230 um" in out


def test_notch_of_one_polygon(tmp_path):
    shapes = bar(METAL2, 0.5, 10, (0, 0, 0.3, 2), (0, 0.73, 5, 0.93))
    assert check(tmp_path, shapes)[:2] == (1, 1)


def test_two_space_violations_both_orders(tmp_path):
    for low, high in ((0.22, 0.23), (0.23, 0.22)):
        below = (1, -low - 0.2, 3, -low)
        code, count, out = check(tmp_path, bar(METAL2, 0.5, 10, below, above(0.5, high, 2)))
        assert (code, count) == (1, 2)
        assert "space 0.220 um" in out and "space 0.230 um" in out


def test_stepped_neighbour_reports_closest_both_orders(tmp_path):
    for first, second in ((0.22, 0.23), (0.23, 0.22)):
        steps = (1, 0.5 + first, 3, 1), (3, 0.5 + second, 5, 1)
        code, count, out = check(tmp_path, bar(METAL2, 0.5, 10, *steps))
        assert (code, count) == (1, 1)
        assert "space 0.220 um" in out


# cannot run

def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds")[:2] == (2, None)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    assert run(path)[:2] == (2, None)

    # klayout.db reads this text as a layout with one empty cell
    path.write_text("DS 1;\nDF;\nE\n")
    assert run(path)[:2] == (2, None)


def test_truncated_file(tmp_path):
    path = write(tmp_path / "test.gds", with_nplus(tie(), (3, 0.5, 22.5, 1.5)))
    path.write_bytes(path.read_bytes()[:200])
    assert run(path)[:2] == (2, None)


def test_top_cell_choice(tmp_path):
    path = write(tmp_path / "test.gds", with_nplus(tie(), (3, 0.5, 22.5, 1.5)), extra_top=True)
    assert run(path)[:2] == (2, None)
    assert run(path, "ABSENT")[:2] == (2, None)
    assert run(path, "TOP")[:2] == (1, 1)
