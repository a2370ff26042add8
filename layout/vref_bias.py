#!/usr/bin/env python3
# =============================================================================
# vref_bias.py  Layout of the bias mirror and its rhigh trickle
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

OUTPUT = Path("build/gds/vref_bias.gds")

# -----------------------------------------------------------------------------
# rhigh trickle
# -----------------------------------------------------------------------------
# One row of equal straight segments from q3c to vss, joined at alternate
# ends in Metal1. Neighbouring bodies share their SalBlock, implants and
# EXTBlock. The PCell draws EXTBlock and nSD itself and LVS reads this GDS,
# not one that Magic writes, so neither layer is added here.
SEGMENT_COUNT = 72
SEGMENT_W     = 0.5
SEGMENT_L     = 100.0
SEGMENT_PITCH = 0.68
HEAD          = (0.02, 0.48, 0.15, 0.41)  # Metal1 pad: x from the body, y beyond it

# -----------------------------------------------------------------------------
# Channel of Metal2 trunks above the resistor
# -----------------------------------------------------------------------------
TRUNKS       = ["vss", "q3c", "vref", "nbias", "vcas", "vdd"]
TRUNK_BOTTOM = 101.5
TRUNK_PITCH  = 1.0
TRUNK_WIDTH  = 0.5
TRUNK_SPAN   = (-0.5, 49.5)

# -----------------------------------------------------------------------------
# MOS devices
# -----------------------------------------------------------------------------
# Q3 mirror, one matched row: name and drain, left to right. Gates are on
# q3c and sources on vdd; the dummies have every terminal on vdd.
PMOS_ROW = [("dummy", "vdd"), ("xmp1", "nbias"), ("xmp0", "q3c"), ("xmp2", "vcas"), ("dummy", "vdd")]

PMOS_W       = 4.0
PMOS_L       = 8.0
PMOS_X       = 1.4
PMOS_Y       = 113.0
PMOS_PITCH   = PMOS_L + 1.68               # active to active 1 um
SOURCE_STRIP = (0.07, 0.23)
DRAIN_STRIP  = (PMOS_L + 0.45, PMOS_L + 0.61)
GATE_BAR_Y   = 112.3
NTAP_Y       = 117.7

# Each NMOS stands with its drain strip under the drain of its PMOS
NMOS_Y     = 108.0
XMN        = {"w": 1.5, "l": 4.0, "under": 1, "drain": "left"}
XMR        = {"w": 2.0, "l": 1.0, "under": 3, "drain": "right"}
PTAP_GAP   = 0.86
Q3C_DROP_X = 30.0
VDD_DROP_X = 0.05


def trunk_y(net):
    return TRUNK_BOTTOM + TRUNK_PITCH * TRUNKS.index(net)


def drop(block, net, x, y, width=0.3):
    """A Metal1 wire from (x, y) to the net's trunk, with its via."""
    block.rect(kit.METAL1, x - width / 2, y, x + width / 2, trunk_y(net))
    block.via(x, trunk_y(net), "Metal1", "Metal2")


# =============================================================================
# rhigh trickle
# =============================================================================
def draw_trickle(block):
    segment = block.pcell("rhigh", w=f"{SEGMENT_W}u", l=f"{SEGMENT_L}u", b="0")
    left = [index * SEGMENT_PITCH for index in range(SEGMENT_COUNT)]
    for x in left:
        block.place(segment, x, 0.0)

    # Joints: pairs (0, 1), (2, 3) ... below, (1, 2), (3, 4) ... above
    x1, x2, inner, outer = HEAD
    for index in range(SEGMENT_COUNT - 1):
        if index % 2 == 0:
            block.rect(kit.METAL1, left[index] + x1, -outer, left[index + 1] + x2, -inner)
        else:
            block.rect(kit.METAL1, left[index] + x1, SEGMENT_L + inner, left[index + 1] + x2, SEGMENT_L + outer)

    # Chain ends, both at the top
    middle = SEGMENT_W / 2
    drop(block, "q3c", left[0] + middle, SEGMENT_L + inner)
    drop(block, "vss", left[-1] + middle, SEGMENT_L + inner)


# =============================================================================
# MOS devices
# =============================================================================
def draw_pmos_row(block):
    """Q3 mirror as one matched row: xmp0 in the middle, dummies at the ends."""
    device = block.pcell("pmosHV", w=f"{PMOS_W}u", l=f"{PMOS_L}u", ng="1")
    source_strip, drain_strip = SOURCE_STRIP, DRAIN_STRIP
    gate_middle = 0.34 + PMOS_L / 2
    top = PMOS_Y + PMOS_W
    ntap_metal = NTAP_Y + 0.03
    right = PMOS_X + PMOS_PITCH * (len(PMOS_ROW) - 1) + PMOS_L + 0.68

    for index, (name, drain) in enumerate(PMOS_ROW):
        x = PMOS_X + PMOS_PITCH * index
        block.place(device, x, PMOS_Y)

        # Gate contact below the channel
        block.rect(kit.GATPOLY, x + gate_middle - 0.5, GATE_BAR_Y - 0.3, x + gate_middle + 0.5, PMOS_Y - 0.18)
        block.via(x + gate_middle, GATE_BAR_Y, "GatPoly", "Metal1")

        # Sources up to the n-well tie
        block.rect(kit.METAL1, x + source_strip[0], top, x + source_strip[1], ntap_metal)
        if name == "dummy":
            block.rect(kit.METAL1, x + drain_strip[0], top, x + drain_strip[1], ntap_metal)
            # Gate to the strip on the row's outer side
            strip = source_strip if index == 0 else drain_strip
            block.rect(kit.METAL1, x + strip[0], GATE_BAR_Y - 0.15, x + strip[1], PMOS_Y)
            block.rect(kit.METAL1, min(x + strip[0], x + gate_middle), GATE_BAR_Y - 0.15,
                       max(x + strip[1], x + gate_middle), GATE_BAR_Y + 0.15)
        elif drain == "q3c":
            block.rect(kit.METAL1, x + drain_strip[0], GATE_BAR_Y, x + drain_strip[1], PMOS_Y)
        else:
            block.via(x + sum(drain_strip) / 2, PMOS_Y + PMOS_W / 2, "Metal1", "Metal2")

    # Gate bar, q3c
    first = PMOS_X + PMOS_PITCH + gate_middle
    last = PMOS_X + PMOS_PITCH * 3 + gate_middle
    block.rect(kit.METAL1, first - 0.13, GATE_BAR_Y - 0.15, last + 0.13, GATE_BAR_Y + 0.15)

    # n-well tie along the row, vdd
    block.place(block.pcell("ntap1", w=f"{right - PMOS_X:.2f}u", l="1.0u"), PMOS_X, NTAP_Y)
    block.rect(kit.METAL1, VDD_DROP_X - 0.25, ntap_metal, right, NTAP_Y + 0.97)

    # Well and thick oxide over the row
    for layer in (kit.NWELL, kit.THICK_OXIDE):
        block.rect(layer, PMOS_X - 0.62, PMOS_Y - 0.62 - 0.3, right + 0.62, NTAP_Y + 1.0 + 0.62)

    # Drops to the trunks
    block.rect(kit.METAL1, VDD_DROP_X - 0.25, trunk_y("vdd"), VDD_DROP_X + 0.25, NTAP_Y + 0.97)
    block.via(VDD_DROP_X, trunk_y("vdd"), "Metal1", "Metal2")
    drop(block, "q3c", Q3C_DROP_X, GATE_BAR_Y + 0.15)


def draw_nmos(block, device, drain, source):
    """nmosHV as a diode: gate contact above the channel, tied to the drain.

    Returns the device's left edge and its source strip.
    """
    w, l = device["w"], device["l"]
    pmos_drain = PMOS_X + PMOS_PITCH * device["under"] + sum(DRAIN_STRIP) / 2
    offset = {"left": 0.15, "right": l + 0.53}
    x = pmos_drain - offset[device["drain"]]
    block.place(block.pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng="1"), x, NMOS_Y)
    drain_x = x + offset[device["drain"]]
    source_x = x + offset["left" if device["drain"] == "right" else "right"]
    gate_middle = x + 0.34 + l / 2
    contact_y = NMOS_Y + w + 0.6

    # Gate to drain above the channel
    block.rect(kit.GATPOLY, gate_middle - 0.3, NMOS_Y + w + 0.18, gate_middle + 0.3, contact_y + 0.3)
    block.via(gate_middle, contact_y, "GatPoly", "Metal1")
    block.rect(kit.METAL1, drain_x - 0.08, NMOS_Y + w, drain_x + 0.08, contact_y + 0.15)
    block.rect(kit.METAL1, min(drain_x, gate_middle) - 0.13, contact_y - 0.15,
               max(drain_x, gate_middle) + 0.13, contact_y + 0.15)

    # Drain up to its PMOS, both ends down to the trunks
    block.via(drain_x, contact_y, "Metal1", "Metal2")
    block.rect(kit.METAL2, drain_x - 0.15, contact_y, drain_x + 0.15, PMOS_Y + PMOS_W / 2)
    drop(block, drain, drain_x, NMOS_Y + 0.1)
    drop(block, source, source_x, NMOS_Y + 0.1)

    block.rect(kit.THICK_OXIDE, x - 0.5, NMOS_Y - 0.6, x + l + 1.18, NMOS_Y + w + 0.6)
    return x, source_x


def draw_nmos_pair(block):
    """xmn (nbias diode) and xmr (vcas replica) with one substrate tie between them."""
    xmn_left, xmn_source = draw_nmos(block, XMN, "nbias", "vss")
    draw_nmos(block, XMR, "vcas", "vref")

    # Substrate tie, vss through xmn's source
    tie_x = xmn_left + XMN["l"] + 0.68 + PTAP_GAP
    block.place(block.pcell("ptap1", w="0.78u", l="2.0u"), tie_x, NMOS_Y)
    block.rect(kit.METAL1, xmn_source, NMOS_Y + 0.3, tie_x + 0.64, NMOS_Y + 0.8)


# =============================================================================
# Assembly
# =============================================================================
def main():
    block = kit.Block("vref_bias")
    draw_trickle(block)
    draw_nmos_pair(block)
    draw_pmos_row(block)

    # Trunks, ports labelled at the left end
    for net in TRUNKS:
        y = trunk_y(net)
        block.rect(kit.METAL2, TRUNK_SPAN[0], y - TRUNK_WIDTH / 2, TRUNK_SPAN[1], y + TRUNK_WIDTH / 2)
        block.label("Metal2", net, TRUNK_SPAN[0] + 0.5, y)

    block.write(OUTPUT)


if __name__ == "__main__":
    main()
