# ----------------------------------------------------------------------------
# stimulus.py: input vector sequences and PWL sources
# ----------------------------------------------------------------------------

import itertools

# Index-2 point of the kit's tables: 53 ps from 20% to 80% on a straight ramp
INDEX2_TRANSITION_PS = 53.1329
INDEX2_LOAD_FF       = 2.679059


class StimulusError(ValueError):
    pass


def full_ramp_ps(transition_ps, low=0.2, high=0.8):
    """0% to 100% time of a straight ramp whose low-to-high threshold time is transition_ps."""
    return transition_ps / (high - low)


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

def vectors(inputs):
    if inputs < 1:
        raise StimulusError("a sequence needs at least one input")
    return list(itertools.product((0, 1), repeat=inputs))


def euler_circuit(start, successors):
    """Hierholzer's walk over a directed graph given as sorted successor lists; every arc once."""
    remaining = {node: list(reversed(targets)) for node, targets in successors.items()}
    stack, circuit = [start], []
    while stack:
        node = stack[-1]
        if remaining[node]:
            stack.append(remaining[node].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return circuit


def ordered_pairs(inputs):
    """First vector, then a walk in which every ordered pair of different vectors is one step exactly once."""
    nodes = vectors(inputs)
    successors = {node: [other for other in nodes if other != node] for node in nodes}
    return euler_circuit(nodes[0], successors)


def single_edges(inputs):
    """First vector, then a walk in which every single-input edge in every side state is one step exactly once."""
    nodes = vectors(inputs)
    successors = {}
    for node in nodes:
        successors[node] = [node[:bit] + (1 - node[bit],) + node[bit + 1:] for bit in range(inputs)]
        successors[node].sort()
    return euler_circuit(nodes[0], successors)


def steps(sequence):
    """(index, changed input positions) of every step after the first vector."""
    result = []
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        if len(before) != len(after):
            raise StimulusError(f"vector {index} has {len(after)} bits, the one before it {len(before)}")
        result.append((index, [bit for bit in range(len(after)) if before[bit] != after[bit]]))
    return result


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def pwl_points(levels, hold_ns, ramp_ps):
    """(time_ns, level) corners of one input that takes levels[k] during hold k, ramping at each boundary."""
    if not levels:
        raise StimulusError("no levels")
    ramp_ns = ramp_ps / 1000.0
    if ramp_ns <= 0 or ramp_ns >= hold_ns:
        raise StimulusError(f"a ramp of {ramp_ps} ps does not fit a hold of {hold_ns} ns")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * hold_ns
            points.append((start, levels[index - 1]))
            points.append((start + ramp_ns, levels[index]))
    return points


def pwl_source(name, node, levels, hold_ns, ramp_ps, high="{vdd}"):
    """A SPICE voltage source with continuation lines; level 1 is written as high."""
    values = []
    for time_ns, level in pwl_points(levels, hold_ns, ramp_ps):
        values.append(f"{time_ns:.4f}n {high if level else '0'}")
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[start:start + 6]))
    lines[-1] += ")"
    return lines


def transient(stop_ns, max_step_ps, data, columns, step_ps=1.0, usage=None):
    """The .control block of a bench: a gear transient and a wrdata table of the columns."""
    # Gear keeps the idle supply current from ringing as it does under the trapezoidal method
    lines = [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear",
        f"tran {step_ps:g}p {stop_ns:g}n 0 {max_step_ps:g}p",
        f"wrdata {data} " + " ".join(columns),
    ]
    if usage:
        lines.append(f"rusage {usage}")
    return lines + [".endc", ".end"]
