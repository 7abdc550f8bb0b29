from pathlib import Path

import numpy as np
import pytest

from easel import post

CASE = Path(__file__).resolve().parent / "cases" / "noise_trigger"
ELECTRONS_PER_FC = 1 / 1.602176634e-4


def test_noise_bench_prints_the_trigger_figures():
    # 5 mV rms with a double pole at 4 MHz, 2 mV of offset and 10 mV/fC at the shaper peak
    figures = post.noise(CASE)
    sigma = np.hypot(5e-3, 2e-3)
    threshold = sigma * np.sqrt(2 * np.log(4e6))
    assert figures["noise_sigma_mv"] == pytest.approx(5.0, rel=3e-3)
    assert figures["crossing_rate_mhz"] == pytest.approx(4.0, rel=5e-3)
    assert figures["trigger_threshold_mv"] == pytest.approx(threshold * 1e3, rel=3e-3)
    assert figures["trigger_threshold_e"] == pytest.approx(threshold * 1e3 / 10 * ELECTRONS_PER_FC, rel=3e-3)
    assert figures["trigger_rate_20mv_khz"] == pytest.approx(4e3 * np.exp(-0.02**2 / (2 * sigma**2)), rel=0.02)
