# ----------------------------------------------------------------------------
# characterise.py: timing, power and leakage tables from ngspice
# ----------------------------------------------------------------------------

import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from boxa import waveform
from boxa.cell import CellTableError, evaluate, load, table_path
from boxa.liberty import CORNERS as LIBRARIES

# Grid and thresholds of the kit's Liberty
TRANSITIONS_NS    = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
MIN_LOAD_PF       = 0.0005
LOAD_POINTS       = 7
MAX_TRANSITION_NS = 1.5
DELAY_SHARE       = 0.5
SLEW_LOW          = 0.2
SLEW_HIGH         = 0.8

# Pin capacitance and max_capacitance runs
PIN_TRANSITION_NS = TRANSITIONS_NS[2]
LIMIT_LOADS_PF    = (0.01, 0.05)

# Transient timing
START_NS      = 0.2
SETTLE_NS     = 2.0
SETTLE_NS_PF  = 80.0
MIN_STEP_PS   = 5.0
STEPS_PER_HOLD = 400
SETTLED_SHARE = 0.02

# Time points on fast output edges. ngspice can keep its largest step through an output edge
# within a slow input ramp and make the transition several ps too long, so an edge under
# EDGE_STEPS largest steps gets the corners of a flat marker source across it.
EDGE_STEPS       = 6
MARK_STEPS       = 8
LEAST_MARK_STEPS = 4
MARKS            = 24
MARK_LEAD        = 1.8
MARK_CENTRED     = (MARKS - 1) / MARK_STEPS / 2
FASTER           = 2.0
PARKED_NS        = 1.0

# Sources that deliver power besides the inputs held high
POWER = ("VPWR", "VPB")

CORNERS = {corner.process: corner for corner in LIBRARIES}

MARK_SOURCE = "v_mark"

SPICEINIT = ("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
             "set wr_singlescale\nset wr_vecnames\n")
MARKER    = "@@boxa"
WAVE      = "run.dat"
FAILURE   = re.compile(r"error|aborted|singular|too small|not found|unknown", re.IGNORECASE)
PRINTED   = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin:    str
    output: str
    sense:  str
    states: tuple

    @property
    def name(self):
        return f"{self.pin}-{self.output}-{self.sense.split('_')[0]}"


def side_states(inputs, pin):
    sides = [name for name in inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(sides)):
        yield tuple(zip(sides, levels))


def arcs(table):
    """Every input to output arc, one per timing sense, with the side states it covers."""
    inputs = [pin.name for pin in table.inputs]
    found = []
    for output in table.outputs:
        for pin in inputs:
            senses = {"positive_unate": [], "negative_unate": []}
            for state in side_states(inputs, pin):
                values = dict(state)
                low = evaluate(output.tree, {**values, pin: 0})
                high = evaluate(output.tree, {**values, pin: 1})
                if low != high:
                    senses["positive_unate" if high else "negative_unate"].append(state)
            for sense, states in senses.items():
                if states:
                    found.append(Arc(pin, output.name, sense, tuple(states)))
    return found


def when(states, invert="!", conjunction="&", disjunction=" | "):
    """The side states as a sum of products, in Liberty syntax unless told otherwise."""
    terms = []
    for state in states:
        terms.append(conjunction.join(name if level else f"{invert}{name}" for name, level in state))
    return disjunction.join(terms)


def output_edges(sense):
    """Output edges for the input's rise and then its fall."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def timing_groups(table):
    """One timing group for each arc and side state, keyed by the arc's name and its when."""
    groups = {}
    for arc in arcs(table):
        for state in arc.states:
            groups[f"{arc.name} {when([state])}"] = (arc, state)
    return groups


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def load_grid(max_load_pf):
    if not math.isfinite(max_load_pf) or max_load_pf <= MIN_LOAD_PF:
        raise CharacteriseError(f"max_capacitance {max_load_pf} pF is not above {MIN_LOAD_PF} pF")
    ratio = (max_load_pf / MIN_LOAD_PF) ** (1 / (LOAD_POINTS - 1))
    loads = [float(f"{MIN_LOAD_PF * ratio ** index:.7g}") for index in range(LOAD_POINTS - 1)]
    return loads + [max_load_pf]


def full_ramp_ns(transition_ns):
    return transition_ns / (SLEW_HIGH - SLEW_LOW)


def max_load(first, second):
    """Load at which a straight fit through two (load, transition) points reaches MAX_TRANSITION_NS."""
    (load_a, slew_a), (load_b, slew_b) = first, second
    if load_b <= load_a:
        raise CharacteriseError(f"limit loads {load_a} and {load_b} pF are not increasing")
    slope = (slew_b - slew_a) / (load_b - load_a)
    if not slope > 0:
        raise CharacteriseError(f"output transition does not grow with load ({slew_a} ns at {load_a} pF, "
                                f"{slew_b} ns at {load_b} pF)")
    value = load_a + (MAX_TRANSITION_NS - slew_a) / slope
    if not value > MIN_LOAD_PF:
        raise CharacteriseError(f"output reaches {MAX_TRANSITION_NS} ns below {MIN_LOAD_PF} pF")
    digits = 3 - math.floor(math.log10(value))
    return math.floor(value * 10 ** digits) / 10 ** digits


def output_limit(points):
    """The smaller of the rising and falling edges' max_load; points maps an edge to its two fit points."""
    if set(points) != {"rise", "fall"}:
        raise CharacteriseError(f"limit runs gave edges {', '.join(sorted(points))}, not rise and fall")
    return min(max_load(*points[edge]) for edge in ("rise", "fall"))


# ----------------------------------------------------------------------------
# One transient
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    pin:          str
    levels:       tuple
    transition_ns: float
    loads:        tuple
    windows:      tuple = (None, None)

    @property
    def ramp_ns(self):
        return full_ramp_ns(self.transition_ns)

    @property
    def hold_ns(self):
        return round(self.ramp_ns + SETTLE_NS + SETTLE_NS_PF * max(load for _, load in self.loads), 3)

    @property
    def edges_ns(self):
        return (START_NS, round(START_NS + self.hold_ns, 3))

    @property
    def stop_ns(self):
        return round(START_NS + 2 * self.hold_ns, 3)

    @property
    def max_step_ps(self):
        return max(MIN_STEP_PS, self.hold_ns * 1000 / STEPS_PER_HOLD)

    def pwl(self, pin, vdd):
        """Six points for every pin, so each alter keeps the vector's length."""
        rise, fall = self.edges_ns
        ramp = self.ramp_ns
        times = (0.0, rise, rise + ramp, fall, fall + ramp, self.stop_ns)
        if pin == self.pin:
            values = (0, 0, vdd, vdd, 0, 0)
        else:
            level = vdd if dict(self.levels)[pin] else 0
            values = (level,) * 6
        return " ".join(f"{moment:.9g}n {value:g}" for moment, value in zip(times, values))

    def marks(self):
        """MARKS corners across each window, and the unused ones parked after the run."""
        times = []
        for window in self.windows:
            if window is not None:
                start, stop = window
                times += [start + (stop - start) * index / (MARKS - 1) for index in range(MARKS)]
        times += [self.stop_ns + PARKED_NS * (index + 1) for index in range(2 * MARKS - len(times))]
        return " ".join(f"{moment:.9g}n 0" for moment in times)


def needs_marks(stimulus, transition_ns, margin=1.0):
    return stimulus.max_step_ps * EDGE_STEPS * margin > transition_ns * 1000


def edge_window(stimulus, number, delay_ns, transition_ns, before):
    """Window on output edge number (0 after the input's rise, 1 after its fall) for an edge
    delay_ns after the input and transition_ns long, starting before transitions ahead of its
    50% crossing and kept within the hold."""
    start_ns = stimulus.edges_ns[number]
    stop_ns = stimulus.edges_ns[1] if number == 0 else stimulus.stop_ns
    middle = start_ns + stimulus.ramp_ns * DELAY_SHARE + delay_ns
    span = min(transition_ns / MARK_STEPS * (MARKS - 1), stop_ns - start_ns)
    first = min(max(middle - before * transition_ns, start_ns), stop_ns - span)
    return (round(first, 6), round(first + span, 6))


def edge_windows(stimulus, sense, figures, before, margin=1.0):
    """Windows on the edges of figures that are fast against the step, None on the rest."""
    found = []
    for number, edge in enumerate(output_edges(sense)):
        delay, transition = figures[edge]["delay"], figures[edge]["transition"]
        found.append(edge_window(stimulus, number, delay, transition, before)
                     if needs_marks(stimulus, transition, margin) else None)
    return tuple(found)


def unmarked(stimulus, sense, figures):
    """Output edges that need marks but lie outside their window or have too few corners on them."""
    missed = []
    for number, edge in enumerate(output_edges(sense)):
        transition = figures[edge]["transition"]
        if not needs_marks(stimulus, transition):
            continue
        window = stimulus.windows[number]
        if window is None:
            missed.append(edge)
            continue
        start, stop = window
        low, high = sorted(figures[edge]["crossings"])
        spacing = (stop - start) / (MARKS - 1)
        if low < start or high > stop or spacing * LEAST_MARK_STEPS > transition:
            missed.append(edge)
    return missed


def marked_run(measure, stimulus, sense, neighbour=None):
    """Figures of one point and the number of runs. The windows come from the figures of the next
    larger load, whose edges can be up to FASTER times slower, and a point whose fast edge missed
    its window is run once more with windows centred on the edges it gave."""
    if neighbour is not None:
        stimulus = replace(stimulus, windows=edge_windows(stimulus, sense, neighbour, MARK_LEAD, FASTER))
    figures = measure(stimulus)
    if not unmarked(stimulus, sense, figures):
        return figures, 1
    stimulus = replace(stimulus, windows=edge_windows(stimulus, sense, figures, MARK_CENTRED))
    figures = measure(stimulus)
    missed = unmarked(stimulus, sense, figures)
    if missed:
        loads = ", ".join(f"{name} {load:g} pF" for name, load in stimulus.loads)
        raise CharacteriseError(f"{stimulus.pin} with {when([stimulus.levels])} at {stimulus.transition_ns:g} ns "
                                f"into {loads}: the output {' and '.join(missed)} left its window when run again")
    return figures, 2


def source(pin):
    return f"v_{pin.lower()}"


def load_name(pin):
    return f"c_{pin.lower()}"


def commands(stimulus, inputs, vdd):
    lines = [f"alter {load_name(pin)} {load * 1e-12:.6g}" for pin, load in stimulus.loads]
    lines += [f"alter @{source(pin)}[pwl] = [ {stimulus.pwl(pin, vdd)} ]" for pin in inputs]
    lines.append(f"alter @{MARK_SOURCE}[pwl] = [ {stimulus.marks()} ]")
    lines.append(f"tran {min(1.0, stimulus.max_step_ps):g}p {stimulus.stop_ns:.3f}n 0 {stimulus.max_step_ps:.4g}p")
    return lines


def last_crossing(wave, column, level, start, stop, rising):
    """Last time in [start, stop] that a column crosses level in one direction."""
    values = wave.column(column)
    if stop > wave.end:
        raise CharacteriseError(f"{wave.source}: window ends at {stop:.4g} s, after the run's end {wave.end:.4g} s")
    points = [(start, wave.at(column, start))]
    points += [(wave.time[index], values[index]) for index in wave.window(start, stop)
               if start < wave.time[index] < stop]
    points.append((stop, wave.at(column, stop)))
    for (before, low), (after, high) in reversed(list(zip(points, points[1:]))):
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return before + (level - low) / (high - low) * (after - before)
    return None


def edge_figures(wave, stimulus, output, vdd, start, stop, rising, load_pf):
    """Delay, transition, supply energy and input charge of one output edge in [start, stop]."""
    column = f"v({output.lower()})"
    target = vdd if rising else 0.0
    settled = wave.at(column, stop)
    if abs(settled - target) > SETTLED_SHARE * vdd:
        raise CharacteriseError(f"{wave.source}: {output} is at {settled:.4g} V at the end of its hold, "
                                f"not settled at {target:g} V")
    crossings = {}
    for share in (DELAY_SHARE, SLEW_LOW, SLEW_HIGH):
        moment = last_crossing(wave, column, share * vdd, start, stop, rising)
        if moment is None:
            raise CharacteriseError(f"{wave.source}: {output} never crosses {share:.0%} of the supply "
                                    f"between {start:.4g} and {stop:.4g} s")
        crossings[share] = moment
    input_mid = start + DELAY_SHARE * stimulus.ramp_ns * 1e-9
    delay = crossings[DELAY_SHARE] - input_mid
    transition = abs(crossings[SLEW_HIGH] - crossings[SLEW_LOW])
    slew = (crossings[SLEW_LOW] * 1e9, crossings[SLEW_HIGH] * 1e9)

    # Supply energy less the idle current at both ends of the window, and less the load's CV2 when VPWR charges it
    energy = 0.0
    for name in POWER:
        supply = f"i({source(name)})"
        idle = -(wave.at(supply, start) + wave.at(supply, stop)) / 2
        energy += -vdd * wave.integral(supply, start, stop) - vdd * idle * (stop - start)
    if rising:
        energy -= load_pf * 1e-12 * vdd ** 2
    charge = -wave.integral(f"i({source(stimulus.pin)})", start, stop)
    return {"delay": delay * 1e9, "transition": transition * 1e9, "energy": energy * 1e12,
            "charge": charge * 1e12, "crossings": slew}


def transient_figures(wave, stimulus, output, sense, vdd):
    """Figures of both output edges of one transient, keyed by output edge."""
    rise, fall = stimulus.edges_ns
    windows = ((rise * 1e-9, fall * 1e-9), (fall * 1e-9, min(stimulus.stop_ns * 1e-9, wave.end)))
    load_pf = dict(stimulus.loads)[output]
    result = {}
    for edge, (start, stop) in zip(output_edges(sense), windows):
        result[edge] = edge_figures(wave, stimulus, output, vdd, start, stop, edge == "rise", load_pf)
    return result


def pin_figures(wave, stimulus, vdd):
    """Charge over swing of the switching pin for its rise and its fall, in pF."""
    rise, fall = stimulus.edges_ns
    current = f"i({source(stimulus.pin)})"
    rising = -wave.integral(current, rise * 1e-9, fall * 1e-9)
    falling = wave.integral(current, fall * 1e-9, min(stimulus.stop_ns * 1e-9, wave.end))
    return {"rise": rising / vdd * 1e12, "fall": falling / vdd * 1e12}


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

def deck(table, netlist, models, corner):
    vdd = CORNERS[corner].voltage
    inputs = [pin.name for pin in table.inputs]
    lines = [
        f"characterisation of {table.name} at {corner}",
        f".lib {models} {corner}",
        f".include {netlist}",
        f".temp {CORNERS[corner].temperature:g}",
        ".option method=gear",
        "",
        f"x1 {' '.join(table.ports)} {table.name}",
    ]
    for pin in table.supplies:
        level = vdd if pin.use == "power" else 0
        lines.append(f"{source(pin.name)} {pin.name} 0 {level:g}")
    for pin in inputs:
        lines.append(f"{source(pin)} {pin} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0)")
    for pin in table.outputs:
        lines.append(f"{load_name(pin.name)} {pin.name} 0 {MIN_LOAD_PF}p")
    parked = " ".join(f"{PARKED_NS * (index + 1):g}n 0" for index in range(2 * MARKS))
    lines += [f"{MARK_SOURCE} mark 0 pwl({parked})", "r_mark mark 0 1k"]
    return "\n".join(lines + [".end"]) + "\n"


class Session:
    """One ngspice process fed command by command through a pipe."""

    def __init__(self, folder, text):
        if shutil.which("ngspice") is None:
            raise CharacteriseError("ngspice is not on PATH")
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "run.sp").write_text(text)
        self.log = open(self.folder / "run.log", "w")
        self.count = 0
        self.transients = 0
        self.seconds = 0.0
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.command([])

    def command(self, lines):
        """Send lines, read until the marker, and return what ngspice printed."""
        self.count += 1
        marker = f"{MARKER} {self.count}"
        self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                raise CharacteriseError(f"{self.folder}: ngspice stopped (exit {self.process.wait()}) "
                                        f"before {marker}")
            if line.strip() == marker:
                break
            printed.append(line)
        text = "".join(printed)
        self.log.write(text)
        for line in printed:
            if FAILURE.search(line):
                raise CharacteriseError(f"{self.folder}: ngspice: {line.strip()}")
        return text

    def transient(self, stimulus, inputs, vdd, columns):
        wave_path = self.folder / WAVE
        if wave_path.exists():
            wave_path.unlink()
        began = time.monotonic()
        self.command(commands(stimulus, inputs, vdd) + [f"wrdata {WAVE} {' '.join(columns)}"])
        self.seconds += time.monotonic() - began
        self.transients += 1
        try:
            wave = waveform.read(wave_path, columns)
        except waveform.WaveformError as error:
            raise CharacteriseError(str(error)) from None
        if wave.end < stimulus.stop_ns * 1e-9 - 1e-15:
            raise CharacteriseError(f"{wave_path}: the run ends at {wave.end:.4g} s, "
                                    f"before {stimulus.stop_ns:.4g} ns")
        return wave

    def operating_point(self, levels, inputs, vdd, currents):
        lines = [f"alter @{source(pin)}[pwl] = [ {' '.join(f'{index}n {vdd if dict(levels)[pin] else 0:g}' for index in range(6))} ]"
                 for pin in inputs]
        text = self.command(lines + ["op", "print " + " ".join(currents)])
        values = parse_printed(text, currents, self.folder)
        return values

    def abort(self):
        """Stop ngspice after a failure, so no process outlives its run."""
        self.process.kill()
        self.process.wait()
        self.log.close()

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise CharacteriseError(f"{self.folder}: ngspice exited {code}")


def parse_printed(text, names, source="ngspice"):
    """Values that ngspice's print gave as 'name = value', each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise CharacteriseError(f"{source}: {name} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{source}: {name} = {match.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"{source}: {name} = {match.group(2)} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{source}: no value printed for {' '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

def characterise(table, netlist, models, corner, folder):
    vdd = CORNERS[corner].voltage
    inputs = [pin.name for pin in table.inputs]
    outputs = [pin.name for pin in table.outputs]
    all_arcs = arcs(table)
    session = Session(folder, deck(table, netlist, models, corner))
    try:
        counts = {"limit": 0, "sweep": 0, "repeat": 0, "pin": 0}

        supplies = [f"i({source(name)})" for name in POWER]

        def columns(pin, output):
            return [f"v({pin.lower()})", f"v({output.lower()})", *supplies, f"i({source(pin)})"]

        def loads(output, load):
            return tuple((name, load if name == output else MIN_LOAD_PF) for name in outputs)

        def measure(arc, stimulus):
            wave = session.transient(stimulus, inputs, vdd, columns(arc.pin, arc.output))
            return transient_figures(wave, stimulus, arc.output, arc.sense, vdd)

        def run(kind, arc, state, transition_ns, load_pf, neighbour=None):
            stimulus = Stimulus(arc.pin, state, transition_ns, loads(arc.output, load_pf))
            figures, runs = marked_run(lambda marked: measure(arc, marked), stimulus, arc.sense, neighbour)
            counts[kind] += 1
            counts["repeat"] += runs - 1
            return figures

        # Leakage in every input state, from VPWR, VPB and every input held high
        leakage = []
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            state = tuple(zip(inputs, levels))
            names = supplies + [f"i({source(pin)})" for pin in inputs]
            values = session.operating_point(state, inputs, vdd, names)
            current = -sum(values[name] for name in supplies)
            current -= sum(values[f"i({source(pin)})"] for pin, level in state if level)
            leakage.append({"when": when([state]), "power": current * vdd * 1e9})

        # max_capacitance of each output from two loads at the slowest input transition
        limits = {}
        for output in outputs:
            arc = next(arc for arc in all_arcs if arc.output == output)
            points = {edge: [] for edge in ("rise", "fall")}
            for load_pf in LIMIT_LOADS_PF:
                figures = run("limit", arc, arc.states[0], TRANSITIONS_NS[-1], load_pf)
                for edge in points:
                    points[edge].append((load_pf, figures[edge]["transition"]))
            limits[output] = output_limit(points)
        grids = {output: load_grid(limits[output]) for output in outputs}

        # Each side state of each arc over the grid, from the largest load down, so each point's
        # windows come from the point beside it
        tables = {}
        for name, (arc, state) in timing_groups(table).items():
            grid = grids[arc.output]
            sweep = {}
            for row, transition_ns in enumerate(TRANSITIONS_NS):
                neighbour = None
                for column in reversed(range(LOAD_POINTS)):
                    neighbour = run("sweep", arc, state, transition_ns, grid[column], neighbour)
                    sweep[(row, column)] = neighbour
            tables[name] = {
                "pin": arc.pin, "output": arc.output, "sense": arc.sense, "when": when([state]),
                "values": {edge: {figure: [[sweep[(row, column)][edge][figure] for column in range(LOAD_POINTS)]
                                           for row in range(len(TRANSITIONS_NS))]
                                  for figure in ("delay", "transition", "energy")}
                           for edge in ("rise", "fall")},
            }

        # Pin capacitance: charge over swing, the mean over every side state
        capacitance = {}
        for pin in inputs:
            rises, falls = [], []
            for state in side_states(inputs, pin):
                stimulus = Stimulus(pin, state, PIN_TRANSITION_NS, loads(None, MIN_LOAD_PF))
                wave = session.transient(stimulus, inputs, vdd, [f"v({pin.lower()})", f"i({source(pin)})"])
                counts["pin"] += 1
                figures = pin_figures(wave, stimulus, vdd)
                rises.append(figures["rise"])
                falls.append(figures["fall"])
            capacitance[pin] = {"rise": sum(rises) / len(rises), "fall": sum(falls) / len(falls)}
    except BaseException:
        session.abort()
        raise
    session.close()
    result = {
        "cell": table.name, "corner": corner, "vdd": vdd, "temperature": CORNERS[corner].temperature,
        "transitions": list(TRANSITIONS_NS), "loads": grids, "max_capacitance": limits,
        "max_transition": MAX_TRANSITION_NS, "capacitance": capacitance, "leakage": leakage,
        "arcs": tables, "counts": counts, "transients": session.transients,
        "seconds": session.seconds,
    }
    check_finite(result, f"{table.name} at {corner}")
    return result


def check_finite(value, where):
    if isinstance(value, float) and not math.isfinite(value):
        raise CharacteriseError(f"{where}: a figure is not finite")
    if isinstance(value, dict):
        for item in value.values():
            check_finite(item, where)
    if isinstance(value, list):
        for item in value:
            check_finite(item, where)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise CharacteriseError(f"{path}: no combined models")
    return path


def job(name, corner, extracted, out):
    table = load(table_path(name))
    netlist = Path(extracted, f"{name}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no extracted netlist; run signoff extract signoff/boxa.toml {name}")
    result = characterise(table, netlist, models_path(), corner, Path(out, name, corner))
    path = Path(out, name, f"{corner}.json")
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boxa characterise",
                                     description="Characterise drawn cells at tt and ss with ngspice.")
    parser.add_argument("names", nargs="+", metavar="CELL")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--extracted", type=Path, default=Path("build", "extracted"))
    parser.add_argument("--out", type=Path, default=Path("build", "char"))
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)

    for name in args.names:
        if not Path(args.extracted, f"{name}.spice").is_file():
            print(f"boxa characterise: {args.extracted}/{name}.spice is missing; "
                  f"run signoff extract signoff/boxa.toml {name}", file=sys.stderr)
            return 1

    began = time.monotonic()
    work = [(name, corner) for name in args.names for corner in args.corners]
    failed = False
    results = []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(name, corner): pool.submit(job, name, corner, args.extracted, args.out)
                   for name, corner in work}
        for (name, corner), future in futures.items():
            try:
                result = future.result()
            except (CharacteriseError, CellTableError, waveform.WaveformError) as error:
                print(f"boxa characterise: {name} at {corner}: {error}", file=sys.stderr)
                failed = True
                continue
            results.append(result)
            counts = result["counts"]
            print(f"boxa characterise: {name} {corner}: {result['transients']} transients "
                  f"({counts['sweep']} sweep, {counts['repeat']} repeated, {counts['limit']} limit, "
                  f"{counts['pin']} pin), {result['seconds'] / result['transients']:.3f} s each")
    if failed:
        return 1
    total = sum(result["transients"] for result in results)
    seconds = sum(result["seconds"] for result in results)
    print(f"boxa characterise: {total} transients in all, {seconds / total:.3f} s each, "
          f"{(time.monotonic() - began) / 60:.1f} minutes on {args.jobs} workers")
    return 0
