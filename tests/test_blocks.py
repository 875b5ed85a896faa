"""Block run helpers"""

import re
import numpy as np
import pytest

from riolock import blocks


def workspace(fails_above):
    space = object.__new__(blocks.Workspace)
    tried = []

    def run(name, text):
        step = float(text)
        tried.append(step)
        if step > fails_above:
            raise RuntimeError("ngspice failed on deck: doAnalyses: TRAN:  Timestep too small")
        return "log"

    space.run = run
    return space, tried


def test_step_halves_to_1_ps_then_tries_the_last_step():
    space, tried = workspace(fails_above=0.9e-12)
    assert space.run_stepped("ring", lambda step: repr(step), 3e-12) == "log"
    assert tried == pytest.approx([3e-12, 1.5e-12, 1e-12, 0.8e-12])
    print("blocks: a stopped deck runs at 3, 1.5, 1 and 0.8 ps")


def test_stopped_at_the_last_step_fails():
    space, tried = workspace(fails_above=0.1e-12)
    with pytest.raises(RuntimeError, match="Timestep too small"):
        space.run_stepped("ring", lambda step: repr(step), 1e-12)
    assert tried == pytest.approx([1e-12, 0.8e-12])
    print("blocks: a deck stopped at 0.8 ps fails")


def test_other_errors_are_not_retried():
    space = object.__new__(blocks.Workspace)
    tried = []

    def run(name, text):
        tried.append(text)
        raise RuntimeError("ngspice failed on deck: no operating point; timestep too small")

    space.run = run
    with pytest.raises(RuntimeError):
        space.run_stepped("ring", lambda step: repr(step), 3e-12)
    assert len(tried) == 1
    print("blocks: an operating point failure is not retried")


def block_result(charge_fc):
    volts = np.linspace(0.1, 0.65, 276)
    sweep = {"vctrl": volts, "up": 100e-6 * volts, "down": 90e-6 * volts,
             "vmid": 0.40, "vlow": 0.32, "vhigh": 0.48}
    table_vctrl = [0.29, 0.30, 0.40, 0.41, 0.52, 0.53]
    return {
        "vdd": 0.7, "pump": sweep, "span": (0.27, 0.55), "points": [0.298, 0.41, 0.522],
        "table": (table_vctrl, [[1e9 * (1 + 10 * (v - 0.29)) for v in table_vctrl]]),
        "hreg": ([], [-2e9]), "filter": {"r": 1e3, "c1": 32e-12, "c2": 320e-15},
        "pfd_reset": 44e-12, "wide_threshold": 60e-12, "reg_fall_rate": 11e6,
        "figures": {"pfd_charge_fc": charge_fc, "pfd_gain_up_ua": 45.1, "pfd_gain_dn_ua": 40.59},
    }


@pytest.mark.parametrize("charge_fc, side, scale", [(-0.55, "up", 45.1 / 41.0), (0.3, "dn", 40.59 / 36.9)])
def test_fit_params_takes_the_moving_side_at_the_pfd_point(charge_fc, side, scale):
    params = blocks.fit_params(block_result(charge_fc), "tt")
    assert params.pump_gain_side == side
    assert params.pump_gain_scale == pytest.approx(scale, rel=1e-6)
    print(f"zero-lag charge {charge_fc:+.2f} fC: {side} side, scale {params.pump_gain_scale:.4f}")


def tailed_ring(tail, shift=-1.5e-3, tau=8e-9, period=400e-12):
    """Stand-in for regulated_ring: a ring_out whose period carries a start tail and a step."""
    calls = []

    def run(*args, stop, supply_step, **options):
        at = supply_step[0]
        calls.append(at)
        grid = np.arange(0.0, stop, 2e-12)
        relative = 1 + tail * np.exp(-grid / tau) + shift * (grid >= at)
        phase = np.concatenate(([0.0], np.cumsum(np.diff(grid) / (period * relative[:-1]))))
        return {"time": grid, "v(ring_out)": 0.25 + 0.25 * np.sin(2 * np.pi * phase)}

    return run, calls


@pytest.mark.parametrize("tail, leads", [(0.0, 1), (1.4e-3, 2)])
def test_supply_step_waits_for_the_start_tail(monkeypatch, tail, leads):
    run, calls = tailed_ring(tail)
    monkeypatch.setattr(blocks, "regulated_ring",
                        lambda *args, **options: run(stop=args[7], **options))
    case = blocks.RegulatorCase("point", 0.4, 0.0, 1.0)
    shift = blocks.supply_step("folder", "header", "netlist", 7, case, 400e-12, 0.25, 10e-9,
                               vdd=0.7, say=lambda text: None)
    assert len(calls) == leads
    assert shift == pytest.approx(-1.5e-3, rel=0.03)
    print(f"blocks: tail {tail * 100:.2f} % read with {leads} run(s), shift {shift * 100:+.4f} %")


def test_supply_step_fails_when_the_tail_never_settles(monkeypatch):
    run, calls = tailed_ring(1.4e-3, tau=200e-9)
    monkeypatch.setattr(blocks, "regulated_ring",
                        lambda *args, **options: run(stop=args[7], **options))
    case = blocks.RegulatorCase("point", 0.4, 0.0, 1.0)
    with pytest.raises(blocks.BlockError, match="start tail"):
        blocks.supply_step("folder", "header", "netlist", 7, case, 400e-12, 0.25, 10e-9,
                           vdd=0.7, say=lambda text: None)
    print("blocks: a tail that does not settle stops the bench")


class TailedRingSpace:
    """Stand-in for Workspace: each ring deck gives a ring whose period carries a start tail."""

    decks = {}

    def __init__(self, *args, tail=2e-3, tau=1e-9, period=111e-12):
        self.tail, self.tau, self.period = tail, tau, period

    def run_stepped(self, name, deck, step):
        self.decks[name] = deck(step)

    def table(self, name, names=None):
        import re
        text = self.decks[name[:-len(".txt")]]
        step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+)", text, re.M).groups())
        change = float(re.search(r"^vvreg vreg 0 pwl\(0 \S+ (\S+)", text, re.M).group(1))
        grid = np.arange(0.0, stop, step)
        relative = 1 + self.tail * np.exp(-grid / self.tau) - 0.01 * (grid >= change)
        phase = np.concatenate(([0.0], np.cumsum(np.diff(grid) / (self.period * relative[:-1]))))
        return {"time": grid, "v(ring_out)": 0.3 + 0.3 * np.sin(2 * np.pi * phase),
                "i(vvreg)": np.full(grid.size, -1e-4)}


def test_ring_run_with_a_long_start_tail_runs_again_longer(monkeypatch):
    TailedRingSpace.decks = {}
    monkeypatch.setattr(blocks, "Workspace", TailedRingSpace)
    run = blocks.RingRun(7, 0.585, period=111e-12)
    blocks.ring_runs("folder", "header", "netlist", [run], "ring", vdd=0.7)
    assert sorted(TailedRingSpace.decks) == ["ring_0", "ring_longer_0"]
    assert run.lead == pytest.approx(blocks.RING_LEAD_PERIODS * 111e-12)
    assert run.frequency[1] / run.frequency[0] == pytest.approx(1 / 0.99, rel=1e-3)
    print(f"blocks: the tailed ring ran again with its first level {run.lead * 1e9:.2f} ns longer")


def test_ring_run_without_a_tail_runs_once(monkeypatch):
    TailedRingSpace.decks = {}
    monkeypatch.setattr(blocks, "Workspace",
                        lambda *args, **options: TailedRingSpace(tail=0.0))
    run = blocks.RingRun(7, 0.585, period=111e-12)
    blocks.ring_runs("folder", "header", "netlist", [run], "ring", vdd=0.7)
    assert sorted(TailedRingSpace.decks) == ["ring_0"] and run.lead == 0.0
    print("blocks: a settled ring runs once")


# Static phase error

def test_pfd_offset_balances_the_charge_at_zero_lag():
    figures = {"pfd_charge_fc": -0.526, "pfd_gain_up_ua": 52.6, "pfd_gain_dn_ua": 40.0}
    assert blocks.pfd_offset(figures) == pytest.approx(10e-12, rel=1e-9)
    figures["pfd_charge_fc"] = 0.4
    assert blocks.pfd_offset(figures) == pytest.approx(-10e-12, rel=1e-9)
    figures["pfd_gain_dn_ua"] = 0.0
    with pytest.raises(blocks.BlockError, match="gain"):
        blocks.pfd_offset(figures)
    print("static offset: net dn charge needs a lagging divider, net up charge a leading one")


def test_static_error_refuses_a_gain_of_zero():
    assert blocks.static_error(-0.5e-15, 50e-6) == pytest.approx(10e-12)
    with pytest.raises(blocks.BlockError, match="gain"):
        blocks.static_error(-0.5e-15, 0.0)
    print("static error: 10 ps at 50 uA, refused at no gain")


# Supply row over the span points and the top of the lock window

FREQS = np.array([1e6, 1e7, 1e8, 3e8])


def supply_point(label, sv, svdd, rejection):
    return (label, sv, svdd, FREQS, np.array(rejection, dtype=complex))


def test_worst_supply_gives_the_row_formula():
    # (5 * 0.02 + 0.01) * 0.7 = 0.077; the 300 MHz point lies above the row's band
    found = blocks.worst_supply([supply_point("top", 5.0, -0.01, [0.02, 0.01, 0.005, 0.9])], 0.7)
    assert found[0] == pytest.approx(0.077)
    assert found[1:] == ("top", 1e6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_supply_picks_the_larger_point_in_either_order(order):
    points = [supply_point("span", 4.0, 0.0, [0.03, 0.03, 0.03, 0.03]),
              supply_point("window", 4.0, 0.0, [0.01, 0.02, 0.05, 0.03])][::order]
    value, label, at = blocks.worst_supply(points, 0.665)
    assert label == "window" and at == 1e8
    assert value == pytest.approx(4.0 * 0.05 * 0.665)


def test_worst_supply_refuses_a_missing_or_garbled_point():
    with pytest.raises(blocks.BlockError):
        blocks.worst_supply([], 0.7)
    with pytest.raises(blocks.BlockError):
        blocks.worst_supply([supply_point("top", 5.0, 0.0, [np.nan, 0.01, 0.01, 0.01])], 0.7)
    with pytest.raises(blocks.BlockError):
        blocks.worst_supply([("top", 5.0, 0.0, np.array([2e8, 3e8]), np.array([0.1, 0.1]))], 0.7)
    with pytest.raises(blocks.BlockError):
        blocks.worst_supply([("top", 5.0, 0.0, FREQS, np.array([0.1, 0.1]))], 0.7)

@pytest.mark.parametrize("charge_fc", [-0.55, 0.3])
def test_fit_params_puts_the_model_offset_at_the_pfd_run(charge_fc):
    from riolock import model

    result = block_result(charge_fc)
    params = blocks.fit_params(result, "tt")
    measured = blocks.pfd_offset(result["figures"])
    assert model.static_offset(params, result["points"][1]) == pytest.approx(measured, rel=1e-9)
    assert params.wide_threshold == result["wide_threshold"]
    print(f"zero-lag charge {charge_fc:+.2f} fC: model offset {measured * 1e12:+.2f} ps, "
          f"skew {params.pfd_skew * 1e12:+.2f} ps")


# Whole cycle of the PFD run

def test_cycle_charge_adds_the_idle_current_and_the_tail():
    charge = blocks.cycle_charge(-0.70e-15, -15e-9, 0.004e-15, 0.2)
    assert charge == pytest.approx(-0.70e-15 - 15e-9 * 0.8 * 2.5e-9 + 0.004e-15)
    assert blocks.cycle_charge(-0.70e-15, -15e-9, 0.0, 1.0) == pytest.approx(-0.70e-15)
    print(f"cycle charge: {charge * 1e15:+.4f} fC from -0.7 fC to the stop and -15 nA idle")


def test_pfd_tail_is_the_whole_cycle_beyond_the_idle_current(tmp_path, monkeypatch):
    seen = []

    def pfd_run(folder, header, netlist, vctrl, lags, flags, vdd, nodeset, stop_after, **deck):
        # Pulses of -0.7 fC, 20 nA idle and a further 0.003 fC from the half period on
        seen.append((stop_after, deck))
        charge = -0.7e-15 + 20e-9 * stop_after * 2.5e-9 + (0.003e-15 if stop_after > 0.5 else 0.0)
        return [{"lag": 0.0, "stop_charge": charge, "idle": 20e-9}]

    monkeypatch.setattr(blocks, "pfd_pump", pfd_run)
    tail, short, whole = blocks.pfd_tail(tmp_path, "", "", 0.4, stop_after=0.2, step=3e-12)
    assert tail == pytest.approx(0.003e-15, abs=1e-22)
    assert [stop for stop, _ in seen] == [0.2, 1.0]
    assert all(deck == {"step": 3e-12} for _, deck in seen)
    assert whole["stop_charge"] > short["stop_charge"]
    print(f"pfd tail: {tail * 1e15:+.4f} fC beyond the idle current")


def flag_cases(trip, offset=3e-12, lags=(0.0, 10e-12, -10e-12, 20e-12, 25e-12, 30e-12, 35e-12, 40e-12)):
    """PFD cases whose pulse difference is the lag plus an offset, flagged beyond a trip lag."""
    return [{"lag": lag, "up": 40e-12 + max(lag, 0) + offset, "dn": 40e-12 + max(-lag, 0),
             "wide": 1.0 if lag > trip else 0.0} for lag in lags]


@pytest.mark.parametrize("trip, lag", [(27e-12, 27.5e-12), (12e-12, 15e-12)])
def test_wide_window_reads_the_lag_of_the_flag(trip, lag):
    for cases in (flag_cases(trip), list(reversed(flag_cases(trip)))):
        window = blocks.wide_window(cases)
        assert window["lag"] == pytest.approx(lag)
        assert window["difference"] == pytest.approx(lag + 3e-12)
    print(f"flag trips past {trip * 1e12:.0f} ps: window {lag * 1e12:.1f} ps of lag")


@pytest.mark.parametrize("cases, words", [
    (flag_cases(50e-12), "misses every lag"),
    (flag_cases(-1.0), "does not separate"),
    ([{**case, "wide": 1.0 if case["lag"] == 25e-12 else 0.0} for case in flag_cases(50e-12)], "does not separate"),
    ([{**case, "up": float("nan")} for case in flag_cases(27e-12)], "up is nan"),
    ([{key: value for key, value in case.items() if key != "wide"} for case in flag_cases(27e-12)], "wide is None"),
])
def test_wide_window_refuses_a_flag_it_cannot_read(cases, words):
    with pytest.raises(blocks.BlockError, match=words):
        blocks.wide_window(cases)
    print(f"wide window: refused ({words})")


# Supply current at enable

def start_wave(peak_at, peak=18e-3):
    time = np.linspace(0, 60e-9, 3001)
    supply = 2e-3 * (time > 1e-9) + peak * np.exp(-((time - peak_at) / 1e-9) ** 2)
    return {"time": time, "supply": supply}


@pytest.mark.parametrize("peak_at", [3e-9, 22e-9])
def test_supply_peak_reads_the_largest_current_after_enable(peak_at):
    peak, when = blocks.supply_peak(start_wave(peak_at), 1e-9)
    assert peak == pytest.approx(20e-3, rel=1e-3)
    assert when == pytest.approx(peak_at - 1e-9, abs=0.05e-9)
    print(f"supply peak {peak * 1e3:.2f} mA {when * 1e9:.2f} ns after enable")


def test_supply_peak_ignores_the_time_before_enable():
    wave = start_wave(30e-9, peak=1e-3)
    wave["supply"][wave["time"] < 1e-9] = 50e-3
    peak, _ = blocks.supply_peak(wave, 1e-9)
    assert peak == pytest.approx(3e-3, rel=1e-3)
    print(f"supply peak after enable {peak * 1e3:.2f} mA, the 50 mA before it left out")


@pytest.mark.parametrize("change", ["nan", "short"])
def test_supply_peak_refuses_a_garbled_wave(change):
    wave = start_wave(3e-9)
    if change == "nan":
        wave["supply"][500] = float("nan")
        enable = 1e-9
    else:
        enable = 59.999e-9
    with pytest.raises(blocks.BlockError):
        blocks.supply_peak(wave, enable)
    print(f"supply peak: {change} wave refused")


# Supply ramp of the operating point fallback

RAMP_DECK = """* ramp test
.include header.spice
vdd vdd 0 {vdd}
ven enable 0 {vdd}
r1 vdd mid 1k
r2 mid 0 3k
r3 enable en_b 1k
c1 en_b 0 10f
.nodeset v(mid)=0.1
.ic v(en_b)=0
.control
op
print v(mid)
.endc
.end
"""


def test_ramp_deck_raises_supply_and_enable_together():
    deck = blocks.ramp_deck(RAMP_DECK, "ramp")
    assert "vdd vdd 0 pwl(0 0 1.0000e-09 {vdd})" in deck
    assert "ven enable 0 pwl(0 0 1.0000e-09 {vdd})" in deck
    assert ".nodeset" not in deck and ".ic" not in deck and "print v(mid)" not in deck
    assert "write ramp.raw" in deck
    assert re.search(r"^tran .* uic$", deck, re.M)
    print("ramp deck: supply and enable rise together from zero nodes, no node set")


def test_ramp_deck_refuses_a_deck_without_its_sources():
    with pytest.raises(blocks.BlockError, match="0 vdd and 1 enable"):
        blocks.ramp_deck(RAMP_DECK.replace("vdd vdd 0 {vdd}", "vsupply vdd 0 {vdd}"), "ramp")
    print("ramp deck without a vdd source: refused")


def test_ramp_nodes_read_the_last_point(tmp_path):
    space = blocks.Workspace(tmp_path, "* test\n.param vdd=0.7\n", "")
    nodes = blocks.ramp_nodes(space, "ramp", RAMP_DECK)
    assert nodes["mid"] == pytest.approx(0.525, abs=1e-4)
    assert nodes["en_b"] == pytest.approx(0.7, abs=1e-3)
    assert "time" not in nodes and not any("#" in name for name in nodes)
    print(f"ramp's last point: {nodes}")


# Regulator noise and supply path by device

def test_device_group_drops_the_letter_and_bus_index():
    assert blocks.device_group("n.xreg.nina[1]") == "xreg.nina"
    assert blocks.device_group("xreg.Nina[3]") == "xreg.nina"
    assert blocks.device_group("r.xreg.rsense") == "xreg.rsense"
    assert blocks.device_group("nload") == "nload"
    print("device groups: bus index and device letter dropped")


def test_noise_by_group_adds_the_units_and_sorts():
    freqs = np.array([1e6, 1e7, 1e8])
    devices = {"n.xreg.nina[1]": np.full(3, 1e-18), "n.xreg.nina[2]": np.full(3, 1e-18),
               "n.xreg.nlda[1]": np.array([1e-18, 3e-18, 3e-18]), "nload": np.full(3, 1e-20)}
    parts = blocks.noise_by_group(devices, freqs, at=2e7)
    assert [name for name, _ in parts] == ["xreg.nlda", "xreg.nina", "nload"]
    assert dict(parts)["xreg.nina"] == pytest.approx(2e-18)
    assert dict(parts)["xreg.nlda"] == pytest.approx(1e-18 + 2e-18 * np.log(2) / np.log(10))
    print(f"noise by group: {parts}")


@pytest.mark.parametrize("devices, at, words", [
    ({}, 2e7, "no device"),
    ({"n.xreg.nina[1]": np.full(3, 1e-18)}, 2e9, "outside"),
    ({"n.xreg.nina[1]": np.array([1e-18, np.nan, 1e-18])}, 2e7, "garbled"),
    ({"n.xreg.nina[1]": np.full(2, 1e-18)}, 2e7, "garbled"),
])
def test_noise_by_group_refuses_a_garbled_run(devices, at, words):
    with pytest.raises(blocks.BlockError, match=words):
        blocks.noise_by_group(devices, np.array([1e6, 1e7, 1e8]), at=at)
    print(f"noise by group: refused ({words})")


SPLIT_CELLS = """.subckt regulator vctrl vreg enable ibias_reg vdd vss
Nlda[1] d1 d1 lda vdd pmos_lvt l=20n nfin=24
Nlda[2] d1 d1 lda vdd pmos_lvt l=20n nfin=24
Npass vreg pg vdd
+ vdd pmos_lvt l=20n nfin=4
Nina[1] d1 vctrl tail vss nmos_lvt l=20n nfin=2
Cdec vreg vss 1p
.ends
.subckt bias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd vss
R1 vdd vmid 10k
.ends
"""


def test_split_supply_gives_each_group_its_own_port():
    text, added = blocks.split_supply(SPLIT_CELLS, {"regulator": "vdd", "bias": "vdd"})
    assert added == {"regulator": ["vdd_nlda", "vdd_npass"], "bias": ["vdd_r1"]}
    assert ".subckt regulator_split vctrl vreg enable ibias_reg vdd vss vdd_nlda vdd_npass" in text
    assert "Nlda[2] d1 d1 lda vdd_nlda pmos_lvt l=20n nfin=24" in text
    assert "Npass vreg pg vdd_npass vdd_npass pmos_lvt l=20n nfin=4" in text
    assert "Nina[1] d1 vctrl tail vss nmos_lvt" in text and "R1 vdd_r1 vmid 10k" in text
    print(f"split supply: {added}")


def test_split_supply_refuses_a_cell_it_cannot_find():
    with pytest.raises(blocks.BlockError, match="no subcircuit regulator"):
        blocks.split_supply(".subckt bias a vdd\nR1 a vdd 1k\n.ends\n", {"regulator": "vdd"})
    with pytest.raises(blocks.BlockError, match="no device of bias touches vdd"):
        blocks.split_supply(".subckt bias a vdd\nR1 a 0 1k\n.ends\n", {"bias": "vdd"})
    print("split supply of a missing or unfed cell: refused")


def path_log(values):
    return "\n".join(f"path {name} {value.real:.6e} {value.imag:.6e}" for name, value in values.items())


def test_supply_paths_read_each_part_and_the_whole(tmp_path, monkeypatch):
    parts = {"xbias.r1": 0.001 + 0j, "xreg.nlda": 0.87 - 0.1j, "xreg.npass": -0.855 + 0.1j}
    seen = []

    def run(self, name, text):
        seen.append(text)
        return path_log({**parts, "whole": sum(parts.values())})

    monkeypatch.setattr(blocks.Workspace, "run", run)
    monkeypatch.setattr(blocks.sim, "kit_cells", lambda: "")
    found, whole = blocks.supply_paths(tmp_path, "* tt\n.param vdd=0.7\n", SPLIT_CELLS, 0.34, 0.1, 12.0)
    assert [name for name, _ in found] == ["xreg.nlda", "xreg.npass", "xbias.r1"]
    assert whole == pytest.approx(0.016 + 0j)
    deck = seen[0]
    assert "xreg vctrl vreg enable ibias_reg vdd 0 xreg_vdd_nlda xreg_vdd_npass regulator_split" in deck
    assert "vs1 xreg_vdd_nlda 0 dc {vdd} ac 0" in deck
    assert deck.count("ac lin 1 1.0000e+08 1.0000e+08") == 4
    print(f"supply paths: {found}, whole {whole}")


@pytest.mark.parametrize("log, words", [
    ("path xbias.r1 1e-3 0\npath xreg.nlda 0.8 0\npath whole 0.8 0", "no value for xreg.npass"),
    ("path xbias.r1 1e-3 0\npath xreg.nlda 0.8 0\npath xreg.npass nan 0\npath whole 0.8 0", "not finite"),
    ("path xbias.r1 1e-3 0\npath xreg.nlda 0.8 0\npath xreg.npass O.1 0\npath whole 0.8 0", "unreadable"),
])
def test_supply_paths_refuse_a_failed_read(tmp_path, monkeypatch, log, words):
    monkeypatch.setattr(blocks.Workspace, "run", lambda self, name, text: log)
    monkeypatch.setattr(blocks.sim, "kit_cells", lambda: "")
    with pytest.raises(blocks.BlockError, match=words):
        blocks.supply_paths(tmp_path, "* tt\n.param vdd=0.7\n", SPLIT_CELLS, 0.34, 0.1, 12.0)
    print(f"supply paths: refused ({words})")


def test_window_top_is_vhigh_inside_the_span():
    assert blocks.window_top({"vhigh": 0.48}, 0.558) == 0.48
    assert blocks.window_top({"vhigh": 0.60}, 0.558) == 0.558
    print("window top: vhigh, held inside the span")
