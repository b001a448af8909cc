# gilbert tap cell
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import fixed_cell, pcell  # noqa: E402

ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
CUT = [None, 0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
# smallest landing square on each metal
LANDING = [None, 0.29, 0.42, 0.42, 0.42, 0.62, 1.9, 1.9]

# npn13G2 pitch with its ring, terminals about the emitter
PITCH_X, PITCH_Y = 6.7, 7.11
BASE_Y, COLLECTOR_Y = -1.14, 1.13
# vertical tracks of every array column, offsets from the unit centre for the first and second
# net of each pair (i1/i2, ea/eb, d1/d2); odd columns swap them so that both nets of a pair see
# the same neighbours over the array. Each quad column carries one output track.
EMITTER_TRACK = (-0.75, 0.75)
BASE_TRACK = (-1.5, -2.3)
COLLECTOR_TRACK = 2.5


def track(offsets, second, column):
    return offsets[int(second) ^ (column % 2)]


top = gdstk.Cell("gilbert")
library = gdstk.Library("gilbert", unit=1e-6, precision=1e-9)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def wire(level, x0, y0, x1, y1, width):
    """A straight horizontal or vertical wire on a metal, its ends squared by half the width."""
    half = width / 2
    box(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(level, x, y, rows=1, columns=1):
    """Cuts between metal level and level + 1, without their metals."""
    side, space = CUT[level], {5: 0.42, 6: 1.06}.get(level, 0.22)
    for row in range(rows):
        for column in range(columns):
            square(VIA[level], x + (column - (columns - 1) / 2) * (side + space),
                   y + (row - (rows - 1) / 2) * (side + space), side)


def stack(x, y, low, high, rows=1, columns=1):
    """Vias from metal low up to metal high, with landing squares on the metals between."""
    for level in range(low, high):
        via(level, x, y, rows, columns)
        if level > low:
            side, space = CUT[level], {5: 0.42, 6: 1.06}.get(level, 0.22)
            reach = max(LANDING[level], (max(rows, columns) - 1) * (side + space) + side + 0.1)
            square(METAL[level], x, y, reach)


def label(net, level, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=25))


def place(cell, x, y, rotation=0.0, mirror=False):
    """A reference; mirror reflects about the vertical axis through the origin."""
    if mirror:
        top.add(gdstk.Reference(cell, (x, y), rotation=math.pi + rotation, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y), rotation=rotation))


def contacts(x0, y0, x1, y1, pitch=0.5):
    """A row or column of contacts along a strip."""
    length = max(x1 - x0, y1 - y0)
    count = max(1, int((length - 0.16) / pitch) + 1)
    start = (length - (count - 1) * pitch) / 2
    for index in range(count):
        if x1 - x0 >= y1 - y0:
            square(CONT, x0 + start + index * pitch, (y0 + y1) / 2, 0.16)
        else:
            square(CONT, (x0 + x1) / 2, y0 + start + index * pitch, 0.16)


def substrate_tie(x0, y0, x1, y1):
    """A p+ strip with contacts under a Metal1 strap of the same extent."""
    box(ACTIV, x0, y0, x1, y1)
    box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    contacts(x0 + 0.1, y0, x1 - 0.1, y1)
    box(METAL[1], x0, y0, x1, y1)


# make the kit devices
npn = fixed_cell("npn13G2")
SINK_FINGERS = 166
SINK_HEIGHT = 5.45
DEGENERATION_WIDTH = 4.0
sinks = pcell("nmosHV", w=f"{SINK_HEIGHT * SINK_FINGERS:.2f}u", l="0.45u", ng=SINK_FINGERS)
switch_on = pcell("nmosHV", w="2u", l="0.45u", ng=1)
switch_off = pcell("nmosHV", w="10u", l="0.45u", ng=2)
bleed = pcell("nmosHV", w="1u", l="10u", ng=1)
zero = pcell("pmosHV", w="200u", l="0.45u", ng=10)
degeneration = pcell("rppd", w=f"{DEGENERATION_WIDTH:g}u", l="1.58u")
series = pcell("rppd", w="20u", l="0.7u")
base_cap = pcell("cmim", w="9.33u", l="9.33u")
for cell in [npn, *npn.dependencies(True), sinks, switch_on, switch_off, bleed, zero, degeneration, series, base_cap]:
    library.add(cell)

# floorplan from the input ladder up to the output ladder
MARGIN = 4.0
COLUMNS, ROWS = 24, 8
WIDTH = 2 * MARGIN + COLUMNS * PITCH_X
AXIS = WIDTH / 2
column_x = [MARGIN + PITCH_X / 2 + c * PITCH_X for c in range(COLUMNS)]
QUAD_COLUMNS = range(4, 20)
DIODE_COLUMNS = [0, 1, 2, 3, 20, 21, 22, 23]

PLANE = (0.3, 3.9)
INN_BAR_Y, INP_BAR_Y = 1.35, 2.85
INPUT_SHIELDS = (0.45, 3.75)
TIE_Y = 2.1
BLEED_Y = 5.4
NB_Y = BLEED_Y - 1.05
SINK_Y = 9.9
RAIL = (SINK_Y - 2.5, SINK_Y - 1.5)
IBT_Y = SINK_Y - 1.1
SINK_TOP = SINK_Y + SINK_HEIGHT
PAIR_Y = SINK_TOP + 5.2
DEGENERATION_Y = PAIR_Y + 5.0
# bus band from the bottom up: name, width and gap under it, mirrored about the shield between ea
# and eb. The series resistors span the 1.26 um between d2 and i2, and between d1 and i1.
BUSES = [("vec", 1.2, 0.0), ("vcc", 0.8, 0.5), ("shield_low", 0.5, 0.5), ("i2", 0.6, 0.5), ("d2", 0.6, 0.66),
         ("eb", 1.2, 0.5), ("shield", 0.6, 0.5), ("ea", 1.2, 0.5), ("d1", 0.6, 0.5), ("i1", 0.6, 0.66),
         ("shield_high", 0.5, 0.5)]
SHIELDS = ("shield_low", "shield", "shield_high")
bus_y = {}
edge = PAIR_Y + 15.0
for name, width, gap in BUSES:
    bus_y[name] = edge + gap + width / 2
    edge = bus_y[name] + width / 2
BAND_TOP = edge
ARRAY_Y = BAND_TOP + 0.5 + 3.33
row_y = [ARRAY_Y + r * PITCH_Y for r in range(ROWS)]
ARRAY_TOP = row_y[-1] + 3.78
OUTP_Y = ARRAY_TOP + 2.2
OUTN_Y = OUTP_Y + 5.0
HEIGHT = OUTN_Y + 2.6


def unit(x, y, sign=1, collector_side=1, reach=2.5):
    """One npn13G2 with Metal1 reaches from its base to the left and its collector to collector_side.

    sign -1 mirrors the unit and its reaches about its centre."""
    place(npn, x, y, mirror=sign < 0)
    box(METAL[1], x - sign * 2.5, y - 1.26, x + sign * 0.975, y - 1.02)
    box(METAL[1], x - sign * collector_side * 0.925, y + 1.01, x + sign * collector_side * reach, y + 1.25)


# place the steering quad
# Each row shares an emitter net and each column an output. The outp columns mirror the outn
# columns about the axis, and the ea rows mirror the eb rows about the middle, each set centred
# on the array, so the 32 units of every device share one centroid and the nets of each pair meet
# the same array edges.
QUAD = {"A1": ("outp", "i1", "ea"), "A2": ("outn", "i2", "ea"), "B1": ("outn", "i1", "eb"), "B2": ("outp", "i2", "eb")}
ROW_EMITTER = "ABBABAAB"
COLUMN_OUTPUT = "PPNNNNPPNNPPPPNN"
for index, column in enumerate(QUAD_COLUMNS):
    x = column_x[column]
    output = "outp" if COLUMN_OUTPUT[index] == "P" else "outn"
    for row, y in enumerate(row_y):
        device = {"AP": "A1", "AN": "A2", "BN": "B1", "BP": "B2"}[ROW_EMITTER[row] + COLUMN_OUTPUT[index]]
        collector, base, emitter = QUAD[device]
        unit(x, y, reach=COLLECTOR_TRACK + 0.25)
        via(1, x + track(BASE_TRACK, base == "i2", index), y + BASE_Y)
        via(2, x + track(EMITTER_TRACK, emitter == "eb", index), y)
        stack(x + COLLECTOR_TRACK, y + COLLECTOR_Y, 1, 5)
    # Base and emitter tracks all run down to the i2 bus, so each crosses its partner's bus.
    for second, net in enumerate(("i1", "i2")):
        offset = track(BASE_TRACK, second, index)
        wire(2, x + offset, bus_y["i2"], x + offset, row_y[-1] + BASE_Y, 0.3)
        stack(x + offset, bus_y[net], 2, 4)
    for second, net in enumerate(("ea", "eb")):
        offset = track(EMITTER_TRACK, second, index)
        wire(3, x + offset, bus_y["i2"] - 0.45, x + offset, row_y[-1], 0.3)
        via(3, x + offset, bus_y[net], rows=2)
    # Every output track runs on to the outer bus, so outp and outn see the same length and crossings.
    bus = OUTP_Y if output == "outp" else OUTN_Y
    wire(5, x + COLLECTOR_TRACK, row_y[0] + COLLECTOR_Y, x + COLLECTOR_TRACK, OUTN_Y + 0.6, 0.6)
    square(METAL[5], x + COLLECTOR_TRACK, bus, 0.62)
    via(5, x + COLLECTOR_TRACK, bus)

# place the diodes, D1 and D2 in a checkerboard
for index, column in enumerate(DIODE_COLUMNS):
    x = column_x[column]
    for row, y in enumerate(row_y):
        net = "d1" if (row + index) % 2 == 0 else "d2"
        unit(x, y, collector_side=-1)
        box(METAL[1], x - 2.5, y - 1.26, x - 2.2, y + 1.25)
        for offset in BASE_TRACK:
            via(1, x + offset, y + BASE_Y)
            via(1, x + offset, y + COLLECTOR_Y)
        via(2, x + track(EMITTER_TRACK, net == "d2", index), y)
    for offset in BASE_TRACK:
        wire(2, x + offset, bus_y["vcc"], x + offset, row_y[-1] + COLLECTOR_Y, 0.3)
        stack(x + offset, bus_y["vcc"], 2, 4)
    for second, net in enumerate(("d1", "d2")):
        offset = track(EMITTER_TRACK, second, index)
        wire(3, x + offset, bus_y[net], x + offset, row_y[-1], 0.3)
        via(3, x + offset, bus_y[net])

# tie the unit rings to ground rails
for y in [row_y[0] - 7.11] + row_y:
    rings = [ring for ring in (y + 3.33, y + 4.23) if row_y[0] - 3.2 < ring < ARRAY_TOP]
    box(METAL[1], 0.4, min(rings) - 0.2, WIDTH - 0.4, max(rings) + 0.2)
    for ring in rings:
        for x in column_x:
            contacts(x - 3.0, ring - 0.08, x + 3.0, ring + 0.08)

# draw the output buses and exits
quad_left, quad_right = column_x[QUAD_COLUMNS[0]] - PITCH_X / 2, column_x[QUAD_COLUMNS[-1]] + PITCH_X / 2
for bus in (OUTP_Y, OUTN_Y):
    box(METAL[6], quad_left, bus - 1.0, quad_right, bus + 1.0)
for net, x, bus in (("outp", AXIS - 12, OUTP_Y), ("outn", AXIS + 12, OUTN_Y)):
    box(METAL[7], x - 1.0, OUTP_Y - 1.0, x + 1.0, HEIGHT)
    via(6, x, bus)
    label(net, 7, x, HEIGHT - 0.5)

# draw the bus band
spans = {"ea": (quad_left, quad_right), "eb": (quad_left, quad_right), "i1": (quad_left, WIDTH),
         "d1": (MARGIN + 1, WIDTH - MARGIN - 1), "d2": (MARGIN + 1, WIDTH - MARGIN - 1), "i2": (quad_left, WIDTH),
         "vcc": (0, WIDTH - MARGIN - 1), "vec": (0, AXIS + 32)}
for net, width, _ in BUSES:
    x0, x1 = spans.get(net, (0.4, WIDTH - 0.4))
    box(METAL[4], x0, bus_y[net] - width / 2, x1, bus_y[net] + width / 2)
for net in SHIELDS:
    for x in (0.9, WIDTH - 0.9):
        stack(x, bus_y[net], 1, 4)
for net in ("vcc", "vec"):
    label(net, 4, 0.3, bus_y[net])
for net in ("i1", "i2"):
    label(net, 4, WIDTH - 0.3, bus_y[net])
label("ea", 4, AXIS, bus_y["ea"])
label("eb", 4, AXIS, bus_y["eb"])

# place the series resistors
# Both sit under the buses they join on the DAC's side, so the diode current never runs along a
# base bus past the quad.
RESISTOR_X = column_x[20] - 0.35
for upper, lower in (("i1", "d1"), ("d2", "i2")):
    place(series, RESISTOR_X, bus_y[upper] - 0.98)
    for column in range(20, 23):
        for offset in (1.6, 3.4):
            for strip in (bus_y[upper], bus_y[lower]):
                stack(column_x[column] + offset, strip, 1, 4)

# strap ground at both sides and under the input bars
for x in (0.4, WIDTH - 1.4):
    box(METAL[1], x, PLANE[0], x + 1.0, ARRAY_TOP)
box(METAL[1], 0.4, PLANE[0], WIDTH - 0.4, PLANE[1])
box(METAL[2], 0.4, TIE_Y - 0.25, WIDTH - 0.4, TIE_Y + 0.25)
substrate_tie(2.0, TIE_Y - 0.25, WIDTH - 2.0, TIE_Y + 0.25)
for x in [1.5 + 2.0 * k for k in range(int((WIDTH - 3.0) / 2.0) + 1)]:
    via(1, x, TIE_Y)

# lay out the sink row, ng = 2 units with the reference diode at the centre
SINK_X = AXIS - (SINK_FINGERS * 0.83 + 0.3) / 2
SINK_RIGHT = SINK_X + SINK_FINGERS * 0.83 + 0.3
# Metal2 over the row: net, height above its foot and width. The order is mirrored about the middle
# and ends in ground on both sides, so fp and fn, and ep and en, see the same neighbours.
# The lower shield takes a via on every tenth source strip. The upper one runs over the gate bar,
# where the strips end, so it is grounded past the row's right end.
SINK_TRACKS = [("gnd", -0.1, 0.3), ("fp", 0.59, 0.6), ("ep", 1.88, 1.5), ("en", 3.62, 1.5), ("fn", 4.91, 0.6),
               ("gnd", 5.6, 0.3)]
track_y = {net: SINK_Y + offset for net, offset, _ in SINK_TRACKS if net != "gnd"}
track_rows = {net: 3 if width > 1 else 1 for net, _, width in SINK_TRACKS}
DROP_FOOT = SINK_Y + SINK_TRACKS[0][1]
SINK_PATTERN = ["ep", "en", "fp", "ep", "en", "fn", "ep", "en"]
SINK_UNITS = SINK_FINGERS // 2


def sink_drain(number):
    """Drain net of a unit: dummies at the ends, the reference at the centre, mirrored halves."""
    if number in (0, SINK_UNITS - 1):
        return "gnd"
    if number == SINK_UNITS // 2:
        return "ibt"
    return SINK_PATTERN[(min(number, SINK_UNITS - 1 - number) - 1) % len(SINK_PATTERN)]


def strip_x(origin, k):
    return origin + 0.15 + 0.83 * k


def finger_x(origin, g):
    return origin + 0.565 + 0.83 * g


def drain_via(x, y):
    box(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via(1, x, y)


def lower_gate(origin, first, last, contact_x, bottom):
    """A poly bar under fingers first..last with one contact; the contact needs its own Metal1."""
    box(POLY, min(finger_x(origin, first) - 0.225, contact_x - 0.15), bottom - 0.5,
        max(finger_x(origin, last) + 0.225, contact_x + 0.15), bottom - 0.15)
    square(CONT, contact_x, bottom - 0.35, 0.16)


place(sinks, SINK_X, SINK_Y)
# widen the thick-oxide marker over the lower gate bars
box(TGO, SINK_X - 0.27, SINK_Y - 0.8, SINK_RIGHT + 0.27, SINK_TOP + 0.8)
substrate_tie(SINK_X, SINK_Y - 2.4, SINK_RIGHT, SINK_Y - 1.6)
# run ground under the row and join it to the plane under the input bars
for level in (1, 2):
    box(METAL[level], 0.4, RAIL[0], WIDTH - 0.4, RAIL[1])
for x in [AXIS + side * offset for offset in (10, 20, 60, 70) for side in (-1, 1)]:
    wire(2, x, TIE_Y, x, RAIL[0] + 0.3, 0.6)
# drop sources to ground and drains to their tracks
for k in range(0, SINK_FINGERS + 1, 2):
    box(METAL[1], strip_x(SINK_X, k) - 0.08, RAIL[1], strip_x(SINK_X, k) + 0.08, SINK_Y)
    if k % 10 == 0:
        drain_via(strip_x(SINK_X, k), SINK_Y + SINK_TRACKS[0][1])
for number in range(SINK_UNITS):
    net, x = sink_drain(number), strip_x(SINK_X, 2 * number + 1)
    if net == "gnd":
        lower_gate(SINK_X, 2 * number, 2 * number + 1, x, SINK_Y)
        box(METAL[1], x - 0.08, RAIL[1], x + 0.08, SINK_Y)
    elif net == "ibt":
        lower_gate(SINK_X, 2 * number, 2 * number + 1, x, SINK_Y)
        box(METAL[1], x - 0.08, IBT_Y, x + 0.08, SINK_Y)
        drain_via(x, IBT_Y)
        ibt_end = x
    else:
        drain_via(x, track_y[net])
# join the sink gates on both sides of the reference
for first, last in ((2, SINK_UNITS - 2), (SINK_UNITS + 1, SINK_FINGERS - 3)):
    box(POLY, finger_x(SINK_X, first) - 0.225, SINK_TOP + 0.15, finger_x(SINK_X, last) + 0.225, SINK_TOP + 0.48)
    for g in range(first, last + 1):
        square(CONT, finger_x(SINK_X, g), SINK_TOP + 0.33, 0.16)
for net, offset, width in SINK_TRACKS:
    wire(2, SINK_X, SINK_Y + offset, SINK_RIGHT, SINK_Y + offset, width)
    if net != "gnd":
        label(net, 2, AXIS, SINK_Y + offset)
shield_top = SINK_Y + SINK_TRACKS[-1][1]
wire(2, SINK_RIGHT, shield_top, SINK_RIGHT + 0.8, shield_top, 0.3)
box(METAL[1], SINK_RIGHT + 0.65, RAIL[1] - 0.1, SINK_RIGHT + 0.95, shield_top + 0.15)
via(1, SINK_RIGHT + 0.8, shield_top)
# The reference runs under the row, between the rail and the lower shield, away from fp and fn.
wire(2, 0, IBT_Y, ibt_end, IBT_Y, 0.3)
label("ibt", 2, 0.3, IBT_Y)

# place the tap enable switches
ON_X, OFF_X = 6.0, 9.5
place(switch_on, ON_X, SINK_Y)
place(switch_off, OFF_X, SINK_Y)
box(TGO, ON_X - 0.5, SINK_Y - 0.8, OFF_X + 2.5, SINK_Y + 5.52)
box(METAL[1], strip_x(ON_X, 0) - 0.08, SINK_Y, strip_x(ON_X, 0) + 0.08, SINK_TOP + 0.46)
box(METAL[1], strip_x(OFF_X, 1) - 0.08, SINK_Y, strip_x(OFF_X, 1) + 0.08, SINK_TOP + 0.46)
box(METAL[1], strip_x(ON_X, 0) - 0.08, SINK_TOP + 0.2, finger_x(SINK_X, SINK_FINGERS - 3) + 0.225, SINK_TOP + 0.46)
label("gate", 1, AXIS, SINK_TOP + 0.33)
drain_via(strip_x(ON_X, 1), SINK_Y + 0.55)
wire(2, 5.4, SINK_Y + 0.55, strip_x(ON_X, 1), SINK_Y + 0.55, 0.3)
wire(2, 5.4, IBT_Y, 5.4, SINK_Y + 0.55, 0.3)
for k in (0, 2):
    box(METAL[1], strip_x(OFF_X, k) - 0.08, RAIL[1], strip_x(OFF_X, k) + 0.08, SINK_Y)
ten_x, tenb_x = ON_X + 1.4, OFF_X - 0.8
lower_gate(ON_X, 0, 0, ten_x, SINK_Y)
lower_gate(OFF_X, 0, 1, tenb_x, SINK_Y)
for x in (ten_x, tenb_x):
    box(METAL[1], x - 0.15, SINK_Y - 0.52, x + 0.15, SINK_Y - 0.2)
stack(ten_x, SINK_Y - 0.35, 1, 3)
wire(3, 0.15, SINK_Y - 0.35, ten_x, SINK_Y - 0.35, 0.3)
label("ten", 3, 0.3, SINK_Y - 0.35)
stack(tenb_x, SINK_Y - 0.35, 1, 4)
wire(4, 0.15, SINK_Y - 0.35, tenb_x, SINK_Y - 0.35, 0.4)
label("tenb", 4, 2.0, SINK_Y - 0.35)

# place the bleeds, mirrored about the axis with their drains inwards
# Each drain riser runs up to the top shield, so the risers of fp and fn cross the same tracks.
BLEEDS = [("ep", "en", 31.5), ("fp", "fn", 44.0)]
gate_tabs = []
for pair in BLEEDS:
    for side, net in zip((-1, 1), pair[:2]):
        drain = AXIS + side * pair[2]
        origin = drain - side * 0.15
        place(bleed, origin, BLEED_Y, mirror=side < 0)
        box(TGO, min(origin, origin + side * 10.68) - 0.27, BLEED_Y - 0.85, max(origin, origin + side * 10.68) + 0.27,
            BLEED_Y + 1.52)
        box(METAL[1], drain - 0.15, BLEED_Y + 0.3, drain + 0.15, BLEED_Y + 0.7)
        stack(drain, BLEED_Y + 0.5, 1, 3)
        wire(3, drain, BLEED_Y + 0.5, drain, shield_top, 0.3)
        via(2, drain, track_y[net])
        source = origin + side * 10.53
        box(METAL[1], source - 0.08, PLANE[1] - 0.1, source + 0.08, BLEED_Y + 0.1)
        tab = origin + side * 5.34
        box(POLY, tab - 0.15, BLEED_Y - 0.75, tab + 0.15, BLEED_Y - 0.15)
        square(CONT, tab, BLEED_Y - 0.56, 0.16)
        box(METAL[1], tab - 0.13, NB_Y - 0.145, tab + 0.13, BLEED_Y - 0.43)
        stack(tab, NB_Y, 1, 3)
        gate_tabs.append(tab)
wire(3, 0.15, NB_Y, max(gate_tabs), NB_Y, 0.3)
label("nb", 3, 0.3, NB_Y)

# place the pair and followers in common centroid, A B B A
# Outwards from the axis on each side: follower N, pair N, pair P, follower P. The two units of
# every device sit at the same distance either side of the axis.
PAIR_GAP = 8.0
PAIR_UNITS = [("vec", "inn", "fn"), ("eb", "fn", "en"), ("ea", "fp", "ep"), ("vec", "inp", "fp")]
RISER_TOP = {"vec": bus_y["vec"], "ea": bus_y["ea"], "eb": bus_y["ea"]}
input_x = {"inp": [], "inn": []}
for side in (-1, 1):
    for k, (collector, base, emitter) in enumerate(PAIR_UNITS):
        x, sign = AXIS + side * (PAIR_GAP / 2 + PITCH_X / 2 + k * PITCH_X), -side
        place(npn, x, PAIR_Y, mirror=sign < 0)
        base_x = x - sign * 1.5

        # base reach to a stack on its outer side
        box(METAL[1], x - sign * 1.75, PAIR_Y - 1.26, x + sign * 0.975, PAIR_Y - 1.02)
        if base in input_x:
            stack(base_x, PAIR_Y + BASE_Y, 1, 5)
            wire(5, base_x, PAIR_Y + BASE_Y, base_x, 0.3, 0.6)
            input_x[base].append(base_x)
        else:
            stack(base_x, PAIR_Y + BASE_Y, 1, 3)
            wire(3, base_x, PAIR_Y + BASE_Y, base_x, DROP_FOOT + 0.15, 0.3)
            via(2, base_x, track_y[base])

        # emitter plate, via array and a drop to the foot of the sink row
        box(METAL[1], x - 0.925, PAIR_Y - 0.785, x + 0.925, PAIR_Y + 0.77)
        via(2, x, PAIR_Y, rows=3, columns=4)
        box(METAL[3], x - 0.925, PAIR_Y - 0.785, x + 0.925, PAIR_Y + 0.77)
        wire(3, x, PAIR_Y, x, DROP_FOOT + 0.6, 1.2)
        via(2, x, track_y[emitter], rows=track_rows[emitter], columns=3)

        # collector pad over the strip and a Metal5 riser to its bus
        box(METAL[1], x - 0.925, PAIR_Y + 1.01, x + 0.925, PAIR_Y + 2.7)
        stack(x, PAIR_Y + 1.855, 1, 5, rows=3, columns=4)
        square(METAL[5], x, PAIR_Y + 1.855, 1.52)
        wire(5, x, PAIR_Y + 1.855, x, RISER_TOP[collector], 1.2)
        via(4, x, bus_y[collector], rows=2, columns=3)

# join each input's two units on a bar under the sink row
# Both bars span the same length, and every input riser runs past both bars.
span = max(abs(x - AXIS) for xs in input_x.values() for x in xs)
for net, y in (("inp", INP_BAR_Y), ("inn", INN_BAR_Y)):
    wire(4, AXIS - span, y, AXIS + span, y, 0.3)
    for x in input_x[net]:
        via(4, x, y)
    label(net, 4, AXIS, y)
# ground the shields beside the bars from the plane under them
for y in INPUT_SHIELDS:
    wire(4, AXIS - span - 2.0, y, AXIS + span + 2.0, y, 0.3)
    for x in (AXIS - span - 1.6, AXIS + span + 1.6):
        stack(x, y, 1, 4)

# place the degeneration resistor above the pair, centred on the axis
place(degeneration, AXIS - DEGENERATION_WIDTH / 2, DEGENERATION_Y)
for net, side, head in (("ep", -1, DEGENERATION_Y - 0.28), ("en", 1, DEGENERATION_Y + 1.86)):
    x = AXIS + side * 1.2
    via(1, x, head, columns=2)
    box(METAL[2], x - 0.4, head - 0.25, x + 0.4, head + 0.25)
    via(2, x, head, columns=2)
    wire(3, x, head, x, DROP_FOOT + 0.4, 0.8)
    via(2, x, track_y[net], rows=track_rows[net])

# strap ground over the sink row on TopMetal1
# Stacks stand every 3 um along the rail, clear of the input risers and the bleed risers.
box(METAL[6], 0.4, RAIL[0] - 0.5, WIDTH - 0.4, SINK_TOP + 0.5)
crossings = [x for xs in input_x.values() for x in xs] + [AXIS + side * offset for *_, offset in BLEEDS for side in (-1, 1)]
for x in [3.0 + 3.0 * k for k in range(int((WIDTH - 6.0) / 3.0) + 1)]:
    if min(abs(x - crossing) for crossing in crossings) > 1.6:
        stack(x, (RAIL[0] + RAIL[1]) / 2, 1, 5, columns=2)
        square(METAL[5], x, (RAIL[0] + RAIL[1]) / 2, 1.46)
        via(5, x, (RAIL[0] + RAIL[1]) / 2, columns=2)
label("gnd", 6, 2.0, SINK_Y + 2.0)

# turn the zero switch, well tie towards the buses
ZERO_X, ZERO_Y = AXIS + 52.2, PAIR_Y - 1.25


def turned(x, y):
    return ZERO_X - y, ZERO_Y + x


def turned_box(layer, x0, y0, x1, y1):
    (a, b), (c, d) = turned(x0, y0), turned(x1, y1)
    box(layer, a, b, c, d)


place(zero, ZERO_X, ZERO_Y, rotation=math.pi / 2)
turned_box(POLY, 0.34, 20.15, 8.26, 20.48)
turned_box(METAL[1], 0.34, 20.2, 8.26, 20.46)
for g in range(10):
    square(CONT, *turned(0.565 + 0.83 * g, 20.33), 0.16)
turned_box(NWELL, -0.62, -0.62, 10.35, 20.62)
turned_box(ACTIV, 9.55, 0, 10.05, 20)
turned_box(METAL[1], 9.55, 0, 10.05, 20)
a, b = turned(9.55, 0.1)
c, d = turned(10.05, 19.9)
contacts(min(a, c), min(b, d), max(a, c), max(b, d))
# The base risers go up on Metal5, clear of the quad's emitter tracks, and both run to the i1 bus.
for net, bars in (("i2", (2.5, 6.5)), ("i1", (12.0, 16.0))):
    for bar in bars:
        for k in range(1 if net == "i1" else 0, 11, 2):
            x, y = turned(0.15 + 0.83 * k, bar)
            box(METAL[1], x - 0.145, y - 0.105, x + 0.145, y + 0.105)
            via(1, x, y)
        turned_box(METAL[2], 0, bar - 0.25, 11.0, bar + 0.25)
        x, y = turned(10.8, bar)
        stack(x, y, 2, 5)
        wire(5, x, y, x, bus_y["i1"], 0.6)
        via(4, x, bus_y[net])
for bar in (10.0, 19.0):
    x, y = turned(9.8, bar)
    stack(x, y, 1, 3)
    wire(3, x, y, x, bus_y["vcc"], 0.3)
    via(3, x, bus_y["vcc"])
gate_x, gate_y = turned(4.3, 20.33)
stack(gate_x, gate_y, 1, 4)
wire(4, gate_x, ZERO_Y - 1.6, gate_x, gate_y, 0.4)
wire(4, gate_x, ZERO_Y - 1.6, WIDTH - 0.15, ZERO_Y - 1.6, 0.4)
label("nz", 4, WIDTH - 0.3, ZERO_Y - 1.6)

# place the base capacitor as two halves with their plates swapped, mirrored about their gap
CAP_SIDE, CAP_GAP = 9.33, 2.0
CAP_Y = PAIR_Y - 1.75
for origin, top_net, bottom_net, sign in ((138.6, "i1", "i2", 1), (138.6 + CAP_SIDE + CAP_GAP, "i2", "i1", -1)):
    place(base_cap, origin, CAP_Y)
    edge = origin if sign > 0 else origin + CAP_SIDE
    bottom_x, top_x = edge + sign * 1.5, edge + sign * 7.5
    wire(5, bottom_x, CAP_Y + CAP_SIDE - 0.2, bottom_x, bus_y["i1"], 0.8)
    via(4, bottom_x, bus_y[bottom_net], columns=2)
    box(METAL[6], top_x - 1.0, CAP_Y + CAP_SIDE - 1.0, top_x + 1.0, CAP_Y + CAP_SIDE + 3.4)
    square(METAL[5], top_x, CAP_Y + CAP_SIDE + 2.7, 0.8)
    via(5, top_x, CAP_Y + CAP_SIDE + 2.7)
    wire(5, top_x, CAP_Y + CAP_SIDE + 2.7, top_x, bus_y["i1"], 0.8)
    via(4, top_x, bus_y[top_net], columns=2)

library.add(top)
if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gilbert.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))
    print(f"gilbert: wrote {target}, {WIDTH:.2f} x {HEIGHT:.2f} um")
