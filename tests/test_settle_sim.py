# ----------------------------------------------------------------------------
# test_settle_sim.py: settle reference arc against a separate ngspice deck
# ----------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

import pytest

from boxa import settle
from boxa.cell import evaluate, load, parse_function
from boxa.kit import subckt_ports
from ngspice_run import models, ngspice

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "build" / "lib" / "boxa__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "boxa_fa_1.spice"
TABLE   = ROOT / "cells" / "boxa_fa_1" / "cell.toml"
VDD     = 1.8
POINT   = 2
LOAD_PF = 0.0005
MEASURE = re.compile(r"^\s*delay(\d+)\s*=\s*(\S+)", re.MULTILINE)


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make characterise first")
    return path


def grid_transition():
    """Transition index of the A to COUT cell_rise table at POINT, in seconds."""
    arcs = settle.Arcs(built(LIBERTY), "boxa_fa_1", VDD, 25.0)
    pins = [group for group in arcs.group.children("pin") if group.arguments == ["COUT"]]
    timing = [group for group in pins[0].children("timing") if group.attributes["related_pin"] == "A"][0]
    index = timing.children("cell_rise")[0].complex["index_1"][0][0]
    return float(index.split(",")[POINT]) * arcs.time_scale, arcs


def table_point(arcs, kind, when):
    pins = [group for group in arcs.group.children("pin") if group.arguments == ["COUT"]]
    timing = [group for group in pins[0].children("timing")
              if group.attributes["related_pin"] == "A" and group.attributes.get("when") == when]
    assert len(timing) == 1
    values = timing[0].children(kind)[0].complex["values"][0]
    return float(values[POINT].split(",")[0]) * arcs.time_scale


def delays(folder, sides, output_rises, transition_s):
    """A's edge that moves COUT as asked, one copy of the cell for each side state of B and CIN,
    with 0.5 fF on each output; one deck, so the models are read once."""
    function = load(TABLE).pins["COUT"].tree
    ports = subckt_ports(built(NETLIST), "boxa_fa_1")
    ramp_ns = transition_s / 0.6 * 1e9
    lines = [
        "settle reference check of boxa_fa_1",
        f".lib {models()} tt",
        f".include {NETLIST}",
        ".temp 25",
        f"vpwr vpwr 0 {VDD}",
    ]
    for number, side in enumerate(sides):
        values = dict(zip(("B", "CIN"), side))
        high = {level: evaluate(function, {**values, "A": level}) for level in (0, 1)}
        assert high[0] != high[1], f"A does not move COUT with B, CIN at {side}"
        falling = high[0] == output_rises
        start, end = (VDD, 0) if falling else (0, VDD)
        nets = {"A": f"a{number}", "B": f"b{number}", "CIN": f"cin{number}", "VGND": "0", "VNB": "0",
                "VPB": "vpwr", "VPWR": "vpwr", "COUT": f"cout{number}", "SUM": f"sum{number}"}
        lines += [
            f"x{number} {' '.join(nets[port] for port in ports)} boxa_fa_1",
            f"vb{number} b{number} 0 {VDD * values['B']}",
            f"vcin{number} cin{number} 0 {VDD * values['CIN']}",
            f"va{number} a{number} 0 pwl(0 {start} 0.2n {start} {0.2 + ramp_ns:.6f}n {end} 3n {end})",
            f"ccout{number} cout{number} 0 {LOAD_PF}p",
            f"csum{number} sum{number} 0 {LOAD_PF}p",
            f".meas tran delay{number} trig v(a{number}) val={VDD / 2} {'fall' if falling else 'rise'}=1 "
            f"targ v(cout{number}) val={VDD / 2} {'rise' if output_rises else 'fall'}=last",
        ]
    lines += [".option method=gear", ".tran 1p 3n 0 1p", ".end"]
    log = ngspice(folder, "\n".join(lines) + "\n")
    found = dict(MEASURE.findall(log))
    assert sorted(found) == [str(number) for number in range(len(sides))], log[-2000:]
    return [float(found[str(number)]) for number in range(len(sides))]


def test_reference_arc_against_a_separate_deck(tmp_path):
    transition, arcs = grid_transition()
    arc = settle.Arcs(LIBERTY, "boxa_fa_1", VDD, 25.0).latest("A", "COUT", transition, LOAD_PF * 1e-12)
    match = re.fullmatch(r"A to COUT (cell_rise|cell_fall) when (.+)", arc.text)
    assert match, arc.text
    kind, when = match.groups()

    # The two edges differ by more than the tolerance, so a swapped rise and fall shows
    other = "cell_rise" if kind == "cell_fall" else "cell_fall"
    assert abs(table_point(arcs, kind, when) - table_point(arcs, other, when)) > 0.1 * arc.seconds
    assert arc.seconds == pytest.approx(table_point(arcs, kind, when), rel=1e-9)

    # The Liberty keeps the slowest side state that its when allows
    condition = parse_function(when)
    sides = [side for side in itertools.product((0, 1), repeat=2)
             if evaluate(condition, dict(zip(("B", "CIN"), side)))]
    assert sides
    simulated = max(delays(tmp_path, sides, kind == "cell_rise", transition))
    assert simulated == pytest.approx(arc.seconds, rel=0.05)
