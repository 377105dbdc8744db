# ----------------------------------------------------------------------------
# test_route.py: wiring search of tools/route.py
# ----------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "route"
CELL  = "boxa_case_inv"

sys.path.insert(0, str(ROOT / "tools"))

import route  # noqa: E402
from boxa.layout import convert, load_table  # noqa: E402
from boxa.stick import read  # noqa: E402


@pytest.fixture
def work(tmp_path, monkeypatch):
    table = tmp_path / "cells" / CELL / "cell.toml"
    table.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "stick" / "cell.toml", table)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def wiring(path):
    """Entries of the li and m1 rows, row by row."""
    stick = read(path, load_table(CELL)["ports"])
    return [[token.text for token in row.tokens] for row in stick.tracks + stick.metal]


def pieces(drawing, net):
    """Connected li1, met1 and contact pieces of one net, joined through mcons and strips."""
    from boxa.geometry import connected
    items = [item for item in drawing.boxes if item.net == net and item.layer in ("li1", "met1", "mcon", "licon")]

    def joined(a, b):
        layers = {a.layer, b.layer}
        if not drawing.touch(a, b):
            return False
        return len(layers) == 1 or layers in ({"li1", "mcon"}, {"met1", "mcon"}, {"li1", "licon"})
    return len(set(connected(items, joined)))


# ----------------------------------------------------------------------------
# Routes and refusals
# ----------------------------------------------------------------------------

def test_two_fingers_are_routed(work, capsys):
    out = work / "fingers.stick"
    code = route.main([CELL, str(CASES / "fingers.place"), "--out", str(out)])
    report = capsys.readouterr().out
    assert code == 0
    assert "wirings refused" in report
    drawing = convert(out, load_table(CELL))

    # Y joins its four contacts and A its two gates, each in one piece
    assert pieces(drawing, "Y") == 1
    assert pieces(drawing, "A") == 1

    # Shrunk to the fewest entries: Y on one track and its two ends, one contact for both A gates
    rows = wiring(out)
    assert sum(text != "." for row in rows for text in row) == 10
    assert sum(text.startswith("*") for row in rows for text in row) == 1


def test_generated_stick_names_its_generator(work, capsys):
    out = work / "fingers.stick"
    assert route.main([CELL, str(CASES / "fingers.place"), "--out", str(out)]) == 0
    header = out.read_text().splitlines()[:6]
    assert header[1] == "# fingers.stick: layout grid of boxa_case_inv, wired by tools/route.py"
    assert any("Generated from fingers.place by tools/route.py" in line for line in header)


def test_crossing_on_one_track_is_refused(work, capsys):
    out = work / "one.stick"
    code = route.main([CELL, str(CASES / "fingers_one_track.place"), "--out", str(out)])
    assert code == 2
    assert "no routing exists in these rows" in capsys.readouterr().err
    assert not out.exists()


def test_given_entry_is_kept(work, capsys):
    text = (CASES / "fingers.place").read_text().splitlines()
    first = next(number for number, line in enumerate(text) if line.startswith("li"))
    text[first] = "li   .    .    .    *A   ."
    placement = work / "given.place"
    placement.write_text("\n".join(text) + "\n")
    out = work / "given.stick"
    assert route.main([CELL, str(placement), "--out", str(out)]) == 0
    assert wiring(out)[0][3] == "*A"


def test_fewest_entries_bound_just_under_is_refused(work, capsys):
    out = work / "bound.stick"
    assert route.main([CELL, str(CASES / "fingers.place"), "--out", str(out), "--most", "10"]) == 0
    assert route.main([CELL, str(CASES / "fingers.place"), "--out", str(work / "under.stick"), "--most", "9"]) == 2


# ----------------------------------------------------------------------------
# Landing model of the router's via
# ----------------------------------------------------------------------------

def landing_router(work, gap):
    """The fingers placement with a met1 bar of net Y laid beside the pad of a via on pin A at the first
    track's height, the given gap away."""
    table = load_table(CELL)
    stick = read(CASES / "fingers.place", table["ports"])
    router = route.Router(stick, table)
    via = route.router_via()
    y = router.track_y[id(router.tracks[0])]
    x = router.grid[2].x
    left = round(x + via.pad[0] / 2 + gap, 3)
    router.shapes.append(route.Shape("met1", left, y - 0.5, left + 0.3, y + 0.5, "Y", None))
    router.spacing()
    pad = route.rect("met1", x, y, via.pad[0], via.pad[1], None, None)
    return router, via, pad


def test_landing_takes_a_pad_at_the_met1_spacing(work):
    router, via, pad = landing_router(work, 0.14)
    assert router.blockers(pad, "A", "met1", via.spacing) is not False


def test_landing_refuses_a_pad_under_the_met1_spacing(work):
    router, via, pad = landing_router(work, 0.13)
    assert router.blockers(pad, "A", "met1", via.spacing) is False


def test_pin_with_no_landing_fails(work):
    table = load_table(CELL)
    stick = read(CASES / "fingers.place", table["ports"])
    router = route.Router(stick, table)
    via = route.router_via()
    router.via = via
    for row in router.tracks:
        y = router.track_y[id(row)]
        router.shapes.append(route.Shape("met1", -1.0, y - 0.3, 5.0, y + 0.3, "Y", None))
    router.spacing()
    with pytest.raises(route.RouteError, match="pin A has no place where the router's via could land"):
        router.pin_landings(["A"], via)


def test_via_and_tracks_come_from_the_platform():
    via = route.router_via()
    assert (via.cut, via.pad, via.width, via.spacing) == (0.17, (0.29, 0.23), 0.14, 0.14)
    assert via.tracks == (0.51, 0.85, 1.19, 1.53, 1.87, 2.21)


def test_missing_technology_lef_fails(work, capsys):
    code = route.main([CELL, str(CASES / "fingers.place"), "--out", str(work / "x.stick"),
                       "--tlef", str(work / "none.tlef")])
    assert code == 1
    assert "cannot read the router's via and tracks" in capsys.readouterr().err


def test_garbled_tracks_file_fails(work, capsys):
    tracks = work / "make_tracks.tcl"
    tracks.write_text("make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset oops -y_pitch 0.34\n")
    code = route.main([CELL, str(CASES / "fingers.place"), "--out", str(work / "x.stick"), "--tracks", str(tracks)])
    assert code == 1
    assert "cannot read the router's via and tracks" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_placement_fails(work, capsys):
    code = route.main([CELL, str(work / "none.place"), "--out", str(work / "none.stick")])
    assert code == 1
    assert "stick file not found" in capsys.readouterr().err


def test_garbled_placement_fails_with_its_place(work, capsys):
    text = (CASES / "fingers.place").read_text().replace("p    Y    A    VPWR", "p    Y    A    VPWR?")
    placement = work / "garbled.place"
    placement.write_text(text)
    code = route.main([CELL, str(placement), "--out", str(work / "garbled.stick")])
    assert code == 1
    assert f"{placement}:7:16: bad net name 'VPWR?'" in capsys.readouterr().err


def test_uncontacted_split_gate_fails(work, capsys):
    text = (CASES / "fingers.place").read_text().replace("n    Y    A    VGND A    Y", "n    Y    Y    VGND A    Y")
    placement = work / "split.place"
    placement.write_text(text)
    code = route.main([CELL, str(placement), "--out", str(work / "split.stick")])
    assert code == 1
    assert "has no place for a contact" in capsys.readouterr().err


# With no shrinking the first wiring found is kept; shrinking never adds entries
def test_shrink_zero_keeps_the_first_wiring(work, capsys):
    first = work / "first.stick"
    fewest = work / "fewest.stick"
    assert route.main([CELL, str(CASES / "fingers.place"), "--out", str(first), "--shrink", "0"]) == 0
    assert route.main([CELL, str(CASES / "fingers.place"), "--out", str(fewest)]) == 0
    out = capsys.readouterr().out.splitlines()
    counts = [int(re.search(r": (\d+) entries", line).group(1)) for line in out]
    assert len(counts) == 2 and counts[0] >= counts[1]
    convert(first, load_table(CELL))


def test_negative_shrink_fails(work, capsys):
    code = route.main([CELL, str(CASES / "fingers.place"), "--out", str(work / "x.stick"), "--shrink", "-1"])
    assert code == 1
    assert "--shrink must be 0 or more" in capsys.readouterr().err
