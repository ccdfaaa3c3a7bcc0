import klayout.db as db
import pytest

from layout import rules

ACTIV, PSD, CONT, NWELL, GATPOLY = (1, 0), (14, 0), (6, 0), (31, 0), (5, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, boxes, cell="top"):
    """boxes: [(layer, x0, y0, x1, y1)] in um. Every layout also gets Metal1 and an N well tap far away."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    scraps = [(METAL1, 500, 500, 501, 501), (ACTIV, 500, 500, 501, 501), (NWELL, 499, 499, 502, 502)]
    for layer, *corners in [*boxes, *scraps]:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


def result(path, name):
    return next(r for r in rules.check(path) if r.rule.startswith(name))


# LU.b

def test_lu_b_near_tie_passes(tmp_path):
    found = result(write(tmp_path / "a.gds", tie(0, 0) + nplus(15, 0)), "LU.b")
    assert found.passed
    assert found.value == pytest.approx(15.0, abs=0.05)


def test_lu_b_far_from_tie_fails(tmp_path):
    found = result(write(tmp_path / "a.gds", tie(0, 0) + nplus(24, 0)), "LU.b")
    assert not found.passed
    assert found.value == pytest.approx(24.0, abs=0.05)


def test_lu_b_distance_is_euclidean(tmp_path):
    # the far corner lies 14 um from the tie on both axes: 19.8 um, where a sum of axes gives 28
    found = result(write(tmp_path / "a.gds", tie(0, 0) + nplus(14, 14)), "LU.b")
    assert found.passed
    assert found.value == pytest.approx(14.0 * 2 ** 0.5, abs=0.05)


def test_lu_b_diagonal_beyond_limit_fails(tmp_path):
    # 17 um on both axes is 24 um, within 20 on each axis alone
    found = result(write(tmp_path / "a.gds", tie(0, 0) + nplus(17, 17)), "LU.b")
    assert not found.passed


@pytest.mark.parametrize("order", [(6, 30), (30, 6)])
def test_lu_b_reports_farthest_in_either_order(tmp_path, order):
    near, far = order
    boxes = tie(0, 0) + nplus(near, 0) + nplus(0, far)
    found = result(write(tmp_path / "a.gds", boxes), "LU.b")
    assert found.value == pytest.approx(max(order), abs=0.05)
    assert len(found.violations) == 1


def test_lu_b_ignores_n_plus_inside_a_well(tmp_path):
    boxes = tie(0, 0) + nplus(40, 0) + [(NWELL, 39, -1, 42, 2)]
    assert result(write(tmp_path / "a.gds", boxes), "LU.b").passed


def test_lu_b_needs_a_contacted_tie(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1)] + nplus(5, 0)
    found = result(write(tmp_path / "a.gds", boxes), "LU.b")
    assert not found.passed


def test_lu_b_does_not_count_a_gated_p_plus_as_tie(tmp_path):
    boxes = tie(0, 0) + [(GATPOLY, 0.4, -0.2, 0.6, 1.2)] + nplus(5, 0)
    assert not result(write(tmp_path / "a.gds", boxes), "LU.b").passed


# wide-metal spacing

def lines(layer, wide, narrow, space, run, length=5.0):
    """A line of width wide and, above it, a line of width narrow that overlaps it over run."""
    return [(layer, 0, 0, length, wide), (layer, length - run, wide + space, 2 * length - run, wide + space + narrow)]


def test_metal1_wide_line_too_close_fails(tmp_path):
    found = result(write(tmp_path / "a.gds", lines(METAL1, 0.5, 0.16, 0.20, 3.0)), "Metal1 wider than 0.3")
    assert not found.passed
    assert found.value == pytest.approx(0.20, abs=0.002)


def test_metal1_wide_line_spaced_passes(tmp_path):
    found = result(write(tmp_path / "a.gds", lines(METAL1, 0.5, 0.16, 0.23, 3.0)), "Metal1 wider than 0.3")
    assert found.passed
    assert found.value == pytest.approx(0.23, abs=0.002)


def test_metal1_short_run_passes(tmp_path):
    found = result(write(tmp_path / "a.gds", lines(METAL1, 0.5, 0.16, 0.20, 0.8)), "Metal1 wider than 0.3")
    assert found.passed


def test_metal1_narrow_lines_are_not_wide(tmp_path):
    found = result(write(tmp_path / "a.gds", lines(METAL1, 0.3, 0.16, 0.20, 3.0)), "Metal1 wider than 0.3")
    assert found.passed


def test_metal2_keeps_its_own_width_and_space(tmp_path):
    # 0.23 um keeps Metal1's rule but not Metal2's, and a 0.35 um line is wide on Metal1 only
    assert not result(write(tmp_path / "a.gds", lines(METAL2, 0.5, 0.2, 0.23, 3.0)), "Metal2 wider than 0.39").passed
    assert result(write(tmp_path / "b.gds", lines(METAL2, 0.5, 0.2, 0.25, 3.0)), "Metal2 wider than 0.39").passed
    assert result(write(tmp_path / "c.gds", lines(METAL2, 0.35, 0.2, 0.22, 3.0)), "Metal2 wider than 0.39").passed


def test_notch_beside_a_wide_line_counts(tmp_path):
    # one polygon: a wide bar with a narrow arm folded back beside it
    boxes = [(METAL2, 0, 0, 5, 0.6), (METAL2, 4.8, 0, 5, 1.2), (METAL2, 1, 0.8, 5, 1.0)]
    assert not result(write(tmp_path / "a.gds", boxes), "Metal2 wider than 0.39").passed


@pytest.mark.parametrize("order", [(0.20, 0.21), (0.21, 0.20)])
def test_smallest_space_in_either_order(tmp_path, order):
    first, second = order
    boxes = lines(METAL1, 0.5, 0.16, first, 3.0) + [(layer, x0 + 20, y0, x1 + 20, y1)
                                                   for layer, x0, y0, x1, y1 in lines(METAL1, 0.5, 0.16, second, 3.0)]
    found = result(write(tmp_path / "a.gds", boxes), "Metal1 wider than 0.3")
    assert found.value == pytest.approx(0.20, abs=0.002)
    assert len(found.violations) == 2


def test_very_wide_metal3_needs_0p6(tmp_path):
    boxes = [(METAL3, 0, 0, 12, 12), (METAL3, 0, 12.5, 12, 24)]
    assert not result(write(tmp_path / "a.gds", boxes), "Metal3 wider than 10").passed
    assert result(write(tmp_path / "b.gds", boxes), "Metal3 wider than 0.39").passed
    boxes = [(METAL3, 0, 0, 12, 12), (METAL3, 0, 12.65, 12, 24)]
    assert result(write(tmp_path / "c.gds", boxes), "Metal3 wider than 10").passed


def test_topmetal2_wide_long_lines(tmp_path):
    def pair(space, length):
        return [(TOPMETAL2, 0, 0, length, 6), (TOPMETAL2, 0, 6 + space, length, 12 + space)]
    assert not result(write(tmp_path / "a.gds", pair(4.0, 60)), "TopMetal2").passed
    assert result(write(tmp_path / "b.gds", pair(5.2, 60)), "TopMetal2").passed
    assert result(write(tmp_path / "c.gds", pair(4.0, 40)), "TopMetal2").passed


# inputs that can't be measured

def test_main_fails_on_violation(tmp_path, capsys):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(24, 0))
    assert rules.main([str(path)]) == 1
    assert "LU.b" in capsys.readouterr().out


def test_main_passes_clean_layout(tmp_path, capsys):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(10, 0) + lines(METAL2, 0.5, 0.2, 0.3, 3.0))
    assert rules.main([str(path)]) == 0
    assert "farthest N+ 10.00 um" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert rules.main([str(path)]) != 0


def test_missing_layer_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "a.gds"))
    assert rules.main([str(tmp_path / "a.gds")]) != 0


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0))
    assert rules.main([str(path), "--cell", "other"]) != 0
