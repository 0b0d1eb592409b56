from pathlib import Path

import numpy as np
import pytest

from zcd.waveform import WaveformError, crossings, find_file, read_appended, read_waveform

CASES = Path(__file__).parent / "cases"


def test_reads_columns(tmp_path, write_waveform):
    time = np.linspace(0, 1e-9, 11)
    path = write_waveform(tmp_path / "wave.dat", time, {"v(a)": time * 1e9, "v(xdut.out1)": -time * 1e9})

    waveform = read_waveform(path, ("v(a)", "v(xdut.out1)"))

    assert waveform.scale == "time"
    assert waveform.names == ["v(a)", "v(xdut.out1)"]
    assert np.allclose(waveform.time, time)
    assert np.allclose(waveform["v(a)"], time * 1e9)
    assert np.allclose(waveform["xdut.out1"], -time * 1e9)
    assert np.allclose(waveform["V(A)"], time * 1e9)


def test_repeated_time_point(tmp_path, write_waveform):
    time = np.array([0, 1e-10, 2e-10, 2e-10, 3e-10])
    path = write_waveform(tmp_path / "wave.dat", time, {"v(a)": np.arange(5.0)})

    assert read_waveform(path).time.size == 5


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.dat", "file is empty"),
        ("header_only.dat", "no data rows"),
        ("garbled.dat", "line 4: '5.0000#000e-02' is not a number"),
        ("short_row.dat", "line 3: 3 values where the header names 4"),
        ("time_backwards.dat", "line 5: time 1e-10 comes after 2e-10"),
        ("no_header.dat", "not column names"),
    ],
)
def test_bad_file(name, message):
    with pytest.raises(WaveformError, match=message) as caught:
        read_waveform(CASES / name)
    assert name in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="absent.dat: file not found"):
        read_waveform(tmp_path / "absent.dat")


def test_missing_column(tmp_path, write_waveform):
    path = write_waveform(tmp_path / "wave.dat", np.arange(3.0), {"v(a)": np.zeros(3)})

    with pytest.raises(WaveformError, match=r"wave.dat: column 'v\(b\)' is missing \(columns: v\(a\)\)"):
        read_waveform(path, ("v(b)",))


def test_repeated_column(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n")

    with pytest.raises(WaveformError, match="'time' appears twice"):
        read_waveform(path)


def test_non_finite_value(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(a)\n 0 1\n 1 nan\n")

    with pytest.raises(WaveformError, match="line 3: value is not finite"):
        read_waveform(path)


def test_file_in_run_folder(tmp_path, monkeypatch):
    (tmp_path / "wave.dat").write_text(" time v(a)\n 0 1\n")
    monkeypatch.chdir(Path(__file__).parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert find_file("wave.dat") == tmp_path / "wave.dat"
    with pytest.raises(WaveformError, match="neither here nor in SIGNOFF_DIR"):
        find_file("other.dat")


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])

    times, rising = crossings(time, values, 0.25)

    assert np.allclose(times, [0.25, 2.75])
    assert list(rising) == [True, False]


# APPENDED FILES
def test_appended_rows_by_column(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency out2 cap\n 1e6 0.1 2e-15\n frequency out2 cap\n 1e6 0.2 3e-15\n")

    levels, capacitance = read_appended(path, ("out2", "cap"))

    assert list(levels) == [0.1, 0.2]
    assert list(capacitance) == [2e-15, 3e-15]


@pytest.mark.parametrize("text, message", [
    (" 1e6 0.1 2e-15\n", "data before any header"),
    (" frequency out2 cap\n 1e6 0.1\n", "2 values where the header names 3"),
    (" frequency out1 cap\n 1e6 0.1 2e-15\n", "column 'out2' is missing"),
    (" frequency out2 cap\n 1e6 0.1 two\n", "not a number"),
])
def test_appended_garbled(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)

    with pytest.raises(WaveformError, match=message):
        read_appended(path, ("out2", "cap"))


def test_appended_missing(tmp_path):
    with pytest.raises(WaveformError, match="cannot be read"):
        read_appended(tmp_path / "sweep.txt", ("out2", "cap"))
