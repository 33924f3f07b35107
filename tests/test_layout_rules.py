"""Known-answer tests of the layout rule measurements, on small GDS files built here."""

import klayout.db as db
import pytest

from tsense import layout_rules
from tsense.waveform import MeasurementError

# Kit layer map, typed out again so that a wrong number in the script shows
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
UPPER_METALS = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def write_gds(path, boxes, cell="top"):
    """A one-cell GDS of (layer, (left, bottom, right, top) in um) boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, upper) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def figures(tmp_path, boxes):
    return layout_rules.measure(write_gds(tmp_path / "cell.gds", boxes))[1]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (NSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))]


def tie(left, bottom, right=None, top=None, contact=True):
    right = left + 0.5 if right is None else right
    top = bottom + 1.0 if top is None else top
    boxes = [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))]
    if contact:
        boxes.append((CONT, (left + 0.18, bottom + 0.2, left + 0.34, bottom + 0.36)))
    return boxes


def only(found, **expected):
    """Every violation count is zero except the ones named."""
    for name, value in found.items():
        if name.endswith("_violations") and name != "rule_violations":
            assert value == expected.get(name, 0), name
    assert found["rule_violations"] == sum(expected.values())


# LU.b

def test_nplus_beside_a_tie_passes(tmp_path):
    found = figures(tmp_path, nplus(-7.0, 0.0, -5.0, 1.0) + tie(0.0, 0.0))
    only(found)
    assert found["lu_b_nplus_regions"] == 1
    assert found["lu_b_tie_regions"] == 1
    assert found["lu_b_worst_um"] == pytest.approx(7.0, abs=0.005)


def test_nplus_out_of_reach_is_counted_per_region(tmp_path):
    boxes = nplus(-26.0, 0.0, -25.0, 1.0) + nplus(-31.0, 0.0, -30.0, 1.0) + nplus(-3.0, 0.0, -2.0, 1.0) + tie(0.0, 0.0)
    found = figures(tmp_path, boxes)
    only(found, lu_b_violations=2)
    assert found["lu_b_worst_um"] == pytest.approx(31.0, abs=0.005)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_reach_at_the_limit(tmp_path, distance, violations):
    found = figures(tmp_path, nplus(-distance, 0.0, -distance + 1.0, 1.0) + tie(0.0, 0.0))
    only(found, lu_b_violations=violations)
    assert found["lu_b_worst_um"] == pytest.approx(distance, abs=0.005)


def test_distance_is_euclidean_across_a_corner(tmp_path):
    found = figures(tmp_path, nplus(-13.0, 13.0, -12.0, 14.0) + tie(0.0, 0.0, 1.0, 1.0))
    only(found)
    assert found["lu_b_worst_um"] == pytest.approx(13.0 * 2**0.5, abs=0.005)


def test_every_part_of_a_long_nplus_strip_is_measured(tmp_path):
    found = figures(tmp_path, nplus(-30.0, 0.0, -10.0, 1.0) + tie(0.0, 0.0))
    only(found, lu_b_violations=1)
    assert found["lu_b_worst_um"] == pytest.approx(30.0, abs=0.005)


def test_uncontacted_or_welled_pplus_is_no_tie(tmp_path):
    far = nplus(-15.0, 0.0, -14.0, 1.0)
    found = figures(tmp_path, far + tie(0.0, 0.0, contact=False))
    only(found, lu_b_violations=1)
    assert found["lu_b_tie_regions"] == 0
    found = figures(tmp_path, far + tie(0.0, 0.0) + [(NWELL, (-0.5, -0.5, 1.0, 1.5))])
    only(found, lu_b_violations=1)
    found = figures(tmp_path, far + tie(-40.0, 0.0) + tie(0.0, 0.0, contact=False))
    only(found, lu_b_violations=1)
    assert found["lu_b_worst_um"] == pytest.approx(25.5, abs=0.005)


def test_nplus_in_a_well_or_blocked_is_not_checked(tmp_path):
    lone = nplus(-40.0, 0.0, -39.0, 1.0)
    found = figures(tmp_path, lone + [(NWELL, (-41.0, -1.0, -38.0, 2.0))] + tie(0.0, 0.0))
    only(found)
    assert found["lu_b_nplus_regions"] == 0
    found = figures(tmp_path, lone + [(PWELL_BLOCK, (-41.0, -1.0, -38.0, 2.0))] + tie(0.0, 0.0))
    only(found)
    found = figures(tmp_path, lone + [(NSD_BLOCK, (-41.0, -1.0, -38.0, 2.0))] + tie(0.0, 0.0))
    only(found)


def test_nplus_without_any_tie_fails_every_region(tmp_path):
    found = figures(tmp_path, nplus(0.0, 0.0, 1.0, 1.0) + nplus(5.0, 0.0, 6.0, 1.0))
    only(found, lu_b_violations=2)
    assert found["lu_b_worst_um"] == float("inf")


# Wide-metal spacing

def line_pair(layer, width, space, run, neighbour=0.16, length=None):
    """A wide line from y = 0 and a neighbour to its right over the given run."""
    length = run if length is None else length
    return [(layer, (0.0, 0.0, width, length)), (layer, (width + space, 0.0, width + space + neighbour, run))]


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, violations):
    found = figures(tmp_path, line_pair(METAL1, 0.31, space, 1.5))
    only(found, metal1_wide_space_violations=violations)


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_metal1_narrow_line_is_left_alone(tmp_path, width, violations):
    found = figures(tmp_path, line_pair(METAL1, width, 0.20, 1.5))
    only(found, metal1_wide_space_violations=violations)


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.1, 1)])
def test_metal1_short_run_is_left_alone(tmp_path, run, violations):
    found = figures(tmp_path, line_pair(METAL1, 0.31, 0.20, run, length=3.0))
    only(found, metal1_wide_space_violations=violations)


def test_each_gap_is_counted_once(tmp_path):
    boxes = [(METAL1, (0.0, 0.0, 0.4, 2.0)), (METAL1, (0.6, 0.0, 1.0, 2.0)),
             (METAL1, (-0.36, 0.0, -0.2, 2.0)), (METAL1, (5.0, 0.0, 5.4, 2.0))]
    only(figures(tmp_path, boxes), metal1_wide_space_violations=2)


@pytest.mark.parametrize("space, violations", [(0.5, 1), (0.61, 0)])
def test_metal1_space_beside_a_very_wide_line(tmp_path, space, violations):
    found = figures(tmp_path, line_pair(METAL1, 10.1, space, 12.0))
    only(found, metal1_very_wide_space_violations=violations)


@pytest.mark.parametrize("width, run", [(9.9, 12.0), (10.1, 9.9)])
def test_metal1_very_wide_needs_both_width_and_run(tmp_path, width, run):
    only(figures(tmp_path, line_pair(METAL1, width, 0.5, run, length=12.0)))


@pytest.mark.parametrize("number", sorted(UPPER_METALS))
def test_upper_metal_space_beside_a_wide_line(tmp_path, number):
    layer = UPPER_METALS[number]
    only(figures(tmp_path, line_pair(layer, 0.40, 0.23, 1.5)), **{f"metal{number}_wide_space_violations": 1})
    only(figures(tmp_path, line_pair(layer, 0.40, 0.25, 1.5)))
    only(figures(tmp_path, line_pair(layer, 0.39, 0.20, 1.5)))
    only(figures(tmp_path, line_pair(layer, 10.1, 0.5, 12.0)), **{f"metal{number}_very_wide_space_violations": 1})


def test_metal2_width_limit_is_not_metal1s(tmp_path):
    only(figures(tmp_path, line_pair(UPPER_METALS[2], 0.35, 0.20, 1.5)))


@pytest.mark.parametrize("width, space, run, violations", [
    (5.1, 4.9, 60.0, 1), (5.1, 5.1, 60.0, 0), (4.9, 4.9, 60.0, 0), (5.1, 4.9, 49.0, 0)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, width, space, run, violations):
    found = figures(tmp_path, line_pair(TOPMETAL2, width, space, run, neighbour=2.0, length=60.0))
    only(found, topmetal2_wide_space_violations=violations)


def test_topmetal2_inside_an_inductor_is_left_alone(tmp_path):
    boxes = line_pair(TOPMETAL2, 5.1, 4.9, 60.0, neighbour=2.0) + [(IND, (-1.0, -1.0, 13.0, 61.0))]
    only(figures(tmp_path, boxes))


# Command line

def test_main_prints_figures(tmp_path, capsys):
    path = write_gds(tmp_path / "one.gds", nplus(-7.0, 0.0, -5.0, 1.0) + tie(0.0, 0.0) + line_pair(METAL1, 0.31, 0.21, 1.5))
    assert layout_rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_violations = 0\n" in out
    assert "lu_b_worst_um = 7\n" in out
    assert "metal1_wide_space_violations = 1\n" in out
    assert "rule_violations = 1\n" in out


def test_main_prefixes_each_cell(tmp_path, capsys):
    first = write_gds(tmp_path / "a.gds", line_pair(METAL1, 0.31, 0.21, 1.5), cell="ring")
    second = write_gds(tmp_path / "b.gds", line_pair(METAL1, 0.31, 0.21, 1.5) + line_pair(UPPER_METALS[3], 0.4, 0.2, 1.5), cell="bias")
    assert layout_rules.main([str(first), str(second)]) == 0
    out = capsys.readouterr().out
    assert "ring_metal1_wide_space_violations = 1\n" in out
    assert "bias_metal3_wide_space_violations = 1\n" in out
    assert "bias_rule_violations = 2\n" in out
    assert "\nrule_violations = 3\n" in out
    third = write_gds(tmp_path / "c.gds", line_pair(METAL1, 0.31, 0.21, 1.5), cell="ring")
    assert layout_rules.main([str(first), str(third)]) == 1


def test_unusable_files_fail(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", line_pair(METAL1, 0.31, 0.21, 1.5))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:60])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    hollow = write_gds(tmp_path / "hollow.gds", [])
    cellless = tmp_path / "cellless.gds"
    db.Layout().write(str(cellless))

    for path in (tmp_path / "missing.gds", garbled, truncated, empty, hollow, cellless):
        with pytest.raises(MeasurementError):
            layout_rules.measure(path)
        assert layout_rules.main([str(good), str(path)]) == 1
        assert "violations" not in capsys.readouterr().out
    assert layout_rules.main([]) == 2
