import numpy as np
from scipy.integrate import trapezoid

from easel.checks import finite_arrays, finite_scalar


def enc(freq, onoise, peak_per_electron):
    """Equivalent noise charge in electrons rms.

    onoise is the output noise density in V/sqrt(Hz) (ngspice onoise_spectrum)
    and peak_per_electron the output pulse height per input electron in V/e-.
    The squared density is integrated with the trapezoidal rule on the given
    frequency grid, so the grid must cover the whole shaper passband.
    """
    freq, onoise = finite_arrays(freq, onoise, names=["freq", "onoise"])
    gain = abs(finite_scalar(peak_per_electron, "peak_per_electron"))
    if gain == 0:
        raise ValueError("peak_per_electron is zero")
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must hold at least two strictly increasing points")
    if np.iscomplexobj(onoise):
        raise ValueError("onoise must be a real density, not a complex transfer")

    return float(np.sqrt(trapezoid(onoise**2, freq)) / gain)


def enc_contributions(freq, spectra, peak_per_electron):
    """ENC of each noise source, given a mapping name -> output density in V/sqrt(Hz).

    Sources are uncorrelated, so the total is the root sum of squares of the values.
    """
    if not spectra:
        raise ValueError("no noise spectra given")
    return {name: enc(freq, density, peak_per_electron) for name, density in spectra.items()}


# NOISE TRIGGERS
# The discriminator's untrimmed input offset budget (sigma). It adds to the noise in quadrature
# because a pixel whose offset lowers its trip point fires at the rate of a lower threshold.
DISCRIMINATOR_OFFSET = 2e-3  # V rms
TRIGGER_RATE = 1.0           # Hz of noise triggers that the printed threshold allows


def noise_variance(freq, onoise):
    """Output noise variance in V^2, the squared density integrated over the grid."""
    freq, onoise = _spectrum(freq, onoise)
    return float(trapezoid(onoise**2, freq))


def crossing_rate(freq, onoise):
    """Rice's rate of upward zero crossings of a Gaussian noise in Hz, nu0^2 = int f^2 S / int S."""
    freq, onoise = _spectrum(freq, onoise)
    power = onoise**2
    variance = trapezoid(power, freq)
    if not variance > 0:
        raise ValueError("the noise spectrum carries no power")
    return float(np.sqrt(trapezoid(freq**2 * power, freq) / variance))


def trigger_threshold(variance, rate, offset=DISCRIMINATOR_OFFSET, allowed=TRIGGER_RATE):
    """Threshold above the baseline in V at which upward crossings, nu0 exp(-u^2 / 2 sigma^2),
    come at the allowed rate, with the offset added to the noise in quadrature."""
    sigma = _total_sigma(variance, offset)
    rate, allowed = finite_scalar(rate, "rate"), finite_scalar(allowed, "allowed")
    if not rate > allowed > 0:
        raise ValueError(f"a crossing rate of {rate:.3g} Hz is not above {allowed:.3g} Hz")
    return float(sigma * np.sqrt(2 * np.log(rate / allowed)))


def trigger_rate(threshold, variance, rate, offset=DISCRIMINATOR_OFFSET):
    """Rate of noise triggers in Hz at a threshold above the baseline in V."""
    sigma = _total_sigma(variance, offset)
    threshold = np.asarray(threshold, dtype=float)
    if not np.all(np.isfinite(threshold)):
        raise ValueError("threshold contains NaN or infinity")
    return finite_scalar(rate, "rate") * np.exp(-threshold**2 / (2 * sigma**2))


def _spectrum(freq, onoise):
    freq, onoise = finite_arrays(freq, onoise, names=["freq", "onoise"])
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must hold at least two strictly increasing points")
    if np.iscomplexobj(onoise):
        raise ValueError("onoise must be a real density, not a complex transfer")
    return freq, onoise


def _total_sigma(variance, offset):
    variance, offset = finite_scalar(variance, "variance"), finite_scalar(offset, "offset")
    if variance < 0:
        raise ValueError("the noise variance is negative")
    sigma = np.sqrt(variance + offset**2)
    if not sigma > 0:
        raise ValueError("no noise and no offset")
    return sigma
