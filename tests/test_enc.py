from pathlib import Path

import numpy as np
import pytest

from easel.enc import (DISCRIMINATOR_OFFSET, crossing_rate, enc, enc_contributions, noise_variance,
                       trigger_rate, trigger_threshold)
from easel.rawfile import read_raw

FREQ = np.logspace(3, 9, 601)  # 1 kHz to 1 GHz, 100 points per decade
DENSITY = 10e-9  # white input noise in V/sqrt(Hz)
GAIN = 5e-6  # output peak in V per electron
TAU = 100e-9


def single_pole(freq):
    return np.abs(1 / (1 + 2j * np.pi * freq * TAU))


def cr_rc(freq):
    s = 2j * np.pi * freq * TAU
    return np.abs(s / (1 + s) ** 2)


@pytest.mark.parametrize("shape, bandwidth", [(single_pole, 1 / (4 * TAU)),
                                              (cr_rc, 1 / (8 * TAU))])
def test_white_noise_through_filter(shape, bandwidth):
    expected = DENSITY * np.sqrt(bandwidth) / GAIN
    assert enc(FREQ, DENSITY * shape(FREQ), GAIN) == pytest.approx(expected, rel=0.02)
    assert enc(FREQ, DENSITY * shape(FREQ), -GAIN) == pytest.approx(expected, rel=0.02)


def test_factor_two_errors_fail():
    expected = DENSITY * np.sqrt(1 / (4 * TAU)) / GAIN
    onoise = DENSITY * single_pole(FREQ)
    assert enc(FREQ, onoise, 2 * GAIN) != pytest.approx(expected, rel=0.02)
    assert enc(FREQ, 2 * onoise, GAIN) != pytest.approx(expected, rel=0.02)
    assert enc(np.log(FREQ), onoise, GAIN) != pytest.approx(expected, rel=0.02)


def test_contributions_add_in_quadrature():
    white = DENSITY * single_pole(FREQ)
    flicker = DENSITY * np.sqrt(1e6 / FREQ) * single_pole(FREQ)
    parts = enc_contributions(FREQ, {"white": white, "flicker": flicker}, GAIN)
    assert list(parts) == ["white", "flicker"]
    assert parts["white"] == pytest.approx(enc(FREQ, white, GAIN))

    combined = enc(FREQ, np.hypot(white, flicker), GAIN)
    assert np.hypot(parts["white"], parts["flicker"]) == pytest.approx(combined, rel=1e-12)


def test_ngspice_noise_gives_kt_over_c():
    spectrum, _ = read_raw(Path(__file__).parent / "cases" / "rc_noise.raw")
    kt_over_c = 1.380649e-23 * 300.15 / 1e-9
    value = enc(spectrum["frequency"], spectrum["onoise_spectrum"], 1.0)
    assert value == pytest.approx(np.sqrt(kt_over_c), rel=0.02)


@pytest.mark.parametrize("freq, onoise, gain", [
    (FREQ, np.full(FREQ.size, np.nan), GAIN),
    (FREQ[:-1], np.ones(FREQ.size), GAIN),
    (np.array([]), np.array([]), GAIN),
    (FREQ[::-1], np.ones(FREQ.size), GAIN),
    (FREQ, np.ones(FREQ.size), 0.0),
    (FREQ, np.ones(FREQ.size), np.nan),
])
def test_bad_input(freq, onoise, gain):
    with pytest.raises(ValueError):
        enc(freq, onoise, gain)


def test_no_spectra():
    with pytest.raises(ValueError):
        enc_contributions(FREQ, {}, GAIN)


# NOISE TRIGGERS
def flat_band(sigma, bandwidth, points=20001):
    """A flat density from 0 to bandwidth carrying sigma rms, on a linear grid to twice the band."""
    freq = np.linspace(0, 2 * bandwidth, points)
    return freq, np.where(freq <= bandwidth, sigma / np.sqrt(bandwidth), 0.0)


def test_flat_band_crosses_at_its_width_over_root_three():
    freq, onoise = flat_band(3e-3, 6e6)
    assert noise_variance(freq, onoise) == pytest.approx(9e-6, rel=1e-3)
    assert crossing_rate(freq, onoise) == pytest.approx(6e6 / np.sqrt(3), rel=1e-3)
    # Twice the density gives four times the variance and the same rate
    assert noise_variance(freq, 2 * onoise) == pytest.approx(36e-6, rel=1e-3)
    assert crossing_rate(freq, 2 * onoise) == pytest.approx(6e6 / np.sqrt(3), rel=1e-3)


def test_double_pole_crosses_at_its_corner():
    # S = S0 / (1 + (f/fc)^2)^2 integrates to S0 fc pi/4, and so does f^2 S / fc^2, so nu0 = fc.
    corner = 1e6
    onoise = 1e-6 / (1 + (FREQ / corner) ** 2)
    assert crossing_rate(FREQ, onoise) == pytest.approx(corner, rel=2e-3)
    assert noise_variance(FREQ, onoise) == pytest.approx(1e-12 * corner * np.pi / 4, rel=2e-3)
    assert crossing_rate(FREQ, 1e-6 / (1 + (FREQ / (2 * corner)) ** 2)) == pytest.approx(2 * corner, rel=2e-3)


def test_threshold_for_one_hertz_with_the_offset():
    # 1.5 mV of noise and the 2 mV offset make 2.5 mV, crossing at 1 MHz: u = 2.5 mV sqrt(2 ln 1e6)
    assert DISCRIMINATOR_OFFSET == 2e-3
    freq, onoise = flat_band(1.5e-3, np.sqrt(3) * 1e6)
    variance, rate = noise_variance(freq, onoise), crossing_rate(freq, onoise)
    threshold = trigger_threshold(variance, rate)
    assert threshold == pytest.approx(13.1413e-3, rel=1e-3)
    assert trigger_rate(threshold, variance, rate) == pytest.approx(1.0, rel=1e-6)

    # Each of these slips moves the threshold by more than the tolerance above
    assert threshold != pytest.approx(1.5e-3 * np.sqrt(2 * np.log(1e6)), rel=0.01)  # offset left out
    assert threshold != pytest.approx(2.5e-3 * np.sqrt(2 * np.log(2e6)), rel=0.01)  # both crossings counted
    assert threshold != pytest.approx(np.sqrt(1.5e-3**2 + 4e-3**2) * np.sqrt(2 * np.log(1e6)), rel=0.01)
    assert trigger_threshold(variance, rate, offset=0) == pytest.approx(7.8848e-3, rel=1e-3)
    assert trigger_threshold(4 * variance, rate, offset=0) == pytest.approx(2 * 7.8848e-3, rel=1e-3)


def test_trigger_rate_falls_as_a_gaussian():
    # At five sigma the rate is nu0 exp(-12.5), and at zero threshold it is nu0
    sigma = np.hypot(5e-3, DISCRIMINATOR_OFFSET)
    rates = trigger_rate(np.array([0.0, 5 * sigma]), 25e-6, 4.8e6)
    assert rates == pytest.approx([4.8e6, 4.8e6 * np.exp(-12.5)], rel=1e-9)


@pytest.mark.parametrize("variance, rate", [(np.nan, 1e6), (-1e-6, 1e6), (1e-6, 0.5), (1e-6, np.inf)])
def test_threshold_of_bad_figures(variance, rate):
    with pytest.raises(ValueError):
        trigger_threshold(variance, rate)


@pytest.mark.parametrize("freq, onoise", [
    (FREQ, np.zeros(FREQ.size)),
    (FREQ[::-1], np.ones(FREQ.size)),
    (FREQ[:-1], np.ones(FREQ.size)),
    (FREQ, np.full(FREQ.size, np.nan)),
])
def test_crossing_rate_of_a_bad_spectrum(freq, onoise):
    with pytest.raises(ValueError):
        crossing_rate(freq, onoise)
