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
    groups += [(f"vbn{k}", "vss", 4) for k in "1234r"] + [("ibias", "vss", 4), ("vdd", "vbp", 2)]
    groups += [("vdd", f"vbp{k}", 8) for k in "1234r"] + [("vdd", "vcp", 8)]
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
            lowest[column, bottom_net] = y2 + UNIT / 2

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


# CORE
def draw_core(layout):
    raise NotImplementedError("cdcta_core is not assembled yet")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="cdcta_core")
    args = parser.parse_args()
    layout = new_layout()
    builders = {"cdcta_core": draw_core,
                "cap_array": lambda layout: draw_cap_array(layout, top=True),
                "line_caps": lambda layout: draw_line_caps(layout, top=True)}
    block = builders[args.cell](layout)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    print(f"{block.cell.name}: {block.cell.dbbox().width():.1f} x {block.cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
