# ----------------------------------------------------------------------------
# test_study.py: stage study results and their summary
# ----------------------------------------------------------------------------

import csv

import pytest

from boxa import study

CONDITIONS = [(corner, temp) for corner in study.CORNERS for temp in study.TEMPS]


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(study.FIELDS) + ["seconds"])
        writer.writeheader()
        writer.writerows(rows)
    return path


def rows_for(candidate, changes=None):
    rows = []
    for corner, temp in CONDITIONS:
        row = {field: "" for field in study.FIELDS}
        row.update(candidate=candidate, corner=corner, temp=temp, errors=0, settle_ns=0.3, static_na=0.03,
                   lowest_high=study.CORNERS[corner], highest_low=0.0, failed_edges=0, worst_ps=200.0, worst_arc="A rise",
                   energy_fj=20.0, seconds=1.0)
        row.update((changes or {}).get((corner, temp), {}))
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_missing_results_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no study results"):
        study.read_results(tmp_path / "results.csv")


def test_empty_results_fail(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text(",".join(study.FIELDS) + "\n")
    with pytest.raises(study.StudyError, match="no rows"):
        study.read_results(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("candidate,corner,temp\ntg_single,tt,25\n")
    with pytest.raises(study.StudyError, match="no errors"):
        study.read_results(path)


def test_garbled_figure_fails(tmp_path):
    path = write(tmp_path / "results.csv", rows_for("x", {("tt", 25): {"worst_ps": "12o.5"}}))
    rows = study.read_results(path)
    with pytest.raises(study.StudyError, match="not a number"):
        study.summary(rows, "x")


def test_missing_condition_fails(tmp_path):
    rows = [row for row in rows_for("x") if not (row["corner"] == "ss" and row["temp"] == 100)]
    rows = study.read_results(write(tmp_path / "results.csv", rows))
    with pytest.raises(study.StudyError, match="no result at ss 100 C"):
        study.summary(rows, "x")


def test_unknown_candidate_fails(tmp_path):
    rows = study.read_results(write(tmp_path / "results.csv", rows_for("x")))
    with pytest.raises(study.StudyError, match="no results for y"):
        study.summary(rows, "y")


# ----------------------------------------------------------------------------
# Worst values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(300.0, 450.0), (450.0, 300.0)])
def test_worst_delay_is_the_largest(tmp_path, first, second):
    rows = rows_for("x", {("ss", -40): {"worst_ps": first}, ("sf", -40): {"worst_ps": second}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows)), "x")
    where = "ss -40 C" if first > second else "sf -40 C"
    assert result["worst_ps"] == (450.0, where)


@pytest.mark.parametrize("first, second", [(1.62, 1.41), (1.41, 1.62)])
def test_lowest_high_is_the_least(tmp_path, first, second):
    rows = rows_for("x", {("ss", 100): {"lowest_high": first}, ("ff", -40): {"lowest_high": second}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows)), "x")
    where = "ss 100 C" if first < second else "ff -40 C"
    assert result["lowest_high"] == (1.41, where)


@pytest.mark.parametrize("first, second", [(0.31, 0.07), (0.07, 0.31)])
def test_highest_low_is_the_greatest(tmp_path, first, second):
    rows = rows_for("x", {("tt", -40): {"highest_low": first}, ("fs", 100): {"highest_low": second}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows)), "x")
    where = "tt -40 C" if first > second else "fs 100 C"
    assert result["highest_low"] == (0.31, where)


def test_a_failing_condition_is_named(tmp_path):
    rows = rows_for("x", {("sf", 25): {"errors": 6}, ("tt", -40): {"failed_edges": 1}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows)), "x")
    assert result["failing"] == ["tt -40 C", "sf 25 C"]


def test_a_clean_candidate_fails_nowhere(tmp_path):
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows_for("x"))), "x")
    assert result["failing"] == []
    assert result["tt_ps"] == 200.0 and result["static_ss"] == 0.03


def test_a_candidate_with_no_nodes_has_no_swing(tmp_path):
    rows = rows_for("kit", {condition: {"lowest_high": "", "highest_low": ""} for condition in CONDITIONS})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows)), "kit")
    assert result["lowest_high"] == (None, None) and result["highest_low"] == (None, None)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_has_a_row_per_candidate(tmp_path):
    rows = rows_for("a") + rows_for("b", {("sf", 25): {"errors": 2}})
    chosen = [study.Candidate("a", "stage a", transistors=16, sites="12"),
              study.Candidate("b", "stage b", transistors=18, sites="14")]
    text = study.rst_table(study.read_results(write(tmp_path / "r.csv", rows)), chosen)
    assert text.count("   * - ") == 3
    assert "stage a\n     - 16\n     - 12\n     - none" in text
    assert "stage b\n     - 18\n     - 14\n     - sf 25 C" in text


@pytest.mark.parametrize("tt_high, ss_high, drop, where", [
    (1.71, 1.52, 0.09, "tt 25 C"),     # drops of 0.09 V at tt and 0.08 V at ss
    (1.75, 1.50, 0.10, "ss 25 C"),     # drops of 0.05 V at tt and 0.10 V at ss
])
def test_drop_below_supply_takes_each_corner_supply(tmp_path, tt_high, ss_high, drop, where):
    rows = rows_for("x", {("tt", 25): {"lowest_high": tt_high}, ("ss", 25): {"lowest_high": ss_high}})
    result = study.summary(study.read_results(write(tmp_path / "r.csv", rows)), "x")
    assert result["drop"][1] == where
    assert abs(result["drop"][0] - drop) < 1e-9
