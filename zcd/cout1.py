import argparse
import sys
from pathlib import Path

import numpy as np

from zcd.waveform import WaveformError, find_file, read_appended, read_waveform

LEVELS = ("v(low)", "v(high)", "v(trip)")


class Cout1Error(Exception):
    pass


def read_sweep(path):
    """Level and capacitance rows of an appended wrdata file, one header before each row."""
    try:
        levels, capacitance = read_appended(path, ("out1", "cap"))
    except WaveformError as error:
        raise Cout1Error(str(error)) from None
    if len(levels) < 3:
        raise Cout1Error(f"{path}: {len(levels)} levels, too few to integrate")
    if np.any(np.diff(levels) <= 0):
        raise Cout1Error(f"{path}: the levels do not increase")
    if not np.all(np.isfinite(capacitance)):
        raise Cout1Error(f"{path}: a capacitance is not finite")
    return levels, capacitance


def average(levels, capacitance, start, stop):
    """Charge over the swing from start to stop, divided by the swing."""
    low, high = sorted((start, stop))
    if low < levels[0] or high > levels[-1]:
        raise Cout1Error(f"the swing {low:.3f} to {high:.3f} V runs outside the sweep {levels[0]:.3f} to {levels[-1]:.3f} V")
    grid = np.linspace(low, high, 1001)
    return np.trapezoid(np.interp(grid, levels, capacitance), grid) / (high - low)


def measure(levels_path, sweep_path):
    held = read_waveform(levels_path, LEVELS)
    low, high, trip = (float(held[name][-1]) for name in LEVELS)
    if not low < trip < high:
        raise Cout1Error(f"held levels {low:.3f} and {high:.3f} V do not bracket the trip at {trip:.3f} V")
    levels, capacitance = read_sweep(sweep_path)
    return {
        "cout1_rise_ff": 1e15 * average(levels, capacitance, low, trip),
        "cout1_fall_ff": 1e15 * average(levels, capacitance, high, trip),
        "out1_low_v": low,
        "out1_high_v": high,
        "trip_v": trip,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.cout1", description="Large-signal C_out1 from its small-signal sweep.")
    parser.add_argument("levels", help="wrdata of the held levels and the trip")
    parser.add_argument("sweep", help="appended wrdata of out1 level and capacitance")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(find_file(arguments.levels), find_file(arguments.sweep))
    except (WaveformError, Cout1Error) as error:
        print(f"zcd.cout1: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
