import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zcd.readout import ReadoutError, count_rising_edges, decode_sdo, high_window, main

VDD = 1.8
PERIOD = 20e-9      # 50 MHz clk
EDGE = 200e-12
CLOCK_TO_OUT = 500e-12


def digital(time, changes, start=0):
    # Changes are (time, new level) with a linear EDGE ramp
    values = np.full_like(time, VDD * start)
    level = start
    for moment, new in changes:
        values += VDD * (new - level) * np.clip((time - moment) / EDGE, 0, 1)
        level = new
    return values


def shift_out(bits, first_cycle=5, cycles=48):
    # Bits change just after the rising clk edges, as the logic's flops do
    time = np.arange(0, cycles * PERIOD, 50e-12)
    edges = [cycle * PERIOD for cycle in range(1, cycles)]
    clk = digital(time, [(moment + offset, level) for moment in edges for offset, level in ((0, 1), (PERIOD / 2, 0))])

    launch = [edges[first_cycle + index] + CLOCK_TO_OUT for index in range(len(bits) + 1)]
    sdo = digital(time, [(moment, bit) for moment, bit in zip(launch, [*bits, 0])])
    sdo_valid = digital(time, [(launch[0], 1), (launch[-1], 0)])
    return time, clk, sdo, sdo_valid


def word(value, width):
    return [int(bit) for bit in f"{value:0{width}b}"]


def readout_bits(loop_count=35, loop_time=291, ring_time=1034):
    return word(loop_count, 10) + word(loop_time, 11) + word(ring_time, 11)


def test_decode_words():
    bits = readout_bits()

    readout = decode_sdo(*shift_out(bits), VDD)

    assert readout.bits == bits
    assert (readout.loop_count, readout.loop_time, readout.ring_time) == (35, 291, 1034)


def test_decode_words_swapped_times():
    readout = decode_sdo(*shift_out(readout_bits(loop_time=1034, ring_time=291)), VDD)

    assert (readout.loop_count, readout.loop_time, readout.ring_time) == (35, 1034, 291)


def test_decode_word_edges():
    # the widest values of each word, and a time of one cycle that a shifted boundary would move
    readout = decode_sdo(*shift_out(readout_bits(loop_count=1023, loop_time=1, ring_time=2047)), VDD)

    assert (readout.loop_count, readout.loop_time, readout.ring_time) == (1023, 1, 2047)


@pytest.mark.parametrize("bits", [readout_bits()[:-1], readout_bits() + [1]])
def test_wrong_bit_count(bits):
    with pytest.raises(ReadoutError, match=f"{len(bits)} bits shifted out while sdo_valid is high, expected 32"):
        decode_sdo(*shift_out(bits), VDD)


def test_never_valid():
    time, clk, sdo, _ = shift_out(readout_bits())

    with pytest.raises(ReadoutError, match="sdo_valid is never high"):
        decode_sdo(time, clk, sdo, np.zeros_like(time), VDD)


def test_count_edges_in_window():
    time = np.arange(0, 1e-6, 50e-12)
    signal = digital(time, [(moment + offset, level) for moment in np.arange(10e-9, 900e-9, 30e-9) for offset, level in ((0, 1), (15e-9, 0))])
    window = digital(time, [(100e-9, 1), (400e-9, 0)])

    start, end = high_window(time, window, VDD)

    assert start == pytest.approx(100.1e-9)
    assert end == pytest.approx(400.1e-9)
    assert count_rising_edges(time, signal, VDD, start, end) == 10
    assert count_rising_edges(time, signal, VDD, 0, 1e-6) == 30


def test_window_never_closes():
    time = np.arange(0, 1e-6, 50e-12)

    with pytest.raises(ReadoutError, match="never falls"):
        high_window(time, digital(time, [(100e-9, 1)]), VDD)
    with pytest.raises(ReadoutError, match="never rises"):
        high_window(time, np.zeros_like(time), VDD)


def test_command_line(tmp_path, write_waveform):
    time, clk, sdo, sdo_valid = shift_out(readout_bits())
    path = write_waveform(tmp_path / "count.dat", time, {"v(clk)": clk, "v(sdo)": sdo, "v(sdo_valid)": sdo_valid})

    result = subprocess.run(
        [sys.executable, "-m", "zcd.readout", str(path), "--vdd", "1.8"],
        capture_output=True,
        text=True,
        cwd=Path(__file__).parents[1],
    )

    assert result.returncode == 0, result.stderr
    assert result.stdout == "loop_count = 35\nloop_time = 291\nring_time = 1034\n"


def test_command_line_wrong_bit_count(tmp_path, write_waveform, capsys):
    time, clk, sdo, sdo_valid = shift_out(readout_bits()[:-1])
    path = write_waveform(tmp_path / "count.dat", time, {"v(clk)": clk, "v(sdo)": sdo, "v(sdo_valid)": sdo_valid})

    assert main([str(path), "--vdd", "1.8"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "31 bits" in captured.err
