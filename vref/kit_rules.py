# =============================================================================
# kit_rules.py  Own measurement of LU.b and wide-metal spacing
# =============================================================================
"""Two layout rules of "SG13G2 Layout Rules" (IHP SG13G2 Open Source Layout
Rules, Rev. 0.4), measured on the flattened GDS with klayout.db.

LU.b (section 7.2.2, Additional Rules for Substrate and NWell Ties): every
portion of N+Activ inside PWell lies within 20 um of a pSD-PWell tie. The
derived layers follow section 4.2 (Special Layer Configuration):

    PWell           NOT (NWell OR PWell:block) OR PWell:drawing
    nSD             NOT (pSD OR nSD:block) OR nSD:drawing
    N+Activ         Activ AND nSD
    substrate tie   (Activ AND pSD) inside PWell

The kit's npn13G2 draws its collector contact as N+Activ in PWell and its own
pSD ring as a substrate tie. nmosHV draws N+Activ with no tie, and ptap1 is a
tie alone.

Wide-metal spacing (sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25
TopMetal2): the space beside a line wider than the width limit, over a
parallel run longer than the run limit, is at least the listed space.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV        = (1, 0)
NSD          = (7, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
IND          = (27, 0)
NWELL        = (31, 0)
PWELL        = (46, 0)
PWELL_BLOCK  = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# -----------------------------------------------------------------------------
# Rule values (um)
# -----------------------------------------------------------------------------
LATCHUP_REACH = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float    # a line is wide when wider than this
    run: float      # parallel run must be longer than this
    space: float    # minimum space beside the wide line


SPACING_RULES = [
    #           name      layer        width  run   space
    SpacingRule("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    SpacingRule("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    SpacingRule("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    SpacingRule("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    SpacingRule("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    SpacingRule("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    SpacingRule("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    SpacingRule("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    SpacingRule("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    SpacingRule("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    SpacingRule("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
]

# The reach of a tie is its Minkowski sum with a polygon whose vertices lie
# on the 20 um circle. A 16-gon (edges up to 0.38 um inside the circle) clears
# most N+ quickly. What it leaves is judged again against the nearby ties
# with a 512-gon, whose edges fall less than 0.4 nm inside the circle, below
# the 1 nm database grid.
COARSE_POINTS = 16
FINE_POINTS   = 512


class KitRulesError(Exception):
    """The layout cannot be measured."""


@dataclass
class Violation:
    rule: str
    layer: str
    x: float        # um
    y: float        # um
    found: float    # distance or space found, um
    limit: float    # um


@dataclass
class Check:
    rule: str
    layer: str
    measured: int = 0           # N+ areas or wide lines looked at
    violations: list = field(default_factory=list)
    note: str = ""
    error: str = ""

    @property
    def judged(self):
        return self.measured > 0 and not self.error


@dataclass
class Report:
    path: str
    top: str
    checks: list

    @property
    def violations(self):
        return [v for check in self.checks for v in check.violations]

    @property
    def errors(self):
        return [check for check in self.checks if check.error]

    @property
    def passed(self):
        return not self.errors and not self.violations


# -----------------------------------------------------------------------------
# Layout loading
# -----------------------------------------------------------------------------
def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise KitRulesError(f"no GDS at {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRulesError(f"cannot read {path}: {error}") from None

    if top is not None:
        if not layout.has_cell(top):
            raise KitRulesError(f"{path} has no cell {top}")
        return layout, layout.cell(top)

    tops = list(layout.top_cells())
    if not tops:
        raise KitRulesError(f"{path} contains no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise KitRulesError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def segment_distance(point, edge):
    px, py = point
    ax, ay = edge.p1.x, edge.p1.y
    bx, by = edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else ((px - ax) * dx + (py - ay) * dy) / length2
    t = min(1.0, max(0.0, t))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def distance_to_ties(point, ties):
    best = math.inf
    for polygon in ties.each():
        if polygon.inside(db.Point(*point)):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, segment_distance(point, edge))
    return best


def farthest_point(piece, ties):
    candidates = [(p.x, p.y) for p in piece.each_point_hull()]
    center = piece.bbox().center()
    if piece.inside(center):
        candidates.append((center.x, center.y))
    scored = [(distance_to_ties(c, ties), c) for c in candidates]
    return max(scored)


def circle(radius, points):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def latchup_layers(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    pwell_drawn = region(layout, cell, PWELL)
    not_pwell = nwell + region(layout, cell, PWELL_BLOCK)
    nsd_drawn = region(layout, cell, NSD)
    not_nsd = psd + region(layout, cell, NSD_BLOCK)

    nplus = (activ - not_nsd) + (activ & nsd_drawn)
    nplus = (nplus - not_pwell) + (nplus & pwell_drawn)
    pplus = activ & psd
    ties = (pplus - not_pwell) + (pplus & pwell_drawn)
    return nplus.merged(), ties.merged()


def check_latchup(layout, cell):
    check = Check("LU.b", "N+Activ in PWell")
    nplus, ties = latchup_layers(layout, cell)
    check.measured = nplus.count()

    if nplus.is_empty():
        check.error = "no N+Activ in PWell (Activ without pSD, outside NWell)"
        return check
    if ties.is_empty():
        check.error = f"{nplus.count()} N+ areas but no substrate tie (Activ with pSD, outside NWell)"
        return check

    dbu = layout.dbu
    reach = round(LATCHUP_REACH / dbu)
    left = nplus - ties.minkowski_sum(circle(reach, COARSE_POINTS))

    uncovered = db.Region()
    fine = circle(reach, FINE_POINTS)
    for piece in left.merged().each():
        near = ties.interacting(db.Region(piece.bbox().enlarged(reach, reach)))
        uncovered += db.Region(piece) - near.minkowski_sum(fine)

    for piece in uncovered.merged().each():
        distance, (x, y) = farthest_point(piece, ties)
        check.violations.append(Violation(
            "LU.b", "N+Activ", x * dbu, y * dbu, distance * dbu, LATCHUP_REACH))
    return check


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def edge_key(edge):
    return frozenset([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])


def check_spacing(layout, cell, rule, metal, exclude=None):
    check = Check(rule.name, rule.layer)
    if metal.is_empty():
        check.note = f"no {rule.layer}, nothing to judge"
        return check

    dbu = layout.dbu
    half_width = round(rule.width / dbu) // 2
    run = round(rule.run / dbu)
    space = round(rule.space / dbu)

    # Wide parts are what survives shrinking by half the width limit and
    # growing back, so a line of exactly the limit is not wide.
    candidates = metal if exclude is None else metal - exclude
    wide = candidates.sized(-half_width).sized(half_width).merged()
    check.measured = wide.count()
    if wide.is_empty():
        check.note = f"no {rule.layer} line wider than {rule.width:g} um"
        return check

    # A run of exactly the limit does not count, hence the extra database unit.
    # Shielding is off because the edges of a wide line coincide with its own
    # metal edges, and with shielding on those hide a wide neighbour.
    pairs = metal.separation_check(
        wide, space, False, db.Metrics.Euclidian, None, run + 1, None, False)

    seen = set()
    for pair in pairs.each():
        key = frozenset([edge_key(pair.first), edge_key(pair.second)])
        if key in seen:
            continue
        seen.add(key)
        center = pair.bbox().center()
        check.violations.append(Violation(
            rule.name, rule.layer, center.x * dbu, center.y * dbu,
            pair.distance() * dbu, rule.space))
    return check


def check_metals(layout, cell):
    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    inductor = region(layout, cell, IND)

    checks = []
    for rule in SPACING_RULES:
        # TopMetal2 inside IND is exempt, after note 1 of section 5.25.
        exclude = inductor if rule.layer == "TopMetal2" else None
        checks.append(check_spacing(layout, cell, rule, metals[rule.layer], exclude))

    lower = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    if all(metals[name].is_empty() for name in lower):
        checks.append(Check("M*.e/f", "Metal1-5", error="no shapes on Metal1 to Metal5"))
    return checks


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def measure(path, top=None):
    layout, cell = load(path, top)
    checks = [check_latchup(layout, cell)] + check_metals(layout, cell)
    return Report(str(path), cell.name, checks)


def format_report(report):
    lines = [f"kit_rules: {report.path} cell {report.top}", ""]
    lines.append(f"{'rule':<8} {'layer':<18} {'measured':>8} {'viol.':>6}  remark")
    for check in report.checks:
        remark = f"FAIL {check.error}" if check.error else check.note
        lines.append(f"{check.rule:<8} {check.layer:<18} {check.measured:>8} "
                     f"{len(check.violations):>6}  {remark}")

    if report.violations:
        lines += ["", f"{'rule':<8} {'layer':<10} {'x um':>10} {'y um':>10} "
                      f"{'found um':>9} {'limit um':>9}"]
        for v in report.violations:
            lines.append(f"{v.rule:<8} {v.layer:<10} {v.x:>10.3f} {v.y:>10.3f} "
                         f"{v.found:>9.3f} {v.limit:>9.3f}")

    judged = sum(1 for check in report.checks if check.judged)
    lines.append("")
    if report.errors:
        lines.append(f"kit_rules: FAIL, {len(report.errors)} checks could not run")
    lines.append(f"kit_rules: {len(report.violations)} violations in {judged} checks")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m vref.kit_rules",
        description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        report = measure(args.gds, args.top)
    except KitRulesError as error:
        print(f"kit_rules: FAIL, {error}", file=sys.stderr)
        return 2

    print(format_report(report))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
