import argparse
import sys
from dataclasses import dataclass

import numpy as np

from zcd.waveform import WaveformError, crossings, find_file, read_waveform, supply_from_environment

HOLD_TIME = 1e-9    # a level counts as held after this long inside the tolerance
TOLERANCE = 2e-3    # ringing and kickback inside this band leave a level held
MIN_STEP = 5e-3     # smaller changes of the held level are not steps


class DelayError(Exception):
    pass


@dataclass
class Step:
    start: float        # input leaves the held level
    midpoint: float
    held_until: float   # input leaves the new level, or the waveform ends
    before: float
    after: float

    @property
    def upward(self):
        return self.after > self.before

    @property
    def through_zero(self):
        return self.before * self.after < 0


@dataclass
class Edge:
    step: Step
    crossing: float

    @property
    def rising(self):
        return self.step.upward

    @property
    def delay(self):
        return self.crossing - self.step.midpoint


def find_steps(time, values, tolerance=TOLERANCE, min_step=MIN_STEP, hold_time=HOLD_TIME):
    if not 0 < tolerance < min_step / 2:
        raise DelayError(f"tolerance {tolerance:g} V must be positive and under half the minimum step {min_step:g} V")

    # HELD STRETCHES
    held = np.flatnonzero(_held_mask(time, values, tolerance, hold_time))
    stretches = []
    index = 0
    while True:
        position = np.searchsorted(held, index)
        if position == held.size:
            break
        first = held[position]
        outside = np.flatnonzero(np.abs(values[first:] - values[first]) > tolerance)
        last = first + outside[0] - 1 if outside.size else values.size - 1
        stretches.append([first, last])
        index = last + 1

    # LEVELS
    # Read each level where it is last held for a whole hold time, clear of the next edge. A
    # glitch or a slow drift splits a held level without moving it by a step, so merge those.
    levels = []
    for first, last in stretches:
        reading = held[np.searchsorted(held, last, side="right") - 1]
        if levels and abs(values[reading] - values[levels[-1][2]]) < min_step:
            levels[-1][1:] = [last, reading]
        else:
            levels.append([first, last, reading])

    # STEPS
    steps = []
    for (_, last, reading), (_, next_last, next_reading) in zip(levels, levels[1:]):
        before, after = values[reading], values[next_reading]
        span = slice(reading, next_reading + 1)
        times, _ = crossings(time[span], values[span], (before + after) / 2)
        steps.append(Step(time[last], times[0], time[next_last], before, after))
    return steps


def measure_edges(time, diff, out, vdd, **step_options):
    # Steps that keep the input's sign only reset the overdrive, so out has nothing to decide
    # there. They end no window either: the comparator's kickback on its own core inputs can
    # look like such a step.
    steps = [step for step in find_steps(time, diff, **step_options) if step.through_zero]
    if not steps:
        raise DelayError("no input step through zero between held levels")
    ends = [following.start for following in steps[1:]] + [time[-1]]

    threshold = vdd / 2
    out_times, _ = crossings(time, out, threshold)
    edges = []
    for step, until in zip(steps, ends):
        direction = "upward" if step.upward else "downward"
        state = "high" if step.upward else "low"
        verb = "rise" if step.upward else "fall"
        where = f"the {direction} input step at {_ns(step.midpoint)}"

        level = np.interp(step.start, time, out)
        already = level > threshold if step.upward else level < threshold
        if already:
            raise DelayError(f"out is already {state} at {where} and must {verb} there (rise and fall swapped?)")

        later = out_times[(out_times >= step.start) & (out_times <= until)]
        if not later.size:
            limit = "the end of the waveform" if until == time[-1] else f"the next input step through zero at {_ns(until)}"
            raise DelayError(f"out does not {verb} after {where} before {limit}")
        if later[0] < step.midpoint:
            raise DelayError(f"out crosses vdd/2 at {_ns(later[0])}, before the midpoint of {where}")
        edges.append(Edge(step, later[0]))
    return edges


def worst_delays(edges):
    rises = [edge.delay for edge in edges if edge.rising]
    falls = [edge.delay for edge in edges if not edge.rising]
    if not rises:
        raise DelayError("no upward input step through zero, so no rising delay")
    if not falls:
        raise DelayError("no downward input step through zero, so no falling delay")
    rise, fall = float(max(rises)), float(max(falls))
    if min(rise, fall) <= 0:
        raise DelayError("a delay is not positive, so the edges cannot be compared")
    return {
        "rise_ns": rise * 1e9,
        "fall_ns": fall * 1e9,
        "delay_ns": max(rise, fall) * 1e9,
        "edge_mismatch_pct": 100 * (max(rise, fall) / min(rise, fall) - 1),
    }


def measure_file(path, vdd, inp="v(inp)", inn="v(inn)", out="v(out)", diff=None):
    if diff is None:
        waveform = read_waveform(path, (inp, inn, out))
        differential = waveform[inp] - waveform[inn]
    else:
        waveform = read_waveform(path, (diff, out))
        differential = waveform[diff]
    edges = measure_edges(waveform.time, differential, waveform[out], vdd)
    return worst_delays(edges)


def _held_mask(time, values, tolerance, hold_time):
    stop = np.searchsorted(time, time + hold_time, side="right")
    high = _window_extreme(values, stop, np.maximum)
    low = _window_extreme(values, stop, np.minimum)
    return (high - values <= tolerance) & (values - low <= tolerance)


def _window_extreme(values, stop, function):
    # Sparse table: tables[j][i] is the extreme of values[i : i + 2**j]
    start = np.arange(values.size)
    length = stop - start
    order = np.floor(np.log2(length)).astype(int)
    tables = [values]
    while 2 ** len(tables) <= length.max():
        half = 2 ** (len(tables) - 1)
        tables.append(function(tables[-1][:-half], tables[-1][half:]))

    result = np.empty_like(values)
    for power, table in enumerate(tables):
        chosen = order == power
        result[chosen] = function(table[start[chosen]], table[stop[chosen] - 2**power])
    return result


def _ns(seconds):
    return f"{seconds * 1e9:.3f} ns"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.delay", description="Rising and falling delay of the comparator from a wrdata waveform.")
    parser.add_argument("file", help="waveform from wrdata, relative paths also tried in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--inp", help="positive input column (default: v(inp))")
    parser.add_argument("--inn", help="negative input column (default: v(inn))")
    parser.add_argument("--diff", help="differential input column, in place of --inp and --inn")
    parser.add_argument("--out", default="v(out)", help="output column (default: v(out))")
    parser.add_argument("--prefix", default="", help="put before each figure's name, to measure a second input in one bench")
    arguments = parser.parse_args(argv)

    if arguments.diff and (arguments.inp or arguments.inn):
        parser.error("--diff replaces --inp and --inn")

    try:
        vdd = arguments.vdd if arguments.vdd is not None else supply_from_environment()
        if vdd is None:
            raise DelayError("no supply given (--vdd or SIGNOFF_VDD)")
        if vdd <= 0:
            raise DelayError(f"supply must be positive, not {vdd:g} V")
        path = find_file(arguments.file)
        figures = measure_file(
            path,
            vdd,
            inp=arguments.inp or "v(inp)",
            inn=arguments.inn or "v(inn)",
            out=arguments.out,
            diff=arguments.diff,
        )
    except WaveformError as error:
        print(f"zcd.delay: {error}", file=sys.stderr)
        return 1
    except DelayError as error:
        print(f"zcd.delay: {arguments.file}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{arguments.prefix}{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
