#!/usr/bin/env python3
# =============================================================================
# vref_startup.py  Layout of the start-up, brown-out and READY block
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402
from kit import db, draw_group, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICK_OXIDE  # noqa: E402

OUTPUT = Path("build/gds/vref_startup.gds")

TOP_METAL1 = (126, 0)

# -----------------------------------------------------------------------------
# Resistor chains
# -----------------------------------------------------------------------------
# Equal straight segments side by side at one pitch, joined in Metal1 at
# alternate ends. A node is tapped below its joint or free end, and a drop
# from a top end passes down over its own chain. The PCells draw EXTBlock
# and nSD themselves, and LVS reads this GDS, so neither layer is added.
#   name      material  l (um)  segments and nodes                                   phase
CHAINS = [
    ("stretch", "rppd",  120.0, 19, {0: "ok", 16: "tm", 19: "tm"},                           0),
    ("pull_up", "rhigh", 100.0, 28, {0: "vdd", 28: "enable"},                                1),
    ("emitter", "rhigh", 120.0, 21, {0: "e2", 3: "et", 21: "vss"},                           0),
    ("divider", "rhigh", 120.0, 64, {0: "vdd", 10: "rdt10", 27: "b", 61: "bh", 64: "vss"},   0),
    ("ready",   "rppd",  120.0, 29, {0: "vdd", 29: "settle"},                                0),
]
SEGMENT_W     = 0.5
SEGMENT_PITCH = 0.68
CHAIN_GAP     = 2.0         # body to body between chains
HEAD          = (0.02, 0.48, 0.15, 0.41)  # Metal1 joint: x from the body, y beyond it
TAP_REACH     = 1.6         # body end to the tap via
FIELD_LEFT    = 1.0
FIELD_BOTTOM  = 3.0         # lower end of the bodies

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# The table's units stand in two columns over the resistor field; only
# Metal1 and Metal3 run under them. xcrd reaches past the field's right end,
# so the npn array starts right of its tabs. Plates of one net abut, others
# keep PLATE_GAP between their Metal5. Every unit has its TopMetal1 tab and
# its Metal5 tab at its right edge.
#   name    size (um)  column  top net   bottom net
CAPS = [
    ("xct",  57.7, 0, "tm",     "vss"),
    ("xcdb", 26.0, 0, "b",      "vss"),
    ("xcrd", 73.0, 1, "settle", "vss"),
    ("xcdt", 31.0, 1, "vdd",    "b"),
]
COLUMN_LEFT = (2.0, 65.3)   # MIM left edges
UNIT_GAP    = 1.2           # MIM to MIM where the Metal5 plates abut
PLATE_GAP   = 1.0           # Metal5 to Metal5 of two nets
PLATE_EDGE  = 0.6
TOP_VIA_X   = 2.2           # MIM edge to the top-plate via
BOTTOM_VIA_X = 3.3          # MIM edge to the bottom-plate via
TAB_HALF    = 0.85

# xctap stands over the cascodes, right of their rdt10 run. Its Metal5 plate
# reaches back over the run for a via, so the tap gains no wiring of its own,
# and its vdd drop passes right of the pair.
#   name       size (um)  top net  bottom net
TAP_CAP     = ("xctap", 13.0, "vdd", "rdt10")
TAP_CAP_RUN = 2.0           # rdt10 run to the MIM left edge
TAP_CAP_Y   = 21.0          # MIM bottom edge, above the pair's thick oxide

# -----------------------------------------------------------------------------
# npn array
# -----------------------------------------------------------------------------
# Six by three units abutting at the pSD pitch, Q1 in the two middle slots of
# the middle row. Base strips run across every row. Vertical Metal3 tracks
# stand in the gaps beside Q1; in the middle row each run of units is
# strapped only as far as its own tracks.
ARRAY_COLUMNS = 6
ARRAY_ROWS    = 3
Q1_COLUMNS    = (2, 3)
NPN_PITCH_X   = 6.7
NPN_PITCH_Y   = 7.11
NPN_BOX       = (-3.35, -3.33, 3.35, 3.78)
NPN_BAR_SPAN  = (-0.975, 0.975)
COLLECTOR_Y   = (1.02, 1.25)
BASE_Y        = (-1.26, -1.02)
EMITTER_HALF  = 0.3
ARRAY_GAP     = 4.5         # resistor field or MIM tabs to the array
TIE_Y         = 1.0         # substrate tie row under the array
TIE_GAP       = 1.5         # tie row Activ to the npn pSD edge

# Track offsets from the centre of the gap left and right of Q1
LEFT_TRACKS  = {"q2c": -1.65, "e2": -0.55, "q1c": 0.55, "et": 1.65}
RIGHT_TRACKS = {"b": -1.1, "q2c": 0.0, "e2": 1.1}

# -----------------------------------------------------------------------------
# Collector cascodes
# -----------------------------------------------------------------------------
# The pair stands right of the array, turned over so that its drains face the
# channel, on a tie row that continues the array's. The collectors reach its
# sources on Metal4 runs, and rdt10 comes on Metal4 along the top edge of the
# resistor field, clear of the MIM columns. None of the three takes a trunk:
# in tier 1 the pair made the block 5 um wider and the channel a track deeper.
CASCODES = [("xcas1", 4.0, 2.0, 1, "c1", "rdt10", "q1c"),
            ("xcas2", 4.0, 2.0, 1, "c2", "rdt10", "q2c")]
ABOVE       = ["q1c", "q2c", "rdt10"]
CASCODE_GAP = 2.0           # npn pSD edge to the tie row and thick oxide
CASCODE_Y   = 16.0          # Activ top edge; the gate tap clears the q1c run

# -----------------------------------------------------------------------------
# MOS tiers
# -----------------------------------------------------------------------------
# A group shares its gate bar and source bar where neighbours share the net,
# and has at most two gate runs. Devices of 0.5 um length open a source run
# only on the rail, whose bars get no drop that could pass too close to
# their own drain via.
#   name, w, l, ng, drain, gate, source
MIRROR = [("xmc1a", 2.0, 16.0, 1, "c1", "c1", "vdd"),
          ("xmc1b", 2.0, 16.0, 1, "c1", "c1", "vdd"),
          ("xmk1", 2.0, 16.0, 1, "cmp", "c1", "vdd"),
          ("xmk2", 2.0, 16.0, 1, "n2", "c2", "vdd"),
          ("xmc2a", 2.0, 16.0, 1, "c2", "c2", "vdd"),
          ("xmc2b", 2.0, 16.0, 1, "c2", "c2", "vdd")]
PMOS_LOGIC = [
    [("xlowp", 1.0, 1.0, 1, "low", "cmp", "vdd"),
     ("xokp", 1.0, 1.0, 1, "ok", "low", "vdd")],
    [("xtm1p", 1.0, 1.0, 1, "tmb", "tm", "vdd"),
     ("xtm2p", 1.0, 1.0, 1, "done", "tmb", "vdd")],
    [("xrs1p", 1.0, 1.0, 1, "reset", "ok", "vdd"),
     ("xrs2p", 1.0, 1.0, 1, "reset", "done", "vdd")],
    [("xrsbp", 2.0, 1.0, 1, "resetb", "reset", "vdd"),
     ("xm6off", 2.0, 1.0, 1, "d1", "resetb", "vdd")],
    [("xrdy1p", 1.0, 1.0, 1, "notrdy", "settle", "vdd"),
     ("xrdy2p", 4.0, 0.5, 1, "ready", "notrdy", "vdd")],
    [("xinjl", 0.5, 40.0, 1, "inj", "vss", "vdd"),
     ("xinjip", 1.0, 1.0, 1, "injb", "inj", "vdd")],
]
# M6 sense
PMOS_SENSE = [
    [("xref", 1.0, 32.0, 1, "refn", "d2", "vdd"),
     ("xsa", 2.0, 2.0, 1, "m6on", "d1", "vdd")],
    [("xm6ip", 1.0, 1.0, 1, "m6off", "m6on", "vdd")],
]
NMOS_SENSE = [
    [("xm6in", 1.0, 1.0, 1, "m6off", "m6on", "vss"),
     ("xbusym", 2.0, 0.5, 1, "settle", "m6off", "vss")],
    [("xrefn", 1.0, 8.0, 1, "refn", "refn", "vss"),
     ("xsal", 1.0, 8.0, 1, "m6on", "refn", "vss")],
]

# Wells of their own, on the source net
FALL = [("tm", [("xfall1", 1.0, 1.0, 1, "fall1", "fall1", "tm"),
                ("xrfall", 4.0, 0.5, 1, "rdrop", "vdd", "tm")]),
        ("fall1", [("xfall2", 1.0, 1.0, 1, "drop", "vdd", "fall1")])]
NMOS_LOGIC = [
    [("xnoinj", 1.0, 1.0, 1, "enable", "reset", "vss"),
     ("xclear", 2.0, 1.0, 1, "vref", "reset", "vss"),
     ("xbusyr", 2.0, 0.5, 1, "settle", "reset", "vss")],
    [("xmhys", 1.0, 1.0, 1, "bh", "low", "vss"),
     ("xokn", 1.0, 1.0, 1, "ok", "low", "vss")],
    [("xtm1n", 1.0, 1.0, 1, "tmb", "tm", "vss"),
     ("xtm2n", 1.0, 1.0, 1, "done", "tmb", "vss")],
    [("xrs1n", 2.0, 1.0, 1, "reset", "ok", "rsmid"),
     ("xrs2n", 2.0, 1.0, 1, "rsmid", "done", "vss")],
    [("xinjin", 1.0, 1.0, 1, "injb", "inj", "vss"),
     ("xbusye", 2.0, 0.5, 1, "settle", "injb", "vss")],
    [("xbusyd", 8.0, 0.5, 1, "settle", "rdrop", "vss"),
     ("xbusyh", 2.0, 0.5, 1, "settle", "hold", "vss")],
    [("xrdy1n", 1.0, 1.0, 1, "notrdy", "settle", "vss"),
     ("xrdy2n", 2.0, 0.5, 1, "ready", "notrdy", "vss")],
    [("xrsbn", 1.0, 1.0, 1, "resetb", "reset", "vss")],
]
# Nets joined inside their group, from one device's drain to the next one's
# source, and given no trunk
LOCAL = {"kick"}

NMOS_ANALOG = [
    [("xdetect", 1.0, 22.0, 1, "enable", "vref", "vss")],
    [("xinject", 1.0, 4.0, 1, "vdd", "enable", "vref"),
     ("xinjs", 1.0, 4.0, 1, "inj", "enable", "vref")],
    [("xrdropl", 0.5, 20.0, 1, "rdrop", "vdd", "vss"),
     ("xdropl", 0.5, 20.0, 1, "drop", "vdd", "vss"),
     ("xdropc", 2.0, 0.5, 1, "cmp", "drop", "vss")],
    [("xmn2d", 4.0, 16.0, 1, "n2", "n2", "vss"),
     ("xmn2", 4.0, 16.0, 1, "cmp", "n2", "vss"),
     ("xlown", 1.0, 1.0, 1, "low", "cmp", "vss")],
]

# Dump of the timing capacitor. xokbp sits in a well of its own in tier 3,
# which has room to spare, since tier 2 already sets the block's width.
NMOS_DUMP = [
    [("xdump", 4.0, 0.5, 1, "tm", "okb", "vss")],
    [("xokbn", 1.0, 1.0, 1, "okb", "ok", "vss")],
]
PMOS_DUMP = [
    [("xokbp", 1.0, 1.0, 1, "okb", "ok", "vdd")],
]

# Tiers from the channel down, each with the metal of its drops. A deeper
# tier rises on a higher metal, so its drops pass over the tiers between.
#   drop metal  left edge  parts side by side: (kind, groups, wells of their own)
TIERS = [
    ("Metal3", 2.2, [("n", NMOS_LOGIC + NMOS_ANALOG + NMOS_DUMP, [])]),
    ("Metal4", 30.6, [("n", NMOS_SENSE, []), ("p", PMOS_SENSE + PMOS_LOGIC, [])]),
    ("Metal5", 5.2, [("p", [MIRROR], FALL), ("p", PMOS_DUMP, [])]),
]
# Extra room before a group, by its first device, so that drops of one
# tier miss the trunk vias of the others. The sense part starts under the
# vss drop of xcdb, whose via its tie tap shares, and the room before xm6in
# sets its groups where their drops pass between those of tier 1. The room
# before xtm1n keeps the drops of tier 1's later groups clear of the vias
# above them. At the tier's end xdump and xokbn stand apart, so that the
# drain drop of xokbn passes between the inj and injb vias of xinjl and
# xinjip.
SHIFTS = {"xtm1n": 2.18, "xdetect": 0.25, "xm6in": 5.74, "xrdy1p": 1.5, "xmc1a": 1.5, "xfall1": 2.5, "xfall2": 0.5}

GROUP_GAP = 2.5
PART_GAP  = 2.0             # substrate ties to an n-well
TIER_GAP  = 2.0
WELL_GAP  = 2.0             # NW.b1 between wells of two nets

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
# Metal2 trunks between the upper band and the tiers. Nets of the upper band
# take the top tracks, nets of both bands the middle ones and nets of the
# tiers the lowest, so that drops from above and from below rarely meet.
# The M6 sense's nets come first among the tiers' and so take the tracks
# just under the upper band's: lower down, their trunk vias over tier 1's
# left half would meet its Metal3 drops. Within each class nets whose spans
# keep apart share a track.
# Ports and probed nets are labelled at the left end of their trunks, ports
# on the block's edge.
TRUNKS = ["e2", "et", "b",
          "refn", "m6on", "m6off", "d2",
          "vdd", "vss", "c1", "c2", "bh", "tm", "settle", "ok", "okb", "enable",
          "vref", "n2", "low", "tmb", "done", "reset", "rsmid", "resetb", "inj",
          "injb", "notrdy", "ready", "hold", "d1", "drop", "fall1", "rdrop"]
PORTS  = ["vdd", "vss", "vref", "d1", "d2", "hold", "ready"]
PROBES = ["reset", "enable", "ok", "tm", "settle", "inj", "cmp", "b", "low", "drop",
          "injb", "resetb", "done", "tmb", "rdrop", "c1", "c2", "q1c", "q2c", "n2", "et", "e2", "notrdy"]

# Nets run in Metal3 along the gap between tiers 1 and 2, out of the
# channel: tier 1 drops to the run and the deeper tiers rise to it. cmp
# goes there at Metal3's least width, because it is driven by about 70 nA
# and each fF on it widens the monitor's hysteresis by about 3.5 mV at
# slow_cold; in the gap no trunk runs beside it.
UNDER       = ["cmp"]
UNDER_WIDTH = 0.2

TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5
DROP_WIDTH  = 0.5
STACK       = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# =============================================================================
# Drawing helpers
# =============================================================================
class Startup(kit.RoutedBlock):
    """The top cell, with pad bookkeeping per metal and channel taps."""

    def __init__(self):
        super().__init__("vref_startup")
        self.taps = {}          # (net, x, metal) -> every y tapped there
        self.above = {}         # net of ABOVE -> every (x, y) tapped in Metal3
        self.pads = {metal: [] for metal in STACK[2:5]}
        self.drop_metal = "Metal3"
        self.rail = None        # (net, y) of source bars strapped to their ties

    def via_net(self, x, y, bottom, top, net):
        """A via whose pads from Metal3 up join the clash check."""
        self.via(x, y, bottom, top)
        lowest = STACK.index(bottom) if bottom in STACK else 0
        for metal in self.pads:
            if lowest <= STACK.index(metal) <= STACK.index(top):
                self.pads[metal].append((net, db.DBox(x - 0.35, y - 0.31, x + 0.35, y + 0.31)))

    def tap(self, net, x, y, bottom="Metal1"):
        """A via at (x, y) whose drop later runs to the net's trunk, or for ABOVE to its run."""
        if net in LOCAL or self.rail and (net, round(y, 3)) == self.rail:
            return
        if bottom != self.drop_metal:
            self.via_net(x, y, bottom, self.drop_metal, net)
        if net in ABOVE:
            self.above.setdefault(net, []).append((x, y))
            return
        self.taps.setdefault((net, round(x, 3), self.drop_metal), []).append(y)

    def clashes(self):
        found = []
        for metal, shapes in self.pads.items():
            for index, (net, box) in enumerate(shapes):
                for other_net, other in shapes[:index]:
                    dx = max(other.left - box.right, box.left - other.right)
                    dy = max(other.bottom - box.top, box.bottom - other.top)
                    if net != other_net and dx < self.clearance and dy < self.clearance:
                        found.append((metal, net, other_net, str(box)))
        return found


# =============================================================================
# Resistor chains
# =============================================================================
def draw_chain(block, x0, material, l, count, nodes, phase):
    """One chain from x0; joint i to i+1 is below when i + phase is even. Returns the right edge."""
    def left(index):
        return x0 + SEGMENT_PITCH * index

    def below(joint):
        return (joint + phase) % 2 == 0

    segment = block.pcell(material, w=f"{SEGMENT_W}u", l=f"{l}u", b="0")
    for index in range(count):
        block.place(segment, left(index), FIELD_BOTTOM)

    x1, x2, inner, outer = HEAD
    bottom = (FIELD_BOTTOM - outer, FIELD_BOTTOM - inner)
    top = (FIELD_BOTTOM + l + inner, FIELD_BOTTOM + l + outer)
    for joint in range(count - 1):
        y1, y2 = bottom if below(joint) else top
        block.rect(METAL1, left(joint) + x1, y1, left(joint + 1) + x2, y2)

    # Node taps, each on a stub beyond its head
    for node, net in nodes.items():
        if node == 0:
            x, low = left(0) + SEGMENT_W / 2, not below(0)
        elif node == count:
            x, low = left(count - 1) + SEGMENT_W / 2, not below(count - 2)
        else:
            x, low = (left(node - 1) + left(node)) / 2 + SEGMENT_W / 2, below(node - 1)
        if low:
            y_head, y_via = FIELD_BOTTOM - 0.3, FIELD_BOTTOM - TAP_REACH
        else:
            y_head, y_via = FIELD_BOTTOM + l + 0.3, FIELD_BOTTOM + l + TAP_REACH
        block.rect(METAL1, x - 0.15, y_head, x + 0.15, y_via)
        block.tap(net, x, y_via)
    return left(count - 1) + SEGMENT_W


# =============================================================================
# MIM capacitors
# =============================================================================
def draw_caps(block):
    """Both columns stacked from the field's bottom; returns the right edge of the tabs."""
    y = {0: FIELD_BOTTOM, 1: FIELD_BOTTOM}
    previous = {}
    edge = 0.0
    for name, size, column, top, bottom in CAPS:
        if column in previous:
            gap = UNIT_GAP if previous[column] == bottom else PLATE_GAP + 2 * PLATE_EDGE
            y[column] += gap
        x0, y0 = COLUMN_LEFT[column], y[column]
        block.place(block.pcell("cmim", w=f"{size}u", l=f"{size}u"), x0, y0)
        right = x0 + size

        draw_top_tab(block, right, y0, size, top)

        # Bottom plate, a Metal5 tab below the top one
        x_bottom, y_bottom = right + BOTTOM_VIA_X, y0 + size / 2 - 3.0
        block.rect(METAL5, right + PLATE_EDGE - 0.5, y_bottom - 0.35, x_bottom + 0.35, y_bottom + 0.35)
        block.via_net(x_bottom, y_bottom, "Metal3", "Metal5", bottom)
        block.tap(bottom, x_bottom, y_bottom, bottom="Metal3")

        y[column] += size
        previous[column] = bottom
        edge = max(edge, x_bottom + 0.35)
    return edge


def draw_top_tab(block, right, y0, size, net):
    """The top plate's TopMetal1 tab past the Metal5 plate, tapped in Metal3."""
    x_top, y_top = right + TOP_VIA_X, y0 + size / 2 + 3.0
    block.rect(TOP_METAL1, right - 3.0, y_top - TAB_HALF, x_top + 0.82, y_top + TAB_HALF)
    block.via_net(x_top, y_top, "Metal3", "TopMetal1", net)
    block.tap(net, x_top, y_top, bottom="Metal3")


def draw_tap_cap(block):
    """xctap right of the cascodes' rdt10 run, its plate joined to the run."""
    name, size, top, bottom = TAP_CAP
    x_run = block.above[bottom][-1][0]
    x0, y0 = x_run + TAP_CAP_RUN, TAP_CAP_Y
    block.place(block.pcell("cmim", w=f"{size}u", l=f"{size}u"), x0, y0)
    draw_top_tab(block, x0 + size, y0, size, top)

    # Bottom plate, a Metal5 tab back over the run
    y_bottom = y0 + size / 2
    block.rect(METAL5, x_run - 0.35, y_bottom - 0.35, x0 - PLATE_EDGE + 0.5, y_bottom + 0.35)
    block.via_net(x_run, y_bottom, "Metal4", "Metal5", bottom)


# =============================================================================
# npn array
# =============================================================================
def draw_array(block, x0):
    """The 18 units over a substrate tie row from x0; returns the right edge."""
    npn = block.pcell("npn13G2", Nx=1)
    centre_x = [x0 - NPN_BOX[0] + NPN_PITCH_X * column for column in range(ARRAY_COLUMNS)]
    centre_y = [TIE_Y + 0.78 + TIE_GAP - NPN_BOX[1] + NPN_PITCH_Y * row for row in range(ARRAY_ROWS)]
    left_gap = centre_x[Q1_COLUMNS[0] - 1] + NPN_PITCH_X / 2
    right_gap = centre_x[Q1_COLUMNS[1]] + NPN_PITCH_X / 2
    left_end, right_end = centre_x[0] + NPN_BAR_SPAN[0], centre_x[-1] + NPN_BAR_SPAN[1]
    for x in centre_x:
        for y in centre_y:
            block.place(npn, x, y)

    for row, y in enumerate(centre_y):
        collector = (y + COLLECTOR_Y[0], y + COLLECTOR_Y[1])
        emitter = (y - EMITTER_HALF, y + EMITTER_HALF)
        collector_y = y + sum(COLLECTOR_Y) / 2
        block.rect(METAL1, left_end, y + BASE_Y[0], right_end, y + BASE_Y[1])
        block.tap("b", right_gap + RIGHT_TRACKS["b"], y + sum(BASE_Y) / 2)

        # Outer rows: all Q2, strapped across
        if row != ARRAY_ROWS // 2:
            block.rect(METAL1, left_end, collector[0], right_end, collector[1])
            block.rect(METAL2, left_end, emitter[0], right_end, emitter[1])
            for gap, tracks in ((left_gap, LEFT_TRACKS), (right_gap, RIGHT_TRACKS)):
                block.tap("q2c", gap + tracks["q2c"], collector_y)
                block.tap("e2", gap + tracks["e2"], y, bottom="Metal2")
            continue

        # Middle row: Q2 pair, Q1 pair, Q2 pair, each out to its own tracks
        q1_right = centre_x[Q1_COLUMNS[1]]
        block.rect(METAL1, left_end, collector[0], left_gap + LEFT_TRACKS["q2c"] + 0.35, collector[1])
        block.rect(METAL2, left_end, emitter[0], left_gap + LEFT_TRACKS["e2"] + 0.35, emitter[1])
        block.rect(METAL1, left_gap + LEFT_TRACKS["q1c"] - 0.35, collector[0], q1_right + NPN_BAR_SPAN[1], collector[1])
        block.rect(METAL2, left_gap + LEFT_TRACKS["et"] - 0.35, emitter[0], q1_right - NPN_BAR_SPAN[0], emitter[1])
        block.rect(METAL1, right_gap + RIGHT_TRACKS["q2c"] - 0.35, collector[0], right_end, collector[1])
        block.rect(METAL2, right_gap + RIGHT_TRACKS["e2"] - 0.35, emitter[0], right_end, emitter[1])
        block.tap("q2c", left_gap + LEFT_TRACKS["q2c"], collector_y)
        block.tap("e2", left_gap + LEFT_TRACKS["e2"], y, bottom="Metal2")
        block.tap("q1c", left_gap + LEFT_TRACKS["q1c"], collector_y)
        block.tap("et", left_gap + LEFT_TRACKS["et"], y, bottom="Metal2")
        block.tap("q2c", right_gap + RIGHT_TRACKS["q2c"], collector_y)
        block.tap("e2", right_gap + RIGHT_TRACKS["e2"], y, bottom="Metal2")

    # Substrate tie row under the array
    right = centre_x[-1] + NPN_BOX[2]
    block.place(block.pcell("ptap1", w=f"{right - x0:.2f}u", l="0.78u"), x0, TIE_Y)
    block.rect(METAL1, x0, TIE_Y + 0.14, right, TIE_Y + 0.64)
    block.tap("vss", centre_x[0], TIE_Y + 0.39)
    return right


# =============================================================================
# Collector cascodes
# =============================================================================
def draw_cascodes(block, x0, array_right):
    """The pair from x0, with its ties and its Metal4 runs."""
    right, _ = draw_group(block, "n", x0 + 2.5, CASCODE_Y, CASCODES, sign=-1)
    right += 1.0
    height = max(w for _, w, *_ in CASCODES)
    block.rect(THICK_OXIDE, x0 + 0.2, CASCODE_Y + 2.6, right, CASCODE_Y - height - 2.5)
    block.place(block.pcell("ptap1", w=f"{right - x0:.2f}u", l="0.78u"), x0, TIE_Y)
    block.rect(METAL1, array_right, TIE_Y + 0.14, right, TIE_Y + 0.64)

    for net in ABOVE:
        points = block.above[net]

        # Taps in one column, such as a collector track in the array
        for column in sorted({x for x, _ in points}):
            ys = [y for x, y in points if x == column]
            if len(ys) > 1:
                box = db.DBox(column - DROP_WIDTH / 2, min(ys), column + DROP_WIDTH / 2, max(ys))
                block.rect(METAL3, box.left, box.bottom, box.right, box.top)
                block.pads["Metal3"].append((net, box))

        # The pair's own tap is the last. The run leaves the rightmost and
        # lowest of the others horizontally, then turns to the pair.
        x_end, y_end = points[-1]
        x_far, y_far = max(points[:-1], key=lambda point: (point[0], -point[1]))
        block.via_net(x_far, y_far, "Metal3", "Metal4", net)
        block.via_net(x_end, y_end, "Metal3", "Metal4", net)
        across = db.DBox(min(x_far, x_end) - DROP_WIDTH / 2, y_far - DROP_WIDTH / 2,
                         max(x_far, x_end) + DROP_WIDTH / 2, y_far + DROP_WIDTH / 2)
        along = db.DBox(x_end - DROP_WIDTH / 2, min(y_far, y_end), x_end + DROP_WIDTH / 2, max(y_far, y_end))
        for box in (across, along):
            block.rect(METAL4, box.left, box.bottom, box.right, box.top)
            block.pads["Metal4"].append((net, box))
        if net in PROBES:
            block.label("Metal3", net, x_end, y_end)


# =============================================================================
# MOS tiers
# =============================================================================
def tallest(groups):
    return max(w / ng for group in groups for _, w, _, ng, *_ in group)


def place_groups(block, kind, x, y, groups, rail):
    """Groups left to right from x; returns the right edge and the rail's source bars.

    Source bars of the rail get no drop of their own, since Metal1 straps
    join them to the ties and the ties are tapped once.
    """
    bars = []
    block.rail = (rail, round(y - 1.6, 3))
    for group in groups:
        x += SHIFTS.get(group[0][0], 0.0)
        left = x
        x, group_bars = draw_group(block, kind, x, y, group)
        for first, second in zip(group, group[1:]):
            left += first[2] + 0.38 + 0.3 + kit.DEVICE_GAP
            if first[4] == second[6] in LOCAL:
                height = min(first[1], second[1])
                block.rect(METAL1, left - kit.DEVICE_GAP - 0.23, y + 0.1, left + 0.23, y + height - 0.1)
        bars += [left for net, left in group_bars if net == rail]
        x += GROUP_GAP
    block.rail = None
    return x - GROUP_GAP + 1.0, bars


def draw_nmos_part(block, x0, edge, groups):
    """NMOS groups between two substrate tie rows, top at edge; returns the box."""
    y = edge - (tallest(groups) + 3.1 + 0.78)
    right, bars = place_groups(block, "n", x0 + 2.5, y, groups, "vss")
    block.rect(THICK_OXIDE, x0 + 0.2, y - 2.6, right, y + tallest(groups) + 2.5)

    # Substrate ties, joined at the left and to every vss source bar
    for tie in (y - 4.58, edge - 0.78):
        block.place(block.pcell("ptap1", w=f"{right - x0:.2f}u", l="0.78u"), x0, tie)
        block.rect(METAL1, x0, tie + 0.14, right, tie + 0.64)
    block.rect(METAL1, x0 + 0.14, y - 4.58 + 0.14, x0 + 0.64, edge - 0.14)
    for left in bars:
        block.rect(METAL1, left, y - 4.4, left + 0.7, y - 1.3)
    block.tap("vss", x0 + 0.39, edge - 0.39)
    return db.DBox(x0, y - 4.58, right, edge)


def draw_pmos_part(block, x0, edge, groups, wells):
    """PMOS groups in an n-well at vdd, then wells of their own; returns the box."""
    y = edge - (tallest(groups + [group for _, group in wells]) + 1.9 + 0.62)
    right, bars = place_groups(block, "p", x0 + 2.2, y, groups, "vdd")
    block.tap("vdd", bars[0] + 0.35, y - 1.6)
    parts = [(x0, right + 0.3, bars)]
    x = right + 0.3 + WELL_GAP + 2.2
    for net, group in wells:
        group_right, group_bars = place_groups(block, "p", x, y, [group], net)
        block.tap(net, group_bars[0] + 0.35, y - 1.6)
        parts.append((x - 2.2, group_right + 0.3, group_bars))
        x = group_right + 0.3 + WELL_GAP + 2.2
    block.rect(THICK_OXIDE, x0 + 0.3, y - 2.6, parts[-1][1] - 0.3, edge - 0.3)

    # Each well with its ntap, 1 um high for NBL.a, strapped to its source bars
    for left, well_right, well_bars in parts:
        block.rect(NWELL, left, y - 5.5, well_right, edge)
        block.place(block.pcell("ntap1", w=f"{well_right - left - 1.2:.2f}u", l="1u"), left + 0.6, y - 4.9)
        for bar_left in well_bars:
            block.rect(METAL1, bar_left, y - 4.4, bar_left + 0.7, y - 1.3)
    return db.DBox(x0, y - 5.5, parts[-1][1], edge)


# =============================================================================
# Channel
# =============================================================================
def plan_channel(block):
    """Span of every trunk and its track number, first fit in TRUNKS order."""
    spans, sides = {}, {}
    for (net, x, _), ys in block.taps.items():
        low, high = spans.get(net, (0.0 if net in PORTS else x, x))
        spans[net] = (min(low, x), max(high, x))
        sides.setdefault(net, set()).update(y > 0 for y in ys)
    tracks, track, classes = [], {}, []
    for net in TRUNKS:
        low, high = spans[net]
        if net in PROBES:
            low -= 1.5
        side = "both" if len(sides[net]) > 1 else "upper" if True in sides[net] else "lower"
        for number, taken in enumerate(tracks):
            if classes[number] == side and all(high + 1.0 < other_low or low - 1.0 > other_high
                                               for other_low, other_high in taken):
                break
        else:
            number = len(tracks)
            tracks.append([])
            classes.append(side)
        tracks[number].append((low, high))
        track[net] = number
        spans[net] = (low, high)
    return spans, track, len(tracks)


def draw_channel(block, y_first, spans, track):
    """Trunks, then a drop from every tap to its trunk."""
    trunk_y = {net: y_first - TRUNK_PITCH * number for net, number in track.items()}
    for net in TRUNKS:
        low, high = spans[net]
        x1 = 0.0 if net in PORTS else low - 0.35
        block.rect(METAL2, x1, trunk_y[net] - TRUNK_WIDTH / 2, high + 0.35, trunk_y[net] + TRUNK_WIDTH / 2)
        if net in PORTS or net in PROBES:
            block.label("Metal2", net, x1 + 0.3, trunk_y[net])

    for (net, x, metal), ys in block.taps.items():
        y_trunk = trunk_y[net]
        box = db.DBox(x - DROP_WIDTH / 2, min(ys + [y_trunk]), x + DROP_WIDTH / 2, max(ys + [y_trunk]))
        block.rect(kit.METAL_LAYERS[metal], box.left, box.bottom, box.right, box.top)
        block.pads[metal].append((net, box))

    # Drops of one net closer than a via pitch share one via, else the cuts clash
    for net in TRUNKS:
        y_trunk = trunk_y[net]
        cluster = []
        for tap in sorted((x, metal) for tap_net, x, metal in block.taps if tap_net == net) + [None]:
            if cluster and (tap is None or tap[0] - cluster[-1][0] > 1.0):
                top = max((metal for _, metal in cluster), key=STACK.index)
                x_via = min(x for x, metal in cluster if metal == top)
                for x, metal in cluster:
                    if x != x_via:
                        bar = db.DBox(min(x, x_via) - 0.35, y_trunk - 0.31, max(x, x_via) + 0.35, y_trunk + 0.31)
                        block.rect(kit.METAL_LAYERS[metal], bar.left, bar.bottom, bar.right, bar.top)
                        block.pads[metal].append((net, bar))
                block.via_net(x_via, y_trunk, "Metal2", top, net)
                cluster = []
            cluster.append(tap)


def draw_under(block, y_run):
    """Each net of UNDER along y_run, with its drops taken out of the channel."""
    for net in UNDER:
        taps = {(x, metal): block.taps.pop((tap_net, x, metal))
                for tap_net, x, metal in list(block.taps) if tap_net == net}
        xs = [x for x, _ in taps]
        run = db.DBox(min(xs) - 0.35, y_run - UNDER_WIDTH / 2, max(xs) + 0.35, y_run + UNDER_WIDTH / 2)
        block.rect(kit.METAL_LAYERS["Metal3"], run.left, run.bottom, run.right, run.top)
        block.pads["Metal3"].append((net, run))
        if net in PROBES:
            block.label("Metal3", net, run.left + 0.3, y_run)
        for (x, metal), ys in taps.items():
            drop = db.DBox(x - DROP_WIDTH / 2, min(ys + [y_run]), x + DROP_WIDTH / 2, max(ys + [y_run]))
            block.rect(kit.METAL_LAYERS[metal], drop.left, drop.bottom, drop.right, drop.top)
            block.pads[metal].append((net, drop))
            if metal != "Metal3":
                block.via_net(x, y_run, "Metal3", metal, net)


# =============================================================================
# Assembly
# =============================================================================
def build(tracks):
    """The whole block with room for the given number of channel tracks."""
    block = Startup()

    # Upper band: resistor field under the caps, then the npn array, the cascodes and xctap
    x = FIELD_LEFT
    for name, material, l, count, nodes, phase in CHAINS:
        x = draw_chain(block, x, material, l, count, nodes, phase) + CHAIN_GAP
    caps_right = draw_caps(block)
    array_right = draw_array(block, max(x - CHAIN_GAP, caps_right) + ARRAY_GAP)
    draw_cascodes(block, array_right + CASCODE_GAP, array_right)
    draw_tap_cap(block)

    # Tiers below the channel
    y_first = -1.0
    edge = y_first - TRUNK_PITCH * (tracks - 1) - 1.25
    boxes, gaps = [], []
    for metal, left, parts in TIERS:
        block.drop_metal = metal
        x, bottom = left, edge
        for kind, groups, wells in parts:
            if kind == "n":
                box = draw_nmos_part(block, x, edge, groups)
            else:
                box = draw_pmos_part(block, x, edge, groups, wells)
            boxes.append(box)
            x, bottom = box.right + PART_GAP, min(bottom, box.bottom)
        edge = bottom - TIER_GAP
        gaps.append(edge + TIER_GAP / 2)

    # Runs under tier 1, then the channel
    draw_under(block, gaps[0])
    spans, track, count = plan_channel(block)
    assert count <= tracks, f"{count} tracks do not fit in room for {tracks}"
    draw_channel(block, y_first, spans, track)
    return block, count, boxes


def main():
    # The track count is known once every tap is placed, so the block is drawn twice
    _, tracks, _ = build(len(TRUNKS))
    block, _, boxes = build(tracks)
    print(f"channel: {tracks} tracks for {len(TRUNKS)} nets; parts end at "
          + ", ".join(f"{box.right:.1f}" for box in boxes) + " um")
    clashes = block.clashes()
    if clashes:
        for clash in clashes:
            print(clash)
        raise RuntimeError(f"drops of different nets too close: {len(clashes)}")
    block.write(OUTPUT)


if __name__ == "__main__":
    main()
