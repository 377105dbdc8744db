# ----------------------------------------------------------------------------
# wrdata.py: made-up ngspice wrdata tables for tests
# ----------------------------------------------------------------------------

from boxa.cell import evaluate


def value_at(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def levels_points(levels, hold_s, ramp_s, vdd, delays=None, input_ramp_s=None):
    """Corners of a signal at levels[k] in hold k. An input (delays None) starts its ramp at the
    hold's start; an output crosses half of vdd delays[k] after the input's half point, and a
    delay of None leaves it where it was."""
    input_ramp_s = ramp_s if input_ramp_s is None else input_ramp_s
    level = levels[0]
    points = [(0.0, level * vdd)]
    for index in range(1, len(levels)):
        if levels[index] == level:
            continue
        if delays is None:
            start = index * hold_s
        else:
            delay = delays.get(index)
            if delay is None:
                continue
            start = index * hold_s + input_ramp_s / 2 + delay - ramp_s / 2
        points += [(start, level * vdd), (start + ramp_s, levels[index] * vdd)]
        level = levels[index]
    return points


def pulse(start_s, width_s, peak):
    """A triangle of the given peak, as corners."""
    return [(start_s, 0.0), (start_s + width_s / 2, peak), (start_s + width_s, 0.0)]


def flat(end_s, level=0.0):
    return [(0.0, level), (end_s, level)]


def write(path, columns, end_s, header=None):
    """A wrdata table of named corner lists, sampled at every corner of every column."""
    times = {0.0, end_s}
    for points in columns.values():
        times.update(time for time, _ in points if 0 <= time <= end_s)
    names = list(columns)
    lines = [" ".join(["time"] + (header or names))]
    for time in sorted(times):
        values = [time] + [value_at(columns[name], time) for name in names]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def outputs(function, sequence, inputs):
    return [evaluate(function, dict(zip(inputs, vector))) for vector in sequence]
