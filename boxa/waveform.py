# ----------------------------------------------------------------------------
# waveform.py: ngspice wrdata tables
# ----------------------------------------------------------------------------

import bisect
import math
from pathlib import Path


class WaveformError(ValueError):
    pass


class Waveform:
    """Columns of one transient, written by wrdata with wr_singlescale and wr_vecnames set."""

    def __init__(self, names, rows, source="waveform"):
        self.source = source
        self.names = list(names)
        if len(rows) < 2:
            raise WaveformError(f"{source}: {len(rows)} data rows, at least 2 are needed")
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(self.names)}
        self.time = self.columns[self.names[0]]
        for index in range(1, len(self.time)):
            if self.time[index] < self.time[index - 1]:
                raise WaveformError(f"{source}: time runs backwards at row {index + 2}")

    def column(self, name):
        if name not in self.columns:
            raise WaveformError(f"{self.source}: no column {name}; it has {' '.join(self.names)}")
        return self.columns[name]

    @property
    def end(self):
        return self.time[-1]

    def at(self, name, time):
        """Linear interpolation of one column; a time outside the run is an error."""
        values = self.column(name)
        if time < self.time[0] or time > self.time[-1]:
            raise WaveformError(f"{self.source}: {time:.4g} s is outside the run "
                                f"({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        index = bisect.bisect_right(self.time, time)
        if index >= len(self.time):
            return values[-1]
        before = index - 1
        span = self.time[index] - self.time[before]
        if span <= 0:
            return values[index]
        share = (time - self.time[before]) / span
        return values[before] + share * (values[index] - values[before])

    def window(self, start, stop):
        """Row indices whose time lies within [start, stop]."""
        first = bisect.bisect_left(self.time, start)
        last = bisect.bisect_right(self.time, stop)
        return range(first, last)

    def crossing(self, name, level, start, stop, rising=None):
        """First time in [start, stop] at which a column crosses level (rising, falling or either)."""
        values = self.column(name)
        stop = min(stop, self.end)

        # The segments that straddle start and stop count too, so a coarse row spacing loses no crossing
        points = [(start, self.at(name, start))]
        points += [(self.time[index], values[index]) for index in self.window(start, stop)
                   if start < self.time[index] < stop]
        points.append((stop, self.at(name, stop)))
        for (before, low), (after, high) in zip(points, points[1:]):
            up = low < level <= high
            down = low > level >= high
            if (up and rising is not False) or (down and rising is not True):
                return before + (level - low) / (high - low) * (after - before)
        return None

    def last_crossing(self, name, level, start, stop):
        """Last time in [start, stop] at which a column crosses level in either direction; None if it never does."""
        values = self.column(name)
        stop = min(stop, self.end)
        points = [(start, self.at(name, start))]
        points += [(self.time[index], values[index]) for index in self.window(start, stop)
                   if start < self.time[index] < stop]
        points.append((stop, self.at(name, stop)))
        for (before, low), (after, high) in reversed(list(zip(points, points[1:]))):
            if low < level <= high or low > level >= high:
                return before + (level - low) / (high - low) * (after - before)
        return None

    def integral(self, name, start, stop, scale=None):
        """Trapezoid integral of a column, or of column times scale column, over [start, stop]."""
        self.column(name)
        if scale:
            self.column(scale)
        total = 0.0
        points = [start] + [self.time[index] for index in self.window(start, stop)
                            if start < self.time[index] < stop] + [stop]
        samples = [self.at(name, time) * (self.at(scale, time) if scale else 1.0) for time in points]
        for index in range(1, len(points)):
            total += 0.5 * (samples[index] + samples[index - 1]) * (points[index] - points[index - 1])
        return total


def read(path, names=None):
    """Read a wrdata table; names, when given, must equal its header after the time column."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    # wrdata ends every row with a newline, so a file cut inside its last number still parses
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last row has no line end; the file is truncated")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: the first line is not a wrdata header starting with time")
    if names is not None and header[1:] != list(names):
        raise WaveformError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    return Waveform(header, rows, str(path))
