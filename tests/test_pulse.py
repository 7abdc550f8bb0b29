import numpy as np
import pytest

from easel.pulse import find_peak

TAU = 50e-9
START = 1e-6
AMPLITUDE = 0.3
BASELINE = 0.9


def grid():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.1 * TAU, 0.3 * TAU, size=400)
    time = np.cumsum(np.concatenate([[0.0], steps]))
    return time[time < START + 12 * TAU]


def pulse(time, sign):
    x = np.clip((time - START) / TAU, 0, None)
    shape = x**2 * np.exp(-x) / (4 * np.exp(-2))  # CR-RC^2, unit height at x = 2
    return BASELINE + sign * AMPLITUDE * shape


@pytest.mark.parametrize("sign, polarity", [(1, "auto"), (-1, "auto"),
                                            (1, "positive"), (-1, "negative")])
def test_analytic_pulse(sign, polarity):
    time = grid()
    peak = find_peak(time, pulse(time, sign), (0.2e-6, 0.9e-6), START, polarity)
    assert peak.polarity == sign
    assert peak.amplitude == pytest.approx(sign * AMPLITUDE, rel=5e-3)
    assert peak.delay == pytest.approx(2 * TAU, rel=1e-2)
    assert peak.time == pytest.approx(START + 2 * TAU, rel=1e-3)
    assert peak.baseline == pytest.approx(BASELINE, abs=1e-12)


def test_forced_wrong_polarity_finds_no_pulse():
    time = grid()
    peak = find_peak(time, pulse(time, -1), (0.2e-6, 0.9e-6), START, "positive")
    assert peak.amplitude < 1e-2 * AMPLITUDE


def test_parabola_beats_plain_sample():
    time = grid()
    value = pulse(time, 1)
    peak = find_peak(time, value, (0.2e-6, 0.9e-6), START)
    sample_time = time[np.argmax(value)]
    assert abs(peak.time - (START + 2 * TAU)) < abs(sample_time - (START + 2 * TAU))


def test_empty_baseline_window():
    time = grid()
    with pytest.raises(ValueError, match="baseline window"):
        find_peak(time, pulse(time, 1), (-2e-6, -1e-6), START)
    inside = time[10] + 0.1 * (time[11] - time[10])
    with pytest.raises(ValueError, match="baseline window"):
        find_peak(time, pulse(time, 1), (inside, inside * 1.0001), START)


def test_bad_input():
    time = grid()
    value = pulse(time, 1)
    with pytest.raises(ValueError):
        find_peak(time[:-1], value, (0.2e-6, 0.9e-6), START)
    with pytest.raises(ValueError):
        find_peak(time, np.where(time > START, np.nan, value), (0.2e-6, 0.9e-6), START)
    with pytest.raises(ValueError):
        find_peak(time, value, (0.2e-6, 1.1e-6), START)
    with pytest.raises(ValueError):
        find_peak(time, value, (0.2e-6, 0.9e-6), START, "up")
    with pytest.raises(ValueError):
        find_peak([], [], (0.2e-6, 0.9e-6), START)
