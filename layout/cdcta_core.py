import argparse
import os
import sys

KLAYOUT_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
TEXT = 25  # datatype of a port label on its metal


# DRAWING PRIMITIVES
class Block:
    """One cell being drawn, with the boxes of its ports for the level above."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}

    def layer(self, name, datatype=None):
        number, purpose = LAYER[name]
        return self.layout.layer(number, purpose if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, layer):
        """Merged boxes of one layer of a placed PCell, in this cell's um."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted((trans * b for b in boxes), key=lambda b: (b.left, b.bottom))

    def via(self, x, y, bottom, top, columns=2, rows=2):
        """Via stack centred on (x, y) from one layer up to another."""
        cell, trans = self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top,
                                 vn_columns=columns, vn_rows=rows)
        return cell.dbbox().transformed(trans)

    def place(self, child, x, y, rotation=0, mirror=False):
        """Instance of another Block; returns its ports moved into this cell."""
        trans = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell.cell_index(), trans))
        return {net: [(layer, trans * box) for layer, box in boxes] for net, boxes in child.pins.items()}

    def pin(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer, box))

    def label(self, net, layer, x, y):
        """Port label on its metal, in the top cell only."""
        number, _ = LAYER[layer]
        text = pya.DText(net, pya.DTrans(pya.DVector(x, y)))
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(text)

    def mos(self, kind, x, y, w, l, ng, gate="top"):
        """Multi-finger MOS from the kit's PCell with a poly strap over its gates.

        Returns the Metal1 columns (source first, then alternating drain and
        source) and the Metal1 strap of the gate.
        """
        finger = w / ng
        cell, trans = self.pcell(kind, x, y, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
        active = self.shapes_of(cell, trans, "Activ")[0]
        poly = self.shapes_of(cell, trans, "GatPoly")
        columns = [b for b in self.shapes_of(cell, trans, "Metal1") if b.height() > finger * 0.5]
        if gate == "top":
            y1, y2 = active.top + 0.18, active.top + 0.58
        else:
            y1, y2 = active.bottom - 0.58, active.bottom - 0.18
        self.box("GatPoly", poly[0].left, y1, poly[-1].right, y2)
        contacts = []
        xc = poly[0].left + 0.07
        while xc + 0.16 <= poly[-1].right - 0.07:
            contacts.append(xc)
            xc += 0.36
        for xc in contacts:
            self.box("Cont", xc, y1 + 0.12, xc + 0.16, y1 + 0.28)
        strap = self.box("Metal1", poly[0].left, y1 + 0.05, poly[-1].right, y2 - 0.05)
        return {"columns": columns, "gate": strap, "active": active, "bbox": cell.dbbox().transformed(trans)}

    def tap(self, kind, x, y, length, width=None):
        """Substrate (ptap1) or well (ntap1) tap strip, vertical, from (x, y)."""
        width = width or (0.6 if kind == "ptap1" else 1.0)
        cell, trans = self.pcell(kind, x, y, w=f"{width:.2f}u", l=f"{length:.2f}u")
        return self.shapes_of(cell, trans, "Metal1")[0]


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


# TRANSCONDUCTOR UNITS


# CAPACITOR ARRAY


# CDU, BIAS AND LINES


# CORE
def draw_core(layout):
    raise NotImplementedError("cdcta_core is not assembled yet")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="cdcta_core")
    args = parser.parse_args()
    layout = new_layout()
    builders = {"cdcta_core": draw_core}
    block = builders[args.cell](layout)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    print(f"{block.cell.name}: {block.cell.dbbox().width():.1f} x {block.cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
