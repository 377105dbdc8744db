# ----------------------------------------------------------------------------
# test_stick.py: stick converter tests
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from boxa import layout
from boxa.__main__ import main
from boxa.stick import read

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "stick"
CELL   = "boxa_case_inv"
SITE   = 0.46
HEIGHT = 2.72
BAND   = (0.38, 2.34)
EPS    = 1e-6

OUTLINE = (235, 4)
AREAID  = (81, 4)
NWELL   = (64, 20)
DIFF    = (65, 20)
LICON   = (66, 44)
LI1     = (67, 20)
LI1_PIN = (67, 16)
LI1_TXT = (67, 5)
MCON    = (67, 44)
MET1    = (68, 20)
POLY    = (66, 20)

SPACING = {LI1: 0.17, POLY: 0.21, MET1: 0.14, LICON: 0.17, MCON: 0.19}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.fixture
def work(tmp_path, monkeypatch):
    table = tmp_path / "cells" / CELL / "cell.toml"
    table.parent.mkdir(parents=True)
    shutil.copy(CASES / "cell.toml", table)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def variant(work, name, row, old, new):
    """Copy of a case with one entry of one row changed, columns kept."""
    lines = (CASES / f"{name}.stick").read_text().splitlines()
    for number, line in enumerate(lines):
        if line.split()[:1] == [row]:
            assert old in line, f"{row} row of {name} holds no {old}"
            lines[number] = line.replace(old, new, 1)
            break
    else:
        raise AssertionError(f"{name} has no {row} row")
    path = work / "variants" / f"{name}_{row}_{new}.stick"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(work, stick, capsys, name=CELL):
    out = work / "out" / f"{name}.gds"
    code = main(["layout", CELL, "--stick", str(stick), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured, out


def converts(work, stick, capsys):
    code, captured, out = run(work, stick, capsys)
    assert code == 0, captured.err
    assert out.is_file()
    library = gdstk.read_gds(str(out))
    cells = library.top_level()
    assert [cell.name for cell in cells] == [CELL]
    return cells[0], captured.out


def rejects(work, stick, capsys, line, column, message):
    code, captured, out = run(work, stick, capsys)
    assert code == 1
    assert captured.err == f"error: {stick}:{line}:{column}: {message}\n"
    assert not out.exists()
    assert list(work.rglob("*.gds")) == []


def rounded(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(value, 4) for value in (x0, y0, x1, y1))


def boxes(cell, layer):
    return sorted(rounded(polygon) for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


def gap(a, b):
    return round(max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]), 4)


def inside(point, item):
    x, y = point
    return item[0] - EPS <= x <= item[2] + EPS and item[1] - EPS <= y <= item[3] + EPS


def centre(item):
    return round((item[0] + item[2]) / 2, 4), round((item[1] + item[3]) / 2, 4)


def slice_at(cell, layer, y):
    """Pieces of a layer within half an li1 width of a track height."""
    polygons = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    band = gdstk.rectangle((-1, y - 0.085), (10, y + 0.085))
    return sorted(rounded(polygon) for polygon in gdstk.boolean(polygons, band, "and"))


def spacing_faults(cell):
    """Pairs of separate shapes on one layer closer than the layer spacing."""
    faults = []
    for layer, need in SPACING.items():
        polygons = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        for first, a in enumerate(polygons):
            grown = gdstk.offset(a, need - 0.001, join="round", tolerance=1e-4)
            for b in polygons[first + 1:]:
                if gdstk.boolean(grown, b, "and"):
                    faults.append((layer, rounded(a), rounded(b)))
    return faults


def signal_met1(cell):
    return [item for item in boxes(cell, MET1) if item[1] > 0.24 and item[3] < HEIGHT - 0.24]


# ----------------------------------------------------------------------------
# Good cells
# ----------------------------------------------------------------------------

def test_good_cell_converts(work, capsys):
    cell, report = converts(work, CASES / "inv.stick", capsys)
    width = round(3 * SITE, 3)
    assert report.endswith(f"{CELL}.gds: 3 sites, 1.38 um x 2.72 um\n")

    # Outline and marks
    outline = boxes(cell, OUTLINE)
    assert len(outline) == 1
    x0, y0, x1, y1 = outline[0]
    sites = (x1 - x0) / SITE
    assert (x0, y0, y1) == (0, 0, HEIGHT)
    assert abs(sites - round(sites)) < EPS and round(sites) == 3
    assert boxes(cell, AREAID) == [(0, 0, width, HEIGHT)]

    # Rails
    rails = [item for item in boxes(cell, MET1) if item[0] == 0 and abs(item[2] - width) < EPS]
    assert rails == [(0, -0.24, width, 0.24), (0, 2.48, width, 2.96)]

    # Well
    wells = boxes(cell, NWELL)
    assert len(wells) == 1
    assert wells[0][1] == 1.305 and wells[0][3] == 2.91
    assert wells[0][0] <= 0 and wells[0][2] >= width

    # Pin labels
    labels = [label for label in cell.labels if (label.layer, label.texttype) == LI1_TXT]
    assert sorted(label.text for label in labels) == ["A", "Y"]
    for label in labels:
        assert any(inside(label.origin, item) for item in boxes(cell, LI1)), label.text
        assert any(inside(label.origin, item) for item in boxes(cell, LI1_PIN)), label.text


def test_sites_row_widens_cell(work, capsys):
    cell, report = converts(work, CASES / "sites.stick", capsys)
    assert report.endswith("4 sites, 1.84 um x 2.72 um\n")
    assert boxes(cell, OUTLINE) == [(0, 0, 1.84, HEIGHT)]


def test_cell_name_must_match_table(work, capsys):
    stick = variant(work, "inv", "cell", CELL, "boxa_case_other")
    rejects(work, stick, capsys, 2, 1, f"stick draws boxa_case_other, the cell table is {CELL}")


def test_command_line_default_paths(work):
    stick = work / "cells" / CELL / f"{CELL}.stick"
    shutil.copy(CASES / "inv.stick", stick)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "boxa", "layout", CELL], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert (work / "build" / "gds" / f"{CELL}.gds").is_file()


# ----------------------------------------------------------------------------
# Grid shape and names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, line, column, message", [
    ("ragged_short", 7, 11, "ragged row: 2 entries where the grid has 3"),
    ("ragged_long",  6, 21, "ragged row: 4 entries where the grid has 3"),
])
def test_ragged_grid_is_rejected(work, capsys, name, line, column, message):
    rejects(work, CASES / f"{name}.stick", capsys, line, column, message)


def test_unknown_net_is_rejected(work, capsys):
    rejects(work, CASES / "unknown_net.stick", capsys, 6, 16, "unknown net 'Z'")


def test_too_few_sites_is_rejected(work, capsys):
    stick = variant(work, "sites", "sites", "4", "2")
    rejects(work, stick, capsys, 3, 7, "the grid needs 3 sites, more than the 2 given")


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, line, column, message", [
    ("mcon_no_li",         7, 11, "mcon to Y lands on no Y li1"),
    ("contact_wrong_gate", 7, 11, "contact to Y on a column whose gates are A and A"),
    ("contact_no_gate",    7,  6, "contact to Y has no Y gate beside it"),
    ("gate_no_contact",    5, 11, "gate A has no contact"),
])
def test_impossible_contact_is_rejected(work, capsys, name, line, column, message):
    rejects(work, CASES / f"{name}.stick", capsys, line, column, message)


# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------

def test_li1_one_position_apart_passes(work, capsys):
    cell, _ = converts(work, CASES / "li_apart.stick", capsys)
    pieces = slice_at(cell, LI1, 1.34)
    assert len(pieces) == 2
    assert gap(*pieces) == 0.25


def test_li1_adjacent_fails(work, capsys):
    rejects(work, CASES / "li_adjacent.stick", capsys, 7, 16,
            "li1 of Y is 0.040 um from li1 of A (line 7, column 11); 0.17 um is needed")


def test_gate_contact_one_position_from_li1_passes(work, capsys):
    cell, _ = converts(work, CASES / "inv.stick", capsys)
    pieces = slice_at(cell, LI1, 1.34)
    assert len(pieces) == 2
    assert pieces[0][2] - pieces[0][0] == 0.33
    assert gap(*pieces) == 0.17


def test_gate_contact_beside_li1_fails(work, capsys):
    rejects(work, CASES / "pad_adjacent.stick", capsys, 6, 16,
            "li1 of Y is 0.000 um from li1 of A (line 6, column 11); 0.17 um is needed")


@pytest.mark.parametrize("name, track, need", [
    ("pad_high", 1.745, 0.235),
    ("pad_low",  0.93,  0.19),
])
def test_gate_contact_at_diffusion_spacing_passes(work, capsys, name, track, need):
    cell, _ = converts(work, CASES / f"{name}.stick", capsys)
    contact = [item for item in boxes(cell, LICON) if abs(centre(item)[1] - track) < EPS]
    assert len(contact) == 1
    assert min(gap(contact[0], item) for item in boxes(cell, DIFF)) == need


@pytest.mark.parametrize("name, row, line, message", [
    ("pad_high", "pw", 6, "gate contact is 0.225 um from the p diffusion; 0.235 um is needed"),
    ("pad_low",  "nw", 7, "gate contact is 0.180 um from the n diffusion; 0.19 um is needed"),
])
def test_gate_contact_too_close_to_diffusion_fails(work, capsys, name, row, line, message):
    stick = variant(work, name, row, "0.42", "0.43")
    rejects(work, stick, capsys, line, 6, message)


# The converter merges every layer but the cuts before writing, so separate
# polygons are separate shapes and the kit's spacing applies whatever their net.
@pytest.mark.parametrize("name", ["inv", "li_apart", "pad_high", "pad_low", "sites", "strap", "strap_rows"])
def test_drawn_shapes_keep_spacing(work, capsys, name):
    cell, _ = converts(work, CASES / f"{name}.stick", capsys)
    assert spacing_faults(cell) == []


# ----------------------------------------------------------------------------
# Device widths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, row, value", [
    ("inv",     "nw", "0.42"),
    ("inv",     "pw", "0.42"),
    ("inv",     "nw", "0.65"),
    ("pad_low", "pw", "1.00"),
])
def test_width_in_range_passes(work, capsys, name, row, value):
    stick = variant(work, name, row, "0.42", value)
    cell, _ = converts(work, stick, capsys)
    low, high = (0.235, round(0.235 + float(value), 3)) if row == "nw" else (round(2.485 - float(value), 3), 2.485)
    assert any(item[1] == low and item[3] == high for item in boxes(cell, DIFF))


@pytest.mark.parametrize("name, row, value, line, message", [
    ("inv",     "nw", "0.41", 9, "nfet width 0.41 um is under the minimum of 0.42 um"),
    ("inv",     "pw", "0.41", 4, "pfet width 0.41 um is under the minimum of 0.42 um"),
    ("inv",     "nw", "0.66", 9, "nfet width 0.66 um is over the 0.65 um that the template rows hold"),
    ("pad_low", "pw", "1.01", 3, "pfet width 1.01 um is over the 1.0 um that the template rows hold"),
    ("inv",     "nw", "0.422", 9, "nfet width 0.422 um is off the 0.005 um grid"),
    ("inv",     "nw", "wide", 9, "width 'wide' is not a number"),
    ("inv",     "pw", "nan",  4, "width 'nan' is not a number"),
    ("inv",     "nw", "inf",  9, "width 'inf' is not a number"),
])
def test_width_out_of_range_fails(work, capsys, name, row, value, line, message):
    stick = variant(work, name, row, "0.42", value)
    rejects(work, stick, capsys, line, 11, message)


# ----------------------------------------------------------------------------
# Pins and files
# ----------------------------------------------------------------------------

def test_pin_without_shape_is_rejected(work, capsys):
    rejects(work, CASES / "no_pin_shape.stick", capsys, 2, 1, "pin Y has no li1 shape")


def test_missing_stick_file_fails(work, capsys):
    rejects(work, work / "nothing.stick", capsys, 0, 0, "stick file not found")


# ----------------------------------------------------------------------------
# Metal 1 straps
# ----------------------------------------------------------------------------

def test_track_strap_is_drawn(work, capsys):
    cell, _ = converts(work, CASES / "strap.stick", capsys)
    straps = signal_met1(cell)
    assert len(straps) == 1
    strap = straps[0]
    assert centre(strap)[1] == 1.34
    assert BAND[0] <= strap[1] and strap[3] <= BAND[1]

    # One mcon on li1 at each end
    mcons = [item for item in boxes(cell, MCON) if centre(item)[1] == 1.34]
    assert len(mcons) == 2
    for item in mcons:
        assert inside(centre(item), strap)
        assert any(inside(centre(item), wire) for wire in boxes(cell, LI1))
    assert strap[0] < mcons[0][0] and mcons[1][2] < strap[2]


def test_contact_row_strap_reaches_band_edges(work, capsys):
    cell, _ = converts(work, CASES / "strap_rows.stick", capsys)
    straps = signal_met1(cell)
    assert len(straps) == 1
    assert (straps[0][1], straps[0][3]) == BAND
    mcons = sorted(centre(item)[1] for item in boxes(cell, MCON) if 0.24 < centre(item)[1] < HEIGHT - 0.24)
    assert mcons == [0.495, 2.225]


# Every row of the template keeps met1 inside the band, so the contact rows
# are moved out by one grid step to reach the check.
@pytest.mark.parametrize("row, height, line", [("p", 2.23, 6), ("n", 0.49, 9)])
def test_strap_leaving_band_is_rejected(work, capsys, monkeypatch, row, height, line):
    monkeypatch.setitem(layout.METAL_Y, row, height)
    rejects(work, CASES / "strap_rows.stick", capsys, line, 16, "met1 strap leaves the band 0.38 to 2.34 um")


def test_same_net_pads_too_close_are_rejected(work, capsys):
    stick = CASES / "pads_same_net.stick"
    rejects(work, stick, capsys, 8, 21, "li1 of A is 0.090 um from li1 of A (line 8, column 11); 0.17 um is needed")


# ----------------------------------------------------------------------------
# Slot pitch
# ----------------------------------------------------------------------------

XNX2_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X", "XN"]


def with_pitch(work, name, index, value):
    """Copy of a case with one sp entry replaced, the other entries left where they were."""
    lines = (CASES / f"{name}.stick").read_text().splitlines()
    number = next(number for number, line in enumerate(lines) if line.split()[:1] == ["sp"])
    match = list(re.finditer(r"\S+", lines[number]))[index + 1]
    lines[number] = lines[number][:match.start()] + value + lines[number][match.end():]
    path = work / "variants" / f"{name}_sp{index}_{value}.stick"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def drawn(stick):
    with open(CASES / "cell.toml", "rb") as handle:
        table = tomllib.load(handle)
    return layout.convert(stick, table)


def columns(drawing):
    """x of every position from the first, in um."""
    return [round(position.x - drawing.grid[0].x, 3) for position in drawing.grid]


def listing(path):
    stick = read(path, XNX2_PORTS)
    drawing = layout.Drawing(stick, {"name": stick.cell, "ports": XNX2_PORTS}).build()
    lines = []
    for item in drawing.boxes:
        where = f"{item.token.line}:{item.token.column}" if item.token else "-"
        lines.append(f"{item.layer} {item.x0:.3f} {item.y0:.3f} {item.x1:.3f} {item.y1:.3f} {item.net or '-'} {where}")
    for layer, text, x, y in drawing.labels:
        lines.append(f"{layer} {text} {x:.3f} {y:.3f}")
    return lines


@pytest.mark.parametrize("value, offsets, sites", [
    ("0.42", [0, 0.21, 0.42, 0.63, 0.84, 1.05, 1.26], 4),
    ("0.43", [0, 0.21, 0.425, 0.64, 0.85, 1.06, 1.27], 4),
    ("0.52", [0, 0.21, 0.47, 0.73, 0.94, 1.15, 1.36], 5),
    ("0.80", [0, 0.21, 0.61, 1.01, 1.22, 1.43, 1.64], 5),
])
def test_widened_slot_moves_later_columns(work, capsys, value, offsets, sites):
    stick = variant(work, "pitch_fingers", "sp", "0.42", value)
    assert columns(drawn(stick)) == offsets
    cell, report = converts(work, stick, capsys)
    assert report.endswith(f"{sites} sites, {sites * SITE:.2f} um x 2.72 um\n")
    assert spacing_faults(cell) == []

    # Content centred in the outline to within two grid steps, as the inverter case is
    diffs = boxes(cell, DIFF)
    left, right = min(item[0] for item in diffs), max(item[2] for item in diffs)
    assert abs(left - (sites * SITE - right)) <= 0.01 + EPS
    assert right - left + 2 * 0.135 > (sites - 1) * SITE


@pytest.mark.parametrize("value", ["0.42", "0.66", "0.80", "1.20"])
def test_widened_slot_keeps_diffusion_whole(work, capsys, value):
    stick = variant(work, "pitch_fingers", "sp", "0.42", value)
    cell, _ = converts(work, stick, capsys)
    diffs = boxes(cell, DIFF)
    assert len(diffs) == 2

    # VPWR and VGND contacts of slot 2 centred between columns 1 and 3
    drawing = drawn(stick)
    first, slot, third = (drawing.grid[index].x for index in (1, 2, 3))
    assert round(slot - first, 3) == round(third - slot, 3) == round(float(value) / 2, 3)
    contacts = [item for item in boxes(cell, LICON) if abs(centre(item)[0] - slot) < EPS and centre(item)[1] != 1.34]
    assert sorted(centre(item)[1] for item in contacts) == [0.445, 2.275]
    for item in contacts:
        assert any(inside((item[0] - 0.04, item[1] - 0.04), diff) and inside((item[2] + 0.04, item[3] + 0.04), diff)
                   for diff in diffs)


@pytest.mark.parametrize("value, pitch", [
    ("0.42", 0.48),
    ("0.45", 0.48),
    ("0.48", 0.48),
    ("0.49", 0.49),
    ("0.56", 0.56),
])
def test_width_step_takes_larger_pitch(work, capsys, value, pitch):
    stick = variant(work, "pitch_step", "sp", "0.42", value)
    offsets = columns(drawn(stick))
    assert offsets[3] - offsets[1] == pytest.approx(pitch, abs=EPS)
    assert offsets[5] - offsets[3] == pytest.approx(0.42, abs=EPS)
    cell, _ = converts(work, stick, capsys)
    assert spacing_faults(cell) == []


@pytest.mark.parametrize("name, index, value, column, message", [
    ("pitch_fingers", 1, "0.50", 11, "gate columns carry no slot pitch"),
    ("pitch_fingers", 0, "0.50",  6, "a slot pitch cannot sit at the cell edge"),
    ("pitch_fingers", 6, "0.50", 36, "a slot pitch cannot sit at the cell edge"),
    ("pitch_break",   2, "0.60", 16, "a break slot takes no slot pitch"),
    ("pitch_fingers", 2, "wide", 16, "slot pitch 'wide' is not a number"),
    ("pitch_fingers", 2, "nan",  16, "slot pitch 'nan' is not a number"),
    ("pitch_fingers", 2, "inf",  16, "slot pitch 'inf' is not a number"),
    ("pitch_fingers", 2, "0.41", 16, "slot pitch 0.41 um is under the minimum of 0.42 um"),
    ("pitch_fingers", 2, "-0.5", 16, "slot pitch -0.5 um is under the minimum of 0.42 um"),
    ("pitch_fingers", 2, "0.425", 16, "slot pitch 0.425 um is off the 0.01 um grid"),
    ("pitch_fingers", 2, "0.515", 16, "slot pitch 0.515 um is off the 0.01 um grid"),
])
def test_bad_slot_pitch_is_rejected(work, capsys, name, index, value, column, message):
    rejects(work, with_pitch(work, name, index, value), capsys, 6, column, message)


def test_second_sp_row_is_rejected(work, capsys):
    lines = (CASES / "pitch_fingers.stick").read_text().splitlines()
    lines.append("sp   .    .    .    .    .    .    .")
    stick = work / "second_sp.stick"
    stick.write_text("\n".join(lines) + "\n")
    rejects(work, stick, capsys, len(lines), 1, "second sp row")


def test_break_case_draws_without_pitch(work, capsys):
    cell, _ = converts(work, CASES / "pitch_break.stick", capsys)
    assert spacing_faults(cell) == []


# Contacts on neighbouring columns: 0.405 um between the top and middle
# tracks leaves the 0.33 um poly pads 0.075 um apart in y, so they need
# 0.21 um in x, and one track needs the 0.33 um li1 pads 0.17 um apart.
@pytest.mark.parametrize("name, line, message", [
    ("pads_top_middle",    11, "poly of B is {gap} um from poly of A (line 10, column 11); 0.21 um is needed"),
    ("pads_middle_bottom", 12, "poly of B is {gap} um from poly of A (line 11, column 11); 0.21 um is needed"),
    ("pads_split",         11, "poly of C is {gap} um from poly of A (line 10, column 11); 0.21 um is needed"),
])
def test_contacts_on_adjacent_tracks_need_048(work, capsys, name, line, message):
    for value, distance in (("0.42", "0.150"), ("0.47", "0.200")):
        rejects(work, variant(work, name, "sp", "0.42", value), capsys, line, 21, message.format(gap=distance))
    cell, _ = converts(work, variant(work, name, "sp", "0.42", "0.48"), capsys)
    assert spacing_faults(cell) == []


def test_contacts_on_one_track_need_050(work, capsys):
    message = "li1 of B is {gap} um from li1 of A (line 10, column 11); 0.17 um is needed"
    for value, distance in (("0.42", "0.090"), ("0.48", "0.150"), ("0.49", "0.160")):
        rejects(work, variant(work, "pads_one_track", "sp", "0.42", value), capsys, 10, 21,
                message.format(gap=distance))
    cell, _ = converts(work, variant(work, "pads_one_track", "sp", "0.42", "0.50"), capsys)
    assert spacing_faults(cell) == []
    pieces = slice_at(cell, LI1, 1.745)
    assert len(pieces) == 2
    assert gap(*pieces) == 0.17


def test_contacts_on_top_and_bottom_pass_at_default(work, capsys):
    cell, _ = converts(work, CASES / "pads_top_bottom.stick", capsys)
    assert spacing_faults(cell) == []


def test_stick_without_sp_row_draws_as_before():
    golden = [line for line in (CASES / "xnx2_boxes.txt").read_text().splitlines()
              if line and not line.startswith("#")]
    assert listing(CASES / "xnx2.stick") == golden


def test_sp_row_of_dots_draws_as_without(work):
    text = (CASES / "xnx2.stick").read_text()
    width = len(read(CASES / "xnx2.stick", XNX2_PORTS).p.tokens)
    stick = work / "xnx2_dots.stick"
    stick.write_text(text + "sp " + " .".join([""] * (width + 1)) + "\n")
    assert len(read(stick, XNX2_PORTS).pitch.tokens) == width
    assert listing(stick) == listing(CASES / "xnx2.stick")


# ----------------------------------------------------------------------------
# npc at the cell sides
# ----------------------------------------------------------------------------

NPC = (95, 20)


def test_npc_at_a_side_covers_the_kit_band(work, capsys):
    cell, _ = converts(work, CASES / "npc_sides.stick", capsys)
    width = boxes(cell, OUTLINE)[0][2]
    npc = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == NPC]
    for x0, x1 in ((0, 0.27), (width - 0.27, width)):
        band = gdstk.rectangle((x0, 0.975), (x1, 1.345))
        assert gdstk.boolean(band, npc, "not") == []

    # each contact keeps its own 0.10 um of npc
    for contact in (item for item in boxes(cell, LICON) if centre(item)[1] == 1.34):
        enclosure = gdstk.rectangle((contact[0] - 0.1, contact[1] - 0.1), (contact[2] + 0.1, contact[3] + 0.1))
        assert gdstk.boolean(enclosure, npc, "not") == []


def test_npc_away_from_the_sides_stays_put(work, capsys):
    cell, _ = converts(work, CASES / "pads_top_bottom.stick", capsys)
    width = boxes(cell, OUTLINE)[0][2]
    for item in boxes(cell, NPC):
        assert item[0] >= 0.27 - EPS and item[2] <= width - 0.27 + EPS


# ----------------------------------------------------------------------------
# Dead metal
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, line, column, layer, net", [
    ("dead_met1",       8, 11, "met1", "Y"),
    ("li_stub",         10, 21, "li1",  "m"),
    ("dead_pad_bridge", 8, 16, "met1", "Y"),
])
def test_metal_that_joins_nothing_is_rejected(work, capsys, name, line, column, layer, net):
    rejects(work, CASES / f"{name}.stick", capsys, line, column,
            f"{layer} of {net} joins nothing: it lies on no path between two contacts of {net}")


def test_pin_li1_is_kept_as_landing_room(work, capsys):
    converts(work, CASES / "pin_stub.stick", capsys)


def graph(*edges, order=1):
    links = {}
    for a, b in edges[::order]:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    return dict(sorted(links.items(), reverse=order < 0))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("edges, start, contacts, expected", [
    ([("c1", "a"), ("a", "c2")],                                         "a",  ["c1", "c2"], True),
    ([("c1", "a")],                                                      "a",  ["c1"],       False),
    ([("c1", "a"), ("a", "b")],                                          "b",  ["c1"],       False),
    ([("c", "x"), ("c", "y"), ("x", "s"), ("y", "s")],                   "s",  ["c"],        False),
    ([("c1", "x"), ("c2", "y"), ("x", "s"), ("y", "s")],                 "s",  ["c1", "c2"], True),
    ([("c1", "h"), ("h", "r1"), ("r1", "r2"), ("r2", "h")],              "r1", ["c1"],       False),
    ([("c1", "h"), ("h", "r1"), ("r1", "r2"), ("r2", "h"), ("h", "c2")], "r1", ["c1", "c2"], False),
    ([("c1", "h"), ("h", "r1"), ("r1", "r2"), ("r2", "c2")],             "r1", ["c1", "c2"], True),
    ([("c1", "x"), ("x", "s"), ("s", "y"), ("y", "x")],                  "s",  ["c1", "y"],  True),
])
def test_two_ways(edges, start, contacts, expected, order):
    links = graph(*edges, order=order)
    assert layout.two_ways(links, start, set(contacts[::order])) is expected
