import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from zcd.cout1 import Cout1Error, average, read_sweep
from zcd.cout1 import measure as measure_cout1
from zcd.deck import ROOT, DeckError, cell_names, compose, run, signoff_files
from zcd.delay import DelayError, find_steps, measure_edges, worst_delays
from zcd.model import (CURRENT_RAMPS, EDGE_POINTS, EDGES, INVERTER_HALF_TIMES, OVERDRIVE, OVERDRIVES, SWITCH_RESISTANCE,
                       ModelError, edge_names, inverter_name, model_figures, ramp_delay, read_parameters, show, step_delay,
                       write_parameters)
from zcd.waveform import WaveformError, crossings, read_appended, read_waveform, supply_from_environment

INVERTER_SETTLE = 6e-9
MILLER_MARGIN = 30e-3   # out1 either side of the trip, where the cout1 sweep has out2 moving
SWEEP_OVERDRIVE_VARIABLE = "ZCD_OVERDRIVE_SWEEP"   # set by make overdrive, outside CI
RAMP_START = 10e-3      # below zero, where A1 times the input already holds out1 at its clamp
RAMP_HELD = 0.1
RAMP_HOLD = 60e-9
RAMP_WINDOW = {"0p5": 200e-9, "5": 80e-9}

# The cout1 deck's own sweep with its levels cut to the held levels, one point beyond each,
# on the same 10 mV grid. The levels beyond the clamps cost half the deck and the model reads
# none of them.
COUT1_CONTROL = """.control
set wr_singlescale
set wr_vecnames
op
wrdata levels.txt v(low) v(high) v(trip)
let first = 0.1 + 0.01*(floor((v(low) - 0.1)/0.01) - 1)
let last = v(high) + 0.015
set appendwrite
setplot const
let level = op1.first
let stop = op1.last
while level < stop
  alter VFORCE dc = $&level
  ac lin 1 100meg 100meg
  let out1 = const.level
  let cap = -imag(i(VFORCE))/(2*pi*frequency)
  wrdata capacitance.txt out1 cap
  setplot const
  let level = level + 0.01
end
.endc
"""


# DECKS

# MEASUREMENTS

def _at(x, values, where, what):
    if not x[0] <= where <= x[-1]:
        raise ModelError(f"{what}: {where:.4g} lies outside the sweep {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(where, x, values))


def _slope(x, values, where, what):
    return abs(_at(x, np.gradient(values, x), where, what))


def read_rows(path, columns):
    try:
        rows = read_appended(path, columns)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    if rows.shape[1] < 3:
        raise ModelError(f"{path}: {rows.shape[1]} rows, too few to integrate")
    return rows


def dc_parameters(folder, vdd, trip):
    folder = Path(folder)
    p = {}

    # INPUT SWEEP
    wave = read_waveform(folder / "model_input.txt", ["v(xdut.xcmp.out1)", "i(vout1)", "v(xone.xcmp.x1.n1)"])
    differential, out1 = wave.time, wave["v(xdut.xcmp.out1)"]
    times, _ = crossings(differential, out1, trip)
    if times.size != 1:
        raise ModelError(f"out1 crosses the trip {times.size} times in the input sweep, not once")
    systematic = float(times[0])
    p["systematic_mv"] = 1e3 * systematic
    p["a1"] = _slope(differential, out1, systematic, "A1")
    p["gm1_us"] = 1e6 * _slope(differential, wave["i(vout1)"], systematic, "gm1")
    # M1's change of current goes into the diode M3, so n1 moves by gm1/2 over gm3
    p["gm3_gm1"] = 1 / (2 * _slope(differential, wave["v(xone.xcmp.x1.n1)"], systematic, "n1"))

    # FULL SWITCH
    wave = read_waveform(folder / "model_current.txt", ["i(vout1)", "v(xdut.xcmp.out2)"])
    current, out2 = wave["i(vout1)"], wave["v(xdut.xcmp.out2)"]
    p["i1_rise_ua"], p["i1_fall_ua"] = 1e6 * abs(float(current[-1])), 1e6 * abs(float(current[0]))
    out2_low, out2_high = float(out2[-1]), float(out2[0])
    if out2_high - out2_low < 0.8 * vdd:
        raise ModelError(f"out2 swings only from {out2_low:.3f} to {out2_high:.3f} V between the held inputs")

    # CONDUCTANCES
    wave = read_waveform(folder / "model_out1.txt", ["i(vout1)", "i(vout2)"])
    p["gds1_us"] = 1e6 * _slope(wave.time, wave["i(vout1)"], trip, "gds1")
    p["gm6_us"] = 1e6 * _slope(wave.time, wave["i(vout2)"], trip, "gm6")
    wave_out2 = read_waveform(folder / "model_out2.txt", ["i(vout2)"])
    p["a2"] = p["gm6_us"] / (1e6 * _slope(wave_out2.time, wave_out2["i(vout2)"], vdd / 2, "gds2"))
    return p, (out2_low, out2_high)


def out2_parameters(folder, vdd, out2_levels):
    levels, capacitance, miller = read_rows(Path(folder) / "model_cout2.txt", ("out2", "cap", "miller"))
    out2_low, out2_high = (min(max(level, levels[0]), levels[-1]) for level in out2_levels)
    p = {}
    try:
        for edge, rail in (("rise", out2_high), ("fall", out2_low)):
            p[f"c_out2_{edge}_ff"] = 1e15 * average(levels, capacitance, rail, vdd / 2)
            p[f"miller_{edge}_fc"] = 1e15 * abs(average(levels, miller, rail, vdd / 2) * (rail - vdd / 2))
    except Cout1Error as error:
        raise ModelError(f"out2 sweep: {error}") from None
    return p


def stage2_currents(folder, parameters):
    wave = read_waveform(Path(folder) / "model_held.txt", ["i(vout2)"])
    if wave.time.size != 2 or not np.allclose(wave.time, [parameters["out1_low_v"], parameters["out1_high_v"]], atol=1e-3):
        raise ModelError("the stage-2 currents are not at out1's two held levels")
    current = wave["i(vout2)"]
    return {"i7_ua": 1e6 * abs(float(current[0])), "i6_peak_ua": 1e6 * abs(float(current[1]))}


def edge_parameters(folder, parameters):
    """C_out1 and the balanced stage-1 current toward the trip at each step of both edges,
    from the held level to the trip."""
    folder = Path(folder)
    try:
        capacitance_levels, capacitance = read_sweep(folder / "capacitance.txt")
    except Cout1Error as error:
        raise ModelError(f"cout1 deck: {error}") from None
    wave = read_waveform(folder / "model_edge_current.txt", ["i(vout1)"])
    levels, current = wave.time, wave["i(vout1)"]
    trip = parameters["trip_v"]
    p = {}
    for edge in EDGES:
        sign = 1 if edge == "rise" else -1
        start = parameters["out1_low_v"] if edge == "rise" else parameters["out1_high_v"]
        steps = start + (trip - start) * np.arange(EDGE_POINTS + 1) / EDGE_POINTS
        # The cout1 sweep holds stage 2 at its DC state, so near the trip its C carries the
        # Miller charge of M6 that the model draws at the trip. C is held at its value
        # MILLER_MARGIN short of the trip from there on.
        held = np.where(sign * (steps - (trip - sign * MILLER_MARGIN)) > 0, trip - sign * MILLER_MARGIN, steps)
        capacitance_names, current_names = edge_names(edge)
        for level, capacitance_level, capacitance_name, current_name in zip(steps, held, capacitance_names, current_names):
            p[capacitance_name] = 1e15 * _at(capacitance_levels, capacitance, capacitance_level, f"C_out1 of the {edge} edge")
            # Positive current pushes out1 up, toward the trip only on the rising edge
            p[current_name] = 1e6 * sign * _at(levels, current, level, f"stage-1 current of the {edge} edge")
    return p


def noise_at_out1(log):
    match = re.search(r"^\s*onoise_total\s*=\s*(\S+)", log, re.M)
    if not match:
        raise ModelError("the DC deck printed no onoise_total")
    return 1e6 * float(match[1])


def inverter_sources(vdd):
    """Sources of the inverter deck: out2 forced through ramps of each half time, falling and
    then rising, and the inputs stepped through zero once each way from a held 100 mV, for the
    input lag. Returns the sources, the middle of each ramp and the stop time."""
    points, marks = [(0.0, vdd)], []
    now = INVERTER_SETTLE
    for half in INVERTER_HALF_TIMES:
        for start, stop, edge in ((vdd, 0.0, "rise"), (0.0, vdd, "fall")):
            points += [(now, start), (now + 2 * half, stop)]
            marks.append((edge, half, now + half))
            now += 2 * half + INVERTER_SETTLE
    ramp = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)

    held, steps = 0.1, []
    for index, level in enumerate((-held, OVERDRIVE, held, -OVERDRIVE)):
        steps.append((index * now / 4 + (100e-12 if index else 0.0), level))
        steps.append(((index + 1) * now / 4, level))
    inputs = {side: " ".join(f"{time:.6g} {sign * level / 2:.6g}" for time, level in steps) for side, sign in (("p", 1), ("n", -1))}
    return f"VSP srcp 0 pwl({inputs['p']})\nVSN srcn 0 pwl({inputs['n']})\nVRAMP xdut.xcmp.out2 0 pwl({ramp})\n", marks, now


def inverter_parameters(path, vdd, marks):
    """Inverter delay after each out2 ramp, and the lag of the core inputs behind the pins."""
    wave = read_waveform(path, ["v(xdut.xcmp.out2)", "v(out)", "v(srcp)", "v(srcn)", "v(xdut.inp_core)", "v(xdut.inn_core)"])
    out_times, out_rising = crossings(wave.time, wave["v(out)"], vdd / 2)
    p = {}
    for edge, half, middle in marks:
        later = out_times[(out_times > middle - half) & (out_rising == (edge == "rise"))]
        if not later.size:
            raise ModelError(f"out does not {edge} after the out2 ramp of {half * 1e9:g} ns")
        p[inverter_name(edge, half)] = 1e9 * (later[0] - middle)

    pins = [step for step in find_steps(wave.time, wave["v(srcp)"] - wave["v(srcn)"]) if step.through_zero]
    core = [step for step in find_steps(wave.time, wave["v(xdut.inp_core)"] - wave["v(xdut.inn_core)"]) if step.through_zero]
    if len(pins) != 2 or [step.upward for step in pins] != [step.upward for step in core]:
        raise ModelError("the core inputs do not step through zero once each way with the pins")
    for pin, inner in zip(pins, core):
        p["lag_rise_ns" if pin.upward else "lag_fall_ns"] = 1e9 * (inner.midpoint - pin.midpoint)
    return p


def step_parameters(folder, vdd, trip):
    """Pin and core delays, the input lag and the transistors' own stage times of one step deck."""
    folder = Path(folder)
    wave = read_waveform(folder / "delay.txt", ["v(srcp)", "v(srcn)", "v(xdut.inp_core)", "v(xdut.inn_core)", "v(out)"])
    stages = read_waveform(folder / "stages.txt", ["v(xdut.xcmp.out1)", "v(xdut.xcmp.out2)"])
    time, out = wave.time, wave["v(out)"]
    pins = measure_edges(time, wave["v(srcp)"] - wave["v(srcn)"], out, vdd)
    core = measure_edges(time, wave["v(xdut.inp_core)"] - wave["v(xdut.inn_core)"], out, vdd)
    if [edge.rising for edge in pins] != [edge.rising for edge in core]:
        raise ModelError("the core inputs do not step with the pins")

    figures = worst_delays(pins)
    out1_times, _ = crossings(stages.time, stages["v(xdut.xcmp.out1)"], trip)
    out2_times, _ = crossings(stages.time, stages["v(xdut.xcmp.out2)"], vdd / 2)
    for name in EDGES:
        worst = max((index for index, edge in enumerate(pins) if edge.rising == (name == "rise")), key=lambda index: pins[index].delay)
        edge = pins[worst]
        figures[f"lag_{name}_ns"] = 1e9 * (core[worst].step.midpoint - edge.step.midpoint)
        out1 = out1_times[out1_times > edge.step.start]
        out2 = out2_times[out2_times > edge.step.start]
        if not out1.size or not out2.size or not edge.step.midpoint < out1[0] < out2[0] < edge.crossing:
            raise ModelError(f"out1 and out2 do not cross in order in the {name} edge at {edge.step.midpoint * 1e9:.2f} ns")
        figures[f"stage1_{name}_ns"] = 1e9 * (out1[0] - edge.step.midpoint)
        figures[f"stage2_{name}_ns"] = 1e9 * (out2[0] - out1[0])
        figures[f"inverter_{name}_ns"] = 1e9 * (edge.crossing - out2[0])
    return figures


def run_step(top, folder, cells, overdrive):
    tail = (".control\nwrdata stages.txt v(xdut.xcmp.out1) v(xdut.xcmp.out2)\n.endc\n")
    parameters = f".param od={overdrive:.6g} cm=0\n"
    run(compose(top + parameters, ROOT / "benches/delay_step.inc", folder, cells, tail), folder, f"step_{overdrive * 1e3:.0f}mv")


def measure(folder, vdd):
    """Every parameter of the model at the corner of this run, and the transistors' own 10 mV
    figures."""
    header, netlist, _ = signoff_files()
    cells = cell_names(netlist)
    top = f"* model\n.control\nset num_threads=1\n.endc\n.include {header}\n.include {netlist}\n"

    # HELD LEVELS, TRIP AND C_OUT1
    run(compose(top, ROOT / "benches/cout1.sp", folder, cells, COUT1_CONTROL, control=False), folder, "cout1")
    try:
        levels = measure_cout1(folder / "levels.txt", folder / "capacitance.txt")
    except Cout1Error as error:
        raise ModelError(f"cout1 deck: {error}") from None
    parameters = {
        "vdd_v": vdd,
        "out1_low_v": levels["out1_low_v"],
        "out1_high_v": levels["out1_high_v"],
        "trip_v": levels["trip_v"],
        "c_out1_rise_ff": levels["cout1_rise_ff"],
        "c_out1_fall_ff": levels["cout1_fall_ff"],
    }

    # GAINS, CURRENTS, OUT2 AND NOISE
    held = f".param trip={levels['trip_v']:.6g} out1_low={levels['out1_low_v']:.6g} out1_high={levels['out1_high_v']:.6g}\n"
    log = run(compose(top + held, ROOT / "benches/model_dc.inc", folder, cells), folder, "dc")
    dc, out2_levels = dc_parameters(folder, vdd, levels["trip_v"])
    parameters |= dc
    parameters |= out2_parameters(folder, vdd, out2_levels)
    parameters |= stage2_currents(folder, parameters)
    parameters |= edge_parameters(folder, parameters)
    parameters["noise_out1_uv"] = noise_at_out1(log)

    # INVERTER AND INPUT LAG
    source, marks, stop = inverter_sources(vdd)
    control = (f".control\ntran 50p {stop:.6g}\nset wr_singlescale\nset wr_vecnames\n"
               "wrdata inverter.txt v(xdut.xcmp.out2) v(out) v(srcp) v(srcn) v(xdut.inp_core) v(xdut.inn_core)\n.endc\n")
    run(compose(top, ROOT / "benches/model_dut.inc", folder, cells, source + control), folder, "inverter")
    parameters |= inverter_parameters(folder / "inverter.txt", vdd, marks)

    # TRANSISTORS AT 10 MV
    run_step(top, folder, cells, OVERDRIVE)
    transistors = step_parameters(folder, vdd, levels["trip_v"])
    return parameters, transistors, (top, cells)


def ramp_inputs():
    """Inputs of the ramp deck: for each current ramp, each direction in turn from a held
    100 mV of the other sign, a step to RAMP_START short of zero and the ramp through it."""
    points, marks, now, level = [(0.0, -RAMP_HELD)], [], 0.0, -RAMP_HELD
    for name, slope in CURRENT_RAMPS.items():
        rate = SWITCH_RESISTANCE * slope
        for edge in EDGES:
            sign = 1 if edge == "rise" else -1
            if level != -sign * RAMP_HELD:
                now += 100e-12
                points.append((now, -sign * RAMP_HELD))
            now += RAMP_HOLD
            points.append((now, -sign * RAMP_HELD))
            now += 100e-12
            points.append((now, -sign * RAMP_START))
            zero = now + RAMP_START / rate
            now = zero + RAMP_WINDOW[name]
            level = sign * rate * RAMP_WINDOW[name]
            points.append((now, level))
            marks.append((name, edge, zero))
    text = {side: " ".join(f"{time:.9g} {sign * level / 2:.6g}" for time, level in points) for side, sign in (("p", 1), ("n", -1))}
    return f"VSP srcp 0 pwl({text['p']})\nVSN srcn 0 pwl({text['n']})\n", marks, now


def ramp_decisions(path, vdd, marks):
    wave = read_waveform(path, ["v(out)"])
    out_times, out_rising = crossings(wave.time, wave["v(out)"], vdd / 2)
    decisions = {}
    for name, edge, zero in marks:
        rate = SWITCH_RESISTANCE * CURRENT_RAMPS[name]
        later = out_times[(out_times > zero - RAMP_START / rate) & (out_times < zero + RAMP_WINDOW[name]) & (out_rising == (edge == "rise"))]
        if not later.size:
            raise ModelError(f"out does not {edge} on the {name} A/us ramp")
        decisions[(name, edge)] = 1e9 * (later[0] - zero)
    return decisions


def table_row(name, model, transistors):
    """One row of the table of delay against overdrive, delays in ns by edge. Each edge's
    error is against the same edge of the transistors, and error_pct takes the worse edge
    of each."""
    return {"input": name, **{f"model_{edge}_ns": f"{model[edge]:.3f}" for edge in EDGES},
            **{f"transistor_{edge}_ns": f"{transistors[edge]:.3f}" for edge in EDGES},
            **{f"{edge}_error_pct": f"{100 * (model[edge] / transistors[edge] - 1):.1f}" for edge in EDGES},
            "error_pct": f"{100 * (max(model.values()) / max(transistors.values()) - 1):.1f}"}


def sweep_rows(parameters, top, cells, folder, vdd, first):
    """Model against transistors at each overdrive and on each current ramp, for the table of
    delay against overdrive."""
    rows = []

    def row(name, model, transistors):
        rows.append(table_row(name, model, transistors))

    for overdrive in OVERDRIVES:
        if overdrive == OVERDRIVE:
            transistors = first
        else:
            run_step(top, folder, cells, overdrive)
            transistors = step_parameters(folder, vdd, parameters["trip_v"])
        model = {edge: 1e9 * step_delay(parameters, edge, overdrive)["total"] for edge in EDGES}
        row(f"step {overdrive * 1e3:g} mV", model, {edge: transistors[f"{edge}_ns"] for edge in EDGES})

    source, marks, stop = ramp_inputs()
    control = f".control\ntran 0.1n {stop:.9g}\nset wr_singlescale\nset wr_vecnames\nwrdata ramp.txt v(out)\n.endc\n"
    run(compose(top, ROOT / "benches/model_dut.inc", folder, cells, source + control), folder, "ramp")
    decisions = ramp_decisions(folder / "ramp.txt", vdd, marks)
    for name, slope in CURRENT_RAMPS.items():
        model = {edge: 1e9 * ramp_delay(parameters, edge, SWITCH_RESISTANCE * slope)["total"] for edge in EDGES}
        row(f"ramp {slope * 1e-6:g} A/us", model, {edge: decisions[(name, edge)] for edge in EDGES})
    return rows


def write_table(path, sources):
    """Rows of each corner's sweep in one table, under a line that says how it was made."""
    lines = ["# Generated by make overdrive, which runs the model bench (python3 -m zcd.model_bench) with "
             "ZCD_OVERDRIVE_SWEEP=1 at each corner: model against transistors, with the drawn macro "
             "extracted. error_pct compares the worse edges, rise_error_pct and fall_error_pct each edge.\n"]
    header = None
    for source in sources:
        source = Path(source)
        try:
            rows = source.read_text().splitlines(keepends=True)
        except OSError as error:
            raise ModelError(f"{source}: cannot be read ({error.strerror or error})") from None
        if not rows:
            raise ModelError(f"{source}: empty")
        if header is None:
            header = rows[0]
            lines.append(header)
        elif rows[0] != header:
            raise ModelError(f"{source}: columns differ from the first table's")
        lines += rows[1:]
    Path(path).write_text("".join(lines))
    print("".join(lines), end="")




# MAIN

def compare(figures, transistors):
    result = {
        "transistor_rise_ns": transistors["rise_ns"],
        "transistor_fall_ns": transistors["fall_ns"],
        "transistor_delay_ns": transistors["delay_ns"],
        "delay_error_pct": 100 * (figures["model_delay_ns"] / transistors["delay_ns"] - 1),
        "rise_error_pct": 100 * (figures["model_rise_ns"] / transistors["rise_ns"] - 1),
        "fall_error_pct": 100 * (figures["model_fall_ns"] / transistors["fall_ns"] - 1),
    }
    for edge in EDGES:
        for term in ("lag", "stage1", "stage2", "inverter"):
            result[f"transistor_{term}_{edge}_ns"] = transistors[f"{term}_{edge}_ns"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.model_bench",
                                     description="Measures the model's parameters at the corner of a sign-off run and compares its 10 mV delay with the transistors'.")
    parser.add_argument("--table", type=Path, help="join the overdrive.csv files of the corners given into this table")
    parser.add_argument("sweeps", nargs="*", type=Path, help="overdrive.csv of each corner, with --table")
    arguments = parser.parse_args(argv)
    if bool(arguments.table) != bool(arguments.sweeps):
        parser.error("--table and the corners' tables go together")

    try:
        if arguments.table:
            write_table(arguments.table, arguments.sweeps)
            return 0

        vdd = supply_from_environment()
        if vdd is None:
            raise ModelError("SIGNOFF_VDD is not set")
        folder = signoff_files()[2]
        measured, transistors, (top, cells) = measure(folder, vdd)
        write_parameters(folder / "params.txt", measured)
        parameters = read_parameters(folder / "params.txt")
        figures = model_figures(parameters)
        figures |= compare(figures, transistors)

        if os.environ.get(SWEEP_OVERDRIVE_VARIABLE):
            rows = sweep_rows(parameters, top, cells, folder, vdd, transistors)
            with open(folder / "overdrive.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=["corner", *rows[0]])
                writer.writeheader()
                writer.writerows({"corner": os.environ.get("SIGNOFF_CORNER", ""), **row} for row in rows)
    except (ModelError, DeckError, WaveformError, DelayError) as error:
        print(f"zcd.model_bench: {error}", file=sys.stderr)
        return 1

    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
