"""Output duty-cycle bench under mismatch"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from riolock import measure, mismatch, sim, workers
from riolock.bench_loop import BenchError, read_raw
from riolock.blocks import cycle_average

ROOT = Path(__file__).resolve().parent.parent
TARGETS = (2.4e9, 3.2e9)
BANDS = 8

# Fixed seeds and the specification's threshold sigma, on every transistor instance of the cells
# below. Each shift comes from the seed and the instance's own name, and both points of a seed
# share the draw, so a seed is one die at two frequencies.
SEEDS = tuple(range(1, 11))
SIGMA = 0.015
CELLS = ("bias", "ring", "level_shifter", "output_buffer")

# Seeds run in worker processes after the nominal runs, each in its own folder
WORKERS = 2

# Maximum step, a 70th of the 3.2 GHz period, from the read run of seed 9 at tt against the same
# run at 1 ps:
#   2.4 GHz: 1 ps 49.623 %, 4.5 ps 49.613 %, 6 ps 49.614 %; frequency -0.04 % and -0.10 %
#   3.2 GHz: 1 ps 49.593 %, 4.5 ps 49.590 %, 6 ps 49.530 %; frequency -0.06 % and -0.21 %
# 4.5 ps stays within 0.01 % of duty and 0.06 % of frequency. 6 ps would do at 2.4 GHz, but the
# kit stops most 2.4 GHz runs at ff there with "timestep too small".
STEP = 4.5e-12
STEP_SHARE = 1 / 70
OPTIONS = ".option method=trap rshunt=1e9"

# Operating points: the bias ladder puts vmid at 4/7 of vdd
VMID_SHARE = 4 / 7
SEARCH_SPLIT = 15e-3
PAIR = 5e-3
SEARCH_NS = 2.5
SHIFTER_NS = 3.0
SHIFTER_CHECK_NS = 2.0
PRE_NS = 2.0

# Nominal runs
KICK = 30e-3
POLE_NS = 5.0
NOMINAL_NS = 3.0
SERVO_GAIN = 100.0

# Seed runs
FAST_TAUS = 5.0
FIX_CYCLES = 3
READ_CYCLES = 5
RUNS = 5
TAU_LIMIT = 3e-9
TAU_SWING = 2e-3
MOVE_LEAST = 1e-3
ANSWER_SPREAD = 2.5

# Settling criterion. The correction loop's slowest pole is the doublet of its Miller zero, about
# 10 ns (read in the pole run), too slow to wait out five time constants in every run. Each run
# therefore starts from this die's rest point as the runs before it found it, and lasts five time
# constants of the fast pole (the nominal one, or the die's own where slower) before a read window
# of READ_CYCLES cycles. The window passes when what the slow pole still owes the duty (the drive
# on the Miller zero through the detector's gain), the change of the rest of the detector's input
# between the window's halves, and the level shifter's distance from its rest point are all
# within these limits. A point that has not passed after RUNS runs, or whose fast pole exceeds
# TAU_LIMIT, fails the bench.
SLOW_LIMIT_PCT = 0.1
FAST_LIMIT_PCT = 0.08
SHIFTER_LIMIT = 1e-3
FREQUENCY_LIMIT = 0.01

# Runaway. A detector input beyond half of vdd (a duty beyond 25 or 75 %) means that the
# correction loop has lost its negative feedback, and no balance is left to settle to. The die
# then runs on in segments of RUNAWAY_NS until vctl moves by less than RAIL_MOVE over a
# segment's second half or comes within RAIL_MARGIN of vdd of a rail, and the duty is read there.
RUNAWAY_SHARE = 0.5
RUNAWAY_NS = 10.0
RUNAWAY_RUNS = 6
RAIL_MOVE = 2e-3
RAIL_MARGIN = 0.05

# Loads outside the cells: the prescaler's clock gates on clk_vco, and the root of the PHY clock
# tree on clk_out, 15 fF of trunk wire into an inverter with the fins of the kit's INVx8 that
# drives the next level (about 20 fF on clk_out in all). The ring-only decks put the output
# buffer's input gates in place of the buffer.
PRESCALER_GATES = ("nclkp{tag} vdd clk{tag} vdd vdd pmos_lvt l=20n nfin=13",
                   "nclkn{tag} 0 clk{tag} 0 0 nmos_lvt l=20n nfin=10")
BUFFER_GATES = ("nbufp{tag} vdd clk{tag} vdd vdd pmos_lvt l=20n nfin=2",
                "nbufn{tag} 0 clk{tag} 0 0 nmos_lvt l=20n nfin=2")
CLOCK_TREE = ("rtrunk{tag} out{tag} root{tag} {{50 * r_scale}}",
              "ctrunka{tag} out{tag} 0 {{6f * c_scale}}",
              "ctrunkb{tag} root{tag} 0 {{9f * c_scale}}",
              "nrootn{tag} leaf{tag} root{tag} 0 0 nmos_lvt l=20n nfin=24",
              "nrootp{tag} leaf{tag} root{tag} vdd vdd pmos_lvt l=20n nfin=24",
              "cleaf{tag} leaf{tag} 0 {{20f * c_scale}}")

DETECTOR_NODES = ("avg_out", "avg_outb", "vctl", "amp", "mirror", "tail")
LOOP_NODES = {"zero": "xbuf{tag}.vctl-xbuf{tag}.zero", "detector": "xbuf{tag}.avg_out-xbuf{tag}.avg_outb",
              "pull": "xshift{tag}.y-xshift{tag}.x", "x": "xshift{tag}.x", "vctl": "xbuf{tag}.vctl",
              "avg_out": "xbuf{tag}.avg_out", "avg_outb": "xbuf{tag}.avg_outb", "amp": "xbuf{tag}.amp",
              "mirror": "xbuf{tag}.mirror", "tail": "xbuf{tag}.tail"}
DRIVEN = re.compile(r"^(vdd|enable|vreg\w*)$")
TAGGED = re.compile(r"^([a-z_]+?)(\d+[a-z]?)(\..*)?$")


class BufferError(RuntimeError):
    """A run or reading that stops the bench."""


def say(text):
    print(f"buffer: {text}", flush=True)


# Work folder and runs

class Bench:
    """Corner, work folder and the runs of one bench, from signoff or built here."""

    def __init__(self, corner=None, fixed_step=None, folder=None):
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        if os.environ.get("SIGNOFF_DIR"):
            self.work = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.work = Path(folder) if folder else ROOT / "build" / "buffer" / self.corner
            self.header = sim.header(self.corner)
            self.netlist = "\n".join(path.read_text() for path in sorted((ROOT / "build" / "spice").glob("*.spice")))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", sim.corners()[self.corner]["vdd"]))
        sim.prepare(self.work, self.header, self.netlist)
        self.fixed_step = fixed_step
        self.shunt = True
        self.ledger = []

    def cells(self, seed):
        """File of the leaf cells with one seed's threshold shifts."""
        name = f"cells_seed{seed}.spice"
        text = mismatch.with_mismatch(self.netlist, seed, SIGMA, cells=CELLS, by_name=True)
        (self.work / name).write_text(text)
        return name

    def step_for(self, frequency):
        """Maximum step of a deck whose fastest clock runs at frequency."""
        return self.fixed_step or min(STEP, STEP_SHARE / frequency)

    def run(self, name, deck, step=None):
        """Run a deck made at a step, halving the step down to 1 ps while the kit stops it.

        A deck whose operating point fails with rshunt on every node runs again without it.
        """
        step = step or self.step_for(max(TARGETS))
        before = sim.child_cpu()
        try:
            while True:
                text = deck(step)
                if not self.shunt:
                    text = text.replace(" rshunt=1e9", "")
                (self.work / f"{name}.sp").write_text(text)
                try:
                    return sim.run_ngspice(f"{name}.sp", self.work)
                except RuntimeError as error:
                    message = str(error).lower()
                    if self.shunt and ("initial timepoint" in message or "operating point" in message):
                        self.shunt = False
                        say(f"{name}: no operating point, running it and every later deck without rshunt")
                        continue
                    if "timestep too small" not in message or step <= 1e-12:
                        raise
                    step = max(step / 2, 1e-12)
                    say(f"{name}: timestep too small, running again at {step * 1e12:g} ps")
        finally:
            self.ledger.append((name, sim.child_cpu() - before))

    def run_once(self, name, text):
        before = sim.child_cpu()
        (self.work / f"{name}.sp").write_text(text)
        try:
            return sim.run_ngspice(f"{name}.sp", self.work)
        finally:
            self.ledger.append((name, sim.child_cpu() - before))

    def wave(self, name):
        return read_raw(self.work / f"{name}.raw")


# Decks

def transient(title, cells, body, state, stop, name, step):
    """Deck of one transient from a held state that writes every vector to NAME.raw."""
    return f"""* riolock output buffer: {title}
.include header.spice
.include {cells}
vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
{body}
{ic_lines(state)}
{OPTIONS}
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write {name}.raw
.endc
.end
"""


def ic_lines(state):
    """.ic card for a state given as node name and voltage."""
    if not state:
        raise BufferError("no initial state")
    conditions = [f"v({node})={value:.6f}" for node, value in sorted(state.items())]
    lines = [".ic " + " ".join(conditions[:4])]
    lines += ["+ " + " ".join(conditions[index:index + 4]) for index in range(4, len(conditions), 4)]
    return "\n".join(lines)


def band_bits(band):
    if not 0 <= band < BANDS:
        raise BufferError(f"band {band} outside 0 to {BANDS - 1}")
    return " ".join("vdd" if band >> bit & 1 else "0" for bit in range(3))


def ring_lines(tag, band, loads):
    """Ring on vreg{tag} and the level shifter into clk{tag}, with the given loads."""
    lines = [f"xring{tag} vreg{tag} {band_bits(band)} ring{tag} vdd 0 ring",
             f"xshift{tag} ring{tag} vreg{tag} clk{tag} vdd 0 level_shifter"]
    return lines + [line.format(tag=tag) for line in PRESCALER_GATES + loads]


def ring_deck(instances):
    """Ring and level shifter at each (tag, band, vreg)."""
    lines = []
    for tag, band, vreg in instances:
        lines.append(f"vvreg{tag} vreg{tag} 0 {vreg:.6f}")
        lines += ring_lines(tag, band, BUFFER_GATES)
    return "\n".join(lines)


def chain_deck(points):
    """The IP's clock path at each (tag, band, vreg): bias, ring, level shifter and output buffer
    into the clock tree's root.

    The ring runs from vreg held where it gives the target frequency, as the locked loop holds it
    through the regulator, whose 130 pF decap leaves no ripple at the ring's frequency. The
    regulator's own offset would only move the frequency, so it stays out with its mismatch.
    """
    lines = []
    for tag, band, vreg in points:
        lines += [f"vvreg{tag} vreg{tag} 0 {vreg:.6f}",
                  f"xbias{tag} enable ibias_reg{tag} ibias_buf{tag} vref_cp{tag} vmid{tag} vlow{tag} "
                  f"vhigh{tag} vdd 0 bias",
                  "* regulator's reference diode on ibias_reg",
                  f"nregref{tag} ibias_reg{tag} ibias_reg{tag} 0 0 nmos_lvt l=20n nfin=4"]
        lines += ring_lines(tag, band, ())
        lines.append(f"xbuf{tag} clk{tag} enable ibias_buf{tag} out{tag} vdd 0 output_buffer")
        lines += [line.format(tag=tag) for line in CLOCK_TREE]
    return "\n".join(lines)


def start_state(tags, vdd):
    """Ring held at one node and the level shifter's coupling node at mid-supply, for a cold start.

    The coupling node and the inverter behind it are both held, because with the node alone the
    operating point does not converge at ff.
    """
    state = {}
    for tag in tags:
        state.update({f"xring{tag}.n1": 0.0, f"xshift{tag}.x": vdd / 2, f"xshift{tag}.y": vdd / 2})
    return state


def run_ring(bench, name, instances, state, stop_ns, cells="cells.spice"):
    body = ring_deck(instances)
    bench.run(name, lambda step: transient("ring and level shifter", cells, body, state,
                                           stop_ns * 1e-9, name, step))
    return bench.wave(name)


def run_chain(bench, name, entries, state, stop_ns, cells="cells.spice", frequency=max(TARGETS)):
    """Clock path at each (tag, band, vreg) entry, the fastest at frequency."""
    body = chain_deck(entries)
    bench.run(name, lambda step: transient("clock path", cells, body, state, stop_ns * 1e-9, name, step),
              bench.step_for(frequency))
    return bench.wave(name)


# States

def snapshot(wave, time=None):
    """Every node voltage at the end of a run, or interpolated at a time inside it, without the
    nodes that sources drive."""
    if time is not None and not wave["time"][0] <= time <= wave["time"][-1]:
        raise BufferError(f"no sample at {time:.4g} s in the run")
    state = {}
    for name, values in wave.items():
        if name == "time" or "#" in name or name.startswith("i(") or DRIVEN.match(name):
            continue
        state[name] = float(values[-1] if time is None else np.interp(time, wave["time"], values))
    if not state:
        raise BufferError("the run holds no node voltages")
    return state


def point_nodes(state, tag, new=None, prefixes=None):
    """The nodes of one point (those of its ring and shifter alone with prefixes), renamed to tag
    new if given."""
    picked = {}
    for name, value in state.items():
        found = TAGGED.match(name)
        if found and found.group(2) == tag and (prefixes is None or found.group(1) in prefixes):
            picked[f"{found.group(1)}{new or tag}{found.group(3) or ''}"] = value
    if not picked:
        raise BufferError(f"no nodes of point {tag} in the state")
    return picked


def ring_nodes(state, tag):
    return point_nodes(state, tag, prefixes=("xring", "xshift", "ring", "clk"))


def rescale(state, tag, ratio):
    """Scale the nodes of one point's ring and of the shifter's input inverter, which swing on
    vreg, by the ratio of a new vreg to the old one. The band switches' gates stay as they are.

    Without it a node held at the old vreg jumps at the start, and the shifter's coupling
    capacitor carries most of that jump onto its node.
    """
    state = dict(state)
    for name in state:
        inner = name.startswith(f"xring{tag}.") and not name.startswith(f"xring{tag}.sw")
        if inner or name in (f"ring{tag}", f"xshift{tag}.a"):
            state[name] *= ratio
    return state


def cycles(wave, tag, vdd, last=None):
    """Rising edges of clk{tag}, all of them or those of the last few cycles."""
    rising = measure.edges(wave["time"], wave[f"clk{tag}"], vdd / 2)
    if rising.size < 3:
        raise BufferError(f"clk{tag}: {rising.size} rising edges, the ring does not run")
    return rising if last is None else rising[-(last + 1):]


def phase(wave, tag, vdd):
    """Where the run ends in the cycle of clk{tag}, as a share of the period."""
    rising = cycles(wave, tag, vdd)
    return float((wave["time"][-1] - rising[-1]) / (rising[-1] - rising[-2]))


def at_phase(wave, tag, vdd, share):
    """Latest time in a run at the given share of the cycle of clk{tag}."""
    rising = cycles(wave, tag, vdd)
    times = rising + share * float(np.median(np.diff(rising)))
    times = times[times <= wave["time"][-1]]
    if times.size == 0:
        raise BufferError(f"clk{tag} reaches no point at {share:.2f} of its cycle")
    return float(times[-1])


def averages(wave, tag, names, edges_at):
    """Cycle averages of node expressions ('a-b' for a difference), with the cycle midpoints."""
    result = {}
    for name in names:
        first, _, second = name.partition("-")
        signal = wave[first.format(tag=tag)]
        if second:
            signal = signal - wave[second.format(tag=tag)]
        result["time"], result[name] = cycle_average(wave["time"], signal, edges_at)
    return result


# Operating points

def ring_frequency(wave, tag, vreg, skip=1):
    rising = measure.edges(wave["time"], wave[f"ring{tag}"], vreg / 2)[skip:]
    if rising.size < 3:
        raise BufferError(f"ring{tag}: {rising.size} rising edges after the start, need 3")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def ring_frequencies(bench, name, instances, state):
    """Frequency of each ring from a cold start, run twice as long if a slow one has too few edges."""
    for stop_ns in (SEARCH_NS, 2 * SEARCH_NS):
        wave = run_ring(bench, name, instances, state, stop_ns)
        try:
            return {tag: ring_frequency(wave, tag, vreg) for tag, _, vreg in instances}
        except BufferError as error:
            if stop_ns > SEARCH_NS:
                raise
            say(f"{name}: {error}; running {2 * SEARCH_NS:g} ns")


def pick_band(ends, target):
    """Band whose frequency at vmid lies nearest the target, with its log frequency there and Sv.

    ends holds (ln f at vmid, Sv) for bands 0 and 7. The bands between are interpolated over the
    code, in log frequency, as the binary-weighted loads step it.
    """
    (low, sv_low), (high, sv_high) = ends[0], ends[BANDS - 1]
    if not high > low:
        raise BufferError("band 7 does not run faster than band 0 at vmid")
    logs = [low + (high - low) * band / (BANDS - 1) for band in range(BANDS)]
    band = min(range(BANDS), key=lambda code: abs(logs[code] - math.log(target)))
    return band, logs[band], sv_low + (sv_high - sv_low) * band / (BANDS - 1)


def vreg_for(levels, target):
    """vreg for the target from two (vreg, frequency) levels, linear in log frequency, and Sv."""
    (v_low, f_low), (v_high, f_high) = sorted(levels)
    if not (f_low > 0 and f_high > f_low):
        raise BufferError(f"frequency does not rise with vreg: {f_low:.4g} Hz at {v_low:.4f} V, "
                          f"{f_high:.4g} Hz at {v_high:.4f} V")
    sv = (math.log(f_high) - math.log(f_low)) / (v_high - v_low)
    return v_low + (math.log(target) - math.log(f_low)) / sv, sv


def search(bench):
    """Band and vreg for each target from two short ring runs.

    The first runs bands 0 and 7 at vmid +- 15 mV and picks the band nearest the target at vmid,
    as the band search does. The second brackets the estimate by +- 5 mV in that band.
    """
    vdd = bench.vdd
    vmid = VMID_SHARE * vdd

    # Find the ends of the band code at vmid
    instances = [(f"s{band}{side}", band, vmid + sign * SEARCH_SPLIT)
                 for band in (0, BANDS - 1) for side, sign in (("l", -1), ("h", 1))]
    found = ring_frequencies(bench, "search", instances, start_state([i[0] for i in instances], vdd))
    ends = {}
    for band in (0, BANDS - 1):
        low, high = found[f"s{band}l"], found[f"s{band}h"]
        ends[band] = ((math.log(low) + math.log(high)) / 2, math.log(high / low) / (2 * SEARCH_SPLIT))
        say(f"search: band {band} at vmid {vmid:.3f} V +- {SEARCH_SPLIT * 1e3:.0f} mV: "
            f"{low / 1e9:.3f} and {high / 1e9:.3f} GHz")

    # Bracket each target in its band
    estimates = []
    for target in TARGETS:
        band, log_mid, sv = pick_band(ends, target)
        estimates.append((band, vmid + (math.log(target) - log_mid) / sv))
    instances = [(f"p{index}{side}", band, vreg + sign * PAIR)
                 for index, (band, vreg) in enumerate(estimates) for side, sign in (("l", -1), ("h", 1))]
    found = ring_frequencies(bench, "bracket", instances, start_state([i[0] for i in instances], vdd))
    points = []
    for index, ((band, vreg), target) in enumerate(zip(estimates, TARGETS)):
        levels = [(vreg + sign * PAIR, found[f"p{index}{side}"]) for side, sign in (("l", -1), ("h", 1))]
        locked, sv = vreg_for(levels, target)
        points.append({"target": target, "band": band, "vreg": locked, "sv": sv})
        say(f"search: {target / 1e9:.1f} GHz in band {band} at vreg {locked:.4f} V "
            f"(Sv {sv:.2f} /V, vmid {vmid:.3f} V)")
    return points


# Level shifter rest point

def shifter_state(wave, tag, vdd, last=FIX_CYCLES):
    """Cycle averages of the shifter's coupling node x and of its pull y - x over the last cycles.

    The node rests where y - x averages to zero, since only the feedback resistor sets its level.
    """
    values = averages(wave, tag, ["xshift{tag}.x", "xshift{tag}.y-xshift{tag}.x"], cycles(wave, tag, vdd, last))
    return float(values["xshift{tag}.x"].mean()), float(values["xshift{tag}.y-xshift{tag}.x"].mean())


def newton(x, pull, slope):
    """Rest point of x from its pull y - x and the pull's slope against x."""
    if not slope < 0:
        raise BufferError(f"the shifter's pull rises with its node (slope {slope:.3g}); no rest point")
    return x - pull / slope


def settle_shifter(bench, points):
    """Nominal ring and shifter state with the shifter's coupling node at rest, from two runs.

    A cold start leaves the node about 0.1 V off, and it relaxes over tens of nanoseconds, so it
    moves to its rest point by a Newton step on its pull, then by a secant step.
    """
    vdd = bench.vdd
    instances = [(str(index), point["band"], point["vreg"]) for index, point in enumerate(points)]
    tags = [tag for tag, _, _ in instances]

    # Step from a cold start, with the pull's slope over the second half of the run
    first = run_ring(bench, "shifter", instances, start_state(tags, vdd), SHIFTER_NS)
    state = snapshot(first)
    slopes, readings = {}, {}
    for tag in tags:
        values = averages(first, tag, ["xshift{tag}.x", "xshift{tag}.y-xshift{tag}.x"], cycles(first, tag, vdd))
        late = values["time"] > values["time"][-1] / 2
        slopes[tag] = float(np.polyfit(values["xshift{tag}.x"][late],
                                       values["xshift{tag}.y-xshift{tag}.x"][late], 1)[0])
        readings[tag] = shifter_state(first, tag, vdd)
        state[f"xshift{tag}.x"] += newton(*readings[tag], slopes[tag]) - readings[tag][0]

    # Step again with the secant slope
    second = run_ring(bench, "shifter_check", instances, state, SHIFTER_CHECK_NS)
    state = snapshot(second)
    for tag, point in zip(tags, points):
        x, pull = shifter_state(second, tag, vdd)
        old_x, old_pull = readings[tag]
        slope = (pull - old_pull) / (x - old_x) if abs(x - old_x) > 1e-3 else slopes[tag]
        rest = newton(x, pull, slope)
        state[f"xshift{tag}.x"] += rest - x
        frequency = measure.frequency(cycles(second, tag, vdd), 0.0, second["time"][-1])
        point["slope"] = slope
        say(f"shifter at {point['target'] / 1e9:.1f} GHz: node at {x:.4f} V pulled by {pull * 1e3:+.2f} mV, "
            f"rest {rest:.4f} V, pull slope {slope:.3f}; clk_vco at {frequency / 1e9:.4f} GHz")
    return state


# Detector balance

def detector_deck(cells, points, common, nodeset=None, servo=True):
    """Bias and output buffer at DC with the switching path replaced by a servo, to find where
    the integrator balances.

    avg_outb is held at the common level, and the servo moves avg_out against vctl's distance
    from its target, as the duty would, so that the operating point lands on the detector's
    offset with the integrator's output stage at rest. The servo serves this DC run alone, and
    every figure comes from the transient runs. Without servo, vctl and avg_out are held by
    sources, and that run gives the servo's run its node voltages to start from, because a cold
    operating point with the servo can land in the bias cell's zero-current state with vctl at
    the rail.
    """
    lines = []
    for tag, vctl in points:
        lines += [f"xbias{tag} enable ibias_reg{tag} ibias_buf{tag} vref_cp{tag} vmid{tag} vlow{tag} "
                  f"vhigh{tag} vdd 0 bias",
                  f"nregref{tag} ibias_reg{tag} ibias_reg{tag} 0 0 nmos_lvt l=20n nfin=4",
                  f"xbuf{tag} 0 enable ibias_buf{tag} out{tag} vdd 0 output_buffer",
                  f"vcommon{tag} xbuf{tag}.avg_outb 0 {common:.6f}"]
        if servo:
            lines.append(f"bservo{tag} xbuf{tag}.avg_out 0 v = {common:.6f} - {SERVO_GAIN:g} * "
                         f"(v(xbuf{tag}.vctl) - {vctl:.6f})")
        else:
            lines += [f"vout{tag} xbuf{tag}.avg_out 0 {common:.6f}", f"vctl{tag} xbuf{tag}.vctl 0 {vctl:.6f}"]
    guesses = ""
    if nodeset:
        guesses = ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(nodeset.items())
                                         if servo or not node.endswith(".vctl"))
    return f"""* riolock output buffer: detector balance
.include header.spice
.include {cells}
vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
{chr(10).join(lines)}
{guesses}
.option rshunt=1e9 itl1=500
.control
op
print all
.endc
.end
"""


def printed(log):
    """Values that 'print' wrote into an ngspice log, by lower-case name (v(node) as node)."""
    values = {}
    for name, value in re.findall(r"^\s*([\w.#()]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        values[name] = float(value)
    return values


def detector(bench, cells, vctls, common, name, nodeset=None, servo_first=False):
    """Detector offset and the integrator's DC nodes at each point's vctl, with every node voltage
    of the run for the next one to start from.

    The held run comes first and starts the servo's, from nodeset where given (a cold operating
    point of the bias cell does not always converge at ff). With servo_first, the servo's run
    starts from nodeset, and the held run follows only if that fails or misses vctl.
    """
    tags = [str(index) for index in range(len(vctls))]
    points = list(zip(tags, vctls))
    for attempt in (("given", "held") if servo_first and nodeset else ("held",)):
        if attempt == "held":
            held = printed(bench.run_once(f"{name}_held", detector_deck(cells, points, common, nodeset,
                                                                        servo=False)))
            nodeset = {node: value for node, value in held.items() if free_node(node, tags)}
        try:
            values = printed(bench.run_once(name, detector_deck(cells, points, common, nodeset)))
            result = {tag: detector_values(values, tag, vctl, name) for tag, vctl in points}
            break
        except (RuntimeError, BufferError) as error:
            if attempt == "held":
                raise
            say(f"{name}: {error}; starting again from held sources")
    return result, {node: value for node, value in values.items() if free_node(node, tags)}


def free_node(node, tags):
    held = {f"xbuf{tag}.{name}" for tag in tags for name in ("avg_out", "avg_outb")}
    return "#" not in node and not node.startswith("i(") and not DRIVEN.match(node) and node not in held


def detector_values(values, tag, vctl, name):
    try:
        balanced = {node: values[f"xbuf{tag}.{node}"] for node in DETECTOR_NODES}
        balanced.update({node: values[f"{node}{tag}"] for node in ("vmid", "vlow", "vhigh")})
    except KeyError as missing:
        raise BufferError(f"{name}: the DC run printed no {missing}") from None
    if abs(balanced["vctl"] - vctl) > 1e-3:
        raise BufferError(f"{name}: the servo left vctl at {balanced['vctl']:.4f} V, "
                          f"{(balanced['vctl'] - vctl) * 1e3:+.1f} mV from {vctl:.4f} V")
    balanced["offset"] = balanced["avg_out"] - balanced["avg_outb"]
    return balanced


def place_detector(state, tag, balanced, reference):
    """Shift the integrator's nodes and the averaging nodes by how far this die's DC balance lies
    from the reference's at the same vctl.

    The shift keeps what the transient adds to the DC balance (the ripple of tens of millivolts
    on amp and the averages moves the operating point of the exponential devices), and each node
    keeps its ripple.
    """
    state = dict(state)
    for node in ("amp", "mirror", "tail"):
        state[f"xbuf{tag}.{node}"] += balanced[node] - reference[node]
    shift = (balanced["offset"] - reference["offset"]) / 2
    state[f"xbuf{tag}.avg_out"] += shift
    state[f"xbuf{tag}.avg_outb"] -= shift
    return state


# Correction loop readings

def loop_series(wave, tag, vdd):
    """Cycle averages of the loop's nodes over a run, one a cycle of clk_vco."""
    values = averages(wave, tag, list(LOOP_NODES.values()), cycles(wave, tag, vdd))
    series = {key: values[name] for key, name in LOOP_NODES.items()}
    series["time"] = values["time"]
    return series


def levels(series, last=FIX_CYCLES):
    return {key: float(values[-last:].mean()) for key, values in series.items() if key != "time"}


def read_time(series, last=FIX_CYCLES):
    """Time from a run's start to the middle of its last cycles, where levels() reads."""
    return float(series["time"][-last:].mean())


def fix(state, tag, series, zero_move, shifter_slope, last=FIX_CYCLES):
    """Move the Miller zero's node, and the shifter's coupling node to its rest point by a Newton
    step read over the last cycles; return the state and the cycle averages that it stands for."""
    state = dict(state)
    level = levels(series, last)
    move = -level["pull"] / shifter_slope
    state[f"xbuf{tag}.zero"] += zero_move
    state[f"xshift{tag}.x"] += move
    level["x"] += move
    return state, level


def slope(drive, moved_drive, move, elapsed, tau_slow):
    """How the Miller zero's drive answers a move of its node, once the fast poles have settled.

    The drive is the only memory left when they have, so the move that cancels a drive d is -d
    over this slope, which changes from seed to seed with the integrator's gains. The drive read
    elapsed after the move has decayed with the slow pole meanwhile, so that is undone.
    """
    if move == 0:
        raise BufferError("no move to compare")
    answer = (moved_drive * math.exp(elapsed / tau_slow) - drive) / move
    if not -5 < answer < -0.2:
        raise BufferError(f"the Miller zero's drive answers a move by {answer:.3f} mV/mV, "
                          "outside -5 to -0.2")
    return answer


def fast_part(series, loop):
    """The detector's input less the share that the slow pole's drive holds on it."""
    return series["detector"] - loop["zero_gain"] * series["zero"]


def rises_between(wave, name, vdd, start, end):
    rising = measure.edges(wave["time"], wave[name], vdd / 2)
    return int(np.count_nonzero((rising >= start) & (rising <= end)))


def read_duty(wave, tag, vdd, start, end):
    """Duty of out{tag} in % over a window, 0 or 100 where out holds one level throughout.

    An output that toggles at another rate than clk{tag} has no duty to give, so it stops the
    bench.
    """
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    high = wave[f"out{tag}"][inside] > vdd / 2
    if high.size and (high.all() or not high.any()):
        return 100.0 if high[0] else 0.0
    outs, clocks = (rises_between(wave, name, vdd, start, end) for name in (f"out{tag}", f"clk{tag}"))
    if abs(outs - clocks) > 1:
        raise BufferError(f"point {tag}: out gives {outs} rising edges for {clocks} of clk_vco between "
                          f"{start * 1e9:.3f} and {end * 1e9:.3f} ns, so the buffer drops or adds pulses")
    return measure.duty_cycle(wave["time"], wave[f"out{tag}"], vdd / 2, start, end) * 100


def ran_away(series, vdd, last=FIX_CYCLES):
    return abs(levels(series, last)["detector"]) > RUNAWAY_SHARE * vdd


def follow_runaway(bench, name, entries, state, cells, frequency=max(TARGETS)):
    """Duty and vctl of each point where a runaway correction loop comes to rest."""
    vdd = bench.vdd
    for run in range(RUNAWAY_RUNS):
        wave = run_chain(bench, f"{name}_{run}", entries, state, RUNAWAY_NS, cells, frequency)
        readings = {}
        for tag, _, _ in entries:
            series = loop_series(wave, tag, vdd)
            late = series["vctl"][series["time"] >= RUNAWAY_NS * 1e-9 / 2]
            moved = float(late[-READ_CYCLES:].mean() - late[:READ_CYCLES].mean())
            start = float(cycles(wave, tag, vdd, READ_CYCLES)[0])
            readings[tag] = {"duty": read_duty(wave, tag, vdd, start, float(wave["time"][-1])),
                             "vctl": levels(series, READ_CYCLES)["vctl"], "moved": moved,
                             "detector": levels(series, READ_CYCLES)["detector"]}
            say(f"{name}, run {run} at point {tag}: duty {readings[tag]['duty']:.3f} %, vctl "
                f"{readings[tag]['vctl']:.4f} V and moving {moved * 1e3:+.2f} mV over the last "
                f"{RUNAWAY_NS / 2:g} ns, detector input {readings[tag]['detector'] * 1e3:+.1f} mV")
        if all(abs(reading["moved"]) <= RAIL_MOVE or not RAIL_MARGIN < reading["vctl"] / vdd < 1 - RAIL_MARGIN
               for reading in readings.values()):
            return readings
        state = snapshot(wave)
    raise BufferError(f"{name}: vctl still moves after {RUNAWAY_RUNS} runs of {RUNAWAY_NS:g} ns")


def window_check(wave, tag, vdd, start, loop):
    """Duty and settling figures of one point over the read window, from start to the run's end."""
    series = loop_series(wave, tag, vdd)
    inside = series["time"] >= start
    if inside.sum() < 4:
        raise BufferError(f"point {tag}: {inside.sum()} cycles in the read window, need 4")
    end = float(wave["time"][-1])
    duty = read_duty(wave, tag, vdd, start, end)
    frequency = measure.frequency(cycles(wave, tag, vdd), start, end)
    moving = fast_part(series, loop)[inside]
    half = moving.size // 2
    fast = abs(moving[half:].mean() - moving[:half].mean()) / (2 * vdd) * 100
    slow = abs(series["zero"][inside].mean()) * loop["zero_gain"] / (2 * vdd) * 100
    shifter = abs(series["pull"][inside].mean() / loop["shifter_slope"])
    settled = fast <= FAST_LIMIT_PCT and slow <= SLOW_LIMIT_PCT and shifter <= SHIFTER_LIMIT
    return {"duty": duty, "frequency": frequency, "fast": fast, "slow": slow, "shifter": shifter,
            "settled": settled, "series": series}


# Nominal runs

def nominal(bench, points):
    """Settled nominal state, and the loop's poles and gains, from runs without mismatch."""
    vdd = bench.vdd
    tags = [str(index) for index in range(len(points))]
    entries = [(tag, point["band"], point["vreg"]) for tag, point in zip(tags, points)]
    state = settle_shifter(bench, points)

    # Start the integrator at its DC balance with vctl at mid-supply and the Miller capacitor
    # kicked, so that the slow pole shows. One copy serves both points, since the cold operating
    # point takes most of the DC run's time.
    guess = vdd / 2
    balanced, cold = detector(bench, "cells.spice", [guess], vdd / 2, "detector_nominal")
    nodeset = {}
    for tag in tags:
        state.update({f"xbuf{tag}.{node}": balanced["0"][node] for node in DETECTOR_NODES})
        state.update({f"xbuf{tag}.vctl": guess, f"xbuf{tag}.zero": guess + KICK})
        nodeset.update(point_nodes(cold, "0", tag))
    wave = run_chain(bench, "pole", entries, state, POLE_NS)

    # Follow a loop that runs away from its balance to where it stops
    if any(ran_away(loop_series(wave, tag, vdd), vdd) for tag in tags):
        say("pole run: the detector's input passes half of vdd, so the correction loop runs away "
            "from its balance; following it to rest (nominal)")
        return None, {"runaway": follow_runaway(bench, "runaway", entries, snapshot(wave), "cells.spice")}

    # Read the slow pole from the Miller zero's drive over the second half of the run. The drive
    # is the current in the zero's resistor, which is nil at rest.
    loop = {}
    for tag, point in zip(tags, points):
        series = loop_series(wave, tag, vdd)
        late = series["time"] >= POLE_NS * 1e-9 / 2
        if np.abs(series["zero"][late]).max() < 2e-3:
            raise BufferError(f"point {tag}: the kick left under 2 mV on the Miller zero")
        try:
            tau, _ = measure.decay(series["time"][late], series["zero"][late], final=0.0)
        except measure.WaveformError as error:
            raise BufferError(f"point {tag}: no slow pole in the kicked run: {error}") from None
        gain = float(np.polyfit(series["zero"][late], series["detector"][late], 1)[0])
        loop[tag] = {"tau_slow": tau, "zero_gain": abs(gain), "shifter_slope": point["slope"]}
        say(f"pole run at {point['target'] / 1e9:.1f} GHz: slowest pole {tau * 1e9:.2f} ns "
            f"(the Miller zero's drive, {series['zero'][late][0] * 1e3:+.1f} to "
            f"{series['zero'][late][-1] * 1e3:+.1f} mV), the detector moves {gain:.3f} mV per mV "
            f"of that drive (nominal)")

    # Cancel the drive that the kick left, then read the fast pole and the answer to the move
    state = snapshot(wave)
    drives = {}
    for tag in tags:
        series = loop_series(wave, tag, vdd)
        drives[tag] = levels(series)["zero"]
        state, _ = fix(state, tag, series, drives[tag], loop[tag]["shifter_slope"])
    wave = run_chain(bench, "nominal", entries, state, NOMINAL_NS)
    state = snapshot(wave)
    for tag, point in zip(tags, points):
        series = loop_series(wave, tag, vdd)
        try:
            tau_fast, _ = measure.decay(series["time"], fast_part(series, loop[tag]), alternating=True)
        except measure.WaveformError as error:
            raise BufferError(f"point {tag}: no fast pole after the nominal move: {error}") from None
        left = levels(series)["zero"]
        answer = slope(drives[tag], left, drives[tag], read_time(series), loop[tag]["tau_slow"])
        loop[tag].update({"tau_fast": tau_fast, "answer": answer, "answers": [], "taus": [], "phase": phase(wave, tag, vdd)})
        state, loop[tag]["levels"] = fix(state, tag, series, -left / answer, loop[tag]["shifter_slope"])
        say(f"nominal at {point['target'] / 1e9:.1f} GHz: fast pole {tau_fast * 1e9:.3f} ns, the Miller zero's "
            f"drive answers a move of {drives[tag] * 1e3:+.1f} mV by {answer:.3f} mV/mV (nominal)")

    # Find the DC balance at the nominal vctl, against which each die's is placed
    common = float(np.mean([(loop[tag]["levels"]["avg_out"] + loop[tag]["levels"]["avg_outb"]) / 2
                            for tag in tags]))
    balanced, nodeset = detector(bench, "cells.spice", [loop[tag]["levels"]["vctl"] for tag in tags],
                                 common, "detector_reference", nodeset)
    for tag in tags:
        loop[tag]["balance"] = balanced[tag]
    loop.update({"common": common, "nodeset": nodeset})
    return state, loop


# Seeds

def seed_run(bench, seed, points, nominal_state, loop):
    """Duty of one seed at every point.

    A ring run on this die corrects vreg for the target frequency and finds the shifter's rest
    point, a DC run finds the detector's offset and the integrator's balance, and then runs of
    the clock path go on until a read window passes the settling criterion.
    """
    vdd = bench.vdd
    tags = [str(index) for index in range(len(points))]
    cells = bench.cells(seed)

    # Run this die's rings at the nominal vreg. The shifter's rest point moves by about 0.1 mV
    # per mV of vreg, which the first run's move of the node takes up.
    state = {}
    for tag in tags:
        state.update(ring_nodes(nominal_state, tag))
    instances = [(tag, point["band"], point["vreg"]) for tag, point in zip(tags, points)]
    wave = run_ring(bench, f"seed{seed}_ring", instances, state, PRE_NS, cells)
    moved = [dict(point) for point in points]
    start = dict(nominal_state)
    for tag, point in zip(tags, moved):
        frequency = ring_frequency(wave, tag, point["vreg"])
        x, pull = shifter_state(wave, tag, vdd)
        rest = newton(x, pull, loop[tag]["shifter_slope"])
        point["vreg"] += math.log(point["target"] / frequency) / point["sv"]

        # Take the ring and shifter at the point of the cycle where the nominal state was taken, so
        # that they match the buffer's nodes, and move them to the new vreg
        ring = ring_nodes(snapshot(wave, at_phase(wave, tag, vdd, loop[tag]["phase"])), tag)
        ring = rescale(ring, tag, point["vreg"] / points[int(tag)]["vreg"])
        ring[f"xshift{tag}.x"] += rest - x
        start.update(ring)
        say(f"seed {seed} at {point['target'] / 1e9:.1f} GHz: ring at {frequency / 1e9:.4f} GHz on the nominal "
            f"vreg, moved to {point['vreg']:.4f} V ({(point['vreg'] - points[int(tag)]['vreg']) * 1e3:+.2f} mV); "
            f"shifter rest {rest:.4f} V")

    # Place the integrator at this die's DC balance
    balanced, _ = detector(bench, cells, [loop[tag]["levels"]["vctl"] for tag in tags], loop["common"],
                           f"seed{seed}_detector", loop["nodeset"], servo_first=True)
    for tag in tags:
        start = place_detector(start, tag, balanced[tag], loop[tag]["balance"])

    # Settle each point on its own runs
    checks, names = {}, {}
    for tag, point in zip(tags, moved):
        checks[tag], names[tag] = settle_point(bench, seed, tag, point, point_nodes(start, tag), loop[tag], cells)
    return checks, names, balanced


def settle_point(bench, seed, tag, point, state, loop, cells):
    """Runs of one point's clock path until a read window passes the settling criterion.

    After each run the Miller zero's node moves to cancel the drive left on it. The first move
    uses the median answer of the seeds before (the nominal answer for the first seed), since
    mismatch moves the integrator's bias on average, and later moves this die's own answer. The
    runs last five fast time constants, of the nominal die or, where longer, the median that the
    seeds before read on their own dies.
    """
    vdd = bench.vdd
    period = 1 / point["target"]
    entries = [(tag, point["band"], point["vreg"])]
    tau = max(loop["tau_fast"], float(np.median(loop["taus"]))) if loop["taus"] else loop["tau_fast"]
    answer = float(np.median(loop["answers"])) if loop["answers"] else loop["answer"]
    own = None
    drive = move = None
    for attempt in range(RUNS):
        # Wait twice as long from the fourth run on, because a die that needs it has shown a mode
        # slower than its fast pole, which still moves the Miller zero's drive when the run ends
        cycles_read = FIX_CYCLES if attempt == 0 else READ_CYCLES
        length = FAST_TAUS * tau * 2 ** max(0, attempt - 2) + cycles_read * period
        name = f"seed{seed}_{tag}_{attempt}"
        wave = run_chain(bench, name, entries, state, length * 1e9, cells, point["target"])
        if attempt == 0:
            check = {"series": loop_series(wave, tag, vdd), "settled": False}
        else:
            check = window_check(wave, tag, vdd, length - cycles_read * period, loop)
        series = check["series"]
        if ran_away(series, vdd, cycles_read):
            say(f"seed {seed} at {point['target'] / 1e9:.1f} GHz, run {attempt}: the detector's input "
                f"passes half of vdd, so this die's correction loop runs away; following it to rest")
            rest = follow_runaway(bench, f"seed{seed}_{tag}_runaway", entries, snapshot(wave), cells,
                                  point["target"])[tag]
            return {"duty": rest["duty"], "runaway": rest}, name
        left = levels(series, cycles_read)["zero"]

        # Read this die's fast pole where the rest of the detector's input moved well above its
        # cycle-to-cycle noise
        fast = fast_part(series, loop)
        if np.ptp(fast) > TAU_SWING:
            try:
                found = measure.decay(series["time"], fast, alternating=True)[0]
                own = max(own or 0.0, found)
                tau = max(tau, found)
            except measure.WaveformError:
                pass

        # Take this die's answer to the last move where the move was large enough to show it
        if move is not None and abs(move) > MOVE_LEAST:
            try:
                found = slope(drive, left, move, read_time(series, cycles_read), loop["tau_slow"])
                if abs(math.log(found / loop["answer"])) < math.log(ANSWER_SPREAD):
                    answer = found
                    loop["answers"].append(found)
            except BufferError:
                pass

        reading = "" if attempt == 0 else (
            f"duty {check['duty']:.3f} %, owed {check['slow']:.3f} % slow and {check['fast']:.3f} % fast, "
            f"shifter {check['shifter'] * 1e3:.2f} mV from rest; ")
        say(f"seed {seed} at {point['target'] / 1e9:.1f} GHz, run {attempt} ({length * 1e9:.2f} ns): {reading}"
            f"Miller zero's drive {left * 1e3:+.2f} mV, answer {answer:.3f}, fast pole {tau * 1e9:.2f} ns")
        if attempt > 0 and check["settled"]:
            break
        if tau > TAU_LIMIT:
            say(f"seed {seed} at {point['target'] / 1e9:.1f} GHz: the detector moves with a time constant "
                f"of {tau * 1e9:.1f} ns, past the {TAU_LIMIT * 1e9:.0f} ns that the bench waits for")
            break
        drive, move = left, -left / answer
        state, _ = fix(snapshot(wave), tag, series, move, loop["shifter_slope"], cycles_read)
    if own is not None:
        loop["taus"].append(own)
    check["vreg"] = point["vreg"]
    return check, name


# Whole bench

def print_duties(duties):
    print(f"duty_pct = {measure.farthest_from_half(duties):.3f}")
    print(f"duty_low_pct = {min(duties):.3f}")
    print(f"duty_high_pct = {max(duties):.3f}")


def duty_spread(by_point, seeds):
    """Mean, sample deviation and three-sigma duty of each point over every seed, and the
    three-sigma duty farther from 50 % of the points.

    by_point maps each target frequency to its duties in seed order.
    """
    if not by_point:
        raise BufferError("no point to take the spread of")
    spread = {}
    for target, duties in by_point.items():
        if len(duties) != len(seeds):
            raise BufferError(f"{target / 1e9:.1f} GHz has duties of {len(duties)} seeds of {len(seeds)}")
        try:
            spread[target] = measure.three_sigma(duties, "far", 50.0)
        except measure.WaveformError as error:
            raise BufferError(f"duty at {target / 1e9:.1f} GHz: {error}") from None
    worst = max(sorted(spread), key=lambda target: abs(spread[target]["figure"] - 50.0))
    return spread, spread[worst]["figure"]


def seed_records(bench, seed, points, state, loop):
    """Duty of one seed at each point as plain values, with a log line for each."""
    checks, runs, balanced = seed_run(bench, seed, points, state, loop)
    records = []
    for tag, point in zip(sorted(checks), points):
        check = checks[tag]
        where = f"seed {seed} point {point['target'] / 1e9:.1f} GHz"
        record = {"target": point["target"], "run": runs[tag]}
        if "runaway" in check:
            say(f"{where}: the correction loop ran away and rests at duty {check['duty']:.3f} % with vctl "
                f"{check['runaway']['vctl']:.4f} V ({runs[tag]}, transistors)")
            record.update(kind="runaway", duty=check["duty"])
        elif "duty" not in check:
            say(f"{where}: no settled reading ({runs[tag]}, transistors)")
            record.update(kind="none")
        else:
            say(f"{where}: duty {check['duty']:.3f} % at {check['frequency'] / 1e9:.4f} GHz, detector offset "
                f"{balanced[tag]['offset'] * 1e3:+.2f} mV; still owed {check['slow']:.3f} % by the slow pole, "
                f"{check['fast']:.3f} % by the fast, shifter {check['shifter'] * 1e3:.2f} mV from rest "
                f"({runs[tag]}, transistors)")
            record.update(kind="settled" if check["settled"] else "unsettled",
                          **{key: float(check[key]) for key in ("duty", "frequency", "slow", "fast")})
        records.append(record)
    return records


def run_seeds(bench, seeds, points, state, loop, count=1):
    """Records of every seed, run here or dealt to forked workers.

    Each seed's first move and run length follow the seeds run before it in the same process, so
    a split moves the figures within the settling criterion.
    """
    if count <= 1:
        return {seed: seed_records(bench, seed, points, state, loop) for seed in seeds}

    def task(folder, share):
        bench.work = folder
        bench.ledger = []
        sim.prepare(folder, bench.header, bench.netlist)
        found = {seed: seed_records(bench, seed, points, state, loop) for seed in share}
        for name, seconds in bench.ledger:
            say(f"cpu: {name} {seconds:.1f} s")
        say(f"worker cpu {sim.cpu_seconds():.1f} s")
        return found, []

    try:
        return workers.run(bench.work, seeds, count, task, say)
    except workers.WorkerError as error:
        raise BufferError(str(error)) from None


def measure_duty(bench, seeds, count=1):
    points = search(bench)
    state, loop = nominal(bench, points)

    # A loop that runs away on the nominal die does so on every die, so the seeds are not run
    if "runaway" in loop:
        for tag, point in zip(sorted(loop["runaway"]), points):
            rest = loop["runaway"][tag]
            say(f"nominal point {point['target'] / 1e9:.1f} GHz: the correction loop ran away and rests at "
                f"duty {rest['duty']:.3f} % with vctl {rest['vctl']:.4f} V (transistors, no mismatch)")
        say("seeds not run, since the nominal die has no stable balance for mismatch to move")
        print_duties([rest["duty"] for rest in loop["runaway"].values()])
        return 0

    records = run_seeds(bench, seeds, points, state, loop, count)
    duties, owed, failed = [], [], []
    by_point = {point["target"]: [] for point in points}
    for seed in seeds:
        for record in records[seed]:
            where = f"seed {seed} point {record['target'] / 1e9:.1f} GHz"
            if record["kind"] == "none":
                failed.append(where)
                continue
            if record["kind"] != "runaway":
                if record["kind"] == "unsettled":
                    failed.append(where)
                if abs(record["frequency"] / record["target"] - 1) > FREQUENCY_LIMIT:
                    failed.append(f"{where} runs at {record['frequency'] / 1e9:.4f} GHz")
                owed.append(record["slow"] + record["fast"])
            duties.append(record["duty"])
            by_point[record["target"]].append(record["duty"])
    if failed:
        print(f"buffer: error: not settled or off frequency: {'; '.join(failed)}", file=sys.stderr)
        return 1
    spread, figure = duty_spread(by_point, seeds)
    for target, found in spread.items():
        duties_here = by_point[target]
        say(f"duty at {target / 1e9:.1f} GHz over {found['count']} seeds: worst "
            f"{measure.farthest_from_half(duties_here):.3f} %, mean {found['mean']:.3f} %, sigma "
            f"{found['sigma']:.3f} %, mean and 3 sigma farther from 50 % {found['figure']:.3f} %")
    print_duties(duties)
    for target, found in spread.items():
        tag = f"{target / 1e9:.1f}".replace(".", "g")
        print(f"duty_mean_{tag}_pct = {found['mean']:.3f}")
        print(f"duty_sigma_{tag}_pct = {found['sigma']:.3f}")
        print(f"duty_3sigma_{tag}_pct = {found['figure']:.3f}")
    print(f"duty_3sigma_pct = {figure:.3f}")
    if owed:
        print(f"duty_owed_pct = {max(owed):.3f}")
    print(f"slow_pole_ns = {max(loop[tag]['tau_slow'] for tag in ('0', '1')) * 1e9:.2f}")
    print(f"fast_pole_ns = {max(loop[tag]['tau_fast'] for tag in ('0', '1')) * 1e9:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="seeds to run")
    parser.add_argument("--step", type=float, help="one maximum step for every deck, in ps")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"worker processes that share the seeds (default {WORKERS})")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    if len(set(args.seeds)) != len(args.seeds):
        parser.error("each seed may be given once")

    started = time.monotonic()
    bench = Bench(args.corner, args.step * 1e-12 if args.step else None)
    steps = f"{args.step:g} ps" if args.step else ", ".join(
        f"{bench.step_for(target) * 1e12:.2f} ps at {target / 1e9:.1f} GHz" for target in TARGETS)
    say(f"corner {bench.corner}, vdd {bench.vdd} V, step {steps}, seeds "
        f"{' '.join(map(str, args.seeds))} at {SIGMA * 1e3:.0f} mV sigma, folder {bench.work}")
    try:
        status = measure_duty(bench, args.seeds, min(args.workers, len(args.seeds)))
    except (BufferError, BenchError, RuntimeError, ValueError, measure.WaveformError) as error:
        print(f"buffer: error: {error}", file=sys.stderr)
        status = 1
    for name, seconds in bench.ledger:
        say(f"cpu: {name} {seconds:.1f} s")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
