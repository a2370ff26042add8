#!/usr/bin/env python3
# =============================================================================
# vref_opamp.py  Layout of the op-amp under its two MIM capacitors
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402
from kit import db, draw_group, runs_of, DEVICE_GAP, METAL1, METAL2, METAL3, METAL5, NWELL, THICK_OXIDE  # noqa: E402

OUTPUT = Path("build/gds/vref_opamp.gds")

TOP_METAL1 = (126, 0)

# -----------------------------------------------------------------------------
# MOS groups
# -----------------------------------------------------------------------------
# A group shares its gate bar and source bar where neighbours share the net;
# drains of like neighbours are joined. Groups stand GROUP_GAP apart.
#   name, w, l, ng, drain, gate, source
MAIN_PMOS = [
    [("XMLIM", 96.0, 6.0, 6, "s6", "q3c", "vdd")],
    [("XM6", 80.0, 2.0, 5, "out", "d1", "s6")],
    # Load mirror, ABBA; LVS merges each pair of halves into XM3 and XM4
    [("XM3A", 16.0, 8.0, 1, "d1", "d2", "vdd"),
     ("XM4A", 16.0, 8.0, 1, "d2", "d2", "vdd"),
     ("XM4B", 16.0, 8.0, 1, "d2", "d2", "vdd"),
     ("XM3B", 16.0, 8.0, 1, "d1", "d2", "vdd")],
]
MISC_NMOS = [
    [("XM5", 2.5, 4.0, 1, "tail", "nbias", "vss"),
     ("XM7", 2.0, 4.0, 1, "out", "nbias", "vss")],
    [("XMDB2", 1.0, 4.0, 1, "mid", "mid", "vss"),
     ("XMLA", 1.0, 8.0, 1, "d2", "hold", "vss")],
    [("XMLS", 2.0, 1.0, 1, "hold", "tail", "hos"),
     ("XMLO", 4.0, 1.0, 1, "hos", "out", "vss")],
    # Common gates side by side, next to the vcg diodes on the same gate bar
    [("XMVC", 2.0, 2.0, 1, "vcg", "vcg", "out"),
     ("XMDB1", 1.0, 4.0, 1, "vcg", "vcg", "mid"),
     ("XMCG1", 8.0, 1.0, 1, "d1", "vcg", "s1"),
     ("XMCG2", 8.0, 1.0, 1, "d2", "vcg", "s2")],
]
SMALL_PMOS = [
    [("XMPB", 1.0, 16.0, 1, "vcg", "q3c", "vdd"),
     ("XMLP", 1.0, 16.0, 1, "hold", "q3c", "vdd")],
]
# Common-gate sinks, one row in the order 1 2 2 1 1 2
SINKS = [
    [("XMS1A", 4.0, 16.0, 1, "s1", "nbias", "vss"),
     ("XMS2A", 4.0, 16.0, 1, "s2", "nbias", "vss"),
     ("XMS2B", 4.0, 16.0, 1, "s2", "nbias", "vss"),
     ("XMS1B", 4.0, 16.0, 1, "s1", "nbias", "vss"),
     ("XMS1C", 4.0, 16.0, 1, "s1", "nbias", "vss"),
     ("XMS2C", 4.0, 16.0, 1, "s2", "nbias", "vss")],
]
# Sink drains of one net are joined across the channel on Metal2 at these heights
SINK_LINES = {"s1": 1.2, "s2": 2.8}

GROUP_GAP  = 2.5
WELL_GAP   = 2.0            # NMOS ties to the n-well

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------
# From the bottom: sink row, NMOS row beside the small PMOS well, channel,
# then the main PMOS row turned over so its drains face the channel.
SINK_BOTTOM = 0.6
CHANNEL_GAP = 0.6

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
# Metal2 trunks; both bands reach them on Metal3. Tracks are filled in this
# order, and nets whose spans keep apart share a track. d1 and d2 take
# neighbouring tracks. Port trunks reach the right edge, which faces the core.
TRUNKS = ["s6", "vdd", "q3c", "d1", "d2", "out", "tail", "vcg", "hold", "hos", "mid", "s1", "s2", "nbias", "vss"]
PORTS  = ["vdd", "vss", "tail", "d1", "d2", "out", "nbias", "q3c", "hold"]

TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5
DROP_WIDTH  = 0.5
RIGHT_EDGE  = 116.0

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# Both lie over the devices; only Metal1 to Metal3 run under them. A cmim
# is at most 5625 um2 (MIM.g), so Cc is four units in parallel, which LVS
# merges by area: XCCA beside Cd, and three of 110 um wide above. Their
# Metal5 plates (out) are joined; Cd's Metal5 plate is vdd. XCCA's top
# plate drops in the gap between XCCA and XCD, on the column of XMCG1's
# source, which is the same net.
CC_AREA     = 12100.0
CD_SIZE     = 52.0
CAP_LEFT    = 0.6           # MIM left edge
CAP_RIGHT   = 110.6         # MIM right edge
CAP_BOTTOM  = 0.6
UNIT_GAP    = 1.2           # MIM to MIM where the Metal5 plates abut
PLATE_GAP   = 1.0           # Metal5 to Metal5 between vdd and out
PLATE_EDGE  = 0.6           # Metal5 beyond the MIM
GAP_CLEAR   = (2.25, 2.3)   # gap via to XCCA's MIM and to XCD's MIM
TAB_HALF    = 0.85          # TopMetal1 tab, half its height

# Vias beside the plates, one column a net
CAP_COLUMNS = {"s1": 112.3, "d1": 113.3, "out": 114.3, "vdd": 115.3}


def plan_caps(gap_column):
    """(name, w, l, MIM x, MIM y, top net, bottom net) of every unit."""
    assert gap_column + GAP_CLEAR[1] <= CAP_RIGHT - CD_SIZE, "the gap via runs into XCD"
    width_a = round(gap_column - GAP_CLEAR[0] - CAP_LEFT, 2)
    length = round((CC_AREA - width_a * CD_SIZE) / 3 / (CAP_RIGHT - CAP_LEFT), 2)
    y = CAP_BOTTOM + CD_SIZE + 2 * PLATE_EDGE + PLATE_GAP
    caps = [("XCCA", width_a, CD_SIZE, CAP_LEFT, CAP_BOTTOM, "s1", "out"),
            ("XCD", CD_SIZE, CD_SIZE, CAP_RIGHT - CD_SIZE, CAP_BOTTOM, "d1", "vdd")]
    for name in ("XCCB", "XCCC", "XCCD"):
        caps.append((name, CAP_RIGHT - CAP_LEFT, length, CAP_LEFT, round(y, 3), "s1", "out"))
        y += length + UNIT_GAP
    return caps


# =============================================================================
# Drawing helpers
# =============================================================================
class Opamp(kit.RoutedBlock):
    """The top cell, with Metal3 bookkeeping and channel taps."""

    def __init__(self):
        super().__init__("vref_opamp")
        self.taps = {}          # (net, x) -> every y tapped there
        self.channel = (0.0, 0.0)
        self.source_bars = []   # (net, left x) of the NMOS rows

    def tap(self, net, x, y, bottom="Metal1"):
        """A via at (x, y) whose Metal3 later runs to the net's trunk."""
        if bottom != "Metal3":
            self.via_net(x, y, bottom, "Metal3", net)
        self.taps.setdefault((net, round(x, 3)), []).append(y)



# =============================================================================
# MOS groups and rows
# =============================================================================
def group_width(devices):
    width = sum((l + 0.38) * ng + 0.3 for _, _, l, ng, *_ in devices) + DEVICE_GAP * (len(devices) - 1)
    return width + (2.2 if len(runs_of([device[5] for device in devices])) > 1 else 0.0)


def tallest(groups):
    return max(w / ng for group in groups for _, w, _, ng, *_ in group)


def draw_nmos_row(block, groups, x0, y_bottom, bottom_tie=True, lines=None):
    """NMOS groups between two substrate tie rows, from y_bottom up; returns the box.

    Without its bottom tie the row stands on the tie of the row below.
    """
    y_tie_bottom = y_bottom
    y = y_tie_bottom + 0.78 + 1.9 + 1.9
    y_tie_top = y + tallest(groups) + 1.9 + 1.2
    x = x0 + 2.5
    bars = []
    for group in groups:
        x, group_bars = draw_group(block, "n", x, y, group, lines=lines)
        bars += group_bars
        x += GROUP_GAP
    right = x - GROUP_GAP + 1.0
    block.source_bars += bars

    block.rect(THICK_OXIDE, x0 + 0.2, y - 2.6, right, y_tie_top - 0.6)
    ties = (y_tie_bottom, y_tie_top) if bottom_tie else (y_tie_top,)
    for tie in ties:
        block.place(block.pcell("ptap1", w=f"{right - x0:.2f}u", l="0.78u"), x0, tie)
        block.rect(METAL1, x0, tie + 0.14, right, tie + 0.64)
    block.rect(METAL1, x0 + 0.14, y_tie_bottom + 0.14, x0 + 0.64, y_tie_top + 0.64)
    return db.DBox(x0, y_tie_bottom, right, y_tie_top + 0.78)


def draw_pmos_row(block, groups, x0, y_edge, sign=1):
    """PMOS groups in one n-well at vdd with its ntap row; returns the box.

    sign=1: y_edge is the well's top and the ntap row is below the devices.
    sign=-1: y_edge is the well's bottom, and the row is turned over.
    """
    y = y_edge - sign * (0.62 + 1.9 + tallest(groups))

    def at(offset):
        return y + sign * offset

    x = x0 + 2.2
    vdd_bars = []
    for group in groups:
        x, bars = draw_group(block, "p", x, y, group, sign)
        vdd_bars += [left for net, left in bars if net == "vdd"]
        x += GROUP_GAP
    right = x - GROUP_GAP + 1.0

    block.rect(THICK_OXIDE, x0 + 0.3, at(-2.6), right, y_edge - sign * 0.3)
    block.rect(NWELL, x0, at(-5.5), right + 0.3, y_edge)

    # n-well tie, 1 um high for NBL.a
    tap_low = min(at(-4.9), at(-3.9))
    block.place(block.pcell("ntap1", w=f"{right - x0 - 1.0:.2f}u", l="1u"), x0 + 0.6, tap_low)
    for left in vdd_bars:
        block.rect(METAL1, left, at(-4.4), left + 0.7, at(-1.3))
    return db.DBox(x0, min(at(-5.5), y_edge), right + 0.3, max(at(-5.5), y_edge))


def row_width(groups, margin):
    return margin + sum(group_width(group) + GROUP_GAP for group in groups) - GROUP_GAP + 1.0


# =============================================================================
# MIM capacitors
# =============================================================================
def draw_caps(block, caps, gap_column):
    """Every unit with its plate tabs; the vias become channel taps."""
    middle = sum(block.channel) / 2
    for name, w, l, x0, y0, top, bottom in caps:
        block.place(block.pcell("cmim", w=f"{w}u", l=f"{l}u"), x0, y0)
        right = x0 + w
        beside = abs(right - CAP_RIGHT) < 0.01

        # Top plate: a TopMetal1 tab to its via, level with the channel where the unit is
        y_top = middle if y0 < middle < y0 + l else y0 + l / 2
        x_top = CAP_COLUMNS[top] if beside else gap_column
        block.rect(TOP_METAL1, right - 3.0, y_top - TAB_HALF, x_top + 0.82, y_top + TAB_HALF)
        block.via_net(x_top, y_top, "Metal3", "TopMetal1", top)
        block.tap(top, x_top, y_top, bottom="Metal3")

        if not beside:
            continue

        # Bottom plate: a Metal5 tab clear of the top-plate vias
        y_bottom = y0 + 4.0
        x_bottom = CAP_COLUMNS[bottom]
        block.rect(METAL5, right + PLATE_EDGE - 0.5, y_bottom - 0.35, x_bottom + 0.35, y_bottom + 0.35)
        block.via_net(x_bottom, y_bottom, "Metal3", "Metal5", bottom)
        block.tap(bottom, x_bottom, y_bottom, bottom="Metal3")

    # XCCA's Metal5 plate up to XCCB's
    _, w, l, x0, y0, *_ = caps[0]
    above = caps[2][4]
    block.rect(METAL5, x0 - PLATE_EDGE, y0 + l, x0 + w + PLATE_EDGE, above - PLATE_EDGE + 0.1)


# =============================================================================
# Channel
# =============================================================================
def plan_channel(block):
    """Span of every trunk and its track number, first fit in TRUNKS order."""
    spans = {}
    for net, x in block.taps:
        low, high = spans.get(net, (x, RIGHT_EDGE if net in PORTS else x))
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


def draw_channel(block, y_first, spans, track):
    """Trunks, then a Metal3 drop from every tap to its trunk."""
    trunk_y = {net: y_first - TRUNK_PITCH * number for net, number in track.items()}
    for net in TRUNKS:
        low, high = spans[net]
        if net in PORTS:
            block.label("Metal2", net, RIGHT_EDGE - 0.3, trunk_y[net])
            high = RIGHT_EDGE
        block.rect(METAL2, low - 0.35, trunk_y[net] - TRUNK_WIDTH / 2, high + (0.35 if net not in PORTS else 0.0),
                   trunk_y[net] + TRUNK_WIDTH / 2)

    for (net, x), ys in block.taps.items():
        y_trunk = trunk_y[net]
        box = db.DBox(x - DROP_WIDTH / 2, min(ys + [y_trunk]), x + DROP_WIDTH / 2, max(ys + [y_trunk]))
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
    block = Opamp()

    # Lower band: sinks, then the NMOS row beside the small PMOS well
    sinks = draw_nmos_row(block, SINKS, 0.0, SINK_BOTTOM, lines=SINK_LINES)
    misc_bottom = sinks.top - 0.78
    nmos = draw_nmos_row(block, MISC_NMOS, 0.0, misc_bottom, bottom_tie=False)
    block.rect(METAL1, 0.14, sinks.bottom + 0.14, 0.64, nmos.top - 0.14)
    draw_pmos_row(block, SMALL_PMOS, nmos.right + WELL_GAP, nmos.top)
    vss_x = [left for net, left in block.source_bars if net == "vss"][0] + 0.35
    block.tap("vss", vss_x, nmos.top - 0.39)

    # Channel room, then the main PMOS row turned over above it
    y_channel = nmos.top + CHANNEL_GAP
    y_first = y_channel + TRUNK_PITCH * (tracks - 1) + 0.5
    block.channel = (y_channel, y_first)
    main = draw_pmos_row(block, MAIN_PMOS, 0.0, y_first + 0.5 + CHANNEL_GAP, sign=-1)

    gap_column = [left for net, left in block.source_bars if net == "s1"][-1] + 0.35
    caps = plan_caps(gap_column)
    draw_caps(block, caps, gap_column)

    spans, track, count = plan_channel(block)
    assert count <= tracks, f"{count} tracks do not fit in room for {tracks}"
    draw_channel(block, y_first, spans, track)
    return block, count, (sinks, nmos, main, caps)


def main():
    # The track count is known once every tap is placed, so the block is drawn twice
    _, tracks, _ = build(len(TRUNKS))
    block, _, (sinks, nmos, main_row, caps) = build(tracks)
    area = sum(w * l for name, w, l, *_ in caps if name != "XCD")
    print("caps: " + ", ".join(f"{name} {w} x {l}" for name, w, l, *_ in caps) + f"; Cc {area:.1f} um2")
    print(f"channel: {tracks} tracks for {len(TRUNKS)} nets; rows: sinks {sinks.right:.1f}, "
          f"nmos {nmos.right:.1f}, main pmos {main_row.right:.1f} um wide, main top {main_row.top:.1f}")
    clashes = block.clashes()
    if clashes:
        raise RuntimeError(f"Metal3 of different nets too close: {len(clashes)}: {clashes[:6]}")
    block.write(OUTPUT)


if __name__ == "__main__":
    main()
