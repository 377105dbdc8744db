# ----------------------------------------------------------------------------
# test_swing_sim.py: stated swing figure against its pass path alone
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from boxa import stimulus, truth
from boxa.cell import evaluate, load
from ngspice_run import models, ngspice

ROOT      = Path(__file__).resolve().parents[1]
TABLE     = ROOT / "cells" / "boxa_fa_1" / "cell.toml"
CDL       = ROOT / "cdl" / "boxa_fa_1.cdl"
VDD       = 1.8
TEMP      = 25
SETTLE_NS = 10.0

# CIN falls with A = B = 1: sumn was low through xr, and must rise through
# xnr once mp_s1 and mn_s0 turn on, so its level comes from the path under test
NODE   = "sumn"
BEFORE = (1, 1, 1)
AFTER  = (1, 1, 0)

# xnr inverter, the two pass devices, and the SUM inverter as the load of sumn
PATH = ("mp_xnr", "mn_xnr", "mp_s1", "mn_s0", "mp_sum", "mn_sum")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def device(records, name):
    """(model, w, l) of one [[device]] entry of a cell table."""
    found = [record for record in records if isinstance(record, dict) and record.get("name") == name]
    if len(found) != 1:
        raise ValueError(f"device {name}: {len(found)} [[device]] entries, expected 1")
    record = found[0]
    model = record.get("model")
    if not isinstance(model, str) or not model:
        raise ValueError(f"device {name}: no model")
    sizes = []
    for key in ("w", "l"):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"device {name}: {key} {value!r} is not a positive size in um")
        sizes.append(float(value))
    return model, sizes[0], sizes[1]


def measurement(log, name):
    """Value of one ngspice meas line, name = value; anything else is an error."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"measurement {name}: {len(found)} result lines, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"measurement {name}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"measurement {name}: {found[0]} is not finite")
    return value


def hold_index(order, before, after):
    """Index of the one hold that enters after from before."""
    found = [index for index in range(1, len(order)) if order[index - 1] == before and order[index] == after]
    if len(found) != 1:
        raise ValueError(f"{before} to {after}: {len(found)} holds, expected 1")
    return found[0]


def corner_lines():
    return [f".lib {models()} tt", f".temp {TEMP}", f".param vdd={VDD}"]


def path_deck(records):
    """xnr held high by its inverter, passed to sumn by mp_s1 and mn_s0 alone."""
    terminals = {
        "mp_xnr": "xnr xr vpwr vpwr",
        "mn_xnr": "xnr xr 0 0",
        "mp_s1":  "sumn cin xnr vpwr",
        "mn_s0":  "sumn cn xnr 0",
        "mp_sum": "sum sumn vpwr vpwr",
        "mn_sum": "sum sumn 0 0",
    }
    lines = [f"{NODE} through mp_s1 and mn_s0 of boxa_fa_1", *corner_lines(),
             "vvpwr vpwr 0 {vdd}", "vxr xr 0 0", "vcin cin 0 0", "vcn cn 0 {vdd}"]
    for name in PATH:
        model, width, length = device(records, name)
        lines.append(f"x{name} {terminals[name]} {model} w={width:g} l={length:g}")
    lines.append(f"csum sum 0 {stimulus.INDEX2_LOAD_FF}f")

    # sumn starts at ground, so the level is whatever the path can pull it up
    # to. A measurement named after the node would shadow v(sumn) in ngspice.
    lines += [f".ic v({NODE})=0", ".control", "option method=gear",
              f"tran 1p {SETTLE_NS:g}n 0 10p",
              f"meas tran level find v({NODE}) at={SETTLE_NS - 0.001:.3f}n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Helper checks
# ----------------------------------------------------------------------------

RECORDS = [
    {"name": "mp_s1", "model": "sky130_fd_pr__pfet_01v8_hvt", "w": 0.42, "l": 0.15},
    {"name": "mn_s0", "model": "sky130_fd_pr__nfet_01v8", "w": 0.5, "l": 0.15},
]


def test_device_reads_its_own_entry():
    assert device(RECORDS, "mn_s0") == ("sky130_fd_pr__nfet_01v8", 0.5, 0.15)
    assert device(RECORDS, "mp_s1") == ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15)


def test_device_missing_from_the_table_fails():
    with pytest.raises(ValueError, match="device mn_s1: 0 \\[\\[device\\]\\] entries"):
        device(RECORDS, "mn_s1")


def test_device_listed_twice_fails():
    with pytest.raises(ValueError, match="device mp_s1: 2"):
        device(RECORDS + RECORDS[:1], "mp_s1")


@pytest.mark.parametrize("width", ["0.42", 0, -0.42, float("nan"), True, None])
def test_device_with_a_garbled_width_fails(width):
    records = [dict(RECORDS[0], w=width)]
    with pytest.raises(ValueError, match="device mp_s1: w"):
        device(records, "mp_s1")


def test_device_without_a_model_fails():
    records = [{"name": "mp_s1", "w": 0.42, "l": 0.15}]
    with pytest.raises(ValueError, match="device mp_s1: no model"):
        device(records, "mp_s1")


def test_measurement_reads_its_line():
    log = "Transient analysis\nlevel               =  1.799872e+00\nother = 2\n"
    assert measurement(log, "level") == pytest.approx(1.799872)


@pytest.mark.parametrize("log", [
    "level = failed\n",
    "level = nan\n",
    "level = 1.7e+0x\n",
    "Error: measure  level  find(AT) : out of interval\n",
    "",
    "level = 1.79\nlevel = 1.80\n",
])
def test_garbled_measurement_fails(log):
    with pytest.raises(ValueError, match="measurement level"):
        measurement(log, "level")


def test_hold_index_finds_the_one_step():
    order = [(0,), (1,), (0,)]
    assert hold_index(order, (1,), (0,)) == 2
    with pytest.raises(ValueError, match="0 holds"):
        hold_index(order, (0,), (0,))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def test_sumn_high_agrees_with_its_pass_path_alone(tmp_path):
    table = load(TABLE)
    inputs = [pin.name for pin in table.inputs]
    after = dict(zip(inputs, AFTER))
    assert inputs == ["A", "B", "CIN"]
    assert evaluate(table.nodes[NODE].tree, after) == 1
    assert evaluate(table.nodes["xnr"].tree, after) == 1 and after["CIN"] == 0
    if not CDL.is_file():
        pytest.fail(f"{CDL} is missing")

    # Truth deck on the schematic netlist, figures by the post step
    bench = truth.deck(table).splitlines()
    ngspice(tmp_path / "truth", "\n".join([bench[0], *corner_lines(), f".include {CDL}", *bench[1:]]) + "\n")
    values, result = truth.figures(table, tmp_path / "truth", VDD)
    index = hold_index(truth.sequence(table), BEFORE, AFTER)
    sample = next(sample for sample in result.samples if sample.index == index)
    level = sample.levels[NODE]

    # The pass path alone
    log = ngspice(tmp_path / "path", path_deck(table.data.get("device", [])))
    direct = measurement(log, "level")

    assert level == pytest.approx(direct, abs=0.02)
    assert level > VDD / 2 and direct > VDD / 2
    assert VDD / 2 < values[f"{NODE}_high"] <= direct + 0.02

    # A lone nfet would stop near VDD less a body-affected threshold, about 1.0 to 1.2 V
    assert direct >= VDD - 0.1
