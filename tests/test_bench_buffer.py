"""Buffer bench tests."""

import math
import re
import statistics
from types import SimpleNamespace

import numpy as np
import pytest

from riolock import bench_buffer, mismatch
from riolock.bench_buffer import (
    BufferError,
    chain_deck,
    detector_values,
    fix,
    ic_lines,
    newton,
    pick_band,
    place_detector,
    point_nodes,
    printed,
    ran_away,
    read_duty,
    rescale,
    ring_frequency,
    slope,
    snapshot,
    vreg_for,
    window_check,
)

VDD = 0.7

CELLS = """.subckt ring vreg out vss
Na out vreg vss vss nmos_lvt l=20n nfin=4
Nb out vreg vreg vreg pmos_lvt l=20n nfin=4
C1 out vss 1f
.ends
.subckt output_buffer in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2
N2 out in vdd vdd pmos_lvt l=20n nfin=2
N3 x in vss vss nmos_lvt l=20n nfin=1
.ends
.subckt prescaler clk out vdd vss
N1 out clk vss vss nmos_lvt l=20n nfin=2
.ends
"""


def shifts(text):
    return {line.split()[0] + "@" + str(index): float(re.search(r"delvtrand=(\S+)", line).group(1))
            for index, line in enumerate(text.splitlines()) if "delvtrand" in line}


# Mismatch draws

def test_by_name_draws_do_not_move_when_an_instance_goes():
    full = mismatch.with_mismatch(CELLS, 3, by_name=True)
    fewer = mismatch.with_mismatch(CELLS.replace("N3 x in vss vss nmos_lvt l=20n nfin=1\n", ""), 3, by_name=True)
    pick = lambda text, name: float(re.search(rf"^{name} .*delvtrand=(\S+)", text, re.M).group(1))
    for name in ("Na", "Nb", "N1", "N2"):
        assert pick(full, name) == pick(fewer, name)
    assert mismatch.with_mismatch(CELLS, 3, by_name=True) == full
    assert mismatch.with_mismatch(CELLS, 4, by_name=True) != full
    print("mismatch: named draws stay when another instance goes, and change with the seed")


def test_by_name_draws_tell_cells_apart():
    text = mismatch.with_mismatch(CELLS, 1, by_name=True)
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 6 and len(set(values)) == 6
    print("mismatch: N1 of two cells draws two shifts")


def test_by_name_draws_tell_array_units_apart():
    units = "\n".join([".subckt charge_pump g out vdd vss"]
                      + [f"NUSA[{unit}] out g vdd vdd pmos_lvt l=20n nfin=1" for unit in range(1, 65)] + [".ends"])
    pick = lambda text, name: float(re.search(rf"^{re.escape(name)} .*delvtrand=(\S+)", text, re.M).group(1))
    wide = mismatch.with_mismatch(units, 5, sigma=1e3, by_name=True)
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", wide)]
    assert len(values) == 64 and len(set(values)) == 64
    fewer = mismatch.with_mismatch(units.replace("NUSA[1] out g vdd vdd pmos_lvt l=20n nfin=1\n", ""), 5, sigma=1e3,
                                   by_name=True)
    assert pick(wide, "NUSA[2]") == pick(fewer, "NUSA[2]")
    assert pick(wide, "NUSA[2]") != pick(mismatch.with_mismatch(units.replace("NUSA[", "NUSB["), 5, sigma=1e3,
                                                                by_name=True), "NUSB[2]")
    print("mismatch: 64 array units draw 64 shifts, each kept when another goes and new under a new name")


def test_by_name_draws_have_the_stated_sigma():
    many = "\n".join([".subckt output_buffer in out vdd vss"]
                     + [f"N{index} out in vss vss nmos_lvt l=20n nfin=1" for index in range(4000)] + [".ends"])
    values = np.array([float(value) for value in re.findall(r"delvtrand=(\S+)",
                                                            mismatch.with_mismatch(many, 7, by_name=True))])
    assert values.std() == pytest.approx(0.015, rel=0.05)
    assert abs(values.mean()) < 0.015 * 4 / math.sqrt(values.size)
    print(f"mismatch: 4000 named draws, sigma {values.std() * 1e3:.2f} mV")


def test_mismatch_only_on_the_cells_given():
    text = mismatch.with_mismatch(CELLS, 2, cells=("ring", "output_buffer"), by_name=True)
    lines = text.splitlines()
    prescaler = lines[lines.index(".subckt prescaler clk out vdd vss") + 1]
    assert "delvtrand" not in prescaler
    assert len(re.findall("delvtrand", text)) == 5
    print("mismatch: the prescaler left out when not listed")


def test_mismatch_refuses_a_second_shift_or_no_transistor():
    with pytest.raises(ValueError, match="already carries"):
        mismatch.with_mismatch(mismatch.with_mismatch(CELLS, 1, by_name=True), 1, by_name=True)
    with pytest.raises(ValueError, match="no transistor"):
        mismatch.with_mismatch(".subckt r a b\nR1 a b 1k\n.ends\n", 1, by_name=True)
    print("mismatch: double shift and empty netlist refused")


# Operating points

@pytest.mark.parametrize("target, band", [(2.4e9, 2), (3.2e9, 6), (2.0e9, 0), (3.5e9, 7)])
def test_band_nearest_the_target_at_vmid(target, band):
    ends = {0: (math.log(2.0e9), 7.0), 7: (math.log(3.5e9), 6.0)}
    found, log_mid, sv = pick_band(ends, target)
    assert found == band
    assert log_mid == pytest.approx(math.log(2.0e9) + math.log(1.75) * band / 7)
    assert sv == pytest.approx(7.0 - band / 7)
    print(f"search: {target / 1e9:.1f} GHz picks band {band}")


def test_band_search_refuses_bands_in_the_wrong_order():
    with pytest.raises(BufferError, match="does not run faster"):
        pick_band({0: (math.log(3e9), 7.0), 7: (math.log(2e9), 7.0)}, 2.4e9)
    print("search: band 7 slower than band 0 refused")


def test_vreg_for_a_target_between_two_levels_in_either_order():
    low = (0.400, 3.0e9)
    high = (0.410, 3.0e9 * math.exp(0.07))
    for levels in ([low, high], [high, low]):
        vreg, sv = vreg_for(levels, 3.0e9 * math.exp(0.035))
        assert vreg == pytest.approx(0.405, abs=1e-9)
        assert sv == pytest.approx(7.0)
    with pytest.raises(BufferError, match="does not rise"):
        vreg_for([(0.40, 3.1e9), (0.41, 3.0e9)], 3.05e9)
    print("search: 7 /V ring lands at 0.405 V for half its step")


def square(frequency, duty, stop, delay=0.0, low=0.0, high=VDD, ramp=10e-12):
    """Trapezoid clock that crosses mid-level rising at delay + k / frequency, sampled at its
    corners and every picosecond between them."""
    period = 1 / frequency
    corners, levels = [0.0], [low]
    rise = delay
    while rise + period < stop:
        fall = rise + duty * period
        corners += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [low, high, high, low]
        rise += period
    corners.append(stop)
    levels.append(low)
    time = np.unique(np.concatenate((corners, np.arange(0.0, stop, 1e-12))))
    time = time[time >= 0]
    return time, np.interp(time, corners, levels)


def test_ring_frequency_of_a_known_clock():
    time, ring = square(2.4e9, 0.5, 3e-9, delay=0.1e-9, high=0.4)
    assert ring_frequency({"time": time, "ring0": ring}, "0", 0.4) == pytest.approx(2.4e9, rel=1e-4)
    with pytest.raises(BufferError, match="need 3"):
        ring_frequency({"time": time[:800], "ring0": ring[:800]}, "0", 0.4)
    print("ring: 2.4 GHz read, two edges refused")


# Level shifter and integrator moves

def test_newton_finds_the_rest_point():
    assert newton(0.330, 0.030, -1.5) == pytest.approx(0.350)
    assert newton(0.370, -0.015, -1.5) == pytest.approx(0.360)
    with pytest.raises(BufferError, match="no rest point"):
        newton(0.33, 0.03, 0.2)
    print("shifter: rest point from either side")


def test_slope_undoes_the_slow_decay():
    drive, move, answer, tau, elapsed = -10e-3, -7.4e-3, -1.35, 10e-9, 3e-9
    after = (drive + answer * move) * math.exp(-elapsed / tau)
    assert slope(drive, after, move, elapsed, tau) == pytest.approx(answer)
    assert slope(-drive, -after, -move, elapsed, tau) == pytest.approx(answer)
    with pytest.raises(BufferError, match="outside"):
        slope(drive, drive, move, elapsed, tau)
    with pytest.raises(BufferError, match="no move"):
        slope(drive, after, 0.0, elapsed, tau)
    print("slope: -1.35 recovered through a 3 ns decay, for either sign")


def test_fix_moves_the_zero_and_the_shifter_node():
    state = {"xbuf0.zero": 0.340, "xshift0.x": 0.330, "xbuf0.vctl": 0.345}
    series = {"time": np.arange(5) * 0.4e-9, "zero": np.full(5, 2e-3), "pull": np.full(5, 0.015),
              "x": np.full(5, 0.331), "detector": np.zeros(5)}
    moved, level = fix(state, "0", series, -1.5e-3, -1.5)
    assert moved["xbuf0.zero"] == pytest.approx(0.3385)
    assert moved["xshift0.x"] == pytest.approx(0.340)
    assert level["x"] == pytest.approx(0.341)
    assert state["xbuf0.zero"] == 0.340
    print("fix: zero moved by the move, shifter node by its Newton step")


def test_place_detector_shifts_and_keeps_the_ripple():
    state = {"xbuf0.amp": 0.470, "xbuf0.mirror": 0.480, "xbuf0.tail": 0.140,
             "xbuf0.avg_out": 0.372, "xbuf0.avg_outb": 0.330}
    reference = {"amp": 0.482, "mirror": 0.485, "tail": 0.139, "offset": 0.0}
    die = {"amp": 0.520, "mirror": 0.495, "tail": 0.150, "offset": 0.012}
    placed = place_detector(state, "0", die, reference)
    assert placed["xbuf0.amp"] == pytest.approx(0.508)
    assert placed["xbuf0.mirror"] == pytest.approx(0.490)
    assert placed["xbuf0.avg_out"] - placed["xbuf0.avg_outb"] == pytest.approx(0.042 + 0.012)
    assert placed["xbuf0.avg_out"] + placed["xbuf0.avg_outb"] == pytest.approx(0.702)
    print("detector: nodes shifted by the die's balance, ripple kept")


# Snapshots and decks

def test_snapshot_leaves_out_driven_and_inner_nodes():
    wave = {"time": np.array([0.0, 1e-9]), "vdd": np.array([0.7, 0.7]), "vreg0": np.array([0.4, 0.4]),
            "enable": np.array([0.7, 0.7]), "i(vdd)": np.array([1e-3, 1e-3]),
            "xbuf0.amp#int": np.array([0.1, 0.2]), "xbuf0.amp": np.array([0.48, 0.49]),
            "clk0": np.array([0.0, 0.7])}
    assert snapshot(wave) == {"xbuf0.amp": 0.49, "clk0": 0.7}
    print("snapshot: sources, currents and device nodes left out")


def test_point_nodes_and_rescale():
    state = {"xring0.n1": 0.40, "xring0.sw0": 0.70, "ring0": 0.38, "xshift0.a": 0.02, "xshift0.x": 0.35,
             "clk0": 0.70, "xbuf0.amp": 0.48, "xring0k.n1": 0.1, "xbuf1.amp": 0.47}
    point = point_nodes(state, "0")
    assert set(point) == {"xring0.n1", "xring0.sw0", "ring0", "xshift0.a", "xshift0.x", "clk0", "xbuf0.amp"}
    assert point_nodes(state, "0", "0k")["xbuf0k.amp"] == 0.48
    scaled = rescale(point, "0", 1.05)
    assert scaled["xring0.n1"] == pytest.approx(0.42)
    assert scaled["ring0"] == pytest.approx(0.399)
    assert scaled["xshift0.a"] == pytest.approx(0.021)
    assert scaled["xring0.sw0"] == 0.70 and scaled["xshift0.x"] == 0.35 and scaled["clk0"] == 0.70
    with pytest.raises(BufferError, match="no nodes of point 2"):
        point_nodes(state, "2")
    print("state: one point's nodes picked, renamed and moved to a new vreg")


def test_ic_lines_hold_every_node():
    text = ic_lines({f"n{index}": index / 10 for index in range(9)})
    assert text.splitlines()[0].startswith(".ic v(n0)=0.000000")
    assert len(re.findall(r"v\(n\d\)=", text)) == 9
    with pytest.raises(BufferError, match="no initial state"):
        ic_lines({})
    print("ic: nine nodes over three lines, none refused")


def test_chain_deck_holds_the_clock_path_and_no_multiplier():
    deck = chain_deck([("0", 2, 0.402), ("1", 6, 0.399)])
    for tag, band in (("0", 2), ("1", 6)):
        bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(3))
        assert f"xring{tag} vreg{tag} {bits} ring{tag} vdd 0 ring" in deck
        assert f"xshift{tag} ring{tag} vreg{tag} clk{tag} vdd 0 level_shifter" in deck
        assert f"xbuf{tag} clk{tag} enable ibias_buf{tag} out{tag} vdd 0 output_buffer" in deck
        assert f"xbias{tag} enable ibias_reg{tag} ibias_buf{tag}" in deck
        assert f"nrootp{tag} leaf{tag} root{tag} vdd vdd pmos_lvt" in deck
    assert not re.search(r"\bm\s*=", deck)
    with pytest.raises(BufferError, match="band 8"):
        chain_deck([("0", 8, 0.4)])
    print("deck: bias, ring, shifter, buffer and clock-tree root at both points, no m=")


def test_seed_cells_shift_every_transistor_of_the_listed_cells(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    bench = bench_buffer.Bench.__new__(bench_buffer.Bench)
    bench.work = tmp_path
    bench.netlist = CELLS.replace("subckt ring", "subckt level_shifter")
    name = bench.cells(5)
    text = (tmp_path / name).read_text()
    inside = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1]
        elif line.startswith("N"):
            assert ("delvtrand" in line) == (inside in bench_buffer.CELLS), line
    print("cells: every transistor of the buffer's cells shifted, the rest not")


# DC balance readings

def test_printed_reads_ngspice_print_lines():
    log = "v(xbuf0.amp) = 4.822000e-01\nxbuf0.mirror = 4.854e-01\ni(vctl0) = -2.1e-12\nnoise line\n"
    assert printed(log) == {"xbuf0.amp": 0.4822, "xbuf0.mirror": 0.4854, "i(vctl0)": -2.1e-12}
    print("DC: print lines read")


def test_detector_values_refuse_a_missed_target_or_a_missing_node():
    values = {f"xbuf0.{node}": 0.35 for node in bench_buffer.DETECTOR_NODES}
    values.update({"xbuf0.avg_out": 0.361, "xbuf0.avg_outb": 0.350, "vmid0": 0.4, "vlow0": 0.32, "vhigh0": 0.48})
    assert detector_values(values, "0", 0.3504, "dc")["offset"] == pytest.approx(0.011)
    with pytest.raises(BufferError, match="from 0.3600"):
        detector_values(values, "0", 0.360, "dc")
    del values["xbuf0.tail"]
    with pytest.raises(BufferError, match="printed no"):
        detector_values(values, "0", 0.35, "dc")
    print("DC: offset read, a missed vctl and a missing node refused")


# Settling criterion

def settled_wave(duty=0.512, drive=0.0, ramp=0.0, pull=0.0, stop=3e-9):
    time, clk = square(3.2e9, 0.5, stop, delay=20e-12)
    out_time, out = square(3.2e9, duty, stop, delay=60e-12)
    out = np.interp(time, out_time, out)
    flat = np.ones_like(time)
    return {"time": time, "clk0": clk, "out0": out,
            "xbuf0.vctl": 0.345 * flat, "xbuf0.zero": (0.345 - drive) * flat,
            "xbuf0.avg_out": (0.35 + 0.008 + ramp * time / stop) * flat, "xbuf0.avg_outb": 0.35 * flat,
            "xshift0.x": 0.35 * flat, "xshift0.y": (0.35 + pull) * flat,
            "xbuf0.amp": 0.48 * flat, "xbuf0.mirror": 0.485 * flat, "xbuf0.tail": 0.14 * flat}


LOOP = {"zero_gain": 1.0, "shifter_slope": -1.5}


def test_window_check_reads_a_settled_duty():
    check = window_check(settled_wave(), "0", VDD, 1.4e-9, LOOP)
    assert check["duty"] == pytest.approx(51.2, abs=0.05)
    assert check["frequency"] == pytest.approx(3.2e9, rel=1e-3)
    assert check["settled"]
    print("check: 51.2 % read in a settled window")


@pytest.mark.parametrize("what", ["drive", "ramp", "pull"])
def test_window_check_fails_what_has_not_settled(what):
    wave = settled_wave(**{"drive": {"drive": 2e-3}, "ramp": {"ramp": 8e-3}, "pull": {"pull": 3e-3}}[what])
    check = window_check(wave, "0", VDD, 1.4e-9, LOOP)
    assert not check["settled"]
    owed = {"drive": check["slow"], "ramp": check["fast"], "pull": check["shifter"]}[what]
    expected = {"drive": 2e-3 / (2 * VDD) * 100, "ramp": None, "pull": 2e-3}[what]
    if expected is not None:
        assert owed == pytest.approx(expected, rel=0.02)
    print(f"check: a {what} left in the window fails")


def test_window_check_refuses_a_short_window():
    with pytest.raises(BufferError, match="need 4"):
        window_check(settled_wave(), "0", VDD, 2.5e-9, LOOP)
    print("check: a window of two cycles refused")


# Runaway

def test_read_duty_of_an_output_held_at_one_level():
    wave = settled_wave()
    assert read_duty(wave, "0", VDD, 1.4e-9, 3e-9) == pytest.approx(51.2, abs=0.05)
    for level, duty in ((0.0, 0.0), (VDD, 100.0)):
        held = dict(wave, out0=np.full_like(wave["time"], level))
        assert read_duty(held, "0", VDD, 1.4e-9, 3e-9) == duty
    print("duty: 51.2 % on a running output, 0 and 100 % on a held one")


def test_ran_away_past_half_of_vdd():
    calm = bench_buffer.loop_series(settled_wave(), "0", VDD)
    assert not ran_away(calm, VDD)
    wave = settled_wave()
    wave["xbuf0.avg_out"] = np.full_like(wave["time"], 0.02)
    wave["xbuf0.avg_outb"] = np.full_like(wave["time"], 0.68)
    assert ran_away(bench_buffer.loop_series(wave, "0", VDD), VDD)
    print("runaway: 8 mV on the detector is a loop at work, -660 mV one that ran away")


def test_read_duty_refuses_an_output_at_a_third_of_the_clock():
    wave = settled_wave()
    out_time, out = square(3.2e9 / 3, 0.5, 3e-9, delay=60e-12)
    wave["out0"] = np.interp(wave["time"], out_time, out)
    with pytest.raises(BufferError, match="drops or adds pulses"):
        read_duty(wave, "0", VDD, 0.2e-9, 3e-9)
    print("duty: an output at a third of the clock refused")


class FakeBench:
    vdd = VDD


def runaway_wave(vctl_start, vctl_end, stop=10e-9):
    time, clk = square(3.2e9, 0.5, stop, delay=20e-12)
    ramp = vctl_start + (vctl_end - vctl_start) * time / stop
    wave = {"time": time, "clk0": clk, "out0": np.zeros_like(time), "xbuf0.vctl": ramp,
            "xbuf0.zero": ramp, "xbuf0.avg_out": np.full_like(time, 0.001),
            "xbuf0.avg_outb": np.full_like(time, 0.699), "xshift0.x": np.full_like(time, 0.35),
            "xshift0.y": np.full_like(time, 0.35)}
    wave.update({f"xbuf0.{node}": np.full_like(time, 0.4) for node in ("amp", "mirror", "tail")})
    return wave


def test_follow_runaway_runs_until_vctl_rests(monkeypatch):
    ramps = iter([(0.50, 0.60), (0.60, 0.62), (0.62, 0.6205)])
    names = []

    def fake_chain(bench, name, entries, state, stop_ns, cells, frequency):
        names.append(name)
        return runaway_wave(*next(ramps))

    monkeypatch.setattr(bench_buffer, "run_chain", fake_chain)
    rest = bench_buffer.follow_runaway(FakeBench(), "runaway", [("0", 3, 0.4)], {"xbuf0.vctl": 0.5}, "cells.spice")
    assert names == ["runaway_0", "runaway_1", "runaway_2"]
    assert rest["0"]["duty"] == 0.0 and rest["0"]["vctl"] == pytest.approx(0.6205, abs=1e-3)
    print(f"runaway: vctl rests after {len(names)} runs, out held low, duty 0 %")


def test_follow_runaway_stops_at_a_rail_and_gives_up_on_a_drift(monkeypatch):
    monkeypatch.setattr(bench_buffer, "run_chain", lambda *args: runaway_wave(0.60, 0.68))
    rest = bench_buffer.follow_runaway(FakeBench(), "runaway", [("0", 3, 0.4)], {"xbuf0.vctl": 0.5}, "cells.spice")
    assert rest["0"]["vctl"] > 0.95 * VDD
    monkeypatch.setattr(bench_buffer, "run_chain", lambda *args: runaway_wave(0.40, 0.45))
    with pytest.raises(BufferError, match="still moves"):
        bench_buffer.follow_runaway(FakeBench(), "runaway", [("0", 3, 0.4)], {"xbuf0.vctl": 0.5}, "cells.spice")
    print("runaway: a rail ends the runs, a steady drift fails the bench")


# Spread of the duty over the seeds

def test_duty_spread_takes_each_point_on_its_own():
    low = [49.0, 49.6, 49.9, 49.5]
    high = [50.2, 50.9, 50.4, 50.5]
    for by_point in ({2.4e9: low, 3.2e9: high}, {3.2e9: high, 2.4e9: low}):
        spread, figure = bench_buffer.duty_spread(by_point, [1, 2, 3, 4])
        assert spread[2.4e9]["figure"] == pytest.approx(statistics.mean(low) - 3 * statistics.stdev(low))
        assert spread[3.2e9]["figure"] == pytest.approx(statistics.mean(high) + 3 * statistics.stdev(high))
        assert figure == pytest.approx(spread[2.4e9]["figure"])
    print(f"duty spread: {figure:.3f} % at 2.4 GHz, {spread[3.2e9]['figure']:.3f} % at 3.2 GHz")


def test_duty_spread_is_not_pooled_over_the_points():
    # Pooled, the two points would give a wide spread about 50 %; each on its own is narrow
    spread, figure = bench_buffer.duty_spread({2.4e9: [49.0, 49.1, 49.2], 3.2e9: [51.0, 51.1, 51.2]}, [1, 2, 3])
    assert figure == pytest.approx(51.1 + 0.3)
    assert spread[2.4e9]["figure"] == pytest.approx(49.1 - 0.3)
    print(f"duty spread of two tight points: {figure:.3f} %")


@pytest.mark.parametrize("by_point, words", [
    ({}, "no point"),
    ({2.4e9: [49.0, 49.5], 3.2e9: [50.0, 50.5, 50.1]}, "2 seeds of 3"),
    ({2.4e9: [49.0, float("nan"), 49.2], 3.2e9: [50.0, 50.5, 50.1]}, "NaN"),
])
def test_duty_spread_refuses_missing_or_garbled_duties(by_point, words):
    with pytest.raises(bench_buffer.BufferError, match=words):
        bench_buffer.duty_spread(by_point, [1, 2, 3])
    print(f"duty spread of {by_point}: refused")


def test_duty_spread_needs_three_seeds():
    with pytest.raises(bench_buffer.BufferError, match="need at least 3"):
        bench_buffer.duty_spread({2.4e9: [49.0, 49.5], 3.2e9: [50.0, 50.5]}, [1, 2])
    print("duty spread of two seeds: refused")


def fake_duty_bench(monkeypatch, duties):
    points = [{"target": 2.4e9}, {"target": 3.2e9}]
    loop = {tag: {"tau_slow": 10e-9, "tau_fast": 0.4e-9} for tag in ("0", "1")}
    monkeypatch.setattr(bench_buffer, "search", lambda bench: points)
    monkeypatch.setattr(bench_buffer, "nominal", lambda bench, found: ({}, loop))

    def seed_run(bench, seed, found, state, loop_state):
        checks, names, balanced = {}, {}, {}
        for tag, point in zip(("0", "1"), found):
            checks[tag] = {"duty": duties[seed][int(tag)], "frequency": point["target"], "slow": 0.01,
                           "fast": 0.01, "shifter": 1e-4, "settled": True, "series": np.zeros(3)}
            if bench is not None:
                (bench.work / f"seed{seed}_{tag}.txt").write_text("run")
            names[tag], balanced[tag] = f"seed{seed}_{tag}_1", {"offset": 1e-3}
        return checks, names, balanced

    monkeypatch.setattr(bench_buffer, "seed_run", seed_run)


def test_measure_duty_prints_each_point_spread(monkeypatch, capsys):
    duties = {1: (49.0, 50.2), 2: (49.6, 50.9), 3: (49.9, 50.4), 4: (49.5, 50.5)}
    fake_duty_bench(monkeypatch, duties)
    assert bench_buffer.measure_duty(None, [1, 2, 3, 4]) == 0
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    low = [value[0] for value in duties.values()]
    assert figures["duty_pct"] == 49.0
    assert figures["duty_3sigma_2g4_pct"] == pytest.approx(statistics.mean(low) - 3 * statistics.stdev(low), abs=5e-4)
    assert figures["duty_3sigma_pct"] == figures["duty_3sigma_2g4_pct"]
    assert figures["duty_sigma_3g2_pct"] == pytest.approx(statistics.stdev([50.2, 50.9, 50.4, 50.5]), abs=5e-4)
    with capsys.disabled():
        print(f"buffer bench: duty {figures['duty_pct']} %, three sigma {figures['duty_3sigma_pct']} %")


def test_measure_duty_with_one_seed_prints_no_spread(monkeypatch, capsys):
    fake_duty_bench(monkeypatch, {1: (49.0, 50.2)})
    with pytest.raises(bench_buffer.BufferError, match="need at least 3"):
        bench_buffer.measure_duty(None, [1])
    assert "3sigma" not in capsys.readouterr().out
    print("one seed: no three-sigma duty")


def test_measure_duty_with_two_workers(monkeypatch, capsys, tmp_path):
    duties = {1: (49.0, 50.2), 2: (49.6, 50.9), 3: (49.9, 50.4), 4: (49.5, 50.5), 5: (49.2, 50.6)}
    fake_duty_bench(monkeypatch, duties)
    bench = SimpleNamespace(work=tmp_path, header="* tt\n", netlist="", ledger=[])
    assert bench_buffer.measure_duty(bench, [1, 2, 3, 4, 5], 2) == 0
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    low = [value[0] for value in duties.values()]
    assert figures["duty_pct"] == 49.0
    assert figures["duty_3sigma_2g4_pct"] == pytest.approx(statistics.mean(low) - 3 * statistics.stdev(low), abs=5e-4)
    assert (tmp_path / "worker1" / "seed3_1.txt").exists() and (tmp_path / "worker2" / "seed4_0.txt").exists()
    assert "seed 5 point 3.2 GHz: duty 50.600 %" in out and "worker 2: seeds 2 4" in out
    with capsys.disabled():
        print(f"two workers: duty {figures['duty_pct']} %, three sigma {figures['duty_3sigma_pct']} %")


def test_a_failed_buffer_worker_fails_the_bench(monkeypatch, tmp_path):
    fake_duty_bench(monkeypatch, {1: (49.0, 50.2), 2: (49.6, 50.9), 3: (49.9, 50.4)})
    broken = bench_buffer.seed_run

    def seed_run(bench, seed, found, state, loop_state):
        if seed == 2:
            raise bench_buffer.BufferError("seed 2 lost its operating point")
        return broken(bench, seed, found, state, loop_state)

    monkeypatch.setattr(bench_buffer, "seed_run", seed_run)
    bench = SimpleNamespace(work=tmp_path, header="* tt\n", netlist="", ledger=[])
    with pytest.raises(bench_buffer.BufferError, match="worker 2 .*left no results.*worker2/worker.log"):
        bench_buffer.measure_duty(bench, [1, 2, 3], 2)
    assert "seed 2 lost its operating point" in (tmp_path / "worker2" / "worker.log").read_text()
    print("failed buffer worker: the bench fails with its log named")
