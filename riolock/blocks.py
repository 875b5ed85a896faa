"""Block measurements on transistors"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline

from riolock import measure, sim
from riolock.model import moving_side, pfd_skew
from riolock.params import Params

ROOT = Path(__file__).resolve().parent.parent
FREF = 400e6
SPAN_POINTS = (0.1, 0.5, 0.9)
REGULATOR_BANDS = (0, 3, 7)
BANDS = 8

# Ring runs read the frequency at vreg +- PAIR, so that one pair gives Sv and the conductance.
PAIR = 3e-3
SUPPLY_STEP = 0.01

# The regulated deck starts with a tail on the ring period, about 0.14 % that falls with 10 to
# 13 ns at tt, while the bottom plates of switched-off band capacitors settle. The supply step
# comes after 10 ns where the line fitted to the periods of the last window before it moves the
# period by at most SUPPLY_DRIFT of the shift, and otherwise after five time constants.
SUPPLY_LEADS = (10e-9, 65e-9)
SUPPLY_WINDOW = 10e-9
SUPPLY_DRIFT = 0.03
REG_STEP = 10e-3
REG_WATCH = 100e-9
# bottom of the pump sweep; from 0.05 V the ss corner at -40 C finds no operating point
PUMP_SWEEP_LOW = 0.1

# The pass device only sources current, so vreg falls no faster than the load discharges the
# decap. A vctrl fall of this size, larger than the proportional path's kick after a 200 ps
# phase step, reads that rate.
FALL_STEP = 40e-3
FALL_WATCH = 5e-9

# Maximum time step of each ring deck, as a fraction of the ring period and never under the
# 1 ps of the reference runs (doc/step_size.md). A slow ring often stops with "timestep too
# small" at 4 ps and above, so no step exceeds 3 ps, and a run that stops all the same runs
# again at half the step. The node that ngspice names in the message is only the first node of
# the matrix (xring.sw0 or xbias.enable_b), not the cause.
STEP_FRACTION = {"ring": 1 / 200, "regulated": 1 / 200, "divider": 1 / 200, "supply": 1 / 80}
STEP_FLOOR = 1e-12
STEP_LIMIT = 3e-12
# last try for a deck that the kit stops at 1 ps (a ring deck at ff with doubled wire loads)
LAST_STEP = 0.8e-12
RING_OPTIONS = ".option method=trap rshunt=1e9"

# CPU seconds of every ngspice run, in order
LEDGER = []


class BlockError(RuntimeError):
    """A block run that failed or could not be measured."""


class RingDrift(BlockError):
    """A ring window whose period still moves."""


# Work folder and runs

class Workspace:
    """A work folder holding the corner's header and every cell a block deck needs."""

    def __init__(self, folder, header, netlist, vdd=None):
        self.folder = Path(folder)
        above = "\n".join((ROOT / "spice" / name).read_text() for name in ("divider.sp", "riolock.sp"))
        sim.prepare(self.folder, header, "\n".join([netlist, above, sim.kit_cells()]))
        self.netlist = netlist
        self.vdd = float(vdd) if vdd else header_vdd(header)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        before = sim.child_cpu()
        try:
            return sim.run_ngspice(deck.name, self.folder)
        finally:
            LEDGER.append((name, sim.child_cpu() - before))

    def run_stepped(self, name, deck, step):
        """Run a deck at its step, halving the step down to 1 ps while the kit stops it.

        A deck that the kit stops at 1 ps runs once more at LAST_STEP, whose time points fall
        elsewhere against the sources' breakpoints.
        """
        while True:
            try:
                return self.run(name, deck(step))
            except RuntimeError as error:
                text = str(error).lower()
                if "timestep too small" not in text or "operating point" in text or step <= LAST_STEP:
                    raise
                step = max(step / 2, 1e-12) if step > 1e-12 else LAST_STEP

    def table(self, name, names=None, axis="time"):
        return measure.read_wrdata(self.folder / name, names, axis)


def ring_step(deck, period):
    return min(max(period * STEP_FRACTION[deck], STEP_FLOOR), STEP_LIMIT)


def header_vdd(header):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    if not found:
        raise BlockError("the header sets no vdd parameter")
    return float(found.group(1))


def subckt_nodes(netlist, cell):
    """Inner nodes of a leaf cell, ports excluded, read from the netlist."""
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not found:
        raise BlockError(f"no subcircuit {cell} in the netlist")
    ports = set(found.group(1).split())
    nodes = set()
    for line in found.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        count = {"N": 4, "M": 4, "R": 2, "C": 2}.get(fields[0][0].upper(), 0)
        nodes.update(net for net in fields[1:1 + count] if "=" not in net)
    return sorted(nodes - ports - {"0"})


def _printed(log, names):
    """Values of 'name = number' lines in an ngspice log."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not found:
            raise BlockError(f"ngspice printed no value for {name}")
        values[name] = float(found[-1])
    return values


# ring and level shifter with the divider's and buffer's load on clk
RING_LOAD = """xring vreg band0 band1 band2 ring_out vdd 0 ring
xshift ring_out vreg clk vdd 0 level_shifter
cload clk 0 {5f * c_scale}
xnext 0 vdd clk clk_next INVx2_ASAP7_75t_L"""


def _band_sources(band):
    return "\n".join(f"vband{bit} band{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(3))


# Print 15 digits, because ngspice can take steps of 1e-22 s next to a breakpoint, and at the
# default 8 digits those points repeat a time
def _control(body):
    return f""".control
set wr_singlescale
set numdgt=15
set wr_vecnames
{body}
.endc
.end
"""


def _nodeset(values):
    """A .nodeset line, or nothing."""
    if not values:
        return ""
    # A die started from the nominal die's nodes needs more than the default 100 iterations.
    return (".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(values.items()))
            + "\n.option itl1=500")


# Start-up ramp

# A die whose operating point fails from every node set starts from the last point of this
# ramp, with supply and enable rising together. A ramp with enable after the supply stopped at
# the enable edge on the dies tried.
RAMP_RISE = 1e-9
RAMP_STOP = 2e-9
RAMP_STEP = 5e-12


def ramp_deck(deck, name):
    """The circuit of a deck with vdd and enable rising together from zero, run as a transient
    whose last points go to NAME.raw. Initial conditions, node sets and analyses are dropped.

    The transient starts from every node at zero (uic), because the operating point at zero
    supply that it would otherwise solve first fails on the same dies as the one it stands in for.
    """
    head = re.split(r"^\.control\b", deck, maxsplit=1, flags=re.M | re.I)[0]
    rise = f"pwl(0 0 {RAMP_RISE:.4e} {{vdd}})"
    head, supplies = re.subn(r"^(vdd\s+vdd\s+0)\s.*$", rf"\1 {rise}", head, flags=re.M | re.I)
    head, enables = re.subn(r"^(ven\s+enable\s+0)\s.*$", rf"\1 {rise}", head, flags=re.M | re.I)
    if supplies != 1 or enables != 1:
        raise BlockError(f"{name}: the deck has {supplies} vdd and {enables} enable sources to ramp, not one each")
    head = "\n".join(line for line in head.splitlines()
                     if not re.match(r"^\s*\.(ic|nodeset)\b", line, re.I))
    return head + f"""
.control
set filetype=ascii
tran {RAMP_STEP:.4e} {RAMP_STOP:.4e} {RAMP_STOP - 4 * RAMP_STEP:.4e} uic
write {name}.raw
.endc
.end
"""


def ramp_nodes(space, name, deck):
    """Node voltages at the last point of a deck's supply ramp, for a .nodeset.

    Compact-model nodes (with '#'), branch currents and array nodes (with brackets) are left out.
    """
    from riolock.noise import NoiseError, read_raw

    space.run(name, ramp_deck(deck, name))
    try:
        vectors = read_raw(space.folder / f"{name}.raw")
    except NoiseError as error:
        raise BlockError(f"{name}: {error}") from None
    nodes = {}
    for vector, values in vectors.items():
        node = vector.lower()
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        if node == "time" or "#" in node or "[" in node or "(" in node:
            continue
        nodes[node] = float(values[-1])
    if not nodes:
        raise BlockError(f"{name}: the ramp wrote no node voltage")
    return nodes


# Charge pump

# Both pump sides on one bias, up held on in one and down in the other, into a vctrl source
PUMP_DECK = """* riolock pump currents over vctrl
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
ven enable 0 {vdd}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nreg ibias_reg ibias_reg 0 0 nmos_lvt l=20n nfin=4
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vlo lo 0 0
vhi hi 0 {vdd}
xhold 0 vdd hi hold INVx2_ASAP7_75t_L
xon 0 vdd lo on INVx2_ASAP7_75t_L
xoff 0 vdd hi off INVx2_ASAP7_75t_L
xup on off off on hold enable vref_cp vmid cup vdd 0 charge_pump
xdn off on on off hold enable vref_cp vmid cdn vdd 0 charge_pump
vctrl vc 0 0.4
vmup cup vc 0
vmdn cdn vc 0
"""


def pump_sweep(folder, header, netlist, vdd=None):
    """Up and down currents over vctrl, each with its own side held on, and the bias outputs."""
    space = Workspace(folder, header, netlist, vdd)
    top = space.vdd - 0.05
    deck = PUMP_DECK + ".option method=trap\n" + _control(f"""dc vctrl {PUMP_SWEEP_LOW} {top:.3f} 2m
let up = i(vmup)
let down = -i(vmdn)
let mid = v(vmid)
let low = v(vlow)
let high = v(vhigh)
wrdata pump.txt v(vc) up down mid low high""")
    space.run("pump", deck)
    data = space.table("pump.txt", ["v(vc)", "up", "down", "mid", "low", "high"], axis="v-sweep")
    return {"vctrl": data["v(vc)"], "up": data["up"], "down": data["down"],
            "vmid": float(np.median(data["mid"])), "vlow": float(np.median(data["low"])),
            "vhigh": float(np.median(data["high"]))}


def pump_law(sweep, side):
    """Tracking law of one pump current, I = g (vctrl - v0), fitted over the monitor window."""
    volts = sweep["vctrl"]
    inside = (volts >= sweep["vlow"]) & (volts <= sweep["vhigh"])
    if inside.sum() < 3:
        raise BlockError(f"{inside.sum()} sweep points between vlow and vhigh, need 3")
    slope, offset = np.polyfit(volts[inside], sweep[side][inside], 1)
    return slope * volts + offset


def pump_span(sweep, tolerance=0.1):
    """Span around vmid over which each pump current stays within tolerance of its own law.

    The law is a line fitted between vlow and vhigh, so a fixed current has a flat law and a
    current that tracks the ring's gain has a sloped one.
    """
    volts = sweep["vctrl"]
    good = np.ones(volts.size, dtype=bool)
    for side in ("up", "down"):
        law = pump_law(sweep, side)
        if not np.interp(sweep["vmid"], volts, law) > 0:
            raise BlockError(f"the pump's {side} current has no positive law at vmid")
        good &= (law > 0) & (np.abs(sweep[side] / np.where(law > 0, law, 1) - 1) <= tolerance)
    return measure.span_around(volts, good, sweep["vmid"])


def pump_at(sweep, vctrl):
    return (float(np.interp(vctrl, sweep["vctrl"], sweep["up"])),
            float(np.interp(vctrl, sweep["vctrl"], sweep["down"])))


# Loop filter

def loop_filter(folder, header, netlist, vdd=None):
    """R, C1 and C2 of the filter, read from its impedance far below and far above the zero."""
    space = Workspace(folder, header, netlist, vdd)
    deck = """* riolock loop filter impedance
.include header.spice
.include cells.spice
iin 0 vctrl dc 0 ac 1
rdc vctrl 0 1e15
xfilter vctrl 0 loop_filter
""" + _control("""ac dec 4 1 1e13
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter.txt zr zi""")
    space.run("filter", deck)
    data = space.table("filter.txt", ["zr", "zi"], axis="frequency")
    omega = 2 * np.pi * data["frequency"]
    impedance = data["zr"] + 1j * data["zi"]
    total = -1 / (omega[0] * impedance[0].imag)
    admittance = 1 / impedance[-1]
    c2 = admittance.imag / omega[-1]
    r = 1 / admittance.real
    return {"r": float(r), "c1": float(total - c2), "c2": float(c2)}


# Ring on an ideal vreg

@dataclass
class RingRun:
    """One ring run through up to three levels: vreg low, vreg high, then vdd raised."""

    band: int
    vreg: float
    supply: bool = False
    period: float = None
    frequency: list = field(default_factory=list)
    current: list = field(default_factory=list)
    # extra time on the first level, for a run whose start tail outlasts it
    lead: float = 0.0

    @property
    def levels(self):
        return [self.vreg - PAIR, self.vreg + PAIR] + ([self.vreg + PAIR] if self.supply else [])


def _ring_window(time, signal, threshold, start, stop, skip):
    rising = measure.edges(time, signal, threshold)
    rising = rising[(rising > start) & (rising < stop)][skip:]
    if rising.size < 5:
        raise BlockError(f"{rising.size} ring edges in [{start:.4g}, {stop:.4g}] s "
                         f"after {skip} skipped, need 5")
    periods = np.diff(rising)
    half = periods.size // 2
    drift = periods[half:].mean() / periods[:half].mean() - 1
    if abs(drift) > 2e-4:
        raise RingDrift(f"ring period still moving by {drift * 100:.3f} % across the window")
    return rising


def ring_probe(space, name, band, vreg, step=3e-12):
    """Rough period of a ring from a short run, to set a full run's step and length."""
    for stop in (2.5e-9, 8e-9, 25e-9):

        def deck(step):
            return f"""* riolock ring period probe
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vvreg vreg 0 {vreg:.5f}
{_band_sources(band)}
{RING_LOAD}
.ic v(xring.n1)=0
{RING_OPTIONS}
""" + _control(f"""save v(ring_out)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.txt v(ring_out)""")

        space.run_stepped(name, deck, step)
        wave = space.table(f"{name}.txt", ["v(ring_out)"])
        rising = measure.edges(wave["time"], wave["v(ring_out)"], vreg / 2)[1:]
        if rising.size >= 3:
            return float(np.median(np.diff(rising)))
    raise BlockError(f"band {band} at vreg {vreg:.4f} V: {rising.size + 1} ring edges in "
                     f"{stop * 1e9:.0f} ns, too slow to measure")


# The ring deck's own start tail can outlast its first level on a fast ring (band 7 at the top
# of the span, ff with the passives at 1.2 and -40 C). Such a run goes again with its first level
# this many periods longer, and its first window begins after them.
RING_LEAD_PERIODS = 20


def ring_times(run):
    """Level changes and stop time of a ring run."""
    first = 0.3e-9 + 10 * run.period + run.lead
    later = 6 * run.period
    changes = [first + index * later for index in range(len(run.levels) - 1)]
    return changes, first + later * (len(run.levels) - 1)


def ring_runs(folder, header, netlist, runs, name="ring", vdd=None, retry_short=True):
    """Frequency and average vreg current at each level of each run (ring and shifter on an ideal vreg).

    Each run starts at vreg - PAIR, steps to vreg + PAIR, and may then raise vdd by SUPPLY_STEP.
    A run whose period estimate was too long or too short for its windows and step runs once more
    with the period it measured, and a run whose period still moves in a window runs once more
    with its first level RING_LEAD_PERIODS longer.
    """
    space = Workspace(folder, header, netlist, vdd)
    for index, run in enumerate(runs):
        if run.period is None:
            run.period = ring_probe(space, f"{name}_{index}_probe", run.band, run.vreg - PAIR)
        changes, stop = ring_times(run)

        def deck(step):
            return f"""* riolock ring and level shifter on an ideal vreg
.include header.spice
.include cells.spice
.param code={run.band}
vdd vdd 0 pwl(0 {{vdd}} {changes[-1] if run.supply else 1:.4e} {{vdd}} {(changes[-1] if run.supply else 1) + 20e-12:.4e} {{vdd * {1 + SUPPLY_STEP}}})
vvreg vreg 0 pwl(0 {run.vreg - PAIR:.5f} {changes[0]:.4e} {run.vreg - PAIR:.5f} {changes[0] + 20e-12:.4e} {run.vreg + PAIR:.5f})
eband0 band0 0 vdd 0 {{floor(code / 1) - 2 * floor(code / 2)}}
eband1 band1 0 vdd 0 {{floor(code / 2) - 2 * floor(code / 4)}}
eband2 band2 0 vdd 0 {{floor(code / 4)}}
{RING_LOAD}
* one ring node held at the operating point, so that the ring starts at once
.ic v(xring.n1)=0
{RING_OPTIONS}
""" + _control(f"""save v(ring_out) i(vvreg)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}_{index}.txt v(ring_out) i(vvreg)""")

        space.run_stepped(f"{name}_{index}", deck, ring_step("ring", run.period))

    retry, longer = [], []
    for index, run in enumerate(runs):
        wave = space.table(f"{name}_{index}.txt", ["v(ring_out)", "i(vvreg)"])
        estimate = run.period
        try:
            _ring_levels(run, wave)
        except RingDrift:
            if run.lead:
                raise
            run.lead = RING_LEAD_PERIODS * run.period
            longer.append(run)
            continue
        except BlockError:
            if not retry_short:
                raise
            rising = measure.edges(wave["time"], wave["v(ring_out)"], (run.vreg - PAIR) / 2)
            rising = rising[rising < ring_times(run)[0][0]]
            if rising.size < 4:
                raise
            run.period = float(np.median(np.diff(rising[2:])))
            retry.append(run)
            continue
        # A ring much faster than its estimate ran with too long a step, so it runs again.
        if run.period < 0.87 * estimate and retry_short:
            retry.append(run)
    if retry:
        ring_runs(folder, header, netlist, retry, name + "_again", vdd, retry_short=False)
    if longer:
        ring_runs(folder, header, netlist, longer, name + "_longer", vdd, retry_short=False)
    return runs


def _ring_levels(run, wave):
    changes, stop = ring_times(run)
    bounds = [run.lead] + changes + [stop]
    run.frequency, run.current = [], []
    for level, vreg in enumerate(run.levels):
        try:
            rising = _ring_window(wave["time"], wave["v(ring_out)"], vreg / 2,
                                  bounds[level], bounds[level + 1], 5 if level == 0 else 1)
        except (BlockError, measure.WaveformError) as error:
            kind = RingDrift if isinstance(error, RingDrift) else BlockError
            raise kind(f"band {run.band} at vreg {vreg:.4f} V, level {level}: {error}") from None
        run.frequency.append((rising.size - 1) / (rising[-1] - rising[0]))
        run.current.append(-measure.average(wave["time"], wave["i(vvreg)"], rising[0], rising[-1]))
    run.period = 1 / run.frequency[0]


@dataclass
class Tuning:
    """Ring frequency, current and their slopes per band, against vreg, from run pairs."""

    vdd: float
    points: dict = field(default_factory=dict)

    def add(self, run):
        low, high = run.frequency[:2]
        row = {
            "vreg": run.vreg,
            "logf": (math.log(low) + math.log(high)) / 2,
            "sv": (math.log(high) - math.log(low)) / (2 * PAIR),
            "current": (run.current[0] + run.current[1]) / 2,
            "conductance": (run.current[1] - run.current[0]) / (2 * PAIR),
        }
        if run.supply:
            row["svdd"] = math.log(run.frequency[2] / high) / (self.vdd * SUPPLY_STEP)
        self.points.setdefault(run.band, []).append(row)

    def curve(self, band):
        rows = sorted(self.points[band], key=lambda row: row["vreg"])
        volts = [row["vreg"] for row in rows]
        return CubicHermiteSpline(volts, [row["logf"] for row in rows], [row["sv"] for row in rows])

    def frequency(self, band, vreg):
        return float(np.exp(self.curve(band)(vreg)))

    def sv(self, band, vreg):
        return float(self.curve(band).derivative()(vreg))

    def row(self, band, vreg):
        rows = self.points[band]
        return min(rows, key=lambda row: abs(row["vreg"] - vreg))


# Regulator on a ring stand-in

def standins(folder, header, netlist, targets, vdd=None):
    """Diode-connected kit devices with the running ring's current and conductance.

    Each target is (vreg, current, conductance). A pair of one-fin devices 2 mV apart finds the
    source voltage that gives the ratio g/I, then the fin count scales the current.
    """
    space = Workspace(folder, header, netlist, vdd)
    levels = sorted({round(target[0], 5) for target in targets})
    devices = []
    for index, level in enumerate(levels):
        devices.append(f"nfa{index} fa{index} fa{index} sfit 0 nmos_lvt l=20n nfin=1\n"
                       f"vfa{index} fa{index} 0 {level + 2e-3:.5f}\n"
                       f"nfb{index} fb{index} fb{index} sfit 0 nmos_lvt l=20n nfin=1\n"
                       f"vfb{index} fb{index} 0 {level - 2e-3:.5f}")
    columns = " ".join(f"ia{i} ib{i}" for i in range(len(levels)))
    lets = "\n".join(f"let ia{i} = -i(vfa{i})\nlet ib{i} = -i(vfb{i})" for i in range(len(levels)))
    deck = f"""* riolock ring stand-in fit
.include header.spice
.include cells.spice
{chr(10).join(devices)}
vsfit sfit 0 0
""" + _control(f"dc vsfit -0.8 0.3 1m\n{lets}\nwrdata standin.txt {columns}")
    space.run("standin", deck)
    data = space.table("standin.txt", axis="v-sweep")
    source = data["v-sweep"]

    fits = []
    for vreg, current, conductance in targets:
        index = levels.index(round(vreg, 5))
        upper, lower = data[f"ia{index}"], data[f"ib{index}"]
        middle = (upper + lower) / 2
        ratio = (upper - lower) / 4e-3 / np.maximum(middle, 1e-30)
        target = conductance / current
        usable = middle > 1e-9
        side = np.sign(ratio - target)
        crossing = np.flatnonzero(usable[:-1] & usable[1:] & (side[:-1] != side[1:]))
        if crossing.size == 0:
            raise BlockError(f"no stand-in gives g/I = {target:.2f} /V at vreg {vreg:.3f} V")
        k = crossing[0]
        fraction = (target - ratio[k]) / (ratio[k + 1] - ratio[k])
        level = source[k] + fraction * (source[k + 1] - source[k])
        per_fin = middle[k] + fraction * (middle[k + 1] - middle[k])
        fits.append((float(level), float(current / per_fin)))
    return fits


@dataclass
class RegulatorCase:
    name: str
    vctrl: float
    source: float
    fins: float
    ac: bool = False
    sweep: tuple = None
    vreg: float = 0.0
    nodes: dict = field(default_factory=dict)
    loop: tuple = None
    closed: tuple = None
    supply: tuple = None
    tracking: tuple = None


def regulator(folder, header, netlist, cases, vdd=None, nodeset=None, ramp=False):
    """Operating point, loop gain, closed loop and supply rejection on a stand-in load.

    nodeset maps node names to starting guesses of every case's operating point. ramp returns
    the node voltages at the end of a supply ramp with the middle case's load instead.
    """
    space = Workspace(folder, header, netlist, vdd)
    inner = subckt_nodes(netlist, "regulator")
    probes = ["v(vreg)"] + [f"v(xreg.{node})" for node in inner]
    body = ["let rsense = @r.xreg.rsense[resistance]"]
    for case in cases:
        body.append(f"alterparam vset={case.vctrl:.5f}\nalterparam vload={case.source:.5f}\n"
                    f"alterparam nload={case.fins:.4f}\nreset\nop\nprint {' '.join(probes)}")
        if case.ac:
            body.append(f"""alter r.xreg.rsense = 1e12
alter cinject = 1
alter vinject ac = 1
ac dec 20 1e3 1e11
let loop = -v(vreg) / v(xreg.vsense)
let re = real(loop)
let im = imag(loop)
wrdata {case.name}_loop.txt re im
alter r.xreg.rsense = rsense
alter cinject = 1e-18
alter vinject ac = 0
alter vctrl ac = 1
ac dec 20 1e3 1e11
let re = real(v(vreg))
let im = imag(v(vreg))
wrdata {case.name}_closed.txt re im
alter vctrl ac = 0
alter vdd ac = 1
ac dec 20 1e3 1e9
let re = real(v(vreg))
let im = imag(v(vreg))
wrdata {case.name}_supply.txt re im
alter vdd ac = 0""")
        if case.sweep:
            body.append(f"dc vctrl {case.sweep[0]:.4f} {case.sweep[1]:.4f} 2m\n"
                        f"wrdata {case.name}_track.txt v(vreg)")
        body.append("destroy all")
    middle = cases[len(cases) // 2]
    deck = f"""* riolock regulator on a ring stand-in
.include header.spice
.include cells.spice
.param vset={middle.vctrl:.5f} nload={middle.fins:.4f} vload={middle.source:.5f}
vdd vdd 0 dc {{vdd}} ac 0
ven enable 0 {{vdd}}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 dc {{vset}} ac 0
xreg vctrl vreg enable ibias_reg vdd 0 regulator
nload vreg vreg sload 0 nmos_lvt l=20n nfin={{nload}}
vsload sload 0 {{vload}}
* loop break at the sense input, opened by raising the regulator's sense resistor
rbreak vreg xreg.vsense 1e8
cinject inject xreg.vsense 1e-18
vinject inject 0 dc 0 ac 0
{_nodeset(nodeset)}
.option method=trap rshunt=1e12
""" + _control("\n".join(body))
    if ramp:
        return ramp_nodes(space, "regulator_ramp", deck)
    log = space.run("regulator", deck)

    # Split the log at each operating point
    chunks = re.split(r"^\s*v\(vreg\)\s*=", log, flags=re.M | re.I)[1:]
    if len(chunks) != len(cases):
        raise BlockError(f"regulator: {len(chunks)} operating points printed for {len(cases)} cases")
    for case, chunk in zip(cases, chunks):
        values = _printed("v(vreg) =" + chunk, probes)
        case.vreg = values["v(vreg)"]
        case.nodes = {probe[2:-1]: value for probe, value in values.items()}
        if case.ac:
            for kind in ("loop", "closed", "supply"):
                data = space.table(f"{case.name}_{kind}.txt", ["re", "im"], axis="frequency")
                setattr(case, kind, (data["frequency"], data["re"] + 1j * data["im"]))
        if case.sweep:
            data = space.table(f"{case.name}_track.txt", ["v(vreg)"], axis="v-sweep")
            case.tracking = (data["v-sweep"], data["v(vreg)"])
    return cases


# Regulator and ring together

def regulated_ring(folder, header, netlist, name, band, vctrl, nodes, stop, period,
                   vctrl_step=None, supply_step=None, vdd=None, supply_sine=None, kind="regulated"):
    """Regulator, ring and level shifter from a settled operating point, with one step.

    supply_sine is (frequency, amplitude as a fraction of vdd, start time) and takes the place
    of a supply step. The sine starts at vdd, rising.
    """
    if supply_step and supply_sine:
        raise BlockError(f"{name}: a supply step and a supply sine cannot share one run")
    space = Workspace(folder, header, netlist, vdd)
    if vctrl_step:
        at, size = vctrl_step
        control = f"pwl(0 {vctrl:.5f} {at:.4e} {vctrl:.5f} {at + 20e-12:.4e} {vctrl + size:.5f})"
    else:
        control = f"{vctrl:.5f}"
    if supply_step:
        at, size = supply_step
        supply = (f"pwl(0 {{vdd}} {at:.4e} {{vdd}} {at + 20e-12:.4e} {{vdd * {1 + size:.5f}}})")
    elif supply_sine:
        frequency, fraction, at = supply_sine
        supply = f"sin({{vdd}} {{vdd * {fraction:.6g}}} {frequency:.6e} {at:.4e})"
    else:
        supply = "{vdd}"
    held = " ".join(f"v({node})={value:.5f}" for node, value in sorted(nodes.items()))

    def deck(step):
        return f"""* riolock regulator, ring and level shifter
.include header.spice
.include cells.spice
vdd vdd 0 {supply}
ven enable 0 {{vdd}}
{_band_sources(band)}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 {control}
xreg vctrl vreg enable ibias_reg vdd 0 regulator
{RING_LOAD}
* regulator held at its operating point on the ring's stand-in, so that it starts settled
.ic v(xring.n1)=0 {held}
{RING_OPTIONS}
""" + _control(f"""save v(ring_out) v(vreg) v(vdd)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.txt v(ring_out) v(vreg) v(vdd)""")

    space.run_stepped(name, deck, ring_step(kind, period))
    return space.table(f"{name}.txt", ["v(ring_out)", "v(vreg)", "v(vdd)"])


def supply_step(folder, header, netlist, band, case, period, threshold, settle, vdd=None, say=print):
    """Period shift after a supply step on the regulated deck, read once its start tail has settled.

    Each lead of SUPPLY_LEADS is tried in turn until the line fitted to the periods before the
    step drifts by at most SUPPLY_DRIFT of the shift over the reading.
    """
    for lead in SUPPLY_LEADS:
        # The ring's first cycles from its start run long, so the window begins after them
        ahead = max(1e-9, 3 * period) + lead
        wave = regulated_ring(folder, header, netlist, "supply_step", band, case.vctrl, case.nodes,
                              ahead + settle + 6 * period, period, supply_step=(ahead, SUPPLY_STEP),
                              vdd=vdd, kind="supply")
        rising = measure.edges(wave["time"], wave["v(ring_out)"], threshold)
        shift, drift = measure.step_shift(rising, ahead, SUPPLY_WINDOW, settle)
        say(f"supply step: period shift {shift * 100:.4f} % for a 1 % step at {ahead * 1e9:.0f} ns, read "
            f"{settle * 1e9:.0f} ns after it; the start tail drifts {drift * 100:+.5f} % over that time")
        if abs(drift) <= SUPPLY_DRIFT * abs(shift):
            return shift
    raise BlockError(f"supply step: the start tail still drifts {drift * 100:+.5f} % at "
                     f"{ahead * 1e9:.0f} ns, more than {SUPPLY_DRIFT * 100:.0f} % of the "
                     f"{shift * 100:.4f} % shift")


def cycle_average(time, signal, edges_at):
    """Signal averaged over each ring period, at the period's midpoint."""
    middles, values = [], []
    for start, stop in zip(edges_at[:-1], edges_at[1:]):
        middles.append((start + stop) / 2)
        values.append(measure.average(time, signal, start, stop))
    return np.array(middles), np.array(values)


# Phase detector and pump

# Flag lags of the blocks bench, 5 ps apart where the flag sets, so that the window is read
# within 2.5 ps of lag
PFD_FLAGS = (20e-12, 25e-12, 30e-12, 35e-12, 40e-12, 45e-12, 50e-12, 60e-12, 70e-12)

# Largest step of the PFD and pump decks, chosen against 0.25 ps runs ("Time step of the ring
# decks", PFD and pump decks)
PFD_STEP = 0.75e-12


def pfd_pump(folder, header, netlist, vctrl, lags=(0.0, 10e-12, -10e-12), flags=(40e-12, 70e-12), vdd=None,
             stop_after=0.4, step=None, lead=0.1e-9, nodeset=None, print_op=False, tail=0.0, ramp=False):
    """PFD and pump into vctrl held by a source, one case a lag, the flag lags after the gain lags.

    Every case carries the pump, as in the IP. stop_after is the time read after the first
    reference edge, as a share of its period, step the largest time step, lead the idle time
    before that edge, and nodeset maps node names to starting guesses of the operating point.
    print_op puts every node's operating point, without the detector's initial state, in pfd.log,
    and ramp returns the node voltages at the end of a supply ramp instead (ramp_nodes).
    Each case also gives the pump's idle output current, read before any source edge starts.
    stop_charge is the charge read to the stop, and charge that of the whole reference cycle:
    the idle current over the rest of the period and tail beyond it are added (cycle_charge).
    """
    space = Workspace(folder, header, netlist, vdd)
    step = step or PFD_STEP
    tref = 1 / FREF
    cases = list(lags) + list(flags)
    idle = (lead / 4, lead / 2)
    instances, ics, probes = [], [], []
    for index, lag in enumerate(cases):
        instances.append(f"xcase{index} vdd enable vref_cp vmid vctrl up{index} dn{index} wide{index} "
                         f"pfd_pump lag={lag:.4e}")
        ics.append(f"v(xcase{index}.xpfd.q_b_up)={{vdd}} v(xcase{index}.xpfd.q_b_dn)={{vdd}}")
        probes += [f"v(up{index})", f"v(dn{index})", f"v(wide{index})", f"i(v.xcase{index}.vout)"]

    # Sources start high, so ref and div start low with the detector precharged, and the first
    # rising edges reach it right after the start.
    lead = max([lead] + [lead / 2 - lag for lag in cases])
    drive = f"""vref ref_src 0 pulse({{vdd}} 0 {lead:.4e} 20p 20p {tref / 2 - 20e-12:.4e} {tref:.4e})
vdiv div_src 0 pulse({{vdd}} 0 {{{lead:.4e} + lag}} 20p 20p {tref / 2 - 20e-12:.4e} {tref:.4e})
xref 0 vdd ref_src ref INVx2_ASAP7_75t_L
xdiv 0 vdd div_src div INVx2_ASAP7_75t_L
xpfd ref div up up_b dn dn_b wide vdd 0 pfd
xwide 0 vdd wide wide_b INVx2_ASAP7_75t_L"""
    edge = lead
    stop = edge + stop_after * tref
    deck = f"""* riolock phase detector and pump gain
.include header.spice
.include cells.spice
.subckt pfd_pump vdd enable vref_cp vmid vctrl up dn wide params: lag=0
{drive}
vhold hold 0 0
xpump up up_b dn dn_b hold enable vref_cp vmid out vdd 0 charge_pump
vout out vctrl 0
.ends
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nreg ibias_reg ibias_reg 0 0 nmos_lvt l=20n nfin=4
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 {vctrl:.5f}
{chr(10).join(instances)}
* The detector's dynamic nodes have no DC value, so both flip-flops start reset.
.ic {' '.join(ics)}
{_nodeset(nodeset)}
.option method=trap rshunt=1e9
""" + _control(f"""{'op' + chr(10) + 'print all' + chr(10) if print_op else ''}save {' '.join(probes)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata pfd.txt {' '.join(probes)}""")
    if ramp:
        return ramp_nodes(space, "pfd_ramp", deck)
    space.run("pfd", deck)
    wave = space.table("pfd.txt", probes)
    time = wave["time"]
    half = space.vdd / 2

    # Pulse widths, charge and wide flag at the first reference edge
    # The flag starts high and falls about 40 ps after the pulses end, so it is read over the
    # last quarter of a short deck.
    results = []
    for index, lag in enumerate(cases):
        current = wave[f"i(v.xcase{index}.vout)"]
        widths = {}
        for side in ("up", "dn"):
            rises = measure.edges(time, wave[f"v({side}{index})"], half)
            falls = measure.edges(time, wave[f"v({side}{index})"], half, rising=False)
            if rises.size != 1:
                raise BlockError(f"pfd lag {lag * 1e12:.0f} ps: {rises.size} {side} pulses in one cycle")
            later = falls[falls > rises[0]]
            if later.size == 0:
                raise BlockError(f"pfd lag {lag * 1e12:.0f} ps: the {side} pulse never ends")
            widths[side] = later[0] - rises[0]
        charge = measure.average(time, current, 0, time[-1]) * time[-1]
        wide = measure.average(time, wave[f"v(wide{index})"], time[-1] - min(0.1, stop_after / 4) * tref,
                               time[-1]) / space.vdd
        rest = measure.average(time, current, *idle)
        results.append({"lag": lag, "up": widths["up"], "dn": widths["dn"], "stop_charge": charge,
                        "charge": cycle_charge(charge, rest, tail, stop_after), "wide": wide, "idle": rest})
    return results


def cycle_charge(stop_charge, idle, tail, stop_after):
    """Charge of a whole reference cycle from the charge read to the stop, the idle current over
    the rest of the period and the tail beyond it."""
    return stop_charge + idle * (1 - stop_after) / FREF + tail


def pfd_tail(folder, header, netlist, vctrl, vdd=None, nodeset=None, **deck):
    """Charge of a zero-lag cycle after the stop beyond the idle current.

    After the pulses the pump settles to its idle current, the difference of its off switches'
    leakage, and a little more charge couples in when ref and div fall. The same zero-lag case
    runs once to the stop given in deck and once to the next reference edge. Returns the tail
    and both cases.
    """
    folder = Path(folder)
    stop_after = deck.pop("stop_after", 0.4)
    short, whole = (pfd_pump(folder / name, header, netlist, vctrl, lags=(0.0,), flags=(), vdd=vdd,
                             nodeset=nodeset, stop_after=stop, **deck)[0]
                    for name, stop in (("pfd_stop", stop_after), ("pfd_cycle", 1.0)))
    tail = whole["stop_charge"] - cycle_charge(short["stop_charge"], short["idle"], 0.0, stop_after)
    return tail, short, whole


def wide_window(cases):
    """Lag and pulse difference at which the wide flag sets, from the flag cases with ref leading.

    Each is the middle between the widest clear case and the narrowest flagged one, and the
    flag must be clear at every lag below its first flagged case.
    """
    leading = sorted((case for case in cases if case["lag"] > 0), key=lambda case: case["lag"])
    for case in leading:
        for key in ("lag", "up", "dn", "wide"):
            if not isinstance(case.get(key), (int, float, np.floating)) or not math.isfinite(case[key]):
                raise BlockError(f"pfd flag case {case.get('lag')!r}: {key} is {case.get(key)!r}")
    flagged = [case for case in leading if case["wide"] > 0.5]
    clear = [case for case in leading if case["wide"] <= 0.5]
    if not flagged:
        widest = leading[-1]["lag"] * 1e12 if leading else 0.0
        raise BlockError(f"the wide flag misses every lag up to {widest:.0f} ps")
    if not clear or max(case["lag"] for case in clear) > flagged[0]["lag"]:
        raise BlockError("the wide flag does not separate the narrow lags from the wide ones")
    last_clear = max(clear, key=lambda case: case["lag"])

    def difference(case):
        return abs(case["up"] - case["dn"])

    if difference(flagged[0]) <= max(difference(case) for case in clear):
        raise BlockError("the wide flag does not separate the narrow pulses from the wide ones")
    return {"lag": (last_clear["lag"] + flagged[0]["lag"]) / 2, "clear": last_clear["lag"],
            "flagged": flagged[0]["lag"],
            "difference": (difference(last_clear) + difference(flagged[0])) / 2}


def static_error(zero_charge, gain):
    """Lag at which the PFD and pump put no net charge in a cycle, from the charge of a cycle at
    zero lag and the gain of the side whose pulse moves there."""
    if not gain > 0:
        raise BlockError(f"the PFD run gives a gain of {gain * 1e6:.2f} uA")
    return -zero_charge / gain


def pfd_offset(figures):
    """Static phase error of the bench's PFD run, from its zero-lag charge and its gains.

    The charge at zero lag comes from the pulse widths and the switches as well as from the
    currents, so the model's own static offset leaves part of it out.
    """
    charge = figures["pfd_charge_fc"] * 1e-15
    side = moving_side(charge)
    return static_error(charge, figures[f"pfd_gain_{side}_ua"] * 1e-6)


# Divider

def divider(folder, header, netlist, runs, vdd=None):
    """Ring, level shifter and one divider for each swallow count of a run, on one clock."""
    space = Workspace(folder, header, netlist, vdd)
    for index, run in enumerate(runs):
        swallows = run["swallows"]
        stop = 1e-9 + 5 * (6 + max(swallows)) * run["period"]
        dividers = "\n".join(
            f"vswallow0_{s} swallow0_{s} 0 {'{vdd}' if s & 1 else 0}\n"
            f"vswallow1_{s} swallow1_{s} 0 {'{vdd}' if s >> 1 else 0}\n"
            f"xdivider{s} clk swallow0_{s} swallow1_{s} div{s} vdd 0 divider\n"
            f"xload{s} 0 vdd div{s} load{s} INVx2_ASAP7_75t_L" for s in swallows)
        probes = "v(clk) " + " ".join(f"v(div{s})" for s in swallows)

        def deck(step, ramp=False):
            # Without an operating point the supplies ramp from zero and the run starts with uic.
            supply = "pwl(0 0 200p {vdd})" if ramp else "{vdd}"
            control = f"pwl(0 0 200p {run['vreg']:.5f})" if ramp else f"{run['vreg']:.5f}"
            return f"""* riolock divider on the ring
.include header.spice
.include cells.spice
vdd vdd 0 {supply}
vvreg vreg 0 {control}
{_band_sources(run['band'])}
xring vreg band0 band1 band2 ring_out vdd 0 ring
xshift ring_out vreg clk vdd 0 level_shifter
{dividers}
{'' if ramp else '.ic v(xring.n1)=0'}
{RING_OPTIONS}
""" + _control(f"""save {probes}
tran {step:.4e} {stop + (2e-9 if ramp else 0):.4e} 0 {step:.4e}{' uic' if ramp else ''}
wrdata divider_{index}.txt {probes}""")

        # The dividers' dynamic nodes can leave the operating point without a solution (ss).
        try:
            space.run_stepped(f"divider_{index}", deck, ring_step("divider", run["period"]))
        except RuntimeError as error:
            if "operating point" not in str(error).lower():
                raise
            space.run_stepped(f"divider_{index}_ramp", lambda step: deck(step, ramp=True),
                              ring_step("divider", run["period"]))

        # Count clock edges in each divider period after the first two, which belong to the start-up
        wave = space.table(f"divider_{index}.txt", probes.split())
        half = space.vdd / 2
        clock = measure.edges(wave["time"], wave["v(clk)"], half)
        run["frequency"] = measure.frequency(clock, clock[3], clock[-1])
        run["counts"] = {}
        for swallow in swallows:
            div = measure.edges(wave["time"], wave[f"v(div{swallow})"], half)
            run["counts"][swallow] = measure.divider_counts(clock, div[2:]) if div.size > 3 else []
    return runs


# Cold start

def cold_start(folder, header, netlist, source, fins, stop=300e-9, vdd=None, vctrl=0.0, enable_at=1e-9,
               name="cold"):
    """Bias, pump on hold, filter and regulator on the ring stand-in, from enable.

    The filter starts charged to vctrl with enable low, and enable rises at enable_at. A cold
    start has vctrl at 0 V, and an enable after a stop starts with vctrl at its lock value.
    """
    space = Workspace(folder, header, netlist, vdd)

    def deck(step):
        return f"""* riolock start on hold
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
ven enable 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + 20e-12:.4e} {{vdd}})
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vhold hold 0 {{vdd}}
vlo lo 0 0
vhi hi 0 {{vdd}}
xpump lo hi lo hi hold enable vref_cp vmid vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter
xreg vctrl vreg enable ibias_reg vdd 0 regulator
nload vreg vreg sload 0 nmos_lvt l=20n nfin={fins:.4f}
vsload sload 0 {source:.5f}
.ic v(vctrl)={vctrl:.5f} v(xfilter.vzero)={vctrl:.5f}
* chgtol at a tenth of its default, since at the default the enable edge stops the ff run at
* 20 ps and 10 ps with "timestep too small"
.option method=trap rshunt=1e9 chgtol=1e-15
""" + _control(f"""save v(vctrl) v(vreg) v(vmid) i(vdd)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
let supply = -i(vdd)
wrdata {name}.txt v(vctrl) v(vreg) v(vmid) supply""")

    space.run_stepped(name, deck, 20e-12)
    return space.table(f"{name}.txt", ["v(vctrl)", "v(vreg)", "v(vmid)", "supply"])


def supply_peak(wave, enable_at):
    """Largest supply current (A) from enable on, and its time after enable."""
    time = wave["time"]
    after = time >= enable_at
    if after.sum() < 10:
        raise BlockError(f"{after.sum()} points after enable at {enable_at * 1e9:.1f} ns, need 10")
    current = wave["supply"][after]
    if not np.isfinite(current).all():
        raise BlockError("the supply current holds a value that is not finite")
    index = int(np.argmax(current))
    return float(current[index]), float(time[after][index] - enable_at)


# Whole measurement

def _regulator_bands(chosen):
    """Bands whose regulator runs take the .ac analyses: 0, 3 and 7, or every chosen band."""
    return REGULATOR_BANDS if len(chosen) == BANDS else chosen


def _points(low, high):
    return [low + fraction * (high - low) for fraction in SPAN_POINTS]


def _estimate(tuning_runs, band, point):
    """Ring period at a band and point, interpolated over the band code from bands 0 and 7."""
    low = next(run for run in tuning_runs if run.band == 0 and abs(run.vreg - point) < 1e-6)
    high = next(run for run in tuning_runs if run.band == 7 and abs(run.vreg - point) < 1e-6)
    return low.period + (high.period - low.period) * band / 7


def _tracking_span(cases, centre, tolerance=0.02):
    low, high = -math.inf, math.inf
    for case in cases:
        volts, vreg = case.tracking
        ends = measure.span_around(volts, np.abs(vreg - volts) <= tolerance, centre)
        low, high = max(low, ends[0]), min(high, ends[1])
    return low, high


def worst_supply(points, vdd, top=100e6):
    """Largest supply_sensitivity row figure, in %/%, over (label, sv, svdd, freqs, rejection)
    points, with its label and frequency."""
    worst = None
    for label, sv, svdd, freqs, rejection in points:
        freqs, rejection = np.asarray(freqs), np.asarray(rejection)
        keep = freqs <= top
        if not keep.any() or freqs.shape != rejection.shape:
            raise BlockError(f"supply point {label}: no rejection figure up to {top / 1e6:.0f} MHz")
        sensitivity = (sv * np.abs(rejection[keep]) + abs(svdd)) * vdd
        if not np.isfinite(sensitivity).all():
            raise BlockError(f"supply point {label}: the rejection or the ring's sensitivity is not finite")
        at = int(np.argmax(sensitivity))
        if worst is None or sensitivity[at] > worst[0]:
            worst = (float(sensitivity[at]), label, float(freqs[keep][at]))
    if worst is None:
        raise BlockError("no supply point to read")
    return worst


def window_top(sweep, high):
    """Highest vctrl of any lock: the band check steps the band while vctrl sits above the
    monitor's vhigh, so a lock holds vctrl at or below vhigh, and never above the span."""
    return min(sweep["vhigh"], high)


def measure_blocks(folder, header, netlist, vdd=None, say=print, bands=None):
    """Control span, tuning and regulator runs of one corner; finish_blocks takes the result on.

    bands limits the ring and regulator runs to those bands, and the span is then set by them
    alone. The loop bench measures its lock band this way.
    """
    folder = Path(folder)
    chosen = tuple(range(BANDS)) if bands is None else tuple(bands)
    span_bands = (0, 7) if bands is None else chosen
    vdd = float(vdd) if vdd else header_vdd(header)
    args = (folder, header, netlist)
    result = {"vdd": vdd, "figures": {}}

    # Pump compliance
    sweep = pump_sweep(*args, vdd=vdd)
    pump_low, pump_high = pump_span(sweep)
    result["pump"] = sweep
    say(f"pump: vmid {sweep['vmid']:.4f} V, each current within 10 % of its law from {pump_low:.3f} "
        f"to {pump_high:.3f} V")
    result["filter"] = loop_filter(*args, vdd=vdd)

    # Bands 0 and 7 first, for the stand-ins that set the tracking span
    points = _points(pump_low, pump_high)
    for attempt in range(2):
        ends = [RingRun(band, point, supply=True) for band in span_bands for point in points]
        ring_runs(*args, ends, f"ring_ends{attempt}", vdd=vdd)
        tuning = Tuning(vdd)
        for run in ends:
            tuning.add(run)
        rows = [tuning.row(band, point) for band in span_bands for point in points]
        fits = standins(*args, [(row["vreg"], row["current"], row["conductance"]) for row in rows], vdd=vdd)
        cases = [RegulatorCase(f"track{index}", sweep["vmid"], *fit, sweep=(0.05, vdd - 0.02))
                 for index, fit in enumerate(fits)]
        regulator(*args, cases, vdd=vdd)
        track_low, track_high = _tracking_span(cases, sweep["vmid"])
        low, high = max(pump_low, track_low), min(pump_high, track_high)
        say(f"span: vreg within 20 mV of vctrl from {track_low:.3f} to {track_high:.3f} V, "
            f"control span {low:.3f} to {high:.3f} V")
        moved = max(abs(a - b) for a, b in zip(points, _points(low, high)))
        points = _points(low, high)
        if moved < 1e-3:
            break
    else:
        raise BlockError("the control span moved again after the ring ran at its new points")
    result["span"] = (low, high)
    result["points"] = points
    result["bands"] = chosen

    # Remaining bands
    middle = [RingRun(band, point, supply=band in REGULATOR_BANDS, period=_estimate(ends, band, point))
              for band in chosen if band not in span_bands for point in points]
    if middle:
        ring_runs(*args, middle, "ring_bands", vdd=vdd)
    for run in middle:
        tuning.add(run)
    result["tuning"] = tuning
    say("tuning: " + ", ".join(f"band {band} {tuning.frequency(band, points[1]) / 1e9:.3f}"
                               for band in chosen) + " GHz at the middle of the span (ideal vreg)")

    # Top of the lock window
    # The band check steps the band while vctrl sits above the monitor's vhigh, so every lock of
    # N = 6, 7 and 8 holds vctrl at or below vhigh, and the supply row is read there too. Its ring
    # runs stay out of the tuning curve, whose knots remain the span points.
    window = []
    if bands is None:
        top = window_top(sweep, high)
        window = [RingRun(band, top, supply=True, period=1 / tuning.frequency(band, top))
                  for band in REGULATOR_BANDS]
        ring_runs(*args, window, "ring_window", vdd=vdd)
        result["window"] = {"vctrl": top, "tuning": Tuning(vdd)}
        for run in window:
            result["window"]["tuning"].add(run)
        say(f"window: supply read at vctrl {top:.4f} V as well (vhigh {sweep['vhigh']:.4f} V)")

    # Regulator at every band and point
    rows = [(band, point, tuning.row(band, point)) for band in chosen for point in points]
    tops = [result["window"]["tuning"].row(run.band, run.vreg) for run in window]
    fits = standins(*args, [(row["vreg"], row["current"], row["conductance"])
                            for row in [row for _, _, row in rows] + tops], vdd=vdd)
    fits, top_fits = fits[:len(rows)], fits[len(rows):]
    cases = []
    for (band, point, _), fit in zip(rows, fits):
        cases.append(RegulatorCase(f"reg_b{band}_{int(round((point - low) / (high - low) * 100))}",
                                   point, *fit, ac=band in _regulator_bands(chosen)))
    top_cases = [RegulatorCase(f"reg_b{run.band}_window", run.vreg, *fit, ac=True)
                 for run, fit in zip(window, top_fits)]
    cases[len(rows):len(rows)] = top_cases
    # Step where the regulator's margin is least (band 0 at 10 % of the span)
    if bands is None:
        cases.append(RegulatorCase("reg_before_step", points[0] - REG_STEP, *fits[0]))
    regulator(*args, cases, vdd=vdd)
    result["regulator"] = {(band, index): case for (band, _, _), case, index
                           in zip(rows, cases, [0, 1, 2] * BANDS)}
    result["before_step"] = cases[-1] if bands is None else None
    if window:
        result["window"]["cases"] = {case.name: case for case in top_cases}
    result["standins"] = {(band, index): fit for (band, _, _), fit, index
                          in zip(rows, fits, [0, 1, 2] * BANDS)}
    return result


def finish_blocks(result, folder, header, netlist, say=print, model_only=False):
    """Figures from the tuning and regulator runs, then the step, PFD, divider and cold-start runs."""
    args = (folder, header, netlist)
    vdd = result["vdd"]
    figures = result["figures"]
    low, high = result["span"]
    points = result["points"]
    tuning = result["tuning"]
    regulators = result["regulator"]
    sweep = result["pump"]
    chosen = result["bands"]
    every = len(chosen) == BANDS

    # Control span and pump
    figures["span_low_v"] = low
    figures["span_high_v"] = high
    inside = (sweep["vctrl"] >= low) & (sweep["vctrl"] <= high)
    up, down = sweep["up"][inside], sweep["down"][inside]
    figures["pump_mismatch_pct"] = float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)
    for fraction, point in zip(SPAN_POINTS, points):
        icp_up, icp_down = pump_at(sweep, point)
        figures[f"icp_up_ua_{int(fraction * 100)}"] = icp_up * 1e6
        figures[f"icp_dn_ua_{int(fraction * 100)}"] = icp_down * 1e6

    # Tuning through the regulator's static tracking
    def vreg_at(band, vctrl):
        offsets = [regulators[(band, index)].vreg - points[index] for index in range(3)]
        return vctrl + float(np.interp(vctrl, points, offsets))

    def settled_frequency(band, vctrl):
        return tuning.frequency(band, vreg_at(band, vctrl))

    result["vreg_at"] = vreg_at
    table_vctrl = [point + offset for point in points for offset in (-PAIR, PAIR)]
    result["table"] = (table_vctrl, [[settled_frequency(band, v) for v in table_vctrl]
                                     for band in chosen])
    ends = {band: (settled_frequency(band, points[0]), settled_frequency(band, points[2])) for band in chosen}
    if every:
        figures["band_low_ghz"] = ends[0][0] / 1e9
        figures["band_high_ghz"] = ends[7][1] / 1e9
        overlaps = []
        for band in range(BANDS - 1):
            widest = max(ends[band][1] - ends[band][0], ends[band + 1][1] - ends[band + 1][0])
            overlaps.append((ends[band][1] - ends[band + 1][0]) / widest * 100)
        figures["band_overlap_pct"] = min(overlaps)
    for band in chosen:
        say(f"tuning: band {band} {ends[band][0] / 1e9:.3f} to {ends[band][1] / 1e9:.3f} GHz "
            f"at 10 and 90 % of the span")

    # Regulator loop and closed-loop response
    margins, widths = [], []
    for band in _regulator_bands(chosen):
        for index in range(3):
            case = regulators[(band, index)]
            crossover, margin = measure.loop_margin(*case.loop)
            width = measure.bandwidth(*case.closed)
            margins.append(margin)
            widths.append(width)
            say(f"regulator: band {band} at {SPAN_POINTS[index] * 100:.0f} % (vctrl {case.vctrl:.3f} V, "
                f"vreg {case.vreg:.4f} V): unity gain {crossover / 1e6:.0f} MHz, margin {margin:.1f} deg, "
                f"bandwidth {width / 1e6:.0f} MHz")
    figures["reg_pm_deg"] = min(margins)
    figures["reg_bw_mhz"] = min(widths) / 1e6

    # The static offset already sits in the tuning table, so the fit is normalised to unity at DC.
    fit_band = 3 if every else chosen[0]
    fit = regulator_fit(*regulators[(fit_band, 1)].closed)
    if fit["mirrored"]:
        say("regulator: right-half-plane zero at " + ", ".join(f"{abs(z) / 2 / np.pi / 1e9:.2f} GHz"
                                                                 for z in fit["mirrored"])
            + " mirrored for the model")
    result["hreg"] = (fit["zeros"], fit["poles"])
    slowest = fit["tau"]
    result["reg_tau"] = slowest
    say(f"regulator: closed loop fitted with {fit['order'][0]} poles and {fit['order'][1]} zeros "
        f"(error {fit['error'] * 100:.2f} %), slowest time constant {slowest * 1e9:.2f} ns")

    # Falling slew of vreg on the running ring, where the fit's point sits
    case = regulators[(fit_band, 1)]
    period = 1 / settled_frequency(fit_band, points[1])
    start = 1e-9
    wave = regulated_ring(*args, "reg_fall", fit_band, case.vctrl, case.nodes, start + FALL_WATCH, period,
                          vctrl_step=(start, -FALL_STEP), vdd=vdd)
    result["reg_fall_rate"] = measure.fall_rate(wave["time"], wave["v(vreg)"], start)
    figures["reg_fall_mv_ns"] = result["reg_fall_rate"] * 1e-6
    say(f"regulator: vreg falls at {figures['reg_fall_mv_ns']:.1f} mV/ns after a {FALL_STEP * 1e3:.0f} mV "
        f"fall of vctrl (band {fit_band}, middle of the span)")

    # Supply sensitivity from the .ac rejection and the ring's own sensitivities
    supply_points = {}
    for band in _regulator_bands(chosen):
        for index in range(3):
            supply_points[(band, index)] = (regulators[(band, index)], tuning.row(band, points[index]),
                                            points[index], f"{SPAN_POINTS[index] * 100:.0f} % of the span")
    if "window" in result:
        window = result["window"]
        for case in window["cases"].values():
            band = int(case.name.split("_")[1][1:])
            supply_points[(band, "window")] = (case, window["tuning"].row(band, case.vctrl), case.vctrl,
                                               f"the top of the lock window ({case.vctrl:.3f} V)")
    found = {key: worst_supply([(key, row["sv"], row["svdd"], *case.supply)], vdd)
             for key, (case, row, _, _) in supply_points.items()}
    if "window" in result:
        top = max((value for (_, where), value in found.items() if where == "window"), key=lambda item: item[0])
        say(f"supply: {top[0]:.3f} %/% at the top of the lock window, worst of bands {REGULATOR_BANDS}")
    value, key, at = max(found.values(), key=lambda item: item[0])
    worst = (value, key[0], key[1], at)
    figures["supply_sens_pct"] = value
    say(f"supply: worst {value:.3f} %/% at band {key[0]}, {supply_points[key][3]}, {at / 1e6:.2f} MHz")

    def step_runs():
        # Regulator step on the running ring, and the tuning cross-check
        before = result["before_step"]
        period = 1 / settled_frequency(0, points[0])
        # Step after two whole cycles, since the ring's first cycle from its start runs long
        start = max(3e-9, 3 * period)
        watch = max(REG_WATCH, 5 * slowest + 2e-9)
        wave = regulated_ring(*args, "reg_step", 0, before.vctrl, before.nodes, start + watch, period,
                              vctrl_step=(start, REG_STEP), vdd=vdd)
        rising = measure.edges(wave["time"], wave["v(ring_out)"], points[0] / 2)
        middles, vreg = cycle_average(wave["time"], wave["v(vreg)"], rising)
        whole = vreg[rising[1:middles.size + 1] <= start][-2:]
        if whole.size == 0:
            raise BlockError(f"regulator step: no whole ring cycle before the step at {start * 1e9:.2f} ns")
        level_before = whole.mean()
        final = vreg[middles > middles[-1] - 2e-9].mean()
        late = float(np.interp(start + 10e-9, middles, vreg))
        figures["reg_step_unsettled_pct"] = abs(late - final) / abs(final - level_before) * 100
        # Read the frequency over the last 2 ns or four periods, whichever is longer
        tail = rising[rising > rising[-1] - max(2e-9, 4 * period)]
        if tail.size < 3:
            raise BlockError(f"regulator step: {tail.size} ring edges in the last "
                             f"{max(2e-9, 4 * period) * 1e9:.1f} ns")
        measured = (tail.size - 1) / (tail[-1] - tail[0])
        figures["tune_check_pct"] = (measured / settled_frequency(0, points[0]) - 1) * 100
        say(f"regulator step: vreg {level_before * 1e3:.2f} to {final * 1e3:.2f} mV, "
            f"{late * 1e3:.2f} mV 10 ns after the step; band 0 at 10 % runs at {measured / 1e9:.4f} GHz "
            f"after {watch * 1e9:.0f} ns against {settled_frequency(0, points[0]) / 1e9:.4f} GHz from tuning")

        # Supply step at the worst point, once the deck's start tail has settled
        band = worst[1]
        case, row, vctrl, _ = supply_points[(band, worst[2])]
        settle = max(5 * slowest, 10e-9)
        period = 1 / settled_frequency(band, vctrl)
        shift = supply_step(*args, band, case, period, vctrl / 2, settle, vdd=vdd, say=say)
        figures["supply_step_pct"] = abs(shift) * 100 / (SUPPLY_STEP * 100)
        freqs, rejection = case.supply
        figures["supply_step_model_pct"] = abs(row["sv"] * rejection[0].real + row["svdd"]) * vdd
        say(f"supply step: {figures['supply_step_pct']:.4f} %/% against "
            f"{figures['supply_step_model_pct']:.4f} %/% from the .ac rejection at DC "
            f"({(figures['supply_step_pct'] / figures['supply_step_model_pct'] - 1) * 100:+.1f} %)")

    # The loop bench fits the model alone and leaves these runs to the blocks bench
    if not model_only:
        step_runs()

    # Phase detector and pump gain over the whole reference cycle
    tail, short, whole = pfd_tail(folder / "pfd_tail", header, netlist, points[1], vdd=vdd)
    say(f"pfd: zero-lag charge {short['stop_charge'] * 1e15:+.4f} fC to the stop and "
        f"{whole['stop_charge'] * 1e15:+.4f} fC over the whole cycle, idle current {short['idle'] * 1e9:+.2f} nA, "
        f"so the rest of the cycle beyond it holds {tail * 1e15:+.4f} fC")
    cases = pfd_pump(*args, points[1], flags=PFD_FLAGS, vdd=vdd, tail=tail)
    zero = next(case for case in cases if case["lag"] == 0)
    figures["pfd_reset_ps"] = min(zero["up"], zero["dn"]) * 1e12
    figures["pfd_charge_fc"] = zero["charge"] * 1e15
    figures["pfd_zero_charge_fc"] = figures["pfd_charge_fc"]
    for case in cases:
        say(f"pfd: lag {case['lag'] * 1e12:+.0f} ps, up {case['up'] * 1e12:.1f} ps, "
            f"dn {case['dn'] * 1e12:.1f} ps, charge {case['charge'] * 1e15:+.3f} fC "
            f"({case['stop_charge'] * 1e15:+.3f} fC to the stop), wide {case['wide']:.2f} of vdd")
    for name, lag in (("up", 10e-12), ("dn", -10e-12)):
        case = next(item for item in cases if item["lag"] == lag)
        figures[f"pfd_gain_{name}_ua"] = (case["charge"] - zero["charge"]) / lag * 1e6
    figures["pfd_static_ps"] = pfd_offset(figures) * 1e12
    say(f"pfd: static phase error {figures['pfd_static_ps']:+.2f} ps from the zero-lag charge "
        f"{figures['pfd_zero_charge_fc']:+.3f} fC")

    # Wide window, as the lag at which the flag sets and as a difference of the pulse widths
    window = wide_window(cases)
    result["wide_threshold"] = window["lag"]
    figures["pfd_window_lag_ps"] = window["lag"] * 1e12
    figures["pfd_window_ps"] = window["difference"] * 1e12
    say(f"pfd: wide window {figures['pfd_window_lag_ps']:.1f} ps of lag, between {window['clear'] * 1e12:.0f} "
        f"and {window['flagged'] * 1e12:.0f} ps, and {figures['pfd_window_ps']:.1f} ps of pulse difference")
    result["pfd_reset"] = figures["pfd_reset_ps"] * 1e-12

    def divider_runs():
        # Divider at the lock frequencies and the fastest ring
        runs = []
        for swallow, target in enumerate((2.4e9, 2.8e9, 3.2e9)):
            band = min(range(BANDS), key=lambda b: abs(math.log(settled_frequency(b, points[1]) / target)))
            runs.append({"band": band, "vreg": _solve_vreg(tuning, band, target), "target": target,
                         "swallows": [swallow]})
        fastest = max(range(BANDS), key=lambda b: settled_frequency(b, points[2]))
        row = tuning.row(fastest, points[2])
        top_vreg = vreg_at(fastest, high)
        top = settled_frequency(fastest, points[2]) * math.exp(row["sv"] * (top_vreg - vreg_at(fastest, points[2])))
        runs.append({"band": fastest, "vreg": top_vreg + math.log(1.01) / row["sv"], "target": top * 1.01,
                     "swallows": [0, 1, 2]})
        for run in runs:
            run["period"] = 1 / run["target"]
        divider(*args, runs, vdd=vdd)
        wrong = 0
        for run in runs:
            for swallow, counts in run["counts"].items():
                ratio = 6 + swallow
                bad = sum(count != ratio for count in counts) + max(0, 2 - len(counts))
                wrong += bad
                say(f"divider: {run['frequency'] / 1e9:.3f} GHz (band {run['band']}), N = {ratio}, "
                    f"counts {counts}{'' if not bad else ', wrong'}")
        for run in runs[:-1]:
            if abs(run["frequency"] / run["target"] - 1) > 0.02:
                wrong += 1
                say(f"divider: the run for {run['target'] / 1e9:.1f} GHz reached {run['frequency'] / 1e9:.3f} GHz, "
                    "outside 2 %, since no band gets there inside the span")
        if runs[-1]["frequency"] < top:
            wrong += 1
            say(f"divider: the fastest run reached {runs[-1]['frequency'] / 1e9:.3f} GHz, "
                f"short of the ring's {top / 1e9:.3f} GHz")
        figures["divider_wrong_counts"] = wrong
        figures["divider_max_ghz"] = runs[-1]["frequency"] / 1e9

    if not model_only:
        divider_runs()

    # Cold start on hold, which the loop bench's step responses do not need
    if model_only:
        return result
    source, fins = result["standins"][(3, 1)]
    for stop in (150e-9, 400e-9):
        wave = cold_start(*args, source, fins, stop=stop, vdd=vdd)
        try:
            result.update(_cold_figures(wave, figures, say))
            break
        except BlockError:
            if stop > 150e-9:
                raise
            say(f"cold start: not settled in {stop * 1e9:.0f} ns, running longer")
    peak, when = supply_peak(wave, COLD_ENABLE)
    figures["cold_start_peak_ma"] = peak * 1e3

    # Enable after a stop long enough for the ring to drain vreg, with vctrl still at its lock
    # value, since nothing discharges the filter while enable is low
    restart = cold_start(*args, source, fins, stop=RESTART_WATCH, vdd=vdd, vctrl=result["pump"]["vmid"],
                         name="restart")
    late, _ = supply_peak(restart, COLD_ENABLE)
    settled = float(np.mean(restart["supply"][restart["time"] > RESTART_WATCH - 10e-9]))
    figures["restart_peak_ma"] = late * 1e3
    say(f"start: supply peak {peak * 1e3:.2f} mA {when * 1e9:.1f} ns after a cold enable, "
        f"{late * 1e3:.2f} mA after an enable with vctrl at {result['pump']['vmid']:.4f} V, "
        f"{settled * 1e3:.2f} mA settled")
    return result


# Enable time of the start decks, and the length of the deck after a stop
COLD_ENABLE = 1e-9
RESTART_WATCH = 60e-9


def regulator_fit(freqs, closed):
    """Poles and zeros of the regulator's closed-loop response, normalised to unity at DC.

    Above 1 GHz the response is more than 8 dB down and does not move a 20 MHz loop, so the fit
    stops there.
    """
    keep = freqs <= 1e9
    for poles, zeros in ((2, 1), (2, 0), (3, 1), (3, 2), (4, 2), (4, 3)):
        found_zeros, found_poles, error = measure.fit_response(freqs[keep], closed[keep] / closed[0],
                                                               poles, zeros)
        if error < 1e-3 and (found_poles.real < 0).all():
            break
    else:
        raise BlockError(f"no stable fit of the regulator's closed-loop response (last error {error:.4f})")

    # The model takes zeros in the left half plane only. A right-half-plane zero of the pass
    # device lies near 8 GHz, so it is mirrored: the magnitude stays, and the phase it would
    # lose at 20 MHz is under 0.3 deg.
    mirrored = [z for z in found_zeros if z.real >= 0]
    found_zeros = np.array([complex(-abs(z.real), z.imag) for z in found_zeros])
    listed = [[float(root.real) if root.imag == 0 else complex(root) for root in roots]
              for roots in (found_zeros, found_poles)]
    return {"zeros": listed[0], "poles": listed[1], "mirrored": mirrored, "order": (poles, zeros),
            "error": error, "tau": 1 / min(abs(pole.real) for pole in found_poles)}


def _solve_vreg(tuning, band, target):
    rows = sorted(tuning.points[band], key=lambda row: row["vreg"])
    low, high = rows[0]["vreg"] - PAIR, rows[-1]["vreg"] + PAIR
    for _ in range(60):
        middle = (low + high) / 2
        if tuning.frequency(band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _cold_figures(wave, figures, say):
    time = wave["time"]
    enable = 1e-9
    tail = time > time[-1] - 20e-9
    vmid = wave["v(vmid)"][tail].mean()
    vreg_final = wave["v(vreg)"][tail].mean()

    def last_outside(values, target, tolerance):
        outside = np.flatnonzero(np.abs(values - target) > tolerance)
        if outside.size == 0:
            return time[0]
        if outside[-1] >= time.size - 1 or time[outside[-1]] > 0.8 * time[-1]:
            raise BlockError("the cold start has not settled by the end of its run")
        return time[outside[-1] + 1]

    settled_vctrl = last_outside(wave["v(vctrl)"], vmid, 5e-3)
    settled_vreg = last_outside(wave["v(vreg)"], vreg_final, 2e-3)
    bias_up = last_outside(wave["v(vmid)"], vmid, 0.01 * vmid)
    cold = max(settled_vctrl, settled_vreg) - enable
    figures["cold_start_ns"] = cold * 1e9
    enable_time = bias_up - enable
    hold_tau = (settled_vctrl - enable - enable_time) / math.log(vmid / 5e-3)
    say(f"cold start: bias up {enable_time * 1e9:.1f} ns, vctrl within 5 mV of vmid "
        f"{(settled_vctrl - enable) * 1e9:.1f} ns, vreg settled {(settled_vreg - enable) * 1e9:.1f} ns "
        f"after enable")
    return {"enable_time": enable_time, "hold_tau": hold_tau, "vmid_cold": vmid}


def fit_params(result, corner):
    """Model parameters of one corner from the block measurements alone.

    The table holds the measured bands in order. Without a cold-start run (the loop bench)
    enable_time and hold_tau keep their Params defaults, which a step from lock never uses.
    """
    sweep = result["pump"]
    cold = {name: result[name] for name in ("enable_time", "hold_tau") if name in result}
    low, high = result["span"]
    table_vctrl, table_freq = result["table"]
    pump_volts = list(np.linspace(low, high, 9))
    zeros, poles = result["hreg"]

    # Pump gain of the moving side, from the PFD run at the middle of the span
    figures = result["figures"]
    side = moving_side(figures["pfd_charge_fc"])
    current = dict(zip(("up", "dn"), pump_at(sweep, result["points"][1])))[side]
    return Params(
        corner=corner, fref=FREF, vdd=result["vdd"],
        vmid=sweep["vmid"], vlow=sweep["vlow"], vhigh=sweep["vhigh"],
        span_low=low, span_high=high,
        tune_vctrl=list(table_vctrl), tune_freq=[list(row) for row in table_freq],
        hreg_zeros=zeros, hreg_poles=poles,
        icp_vctrl=pump_volts,
        icp_up=[pump_at(sweep, v)[0] for v in pump_volts],
        icp_dn=[pump_at(sweep, v)[1] for v in pump_volts],
        pump_gain_side=side, pump_gain_scale=figures[f"pfd_gain_{side}_ua"] * 1e-6 / current,
        pfd_reset=result["pfd_reset"], wide_threshold=result["wide_threshold"],
        pfd_skew=pfd_skew(result["pfd_reset"], *pump_at(sweep, result["points"][1]), pfd_offset(figures)),
        r_ohm=result["filter"]["r"], c1_f=result["filter"]["c1"], c2_f=result["filter"]["c2"],
        reg_fall_rate=result["reg_fall_rate"],
        **cold,
    ).check()


# Random jitter

# The ring's phase noise comes from ISF runs at N = 8 and N = 6, each in the band that locks
# nearest vmid, and every lock point scales them (jitter.ring_phase_noise).
# Regulator noise and supply path by device group

NOISE_AT = 20e6
PATH_AT = 100e6
# The ring's stand-in in the regulator decks, whose noise belongs to the ring
STANDIN = "nload"


def device_group(device):
    """A device's group: its instance path without the device letter and bus index
    (n.xreg.nina[1] and xreg.nina[3] both give xreg.nina)."""
    name = device.lower()
    if re.match(r"^[a-z]\.", name) and "." in name[2:]:
        name = name[2:]
    return re.sub(r"\[\d+\]", "", name)


def noise_by_group(devices, frequencies, at=NOISE_AT):
    """Noise power density of each device group at one frequency, largest first.

    devices maps a noise device to its output power density over frequencies.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if not devices:
        raise BlockError("the noise run holds no device")
    if not frequencies[0] <= at <= frequencies[-1]:
        raise BlockError(f"{at / 1e6:.0f} MHz lies outside the noise run's {frequencies[0]:.3g} to "
                         f"{frequencies[-1]:.3g} Hz")
    parts = {}
    for device, power in devices.items():
        power = np.asarray(power, dtype=float)
        if power.shape != frequencies.shape or not np.isfinite(power).all() or (power < 0).any():
            raise BlockError(f"device {device}: its noise density is garbled")
        value = float(np.interp(np.log(at), np.log(frequencies), power))
        parts[device_group(device)] = parts.get(device_group(device), 0.0) + value
    return sorted(parts.items(), key=lambda item: -item[1])


def split_supply(netlist, cells):
    """The netlist's cells with each device group's supply terminals on a port of its own.

    cells maps a cell to its supply port. Each cell is copied as CELL_split with one extra port
    a group, named SUPPLY_GROUP. Returns the copies' text and each cell's new ports.
    """
    from riolock.noise import subcircuits

    found = subcircuits(netlist)
    texts, added = [], {}
    for cell, supply in cells.items():
        if cell not in found:
            raise BlockError(f"no subcircuit {cell} in the netlist")
        ports, body = found[cell]
        if supply not in ports:
            raise BlockError(f"{cell} has no port {supply}")
        groups, lines = [], []
        for line in body:
            fields = line.split()
            kind = fields[0][0].upper()
            count = {"N": 4, "M": 4, "R": 2, "C": 2}.get(kind)
            if kind == "X":
                count = len([item for item in fields[1:] if "=" not in item]) - 1
            if count is None:
                raise BlockError(f"{cell}: cannot split the supply of element {fields[0]}")
            group = re.sub(r"\[\d+\]", "", fields[0].lower())
            nodes = fields[1:1 + count]
            if any(node.lower() == supply for node in nodes):
                if group not in groups:
                    groups.append(group)
                nodes = [f"{supply}_{group}" if node.lower() == supply else node for node in nodes]
            lines.append(" ".join([fields[0]] + nodes + fields[1 + count:]))
        if not groups:
            raise BlockError(f"no device of {cell} touches {supply}")
        added[cell] = [f"{supply}_{group}" for group in groups]
        texts.append(f".subckt {cell}_split {' '.join(ports + added[cell])}\n" + "\n".join(lines) + "\n.ends")
    return "\n".join(texts), added


def supply_paths(folder, header, netlist, vctrl, source, fins, vdd=None, at=PATH_AT):
    """vreg over vdd at one frequency through each device group's supply terminals alone.

    Every group of the regulator and the bias cell is fed by its own supply source, so the
    parts add to the whole by superposition. Returns the parts (complex, by group, largest
    first) and the whole, with every source driven at once.
    """
    space = Workspace(folder, header, netlist, vdd)
    cells, added = split_supply(netlist, {"bias": "vdd", "regulator": "vdd"})
    sources = {}
    for instance, cell in (("xbias", "bias"), ("xreg", "regulator")):
        for port in added[cell]:
            sources[f"{instance}.{port.split('_', 1)[1]}"] = f"{instance}_{port}"
    names = list(sources)
    runs = [(name, [index]) for index, name in enumerate(names)] + [("whole", list(range(len(names))))]
    body = []
    for label, indices in runs:
        on = "\n".join(f"alter vs{index} ac = 1" for index in indices)
        off = "\n".join(f"alter vs{index} ac = 0" for index in indices)
        body.append(f"""{on}
ac lin 1 {at:.4e} {at:.4e}
let pathre = real(v(vreg))
let pathim = imag(v(vreg))
echo "path {label} $&pathre $&pathim"
{off}
destroy all""")
    deck = f"""* riolock supply paths to vreg by device group
.include header.spice
.include cells.spice
{cells}
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
{chr(10).join(f"vs{index} {sources[name]} 0 dc {{vdd}} ac 0" for index, name in enumerate(names))}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 {' '.join(sources[f"xbias.{port.split('_', 1)[1]}"] for port in added["bias"])} bias_split
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 {vctrl:.5f}
xreg vctrl vreg enable ibias_reg vdd 0 {' '.join(sources[f"xreg.{port.split('_', 1)[1]}"] for port in added["regulator"])} regulator_split
nload vreg vreg sload 0 nmos_lvt l=20n nfin={fins:.4f}
vsload sload 0 {source:.5f}
.option rshunt=1e12
""" + _control("\n".join(body))
    log = space.run("supply_paths", deck)
    values = {}
    for match in re.finditer(r"^path\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        try:
            values[match.group(1)] = complex(float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise BlockError(f"supply paths: unreadable line '{match.group(0)}'") from None
    missing = [label for label, _ in runs if label not in values]
    if missing:
        raise BlockError(f"supply paths: no value for {', '.join(missing[:5])}")
    if not all(np.isfinite([values[label].real for label, _ in runs] + [values[label].imag for label, _ in runs])):
        raise BlockError("supply paths: a value is not finite")
    parts = sorted(((name, values[name]) for name in names), key=lambda item: -abs(item[1]))
    return parts, values["whole"]


RING_NOISE_RATIOS = (8, 6)

# The pump's noise runs at this many points from vlow to vhigh, and each lock point takes it
# interpolated between them, since every run spends most of its time on its operating point.
PUMP_NOISE_POINTS = 4


def random_jitter(result, params, folder, header, netlist, say=print):
    """Phase noise and random jitter at every lock point of the fitted loop.

    Each block's noise comes from .noise on its own transistors at the lock point, the ring's
    from its ISF runs, and the model's loop at the corner shapes them. Returns the estimates,
    the worst of them and the ring runs.
    """
    try:
        from riolock import isf
    except ImportError as error:
        raise BlockError(f"the ring's phase noise needs riolock.isf, which cannot be imported ({error})") from None
    from riolock import jitter, noise

    vdd = result["vdd"]
    tuning = result["tuning"]
    args = (Path(folder) / "noise", header, netlist)
    points = jitter.lock_points(params)
    say("jitter: lock points " + "; ".join(str(point) for point in points))

    # Ring stand-ins at each lock point's vreg
    targets = []
    for point in points:
        vreg = result["vreg_at"](point.band, point.vctrl)
        rows = sorted(tuning.points[point.band], key=lambda row: row["vreg"])
        volts = [row["vreg"] for row in rows]
        targets.append((vreg, float(np.interp(vreg, volts, [row["current"] for row in rows])),
                        float(np.interp(vreg, volts, [row["conductance"] for row in rows]))))
    fits = standins(*args, targets, vdd=vdd)

    # Block noise at the lock points
    regulated = noise.regulator_noise(*args, [(point.vctrl, *fit) for point, fit in zip(points, fits)], vdd=vdd)
    pump_volts = list(np.linspace(params.vlow, params.vhigh, PUMP_NOISE_POINTS))
    pump_runs = noise.pump_noise(*args, pump_volts, vdd=vdd)
    pumps = [noise.between(pump_runs, pump_volts, point.vctrl) for point in points]
    resistor = noise.filter_noise(*args, params.r_ohm, params.c1_f, params.c2_f, vdd=vdd)
    edges = noise.edge_jitter(*args, ratio=max(jitter.RATIOS), vctrl=params.vmid, vdd=vdd, say=say)
    floors = {name: noise.edge_floor(item.sigma, params.fref) for name, item in edges.items()}
    for name, item in edges.items():
        noisiest = max(item.stages, key=lambda stage: stage.sigma_t)
        say(f"jitter: {name} edge {item.sigma * 1e15:.1f} fs rms over {len(item.stages)} stages, most at "
            f"{noisiest.node} ({noisiest.sigma_t * 1e15:.1f} fs: {noisiest.sigma_v * 1e3:.2f} mV over "
            f"{abs(noisiest.slope) * 1e-9:.1f} V/ns, mostly {noisiest.noisiest}); "
            f"floor {10 * math.log10(floors[name] / 2):.1f} dBc/Hz at the reference")
    say(f"jitter: filter resistor {math.sqrt(resistor.at(1e6)[0]) * 1e9:.2f} nV/rtHz at vctrl at 1 MHz")
    share = max(float(np.max(spectrum.parts["load"] / (spectrum.parts["regulator"] + spectrum.parts["bias"])))
                for spectrum in regulated)
    say(f"jitter: the stand-in's own noise at vreg, left out since the ring's noise is its ISF run's, "
        f"is at most {share * 100:.2g} % of the regulator's")

    # Ring phase noise from the ISF runs
    rings = []
    for n in RING_NOISE_RATIOS:
        point = min((item for item in points if item.n == n), key=lambda item: abs(item.vctrl - params.vmid))
        ring = isf.ring_noise(Path(folder) / "isf" / f"n{n}", header, netlist, point.band, point.vctrl,
                              vdd=vdd, say=say)
        say(f"jitter: ring ISF run at {point}: free-running {ring.frequency / 1e9:.4f} GHz, "
            f"L(1 MHz) {float(jitter.dbc(ring.phase_psd(np.array([1e6])))[0]):.1f} dBc/Hz")
        rings.append(ring)

    # Shape every source by the loop at each point
    estimates = []
    for point, target, regulator, pump in zip(points, targets, regulated, pumps):
        duty = jitter.pump_duty(params, point.vctrl)
        kvreg = point.f0 * tuning.sv(point.band, target[0])
        sources = jitter.Sources(
            ring=jitter.ring_phase_noise(rings, point.f0),
            vreg=lambda freqs, spectrum=regulator: spectrum.at(freqs, "regulator") + spectrum.at(freqs, "bias"),
            kvreg=kvreg,
            pump=lambda freqs, spectrum=pump, duty=duty: duty * spectrum.at(freqs),
            vctrl=resistor.at,
            edges=floors)
        estimates.append(jitter.estimate(params, point, sources))
        at = np.array([1e6])
        say(f"jitter: {point}: {estimates[-1].jitter * 1e12:.3f} ps; vreg {target[0]:.4f} V, "
            f"{math.sqrt(sources.vreg(at)[0]) * 1e9:.2f} nV/rtHz "
            f"at 1 MHz, Kvreg {kvreg / 1e9:.2f} GHz/V; pump {math.sqrt(pump.at(at)[0]) * 1e12:.2f} pA/rtHz "
            f"at 1 MHz with both switches on, on {duty * 100:.2f} % of the period")
    return {"estimates": estimates, "worst": jitter.worst(estimates), "rings": rings, "points": points,
            "standins": fits, "regulated": regulated}
