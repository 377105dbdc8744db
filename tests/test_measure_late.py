# ----------------------------------------------------------------------------
# test_measure_late.py: latest output crossing against the latest arc
# ----------------------------------------------------------------------------

import pytest

import wrdata
from boxa import measure, stimulus, waveform
from boxa.cell import parse_function

HOLD   = 1e-9
RAMP   = 50e-12
VDD    = 1.8
INPUTS = ["A", "B"]
ORDER  = stimulus.single_edges(2)
END    = len(ORDER) * HOLD
GROUP  = measure.Group("case", (measure.Probe("X", "v(x)", parse_function("A & B")),), "i(vvpwr)",
                       {"A": "v(a)", "B": "v(b)"}, {"A": "i(va)", "B": "i(vb)"})

# Steps of ORDER on X = A & B: X switches in 4 to 7, and step 3 (A rise with B low) must hold it low
SWITCHING = {4: "B", 5: "A", 6: "A", 7: "B"}
HOLDING_A = 3


def x_points(delays, pulses):
    """X with a triangle pulse of the given end and peak after the input edge of each step in pulses."""
    points = wrdata.levels_points(wrdata.outputs("A & B", ORDER, INPUTS), HOLD, RAMP, VDD, delays)
    for step, (end, peak) in pulses.items():
        t_in = step * HOLD + RAMP / 2
        points = sorted(points + wrdata.pulse(t_in, (end - t_in) / 0.75, peak))
    return points


def pulse_after(step, delay_ps, peak=VDD):
    return {step: (step * HOLD + RAMP / 2 + delay_ps * 1e-12, peak)}


def run(tmp_path, delays, pulses=None):
    levels = {pin: [vector[bit] for vector in ORDER] for bit, pin in enumerate(INPUTS)}
    columns = {
        "v(a)": wrdata.levels_points(levels["A"], HOLD, RAMP, VDD),
        "v(b)": wrdata.levels_points(levels["B"], HOLD, RAMP, VDD),
        "v(x)": x_points(delays, pulses or {}),
        "i(vvpwr)": wrdata.flat(END),
        "i(va)": wrdata.flat(END),
        "i(vb)": wrdata.flat(END),
    }
    path = wrdata.write(tmp_path / "wave.dat", columns, END)
    return measure.late(waveform.read(path), ORDER, HOLD, VDD, INPUTS, GROUP)


def test_order_is_as_labelled():
    assert ORDER == [(0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0)]


@pytest.mark.parametrize("slow, fast", [(5, 6), (6, 5)])
def test_latest_arc_is_the_larger_either_order(tmp_path, slow, fast):
    delays = {4: 100e-12, 7: 100e-12, slow: 300e-12, fast: 200e-12}
    result = run(tmp_path, delays)
    assert result.ratios[("A", "X")] == pytest.approx(1.0, abs=1e-6)
    assert result.ratios[("B", "X")] == pytest.approx(1.0, abs=1e-6)
    assert result.steps[("A", "X")] == slow


@pytest.mark.parametrize("end_ps, over", [(316, True), (314, False)])
def test_pulse_either_side_of_the_limit(tmp_path, end_ps, over):
    delays = {4: 100e-12, 5: 300e-12, 6: 200e-12, 7: 100e-12}
    result = run(tmp_path, delays, pulse_after(HOLDING_A, end_ps))
    ratio, pin, output = result.worst
    assert (pin, output) == ("A", "X")
    assert ratio == pytest.approx(end_ps / 300, rel=1e-4)
    assert (ratio > 1.05) is over
    assert result.steps[("A", "X")] == HOLDING_A


def test_pulse_under_half_supply_is_not_a_crossing(tmp_path):
    delays = {4: 100e-12, 5: 300e-12, 6: 200e-12, 7: 100e-12}
    result = run(tmp_path, delays, pulse_after(HOLDING_A, 600, peak=0.8))
    assert result.ratios[("A", "X")] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("a_end, b_end, worst", [(318, 106, ("A", "X")), (309, 112, ("B", "X"))])
def test_worst_pair_either_order(tmp_path, a_end, b_end, worst):
    # Step 1 (B rise with A low) must hold X low as well, so B gets a pulse of its own
    delays = {4: 100e-12, 5: 300e-12, 6: 200e-12, 7: 100e-12}
    result = run(tmp_path, delays, pulse_after(HOLDING_A, a_end) | pulse_after(1, b_end))
    assert result.ratios[("A", "X")] == pytest.approx(a_end / 300, rel=1e-4)
    assert result.ratios[("B", "X")] == pytest.approx(b_end / 100, rel=1e-4)
    assert result.worst[1:] == worst


def test_output_that_does_not_switch_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not switch in hold 5"):
        run(tmp_path, {4: 100e-12, 5: None, 6: 200e-12, 7: 100e-12})


def test_output_that_does_not_switch_is_left_out_when_not_strict(tmp_path):
    levels = {pin: [vector[bit] for vector in ORDER] for bit, pin in enumerate(INPUTS)}
    columns = {
        "v(a)": wrdata.levels_points(levels["A"], HOLD, RAMP, VDD),
        "v(b)": wrdata.levels_points(levels["B"], HOLD, RAMP, VDD),
        "v(x)": x_points({4: 100e-12, 5: None, 6: 200e-12, 7: 100e-12}, {}),
    }
    path = wrdata.write(tmp_path / "wave.dat", columns, END)
    result = measure.late(waveform.read(path), ORDER, HOLD, VDD, INPUTS, GROUP, strict=False)

    # X stays high through steps 5 and 6, so A never switches it and only B is judged
    assert set(result.ratios) == {("B", "X")}
    assert result.ratios[("B", "X")] == pytest.approx(1.0, abs=1e-6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(waveform.WaveformError, match="not a number"):
        waveform.read(path)


def test_short_run_fails(tmp_path):
    levels = [vector[0] for vector in ORDER]
    path = wrdata.write(tmp_path / "wave.dat", {name: wrdata.levels_points(levels, HOLD, RAMP, VDD)
                                                 for name in ("v(a)", "v(b)", "v(x)")}, END / 2)
    with pytest.raises(measure.MeasureError, match="before the last hold ends"):
        measure.late(waveform.read(path), ORDER, HOLD, VDD, INPUTS, GROUP)
