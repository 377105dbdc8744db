# ----------------------------------------------------------------------------
# kit.py: readers of the kit's netlist, LEF and Liberty
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

LIBRARY     = "sky130_fd_sc_hd"
SITE_UM     = 0.46
TRANSITION  = "input_net_transition"
LOAD        = "total_output_net_capacitance"
TIME_UNITS  = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}
CAP_UNITS   = {"pf": 1e-12, "ff": 1e-15}


class KitError(ValueError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    return Path(pdk_root) / "sky130A" / "libs.ref" / LIBRARY


def kit_spice():
    return kit_root() / "spice" / f"{LIBRARY}.spice"


def kit_lef():
    return kit_root() / "lef" / f"{LIBRARY}.lef"


def kit_liberty(corner):
    return kit_root() / "lib" / f"{LIBRARY}__{corner}.lib"


def short_name(cell):
    """Kit cell name without its library prefix (sky130_fd_sc_hd__xor2_1 gives xor2_1)."""
    return cell.split("__", 1)[1] if "__" in cell else cell


# ----------------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------------

def subckt_ports(path, cell):
    """Port order of one .subckt in a SPICE netlist, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such netlist")
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != cell:
            continue
        ports = fields[2:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            ports += following[1:].split()
        ports = [port for port in ports if "=" not in port]
        if not ports:
            raise KitError(f"{path}: .subckt {cell} has no ports")
        return ports
    raise KitError(f"{path}: no .subckt {cell}")


# ----------------------------------------------------------------------------
# LEF width
# ----------------------------------------------------------------------------

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def lef_size(path, macro):
    """Width and height of a MACRO as written in its SIZE statement."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such LEF")
    text = path.read_text(errors="replace")
    found = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      text, re.M | re.S)
    if found is None:
        raise KitError(f"{path}: no MACRO {macro}")
    size = SIZE.search(found.group(1))
    if size is None:
        raise KitError(f"{path}: MACRO {macro} has no SIZE")
    return size.group(1), size.group(2)


def lef_width(path, macro):
    """Width of a MACRO in um, from its SIZE statement."""
    text, _ = lef_size(path, macro)
    try:
        width = float(text)
    except ValueError:
        raise KitError(f"{path}: MACRO {macro} has width {text!r}") from None
    if not math.isfinite(width) or width <= 0:
        raise KitError(f"{path}: MACRO {macro} has width {text}")
    return width


def sites(width_um):
    count = width_um / SITE_UM
    if abs(count - round(count)) > 1e-6:
        raise KitError(f"a width of {width_um} um is not a whole number of {SITE_UM} um sites")
    return round(count)


# ----------------------------------------------------------------------------
# Liberty groups
# ----------------------------------------------------------------------------

LEXEME = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^*/\[\]]+)|([:;(){},]))')


@dataclass
class Group:
    kind:       str
    arguments:  list
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def lex(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = LEXEME.match(text, position)
        if not match:
            raise KitError(f"{source}: cannot read Liberty at {text[position:position + 40].strip()!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return tokens


def parse_group(tokens, source):
    """One group from a token list that starts with its kind; the whole list must be used."""
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise KitError(f"{source}: Liberty ends early")
        token = tokens[position]
        if expected is not None and token != expected:
            raise KitError(f"{source}: expected {expected!r}, found {token!r}")
        position += 1
        return token

    def peek():
        if position >= len(tokens):
            raise KitError(f"{source}: Liberty ends early")
        return tokens[position]

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            token = take()
            if token != ",":
                values.append(token.strip('"'))
        take(")")
        return values

    def body(kind, values):
        result = Group(kind, values)
        take("{")
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                value = []
                while peek() != ";":
                    value.append(take().strip('"'))
                take(";")
                result.attributes[name] = " ".join(value)
                continue
            listed = arguments()
            if peek() == "{":
                result.groups.append(body(name, listed))
                continue
            if peek() == ";":
                take(";")
            result.complex.setdefault(name, []).append(listed)
        take("}")
        return result

    kind = take()
    parsed = body(kind, arguments())
    if position != len(tokens):
        raise KitError(f"{source}: text after the end of group {parsed.kind}")
    return parsed


def group_end(text, start, source):
    """Index just past the brace that closes the group whose opening brace is at start."""
    depth = 0
    index = start
    quoted = False
    while index < len(text):
        character = text[index]
        if quoted:
            if character == "\\":
                index += 1
            elif character == '"':
                quoted = False
        elif character == '"':
            quoted = True
        elif text.startswith("/*", index):
            close = text.find("*/", index + 2)
            if close < 0:
                break
            index = close + 1
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise KitError(f"{source}: a group is not closed")


CELL_START = re.compile(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{')


def read_liberty(path, cell):
    """(library group without cells, cell group) of one cell; the rest of the file is not parsed."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such Liberty")
    text = path.read_text(errors="replace")
    first = CELL_START.search(text)
    if first is None:
        raise KitError(f"{path}: no cell groups")
    library = parse_group(lex(text[:first.start()] + "}", path), path)
    if library.kind != "library":
        raise KitError(f"{path}: the first group is {library.kind}, not library")
    for match in CELL_START.finditer(text):
        if match.group(1) == cell:
            end = group_end(text, match.end() - 1, path)
            return library, parse_group(lex(text[match.start():end], path), path)
    raise KitError(f"{path}: no cell {cell}")


# ----------------------------------------------------------------------------
# Liberty delay tables
# ----------------------------------------------------------------------------

def numbers(text, source):
    values = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise KitError(f"{source}: {item.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise KitError(f"{source}: {item.strip()!r} is not finite")
        values.append(value)
    return values


def unit_scales(library, source):
    time_unit = library.attributes.get("time_unit", "").replace(" ", "").lower()
    if time_unit not in TIME_UNITS:
        raise KitError(f"{source}: time_unit {time_unit or 'missing'} is not one of {', '.join(TIME_UNITS)}")
    load_unit = library.complex.get("capacitive_load_unit")
    if not load_unit or len(load_unit[0]) != 2 or load_unit[0][1].lower() not in CAP_UNITS:
        raise KitError(f"{source}: capacitive_load_unit is missing or not in pf or ff")
    scale = numbers(load_unit[0][0], source)[0]
    return TIME_UNITS[time_unit], scale * CAP_UNITS[load_unit[0][1].lower()]


def interpolate(axis, value, source):
    """(lower index, share) of value on a rising axis; a value outside the axis is an error."""
    if len(axis) == 1:
        if not math.isclose(value, axis[0], rel_tol=1e-6):
            raise KitError(f"{source}: {value:.6g} is off a one-point index {axis[0]:.6g}")
        return 0, 0.0
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise KitError(f"{source}: index does not rise")
    tolerance = 1e-6 * (axis[-1] - axis[0])
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise KitError(f"{source}: {value:.6g} is outside the index {axis[0]:.6g} to {axis[-1]:.6g}")
    for index in range(len(axis) - 1):
        if value <= axis[index + 1] + tolerance:
            share = (value - axis[index]) / (axis[index + 1] - axis[index])
            return index, min(max(share, 0.0), 1.0)
    return len(axis) - 2, 1.0


def table_value(table, templates, transition, load, source):
    """Bilinear value of one delay table at a transition and load given in library units."""
    template = templates.get(table.arguments[0] if table.arguments else "")
    if template is None:
        raise KitError(f"{source}: {table.kind} uses no known lu_table_template")
    variables = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
    if sorted(variables, key=str) != sorted([TRANSITION, LOAD]):
        raise KitError(f"{source}: template {table.arguments[0]} has variables {variables}, "
                       f"not {TRANSITION} and {LOAD}")
    axes = []
    for number in (1, 2):
        entry = table.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
        if not entry or len(entry[0]) != 1:
            raise KitError(f"{source}: {table.kind} has no index_{number}")
        axes.append(numbers(entry[0][0], source))
    if "values" not in table.complex:
        raise KitError(f"{source}: {table.kind} has no values")
    rows = [numbers(row, source) for row in table.complex["values"][0]]
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise KitError(f"{source}: {table.kind} values are not {len(axes[0])} by {len(axes[1])}")

    point = [transition if variable == TRANSITION else load for variable in variables]
    first, first_share = interpolate(axes[0], point[0], source)
    second, second_share = interpolate(axes[1], point[1], source)

    def corner(row, column):
        row = min(row, len(axes[0]) - 1)
        column = min(column, len(axes[1]) - 1)
        return rows[row][column]

    low = corner(first, second) + second_share * (corner(first, second + 1) - corner(first, second))
    high = corner(first + 1, second) + second_share * (corner(first + 1, second + 1) - corner(first + 1, second))
    return low + first_share * (high - low)


@dataclass(frozen=True)
class Delay:
    seconds: float
    arc:     str
    nominal: dict


def worst_delay(path, cell, transition_s, load_f):
    """Largest cell_rise or cell_fall of a cell over all its arcs at one transition and load."""
    library, group = read_liberty(path, cell)
    source = f"{path}: {cell}"
    time_scale, load_scale = unit_scales(library, path)
    templates = {template.arguments[0]: template for template in library.children("lu_table_template")
                 if template.arguments}
    transition, load = transition_s / time_scale, load_f / load_scale
    nominal = {}
    for key in ("nom_voltage", "nom_temperature"):
        if key not in library.attributes:
            raise KitError(f"{path}: no {key}")
        nominal[key] = numbers(library.attributes[key], path)[0]

    delays = []
    for pin in group.children("pin"):
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin", "?")
            sense = timing.attributes.get("timing_sense", "")
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.children(kind)
                if len(tables) != 1:
                    raise KitError(f"{source}: arc {related} to {pin.arguments[0]} has "
                                   f"{len(tables)} {kind} tables")
                value = table_value(tables[0], templates, transition, load,
                                    f"{source}: {related} to {pin.arguments[0]} {kind}")
                arc = f"{related} to {pin.arguments[0]} {kind} {sense}".rstrip()
                delays.append((value * time_scale, arc))
    if not delays:
        raise KitError(f"{source}: no cell_rise or cell_fall tables")
    seconds, arc = max(delays, key=lambda item: item[0])
    return Delay(seconds, arc, nominal)
