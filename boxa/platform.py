# ----------------------------------------------------------------------------
# platform.py: readers of the flow's sky130hd platform files
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

PLATFORM   = "sky130hd"
TECH_LEF   = "sky130_fd_sc_hd.tlef"
MERGED_LEF = "sky130_fd_sc_hd_merged.lef"
TRACKS     = "make_tracks.tcl"
RAIL_WIDTH = 0.48
TRACK_KEYS = ("x_offset", "x_pitch", "y_offset", "y_pitch")


class PlatformError(ValueError):
    pass


@dataclass(frozen=True)
class Tracks:
    x_offset: float
    x_pitch:  float
    y_offset: float
    y_pitch:  float


@dataclass(frozen=True)
class LayerRules:
    width:   float
    spacing: float


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def platform_folder():
    """The platform folder, $FLOW_HOME/platforms/sky130hd; an unset FLOW_HOME is an error."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise PlatformError("FLOW_HOME is not set")
    return Path(flow_home) / "platforms" / PLATFORM


def tech_lef():
    return platform_folder() / "lef" / TECH_LEF


def merged_lef():
    return platform_folder() / "lef" / MERGED_LEF


def tracks_file():
    return platform_folder() / TRACKS


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlatformError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PlatformError(f"{path}: file is empty")
    return text


def number(path, where, text):
    try:
        value = float(text)
    except ValueError:
        raise PlatformError(f"{path}: {where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise PlatformError(f"{path}: {where}: '{text}' is not a finite number")
    return value


# ----------------------------------------------------------------------------
# Routing tracks
# ----------------------------------------------------------------------------

def tracks(path=None):
    """Routing tracks of make_tracks.tcl.

    Returns a dict from layer name to Tracks(x_offset, x_pitch, y_offset,
    y_pitch) in um, in the order of the file. Every line that is neither
    blank, a comment nor a complete make_tracks command is an error.
    """
    path = Path(path) if path else tracks_file()
    text = read_text(path)

    layers = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"line {line_number}"
        if words[0] != "make_tracks" or len(words) != 10:
            raise PlatformError(f"{path}: {where}: not a make_tracks line with four settings: {line.strip()}")

        layer = words[1]
        settings = {}
        for key, value in zip(words[2::2], words[3::2]):
            name = key.lstrip("-")
            if not key.startswith("-") or name not in TRACK_KEYS or name in settings:
                raise PlatformError(f"{path}: {where}: unexpected option {key}")
            settings[name] = number(path, where, value)
        if any(settings[name] <= 0 for name in ("x_pitch", "y_pitch")):
            raise PlatformError(f"{path}: {where}: pitch of {layer} is not positive")
        if layer in layers:
            raise PlatformError(f"{path}: {where}: second make_tracks line for {layer}")
        layers[layer] = Tracks(**settings)

    if not layers:
        raise PlatformError(f"{path}: no make_tracks lines")
    return layers


def layer_tracks(layer, path=None):
    """Tracks of one layer; a layer that the file does not list is an error."""
    path = Path(path) if path else tracks_file()
    layers = tracks(path)
    if layer not in layers:
        raise PlatformError(f"{path}: no make_tracks line for {layer}")
    return layers[layer]


def row_track_heights(height, layer="met1", path=None, rail_width=RAIL_WIDTH):
    """Heights in um of a layer's horizontal tracks between the rails of one cell row.

    The tracks are y = y_offset + k * y_pitch from the row's lower edge, as in
    a row placed at a whole number of pitches. The rails are centred on y = 0
    and y = height, so the list holds every track whose centre lies strictly
    between the rails' inner edges (0.51 to 2.21 um for met1 in a 2.72 um row).
    With rail_width 0 it holds every track inside the row, those under the
    rails included.
    """
    settings = layer_tracks(layer, path)
    low, high = rail_width / 2, height - rail_width / 2
    heights = []
    step = 0
    while True:
        y = round(settings.y_offset + step * settings.y_pitch, 6)
        if y >= high:
            return heights
        if y > low:
            heights.append(y)
        step += 1


# ----------------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------------

def lef_lines(path):
    """Lines of a LEF file with quoted strings emptied and comments removed, each with its line number."""
    return [(index, re.sub(r'"[^"]*"', '""', line).split("#", 1)[0].strip())
            for index, line in enumerate(read_text(path).splitlines(), 1)]


def block(path, kind, name):
    """Body lines of a 'KIND NAME ... END NAME' block, where the opening line
    holds nothing but the kind, the name and optional keywords."""
    lines = lef_lines(path)
    opening = re.compile(rf"^{kind}\s+{re.escape(name)}(\s+[A-Z]+)*$")
    ending = re.compile(rf"^END\s+{re.escape(name)}$")
    for position, (_, line) in enumerate(lines):
        if opening.match(line):
            for end, (_, following) in enumerate(lines[position + 1:], position + 1):
                if ending.match(following):
                    return [entry for entry in lines[position + 1:end] if entry[1]]
            raise PlatformError(f"{path}: {kind} {name} has no END {name}")
    raise PlatformError(f"{path}: no {kind} {name}")


def statements(path, lines):
    """Split block lines into statements ended by ';', each with the line it starts on."""
    found = []
    words, start = [], None
    for index, line in lines:
        for word in line.replace(";", " ; ").split():
            if word == ";":
                if not words:
                    raise PlatformError(f"{path}: line {index}: empty statement")
                found.append((start, words))
                words, start = [], None
            else:
                if not words:
                    start = index
                words.append(word)
    if words:
        raise PlatformError(f"{path}: line {start}: statement '{' '.join(words)}' has no ';'")
    return found


def site(tlef=None, name="unithd"):
    """Size of a placement site: (width, height) in um."""
    path = Path(tlef) if tlef else tech_lef()
    for index, words in statements(path, block(path, "SITE", name)):
        if words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise PlatformError(f"{path}: line {index}: garbled SIZE of site {name}")
            return (number(path, f"line {index}", words[1]), number(path, f"line {index}", words[3]))
    raise PlatformError(f"{path}: site {name} has no SIZE")


def via(tlef=None, name="L1M1_PR"):
    """Rectangles of a fixed via.

    Returns a dict from layer name to a list of (x0, y0, x1, y1) in um about
    the via's centre, in the order of the file. For L1M1_PR on sky130hd the
    layers are mcon (the cut), li1 and met1. A VIARULE of the same name is
    not read.
    """
    path = Path(tlef) if tlef else tech_lef()
    layers = {}
    layer = None
    for index, words in statements(path, block(path, "VIA", name)):
        where = f"line {index}"
        if words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
            layers.setdefault(layer, [])
        elif words[0] == "RECT" and len(words) == 5:
            if layer is None:
                raise PlatformError(f"{path}: {where}: RECT of via {name} before any LAYER")
            x0, y0, x1, y1 = (number(path, where, word) for word in words[1:])
            if x1 <= x0 or y1 <= y0:
                raise PlatformError(f"{path}: {where}: empty RECT in via {name}")
            layers[layer].append((x0, y0, x1, y1))
        else:
            raise PlatformError(f"{path}: {where}: unexpected statement in via {name}: {' '.join(words)}")

    empty = [layer for layer, rectangles in layers.items() if not rectangles]
    if not layers or empty:
        raise PlatformError(f"{path}: via {name} has no rectangles on {', '.join(empty) or 'any layer'}")
    return layers


def layer_rules(tlef=None, layer="met1"):
    """Width and least spacing of a routing layer, LayerRules(width, spacing) in um.

    The spacing is the least value among the layer's SPACING statements and
    the entries of its SPACINGTABLE (0.14 um for met1, the first entry).
    """
    path = Path(tlef) if tlef else tech_lef()
    width = None
    spacings = []
    for index, words in statements(path, block(path, "LAYER", layer)):
        where = f"line {index}"
        if words[0] == "WIDTH":
            if len(words) != 2:
                raise PlatformError(f"{path}: {where}: garbled WIDTH of {layer}")
            width = number(path, where, words[1])
        elif words[0] == "SPACING":
            if len(words) < 2:
                raise PlatformError(f"{path}: {where}: garbled SPACING of {layer}")
            spacings.append(number(path, where, words[1]))
        elif words[0] == "SPACINGTABLE":
            spacings += spacing_table(path, where, layer, words)

    if width is None:
        raise PlatformError(f"{path}: layer {layer} has no WIDTH")
    if not spacings:
        raise PlatformError(f"{path}: layer {layer} has neither SPACING nor SPACINGTABLE")
    if width <= 0 or min(spacings) <= 0:
        raise PlatformError(f"{path}: layer {layer} has a width or spacing that is not positive")
    return LayerRules(width, min(spacings))


def spacing_table(path, where, layer, words):
    """Spacings of a 'SPACINGTABLE PARALLELRUNLENGTH l1 .. WIDTH w s1 .. ' statement."""
    if len(words) < 2 or words[1] != "PARALLELRUNLENGTH" or "WIDTH" not in words:
        raise PlatformError(f"{path}: {where}: SPACINGTABLE of {layer} is not a PARALLELRUNLENGTH table")
    first = words.index("WIDTH")
    lengths = words[2:first]
    if not lengths:
        raise PlatformError(f"{path}: {where}: SPACINGTABLE of {layer} has no run lengths")

    rows = " ".join(words[first:]).split("WIDTH")[1:]
    spacings = []
    for row in rows:
        values = row.split()
        if len(values) != len(lengths) + 1:
            raise PlatformError(f"{path}: {where}: SPACINGTABLE of {layer} has a row of {len(values)} "
                                f"values where {len(lengths) + 1} are needed")
        spacings += [number(path, where, value) for value in values[1:]]
    return spacings
