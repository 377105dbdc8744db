# ----------------------------------------------------------------------------
# test_compare.py: comparison bench deck, post step and report
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

import wrdata
from boxa import compare, kit, metal_use, stimulus
from boxa.cell import load

CASES   = Path(__file__).resolve().parent / "cases" / "compare"
TABLE   = CASES / "cell.toml"
NETLIST = CASES / "kit_cells.spice"
LIBERTY = CASES / "case.lib"
VDD     = 1.8
HOLD    = compare.HOLD_NS * 1e-9
RAMP    = stimulus.full_ramp_ps(stimulus.INDEX2_TRANSITION_PS) * 1e-12
FIGURE  = re.compile(r"^\s*[A-Za-z_]\w* = ", re.M)


def bench(table=TABLE):
    table = load(table)
    return compare.layout(table, compare.kit_port_lists(table, NETLIST))


def instance_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1, name
    return lines[0].split()


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_instances_and_pin_maps():
    text = compare.deck(bench())
    assert instance_line(text, "xboxa") == ["xboxa", "boxa_a", "boxa_b", "0", "0", "boxa_vpwr", "boxa_vpwr",
                                            "boxa_x", "boxa_xn", "boxa_case_2"]
    assert instance_line(text, "xxor2_1") == ["xxor2_1", "kit_a", "kit_b", "0", "0", "kit_vpwr", "kit_vpwr",
                                              "xor2_1_x", "case__xor2_1"]

    # The kit netlist lists B first, so the instance does too
    assert instance_line(text, "xxnor2_1") == ["xxnor2_1", "kit_b", "kit_a", "0", "0", "kit_vpwr", "kit_vpwr",
                                               "xnor2_1_y", "case__xnor2_1"]


def test_separate_supplies_and_inputs_with_equal_waveforms():
    text = compare.deck(bench())
    assert instance_line(text, "vboxa_vpwr") == ["vboxa_vpwr", "boxa_vpwr", "0", "{vdd}"]
    assert instance_line(text, "vkit_vpwr") == ["vkit_vpwr", "kit_vpwr", "0", "{vdd}"]
    for pin in ("a", "b"):
        boxa = text.split(f"vboxa_{pin} boxa_{pin} 0 pwl(")[1].split(")")[0]
        shared = text.split(f"vkit_{pin} kit_{pin} 0 pwl(")[1].split(")")[0]
        assert boxa == shared
        assert "{vdd}" in boxa


def test_every_single_edge_is_driven():
    text = compare.deck(bench())
    order = stimulus.single_edges(2)
    assert f"{len(order) * compare.HOLD_NS:g}n" in instance_line(text, "tran")
    assert " ".join("".join(map(str, vector)) for vector in order) in text


def test_load_on_every_output():
    text = compare.deck(bench())
    loads = [line.split() for line in text.splitlines()[1:] if line.startswith("c")]
    assert sorted(load[1] for load in loads) == ["boxa_x", "boxa_xn", "xnor2_1_y", "xor2_1_x"]
    assert all(load[2:] == ["0", f"{stimulus.INDEX2_LOAD_FF:.7g}f"] for load in loads)


def test_control_block():
    text = compare.deck(bench())
    assert text.splitlines()[0].startswith("compare_case_2:")
    assert "option method=gear" in text
    assert instance_line(text, "tran")[4] == f"{compare.MAX_STEP_PS:g}p"
    assert instance_line(text, "wrdata")[2:] == bench().columns
    columns = bench().columns
    for name in ("v(boxa_a)", "v(kit_b)", "v(boxa_xn)", "v(xnor2_1_y)", "i(vboxa_vpwr)", "i(vkit_vpwr)",
                 "i(vboxa_a)", "i(vkit_b)"):
        assert name in columns


def test_kit_pin_neither_mapped_nor_supply_fails(tmp_path):
    table = tmp_path / "cell.toml"
    table.write_text(TABLE.read_text().replace('cell = "case__xnor2_1"', 'cell = "case__extra"')
                     .replace('Y = "XN"', 'X = "XN"'))
    with pytest.raises(compare.CompareError, match="pin C of case__extra"):
        bench(table)


def test_map_to_absent_kit_pin_fails(tmp_path):
    table = tmp_path / "cell.toml"
    table.write_text(TABLE.read_text().replace('Y = "XN"', 'Z = "XN"'))
    with pytest.raises(compare.CompareError, match="has no pin Z"):
        bench(table)


def test_cell_without_counterparts_fails(tmp_path):
    table = tmp_path / "cell.toml"
    table.write_text(TABLE.read_text().split("[[counterpart]]")[0])
    with pytest.raises(compare.CompareError, match="no \\[\\[counterpart\\]\\]"):
        bench(table)


def test_command_writes_the_deck(tmp_path):
    code = compare.main(["boxa_case_2", "--table", str(TABLE), "--kit-netlist", str(NETLIST),
                         "--out", str(tmp_path)])
    assert code == 0
    assert (tmp_path / "compare_case_2.sp").read_text() == compare.deck(bench())


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

DELAYS = {"boxa_x": 300e-12, "boxa_xn": 280e-12, "xor2_1_x": 156e-12, "xnor2_1_y": 120e-12}


def run_columns(layout=None, delays=DELAYS):
    layout = layout or bench()
    order = compare.sequence(layout)
    end = len(order) * HOLD
    data = {}
    for group in ("boxa", "kit"):
        for bit, pin in enumerate(layout.inputs):
            data[f"v({group}_{pin.lower()})"] = wrdata.levels_points([vector[bit] for vector in order], HOLD,
                                                                     RAMP, VDD)
    for instance in layout.instances:
        for probe, net in zip(instance.outputs, instance.loads):
            levels = wrdata.outputs(probe.function, order, list(layout.inputs))
            switching = {index: delays[net] for index in range(1, len(order))}
            data[probe.column] = wrdata.levels_points(levels, HOLD, 50e-12, VDD, switching, RAMP)

    # 10 fC a step from the Boxa supply and 5 fC from the kit's, 1 fC from input A of each while high
    for group, charge in (("boxa", 10e-15), ("kit", 5e-15)):
        supply = [(0.0, 0.0)]
        current = [(0.0, 0.0)]
        for index in range(1, len(order)):
            supply += wrdata.pulse(index * HOLD + 1e-9, 40e-12, -2 * charge / 40e-12)
            if order[index][0]:
                current += wrdata.pulse(index * HOLD + 2e-9, 20e-12, -2 * 1e-15 / 20e-12)
        data[f"i(v{group}_vpwr)"] = supply + [(end, 0.0)]
        data[f"i(v{group}_a)"] = current + [(end, 0.0)]
        data[f"i(v{group}_b)"] = wrdata.flat(end)
    return {name: data[name] for name in layout.columns}, end


def write_run(folder, **options):
    data, end = run_columns(**options)
    return wrdata.write(folder / compare.DATA, data, end)


def post(monkeypatch, folder, corner="tt", liberty=None, capsys=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    library = liberty or folder / "case.lib"
    if liberty is None:
        library.write_text(LIBERTY.read_text().replace('cell ("case__first")', 'cell ("case__xor2_1")'))
    return compare.main(["boxa_case_2", "--post", "--table", str(TABLE), "--kit-netlist", str(NETLIST),
                         "--kit-liberty", f"{corner}={library}"])


def printed(capsys):
    return dict((name, float(value)) for name, value in
                re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))


@pytest.mark.parametrize("xor, xnor", [(156e-12, 120e-12), (120e-12, 156e-12)])
def test_post_figures(tmp_path, monkeypatch, capsys, xor, xnor):
    write_run(tmp_path, delays=dict(DELAYS, xor2_1_x=xor, xnor2_1_y=xnor))
    assert post(monkeypatch, tmp_path) == 0
    values = printed(capsys)
    assert values["boxa_worst_ps"] == pytest.approx(300, abs=0.01)
    assert values["xor2_1_worst_ps"] == pytest.approx(xor * 1e12, abs=0.01)
    assert values["xnor2_1_worst_ps"] == pytest.approx(xnor * 1e12, abs=0.01)
    assert values["boxa_failed"] == values["xor2_1_failed"] == values["xnor2_1_failed"] == 0
    assert values["delay_ratio"] == pytest.approx(300 / 156, rel=1e-4)
    assert values["boxa_energy_fj"] == pytest.approx(18 + 1.8 * 4 / 8, rel=1e-4)
    assert values["boxa_input_fj"] == pytest.approx(1.8 * 4 / 8, rel=1e-4)
    assert values["kit_energy_fj"] == pytest.approx(9 + 1.8 * 4 / 8, rel=1e-4)
    assert values["energy_ratio"] == pytest.approx(18.9 / 9.9, rel=1e-4)
    assert values["xor2_1_liberty_ps"] == pytest.approx(150, rel=1e-6)
    assert values["xor2_1_liberty_pct"] == pytest.approx((xor * 1e12 - 150) / 150 * 100, abs=0.01)


def test_post_without_kit_liberty_at_skew_corner(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert compare.main(["boxa_case_2", "--post", "--table", str(TABLE), "--kit-netlist", str(NETLIST)]) == 0
    output = capsys.readouterr().out
    assert "no Liberty at corner sf" in output
    assert "xor2_1_worst_ps = " in output
    assert "liberty" not in output.lower().replace("no liberty at corner", "")


def test_post_counts_an_arc_that_does_not_switch(tmp_path, monkeypatch, capsys):
    data, end = run_columns()
    data["v(boxa_xn)"] = [point for point in data["v(boxa_xn)"] if point[0] < 39e-9]
    wrdata.write(tmp_path / compare.DATA, data, end)
    assert post(monkeypatch, tmp_path) == 0
    values = printed(capsys)
    assert values["boxa_failed"] == 1
    assert "boxa_worst_ps" not in values
    assert "delay_ratio" not in values


def assert_fails(code, capsys, message):
    captured = capsys.readouterr()
    assert code == 1
    assert FIGURE.search(captured.out) is None
    assert message in captured.err


def test_post_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert_fails(post(monkeypatch, tmp_path), capsys, "no such waveform file")


def test_post_truncated_file_fails(tmp_path, monkeypatch, capsys):
    path = write_run(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert_fails(post(monkeypatch, tmp_path), capsys, "the file is truncated")


def test_post_file_cut_at_a_line_end_fails(tmp_path, monkeypatch, capsys):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    assert_fails(post(monkeypatch, tmp_path), capsys, "before the last hold")


@pytest.mark.parametrize("column, text, message", [
    (3, "1.2.3e-09", "is not a number"),
    (2, "nan", "not finite"),
])
def test_post_bad_value_fails(tmp_path, monkeypatch, capsys, column, text, message):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[column] = text
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(post(monkeypatch, tmp_path), capsys, message)


def test_post_missing_column_fails(tmp_path, monkeypatch, capsys):
    data, end = run_columns()
    del data["i(vkit_b)"]
    wrdata.write(tmp_path / compare.DATA, data, end)
    assert_fails(post(monkeypatch, tmp_path), capsys, "expected")


def test_post_input_that_never_switches_fails(tmp_path, monkeypatch, capsys):
    data, end = run_columns()
    data["v(kit_a)"] = wrdata.flat(end)
    wrdata.write(tmp_path / compare.DATA, data, end)
    assert_fails(post(monkeypatch, tmp_path), capsys, "does not cross")


def test_post_missing_liberty_table_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    library = tmp_path / "no_fall.lib"
    library.write_text(LIBERTY.read_text().replace('cell ("case__no_fall")', 'cell ("case__xor2_1")'))
    assert_fails(post(monkeypatch, tmp_path, liberty=library), capsys, "0 cell_fall tables")


def test_post_missing_liberty_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    assert_fails(post(monkeypatch, tmp_path, liberty=tmp_path / "absent.lib"), capsys, "no such Liberty")


def test_post_liberty_of_another_corner_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    library = tmp_path / "hot.lib"
    library.write_text(LIBERTY.read_text().replace('cell ("case__first")', 'cell ("case__xor2_1")')
                       .replace("nom_temperature : 25.000000000;", "nom_temperature : 100.00000000;"))
    assert_fails(post(monkeypatch, tmp_path, liberty=library), capsys, "nom_temperature")


def test_post_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = compare.main(["boxa_case_2", "--post", "--table", str(TABLE), "--kit-netlist", str(NETLIST)])
    assert_fails(code, capsys, "SIGNOFF_DIR is not set")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

SIM = ("compare_case_2 tt: boxa_worst_ps=751.1, boxa_failed=0, energy_ratio=2.5968\n"
       "row compare_kit_case_2, met: 4.67 % (at least -10, at most 10) at tt\n"
       "row compare_delay_case_2, missed: 4.596 (at most 2) at tt\n"
       "Not a sign-off. Extracted netlists; runs in build/signoff/x\n")


def test_sim_output_read():
    run = compare.sim_output(SIM, 1, "compare_case_2", "tt")
    assert run.figures == {"boxa_worst_ps": 751.1, "boxa_failed": 0.0, "energy_ratio": 2.5968}
    assert run.rows == (("compare_kit_case_2", "met", "4.67 % (at least -10, at most 10)"),
                        ("compare_delay_case_2", "missed", "4.596 (at most 2)"))


def test_sim_output_failure_without_missed_row_fails():
    text = SIM.replace("missed: 4.596", "met: 1.5")
    with pytest.raises(compare.CompareError, match="exited 1"):
        compare.sim_output(text, 1, "compare_case_2", "tt")


def test_sim_output_other_exit_fails():
    with pytest.raises(compare.CompareError, match="exited 2"):
        compare.sim_output(SIM, 2, "compare_case_2", "tt")


def test_sim_output_figure_none_fails():
    with pytest.raises(compare.CompareError, match="boxa_worst_ps is none"):
        compare.sim_output(SIM.replace("751.1", "none"), 0, "compare_case_2", "tt")


def test_sim_output_post_error_fails():
    text = "compare_case_2 tt: the post of bench compare_case_2 exited with 1: boxa compare: x\n"
    with pytest.raises(compare.CompareError, match="signoff sim printed"):
        compare.sim_output(text, 1, "compare_case_2", "tt")


def test_sim_output_missing_corner_fails():
    with pytest.raises(compare.CompareError, match="0 figure lines"):
        compare.sim_output(SIM, 0, "compare_case_2", "ss")


def liberty_rows(xor_ps=150.0, xnor_ps=120.0):
    delay = kit.Delay
    rows = []
    for corner in compare.REPORTED:
        for transition_ps, load_ff in compare.LIBERTY_POINTS:
            rows.append((corner, transition_ps, load_ff, delay(300e-12, "A to X cell_rise positive_unate", {}),
                         (delay(xor_ps * 1e-12, "A to X cell_fall", {}), delay(xnor_ps * 1e-12, "B to Y", {}))))
    return tuple(rows)


TRACKS = (0.51, 0.85, 1.19, 1.53, 1.87, 2.21)


def metal(cell, width, share, blocked):
    return metal_use.MetalUse(cell, width, share, tuple(zip(TRACKS, blocked)))


METAL = (metal("boxa_case_2", 5.98, 0.456, (5.46, 5.83, 5.85, 5.86, 5.84, 5.54)),
         metal("case__xor2_1", 3.22, 0.132, (0.0, 1.61, 2.415, 0.966, 0.0, 0.0)),
         metal("case__xnor2_1", 3.22, 0.0, (0.0, 0.0, 0.0, 0.0, 0.0, 3.22)))


def entry(tt, ss, liberty=None, metal_uses=METAL):
    layout = bench()
    runs = {"tt": compare.Run(tt, (("compare_delay_case_2", "missed", "4.6 (at most 2)"),)),
            "ss": compare.Run(ss, (("compare_delay_case_2", "missed", "3.4 (at most 2)"),))}
    specs = {"compare_delay_case_2": (["tt"], True)}
    widths = {"boxa_case_2": 13, "case__xor2_1": 7, "case__xnor2_1": 7}
    return compare.Entry(layout.table, layout, widths, runs, specs,
                         liberty_rows() if liberty is None else liberty, metal_uses)


FIGURES = {"boxa_worst_ps": 751.1, "boxa_failed": 0, "boxa_energy_fj": 80.7, "boxa_input_fj": 0.23,
           "xor2_1_worst_ps": 163.4, "xor2_1_failed": 0, "xnor2_1_worst_ps": 144.6, "xnor2_1_failed": 0,
           "kit_energy_fj": 31.1, "kit_input_fj": 1.04, "delay_ratio": 4.6, "energy_ratio": 0.9,
           "xor2_1_liberty_ps": 156.1, "xor2_1_liberty_pct": 4.7}


def test_report_writes_misses_plainly():
    text = compare.render([entry(FIGURES, FIGURES)], "abc1234", False)
    assert text.startswith("<!-- Generated by boxa.compare")
    assert "boxa_case_2 misses the delay and width aims." in text
    assert re.search(r"\| delay .*\| 4\.60 .*\| missed", text)
    assert re.search(r"\| energy .*\| 0\.90 .*\| met", text)
    assert re.search(r"\| width .*\| at most 10 .*\| 13 .*\| missed", text)
    assert re.search(r"\| bound .*\| at most 14 .*\| 13 .*\| met", text)
    assert "at commit abc1234, which ran" in text
    assert "missed (stretch)" in text
    assert "| ss     | missed (stretch)" not in text


@pytest.mark.parametrize("xor, xnor", [(150.0, 120.0), (120.0, 150.0)])
def test_report_liberty_ratio_is_over_the_slower_counterpart(xor, xnor):
    text = compare.render([entry(FIGURES, FIGURES, liberty_rows(xor, xnor))], "abc1234", False)
    found = re.findall(r"^\| (tt|ss) +\| [\d.]+ +\| [\d.]+ +\| 300\.0 .*\| (\d+\.\d) +\| (\d+\.\d) +\| (\S+) +\|$",
                       text, re.M)
    assert len(found) == 4
    for _, first, second, ratio in found:
        assert (float(first), float(second)) == (xor, xnor)
        assert ratio == "2.00"


def test_report_without_liberty_delays_fails():
    with pytest.raises(compare.CompareError, match="no Liberty delays"):
        compare.render([entry(FIGURES, FIGURES, ())], "abc1234", False)


def test_liberty_delays_read_both_libraries(tmp_path):
    layout = bench()
    own = tmp_path / "own.lib"
    own.write_text(LIBERTY.read_text().replace('cell ("case__first")', 'cell ("boxa_case_2")'))
    kits = tmp_path / "kit.lib"
    text = LIBERTY.read_text()
    kits.write_text(text.replace('cell ("case__first")', 'cell ("case__xor2_1")'))
    calls = []

    def own_path(corner):
        calls.append(("own", corner))
        return own

    def kit_path(corner):
        calls.append(("kit", corner))
        return kits

    with pytest.raises(kit.KitError, match="no cell case__xnor2_1"):
        compare.liberty_delays(layout.table, layout, own_path, kit_path)
    assert calls[:2] == [("own", "tt"), ("kit", "tt")]


def test_report_names_uncommitted_changes():
    text = compare.render([entry(FIGURES, FIGURES)], "abc1234", True)
    assert "at commit abc1234 with uncommitted changes in the tree, which ran" in text


def test_report_failed_arcs_are_a_miss():
    failed = dict(FIGURES, boxa_failed=12)
    del failed["boxa_worst_ps"], failed["delay_ratio"]
    text = compare.render([entry(failed, FIGURES)], "abc1234", False)
    assert "12 arcs did not switch" in text
    assert re.search(r"\| delay .*\| 12 arcs did not switch .*\| missed", text)


def test_report_missing_figure_fails():
    partial = dict(FIGURES)
    del partial["kit_energy_fj"]
    with pytest.raises(compare.CompareError, match="printed no kit_energy_fj at ss"):
        compare.render([entry(FIGURES, partial)], "abc1234", False)


def test_report_without_aims_fails(tmp_path):
    text = (CASES / "cell.toml").read_text()
    cut = tmp_path / "cell.toml"
    cut.write_text(text[:text.index("[aim]")])
    layout = entry(FIGURES, FIGURES)
    layout = compare.Entry(load(cut), layout.bench, layout.widths, layout.runs, layout.specs, layout.liberty,
                           layout.metal)
    with pytest.raises(compare.CompareError, match="no \\[aim\\] table"):
        compare.aims(layout)


def metal_rows(text):
    found = re.findall(r"^\| (\S+) +\| ([\d.]+) +((?:\| [\d.]+ +){6})\|$", text, re.M)
    return {cell: (share, tuple(re.findall(r"[\d.]+", tracks))) for cell, share, tracks in found}


def test_report_metal_subsection_follows_width():
    text = compare.render([entry(FIGURES, FIGURES)], "abc1234", False)
    titles = re.findall(r"^### (\S+) (.*)$", text, re.M)
    assert titles[:3] == [("1.1", "Width"), ("1.2", "Metal 1"), ("1.3", "Delay")]
    assert [number for number, _ in titles] == [f"1.{index}" for index in range(1, 9)]
    header = next(line for line in text.splitlines() if line.startswith("| Cell ") and "share" in line)
    assert [cell.strip() for cell in header.strip("|").split("|")] == [
        "Cell", "met1 share (%)", *[f"Track {height:.2f} um (%)" for height in TRACKS]]


KIT_METAL = {"some": (0.132, (0.0, 1.61, 2.415, 0.966, 0.0, 0.0)), "none": (0.0, (0.0,) * 5 + (3.22,))}
KIT_ROWS  = {"some": ("13.2", ("0.0", "50.0", "75.0", "30.0", "0.0", "0.0")),
             "none": ("0.0", ("0.0", "0.0", "0.0", "0.0", "0.0", "100.0"))}


@pytest.mark.parametrize("xor, xnor", [("some", "none"), ("none", "some")])
def test_report_metal_rows_keep_their_own_figures(xor, xnor):
    uses = (METAL[0], metal("case__xor2_1", 3.22, *KIT_METAL[xor]), metal("case__xnor2_1", 3.22, *KIT_METAL[xnor]))
    rows = metal_rows(compare.render([entry(FIGURES, FIGURES, metal_uses=uses)], "abc1234", False))
    assert list(rows) == ["boxa_case_2", "case__xor2_1", "case__xnor2_1"]
    assert rows["boxa_case_2"] == ("45.6", ("91.3", "97.5", "97.8", "98.0", "97.7", "92.6"))
    assert rows["case__xor2_1"] == KIT_ROWS[xor]
    assert rows["case__xnor2_1"] == KIT_ROWS[xnor]


def test_report_metal_figures_of_other_cells_fail():
    swapped = (METAL[0], METAL[2], METAL[1])
    named = "met1 figures are for boxa_case_2, case__xnor2_1, case__xor2_1, not"
    with pytest.raises(compare.CompareError, match=named):
        compare.render([entry(FIGURES, FIGURES, metal_uses=swapped)], "abc1234", False)


def test_report_without_metal_figures_fails():
    with pytest.raises(compare.CompareError, match="met1 figures are for no cell"):
        compare.render([entry(FIGURES, FIGURES, metal_uses=())], "abc1234", False)


def test_report_metal_with_other_tracks_fails():
    other = metal_use.MetalUse("case__xnor2_1", 3.22, 0.0, tuple((height + 0.34, 0.0) for height in TRACKS))
    with pytest.raises(compare.CompareError, match="different met1 tracks"):
        compare.render([entry(FIGURES, FIGURES, metal_uses=METAL[:2] + (other,))], "abc1234", False)


@pytest.mark.parametrize("value", ["0", "-1", "true", '"ten"'])
def test_report_with_a_bad_aim_fails(tmp_path, value):
    text = (CASES / "cell.toml").read_text()
    bad = tmp_path / "cell.toml"
    bad.write_text(text.replace("sites        = 10", f"sites        = {value}"))
    with pytest.raises(compare.CompareError, match="aim sites must be a positive number"):
        compare.stated_aims(load(bad))


# ----------------------------------------------------------------------------
# Aim rows of the sign-off configuration
# ----------------------------------------------------------------------------

def aim_rows(config):
    rows = {}
    for spec in config.get("spec", []):
        match = re.fullmatch(r"compare_(\w+)\.(delay_ratio|energy_ratio)", spec["figure"])
        if match:
            assert spec.get("stretch") is True, spec["name"]
            rows[(f"boxa_{match.group(1)}", match.group(2))] = spec["max"]
    return rows


def stated_aim_rows():
    rows = {}
    for path in sorted((CASES.parents[2] / "cells").glob("*/cell.toml")):
        table = load(path)
        if table.counterparts:
            aims = compare.stated_aims(table)
            for key in ("delay_ratio", "energy_ratio"):
                rows[(table.name, key)] = aims[key]
    return rows


def test_aim_rows_equal_the_stated_aims():
    config = tomllib.loads((CASES.parents[2] / "signoff" / "boxa.toml").read_text())
    assert aim_rows(config) == stated_aim_rows()


def test_a_changed_aim_row_is_seen():
    config = tomllib.loads((CASES.parents[2] / "signoff" / "boxa.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["figure"].endswith(".energy_ratio"))
    row["max"] = row["max"] + 0.5
    assert aim_rows(config) != stated_aim_rows()


def test_report_takes_drawn_cells_only(tmp_path, monkeypatch):
    for name, drawn in (("boxa_case_drawn", True), ("boxa_case_undrawn", False)):
        folder = tmp_path / "cells" / name
        folder.mkdir(parents=True)
        text = TABLE.read_text()
        original = tomllib.loads(text)["name"]
        (folder / "cell.toml").write_text(text.replace(f'"{original}"', f'"{name}"', 1))
        if drawn:
            (folder / f"{name}.stick").write_text("cell " + name + "\n")
    monkeypatch.chdir(tmp_path)
    assert [table.name for table in compare.compared_cells()] == ["boxa_case_drawn"]
