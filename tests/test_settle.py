# ----------------------------------------------------------------------------
# test_settle.py: settle bench deck, Liberty arcs and figures
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

import wrdata
from boxa import kit, settle, stimulus
from boxa.cell import load

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "settle"
TABLE   = CASES / "cell.toml"
LIBERTY = CASES / "case.lib"
NETLIST = CASES / "kit_cells.spice"
CONFIG  = ROOT / "signoff" / "boxa.toml"
VDD     = 1.8
HOLD    = settle.HOLD_NS * 1e-9
RAMP    = 100e-12
EDGE    = 40e-12
DELAY   = 150e-12
LOAD_FF = 2.0
ORDER   = stimulus.single_edges(2)

# Latest arcs of the case Liberty at 0.5 fF and at LOAD_FF
ARC_A_CO = 0.400e-9
ARC_B_CO = 0.500e-9


def table():
    return load(TABLE)


def row_max(name):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1, name
    return found[0]["max"]


def step_of(before, after):
    """Index of the step from one vector to the next in ORDER."""
    found = [index for index in range(1, len(ORDER)) if ORDER[index - 1] == before and ORDER[index] == after]
    assert len(found) == 1
    return found[0]


# Holds in which CO must stay low while A or B rises
A_RISES_CO_HOLDS = step_of((0, 0), (1, 0))
B_RISES_CO_HOLDS = step_of((0, 0), (0, 1))


# ----------------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------------

def output_points(output, delays, pulses):
    """An output that crosses half the supply DELAY after its input, with full-rail triangles added."""
    levels = wrdata.outputs(table().pins[output].tree, ORDER, ["A", "B"])
    chosen = {index: DELAY for index in range(1, len(ORDER))}
    chosen.update({index: delay for (name, index), delay in delays.items() if name == output})
    points = wrdata.levels_points(levels, HOLD, EDGE, VDD, chosen, input_ramp_s=RAMP)
    for name, index, end in pulses:
        if name != output:
            continue

        # The triangle's second half crossing lies at three quarters of its width
        width = 200e-12
        start = index * HOLD + RAMP / 2 + end - 0.75 * width
        points = sorted(points + wrdata.pulse(start, width, VDD))
    return points


def charge_points(output, load_ff):
    """Receiver current: the load's charge spread over each output edge."""
    levels = wrdata.outputs(table().pins[output].tree, ORDER, ["A", "B"])
    current = load_ff * 1e-15 * VDD / EDGE
    points = [(0.0, 0.0)]
    for index in range(1, len(ORDER)):
        if levels[index] == levels[index - 1]:
            continue
        start = index * HOLD + RAMP / 2 + DELAY - EDGE / 2
        sign = 1 if levels[index] else -1
        points += [(start, 0.0), (start + 1e-15, sign * current),
                   (start + EDGE - 1e-15, sign * current), (start + EDGE, 0.0)]
    return points


def columns(delays=None, pulses=None, load_ff=LOAD_FF, inputs=None):
    """Every column of the bench; pulses maps a copy to (output, hold, end after the input) triangles."""
    delays, pulses, inputs = delays or {}, pulses or {}, inputs or {}
    result = {}
    for copy in settle.COPIES:
        for bit, pin in enumerate(("A", "B")):
            levels = [vector[bit] for vector in ORDER]
            result[f"v({copy}_{pin.lower()})"] = inputs.get(pin) or wrdata.levels_points(levels, HOLD, RAMP, VDD)
        for output in ("CO", "S"):
            result[f"v({copy}_{output.lower()})"] = output_points(output, delays, pulses.get(copy, ()))
    for output in ("CO", "S"):
        result[f"i(vinv_{output.lower()})"] = charge_points(output, load_ff)
    assert list(result) == settle.columns(table())
    return result


def run(tmp_path, **options):
    wrdata.write(tmp_path / settle.DATA, columns(**options), len(ORDER) * HOLD)
    return tmp_path


def figures(tmp_path, liberty=LIBERTY, **options):
    return settle.figures(table(), run(tmp_path, **options), VDD, liberty)


def main(tmp_path, capsys, *extra):
    code = settle.main(["boxa_case_3", "--table", str(TABLE), "--figures", str(tmp_path), "--corner", "tt",
                        "--vdd", str(VDD), "--liberty", str(LIBERTY), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck():
    return settle.deck(table(), kit.subckt_ports(NETLIST, settle.DRIVER), kit.subckt_ports(NETLIST, settle.RECEIVER))


def line(text, head):
    found = [item.split() for item in text.splitlines() if item.split()[:1] == [head]]
    assert len(found) == 1, head
    return found[0]


def test_title_and_generator():
    lines = deck().splitlines()
    assert lines[0].startswith("settle_case_3:")
    assert "* Generated by boxa.settle from cells/boxa_case_3/cell.toml; do not edit." in lines[:6]
    assert lines[-1] == ".end"


def test_drivers_and_receivers_follow_the_kit_port_order():
    text = deck()
    for copy in settle.COPIES:
        assert line(text, f"x{copy}_drive_a") == [f"x{copy}_drive_a", "ramp_a", "0", "0", "vpwr", "vpwr",
                                                  f"{copy}_a", settle.DRIVER]
        assert line(text, f"x{copy}") == [f"x{copy}", f"{copy}_a", f"{copy}_b", "0", "0", "vpwr", "vpwr",
                                          f"{copy}_co", f"{copy}_s", "boxa_case_3"]
    assert line(text, "xinv_load_s") == ["xinv_load_s", "vpwr", "inv_s_gate", "0", "0", "vpwr", "inv_s_tail",
                                         settle.RECEIVER]


def test_loads_and_charge_sources():
    text = deck()
    assert line(text, "ccap_co") == ["ccap_co", "cap_co", "0", "0.5f"]
    assert line(text, "ccap_s") == ["ccap_s", "cap_s", "0", "0.5f"]
    assert line(text, "vinv_co") == ["vinv_co", "inv_co", "inv_co_gate", "0"]
    assert line(text, "cinv_co_tail") == ["cinv_co_tail", "inv_co_tail", "0", "0.5f"]
    assert not [item for item in text.splitlines() if item.startswith("cinv_co ")]


def test_ramps_and_transient():
    text = deck()
    ramp = text.split("vramp_a ramp_a 0 pwl(")[1].split(")")[0]
    assert "15.0000n 0 15.0400n {vdd}" in ramp
    tran = line(text, "tran")
    assert tran[2] == f"{len(ORDER) * settle.HOLD_NS:g}n"
    assert float(tran[4].rstrip("p")) <= 2
    assert "option method=gear" in text
    assert line(text, "wrdata")[2:] == settle.columns(table())


def test_kit_cell_with_an_unknown_port_fails(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text(NETLIST.read_text().replace("A VGND VNB VPB VPWR X", "A VGND VNB VPB VPWR X SLEEP"))
    with pytest.raises(settle.SettleError, match="port SLEEP"):
        settle.deck(table(), kit.subckt_ports(netlist, settle.DRIVER), kit.subckt_ports(netlist, settle.RECEIVER))


def test_command_writes_the_deck(tmp_path):
    code = settle.main(["boxa_case_3", "--table", str(TABLE), "--kit-netlist", str(NETLIST), "--out", str(tmp_path)])
    assert code == 0
    assert (tmp_path / "settle_case_3.sp").read_text() == deck()


# ----------------------------------------------------------------------------
# Liberty arcs
# ----------------------------------------------------------------------------

def arcs():
    return settle.Arcs(LIBERTY, "boxa_case_3", VDD, 25.0)


def test_rise_slower_than_fall():
    arc = arcs().latest("A", "CO", 60e-12, 0.5e-15)
    assert arc.seconds == pytest.approx(ARC_A_CO)
    assert "cell_rise" in arc.text


def test_fall_slower_than_rise():
    arc = arcs().latest("B", "CO", 60e-12, 0.5e-15)
    assert arc.seconds == pytest.approx(ARC_B_CO)
    assert "cell_fall" in arc.text


def test_second_of_two_groups_slower():
    arc = arcs().latest("A", "S", 60e-12, 0.5e-15)
    assert arc.seconds == pytest.approx(0.35e-9)
    assert arc.text == "A to S cell_rise when !B"


def test_first_of_two_groups_slower():
    arc = arcs().latest("B", "S", 60e-12, 0.5e-15)
    assert arc.seconds == pytest.approx(0.45e-9)
    assert arc.text == "B to S cell_fall when A"


def test_arc_interpolated_at_the_load():
    # The rise grows from 0.40 to 0.60 ns over the load index, so it passes the 0.45 ns fall
    arc = arcs().latest("B", "S", 60e-12, 7.625e-15)
    assert arc.seconds == pytest.approx(0.55e-9)
    assert arc.text == "B to S cell_rise when A"


def test_load_outside_the_index_fails():
    with pytest.raises(kit.KitError, match="outside the index"):
        arcs().latest("A", "CO", 60e-12, 12e-15)


def test_transition_outside_the_index_fails():
    with pytest.raises(kit.KitError, match="outside the index"):
        arcs().latest("A", "CO", 250e-12, 0.5e-15)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such Liberty"):
        settle.Arcs(tmp_path / "none.lib", "boxa_case_3")


def test_missing_cell_fails():
    with pytest.raises(kit.KitError, match="no cell boxa_case_9"):
        settle.Arcs(LIBERTY, "boxa_case_9")


def without_b_to_co(tmp_path):
    text = LIBERTY.read_text()
    start = text.index('related_pin : "B"')
    start = text.rindex("timing ()", 0, start)
    end = kit.group_end(text, text.index("{", start), "case.lib")
    path = tmp_path / "no_arc.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_liberty_without_the_arc_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="no arc from B to CO"):
        settle.Arcs(without_b_to_co(tmp_path), "boxa_case_3").latest("B", "CO", 60e-12, 0.5e-15)


def test_arc_without_a_fall_table_fails(tmp_path):
    path = tmp_path / "no_fall.lib"
    text = LIBERTY.read_text()
    first = text.index('cell_fall ("case_2x2")')
    path.write_text(text[:first] + text[first:].replace("cell_fall", "fall_transition", 1))
    with pytest.raises(settle.SettleError, match="A to CO has 0 cell_fall tables"):
        settle.Arcs(path, "boxa_case_3").latest("A", "CO", 60e-12, 0.5e-15)


def test_other_thresholds_fail(tmp_path):
    path = tmp_path / "thresholds.lib"
    path.write_text(LIBERTY.read_text().replace("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 30.0"))
    with pytest.raises(settle.SettleError, match="input_threshold_pct_rise is 30"):
        settle.Arcs(path, "boxa_case_3")


def test_other_supply_fails():
    with pytest.raises(settle.SettleError, match="nom_voltage is 1.8, the run is at 1.6"):
        settle.Arcs(LIBERTY, "boxa_case_3", 1.6)


def test_corner_without_liberty_fails():
    assert settle.liberty_path("ss") == Path("build", "lib", "boxa__ss_100C_1v60.lib")
    with pytest.raises(settle.SettleError, match="no Liberty is written at corner sf"):
        settle.liberty_path("sf")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_clean_run_ratios(tmp_path):
    values, notes = figures(tmp_path)
    assert values["cap_ratio"] == pytest.approx(DELAY / 0.35e-9, rel=1e-3)
    assert values["inv_ratio"] == pytest.approx(DELAY / 0.35e-9, rel=1e-3)
    assert values["inv_load_ff_co"] == pytest.approx(LOAD_FF, rel=1e-3)
    assert values["inv_load_ff_s"] == pytest.approx(LOAD_FF, rel=1e-3)
    assert notes[0].output == "S" and notes[0].pin == "A"


@pytest.mark.parametrize("share, above", [(1.06, True), (1.04, False)])
def test_pulse_on_a_holding_output_against_the_row(tmp_path, share, above):
    end = share * ARC_A_CO
    values, notes = figures(tmp_path, pulses={"cap": [("CO", A_RISES_CO_HOLDS, end)]})
    limit = row_max("settle_arc_cap_fa_1")
    assert values["cap_ratio"] == pytest.approx(share, rel=1e-3)
    assert (values["cap_ratio"] > limit) == above
    assert values["inv_ratio"] < 0.5
    worst = notes[0]
    assert (worst.copy, worst.index, worst.output, worst.switches) == ("cap", A_RISES_CO_HOLDS, "CO", False)


@pytest.mark.parametrize("a_share, b_share", [(0.9, 0.8), (0.8, 0.9)])
def test_worst_of_two_unequal_steps(tmp_path, a_share, b_share):
    pulses = [("CO", A_RISES_CO_HOLDS, a_share * ARC_A_CO), ("CO", B_RISES_CO_HOLDS, b_share * ARC_B_CO)]
    values, notes = figures(tmp_path, pulses={"inv": pulses})
    assert values["inv_ratio"] == pytest.approx(max(a_share, b_share), rel=1e-3)
    worst = [note for note in notes if note.copy == "inv"][0]
    assert worst.index == (A_RISES_CO_HOLDS if a_share > b_share else B_RISES_CO_HOLDS)
    assert values["cap_ratio"] < 0.5


def test_slow_switching_output(tmp_path):
    index = step_of((0, 1), (1, 1))
    values, notes = figures(tmp_path, delays={("CO", index): 0.44e-9})
    assert values["cap_ratio"] == pytest.approx(1.1, rel=1e-3)
    assert (notes[0].index, notes[0].switches) == (index, True)


def test_output_that_must_switch_and_does_not(tmp_path):
    index = step_of((0, 1), (0, 0))
    with pytest.raises(settle.SettleError, match=f"cap S must switch after B in hold {index}"):
        figures(tmp_path, delays={("S", index): None})


def test_output_left_at_the_wrong_rail(tmp_path):
    # A half pulse: CO rises and stays up although A and B hold it low
    index = A_RISES_CO_HOLDS
    points = columns()
    start = index * HOLD + 200e-12
    points["v(cap_co)"] = sorted(output_points("CO", {}, []) + [(start, 0.0), (start + EDGE, VDD),
                                                               ((index + 1) * HOLD - 0.5e-12, VDD),
                                                               ((index + 1) * HOLD, 0.0)])
    wrdata.write(tmp_path / settle.DATA, points, len(ORDER) * HOLD)
    with pytest.raises(settle.SettleError, match=f"cap CO is at 1.800 V at the end of hold {index}"):
        settle.figures(table(), tmp_path, VDD, LIBERTY)


def test_input_that_does_not_cross(tmp_path):
    levels = [vector[0] for vector in ORDER]
    flat = wrdata.levels_points(levels, HOLD, RAMP, VDD)
    index = A_RISES_CO_HOLDS
    stuck = [(time, min(value, 0.4 * VDD)) if index * HOLD <= time < (index + 1) * HOLD else (time, value)
             for time, value in flat]
    with pytest.raises(settle.SettleError, match=f"input A in hold {index} does not cross"):
        figures(tmp_path, inputs={"A": stuck})


def test_load_beyond_the_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match="outside the index"):
        figures(tmp_path, load_ff=12.0)


def test_receiver_charge_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="takes"):
        figures(tmp_path, load_ff=-2.0)


def test_short_run_fails(tmp_path):
    wrdata.write(tmp_path / settle.DATA, columns(), (len(ORDER) - 1) * HOLD)
    with pytest.raises(settle.SettleError, match="before the last hold ends"):
        settle.figures(table(), tmp_path, VDD, LIBERTY)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_figures_and_worst_on_stderr(tmp_path, capsys):
    run(tmp_path, pulses={"cap": [("CO", A_RISES_CO_HOLDS, 1.06 * ARC_A_CO)]})
    code, out, err = main(tmp_path, capsys)
    assert code == 0
    names = [item.split(" = ")[0] for item in out.splitlines()]
    assert names == ["cap_ratio", "cap_settle_ps", "cap_arc_ps", "inv_ratio", "inv_settle_ps", "inv_arc_ps",
                     "inv_load_ff_co", "inv_load_ff_s"]
    assert "=" not in err
    assert f"cap: hold {A_RISES_CO_HOLDS}, A rises from 00 to 10 (A B), CO must hold" in err


def test_missing_wave_fails(tmp_path, capsys):
    code, out, err = main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "no such waveform file" in err


def test_garbled_wave_fails(tmp_path, capsys):
    run(tmp_path)
    path = tmp_path / settle.DATA
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "not a number" in err


def test_non_finite_wave_fails(tmp_path, capsys):
    run(tmp_path)
    path = tmp_path / settle.DATA
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[3] = "nan"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = main(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "not finite" in err


def test_missing_liberty_stops_the_post(tmp_path, capsys):
    run(tmp_path)
    code, out, err = main(tmp_path, capsys, "--liberty", str(tmp_path / "none.lib"))
    assert code == 1 and out == ""
    assert "no such Liberty" in err


def test_liberty_without_the_arc_stops_the_post(tmp_path, capsys):
    run(tmp_path)
    code, out, err = main(tmp_path, capsys, "--liberty", str(without_b_to_co(tmp_path)))
    assert code == 1 and out == ""
    assert "no arc from B to CO" in err


def test_no_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = settle.main(["boxa_case_3", "--table", str(TABLE), "--figures", str(tmp_path), "--corner", "tt"])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert "no supply" in captured.err


def test_wrong_temperature_fails(tmp_path, capsys):
    run(tmp_path)
    code, out, err = main(tmp_path, capsys, "--temp", "100")
    assert code == 1 and out == ""
    assert "nom_temperature is 25, the run is at 100" in err
