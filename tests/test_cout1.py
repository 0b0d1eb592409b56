import numpy as np
import pytest

from zcd.cout1 import Cout1Error, average, main, measure, read_sweep
from zcd.waveform import WaveformError

LOW, HIGH, TRIP = 0.4, 1.1, 0.75


def write_sweep(path, levels, capacitance):
    # Same layout as ngspice's wrdata with appendwrite: a header before every row, the
    # complex capacitance as a real and an imaginary column
    lines = []
    for level, value in zip(levels, capacitance):
        lines.append(" frequency         out1              cap               cap              ")
        lines.append(f" 1.0000000000e+06  {level: .10e}  {value: .10e}  0.0000000000e+00 ")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_levels(path, write_waveform, low=LOW, high=HIGH, trip=TRIP):
    return write_waveform(path, np.array([1.8]), {"v(low)": np.array([low]), "v(high)": np.array([high]), "v(trip)": np.array([trip])})


def files(tmp_path, write_waveform, capacitance, **levels):
    grid = np.arange(0.1, 1.4, 0.01)
    sweep = write_sweep(tmp_path / "capacitance.txt", grid, capacitance(grid))
    return write_levels(tmp_path / "levels.txt", write_waveform, **levels), sweep


# KNOWN ANSWERS
def test_constant_capacitance(tmp_path, write_waveform):
    figures = measure(*files(tmp_path, write_waveform, lambda v: np.full_like(v, 40e-15)))

    assert figures["cout1_rise_ff"] == pytest.approx(40.0, rel=1e-6)
    assert figures["cout1_fall_ff"] == pytest.approx(40.0, rel=1e-6)
    assert (figures["out1_low_v"], figures["out1_high_v"], figures["trip_v"]) == pytest.approx((LOW, HIGH, TRIP))


def test_linear_capacitance_is_averaged_over_each_swing():
    # C = 100 fF/V * v: the mean over 0.4 to 0.75 V is at 0.575 V, over 0.75 to 1.1 V at 0.925 V
    levels = np.arange(0.1, 1.4, 0.01)
    capacitance = 100e-15 * levels

    assert average(levels, capacitance, LOW, TRIP) == pytest.approx(57.5e-15, rel=1e-6)
    assert average(levels, capacitance, HIGH, TRIP) == pytest.approx(92.5e-15, rel=1e-6)


@pytest.mark.parametrize("low_side, high_side", [(30e-15, 60e-15), (60e-15, 30e-15)])
def test_edges_apart_in_both_orders(tmp_path, write_waveform, low_side, high_side):
    figures = measure(*files(tmp_path, write_waveform, lambda v: np.where(v < TRIP, low_side, high_side)))

    assert figures["cout1_rise_ff"] == pytest.approx(low_side * 1e15, rel=0.02)
    assert figures["cout1_fall_ff"] == pytest.approx(high_side * 1e15, rel=0.02)


def test_miller_spike_counts_by_its_charge():
    # A 0.02 V wide spike of 500 fF at the trip adds 10 fC to the swing, wherever it falls
    levels = np.arange(0.1, 1.4, 0.001)
    capacitance = 30e-15 + np.where(np.abs(levels - 0.74) < 0.01, 500e-15, 0.0)

    assert average(levels, capacitance, LOW, TRIP) * (TRIP - LOW) == pytest.approx(30e-15 * 0.35 + 10e-15 * 1.0, rel=0.03)


# FAULTS
def test_levels_must_bracket_the_trip(tmp_path, write_waveform):
    with pytest.raises(Cout1Error, match="do not bracket the trip"):
        measure(*files(tmp_path, write_waveform, lambda v: np.full_like(v, 40e-15), trip=1.2))


def test_swing_outside_the_sweep(tmp_path, write_waveform):
    with pytest.raises(Cout1Error, match="runs outside the sweep"):
        measure(*files(tmp_path, write_waveform, lambda v: np.full_like(v, 40e-15), low=0.05))


def test_missing_sweep(tmp_path, write_waveform):
    levels = write_levels(tmp_path / "levels.txt", write_waveform)

    with pytest.raises(Cout1Error, match="cannot be read"):
        measure(levels, tmp_path / "capacitance.txt")


def test_missing_levels(tmp_path):
    sweep = write_sweep(tmp_path / "capacitance.txt", [0.1, 0.2, 0.3], [1e-15] * 3)

    with pytest.raises(WaveformError, match="file not found"):
        measure(tmp_path / "levels.txt", sweep)


@pytest.mark.parametrize("text, message", [
    ("", "too few to integrate"),
    (" 1.0e+06 0.1 1e-15 0\n", "data before any header"),
    (" frequency out1 cap cap\n 1.0e+06 0.1 1e-15\n", "3 values where the header names 4"),
    (" frequency out1 cap cap\n 1.0e+06 0.1 1e-1#5 0\n", "not a number"),
    (" frequency out1 cap cap\n 1.0e+06 0.2 1e-15 0\n frequency out1 cap cap\n 1.0e+06 0.1 1e-15 0\n"
     " frequency out1 cap cap\n 1.0e+06 0.3 1e-15 0\n", "do not increase"),
])
def test_garbled_sweep(tmp_path, text, message):
    path = tmp_path / "capacitance.txt"
    path.write_text(text)

    with pytest.raises(Cout1Error, match=message):
        read_sweep(path)


def test_command_line(tmp_path, write_waveform, capsys):
    levels, sweep = files(tmp_path, write_waveform, lambda v: np.full_like(v, 40e-15))

    assert main([str(levels), str(sweep)]) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["cout1_rise_ff = 40.0000", "cout1_fall_ff = 40.0000"]
    assert main([str(levels), str(tmp_path / "nothing.txt")]) == 1
    assert "zcd.cout1:" in capsys.readouterr().err
