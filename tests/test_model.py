import math
import re
from pathlib import Path

import numpy as np
import pytest

from zcd import model
from zcd.model import (EDGE_POINTS, ModelError, edge_names, main, model_figures, normal_below, offset_sigmas, pole_ramp_time,
                       ramp_delay, read_parameters, stage1_time, step_delay, two_pole_time, write_parameters)
from zcd.model_bench import (MILLER_MARGIN, compose, dc_parameters, edge_parameters, inverter_parameters, inverter_sources,
                             out2_parameters, step_parameters, table_row)
from zcd.model_bench import main as bench_main
from zcd.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


@pytest.fixture
def parameters():
    return read_parameters(CASES / "model_params.txt")


def flat_edges(parameters, capacitance_ff):
    """Parameters whose edges have a constant C_out1 and the current of gds1 alone, so that
    out1 is a single pole from its held level."""
    p = dict(parameters)
    for edge in model.EDGES:
        swing = model.edge_terms(p, edge)["swing1"]
        capacitance_names, current_names = edge_names(edge)
        for index in range(EDGE_POINTS + 1):
            p[capacitance_names[index]] = capacitance_ff
            p[current_names[index]] = p["gds1_us"] * swing * (1 - index / EDGE_POINTS)
    return p


def integrate_step(p, edge, overdrive, step=1e-12):
    """Both stages integrated forward from the held levels: out1 from its held level with
    C dv/dt = i, out2 held at its rail until stage 2 pulls it off, then behind the stage-2
    pole, its slope held to the slew rate. Returns the times at which out1 reaches the trip
    and out2 mid-supply."""
    terms = model.edge_terms(p, edge)
    capacitance_names, current_names = edge_names(edge)
    capacitance = 1e-15 * p[capacitance_names[0]]
    gds1, half = 1e-6 * p["gds1_us"], p["vdd_v"] / 2
    drive = min(1e-6 * p["gm1_us"] * (overdrive - terms["offset"]), 1e-6 * p[f"i1_{edge}_ua"])
    distance, moved, time, trip_time = terms["swing1"], 0.0, 0.0, None
    while moved < half:
        slope = min((half - p["a2"] * distance - moved) / terms["tau2"], terms["sr2"])
        distance -= (drive + gds1 * distance) / capacitance * step
        moved = max(moved + slope * step, 0.0)
        time += step
        if trip_time is None and distance <= 0:
            trip_time = time
    return trip_time, time


# TWO-POLE STEP RESPONSE
def allen_response(time, m):
    return 1 - m / (m - 1) * math.exp(-time) + 1 / (m - 1) * math.exp(-m * time)


def test_allen_example_31_3_largest_slope():
    # Example 31-3 of P. E. Allen, "Lecture 31 - Open-Loop Comparators": m = 0.253, the largest
    # slope 0.159 comes at a normalised time of 1.84
    time, slope = two_pole_time(1.0, 1.0, 1 / 0.253, allen_response(1.84, 0.253))
    assert time == pytest.approx(1.84, rel=1e-6)
    assert slope == pytest.approx(0.159, rel=0.005)


@pytest.mark.parametrize("overdrive, closeness", [(10e-3, 0.15), (1.0, 0.02)])
def test_allen_example_31_4_against_the_power_series(overdrive, closeness):
    # Example 31-4: t_pn ~ 1/sqrt(m k), good for large k. At 10 mV (k = 16.4) the exact
    # response comes 12% later than the series, at 1 V (k = 1637) within 2%.
    m, k = 0.253, overdrive / 0.611e-3
    time, _ = two_pole_time(1.0, 1.0, 1 / m, 1 / (2 * k))
    series = 1 / math.sqrt(m * k)
    assert series < time < series * (1 + closeness)


def test_allen_example_31_4_series_by_ramp():
    # The series is the second stage driven by the first's ramp, A Vin p1 p2 t^2 / 2
    time, _ = pole_ramp_time(7696 * 10e-3 * 6.75e6 * 1.71e6, math.inf, 4.7 / 2)
    assert time == pytest.approx(72.9e-9, rel=0.01)


def test_allen_example_31_5_slewing_output():
    # Same lecture, Example 31-5: 5 pF slewed by 2580 - 234 uA over 2.5 V takes 5.3 ns
    time, slope = pole_ramp_time(1e30, math.inf, 2.5, slew=(2580e-6 - 234e-6) / 5e-12)
    assert time == pytest.approx(5.33e-9, rel=0.01)
    assert slope == pytest.approx((2580e-6 - 234e-6) / 5e-12)


def integrate_two_poles(amplitude, tau1, tau2, swing, slew=math.inf):
    step = min(tau1, tau2) / 4000
    moved, time, slope = 0.0, 0.0, 0.0
    while moved < swing:
        slope = min((amplitude * -math.expm1(-time / tau1) - moved) / tau2, slew)
        moved += slope * step
        time += step
    return time, slope


@pytest.mark.parametrize("tau1, tau2", [(6e-9, 20e-9), (20e-9, 6e-9), (8e-9, 8e-9)])
@pytest.mark.parametrize("slew", [math.inf, 0.25e9])
def test_two_poles_against_integration(tau1, tau2, slew):
    time, slope = two_pole_time(50.0, tau1, tau2, 0.9, slew)
    expected_time, expected_slope = integrate_two_poles(50.0, tau1, tau2, 0.9, slew)
    assert time == pytest.approx(expected_time, rel=0.005)
    assert slope == pytest.approx(expected_slope, rel=0.005)
    if slew < math.inf:
        assert slope == pytest.approx(slew)


def test_slewing_ends_and_linear_part_finishes():
    # The slew rate binds early and lets go before the crossing
    tau1, tau2, slew = 6e-9, 20e-9, 0.06e9
    time, slope = two_pole_time(3.0, tau1, tau2, 2.0, slew)
    assert (time, slope) == pytest.approx(integrate_two_poles(3.0, tau1, tau2, 2.0, slew), rel=0.005)
    assert slope < 0.9 * slew


def test_fast_first_pole_leaves_one_pole():
    time, _ = two_pole_time(10.0, 1e-15, 20e-9, 0.9)
    assert time == pytest.approx(20e-9 * math.log(10.0 / (10.0 - 0.9)), rel=1e-6)


@pytest.mark.parametrize("amplitude, message", [(0.5, "never moves"), (-1.0, "never moves")])
def test_two_poles_short_of_the_swing(amplitude, message):
    with pytest.raises(ModelError, match=message):
        two_pole_time(amplitude, 6e-9, 20e-9, 0.9)


def test_single_pole_ramp_exact():
    gain_slope, tau, when = 0.1e9, 5e-9, 7e-9
    swing = gain_slope * (when - tau * (1 - math.exp(-when / tau)))
    time, slope = pole_ramp_time(gain_slope / tau, tau, swing)
    assert time == pytest.approx(when, rel=1e-9)
    assert slope == pytest.approx(gain_slope * (1 - math.exp(-when / tau)), rel=1e-9)


def test_slow_ramp_follows_one_tau_behind():
    tau, swing, drive = 6e-9, 0.3, 1e3
    time, _ = pole_ramp_time(drive / tau, tau, swing)
    assert time - swing / drive == pytest.approx(tau, rel=1e-3)


def test_no_drive_fails():
    with pytest.raises(ModelError, match="no drive"):
        pole_ramp_time(0.0, 1e-9, 0.5)


# FIRST STAGE ALONG THE EDGE
def test_single_pole_first_stage(parameters):
    # Constant C and the current of gds1 alone: out1 is one pole from its held level
    p = flat_edges(parameters, 40.0)
    swing = p["trip_v"] - p["out1_low_v"]
    drive = 1e-6 * p["gm1_us"] * 10e-3
    tau = 40e-15 / (1e-6 * p["gds1_us"])
    reach = drive / (1e-6 * p["gds1_us"])
    assert stage1_time(p, "rise", drive, swing) == pytest.approx(tau * math.log(1 + swing / reach), rel=1e-9)


@pytest.mark.parametrize("first, last", [(20.0, 80.0), (80.0, 20.0)])
def test_capacitance_along_the_edge(parameters, first, last):
    # C runs straight from first to last fF along the edge and the current is a constant
    # 10 uA, so the time is the mean C times the swing over the current in either order.
    # With the current falling toward the trip, the end that carries more C weighs more.
    p = dict(parameters)
    swing = p["out1_high_v"] - p["trip_v"]
    capacitance_names, current_names = edge_names("fall")
    for index in range(EDGE_POINTS + 1):
        p[capacitance_names[index]] = first + (last - first) * index / EDGE_POINTS
        p[current_names[index]] = 0.0
    assert stage1_time(p, "fall", 10e-6, swing) == pytest.approx(1e-15 * (first + last) / 2 * swing / 10e-6, rel=1e-9)

    for index in range(EDGE_POINTS + 1):
        p[current_names[index]] = 10.0 * (1 - index / EDGE_POINTS)
    level = np.linspace(0, swing, 20001)
    integrand = 1e-15 * (first + (last - first) * level / swing) / (10e-6 * (1 - level / swing) + 1e-6)
    expected = float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(level)))
    assert stage1_time(p, "fall", 1e-6, swing) == pytest.approx(expected, rel=1e-6)


def test_stalled_edge_fails(parameters):
    p = dict(parameters)
    p[edge_names("rise")[1][5]] = -100.0
    with pytest.raises(ModelError, match="the rise edge stalls near"):
        step_delay(p, "rise", 10e-3)


# STEP DELAY
@pytest.mark.parametrize("capacitance_ff", [30.0, 200.0])   # tau1 below and above tau2
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_step_against_integration(parameters, capacitance_ff, edge):
    p = flat_edges(parameters, capacitance_ff)
    terms = step_delay(p, edge, 10e-3)
    trip_time, middle_time = integrate_step(p, edge, 10e-3)
    assert terms["stage1"] == pytest.approx(trip_time, rel=0.01)
    assert terms["stage1"] + terms["stage2"] == pytest.approx(middle_time, rel=0.01)


@pytest.mark.parametrize("edge, name", [("rise", "i6_peak_ua"), ("fall", "i7_ua")])
def test_slewing_stages_against_integration(parameters, edge, name):
    # Stage 1 clipped at I1 and stage 2 at its slew rate
    p = flat_edges(parameters, 60.0) | {f"i1_{edge}_ua": 10.0, name: 3.0}
    terms = step_delay(p, edge, 100e-3)
    trip_time, middle_time = integrate_step(p, edge, 100e-3)
    assert terms["slope2"] == pytest.approx(3e-6 / (1e-15 * p[f"c_out2_{edge}_ff"]), rel=1e-6)
    assert terms["stage1"] == pytest.approx(trip_time, rel=0.01)
    assert terms["stage1"] + terms["stage2"] == pytest.approx(middle_time, rel=0.01)


def test_terms_add_up(parameters):
    terms = step_delay(parameters, "rise", 10e-3)
    assert terms["total"] == pytest.approx(sum(terms[name] for name in ("lag", "stage1", "miller", "stage2", "inverter")))
    assert terms["miller"] == pytest.approx(1e-15 * parameters["miller_rise_fc"] / (1e-6 * parameters["gm1_us"] * (10e-3 + 1e-3 * parameters["systematic_mv"])), rel=1e-9)


@pytest.mark.parametrize("rise_ff, fall_ff", [(30.0, 90.0), (90.0, 30.0)])
def test_edges_apart_in_both_orders(parameters, rise_ff, fall_ff):
    p = flat_edges(parameters, 60.0) | {"out1_low_v": 0.74 - 0.33, "out1_high_v": 0.74 + 0.33, "trip_v": 0.74,
                                        "systematic_mv": 0.0, "miller_rise_fc": 1.0, "miller_fall_fc": 1.0}
    p = flat_edges(p, 60.0)
    for edge, capacitance in (("rise", rise_ff), ("fall", fall_ff)):
        for name in edge_names(edge)[0]:
            p[name] = capacitance
    figures = model_figures(p)

    slower, faster = ("model_fall_ns", "model_rise_ns") if fall_ff > rise_ff else ("model_rise_ns", "model_fall_ns")
    assert figures[slower] > figures[faster] + 1
    assert figures["model_delay_ns"] == figures[slower]


def test_first_stage_slews_beyond_its_current(parameters):
    # Past I1 / gm1 the overdrive no longer speeds stage 1
    p = parameters | {"i1_rise_ua": 5.0}
    assert step_delay(p, "rise", 50e-3)["stage1"] == pytest.approx(step_delay(p, "rise", 100e-3)["stage1"], rel=1e-9)
    assert step_delay(parameters, "rise", 50e-3)["stage1"] > step_delay(parameters, "rise", 100e-3)["stage1"]


def test_slow_ramp_follows_one_pole_with_its_miller_charge(parameters):
    # On a slow ramp out1 lags by tau1 with the whole C_out1 of the cout1 sweep, Miller charge
    # included, and no lump is added
    terms = ramp_delay(parameters, "fall", 1e3)
    assert terms["stage1"] == pytest.approx(1e-15 * parameters["c_out1_fall_ff"] / (1e-6 * parameters["gds1_us"]), rel=1e-3)
    assert terms["miller"] == 0.0


def test_delay_falls_with_overdrive(parameters):
    for edge in model.EDGES:
        delays = [step_delay(parameters, edge, overdrive)["total"] for overdrive in (5e-3, 10e-3, 20e-3, 50e-3, 100e-3)]
        assert all(later < earlier for earlier, later in zip(delays, delays[1:]))


def test_inverter_read_between_ramps(parameters):
    half = 1e-9
    expected = 1e-9 * (parameters["inverter_rise_0p5_ns"] + (parameters["inverter_rise_1p5_ns"] - parameters["inverter_rise_0p5_ns"]) / 2)
    assert model.inverter_time(parameters, "rise", VDD / 2 / half) == pytest.approx(expected, rel=1e-9)


def test_held_levels_must_bracket_the_trip(parameters):
    with pytest.raises(ModelError, match="do not bracket the trip"):
        step_delay(parameters | {"trip_v": 0.3}, "rise", 10e-3)


def test_overdrive_below_the_systematic_offset(parameters):
    with pytest.raises(ModelError, match="does not overcome"):
        step_delay(parameters | {"systematic_mv": 20.0}, "rise", 10e-3)


# OFFSET, NOISE AND RISK
def test_offset_from_kit_constants(parameters):
    # pfet pair 48 um2: 5.856 sqrt(2/48). nfet mirror 18 um2 in 4.5 um fingers, with the kit's
    # geometry factor of 1.0889 at W = 4.5, L = 1, times gm3/gm1.
    sigmas = offset_sigmas(parameters | {"gm3_gm1": 0.5})
    assert sigmas["offset_sigma_pair_mv"] == pytest.approx(1.19535, rel=1e-4)
    assert sigmas["offset_sigma_mirror_mv"] == pytest.approx(1.21806 * 0.5, rel=1e-4)
    assert sigmas["offset_sigma_mv"] == pytest.approx(math.hypot(1.19535, 0.60903, sigmas["offset_sigma_m6_mv"]), rel=1e-4)


def test_noise_referred_by_a1(parameters):
    figures = model_figures(parameters | {"noise_out1_uv": 5000.0, "a1": 50.0})
    assert figures["noise_uv_rms"] == pytest.approx(100.0)


def test_normal_tails():
    assert normal_below(0.0) == pytest.approx(0.5)
    assert normal_below(-1.959964) == pytest.approx(0.025, rel=1e-5)
    assert normal_below(-6.0) == pytest.approx(9.866e-10, rel=1e-3)


def test_risk_figures(parameters):
    figures = model_figures(parameters)
    sigma = 1e-3 * math.hypot(figures["offset_sigma_mv"], 1e-3 * figures["noise_uv_rms"])
    delay = max(ramp_delay(parameters, edge, model.SWITCH_RESISTANCE * 5e6)["total"] for edge in model.EDGES)
    lead = model.SWITCH_RESISTANCE * 5e6 * delay

    assert figures["decision_5_ns"] == pytest.approx(1e9 * delay)
    assert figures["p_wrong_5"] == pytest.approx(normal_below(-lead / sigma))
    assert figures["p_late_5"] == pytest.approx(normal_below((lead - 5e-3) / sigma))
    assert figures["late_current_ma"] == pytest.approx(5e6 * delay * 1e3)
    assert figures["decision_0p5_ns"] > figures["decision_5_ns"]
    assert figures["p_wrong_0p5"] > figures["p_wrong_5"]
    assert figures["p_late_0p5"] < figures["p_late_5"]


# PARAMETER FILE
def test_parameters_round_trip(tmp_path, parameters):
    write_parameters(tmp_path / "params.txt", parameters)
    assert read_parameters(tmp_path / "params.txt") == pytest.approx(parameters, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("nothing.txt", "parameter file not found"),
    ("model_garbled.txt", "line 8: gds1_us is not a number"),
    ("model_short.txt", "missing i_out1_fall_20_ua"),
])
def test_bad_parameter_file(name, message):
    with pytest.raises(ModelError, match=message):
        read_parameters(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("a1 = 50\na1 = 60\n", "a1 is given twice"),
    ("gain = 50\n", "unknown parameter 'gain'"),
    ("a1 50\n", "not a 'name = value' line"),
    ("a1 = inf\n", "a1 is not finite"),
])
def test_garbled_lines(tmp_path, text, message):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        read_parameters(path)


def test_command_line(capsys):
    assert main(["--parameters", str(CASES / "model_params.txt")]) == 0
    assert "model_delay_ns = " in capsys.readouterr().out
    assert main(["--parameters", str(CASES / "model_garbled.txt")]) == 1
    assert "zcd.model:" in capsys.readouterr().err


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench_main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# MEASUREMENTS
def test_dc_parameters(tmp_path, write_waveform):
    trip, systematic, a1, gm1, gm3, gds1, gm6, gds2 = 0.74, 0.2e-3, 60.0, 300e-6, 200e-6, 5e-6, 110e-6, 1e-6
    differential = np.linspace(-2e-3, 2e-3, 21)
    write_waveform(tmp_path / "model_input.txt", differential, {
        "v(xdut.xcmp.out1)": trip + a1 * (differential - systematic),
        "i(vout1)": -gm1 * differential,
        "v(xone.xcmp.x1.n1)": 0.74 - gm1 / 2 / gm3 * differential,
    })
    write_waveform(tmp_path / "model_current.txt", np.array([-0.3, 0.3]), {"i(vout1)": np.array([-38e-6, 39e-6]), "v(xdut.xcmp.out2)": np.array([1.79, 0.02])})
    out1 = np.linspace(trip - 0.02, trip + 0.02, 9)
    write_waveform(tmp_path / "model_out1.txt", out1, {"i(vout1)": gds1 * (out1 - trip), "i(vout2)": -gm6 * (out1 - trip)})
    out2 = np.linspace(0.88, 0.92, 5)
    write_waveform(tmp_path / "model_out2.txt", out2, {"i(vout2)": gds2 * out2})

    p, rails = dc_parameters(tmp_path, VDD, trip)
    assert p["systematic_mv"] == pytest.approx(0.2, rel=1e-6)
    assert p["a1"] == pytest.approx(a1, rel=1e-6)
    assert p["gm1_us"] == pytest.approx(300.0, rel=1e-6)
    assert p["gm3_gm1"] == pytest.approx(gm3 / gm1, rel=1e-6)
    assert p["gds1_us"] == pytest.approx(5.0, rel=1e-6)
    assert p["gm6_us"] == pytest.approx(110.0, rel=1e-6)
    assert p["a2"] == pytest.approx(110.0, rel=1e-6)
    assert (p["i1_rise_ua"], p["i1_fall_ua"]) == pytest.approx((39.0, 38.0))
    assert rails == pytest.approx((0.02, 1.79))


def test_dc_parameters_missing_sweep(tmp_path):
    with pytest.raises(WaveformError, match="file not found"):
        dc_parameters(tmp_path, VDD, 0.74)


def write_out2_sweep(path, levels, capacitance, miller):
    lines = []
    for level, cap, charge in zip(levels, capacitance, miller):
        lines.append(" frequency out2 cap cap miller miller")
        lines.append(f" 1e6 {level:.6e} {cap:.6e} 0 {charge:.6e} 0")
    path.write_text("\n".join(lines) + "\n")


def test_out2_capacitance_and_miller_charge(tmp_path):
    # 15 fF plus 10 fF per supply: 22.5 fF on average over the upper half, 17.5 fF over the lower
    levels = np.linspace(0, VDD, 31)
    write_out2_sweep(tmp_path / "model_cout2.txt", levels, 15e-15 + 10e-15 * levels / VDD, np.full_like(levels, 2e-15))
    p = out2_parameters(tmp_path, VDD, (0.0, VDD))

    assert p["c_out2_rise_ff"] == pytest.approx(22.5, rel=1e-6)
    assert p["c_out2_fall_ff"] == pytest.approx(17.5, rel=1e-6)
    assert p["miller_rise_fc"] == pytest.approx(2.0 * 0.9, rel=1e-6)
    assert p["miller_fall_fc"] == pytest.approx(2.0 * 0.9, rel=1e-6)


def test_out2_sweep_garbled(tmp_path):
    (tmp_path / "model_cout2.txt").write_text(" frequency out2 cap cap miller miller\n 1e6 0.1 1#e-15 0 1e-15 0\n")
    with pytest.raises(ModelError, match="not a number"):
        out2_parameters(tmp_path, VDD, (0.0, VDD))


def source_levels(source, name, time):
    values = [float(token) for token in re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", source, re.M)[1].split()]
    return np.interp(time, values[0::2], values[1::2])


def inverter_waveform(path, write_waveform, lag=0.15e-9, switches=True):
    source, marks, stop = inverter_sources(VDD)
    time = np.arange(0, stop, 10e-12)
    out = np.zeros_like(time)
    expected = {}
    for edge, half, middle in marks:
        delay = (1.0 if edge == "rise" else 0.4) * 1e-9 + 0.3 * half
        expected[model.inverter_name(edge, half)] = 1e9 * delay
        step = np.clip((time - middle - delay) / 200e-12 + 0.5, 0, 1)
        out = out + VDD * step if edge == "rise" else out - VDD * step
    pins = source_levels(source, "VSP", time) - source_levels(source, "VSN", time)
    core = source_levels(source, "VSP", time - lag) - source_levels(source, "VSN", time - lag)
    write_waveform(path, time, {"v(xdut.xcmp.out2)": source_levels(source, "VRAMP", time), "v(out)": out if switches else 0 * out,
                                "v(srcp)": pins / 2, "v(srcn)": -pins / 2, "v(xdut.inp_core)": core / 2, "v(xdut.inn_core)": -core / 2})
    return marks, expected | {"lag_rise_ns": 1e9 * lag, "lag_fall_ns": 1e9 * lag}


def test_inverter_delays_and_lag_recovered(tmp_path, write_waveform):
    marks, expected = inverter_waveform(tmp_path / "inverter.txt", write_waveform)
    assert inverter_parameters(tmp_path / "inverter.txt", VDD, marks) == pytest.approx(expected, abs=0.005)


def test_inverter_that_never_switches(tmp_path, write_waveform):
    marks, _ = inverter_waveform(tmp_path / "inverter.txt", write_waveform, switches=False)
    with pytest.raises(ModelError, match="out does not rise"):
        inverter_parameters(tmp_path / "inverter.txt", VDD, marks)


def edges_waveforms(tmp_path, write_waveform, lag, times):
    # Held -100 mV, up to +10 mV at 20 ns, to +100 mV at 60 ns, down to -10 mV at 100 ns.
    # Out1, out2 and out cross at the given times after each pin midpoint.
    time = np.arange(0, 140e-9, 20e-12)

    def steps(shift):
        level = np.full_like(time, -0.1)
        for start, before, after in ((20e-9, -0.1, 0.01), (60e-9, 0.01, 0.1), (100e-9, 0.1, -0.01)):
            level += (after - before) * np.clip((time - start - shift) / 100e-12, 0, 1)
        return level

    def edges(low, high, rising_first, offsets):
        wave = np.full_like(time, low if rising_first else high)
        for middle, rising in ((20.05e-9, rising_first), (100.05e-9, not rising_first)):
            ramp = np.clip((time - middle - offsets[rising]) / 1e-9 + 0.5, 0, 1)
            wave = wave + (high - low) * ramp if rising else wave - (high - low) * ramp
        return wave

    pins, core = steps(0.0), steps(lag)
    out1 = edges(0.44, 1.04, True, {True: times["stage1_rise"], False: times["stage1_fall"]})
    out2 = edges(0.0, VDD, False, {False: times["stage2_rise"], True: times["stage2_fall"]})
    out = edges(0.0, VDD, True, {True: times["out_rise"], False: times["out_fall"]})
    write_waveform(tmp_path / "delay.txt", time, {"v(srcp)": pins / 2, "v(srcn)": -pins / 2, "v(xdut.inp_core)": core / 2,
                                                   "v(xdut.inn_core)": -core / 2, "v(out)": out})
    write_waveform(tmp_path / "stages.txt", time, {"v(xdut.xcmp.out1)": out1, "v(xdut.xcmp.out2)": out2})


def test_step_parameters(tmp_path, write_waveform):
    times = {"stage1_rise": 3e-9, "stage2_rise": 5e-9, "out_rise": 7e-9, "stage1_fall": 4e-9, "stage2_fall": 6.5e-9, "out_fall": 8e-9}
    edges_waveforms(tmp_path, write_waveform, 0.2e-9, times)
    figures = step_parameters(tmp_path, VDD, 0.74)

    assert (figures["rise_ns"], figures["fall_ns"]) == pytest.approx((7.0, 8.0), abs=0.01)
    assert (figures["lag_rise_ns"], figures["lag_fall_ns"]) == pytest.approx((0.2, 0.2), abs=0.01)
    assert (figures["stage1_rise_ns"], figures["stage2_rise_ns"], figures["inverter_rise_ns"]) == pytest.approx((3.0, 2.0, 2.0), abs=0.01)
    assert (figures["stage1_fall_ns"], figures["stage2_fall_ns"], figures["inverter_fall_ns"]) == pytest.approx((4.0, 2.5, 1.5), abs=0.01)


def test_step_stages_out_of_order(tmp_path, write_waveform):
    times = {"stage1_rise": 3e-9, "stage2_rise": 8e-9, "out_rise": 7e-9, "stage1_fall": 4e-9, "stage2_fall": 6.5e-9, "out_fall": 8e-9}
    edges_waveforms(tmp_path, write_waveform, 0.2e-9, times)
    with pytest.raises(ModelError, match="do not cross in order in the rise edge"):
        step_parameters(tmp_path, VDD, 0.74)


def write_sweep(path, columns, rows):
    lines = []
    for row in rows:
        lines.append(" frequency " + " ".join(f"{name} {name}" for name in columns))
        lines.append(" 1e6 " + " ".join(f"{value:.6e} 0" for value in row))
    path.write_text("\n".join(lines) + "\n")


def edge_sweeps(folder, write_waveform, trip=0.74):
    # C_out1 of 40 fF plus 100 fF per V above the trip, with a Miller peak at the trip, and a
    # current of 5 uS toward the trip plus 2 uA more below it
    levels = np.round(np.arange(0.40, 1.13, 0.01), 3)
    capacitance = 40e-15 + 100e-15 * (levels - trip) + np.where(np.abs(levels - trip) < 0.015, 500e-15, 0.0)
    write_sweep(folder / "capacitance.txt", ("out1", "cap"), zip(levels, capacitance))
    current = 5e-6 * (trip - levels) + np.where(levels < trip, 2e-6, 0.0)
    write_waveform(folder / "model_edge_current.txt", levels, {"i(vout1)": current})


def test_edge_parameters(tmp_path, write_waveform):
    edge_sweeps(tmp_path, write_waveform)
    levels = {"out1_low_v": 0.44, "out1_high_v": 1.1, "trip_v": 0.74}
    p = edge_parameters(tmp_path, levels)

    rise_c, rise_i = (np.array([p[name] for name in names]) for names in edge_names("rise"))
    fall_c, fall_i = (np.array([p[name] for name in names]) for names in edge_names("fall"))
    rise_levels = 0.44 + 0.3 * np.arange(EDGE_POINTS + 1) / EDGE_POINTS
    fall_levels = 1.1 - 0.36 * np.arange(EDGE_POINTS + 1) / EDGE_POINTS
    assert rise_c[0] == pytest.approx(40 - 30, abs=1e-6)
    assert fall_c[0] == pytest.approx(40 + 36, abs=1e-6)
    # Held at its value MILLER_MARGIN short of the trip, clear of the peak
    assert rise_c[-1] == pytest.approx(40 - 100 * MILLER_MARGIN, abs=1e-6)
    assert fall_c[-1] == pytest.approx(40 + 100 * MILLER_MARGIN, abs=1e-6)
    # Both currents toward the trip, the rising edge's 2 uA larger
    assert rise_i[:-1] == pytest.approx(5 * (0.74 - rise_levels[:-1]) + 2, abs=1e-6)
    assert fall_i == pytest.approx(5 * (fall_levels - 0.74), abs=1e-6)


def test_edge_parameters_short_sweep(tmp_path, write_waveform):
    edge_sweeps(tmp_path, write_waveform)
    with pytest.raises(ModelError, match="C_out1 of the fall edge: 1.2 lies outside the sweep"):
        edge_parameters(tmp_path, {"out1_low_v": 0.44, "out1_high_v": 1.2, "trip_v": 0.74})


def test_edge_parameters_missing_current(tmp_path, write_waveform):
    edge_sweeps(tmp_path, write_waveform)
    (tmp_path / "model_edge_current.txt").unlink()
    with pytest.raises(WaveformError, match="file not found"):
        edge_parameters(tmp_path, {"out1_low_v": 0.44, "out1_high_v": 1.1, "trip_v": 0.74})


# DECKS
def test_compose_leaves_out_the_netlist_cells(tmp_path, root):
    text = compose("* top\n", root / "benches/cout1.sp", tmp_path, {"bias_bank", "stage1", "stage2", "output_inv"}, "* tail\n")
    assert ".subckt stage_copy" in text
    assert ".subckt stage1 " not in text.lower()
    assert text.endswith("* tail\n.end\n")
    assert text.lower().count("\n.end\n") == 1


def test_compose_without_the_deck_control(tmp_path, root):
    text = compose("* top\n", root / "benches/cout1.sp", tmp_path, {"stage1"}, ".control\nop\n.endc\n", control=False)
    assert text.count(".control") == 1
    assert "VFORCE forced 0" in text
    assert text.endswith(".control\nop\n.endc\n.end\n")


# OVERDRIVE TABLE
@pytest.mark.parametrize("model_ns, transistor_ns, errors", [
    ({"rise": 6.0, "fall": 9.0}, {"rise": 8.0, "fall": 7.5}, ("-25.0", "20.0", "12.5")),
    ({"rise": 9.0, "fall": 6.0}, {"rise": 7.5, "fall": 8.0}, ("20.0", "-25.0", "12.5")),
])
def test_each_edge_error(model_ns, transistor_ns, errors):
    row = table_row("step 10 mV", model_ns, transistor_ns)
    assert (row["rise_error_pct"], row["fall_error_pct"], row["error_pct"]) == errors
    assert (row["model_rise_ns"], row["transistor_fall_ns"]) == (f"{model_ns['rise']:.3f}", f"{transistor_ns['fall']:.3f}")


def test_table_of_corners(tmp_path):
    (tmp_path / "tt.csv").write_text("corner,input\ntt,step 10 mV\n")
    (tmp_path / "ss_hot.csv").write_text("corner,input\nss_hot,step 10 mV\n")
    assert bench_main(["--table", str(tmp_path / "table.csv"), str(tmp_path / "tt.csv"), str(tmp_path / "ss_hot.csv")]) == 0
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by make overdrive")
    assert lines[1:] == ["corner,input", "tt,step 10 mV", "ss_hot,step 10 mV"]


@pytest.mark.parametrize("second, message", [("corner,other\nss_hot,1\n", "columns differ"), (None, "cannot be read")])
def test_table_of_corners_fails(tmp_path, capsys, second, message):
    (tmp_path / "tt.csv").write_text("corner,input\ntt,step 10 mV\n")
    if second is not None:
        (tmp_path / "ss_hot.csv").write_text(second)
    assert bench_main(["--table", str(tmp_path / "table.csv"), str(tmp_path / "tt.csv"), str(tmp_path / "ss_hot.csv")]) == 1
    assert message in capsys.readouterr().err
