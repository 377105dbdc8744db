# ----------------------------------------------------------------------------
# test_study_fa.py: study selection, full adder tables, column count
# ----------------------------------------------------------------------------

import csv
import os
from pathlib import Path

import pytest

from boxa import study

CASES = Path(__file__).parent / "cases" / "study"
COLUMNS = CASES / "columns.sp"
CONDITIONS = [(corner, temp) for corner in study.CORNERS for temp in study.TEMPS]
FA = study.FULL_ADDER


def write(path, rows, fields):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(fields) + ["seconds"])
        writer.writeheader()
        writer.writerows(rows)
    return path


def rows_for(candidate, changes=None, fields=FA.fields):
    rows = []
    for corner, temp in CONDITIONS:
        row = {field: "" for field in fields}
        row.update(candidate=candidate, corner=corner, temp=temp, errors=0, settle_ns=0.3, static_na=0.03,
                   lowest_high=study.CORNERS[corner], highest_low=0.0, failed_edges=0, worst_ps=300.0,
                   worst_arc="CIN rise (A=0 B=1) to SUM fall", energy_fj=40.0, seconds=2.0)
        for node in FA.levels if "sumn_high" in fields else ():
            row.update({f"{node}_high": study.CORNERS[corner], f"{node}_low": 0.0})
        row.update((changes or {}).get((corner, temp), {}))
        rows.append(row)
    return rows


def device_count(name):
    return len(study.read_devices(study.DECKS / f"{name}.sp", name))


# ----------------------------------------------------------------------------
# Study selection
# ----------------------------------------------------------------------------

def test_the_stage_study_is_the_default(tmp_path, capsys):
    rows = [row for candidate in study.STAGE.candidates for row in rows_for(candidate.name, fields=study.FIELDS)]
    write(tmp_path / "results.csv", rows, study.FIELDS)
    assert study.main(["--table", "--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "kit xor2_1 and xnor2_1" in text and "kit fa_1" not in text and "sumn" not in text


def test_the_full_adder_study_is_picked_by_name(tmp_path, capsys):
    rows = [row for candidate in FA.candidates for row in rows_for(candidate.name)]
    write(tmp_path / "results.csv", rows, FA.fields)
    assert study.main(["--study", "fa", "--table", "--out", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "kit fa_1\n     - 28\n     - 16, kit LEF" in text
    assert "fa_tg_wide\n     - 26\n     - 15, counted" in text
    assert "sumn at ss, high / low" in text and "kit xor2_1" not in text


def test_an_unknown_study_fails(capsys):
    with pytest.raises(SystemExit) as error:
        study.main(["--study", "nokit", "--table"])
    assert error.value.code != 0


def test_the_full_adder_has_no_extracted_candidates_yet(tmp_path, capsys):
    assert study.main(["--study", "fa", "--extracted", "--table", "--out", str(tmp_path)]) == 1
    assert "no extracted candidates" in capsys.readouterr().err


def test_each_study_has_its_own_folder():
    assert study.STAGE.out == "build/study" and FA.out != study.STAGE.out


def test_decks_follow_the_study():
    stage = [candidate for candidate in study.STAGE.candidates if candidate.name == "tg_single"][0]
    adder = [candidate for candidate in FA.candidates if candidate.name == "fa_tg"][0]
    stage_deck = study.deck(study.STAGE, stage, "tt", 25, "/pdk")
    adder_deck = study.deck(FA, adder, "ss", 100, "/pdk")
    assert "xdut a b vgnd vgnd vpwr vpwr x xn tg_single\ncx  x  0 " in stage_deck
    assert "xdut a b cin vgnd vgnd vpwr vpwr cout sum fa_tg\nccout cout 0 " in adder_deck
    assert "v(xdut.sumn) v(xdut.coutn) i(vvpwr) i(va) i(vb) i(vcin)\n" in adder_deck
    assert "tran 1p 570n 0 10p" in adder_deck and "tran 1p 130n 0 10p" in stage_deck


# ----------------------------------------------------------------------------
# Missing decks
# ----------------------------------------------------------------------------

NODECK = study.Candidate("nodeck", "no deck", transistors=26)


def test_a_missing_candidate_deck_fails_before_any_run(tmp_path, monkeypatch, capsys):
    lost = study.Study("lost", "lost", FA.inputs, FA.outputs, FA.nodes, FA.cell, FA.kit_cells, FA.kit_deck,
                       (NODECK,), (), str(tmp_path / "out"))
    monkeypatch.setitem(study.STUDIES, "lost", lost)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert study.main(["--study", "lost"]) == 1
    assert "nodeck.sp" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_missing_candidate_deck_fails_a_single_run(tmp_path):
    with pytest.raises(study.StudyError, match="nodeck.sp"):
        study.run_one((FA, NODECK, "tt", 25, tmp_path / "run", os.environ.get("PDK_ROOT", "/pdk")))
    assert not (tmp_path / "run").exists()


def test_a_missing_deck_fails_the_width():
    with pytest.raises(study.StudyError, match="no such deck"):
        study.sizes(NODECK)


# ----------------------------------------------------------------------------
# Full adder tables
# ----------------------------------------------------------------------------

def test_a_missing_level_column_fails(tmp_path):
    fields = [field for field in FA.fields if field != "coutn_low"]
    rows = [{key: value for key, value in row.items() if key != "coutn_low"} for row in rows_for("fa_tg")]
    path = write(tmp_path / "results.csv", rows, fields)
    with pytest.raises(study.StudyError, match="no coutn_low"):
        study.read_results(path, FA.fields)


@pytest.mark.parametrize("first, second", [(1.41, 1.55), (1.55, 1.41)])
def test_lowest_high_at_ss_is_the_least_of_ss(tmp_path, first, second):
    rows = rows_for("x", {("ss", -40): {"sumn_high": first}, ("ss", 100): {"sumn_high": second},
                          ("tt", 25): {"sumn_high": 1.20}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows, FA.fields)), "x", FA.levels)
    where = "ss -40 C" if first < second else "ss 100 C"
    assert result["levels_ss"]["sumn"][0] == (1.41, where)


@pytest.mark.parametrize("first, second", [(0.12, 0.31), (0.31, 0.12)])
def test_highest_low_at_ss_is_the_greatest_of_ss(tmp_path, first, second):
    rows = rows_for("x", {("ss", 25): {"coutn_low": first}, ("ss", 100): {"coutn_low": second},
                          ("ff", -40): {"coutn_low": 0.50}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows, FA.fields)), "x", FA.levels)
    where = "ss 25 C" if first > second else "ss 100 C"
    assert result["levels_ss"]["coutn"][1] == (0.31, where)


@pytest.mark.parametrize("first, second", [(1.06, 1.13), (1.13, 1.06)])
def test_late_ratio_is_the_greatest_with_its_arc(tmp_path, first, second):
    rows = rows_for("x", {("tt", 25): {"late_ratio": first, "late_arc": "A to COUT"},
                          ("ss", 100): {"late_ratio": second, "late_arc": "B to COUT"}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows, FA.fields)), "x", FA.levels)
    where = "A to COUT, tt 25 C" if first > second else "B to COUT, ss 100 C"
    assert result["late_ratio"] == (1.13, where)


def test_late_ratio_garbled_fails(tmp_path):
    rows = rows_for("x", {("tt", 25): {"late_ratio": "1.o6", "late_arc": "A to COUT"}})
    with pytest.raises(study.StudyError, match="late_ratio '1.o6' is not a number"):
        study.summary(study.read_results(write(tmp_path / "r.csv", rows, FA.fields)), "x", FA.levels)


def test_level_text_names_each_temperature():
    assert study.level_text((1.412, "ss 100 C"), (0.188, "ss -40 C")) == "1.412 V at 100 C / 0.188 V at -40 C"
    assert study.level_text((None, None), (None, None)) == "n/a"


def test_a_stated_count_that_differs_from_the_deck_fails():
    wrong = study.Candidate("fa_tg", "fa_tg", transistors=24)
    with pytest.raises(study.StudyError, match="26 transistors, the study states 24"):
        study.sizes(wrong)


# ----------------------------------------------------------------------------
# Columns and breaks
# ----------------------------------------------------------------------------

def width_of(name):
    return study.counted_width(study.read_devices(COLUMNS, name))


@pytest.mark.parametrize("name", ["inverter_pair", "nand2"])
def test_a_chain_needs_no_break(name):
    assert width_of(name).breaks == 0


def test_four_odd_nets_need_one_break():
    width = width_of("inverter_three")
    assert (width.columns, width.breaks, width.steps, width.um, width.sites) == (3, 1, 0, 2.30, 5)


def test_each_unconnected_part_is_a_strip():
    assert width_of("pass_pair").breaks == 1


@pytest.mark.parametrize("name", ["p_break", "n_break"])
def test_the_row_needing_more_strips_sets_the_breaks(name):
    assert width_of(name).breaks == 1


def test_a_second_width_costs_a_step():
    width = width_of("inverter_wide")
    assert (width.steps, width.um) == (1, 1.42)


def test_sites_round_up_just_past_a_whole_site():
    assert study.to_sites(6.44) == 14
    assert study.to_sites(6.45) == 15


def test_a_missing_device_line_fails():
    with pytest.raises(study.StudyError, match="gate C has 1 pfets and 0 nfets"):
        width_of("missing_device")


@pytest.mark.parametrize("name, message", [
    ("garbled", "not a device line"),
    ("width_garbled", "needs w= and l="),
    ("body_on_signal", "body on Y, not VNB"),
    ("unclosed", "no complete .subckt unclosed"),
    ("nosuch", "no complete .subckt nosuch"),
])
def test_a_bad_deck_fails(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_devices(COLUMNS, name)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such deck"):
        study.read_devices(tmp_path / "none.sp", "none")


def test_fa_tg_takes_thirteen_columns_and_one_break():
    width = study.counted_width(study.read_devices(study.DECKS / "fa_tg.sp", "fa_tg"))
    assert (width.columns, width.breaks, width.um, width.sites) == (13, 1, 6.50, 15)


@pytest.mark.parametrize("candidate", [candidate for candidate in FA.candidates if candidate.source == "study"],
                         ids=lambda candidate: candidate.name)
def test_each_deck_has_its_stated_transistors(candidate):
    assert device_count(candidate.name) == candidate.transistors


def test_the_count_is_below_the_drawn_stage():
    # boxa_xnx2_1 was drawn with three breaks in 12 sites, because of where the xr contacts can go
    width = study.counted_width(study.read_devices(study.DECKS / "tg_single.sp", "tg_single"))
    assert (width.columns, width.breaks, width.steps, width.sites) == (8, 1, 2, 10)
