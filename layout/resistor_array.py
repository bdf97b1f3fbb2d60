import sys

import klayout.db as db

UNIT_WIDTH = 2.0
UNIT_LENGTH = 13.9  # rppd body, about 1.84 kOhm

COLUMN_PITCH = 3.0
TRACK_PITCH = 0.6
WIRE = 0.3
VIA = 0.19
STRAP_WIDTH = 2.0
TOP_STUB = 0.4  # stub centres inside a unit, top and bottom heads apart
BOTTOM_STUB = 1.6

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "HeatRes": (52, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# PATTERN
# Three rows of 25 units between one dummy at each end, so the array is a little
# wider than tall. R3 runs up the centre column. The top row is the bottom row
# mirrored, so every resistor's centroid lies on the middle row and on the centre
# column in the outer rows. The middle row is balanced resistor by resistor
# about the centre. Its spare slot holds a dummy next to R3, which moves R5's
# centroid by 1/46 of a pitch (65 nm).
# 1 Ra1, 2 Ra2, 3 R3, 4 R4, 5 R5, x dummy on vss
BOTTOM_ROW = "x5155255455153525545515525x"
MIDDLE_ROW = "x5515525452543x51554155255x"
ROWS = [BOTTOM_ROW, MIDDLE_ROW, BOTTOM_ROW[::-1]]

# CHAINS
# Each chain walks its units row by row, as (row, +1 from the left or -1 from
# the right, count or all that remain). Channel k lies below row k, so a chain
# that starts in channel 0 enters its first unit from the bottom.
CHAINS = {
    "ra1": ("1", "vbg", "va", 0, [(0, 1, None), (1, -1, None), (2, 1, None)]),
    "ra2": ("2", "vbg", "vb", 0, [(0, 1, None), (1, -1, None), (2, 1, None)]),
    "r3": ("3", "vc2", "vb", 0, [(0, 1, None), (1, 1, None), (2, 1, None)]),
    "r4": ("4", "vbg", "vref", 1, [(0, 1, None), (1, -1, None), (2, 1, None)]),
    "r5": ("5", "vbg", "vss", 1, [(0, 1, None), (1, -1, 1), (2, -1, None), (1, 1, None)]),
}

PORT_NETS = ["vbg", "va", "vb", "vc2", "vref", "vss"]

# RING
RING_ACTIV = 0.5
RING_PSD = 0.1  # pSD beyond Activ
RING_GAP = 0.6  # ring pSD to unit SalBlock
CONT = 0.16
CONT_PITCH = 0.4


def _box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _pitched(middle, count):
    start = middle - (count - 1) * CONT_PITCH / 2
    return [start + index * CONT_PITCH for index in range(count)]


def _unit_cell(layout, layers, length):
    # Same shapes as the kit's rppd PCell (w 2u, b 0), without its two texts
    cell = layout.create_cell("agref_rppd_unit")
    width = UNIT_WIDTH
    for name, boxes in (
        ("GatPoly", [(0, -0.2, width, 0), (0, -0.43, width, -0.2),
                     (0, length, width, length + 0.2), (0, length + 0.2, width, length + 0.43)]),
        ("PolyRes", [(0, 0, width, length)]),
        ("HeatRes", [(0, 0, width, length)]),
        ("SalBlock", [(-0.2, 0, width + 0.2, length)]),
        ("pSD", [(-0.18, -0.61, width + 0.18, 0), (-0.18, 0, width + 0.18, length),
                 (-0.18, length, width + 0.18, length + 0.61)]),
        ("EXTBlock", [(-0.18, -0.61, width + 0.18, 0), (-0.2, 0, width + 0.2, length),
                      (-0.18, length, width + 0.18, length + 0.61)]),
        ("Cont", [(0.07, -0.36, width - 0.07, -0.2), (0.07, length + 0.2, width - 0.07, length + 0.36)]),
        ("Metal1", [(0.02, -0.43, width - 0.02, -0.13), (0.02, length + 0.13, width - 0.02, length + 0.43)]),
        ("Metal1.pin", [(0.02, -0.43, width - 0.02, -0.13), (0.02, length + 0.13, width - 0.02, length + 0.43)]),
    ):
        for box in boxes:
            _box(cell, layers[name], *box)
    return cell


def _walk(rows):
    """Nodes of every chain: (net, [(row, column, side), ...])."""
    nodes = []
    for name, (code, start_net, end_net, channel, legs) in CHAINS.items():
        pool = {}
        for row, pattern in enumerate(rows):
            pool[row] = [c for c, mark in enumerate(pattern) if mark == code]
        net = start_net
        pins = []
        count = 0
        for row, direction, number in legs:
            columns = pool[row] if direction > 0 else pool[row][::-1]
            take = list(columns if number is None else columns[:number])
            for column in take:
                pool[row].remove(column)
                if channel == row:
                    entry, exit_side, channel = "bottom", "top", row + 1
                elif channel == row + 1:
                    entry, exit_side, channel = "top", "bottom", row
                else:
                    raise ValueError(f"{name}: no way from channel {channel} into row {row}")
                pins.append((row, column, entry))
                nodes.append((net, pins))
                count += 1
                net = f"{name}_{count}"
                pins = [(row, column, exit_side)]
        if any(pool.values()):
            raise ValueError(f"{name}: units left out of the walk")
        nodes.append((end_net, pins))

    # Inner dummies, both ends on vss
    for row, pattern in enumerate(rows):
        for column, mark in enumerate(pattern):
            if mark == "x" and 0 < column < len(pattern) - 1:
                nodes.append(("vss", [(row, column, "bottom")]))
                nodes.append(("vss", [(row, column, "top")]))
    return nodes


def _channel(pin):
    row, _, side = pin
    return row + 1 if side == "top" else row


def resistor_array(layout, unit_length=UNIT_LENGTH):
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    cell = layout.create_cell("agref_res_array")
    unit = _unit_cell(layout, layers, unit_length)

    columns = len(ROWS[0])
    rows = len(ROWS)
    nodes = _walk(ROWS)

    # COLUMNS
    ring = RING_ACTIV + 2 * RING_PSD
    x_first = ring + RING_GAP + 0.2
    width = x_first + (columns - 1) * COLUMN_PITCH + UNIT_WIDTH + 0.2 + RING_GAP + ring

    def pin_x(pin):
        _, column, side = pin
        return x_first + column * COLUMN_PITCH + (TOP_STUB if side == "top" else BOTTOM_STUB)

    # STRAPS
    # Metal3 straps run the full height over the array. Each sits near the
    # middle of its net's pins, then the straps are pushed apart.
    targets = {}
    for net in PORT_NETS:
        xs = [pin_x(pin) for n, pins in nodes if n == net for pin in pins]
        targets[net] = sum(xs) / len(xs) if xs else width / 2
    strap_x = {}
    previous = -1e9
    for net in sorted(PORT_NETS, key=lambda n: targets[n]):
        x = max(targets[net] - STRAP_WIDTH / 2, previous + STRAP_WIDTH + 0.6, ring + 0.5)
        strap_x[net] = x
        previous = x
    shift = max(0.0, previous + STRAP_WIDTH - (width - ring - 0.5))
    for net in strap_x:
        strap_x[net] -= shift
    strap_centre = {net: x + STRAP_WIDTH / 2 for net, x in strap_x.items()}

    # TRACKS
    # Left-edge assignment of Metal2 segments, one list of tracks per channel
    segments = {k: [] for k in range(rows + 1)}
    for net, pins in nodes:
        channel = _channel(pins[0])
        xs = [pin_x(pin) for pin in pins]
        if net in strap_centre:
            xs.append(strap_centre[net])
        left, right = min(xs) - WIRE / 2, max(xs) + WIRE / 2
        if right - left < 2 * WIRE:
            right = left + 2 * WIRE
        segments[channel].append((left, right, net, pins))
    tracks = {}
    for channel, items in segments.items():
        ends = []
        placed = []
        for left, right, net, pins in sorted(items, key=lambda s: s[0]):
            for index, end in enumerate(ends):
                if left >= end + 0.4:
                    ends[index] = right
                    break
            else:
                index = len(ends)
                ends.append(right)
            placed.append((index, left, right, net, pins))
        tracks[channel] = (len(ends), placed)

    # ROWS
    head = 0.43
    gap = 0.25  # stub end to the other row's head
    row_y = []
    y = ring + 0.3
    for row in range(rows):
        count = tracks[row][0]
        y += count * TRACK_PITCH + gap + head if count else gap + head
        row_y.append(y)
        y += unit_length + head
    count = tracks[rows][0]
    height = y + max(count, 1) * TRACK_PITCH + 0.3 + ring

    def track_y(channel, index):
        if channel == 0:
            base = ring + 0.3
        else:
            base = row_y[channel - 1] + unit_length + head + gap
        return base + WIRE / 2 + index * TRACK_PITCH

    def pin_y(pin):
        row, _, side = pin
        return row_y[row] + (unit_length + head if side == "top" else -head)

    # UNITS
    for row in range(rows):
        for column in range(columns):
            x = x_first + column * COLUMN_PITCH
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, row_y[row])))

    # END DUMMIES
    for row in range(rows):
        for column, edge in ((0, ring - RING_PSD), (columns - 1, width - ring + RING_PSD)):
            x = x_first + column * COLUMN_PITCH
            for y in (row_y[row] - 0.43, row_y[row] + unit_length + 0.13):
                if column == 0:
                    _box(cell, layers["Metal1"], edge - RING_ACTIV / 2, y, x + 1.0, y + 0.3)
                else:
                    _box(cell, layers["Metal1"], x + 1.0, y, edge + RING_ACTIV / 2, y + 0.3)

    # WIRING
    half = VIA / 2
    for channel, (_, placed) in tracks.items():
        for index, left, right, net, pins in placed:
            ty = track_y(channel, index)
            _box(cell, layers["Metal2"], left, ty - WIRE / 2, right, ty + WIRE / 2)
            for pin in pins:
                px, py = pin_x(pin), pin_y(pin)
                far = ty + WIRE / 2 if pin[2] == "top" else ty - WIRE / 2
                _box(cell, layers["Metal1"], px - WIRE / 2, py, px + WIRE / 2, far)
                _box(cell, layers["Via1"], px - half, ty - half, px + half, ty + half)
            if net in strap_centre:
                sx = strap_centre[net]
                _box(cell, layers["Via2"], sx - half, ty - half, sx + half, ty + half)

    # SUBSTRATE RING
    sides = [(0, 0, width, ring), (0, height - ring, width, height),
             (0, 0, ring, height), (width - ring, 0, width, height)]
    for x1, y1, x2, y2 in sides:
        _box(cell, layers["pSD"], x1, y1, x2, y2)
        box = (x1 + RING_PSD, y1 + RING_PSD, x2 - RING_PSD, y2 - RING_PSD)
        _box(cell, layers["Activ"], *box)
        _box(cell, layers["Metal1"], *box)
    centre = RING_PSD + RING_ACTIV / 2
    across = _pitched(width / 2, int((width - 2 * RING_PSD - 0.3) / CONT_PITCH))
    up = _pitched(height / 2, int((height - 2 * ring - 0.3) / CONT_PITCH))
    contacts = [(xc, yc) for yc in (centre, height - centre) for xc in across]
    contacts += [(xc, yc) for xc in (centre, width - centre) for yc in up]
    for xc, yc in contacts:
        _box(cell, layers["Cont"], xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)

    # vss strap to the ring, top and bottom
    sx = strap_x["vss"]
    for yc in (centre, height - centre):
        _box(cell, layers["Metal2"], sx, yc - RING_ACTIV / 2, sx + STRAP_WIDTH, yc + RING_ACTIV / 2)
        for i in range(4):
            xc = sx + 0.25 + half + i * 0.45
            _box(cell, layers["Via1"], xc - half, yc - half, xc + half, yc + half)
            _box(cell, layers["Via2"], xc - half, yc - half, xc + half, yc + half)

    # PORTS
    ports = {}
    for net in PORT_NETS:
        box = db.DBox(strap_x[net], 0, strap_x[net] + STRAP_WIDTH, height)
        cell.shapes(layers["Metal3"]).insert(box)
        ports[net] = [box]
    return cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = resistor_array(layout)
    layout.write(sys.argv[1])
    print(f"{cell.name}: {cell.dbbox().width():.3f} x {cell.dbbox().height():.3f} um")
    for net, boxes in ports.items():
        print(net, ", ".join(str(box) for box in boxes))
