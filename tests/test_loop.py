from pathlib import Path

import numpy as np
import pytest

from easel.loop import phase_margin, tian_loop_gain
from easel.rawfile import read_raw

FREQ = np.logspace(1, 9, 161)


def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    square = (-b + np.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a)
    crossover = np.sqrt(square)
    margin = 180 - np.degrees(np.arctan(crossover / pole1) + np.arctan(crossover / pole2))
    return margin, crossover


@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 1e6), (100, 1e3, 1e5), (30, 1e4, 1e5)])
def test_two_pole_margin(gain, pole1, pole2):
    margin, crossover = phase_margin(FREQ, two_pole(FREQ, gain, pole1, pole2))
    expected_margin, expected_crossover = two_pole_margin(gain, pole1, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=1e-2)


# TIAN PROBE ON A NODE-EQUATION MODEL
def probe_runs(amplifier, driver_impedance, load_impedance):
    """Solve V(x), V(y) and i(Vprobe) for both runs.

    The amplifier reads V(x) and drives -amplifier * V(x) through
    driver_impedance into node y. The load on x is load_impedance.
    """
    runs = []
    for source_voltage, source_current in ((1, 0), (0, 1)):
        v, i = [], []
        for gain, driver, load in zip(amplifier, driver_impedance, load_impedance):
            matrix = np.array([[1, -1, 0],
                               [1 / load, 0, 1],
                               [-gain / driver, -1 / driver, 1]], dtype=complex)
            vx, vy, current = np.linalg.solve(matrix, [source_voltage, source_current, 0])
            v.append(vx)
            i.append(current)
        runs += [np.array(v), np.array(i)]
    return runs


@pytest.mark.parametrize("driver, load", [(1.0, 1e6), (1e6, 1e3), (1e3, 2e3), (5e3, 500.0)])
def test_tian_recovers_model(driver, load):
    s = 2j * np.pi * FREQ
    amplifier = 200 / (1 + s / (2 * np.pi * 1e4))
    driver_impedance = driver + s * 1e-6  # series inductance
    load_impedance = load / (1 + s * load * 1e-12)  # parallel capacitance
    expected = amplifier * load_impedance / (driver_impedance + load_impedance)

    v1, i1, v2, i2 = probe_runs(amplifier, driver_impedance, load_impedance)
    assert np.allclose(tian_loop_gain(v1, i1, v2, i2), expected, rtol=1e-9)

    # voltage injection alone reads the unloaded amplifier gain
    if driver > 1e-3 * load:
        assert not np.allclose(-(v1 - 1) / v1, expected, rtol=1e-2)
    assert not np.allclose(tian_loop_gain(v1, -i1, v2, -i2), expected, rtol=1e-2)


def test_tian_ngspice_loop():
    (plot,) = read_raw(Path(__file__).parent / "cases" / "tian_loop.raw")
    freq = plot["frequency"]
    loop_gain = tian_loop_gain(plot["v(x1)"], plot["i(vp1)"], plot["v(x2)"], plot["i(vp2)"])

    # driver 1k with 1.59155 nF, loaded by 10k at the probe
    load_share = 10e3 / 11e3
    pole2 = 1 / (2 * np.pi * 1.59155e-9 * 1e3 * load_share)
    expected = two_pole(freq, 100 * load_share, 1 / (2 * np.pi * 159.155e-6), pole2)
    assert np.allclose(loop_gain, expected, rtol=1e-6)

    margin, crossover = phase_margin(freq, loop_gain)
    expected_margin, expected_crossover = two_pole_margin(100 * load_share, 1e3, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=1e-2)


# SEVERAL CROSSINGS
@pytest.mark.parametrize("phase, expected", [([-60, -60, -120, -120], (60, 316.2)),
                                             ([-120, -120, -60, -60], (60, 3.162))])
def test_worst_crossing(phase, expected):
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    magnitude = np.array([10.0, 0.1, 10.0, 0.1])
    loop_gain = magnitude * np.exp(1j * np.radians(phase))
    margin, crossover = phase_margin(freq, loop_gain)
    assert margin == pytest.approx(expected[0])
    assert crossover == pytest.approx(expected[1], rel=1e-3)


def test_margin_rejects():
    loop_gain = two_pole(FREQ, 100, 1e3, 1e6)
    with pytest.raises(ValueError, match="below 1"):
        phase_margin(FREQ, loop_gain / 1e3)
    with pytest.raises(ValueError, match="never crosses"):
        phase_margin(FREQ[:20], loop_gain[:20])
    with pytest.raises(ValueError):
        phase_margin(FREQ[:-1], loop_gain)
    with pytest.raises(ValueError):
        phase_margin(FREQ, np.where(FREQ > 1e5, np.nan, loop_gain))
    with pytest.raises(ValueError):
        phase_margin([], [])


def test_tian_rejects():
    ones = np.ones(5, dtype=complex)
    with pytest.raises(ValueError):
        tian_loop_gain(ones, ones, ones, ones[:4])
    with pytest.raises(ValueError):
        tian_loop_gain(ones, ones * np.nan, ones, ones)
    with pytest.raises(ValueError):
        tian_loop_gain([], [], [], [])
