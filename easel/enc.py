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
