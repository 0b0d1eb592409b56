import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from zcd.deck import ROOT
from zcd.sizing import AVT_MV_UM

# The step response, its slew limits and the delay of a slewing stage follow P. E. Allen,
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
EDGE_POINTS = 20        # steps of out1 from its held level to the trip
EDGES = ("rise", "fall")


def inverter_name(edge, half_time):
    return f"inverter_{edge}_{f'{half_time * 1e9:g}'.replace('.', 'p')}_ns"


def edge_names(edge):
    """Capacitance and current of out1 at each step from the held level to the trip."""
    return ([f"c_out1_{edge}_{index:02d}_ff" for index in range(EDGE_POINTS + 1)],
            [f"i_out1_{edge}_{index:02d}_ua" for index in range(EDGE_POINTS + 1)])


PARAMETERS = (
    "vdd_v", "out1_low_v", "out1_high_v", "trip_v", "systematic_mv",
    "a1", "gm1_us", "gds1_us", "gm3_gm1",
    "c_out1_rise_ff", "c_out1_fall_ff", "i1_rise_ua", "i1_fall_ua",
    "a2", "gm6_us", "c_out2_rise_ff", "c_out2_fall_ff", "i6_peak_ua", "i7_ua",
    "miller_rise_fc", "miller_fall_fc",
    "lag_rise_ns", "lag_fall_ns",
    "noise_out1_uv",
)
PARAMETERS += tuple(inverter_name(edge, half) for edge in EDGES for half in INVERTER_HALF_TIMES)
PARAMETERS += tuple(name for edge in EDGES for names in edge_names(edge) for name in names)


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


# TWO-POLE STEP RESPONSE

def _exprel(x):
    return math.expm1(x) / x if x else 1.0


def _pole_kernel(time, tau1, tau2):
    """(exp(-t/tau1) - exp(-t/tau2)) / (tau1 - tau2), also for equal poles."""
    delta = time * (tau1 - tau2) / (tau1 * tau2)
    if abs(delta) < 30:
        return math.exp(-time / tau2) * time / (tau1 * tau2) * _exprel(delta)
    return (math.exp(-time / tau1) - math.exp(-time / tau2)) / (tau1 - tau2)


def _first_crossing(function, low, high):
    """Where an increasing function crosses zero, high growing until it brackets the root."""
    for _ in range(200):
        if function(high) >= 0:
            break
        low, high = high, 2 * high
    else:
        raise ModelError("the response never gets there")
    for _ in range(100):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return high


def two_pole_time(amplitude, tau1, tau2, swing, slew=math.inf):
    """Time for the second of two cascaded poles to move by swing after a step, and its slope
    there. The first stage heads for its final value with tau1, and the second, starting at
    rest, follows with tau2 toward amplitude, its slope held to slew:

        v(t) = amplitude [1 - (tau1 exp(-t/tau1) - tau2 exp(-t/tau2)) / (tau1 - tau2)]

    While it slews, the second stage moves at slew until the linear response's demand falls
    back below it, and continues linearly from where it is."""
    if not 0 < swing < amplitude:
        raise ModelError(f"the second stage heads for {amplitude:.3g} V and never moves {swing:.3g} V")
    if tau1 <= 0 or tau2 <= 0 or slew <= 0:
        raise ModelError("a stage has no pole or slew rate, so its delay is unbounded")

    def linear(start, moved):
        # Response from start, where the second stage has moved by moved and the first
        # stage's remaining exponential is amplitude exp(-start/tau1)
        remaining, drive = amplitude - moved, amplitude * math.exp(-start / tau1)

        def position(time):
            return amplitude - drive * tau1 * _pole_kernel(time, tau1, tau2) - remaining * math.exp(-time / tau2)

        def slope(time):
            return (amplitude - position(time) - drive * math.exp(-time / tau1)) / tau2
        return position, slope

    position, slope = linear(0.0, 0.0)
    ratio = math.log(tau1 / tau2)
    peak = tau1 / _exprel(ratio)
    if slope(peak) <= slew:
        time = _first_crossing(lambda t: position(t) - swing, 0.0, peak)
        return time, slope(time)

    # SLEWING
    start = _first_crossing(lambda t: slope(t) - slew, 0.0, peak)
    if position(start) >= swing:
        time = _first_crossing(lambda t: position(t) - swing, 0.0, start)
        return time, slope(time)
    moved = position(start)

    def demand(time):
        return amplitude * -math.expm1(-time / tau1) - moved - slew * (time - start) - slew * tau2

    fastest = max(tau1 * math.log(amplitude / (tau1 * slew)), start)
    end = _first_crossing(lambda t: -demand(t), fastest, fastest + tau1)
    if moved + slew * (end - start) >= swing:
        return start + (swing - moved) / slew, slew

    position, slope = linear(end, moved + slew * (end - start))
    time = _first_crossing(lambda t: position(t) - swing, 0.0, tau1 + tau2)
    return end + time, slope(time)


def pole_ramp_time(acceleration, tau, swing, slew=math.inf):
    """Time for a node behind one pole (tau) to move by swing while the stage before it ramps,
    so that the node starts at rest with a second derivative of acceleration, its slope held
    to slew. Returns the time and the slope there.

    For a stage whose input ramps at s, acceleration is gain s / tau, so the node moves as
    gain s (t - tau (1 - exp(-t/tau))). With tau infinite that is acceleration t^2 / 2."""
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
    time = _first_crossing(lambda t: moved(t) - swing, 0.0, high)
    return time, slope(time)


# FIRST STAGE ALONG THE EDGE

def _segment_time(capacitance, current, width):
    """Time to move width across one step where C and the current both run straight, each
    given at the step's two ends: the integral of C dv / i."""
    start, slope = current[0], (current[1] - current[0]) / width
    if current[0] <= 0 or current[1] <= 0:
        return math.inf
    ratio = slope * width / start
    if abs(ratio) < 1e-4:
        first, second = 1 - ratio / 2 + ratio * ratio / 3, 0.5 - ratio / 3 + ratio * ratio / 4
    else:
        first = math.log1p(ratio) / ratio
        second = (1 - first) / ratio
    growth = (capacitance[1] - capacitance[0]) / width
    return capacitance[0] * width / start * first + growth * width * width / start * second


def edge_curve(parameters, edge):
    """Distance moved from the held level, C_out1 and the current that stage 1 sources toward
    the trip with its inputs balanced, at each step of the edge."""
    p = parameters
    swing = edge_terms(p, edge)["swing1"]
    capacitance_names, current_names = edge_names(edge)
    moved = swing * np.arange(EDGE_POINTS + 1) / EDGE_POINTS
    capacitance = 1e-15 * np.array([p[name] for name in capacitance_names])
    current = 1e-6 * np.array([p[name] for name in current_names])
    return moved, capacitance, current


def stage1_time(parameters, edge, drive, distance):
    """Time for out1 to move distance from its held level, with C_out1 and the balanced
    current read along the edge and the input adding drive: t = integral of C dv / i.
    Near the clamps C comes out negative, because the clamps' current lags the level. That lag
    is what the DC current leaves out, so both are kept as measured."""
    moved, capacitance, current = edge_curve(parameters, edge)
    current = current + drive
    total = 0.0
    for index in range(EDGE_POINTS):
        if moved[index] >= distance:
            break
        stop = min(moved[index + 1], distance)
        ends = [moved[index], stop]
        c_ends = np.interp(ends, moved, capacitance)
        i_ends = np.interp(ends, moved, current)
        step = _segment_time(c_ends, i_ends, stop - moved[index])
        if math.isinf(step):
            level = parameters["out1_low_v"] + moved[index] if edge == "rise" else parameters["out1_high_v"] - moved[index]
            raise ModelError(f"the {edge} edge stalls near {level:.3f} V, where stage 1 sources no current toward the trip")
        total += step
    if total <= 0:
        raise ModelError(f"the {edge} edge reaches out1 at {distance * 1e3:.0f} mV from its held level in no time")
    return total


# STAGE TERMS

def edge_terms(parameters, edge):
    """Stage parameters of one output edge. The rising output has out1 rising from its low
    held level and out2 falling, pulled down by M6, and the falling output the reverse."""
    p = parameters
    rising = edge == "rise"
    swing1 = p["trip_v"] - p["out1_low_v"] if rising else p["out1_high_v"] - p["trip_v"]
    if swing1 <= 0:
        raise ModelError(f"held out1 levels {p['out1_low_v']:.3f} and {p['out1_high_v']:.3f} V do not bracket the trip at {p['trip_v']:.3f} V")

    # The cout1 sweep holds stage 2 at its DC state at each out1 level, so its charge to the
    # trip holds the Miller charge of M6 for out2 from its rail to mid-supply. A ramp draws it
    # on the way and a step at the trip, as a lump.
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
        # Out2 leaves its rail once out1 comes this close to the trip
        "window": p["vdd_v"] / 2 / p["a2"],
    }


def inverter_time(parameters, edge, slope2):
    """The inverter's delay read against the time out2 takes from its rail to mid-supply, straight
    between the measured ramps and along the end segments beyond them."""
    half_time = parameters["vdd_v"] / 2 / slope2
    halves = np.array(INVERTER_HALF_TIMES)
    delays = 1e-9 * np.array([parameters[inverter_name(edge, half)] for half in INVERTER_HALF_TIMES])
    segment = int(np.clip(np.searchsorted(halves, half_time) - 1, 0, halves.size - 2))
    slope = (delays[segment + 1] - delays[segment]) / (halves[segment + 1] - halves[segment])
    return float(delays[segment] + slope * (half_time - halves[segment]))


# STEP AND RAMP DELAYS

def step_delay(parameters, edge, overdrive):
    """Delay of one edge from the input step's midpoint, term by term, in seconds.

    Out1 leaves its held level with stage 1's current, gm1 times the overdrive up to the
    full-switch current I1, plus the current it sources toward the trip with balanced inputs.
    Once out1 is within vdd / (2 A2) of the trip, out2 leaves its rail. From there the two
    stages are the two-pole step response, out1 with the C_out1 of that point and gds1, and
    out2 with tau2 and its slew rate. The Miller charge of M6 is drawn at the trip as a lump."""
    p = parameters
    terms = edge_terms(p, edge)
    overdrive = overdrive - terms["offset"]
    if overdrive <= 0:
        raise ModelError(f"the overdrive does not overcome the systematic offset of {p['systematic_mv']:.3f} mV")
    window = terms["window"]
    if window >= terms["swing1"]:
        raise ModelError(f"out1's held level lies within {window * 1e3:.1f} mV of the trip, where out2 is already off its rail")

    gds1 = 1e-6 * p["gds1_us"]
    drive = min(1e-6 * p["gm1_us"] * overdrive, 1e-6 * p[f"i1_{edge}_ua"])
    entry = stage1_time(p, edge, drive, terms["swing1"] - window)
    moved, capacitance, _ = edge_curve(p, edge)
    c_window = float(np.interp(terms["swing1"] - window, moved, capacitance))
    if c_window <= 0:
        raise ModelError(f"C_out1 of the {edge} edge is not positive near the trip")

    # TWO POLES FROM THE WINDOW
    tau1 = c_window / gds1
    reach = drive / gds1
    to_trip = tau1 * math.log1p(window / reach)
    half = p["vdd_v"] / 2
    to_middle, slope2 = two_pole_time(p["a2"] * (reach + window), tau1, terms["tau2"], half, terms["sr2"])

    stage1 = entry + to_trip
    stage2 = to_middle - to_trip
    miller = terms["miller"] / drive
    inverter = inverter_time(p, edge, slope2)
    return {"lag": terms["lag"], "stage1": stage1, "miller": miller, "stage2": stage2, "inverter": inverter,
            "total": terms["lag"] + stage1 + miller + stage2 + inverter,
            "slope1": drive / c_window, "slope2": slope2, "c_window": c_window, "tau1": tau1}


def ramp_delay(parameters, edge, rate):
    """Delay of one edge from the zero crossing of an input ramping at rate (V/s), term by
    term. Out1 leaves its held level once balance plus A1 times the input reaches it and
    follows the ramp one pole behind. Out2 moves along with it, so the Miller charge is drawn on
    the way, as the cout1 sweep holds it, and not as a lump. Out1 passes the trip as a ramp,
    and out2 follows it one pole behind."""
    p = parameters
    terms = edge_terms(p, edge)
    c_out1 = terms["c_out1"] + terms["miller"] / terms["swing1"]
    tau1 = c_out1 / (1e-6 * p["gds1_us"])
    drive = p["a1"] * rate
    t1, slope1 = pole_ramp_time(drive / tau1, tau1, terms["swing1"], terms["sr1"] * terms["c_out1"] / c_out1)
    t1 -= terms["swing1"] / drive

    drive2 = p["a2"] * slope1
    half = p["vdd_v"] / 2
    t2, slope2 = pole_ramp_time(drive2 / terms["tau2"], terms["tau2"], half, terms["sr2"])
    t2 -= half / drive2
    inverter = inverter_time(p, edge, slope2)
    return {"lag": terms["lag"], "stage1": t1, "miller": 0.0, "stage2": t2, "inverter": inverter,
            "total": terms["lag"] + t1 + t2 + inverter, "slope1": slope1, "slope2": slope2}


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
        figures[f"c_out1_{edge}_trip_ff"] = 1e15 * steps[edge]["c_window"]
        figures[f"tau1_{edge}_ns"] = 1e9 * steps[edge]["tau1"]
        figures[f"sr1_{edge}_v_per_ns"] = 1e-9 * 1e-6 * p[f"i1_{edge}_ua"] / steps[edge]["c_window"]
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


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name.startswith("p_") else f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zcd.model", description="Delay, offset, noise and decision risk of the comparator from a parameter file of one corner.")
    parser.add_argument("--parameters", type=Path, required=True, help="parameter file written by the model bench (params.txt in its run folder)")
    arguments = parser.parse_args(argv)
    try:
        figures = model_figures(read_parameters(arguments.parameters))
    except ModelError as error:
        print(f"zcd.model: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
