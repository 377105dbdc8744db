# ----------------------------------------------------------------------------
# test_measure.py: truth figures on made-up waveforms
# ----------------------------------------------------------------------------

import pytest

from boxa import measure, waveform
from boxa.cell import parse_function

HOLD     = 10e-9
VDD      = 1.8
BAND     = 0.18
EDGE     = 1e-12
SEQUENCE = [(0,), (1,), (0,), (1,), (0,)]
A        = [vector[0] for vector in SEQUENCE]
END      = len(SEQUENCE) * HOLD


def steps(values):
    """Corners of a column that takes values[k] from 1 ps into hold k to its end."""
    points = []
    for index, value in enumerate(values):
        points += [(index * HOLD + EDGE, value), ((index + 1) * HOLD, value)]
    return points


def table(write_wave, output=None, node=None, supply=None, current=None, end=END):
    columns = {
        "v(a)":     steps([VDD * bit for bit in A]),
        "v(y)":     output or steps([VDD * bit for bit in A]),
        "v(n)":     steps(node or [VDD * bit for bit in A]),
        "i(vvpwr)": steps(supply or [-1e-12] * len(A)),
        "i(va)":    steps(current or [0.0] * len(A)),
    }
    return waveform.read(write_wave(columns, end))


def run(wave, output="v(y)"):
    probe = measure.Probe("Y", output, parse_function("A"))
    node = measure.Probe("n", "v(n)", parse_function("A"))
    return measure.truth(wave, SEQUENCE, HOLD, VDD, ["A"], [probe], [node], "i(vvpwr)", {"A": "i(va)"})


def with_hold(values, index, value):
    values = list(values)
    values[index] = value
    return values


# ----------------------------------------------------------------------------
# Rail band and settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("hold, level, errors", [
    (1, VDD - BAND + 0.001, 0),
    (1, VDD - BAND - 0.001, 1),
    (2, BAND - 0.001, 0),
    (2, BAND + 0.001, 1),
])
def test_output_band_at_the_end_of_the_hold(write_wave, hold, level, errors):
    output = steps(with_hold([VDD * bit for bit in A], hold, level))
    result = run(table(write_wave, output=output))
    assert result.errors == errors
    assert [index for index, _, _ in result.failed] == [hold] * errors


def slow_rise(enters):
    """Output of hold 1 reaches the rail band at time enters, then falls again in hold 2."""
    falls = max(enters + EDGE, 2 * HOLD)
    return [(0.0, 0.0), (HOLD, 0.0), (enters, VDD - BAND), (enters + EDGE, VDD),
            (falls, VDD), (falls + EDGE, 0.0), (3 * HOLD, 0.0),
            (3 * HOLD + EDGE, VDD), (4 * HOLD, VDD), (4 * HOLD + EDGE, 0.0)]


def test_settle_just_inside_the_hold(write_wave):
    result = run(table(write_wave, output=slow_rise(2 * HOLD - 10e-12)))
    assert result.errors == 0
    assert result.settle_ns == pytest.approx(9.99, abs=1e-4)


def test_settle_just_past_the_hold(write_wave):
    result = run(table(write_wave, output=slow_rise(2 * HOLD + 10e-12)))
    assert result.errors == 1
    assert result.settle_ns == pytest.approx(9.999, abs=1e-6)


# ----------------------------------------------------------------------------
# Swing and static current
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("highs", [(1.70, 1.75), (1.75, 1.70)])
@pytest.mark.parametrize("lows", [(0.10, 0.05), (0.05, 0.10)])
def test_lowest_high_and_highest_low(write_wave, highs, lows):
    node = [0.0, highs[0], lows[0], highs[1], lows[1]]
    result = run(table(write_wave, node=node))
    assert result.swing["n"] == (pytest.approx(1.70), pytest.approx(0.10))


@pytest.mark.parametrize("currents", [(-2e-9, -5e-9), (-5e-9, -2e-9)])
def test_static_current_is_the_largest(write_wave, currents):
    supply = [-1e-12, -1e-12, currents[0], -1e-12, currents[1]]
    result = run(table(write_wave, supply=supply))
    assert result.static_na == pytest.approx(5.0)


def test_input_held_high_adds_its_current(write_wave):
    result = run(table(write_wave, supply=[-1e-9] * 5, current=[-3e-9] * 5))
    assert [round(sample.static_na, 6) for sample in result.samples] == [4.0, 1.0, 4.0, 1.0]
    assert result.static_na == pytest.approx(4.0)


def test_input_held_low_adds_nothing(write_wave):
    current = [-3e-9 * (1 - bit) for bit in A]
    result = run(table(write_wave, supply=[-1e-9] * 5, current=current))
    assert result.static_na == pytest.approx(1.0)


def test_current_of_the_wrong_sign_is_not_hidden(write_wave):
    result = run(table(write_wave, supply=[2e-9] * 5))
    assert result.static_na == pytest.approx(-2.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_run_that_ends_before_the_last_hold(write_wave):
    with pytest.raises(measure.MeasureError, match="before the last hold"):
        run(table(write_wave, end=END - 2e-12))


def test_missing_column(write_wave):
    with pytest.raises(waveform.WaveformError, match="no column"):
        run(table(write_wave), output="v(z)")
