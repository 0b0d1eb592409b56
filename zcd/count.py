import argparse
import sys

import numpy as np

from zcd.deck import ROOT, DeckError, cell_names, compose, run, signoff_files
from zcd.delay import DelayError, measure_edges, measure_file, worst_delays
from zcd.function import PERIODS, FunctionError, clock_period, loop_window, mode_phases
from zcd.readout import ReadoutError, decode_sdo
from zcd.waveform import WaveformError, crossings, read_waveform, supply_from_environment

WINDOW = 2e-6
SETTLE = 1e-9       # core levels are read this long before each swap


class CountError(Exception):
    pass


def transition_times(time, signal, vdd):
    """10 to 90% time of each edge that passes both levels before the next edge starts."""
    low_times, low_rising = crossings(time, signal, 0.1 * vdd)
    high_times, high_rising = crossings(time, signal, 0.9 * vdd)
    found = []
    for starts, ends in ((low_times[low_rising], high_times[high_rising]), (high_times[~high_rising], low_times[~low_rising])):
        for index, moment in enumerate(starts):
            following = starts[index + 1] if index + 1 < starts.size else np.inf
            reached = ends[(ends > moment) & (ends < following)]
            if reached.size:
                found.append(reached[0] - moment)
    return np.array(found)


def time_average(time, values, start, stop):
    """Mean over start to stop weighted by time, so that the dense steps at edges do not bias it."""
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise CountError(f"fewer than two points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns to average")
    span = time[inside]
    return float(np.trapezoid(values[inside], span) / (span[-1] - span[0]))


def loop_figures(path, vdd):
    """Taps, swap delays and half-periods of the loop inside its count window, the ring period, and the read-out."""
    wave = read_waveform(path, ["v(out)", "v(ring)", "v(clk)", "v(test_mode)", "v(ring_mode)", "v(sdo)", "v(sdo_valid)",
                                "v(xdut.inp_core)", "v(xdut.inn_core)", "v(xdut.tap_high)"])
    time, out, ring = wave.time, wave["v(out)"], wave["v(ring)"]
    core = wave["v(xdut.inp_core)"] - wave["v(xdut.inn_core)"]
    start, stop = loop_window(time, wave["v(clk)"], wave["v(test_mode)"], vdd)
    _, (ring_start, ring_stop) = mode_phases(time, wave["v(test_mode)"], wave["v(ring_mode)"], vdd)
    readout = decode_sdo(time, wave["v(clk)"], wave["v(sdo)"], wave["v(sdo_valid)"], vdd)
    cycle = clock_period(time, wave["v(clk)"], vdd)

    out_times, out_rising = crossings(time, out, vdd / 2)
    swap_times, swap_rising = crossings(time, core, 0.0)
    inside = (out_times > start) & (out_times < stop)
    out_times, out_rising = out_times[inside], out_rising[inside]
    if out_times.size < 4:
        raise CountError(f"the loop gives {out_times.size} out edges in its window, too few to measure")

    # SWAP DELAYS
    # out rising must pull the core inputs negative, and out falling positive
    swap_up, swap_down = [], []
    for when, rising in zip(out_times, out_rising):
        after = np.flatnonzero((swap_times > when) & (swap_rising != rising))
        if after.size:
            (swap_up if rising else swap_down).append(swap_times[after[0]] - when)
    if not swap_up or not swap_down:
        raise CountError("the core inputs never swap after an out edge")

    # HALF-PERIODS
    gaps = np.diff(out_times)
    high = gaps[out_rising[:-1]]
    low = gaps[~out_rising[:-1]]

    # RING PERIOD
    ring_times, ring_rising = crossings(time, ring, vdd / 2)
    ring_rises = ring_times[ring_rising & (ring_times > ring_start + cycle) & (ring_times < ring_stop)]
    if ring_rises.size < 3:
        raise CountError(f"the ring gives {ring_rises.size} rising edges in ring mode, too few to time")

    # RING EDGES
    # ring clocks the counter in both modes, so its edges are held to the logic's transition limit
    in_test = (time > start) & (time < ring_stop)
    edges = transition_times(time[in_test], ring[in_test], vdd)
    if not edges.size:
        raise CountError("ring has no whole edge in test mode")

    # TAPS AT THE CORE
    before = swap_times[(swap_times > start) & (swap_times < stop)] - SETTLE
    inp = np.interp(before, time, wave["v(xdut.inp_core)"])
    inn = np.interp(before, time, wave["v(xdut.inn_core)"])
    return {
        "tap_high_mv": 1e3 * float(np.mean(np.maximum(inp, inn))),
        "tap_low_mv": 1e3 * float(np.mean(np.minimum(inp, inn))),
        "ladder_mv": 1e3 * time_average(time, wave["v(xdut.tap_high)"], start, stop),
        "swap_up_ns": 1e9 * float(np.mean(swap_up)),
        "swap_down_ns": 1e9 * float(np.mean(swap_down)),
        "half_high_ns": 1e9 * float(np.mean(high)),
        "half_low_ns": 1e9 * float(np.mean(low)),
        "ring_period_ns": 1e9 * float(np.mean(np.diff(ring_rises))),
        "ring_transition_ns": 1e9 * float(np.max(edges)),
        "clock_period_ns": 1e9 * cycle,
        "loop_count": readout.loop_count,
        "loop_time": readout.loop_time,
        "ring_time": readout.ring_time,
    }


def step_figures(path, vdd):
    wave = read_waveform(path, ["v(out)", "v(xdut.inp_core)", "v(xdut.inn_core)"])
    core = wave["v(xdut.inp_core)"] - wave["v(xdut.inn_core)"]
    figures = worst_delays(measure_edges(wave.time, core, wave["v(out)"], vdd))
    return {"step_rise_ns": figures["rise_ns"], "step_fall_ns": figures["fall_ns"]}


def delay10_figures(path, vdd):
    figures = measure_file(path, vdd, inp="v(srcp)", inn="v(srcn)")
    return {"delay10_rise_ns": figures["rise_ns"], "delay10_fall_ns": figures["fall_ns"]}


def predict(figures):
    period = figures["step_rise_ns"] + figures["step_fall_ns"] + figures["swap_up_ns"] + figures["swap_down_ns"]
    predicted = WINDOW / (period * 1e-9)
    result = {"predicted_period_ns": period, "predicted_count": predicted,
              "error_pct": 100 * (figures["loop_count"] - predicted) / predicted}

    # TESTER'S DELAY AT THE TAPS
    # The loop period less the ring period, each timed over PERIODS periods in clk cycles and
    # decoded from sdo, is the comparator's rise plus fall between the taps. Each time is exact
    # to one cycle, so the figure is exact to two cycles over PERIODS.
    result["timed_delay_sum_ns"] = figures["half_high_ns"] + figures["half_low_ns"] - figures["ring_period_ns"]
    if figures["loop_time"] and figures["ring_time"]:
        cycle = figures["clock_period_ns"] / PERIODS
        tester = (figures["loop_time"] - figures["ring_time"]) * cycle
        step_sum = figures["step_rise_ns"] + figures["step_fall_ns"]
        result["tester_delay_sum_ns"] = tester
        result["delay_sum_error_pct"] = 100 * (tester - step_sum) / step_sum
        result["tester_resolution_ns"] = 2 * cycle
        if tester > 0:
            result["tester_resolution_pct"] = 100 * 2 * cycle / tester
        if "delay10_rise_ns" in figures:
            bench_sum = figures["delay10_rise_ns"] + figures["delay10_fall_ns"]
            result["tap_delay_ratio"] = tester / bench_sum
            result["tester_vs_delay10_pct"] = 100 * (tester - bench_sum) / bench_sum
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.count", description="Test-mode count against the count predicted from the same corner's delays.")
    parser.parse_args(argv)
    try:
        vdd = supply_from_environment()
        if vdd is None:
            raise CountError("SIGNOFF_VDD is not set")
        header, netlist, folder = signoff_files()
        top = f"* count\n.include {header}\n.include {netlist}\n"
        cells = cell_names(netlist)

        run(compose(top, ROOT / "benches/count_sequence.inc", folder, cells), folder, "sequence")
        figures = loop_figures(folder / "sequence.txt", vdd)

        taps = f".param tap_high={figures['tap_high_mv'] * 1e-3:.6g} tap_low={figures['tap_low_mv'] * 1e-3:.6g}\n"
        run(compose(top + taps, ROOT / "benches/count_step.inc", folder, cells), folder, "step")
        figures |= step_figures(folder / "step.txt", vdd)

        run(compose(top + ".param od=10m cm=0\n", ROOT / "benches/delay_step.inc", folder, cells), folder, "delay")
        figures |= delay10_figures(folder / "delay.txt", vdd)
        figures |= predict(figures)
    except (DeckError, WaveformError, ReadoutError, FunctionError, DelayError, CountError) as error:
        print(f"zcd.count: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
