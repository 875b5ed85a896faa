"""Jitter and noise measurement tests."""

import math
import sys

import numpy as np
import pytest

from riolock import blocks, jitter, noise
from riolock.blocks import Workspace
from riolock.params import Params

FREF = 400e6
VMID = 0.40
KELVIN = 298.15
BOLTZMANN = 1.380649e-23


def make_params(sv=7.0, icp=40e-6, up=None, down=None, poles=(), **fields):
    """Eight bands 10 % apart with ln f linear in v; band 3 runs at 3.2 GHz at vmid."""
    volts = [0.30, 0.35, 0.40, 0.45, 0.50]
    table = [[3.2e9 * 1.1 ** (band - 3) * math.exp(sv * (v - VMID)) for v in volts] for band in range(8)]
    values = dict(fref=FREF, vmid=VMID, vlow=0.32, vhigh=0.48, span_low=0.32, span_high=0.48,
                  tune_vctrl=volts, tune_freq=table, hreg_poles=list(poles), icp_vctrl=[0.30, 0.50],
                  icp_up=[up or icp] * 2, icp_dn=[down or icp] * 2, r_ohm=1e3, c1_f=32e-12, c2_f=320e-15,
                  pfd_reset=40e-12)
    values.update(fields)
    return Params(**values).check()


# Edge trains

def clean_train(count=20000, period=312.5e-12):
    return 1e-9 + period * np.arange(count)


def test_absolute_and_period_jitter_of_a_known_train():
    rng = np.random.default_rng(7)
    added = 1e-12
    edges = clean_train() + rng.normal(0, added, 20000)
    assert jitter.absolute_jitter(edges) == pytest.approx(added, rel=0.03)
    assert jitter.period_jitter(edges) == pytest.approx(math.sqrt(2) * added, rel=0.03)
    print("jitter: 1 ps of edge noise reads 1 ps absolute and 1.41 ps period jitter")


def test_clean_train_has_no_jitter_at_any_frequency():
    for period in (312.5e-12, 416.7e-12):
        edges = clean_train(period=period)
        assert jitter.absolute_jitter(edges) < 1e-18
        assert jitter.period_jitter(edges) < 1e-18


def test_period_jitter_of_a_wandering_train():
    rng = np.random.default_rng(11)
    step = 0.5e-12
    edges = 1e-9 + np.cumsum(312.5e-12 + rng.normal(0, step, 20000))
    assert jitter.period_jitter(edges) == pytest.approx(step, rel=0.03)
    assert jitter.absolute_jitter(edges) > 10 * step
    print("jitter: a wandering train reads its period jitter, and far more absolute jitter")


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 2e-9, 2e-9, 3e-9],
                                   [1e-9, 3e-9, 2e-9, 4e-9], [1e-9, float("nan"), 3e-9, 4e-9]])
def test_garbled_edge_train_fails(edges):
    for measure in (jitter.absolute_jitter, jitter.period_jitter):
        with pytest.raises(jitter.JitterError):
            measure(edges)


# Phase noise integral

def test_integral_of_a_flat_spectrum():
    freqs = jitter.frequency_grid()
    level = 1e-12
    expected = level * (200e6 - 100e3)
    assert jitter.integrated_phase(freqs, np.full(freqs.size, level)) == pytest.approx(expected, rel=1e-4)

    # Jitter of that spectrum on a 3.2 GHz carrier
    seconds = math.sqrt(expected) / (2 * math.pi * 3.2e9)
    assert jitter.rms_jitter(freqs, np.full(freqs.size, level), 3.2e9) == pytest.approx(seconds, rel=1e-4)
    print(f"jitter: -123 dBc/Hz flat over the band is {seconds * 1e12:.3f} ps at 3.2 GHz")


def test_integral_of_a_falling_spectrum():
    # S = K / f^2 integrates to K (1 / 100 kHz - 1 / 200 MHz)
    freqs = jitter.frequency_grid()
    scale = 1e3
    expected = scale * (1 / 100e3 - 1 / 200e6)
    assert jitter.integrated_phase(freqs, scale / freqs ** 2) == pytest.approx(expected, rel=1e-3)


def test_integral_takes_only_the_band_of_a_wider_spectrum():
    freqs = np.logspace(3, 10, 701)
    scale = 1e3
    expected = scale * (1 / 100e3 - 1 / 200e6)
    assert jitter.integrated_phase(freqs, scale / freqs ** 2) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("garble", ["short", "narrow", "nan", "negative", "backwards", "length"])
def test_garbled_spectrum_fails(garble):
    freqs = jitter.frequency_grid()
    psd = np.full(freqs.size, 1e-12)
    if garble == "short":
        freqs, psd = freqs[:1], psd[:1]
    elif garble == "narrow":
        freqs, psd = freqs[10:], psd[10:]
    elif garble == "nan":
        psd[5] = np.nan
    elif garble == "negative":
        psd[5] = -1e-12
    elif garble == "backwards":
        freqs = freqs.copy()
        freqs[[5, 6]] = freqs[[6, 5]]
    elif garble == "length":
        psd = psd[:-1]
    with pytest.raises(jitter.JitterError):
        jitter.integrated_phase(freqs, psd)


# Loop shaping

def hand_loop(f, icp, sv, r=1e3, c1=32e-12, c2=320e-15):
    s = 2j * math.pi * f
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp / (2 * math.pi) * impedance * 2 * math.pi * FREF * sv / s * np.exp(-s / (2 * FREF))


def test_transfers_against_hand_values():
    params = make_params()
    point = jitter.LockPoint(8, 3, VMID, 3.2e9)
    f = 10e6
    loop = hand_loop(f, 40e-6, 7.0)
    h = jitter.transfers(params, point, np.array([f]))
    assert h["vco"][0] == pytest.approx(1 / (1 + loop), rel=1e-9)
    assert h["reference"][0] == pytest.approx(8 * loop / (1 + loop), rel=1e-9)
    assert h["pump"][0] == pytest.approx(8 * 2 * math.pi / 40e-6 * loop / (1 + loop), rel=1e-9)
    assert h["control"][0] == pytest.approx(3.2e9 * 7.0 / (1j * f) / (1 + loop), rel=1e-9)

    # Inside the loop the reference is multiplied by N and the pump is read through 2 pi / Icp
    low = jitter.transfers(params, point, np.array([100e3]))
    assert abs(low["reference"][0]) == pytest.approx(8, rel=0.01)
    assert abs(low["pump"][0]) == pytest.approx(8 * 2 * math.pi / 40e-6, rel=0.01)
    assert abs(low["vco"][0]) < 0.01
    print(f"jitter: at 10 MHz |1/(1+L)| = {abs(1 / (1 + loop)):.3f}, "
          f"|N L/(1+L)| = {abs(8 * loop / (1 + loop)):.3f}")


def test_sources_reach_the_output_through_their_own_transfers():
    params = make_params()
    point = jitter.LockPoint(8, 3, VMID, 3.2e9)
    f = np.array([10e6])
    loop = hand_loop(f[0], 40e-6, 7.0)
    flat = lambda level: (lambda freqs: np.full(np.shape(freqs), level))
    sources = jitter.Sources(ring=flat(1e-13), vreg=flat(2e-17), kvreg=20e9, pump=flat(3e-24),
                             vctrl=flat(4e-17), edges={"divider": 5e-15})
    parts = jitter.phase_noise(params, point, sources, f)
    vco = abs(1 / (1 + loop)) ** 2
    closed = abs(loop / (1 + loop)) ** 2
    assert parts["ring"][0] == pytest.approx(1e-13 * vco, rel=1e-9)
    assert parts["regulator"][0] == pytest.approx(2e-17 * (20e9 / 10e6) ** 2 * vco, rel=1e-9)
    assert parts["pump"][0] == pytest.approx(3e-24 * (8 * 2 * math.pi / 40e-6) ** 2 * closed, rel=1e-9)
    assert parts["resistor"][0] == pytest.approx(4e-17 * (3.2e9 * 7.0 / 10e6) ** 2 * vco, rel=1e-9)
    assert parts["divider"][0] == pytest.approx(5e-15 * 64 * closed, rel=1e-9)


def test_lock_points_inside_the_window():
    params = make_params()
    points = jitter.lock_points(params)
    for point in points:
        expected = VMID + math.log(point.n * FREF / (3.2e9 * 1.1 ** (point.band - 3))) / 7.0
        assert point.vctrl == pytest.approx(expected, abs=1e-9)
        assert point.f0 == point.n * FREF
    assert sorted(p.band for p in points if p.n == 8) == list(range(8))
    assert sorted(p.band for p in points if p.n == 6) == [0, 1, 2, 3, 4, 5]


def test_no_band_in_the_window_fails():
    params = make_params(vlow=0.49, vhigh=0.495, span_high=0.5, vmid=0.492, span_low=0.3)
    with pytest.raises(jitter.JitterError):
        jitter.lock_points(params)


@pytest.mark.parametrize("up, down", [(44e-6, 40e-6), (40e-6, 44e-6)])
def test_pump_duty_with_a_mismatch_either_way(up, down):
    assert jitter.pump_duty(make_params(), VMID) == pytest.approx(40e-12 * FREF, rel=1e-9)
    assert jitter.pump_duty(make_params(up=up, down=down), VMID) == pytest.approx(44e-12 * FREF, rel=1e-6)


def flat_estimate(level, n=8):
    freqs = jitter.frequency_grid()
    return jitter.Estimate(jitter.LockPoint(n, 3, VMID, n * FREF), freqs, {"ring": np.full(freqs.size, level)})


def test_worst_in_both_orders():
    small, large = flat_estimate(1e-13), flat_estimate(4e-13)
    assert jitter.worst([small, large]) is large
    assert jitter.worst([large, small]) is large
    assert large.jitter == pytest.approx(2 * small.jitter, rel=1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.worst([])


# Ring noise between its measured points

class StandInRing:
    """A ring whose timing noise S_phi / f0^2 is a known constant over 1 / f^2."""

    def __init__(self, frequency, timing):
        self.frequency = frequency
        self.timing = timing

    def parts(self, offsets):
        offsets = np.asarray(offsets, dtype=float)
        return {"white": self.timing * self.frequency ** 2 / offsets ** 2}

    def phase_psd(self, offsets):
        return self.parts(offsets)["white"]


def test_ring_noise_between_and_beyond_its_points():
    slow, fast = StandInRing(2.4e9, 1e-3), StandInRing(3.2e9, 3e-3)
    offsets = np.array([1e6])
    for rings in ([slow, fast], [fast, slow]):
        between = jitter.ring_phase_noise(rings, 2.8e9)(offsets)[0]
        assert between == pytest.approx(2e-3 * 2.8e9 ** 2 / 1e12, rel=1e-9)
        below = jitter.ring_phase_noise(rings, 2.0e9)(offsets)[0]
        assert below == pytest.approx(1e-3 * 2.0e9 ** 2 / 1e12, rel=1e-9)
        above = jitter.ring_phase_noise(rings, 3.4e9, "white")(offsets)[0]
        assert above == pytest.approx(3e-3 * 3.4e9 ** 2 / 1e12, rel=1e-9)


def test_garbled_ring_noise_fails():
    broken = StandInRing(2.4e9, float("nan"))
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise([broken], 2.4e9)(np.array([1e6]))
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise([], 2.4e9)


# Edge floors and paths

def test_edge_floor_of_a_known_edge_error():
    # 1 ps on each 400 MHz edge is 2.51 mrad, spread over 0 to 200 MHz
    floor = noise.edge_floor(1e-12, FREF)
    assert floor == pytest.approx((2 * math.pi * FREF * 1e-12) ** 2 / 200e6, rel=1e-12)
    assert floor * FREF / 2 == pytest.approx((2 * math.pi * FREF * 1e-12) ** 2, rel=1e-12)


CHAIN = """.subckt inv a y vdd vss
np y a vdd vdd pmos_lvt l=20n nfin=2
nn y a vss vss nmos_lvt l=20n nfin=2
cw y vss {c_wire}
.ends
"""


def chain_waves(gap=10e-12):
    time = np.linspace(0, 200e-12, 2001)

    def edge(at, rising):
        wave = 0.7 / (1 + np.exp(-(time - at) / 2e-12))
        return wave if rising else 0.7 - wave

    return {"time": time, "in": edge(50e-12, True), "mid": edge(50e-12 + gap, False),
            "out": edge(50e-12 + 2 * gap, True)}


def test_trace_of_an_inverter_chain():
    elements = noise.flatten(noise.subcircuits(CHAIN), ["x1 in mid vdd 0 inv", "x2 mid out vdd 0 inv"])
    assert [e.name for e in elements][:2] == ["x1.np", "x1.nn"]
    assert elements[0].nodes == ["mid", "in", "vdd", "vdd"]
    groups = noise.Groups(elements)
    waves = chain_waves()
    stages = noise.trace(groups, waves, "out", 70e-12, ("in",), 0.7)
    assert [(stage.node, stage.trigger) for stage in stages] == [("out", "mid"), ("mid", "in")]
    assert stages[1].time == pytest.approx(60e-12, abs=0.2e-12)

    # The slope of a logistic edge of 2 ps at mid-swing is 0.7 / (4 * 2 ps)
    slope = noise.edge_slope(waves["time"], waves["out"], 70e-12, 0.35, 0.05)
    assert slope == pytest.approx(0.7 / 8e-12, rel=0.02)
    print("edges: the chain traces out <- mid <- in")


def test_trace_without_a_preceding_edge_fails():
    elements = noise.flatten(noise.subcircuits(CHAIN), ["x1 in mid vdd 0 inv", "x2 mid out vdd 0 inv"])
    waves = chain_waves(gap=-10e-12)
    with pytest.raises(noise.NoiseError):
        noise.trace(noise.Groups(elements), waves, "out", 30e-12, ("in",), 0.7)


def test_flatten_refuses_a_missing_or_miswired_cell():
    cells = noise.subcircuits(CHAIN)
    with pytest.raises(noise.NoiseError):
        noise.flatten(cells, ["x1 in mid vdd 0 buffer"])
    with pytest.raises(noise.NoiseError):
        noise.flatten(cells, ["x1 in mid vdd inv"])


# Rawfiles and device noise

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r1\tvoltage-density
\t3\tonoise_r1_thermal\tvoltage-density
Values:
 0\t1.0e+05
\t5.0e-09
\t5.0e-09
\t5.0e-09
 1\t1.0e+06
\t3.0e-09
\t3.0e-09
\t3.0e-09
"""


def test_read_a_rawfile(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert list(vectors["frequency"]) == [1e5, 1e6]
    devices = noise.device_noise(vectors)
    assert list(devices) == ["r1"]
    assert devices["r1"] == pytest.approx([25e-18, 9e-18])


@pytest.mark.parametrize("garble", ["absent", "count", "value", "complex", "index", "sum", "values"])
def test_garbled_rawfile_fails(tmp_path, garble):
    text = RAW
    if garble == "count":
        text = text.replace("No. Points: 2", "No. Points: 3")
    elif garble == "value":
        text = text.replace("\t3.0e-09\n", "\t3.O-09\n", 1)
    elif garble == "complex":
        text = text.replace("Flags: real", "Flags: complex")
    elif garble == "index":
        text = text.replace(" 1\t1.0e+06", " 7\t1.0e+06")
    elif garble == "sum":
        text = text.replace("\t3.0e-09\n\t3.0e-09\n\t3.0e-09", "\t3.0e-09\n\t1.0e-09\n\t1.0e-09")
    elif garble == "values":
        text = text.split("Values:")[0]
    path = tmp_path / "noise.raw"
    if garble != "absent":
        path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.device_noise(noise.read_raw(path))


def test_spectrum_between_runs_and_outside_them():
    freqs = np.array([1e5, 1e6])
    low = noise.Spectrum(freqs, np.array([1e-20, 1e-21]), {"pump": np.array([1e-20, 1e-21])})
    high = noise.Spectrum(freqs, np.array([4e-20, 4e-21]), {"pump": np.array([4e-20, 4e-21])})
    middle = noise.between([low, high], [0.3, 0.5], 0.4)
    assert middle.density == pytest.approx([2e-20, 2e-21])
    assert middle.at(np.array([1e5]))[0] == pytest.approx(2e-20)
    with pytest.raises(noise.NoiseError):
        noise.between([low, high], [0.3, 0.5], 0.55)
    with pytest.raises(noise.NoiseError):
        middle.at(np.array([2e6]))


def test_resistor_noise_from_ngspice(tmp_path):
    # 4kTR of 1 kOhm at 25 C, rolled off by 1 pF at 159 MHz
    space = Workspace(tmp_path, ".temp 25\n.param vdd=0.7\n", "")
    deck = """* resistor noise
iin 0 n dc 0 ac 1
r1 n 0 1k
c1 n 0 1p
"""
    _, plots = noise._noise_runs(space, "resistor", deck, [("0", "noise v(n) iin dec 10 1e5 1e10 1")])
    result = noise.spectrum(plots["0"], {"resistor": ("r1",)})
    freqs = np.array([1e5, 159.15e6, 1e9])
    expected = 4 * BOLTZMANN * KELVIN * 1e3 / (1 + (freqs / 159.155e6) ** 2)
    assert result.at(freqs) == pytest.approx(expected, rel=0.01)
    print(f"noise: ngspice gives {math.sqrt(result.density[0]) * 1e9:.3f} nV/rtHz for 1 kOhm at 25 C")


def test_phase_noise_table_round_trip(tmp_path):
    estimate = flat_estimate(1e-13)
    path = tmp_path / "phase_noise.txt"
    jitter.write_table(path, estimate, "test point")
    title, columns = jitter.read_table(path)
    assert title == "test point"
    assert columns["total"] == pytest.approx(estimate.total, rel=1e-6)
    path.write_text("\n".join(path.read_text().splitlines()[:2]))
    with pytest.raises(jitter.JitterError):
        jitter.read_table(path)


def test_jitter_without_the_ring_module_fails(monkeypatch):
    import riolock
    monkeypatch.setitem(sys.modules, "riolock.isf", None)
    monkeypatch.delattr(riolock, "isf", raising=False)
    with pytest.raises(blocks.BlockError, match="riolock.isf"):
        blocks.random_jitter({}, make_params(), "unused", "", "")


def test_phase_noise_plot_from_a_table(tmp_path):
    from riolock import plots
    estimate = flat_estimate(1e-13)
    estimate.parts["pump"] = 1e-6 / estimate.freqs ** 2
    table = tmp_path / "phase_noise.txt"
    jitter.write_table(table, estimate, "test point")
    plots.phase_noise_plot(table, tmp_path / "phase_noise.png")
    size = (tmp_path / "phase_noise.png").stat().st_size
    assert 0 < size < 100e3
    (tmp_path / "broken.txt").write_text("# test point\n# frequency total\n1e5 x\n2e8 1\n")
    with pytest.raises(jitter.JitterError):
        plots.phase_noise_plot(tmp_path / "broken.txt", tmp_path / "broken.png")
