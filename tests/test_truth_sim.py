# ----------------------------------------------------------------------------
# test_truth_sim.py: truth figures against a direct measurement
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from boxa import stimulus, truth
from boxa.cell import evaluate, load
from ngspice_run import models, ngspice

ROOT   = Path(__file__).resolve().parents[1]
TABLE  = ROOT / "cells" / "boxa_xnx2_1" / "cell.toml"
CDL    = ROOT / "cdl" / "boxa_xnx2_1.cdl"
VDD    = 1.8
TEMP   = 25
MEASURE   = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def corner_lines():
    return [f".lib {models()} tt", f".temp {TEMP}", f".param vdd={VDD}", f".include {CDL}"]


def direct_deck(table, before, after, node):
    """One hold of after, entered from before at 10 ns, measured 1 ps before it ends."""
    inputs = [pin.name.lower() for pin in table.inputs]
    ramp = stimulus.full_ramp_ps(stimulus.INDEX2_TRANSITION_PS)
    sample = f"{2 * truth.HOLD_NS - 0.001:.3f}n"
    nets = truth.nets(table)
    lines = [f"direct measurement of {table.name}", *corner_lines(),
             f"xdut {' '.join(nets[port] for port in table.ports)} {table.name}",
             "vvpwr vpwr 0 {vdd}", "vvgnd vgnd 0 0"]
    for bit, name in enumerate(inputs):
        lines += stimulus.pwl_source(f"v{name}", name, [before[bit], after[bit]], truth.HOLD_NS, ramp)
    lines += [f"c{nets[pin.name]} {nets[pin.name]} 0 {stimulus.INDEX2_LOAD_FF}f" for pin in table.outputs]
    lines += [".control", "option method=gear", f"tran 1p {2 * truth.HOLD_NS:g}n 0 10p",
              f"meas tran supply find i(vvpwr) at={sample}"]
    lines += [f"meas tran pin_{name} find i(v{name}) at={sample}" for name in inputs]
    lines += [f"meas tran node find v(xdut.{node}) at={sample}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_static_current_and_node_level_agree_with_a_direct_run(tmp_path):
    table = load(TABLE)

    # Truth deck on the schematic netlist, figures by the post step
    bench = truth.deck(table).splitlines()
    ngspice(tmp_path / "truth", "\n".join([bench[0], *corner_lines(), *bench[1:]]) + "\n")
    values, result = truth.figures(table, tmp_path / "truth", VDD)

    # The hold that gives static_na, entered from the vector before it
    worst = max(result.samples, key=lambda sample: sample.static_na)
    assert values["static_na"] == worst.static_na
    order = truth.sequence(table)
    before, after = order[worst.index - 1], order[worst.index]
    node = next(iter(table.nodes.values()))

    log = ngspice(tmp_path / "direct", direct_deck(table, before, after, node.name))
    measured = {name: float(value) for name, value in MEASURE.findall(log)}
    static_na = -measured["supply"] * 1e9
    for bit, pin in enumerate(table.inputs):
        if after[bit]:
            static_na -= measured[f"pin_{pin.name.lower()}"] * 1e9

    assert values["static_na"] == pytest.approx(static_na, rel=0.1)

    # The node level at that hold, and the stated figure that bounds it
    high = evaluate(node.tree, dict(zip([pin.name for pin in table.inputs], after)))
    assert (measured["node"] > VDD / 2) == bool(high)
    assert worst.levels[node.name] == pytest.approx(measured["node"], abs=0.02)
    if high:
        assert values[f"{node.name}_high"] <= measured["node"] + 0.02
    else:
        assert values[f"{node.name}_low"] >= measured["node"] - 0.02
