import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from zcd.cout1 import Cout1Error, average
from zcd.cout1 import measure as measure_cout1
from zcd.deck import ROOT, DeckError, expand, run, signoff_files
from zcd.delay import DelayError, find_steps, measure_edges, worst_delays
from zcd.sizing import AVT_MV_UM, stage1_time
from zcd.waveform import WaveformError, crossings, read_appended, read_waveform, supply_from_environment

# Equations of the two-stage comparator's step response and slew limits follow P. E. Allen,
# "Lecture 31 - Open-Loop Comparators" (sections "Linear Step Response of the Two-Stage
# Comparator", "Propagation Delay Time (Non-Slew)" and "Propagation Delay Time of a Slewing,
# Two-Stage, Open-Loop Comparator"), each stage started from the level that the clamps hold.

OVERDRIVE = 10e-3
OVERDRIVES = (5e-3, 10e-3, 20e-3, 50e-3, 100e-3)
SWITCH_RESISTANCE = 50e-3                   # Ohm, low-side switch of the buck
CURRENT_RAMPS = {"0p5": 0.5e6, "5": 5e6}    # A/s, named by A/us
# Inductor current still flowing past zero when the switch opens is lost in the body diode or
# taken back from the output. 100 mA is where that starts to cost light-load efficiency.
LATE_CURRENT = 0.1
INVERTER_HALF_TIMES = (0.1e-9, 0.5e-9, 1.5e-9, 4e-9, 12e-9)   # out2 ramps of the inverter deck, rail to mid
INVERTER_SETTLE = 6e-9
SWEEP_OVERDRIVE_VARIABLE = "ZCD_OVERDRIVE_SWEEP"   # set by make overdrive, outside CI
RAMP_START = 10e-3      # below zero, where A1 times the input already holds out1 at its clamp
RAMP_HELD = 0.1
RAMP_HOLD = 60e-9
RAMP_WINDOW = {"0p5": 200e-9, "5": 80e-9}

PARAMETERS = (
    "vdd_v", "out1_low_v", "out1_high_v", "trip_v", "systematic_mv",
    "a1", "gm1_us", "gds1_us", "gm3_gm1",
    "c_out1_rise_ff", "c_out1_fall_ff", "i1_rise_ua", "i1_fall_ua",
    "a2", "gm6_us", "c_out2_rise_ff", "c_out2_fall_ff", "i6_peak_ua", "i7_ua",
    "miller_rise_fc", "miller_fall_fc",
    "lag_rise_ns", "lag_fall_ns",
    "noise_out1_uv",
)
EDGES = ("rise", "fall")


def _inverter_name(edge, half_time):
    return f"inverter_{edge}_{f'{half_time * 1e9:g}'.replace('.', 'p')}_ns"


PARAMETERS += tuple(_inverter_name(edge, half) for edge in EDGES for half in INVERTER_HALF_TIMES)


class ModelError(Exception):
    pass


# PARAMETER FILE

def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} = {parameters[name]:.10g}\n" for name in PARAMETERS))


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: parameter file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: parameter file cannot be read ({error})") from None

    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path}, line {number}: not a 'name = value' line")
        name, value = match.groups()
        if name not in PARAMETERS:
            raise ModelError(f"{path}, line {number}: unknown parameter {name!r}")
        if name in parameters:
            raise ModelError(f"{path}, line {number}: {name} is given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}, line {number}: {name} is not a number") from None
        if not math.isfinite(parameters[name]):
            raise ModelError(f"{path}, line {number}: {name} is not finite")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return parameters


# STAGE EQUATIONS

def pole_ramp_time(acceleration, tau, swing, slew=math.inf):
    """Time for a node behind one pole (tau) to move by swing while the stage before it ramps,
    so that the node starts at rest with a second derivative of acceleration, its slope held
    to slew. Returns the time and the slope there.

    For a stage whose input ramps at s, acceleration is gain s / tau, so the node moves as
    gain s (t - tau (1 - exp(-t/tau))). With tau infinite that is acceleration t^2 / 2, the
    second stage of the two-pole step response while the first ramps through the trip."""
    if swing <= 0:
        return 0.0, 0.0
    if acceleration <= 0 or tau <= 0 or slew <= 0:
        raise ModelError("a stage has no drive, pole or slew rate, so its delay is unbounded")

    def moved(t):
        if math.isinf(tau):
            return acceleration * t * t / 2
        x = t / tau
        return acceleration * tau * tau * (x * x / 2 * (1 - x / 3) if x < 1e-4 else x + math.expm1(-x))

    def slope(t):
        return acceleration * t if math.isinf(tau) else -acceleration * tau * math.expm1(-t / tau)

    final = math.inf if math.isinf(tau) else acceleration * tau
    if slew < final:
        knee = slew / acceleration if math.isinf(tau) else -tau * math.log1p(-slew / final)
        if moved(knee) < swing:
            return knee + (swing - moved(knee)) / slew, slew
        high = knee
    else:
        high = math.sqrt(2 * swing / acceleration) if math.isinf(tau) else tau + swing / final
    low = 0.0
    for _ in range(200):
        middle = (low + high) / 2
        if moved(middle) < swing:
            low = middle
        else:
            high = middle
    return high, slope(high)


def edge_terms(parameters, edge):
    """Stage parameters of one output edge. The rising output has out1 rising from its low
    held level and out2 falling, pulled down by M6, and the falling output the reverse."""
    p = parameters
    rising = edge == "rise"
    swing1 = p["trip_v"] - p["out1_low_v"] if rising else p["out1_high_v"] - p["trip_v"]
    if swing1 <= 0:
        raise ModelError(f"held out1 levels {p['out1_low_v']:.3f} and {p['out1_high_v']:.3f} V do not bracket the trip at {p['trip_v']:.3f} V")

    # The cout1 sweep holds stage 2 at its DC state at each out1 level, so its charge to the
    # trip already holds the Miller charge of M6 for out2 from its rail to mid-supply. That
    # charge is taken out here and added back as a lump at the trip, where out2 really moves.
    miller = 1e-15 * p[f"miller_{edge}_fc"]
    c_out1 = 1e-15 * p[f"c_out1_{edge}_ff"] - miller / swing1
    if c_out1 <= 0:
        raise ModelError(f"C_out1 of the {edge} edge is not positive once the Miller charge is taken out")

    gds1 = 1e-6 * p["gds1_us"]
    gm6 = 1e-6 * p["gm6_us"]
    c_out2 = 1e-15 * p[f"c_out2_{edge}_ff"]
    current2 = 1e-6 * (p["i6_peak_ua"] if rising else p["i7_ua"])
    return {
        "swing1": swing1,
        "c_out1": c_out1,
        "tau1": c_out1 / gds1,
        "sr1": 1e-6 * p[f"i1_{edge}_ua"] / c_out1,
        "miller": miller,
        "c_out2": c_out2,
        "tau2": c_out2 * p["a2"] / gm6,
        "sr2": current2 / c_out2,
        "lag": 1e-9 * p[f"lag_{edge}_ns"],
        # The systematic offset moves out1's final value against the trip, one way for each edge
        "offset": 1e-3 * p["systematic_mv"] * (1 if rising else -1),
    }


def inverter_time(parameters, edge, slope2):
    """The inverter's delay read against the time out2 takes from its rail to mid-supply, straight
    between the measured ramps and along the end segments beyond them."""
    half_time = parameters["vdd_v"] / 2 / slope2
    halves = np.array(INVERTER_HALF_TIMES)
    delays = 1e-9 * np.array([parameters[_inverter_name(edge, half)] for half in INVERTER_HALF_TIMES])
    segment = int(np.clip(np.searchsorted(halves, half_time) - 1, 0, halves.size - 2))
    slope = (delays[segment + 1] - delays[segment]) / (halves[segment + 1] - halves[segment])
    return float(delays[segment] + slope * (half_time - halves[segment]))


def step_delay(parameters, edge, overdrive):
    """Delay of one edge from the input step's midpoint, term by term, in seconds. Out1 heads
    from its held level for balance plus A1 times the overdrive and passes the trip before
    out2 moves, so the Miller charge of M6 is drawn there as a lump."""
    p = parameters
    terms = edge_terms(p, edge)
    a1_overdrive = p["a1"] * (overdrive - terms["offset"])
    if a1_overdrive <= 0:
        raise ModelError(f"{overdrive * 1e3:g} mV does not overcome the systematic offset of {p['systematic_mv']:.3f} mV")
    t1 = stage1_time(terms["swing1"], a1_overdrive, terms["tau1"], terms["sr1"])
    slope1 = min(a1_overdrive / terms["tau1"], terms["sr1"])
    miller = terms["miller"] / (terms["c_out1"] * slope1)
    return _delay(p, edge, terms, t1, miller, slope1)


def ramp_delay(parameters, edge, rate):
    """Delay of one edge from the zero crossing of an input ramping at rate (V/s), term by
    term. Out1 leaves its held level once balance plus A1 times the input reaches it and
    follows the ramp one pole behind. Out2 moves along with it, so the Miller charge is drawn on
    the way, as the cout1 sweep holds it, and not as a lump."""
    p = parameters
    terms = edge_terms(p, edge)
    c_out1 = terms["c_out1"] + terms["miller"] / terms["swing1"]
    tau1 = c_out1 / (1e-6 * p["gds1_us"])
    drive = p["a1"] * rate
    t1, slope1 = pole_ramp_time(drive / tau1, tau1, terms["swing1"], terms["sr1"] * terms["c_out1"] / c_out1)
    return _delay(p, edge, terms, t1 - terms["swing1"] / drive, 0.0, slope1)


def _delay(parameters, edge, terms, t1, miller, slope1):
    """Stage 2 and the inverter behind out1 passing the trip at slope1. Out2 leaves its rail
    once out1 is within half the supply over A2 of the trip, and follows one pole behind."""
    p = parameters
    drive2 = p["a2"] * slope1
    t2, slope2 = pole_ramp_time(drive2 / terms["tau2"], terms["tau2"], p["vdd_v"] / 2, terms["sr2"])
    t2 -= p["vdd_v"] / 2 / drive2
    t_inv = inverter_time(p, edge, slope2)
    return {"lag": terms["lag"], "stage1": t1, "miller": miller, "stage2": t2, "inverter": t_inv,
            "total": terms["lag"] + t1 + miller + t2 + t_inv, "slope1": slope1, "slope2": slope2}


# OFFSET
# Threshold mismatch only, kit constants in mV um. The kit's nfet_01v8 model also scales its
# mismatch with the finger's W and L, which the drawn mirror's 3 um fingers feel.

def kit_mismatch_scale(flavour, finger_width, length):
    if flavour != "nfet_01v8":
        return 1.0
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / finger_width + 0.965) * (0.001 * 56 / (finger_width * length) + 0.999)


def device_size(path, name):
    """W, L and nf of one device in a schematic file of the project."""
    path = Path(path)
    pattern = re.compile(rf"^{name}\s.*?\bW=([\d.]+)\s+L=([\d.]+)\s+nf=(\d+)", re.I | re.M)
    match = pattern.search(path.read_text())
    if not match:
        raise ModelError(f"{path}: no W, L and nf for {name}")
    width, length, count = match.groups()
    return float(width), float(length), int(count)


def threshold_sigma_mv(flavour, width, length, count):
    """Threshold sigma of one device of count fingers, in mV."""
    finger = width / count
    return AVT_MV_UM[flavour] * kit_mismatch_scale(flavour, finger, length) / math.sqrt(width * length)


def offset_sigmas(parameters):
    p = parameters
    pair = threshold_sigma_mv("pfet_01v8", *device_size(ROOT / "spice/stage1.sp", "XM1")) * math.sqrt(2)
    mirror = threshold_sigma_mv("nfet_01v8", *device_size(ROOT / "spice/stage1.sp", "XM3")) * math.sqrt(2) * p["gm3_gm1"]
    # Stage 2 acts behind A1. M6's threshold is kept as its share, and M7 and the clamps, also
    # behind A1, are left out.
    m6 = threshold_sigma_mv("nfet_01v8", *device_size(ROOT / "spice/stage2.sp", "XM6")) / p["a1"]
    return {
        "offset_sigma_pair_mv": pair,
        "offset_sigma_mirror_mv": mirror,
        "offset_sigma_m6_mv": m6,
        "offset_sigma_mv": math.sqrt(pair ** 2 + mirror ** 2 + m6 ** 2),
    }


# RISK

def normal_below(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def risks(parameters, sigma_v):
    """Wrong and late decisions on an inductor-current ramp through the low-side switch. The
    comparator switches once the input passes offset plus noise, a normal spread of sigma_v,
    and its delay on the ramp later. The systematic offset, tens of uV, is left out."""
    figures = {}
    for name, slope in CURRENT_RAMPS.items():
        rate = SWITCH_RESISTANCE * slope
        delay = max(ramp_delay(parameters, edge, rate)["total"] for edge in EDGES)
        lead = rate * delay
        figures[f"decision_{name}_ns"] = 1e9 * delay
        figures[f"p_wrong_{name}"] = normal_below(-lead / sigma_v)
        figures[f"p_late_{name}"] = normal_below((lead - SWITCH_RESISTANCE * LATE_CURRENT) / sigma_v)
    figures["late_current_ma"] = 1e3 * CURRENT_RAMPS["5"] * figures["decision_5_ns"] * 1e-9
    figures["late_current_3sigma_ma"] = figures["late_current_ma"] + 1e3 * 3 * sigma_v / SWITCH_RESISTANCE
    return figures


# MODEL FIGURES

def model_figures(parameters):
    p = parameters
    figures = {}
    steps = {edge: step_delay(p, edge, OVERDRIVE) for edge in EDGES}
    figures["model_rise_ns"] = 1e9 * steps["rise"]["total"]
    figures["model_fall_ns"] = 1e9 * steps["fall"]["total"]
    figures["model_delay_ns"] = max(figures["model_rise_ns"], figures["model_fall_ns"])
    for overdrive in OVERDRIVES:
        if overdrive != OVERDRIVE:
            worse = max(step_delay(p, edge, overdrive)["total"] for edge in EDGES)
            figures[f"model_delay_{overdrive * 1e3:.0f}mv_ns"] = 1e9 * worse

    # PARAMETERS
    figures["a1_db"] = 20 * math.log10(p["a1"])
    figures["a2_db"] = 20 * math.log10(p["a2"])
    for edge in EDGES:
        terms = edge_terms(p, edge)
        figures[f"c_out1_{edge}_ff"] = p[f"c_out1_{edge}_ff"]
        figures[f"tau1_{edge}_ns"] = 1e9 * terms["tau1"]
        figures[f"sr1_{edge}_v_per_ns"] = 1e-9 * terms["sr1"]
        figures[f"tau2_{edge}_ns"] = 1e9 * terms["tau2"]
        figures[f"sr2_{edge}_v_per_ns"] = 1e-9 * terms["sr2"]
    figures["out1_low_v"] = p["out1_low_v"]
    figures["out1_high_v"] = p["out1_high_v"]
    figures["trip_v"] = p["trip_v"]
    figures["systematic_mv"] = p["systematic_mv"]
    for edge in EDGES:
        for term in ("lag", "stage1", "miller", "stage2", "inverter"):
            figures[f"{term}_{edge}_ns"] = 1e9 * steps[edge][term]

    # OFFSET, NOISE AND RISK
    # ngspice has no transient noise, so this is the .noise spectrum at out1, integrated over
    # 1 kHz to 1 GHz, which takes in the first pole, and divided by A1.
    figures |= offset_sigmas(p)
    figures["noise_uv_rms"] = p["noise_out1_uv"] / p["a1"]
    sigma = 1e-3 * math.hypot(figures["offset_sigma_mv"], 1e-3 * figures["noise_uv_rms"])
    figures |= risks(p, sigma)
    return figures


# DECKS

def cell_names(netlist):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}


def compose(top, path, folder, cells, tail=""):
    """A deck of the project with its own copies of the netlist's cells left out, as sign-off
    does for a plain deck, and the extra lines put before its end."""
    lines, skipping = [], False
    for line in expand(path, folder).splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if start and start[1].lower() in cells:
            skipping = True
        if not skipping and not re.fullmatch(r"\s*\.end\s*", line, re.I):
            lines.append(line)
        if skipping and re.match(r"\s*\.ends\b", line, re.I):
            skipping = False
    return top + "\n".join(lines) + "\n" + tail + ".end\n"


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
        p[_inverter_name(edge, half)] = 1e9 * (later[0] - middle)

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
    top = f"* model\n.include {header}\n.include {netlist}\n"

    # HELD LEVELS, TRIP AND C_OUT1
    run(compose(top, ROOT / "benches/cout1.sp", folder, cells), folder, "cout1")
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


def sweep_rows(parameters, top, cells, folder, vdd, first):
    """Model against transistors at each overdrive and on each current ramp, for the table of
    delay against overdrive."""
    rows = []

    def row(name, model, transistors):
        rows.append({"input": name, **{f"model_{edge}_ns": f"{model[edge]:.3f}" for edge in EDGES},
                     **{f"transistor_{edge}_ns": f"{transistors[edge]:.3f}" for edge in EDGES},
                     "error_pct": f"{100 * (max(model.values()) / max(transistors.values()) - 1):.1f}"})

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
    lines = ["# Generated by make overdrive, which runs the model bench with ZCD_OVERDRIVE_SWEEP=1 at each corner: "
             "model against transistors, stage 1, stage 2 and the bias bank extracted\n"]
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


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name.startswith("p_") else f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.model", description="Delay, offset, noise and decision risk of the comparator from parameters measured at one corner.")
    parser.add_argument("--parameters", type=Path, help="run the model alone on this parameter file, with no simulation")
    parser.add_argument("--table", type=Path, help="join the overdrive.csv files of the corners given into this table")
    parser.add_argument("sweeps", nargs="*", type=Path, help="overdrive.csv of each corner, with --table")
    arguments = parser.parse_args(argv)
    if bool(arguments.table) != bool(arguments.sweeps):
        parser.error("--table and the corners' tables go together")

    try:
        if arguments.table:
            write_table(arguments.table, arguments.sweeps)
            return 0
        if arguments.parameters:
            show(model_figures(read_parameters(arguments.parameters)))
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
        print(f"zcd.model: {error}", file=sys.stderr)
        return 1

    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
