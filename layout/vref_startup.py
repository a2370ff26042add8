#!/usr/bin/env python3
# =============================================================================
# vref_startup.py  Layout of the start-up injector and its pull-up
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402
from kit import GATPOLY, METAL1, METAL2, THICK_OXIDE  # noqa: E402

OUTPUT = Path("build/gds/vref_startup.gds")

# -----------------------------------------------------------------------------
# rhigh pull-up
# -----------------------------------------------------------------------------
# Equal straight segments side by side, joined at alternate ends in Metal1,
# from enable (segment 0, next to the devices) to vdd (the last segment).
# The PCell draws EXTBlock and nSD itself and LVS reads this GDS, so neither
# layer is added here.
SEGMENT_COUNT = 28
SEGMENT_W     = 0.5
SEGMENT_L     = 100.0
SEGMENT_PITCH = 0.68
HEAD          = (0.02, 0.48, 0.15, 0.41)  # Metal1 pad: x from the body, y beyond it
CHAIN_X       = 5.5

# -----------------------------------------------------------------------------
# MOS column
# -----------------------------------------------------------------------------
# Both devices stand turned by 90 degrees, so their channels run upward
# beside the chain: the injector on top, the detector below it. Both sit
# under VREF's entry at the block's left edge, with one substrate tie
# column between them and the edge.
#   name      l (um)  bottom strip  top strip  gate
#   -------   ------  ------------  ---------  ------
#   xinject      4     vref          vdd        enable, contact on the right
#   xdetect     22     vss           enable     vref, contact on the left
MOS_W       = 1.0
INJECT_L    = 4.0
DETECT_L    = 22.0
MOS_X       = 2.5                           # Activ left edge
INJECT_Y    = 94.0                          # Activ bottom edge
DEVICE_GAP  = 1.0                           # Activ to Activ
DETECT_Y    = INJECT_Y - DEVICE_GAP - (DETECT_L + 0.68)
GATE_REACH  = 0.7                           # Activ edge to the gate contact's centre
ENABLE_X    = 4.2                           # centre of the enable rise
RISE_WIDTH  = 0.5
OXIDE_SPAN  = (1.2, 4.8)                    # thick oxide, x
TIE_X       = 0.0
TIE_MARGIN  = 0.5                           # tie beyond the devices, above and below

# -----------------------------------------------------------------------------
# Channel of Metal2 trunks above the chain
# -----------------------------------------------------------------------------
TRUNKS       = ["vdd", "vss", "vref"]
TRUNK_BOTTOM = 101.5
TRUNK_PITCH  = 1.0
TRUNK_WIDTH  = 0.5


def trunk_y(net):
    return TRUNK_BOTTOM + TRUNK_PITCH * TRUNKS.index(net)


def via(block, x, y, bottom, top):
    """A via_stack of two by two cuts; one cut leaves pads under M1.d and M2.d."""
    block.via(x, y, bottom, top, columns=2, rows=2)


def segment_left(index):
    return CHAIN_X + SEGMENT_PITCH * index


# =============================================================================
# rhigh pull-up
# =============================================================================
def draw_pull_up(block):
    """Folded chain, both ends at the top; returns its right edge."""
    # Matching: equal straight segments at one pitch
    segment = block.pcell("rhigh", w=f"{SEGMENT_W}u", l=f"{SEGMENT_L}u", b="0")
    for index in range(SEGMENT_COUNT):
        block.place(segment, segment_left(index), 0.0)

    # Joints: pairs (0, 1), (2, 3) ... below, (1, 2), (3, 4) ... above
    x1, x2, inner, outer = HEAD
    for index in range(SEGMENT_COUNT - 1):
        if index % 2 == 0:
            y1, y2 = -outer, -inner
        else:
            y1, y2 = SEGMENT_L + inner, SEGMENT_L + outer
        block.rect(METAL1, segment_left(index) + x1, y1, segment_left(index + 1) + x2, y2)

    # vdd end up to its trunk
    x = segment_left(SEGMENT_COUNT - 1) + SEGMENT_W / 2
    block.rect(METAL1, x - 0.15, SEGMENT_L + inner, x + 0.15, trunk_y("vdd"))
    via(block, x, trunk_y("vdd"), "Metal1", "Metal2")
    return segment_left(SEGMENT_COUNT - 1) + SEGMENT_W + 0.2


# =============================================================================
# MOS column
# =============================================================================
def place_upright(block, l, y):
    """nmosHV turned by 90 degrees, Activ from (MOS_X, y); returns the strips' y spans."""
    device = block.pcell("nmosHV", w=f"{MOS_W}u", l=f"{l}u", ng="1")
    block.place(device, MOS_X + MOS_W, y, rotation=90)
    return (y + 0.07, y + 0.23), (y + l + 0.45, y + l + 0.61)


def gate_contact(block, x, y):
    """A poly tab from the gate out to a contact centred at (x, y)."""
    edge = MOS_X if x < MOS_X else MOS_X + MOS_W
    block.rect(GATPOLY, min(x - 0.3, edge), y - 0.3, max(x + 0.3, edge), y + 0.3)
    block.via(x, y, "GatPoly", "Metal1")


def draw_devices(block):
    # Matching: detector and injector together under VREF's entry
    inject_bottom, inject_top = place_upright(block, INJECT_L, INJECT_Y)
    detect_bottom, detect_top = place_upright(block, DETECT_L, DETECT_Y)
    right = MOS_X + MOS_W
    vref_x = MOS_X - GATE_REACH
    half = RISE_WIDTH / 2

    # vref: detector gate, injector source, up to the trunk
    gate_y = DETECT_Y + 0.34 + DETECT_L - 0.5
    gate_contact(block, vref_x, gate_y)
    block.rect(METAL1, vref_x - half, gate_y - 0.15, vref_x + half, trunk_y("vref"))
    block.rect(METAL1, vref_x - half, inject_bottom[0], right, inject_bottom[1])
    via(block, vref_x, trunk_y("vref"), "Metal1", "Metal2")

    # enable: detector drain, injector gate, over to the chain's first head
    gate_contact(block, ENABLE_X, INJECT_Y + 0.34 + INJECT_L / 2)
    block.rect(METAL1, MOS_X, detect_top[0], ENABLE_X + half, detect_top[1])
    block.rect(METAL1, ENABLE_X - half, detect_top[0], ENABLE_X + half, SEGMENT_L + HEAD[3])
    block.rect(METAL1, ENABLE_X - half, SEGMENT_L + HEAD[2], CHAIN_X + HEAD[1], SEGMENT_L + HEAD[3])

    # vdd: injector drain up to the trunk
    drain_x = MOS_X + MOS_W / 2
    block.rect(METAL1, drain_x - 0.3, inject_top[0], drain_x + 0.3, trunk_y("vdd"))
    via(block, drain_x, trunk_y("vdd"), "Metal1", "Metal2")

    # One thick-oxide region over both devices and their gate tabs
    block.rect(THICK_OXIDE, OXIDE_SPAN[0], DETECT_Y - 0.52, OXIDE_SPAN[1], INJECT_Y + INJECT_L + 0.68 + 0.52)

    # Substrate tie column, vss through the detector source
    tie_bottom = DETECT_Y - TIE_MARGIN
    tie_top = INJECT_Y + INJECT_L + 0.68 + TIE_MARGIN
    block.place(block.pcell("ptap1", w="0.78u", l=f"{tie_top - tie_bottom:.2f}u"), TIE_X, tie_bottom)
    block.rect(METAL1, TIE_X + 0.14, detect_bottom[0], right, detect_bottom[1])
    block.rect(METAL1, TIE_X + 0.14, tie_bottom + 0.07, TIE_X + 0.64, trunk_y("vss"))
    via(block, TIE_X + 0.39, trunk_y("vss"), "Metal1", "Metal2")


# =============================================================================
# Assembly
# =============================================================================
def main():
    block = kit.Block("vref_startup")
    right = draw_pull_up(block)
    draw_devices(block)

    # Trunks, ports labelled at the left edge beside the devices
    for net in TRUNKS:
        y = trunk_y(net)
        block.rect(METAL2, TIE_X, y - TRUNK_WIDTH / 2, right, y + TRUNK_WIDTH / 2)
        block.label("Metal2", net, TIE_X + 0.3, y)

    block.write(OUTPUT)


if __name__ == "__main__":
    main()
