"""Slow-pole check tests."""

import pytest

from riolock.buffer_settling import duty_trend
from test_bench_buffer import VDD, settled_wave


def test_duty_trend_reads_each_window():
    trend = duty_trend(settled_wave(duty=0.48, stop=6e-9), "0", VDD, 2e-9)
    assert [round(stop * 1e9, 3) for stop, _ in trend] == [2.0, 4.0, 6.0]
    assert all(duty == pytest.approx(48.0, abs=0.05) for _, duty in trend)
    print(f"trend: {len(trend)} windows of 48 % read")
