# =============================================================================
# kit.py  Drawing helpers shared by the block layout scripts
# =============================================================================

import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
NSD         = (7, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
NWELL       = (31, 0)
THICK_OXIDE = (44, 0)
EXTBLOCK    = (111, 0)

METAL_LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}
TEXT_LAYERS  = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


class Block:
    """One top cell, with the kit's PCells, wires, vias and port labels."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def pcell(self, name, **params):
        """One variant of a kit PCell; parameters as the kit takes them ('2u')."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} was not created")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DTrans(rotation // 90, mirror, db.DVector(x, y))
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def bbox(self, cell):
        return cell.dbbox()

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        return self.top.shapes(self.layout.layer(*layer)).insert(box)

    def wire(self, metal, points, width):
        """A path of one width on a metal, through (x, y) points."""
        path = db.DPath([db.DPoint(x, y) for x, y in points], width)
        return self.top.shapes(self.layout.layer(*METAL_LAYERS[metal])).insert(path)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """The kit's via_stack centred at (x, y)."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        box = cell.dbbox()
        return self.place(cell, x - box.center().x, y - box.center().y)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT_LAYERS[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        box = self.top.dbbox()
        self.layout.write(str(path))
        print(f"{self.name}: {box.width():.1f} um x {box.height():.1f} um, {box.area():.0f} um2, wrote {path}")


# -----------------------------------------------------------------------------
# Blocks routed through a channel of trunks
# -----------------------------------------------------------------------------
DEVICE_GAP = 1.0            # Activ to Activ within a group of MOS devices


class RoutedBlock(Block):
    """A Block whose Metal3 pads are kept apart; the subclass gives tap()."""

    def __init__(self, name, clearance=0.3):
        super().__init__(name)
        self.clearance = clearance
        self.metal3 = []        # (net, box)

    def via(self, x, y, bottom, top, columns=2, rows=2):
        """Two by two cuts, since one leaves pads under M1.d and M2.d."""
        return super().via(x, y, bottom, top, columns, rows)

    def via_net(self, x, y, bottom, top, net):
        """A via through Metal3, whose pad joins the clash check."""
        self.via(x, y, bottom, top)
        self.metal3.append((net, db.DBox(x - 0.35, y - 0.31, x + 0.35, y + 0.31)))

    def clashes(self):
        found = []
        for index, (net, box) in enumerate(self.metal3):
            for other_net, other in self.metal3[:index]:
                if net == other_net:
                    continue
                dx = max(other.left - box.right, box.left - other.right)
                dy = max(other.bottom - box.top, box.bottom - other.top)
                if dx < self.clearance and dy < self.clearance:
                    found.append((net, other_net, str(box)))
        return found


def runs_of(items):
    """[value, first, last] for each run of equal values."""
    runs = []
    for index, value in enumerate(items):
        if runs and runs[-1][0] == value:
            runs[-1][2] = index
        else:
            runs.append([value, index, index])
    return runs


def draw_group(block, kind, x, y, devices, sign=1, lines=None):
    """Places a group from its left Activ edge at x, channel edge at y.

    sign=1 keeps the PCell upright: sources, gate bar and their taps below
    y, drains above. sign=-1 turns the group over about y. Where lines
    gives a net a height across the channel, the drain runs of that net are
    joined by a Metal2 line there and only the last one is tapped. Returns
    the group's right edge and its source bars (net, left x).
    """
    def at(offset):
        return y + sign * offset

    cell = {"n": "nmosHV", "p": "pmosHV"}[kind]
    origin, sources, drains, gates = [], [], [], []
    for name, w, l, ng, *_ in devices:
        block.place(block.pcell(cell, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y, mirror=sign < 0)
        strips = [x + 0.07 + k * (l + 0.38) for k in range(ng + 1)]
        origin.append(x)
        sources.append(strips[0::2])
        drains.append(strips[1::2])
        gates.append([x + 0.34 + k * (l + 0.38) for k in range(ng)])
        x += (l + 0.38) * ng + 0.3 + DEVICE_GAP
    right = x - DEVICE_GAP

    for index, (name, w, l, ng, drain, gate, source) in enumerate(devices):
        finger = w / ng
        for left in sources[index]:
            block.rect(METAL1, left, at(0.0), left + 0.16, at(-1.3))
        for left in drains[index]:
            block.rect(METAL1, left, at(finger), left + 0.16, at(finger + 1.3))
        for left in gates[index]:
            block.rect(GATPOLY, left, at(-0.18), left + l, at(-0.5))

    source_bars = []
    for net, first, last in runs_of([device[6] for device in devices]):
        x1, x2 = sources[first][0], max(sources[last][-1] + 0.16, sources[first][0] + 0.7)
        block.rect(METAL1, x1, at(-1.9), x2, at(-1.3))
        block.tap(net, x1 + 0.35, at(-1.6))
        source_bars.append((net, x1))

    drain_runs = runs_of([device[4] for device in devices])
    for net, first, last in drain_runs:
        finger = max(devices[k][1] / devices[k][3] for k in range(first, last + 1))
        for k in range(first, last + 1):
            height = devices[k][1] / devices[k][3]
            if height < finger:
                for left in drains[k]:
                    block.rect(METAL1, left, at(height + 1.3), left + 0.16, at(finger + 1.3))
        x1 = drains[first][0] - 0.27
        x2 = max(drains[last][-1] + 0.16, drains[first][0] + 0.43)
        block.rect(METAL1, x1, at(finger + 1.3), x2, at(finger + 1.9))
        if lines and net in lines:
            block.via(drains[first][0] + 0.08, at(lines[net]), "Metal1", "Metal2")
            if [run for run in drain_runs if run[0] == net][-1][1] != first:
                continue
        block.tap(net, drains[first][0] + 0.08, at(finger + 1.6))

    for net, offset in (lines or {}).items():
        ends = [drains[first][0] + 0.08 for run_net, first, _ in drain_runs if run_net == net]
        block.rect(METAL2, ends[0] - 0.35, at(offset) - 0.25, ends[-1] + 0.35, at(offset) + 0.25)

    for number, (net, first, last) in enumerate(runs_of([device[5] for device in devices])):
        l = devices[last][2]
        if number == 0:
            x1, x2, via_x = origin[first] - 1.5, gates[last][-1] + l, origin[first] - 1.1
        else:
            x1, x2, via_x = gates[first][0], right + 1.5, right + 1.1
        block.rect(GATPOLY, x1, at(-0.9), x2, at(-0.5))
        block.tap(net, via_x, at(-0.7), bottom="GatPoly")
    right += 2.2 if len(runs_of([device[5] for device in devices])) > 1 else 0.0
    return right, source_bars
