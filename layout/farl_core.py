"""Layout of farl_core: bandgap core, error amplifier, mirrors and ladder, drawn with gdstk."""

import argparse
import os
import sys
import warnings
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from farl import ladder  # noqa: E402
from farl.ladder import TAPS  # noqa: E402

GRID = 0.005

# layers (number, datatype) of the sky130 kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
CAPM_ID = (235, 4)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
RES = (66, 13)
RPM = (86, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# channel and bus pitches
TRACK_W = 0.36
TRACK_PITCH = 0.8
BUS_W = 0.5
BUS_SPACE = 0.5
WIDE = 1.0
DEVICE_GAP = 1.0
STUB_W = 0.23
TAP_REACH = 14.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 > x0 and y1 > y0:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """An array of square cuts centred in a box."""
    nx = max(1, int((x1 - x0 - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size) // pitch) + 1)
    sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
    sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, M1, x - 0.175, y - 0.175, x + 0.175, y + 0.175)
    box(cell, M2, x - 0.2, y - 0.18, x + 0.2, y + 0.18)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, M2, x - 0.3, y - 0.18, x + 0.3, y + 0.18)
    box(cell, M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via2_array(cell, x, y, width):
    """via2 between a met2 track and a met3 bus of the given width, as many cuts as fit."""
    count = max(1, int((width - 0.08 - 0.2) // 0.4) + 1)
    span = (count - 1) * 0.4 + 0.2
    box(cell, M2, x - span / 2 - 0.1, y - span / 2 - 0.1, x + span / 2 + 0.1, y + span / 2 + 0.1)
    box(cell, M3, x - span / 2 - 0.1, y - span / 2 - 0.1, x + span / 2 + 0.1, y + span / 2 + 0.1)
    via_array(cell, VIA2, x, y, count, 0.2, 0.2)


# resistor arrays

# typical sheet (ohm/sq) and contact (ohm each) values, from the "resist" and "contact"
# sections of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech; licon to the head is part
# of the kit's res_high_po model (rhead), so it is not counted here
SHEET_OHM = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CONTACT_OHM = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

# one unit at 2 uA, tt, 27 C: ngspice operating point on the kit's combined library
UNIT_OHM = 1233.7

# Units sit 0.48 um apart across (poly.9). Facing terminals across a channel are one
# column pitch apart too, so a link along a row and a link across a channel are the
# same met2 bar, only turned.
PITCH_X = 1.89
TERMINAL_Y = 3.55
PITCH_Y = PITCH_X + 2 * TERMINAL_Y

# via arrays and bars
VIA1_SIZE, VIA1_SPACE, VIA1_ROWS = 0.15, 0.17, 3
VIA1_ARRAY = VIA1_ROWS * VIA1_SIZE + (VIA1_ROWS - 1) * VIA1_SPACE
BAR = VIA1_ARRAY + 2 * 0.085
VIA2_SIZE, VIA2_SPACE = 0.2, 0.2
END_WIRE = 2.0
TAP_WIRE = 0.8
MET3_SPACE = 0.3
HEAD_MCONS = 24
# head met1 from the mcon array's centre to the via1 array's centre (length, width)
HEAD_MET1 = (TERMINAL_Y - 3.07, 1.31)

RING_GAP = 1.2
RING_WIDTH = 0.41
EDGE_GAP = 1.5
BAR_WIDTH = 1.6
BAR_PITCH = 2.4
TAP_STEP = 1.2
PIN_OFFSET = END_WIRE / 2 + BAR_WIDTH / 2 + 0.6






def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[M3][0], texttype=LABEL[M3][1]))


def via_array(cell, layer, x, y, count, size, space):
    pitch = size + space
    start = -(count - 1) * pitch / 2
    for i in range(count):
        for j in range(count):
            centred(cell, layer, x + start + i * pitch, y + start + j * pitch, size, size)


def resistor_unit():
    """One res_high_po unit, w=1.41 l=4.15, centred, with a via1 terminal on each head."""
    cell = gdstk.Cell("farl_res_unit")
    box(cell, POLY, -0.705, -4.155, 0.705, 4.155)
    box(cell, RES, -0.705, -2.075, 0.705, 2.075)
    box(cell, NPC, -0.8, -4.25, 0.8, 4.25)
    for sign in (1, -1):
        # head contacts, as the kit's generator draws them
        for x in (-0.45, 0.26):
            box(cell, LICON, x, sign * 2.075, x + 0.19, sign * 4.075)
        box(cell, LI, -0.705, sign * 1.995, 0.705, sign * 4.155)
        for row in range(6):
            for x in (-0.625, -0.265, 0.095, 0.455):
                y = 2.085 + 0.36 * row
                box(cell, MCON, x, sign * y, x + 0.17, sign * (y + 0.17))
        box(cell, M1, -0.655, sign * 2.02, 0.655, sign * 4.125)

        # terminal: via1 array and its met2 landing
        via_array(cell, VIA1, 0, sign * TERMINAL_Y, VIA1_ROWS, VIA1_SIZE, VIA1_SPACE)
        centred(cell, M2, 0, sign * TERMINAL_Y, BAR, BAR)
    return cell


# unit orders

def terminal_ends(order):
    """Entry and exit head ('T' or 'B') of each unit along a string.

    A step along a row keeps the link in its channel, which swaps the exit head. A step to
    the next row must leave by the head that faces it, so an order that asks otherwise is
    refused rather than given a longer link.
    """
    exits = [None] * len(order)
    first_vertical = None
    for i in range(1, len(order)):
        if order[i][0] != order[i - 1][0]:
            first_vertical = i
            break
    if first_vertical is None:
        exits[0] = "T"
    else:
        up = order[first_vertical][0] > order[first_vertical - 1][0]
        exit_at = "T" if up else "B"
        for _ in range(first_vertical - 1):
            exit_at = "B" if exit_at == "T" else "T"
        exits[0] = exit_at
    for i in range(1, len(order)):
        (r0, c0), (r1, c1) = order[i - 1], order[i]
        if abs(r1 - r0) + abs(c1 - c0) != 1:
            raise ValueError(f"units {order[i - 1]} and {order[i]} are not neighbours")
        if r0 == r1:
            exits[i] = "B" if exits[i - 1] == "T" else "T"
        else:
            need = "T" if r1 > r0 else "B"
            if exits[i - 1] != need:
                raise ValueError(f"link {order[i - 1]} to {order[i]} needs a head that is taken")
            exits[i] = need
    entries = ["B" if e == "T" else "T" for e in exits]
    return entries, exits


# geometry

def unit_xy(cell):
    r, c = cell
    return c * PITCH_X, r * PITCH_Y


def terminal_xy(cell, head):
    x, y = unit_xy(cell)
    return x, y + (TERMINAL_Y if head == "T" else -TERMINAL_Y)


def head_stack():
    return [("mcon", HEAD_MCONS), ("met1", HEAD_MET1), ("via1", VIA1_ROWS ** 2)]


def string_geometry(name, order, taps=(), start_port=None, end_port=None):
    """Links, ends and tap points of one series string, in drawing coordinates."""
    entries, exits = terminal_ends(order)
    links = []
    for i in range(len(order) - 1):
        a = terminal_xy(order[i], exits[i])
        b = terminal_xy(order[i + 1], entries[i + 1])
        links.append({"string": name, "units": (i, i + 1), "layer": "met2", "width": BAR,
                      "path": [a, b], "contacts": head_stack() + head_stack()})
    ends = []
    for port, cell, head in ((start_port, order[0], entries[0]), (end_port, order[-1], exits[-1])):
        ends.append({"string": name, "port": port, "terminal": terminal_xy(cell, head),
                     "head": head, "layer": "met3", "width": END_WIRE, "path": None,
                     "contacts": head_stack() + [("via2", 4)]})
    tap_points = []
    for port, after in taps:
        a, b = links[after - 1]["path"]
        middle = ((a[0] + b[0]) / 2, (a[1] + b[1]) / 2)
        tap_points.append({"port": port, "point": middle, "choices": [middle, a, b]})
    return {"name": name, "order": list(order), "links": links, "ends": ends, "taps": tap_points}


def path_squares(path, width):
    length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:]))
    return length / width


def record_ohm(record):
    if "ohm" in record:
        return record["ohm"]
    ohm = 0.0
    if record.get("path"):
        ohm += path_squares(record["path"], record["width"]) * SHEET_OHM[record["layer"]]
    for kind, value in record["contacts"]:
        if kind in CONTACT_OHM:
            ohm += CONTACT_OHM[kind] / value
        else:
            length, width = value
            ohm += length / width * SHEET_OHM[kind]
    return ohm


# arrays

def array_extent(rows, columns):
    """Outer edge of the dummy ring's units, as (x0, y0, x1, y1)."""
    x0, y0 = unit_xy((-1, -1))
    x1, y1 = unit_xy((rows, columns))
    return x0 - 0.905, y0 - 4.355, x1 + 0.905, y1 + 4.355


def route_wires(cell, strings, ring, ties=()):
    """Straight wires to the top or bottom edge: string ends on met3, taps and ties on met4.

    A port with one wire is pinned at its wire's end. A port with more (and vss) gets a met4
    bar beyond the edge, which no met3 wire of another net reaches.
    """
    wires = []
    for string in strings:
        for end in string["ends"]:
            wires.append((end["port"], [end["terminal"]], END_WIRE, end))
        for tap in string["taps"]:
            wires.append((tap["port"], tap["choices"], TAP_WIRE, tap))
    for tie in ties:
        wires.append((tie["port"], tie["choices"], TAP_WIRE, tie))
    counts = {}
    for port, *_ in wires:
        counts[port] = counts.get(port, 0) + 1
    shared = ["vss"] + sorted(p for p in counts if counts[p] > 1 and p != "vss")
    edges = {"bottom": ring[1] - EDGE_GAP, "top": ring[3] + EDGE_GAP}
    outward = {"bottom": -1, "top": 1}

    taps = {port for port, points, width, end in wires if "head" not in end}

    def level(edge, port):
        if port in shared:
            return edges[edge] + outward[edge] * (TAP_STEP + BAR_PITCH * (1 + shared.index(port)))
        if port in taps:
            return edges[edge] + outward[edge] * TAP_STEP
        return edges[edge]

    # each wire takes the nearer edge unless another net's wire is in the way; taps carry
    # no current, so they run on met4 and get a met3 pin at the edge
    placed, drawn = [], []
    middle = 0.5 * (ring[1] + ring[3])
    landing = VIA2_SIZE + VIA2_SPACE / 2 + 0.09

    def clash(layer, port, x, width, y0, y1):
        return any(other_layer == layer and other != port
                   and abs(ox - x) < (owidth + width) / 2 + MET3_SPACE
                   and oy0 < y1 + MET3_SPACE and y0 - MET3_SPACE < oy1
                   for other_layer, other, ox, owidth, oy0, oy1 in placed)

    def shapes(port, x, y, width, end, edge):
        layer = "met3" if "head" in end else "met4"
        stop = level(edge, port)
        y0, y1 = sorted((y, stop))
        found = [(layer, port, x, width, y0 - landing, y1 + landing)]
        if layer == "met4":
            found.append(("met3", port, x, width, y - landing, y + landing))
            if port not in shared:
                found.append(("met3", port, x, width, stop - landing, stop + landing))
        return stop, found

    def assign(index, chosen):
        if index == len(wires):
            return chosen
        port, points, width, end = wires[index]
        for x, y in points:
            for edge in (("top", "bottom") if y > middle else ("bottom", "top")):
                stop, found = shapes(port, x, y, width, end, edge)
                if any(clash(*shape) for shape in found):
                    continue
                placed.extend(found)
                result = assign(index + 1, chosen + [((x, y), edge)])
                if result is not None:
                    return result
                del placed[-len(found):]
        return None

    edges_chosen = assign(0, [])
    if edges_chosen is None:
        raise ValueError("no set of straight wires to the edges")
    for (port, points, width, end), ((x, y), edge) in zip(wires, edges_chosen):
        stop, found = shapes(port, x, y, width, end, edge)
        layer, _, _, _, y0, y1 = found[0]
        box(cell, M3 if layer == "met3" else M4, x - width / 2, y0, x + width / 2, y1)
        via_array(cell, VIA2, x, y, 2, VIA2_SIZE, VIA2_SPACE)
        if layer == "met4":
            centred(cell, M3, x, y, width, 2 * landing)
            via_array(cell, VIA3, x, y, 2, VIA2_SIZE, VIA2_SPACE)
            if port not in shared:
                centred(cell, M3, x, stop, width, 2 * landing)
                via_array(cell, VIA3, x, stop, 2, VIA2_SIZE, VIA2_SPACE)
        drawn.append((port, x, y, stop, edge, width, end))

    pins = {}
    for port, x, y, stop, edge, width, end in drawn:
        if "head" in end:
            end["path"] = [(x, y), (x, stop)]
        else:
            end["point"] = (x, y)
        if port in shared:
            if "head" in end:
                via_array(cell, VIA3, x, stop, 2, VIA2_SIZE, VIA2_SPACE)
        elif port not in pins:
            pins[port] = (M3, snap(x), snap(stop), width, width)
            label(cell, port, x, stop)

    # bars of shared ports, pinned on met3 past their last wire
    for port in shared:
        for edge in ("bottom", "top"):
            xs = [x for p, x, y, stop, e, width, end in drawn if p == port and e == edge]
            if port == "vss":
                xs = xs + [ring[0] + RING_WIDTH / 2, ring[2] - RING_WIDTH / 2]
            if not xs:
                continue
            y = level(edge, port)
            half_bar = BAR_WIDTH / 2
            box(cell, M4, min(xs) - half_bar, y - half_bar, max(xs) + half_bar, y + half_bar)
            if port == "vss":
                # down to the substrate ring at both corners, clear of every wire
                ring_y = ring[1] + RING_WIDTH / 2 if edge == "bottom" else ring[3] - RING_WIDTH / 2
                for x in (ring[0] + RING_WIDTH / 2, ring[2] - RING_WIDTH / 2):
                    via_array(cell, VIA3, x, y, 1, VIA2_SIZE, VIA2_SPACE)
                    box(cell, M3, x - 0.25, min(y, ring_y) - 0.25, x + 0.25, max(y, ring_y) + 0.25)
                    via_array(cell, VIA2, x, ring_y, 1, VIA2_SIZE, VIA2_SPACE)
                    centred(cell, M2, x, ring_y, 0.41, 0.41)
                    via_array(cell, VIA1, x, ring_y, 1, VIA1_SIZE, VIA1_SPACE)
                for end in (d[6] for d in drawn if d[0] == port and d[4] == edge and "head" in d[6]):
                    end["contacts"].append(("met4", (abs(end["path"][0][0] - ring[0]), BAR_WIDTH)))
                    end["contacts"].append(("via3", 4))
                if edge == "bottom":
                    x = ring[0] + RING_WIDTH / 2
                    pins["vss"] = (M3, snap(x), snap(y), 0.5, 0.5)
                    label(cell, "vss", x, y)
                continue
            pin_x = max(xs) + PIN_OFFSET
            box(cell, M4, max(xs), y - BAR_WIDTH / 2, pin_x + BAR_WIDTH / 2, y + BAR_WIDTH / 2)
            via_array(cell, VIA3, pin_x, y, 2, VIA2_SIZE, VIA2_SPACE)
            centred(cell, M3, pin_x, y, BAR_WIDTH, BAR_WIDTH)
            for end in (d[6] for d in drawn if d[0] == port and d[4] == edge and "head" in d[6]):
                end["contacts"].append(("met4", (abs(pin_x - end["path"][0][0]), BAR_WIDTH)))
                end["contacts"].append(("via3", 4))
            if port not in pins:
                pins[port] = (M3, snap(pin_x), snap(y), BAR_WIDTH, BAR_WIDTH)
                label(cell, port, pin_x, y)
    return pins


def draw_array(name, strings, rows, columns, spares=()):
    """Units on a rows x columns grid inside one ring of dummies, linked string by string."""
    cell = gdstk.Cell(name)
    unit = resistor_unit()
    active = {c for s in strings for c in s["order"]}
    dummies = [(r, c) for r in range(-1, rows + 1) for c in range(-1, columns + 1)
               if (r, c) not in active]
    inner = [d for d in dummies if 0 <= d[0] < rows and 0 <= d[1] < columns]
    if sorted(inner) != sorted(spares):
        raise ValueError(f"{name}: units left out of the strings {sorted(set(inner) - set(spares))}")
    for r, c in sorted(active) + dummies:
        cell.add(gdstk.Reference(unit, unit_xy((r, c))))

    # implants over the whole array
    extent = array_extent(rows, columns)
    box(cell, RPM, *extent)
    box(cell, PSDM, extent[0] + 0.09, extent[1] + 0.09, extent[2] - 0.09, extent[3] - 0.09)

    # links
    for string in strings:
        for link in string["links"]:
            (x0, y0), (x1, y1) = link["path"]
            half = link["width"] / 2
            box(cell, M2, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    # dummies to vss: a met2 frame over the dummy ring and its outer heads
    half = BAR / 2
    ties = []
    xl, yb = unit_xy((-1, -1))
    xr, yt = unit_xy((rows, columns))
    for y in (yb - TERMINAL_Y, yb + TERMINAL_Y, yt - TERMINAL_Y, yt + TERMINAL_Y):
        box(cell, M2, xl - half, y - half, xr + half, y + half)
    for x in (xl, xr):
        box(cell, M2, x - half, yb - TERMINAL_Y - half, x + half, yt + TERMINAL_Y + half)
    for r, c in inner:
        x, y = unit_xy((r, c))
        box(cell, M2, x - half, y - TERMINAL_Y - half, x + half, y + TERMINAL_Y + half)
        if r == 0:
            box(cell, M2, x - half, yb + TERMINAL_Y - half, x + half, y - TERMINAL_Y)
        elif r == rows - 1:
            box(cell, M2, x - half, y + TERMINAL_Y, x + half, yt - TERMINAL_Y + half)
        elif c == 0:
            box(cell, M2, xl - half, y - TERMINAL_Y - half, x, y - TERMINAL_Y + half)
        elif c == columns - 1:
            box(cell, M2, x, y - TERMINAL_Y - half, xr + half, y - TERMINAL_Y + half)
        else:
            # no room in the channels, so an inner dummy reaches vss from above
            ties.append({"port": "vss", "choices": [(x, y + TERMINAL_Y), (x, y - TERMINAL_Y)]})

    # substrate ring, tied to the frame
    ring = (extent[0] - RING_GAP, extent[1] - RING_GAP, extent[2] + RING_GAP, extent[3] + RING_GAP)
    substrate_ring(cell, ring)
    for x in (xl, xr):
        for y in (yb - TERMINAL_Y, yt + TERMINAL_Y):
            tie_x = ring[0] + RING_WIDTH / 2 if x == xl else ring[2] - RING_WIDTH / 2
            box(cell, M2, min(x, tie_x) - half, y - half, max(x, tie_x) + half, y + half)
            via_array(cell, VIA1, tie_x, y, 1, VIA1_SIZE, VIA1_SPACE)
    pins = route_wires(cell, strings, ring, ties)
    return cell, pins


def substrate_ring(cell, ring):
    x0, y0, x1, y1 = ring
    w = RING_WIDTH
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, TAP, sx0, sy0, sx1, sy1)
        box(cell, LI, sx0, sy0, sx1, sy1)
        box(cell, M1, sx0, sy0, sx1, sy1)
    box(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    box(cell, PSDM, x0 - 0.125, y1 - w - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, PSDM, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y1 + 0.125)
    box(cell, PSDM, x1 - w - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # contacts along each side, clear of the corners
    pitch = 0.36
    sides = ((True, y0 + w / 2), (True, y1 - w / 2), (False, x0 + w / 2), (False, x1 - w / 2))
    for horizontal, fixed in sides:
        start, stop = (x0, x1) if horizontal else (y0, y1)
        count = int((stop - start - 2 * w) / pitch)
        first = (start + stop) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            p = first + i * pitch
            x, y = (p, fixed) if horizontal else (fixed, p)
            centred(cell, LICON, x, y, 0.17, 0.17)
            centred(cell, MCON, x, y, 0.17, 0.17)


# ladder

# Unit places (row, column) of the ladder from w_p043 down, found by a scratch annealing
# search (backbite moves, parity of the heads as a hard rule, tap-set centroids as cost).
# A change of SEGMENTS needs a new table; ladder_geometry() refuses one that does not fit.
LADDER_ORDER = """
     5,13  4,13  4,14  5,14  5,15  4,15  3,15  3,14  3,13  3,12  4,12  5,12
     5,11  4,11  3,11  3,10  4,10   4,9   3,9   3,8   4,8   5,8   5,9  5,10
     6,10   6,9   6,8   6,7   6,6   6,5   5,5   4,5   4,4   5,4   5,3   4,3
      3,3   3,4   3,5   3,6   4,6   5,6   5,7   4,7   3,7   2,7   1,7   1,8
      2,8   2,9  2,10  2,11  2,12  2,13  1,13  1,14  2,14  2,15  1,15  1,16
     1,17  1,18  2,18  2,19  2,20  3,20  4,20  5,20  5,19  5,18  5,17  4,17
     4,18  4,19  3,19  3,18  3,17  2,17  2,16  3,16  4,16  5,16  6,16  6,15
     6,14  7,14  7,15  7,16  7,17  6,17  6,18  7,18  7,19  6,19  6,20  7,20
     7,21  6,21  6,22  6,23  5,23  5,22  5,21  4,21  3,21  2,21  2,22  3,22
     4,22  4,23  3,23  2,23  1,23  1,22  1,21  0,21  0,20  1,20  1,19  0,19
     0,18  0,17  0,16  0,15  0,14  0,13  0,12  1,12  1,11  0,11  0,10  1,10
      1,9   0,9   0,8   0,7   0,6   1,6   2,6   2,5   1,5   0,5   0,4   0,3
      0,2   1,2   1,3   1,4   2,4   2,3   2,2   2,1   1,1   1,0   2,0   3,0
      3,1   3,2   4,2   5,2   5,1   4,1   4,0   5,0   6,0   6,1   6,2   7,2
      7,3   6,3   6,4   7,4   7,5   7,6   7,7   7,8   7,9  7,10  7,11  6,11
     6,12  7,12  7,13  6,13
"""
LADDER_SPARES = [(0, 0), (0, 1), (7, 0), (7, 1), (0, 22), (0, 23), (7, 22), (7, 23)]


def parse_order(text):
    return [tuple(int(v) for v in item.split(",")) for item in text.split()]


def ladder_order():
    """Unit cells (row, column) of the ladder from w_p043 down."""
    return parse_order(LADDER_ORDER)


def ladder_spares():
    return list(LADDER_SPARES)


def ladder_geometry():
    order = ladder_order()
    if len(order) != sum(ladder.SEGMENTS):
        raise ValueError(f"ladder: {len(order)} units placed for {sum(ladder.SEGMENTS)}")
    taps, count = [], 0
    for index, segment in enumerate(ladder.SEGMENTS[:-1]):
        count += segment
        taps.append((ladder.TAPS[index + 1], count))
    return string_geometry("ladder", order, taps, ladder.TAPS[0], ladder.TAPS[-1])


def ladder_cell():
    """farl_ladder: gdstk cell, {port: (layer, x, y, width, height)} with pins centred on their
    edge, and {string: geometry}."""
    strings = [ladder_geometry()]
    cell, pins = draw_array("farl_ladder", strings, ladder.ROWS, ladder.COLUMNS, ladder_spares())
    return cell, pins, {string["name"]: string for string in strings}


# core resistors: unit counts and ports
R1_UNITS, R0_UNITS, RV0_UNITS = 92, 10, 136


def ring_path(bottom, top, left, right, start, step):
    """Cells of one closed ring from start, going round in the sense of step (+1 anticlockwise)."""
    cycle = [(bottom, c) for c in range(left, right + 1)]
    cycle += [(r, right) for r in range(bottom + 1, top + 1)]
    cycle += [(top, c) for c in range(right - 1, left - 1, -1)]
    cycle += [(r, left) for r in range(top - 1, bottom, -1)]
    i = cycle.index(start)
    return [cycle[(i + step * k) % len(cycle)] for k in range(len(cycle))]


def core_res_layout():
    """Rows, columns, spare places and the four strings' unit orders.

    Rings round the centre, outermost first: two of Rv0, then R1a, R1b, R1b, R1a, and R0 on
    the middle row. R1a and R1b swap two units where R1a crosses to its inner ring, so the
    two strings come out the same length.
    """
    width = (R1_UNITS - 4) // 4
    if 4 * width + 4 != R1_UNITS or width % 2 or width - 8 < R0_UNITS or (width - 8 - R0_UNITS) % 2:
        raise ValueError(f"no ring plan for R1 = {R1_UNITS} and R0 = {R0_UNITS} units")
    rows, columns = 13, width + 4
    middle = rows // 2
    ring = [(k, rows - 1 - k, k, columns - 1 - k) for k in range(6)]
    gap = 2 * (rows + columns) - 4 + 2 * (rows + columns) - 12 - RV0_UNITS
    if not 0 <= gap < columns - 2:
        raise ValueError(f"no ring plan for Rv0 = {RV0_UNITS} units")

    # Rv0: ring 0 less a gap at the start of its bottom row, then all of ring 1
    outer = ring_path(*ring[0], (0, gap), 1)[:-gap or None]
    rv0 = outer + ring_path(*ring[1], (1, 1), -1)

    # R1a: ring 2 less two units, a spoke through rings 3 and 4, then ring 5
    right = [ring[k][3] for k in range(6)]
    r1a = ring_path(*ring[2], (middle + 3, right[2]), 1)[:-2]
    r1a += [(middle, right[3]), (middle, right[4])]
    r1a += ring_path(*ring[5], (middle, right[5]), -1)

    # R1b: the two units from ring 2, ring 3 and ring 4, each less R1a's spoke
    r1b = [(middle + 2, right[2]), (middle + 1, right[2])]
    r1b += ring_path(*ring[3], (middle + 1, right[3]), 1)[:-1]
    r1b += ring_path(*ring[4], (middle - 1, right[4]), -1)[:-1]

    # R0 in the middle of the centre row, dummies at both ends
    spare = (width - 8 - R0_UNITS) // 2
    r0 = [(middle, c) for c in range(6 + spare, 6 + spare + R0_UNITS)]
    spares = [(0, c) for c in range(gap)]
    spares += [(middle, 6 + i) for i in range(spare)]
    spares += [(middle, columns - 7 - i) for i in range(spare)]
    strings = {"r1a": r1a, "r0": r0, "r1b": r1b, "rv0": rv0}
    return rows, columns, spares, strings


CORE_ENDS = {"r1a": ("va", "vss"), "r0": ("vq", "vb"), "r1b": ("vb", "vss"), "rv0": ("v0ref", "vss")}


def core_res_geometry():
    rows, columns, spares, orders = core_res_layout()
    return [string_geometry(name, orders[name], (), *CORE_ENDS[name]) for name in ("r1a", "r0", "r1b", "rv0")]


def core_res_cell():
    """farl_core_res: cell, pins and strings, as ladder_cell gives them."""
    rows, columns, spares, _ = core_res_layout()
    strings = core_res_geometry()
    cell, pins = draw_array("farl_core_res", strings, rows, columns, spares)
    return cell, pins, {string["name"]: string for string in strings}


# link report

def resistor_geometry():
    """Every string as drawn in the whole core: {name: {"order", "links", "ends", "taps"}}."""
    return {string["name"]: string for string in build().strings}


def link_ohms(geometry=None):
    """Each string's links, in ohm, in unit order."""
    geometry = resistor_geometry() if geometry is None else geometry
    return {name: [record_ohm(link) for link in string["links"]] for name, string in geometry.items()}


def link_report(geometry=None):
    """Per string: units, mean link per unit, end wiring and the unit itself, in ohm.

    A string of n units then measures n (unit_ohm + link_ohm_per_unit) + end_ohm - link_ohm_per_unit.
    """
    geometry = resistor_geometry() if geometry is None else geometry
    report = {}
    for name, string in geometry.items():
        links = [record_ohm(link) for link in string["links"]]
        report[name] = {
            "units": len(string["order"]),
            "link_ohm_per_unit": sum(links) / len(links),
            "end_ohm": sum(record_ohm(end) for end in string["ends"]),
            "unit_ohm": UNIT_OHM,
        }
    return report


def print_link_report(geometry=None):
    geometry = resistor_geometry() if geometry is None else geometry
    print(f"{'string':8} {'units':>5} {'link ohm':>9} {'spread':>7} {'ends ohm':>9} {'ends/string':>12}")
    spread = {name: max(v) - min(v) for name, v in link_ohms(geometry).items()}
    for name, row in link_report(geometry).items():
        share = row["end_ohm"] / (row["units"] * row["unit_ohm"])
        print(f"{name:8} {row['units']:5d} {row['link_ohm_per_unit']:9.4f} {spread[name]:7.4f} "
              f"{row['end_ohm']:9.3f} {100 * share:11.4f}%")


# device primitives

class Mos:
    """One gate finger, bottom of the diffusion at y = 0: terminal a on the left, b on the right,
    the gate contacted on a poly head above the diffusion."""

    def __init__(self, kind, w, l, a, g, b):
        self.kind, self.w, self.l = kind, w, l
        self.a, self.g, self.b = a, g, b

    @property
    def pmos(self):
        return self.kind.startswith("pfet")

    @property
    def width(self):
        return self.l + 0.58

    def draw(self, cell, x):
        """x is the left edge of the diffusion; returns the terminals' stub x and top of the gate pad."""
        w, l = self.w, self.l
        xc = x + l / 2 + 0.29
        box(cell, DIFF, x, 0, x + l + 0.58, w)
        box(cell, PSDM if self.pmos else NSDM, x - 0.125, -0.125, x + l + 0.705, w + 0.125)
        if self.kind == "pfet_01v8_lvt":
            box(cell, LVTN, xc - l / 2 - 0.18, -0.18, xc + l / 2 + 0.18, w + 0.18)
        box(cell, POLY, xc - l / 2, -0.13, xc + l / 2, w + 0.485)

        # gate head
        box(cell, NPC, xc - l / 2 + 0.125, w + 0.135, xc + l / 2 - 0.125, w + 0.505)
        box(cell, LI, xc - l / 2, w + 0.235, xc + l / 2, w + 0.405)
        cuts(cell, LICON, xc - l / 2 + 0.225, w + 0.235, xc + l / 2 - 0.225, w + 0.405, 0.17, 0.34)
        half = max(min(l / 2 - 0.13, 2.0), 0.145)
        box(cell, M1, xc - half, w + 0.205, xc + half, w + 0.435)
        cuts(cell, MCON, xc - half + 0.03, w + 0.235, xc + half - 0.03, w + 0.405, 0.17, 0.36)

        # source and drain columns
        stubs = {}
        for side, edge in (("a", x), ("b", x + l + 0.58)):
            inner = edge + 0.06 if side == "a" else edge - 0.23
            box(cell, LI, inner, -0.02, inner + 0.17, w + 0.02)
            cuts(cell, LICON, inner, 0.06, inner + 0.17, w - 0.06, 0.17, 0.34)
            cuts(cell, MCON, inner, 0.06, inner + 0.17, w - 0.06, 0.17, 0.36)
            stub = inner + 0.085
            box(cell, M1, stub - STUB_W / 2, 0, stub + STUB_W / 2, w)
            stubs[side] = stub
        stubs["g"] = xc
        return stubs


def well_tap(cell, x, height, pmos):
    """A tap column of the well (pmos row) or the substrate, 0.41 wide, at x."""
    box(cell, TAP, x, 0, x + 0.41, height)
    box(cell, NSDM if pmos else PSDM, x - 0.125, -0.125, x + 0.535, height + 0.125)
    box(cell, LI, x + 0.12, -0.02, x + 0.29, height + 0.02)
    cuts(cell, LICON, x + 0.12, 0.06, x + 0.29, height - 0.06, 0.17, 0.34)
    cuts(cell, MCON, x + 0.12, 0.06, x + 0.29, height - 0.06, 0.17, 0.36)
    box(cell, M1, x + 0.205 - STUB_W / 2, 0, x + 0.205 + STUB_W / 2, height)
    return x + 0.205


# net order of the buses and of every channel

PORTS = ["vdd", "vss", "pg", "pg_amp", "va", "v0ref", *TAPS]
# nets that the trim DACs at the farl level join, labelled where their buses end so that the
# drawing changes by labels alone: nd takes the span DAC's current (v0ref, the V0 DAC's, is a port)
TRIM_PORTS = ["nd"]
INPUTS = ("va", "vb")
QUIET_PORTS = ["v0ref", *TAPS]
FOLLOWS_VDD = {"vdd", "pg", "pg_amp", "pcas", "x1", "psg", "l1", "l2", "m1", "m2", "ps", "pds", "pr", "pv"}


def follows_vdd(net):
    """Supply and every node a fixed VSG below it, the PMOS strings' inner nodes too."""
    return net in FOLLOWS_VDD or net.startswith(("ps_", "pd_"))


def group(net):
    if net in INPUTS:
        return "input"
    return "supply" if follows_vdd(net) else "quiet"


def shielded(nets):
    """The nets in bus order with vss between groups.

    The amplifier's inputs come first, each between two vss, then the other quiet nets, and
    the nets that follow vdd last, behind one more vss. Every vss between two groups is a
    shield, so supply ripple reaches neither the inputs nor the taps, and va and vb see
    exactly the same neighbours.
    """
    def rank(net):
        if net in INPUTS:
            return (0, INPUTS.index(net), net)
        if net in QUIET_PORTS:
            return (1, QUIET_PORTS.index(net), net)
        if follows_vdd(net):
            return (3, net not in PORTS, net)
        return (2, 0, net)

    order = []
    for net in sorted(set(nets) - {"vss"}, key=rank):
        previous = order[-1] if order else None
        if previous != "vss" and (group(net) == "input" or (previous and group(previous) != group(net))):
            order.append("vss")
        order.append(net)
    if order and group(order[-1]) == "input":
        order.append("vss")
    if "vss" in nets and "vss" not in order:
        order.insert(0, "vss")
    return order


# rows of devices between two channels of met2 tracks

class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}   # net -> list of (y, x_from, width)
        self.top = 0.0
        self.right = 0.0
        self.strings = []  # resistor strings as drawn, with every wire that carries their current
        self.wires = []    # (string, net, y, x_from, width) for tracks that carry a string's current

    def add_track(self, net, y, x_from, width=TRACK_W):
        self.tracks.setdefault(net, []).append((y, x_from, width))

    def row(self, devices, x0=0.0):
        """Devices side by side with a tap column at each end, between two channels of tracks."""
        cell = self.cell
        pmos = devices[0].pmos
        supply = "vdd" if pmos else "vss"
        below = shielded({d.a for d in devices} | {supply})
        above = shielded({d.b for d in devices} | {d.g for d in devices})
        tall = max(d.w for d in devices)

        y_dev = self.top + (len(below) + 1) * TRACK_PITCH
        y_above = y_dev + tall + 0.505 + 0.6
        row_cell = gdstk.Cell(f"{cell.name}_row{len(cell.references)}")

        # a tap column wherever the diffusion would get more than 15 um from one (latch-up)
        x = x0
        down, up = [], []
        down.append((supply, well_tap(row_cell, x, tall, pmos)))
        last_tap = x
        x += 0.41 + DEVICE_GAP
        for device in devices:
            if x + device.width - last_tap > TAP_REACH:
                down.append((supply, well_tap(row_cell, x, tall, pmos)))
                last_tap = x
                x += 0.41 + DEVICE_GAP
            stubs = device.draw(row_cell, x)
            down.append((device.a, stubs["a"]))
            up.append((device.b, stubs["b"], device.w))
            up.append((device.g, stubs["g"], device.w + 0.435))
            x += device.width + DEVICE_GAP
        down.append((supply, well_tap(row_cell, x, tall, pmos)))
        x += 0.41
        if pmos:
            box(row_cell, NWELL, x0 - 0.18, -0.18, x + 0.18, tall + 0.505 + 0.18)
        cell.add(gdstk.Reference(row_cell, (0, y_dev)))

        # stubs to their tracks; a vss track that no stub reaches is a shield
        track_y = self.channel(below, self.top, down)
        for net, stub in down:
            y = track_y[net]
            box(cell, M1, stub - STUB_W / 2, y - 0.175, stub + STUB_W / 2, y_dev + 0.1)
            via1(cell, stub, y)
        track_y = self.channel(above, y_above, [(net, stub) for net, stub, _ in up])
        for net, stub, start in up:
            y = track_y[net]
            box(cell, M1, stub - STUB_W / 2, y_dev + start - 0.1, stub + STUB_W / 2, y + 0.175)
            via1(cell, stub, y)

        self.top = y_above + len(above) * TRACK_PITCH + 0.4
        self.right = max(self.right, x)

    def channel(self, nets, bottom, stubs):
        """Tracks for the nets in their order from bottom up; returns each net's track that its
        stubs land on."""
        track_y = {}
        for index, net in enumerate(nets):
            y = bottom + (index + 0.5) * TRACK_PITCH
            reached = [stub for n, stub in stubs if n == net]
            if net in track_y or not reached:
                self.add_track(net, y, min(stub for _, stub in stubs))
            else:
                track_y[net] = y
                self.add_track(net, y, min(reached))
        return track_y

    def buses(self, ports, order, labelled=()):
        """A met3 bus for every net at the right, in the given order, joined to each of its
        tracks; a net with a wide track gets a wide bus. Ports run up to the top edge and are
        labelled there; a net in labelled is labelled on its bus's top track, where it ends.

        vss may come more than once. Each of its buses runs the whole height, and every vss
        track runs on to the last of them with a via at each, so the shields are one net."""
        cell = self.cell
        missing = set(self.tracks) - set(order)
        if missing:
            raise ValueError(f"no bus for {sorted(missing)}")
        top = self.top + 1.0
        bottom = min(y - w / 2 for tracks in self.tracks.values() for y, _, w in tracks)
        x = self.right + 2.0
        self.bus_x, self.bus_slots = {}, []
        for net in order:
            width = max(BUS_W, max(w for _, _, w in self.tracks[net]))
            x += width / 2
            self.bus_x.setdefault(net, (x, width))
            self.bus_slots.append((net, x, width))
            x += width / 2 + BUS_SPACE

        for net, x, width in self.bus_slots:
            ys = [y for y, _, _ in self.tracks[net]]
            y_low = bottom if net == "vss" else min(ys) - width / 2
            y_high = top if net in ports else max(ys) + width / 2
            box(cell, M3, x - width / 2, y_low, x + width / 2, y_high)
            for y, _, w in self.tracks[net]:
                via2_array(cell, x, y, w)
        for net in self.tracks:
            x_end = max(x + width / 2 for n, x, width in self.bus_slots if n == net)
            for y, x_from, w in self.tracks[net]:
                box(cell, M2, x_from - w / 2, y - w / 2, x_end, y + w / 2)
        for net in ports:
            x, _ = self.bus_x[net]
            cell.add(gdstk.Label(net, (x, top), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
        for net in labelled:
            x, _ = self.bus_x[net]
            y = max(y for y, _, _ in self.tracks[net])
            cell.add(gdstk.Label(net, (x, y), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
        self.right = self.bus_slots[-1][1] + self.bus_slots[-1][2] / 2 + BUS_SPACE
        self.bus_top = top


def kit_pnp():
    """The kit's own 3.4 x 3.4 um pnp cell, emitter on li1 and met1 at its centre."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
    if not path.is_file():
        raise SystemExit(f"farl_core.py: no kit GDS at {path}")
    # gdstk warns about the NODE records of the kit's GDS, which are harmless, on stderr and as
    # a Python warning
    stderr = os.dup(2)
    with open(os.devnull, "w") as null, warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="Unsupported record")
        os.dup2(null.fileno(), 2)
        try:
            kit = gdstk.read_gds(str(path))
        finally:
            os.dup2(stderr, 2)
            os.close(stderr)
    found = [cell for cell in kit.cells if cell.name == "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"]
    if not found:
        raise SystemExit("farl_core.py: the kit GDS has no sky130_fd_pr__rf_pnp_05v5_W3p40L3p40")
    return found[0]


# 0.14 um of diffusion gap over the kit cell's 6.7 um keeps the collector rings 0.4 um apart
PNP_PITCH = 6.84

# the V0 filter capacitor, 4 pF
MIM_W, MIM_L = 40, 50


def pnp_array(layout, emitters, x0, y0):
    """Kit pnp cells in a grid from (x0, y0); emitters[row][col] names each emitter's net, "vss"
    for a dummy. Base and collector rings are strapped together on met1 in every cell. The
    centre emitter leaves on a met3 column; the ring around it is joined on met2 rows and two
    met3 columns. Returns the columns' x and the array's top."""
    cell = layout.cell
    pnp = kit_pnp()
    rows, cols = len(emitters), len(emitters[0])
    for k in range(1, max(rows, cols)):
        # psdm in the gaps, which would otherwise be narrower than its spacing rule
        if k < cols:
            box(cell, PSDM, x0 + k * PNP_PITCH - 0.14, y0, x0 + k * PNP_PITCH, y0 + rows * PNP_PITCH - 0.14)
        if k < rows:
            box(cell, PSDM, x0, y0 + k * PNP_PITCH - 0.14, x0 + cols * PNP_PITCH - 0.14, y0 + k * PNP_PITCH)
    box(cell, M2, x0 + 0.5, y0 - 1.2, x0 + (cols - 1) * PNP_PITCH + 0.9, y0 - 0.8)

    centres = {}
    for r in range(rows):
        for c in range(cols):
            x, y = x0 + c * PNP_PITCH, y0 + r * PNP_PITCH
            cell.add(gdstk.Reference(pnp, (x, y)))
            # base (0.945 to 1.305) and collector (0.13 to 0.625) rings joined on the left side
            box(cell, M1, x + 0.16, y + 1.5, x + 1.275, y + 5.2)
            cuts(cell, MCON, x + 0.25, y + 1.5, x + 0.52, y + 5.2, 0.17, 0.36)
            cuts(cell, MCON, x + 1.03, y + 1.5, x + 1.22, y + 5.2, 0.17, 0.36)
            centres[(r, c)] = (x + 3.35, y + 3.35)
            via1(cell, x + 0.7, y + 2.0)
            via2(cell, x + 0.7, y + 2.0)
            if r == rows - 1:
                box(cell, M3, x + 0.45, y0 - 1.25, x + 0.95, y + 2.25)
                via2(cell, x + 0.7, y0 - 1.0)
            if emitters[r][c] == "vss":
                box(cell, M1, x + 1.0, y + 3.2, x + 2.0, y + 3.5)

    # emitters
    centre = (rows // 2, cols // 2)
    top = y0 + rows * PNP_PITCH + 0.5
    column_x = {c: x0 + c * PNP_PITCH + 3.35 for c in range(cols)}
    for (r, c), (x, y) in centres.items():
        if emitters[r][c] != "vss":
            via_array(cell, VIA1, x, y, 3, 0.15, 0.17)
            centred(cell, M2, x, y, 1.0, 1.0)
    for r in (centre[0] - 1, centre[0] + 1):
        y = centres[(r, 0)][1]
        box(cell, M2, column_x[centre[1] - 1] - 0.5, y - 0.5, column_x[centre[1] + 1] + 0.5, y + 0.5)
    x, y = centres[centre]
    via2_array(cell, x, y, 1.0)
    for c in (centre[1] - 1, centre[1] + 1):
        for r in (centre[0] - 1, centre[0], centre[0] + 1):
            via2_array(cell, column_x[c], centres[(r, c)][1], 1.0)
        box(cell, M3, column_x[c] - 0.5, centres[(centre[0] - 1, c)][1] - 0.5, column_x[c] + 0.5, top + 1.0)
    return {"centre": column_x[centre[1]], "ring": (column_x[centre[1] - 1], column_x[centre[1] + 1]),
            "vss": x0 + 0.7, "top": top, "centre_y": centres[centre][1], "bottom": y0 - 1.25}


def strap_via3(cell, x, y, width):
    """met3 to met4, as many cuts as the width takes."""
    count = max(1, int((width - 0.13 - 0.2) // 0.4) + 1)
    span = (count - 1) * 0.4 + 0.2
    centred(cell, M3, x, y, span + 0.2, span + 0.2)
    centred(cell, M4, x, y, span + 0.2, span + 0.2)
    via_array(cell, VIA3, x, y, count, 0.2, 0.2)
    return count * count


def wire(string, layer, width, path, contacts=()):
    """A current-carrying wire of a string, in the form the link report counts."""
    return {"string": string, "layer": layer, "width": width, "path": path, "contacts": list(contacts)}


def passives(layout, emitters):
    """The bandgap's pnp array with the core resistors above it on the left, the V0 filter MIM
    with the ladder above it on the right, and one channel of tracks between the two rows.
    vq and va are strapped straight between the pnp and the resistors, because every ohm in
    series with R0 (10 units) is 0.008 % of the PTAT current."""
    cell = layout.cell
    res, pins, strings = core_res_cell()
    (bx0, by0), (bx1, by1) = res.bounding_box()
    ladder_array, ladder_pins, ladder_strings = ladder_cell()
    (lx0, ly0), (lx1, ly1) = ladder_array.bounding_box()
    base = layout.top + 2.5

    # channel over the pnp array and the MIM
    x_pnp = 11.52
    top = base + MIM_L + 6.0
    # ladder pins in the lower half leave through the channel, the others over the ladder
    above = sorted(net for net, p in ladder_pins.items() if p[2] > (ly0 + ly1) / 2)
    channel_nets = shielded(["vss", "va", "vb", "v0ref"] + [net for net in TAPS if net in ladder_pins and net not in above])
    channel, shields = {}, []
    for index, net in enumerate(channel_nets):
        y = top + 2.0 + index * 1.6
        if net in channel:
            shields.append(y)
        else:
            channel[net] = y
    strap_y = top + 2.0 + len(channel_nets) * 1.6 + 1.5
    row_y = strap_y + 3.5
    grid = pnp_array(layout, emitters, x_pnp, top - 0.5 - len(emitters) * PNP_PITCH)

    # core resistors, their vq pin right over the first ring column
    ox = grid["ring"][0] - pins["vq"][1]
    oy = row_y - by0
    cell.add(gdstk.Reference(res, (ox, oy)))
    pin = {net: (ox + x, oy + y, w) for net, (layer, x, y, w, h) in pins.items()}
    x_side = ox + bx1 + 2.5

    # the right-hand column: the MIM under the ladder
    x_right = x_side + 6.0
    mim(layout, "v0ref", "vss", MIM_W, MIM_L, x_right, base)
    lox = x_right - lx0
    loy = row_y - ly0
    cell.add(gdstk.Reference(ladder_array, (lox, loy)))

    # vq: ring column 1 runs up to R0's pin, a met4 bar joins ring column 2 at the array top
    x_ring, x_ring2 = grid["ring"]
    box(cell, M3, x_ring - 1.0, top, x_ring + 1.0, pin["vq"][1] + 1.0)
    ring_cuts = strap_via3(cell, x_ring, top + 0.5, 1.0)
    strap_via3(cell, x_ring2, top + 0.5, 1.0)
    box(cell, M4, x_ring - 0.5, top, x_ring2 + 0.5, top + 1.0)
    branch = wire("r0", "met2", 1.0, [(x_ring, 0), (x_ring2, 0)], [("via1", 9), ("via2", 4), ("via3", ring_cuts)])
    strings["r0"]["ends"].append(wire("r0", "met3", 2.0, [(x_ring, top), (x_ring, pin["vq"][1])]))
    strings["r0"]["ends"].append({"ohm": record_ohm(branch) / 8, "string": "r0"})

    # va: Q1's column up to the strap, which comes round the right of the resistors from R1a's pin
    x_q1 = grid["centre"]
    box(cell, M3, x_q1 - 0.5, grid["centre_y"], x_q1 + 0.5, strap_y + 1.0)
    q1_cuts = strap_via3(cell, x_q1, strap_y, 3.0)
    x_va, y_va, _ = pin["va"]
    y_over = oy + by1 + 2.0
    box(cell, M3, x_va - 1.0, y_va, x_va + 1.0, y_over + 1.0)
    pin_cuts = strap_via3(cell, x_va, y_over, 2.0)
    path = [(x_va, y_over), (x_side, y_over), (x_side, strap_y), (x_q1, strap_y)]
    for (xa, ya), (xb, yb) in zip(path, path[1:]):
        box(cell, M4, min(xa, xb) - 1.5, min(ya, yb) - 1.5, max(xa, xb) + 1.5, max(ya, yb) + 1.5)
    strings["r1a"]["ends"].append(wire("r1a", "met4", 3.0, path, [("via3", pin_cuts), ("via3", q1_cuts)]))

    # the core resistors' other pins to the channel; vss joins the pnp bases' column there
    for net in ("vss", "v0ref", "vb"):
        x, y, w = pin[net]
        box(cell, M3, x - w / 2, channel[net] - 0.5, x + w / 2, y)
        via2_array(cell, x, channel[net], WIDE)
        layout.add_track(net, channel[net], x, WIDE)
    box(cell, M3, grid["vss"] - 0.25, grid["bottom"], grid["vss"] + 0.25, channel["vss"])
    via2_array(cell, grid["vss"], channel["vss"], WIDE)
    for y in shields:
        layout.add_track("vss", y, grid["vss"], WIDE)
    via2_array(cell, x_q1, channel["va"], WIDE)
    layout.add_track("va", channel["va"], x_q1, WIDE)
    layout.wires.append(("rv0", "v0ref", channel["v0ref"], pin["v0ref"][0], WIDE))

    # ladder pins: those below to the channel, those above to tracks over the ladder
    above_y = loy + ly1 + 1.5
    for net, (layer, x, y, w, h) in ladder_pins.items():
        x, y = lox + x, loy + y
        if net in above:
            track = above_y + above.index(net) * 1.6
            box(cell, M3, x - w / 2, y, x + w / 2, track + 0.5)
        else:
            track = channel[net]
            box(cell, M3, x - w / 2, track - 0.5, x + w / 2, y)
        via2_array(cell, x, track, WIDE)
        layout.add_track(net, track, x, WIDE)
        if net in (TAPS[0], TAPS[-1]):
            layout.wires.append(("ladder", net, track, x, WIDE))

    layout.strings += [strings[name] for name in ("r1a", "r0", "r1b", "rv0")] + [ladder_strings["ladder"]]
    layout.top = max(y_over + 2.0, above_y + len(above) * 1.6 + 1.0)
    layout.right = max(layout.right, lox + lx1)


def mim(layout, top_net, bottom_net, w, l, x0, y0):
    """cap_mim_m3_1 from (x0, y0), w across and l up; the top plate leaves through a met4 tab
    above it. Returns the top of the tab."""
    cell = layout.cell
    x1, y1 = x0 + w, y0 + l
    box(cell, CAPM, x0, y0, x1, y1)
    box(cell, CAPM_ID, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(cell, M3, x0 - 0.2, y0 - 0.2, x1 + 1.66, y1 + 0.2)
    box(cell, M4, x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    cuts(cell, VIA3, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.4)

    # bottom plate down to a track at its right margin
    via2(cell, x1 + 0.9, y0 + 1.0)
    layout.add_track(bottom_net, y0 + 1.0, x1 + 0.9)

    # top plate: met4 tab up to a met3 island clear of the bottom plate
    box(cell, M4, x1 - 3.0, y1 - 1.0, x1 - 1.0, y1 + 4.0)
    box(cell, M3, x1 - 3.0, y1 + 2.0, x1 - 1.0, y1 + 4.0)
    cuts(cell, VIA3, x1 - 2.9, y1 + 2.1, x1 - 1.1, y1 + 3.9, 0.2, 0.4)
    via2(cell, x1 - 2.0, y1 + 3.0)
    layout.add_track(top_net, y1 + 3.0, x1 - 2.0)
    layout.right = max(layout.right, x1 + 1.66)
    return y1 + 4.0


# the core

P, N = "pfet_01v8_lvt", "nfet_01v8"


def punit(drain, gate="pg"):
    """The core unit, pfet_01v8_lvt w=8 l=20 with its source on vdd."""
    return Mos(P, 8, 20, "vdd", gate, drain)


def nunit(drain, gate, w=5):
    return Mos(N, w, 20, "vss", gate, drain)


def string_of(count, drain, gate, name):
    """NMOS units in series from drain to vss; the inner nodes are the name with a, b and so on."""
    nodes = [drain] + [f"{name}{chr(ord('a') + k)}" for k in range(count - 1)] + ["vss"]
    return [Mos(N, 5, 20, nodes[k + 1], gate, nodes[k]) for k in range(count)]


def pstring(drain, name):
    """Two regular-Vt source units in series from drain to vdd, gates on psg."""
    return [Mos("pfet_01v8", 8, 20, f"{name}a", "psg", drain), Mos("pfet_01v8", 8, 20, "vdd", "psg", f"{name}a")]


def dummy(device):
    supply = "vdd" if device.pmos else "vss"
    return Mos(device.kind, device.w, device.l, supply, supply, supply)


def ends(devices):
    """Dummies at both ends of a row, the size of the devices next to them."""
    return [dummy(devices[0])] + devices + [dummy(devices[-1])]


def interleave(first, second, rows=1):
    """Two equal groups in ABBA order, each row mirrored from the one below, so that both
    groups share their centroid in x and in y."""
    count = len(first)
    per_row = count * 2 // rows
    order = []
    a, b = iter(first), iter(second)
    for row in range(rows):
        pattern = ("ABBA" * per_row)[:per_row]
        if row % 2:
            pattern = pattern.translate(str.maketrans("AB", "BA"))
        order.append([next(a) if symbol == "A" else next(b) for symbol in pattern])
    return order


def draw_core(cell_name="farl_core"):
    layout = Layout(cell_name)

    # bandgap legs, M1 and M2 in two-dimensional common centroid
    for row in interleave([punit("m1")] * 16, [punit("m2")] * 16, rows=4):
        layout.row(ends(row))

    # ladder reference, V0 leg, bias units
    layout.row(ends([punit("pr"), punit("pr"), punit("ncas"), punit("pr"), punit("nbp")]))
    layout.row(ends([punit("pv")] * 8))

    # ladder source and its diode, nine strings of two each, regular-Vt, in common centroid
    source = [pstring("ps", f"ps_{k}") for k in range(1, 10)]
    diode = [pstring("pds", f"pd_{k}") for k in range(1, 10)]
    for pattern in ("SDS", "DSD", "DSD", "SDS", "SDS", "DSD"):
        row = []
        for symbol in pattern:
            row += (source if symbol == "S" else diode).pop(0)
        layout.row(ends(row))

    # error amplifier: tail and bias, loads, input pair
    layout.row(ends([punit("tail")] * 4 + [punit("nb")] * 2 + [punit("nc")]))
    layout.row(ends([punit("l1", "x1"), punit("l2", "x1"), punit("l2", "x1"), punit("l1", "x1")]))
    pair = [Mos(P, 50, 2, "tail", "vb", "f1") for _ in range(10)]
    pair_b = [Mos(P, 50, 2, "tail", "va", "f2") for _ in range(10)]
    layout.row(ends(interleave(pair, pair_b)[0]))

    # PMOS cascodes and the pcas diode
    layout.row(ends([Mos(P, 16, 1, "m1", "pcas", "va"), Mos(P, 16, 1, "m2", "pcas", "vb")]))
    layout.row(ends([Mos(P, 8, 2, "ps", "pcas", "w_p043"), Mos(P, 8, 2, "pds", "pcas", "psg"),
                     Mos(P, 8, 2, "pr", "pcas", "nd"),
                     Mos(P, 8, 1, "pv", "pcas", "v0ref"), Mos(P, 4, 1, "l1", "pcas", "x1"),
                     Mos(P, 4, 1, "l2", "pcas", "pg_amp"), Mos(P, 2, 20, "vdd", "pcas", "pcas")]))

    # Ndio, Nsnk and Nfeed, three strings of three units each, one of each in every row and
    # every place of a row
    groups = {"dio": ("nds", "nd_"), "snk": ("nss", "ns_"), "feed": ("nfs", "nf_")}
    for row, order in enumerate((("dio", "snk", "feed"), ("snk", "feed", "dio"), ("feed", "dio", "snk"))):
        devices = []
        for name in order:
            drain, inner = groups[name]
            devices += string_of(3, drain, "nd", f"{inner}{row + 1}")
        layout.row(ends(devices))

    # fold sinks and bias diodes
    layout.row(ends([nunit("f1", "nb", 7), nunit("f2", "nb", 7), nunit("f2", "nb", 7), nunit("f1", "nb", 7),
                     nunit("nb", "nb", 7), nunit("nbp", "nbp"), nunit("pcas", "nbp")]))

    # NMOS cascodes and the ncas and nc diodes
    layout.row(ends([Mos(N, 5, 2, "nds", "ncas", "nd"), Mos(N, 5, 2, "nss", "ncas", "w_n318"),
                     Mos(N, 5, 2, "nss", "ncas", "w_n318"), Mos(N, 5, 2, "nds", "ncas", "nd"),
                     Mos(N, 5, 2, "nfs", "ncas", "psg"), Mos(N, 5, 2, "nfs", "ncas", "psg"),
                     Mos(N, 5, 2, "f1", "nc", "x1"), Mos(N, 5, 2, "f2", "nc", "pg_amp"),
                     Mos(N, 1.5, 20, "ncb", "ncas", "ncas"), Mos(N, 1.5, 20, "vss", "ncas", "ncb"),
                     Mos(N, 1, 10, "vss", "nc", "nc")]))

    # Q1 at the centre of eight Q2, dummies round them
    emitters = [["vss"] * 5, ["vss", "vq", "vq", "vq", "vss"], ["vss", "vq", "va", "vq", "vss"],
                ["vss", "vq", "vq", "vq", "vss"], ["vss"] * 5]
    passives(layout, emitters)
    return layout


def build():
    """The whole core with its buses; the strings' end wiring then includes the tracks and
    buses that carry their current."""
    layout = draw_core()
    layout.buses(PORTS, shielded(layout.tracks), TRIM_PORTS)
    strings = {string["name"]: string for string in layout.strings}
    for name, net, y, x_from, width in layout.wires:
        x_bus, bus_width = layout.bus_x[net]
        strings[name]["ends"].append(wire(name, "met2", width, [(x_from, y), (x_bus, y)], [("via2", 4)]))
        strings[name]["ends"].append(wire(name, "met3", bus_width, [(x_bus, y), (x_bus, layout.bus_top)]))
    return layout


def write(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.cell, *layout.cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/farl_core.py", description="Draw farl_core.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "farl_core.gds"))
    args = parser.parse_args(argv)

    layout = build()
    write(layout, Path(args.out))
    print(f"wrote {args.out}, {layout.right:.1f} x {layout.top:.1f} um")
    print_link_report({string["name"]: string for string in layout.strings})
    return 0


if __name__ == "__main__":
    sys.exit(main())
