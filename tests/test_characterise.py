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
# Timing groups
# ----------------------------------------------------------------------------

def test_full_adder_gets_one_group_per_side_state():
    cell = table("boxa_fa_1")
    groups = characterise.timing_groups(cell)
    assert len(groups) == 18
    pairs = [(arc.name, state) for arc, state in groups.values()]
    assert sorted(pairs) == sorted((arc.name, state) for arc in characterise.arcs(cell) for state in arc.states)
    arc, state = groups["A-SUM-negative B&!CIN"]
    assert (arc.pin, arc.output, arc.sense, state) == ("A", "SUM", "negative_unate", (("B", 1), ("CIN", 0)))
    assert all("|" not in name for name in groups)


def test_xor_groups_keep_their_single_state():
    groups = characterise.timing_groups(table("boxa_xnx2_1"))
    assert list(groups) == [f"{arc.name} {characterise.when(arc.states)}"
                            for arc in characterise.arcs(table("boxa_xnx2_1"))]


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
    crossing = (middle + 200e-12) * 1e9
    assert result["crossings"] == pytest.approx((crossing - 0.03, crossing + 0.03))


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
# Marks on fast output edges
# ----------------------------------------------------------------------------

def slow_row():
    """1.5 ns into 0.5 fF: a 4.54 ns hold, so an 11.35 ps largest step."""
    return characterise.Stimulus("A", (("B", 0),), 1.5, (("X", 0.0005),))


def edge_at(stimulus, number, delay_ns, transition_ns):
    middle = stimulus.edges_ns[number] + stimulus.ramp_ns / 2 + delay_ns
    return {"delay": delay_ns, "transition": transition_ns,
            "crossings": (middle - transition_ns / 2, middle + transition_ns / 2)}


def both_edges(stimulus, delays, transitions, sense="positive_unate"):
    return {edge: edge_at(stimulus, number, delays[number], transitions[number])
            for number, edge in enumerate(characterise.output_edges(sense))}


def test_step_of_the_slow_row():
    assert slow_row().max_step_ps == pytest.approx(11.35)
    assert slow_row().edges_ns == (0.2, 4.74)


def test_marks_just_past_the_edge_limit():
    limit = slow_row().max_step_ps * characterise.EDGE_STEPS / 1000
    assert characterise.needs_marks(slow_row(), limit * 0.999)
    assert not characterise.needs_marks(slow_row(), limit * 1.001)


def test_window_leads_the_edge_by_its_share():
    window = characterise.edge_window(slow_row(), 0, 1.0, 0.04, characterise.MARK_LEAD)
    middle = 0.2 + 2.5 / 2 + 1.0
    span = 0.04 / characterise.MARK_STEPS * (characterise.MARKS - 1)
    assert window == pytest.approx((middle - characterise.MARK_LEAD * 0.04,
                                    middle - characterise.MARK_LEAD * 0.04 + span))


def test_window_stays_within_its_hold():
    stimulus = slow_row()
    early = characterise.edge_window(stimulus, 0, -stimulus.ramp_ns / 2, 0.04, characterise.MARK_LEAD)
    assert early[0] == pytest.approx(0.2)
    late = characterise.edge_window(stimulus, 1, 9.27 - 4.74 - 1.25, 0.04, characterise.MARK_LEAD)
    assert late[1] == pytest.approx(stimulus.stop_ns)
    assert late[1] - late[0] == pytest.approx(0.04 / characterise.MARK_STEPS * (characterise.MARKS - 1))


@pytest.mark.parametrize("windows", [(None, None), ((1.0, 1.2), None), (None, (5.0, 5.2)), ((1.0, 1.2), (5.0, 5.2))])
def test_marks_keep_their_count_and_order(windows):
    stimulus = characterise.replace(slow_row(), windows=windows)
    times = [float(item.rstrip("n")) for item in stimulus.marks().split()[0::2]]
    assert stimulus.marks().split()[1::2] == ["0"] * len(times)
    assert len(times) == 2 * characterise.MARKS
    assert all(after > before for before, after in zip(times, times[1:]))
    inside = [time for time in times if time <= stimulus.stop_ns]
    expected = [time for window in windows if window for time in
                [window[0] + (window[1] - window[0]) * index / (characterise.MARKS - 1)
                 for index in range(characterise.MARKS)]]
    assert inside == pytest.approx(expected)


def test_commands_and_deck_carry_the_marker_source():
    lines = characterise.commands(slow_row(), ["A", "B"], VDD)
    marks = [line for line in lines if line.startswith("alter @v_mark[pwl]")]
    assert len(marks) == 1 and len(marks[0].split("= [")[1].rstrip("] ").split()) == 4 * characterise.MARKS
    text = characterise.deck(table("boxa_xnx2_1"), Path("cell.spice"), Path("models"), "tt")
    source = [line for line in text.splitlines() if line.startswith("v_mark mark 0 pwl(")]
    assert len(source) == 1 and len(source[0].split("(")[1].rstrip(")").split()) == 4 * characterise.MARKS
    assert "r_mark mark 0 1k" in text.splitlines()


def test_slow_edges_need_no_window():
    stimulus = slow_row()
    figures = both_edges(stimulus, (1.0, 0.8), (0.2, 0.3))
    assert characterise.unmarked(stimulus, "positive_unate", figures) == []


def test_fast_edge_without_a_window_is_unmarked():
    stimulus = slow_row()
    figures = both_edges(stimulus, (1.0, 0.8), (0.035, 0.3))
    assert characterise.unmarked(stimulus, "positive_unate", figures) == ["rise"]


def test_fast_edge_in_its_window_is_marked():
    stimulus = slow_row()
    figures = both_edges(stimulus, (1.0, 0.8), (0.035, 0.028))
    marked = characterise.replace(stimulus, windows=characterise.edge_windows(
        stimulus, "positive_unate", figures, characterise.MARK_CENTRED))
    assert characterise.unmarked(marked, "positive_unate", figures) == []


@pytest.mark.parametrize("shift, missed", [(-0.0011, ["fall"]), (-0.0009, []), (0.0009, []), (0.0011, ["fall"])])
def test_edge_just_past_its_window_is_unmarked(shift, missed):
    stimulus = slow_row()
    figures = both_edges(stimulus, (1.0, 0.8), (0.3, 0.028))
    window = characterise.edge_window(stimulus, 1, 0.8, 0.028, characterise.MARK_CENTRED)
    marked = characterise.replace(stimulus, windows=(None, window))
    low, high = figures["fall"]["crossings"]
    room = (low - window[0]) if shift < 0 else (window[1] - high)
    figures["fall"]["crossings"] = (low + shift / 0.001 * room, high + shift / 0.001 * room)
    assert characterise.unmarked(marked, "positive_unate", figures) == missed


@pytest.mark.parametrize("share, missed", [(0.999, ["rise"]), (1.001, [])])
def test_window_just_too_coarse_is_unmarked(share, missed):
    stimulus = slow_row()
    window = (2.3, 2.45)
    spacing = (window[1] - window[0]) / (characterise.MARKS - 1)
    transition = spacing * characterise.LEAST_MARK_STEPS * share
    marked = characterise.replace(stimulus, windows=(window, None))
    figures = both_edges(stimulus, (2.375 - 0.2 - 1.25, 0.8), (transition, 0.3))
    assert characterise.needs_marks(stimulus, transition)
    assert characterise.unmarked(marked, "positive_unate", figures) == missed


def test_windows_follow_the_sense():
    # A negative arc's first window is on the output's fall
    stimulus = slow_row()
    figures = both_edges(stimulus, (1.0, 0.8), (0.028, 0.3), "negative_unate")
    windows = characterise.edge_windows(stimulus, "negative_unate", figures, characterise.MARK_CENTRED)
    assert windows[0] is not None and windows[1] is None
    assert characterise.unmarked(characterise.replace(stimulus, windows=windows), "negative_unate", figures) == []
    swapped = characterise.replace(stimulus, windows=(None, windows[0]))
    assert characterise.unmarked(swapped, "negative_unate", figures) == ["fall"]


def fake_measure(delays, transitions, moving=0.0):
    """Edges at the given delays, later by moving ns on every run."""
    runs = []

    def measure(stimulus):
        runs.append(stimulus)
        shifted = [delay + moving * (len(runs) - 1) for delay in delays]
        return both_edges(stimulus, shifted, transitions)
    return measure, runs


def test_slow_point_runs_once_without_windows():
    measure, runs = fake_measure((1.0, 0.8), (0.2, 0.3))
    _, count = characterise.marked_run(measure, slow_row(), "positive_unate")
    assert count == 1 and runs[0].windows == (None, None)


def test_fast_point_without_a_neighbour_runs_again_marked():
    measure, runs = fake_measure((1.0, 0.8), (0.035, 0.028))
    figures, count = characterise.marked_run(measure, slow_row(), "positive_unate")
    assert count == 2 and all(runs[1].windows)
    assert characterise.unmarked(runs[1], "positive_unate", figures) == []


def test_neighbour_places_the_windows():
    neighbour = both_edges(slow_row(), (1.01, 0.81), (0.047, 0.033))
    measure, runs = fake_measure((1.0, 0.8), (0.035, 0.028))
    _, count = characterise.marked_run(measure, slow_row(), "positive_unate", neighbour)
    assert count == 1 and all(runs[0].windows)


def test_slow_neighbour_leaves_a_fast_point_to_run_again():
    neighbour = both_edges(slow_row(), (1.2, 0.9), (0.2, 0.3))
    measure, runs = fake_measure((1.0, 0.8), (0.035, 0.3))
    _, count = characterise.marked_run(measure, slow_row(), "positive_unate", neighbour)
    assert count == 2 and runs[0].windows == (None, None) and runs[1].windows[0] is not None


def test_edge_that_moves_out_of_its_window_again_fails():
    measure, runs = fake_measure((1.0, 0.8), (0.035, 0.028), moving=0.5)
    with pytest.raises(CharacteriseError, match="left its window"):
        characterise.marked_run(measure, slow_row(), "positive_unate")
    assert len(runs) == 2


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
