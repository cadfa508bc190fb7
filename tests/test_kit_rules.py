# ============================================================================
# test_kit_rules.py  LU.b and wide-line spacing on drawn cases
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"

ACTIV       = (1, 0)
CONT        = (6, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
TOPMETAL2   = (134, 0)
METALS      = {"metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}

# Every case gets a tie with a short N+ area beside it and one narrow wire far
# away, so that a case about one rule is never refused for lack of the other.
BACKGROUND = [
    (ACTIV, (-100.0, -100.0, -99.0, -99.0)),
    (PSD,   (-100.0, -100.0, -99.0, -99.0)),
    (CONT,  (-99.58, -99.58, -99.42, -99.42)),
    (ACTIV, (-97.0, -100.0, -96.0, -99.0)),
    (METAL1, (-100.0, -90.0, -99.84, -80.0)),
]


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def draw(path, shapes, background=True, top_name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    for gds_layer, (left, bottom, right, top_edge) in (BACKGROUND if background else []) + shapes:
        top.shapes(layout.layer(*gds_layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(gds, top_name="top"):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(gds), top_name],
        capture_output=True, text=True, timeout=300,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"unparsed line: {line!r}"
        figures[match[1]] = float(match[2])
    return result, figures


def measured(tmp_path, shapes, name="case.gds"):
    result, figures = run(draw(tmp_path / name, shapes))
    assert result.returncode == 0, result.stderr
    return figures


def tie(left, bottom, size=1.0, well=None):
    shapes = [
        (ACTIV, (left, bottom, left + size, bottom + size)),
        (PSD,   (left, bottom, left + size, bottom + size)),
        (CONT,  (left + size / 2 - 0.08, bottom + size / 2 - 0.08,
                 left + size / 2 + 0.08, bottom + size / 2 + 0.08)),
    ]
    if well:
        shapes.append((well, (left - 1.0, bottom - 1.0, left + size + 1.0, bottom + size + 1.0)))
    return shapes


def nplus(left, bottom, right, top_edge):
    return [(ACTIV, (left, bottom, right, top_edge))]


def lines(gds_layer, width, space, run, neighbour_width=0.16, length=None, x=0.0, y=0.0):
    """A wide line and a neighbour to its right that runs along it for run um."""
    length = length or run + 4.0
    return [
        (gds_layer, (x, y, x + width, y + length)),
        (gds_layer, (x + width + space, y + 2.0, x + width + space + neighbour_width, y + 2.0 + run)),
    ]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# The tie is 1 um square at the origin and the N+ area starts 2 um to its
# right. Its far corner lies on a 3-4-5 diagonal from the tie's corner, so the
# worst point is exactly 19 or 21 um away while the centre is about 10 um away.
def area_at(distance, x=0.0):
    return nplus(x + 3.0, 0.0, x + 1.0 + 0.8 * distance, 1.0 + 0.6 * distance)


@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_lu_b_far_corner(tmp_path, distance):
    figures = measured(tmp_path, tie(0.0, 0.0) + area_at(distance))
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.003)
    assert figures["lu_b_worst_x_um"] == pytest.approx(1.0 + 0.8 * distance, abs=0.01)
    assert figures["lu_b_worst_y_um"] == pytest.approx(1.0 + 0.6 * distance, abs=0.01)


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0.0, 0.0) + area_at(19.0) + tie(18.0, 14.0, well=NWELL)
    assert measured(tmp_path, shapes)["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)


def test_lu_b_tie_without_contact_does_not_count(tmp_path):
    shapes = tie(0.0, 0.0) + area_at(19.0)
    shapes += [(ACTIV, (18.0, 14.0, 19.0, 15.0)), (PSD, (18.0, 14.0, 19.0, 15.0))]
    assert measured(tmp_path, shapes)["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)


def test_lu_b_tie_under_pwell_block_does_not_count(tmp_path):
    shapes = tie(0.0, 0.0) + area_at(19.0) + tie(18.0, 14.0, well=PWELL_BLOCK)
    assert measured(tmp_path, shapes)["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)


def test_lu_b_nplus_in_nwell_is_ignored(tmp_path):
    shapes = tie(0.0, 0.0) + area_at(19.0) + nplus(60.0, 0.0, 62.0, 2.0)
    shapes.append((NWELL, (59.0, -1.0, 63.0, 3.0)))
    assert measured(tmp_path, shapes)["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)


def test_lu_b_pplus_is_not_nplus(tmp_path):
    shapes = tie(0.0, 0.0) + area_at(19.0)
    shapes += [(ACTIV, (60.0, 0.0, 62.0, 2.0)), (PSD, (60.0, 0.0, 62.0, 2.0))]
    assert measured(tmp_path, shapes)["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)


# Two areas 12 and 19 um from their own ties, drawn in both orders and places
@pytest.mark.parametrize("distances", [(12.0, 19.0), (19.0, 12.0)])
def test_lu_b_takes_the_worst_area(tmp_path, distances):
    shapes = []
    for x, distance in zip((0.0, 100.0), distances):
        shapes += tie(x, 0.0) + area_at(distance, x)
    assert measured(tmp_path, shapes)["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)


def test_lu_b_nearest_tie_is_used(tmp_path):
    shapes = tie(0.0, 0.0) + area_at(21.0) + tie(16.0, 20.0)
    figures = measured(tmp_path, shapes)
    assert figures["lu_b_max_um"] < 19.0


def test_lu_b_no_tie_fails(tmp_path):
    shapes = nplus(3.0, 0.0, 5.0, 2.0) + tie(10.0, 0.0, well=NWELL) + [(METAL1, (0.0, 0.0, 0.16, 5.0))]
    result, figures = run(draw(tmp_path / "no_tie.gds", shapes, background=False))
    assert result.returncode == 2
    assert "lu_b_max_um" not in figures
    assert "tie" in result.stderr


def test_lu_b_no_nplus_fails(tmp_path):
    shapes = tie(0.0, 0.0) + [(METAL1, (0.0, 0.0, 0.16, 5.0))]
    result, figures = run(draw(tmp_path / "no_nplus.gds", shapes, background=False))
    assert result.returncode == 2
    assert "lu_b_max_um" not in figures
    assert "N+" in result.stderr


# ----------------------------------------------------------------------------
# wide-line spacing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("space, violations, margin", [(0.23, 0, 0.010), (0.21, 1, -0.010)])
def test_metal1_wide_line(tmp_path, space, violations, margin):
    figures = measured(tmp_path, lines(METAL1, 0.32, space, 2.0))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_violations_metal1"] == violations
    assert figures["wide_space_min_margin_um"] == pytest.approx(margin, abs=0.0005)
    assert figures["wide_space_min_margin_metal1_um"] == pytest.approx(margin, abs=0.0005)


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run, violations):
    figures = measured(tmp_path, lines(METAL1, 0.32, 0.21, run))
    assert figures["wide_space_violations"] == violations
    if violations:
        assert figures["wide_space_min_margin_um"] == pytest.approx(-0.010, abs=0.0005)
    else:
        assert "wide_space_min_margin_um" not in figures


def test_metal1_at_threshold_width_is_not_wide(tmp_path):
    figures = measured(tmp_path, lines(METAL1, 0.30, 0.19, 2.0))
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_pairs"] == 0


def test_narrow_lines_at_minimum_space(tmp_path):
    shapes = lines(METAL1, 0.16, 0.18, 5.0) + lines(METAL2, 0.20, 0.21, 5.0, neighbour_width=0.20, x=20.0)
    figures = measured(tmp_path, shapes)
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_pairs"] == 0


@pytest.mark.parametrize("layer", sorted(METALS))
@pytest.mark.parametrize("space, violations, margin", [(0.25, 0, 0.010), (0.23, 1, -0.010)])
def test_upper_metal_wide_line(tmp_path, layer, space, violations, margin):
    figures = measured(tmp_path, lines(METALS[layer], 0.40, space, 2.0, neighbour_width=0.20))
    assert figures["wide_space_violations"] == violations
    assert figures[f"wide_space_violations_{layer}"] == violations
    assert figures[f"wide_space_min_margin_{layer}_um"] == pytest.approx(margin, abs=0.0005)


def test_metal2_at_threshold_width_is_not_wide(tmp_path):
    figures = measured(tmp_path, lines(METAL2, 0.39, 0.22, 2.0, neighbour_width=0.20))
    assert figures["wide_space_pairs"] == 0


def test_metal1_rule_is_not_metal2_rule(tmp_path):
    figures = measured(tmp_path, lines(METAL1, 0.32, 0.23, 2.0) + lines(METAL2, 0.32, 0.22, 2.0, x=20.0))
    assert figures["wide_space_violations"] == 0
    assert "wide_space_violations_metal2" not in figures


@pytest.mark.parametrize("space, run, violations, margin", [
    (0.61, 11.0, 0, 0.010),
    (0.59, 11.0, 1, -0.010),
    (0.50, 9.5, 0, 0.280),
])
def test_metal1_very_wide_line(tmp_path, space, run, violations, margin):
    figures = measured(tmp_path, lines(METAL1, 10.5, space, run))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_min_margin_um"] == pytest.approx(margin, abs=0.0005)


def test_metal3_very_wide_line(tmp_path):
    figures = measured(tmp_path, lines(METALS["metal3"], 10.5, 0.59, 11.0, neighbour_width=0.2))
    assert figures["wide_space_violations_metal3"] == 1
    assert figures["wide_space_min_margin_metal3_um"] == pytest.approx(-0.010, abs=0.0005)


@pytest.mark.parametrize("space, run, violations, margin", [
    (5.1, 55.0, 0, 0.100),
    (4.9, 55.0, 1, -0.100),
])
def test_topmetal2_wide_line(tmp_path, space, run, violations, margin):
    figures = measured(tmp_path, lines(TOPMETAL2, 5.5, space, run, neighbour_width=2.0))
    assert figures["wide_space_violations_topmetal2"] == violations
    assert figures["wide_space_min_margin_topmetal2_um"] == pytest.approx(margin, abs=0.0005)


def test_topmetal2_short_run(tmp_path):
    figures = measured(tmp_path, lines(TOPMETAL2, 5.5, 4.9, 45.0, neighbour_width=2.0))
    assert figures["wide_space_violations"] == 0
    assert "wide_space_violations_topmetal2" not in figures


def test_two_wide_lines_are_one_place(tmp_path):
    figures = measured(tmp_path, lines(METAL1, 0.32, 0.21, 3.0, neighbour_width=0.32))
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_min_margin_um"] == pytest.approx(-0.010, abs=0.0005)


# Two pairs with margins -0.02 and +0.01 um, drawn in both orders
@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_wide_space_takes_the_worst_pair(tmp_path, order):
    worse = lines(METAL1, 0.32, 0.20, 2.0, x=0.0 if order == "worse_first" else 20.0)
    better = lines(METAL1, 0.32, 0.23, 2.0, x=20.0 if order == "worse_first" else 0.0)
    figures = measured(tmp_path, worse + better if order == "worse_first" else better + worse)
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_pairs"] == 2
    assert figures["wide_space_min_margin_um"] == pytest.approx(-0.020, abs=0.0005)


@pytest.mark.parametrize("order", ["metal1_first", "metal2_first"])
def test_wide_space_counts_every_layer(tmp_path, order):
    metal1 = lines(METAL1, 0.32, 0.21, 2.0)
    metal2 = lines(METAL2, 0.40, 0.20, 2.0, neighbour_width=0.2, x=20.0)
    figures = measured(tmp_path, metal1 + metal2 if order == "metal1_first" else metal2 + metal1)
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_min_margin_um"] == pytest.approx(-0.040, abs=0.0005)


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    rail = layout.create_cell("rail")
    rail.shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 0.32, 5.0))
    cell = layout.create_cell("cell")
    for gds_layer, (left, bottom, right, top_edge) in tie(0.0, 0.0) + area_at(19.0):
        cell.shapes(layout.layer(*gds_layer)).insert(db.DBox(left, bottom, right, top_edge))
    top.insert(db.DCellInstArray(rail.cell_index(), db.DTrans(0.0, 0.0)))
    top.insert(db.DCellInstArray(rail.cell_index(), db.DTrans(db.DTrans.M90, 0.85, 2.0)))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, 60.0, 0.0)))
    layout.write(str(tmp_path / "hierarchy.gds"))
    result, figures = run(tmp_path / "hierarchy.gds")
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_min_margin_um"] == pytest.approx(-0.010, abs=0.0005)


# ----------------------------------------------------------------------------
# inputs that can't be judged
# ----------------------------------------------------------------------------
def refused(result, figures, word):
    assert result.returncode == 2
    assert not figures
    assert word in result.stderr


def test_missing_file(tmp_path):
    refused(*run(tmp_path / "absent.gds"), "no layout file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    refused(*run(path), "can't read")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result, figures = run(path)
    assert result.returncode == 2
    assert not figures


def test_wrong_top_cell(tmp_path):
    gds = draw(tmp_path / "case.gds", tie(0.0, 0.0) + area_at(19.0))
    refused(*run(gds, "nokit_top"), "no cell")


def test_no_metal(tmp_path):
    shapes = tie(0.0, 0.0) + area_at(19.0)
    result, figures = run(draw(tmp_path / "no_metal.gds", shapes, background=False))
    assert result.returncode == 2
    assert figures["lu_b_max_um"] == pytest.approx(19.0, abs=0.003)
    assert "wide_space_violations" not in figures


def test_check_flag_fails_a_violation(tmp_path):
    gds = draw(tmp_path / "case.gds", lines(METAL1, 0.32, 0.21, 2.0))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "top", "--check"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    gds = draw(tmp_path / "far.gds", tie(0.0, 0.0) + area_at(21.0))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "top", "--check"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
