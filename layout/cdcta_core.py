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
DESIGN = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design")
UNIT = 9.0                       # cap_cmim side, 123 fF
ROW_PITCH = 12.6                 # the row gap holds each plate's via stack clear of the Metal5 sheet
STUB = (0.91, 10.2)              # via stack centre, above the plate's top-left corner
ARRAY_NODES = ["n3", "n4", "n2", "n1", "ct", "cr"]   # stripes from the outer columns in; straps from the array up
ARRAY_PITCH = 10.5
LINE_PITCH = 11.0                # wider, so Metal5 islands keep 0.6 um (M5.f) from the sheet and MIM.c holds
LINE_ROWS = 16


def plate_counts():
    """Unit plates per node, summed over the xc... lines of the core's schematic."""
    counts = {}
    with open(os.path.join(DESIGN, "cdcta_core.spice")) as deck:
        for line in deck:
            fields = line.split()
            if len(fields) >= 4 and fields[0].startswith("xc") and fields[2] == "vss" and fields[3].startswith("mim_x"):
                counts[fields[1]] = counts.get(fields[1], 0) + int(fields[3][5:])
    return counts


def box_region(boxes, dbu=0.001):
    shapes = pya.Region()
    for box in boxes:
        shapes.insert(box.to_itype(dbu))
    return shapes.merged()


def draw_plate(block, x, y, down_to):
    """Unit plate with its TopMetal1 stub and via stack; returns the stack's centre and the Metal5 hole it needs."""
    block.pcell("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
    vx, vy = x + STUB[0], y + STUB[1]
    block.box("TopMetal1", vx - 0.82, y + UNIT - 0.5, vx + 0.82, vy)
    block.via(vx, vy, down_to, "TopMetal1")
    return vx, vy, pya.DBox(vx - 0.6, vy - 0.56, vx + 0.6, vy + 0.56)


def join_to_bus(block, vx, vy, bus_x):
    block.box("Metal2", vx - 0.35, vy - 0.4, bus_x + 0.35, vy + 0.4)
    block.via(bus_x, vy, "Metal2", "Metal3")


def centroid_plan(counts):
    """Node of every array position, row by row (None for a dummy).

    Nodes fill column stripes of the left half from the outer edge in, and
    the right half is the left one turned about the centre, so every node,
    CR and CT (the two centre stripes each side) among them, has its
    centroid at the centre.
    """
    pairs_of = [(node, -(-counts[node] // 2)) for node in ARRAY_NODES]
    need = 2 * sum(pairs for _, pairs in pairs_of)
    rows = min(range(2, need + 1), key=lambda r: (max(r * ROW_PITCH, -(-need // r) * ARRAY_PITCH), r * -(-need // r)))
    columns = -(-need // rows)
    half = rows * columns // 2
    order = [None] * (half - need // 2) + [node for node, pairs in pairs_of for _ in range(pairs)]

    # k counts column by column, so k and its mirror k' = N - 1 - k are point mirrors
    plan = [None] * (rows * columns)
    for k, node in enumerate(order):
        i, j = k % rows, k // rows
        plan[i * columns + j] = plan[(rows - 1 - i) * columns + columns - 1 - j] = node

    # odd count: the pair nearest the centre keeps one plate
    for node, _ in pairs_of:
        if counts[node] % 2:
            k = max(k for k, n in enumerate(order) if n == node)
            i, j = k % rows, k // rows
            plan[(rows - 1 - i) * columns + columns - 1 - j] = None
    return plan, rows, columns


def draw_cap_array(layout, top=False):
    block = Block(layout, "cap_array")
    plan, rows, columns = centroid_plan(plate_counts())
    ring_rows, ring_columns = rows + 2, columns + 2
    base = lambda i, j: (0.6 + j * ARRAY_PITCH, 0.6 + i * ROW_PITCH)

    # one bus per node and column, the topmost node's nearest the vias, so no jog crosses another node's bus
    slots = {}
    for j in range(columns):
        stack = []
        for i in reversed(range(rows)):
            if plan[i * columns + j] not in stack + [None]:
                stack.append(plan[i * columns + j])
        pitch = min(3.0, 6.5 / max(1, len(stack) - 1))
        for k, node in enumerate(stack):
            slots[node, j + 1] = base(0, j + 1)[0] + 2.3 + pitch * k

    holes, lowest = [], {}
    for i in range(ring_rows):
        for j in range(ring_columns):
            x, y = base(i, j)
            inner = 0 < i <= rows and 0 < j <= columns
            node = plan[(i - 1) * columns + j - 1] if inner else None
            if node is None:
                draw_plate(block, x, y, "Metal5")  # dummy, both plates on vss
                continue
            vx, vy, hole = draw_plate(block, x, y, "Metal2")
            holes.append(hole)
            join_to_bus(block, vx, vy, slots[node, j])
            lowest[node, j] = min(lowest.get((node, j), vy), vy)

    # vss sheet
    right = base(0, ring_columns - 1)[0] + UNIT + 0.6
    sheet_top = base(ring_rows - 1, 0)[1] + 11.2
    sheet = box_region([pya.DBox(0, 0, right, sheet_top)]) - box_region(holes)
    block.cell.shapes(block.layer("Metal5")).insert(sheet)

    # buses up to one strap per node
    strap_y = {node: sheet_top + 1.0 + 2.0 * k for k, node in enumerate(ARRAY_NODES)}
    edge = sheet_top + 2.0 * len(ARRAY_NODES)
    for k, node in enumerate(ARRAY_NODES):
        buses = sorted(bus for (n, j), bus in slots.items() if n == node)
        for (n, j), bus in slots.items():
            if n == node:
                block.box("Metal3", bus - 0.15, lowest[node, j] - 0.3, bus + 0.15, strap_y[node] + 0.3)
                block.via(bus, strap_y[node], "Metal2", "Metal3")
        block.box("Metal2", buses[0] - 0.35, strap_y[node] - 0.4, buses[-1] + 0.35, strap_y[node] + 0.4)

        # port stubs spread along the top edge
        want = base(0, 1 + (k + 0.5) * columns / len(ARRAY_NODES))[0]
        bus = min(buses, key=lambda b: abs(b - want))
        block.pin(node, "Metal3", block.box("Metal3", bus - 0.3, strap_y[node] - 0.3, bus + 0.3, edge))

    # vss stubs over the side dummies
    top_row = base(ring_rows - 1, 0)[1]
    for j in (0, ring_columns - 1):
        x = base(0, j)[0] + UNIT / 2
        for y in (top_row + 2.0, top_row + 4.5, top_row + 7.0):
            block.via(x, y, "Metal3", "Metal5", columns=3, rows=3)
        block.pin("vss", "Metal3", block.box("Metal3", x - 1.0, top_row + 1.0, x + 1.0, edge))

    if top:
        for net, boxes in block.pins.items():
            for layer, box in boxes:
                block.label(net, layer, box.center().x, box.top - 0.3)
    return block


def line_groups():
    """Plates of the bias and vcm lines and of the shared decoupling: (top, bottom, plates)."""
    groups = [(f"vcm{k}", "vss", 16) for k in "1234b"] + [("rep_inn", "vss", 16)]
    groups += [(f"vbs{k}", "vss", 8) for k in "1234r"] + [("vcn", "vss", 8)]
    groups += [(f"vbn{k}", "vss", 4) for k in "1234r"] + [("ibias", "vss", 4), ("vbp", "vdd", 2)]
    groups += [(f"vbp{k}", "vdd", 8) for k in "1234r"] + [("vdd", "vcp", 8)]
    return groups


def draw_line_caps(layout, top=False):
    block = Block(layout, "line_caps")

    # pack the groups into columns, never splitting one
    placed, column, row = [], 0, 0
    for top_net, bottom_net, plates in line_groups():
        if row + plates > LINE_ROWS:
            column, row = column + 1, 0
        placed.append((top_net, bottom_net, column, row, plates))
        row += plates

    base_x = lambda column: 1.0 + column * LINE_PITCH
    base_y = lambda row: 0.6 + row * ROW_PITCH
    slots, holes, cells, islands, lowest = {}, [], [], [], {}
    for top_net, bottom_net, column, row, plates in placed:
        for net in (top_net, bottom_net):
            if net != "vss" and (column, net) not in slots:
                slots[column, net] = base_x(column) + 2.3 + 1.3 * sum(1 for c, _ in slots if c == column)
        bus = slots[column, top_net]
        for r in range(row, row + plates):
            vx, vy, hole = draw_plate(block, base_x(column), base_y(r), "Metal2")
            holes.append(hole)
            join_to_bus(block, vx, vy, bus)
            lowest[column, top_net] = min(lowest.get((column, top_net), vy), vy)

        x, y1, y2 = base_x(column), base_y(row), base_y(row + plates - 1)
        if bottom_net == "vss":
            cells.append(pya.DBox(x - 1.0, y1 - 0.6, x + LINE_PITCH - 1.0, y2 + ROW_PITCH - 0.6))
        else:
            islands.append(pya.DBox(x - 0.6, y1 - 0.6, x + UNIT + 0.6, y2 + 11.2))
            bus = slots[column, bottom_net]
            block.via(bus, y2 + UNIT / 2, "Metal3", "Metal5")
            lowest[column, bottom_net] = min(lowest.get((column, bottom_net), y2 + UNIT / 2), y2 + UNIT / 2)

    # vss sheet and the islands of other bottom plates
    island = box_region(islands)
    sheet = box_region(cells) - island.sized(600) - box_region(holes)
    block.cell.shapes(block.layer("Metal5")).insert(sheet)
    block.cell.shapes(block.layer("Metal5")).insert(island - box_region(holes))

    # buses up to the top edge, vdd's through one strap
    sheet_top = base_y(LINE_ROWS) - 0.6
    strap_y, edge = sheet_top + 1.0, sheet_top + 3.0
    last = max(c for c, _ in slots)
    vdd_x = base_x(last) + 9.0
    for (column, net), bus in slots.items():
        if net == "vdd":
            block.box("Metal3", bus - 0.3, lowest[column, net] - 0.3, bus + 0.3, strap_y + 0.3)
            block.via(bus, strap_y, "Metal2", "Metal3")
        else:
            block.pin(net, "Metal3", block.box("Metal3", bus - 0.3, lowest[column, net] - 0.3, bus + 0.3, edge))
    vdd_buses = [bus for (_, net), bus in slots.items() if net == "vdd"]
    block.box("Metal2", min(vdd_buses) - 0.35, strap_y - 0.5, vdd_x + 1.0, strap_y + 0.5)
    block.via(vdd_x, strap_y, "Metal2", "Metal3", columns=4, rows=2)
    block.pin("vdd", "Metal3", block.box("Metal3", vdd_x - 1.0, strap_y - 0.5, vdd_x + 1.0, edge))

    # vss stubs over the first and last columns with a vss plate on top
    vss_columns = sorted(c for t, b, c, r, p in placed if b == "vss" and r + p == LINE_ROWS)
    for column in (vss_columns[0], vss_columns[-1]):
        x, y = base_x(column) + 9.0, base_y(LINE_ROWS - 1)
        for dy in (2.0, 4.5, 7.0):
            block.via(x, y + dy, "Metal3", "Metal5", columns=3, rows=3)
        block.pin("vss", "Metal3", block.box("Metal3", x - 1.0, y + 1.0, x + 1.0, edge))

    if top:
        for net, boxes in block.pins.items():
            for layer, box in boxes:
                block.label(net, layer, box.center().x, box.top - 0.3)
    return block


# CDU, BIAS AND LINES
TRACK_PITCH = 0.9  # channel track pitch
RAIL_WIDTH = 2.0


def free_drop_x(drops, net, x1, x2, y1, y2, step):
    """x for a Metal3 drop from y1 to y2, on a drop of the same net or clear of every other."""
    shared = [dx for other, dx, _, _ in drops if other == net and min(x1, x2) <= dx <= max(x1, x2)]
    sweep = [x1 + step * i for i in range(int(abs(x2 - x1) / abs(step) + 1e-6) + 1)]
    for x in shared + sweep:
        if all(abs(x - dx) >= 0.55 or y2 < dy1 - 0.5 or y1 > dy2 + 0.5 or (net == other and x == dx)
               for other, dx, dy1, dy2 in drops):
            return round(x, 3)
    raise ValueError(f"no room for a drop in {x1:.2f}..{x2:.2f}")


def channel_drop(block, drops, net, tracks, x1, x2, y, gate):
    """Metal3 from a bar (Metal2) or a gate strap (Metal1) to the net's channel track."""
    ty = tracks[net]["y"]
    # gates search from the right, so bars keep the left of narrow devices
    if gate:
        x = free_drop_x(drops, net, x2, x1, min(y, ty), max(y, ty), -0.05)
    else:
        x = free_drop_x(drops, net, x1, x2, min(y, ty), max(y, ty), 0.05)
    drops.append((net, x, min(y, ty), max(y, ty)))
    if gate:
        block.via(x, y, "Metal1", "Metal3", 1, 1)
        block.box("Metal2", x - 0.15, y - 0.3, x + 0.15, y + 0.3)  # M2.d
    else:
        block.via(x, y, "Metal2", "Metal3", 1, 1)
    block.via(x, ty, "Metal2", "Metal3", 1, 1)
    block.box("Metal3", x - 0.15, min(y, ty) - 0.1, x + 0.15, max(y, ty) + 0.1)
    tracks[net]["x"] += [x]


def draw_mos_row(block, groups, x, align, kind, rail, rail_y, tracks, drops):
    """One row of MOS groups, gate side towards the channel, sources on the rail side.

    A group is (gate net, units), a unit (name, w, l, ng, drain, source); the
    units of a group share one gate strap and may interdigitate.
    """
    top = kind == "pmos"  # the PMOS row lies over the channel
    for gate, units in groups:
        placed = []
        for _, w, l, ng, drain, source in units:
            finger = w / ng
            device = block.mos(kind, x, align if top else align - finger, w, l, ng,
                               gate="bottom" if top else "top")
            device["nets"] = [source if i % 2 == 0 else drain for i in range(len(device["columns"]))]
            placed.append(device)
            x = device["active"].right + 1.2
        x += 1.0

        # one pSD over the group, as the units' own ones sit closer than pSD.b allows
        if top:
            first, last = placed[0]["active"], placed[-1]["active"]
            high = max(device["active"].top for device in placed)
            block.box("pSD", first.left - 0.3, first.bottom - 0.3, last.right + 0.3, high + 0.3)

        # sources on the rail
        for device in placed:
            for column, net in zip(device["columns"], device["nets"]):
                if net == rail:
                    edge = column.top if top else column.bottom
                    block.box("Metal1", column.left, edge, column.right, rail_y)

        # gate strap across the group
        strap = block.box("Metal1", placed[0]["gate"].left, placed[0]["gate"].bottom,
                          placed[-1]["gate"].right, placed[0]["gate"].top)
        channel_drop(block, drops, gate, tracks, strap.left + 0.15, strap.right - 0.15, strap.center().y,
                     gate=True)

        # bars, one level for each net whose span overlaps another's
        spans = {}
        for device in placed:
            left, right = device["active"].left - 0.45, device["active"].right + 0.45
            for net in dict.fromkeys(device["nets"]):
                if net == rail:
                    continue
                x1, x2 = spans.get(net, (left, right))
                spans[net] = (min(x1, left), max(x2, right))
        levels = []
        for net, (x1, x2) in spans.items():
            level = 0
            while any(lv == level and not (x2 < a - 0.25 or x1 > b + 0.25) for lv, a, b in levels):
                level += 1
            levels.append((level, x1, x2))
            y = align + 0.6 + 0.8 * level if top else align - 0.6 - 0.8 * level
            for device in placed:
                for column, column_net in zip(device["columns"], device["nets"]):
                    if column_net == net:
                        assert column.bottom + 0.3 < y < column.top - 0.3, f"no room for bar {net}"
                        block.via(column.center().x, y, "Metal1", "Metal2", 1, 1)
            block.box("Metal2", x1, y - 0.15, x2, y + 0.15)
            channel_drop(block, drops, net, tracks, x1 + 0.15, x2 - 0.15, y, gate=False)
    return x


def draw_two_rows(layout, name, pmos, nmos, nets, ports, top):
    """PMOS row on vdd over a channel of Metal2 tracks over an NMOS row on vss."""
    block = Block(layout, name)
    low = max(w / ng for _, units in nmos for _, w, _, ng, _, _ in units)
    high = max(w / ng for _, units in pmos for _, w, _, ng, _, _ in units)
    nmos_top = RAIL_WIDTH + 1.0 + low
    tracks = {net: {"y": nmos_top + 1.4 + TRACK_PITCH * i, "x": []} for i, net in enumerate(nets)}
    pmos_bottom = nmos_top + 2.8 + TRACK_PITCH * (len(nets) - 1)
    vdd_y = pmos_bottom + high + 1.0

    drops = []
    right = draw_mos_row(block, nmos, 1.5, nmos_top, "nmos", "vss", RAIL_WIDTH, tracks, drops)
    right = max(right, draw_mos_row(block, pmos, 1.5, pmos_bottom, "pmos", "vdd", vdd_y, tracks, drops))
    width = right + 2.0

    # channel and ports
    for net, track in tracks.items():
        x1, x2 = min(track["x"]) - 0.15, max(track["x"]) + 0.15
        x2 = max(x2, x1 + 0.6)  # M2.d where the drops meet on one column
        y = track["y"]
        if net in ports:
            x2 = width
            block.via(right, y, "Metal2", "Metal3", 1, 1)
            stub = block.box("Metal3", right - 0.25, y - 0.25, width, y + 0.25)
            block.pin(net, "Metal3", stub)
            if top:
                block.label(net, "Metal3", width - 0.3, y)
        block.box("Metal2", x1, y - 0.15, x2, y + 0.15)

    # rails and wells
    for net, y1, tap in (("vss", 0, "ptap1"), ("vdd", vdd_y, "ntap1")):
        for metal in METALS[:3]:
            block.pin(net, metal, block.box(metal, 0, y1, width, y1 + RAIL_WIDTH))
        x = 1.0
        while x + 1.0 < width - 1.0:
            block.via(x + 0.5, y1 + 1.0, "Metal1", "Metal3", 2, 2)
            x += 5.0
        block.tap(tap, 1.0, y1 + 0.5, 1.0, width=width - 2.0)
        if top:
            block.label(net, "Metal2", 0.5, y1 + 1.0)
    block.box("NWell", 0.5, pmos_bottom - 1.2, width - 0.5, vdd_y + 1.5)
    return block


def draw_cdu(layout, top=False):
    pmos = [
        ("iref", [  # reference and its copies
            ("xpnr", 8, 1, 2, "nr", "vdd"),
            ("xpcn", 8, 1, 2, "vcn", "vdd"),
            ("xpr", 8, 1, 2, "iref", "vdd"),
            ("xpna", 8, 1, 2, "na", "vdd"),
            ("xpsp", 40, 1, 8, "sp", "vdd"),  # class-A sources side by side
            ("xpsn", 40, 1, 8, "sn", "vdd"),
        ]),
        ("vca", [
            ("xpspc", 32, 0.5, 8, "p", "sp"),
            ("xpsnc", 32, 0.5, 8, "n", "sn"),
        ]),
        ("vca", [("xdca", 1.5, 1.5, 1, "vca", "vdd")]),
        ("vcp", [("xtqp", 2.45, 1, 1, "qp", "vdd")]),
        ("vcp", [
            ("xdcp", 19.2, 0.25, 6, "vcp", "qp"),
            ("xpac", 96, 0.25, 24, "a", "pa1"),
            ("xpzc", 96, 0.25, 24, "z", "zp"),
        ]),
        ("a", [  # xpa and xpz interdigitated
            ("xpa", 8, 1, 2, "pa1", "vdd"),
            ("xpz", 8, 1, 2, "zp", "vdd"),
            ("xpz", 8, 1, 2, "zp", "vdd"),
            ("xpa", 8, 1, 2, "pa1", "vdd"),
            ("xpa", 8, 1, 2, "pa1", "vdd"),
            ("xpz", 8, 1, 2, "zp", "vdd"),
            ("xpz", 8, 1, 2, "zp", "vdd"),
            ("xpa", 8, 1, 2, "pa1", "vdd"),
        ]),
    ]
    nmos = [
        ("nr", [
            ("xnr", 3.2, 1, 1, "nr", "vss"),
            ("xncp", 3.2, 1, 1, "vcp", "vss"),
        ]),
        ("qn", [("xdqn", 6.4, 1, 1, "qn", "vss")]),
        ("vcn", [("xdcn", 6.4, 0.25, 2, "vcn", "qn")]),
        ("na", [
            ("xnna", 12.8, 1, 2, "na", "vss"),
            ("xnca", 12.8, 1, 2, "vca", "vss"),
        ]),
        ("p", [  # xnp1 and xnp2 interdigitated
            ("xnp1", 8, 1, 2, "p", "vss"),
            ("xnp2", 8, 1, 2, "pn2", "vss"),
            ("xnp2", 8, 1, 2, "pn2", "vss"),
            ("xnp1", 8, 1, 2, "p", "vss"),
        ]),
        ("vcn", [
            ("xnpc2", 32, 0.25, 8, "a", "pn2"),
            ("xnzc", 32, 0.25, 8, "z", "zn"),
        ]),
        ("n", [  # xnn1 and xnn2 interdigitated
            ("xnn1", 8, 1, 2, "n", "vss"),
            ("xnn2", 8, 1, 2, "zn", "vss"),
            ("xnn2", 8, 1, 2, "zn", "vss"),
            ("xnn1", 8, 1, 2, "n", "vss"),
        ]),
    ]
    nets = ["p", "n", "z", "iref", "nr", "vcn", "qn", "vcp", "qp", "na", "vca", "sp", "sn",
            "a", "pn2", "pa1", "zp", "zn"]
    return draw_two_rows(layout, "cdu", pmos, nmos, nets, ["p", "n", "z", "iref"], top)


def draw_gm_bias(layout, top=False):
    pmos = [
        ("vbp", [("xrp", 12, 0.5, 2, "rd", "vdd")]),
        ("vcp", [
            ("xrc", 7.5, 0.35, 1, "vbp", "rd"),
            ("xgp2", 8, 0.35, 1, "vcp", "yp"),
            ("xgp1", 3.25, 0.5, 1, "yp", "vdd"),
        ]),
        ("vf", [
            ("xfp", 4, 2, 1, "vf", "vdd"),
            ("xgnp", 4, 2, 1, "vcn", "vdd"),
        ]),
    ]
    nmos = [
        ("vbn", [
            ("xdn", 12, 1, 2, "vbn", "vss"),
            ("xrt", 6, 1, 1, "rs", "vss"),
            ("xgpt", 6, 1, 1, "yp", "vss"),
        ]),
        ("vcm", [("xrm", 20, 1, 4, "rd", "rs")]),
        ("vbs", [
            ("xrns", 5, 2, 1, "rx", "vss"),
            ("xgps", 5, 2, 1, "vcp", "vss"),
            ("xfn", 5, 2, 1, "vf", "vss"),
        ]),
        ("vcn", [
            ("xrnc", 32, 0.5, 8, "vbp", "rx"),
            ("xgn2", 8, 0.5, 2, "vcn", "yn"),
            ("xgn1", 1.9, 2, 1, "yn", "vss"),
        ]),
    ]
    # nets of the NMOS row alone take the low tracks, so few drops cross
    nets = ["vbn", "vbs", "vcm", "rs", "rx", "yn", "vcn", "vf", "yp", "vcp", "vbp", "rd"]
    return draw_two_rows(layout, "gm_bias", pmos, nmos, nets, ["vbn", "vbs", "vbp", "vcp", "vcn", "vcm"], top)


def draw_lines(layout, top=False):
    """Bias and vcm line resistors over the lines' MOS capacitors."""
    block = Block(layout, "lines")
    column = 20.5  # one capacitor and its line's resistors
    cap_y, bus_y, res_y = RAIL_WIDTH + 1.0, 54.6, 59.0
    vdd_y = res_y + 36 + 1.5
    height = vdd_y + RAIL_WIDTH
    buses = {net: bus_y + TRACK_PITCH * i for i, net in enumerate(["vbn", "vbs", "vbp", "vcm"])}
    stubs = []  # nets led up to the top edge in Metal3

    def resistor(x, w, l, bottom):
        cell, trans = block.pcell("rppd", x, res_y, w=f"{w}u", l=f"{l}u")
        low, high = block.shapes_of(cell, trans, "Metal1")
        xc = low.center().x
        block.box("Metal1", xc - 0.15, buses[bottom], xc + 0.15, low.top)
        block.via(xc, buses[bottom], "Metal1", "Metal2", 1, 1)
        y = high.center().y
        block.via(xc, y, "Metal1", "Metal3", 1, 1)
        block.box("Metal2", xc - 0.4, y - 0.15, xc + 0.4, y + 0.15)  # M2.d
        return xc, y

    # MOS CAPACITORS AND THEIR LINES
    lines = [("1", "vcm1", 1), ("2", "vcm2", 1), ("3", "vcm3", 1), ("4", "vcm4", 1), ("r", "vcmb", 1),
             (None, "rep_inn", 4)]  # the replica's own line has a quarter of the resistor
    for i, (k, vcm, w) in enumerate(lines):
        x = 1.0 + column * i
        block.tap("ptap1", x, 0.5, cap_y + 50.0)
        cap = block.mos("nmos", x + 1.6, cap_y, 200, 4, 4, gate="top")
        for col in cap["columns"]:
            block.box("Metal1", col.left, RAIL_WIDTH - 0.5, col.right, col.bottom)
        xc, _ = resistor(x + 3.0, w, 9, "vcm")
        strap = cap["gate"].center().y
        block.via(xc, strap, "Metal1", "Metal3", 1, 1)
        block.box("Metal2", xc - 0.4, strap - 0.15, xc + 0.4, strap + 0.15)  # M2.d
        stubs.append((vcm, xc, strap))  # from the gate over the resistor to the top
        if k:
            for net, offset, length in (("vbn", 7.0, 18), ("vbs", 9.0, 36), ("vbp", 11.0, 36)):
                stubs.append((net + k, *resistor(x + offset, 0.5, length, net)))
    x = 1.0 + column * len(lines)
    block.tap("ptap1", x, 0.5, cap_y + 50.0)

    # VCP CAPACITOR
    # Its gate faces the vss rail, so the vcp stub can leave to the right under the buses.
    x += 3.0
    for tap_x in (x, x + 22.0):
        strip = block.tap("ntap1", tap_x, cap_y + 0.8, 50)
        block.box("Metal1", strip.left, strip.top, strip.right, vdd_y + 0.5)
    cap = block.mos("pmos", x + 2.1, cap_y + 1.0, 200, 4, 4, gate="bottom")
    for col in cap["columns"]:
        block.box("Metal1", col.left, col.top, col.right, vdd_y + 0.5)
    block.box("NWell", x - 0.5, cap_y + 0.3, x + 23.5, cap["active"].top + 1.0)
    width = x + 24.0
    xc, y = cap["gate"].right - 0.5, cap["gate"].center().y
    block.via(xc, y, "Metal1", "Metal3", 1, 1)
    block.box("Metal2", xc - 0.4, y - 0.15, xc + 0.4, y + 0.15)  # M2.d
    block.pin("vcp", "Metal3", block.box("Metal3", xc - 0.25, y - 0.25, width, y + 0.25))
    if top:
        block.label("vcp", "Metal3", width - 0.3, y)

    # INPUT BUSES AND PORTS
    for net, y in buses.items():
        block.box("Metal2", 3.5, y - 0.15, width - 0.5, y + 0.15)
        block.via(width - 0.75, y, "Metal2", "Metal3", 1, 1)
        block.pin(net, "Metal3", block.box("Metal3", width - 1.0, y - 0.25, width, y + 0.25))
        if top:
            block.label(net, "Metal3", width - 0.3, y)
    for net, xc, y in stubs:
        block.pin(net, "Metal3", block.box("Metal3", xc - 0.25, y - 0.1, xc + 0.25, height))
        if top:
            block.label(net, "Metal3", xc, height - 0.3)

    # RAILS
    for net, y1, metals in (("vss", 0, METALS[:3]), ("vdd", vdd_y, METALS[:2])):
        for metal in metals:
            block.pin(net, metal, block.box(metal, 0, y1, width, y1 + RAIL_WIDTH))
        x = 1.0
        while x + 1.0 < width - 1.0:
            block.via(x + 0.5, y1 + 1.0, "Metal1", metals[-1], 2, 2)
            x += 5.0
        if top:
            block.label(net, "Metal2", 0.5, y1 + 1.0)
    return block


# CORE
TRACK = 1.0                      # channel pitch, 0.5 um Metal2 tracks
CHANNEL_ORDER = [                # bottom to top; a column shared by two nets sets their order
    "vcp", "vbs", "ibias", "vcmb", "vbsr", "vcn", "rep_inn", "vbs4", "vbn4", "vcm4", "vbs3", "vbn3",
    "vbn2", "vcm2", "vcm3", "vbn1", "vcm1",
    "vdd", "vbp", "vdd", "vbpr", "vdd", "vbp4", "vdd", "vbp3", "vdd", "vbp2", "vdd", "vbp1", "vdd",
    "vbs1", "vss", "nsum", "vss", "n4", "vbnr", "n3", "vss", "n2", "vss", "n1", "vbs2",
]
ROW_X = 104.6
SHIELDS = {"vss": 1.5, "vdd": 0.5}  # channel shields and the x of the strap that ties each


class Wiring:
    """Top-level wires by net, so that two nets drawn too close fail at once."""

    def __init__(self, block):
        self.block = block
        self.shapes = {}
        self.drops = []

    def box(self, net, layer, x1, y1, x2, y2):
        box = self.block.box(layer, x1, y1, x2, y2)
        self.shapes.setdefault(layer, []).append((net, box))
        return box

    def vertical(self, net, layer, x, y1, y2, width=0.5):
        return self.box(net, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def horizontal(self, net, layer, y, x1, x2, width=0.5):
        return self.box(net, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def via(self, net, x, y, bottom, top):
        self.block.via(x, y, bottom, top, 1, 1)
        names = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in names:
            self.box(net, layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def check(self, spacing=0.25):
        clashes = []
        for layer, shapes in self.shapes.items():
            for index, (net, box) in enumerate(shapes):
                grown = box.enlarged(spacing - 0.001, spacing - 0.001)
                for other, other_box in shapes[index + 1:]:
                    if other != net and grown.overlaps(other_box):
                        clashes.append(f"{layer}: {net} {box} against {other} {other_box}")
        if clashes:
            raise RuntimeError("wires too close:\n" + "\n".join(clashes))


def pin_of(ports, net, index=0):
    return ports[net][index][1]


def draw_core(layout):
    core = Block(layout, "cdcta_core")
    wires = Wiring(core)
    tracks = {net: 1.0 + TRACK * k for k, net in enumerate(CHANNEL_ORDER) if net not in SHIELDS}
    top_of_channel = 1.0 + TRACK * len(CHANNEL_ORDER)
    row_y = top_of_channel + 0.5

    # PLACEMENT
    row = core.place(draw_gm_row(layout), ROW_X, row_y)
    lines = draw_lines(layout)
    lines_ports = core.place(lines, 0, -lines.cell.dbbox().height())
    line_caps = draw_line_caps(layout)
    caps_top = -lines.cell.dbbox().height() - 1.0
    caps_ports = core.place(line_caps, 0.1, caps_top - line_caps.cell.dbbox().height())
    array = draw_cap_array(layout)
    array_x = 166.8
    array_ports = core.place(array, array_x, -3.0 - array.cell.dbbox().height())
    bias = draw_gm_bias(layout)
    cdu = draw_cdu(layout)
    column_x = array_x + array.cell.dbbox().width() + 12.0
    bias_top = -3.0
    cdu_top = bias_top - bias.cell.dbbox().height() - 1.5
    # mirrored, so the pins face the corridor on the left
    bias_ports = core.place(bias, column_x + bias.cell.dbbox().width(), bias_top - bias.cell.dbbox().height(), 2, True)
    cdu_ports = core.place(cdu, column_x + cdu.cell.dbbox().width(), cdu_top - cdu.cell.dbbox().height(), 2, True)

    # CHANNEL
    reach = {}

    def to_track(net, x, y_from, layer="Metal3"):
        wires.drops.append((net, x, "down" if y_from > tracks[net] else layer))
        wires.vertical(net, layer, x, y_from, tracks[net])
        wires.via(net, x, tracks[net], "Metal2", layer)
        reach.setdefault(net, []).append(x)

    # row stubs down to their tracks
    for net, boxes in row.items():
        if net not in tracks:
            continue
        for layer, box in boxes:
            if layer == "Metal3":
                to_track(net, box.center().x, box.top)

    # lines: top pins straight up, right-side pins through the left corridor
    for net, boxes in lines_ports.items():
        layer, box = boxes[0]
        if net in tracks and box.top >= -0.01:
            to_track(net, box.center().x, box.bottom)
    corridor = 155.5
    for net in ("vbn", "vbs", "vbp", "vcp"):
        box = pin_of(lines_ports, net)
        track_net = "ibias" if net == "vbn" else net
        y = box.center().y
        wires.via(track_net, box.right - 0.3, y, "Metal2", "Metal3")
        wires.horizontal(track_net, "Metal2", y, box.right - 0.3, corridor)
        wires.via(track_net, corridor, y, "Metal2", "Metal3")
        to_track(track_net, corridor, y)
        corridor += 1.2

    # line capacitors: Metal4 over the lines block
    for net, boxes in caps_ports.items():
        layer, box = boxes[0]
        if net in tracks:
            x = box.center().x
            wires.via(net, x, box.top - 0.3, "Metal3", "Metal4")
            to_track(net, x, box.top - 0.3, "Metal4")

    # capacitor array
    for net in ("n1", "n2", "n3", "n4"):
        box = pin_of(array_ports, net)
        to_track(net, box.center().x, box.top)

    # gm_bias and cdu pins through the right corridor
    corridor = column_x - 1.0
    for ports, nets in ((bias_ports, {"vbn": "ibias", "vbs": "vbs", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn", "vcm": "vcmb"}),
                        (cdu_ports, {"n": "nsum", "z": "n1"})):
        for port, net in nets.items():
            box = pin_of(ports, port)
            y = box.center().y
            wires.via(net, box.left + 0.3, y, "Metal2", "Metal3")
            wires.horizontal(net, "Metal2", y, box.left + 0.3, corridor)
            wires.via(net, corridor, y, "Metal2", "Metal3")
            to_track(net, corridor, y)
            corridor -= 1.2

    # shared rails of the row, down at its left end
    rails = {net: pin_of(row, net) for net in ("vdd", "vcp", "vcn")}
    for offset, net in ((5.1, "vdd"), (6.6, "vcn"), (8.1, "vcp")):
        x, rail = ROW_X - offset, rails[net]
        wires.horizontal(net, "Metal2", rail.center().y, x, ROW_X + 0.5, rail.height())
        wires.via(net, x, rail.center().y, "Metal2", "Metal3")
        if net == "vdd":
            wires.vertical(net, "Metal3", x, rail.center().y, -1.0)
            wires.via(net, x, -1.0, "Metal2", "Metal3")
        else:
            to_track(net, x, rail.center().y)

    # tracks
    for net, xs in reach.items():
        wires.horizontal(net, "Metal2", tracks[net], min(xs), max(xs))

    # Shields: vss between the filter nodes' tracks, which coupled by some 40 fF
    # over the channel's length, and vdd around the PMOS source lines, whose
    # load to anything but vdd lets the supply into the sources' Vgs at 1 MHz.
    shield_top = {}
    for k, net in enumerate(CHANNEL_ORDER):
        if net in SHIELDS:
            y = 1.0 + TRACK * k
            neighbours = [n for n in CHANNEL_ORDER[k - 1:k + 2:2] if n in reach]
            right = max(max(reach[n]) for n in neighbours)
            wires.horizontal(net, "Metal2", y, SHIELDS[net], right)
            wires.via(net, SHIELDS[net], y, "Metal2", "Metal4" if net == "vss" else "Metal3")
            shield_top[net] = max(shield_top.get(net, y), y)
    wires.vertical("vdd", "Metal3", SHIELDS["vdd"], -1.0, shield_top["vdd"])
    wires.via("vdd", SHIELDS["vdd"], -1.0, "Metal2", "Metal3")

    # VDD: a bus along the lines' top rail to gm_bias, and line_caps' stub
    bias_rail = [box for layer, box in bias_ports["vdd"] if layer == "Metal2"][0]
    wires.box("vdd", "Metal2", 0, -2.0, bias_rail.right, 0)
    wires.box("vdd", "Metal2", bias_rail.left, bias_rail.bottom, bias_rail.right, 0)
    stub = pin_of(caps_ports, "vdd")
    wires.vertical("vdd", "Metal3", stub.center().x, stub.top - 0.5, -1.0, 1.0)
    wires.via("vdd", stub.center().x, -1.0, "Metal2", "Metal3")

    # VSS: the row's lower rail, carried on to both ends, and Metal4 straps from each block's rail
    vss_rail = [box for layer, box in row["vss"] if box.bottom < row_y + 3][0]
    strap_x = column_x + cdu.cell.dbbox().width() - 1.5
    wires.box("vss", "Metal2", 0, vss_rail.bottom, strap_x + 1.5, vss_rail.top)
    vss_y = vss_rail.center().y
    lines_rail = [box for layer, box in lines_ports["vss"] if layer == "Metal3"][0]
    bias_vss = [box for layer, box in bias_ports["vss"] if layer == "Metal3"][0]
    cdu_vss = [box for layer, box in cdu_ports["vss"] if layer == "Metal3"][0]
    for x, rail in ((1.5, lines_rail), (bias_vss.right - 1.5, bias_vss), (strap_x, cdu_vss)):
        wires.via("vss", x, rail.center().y, "Metal3", "Metal4")
        wires.vertical("vss", "Metal4", x, rail.center().y, vss_y, 1.0)
        wires.via("vss", x, vss_y, "Metal2", "Metal4")
    for layer, box in caps_ports["vss"]:
        wires.box("vss", "Metal3", box.left, box.top - 0.5, box.right, lines_rail.top)
    # the array's sheet joins both its stubs, and the right one lies under the row's output
    box = array_ports["vss"][0][1]
    wires.vertical("vss", "Metal3", box.center().x, box.top - 0.5, vss_y, box.width())
    wires.via("vss", box.center().x, vss_y, "Metal2", "Metal3")

    # PORTS
    def label(net, layer, box):
        core.box(layer, box.left, box.bottom, box.right, box.top)
        core.label(net, layer, box.center().x, box.center().y)

    for net in ("iout", "rep_inp", "rep_out"):
        label(net, "Metal3", pin_of(row, net))
    for net in ("cr", "ct"):
        label(net, "Metal3", pin_of(array_ports, net))
    label("iin", "Metal3", pin_of(cdu_ports, "p"))
    label("icdu", "Metal3", pin_of(cdu_ports, "iref"))
    label("vcm", "Metal3", pin_of(lines_ports, "vcm"))
    label("vdd_cdu", "Metal3", [box for layer, box in cdu_ports["vdd"] if layer == "Metal3"][0])
    for net in ("ibias", "vbs", "rep_inn"):
        x = min(reach[net])
        label(net, "Metal2", pya.DBox(x - 0.25, tracks[net] - 0.25, x + 0.25, tracks[net] + 0.25))
    label("vdd", "Metal2", pya.DBox(0, -2.0, 2.0, 0))
    label("vss", "Metal2", pya.DBox(0, vss_rail.bottom, 2.0, vss_rail.top))

    for net, boxes in list(row.items()) + list(array_ports.items()):
        for layer, box in boxes:
            if layer == "Metal3":
                wires.shapes.setdefault(layer, []).append((net, box))
    core.wires = wires
    if os.environ.get("CORE_NO_CHECK") is None:
        wires.check()
    return core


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
        "cdu": lambda layout: draw_cdu(layout, top=True),
        "gm_bias": lambda layout: draw_gm_bias(layout, top=True),
        "lines": lambda layout: draw_lines(layout, top=True),
        "cap_array": lambda layout: draw_cap_array(layout, top=True),
        "line_caps": lambda layout: draw_line_caps(layout, top=True),
    }
    block = builders[args.cell](layout)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    print(f"{block.cell.name}: {block.cell.dbbox().width():.1f} x {block.cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
