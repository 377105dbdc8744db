# ----------------------------------------------------------------------------
# stick.py: stick grid reader
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

NET_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
SUPPLIES = ("VPWR", "VGND")
ROW_KINDS = ("p", "n", "li", "po", "pl", "nl", "m1", "pw", "nw", "pt", "sp")
GRID_KINDS = ("p", "n", "li", "po", "pl", "nl", "m1")
PFET_TYPES = ("hvt",)


class StickError(Exception):
    def __init__(self, path, line, column, message):
        self.path = str(path)
        self.line = line
        self.column = column
        self.message = message
        super().__init__(f"{self.path}:{line}:{column}: {message}")


@dataclass
class Token:
    text: str
    line: int
    column: int


@dataclass
class Row:
    kind: str
    line: int
    tokens: list
    attached: "Row" = None


@dataclass
class Stick:
    path: Path
    cell: str
    cell_line: int
    nets: set
    ports: list
    sites: int = None
    sites_token: Token = None
    p: Row = None
    n: Row = None
    tracks: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    runs: dict = field(default_factory=dict)
    stack: list = field(default_factory=list)
    metal: list = field(default_factory=list)
    pwidth: Row = None
    nwidth: Row = None
    ptype: Row = None
    pitch: Row = None

    # Grid positions: even indices are slots, odd ones are gate columns
    @property
    def columns(self):
        return (len(self.p.tokens) - 1) // 2

    def is_break(self, index):
        return index % 2 == 0 and "|" in self.p.tokens[index].text


# ----------------------------------------------------------------------------
# Tokenising
# ----------------------------------------------------------------------------

def _split(path, number, text):
    tokens = []
    for match in re.finditer(r"\S+", text):
        tokens.append(Token(match.group(0), number, match.start() + 1))
    return tokens


def read(path, ports, supplies=SUPPLIES):
    path = Path(path)
    if not path.is_file():
        raise StickError(path, 0, 0, "stick file not found")
    lines = path.read_text().splitlines()

    cell, cell_line, sites, sites_token = None, 0, None, None
    nets = set(ports)
    rows = []
    for number, raw in enumerate(lines, 1):
        text = raw.split("#", 1)[0].rstrip()
        if not text.strip():
            continue
        tokens = _split(path, number, text)
        head = tokens[0]
        if head.text == "cell":
            if len(tokens) != 2:
                raise StickError(path, number, head.column, "cell takes one name")
            cell, cell_line = tokens[1].text, number
        elif head.text == "sites":
            if len(tokens) != 2 or not tokens[1].text.isdigit():
                raise StickError(path, number, head.column, "sites takes one whole number")
            sites = int(tokens[1].text)
            sites_token = tokens[1]
        elif head.text == "nets":
            for token in tokens[1:]:
                if not NET_PATTERN.match(token.text):
                    raise StickError(path, number, token.column, f"bad net name '{token.text}'")
                if token.text in nets:
                    raise StickError(path, number, token.column, f"net '{token.text}' declared twice")
                nets.add(token.text)
        elif head.text in ROW_KINDS:
            rows.append(Row(head.text, number, tokens[1:]))
        else:
            raise StickError(path, number, head.column, f"unknown row '{head.text}'")

    if cell is None:
        raise StickError(path, 1, 1, "no cell line")
    stick = Stick(path, cell, cell_line, nets, list(ports), sites)
    stick.sites_token = sites_token
    _arrange(stick, rows)
    _check_tokens(stick, supplies)
    return stick


# ----------------------------------------------------------------------------
# Row order
# ----------------------------------------------------------------------------

def _arrange(stick, rows):
    path = stick.path
    grid = [row for row in rows if row.kind in GRID_KINDS]
    if not grid:
        raise StickError(path, stick.cell_line, 1, "no p row")
    width = len(grid[0].tokens)
    for row in rows:
        if len(row.tokens) != width:
            if len(row.tokens) > width:
                column = row.tokens[width].column
            else:
                column = row.tokens[-1].column if row.tokens else 1
            raise StickError(path, row.line, column,
                             f"ragged row: {len(row.tokens)} entries where the grid has {width}")
    if width < 3 or width % 2 == 0:
        raise StickError(path, grid[0].line, 1, "a row needs an odd number of entries, slots around columns")

    # p first, its li1 run, tracks and poly rows, the n run, then n; m1 rows
    # ride on the p, li or n row above them
    order = [row.kind for row in grid]
    if order[0] != "p":
        raise StickError(path, grid[0].line, 1, "the first grid row must be p")
    previous = None
    for row in grid:
        if row.kind == "p":
            if stick.p is not None:
                raise StickError(path, row.line, 1, "second p row")
            stick.p = row
        elif row.kind == "m1":
            if previous is None or previous.kind not in ("p", "li", "n"):
                raise StickError(path, row.line, 1, "an m1 row must follow a p, li or n row")
            row.attached = previous
            stick.metal.append(row)
        elif stick.n is not None:
            message = "second n row" if row.kind == "n" else f"{row.kind} row below the n row"
            raise StickError(path, row.line, 1, message)
        elif row.kind == "n":
            stick.n = row
        else:
            _place(stick, row)
        previous = row
    if stick.n is None:
        raise StickError(path, grid[-1].line, 1, "no n row")
    if len(stick.tracks) > 3:
        raise StickError(path, stick.tracks[3].line, 1, "the template holds three li1 tracks")

    for row in rows:
        if row.kind in ("pw", "nw", "pt", "sp"):
            slot = {"pw": "pwidth", "nw": "nwidth", "pt": "ptype", "sp": "pitch"}[row.kind]
            if getattr(stick, slot) is not None:
                raise StickError(path, row.line, 1, f"second {row.kind} row")
            setattr(stick, slot, row)
    for kind, slot in (("pw", "pwidth"), ("nw", "nwidth")):
        if getattr(stick, slot) is None:
            raise StickError(path, stick.p.line, 1, f"no {kind} row")


def _place(stick, row):
    """One row of the stack between the p and n rows."""
    path = stick.path
    if row.kind == "pl":
        if "p" in stick.runs:
            raise StickError(path, row.line, 1, "second pl row")
        if stick.stack:
            raise StickError(path, row.line, 1, "the pl row must sit right below the p row")
        stick.runs["p"] = row
    elif row.kind == "nl":
        if "n" in stick.runs:
            raise StickError(path, row.line, 1, "second nl row")
        stick.runs["n"] = row
    elif row.kind == "li":
        stick.tracks.append(row)
    else:
        stick.poly.append(row)
    if "n" in stick.runs and row is not stick.runs["n"]:
        raise StickError(path, stick.runs["n"].line, 1, "the nl row must sit right above the n row")
    stick.stack.append(row)


# ----------------------------------------------------------------------------
# Token checks
# ----------------------------------------------------------------------------

def _net(stick, token, text):
    if not NET_PATTERN.match(text):
        raise StickError(stick.path, token.line, token.column, f"bad net name '{text}'")
    if text not in stick.nets:
        raise StickError(stick.path, token.line, token.column, f"unknown net '{text}'")
    return text


def _check_tokens(stick, supplies):
    width = len(stick.p.tokens)
    breaks = {index for index in range(0, width, 2) if stick.is_break(index)}
    for index in breaks:
        if index in (0, width - 1):
            token = stick.p.tokens[index]
            raise StickError(stick.path, token.line, token.column, "a break cannot sit at the cell edge")

    for row in [stick.p, stick.n] + stick.stack + stick.metal:
        for index, token in enumerate(row.tokens):
            parts = token.text.split("|")
            if index in breaks:
                if len(parts) != 2 and token.text != ".":
                    raise StickError(stick.path, token.line, token.column, "a break slot takes left|right")
            elif len(parts) != 1:
                raise StickError(stick.path, token.line, token.column, "a break must be drawn in the p row first")
            for part in parts:
                _check_entry(stick, row, index, token, part, supplies)

    for row in (stick.pwidth, stick.nwidth, stick.ptype):
        if row is None:
            continue
        for index, token in enumerate(row.tokens):
            if index % 2 == 0:
                if token.text not in (".", ".|."):
                    raise StickError(stick.path, token.line, token.column, "slots carry no device entry")
            elif row.kind == "pt":
                if token.text not in PFET_TYPES:
                    raise StickError(stick.path, token.line, token.column,
                                     f"pfet type '{token.text}' is not one the template draws ({', '.join(PFET_TYPES)})")
            elif _number(token.text) is None:
                raise StickError(stick.path, token.line, token.column, f"width '{token.text}' is not a number")

    if stick.pitch is not None:
        for index, token in enumerate(stick.pitch.tokens):
            if token.text != ".":
                _check_pitch(stick, index, token, breaks)


def _check_pitch(stick, index, token, breaks):
    if index % 2:
        message = "gate columns carry no slot pitch"
    elif index in (0, len(stick.p.tokens) - 1):
        message = "a slot pitch cannot sit at the cell edge"
    elif index in breaks:
        message = "a break slot takes no slot pitch"
    elif _number(token.text) is None:
        message = f"slot pitch '{token.text}' is not a number"
    else:
        return
    raise StickError(stick.path, token.line, token.column, message)


def _number(text):
    # float() takes nan and inf, which no width or pitch can be
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _check_entry(stick, row, index, token, text, supplies):
    slot = index % 2 == 0
    if row.kind in ("p", "n"):
        if slot:
            name = text[1:] if text.startswith("~") else text
            _net(stick, token, name)
            other = "VGND" if row.kind == "p" else "VPWR"
            if name == other:
                raise StickError(stick.path, token.line, token.column, f"{name} cannot sit in the {row.kind} row")
        else:
            _net(stick, token, text)
            if text in supplies:
                raise StickError(stick.path, token.line, token.column, "a gate tied to a rail is not drawn")
        return
    if text == ".":
        return
    if row.kind in ("li", "po"):
        name = text[1:] if text.startswith("*") else text
        _net(stick, token, name)
        if name in supplies:
            raise StickError(stick.path, token.line, token.column, "rails are drawn by the template")
        return
    name = text[1:] if text.startswith("@") and row.kind == "m1" else text
    _net(stick, token, name)
    if name in supplies:
        raise StickError(stick.path, token.line, token.column, "rails are drawn by the template")
