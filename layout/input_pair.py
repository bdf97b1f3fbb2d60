import sys

import klayout.db as db

from npn_array import via_boxes

WIDTH = 320.0   # um, a device
LENGTH = 2.0    # um
FINGERS = 32    # a device, half of them in each row

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# FINGER GEOMETRY (as the kit's pmosHV draws it)
CONT = 0.16
CONT_PITCH = 0.34
CONT_TO_GATE = 0.11
STRIP = 0.3             # contacted diffusion, also its Metal1
END_CAP = 0.18
PSD_X = 0.18
PSD_Y = 0.4

# GATE SIDE (below the row's diffusion, row frame)
POLY_BAR = (-1.1, -0.6)
GATE_METAL = (-2.6, -0.6)
GATE_TRACKS = ((-1.5, -0.8), (-2.5, -1.8))   # left half, right half
OUTER_TAP = (-3.5, -2.9)
WELL_EDGE = -4.2
RING_EDGE = -5.9

# DIFFUSION SIDE (above the row's diffusion, as fractions of the finger width)
TAIL_TRACKS = ((0.03, 0.23), (0.77, 0.97))
DRAIN_TRACKS = ((0.34, 0.44), (0.56, 0.66))  # left half, right half
MIDDLE_TAP = (1.0, 1.6)                      # above the diffusion, um

# SIDES (row frame, x)
WELL_SIDE = 0.8
RING_OUTER = 2.4
RING_ACTIV = 0.6
RING_INSET = 0.1

# STRAPS
STRAP = 2.4
STRAP_PITCH = 3.0
STRAP_ORDER = ["va", "d1", "tail", "d2", "vb"]


def snap(value, grid=0.005):
    return round(value / grid) * grid


class Painter:
    def __init__(self, cell, trans=db.DTrans()):
        self.cell = cell
        self.trans = trans
        self.layers = {name: cell.layout().layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        shape = self.trans * db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layers[layer]).insert(shape)
        return shape

    def vias(self, layer, left, bottom, right, top, size=0.19, space=0.22, margin=0.06):
        for via in via_boxes(left, bottom, right, top, size=size, space=space, margin=margin):
            self.box(layer, *via)

    def contacts(self, left, bottom, right, top, space=0.24, margin=0.07):
        self.vias("Cont", left, bottom, right, top, size=CONT, space=space, margin=margin)


# ROW
def row_geometry():
    if FINGERS % 4:
        raise ValueError("FINGERS must split into two even halves a row")
    finger = snap(WIDTH / FINGERS)
    pitch = snap(LENGTH + 2 * CONT_TO_GATE + CONT)
    half = FINGERS // 2
    gates = 2 * half + 2
    length = gates * pitch + STRIP
    return finger, pitch, half, gates, length


# The nets of each half are (gate, drain). The Metal2 tracks come back by net in cell coordinates.
def draw_row(cell, trans, left_nets, right_nets, middle_tap):
    paint = Painter(cell, trans)
    finger, pitch, half, gates, length = row_geometry()

    def strip_centre(index):
        return STRIP / 2 + index * pitch

    def gate_left(index):
        return (STRIP + CONT) / 2 + CONT_TO_GATE + index * pitch

    # Diffusion and implant
    paint.box("Activ", 0, 0, length, finger)
    paint.box("pSD", -PSD_X, -PSD_Y, length + PSD_X, finger + PSD_Y)

    # Gates
    for index in range(gates):
        x = gate_left(index)
        paint.box("GatPoly", x, POLY_BAR[1], x + LENGTH, finger + END_CAP)
    halves = [(1, half), (half + 1, 2 * half)]
    for first, last in halves:
        left, right = gate_left(first), gate_left(last) + LENGTH
        paint.box("GatPoly", left, POLY_BAR[0], right, POLY_BAR[1])
        paint.contacts(left, POLY_BAR[0], right, POLY_BAR[1])
        paint.box("Metal1", left, GATE_METAL[0], right, GATE_METAL[1])

    # Dummy gates on tail
    for index, outer in ((0, 0.0), (gates - 1, length)):
        x = gate_left(index)
        paint.box("GatPoly", x, POLY_BAR[0], x + LENGTH, POLY_BAR[1])
        paint.contacts(x, POLY_BAR[0], x + LENGTH, POLY_BAR[1])
        inner = x + LENGTH if outer == 0.0 else x
        paint.box("Metal1", outer, OUTER_TAP[0], inner, POLY_BAR[1])

    # Source and drain strips
    contacts = int((finger - 2 * 0.07 + CONT_PITCH - CONT) / CONT_PITCH + 1e-9)
    offset = snap((finger - contacts * CONT_PITCH + CONT_PITCH - CONT) / 2)
    roles = []
    for index in range(gates + 1):
        if index in (0, gates):
            role = "outer"
        elif (index - 1) % 2 == 0:
            role = "source"
        else:
            role = "drain_left" if index <= half else "drain_right"
        roles.append(role)
        x = strip_centre(index)
        for row in range(contacts):
            y = offset + row * CONT_PITCH
            paint.box("Cont", x - CONT / 2, y, x + CONT / 2, y + CONT)
        bottom, top = 0.0, finger
        if role == "outer":
            bottom, top = POLY_BAR[1], finger + MIDDLE_TAP[0]
        paint.box("Metal1", x - STRIP / 2, bottom, x + STRIP / 2, top)

    # Metal2 tracks
    tracks = {}

    def track(net, left, bottom, right, top):
        tracks.setdefault(net, []).append(paint.box("Metal2", left, bottom, right, top))

    tail_ys = [(snap(a * finger), snap(b * finger)) for a, b in TAIL_TRACKS]
    drain_ys = [(snap(a * finger), snap(b * finger)) for a, b in DRAIN_TRACKS]
    for bottom, top in tail_ys:
        track("tail", 0, bottom, length, top)
    for (bottom, top), (_, drain) in zip(drain_ys, (left_nets, right_nets)):
        track(drain, strip_centre(2) - STRIP / 2, bottom, strip_centre(gates - 2) + STRIP / 2, top)
    for (bottom, top), (gate, _) in zip(GATE_TRACKS, (left_nets, right_nets)):
        track(gate, gate_left(1), bottom, gate_left(gates - 2) + LENGTH, top)

    # Strips to tracks
    for index, role in enumerate(roles):
        x = strip_centre(index)
        if role in ("outer", "source"):
            levels = tail_ys
        else:
            levels = [drain_ys[0 if role == "drain_left" else 1]]
        for bottom, top in levels:
            paint.vias("Via1", x - STRIP / 2, bottom, x + STRIP / 2, top, margin=0.05)

    # Gate bars to tracks
    for (first, last), (bottom, top) in zip(halves, GATE_TRACKS):
        paint.vias("Via1", gate_left(first), bottom, gate_left(last) + LENGTH, top)

    # N-well ties
    taps = [OUTER_TAP]
    if middle_tap:
        taps.append((finger + MIDDLE_TAP[0], finger + MIDDLE_TAP[1]))
    for bottom, top in taps:
        paint.box("Activ", 0, bottom, length, top)
        paint.box("Metal1", 0, bottom, length, top)
        paint.contacts(0, bottom, length, top)
    return tracks


# CELL
def cell_size():
    finger, _, _, _, length = row_geometry()
    middle = finger + sum(MIDDLE_TAP) / 2
    return length + 2 * RING_OUTER, 2 * (middle - RING_EDGE)


def input_pair(layout):
    finger, _, _, _, length = row_geometry()
    width, height = cell_size()
    origin_x, origin_y = RING_OUTER, -RING_EDGE
    centre = width / 2

    # Port straps
    ports = {}
    for position, net in enumerate(STRAP_ORDER):
        x = snap(centre + (position - (len(STRAP_ORDER) - 1) / 2) * STRAP_PITCH - STRAP / 2)
        ports[net] = [db.DBox(x, 0, x + STRAP, height)]
    ports["vss"] = [db.DBox(0, 0, STRAP, height), db.DBox(width - STRAP, 0, width, height)]

    cell = layout.cell("agref_pair")
    if cell is not None:
        return cell, ports
    cell = layout.create_cell("agref_pair")
    paint = Painter(cell)

    # Rows
    # The top row is the bottom row mirrored about the middle tap with the devices exchanged,
    # so M1 holds the bottom left and top right quadrants and both see the same wiring.
    bottom = db.DTrans(origin_x, origin_y)
    top = db.DTrans(db.DTrans.M0, db.DVector(origin_x, height - origin_y))
    tracks = {}
    for trans, left_nets, right_nets, middle_tap in ((bottom, ("va", "d1"), ("vb", "d2"), True),
                                                      (top, ("vb", "d2"), ("va", "d1"), False)):
        for net, boxes in draw_row(cell, trans, left_nets, right_nets, middle_tap).items():
            tracks.setdefault(net, []).extend(boxes)

    # N-well and thick oxide
    well = db.DBox(origin_x - WELL_SIDE, origin_y + WELL_EDGE, origin_x + length + WELL_SIDE, height - origin_y - WELL_EDGE)
    paint.box("NWell", well.left, well.bottom, well.right, well.top)
    paint.box("ThickGateOx", well.left, well.bottom, well.right, well.top)

    # Substrate ring
    ring_width = RING_ACTIV + 2 * RING_INSET
    for left, lower, right, upper in ((0, 0, width, ring_width), (0, height - ring_width, width, height),
                                      (0, 0, ring_width, height), (width - ring_width, 0, width, height)):
        paint.box("pSD", left, lower, right, upper)
        inner = (left + RING_INSET, lower + RING_INSET, right - RING_INSET, upper - RING_INSET)
        paint.box("Activ", *inner)
        paint.box("Metal1", *inner)
    inset = RING_INSET
    edge = RING_INSET + RING_ACTIV
    for lower, upper in ((inset, edge), (height - edge, height - inset)):
        paint.contacts(inset, lower, width - inset, upper)
    for left, right in ((inset, edge), (width - edge, width - inset)):
        paint.contacts(left, edge + 0.2, right, height - edge - 0.2)

    # vss straps onto the ring sides
    for left, right in ((inset, edge), (width - edge, width - inset)):
        paint.box("Metal2", left, inset, right, height - inset)
        paint.vias("Via1", left, inset, right, height - inset, margin=0.1)
        paint.vias("Via2", left, inset, right, height - inset, margin=0.1)

    # Straps to tracks
    for net, boxes in ports.items():
        for port in boxes:
            paint.box("Metal3", port.left, port.bottom, port.right, port.top)
            for strip in tracks.get(net, []):
                overlap = port & strip
                if overlap.width() > 0 and overlap.height() > 0:
                    paint.vias("Via2", overlap.left, overlap.bottom, overlap.right, overlap.top)
    return cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = input_pair(layout)
    layout.write(sys.argv[1])
    print(f"{cell.name}: {cell.dbbox().width():.3f} x {cell.dbbox().height():.3f} um")
    for net, boxes in ports.items():
        print(net, ", ".join(str(box) for box in boxes))
