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

# Window of each count, in clk cycles after the edge that raises test_mode
LOOP_WINDOW = (16, 116)
RING_WINDOW = (148, 248)
LEAST_COUNT = 1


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


def count_windows(time, clk, test_mode, vdd):
    """Loop and ring windows, from the clk edge that raised test_mode."""
    times, rising = crossings(time, test_mode, vdd / 2)
    raised = times[rising]
    if not raised.size:
        raise FunctionError("test_mode never rises, so no test sequence ran")
    edges = rising_edges(time, clk, vdd)
    before = np.flatnonzero(edges <= raised[0])
    if not before.size:
        raise FunctionError("no clk edge before test_mode rises")
    first = before[-1]
    if first + RING_WINDOW[1] >= edges.size:
        raise FunctionError("the waveform ends before the ring window closes")
    return [(edges[first + open_], edges[first + close]) for open_, close in (LOOP_WINDOW, RING_WINDOW)]


def evaluate(path, vdd):
    wave = read_waveform(path, ["v(srcp)", "v(srcn)", "v(out)", "v(ring)", "v(clk)", "v(test_mode)", "v(sdo)", "v(sdo_valid)"])
    time = wave.time
    vin = wave["v(srcp)"] - wave["v(srcn)"]
    out, ring, clk, test_mode = wave["v(out)"], wave["v(ring)"], wave["v(clk)"], wave["v(test_mode)"]

    (loop_open, loop_close), (ring_open, ring_close) = count_windows(time, clk, test_mode, vdd)
    times, rising = crossings(time, test_mode, vdd / 2)
    decisions = ramp_decisions(time, vin, out, vdd, time[0], times[rising][0])

    readout = decode_sdo(time, clk, wave["v(sdo)"], wave["v(sdo_valid)"], vdd)
    loop_edges = count_rising_edges(time, out, vdd, loop_open, loop_close)
    ring_edges = count_rising_edges(time, ring, vdd, ring_open, ring_close)

    faults = [f"ramp {index + 1}: {fault}" for index, decision in enumerate(decisions) for fault in decision.faults()]
    for name, count, edges in (("loop", readout.loop_count, loop_edges), ("ring", readout.ring_count, ring_edges)):
        if abs(count - edges) > 1:
            faults.append(f"{name} count {count} against {edges} edges in its window")
        if count < LEAST_COUNT:
            faults.append(f"{name} count is {count}: no oscillation in test mode")

    figures = {f"latency_{index + 1}_ns": decision.latency() * 1e9 for index, decision in enumerate(decisions)}
    figures |= {
        "loop_count": readout.loop_count,
        "loop_edges": loop_edges,
        "ring_count": readout.ring_count,
        "ring_edges": ring_edges,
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
