# ----------------------------------------------------------------------------
# test_char_states_sim.py: every side state of a when against its tables
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass
from pathlib import Path

import pytest

from boxa.cell import evaluate, parse_function
from boxa.kit import read_liberty, subckt_ports
from ngspice_run import models, ngspice

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY   = {"tt": ROOT / "lib" / "boxa__tt_025C_1v80.lib"}
SUPPLY    = {"tt": (1.80, 25.0)}
POWER     = ("VPWR", "VPB")
GROUND    = ("VGND", "VNB")
KINDS     = {"rise": {"delay": "cell_rise", "transition": "rise_transition"},
             "fall": {"delay": "cell_fall", "transition": "fall_transition"}}

# Grid corners and middle, as (transition, load) indices
POINTS = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3))

# Agreement of every table entry: 5% or 2 ps, whichever is larger
SHARE    = 0.05
FLOOR_NS = 0.002

# Deck timing
START_NS     = 0.2
SETTLE_NS    = 2.0
SETTLE_NS_PF = 60.0
SETTLED      = 0.1

# Largest step: 2 ps at the least load, where the output edges are 30 ps to 60 ps, growing
# with the load as the edges slow down
STEP_PS    = 2.0
STEP_PS_PF = 300.0


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    pin:         str
    output:      str
    sense:       str
    when:        str
    states:      tuple
    transitions: tuple
    loads:       tuple
    tables:      dict


def numbers(text):
    return tuple(float(item) for item in text.split(","))


def covered(condition, sides):
    """Side states, as (pin, level) pairs, in which a when condition holds."""
    tree = parse_function(condition)
    states = []
    for levels in itertools.product((0, 1), repeat=len(sides)):
        state = tuple(zip(sides, levels))
        if evaluate(tree, dict(state)):
            states.append(state)
    return tuple(states)


def label(state):
    return "&".join(name if level else f"!{name}" for name, level in state)


def timings(liberty, cell):
    """Every timing group of a cell, with the side states of its when and its delay and slew tables."""
    if not liberty.is_file():
        pytest.fail(f"{liberty} is missing")
    _, group = read_liberty(liberty, cell)
    pins = group.children("pin")
    inputs = [pin.arguments[0] for pin in pins if pin.attributes.get("direction") == "input"]
    found = []
    for pin in pins:
        if pin.attributes.get("direction") != "output":
            continue
        output = pin.arguments[0]
        function = parse_function(pin.attributes["function"])
        for timing in pin.children("timing"):
            related = timing.attributes["related_pin"]
            sense = timing.attributes["timing_sense"]
            where = f"{cell} {related} to {output} when {timing.attributes.get('when')}"
            states = covered(timing.attributes["when"], [name for name in inputs if name != related])
            assert states, f"{where}: the condition holds in no side state"
            for state in states:
                low = evaluate(function, {**dict(state), related: 0})
                high = evaluate(function, {**dict(state), related: 1})
                assert low != high, f"{where}: {related} does not move {output} with {label(state)}"
                assert (high > low) == (sense == "positive_unate"), f"{where}: {sense} is not its sense"
            tables = {}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = timing.children(kind)
                assert len(table) == 1, f"{where}: {len(table)} {kind} tables"
                tables[kind] = [numbers(row) for row in table[0].complex["values"][0]]
                transitions = numbers(table[0].complex["index_1"][0][0])
                loads = numbers(table[0].complex["index_2"][0][0])
            found.append(Timing(related, output, sense, timing.attributes["when"], states, transitions,
                                loads, tables))
    assert found, f"{liberty}: {cell} has no timing groups"
    return found


# ----------------------------------------------------------------------------
# One ngspice session
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    """An input's rise and then its fall in one side state, with a load on every output."""
    pin:           str
    state:         tuple
    transition_ns: float
    loads:         tuple

    @property
    def ramp_ns(self):
        return self.transition_ns / 0.6

    @property
    def hold_ns(self):
        return self.ramp_ns + SETTLE_NS + SETTLE_NS_PF * max(load for _, load in self.loads)

    @property
    def step_ps(self):
        return STEP_PS + STEP_PS_PF * min(load for _, load in self.loads)

    def pwl(self, pin, vdd):
        """Six corners for every input, so each alter keeps the vector's length."""
        rise = START_NS
        fall = START_NS + self.hold_ns
        times = (0.0, rise, rise + self.ramp_ns, fall, fall + self.ramp_ns, fall + self.hold_ns)
        if pin == self.pin:
            values = (0, 0, vdd, vdd, 0, 0)
        else:
            values = (vdd * dict(self.state)[pin],) * 6
        return " ".join(f"{time:.6f}n {value:g}" for time, value in zip(times, values))


def read_columns(path, names):
    if not path.is_file():
        pytest.fail(f"{path} was not written")
    lines = path.read_text().splitlines()
    assert lines and lines[0].split() == ["time", *names], f"{path}: header {lines[:1]}"
    rows = [[float(item) for item in line.split()] for line in lines[1:] if line.strip()]
    assert len(rows) > 10 and all(len(row) == len(names) + 1 for row in rows), f"{path}: short or ragged"
    columns = list(zip(*rows))
    return columns[0], dict(zip(names, columns[1:]))


def last_crossing(times, values, level, start, stop):
    """Last time within [start, stop] at which values pass level, in either direction."""
    found = None
    for index in range(1, len(times)):
        before, after = times[index - 1], times[index]
        low, high = values[index - 1] - level, values[index] - level
        if after < start or before > stop or low * high > 0 or low == high:
            continue
        moment = before + low / (low - high) * (after - before)
        if start <= moment <= stop:
            found = moment
    return found


def edge(times, values, vdd, start, stop, rising, input_middle, where):
    """Delay and 20% to 80% transition, in ns, of the output edge that ends the window settled."""
    last = max(index for index, time in enumerate(times) if time <= stop)
    target = vdd if rising else 0.0
    assert abs(values[last] - target) < SETTLED * vdd, f"{where}: {values[last]:.3f} V at the end of the hold"
    crossings = {}
    for share in (0.2, 0.5, 0.8):
        crossings[share] = last_crossing(times, values, share * vdd, start, stop)
        assert crossings[share] is not None, f"{where}: never crosses {share:.0%} of the supply"
    return {"delay": (crossings[0.5] - input_middle) * 1e9,
            "transition": abs(crossings[0.8] - crossings[0.2]) * 1e9}


def simulate(folder, cell, corner, jobs, step_ps=None):
    """Every job in one deck, so the models are read once; a step_ps overrides each job's own."""
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run signoff extract signoff/boxa.toml {cell}")
    vdd, temperature = SUPPLY[corner]
    ports = subckt_ports(netlist, cell)
    inputs = sorted({job.pin for job in jobs} | {name for job in jobs for name, _ in job.state})
    outputs = sorted({name for job in jobs for name, _ in job.loads})
    lines = [f"side states of {cell} at {corner}", f".lib {models()} {corner}", f".include {netlist}",
             f".temp {temperature:g}", ".option method=gear", f"x1 {' '.join(ports)} {cell}"]
    lines += [f"v_{name.lower()} {name} 0 {vdd:g}" for name in POWER]
    lines += [f"v_{name.lower()} {name} 0 0" for name in GROUND]
    lines += [f"v_{name.lower()} {name} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)" for name in inputs]
    lines += [f"c_{name.lower()} {name} 0 0.0005p" for name in outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, job in enumerate(jobs):
        lines += [f"alter c_{name.lower()} {load * 1e-12:.6g}" for name, load in job.loads]
        lines += [f"alter @v_{name.lower()}[pwl] = [ {job.pwl(name, vdd)} ]" for name in inputs]
        step = step_ps or job.step_ps
        lines += [f"tran {min(step, 1):g}p {START_NS + 2 * job.hold_ns:.6f}n 0 {step:g}p",
                  f"wrdata job{number}.dat v({job.pin.lower()}) "
                  + " ".join(f"v({name.lower()})" for name, _ in job.loads)]
    lines += ["quit", ".endc", ".end"]
    ngspice(folder, "\n".join(lines) + "\n")

    results = []
    for number, job in enumerate(jobs):
        names = [f"v({job.pin.lower()})"] + [f"v({name.lower()})" for name, _ in job.loads]
        times, columns = read_columns(folder / f"job{number}.dat", names)
        results.append((times, columns))
    return results


def figures(timing, job, times, columns, vdd):
    """Delay and transition of the timing group's output after the input's rise and after its fall."""
    hold = job.hold_ns * 1e-9
    edges = ("rise", "fall") if timing.sense == "positive_unate" else ("fall", "rise")
    values = columns[f"v({timing.output.lower()})"]
    result = {}
    for number, output_edge in enumerate(edges):
        start = START_NS * 1e-9 + number * hold
        where = f"{timing.pin} to {timing.output} with {label(job.state)}, {output_edge}"
        result[output_edge] = edge(times, values, vdd, start, start + hold, output_edge == "rise",
                                   start + job.ramp_ns * 0.5e-9, where)
    return result


# ----------------------------------------------------------------------------
# Side states at the grid's corners and middle
# ----------------------------------------------------------------------------

def state_runs(folder, cell, corner):
    """Each covered state of every timing group at POINTS, every output at its own grid's load."""
    groups = timings(LIBERTY[corner], cell)
    grids = {timing.output: timing.loads for timing in groups}
    jobs = {}
    for timing in groups:
        for state in timing.states:
            for row, column in POINTS:
                loads = tuple((output, grids[output][column]) for output in sorted(grids))
                jobs.setdefault((timing.pin, state, row, column), Job(timing.pin, state, timing.transitions[row], loads))
    runs = dict(zip(jobs, simulate(folder, cell, corner, list(jobs.values()))))
    vdd = SUPPLY[corner][0]
    results = {}
    for number, timing in enumerate(groups):
        for state in timing.states:
            for row, column in POINTS:
                key = (timing.pin, state, row, column)
                results[(number, state, row, column)] = figures(timing, jobs[key], *runs[key], vdd)
    return groups, results


def within(table, simulated):
    return abs(table - simulated) <= max(SHARE * simulated, FLOOR_NS)


def misses(groups, results, figure):
    """Entries that are off the largest figure over the states that their group covers."""
    found = []
    for number, timing in enumerate(groups):
        for row, column in POINTS:
            for output_edge, kinds in KINDS.items():
                simulated = {state: results[(number, state, row, column)][output_edge][figure]
                             for state in timing.states}
                worst = max(simulated, key=simulated.get)
                table = timing.tables[kinds[figure]][row][column]
                if not within(table, simulated[worst]):
                    found.append(f"{timing.pin} to {timing.output} {timing.sense} when {timing.when}: "
                                 f"{kinds[figure]} at ({row}, {column}) is {table * 1e3:.1f} ps, "
                                 f"{simulated[worst] * 1e3:.1f} ps with {label(worst)}")
    return found


@pytest.fixture(scope="module")
def full_adder_tt(tmp_path_factory):
    return state_runs(tmp_path_factory.mktemp("states"), "boxa_fa_1", "tt")


def test_transitions_hold_for_every_covered_state(full_adder_tt):
    found = misses(*full_adder_tt, "transition")
    assert not found, f"{len(found)} transition entries miss:\n" + "\n".join(found)


def test_delays_are_the_slowest_covered_state(full_adder_tt):
    found = misses(*full_adder_tt, "delay")
    assert not found, f"{len(found)} delay entries miss:\n" + "\n".join(found)
