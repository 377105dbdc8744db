# ----------------------------------------------------------------------------
# metal_use.py: met1 share and blocked router tracks
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from boxa import kit, platform
from boxa.lef import merge, nanometres, polygon_rectangles
from boxa.template import LAYERS

MET1          = LAYERS["met1"]
PR_BOUNDARY   = LAYERS["boundary"]
STANDARD_CELL = LAYERS["areaid_sc"]
RAIL_WIDTH    = nanometres(platform.RAIL_WIDTH)


class MetalUseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Platform rules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    offset:  int        # nm, first met1 track
    pitch:   int
    width:   int        # least met1 width
    spacing: int        # least met1 spacing


def platform_rules(folder=None):
    """met1 track grid from the platform's make_tracks script, and width and spacing from its
    technology LEF; folder replaces $FLOW_HOME/platforms/sky130hd."""
    try:
        if folder is None:
            grid, layer = platform.layer_tracks("met1"), platform.layer_rules()
        else:
            folder = Path(folder)
            grid = platform.layer_tracks("met1", folder / platform.TRACKS)
            layer = platform.layer_rules(folder / "lef" / platform.TECH_LEF)
    except platform.PlatformError as error:
        raise MetalUseError(f"cannot read the met1 rules: {error}") from None
    return Rules(nanometres(grid.y_offset), nanometres(grid.y_pitch), nanometres(layer.width),
                 nanometres(layer.spacing))


# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Drawing:
    cell:       str
    width:      int         # nm
    height:     int
    rectangles: tuple       # met1 as (left, bottom, right, top) in nm


def kit_gds():
    return kit.kit_root() / "gds" / f"{kit.LIBRARY}.gds"


def read(path, cell, outline=PR_BOUNDARY):
    """met1 of one cell, flattened, with the outline's width and height. The outline is the
    bounding box of the given layer and must start at the origin."""
    path = Path(path)
    if not path.is_file():
        raise MetalUseError(f"{path}: no such GDS")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6, filter={MET1, outline})
    except (OSError, RuntimeError, ValueError) as error:
        raise MetalUseError(f"{path}: cannot be read as GDS ({error})") from None
    cells = {item.name: item for item in library.cells}
    if cell not in cells:
        raise MetalUseError(f"{path}: holds no cell named {cell}")

    corners = [(nanometres(x), nanometres(y))
               for polygon in cells[cell].get_polygons(depth=None, layer=outline[0], datatype=outline[1])
               for x, y in polygon.points]
    if not corners:
        raise MetalUseError(f"{path}: {cell} has no outline on {outline[0]}/{outline[1]}")
    left, bottom = min(x for x, _ in corners), min(y for _, y in corners)
    right, top = max(x for x, _ in corners), max(y for _, y in corners)
    if (left, bottom) != (0, 0):
        raise MetalUseError(f"{path}: the outline of {cell} starts at ({left / 1000:g}, {bottom / 1000:g}), "
                            "not at the origin")
    if top <= RAIL_WIDTH or right <= 0:
        raise MetalUseError(f"{path}: the outline of {cell} is {right / 1000:g} by {top / 1000:g} um")

    rectangles = []
    for polygon in cells[cell].get_polygons(depth=None, layer=MET1[0], datatype=MET1[1]):
        points = [(nanometres(x), nanometres(y)) for x, y in polygon.points]
        try:
            rectangles += polygon_rectangles(points)
        except ValueError as error:
            raise MetalUseError(f"{path}: met1 of {cell}: {error}") from None
    return Drawing(cell, right, top, tuple(rectangles))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def band(drawing):
    """Bottom and top of the area between the rails."""
    return RAIL_WIDTH // 2, drawing.height - RAIL_WIDTH // 2


def share(drawing):
    """Part of the area between the rails that met1 covers, from 0 to 1."""
    low, high = band(drawing)
    clipped = []
    for left, bottom, right, top in drawing.rectangles:
        left, bottom = max(left, 0), max(bottom, low)
        right, top = min(right, drawing.width), min(top, high)
        if left < right and bottom < top:
            clipped.append((left, bottom, right, top))
    covered = sum((right - left) * (top - bottom) for left, bottom, right, top in merge(clipped))
    return covered / (drawing.width * (high - low))


def tracks(drawing, rules):
    """Heights of the met1 tracks centred strictly between the rails' inner edges, as
    platform.row_track_heights counts them."""
    low, high = band(drawing)
    found = []
    y = rules.offset
    while y < high:
        if y > low:
            found.append(y)
        y += rules.pitch
    return found


def blocked(drawing, track, rules):
    """Length of the cell's width, in nm, over which a router wire of the least met1 width
    centred on the track would come closer than the met1 spacing to the cell's met1.

    A met1 rectangle blocks the track when its y span comes within the spacing of the wire's
    band (track +- width / 2), and then over its x span widened by the spacing on each side,
    clipped to the cell. Exactly the spacing is clear. The distance is taken along x and y
    apart, not diagonally, so a shape that only meets the band near its corner still blocks
    the full spacing past its end."""
    reach = rules.width // 2 + rules.spacing
    spans = sorted((max(left - rules.spacing, 0), min(right + rules.spacing, drawing.width))
                   for left, bottom, right, top in drawing.rectangles
                   if top > track - reach and bottom < track + reach)
    length, end = 0, 0
    for left, right in spans:
        left = max(left, end)
        if right > left:
            length += right - left
            end = right
    return length


@dataclass(frozen=True)
class MetalUse:
    cell:    str
    width:   float      # um
    share:   float      # 0 to 1
    blocked: tuple      # (track um, blocked length um) from the bottom up

    def percent(self, track):
        for height, length in self.blocked:
            if height == track:
                return 100 * length / self.width
        raise MetalUseError(f"{self.cell} has no met1 track at {track:g} um")

    @property
    def heights(self):
        return tuple(height for height, _ in self.blocked)


def measure(path, cell, outline=PR_BOUNDARY, rules=None):
    rules = rules or platform_rules()
    drawing = read(path, cell, outline)
    heights = tracks(drawing, rules)
    if not heights:
        raise MetalUseError(f"{path}: {cell} has no met1 track between its rails")
    return MetalUse(cell, drawing.width / 1000, share(drawing),
                    tuple((height / 1000, blocked(drawing, height, rules) / 1000) for height in heights))


def measure_kit(cell, rules=None):
    """A kit cell from the kit's own GDS, whose outline is its areaid.standardc marker."""
    return measure(kit_gds(), cell, STANDARD_CELL, rules)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa.metal_use",
                                     description="Print the met1 share and blocked met1 tracks of a cell.")
    parser.add_argument("cell")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--gds", type=Path, help="layout (build/gds/CELL.gds)")
    source.add_argument("--kit", action="store_true", help="read the cell from the kit's GDS")
    args = parser.parse_args(argv)

    try:
        if args.kit:
            use = measure_kit(args.cell)
        else:
            use = measure(args.gds or Path("build", "gds", f"{args.cell}.gds"), args.cell)
    except (MetalUseError, kit.KitError) as error:
        print(f"boxa metal_use: {error}", file=sys.stderr)
        return 1

    print(f"{use.cell}: width {use.width:.2f} um, met1 share {100 * use.share:.1f} %")
    for height, length in use.blocked:
        print(f"track {height:.2f} um: blocked {length:.3f} um, {use.percent(height):.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
