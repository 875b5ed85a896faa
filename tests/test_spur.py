"""Reference spur reading tests."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from riolock import blocks, model, spur
from riolock.params import Params
from riolock.spur import SpurError, ripple_tones, spur_dbc, zero_drift

CASES = Path(__file__).resolve().parent / "cases"
FREF = 400e6
PERIOD = 1 / FREF
START = 3e-9


def grid(stop=12e-9, seed=2):
    """Uneven time points, dense near each reference edge as an adaptive step would place them."""
    rng = np.random.default_rng(seed)
    coarse = np.arange(0.0, stop, 20e-12)
    edges = np.concatenate([k * PERIOD + rng.uniform(0, 150e-12, 60) for k in range(int(stop / PERIOD) + 1)])
    points = np.unique(np.concatenate((coarse, edges, [stop])))
    return points[points <= stop]


def ripple(time, amplitude=5e-6, phase_deg=30.0, second=2e-6, drift=1.3e3, level=0.4):
    """A level with a linear drift (V/s) and two reference harmonics, phase taken from START."""
    angle = 2 * np.pi * FREF * (time - START)
    return (level + drift * time + amplitude * np.cos(angle + math.radians(phase_deg))
            + second * np.cos(2 * angle))


def spikes(time, size=3e-4, tau=0.32e-9, rise=20e-12):
    """A pulse at every reference edge that rises in about 20 ps and decays in 0.32 ns, as each
    pump pulse leaves on vctrl."""
    since = np.mod(time, PERIOD)
    return size * (np.exp(-since / tau) - np.exp(-since / rise))


def spike_tone(k, size=3e-4, tau=0.32e-9, rise=20e-12):
    """Complex peak amplitude of harmonic k of spikes(), phase taken from START."""
    omega = 2 * np.pi * k * FREF
    value = 2 / PERIOD * size * sum(sign * (1 - math.exp(-PERIOD / time)) / (1 / time + 1j * omega)
                                    for sign, time in ((1, tau), (-1, rise)))
    return value * np.exp(1j * omega * START)


# Ripple reading

def test_known_tones_under_drift():
    print("reading 5 uV and 2 uV harmonics under a 1.3 mV/us drift")
    time = grid()
    reading = ripple_tones(time, ripple(time), START, 3)
    assert abs(reading["tones"][0]) == pytest.approx(5e-6, rel=0.005)
    assert math.degrees(np.angle(reading["tones"][0])) == pytest.approx(30.0, abs=0.5)
    assert abs(reading["tones"][1]) == pytest.approx(2e-6, rel=0.01)
    assert abs(reading["tones"][2]) < 0.02e-6
    assert reading["slope"] == pytest.approx(1.3e3, rel=0.001)
    assert np.abs(reading["period_tones"] - reading["tones"][0]).max() < 0.02e-6


def test_factor_of_two_and_sign_of_drift():
    print("reading twice the tone, then the drift reversed")
    time = grid()
    single = ripple_tones(time, ripple(time), START, 2)
    double = ripple_tones(time, ripple(time, amplitude=10e-6), START, 2)
    assert abs(double["tones"][0]) / abs(single["tones"][0]) == pytest.approx(2.0, rel=0.005)
    falling = ripple_tones(time, ripple(time, drift=-1.3e3), START, 2)
    assert falling["slope"] == pytest.approx(-1.3e3, rel=0.001)
    assert abs(falling["tones"][0]) == pytest.approx(5e-6, rel=0.005)


def test_sharp_spikes_keep_the_drift_apart():
    print("reading a train of 0.32 ns pulses, rich in harmonics, under a drift")
    time = grid()
    reading = ripple_tones(time, spikes(time) + 2e3 * time, START, 2)
    assert reading["slope"] == pytest.approx(2e3, rel=0.002)
    for k in (1, 2, 3, 4):
        expected = spike_tone(k)
        assert abs(reading["tones"][k - 1] - expected) < 0.003 * abs(expected)


def test_unsettled_periods_differ():
    print("reading a tone that grows across the window")
    time = grid()
    growing = 0.4 + 5e-6 * (1 + (time - START) / PERIOD) * np.cos(2 * np.pi * FREF * time)
    each = ripple_tones(time, growing, START, 2)["period_tones"]
    assert abs(each[1]) - abs(each[0]) == pytest.approx(5e-6, rel=0.05)


@pytest.mark.parametrize("case", ["nan", "backwards", "short", "outside", "one_period", "sparse"])
def test_garbled_waveforms_fail(case):
    print(f"reading a garbled waveform: {case}")
    time = grid()
    signal = ripple(time)
    start, periods = START, 2
    if case == "nan":
        signal[100] = np.nan
    elif case == "backwards":
        time[50], time[51] = time[51], time[50]
    elif case == "short":
        signal = signal[:-1]
    elif case == "outside":
        start = time[-1] - PERIOD
    elif case == "one_period":
        periods = 1
    elif case == "sparse":
        time = np.linspace(0, 12e-9, 10)
        signal = ripple(time)
    with pytest.raises(SpurError):
        ripple_tones(time, signal, start, periods)


# Spur from the ripple

def test_spur_against_hand_values():
    print("spur of 10 uV on a 20 GHz/V ring at 400 MHz: beta 5e-4, -72.04 dBc")
    assert spur_dbc(10e-6, 20e9) == pytest.approx(-72.04, abs=0.01)
    assert spur_dbc(20e-6, 20e9) - spur_dbc(10e-6, 20e9) == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(10e-6, 20e9, harmonic=2) == pytest.approx(-78.06, abs=0.01)
    assert spur_dbc(0.0, 20e9) == -math.inf


@pytest.mark.parametrize("amplitude, gain", [(-1e-6, 20e9), (math.nan, 20e9), (1e-6, 0.0),
                                             (1e-6, -20e9), (1e-6, math.inf)])
def test_spur_refuses_bad_input(amplitude, gain):
    print(f"spur of {amplitude} V on {gain} Hz/V")
    with pytest.raises(SpurError):
        spur_dbc(amplitude, gain)


def test_zero_drift_interpolates():
    print("drift of -1 and +3 mV/us at 0 and 4 ps: still at 1 ps")
    tones = (np.array([40e-6 + 0j, 4e-6]), np.array([-40e-6 + 8e-6j, 0j]))
    lag, share, at = zero_drift((0.0, 4e-12), (-1e3, 3e3), tones)
    assert lag == pytest.approx(1e-12)
    assert share == pytest.approx(0.25)
    assert at[0] == pytest.approx(20e-6 + 2e-6j)
    assert at[1] == pytest.approx(3e-6)


def test_zero_drift_refuses_a_swapped_sign_or_order():
    print("drift falling as the divider edge comes later, then the lags swapped")
    tones = (np.zeros(1), np.zeros(1))
    with pytest.raises(SpurError):
        zero_drift((0.0, 4e-12), (3e3, -1e3), tones)
    with pytest.raises(SpurError):
        zero_drift((4e-12, 0.0), (-1e3, 3e3), tones)


# Lock point

class Rows:
    def __init__(self, rows):
        self.points = {2: rows}


def test_ring_load_follows_the_rows():
    print("ring current 2 mA/V2 (v - 0.2)2 read between rows at 0.30, 0.40, 0.50 V")
    rows = [{"vreg": v, "current": 2e-3 * (v - 0.2) ** 2, "conductance": 4e-3 * (v - 0.2)}
            for v in (0.30, 0.40, 0.50)]
    vreg, current, conductance = spur.ring_load(Rows(rows), 2, 0.37)
    assert vreg == 0.37
    assert current == pytest.approx(2e-3 * 0.17 ** 2, rel=1e-9)
    assert conductance == pytest.approx(4e-3 * 0.17, rel=1e-9)
    with pytest.raises(SpurError):
        spur.ring_load(Rows(rows), 2, 0.55)
    with pytest.raises(SpurError):
        spur.ring_load(Rows(rows), 3, 0.40)


def test_search_band_and_taus():
    print("band search on the stated typical loop, and its deck poles")
    params = Params.from_toml(CASES / "model_typical.toml")
    assert spur.search_band(params, 8) == 4
    assert spur.search_band(params, 7) == 3
    assert spur.search_band(params, 6) == 2
    taus = spur.deck_taus(params)
    assert taus["filter R C2"] == pytest.approx(1e3 * 32e-12 * 320e-15 / 32.32e-12, rel=1e-6)
    assert taus["regulator pole 1"] == pytest.approx(1 / (2 * math.pi * 200e6), rel=1e-6)


def test_deck_delays_the_divider():
    print("deck with the divider 3 ps and 7 ps late")
    deck = spur.spur_deck(0.4, (3e-12, 7e-12), 0.01, 50.0, 8e-9, 10e-12)
    assert "xcase0 vdd enable vctrl0 vreg0 spur_case lag=3.00000e-12" in deck
    assert "xcase1 vdd enable vctrl1 vreg1 spur_case lag=7.00000e-12" in deck
    reference = next(line for line in deck.splitlines() if line.startswith("vref "))
    divider = next(line for line in deck.splitlines() if line.startswith("vdiv "))
    assert "lag" not in reference and "+ lag}" in divider
    assert "v(vctrl0)=0.40000" in deck and "v(xcase1.xfilter.vzero)=0.40000" in deck
    assert "tran 1.0000e-11 8.0000e-09" in deck


def test_settled_periods():
    print("two periods 0.01 uV apart, then 1 uV apart, on a 20 uV fundamental")
    assert spur.settled(np.array([20e-6, 20.01e-6]), 20e-6) == pytest.approx(0.01e-6)
    with pytest.raises(SpurError):
        spur.settled(np.array([20e-6, 21e-6 + 0.1e-6j]), 20e-6)
    with pytest.raises(SpurError):
        spur.settled(np.array([20e-6]), 20e-6)


def test_lock_inputs_from_a_blocks_result():
    print("lock point for 3.2 GHz on the stated typical loop, with tuning rows in band 4")
    params = Params.from_toml(CASES / "model_typical.toml")
    curve = model.Tuning(params)
    tuning = blocks.Tuning(0.7)
    tuning.points[4] = [{"vreg": v, "logf": float(curve.log_frequency(4, v)),
                         "sv": float(curve.sensitivity(4, v)), "current": 2e-3 * (v - 0.2) ** 2,
                         "conductance": 4e-3 * (v - 0.2)} for v in (0.36, 0.40, 0.44)]
    result = {"tuning": tuning, "vreg_at": lambda band, vctrl: vctrl + 3e-3,
              "figures": {"pfd_charge_fc": -0.5, "pfd_gain_up_ua": 50.0, "pfd_gain_dn_ua": 48.0}}
    inputs = spur.lock_inputs(result, params, n=8)
    vctrl = model.lock_vctrl(params, 4, 8)
    assert inputs["band"] == 4
    assert inputs["vctrl"] == pytest.approx(vctrl)
    assert inputs["offset"] == pytest.approx(10e-12)
    sv = model.tuning_sensitivity(params, 4, vctrl + 3e-3)
    assert inputs["kvco_hz_per_v"] == pytest.approx(3.2e9 * sv, rel=0.02)
    vreg, current, conductance = inputs["load"]
    assert vreg == pytest.approx(vctrl + 3e-3)
    assert current == pytest.approx(2e-3 * (vreg - 0.2) ** 2, rel=1e-9)
    assert set(inputs["taus"]) == {"filter R C2", "regulator pole 1"}


# Whole spur read on stand-in decks

def fake_spur_runs(monkeypatch, early=0.0, growth=0.0):
    """Replace the spur deck by a written table: vctrl holds still with the divider 10 ps late,
    30 and 20 uV of fundamental on vreg in the two cases, plus a part that decays with 1.5 ns
    (early, peak V) or grows by growth volts a period."""
    stops = []
    monkeypatch.setattr(spur.blocks, "standins", lambda *args, **kwargs: [(0.01, 50.0)])

    def run_stepped(self, name, deck, step):
        text = deck(step)
        stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
        lags = [float(value) for value in re.findall(r"spur_case lag=(\S+)", text)]
        stops.append(stop)
        time = np.arange(0.0, stop + 1e-15, 5e-12)
        since = time - spur.LEAD
        angle = 2 * np.pi * FREF * since
        columns = [time]
        for lag, amplitude in zip(lags, (30e-6, 20e-6)):
            vctrl = 0.4 + 5e11 * (lag - 10e-12) * time
            tone = amplitude + early * np.exp(-np.clip(since, 0, None) / 1.5e-9) + growth * since / PERIOD
            columns += [vctrl, vctrl + 5e-3 + tone * np.cos(angle)]
        header = "time v(vctrl0) v(vreg0) v(vctrl1) v(vreg1)"
        np.savetxt(self.folder / "spur.txt", np.column_stack(columns), header=header, comments="")
        return ""

    monkeypatch.setattr(spur.blocks.Workspace, "run_stepped", run_stepped)
    return stops


def read_spur(tmp_path, lines):
    return spur.reference_spur(tmp_path, "* tt\n.param vdd=0.7\n", "", 0.4, 10e-12, 20e9,
                               (0.42, 1e-3, 5e-3), {"filter R C2": 0.4e-9}, vdd=0.7, say=lines.append)


def test_settled_spur_reads_once(tmp_path, monkeypatch):
    stops = fake_spur_runs(monkeypatch)
    lines = []
    found = read_spur(tmp_path, lines)
    assert len(stops) == 1 and not found["spur_bounded"]
    assert found["ripple_mv"] * 1e3 == pytest.approx(25.0, rel=0.01)
    assert found["spur_dbc"] == pytest.approx(spur_dbc(25e-6, 20e9), abs=0.1)
    assert found["spur_lag_ps"] == pytest.approx(10.0, abs=0.01)
    print(f"settled spur: {found['spur_dbc']:.1f} dBc from one deck")


def test_spur_that_settles_late_runs_again_later(tmp_path, monkeypatch):
    stops = fake_spur_runs(monkeypatch, early=40e-6)
    lines = []
    found = read_spur(tmp_path, lines)
    assert len(stops) == 2
    assert stops[1] - stops[0] == pytest.approx(spur.LATER_PERIODS[1] * PERIOD)
    assert found["spur_read_ns"] == pytest.approx(3.75 + 10.0)
    assert not found["spur_bounded"]
    assert found["ripple_mv"] * 1e3 == pytest.approx(25.0, rel=0.01)
    assert any("runs again with its read 4 periods later" in line for line in lines)
    print(f"late spur: read at {found['spur_read_ns']:.2f} ns, {found['spur_dbc']:.1f} dBc")


def test_spur_that_never_settles_gives_its_bound(tmp_path, monkeypatch):
    stops = fake_spur_runs(monkeypatch, growth=1e-6)
    lines = []
    found = read_spur(tmp_path, lines)
    assert len(stops) == len(spur.LATER_PERIODS)
    assert found["spur_bounded"]
    assert found["spur_spread_uv"] == pytest.approx(1.0, rel=0.05)

    # The last window runs from 13.5 to 15.5 periods after the first edge, so the fundamental
    # there is 25 uV plus 14.5 uV of growth on average, and the bound adds the 1 uV spread
    measured = 25e-6 + 14.5e-6
    assert found["ripple_mv"] * 1e3 == pytest.approx(measured * 1e6 + 1.0, rel=0.005)
    assert found["spur_dbc"] == pytest.approx(spur_dbc(measured + 1e-6, 20e9), abs=0.05)
    assert found["spur_dbc"] > spur_dbc(measured, 20e9)
    assert any("taken at its bound" in line for line in lines)
    print(f"unsettled spur: {found['spur_dbc']:.1f} dBc at its bound")


def test_bounded_tones_raise_every_harmonic():
    tones = np.array([20e-6 * np.exp(1j), 5e-6, 40e-6])
    bounded = spur.bounded_tones(tones, 1e-6)
    assert bounded == pytest.approx([21e-6, 6e-6, 42e-6])
    with pytest.raises(SpurError):
        spur.bounded_tones(tones, float("nan"))
    with pytest.raises(SpurError):
        spur.bounded_tones(np.array([0.0, 1e-6]), 1e-6)
    print("bounded tones: each harmonic raised by the spread")
