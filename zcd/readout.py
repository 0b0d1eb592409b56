import argparse
import sys
from dataclasses import dataclass

import numpy as np

from zcd.waveform import WaveformError, crossings, find_file, read_waveform, supply_from_environment

# Words in the order shifted out, MSB first, with their widths
WORDS = (("loop_count", 10), ("loop_time", 11), ("ring_time", 11))
SAMPLE_LEAD = 1e-9  # the logic moves its outputs just after the clk edge, so sample before it


class ReadoutError(Exception):
    pass


@dataclass
class Readout:
    bits: list
    loop_count: int     # ring edges in the 2 us loop window
    loop_time: int      # clk cycles over 100 loop periods, zero on a time-out
    ring_time: int      # clk cycles over 100 ring periods, zero on a time-out


def rising_edges(time, signal, vdd):
    times, rising = crossings(time, signal, vdd / 2)
    return times[rising]


def count_rising_edges(time, signal, vdd, start, end):
    edges = rising_edges(time, signal, vdd)
    return int(np.count_nonzero((edges >= start) & (edges < end)))


def high_window(time, signal, vdd):
    times, rising = crossings(time, signal, vdd / 2)
    starts = np.flatnonzero(rising)
    if not starts.size:
        raise ReadoutError("signal never rises through vdd/2")
    first = starts[0]
    if first + 1 == times.size:
        raise ReadoutError(f"signal rises at {times[first] * 1e9:.3f} ns and never falls")
    return times[first], times[first + 1]


def decode_sdo(time, clk, sdo, sdo_valid, vdd, lead=SAMPLE_LEAD):
    edges = rising_edges(time, clk, vdd) - lead
    valid = np.interp(edges, time, sdo_valid) > vdd / 2
    if not valid.any():
        raise ReadoutError("sdo_valid is never high at a clk edge")

    bits = [int(value) for value in np.interp(edges[valid], time, sdo) > vdd / 2]
    expected = sum(width for _, width in WORDS)
    if len(bits) != expected:
        raise ReadoutError(f"{len(bits)} bits shifted out while sdo_valid is high, expected {expected}")

    words = []
    first = 0
    for _, width in WORDS:
        words.append(int("".join(map(str, bits[first : first + width])), 2))
        first += width
    return Readout(bits, *words)


def read_file(path, vdd, clk="v(clk)", sdo="v(sdo)", sdo_valid="v(sdo_valid)"):
    waveform = read_waveform(path, (clk, sdo, sdo_valid))
    return decode_sdo(waveform.time, waveform[clk], waveform[sdo], waveform[sdo_valid], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.readout", description="Counts shifted out on sdo, from a wrdata waveform.")
    parser.add_argument("file", help="waveform from wrdata, relative paths also tried in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--clk", default="v(clk)", help="clock column (default: v(clk))")
    parser.add_argument("--sdo", default="v(sdo)", help="serial data column (default: v(sdo))")
    parser.add_argument("--valid", default="v(sdo_valid)", help="data valid column (default: v(sdo_valid))")
    arguments = parser.parse_args(argv)

    try:
        vdd = arguments.vdd if arguments.vdd is not None else supply_from_environment()
        if vdd is None:
            raise ReadoutError("no supply given (--vdd or SIGNOFF_VDD)")
        if vdd <= 0:
            raise ReadoutError(f"supply must be positive, not {vdd:g} V")
        readout = read_file(find_file(arguments.file), vdd, arguments.clk, arguments.sdo, arguments.valid)
    except WaveformError as error:
        print(f"zcd.readout: {error}", file=sys.stderr)
        return 1
    except ReadoutError as error:
        print(f"zcd.readout: {arguments.file}: {error}", file=sys.stderr)
        return 1

    for name, _ in WORDS:
        print(f"{name} = {getattr(readout, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
