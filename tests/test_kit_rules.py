# =============================================================================
# test_kit_rules.py  LU.b and wide-metal spacing on small layouts
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from vref import kit_rules

ROOT = Path(__file__).resolve().parent.parent

ACTIV = kit_rules.ACTIV
PSD = kit_rules.PSD
NWELL = kit_rules.NWELL
METAL1 = kit_rules.METALS["Metal1"]
TOPMETAL2 = kit_rules.METALS["TopMetal2"]


# -----------------------------------------------------------------------------
# Layout helpers
# -----------------------------------------------------------------------------
def um(value):
    return round(value * 1000)


def write_gds(path, shapes, child=None):
    """shapes maps (layer, datatype) to boxes (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for x1, y1, x2, y2 in boxes:
            top.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    if child:
        cell = layout.create_cell("CHILD")
        for layer, boxes in child.items():
            index = layout.layer(*layer)
            for x1, y1, x2, y2 in boxes:
                cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(um(100), um(50)))))
    layout.write(str(path))
    return path


def kit_cells(path, placements):
    """Copies cells of the kit's sg13g2_pr library into one top cell, at (x, y) in um."""
    library = db.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                              "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    layout = db.Layout()
    layout.dbu = library.dbu
    top = layout.create_cell("TOP")
    for name, x, y in placements:
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(um(x), um(y)))))
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return {ACTIV: [(x1, y1, x2, y2)]}


def tie(x1, y1, x2, y2):
    return [(x1, y1, x2, y2)], [(x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def latchup_layout(path, nplus_box, tie_box, extra=None):
    activ, psd = tie(*tie_box)
    shapes = {ACTIV: [nplus_box] + activ, PSD: psd}
    for layer, boxes in (extra or {}).items():
        shapes.setdefault(layer, []).extend(boxes)
    return write_gds(path, shapes)


def latchup(path):
    layout, cell = kit_rules.load(path)
    return kit_rules.check_latchup(layout, cell)


def two_lines(layer, width, gap, run, other_width=0.2):
    return {layer: [(0, 0, width, run), (width + gap, 0, width + gap + other_width, run)]}


def spacing(path, shapes):
    write_gds(path, shapes)
    layout, cell = kit_rules.load(path)
    return [v for check in kit_rules.check_metals(layout, cell) for v in check.violations]


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def test_latchup_clean_at_exactly_20um(tmp_path):
    check = latchup(latchup_layout(tmp_path / "a.gds", (0, 0, 2, 2), (20, 0, 21, 2)))
    assert check.error == ""
    assert check.measured == 1
    assert check.violations == []


def test_latchup_reports_area_20p5um_from_tie(tmp_path):
    check = latchup(latchup_layout(tmp_path / "a.gds", (0, 0, 2, 2), (20.5, 0, 21.5, 2)))
    assert len(check.violations) == 1
    violation = check.violations[0]
    assert violation.rule == "LU.b"
    assert violation.x == pytest.approx(0.0)
    assert violation.y in (pytest.approx(0.0), pytest.approx(2.0))
    assert violation.found == pytest.approx(20.5, abs=0.002)


def test_latchup_reach_is_round(tmp_path):
    # A square reach would pass both corners
    near = latchup(latchup_layout(tmp_path / "near.gds", (14.0, 14.0, 15.1, 15.1), (0, 0, 1, 1)))
    far = latchup(latchup_layout(tmp_path / "far.gds", (14.0, 14.0, 15.2, 15.2), (0, 0, 1, 1)))
    assert near.violations == []
    assert len(far.violations) == 1
    assert (far.violations[0].x, far.violations[0].y) == pytest.approx((15.2, 15.2))
    assert far.violations[0].found == pytest.approx(14.2 * 2 ** 0.5, abs=0.002)


def test_latchup_ignores_nplus_in_nwell(tmp_path):
    path = latchup_layout(tmp_path / "a.gds", (40, 0, 42, 2), (0, 0, 1, 2),
                          extra={ACTIV: [(0, 10, 1, 11)], NWELL: [(39, -1, 43, 3)]})
    check = latchup(path)
    assert check.measured == 1
    assert check.violations == []


def test_latchup_fails_without_nplus(tmp_path):
    activ, psd = tie(0, 0, 1, 1)
    check = latchup(write_gds(tmp_path / "a.gds", {ACTIV: activ, PSD: psd}))
    assert "no N+Activ" in check.error


def test_latchup_fails_without_tie(tmp_path):
    check = latchup(write_gds(tmp_path / "a.gds", nplus(0, 0, 2, 2)))
    assert "no substrate tie" in check.error


def test_latchup_on_kit_cells(tmp_path):
    # The npn13G2 collector contact is N+ inside the device's own substrate ring
    npn = latchup(kit_cells(tmp_path / "npn.gds", [("npn13G2", 0, 0)]))
    assert (npn.error, npn.measured, npn.violations) == ("", 1, [])

    alone = latchup(kit_cells(tmp_path / "alone.gds", [("nmosHV", 0, 0)]))
    assert "no substrate tie" in alone.error

    near = latchup(kit_cells(tmp_path / "near.gds", [("nmosHV", 0, 0), ("ptap1", 19.5, 0)]))
    assert near.violations == []

    far = latchup(kit_cells(tmp_path / "far.gds", [("nmosHV", 0, 0), ("ptap1", 21.0, 0)]))
    assert len(far.violations) == 1
    assert far.violations[0].x == pytest.approx(0.0)
    assert far.violations[0].found == pytest.approx(21.0, abs=0.002)


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def test_metal1_clean(tmp_path):
    assert spacing(tmp_path / "a.gds", two_lines(METAL1, 0.31, 0.22, 1.5)) == []


def test_metal1_wide_line_too_close(tmp_path):
    violations = spacing(tmp_path / "a.gds", two_lines(METAL1, 0.31, 0.21, 1.5))
    assert len(violations) == 1
    violation = violations[0]
    assert (violation.rule, violation.layer) == ("M1.e", "Metal1")
    assert (violation.x, violation.y) == pytest.approx((0.415, 0.75))
    assert violation.found == pytest.approx(0.21)


def test_metal1_two_wide_lines_reported_once(tmp_path):
    violations = spacing(tmp_path / "a.gds", two_lines(METAL1, 0.31, 0.21, 1.5, 0.31))
    assert len(violations) == 1
    assert (violations[0].x, violations[0].y) == pytest.approx((0.415, 0.75))


def test_metal1_wide_line_with_narrow_branch_alone_is_clean(tmp_path):
    shapes = {METAL1: [(0, 0, 0.5, 3), (0.5, 1, 3, 1.2), (0, 3, 0.2, 6)]}
    assert spacing(tmp_path / "a.gds", shapes) == []


def test_metal1_line_of_exactly_0p3um_is_not_wide(tmp_path):
    assert spacing(tmp_path / "a.gds", two_lines(METAL1, 0.30, 0.21, 1.5)) == []


def test_metal1_run_of_exactly_1um_does_not_count(tmp_path):
    assert spacing(tmp_path / "a.gds", two_lines(METAL1, 0.31, 0.21, 1.0)) == []
    assert len(spacing(tmp_path / "b.gds", two_lines(METAL1, 0.31, 0.21, 1.001))) == 1


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_upper_metal_wide_line(tmp_path, name):
    layer = kit_rules.METALS[name]
    shapes = {METAL1: [(0, -20, 0.2, -19)]}
    assert spacing(tmp_path / "a.gds", {**shapes, **two_lines(layer, 0.40, 0.24, 1.5)}) == []
    assert spacing(tmp_path / "b.gds", {**shapes, **two_lines(layer, 0.39, 0.23, 1.5)}) == []

    violations = spacing(tmp_path / "c.gds", {**shapes, **two_lines(layer, 0.40, 0.23, 1.5)})
    assert len(violations) == 1
    assert violations[0].rule == f"M{name[-1]}.e"
    assert violations[0].layer == name
    assert (violations[0].x, violations[0].y) == pytest.approx((0.515, 0.75))
    assert violations[0].found == pytest.approx(0.23)


def test_very_wide_lines(tmp_path):
    assert spacing(tmp_path / "a.gds", two_lines(METAL1, 10.5, 0.6, 10.5, 10.5)) == []

    violations = spacing(tmp_path / "b.gds", two_lines(METAL1, 10.5, 0.55, 10.5, 10.5))
    assert len(violations) == 1
    assert violations[0].rule == "M1.f"
    assert (violations[0].x, violations[0].y) == pytest.approx((10.775, 5.25))
    assert violations[0].found == pytest.approx(0.55)


def test_very_wide_lines_need_a_run_above_10um(tmp_path):
    assert spacing(tmp_path / "a.gds", two_lines(METAL1, 10.5, 0.55, 10.0, 10.5)) == []


def test_topmetal2(tmp_path):
    shapes = {METAL1: [(0, -20, 0.2, -19)]}
    clean = spacing(tmp_path / "a.gds", {**shapes, **two_lines(TOPMETAL2, 6, 5.0, 60, 6)})
    assert clean == []

    violations = spacing(tmp_path / "b.gds", {**shapes, **two_lines(TOPMETAL2, 6, 4.9, 60, 6)})
    assert len(violations) == 1
    assert violations[0].rule == "TM2.bR"
    assert (violations[0].x, violations[0].y) == pytest.approx((8.45, 30.0))
    assert violations[0].found == pytest.approx(4.9)


def test_topmetal2_inside_inductor_is_exempt(tmp_path):
    shapes = {METAL1: [(0, -20, 0.2, -19)], kit_rules.IND: [(-1, -1, 18, 61)]}
    assert spacing(tmp_path / "a.gds", {**shapes, **two_lines(TOPMETAL2, 6, 4.9, 60, 6)}) == []


def test_violation_inside_a_child_cell(tmp_path):
    path = write_gds(tmp_path / "b.gds", {}, child=two_lines(METAL1, 0.31, 0.21, 1.5))
    layout, cell = kit_rules.load(path)
    violations = [v for c in kit_rules.check_metals(layout, cell) for v in c.violations]
    assert len(violations) == 1
    assert (violations[0].x, violations[0].y) == pytest.approx((100.415, 50.75))


# -----------------------------------------------------------------------------
# Whole runs and failures
# -----------------------------------------------------------------------------
def clean_core(path):
    return latchup_layout(path, (0, 0, 2, 2), (5, 0, 6, 2),
                          extra={METAL1: [(0, 0, 0.5, 2), (1.0, 0, 1.2, 2)]})


def test_clean_layout_passes(tmp_path, capsys):
    assert kit_rules.main([str(clean_core(tmp_path / "core.gds"))]) == 0
    out = capsys.readouterr().out
    assert "no TopMetal2, nothing to judge" in out
    assert out.strip().splitlines()[-1] == "kit_rules: 0 violations in 2 checks"


def test_violation_fails_the_run(tmp_path, capsys):
    path = write_gds(tmp_path / "core.gds", {
        ACTIV: [(0, 0, 2, 2), (20.5, 0, 21.5, 2)],
        PSD: [(20.47, -0.03, 21.53, 2.03)],
        METAL1: [(0, 0, 0.5, 2)],
    })
    assert kit_rules.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "LU.b" in out
    assert out.strip().splitlines()[-1] == "kit_rules: 1 violations in 2 checks"


def test_command_line(tmp_path):
    path = clean_core(tmp_path / "core.gds")
    result = subprocess.run([sys.executable, "-m", "vref.kit_rules", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "kit_rules: 0 violations in 2 checks"


def test_missing_file_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) != 0
    assert "no GDS" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert kit_rules.main([str(path)]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert kit_rules.main([str(path)]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_no_shapes_on_the_layers_read_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "text.gds", {(63, 0): [(0, 0, 1, 1)]})
    assert kit_rules.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL no N+Activ" in out
    assert "FAIL no shapes on Metal1 to Metal5" in out


def test_nplus_without_tie_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "core.gds", {**nplus(0, 0, 2, 2), METAL1: [(0, 0, 0.5, 2)]})
    assert kit_rules.main([str(path)]) == 1
    assert "no substrate tie" in capsys.readouterr().out


def test_several_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("ONE")
    layout.create_cell("TWO")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert kit_rules.main([str(path)]) != 0
    assert "several top cells" in capsys.readouterr().err
