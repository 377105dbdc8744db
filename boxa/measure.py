# ----------------------------------------------------------------------------
# measure.py: truth, settling, static current, delay and energy figures
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from boxa.cell import evaluate
from boxa.stimulus import steps

SAMPLE_BEFORE_S = 1e-12     # sample a hold just before the next edge starts
RAIL_BAND       = 0.10      # an output within 10% of its rail is settled


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    """A node judged against a function of the inputs: an output pin or a stated internal node."""
    name:     str
    column:   str
    function: object


@dataclass(frozen=True)
class Group:
    """One cell, or a set of cells fed alike, with its own supply and input sources."""
    name:            str
    outputs:         tuple
    supply_current:  str
    input_voltages:  dict
    input_currents:  dict


@dataclass(frozen=True)
class Sample:
    """Static current and stated node levels at the end of one hold."""
    index:     int
    vector:    tuple
    static_na: float
    levels:    dict


@dataclass
class Truth:
    holds:     int
    errors:    int = 0
    settle_ns: float = 0.0
    static_na: float = 0.0
    swing:     dict = field(default_factory=dict)
    failed:    list = field(default_factory=list)
    samples:   list = field(default_factory=list)


@dataclass
class Edges:
    edges:       int
    delays:      list = field(default_factory=list)
    failures:    list = field(default_factory=list)
    energy_fj:   float = 0.0
    input_fj:    float = 0.0

    @property
    def worst(self):
        """(delay_ps, arc, output) of the slowest arc; None when no arc switched."""
        if not self.delays:
            return None
        return max(self.delays, key=lambda item: item[0])

    def worst_of(self, output):
        chosen = [item for item in self.delays if item[2] == output]
        return max(chosen, key=lambda item: item[0]) if chosen else None


def _check(sequence, inputs, wave, hold_s):
    if len(sequence) < 2:
        raise MeasureError("a sequence needs a first vector and at least one more")
    for vector in sequence:
        if len(vector) != len(inputs):
            raise MeasureError(f"vector {vector} does not match inputs {' '.join(inputs)}")
    needed = len(sequence) * hold_s - SAMPLE_BEFORE_S
    if wave.end < needed - 1e-15:
        raise MeasureError(f"{wave.source}: the run ends at {wave.end * 1e9:.3f} ns, "
                           f"before the last hold ends at {needed * 1e9:.3f} ns")


def _settle(wave, column, start, stop, target, band):
    """Latest time after start at which a column is outside band around target; stop if it ends outside."""
    values = wave.column(column)
    rows = list(wave.window(start, stop))
    if abs(wave.at(column, stop) - target) > band:
        return stop - start
    later = stop
    for index in reversed(rows):
        if abs(values[index] - target) > band:
            after = later
            before = wave.time[index]
            low, high = values[index], wave.at(column, after)
            edge = target + band if low > target else target - band
            if high != low:
                before += (edge - low) / (high - low) * (after - before)
            return max(before - start, 0.0)
        later = wave.time[index]
    return 0.0


# ----------------------------------------------------------------------------
# Truth table, settling, static current and swing
# ----------------------------------------------------------------------------

def truth(wave, sequence, hold_s, vdd, inputs, outputs, nodes, supply_current, input_currents):
    """Figures over every hold after the first, sampled at the end of the hold."""
    _check(sequence, inputs, wave, hold_s)
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    band = RAIL_BAND * vdd
    result = Truth(holds=len(sequence) - 1)
    lowest_high = {node.name: None for node in nodes}
    highest_low = {node.name: None for node in nodes}
    for index in range(1, len(sequence)):
        start = index * hold_s
        sample = (index + 1) * hold_s - SAMPLE_BEFORE_S
        values = dict(zip(inputs, sequence[index]))

        wrong = []
        for probe in outputs:
            expected = evaluate(probe.function, values)
            target = vdd if expected else 0.0
            level = wave.at(probe.column, sample)
            if abs(level - target) > band:
                wrong.append(f"{probe.name}={level:.3f} V")
            settle = _settle(wave, probe.column, start, sample, target, band)
            result.settle_ns = max(result.settle_ns, settle * 1e9)
        if wrong:
            result.errors += 1
            result.failed.append((index, sequence[index], wrong))

        current = -wave.at(supply_current, sample)
        for pin, level in values.items():
            if level:
                if pin not in input_currents:
                    raise MeasureError(f"no current column for input {pin}")
                current -= wave.at(input_currents[pin], sample)

        levels = {}
        for node in nodes:
            level = levels[node.name] = wave.at(node.column, sample)
            if evaluate(node.function, values):
                if lowest_high[node.name] is None or level < lowest_high[node.name]:
                    lowest_high[node.name] = level
            elif highest_low[node.name] is None or level > highest_low[node.name]:
                highest_low[node.name] = level
        result.samples.append(Sample(index, tuple(sequence[index]), current * 1e9, levels))

    # Seeded from the holds, not from zero, so that a current of the wrong sign shows
    result.static_na = max(sample.static_na for sample in result.samples)
    for node in nodes:
        result.swing[node.name] = (lowest_high[node.name], highest_low[node.name])
    return result


# ----------------------------------------------------------------------------
# Single-input edges: delay and energy
# ----------------------------------------------------------------------------

def edges(wave, sequence, hold_s, vdd, inputs, group):
    """Delay of every output that must switch on every single-input step, and the mean energy per
    such step from the group's supply and input sources, with the input sources' part on its own.
    An output that does not reach the other side of half the supply within its hold is a failure,
    never a delay."""
    _check(sequence, inputs, wave, hold_s)
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    half = vdd / 2
    single = [(index, changed[0]) for index, changed in steps(sequence) if len(changed) == 1]
    if not single:
        raise MeasureError("the sequence has no single-input step")
    result = Edges(edges=len(single))
    energy = 0.0
    from_inputs = 0.0
    for index, bit in single:
        pin = inputs[bit]
        start, stop = index * hold_s, (index + 1) * hold_s - SAMPLE_BEFORE_S
        before = dict(zip(inputs, sequence[index - 1]))
        after = dict(zip(inputs, sequence[index]))
        rising_in = after[pin] == 1
        side = " ".join(f"{name}={after[name]}" for name in inputs if name != pin)
        t_in = wave.crossing(group.input_voltages[pin], half, start, stop, rising=rising_in)
        if t_in is None:
            raise MeasureError(f"{wave.source}: input {pin} does not cross {half:.3f} V in hold {index}")
        for probe in group.outputs:
            old, new = evaluate(probe.function, before), evaluate(probe.function, after)
            if old == new:
                continue
            arc = (f"{pin} {'rise' if rising_in else 'fall'} ({side}) to "
                   f"{probe.name} {'rise' if new else 'fall'}")
            t_out = wave.crossing(probe.column, half, t_in, stop, rising=bool(new))
            final = wave.at(probe.column, stop)
            settled = final >= (1 - RAIL_BAND) * vdd if new else final <= RAIL_BAND * vdd
            if t_out is None or not settled:
                result.failures.append(arc)
                continue
            result.delays.append(((t_out - t_in) * 1e12, arc, probe.name))

        supply = -vdd * wave.integral(group.supply_current, start, stop)
        pins = 0.0
        for name, column in group.input_currents.items():
            pins -= wave.integral(column, start, stop, scale=group.input_voltages[name])
        energy += supply + pins
        from_inputs += pins
    result.energy_fj = energy / len(single) * 1e15
    result.input_fj = from_inputs / len(single) * 1e15
    if not (math.isfinite(result.energy_fj) and math.isfinite(result.input_fj)):
        raise MeasureError(f"{wave.source}: energy is not finite")
    return result


# ----------------------------------------------------------------------------
# Latest output crossing against the latest arc
# ----------------------------------------------------------------------------

@dataclass
class Late:
    ratios: dict = field(default_factory=dict)     # (input, output): latest crossing over latest arc
    steps:  dict = field(default_factory=dict)     # (input, output): the step that gave the latest crossing

    @property
    def worst(self):
        """(ratio, input, output) of the largest ratio."""
        (pin, output), ratio = max(self.ratios.items(), key=lambda item: item[1])
        return ratio, pin, output


def late(wave, sequence, hold_s, vdd, inputs, group, strict=True):
    """For each input and output, the last crossing of half the supply after any single-input step of
    that input, whether the output must switch or not, over the largest delay of the steps in which it
    switches. A ratio over 1 is an output that is still moving after the latest arc that timing
    analysis knows of, such as a pulse on an output that must hold. An output that must switch and
    does not is an error, or with strict False leaves its step out, where edges() counts it."""
    _check(sequence, inputs, wave, hold_s)
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    half = vdd / 2
    latest, arcs, steps_of = {}, {}, {}
    for index, changed in steps(sequence):
        if len(changed) != 1:
            continue
        pin = inputs[changed[0]]
        start, stop = index * hold_s, (index + 1) * hold_s - SAMPLE_BEFORE_S
        before = dict(zip(inputs, sequence[index - 1]))
        after = dict(zip(inputs, sequence[index]))
        t_in = wave.crossing(group.input_voltages[pin], half, start, stop, rising=after[pin] == 1)
        if t_in is None:
            raise MeasureError(f"{wave.source}: input {pin} does not cross {half:.3f} V in hold {index}")
        for probe in group.outputs:
            key = (pin, probe.name)
            old, new = evaluate(probe.function, before), evaluate(probe.function, after)
            last = wave.last_crossing(probe.column, half, t_in, stop)
            if old != new:
                first = wave.crossing(probe.column, half, t_in, stop, rising=bool(new))
                if first is None:
                    if strict:
                        raise MeasureError(f"{wave.source}: {probe.name} does not switch in hold {index}")
                    continue
                arcs[key] = max(arcs.get(key, 0.0), first - t_in)
            if last is not None and last - t_in > latest.get(key, (-1.0,))[0]:
                latest[key] = (last - t_in, index)
    result = Late()
    for key, (delay, index) in latest.items():
        if key not in arcs:
            raise MeasureError(f"{wave.source}: {key[1]} crosses half the supply after {key[0]} "
                               "but never switches on it")
        if arcs[key] <= 0:
            raise MeasureError(f"{wave.source}: {key[1]} crosses half the supply before {key[0]} does")
        result.ratios[key] = delay / arcs[key]
        result.steps[key] = index
    if not result.ratios:
        raise MeasureError(f"{wave.source}: no output switches on a single-input step")
    return result
