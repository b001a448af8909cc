# Weight DAC layout
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import pcell  # noqa: E402

ACTIV, POLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
PIN3, TEXT3 = (30, 2), (30, 25)
PITCH = 0.41
TAP = 0.78

PORTS = "vcc vddd gnd w0 w1 w2 w3 w4 s ibd ben benb i1 i2 nz nb".split()
PROBES = ["ref", "plus", "minus"]
BITS = {"0": "w0", "1": "w1", "2": "w2", "3": "w3", "4": "w4", "s": "s"}

# Source array, 6 rows of 12 mirror units, bottom row first: R reference, P fixed to plus,
# M fixed to minus, 0 to 4 the binary bits. Every group but 0 and M is mirrored about both
# axes. 0 and M, and the two units of 1, sit diagonally about the centre.
ARRAY = """
P4P3PRRP3P4P
4PRP4PP4PRP4
P3P420124P3P
P3P421M24P3P
4PRP4PP4PRP4
P4P3PRRP3P4P
"""
SOURCE = {"R": "ref", "P": "sp", "M": "sm"}
OUTPUT = {"R": "ibd", "P": "bp", "M": "minus"}

top = gdstk.Cell("dac")
_devices = {}


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def mos(kind, w, l, d, g, s):
    return dict(kind=kind, w=w, l=l, d=d, g=g, s=s)


def tap(net):
    return dict(kind="ntap1" if net in ("vcc", "vddd") else "ptap1", net=net)


def device(item):
    """Shapes, terminals, width and height of a kit PCell, with a gate contact under the channel."""
    if "net" in item:
        size = f"{TAP}u" if item["kind"] == "ptap1" else "1u"
        key, params = (item["kind"],), dict(w=size, l=size)
    else:
        key, params = (item["kind"], item["w"], item["l"]), dict(w=item["w"], l=item["l"])
    if key not in _devices:
        polygons = [p for p in pcell(item["kind"], **params).polygons if p.datatype == 0]
        bounds = lambda layer: sorted((p.bounding_box() for p in polygons if (p.layer, p.datatype) == layer),
                                      key=lambda b: b[0][0])
        active = bounds(ACTIV)
        metal = bounds(METAL1)
        terminals = [("s", metal[0]), ("d", metal[-1])]
        extra = []
        if bounds(POLY):
            (left, _), (right, _) = bounds(POLY)[0]
            centre, half = (left + right) / 2, max((right - left) / 2, 0.15)
            extra = [(POLY, centre - half, -0.47, centre + half, -0.12),
                     (CONT, centre - 0.08, -0.40, centre + 0.08, -0.24),
                     (METAL1, centre - 0.08, -0.45, centre + 0.08, -0.19)]
            terminals.append(("g", ((centre - 0.08, -0.45), (centre + 0.08, -0.19))))
        width = max(b[1][0] for b in active) - min(b[0][0] for b in active)
        height = max(b[1][1] for b in active) - min(b[0][1] for b in active)
        _devices[key] = (polygons, extra, terminals, width, height)
    return _devices[key]


def pack(items, gap=0.35, tap_gap=0.6):
    """Places a row's items left to right."""
    placed, x = [], 0.0
    for index, item in enumerate(items):
        if index:
            x += tap_gap if "net" in item or "net" in items[index - 1] else gap
        placed.append((x, item))
        x += device(item)[3]
    return placed


# level shifters and nonzero flag
lv_n = [mos("nmos", "0.3u", "0.13u", f"wl{b}", pin, "gnd") for b, pin in BITS.items()]
lv_p = [mos("pmos", "0.6u", "0.13u", f"wl{b}", pin, "vddd") for b, pin in BITS.items()]
pulldowns, keepers = [], []
for b, pin in BITS.items():
    pulldowns += [mos("nmosHV", "1.8u", "0.45u", f"xb{b}", pin, "gnd"),
                  mos("nmosHV", "1.8u", "0.45u", f"x{b}", f"wl{b}", "gnd")]
    keepers += [mos("pmosHV", "0.3u", "2u", f"x{b}", f"xb{b}", "vcc"),
                mos("pmosHV", "0.3u", "2u", f"xb{b}", f"x{b}", "vcc")]
chain = ["nz", "z1", "z2", "z3", "z4", "gnd"]
nand_n = [mos("nmosHV", "0.5u", "0.45u", chain[k], f"xb{k}", chain[k + 1]) for k in range(5)]
nand_p = [mos("pmosHV", "0.3u", "0.45u", "nz", f"xb{k}", "vcc") for k in range(5)]
cutoff = mos("nmosHV", "0.5u", "0.45u", "ibd", "benb", "gnd")

# steering switches
bit_switches = []
for k, w in enumerate(["0.5u", "0.5u", "1u", "1.95u", "3.85u"]):
    bit_switches += [mos("nmosHV", w, "0.45u", "plus", f"x{k}", f"b{k}"),
                     mos("nmosHV", w, "0.45u", "minus", f"xb{k}", f"b{k}")]
balance = mos("nmosHV", "7.8u", "0.45u", "plus", "vcc", "bp")
sign_switches = [mos("nmosHV", "15.5u", "0.45u", "i1", "xbs", "plus"),
                 mos("nmosHV", "15.5u", "0.45u", "i2", "xbs", "minus"),
                 mos("nmosHV", "15.5u", "0.45u", "i2", "xs", "plus"),
                 mos("nmosHV", "15.5u", "0.45u", "i1", "xs", "minus")]

# rows from the bottom; only the first two are thin oxide
ground, supply = tap("gnd"), tap("vcc")
rows = [dict(items=pack([ground] + lv_n + [ground])),
        dict(items=pack([tap("vddd")] + lv_p + [tap("vddd")]), well=0.31)]
trickle = [mos("nmosHV", "1u", "10u", f"i{side}", "nb", "gnd") for side in ("1", "2")]
rows.append(dict(items=pack([ground, trickle[0], ground, trickle[1], ground])))
rows += [dict(items=pack([ground] + pulldowns[:6] + [ground] + pulldowns[6:] + [ground] + nand_n
                         + [cutoff, ground])),
         dict(items=pack([supply] + keepers[:6] + [supply] + keepers[6:] + [supply] + nand_p + [supply]),
              well=0.62),
         dict(items=pack([ground] + bit_switches + [balance, ground] + sign_switches + [ground]))]

# source array: each mirror unit has its cascode in the row above, dummies ring the units, and
# taps stand at both ends and in the middle of every unit row
unit = mos("nmosHV", "1.35u", "1u", None, "ref", "gnd")
cascode = mos("nmosHV", "0.9u", "0.45u", None, "ibd", None)
dummy = mos("nmosHV", "1.35u", "1u", "gnd", "gnd", "gnd")
spacing = device(unit)[3] + 0.6
columns = [TAP + 0.6 + (c + 1) * spacing + (TAP + 0.6 if c >= 6 else 0) for c in range(-1, 13)]
taps = [(0.0, ground), (columns[6] + spacing, ground), (columns[-1] + spacing, ground)]
offset = (device(unit)[3] - device(cascode)[3]) / 2
rows.append(dict(items=taps + [(x, dummy) for x in columns]))
for line in ARRAY.split():
    sources, cascodes = [(columns[0], dummy), (columns[-1], dummy)], []
    for x, group in zip(columns[1:-1], line):
        source = SOURCE.get(group, f"s{group}")
        sources.append((x, dict(unit, d=source)))
        cascodes.append((x + offset, dict(cascode, s=source, d=OUTPUT.get(group, f"b{group}"))))
    rows += [dict(items=taps + sources), dict(items=cascodes)]
rows.append(dict(items=taps + [(x, dummy) for x in columns]))

# stack the rows, each with its gate channel below and its source and drain channel above
tracks = defaultdict(list)
thick = []
y = 0.0
for number, row in enumerate(rows):
    gate_nets, drain_nets = [], []
    for x, item in row["items"]:
        for name, _ in device(item)[2]:
            net = item.get(name, item.get("net"))
            channel = gate_nets if name == "g" else drain_nets
            if net not in channel:
                channel.append(net)
    gate_y = {net: y + PITCH * i for i, net in enumerate(reversed(gate_nets))}
    base = y + PITCH * max(len(gate_nets) - 1, 0) + 0.95
    height = max(device(item)[4] for _, item in row["items"])
    drain_y = {net: base + height + 0.6 + PITCH * i for i, net in enumerate(drain_nets)}
    # 0.2 um more between channels keeps the via pads of facing stubs apart
    y = base + height + 0.6 + PITCH * len(drain_nets) + 0.2

    vias = defaultdict(list)
    for x, item in row["items"]:
        polygons, extra, terminals, _, _ = device(item)
        for polygon in polygons:
            top.add(polygon.copy().translate(x, base))
        for layer, x0, y0, x1, y1 in extra:
            box(layer, x + x0, base + y0, x + x1, base + y1)
        for name, ((x0, y0), (x1, y1)) in terminals:
            net = item.get(name, item.get("net"))
            centre = x + (x0 + x1) / 2
            if name == "g":
                track = gate_y[net]
                box(METAL1, centre - 0.08, track - 0.145, centre + 0.08, base + y1)
            else:
                track = drain_y[net]
                box(METAL1, centre - 0.08, base + y0, centre + 0.08, track + 0.145)
            box(METAL1, centre - 0.105, track - 0.145, centre + 0.105, track + 0.145)
            box(VIA1, centre - 0.095, track - 0.095, centre + 0.095, track + 0.095)
            vias[(net, track)].append(centre)
    for (net, track), xs in vias.items():
        tracks[net].append((track, xs))

    left = min(x for x, _ in row["items"])
    right = max(x + device(item)[3] for x, item in row["items"])
    if row.get("well"):
        margin = row["well"]
        box(NWELL, left - margin, base - margin, right + margin, base + height + margin)
    if number >= 2:
        thick.append((left - 0.6, base - 0.8, right + 0.6))

# one thick-oxide region over every high-voltage row
box(THICK_OXIDE, min(b[0] for b in thick), thick[0][1], max(b[2] for b in thick), y)

# Metal3 spines right of the array join each net's tracks and carry the ports. They pass over
# the wider rows below, which use only Metal1 and Metal2.
edge = max(x + device(item)[3] for x, item in rows[-1]["items"]) + 1.0
spines = [net for net in tracks if net in PORTS or len(tracks[net]) > 1]
spines = sorted(spines, key=lambda net: -max(track for track, _ in tracks[net])) + ["ben"]
for index, net in enumerate(spines):
    spine = edge + PITCH * index
    levels = [track for track, _ in tracks[net]] or [y]
    low, high = min(levels), max(max(levels), min(levels) + 1.0)
    box(METAL3, spine - 0.1, low - 0.145, spine + 0.1, high + 0.145)
    for track, xs in tracks[net]:
        box(METAL2, min(xs + [spine]) - 0.145, track - 0.1, max(xs + [spine]) + 0.145, track + 0.1)
        box(VIA2, spine - 0.095, track - 0.095, spine + 0.095, track + 0.095)
    if net in PORTS:
        box(PIN3, spine - 0.1, high - 0.855, spine + 0.1, high + 0.145)
    if net in PORTS or net in PROBES:
        top.add(gdstk.Label(net, (spine, high - 0.355), layer=TEXT3[0], texttype=TEXT3[1]))
for net, levels in tracks.items():
    if net not in spines:
        for track, xs in levels:
            box(METAL2, min(xs) - 0.145, track - 0.1, max(xs) + 0.145, track + 0.1)

library = gdstk.Library()
library.add(top)
library.write_gds(sys.argv[1])
(x0, y0), (x1, y1) = top.bounding_box()
print(f"dac: {len(rows)} rows, {len(spines)} spines, {x1 - x0:.1f} x {y1 - y0:.1f} um")
