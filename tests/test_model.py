import math
import re
from pathlib import Path

import numpy as np
import pytest

from zcd import model, sizing
from zcd.model import (ModelError, compose, dc_parameters, inverter_parameters, main, model_figures, normal_below,
                       offset_sigmas, out2_parameters, pole_ramp_time, ramp_delay, inverter_sources, read_parameters,
                       step_delay, step_parameters, write_parameters)
from zcd.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


@pytest.fixture
def parameters():
    return read_parameters(CASES / "model_params.txt")


# TWO-POLE STEP RESPONSE
@pytest.mark.parametrize("overdrive, delay", [(10e-3, 72.9e-9), (100e-3, 23e-9), (1.0, 7.3e-9)])
def test_allen_example_31_4(overdrive, delay):
    # Example 31-4 of P. E. Allen, "Lecture 31 - Open-Loop Comparators": A = 7696, p1 = 6.75e6 and
    # p2 = 1.71e6 rad/s, half of a 4.7 V swing. Early in the step the output moves as
    # A Vin p1 p2 t^2 / 2, which is the second stage driven by the first's ramp.
    acceleration = 7696 * overdrive * 6.75e6 * 1.71e6
    time, _ = pole_ramp_time(acceleration, math.inf, 4.7 / 2)
    assert time == pytest.approx(delay, rel=0.01)


def test_allen_example_31_5_slewing_output():
    # Same lecture, Example 31-5: 5 pF slewed by 2580 - 234 uA over 2.5 V takes 5.3 ns
    time, slope = pole_ramp_time(1e30, math.inf, 2.5, slew=(2580e-6 - 234e-6) / 5e-12)
    assert time == pytest.approx(5.33e-9, rel=0.01)
    assert slope == pytest.approx((2580e-6 - 234e-6) / 5e-12)


def test_single_pole_ramp_exact():
    gain_slope, tau, when = 0.1e9, 5e-9, 7e-9
    swing = gain_slope * (when - tau * (1 - math.exp(-when / tau)))
    time, slope = pole_ramp_time(gain_slope / tau, tau, swing)
    assert time == pytest.approx(when, rel=1e-9)
    assert slope == pytest.approx(gain_slope * (1 - math.exp(-when / tau)), rel=1e-9)


@pytest.mark.parametrize("current", [1.0, 5e-6])
def test_no_pole_matches_sizing(current):
    c_out2, gm6, slope1 = 20e-15, 113e-6, 0.08e9
    time, _ = pole_ramp_time(gm6 * slope1 / c_out2, math.inf, 0.9, slew=current / c_out2)
    assert time == pytest.approx(sizing.stage2_time(c_out2, gm6, slope1, current, 0.9), rel=1e-9)


def test_slow_ramp_follows_one_tau_behind():
    tau, swing, drive = 6e-9, 0.3, 1e3
    time, _ = pole_ramp_time(drive / tau, tau, swing)
    assert time - swing / drive == pytest.approx(tau, rel=1e-3)


def test_no_drive_fails():
    with pytest.raises(ModelError, match="no drive"):
        pole_ramp_time(0.0, 1e-9, 0.5)


# STEP DELAY
def test_first_stage_by_hand(parameters):
    p = parameters
    swing = p["trip_v"] - p["out1_low_v"]
    c_out1 = 1e-15 * (p["c_out1_rise_ff"] - p["miller_rise_fc"] / swing)
    tau = c_out1 / (1e-6 * p["gds1_us"])
    final = p["a1"] * (10e-3 - 1e-3 * p["systematic_mv"])
    terms = step_delay(p, "rise", 10e-3)

    assert terms["stage1"] == pytest.approx(tau * math.log(1 + swing / final), rel=1e-9)
    assert terms["miller"] == pytest.approx(1e-15 * p["miller_rise_fc"] / (c_out1 * final / tau), rel=1e-9)
    assert terms["total"] == pytest.approx(sum(terms[name] for name in ("lag", "stage1", "miller", "stage2", "inverter")))


@pytest.mark.parametrize("rise_ff, fall_ff", [(30.0, 60.0), (60.0, 30.0)])
def test_edges_apart_in_both_orders(parameters, rise_ff, fall_ff):
    p = parameters | {"c_out1_rise_ff": rise_ff, "c_out1_fall_ff": fall_ff, "out1_low_v": 0.74 - 0.33,
                      "out1_high_v": 0.74 + 0.33, "trip_v": 0.74, "systematic_mv": 0.0,
                      "miller_rise_fc": 1.0, "miller_fall_fc": 1.0}
    figures = model_figures(p)

    slower, faster = ("model_fall_ns", "model_rise_ns") if fall_ff > rise_ff else ("model_rise_ns", "model_fall_ns")
    assert figures[slower] > figures[faster] + 1
    assert figures["model_delay_ns"] == figures[slower]


@pytest.mark.parametrize("slewed", ["rise", "fall"])
def test_slew_limited_and_linear_in_both_orders(parameters, slewed):
    linear = "fall" if slewed == "rise" else "rise"
    p = parameters | {f"i1_{slewed}_ua": 0.5}
    swing = {"rise": p["trip_v"] - p["out1_low_v"], "fall": p["out1_high_v"] - p["trip_v"]}
    capacitance = {edge: 1e-15 * (p[f"c_out1_{edge}_ff"] - p[f"miller_{edge}_fc"] / swing[edge]) for edge in model.EDGES}

    slow = step_delay(p, slewed, 10e-3)
    assert slow["stage1"] == pytest.approx(swing[slewed] * capacitance[slewed] / 0.5e-6, rel=1e-9)
    assert slow["slope1"] == pytest.approx(0.5e-6 / capacitance[slewed], rel=1e-9)

    tau = capacitance[linear] / (1e-6 * p["gds1_us"])
    sign = 1 if linear == "rise" else -1
    final = p["a1"] * (10e-3 - sign * 1e-3 * p["systematic_mv"])
    assert step_delay(p, linear, 10e-3)["stage1"] == pytest.approx(tau * math.log(1 + swing[linear] / final), rel=1e-9)


def test_second_stage_without_its_pole(parameters):
    # With A2 so large that tau2 is out of reach, stage 2 is the sizing equation of the two-pole
    # step response, less the short time out2 leaves its rail before out1 reaches the trip
    p = parameters | {"a2": 1e9}
    terms = step_delay(p, "rise", 10e-3)
    expected = sizing.stage2_time(1e-15 * p["c_out2_rise_ff"], 1e-6 * p["gm6_us"], terms["slope1"], 1e-6 * p["i6_peak_ua"], VDD / 2)
    assert terms["stage2"] == pytest.approx(expected, rel=1e-4)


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


# OFFSET, NOISE AND RISK
def test_offset_from_kit_constants(parameters):
    # pfet pair 25 um2: 5.856 sqrt(2/25). nfet mirror 6 um2 in 3 um fingers, with the kit's
    # geometry factor of 1.1248 at W = 3, L = 1, times gm3/gm1.
    sigmas = offset_sigmas(parameters | {"gm3_gm1": 0.5})
    assert sigmas["offset_sigma_pair_mv"] == pytest.approx(1.6563, rel=1e-4)
    assert sigmas["offset_sigma_mirror_mv"] == pytest.approx(2.1794 * 0.5, rel=1e-4)
    assert sigmas["offset_sigma_mv"] == pytest.approx(math.hypot(1.6563, 1.0897, sigmas["offset_sigma_m6_mv"]), rel=1e-4)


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
    ("model_short.txt", "missing inverter_fall_12_ns"),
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
    assert main([]) == 1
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
        expected[model._inverter_name(edge, half)] = 1e9 * delay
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


# DECKS
def test_compose_leaves_out_the_netlist_cells(tmp_path, root):
    text = compose("* top\n", root / "benches/cout1.sp", tmp_path, {"bias_bank", "stage1", "stage2", "output_inv"}, "* tail\n")
    assert ".subckt stage_copy" in text
    assert ".subckt stage1 " not in text.lower()
    assert text.endswith("* tail\n.end\n")
    assert text.lower().count("\n.end\n") == 1


# OVERDRIVE TABLE
def test_table_of_corners(tmp_path):
    (tmp_path / "tt.csv").write_text("corner,input\ntt,step 10 mV\n")
    (tmp_path / "ss_hot.csv").write_text("corner,input\nss_hot,step 10 mV\n")
    assert main(["--table", str(tmp_path / "table.csv"), str(tmp_path / "tt.csv"), str(tmp_path / "ss_hot.csv")]) == 0
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by make overdrive")
    assert lines[1:] == ["corner,input", "tt,step 10 mV", "ss_hot,step 10 mV"]


@pytest.mark.parametrize("second, message", [("corner,other\nss_hot,1\n", "columns differ"), (None, "cannot be read")])
def test_table_of_corners_fails(tmp_path, capsys, second, message):
    (tmp_path / "tt.csv").write_text("corner,input\ntt,step 10 mV\n")
    if second is not None:
        (tmp_path / "ss_hot.csv").write_text(second)
    assert main(["--table", str(tmp_path / "table.csv"), str(tmp_path / "tt.csv"), str(tmp_path / "ss_hot.csv")]) == 1
    assert message in capsys.readouterr().err
