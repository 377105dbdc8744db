# ----------------------------------------------------------------------------
# test_char_sim.py: Liberty entries against a separate ngspice deck
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from boxa.kit import read_liberty
from ngspice_run import models, ngspice

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "boxa__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "boxa_xnx2_1.spice"
VDD     = 1.8
POINT   = 2
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make characterise first")
    return NETLIST


def group(output, pin, sense):
    _, cell = read_liberty(LIBERTY, "boxa_xnx2_1")
    pins = [item for item in cell.children("pin") if item.arguments == [output]]
    assert len(pins) == 1
    found = [timing for timing in pins[0].children("timing")
             if timing.attributes["related_pin"] == pin and timing.attributes["timing_sense"] == sense]
    assert len(found) == 1
    return pins[0], found[0]


def table(timing, kind):
    tables = timing.children(kind)
    assert len(tables) == 1
    index_1 = [float(value) for value in tables[0].complex["index_1"][0][0].split(",")]
    index_2 = [float(value) for value in tables[0].complex["index_2"][0][0].split(",")]
    values = [[float(value) for value in row.split(",")] for row in tables[0].complex["values"][0]]
    return index_1, index_2, values


def run(tmp_path, side, transition_ns, load_pf, lines):
    """A's rise and fall into boxa_xnx2_1 with B held, X loaded, and the given .meas lines."""
    ramp = transition_ns / 0.6
    hold = 8.0 + ramp
    deck = "\n".join([
        "second simulation of boxa_xnx2_1",
        f".lib {models()} tt",
        f".include {netlist()}",
        ".temp 25",
        "x1 A B VGND VNB VPB VPWR X XN boxa_xnx2_1",
        f"vpwr VPWR 0 {VDD}", "vgnd VGND 0 0", f"vpb VPB 0 {VDD}", "vnb VNB 0 0",
        f"vb B 0 {VDD * side}",
        f"va A 0 pwl(0 0 1n 0 {1 + ramp:.6f}n {VDD} {1 + hold:.6f}n {VDD} {1 + hold + ramp:.6f}n 0 {1 + 2 * hold:.6f}n 0)",
        f"cx X 0 {load_pf}p",
        "cxn XN 0 0.0005p",
        f".tran 1p {1 + 2 * hold:.6f}n 0 2p",
        *lines,
        ".end",
    ])
    log = ngspice(tmp_path, deck + "\n")
    found = {name.lower(): value for name, value in MEASURE.findall(log)}
    result = {}
    for line in lines:
        name = line.split()[2].lower()
        assert name in found, f"{name} was not measured:\n{log[-2000:]}"
        result[name] = float(found[name])
    return result


def test_delay_at_one_point_against_a_separate_deck(tmp_path):
    # A to X with B high falls much faster than it rises, so swapped edges show
    _, timing = group("X", "A", "negative_unate")
    assert timing.attributes["when"] == "B"
    transitions, loads, rise = table(timing, "cell_rise")
    _, _, fall = table(timing, "cell_fall")
    measured = run(tmp_path, 1, transitions[POINT], loads[POINT], [
        f".meas tran fall_delay trig v(a) val={VDD / 2} rise=1 targ v(x) val={VDD / 2} fall=1",
        f".meas tran rise_delay trig v(a) val={VDD / 2} fall=1 targ v(x) val={VDD / 2} rise=1",
    ])
    assert abs(rise[POINT][POINT] - fall[POINT][POINT]) > 0.1 * fall[POINT][POINT]
    assert measured["rise_delay"] * 1e9 == pytest.approx(rise[POINT][POINT], rel=0.03)
    assert measured["fall_delay"] * 1e9 == pytest.approx(fall[POINT][POINT], rel=0.03)


def test_max_capacitance_gives_max_transition(tmp_path):
    pin, _ = group("X", "A", "positive_unate")
    limit = float(pin.attributes["max_capacitance"])
    measured = run(tmp_path, 0, 1.5, limit, [
        f".meas tran rise_low when v(x)={VDD * 0.2} rise=1",
        f".meas tran rise_high when v(x)={VDD * 0.8} rise=1",
        f".meas tran fall_high when v(x)={VDD * 0.8} fall=1",
        f".meas tran fall_low when v(x)={VDD * 0.2} fall=1",
    ])
    slowest = max(measured["rise_high"] - measured["rise_low"], measured["fall_low"] - measured["fall_high"])
    assert slowest * 1e9 == pytest.approx(float(pin.attributes["max_transition"]), rel=0.03)
