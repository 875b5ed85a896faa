"""ISF and phase-noise tests"""

import math

import numpy as np
import pytest

from riolock import isf
from riolock.isf import IsfError, kick_phases, largest_gap, phase_noise, phase_steps

PERIOD = 400e-12
FLICKER_FREQS = np.logspace(3, 10, 8)


def edge_train(steps, cycles=40, spacing=3, first=8, disturb=2e-12, noise=0.0, seed=3):
    """Rising edges with a slow drift and a phase advance after each kick.

    Each kick falls 0.3 of a period after an edge, and the first edge after it is pushed
    disturb late, as an unsettled amplitude would.
    """
    rng = np.random.default_rng(seed)
    cycle = np.arange(cycles)
    edges = 1e-9 + cycle * PERIOD + 0.5e-12 * (cycle / cycles) ** 2
    kicks = (1e-9 + (first + spacing * np.arange(len(steps)) + 0.3) * PERIOD)
    for kick, step in zip(kicks, steps):
        later = edges > kick
        edges[later] -= step
        edges[np.argmax(later)] += disturb
    return edges + noise * rng.standard_normal(cycles), kicks


# Phase steps

def test_steps_recovered_with_sign():
    steps = [0.6e-12, -0.4e-12, 0.05e-12, 0.0, -0.7e-12]
    edges, kicks = edge_train(steps)
    found, residual = phase_steps(edges, kicks, PERIOD)
    print(f"steps {found * 1e12} ps, residual {residual:.2e} s")
    assert found == pytest.approx(steps, abs=1e-16)
    assert residual < 1e-16


def test_steps_with_numerical_noise():
    steps = [0.6e-12, -0.4e-12, 0.3e-12]
    edges, kicks = edge_train(steps, noise=0.01e-12)
    found, residual = phase_steps(edges, kicks, PERIOD)
    assert found == pytest.approx(steps, abs=0.04e-12)
    assert 0.004e-12 < residual < 0.02e-12


def test_steps_through_period_creep():
    # A 0.1 % period creep with a 13 ns time constant, as the regulated deck shows at its start
    cycle = np.arange(60)
    periods = PERIOD * (1 + 1e-3 * np.exp(-cycle * PERIOD / 13e-9))
    edges = 1e-9 + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    steps = 0.1e-12 * np.array([6, -4, 2, 5, -3, 1, 4, -6, 3, 2, -1, 5, -5, 3, 0, 2.5])
    kicks = 1e-9 + (8 + 3 * np.arange(steps.size) + 0.3) * PERIOD
    for kick, step in zip(kicks, steps):
        edges[edges > kick] -= step
    found, residual = phase_steps(edges, kicks, PERIOD)
    print(f"worst step error {np.max(np.abs(found - steps)) * 1e12:.2e} ps")
    assert found == pytest.approx(steps, abs=1e-15)
    assert residual < 1e-15


def test_unsettled_edge_left_out():
    steps = [0.5e-12]
    edges, kicks = edge_train(steps, disturb=5e-12)
    found, _ = phase_steps(edges, kicks, PERIOD, settle=1.0)
    assert found == pytest.approx(steps, abs=1e-16)
    wrong, _ = phase_steps(edges, kicks, PERIOD, settle=0.5)
    assert abs(wrong[0] - steps[0]) > 1e-12


def test_missing_edge_fails():
    edges, kicks = edge_train([0.5e-12, 0.2e-12])
    with pytest.raises(IsfError, match="missing"):
        phase_steps(np.delete(edges, 20), kicks, PERIOD)


def test_repeated_edge_fails():
    edges, kicks = edge_train([0.5e-12])
    with pytest.raises(IsfError):
        phase_steps(np.insert(edges, 5, edges[5]), kicks, PERIOD)


def test_nan_edge_fails():
    edges, kicks = edge_train([0.5e-12])
    edges[10] = math.nan
    with pytest.raises(IsfError, match="NaN"):
        phase_steps(edges, kicks, PERIOD)


def test_no_settled_edge_after_kick_fails():
    edges, kicks = edge_train([0.5e-12, 0.2e-12], spacing=1)
    with pytest.raises(IsfError, match="between kicks"):
        phase_steps(edges, kicks, PERIOD, settle=1.0)


def test_kick_before_edges_fails():
    edges, kicks = edge_train([0.5e-12])
    with pytest.raises(IsfError, match="before the first kick"):
        phase_steps(edges, [edges[0] - PERIOD], PERIOD)


def test_bad_inputs_fail():
    edges, kicks = edge_train([0.5e-12, 0.2e-12])
    with pytest.raises(IsfError):
        phase_steps(edges, [], PERIOD)
    with pytest.raises(IsfError, match="increase"):
        phase_steps(edges, kicks[::-1], PERIOD)
    with pytest.raises(IsfError, match="positive"):
        phase_steps(edges, kicks, -PERIOD)
    with pytest.raises(IsfError):
        phase_steps(edges[:2], kicks[:1], PERIOD)


# Kick phases and ISF samples

def test_kick_phases():
    reference = 1e-9 + np.arange(10) * PERIOD
    kicks = reference[[2, 4, 7]] + np.array([0.1, 0.5, 0.95]) * PERIOD
    assert kick_phases(reference, kicks, PERIOD) == pytest.approx([0.1, 0.5, 0.95])


def test_kick_phases_ignore_crossing_made_by_kick():
    reference = 1e-9 + np.arange(10) * PERIOD
    kick = reference[4] + 0.5 * PERIOD
    glitched = np.sort(np.append(reference, kick - 1e-12))
    assert kick_phases(glitched, [kick], PERIOD, guard=4e-12) == pytest.approx([0.5])
    assert kick_phases(glitched, [kick], PERIOD)[0] < 0.01


def test_kick_phases_fail():
    reference = 1e-9 + np.arange(10) * PERIOD
    with pytest.raises(IsfError, match="before the first"):
        kick_phases(reference, [0.5e-9], PERIOD)
    with pytest.raises(IsfError, match="missing"):
        kick_phases(np.delete(reference, 4), [reference[4] + 0.5 * PERIOD], PERIOD)
    with pytest.raises(IsfError):
        kick_phases([], [1e-9], PERIOD)


def test_largest_gap_wraps():
    assert largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert largest_gap([0.05, 0.95]) == pytest.approx(0.9)


def test_isf_sample():
    # 1 ps of advance in a 400 ps period, kick of 1 fC against q_max of 50 fC: 2 pi / 400 * 50
    gamma = isf.isf_samples([1e-12, -1e-12], PERIOD, 50e-15, 1e-15)
    assert gamma == pytest.approx([0.785398, -0.785398], rel=1e-5)


def test_periodic_wraps():
    grid = np.array([0.0, 0.05, 0.5, 0.95])
    values = isf.periodic([0.1, 0.4, 0.9], [1.0, 2.0, 3.0], grid)
    assert values == pytest.approx([2.0, 1.5, 2.2, 2.5])


# Phase noise equations

def test_white_constant_isf():
    # 5 stages * 0.5^2 * 1e-22 A^2/Hz / ((20 fC)^2 * (2 pi 1 MHz)^2) = 7.9157e-9 rad^2/Hz
    phases = np.arange(24) / 24
    white = np.full((1, 16), 1e-22)
    flicker = np.full((1, 16, FLICKER_FREQS.size), 1e-300)
    thermal, slow = phase_noise(phases, np.full(24, 0.5), 20e-15, np.arange(16) / 16, white, flicker,
                                FLICKER_FREQS, [1e6, 1e7], stages=5)
    print(f"white {thermal[0]} rad^2/Hz")
    assert thermal[0] == pytest.approx([7.9157e-9, 7.9157e-11], rel=1e-4)
    assert slow[0] == pytest.approx([0.0, 0.0], abs=1e-30)


def cyclostationary(points=64):
    """Gamma = cos(2 pi x), and noise (1 + cos(2 pi x))^2 times 1e-22 white and 1e-17 / f flicker."""
    x = np.arange(points) / points
    shape = (1 + np.cos(2 * np.pi * x)) ** 2
    white = 1e-22 * shape[None, :]
    flicker = 1e-17 * shape[None, :, None] / FLICKER_FREQS[None, None, :]
    return x, np.cos(2 * np.pi * x), white, flicker


def test_cyclostationary_white_and_flicker():
    # white: mean(cos^2 (1 + cos)^2) = 7/8, so 7/8 * 1e-22 / ((10 fC)^2 (2 pi 1 MHz)^2) = 2.2164e-8
    # flicker: mean(cos (1 + cos)) = 1/2, so (1/2)^2 * 1e-23 / ((10 fC)^2 (2 pi 1 MHz)^2) = 6.3326e-10
    x, gamma, white, flicker = cyclostationary()
    thermal, slow = phase_noise(x, gamma, 10e-15, x, white, flicker, FLICKER_FREQS, [1e6, 1e7], stages=1)
    print(f"white {thermal[0]}, flicker {slow[0]} rad^2/Hz")
    assert thermal[0, 0] == pytest.approx(2.2164e-8, rel=0.01)
    assert slow[0, 0] == pytest.approx(6.3326e-10, rel=0.01)
    assert slow[0, 0] / slow[0, 1] == pytest.approx(1000, rel=1e-3)
    assert thermal[0, 0] / thermal[0, 1] == pytest.approx(100, rel=1e-9)


def test_flicker_cancels_for_even_noise():
    # The lobes of opposite sign cancel when the noise does not follow the cycle.
    x, gamma, _, _ = cyclostationary()
    white = np.full((1, x.size), 1e-22)
    flicker = np.ones((1, x.size, 1)) * (1e-17 / FLICKER_FREQS)
    thermal, slow = phase_noise(x, gamma, 10e-15, x, white, flicker, FLICKER_FREQS, [1e6], stages=1)
    assert slow[0, 0] < 1e-6 * thermal[0, 0]
    assert thermal[0, 0] == pytest.approx(0.5 * 1e-22 / (1e-28 * (2 * np.pi * 1e6) ** 2), rel=0.005)


def test_offsets_outside_analysis_fail():
    x, gamma, white, flicker = cyclostationary(8)
    with pytest.raises(IsfError, match="within"):
        phase_noise(x, gamma, 10e-15, x, white, flicker, FLICKER_FREQS, [1e11])
    with pytest.raises(IsfError, match="positive"):
        phase_noise(x, gamma, 10e-15, x, white, flicker, FLICKER_FREQS, [0.0])


def test_ring_noise_parts_sum():
    x, gamma, white, flicker = cyclostationary(16)
    two_white = np.vstack([white, 2 * white])
    two_flicker = np.vstack([flicker, 3 * flicker])
    result = isf.RingNoise(band=0, vctrl=0.45, frequency=3.2e9, vreg=0.47, q_max=50e-15, kick_node="n3",
                           kick_charge=1e-15, kick_step=3e-12, isf_phase=x, isf=gamma,
                           phase_advance=np.zeros(16), edge_residual=1e-14, devices=["Np3a", "Nn3a"],
                           bias_phase=x, bias={}, white_frequency=3.2e9, white=two_white,
                           flicker_freqs=FLICKER_FREQS, flicker=two_flicker)
    offsets = np.array([1e5, 1e6, 2e8])
    total = result.phase_psd(offsets)
    for by_device in (False, True):
        parts = result.parts(offsets, by_device=by_device)
        assert sum(parts.values()) == pytest.approx(total, rel=1e-12)
    devices = result.parts(offsets, by_device=True)
    assert devices["Nn3a thermal"] == pytest.approx(2 * devices["Np3a thermal"])
    assert devices["Nn3a flicker"] == pytest.approx(3 * devices["Np3a flicker"])
    assert result.ssb_dbc(offsets) == pytest.approx(10 * np.log10(total / 2))


# Stage netlist

RING = """* two-stage ring for the netlist reader
.subckt ring vreg band0 band1 band2 out vdd vss
Nbp0 sw0 band0 vdd vdd pmos_lvt l=20n nfin=4
Np1a p1 out vreg vreg pmos_lvt l=20n nfin=8
Np1b n1 out p1 vreg pmos_lvt l=20n nfin=8
Nn1a n1 out m1 vss nmos_lvt l=20n nfin=6
Nn1b m1 out vss vss nmos_lvt l=20n nfin=6
C10 n1 b10 { 7f * c_scale }
Ns10 b10 sw0 vss vss nmos_lvt l=20n nfin=8
Nd1p d1 n1 vreg vreg pmos_lvt l=20n nfin=5
Np2a p2 n1 vreg vreg pmos_lvt l=20n nfin=8
Np2b out n1 p2 vreg pmos_lvt l=20n nfin=8
Nn2a out n1 m2 vss nmos_lvt l=20n nfin=6
Nn2b m2 n1 vss vss nmos_lvt l=20n nfin=6
Cw_n1 n1 vss {c_wire}
.ends
"""


def test_stage_elements():
    ports, elements, group, held, devices = isf.stage_elements(RING, "n1")
    assert ports == ["vreg", "band0", "band1", "band2", "out", "vdd", "vss"]
    assert group == {"n1", "p1", "m1", "b10"}
    assert held == ["out", "sw0", "vreg"]
    assert devices == ["Np1a", "Np1b", "Nn1a", "Nn1b", "Ns10"]
    assert {fields[0] for fields in elements} == set(devices) | {"C10", "Cw_n1"}
    lines = [isf._renamed(fields, group) for fields in elements]
    assert "Nn1b s_m1 h_out 0 0 nmos_lvt l=20n nfin=6" in lines
    assert "C10 s_n1 s_b10 { 7f * c_scale }" in lines


def test_stage_without_ring_fails():
    with pytest.raises(IsfError, match="no subcircuit ring"):
        isf.stage_elements(RING.replace("subckt ring", "subckt loop"), "n1")
    with pytest.raises(IsfError, match="no device"):
        isf.stage_elements(RING, "d9")


def test_false_operating_points_are_found():
    log = "sense_0 = -1.2E-04\nsense_1 = -6.43963E+08\n  sense_2 = 3.1e-4\nsense_3 = nan\n"
    assert isf.false_points(log, 4) == [1, 3]
    assert isf.false_points(log, 4, [0, 2]) == []
    print("isf: a false operating point and a nan are found, the others pass")


def test_missing_or_garbled_sense_current_fails():
    with pytest.raises(isf.IsfError, match="0 sense currents"):
        isf.false_points("sense_0 = 1e-4\n", 2)
    with pytest.raises(isf.IsfError, match="not a number"):
        isf.false_points("sense_0 = fast\n", 1)
    print("isf: a missing or garbled sense current fails")
