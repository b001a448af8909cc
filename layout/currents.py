# Current density of the drawn cells
import argparse
import math
import sys
import tomllib
from collections import defaultdict, deque
from pathlib import Path

import gdstk
import numpy as np

# Maximum DC current, 11 years at 105 C (SG13G2 Process Specification, Rev. 1.2, section 2.15
# Maximum Current Densities).
# A metal is (name, layer, smallest rated width, top of the narrow range, current in the narrow
# range, current per um above it), in mA and um.
METALS = [
    ("Metal1", (8, 0), 0.16, 0.36, 0.36, 1.0),
    ("Metal2", (10, 0), 0.2, 0.3, 0.6, 2.0),
    ("Metal3", (30, 0), 0.2, 0.3, 0.6, 2.0),
    ("Metal4", (50, 0), 0.2, 0.3, 0.6, 2.0),
    ("Metal5", (67, 0), 0.2, 0.3, 0.6, 2.0),
    ("TopMetal1", (126, 0), 0.0, None, None, 15.0),
    ("TopMetal2", (134, 0), 0.0, None, None, 16.0),
]
# A via level is (name, layer, current per cut, cut side, cut spacing); level k joins metal k
# (the diffusion for the contacts) to metal k + 1.
CUTS = [
    ("Cont", (6, 0), 0.3, 0.16, 0.18),
    ("Via1", (19, 0), 0.4, 0.19, 0.22),
    ("Via2", (29, 0), 0.4, 0.19, 0.22),
    ("Via3", (49, 0), 0.4, 0.19, 0.22),
    ("Via4", (66, 0), 0.4, 0.19, 0.22),
    ("TopVia1", (125, 0), 1.4, 0.42, 0.42),
    ("TopVia2", (133, 0), 10.0, 0.9, 1.06),
]
ACTIV, GATPOLY = (1, 0), (5, 0)
NPN = "npn13G2"
# pin shapes of the kit's npn13G2 cell: E on Metal2, B and C on Metal1
NPN_PINS = {"E": (10, 2), "B": (8, 2), "C": (8, 2)}

# Branches of each cell: name, current in mA, sources, pin nets. A source is the npn13G2 terminal
# E, B or C on the net, "mos W" for each MOS diffusion on the net beside a gate at least W um wide,
# or "bus LAYER" for each via cut on the bus, the net's shapes of that layer that hold the pin label
# or join it through one via level ("bus" alone takes the pin label's layer). gilbert's currents
# are the design's; the dac's rest on its dacwake bench on the extracted dac at the fast corner
# (3.465 V, 85 C): I1 - I2 is 0.477 mA at code 31, so I1 is 0.485 mA, and the ground return adds
# the 8 reference units to I1 + I2.
BRANCHES = {
    "gilbert": [
        ("pair emitter", 1.5, "E", ["ep", "en"]),
        ("pair collector", 1.5, "C", ["ea", "eb"]),
        ("follower emitter", 0.5, "E", ["fp", "fn"]),
        ("follower collector", 0.5, "C", ["vec"]),
        ("tail track", 3.0, "bus Metal2", ["ep", "en"]),
        ("vec bus", 2.0, "bus", ["vec"]),
        ("output bus", 6.0, "bus TopMetal1", ["outp", "outn"]),
        ("ground return", 8.0, "bus", ["gnd"]),
    ],
    "dac": [
        ("output", 0.5, "mos 15", ["i1", "i2"]),
        ("ground return", 0.6, "bus", ["gnd"]),
    ],
}

# An opening by w keeps wires wider than w - 2 EPS, under the 1 nm grid of GDS.
EPS = 0.0002
PRECISION = 1e-5


class TraceError(Exception):
    pass


def capacity(metal, width):
    """Rated current of a wire."""
    _, _, smallest, narrow, narrow_current, per_um = METALS[metal - 1]
    if width < smallest - 1e-9:
        return 0.0
    if narrow is not None and width <= narrow + 1e-9:
        return narrow_current
    return per_um * width


def needed_width(metal, current):
    """Narrowest wire of a metal that carries the current."""
    _, _, smallest, narrow, narrow_current, per_um = METALS[metal - 1]
    if current <= 0:
        return 0.0
    if narrow is not None and current <= narrow_current:
        return smallest
    return max(current / per_um, smallest)


def opened(polygons, width):
    """Cores of the shapes that a square of side width fits in, each with its opened outline."""
    if width <= 0:
        return [(polygon, [polygon]) for polygon in polygons]
    shrink = width / 2 - EPS
    pieces = []
    for core in gdstk.offset(polygons, -shrink, join="miter", precision=PRECISION):
        pieces.append((core, gdstk.offset(core, shrink, join="miter", precision=PRECISION)))
    return pieces


def overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]) > 1e-6 and min(a[3], b[3]) - max(a[1], b[1]) > 1e-6


def inside_any(points, outline):
    if not len(points):
        return np.zeros(0, bool)
    return np.array(gdstk.inside(points, outline), bool)


def bounds(polygons):
    corners = np.array([corner for polygon in polygons for corner in polygon.bounding_box()])
    return corners[:, 0].min(), corners[:, 1].min(), corners[:, 0].max(), corners[:, 1].max()


class Layout:
    """Conductors, cuts, diffusions and npn terminals of one drawn cell, flattened."""

    def __init__(self, metals, cuts, diffusions, gates, terminals, labels, name):
        self.metals = metals          # metal -> merged polygons
        self.cuts = cuts              # level -> array of boxes x0 y0 x1 y1
        self.diffusions = diffusions  # source and drain pieces, taps
        self.gates = gates            # gate boxes
        self.terminals = terminals    # (kind, metal, polygon)
        self.labels = labels          # (text, metal, point)
        self.name = name
        self.equivalent = {level: self._equivalent(level) for level in range(len(CUTS))}
        self.centres = {level: (boxes[:, :2] + boxes[:, 2:]) / 2 if len(boxes) else np.zeros((0, 2))
                        for level, boxes in cuts.items()}
        self.pads = self._stacks()

    @classmethod
    def read(cls, path):
        if not Path(path).exists():
            raise TraceError(f"no GDS at {path}")
        library = gdstk.read_gds(str(path))
        tops = library.top_level()
        if len(tops) != 1:
            raise TraceError(f"{path}: {len(tops)} top cells, one wanted")
        top = tops[0]
        by_layer = defaultdict(list)
        for polygon in top.get_polygons(include_paths=True):
            by_layer[(polygon.layer, polygon.datatype)].append(polygon)
        metals = {index: gdstk.boolean(by_layer[layer], [], "or", precision=PRECISION) if by_layer[layer] else []
                  for index, (_, layer, *_rest) in enumerate(METALS, 1)}
        cuts = {}
        for level, (_, layer, *_rest) in enumerate(CUTS):
            boxes = [np.ravel(polygon.bounding_box()) for polygon in by_layer[layer]]
            cuts[level] = np.array(boxes).reshape(-1, 4)
        activ = gdstk.boolean(by_layer[ACTIV], [], "or", precision=PRECISION)
        diffusions = gdstk.boolean(activ, by_layer[GATPOLY], "not", precision=PRECISION)
        gates = [np.ravel(polygon.bounding_box())
                 for polygon in gdstk.boolean(activ, by_layer[GATPOLY], "and", precision=PRECISION)]

        # npn terminals from the kit cell's pin shapes under its E, B and C labels
        terminals = []
        for reference in top.references:
            if reference.cell.name != NPN:
                continue
            for label in reference.get_labels(depth=0):
                if label.text not in NPN_PINS:
                    continue
                layer, datatype = NPN_PINS[label.text]
                pins = [pin for pin in reference.get_polygons(depth=0, layer=layer, datatype=datatype)
                        if gdstk.inside([label.origin], pin)[0]]
                if not pins:
                    raise TraceError(f"{path}: npn13G2 at {reference.origin} has no pin shape under {label.text}")
                metal = [entry[1][0] for entry in METALS].index(layer) + 1
                terminals.append((label.text, metal, pins[0]))

        labels = []
        numbers = {entry[1][0]: index for index, entry in enumerate(METALS, 1)}
        for label in top.labels:
            if label.layer in numbers:
                labels.append((label.text, numbers[label.layer], tuple(label.origin)))
        return cls(metals, cuts, diffusions, gates, terminals, labels, top.name)

    def _equivalent(self, level):
        """Square cuts that a cut stands for; a bar counts as the cuts that fit along it."""
        boxes = self.cuts[level]
        if not len(boxes):
            return np.zeros(0)
        side, space = CUTS[level][3], CUTS[level][4]
        length = np.maximum(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1])
        return np.maximum(1, np.floor((length + space + 1e-6) / (side + space)))

    def _stacks(self):
        """Pads on each metal where cuts from below and above overlap in plan.

        Stacked cuts of one level closer than 1.5 spacings join one pad, so an array stacked on an
        array is one pad; a cut that overlaps no cut of the other level never joins a pad."""
        pads = {}
        for metal in range(1, len(METALS)):
            levels = (metal - 1, metal)
            if not all(len(self.cuts[level]) for level in levels):
                continue
            grid = defaultdict(list)
            for level in levels:
                reach = 1.5 * CUTS[level][4]
                for i, box in enumerate(self.cuts[level]):
                    for gx in range(int((box[0] - reach) // 2), int((box[2] + reach) // 2) + 1):
                        for gy in range(int((box[1] - reach) // 2), int((box[3] + reach) // 2) + 1):
                            grid[(gx, gy)].append((level, i))
            pairs = {(a, b) for members in grid.values() for a in members for b in members if a < b}

            # find the stacked cuts, then join them and their stacked neighbours
            stacked = {cut for a, b in pairs if a[0] != b[0] and overlap(self.cuts[a[0]][a[1]], self.cuts[b[0]][b[1]])
                       for cut in (a, b)}
            parent = {cut: cut for cut in stacked}

            def find(cut):
                while parent[cut] != cut:
                    parent[cut] = parent[parent[cut]]
                    cut = parent[cut]
                return cut

            for a, b in pairs:
                if a not in stacked or b not in stacked:
                    continue
                box_a, box_b = self.cuts[a[0]][a[1]], self.cuts[b[0]][b[1]]
                if a[0] == b[0]:
                    reach = 1.5 * CUTS[a[0]][4]
                    box_a = box_a + np.array([-reach, -reach, reach, reach])
                if overlap(box_a, box_b):
                    parent[find(a)] = find(b)
            for level, i in stacked:
                pads[(level, i, metal)] = ("pad", metal, find((level, i)))
        return pads

    def graph(self, current):
        """Nodes and edges of the shapes that carry the current."""
        cores = {}
        lower, upper = defaultdict(list), defaultdict(list)
        for metal, polygons in self.metals.items():
            pieces = opened(polygons, needed_width(metal, current))
            cores[metal] = pieces
            for number, (core, outline) in enumerate(pieces):
                node = ("core", metal, number)
                x0, y0, x1, y1 = bounds(outline)
                for level, side in ((metal - 1, upper), (metal, lower)):
                    if level >= len(CUTS) or not len(self.centres[level]):
                        continue
                    centres = self.centres[level]
                    near = np.nonzero((centres[:, 0] >= x0 - 1e-6) & (centres[:, 0] <= x1 + 1e-6)
                                      & (centres[:, 1] >= y0 - 1e-6) & (centres[:, 1] <= y1 + 1e-6))[0]
                    hits = near[inside_any(centres[near], outline)]
                    for i in hits:
                        side[(level, i)].append(node)
        for (level, i, metal), pad in self.pads.items():
            (upper if metal == level + 1 else lower)[(level, i)].append(pad)
        if len(self.centres[0]):
            centres = self.centres[0]
            for number, piece in enumerate(self.diffusions):
                (x0, y0), (x1, y1) = piece.bounding_box()
                near = np.nonzero((centres[:, 0] >= x0) & (centres[:, 0] <= x1)
                                  & (centres[:, 1] >= y0) & (centres[:, 1] <= y1))[0]
                for i in near[inside_any(centres[near], piece)]:
                    lower[(0, i)].append(("diffusion", number))
        touches = {}
        for number, (kind, metal, pin) in enumerate(self.terminals):
            node = ("terminal", number)
            box = np.ravel(pin.bounding_box())
            for core_number, (core, outline) in enumerate(cores[metal]):
                if not overlap(np.array(bounds(outline)), box):
                    continue
                if any(piece.area() > 1e-6 for piece in gdstk.boolean(pin, outline, "and", precision=PRECISION)):
                    touches[(node, ("core", metal, core_number))] = number
            if metal < len(CUTS) and len(self.cuts[metal]):
                boxes = self.cuts[metal]
                above = np.nonzero((np.minimum(boxes[:, 2], box[2]) - np.maximum(boxes[:, 0], box[0]) > 1e-6)
                                   & (np.minimum(boxes[:, 3], box[3]) - np.maximum(boxes[:, 1], box[1]) > 1e-6))[0]
                for i in above:
                    lower[(metal, i)].append(node)

        groups = defaultdict(float)
        members = defaultdict(list)
        for (level, i), bottoms in lower.items():
            for bottom in bottoms:
                for top in upper.get((level, i), []):
                    groups[(level, bottom, top)] += self.equivalent[level][i]
                    members[(level, bottom, top)].append(i)
        edges = defaultdict(list)
        for (level, bottom, top), count in groups.items():
            if current <= 0 or count * CUTS[level][2] >= current - 1e-9:
                edges[bottom].append((top, ("via", level, count, bottom, top)))
                edges[top].append((bottom, ("via", level, count, bottom, top)))
        for (node, core), number in touches.items():
            edges[node].append((core, ("touch", number)))
            edges[core].append((node, ("touch", number)))
        return Graph(cores, edges, lower, upper, members)

    def zero_graph(self):
        if not hasattr(self, "_zero"):
            self._zero = self.graph(0.0)
        return self._zero

    def subset(self, graph, reached):
        """The layout of one net: the shapes that the reached nodes hold."""
        metals = {metal: [core for number, (core, _) in enumerate(graph.cores[metal])
                          if ("core", metal, number) in reached] for metal in self.metals}
        keep = {}
        for level, boxes in self.cuts.items():
            keep[level] = [i for i in range(len(boxes))
                           if any(node in reached for node in graph.lower.get((level, i), []))
                           or any(node in reached for node in graph.upper.get((level, i), []))]
        cuts = {level: self.cuts[level][indices].reshape(-1, 4) for level, indices in keep.items()}
        numbers = [n for n in range(len(self.diffusions)) if ("diffusion", n) in reached]
        terminals = [n for n in range(len(self.terminals)) if ("terminal", n) in reached]
        net = Layout(metals, cuts, [self.diffusions[n] for n in numbers], self.gates,
                     [self.terminals[n] for n in terminals], self.labels, self.name)
        net.origin = dict(diffusions=numbers, terminals=terminals)
        return net


class Graph:
    def __init__(self, cores, edges, lower, upper, members):
        self.cores, self.edges, self.lower, self.upper, self.members = cores, edges, lower, upper, members

    def label_nodes(self, metal, point):
        return [("core", metal, number) for number, (_, outline) in enumerate(self.cores[metal])
                if inside_any(np.array([point]), outline).any()]

    def search(self, starts):
        """Nodes reached from the starts, each with the step it was reached by."""
        came = {node: None for node in starts}
        queue = deque(starts)
        while queue:
            node = queue.popleft()
            for neighbour, step in self.edges.get(node, []):
                if neighbour not in came:
                    came[neighbour] = (node, step)
                    queue.append(neighbour)
        return came


def pin_points(layout, net):
    points = [(metal, point) for text, metal, point in layout.labels if text == net]
    if not points:
        raise TraceError(f"{layout.name}: no pin label {net}")
    return points


def targets(graph, points):
    return [node for metal, point in points for node in graph.label_nodes(metal, point)]


def terminal_sources(net_layout, layout, kind):
    """Every npn terminal or MOS diffusion of the kind on the net."""
    words = kind.split()
    if words[0] in NPN_PINS and len(words) == 1:
        return [(f"npn13G2 {kind} at {np.round(terminal[2].bounding_box()[0], 2).tolist()}",
                 [("terminal", n)], np.array([np.ravel(terminal[2].bounding_box())]))
                for n, terminal in enumerate(net_layout.terminals) if terminal[0] == kind]
    if words[0] == "mos" and len(words) == 2:
        least = float(words[1])
        found = []
        for n, original in enumerate(net_layout.origin["diffusions"]):
            box = np.ravel(layout.diffusions[original].bounding_box())
            if any(gate_width(box, gate) >= least - 1e-6 for gate in layout.gates):
                found.append((f"MOS diffusion at {np.round(box[:2], 2).tolist()}", [("diffusion", n)], None))
        return found
    raise TraceError(f"unknown source kind {kind!r}")


def gate_width(box, gate):
    """Length of the edge that a diffusion shares with a gate, or 0."""
    touching_x = abs(box[2] - gate[0]) < 1e-6 or abs(box[0] - gate[2]) < 1e-6
    touching_y = abs(box[3] - gate[1]) < 1e-6 or abs(box[1] - gate[3]) < 1e-6
    if touching_x:
        return max(0.0, min(box[3], gate[3]) - max(box[1], gate[1]))
    if touching_y:
        return max(0.0, min(box[2], gate[2]) - max(box[0], gate[0]))
    return 0.0


def metal_number(name):
    names = [entry[0] for entry in METALS]
    if name not in names:
        raise TraceError(f"unknown layer {name}")
    return names.index(name) + 1


def bus_cuts(graph, metal, labelled):
    """Cuts that land on the bus: the shapes of the metal that hold the pin label, or else those
    that one via level joins to a shape holding it."""
    shapes = {node for node in labelled if node[1] == metal}
    if not shapes:
        shapes = {neighbour for node in labelled for neighbour, step in graph.edges.get(node, [])
                  if step[0] == "via" and neighbour[0] == "core" and neighbour[1] == metal}
    found = []
    for level, side in ((metal - 1, graph.upper), (metal, graph.lower)):
        if 0 <= level < len(CUTS):
            found += [(level, i) for (cut_level, i), nodes in side.items()
                      if cut_level == level and shapes.intersection(nodes)]
    return sorted(set(found))


class Branch:
    """One branch on one net, traced on the shapes of that net alone."""

    def __init__(self, layout, name, current, kind, net):
        self.name, self.current, self.kind, self.net = name, current, kind, net
        self.points = pin_points(layout, net)
        whole = layout.zero_graph()
        starts = targets(whole, self.points)
        if not starts:
            raise TraceError(f"{layout.name}: pin label {net} is on no shape")
        self.whole = layout
        self.layout = layout.subset(whole, whole.search(starts))
        words = kind.split()
        self.bus_metal = None
        if words[0] == "bus":
            self.bus_metal = metal_number(words[1]) if len(words) > 1 else self.points[0][0]
        if self.bus_metal is not None:
            zero = self.layout.graph(0.0)
            self.bus = bus_cuts(zero, self.bus_metal, targets(zero, self.points))
        if not self.starts(self.layout.graph(0.0)):
            raise TraceError(f"{layout.name}: no source '{kind}' on net {net}")

    def starts(self, graph):
        """Every source as (description, start nodes, region where its current enters)."""
        if self.bus_metal is not None:
            found = []
            for level, i in self.bus:
                side = graph.upper if level == self.bus_metal - 1 else graph.lower
                nodes = [node for node in side.get((level, i), []) if node[0] == "core" and node[1] == self.bus_metal]
                centre = np.round(self.layout.centres[level][i], 2).tolist()
                found.append((f"{CUTS[level][0]} cut at {centre}", nodes, self.layout.cuts[level][[i]]))
            return found
        return terminal_sources(self.layout, self.whole, self.kind)

    def describe(self):
        count = len(self.starts(self.layout.graph(0.0)))
        words = self.kind.split()
        if self.bus_metal is not None:
            return f"{count} cuts on the {METALS[self.bus_metal - 1][0]} bus"
        if words[0] == "mos":
            return f"{count} MOS diffusion{'s' if count != 1 else ''} by gates of {words[1]} um or more"
        return f"{count} npn13G2 {self.kind}"

    def search(self, current):
        graph = self.layout.graph(current)
        return graph, graph.search(targets(graph, self.points))

    def missed(self, current):
        graph, came = self.search(current)
        return [source for source in self.starts(graph) if not any(node in came for node in source[1])]

    def limit(self):
        """Largest current that every source carries to the pin, to 0.1%, and the worst source."""
        missed = self.missed(1e-6)
        if missed:
            raise TraceError(f"{self.layout.name}: {self.name} on {self.net}: no path from {missed[0][0]}")
        low, high = 1e-6, 1000.0
        if not self.missed(high):
            return high, None
        while high / low > 1.001:
            middle = math.sqrt(low * high)
            if self.missed(middle):
                high = middle
            else:
                low = middle
        return low, self.missed(high)[0][0]

    def report(self):
        """Narrowest wire, fewest cuts per via level and the limit on the worst source's path."""
        low, worst = self.limit()
        if worst is None:
            return dict(limit=low, wire=None, cuts={}, source=None)
        graph, came = self.search(low)
        text, nodes, start = next(source for source in self.starts(graph) if source[0] == worst)
        node = next(node for node in nodes if node in came)
        path, steps = [node], []
        while came[node] is not None:
            node, step = came[node]
            path.append(node)
            steps.append(step)

        cuts, wires = {}, []
        for step in steps:
            if step[0] == "via":
                cuts[step[1]] = min(cuts.get(step[1], math.inf), step[2])
        for index, node in enumerate(path):
            if node[0] != "core":
                continue
            entry = self.region(graph, steps[index - 1]) if index else start
            leave = self.region(graph, steps[index]) if index < len(steps) else self.label_boxes(node[1])
            width = self.width(graph, node, entry, leave, low)
            wires.append((capacity(node[1], width), node[1], width))
        wire = min(wires) if wires else None
        limits = [count * CUTS[level][2] for level, count in cuts.items()] + ([wire[0]] if wire else [])
        return dict(limit=min(limits), wire=wire, cuts=cuts, source=worst)

    def region(self, graph, step):
        """Boxes where a step of the path meets a wire."""
        if step[0] == "via":
            level, _, bottom, top = step[1:]
            return self.layout.cuts[level][graph.members[(level, bottom, top)]]
        return np.array([np.ravel(self.layout.terminals[step[1]][2].bounding_box())])

    def label_boxes(self, metal):
        return np.array([[x - EPS, y - EPS, x + EPS, y + EPS] for m, (x, y) in self.points if m == metal])

    def width(self, graph, node, entry, leave, current):
        """Widest wire that the core's own shape holds between the path's entry and exit."""
        metal = node[1]
        core = graph.cores[metal][node[2]][0]
        shape = next(polygon for polygon in self.layout.metals[metal] if gdstk.inside([core.points[0]], polygon)[0])
        ends = [[gdstk.rectangle(box[:2], box[2:]) for box in boxes] for boxes in (entry, leave)]

        def joined(width):
            for _, outline in opened([shape], width):
                if all(any(gdstk.boolean(box, outline, "and", precision=PRECISION) for box in boxes)
                       for boxes in ends):
                    return True
            return False

        low = needed_width(metal, current)
        x0, y0, x1, y1 = bounds([shape])
        high = max(x1 - x0, y1 - y0) + 4 * EPS
        while high - low > 1e-4:
            middle = (low + high) / 2
            if joined(middle):
                low = middle
            else:
                high = middle
        return round(low - 2 * EPS, 3)


def check(layout, branches):
    """Rows of the table for one cell; a branch that can't be traced raises TraceError."""
    rows = []
    for name, current, kind, nets in branches:
        for net in nets:
            print(f"currents: tracing {layout.name} {name} on {net}", flush=True)
            branch = Branch(layout, name, current, kind, net)
            result = branch.report()
            result.update(cell=layout.name, name=name, net=net, current=current,
                          sources=branch.describe(), passed=not branch.missed(current))
            rows.append(result)
    return rows


def describe(row):
    wire = "none" if not row["wire"] else f"{METALS[row['wire'][1] - 1][0]} {row['wire'][2]:.2f} um"
    cuts = ", ".join(f"{CUTS[level][0]} {count:g}" for level, count in sorted(row["cuts"].items())) or "none"
    return wire, cuts


HEADER = """# Current density

This file is generated by layout/currents.py from {sources}. Run `make density` to write it again,
and do not edit it by hand.

Each branch is traced in the drawn GDS from every one of its sources to its pin label, and each
source must carry the whole branch current alone. A source is an npn13G2 terminal (the kit cell's
own pin shape, E on Metal2 and B and C on Metal1), a MOS source or drain diffusion beside a gate of
the stated width, or, for a bus, each via cut that lands on the bus. The path taken is the one whose
lowest rating is highest. A wire's width is that of the widest square that slides along its shape
from where the current enters to where it leaves. A landing pad between vias that overlap in plan
is not a wire, cuts that join the same two shapes count together, and a bar contact counts as the
square cuts that fit along it. Each row gives the worst source of its branch.

The ratings are the maximum DC currents of the SG13G2 Process Specification (Rev. 1.2, section
2.15 Maximum Current Densities, 11 years at 105 C). The gilbert currents are the design currents
of the puctapline architecture (section Drawn core), which the bias block sets as copies of the
100 uA reference at every corner. The dac's 0.5 mA bounds I1 at code 31, 0.485 mA in its dacwake
bench on the extracted dac at the fast corner (3.465 V, 85 C), and the reference adds 8 units to
the ground return.

"""


def write(results, target, sources):
    lines = [HEADER.format(sources=sources)]
    for cell in dict.fromkeys(row["cell"] for row in results):
        lines.append(f"## {cell}\n\n")
        lines.append("| Branch | Net | Sources | Current (mA) | Narrowest wire | Via cuts | Limit (mA) | Result |\n")
        lines.append("|---|---|---|---|---|---|---|---|\n")
        for row in results:
            if row["cell"] != cell:
                continue
            wire, cuts = describe(row)
            lines.append(f"| {row['name']} | {row['net']} | {row['sources']} | {row['current']:g} | {wire} | {cuts} | "
                         f"{row['limit']:.2f} | {'pass' if row['passed'] else 'fail'} |\n")
        lines.append("\n")
    Path(target).write_text("".join(lines).rstrip("\n") + "\n")


def load_branches(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        return {cell: [(entry["name"], float(entry["current"]), str(entry["source"]), list(entry["nets"]))
                       for entry in entries] for cell, entries in table.items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TraceError(f"branch table {path}: {error!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="current density of drawn cells against the kit's ratings")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--branches", help="TOML table of branches in place of the built-in one")
    arguments = parser.parse_args(argv)
    results = []
    try:
        table = load_branches(arguments.branches) if arguments.branches else BRANCHES
        for path in arguments.gds:
            layout = Layout.read(path)
            if layout.name not in table:
                raise TraceError(f"{path}: no branches for cell {layout.name}")
            results += check(layout, table[layout.name])
    except TraceError as error:
        print(f"currents: {error}", file=sys.stderr)
        return 2
    write(results, arguments.out, ", ".join(arguments.gds))
    failed = [row for row in results if not row["passed"]]
    for row in results:
        wire, cuts = describe(row)
        print(f"currents: {row['cell']} {row['name']} {row['net']}: {row['current']:g} mA, {wire}, {cuts}, "
              f"limit {row['limit']:.2f} mA, {'pass' if row['passed'] else 'FAIL'}")
    print(f"currents: wrote {arguments.out}, {len(failed)} of {len(results)} branches over their limit")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
