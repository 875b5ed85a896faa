"""Matching bench over mismatch seeds"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from riolock import blocks, measure, mismatch, model, sim, workers
from riolock.merge import merge_units
from riolock.params import ParameterError, Params

ROOT = Path(__file__).resolve().parent.parent

# Fixed seeds and the specification's threshold sigma, on every transistor instance of these
# cells. Each shift comes from the seed and the instance's own name, so a seed is one die in
# every deck of the bench.
SEEDS = tuple(range(1, 11))
SIGMA = 0.015
CELLS = ("bias", "pfd", "charge_pump", "loop_filter", "regulator", "ring", "level_shifter")

# The ring runs, stand-ins and the regulator's .ac are taken in band 0, where the blocks bench
# finds the regulator's least margin. The loop's bandwidth follows Sv, which barely moves with
# the band.
BAND = 0
SPAN_SHARES = (0.1, 0.9)
POINT_NAMES = ("10 %", "lock", "90 %")

# The supply row is read on each die's regulator where the blocks bench finds it worst: the
# span's ends in bands 0 and 7 and the top of the lock window, each with the nominal ring's Sv
# and Svdd there.
SUPPLY_BANDS = (0, 7)

# The lock flag is read at the die's static phase error plus this margin, on the same side. The
# flag case must sit within FLAG_TOLERANCE of that lag, and a die that needs more than
# FLAG_RUNS flag cases fails.
FLAG_MARGIN = 10e-12
FLAG_TOLERANCE = 1e-12
FLAG_RUNS = 3

# Each die's pump is read at its own operating point at the span's ends and the lock point, each
# started from the nominal die's nodes there. DC sweeps of the unmerged pump need gmin stepping
# at nearly every point, from 0.1 V upwards or from the span's top down.

# PFD and pump runs of the dies (doc/mismatch_bench.md). A die's deck stops at PFD_STOP of the
# reference period, and the rest of its cycle is its own idle current over the remaining time
# plus the nominal die's remainder beyond that, read from a deck that runs the whole period.
# The step was chosen against 0.25 ps runs ("Time step of the ring decks", PFD and pump decks).
PFD_STEP = 1e-12
PFD_LEAD = 0.05e-9
PFD_STOP = 0.12
NOMINAL_LAG = 10e-12

FORMATS = {
    "static_phase_ps": ".2f", "wide_at_lock": "d", "reg_pm_deg": ".1f", "reg_bw_mhz": ".1f",
    "pll_bw_min_mhz": ".2f", "pll_bw_max_mhz": ".2f", "pll_pm_deg": ".1f",
    "pump_mismatch_pct": ".2f", "tracking_mv": ".2f", "supply_sens_pct": ".4f",
}

# (figure, which seed is worst, the words of its say line)
WORST = (
    ("static_phase_ps", "abs", "static phase error"),
    ("reg_pm_deg", "min", "regulator phase margin at the span's ends"),
    ("reg_bw_mhz", "min", "regulator bandwidth at the span's ends"),
    ("pll_bw_min_mhz", "min", "least PLL bandwidth"),
    ("pll_bw_max_mhz", "max", "greatest PLL bandwidth"),
    ("pll_pm_deg", "min", "least PLL phase margin"),
    ("pump_mismatch_pct", "abs", "pump up and down mismatch over the span"),
    ("tracking_mv", "abs", "vreg - vctrl at the span's ends"),
    ("supply_sens_pct", "max", "supply sensitivity at the row's worst points"),
)

# Figures also judged at the mean and three sample deviations over the seeds, on the side that
# faces the limit: (figure of each die, side, name of the three-sigma figure, format)
SPREAD = (
    ("static_phase_ps", "far", "static_phase_3sigma_ps", ".2f"),
    ("reg_pm_deg", "low", "reg_pm_3sigma_deg", ".1f"),
    ("reg_bw_mhz", "low", "reg_bw_3sigma_mhz", ".1f"),
    ("pll_bw_min_mhz", "low", "pll_bw_min_3sigma_mhz", ".2f"),
    ("pll_bw_max_mhz", "high", "pll_bw_max_3sigma_mhz", ".2f"),
    ("pll_pm_deg", "low", "pll_pm_3sigma_deg", ".1f"),
    ("supply_sens_pct", "high", "supply_sens_3sigma_pct", ".4f"),
)
SIDE_WORDS = {"far": "mean and 3 sigma, larger magnitude", "low": "mean - 3 sigma", "high": "mean + 3 sigma"}

# Seeds run in worker processes, each in its own folder with one ngspice run at a time
WORKERS = 3


class MismatchError(RuntimeError):
    """A run or reading that fails a seed or the bench."""


def say(text):
    print(f"mismatch: {text}", flush=True)


def setup(corner=None):
    """Work folder, corner, supply, header and leaf-cell netlist, from signoff or built here."""
    return sim.bench_inputs("mismatch", corner)


def die_netlist(netlist, seed):
    return mismatch.with_mismatch(netlist, seed, SIGMA, cells=list(CELLS), by_name=True)


# Operating points

def node_values(log, prefixes, top=()):
    """Node voltages that 'print all' wrote after an operating point, for the nodes under the
    given instance prefixes and the named top-level nodes.

    Device-internal nodes of the compact model (with '#') and kit cells' nodes are left out, as
    they differ between the merged and the unmerged netlist.
    """
    values = {}
    for match in re.finditer(r"^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        name = match.group(1).lower()
        if name.startswith(prefixes) or name in top:
            values[name] = float(match.group(2))
    if not values:
        raise MismatchError("the operating point printed no node of " + ", ".join(prefixes))
    return values


BIAS_NODES = ("vref_cp", "vmid", "vlow", "vhigh", "ibias_reg", "ibias_buf")


def pump_deck(nodeset, analysis):
    """Both pump sides on one bias copy, up held on in one and down in the other."""
    return blocks.PUMP_DECK + f"""{blocks._nodeset(nodeset)}
.option method=trap
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
{analysis}
.endc
.end
"""


# Starts of a die's operating point, in the order tried
STARTS = ("nominal nodes", "no node set", "supply ramp")
START_WORDS = {"nominal nodes": "the nominal die's nodes", "no node set": "no node set",
               "supply ramp": "the last point of a supply ramp"}


def with_fallback(name, attempt, ramp, nodeset):
    """attempt(nodeset, start)'s result and the start that gave it.

    An operating point from the nominal die's nodes can fail on a sound die, with every node NaN,
    so the same deck then runs without a node set, and then from the node voltages that ramp()
    returns at the end of a supply ramp. The figures always come from attempt's own operating
    point, never from the ramp.
    """
    errors = []
    for start in STARTS:
        if start == "nominal nodes" and not nodeset:
            continue
        try:
            guess = nodeset if start == "nominal nodes" else ramp() if start == "supply ramp" else None
            return attempt(guess, start), start
        except (RuntimeError, ValueError, measure.WaveformError) as error:
            errors.append(f"from {START_WORDS[start]}: {error}")
    raise MismatchError(f"{name}: no operating point " + "; ".join(errors))


def suffix(start):
    """Deck name suffix of a start, so that each attempt keeps its own log."""
    return {"nominal nodes": "", "no node set": "_bare", "supply ramp": "_ramp"}[start]


def pump_operating_point(folder, header, netlist, vctrl, vdd):
    """Every bias and pump node of the pump deck at one vctrl."""
    space = blocks.Workspace(folder, header, netlist, vdd)
    log = space.run("pump_op", pump_deck(None, f"alter vctrl dc = {vctrl:.5f}\nop\nprint all"))
    return node_values(log, ("xbias.", "xup.", "xdn."), BIAS_NODES)


def pump_points(folder, header, netlist, points, vdd, nodesets, starts=None):
    """Up and down currents of one die at each point, each its own deck from its own nodeset.

    starts, a dict, gets the start of each point's operating point.
    """
    up, down = [], []
    for index, (point, nodeset) in enumerate(zip(points, nodesets)):
        space = blocks.Workspace(folder / f"point{index}", header, netlist, vdd)
        analysis = f"alter vctrl dc = {point:.5f}\nop\nprint i(vmup) i(vmdn)"

        def attempt(guess, start, index=index, space=space, analysis=analysis):
            log = space.run(f"pump_point{index}{suffix(start)}", pump_deck(guess, analysis))
            return blocks._printed(log, ["i(vmup)", "i(vmdn)"])

        def ramp(index=index, space=space, analysis=analysis):
            return blocks.ramp_nodes(space, f"pump_ramp{index}", pump_deck(None, analysis))

        values, start = with_fallback(f"pump at {point:.4f} V", attempt, ramp, nodeset)
        if starts is not None:
            starts[f"pump {POINT_NAMES[index] if len(points) == len(POINT_NAMES) else index}"] = start
        up.append(values["i(vmup)"])
        down.append(-values["i(vmdn)"])
    return {"vctrl": np.array(points), "up": np.array(up), "down": np.array(down)}


# Nominal die

@dataclass
class Nominal:
    """Span, lock point, filter, band-0 tuning, ring stand-ins and operating points of the die
    without mismatch, and its PFD gain over the DC current of each side at lock."""

    span: tuple
    vmid: float
    vlow: float
    vhigh: float
    points: list
    filter: dict
    tuning: blocks.Tuning
    standins: list = field(default_factory=list)
    nodesets: dict = field(default_factory=dict)
    gain_ratio: dict = field(default_factory=dict)
    tail: float = 0.0
    supply: list = field(default_factory=list)


@dataclass
class SupplyPoint:
    """One point of the supply row: band, where, vctrl, the nominal ring's Sv and Svdd there, and
    the stand-in of the extra regulator case, or None where a span case of band 0 serves."""

    band: int
    where: str
    vctrl: float
    sv: float
    svdd: float
    fit: tuple

    @property
    def label(self):
        return f"band {self.band} at {self.where}"


def die_supply(points, cases, vdd):
    """Worst supply row figure of one die (%/%), its point's label and frequency, from the die's
    regulator case for each point (worst_supply of the blocks bench)."""
    if len(points) != len(cases):
        raise MismatchError(f"{len(cases)} regulator cases for {len(points)} supply points")
    found = []
    for point, case in zip(points, cases):
        if case.supply is None:
            raise MismatchError(f"{point.label}: the regulator case has no supply rejection")
        found.append(blocks.worst_supply([(point.label, point.sv, point.svdd, *case.supply)], vdd))
    return max(found, key=lambda item: item[0])


def measure_nominal(work, header, netlist, vdd):
    """Nominal die on the merged netlist, whose node names are those of the unmerged one."""
    merged = merge_units(netlist)
    say(f"nominal: {merged.summary()}")
    args = (work / "nominal", header, merged.text)
    sweep = blocks.pump_sweep(*args, vdd=vdd)
    low, high = blocks.pump_span(sweep)
    points = [low + SPAN_SHARES[0] * (high - low), sweep["vmid"], low + SPAN_SHARES[1] * (high - low)]
    say(f"nominal: control span {low:.3f} to {high:.3f} V, points {', '.join(f'{p:.4f}' for p in points)} V "
        f"(10 %, vmid, 90 %)")
    filter_values = blocks.loop_filter(*args, vdd=vdd)
    nodesets = {"pump": [pump_operating_point(work / "nominal" / f"pump_op{index}", header, merged.text, point, vdd)
                         for index, point in enumerate(points)]}

    # Ring in one band at the three points, for Sv and the stand-ins, and in the supply row's
    # other bands at the span's ends
    ends = (points[0], points[2])
    runs = [blocks.RingRun(BAND, point, supply=True) for point in points]
    runs += [blocks.RingRun(band, point, supply=True) for band in SUPPLY_BANDS if band != BAND for point in ends]
    blocks.ring_runs(*args, runs, "ring", vdd=vdd)
    tuning = blocks.Tuning(vdd)
    for run in runs:
        tuning.add(run)

    # Top of the lock window, kept out of the tuning curve as in the blocks bench
    top = blocks.window_top(sweep, high)
    window = [blocks.RingRun(band, top, supply=True, period=1 / tuning.frequency(band, top)) for band in SUPPLY_BANDS]
    blocks.ring_runs(*args, window, "ring_window", vdd=vdd)
    tops = blocks.Tuning(vdd)
    for run in window:
        tops.add(run)

    rows = [tuning.row(BAND, point) for point in points]
    supply_rows = [(band, name, point, tuning.row(band, point)) for band in SUPPLY_BANDS if band != BAND
                   for name, point in zip((POINT_NAMES[0], POINT_NAMES[2]), ends)]
    supply_rows += [(band, "window top", top, tops.row(band, top)) for band in SUPPLY_BANDS]
    fits = blocks.standins(*args, [(row["vreg"], row["current"], row["conductance"])
                                   for row in rows + [row for *_, row in supply_rows]], vdd=vdd)
    fits, supply_fits = fits[:len(rows)], fits[len(rows):]
    for name, row in zip(POINT_NAMES, rows):
        say(f"nominal: band {BAND} at {name} (vreg {row['vreg']:.4f} V): {math.exp(row['logf']) / 1e9:.3f} GHz, "
            f"Sv {row['sv']:.2f} /V, Svdd {row['svdd']:.3f} /V, ring {row['current'] * 1e6:.1f} uA, "
            f"{row['conductance'] * 1e3:.3f} mS")
    for band, name, point, row in supply_rows:
        say(f"nominal: band {band} at {name} (vreg {point:.4f} V): {math.exp(row['logf']) / 1e9:.3f} GHz, "
            f"Sv {row['sv']:.2f} /V, Svdd {row['svdd']:.3f} /V")
    say(f"nominal: supply row read at the span's ends in bands {', '.join(map(str, SUPPLY_BANDS))} and at the "
        f"top of the lock window, vctrl {top:.4f} V (vhigh {sweep['vhigh']:.4f} V)")
    supply = [SupplyPoint(BAND, POINT_NAMES[index], points[index], rows[index]["sv"], rows[index]["svdd"], None)
              for index in (0, 2)]
    supply += [SupplyPoint(band, name, point, row["sv"], row["svdd"], fit)
               for (band, name, point, row), fit in zip(supply_rows, supply_fits)]

    # Regulator at lock, whose nodes start every die's regulator cases
    case = blocks.RegulatorCase("reg", sweep["vmid"], *fits[1])
    blocks.regulator(work / "nominal" / "regulator", header, merged.text, [case], vdd=vdd)
    nodesets["regulator"] = {**{name: value for name, value in case.nodes.items() if name.startswith("xreg.")},
                             **{name: value for name, value in nodesets["pump"][1].items()
                                if name.startswith("xbias.") or name in BIAS_NODES}}

    # PFD and pump at lock, for each side's gain over its DC current and the die's start
    folder = work / "nominal" / "pfd"
    lags = (0.0, NOMINAL_LAG, -NOMINAL_LAG)
    try:
        cases = blocks.pfd_pump(folder, header, merged.text, sweep["vmid"], lags=lags, flags=(), vdd=vdd,
                                step=PFD_STEP, stop_after=PFD_STOP, lead=PFD_LEAD, print_op=True)
        log = (folder / "pfd.log").read_text(errors="replace")
        nodesets["pfd"] = node_values(log, ("xbias.", "xcase0.xpump."), BIAS_NODES)
    except RuntimeError as error:
        # The plain operating point leaves the detector's dynamic nodes floating, and at ss with the
        # wire load doubled it finds no solution. The transient starts from the detector's initial
        # state, so the dies then start from the bias alone.
        if "operating point" not in str(error).lower():
            raise
        say("nominal: the PFD deck's plain operating point failed, so the dies' PFD decks start from the bias nodes")
        cases = blocks.pfd_pump(folder, header, merged.text, sweep["vmid"], lags=lags, flags=(), vdd=vdd,
                                step=PFD_STEP, stop_after=PFD_STOP, lead=PFD_LEAD)
        nodesets["pfd"] = {name: value for name, value in nodesets["pump"][1].items()
                           if name.startswith("xbias.") or name in BIAS_NODES}
    tail = nominal_tail(work / "nominal", header, merged.text, sweep["vmid"], vdd, nodesets["pfd"])
    up, down = blocks.pump_at(sweep, sweep["vmid"])
    gains = {"up": (cases[1]["charge"] - cases[0]["charge"]) / NOMINAL_LAG,
             "dn": (cases[0]["charge"] - cases[2]["charge"]) / NOMINAL_LAG}
    ratio = {"up": gains["up"] / up, "dn": gains["dn"] / down}
    say(f"nominal: pfd gain at lock up {gains['up'] * 1e6:.1f} uA ({ratio['up']:.3f} of DC), "
        f"dn {gains['dn'] * 1e6:.1f} uA ({ratio['dn']:.3f} of DC), zero-lag charge {cases[0]['charge'] * 1e15:+.3f} fC")
    return Nominal((low, high), sweep["vmid"], sweep["vlow"], sweep["vhigh"], points, filter_values, tuning, fits,
                   nodesets, ratio, tail, supply)


def nominal_tail(folder, header, netlist, vctrl, vdd, nodeset):
    """Charge of the nominal die's cycle at zero lag after the stop, beyond its idle current."""
    tail, short, whole = blocks.pfd_tail(folder, header, netlist, vctrl, vdd=vdd, nodeset=nodeset, step=PFD_STEP,
                                         stop_after=PFD_STOP, lead=PFD_LEAD)
    say(f"nominal: zero-lag charge {short['stop_charge'] * 1e15:+.4f} fC to the stop and "
        f"{whole['stop_charge'] * 1e15:+.4f} fC over the whole cycle; idle current {short['idle'] * 1e9:+.2f} nA, "
        f"so the rest of the cycle beyond it holds {tail * 1e15:+.4f} fC")
    return tail


# Pump sweeps

def pump_mismatch(sweep):
    """Largest up and down difference over the sweep, as a share of their mean, with its sign."""
    up, down = sweep["up"], sweep["down"]
    share = (up - down) / ((up + down) / 2)
    return float(share[np.argmax(np.abs(share))])


# Phase detector and pump at lock

def pfd_case(folder, header, netlist, vctrl, lag, vdd, nodeset=None, tail=0.0, stop_after=PFD_STOP):
    """One PFD and pump case at one lag, the pump attached, with the charge of its whole cycle.

    charge is the charge read to the stop, plus the idle current over the rest of the period and
    the nominal die's tail beyond it; stop_charge is the charge read to the stop alone; start is
    the start of its operating point.
    """
    deck = dict(lags=(lag,), flags=(), vdd=vdd, step=PFD_STEP, stop_after=stop_after, lead=PFD_LEAD)

    def attempt(guess, start):
        cases = blocks.pfd_pump(Path(folder) / suffix(start).lstrip("_"), header, netlist, vctrl, nodeset=guess,
                                tail=tail, **deck)
        case = checked_case(cases, lag)
        case["stop_charge"] = float(cases[0]["stop_charge"])
        return case

    def ramp():
        return blocks.pfd_pump(Path(folder) / "ramp", header, netlist, vctrl, ramp=True, **deck)

    case, start = with_fallback(f"pfd lag {lag * 1e12:+.2f} ps", attempt, ramp, nodeset)
    case["start"] = start
    return case


def checked_case(cases, lag):
    """The single case of a PFD run, with every number present and finite."""
    if not isinstance(cases, list) or len(cases) != 1:
        raise MismatchError(f"pfd lag {lag * 1e12:+.1f} ps: expected one case, got {cases!r}")
    case = cases[0]
    for key in ("lag", "up", "dn", "charge", "wide", "idle"):
        value = case.get(key) if isinstance(case, dict) else None
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MismatchError(f"pfd lag {lag * 1e12:+.1f} ps: {key} is {value!r}")
    if abs(case["lag"] - lag) > 1e-15:
        raise MismatchError(f"pfd run returned lag {case['lag'] * 1e12:+.2f} ps for {lag * 1e12:+.2f} ps")
    return {key: float(case[key]) for key in ("lag", "up", "dn", "charge", "wide", "idle")}


def static_error(zero_charge, lag, charge):
    """Lag of zero net charge and the moving side's gain, from the charge of a cycle at zero lag
    and at one lag on the moving side."""
    if lag == 0 or lag * zero_charge > 0:
        raise MismatchError(f"a lag of {lag * 1e12:+.2f} ps is not on the moving side for a zero-lag "
                            f"charge of {zero_charge * 1e15:+.3f} fC")
    gain = (charge - zero_charge) / lag
    if not gain > 0:
        raise MismatchError(f"charge {zero_charge * 1e15:+.3f} fC at zero lag and {charge * 1e15:+.3f} fC at "
                            f"{lag * 1e12:+.2f} ps give a pump gain of {gain * 1e6:.2f} uA")
    return blocks.static_error(zero_charge, gain), gain


def flag_lag(error, side):
    return error + (FLAG_MARGIN if side == "up" else -FLAG_MARGIN)


def pfd_die(run, predicted_gain):
    """Static phase error, moving side, its gain and the wide flag of one die.

    run(lag) gives one checked PFD case. The zero-lag case sets the moving side,
    predicted_gain(side) places the first flag case, and the flag case's charge then gives the
    die's own gain and static error. A flag case more than FLAG_TOLERANCE from the error plus
    FLAG_MARGIN runs again at the corrected lag.
    """
    zero = run(0.0)
    side = model.moving_side(zero["charge"])
    predicted = predicted_gain(side)
    if not predicted > 0:
        raise MismatchError(f"the pump's {side} gain is predicted at {predicted} A at lock")
    lag = flag_lag(-zero["charge"] / predicted, side)
    cases = [zero]
    for _ in range(FLAG_RUNS):
        case = run(lag)
        cases.append(case)
        error, gain = static_error(zero["charge"], lag, case["charge"])
        target = flag_lag(error, side)
        if abs(target - lag) <= FLAG_TOLERANCE:
            return {"side": side, "error": error, "gain": gain, "predicted": predicted, "flag_lag": lag,
                    "wide": case["wide"] > 0.5, "cases": cases}
        lag = target
    raise MismatchError(f"the flag case is still {abs(target - lag) * 1e12:.2f} ps from the static error "
                        f"plus {FLAG_MARGIN * 1e12:.0f} ps after {FLAG_RUNS} runs")


# Model loop of one die

def die_params(nominal, corner, vdd, sweep, offsets, side, scale, hreg):
    """Model parameters of one die: its pump, its regulator offsets and response, nominal Sv."""
    points = nominal.points

    def vreg_at(vctrl):
        return vctrl + float(np.interp(vctrl, points, offsets))

    volts = [point + offset for point in points for offset in (-blocks.PAIR, blocks.PAIR)]
    pump_volts = list(sweep["vctrl"])
    zeros, poles = hreg
    return Params(
        corner=corner, fref=blocks.FREF, vdd=vdd,
        vmid=nominal.vmid, vlow=nominal.vlow, vhigh=nominal.vhigh,
        span_low=nominal.span[0], span_high=nominal.span[1],
        tune_vctrl=volts, tune_freq=[[nominal.tuning.frequency(BAND, vreg_at(v)) for v in volts]],
        hreg_zeros=zeros, hreg_poles=poles,
        icp_vctrl=pump_volts,
        icp_up=[blocks.pump_at(sweep, v)[0] for v in pump_volts],
        icp_dn=[blocks.pump_at(sweep, v)[1] for v in pump_volts],
        pump_gain_side=side, pump_gain_scale=scale,
        r_ohm=nominal.filter["r"], c1_f=nominal.filter["c1"], c2_f=nominal.filter["c2"],
    ).check()


# One die

def measure_die(work, header, netlist, nominal, corner, vdd, seed):
    """Every figure of one seed, from its pump, PFD and regulator runs and the model."""
    text = die_netlist(netlist, seed)
    folder = work / f"seed{seed}"
    before = sim.cpu_seconds()
    starts = {}
    sweep = pump_points(folder / "pump", header, text, nominal.points, vdd, nominal.nodesets["pump"], starts)
    lock = nominal.vmid
    figures = {"pump_mismatch_pct": pump_mismatch(sweep) * 100}
    currents = [blocks.pump_at(sweep, point) for point in nominal.points]

    # Static phase error and wide flag at lock
    runs = []

    def run(lag):
        runs.append(lag)
        return pfd_case(folder / f"pfd{len(runs) - 1}", header, text, lock, lag, vdd, nominal.nodesets["pfd"],
                        nominal.tail)

    def predicted_gain(side):
        return nominal.gain_ratio[side] * currents[1][0 if side == "up" else 1]

    pfd = pfd_die(run, predicted_gain)
    for index, case in enumerate(pfd["cases"]):
        starts[f"pfd{index}"] = case["start"]
    figures["static_phase_ps"] = pfd["error"] * 1e12
    zero = pfd["cases"][0]
    stop_error = blocks.static_error(zero["stop_charge"], pfd["gain"])
    figures["wide_at_lock"] = int(pfd["wide"])
    scale = pfd["gain"] / currents[1][0 if pfd["side"] == "up" else 1]

    # Regulator on the nominal ring's stand-ins at the span's ends and the lock point, and at the
    # supply row's other points
    cases = [blocks.RegulatorCase(f"reg{index}", point, *fit, ac=True)
             for index, (point, fit) in enumerate(zip(nominal.points, nominal.standins))]
    extra = [blocks.RegulatorCase(f"supply{index}", point.vctrl, *point.fit, ac=True)
             for index, point in enumerate(item for item in nominal.supply if item.fit)]
    every = cases + extra

    def attempt(guess, start):
        return blocks.regulator(folder / f"regulator{suffix(start)}", header, text, every, vdd=vdd, nodeset=guess)

    def ramp():
        return blocks.regulator(folder / "regulator_ramp", header, text, every, vdd=vdd, ramp=True)

    _, starts["regulator"] = with_fallback("regulator", attempt, ramp, nominal.nodesets["regulator"])
    ends = iter([cases[0], cases[2]] + extra)
    supply_value, supply_label, supply_at = die_supply(nominal.supply, [next(ends) for _ in nominal.supply], vdd)
    figures["supply_sens_pct"] = supply_value
    margins, widths = [], []
    for case in cases:
        margins.append(measure.loop_margin(*case.loop)[1])
        widths.append(measure.bandwidth(*case.closed))
    offsets = [case.vreg - case.vctrl for case in cases]
    figures["reg_pm_deg"] = min(margins[0], margins[2])
    figures["reg_bw_mhz"] = min(widths[0], widths[2]) / 1e6
    figures["tracking_mv"] = max((offsets[0], offsets[2]), key=abs) * 1e3

    # Model loop with the die's pump gain and regulator at each point
    loops = []
    for point, case in zip(nominal.points, cases):
        fit = blocks.regulator_fit(*case.closed)
        params = die_params(nominal, corner, vdd, sweep, offsets, pfd["side"], scale, (fit["zeros"], fit["poles"]))
        fc, margin = model.crossover(params, 0, point)
        loops.append((fc / 1e6, margin, model.pump_gain(params, point)))
    figures["pll_bw_min_mhz"] = min(loop[0] for loop in loops)
    figures["pll_bw_max_mhz"] = max(loop[0] for loop in loops)
    figures["pll_pm_deg"] = min(loop[1] for loop in loops)

    say(f"seed {seed}: pump up/down " + ", ".join(
        f"{name} {up * 1e6:.1f}/{down * 1e6:.1f}" for name, (up, down) in zip(POINT_NAMES, currents))
        + f" uA, worst {figures['pump_mismatch_pct']:+.1f} % over the span")
    say(f"seed {seed}: pfd at zero lag up {pfd['cases'][0]['up'] * 1e12:.1f} ps, dn {pfd['cases'][0]['dn'] * 1e12:.1f} ps, "
        f"{pfd['cases'][0]['charge'] * 1e15:+.3f} fC; {pfd['side']} side moves, gain {pfd['gain'] * 1e6:.1f} uA "
        f"({scale:.3f} of DC, predicted {pfd['predicted'] * 1e6:.1f} uA from the nominal die); static error {pfd['error'] * 1e12:+.2f} ps; wide {'set' if pfd['wide'] else 'clear'} "
        f"at {pfd['flag_lag'] * 1e12:+.2f} ps ({len(pfd['cases'])} PFD runs)")
    say(f"seed {seed}: cycle at zero lag {zero['charge'] * 1e15:+.4f} fC, of which {(zero['charge'] - zero['stop_charge']) * 1e15:+.4f} fC "
        f"after the stop (idle {zero['idle'] * 1e9:+.2f} nA); read at the stop the static error would be "
        f"{stop_error * 1e12:+.2f} ps")
    say(f"seed {seed}: regulator " + ", ".join(
        f"{name} margin {pm:.1f} deg, bandwidth {width / 1e6:.0f} MHz, vreg - vctrl {offset * 1e3:+.1f} mV"
        for name, pm, width, offset in zip(POINT_NAMES, margins, widths, offsets)))
    say(f"seed {seed}: supply {supply_value:.4f} %/% at {supply_label}, {supply_at / 1e6:.4g} MHz")
    fallen = {deck: start for deck, start in starts.items() if start != "nominal nodes"}
    say(f"seed {seed}: operating points from " + ("the nominal die's nodes in every deck" if not fallen else
        ", ".join(f"{START_WORDS[start]} in {deck}" for deck, start in fallen.items())
        + " and the nominal die's nodes elsewhere"))
    say(f"seed {seed}: model " + ", ".join(
        f"{name} {fc:.2f} MHz, {pm:.1f} deg at {gain * 1e6:.1f} uA" for name, (fc, pm, gain) in zip(POINT_NAMES, loops)))
    say(f"seed {seed}: cpu {sim.cpu_seconds() - before:.1f} s")
    return figures


# Worst of the seeds

def worst(by_seed, kind):
    """Seed and value of the worst die: the largest, the smallest, or the largest in magnitude."""
    if not by_seed:
        raise MismatchError("no seed to take the worst of")
    for seed, value in by_seed.items():
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise MismatchError(f"seed {seed} has no figure ({value!r})")
    key = {"max": lambda item: item[1], "min": lambda item: -item[1], "abs": lambda item: abs(item[1])}[kind]
    return max(sorted(by_seed.items()), key=key)


def summary(results, seeds):
    """The bench's figures over every seed, each with the seed behind it."""
    missing = [seed for seed in seeds if seed not in results]
    if missing:
        raise MismatchError(f"no figures for seed {', '.join(map(str, missing))}")
    figures, behind = {}, {}
    for name, kind, _ in WORST:
        seed, value = worst({seed: results[seed].get(name) for seed in seeds}, kind)
        figures[name] = abs(value) if kind == "abs" else value
        behind[name] = (seed, value)
    flags = {seed: results[seed].get("wide_at_lock") for seed in seeds}
    garbled = [seed for seed, flag in flags.items() if flag not in (0, 1)]
    if garbled:
        raise MismatchError(f"seed {', '.join(map(str, garbled))} has no wide flag")
    flagged = [seed for seed in seeds if flags[seed]]
    figures["wide_at_lock"] = len(flagged)
    spread = seed_spread(results, seeds)
    return figures, behind, flagged, spread


def seed_spread(results, seeds):
    """Mean, sample deviation and three-sigma figure of each SPREAD figure over every seed."""
    missing = [seed for seed in seeds if seed not in results]
    if missing:
        raise MismatchError(f"no figures for seed {', '.join(map(str, missing))}")
    spread = {}
    for name, side, figure, _ in SPREAD:
        values = [results[seed].get(name) for seed in seeds]
        try:
            found = measure.three_sigma(values, side)
        except (measure.WaveformError, TypeError) as error:
            raise MismatchError(f"{name} over seeds {', '.join(map(str, seeds))}: {error}") from None
        if name == "static_phase_ps":
            found["figure"] = abs(found["figure"])
        spread[figure] = found
    return spread


def run_seeds(work, header, netlist, nominal, corner, vdd, seeds):
    """Figures of each seed run here, and the failures."""
    results, failed = {}, []
    for seed in seeds:
        try:
            results[seed] = measure_die(work, header, netlist, nominal, corner, vdd, seed)
        except (MismatchError, blocks.BlockError, measure.WaveformError, ParameterError, RuntimeError,
                ValueError) as error:
            say(f"seed {seed}: failed: {error}")
            failed.append(f"seed {seed}: {error}")
    return results, failed


def run_workers(work, header, netlist, nominal, corner, vdd, seeds, count):
    """Figures of every seed from forked workers, combined in seed order."""

    def task(folder, share):
        del blocks.LEDGER[:]
        results, failed = run_seeds(folder, header, netlist, nominal, corner, vdd, share)
        for name, seconds in blocks.LEDGER:
            say(f"cpu: {name} {seconds:.1f} s")
        say(f"worker cpu {sim.cpu_seconds():.1f} s")
        return results, failed

    try:
        return workers.run(work, seeds, count, task, say)
    except workers.WorkerError as error:
        raise MismatchError(str(error)) from None


def run_bench(work, header, netlist, corner, vdd, seeds, count=1):
    nominal = measure_nominal(work, header, netlist, vdd)
    if count > 1:
        results = run_workers(work, header, netlist, nominal, corner, vdd, seeds, count)
    else:
        results, failed = run_seeds(work, header, netlist, nominal, corner, vdd, seeds)
        if failed:
            raise MismatchError("; ".join(failed))
    return summary(results, seeds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="seeds to run")
    parser.add_argument("--folder", help="work folder (default build/mismatch/CORNER)")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"worker processes that share the seeds (default {WORKERS})")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    if len(set(args.seeds)) != len(args.seeds):
        parser.error("each seed may be given once")

    started = time.monotonic()
    corner, work, header, netlist, vdd = setup(args.corner)
    work = Path(args.folder) if args.folder else work
    count = min(args.workers, len(args.seeds))
    say(f"corner {corner}, vdd {vdd} V, seeds {' '.join(map(str, args.seeds))} at {SIGMA * 1e3:.0f} mV sigma "
        f"on {', '.join(CELLS)}, {count} worker{'s' if count > 1 else ''}, folder {work}")
    status = 0
    try:
        figures, behind, flagged, spread = run_bench(work, header, netlist, corner, vdd, args.seeds, count)
    except (MismatchError, blocks.BlockError, measure.WaveformError, ParameterError, RuntimeError,
            ValueError) as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        status = 1
    else:
        for name, _, words in WORST:
            seed, value = behind[name]
            say(f"worst {words}: {value:+.2f} at seed {seed}")
        for name, side, figure, form in SPREAD:
            found = spread[figure]
            say(f"{name} over {found['count']} seeds: worst {behind[name][1]:+{form}} (seed {behind[name][0]}), "
                f"mean {found['mean']:+{form}}, sigma {found['sigma']:{form}}, {SIDE_WORDS[side]} "
                f"{found['figure']:{form}}")
        say("wide flag at the static error plus 10 ps: "
            + (f"seed {', '.join(map(str, flagged))}" if flagged else "no seed"))
        for name, form in FORMATS.items():
            print(f"{name} = {figures[name]:{form}}")
        for name, _, figure, form in SPREAD:
            stem, unit = figure.rsplit("_3sigma_", 1)
            print(f"{stem}_mean_{unit} = {spread[figure]['mean']:{form}}")
            print(f"{stem}_sigma_{unit} = {spread[figure]['sigma']:{form}}")
            print(f"{figure} = {spread[figure]['figure']:{form}}")
    for name, seconds in blocks.LEDGER:
        say(f"cpu: {name} {seconds:.1f} s")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
