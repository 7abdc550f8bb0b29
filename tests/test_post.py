import numpy as np
import pytest

from easel.post import crossing, device_totals


def test_crossing_finds_rising_and_falling_edges():
    time = np.linspace(0, 10, 101)
    value = np.where((time > 3) & (time < 7), 1.0, 0.0)
    assert crossing(time, value, 0.5) == pytest.approx(3.05, abs=0.06)
    assert crossing(time, value, 0.5, rising=False) == pytest.approx(7.0, abs=0.06)
    assert crossing(time, value, 0.5, after=7.5) is None


def test_crossing_respects_the_start_time():
    time = np.linspace(0, 10, 1001)
    value = np.sin(2 * np.pi * time / 4)
    first = crossing(time, value, 0.0, after=0.5)
    assert first == pytest.approx(4.0, abs=0.01)


def test_device_totals_leave_out_parts_and_repeats():
    names = ["onoise_n.x.xmb.nsg13_hv_pmos", "onoise_n.x.xmb.nsg13_hv_pmos_flicker",
             "onoise_n.x.xmb.nsg13_hv_pmos_flicker#2", "onoise_n.x.xrb.nr1",
             "onoise_n.x.xrb.nr1_body thermal noise"]
    assert device_totals(names) == ["onoise_n.x.xmb.nsg13_hv_pmos", "onoise_n.x.xrb.nr1"]
