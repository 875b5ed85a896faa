"""Loop bench measurement tests."""

import shutil
import subprocess

import numpy as np
import pytest

from riolock import bench_loop
from riolock.bench_loop import (
    CLOSED_LOOP,
    ROOT,
    TREF,
    BenchError,
    cycle_periods,
    match_edges,
    monitor_top,
    closed_loop_top,
    open_loop_top,
    read_raw,
    reference_edges,
    reference_source,
    segment_cycles,
    settled,
    settling_time,
)

RC_DECK = """* rc step for the raw reader
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 3n 0 10p
.control
run
write rc.raw
.endc
.end
"""


# Raw files

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc.raw"


def test_raw_reads_an_rc_step(rc_raw):
    wave = read_raw(rc_raw)
    assert {"time", "in", "out"} <= set(wave)
    at_tau = np.interp(1e-9, wave["time"], wave["out"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert wave["out"][-1] == pytest.approx(1 - np.exp(-3), abs=0.01)
    print("raw: RC step reads 0.632 at one time constant")


def test_raw_refuses_a_truncated_file(rc_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_raw.read_bytes()[:-12])
    with pytest.raises(BenchError, match="values where"):
        read_raw(cut)
    print("raw: truncated file refused")


def test_raw_refuses_ascii_and_missing_files(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n 0 time time\n"
                    " 1 out voltage\nValues:\n 0 0 1\n")
    with pytest.raises(BenchError, match="not a binary raw file"):
        read_raw(text)
    with pytest.raises(BenchError, match="no such file"):
        read_raw(tmp_path / "absent.raw")
    print("raw: text and missing files refused")


# Reference edges

def test_reference_edges_follow_the_steps():
    fast = TREF / 1.005
    rises = reference_edges(1e-9, [(2, 0.0, TREF), (2, 200e-12, TREF), (2, 0.0, fast)])
    expected = [1e-9, 1e-9 + TREF]
    expected += [expected[-1] + TREF + 200e-12, expected[-1] + 2 * TREF + 200e-12]
    expected += [expected[-1] + fast, expected[-1] + 2 * fast]
    assert np.allclose(rises, expected, rtol=0, atol=1e-18)
    print("reference: phase step delays, frequency step shortens the period")


def test_reference_source_falls_at_each_rise():
    rises = reference_edges(1e-9, [(3, 0.0, TREF)])
    text = reference_source(rises)
    points = [line.split() for line in text.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    times = np.array([float(t.rstrip("n")) * 1e-9 for _, t, _ in points])
    levels = [level for _, _, level in points]
    assert levels[0] == "{vdd}"
    falls = [(a + b) / 2 for a, b, x, y in zip(times, times[1:], levels, levels[1:]) if x == "{vdd}" and y == "0"]
    assert np.allclose(falls, rises, rtol=0, atol=1e-15)
    print("reference: the source falls where the PFD's reference must rise")


def test_reference_source_refuses_overlapping_edges():
    with pytest.raises(BenchError, match="overlap"):
        reference_source(np.array([1e-9, 1.01e-9, 1.02e-9]))
    print("reference: overlapping edges refused")


# Matching and periods

def test_match_edges_gives_the_path_delay():
    planned = 1e-9 + TREF * np.arange(10)
    measured = np.append(planned + 25e-12, planned[-1] + TREF + 25e-12)
    edges, delay = match_edges(planned, measured)
    assert delay == pytest.approx(25e-12, abs=1e-16)
    assert edges.size == planned.size
    print("match: 25 ps path delay found")


def test_match_edges_refuses_missing_or_slipped_edges():
    planned = 1e-9 + TREF * np.arange(10)
    with pytest.raises(BenchError, match="for 10 planned"):
        match_edges(planned, planned[:-1] + 25e-12)
    slipped = planned + 25e-12
    slipped[4] += 10e-12
    with pytest.raises(BenchError, match="not one steady delay"):
        match_edges(planned, slipped)
    with pytest.raises(BenchError, match="not one steady delay"):
        match_edges(planned, planned - 5e-12)
    print("match: missing, slipped and early edges refused")


def test_cycle_periods_of_an_eight_times_clock():
    ref = TREF * np.arange(3)
    first = 10e-12 + np.arange(8) * TREF / 8
    second = TREF + 10e-12 + np.arange(8) * TREF / 8 * 1.001
    periods = cycle_periods(ref, np.concatenate((first, second)))
    assert periods[0] == pytest.approx(TREF / 8, rel=1e-9)
    assert periods[1] == pytest.approx(TREF / 8 * 1.001, rel=1e-9)
    with pytest.raises(BenchError, match="output edges"):
        cycle_periods(ref, first)
    print("periods: one cycle 0.1 % long found")


# Settling

def decay(cycles=60, size=100e-12, tau=6.0):
    return size * np.exp(-np.arange(cycles) / tau)


def test_settled_on_a_decay():
    check = settled(decay())
    assert check["ok"]
    assert abs(check["mean"]) < 0.1e-12
    print("settled: a decay of 10 time constants is settled")


def test_not_settled_early_in_a_decay():
    check = settled(decay(cycles=20))
    assert not check["ok"]
    assert check["spread"] > 2e-12
    print("settled: a decay of 3 time constants is not")


@pytest.mark.parametrize("sign", [1, -1])
def test_not_settled_on_a_drift_of_either_sign(sign):
    drift = sign * 0.2e-12 * np.arange(40)
    check = settled(drift)
    assert not check["ok"]
    assert check["drift"] == pytest.approx(sign * 0.8e-12, rel=1e-6)
    print(f"settled: a drift of {sign * 0.2} ps a cycle is not")


def test_settled_refuses_short_or_garbled_errors():
    with pytest.raises(BenchError, match="need a window"):
        settled(np.zeros(5))
    garbled = np.zeros(20)
    garbled[-1] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        settled(garbled)
    print("settled: short and garbled inputs refused")


def test_settling_time_from_the_last_edge_outside():
    times = np.arange(10) * TREF
    errors = np.array([50, -30, 10, 3, 1.5, 0.5, -1, 0.2, 0, 0.1]) * 1e-12
    assert settling_time(times, errors, 0.0, 2.5e-12) == pytest.approx(times[4])
    assert settling_time(times, errors, 2e-12, 2.5e-12) == pytest.approx(times[7])
    assert settling_time(times, -errors, 0.0, 2.5e-12) == pytest.approx(times[4])
    tail = errors.copy()
    tail[-1] = 5e-12
    assert settling_time(times, tail, 0.0, 2.5e-12) is None
    print("settling time: found from the last edge outside the band")


def test_segment_cycles_cover_five_time_constants():
    assert segment_cycles(18e-9) == 36
    assert segment_cycles(18.1e-9) == 37
    assert segment_cycles(1e-9) == 2 * bench_loop.WINDOW_CYCLES
    print("segments: five time constants in whole reference cycles")


# Open-loop top level

def test_open_loop_top_keeps_the_ring_side():
    text = (ROOT / "spice" / "riolock.sp").read_text()
    top = open_loop_top(text)
    lines = [line for line in top.splitlines() if line.startswith("x")]
    names = [line.split()[0] for line in lines]
    assert sorted(names) == sorted(["xbias", "xreg", "xring", "xshift", "xdiv", "xbuf", "xpfd_load"])
    assert top.splitlines()[0].endswith(" vctrl vdd vdd_aux vss")
    assert {line.split()[0] for line in lines if " vdd_aux vss " in line + " "} == {"xbuf"}
    print("open loop: pump, filter, PFD and monitor taken out; buffer on its own supply")


def test_monitor_top_reads_its_own_supply_and_input():
    top = monitor_top((ROOT / "spice" / "riolock.sp").read_text())
    lines = [line for line in top.splitlines() if line.startswith("x")]
    monitor = next(line for line in lines if line.startswith("xmon")).split()
    assert monitor[1] == "vctrl_monitor" and monitor[-3:] == ["vdd_aux", "vss", "vctrl_monitor"]
    assert next(line for line in lines if line.startswith("xbias")).split()[-3:] == ["vdd", "vss", "bias"]
    print("monitor: its own supply and its input through a probe source")


def test_closed_loop_top_leaves_out_the_buffer_and_monitor():
    text = (ROOT / "spice" / "riolock.sp").read_text()
    top = closed_loop_top(text)
    names = [line.split()[0] for line in top.splitlines() if line.startswith("x")]
    assert sorted(names) == sorted("x" + name for name in CLOSED_LOOP)
    assert "clk_vco" in next(line for line in top.splitlines() if line.startswith("nbuffer_n")).split()
    print("closed loop: the loop's blocks and the buffer's input stage")


def test_open_loop_top_refuses_a_changed_top():
    text = (ROOT / "spice" / "riolock.sp").read_text()
    with pytest.raises(BenchError, match="no instance xreg"):
        open_loop_top(text.replace("xreg ", "xregulator "))
    with pytest.raises(BenchError, match="no instance xpump"):
        closed_loop_top(text.replace("xpump ", "xcp "))
    with pytest.raises(BenchError, match="no riolock subcircuit"):
        open_loop_top(text.replace(".subckt riolock ", ".subckt other "))
    print("open loop: a top level without the expected instances refused")


# Step-size comparison

def stretch_table(path, phase_shift=0.0, period_scale=1.0):
    times = 1e-9 + TREF * np.arange(12)
    errors = -200e-12 * np.exp(-np.arange(12) / 4) + phase_shift
    periods = np.full(12, TREF / 8) * period_scale
    vctrl = np.full(12, 0.4)
    np.savetxt(path, np.column_stack((times, errors, periods, vctrl)), delimiter=",",
               header="time_s,phase_error_s,out_period_s,vctrl_v", comments="")
    return path


def test_compare_reports_phase_and_period(tmp_path, capsys):
    fine = stretch_table(tmp_path / "stretch_1ps.csv")
    coarse = stretch_table(tmp_path / "stretch_3ps.csv", phase_shift=0.4e-12, period_scale=1.0002)
    assert bench_loop.compare([fine, coarse]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["stretch_3ps_phase_diff_ps"]) == pytest.approx(0.4, abs=1e-3)
    assert float(printed["stretch_3ps_period_diff_pct"]) == pytest.approx(0.02, abs=1e-4)
    print("compare: 0.4 ps and 0.02 % found")


def test_compare_refuses_missing_or_lone_tables(tmp_path):
    fine = stretch_table(tmp_path / "stretch_1ps.csv")
    with pytest.raises(BenchError, match="no such stretch"):
        bench_loop.compare([fine, tmp_path / "stretch_9ps.csv"])
    with pytest.raises(BenchError, match="at least one other"):
        bench_loop.compare([fine])
    print("compare: missing and lone tables refused")


# Segment planning

def test_planned_cycles_wait_for_the_model_to_settle(monkeypatch):
    from riolock import model

    def late_step(params, band, n, kind, size, cycles):
        errors = np.where(np.arange(cycles) < 50, 100e-12, 0.0)
        return TREF * np.arange(1, cycles + 1), errors

    monkeypatch.setattr(model, "step_response", late_step)
    assert bench_loop.planned_cycles(None, 6, "phase", 200e-12, 30e-9) == 60
    assert bench_loop.planned_cycles(None, 6, "phase", 200e-12, 2.5e-9) == 58
    print("planning: a segment runs until the model's error has settled, five time constants at least")


def test_planned_cycles_refuse_a_model_that_never_settles(monkeypatch):
    from riolock import model

    def ringing(params, band, n, kind, size, cycles):
        return TREF * np.arange(1, cycles + 1), 10e-12 * (-1.0) ** np.arange(cycles)

    monkeypatch.setattr(model, "step_response", ringing)
    with pytest.raises(BenchError, match="does not settle"):
        bench_loop.planned_cycles(None, 6, "freq", 0.005, 18e-9)
    print("planning: a model that never settles stops the bench")

# Whole bench on synthetic decks

def lock_params():
    """Eight bands 10 % apart with ln f linear in v; band 0 runs 3.2 GHz at 0.44 V."""
    from riolock.params import Params
    volts = [0.30, 0.35, 0.40, 0.45, 0.50]
    table = [[3.2e9 * 1.1 ** (band - 3) * np.exp(7.0 * (v - 0.40)) for v in volts] for band in range(8)]
    return Params(fref=400e6, vmid=0.40, vlow=0.32, vhigh=0.48, span_low=0.32, span_high=0.48,
                  tune_vctrl=volts, tune_freq=table, hreg_zeros=[], hreg_poles=[],
                  icp_vctrl=[0.30, 0.50], icp_up=[40e-6, 40e-6], icp_dn=[40e-6, 40e-6],
                  r_ohm=1e3, c1_f=32e-12, c2_f=320e-15).check()


def square(edges, period, vdd, count=1):
    """Corner points of a clock with count rising edges a period after each given edge."""
    points = []
    edges = np.append(edges, edges[-1] + period)
    for start, stop in zip(edges[:-1], edges[1:]):
        for index in range(count):
            rise = start + (stop - start) * index / count
            width = (stop - start) / count / 2
            points += [(rise - 1e-12, 0.0), (rise + 1e-12, vdd), (rise + width - 1e-12, vdd),
                       (rise + width + 1e-12, 0.0)]
    return np.array(points).T


def synthetic_wave(rises, errors, vdd, delay=15e-12):
    """Waves of a loop deck whose divider lags each reference edge by its error."""
    ref = rises + delay
    div = ref + errors
    period = float(np.diff(rises).mean())
    shapes = {"v(xtop.ref)": square(ref, period, vdd), "v(clk_div)": square(div, period, vdd),
              "v(xtop.clk_vco)": square(div, period, vdd, count=bench_loop.LOCK_N)}
    time = np.unique(np.concatenate([[0.0, rises[-1] + 2 * period]] + [shape[0] for shape in shapes.values()]))
    wave = {"time": time, "v(vdd)": np.full(time.size, vdd), "i(vdd)": np.full(time.size, -1e-3),
            "v(xtop.vctrl)": np.full(time.size, 0.44), "v(xtop.vreg)": np.full(time.size, 0.44)}
    wave.update({name: np.interp(time, *shape) for name, shape in shapes.items()})
    return wave


def test_lock_reads_each_step_from_its_own_deck(tmp_path, monkeypatch, capsys):
    params = lock_params()
    offset = 10e-12
    figures = {"pfd_charge_fc": -0.4, "pfd_gain_up_ua": 40.0, "pfd_gain_dn_ua": 40.0}
    monkeypatch.setattr(bench_loop, "search", lambda setup: 3)
    monkeypatch.setattr(bench_loop, "model_params", lambda setup, band: (params, figures))
    monkeypatch.setattr(bench_loop, "settle_open_loop", lambda setup, band, vctrl, sv:
                        (vctrl, {}, 20e-9, {"vco_drift_ppm": 1.0, "buffer_power": 50e-6}))
    monkeypatch.setattr(bench_loop, "monitor_point", lambda setup, vctrl: (10e-6, 0.4e-9))
    monkeypatch.setattr(bench_loop, "align", lambda setup, band, state, first, target: first)
    seen = []

    def run_loops(setup, band, state, runs):
        waves = []
        for rises, stop, name in runs:
            kind = name.split("_")[1]
            seen.append((kind, len(rises), stop))
            count = len(rises) - bench_loop.START_CYCLES
            _, response, _ = bench_loop.model_step(params, bench_loop.MODEL_BAND, kind, bench_loop.SIZES[kind], count)
            errors = offset + np.concatenate([np.zeros(bench_loop.START_CYCLES), response])
            waves.append(synthetic_wave(rises, errors, setup.vdd))
        return waves, [3e-12] * len(runs), 100.0

    monkeypatch.setattr(bench_loop, "run_loops", run_loops)
    setup = type("Setup", (), {"corner": "tt", "vdd": 0.7, "work": tmp_path, "step": 3e-12})()
    assert bench_loop.lock(setup, [tmp_path / "lock.png"]) == 0
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line and ":" not in line)

    # each deck holds the settled start and its own step
    assert [kind for kind, _, _ in seen] == ["phase", "freq"]
    assert float(values["phase_step_err_pct"]) < 1.0
    assert float(values["freq_step_err_pct"]) < 1.0
    assert float(values["phase_error_ps"]) == pytest.approx(offset * 1e12, abs=0.5)
    assert float(values["freq_error_ppm"]) < 100
    assert float(values["loop_power_mw"]) == pytest.approx(0.7, rel=1e-3)
    assert float(values["loop_cpu_s"]) == 100
    assert (tmp_path / "lock.png").is_file()


def test_each_deck_halves_its_own_step(tmp_path, monkeypatch):
    calls = []

    def run_ngspice(deck, folder):
        text = (folder / deck).read_text()
        calls.append((deck, text))
        if deck == "slow.sp" and text != "1.5e-12":
            raise RuntimeError("ngspice failed on slow.sp: doAnalyses: TRAN:  Timestep too small")
        return "log"

    monkeypatch.setattr(bench_loop.sim, "run_ngspice", run_ngspice)
    setup = type("Setup", (), {"work": tmp_path, "step": 3e-12, "shunt": True})()
    print("loop: one deck stopped once, one running through")
    assert bench_loop.run_stepped(setup, tmp_path / "slow.sp", repr) == 1.5e-12
    assert bench_loop.run_stepped(setup, tmp_path / "fast.sp", repr) == 3e-12
    assert setup.step == 3e-12
    assert [text for deck, text in calls] == ["3e-12", "1.5e-12", "3e-12"]


# Open loop at lock

def test_open_loop_runs_again_until_vctrl_stays(monkeypatch):
    lock = 0.41838
    runs = []

    def open_loop(setup, band, vctrl, sv):
        runs.append(vctrl)
        corrected = vctrl + 0.95 * (lock - vctrl)
        return corrected, {"xtop.vctrl": corrected}, 1e-9, {}

    monkeypatch.setattr(bench_loop, "settle_open_loop", open_loop)
    vctrl, state, _, _ = bench_loop.lock_open_loop(None, 0, 0.41752, 6.9)
    assert len(runs) == 2 and abs(vctrl - lock) < 5e-6 and state["xtop.vctrl"] == vctrl
    print(f"open loop: {len(runs)} runs, vctrl {vctrl:.6f} V")


def test_open_loop_that_keeps_moving_fails(monkeypatch):
    def open_loop(setup, band, vctrl, sv):
        return vctrl + 1e-3, {}, 1e-9, {}

    monkeypatch.setattr(bench_loop, "settle_open_loop", open_loop)
    with pytest.raises(bench_loop.BenchError, match="after 3 runs"):
        bench_loop.lock_open_loop(None, 0, 0.4, 6.9)
    print("open loop: a vctrl that keeps moving stops the bench")
