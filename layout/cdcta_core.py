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
GM_WIDTH = 43.0
GM_HEIGHT = 45.8


def device_row(block, kind, x, y, w, l, ng, pattern, pitch, gate, skip=""):
    """Devices in one row, tagged by the pattern's letters (for example ABBA)."""
    placed = []
    for index, tag in enumerate(pattern):
        if tag in skip:
            continue
        gate_side = gate[tag] if isinstance(gate, dict) else gate
        placed.append((tag, block.mos(kind, x + index * pitch, y, w, l, ng, gate_side)))
    return placed


def columns_of(placed, tag, drains):
    """Metal1 columns of every device with this tag: drains (odd) or sources (even)."""
    return [c for t, device in placed if t == tag for c in device["columns"][1 if drains else 0::2]]


def bus(block, y, x1, x2, columns):
    """Metal2 bus along a row with a Via1 on each column."""
    block.box("Metal2", x1, y - 0.25, x2, y + 0.25)
    for column in columns:
        block.via(column.center().x, y, "Metal1", "Metal2", 1, 1)


def gate_line(block, placed, tag=None):
    """Metal1 line joining the gate straps of the tagged devices; returns its centre y."""
    straps = [device["gate"] for t, device in placed if tag is None or t == tag]
    block.box("Metal1", min(s.left for s in straps), straps[0].bottom, max(s.right for s in straps), straps[0].top)
    return straps[0].center().y


def riser(block, x, y1, y2):
    return block.box("Metal3", x - 0.25, y1, x + 0.25, y2)


def drop(block, x, y):
    """Metal3 riser onto a Metal2 bus."""
    block.via(x, y, "Metal2", "Metal3", 2, 1)


def gate_drop(block, x, y):
    """Metal3 riser onto a Metal1 gate line, with the Metal2 pad that M2.d needs."""
    block.via(x, y, "Metal1", "Metal3", 2, 1)
    block.box("Metal2", x - 0.4, y - 0.2, x + 0.4, y + 0.2)


def supply_rail(block, net, tap, y1, y2, width):
    """Metal1 and Metal2 rail across the unit over a horizontal tap strip."""
    block.box("Metal1", 0, y1, width, y2)
    rail = block.box("Metal2", 0, y1, width, y2)
    yc = (y1 + y2) / 2
    x = 1.5
    while x < width - 1:
        block.via(x, yc, "Metal1", "Metal2", 2, 1)
        x += 3.0
    # The strip stops 0.24 um short of each end, so an ntap's nBuLay abuts the next unit's (NBL.b).
    tap_width = 0.6 if tap == "ptap1" else 1.0
    block.pcell(tap, width - 0.24, yc - tap_width / 2, rotation=1, w=f"{tap_width:.2f}u", l=f"{width - 0.48:.2f}u")
    block.pin(net, "Metal2", rail)
    return rail


def draw_gm_unit(layout, positive, top=False):
    block = Block(layout, "gm_unit_pos" if positive else "gm_unit")
    width = GM_WIDTH
    skip = "A" if positive else ""  # gm_unit_pos has no xnca/xnsa; their places stay empty

    # RAILS
    vss_low = supply_rail(block, "vss", "ptap1", 0.5, 2.0, width)
    vss_high = supply_rail(block, "vss", "ptap1", 24.2, 25.7, width)
    vdd = supply_rail(block, "vdd", "ntap1", 43.3, 45.3, width)
    vcn = block.box("Metal2", 0, 30.6, width, 31.2)
    vcp = block.box("Metal2", 0, 32.0, width, 32.8)
    block.pin("vcn", "Metal2", vcn)
    block.pin("vcp", "Metal2", vcp)
    block.box("NWell", 0, 33.5, width, GM_HEIGHT)
    riser(block, 0.6, vss_low.bottom, vss_high.top)
    drop(block, 0.6, vss_low.center().y)
    drop(block, 0.6, vss_high.center().y)

    # INPUT PAIR
    # A checkerboard of ng=2 cells over two rows puts both centroids on the unit's axis.
    pair_gates = {"A": "top", "B": "bottom"}
    pair = []
    for y, pattern in ((3.2, "ABABABAB"), (10.6, "BABABABA")):
        row = device_row(block, "nmos", 1.0, y, 10, 1, 2, pattern, 3.66, pair_gates)
        pair.append(row)
        bus(block, y + 0.55, 1.0, 29.68, columns_of(row, "A", False))  # sa
        bus(block, y + 1.65, 1.0, 29.68, columns_of(row, "B", False))  # sb
        bus(block, y + 3.25, 1.0, 29.68, columns_of(row, "A", True))   # da
        bus(block, y + 4.35, 1.0, 29.68, columns_of(row, "B", True))   # db
        gate_drop(block, 5.5, gate_line(block, row, "A"))
        gate_drop(block, 7.0, gate_line(block, row, "B"))
    inp = riser(block, 5.5, 0, pair[1][1][1]["gate"].center().y)
    inn = riser(block, 7.0, 0, pair[1][0][1]["gate"].center().y)

    # TAILS AND DEGENERATION
    tails = device_row(block, "nmos", 1.0, 17.6, 12, 1, 2, "ABBA", 3.66, "bottom")
    bus(block, 18.45, 1.0, 17.3, columns_of(tails, "A", True))  # sa
    bus(block, 19.65, 1.0, 17.95, columns_of(tails, "B", True))  # sb
    for tag in "AB":
        for column in columns_of(tails, tag, False):
            block.box("Metal1", column.left, column.top, column.right, vss_high.bottom + 0.2)
    vbn_y = gate_line(block, tails)
    gate_drop(block, 2.5, vbn_y)
    vbn = riser(block, 2.5, 0, vbn_y)
    block.pcell("rppd", 16.0, 18.665, w="2u", l="3u")  # heads centred on the sa bus and at 21.88
    block.via(17.0, 18.45, "Metal1", "Metal2", 2, 1)
    gate_drop(block, 17.6, 21.88)
    riser(block, 16.4, 3.2 + 0.55, 18.45)
    riser(block, 17.6, 3.2 + 1.65, 21.88)
    for row in pair:
        y = row[0][1]["active"].bottom
        drop(block, 16.4, y + 0.55)
        drop(block, 17.6, y + 1.65)
    drop(block, 16.4, 18.45)
    drop(block, 17.6, 19.65)

    # SINKS
    sinks = device_row(block, "nmos", 19.6, 17.6, 10, 2, 2, "ABBA", 5.66, "bottom", skip)
    if not positive:
        bus(block, 18.45, 19.6, 41.64, columns_of(sinks, "A", True))  # xa
    bus(block, 19.65, 19.6, 41.64, columns_of(sinks, "B", True))  # xb
    for tag in "AB":
        for column in columns_of(sinks, tag, False):
            block.box("Metal1", column.left, column.top, column.right, vss_high.bottom + 0.2)
    vbs_y = gate_line(block, sinks)
    gate_drop(block, 33.0, vbs_y)
    vbs = riser(block, 33.0, 0, vbs_y)

    # NMOS CASCODES
    cascodes = device_row(block, "nmos", 12.6, 26.5, 64, 0.5, 16, "AB", 15.38, "top", skip)
    if not positive:
        bus(block, 27.05, 12.6, 26.98, columns_of(cascodes, "A", False))  # xa
        bus(block, 29.75, 12.6, 26.98, columns_of(cascodes, "A", True))         # outa
        riser(block, 24.5, 18.45, 27.05)
        drop(block, 24.5, 18.45)
        drop(block, 24.5, 27.05)
    bus(block, 27.05, 27.98, 42.36, columns_of(cascodes, "B", False))  # xb
    bus(block, 29.75, 27.98, 42.36, columns_of(cascodes, "B", True))   # outb
    riser(block, 40.0, 19.65, 27.05)
    drop(block, 40.0, 19.65)
    drop(block, 40.0, 27.05)
    vcn_line = [device["gate"] for _, device in cascodes]
    block.box("Metal1", vcn_line[0].left, vcn_line[0].bottom, vcn_line[-1].right, vcn_line[0].top)
    x = vcn_line[0].left + 1.0
    while x < vcn_line[-1].right - 0.5:
        block.via(x, vcn_line[0].center().y, "Metal1", "Metal2", 2, 1)
        x += 3.0

    # FOLDED SOURCES
    sources = device_row(block, "pmos", 1.0, 34.6, 24, 0.5, 4, "ABBA", 4.42, "bottom")
    bus(block, 35.45, 1.0, 18.08, columns_of(sources, "A", True))  # da
    bus(block, 36.65, 1.0, 18.08, columns_of(sources, "B", True))  # db
    for tag in "AB":
        for column in columns_of(sources, tag, False):
            block.box("Metal1", column.left, column.top, column.right, vdd.bottom + 0.2)
    vbp_y = gate_line(block, sources)
    gate_drop(block, 4.0, vbp_y)
    vbp = riser(block, 4.0, 0, vbp_y)

    # PMOS CASCODES
    folded = device_row(block, "pmos", 20.0, 34.6, 32, 0.35, 4, "AB", 3.82, "bottom")
    bus(block, 37.65, 8.15, 23.22, columns_of(folded, "A", False))   # da
    bus(block, 38.85, 9.65, 27.04, columns_of(folded, "B", False))   # db
    bus(block, 40.05, 20.0, 23.22, columns_of(folded, "A", True))    # outa
    bus(block, 41.25, 23.82, 29.15, columns_of(folded, "B", True))   # outb
    for _, device in folded:
        strap = device["gate"]
        xc = strap.center().x
        block.box("Metal1", xc - 0.4, vcp.center().y - 0.2, xc + 0.4, strap.top)
        block.via(xc, vcp.center().y, "Metal1", "Metal2", 2, 1)
    block.box("pSD", 0.82, 34.3, 18.26, 40.9)
    block.box("pSD", 19.82, 34.3, 27.22, 42.9)

    # DRAINS OF THE PAIR
    riser(block, 8.5, 3.2 + 3.25, 37.65)
    riser(block, 10.0, 3.2 + 4.35, 38.85)
    for row in pair:
        y = row[0][1]["active"].bottom
        drop(block, 8.5, y + 3.25)
        drop(block, 10.0, y + 4.35)
    for x, y in ((8.5, 35.45), (8.5, 37.65), (10.0, 36.65), (10.0, 38.85)):
        drop(block, x, y)

    # OUTPUTS
    if positive:
        riser(block, 21.5, vss_high.center().y, 40.05)  # xmca's drain on vss
        drop(block, 21.5, vss_high.center().y)
    else:
        outa = riser(block, 21.5, 0, 40.05)
        drop(block, 21.5, 29.75)
    drop(block, 21.5, 40.05)
    outb = riser(block, 28.8, 0, 41.25)
    drop(block, 28.8, 29.75)
    drop(block, 28.8, 41.25)

    # PORTS
    stubs = {"inp": inp, "inn": inn, "vbn": vbn, "vbs": vbs, "vbp": vbp}
    if positive:
        stubs["out"] = outb
    else:
        stubs["outa"] = outa
        stubs["outb"] = outb
    for net, line in stubs.items():
        block.pin(net, "Metal3", pya.DBox(line.left, 0, line.right, 2.0))
    if top:
        for net, boxes in block.pins.items():
            layer, box = boxes[0]
            block.label(net, layer, box.left + 0.25, box.bottom + 0.25)
    return block


GM_ROW = [  # unit, inp, inn, outputs, bias line suffix
    ("gm_unit_pos", "n1", "vcm1", ["n2"], "1"),
    ("gm_unit_pos", "n1", "vcm1", ["nsum"], "1"),
    ("gm_unit_pos", "n2", "vcm2", ["n3"], "2"),
    ("gm_unit_pos", "rep_inp", "rep_inn", ["rep_out"], "r"),
    ("gm_unit_pos", "n2", "vcm2", ["nsum"], "2"),
    ("gm_unit", "n3", "vcm3", ["n2", "n4"], "3"),
    ("gm_unit", "n4", "vcm4", ["n3", "iout"], "4"),
]


def draw_gm_row(layout, top=False):
    """Seven units in one orientation; a net shared by two units keeps one stub in each."""
    block = Block(layout, "gm_row")
    units = {"gm_unit_pos": draw_gm_unit(layout, True), "gm_unit": draw_gm_unit(layout, False)}
    for index, (unit, inp, inn, outputs, suffix) in enumerate(GM_ROW):
        ports = block.place(units[unit], index * GM_WIDTH, 0)
        names = {"inp": inp, "inn": inn, "vbn": "vbn" + suffix, "vbs": "vbs" + suffix, "vbp": "vbp" + suffix}
        names.update(zip(["out"] if unit == "gm_unit_pos" else ["outa", "outb"], outputs))
        for port, net in names.items():
            layer, box = ports[port][0]
            block.pin(net, layer, box)
            if top:
                block.label(net, layer, box.center().x, box.bottom + 0.25)
    length = len(GM_ROW) * GM_WIDTH
    for net, boxes in units["gm_unit"].pins.items():
        if net in ("vdd", "vss", "vcp", "vcn"):
            for layer, box in boxes:
                rail = pya.DBox(0, box.bottom, length, box.top)
                block.pin(net, layer, rail)
                if top:
                    block.label(net, layer, 0.5, rail.center().y)
    return block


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
    builders = {
        "cdcta_core": draw_core,
        "gm_unit": lambda layout: draw_gm_unit(layout, False, top=True),
        "gm_unit_pos": lambda layout: draw_gm_unit(layout, True, top=True),
        "gm_row": lambda layout: draw_gm_row(layout, top=True),
    }
    block = builders[args.cell](layout)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    print(f"{block.cell.name}: {block.cell.dbbox().width():.1f} x {block.cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
