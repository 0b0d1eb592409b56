import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zcd.delay import DelayError, find_steps, main, measure_edges, worst_delays

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EDGE = 100e-12      # input edge
OUT_RAMP = 2e-9     # output edge, slow so that interpolation matters
END = 200e-9


# SYNTHETIC BENCH
def time_grid(end=END, seed=1):
    steps = np.random.default_rng(seed).uniform(5e-12, 35e-12, int(end / 20e-12) + 100)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= end]


def input_steps(time, first_level, steps, ringing=0.1):
    # Each step is (start, level) with a linear EDGE ramp and a damped ring of the given fraction
    values = np.full_like(time, first_level)
    level = first_level
    for start, after in steps:
        size = after - level
        values += size * np.clip((time - start) / EDGE, 0, 1)
        since = np.maximum(time - start - EDGE, 0)
        values += ringing * size * np.exp(-since / 300e-12) * np.sin(2 * np.pi * since / 400e-12)
        level = after
    return values


def output_edges(time, edges, start_high=False):
    # Each edge is (time of the vdd/2 crossing, rising)
    values = np.full_like(time, VDD if start_high else 0.0)
    for crossing, rising in edges:
        ramp = np.clip((time - crossing + OUT_RAMP / 2) / OUT_RAMP, 0, 1)
        values += VDD * ramp if rising else -VDD * ramp
    return values


def bench(rise, fall, overdrive=0.01):
    # Held at -100 mV, up to +OD, reset to +100 mV, down to -OD
    time = time_grid()
    diff = input_steps(time, -0.1, [(20e-9, overdrive), (60e-9, 0.1), (100e-9, -overdrive)])
    up, down = 20e-9 + EDGE / 2, 100e-9 + EDGE / 2
    out = output_edges(time, [(up + rise, True), (down + fall, False)])
    return time, diff, out


def delays(time, diff, out):
    return worst_delays(measure_edges(time, diff, out, VDD))


# MEASUREMENT
def test_known_delay():
    figures = delays(*bench(7e-9, 9e-9))

    assert figures["rise_ns"] == pytest.approx(7.0, rel=0.01)
    assert figures["fall_ns"] == pytest.approx(9.0, rel=0.01)
    assert figures["delay_ns"] == pytest.approx(9.0, rel=0.01)
    assert figures["rise_ns"] == pytest.approx(7.0, abs=1e-3)


def test_ringing_edge_is_one_step():
    time, diff, _ = bench(7e-9, 9e-9)

    steps = find_steps(time, diff)

    assert [step.upward for step in steps] == [True, True, False]
    assert [step.through_zero for step in steps] == [True, False, True]
    assert steps[0].midpoint == pytest.approx(20.05e-9, abs=1e-13)
    assert steps[0].before == pytest.approx(-0.1, abs=1e-3)
    assert steps[0].after == pytest.approx(0.01, abs=1e-3)
    assert steps[2].midpoint == pytest.approx(100.05e-9, abs=1e-13)


def test_wiggles_and_kickback_are_not_steps():
    time, diff, out = bench(7e-9, 9e-9)
    diff += 1.5e-3 * np.sin(2 * np.pi * time / 3e-9)
    kick = (time > 27e-9) & (time < 27.5e-9)
    diff[kick] += 0.015
    small = (time > 40e-9) & (time < 50e-9)
    diff[small] += 0.003

    assert len(find_steps(time, diff)) == 3
    assert delays(time, diff, out)["rise_ns"] == pytest.approx(7.0, rel=0.01)


def test_swapped_rise_and_fall():
    time, diff, _ = bench(7e-9, 9e-9)
    up, down = 20.05e-9, 100.05e-9
    out = output_edges(time, [(up + 7e-9, False), (down + 9e-9, True)], start_high=True)

    with pytest.raises(DelayError, match="out is already high at the upward input step at 20.050 ns"):
        measure_edges(time, diff, out, VDD)


def test_inverted_input_sign():
    time, diff, out = bench(7e-9, 9e-9)

    with pytest.raises(DelayError, match="out is already low at the downward input step at 20.050 ns"):
        measure_edges(time, -diff, out, VDD)


@pytest.mark.parametrize("rise, fall", [(9e-9, 7e-9), (7e-9, 9e-9)])
def test_worse_edge_either_order(rise, fall):
    figures = delays(*bench(rise, fall))

    assert figures["rise_ns"] == pytest.approx(rise * 1e9, rel=1e-4)
    assert figures["fall_ns"] == pytest.approx(fall * 1e9, rel=1e-4)
    assert figures["delay_ns"] == pytest.approx(9.0, rel=1e-4)
    assert figures["edge_mismatch_pct"] == pytest.approx(100 * (9 / 7 - 1), rel=1e-3)


def test_equal_edges_match():
    assert delays(*bench(7e-9, 7e-9))["edge_mismatch_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(5e-9, 6e-9), (6e-9, 5e-9)])
def test_worst_of_several_steps(first, second):
    time = time_grid()
    diff = input_steps(time, -0.1, [(20e-9, 0.01), (50e-9, -0.01), (90e-9, 0.01), (130e-9, -0.01)])
    out = output_edges(time, [(20.05e-9 + first, True), (50.05e-9 + 8e-9, False), (90.05e-9 + second, True), (130.05e-9 + 4e-9, False)])

    figures = delays(time, diff, out)

    assert figures["rise_ns"] == pytest.approx(6.0, rel=1e-4)
    assert figures["fall_ns"] == pytest.approx(8.0, rel=1e-4)
    assert figures["delay_ns"] == pytest.approx(8.0, rel=1e-4)


def test_out_never_rises():
    time, diff, _ = bench(7e-9, 9e-9)
    out = np.zeros_like(time)

    with pytest.raises(DelayError, match="out does not rise after the upward input step at 20.050 ns before the next input step"):
        measure_edges(time, diff, out, VDD)


def test_out_too_late():
    time, diff, _ = bench(7e-9, 9e-9)
    out = output_edges(time, [(20.05e-9 + 7e-9, True), (100.05e-9 + 120e-9, False)])

    with pytest.raises(DelayError, match="does not fall .* before the end of the waveform"):
        measure_edges(time, diff, out, VDD)


def test_out_before_midpoint():
    time, diff, _ = bench(7e-9, 9e-9)
    out = output_edges(time, [(20.02e-9, True), (100.05e-9 + 9e-9, False)])

    with pytest.raises(DelayError, match="before the midpoint"):
        measure_edges(time, diff, out, VDD)


def test_no_step():
    time = time_grid()

    with pytest.raises(DelayError, match="no input step"):
        measure_edges(time, np.full_like(time, -0.1), np.zeros_like(time), VDD)


def test_one_direction_only():
    time = time_grid()
    diff = input_steps(time, -0.1, [(20e-9, 0.01)])
    out = output_edges(time, [(27.05e-9, True)])

    with pytest.raises(DelayError, match="no falling delay"):
        delays(time, diff, out)


# COMMAND LINE
def run(*arguments, cwd=None, env=None):
    return subprocess.run(
        [sys.executable, "-m", "zcd.delay", *map(str, arguments)],
        capture_output=True,
        text=True,
        cwd=cwd or Path(__file__).parents[1],
        env=env,
    )


def bench_file(path, write_waveform, rise=7e-9, fall=9e-9):
    time, diff, out = bench(rise, fall)
    inn = np.full_like(time, 0.02)
    return write_waveform(path, time, {"v(inp)": diff + inn, "v(inn)": inn, "v(out)": out, "v(diff)": diff})


def test_command_line(tmp_path, write_waveform):
    path = bench_file(tmp_path / "delay.dat", write_waveform)

    result = run(path, "--vdd", VDD)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["rise_ns", "fall_ns", "delay_ns", "edge_mismatch_pct"]
    assert all(re.fullmatch(r"\w+ = \d+\.\d{4}", line) for line in lines)
    assert lines[2] == "delay_ns = 9.0000"


def test_command_line_options(tmp_path, write_waveform, capsys, monkeypatch):
    bench_file(tmp_path / "delay.dat", write_waveform, rise=9e-9, fall=7e-9)
    monkeypatch.chdir(Path(__file__).parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    assert main(["delay.dat", "--diff", "v(diff)", "--out", "out"]) == 0
    assert capsys.readouterr().out == "rise_ns = 9.0000\nfall_ns = 7.0000\ndelay_ns = 9.0000\nedge_mismatch_pct = 28.5714\n"


def test_command_line_prefix(tmp_path, write_waveform, capsys):
    path = bench_file(tmp_path / "delay.dat", write_waveform, rise=7e-9, fall=9e-9)

    assert main([str(path), "--vdd", "1.8", "--prefix", "core_"]) == 0
    assert capsys.readouterr().out == "core_rise_ns = 7.0000\ncore_fall_ns = 9.0000\ncore_delay_ns = 9.0000\ncore_edge_mismatch_pct = 28.5714\n"


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.dat", "absent.dat: file not found"),
        ("empty.dat", "empty.dat: file is empty"),
        ("garbled.dat", "garbled.dat, line 4: '5.0000#000e-02' is not a number"),
        ("header_only.dat", "header_only.dat: header but no data rows"),
    ],
)
def test_command_line_bad_file(name, message):
    result = run(CASES / name, "--vdd", VDD)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_line_missing_column(tmp_path, write_waveform, capsys):
    path = bench_file(tmp_path / "delay.dat", write_waveform)

    assert main([str(path), "--vdd", "1.8", "--out", "v(xdut.out)"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "column 'v(xdut.out)' is missing" in captured.err


def test_command_line_swapped(tmp_path, write_waveform, capsys):
    time, diff, _ = bench(7e-9, 9e-9)
    out = output_edges(time, [(27.05e-9, False), (109.05e-9, True)], start_high=True)
    path = write_waveform(tmp_path / "delay.dat", time, {"v(diff)": diff, "v(out)": out})

    assert main([str(path), "--vdd", "1.8", "--diff", "v(diff)"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "rise and fall swapped" in captured.err


def test_kickback_after_the_step():
    # A 100 mV step read at the core inputs: the comparator pulls them back 6 mV and lets go
    # again before out rises, which must not end the step's window
    time = time_grid()
    diff = input_steps(time, -0.1, [(20e-9, 0.1), (21e-9, 0.094), (23e-9, 0.1), (60e-9, -0.1)], ringing=0)
    up, down = 20e-9 + EDGE / 2, 60e-9 + EDGE / 2
    out = output_edges(time, [(up + 3e-9, True), (down + 2.5e-9, False)])

    figures = delays(time, diff, out)

    assert figures["rise_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["fall_ns"] == pytest.approx(2.5, abs=0.01)
