# ----------------------------------------------------------------------------
# route.py: fills the li1 and met1 rows of a stick placement
# ----------------------------------------------------------------------------

import argparse
import bisect
import re
import sys
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from pysat.card import ITotalizer
from pysat.solvers import Solver

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxa import platform  # noqa: E402
from boxa import template as t  # noqa: E402
from boxa.geometry import connected  # noqa: E402
from boxa.layout import Drawing, convert, load_table  # noqa: E402
from boxa.stick import StickError, read  # noqa: E402
from boxa.wiring import RUN_Y  # noqa: E402

SUPPLIES = ("VPWR", "VGND")
LAYERS = ("li1", "met1", "poly", "mcon", "polycont")


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Via:
    cut:     float          # mcon side
    pad:     tuple          # met1 pad, width and height
    width:   float          # least met1 width, of the stub that leaves the via
    spacing: float          # least met1 spacing
    tracks:  tuple          # met1 track heights between the rails


def router_via(tlef=None, tracks=None):
    """The router's li1-to-met1 via, met1 rules and met1 tracks, read from the platform."""
    try:
        shapes = platform.via(tlef)
        rules = platform.layer_rules(tlef, "met1")
        heights = platform.row_track_heights(t.HEIGHT, "met1", tracks)
    except platform.PlatformError as error:
        raise RouteError(f"cannot read the router's via and tracks: {error}") from None
    for layer in ("mcon", "met1"):
        if len(shapes.get(layer, [])) != 1:
            raise RouteError(f"the router's via has {len(shapes.get(layer, []))} {layer} shapes, not one")
    (x0, y0, x1, y1), = shapes["mcon"]
    (a0, b0, a1, b1), = shapes["met1"]
    if abs((x1 - x0) - (y1 - y0)) > 1e-9:
        raise RouteError("the router's via has a cut that is not square")
    if not heights:
        raise RouteError("the platform gives no met1 track between the rails")
    return Via(round(x1 - x0, 3), (round(a1 - a0, 3), round(b1 - b0, 3)), rules.width, rules.spacing,
               tuple(heights))


@dataclass
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str
    when: int            # literal that holds exactly when the shape is drawn; None for the placement's own
    nodes: tuple = ()
    index: int = 0

    def gap(self, other):
        return max(other.x0 - self.x1, self.x0 - other.x1, other.y0 - self.y1, self.y0 - other.y1, 0.0)

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1


def rect(layer, x, y, width, height, net, when, nodes=()):
    return Shape(layer, t.snap(x - width / 2), t.snap(y - height / 2), t.snap(x + width / 2), t.snap(y + height / 2),
                 net, when, tuple(nodes))


# ----------------------------------------------------------------------------
# Fixed part of the placement
# ----------------------------------------------------------------------------

def blank(stick):
    """The placement with every li and m1 row emptied, as the converter would draw it."""
    saved = {}
    for row in stick.tracks + stick.metal:
        saved[id(row)] = [token.text for token in row.tokens]
        for token in row.tokens:
            token.text = "."
    return saved


def restore(stick, saved):
    for row in stick.tracks + stick.metal:
        for token, text in zip(row.tokens, saved[id(row)]):
            token.text = text


def fixed_drawing(stick, table):
    saved = blank(stick)
    try:
        drawing = Drawing(stick, table)
        drawing.diffusion("p")
        drawing.diffusion("n")
        drawing.tracks()
        drawing.runs()
        drawing.poly_rows()
        drawing.joins()
        drawing.poly()
        drawing.template()
    finally:
        restore(stick, saved)
    return drawing


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class Router:
    def __init__(self, stick, table, nets=None, tidy=True):
        self.stick = stick
        self.tidy = tidy
        self.table = table
        self.drawing = fixed_drawing(stick, table)
        self.grid = self.drawing.grid
        self.nets = sorted(nets or (stick.nets - set(SUPPLIES) - {"VPB", "VNB"}))
        self.count = 0
        self.vars = {}
        self.clauses = []
        self.shapes = []
        self.links = defaultdict(list)   # node -> [(other node, net, literal that activates the link or None)]
        self.terminals = defaultdict(set)
        self.fixed_net = {}
        self.forms = {}
        self.conjunctions = {}
        self.held = {}
        self.solver = None
        self.refused = []
        self.added = 0
        self.chosen = {}
        self.via = None
        self.pins = [port for port in table["ports"] if port not in SUPPLIES + ("VPB", "VNB")]
        self._rows()
        self._variables()
        self._fixed_nodes()
        self._shapes()

    def new(self):
        self.count += 1
        return self.count

    # Wiring rows and their heights
    def _rows(self):
        drawing = self.drawing
        self.tracks = list(self.stick.tracks)
        self.metal = list(self.stick.metal)
        self.track_y = {id(row): drawing.track_y[id(row)] for row in self.tracks}
        self.metal_y = {}
        for row in self.metal:
            attached = row.attached
            self.metal_y[id(row)] = t.METAL_Y[attached.kind] if attached.kind in ("p", "n") \
                else drawing.track_y[id(attached)]

    def given(self, row, number):
        text, _ = self.drawing.entries(row)[number]
        return text

    # One variable per row, position, net and form
    def _variables(self):
        for row in self.tracks:
            for number, position in enumerate(self.grid):
                options = []
                for net in self.nets:
                    options.append(("li", net))
                    if self.owners(number, net):
                        options.append(("pad", net))
                self._choose(("li", row.line, number), options, self.given(row, number))
        for row in self.metal:
            attached = row.attached
            for number, position in enumerate(self.grid):
                options = []
                for net in self.nets:
                    options.append(("strap", net))
                    if attached.kind in ("p", "n"):
                        text, _ = self.drawing.entries(attached)[number]
                        if position.slot and text == net:
                            options.append(("mcon", net))
                    else:
                        options.append(("mcon", net))
                self._choose(("m1", row.line, number), options, self.given(row, number))

    def _choose(self, node, options, text):
        literals = []
        for form, net in options:
            variable = self.new()
            self.vars[(node, form, net)] = variable
            self.forms[variable] = (node, form, net)
            literals.append(variable)
        for first in range(len(literals)):
            for second in range(first + 1, len(literals)):
                self.clauses.append([-literals[first], -literals[second]])
        for net in sorted({net for _, net in options}):
            forms = [self.vars[(node, form, other)] for form, other in options if other == net]
            held = self.new()
            self.held[(node, net)] = held
            self.clauses.append([-held] + forms)
            for form in forms:
                self.clauses.append([held, -form])
        if text == ".":
            return
        form = "pad" if text.startswith("*") else "mcon" if text.startswith("@") else None
        net = text.lstrip("*@")
        if form is None:
            form = "li" if node[0] == "li" else "strap"
        key = (node, form, net)
        if key not in self.vars:
            raise RouteError(f"given entry {text} at {node} is not one the router can draw")
        self.clauses.append([self.vars[key]])

    def owners(self, number, net):
        """Unsplit gate columns of the net that a contact at this position would sit on or tie to."""
        position = self.grid[number]
        if not position.slot:
            return [position] if self.unsplit(position) and net in self.gate_nets(position) else []
        found = []
        for step in (-1, 1):
            if 0 <= number + step < len(self.grid):
                neighbour = self.grid[number + step]
                if not neighbour.slot and self.unsplit(neighbour) and net in self.gate_nets(neighbour):
                    found.append(neighbour)
        if position.side:
            found = [owner for owner in found if (owner.x < position.x) == (position.side == 1)]
        return found

    def gate_nets(self, position):
        p_net, n_net, _ = self.drawing.gates[position.index]
        return {p_net, n_net}

    def unsplit(self, position):
        p_net, n_net, _ = self.drawing.gates[position.index]
        return p_net == n_net

    def var(self, node, form, net):
        return self.vars.get((node, form, net))

    def any_li(self, node, net):
        return [self.held[(node, net)]] if (node, net) in self.held else []

    any_m1 = any_li

    def both(self, first, second):
        """Literal of two literals together; None stands for true."""
        if first is None or second is None:
            return second if first is None else first
        key = tuple(sorted((first, second)))
        if key not in self.conjunctions:
            value = self.new()
            self.conjunctions[key] = value
            self.clauses.append([-value, first])
            self.clauses.append([-value, second])
            self.clauses.append([value, -first, -second])
        return self.conjunctions[key]

    # ------------------------------------------------------------------------
    # Fixed nodes: contact strips, contacts of po rows, poly pieces
    # ------------------------------------------------------------------------

    def _fixed_nodes(self):
        drawing = self.drawing
        for kind in ("p", "n"):
            for number, (text, _) in enumerate(drawing.entries(getattr(self.stick, kind))):
                if self.grid[number].slot and text not in (".",) and not text.startswith("~") \
                        and text not in SUPPLIES:
                    node = ("strip", kind, number)
                    self.fixed_net[node] = text
                    self.terminals[text].add(node)

        # Contacts in po rows and the poly pieces they sit on
        poly = [item for item in drawing.boxes if item.layer == "poly"]
        piece = connected(poly, lambda a, b: a.net == b.net and drawing.touch(a, b))
        self.piece_of_column = defaultdict(set)
        for number, item in enumerate(poly):
            if item.part == "gate":
                column = drawing.column_at(item)
                self.piece_of_column[column].add(piece[number])
                node = ("poly", piece[number])
                self.fixed_net[node] = item.net
                self.terminals[item.net].add(node)
        self.po_pads = {}
        for row in self.stick.poly:
            for number, (text, _) in enumerate(drawing.entries(row)):
                if text.startswith("*"):
                    position = self.grid[number]
                    y = drawing.pad_y[(id(row), position.index, position.side)]
                    node = ("popad", row.line, number)
                    net = text[1:]
                    self.fixed_net[node] = net
                    self.terminals[net].add(node)
                    self.po_pads[node] = y
                    pad_poly = next(index for index, item in enumerate(poly)
                                    if item.part == "pad" and abs((item.x0 + item.x1) / 2 - position.x) < 1e-6
                                    and abs((item.y0 + item.y1) / 2 - y) < 1e-6)
                    self.link(node, ("poly", piece[pad_poly]), net, None)

        # Gates that no po contact reaches need a contact on a track
        contacted = {self.po_piece(node) for node in self.po_pads}
        for position in self.grid:
            if position.slot:
                continue
            for item_piece in self.piece_of_column[position.index]:
                if item_piece in contacted:
                    continue
                net = self.fixed_net[("poly", item_piece)]
                options = []
                for row in self.tracks:
                    for number, other in enumerate(self.grid):
                        if position in self.owners(number, net):
                            value = self.var(("li", row.line, number), "pad", net)
                            if value:
                                options.append(value)
                if not options:
                    raise RouteError(f"gate {net} of column {position.index} has no place for a contact")
                self.clauses.append(options)

    def po_piece(self, node):
        for other, _, _ in self.links[node]:
            if other[0] == "poly":
                return other[1]
        return None

    def link(self, a, b, net, literal):
        self.links[a].append((b, net, literal))
        self.links[b].append((a, net, literal))

    # ------------------------------------------------------------------------
    # Shapes of every choice and every join
    # ------------------------------------------------------------------------

    def _shapes(self):
        drawing = self.drawing
        for item in drawing.boxes:
            if item.layer in LAYERS or item.layer == "diff":
                net = item.net if item.layer != "diff" else "diff:" + item.net
                self.shapes.append(Shape(item.layer, item.x0, item.y0, item.x1, item.y1, net, None))

        half = t.LI_WIDTH / 2
        for row in self.tracks:
            y = self.track_y[id(row)]
            for number, position in enumerate(self.grid):
                node = ("li", row.line, number)
                for net in self.nets:
                    plain = self.var(node, "li", net)
                    self.shapes.append(rect("li1", position.x, y, t.LI_WIDTH, t.LI_WIDTH, net, plain, [node]))
                    pad = self.var(node, "pad", net)
                    if pad:
                        self.shapes.append(rect("poly", position.x, y, t.PAD[0], t.PAD[1], net, pad, [node]))
                        owners = self.owners(number, net)
                        if position.slot:
                            xs = [owner.x for owner in owners] + [position.x]
                            self.shapes.append(Shape("poly", t.snap(min(xs) - t.GATE_LENGTH / 2),
                                                     t.snap(y - t.PAD[1] / 2), t.snap(max(xs) + t.GATE_LENGTH / 2),
                                                     t.snap(y + t.PAD[1] / 2), net, pad, (node,)))
                        self.shapes.append(rect("polycont", position.x, y, t.LICON, t.LICON, net, pad, [node]))
                        self.shapes.append(rect("li1", position.x, y, t.LICON + 2 * t.LI_END, t.LI_WIDTH, net,
                                                pad, [node]))
                        for owner in owners:
                            for item_piece in self.piece_of_column[owner.index]:
                                self.link(node, ("poly", item_piece), net, pad)

                    # join to the next position along the track
                    if number + 1 < len(self.grid):
                        after = ("li", row.line, number + 1)
                        other = self.grid[number + 1]
                        when = self.both(self.held[(node, net)], self.held[(after, net)])
                        self.shapes.append(Shape("li1", t.snap(position.x - half), t.snap(y - half),
                                                 t.snap(other.x + half), t.snap(y + half), net, when, (node, after)))
                        self.link(node, after, net, None)

        self._vertical()
        self._metal()

    def stack_items(self, number):
        """li1-bearing layers at one position, top to bottom, as (node, fixed net or None, top, bottom)."""
        drawing = self.drawing
        position = self.grid[number]
        items = []
        for kind, row in drawing.layers:
            if kind in ("p", "n"):
                node = ("strip", kind, number)
                if node in self.fixed_net:
                    _, low, high = drawing.strips[(kind, position.x)]
                    items.append((node, self.fixed_net[node], high, low))
            elif kind == "li":
                y = self.track_y[id(row)]
                items.append((("li", row.line, number), None, t.snap(y + t.LI_WIDTH / 2), t.snap(y - t.LI_WIDTH / 2)))
            elif kind == "po":
                node = ("popad", row.line, number)
                if node in self.po_pads:
                    y = self.po_pads[node]
                    items.append((node, self.fixed_net[node], t.snap(y + t.LI_WIDTH / 2), t.snap(y - t.LI_WIDTH / 2)))
            elif kind in RUN_Y:
                raise RouteError("the router draws no pl or nl row")
        return items

    def _vertical(self):
        half = t.LI_WIDTH / 2
        for number, position in enumerate(self.grid):
            items = self.stack_items(number)
            for (upper, upper_net, _, upper_low), (lower, lower_net, lower_top, _) in zip(items, items[1:]):
                if upper_net is not None and lower_net is not None:
                    continue
                for net in self.nets:
                    if upper_net is not None and upper_net != net or lower_net is not None and lower_net != net:
                        continue
                    up = None if upper_net else self.held[(upper, net)]
                    down = None if lower_net else self.held[(lower, net)]
                    self.shapes.append(Shape("li1", t.snap(position.x - half), lower_top, t.snap(position.x + half),
                                             upper_low, net, self.both(up, down), (upper, lower)))
                    self.link(upper, lower, net, None)

    def _metal(self):
        half = t.STRAP / 2
        previous = None
        for row in self.metal:
            y = self.metal_y[id(row)]
            attached = row.attached
            for number, position in enumerate(self.grid):
                node = ("m1", row.line, number)
                for net in self.nets:
                    strap = self.var(node, "strap", net)
                    self.shapes.append(rect("met1", position.x, y, t.STRAP, t.STRAP, net, strap, [node]))
                    mcon = self.var(node, "mcon", net)
                    if mcon:
                        self.shapes.append(rect("met1", position.x, y, t.MCON_PAD[0], t.MCON_PAD[1], net, mcon,
                                                [node]))
                        self.shapes.append(rect("mcon", position.x, y, t.LICON, t.LICON, net, mcon, [node]))
                        if attached.kind in ("p", "n"):
                            self.link(node, ("strip", attached.kind, number), net, mcon)
                        else:
                            below = ("li", attached.line, number)
                            self.clauses.append([-mcon] + self.any_li(below, net))
                            self.link(node, below, net, mcon)
                    held = self.held[(node, net)]
                    if number + 1 < len(self.grid):
                        after = ("m1", row.line, number + 1)
                        other = self.grid[number + 1]
                        self.shapes.append(Shape("met1", position.x, t.snap(y - half), other.x, t.snap(y + half), net,
                                                 self.both(held, self.held[(after, net)]), (node, after)))
                        self.link(node, after, net, None)
                    if previous is not None:
                        upper = ("m1", previous[0].line, number)
                        self.shapes.append(Shape("met1", t.snap(position.x - half), y, t.snap(position.x + half),
                                                 previous[1], net, self.both(held, self.held[(upper, net)]),
                                                 (node, upper)))
                        self.link(node, upper, net, None)
            previous = (row, y)

    # ------------------------------------------------------------------------
    # Spacing
    # ------------------------------------------------------------------------

    def spacing(self):
        by_layer = defaultdict(list)
        for index, shape in enumerate(self.shapes):
            shape.index = index
        for shape in self.shapes:
            by_layer[shape.layer].append(shape)
        self.sorted = {}
        for layer, shapes in by_layer.items():
            shapes.sort(key=lambda shape: (shape.x0, shape.index))
            self.sorted[layer] = (shapes, [shape.x0 for shape in shapes],
                                  max((shape.x1 - shape.x0 for shape in shapes), default=0.0))
        for layer in LAYERS:
            self._pairs(by_layer[layer], layer, t.SPACING[layer], same=True)
        p_diff = Shape("diff", 0, 0, 0, 0, "diff:p", None)
        for pad in by_layer["polycont"]:
            for diff in self.near("diff", pad, t.PAD_TO_PDIFF):
                need = t.PAD_TO_PDIFF if diff.net == p_diff.net else t.PAD_TO_NDIFF
                if pad.when and pad.gap(diff) < need - 1e-9:
                    self.clauses.append([-pad.when])
        for item in by_layer["poly"]:
            if item.when is None:
                continue
            for diff in self.near("diff", item, t.POLY_TO_DIFF):
                if item.gap(diff) < t.POLY_TO_DIFF - 1e-9:
                    self.clauses.append([-item.when])

    def near(self, layer, shape, distance):
        if layer not in self.sorted:
            return []
        shapes, starts, widest = self.sorted[layer]
        low = bisect.bisect_left(starts, shape.x0 - widest - distance)
        found = []
        for index in range(low, len(shapes)):
            other = shapes[index]
            if other.x0 > shape.x1 + distance:
                break
            if other.x1 >= shape.x0 - distance:
                found.append(other)
        return found

    def _pairs(self, shapes, layer, need, same=False):
        for a in shapes:
            for b in self.near(layer, a, need):
                if b.index <= a.index or (a.when is None and b.when is None):
                    continue
                if a.gap(b) >= need - 1e-9 or a.net == b.net and a.touches(b):
                    continue
                # at one position another net is excluded anyway, and so is another form of the same net
                if set(a.nodes) & set(b.nodes) and (a.net != b.net or len(a.nodes) == 1 and len(b.nodes) == 1):
                    continue
                clause = sorted({-value for value in (a.when, b.when) if value is not None})
                if a.net == b.net:
                    # one net: fine where a third shape of the net fills the gap between them
                    xs = sorted((a.x0, a.x1, b.x0, b.x1))[1:3]
                    ys = sorted((a.y0, a.y1, b.y0, b.y1))[1:3]
                    bridges = [shape for shape in self.near(layer, a, need)
                               if shape.net == a.net and shape is not a and shape is not b
                               and shape.x0 <= xs[0] + 1e-9 and shape.x1 >= xs[1] - 1e-9
                               and shape.y0 <= ys[0] + 1e-9 and shape.y1 >= ys[1] - 1e-9]
                    if any(shape.when is None for shape in bridges):
                        continue
                    clause += [shape.when for shape in bridges]
                self.clauses.append(clause)

    # ------------------------------------------------------------------------
    # Pin landings
    # ------------------------------------------------------------------------

    def landing_sites(self, net):
        """(x, y, literal of the net's li1 there or None) where the router's via could land on the pin."""
        sites = []
        for node, fixed in self.fixed_net.items():
            if fixed != net or node[0] not in ("strip", "popad"):
                continue
            position = self.grid[node[2]]
            if node[0] == "popad":
                sites.append((position.x, self.po_pads[node], None))
                continue
            _, low, high = self.drawing.strips[(node[1], position.x)]
            for y in [(low + high) / 2] + list(self.via.tracks):
                if low + t.LICON / 2 <= y + 1e-9 and y <= high - t.LICON / 2 + 1e-9:
                    sites.append((position.x, t.snap(y), None))
        for row, y in [(row, self.track_y[id(row)]) for row in self.tracks]:
            for number, position in enumerate(self.grid):
                sites.append((position.x, y, self.held[(("li", row.line, number), net)]))
        return sites

    def blockers(self, area, net, layer, distance):
        """Literals of the shapes of other nets within a distance of an area; False if a fixed one is."""
        found = []
        for shape in self.near(layer, area, distance):
            if shape.net == net or area.gap(shape) >= distance - 1e-9:
                continue
            if shape.when is None:
                return False
            found.append(shape.when)
        return sorted(set(found))

    def pin_landings(self, pins, via):
        """Each pin keeps a free landing for the router's via: its li1 under the cut, no met1 of another
        net within the met1 spacing of the pad, no mcon within the mcon spacing of the cut, and room for a
        met1 stub of three least widths that leaves the via in some direction."""
        pad_width, pad_height = via.pad
        stub = 3 * via.width
        for net in pins:
            choices = []
            for x, y, literal in self.landing_sites(net):
                pad = rect("met1", x, y, pad_width, pad_height, None, None)
                cut = rect("mcon", x, y, via.cut, via.cut, None, None)
                near_pad = self.blockers(pad, net, "met1", via.spacing)
                near_cut = self.blockers(cut, net, "mcon", t.SPACING["mcon"])
                if near_pad is False or near_cut is False:
                    continue
                ways = []
                for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    half = via.width / 2
                    wire = Shape("met1", t.snap(min(x, x + dx * stub) - (half if dy else 0)),
                                 t.snap(min(y, y + dy * stub) - (half if dx else 0)),
                                 t.snap(max(x, x + dx * stub) + (half if dy else 0)),
                                 t.snap(max(y, y + dy * stub) + (half if dx else 0)), None, None)
                    near_wire = self.blockers(wire, net, "met1", via.spacing)
                    if near_wire is False:
                        continue
                    way = self.new()
                    self.clauses.extend([-way, -value] for value in near_wire)
                    ways.append(way)
                if not ways:
                    continue
                choice = self.new()
                self.clauses.append([-choice] + ways)
                self.clauses.extend([-choice, -value] for value in near_pad + near_cut)
                if literal is not None:
                    self.clauses.append([-choice, literal])
                choices.append(choice)
            if not choices:
                raise RouteError(f"pin {net} has no place where the router's via could land")
            self.clauses.append(choices)

    # ------------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------------

    def active(self, node, other, net, literal):
        """Literal under which the link from node to other carries the net, given node holds the net."""
        if other in self.fixed_net:
            return literal
        if literal is not None and node[0] == "li" and other[0] == "m1":
            return literal
        held = self.held.get((other, net))
        if held is None:
            return False
        return self.both(held, literal) if literal is not None else held

    def degrees(self):
        """Every wire of a net links to another of it, and so does every fixed node of a net with two or more
        fixed nodes. A tidy search also asks two links of every wire, which settles
        far sooner, though it misses a wiring that needs a stub to fill a notch."""
        counts = defaultdict(int)
        for node, net in self.fixed_net.items():
            counts[net] += 1
        for (node, net), held in self.held.items():
            links = [self.active(node, other, net, literal) for other, link_net, literal in self.links[node]
                     if link_net == net]
            if counts[net] < 2:
                # a net with one contact takes no met1, which would join nothing, and li1 only as its
                # pin, so only where it is a port
                if node[0] == "m1" or net not in self.pins:
                    for form in ("li", "strap", "mcon"):
                        if (node, form, net) in self.vars:
                            self.clauses.append([-self.vars[(node, form, net)]])
                elif not any(value is None for value in links):
                    self.clauses.append([-held] + sorted({value for value in links if value}))
                continue
            if any(value is None for value in links):
                continue
            links = [value for value in links if value]
            distinct = sorted(set(links))
            self.clauses.append([-held] + distinct)
            if not self.tidy:
                continue
            for value in distinct:
                if links.count(value) == 1:
                    self.clauses.append([-held] + [other for other in distinct if other != value])
        for node, net in self.fixed_net.items():
            if counts[net] < 2:
                continue
            links = [self.active(node, other, net, literal) for other, link_net, literal in self.links[node]
                     if link_net == net]
            if any(value is None for value in links):
                continue
            self.clauses.append(sorted({value for value in links if value}))

    def solve(self, limit=2000, most=None, extra=(), conflicts=None):
        """A wiring of every net, with at most the given number of entries; None if there is none."""
        if self.solver is None:
            self.spacing()
            self.degrees()
            if self.via is not None:
                self.pin_landings(self.pins, self.via)
            self.solver = Solver(name="glucose4", bootstrap_with=self.clauses)
            self.solver.set_phases([-value for value in range(1, self.count + 1)])
            self.total = None
        solver = self.solver
        for clause in extra[self.added:]:
            solver.add_clause(clause)
        self.added = len(extra)
        assumptions = []
        if most is not None and most < len(self.forms):
            # the counter goes in only when a bound is asked, because it slows the first search
            if self.total is None:
                self.total = ITotalizer(lits=sorted(self.forms), ubound=len(self.forms), top_id=self.count)
                for clause in self.total.cnf.clauses:
                    solver.add_clause(clause)
            assumptions = [-self.total.rhs[most]]
        cuts = 0
        for _ in range(limit):
            if conflicts is None:
                found = solver.solve(assumptions=assumptions)
            else:
                solver.conf_budget(conflicts)
                found = solver.solve_limited(assumptions=assumptions)
                if found is None:
                    raise RouteError(f"no answer within {conflicts} conflicts")
            if not found:
                return None, cuts
            model = set(value for value in solver.get_model() if value > 0)
            chosen = {self.forms[value][0]: self.forms[value] for value in model if value in self.forms}
            new = self.cuts(chosen, model)
            if not new:
                return chosen, cuts
            for clause in new:
                solver.add_clause(clause)
            cuts += len(new)
        raise RouteError(f"no routing settled within {limit} rounds of connection cuts")

    def cuts(self, chosen, model):
        clauses = []
        for net in self.nets:
            nodes = {node for node, (_, form, chosen_net) in chosen.items() if chosen_net == net}
            nodes |= {node for node, fixed in self.fixed_net.items() if fixed == net}
            if not nodes:
                continue

            # components of the net as drawn
            seen, parts = set(), []
            for start in sorted(nodes):
                if start in seen:
                    continue
                part, stack = {start}, [start]
                seen.add(start)
                while stack:
                    node = stack.pop()
                    for other, link_net, literal in self.links[node]:
                        if link_net != net or other not in nodes or other in seen:
                            continue
                        if literal is not None and literal not in model:
                            continue
                        seen.add(other)
                        part.add(other)
                        stack.append(other)
                parts.append(part)
            if len(parts) == 1:
                continue
            # parts with contacts must meet only when the contacts are split among them; a loose
            # part beside the one that holds every contact must grow or go
            contacted = sum(1 for part in parts if any(node in self.fixed_net for node in part))
            for part in parts:
                exits = set()
                for node in sorted(part):
                    for other, link_net, literal in self.links[node]:
                        if link_net != net or other in part:
                            continue
                        if other in self.fixed_net:
                            if literal is not None:
                                exits.add(literal)
                            continue
                        # a link is taken by its literal or, once that holds, by the other end
                        # taking the net
                        taken = literal is not None and literal not in model
                        exits.update([literal] if taken else self.any_li(other, net))
                if any(node in self.fixed_net for node in part):
                    if contacted > 1:
                        clauses.append(sorted(exits))
                else:
                    own = sorted(-value for value in model if value in self.forms and self.forms[value][0] in part
                                 and self.forms[value][2] == net)
                    clauses.append(sorted(exits) + own)
        return clauses


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def render(stick, drawing, chosen, header):
    """The placement with its wiring rows filled, every row of the grid aligned in columns."""
    lines = stick.path.read_text().splitlines()
    wiring = {row.line: row for row in stick.tracks + stick.metal}
    skip = 3 if len(lines) > 2 and lines[0].startswith("# ---") and lines[2].startswith("# ---") else 0
    grid = drawing.grid
    rows = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] not in ("p", "n", "li", "po", "pl", "nl", "m1", "pw", "nw", "pt", "sp"):
            continue
        texts = words[1:]
        if number in wiring:
            row = wiring[number]
            kind = "li" if row.kind == "li" else "m1"
            texts = []
            for index in range(len(row.tokens)):
                parts = []
                for place, position in enumerate(grid):
                    if position.index != index:
                        continue
                    entry = chosen.get((kind, row.line, place))
                    parts.append("." if entry is None else {"pad": "*", "mcon": "@"}.get(entry[1], "") + entry[2])
                texts.append(parts[0] if len(parts) == 1 else "." if parts == [".", "."] else "|".join(parts))
        rows[number] = (words[0], texts)
    count = len(next(iter(rows.values()))[1])
    widths = [max(len(texts[index]) for _, texts in rows.values()) for index in range(count)]
    out = list(header)
    for number, line in enumerate(lines, 1):
        if number <= skip:
            continue
        if number in rows:
            kind, texts = rows[number]
            out.append(f"{kind:<4} " + " ".join(f"{text:<{width}}" for text, width in zip(texts, widths)).rstrip())
        elif line.startswith("#") and line[1:].split() == [str(index) for index in range(len(widths))]:
            out.append("#    " + " ".join(f"{index:<{width}}" for index, width in enumerate(widths)).rstrip())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def wiring_rows(router, routed):
    """The li and m1 rows of a routed stick, each with the placement row it was written from."""
    rows = routed.tracks + routed.metal
    return list(zip(rows, router.stick.tracks + router.stick.metal))


def grid_place(rows, line, column):
    """(row, grid index) of the entry at a line and column of a routed stick, or None."""
    for row, _ in rows:
        if row.line == line:
            index = next((number for number, token in enumerate(row.tokens) if token.column == column), None)
            return None if index is None else (row, index)
    return None


def node_kind(row):
    return "li" if row.kind == "li" else "m1"


def refusal(router, path, error):
    """Clause against the wiring entries near those that the converter refused."""
    rows = wiring_rows(router, read(path, router.table["ports"]))
    named = [(int(line), int(column)) for line, column in re.findall(r"\(line (\d+), column (\d+)\)", error.message)]
    places = [place for place in (grid_place(rows, line, column) for line, column in [(error.line, error.column)] + named)
              if place is not None]
    if not places:
        raise RouteError(f"the converter refused the placement itself: {error}")
    order = {row.line: number for number, (row, _) in enumerate(rows)}
    clause = set()
    for refused, index in places:
        for row, original in rows:
            if abs(order[row.line] - order[refused.line]) > 2:
                continue
            for number, position in enumerate(router.grid):
                if abs(position.index - index) > 2:
                    continue
                entry = router.chosen.get((node_kind(row), original.line, number))
                if entry is not None:
                    clause.add(-router.vars[entry])
    if not clause:
        raise RouteError(f"the converter refused an empty stretch of wiring: {error}")
    return sorted(clause)


def prune(router, stick, chosen, header, out, table):
    """Writes the wiring and drops, one at a time, every entry that the converter finds joining
    nothing; returns the stick text the converter accepts, or raises its other refusals."""
    while True:
        text = render(stick, router.drawing, chosen, header)
        Path(out).write_text(text)
        try:
            convert(out, table)
            return text
        except StickError as error:
            if "joins nothing" not in error.message:
                raise
            net = error.message.split(" of ", 1)[1].split(" ", 1)[0]
            place = entry_at(router, out, error.line, error.column, net)
            if place is None:
                raise
            del chosen[place]


def entry_at(router, path, line, column, net):
    """Wiring node of the net's entry at a line and column of a routed stick."""
    rows = wiring_rows(router, read(path, router.table["ports"]))
    place = grid_place(rows, line, column)
    if place is None:
        return None
    row, index = place
    original = dict((id(routed), original) for routed, original in rows)[id(row)]
    for number, position in enumerate(router.grid):
        if position.index != index:
            continue
        entry = router.chosen.get((node_kind(row), original.line, number))
        if entry is not None and entry[2] == net:
            return (node_kind(row), original.line, number)
    return None


def route(cell, placement, out, most=None, rounds=200, tidy=True, limit=2000, shrink=40, shrink_limit=200,
          shrink_conflicts=200000, via=None):
    """Routes a placement into a stick the converter accepts, then asks for fewer entries while it can;
    returns the router, or None if no routing exists."""
    table = load_table(cell)
    stick = read(placement, table["ports"])
    router = Router(stick, table, tidy=tidy)
    router.via = via
    rule = "# " + "-" * 76
    header = [rule, f"# {Path(out).name}: layout grid of {cell}, wired by tools/route.py", rule, "",
              f"# Generated from {Path(placement).name} by tools/route.py, which filled its li and m1 rows;",
              "# edit the placement and route it again rather than this file."]
    extra, best, tries = [], None, 0
    router.cut_count = 0
    for _ in range(rounds):
        # a shrinking step that does not settle in its own count of rounds ends the search
        try:
            if best is None:
                chosen, cuts = router.solve(limit=limit, most=most, extra=extra)
            else:
                chosen, cuts = router.solve(limit=shrink_limit, most=most, extra=extra, conflicts=shrink_conflicts)
        except RouteError:
            if best is None:
                raise
            break
        router.cut_count += cuts
        if chosen is None:
            break
        router.chosen = chosen
        try:
            text = prune(router, stick, chosen, header, out, table)
        except StickError as error:
            extra.append(refusal(router, out, error))
            router.refused.append(str(error))
            continue
        best = (chosen, text)
        tries += 1
        if tries > shrink:
            break
        most = len(chosen) - 1
    else:
        if best is None:
            raise RouteError(f"the converter still refused the wiring after {rounds} rounds")
    if best is None:
        for message in router.refused:
            print(f"refused: {message}", file=sys.stderr)
        return None
    router.chosen, text = best
    Path(out).write_text(text)
    return router


def main(argv):
    parser = argparse.ArgumentParser(prog="python tools/route.py")
    parser.add_argument("cell")
    parser.add_argument("placement")
    parser.add_argument("--out", required=True)
    parser.add_argument("--most", type=int, help="most wiring entries allowed")
    parser.add_argument("--tlef", help="technology LEF of the platform (FLOW_HOME's sky130hd)")
    parser.add_argument("--tracks", help="make_tracks.tcl of the platform (FLOW_HOME's sky130hd)")
    parser.add_argument("--complete", action="store_true",
                        help="allow stubs; slower, but finds every wiring the tidy search misses")
    parser.add_argument("--rounds", type=int, default=2000, help="most rounds of connection cuts")
    parser.add_argument("--shrink", type=int, default=40,
                        help="most wirings with fewer entries to look for after the first; 0 keeps the first")
    args = parser.parse_args(argv)
    if args.shrink < 0:
        print("error: --shrink must be 0 or more", file=sys.stderr)
        return 1

    began = time.monotonic()
    try:
        via = router_via(args.tlef, args.tracks)
        router = route(args.cell, args.placement, args.out, args.most, tidy=not args.complete,
                       limit=args.rounds, shrink=args.shrink, via=via)
    except (StickError, RouteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if router is None:
        print(f"{args.placement}: no routing exists in these rows", file=sys.stderr)
        return 2
    print(f"{args.out}: {len(router.chosen)} entries, {router.cut_count} connection cuts, "
          f"{len(router.refused)} wirings refused by the converter, {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
