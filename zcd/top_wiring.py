import argparse
import re
import sys
from pathlib import Path

from zcd.deck import cell_names
from zcd.delay import DelayError, measure_file
from zcd.waveform import WaveformError, find_file, supply_from_environment

# Nets of the extracted top whose wiring the datasheet states, by their flat names
NETS = {"inp_core": "inp_core", "inn_core": "inn_core", "out1": "xcmp_out1", "pbias": "pbias", "out": "out"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", re.I | re.M | re.S)


class WiringError(Exception):
    pass


def wiring_capacitance(netlist):
    """Extracted wire capacitance on each named net of the flat top, to every other net, in F."""
    if not cell_names(netlist).flat:
        raise WiringError(f"{netlist} holds no extracted zcd")
    body = {match[1].lower(): match[2] for match in SUBCKT.finditer(Path(netlist).read_text())}["zcd"]

    total = {name: 0.0 for name in NETS}
    found = {name: False for name in NETS}
    for line in body.splitlines():
        tokens = line.split()
        if len(tokens) < 4 or not tokens[0].lower().startswith("c"):
            continue
        try:
            value = float(tokens[3])
        except ValueError:
            raise WiringError(f"{netlist}: capacitor line not understood: {line.strip()}") from None
        for name, net in NETS.items():
            if net in (tokens[1].lower(), tokens[2].lower()):
                total[name] += value
                found[name] = True
    missing = [NETS[name] for name, seen in found.items() if not seen]
    if missing:
        raise WiringError(f"zcd in {netlist} has no capacitor on {', '.join(missing)}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.top_wiring",
                                     description="10 mV delay on the whole extraction against the leaves, and the top's wire capacitance.")
    parser.add_argument("file", help="waveform from the top_wiring bench")
    parser.add_argument("--netlist", default="cells.spice", help="the run's netlist (default: cells.spice in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        vdd = supply_from_environment()
        if vdd is None:
            raise WiringError("SIGNOFF_VDD is not set")
        path = find_file(arguments.file)
        top = measure_file(path, vdd, inp="v(srcp)", inn="v(srcn)", out="v(out)")
        leaves = measure_file(path, vdd, inp="v(srcp)", inn="v(srcn)", out="v(out_leaves)")
        capacitance = wiring_capacitance(find_file(arguments.netlist))
    except (WaveformError, DelayError, WiringError, OSError) as error:
        print(f"zcd.top_wiring: {error}", file=sys.stderr)
        return 1

    print(f"delay_ns = {top['delay_ns']:.4f}")
    print(f"leaves_delay_ns = {leaves['delay_ns']:.4f}")
    print(f"wiring_delay_ns = {top['delay_ns'] - leaves['delay_ns']:.4f}")
    for name, value in capacitance.items():
        print(f"{name}_wire_ff = {value * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
