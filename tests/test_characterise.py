# ----------------------------------------------------------------------------
# test_characterise.py: characteriser arcs, side states and measurements
# ----------------------------------------------------------------------------

import io
import math
from pathlib import Path

import pytest

from boxa import characterise
from boxa.cell import load
from boxa.characterise import CharacteriseError
from boxa.waveform import Waveform

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.8

LOW  = (("B", 0), ("CIN", 0))
HIGH = (("B", 1), ("CIN", 1))


def table(cell):
    return load(ROOT / "cells" / cell / "cell.toml")


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

def test_xor_arcs_split_by_sense():
    found = {arc.name: arc for arc in characterise.arcs(table("boxa_xnx2_1"))}
    assert len(found) == 8
    assert found["A-X-positive"].states == ((("B", 0),),)
    assert found["A-X-negative"].states == ((("B", 1),),)
    assert found["B-XN-positive"].states == ((("A", 1),),)


def test_full_adder_arcs_cover_every_sensitising_state():
    found = {arc.name: arc for arc in characterise.arcs(table("boxa_fa_1"))}
    assert len(found) == 9
    assert characterise.when(found["A-SUM-positive"].states) == "!B&!CIN | B&CIN"
    assert characterise.when(found["A-SUM-negative"].states) == "!B&CIN | B&!CIN"
    assert characterise.when(found["CIN-COUT-positive"].states) == "!A&B | A&!B"
    assert "A-COUT-negative" not in found


def test_output_edges_follow_sense():
    assert characterise.output_edges("positive_unate") == ("rise", "fall")
    assert characterise.output_edges("negative_unate") == ("fall", "rise")


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def probe(rise_small, fall_small, rise_large=None, fall_large=None):
    small, large = characterise.PROBE_POINTS
    rise_large = rise_small if rise_large is None else rise_large
    fall_large = fall_small if fall_large is None else fall_large
    return {small: {"rise": rise_small, "fall": fall_small},
            large: {"rise": rise_large, "fall": fall_large}}


def test_slowest_state_picked_in_either_order():
    assert characterise.slowest_states({LOW: probe(0.2, 0.3), HIGH: probe(0.1, 0.2)}) == [LOW]
    assert characterise.slowest_states({LOW: probe(0.1, 0.2), HIGH: probe(0.2, 0.3)}) == [HIGH]


def test_rise_and_fall_maxima_in_different_states_sweep_both():
    # The kit fa_1's A to SUM with B = CIN: the rise is slower at 1, the fall at 0
    assert characterise.slowest_states({LOW: probe(0.1015, 0.330), HIGH: probe(0.1222, 0.245)}) == [LOW, HIGH]
    assert characterise.slowest_states({HIGH: probe(0.1222, 0.245), LOW: probe(0.1015, 0.330)}) == [HIGH, LOW]


def test_maxima_at_different_points_sweep_both():
    assert characterise.slowest_states({LOW: probe(0.2, 0.2, 0.5, 0.5),
                                        HIGH: probe(0.1, 0.1, 0.6, 0.6)}) == [LOW, HIGH]


def test_probes_at_unequal_points_fail():
    broken = {LOW: probe(0.2, 0.2), HIGH: {(0, 0): {"rise": 0.1, "fall": 0.1}}}
    with pytest.raises(CharacteriseError):
        characterise.slowest_states(broken)


def test_no_probes_fail():
    with pytest.raises(CharacteriseError):
        characterise.slowest_states({})


def figures(rise, fall):
    return {"rise": {"delay": rise, "transition": rise / 2, "energy": rise / 10},
            "fall": {"delay": fall, "transition": fall / 2, "energy": fall / 10}}


def test_merge_takes_slowest_state_per_point_and_edge():
    sweeps = {LOW: {(0, 0): figures(0.1, 0.4), (0, 1): figures(0.5, 0.2)},
              HIGH: {(0, 0): figures(0.3, 0.2), (0, 1): figures(0.4, 0.3)}}
    merged = characterise.merge(sweeps)
    assert merged[(0, 0)]["rise"]["delay"] == 0.3 and merged[(0, 0)]["rise"]["state"] == "B&CIN"
    assert merged[(0, 0)]["fall"]["delay"] == 0.4 and merged[(0, 0)]["fall"]["state"] == "!B&!CIN"
    assert merged[(0, 1)]["rise"]["transition"] == 0.25
    assert merged[(0, 1)]["fall"]["energy"] == pytest.approx(0.03)

    swapped = characterise.merge({HIGH: sweeps[HIGH], LOW: sweeps[LOW]})
    assert swapped == merged


def test_merge_with_a_missing_point_fails():
    sweeps = {LOW: {(0, 0): figures(0.1, 0.4), (0, 1): figures(0.5, 0.2)},
              HIGH: {(0, 0): figures(0.3, 0.2)}}
    with pytest.raises(CharacteriseError):
        characterise.merge(sweeps)


# ----------------------------------------------------------------------------
# Grid and limits
# ----------------------------------------------------------------------------

def test_load_grid_is_geometric_to_the_limit():
    loads = characterise.load_grid(0.1565650)
    assert loads[0] == 0.0005 and loads[-1] == 0.156565
    assert loads[1] == pytest.approx(0.001302939, rel=1e-6)


def test_load_grid_at_the_least_load_fails():
    with pytest.raises(CharacteriseError):
        characterise.load_grid(characterise.MIN_LOAD_PF)
    with pytest.raises(CharacteriseError):
        characterise.load_grid(float("nan"))


def test_max_load_from_two_points():
    # 0.1 ns at 10 fF and 0.5 ns at 50 fF: 10 ns/pF, so 1.5 ns at 150 fF
    assert characterise.max_load((0.01, 0.1), (0.05, 0.5)) == pytest.approx(0.15)
    assert characterise.max_load((0.01, 0.1), (0.05, 0.50001)) <= 0.15


def test_max_load_rounds_down():
    value = characterise.max_load((0.01, 0.1), (0.05, 0.7))
    assert value == 0.1033


def test_max_load_fails_when_transition_does_not_grow():
    with pytest.raises(CharacteriseError):
        characterise.max_load((0.01, 0.5), (0.05, 0.5))
    with pytest.raises(CharacteriseError):
        characterise.max_load((0.05, 0.1), (0.01, 0.5))


def test_max_load_below_the_least_load_fails():
    with pytest.raises(CharacteriseError):
        characterise.max_load((0.01, 1.6), (0.05, 2.0))


@pytest.mark.parametrize("rise, fall, limit", [
    (((0.01, 0.1), (0.05, 0.5)), ((0.01, 0.1), (0.05, 0.7)), 0.1033),
    (((0.01, 0.1), (0.05, 0.7)), ((0.01, 0.1), (0.05, 0.5)), 0.1033),
])
def test_output_limit_is_the_slower_edge(rise, fall, limit):
    assert characterise.output_limit({"rise": rise, "fall": fall}) == limit


def test_output_limit_without_an_edge_fails():
    with pytest.raises(CharacteriseError):
        characterise.output_limit({"rise": ((0.01, 0.1), (0.05, 0.5))})


# ----------------------------------------------------------------------------
# Crossings and edge figures
# ----------------------------------------------------------------------------

def ramp_wave(cross_at, stop, rising=True):
    """An output that ramps through the supply in 100 ps, centred on cross_at."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    times = [0.0, cross_at - 50e-12, cross_at + 50e-12, stop]
    rows = [[time, 0.0, value, 0.0, 0.0, 0.0] for time, value in zip(times, (low, low, high, high))]
    return Waveform(["time", "v(a)", "v(x)", "i(v_vpwr)", "i(v_vpb)", "i(v_a)"], rows, "made-up")


def test_crossing_just_inside_the_window():
    wave = ramp_wave(1.0e-9, 3e-9)
    assert characterise.last_crossing(wave, "v(x)", 0.9, 0.0, 1.0001e-9, True) == pytest.approx(1.0e-9)


def test_crossing_just_past_the_window_is_not_found():
    wave = ramp_wave(1.0e-9, 3e-9)
    assert characterise.last_crossing(wave, "v(x)", 0.9, 0.0, 0.9999e-9, True) is None


def test_window_past_the_run_fails():
    wave = ramp_wave(1.0e-9, 3e-9)
    with pytest.raises(CharacteriseError):
        characterise.last_crossing(wave, "v(x)", 0.9, 0.0, 3.1e-9, True)


def test_last_crossing_skips_a_glitch():
    times = [0.0, 0.5e-9, 0.6e-9, 0.7e-9, 1.0e-9, 1.1e-9, 3e-9]
    values = [0.0, 0.0, 1.2, 0.0, 0.0, VDD, VDD]
    wave = Waveform(["time", "v(x)"], [[time, value] for time, value in zip(times, values)])
    assert characterise.last_crossing(wave, "v(x)", 0.9, 0.0, 3e-9, True) == pytest.approx(1.05e-9)


def stimulus():
    return characterise.Stimulus("A", (("B", 0),), 0.06, (("X", 0.001),))


def test_edge_figures_delay_and_transition():
    edge = stimulus()
    start = edge.edges_ns[0] * 1e-9
    middle = start + edge.ramp_ns * 0.5e-9
    wave = ramp_wave(middle + 200e-12, edge.edges_ns[1] * 1e-9)
    result = characterise.edge_figures(wave, edge, "X", VDD, start, edge.edges_ns[1] * 1e-9, True, 0.001)
    assert result["delay"] == pytest.approx(0.2)
    assert result["transition"] == pytest.approx(0.06)


def test_edge_energy_by_hand():
    # 100 uA from VPWR and 10 uA from VPB for 100 ps over 1 pA idle: 19.8 fJ, less 3.24 fJ of CV2
    edge = stimulus()
    start, stop = 0.0, 1e-9
    times = [0.0, 0.1e-9, 0.2e-9, 0.20001e-9, 0.3e-9, 0.30001e-9, 0.5e-9, 1e-9]
    vpwr = [-1e-12, -1e-12, -1e-12, -1e-4, -1e-4, -1e-12, -1e-12, -1e-12]
    vpb = [0.0, 0.0, 0.0, -1e-5, -1e-5, 0.0, 0.0, 0.0]
    output = [0.0, 0.0, VDD, VDD, VDD, VDD, VDD, VDD]
    charge = [0.0, 0.0, 0.0, -2e-5, -2e-5, 0.0, 0.0, 0.0]
    rows = [list(row) for row in zip(times, [0.0] * 8, output, vpwr, vpb, charge)]
    wave = Waveform(["time", "v(a)", "v(x)", "i(v_vpwr)", "i(v_vpb)", "i(v_a)"], rows, "made-up")
    result = characterise.edge_figures(wave, edge, "X", VDD, start, stop, True, 0.001)
    assert result["energy"] == pytest.approx((19.8 - 3.24) * 1e-3, rel=1e-3)
    assert result["charge"] == pytest.approx(2e-3, rel=1e-3)

    falling = [VDD - value for value in output]
    rows = [list(row) for row in zip(times, [0.0] * 8, falling, vpwr, vpb, charge)]
    wave = Waveform(["time", "v(a)", "v(x)", "i(v_vpwr)", "i(v_vpb)", "i(v_a)"], rows, "made-up")
    result = characterise.edge_figures(wave, edge, "X", VDD, start, stop, False, 0.001)
    assert result["energy"] == pytest.approx(19.8e-3, rel=1e-3)


def test_unsettled_output_fails():
    edge = stimulus()
    start = edge.edges_ns[0] * 1e-9
    wave = ramp_wave(start + 1e-9, edge.edges_ns[1] * 1e-9, rising=False)
    with pytest.raises(CharacteriseError):
        characterise.edge_figures(wave, edge, "X", VDD, start, edge.edges_ns[1] * 1e-9, True, 0.001)


def test_stimulus_keeps_six_points_for_every_pin():
    edge = stimulus()
    for pin in ("A", "B"):
        assert len(edge.pwl(pin, VDD).split()) == 12
    assert edge.pwl("B", VDD).split()[1::2] == ["0"] * 6


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_printed_values_are_read():
    text = "ngspice 3 -> print i(v_vpwr) i(v_a)\ni(v_vpwr) = -1.5e-11\ni(v_a) = 0.0e+00\n"
    assert characterise.parse_printed(text, ["i(v_vpwr)", "i(v_a)"]) == {"i(v_vpwr)": -1.5e-11, "i(v_a)": 0.0}


@pytest.mark.parametrize("text", [
    "i(v_vpwr) = -1.5e-11\n",
    "i(v_vpwr) = -1.5e-11\ni(v_a) = garbled\n",
    "i(v_vpwr) = -1.5e-11\ni(v_a) = nan\n",
    "i(v_vpwr) = -1.5e-11\ni(v_a) = 1\ni(v_a) = 2\n",
])
def test_missing_garbled_or_repeated_values_fail(text):
    with pytest.raises(CharacteriseError):
        characterise.parse_printed(text, ["i(v_vpwr)", "i(v_a)"])


class FakeProcess:
    def __init__(self, reply):
        self.stdin = io.StringIO()
        self.stdout = io.StringIO(reply)

    def wait(self):
        return 1


def fake_session(tmp_path, reply, wave_text=None):
    session = object.__new__(characterise.Session)
    session.folder = tmp_path
    session.log = open(tmp_path / "run.log", "w")
    session.count = 0
    session.transients = 0
    session.seconds = 0.0
    session.process = FakeProcess(reply)
    if wave_text is not None:
        original = session.command

        def command(lines):
            (tmp_path / characterise.WAVE).write_text(wave_text)
            return original(lines)
        session.command = command
    return session


def test_ngspice_error_fails(tmp_path):
    session = fake_session(tmp_path, "doAnalyses: TRAN:  Timestep too small\n@@boxa 1\n")
    with pytest.raises(CharacteriseError, match="Timestep too small"):
        session.command(["tran 1p 1n"])


def test_ngspice_that_stops_fails(tmp_path):
    session = fake_session(tmp_path, "half a line")
    with pytest.raises(CharacteriseError, match="stopped"):
        session.command(["tran 1p 1n"])


COLUMNS = ["v(a)", "v(x)", "i(v_vpwr)", "i(v_a)"]
HEADER  = "time v(a) v(x) i(v_vpwr) i(v_a)\n"


@pytest.mark.parametrize("wave_text", [
    None,
    HEADER + "0 0 0 0 0\n1e-9 0 0 0 0\n2e-9 0 0 0",
    HEADER + "0 0 0 0 0\n1e-9 0 garbled 0 0\n",
    HEADER + "0 0 0 0 0\n1e-9 0 0 0 0\n",
])
def test_missing_truncated_garbled_or_short_output_fails(tmp_path, wave_text):
    session = fake_session(tmp_path, "@@boxa 1\n", wave_text)
    with pytest.raises(CharacteriseError):
        session.transient(stimulus(), ["A", "B"], VDD, COLUMNS)


def test_result_with_infinity_fails():
    with pytest.raises(CharacteriseError):
        characterise.check_finite({"arcs": {"a": [[0.1, math.inf]]}}, "made-up")
    characterise.check_finite({"arcs": {"a": [[0.1, 0.2]]}}, "made-up")


class FailingSession:
    """Stands in for ngspice: the first operating point fails."""
    made = []

    def __init__(self, folder, text):
        self.aborted = False
        self.closed = False
        FailingSession.made.append(self)

    def operating_point(self, *arguments):
        raise CharacteriseError("made-up failure")

    def abort(self):
        self.aborted = True

    def close(self):
        self.closed = True


def test_a_failed_run_stops_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "Session", FailingSession)
    with pytest.raises(CharacteriseError, match="made-up failure"):
        characterise.characterise(table("boxa_xnx2_1"), tmp_path / "cell.spice", tmp_path / "models", "tt",
                                  tmp_path / "run")
    assert [session.aborted for session in FailingSession.made] == [True]
    assert not FailingSession.made[0].closed
