import numpy as np

from easel.checks import finite_arrays
from easel.worst import worst


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the two AC runs of Tian's probe.

    The probe is placed at a break in the loop between node x, which feeds the
    forward path, and node y, which is driven by the returning path:

        Vprobe x y dc 0 ac {vac}
        Iprobe 0 x dc 0 ac {iac}

    Run 1 uses vac=1, iac=0 and run 2 uses vac=0, iac=1. In each run v is V(x)
    and i is the ngspice branch current i(Vprobe), which flows from x through
    the source to y. Iprobe must inject into x, the same node where v is read.
    Swapping x and y or the sign of i gives a wrong T, not a sign flip.

    The result is the loop gain with 1 + T as the characteristic denominator,
    so a negative-feedback loop has T > 0 at low frequency. Reference: M. Tian,
    V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001.
    """
    v1, i1, v2, i2 = finite_arrays(v1, i1, v2, i2, names=["v1", "i1", "v2", "i2"])
    v1, i1, v2, i2 = (np.asarray(array, dtype=complex) for array in (v1, i1, v2, i2))

    determinant = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = -1 / (1 - 1 / determinant)
    if not np.all(np.isfinite(loop_gain)):
        raise ValueError("probe data give an infinite loop gain, check the run order and signs")
    return loop_gain


def phase_margin(freq, loop_gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz).

    The margin is 180 degrees plus the unwrapped phase of T at |T| = 1. Each
    crossing is interpolated linearly in log frequency and log |T|, and with
    several crossings the smallest margin is returned.
    """
    freq, loop_gain = finite_arrays(freq, loop_gain, names=["freq", "loop_gain"])
    if freq.size < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must hold at least two positive, strictly increasing points")
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is exactly zero at some frequency")

    log_gain = np.log(np.abs(loop_gain))
    if log_gain[0] < 0:
        raise ValueError(f"|T| = {np.abs(loop_gain[0]):.3g} is below 1 at the lowest "
                         f"frequency {freq[0]:.3g} Hz")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_freq = np.log(freq)

    # UNITY CROSSINGS
    above = log_gain >= 0
    margins, crossings = [], []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        fraction = log_gain[k] / (log_gain[k] - log_gain[k + 1])
        crossings.append(float(np.exp(log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))))
        margins.append(float(180 + phase[k] + fraction * (phase[k + 1] - phase[k])))
    if not margins:
        raise ValueError(f"|T| never crosses 1 between {freq[0]:.3g} and {freq[-1]:.3g} Hz")

    margin, index = worst(margins, "min")
    return margin, crossings[index]
