from pathlib import Path

import numpy as np
import pytest

import zcd.count
from zcd.count import CountError, delay10_figures, loop_figures, main, predict, step_figures, time_average, transition_times
from zcd.waveform import WaveformError

CASES = Path(__file__).parent / "cases"

VDD = 1.8
STEP = 5e-9             # plus every corner of the piecewise-linear signals
EDGE = 200e-12
PERIOD = 20e-9          # 50 MHz clk, first rising edge at 10 ns
CLOCK_TO_OUT = 0.5e-9
TAP_HIGH = 10e-3
TAP_LOW = 0.0
START_CYCLE = 5         # clk edge that raises test_mode, at 110 ns
LOOP_WINDOW = (16, 116)
RING_MODE_CYCLE = 340   # cycles after START_CYCLE
READOUT_CYCLE = 572
END_CYCLE = 620


# SYNTHETIC SEQUENCE
def clk_edge(cycle):
    return 10e-9 + cycle * PERIOD


def piecewise(changes, start, edge=EDGE):
    # Changes are (time of the midpoint, new value), each a linear ramp of the given length
    points, values, value = [0.0], [start], start
    for moment, new in sorted(changes):
        points += [moment - edge / 2, moment + edge / 2]
        values += [value, new]
        value = new
    return points, values


def word(value, width):
    return [int(bit) for bit in f"{value:0{width}b}"]


def loop_edges(first, until, swap_up, swap_down, step_rise, step_fall):
    """Out edges as (time, rising) and core swaps as (time, positive) of a running loop."""
    out, swaps = [], []
    moment = first
    while moment < until:
        out.append((moment, True))
        swaps.append((moment + swap_up, False))
        moment += swap_up + step_fall
        out.append((moment, False))
        swaps.append((moment + swap_down, True))
        moment += swap_down + step_rise
    return out, swaps


def sequence_bench(swap_up=21e-9, swap_down=23e-9, step_rise=8e-9, step_fall=7e-9, loop_span=None, swapping=True, words=(34, 295, 215),
                   ring_period=43e-9, ring_edge=EDGE):
    signals = {}

    # CLOCK AND MODES
    clk_rises = [clk_edge(cycle) for cycle in range(START_CYCLE + END_CYCLE)]
    clk = [(moment + offset, VDD * level) for moment in clk_rises for offset, level in ((0, 1), (PERIOD / 2, 0))]
    signals["v(clk)"] = piecewise(clk, 0.0)
    raised = clk_edge(START_CYCLE) + CLOCK_TO_OUT
    ring_raised = clk_edge(START_CYCLE + RING_MODE_CYCLE) + CLOCK_TO_OUT
    lowered = clk_edge(START_CYCLE + READOUT_CYCLE + 33) + CLOCK_TO_OUT
    signals["v(test_mode)"] = piecewise([(raised, VDD), (lowered, 0.0)], 0.0)
    signals["v(ring_mode)"] = piecewise([(ring_raised, VDD), (lowered, 0.0)], 0.0)

    # LOOP
    # out rises first, so the core starts positive, and ring follows the latch
    first, until = loop_span or (raised + 52.7e-9, ring_raised - 60e-9)
    out, swaps = loop_edges(first, until, swap_up, swap_down, step_rise, step_fall)
    signals["v(out)"] = piecewise([(moment, VDD * rising) for moment, rising in out], 0.0)
    if not swapping:
        swaps = []
    signals["v(xdut.inp_core)"] = piecewise([(moment, TAP_HIGH if positive else TAP_LOW) for moment, positive in swaps], TAP_HIGH)
    signals["v(xdut.inn_core)"] = piecewise([(moment, TAP_LOW if positive else TAP_HIGH) for moment, positive in swaps], TAP_LOW)
    signals["v(xdut.tap_high)"] = [0.0], [TAP_HIGH]

    # RING
    ring = [(moment, 0.0 if positive else VDD) for moment, positive in swaps]
    if ring_period:
        moment = ring_raised + 62.9e-9
        while moment < lowered:
            ring += [(moment, VDD), (moment + ring_period / 2, 0.0)]
            moment += ring_period
    signals["v(ring)"] = piecewise(ring, 0.0, ring_edge)

    # READ-OUT
    bits = sum((word(value, width) for value, width in zip(words, (10, 11, 11))), [])
    launch = [clk_edge(START_CYCLE + READOUT_CYCLE + index) + CLOCK_TO_OUT for index in range(len(bits) + 1)]
    signals["v(sdo)"] = piecewise([(moment, VDD * bit) for moment, bit in zip(launch, [*bits, 0])], 0.0)
    signals["v(sdo_valid)"] = piecewise([(launch[0], VDD), (launch[-1], 0.0)], 0.0)

    # SAMPLING
    end = clk_edge(START_CYCLE + END_CYCLE)
    corners = np.concatenate([points for points, _ in signals.values()])
    time = np.unique(np.concatenate([np.arange(0, end, STEP), corners[corners < end]]))
    return time, {name: np.interp(time, points, values) for name, (points, values) in signals.items()}


def write_sequence(write_waveform, path, **options):
    return write_waveform(path, *sequence_bench(**options))


# LOOP FIGURES
@pytest.mark.parametrize(
    "swap_up, swap_down, step_rise, step_fall",
    [(21e-9, 23e-9, 8e-9, 7e-9), (23e-9, 21e-9, 8e-9, 7e-9), (21e-9, 23e-9, 7e-9, 8e-9), (23e-9, 21e-9, 7e-9, 8e-9)],
)
def test_loop_figures(tmp_path, write_waveform, swap_up, swap_down, step_rise, step_fall):
    options = dict(swap_up=swap_up, swap_down=swap_down, step_rise=step_rise, step_fall=step_fall)
    path = write_sequence(write_waveform, tmp_path / "sequence.txt", **options)

    figures = loop_figures(path, VDD)

    assert figures["swap_up_ns"] == pytest.approx(swap_up * 1e9, rel=0.01)
    assert figures["swap_down_ns"] == pytest.approx(swap_down * 1e9, rel=0.01)
    assert figures["half_high_ns"] == pytest.approx((swap_up + step_fall) * 1e9, rel=0.01)
    assert figures["half_low_ns"] == pytest.approx((swap_down + step_rise) * 1e9, rel=0.01)
    assert figures["tap_high_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["tap_low_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["ladder_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["ring_period_ns"] == pytest.approx(43.0, rel=0.01)
    assert figures["clock_period_ns"] == pytest.approx(20.0)
    assert figures["ring_transition_ns"] == pytest.approx(0.8 * EDGE * 1e9, rel=0.01)
    assert (figures["loop_count"], figures["loop_time"], figures["ring_time"]) == (34, 295, 215)


# TIME AVERAGE
# One level for 90 ns in 10 points, the other for the last 10 ns in 1000 points
@pytest.mark.parametrize("first, last, mean", [(10e-3, 20e-3, 11e-3), (20e-3, 10e-3, 19e-3)])
def test_time_average_ignores_step_density(first, last, mean):
    time = np.concatenate([np.linspace(0, 90e-9, 10), np.linspace(90.001e-9, 100e-9, 1000)])
    values = np.where(time <= 90e-9, first, last)
    assert time_average(time, values, -1.0, 1.0) == pytest.approx(mean, rel=0.002)
    assert time_average(time, values, 95e-9, 1.0) == pytest.approx(last)


def test_time_average_needs_two_points():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(CountError, match="fewer than two points"):
        time_average(time, np.ones_like(time), 41e-9, 49e-9)


@pytest.mark.parametrize("words", [(34, 295, 215), (34, 215, 295), (1023, 2047, 1)])
def test_words_in_order(tmp_path, write_waveform, words):
    figures = loop_figures(write_sequence(write_waveform, tmp_path / "sequence.txt", words=words), VDD)

    assert (figures["loop_count"], figures["loop_time"], figures["ring_time"]) == words


def test_slow_ring_edge(tmp_path, write_waveform):
    figures = loop_figures(write_sequence(write_waveform, tmp_path / "sequence.txt", ring_edge=2e-9), VDD)

    assert figures["ring_transition_ns"] == pytest.approx(1.6, rel=0.01)


def test_transition_times_both_edges():
    # a 1 ns rise and a 3 ns fall, then a glitch that never reaches 90%
    time = np.arange(0, 100e-9, 10e-12)
    points = [0, 10e-9, 11e-9, 40e-9, 43e-9, 60e-9, 61e-9, 62e-9]
    values = [0, 0, VDD, VDD, 0, 0, 0.5 * VDD, 0]
    found = transition_times(time, np.interp(time, points, values), VDD)

    assert sorted(found * 1e9) == pytest.approx([0.8, 2.4], abs=0.02)


@pytest.mark.parametrize("cycles", [0, 1])
def test_loop_too_short(tmp_path, write_waveform, cycles):
    # One cycle gives two out edges, starting well inside the window
    first = clk_edge(START_CYCLE + 40)
    span = (first, first + cycles * 59e-9 - 1e-9) if cycles else (first, first)
    path = write_sequence(write_waveform, tmp_path / "sequence.txt", loop_span=span)

    with pytest.raises(CountError, match=f"gives {2 * cycles} out edges in its window, too few"):
        loop_figures(path, VDD)


@pytest.mark.parametrize("ring_period", [0, 3e-6])
def test_ring_too_slow(tmp_path, write_waveform, ring_period):
    path = write_sequence(write_waveform, tmp_path / "sequence.txt", ring_period=ring_period)

    with pytest.raises(CountError, match="ring gives [0-2] rising edges in ring mode, too few"):
        loop_figures(path, VDD)


def test_core_never_swaps(tmp_path, write_waveform):
    path = write_sequence(write_waveform, tmp_path / "sequence.txt", swapping=False)

    with pytest.raises(CountError, match="never swap"):
        loop_figures(path, VDD)


def test_missing_sequence_waveform(tmp_path):
    with pytest.raises(WaveformError, match="file not found"):
        loop_figures(tmp_path / "sequence.txt", VDD)


def test_sequence_without_a_column(tmp_path, write_waveform):
    path = write_sequence(write_waveform, tmp_path / "sequence.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.replace("v(ring)", "v(rung)") for line in lines) + "\n")

    with pytest.raises(WaveformError, match="column 'v\\(ring\\)' is missing"):
        loop_figures(path, VDD)


@pytest.mark.parametrize("case, message", [
    ("garbled.dat", "is not a number"),
    ("short_row.dat", "values where the header names"),
    ("empty.dat", "file is empty"),
])
def test_garbled_waveforms(case, message):
    with pytest.raises(WaveformError, match=message):
        loop_figures(CASES / case, VDD)
    with pytest.raises(WaveformError, match=message):
        step_figures(CASES / case, VDD)


# STEP FIGURES
@pytest.mark.parametrize("rise, fall", [(8e-9, 7e-9), (7e-9, 8e-9)])
def test_step_figures(tmp_path, write_waveform, rise, fall):
    # Taps swap at 100 and 200 ns as in the step bench
    time = np.arange(0, 300e-9, 0.1e-9)
    swaps = [(100e-9, True), (200e-9, False)]
    inp = np.interp(time, *piecewise([(moment, TAP_HIGH if up else TAP_LOW) for moment, up in swaps], TAP_LOW))
    inn = np.interp(time, *piecewise([(moment, TAP_LOW if up else TAP_HIGH) for moment, up in swaps], TAP_HIGH))
    out = np.interp(time, *piecewise([(100e-9 + rise, VDD), (200e-9 + fall, 0.0)], 0.0))
    path = write_waveform(tmp_path / "step.txt", time, {"v(out)": out, "v(xdut.inp_core)": inp, "v(xdut.inn_core)": inn})

    figures = step_figures(path, VDD)

    assert figures["step_rise_ns"] == pytest.approx(rise * 1e9, rel=0.01)
    assert figures["step_fall_ns"] == pytest.approx(fall * 1e9, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(8.2e-9, 7.5e-9), (7.5e-9, 8.2e-9)])
def test_delay10_figures_from_the_pins(tmp_path, write_waveform, rise, fall):
    # -100 mV held, +10 mV at 60 ns, +100 mV held, -10 mV at 180 ns, as the 10 mV bench steps
    time = np.arange(0, 240e-9, 0.1e-9)
    levels = [(60e-9, 5e-3), (120e-9, 50e-3), (180e-9, -5e-3)]
    srcp = np.interp(time, *piecewise(levels, -50e-3))
    srcn = np.interp(time, *piecewise([(moment, -level) for moment, level in levels], 50e-3))
    out = np.interp(time, *piecewise([(60e-9 + rise, VDD), (180e-9 + fall, 0.0)], 0.0))
    path = write_waveform(tmp_path / "delay.txt", time, {"v(srcp)": srcp, "v(srcn)": srcn, "v(out)": out})

    figures = delay10_figures(path, VDD)

    assert figures["delay10_rise_ns"] == pytest.approx(rise * 1e9, rel=0.01)
    assert figures["delay10_fall_ns"] == pytest.approx(fall * 1e9, rel=0.01)


def test_delay10_figures_missing(tmp_path):
    with pytest.raises(WaveformError, match="file not found"):
        delay10_figures(tmp_path / "delay.txt", VDD)


# PREDICTION
def delays(step_rise=8.0, step_fall=7.0, swap_up=21.0, swap_down=22.0, loop_count=35, loop_time=290, ring_time=215,
           ring_period=43.0, delay10=(8.2, 7.5)):
    figures = {"step_rise_ns": step_rise, "step_fall_ns": step_fall, "swap_up_ns": swap_up, "swap_down_ns": swap_down,
               "half_high_ns": swap_up + step_fall, "half_low_ns": swap_down + step_rise, "ring_period_ns": ring_period,
               "clock_period_ns": 20.0, "loop_count": loop_count, "loop_time": loop_time, "ring_time": ring_time}
    if delay10:
        figures |= {"delay10_rise_ns": delay10[0], "delay10_fall_ns": delay10[1]}
    return figures


def test_predicted_count():
    result = predict(delays())

    assert result["predicted_period_ns"] == pytest.approx(58.0)
    assert result["predicted_count"] == pytest.approx(2000 / 58)


@pytest.mark.parametrize("loop_count, error_pct", [(35, 1.5), (34, -1.4), (2000 / 58, 0.0)])
def test_error_sign(loop_count, error_pct):
    assert predict(delays(loop_count=loop_count))["error_pct"] == pytest.approx(error_pct, abs=1e-9)


@pytest.mark.parametrize(
    "figures",
    [
        delays(swap_up=22.0, swap_down=21.0),
        delays(step_rise=7.0, step_fall=8.0),
        delays(step_rise=7.0, step_fall=8.0, swap_up=22.0, swap_down=21.0),
        delays(delay10=(7.5, 8.2)),
    ],
)
def test_order_of_delays(figures):
    assert predict(figures) == pytest.approx(predict(delays()))


def test_tester_delay_sum():
    # 290 less 215 cycles of 20 ns over 100 periods
    result = predict(delays())

    assert result["tester_delay_sum_ns"] == pytest.approx(15.0)
    assert result["tester_resolution_ns"] == pytest.approx(0.4)
    assert result["tester_resolution_pct"] == pytest.approx(100 * 0.4 / 15.0)


@pytest.mark.parametrize("loop_time, ring_time, sum_ns", [(300, 215, 17.0), (215, 140, 15.0), (290, 225, 13.0)])
def test_tester_delay_from_times(loop_time, ring_time, sum_ns):
    result = predict(delays(loop_time=loop_time, ring_time=ring_time))

    assert result["tester_delay_sum_ns"] == pytest.approx(sum_ns)
    assert result["delay_sum_error_pct"] == pytest.approx(100 * (sum_ns - 15.0) / 15.0)
    assert result["tester_vs_delay10_pct"] == pytest.approx(100 * (sum_ns - 15.7) / 15.7)
    assert result["tap_delay_ratio"] == pytest.approx(sum_ns / 15.7)


@pytest.mark.parametrize("step_rise, step_fall", [(8.0, 7.0), (7.0, 8.0)])
def test_timed_delay_sum(step_rise, step_fall):
    # a loop of 58 ns less a ring of 42 ns gives 16 ns, whatever the counts read
    result = predict(delays(step_rise=step_rise, step_fall=step_fall, ring_period=42.0, loop_time=0))

    assert result["timed_delay_sum_ns"] == pytest.approx(16.0)


def test_slow_comparator_shows_in_times():
    # 16 ns edges and 18 ns swaps against 12 ns edges and 22 ns swaps: the same loop time,
    # but the ring time moves, so the tester's sum is 8 ns larger
    good = predict(delays(step_rise=12.0, step_fall=12.0, swap_up=22.0, swap_down=22.0, loop_time=340, ring_time=220))
    slow = predict(delays(step_rise=16.0, step_fall=16.0, swap_up=18.0, swap_down=18.0, loop_time=340, ring_time=180))

    assert slow["tester_delay_sum_ns"] - good["tester_delay_sum_ns"] == pytest.approx(8.0)
    assert 8.0 > 2 * good["tester_resolution_ns"]


@pytest.mark.parametrize("loop_time, ring_time", [(0, 215), (290, 0)])
def test_no_tester_figure_from_timed_out_time(loop_time, ring_time):
    result = predict(delays(loop_time=loop_time, ring_time=ring_time))

    for name in ("tester_delay_sum_ns", "delay_sum_error_pct", "tester_resolution_pct", "tester_vs_delay10_pct"):
        assert name not in result


def test_no_bench_comparison_without_the_10mv_delays():
    result = predict(delays(delay10=None))

    assert "tester_delay_sum_ns" in result
    assert "tester_vs_delay10_pct" not in result


# COMMAND
@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*arguments):
        raise AssertionError("ngspice was called")

    monkeypatch.setattr(zcd.count, "run", refuse)
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def test_main_without_supply(no_simulation, capsys):
    assert main([]) != 0

    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "zcd.count: SIGNOFF_VDD is not set\n"


def test_main_without_files(no_simulation, capsys):
    no_simulation.setenv("SIGNOFF_VDD", "1.8")

    assert main([]) != 0

    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER is not set" in captured.err
    assert "signoff sim" in captured.err
