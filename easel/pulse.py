from dataclasses import dataclass

import numpy as np

from easel.checks import finite_arrays, finite_scalar


@dataclass
class Peak:
    amplitude: float  # signed, baseline removed
    time: float
    delay: float  # time minus pulse start
    baseline: float
    polarity: int


def find_peak(time, value, baseline, start, polarity="auto", stop=None):
    """Find the peak of a sampled pulse on a possibly non-uniform time grid.

    baseline is a (t_begin, t_end) window before the pulse. Its sample mean is
    removed. The extreme is searched from start up to stop (the end of the
    record if None) and refined with a parabola through the sample and its two
    neighbours. polarity is "positive", "negative" or "auto" (the larger
    excursion from the baseline).
    """
    time, value = finite_arrays(time, value, names=["time", "value"])
    start = finite_scalar(start, "start")
    begin, end = (finite_scalar(edge, "baseline window") for edge in baseline)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if not begin < end <= start:
        raise ValueError(f"baseline window ({begin}, {end}) must be ordered and end "
                         f"before the pulse start {start}")

    # BASELINE
    window = (time >= begin) & (time <= end)
    if not np.any(window):
        raise ValueError(f"no samples in the baseline window ({begin}, {end})")
    level = float(np.mean(value[window]))
    signal = value - level

    # POLARITY
    inside = time >= start
    if stop is not None:
        stop = finite_scalar(stop, "stop")
        if stop <= start:
            raise ValueError(f"search end {stop} is not after the pulse start {start}")
        inside &= time < stop
    after = np.flatnonzero(inside)
    if after.size < 3:
        raise ValueError(f"fewer than three samples between the pulse start {start} and the search end")
    if polarity == "auto":
        sign = 1 if signal[after].max() >= -signal[after].min() else -1
    elif polarity in ("positive", "negative"):
        sign = 1 if polarity == "positive" else -1
    else:
        raise ValueError(f"polarity must be 'positive', 'negative' or 'auto', got {polarity!r}")

    # PARABOLA REFINEMENT
    index = after[np.argmax(sign * signal[after])]
    peak_time, peak_value = time[index], signal[index]
    if after[0] < index < after[-1]:
        offsets = time[index - 1:index + 2] - time[index]
        a, b, c = np.polyfit(offsets, signal[index - 1:index + 2], 2)
        if sign * a < 0:
            vertex = -b / (2 * a)
            if offsets[0] <= vertex <= offsets[2]:
                peak_time = time[index] + vertex
                peak_value = c - b * b / (4 * a)

    return Peak(float(peak_value), float(peak_time), float(peak_time - start), level, sign)
