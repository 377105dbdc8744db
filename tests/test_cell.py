# ----------------------------------------------------------------------------
# test_cell.py: cell table loader and evaluator tests
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from boxa.cell import (CellTableError, FunctionError, evaluate, function_pins, load,
                       parse_function, render)

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "tables"
CASE   = ROOT / "tests" / "cases" / "boxa_case_1" / "cell.toml"


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def test_committed_table_loads():
    table = load(ROOT / "cells" / "boxa_xnx2_1" / "cell.toml")
    assert table.name == "boxa_xnx2_1"
    assert table.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X", "XN")
    assert [pin.name for pin in table.inputs] == ["A", "B"]
    assert [pin.name for pin in table.outputs] == ["X", "XN"]
    assert [pin.name for pin in table.supplies] == ["VGND", "VNB", "VPB", "VPWR"]
    assert table.pins["XN"].function == "!(A ^ B)"


def test_case_table_keeps_order_and_other_sections():
    table = load(CASE)
    assert table.ports[:3] == ("C", "A", "B")
    assert [pin.name for pin in table.inputs] == ["C", "A", "B"]
    assert [pin.name for pin in table.signals] == ["C", "A", "B", "Y", "X"]
    assert table.data["device"][0]["name"] == "MN0"
    assert table.data["swing"][0]["node"] == "x0"
    assert table.pins["VPWR"].use == "power" and table.pins["VNB"].use == "ground"


@pytest.mark.parametrize("file, message", [
    ("missing_pin.toml",          "port B has no [pin.B] entry"),
    ("extra_pin.toml",            "[pin.Q] is not listed in ports"),
    ("bad_direction.toml",        "direction 'bidir' is not one of"),
    ("no_function.toml",          "pin X: output has no function"),
    ("unknown_function_pin.toml", "names unknown pin D"),
    ("function_syntax.toml",      "does not parse"),
    ("not_toml.toml",             "not valid TOML"),
])
def test_garbled_table_is_rejected(file, message):
    path = TABLES / file
    with pytest.raises(CellTableError) as error:
        load(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_missing_table_is_rejected(tmp_path):
    path = tmp_path / "cells" / "nocell" / "cell.toml"
    with pytest.raises(CellTableError, match="no such cell table") as error:
        load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("change, message", [
    (('function  = "A & B ^ C"', 'function  = "A ^ VPWR"'), "VPWR, which is not an input"),
    (('[pin.A]\ndirection = "input"', '[pin.A]\ndirection = "input"\nfunction = "B"'),
     "only an output has a function"),
    (('use       = "power"\n\n[pin.VPWR]', 'use       = "ground"\n\n[pin.VPWR]'),
     'a VPB supply needs use = "power"'),
    (('"Y", "X"]', '"Y", "X", "A"]'), "ports lists A more than once"),
    (('drive   = 1', 'drive   = 0'), "drive must be a positive integer"),
    (('[node.x0]\nfunction = "A & B"', '[node.x0]\nfunction = "A & Y"'), "Y, which is not an input"),
    (('[node.x0]\nfunction = "A & B"', '[node.x0]\nfunction = "A &"'), "does not parse"),
    (('[node.x0]\nfunction = "A & B"', '[node.Y]\nfunction = "A & B"'), "must be an internal net name"),
    (('[node.x0]\nfunction = "A & B"', '[node.x1]\nfunction = "A & B"'), "names no [node.NAME] entry"),
    (('[node.x0]\nfunction = "A & B"', '[node.x0]\nlevel = 1'), "needs a function string"),
])
def test_inconsistent_table_is_rejected(tmp_path, change, message):
    text = CASE.read_text()
    assert change[0] in text
    path = tmp_path / "cell.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(CellTableError) as error:
        load(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

def vectors(names):
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def test_xor_and_xnor():
    for values in vectors("AB"):
        assert evaluate("A ^ B", values) == values["A"] ^ values["B"]
        assert evaluate("!(A ^ B)", values) == 1 - (values["A"] ^ values["B"])


@pytest.mark.parametrize("function, reference", [
    ("A & B ^ C",  lambda A, B, C: A & (B ^ C)),
    ("A | B & C",  lambda A, B, C: A | (B & C)),
    ("A ^ B | C",  lambda A, B, C: (A ^ B) | C),
    ("!A & B",     lambda A, B, C: (1 - A) & B),
    ("!(A | C) | B & !C", lambda A, B, C: (1 - (A | C)) | (B & (1 - C))),
    ("A^B^C",      lambda A, B, C: A ^ B ^ C),
    ("(A | B) & C", lambda A, B, C: (A | B) & C),
])
def test_liberty_precedence(function, reference):
    for values in vectors("ABC"):
        assert evaluate(function, values) == reference(**values), values


@pytest.mark.parametrize("function", ["A & B ^ C", "!(A | C) | B & !C", "!!A ^ (B | !C)"])
def test_render_keeps_meaning(function):
    tree = parse_function(function)
    for values in vectors("ABC"):
        assert evaluate(render(tree), values) == evaluate(tree, values)
    assert "!" not in render(tree, invert="~")


def test_function_pins():
    assert function_pins(parse_function("!(A | C) | B & !C")) == {"A", "B", "C"}


@pytest.mark.parametrize("function", ["", "A &", "(A", "A)", "A B", "A + B", "A & & B", "!"])
def test_malformed_function_is_rejected(function):
    with pytest.raises(FunctionError):
        parse_function(function)


def test_missing_input_value_is_rejected():
    with pytest.raises(FunctionError, match="no value given for pin B"):
        evaluate("A & B", {"A": 1})


# ----------------------------------------------------------------------------
# Internal nodes and kit counterparts
# ----------------------------------------------------------------------------

COUNTERPART = '\n[[counterpart]]\ncell = "nokit__cell"\npins = { P = "Y" }\n'


def test_nodes_and_counterparts_load(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text(CASE.read_text() + COUNTERPART)
    table = load(path)
    assert table.nodes["x0"].function == "A & B"
    assert evaluate(table.nodes["x0"].tree, {"A": 1, "B": 1, "C": 0}) == 1
    assert table.counterparts[0].cell == "nokit__cell" and table.counterparts[0].pins == {"P": "Y"}


@pytest.mark.parametrize("counterpart, message", [
    ('\n[[counterpart]]\ncell = "nokit__cell"\npins = { P = "VPWR" }\n', "which is no signal pin"),
    ('\n[[counterpart]]\ncell = "nokit__cell"\npins = { P = "Q" }\n', "which is no signal pin"),
    ('\n[[counterpart]]\ncell = "nokit__cell"\npins = {}\n', "pins must map kit pins"),
    ('\n[[counterpart]]\npins = { P = "Y" }\n', "needs a cell name"),
])
def test_bad_counterpart_is_rejected(tmp_path, counterpart, message):
    path = tmp_path / "cell.toml"
    path.write_text(CASE.read_text() + counterpart)
    with pytest.raises(CellTableError) as error:
        load(path)
    assert message in str(error.value)
