"""Ripple sweep reading tests."""

import csv
import math
from types import SimpleNamespace

import numpy as np
import pytest

from riolock.ripple import (
    RippleError,
    largest,
    parse_options,
    period_tone,
    plan_jobs,
    phased,
    predicted,
    settled,
    voltage_tone,
    write_csv,
)

RING = 1 / 3e9
TONE = 10e6
ORIGIN = 5e-9
START, STOP = 20e-9, 320e-9


def edge_train(depth=1e-3, phase_deg=40.0, tone=TONE, extra=(2e-4, 37e6), drift=0.0, second=0.0,
               jitter=50e-15, stop=400e-9, seed=3):
    """Rising edges of a ring whose period is modulated at the tone, its second harmonic, an
    unrelated tone and a ramp.

    The period of each cycle is taken at its middle: T0 (1 + depth sin(2 pi f (t - ORIGIN) + phase)).
    """
    rng = np.random.default_rng(seed)
    phase = math.radians(phase_deg)
    times = [0.0]
    while times[-1] < stop:
        middle = times[-1] + RING / 2
        shift = depth * math.sin(2 * math.pi * tone * (middle - ORIGIN) + phase)
        shift += extra[0] * math.sin(2 * math.pi * extra[1] * middle + 1.0)
        shift += drift * (middle - START) / (STOP - START)
        shift += second * math.cos(4 * math.pi * tone * (middle - ORIGIN))
        times.append(times[-1] + RING * (1 + shift))
    return np.array(times) + rng.normal(0, jitter, len(times))


def read(edges, tone=TONE, start=START, stop=STOP):
    return period_tone(edges, tone, start, stop, ORIGIN)


# Known answers

def test_known_tone():
    print("reading a 0.1 % period tone at 40 deg beside a 37 MHz tone")
    reading = read(edge_train())
    assert reading.amplitude == pytest.approx(1e-3, rel=0.01)
    assert reading.phase_deg == pytest.approx(40.0, abs=1.0)
    assert reading.mean == pytest.approx(RING, rel=1e-4)
    assert reading.error < 2e-5
    assert abs(reading.drift) < 1e-4


def test_phase_and_sign():
    print("reading a tone that lowers the period as the supply rises")
    reading = read(edge_train(depth=-1e-3, phase_deg=0.0))
    assert reading.amplitude == pytest.approx(1e-3, rel=0.01)
    assert abs(abs(reading.phase_deg) - 180.0) < 1.0


def test_factor_of_two_and_wrong_frequency():
    print("reading twice the depth, then the wrong frequency")
    single = read(edge_train(depth=1e-3))
    double = read(edge_train(depth=2e-3))
    assert double.amplitude / single.amplitude == pytest.approx(2.0, rel=0.01)
    assert read(edge_train(), tone=20e6).amplitude < 5e-5
    assert read(edge_train(tone=20e6)).amplitude < 5e-5


def test_one_period_window():
    print("reading a 1 MHz tone over exactly one of its periods, with a 3 % second harmonic")
    edges = edge_train(depth=5e-4, tone=1e6, stop=1.1e-6, extra=(0.0, 1e6), second=1.5e-5, jitter=0.0)
    reading = period_tone(edges, 1e6, START, START + 1e-6, ORIGIN)
    assert reading.amplitude == pytest.approx(5e-4, rel=0.01)
    assert reading.phase_deg == pytest.approx(40.0, abs=1.0)
    assert reading.second == pytest.approx(1.5e-5, rel=0.05)
    assert abs(reading.drift) < 1e-7


def test_voltage_tone():
    print("reading a 1 % vdd sine under the ring's own supply ripple")
    edges = edge_train(depth=0.0, extra=(0.0, 1e6), jitter=0.0)
    rng = np.random.default_rng(5)
    time = np.unique(np.concatenate((np.linspace(0, 400e-9, 20001), rng.uniform(0, 400e-9, 30000))))
    ring = 0.02 * np.sign(np.sin(2 * np.pi * time / RING))
    vdd = 0.7 * (1 + 0.01 * np.sin(2 * np.pi * TONE * (time - ORIGIN))) + ring
    reading = voltage_tone(time, vdd, edges, TONE, START, STOP, ORIGIN)
    assert reading.amplitude == pytest.approx(0.007, rel=0.005)
    assert reading.mean == pytest.approx(0.7, rel=1e-3)
    assert abs(reading.phase_deg) < 1.0


# Settling

def test_drift_fails_settling():
    print("judging a settled and a drifting run")
    assert settled(read(edge_train()), 0.01)
    drifting = read(edge_train(drift=1e-3))
    assert drifting.drift == pytest.approx(1e-3, rel=0.05)
    assert not settled(drifting, 0.01)


# Bad input

def test_missing_edge_fails():
    print("dropping one edge")
    edges = edge_train()
    with pytest.raises(RippleError, match="differ from the median"):
        read(np.delete(edges, 400))


def test_garbled_edges_fail():
    print("reading NaN, unsorted and repeated edges")
    edges = edge_train()
    broken = edges.copy()
    broken[300] = np.nan
    with pytest.raises(RippleError):
        read(broken)
    with pytest.raises(RippleError):
        read(edges[::-1])
    with pytest.raises(RippleError):
        read(np.insert(edges, 300, edges[300]))


def test_short_input_fails():
    print("reading too short a window, too few edges and a ring that stops")
    edges = edge_train()
    with pytest.raises(RippleError, match="less than one period"):
        read(edges, start=START, stop=START + 60e-9)
    with pytest.raises(RippleError, match="edges in the window"):
        read(np.linspace(START, START + 100e-9, 16), start=START, stop=START + 100e-9)
    with pytest.raises(RippleError, match="cover"):
        read(edges[edges < 200e-9])


# Prediction and summary

def test_predicted_from_rejection():
    print("predicting from a rejection table")
    freqs = 1e3 * 10 ** (np.arange(0, 121) / 20)
    rejection = 0.03 * (1 + 1j * freqs / 1e8)
    row = {"sv": 8.0, "svdd": -0.05}
    exact = (8.0 * 0.03 * math.hypot(1, 0.3) + 0.05) * 0.7
    assert predicted(row, (freqs, rejection), 0.7, 30e6) == pytest.approx(exact, rel=2e-3)
    assert predicted(row, (freqs, rejection), 0.7, 100e6) == pytest.approx(
        (8.0 * 0.03 * math.sqrt(2) + 0.05) * 0.7, rel=1e-9)
    with pytest.raises(RippleError):
        predicted(row, (freqs, rejection), 0.7, 3e9)


def test_phased_prediction():
    print("keeping the phase of each path")
    freqs = 1e3 * 10 ** (np.arange(0, 121) / 20)
    flat = np.full(freqs.size, 0.03 + 0j)
    row = {"sv": 8.0, "svdd": -0.05}
    assert phased(row, (freqs, flat), 0.7, 30e6) == pytest.approx((0.24 - 0.05) * 0.7, rel=1e-9)
    assert predicted(row, (freqs, flat), 0.7, 30e6) == pytest.approx((0.24 + 0.05) * 0.7, rel=1e-9)
    turned = 0.03 * np.exp(1j * np.pi / 2 * freqs / freqs[-1])
    assert phased(row, (freqs, turned), 0.7, 1e9) == pytest.approx(math.hypot(0.24, 0.05) * 0.7, rel=1e-9)


def test_largest_in_both_orders():
    print("picking the largest figure from either order")
    rows = [{"measured": 0.05}, {"error": "stopped"}, {"measured": 0.12}]
    assert largest(rows)["measured"] == 0.12
    assert largest(rows[::-1])["measured"] == 0.12
    with pytest.raises(RippleError):
        largest([{"error": "stopped"}])


def test_csv_marks_failures(tmp_path):
    print("writing a failed and a skipped run")
    outcomes = [{"band": 3, "span": 50, "tone": 100e6, "predicted": 0.1, "measured": 0.08, "second_pct": 1.5},
                {"band": 0, "span": 10, "tone": 10e6, "predicted": 0.2, "error": "not settled"}]
    skipped = [{"band": 7, "span": 90, "tone": 1e6, "predicted": 0.1}]
    path = tmp_path / "ripple.csv"
    write_csv(path, "tt", outcomes, skipped)
    rows = list(csv.DictReader(path.open()))
    assert [row["status"] for row in rows] == ["failed: not settled", "ok", "not run"]
    assert rows[1]["second_harmonic_pct"] == "1.50"
    assert rows[0]["measured_pct_per_pct"] == "" and rows[2]["measured_pct_per_pct"] == ""
    assert float(rows[1]["measured_pct_per_pct"]) == pytest.approx(0.08)


# Options

def test_default_is_whole_sweep():
    print("choosing the default cells, then the 1 MHz tone in band 0 alone")
    cells = parse_options([]).cells
    assert len(cells) == 36
    assert (7, 90, 1e6) in cells and (0, 10, 100e6) in cells
    short = parse_options(["--long-bands", "0"]).cells
    assert len(short) == 30
    assert (0, 50, 1e6) in short and (3, 50, 1e6) not in short


def test_cross_product_options():
    print("choosing bands, spans and tones")
    args = parse_options(["--corner", "ss", "--jobs", "1", "--bands", "3", "7", "--spans", "10",
                          "--tones", "1", "100"])
    assert args.corner == "ss" and args.jobs == 1 and args.folder is None
    assert args.cells == [(3, 10, 1e6), (3, 10, 100e6), (7, 10, 1e6), (7, 10, 100e6)]


def test_points_option():
    print("choosing cells one by one")
    args = parse_options(["--corner", "ff", "--points", "7:10:1", "0:90:100", "7:10:1.0"])
    assert args.cells == [(0, 90, 100e6), (7, 10, 1e6)]


@pytest.mark.parametrize("argv, message", [
    (["--tones", "5"], "tone 5 MHz"),
    (["--bands", "2"], "band 2"),
    (["--spans", "20"], "span 20 %"),
    (["--long-bands", "4"], "band 4"),
    (["--points", "3:10:5"], "not a point of the sweep: 3:10:5"),
    (["--points", "1:10:10"], "not a point of the sweep: 1:10:10"),
    (["--points", "3:40:10"], "not a point of the sweep: 3:40:10"),
    (["--points", "3-10-1"], "is not BAND:SPAN:TONE"),
    (["--points", "3:10"], "is not BAND:SPAN:TONE"),
    (["--points", "3:10:1:2"], "is not BAND:SPAN:TONE"),
    (["--points", "3:10:1", "--bands", "3"], "cannot be combined with --bands"),
    (["--corner", "sf"], "unknown corner 'sf'"),
    (["--jobs", "0"], "--jobs must be 1 or more"),
])
def test_bad_options_fail(argv, message, capsys):
    print(f"rejecting {' '.join(argv)}")
    with pytest.raises(SystemExit) as stop:
        parse_options(argv)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


class FakeTuning:
    """Ring rows that grow with the band, so that band 7 has the worst prediction."""

    def row(self, band, point):
        return {"sv": 8.0 + band, "svdd": -0.05}

    def frequency(self, band, vreg):
        return 1e9 * (1 + band)


def fake_result():
    freqs = 1e3 * 10 ** (np.arange(0, 121) / 20)
    supply = (freqs, 0.03 * (1 + 1j * freqs / 1e8))
    regulator = {(band, index): SimpleNamespace(supply=supply, vctrl=0.4, nodes={"xreg.n1": 0.3}, vreg=0.4)
                 for band in (0, 3, 7) for index in range(3)}
    return {"vdd": 0.7, "points": (0.3, 0.4, 0.5), "tuning": FakeTuning(), "reg_tau": 0.25e-9,
            "regulator": regulator}


def test_plan_worst_first(tmp_path):
    print("planning three cells, worst prediction first, the rest not run")
    cells = [(0, 10, 1e6), (7, 90, 100e6), (3, 50, 10e6)]
    jobs, skipped = plan_jobs(fake_result(), tmp_path, "", "", cells)
    assert [(job["band"], job["span"], job["tone"]) for job in jobs] == [(7, 90, 100e6), (3, 50, 10e6),
                                                                           (0, 10, 1e6)]
    assert len(skipped) == 33
    assert jobs[0]["folder"].name == "sine_b7_90_100mhz"
    assert jobs[2]["window"] == pytest.approx(1e-6)
