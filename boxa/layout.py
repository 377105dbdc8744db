# ----------------------------------------------------------------------------
# layout.py: stick grid to GDS on the hd template
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from collections import defaultdict, deque
from dataclasses import dataclass
from pathlib import Path

import gdstk

from boxa.geometry import connected
from boxa.poly import PolyMixin
from boxa.stick import StickError, Token, read
from boxa.template import (
    BREAK, Box, DIFF_END, DIFF_SIDE, EDGE_SLOT, GATE_LENGTH, GRID, HEIGHT, IMPLANT_ENCLOSE, LAYERS, LICON,
    HOLE_AREA, LI_END, LI_WIDTH, METAL_Y, NPC_BAND, NPC_ENCLOSE, NPC_WIDTH, N_BOTTOM, N_CONTACT_Y, N_WIDTH, PAD_TO_NDIFF, PAD_TO_PDIFF,
    PITCH_GRID, PITCH_MIN, POLY_TO_DIFF, P_CONTACT_Y, P_TOP, P_WIDTH, SITE, SLOT_TO_GATE, SOURCE_DRAIN, SPACING, STEP_SLOT,
    SUPPLY_PORTS, box, snap,
)
from boxa.wiring import WiringMixin

# ----------------------------------------------------------------------------
# Grid positions
# ----------------------------------------------------------------------------

@dataclass
class Position:
    index: int
    side: int       # 0 plain, 1 left half of a break, 2 right half
    x: float

    @property
    def slot(self):
        return self.index % 2 == 0


def slot_pitches(stick):
    """Column to column pitch of every slot the sp row widens."""
    pitches = {}
    if stick.pitch is None:
        return pitches
    for index, token in enumerate(stick.pitch.tokens):
        if token.text == ".":
            continue
        value = float(token.text)
        if value < PITCH_MIN - 1e-9:
            raise StickError(stick.path, token.line, token.column,
                             f"slot pitch {value} um is under the minimum of {PITCH_MIN} um")
        if abs(round(value / PITCH_GRID) * PITCH_GRID - value) > 1e-9:
            raise StickError(stick.path, token.line, token.column,
                             f"slot pitch {value} um is off the {PITCH_GRID} um grid")
        pitches[index] = value
    return pitches


def positions(stick):
    """Grid positions and the content width. A slot between gates of unequal width is widened, so that
    the wider device keeps its 0.25 um source and drain while the narrower gate stays 0.075 um off it.
    A pitch from the sp row applies where it is the larger of the two."""
    pitches = slot_pitches(stick)
    widths = {}
    for row in (stick.pwidth, stick.nwidth):
        for index, token in enumerate(row.tokens):
            if index % 2:
                try:
                    widths.setdefault(index, []).append(float(token.text))
                except ValueError:
                    widths.setdefault(index, []).append(None)
    result, x = [], EDGE_SLOT
    last = len(stick.p.tokens) - 1
    for index in range(len(stick.p.tokens)):
        step = SLOT_TO_GATE
        if index % 2 == 0 and 0 < index < last and not stick.is_break(index):
            if widths[index - 1] != widths[index + 1]:
                step = STEP_SLOT
            if index in pitches:
                step = max(step, pitches[index] / 2)
        if stick.is_break(index):
            result.append(Position(index, 1, x))
            x += BREAK
            result.append(Position(index, 2, x))
        else:
            if step != SLOT_TO_GATE:
                x += step - SLOT_TO_GATE
            result.append(Position(index, 0, x))
        x += step
    return result, x - SLOT_TO_GATE + EDGE_SLOT


def entries(stick, row, grid):
    """One (text, token) pair per grid position."""
    result = []
    for position in grid:
        token = row.tokens[position.index]
        if position.side == 0:
            result.append((token.text, token))
        else:
            parts = token.text.split("|") if "|" in token.text else [".", "."]
            result.append((parts[position.side - 1], token))
    return result


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing(PolyMixin, WiringMixin):
    def __init__(self, stick, cell_table):
        self.stick = stick
        self.cell_table = cell_table
        self.boxes = []
        self.labels = []
        self.grid, content = positions(stick)
        self.sites = math.ceil(content / SITE - 1e-6)
        if stick.sites is not None:
            if stick.sites < self.sites:
                raise self.error(stick.sites_token,
                                 f"the grid needs {self.sites} sites, more than the {stick.sites} given")
            self.sites = stick.sites
        self.width = round(self.sites * SITE, 3)
        shift = snap((self.width - content) / 2 - GRID / 2)
        for position in self.grid:
            position.x = snap(position.x + shift)
        self.gates = self._gates()
        self.widths = self._widths()
        self.strips = {}
        self.pads = {}
        self.pad_y = {}
        self.reach = {}
        self.entry_cache = {}
        self.layers = ([("p", stick.p)] + [(row.kind, row) for row in stick.stack] + [("n", stick.n)])

    def entries(self, row):
        return entries(self.stick, row, self.grid)

    def error(self, token, message):
        return StickError(self.stick.path, token.line, token.column, message)

    def add(self, item):
        self.boxes.append(item)
        return item

    # Devices
    def _gates(self):
        gates = {}
        for position, (p_text, p_token), (n_text, n_token) in zip(
                self.grid, entries(self.stick, self.stick.p, self.grid), entries(self.stick, self.stick.n, self.grid)):
            if not position.slot:
                gates[position.index] = (p_text, n_text, p_token)
        return gates

    def _widths(self):
        widths = {}
        for index in self.gates:
            values = []
            for row, (low, high), kind in ((self.stick.pwidth, P_WIDTH, "pfet"), (self.stick.nwidth, N_WIDTH, "nfet")):
                token = row.tokens[index]
                value = float(token.text)
                if value < low - 1e-9:
                    raise self.error(token, f"{kind} width {value} um is under the minimum of {low} um")
                if value > high + 1e-9:
                    raise self.error(token, f"{kind} width {value} um is over the {high} um that the template rows hold")
                if abs(snap(value) - value) > 1e-9:
                    raise self.error(token, f"{kind} width {value} um is off the {GRID} um grid")
                values.append(value)
            widths[index] = tuple(values)
        return widths

    def device_span(self, row, index):
        width = self.widths[index][0 if row == "p" else 1]
        return (snap(P_TOP - width), P_TOP) if row == "p" else (N_BOTTOM, snap(N_BOTTOM + width))

    # Diffusion, contacts and their li1
    def diffusion(self, row):
        row_tokens = entries(self.stick, getattr(self.stick, row), self.grid)
        reach = GATE_LENGTH / 2 + SOURCE_DRAIN
        for number, position in enumerate(self.grid):
            text, token = row_tokens[number]
            if not position.slot:
                low, high = self.device_span(row, position.index)
                self.add(Box("diff", snap(position.x - reach), low, snap(position.x + reach), high, row, token))
                continue
            neighbours = []
            if position.side != 2 and number > 0:
                neighbours.append(self.grid[number - 1].index)
            if position.side != 1 and number + 1 < len(self.grid):
                neighbours.append(self.grid[number + 1].index)
            spans = [self.device_span(row, index) for index in neighbours]
            low = max(span[0] for span in spans)
            high = min(span[1] for span in spans)
            if len(neighbours) == 1:
                half = LICON / 2 + DIFF_END
                self.add(Box("diff", snap(position.x - half), low, snap(position.x + half), high, row, token))

            # A slot widened past 0.65 um would part the diffusions of its two gates, so it is bridged
            if len(neighbours) == 2:
                left, right = self.grid[number - 1].x, self.grid[number + 1].x
                if right - left > 2 * reach + 1e-9:
                    self.add(Box("diff", left, low, right, high, row, token))

            if text.startswith("~"):
                continue
            self.contacts(row, position, text, token, low, high)

    def contacts(self, row, position, net, token, low, high):
        # One contact per slot, at a fixed height, so that every strip stays out of the track band
        centre = P_CONTACT_Y if row == "p" else N_CONTACT_Y
        if centre - LICON / 2 - DIFF_SIDE < low - 1e-9 or centre + LICON / 2 + DIFF_SIDE > high + 1e-9:
            raise self.error(token, f"contact to {net} does not fit its diffusion")
        self.add(box("licon", position.x, centre, LICON, LICON, net, token))
        strip_low = snap(centre - LICON / 2 - LI_END)
        strip_high = snap(centre + LICON / 2 + LI_END)
        if net == "VGND":
            strip_low = 0.0
        if net == "VPWR":
            strip_high = HEIGHT
        self.add(Box("li1", snap(position.x - LI_WIDTH / 2), strip_low, snap(position.x + LI_WIDTH / 2), strip_high,
                     net, token))
        self.strips[(row, position.x)] = (net, strip_low, strip_high)

    # Rails, wells, implants, marks
    def template(self):
        width = self.width
        mark = Token("cell", self.stick.cell_line, 1)
        for net, y in (("VGND", 0.0), ("VPWR", HEIGHT)):
            self.add(Box("li1", 0.0, snap(y - LI_WIDTH / 2), width, snap(y + LI_WIDTH / 2), net, mark))
            self.add(Box("met1", 0.0, snap(y - 0.24), width, snap(y + 0.24), net, mark))
            self.add(Box("met1_pin", 0.0, snap(y - 0.24), width, snap(y + 0.24), net))
            self.labels.append(("met1_label", net, SITE / 2, y))
            for site in range(self.sites):
                self.add(box("mcon", SITE / 2 + site * SITE, y, LICON, LICON, net, mark))
        n_top = max(self.device_span("n", index)[1] for index in self.gates)
        p_bottom = min(self.device_span("p", index)[0] for index in self.gates)
        self.add(Box("nwell", -0.19, 1.305, snap(width + 0.19), 2.91))
        self.add(Box("nsdm", 0.0, -0.19, width, snap(n_top + IMPLANT_ENCLOSE)))
        self.add(Box("psdm", 0.0, snap(p_bottom - IMPLANT_ENCLOSE), width, 2.91))
        self.add(Box("hvtp", 0.0, 1.25, width, HEIGHT))
        self.add(Box("areaid_sc", 0.0, 0.0, width, HEIGHT))
        self.add(Box("boundary", 0.0, 0.0, width, HEIGHT))
        self.add(box("nwell_pin", SITE / 2, HEIGHT, LICON, LICON))
        self.labels.append(("nwell_label", "VPB", SITE / 2, HEIGHT))
        self.add(box("pwell_pin", SITE / 2, 0.0, LICON, LICON))
        self.labels.append(("pwell_label", "VNB", SITE / 2, 0.0))

    def pins(self):
        for port in self.cell_table["ports"]:
            if port in SUPPLY_PORTS:
                continue
            shapes = [item for item in self.boxes if item.layer == "li1" and item.net == port]
            if not shapes:
                raise StickError(self.stick.path, self.stick.cell_line, 1, f"pin {port} has no li1 shape")
            for item in shapes:
                self.add(Box("li1_pin", item.x0, item.y0, item.x1, item.y1, port))
            track = [item for item in shapes if item.x1 - item.x0 <= LI_WIDTH + 1e-9] or shapes
            anchor = track[0]
            self.labels.append(("li1_label", port, snap((anchor.x0 + anchor.x1) / 2), snap((anchor.y0 + anchor.y1) / 2)))

    # Own spacing checks, so that a bad grid names its entries
    def pieces(self, items):
        """Connected pieces of one layer: same-net shapes that touch."""
        return connected(items, lambda a, b: a.net == b.net and a.net is not None and self.touch(a, b))

    @staticmethod
    def touch(a, b):
        return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1

    def check(self):
        for layer in ("li1", "met1", "poly", "mcon", "polycont"):
            items = [item for item in self.boxes if item.layer == layer]
            need = SPACING[layer]
            piece = self.pieces(items) if layer in ("li1", "met1", "poly") else list(range(len(items)))
            for first in range(len(items)):
                for second in range(first + 1, len(items)):
                    a, b = items[first], items[second]
                    if piece[first] == piece[second]:
                        continue
                    if layer in ("mcon", "polycont") and a.gap(b) < 1e-9 and self.touch(a, b):
                        continue
                    gap = a.gap(b)
                    if gap < need - 1e-9:
                        where = b.token or a.token
                        other = a.token or b.token
                        detail = f" (line {other.line}, column {other.column})" if other is not where else ""
                        raise self.error(where, f"{layer} of {b.net} is {gap:.3f} um from {layer} of "
                                                f"{a.net}{detail}; {need} um is needed")
        self.check_notches()
        self.check_holes()
        self.check_dead()
        diffs = [item for item in self.boxes if item.layer == "diff"]
        for pad in (item for item in self.boxes if item.layer == "polycont"):
            for diff in diffs:
                need = PAD_TO_PDIFF if diff.net == "p" else PAD_TO_NDIFF
                if pad.gap(diff) < need - 1e-9:
                    raise self.error(pad.token, f"gate contact is {pad.gap(diff):.3f} um from the {diff.net} "
                                                f"diffusion; {need} um is needed")
        for item in self.boxes:
            if item.layer != "poly" or item.part == "gate":
                continue
            for diff in diffs:
                if item.gap(diff) < POLY_TO_DIFF - 1e-9:
                    raise self.error(item.token, f"poly of {item.net} is {item.gap(diff):.3f} um from the "
                                                 f"{diff.net} diffusion; {POLY_TO_DIFF} um is needed")

    def merged(self, layer):
        """(net, its boxes, their union) for every net drawn in one layer."""
        nets = {}
        for item in self.boxes:
            if item.layer == layer and item.net is not None:
                nets.setdefault(item.net, []).append(item)
        return [(net, items, gdstk.boolean([gdstk.rectangle((a.x0, a.y0), (a.x1, a.y1)) for a in items], [], "or"))
                for net, items in nets.items()]

    def error_near(self, items, area, message):
        """Error at the entry of a shape that touches the area, else at any entry of the net, else at the
        cell line; shapes the template draws carry no entry."""
        x0, y0, x1, y1 = area
        near = [a for a in items if a.x0 <= x1 + 1e-6 and x0 <= a.x1 + 1e-6
                and a.y0 <= y1 + 1e-6 and y0 <= a.y1 + 1e-6 and a.token is not None]
        tokens = [a.token for a in near or items if a.token is not None]
        if tokens:
            return self.error(tokens[-1], message)
        return StickError(self.stick.path, self.stick.cell_line, 1, message)

    def check_notches(self):
        """Shapes of one net that merge into one piece can still leave a slit or a notch narrower than the
        spacing between them, which the kit's rules flag like any other gap."""
        for layer in ("li1", "met1", "poly"):
            need = SPACING[layer]
            for net, items, shapes in self.merged(layer):
                grown = gdstk.offset(shapes, need / 2 - 0.001, join="miter", tolerance=2, precision=1e-4)
                closed = gdstk.offset(grown, 0.001 - need / 2, join="miter", tolerance=2, precision=1e-4)
                for gap in gdstk.boolean(closed, shapes, "not"):
                    if gap.area() < 1e-5:
                        continue
                    (x0, y0), (x1, y1) = gap.bounding_box()
                    width = min(x1 - x0, y1 - y0)
                    raise self.error_near(items, (x0, y0, x1, y1), f"{layer} of {net} leaves a gap of "
                                                                    f"{width:.3f} um within itself; {need} um is needed")

    def check_holes(self):
        """A ring of one net's metal encloses a hole, which the kit's rules flag below a least area."""
        for layer, least in HOLE_AREA.items():
            for net, items, shapes in self.merged(layer):
                x0 = min(a.x0 for a in items) - 0.01
                y0 = min(a.y0 for a in items) - 0.01
                x1 = max(a.x1 for a in items) + 0.01
                y1 = max(a.y1 for a in items) + 0.01
                for piece in gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), shapes, "not"):
                    (a0, b0), (a1, b1) = piece.bounding_box()
                    if a0 < x0 + 0.005 or b0 < y0 + 0.005 or a1 > x1 - 0.005 or b1 > y1 - 0.005:
                        continue
                    area = piece.area()
                    if area >= least - 1e-9:
                        continue
                    raise self.error_near(items, (a0, b0, a1, b1), f"{layer} of {net} encloses a hole of "
                                                                    f"{area:.3f} um2; {least} um2 is needed")

    def check_dead(self):
        """Every li1 and met1 entry must lie on a path between two contacts of its net. An mcon entry is
        two nodes, its met1 and its cut with the li1 under it, so that a pad whose one cut is all it
        touches counts as joining nothing. The li1 of a signal port is its pin, where the router lands,
        so it is not held to the rule."""
        ports = set(self.cell_table["ports"])
        nodes = {}
        for item in self.boxes:
            if item.layer not in ("li1", "met1", "mcon", "licon", "polycont") or item.token is None \
                    or item.net in SUPPLY_PORTS or item.net is None:
                continue
            part = "met1" if item.layer == "met1" else "li1"
            nodes.setdefault((item.token.line, item.token.column, item.net, part), []).append(item)
        layers = {("li1", "li1"), ("mcon", "li1"), ("li1", "mcon"), ("met1", "met1")}
        keys = sorted(nodes)
        for net in sorted({key[2] for key in keys}):
            members = [key for key in keys if key[2] == net]
            contacts = {key for key in members
                        if any(item.layer in ("licon", "polycont") for item in nodes[key])}
            links = {key: set() for key in members}
            for first, a in enumerate(members):
                for b in members[first + 1:]:
                    own_cut = a[:3] == b[:3] and any(item.layer == "mcon" for item in nodes[a] + nodes[b])
                    if own_cut or any((one.layer, two.layer) in layers and self.touch(one, two)
                                      for one in nodes[a] for two in nodes[b]):
                        links[a].add(b)
                        links[b].add(a)
            for key in sorted(members, key=lambda key: (key[0], key[1], key[3] != "met1")):
                if key in contacts or key[3] == "li1" and net in ports or two_ways(links, key, contacts):
                    continue
                item = nodes[key][0]
                raise self.error(item.token, f"{key[3]} of {net} joins nothing: it lies on no path "
                                             f"between two contacts of {net}")

    def build(self):
        self.diffusion("p")
        self.diffusion("n")
        self.tracks()
        self.runs()
        self.poly_rows()
        self.joins()
        self.poly()
        self.check_poly()
        self.metal()
        self.template()
        self.pins()
        self.check()
        return self


# ----------------------------------------------------------------------------
# Dead metal
# ----------------------------------------------------------------------------

def two_ways(links, start, contacts):
    """Whether two paths that share only the start lead from it to two different contacts. Menger's
    theorem: a flow of two through nodes of unit capacity."""
    capacity = defaultdict(int)
    for node, others in links.items():
        if node != start:
            capacity[(("in", node), ("out", node))] = 1
        for other in others:
            capacity[(("out", node), ("in", other))] = 1
        if node in contacts and node != start:
            capacity[(("out", node), "sink")] = 1
    following = defaultdict(set)
    for head, tail in list(capacity):
        following[head].add(tail)
        following[tail].add(head)

    flow = 0
    source = ("out", start)
    while flow < 2:
        origin = {source: None}
        queue = deque([source])
        while queue and "sink" not in origin:
            state = queue.popleft()
            for step in sorted(following[state], key=str):
                if step not in origin and capacity[(state, step)] > 0:
                    origin[step] = state
                    queue.append(step)
        if "sink" not in origin:
            break
        state = "sink"
        while origin[state] is not None:
            before = origin[state]
            capacity[(before, state)] -= 1
            capacity[(state, before)] += 1
            state = before
        flow += 1
    return flow >= 2


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def npc_shapes(drawing):
    """Poly-contact implant: one box per contact, boxes closer than the npc spacing merged into their hull."""
    boxes = [[item.x0 - NPC_ENCLOSE, item.y0 - NPC_ENCLOSE, item.x1 + NPC_ENCLOSE, item.y1 + NPC_ENCLOSE]
             for item in drawing.boxes if item.layer == "polycont"]
    merged = True
    while merged:
        merged = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                a, b = boxes[first], boxes[second]
                gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
                if gap < NPC_WIDTH - 1e-9:
                    boxes[first] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[second]
                    merged = True
                    break
            if merged:
                break

    # npc near a side runs out to it, as in the kit's cells, so that a neighbour's npc merges with it.
    # There it also covers the band that the kit's cells carry at their sides, because an npc that met
    # that band only in part would leave a neck under the 0.27 um width.
    shapes = []
    for item in boxes:
        for edge, side in ((0.0, 0), (drawing.width, 2)):
            if abs(item[side] - edge) < NPC_WIDTH:
                item[side] = edge
                reach = (0.0, NPC_WIDTH) if side == 0 else (drawing.width - NPC_WIDTH, drawing.width)
                shapes.append(gdstk.rectangle((snap(reach[0]), snap(min(item[1], NPC_BAND[0]))),
                                              (snap(reach[1]), snap(max(item[3], NPC_BAND[1])))))
        shapes.append(gdstk.rectangle((snap(item[0]), snap(item[1])), (snap(item[2]), snap(item[3]))))
    return gdstk.boolean(shapes, [], "or")


def to_gds(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(drawing.stick.cell)
    for name in LAYERS:
        layer, datatype = LAYERS[name]
        shapes = [gdstk.rectangle((item.x0, item.y0), (item.x1, item.y1))
                  for item in drawing.boxes if item.layer == name]
        if not shapes:
            continue
        if name not in ("licon", "mcon"):
            shapes = gdstk.boolean(shapes, [], "or")
        for shape in shapes:
            shape.layer, shape.datatype = layer, datatype
            cell.add(shape)
    for shape in npc_shapes(drawing):
        shape.layer, shape.datatype = LAYERS["npc"]
        cell.add(shape)
    for layer_name, text, x, y in drawing.labels:
        layer, datatype = LAYERS[layer_name]
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def load_table(cell):
    path = Path("cells") / cell / "cell.toml"
    if not path.is_file():
        raise StickError(path, 0, 0, "cell table not found")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def convert(stick_path, cell_table):
    stick = read(stick_path, cell_table["ports"])
    if stick.cell != cell_table["name"]:
        raise StickError(stick.path, stick.cell_line, 1,
                         f"stick draws {stick.cell}, the cell table is {cell_table['name']}")
    return Drawing(stick, cell_table).build()


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m boxa layout")
    parser.add_argument("cell")
    parser.add_argument("--stick")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    stick_path = Path(args.stick or Path("cells") / args.cell / f"{args.cell}.stick")
    out = Path(args.out or Path("build/gds") / f"{args.cell}.gds")
    try:
        drawing = convert(stick_path, load_table(args.cell))
    except StickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    to_gds(drawing, out)
    print(f"{out}: {drawing.sites} sites, {drawing.width:.2f} um x {HEIGHT} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
