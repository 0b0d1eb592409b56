import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zcd.function import evaluate, main

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 5e-9             # plus every corner of the piecewise-linear signals
EDGE = 200e-12
PERIOD = 20e-9          # 50 MHz clk, first rising edge at 10 ns
CLOCK_TO_OUT = 0.5e-9
SWING = 20e-3
LATENCY = 5e-9
LOOP_EDGES = 35
LOOP_TIME = 290         # 100 periods of 58 ns in 20 ns cycles
RING_TIME = 200         # 100 periods of 40 ns
SWAP = 21e-9            # ring follows out through the swap delay in the loop phase

# Ramps as (start, length, upward). The +-10 mV points sit a quarter of the length either
# side of zero, 20 ns on the fast ramps and 50 ns on the slow ones.
RAMPS = [(50e-9, 80e-9, True), (250e-9, 80e-9, False), (450e-9, 200e-9, True), (800e-9, 200e-9, False)]
START_CYCLE = 55        # clk edge that raises test_mode, at 1110 ns
LOOP_WINDOW = (16, 116)
RING_MODE_CYCLE = 340   # cycles after START_CYCLE
READOUT_CYCLE = 572
END_CYCLE = 620


# SYNTHETIC BENCH
def zero(ramp):
    start, length, _ = RAMPS[ramp]
    return start + length / 2


def clk_edge(cycle):
    return 10e-9 + cycle * PERIOD


def digital(changes, start=0):
    # Changes are (time of the vdd/2 crossing, new level), each a linear EDGE ramp
    points, values, level = [0.0], [start], start
    for moment, new in sorted(changes):
        points += [moment - EDGE / 2, moment + EDGE / 2]
        values += [level, new]
        level = new
    return points, [VDD * value for value in values]


def oscillation(first, period, until, delay=0.0):
    rises = np.arange(first, until, period)
    return rises, [(moment + delay + offset, level) for moment in rises for offset, level in ((0, 1), (period / 2, 0))]


def word(value, width):
    return [int(bit) for bit in f"{value:0{width}b}"]


def function_bench(decisions=None, loop_period=58e-9, ring_period=40e-9, words=None, mode_changes=None, mode_start=0, end_cycle=END_CYCLE):
    """Columns of the whole-circuit bench, and the out edges inside the loop window."""
    signals = {}

    # INPUT RAMPS
    points, values = [0.0], [-SWING]
    for start, length, upward in RAMPS:
        points += [start, start + length]
        values += [-SWING, SWING] if upward else [SWING, -SWING]
    signals["v(srcp)"] = points, values
    signals["v(srcn)"] = [0.0], [0.0]

    # DECISIONS
    # Each ramp's out edges are (time from its zero, rising)
    if decisions is None:
        decisions = [[(LATENCY, upward)] for _, _, upward in RAMPS]
    changes = [(zero(ramp) + delay, int(rising)) for ramp, edges in enumerate(decisions) for delay, rising in edges]

    # CLOCK AND MODES
    clk_rises = [clk_edge(cycle) for cycle in range(START_CYCLE + end_cycle)]
    signals["v(clk)"] = digital([(moment + offset, level) for moment in clk_rises for offset, level in ((0, 1), (PERIOD / 2, 0))])
    raised = clk_edge(START_CYCLE) + CLOCK_TO_OUT
    ring_raised = clk_edge(START_CYCLE + RING_MODE_CYCLE) + CLOCK_TO_OUT
    ring_lowered = clk_edge(START_CYCLE + READOUT_CYCLE + 33) + CLOCK_TO_OUT
    signals["v(test_mode)"] = digital([(raised, 1), (ring_lowered, 0)] if mode_changes is None else mode_changes, mode_start)
    signals["v(ring_mode)"] = digital([(ring_raised, 1), (ring_lowered, 0)])

    # LOOP AND RING
    loop_open, loop_close = (clk_edge(START_CYCLE + cycle) for cycle in LOOP_WINDOW)
    loop_rises, loop_changes = oscillation(raised + 103.3e-9, loop_period, ring_raised - 30e-9) if loop_period else ([], [])
    _, swap_changes = oscillation(raised + 103.3e-9, loop_period, ring_raised - 30e-9, SWAP) if loop_period else ([], [])
    _, ring_changes = oscillation(ring_raised + 62.9e-9, ring_period, ring_lowered) if ring_period else ([], [])
    signals["v(out)"] = digital(changes + loop_changes)
    signals["v(ring)"] = digital(swap_changes + ring_changes)
    edges = sum(loop_open <= moment < loop_close for moment in loop_rises)

    # READ-OUT
    if words is None:
        words = (edges, LOOP_TIME if loop_period else 0, RING_TIME if ring_period else 0)
    bits = sum((word(value, width) for value, width in zip(words, (10, 11, 11))), [])
    launch = [clk_edge(START_CYCLE + READOUT_CYCLE + index) + CLOCK_TO_OUT for index in range(len(bits) + 1)]
    signals["v(sdo)"] = digital(list(zip(launch, [*bits, 0])))
    signals["v(sdo_valid)"] = digital([(launch[0], 1), (launch[-1], 0)])

    # SAMPLING
    # Every corner is a time point, so the interpolated crossings are exact.
    end = clk_edge(START_CYCLE + end_cycle)
    corners = np.concatenate([points for points, _ in signals.values()])
    time = np.unique(np.concatenate([np.arange(0, end, STEP), corners[corners < end]]))
    columns = {name: np.interp(time, points, values) for name, (points, values) in signals.items()}
    return time, columns, edges


def run_bench(path, write_waveform, **options):
    time, columns, edges = function_bench(**options)
    figures, faults = evaluate(write_waveform(path, time, columns), VDD)
    return figures, faults, edges


def with_ramp(ramp, edges):
    decisions = [[(LATENCY, upward)] for _, _, upward in RAMPS]
    decisions[ramp] = edges
    return decisions


# GOOD CIRCUIT
def test_clean_run(tmp_path, write_waveform):
    figures, faults, loop_edges = run_bench(tmp_path / "function.txt", write_waveform)

    assert faults == []
    assert figures["errors"] == 0
    assert figures["decisions"] == 4
    for index in range(1, 5):
        assert figures[f"latency_{index}_ns"] == pytest.approx(5.0, abs=0.05)
    assert loop_edges == LOOP_EDGES
    assert (figures["loop_count"], figures["loop_edges"]) == (LOOP_EDGES, LOOP_EDGES)
    assert (figures["loop_time"], figures["loop_time_expected"]) == (LOOP_TIME, pytest.approx(LOOP_TIME, abs=1e-6))
    assert (figures["ring_time"], figures["ring_time_expected"]) == (RING_TIME, pytest.approx(RING_TIME, abs=1e-6))


def test_latency_follows_each_ramp(tmp_path, write_waveform):
    decisions = [[(delay, upward)] for delay, (_, _, upward) in zip((2e-9, 9e-9, -30e-9, 40e-9), RAMPS)]

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=decisions)

    assert faults == []
    assert [figures[f"latency_{index}_ns"] for index in range(1, 5)] == pytest.approx([2.0, 9.0, -30.0, 40.0], abs=0.05)


def test_command_line(tmp_path, write_waveform, root):
    time, columns, _ = function_bench()
    path = write_waveform(tmp_path / "function.txt", time, columns)

    result = subprocess.run(
        [sys.executable, "-m", "zcd.function", str(path), "--vdd", "1.8"],
        capture_output=True,
        text=True,
        cwd=root,
    )

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "errors = 0" in lines
    assert "decisions = 4" in lines
    assert "latency_1_ns = 5.0000" in lines
    assert not any(line.startswith("#") for line in lines)


# DECISION TIMING
# Fast ramps have their +10 mV point 20 ns after zero, so the limit is 35 ns. Slow ramps
# have it 50 ns after zero, so the limit is 65 ns.
@pytest.mark.parametrize(
    "ramp, delay, late",
    [(0, 33e-9, False), (0, 37e-9, True), (1, 37e-9, True), (2, 37e-9, False), (2, 63e-9, False), (2, 67e-9, True), (3, 67e-9, True)],
)
def test_late_decision(tmp_path, write_waveform, ramp, delay, late):
    decisions = with_ramp(ramp, [(delay, RAMPS[ramp][2])])

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=decisions)

    assert faults == ([f"ramp {ramp + 1}: late"] if late else [])
    assert figures["errors"] == int(late)
    assert figures["decisions"] == 4 - int(late)
    assert figures[f"latency_{ramp + 1}_ns"] == pytest.approx(delay * 1e9, abs=0.05)


@pytest.mark.parametrize(
    "ramp, delay, early",
    [(0, -18e-9, False), (0, -22e-9, True), (1, -22e-9, True), (2, -22e-9, False), (2, -48e-9, False), (2, -52e-9, True), (3, -52e-9, True)],
)
def test_early_decision(tmp_path, write_waveform, ramp, delay, early):
    decisions = with_ramp(ramp, [(delay, RAMPS[ramp][2])])

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=decisions)

    assert faults == ([f"ramp {ramp + 1}: early"] if early else [])
    assert figures["errors"] == int(early)
    assert figures["decisions"] == 4 - int(early)


# DECISION FAULTS
def test_missed_decision(tmp_path, write_waveform):
    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=with_ramp(3, []))

    assert faults == ["ramp 4: missed"]
    assert figures["errors"] == 1
    assert figures["decisions"] == 3
    assert np.isnan(figures["latency_4_ns"])


def test_bounce_is_wrong_and_extra(tmp_path, write_waveform):
    # out falls on time, rises again 25 ns later and falls for good 5 ns after that
    decisions = with_ramp(1, [(LATENCY, False), (30e-9, True), (35e-9, False)])

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=decisions)

    assert faults == ["ramp 2: wrong", "ramp 2: extra"]
    assert figures["errors"] == 2
    assert figures["decisions"] == 3
    assert figures["latency_2_ns"] == pytest.approx(5.0, abs=0.05)


def test_wrong_direction_only(tmp_path, write_waveform):
    # out misses ramp 1, so on ramp 2 it can only rise, the wrong way
    decisions = [[], [(LATENCY, True)], [], [(LATENCY, False)]]

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=decisions)

    assert faults == ["ramp 1: missed", "ramp 2: missed", "ramp 2: wrong", "ramp 3: missed"]
    assert figures["errors"] == 4
    assert figures["decisions"] == 1


def test_every_fault_counted(tmp_path, write_waveform):
    decisions = [[(LATENCY, True)], [(LATENCY, False), (30e-9, True), (35e-9, False)], [(LATENCY, True)], []]

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=decisions)

    assert faults == ["ramp 2: wrong", "ramp 2: extra", "ramp 4: missed"]
    assert figures["errors"] == 3
    assert figures["decisions"] == 2


# READ-OUT
@pytest.mark.parametrize("offset, error", [(2, True), (-2, True), (1, False), (-1, False)])
def test_count_against_edges(tmp_path, write_waveform, offset, error):
    words = (LOOP_EDGES + offset, LOOP_TIME, RING_TIME)

    figures, faults, edges = run_bench(tmp_path / "function.txt", write_waveform, words=words)

    assert edges == LOOP_EDGES
    assert figures["loop_count"] == LOOP_EDGES + offset
    assert faults == ([f"loop count {LOOP_EDGES + offset} against {LOOP_EDGES} edges in its window"] if error else [])
    assert figures["errors"] == int(error)
    assert figures["decisions"] == 4


@pytest.mark.parametrize("name, offset, error", [("loop", 3, True), ("loop", -3, True), ("loop", 2, False), ("ring", 3, True), ("ring", -3, True), ("ring", -2, False)])
def test_time_against_periods(tmp_path, write_waveform, name, offset, error):
    times = {"loop": LOOP_TIME, "ring": RING_TIME}
    times[name] += offset

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, words=(LOOP_EDGES, times["loop"], times["ring"]))

    expected = {"loop": LOOP_TIME, "ring": RING_TIME}[name]
    assert figures[f"{name}_time"] == times[name]
    assert faults == ([f"{name} time {times[name]} cycles against {expected:.1f} from the ring's periods"] if error else [])
    assert figures["errors"] == int(error)


def test_dead_loop(tmp_path, write_waveform):
    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, loop_period=None)

    assert (figures["loop_count"], figures["loop_edges"], figures["loop_time"]) == (0, 0, 0)
    assert faults == ["loop count is 0: no oscillation in test mode", "loop time is 0: timed out"]
    assert figures["errors"] == 2


def test_dead_ring(tmp_path, write_waveform):
    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, ring_period=None)

    assert figures["ring_time"] == 0
    assert np.isnan(figures["ring_time_expected"])
    assert faults == ["ring time is 0: timed out"]
    assert figures["errors"] == 1


def test_time_read_from_a_dead_ring(tmp_path, write_waveform):
    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, ring_period=None, words=(LOOP_EDGES, LOOP_TIME, RING_TIME))

    assert faults == [f"ring time {RING_TIME} cycles, but ring has too few edges in the ring phase to time"]


# BOTH ORDERS
@pytest.mark.parametrize("first, second", [("late", "early"), ("early", "late")])
def test_faults_on_two_ramps(tmp_path, write_waveform, first, second):
    fast = {"late": 40e-9, "early": -25e-9}
    slow = {"late": 70e-9, "early": -55e-9}
    decisions = with_ramp(0, [(fast[first], True)])
    decisions[2] = [(slow[second], True)]

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=decisions)

    assert faults == [f"ramp 1: {first}", f"ramp 3: {second}"]
    assert figures["errors"] == 2
    assert figures["decisions"] == 2
    assert figures["latency_1_ns"] == pytest.approx(fast[first] * 1e9, abs=0.05)
    assert figures["latency_3_ns"] == pytest.approx(slow[second] * 1e9, abs=0.05)


@pytest.mark.parametrize("words, name", [((LOOP_EDGES + 2, LOOP_TIME + 1, RING_TIME), "loop count"), ((LOOP_EDGES + 1, LOOP_TIME, RING_TIME - 4), "ring time"), ((LOOP_EDGES - 1, LOOP_TIME + 5, RING_TIME), "loop time")])
def test_one_word_off(tmp_path, write_waveform, words, name):
    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, words=words)

    assert len(faults) == 1
    assert faults[0].startswith(name)
    assert figures["errors"] == 1


@pytest.mark.parametrize("order", ["bounce first", "bounce last"])
def test_latency_from_first_right_edge(tmp_path, write_waveform, order):
    edges = [(-10e-9, True), (-5e-9, False), (LATENCY, True)] if order == "bounce first" else [(LATENCY, True), (15e-9, False), (20e-9, True)]

    figures, faults, _ = run_bench(tmp_path / "function.txt", write_waveform, decisions=with_ramp(2, edges))

    assert faults == ["ramp 3: wrong", "ramp 3: extra"]
    assert figures["latency_3_ns"] == pytest.approx(edges[0][0] * 1e9, abs=0.05)


# UNUSABLE WAVEFORMS
def bad_waveform(kind, folder, write_waveform):
    if kind == "missing":
        return folder / "missing.txt", "file not found"
    if kind == "empty":
        return CASES / "empty.dat", "file is empty"
    if kind == "garbled":
        return CASES / "garbled.dat", "is not a number"
    if kind == "wrong columns":
        time, columns, _ = function_bench()
        del columns["v(sdo)"]
        return write_waveform(folder / "function.txt", time, columns), "column 'v(sdo)' is missing"
    if kind == "no test_mode rise":
        time, columns, _ = function_bench(mode_changes=[])
        return write_waveform(folder / "function.txt", time, columns), "test_mode never rises"
    if kind == "test_mode only falls":
        time, columns, _ = function_bench(mode_changes=[(30e-9, 0)], mode_start=1)
        return write_waveform(folder / "function.txt", time, columns), "test_mode never rises"
    if kind == "ends early":
        time, columns, _ = function_bench(end_cycle=100)
        return write_waveform(folder / "function.txt", time, columns), "ends before the loop window closes"
    if kind == "no ring phase":
        time, columns, _ = function_bench(end_cycle=300)
        return write_waveform(folder / "function.txt", time, columns), "ring_mode never rises after test_mode"
    if kind == "ring phase open":
        time, columns, _ = function_bench(end_cycle=500)
        return write_waveform(folder / "function.txt", time, columns), "ends before ring_mode falls"
    raise ValueError(kind)


def without_signoff():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "no test_mode rise"])
def test_command_line_refuses(tmp_path, write_waveform, root, kind):
    path, message = bad_waveform(kind, tmp_path, write_waveform)

    result = subprocess.run(
        [sys.executable, "-m", "zcd.function", str(path), "--vdd", "1.8"],
        capture_output=True,
        text=True,
        cwd=root,
        env=without_signoff(),
    )

    assert result.returncode != 0
    assert "errors =" not in result.stdout
    assert result.stderr.startswith("zcd.function: ")
    assert message in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize(
    "kind",
    ["wrong columns", "ends early", "no ring phase", "ring phase open", "test_mode only falls"],
)
def test_main_refuses(tmp_path, write_waveform, monkeypatch, capsys, kind):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    path, message = bad_waveform(kind, tmp_path, write_waveform)

    assert main([str(path), "--vdd", "1.8"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_test_mode_high_before_reset(tmp_path, write_waveform):
    # test_mode may leave the logic high until reset, ahead of the real rise at START_CYCLE
    time, columns, _ = function_bench(mode_changes=[(30e-9, 0), (clk_edge(START_CYCLE) + CLOCK_TO_OUT, 1)], mode_start=1)

    figures, faults = evaluate(write_waveform(tmp_path / "function.txt", time, columns), VDD)

    assert faults == []
    assert figures["decisions"] == 4
