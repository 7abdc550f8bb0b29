from pathlib import Path

import numpy as np
import pytest

from easel.enc import enc, enc_contributions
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
