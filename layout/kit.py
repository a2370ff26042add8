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
