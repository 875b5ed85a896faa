"""Device noise of the loop's blocks"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from riolock import measure
from riolock.blocks import FREF, Workspace

BOLTZMANN = 1.380649e-23

# Sweep of the block noise runs (start, stop, points a decade), which holds the jitter band
SWEEP = (1e5, 1e9, 10)

# Edge stages are swept far past their own bandwidth, since their whole output noise counts
EDGE_SWEEP = (1e5, 1e12, 5)

# A stage's input is the gate that crossed mid-swing last within this time before the stage did
EDGE_WINDOW = 200e-12

# At 2 ps each path's jitter stays within 8 % of a 1 ps run (tt) at 60 % of its cost
EDGE_STEP = 2e-12
RAILS = ("0", "vdd")

# A stage node is tied to mid-swing by this inductor, a short at DC and an open from 100 kHz up
TIE_HENRY = 1e3


class NoiseError(RuntimeError):
    """A noise run that failed or could not be read."""


# Rawfiles

def read_raw(path):
    """Vectors of an ASCII ngspice rawfile by name; a repeated name keeps its first vector."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such rawfile")
    lines = path.read_text(errors="replace").splitlines()

    # Read the header
    def header(key):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
        if not found:
            raise NoiseError(f"{path}: no '{key}' line")
        return found[0]

    if header("Flags").lower() != "real":
        raise NoiseError(f"{path}: flags '{header('Flags')}', expected real vectors")
    try:
        count, points = int(header("No. Variables")), int(header("No. Points"))
    except ValueError:
        raise NoiseError(f"{path}: vector or point count is not a number") from None
    if "Variables:" not in lines or "Values:" not in lines:
        raise NoiseError(f"{path}: no Variables or Values section")
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    if points < 1 or count < 2:
        raise NoiseError(f"{path}: {count} vectors of {points} points")

    # Read the values, each point led by its index
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(index != str(row) for row, index in enumerate(table[:, 0])):
        raise NoiseError(f"{path}: point indices out of order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.isfinite(values).all():
        raise NoiseError(f"{path}: a value is not finite")
    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name, values[:, column])
    return vectors


def device_noise(vectors):
    """Output noise power (unit^2/Hz) of every device in a noise1 plot.

    ngspice gives each device a total vector, onoise_DEVICE, and one vector for each of its
    generators, onoise_DEVICE_GENERATOR; the totals alone are kept.
    """
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")]
        if any(name[:cut] in names for cut in cuts):
            continue
        devices[name[len("onoise_"):]] = vectors[name] ** 2
    if not devices or "onoise_spectrum" not in vectors:
        raise NoiseError("the noise plot holds no device vectors or no output noise")
    if not np.allclose(sum(devices.values()), vectors["onoise_spectrum"] ** 2, rtol=1e-3, atol=1e-40):
        raise NoiseError("the device noise vectors do not add up to the output noise")
    return devices


def instance_of(device):
    """Top-level instance that holds a device (xreg for n.xreg.nina, nload for nload)."""
    name = device.lower()
    if re.match(r"^[a-z]\.", name) and "." in name[2:]:
        name = name[2:]
    return name.split(".")[0]


@dataclass
class Spectrum:
    """One-sided noise power density over frequency, with the share of each group of devices."""

    frequency: np.ndarray
    density: np.ndarray
    parts: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    def at(self, freqs, part=None):
        """Density at freqs, interpolated in log-log; freqs must lie inside the run."""
        values = self.density if part is None else self.parts[part]
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        if freqs.min() < self.frequency[0] * (1 - 1e-9) or freqs.max() > self.frequency[-1] * (1 + 1e-9):
            raise NoiseError(f"noise asked at {freqs.min():.3g} to {freqs.max():.3g} Hz, "
                             f"run covers {self.frequency[0]:.3g} to {self.frequency[-1]:.3g} Hz")
        if (values <= 0).any():
            raise NoiseError("a noise density that is not positive cannot be interpolated")
        return np.exp(np.interp(np.log(freqs), np.log(self.frequency), np.log(values)))


def spectrum(vectors, groups):
    """Spectrum of the devices in groups (name -> instances); others are dropped."""
    devices = device_noise(vectors)
    parts = {name: np.zeros_like(vectors["frequency"]) for name in groups}
    for device, power in devices.items():
        for name, instances in groups.items():
            if instance_of(device) in instances:
                parts[name] = parts[name] + power
    for name, power in parts.items():
        if not power.any():
            raise NoiseError(f"no device of {', '.join(groups[name])} in the noise plot")
    return Spectrum(vectors["frequency"], sum(parts.values()), parts, devices)


def _sweep(sweep):
    start, stop, per_decade = sweep
    return f"dec {per_decade} {start:.4g} {stop:.4g} 1"


def _noise_runs(space, name, deck, runs):
    """Run a deck whose control block makes one noise plot for each run (label, commands)."""
    body = []
    for label, commands in runs:
        body.append(f"{commands}\nsetplot noise1\nwrite {name}_{label}.raw\ndestroy all")
    text = deck + f""".control
set filetype=ascii
{chr(10).join(body)}
.endc
.end
"""
    log = space.run(name, text)
    return log, {label: read_raw(space.folder / f"{name}_{label}.raw") for label, _ in runs}


def header_temperature(header):
    found = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header, re.M | re.I)
    if not found:
        raise NoiseError("the header sets no temperature")
    return float(found.group(1))


# Regulator

def regulator_noise(folder, header, netlist, cases, vdd=None):
    """Noise at vreg (V^2/Hz) on a ring stand-in, one spectrum for each (vctrl, source, fins).

    The parts are the regulator, its bias (bias cell and the buffer's bias load) and the
    stand-in, whose own noise belongs to the ring and is kept apart.
    """
    space = Workspace(folder, header, netlist, vdd)
    deck = """* riolock regulator noise on a ring stand-in
.include header.spice
.include cells.spice
.param vset=0.40 nload=10 vload=0
vdd vdd 0 {vdd}
ven enable 0 {vdd}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 dc {vset} ac 1
xreg vctrl vreg enable ibias_reg vdd 0 regulator
nload vreg vreg sload 0 nmos_lvt l=20n nfin={nload}
vsload sload 0 {vload}
.option rshunt=1e12
"""
    runs = []
    for index, (vctrl, source, fins) in enumerate(cases):
        runs.append((str(index), f"alterparam vset={vctrl:.5f}\nalterparam vload={source:.5f}\n"
                                 f"alterparam nload={fins:.4f}\nreset\nnoise v(vreg) vctrl {_sweep(SWEEP)}"))
    _, plots = _noise_runs(space, "reg_noise", deck, runs)
    groups = {"regulator": ("xreg",), "bias": ("xbias", "nbuf"), "load": ("nload",)}
    return [spectrum(plots[str(index)], groups) for index in range(len(cases))]


# Charge pump

def pump_noise(folder, header, netlist, vctrls, vdd=None):
    """Output noise current (A^2/Hz) of the pump at each vctrl, both switches on.

    The bias cell is in the deck, so the noise of vref_cp reaches the currents.
    """
    space = Workspace(folder, header, netlist, vdd)
    deck = f"""* riolock pump noise with both switches on
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nreg ibias_reg ibias_reg 0 0 nmos_lvt l=20n nfin=4
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vhi hi 0 {{vdd}}
vlo lo 0 0
vhold hold 0 0
xpump hi lo hi lo hold enable vref_cp vmid out vdd 0 charge_pump
vsense out held 0
vctrl held 0 dc {vctrls[0]:.5f} ac 1
* the sensed current as a voltage, 1 V per A, for the noise output
hsense isense 0 vsense 1
"""
    runs = [(str(index), f"alter vctrl dc = {vctrl:.5f}\nnoise v(isense) vctrl {_sweep(SWEEP)}")
            for index, vctrl in enumerate(vctrls)]
    _, plots = _noise_runs(space, "pump_noise", deck, runs)
    groups = {"pump": ("xpump",), "bias": ("xbias", "nreg", "nbuf")}
    return [spectrum(plots[str(index)], groups) for index in range(len(vctrls))]


def between(spectra, points, point):
    """Spectrum at point, interpolated in log density between spectra run at rising points."""
    if not points[0] <= point <= points[-1]:
        raise NoiseError(f"{point:.4f} lies outside the runs at {points[0]:.4f} to {points[-1]:.4f}")
    upper = min(int(np.searchsorted(points, point, side="right")), len(points) - 1)
    share = (point - points[upper - 1]) / (points[upper] - points[upper - 1])
    low, high = spectra[upper - 1], spectra[upper]

    def blend(first, second):
        return np.exp((1 - share) * np.log(first) + share * np.log(second))

    return Spectrum(low.frequency, blend(low.density, high.density),
                    {name: blend(low.parts[name], high.parts[name]) for name in low.parts})


# Loop filter

def filter_noise(folder, header, netlist, r_ohm, c1, c2, vdd=None):
    """Noise at vctrl (V^2/Hz) of the filter's resistor, the pump taken as a current source.

    The run is checked against 4kTR (C1 / (C1 + C2))^2 at its lowest frequency, with R, C1 and C2
    as the filter run measured them.
    """
    space = Workspace(folder, header, netlist, vdd)
    deck = """* riolock loop filter noise
.include header.spice
.include cells.spice
iin 0 vctrl dc 0 ac 1
rdc vctrl 0 1e15
xfilter vctrl 0 loop_filter
"""
    _, plots = _noise_runs(space, "filter_noise", deck, [("0", f"noise v(vctrl) iin {_sweep(SWEEP)}")])
    result = spectrum(plots["0"], {"resistor": ("xfilter",)})
    kelvin = header_temperature(header) + 273.15
    expected = 4 * BOLTZMANN * kelvin * r_ohm * (c1 / (c1 + c2)) ** 2
    if abs(result.density[0] / expected - 1) > 0.02:
        raise NoiseError(f"filter noise {result.density[0]:.4g} V^2/Hz at {result.frequency[0]:.3g} Hz "
                         f"against 4kTR {expected:.4g} V^2/Hz")
    return result


# Edge jitter of the reference buffer, divider and phase detector

@dataclass
class Element:
    kind: str
    name: str
    nodes: list
    value: str


def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist, by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            plain = [item for item in fields[2:] if "=" not in item and item.lower() != "params:"]
            current = (fields[1].lower(), [node.lower() for node in plain], [])
        elif head == ".ends":
            if current:
                cells[current[0]] = (current[1], current[2])
            current = None
        elif current and not head.startswith("."):
            current[2].append(line)
    return cells


def flatten(cells, lines, prefix="", ports=None):
    """Transistors, resistors and capacitors under instance lines, named as ngspice names them."""
    ports = ports or {}

    def node(name):
        name = name.lower()
        if name == "0":
            return name
        return ports.get(name, prefix + name)

    elements = []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            plain = [item for item in fields[1:] if "=" not in item]
            cell = plain[-1].lower()
            if cell not in cells:
                raise NoiseError(f"no subcircuit {cell} for {fields[0]}")
            inner, body = cells[cell]
            if len(inner) != len(plain) - 1:
                raise NoiseError(f"{fields[0]} connects {len(plain) - 1} nodes to {cell}'s {len(inner)} ports")
            mapping = {port: node(outer) for port, outer in zip(inner, plain[:-1])}
            elements += flatten(cells, body, prefix + fields[0].lower() + ".", mapping)
        elif kind in "NRC":
            count = 4 if kind == "N" else 2
            elements.append(Element(kind, prefix + fields[0].lower(),
                                    [node(item) for item in fields[1:1 + count]],
                                    " ".join(fields[1 + count:])))
    return elements


class Groups:
    """Nets (joined by resistors) and stages (joined by resistors and channels) of a netlist."""

    def __init__(self, elements):
        self.elements = elements
        self.net = self._union(("R",))
        self.stage = self._union(("R", "N"))

    def _union(self, kinds):
        parent = {}

        def root(item):
            parent.setdefault(item, item)
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        for element in self.elements:
            for item in element.nodes:
                root(item)
            if element.kind in kinds:
                first, second = (element.nodes[0], element.nodes[2]) if element.kind == "N" else element.nodes
                if first not in RAILS and second not in RAILS:
                    parent[root(first)] = root(second)
        groups = {}
        for item in parent:
            groups.setdefault(root(item), set()).add(item)
        return {item: groups[root(item)] for item in parent}

    def name(self, node):
        """The plainest node of a net: top level first, then the shortest name."""
        return min(self.net[node], key=lambda item: (item.count("."), len(item), item))

    def around(self, instances):
        """.save cards for the nodes of the instances and of every element that touches them."""
        inside = {node for e in self.elements if e.name.split(".")[0] in instances for node in e.nodes}
        nodes = {node for e in self.elements if set(e.nodes) & inside for node in e.nodes}
        names = sorted(f"v({node})" for node in nodes - set(RAILS))
        return "\n".join(".save " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8))

    def drivers(self, nodes):
        return [e for e in self.elements if e.kind == "N" and (e.nodes[0] in nodes or e.nodes[2] in nodes)]


@dataclass
class Stage:
    node: str
    time: float
    trigger: str
    slope: float = 0.0
    sigma_v: float = 0.0
    sigma_t: float = 0.0
    noisiest: str = ""


def crossing(time, signal, level, near=None, before=None, window=EDGE_WINDOW):
    """Last crossing of level (either way) before 'before', or the one nearest 'near'."""
    times = np.concatenate([measure.edges(time, signal, level), measure.edges(time, signal, level, rising=False)])
    if near is not None:
        return float(times[np.argmin(np.abs(times - near))]) if times.size else None
    times = times[(times < before) & (times > before - window)]
    return float(times.max()) if times.size else None


def edge_slope(time, signal, at, level, band):
    """Slope (V/s) of a line through the two samples around a crossing and every other sample
    within band of level on the same edge."""
    index = int(np.searchsorted(time, at))
    if not 0 < index < time.size:
        raise NoiseError(f"the edge at {at * 1e12:.1f} ps lies outside the run")
    near = (np.abs(signal - level) <= band) & (np.abs(time - at) < 30e-12)
    near[index - 1:index + 1] = True
    return float(np.polyfit(time[near], signal[near], 1)[0])


def trace(groups, waves, start, at, stops, vdd):
    """Stages that carry an edge back from node start (crossing at time at) to a stop node.

    Each stage's input is the gate outside it that crossed mid-swing last before it did.
    """
    half = vdd / 2
    stages, node = [], start
    for _ in range(40):
        stage = groups.stage[node]
        gates = {e.nodes[1] for e in groups.drivers(stage)} - stage - set(RAILS)
        latest = None
        for gate in gates:
            if gate not in waves:
                raise NoiseError(f"the edge run saved no voltage at {gate}")
            when = crossing(waves["time"], waves[gate], half, before=at)
            if when is not None and (latest is None or when > latest[0]):
                latest = (when, gate)
        if latest is None:
            raise NoiseError(f"no input of the stage at {node} crossed mid-swing in the "
                             f"{EDGE_WINDOW * 1e12:.0f} ps before its edge at {at * 1e9:.4f} ns")
        stages.append(Stage(node, at, latest[1]))
        if groups.net[latest[1]] & set(stops):
            return stages
        node = groups.name(latest[1])
        at = crossing(waves["time"], waves[node], half, near=latest[0])
        if at is None:
            raise NoiseError(f"{node} never crosses mid-swing, though {latest[1]} on its net does")
    raise NoiseError(f"no stop node within 40 stages of {start}")


def stage_deck(groups, stages, waves, vdd):
    """Each stage's own devices, with its node tied to mid-swing at DC and every other node it
    sees held at its value at the stage's edge. Returns the deck's body and the noise commands."""
    lines, commands, nodesets = [], [], []
    for index, stage in enumerate(stages):
        nodes = groups.stage[stage.node]
        at = stage.time
        own = {node: f"s{index}_{number}" for number, node in enumerate(sorted(nodes))}
        held = {}

        def local(node):
            if node in RAILS:
                return node
            if node in own:
                return own[node]
            if node not in held:
                held[node] = f"h{index}_{len(held)}"
            return held[node]

        for number, element in enumerate(groups.elements):
            if element.kind == "N":
                inside = {element.nodes[0], element.nodes[2]} & nodes or element.nodes[1] in nodes
            else:
                inside = set(element.nodes) & nodes
            if inside:
                lines.append(f"{element.kind}s{index}_{number} {' '.join(local(n) for n in element.nodes)} "
                             f"{element.value}")
        for node, name in held.items():
            if node not in waves:
                raise NoiseError(f"the edge run saved no voltage at {node}")
            level = float(np.interp(at, waves["time"], waves[node]))
            lines.append(f"v{name} {name} 0 dc {level:.6f} ac {1 if node == stage.trigger else 0}")
        lines.append(f"ltie{index} {own[stage.node]} half {TIE_HENRY:g}")
        for node in nodes - {stage.node}:
            nodesets.append(f"v({own[node]})={float(np.interp(at, waves['time'], waves[node])):.6f}")
        commands.append((str(index), f"noise v({own[stage.node]}) v{held[stage.trigger]} {_sweep(EDGE_SWEEP)}"))
    lines.append(f"vhalf half 0 {vdd / 2:.6f}")
    for start in range(0, len(nodesets), 8):
        lines.append(".nodeset " + " ".join(nodesets[start:start + 8]))
    return "\n".join(lines) + "\n", commands


@dataclass
class EdgeJitter:
    """Edge jitter of one block, from the stages of its edge path."""

    name: str
    stages: list

    @property
    def sigma(self):
        return math.sqrt(sum(stage.sigma_t ** 2 for stage in self.stages))


def edge_floor(sigma, fref=FREF):
    """One-sided phase noise floor (rad^2/Hz) at the reference of independent edge errors.

    An error of sigma seconds on each reference edge is a phase of 2 pi fref sigma, and
    the sampled sequence spreads its variance evenly over 0 to fref / 2.
    """
    return (2 * math.pi * fref * sigma) ** 2 / (fref / 2)


EDGE_TOP = """xsource 0 vdd ref_src ref_in INVx2_ASAP7_75t_L
xrefbuf1 0 vdd ref_in ref_b INVx2_ASAP7_75t_L
xrefbuf2 0 vdd ref_b ref INVx2_ASAP7_75t_L
xclock 0 vdd clk_src clk INVx2_ASAP7_75t_L
xdiv clk swallow0 swallow1 clk_div vdd 0 divider
xpfd ref clk_div up up_b dn dn_b wide vdd 0 pfd
xwide 0 vdd wide wide_b INVx2_ASAP7_75t_L
"""

# Instances whose nodes the edge run saves
EDGE_BLOCKS = ("xsource", "xrefbuf1", "xrefbuf2", "xclock", "xdiv", "xpfd", "xwide")

# Block, the node whose rising edge it delivers, and the node where its path starts
EDGE_PATHS = (("reference", "ref", ("ref_in",)), ("divider", "clk_div", ("clk",)),
              ("pfd", "up", ("ref",)), ("pfd", "dn", ("clk_div",)))


def switch_load(cells, vctrl):
    """The pump's switches as the detector's load: its devices gated by up, up_b, dn and dn_b,
    with their channels held at vctrl, since the edge run leaves the rest of the pump out."""
    ports, body = cells["charge_pump"]
    names = dict(zip(ports, ["up", "up_b", "dn", "dn_b"] + [None] * len(ports)))
    lines = []
    for line in body:
        fields = line.split()
        if fields[0][0].upper() == "N" and names.get(fields[2].lower()):
            bulk = "vdd" if fields[4].lower() == "vdd" else "0"
            gate = names[fields[2].lower()]
            lines.append(f"{fields[0]}_load switch {gate} switch {bulk} {' '.join(fields[5:])}")
    if len(lines) < 4:
        raise NoiseError(f"the pump has {len(lines)} switches on up, up_b, dn and dn_b, expected 4 or more")
    return "\n".join(lines + [f"vswitch switch 0 {vctrl:.5f}"])


def edge_jitter(folder, header, netlist, ratio=8, vctrl=0.4, vdd=None, say=print):
    """Edge jitter of the reference buffer, the divider at N = ratio and the phase detector.

    A transient with the kit-inverter reference, a kit-inverter clock at N times the reference,
    and the pump's switches as the detector's load finds each block's edge path. Every stage on it is then
    biased with its node at mid-swing and the other nodes it sees at their values at its edge,
    and its output noise over its slope there gives that stage's jitter. The noise is the
    stage's steady noise at that bias, more than an edge of 10 to 20 ps can gather, so the
    estimate errs high.
    """
    space = Workspace(folder, header, netlist, vdd)
    vdd = space.vdd
    cells = subcircuits(space.folder.joinpath("cells.spice").read_text())
    load = switch_load(cells, vctrl)
    groups = Groups(flatten(cells, EDGE_TOP.splitlines() + load.splitlines()))
    saves = groups.around(EDGE_BLOCKS)
    tref = 1 / FREF
    period = tref / ratio
    swallow = ratio - 6
    if swallow not in (0, 1, 2):
        raise NoiseError(f"no swallow count gives N = {ratio}")

    # The first edges after the operating point gave each stage's jitter within 0.5 % of edges
    # three reference periods later (tt), so the run stops after them.
    lead = 0.1e-9

    def deck(ramp, cycles=0.75):
        supply = "pwl(0 0 200p {vdd})" if ramp else "{vdd}"
        stop = (2.75 if ramp else cycles) * tref
        return f"""* riolock reference buffer, divider and phase detector edges
.include header.spice
.include cells.spice
vdd vdd 0 {supply}
vswallow0 swallow0 0 {vdd if swallow & 1 else 0}
vswallow1 swallow1 0 {vdd if swallow >> 1 else 0}
vref ref_src 0 pulse(0 {vdd} {lead:.4e} 20p 20p {tref / 2 - 20e-12:.4e} {tref:.4e})
vclk clk_src 0 pulse(0 {vdd} {lead:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})
{EDGE_TOP}
{load}
.ic v(xpfd.q_b_up)={vdd} v(xpfd.q_b_dn)={vdd}
.option method=trap rshunt=1e9
{saves}
.control
set filetype=ascii
tran {EDGE_STEP:.4e} {stop:.4e} 0 {EDGE_STEP:.4e}{' uic' if ramp else ''}
write edges.raw
.endc
.end
"""

    def run(text):
        space.run("edges", text)
        vectors = read_raw(space.folder / "edges.raw")
        waves = {"time": vectors["time"]}
        for name, values in vectors.items():
            if name.startswith("v(") and "#" not in name:
                waves[name[2:-1]] = values
        return waves

    def rising_edges(waves, node):
        rising = measure.edges(waves["time"], waves[node], vdd / 2)
        return rising[(rising > 2 * EDGE_WINDOW) & (rising < waves["time"][-1] - 0.1e-9)]

    # The divider's dynamic nodes can leave the operating point without a solution (ss)
    try:
        waves = run(deck(False))
    except RuntimeError as error:
        if "operating point" not in str(error).lower():
            raise
        waves = run(deck(True))

    # Run a whole divider cycle longer where the first divider edge came inside the skipped start (ss, doubled load)
    late = [node for _, node, _ in EDGE_PATHS if rising_edges(waves, node).size == 0]
    if late and waves["time"][-1] < 1.5 * tref:
        say(f"edges: no edge of {', '.join(late)} after the start, so the run goes on for another reference cycle")
        waves = run(deck(False, 1.75))

    # Trace each path back from its last rising edge
    half = vdd / 2
    paths = []
    for block, node, stops in EDGE_PATHS:
        rising = rising_edges(waves, node)
        if rising.size == 0:
            raise NoiseError(f"no rising edge of {node} in the edge run")
        stages = trace(groups, waves, node, float(rising[-1]), stops, vdd)
        for stage in stages:
            stage.slope = edge_slope(waves["time"], waves[stage.node], stage.time, half, 0.3 * vdd)
        paths.append((block, stages))
        say(f"edges: {node} rising at {rising[-1] * 1e9:.4f} ns through "
            + " <- ".join(stage.node for stage in stages) + f" <- {stages[-1].trigger}")

    # Noise of every stage at its mid-swing bias
    stages = [stage for _, path in paths for stage in path]
    body, commands = stage_deck(groups, stages, waves, vdd)
    text = f"""* riolock edge stages at mid-swing
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
{body}"""
    _, plots = _noise_runs(space, "edge_noise", text, commands)
    for index, stage in enumerate(stages):
        vectors = plots[str(index)]
        power = vectors["onoise_spectrum"] ** 2
        if power[-1] > 1e-2 * power.max():
            raise NoiseError(f"noise at {stage.node} is still {power[-1] / power.max():.2g} of its peak "
                             f"at {vectors['frequency'][-1]:.3g} Hz")
        stage.sigma_v = math.sqrt(integrate(vectors["frequency"], power))
        stage.sigma_t = stage.sigma_v / abs(stage.slope)
        devices = device_noise(vectors)
        noisiest = max(devices, key=lambda name: integrate(vectors["frequency"], devices[name]))
        stage.noisiest = groups.elements[int(noisiest.rsplit("_", 1)[1])].name

    results = {}
    for block, path in paths:
        results.setdefault(block, EdgeJitter(block, []))
        results[block].stages += path
    return results


def integrate(freqs, density):
    """Trapezoid integral of a density over frequency, taken in log frequency."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.trapezoid(density * freqs, np.log(freqs)))
