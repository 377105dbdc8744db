# ----------------------------------------------------------------------------
# test_measure_edges.py: delay and energy of single-input edges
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
GROUP  = measure.Group("case", (measure.Probe("X", "v(x)", parse_function("A ^ B")),), "i(vvpwr)",
                       {"A": "v(a)", "B": "v(b)"}, {"A": "i(va)", "B": "i(vb)"})

# Steps of ORDER and the arc each one makes on X = A ^ B
ARCS = {
    1: "B rise (A=0) to X rise", 2: "B fall (A=0) to X fall",
    3: "A rise (B=0) to X rise", 4: "B rise (A=1) to X fall",
    5: "A fall (B=1) to X rise", 6: "A rise (B=1) to X fall",
    7: "B fall (A=1) to X rise", 8: "A fall (B=0) to X fall",
}


def columns(delays, x=None, supply=None, current_a=None, current_b=None):
    levels = {pin: [vector[bit] for vector in ORDER] for bit, pin in enumerate(INPUTS)}
    return {
        "v(a)": wrdata.levels_points(levels["A"], HOLD, RAMP, VDD),
        "v(b)": wrdata.levels_points(levels["B"], HOLD, RAMP, VDD),
        "v(x)": x or wrdata.levels_points(wrdata.outputs("A ^ B", ORDER, INPUTS), HOLD, RAMP, VDD, delays),
        "i(vvpwr)": supply or wrdata.flat(END),
        "i(va)": current_a or wrdata.flat(END),
        "i(vb)": current_b or wrdata.flat(END),
    }


def run(tmp_path, delays, **kinds):
    path = wrdata.write(tmp_path / "wave.dat", columns(delays, **kinds), END)
    return measure.edges(waveform.read(path), ORDER, HOLD, VDD, INPUTS, GROUP)


def test_order_is_as_labelled():
    assert ORDER == [(0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0)]


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, middle", [(3, 6), (6, 3)])
def test_worst_delay_either_order(tmp_path, slow, middle):
    delays = {index: 100e-12 for index in ARCS}
    delays[slow], delays[middle] = 300e-12, 200e-12
    result = run(tmp_path, delays)
    assert result.worst[0] == pytest.approx(300, abs=1e-6)
    assert result.worst[1] == ARCS[slow]
    assert result.failures == []
    assert len(result.delays) == len(ARCS)


def test_rise_and_fall_kept_apart(tmp_path):
    delays = {index: (100e-12 if "X rise" in arc else 250e-12) for index, arc in ARCS.items()}
    result = run(tmp_path, delays)
    measured = {arc: delay for delay, arc, _ in result.delays}
    assert set(measured) == set(ARCS.values())
    for arc, delay in measured.items():
        assert delay == pytest.approx(100 if arc.endswith("X rise") else 250, abs=1e-6), arc


def test_output_that_does_not_switch_fails(tmp_path):
    delays = {index: 100e-12 for index in ARCS}
    delays[8] = None
    result = run(tmp_path, delays)
    assert result.failures == [ARCS[8]]
    assert len(result.delays) == 7
    assert all(delay > 0 for delay, _, _ in result.delays)


def test_output_that_never_switches_has_no_worst(tmp_path):
    result = run(tmp_path, {})
    assert len(result.failures) == len(ARCS)
    assert result.delays == []
    assert result.worst is None


def test_output_that_stops_short_of_the_rail_fails(tmp_path):
    # X crosses half the supply on the first edge but stops at 60% of it
    start = HOLD + RAMP / 2 + 100e-12
    x = [(0.0, 0.0), (start, 0.0), (start + RAMP, 0.6 * VDD), (END, 0.6 * VDD)]
    result = run(tmp_path, {}, x=x)
    assert ARCS[1] in result.failures
    assert all(arc != ARCS[1] for _, arc, _ in result.delays)


def test_input_that_never_switches_fails(tmp_path):
    data = columns({index: 100e-12 for index in ARCS})
    data["v(a)"] = wrdata.flat(END)
    path = wrdata.write(tmp_path / "wave.dat", data, END)
    with pytest.raises(measure.MeasureError, match="does not cross"):
        measure.edges(waveform.read(path), ORDER, HOLD, VDD, INPUTS, GROUP)


def test_run_that_ends_early_fails(tmp_path):
    path = wrdata.write(tmp_path / "wave.dat", columns({index: 100e-12 for index in ARCS}), END - HOLD)
    with pytest.raises(measure.MeasureError, match="before the last hold"):
        measure.edges(waveform.read(path), ORDER, HOLD, VDD, INPUTS, GROUP)


def test_missing_column_fails(tmp_path):
    data = columns({index: 100e-12 for index in ARCS})
    del data["i(vb)"]
    path = wrdata.write(tmp_path / "wave.dat", data, END)
    with pytest.raises(waveform.WaveformError, match="no column i\\(vb\\)"):
        measure.edges(waveform.read(path), ORDER, HOLD, VDD, INPUTS, GROUP)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_against_hand_sum(tmp_path):
    # Supply pulse k holds 2k fC; the one in hold 0 is before the first edge and must not count
    supply = [(0.0, 0.0)]
    supply += wrdata.pulse(0.2e-9, 40e-12, -5e-4)
    for index in ARCS:
        supply += wrdata.pulse(index * HOLD + 0.2e-9, 40e-12, -index * 1e-4)
    supply.append((END, 0.0))

    # 10 fC out of A while it is high in hold 3, and a pulse out of B while it is low there
    current_a = [(0.0, 0.0)] + wrdata.pulse(3 * HOLD + 0.5e-9, 20e-12, -1e-3) + [(END, 0.0)]
    current_b = [(0.0, 0.0)] + wrdata.pulse(3 * HOLD + 0.5e-9, 20e-12, -1e-3) + [(END, 0.0)]

    result = run(tmp_path, {index: 100e-12 for index in ARCS}, supply=supply, current_a=current_a,
                 current_b=current_b)
    supply_fj = sum(VDD * index * 2e-15 for index in ARCS) / len(ARCS) * 1e15
    input_fj = VDD * 1e-14 / len(ARCS) * 1e15
    assert supply_fj == pytest.approx(16.2)
    assert result.input_fj == pytest.approx(input_fj, rel=1e-9)
    assert result.energy_fj == pytest.approx(supply_fj + input_fj, rel=1e-9)


def test_energy_returned_to_the_supply_counts_negative(tmp_path):
    supply = [(0.0, 0.0)] + wrdata.pulse(HOLD + 0.2e-9, 40e-12, 1e-4) + [(END, 0.0)]
    result = run(tmp_path, {index: 100e-12 for index in ARCS}, supply=supply)
    assert result.energy_fj == pytest.approx(-VDD * 2e-15 / len(ARCS) * 1e15, rel=1e-9)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_in_a_segment_that_straddles_the_window():
    wave = waveform.Waveform(["time", "v"], [[0.0, 0.0], [1.0, 1.0], [2.0, 1.0]])
    assert wave.crossing("v", 0.5, 0.4, 2.0, rising=True) == pytest.approx(0.5)
    assert wave.crossing("v", 0.5, 0.0, 0.45, rising=True) is None
    assert wave.crossing("v", 0.5, 0.6, 2.0, rising=True) is None
    assert wave.crossing("v", 0.5, 0.4, 2.0, rising=False) is None
