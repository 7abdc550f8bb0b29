import numpy as np
import pytest

from easel import drift_noise


def test_white_noise_has_the_power_of_its_band():
    freq = np.array([1e3, 10e6])
    density = np.full(2, 1e-6)
    noise = drift_noise.baseline_noise(freq, density)
    # 1 uV/sqrt(Hz) over 10 MHz is 3.16 mV rms
    assert np.std(noise) == pytest.approx(np.sqrt(10e6 - 1e3) * 1e-6, rel=1e-9)
    assert np.std(drift_noise.baseline_noise(freq, 2 * density)) == pytest.approx(2 * np.std(noise), rel=1e-9)
    assert drift_noise.rms(freq, density) == pytest.approx(np.sqrt(10e6 - 1e3) * 1e-6)


def test_noise_follows_its_spectrum_and_seed():
    freq = np.array([1e3, 1e6, 1.001e6, 1e9])
    density = np.array([1e-6, 1e-6, 0.0, 0.0])
    noise = drift_noise.baseline_noise(freq, density)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2
    bins = np.fft.rfftfreq(noise.size, drift_noise.STEP)
    assert spectrum[bins > 2e6].sum() < 1e-9 * spectrum.sum()
    assert np.array_equal(noise, drift_noise.baseline_noise(freq, density))
    assert not np.array_equal(noise, drift_noise.baseline_noise(freq, density, seed=2))


def test_drift_is_read_after_the_release():
    time = np.linspace(0, 60e-6, 60001)
    held = 1.2 + np.where(time > drift_noise.RELEASE, 1e-3 + 1e-4 * (time - drift_noise.RELEASE) * 1e6, 0.0)
    early, late = drift_noise.drift(time, held)
    assert early == pytest.approx(1.0 + 0.2, rel=1e-3)
    assert late == pytest.approx(1.0 + 5.0, rel=1e-3)
    falling = drift_noise.drift(time, 2.4 - held)
    assert falling[1] == pytest.approx(-6.0, rel=1e-3)
