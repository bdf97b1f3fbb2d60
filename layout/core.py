import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from input_pair import input_pair  # noqa: E402
from npn_array import METAL1, METAL2, METAL3, box, npn16, npn_array, unit_center, vias  # noqa: E402
from resistor_array import resistor_array  # noqa: E402

# LAYERS
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)

# Via arrays of more than 3 by 3 need the wider space of V3.b1 and V4.b1
ARRAY_SPACE = 0.3

# CHANNELS
BUS = 2.0             # Metal4 bus width
BUS_PITCH = 3.5
CHANNEL_MARGIN = 1.5  # bus to the part's edge
TRUNK = 2.0           # Metal5

# Buses from the lower part's edge upwards. The lower part's straps reach the
# low buses and the upper part's straps the high ones, so straps of different
# nets never share a stretch of the channel.
CHANNEL_LOW = ["vref", "vb", "vss", "vc2", "va"]    # resistors below, npn array above
CHANNEL_HIGH = ["va", "vss", "vb", "d1", "tail", "d2"]  # npn array below, input pair above

# Part offsets in x, chosen so that no two straps of different nets overlap
RESISTOR_X = 5.0
PAIR_X = -6.0

PORT_ORDER = ["vdd", "vss", "vref", "va", "vb", "vc2", "tail", "d1", "d2"]


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(layer[0], 25)).insert(db.DText(text, db.DTrans(x, y)))


def placed(cell, part, x, y):
    cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(x, y)))


def moved(ports, x, y):
    return {net: [port.moved(x, y) for port in boxes] for net, boxes in ports.items()}


def channel(bottom, nets):
    """Bus rows of a channel, {net: (bottom, top)}, and the channel's top."""
    rows = {}
    y = bottom + CHANNEL_MARGIN
    for net in nets:
        rows[net] = (y, y + BUS)
        y += BUS_PITCH
    return rows, y - BUS_PITCH + BUS + CHANNEL_MARGIN


def strap_down(cell, port, row):
    """Extend a port on the part's lower edge down to its bus and drop vias."""
    box(cell, METAL3, port.left, row[0], port.right, port.bottom)
    vias(cell, VIA3, port.left, row[0], port.right, row[1], space=ARRAY_SPACE)


def strap_up(cell, port, row):
    box(cell, METAL3, port.left, port.top, port.right, row[1])
    vias(cell, VIA3, port.left, row[0], port.right, row[1], space=ARRAY_SPACE)


def core(layout):
    cell = layout.create_cell("agref_core")
    resistors, resistor_ports = resistor_array(layout)
    npns, npn_ports = npn_array(layout)
    pair, pair_ports = input_pair(layout)

    # FLOORPLAN
    # resistors at the bottom, the npn array in the middle, the pair on top
    resistor_ports = moved(resistor_ports, RESISTOR_X, 0)
    placed(cell, resistors, RESISTOR_X, 0)

    low_rows, npn_y = channel(resistors.dbbox().top, CHANNEL_LOW)
    npn_ports = moved(npn_ports, 0, npn_y)
    placed(cell, npns, 0, npn_y)

    high_rows, pair_y = channel(npn_y + npns.dbbox().top, CHANNEL_HIGH)
    pair_ports = moved(pair_ports, PAIR_X, pair_y)
    placed(cell, pair, PAIR_X, pair_y)

    left = min(PAIR_X, 0.0, RESISTOR_X)
    right = max(PAIR_X + pair.dbbox().right, npns.dbbox().right, RESISTOR_X + resistors.dbbox().right)

    # BUSES
    for rows in (low_rows, high_rows):
        for bottom, top in rows.values():
            box(cell, METAL4, left, bottom, right, top)

    # LOWER CHANNEL
    for net, row in low_rows.items():
        for port in resistor_ports.get(net, []):
            strap_up(cell, port, row)
        for port in npn_ports.get(net, []):
            if abs(port.bottom - npn_y) < 1e-6:
                strap_down(cell, port, row)

    # UPPER CHANNEL
    npn_top = npn_y + npns.dbbox().top
    for net, row in high_rows.items():
        for port in npn_ports.get(net, []):
            if abs(port.top - npn_top) < 1e-6:
                strap_up(cell, port, row)
        for port in pair_ports.get(net, []):
            if abs(port.bottom - pair_y) < 1e-6:
                strap_down(cell, port, row)

    # vb TRUNK
    # vb has no path through the npn array, so a Metal5 trunk joins its two buses
    x = right - 6.0
    low, high = low_rows["vb"], high_rows["vb"]
    box(cell, METAL5, x, low[0], x + TRUNK, high[1])
    vias(cell, VIA4, x, low[0], x + TRUNK, low[1], space=ARRAY_SPACE)
    vias(cell, VIA4, x, high[0], x + TRUNK, high[1], space=ARRAY_SPACE)

    # vdd
    # No device of the core uses vdd. Its pin is a Metal4 bar above the pair,
    # where the level above feeds it through.
    top = pair_y + pair.dbbox().top
    box(cell, METAL4, left, top + CHANNEL_MARGIN, right, top + CHANNEL_MARGIN + BUS)

    # PINS
    pins = {net: row for net, row in high_rows.items()}
    pins.update({net: row for net, row in low_rows.items() if net in ("vref", "vc2")})
    pins["vdd"] = (top + CHANNEL_MARGIN, top + CHANNEL_MARGIN + BUS)
    for net in PORT_ORDER:
        bottom, upper = pins[net]
        label(cell, METAL4, net, left + 1.0, (bottom + upper) / 2)
    return cell


def labelled_cluster(layout):
    """agref_npn16 alone, with its pins labelled, for its own DRC and LVS."""
    cell = npn16(layout)
    x, y = unit_center(1, 1)
    label(cell, METAL2, "c", x, y + 1.85)
    label(cell, METAL2, "b", x, y - 1.85)
    label(cell, METAL2, "e", x + 1.75, y)
    label(cell, METAL1, "sub", x + 3.35, y)
    return cell


def write(folder):
    os.makedirs(folder, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    layout.write(os.path.join(folder, "agref_core.gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    labelled_cluster(layout)
    layout.write(os.path.join(folder, "agref_npn16.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUTPUT_FOLDER")
    write(sys.argv[1])
