# ----------------------------------------------------------------------------
# test_platform.py: platform track, via and layer readers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from boxa import platform
from boxa.platform import LayerRules, PlatformError, Tracks

CASES = Path(__file__).resolve().parent / "cases" / "pin_access"


@pytest.fixture
def real_tracks():
    path = platform.tracks_file()
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path.read_text()


@pytest.fixture
def real_tlef():
    path = platform.tech_lef()
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path.read_text()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def test_unset_flow_home_is_an_error(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PlatformError, match="FLOW_HOME is not set"):
        platform.tracks()
    with pytest.raises(PlatformError, match="FLOW_HOME is not set"):
        platform.via()


def test_paths_follow_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert platform.tech_lef() == tmp_path / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    assert platform.tracks_file() == tmp_path / "platforms" / "sky130hd" / "make_tracks.tcl"
    with pytest.raises(PlatformError, match=r"make_tracks.tcl: no such file"):
        platform.tracks()
    with pytest.raises(PlatformError, match=r"sky130_fd_sc_hd.tlef: no such file"):
        platform.layer_rules()


# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

def test_tracks_of_the_platform():
    layers = platform.tracks()
    assert list(layers) == ["li1", "met1", "met2", "met3", "met4", "met5"]
    assert layers["met1"] == Tracks(x_offset=0.17, x_pitch=0.34, y_offset=0.17, y_pitch=0.34)
    assert layers["met2"] == Tracks(x_offset=0.23, x_pitch=0.46, y_offset=0.23, y_pitch=0.46)


def test_met1_tracks_between_the_rails_of_a_row():
    heights = platform.row_track_heights(2.72)
    assert heights == pytest.approx([0.17 + 0.34 * k for k in range(1, 7)])
    every = platform.row_track_heights(2.72, rail_width=0)
    assert every == pytest.approx([0.17 + 0.34 * k for k in range(8)])


def test_track_on_a_rail_edge_is_left_out():
    # Rails 1.02 um wide end exactly on the tracks at 0.51 and 2.21 um
    assert platform.row_track_heights(2.72, rail_width=1.02) == pytest.approx([0.85, 1.19, 1.53, 1.87])
    assert platform.row_track_heights(2.72, rail_width=1.00) == pytest.approx([0.51, 0.85, 1.19, 1.53, 1.87, 2.21])


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "file is empty"),
    (lambda text: "# no tracks here\n", "no make_tracks lines"),
    (lambda text: text.replace("-y_pitch 0.34", "", 1), "line 1: not a make_tracks line with four settings"),
    (lambda text: text.replace("met1 -x_offset 0.17", "met1 -x_offset 0.1x"), "line 2: '0.1x' is not a number"),
    (lambda text: text.replace("met1 -x_offset", "met1 -z_offset"), "line 2: unexpected option -z_offset"),
    (lambda text: text.replace("met1 -x_offset 0.17 -x_pitch 0.34", "met1 -x_offset 0.17 -x_offset 0.34"),
     "line 2: unexpected option -x_offset"),
    (lambda text: text.replace("met2 -x_offset 0.23 -x_pitch 0.46", "met2 -x_offset 0.23 -x_pitch 0"),
     "line 3: pitch of met2 is not positive"),
    (lambda text: text + "puts done\n", "line 7: not a make_tracks line"),
    (lambda text: text.replace("make_tracks met2", "make_tracks met1"), "line 3: second make_tracks line for met1"),
])
def test_garbled_make_tracks_is_an_error(tmp_path, real_tracks, change, message):
    path = write(tmp_path, "make_tracks.tcl", change(real_tracks))
    with pytest.raises(PlatformError) as caught:
        platform.tracks(path)
    assert str(path) in str(caught.value)
    assert message in str(caught.value)


def test_smallest_pitch_is_read(tmp_path):
    path = write(tmp_path, "make_tracks.tcl",
                 "make_tracks met1 -x_offset 0 -x_pitch 0.001 -y_offset 0 -y_pitch 0.001\n")
    assert platform.tracks(path)["met1"].y_pitch == 0.001


def test_layer_without_tracks_is_an_error(tmp_path, real_tracks):
    path = write(tmp_path, "make_tracks.tcl",
                 "\n".join(line for line in real_tracks.splitlines() if " met1 " not in line))
    with pytest.raises(PlatformError, match="no make_tracks line for met1"):
        platform.row_track_heights(2.72, path=path)


# ----------------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------------

def test_l1m1_via_of_the_platform():
    rectangles = platform.via()
    assert list(rectangles) == ["mcon", "li1", "met1"]
    (cut,) = rectangles["mcon"]
    (pad,) = rectangles["met1"]
    assert (cut[2] - cut[0], cut[3] - cut[1]) == pytest.approx((0.17, 0.17))
    assert (pad[2] - pad[0], pad[3] - pad[1]) == pytest.approx((0.29, 0.23))
    assert pad == pytest.approx((-0.145, -0.115, 0.145, 0.115))


def test_met1_rules_of_the_platform():
    assert platform.layer_rules() == LayerRules(width=0.14, spacing=0.14)
    assert platform.site() == (0.46, 2.72)


@pytest.mark.parametrize("layer, rules", [
    ("least_first",  LayerRules(0.14, 0.15)),
    ("least_last",   LayerRules(0.14, 0.16)),
    ("table_only",   LayerRules(0.17, 0.14)),
    ("spacing_only", LayerRules(0.17, 0.17)),
])
def test_least_spacing_in_either_order(layer, rules):
    assert platform.layer_rules(CASES / "least_spacing.tlef", layer) == rules


def cut_via(text, name="L1M1_PR"):
    start = text.index(f"VIA {name} DEFAULT")
    end = text.index(f"END {name}", start) + len(f"END {name}")
    return text[:start] + text[end:]


@pytest.mark.parametrize("change, reader, message", [
    (cut_via, platform.via, "no VIA L1M1_PR"),
    (lambda text: text.replace("END L1M1_PR\n", ""), platform.via, "VIA L1M1_PR has no END L1M1_PR"),
    (lambda text: text.replace("RECT -0.145 -0.115 0.145 0.115 ;", "RECT -0.145 -0.115 0.145 ;", 1),
     platform.via, "unexpected statement in via L1M1_PR: RECT -0.145 -0.115 0.145"),
    (lambda text: text.replace("RECT -0.145 -0.115 0.145 0.115 ;", "RECT -0.145 -0.115 0.145 O.115 ;", 1),
     platform.via, "'O.115' is not a number"),
    (lambda text: text.replace("VIA L1M1_PR DEFAULT\n  LAYER mcon ;", "VIA L1M1_PR DEFAULT\n", 1),
     platform.via, "RECT of via L1M1_PR before any LAYER"),
    (lambda text: text.replace("  WIDTH 0.14 ;", "", 1), platform.layer_rules, "layer met1 has no WIDTH"),
    (lambda text: text.replace("  WIDTH 0.14 ;", "  WIDTH 0.14", 1), platform.layer_rules, "garbled WIDTH of met1"),
    (lambda text: text.replace("     WIDTH 3 0.28 ;", "     WIDTH 3 ;", 1), platform.layer_rules,
     "SPACINGTABLE of met1 has a row of 1 values where 2 are needed"),
    (lambda text: text.replace("  SPACINGTABLE\n     PARALLELRUNLENGTH 0\n     WIDTH 0 0.14\n     WIDTH 3 0.28 ;",
                               "", 1), platform.layer_rules, "layer met1 has neither SPACING nor SPACINGTABLE"),
    (lambda text: text.replace("END met1", "END metal1", 1), platform.layer_rules, "LAYER met1 has no END met1"),
    (lambda text: "", platform.layer_rules, "file is empty"),
])
def test_garbled_technology_lef_is_an_error(tmp_path, real_tlef, change, reader, message):
    text = change(real_tlef)
    assert text != real_tlef
    path = write(tmp_path, "broken.tlef", text)
    with pytest.raises(PlatformError) as caught:
        reader(path)
    assert str(path) in str(caught.value)
    assert message in str(caught.value)


def test_via_rule_of_the_same_name_is_not_read(tmp_path, real_tlef):
    # Only VIARULE L1M1_PR GENERATE is left, which has no fixed rectangles to give
    path = write(tmp_path, "rule_only.tlef", cut_via(real_tlef))
    assert "VIARULE L1M1_PR GENERATE" in path.read_text()
    with pytest.raises(PlatformError, match="no VIA L1M1_PR"):
        platform.via(path)


def test_missing_technology_lef_is_an_error(tmp_path):
    with pytest.raises(PlatformError, match=r"none.tlef: no such file"):
        platform.via(tmp_path / "none.tlef")
