"""Measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from riolock import measure
from riolock.measure import (
    WaveformError,
    average,
    bandwidth,
    decay,
    divider_counts,
    duty_cycle,
    duty_from_edges,
    edges,
    farthest_from_half,
    fit_response,
    freq_error_ppm,
    frequency,
    loop_margin,
    period_shift,
    phase_error,
    phase_errors,
    read_wrdata,
    settling_time,
    span_around,
    supply_power,
    three_sigma,
)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2.5e-9
VDD = 0.7
HALF = VDD / 2


def clock(period=PERIOD, delay=0.0, duty=0.4, cycles=12, ramp=20e-12, seed=1):
    """Trapezoid clock of 0 to VDD on an irregular grid that holds its corners.

    The high time is measured at VDD/2, and the first rising edge crosses VDD/2 at delay + period.
    """
    corners, levels = [0.0], [0.0]
    for cycle in range(1, cycles + 1):
        rise = delay + cycle * period - ramp / 2
        fall = rise + duty * period
        corners += [rise, rise + ramp, fall, fall + ramp]
        levels += [0.0, VDD, VDD, 0.0]
    stop = delay + (cycles + 1.5) * period
    corners.append(stop)
    levels.append(0.0)

    # Add random samples between the corners, as an adaptive step would
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate((corners, rng.uniform(0.0, stop, 40 * cycles))))
    return time, np.interp(time, corners, levels)


def rising(time, signal):
    return edges(time, signal, HALF, rising=True)


# Edges and phase

def test_edges_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    signal = np.array([0.0, 0.7, 0.7, 0.0])
    assert np.allclose(edges(time, signal, 0.175), [0.25e-9], rtol=0, atol=1e-18)
    assert np.allclose(edges(time, signal, 0.175, rising=False), [2.75e-9], rtol=0, atol=1e-18)
    print("edges: rising and falling crossings interpolated")


def test_clock_delay_and_frequency():
    ref = rising(*clock())
    div = rising(*clock(delay=30e-12, seed=2))
    assert ref.size == 12 and div.size == 12
    assert phase_error(ref, div, 3e-9, 30e-9) == pytest.approx(30e-12, abs=1e-15)
    assert frequency(div, 0.0, 40e-9) == pytest.approx(400e6, rel=1e-9)
    print("phase: 30 ps lag and 400 MHz recovered")


def test_swapped_clocks_flip_the_sign():
    ref = rising(*clock())
    div = rising(*clock(delay=30e-12, seed=2))
    assert phase_error(div, ref, 3e-9, 30e-9) == pytest.approx(-30e-12, abs=1e-15)
    print("phase: swapped clocks give -30 ps")


def test_nearest_divider_edge_in_both_orders():
    ref = np.array([10e-9])
    _, lead = phase_errors(ref, [9.7e-9, 10.5e-9])
    _, lag = phase_errors(ref, [9.5e-9, 10.3e-9])
    assert lead == pytest.approx([-0.3e-9], abs=1e-18)
    assert lag == pytest.approx([0.3e-9], abs=1e-18)
    print("phase: nearest divider edge picked on either side")


def test_phase_errors_over_a_run():
    ref = PERIOD * np.arange(1, 11)
    div = ref + 40e-12 * 0.5 ** np.arange(10)
    times, errors = phase_errors(ref, div)
    assert np.allclose(times, ref)
    assert np.allclose(errors, 40e-12 * 0.5 ** np.arange(10), rtol=0, atol=1e-18)
    print("phase: per-edge errors over a run")


@pytest.mark.parametrize("where", [0, 7])
def test_slipped_edge_fails_wherever_it_is(where):
    ref = PERIOD * np.arange(1, 9)
    div = ref + 10e-12
    div[where] += 0.3 * PERIOD
    with pytest.raises(WaveformError, match="quarter period"):
        phase_error(ref, div, 0.0, 30e-9)
    print(f"phase: slip at edge {where} caught")


def test_missing_divider_edge_fails():
    ref = PERIOD * np.arange(1, 9)
    div = np.delete(ref + 10e-12, 4)
    with pytest.raises(WaveformError, match="quarter period"):
        phase_error(ref, div, 0.0, 30e-9)
    print("phase: missing divider edge caught")


def test_phase_needs_four_pairs():
    ref = PERIOD * np.arange(1, 9)
    with pytest.raises(WaveformError, match="need at least 4"):
        phase_error(ref, ref, 0.0, 3.5 * PERIOD)
    print("phase: three pairs refused")


# Frequency

def test_frequency_error_in_ppm():
    target = 400e6
    for offset in (+150.0, -150.0):
        period = 1 / (target * (1 + offset * 1e-6))
        measured = frequency(rising(*clock(period=period, cycles=20)), 0.0, 60e-9)
        assert freq_error_ppm(measured, target) == pytest.approx(offset, abs=1e-3)
    assert freq_error_ppm(3.2e9 * (1 - 250e-6), 3.2e9) == pytest.approx(-250.0, abs=1e-6)
    print("frequency: +-150 ppm and -250 ppm recovered")


def test_frequency_needs_three_edges():
    with pytest.raises(WaveformError, match="need at least 3"):
        frequency([1e-9, 3.5e-9], 0.0, 10e-9)
    print("frequency: two edges refused")


# Supply power

def test_power_of_a_constant_supply():
    time = np.linspace(0.0, 10e-9, 101)
    voltage = np.full(time.size, VDD)
    delivered = supply_power(time, voltage, np.full(time.size, -10e-3), 2e-9, 8e-9)
    absorbed = supply_power(time, voltage, np.full(time.size, 10e-3), 2e-9, 8e-9)
    assert delivered == pytest.approx(7e-3, rel=1e-12)
    assert absorbed == pytest.approx(-7e-3, rel=1e-12)
    print("power: 7 mW delivered, sign of i(vdd) respected")


def test_power_window_ends_are_interpolated():
    time = np.array([0.0, 1e-9, 4e-9, 10e-9])
    current = -1e-3 * time / 1e-9
    power = supply_power(time, np.full(time.size, 1.0), current, 0.5e-9, 6.5e-9)
    assert power == pytest.approx(3.5e-3, rel=1e-12)
    print("power: ramp averaged over an off-grid window")


def test_power_of_an_empty_window_fails():
    time = np.linspace(0.0, 10e-9, 11)
    ones = np.ones(time.size)
    for start, stop in ((5e-9, 5e-9), (6e-9, 4e-9), (5.2e-9, 5.8e-9), (8e-9, 12e-9)):
        with pytest.raises(WaveformError):
            supply_power(time, ones, -ones, start, stop)
    print("power: empty and out-of-range windows refused")


# Duty cycle

def test_duty_cycle_of_a_known_wave():
    time, signal = clock(duty=0.4)
    assert duty_cycle(time, signal, HALF, 0.0, 40e-9) == pytest.approx(0.4, abs=1e-9)
    assert duty_cycle(time, VDD - signal, HALF, 0.0, 40e-9) == pytest.approx(0.6, abs=1e-9)
    print("duty: 40 % and inverted 60 % recovered")


def test_duty_with_the_edges_swapped():
    time, signal = clock(duty=0.473)
    rises = edges(time, signal, HALF, rising=True)
    falls = edges(time, signal, HALF, rising=False)
    assert duty_from_edges(rises, falls, 0.0, 40e-9) == pytest.approx(0.473, abs=1e-9)
    assert duty_from_edges(falls, rises, 0.0, 40e-9) == pytest.approx(1 - 0.473, abs=1e-9)
    print("duty: 47.3 % recovered, and 52.7 % with rising and falling edges swapped")


def test_duty_of_a_fast_clock_with_slow_edges():
    period = 312.5e-12
    time, signal = clock(period=period, duty=0.512, cycles=20, ramp=60e-12, seed=3)
    assert duty_cycle(time, signal, HALF, 0.0, 20 * period) == pytest.approx(0.512, abs=1e-9)
    assert duty_cycle(time, signal, 0.2 * VDD, 0.0, 20 * period) != pytest.approx(0.512, abs=1e-3)
    print("duty: 51.2 % at 3.2 GHz with 60 ps edges, read at mid-supply")


@pytest.mark.parametrize("garble", ["nan", "backwards", "unsorted edges"])
def test_garbled_duty_inputs_fail(garble):
    time, signal = clock(duty=0.45)
    with pytest.raises(WaveformError):
        if garble == "nan":
            signal = signal.copy()
            signal[len(signal) // 2] = np.nan
            duty_cycle(time, signal, HALF, 0.0, 40e-9)
        elif garble == "backwards":
            duty_cycle(time[::-1], signal, HALF, 0.0, 40e-9)
        else:
            rises = edges(time, signal, HALF)
            falls = edges(time, signal, HALF, rising=False)
            duty_from_edges(rises[::-1], falls, 0.0, 40e-9)
    print(f"duty: {garble} input refused")


def test_duty_needs_a_falling_edge_in_each_cycle():
    rises = PERIOD * np.arange(1, 6)
    falls = rises[[0, 1, 3, 4]] + 0.4 * PERIOD
    with pytest.raises(WaveformError, match="no falling edge"):
        duty_from_edges(rises, falls, 0.0, 20e-9)
    print("duty: a missing falling edge refused")


@pytest.mark.parametrize("duties, worst", [
    ([51.3, 48.6], 48.6), ([48.6, 51.3], 48.6),
    ([48.9, 51.3], 51.3), ([51.3, 48.9], 51.3),
    ([50.2, 49.9, 52.4, 47.5], 47.5), ([47.5, 52.4, 49.9, 50.2], 47.5),
    ([0.0, 50.0], 0.0), ([50.0, 100.0], 100.0),
])
def test_worst_duty_in_both_orders(duties, worst):
    assert farthest_from_half(duties) == worst
    print(f"duty: worst of {duties} is {worst}")


@pytest.mark.parametrize("duties", [[], [50.0, np.nan], [-0.1, 50.0], [50.0, 100.1]])
def test_worst_duty_refuses_garbled_input(duties):
    with pytest.raises(WaveformError):
        farthest_from_half(duties)
    print(f"duty: {duties} refused")


# Mean and three standard deviations

def test_three_sigma_uses_the_sample_deviation():
    low = three_sigma([10.0, 12.0, 14.0], "low")
    high = three_sigma([14.0, 10.0, 12.0], "high")
    assert low["mean"] == pytest.approx(12.0) and low["sigma"] == pytest.approx(2.0)
    assert low["figure"] == pytest.approx(6.0) and high["figure"] == pytest.approx(18.0)
    assert low["count"] == 3
    print(f"three sigma: {low['figure']:.2f} low, {high['figure']:.2f} high from 12 +- 2")


@pytest.mark.parametrize("values, centre, figure", [
    ([48.8, 49.4, 49.7], 50.0, 49.3 - 3 * 0.21 ** 0.5),
    ([49.7, 49.4, 48.8], 50.0, 49.3 - 3 * 0.21 ** 0.5),
    ([51.2, 50.6, 50.3], 50.0, 50.7 + 3 * 0.21 ** 0.5),
    ([-5.0, 10.0, 16.0], 0.0, 7.0 + 3 * 117 ** 0.5),
    ([16.0, 10.0, -5.0], 0.0, 7.0 + 3 * 117 ** 0.5),
    ([5.0, -10.0, -16.0], 0.0, -7.0 - 3 * 117 ** 0.5),
])
def test_three_sigma_far_side_in_both_orders(values, centre, figure):
    found = three_sigma(values, "far", centre)
    assert found["figure"] == pytest.approx(figure)
    print(f"three sigma of {values} about {centre}: {found['figure']:.3f}")


def test_three_sigma_sides_differ():
    values = [20.0, 30.0, 40.0, 22.0]
    low, high = three_sigma(values, "low")["figure"], three_sigma(values, "high")["figure"]
    mean = sum(values) / 4
    assert low < mean < high
    assert high - mean == pytest.approx(mean - low)
    print(f"three sigma: low {low:.2f} and high {high:.2f} about {mean:.2f}")


@pytest.mark.parametrize("values, side", [
    ([], "low"), ([12.0], "low"), ([12.0, 13.0], "high"), ([12.0, np.nan, 13.0], "low"),
    ([12.0, np.inf, 13.0], "far"), ([[1.0, 2.0, 3.0]], "low"), ([1.0, 2.0, 3.0], "min"),
    ([1.0, 2.0, 3.0], None),
])
def test_three_sigma_refuses_too_few_or_garbled_values(values, side):
    with pytest.raises(WaveformError):
        three_sigma(values, side)
    print(f"three sigma of {values} ({side}): refused")


def test_duty_cycle_needs_two_cycles():
    time, signal = clock(cycles=2)
    with pytest.raises(WaveformError, match="need at least 2"):
        duty_cycle(time, signal, HALF, 0.0, 10e-9)
    print("duty: one whole cycle refused")


# Decay

def test_decay_with_an_unknown_final_value():
    times = 0.3e-9 * np.arange(20)
    values = 12e-3 + 30e-3 * np.exp(-times / 0.5e-9)
    tau, final = decay(times, values)
    assert tau == pytest.approx(0.5e-9, rel=1e-6)
    assert final == pytest.approx(12e-3, rel=1e-6)
    tau, _ = decay(times, 12e-3 - 30e-3 * np.exp(-times / 1.2e-9))
    assert tau == pytest.approx(1.2e-9, rel=1e-6)
    print("decay: 0.5 ns to 12 mV and 1.2 ns from below recovered")


def test_decay_of_an_alternating_remainder():
    times = 0.4e-9 * np.arange(8)
    values = -1.7e-3 + 2e-3 * (-0.04) ** np.arange(8)
    with pytest.raises(WaveformError, match="do not decay"):
        decay(times, values)
    tau, final = decay(times, values, alternating=True)
    assert tau == pytest.approx(-0.4e-9 / math.log(0.04), rel=1e-6)
    assert final == pytest.approx(-1.7e-3, rel=1e-6)
    with pytest.raises(WaveformError, match="do not decay"):
        decay(times, 2e-3 * (-1.2) ** np.arange(8), alternating=True)
    print("decay: a remainder that falls 25 times a step and changes sign, read by its envelope")


def test_decay_over_a_short_window_with_its_final_value():
    times = 0.4e-9 * np.arange(8)
    values = -25e-3 * np.exp(-times / 10e-9)
    assert decay(times, values, final=0.0)[0] == pytest.approx(10e-9, rel=1e-6)
    assert decay(times, -values, final=0.0)[0] == pytest.approx(10e-9, rel=1e-6)
    print("decay: a 10 ns pole from 3 ns of its tail, of either sign")


@pytest.mark.parametrize("case, message", [
    ("growing", "do not decay"), ("crossing", "cross their final value"),
    ("uneven", "evenly spaced"), ("nan", "NaN"), ("short", "need at least 4"),
])
def test_decay_refuses_what_does_not_decay(case, message):
    times = 0.4e-9 * np.arange(10)
    values = 5e-3 * np.exp(-times / 2e-9)
    final = None
    if case == "growing":
        values = 5e-3 * np.exp(times / 2e-9)
    elif case == "crossing":
        values, final = values - 3e-3, 0.0
    elif case == "uneven":
        times = np.cumsum(np.where(np.arange(10) % 2, 0.6e-9, 0.4e-9))
    elif case == "nan":
        values[3] = np.nan
    else:
        times, values = times[:3], values[:3]
    with pytest.raises(WaveformError, match=message):
        decay(times, values, final=final)
    print(f"decay: {case} refused")


# Settling

def test_settling_of_a_decaying_error():
    times = PERIOD * np.arange(10)
    errors = 100e-12 * (-0.5) ** np.arange(10)
    assert settling_time(times, errors, 10e-12) == pytest.approx(4 * PERIOD)
    print("settling: 100 ps halving each edge settles on edge 4")


@pytest.mark.parametrize("sign", [+1, -1])
def test_settling_takes_the_last_excursion(sign):
    times = PERIOD * np.arange(8)
    errors = np.array([50, 5, 2, sign * 20, -sign * 15, 3, 1, 0]) * 1e-12
    assert settling_time(times, errors, 10e-12) == pytest.approx(5 * PERIOD)
    errors[[3, 4]] = errors[[4, 3]]
    assert settling_time(times, errors, 10e-12) == pytest.approx(5 * PERIOD)
    print(f"settling: late excursion of sign {sign:+d} found")


def test_unsettled_run_fails():
    with pytest.raises(WaveformError, match="not settled"):
        settling_time([0.0, 1e-9, 2e-9], [1e-12, 2e-12, 30e-12], 10e-12)
    print("settling: error outside tolerance at the end refused")


# ngspice output

def test_read_ngspice_output():
    data = read_wrdata(CASES / "clock.txt", ["v(ref)", "v(div)", "i(vdd)"])
    assert list(data) == ["time", "v(ref)", "v(div)", "i(vdd)"]
    ref = rising(data["time"], data["v(ref)"])
    div = rising(data["time"], data["v(div)"])
    assert phase_error(ref, div, 0.0, 13e-9) == pytest.approx(30e-12, abs=1e-15)
    assert frequency(ref, 0.0, 13e-9) == pytest.approx(400e6, rel=1e-9)
    assert duty_cycle(data["time"], data["v(ref)"], HALF, 0.0, 13e-9) == pytest.approx(0.4, abs=1e-9)
    power = supply_power(data["time"], np.full(data["time"].size, VDD), data["i(vdd)"], 1e-9, 9e-9)
    assert power == pytest.approx(0.49e-3, rel=1e-9)
    print("read: ngspice clock table measured")


def test_read_all_columns_and_branch_name():
    data = read_wrdata(CASES / "clock.txt")
    assert set(data) == {"time", "v(ref)", "v(div)", "i(vdd)"}
    older = read_wrdata(CASES / "clock.txt", ["vdd#branch"])
    assert np.array_equal(older["vdd#branch"], data["i(vdd)"])
    print("read: all columns, and i(vdd) as vdd#branch")


def test_absent_column_fails():
    with pytest.raises(WaveformError, match="no column 'v\\(vctrl\\)'"):
        read_wrdata(CASES / "clock.txt", ["v(vctrl)"])
    print("read: absent column refused")


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "0 data rows"),
    ("no_header.txt", "no header"),
    ("two_rows.txt", "2 data rows"),
    ("non_numeric.txt", "line 4: '7.0000000Oe-01' is not a number"),
    ("nan.txt", "line 4 has nan"),
    ("short_row.txt", "line 4 has 2 values"),
    ("backwards.txt", "time does not increase at line 4"),
    ("repeated_time.txt", "time does not increase at line 4"),
])
def test_garbled_file_fails(name, message):
    assert name != "absent.txt" or not (CASES / name).exists()
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)
    print(f"read: {name} refused")


def test_repeated_stop_time_keeps_the_last_point():
    data = read_wrdata(CASES / "repeated_stop.txt")
    assert data["time"].size == 4
    assert data["v(ref)"][-1] == pytest.approx(0.2)
    assert data["v(ref)"][-2] == pytest.approx(0.7)
    print("read: a stop time written twice keeps its last point")


def test_flat_signal_has_no_edges_to_measure():
    data = read_wrdata(CASES / "flat.txt")
    ref = rising(data["time"], data["v(ref)"])
    div = rising(data["time"], data["v(div)"])
    assert ref.size == 0 and div.size == 0
    with pytest.raises(WaveformError, match="0 edges"):
        frequency(ref, 0.0, 1e-9)
    with pytest.raises(WaveformError, match="0 reference and 0 divider edges"):
        phase_error(ref, div, 0.0, 1e-9)
    with pytest.raises(WaveformError, match="0 whole cycles"):
        duty_cycle(data["time"], data["v(ref)"], HALF, 0.0, 1e-9)
    print("read: flat signal refused by every measurement")


# Supply ripple and period shift

def supply_edges(shift, half_period=5e-9, cycles=3, period=400e-12, tau=0.2e-9, settle_from=0.0):
    """Ring edges whose period follows a supply square wave through a first-order lag.

    The supply starts low and toggles every half_period. On the high level the period
    settles to period * (1 + shift).
    """
    toggles = half_period * np.arange(1, 2 * cycles + 1)
    grid = np.arange(0.0, toggles[-1] + half_period, 1e-12)
    level = np.zeros(grid.size)
    for index, toggle in enumerate(toggles):
        target = 1.0 if index % 2 == 0 else 0.0
        after = grid >= toggle
        level[after] = target + (level[after][0] - target) * np.exp(-(grid[after] - toggle) / tau)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(grid) / (period * (1 + shift * level[:-1])))))
    cycles_done = np.arange(1, int(phase[-1]))
    return np.interp(cycles_done, phase, grid), toggles


@pytest.mark.parametrize("shift", [-1.5e-3, 3e-3])
def test_period_shift_of_an_injected_square_wave(shift):
    rising, toggles = supply_edges(shift)
    assert period_shift(rising, toggles, 2e-9) == pytest.approx(shift, rel=2e-3)
    print(f"ripple: {shift * 100:+.2f} % period shift recovered")


def test_period_shift_sees_the_supply_level():
    rising, toggles = supply_edges(-1.5e-3)
    rising = rising[rising > toggles[0] + 2e-9]
    assert period_shift(rising, toggles[1:], 2e-9) == pytest.approx(1.5e-3 / (1 - 1.5e-3), rel=2e-3)
    print("ripple: a train read from the other level gives the opposite sign")


def test_period_shift_of_a_single_step():
    rising, toggles = supply_edges(2e-3, half_period=8e-9, cycles=1)
    rising = rising[rising < toggles[1]]
    assert period_shift(rising, toggles[:1], 2e-9) == pytest.approx(2e-3, rel=2e-3)
    print("ripple: one supply step measured")


def test_period_shift_before_settling_reads_less():
    rising, toggles = supply_edges(2e-3, tau=1e-9)
    assert abs(period_shift(rising, toggles, 0.0)) < 0.9 * 2e-3
    print("ripple: reading through the lag underestimates the shift")


@pytest.mark.parametrize("garble", ["nan", "unsorted", "toggles", "short", "settle"])
def test_garbled_edge_train_fails(garble):
    rising, toggles = supply_edges(-1.5e-3)
    settle = 2e-9
    if garble == "nan":
        rising[10] = np.nan
    elif garble == "unsorted":
        rising[[10, 11]] = rising[[11, 10]]
    elif garble == "toggles":
        toggles = toggles[::-1]
    elif garble == "short":
        settle = 4.5e-9
    else:
        settle = -1e-9
    with pytest.raises(WaveformError):
        period_shift(rising, toggles, settle)
    print(f"ripple: {garble} input refused")


def test_average_over_a_window():
    time = np.array([0.0, 1e-9, 2e-9, 4e-9])
    signal = np.array([0.0, 1.0, 1.0, 3.0])
    assert average(time, signal, 0.5e-9, 3e-9) == pytest.approx((0.5 * 0.75 + 1.0 + 1.0 * 1.5) / 2.5)
    with pytest.raises(WaveformError):
        average(time, signal, 3e-9, 5e-9)
    print("average: ramp and step averaged, overrun window refused")


# Control span

def test_span_around_the_centre():
    volts = np.linspace(0.2, 0.6, 41)
    good = (volts > 0.245) & (volts < 0.515)
    good[5] = False
    assert span_around(volts, good, 0.4) == pytest.approx((0.26, 0.51))
    assert span_around(volts, good[::-1], 0.4) == pytest.approx((0.29, 0.54))
    print("span: both ends found around the centre, in both orders")


def test_span_with_a_failing_centre_fails():
    volts = np.linspace(0.2, 0.6, 41)
    with pytest.raises(WaveformError, match="nearest the centre"):
        span_around(volts, volts > 0.45, 0.4)
    with pytest.raises(WaveformError, match="outside"):
        span_around(volts, volts > 0.0, 0.7)
    print("span: failing or absent centre refused")


# Loop gain and closed-loop response

def integrator_loop(freqs, crossing, pole):
    s = 2j * np.pi * freqs
    return (2 * np.pi * crossing / s) / (1 + s / (2 * np.pi * pole)) * np.sqrt(1 + (crossing / pole) ** 2)


def test_margin_of_a_known_loop():
    freqs = np.logspace(3, 11, 321)
    for pole, margin in ((300e6, 90 - np.degrees(np.arctan(1 / 3))), (100e6, 45.0)):
        crossover, found = loop_margin(freqs, integrator_loop(freqs, 100e6, pole))
        assert crossover == pytest.approx(100e6, rel=2e-3)
        assert found == pytest.approx(margin, abs=0.3)
    print("loop: 100 MHz crossover, 71.6 and 45 deg margins")


def test_loop_that_never_crosses_fails():
    freqs = np.logspace(3, 8, 101)
    with pytest.raises(WaveformError, match="never falls"):
        loop_margin(freqs, integrator_loop(freqs, 1e9, 1e10))
    print("loop: no crossover refused")


def test_bandwidth_of_one_pole():
    freqs = np.logspace(3, 11, 321)
    for corner in (200e6, 400e6):
        response = 1 / (1 + 1j * freqs / corner)
        assert bandwidth(freqs, response) == pytest.approx(corner, rel=5e-3)
    print("closed loop: 200 and 400 MHz corners found")


def test_fit_of_a_known_response():
    freqs = np.logspace(3, 9.3, 200)
    s = 2j * np.pi * freqs
    zero, poles = -2 * np.pi * 8e6, [-2 * np.pi * 7e6, -2 * np.pi * 400e6]
    response = (1 - s / zero) / ((1 - s / poles[0]) * (1 - s / poles[1]))
    zeros, found, error = fit_response(freqs, response, 2, 1)
    assert error < 1e-6
    assert zeros.real == pytest.approx([zero], rel=1e-4)
    assert sorted(found.real, reverse=True) == pytest.approx(poles, rel=1e-4)
    print("fit: 8 MHz doublet and 400 MHz pole recovered")


# Divider

def test_divider_counts_in_both_orders():
    clock = np.arange(0.0, 100e-9, 0.3125e-9)
    assert divider_counts(clock, clock[[2, 10, 18, 26]] + 1e-12) == [8, 8, 8]
    assert divider_counts(clock, clock[[2, 9, 17, 23]] + 1e-12) == [7, 8, 6]
    with pytest.raises(WaveformError):
        divider_counts(clock, clock[[2]])
    with pytest.raises(WaveformError):
        divider_counts(clock[5:], clock[[2, 10]])
    print("divider: counts of 8, then 7, 8, 6, and short inputs refused")


def test_read_an_ac_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  re  im\n 1e3 1.0 0.0\n 1e4 0.9 -0.1\n 1e5 0.5 -0.5\n")
    data = read_wrdata(path, ["re", "im"], axis="frequency")
    assert list(data["frequency"]) == [1e3, 1e4, 1e5]
    with pytest.raises(WaveformError, match="no 'time' column"):
        read_wrdata(path)
    print("read: .ac table read by its frequency column")


def test_fall_rate_of_a_ramp_and_of_an_exponential():
    time = np.linspace(0, 6e-9, 6001)
    ramp = np.where(time < 1e-9, 0.42, np.maximum(0.42 - 16e6 * (time - 1e-9), 0.38))
    assert measure.fall_rate(time, ramp, 1e-9) == pytest.approx(16e6, rel=1e-3)
    tau = 0.2e-9
    exponential = np.where(time < 1e-9, 0.42, 0.38 + 0.04 * np.exp(-(time - 1e-9) / tau))
    expected = 0.6 * 0.04 / (tau * np.log(0.8 / 0.2))
    assert measure.fall_rate(time, exponential, 1e-9) == pytest.approx(expected, rel=1e-2)
    print(f"fall rate: ramp 16 mV/ns, exponential {expected / 1e6:.1f} mV/ns")


def test_fall_rate_refuses_a_rise():
    time = np.linspace(0, 6e-9, 601)
    rise = np.where(time < 1e-9, 0.38, 0.42)
    with pytest.raises(measure.WaveformError, match="does not fall"):
        measure.fall_rate(time, rise, 1e-9)
    print("fall rate: a rising step refused")


def tailed_edges(shift, at=40e-9, tail=1e-3, tau=8e-9, period=400e-12, stop=60e-9):
    """Ring edges with a start tail of tail * exp(-t / tau) on the period and one step at at."""
    grid = np.arange(0.0, stop, 1e-12)
    relative = 1 + tail * np.exp(-grid / tau) + shift * (grid >= at)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(grid) / (period * relative[:-1]))))
    return np.interp(np.arange(1, int(phase[-1])), phase, grid)


def test_step_shift_after_a_settled_tail():
    rising = tailed_edges(-1.5e-3)
    shift, drift = measure.step_shift(rising, 40e-9, 8e-9, 4e-9)
    assert shift == pytest.approx(-1.5e-3, rel=1e-2)
    assert abs(drift) < 0.02 * abs(shift)
    print(f"supply step: {shift * 100:+.4f} % read after the tail, drift {drift * 100:+.5f} %")


def test_step_shift_inside_the_tail_shows_its_drift():
    rising = tailed_edges(-1.5e-3, at=6e-9, stop=20e-9)
    shift, drift = measure.step_shift(rising, 6e-9, 5e-9, 4e-9)
    assert abs(drift) > 0.2 * abs(shift)
    print(f"supply step: inside the tail the drift is {drift / shift * 100:.0f} % of the shift")


def test_step_shift_needs_edges_on_both_sides():
    rising = tailed_edges(-1.5e-3)
    with pytest.raises(WaveformError):
        measure.step_shift(rising, 40e-9, 8e-9, 30e-9)
    with pytest.raises(WaveformError):
        measure.step_shift(rising, 40e-9, -1e-9, 4e-9)
    print("supply step: windows without edges refused")
