# ----------------------------------------------------------------------------
# test_lef.py: LEF abstract writer tests
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from boxa import lef
from boxa.cell import load

ROOT  = Path(__file__).resolve().parents[1]
CASE  = ROOT / "tests" / "cases" / "boxa_case_1" / "cell.toml"
WIDTH = 2.76


# ----------------------------------------------------------------------------
# Layout of the test cell
# ----------------------------------------------------------------------------

PINS = {
    "A": [[(0.085, 0.995), (0.415, 0.995), (0.415, 1.615), (0.085, 1.615)]],
    "B": [[(0.585, 0.995), (1.000, 0.995), (1.000, 1.275), (0.755, 1.275),
           (0.755, 1.615), (0.585, 1.615)]],
    "C": [[(1.170, 0.995), (1.500, 0.995), (1.500, 1.615), (1.170, 1.615)]],
    "X": [[(1.670, 0.350), (1.940, 0.350), (1.940, 2.300), (1.670, 2.300)],
          [(1.670, 1.900), (2.200, 1.900), (2.200, 2.300), (1.670, 2.300)]],
    "Y": [[(2.370, 0.350), (2.675, 0.350), (2.675, 2.300), (2.370, 2.300)]],
}

POINTS = {"A": (0.25, 1.30), "B": (0.67, 1.50), "C": (1.33, 1.30),
          "X": (1.80, 1.00), "Y": (2.50, 1.20)}

STRAP = (0.300, 0.800, 2.500, 1.100)

# Rail cuts at the kit's pitch
RAIL_CUTS = [(0.145 + 0.46 * step, bottom, 0.315 + 0.46 * step, bottom + 0.17)
             for step in range(6) for bottom in (-0.085, 2.635)]

# Met1 wires and cuts of the connectivity cases
X_WIRE   = (1.640, 0.380, 1.970, 0.610)
X_CUT    = (1.720, 0.410, 1.890, 0.580)
NET_WIRE = (0.100, 1.740, 0.600, 2.000)
NET_CUT  = (0.200, 1.785, 0.370, 1.955)
C_WIRE   = (1.200, 1.500, 1.470, 2.000)
C_CUT    = (1.250, 1.200, 1.420, 1.370)
C_FAR    = (1.250, 1.785, 1.420, 1.955)


def build_layout(path, outline=True, drop=(), moved=None, extra=(), metal=(), cuts=()):
    cell = gdstk.Cell("boxa_case_1")

    # Boundary, rails and wells
    if outline:
        cell.add(gdstk.rectangle((0, 0), (WIDTH, 2.72), layer=235, datatype=4))
    cell.add(gdstk.rectangle((0, -0.24), (WIDTH, 0.24), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0, 2.48), (WIDTH, 2.96), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0, -0.085), (WIDTH, 0.085), layer=67, datatype=20))
    cell.add(gdstk.rectangle((0, 2.635), (WIDTH, 2.805), layer=67, datatype=20))
    cell.add(gdstk.rectangle((-0.19, 1.305), (WIDTH + 0.19, 2.91), layer=64, datatype=20))
    cell.add(gdstk.rectangle((0, -0.19), (WIDTH, 1.015), layer=93, datatype=44))
    cell.add(gdstk.rectangle((0.145, -0.085), (0.315, 0.085), layer=122, datatype=16))
    cell.add(gdstk.rectangle((0, 0), (WIDTH, 2.72), layer=81, datatype=4))

    # Signal pins, an internal wire and a met1 strap
    for points in PINS.values():
        for outline_points in points:
            cell.add(gdstk.Polygon(outline_points, layer=67, datatype=20))
            cell.add(gdstk.Polygon(outline_points, layer=67, datatype=16))
    cell.add(gdstk.rectangle((0.085, 1.785), (1.500, 1.955), layer=67, datatype=20))
    cell.add(gdstk.rectangle(STRAP[:2], STRAP[2:], layer=68, datatype=20))
    for left, bottom, right, top in metal:
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=68, datatype=20))

    # Cuts
    for left, bottom, right, top in RAIL_CUTS + list(cuts):
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=67, datatype=44))

    # Labels
    labels = [(name, point, 67, 5) for name, point in POINTS.items()]
    labels += [("VPWR", (0.23, 2.72), 68, 5), ("VGND", (0.23, 0.0), 68, 5),
               ("VPB", (0.23, 2.72), 64, 5), ("VNB", (0.23, 0.0), 64, 59),
               ("case_1", (0.0, 0.0), 83, 44)]
    for text, point, layer, texttype in labels:
        if text in drop:
            continue
        if moved and text in moved:
            point = moved[text]
        cell.add(gdstk.Label(text, point, layer=layer, texttype=texttype))
    for text, point, layer, texttype in extra:
        cell.add(gdstk.Label(text, point, layer=layer, texttype=texttype))

    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------

def read_lef(text):
    macro = {"name": None, "size": None, "symmetry": None, "site": None,
             "pins": {}, "obs": {}}
    pin = None
    layers = None
    for line in text.splitlines():
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "MACRO":
            macro["name"] = words[1]
        elif keyword == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif keyword == "SYMMETRY":
            macro["symmetry"] = words[1:]
        elif keyword == "SITE":
            macro["site"] = words[1]
        elif keyword == "PIN":
            pin = {"layers": {}}
            macro["pins"][words[1]] = pin
            layers = pin["layers"]
        elif keyword in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[keyword.lower()] = words[1]
        elif keyword == "OBS":
            pin = None
            layers = macro["obs"]
        elif keyword == "LAYER":
            layer = layers.setdefault(words[1], [])
        elif keyword == "RECT":
            layer.append(tuple(float(word) for word in words[1:5]))
        elif keyword == "END" and len(words) == 2 and pin is not None:
            pin = None
    return macro


def area(rectangles):
    return sum((right - left) * (top - bottom) for left, bottom, right, top in rectangles)


def overlapping(rectangles):
    for index, first in enumerate(rectangles):
        for second in rectangles[index + 1:]:
            if (min(first[2], second[2]) > max(first[0], second[0])
                    and min(first[3], second[3]) > max(first[1], second[1])):
                return True
    return False


def write(tmp_path, gds, table=CASE, name="boxa_case_1"):
    out = tmp_path / "out" / f"{name}.lef"
    code = lef.main([name, "--gds", str(gds), "--table", str(table), "--out", str(out)])
    return code, out


def wired(tmp_path, metal=(), cuts=()):
    gds = build_layout(tmp_path / "boxa_case_1.gds", metal=metal, cuts=cuts)
    code, out = write(tmp_path, gds)
    assert code == 0
    return read_lef(out.read_text())


def claimed(macro, rectangle):
    return [name for name, pin in macro["pins"].items()
            if rectangle in pin["layers"].get("met1", [])]


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    if not folder.is_dir():
        pytest.fail(f"{folder} is missing")
    return folder


@pytest.fixture
def abstract(tmp_path):
    gds = build_layout(tmp_path / "boxa_case_1.gds")
    code, out = write(tmp_path, gds)
    assert code == 0
    return out.read_text()


# ----------------------------------------------------------------------------
# Abstract contents
# ----------------------------------------------------------------------------

def test_header_names_generator(abstract):
    first = abstract.splitlines()[0]
    assert first.startswith("#")
    assert "boxa.lef" in first and "layout" in first
    assert "not edit" in abstract.splitlines()[1].lower()


def test_macro_header(abstract):
    macro = read_lef(abstract)
    assert macro["name"] == "boxa_case_1"
    assert macro["size"] == (WIDTH, 2.72)
    assert macro["symmetry"] == ["X", "Y"]
    assert macro["site"] == "unithd"
    for line in ("  CLASS CORE ;", "  FOREIGN boxa_case_1 ;", "  ORIGIN 0.000 0.000 ;",
                 "  SIZE 2.760 BY 2.720 ;"):
        assert line in abstract.splitlines()


def test_pin_order_is_cell_table_order(abstract):
    assert list(read_lef(abstract)["pins"]) == list(load(CASE).ports)


def test_pin_direction_and_use(abstract):
    pins = read_lef(abstract)["pins"]
    for name in ("A", "B", "C"):
        assert (pins[name]["direction"], pins[name]["use"]) == ("INPUT", "SIGNAL")
    for name in ("X", "Y"):
        assert (pins[name]["direction"], pins[name]["use"]) == ("OUTPUT", "SIGNAL")
    for name, use in (("VPWR", "POWER"), ("VGND", "GROUND"), ("VPB", "POWER"), ("VNB", "GROUND")):
        assert (pins[name]["direction"], pins[name]["use"]) == ("INOUT", use)
    assert "shape" not in pins["A"]


def test_rails_are_abutment_pins_on_met1(abstract):
    pins = read_lef(abstract)["pins"]
    assert pins["VGND"]["shape"] == "ABUTMENT"
    assert pins["VPWR"]["shape"] == "ABUTMENT"
    assert pins["VGND"]["layers"] == {"met1": [(0.0, -0.24, WIDTH, 0.24)]}
    assert pins["VPWR"]["layers"] == {"met1": [(0.0, 2.48, WIDTH, 2.96)]}


def test_wells_written_as_kit_does(abstract):
    pins = read_lef(abstract)["pins"]
    assert pins["VPB"]["layers"] == {"nwell": [(-0.19, 1.305, 2.95, 2.91)]}
    assert pins["VNB"]["layers"] == {"pwell": [(0.0, 0.0, WIDTH, 1.015)]}
    assert "shape" not in pins["VPB"] and "shape" not in pins["VNB"]


def test_signal_pins_cover_their_li1(abstract):
    pins = read_lef(abstract)["pins"]
    for name, polygons in PINS.items():
        rectangles = pins[name]["layers"]["li1"]
        assert list(pins[name]["layers"]) == ["li1"]
        assert not overlapping(rectangles)
        merged = gdstk.boolean([gdstk.Polygon(points) for points in polygons], [], "or")
        assert area(rectangles) == pytest.approx(sum(polygon.area() for polygon in merged))
    assert sorted(pins["B"]["layers"]["li1"]) == [(0.585, 0.995, 1.0, 1.275),
                                                  (0.585, 1.275, 0.755, 1.615)]


def test_met1_strap_is_obstruction_not_pin(abstract):
    macro = read_lef(abstract)
    assert STRAP in macro["obs"]["met1"]
    for name, pin in macro["pins"].items():
        assert STRAP not in pin["layers"].get("met1", []), name
    assert len(macro["obs"]["met1"]) == 1


def test_unlabelled_li1_is_obstruction(abstract):
    obstruction = read_lef(abstract)["obs"]["li1"]
    assert (0.085, 1.785, 1.5, 1.955) in obstruction
    assert (0.0, -0.085, WIDTH, 0.085) in obstruction
    assert (0.0, 2.635, WIDTH, 2.805) in obstruction
    assert len(obstruction) == 3


# ----------------------------------------------------------------------------
# Pin nets through mcon
# ----------------------------------------------------------------------------

def test_pin_takes_met1_of_its_net(tmp_path):
    macro = wired(tmp_path, metal=[X_WIRE], cuts=[X_CUT])
    assert macro["pins"]["X"]["layers"]["met1"] == [X_WIRE]
    assert X_WIRE not in macro["obs"]["met1"]
    assert claimed(macro, X_WIRE) == ["X"]
    assert list(macro["pins"]["X"]["layers"]) == ["li1", "met1"]
    assert "shape" not in macro["pins"]["X"]


def test_met1_of_another_net_stays_obstruction(tmp_path):
    macro = wired(tmp_path, metal=[X_WIRE, NET_WIRE], cuts=[X_CUT, NET_CUT])
    assert NET_WIRE in macro["obs"]["met1"]
    assert claimed(macro, NET_WIRE) == []
    assert (0.085, 1.785, 1.5, 1.955) in macro["obs"]["li1"]
    assert sorted(macro["obs"]["met1"]) == sorted([NET_WIRE, STRAP])


def test_met1_over_pin_without_shared_cut_is_not_claimed(tmp_path):
    # C_WIRE lies on pin C's li1, C has a cut and C_WIRE has a cut, but no cut is under both
    macro = wired(tmp_path, metal=[C_WIRE], cuts=[C_CUT, C_FAR])
    assert claimed(macro, C_WIRE) == []
    assert C_WIRE in macro["obs"]["met1"]
    assert list(macro["pins"]["C"]["layers"]) == ["li1"]


@pytest.mark.parametrize("left, joined", [(2.610, False), (2.605, True)])
def test_cut_must_overlap_met1(tmp_path, left, joined):
    wire = (left, 1.300, 2.740, 1.700)
    macro = wired(tmp_path, metal=[wire], cuts=[(2.440, 1.400, 2.610, 1.570)])
    assert claimed(macro, wire) == (["Y"] if joined else [])
    assert (wire in macro["obs"]["met1"]) is not joined


def test_every_cut_is_mcon_obstruction(tmp_path):
    cuts = [X_CUT, NET_CUT, C_CUT, C_FAR]
    gds = build_layout(tmp_path / "boxa_case_1.gds", metal=[X_WIRE, NET_WIRE, C_WIRE], cuts=cuts)
    code, out = write(tmp_path, gds)
    assert code == 0
    macro = read_lef(out.read_text())

    cell = gdstk.read_gds(str(gds)).cells[0]
    drawn = [tuple(round(value, 3) for value in (*low, *high))
             for low, high in (polygon.bounding_box()
                               for polygon in cell.get_polygons(layer=67, datatype=44))]
    assert len(drawn) == len(RAIL_CUTS) + len(cuts)
    assert sorted(macro["obs"]["mcon"]) == sorted(drawn)
    for name, pin in macro["pins"].items():
        assert "mcon" not in pin["layers"], name


def test_rails_keep_met1_alone_with_cuts(tmp_path):
    macro = wired(tmp_path)
    assert macro["pins"]["VGND"]["layers"] == {"met1": [(0.0, -0.24, WIDTH, 0.24)]}
    assert macro["pins"]["VPWR"]["layers"] == {"met1": [(0.0, 2.48, WIDTH, 2.96)]}
    assert (0.0, -0.085, WIDTH, 0.085) in macro["obs"]["li1"]
    assert (0.0, 2.635, WIDTH, 2.805) in macro["obs"]["li1"]


def test_keyhole_polygon_decomposes_exactly():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (1, 1)), gdstk.rectangle((0.3, 0.3), (0.6, 0.7)),
                         "not")
    assert len(ring) == 1
    points = [(lef.nanometres(x), lef.nanometres(y)) for x, y in ring[0].points]
    rectangles = lef.merge(lef.polygon_rectangles(points))
    assert area(rectangles) == 1000 * 1000 - 300 * 400
    assert not overlapping(rectangles)
    assert len(lef.components(rectangles)) == 1


def test_rebuild_is_identical(tmp_path, abstract):
    gds = build_layout(tmp_path / "again.gds")
    code, out = write(tmp_path, gds)
    assert code == 0
    assert out.read_text() == abstract


def test_command_line_dispatch(tmp_path):
    gds = build_layout(tmp_path / "boxa_case_1.gds")
    out = tmp_path / "boxa_case_1.lef"
    result = subprocess.run([sys.executable, "-m", "boxa", "lef", "boxa_case_1", "--gds", str(gds),
                             "--table", str(CASE), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.is_file()


# ----------------------------------------------------------------------------
# Readers and the kit
# ----------------------------------------------------------------------------

def test_openroad_reads_abstract(tmp_path, abstract):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    technology = kit_folder() / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not technology.is_file():
        pytest.fail(f"{technology} is missing")
    (tmp_path / "case.lef").write_text(abstract)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {technology}\n"
        f"read_lef {tmp_path / 'case.lef'}\n"
        "set master [[ord::get_db] findMaster boxa_case_1]\n"
        "foreach term [$master getMTerms] { puts \"term [$term getName]\" }\n"
        "puts \"size [$master getWidth] [$master getHeight]\"\n"
        "exit\n")
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    terms = re.findall(r"^term (\S+)", output, re.M)
    assert terms == list(load(CASE).ports)
    assert "size 2760 2720" in output


def test_matches_kit_abstract_of_xor2_1(tmp_path):
    kit = kit_folder()
    name = "sky130_fd_sc_hd__xor2_1"
    library = gdstk.read_gds(str(kit / "gds" / "sky130_fd_sc_hd.gds"), unit=1e-6)
    source = {cell.name: cell for cell in library.cells}[name]

    # The kit's GDS carries neither prBoundary nor drawn met1 rails, so both are added
    cell = gdstk.Cell(name)
    cell.add(*[polygon.copy() for polygon in source.polygons])
    cell.add(*[label.copy() for label in source.labels])
    cell.add(gdstk.rectangle((0, 0), (3.22, 2.72), layer=235, datatype=4))
    cell.add(gdstk.rectangle((0, -0.24), (3.22, 0.24), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0, 2.48), (3.22, 2.96), layer=68, datatype=20))
    layout = gdstk.Library()
    layout.add(cell)
    layout.write_gds(str(tmp_path / "xor2.gds"))

    table = tmp_path / "cell.toml"
    table.write_text(CASE.read_text()
                     .replace('"boxa_case_1"', f'"{name}"')
                     .replace('"C", "A", "B"', '"A", "B"')
                     .replace('"Y", "X"', '"X"')
                     .replace('[pin.C]\ndirection = "input"\n', "")
                     .replace('[pin.Y]\ndirection = "output"\nfunction  = "!(A | C) | B & !C"\n', "")
                     .replace('"A & B ^ C"', '"A ^ B"'))
    out = tmp_path / "xor2.lef"
    assert lef.main([name, "--gds", str(tmp_path / "xor2.gds"), "--table", str(table),
                     "--out", str(out)]) == 0

    text = (kit / "lef" / "sky130_fd_sc_hd.lef").read_text()
    block = re.search(rf"^MACRO {name}$.*?^END {name}$", text, re.M | re.S)
    expected = read_lef(block.group(0))
    produced = read_lef(out.read_text())
    assert list(produced["pins"]) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    for pin in ("A", "B", "X"):
        assert sorted(produced["pins"][pin]["layers"]["li1"]) == \
            sorted(expected["pins"][pin]["layers"]["li1"])
    for pin in ("VGND", "VPWR", "VPB"):
        assert produced["pins"][pin]["layers"] == expected["pins"][pin]["layers"]
    assert sorted(produced["obs"]["li1"]) == sorted(expected["obs"]["li1"])
    assert produced["size"] == expected["size"]


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def failing(tmp_path, capsys, gds, named):
    code, out = write(tmp_path, gds)
    message = capsys.readouterr().err
    assert code != 0
    assert str(named) in message
    assert not out.exists()
    return message


def test_missing_gds(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    assert "no such layout" in failing(tmp_path, capsys, gds, gds)


def test_garbled_gds(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n" * 20)
    assert "cannot be read as GDS" in failing(tmp_path, capsys, gds, gds)


def test_slanted_cut(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds")
    library = gdstk.read_gds(str(gds))
    library.cells[0].add(gdstk.Polygon([(1.72, 0.41), (1.89, 0.41), (1.80, 0.58)],
                                       layer=67, datatype=44))
    library.write_gds(str(gds))
    message = failing(tmp_path, capsys, gds, gds)
    assert "67/44" in message and "not Manhattan" in message


def test_signal_pins_joined_through_met1(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds", metal=[(0.100, 1.300, 0.770, 1.600)],
                       cuts=[(0.170, 1.350, 0.340, 1.520), (0.585, 1.350, 0.755, 1.520)])
    assert "ports A and B share" in failing(tmp_path, capsys, gds, gds)


def test_signal_pin_joined_to_rail(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds", metal=[(1.640, 0.0, 1.970, 0.610)],
                       cuts=[X_CUT])
    assert "ports VGND and X share the met1 shape" in failing(tmp_path, capsys, gds, gds)


def test_missing_outline(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds", outline=False)
    assert "outline" in failing(tmp_path, capsys, gds, gds)


def test_label_without_li1(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds", moved={"A": (0.25, 2.2)})
    message = failing(tmp_path, capsys, gds, gds)
    assert re.search(r"label A .*no li1 under it", message)


def test_port_without_label(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds", drop={"C"})
    message = failing(tmp_path, capsys, gds, gds)
    assert "port C" in message and "no label" in message


def test_label_naming_no_port(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds", extra=[("Q", (0.5, 1.85), 67, 5)])
    message = failing(tmp_path, capsys, gds, gds)
    assert "label Q" in message and "names no port" in message


def test_cell_table_error_names_table(tmp_path, capsys):
    gds = build_layout(tmp_path / "boxa_case_1.gds")
    table = ROOT / "tests" / "cases" / "tables" / "missing_pin.toml"
    code, out = write(tmp_path, gds, table)
    assert code != 0
    assert str(table) in capsys.readouterr().err
    assert not out.exists()
