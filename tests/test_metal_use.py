# ----------------------------------------------------------------------------
# test_metal_use.py: met1 share and blocked met1 tracks
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import gdstk
import pytest

from boxa import metal_use, platform

CASES    = Path(__file__).resolve().parent / "cases" / "metal_use"
PLATFORM = CASES / "platforms" / "sky130hd"
TECH_LEF = Path("lef", "sky130_fd_sc_hd.tlef")
RULES    = metal_use.Rules(offset=170, pitch=340, width=140, spacing=140)
WIDTH    = 2.76
HEIGHT   = 2.72
TRACKS   = (0.51, 0.85, 1.19, 1.53, 1.87, 2.21)


def write_cell(path, rectangles, name="boxa_case_1", outline=(235, 4), width=WIDTH, polygons=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    if outline is not None:
        cell.add(gdstk.rectangle((0, 0), (width, HEIGHT), layer=outline[0], datatype=outline[1]))
    cell.add(gdstk.rectangle((0, -0.24), (width, 0.24), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0, 2.48), (width, 2.96), layer=68, datatype=20))
    for left, bottom, right, top in rectangles:
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=68, datatype=20))
    for points in polygons:
        cell.add(gdstk.Polygon(points, layer=68, datatype=20))
    library.write_gds(str(path))
    return path


def use(tmp_path, rectangles, **options):
    return metal_use.measure(write_cell(tmp_path / "case.gds", rectangles, **options), "boxa_case_1", rules=RULES)


def lengths(result):
    return [round(length, 3) for _, length in result.blocked]


# ----------------------------------------------------------------------------
# Blocked tracks
# ----------------------------------------------------------------------------

def test_six_tracks_between_the_rails(tmp_path):
    assert use(tmp_path, []).heights == TRACKS
    assert lengths(use(tmp_path, [])) == [0] * 6


def test_strap_on_a_track_blocks_that_track_only(tmp_path):
    result = use(tmp_path, [(1.0, 0.735, 2.0, 0.965)])
    assert lengths(result) == [0, 1.28, 0, 0, 0, 0]


def test_strap_on_a_li1_track_blocks_two_tracks(tmp_path):
    result = use(tmp_path, [(0.5, 1.225, 2.0, 1.455)])
    assert lengths(result) == [0, 0, 1.78, 1.78, 0, 0]


@pytest.mark.parametrize("bottom, blocks", [(1.401, False), (1.400, False), (1.399, True)])
def test_clearance_above_a_track(tmp_path, bottom, blocks):
    result = use(tmp_path, [(1.0, bottom, 1.5, bottom + 0.14)])
    assert (result.blocked[2][1] > 0) == blocks
    assert lengths(result)[2] == (0.78 if blocks else 0)


@pytest.mark.parametrize("top, blocks", [(0.979, False), (0.980, False), (0.981, True)])
def test_clearance_below_a_track(tmp_path, top, blocks):
    result = use(tmp_path, [(1.0, top - 0.14, 1.5, top)])
    assert lengths(result)[2] == (0.78 if blocks else 0)


def test_blocked_length_is_clipped_to_the_cell(tmp_path):
    result = use(tmp_path, [(0.0, 1.12, 0.3, 1.26), (2.5, 1.12, 2.76, 1.26)])
    assert lengths(result)[2] == pytest.approx(0.44 + 0.40)


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_reaches_are_counted_once_in_either_order(tmp_path, order):
    straps = [(1.0, 1.12, 1.5, 1.26), (1.7, 1.12, 2.0, 1.26), (1.1, 1.15, 1.2, 1.2)]
    result = use(tmp_path, straps[::order])
    assert lengths(result)[2] == 1.28


def test_percent_of_the_width(tmp_path):
    result = use(tmp_path, [(1.0, 0.735, 2.0, 0.965)])
    assert result.percent(0.85) == pytest.approx(100 * 1.28 / WIDTH)
    with pytest.raises(metal_use.MetalUseError, match="no met1 track at 0.7"):
        result.percent(0.7)


@pytest.mark.parametrize("offset, first", [(241, 241), (240, 580)])
def test_lowest_track_just_inside_and_past_the_rail(tmp_path, offset, first):
    drawing = metal_use.read(write_cell(tmp_path / "case.gds", []), "boxa_case_1")
    assert metal_use.tracks(drawing, metal_use.Rules(offset, 340, 140, 140))[0] == first


@pytest.mark.parametrize("offset, found", [(139, [2479]), (140, [])])
def test_highest_track_just_inside_and_past_the_rail(tmp_path, offset, found):
    drawing = metal_use.read(write_cell(tmp_path / "case.gds", []), "boxa_case_1")
    assert metal_use.tracks(drawing, metal_use.Rules(offset, 2340, 140, 140)) == found


def test_tracks_agree_with_the_platform_reader(tmp_path):
    drawing = metal_use.read(write_cell(tmp_path / "case.gds", []), "boxa_case_1")
    heights = platform.row_track_heights(HEIGHT, path=PLATFORM / "make_tracks.tcl")
    assert metal_use.tracks(drawing, metal_use.platform_rules(PLATFORM)) == [round(1000 * y) for y in heights]


def test_cell_without_tracks_fails(tmp_path):
    path = write_cell(tmp_path / "case.gds", [])
    with pytest.raises(metal_use.MetalUseError, match="no met1 track between its rails"):
        metal_use.measure(path, "boxa_case_1", rules=metal_use.Rules(140, 2340, 140, 140))


# ----------------------------------------------------------------------------
# Share
# ----------------------------------------------------------------------------

def test_share_of_a_rectangle(tmp_path):
    result = use(tmp_path, [(1.0, 1.0, 2.0, 1.56)])
    assert result.share == pytest.approx(0.56 / (WIDTH * 2.24))


def test_share_counts_overlaps_once_and_only_between_the_rails(tmp_path):
    result = use(tmp_path, [(1.0, 1.0, 2.0, 1.56), (1.5, 1.0, 2.0, 1.56), (0.0, 0.1, 0.5, 0.5),
                            (2.0, 2.3, 2.5, 2.8)])
    covered = 0.56 + 0.5 * 0.26 + 0.5 * 0.18
    assert result.share == pytest.approx(covered / (WIDTH * 2.24))


def test_rails_alone_cover_nothing(tmp_path):
    assert use(tmp_path, []).share == 0


# ----------------------------------------------------------------------------
# Faulty layout
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(metal_use.MetalUseError, match="no such GDS"):
        metal_use.measure(tmp_path / "absent.gds", "boxa_case_1", rules=RULES)


@pytest.mark.parametrize("cut", [0, 100, None])
def test_garbled_gds_fails(tmp_path, cut):
    good = write_cell(tmp_path / "good.gds", [(1.0, 0.735, 2.0, 0.965)]).read_bytes()
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a stream file\n" if cut is None else good[:cut])
    with pytest.raises(metal_use.MetalUseError, match="cannot be read as GDS"):
        metal_use.measure(bad, "boxa_case_1", rules=RULES)


def test_missing_cell_fails(tmp_path):
    path = write_cell(tmp_path / "case.gds", [], name="boxa_case_2")
    with pytest.raises(metal_use.MetalUseError, match="holds no cell named boxa_case_1"):
        metal_use.measure(path, "boxa_case_1", rules=RULES)


def test_missing_outline_fails(tmp_path):
    path = write_cell(tmp_path / "case.gds", [], outline=None)
    with pytest.raises(metal_use.MetalUseError, match="no outline on 235/4"):
        metal_use.measure(path, "boxa_case_1", rules=RULES)


def test_outline_on_another_layer_fails(tmp_path):
    path = write_cell(tmp_path / "case.gds", [], outline=(81, 4))
    with pytest.raises(metal_use.MetalUseError, match="no outline on 235/4"):
        metal_use.measure(path, "boxa_case_1", rules=RULES)
    assert metal_use.measure(path, "boxa_case_1", metal_use.STANDARD_CELL, RULES).width == WIDTH


def test_outline_off_the_origin_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("boxa_case_1")
    cell.add(gdstk.rectangle((0.46, 0), (WIDTH, HEIGHT), layer=235, datatype=4))
    library.write_gds(str(tmp_path / "case.gds"))
    with pytest.raises(metal_use.MetalUseError, match="starts at \\(0.46, 0\\)"):
        metal_use.measure(tmp_path / "case.gds", "boxa_case_1", rules=RULES)


def test_non_manhattan_met1_fails(tmp_path):
    slanted = [(1.0, 1.0), (1.5, 1.0), (1.6, 1.2), (1.0, 1.2)]
    path = write_cell(tmp_path / "case.gds", [], polygons=[slanted])
    with pytest.raises(metal_use.MetalUseError, match="not Manhattan"):
        metal_use.measure(path, "boxa_case_1", rules=RULES)


def test_l_shaped_met1_is_read_whole(tmp_path):
    corner = [(1.0, 1.12), (2.0, 1.12), (2.0, 1.80), (1.8, 1.80), (1.8, 1.26), (1.0, 1.26)]
    path = write_cell(tmp_path / "case.gds", [], polygons=[corner])
    result = metal_use.measure(path, "boxa_case_1", rules=RULES)
    assert lengths(result) == [0, 0, 1.28, 0.48, 0.48, 0]


# ----------------------------------------------------------------------------
# Platform rules
# ----------------------------------------------------------------------------

def test_rules_of_the_case_platform():
    assert metal_use.platform_rules(PLATFORM) == RULES


def copy_platform(tmp_path, tracks=None, lef=None):
    folder = tmp_path / "sky130hd"
    (folder / "lef").mkdir(parents=True)
    text = (PLATFORM / "make_tracks.tcl").read_text()
    (folder / "make_tracks.tcl").write_text(tracks(text) if tracks else text)
    text = (PLATFORM / TECH_LEF).read_text()
    (folder / TECH_LEF).write_text(lef(text) if lef else text)
    return folder


@pytest.mark.parametrize("plain, table", [("0.12", "0.14"), ("0.14", "0.12")])
def test_spacing_is_the_least_of_plain_and_table_in_either_order(tmp_path, plain, table):
    folder = copy_platform(tmp_path, lef=lambda text: text.replace("# SPACING 0.10", f"SPACING {plain}")
                           .replace("WIDTH 0 0.14", f"WIDTH 0 {table}"))
    assert metal_use.platform_rules(folder).spacing == 120


MET1_Y = "-y_offset 0.17 -y_pitch 0.34\nmake_tracks met2"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("make_tracks met1", "make_tracks metal1"), "no make_tracks line for met1"),
    (lambda text: text + "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34\n",
     "second make_tracks line for met1"),
    (lambda text: text.replace(MET1_Y, "-y_pitch 0.34\nmake_tracks met2"), "not a make_tracks line"),
    (lambda text: text.replace("-x_pitch 0.34 -y_offset 0.17", "-x_pitch 0.34 -y_offset ab"), "not a number"),
    (lambda text: text.replace(MET1_Y, "-y_offset 0.17 -y_pitch 0\nmake_tracks met2"), "not positive"),
])
def test_garbled_track_script_fails(tmp_path, change, message):
    folder = copy_platform(tmp_path, tracks=change)
    with pytest.raises(metal_use.MetalUseError, match=message):
        metal_use.platform_rules(folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("LAYER met1", "LAYER metal1"), "no LAYER met1"),
    (lambda text: text.replace("  WIDTH 0.14 ;\n", ""), "has no WIDTH"),
    (lambda text: text.replace("WIDTH 0.14 ;", "WIDTH 0.14x ;"), "not a number"),
    (lambda text: text.replace("SPACINGTABLE", "# SPACINGTABLE").replace("     PARALLEL", "#").replace(
        "     WIDTH 0 0.14\n     WIDTH 3 0.28 ;", ""), "neither SPACING nor SPACINGTABLE"),
])
def test_garbled_technology_lef_fails(tmp_path, change, message):
    folder = copy_platform(tmp_path, lef=change)
    with pytest.raises(metal_use.MetalUseError, match=message):
        metal_use.platform_rules(folder)


def test_missing_platform_files_fail(tmp_path, monkeypatch):
    with pytest.raises(metal_use.MetalUseError, match="make_tracks.tcl: no such file"):
        metal_use.platform_rules(tmp_path)
    folder = copy_platform(tmp_path)
    (folder / TECH_LEF).unlink()
    with pytest.raises(metal_use.MetalUseError, match="tlef: no such file"):
        metal_use.platform_rules(folder)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(metal_use.MetalUseError, match="FLOW_HOME is not set"):
        metal_use.platform_rules()


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def require(name):
    if not os.environ.get(name):
        pytest.fail(f"{name} is not set")


def test_platform_rules():
    require("FLOW_HOME")
    assert metal_use.platform_rules() == RULES


def test_kit_fa_1():
    require("FLOW_HOME")
    require("PDK_ROOT")
    result = metal_use.measure_kit("sky130_fd_sc_hd__fa_1")
    assert result.width == pytest.approx(7.36)
    assert round(100 * result.share) == 13
    assert result.heights == TRACKS
    free = [height for height, length in result.blocked if length == 0]
    assert free == [0.51, 1.87, 2.21]


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1"])
def test_kit_cells_without_met1(cell):
    require("FLOW_HOME")
    require("PDK_ROOT")
    result = metal_use.measure_kit(cell)
    assert result.share == 0
    assert lengths(result) == [0] * 6


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_prints_every_track(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(CASES))
    gds = write_cell(tmp_path / "case.gds", [(0.0, 0.735, WIDTH, 0.965)])
    assert metal_use.main(["boxa_case_1", "--gds", str(gds)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"boxa_case_1: width {WIDTH:.2f} um, met1 share {100 * 0.23 / 2.24:.1f} %"
    assert [line.split()[1] for line in lines[1:]] == [f"{height:.2f}" for height in TRACKS]


def test_command_on_a_missing_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(CASES))
    assert metal_use.main(["boxa_case_1", "--gds", str(tmp_path / "absent.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().err
