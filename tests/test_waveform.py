# ----------------------------------------------------------------------------
# test_waveform.py: strict reading of wrdata tables
# ----------------------------------------------------------------------------

import pytest

from boxa import waveform

NAMES   = ["v(a)", "i(vvpwr)"]
COLUMNS = {"v(a)": [(0.0, 0.0), (1e-9, 1.8)], "i(vvpwr)": [(0.0, -1e-11)]}


@pytest.fixture
def good(wave_text):
    return wave_text(COLUMNS, 2e-9)


def read(tmp_path, text, names=NAMES):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return waveform.read(path, names)


def test_good_table(tmp_path, good):
    wave = read(tmp_path, good)
    assert wave.names == ["time"] + NAMES
    assert wave.at("v(a)", 0.5e-9) == pytest.approx(0.9)
    assert wave.end == pytest.approx(2e-9)


def test_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        waveform.read(tmp_path / "wave.dat", NAMES)


def test_empty_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match="empty"):
        read(tmp_path, "\n")


def test_header_only(tmp_path, good):
    with pytest.raises(waveform.WaveformError, match="data rows"):
        read(tmp_path, good.splitlines(keepends=True)[0])


def test_truncated_inside_a_row(tmp_path, good):
    with pytest.raises(waveform.WaveformError, match="fields"):
        read(tmp_path, good[:-30] + "\n")


def test_truncated_inside_the_last_number(tmp_path, good):
    with pytest.raises(waveform.WaveformError, match="truncated"):
        read(tmp_path, good.rstrip()[:-4])


def test_garbled_field(tmp_path, good):
    lines = good.splitlines(keepends=True)
    lines[2] = lines[2].replace("e", "x", 1)
    with pytest.raises(waveform.WaveformError, match="not a number"):
        read(tmp_path, "".join(lines))


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_value_not_finite(tmp_path, good, value):
    lines = good.splitlines(keepends=True)
    fields = lines[2].split()
    fields[1] = value
    lines[2] = " ".join(fields) + "\n"
    with pytest.raises(waveform.WaveformError, match="not finite"):
        read(tmp_path, "".join(lines))


def test_missing_column(tmp_path, wave_text):
    text = wave_text({"v(a)": COLUMNS["v(a)"]}, 2e-9)
    with pytest.raises(waveform.WaveformError, match="expected"):
        read(tmp_path, text)


def test_no_time_column(tmp_path, good):
    with pytest.raises(waveform.WaveformError, match="header"):
        read(tmp_path, good.replace("time", "tame", 1))


# ----------------------------------------------------------------------------
# Last crossing
# ----------------------------------------------------------------------------

PULSE = {"v(a)": [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.8), (3e-9, 1.8), (4e-9, 0.0)], "i(vvpwr)": [(0.0, 0.0)]}


def test_last_crossing_takes_the_pulse_end(tmp_path, wave_text):
    wave = read(tmp_path, wave_text(PULSE, 5e-9))
    assert wave.crossing("v(a)", 0.9, 0.0, 5e-9) == pytest.approx(1.5e-9)
    assert wave.last_crossing("v(a)", 0.9, 0.0, 5e-9) == pytest.approx(3.5e-9)


def test_last_crossing_within_the_window(tmp_path, wave_text):
    wave = read(tmp_path, wave_text(PULSE, 5e-9))
    assert wave.last_crossing("v(a)", 0.9, 0.0, 3e-9) == pytest.approx(1.5e-9)
    assert wave.last_crossing("v(a)", 0.9, 1.6e-9, 3.4e-9) is None


def test_last_crossing_none_below_the_level(tmp_path, wave_text):
    wave = read(tmp_path, wave_text(PULSE, 5e-9))
    assert wave.last_crossing("v(a)", 1.9, 0.0, 5e-9) is None


def test_last_crossing_unknown_column(tmp_path, wave_text):
    wave = read(tmp_path, wave_text(PULSE, 5e-9))
    with pytest.raises(waveform.WaveformError, match="no column"):
        wave.last_crossing("v(b)", 0.9, 0.0, 5e-9)
