#!/usr/bin/env python3
"""Draw tdc_carray into build/layout/tdc_carray.gds, or doc/carray_layout.png with --png."""
import os
import struct
import sys
import zlib

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_carray  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "layout", "tdc_carray.gds")
PNG = os.path.join(ROOT, "doc", "carray_layout.png")
CELL = "tdc_carray"

# GDS layers, from the calma lines of the kit's Magic tech file
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
TAP, PSDM, LICON, LI, MCON = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44)
CAPM = (89, 44)
TEXT = {MET2: (69, 5), MET4: (71, 5), MET5: (72, 5)}

# Unit and pitch, um
CAP = 2.0
PLATE = 0.15  # met3 beyond capm, rule 0.14
CUT = 0.2  # via2 and via3
VIA1_CUT = 0.15
SHEET_START = 2.5
TRACK_START = 3.5
TRACK_WIDTH = 0.34
TRACK_PITCH = 0.54
PAD = 0.37
PAD_TAIL = 0.35  # room for the via1 above the via2
HOLE = 0.3
FINGER = (0.8, 1.3)
FINGER_END = TRACK_START + gen_carray.BITS * TRACK_PITCH + TRACK_WIDTH
SHEET_END = FINGER_END + HOLE + 0.35
# Magic wants unrelated met3 1.34 um from a capm, which sets the row pitch. The column
# pitch keeps every finger end more than Magic's 8 um side halo from the next column's
# met4 strip, so that no unit couples to a neighbour's top plate.
PITCH_X = 15.5
PITCH_Y = 3.5
STRIP = (0.5, 1.1)
TOP_CUTS = (0.5, 1.3)
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.8
# Trunks sit a side halo beyond the last row of units, so that the end rows see no more
# wiring than the others.
TRUNK_DROP = 8.5

# Substrate ring, um
RING_GAP = 1.0
RING_WIDTH = 0.41  # 0.12 of tap, li and met1 each side of a contact (licon.7)
IMPLANT = 0.125  # psdm beyond tap
CONTACT = 0.17  # licon and mcon, exact
CONTACT_PITCH = 1.0
GRID = 0.005


# Counts

def banks():
    """Banks of one side as (name, bottom-plate suffix or None for VSS, units)."""
    rows = [(f"bit{bit}", str(bit), 2**bit) for bit in range(gen_carray.BITS - 1, -1, -1)]
    rows.append(("terminating", None, gen_carray.TERMINATING))
    rows.append(("ballast", None, gen_carray.BALLAST))
    return rows


def grid():
    """Active rows and columns, and the fill dummies of each side."""
    rows, columns, dummies = gen_carray.dummy_count()
    ring = 2 * (rows + columns) + 4
    if columns % 4:
        raise ValueError(f"{columns} columns: side P and side N need an equal, even number of column pairs")
    per_side = sum(count for _, _, count in banks())
    fill = rows * columns // 2 - per_side
    if fill < 0 or 2 * fill + ring != dummies:
        raise ValueError("the grid does not hold the units and dummies of tools/gen_carray.py")
    return rows, columns, fill


# Placement

def column_sides(columns):
    """Side of each active column and the N column that mirrors each P column.

    Column pairs about the centre go P, N, N, P, P, N, N, P... outward, so both sides
    have the same centroid and nearly the same spread.
    """
    sides = [None] * columns
    partner = {}
    half = columns // 2
    for pair in range(half):
        side = "P" if pair % 4 in (0, 3) else "N"
        for column in (half - 1 - pair, half + pair):
            sides[column] = side
        if side == "P":
            mate = pair + 1 if pair % 4 == 0 else pair - 1
            partner[half - 1 - pair] = half - 1 - mate
            partner[half + pair] = half + mate
    return sides, partner


def distance(row, column, rows, columns):
    return ((row - (rows - 1) / 2) * PITCH_Y) ** 2 + ((column - (columns - 1) / 2) * PITCH_X) ** 2


def placement():
    """Map (row, column) of the active grid to (side, bank), None for a fill dummy."""
    rows, columns, fill = grid()
    sides, partner = column_sides(columns)

    # point-symmetric pairs of side P, nearest the centre first
    left = [column for column in range(columns // 2) if sides[column] == "P"]
    pairs = [((row, column), (rows - 1 - row, columns - 1 - column)) for row in range(rows) for column in left]
    pairs.sort(key=lambda pair: (distance(*pair[0], rows, columns), pair[0]))

    # odd banks leave one unit each, paired up at the centre
    quotas = {name: count for name, _, count in banks()}
    quotas[None] = fill
    singles = [name for name, count in quotas.items() if count % 2]
    if len(singles) % 2:
        raise ValueError("an odd number of single units cannot be placed point-symmetric")
    side_p = {}
    for index in range(0, len(singles), 2):
        first, second = pairs.pop(0)
        side_p[first], side_p[second] = singles[index], singles[index + 1]

    # deal the other pairs so that every bank spreads evenly from centre to edge
    wanted = {name: count // 2 for name, count in quotas.items() if count // 2}
    given = dict.fromkeys(wanted, 0)
    for first, second in pairs:
        name = min((name for name in wanted if given[name] < wanted[name]),
                   key=lambda name: ((given[name] + 0.5) / wanted[name], -wanted[name]))
        given[name] += 1
        side_p[first] = side_p[second] = name

    cells = {}
    for (row, column), name in side_p.items():
        cells[(row, column)] = ("P", name)
        cells[(row, partner[column])] = ("N", name)
    return cells


def nets(cells):
    """Bottom and top net of every unit of the full grid, the dummy ring included."""
    rows, columns, _ = grid()
    suffix = {name: bit for name, bit, _ in banks()}
    units = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            side, name = cells.get((row - 1, column - 1), (None, None))
            if name is None:
                units[(row, column)] = ("VSS", "VSS")
            elif suffix[name] is None:
                units[(row, column)] = ("VSS", f"TOP{side}")
            else:
                units[(row, column)] = (f"B{side}{suffix[name]}", f"TOP{side}")
    return units


def slot(net):
    return 0 if net == "VSS" else gen_carray.BITS - int(net[2:])


def trunk_nets():
    bits = range(gen_carray.BITS - 1, -1, -1)
    return ["VSS"] + [f"BP{bit}" for bit in bits] + [f"BN{bit}" for bit in bits]


# Drawing

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y):
    box(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def track_x(net):
    """Centre of a net's track in the gap right of its column."""
    return TRACK_START + slot(net) * TRACK_PITCH + TRACK_WIDTH / 2


def draw_unit(cell, x, y, bottom, top):
    """One cap_mim_m3_1 W=2 L=2 with its finger across the gap."""
    box(cell, CAPM, x, y, x + CAP, y + CAP)
    box(cell, MET3, x - PLATE, y - PLATE, x + CAP + PLATE, y + CAP + PLATE)

    # Every finger crosses the whole gap, whatever its track, so that each unit
    # brings the same fringe to the top plates.
    middle = y + sum(FINGER) / 2
    box(cell, MET3, x + CAP, y + FINGER[0], x + FINGER_END, y + FINGER[1])
    cut(cell, VIA2, x + track_x(bottom), middle)

    # a dummy's top plate goes to its own bottom plate
    if top == "VSS":
        cut(cell, VIA3, x + 1.7, middle)
        cut(cell, VIA3, x + 2.4, middle)
        box(cell, MET4, x + 1.5, middle - 0.2, x + 2.6, middle + 0.2)


def draw_units(cell, units):
    for (row, column), (bottom, top) in units.items():
        draw_unit(cell, column * PITCH_X, row * PITCH_Y, bottom, top)


def top_vias(cell, units):
    """Two via3 from every active unit's capm to the strip above it."""
    rows, columns, _ = grid()
    middle = sum(STRIP) / 2
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            if units[(row, column)][1] == "VSS":
                continue
            for height in TOP_CUTS:
                cut(cell, VIA3, column * PITCH_X + middle, row * PITCH_Y + height + CUT / 2)


def column_tops(units):
    """Top-plate net of each active column, from every unit in it."""
    rows, columns, _ = grid()
    tops = {}
    for column in range(1, columns + 1):
        found = {units[(row, column)][1] for row in range(1, rows + 1)} - {"VSS"}
        if len(found) != 1:
            raise ValueError(f"column {column} holds top plates {sorted(found)}, not one side")
        tops[column] = found.pop()
    return tops


def top_plates(cell, units):
    """Met4 strips up each active column, TOPN onto met5 and TOPP onto a met4 trunk."""
    rows, columns, _ = grid()
    tops = column_tops(units)
    top_of_ring = (rows + 1) * PITCH_Y + CAP + PLATE
    met5 = (top_of_ring + TRUNK_DROP, top_of_ring + TRUNK_DROP + 2.0)
    trunk = (met5[1] + 1.0, met5[1] + 2.0)
    first = PITCH_X + STRIP[0]
    last = columns * PITCH_X + STRIP[1]

    # The strips start over the bottom ring, so that the lowest unit sees the same met4 as the others.
    # A column's side comes from all its units, because a fill dummy may sit in its first row.
    for column in range(1, columns + 1):
        top = tops[column]
        x0 = column * PITCH_X + STRIP[0]
        x1 = column * PITCH_X + STRIP[1]
        middle = (x0 + x1) / 2
        if top == "TOPP":
            box(cell, MET4, x0, 0, x1, trunk[1])
        else:
            box(cell, MET4, x0, 0, x1, met5[1] - 0.4)
            box(cell, MET4, middle - 0.6, met5[0] + 0.4, middle + 0.6, met5[1] - 0.4)
            box(cell, VIA4, middle - 0.4, met5[0] + 0.6, middle + 0.4, met5[1] - 0.6)

    box(cell, MET5, first - 1.0, met5[0], last + 1.0, met5[1])
    box(cell, MET4, first, trunk[0], last, trunk[1])
    label(cell, "TOPN", MET5, first - 0.5, sum(met5) / 2)
    label(cell, "TOPP", MET4, first + 0.3, sum(trunk) / 2)


def bottom_plates(cell, units):
    """Met1 tracks under a VSS met2 sheet in every gap, down to one met2 trunk per net.

    The sheet keeps the tracks, whose lengths do not follow the bank sizes, from
    coupling to the top plates. VSS units land on the sheet itself.
    """
    rows, columns, _ = grid()
    nets = trunk_nets()
    centre = {net: -TRUNK_DROP - index * TRUNK_PITCH for index, net in enumerate(nets)}
    highest = {}
    holes = []
    for (row, column), (bottom, _) in sorted(units.items()):
        if bottom == "VSS":
            continue
        x = column * PITCH_X + track_x(bottom)
        y = row * PITCH_Y + sum(FINGER) / 2
        pad_top = y + PAD / 2 + PAD_TAIL
        box(cell, MET2, x - PAD / 2, y - PAD / 2, x + PAD / 2, pad_top)
        via1(cell, x, pad_top - VIA1_CUT / 2 - 0.1)
        holes.append(gdstk.rectangle((x - PAD / 2 - HOLE, y - PAD / 2 - HOLE), (x + PAD / 2 + HOLE, pad_top + HOLE)))
        highest[(column, bottom)] = max(highest.get((column, bottom), pad_top), pad_top)

    # tracks
    for (column, net), top in sorted(highest.items()):
        x = column * PITCH_X + track_x(net)
        box(cell, MET1, x - TRACK_WIDTH / 2, centre[net] - TRUNK_WIDTH / 2, x + TRACK_WIDTH / 2, top)
        via1(cell, x, centre[net])

    # sheets, down to the VSS trunk
    sheets = []
    for column in range(columns + 2):
        x = column * PITCH_X
        sheets.append(gdstk.rectangle((x + SHEET_START, centre["VSS"]), (x + SHEET_END, (rows + 1) * PITCH_Y + CAP + PLATE)))
    for polygon in gdstk.boolean(sheets, holes, "not", layer=MET2[0], datatype=MET2[1]):
        cell.add(polygon)

    # trunks
    start = -2.0
    end = (columns + 2) * PITCH_X
    for net in nets:
        box(cell, MET2, start, centre[net] - TRUNK_WIDTH / 2, end, centre[net] + TRUNK_WIDTH / 2)
        label(cell, net, MET2, start + 0.3, centre[net])


def substrate_ring(cell):
    """P+ tap ring around everything drawn, with li and met1 over it, on the VSS trunk at both ends.

    Without a tap Magic gives the substrate a floating node of its own, and every shape's
    capacitance to ground lands there instead of on VSS.
    """
    if cell.bounding_box() is None:
        raise ValueError("nothing drawn to put a substrate ring around")
    (left, bottom), (right, top) = cell.bounding_box()
    x0, y0 = snap(left - RING_GAP - RING_WIDTH), snap(bottom - RING_GAP - RING_WIDTH)
    x1, y1 = snap(right + RING_GAP + RING_WIDTH), snap(top + RING_GAP + RING_WIDTH)
    for layer in (TAP, LI, MET1):
        ring(cell, layer, x0, y0, x1, y1, 0.0)
    ring(cell, PSDM, x0, y0, x1, y1, IMPLANT)

    # contacts along each side, clear of the corners
    half = RING_WIDTH / 2
    for start, end, fixed, vertical in ((x0, x1, y0 + half, False), (x0, x1, y1 - half, False),
                                        (y0, y1, x0 + half, True), (y0, y1, x1 - half, True)):
        first = start + RING_WIDTH + CONTACT_PITCH / 2
        count = int((end - RING_WIDTH - first) / CONTACT_PITCH)
        for index in range(count):
            along = snap(first + index * CONTACT_PITCH)
            for layer, offset in ((LICON, 0.0), (MCON, CONTACT_PITCH / 2)):
                x, y = (fixed, along + offset) if vertical else (along + offset, fixed)
                box(cell, layer, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    # VSS trunk out to the ring, since the trunks end at the array's sides
    trunk = -TRUNK_DROP
    box(cell, MET2, x0, trunk - TRUNK_WIDTH / 2, left + 0.5, trunk + TRUNK_WIDTH / 2)
    box(cell, MET2, right - 0.5, trunk - TRUNK_WIDTH / 2, x1, trunk + TRUNK_WIDTH / 2)
    via1(cell, x0 + half, trunk)
    via1(cell, x1 - half, trunk)


def ring(cell, layer, x0, y0, x1, y1, grow):
    width = RING_WIDTH + 2 * grow
    x0, y0, x1, y1 = x0 - grow, y0 - grow, x1 + grow, y1 + grow
    box(cell, layer, x0, y0, x1, y0 + width)
    box(cell, layer, x0, y1 - width, x1, y1)
    box(cell, layer, x0, y0, x0 + width, y1)
    box(cell, layer, x1 - width, y0, x1, y1)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def via1(cell, x, y):
    box(cell, VIA1, x - VIA1_CUT / 2, y - VIA1_CUT / 2, x + VIA1_CUT / 2, y + VIA1_CUT / 2)


def label(cell, text, layer, x, y):
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=texttype))


def build():
    units = nets(placement())
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(CELL)
    draw_units(cell, units)
    top_vias(cell, units)
    top_plates(cell, units)
    bottom_plates(cell, units)
    substrate_ring(cell)
    return library


# PNG

COLOURS = {
    MET1: (120, 160, 220), MET2: (90, 190, 120), MET3: (200, 200, 200), CAPM: (230, 150, 60),
    MET4: (170, 60, 170), MET5: (60, 60, 60), VIA2: (0, 90, 0), VIA3: (90, 0, 90), VIA4: (0, 0, 0),
}
ORDER = [MET1, MET2, MET3, VIA2, CAPM, MET4, VIA3, MET5, VIA4]


def write_png(library, path, width=900):
    """Paint every rectangle in layer order into a small indexed PNG."""
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = width / (x1 - x0)
    height = int((y1 - y0) * scale) + 1
    palette = [(255, 255, 255)] + [COLOURS[layer] for layer in ORDER]
    pixels = [bytearray(width) for _ in range(height)]
    for index, layer in enumerate(ORDER, start=1):
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (px0, py0), (px1, py1) = polygon.bounding_box()
            left, right = int((px0 - x0) * scale), max(int((px1 - x0) * scale), int((px0 - x0) * scale) + 1)
            bottom, top = int((py0 - y0) * scale), max(int((py1 - y0) * scale), int((py0 - y0) * scale) + 1)
            for row in range(height - min(top, height), height - bottom):
                pixels[row][left:right] = bytes([index]) * (min(right, width) - left)

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))

    raw = b"".join(b"\x00" + bytes(row[:width]) for row in pixels)
    with open(path, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n")
        handle.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)))
        handle.write(chunk(b"PLTE", bytes(value for colour in palette for value in colour)))
        handle.write(chunk(b"IDAT", zlib.compress(raw, 9)))
        handle.write(chunk(b"IEND", b""))


def main(argv):
    library = build()
    if "--png" in argv:
        write_png(library, PNG)
        return
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)


if __name__ == "__main__":
    main(sys.argv)
