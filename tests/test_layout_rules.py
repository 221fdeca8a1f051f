import subprocess
import sys

import klayout.db as db
import pytest

from measure import layout_rules

# kit layer numbers, written out here so that a swapped layer in the script shows
ACTIV, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)
METALS_2_TO_5 = [((10, 0), "metal2"), ((30, 0), "metal3"), ((50, 0), "metal4"), ((67, 0), "metal5")]


def write_gds(path, shapes, cell="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def figures(path):
    found, _ = layout_rules.measure(path)
    return dict(found)


def tie(left, bottom):
    box = (left, bottom, left + 2, bottom + 2)
    return [(ACTIV, box), (PSD, box), (CONT, (left + 0.92, bottom + 0.92, left + 1.08, bottom + 1.08))]


def n_plus(left, right):
    return [(ACTIV, (left, 0.5, right, 1.5))]


def pair(layer, width, gap, run, neighbour_width=None, length=None):
    """A line of the given width and length and a parallel neighbour run long."""
    neighbour_width = width if neighbour_width is None else neighbour_width
    length = run if length is None else length
    right = width + gap
    return [(layer, (0, 0, width, length)), (layer, (right, 0, right + neighbour_width, run))]


# latch-up

@pytest.mark.parametrize("far_end, expected", [(17, 15.0), (27, 25.0)])
def test_known_tie_distance(tmp_path, far_end, expected):
    result = figures(write_gds(tmp_path / "lu.gds", tie(0, 0) + n_plus(10, far_end)))
    assert result["latchup_distance_um"] == pytest.approx(expected, abs=0.1)
    assert (result["latchup_distance_um"] > 20) == (expected > 20)
    assert result["n_plus_areas"] == 1
    assert result["substrate_ties"] == 1


def test_only_n_plus_outside_nwell_and_contacted_ties_count(tmp_path):
    shapes = tie(0, 0) + n_plus(10, 17)
    shapes += [(ACTIV, (40, 0, 42, 2)), (NWELL, (38, -2, 44, 4))]
    shapes += [(ACTIV, (60, 0, 62, 2)), (NSD_BLOCK, (60, 0, 62, 2))]
    shapes += [(ACTIV, (12, 3, 14, 5)), (PSD, (12, 3, 14, 5))]
    nwell_tap = (16, 3, 18, 5)
    shapes += [(ACTIV, nwell_tap), (PSD, nwell_tap), (CONT, (16.9, 3.9, 17.06, 4.06)),
               (NWELL, (15.5, 2.5, 18.5, 5.5))]
    result = figures(write_gds(tmp_path / "lu.gds", shapes))
    assert result["latchup_distance_um"] == pytest.approx(15.0, abs=0.1)
    assert result["n_plus_areas"] == 1
    assert result["substrate_ties"] == 1


@pytest.mark.parametrize("right, left", [(8, 18), (18, 8)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_n_plus_area_is_picked(tmp_path, right, left, order):
    areas = [n_plus(5, 2 + right), n_plus(-left, -3)][::order]
    result = figures(write_gds(tmp_path / "lu.gds", tie(0, 0) + areas[0] + areas[1]))
    assert result["latchup_distance_um"] == pytest.approx(max(right, left), abs=0.1)
    assert result["n_plus_areas"] == 2


def test_n_plus_without_tie_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "lu.gds", n_plus(0, 5))
    assert layout_rules.main([path]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no substrate tie" in captured.err


def test_metal_only_gives_no_distance(tmp_path):
    result = figures(write_gds(tmp_path / "m1.gds", pair(METAL1, 0.5, 0.25, 2)))
    assert "latchup_distance_um" not in result
    assert result["n_plus_areas"] == 0


# wide-line spacing

@pytest.mark.parametrize("width, neighbour, gap, run, violations, wide_lines, space", [
    (0.5, 0.16, 0.20, 2.0, 1, 1, 0.20),
    (0.5, 0.16, 0.25, 2.0, 0, 1, 0.25),
    (0.5, 0.16, 0.23, 2.0, 0, 1, 0.23),
    (0.28, 0.16, 0.20, 2.0, 0, 0, None),
    (0.5, 0.16, 0.20, 0.8, 0, 1, None),
    # both lines wide, which the kit deck's M1.e passes under KLayout 0.30
    (0.5, 0.5, 0.20, 2.0, 1, 2, 0.20),
])
def test_metal1_wide_line(tmp_path, width, neighbour, gap, run, violations, wide_lines, space):
    shapes = pair(METAL1, width, gap, run, neighbour_width=neighbour, length=3)
    result = figures(write_gds(tmp_path / "m1.gds", shapes))
    assert result["wide_space_violations"] == violations
    assert result["wide_lines"] == wide_lines
    assert result.get("metal1_wide_space_um") == (None if space is None else pytest.approx(space, abs=1e-6))


def test_narrow_pair_beside_distant_wide_line(tmp_path):
    shapes = pair(METAL1, 0.28, 0.20, 2.0, length=3) + [(METAL1, (10, 0, 10.5, 3))]
    result = figures(write_gds(tmp_path / "m1.gds", shapes))
    assert result["wide_space_violations"] == 0
    assert result["wide_lines"] == 1
    assert "metal1_wide_space_um" not in result


@pytest.mark.parametrize("layer, name", METALS_2_TO_5)
@pytest.mark.parametrize("width, gap, violations, wide_lines", [
    (0.5, 0.23, 1, 1),
    (0.5, 0.25, 0, 1),
    (0.35, 0.23, 0, 0),
])
def test_metal2_to_5_wide_line(tmp_path, layer, name, width, gap, violations, wide_lines):
    shapes = pair(layer, width, gap, 2.0, neighbour_width=0.2)
    result = figures(write_gds(tmp_path / "mn.gds", shapes))
    assert result["wide_space_violations"] == violations
    assert result["wide_lines"] == wide_lines
    assert "metal1_wide_space_um" not in result
    if wide_lines:
        assert result[f"{name}_wide_space_um"] == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("width, gap, run, violations, wide_lines", [
    (12, 0.5, 12, 1, 2),
    (12, 0.7, 12, 0, 2),
    (12, 0.5, 8, 0, 2),
    (8, 0.5, 12, 0, 2),
])
def test_metal2_very_wide_pair(tmp_path, width, gap, run, violations, wide_lines):
    shapes = pair((10, 0), width, gap, run, length=20)
    result = figures(write_gds(tmp_path / "m2.gds", shapes))
    assert result["wide_space_violations"] == violations
    assert result["wide_lines"] == wide_lines
    assert result["metal2_wide_space_um"] == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("width, gap, run, violations, wide_lines", [
    (6, 4.0, 60, 1, 2),
    (6, 5.5, 60, 0, 2),
    (4, 4.0, 60, 0, 0),
    (6, 4.0, 40, 0, 2),
])
def test_topmetal2_wide_pair(tmp_path, width, gap, run, violations, wide_lines):
    shapes = pair(TOPMETAL2, width, gap, run, length=80)
    result = figures(write_gds(tmp_path / "tm2.gds", shapes))
    assert result["wide_space_violations"] == violations
    assert result["wide_lines"] == wide_lines
    if violations or gap > 5:
        assert result["topmetal2_wide_space_um"] == pytest.approx(gap, abs=1e-6)


# unreadable input

def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.layout_rules", str(tmp_path / "none.gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "cannot read" in run.stderr


def test_unreadable_inputs_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 20)
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + n_plus(10, 17))
    truncated = tmp_path / "truncated.gds"
    data = (tmp_path / "whole.gds").read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    empty = write_gds(tmp_path / "empty.gds", [((99, 0), (0, 0, 1, 1))])
    # klayout reads this CIF text as a cell core with Metal1
    cif = tmp_path / "cif.gds"
    cif.write_text("DS 1 1 1;\n9 core;\nL 8;\nB 1000 1000 500 500;\nDF;\nE\n")
    cases = [[str(garbled)], [str(truncated)], [str(cif)], [whole, "--cell", "other"], [empty]]
    for argv in cases:
        assert layout_rules.main(argv) == 1, argv
        captured = capsys.readouterr()
        assert captured.out == ""
        assert captured.err.startswith("layout_rules: ")


# the check that CI runs on the drawn core

@pytest.mark.parametrize("shapes, status", [
    (tie(0, 0) + n_plus(10, 17), 0),
    (tie(0, 0) + n_plus(10, 27), 1),
    (tie(0, 0) + n_plus(10, 17) + pair(METAL1, 0.5, 0.25, 2), 0),
    (tie(0, 0) + n_plus(10, 17) + pair(METAL1, 0.5, 0.20, 2), 1),
])
def test_check_fails_on_a_broken_rule(tmp_path, shapes, status):
    path = write_gds(tmp_path / "check.gds", shapes)
    assert layout_rules.main([path]) == 0
    assert layout_rules.main([path, "--check"]) == status
