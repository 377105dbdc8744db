# ----------------------------------------------------------------------------
# cell.py: cell table loader and Boolean function evaluator
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DIRECTIONS = ("input", "output", "inout")
USES       = ("power", "ground")
SUPPLIES   = {"VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class CellTableError(Exception):
    pass


class FunctionError(ValueError):
    pass


def table_path(cell):
    return Path("cells", cell, "cell.toml")


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

# Liberty binds ! tighter than ^, ^ tighter than &, and & tighter than |.
# Verilog puts & above ^, so rendered text always brackets a mixed operand.
OPERATORS = {"|": "or", "&": "and", "^": "xor"}
SYMBOLS   = {kind: symbol for symbol, kind in OPERATORS.items()}
LEVELS    = ("|", "&", "^")
TOKEN     = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


def tokenize(text):
    tokens = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            column = len(text) - len(text[position:].lstrip())
            raise FunctionError(f"unexpected {text[column]!r} at column {column + 1}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        node = self.binary(0)
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} after a complete expression")
        return node

    def binary(self, level):
        if level == len(LEVELS):
            return self.unary()
        symbol = LEVELS[level]
        operands = [self.binary(level + 1)]
        while self.peek() == symbol:
            self.take()
            operands.append(self.binary(level + 1))
        if len(operands) == 1:
            return operands[0]
        return (OPERATORS[symbol], tuple(operands))

    def unary(self):
        token = self.take()
        if token == "!":
            return ("not", self.unary())
        if token == "(":
            node = self.binary(0)
            if self.take() != ")":
                raise FunctionError("missing ')'")
            return node
        if token is None:
            raise FunctionError("expression ends early")
        if not IDENTIFIER.match(token):
            raise FunctionError(f"unexpected {token!r} where a pin name belongs")
        return ("pin", token)


def parse_function(text):
    return Parser(text).parse()


def function_pins(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "not":
        return function_pins(node[1])
    return set().union(*(function_pins(operand) for operand in node[1]))


def evaluate(function, values):
    node = parse_function(function) if isinstance(function, str) else function
    kind = node[0]
    if kind == "pin":
        if node[1] not in values:
            raise FunctionError(f"no value given for pin {node[1]}")
        return 1 if values[node[1]] else 0
    if kind == "not":
        return 1 - evaluate(node[1], values)
    results = [evaluate(operand, values) for operand in node[1]]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


def render(function, invert="!"):
    node = parse_function(function) if isinstance(function, str) else function
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "not":
        operand = render(node[1], invert)
        if node[1][0] in SYMBOLS:
            operand = f"({operand})"
        return invert + operand
    parts = []
    for operand in node[1]:
        text = render(operand, invert)
        parts.append(f"({text})" if operand[0] in SYMBOLS else text)
    return f" {SYMBOLS[kind]} ".join(parts)


# ----------------------------------------------------------------------------
# Cell tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    name:      str
    direction: str
    use:       str | None   = None
    function:  str | None   = None
    tree:      tuple | None = field(default=None, repr=False, compare=False)

    @property
    def supply(self):
        return self.use is not None


@dataclass(frozen=True)
class Node:
    name:     str
    function: str
    tree:     tuple = field(repr=False, compare=False)


@dataclass(frozen=True)
class Counterpart:
    cell: str
    pins: dict


@dataclass(frozen=True)
class CellTable:
    path:         Path
    name:         str
    summary:      str
    drive:        int
    ports:        tuple
    pins:         dict
    data:         dict = field(repr=False, compare=False)
    nodes:        dict = field(default_factory=dict)
    counterparts: tuple = ()

    def ordered(self, predicate=lambda pin: True):
        return [self.pins[port] for port in self.ports if predicate(self.pins[port])]

    @property
    def inputs(self):
        return self.ordered(lambda pin: pin.direction == "input" and not pin.supply)

    @property
    def outputs(self):
        return self.ordered(lambda pin: pin.direction == "output")

    @property
    def signals(self):
        return self.ordered(lambda pin: not pin.supply)

    @property
    def supplies(self):
        return self.ordered(lambda pin: pin.supply)


def load(path):
    path = Path(path)

    def fail(message):
        raise CellTableError(f"{path}: {message}")

    if not path.is_file():
        fail("no such cell table")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        fail(f"not valid TOML ({error})")

    # Header keys
    name = data.get("name")
    if not isinstance(name, str) or not IDENTIFIER.match(name):
        fail("name must be a cell name string")
    summary = data.get("summary")
    if not isinstance(summary, str) or not summary.strip():
        fail("summary must be a non-empty string")
    drive = data.get("drive")
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        fail("drive must be a positive integer")
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports:
        fail("ports must be a non-empty list of pin names")
    for port in ports:
        if not isinstance(port, str) or not IDENTIFIER.match(port):
            fail(f"port {port!r} is not a pin name")
    duplicates = sorted({port for port in ports if ports.count(port) > 1})
    if duplicates:
        fail(f"ports lists {', '.join(duplicates)} more than once")

    # Ports against pin entries
    entries = data.get("pin")
    if not isinstance(entries, dict):
        fail("no [pin.NAME] entries")
    for port in ports:
        if port not in entries:
            fail(f"port {port} has no [pin.{port}] entry")
    for entry in entries:
        if entry not in ports:
            fail(f"[pin.{entry}] is not listed in ports")

    # Directions and supplies
    pins = {}
    for port in ports:
        entry = entries[port]
        if not isinstance(entry, dict):
            fail(f"pin {port}: [pin.{port}] must be a table")
        direction = entry.get("direction")
        if direction not in DIRECTIONS:
            fail(f"pin {port}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        use = entry.get("use")
        if use is not None and use not in USES:
            fail(f"pin {port}: use {use!r} is not one of {', '.join(USES)}")
        if use is not None and direction == "output":
            fail(f"pin {port}: a supply cannot be an output")
        if port in SUPPLIES and use != SUPPLIES[port]:
            fail(f"pin {port}: a {port} supply needs use = \"{SUPPLIES[port]}\"")
        if use is not None and port not in SUPPLIES:
            fail(f"pin {port}: supplies are named {', '.join(SUPPLIES)}")
        pins[port] = Pin(port, direction, use, entry.get("function"))
    missing = [supply for supply in SUPPLIES if supply not in pins]
    if missing:
        fail(f"supply pins {', '.join(missing)} are missing")

    # Output functions
    inputs = {pin.name for pin in pins.values() if pin.direction == "input" and not pin.supply}
    for port, pin in pins.items():
        if pin.direction != "output":
            if pin.function is not None:
                fail(f"pin {port}: only an output has a function")
            continue
        if pin.function is None:
            fail(f"pin {port}: output has no function")
        if not isinstance(pin.function, str):
            fail(f"pin {port}: function must be a string")
        try:
            tree = parse_function(pin.function)
        except FunctionError as error:
            fail(f"pin {port}: function {pin.function!r} does not parse ({error})")
        unknown = sorted(function_pins(tree) - set(pins))
        if unknown:
            fail(f"pin {port}: function {pin.function!r} names unknown pin {', '.join(unknown)}")
        stray = sorted(function_pins(tree) - inputs)
        if stray:
            fail(f"pin {port}: function {pin.function!r} names {', '.join(stray)}, "
                 f"which is not an input")
        pins[port] = Pin(port, pin.direction, pin.use, pin.function, tree)

    # Stated internal nodes
    nodes = {}
    entries = data.get("node", {})
    if not isinstance(entries, dict):
        fail("node must be a table of [node.NAME] entries")
    for node, entry in entries.items():
        if not IDENTIFIER.match(node) or node in pins:
            fail(f"node {node!r} must be an internal net name, not a pin")
        if not isinstance(entry, dict) or not isinstance(entry.get("function"), str):
            fail(f"node {node}: needs a function string")
        try:
            tree = parse_function(entry["function"])
        except FunctionError as error:
            fail(f"node {node}: function {entry['function']!r} does not parse ({error})")
        stray = sorted(function_pins(tree) - inputs)
        if stray:
            fail(f"node {node}: function names {', '.join(stray)}, which is not an input")
        nodes[node] = Node(node, entry["function"], tree)
    for swing in data.get("swing", []):
        if not isinstance(swing, dict) or swing.get("node") not in nodes:
            fail(f"swing entry {swing!r} names no [node.NAME] entry")

    # Kit counterparts, with each kit pin mapped to a pin of this cell
    counterparts = []
    for entry in data.get("counterpart", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
            fail("a [[counterpart]] needs a cell name")
        mapping = entry.get("pins")
        if not isinstance(mapping, dict) or not mapping:
            fail(f"counterpart {entry['cell']}: pins must map kit pins to pins of this cell")
        for kit_pin, own_pin in mapping.items():
            if own_pin not in pins or pins[own_pin].supply:
                fail(f"counterpart {entry['cell']}: {kit_pin} maps to {own_pin!r}, which is no signal pin")
        counterparts.append(Counterpart(entry["cell"], dict(mapping)))

    return CellTable(path, name, summary, drive, tuple(ports), pins, data, nodes, tuple(counterparts))
