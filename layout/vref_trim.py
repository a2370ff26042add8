#!/usr/bin/env python3
# =============================================================================
# vref_trim.py  Layout of the trim ladder and its tap selector
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402
from kit import GATPOLY, METAL1, NWELL, THICK_OXIDE  # noqa: E402

OUTPUT = Path("build/gds/vref_trim.gds")

# -----------------------------------------------------------------------------
# Ladder
# -----------------------------------------------------------------------------
# Segment lengths of xseg0 (at t0) to xseg30 (at c1), as in the schematic
SEGMENT_LENGTHS = [
    2.53,  2.55,  2.565, 2.58,  2.595, 2.61,  2.63,  2.645, 2.66,  2.68,
    2.695, 2.71,  2.73,  2.745, 2.765, 2.78,  2.8,   2.815, 2.835, 2.855,
    2.87,  2.89,  2.91,  2.925, 2.945, 2.965, 2.985, 3.005, 3.025, 3.045,
    3.065,
]
SEGMENT_WIDTH = 4.0
SLOT_PITCH    = 5.0     # 1 um body gap, as in the core
HEAD_INNER    = 0.13    # head Metal1 from the body end
HEAD_OUTER    = 0.43
PAD_HALF      = 0.31    # via_stack pad, half height
BOTTOM_PAD_Y  = -HEAD_INNER - PAD_HALF
DUMMY_STRAP   = 0.4

# -----------------------------------------------------------------------------
# Selector tree
# -----------------------------------------------------------------------------
# One row of switches above the ladder for each level. The inv bus runs
# through the gate contacts and the buf bus over the devices (Metal3), and a
# Metal1 line joins each pair of drains. Tap risers and the links up to the
# next level are Metal2.
LEVELS     = 5
ROW_Y0     = 7.1
ROW_PITCH  = 3.1
GATE_Y     = -0.75      # gate contact, from the device's lower edge
INV_BUS    = GATE_Y
BUF_BUS    = 0.4
NODE_Y     = 1.6        # line that joins a pair of drains
SOURCE_DX  = -0.6       # source via, from the device's left edge
DRAIN_DX   = 0.98       # drain strip centre
SWITCH_DX  = 0.6        # level-0 switch from its tap riser

# -----------------------------------------------------------------------------
# Bit buffers
# -----------------------------------------------------------------------------
# One column a bit, left of the ladder: NMOS in the substrate beside the
# ladder, PMOS in the well. Each column has Metal2 tracks for trim, inv and
# buf; the outputs leave on Metal3 at the height of their level's buses.
COLUMN_PITCH = 4.2
LAST_COLUMN  = -5.3     # left edge of bit 4's column
FIRST_COLUMN = LAST_COLUMN - COLUMN_PITCH * (LEVELS - 1)
DEVICE_DX    = 1.0
TRIM_TRACK   = 0.15
INV_TRACK    = 2.75
BUF_TRACK    = 3.55
TRIM_Y       = NODE_Y   # trim input, from its level's row
STAGE_Y      = {"nmos_inv": 0.0, "nmos_buf": 2.4, "pmos_inv": 7.1, "pmos_buf": 10.4}
# Drain jog above the stage's lower edge. The jogs on the inv and buf tracks
# are kept 0.8 um or more apart in height, so neighbouring pads clear M2.b.
DRAIN_Y      = {"nmos_inv": 0.5, "nmos_buf": 0.5, "pmos_inv": 1.5, "pmos_buf": 0.5}

WELL_BOTTOM = 4.2
WELL_MARGIN = 0.62      # NW.c1, NW.d1, NW.e1 and NW.f1 for thick oxide
NTAP_HEIGHT = 1.0
PTAP_HEIGHT = 0.78
PTAP_ROW_Y  = -1.95
WIRE        = 0.3
TIE_INSET   = {"ptap1": 0.09, "ntap1": 0.03}   # Metal1 of the tie cells


def vline(block, metal, x, y1, y2, width=WIRE):
    block.rect(kit.METAL_LAYERS[metal], x - width / 2, y1, x + width / 2, y2)


def hline(block, metal, y, x1, x2, width=WIRE):
    block.rect(kit.METAL_LAYERS[metal], x1, y - width / 2, x2, y + width / 2)


def tie_row(block, kind, x1, x2, y, height):
    """A ptap1 or ntap1 strip under a Metal1 rail that covers the cell's own."""
    block.place(block.pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{height}u"), x1, y)
    inset = TIE_INSET[kind]
    block.rect(METAL1, x1, y + inset, x2, y + height - inset)


def via(block, x, y, bottom, top):
    """A via_stack with its pads drawn again in the top cell.

    Sign-off checks the layout as Magic writes it back, with only a bare
    enclosure around each cut of a via_stack. A pad that no wire meets then
    fails M1.d or M2.d, so every pad is also drawn as top-cell metal.
    """
    block.via(x, y, bottom, top)
    metals = list(kit.METAL_LAYERS)
    first = metals.index(bottom) if bottom in metals else 0
    for metal in metals[first:metals.index(top) + 1]:
        block.rect(kit.METAL_LAYERS[metal], x - 0.35, y - PAD_HALF, x + 0.35, y + PAD_HALF)


# =============================================================================
# Ladder
# =============================================================================
def draw_ladder(block):
    """Segments in one row, dummies at both ends; returns the tap pads.

    Slot i holds xseg(i-1), slots 0 and 32 the dummies. The chain snakes, so
    even taps join top heads and odd taps bottom heads.
    """
    lengths = [SEGMENT_LENGTHS[0]] + SEGMENT_LENGTHS + [SEGMENT_LENGTHS[-1]]
    left = [SLOT_PITCH * slot for slot in range(len(lengths))]
    top_head = [(length + HEAD_INNER, length + HEAD_OUTER) for length in lengths]
    bottom_head = (-HEAD_OUTER, -HEAD_INNER)

    # Segments, each with its own length
    for slot, length in enumerate(lengths):
        block.place(block.pcell("rppd", w=f"{SEGMENT_WIDTH:g}u", l=f"{length:g}u", b="0"), left[slot], 0.0)

    # Tap straps between neighbouring heads
    for tap in range(1, len(SEGMENT_LENGTHS)):
        x1, x2 = left[tap] + 0.02, left[tap + 1] + SEGMENT_WIDTH - 0.02
        if tap % 2:
            block.rect(METAL1, x1, bottom_head[0], x2, bottom_head[1])
        else:
            block.rect(METAL1, x1, min(top_head[tap][0], top_head[tap + 1][0]),
                       x2, max(top_head[tap][1], top_head[tap + 1][1]))

    # Tap pads on the head of the segment below each tap; c1 at the far end,
    # its pad off centre to clear the tap30 riser
    pads = []
    for tap in range(len(SEGMENT_LENGTHS)):
        x = left[tap + 1] + SEGMENT_WIDTH / 2
        y = top_head[tap + 1][0] + PAD_HALF if tap % 2 == 0 else BOTTOM_PAD_Y
        via(block, x, y, "Metal1", "Metal2")
        pads.append((x, y))
    last = left[-2] + SEGMENT_WIDTH - 0.4
    via(block, last, BOTTOM_PAD_Y, "Metal1", "Metal2")
    riser = left[-1] + SEGMENT_WIDTH / 2
    hline(block, "Metal2", BOTTOM_PAD_Y, last, riser + WIRE / 2)
    pads.append((riser, BOTTOM_PAD_Y))

    # Dummies, both heads to the vss tie row below
    tie_top = PTAP_ROW_Y + PTAP_HEIGHT - TIE_INSET["ptap1"]
    for slot, strap in ((0, left[0] - 0.5 - DUMMY_STRAP), (len(lengths) - 1, left[-1] + SEGMENT_WIDTH + 0.5)):
        block.rect(METAL1, strap, tie_top - 0.2, strap + DUMMY_STRAP, top_head[slot][1])
        for low, high in (bottom_head, top_head[slot]):
            block.rect(METAL1, min(strap, left[slot] + 0.02), low,
                       max(strap + DUMMY_STRAP, left[slot] + SEGMENT_WIDTH - 0.02), high)

    # Substrate tie row under the ladder
    tie_row(block, "ptap1", FIRST_COLUMN - 1.0, left[-1] + SEGMENT_WIDTH + 1.2, PTAP_ROW_Y, PTAP_HEIGHT)
    return pads


# =============================================================================
# Selector tree
# =============================================================================
def draw_switch(block, x, y, bus):
    """One pmosHV switch: gate to its bus, source via on the left."""
    block.place(block.pcell("pmosHV", w="1u", l="0.45u", ng="1"), x, y)

    # Gate contact below, on the inv bus or jogged up to the buf bus
    gate_x = x + 0.565
    block.rect(GATPOLY, x + 0.34, y + GATE_Y, x + 0.79, y - 0.18)
    if bus == "inv":
        via(block, gate_x, y + INV_BUS, "GatPoly", "Metal3")
    else:
        via(block, gate_x, y + GATE_Y, "GatPoly", "Metal2")
        vline(block, "Metal2", gate_x, y + GATE_Y, y + BUF_BUS)
        via(block, gate_x, y + BUF_BUS, "Metal2", "Metal3")

    # Source jog and via
    block.rect(METAL1, x + SOURCE_DX - 0.35, y + 0.19, x + 0.23, y + 0.81)
    via(block, x + SOURCE_DX, y + 0.5, "Metal1", "Metal2")

    # Drain strip up to the pair line
    block.rect(METAL1, x + 0.9, y + 1.0, x + 1.06, y + NODE_Y + WIRE / 2)


def draw_tree(block, pads):
    """Five rows of switches; returns their x positions, level by level."""
    positions = [[x + SWITCH_DX for x, _ in pads]]
    for level in range(1, LEVELS):
        below = positions[-1]
        positions.append([(below[2 * j] + below[2 * j + 1]) / 2 + DRAIN_DX - SOURCE_DX
                          for j in range(len(below) // 2)])

    for level, row in enumerate(positions):
        y = ROW_Y0 + ROW_PITCH * level
        for index, x in enumerate(row):
            draw_switch(block, x, y, "inv" if index % 2 == 0 else "buf")

        # Links from the pair lines below, or tap risers at level 0. Every
        # riser starts at the bottom heads, so each segment has the same
        # Metal2 line across its body.
        for index, x in enumerate(row):
            source_x = x + SOURCE_DX
            if level == 0:
                bottom = BOTTOM_PAD_Y
            else:
                bottom = y - ROW_PITCH + NODE_Y
                via(block, source_x, bottom, "Metal1", "Metal2")
            vline(block, "Metal2", source_x, bottom, y + 0.5)

        # Pair lines (s nodes, and g1 at the top)
        for j in range(0, len(row), 2):
            hline(block, "Metal1", y + NODE_Y, row[j] + 0.9, row[j + 1] + 1.06)
    return positions


# =============================================================================
# Bit buffers
# =============================================================================
def draw_stage(block, kind, stage, left, width, gate_track, drain_track):
    """One inverter device with its gate and drain jogged to column tracks."""
    x, y = left + DEVICE_DX, STAGE_Y[stage]
    block.place(block.pcell(kind, w=f"{width:g}u", l="0.45u", ng="1"), x, y)

    # Gate contact below, jogged to its track on Metal2
    gate_x = x + 0.565
    block.rect(GATPOLY, x + 0.34, y + GATE_Y, x + 0.79, y - 0.18)
    via(block, gate_x, y + GATE_Y, "GatPoly", "Metal2")
    hline(block, "Metal2", y + GATE_Y, min(gate_x, left + gate_track), max(gate_x, left + gate_track))

    # Source to the supply strap, drain to its track on Metal1
    drain_y = y + DRAIN_Y[stage]
    block.rect(METAL1, left, y + 0.19, x + 0.23, y + 0.81)
    hline(block, "Metal1", drain_y, x + 0.9, left + drain_track)
    via(block, left + drain_track, drain_y, "Metal1", "Metal2")


def draw_buffer(block, bit, left, ntap_y):
    """Column of bit: inverter (trim to inv) and buffer stage (inv to buf)."""
    stages = [("nmosHV", "nmos_inv", 1.0, TRIM_TRACK, INV_TRACK),
              ("nmosHV", "nmos_buf", 1.0, INV_TRACK, BUF_TRACK),
              ("pmosHV", "pmos_inv", 2.0, TRIM_TRACK, INV_TRACK),
              ("pmosHV", "pmos_buf", 2.0, INV_TRACK, BUF_TRACK)]
    for kind, stage, width, gate_track, drain_track in stages:
        draw_stage(block, kind, stage, left, width, gate_track, drain_track)

    # Supply straps: vss down to the tie row, vdd down to the well tie row
    block.rect(METAL1, left, PTAP_ROW_Y + 0.09, left + WIRE, STAGE_Y["nmos_buf"] + 0.81)
    block.rect(METAL1, left, ntap_y + 0.03, left + WIRE, STAGE_Y["pmos_buf"] + 0.81)

    # Tracks, with the trim input and the two outputs on Metal3
    row_y = ROW_Y0 + ROW_PITCH * bit
    ends = {TRIM_TRACK: row_y + TRIM_Y, INV_TRACK: row_y + INV_BUS, BUF_TRACK: row_y + BUF_BUS}
    for track, (low, high) in {TRIM_TRACK: (GATE_Y, STAGE_Y["pmos_inv"] + GATE_Y),
                               INV_TRACK: (DRAIN_Y["nmos_inv"], STAGE_Y["pmos_buf"] + GATE_Y),
                               BUF_TRACK: (STAGE_Y["nmos_buf"] + DRAIN_Y["nmos_buf"],
                                           STAGE_Y["pmos_buf"] + DRAIN_Y["pmos_buf"])}.items():
        end = ends[track]
        vline(block, "Metal2", left + track, min(low, end), max(high, end))
        via(block, left + track, end, "Metal2", "Metal3")
    return {name: (left + track, ends[track]) for name, track in
            (("trim", TRIM_TRACK), ("inv", INV_TRACK), ("buf", BUF_TRACK))}


# =============================================================================
# Assembly
# =============================================================================
def main():
    block = kit.Block("vref_trim")

    # Matching: 31 graded segments in ladder order, one row, one width,
    # a tied dummy at each end
    pads = draw_ladder(block)

    # Tree beside the taps: each level-0 switch stands over its own tap
    positions = draw_tree(block, pads)

    # Bit buffers at the trim pins' side, one column a bit
    ntap_y = WELL_BOTTOM + WELL_MARGIN
    pin_x = FIRST_COLUMN - 1.0
    for bit in range(LEVELS):
        ends = draw_buffer(block, bit, FIRST_COLUMN + COLUMN_PITCH * bit, ntap_y)
        row = positions[bit]

        # Buses along the row
        hline(block, "Metal3", ends["inv"][1], ends["inv"][0] - 0.35, row[-2] + 0.565 + 0.35, 0.4)
        hline(block, "Metal3", ends["buf"][1], ends["buf"][0] - 0.35, row[-1] + 0.565 + 0.35, 0.4)

        # trim input from the pin
        hline(block, "Metal3", ends["trim"][1], pin_x - 0.35, ends["trim"][0])
        via(block, pin_x, ends["trim"][1], "Metal2", "Metal3")
        block.label("Metal2", f"trim{bit}", pin_x, ends["trim"][1])

    # Well, thick oxide and the vdd tie row under the tree and the PMOS
    right = max(x for row in positions for x in row)
    top_row = ROW_Y0 + ROW_PITCH * (LEVELS - 1)
    well_left = FIRST_COLUMN + 0.2
    well_right = right + 1.13 + WELL_MARGIN
    well_top = top_row + 1.0 + WELL_MARGIN
    block.rect(NWELL, well_left, WELL_BOTTOM, well_right, well_top)
    block.rect(THICK_OXIDE, well_left, WELL_BOTTOM, well_right, well_top)
    block.rect(THICK_OXIDE, well_left, STAGE_Y["nmos_inv"] - 0.6, LAST_COLUMN + COLUMN_PITCH - 0.2, WELL_BOTTOM)
    tie_row(block, "ntap1", well_left + WELL_MARGIN, right + 1.13, ntap_y, NTAP_HEIGHT)
    block.rect(METAL1, FIRST_COLUMN, ntap_y + 0.03, well_left + WELL_MARGIN, ntap_y + NTAP_HEIGHT - 0.03)

    # Ports
    vss_x, vss_y = pin_x, PTAP_ROW_Y + PTAP_HEIGHT / 2
    via(block, vss_x, vss_y, "Metal1", "Metal2")
    block.label("Metal2", "vss", vss_x, vss_y)
    vdd_x, vdd_y = pads[0][0] + SLOT_PITCH / 2 + 0.7, ntap_y + NTAP_HEIGHT / 2   # between tap risers
    via(block, vdd_x, vdd_y, "Metal1", "Metal2")
    block.label("Metal2", "vdd", vdd_x, vdd_y)
    block.label("Metal2", "t0", pads[0][0], WELL_BOTTOM)
    block.label("Metal2", "c1", pads[-1][0], WELL_BOTTOM)
    g1_x = sum(x + DRAIN_DX for x in positions[-1]) / 2
    g1_y = top_row + NODE_Y
    via(block, g1_x, g1_y, "Metal1", "Metal2")
    block.label("Metal2", "g1", g1_x, g1_y)

    block.write(OUTPUT)


if __name__ == "__main__":
    main()
