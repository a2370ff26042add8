#!/usr/bin/env python3
# =============================================================================
# vref_core.py  Layout of the Brokaw core from the kit's PCells
# =============================================================================

import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUTPUT = Path("build/gds/vref_core.gds")

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
GATPOLY     = (5, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
THICK_OXIDE = (44, 0)

METALS      = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
DROP_LAYERS = {"Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}

# -----------------------------------------------------------------------------
# npn array
# -----------------------------------------------------------------------------
# Rows from the bottom. The Q1 rows are spread among the Q2 rows and mirrored
# about the Q3 row, so both centroids fall on the middle row.
ARRAY_ROWS = (["dummy"] + ["q2"] * 4 + ["q1"] + ["q2"] * 4
              + ["q1", "q3", "q1"]
              + ["q2"] * 4 + ["q1"] + ["q2"] * 4 + ["dummy"])

ROW_PITCH = 7.11        # npn13G2 pSD height, devices abut
NX1_PITCH = 6.7         # Nx=1 pSD width
NX4_PITCH = 13.4        # two Nx=1 pitches, so the gaps of both row kinds line up
NX4_SHIFT = 0.575       # puts the Q2 centroid on the Q1 centroid

ROW_SLOTS = {
    "q1":    ["dummy"] * 2 + ["q1"] * 16 + ["dummy"] * 2,
    "q3":    ["dummy"] * 6 + ["q3"] * 8 + ["dummy"] * 6,
    "q2":    ["dummy"] + ["q2"] * 8 + ["dummy"],
    "dummy": ["dummy"] * 10,
}
DEVICE_NETS = {"q1": ("q1c", "e"), "q2": ("q2c", "e2"), "q3": ("q3col", "e3")}

# Vertical Metal3 tracks run in three gap windows common to both row kinds,
# each with a via on every row strip of its own net
WINDOWS       = {3: ["q1c", "e", "q2c", "e2"], 4: ["q3col", "vb", "e3"], 5: ["e2", "q2c", "e", "q1c"]}
WINDOW_START  = 7.1     # from the left end of a Q2 slot
TRACK_OFFSETS = [0.75, 1.85, 2.95, 4.05]

# npn13G2 pin bars against the first emitter: x span of the bars, y of the
# collector and base strips, half height of the emitter strip
NPN_BAR_SPAN    = {1: (-0.975, 0.975), 4: (-0.975, 6.525)}
NPN_EMITTER_MID = {1: 0.0, 4: 2.775}
COLLECTOR_Y     = (1.02, 1.25)
BASE_Y          = (-1.26, -1.02)
EMITTER_HALF    = 0.3
DUMMY_Y         = (-1.26, 1.46)
NPN_BOX         = (-3.35, -3.33, 3.35, 3.78)
DUMMY_STRAPS    = [(-0.4, 0.6), (126.5, 127.5)]

# -----------------------------------------------------------------------------
# Resistor segment plan
# -----------------------------------------------------------------------------
# rppd at 2 um: 129.2 Ohm/um and 35 Ohm of heads a segment (typ). Within a
# group every segment has one length, so the ratios are ratios of counts;
# they keep within 0.35 % of the values before the split.
#
#   group  resistor  segments  w (um)  l (um)  from   to
#   -----  --------  --------  ------  ------  -----  ---
#   R1R2   R1               9     2     10.18  e2     e
#          R2              16     2     10.18  e      vss
#   RL     RL1             11     2     44.58  vdd    t0
#          RL2             23     2     44.58  vdd    c2
#   Rabt   Ra               5     2     19.85  vref   vb
#          Rb              75     2     19.85  vb     vt
#          Rt              24     2     19.85  vt     vss
#   R5     R5              16     1     65.37  e3     vss
#
# Each block is a row of segments with a dummy at both ends. Groups of many
# segments are split into blocks chained through link trunks in the channel.
# Below the channel the blocks stand in two columns, each block under the
# one before it in its column. Every block drops its ends to the channel on
# its own metal, so a lower block passes over those above it.
BLOCKS_BELOW = [
    # name     w    l      column  x     metal     segments                        chain ends
    ("rabt_a", 2.0, 19.85, "left",  0.0, "Metal3", {"ra": 1, "rb": 19, "rt": 6},   {"ra": ("vref", "ra_link1"), "rb": ("vb", "rb_link1"), "rt": ("vt", "rt_link1")}),
    ("rabt_c", 2.0, 19.85, "left",  0.0, "Metal4", {"ra": 1, "rb": 19, "rt": 6},   {"ra": ("ra_link2", "ra_link3"), "rb": ("rb_link2", "rb_link3"), "rt": ("rt_link2", "rt_link3")}),
    ("rabt_d", 2.0, 19.85, "left",  0.0, "Metal5", {"ra": 1, "rb": 19, "rt": 6},   {"ra": ("ra_link3", "vb"), "rb": ("rb_link3", "vt"), "rt": ("rt_link3", "vss")}),
    ("rl",     2.0, 44.58, "right", 88.0, "Metal3", {"rl1": 11, "rl2": 23},        {"rl1": ("vdd", "t0"), "rl2": ("vdd", "c2")}),
    ("rabt_b", 2.0, 19.85, "right", 92.0, "Metal4", {"ra": 2, "rb": 18, "rt": 6},   {"ra": ("ra_link1", "ra_link2"), "rb": ("rb_link1", "rb_link2"), "rt": ("rt_link1", "rt_link2")}),
]

# Beside the array, stacked upward from the devices
BLOCKS_BESIDE = [
    # name     w    l      metal     segments              chain ends
    ("r12_a",  2.0, 10.18, "Metal4", {"r1": 5, "r2": 8},   {"r1": ("e2", "r1_link"), "r2": ("e", "r2_link")}),
    ("r12_b",  2.0, 10.18, "Metal4", {"r1": 4, "r2": 8},   {"r1": ("r1_link", "e"), "r2": ("r2_link", "vss")}),
    ("r5",     1.0, 65.37, "Metal5", {"r5": 16},           {"r5": ("e3", "vss")}),
]

SEGMENT_GAP   = 1.0     # body to body, clears the SalBlock spacing
HEAD_TO_TRACK = 1.05    # head centre to the first jumper track
JUMPER_PITCH  = 1.0
BLOCK_GAP     = 2.0

# -----------------------------------------------------------------------------
# MOS devices
# -----------------------------------------------------------------------------
# Input pair, ABBA: name, drain, gate (w=20u l=5u, sources on tail)
PAIR       = [("m1a", "d1", "g1"), ("m2a", "d2", "c2"), ("m2b", "d2", "c2"), ("m1b", "d1", "g1")]
PAIR_PITCH = 8.0

# Cascodes: name, w, l, ng, drain, gate, source
CASCODES = [
    ("mc1", 16.0, 1.0, 4, "c1",  "vcas", "q1c"),
    ("mc2",  8.0, 1.0, 2, "c2",  "vcas", "q2c"),
    ("mc3",  2.0, 1.0, 1, "q3c", "vcas", "q3col"),
]
CASCODE_GAP = 3.5
DEVICE_Y    = 6.0                   # above the devices' lower edge
DEVICE_TIES = (1.0, 30.0)           # substrate tie rows below and above the devices

# -----------------------------------------------------------------------------
# Channel of Metal2 trunks below the array, one a net
# -----------------------------------------------------------------------------
# Nets of the array and the devices come first and those of the resistors
# last, so drops from above and from below share little of the channel.
TRUNKS = ["q1c", "q2c", "q3col", "e3", "vcas", "c1", "q3c", "g1", "tail", "d1", "d2",
          "e", "e2", "vb", "c2", "vss", "vdd", "t0", "vref", "vt",
          "r1_link", "r2_link", "ra_link1", "rb_link1", "rt_link1",
          "ra_link2", "rb_link2", "rt_link2", "ra_link3", "rb_link3", "rt_link3"]
PORTS = ["vdd", "vss", "vref", "vb", "e", "vcas", "t0", "c1", "g1", "tail", "d1", "d2", "vt", "q3c"]

CHANNEL_TOP = -8.0
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5
DROP_WIDTH  = 0.5
CLEARANCE   = 0.3       # between drops of different nets on one metal


# =============================================================================
# Drawing helpers
# =============================================================================
class Core:
    """The top cell with helpers for PCells, wires and vias."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("vref_core")
        self.variants = {}
        self.wires = []
        self.trunk_y = {}
        self.devices = {"q1": [], "q2": [], "q3": []}
        self.journal = None

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} was not created")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y):
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        if self.journal is not None:
            self.journal.append(instance)

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        shape = self.top.shapes(self.layout.layer(*layer)).insert(box)
        if self.journal is not None:
            self.journal.append(shape)
        if layer in DROP_LAYERS.values():
            self.wires.append((layer, net, box, False))

    def via(self, x, y, bottom, top, net):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top), x, y)
        first = METALS.index(bottom) + 1 if bottom in METALS else 0
        for metal in METALS[first:METALS.index(top) + 1]:
            if metal in DROP_LAYERS:
                self.wires.append((DROP_LAYERS[metal], net, db.DBox(x - 0.35, y - 0.32, x + 0.35, y + 0.32), True))

    def drop(self, net, x, y, metal="Metal3"):
        """A vertical wire from a via at (x, y) to the net's trunk."""
        trunk = self.trunk_y[net]
        self.rect(DROP_LAYERS[metal], x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, trunk, net)
        self.via(x, trunk, "Metal2", metal, net)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def clashes(self, start=0):
        """Wires closer than CLEARANCE on one metal, from entry start on.

        Wires of one net may touch, but two via pads of one net must coincide
        or keep apart, since overlapping via stacks break the cut rules.
        """
        found = []
        for index in range(start, len(self.wires)):
            layer, net, box, pad = self.wires[index]
            for other_layer, other_net, other, other_pad in self.wires[:index]:
                if other_layer != layer or other_net == net and not (pad and other_pad and box != other):
                    continue
                dx = max(other.left - box.right, box.left - other.right)
                dy = max(other.bottom - box.top, box.bottom - other.top)
                if dx < CLEARANCE and dy < CLEARANCE:
                    found.append((net, other_net, str(box), str(other)))
        return found

    # Trial placement: a block is drawn, and taken back if its drops clash
    def place_clear(self, name, draw, offsets):
        """Draws a block at the first x offset whose wires clear all drawn so far."""
        fewest = None
        for offset in offsets:
            self.journal, mark = [], len(self.wires)
            result = draw(offset)
            clashes = self.clashes(mark)
            if not clashes:
                self.journal = None
                return result
            if fewest is None or len(clashes) < len(fewest):
                fewest = clashes
            for item in self.journal:
                if isinstance(item, db.Instance):
                    self.top.erase(item)
                else:
                    item.delete()
            del self.wires[mark:]
            self.journal = None
        raise RuntimeError(f"no clear place for {name}: {fewest[:3]}")


# =============================================================================
# npn array
# =============================================================================
def slot_x(kind, index):
    if kind in ("q2", "dummy"):
        return NX4_SHIFT + NX4_PITCH * index
    return NX1_PITCH * index


def runs_of(slots):
    """[role, first, last] for each run of like slots."""
    runs = []
    for index, role in enumerate(slots):
        if runs and runs[-1][0] == role:
            runs[-1][2] = index
        else:
            runs.append([role, index, index])
    return runs


def draw_array(core):
    """Places the npn rows with their strips, dummy ring, ties and tracks; returns its box."""
    left = slot_x("q1", 0) + NPN_BOX[0]
    right = slot_x("q1", len(ROW_SLOTS["q1"]) - 1) + NPN_BOX[2]
    bottom = NPN_BOX[1]
    top = ROW_PITCH * (len(ARRAY_ROWS) - 1) + NPN_BOX[3]
    tie_left, tie_right = left - 1.78, right + 1.0
    tie_bottom, tie_top = bottom - 2.28, top + 1.5

    # Rows
    for row, kind in enumerate(ARRAY_ROWS):
        y = ROW_PITCH * row
        nx = 4 if kind in ("q2", "dummy") else 1
        bar_left, bar_right = NPN_BAR_SPAN[nx]
        npn = core.pcell("npn13G2", Nx=nx)
        for index, role in enumerate(ROW_SLOTS[kind]):
            x = slot_x(kind, index)
            core.place(npn, x, y)
            if role != "dummy":
                core.devices[role].append((x + NPN_EMITTER_MID[nx], y))

        for role, first, last in runs_of(ROW_SLOTS[kind]):
            x1 = slot_x(kind, first) + bar_left
            x2 = slot_x(kind, last) + bar_right
            if role != "dummy":
                core.rect(METAL1, x1, y + COLLECTOR_Y[0], x2, y + COLLECTOR_Y[1])
                core.rect(METAL1, x1, y + BASE_Y[0], x2, y + BASE_Y[1])
                core.rect(METAL2, x1, y - EMITTER_HALF, x2, y + EMITTER_HALF)
                continue
            # Dummies have C, B and E shorted in Metal1; the outer rows reach the ties
            if kind == "dummy":
                x1, x2 = tie_left + 0.14, tie_right + 0.64
            core.rect(METAL1, x1, y + DUMMY_Y[0], x2, y + DUMMY_Y[1])

    # Dummy columns, strapped to the outer rows
    for x1, x2 in DUMMY_STRAPS:
        core.rect(METAL1, x1, DUMMY_Y[0], x2, ROW_PITCH * (len(ARRAY_ROWS) - 1) + DUMMY_Y[1])

    # Substrate tie ring, on vss
    height = tie_top - tie_bottom - 1.78
    for x in (tie_left, tie_right):
        core.place(core.pcell("ptap1", w="0.78u", l=f"{height:.2f}u"), x, tie_bottom + 1.28)
        core.rect(METAL1, x + 0.14, tie_bottom + 0.39, x + 0.64, tie_top + 0.39)
    for y in (tie_bottom, tie_top):
        core.place(core.pcell("ptap1", w=f"{tie_right - tie_left + 0.78:.2f}u", l="0.78u"), tie_left, y)
        core.rect(METAL1, tie_left, y + 0.14, tie_right + 0.78, y + 0.64)
    for x in (20.0, 107.0):
        core.via(x, tie_bottom + 0.39, "Metal1", "Metal3", "vss")
        core.drop("vss", x, tie_bottom + 0.39)

    # Tracks
    for window, nets in WINDOWS.items():
        for net, offset in zip(nets, TRACK_OFFSETS):
            x = slot_x("q2", window) + WINDOW_START + offset
            highest = None
            for row, kind in enumerate(ARRAY_ROWS):
                if kind == "dummy":
                    continue
                y = ROW_PITCH * row
                collector, emitter = DEVICE_NETS[kind]
                if net == collector:
                    highest = y + sum(COLLECTOR_Y) / 2
                    core.via(x, highest, "Metal1", "Metal3", net)
                elif net == emitter:
                    highest = y
                    core.via(x, highest, "Metal2", "Metal3", net)
                elif net == "vb":
                    highest = y + sum(BASE_Y) / 2
                    core.via(x, highest, "Metal1", "Metal3", net)
            core.drop(net, x, highest)

    return db.DBox(tie_left, tie_bottom, tie_right + 0.78, tie_top + 0.78)


def check_centroids(core):
    """Prints the emitter centroids and holds Q1's on Q2's within one pitch."""
    centroid = {}
    for group, points in core.devices.items():
        centroid[group] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        print(f"{group}: {len(points):3d} devices, centroid x = {centroid[group][0]:8.3f} um, y = {centroid[group][1]:8.3f} um")
    dx = abs(centroid["q1"][0] - centroid["q2"][0])
    dy = abs(centroid["q1"][1] - centroid["q2"][1])
    assert dx <= NX1_PITCH and dy <= ROW_PITCH, f"Q1 and Q2 centroids differ by {dx:.3f} um, {dy:.3f} um"
    counts = {group: len(points) for group, points in core.devices.items()}
    assert counts == {"q1": 64, "q2": 128, "q3": 8}, counts


# =============================================================================
# Resistors
# =============================================================================
def interleave(counts):
    """Spreads each resistor's segments evenly and mirrored about the row's middle."""
    names = sorted(counts)
    keys = []
    for name, count in counts.items():
        for index in range(count):
            position = (index + 0.5) / count
            rank = names.index(name)
            # Ties break one way left of the middle and the other way right of it
            keys.append((position, rank if position < 0.5 else -rank if position > 0.5 else 0, name))
    return [name for *_, name in sorted(keys)]


def assign_tracks(spans):
    """Greedy interval colouring of spans sorted by their left end."""
    ends = []
    tracks = []
    for left, right in spans:
        for index, end in enumerate(ends):
            if end + 0.3 <= left:
                ends[index] = right
                tracks.append(index)
                break
        else:
            ends.append(right)
            tracks.append(len(ends) - 1)
    return tracks


def plan_block(w, l, counts, chains):
    """Slots, chain ends, jumper tracks and margins of a block of segments.

    Each chain snakes through its segments, joined alternately at the top and
    at the bottom by Metal2 jumpers.
    """
    pitch = w + SEGMENT_GAP
    slots = ["dummy"] + interleave(counts) + ["dummy"]
    jumpers = {"top": [], "bottom": []}
    ends = []
    for name, (start, finish) in chains.items():
        positions = [index for index, role in enumerate(slots) if role == name]
        ends.append((positions[0], "bottom", start))
        for step in range(len(positions) - 1):
            jumpers["top" if step % 2 == 0 else "bottom"].append((positions[step], positions[step + 1]))
        ends.append((positions[-1], "top" if len(positions) % 2 else "bottom", finish))
    track = {}
    margin = {}
    for side, spans in jumpers.items():
        spans.sort()
        numbers = assign_tracks([(a * pitch + w / 2 - 0.35, b * pitch + w / 2 + 0.35) for a, b in spans])
        track[side] = dict(zip(spans, numbers))
        margin[side] = 0.28 + HEAD_TO_TRACK + JUMPER_PITCH * max(numbers, default=0) + 0.8
    height = margin["top"] + l + margin["bottom"]
    return {"pitch": pitch, "slots": slots, "ends": ends, "track": track, "margin": margin, "height": height}


def draw_resistor_block(core, x0, y_top, w, l, counts, chains, metal):
    """Draws a block of segments from y_top down; returns its height.

    The chain ends and the dummies drop to the channel on the given metal.
    """
    plan = plan_block(w, l, counts, chains)
    slots, track = plan["slots"], plan["track"]
    centre = [x0 + index * plan["pitch"] + w / 2 for index in range(len(slots))]
    y_body = y_top - plan["margin"]["top"] - l
    upward = core.trunk_y["vss"] > y_top

    # Segments
    segment = core.pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
    for index in range(len(slots)):
        core.place(segment, centre[index] - w / 2, y_body)

    # Jumpers
    head_y = {"top": y_body + l + 0.28, "bottom": y_body - 0.28}
    outward = {"top": 1, "bottom": -1}
    for side in ("top", "bottom"):
        for (first, second), number in track[side].items():
            y = head_y[side] + outward[side] * (HEAD_TO_TRACK + JUMPER_PITCH * number)
            for index in (first, second):
                core.rect(METAL1, centre[index] - 0.25, head_y[side], centre[index] + 0.25, y)
                core.via(centre[index], y, "Metal1", "Metal2", None)
            core.rect(METAL2, centre[first], y - 0.2, centre[second], y + 0.2)

    # Chain ends; a pad sits off centre, so a drop clears the other end of its segment
    for index, side, net in plan["ends"]:
        x = centre[index] + (0.6 if side == "bottom" else -0.6) * (w > 1.5)
        core.via(x, head_y[side], "Metal1", metal, net)
        core.drop(net, x, head_y[side], metal)

    # Dummies, both heads strapped beside the body and tied to vss
    side = "top" if upward else "bottom"
    for index, strap in ((0, centre[0] - w / 2 - 0.9), (len(slots) - 1, centre[-1] + w / 2 + 0.5)):
        core.rect(METAL1, strap, head_y["bottom"] - 0.15, strap + 0.4, head_y["top"] + 0.15)
        for end in ("top", "bottom"):
            core.rect(METAL1, min(strap, centre[index] - w / 2 + 0.02), head_y[end] - 0.15,
                      max(strap + 0.4, centre[index] + w / 2 - 0.02), head_y[end] + 0.15)
        core.via(centre[index], head_y[side], "Metal1", metal, "vss")
        core.drop("vss", centre[index], head_y[side], metal)

    return plan["height"]


# =============================================================================
# MOS devices
# =============================================================================
def draw_mos(core, x, y, w, l, ng, drain, gate, source):
    """nmosHV with its sources joined below, drains above and gates on the left."""
    core.place(core.pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)
    finger = w / ng
    strips = [x + 0.07 + k * (l + 0.38) for k in range(ng + 1)]
    gates = [x + 0.34 + k * (l + 0.38) for k in range(ng)]
    sources, drains = strips[0::2], strips[1::2]

    # Source and drain bars
    for left in sources:
        core.rect(METAL1, left, y, left + 0.16, y - 1.3)
    for left in drains:
        core.rect(METAL1, left, y + finger, left + 0.16, y + finger + 1.3)
    core.rect(METAL1, sources[0], y - 1.9, max(sources[-1] + 0.16, sources[0] + 0.7), y - 1.3)
    core.rect(METAL1, drains[0] - 0.27, y + finger + 1.3, max(drains[-1] + 0.16, drains[0] + 0.43), y + finger + 1.9)

    # Gate bar
    for left in gates:
        core.rect(GATPOLY, left, y - 0.18, left + l, y - 0.5)
    core.rect(GATPOLY, x - 1.5, y - 0.9, gates[-1] + l, y - 0.5)

    for net, px, py, bottom in ((gate, x - 1.1, y - 0.7, "GatPoly"),
                                (source, sources[0] + 0.35, y - 1.6, "Metal1"),
                                (drain, drains[0] + 0.08, y + finger + 1.6, "Metal1")):
        core.via(px, py, bottom, "Metal3", net)
        core.drop(net, px, py)


def draw_devices(core, x0, y0):
    """Input pair (ABBA) and the cascodes between two substrate tie rows; returns the right edge."""
    x = x0 + 2.0
    for name, drain, gate in PAIR:
        draw_mos(core, x, y0 + DEVICE_Y, 20.0, 5.0, 1, drain, gate, "tail")
        x += PAIR_PITCH
    x += 2.0
    for name, w, l, ng, drain, gate, source in CASCODES:
        draw_mos(core, x, y0 + DEVICE_Y, w, l, ng, drain, gate, source)
        x += (l + 0.38) * ng + CASCODE_GAP
    right = x - CASCODE_GAP + 1.0

    core.rect(THICK_OXIDE, x0 - 0.2, y0 + DEVICE_Y - 2.6, right, y0 + DEVICE_TIES[1] - 1.4)

    # Substrate ties
    for tie in DEVICE_TIES:
        core.place(core.pcell("ptap1", w=f"{right - x0 + 1.0:.2f}u", l="0.78u"), x0 - 1.0, y0 + tie)
        core.rect(METAL1, x0 - 1.0, y0 + tie + 0.14, right, y0 + tie + 0.64)
    core.rect(METAL1, x0 - 1.0, y0 + DEVICE_TIES[0] + 0.14, x0 - 0.5, y0 + DEVICE_TIES[1] + 0.64)
    core.via(x0 - 0.75, y0 + DEVICE_TIES[0] + 0.39, "Metal1", "Metal3", "vss")
    core.drop("vss", x0 - 0.75, y0 + DEVICE_TIES[0] + 0.39)
    return right


# =============================================================================
# Assembly
# =============================================================================
def main():
    core = Core()
    for index, net in enumerate(TRUNKS):
        core.trunk_y[net] = CHANNEL_TOP - TRUNK_PITCH * index

    # npn array
    array = draw_array(core)
    check_centroids(core)

    # Devices, then the resistor blocks upward beside the array
    draw_devices(core, array.right + 3.0, 0.0)
    bottom = DEVICE_TIES[1] + 0.78 + BLOCK_GAP
    for name, w, l, metal, counts, chains in BLOCKS_BESIDE:
        top = bottom + plan_block(w, l, counts, chains)["height"]

        def draw(dx):
            return draw_resistor_block(core, array.right + 2.0 + dx, top, w, l, counts, chains, metal)
        core.place_clear(name, draw, [0.25 * k for k in range(100)])
        bottom = top + BLOCK_GAP
    assert bottom - BLOCK_GAP <= array.top, "the blocks beside the array stand higher than the array"

    # Resistor columns below the channel
    column_top = {}
    for name, w, l, column, x, metal, counts, chains in BLOCKS_BELOW:
        top = column_top.get(column, CHANNEL_TOP - TRUNK_PITCH * (len(TRUNKS) - 1) - 3.0)

        def draw(dx):
            return draw_resistor_block(core, x + dx, top, w, l, counts, chains, metal)
        shifts = sorted((0.25 * k for k in range(-20 if column == "left" else 0, 12)), key=abs)
        column_top[column] = top - core.place_clear(name, draw, shifts) - BLOCK_GAP

    # Trunks across the core, ports labelled at the left end
    box = core.top.dbbox()
    left, right = array.left - 2.0, box.right + 1.0
    for net in TRUNKS:
        y = core.trunk_y[net]
        core.rect(METAL2, left, y - TRUNK_WIDTH / 2, right, y + TRUNK_WIDTH / 2)
        if net in PORTS:
            core.label(METAL2_TEXT, net, left + 0.5, y)

    clashes = core.clashes()
    if clashes:
        raise RuntimeError(f"wires of different nets too close: {clashes[:5]}")

    box = core.top.dbbox()
    print(f"vref_core: {box.width():.1f} um x {box.height():.1f} um, {box.area():.0f} um2")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
