import re
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from easel import self_trigger_curves as curves

CASES = Path(__file__).parent / "cases" / "self_trigger_curves"
LOGIC, SUPPLY, BASE = 1.2, 3.3, 1.2


def edge(time, at, low, high, width=1e-9):
    return low + (high - low) * np.clip((time - at) / width, 0, 1)


def pwl_points(text):
    values = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", text).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


# DECK TEXT
def test_pulse_train_carries_each_charge():
    times, currents = pwl_points(curves.pulse_train([(3e-6, 16e-15), (1e-6, 320e-15)]))
    assert np.all(np.diff(times) > 0)
    first = times <= 2e-6
    assert np.trapezoid(currents[first], times[first]) * 1e15 == pytest.approx(320, rel=1e-6)
    assert np.trapezoid(currents[~first], times[~first]) * 1e15 == pytest.approx(16, rel=1e-6)

    # The bench's pulse of benches/gain.sp: 2 ns up to charge / 5 ns and 8 ns down
    assert times[1:4] * 1e9 == pytest.approx([1000, 1002, 1010])
    assert currents[2] * 1e6 == pytest.approx(64)


def test_level_steps_move_over_one_edge():
    times, levels = pwl_points(curves.level_steps("1.2", [(1e-6, "0"), (4e-6, "1.2")]))
    assert np.interp([0.5e-6, 1.0e-6, 1.001e-6, 3e-6, 5e-6], times, levels) == pytest.approx([1.2, 1.2, 0, 0, 1.2])


def test_twin_is_released_before_and_held_after_each_event():
    text = curves.twin([(1e-6, 16e-15), (5e-6, 16e-15)])
    reset = re.search(r"^vpd_reset_twin \S+ 0 (pwl\(.*\))$", text, re.M).group(1)
    hold = re.search(r"^vpd_hold_twin \S+ 0 (pwl\(.*\))$", text, re.M).group(1)
    reset_times = [float(word) for word in reset[4:-1].split()[0::2]]
    hold_times = [float(word) for word in hold[4:-1].split()[0::2]]
    assert reset_times[1] == pytest.approx(0.5e-6) and reset_times[5] == pytest.approx(4.5e-6)
    assert hold_times[1] == pytest.approx(4e-6) and hold_times[5] == pytest.approx(8e-6)


def test_deck_has_a_title_line_and_one_thread():
    text = curves.deck("trial", "h.spice", "n.spice", "* body", 2e-6, "trial.raw")
    assert text.startswith("* self_trigger_curves: trial\n")
    assert "set num_threads=1" in text and "tran 1e-08 2e-06" in text and "error" not in text.lower()


def test_amplitude_events_scale_the_threshold_charge():
    events = curves.amplitude_events(5.0)
    assert [charge * 1e15 for _, charge in events] == pytest.approx([5.0 * r for r in curves.AMPLITUDE_RATIOS])
    assert np.diff([start for start, _ in events]) == pytest.approx(curves.EVENT_SPACING)


def test_settle_events_follow_the_overload_by_the_waits():
    waits = [start - curves.FIRST_EVENT for start, _ in curves.settle_events()]
    assert np.array(waits) * 1e6 == pytest.approx(curves.SETTLE_WAITS_US)


def test_pileup_second_events_follow_their_first():
    first, second = curves.pileup_events()
    delays = [b[0] - a[0] for a, b in zip(first, second)]
    assert np.array(delays) * 1e6 == pytest.approx(curves.PILEUP_DELAYS_US)
    assert all(b[0] + curves.ARM_LEAD < c[0] for b, c in zip(second, first[1:]))


# RELEASE
def test_release_path_is_hit_to_reset_fall():
    time = np.linspace(0, 100e-9, 10001)
    hit = edge(time, 20e-9, 0, LOGIC)
    reset = edge(time, 23e-9, SUPPLY, 0)
    assert curves.release_path(time, hit, reset, LOGIC, SUPPLY) == pytest.approx(3e-9, abs=2e-11)


def test_release_path_fails_without_a_release():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(SystemExit):
        curves.release_path(time, edge(time, 20e-9, 0, LOGIC), np.full_like(time, SUPPLY), LOGIC, SUPPLY)


def test_release_setting_removes_the_excess():
    assert curves.release_setting(3e-9, 4.4e-9) == pytest.approx(1.6e-9)
    assert curves.release_setting(3e-9, 2.5e-9) == pytest.approx(3.5e-9)
    with pytest.raises(SystemExit):
        curves.release_setting(3e-9, 6.5e-9)


# THRESHOLD SEARCH
def test_bisection_finds_each_threshold_from_above():
    thresholds = [1.93, 4.61, 9.4]
    low, high = curves.bisection(lambda charges: [q >= t for q, t in zip(charges, thresholds)],
                                 [(1.0, 4.0), (2.0, 9.0), (5.0, 20.0)], 10)
    for below, above, threshold, (start, stop) in zip(low, high, thresholds, [(1, 4), (2, 9), (5, 20)]):
        assert below < threshold <= above
        assert above - below == pytest.approx((stop - start) / 2**10)


def test_bisection_fails_outside_its_bracket():
    with pytest.raises(SystemExit):
        curves.bisection(lambda charges: [True for _ in charges], [(1.0, 4.0)], 6)
    with pytest.raises(SystemExit):
        curves.bisection(lambda charges: [False for _ in charges], [(1.0, 4.0)], 6)


def test_window_fires_reads_each_pulse_window():
    time = np.linspace(0, 6e-6, 60001)
    events = [(1e-6, 0), (2.2e-6, 0), (3.4e-6, 0), (4.6e-6, 0)]
    # The second window's hit comes 0.8 us after its pulse, too late to count.
    hit = (edge(time, 1.08e-6, 0, LOGIC) - edge(time, 1.2e-6, 0, LOGIC) + edge(time, 3.0e-6, 0, LOGIC)
           - edge(time, 3.1e-6, 0, LOGIC) + edge(time, 3.45e-6, 0, LOGIC))
    plot = {"time": time, "v(hit)": hit, "v(vdd_logic)": np.full_like(time, LOGIC)}
    assert curves.window_fires(plot, events, 1.2e-6) == [True, False, True, False]


def test_window_fires_fails_when_hit_starts_high():
    time = np.linspace(0, 6e-6, 601)
    plot = {"time": time, "v(hit)": np.full_like(time, LOGIC), "v(vdd_logic)": np.full_like(time, LOGIC)}
    with pytest.raises(SystemExit):
        curves.window_fires(plot, [(1e-6, 0)], 1.2e-6)


# READINGS
def synthetic(event=5e-6, own=0.1, twin=0.2, hit_delay=60e-9, release=3e-9, shift=0.0, early_release=False,
              hold=3e-6):
    """A self-triggered front end and its twin around one event. The shaper's pulse peaks
    100 ns after the event at 0.25 V, and the baseline sits at BASE until 2 us and at BASE + shift
    after."""
    time = np.linspace(0, event + 4e-6, 200001)
    base = BASE + np.where(time > 2e-6, shift, 0.0)
    rise = np.clip((time - event) / 100e-9, 0, None)
    pulse = 0.25 * rise**2 * np.exp(2 * (1 - rise))
    hit_at = event + hit_delay
    reset_fall = hit_at - 10e-9 if early_release else hit_at + release - 0.5e-9
    plot = {
        "time": time, "v(vdd_logic)": np.full_like(time, LOGIC), "v(vdd)": np.full_like(time, SUPPLY),
        "v(shaper_out)": base + pulse, "v(shaper_twin)": base + pulse,
        "v(vth_front)": np.full_like(time, BASE + 0.05),
        "v(hit)": edge(time, hit_at - 0.5e-9, 0, LOGIC),
        "v(pd_reset)": edge(time, reset_fall - 1e-9, LOGIC, 0),
        "v(xfront.pd_rst)": edge(time, hit_at + release - 0.5e-9, SUPPLY, 0),
        "v(pd_hold)": edge(time, hit_at + hold - 0.5e-9, 0, LOGIC),
        "v(held)": base + np.where(time > hit_at, own, 0.0),
        "v(held_twin)": base + np.where(time > event, twin, 0.0),
    }
    return plot


def test_readout_gives_held_values_and_times():
    plot = synthetic()
    record = curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER)
    assert record["held"] == pytest.approx(0.1, abs=1e-6)
    assert record["twin"] == pytest.approx(0.2, abs=1e-6)
    assert curves.error_pct(record) == pytest.approx(-50, abs=1e-3)
    assert record["release_path"] == pytest.approx(3e-9, abs=5e-11)
    assert record["hold_after_hit"] == pytest.approx(3e-6, abs=5e-11)

    # The pulse is 0.25 (r e^(1 - r))^2 in r = t / 100 ns, and crosses vth where r e^(1 - r) = 0.2^0.5.
    crossing = optimize.brentq(lambda r: r * np.exp(1 - r) - 0.2**0.5, 0, 1) * 100e-9
    assert record["crossing_to_peak"] == pytest.approx(100e-9 - crossing, abs=0.05e-9)
    assert record["hit_delay"] == pytest.approx(60e-9 - crossing, abs=0.05e-9)


def test_readout_sign_follows_the_self_triggered_reading():
    plot = synthetic(own=0.21, twin=0.2)
    assert curves.error_pct(curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER)) == pytest.approx(5, abs=1e-3)


def test_readout_fails_on_a_release_before_the_hit():
    plot = synthetic(early_release=True)
    with pytest.raises(SystemExit):
        curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER)


def test_readout_fails_on_a_hold_after_the_read():
    plot = synthetic(hold=3.5e-6)
    with pytest.raises(SystemExit):
        curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER)


def test_readout_fails_without_a_hit():
    plot = synthetic()
    plot["v(hit)"] = np.zeros_like(plot["time"])
    with pytest.raises(SystemExit):
        curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER)


def test_readout_fails_on_a_hit_before_the_event():
    plot = synthetic()
    plot["v(hit)"] = edge(plot["time"], 4.7e-6, 0, LOGIC)
    with pytest.raises(SystemExit):
        curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER)


def test_settle_reading_is_against_the_baseline_before_the_overload():
    # The overloaded channel's baseline sits 10 mV low at the event and the twin's 3 mV low, so
    # against the quiet baselines the held values read 10 and 3 mV low, and 0 against their own.
    plot = synthetic(own=0.2, twin=0.2, shift=-0.01)
    plot["v(shaper_twin)"] = plot["v(shaper_twin)"] + np.where(plot["time"] > 2e-6, 0.007, 0.0)
    plot["v(held_twin)"] = plot["v(held_twin)"] + np.where(plot["time"] > 2e-6, 0.007, 0.0)
    record = curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER, reference=1e-6)
    assert record["held"] == pytest.approx(0.19, abs=1e-6)
    assert record["twin"] == pytest.approx(0.197, abs=1e-6)
    assert curves.error_pct(record) == pytest.approx((0.19 / 0.197 - 1) * 100, abs=1e-4)
    assert curves.baseline_shift(plot, 5e-6, 1e-6) == pytest.approx(-0.007, abs=1e-9)
    assert curves.readout(plot, 5e-6, 5e-6 + curves.READ_AFTER)["held"] == pytest.approx(0.2, abs=1e-6)


def test_peak_time_refines_between_samples():
    time = np.linspace(0, 1e-6, 101)
    value = -((time - 0.4237e-6) / 1e-7) ** 2
    assert curves.peak_time(time, value) == pytest.approx(0.4237e-6, abs=1e-12)


def test_figure_names_are_words():
    names = [curves.amplitude_name(1.03), curves.settle_name(15), curves.pileup_name(0.5)]
    assert names == ["amplitude_103pct", "settle_15us", "pileup_500ns"]


# FIGURE FILES
def test_run_figures_reads_each_corner():
    figures = curves.run_figures(CASES / "run")
    assert sorted(figures) == ["ss_m40C_3v0", "tt_27C_3v3"]
    assert figures["tt_27C_3v3"]["threshold_50mv_fc"] == pytest.approx(4.94)
    thresholds = curves.curve(figures["ss_m40C_3v0"], curves.THRESHOLDS_MV, lambda mv: f"threshold_{mv}mv_fc")
    assert thresholds == pytest.approx([2.1, 5.2, 10.1, 19.9])


def test_curve_fails_on_a_missing_point():
    figures = curves.read_figures(CASES / "run" / "tt_27C_3v3" / curves.FIGURE_FILE)
    with pytest.raises(SystemExit):
        curves.curve(figures, curves.SETTLE_WAITS_US, lambda wait: f"{curves.settle_name(wait)}_error_pct")


def test_run_figures_fails_on_a_corner_twice(tmp_path):
    for folder in ("first/tt_27C_3v3", "second/tt_27C_3v3"):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / curves.FIGURE_FILE).write_text("threshold_50mv_fc = 4.9\n")
    with pytest.raises(SystemExit):
        curves.run_figures(tmp_path)


def test_run_figures_fails_on_an_empty_run(tmp_path):
    with pytest.raises(SystemExit):
        curves.run_figures(tmp_path)


@pytest.mark.parametrize("text", ["threshold_50mv_fc = nan\n", "threshold_50mv_fc: 4.9\n", "threshold_50mv_fc =\n"])
def test_read_figures_fails_on_a_bad_line(tmp_path, text):
    path = tmp_path / curves.FIGURE_FILE
    path.write_text(text)
    with pytest.raises(SystemExit):
        curves.read_figures(path)
