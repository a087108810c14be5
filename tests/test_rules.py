# Layout rule script tests
import math
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import rules  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# SG13G2 Layout Rules, section 2 (GDS layer and datatype)
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21),
    "cont": (6, 0), "thick_gate_ox": (44, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0), "ind": (27, 0),
}


@pytest.fixture(scope="module")
def table():
    return rules.read_layer_table(rules.KIT_LAYERS)


def draw(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for key, box in shapes:
        top.shapes(layout.layer(*LAYERS[key])).insert(db.DBox(*box))
    path = os.path.join(str(folder), f"{name}.gds")
    layout.write(path)
    return path


def tie(x, y, contact=True):
    shapes = [("activ", (x, y, x + 2, y + 2)), ("psd", (x - 0.2, y - 0.2, x + 2.2, y + 2.2))]
    if contact:
        shapes.append(("cont", (x + 0.92, y + 0.92, x + 1.08, y + 1.08)))
    return shapes


def run(table, folder, name, shapes):
    return rules.check_file(draw(folder, name, shapes), table)


def only(violations, rule):
    return [violation for violation in violations if violation.rule == rule]


# Layer table

def test_kit_table_matches_layout_rules(table):
    for key, source in table.items():
        assert source == LAYERS[key], key


def test_missing_layer_table_fails(capsys, tmp_path):
    path = draw(tmp_path, "clean", tie(0, 0))
    assert rules.main(["rules.py", "--layers", os.path.join(CASES, "no_such_table.lyp"), path]) == 2
    assert "layer table" in capsys.readouterr().err


def test_table_without_contact_layer_fails(capsys, tmp_path):
    path = draw(tmp_path, "clean", tie(0, 0))
    assert rules.main(["rules.py", "--layers", os.path.join(CASES, "rules_no_cont.lyp"), path]) == 2
    assert "Cont.drawing" in capsys.readouterr().err


# LU.b, N+ beside one tie (the tie spans x = 0 to 2 um)

def test_nplus_at_19_um_passes(table, tmp_path):
    # Draw thick gate oxide over everything, as over the project's hv devices, since it must not change the result.
    shapes = tie(0, 0) + [("activ", (5, 0, 21, 2)), ("thick_gate_ox", (-5, -5, 30, 7))]
    assert only(run(table, tmp_path, "lu_19", shapes), "LU.b") == []


def test_nplus_at_20_um_passes(table, tmp_path):
    assert only(run(table, tmp_path, "lu_20", tie(0, 0) + [("activ", (5, 0, 22, 2))]), "LU.b") == []


def test_nplus_at_21_um_fails(table, tmp_path):
    found = only(run(table, tmp_path, "lu_21", tie(0, 0) + [("activ", (5, 0, 23, 2))]), "LU.b")
    assert len(found) == 1
    assert found[0].value == pytest.approx(21.0, abs=0.02)
    assert found[0].x == pytest.approx(23.0, abs=0.05)
    assert found[0].limit == 20.0


def test_nplus_left_of_tie_fails(table, tmp_path):
    found = only(run(table, tmp_path, "lu_left", tie(0, 0) + [("activ", (-21.5, 0, -5, 2))]), "LU.b")
    assert len(found) == 1
    assert found[0].value == pytest.approx(21.5, abs=0.02)
    assert found[0].x == pytest.approx(-21.5, abs=0.05)


def test_diagonal_distance_is_euclidean(table, tmp_path):
    # A corner 14 um off in x and y lies 19.8 um away, and 15 um off lies 21.2 um away.
    assert only(run(table, tmp_path, "lu_diag_14", tie(0, 0) + [("activ", (10, 10, 16, 16))]), "LU.b") == []
    found = only(run(table, tmp_path, "lu_diag_15", tie(0, 0) + [("activ", (10, 10, 17, 17))]), "LU.b")
    assert len(found) == 1
    assert found[0].value == pytest.approx(15 * math.sqrt(2), abs=0.02)


def test_distance_at_22_degrees_is_euclidean(table, tmp_path):
    # The kit's octagon reaches 21.6 um in this direction, and an octagon inscribed in the circle only 18.5 um.
    near = [("activ", (12, 4, 20.015, 9.465))]
    assert only(run(table, tmp_path, "lu_22_near", tie(0, 0) + near), "LU.b") == []
    far = [("activ", (12, 4, 21.405, 10.04))]
    found = only(run(table, tmp_path, "lu_22_far", tie(0, 0) + far), "LU.b")
    assert len(found) == 1
    assert found[0].value == pytest.approx(math.hypot(19.405, 8.04), abs=0.02)


def test_tie_in_nwell_does_not_count(table, tmp_path):
    shapes = tie(0, 0) + [("activ", (5, 0, 21, 2)), ("nwell", (-1, -1, 3, 3))]
    found = only(run(table, tmp_path, "lu_nwell_tie", shapes), "LU.b")
    assert len(found) == 1
    assert math.isinf(found[0].value)


def test_tie_without_contact_does_not_count(table, tmp_path):
    found = only(run(table, tmp_path, "lu_no_cont", tie(0, 0, contact=False) + [("activ", (5, 0, 21, 2))]), "LU.b")
    assert len(found) == 1


def test_tie_without_psd_is_nplus(table, tmp_path):
    shapes = [("activ", (0, 0, 2, 2)), ("cont", (0.92, 0.92, 1.08, 1.08)), ("activ", (5, 0, 21, 2))]
    found = only(run(table, tmp_path, "lu_no_psd", shapes), "LU.b")
    assert len(found) == 2
    assert all(math.isinf(violation.value) for violation in found)


def test_nplus_inside_nwell_is_not_checked(table, tmp_path):
    shapes = tie(0, 0) + [("activ", (30, 0, 32, 2)), ("nwell", (29, -1, 33, 3))]
    assert only(run(table, tmp_path, "lu_ntap", shapes), "LU.b") == []


def test_nplus_under_pwell_block_is_not_checked(table, tmp_path):
    shapes = tie(0, 0) + [("activ", (30, 0, 32, 2)), ("pwell_block", (29, -1, 33, 3))]
    assert only(run(table, tmp_path, "lu_pwell_block", shapes), "LU.b") == []


@pytest.mark.parametrize("left, right", [(25, 30), (30, 25)])
def test_latchup_worst_in_both_orders(table, tmp_path, left, right):
    shapes = tie(0, 0) + [("activ", (-left, 0, -5, 2)), ("activ", (7, 0, 2 + right, 2))]
    found = only(run(table, tmp_path, f"lu_{left}_{right}", shapes), "LU.b")
    assert sorted(round(violation.value, 1) for violation in found) == [25.0, 30.0]
    worst = rules.worst(found)
    assert worst.value == pytest.approx(30.0, abs=0.02)
    assert (worst.x < 0) == (left > right)


# Wide-line spacing, Metal1

def test_metal1_021_beside_wide_line_fails(table, tmp_path):
    shapes = [("Metal1", (0, 0, 0.35, 5)), ("Metal1", (0.56, 0, 0.76, 5))]
    found = only(run(table, tmp_path, "m1_021", shapes), "M1.e")
    assert len(found) == 1
    assert found[0].value == pytest.approx(0.21, abs=1e-6)
    assert found[0].run == pytest.approx(5.0, abs=1e-6)
    assert found[0].x == pytest.approx(0.455, abs=1e-6)
    assert found[0].limit == 0.22


def test_metal1_023_beside_wide_line_passes(table, tmp_path):
    shapes = [("Metal1", (0, 0, 0.35, 5)), ("Metal1", (0.58, 0, 0.78, 5))]
    assert run(table, tmp_path, "m1_023", shapes) == []


def test_metal1_narrow_line_does_not_trigger(table, tmp_path):
    shapes = [("Metal1", (0, 0, 0.25, 5)), ("Metal1", (0.46, 0, 0.66, 5))]
    assert run(table, tmp_path, "m1_narrow", shapes) == []


def test_metal1_line_of_exactly_03_is_not_wide(table, tmp_path):
    shapes = [("Metal1", (0, 0, 0.30, 5)), ("Metal1", (0.51, 0, 0.71, 5))]
    assert run(table, tmp_path, "m1_exact", shapes) == []


def test_metal1_run_of_1_um_passes_and_12_fails(table, tmp_path):
    short = [("Metal1", (0, 0, 0.35, 5)), ("Metal1", (0.56, 2, 0.76, 3))]
    assert run(table, tmp_path, "m1_run_10", short) == []
    longer = [("Metal1", (0, 0, 0.35, 5)), ("Metal1", (0.56, 2, 0.76, 3.2))]
    found = only(run(table, tmp_path, "m1_run_12", longer), "M1.e")
    assert len(found) == 1
    assert found[0].run == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("left, right", [(0.19, 0.21), (0.21, 0.19)])
def test_spacing_worst_in_both_orders(table, tmp_path, left, right):
    shapes = [("Metal1", (0, 0, 0.4, 5)), ("Metal1", (-left - 0.2, 0, -left, 5)),
              ("Metal1", (0.4 + right, 0, 0.6 + right, 5))]
    found = only(run(table, tmp_path, f"m1_{left}_{right}", shapes), "M1.e")
    assert sorted(round(violation.value, 3) for violation in found) == [0.19, 0.21]
    worst = rules.worst(found)
    assert worst.value == pytest.approx(0.19, abs=1e-6)
    assert (worst.x < 0) == (left < right)


# Wide-line spacing, Metal2 to Metal5

def test_metal2_05_beside_12_um_line_fails(table, tmp_path):
    shapes = [("Metal2", (0, 0, 12, 12)), ("Metal2", (12.5, 0, 12.7, 12))]
    found = run(table, tmp_path, "m2_05", shapes)
    assert [violation.rule for violation in found] == ["M2.f"]
    assert found[0].value == pytest.approx(0.5, abs=1e-6)
    assert found[0].run == pytest.approx(12.0, abs=1e-6)
    assert found[0].limit == 0.6


def test_metal2_07_beside_12_um_line_passes(table, tmp_path):
    shapes = [("Metal2", (0, 0, 12, 12)), ("Metal2", (12.7, 0, 12.9, 12))]
    assert run(table, tmp_path, "m2_07", shapes) == []


def test_metal2_run_of_9_um_passes(table, tmp_path):
    shapes = [("Metal2", (0, 0, 12, 12)), ("Metal2", (12.5, 0, 12.7, 9))]
    assert run(table, tmp_path, "m2_run_9", shapes) == []


def test_metal2_width_of_9_um_passes(table, tmp_path):
    shapes = [("Metal2", (0, 0, 9, 12)), ("Metal2", (9.5, 0, 9.7, 12))]
    assert run(table, tmp_path, "m2_width_9", shapes) == []


def test_metal2_022_beside_wide_line_fails(table, tmp_path):
    shapes = [("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0.72, 0, 0.92, 5))]
    found = run(table, tmp_path, "m2_022", shapes)
    assert [violation.rule for violation in found] == ["M2.e"]
    assert found[0].value == pytest.approx(0.22, abs=1e-6)
    assert found[0].limit == 0.24
    passing = [("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0.75, 0, 0.95, 5))]
    assert run(table, tmp_path, "m2_025", passing) == []


def test_metal2_narrow_line_does_not_trigger(table, tmp_path):
    shapes = [("Metal2", (0, 0, 0.38, 5)), ("Metal2", (0.6, 0, 0.8, 5))]
    assert run(table, tmp_path, "m2_narrow", shapes) == []


@pytest.mark.parametrize("number", [3, 4, 5])
def test_upper_metals_05_beside_12_um_line_fail(table, tmp_path, number):
    shapes = [(f"Metal{number}", (0, 0, 12, 12)), (f"Metal{number}", (12.5, 0, 12.7, 12))]
    found = run(table, tmp_path, f"m{number}_05", shapes)
    assert [(violation.rule, violation.layer) for violation in found] == [(f"M{number}.f", f"Metal{number}")]


# Wide-line spacing, TopMetal2

def test_topmetal2_4_um_beside_wide_line_fails(table, tmp_path):
    shapes = [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 0, 12, 60))]
    found = run(table, tmp_path, "tm2_4", shapes)
    assert [violation.rule for violation in found] == ["TM2.bR"]
    assert found[0].value == pytest.approx(4.0, abs=1e-6)
    assert found[0].run == pytest.approx(60.0, abs=1e-6)
    assert found[0].limit == 5.0


def test_topmetal2_55_um_passes(table, tmp_path):
    shapes = [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (11.5, 0, 13.5, 60))]
    assert run(table, tmp_path, "tm2_55", shapes) == []


def test_topmetal2_run_of_40_um_passes(table, tmp_path):
    shapes = [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 0, 12, 40))]
    assert run(table, tmp_path, "tm2_run_40", shapes) == []


def test_topmetal2_narrow_line_does_not_trigger(table, tmp_path):
    shapes = [("TopMetal2", (0, 0, 4.5, 60)), ("TopMetal2", (8.5, 0, 10.5, 60))]
    assert run(table, tmp_path, "tm2_narrow", shapes) == []


def test_topmetal2_in_inductor_is_not_wide(table, tmp_path):
    shapes = [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 0, 12, 60)), ("ind", (-1, -1, 7, 61))]
    assert run(table, tmp_path, "tm2_ind", shapes) == []


# Unreadable input

def test_missing_gds_fails(table, tmp_path):
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check_file(os.path.join(str(tmp_path), "chop_in.gds"), table)


def test_empty_gds_fails(table, tmp_path):
    path = os.path.join(str(tmp_path), "empty.gds")
    open(path, "wb").close()
    with pytest.raises(rules.RuleError, match="empty"):
        rules.check_file(path, table)


def test_truncated_gds_fails(table, tmp_path):
    path = draw(tmp_path, "whole", tie(0, 0) + [("activ", (5, 0, 21, 2))])
    with open(path, "rb") as handle:
        data = handle.read()
    truncated = os.path.join(str(tmp_path), "truncated.gds")
    with open(truncated, "wb") as handle:
        handle.write(data[:len(data) // 2])
    with pytest.raises(rules.RuleError, match="unreadable"):
        rules.check_file(truncated, table)


def test_text_file_fails(table, tmp_path):
    path = os.path.join(str(tmp_path), "text.gds")
    with open(path, "w") as handle:
        handle.write("HEADER 600\nBGNLIB\n")
    with pytest.raises(rules.RuleError, match="unreadable"):
        rules.check_file(path, table)


def test_gds_without_checked_shapes_fails(table, tmp_path):
    path = draw(tmp_path, "blank", [])
    with pytest.raises(rules.RuleError, match="no shape"):
        rules.check_file(path, table)


def test_two_top_cells_fail(table, tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = os.path.join(str(tmp_path), "chop_in.gds")
    layout.write(path)
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.check_file(path, table)


def test_top_cell_named_after_file_is_used(table, tmp_path):
    layout = db.Layout()
    layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    cell = layout.create_cell("chop_in")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 350, 5000))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(560, 0, 760, 5000))
    path = os.path.join(str(tmp_path), "chop_in.gds")
    layout.write(path)
    assert [violation.rule for violation in rules.check_file(path, table)] == ["M1.e"]


# Exit codes

def test_main_exit_codes(capsys, tmp_path):
    clean = draw(tmp_path, "clean", tie(0, 0) + [("activ", (5, 0, 21, 2))])
    failing = draw(tmp_path, "failing", [("Metal1", (0, 0, 0.35, 5)), ("Metal1", (0.56, 0, 0.76, 5))])
    missing = os.path.join(str(tmp_path), "missing.gds")

    assert rules.main(["rules.py", clean]) == 0
    assert "PASS" in capsys.readouterr().out
    assert rules.main(["rules.py", clean, failing]) == 1
    assert "M1.e" in capsys.readouterr().out
    assert rules.main(["rules.py", clean, missing]) == 2
    assert "not checked" in capsys.readouterr().out
