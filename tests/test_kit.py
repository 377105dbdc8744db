# ----------------------------------------------------------------------------
# test_kit.py: kit netlist, LEF and Liberty readers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from boxa import kit

CASES      = Path(__file__).resolve().parent / "cases" / "compare"
LIBERTY    = CASES / "case.lib"
LEF        = CASES / "cells.lef"
NETLIST    = CASES / "kit_cells.spice"
TRANSITION = 53.1329e-12
LOAD       = 2.679059e-15


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, arc", [("case__first", "A to X cell_fall positive_unate"),
                                       ("case__last", "B to X cell_fall")])
def test_worst_over_arcs_in_either_order(cell, arc):
    delay = kit.worst_delay(LIBERTY, cell, TRANSITION, LOAD)
    assert delay.seconds == pytest.approx(150e-12, rel=1e-9)
    assert delay.arc == arc


def test_template_names_the_transition_index():
    delay = kit.worst_delay(LIBERTY, "case__load_first", TRANSITION, LOAD)
    assert delay.seconds == pytest.approx(150e-12, rel=1e-9)


def test_nominal_point():
    delay = kit.worst_delay(LIBERTY, "case__first", TRANSITION, LOAD)
    assert delay.nominal == {"nom_voltage": 1.8, "nom_temperature": 25.0}


def test_interpolated_between_transitions():
    delay = kit.worst_delay(LIBERTY, "case__first", (53.1329e-12 + 200e-12) / 2, LOAD)
    assert delay.seconds == pytest.approx(125e-12, rel=1e-9)


def test_interpolated_between_loads():
    delay = kit.worst_delay(LIBERTY, "case__first", TRANSITION, (2.679059e-15 + 60e-15) / 2)
    assert delay.seconds == pytest.approx(110e-12, rel=1e-9)


def test_point_outside_the_table_fails():
    with pytest.raises(kit.KitError, match="outside the index"):
        kit.worst_delay(LIBERTY, "case__first", 300e-12, LOAD)


def test_missing_cell_fails():
    with pytest.raises(kit.KitError, match="no cell case__absent"):
        kit.worst_delay(LIBERTY, "case__absent", TRANSITION, LOAD)


def test_missing_table_fails():
    with pytest.raises(kit.KitError, match="0 cell_fall tables"):
        kit.worst_delay(LIBERTY, "case__no_fall", TRANSITION, LOAD)


def test_cell_without_arcs_fails():
    with pytest.raises(kit.KitError, match="no cell_rise or cell_fall"):
        kit.worst_delay(LIBERTY, "case__no_timing", TRANSITION, LOAD)


def test_garbled_number_fails():
    with pytest.raises(kit.KitError, match="'0.15.000000' is not a number"):
        kit.worst_delay(LIBERTY, "case__garbled", TRANSITION, LOAD)


def test_short_row_fails():
    with pytest.raises(kit.KitError, match="not 3 by 4"):
        kit.worst_delay(LIBERTY, "case__short_row", TRANSITION, LOAD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such Liberty"):
        kit.worst_delay(tmp_path / "absent.lib", "case__first", TRANSITION, LOAD)


def test_truncated_file_fails(tmp_path):
    text = LIBERTY.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index('cell ("case__last")') - 200])
    with pytest.raises(kit.KitError, match="not closed"):
        kit.worst_delay(cut, "case__first", TRANSITION, LOAD)


def test_missing_units_fail(tmp_path):
    broken = tmp_path / "units.lib"
    broken.write_text(LIBERTY.read_text().replace('time_unit : "1ns";', ""))
    with pytest.raises(kit.KitError, match="time_unit"):
        kit.worst_delay(broken, "case__first", TRANSITION, LOAD)


# ----------------------------------------------------------------------------
# LEF and netlist
# ----------------------------------------------------------------------------

def test_lef_width_and_sites():
    assert kit.lef_width(LEF, "case__xor2_1") == pytest.approx(3.22)
    assert kit.sites(kit.lef_width(LEF, "case__xor2_1")) == 7
    assert kit.sites(kit.lef_width(LEF, "case__xor2_10")) == 13


def test_lef_missing_macro_fails():
    with pytest.raises(kit.KitError, match="no MACRO case__xor2"):
        kit.lef_width(LEF, "case__xor2")


def test_lef_macro_without_size_fails():
    with pytest.raises(kit.KitError, match="has no SIZE"):
        kit.lef_width(LEF, "case__no_size")


def test_width_off_the_site_grid_fails():
    with pytest.raises(kit.KitError, match="not a whole number"):
        kit.sites(kit.lef_width(LEF, "case__odd"))


def test_subckt_ports_with_continuation():
    assert kit.subckt_ports(NETLIST, "case__xnor2_1") == ["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit.subckt_ports(NETLIST, "case__xor2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_subckt_missing_fails():
    with pytest.raises(kit.KitError, match="no .subckt case__absent"):
        kit.subckt_ports(NETLIST, "case__absent")


def test_short_name():
    assert kit.short_name("sky130_fd_sc_hd__xor2_1") == "xor2_1"
