"""Ring phase noise from its impulse sensitivity function"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from riolock import blocks, measure

STAGES = 5

# The middle stage is kicked because its loads (band capacitors, Cf to vss, a dummy inverter and the
# next stage) match stages 2 and 4. Stage 1 has Cf to vreg and stage 5 drives the level shifter,
# so the five nodes share one ISF only as far as the stages are alike. Kicking n1 instead moved
# S_phi by 2.4 % at tt.
KICK_NODE = "n3"

# Kicks, one every KICK_SPACING periods, each a triangle of KICK_WIDTH carrying KICK_SHARE of the
# charge that one stage draws from vreg per cycle. The edges within KICK_SETTLE periods after a
# kick are left out of the fit. Runs at tt show the first edge after a kick already within
# 0.03 ps of its final shift.
KICKS = 20
KICK_SPACING = 3
KICK_SETTLE = 1.0
KICK_WIDTH = 4e-12

# Kicks of 2 and 4 % agree within 1.3 % in S_phi on 1 ps runs at tt and ss, so 4 % is still
# small. At 1 % the 3 ps runs read S_phi 19 % high, because the largest step is then only ten
# times the deck's numerical phase noise (NUMERICAL_FLOOR), which the edge fit's residual
# does not show.
KICK_SHARE = 0.04
NUMERICAL_FLOOR = 0.04e-12
LEAD = 1.5e-9

# The 3 ps runs give S_phi within 3 % of 1 ps runs at tt and ss. At ff the kit stops the kick
# run at 3 ps with "timestep too small", as it does the other ring decks. The run then goes
# again at 2 ps, which runs through there and costs about 60 % of the 1.5 ps that halving
# would give.
KICK_STEPS = (3e-12, 2e-12, 1e-12)

# Edge fit. The regulated deck's period creeps for tens of nanoseconds after it starts (the
# level shifter's self-biased input and the floating plates of switched-off band capacitors),
# most at ss, so the trend takes a degree 7 polynomial. At degree 3 the ss steps came out up to
# 8 % off, and degrees 5 to 9 agree within 1 %.
TREND_DEGREE = 7
FLOOR_RATIO = 10
GAP_LIMIT = 3.0

# Device noise. The noise runs cost about 15 ms a bias point, and 20 points read S_phi 2.5 %
# low against 40, because the devices turn on within a tenth of the cycle.
BIAS_POINTS = 40
NOISE_DECADES = (3, 10)
GRID = 1024

RING_OPTIONS = ".option method=trap rshunt=1e9"
NOISE_OPTIONS = ".option rshunt=1e9"

# A stage's current never comes near this; an operating point past it is a false solution
SENSE_LIMIT = 0.1
# kick-node shift for a bias point whose operating point is false
NUDGE = 0.5e-3


class IsfError(RuntimeError):
    """An ISF or noise run that failed or could not be measured."""


# Edge fit and phase

def phase_steps(edges, kicks, period, settle=KICK_SETTLE, degree=TREND_DEGREE):
    """Phase advance (s) from each kick, and the rms residual (s) of the edge fit.

    The edges are one signal's rising edges. They follow one smooth trend in time, a polynomial
    of the given degree, and every kick adds a step to all later edges. Edges within settle
    periods after a kick are left out.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise IsfError("edges and kicks must be non-empty lists of times")
    if not (np.isfinite(edges).all() and np.isfinite(kicks).all()):
        raise IsfError("edge or kick times hold NaN or infinite values")
    if not (math.isfinite(period) and period > 0):
        raise IsfError(f"period {period} must be positive")
    if (np.diff(kicks) <= 0).any():
        raise IsfError("kick times must increase")

    # Count cycles, which needs every edge present
    if edges.size < 4:
        raise IsfError(f"{edges.size} edges, need at least 4")
    periods = np.diff(edges)
    if (np.abs(periods / period - 1) > 0.25).any():
        raise IsfError("edges missing, repeated or out of order against the period "
                       f"{period * 1e12:.2f} ps")
    cycles = np.round((edges - edges[0]) / period)

    # Keep the settled edges
    after = edges[:, None] > kicks[None, :]
    unsettled = (after & (edges[:, None] < kicks[None, :] + settle * period)).any(axis=1)
    keep = ~unsettled
    segments = after[keep].sum(axis=1)
    counts = np.bincount(segments, minlength=kicks.size + 1)
    if counts[0] < 2 or (counts[1:] < 1).any():
        raise IsfError(f"settled edges per stretch between kicks {counts.tolist()}: need "
                       "two before the first kick and one after each")

    # Fit trend and steps
    span = 2 * cycles / max(cycles[-1], 1.0) - 1
    trend = np.polynomial.legendre.legvander(span, degree)
    matrix = np.hstack((trend, after.astype(float)))[keep]
    target = edges[keep] - edges[0] - cycles[keep] * period
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    spare = keep.sum() - matrix.shape[1]
    if spare < 1:
        raise IsfError("no settled edges to spare beyond the fit's unknowns, so its residual is unknown")
    return -solution[degree + 1:], float(np.sqrt(np.sum(residual ** 2) / spare))


def kick_phases(reference, kicks, period, guard=0.0):
    """Phase of each kick in cycles, from the last rising reference edge at least guard before it.

    A kick in the middle of a falling edge can push the kicked node back over the threshold, so
    the guard keeps the crossings that the kick itself makes out of the reference.
    """
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.size == 0 or not np.isfinite(reference).all():
        raise IsfError("no usable reference edges")
    before = np.searchsorted(reference, kicks - guard) - 1
    if (before < 0).any():
        raise IsfError("a kick comes before the first reference edge")
    phases = (kicks - reference[before]) / period
    if (phases >= 1.25 + guard / period).any():
        raise IsfError("a reference edge is missing ahead of a kick")
    return phases % 1.0


def largest_gap(phases):
    """Widest gap between phases on the cycle, in cycles."""
    ordered = np.sort(np.asarray(phases) % 1.0)
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))))


def periodic(phases, values, grid):
    """Values on the grid by linear interpolation around the cycle (last axis of values)."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases = phases[order]
    values = np.asarray(values, dtype=float)[..., order]
    wrapped = np.concatenate((phases[-1:] - 1.0, phases, phases[:1] + 1.0))
    padded = np.concatenate((values[..., -1:], values, values[..., :1]), axis=-1)
    flat = padded.reshape(-1, padded.shape[-1])
    return np.array([np.interp(grid, wrapped, row) for row in flat]).reshape(values.shape[:-1] + grid.shape)


def isf_samples(steps, period, q_max, charge):
    """Gamma = 2 pi (phase advance / T) (q_max / kick charge)."""
    return 2 * np.pi * np.asarray(steps) / period * q_max / charge


# Phase noise equations

def loglog(freqs, values, offsets):
    """Spectra (last axis over freqs) at the offsets, interpolated on log scales."""
    freqs = np.asarray(freqs, dtype=float)
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if not np.isfinite(offsets).all() or offsets.min() < freqs[0] or offsets.max() > freqs[-1]:
        raise IsfError(f"offsets must lie within the noise analysis, {freqs[0]:.3g} to {freqs[-1]:.3g} Hz")
    values = np.asarray(values, dtype=float)
    flat = np.log(np.maximum(values, 1e-300)).reshape(-1, freqs.size)
    logs = np.array([np.interp(np.log(offsets), np.log(freqs), row) for row in flat])
    return np.exp(logs).reshape(values.shape[:-1] + offsets.shape)


def phase_noise(isf_phase, isf, q_max, bias_phase, white, flicker, flicker_freqs, offsets,
                stages=STAGES, grid=GRID):
    """Thermal and flicker parts of S_phi (rad^2/Hz, one-sided) per device, at each offset.

    Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", in its parts on
    the 1/f^2 region, the upconversion of 1/f noise and cyclostationary noise sources. Each
    device's noise current into the node is cyclostationary, i(x) = alpha(x) n(t) with
    S_i(x) = alpha(x)^2 S_n, so the node's ISF acts through Gamma_eff(x) = Gamma(x) alpha(x):

        white:    S_phi(f) = stages * mean_x(Gamma^2 S_white(x)) / (q_max^2 (2 pi f)^2)
        flicker:  S_phi(f) = stages * mean_x(Gamma sqrt(S_flicker(x, f)))^2 / (q_max^2 (2 pi f)^2)

    white is (devices, bias points) in A^2/Hz, flicker (devices, bias points, flicker_freqs).
    The stages are alike and their sources independent, so each device counts stages times.
    """
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if (offsets <= 0).any():
        raise IsfError("offsets must be positive")
    x = np.arange(grid) / grid
    gamma = periodic(isf_phase, isf, x)
    omega = 2 * np.pi * offsets

    alpha_white = periodic(bias_phase, np.sqrt(np.asarray(white, dtype=float)), x)
    white_part = stages * np.mean((gamma * alpha_white) ** 2, axis=-1)[:, None] / (q_max ** 2 * omega ** 2)

    amplitude = np.sqrt(loglog(flicker_freqs, flicker, offsets))
    alpha_flicker = periodic(bias_phase, np.moveaxis(amplitude, -1, 1), x)
    flicker_part = stages * np.mean(gamma * alpha_flicker, axis=-1) ** 2 / (q_max ** 2 * omega ** 2)
    return white_part, flicker_part


@dataclass
class RingNoise:
    """Free-running phase noise of the ring at one lock point, with the data behind it."""

    band: int
    vctrl: float
    frequency: float
    vreg: float
    q_max: float
    kick_node: str
    kick_charge: float
    kick_step: float
    isf_phase: np.ndarray
    isf: np.ndarray
    phase_advance: np.ndarray
    edge_residual: float
    devices: list
    bias_phase: np.ndarray
    bias: dict
    white_frequency: float
    white: np.ndarray
    flicker_freqs: np.ndarray
    flicker: np.ndarray
    stages: int = STAGES
    cpu: list = field(default_factory=list)

    def _parts(self, offsets):
        return phase_noise(self.isf_phase, self.isf, self.q_max, self.bias_phase, self.white,
                           self.flicker, self.flicker_freqs, offsets, self.stages)

    def parts(self, offsets, by_device=False):
        """Named contributions to S_phi (rad^2/Hz) that sum to phase_psd."""
        white, flicker = self._parts(offsets)
        if not by_device:
            return {"ring thermal": white.sum(axis=0), "ring flicker": flicker.sum(axis=0)}
        named = {}
        for index, device in enumerate(self.devices):
            named[f"{device} thermal"] = white[index]
            named[f"{device} flicker"] = flicker[index]
        return named

    def phase_psd(self, offsets):
        """One-sided S_phi (rad^2/Hz) of the free-running ring. L(f) = S_phi / 2."""
        white, flicker = self._parts(offsets)
        return white.sum(axis=0) + flicker.sum(axis=0)

    def ssb_dbc(self, offsets):
        return 10 * np.log10(self.phase_psd(offsets) / 2)

    def isf_rms(self):
        gamma = periodic(self.isf_phase, self.isf, np.arange(GRID) / GRID)
        return float(np.sqrt(np.mean(gamma ** 2)))

    def isf_dc(self):
        return float(np.mean(periodic(self.isf_phase, self.isf, np.arange(GRID) / GRID)))

    def cpu_seconds(self):
        return sum(seconds for _, seconds in self.cpu)


# Stage netlist

def _subckt(netlist, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not found:
        raise IsfError(f"no subcircuit {cell} in the netlist")
    body = re.sub(r"\n\+", " ", found.group(2))
    lines = [line.split("$")[0].split() for line in body.splitlines()]
    return found.group(1).split(), [line for line in lines if line and line[0][0] not in "*."]


def _terminals(fields):
    kind = fields[0][0].upper()
    if kind in "NM":
        return fields[1:5], [fields[1], fields[3]]
    if kind in "CR":
        return fields[1:3], fields[1:3]
    return [], []


def stage_elements(netlist, node=KICK_NODE, rails=("vreg", "vdd", "vss")):
    """Elements whose channel or plates reach the node, and the nodes they hold outside it.

    The group grows from the node through device channels and capacitors, and stops at the
    ring's ports, so it holds the stage's stack, its inner nodes and its band branches.
    """
    ports, lines = _subckt(netlist, "ring")
    stop = set(ports) | set(rails)
    group, grown = {node}, True
    while grown:
        grown = False
        for fields in lines:
            _, channel = _terminals(fields)
            if any(net in group for net in channel):
                for net in channel:
                    if net not in group and net not in stop:
                        group.add(net)
                        grown = True
    elements = [fields for fields in lines if any(net in group for net in _terminals(fields)[1])]
    held = sorted({net for fields in elements for net in _terminals(fields)[0]} - group - {"vss", "0"})
    devices = [fields[0] for fields in elements if fields[0][0].upper() in "NM"]
    if not any(fields[0][0].upper() in "NM" for fields in elements):
        raise IsfError(f"no device drives ring node {node}")
    return ports, elements, group, held, devices


def _renamed(fields, group):
    terminals, _ = _terminals(fields)
    nets = [("0" if net in ("vss", "0") else f"s_{net}" if net in group else f"h_{net}") for net in terminals]
    return " ".join([fields[0]] + nets + fields[1 + len(terminals):])


# Runs

RING_PORTS = {"vreg": "vring", "band0": "band0", "band1": "band1", "band2": "band2",
              "out": "ring_out", "vdd": "vdd", "vss": "0"}


def _probe(ports, net):
    if net in ports:
        top = RING_PORTS[net]
        return None if top == "0" else f"v({top})"
    return f"v(xring.{net})"


def _lock_nodes(folder, header, netlist, vdd, band, vctrl, say):
    """Regulator nodes, ring period and ring charge per cycle at the lock point.

    The ring runs on an ideal vreg at vctrl +- PAIR, and a stand-in with its current and
    conductance loads the regulator's operating point, as measure_blocks does.
    """
    run = blocks.RingRun(band, vctrl)
    blocks.ring_runs(folder, header, netlist, [run], name="isf_ring", vdd=vdd)
    tuning = blocks.Tuning(vdd)
    tuning.add(run)
    row = tuning.row(band, vctrl)
    fit = blocks.standins(folder, header, netlist, [(row["vreg"], row["current"], row["conductance"])],
                          vdd=vdd)[0]
    case = blocks.RegulatorCase("isf_lock", vctrl, *fit)
    blocks.regulator(folder, header, netlist, [case], vdd=vdd)
    frequency = math.exp(row["logf"] + row["sv"] * (case.vreg - vctrl))
    say(f"isf: band {band}, vctrl {vctrl:.4f} V: vreg {case.vreg:.4f} V from the regulator on the ring's "
        f"stand-in, ring near {frequency / 1e9:.4f} GHz")
    return case, 1 / frequency, row["current"] / frequency


def _kick_deck(band, vctrl, nodes, kicks, charge, probes, stop):
    pulses = ["0 0"]
    for time in kicks:
        pulses += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {2 * charge / KICK_WIDTH:.6e}",
                   f"{time + KICK_WIDTH:.6e} 0"]
    held = " ".join(f"v({node})={value:.5f}" for node, value in sorted(nodes.items()))
    load = blocks.RING_LOAD.replace("xring vreg ", "xring vring ")
    saved = " ".join(probes)

    def deck(step):
        return f"""* riolock ring kicks on its regulator
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
{blocks._band_sources(band)}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 {vctrl:.5f}
xreg vctrl vreg enable ibias_reg vdd 0 regulator
vring vreg vring 0
{load}
ikick 0 xring.{KICK_NODE} pwl({' '.join(pulses)})
.ic v(xring.n1)=0 {held}
{RING_OPTIONS}
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
save {saved}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata isf_kick.txt {saved}
.endc
.end
"""

    return deck


def _noise_deck(elements, group, held, bias, white_frequency, points=None, nudge=0.0):
    names = [f"h{index}" for index in range(len(held))]
    sources = []
    for index, net in enumerate(held):
        ac = " ac 1" if index == 0 else ""
        sources.append(f"vh{index} h_{net} 0 dc {{{names[index]}}}{ac}")
    body = [f"vhold h_{KICK_NODE} 0 {{hk}}", f"vsense h_{KICK_NODE} s_{KICK_NODE} 0", "hsense sense 0 vsense 1"]
    body += [_renamed(fields, group) for fields in elements]
    devices = [fields[0].lower() for fields in elements if fields[0][0].upper() in "NM"]
    columns = " ".join(f"onoise_{device} onoise_{device}_1overf" for device in devices)
    low, high = NOISE_DECADES
    points = range(bias[KICK_NODE].size) if points is None else points
    control = []
    for point in points:
        values = " ".join(f"{names[i]}={bias[net][point]:.6f}" for i, net in enumerate(held))
        control.append(f"alterparam hk={bias[KICK_NODE][point] + nudge:.6f}")
        control += [f"alterparam {item}" for item in values.split()]
        control.append("reset")
        control.append(f"op\necho sense_{point} = $&i(vsense)")
        control.append(f"noise v(sense) vh0 dec 1 1e{low} 1e{high} 1\nsetplot noise1\n"
                       f"wrdata isf_noise_{point}.txt {columns}\ndestroy all")
        control.append(f"noise v(sense) vh0 lin 3 {white_frequency / 2:.6e} {white_frequency * 1.5:.6e} 1\n"
                       f"setplot noise1\nwrdata isf_white_{point}.txt {columns}\ndestroy all")
    params = " ".join(f"{name}=0" for name in names)
    return f"""* riolock ring stage noise at the cycle's bias points
.include header.spice
.param hk=0 {params}
{chr(10).join(sources)}
{chr(10).join(body)}
{NOISE_OPTIONS}
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
{chr(10).join(control)}
.endc
.end
"""


def false_points(log, count, points=None):
    """Bias points whose operating point drives more than SENSE_LIMIT through the sense source."""
    points = range(count) if points is None else points
    false = []
    for point in points:
        found = re.findall(rf"^\s*sense_{point}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise IsfError(f"the stage noise log gives {len(found)} sense currents for bias point {point}")
        try:
            current = float(found[0])
        except ValueError:
            raise IsfError(f"bias point {point}: sense current {found[0]!r} is not a number") from None
        if not abs(current) <= SENSE_LIMIT:
            false.append(point)
    return false


def ring_noise(folder, header, netlist, band, vctrl, vdd=None, say=print):
    """Free-running phase noise of the regulated ring at a lock point (band, vctrl)."""
    folder = Path(folder)
    vdd = float(vdd) if vdd else blocks.header_vdd(header)
    first_entry = len(blocks.LEDGER)
    ports, elements, group, held, devices = stage_elements(netlist, KICK_NODE)

    # Regulator nodes from the ring's stand-in
    case, period, charge_per_cycle = _lock_nodes(folder, header, netlist, vdd, band, vctrl, say)
    space = blocks.Workspace(folder, header, netlist, vdd)
    charge = KICK_SHARE * charge_per_cycle / STAGES

    # Kick run
    start = LEAD + 2 * period
    kicks = np.array([start + index * KICK_SPACING * period + (index + 0.5) / KICKS * period
                      for index in range(KICKS)])
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    probes = {"v(ring_out)", f"v(xring.{KICK_NODE})", "v(vreg)", "i(vring)"}
    probes |= {_probe(ports, net) for net in held if _probe(ports, net)}
    probes = sorted(probes)
    deck = _kick_deck(band, vctrl, case.nodes, kicks, charge, probes, stop)
    for step in KICK_STEPS:
        try:
            space.run("isf_kick", deck(step))
            break
        except RuntimeError as error:
            if "timestep too small" not in str(error).lower() or step == KICK_STEPS[-1]:
                raise
            say(f"isf: the kick run stopped at a {step * 1e12:g} ps step, running it again")
    wave = space.table("isf_kick.txt", probes)
    time = wave["time"]
    vreg = float(np.mean(wave["v(vreg)"][time > LEAD]))

    # Edges and period
    out = measure.edges(time, wave["v(ring_out)"], vreg / 2)
    out = out[out > LEAD]
    if out.size < 10:
        raise IsfError(f"{out.size} ring edges after {LEAD * 1e9:.1f} ns")
    period = float(np.median(np.diff(out)))
    node = measure.edges(time, wave[f"v(xring.{KICK_NODE})"], vreg / 2)
    node = node[node > LEAD]

    # Phase steps and ISF
    centres = kicks + KICK_WIDTH / 2
    advance, residual = phase_steps(out, centres, period)
    floor = max(residual, NUMERICAL_FLOOR)
    if not np.max(np.abs(advance)) > FLOOR_RATIO * floor:
        raise IsfError(f"largest phase step {np.max(np.abs(advance)) * 1e12:.3f} ps is not above "
                       f"{FLOOR_RATIO} times the numerical floor of {floor * 1e12:.4f} ps")
    phases = kick_phases(node, centres, period, guard=KICK_WIDTH)
    if largest_gap(phases) > GAP_LIMIT / KICKS:
        raise IsfError(f"kick phases leave a gap of {largest_gap(phases):.3f} cycles")

    # Charge per stage and cycle from the ring's own supply current
    current = measure.average(time, wave["i(vring)"], out[0], out[-1])
    if not current > 0:
        raise IsfError(f"ring supply current {current:.3g} A is not positive")
    q_max = current * period / STAGES
    gamma = isf_samples(advance, period, q_max, charge)
    say(f"isf: {KICKS} kicks of {charge * 1e15:.3f} fC on {KICK_NODE}, ring at {1 / period / 1e9:.4f} GHz, "
        f"q_max {q_max * 1e15:.2f} fC, largest step {np.max(np.abs(advance)) * 1e12:.3f} ps, "
        f"edge fit residual {residual * 1e12:.4f} ps")

    # Bias points over the cycle before the first kick
    reference = node[node < kicks[0] - period]
    if reference.size == 0:
        raise IsfError("no settled cycle ahead of the first kick")
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = reference[-1] + bias_phase * period
    bias = {KICK_NODE: np.interp(moments, time, wave[f"v(xring.{KICK_NODE})"])}
    for net in held:
        probe = _probe(ports, net)
        bias[net] = np.zeros(BIAS_POINTS) if probe is None else np.interp(moments, time, wave[probe])

    # Device noise at each bias point
    frequency = 1 / period
    log = space.run("isf_noise", _noise_deck(elements, group, held, bias, frequency))
    false = false_points(log, BIAS_POINTS)
    if false:
        # Run those points again a little off their bias, since the kit's model can settle on a
        # false operating point (hundreds of MA through the sense source) at one exact bias
        say(f"isf: false operating point at bias point {', '.join(map(str, false))}, "
            f"running {'it' if len(false) == 1 else 'them'} again {NUDGE * 1e3:g} mV off")
        log = space.run("isf_noise_again", _noise_deck(elements, group, held, bias, frequency,
                                                         points=false, nudge=NUDGE))
        still = false_points(log, BIAS_POINTS, false)
        if still:
            raise IsfError(f"false operating point at bias point {', '.join(map(str, still))} "
                           f"{NUDGE * 1e3:g} mV off too")
    low, high = NOISE_DECADES
    flicker_freqs = np.logspace(low, high, high - low + 1)
    white = np.zeros((len(devices), BIAS_POINTS))
    flicker = np.zeros((len(devices), BIAS_POINTS, flicker_freqs.size))
    for point in range(BIAS_POINTS):
        spectra = space.table(f"isf_noise_{point}.txt", axis="frequency")
        top = space.table(f"isf_white_{point}.txt", axis="frequency")
        if spectra["frequency"].size != flicker_freqs.size or \
                not np.allclose(spectra["frequency"], flicker_freqs, rtol=1e-6) or \
                not math.isclose(top["frequency"][1], frequency, rel_tol=1e-6):
            raise IsfError(f"noise point {point}: the spectra are not at the frequencies asked for")
        for index, device in enumerate(devices):
            name = device.lower()
            total, slow = top[f"onoise_{name}"][1] ** 2, top[f"onoise_{name}_1overf"][1] ** 2
            white[index, point] = max(total - slow, 0.0)
            flicker[index, point] = spectra[f"onoise_{name}_1overf"] ** 2
    if not (white.max() > 0 and flicker.max() > 0):
        raise IsfError(f"no device noise reaches {KICK_NODE} in the stage noise deck")

    cpu = list(blocks.LEDGER[first_entry:])
    result = RingNoise(band=band, vctrl=vctrl, frequency=frequency, vreg=vreg, q_max=q_max,
                       kick_node=KICK_NODE, kick_charge=charge, kick_step=step, isf_phase=phases,
                       isf=gamma, phase_advance=advance, edge_residual=residual, devices=devices,
                       bias_phase=bias_phase, bias=bias, white_frequency=frequency, white=white,
                       flicker_freqs=flicker_freqs, flicker=flicker, cpu=cpu)
    offsets = np.array([1e6, 10e6])
    parts = result.parts(offsets)
    say(f"isf: Gamma rms {result.isf_rms():.3f}, dc {result.isf_dc():+.4f}; S_phi at 1 and 10 MHz "
        + ", ".join(f"{name} {values[0]:.3g} and {values[1]:.3g}" for name, values in parts.items())
        + f" rad^2/Hz; cpu {result.cpu_seconds():.1f} s")
    return result
