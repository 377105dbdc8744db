# ----------------------------------------------------------------------------
# conftest.py: made-up ngspice wrdata tables for the tests
# ----------------------------------------------------------------------------

import bisect

import pytest


def level(points, time):
    """Value at time of a column given as sorted (time, value) corners, flat past either end."""
    times = [corner for corner, _ in points]
    if time <= times[0]:
        return points[0][1]
    if time >= times[-1]:
        return points[-1][1]
    index = bisect.bisect_right(times, time)
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def wrdata_text(columns, end):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames: every corner of every column is a row."""
    times = sorted({0.0, end} | {time for points in columns.values() for time, _ in points if 0 <= time <= end})
    names = ["time"] + list(columns)
    lines = ["".join(f" {name:<17}" for name in names)]
    for time in times:
        row = [time] + [level(points, time) for points in columns.values()]
        lines.append("".join(f" {value: .10e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wave(tmp_path):
    def write(columns, end, name="wave.dat"):
        path = tmp_path / name
        path.write_text(wrdata_text(columns, end))
        return path
    return write


@pytest.fixture
def wave_text():
    return wrdata_text
