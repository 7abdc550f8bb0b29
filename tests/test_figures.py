"""Known answers of the bench figures, on the synthetic raw files of tests/cases/figures."""

from pathlib import Path

import numpy as np
import pytest

from easel import post
from easel.pulse import find_peak

CASES = Path(__file__).resolve().parent / "cases" / "figures"


def test_gain_and_peaking_time():
    figures = post.gain(CASES / "gain")
    assert figures["gain_mv_fc"] == pytest.approx(10.0, abs=0.02)
    assert figures["peak_ns"] == pytest.approx(100.0, abs=0.5)


def test_noise_total_and_sources():
    figures = post.noise(CASES / "noise")
    assert figures["enc_e"] == pytest.approx(3000, abs=1)
    assert figures["enc_booster_e"] == pytest.approx(2000, abs=1)
    assert figures["enc_mirror_e"] == pytest.approx(1000, abs=1)
    assert figures["enc_shot_e"] == pytest.approx(300, abs=1)


def test_noise_fails_without_the_shot_source():
    with pytest.raises(SystemExit, match="onoise_rshot"):
        post.noise(CASES / "noise_silent")


def test_leakage_baseline_and_gain_change():
    figures = post.leak(CASES / "leak")
    assert figures["baseline_shift_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_change_pct"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("case, held_error, offset, small", [("inject_over", 20.0, 3.0, 10.0),
                                                             ("inject_under", -20.0, -3.0, 11.0)])
def test_injection_errors_both_ways(case, held_error, offset, small):
    figures = post.inject(CASES / case)
    assert figures["error_pct"] == pytest.approx(20.0, abs=0.05)
    assert figures["held_error_pct"] == pytest.approx(held_error, abs=0.05)
    assert figures["baseline_offset_mv"] == pytest.approx(offset, abs=0.01)
    assert figures["held_mv_fc"] == pytest.approx(9.375, abs=0.005)
    assert figures["held_small_mv_fc"] == pytest.approx(small, abs=0.005)


def test_injection_fails_without_its_small_pulse(tmp_path):
    for reading in ("bench", "internal"):
        (tmp_path / f"inject_{reading}.raw").write_bytes((CASES / "inject_over" / f"inject_{reading}.raw").read_bytes())
    with pytest.raises(FileNotFoundError):
        post.inject(tmp_path)


def test_supply_step_as_charge():
    figures = post.supply(CASES / "supply")
    assert figures["gain_mv_fc"] == pytest.approx(10.0, abs=0.02)
    assert figures["step_response_mv"] == pytest.approx(-300.0, abs=0.5)
    assert figures["step_fc_per_mv"] == pytest.approx(-30.0, abs=0.05)


def test_channel_reads_held_against_vref():
    figures = post.channel(CASES / "channel")
    assert figures["held_mv_fc"] == pytest.approx(10.0, abs=0.01)
    assert figures["test_error_pct"] == pytest.approx(20.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(1.662, abs=0.001)
    assert figures["ready_release_us"] == pytest.approx(2.0, abs=0.002)
    assert figures["reset_delay_ns"] == pytest.approx(12.0, abs=0.2)
    assert figures["hit_seen_test"] == 1


@pytest.mark.parametrize("case", ["channel_unseen", "channel_seen_early", "channel_seen_lost"])
def test_channel_hit_seen_needs_the_injected_hit(case):
    assert post.channel(CASES / case)["hit_seen_test"] == 0


def test_startup_settling_and_end_gain():
    figures = post.startup(CASES / "startup")
    assert figures["settle_us"] == pytest.approx(100.0, abs=1.5)
    assert figures["final_offset_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["end_gain_mv_fc"] == pytest.approx(10.0, abs=0.05)


def test_startup_fails_at_a_rail():
    with pytest.raises(SystemExit, match="no working state"):
        post.startup(CASES / "startup_rail")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.gain(tmp_path)


def test_peak_search_ignores_what_comes_before_start():
    time = np.linspace(0, 2e-6, 2001)
    value = np.where(np.abs(time - 0.95e-6) < 5e-9, 1.0, 0.0) + 0.2 * np.exp(-((time - 1.2e-6) / 50e-9) ** 2)
    peak = find_peak(time, value, (0.2e-6, 0.9e-6), 1e-6, "positive")
    assert peak.amplitude == pytest.approx(0.2, abs=1e-3)
    assert peak.delay == pytest.approx(0.2e-6, abs=2e-9)


def test_peak_search_stops_at_its_end():
    time = np.linspace(0, 2e-6, 2001)
    value = 0.2 * np.exp(-((time - 1.2e-6) / 50e-9) ** 2) + 0.5 * np.exp(-((time - 1.7e-6) / 50e-9) ** 2)
    peak = find_peak(time, value, (0.2e-6, 0.9e-6), 1e-6, "positive", stop=1.5e-6)
    assert peak.amplitude == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(ValueError):
        find_peak(time, value, (0.2e-6, 0.9e-6), 1e-6, "positive", stop=1e-6)


def test_booster_found_by_its_gate_and_missing_one_fails():
    cells = CASES / "noise" / "cells.spice"
    assert post.gate_devices(cells, "rgc_core", "in", "sg13_hv_pmos") == ["x0", "x3"]
    with pytest.raises(SystemExit):
        post.gate_devices(cells, "rgc_core", "vbp_in", "sg13_hv_pmos")


def test_kickback_against_the_twin():
    assert post.kickback(CASES / "kickback")["kickback_mv"] == pytest.approx(0.3, abs=0.005)
    assert post.kickback(CASES / "kickback_negative")["kickback_mv"] == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("case", ["kickback_twin_switches", "kickback_no_switch"])
def test_kickback_needs_one_switching_discriminator(case):
    with pytest.raises(SystemExit):
        post.kickback(CASES / case)


def test_self_triggered_reading_against_the_twin():
    figures = post.self_triggered(CASES / "self_trigger", "self_trigger")
    assert figures["held_error_pct"] == pytest.approx(100 * (1 - 168 / 170), abs=1e-3)
    assert figures["held_mv"] == pytest.approx(168.0, abs=0.01)
    assert figures["twin_mv"] == pytest.approx(170.0, abs=0.01)
    assert figures["release_path_ns"] == pytest.approx(7.0, abs=0.05)
    assert figures["release_after_event_ns"] == pytest.approx(58.2, abs=0.05)
    assert figures["hold_latency_us"] == pytest.approx(3.0, abs=1e-4)
    assert figures["ready_release_ns"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("case", ["self_trigger_early_release", "self_trigger_no_hit"])
def test_self_triggered_needs_reset_in_armed_and_a_hit(case):
    with pytest.raises(SystemExit):
        post.self_triggered(CASES / case, "self_trigger")
