import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def latchup(path):
    return rules.measure(path)["latchup"][0]


def wide(path, name, width):
    return next(found for n, w, _, _, found in rules.measure(path)["wide"] if n == name and w == width)


# LU.b

def test_latchup_passes_at_15_um(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [("Activ", 0, 0, 10, 1)] + tie(15, 0))
    assert latchup(gds) == pytest.approx(15.0, abs=0.02)
    assert rules.main([gds]) == 0


def test_latchup_fails_at_31_um(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [("Activ", 0, 0, 30, 1)] + tie(31, 0))
    assert latchup(gds) == pytest.approx(31.0, abs=0.02)
    assert rules.main([gds]) == 1


def test_latchup_diagonal_is_euclidean(tmp_path):
    # far corner (0, 0) to the tie's corner (12, 16): 20 um, not 16 or 28 um
    gds = write_gds(tmp_path / "a.gds", [("Activ", 0, 0, 1, 1)] + tie(12, 16))
    assert latchup(gds) == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_latchup_takes_the_farther_area_in_either_order(tmp_path, order):
    areas = [("Activ", 8, 0, 9, 1), ("Activ", -18, 0, -17, 1)]
    gds = write_gds(tmp_path / "a.gds", [areas[order[0]], areas[order[1]]] + tie(0, 0))
    assert latchup(gds) == pytest.approx(18.0, abs=0.02)


def test_latchup_ignores_n_plus_in_a_well_and_ties_without_contact(tmp_path):
    boxes = [("Activ", 0, 0, 1, 1), ("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2),
             ("Activ", 3, 0, 4, 1), ("pSD", 2.9, -0.1, 4.1, 1.1)] + tie(10, 0)
    gds = write_gds(tmp_path / "a.gds", boxes)
    assert latchup(gds) == pytest.approx(10.0, abs=0.02)


# space beside wide lines

def test_metal2_space_beside_wide_line(tmp_path):
    good = write_gds(tmp_path / "g.gds", [("Metal2", 0, 0, 1, 5), ("Metal2", 1.3, 1, 1.5, 4)])
    bad = write_gds(tmp_path / "b.gds", [("Metal2", 0, 0, 1, 5), ("Metal2", 1.22, 1, 1.42, 4)])
    assert wide(good, "Metal2", 0.39) == pytest.approx(0.30, abs=0.005)
    assert wide(bad, "Metal2", 0.39) == pytest.approx(0.22, abs=0.005)
    assert rules.main([good]) == 0
    assert rules.main([bad]) == 1


def test_short_run_and_narrow_lines_are_not_held(tmp_path):
    short = write_gds(tmp_path / "s.gds", [("Metal2", 0, 0, 1, 5), ("Metal2", 1.22, 1, 1.42, 1.8)])
    narrow = write_gds(tmp_path / "n.gds", [("Metal2", 0, 0, 0.3, 5), ("Metal2", 0.52, 1, 0.72, 4)])
    assert wide(short, "Metal2", 0.39) is None
    assert wide(narrow, "Metal2", 0.39) is None
    assert rules.main([short]) == 0


def test_metal1_space_beside_wide_line(tmp_path):
    bad = write_gds(tmp_path / "b.gds", [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.7, 0, 0.9, 5)])
    assert wide(bad, "Metal1", 0.30) == pytest.approx(0.20, abs=0.005)
    assert rules.main([bad]) == 1


def test_very_wide_line_needs_0_6_um(tmp_path):
    good = write_gds(tmp_path / "g.gds", [("Metal3", 0, 0, 12, 20), ("Metal3", 12.7, 2, 13, 18)])
    bad = write_gds(tmp_path / "b.gds", [("Metal3", 0, 0, 12, 20), ("Metal3", 12.4, 2, 12.7, 18)])
    assert wide(good, "Metal3", 10.0) == pytest.approx(0.70, abs=0.005)
    assert wide(bad, "Metal3", 10.0) == pytest.approx(0.40, abs=0.005)
    assert rules.main([good]) == 0
    assert rules.main([bad]) == 1


def test_topmetal2_needs_5_um(tmp_path):
    good = write_gds(tmp_path / "g.gds", [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 11.5, 0, 14, 60)])
    bad = write_gds(tmp_path / "b.gds", [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 8.5, 0, 11, 60)])
    assert wide(good, "TopMetal2", 5.0) == pytest.approx(5.5, abs=0.005)
    assert wide(bad, "TopMetal2", 5.0) == pytest.approx(2.5, abs=0.005)
    assert rules.main([good]) == 0
    assert rules.main([bad]) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_space_takes_the_closer_neighbour_in_either_order(tmp_path, order):
    sides = [("Metal2", 1.25, 0, 1.45, 5), ("Metal2", -0.53, 0, -0.33, 5)]
    gds = write_gds(tmp_path / "a.gds", [("Metal2", 0, 0, 1, 5), sides[order[0]], sides[order[1]]])
    assert wide(gds, "Metal2", 0.39) == pytest.approx(0.25, abs=0.005)


# inputs that can't be read

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert rules.main([str(path)]) == 2


def test_empty_text_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_text("not a layout\n")
    assert rules.main([str(path)]) == 2
