import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from zcd.readout import ReadoutError, count_rising_edges, decode_sdo, rising_edges
from zcd.waveform import WaveformError, crossings, find_file, read_waveform, supply_from_environment

# A decision may come as early as the ramp's -10 mV point (the offset limit) and as late
# as its +10 mV point plus the 10 mV delay limit, mirrored for falling ramps.
OFFSET_LIMIT = 10e-3
DELAY_LIMIT = 15e-9

# Window of the loop count, in clk cycles after the edge that raises test_mode
LOOP_WINDOW = (16, 116)
LEAST_COUNT = 1
PERIODS = 100           # ring periods timed in clk cycles in each mode
TIME_TOLERANCE = 2      # clk cycles, one at each end of the timed span


class FunctionError(Exception):
    pass


@dataclass
class Decision:
    zero: float                 # time the input crosses zero
    rising: bool                # out must rise
    earliest: float
    latest: float
    edges: list = field(default_factory=list)   # (time, rising) of out in this ramp's span

    def faults(self):
        right = [time for time, rising in self.edges if rising == self.rising]
        found = []
        if not right:
            found.append("missed")
        if any(rising != self.rising for _, rising in self.edges):
            found.append("wrong")
        if len(self.edges) > 1:
            found.append("extra")
        if right and right[0] < self.earliest:
            found.append("early")
        if right and right[0] > self.latest:
            found.append("late")
        return found

    def latency(self):
        right = [time for time, rising in self.edges if rising == self.rising]
        return right[0] - self.zero if right else float("nan")


def ramp_decisions(time, vin, out, vdd, start, stop):
    """One decision for each zero crossing of vin between start and stop."""
    span = (time >= start) & (time <= stop)
    zeros, upward = crossings(time[span], vin[span], 0.0)
    if not zeros.size:
        raise FunctionError("the input never crosses zero before the test sequence")

    out_times, out_rising = crossings(time, out, vdd / 2)
    bounds = np.concatenate(([start], (zeros[1:] + zeros[:-1]) / 2, [stop]))
    decisions = []
    for index, (zero, rising) in enumerate(zip(zeros, upward)):
        sign = 1.0 if rising else -1.0
        early_times, _ = crossings(time, sign * vin, -OFFSET_LIMIT)
        late_times, _ = crossings(time, sign * vin, OFFSET_LIMIT)
        earlier = early_times[early_times <= zero]
        later = late_times[late_times >= zero]
        if not earlier.size or not later.size:
            raise FunctionError(f"the ramp through zero at {zero * 1e9:.1f} ns does not span +-{OFFSET_LIMIT * 1e3:g} mV")
        decision = Decision(zero, bool(rising), earlier[-1], later[0] + DELAY_LIMIT)
        inside = (out_times >= bounds[index]) & (out_times < bounds[index + 1])
        decision.edges = list(zip(out_times[inside], out_rising[inside]))
        decisions.append(decision)
    return decisions


def first_rise(time, signal, vdd, name):
    times, rising = crossings(time, signal, vdd / 2)
    raised = times[rising]
    if not raised.size:
        raise FunctionError(f"{name} never rises, so no test sequence ran")
    return raised[0]


def loop_window(time, clk, test_mode, vdd):
    """The 2 us loop window, from the clk edge that raised test_mode."""
    raised = first_rise(time, test_mode, vdd, "test_mode")
    edges = rising_edges(time, clk, vdd)
    before = np.flatnonzero(edges <= raised)
    if not before.size:
        raise FunctionError("no clk edge before test_mode rises")
    first = before[-1]
    if first + LOOP_WINDOW[1] >= edges.size:
        raise FunctionError("the waveform ends before the loop window closes")
    return edges[first + LOOP_WINDOW[0]], edges[first + LOOP_WINDOW[1]]


def mode_phases(time, test_mode, ring_mode, vdd):
    """Loop phase (test_mode up to ring_mode rising) and ring phase (ring_mode high)."""
    start = first_rise(time, test_mode, vdd, "test_mode")
    times, rising = crossings(time, ring_mode, vdd / 2)
    ring_open = times[rising & (times > start)]
    if not ring_open.size:
        raise FunctionError("ring_mode never rises after test_mode, so the ring was never timed")
    ring_close = times[~rising & (times > ring_open[0])]
    if not ring_close.size:
        raise FunctionError("the waveform ends before ring_mode falls")
    return (start, ring_open[0]), (ring_open[0], ring_close[0])


def clock_period(time, clk, vdd):
    edges = rising_edges(time, clk, vdd)
    if edges.size < 2:
        raise FunctionError("clk has fewer than two rising edges")
    return float(np.median(np.diff(edges)))


def timed_cycles(time, ring, vdd, start, stop, period):
    """PERIODS mean periods of ring between start and stop, in clk cycles; None with too few edges."""
    edges = rising_edges(time, ring, vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        return None
    return round(PERIODS * (edges[-1] - edges[0]) / (edges.size - 1) / period, 3)


def evaluate(path, vdd):
    names = ["v(srcp)", "v(srcn)", "v(out)", "v(ring)", "v(clk)", "v(test_mode)", "v(ring_mode)", "v(sdo)", "v(sdo_valid)"]
    wave = read_waveform(path, names)
    time = wave.time
    vin = wave["v(srcp)"] - wave["v(srcn)"]
    out, ring, clk = wave["v(out)"], wave["v(ring)"], wave["v(clk)"]

    loop_open, loop_close = loop_window(time, clk, wave["v(test_mode)"], vdd)
    (loop_start, loop_stop), (ring_start, ring_stop) = mode_phases(time, wave["v(test_mode)"], wave["v(ring_mode)"], vdd)
    decisions = ramp_decisions(time, vin, out, vdd, time[0], loop_start)

    readout = decode_sdo(time, clk, wave["v(sdo)"], wave["v(sdo_valid)"], vdd)
    loop_edges = count_rising_edges(time, out, vdd, loop_open, loop_close)
    period = clock_period(time, clk, vdd)
    expected = {
        "loop": timed_cycles(time, ring, vdd, loop_open, loop_stop - period, period),
        "ring": timed_cycles(time, ring, vdd, ring_start + period, ring_stop, period),
    }

    faults = [f"ramp {index + 1}: {fault}" for index, decision in enumerate(decisions) for fault in decision.faults()]
    if abs(readout.loop_count - loop_edges) > 1:
        faults.append(f"loop count {readout.loop_count} against {loop_edges} edges in its window")
    if readout.loop_count < LEAST_COUNT:
        faults.append(f"loop count is {readout.loop_count}: no oscillation in test mode")
    for name, cycles in (("loop", readout.loop_time), ("ring", readout.ring_time)):
        if cycles == 0:
            faults.append(f"{name} time is 0: timed out")
        elif expected[name] is None:
            faults.append(f"{name} time {cycles} cycles, but ring has too few edges in the {name} phase to time")
        elif abs(cycles - expected[name]) > TIME_TOLERANCE:
            faults.append(f"{name} time {cycles} cycles against {expected[name]:.1f} from the ring's periods")

    figures = {f"latency_{index + 1}_ns": decision.latency() * 1e9 for index, decision in enumerate(decisions)}
    figures |= {
        "loop_count": readout.loop_count,
        "loop_edges": loop_edges,
        "loop_time": readout.loop_time,
        "loop_time_expected": float("nan") if expected["loop"] is None else expected["loop"],
        "ring_time": readout.ring_time,
        "ring_time_expected": float("nan") if expected["ring"] is None else expected["ring"],
        "decisions": sum(not decision.faults() for decision in decisions),
        "errors": len(faults),
    }
    return figures, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.function", description="Decisions and test read-out of the whole-circuit function bench.")
    parser.add_argument("file", help="waveform from wrdata, relative paths also tried in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        vdd = arguments.vdd if arguments.vdd is not None else supply_from_environment()
        if vdd is None:
            raise FunctionError("no supply given (--vdd or SIGNOFF_VDD)")
        figures, faults = evaluate(find_file(arguments.file), vdd)
    except (WaveformError, ReadoutError, FunctionError) as error:
        print(f"zcd.function: {arguments.file}: {error}", file=sys.stderr)
        return 1

    for fault in faults:
        print(f"# {fault}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
