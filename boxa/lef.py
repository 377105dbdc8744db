# ----------------------------------------------------------------------------
# lef.py: LEF abstract writer from cell layout
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdstk

from boxa.cell import CellTableError, load, table_path
from boxa.geometry import connected

OUTLINE    = (235, 4)
LI1        = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
NWELL      = (64, 20)
NSDM       = (93, 44)
LABELS     = {(67, 5): "li1", (68, 5): "met1", (64, 5): "nwell", (64, 59): "pwell"}
SITE       = (460, 2720)
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES       = {None: "SIGNAL", "power": "POWER", "ground": "GROUND"}


class LefError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rectilinear geometry in nanometres
# ----------------------------------------------------------------------------

def nanometres(value):
    return round(value * 1000)


def polygon_rectangles(points):
    edges = []
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if x0 == x1 and y0 != y1:
            edges.append((x0, min(y0, y1), max(y0, y1)))
        elif x0 != x1 and y0 != y1:
            raise ValueError(f"edge ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")

    # Even-odd fill per band, so keyhole polygons come out right
    levels = sorted({y for _, low, high in edges for y in (low, high)})
    rectangles = []
    for bottom, top in zip(levels, levels[1:]):
        crossings = sorted(x for x, low, high in edges if low <= bottom and high >= top)
        for left, right in zip(crossings[0::2], crossings[1::2]):
            if left < right:
                rectangles.append((left, bottom, right, top))
    return rectangles


def merge(rectangles):
    levels = sorted({y for rectangle in rectangles for y in (rectangle[1], rectangle[3])})
    merged = []
    stacks = {}
    for bottom, top in zip(levels, levels[1:]):
        spans = sorted((left, right) for left, low, right, high in rectangles
                       if low <= bottom and high >= top)
        joined = []
        for left, right in spans:
            if joined and left <= joined[-1][1]:
                joined[-1][1] = max(joined[-1][1], right)
            else:
                joined.append([left, right])

        # Stack a span on the one below when both edges line up
        for left, right in joined:
            below = stacks.get((left, right))
            if below is not None and merged[below][3] == bottom:
                merged[below] = (left, merged[below][1], right, top)
            else:
                stacks[(left, right)] = len(merged)
                merged.append((left, bottom, right, top))
    return merged


def touching(first, second):
    x_overlap = min(first[2], second[2]) - max(first[0], second[0])
    y_overlap = min(first[3], second[3]) - max(first[1], second[1])
    return (x_overlap > 0 and y_overlap >= 0) or (y_overlap > 0 and x_overlap >= 0)


def components(rectangles):
    groups = {}
    for label, rectangle in zip(connected(rectangles, touching), rectangles):
        groups.setdefault(label, []).append(rectangle)
    ordered = [sorted(group, key=lambda rectangle: (-rectangle[3], rectangle[0]))
               for group in groups.values()]
    return sorted(ordered, key=lambda group: (-group[0][3], group[0][0]))


def bounds(rectangles):
    return (min(rectangle[0] for rectangle in rectangles),
            min(rectangle[1] for rectangle in rectangles),
            max(rectangle[2] for rectangle in rectangles),
            max(rectangle[3] for rectangle in rectangles))


def overlaps(rectangles, cut):
    return any(min(right, cut[2]) > max(left, cut[0]) and min(top, cut[3]) > max(bottom, cut[1])
               for left, bottom, right, top in rectangles)


def holds(rectangles, point):
    x, y = point
    return any(left <= x <= right and bottom <= y <= top
               for left, bottom, right, top in rectangles)


def net(seeds, links):
    reached = set(seeds)
    waiting = list(seeds)
    while waiting:
        for region in links.get(waiting.pop(), ()):
            if region not in reached:
                reached.add(region)
                waiting.append(region)
    return reached


# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

class Layout:
    def __init__(self, path, cell_name):
        self.path = Path(path)
        if not self.path.is_file():
            self.fail("no such layout")
        try:
            library = gdstk.read_gds(str(self.path), unit=1e-6)
        except (OSError, RuntimeError, ValueError) as error:
            self.fail(f"cannot be read as GDS ({error})")
        cells = {cell.name: cell for cell in library.cells}
        if cell_name not in cells:
            self.fail(f"holds no cell named {cell_name}")
        self.cell = cells[cell_name]

        outline = self.shapes(OUTLINE)
        if not outline:
            self.fail(f"{cell_name} has no prBoundary outline on {OUTLINE[0]}/{OUTLINE[1]}")
        left, bottom, right, top = bounds(outline)
        self.width = right - left
        self.height = top - bottom
        if (left, bottom) != (0, 0):
            self.fail(f"outline starts at ({um(left)}, {um(bottom)}), not at the origin")
        if self.height != SITE[1] or self.width <= 0 or self.width % SITE[0]:
            self.fail(f"outline {um(self.width)} by {um(self.height)} is not a whole number "
                      f"of unithd sites ({um(SITE[0])} by {um(SITE[1])})")

        self.regions = {
            "li1":   components(merge(self.shapes(LI1))),
            "met1":  components(merge(self.shapes(MET1))),
            "nwell": components(merge(self.shapes(NWELL))),
        }
        self.cuts = sorted(set(self.shapes(MCON)), key=lambda cut: (-cut[3], cut[0], cut[1]))
        self.nsdm = self.shapes(NSDM)
        self.labels = []
        for (layer, texttype), kind in LABELS.items():
            for label in self.cell.get_labels(depth=None, layer=layer, texttype=texttype):
                point = (nanometres(label.origin[0]), nanometres(label.origin[1]))
                self.labels.append((label.text, kind, point))

    def fail(self, message):
        raise LefError(f"{self.path}: {message}")

    def shapes(self, layer):
        rectangles = []
        polygons = self.cell.get_polygons(depth=None, layer=layer[0], datatype=layer[1])
        for polygon in polygons:
            points = [(nanometres(x), nanometres(y)) for x, y in polygon.points]
            try:
                rectangles.extend(polygon_rectangles(points))
            except ValueError as error:
                self.fail(f"shape on {layer[0]}/{layer[1]}: {error}")
        return rectangles

    def links(self):
        joined = {}
        for cut in self.cuts:
            below = [("li1", index) for index, shape in enumerate(self.regions["li1"])
                     if overlaps(shape, cut)]
            above = [("met1", index) for index, shape in enumerate(self.regions["met1"])
                     if overlaps(shape, cut)]
            for first in below:
                for second in above:
                    joined.setdefault(first, set()).add(second)
                    joined.setdefault(second, set()).add(first)
        return joined

    def pwell(self):
        if not self.nsdm:
            self.fail("the pwell label needs nsdm to size its rectangle, and the cell has none")
        left, bottom, right, top = bounds(self.nsdm)
        left, bottom = max(left, 0), max(bottom, 0)
        right, top = min(right, self.width), min(top, self.height)
        if left >= right or bottom >= top:
            self.fail("nsdm lies outside the outline")
        return [(left, bottom, right, top)]


# ----------------------------------------------------------------------------
# LEF text
# ----------------------------------------------------------------------------

def um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    return f"{sign}{whole}.{fraction:03d}"


def rectangle_lines(rectangles, indent):
    return [f"{indent}RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in rectangles]


def abstract(table, layout):
    name = table.name

    # Labels to the regions under them
    seeds = {port: set() for port in table.ports}
    wells = {port: {} for port in table.ports}
    for text, kind, point in layout.labels:
        if text not in seeds:
            layout.fail(f"label {text} on {kind} at ({um(point[0])}, {um(point[1])}) "
                        f"names no port of {table.path}")
        if kind == "pwell":
            wells[text]["pwell"] = [layout.pwell()]
            continue
        held = [index for index, shape in enumerate(layout.regions[kind]) if holds(shape, point)]
        if not held:
            layout.fail(f"label {text} at ({um(point[0])}, {um(point[1])}) "
                        f"has no {kind} under it")
        seeds[text].update((kind, index) for index in held)
    unlabelled = [port for port in table.ports if not seeds[port] and not wells[port]]
    if unlabelled:
        layout.fail(f"port {', '.join(unlabelled)} of {table.path} has no label")

    # Signal pins take their whole net, rails and wells only the labelled shapes
    links = layout.links()
    owners = {}
    ports = {port: {} for port in table.ports}
    for port in table.ports:
        regions = seeds[port] if table.pins[port].supply else net(seeds[port], links)
        for kind, index in sorted(regions):
            if owners.get((kind, index), port) != port:
                left, bottom, right, top = bounds(layout.regions[kind][index])
                layout.fail(f"ports {owners[kind, index]} and {port} share the {kind} shape "
                            f"({um(left)}, {um(bottom)}) to ({um(right)}, {um(top)})")
            owners[kind, index] = port
            ports[port].setdefault(kind, []).append(layout.regions[kind][index])
        ports[port].update(wells[port])

    # Header
    lines = [
        f"# Generated by boxa.lef from the layout of {name} and its cell table.",
        "# Do not edit. Rebuild it from the layout instead.",
        "VERSION 5.7 ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(layout.width)} BY {um(layout.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE unithd ;",
    ]

    # Pins in port order
    for port in table.ports:
        pin = table.pins[port]
        layers = ports[port]
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTIONS[pin.direction]} ;",
                  f"    USE {USES[pin.use]} ;"]
        if pin.supply and "met1" in layers:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for kind in ("li1", "met1", "nwell", "pwell"):
            if kind not in layers:
                continue
            lines.append(f"      LAYER {kind} ;")
            for shape in layers[kind]:
                lines += rectangle_lines(shape, "        ")
        lines += ["    END", f"  END {port}"]

    # Everything else on li1 and met1, and every cut
    rest = {kind: [shape for index, shape in enumerate(layout.regions[kind])
                   if (kind, index) not in owners]
            for kind in ("li1", "met1")}
    rest["mcon"] = [[cut] for cut in layout.cuts]
    obstruction = []
    for kind in ("li1", "mcon", "met1"):
        if rest[kind]:
            obstruction.append(f"      LAYER {kind} ;")
            for shape in rest[kind]:
                obstruction += rectangle_lines(shape, "        ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa lef",
                                     description="Write the LEF abstract of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="layout (build/gds/CELL.gds)")
    parser.add_argument("--table", type=Path, help="cell table (cells/CELL/cell.toml)")
    parser.add_argument("--out", type=Path, help="abstract (build/lef/CELL.lef)")
    args = parser.parse_args(argv)
    gds = args.gds or Path("build", "gds", f"{args.cell}.gds")
    out = args.out or Path("build", "lef", f"{args.cell}.lef")

    try:
        table = load(args.table or table_path(args.cell))
        if table.name != args.cell:
            raise CellTableError(f"{table.path}: name is {table.name}, not {args.cell}")
        text = abstract(table, Layout(gds, args.cell))
    except (CellTableError, LefError) as error:
        print(f"boxa lef: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"boxa lef: wrote {out}")
    return 0
