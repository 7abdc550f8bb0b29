import re

import numpy as np
import pytest

from easel import model
from easel.post import crossing


def softplus(value, width):
    return np.maximum(value, 0) + width * np.log1p(np.exp(-np.abs(value) / width))


# VERILOG-A SOURCE
def test_source_is_continuous_time():
    text = model.SOURCE.read_text()
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    for operator in ("cross", "above", "timer", "transition", "idtmod", "absdelay", "last_crossing"):
        assert not re.search(rf"\b{operator}\s*\(", code), operator
    assert "@" not in code
    assert not re.search(r"\bzi_\w+\s*\(", code)


def test_wrapper_passes_every_model_parameter():
    names = list(model.defaults())
    assert model.wrapper_names() == names
    assert len(names) == len(set(names)) == 37


def test_parameter_file(tmp_path):
    path = model.write_params(tmp_path / "fit.param", {"transimpedance": 6e5, "baseline_offset": -1.5e-3})
    assert path.read_text() == ".param model_transimpedance=600000\n.param model_baseline_offset=-0.0015\n"


# SHAPER
def test_shaper_gain_and_hard_limits():
    vin = np.linspace(0.6, 2.4, 361)
    vout = np.clip(1.21 + 2.5 * (vin - 1.2), 0.2, 3.0)
    figures = model.shaper_swing(vin, vout, vdd=3.3)
    assert figures["shaper_gain"] == pytest.approx(2.5, rel=1e-9)
    assert figures["output_headroom"] == pytest.approx(0.3, abs=1e-9)
    assert figures["output_floor"] == pytest.approx(0.2, abs=1e-9)
    assert figures["swing_knee"] == pytest.approx(5e-3)


def test_shaper_knee_of_a_soft_limit():
    vin = np.linspace(0.0, 3.0, 3001)
    line = 1.2 + 2.0 * (vin - 1.2)
    vout = line - softplus(line - 2.9, 0.04) + softplus(0.3 - line, 0.04)
    figures = model.shaper_swing(vin, vout, vdd=3.3)
    assert figures["shaper_gain"] == pytest.approx(2.0, rel=1e-6)
    assert figures["output_headroom"] == pytest.approx(0.4, abs=1e-4)
    assert figures["swing_knee"] == pytest.approx(0.04, rel=0.02)


def test_shaper_curvature_of_a_bent_transfer():
    vin = np.linspace(0.6, 2.4, 361)
    drive = vin - 1.2
    vout = np.clip(1.2 + 2.8 * drive + 0.5 * drive**2, 0.2, 3.0)
    figures = model.shaper_swing(vin, vout, vdd=3.3)
    assert figures["shaper_gain"] == pytest.approx(2.8, rel=1e-6)
    assert figures["shaper_curvature"] == pytest.approx(0.5 / 2.8, rel=1e-5)
    bent_down = model.shaper_swing(vin, np.clip(1.2 + 2.8 * drive - 0.5 * drive**2, 0.2, 3.0), vdd=3.3)
    assert bent_down["shaper_curvature"] == pytest.approx(-0.5 / 2.8, rel=1e-5)


def test_output_resistance_of_a_loaded_output():
    current = np.linspace(-20e-6, 20e-6, 41)
    assert model.output_resistance(current, 1.2 + 4300 * current)["output_resistance"] == pytest.approx(4300)
    with pytest.raises(SystemExit, match="rose against"):
        model.output_resistance(current, 1.2 - 4300 * current)


def test_slew_rates_of_a_trapezoid():
    time = np.linspace(0, 1e-6, 1001)
    vout = np.interp(time, [0, 0.2e-6, 0.25e-6, 0.6e-6, 0.7e-6, 1e-6], [1.2, 1.2, 2.2, 2.2, 1.2, 1.2])
    figures = model.slew_rates(time, vout)
    assert figures["slew_rise"] == pytest.approx(20e6, rel=1e-6)
    assert figures["slew_fall"] == pytest.approx(10e6, rel=1e-6)


# PEAK DETECTOR
def test_peak_detector_transfer():
    vin = np.linspace(1.1, 1.9, 161)
    drive = vin - 1.2
    held = 1.2 - 2e-3 + 0.99 * drive + 0.05 * drive**2
    figures = model.pd_transfer(vin, held)
    assert figures["pd_offset"] == pytest.approx(-2e-3, abs=1e-9)
    assert figures["pd_gain"] == pytest.approx(0.99, rel=1e-7)
    assert figures["pd_curvature"] == pytest.approx(0.05, rel=1e-5)


def test_charger_limits_of_the_model_charger():
    held = np.linspace(1.2, 1.6, 801)
    error = 1.5 - held
    largest, transconductance, knee = 150e-6, 2e-3, 0.5e-3
    current = largest * np.tanh(softplus(error, knee) * transconductance / largest)
    figures = model.charger_limits(held, current)
    assert figures["charger_current"] == pytest.approx(largest, rel=1e-3)
    assert figures["charger_knee"] == pytest.approx(knee, rel=0.02)
    with pytest.raises(SystemExit, match="never falls"):
        model.charger_limits(held, np.full(held.size, largest))


def test_hold_capacitance_from_its_ac_current():
    current = 1j * 2 * np.pi * model.HOLD_FREQUENCY * 6e-12
    assert model.hold_capacitance(current)["hold_capacitance"] == pytest.approx(6e-12)


def injection_current(time, charge, plate_time, standing=2e-12):
    # The plate pushes charge into in, which leaves through the meter against its direction.
    after = np.clip(time - model.INJECTION_EDGE, 0, None)
    return standing - np.where(time > model.INJECTION_EDGE, charge / plate_time * np.exp(-after / plate_time), 0.0)


def test_injection_of_an_exponential_plate():
    time = np.arange(0, model.INJECTION_STOP, 5e-12)
    figures = model.injection(time, injection_current(time, 16e-15, 0.4e-9), 1.0, 1.1)
    assert figures["injection_capacitance"] == pytest.approx(160e-15, rel=2e-3)
    assert figures["plate_time"] == pytest.approx(0.4e-9, rel=0.02)
    with pytest.raises(SystemExit, match="no injected charge"):
        model.injection(time, -injection_current(time, 16e-15, 0.4e-9, 0.0), 1.0, 1.1)


def test_logic_width_of_a_tanh_transfer():
    vin = np.linspace(0, 1.4, 2801)
    vout = 3.3 * 0.5 * (1 + np.tanh((vin - 0.6) / 0.02))
    assert model.logic_width(vin, vout, 3.3)["logic_width"] == pytest.approx(0.02, rel=0.01)
    # A dip of 0.6 % after the flip, as at -40 C, leaves the width as it is
    dipped = vout - 3.3 * 0.006 * np.exp(-(((vin - 0.66) / 0.01) ** 2))
    assert model.logic_width(vin, dipped, 3.3)["logic_width"] == pytest.approx(0.02, rel=0.01)
    with pytest.raises(SystemExit, match="does not rise"):
        model.logic_width(vin, vout[::-1], 3.3)


def test_bias_resistance_counts_the_shunt():
    # 1 V at the pin leaves 9.9 uA of the 10 uA in the diode
    assert model.bias_resistance(1.0)["bias_resistance"] == pytest.approx(1.0 / 9.9e-6)


@pytest.mark.filterwarnings("ignore::scipy.optimize.OptimizeWarning")
def test_servo_time_from_an_exponential_recovery():
    time = np.arange(0, model.SERVO_STOP, 20e-9)
    start = model.LEAK_STEP_START
    shaper = np.where(time > start, 0.17 * np.exp(-(time - start) / 12e-6), 0.0) + 1.5e-3
    assert model.servo_time(time, shaper, 2.86)["servo_time"] == pytest.approx(2.86 * 12e-6, rel=1e-3)
    with pytest.raises(SystemExit):
        model.servo_time(time, np.full(time.size, 1e-3), 2.86)


def test_droop_and_reset_from_source_currents():
    figures = model.hold_currents(leakage=-2e-14, reset=-2e-5)
    assert figures["droop_conductance"] == pytest.approx(1e-13)
    assert figures["reset_resistance"] == pytest.approx(2.5e3)
    assert model.hold_currents(leakage=4e-14, reset=-2e-5)["droop_conductance"] == pytest.approx(-2e-13)
    with pytest.raises(SystemExit, match="reset switch"):
        model.hold_currents(leakage=0.0, reset=1e-9)


def pd_params(transconductance):
    return {**model.defaults(), "pd_offset": -2e-3, "pd_gain": 1.0, "pd_curvature": 0.0,
            "charger_transconductance": transconductance}


def test_held_settles_at_the_static_transfer():
    time = np.arange(0, 1e-6, 1e-9)
    shaper = 1.2 + 0.3 * (time > 0.1e-6)
    held = model.held_response(pd_params(1e-2), time, shaper, 1.2, 1.2)
    # The one-way charger stops a few knees above its target.
    assert 0 < held[-1] - (1.2 + 0.3 - 2e-3) < 1e-3
    assert held[50] == pytest.approx(1.2, abs=1e-6)


def test_charger_fit_recovers_its_transconductance():
    time = np.arange(0, 0.5e-6, 0.5e-9)
    start = (time - 0.1e-6) / 100e-9
    shaper = 1.2 + np.where(start > 0, 0.3 * start**2 * np.exp(2 * (1 - start)), 0.0)
    held = model.held_response(pd_params(4e-4), time, shaper, 1.2, 1.2)
    fitted = model.fit_charger(pd_params(1e-3), time, shaper, 1.2, 1.2, held[-1])
    assert fitted == pytest.approx(4e-4, rel=0.01)


# CHANNEL FIT
def test_bench_current_carries_its_charge():
    time = np.arange(0, 100e-9, 0.1e-9)
    current = model.bench_current(time, 16e-15, 20e-9)
    assert np.trapezoid(current, time) == pytest.approx(16e-15, rel=1e-6)
    assert current[time < 20e-9].max() == 0


def test_channel_fit_recovers_a_known_channel():
    time = np.arange(0, 0.6e-6, 0.5e-9)
    current = model.bench_current(time, 16e-15, 0.0)
    truth = {**model.defaults(), "input_resistance": 350.0, "transimpedance": 5e5, "outp_time": 80e-9,
             "feedback_time": 18e-9, "filter_time": 20e-9, "amplifier_time": 15e-9}
    measured = model.simulate_channel(truth, time, current)
    fitted = model.fit_channel(time, current, measured, model.defaults())
    simulated = model.simulate_channel(fitted, time, current)
    peak = model.refined_peak(time, measured["shaper_out"])
    assert model.refined_peak(time, simulated["shaper_out"]) == pytest.approx(peak, rel=2e-3)
    assert np.abs(simulated["shaper_out"] - measured["shaper_out"]).max() < 1e-3 * peak
    for name in ("transimpedance", "filter_time", "amplifier_time"):
        assert fitted[name] == pytest.approx(truth[name], rel=0.05), name


def test_channel_peaks_with_its_dc_gain_for_slow_charge():
    params = {**model.defaults(), "servo_time": 1.0}
    time = np.arange(0, 20e-6, 10e-9)
    current = np.full(time.size, 1e-9)
    simulated = model.simulate_channel(params, time, current)
    expected = 1e-9 * params["transimpedance"] * params["shaper_gain"]
    assert simulated["shaper_out"][-1] == pytest.approx(expected, rel=1e-3)


def test_equations_match_the_linear_channel_for_a_small_pulse():
    params = {**model.defaults(), "slew_rise": 1e9, "slew_fall": 1e9, "output_resistance": 20.0}
    time = np.arange(0, 0.6e-6, 0.05e-9)
    current = model.bench_current(time, 1.6e-15, 20e-9)
    linear = model.simulate_channel(params, time, current)["shaper_out"]
    ours = model.integrate_equations(params, time, current, np.zeros(time.size))
    assert ours.max() == pytest.approx(linear.max(), rel=1e-3)


def test_equations_carry_the_injected_charge():
    params = {**model.defaults(), "slew_rise": 1e9, "slew_fall": 1e9}
    time = np.arange(0, 0.6e-6, 0.05e-9)
    pulse = model.integrate_equations(params, time, model.bench_current(time, 16e-15, 20e-9), np.zeros(time.size))
    plate = 0.1 * (time > 20e-9)
    injected = model.integrate_equations(params, time, np.zeros(time.size), plate)
    assert injected.max() == pytest.approx(pulse.max() * params["injection_capacitance"] * 0.1 / 16e-15, rel=0.01)


EQUATION_PARAMS = {**model.defaults(), "slew_rise": 1e9, "slew_fall": 1e9}


@pytest.fixture(scope="module")
def equation_plot():
    """A model_equations run as the equations themselves give it, vth 50 mV above vref."""
    params = EQUATION_PARAMS
    time = np.arange(0, model.EQUATION_STOP, model.EQUATION_STEP)
    fire = 1.2 * np.clip((time - model.EQUATION_INJECTION) / 1e-9, 0, 1)
    current = model.bench_current(time, model.CHARGE_FC * 1e-15, model.EQUATION_PULSE)
    plate = 0.1 * 0.5 * (1 + np.tanh((fire - 0.6) / params["logic_width"]))
    shaper = model.integrate_equations(params, time, current, plate)
    hit = model.integrate_comparator(params, time, params["baseline_offset"] + shaper - 0.05, 1.2)
    return {"time": time, "v(shaper_out)": 1.2 + shaper, "v(vref)": np.full(time.size, 1.2),
            "v(inj_fire)": fire, "v(vdd_logic)": np.full(time.size, 1.2), "v(vinj_lo)": np.full(time.size, 1.0),
            "v(vinj_hi)": np.full(time.size, 1.1), "v(vth)": np.full(time.size, 1.25), "v(hit)": hit}


def test_equation_errors_of_an_exact_and_a_doubled_run(equation_plot):
    exact = model.equation_errors(EQUATION_PARAMS, equation_plot)
    assert exact["pulse"] < 0.2 and exact["injection"] < 0.2 and exact["trip"] < 0.2
    doubled = model.equation_errors(EQUATION_PARAMS, {**equation_plot,
                                                      "v(shaper_out)": 2 * equation_plot["v(shaper_out)"] - 1.2})
    assert doubled["pulse"] == pytest.approx(100, rel=0.01)
    assert doubled["injection"] == pytest.approx(100, rel=0.01)


def test_equation_error_of_a_late_trip(equation_plot):
    # The 16 fC pulse crosses 50 mV about 40 ns after its start, so hit 2 ns late reads about 5 %.
    time = equation_plot["time"]
    trip = crossing(time, equation_plot["v(hit)"], 0.6, model.EQUATION_PULSE) - model.EQUATION_PULSE
    assert 30e-9 < trip < 80e-9
    late = model.equation_errors(EQUATION_PARAMS, {**equation_plot,
                                                   "v(hit)": np.interp(time - 2e-9, time, equation_plot["v(hit)"])})
    assert late["trip"] == pytest.approx(2e-9 / trip * 100, rel=0.01)
    assert late["pulse"] < 0.2


# DISCRIMINATOR
def comparator_params(**values):
    return {**model.defaults(), "comparator_offset": 0.0, "comparator_hysteresis": 0.0, "comparator_width": 20e-3,
            "comparator_time": 10e-9, "hit_resistance": 1.0, **values}


def step_input(time, start, below, above):
    return np.where(time >= start, above, below)


@pytest.mark.parametrize("offset, resistance, expected", [
    # tau ln((tanh(e1/w) - tanh(e0/w)) / tanh(e1/w)) for a step from e0 to e1 about the offset,
    # and RC ln 2 more for hit through its output resistance into 20 fF
    (0.0, 1.0, 10e-9 * np.log((np.tanh(0.5) + np.tanh(1.0)) / np.tanh(0.5))),
    (5e-3, 1.0, 10e-9 * np.log((np.tanh(0.25) + np.tanh(1.25)) / np.tanh(0.25))),
    (0.0, 0.5e6, 10e-9 * np.log((np.tanh(0.5) + np.tanh(1.0)) / np.tanh(0.5)) + 10e-9 * np.log(2)),
])
def test_comparator_delay_of_a_single_pole(offset, resistance, expected):
    # From 20 mV below vth to 10 mV above it: 9.74 ns with no offset, 14.96 ns with 5 mV
    time = np.arange(0, 100e-9, 0.01e-9)
    difference = step_input(time, 20e-9, -20e-3, 10e-3)
    params = comparator_params(comparator_offset=offset, hit_resistance=resistance)
    hit = model.integrate_comparator(params, time, difference, 1.2)
    assert model.trip_delay(time, difference, hit, 1.2, 0.0, 10e-9) == pytest.approx(expected, rel=5e-3)


def slow_ramp(params):
    # 0.2 mV/us up and down, slow enough that the comparator's lag stays under 0.02 mV
    time = np.linspace(0, 200e-6, 40001)
    difference = np.interp(time, [0, 100e-6, 200e-6], [-10e-3, 10e-3, -10e-3])
    hit = model.integrate_comparator(params, time, difference, 1.2, max_step=20e-9)
    return model.ramp_levels(time, difference, hit, 1.2)


def test_comparator_with_hysteresis_trips_at_its_offset_and_releases_below():
    # The output stage's finite gain moves each fold by about 0.1 mV towards the other.
    levels = slow_ramp(comparator_params(comparator_offset=2e-3, comparator_hysteresis=6e-3))
    assert 1.7e-3 < levels["trip"] < 2e-3
    assert -4e-3 < levels["release"] < -3.7e-3


def test_comparator_without_hysteresis_trips_at_its_offset():
    levels = slow_ramp(comparator_params(comparator_offset=-3e-3))
    assert levels["trip"] == pytest.approx(-3e-3, abs=0.02e-3)
    assert levels["release"] == pytest.approx(-3e-3, abs=0.02e-3)


def comparator_plots(trip, release, delays, logic=1.2):
    """Bench plots of a discriminator whose hit switches at the given levels and delays."""
    threshold = model.VREF + model.COMPARATOR_THRESHOLD
    stop = model.RAMP_START + 2 * model.RAMP_TIME
    time = np.linspace(0, stop, 61001)
    ramp = threshold + np.interp(time, [0, model.RAMP_START, model.RAMP_START + model.RAMP_TIME, stop],
                                 [-30e-3, -30e-3, 30e-3, -30e-3])
    up = model.RAMP_START + (trip + 30e-3) / 2e3
    down = model.RAMP_START + model.RAMP_TIME + (30e-3 - release) / 2e3
    hit_ramp = logic * ((time > up) & (time < down))
    step_time = np.arange(0, model.STEP_STOP, 0.1e-9)
    step = np.full(step_time.size, model.VREF)
    hit_step = np.zeros(step_time.size)
    for start, overdrive, delay in zip(model.STEP_STARTS, model.OVERDRIVES, delays):
        high = (step_time >= start) & (step_time < start + model.STEP_LENGTH / 2)
        step[high] = threshold + trip + overdrive
        hit_step[(step_time > start + delay) & (step_time < start + model.STEP_LENGTH / 2 + 5e-9)] = logic
    steps = {"time": step_time, "v(step)": step, "v(vth_step)": np.full(step_time.size, threshold),
             "v(hit_step)": hit_step, "v(vdd_logic)": np.full(step_time.size, logic)}
    ramps = {"time": time, "v(ramp)": ramp, "v(vth_ramp)": np.full(time.size, threshold), "v(hit_ramp)": hit_ramp,
             "v(vdd_logic)": np.full(time.size, logic)}
    return steps, ramps


def test_comparator_figures_of_known_edges():
    steps, ramp = comparator_plots(3e-3, -2e-3, (40e-9, 12e-9))
    levels = model.ramp_figures(ramp)
    assert levels["trip"] == pytest.approx(3e-3, abs=0.01e-3)
    assert levels["release"] == pytest.approx(-2e-3, abs=0.01e-3)
    delays = model.step_figures(steps, levels["trip"])
    assert delays["delay_10mv"] == pytest.approx(40e-9, abs=0.1e-9)
    assert delays["delay_100mv"] == pytest.approx(12e-9, abs=0.1e-9)
    with pytest.raises(SystemExit, match="did not trip"):
        model.step_figures(comparator_plots(3e-3, -2e-3, (0.5e-6, 12e-9))[0], 3e-3)
    with pytest.raises(SystemExit, match="did not trip and release"):
        model.ramp_figures(comparator_plots(3e-3, -40e-3, (40e-9, 12e-9))[1])


def test_comparator_guess_of_a_single_pole():
    width, tau, trip = 30e-3, 12e-9, 1e-3
    below = np.tanh(-(model.COMPARATOR_THRESHOLD + trip) / width)
    delays = [tau * np.log((np.tanh(overdrive / width) - below) / np.tanh(overdrive / width))
              for overdrive in model.OVERDRIVES]
    guess = model.comparator_guess({"trip": trip, "delay_10mv": delays[0], "delay_100mv": delays[1]})
    assert guess[0] == pytest.approx(width, rel=0.03)
    assert guess[1] == pytest.approx(tau, rel=0.03)


def test_comparator_fit_recovers_a_known_comparator():
    truth = comparator_params(comparator_offset=2e-3, comparator_hysteresis=5e-3, comparator_width=40e-3,
                              comparator_time=15e-9, hit_resistance=5e3)
    steps, ramp = comparator_plots(2e-3, -3e-3, (40e-9, 12e-9))
    windows = model.comparator_windows(steps, ramp, {"trip": 2e-3, "release": -3e-3, "delay_10mv": 100e-9,
                                                     "delay_100mv": 100e-9})
    figures = model.model_comparator(truth, windows, 1.2, 2e-3)
    fitted = model.fit_comparator({**model.defaults(), "hit_resistance": 5e3}, figures,
                                  model.comparator_windows(steps, ramp, figures), 1.2)
    for name in ("comparator_offset", "comparator_hysteresis"):
        assert fitted[name] == pytest.approx(truth[name], abs=0.02e-3), name
    for name in ("comparator_width", "comparator_time"):
        assert fitted[name] == pytest.approx(truth[name], rel=0.02), name


def test_comparator_errors_take_the_worst_both_ways():
    measured = {"trip": 3e-3, "release": -2e-3, "delay_10mv": 40e-9, "delay_100mv": 10e-9}
    modelled = {"trip": 3.1e-3, "release": -2.3e-3, "delay_10mv": 38e-9, "delay_100mv": 10.2e-9}
    assert model.comparator_errors(modelled, measured) == pytest.approx((0.3e-3, 0.05))
    swapped = {**modelled, "trip": 2.5e-3, "release": -2.1e-3, "delay_10mv": 40.4e-9, "delay_100mv": 9.3e-9}
    assert model.comparator_errors(swapped, measured) == pytest.approx((0.5e-3, 0.07))


def test_hit_resistance_of_a_loaded_output():
    current = np.linspace(-2e-6, 2e-6, 21)
    assert model.hit_resistance(current, 1.2 + 8e3 * current)["hit_resistance"] == pytest.approx(8e3)
    with pytest.raises(SystemExit, match="hit fell"):
        model.hit_resistance(current, 1.2 - 8e3 * current)


# FRONT-END INSTANCES
def test_instances_follow_the_port_list(tmp_path):
    line, extra = model.front_end_instance(model.WRAPPER, "front_end_model")
    assert line.split() == ["xfront", "in", "shaper_out", "held", "vref", "ibias", "vinj_lo", "vinj_hi", "pd_reset",
                            "pd_hold", "inj_fire", "+", "vth", "hit", "vdd", "vdd_logic", "0", "front_end_model"]
    assert "chit_load hit 0 2e-14" in extra

    old = tmp_path / "old.spice"
    old.write_text(".subckt front_end in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire\n"
                   "+ vdd vdd_logic vss\n.ends\n")
    line, extra = model.front_end_instance(old, "front_end", pd_hold="logic_in")
    assert line.split()[-6:] == ["inj_fire", "+", "vdd", "vdd_logic", "0", "front_end"]
    assert line.split()[9] == "logic_in" and extra == ""

    odd = tmp_path / "odd.spice"
    odd.write_text(".subckt front_end in shaper_out self_trig vss\n.ends\n")
    with pytest.raises(SystemExit, match="self_trig"):
        model.front_end_instance(odd, "front_end")


def test_characterisation_needs_the_discriminator(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt shaper in out vref ib vdd vss\n.ends\n")
    with pytest.raises(SystemExit, match="discriminator"):
        model.characterise(tmp_path, tmp_path / "header.spice", netlist)


# FIGURES
def test_input_time_with_the_detector():
    # 200 Ohm against 50 pF and the 160 fF injector is 10.03 ns
    params = {**model.defaults(), "input_resistance": 200.0, "injection_capacitance": 160e-15}
    assert model.input_time(params) == pytest.approx(10.032e-9)


def test_gain_error_is_absolute():
    assert model.gain_error(10.5, 10.0) == pytest.approx(5.0)
    assert model.gain_error(9.5, 10.0) == pytest.approx(5.0)


def test_inl_of_a_bump_in_the_middle():
    charges = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    held = 10 * charges + np.array([0, 0, 1.0, 0, 0])
    # The bump moves the best line up by a fifth, leaving 0.8 at the middle, of 50 at full scale.
    assert model.inl(charges, held) == pytest.approx(1.6)
    assert model.inl(charges, 10 * charges + 3) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_compressing_channel():
    charges = np.linspace(1.0, 3.0, 3)
    held = np.array([1.0, 1.9, 2.7])
    # Best line 0.85 q + 0.1667 misses the middle point by 0.0333, 1.23 % of 2.7
    assert model.inl(charges, held) == pytest.approx(100 * 0.1 / 3 / 2.7)


def test_inl_points_are_read_and_counted():
    output = "noise\ninl_point 0 1.6 1.2174 1.2\ninl_point 1 3.2 1.2348 1.2\n"
    charges, held = model.inl_points(output, 2)
    assert charges.tolist() == [1.6, 3.2]
    assert held == pytest.approx([0.0174, 0.0348])
    with pytest.raises(SystemExit, match="1 of 2"):
        model.inl_points("inl_point 0 1.6 1.2174 1.2\n", 2)
    with pytest.raises(SystemExit, match="not a number"):
        model.inl_points("inl_point 0 1.6 nan? 1.2\n", 1)
