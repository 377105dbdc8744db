# ----------------------------------------------------------------------------
# liberty.py: Liberty writer for the tt and ss corners
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from boxa.cell import CellTableError, load, render
from boxa.kit import KitError, lef_size


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    voltage:     float
    temperature: float


CORNERS = (
    Corner("tt_025C_1v80", "tt", 1.80, 25.0),
    Corner("ss_100C_1v60", "ss", 1.60, 100.0),
)

DELAY_TEMPLATE = "boxa_delay_7x7"
POWER_TEMPLATE = "boxa_power_7x7"
TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))

PG_PINS = {
    "VPWR": [("pg_type", "primary_power"), ("related_bias_pin", "VPB")],
    "VGND": [("pg_type", "primary_ground"), ("related_bias_pin", "VNB")],
    "VPB":  [("pg_type", "nwell"), ("physical_connection", "device_layer")],
    "VNB":  [("pg_type", "pwell"), ("physical_connection", "device_layer")],
}


# ----------------------------------------------------------------------------
# Cell areas from LEF
# ----------------------------------------------------------------------------


def lef_area(path, cell):
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF for {cell}; build it with python -m boxa lef {cell}")
    try:
        width, height = lef_size(path, cell)
    except KitError as error:
        raise LibertyError(str(error)) from None
    try:
        return Decimal(width) * Decimal(height)
    except InvalidOperation:
        raise LibertyError(f"{path}: SIZE {width} BY {height} is not a number pair") from None


# ----------------------------------------------------------------------------
# Library text
# ----------------------------------------------------------------------------

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return f"{value:.10f}"


def numbers(values, where):
    return ", ".join(number(value, where) for value in values)


def table_lines(kind, template, transitions, loads, rows, where, indent):
    pad = " " * indent
    if len(rows) != len(transitions) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{where}: {kind} is not {len(transitions)} by {len(loads)}")
    lines = [f'{pad}{kind} ("{template}") {{',
             f'{pad}    index_1 ("{numbers(transitions, where)}");',
             f'{pad}    index_2 ("{numbers(loads, where)}");']
    body = [f'{pad}        "{numbers(row, where)}"' for row in rows]
    lines.append(f"{pad}    values ( \\")
    lines += [line + (", \\" if index < len(body) - 1 else ");") for index, line in enumerate(body)]
    return lines + [f"{pad}}}"]


def side_state(condition, pin, inputs, where):
    """A timing group's when must be one side state, every other input named once, so its tables
    hold for exactly the state that OpenSTA applies them to."""
    sides = sorted(name for name in inputs if name != pin)
    terms = [term.strip() for term in condition.split("&")] if condition else []
    named = sorted(term[1:] if term.startswith("!") else term for term in terms)
    if "|" in condition or named != sides:
        raise LibertyError(f"{where}: when {condition!r} is not one side state of {pin} "
                           f"({' '.join(sides) or 'no other inputs'})")


def arc_lines(arc, result, inputs, where):
    transitions = result["transitions"]
    loads = result["loads"][arc["output"]]
    values = arc["values"]
    side_state(arc["when"], arc["pin"], inputs, f"{where} {arc['pin']} to {arc['output']}")
    lines = ["            timing () {",
             f'                related_pin : "{arc["pin"]}";',
             f'                timing_sense : "{arc["sense"]}";',
             '                timing_type : "combinational";',
             f'                when : "{arc["when"]}";']
    for kind, edge, figure in TABLES:
        lines += table_lines(kind, DELAY_TEMPLATE, transitions, loads, values[edge][figure],
                             f"{where} {arc['pin']} to {arc['output']}", 16)
    lines += ["            }",
              "            internal_power () {",
              f'                related_pin : "{arc["pin"]}";',
              f'                when : "{arc["when"]}";']
    for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        lines += table_lines(kind, POWER_TEMPLATE, transitions, loads, values[edge]["energy"],
                             f"{where} {arc['pin']} to {arc['output']}", 16)
    return lines + ["            }"]


def cell_group(table, area, result):
    where = f"{table.name} at {result['corner']}"
    leakage = result["leakage"]
    lines = [f'    cell ("{table.name}") {{', f"        area : {area};"]
    for state in leakage:
        lines += ["        leakage_power () {",
                  f'            value : {number(state["power"], where)};',
                  f'            when : "{state["when"]}";',
                  "        }"]
    mean = sum(state["power"] for state in leakage) / len(leakage)
    lines.append(f"        cell_leakage_power : {number(mean, where)};")
    for pin in table.supplies:
        lines.append(f'        pg_pin ("{pin.name}") {{')
        for key, value in PG_PINS[pin.name]:
            lines.append(f'            {key} : "{value}";')
        lines += [f'            voltage_name : "{pin.name}";', "        }"]
    for pin in table.signals:
        lines += [f'        pin ("{pin.name}") {{',
                  f'            direction : "{pin.direction}";']
        if pin.direction == "input":
            capacitance = result["capacitance"].get(pin.name)
            if capacitance is None:
                raise LibertyError(f"{where}: no capacitance for pin {pin.name}")
            mean = (capacitance["rise"] + capacitance["fall"]) / 2
            lines += [f"            capacitance : {number(mean, where)};",
                      f"            rise_capacitance : {number(capacitance['rise'], where)};",
                      f"            fall_capacitance : {number(capacitance['fall'], where)};",
                      f"            max_transition : {number(result['max_transition'], where)};"]
        if pin.function is not None:
            lines.append(f'            function : "{render(pin.tree)}";')
        lines += ['            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";']
        if pin.direction == "output":
            limit = result["max_capacitance"].get(pin.name)
            if limit is None:
                raise LibertyError(f"{where}: no max_capacitance for pin {pin.name}")
            lines += [f"            max_capacitance : {number(limit, where)};",
                      f"            max_transition : {number(result['max_transition'], where)};",
                      '            power_down_function : "(!VPWR + VGND)";']
            arcs = [arc for arc in result["arcs"].values() if arc["output"] == pin.name]
            if not arcs:
                raise LibertyError(f"{where}: no timing arcs for pin {pin.name}")
            for arc in arcs:
                lines += arc_lines(arc, result, [pin.name for pin in table.inputs], where)
        lines.append("        }")
    lines.append("    }")
    return lines


def library(corner, cells):
    name = f"boxa__{corner.name}"
    voltage = f"{corner.voltage:.2f}"
    temperature = f"{corner.temperature:.1f}"
    lines = [
        "/* ----------------------------------------------------------------------------",
        f" * {name}.lib: Boxa cells at {corner.process}, {voltage} V, "
        f"{corner.temperature:g} C",
        " * Generated by boxa.liberty from the cell tables, the LEF sizes and the",
        " * tables of boxa.characterise, which runs ngspice on the netlists that",
        " * signoff extract writes. Each timing and internal_power group holds one",
        " * side state of its arc, and every entry is that state's own figure,",
        " * simulated at that grid point. Pin capacitance is the mean over side",
        " * states of the charge over the swing. max_capacitance is the load at",
        " * which the output transition reaches max_transition. Leakage is the power",
        " * from VPWR, VPB and every input held high. Internal power is the energy",
        " * from VPWR and VPB less leakage and, on a rising output, less the load's",
        " * CV2. Each output's arc holds the whole edge's energy, so a power tool",
        " * that adds both outputs counts an edge that switches both of them twice.",
        " * ------------------------------------------------------------------------- */",
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        "",
        "    /* Units */",
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0, "pf");',
        "",
        "    /* Limits */",
        "    default_max_transition : 1.5;",
        "    default_fanout_load : 1.0;",
        "    default_input_pin_cap : 0.0;",
        "    default_output_pin_cap : 0.0;",
        "    default_inout_pin_cap : 0.0;",
        "    default_cell_leakage_power : 0.0;",
        "    default_leakage_power_density : 0.0;",
        "",
        "    /* Thresholds */",
        "    input_threshold_pct_rise : 50.0;",
        "    input_threshold_pct_fall : 50.0;",
        "    output_threshold_pct_rise : 50.0;",
        "    output_threshold_pct_fall : 50.0;",
        "    slew_lower_threshold_pct_rise : 20.0;",
        "    slew_lower_threshold_pct_fall : 20.0;",
        "    slew_upper_threshold_pct_rise : 80.0;",
        "    slew_upper_threshold_pct_fall : 80.0;",
        "    slew_derate_from_library : 1.0;",
        "",
        "    /* Operating point */",
        "    nom_process : 1.0;",
        f"    nom_voltage : {voltage};",
        f"    nom_temperature : {temperature};",
        f'    operating_conditions ("{corner.name}") {{',
        "        process : 1.0;",
        f"        voltage : {voltage};",
        f"        temperature : {temperature};",
        '        tree_type : "balanced_tree";',
        "    }",
        f'    default_operating_conditions : "{corner.name}";',
        "",
        "    /* Supplies */",
        f'    voltage_map ("VPWR", {voltage});',
        '    voltage_map ("VGND", 0.0);',
        f'    voltage_map ("VPB", {voltage});',
        '    voltage_map ("VNB", 0.0);',
        "",
        "    /* Templates */",
        f'    lu_table_template ("{DELAY_TEMPLATE}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        "    }",
        f'    power_lut_template ("{POWER_TEMPLATE}") {{',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        "    }",
    ]
    for table, area, result in cells:
        lines += [""] + cell_group(table, area, result)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def characterisation(folder, cell, corner):
    path = Path(folder, cell, f"{corner.process}.json")
    if not path.is_file():
        raise LibertyError(f"{path}: no tables for {cell} at {corner.process}; "
                           f"run python -m boxa characterise {cell}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not JSON ({error})") from None
    for key in ("cell", "corner", "transitions", "loads", "max_capacitance", "max_transition",
                "capacitance", "leakage", "arcs"):
        if key not in result:
            raise LibertyError(f"{path}: no {key}")
    if result["cell"] != cell or result["corner"] != corner.process:
        raise LibertyError(f"{path}: holds {result['cell']} at {result['corner']}, not {cell} at {corner.process}")
    if not math.isclose(result.get("vdd", 0), corner.voltage):
        raise LibertyError(f"{path}: supply {result.get('vdd')} V, not {corner.voltage} V")
    return result


def collect(cells_folder, lef_folder, names=()):
    """Cell tables with their LEF area: the named cells, or every table in the folder."""
    if names:
        tables = [Path(cells_folder, name, "cell.toml") for name in names]
    else:
        tables = sorted(Path(cells_folder).glob("*/cell.toml"))
    if not tables:
        raise LibertyError(f"{cells_folder}: no cell tables (CELL/cell.toml)")
    cells = []
    for path in tables:
        table = load(path)
        if table.name != path.parent.name:
            raise CellTableError(f"{path}: name is {table.name}, not {path.parent.name}")
        area = lef_area(Path(lef_folder, f"{table.name}.lef"), table.name)
        cells.append((table, area))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa liberty",
                                     description="Write Liberty for every cell from its tables.")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="cell folders")
    parser.add_argument("--lef", type=Path, default=Path("build", "lef"), help="LEF folder")
    parser.add_argument("--out", type=Path, default=Path("build", "lib"), help="Liberty folder")
    parser.add_argument("--char", type=Path, default=Path("build", "char"), help="characterisation folder")
    parser.add_argument("names", nargs="*", metavar="CELL", help="cells to list (default: every cell table)")
    args = parser.parse_args(argv)

    try:
        cells = collect(args.cells, args.lef, args.names)
    except (CellTableError, LibertyError) as error:
        print(f"boxa liberty: {error}", file=sys.stderr)
        return 1

    texts = {}
    try:
        for corner in CORNERS:
            entries = [(table, area, characterisation(args.char, table.name, corner)) for table, area in cells]
            try:
                texts[corner] = library(corner, entries)
            except (KeyError, TypeError, AttributeError) as error:
                raise LibertyError(f"{args.char}: the tables at {corner.process} are malformed "
                                   f"({type(error).__name__}: {error})") from None
    except LibertyError as error:
        print(f"boxa liberty: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for corner, text in texts.items():
        path = args.out / f"boxa__{corner.name}.lib"
        path.write_text(text)
        print(f"boxa liberty: wrote {path}")
    return 0
