"""Mismatch bench tests."""

import os
import statistics

import numpy as np
import pytest

from riolock import bench_mismatch
from riolock.bench_mismatch import (
    MismatchError,
    checked_case,
    flag_lag,
    node_values,
    pfd_die,
    pump_mismatch,
    static_error,
    summary,
    worst,
)

CELLS = """.subckt bias enable vmid vdd vss
N1 vmid enable vss vss nmos_lvt l=20n nfin=2
R1 vdd vmid 1k
.ends
.subckt charge_pump up out vdd vss
N1 out up vss vss nmos_lvt l=20n nfin=4
xinner up out vdd vss bias
xkit 0 vdd up upb INVx2_ASAP7_75t_L
.ends
.subckt ring vreg out vss
N1 out vreg vss vss nmos_lvt l=20n nfin=4
.ends
"""

FIGURES = ("static_phase_ps", "wide_at_lock", "reg_pm_deg", "reg_bw_mhz", "pll_bw_min_mhz",
           "pll_bw_max_mhz", "pll_pm_deg", "pump_mismatch_pct", "tracking_mv", "supply_sens_pct")


def case(lag, charge, wide=0.0, up=45e-12, dn=45e-12, idle=-3e-9):
    return [{"lag": lag, "up": up, "dn": dn, "charge": charge, "stop_charge": charge, "wide": wide, "idle": idle}]


# Static phase error from charges

def test_static_error_on_the_up_side():
    error, gain = static_error(-0.5e-15, 20e-12, 0.5e-15)
    assert gain == pytest.approx(50e-6)
    assert error == pytest.approx(10e-12)
    print(f"up side: {error * 1e12:.2f} ps at {gain * 1e6:.1f} uA")


def test_static_error_on_the_down_side():
    error, gain = static_error(0.4e-15, -18e-12, -0.5e-15)
    assert gain == pytest.approx(50e-6)
    assert error == pytest.approx(-8e-12)
    print(f"down side: {error * 1e12:.2f} ps at {gain * 1e6:.1f} uA")


@pytest.mark.parametrize("zero, lag, charge, words", [
    (-0.5e-15, -20e-12, -1.5e-15, "not on the moving side"),
    (0.5e-15, 20e-12, 1.5e-15, "not on the moving side"),
    (-0.5e-15, 20e-12, -0.7e-15, "pump gain"),
    (-0.5e-15, 0.0, 0.1e-15, "not on the moving side"),
])
def test_static_error_refuses_a_wrong_lag_or_gain(zero, lag, charge, words):
    with pytest.raises(MismatchError, match=words):
        static_error(zero, lag, charge)
    print(f"zero-lag {zero * 1e15:+.1f} fC, {lag * 1e12:+.0f} ps: refused")


def test_flag_lag_keeps_the_sign():
    assert flag_lag(3e-12, "up") == pytest.approx(13e-12)
    assert flag_lag(-3e-12, "dn") == pytest.approx(-13e-12)
    print("flag lag: 10 ps past the error on its own side")


def linear_die(zero, up_gain, dn_gain, threshold=40e-12):
    """Charge piecewise linear in lag, and the wide flag past a lag threshold."""
    lags = []

    def run(lag):
        lags.append(lag)
        gain = up_gain if lag > 0 else dn_gain
        return checked_case(case(lag, zero + gain * lag, 1.0 if abs(lag) > threshold else 0.0), lag)

    return run, lags


@pytest.mark.parametrize("zero, estimate, side, runs", [
    (-0.5e-15, 50e-6, "up", 2),
    (-1.5e-15, 40e-6, "up", 3),
    (0.6e-15, 60e-6, "dn", 2),
])
def test_pfd_die_converges_on_the_flag_case(zero, estimate, side, runs):
    run, lags = linear_die(zero, 50e-6, 60e-6)
    found = pfd_die(run, lambda moving: estimate)
    gain = 50e-6 if side == "up" else 60e-6
    assert found["side"] == side
    assert found["error"] == pytest.approx(-zero / gain)
    assert found["gain"] == pytest.approx(gain)
    assert abs(found["flag_lag"] - flag_lag(found["error"], side)) <= bench_mismatch.FLAG_TOLERANCE
    assert len(lags) == runs and lags[0] == 0.0
    assert found["wide"] == (abs(found["flag_lag"]) > 40e-12)
    print(f"{side}: {found['error'] * 1e12:+.2f} ps after {len(lags)} runs, wide {found['wide']}")


def test_pfd_die_fails_when_the_flag_case_never_settles():
    calls = []

    def run(lag):
        calls.append(lag)
        # The charge grows with the square of the lag, so each estimate moves again
        charge = -2e-15 if lag == 0 else -2e-15 + 1e9 * lag * lag * 1e-6
        return checked_case(case(lag, charge), lag)

    with pytest.raises(MismatchError, match="still"):
        pfd_die(run, lambda moving: 1e-6)
    assert len(calls) == 1 + bench_mismatch.FLAG_RUNS
    print(f"unsettled flag case: failed after {len(calls)} runs")


def test_pfd_die_refuses_a_dead_side():
    run, _ = linear_die(-0.5e-15, 50e-6, 60e-6)
    with pytest.raises(MismatchError, match="predicted at 0.0"):
        pfd_die(run, lambda moving: 0.0)
    print("no gain on the moving side: refused")


# Garbled or missing PFD results

@pytest.mark.parametrize("cases, words", [
    ([], "expected one case"),
    (case(10e-12, 0.1e-15) * 2, "expected one case"),
    (case(10e-12, None), "charge is None"),
    (case(10e-12, float("nan")), "charge is nan"),
    ([{"lag": 10e-12, "up": 4e-11, "dn": 4e-11, "charge": 1e-16}], "wide is None"),
    (case(12e-12, 0.1e-15), "returned lag"),
    (case(10e-12, 0.1e-15, idle=None), "idle is None"),
    (None, "expected one case"),
    (["garbled"], "lag is None"),
])
def test_garbled_pfd_result_fails(cases, words):
    with pytest.raises(MismatchError, match=words):
        checked_case(cases, 10e-12)
    print(f"pfd result {str(cases)[:40]}: refused")


# Whole cycle from a stopped deck

def test_pfd_case_and_nominal_tail_read_the_whole_cycle(tmp_path, monkeypatch):
    def pfd_run(folder, header, netlist, vctrl, lags, flags, vdd, step, stop_after, lead, nodeset, tail=0.0):
        # Pulses of -0.7 fC, 10 nA idle and a further 0.002 fC from the half period on
        charge = -0.7e-15 - 10e-9 * stop_after * 2.5e-9 + (0.002e-15 if stop_after > 0.5 else 0.0)
        whole = bench_mismatch.blocks.cycle_charge(charge, -10e-9, tail, stop_after)
        return [{**case(lags[0], whole, idle=-10e-9)[0], "stop_charge": charge}]

    monkeypatch.setattr(bench_mismatch.blocks, "pfd_pump", pfd_run)
    tail = bench_mismatch.nominal_tail(tmp_path, "", "", 0.4, 0.7, {})
    assert tail == pytest.approx(0.002e-15, abs=1e-22)
    result = bench_mismatch.pfd_case(tmp_path, "", "", 0.4, 0.0, 0.7, tail=tail)
    assert result["stop_charge"] == pytest.approx(-0.7e-15 - 10e-9 * 0.5e-9)
    assert result["charge"] == pytest.approx(-0.7e-15 - 10e-9 * 2.5e-9 + 0.002e-15)
    print(f"pfd case: tail {tail * 1e15:+.4f} fC, cycle {result['charge'] * 1e15:+.4f} fC")


# Worst of the seeds

@pytest.mark.parametrize("values", [{3: 12.0, 7: 30.0}, {3: 30.0, 7: 12.0}])
def test_worst_picks_the_right_seed_in_both_orders(values):
    high = max(values, key=values.get)
    low = min(values, key=values.get)
    assert worst(values, "max") == (high, values[high])
    assert worst(values, "min") == (low, values[low])
    assert worst(dict(reversed(list(values.items()))), "max") == (high, values[high])
    print(f"worst of {values}: max at seed {high}, min at seed {low}")


@pytest.mark.parametrize("values, seed", [({1: -31.0, 2: 20.0}, 1), ({1: 20.0, 2: -31.0}, 2)])
def test_worst_magnitude_keeps_the_sign(values, seed):
    assert worst(values, "abs") == (seed, -31.0)
    print(f"largest magnitude of {values}: seed {seed}")


@pytest.mark.parametrize("values", [{}, {1: float("nan")}, {1: None}, {1: 5.0, 2: "12"}])
def test_worst_of_missing_or_garbled_figures_fails(values):
    with pytest.raises(MismatchError):
        worst(values, "max")
    print(f"worst of {values}: refused")


def seed_figures(static, wide, bandwidth):
    return {"static_phase_ps": static, "wide_at_lock": wide, "reg_pm_deg": 70.0, "reg_bw_mhz": 150.0,
            "pll_bw_min_mhz": bandwidth, "pll_bw_max_mhz": bandwidth + 10, "pll_pm_deg": 55.0,
            "pump_mismatch_pct": -5.0, "tracking_mv": 3.0, "supply_sens_pct": 0.21}


def test_summary_takes_every_seed():
    results = {1: seed_figures(8.0, 0, 16.0), 2: seed_figures(-27.0, 1, 12.5), 3: seed_figures(11.0, 1, 14.0)}
    figures, behind, flagged, spread = summary(results, [1, 2, 3])
    assert set(figures) == set(FIGURES)
    assert figures["static_phase_ps"] == 27.0 and behind["static_phase_ps"] == (2, -27.0)
    assert figures["wide_at_lock"] == 2 and flagged == [2, 3]
    assert figures["pll_bw_min_mhz"] == 12.5 and behind["pll_bw_min_mhz"][0] == 2
    assert figures["pll_bw_max_mhz"] == 26.0 and behind["pll_bw_max_mhz"][0] == 1
    assert set(spread) == {figure for _, _, figure, _ in bench_mismatch.SPREAD}
    print(f"summary: {figures}")


def test_spread_faces_each_limit():
    results = {1: seed_figures(8.0, 0, 16.0), 2: seed_figures(-27.0, 1, 12.5), 3: seed_figures(11.0, 1, 14.0)}
    results[2]["reg_bw_mhz"] = 120.0
    spread = bench_mismatch.seed_spread(results, [1, 2, 3])
    static = statistics.stdev([8.0, -27.0, 11.0])
    bandwidth = statistics.stdev([16.0, 12.5, 14.0])
    assert spread["static_phase_3sigma_ps"]["mean"] == pytest.approx(-8 / 3)
    assert spread["static_phase_3sigma_ps"]["figure"] == pytest.approx(8 / 3 + 3 * static)
    assert spread["pll_bw_min_3sigma_mhz"]["figure"] == pytest.approx(42.5 / 3 - 3 * bandwidth)
    assert spread["pll_bw_max_3sigma_mhz"]["figure"] == pytest.approx(72.5 / 3 + 3 * bandwidth)
    assert spread["reg_bw_3sigma_mhz"]["figure"] == pytest.approx(140.0 - 3 * statistics.stdev([150.0, 120.0, 150.0]))
    assert spread["reg_pm_3sigma_deg"]["figure"] == pytest.approx(70.0)
    print(f"spread: static {spread['static_phase_3sigma_ps']['figure']:.2f} ps, "
          f"bandwidth {spread['pll_bw_min_3sigma_mhz']['figure']:.2f} to {spread['pll_bw_max_3sigma_mhz']['figure']:.2f} MHz")


def test_spread_keeps_the_magnitude_on_either_side():
    positive = {seed: seed_figures(value, 0, 15.0) for seed, value in zip((1, 2, 3), (18.0, 20.0, 25.0))}
    negative = {seed: seed_figures(-value, 0, 15.0) for seed, value in zip((1, 2, 3), (25.0, 20.0, 18.0))}
    up = bench_mismatch.seed_spread(positive, [1, 2, 3])["static_phase_3sigma_ps"]
    down = bench_mismatch.seed_spread(negative, [1, 2, 3])["static_phase_3sigma_ps"]
    assert up["figure"] == pytest.approx(21.0 + 3 * statistics.stdev([18.0, 20.0, 25.0]))
    assert down["figure"] == pytest.approx(up["figure"]) and down["mean"] == pytest.approx(-21.0)
    print(f"static error: {up['figure']:.2f} ps on either side")


def test_spread_needs_every_seed_and_enough_of_them():
    results = {1: seed_figures(8.0, 0, 16.0), 2: seed_figures(9.0, 0, 15.0)}
    with pytest.raises(MismatchError, match="no figures for seed 3"):
        bench_mismatch.seed_spread(results, [1, 2, 3])
    with pytest.raises(MismatchError, match="2 values, need at least 3"):
        bench_mismatch.seed_spread(results, [1, 2])
    results[3] = seed_figures(float("nan"), 0, 15.0)
    with pytest.raises(MismatchError, match="NaN"):
        bench_mismatch.seed_spread(results, [1, 2, 3])
    results[3] = seed_figures(None, 0, 15.0)
    with pytest.raises(MismatchError, match="static_phase_ps"):
        bench_mismatch.seed_spread(results, [1, 2, 3])
    print("spread over too few or garbled seeds: refused")


def test_summary_fails_on_a_missing_seed():
    results = {1: seed_figures(8.0, 0, 16.0), 3: seed_figures(11.0, 0, 14.0)}
    with pytest.raises(MismatchError, match="no figures for seed 2"):
        summary(results, [1, 2, 3])
    print("missing seed: refused")


def test_summary_fails_on_a_missing_figure():
    broken = seed_figures(8.0, 0, 16.0)
    del broken["reg_bw_mhz"]
    with pytest.raises(MismatchError, match="seed 1 has no figure"):
        summary({1: broken}, [1])
    unflagged = seed_figures(8.0, None, 16.0)
    with pytest.raises(MismatchError, match="seed 1 has no wide flag"):
        summary({1: unflagged}, [1])
    print("missing figure: refused")


# Pump sweeps and cell copies

def test_pump_mismatch_keeps_its_sign():
    sweep = {"up": np.array([20e-6, 50e-6, 80e-6]), "down": np.array([30e-6, 50e-6, 78e-6])}
    assert pump_mismatch(sweep) == pytest.approx(-0.4)
    print(f"pump mismatch: {pump_mismatch(sweep) * 100:+.1f} %")


LOG = """Doing analysis at TEMP = 25.000000
cup = 4.000000e-01
vmid = 3.998752e-01
xbias.ltop = 5.103270e-01
xup.vtrk = 2.351960e-01
n.xup.nus_1#di = 4.100000e-01
xhold.n_a_1 = 7.000000e-01
vdd#branch = -2.673870e-04
"""


def test_node_values_keep_the_cells_nodes_only():
    values = node_values(LOG, ("xbias.", "xup."), ("vmid",))
    assert values == {"vmid": pytest.approx(0.3998752), "xbias.ltop": pytest.approx(0.510327),
                      "xup.vtrk": pytest.approx(0.235196)}
    print(f"operating point: {sorted(values)}")


def test_node_values_leave_out_the_inner_nodes_of_array_units():
    log = "n.xup.nusa[1]#di = 4.010000e-01\nn.xup.nusa[2]#t = 2.500000e-02\nxup.nus_1 = 6.120000e-01\n"
    assert node_values(log, ("xup.", "n.xup.")) == {"xup.nus_1": pytest.approx(0.612)}
    print("operating point: array units' inner nodes left out, their shared node kept")


def test_node_values_fail_on_an_empty_log():
    with pytest.raises(MismatchError, match="printed no node"):
        node_values("Doing analysis\n", ("xreg.",))
    print("empty operating point: refused")


def test_pump_deck_starts_from_the_nodeset():
    deck = bench_mismatch.pump_deck({"xup.vtrk": 0.2352, "vmid": 0.4}, "op")
    assert ".nodeset v(vmid)=0.400000 v(xup.vtrk)=0.235200\n.option itl1=500" in deck
    assert "nodeset" not in bench_mismatch.pump_deck(None, "op")
    print("pump deck: nodeset in place")


def test_failed_pump_point_names_the_point(tmp_path, monkeypatch):
    def stopped(self, name, text):
        raise RuntimeError("ngspice failed on pump_point0.sp: gmin stepping failed")

    monkeypatch.setattr(bench_mismatch.blocks.Workspace, "run", stopped)
    with pytest.raises(MismatchError, match="pump at 0.3000 V: no operating point from the nominal"):
        bench_mismatch.pump_points(tmp_path, "* tt\n.param vdd=0.7\n", CELLS, [0.3], 0.7, [{"vmid": 0.4}])
    print("pump point without an operating point: refused")


def test_setup_reads_signoff_variables(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=0.7\n")
    (tmp_path / "netlist.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    corner, work, header, netlist, vdd = bench_mismatch.setup()
    assert (corner, work, vdd) == ("ss", tmp_path, 0.665)
    assert netlist == CELLS and header.startswith("* tt")
    print(f"setup from signoff: {corner}, {vdd} V")


def test_failed_seed_fails_the_bench(tmp_path, monkeypatch, capsys):
    nominal = bench_mismatch.Nominal((0.27, 0.55), 0.40, 0.32, 0.48, [0.3, 0.4, 0.52], {}, None)
    monkeypatch.setattr(bench_mismatch, "setup", lambda corner=None: ("tt", tmp_path, "", "", 0.7))
    monkeypatch.setattr(bench_mismatch, "measure_nominal", lambda *args: nominal)

    def die(work, header, netlist, nominal, corner, vdd, seed):
        if seed == 2:
            raise RuntimeError("ngspice failed on pfd.sp")
        return seed_figures(5.0, 0, 15.0)

    monkeypatch.setattr(bench_mismatch, "measure_die", die)
    monkeypatch.setattr(bench_mismatch, "say", lambda text: print(f"mismatch: {text}"))
    status = bench_mismatch.main(["--seeds", "1", "2", "3"])
    out = capsys.readouterr()
    assert status == 1
    assert "seed 2: ngspice failed" in out.err
    assert "static_phase_ps" not in out.out and "cpu_s = " in out.out
    with capsys.disabled():
        print("failed seed: bench exits 1 without figures")


def fake_bench(tmp_path, monkeypatch, die):
    nominal = bench_mismatch.Nominal((0.27, 0.55), 0.40, 0.32, 0.48, [0.3, 0.4, 0.52], {}, None)
    monkeypatch.setattr(bench_mismatch, "setup", lambda corner=None: ("tt", tmp_path, "", "", 0.7))
    monkeypatch.setattr(bench_mismatch, "measure_nominal", lambda *args: nominal)
    monkeypatch.setattr(bench_mismatch, "measure_die", die)
    monkeypatch.setattr(bench_mismatch, "say", lambda text: print(f"mismatch: {text}", flush=True))


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_workers_combine_seeds_in_order(tmp_path, monkeypatch, capsys):
    statics = {1: 10.0, 2: 14.0, 3: 12.0, 4: 20.0, 5: 9.0}

    def die(work, header, netlist, nominal, corner, vdd, seed):
        assert work == tmp_path / f"worker{(seed - 1) % 2 + 1}"
        print(f"mismatch: seed {seed}: pid {os.getpid()}")
        return seed_figures(statics[seed], 0, 15.0 + seed)

    fake_bench(tmp_path, monkeypatch, die)
    status = bench_mismatch.main(["--seeds", "1", "2", "3", "4", "5", "--workers", "2"])
    out = capsys.readouterr()
    figures = printed(out.out)
    values = list(statics.values())
    assert status == 0, out.err
    assert figures["static_phase_ps"] == 20.0
    assert figures["static_phase_3sigma_ps"] == pytest.approx(statistics.mean(values) + 3 * statistics.stdev(values),
                                                                abs=0.005)
    assert figures["static_phase_mean_ps"] == pytest.approx(13.0)
    assert figures["pll_bw_min_3sigma_mhz"] == pytest.approx(18.0 - 3 * statistics.stdev([16, 17, 18, 19, 20]),
                                                               abs=0.005)
    assert "cpu_s" in figures and "wall_s" in figures
    pids = {line.split("pid ")[1] for line in out.out.splitlines() if " pid " in line}
    assert len(pids) == 2 and str(os.getpid()) not in pids
    with capsys.disabled():
        print(f"two workers: five seeds combined, 3 sigma {figures['static_phase_3sigma_ps']:.2f} ps")


def test_a_dead_worker_fails_the_bench_with_its_log(tmp_path, monkeypatch, capsys):
    def die(work, header, netlist, nominal, corner, vdd, seed):
        if seed == 4:
            os._exit(3)
        return seed_figures(5.0, 0, 15.0)

    fake_bench(tmp_path, monkeypatch, die)
    status = bench_mismatch.main(["--seeds", "1", "2", "3", "4", "--workers", "3"])
    out = capsys.readouterr()
    assert status == 1
    assert "worker 1 (seeds 1 4) left no results" in out.err
    assert str(tmp_path / "worker1" / "worker.log") in out.err
    assert "static_phase_ps" not in out.out and "3sigma" not in out.out and "cpu_s = " in out.out
    with capsys.disabled():
        print("dead worker: bench exits 1 and names its log")


def test_a_failed_seed_in_a_worker_names_the_log(tmp_path, monkeypatch, capsys):
    def die(work, header, netlist, nominal, corner, vdd, seed):
        if seed == 3:
            raise RuntimeError("ngspice failed on pfd0.sp")
        return seed_figures(5.0, 0, 15.0)

    fake_bench(tmp_path, monkeypatch, die)
    status = bench_mismatch.main(["--seeds", "1", "2", "3", "4", "--workers", "2"])
    out = capsys.readouterr()
    assert status == 1
    assert "worker 1 exited with 1: seed 3: ngspice failed" in out.err
    assert str(tmp_path / "worker1" / "worker.log") in out.err
    assert "seed 3: failed: ngspice failed" in out.out
    assert "3sigma" not in out.out
    with capsys.disabled():
        print("failed seed in a worker: bench exits 1 and names its log")


def test_one_worker_runs_in_the_bench_itself(tmp_path, monkeypatch, capsys):
    def die(work, header, netlist, nominal, corner, vdd, seed):
        assert work == tmp_path
        print(f"mismatch: seed {seed}: pid {os.getpid()}")
        return seed_figures(float(seed), 0, 15.0)

    fake_bench(tmp_path, monkeypatch, die)
    status = bench_mismatch.main(["--seeds", "1", "2", "3", "--workers", "1"])
    out = capsys.readouterr()
    assert status == 0
    assert printed(out.out)["static_phase_3sigma_ps"] == pytest.approx(2.0 + 3.0)
    assert {line.split("pid ")[1] for line in out.out.splitlines() if " pid " in line} == {str(os.getpid())}
    with capsys.disabled():
        print("one worker: seeds run in the bench")


def test_too_few_seeds_print_no_spread(tmp_path, monkeypatch, capsys):
    fake_bench(tmp_path, monkeypatch, lambda *args: seed_figures(5.0, 0, 15.0))
    status = bench_mismatch.main(["--seeds", "1", "2", "--workers", "1"])
    out = capsys.readouterr()
    assert status == 1 and "3sigma" not in out.out and "need at least 3" in out.err
    with capsys.disabled():
        print("two seeds: no three-sigma figure")


# Operating point fallback

def fallback_run(fail_with_nodeset, fail_without):
    """A fake ngspice run whose operating point fails from a node set, or from none as well,
    and converges from the supply ramp's last point."""
    decks = []

    def run(self, name, text):
        decks.append((name, text))
        if ".control\nset filetype=ascii\ntran" in text:
            (self.folder / f"{name}.raw").write_text(
                "Title: ramp\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
                "Variables:\n\t0\ttime\ttime\n\t1\tv(xbias.enable_b)\tvoltage\n\t2\tvmid\tvoltage\nValues:\n"
                " 0\t1.9e-9\n\t0.01\n\t0.39\n 1\t2e-9\n\t0.0123\n\t0.4012\n")
            return "ramp done"
        ramped = "v(vmid)=0.401200" in text
        if not ramped and ((".nodeset" in text and fail_with_nodeset) or (".nodeset" not in text and fail_without)):
            if ".nodeset" in text:
                raise RuntimeError("ngspice failed: trouble with node xbias.enable_b; run simulation(s) aborted")
            return "i(vmup) = nan\ni(vmdn) = nan\n"
        return "i(vmup) = 4.2e-05\ni(vmdn) = -4.0e-05\n"

    return run, decks


@pytest.mark.parametrize("with_nodeset, without, start", [
    (False, False, "nominal nodes"),
    (True, False, "no node set"),
    (True, True, "supply ramp"),
])
def test_pump_point_falls_back_from_a_failed_operating_point(tmp_path, monkeypatch, with_nodeset, without, start):
    run, decks = fallback_run(with_nodeset, without)
    monkeypatch.setattr(bench_mismatch.blocks.Workspace, "run", run)
    monkeypatch.setattr(bench_mismatch.sim, "kit_cells", lambda: "")
    starts = {}
    sweep = bench_mismatch.pump_points(tmp_path, "* tt\n.param vdd=0.7\n", CELLS, [0.3, 0.4, 0.5], 0.7,
                                       [{"vmid": 0.4}] * 3, starts)
    assert set(starts.values()) == {start}
    assert list(starts) == ["pump 10 %", "pump lock", "pump 90 %"]
    assert sweep["up"] == pytest.approx([42e-6] * 3) and sweep["down"] == pytest.approx([40e-6] * 3)
    last = decks[-1][1]
    assert "\nop\n" in last and "tran" not in last
    if start == "supply ramp":
        ramp = next(text for name, text in decks if name == "pump_ramp0")
        assert "vdd vdd 0 pwl(0 0 1.0000e-09 {vdd})" in ramp and "ven enable 0 pwl(0 0 1.0000e-09 {vdd})" in ramp
        assert ".nodeset" not in ramp
        assert "v(vmid)=0.401200 v(xbias.enable_b)=0.012300" in last
    print(f"pump points from {start} after {len(decks)} runs")


def test_pump_point_that_fails_from_every_start_names_each(tmp_path, monkeypatch):
    def run(self, name, text):
        if "tran" in text:
            raise RuntimeError("ngspice failed: timestep too small")
        raise RuntimeError("ngspice failed: trouble with node xbias.enable_b")

    monkeypatch.setattr(bench_mismatch.blocks.Workspace, "run", run)
    monkeypatch.setattr(bench_mismatch.sim, "kit_cells", lambda: "")
    with pytest.raises(MismatchError) as error:
        bench_mismatch.pump_points(tmp_path, "* tt\n.param vdd=0.7\n", CELLS, [0.3], 0.7, [{"vmid": 0.4}])
    for words in ("pump at 0.3000 V", "the nominal die's nodes", "no node set", "supply ramp", "timestep too small"):
        assert words in str(error.value)
    print(f"no start converges: {error.value}")


def test_fallback_skips_an_empty_nodeset():
    tried = []

    def attempt(guess, start):
        tried.append((guess, start))
        return 1.0

    assert bench_mismatch.with_fallback("deck", attempt, lambda: {}, None) == (1.0, "no node set")
    assert tried == [(None, "no node set")]
    print("no node set given: started without one")


# Supply row on the dies

def supply_case(magnitude):
    freqs = np.array([1e6, 1e7, 1e8, 1e9])
    return bench_mismatch.blocks.RegulatorCase("reg", 0.4, 0.1, 10, supply=(freqs, np.full(4, magnitude + 0j)))


def test_die_supply_takes_the_worst_point_in_either_order():
    points = [bench_mismatch.SupplyPoint(0, "10 %", 0.3, 10.0, 0.2, None),
              bench_mismatch.SupplyPoint(7, "window top", 0.48, 5.0, 0.1, (0.1, 10))]
    value, label, at = bench_mismatch.die_supply(points, [supply_case(0.02), supply_case(0.01)], 0.7)
    assert value == pytest.approx((10.0 * 0.02 + 0.2) * 0.7) and label == "band 0 at 10 %"
    value, label, _ = bench_mismatch.die_supply(points[::-1], [supply_case(0.01), supply_case(0.02)], 0.7)
    assert label == "band 0 at 10 %" and at <= 100e6
    print(f"die supply: {value:.4f} %/% at {label}")


def test_die_supply_refuses_a_missing_rejection():
    point = bench_mismatch.SupplyPoint(0, "10 %", 0.3, 10.0, 0.2, None)
    with pytest.raises(MismatchError, match="no supply rejection"):
        bench_mismatch.die_supply([point], [bench_mismatch.blocks.RegulatorCase("reg", 0.4, 0.1, 10)], 0.7)
    with pytest.raises(MismatchError, match="2 regulator cases for 1"):
        bench_mismatch.die_supply([point], [supply_case(0.01)] * 2, 0.7)
    print("die supply without its rejection: refused")


def test_supply_spread_is_mean_plus_three_sigma():
    values = {1: 0.21, 2: 0.23, 3: 0.20, 4: 0.24}
    results = {seed: {name: 1.0 for name in FIGURES} | {"supply_sens_pct": value} for seed, value in values.items()}
    found = bench_mismatch.seed_spread(results, list(values))["supply_sens_3sigma_pct"]
    expected = statistics.mean(values.values()) + 3 * statistics.stdev(values.values())
    assert found["figure"] == pytest.approx(expected)
    print(f"supply spread: {found['figure']:.4f} %/%")
