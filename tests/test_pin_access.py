# ----------------------------------------------------------------------------
# test_pin_access.py: OpenROAD pin access of cells in R0 and MX
# ----------------------------------------------------------------------------

import os
import re
import shutil
from pathlib import Path

import pytest

from boxa import pin_access, platform
from boxa.pin_access import PinAccessError
from boxa.platform import PlatformError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "pin_access"
FIXTURE  = ROOT / "tests" / "fixtures" / "pin_access" / "sky130_fd_sc_hd__ha_1.lef"
KIT_HA   = "sky130_fd_sc_hd__ha_1"
PLANTED  = "planted_ha_1"


def covered_lef(folder):
    """The kit's ha_1, renamed, with another net's met1 laid over exactly the li1 of pin A."""
    text = FIXTURE.read_text()
    port = re.search(r"^  PIN A$(.*?)^  END A$", text, re.M | re.S).group(1)
    rectangles = re.findall(r"^\s*(RECT .*;)$", port, re.M)
    assert len(rectangles) == 3
    cover = "  OBS\n    LAYER met1 ;\n" + "".join(f"      {rectangle}\n" for rectangle in rectangles)
    path = folder / f"{PLANTED}.lef"
    path.write_text(text.replace("  OBS\n", cover, 1).replace(KIT_HA, PLANTED))
    return path


def fake_openroad(folder, monkeypatch, body):
    """An openroad first on the PATH that runs a shell body instead."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    program = bin_folder / "openroad"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", os.pathsep.join([str(bin_folder), "/usr/bin", "/bin"]))


def need_openroad():
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_log_with_two_misses():
    log = pin_access.read_log((CASES / "two_misses.txt").read_text(), 1, PLANTED)
    assert log.misses == [("r0", "A"), ("mx", "A")]
    assert log.points == {}


def test_log_of_a_complete_run():
    log = pin_access.read_log((CASES / "complete.txt").read_text(), 0, PLANTED)
    assert log.misses == []
    assert log.points[("r0", "B")] == [(2070, 1530, "li1")]
    assert log.points[("mx", "B")] == [(2070, 510, "li1")]
    assert sorted(log.points) == sorted((instance, pin) for instance in ("r0", "mx")
                                        for pin in ("B", "COUT", "SUM"))


@pytest.mark.parametrize("text, returncode, message", [
    ("", 0, "printed no result that can be read: an empty log"),
    ("", 1, "printed no result that can be read: an empty log"),
    ("Segmentation fault (core dumped)\n", 139, "exited with 139"),
    ((CASES / "cut_off.txt").read_text(), 0, "printed no result"),
    ((CASES / "cut_off.txt").read_text(), 1, "printed no result"),
    ((CASES / "two_misses.txt").read_text(), 0, "exited with 0"),
    ((CASES / "complete.txt").read_text(), 1, "exited with 1"),
    ((CASES / "complete.txt").read_text().replace("access points listed\n", ""), 0, "printed no result"),
    ((CASES / "two_misses.txt").read_text().replace("Error: run.tcl, 6 DRT-0073\n", ""), 1, "printed no result"),
    ((CASES / "two_misses.txt").read_text().replace("for mx/A (planted_ha_1).", "for mx/A"), 1,
     "unparsed DRT-0073 line: [ERROR DRT-0073] No access point for mx/A"),
    ((CASES / "two_misses.txt").read_text().replace("mx/A (planted_ha_1)", "mx/A (nokit__ha_1)"), 1,
     "names mx/A of nokit__ha_1, not of planted_ha_1"),
    ((CASES / "two_misses.txt").read_text().replace("mx/A", "r0/A"), 1, "names r0/A twice"),
    ((CASES / "complete.txt").read_text().replace("[INFO DRT-0166] Complete pin access.\n",
                                                  "[ERROR GRT-0118] Routing congestion too high.\n"), 0,
     "another error: [ERROR GRT-0118]"),
])
def test_unreadable_log_is_an_error(text, returncode, message):
    with pytest.raises(PinAccessError) as caught:
        pin_access.read_log(text, returncode, PLANTED)
    assert message in str(caught.value)


# ----------------------------------------------------------------------------
# Cell LEF and design
# ----------------------------------------------------------------------------

def test_signal_pins_leave_out_power():
    macro = pin_access.read_macro(FIXTURE, KIT_HA)
    assert macro.pins == ["A", "B", "COUT", "SUM"]
    assert (macro.width, macro.height, macro.site) == (4.6, 2.72, "unithd")


@pytest.mark.parametrize("change, message", [
    (lambda text: text, "no MACRO nokit__ha_1"),
    (lambda text: text.replace("END sky130_fd_sc_hd__ha_1", "END nokit__ha_1"), "has no END"),
    (lambda text: text.replace("  SIZE  4.600000 BY  2.720000 ;", ""), "has no SIZE"),
    (lambda text: text.replace("  SIZE  4.600000 BY  2.720000 ;", "  SIZE  4.6OOOOO BY  2.720000 ;"),
     "garbled SIZE"),
    (lambda text: text.replace("  SITE unithd ;", ""), "has no SITE"),
    (lambda text: text.replace("  END COUT", "  END"), "PIN COUT of sky130_fd_sc_hd__ha_1 has no END COUT"),
    (lambda text: re.sub(r"USE SIGNAL", "USE POWER", text), "has no signal pins"),
])
def test_garbled_cell_lef_is_an_error(tmp_path, change, message):
    path = tmp_path / "cell.lef"
    path.write_text(change(FIXTURE.read_text()))
    cell = "nokit__ha_1" if "nokit" in message else KIT_HA
    with pytest.raises(PinAccessError, match=re.escape(message)):
        pin_access.read_macro(path, cell)


def test_lef_lookup(tmp_path, monkeypatch):
    assert pin_access.find_lef(KIT_HA) == platform.merged_lef()
    assert pin_access.find_lef(KIT_HA, [FIXTURE]) == FIXTURE
    monkeypatch.chdir(tmp_path)
    with pytest.raises(PinAccessError, match=r"build/lef/nokit_cell.lef: no such LEF for nokit_cell"):
        pin_access.find_lef("nokit_cell", [FIXTURE])
    with pytest.raises(PinAccessError, match=r"none.lef: no such LEF"):
        pin_access.find_lef(KIT_HA, [tmp_path / "none.lef"])


def test_design_places_both_orientations_on_sites():
    macro = pin_access.read_macro(FIXTURE, KIT_HA)
    text = pin_access.design_def(macro, (0.46, 2.72), {("R0", "A"), ("MX", "A"), ("MX", "SUM")})
    assert "- r0 sky130_fd_sc_hd__ha_1 + PLACED ( 920 2720 ) N ;" in text
    assert "- mx sky130_fd_sc_hd__ha_1 + PLACED ( 7360 2720 ) FS ;" in text
    assert "ROW row_0 unithd 0 2720 N DO 28 BY 1 STEP 460 0 ;" in text
    assert re.findall(r"^- (\S+) \( (\S+) (\S+) \) ;$", text, re.M) == [
        ("r0_A", "r0", "A"), ("mx_A", "mx", "A"), ("mx_SUM", "mx", "SUM")]
    assert "NETS 3 ;" in text


# ----------------------------------------------------------------------------
# Runs that cannot start or cannot be read
# ----------------------------------------------------------------------------

def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on the PATH"):
        pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")
    assert pin_access.main([KIT_HA, "--lef", str(FIXTURE), "--out", str(tmp_path / "runs")]) == 1


def test_crashing_openroad_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "echo 'Segmentation fault'\nexit 139")
    with pytest.raises(PinAccessError, match=r"run_1/openroad.log: OpenROAD exited with 139"):
        pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")


def test_silent_openroad_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(PinAccessError, match="an empty log"):
        pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")


def test_pin_named_again_after_it_was_left_out_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch,
                  f"echo '[ERROR DRT-0073] No access point for r0/A ({KIT_HA}).'\n"
                  "echo 'Error: run.tcl, 6 DRT-0073'\nexit 1")
    with pytest.raises(PinAccessError, match=r"run_2/openroad.log: DRT-0073 names r0/A, which is not a connected"):
        pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")
    assert (tmp_path / "runs" / KIT_HA / "run_2" / "design.def").is_file()
    assert "r0_A" not in (tmp_path / "runs" / KIT_HA / "run_2" / "design.def").read_text()


def test_one_miss_a_run_takes_one_run_per_pin_and_a_last(tmp_path, monkeypatch):
    # Each run names the first net of its design, so the eight placements of
    # ha_1 take the most runs that the bound allows
    fake_openroad(tmp_path, monkeypatch,
                  "line=$(grep -m1 '^- [a-z0-9]*_[A-Za-z0-9]* ( ' design.def)\n"
                  'if [ -n "$line" ]; then\n'
                  "  set -- $line\n"
                  f'  echo "[ERROR DRT-0073] No access point for $4/$5 ({KIT_HA})."\n'
                  "  echo 'Error: run.tcl, 6 DRT-0073'\n"
                  "  exit 1\n"
                  "fi\n"
                  "echo '[INFO DRT-0166] Complete pin access.'\n"
                  "echo 'access points listed'")
    result = pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")
    assert result.runs == 9
    assert result.misses == {"R0": ["A", "B", "COUT", "SUM"], "MX": ["A", "B", "COUT", "SUM"]}


def test_unset_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PlatformError, match="FLOW_HOME is not set"):
        pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")
    assert pin_access.main([KIT_HA, "--lef", str(FIXTURE), "--out", str(tmp_path / "runs")]) == 1


@pytest.mark.parametrize("tracks, message", [
    (None, "make_tracks.tcl: no such file"),
    ("make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17\n", "not a make_tracks line with four settings"),
])
def test_missing_or_garbled_platform_fails(tmp_path, monkeypatch, tracks, message):
    real = platform.platform_folder()
    folder = tmp_path / "flow" / "platforms" / "sky130hd"
    (folder / "lef").mkdir(parents=True)
    (folder / "lef" / "sky130_fd_sc_hd.tlef").symlink_to(real / "lef" / "sky130_fd_sc_hd.tlef")
    if tracks is not None:
        (folder / "make_tracks.tcl").write_text(tracks)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(PlatformError, match=message):
        pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")


def test_missing_technology_lef_fails(tmp_path, monkeypatch):
    real = platform.platform_folder()
    folder = tmp_path / "flow" / "platforms" / "sky130hd"
    folder.mkdir(parents=True)
    (folder / "make_tracks.tcl").symlink_to(real / "make_tracks.tcl")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    with pytest.raises(PlatformError, match="sky130_fd_sc_hd.tlef: no such file"):
        pin_access.check_cell(KIT_HA, [FIXTURE], tmp_path / "runs")


# ----------------------------------------------------------------------------
# OpenROAD runs
# ----------------------------------------------------------------------------

def test_kit_ha_1_has_access_everywhere(tmp_path):
    need_openroad()
    result = pin_access.check_cell(KIT_HA, out=tmp_path)
    assert result.passed
    assert result.misses == {"R0": [], "MX": []}
    assert result.runs == 1
    for orientation in ("R0", "MX"):
        assert sorted(result.points[orientation]) == ["A", "B", "COUT", "SUM"]
    for name in ("design.def", "run.tcl", "openroad.log"):
        assert (tmp_path / KIT_HA / "run_1" / name).is_file()


def test_kit_fixture_passes_from_the_command_line(tmp_path, capsys):
    need_openroad()
    assert pin_access.main([KIT_HA, "--lef", str(FIXTURE), "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == [f"{KIT_HA} R0: every signal pin has an access point",
                         f"{KIT_HA} MX: every signal pin has an access point"]
    assert lines[-1].startswith(f"{KIT_HA}: pass, 0 of 8 pin placements")


def test_met1_over_pin_a_is_named_in_both_orientations(tmp_path, capsys):
    need_openroad()
    lef = covered_lef(tmp_path)
    assert pin_access.main([PLANTED, "--lef", str(lef), "--out", str(tmp_path / "runs")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == [f"{PLANTED} R0: no access point for A", f"{PLANTED} MX: no access point for A"]
    assert lines[-1].startswith(f"{PLANTED}: FAIL, 2 of 8 pin placements without an access point, 2 runs")

    # The second run leaves A unconnected and completes
    second = (tmp_path / "runs" / PLANTED / "run_2" / "design.def").read_text()
    assert "r0_A" not in second and "mx_A" not in second
    assert not (tmp_path / "runs" / PLANTED / "run_3").exists()


# ----------------------------------------------------------------------------
# Drawn cells, from the LEF that the build writes before the tests run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["boxa_xnx2_1", "boxa_fa_1"])
def test_drawn_cell_has_access_everywhere(cell, tmp_path):
    need_openroad()
    lef = ROOT / "build" / "lef" / f"{cell}.lef"
    assert lef.is_file(), f"{lef} is not built; run make rebuild first"
    result = pin_access.check_cell(cell, lefs=[lef], out=tmp_path)
    assert result.misses == {"R0": [], "MX": []}
    assert result.passed
