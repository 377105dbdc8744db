# ----------------------------------------------------------------------------
# char_tables.py: made-up characterisation tables for writer tests
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from boxa import characterise
from boxa.liberty import CORNERS

VDD = {corner.process: corner.voltage for corner in CORNERS}


def grid(base, row_step, column_step):
    return [[base + row * row_step + column * column_step for column in range(characterise.LOAD_POINTS)]
            for row in range(len(characterise.TRANSITIONS_NS))]


def result(table, corner):
    """A characterisation result of the right shape; each timing group and edge gets its own numbers."""
    inputs = [pin.name for pin in table.inputs]
    outputs = [pin.name for pin in table.outputs]
    loads = characterise.load_grid(0.06)
    arcs = {}
    for number, (name, (arc, state)) in enumerate(characterise.timing_groups(table).items()):
        values = {}
        for offset, edge in enumerate(("rise", "fall")):
            base = 0.1 + 0.01 * number + 0.05 * offset
            values[edge] = {"delay": grid(base, 0.02, 0.1), "transition": grid(base / 2, 0.03, 0.2),
                            "energy": grid(0.01 + 0.001 * number, 0.0001, 0.0002)}
        arcs[name] = {"pin": arc.pin, "output": arc.output, "sense": arc.sense,
                      "when": characterise.when([state]), "values": values}
    states = [characterise.when([tuple(zip(inputs, levels))])
              for levels in characterise.itertools.product((0, 1), repeat=len(inputs))]
    return {
        "cell": table.name, "corner": corner, "vdd": VDD[corner], "temperature": 25.0,
        "transitions": list(characterise.TRANSITIONS_NS), "loads": {name: loads for name in outputs},
        "max_capacitance": {name: loads[-1] for name in outputs}, "max_transition": 1.5,
        "capacitance": {name: {"rise": 0.002, "fall": 0.0021} for name in inputs},
        "leakage": [{"when": state, "power": 0.01 * (index + 1)} for index, state in enumerate(states)],
        "arcs": arcs,
    }


def write(folder, table):
    for corner in VDD:
        path = Path(folder, table.name, f"{corner}.json")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result(table, corner)))
