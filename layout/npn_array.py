import os
import sys

import klayout.db as db

# LAYERS
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)

# UNIT GRID
# The pitch is the kit cell's extent, so the pSD rings of neighbours abut.
PITCH_X = 6.7
PITCH_Y = 7.11
UNIT_LEFT, UNIT_BOTTOM = -3.35, -3.33
RING_WINDOW = (-2.65, -2.63, 2.65, 3.08)  # inner edge of the Activ ring
RING_WIDTH = 0.5

# RAILS AND STRIPES (unit-relative)
EMITTER_RAIL = (-0.77, 0.785)             # height of the cell's own Metal2 emitter plate
COLLECTOR_RAIL = (1.5, 2.2)
BASE_RAIL = (-2.2, -1.5)
RAIL_INSET = 0.3
EMITTER_STRIPE = (-0.6, 0.6)
COLLECTOR_STRIPE = (-3.0, -2.1)
BASE_STRIPE = (2.1, 3.0)
LEFT_STRIPE = (-1.75, -0.95)              # free in agref_npn16, used by the array
RIGHT_STRIPE = (0.95, 1.75)

# ARRAY
CLUSTERS = 3
UNITS = 4 * CLUSTERS + 2
BAND = 4.0                                # port band above and below the units

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")


def kit_cell(layout, name):
    cell = layout.cell(name)
    if cell is not None:
        return cell
    kit = db.Layout()
    kit.read(KIT_GDS)
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


def box(cell, layer, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def via_boxes(left, bottom, right, top, size=0.19, space=0.22, margin=0.05):
    """A centred via array in a box, keeping margin to its edges."""
    def count(extent, space):
        return max(1, int((extent - 2 * margin + space) / (size + space) + 1e-9))

    columns, rows = count(right - left, space), count(top - bottom, space)
    if columns > 3 and rows > 3 and space < 0.29:
        # Arrays over three by three take the wider space of V1.b1 and V2.b1.
        space = 0.29
        columns, rows = count(right - left, space), count(top - bottom, space)
    pitch = size + space
    x0 = snap((left + right - columns * pitch + space) / 2)
    y0 = snap((bottom + top - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            yield x, y, x + size, y + size


def vias(cell, layer, left, bottom, right, top, **options):
    for via in via_boxes(left, bottom, right, top, **options):
        box(cell, layer, *via)


def unit_center(column, row, y0=0.0):
    return -UNIT_LEFT + PITCH_X * column, y0 - UNIT_BOTTOM + PITCH_Y * row


# UNIT
def draw_unit(cell, npn, x, y, dummy):
    cell.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, y)))

    # Substrate ring contacts and the Metal1 frame over them
    # The kit cell leaves its pSD ring without contacts. Contacted, the rings are the substrate
    # ties of the whole array on the unit pitch.
    left, bottom, right, top = RING_WINDOW
    layout = cell.layout()
    frame = db.Region(db.DBox(x + UNIT_LEFT, y + UNIT_BOTTOM, x - UNIT_LEFT, y + UNIT_BOTTOM + PITCH_Y).to_itype(layout.dbu))
    frame -= db.Region(db.DBox(x + left, y + bottom, x + right, y + top).to_itype(layout.dbu))
    cell.shapes(layout.layer(*METAL1)).insert(frame)
    half = RING_WIDTH / 2
    for ring_x in (left - half, right + half):
        vias(cell, CONT, x + ring_x - half, y + bottom - RING_WIDTH, x + ring_x + half, y + top + RING_WIDTH,
             size=0.16, space=0.44, margin=0.17)
    for ring_y in (bottom - half, top + half):
        vias(cell, CONT, x + left + 0.3, y + ring_y - half, x + right - 0.3, y + ring_y + half,
             size=0.16, space=0.44, margin=0.17)

    if dummy:
        # Collector and base straight onto the frame, frame to the emitter rail
        box(cell, METAL1, x - 0.975, y + 1.02, x + 0.975, y + top + 0.1)
        box(cell, METAL1, x - 0.925, y + bottom - 0.1, x + 0.925, y - 1.01)
        for ring_x in (left - half, right + half):
            vias(cell, VIA1, x + ring_x - 0.15, y - 0.5, x + ring_x + 0.15, y + 0.5, margin=0.055)
    else:
        # Collector and base up to their Metal2 rails
        box(cell, METAL1, x - 0.975, y + 1.02, x + 0.975, y + COLLECTOR_RAIL[1])
        box(cell, METAL1, x - 0.925, y + BASE_RAIL[0], x + 0.925, y - 1.01)
        vias(cell, VIA1, x - 0.9, y + 1.65, x + 0.9, y + 2.05, margin=0.1)
        vias(cell, VIA1, x - 0.9, y - 2.05, x + 0.9, y - 1.65, margin=0.1)

    # Emitter plate to its Metal3 stripe
    vias(cell, VIA2, x - 0.6, y + EMITTER_RAIL[0], x + 0.6, y + EMITTER_RAIL[1], margin=0.1)


def stripe_vias(cell, x, y, stripe, rail):
    vias(cell, VIA2, x + stripe[0], y + rail[0], x + stripe[1], y + rail[1], margin=0.06)


# CLUSTER OF SIXTEEN
def npn16(layout):
    cell = layout.cell("agref_npn16")
    if cell is not None:
        return cell
    npn = kit_cell(layout, "npn13G2")
    cell = layout.create_cell("agref_npn16")
    width, height = 4 * PITCH_X, 4 * PITCH_Y

    for row in range(4):
        for column in range(4):
            draw_unit(cell, npn, *unit_center(column, row), dummy=False)

    # Rails a row
    for row in range(4):
        _, y = unit_center(0, row)
        box(cell, METAL2, 0, y + EMITTER_RAIL[0], width, y + EMITTER_RAIL[1])
        box(cell, METAL2, RAIL_INSET, y + COLLECTOR_RAIL[0], width - RAIL_INSET, y + COLLECTOR_RAIL[1])
        box(cell, METAL2, RAIL_INSET, y + BASE_RAIL[0], width - RAIL_INSET, y + BASE_RAIL[1])

    # Stripes a column
    for column in range(4):
        x, _ = unit_center(column, 0)
        box(cell, METAL3, x + EMITTER_STRIPE[0], 0, x + EMITTER_STRIPE[1], height)
        box(cell, METAL3, x + COLLECTOR_STRIPE[0], RAIL_INSET, x + COLLECTOR_STRIPE[1], height - RAIL_INSET)
        box(cell, METAL3, x + BASE_STRIPE[0], RAIL_INSET, x + BASE_STRIPE[1], height - RAIL_INSET)
        for row in range(4):
            _, y = unit_center(column, row)
            stripe_vias(cell, x, y, COLLECTOR_STRIPE, COLLECTOR_RAIL)
            stripe_vias(cell, x, y, BASE_STRIPE, BASE_RAIL)
    return cell


# COMMON-CENTROID ARRAY
def npn_array(layout):
    width = UNITS * PITCH_X
    core = UNITS * PITCH_Y
    height = core + 2 * BAND
    middle = width / 2
    top = BAND + core

    # Port rectangles, the same above and below
    ports = {"va": [], "vc2": [], "vss": []}
    for bottom, upper in ((top + 2.2, height), (0, BAND - 2.2)):
        ports["va"].append(db.DBox(middle - 1.5, bottom, middle + 1.5, upper))
    for bottom, upper in ((top + 0.5, height), (0, BAND - 0.5)):
        for left in (unit_center(2, 0)[0] + RIGHT_STRIPE[0], unit_center(11, 0)[0] + LEFT_STRIPE[1] - 2.4):
            ports["vc2"].append(db.DBox(left, bottom, left + 2.4, upper))
    for bottom, upper in ((top, height), (0, BAND)):
        for column in (0, UNITS - 1):
            x, _ = unit_center(column, 0)
            ports["vss"].append(db.DBox(x - 1.2, bottom, x + 1.2, upper))

    cell = layout.cell("agref_npn_array")
    if cell is None:
        cell = build_array(layout, width, ports)
    return cell, ports


def build_array(layout, width, ports):
    npn = kit_cell(layout, "npn13G2")
    cluster = npn16(layout)
    cell = layout.create_cell("agref_npn_array")
    core = UNITS * PITCH_Y
    top = BAND + core

    # Clusters
    for cluster_row in range(CLUSTERS):
        for cluster_column in range(CLUSTERS):
            x = PITCH_X * (1 + 4 * cluster_column)
            y = BAND + PITCH_Y * (1 + 4 * cluster_row)
            cell.insert(db.DCellInstArray(cluster.cell_index(), db.DTrans(x, y)))

    # Dummy ring
    for row in range(UNITS):
        for column in range(UNITS):
            if 0 < row < UNITS - 1 and 0 < column < UNITS - 1:
                continue
            draw_unit(cell, npn, *unit_center(column, row, BAND), dummy=True)

    # Emitter rails and stripes over the whole core
    for row in range(UNITS):
        _, y = unit_center(0, row, BAND)
        box(cell, METAL2, 0, y + EMITTER_RAIL[0], width, y + EMITTER_RAIL[1])
    for column in range(UNITS):
        x, _ = unit_center(column, 0, BAND)
        box(cell, METAL3, x + EMITTER_STRIPE[0], BAND, x + EMITTER_STRIPE[1], top)

    # Collector-base stripes
    # Every column taps the centre cluster row on its left stripe and the outer cluster rows on
    # its right stripe, so every cluster is wired alike. The left stripes of the middle columns
    # carry va, every other stripe vc2.
    centre_rows = range(5, 9)
    for column in range(1, UNITS - 1):
        x, _ = unit_center(column, 0, BAND)
        middle_column = 5 <= column <= 8
        left_end = 3.2 if middle_column else 1.7
        box(cell, METAL3, x + LEFT_STRIPE[0], BAND - left_end, x + LEFT_STRIPE[1], top + left_end)
        box(cell, METAL3, x + RIGHT_STRIPE[0], BAND - 1.7, x + RIGHT_STRIPE[1], top + 1.7)
        for row in range(1, UNITS - 1):
            _, y = unit_center(column, row, BAND)
            stripe = LEFT_STRIPE if row in centre_rows else RIGHT_STRIPE
            stripe_vias(cell, x, y, stripe, COLLECTOR_RAIL)
            stripe_vias(cell, x, y, stripe, BASE_RAIL)

    # Port bands
    left_x = unit_center(1, 0)[0] + LEFT_STRIPE[0] - 0.3
    right_x = unit_center(UNITS - 2, 0)[0] + RIGHT_STRIPE[1] + 0.3
    va_left = unit_center(5, 0)[0] + LEFT_STRIPE[0]
    va_right = unit_center(8, 0)[0] + LEFT_STRIPE[1]
    for bus_bottom, bus_top, strap_bottom, strap_top in ((top + 0.5, top + 1.7, top + 2.2, top + 3.2),
                                                        (BAND - 1.7, BAND - 0.5, BAND - 3.2, BAND - 2.2)):
        # vc2 bus under every vc2 stripe
        box(cell, METAL2, left_x, bus_bottom, right_x, bus_top)
        for column in range(1, UNITS - 1):
            x, _ = unit_center(column, 0)
            vias(cell, VIA2, x + RIGHT_STRIPE[0], bus_bottom, x + RIGHT_STRIPE[1], bus_top, margin=0.06)
            if not 5 <= column <= 8:
                vias(cell, VIA2, x + LEFT_STRIPE[0], bus_bottom, x + LEFT_STRIPE[1], bus_top, margin=0.06)
        # va strap over the middle columns
        box(cell, METAL3, va_left, strap_bottom, va_right, strap_top)

    # Port metal
    # Each vc2 port overlaps a vc2 stripe, whose vias land it on the bus.
    for net in ports:
        for port in ports[net]:
            cell.shapes(layout.layer(*METAL3)).insert(port)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    array, _ = npn_array(layout)
    array.write(sys.argv[1])
