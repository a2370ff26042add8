#!/usr/bin/env python3
# =============================================================================
# vref_curv.py  Layout of the curvature-correction branch
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402
from kit import db, draw_group, METAL1, METAL2, METAL3, METAL5, NWELL, THICK_OXIDE  # noqa: E402

OUTPUT = Path("build/gds/vref_curv.gds")

TOP_METAL1 = (126, 0)

# -----------------------------------------------------------------------------
# Qc array
# -----------------------------------------------------------------------------
# Nx=1 units abut at the pSD pitch. The 8 x 8 Qc units sit inside a ring of
# Nx=4 dummies whose C, B and E are shorted to vss. Shorted Nx=1 dummies
# would extract as Nx=1 devices with self-heating on, which gives NaN at zero
# bias in ngspice, and the whole circuit's operating point then fails.
QC_SIZE         = 8
RING_ROW        = 6         # dummies in the bottom and top rows
NPN_PITCH_X     = 6.7
NPN_PITCH_Y     = 7.11
NPN_BOX         = {1: (-3.35, -3.33, 3.35, 3.78), 4: (-3.35, -3.33, 8.9, 3.78)}
NPN_BAR_SPAN    = {1: (-0.975, 0.975), 4: (-0.975, 6.525)}
COLLECTOR_Y     = (1.02, 1.25)
BASE_Y          = (-1.26, -1.02)
EMITTER_HALF    = 0.3
DUMMY_Y         = (-1.26, 1.46)
TIE_GAP_X       = 1.0       # tie ring Activ to the npn pSD edge, as in the core
TIE_GAP_Y       = 1.5
DUMMY_SPAN      = NPN_BOX[4][2] - NPN_BOX[4][0]
ARRAY_X         = -NPN_BOX[1][0] + DUMMY_SPAN + TIE_GAP_X + 0.78
ARRAY_Y         = -NPN_BOX[1][1] + NPN_PITCH_Y + TIE_GAP_Y + 0.78

# Vertical Metal3 tracks in the gap between columns 4 and 5
TRACKS = {"qc": -1.1, "vb": 0.0, "ec": 1.1}

# -----------------------------------------------------------------------------
# Resistor chains
# -----------------------------------------------------------------------------
# rppd at 2 um. Every chain is a snake of equal straight segments joined by
# Metal2 jumpers, with a dummy segment at each end tied to vss.
#
#   chain  segments  w (um)  l (um)  total (um)  from  to
#   -----  --------  ------  ------  ----------  ----  ---
#   R4           10     2     64.24       642.4  r4    vss
#   R3            4     2     36.75       147.0  ec    e
SEGMENT_GAP   = 1.0
HEAD_Y        = 0.28        # head centre beyond the body
JUMPER_DROP   = 1.05        # head centre to the jumper track
CHAIN_MARGIN  = 2.2         # block edge to the body

# -----------------------------------------------------------------------------
# MOS rows
# -----------------------------------------------------------------------------
# A group shares its gate bar and source bar where neighbours share the net;
# drains of like neighbours are joined above. Groups stand GROUP_GAP apart.
# An NMOS column holds one group or two stacked, each at its (dx, dy) from
# the column's corner.
#   name, w, l, ng, drain, gate, source
NMOS_COLUMNS = [
    # XMB1 under the OTA load; dx keeps its rises clear of the load's vias
    [(2.6, 0.0, [("XMB1", 1.0, 4.0, 1, "pbias", "nbias", "vss")]),
     # OTA load, side by side
     (0.0, 8.0, [("XML1", 2.0, 8.0, 1, "otad", "otad", "vss"),
                 ("XML2", 2.0, 8.0, 1, "ota_out", "otad", "vss")])],
    [(0.0, 0.0, [("XMF", 10.0, 1.0, 1, "pg", "fgate", "r4")])],
    # XMC is drawn as two 16 um fingers to keep the row low; LVS merges them
    # into the schematic's single device
    [(0.0, 0.0, [("XMC", 32.0, 1.0, 2, "ng", "vref", "nx")])],
    [(0.0, 0.0, [("XMQ", 16.0, 1.0, 1, "vdd", "vcas", "qc")])],
    # ec mirror, O O D O O
    [(0.0, 0.0, [("XMO1", 16.0, 4.0, 1, "ec", "ng", "vss"),
                 ("XMO2", 16.0, 4.0, 1, "ec", "ng", "vss"),
                 ("XMD", 16.0, 4.0, 1, "nx", "ng", "vss"),
                 ("XMO3", 16.0, 4.0, 1, "ec", "ng", "vss"),
                 ("XMO4", 16.0, 4.0, 1, "ec", "ng", "vss")])],
]
PMOS_GROUPS = [
    [("XMB2", 2.0, 8.0, 1, "pbias", "pbias", "vdd"),
     ("XMT", 2.0, 8.0, 1, "tail", "pbias", "vdd")],
    # OTA input pair, side by side
    [("XMI1", 4.0, 8.0, 1, "otad", "vt", "tail"),
     ("XMI2", 4.0, 8.0, 1, "ota_out", "r4", "tail")],
    # Iconst mirror, 1:1
    [("XMP1", 8.0, 8.0, 1, "pg", "pg", "vdd"),
     ("XMP2", 8.0, 8.0, 1, "ng", "pg", "vdd")],
]
GROUP_GAP   = 2.5
ROW_GAP     = 2.0           # NMOS ties to the n-well

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
# Metal2 trunks; the upper band drops to them and the lower band rises to
# them on Metal3. Tracks are filled in this order, nets of the upper band
# first, and nets whose spans keep apart share a track. Port trunks reach
# the left edge, where they are labelled.
TRUNKS = ["vb", "e", "qc", "ec", "r4", "ota_out", "vss",
          "vdd", "vref", "vcas", "vt", "nbias", "fgate", "pbias", "tail", "otad", "pg", "ng", "nx"]
PORTS  = ["vdd", "vss", "vref", "vb", "e", "vcas", "vt", "nbias", "ota_out", "fgate"]

TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5
DROP_WIDTH  = 0.5


# =============================================================================
# Drawing helpers
# =============================================================================
class Curv(kit.RoutedBlock):
    """The top cell, with Metal3 bookkeeping and channel taps."""

    def __init__(self):
        super().__init__("vref_curv")
        self.taps = {}          # (net, x) -> y farthest from the channel; the channel is below y = 0

    def tap(self, net, x, y, bottom="Metal1"):
        """A via at (x, y) whose Metal3 later runs to the net's trunk."""
        if bottom != "Metal3":
            self.via_net(x, y, bottom, "Metal3", net)
        key = (net, round(x, 3))
        if key not in self.taps or abs(y) > abs(self.taps[key]):
            self.taps[key] = y



# =============================================================================
# Qc array
# =============================================================================
def unit_centre(column, row):
    """Centre of Qc unit (column, row), both counted from 0."""
    return ARRAY_X + NPN_PITCH_X * column, ARRAY_Y + NPN_PITCH_Y * row


def draw_array(block):
    """Qc units, dummy ring, substrate ties and tracks; returns the array box."""
    npn = block.pcell("npn13G2", Nx=1)
    dummy = block.pcell("npn13G2", Nx=4)
    last = QC_SIZE - 1
    rows = [ARRAY_Y + NPN_PITCH_Y * row for row in range(-1, QC_SIZE + 1)]

    # Side dummies abut the outer Qc units as the units abut each other
    dummy_left = ARRAY_X + NPN_BOX[1][0] - NPN_BOX[4][2]
    dummy_right = unit_centre(last, 0)[0] + NPN_BOX[1][2] - NPN_BOX[4][0]
    tie_left = dummy_left + NPN_BOX[4][0] - TIE_GAP_X - 0.78
    tie_right = dummy_right + NPN_BOX[4][2] + TIE_GAP_X
    tie_bottom = rows[0] + NPN_BOX[4][1] - TIE_GAP_Y - 0.78
    tie_top = rows[-1] + NPN_BOX[4][3] + TIE_GAP_Y

    for row in range(QC_SIZE):
        for column in range(QC_SIZE):
            block.place(npn, *unit_centre(column, row))

    # Qc rows, strapped across the eight units
    for row in range(QC_SIZE):
        x1 = ARRAY_X + NPN_BAR_SPAN[1][0]
        x2 = unit_centre(last, row)[0] + NPN_BAR_SPAN[1][1]
        y = unit_centre(0, row)[1]
        block.rect(METAL1, x1, y + COLLECTOR_Y[0], x2, y + COLLECTOR_Y[1])
        block.rect(METAL1, x1, y + BASE_Y[0], x2, y + BASE_Y[1])
        block.rect(METAL2, x1, y - EMITTER_HALF, x2, y + EMITTER_HALF)

    # Dummy ring, C, B and E shorted in Metal1 out to the tie ring
    pitch = (dummy_right - dummy_left) / (RING_ROW - 1)
    for y in (rows[0], rows[-1]):
        for index in range(RING_ROW):
            block.place(dummy, dummy_left + pitch * index, y)
        block.rect(METAL1, tie_left + 0.14, y + DUMMY_Y[0], tie_right + 0.64, y + DUMMY_Y[1])
    for y in rows[1:-1]:
        block.place(dummy, dummy_left, y)
        block.place(dummy, dummy_right, y)
        block.rect(METAL1, tie_left + 0.14, y + DUMMY_Y[0], dummy_left + NPN_BAR_SPAN[4][1], y + DUMMY_Y[1])
        block.rect(METAL1, dummy_right + NPN_BAR_SPAN[4][0], y + DUMMY_Y[0], tie_right + 0.64, y + DUMMY_Y[1])

    # Substrate tie ring
    height = tie_top - tie_bottom - 1.78
    for x in (tie_left, tie_right):
        block.place(block.pcell("ptap1", w="0.78u", l=f"{height:.2f}u"), x, tie_bottom + 1.28)
        block.rect(METAL1, x + 0.14, tie_bottom + 0.39, x + 0.64, tie_top + 0.39)
    for y in (tie_bottom, tie_top):
        block.place(block.pcell("ptap1", w=f"{tie_right - tie_left + 0.78:.2f}u", l="0.78u"), tie_left, y)
        block.rect(METAL1, tie_left, y + 0.14, tie_right + 0.78, y + 0.64)
    block.tap("vss", unit_centre(1, 0)[0] + NPN_PITCH_X / 2, tie_bottom + 0.39)

    # Tracks: a via on every Qc row to its strip
    gap_x = unit_centre(3, 0)[0] + NPN_PITCH_X / 2
    for row in range(QC_SIZE):
        y = unit_centre(0, row)[1]
        block.tap("qc", gap_x + TRACKS["qc"], y + sum(COLLECTOR_Y) / 2)
        block.tap("vb", gap_x + TRACKS["vb"], y + sum(BASE_Y) / 2)
        block.tap("ec", gap_x + TRACKS["ec"], y, bottom="Metal2")

    return db.DBox(tie_left, tie_bottom, tie_right + 0.78, tie_top + 0.78)


# =============================================================================
# Resistor chains
# =============================================================================
def draw_chain(block, x0, y0, w, l, count, start, finish):
    """A snake of count segments between two dummies; both ends at the bottom.

    Returns the block's box.
    """
    assert count % 2 == 0
    pitch = w + SEGMENT_GAP
    slots = count + 2
    centre = [x0 + 0.9 + index * pitch + w / 2 for index in range(slots)]
    y_body = y0 + CHAIN_MARGIN
    head = {"bottom": y_body - HEAD_Y, "top": y_body + l + HEAD_Y}
    jumper = {"bottom": head["bottom"] - JUMPER_DROP, "top": head["top"] + JUMPER_DROP}

    segment = block.pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
    for x in centre:
        block.place(segment, x - w / 2, y_body)

    # Jumpers, alternately at the top and the bottom
    for step in range(count - 1):
        side = "top" if step % 2 == 0 else "bottom"
        first, second = centre[1 + step], centre[2 + step]
        for x in (first, second):
            block.rect(METAL1, x - 0.25, head[side], x + 0.25, jumper[side])
            block.via(x, jumper[side], "Metal1", "Metal2")
        block.rect(METAL2, first, jumper[side] - 0.2, second, jumper[side] + 0.2)

    # Chain ends
    block.tap(start, centre[1], head["bottom"])
    block.tap(finish, centre[count], head["bottom"])

    # Dummies, both heads strapped beside the body and tied to vss
    for index, strap in ((0, centre[0] - w / 2 - 0.9), (slots - 1, centre[-1] + w / 2 + 0.5)):
        block.rect(METAL1, strap, head["bottom"] - 0.15, strap + 0.4, head["top"] + 0.15)
        for side in ("top", "bottom"):
            block.rect(METAL1, min(strap, centre[index] - w / 2 + 0.02), head[side] - 0.15,
                       max(strap + 0.4, centre[index] + w / 2 - 0.02), head[side] + 0.15)
        block.tap("vss", centre[index], head["bottom"])

    return db.DBox(x0, y0, centre[-1] + w / 2 + 0.9, jumper["top"] + 0.31)


# =============================================================================
# MIM capacitor
# =============================================================================
def draw_cap(block, x0, y0):
    """XCC with its top plate on ota_out and its Metal5 plate on vss.

    Both taps sit at the plate's right edge, so their drops pass beside the
    R3 chain below.
    """
    block.place(block.pcell("cmim", w="20u", l="20u"), x0 + 0.6, y0 + 0.6)
    plate_right = x0 + 21.2

    # Bottom plate, a Metal5 tab down to its via
    x_vss = plate_right - 0.35
    y_tab = y0 - 1.5
    block.rect(METAL5, x_vss - 0.35, y_tab, x_vss + 0.35, y0 + 0.1)
    block.via_net(x_vss, y_tab, "Metal3", "Metal5", "vss")
    block.tap("vss", x_vss, y_tab, bottom="Metal3")

    # Top plate, a TopMetal1 tab past the Metal5 plate
    x_top = plate_right + 1.6
    y_top = y0 + 3.0
    block.rect(TOP_METAL1, x0 + 18.0, y_top - 0.82, x_top + 0.82, y_top + 0.82)
    block.via_net(x_top, y_top, "Metal3", "TopMetal1", "ota_out")
    block.tap("ota_out", x_top, y_top, bottom="Metal3")


# =============================================================================
# MOS rows
# =============================================================================
def draw_nmos_row(block, x0, y_top):
    """NMOS columns between two substrate tie rows, top row at y_top; returns the box."""
    tallest = max(dy + w / ng for column in NMOS_COLUMNS for dx, dy, group in column for _, w, _, ng, *_ in group)
    y_tie_top = y_top - 0.78
    y = y_tie_top - 1.2 - 1.9 - tallest
    y_tie_bottom = y - 1.9 - 1.9 - 0.78
    x = x0 + 2.5
    for column in NMOS_COLUMNS:
        x = max(draw_group(block, "n", x + dx, y + dy, group)[0] for dx, dy, group in column) + GROUP_GAP
    right = x - GROUP_GAP + 1.0

    block.rect(THICK_OXIDE, x0 + 0.2, y - 2.6, right, y_tie_top - 0.6)

    # Substrate ties, strapped at the left
    for tie in (y_tie_bottom, y_tie_top):
        block.place(block.pcell("ptap1", w=f"{right - x0:.2f}u", l="0.78u"), x0, tie)
        block.rect(METAL1, x0, tie + 0.14, right, tie + 0.64)
    block.rect(METAL1, x0 + 0.14, y_tie_bottom + 0.14, x0 + 0.64, y_tie_top + 0.64)
    block.tap("vss", right - 0.5, y_tie_top + 0.39)
    return db.DBox(x0, y_tie_bottom, right, y_top)


def draw_pmos_row(block, x0, y_top):
    """PMOS groups in one n-well at vdd, the ntap row below; returns the box."""
    tallest = max(w / ng for group in PMOS_GROUPS for _, w, _, ng, *_ in group)
    well_top = y_top
    y = well_top - 0.62 - 1.9 - tallest
    y_tap = y - 2.6 - 1.3 - 1.0
    x = x0 + 2.2
    vdd_bars = []
    for group in PMOS_GROUPS:
        x, bars = draw_group(block, "p", x, y, group)
        vdd_bars += [left for net, left in bars if net == "vdd"]
        x += GROUP_GAP
    right = x - GROUP_GAP + 1.0

    block.rect(THICK_OXIDE, x0 + 0.3, y - 2.6, right, well_top - 0.3)
    block.rect(NWELL, x0, y_tap - 0.6, right + 0.3, well_top)

    # n-well tie, 1 um high for NBL.a
    block.place(block.pcell("ntap1", w=f"{right - x0 - 1.0:.2f}u", l="1u"), x0 + 0.6, y_tap)
    for left in vdd_bars:
        block.rect(METAL1, left, y_tap + 0.5, left + 0.7, y - 1.3)
    return db.DBox(x0, y_tap - 0.6, right + 0.3, well_top)


# =============================================================================
# Channel
# =============================================================================
def plan_channel(block, left):
    """Span of every trunk and its track number, first fit in TRUNKS order."""
    spans = {}
    for net, x in block.taps:
        low, high = spans.get(net, (left if net in PORTS else x, x))
        spans[net] = (min(low, x), max(high, x))
    tracks, track = [], {}
    for net in TRUNKS:
        low, high = spans[net]
        for number, taken in enumerate(tracks):
            if all(high + 1.0 < other_low or low - 1.0 > other_high for other_low, other_high in taken):
                break
        else:
            number = len(tracks)
            tracks.append([])
        tracks[number].append((low, high))
        track[net] = number
    return spans, track, len(tracks)


def draw_channel(block, y_first, left, spans, track):
    """Trunks, then a Metal3 drop from every tap to its trunk."""
    trunk_y = {net: y_first - TRUNK_PITCH * number for net, number in track.items()}
    for net in TRUNKS:
        low, high = spans[net]
        if net in PORTS:
            block.label("Metal2", net, left + 0.3, trunk_y[net])
        block.rect(METAL2, low - 0.35, trunk_y[net] - TRUNK_WIDTH / 2, high + 0.35, trunk_y[net] + TRUNK_WIDTH / 2)

    for (net, x), y in block.taps.items():
        y_trunk = trunk_y[net]
        box = db.DBox(x - DROP_WIDTH / 2, min(y, y_trunk), x + DROP_WIDTH / 2, max(y, y_trunk))
        block.rect(METAL3, box.left, box.bottom, box.right, box.top)
        block.metal3.append((net, box))

    # Drops of one net closer than a via pitch share one via, else the cuts clash
    for net in TRUNKS:
        y_trunk = trunk_y[net]
        cluster = []
        for x in sorted(x for tap_net, x in block.taps if tap_net == net) + [None]:
            if cluster and (x is None or x - cluster[-1] > 1.0):
                if len(cluster) > 1:
                    bar = db.DBox(cluster[0] - 0.35, y_trunk - 0.31, cluster[-1] + 0.35, y_trunk + 0.31)
                    block.rect(METAL3, bar.left, bar.bottom, bar.right, bar.top)
                    block.metal3.append((net, bar))
                block.via_net(cluster[0], y_trunk, "Metal2", "Metal3", net)
                cluster = []
            cluster.append(x)


# =============================================================================
# Assembly
# =============================================================================
def build(tracks):
    """The whole block with room for the given number of channel tracks."""
    block = Curv()

    # Upper band: array, R4, R3 with XCC above it. R4 stands 3 um off the
    # array to keep its r4 drop clear of the tail drop from the PMOS row.
    array = draw_array(block)
    r4 = draw_chain(block, array.right + 3.0, 0.0, 2.0, 64.24, 10, "r4", "vss")
    r3 = draw_chain(block, r4.right + 1.0, 0.0, 2.0, 36.75, 4, "ec", "e")
    draw_cap(block, r3.left, r3.top + 2.5)

    # Lower band: NMOS row, then the PMOS n-well
    y_first = -1.0
    y_band = y_first - TRUNK_PITCH * tracks - 0.5
    nmos = draw_nmos_row(block, 0.0, y_band)
    draw_pmos_row(block, nmos.right + ROW_GAP, y_band)

    spans, track, count = plan_channel(block, 0.0)
    assert count <= tracks, f"{count} tracks do not fit in room for {tracks}"
    draw_channel(block, y_first, 0.0, spans, track)
    return block, count


def main():
    # The track count is known once every tap is placed, so the block is drawn twice
    _, tracks = build(len(TRUNKS))
    block, _ = build(tracks)
    clashes = block.clashes()
    if clashes:
        raise RuntimeError(f"Metal3 of different nets too close: {clashes[:5]}")
    print(f"channel: {tracks} tracks for {len(TRUNKS)} nets")
    block.write(OUTPUT)


if __name__ == "__main__":
    main()
