"""Loop model tests."""

import math
import time
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from riolock import model
from riolock.params import ParameterError, Params

CASES = Path(__file__).resolve().parent / "cases"
FREF = 400e6
PERIOD = 1 / FREF
VMID = 0.40


def make_params(sv=7.0, icp=40e-6, r=1e3, c1=32e-12, c2=320e-15, poles=(), zeros=(),
                checked=True, **fields):
    """Eight bands 10 % apart with ln f linear in v, so Sv is the same everywhere.

    Band 3 runs at 3.2 GHz at vmid, the lock point for N = 8.
    """
    volts = [0.30, 0.35, 0.40, 0.45, 0.50]
    table = [[3.2e9 * 1.1 ** (band - 3) * math.exp(sv * (v - VMID)) for v in volts]
             for band in range(8)]
    values = dict(fref=FREF, vmid=VMID, vlow=0.32, vhigh=0.48, span_low=0.32, span_high=0.48,
                  tune_vctrl=volts, tune_freq=table, hreg_zeros=list(zeros),
                  hreg_poles=list(poles), icp_vctrl=[0.30, 0.50], icp_up=[icp, icp],
                  icp_dn=[icp, icp], r_ohm=r, c1_f=c1, c2_f=c2)
    values.update(fields)
    params = Params(**values)
    return params.check() if checked else params


def typical():
    return Params.from_toml(CASES / "model_typical.toml")


def positive_root(coefficients):
    roots = np.roots(coefficients)
    real = roots[(np.abs(roots.imag) < 1e-9 * np.abs(roots)) & (roots.real > 0)].real
    assert real.size == 1
    return float(real[0])


# Linear loop

def test_second_order_loop_textbook_crossover():
    sv, icp, r, c1 = 7.0, 40e-6, 1e3, 32e-12
    params = make_params(sv=sv, icp=icp, r=r, c1=c1, c2=0.0, checked=False)
    gain = icp * FREF * sv

    # |L| = K sqrt(1 + w^2 R^2 C1^2) / (w^2 C1) = 1 is a quadratic in w^2
    square = gain ** 2 * r ** 2
    omega = math.sqrt((square + math.sqrt(square ** 2 + 4 * gain ** 2 / c1 ** 2)) / 2)
    fc, margin = model.crossover(params, 3, VMID)
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-9)

    # The half-period delay leaves |L| alone and takes w Tref / 2 of margin
    delay = math.degrees(omega * PERIOD / 2)
    assert margin + delay == pytest.approx(math.degrees(math.atan(omega * r * c1)), abs=1e-6)
    print(f"second-order loop: fc = {fc / 1e6:.3f} MHz, margin {margin:.3f} deg "
          f"with {delay:.3f} deg of delay")


def test_c2_and_regulator_move_the_margin_by_the_formula():
    sv, icp, r, c1, c2 = 7.0, 40e-6, 1e3, 32e-12, 320e-15
    pole = 2 * math.pi * 200e6
    gain = icp * FREF * sv
    total = c1 + c2
    zero_time = r * c1
    pole_time = r * c1 * c2 / total

    # With C2: (C1 + C2)^2 x^2 (1 + x tp^2) = K^2 (1 + x tz^2) in x = w^2
    left = np.polymul([total ** 2, 0, 0], [pole_time ** 2, 1])
    right = np.array([gain ** 2 * zero_time ** 2, gain ** 2])
    omega = math.sqrt(positive_root(np.polysub(left, right)))
    fc, margin = model.crossover(make_params(sv=sv, icp=icp, r=r, c1=c1, c2=c2), 3, VMID)
    expected = math.degrees(math.atan(omega * zero_time) - math.atan(omega * pole_time)
                            - omega * PERIOD / 2)
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    assert margin == pytest.approx(expected, abs=1e-6)
    print(f"with C2: fc = {fc / 1e6:.3f} MHz, margin {margin:.3f} deg")

    # A regulator pole multiplies the left side by (1 + x / wp^2)
    left = np.polymul(left, [1 / pole ** 2, 1])
    omega = math.sqrt(positive_root(np.polysub(left, np.concatenate(([0, 0], right)))))
    fc, margin = model.crossover(make_params(sv=sv, icp=icp, r=r, c1=c1, c2=c2, poles=[-pole]),
                                 3, VMID)
    expected = math.degrees(math.atan(omega * zero_time) - math.atan(omega * pole_time)
                            - omega * PERIOD / 2 - math.atan(omega / pole))
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    assert margin == pytest.approx(expected, abs=1e-6)
    print(f"with a 200 MHz regulator: fc = {fc / 1e6:.3f} MHz, margin {margin:.3f} deg")

    # The plan's estimate fc = Icp R fref Sv / 2 pi holds to a few percent at C1/C2 = 100
    estimate = icp * r * FREF * sv / (2 * math.pi)
    assert fc == pytest.approx(estimate, rel=0.05)


def test_loop_gain_value():
    params = make_params(poles=[-2 * math.pi * 200e6])
    freq = 20e6
    s = 2j * math.pi * freq
    series = 1e3 * 32e-12 * 320e-15 / 32.32e-12
    impedance = (1 + s * 1e3 * 32e-12) / (s * 32.32e-12 * (1 + s * series))
    expected = (40e-6 * impedance * FREF * 7.0 / s / (1 + s / (2 * math.pi * 200e6))
                * np.exp(-s * PERIOD / 2))
    assert model.loop_gain(params, 3, VMID, [freq])[0] == pytest.approx(expected, rel=1e-6)
    print(f"loop gain at 20 MHz: {abs(expected):.4f}")



@pytest.mark.parametrize("side, expected", [("least", 40e-6), ("up", 48e-6), ("dn", 40e-6)])
def test_pump_gain_takes_the_moving_side_scaled(side, expected):
    params = make_params(icp_up=[48e-6, 48e-6], icp_dn=[40e-6, 40e-6], pump_gain_side=side,
                         pump_gain_scale=1.1)
    assert model.pump_gain(params, VMID) == pytest.approx(expected * 1.1)
    print(f"pump gain, {side} side: {model.pump_gain(params, VMID) * 1e6:.1f} uA")


def test_moving_side_follows_the_zero_lag_charge():
    assert model.moving_side(-0.55e-15) == "up"
    assert model.moving_side(0.3e-15) == "dn"
    print("moving side: up for net down charge, dn for net up charge")


def test_parameter_file_without_pump_gain_fields_keeps_the_least_current():
    params = typical()
    assert (params.pump_gain_side, params.pump_gain_scale) == ("least", 1.0)
    up, dn = model.PumpTable(params).currents(params.vmid)
    assert model.pump_gain(params, params.vmid) == min(up, dn)
    print(f"old parameter file: pump gain {model.pump_gain(params, params.vmid) * 1e6:.2f} uA")

@pytest.mark.parametrize("falling", [True, False])
def test_loop_figures_pick_the_extremes(falling):
    params = typical()
    if not falling:
        # Mirror the tuning curves so that Sv rises over the span
        volts = np.asarray(params.tune_vctrl)
        table = np.asarray(params.tune_freq)
        logs = np.log(table)
        mirrored = logs[:, :1] + logs[:, -1:] - logs[:, ::-1]
        params.tune_freq = np.exp(mirrored).tolist()
        params.tune_vctrl = volts.tolist()
    figures = model.loop_figures(params)
    points = figures["points"]
    assert len(points) == 8 * 3
    bandwidths = [point["fc_mhz"] for point in points]
    assert figures["bw_min_mhz"] == min(bandwidths)
    assert figures["bw_max_mhz"] == max(bandwidths)
    assert figures["pm_min_deg"] == min(point["pm_deg"] for point in points)
    lowest = min(points, key=lambda point: point["fc_mhz"])
    assert lowest["vctrl"] == pytest.approx(0.464 if falling else 0.336)
    fc, margin = model.crossover(params, lowest["band"], lowest["vctrl"])
    assert fc / 1e6 == pytest.approx(lowest["fc_mhz"])
    print(f"loop figures, Sv {'falling' if falling else 'rising'}: "
          f"{figures['bw_min_mhz']:.2f} to {figures['bw_max_mhz']:.2f} MHz, "
          f"margin {figures['pm_min_deg']:.2f} deg")


def test_regulator_realisation_matches_its_response():
    params = make_params(zeros=[-2 * math.pi * 900e6],
                         poles=[-2 * math.pi * 150e6 + 2j * math.pi * 120e6,
                                -2 * math.pi * 150e6 - 2j * math.pi * 120e6,
                                -2 * math.pi * 700e6])
    a, b, c, d = model.regulator_state_space(params)
    for freq in (0.0, 10e6, 200e6, 1e9):
        s = 2j * math.pi * freq
        realised = c @ np.linalg.solve(s * np.eye(len(b)) - a, b) + d
        assert realised == pytest.approx(complex(model.regulator_response(params, s)), rel=1e-9)
    print(f"regulator realisation: {len(b)} states match Hreg")


def test_tuning_keeps_each_close_pair_slope():
    """A ring read in pairs 6 mV apart, as the bench reads it: f = a (v - 0.18)^2 / v.

    Sv at a pair's midpoint is its secant, within 1 % of the curve's own slope, where a PCHIP
    through the whole table would blend it with the long secants to the next pair.
    """
    def curve(v):
        return 3e10 * (v - 0.18) ** 2 / v

    def sv(v):
        return 2 / (v - 0.18) - 1 / v

    points = (0.30, 0.40, 0.50)
    volts = [p + d for p in points for d in (-3e-3, 3e-3)]
    table = [[curve(v) * 1.1 ** band for v in volts] for band in range(8)]
    params = make_params(tune_vctrl=volts, tune_freq=table, vlow=0.32, vhigh=0.48,
                         span_low=0.32, span_high=0.48)
    tuning = model.Tuning(params)
    for p in points:
        assert float(tuning.sensitivity(3, p)) == pytest.approx(sv(p), rel=0.01)
    assert model.paired_knots(np.array(volts)) == [0, 2, 4]
    between = np.linspace(volts[0], volts[-1], 400)
    assert np.all(np.diff(tuning.log_frequency(3, between)) > 0)
    print("tuning: Sv at 0.30, 0.40, 0.50 V is "
          + ", ".join(f"{float(tuning.sensitivity(3, p)):.3f}" for p in points)
          + " /V against " + ", ".join(f"{sv(p):.3f}" for p in points))


# Edge-by-edge loop

def test_enable_low_runs_nothing():
    loop = model.Loop(make_params(), vctrl=0.35)
    assert loop.advance(1e-6) == []
    assert loop.vctrl == pytest.approx(0.35, abs=1e-12)
    assert loop.frequency == 0.0
    print("enable low: no events, vctrl held")


def test_divider_counts_n_ring_cycles_after_enable_time():
    params = make_params()
    loop = model.Loop(params, n=7, vctrl=VMID)
    loop.set_controls(10e-9, enable=1, hold=1, band=3, swallow=1)
    events = loop.advance(400e-9)
    rises = np.array([t for t, name, value in events if name == "clk_div" and value == 1])
    falls = np.array([t for t, name, value in events if name == "clk_div" and value == 0])
    ring_period = 1 / 3.2e9
    assert rises[0] == pytest.approx(10e-9 + params.enable_time + 7 * ring_period, abs=1e-15)
    assert np.diff(rises) == pytest.approx(7 * ring_period, abs=1e-15)
    assert falls[:len(rises)] - rises[:len(falls)] == pytest.approx(3.5 * ring_period, abs=1e-15)
    print(f"divider: {len(rises)} edges every {np.diff(rises).mean() * 1e12:.2f} ps at N = 7")


def test_new_divide_ratio_waits_for_the_next_divider_edge():
    loop = model.Loop(make_params(), n=8, vctrl=VMID)
    loop.set_controls(0.0, enable=1, hold=1, band=3, swallow=2)
    loop.advance(300e-9)
    loop.set_controls(300e-9, enable=1, hold=1, band=3, swallow=0)
    loop.advance(320e-9)
    rises = np.array(loop.divider_edges)
    periods = np.diff(rises) * 3.2e9
    changed = np.nonzero(rises > 300e-9)[0][0]
    assert periods[:changed] == pytest.approx(8.0, abs=1e-6)
    assert periods[changed:] == pytest.approx(6.0, abs=1e-6)
    print(f"swallow 2 to 0: N = 8 until the edge at {rises[changed] * 1e9:.3f} ns, then 6")


def test_hold_relaxes_to_vmid_and_flags_follow():
    params = make_params()
    loop = model.Loop(params, vctrl=0.0)
    loop.set_controls(0.0, enable=1, hold=1, band=3, swallow=2)
    start = params.enable_time
    events = loop.advance(start + params.hold_tau)
    assert loop.vctrl == pytest.approx(VMID * (1 - math.exp(-1)), rel=1e-6)
    events += loop.advance(start + 4 * params.hold_tau)

    # Check that below is asserted at start-up and released as vctrl passes vlow
    flags = [(t, value) for t, name, value in events if name == "below"]
    crossing = start - params.hold_tau * math.log(1 - params.vlow / VMID)
    assert flags[0] == (pytest.approx(start, abs=1e-15), 1)
    assert flags[1][1] == 0
    assert flags[1][0] == pytest.approx(crossing, abs=0.1e-12)
    assert not [name for _, name, _ in events if name == "above"]
    print(f"hold: vctrl {VMID * (1 - math.exp(-1)):.4f} V after hold_tau, below released at "
          f"{flags[1][0] * 1e9:.3f} ns")


@pytest.mark.parametrize("shift", [80e-12, -80e-12])
def test_wide_follows_the_pulse_difference(shift):
    params = make_params()
    loop = model.Loop.in_lock(params, 3, 8)
    loop.advance(20 * PERIOD + PERIOD / 2)
    first = len(loop.reference_edges)
    loop.set_reference(21 * PERIOD + shift, PERIOD)
    events = loop.advance(60.5 * PERIOD)
    edges = np.array(loop.reference_edges[first:])
    errors = model.phase_errors(edges, loop.divider_edges)
    wide = [(t, value) for t, name, value in events if name == "wide"]
    assert len(wide) == len(edges)
    differences = np.abs(errors)
    delay = max(params.pfd_reset, params.wide_threshold) + 25e-12
    for edge, difference, (when, value) in zip(edges, differences, wide):
        assert when == pytest.approx(edge + delay, abs=1e-18)
        if abs(difference - params.wide_threshold) > 0.1e-12:
            assert value == int(difference > params.wide_threshold)
    assert wide[0][1] == 1 and wide[-1][1] == 0
    count = sum(value for _, value in wide)
    print(f"wide: {count} wide pulses after a {shift * 1e12:+.0f} ps shift")


def discrete_phase_step(params, size, cycles):
    """Phase error of the sampled linear loop: charge Icp e at each reference edge."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    icp = params.icp_up[0]
    sv = math.log(params.tune_freq[3][1] / params.tune_freq[3][0]) / (
        params.tune_vctrl[1] - params.tune_vctrl[0])

    # Response of the ring's time shift per unit charge, Z Hreg / s, in nanoseconds
    scale = 1e9
    numerator = np.array([r * c1 * scale, 1.0])
    denominator = np.polymul([(c1 + c2) * scale ** 2, 0, 0], [r * c1 * c2 / (c1 + c2) * scale, 1.0])
    for pole in params.hreg_poles:
        denominator = np.polymul(denominator, [-scale / pole.real, 1.0])
    _, response = signal.impulse((numerator, denominator), T=np.arange(cycles + 1) * PERIOD * scale)
    response = response * scale

    errors = np.zeros(cycles)
    for k in range(cycles):
        shift = -sv * icp * sum(errors[j] * response[k - j] for j in range(k))
        errors[k] = shift - size
    return errors


def test_small_phase_step_matches_the_sampled_linear_loop():
    params = make_params(poles=[-2 * math.pi * 300e6])
    size = 2e-12
    times, errors = model.step_response(params, 3, 8, "phase", size, 120)
    expected = discrete_phase_step(params, size, 120)
    assert times[0] == pytest.approx(PERIOD + size)
    assert np.diff(times) == pytest.approx(PERIOD)
    worst = np.abs(errors - expected).max() / size
    assert worst < 0.005
    overshoot = errors.max() / size
    assert overshoot == pytest.approx(expected.max() / size, abs=0.005)
    print(f"small phase step: model within {100 * worst:.3f} % of the step of the sampled linear "
          f"loop, overshoot {100 * overshoot:.2f} %")


def test_regulator_fall_rate_limits_vreg_and_slows_the_pull_in():
    """A 200 ps phase step pulls vctrl down by tens of mV for a few hundred ps. With a fall
    rate of 5 mV/ns, vreg never falls faster, and the first correction comes out smaller."""
    free = make_params()
    slewed = make_params(reg_fall_rate=5e6)
    loop = model.Loop.in_lock(slewed, 3, 8)
    loop.advance(50 * PERIOD)
    loop.set_reference(51 * PERIOD + 200e-12, PERIOD)
    times = 50 * PERIOD + np.arange(1, 801) * 5e-12
    vreg = []
    for t in times:
        loop.advance(t)
        vreg.append(loop.vreg)
    rates = np.diff(vreg) / 5e-12
    assert rates.min() >= -5e6 * (1 + 1e-6)
    assert rates.min() <= -0.99 * 5e6
    _, limited = model.step_response(slewed, 3, 8, "phase", 200e-12, 4)
    _, linear = model.step_response(free, 3, 8, "phase", 200e-12, 4)
    assert (limited[1] - limited[0]) < 0.9 * (linear[1] - linear[0])
    print(f"fall rate: steepest fall {-rates.min() / 1e6:.2f} mV/ns; first correction "
          f"{(limited[1] - limited[0]) * 1e12:.1f} ps against {(linear[1] - linear[0]) * 1e12:.1f} ps")


def test_frequency_step_settles_to_zero_phase_error():
    params = make_params(poles=[-2 * math.pi * 300e6])
    times, errors = model.step_response(params, 3, 8, "freq", 0.005, 300)
    assert times[0] == pytest.approx(PERIOD / 1.005)
    assert errors.max() > 20e-12
    assert np.abs(errors[-20:]).max() < 0.01e-12
    print(f"frequency step: peak {errors.max() * 1e12:.2f} ps, last "
          f"{errors[-1] * 1e15:.3f} fs")


def test_mismatched_pump_locks_at_its_static_offset():
    params = make_params(icp_up=[44e-6, 44e-6])
    times, errors = model.step_response(params, 3, 8, "phase", 5e-12, 200)
    offset = -params.pfd_reset * (44 / 40 - 1)
    assert errors[-1] == pytest.approx(offset, abs=0.05e-12)
    print(f"pump 10 % high: locks {errors[-1] * 1e12:.3f} ps early")


@pytest.mark.parametrize("skew, up", [(8e-12, 40e-6), (-6e-12, 40e-6), (8e-12, 44e-6), (-6e-12, 36e-6)])
def test_skewed_pulses_lock_at_their_static_offset(skew, up):
    params = make_params(icp_up=[up, up], pfd_skew=skew)
    times, errors = model.step_response(params, 3, 8, "phase", 5e-12, 200)

    # Each pulse lasts the reset delay beyond the lag, the dn pulse skew longer
    reset, dn = params.pfd_reset, 40e-6
    excess = dn * (reset + max(skew, 0)) - up * (reset + max(-skew, 0))
    offset = excess / up if excess >= 0 else excess / dn
    assert errors[-1] == pytest.approx(offset, abs=0.05e-12)
    assert model.static_offset(params, VMID) == pytest.approx(offset, rel=1e-12)
    print(f"skew {skew * 1e12:+.0f} ps, up {up * 1e6:.0f} uA: locks at {errors[-1] * 1e12:+.3f} ps")


@pytest.mark.parametrize("offset, up, dn", [(13e-12, 55e-6, 54e-6), (-4e-12, 55e-6, 54e-6),
                                            (2e-12, 50e-6, 56e-6), (-2e-12, 56e-6, 50e-6)])
def test_pfd_skew_reproduces_the_measured_offset(offset, up, dn):
    skew = model.pfd_skew(40e-12, up, dn, offset)
    params = make_params(icp_up=[up, up], icp_dn=[dn, dn], pfd_reset=40e-12, pfd_skew=skew)
    assert model.static_offset(params, VMID) == pytest.approx(offset, abs=1e-18)
    assert skew * offset > 0 or abs(offset) < 40e-12 * abs(dn / up - 1)
    print(f"offset {offset * 1e12:+.1f} ps at {up * 1e6:.0f}/{dn * 1e6:.0f} uA: skew {skew * 1e12:+.3f} ps")


def test_pfd_skew_refuses_missing_currents_and_long_skews():
    with pytest.raises(ParameterError):
        model.pfd_skew(40e-12, 0.0, 50e-6, 5e-12)
    with pytest.raises(ParameterError):
        make_params(pfd_reset=40e-12, pfd_skew=45e-12)
    with pytest.raises(ParameterError):
        make_params(pfd_skew=float("nan"))
    print("pfd skew: zero current, a skew past the reset delay and nan refused")


def test_unreachable_target_rails_and_flags():
    params = typical()
    loop = model.Loop(params, n=8, vctrl=VMID)
    loop.set_controls(0.0, enable=1, hold=0, band=0, swallow=2)
    events = loop.advance(2e-6)
    assert params.vdd - 0.01 < loop.vctrl < params.vdd + 0.01
    assert loop.frequency == pytest.approx(params.tune_freq[0][-1], rel=1e-9)
    above = [(t, value) for t, name, value in events if name == "above"]
    assert above and above[-1][1] == 1
    late = [value for t, name, value in events if name == "wide" and t > 1.5e-6]
    assert sum(late) > 10
    loop.set_controls(loop.time, enable=0, hold=0, band=0, swallow=2)
    final = loop.advance(2.1e-6)
    assert ("above", 0) in [(name, value) for _, name, value in final]
    assert loop.frequency == 0.0
    print(f"band 0 for 3.2 GHz: vctrl rails at {loop.vctrl:.3f} V with above asserted, "
          f"{sum(late)} wide pulses in the last 0.5 us")


def test_cold_start_locks_within_budget():
    params = typical()
    start = time.process_time()
    loop = model.Loop(params, n=8)
    loop.set_controls(0.0, enable=1, hold=1, band=3, swallow=2)
    events = []
    for k in range(1, 1201):
        if k == 300:
            loop.set_controls(loop.time, enable=1, hold=0, band=3, swallow=2)
        events += loop.advance(k * PERIOD)
    cpu = time.process_time() - start
    assert [t for t, _, _ in events] == sorted(t for t, _, _ in events)
    errors = model.phase_errors(loop.reference_edges[-20:-1], loop.divider_edges)
    assert np.abs(errors).max() < 0.1e-12
    assert loop.frequency == pytest.approx(8 * FREF, rel=1e-6)
    assert cpu < 10
    print(f"cold start: 3 us in {cpu:.2f} s of CPU, vctrl {loop.vctrl:.4f} V")


def test_step_response_cpu():
    start = time.process_time()
    model.step_response(typical(), 3, 8, "phase", 200e-12, 200)
    cpu = time.process_time() - start
    assert cpu < 5
    print(f"step response: 200 cycles in {cpu:.2f} s of CPU")


def test_time_only_moves_forward():
    loop = model.Loop(make_params())
    loop.set_controls(0.0, enable=1, hold=1, band=3, swallow=2)
    first = loop.advance(300e-9)
    second = loop.advance(310e-9)
    assert all(t <= 300e-9 for t, _, _ in first)
    assert all(300e-9 < t <= 310e-9 for t, _, _ in second)
    with pytest.raises(ValueError, match="before"):
        loop.advance(305e-9)
    with pytest.raises(ValueError, match="before"):
        loop.set_controls(305e-9, enable=1, hold=0, band=3, swallow=2)
    with pytest.raises(ValueError, match="band"):
        loop.set_controls(310e-9, enable=1, hold=0, band=8, swallow=2)
    print("advance: windows do not overlap, and time never moves back")


# Parameter errors

def broken(name):
    params = make_params()
    if name == "dead band":
        params.tune_freq[5] = [0.0] * 5
    elif name == "negative gain":
        params.tune_freq[2] = params.tune_freq[2][::-1]
    elif name == "negative current":
        params.icp_dn = [-40e-6, -40e-6]
    elif name == "empty table":
        params.tune_vctrl = []
    elif name == "unpaired pole":
        params.hreg_poles = [-1e9 + 1e9j]
    elif name == "pump volts":
        params.icp_vctrl = [0.5, 0.3]
    elif name == "pump side":
        params.pump_gain_side = "both"
    elif name == "pump scale":
        params.pump_gain_scale = 0.0
    elif name == "narrow table":
        params.tune_vctrl = [0.35, 0.40, 0.45, 0.50, 0.55]
    return params


ERRORS = {
    "dead band": "band \\[5\\] does not oscillate",
    "negative gain": "band 2 has a tuning gain",
    "negative current": "icp_dn",
    "empty table": "tune_vctrl",
    "unpaired pole": "hreg_poles",
    "pump volts": "icp_vctrl",
    "pump side": "pump_gain_side 'both'",
    "pump scale": "pump_gain_scale",
}


@pytest.mark.parametrize("case", sorted(ERRORS))
def test_bad_parameters_stop_the_model(case):
    with pytest.raises(ParameterError, match=ERRORS[case]):
        model.Loop(broken(case))
    with pytest.raises(ParameterError, match=ERRORS[case]):
        model.loop_figures(broken(case))
    print(f"{case}: stopped with the parameter named")


def test_span_outside_the_tuning_table_stops_the_figures():
    with pytest.raises(ParameterError, match="tune_vctrl .* does not cover vctrl = 0.3360"):
        model.loop_figures(broken("narrow table"))
    print("narrow tuning table: stopped")


def test_unreachable_target_stops_the_step_response():
    with pytest.raises(ParameterError, match="band 0 .* cannot reach 3.200 GHz"):
        model.step_response(make_params(sv=1.0), 0, 8, "phase", 1e-12, 10)
    print("unreachable target: stopped")


# Agreement figure

def reference_trajectory(step=200e-12, cycles=60):
    """A damped phase-step response that crosses zero exactly on edge 8."""
    times = np.arange(1, cycles + 1) * PERIOD
    phase = math.pi * (times - PERIOD) / (14 * PERIOD)
    errors = -step * np.exp(-times / (12 * PERIOD)) * np.cos(phase)
    return times, errors


def test_identical_trajectories_agree():
    times, errors = reference_trajectory()
    assert model.trajectory_error(times, errors, errors, 200e-12) == 0.0
    print("identical trajectories: 0 %")


def test_late_offset_gives_its_share():
    times, errors = reference_trajectory()
    model_errors = errors.copy()
    model_errors[-10:] += 0.03 * 200e-12
    terms = model.trajectory_terms(times, model_errors, errors, 200e-12)
    assert terms["difference_pct"] == pytest.approx(3.0)
    assert terms["overshoot_pct"] == 0.0
    assert terms["crossing_pct"] == 0.0
    assert model.trajectory_error(times, model_errors, errors, 200e-12) == pytest.approx(3.0)
    print("late offset of 3 % of the step: 3 %")


@pytest.mark.parametrize("gain", [1.1, 0.9])
def test_scaled_overshoot_in_both_directions(gain):
    times, errors = reference_trajectory()
    model_errors = np.where(errors > 0, gain * errors, errors)
    terms = model.trajectory_terms(times, model_errors, errors, 200e-12)
    assert terms["overshoot_pct"] == pytest.approx(10.0)
    assert terms["crossing_pct"] == pytest.approx(0.0, abs=1e-9)
    assert model.trajectory_error(times, model_errors, errors, 200e-12) == pytest.approx(10.0)
    print(f"overshoot scaled by {gain}: 10 %")


def test_late_crossing_is_measured_from_the_step():
    times, errors = reference_trajectory()
    late = np.concatenate(([errors[0]], errors[:-1]))
    terms = model.trajectory_terms(times, late, errors, 200e-12)
    assert terms["crossing_pct"] == pytest.approx(100 / 8)
    print(f"crossing one edge late of eight: {terms['crossing_pct']:.1f} %")


def test_swapped_sign_is_caught():
    times, errors = reference_trajectory()
    assert model.trajectory_error(times, -errors, errors, 200e-12) > 150
    print("swapped sign: caught")


def test_mismatched_lengths_raise():
    times, errors = reference_trajectory()
    with pytest.raises(ValueError, match="lengths differ"):
        model.trajectory_error(times, errors[:-1], errors, 200e-12)
    with pytest.raises(ValueError, match="measured from the step"):
        model.trajectory_error(times + 1e-6, errors, errors, 200e-12)
    print("mismatched or absolute times: raised")


def test_transistor_run_that_never_crosses_raises():
    times, errors = reference_trajectory()
    creeping = -200e-12 * np.exp(-times / (10 * PERIOD))
    with pytest.raises(ValueError, match="transistor trajectory never crosses zero"):
        model.trajectory_error(times, errors, creeping, 200e-12)
    print("transistor run that never crosses zero: raised")


def test_window_that_ends_before_settling_raises():
    times, errors = reference_trajectory(cycles=20)
    with pytest.raises(ValueError, match="transistor trajectory still moves"):
        model.trajectory_error(times, errors, errors, 200e-12)
    print("window ending at edge 20: raised as unsettled")


def test_frequency_step_without_overshoot_compares_the_whole_trajectory():
    times = np.arange(1, 101) * PERIOD
    rate = 1 / (8 * PERIOD)
    tran = 40e-12 * rate * times * np.exp(1 - rate * times)
    model_errors = 1.02 * tran
    terms = model.trajectory_terms(times, model_errors, tran, tran.max())
    assert terms["crossing_pct"] is None
    assert terms["difference_pct"] == pytest.approx(2.0)
    assert terms["overshoot_pct"] == 0.0
    print("critically damped frequency step: crossing term not taken, 2 %")
