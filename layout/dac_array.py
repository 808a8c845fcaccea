# DAC unit array layout

import sys

import klayout.db as db

# Layers (GDS number, datatype)
MET2, VIA2, MET3, CAPM, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (89, 44), (70, 44), (71, 20)
PIN, LABEL = 16, 5

# Unit and pitch, in nm
# The pitch leaves 1.28 um between bottom plates and 1.42 um from a stub to the next MIM plate,
# over capm.2b (1.2 um) and Magic's 1.34 um from a MIM plate to unrelated met3.
SIDE = 11030
PITCH_X = 12600
PITCH_Y = 13050
RING = 140
STUB = 600
STRAP = 1200
PATCH_INSET = 600
VIA3_SIZE, VIA3_PITCH, VIA3_COLUMNS, VIA3_ROWS = 200, 400, 8, 2
VIA2_SIZE = 200
WIRE = 400
WIRE_OFFSETS = {3: SIDE // 2 - 1500, 2: SIDE // 2 + 1500}
PORT_REACH = 2000
BUS_REACH = 3500
BUS = 600

# Core places of the P side (rows 2 and 3), rows counted from the bottom
P_SIDE = {
    3: ["bp1", "sp", "bp3", "sp", "bp5", "sp", "bp7", "sp"],
    2: ["sp", "bp2", "sp", "bp4", "sp", "bp6", "sp", "bp8"],
}
MIRROR = {"topp": "topn", "sp": "sn", **{f"bp{k}": f"bn{k}" for k in range(1, 9)}}
PORTS = ["topp", "topn"] + [f"bp{k}" for k in range(1, 9)] + [f"bn{k}" for k in range(1, 9)] + ["sp", "sn", "vss"]


def corner(column, row):
    """Lower-left corner of a unit's MIM plate; the array centre is the origin."""
    return (column * 2 - 7) * PITCH_X // 2 - SIDE // 2, (row * 2 - 3) * PITCH_Y // 2 - SIDE // 2


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def unit(shapes, column, row, dummy=False):
    """One MIM unit with its bottom plate widened on the top side for the stub."""
    x, y = corner(column, row)
    shapes[CAPM].insert(box(x, y, x + SIDE, y + SIDE))
    shapes[MET3].insert(box(x - RING, y - RING, x + SIDE + RING, y + SIDE + STUB))

    # Contact the top plate in its centre
    start_x = (SIDE - (VIA3_COLUMNS - 1) * VIA3_PITCH - VIA3_SIZE) // 2
    start_y = (SIDE - (VIA3_ROWS - 1) * VIA3_PITCH - VIA3_SIZE) // 2
    for i in range(VIA3_COLUMNS):
        for j in range(VIA3_ROWS):
            vx, vy = x + start_x + i * VIA3_PITCH, y + start_y + j * VIA3_PITCH
            shapes[VIA3].insert(box(vx, vy, vx + VIA3_SIZE, vy + VIA3_SIZE))

    # Tie a dummy's bottom plate to its top plate through the stub
    if dummy:
        for vx in range(x + 1000, x + SIDE - 1000, 1000):
            shapes[VIA3].insert(box(vx, y + SIDE + 200, vx + VIA3_SIZE, y + SIDE + 400))
        shapes[MET4].insert(box(x + PATCH_INSET, y + PATCH_INSET, x + SIDE - PATCH_INSET, y + SIDE + 500))
        return None

    # Drop the bottom plate to met2 in the stub, because Magic allows no via2 under the MIM plate
    middle = x + WIRE_OFFSETS[row]
    for vx in (middle - 350, middle + 150):
        shapes[VIA2].insert(box(vx, y + SIDE + 200, vx + VIA2_SIZE, y + SIDE + 400))
    shapes[MET2].insert(box(middle - 450, y + SIDE + 100, middle + 450, y + SIDE + 500))
    return middle


def half():
    """The P side, dummies above and beside it, and half of the ring's ties; the N side is its copy turned 180 degrees."""
    shapes = {layer: db.Shapes() for layer in (MET2, VIA2, MET3, CAPM, VIA3, MET4)}
    top_edge = corner(0, 4)[1] + SIDE + STUB
    wires = {}

    # Draw the core rows and their bottom-plate wires
    for row, names in P_SIDE.items():
        for column, name in enumerate(names):
            middle = unit(shapes, column, row)
            reach = BUS_REACH + BUS if name == "sp" else PORT_REACH
            shapes[MET2].insert(box(middle - WIRE // 2, corner(column, row)[1] + SIDE + 100, middle + WIRE // 2, top_edge + reach))
            wires.setdefault(name, []).append(middle)

    # Join the Cs1 wires beyond the port ends
    sp = wires["sp"]
    shapes[MET2].insert(box(min(sp) - WIRE // 2, top_edge + BUS_REACH, max(sp) + WIRE // 2, top_edge + BUS_REACH + BUS))

    # Draw the dummies: the top row and the side columns down to the centre
    dummies = [(column, 4) for column in range(-1, 9)] + [(column, row) for column in (-1, 8) for row in (2, 3)]
    for column, row in dummies:
        unit(shapes, column, row, dummy=True)

    # Tie the dummies' met4 into a ring, crossing the centre line to meet the turned copy
    left, right = corner(-1, 4)[0], corner(8, 4)[0]
    ring_y = corner(0, 4)[1]
    shapes[MET4].insert(box(left + PATCH_INSET, ring_y + PATCH_INSET, right + SIDE - PATCH_INSET, ring_y + SIDE - PATCH_INSET))
    for x in (left, right):
        shapes[MET4].insert(box(x + PATCH_INSET, -1000, x + SIDE - PATCH_INSET, ring_y + PATCH_INSET))

    # Join the top plates: a strap along each row's centre, over the end gaps, and bridges over the gaps between columns.
    # Magic counts met4 over the MIM plate as coupling to the bottom plate, about 0.9 fF a unit for each um of strap width,
    # so the strap is kept narrow. No met4 lies over the gaps between rows, where the bottom-plate wires cross without met3 above.
    for row in P_SIDE:
        y = corner(0, row)[1] + SIDE // 2
        shapes[MET4].insert(box(left + SIDE, y - STRAP // 2, right, y + STRAP // 2))
    low, high = corner(0, 2)[1] + (SIDE + STRAP) // 2, corner(0, 3)[1] + (SIDE - STRAP) // 2
    for column in range(-1, 8):
        gap = corner(column, 2)[0] + SIDE + (PITCH_X - SIDE) // 2
        shapes[MET4].insert(box(gap - 500, low, gap + 500, high))

    # Place the labels: ports on the wire ends, the top plate on row 3, ground on the ring
    labels = {name: (MET2, db.Point(ends[0], top_edge + PORT_REACH - WIRE)) for name, ends in wires.items() if name != "sp"}
    labels["sp"] = (MET2, db.Point((min(sp) + max(sp)) // 2, top_edge + BUS_REACH + BUS // 2))
    labels["topp"] = (MET4, db.Point(0, corner(0, 3)[1] + SIDE // 2))
    labels["vss"] = (MET4, db.Point(left + SIDE // 2, ring_y + SIDE // 2))
    return shapes, labels


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dac_array")
    shapes, labels = half()
    turn = db.Trans(db.Trans.R180)

    # Merge each layer with its turned copy
    for (number, datatype), own in shapes.items():
        region = db.Region(own)
        region += region.transformed(turn)
        if (number, datatype) not in (VIA2, VIA3):
            region.merge()
        cell.shapes(layout.layer(number, datatype)).insert(region)

    # Label the ports in the schematic's order, with a pin square under each
    turned = {MIRROR[name]: (layer, turn * point) for name, (layer, point) in labels.items() if name in MIRROR}
    for name in PORTS:
        (number, _), point = labels.get(name) or turned[name]
        cell.shapes(layout.layer(number, PIN)).insert(db.Box(point, point).enlarged(WIRE // 2))
        cell.shapes(layout.layer(number, LABEL)).insert(db.Text(name, db.Trans(point)))

    layout.write(path)
    print(f"dac_array: wrote {path}, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dac_array.gds")
