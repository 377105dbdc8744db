# ----------------------------------------------------------------------------
# test_stick_constructs.py: po, pl and nl row tests
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import gdstk
import pytest

from boxa import layout
from test_stick import rejects, run, work  # noqa: F401 (work is a fixture)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
CELL  = "boxa_case_inv"

POLY  = (66, 20)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)

SPACING = {LI1: 0.17, POLY: 0.21, MET1: 0.14, LICON: 0.17, MCON: 0.19}

P_BOTTOM_042 = 2.065      # lower edge of a 0.42 um pfet

MAGICRC   = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
TAP_RULES = {"nwell.4", "LU.2", "LU.3"}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def edited(work, name, *changes):
    """Copy of a case with entries replaced. A change is (row kind, which row of
    that kind, entry index, new text); an empty text drops the entry."""
    lines = (CASES / f"{name}.stick").read_text().splitlines()
    for kind, nth, index, text in changes:
        numbers = [number for number, line in enumerate(lines) if line.split()[:1] == [kind]]
        number = numbers[nth]
        match = list(re.finditer(r"\S+", lines[number]))[index + 1]
        start = match.start() - 1 if not text else match.start()
        lines[number] = lines[number][:start] + text + lines[number][match.end():]
    label = "_".join(f"{kind}{nth}{index}{text or 'none'}" for kind, nth, index, text in changes)
    path = work / "variants" / f"{name}_{re.sub(r'[^A-Za-z0-9.]', 'x', label)}.stick"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def converts(work, stick, capsys):
    code, captured, out = run(work, stick, capsys)
    assert code == 0, captured.err
    library = gdstk.read_gds(str(out))
    cells = library.top_level()
    assert [cell.name for cell in cells] == [CELL]
    return cells[0]


def drawn(stick):
    with open(CASES / "cell.toml", "rb") as handle:
        table = tomllib.load(handle)
    return layout.convert(stick, table)


def columns(drawing):
    """x of each grid position, by index."""
    return {position.index: position.x for position in drawing.grid if position.side == 0}


def shapes(drawing, layer, net=None, part=None):
    return [item for item in drawing.boxes if item.layer == layer
            and (net is None or item.net == net) and (part is None or item.part == part)]


def middle(item):
    return round((item.x0 + item.x1) / 2, 4), round((item.y0 + item.y1) / 2, 4)


def nearest(items, others):
    return round(min(a.gap(b) for a in items for b in others), 4)


def polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def holding(cell, layer, *points):
    """The one polygon of a layer that holds every point."""
    found = [polygon for polygon in polygons(cell, layer) if all(polygon.contain(point) for point in points)]
    assert len(found) == 1, points
    return found[0]


def spacing_faults(cell):
    """Pairs of separate shapes on one layer closer than the layer spacing."""
    faults = []
    for layer, need in SPACING.items():
        items = polygons(cell, layer)
        for first, a in enumerate(items):
            grown = gdstk.offset(a, need - 0.001, join="round", tolerance=1e-4)
            for b in items[first + 1:]:
                if gdstk.boolean(grown, b, "and"):
                    faults.append((layer, a.bounding_box(), b.bounding_box()))
    return faults


# ----------------------------------------------------------------------------
# Crossed pair and Z jog
# ----------------------------------------------------------------------------

def test_crossed_pair_geometry(work, capsys):
    stick = CASES / "construct_cross.stick"
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    x = columns(drawing)

    # A is one poly shape from the column 1 pfet to the column 3 nfet, and B
    # is two, one per column, each with its own contact
    assert len(polygons(cell, POLY)) == 3
    holding(cell, POLY, (x[1], 2.5), (x[2], 1.34), (x[3], 0.2))
    holding(cell, POLY, (x[1], 0.2), (x[1], 0.93))
    holding(cell, POLY, (x[3], 2.5), (x[3], 1.745))

    # Upper bar hugs the pfets, lower bar meets the A contact, and the jog joins them in slot 2
    upper, jog, lower = sorted(shapes(drawing, "poly", "A", "bar"), key=lambda item: -item.y1)
    assert (upper.x0, upper.y0, upper.x1, upper.y1) == (round(x[1] - 0.075, 3), 1.84, round(x[2] + 0.075, 3), 1.99)
    assert round(P_BOTTOM_042 - upper.y1, 3) == 0.075
    assert (jog.x0, jog.y0, jog.x1, jog.y1) == (round(x[2] - 0.075, 3), 0.765, round(x[2] + 0.075, 3), 1.99)
    assert (lower.x0, lower.y0, lower.x1, lower.y1) == (round(x[2] - 0.075, 3), 0.765, round(x[3] + 0.075, 3), 0.915)

    # Gate parts stretched to their bars and contacts
    stubs = {(middle(item)[0], item.net): (item.y0, item.y1) for item in shapes(drawing, "poly", part="gate")}
    assert stubs == {(x[1], "A"): (1.84, 2.615), (x[1], "B"): (0.105, 1.095),
                     (x[3], "B"): (1.58, 2.615), (x[3], "A"): (0.105, 1.095)}

    # Contacts hug the diffusion beside them
    contacts = {middle(item): item.net for item in shapes(drawing, "licon") if 0.7 < middle(item)[1] < 2.0}
    assert contacts == {(x[3], 1.745): "B", (x[1], 0.93): "B", (x[3], 0.93): "A"}
    diffs = shapes(drawing, "diff")
    for item in shapes(drawing, "licon"):
        if 0.7 < middle(item)[1] < 2.0:
            assert nearest([item], diffs) == (0.235 if middle(item)[1] > 1.34 else 0.19)

    # The jog passes each B contact at exactly the poly spacing
    assert nearest(shapes(drawing, "poly", "A"), shapes(drawing, "poly", "B")) == 0.21

    # B contacts joined through the track
    holding(cell, LI1, (x[1], 0.93), (x[2], 1.34), (x[3], 1.745))


# The jog is 0.21 um from the slot on either side, so the B contacts need
# 0.42 um from the slot, and half of each sp step moves them 0.005 um.
@pytest.mark.parametrize("pitch, error", [
    ("0.84", None),
    ("0.83", "poly of B is 0.205 um from poly of A (line 11, column 11); 0.21 um is needed"),
    ("0.80", "poly of B is 0.190 um from poly of A (line 11, column 11); 0.21 um is needed"),
])
def test_jog_needs_084_slot(work, capsys, pitch, error):
    stick = edited(work, "construct_cross", ("sp", 0, 2, pitch))
    if error:
        rejects(work, stick, capsys, 11, 21, error)
        return
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []


def test_jog_is_what_contacts_the_pfet_gate(work, capsys):
    stick = edited(work, "construct_cross", ("po", 0, 2, "."))
    rejects(work, stick, capsys, 9, 11, "split gate A/B needs a contact for each part")


# ----------------------------------------------------------------------------
# Gate contacts hugging the devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, height", [
    ("0.42", 1.745),
    ("0.65", 1.515),
    ("0.80", 1.365),
    ("1.00", 1.165),
])
def test_upper_contact_follows_pfet(work, capsys, width, height):
    stick = edited(work, "construct_hug", ("pw", 0, 1, width))
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    contact = shapes(drawing, "licon", "A")
    assert [middle(item)[1] for item in contact] == [height]
    assert nearest(contact, shapes(drawing, "diff", "p")) == 0.235

    # Bar moved down to the contact, clear of the pfet
    bar, = shapes(drawing, "poly", "A", "bar")
    pad, = shapes(drawing, "poly", "A", "pad")
    assert bar.y1 == pad.y1 == round(height + 0.165, 3)
    assert nearest([bar], shapes(drawing, "diff")) >= 0.075


@pytest.mark.parametrize("width, height", [("0.42", 0.93), ("0.65", 1.16)])
def test_lower_contact_follows_nfet(work, capsys, width, height):
    stick = edited(work, "construct_split_hug", ("nw", 0, 1, width))
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    contact = shapes(drawing, "licon", "B")
    assert [middle(item)[1] for item in contact] == [height]
    assert nearest(contact, shapes(drawing, "diff", "n")) == 0.19


# Each contact moves with its own device, so the two pads of a split column
# meet when the pfet and nfet widths add up to more than 1.115 um.
@pytest.mark.parametrize("pfet, nfet, error", [
    ("0.695", "0.42", None),
    ("0.70",  "0.42", "poly of B is 0.205 um from poly of A (line 8, column 6); 0.21 um is needed"),
    ("0.465", "0.65", None),
    ("0.47",  "0.65", "poly of B is 0.205 um from poly of A (line 8, column 6); 0.21 um is needed"),
])
def test_split_column_contacts_meet_at_1115(work, capsys, pfet, nfet, error):
    stick = edited(work, "construct_split_hug", ("pw", 0, 1, pfet), ("nw", 0, 1, nfet))
    if error:
        rejects(work, stick, capsys, 9, 6, error)
        return
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    assert nearest(shapes(drawing, "poly", "A"), shapes(drawing, "poly", "B")) == 0.21


# Contacts in one po row on neighbouring columns sit at one height, so they
# need the one-track pitch. The sp step moves both columns, so the nearest
# refused step is 0.01 um under the li1 spacing.
@pytest.mark.parametrize("pitch, error", [
    ("0.50", None),
    ("0.49", "li1 of B is 0.160 um from li1 of A (line 10, column 11); 0.17 um is needed"),
])
def test_po_contacts_on_neighbouring_columns(work, capsys, pitch, error):
    stick = edited(work, "construct_po_pads", ("sp", 0, 2, pitch))
    if error:
        rejects(work, stick, capsys, 10, 21, error)
        return
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    assert nearest(shapes(drawing, "li1", "A"), shapes(drawing, "li1", "B")) == 0.17


# ----------------------------------------------------------------------------
# Po rows between li1 tracks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, height", [
    ("construct_mid_top", 1.54),
    ("construct_mid_p",   1.34),
    ("construct_mid_n",   1.135),
])
def test_middle_row_height(work, capsys, name, height):
    converts(work, CASES / f"{name}.stick", capsys)
    drawing = drawn(CASES / f"{name}.stick")
    assert [middle(item)[1] for item in shapes(drawing, "licon", "A")] == [height]
    bar, = shapes(drawing, "poly", "A", "bar")
    assert (bar.y0, bar.y1) == (round(height - 0.075, 3), round(height + 0.075, 3))


@pytest.mark.parametrize("name, width, error", [
    ("construct_mid_p",   "0.825", None),
    ("construct_mid_p",   "0.83",  "gate contact is 0.230 um from the p diffusion; 0.235 um is needed"),
    ("construct_mid_top", "0.625", None),
    ("construct_mid_top", "0.63",  "gate contact is 0.230 um from the p diffusion; 0.235 um is needed"),
])
def test_middle_contact_to_pfet(work, capsys, name, width, error):
    stick = edited(work, name, ("pw", 0, 1, width))
    if error:
        rejects(work, stick, capsys, 8, 6, error)
        return
    converts(work, stick, capsys)
    drawing = drawn(stick)
    assert nearest(shapes(drawing, "licon", "A"), shapes(drawing, "diff", "p")) == 0.235


@pytest.mark.parametrize("width, error", [
    ("0.625", None),
    ("0.63",  "gate contact is 0.185 um from the n diffusion; 0.19 um is needed"),
])
def test_middle_contact_to_nfet(work, capsys, width, error):
    stick = edited(work, "construct_mid_n", ("nw", 0, 1, width))
    if error:
        rejects(work, stick, capsys, 9, 6, error)
        return
    converts(work, stick, capsys)
    drawing = drawn(stick)
    assert nearest(shapes(drawing, "licon", "A"), shapes(drawing, "diff", "n")) == 0.19


@pytest.mark.parametrize("width, error", [
    ("0.995", None),
    ("1.00",  "poly of A is 0.070 um from the p diffusion; 0.075 um is needed"),
])
def test_middle_bar_to_pfet(work, capsys, width, error):
    stick = edited(work, "construct_mid_bar", ("pw", 0, 1, width), ("pw", 0, 3, width))
    if error:
        rejects(work, stick, capsys, 9, 11, error)
        return
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    assert nearest(shapes(drawing, "poly", "A", "bar"), shapes(drawing, "diff", "p")) == 0.075

    # One bar joins both gates, so the contact on column 1 serves column 3
    x = columns(drawing)
    holding(cell, POLY, (x[1], 2.5), (x[2], 1.34), (x[3], 2.5), (x[0], 0.93))


# ----------------------------------------------------------------------------
# li1 along the diffusion rows
# ----------------------------------------------------------------------------

# The run ends on column 3, 0.21 um of li1 from the slot 4 strip at the
# default pitch, so slot 4 needs 0.34 um each side. The run carries on along
# column 3 to a contact of the other row, since li1 that ends on the column
# would join nothing.
@pytest.mark.parametrize("name, rail, line, other", [
    ("construct_pl_run", "VPWR", 12, 10),
    ("construct_nl_run", "VGND", 13, 14),
])
@pytest.mark.parametrize("pitch, distance", [("0.68", None), ("0.67", "0.165")])
def test_run_beside_rail_strip(work, capsys, name, rail, line, other, pitch, distance):
    stick = edited(work, name, ("sp", 0, 4, pitch))
    if distance:
        rejects(work, stick, capsys, line, 16,
                f"li1 of Y is {distance} um from li1 of {rail} (line {other}, column 26); 0.17 um is needed")
        return
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    assert nearest(shapes(drawing, "li1", "Y"), shapes(drawing, "li1", rail)) == 0.17
    x = columns(drawing)
    run, contact = (2.275, 0.445) if name == "construct_pl_run" else (0.445, 2.275)
    holding(cell, LI1, (x[0], run), (x[1], run), (x[2], run), (x[3], run), (x[3], 1.34), (x[4], 1.34),
            (x[4], contact))


# Slot 0 contact, run over both devices, then along column 3 past the A bar
# to the track and the slot 4 contact of the other row
@pytest.mark.parametrize("name, run, contact", [
    ("construct_pl_column", 2.275, 0.445),
    ("construct_nl_column", 0.445, 2.275),
])
def test_run_joins_down_a_gate_column(work, capsys, name, run, contact):
    stick = CASES / f"{name}.stick"
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    drawing = drawn(stick)
    x = columns(drawing)
    bar, = shapes(drawing, "poly", "A", "bar")
    holding(cell, LI1, (x[0], run), (x[1], run), (x[2], run), (x[3], run), (x[3], middle(bar)[1]),
            (x[3], 1.34), (x[4], 1.34), (x[4], contact))
    holding(cell, POLY, (x[0], middle(bar)[1]), (x[1], 2.5), (x[3], middle(bar)[1]), (x[3], 0.2))


def test_join_passes_po_rows_and_stops_at_li_dots(work, capsys):
    cell = converts(work, CASES / "construct_hug.stick", capsys)
    x = columns(drawn(CASES / "construct_hug.stick"))
    holding(cell, LI1, (x[2], 2.275), (x[2], 1.34), (x[2], 0.445))

    cell = converts(work, CASES / "construct_po_pads.stick", capsys)
    x = columns(drawn(CASES / "construct_po_pads.stick"))
    assert not any(polygon.contain((x[2], 1.6)) for polygon in polygons(cell, LI1))


# ----------------------------------------------------------------------------
# Token and row order errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, row, index, text, line, column, message", [
    ("construct_hug",    "po", 0, "*9A",    7,  6, "bad net name '9A'"),
    ("construct_hug",    "po", 0, "**A",    7,  6, "bad net name '*A'"),
    ("construct_hug",    "po", 0, "@A",     7,  6, "bad net name '@A'"),
    ("construct_hug",    "po", 2, "~Y",     7, 16, "bad net name '~Y'"),
    ("construct_hug",    "po", 2, "Z",      7, 16, "unknown net 'Z'"),
    ("construct_hug",    "po", 2, "VPWR",   7, 16, "rails are drawn by the template"),
    ("construct_hug",    "po", 0, "*VGND",  7,  6, "rails are drawn by the template"),
    ("construct_hug",    "po", 2, "A|A",    7, 16, "a break must be drawn in the p row first"),
    ("construct_hug",    "po", 2, "",       7, 11, "ragged row: 2 entries where the grid has 3"),
    ("construct_pl_run", "pl", 4, "@Y",    12, 26, "bad net name '@Y'"),
    ("construct_pl_run", "pl", 1, "*Y",    12, 11, "bad net name '*Y'"),
    ("construct_pl_run", "pl", 3, "~Y",    12, 21, "bad net name '~Y'"),
    ("construct_pl_run", "pl", 2, "VPWR",  12, 16, "rails are drawn by the template"),
    ("construct_pl_run", "pl", 6, ". Y",   12, 38, "ragged row: 8 entries where the grid has 7"),
    ("construct_nl_run", "nl", 2, "VGND",  13, 16, "rails are drawn by the template"),
    ("construct_nl_run", "nl", 4, "@Y",    13, 26, "bad net name '@Y'"),
    ("construct_nl_run", "nl", 3, "Z",     13, 21, "unknown net 'Z'"),
    ("construct_nl_run", "nl", 6, "",      13, 31, "ragged row: 6 entries where the grid has 7"),
])
def test_bad_token_is_rejected(work, capsys, name, row, index, text, line, column, message):
    rejects(work, edited(work, name, (row, 0, index, text)), capsys, line, column, message)


# An nl row out of place is reported on the row that comes between it and the n row
@pytest.mark.parametrize("name, line, column, message", [
    ("construct_order_pl_late",     7, 1, "the pl row must sit right below the p row"),
    ("construct_order_pl_second",   7, 1, "second pl row"),
    ("construct_order_nl_early",    6, 1, "the nl row must sit right above the n row"),
    ("construct_order_nl_second",   8, 1, "second nl row"),
    ("construct_order_po_below_n",  8, 1, "po row below the n row"),
    ("construct_order_pl_below_n",  8, 1, "pl row below the n row"),
    ("construct_order_nl_below_n",  8, 1, "nl row below the n row"),
    ("construct_order_m1_after_pl", 7, 1, "an m1 row must follow a p, li or n row"),
    ("construct_order_m1_after_nl", 8, 1, "an m1 row must follow a p, li or n row"),
    ("construct_order_po_float",    7, 6, "a po row must sit under the p row, over the n row or between two li rows"),
])
def test_row_order_is_rejected(work, capsys, name, line, column, message):
    rejects(work, CASES / f"{name}.stick", capsys, line, column, message)


@pytest.mark.parametrize("name, changes, line, column, message", [
    ("construct_hug",    [("po", 0, 2, "Y")],  7, 16, "poly of Y reaches no gate"),
    ("construct_hug",    [("po", 0, 2, "*Y")], 7, 16, "contact to Y has no Y gate beside it"),
    ("construct_hug",    [("po", 0, 1, "*Y")], 7, 11, "contact to Y on a column whose gates are A and A"),
    ("construct_pl_run", [("po", 0, 1, "."), ("po", 0, 2, ".")], 10, 11, "gate A has no contact"),
])
def test_unreached_poly_is_rejected(work, capsys, name, changes, line, column, message):
    rejects(work, edited(work, name, *changes), capsys, line, column, message)


# ----------------------------------------------------------------------------
# Magic DRC
# ----------------------------------------------------------------------------

DRC_SCRIPT = """\
crashbackups stop
drc off
gds read {{{gds}}}
load {cell}
select top cell
expand
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{ puts "RULE $why" }}
puts "DRC DONE"
quit -noprompt
"""

# Every case at the limit its tests put it on
GOOD = {
    "cross":      ("construct_cross", []),
    "split_wide": ("construct_split_hug", [("pw", 0, 1, "0.695")]),
    "split_tall": ("construct_split_hug", [("pw", 0, 1, "0.465"), ("nw", 0, 1, "0.65")]),
    "hug":        ("construct_hug", [("pw", 0, 1, "1.00")]),
    "mid_top":    ("construct_mid_top", [("pw", 0, 1, "0.625")]),
    "mid_p":      ("construct_mid_p", []),
    "mid_n":      ("construct_mid_n", []),
    "mid_bar":    ("construct_mid_bar", []),
    "po_pads":    ("construct_po_pads", []),
    "pl_run":     ("construct_pl_run", []),
    "nl_run":     ("construct_nl_run", []),
    "pl_column":  ("construct_pl_column", []),
    "nl_column":  ("construct_nl_column", []),
}


def magic_rules(folder, designs):
    """Rules that Magic reports for each GDS, by the rule name in parentheses."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(root) / MAGICRC
    if not rcfile.is_file():
        pytest.fail(f"no Magic setup at {rcfile}")
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the path")

    # One Magic per cell, all at once, to stay well under 30 s
    started = {}
    for name, gds in designs.items():
        script = folder / f"{name}.tcl"
        script.write_text(DRC_SCRIPT.format(gds=gds, cell=CELL))
        started[name] = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                         cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True)
    rules = {}
    for name, process in started.items():
        output, _ = process.communicate(timeout=120)
        if "DRC DONE" not in output:
            pytest.fail(f"Magic did not finish {name}:\n{output[-2000:]}")
        found = set()
        for why in re.findall(r"^RULE (.*)$", output, re.MULTILINE):
            match = re.search(r"\(([^()]*)\)\s*$", why)
            found.add(match.group(1) if match else why.strip())
        rules[name] = found
    return rules


def test_good_constructs_pass_magic_drc(work, capsys):
    designs = {}
    for label, (name, changes) in GOOD.items():
        stick = edited(work, name, *changes) if changes else CASES / f"{name}.stick"
        code, captured, out = run(work, stick, capsys, label)
        assert code == 0, captured.err
        designs[label] = out

    # The tap rules show that Magic read the devices
    assert magic_rules(work, designs) == {name: TAP_RULES for name in GOOD}


# ----------------------------------------------------------------------------
# Notches within one net
# ----------------------------------------------------------------------------

NOTCHES = {
    "construct_pl_notch": (10, 11, "li1 of Y leaves a gap of 0.040 um within itself; 0.17 um is needed"),
    "construct_nl_notch": ( 9, 11, "li1 of Y leaves a gap of 0.040 um within itself; 0.17 um is needed"),
    "construct_bar_hole": ( 7, 21, "poly of A leaves a gap of 0.170 um within itself; 0.21 um is needed"),
}


@pytest.mark.parametrize("name", list(NOTCHES))
def test_notch_within_one_net_is_rejected(work, capsys, name):
    rejects(work, CASES / f"{name}.stick", capsys, *NOTCHES[name])


# A contact in a slot widened past the default pitch stands 0.13 um off the
# gates beside it, above and below its bar
def test_po_contact_in_widened_slot_is_rejected(work, capsys):
    stick = edited(work, "construct_po_widened", ("po", 0, 2, "*A"), ("po", 0, 3, "A"))
    rejects(work, stick, capsys, 8, 11, "poly of A leaves a gap of 0.130 um within itself; 0.21 um is needed")


# With the notch check left out the same grids convert, and Magic reports
# the notches, so the refusal stands for a rule of the kit
@pytest.mark.parametrize("name, changes, found", [
    ("construct_pl_notch",   [], {"li.3", "li.c2"}),
    ("construct_nl_notch",   [], {"li.3", "li.c2"}),
    ("construct_bar_hole",   [], {"poly.2"}),
    ("construct_po_widened", [("po", 0, 2, "*A"), ("po", 0, 3, "A")], {"poly.2"}),
])
def test_refused_notch_is_a_drc_error(work, capsys, monkeypatch, name, changes, found):
    monkeypatch.setattr(layout.Drawing, "check_notches", lambda self: None)
    stick = edited(work, name, *changes) if changes else CASES / f"{name}.stick"
    code, captured, out = run(work, stick, capsys, name)
    assert code == 0, captured.err
    assert magic_rules(work, {name: out}) == {name: TAP_RULES | found}


# ----------------------------------------------------------------------------
# Holes within one net's met1
# ----------------------------------------------------------------------------

# A ring of met1 encloses a hole 0.585 um tall and the column pitch less
# 0.23 um wide: 0.1404 um2 at a pitch of 0.47 um, 0.1346 um2 at 0.46 um. The
# mcons that join the ring to the gate contacts sit at its corners, where
# their pads stay within the straps and leave the hole as it is.
@pytest.mark.parametrize("pitch, error", [
    ("0.47", None),
    ("0.46", "met1 of A encloses a hole of 0.135 um2; 0.14 um2 is needed"),
])
def test_met1_hole_needs_least_area(work, capsys, pitch, error):
    stick = edited(work, "construct_m1_ring", ("sp", 0, 2, pitch))
    if error:
        rejects(work, stick, capsys, 15, 21, error)
        return
    cell = converts(work, stick, capsys)
    assert spacing_faults(cell) == []
    outside = gdstk.boolean(gdstk.rectangle((0, 0.3), (3, 2.4)), polygons(cell, MET1), "not")
    holes = [piece for piece in outside if piece.area() < 0.5]
    assert len(holes) == 1 and round(holes[0].area(), 4) == 0.1404


# With the hole check left out the refused ring converts, and the kit's
# KLayout rule deck reports its hole under m1.7, while the accepted ring has
# none. Magic's deck as installed has no hole rule, so KLayout is run here
KLAYOUT_DECK = Path("sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def klayout_rules(folder, gds, cell):
    """Rule names of the kit's KLayout deck, back end only, that mark items in one layout."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH")
    deck = Path(os.environ["PDK_ROOT"]) / KLAYOUT_DECK
    report = folder / f"{gds.stem}.lyrdb"
    done = subprocess.run(["klayout", "-b", "-rd", f"input={gds}", "-rd", f"top_cell={cell}", "-rd",
                           f"report={report}", "-rd", "beol=1", "-r", str(deck)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    text = report.read_text()
    return set(re.findall(r"<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']+)'?</category>", text))


def test_refused_hole_is_a_drc_error(work, capsys, monkeypatch):
    monkeypatch.setattr(layout.Drawing, "check_holes", lambda self: None)
    found = {}
    for pitch in ("0.47", "0.46"):
        stick = edited(work, "construct_m1_ring", ("sp", 0, 2, pitch))
        code, captured, out = run(work, stick, capsys, f"ring_{pitch}")
        assert code == 0, captured.err
        found[pitch] = klayout_rules(work, out, CELL)
    assert "m1.7" not in found["0.47"]
    assert "m1.7" in found["0.46"]


# A refusal lands on an entry beside the fault, else on any entry of the net,
# else on the cell line when only the template drew the net
def test_refusal_without_an_entry_names_the_cell_line():
    from types import SimpleNamespace
    from boxa.stick import StickError
    fake = SimpleNamespace(stick=SimpleNamespace(path="x.stick", cell_line=3),
                           error=lambda token, message: StickError("x.stick", token.line, token.column, message))
    far = SimpleNamespace(x0=5.0, y0=0.0, x1=6.0, y1=1.0, token=SimpleNamespace(line=9, column=4))
    bare = SimpleNamespace(x0=0.0, y0=0.0, x1=1.0, y1=1.0, token=None)
    assert str(layout.Drawing.error_near(fake, [bare], (0.2, 0.2, 0.4, 0.4), "m")) == "x.stick:3:1: m"
    assert str(layout.Drawing.error_near(fake, [bare, far], (0.2, 0.2, 0.4, 0.4), "m")) == "x.stick:9:4: m"
