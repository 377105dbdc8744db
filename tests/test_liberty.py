# ----------------------------------------------------------------------------
# test_liberty.py: Liberty writer tests
# ----------------------------------------------------------------------------

import itertools
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import char_tables
from boxa import liberty
from boxa.cell import evaluate, load

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
CASE   = CASES / "boxa_case_1" / "cell.toml"
FILES  = ("boxa__tt_025C_1v80.lib", "boxa__ss_100C_1v60.lib")
CORNER = {
    "boxa__tt_025C_1v80.lib": ("tt_025C_1v80", 1.80, 25.0),
    "boxa__ss_100C_1v60.lib": ("ss_100C_1v60", 1.60, 100.0),
}


# ----------------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------------

LEXEME = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-]+)|([:;(){},]))')


def lex(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = []
    position = 0
    while text[position:].strip():
        match = LEXEME.match(text, position)
        assert match, f"cannot read Liberty at {text[position:position + 40]!r}"
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return tokens


def parse_statements(tokens, index=0):
    statements = []
    while index < len(tokens) and tokens[index] != "}":
        name = tokens[index]
        if tokens[index + 1] == ":":
            statements.append(("attribute", name, tokens[index + 2].strip('"'), None))
            index += 3
            assert tokens[index] == ";", f"attribute {name} is not closed"
            index += 1
            continue
        assert tokens[index + 1] == "(", f"unexpected {tokens[index + 1]!r} after {name}"
        close = tokens.index(")", index)
        arguments = [token.strip('"') for token in tokens[index + 2:close] if token != ","]
        index = close + 1
        if tokens[index] == "{":
            body, index = parse_statements(tokens, index + 1)
            assert tokens[index] == "}"
            statements.append(("group", name, arguments, body))
        else:
            assert tokens[index] == ";", f"statement {name} is not closed"
            statements.append(("complex", name, arguments, None))
        index += 1
    return statements, index


def read_library(path):
    statements, index = parse_statements(lex(Path(path).read_text()))
    assert len(statements) == 1 and statements[0][1] == "library"
    return statements[0]


def children(group, kind=None, name=None):
    return [statement for statement in group[3]
            if (kind is None or statement[0] == kind) and (name is None or statement[1] == name)]


def attribute(group, name):
    found = children(group, "attribute", name)
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0][2]


def walk(group):
    for statement in group[3] or []:
        yield statement
        if statement[0] == "group":
            yield from walk(statement)


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

def lef_text(cell, width):
    return (f"MACRO {cell}\n  CLASS CORE ;\n  FOREIGN {cell} ;\n  ORIGIN 0.000 0.000 ;\n"
            f"  SIZE {width:.3f} BY 2.720 ;\n  SITE unithd ;\nEND {cell}\nEND LIBRARY\n")


def tree(tmp_path, with_lef=True):
    cells = tmp_path / "cells"
    lef = tmp_path / "lef"
    (cells / "boxa_case_1").mkdir(parents=True)
    (cells / "boxa_xnx2_1").mkdir(parents=True)
    shutil.copy(CASE, cells / "boxa_case_1" / "cell.toml")
    shutil.copy(ROOT / "cells" / "boxa_xnx2_1" / "cell.toml", cells / "boxa_xnx2_1" / "cell.toml")
    lef.mkdir()
    (lef / "boxa_xnx2_1.lef").write_text(lef_text("boxa_xnx2_1", 6.44))
    if with_lef:
        (lef / "boxa_case_1.lef").write_text(lef_text("boxa_case_1", 2.76))
    for path in (CASE, ROOT / "cells" / "boxa_xnx2_1" / "cell.toml"):
        char_tables.write(tmp_path / "char", load(path))
    return ["--cells", str(cells), "--lef", str(lef), "--out", str(tmp_path / "lib"),
            "--char", str(tmp_path / "char")]


@pytest.fixture
def built(tmp_path):
    assert liberty.main(tree(tmp_path)) == 0
    return tmp_path / "lib"


def cell_group(library, name):
    found = [group for group in children(library, "group", "cell") if group[2] == [name]]
    assert len(found) == 1
    return found[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# ----------------------------------------------------------------------------
# Library contents
# ----------------------------------------------------------------------------

def test_writes_both_corners(built):
    assert sorted(path.name for path in built.iterdir()) == sorted(FILES)
    for file in FILES:
        assert read_library(built / file)[2] == [file.removesuffix(".lib")]


def test_header_names_generator(built):
    for file in FILES:
        header = (built / file).read_text().split("*/")[0]
        assert "boxa.liberty" in header
        assert "boxa.characterise" in header


def test_units_and_thresholds(built):
    for file in FILES:
        library = read_library(built / file)
        assert attribute(library, "time_unit") == "1ns"
        assert attribute(library, "voltage_unit") == "1V"
        assert attribute(library, "current_unit") == "1mA"
        assert attribute(library, "leakage_power_unit") == "1nW"
        assert attribute(library, "pulling_resistance_unit") == "1kohm"
        assert children(library, "complex", "capacitive_load_unit")[0][2] == ["1.0", "pf"]
        for edge in ("rise", "fall"):
            assert float(attribute(library, f"input_threshold_pct_{edge}")) == 50
            assert float(attribute(library, f"output_threshold_pct_{edge}")) == 50
            assert float(attribute(library, f"slew_lower_threshold_pct_{edge}")) == 20
            assert float(attribute(library, f"slew_upper_threshold_pct_{edge}")) == 80
        assert float(attribute(library, "slew_derate_from_library")) == 1.0


def test_corner_conditions(built):
    for file, (name, voltage, temperature) in CORNER.items():
        library = read_library(built / file)
        assert float(attribute(library, "nom_voltage")) == voltage
        assert float(attribute(library, "nom_temperature")) == temperature
        assert float(attribute(library, "nom_process")) == 1.0
        assert attribute(library, "default_operating_conditions") == name
        conditions = children(library, "group", "operating_conditions")
        assert [group[2] for group in conditions] == [[name]]
        assert float(attribute(conditions[0], "voltage")) == voltage
        assert float(attribute(conditions[0], "temperature")) == temperature
        supplies = {group[2][0]: float(group[2][1])
                    for group in children(library, "complex", "voltage_map")}
        assert supplies == {"VPWR": voltage, "VGND": 0.0, "VPB": voltage, "VNB": 0.0}


def test_area_from_lef(built):
    library = read_library(built / FILES[0])
    assert float(attribute(cell_group(library, "boxa_case_1"), "area")) == pytest.approx(2.76 * 2.72)
    assert float(attribute(cell_group(library, "boxa_xnx2_1"), "area")) == pytest.approx(6.44 * 2.72)


def test_pins_and_supplies(built):
    table = load(CASE)
    for file in FILES:
        cell = cell_group(read_library(built / file), "boxa_case_1")
        pg_pins = {group[2][0]: group for group in children(cell, "group", "pg_pin")}
        assert attribute(pg_pins["VPWR"], "pg_type") == "primary_power"
        assert attribute(pg_pins["VGND"], "pg_type") == "primary_ground"
        assert attribute(pg_pins["VPB"], "pg_type") == "nwell"
        assert attribute(pg_pins["VNB"], "pg_type") == "pwell"
        for name, group in pg_pins.items():
            assert attribute(group, "voltage_name") == name
        pins = children(cell, "group", "pin")
        assert [group[2][0] for group in pins] == [pin.name for pin in table.signals]
        for group in pins:
            pin = table.pins[group[2][0]]
            assert attribute(group, "direction") == pin.direction
            assert attribute(group, "related_power_pin") == "VPWR"
            assert attribute(group, "related_ground_pin") == "VGND"
            if pin.direction == "output":
                function = attribute(group, "function")
                for values in itertools.product((0, 1), repeat=3):
                    inputs = dict(zip("ABC", values))
                    assert evaluate(function, inputs) == evaluate(pin.function, inputs)
            else:
                assert not children(group, "attribute", "function")


def values(group):
    return [float(item) for row in children(group, "complex", "values")[0][2] for item in row.split(",")]


def flat(rows):
    return [value for row in rows for value in row]


def test_arcs_carry_their_tables(built):
    table = load(CASE)
    for file, (_, _, _) in CORNER.items():
        expected = char_tables.result(table, file.split("__")[1][:2])
        cell = cell_group(read_library(built / file), "boxa_case_1")
        pins = {group[2][0]: group for group in children(cell, "group", "pin")}
        for arc in expected["arcs"].values():
            timings = [group for group in children(pins[arc["output"]], "group", "timing")
                       if attribute(group, "related_pin") == arc["pin"]
                       and attribute(group, "timing_sense") == arc["sense"]
                       and attribute(group, "when") == arc["when"]]
            assert len(timings) == 1
            for kind, edge, figure in liberty.TABLES:
                found = values(children(timings[0], "group", kind)[0])
                assert found == pytest.approx(flat(arc["values"][edge][figure]))
            powers = [group for group in children(pins[arc["output"]], "group", "internal_power")
                      if attribute(group, "related_pin") == arc["pin"] and attribute(group, "when") == arc["when"]]
            assert len(powers) == 1
            assert values(children(powers[0], "group", "rise_power")[0]) == pytest.approx(flat(arc["values"]["rise"]["energy"]))
            assert values(children(powers[0], "group", "fall_power")[0]) == pytest.approx(flat(arc["values"]["fall"]["energy"]))


def test_one_timing_group_per_side_state(built):
    table = load(CASE)
    cell = cell_group(read_library(built / FILES[0]), "boxa_case_1")
    found = []
    for pin in children(cell, "group", "pin"):
        for group in children(pin, "group", "timing"):
            found.append((attribute(group, "related_pin"), pin[2][0], attribute(group, "when")))
    expected = [(arc["pin"], arc["output"], arc["when"]) for arc in char_tables.result(table, "tt")["arcs"].values()]
    assert sorted(found) == sorted(expected)
    assert len(set(found)) == len(found)
    assert all("|" not in condition for _, _, condition in found)


@pytest.mark.parametrize("condition", ["!B&!C", "B&C", "B&!C", "!C&B"])
def test_a_side_state_in_any_order_is_taken(condition):
    liberty.side_state(condition, "A", ["C", "A", "B"], "made-up")


@pytest.mark.parametrize("condition", ["!B&!C | B&C", "!B", "!B&!C&A", "!B&!B", "!B&!C&!C", "", "!B&!D"])
def test_a_when_that_is_not_one_side_state_fails(condition):
    with pytest.raises(liberty.LibertyError, match="not one side state"):
        liberty.side_state(condition, "A", ["C", "A", "B"], "made-up")


def test_a_single_input_takes_an_empty_when_only():
    liberty.side_state("", "A", ["A"], "made-up")
    with pytest.raises(liberty.LibertyError, match="not one side state"):
        liberty.side_state("A", "A", ["A"], "made-up")


def test_writer_refuses_a_when_of_two_states(tmp_path, capsys):
    arguments = tree(tmp_path)
    path = tmp_path / "char" / "boxa_case_1" / "tt.json"
    result = json.loads(path.read_text())
    first = next(iter(result["arcs"].values()))
    first["when"] = f"{first['when']} | {first['when']}"
    path.write_text(json.dumps(result))
    assert liberty.main(arguments) != 0
    assert "is not one side state" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_capacitance_and_leakage(built):
    table = load(CASE)
    expected = char_tables.result(table, "tt")
    cell = cell_group(read_library(built / FILES[0]), "boxa_case_1")
    leakage = children(cell, "group", "leakage_power")
    assert [attribute(group, "when") for group in leakage] == [state["when"] for state in expected["leakage"]]
    mean = sum(state["power"] for state in expected["leakage"]) / len(expected["leakage"])
    assert float(attribute(cell, "cell_leakage_power")) == pytest.approx(mean)
    pins = {group[2][0]: group for group in children(cell, "group", "pin")}
    assert float(attribute(pins["A"], "rise_capacitance")) == pytest.approx(0.002)
    assert float(attribute(pins["A"], "fall_capacitance")) == pytest.approx(0.0021)
    assert float(attribute(pins["A"], "capacitance")) == pytest.approx(0.00205)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "0.1", None])
def test_writer_refuses_a_value_that_is_not_a_finite_number(tmp_path, capsys, bad):
    arguments = tree(tmp_path)
    path = tmp_path / "char" / "boxa_case_1" / "tt.json"
    result = json.loads(path.read_text())
    first = next(iter(result["arcs"].values()))
    first["values"]["fall"]["delay"][3][4] = bad
    path.write_text(json.dumps(result))
    assert liberty.main(arguments) != 0
    assert "not a finite number" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_missing_tables_fail(tmp_path, capsys):
    arguments = tree(tmp_path)
    (tmp_path / "char" / "boxa_case_1" / "ss.json").unlink()
    assert liberty.main(arguments) != 0
    assert "ss.json" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_garbled_tables_fail(tmp_path, capsys):
    arguments = tree(tmp_path)
    path = tmp_path / "char" / "boxa_case_1" / "tt.json"
    path.write_text(path.read_text()[:-40])
    assert liberty.main(arguments) != 0
    assert "not JSON" in capsys.readouterr().err


def test_an_arc_without_values_fails(tmp_path, capsys):
    arguments = tree(tmp_path)
    path = tmp_path / "char" / "boxa_case_1" / "ss.json"
    result = json.loads(path.read_text())
    del next(iter(result["arcs"].values()))["values"]
    path.write_text(json.dumps(result))
    assert liberty.main(arguments) != 0
    assert "tables at ss are malformed (KeyError: 'values')" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_tables_of_another_corner_fail(tmp_path, capsys):
    arguments = tree(tmp_path)
    folder = tmp_path / "char" / "boxa_case_1"
    (folder / "tt.json").write_text((folder / "ss.json").read_text())
    assert liberty.main(arguments) != 0
    assert "not boxa_case_1 at tt" in capsys.readouterr().err


def test_a_table_of_the_wrong_size_fails(tmp_path, capsys):
    arguments = tree(tmp_path)
    path = tmp_path / "char" / "boxa_case_1" / "tt.json"
    result = json.loads(path.read_text())
    next(iter(result["arcs"].values()))["values"]["rise"]["transition"].pop()
    path.write_text(json.dumps(result))
    assert liberty.main(arguments) != 0
    assert "is not 7 by 7" in capsys.readouterr().err


def test_command_line_dispatch(tmp_path):
    result = subprocess.run([sys.executable, "-m", "boxa", "liberty", *tree(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "lib").iterdir()) == sorted(FILES)


def test_named_cells_only(tmp_path):
    arguments = tree(tmp_path, with_lef=False)
    assert liberty.main([*arguments, "boxa_xnx2_1"]) == 0
    text = (tmp_path / "lib" / FILES[0]).read_text()
    assert 'cell ("boxa_xnx2_1")' in text
    assert "boxa_case_1" not in text


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_missing_lef_fails(tmp_path, capsys):
    code = liberty.main(tree(tmp_path, with_lef=False))
    message = capsys.readouterr().err
    assert code != 0
    assert "boxa_case_1.lef" in message and "no LEF" in message
    assert not (tmp_path / "lib").exists()


def test_named_cell_without_lef_fails(tmp_path, capsys):
    arguments = tree(tmp_path, with_lef=False)
    assert liberty.main([*arguments, "boxa_xnx2_1", "boxa_case_1"]) != 0
    assert "boxa_case_1.lef" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_named_cell_without_table_fails(tmp_path, capsys):
    arguments = tree(tmp_path)
    assert liberty.main([*arguments, "boxa_nocell_1"]) != 0
    assert "boxa_nocell_1" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_bad_cell_table_fails(tmp_path, capsys):
    arguments = tree(tmp_path)
    bad = tmp_path / "cells" / "boxa_bad_1"
    bad.mkdir()
    shutil.copy(CASES / "tables" / "no_function.toml", bad / "cell.toml")
    (tmp_path / "lef" / "boxa_bad_1.lef").write_text(lef_text("boxa_bad_1", 1.38))
    assert liberty.main(arguments) != 0
    assert str(bad / "cell.toml") in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_lef_without_macro_fails(tmp_path, capsys):
    arguments = tree(tmp_path)
    (tmp_path / "lef" / "boxa_case_1.lef").write_text(lef_text("boxa_other_1", 2.76))
    assert liberty.main(arguments) != 0
    assert "no MACRO boxa_case_1" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_opensta_reads_without_warning(built, tmp_path):
    sta = tool("sta")
    for file in FILES:
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {built / file}\n"
                          "puts \"cells [llength [get_lib_cells */*]]\"\n"
                          "exit\n")
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                                capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert not re.search(r"warning|error", output, re.I), output
        assert "cells 2" in output


def test_yosys_reads_as_library(built):
    yosys = tool("yosys")
    for file in FILES:
        result = subprocess.run([yosys, "-p", f"read_liberty -lib {built / file}"],
                                capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert not re.search(r"warning|error", output, re.I), output
        assert "Imported 2 cell types" in output


def test_yosys_functions_match_cell_table(built):
    yosys = tool("yosys")
    table = load(CASE)
    vectors = list(itertools.product((0, 1), repeat=len(table.inputs)))
    commands = [f"read_liberty {built / FILES[0]}"]
    for values in vectors:
        settings = " ".join(f"-set {pin.name} {value}" for pin, value in zip(table.inputs, values))
        shows = " ".join(f"-show {pin.name}" for pin in table.outputs)
        commands.append(f"eval {settings} {shows} boxa_case_1")
    result = subprocess.run([yosys, "-p", "; ".join(commands)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    results = re.findall(r"Eval result: \\(\w+) = 1'([01])\.", result.stdout)
    expected = []
    for values in vectors:
        inputs = {pin.name: value for pin, value in zip(table.inputs, values)}
        expected += [(pin.name, str(evaluate(pin.function, inputs))) for pin in table.outputs]
    assert results == expected
