"""Closed-loop transistor bench"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from riolock import blocks, measure, merge, model, sim
from riolock.params import ParameterError

ROOT = Path(__file__).resolve().parent.parent
FREF = 400e6
TREF = 1 / FREF
LOCK_N = 8
PHASE_STEP = 200e-12
FREQ_STEP = 0.005
EDGE = 20e-12

# step decks, run at once from the same settled state
STEPS = ("phase", "freq")
SIZES = {"phase": PHASE_STEP, "freq": FREQ_STEP}

# loop deck step, from doc/step_size_loop.md
STEP_PS = 3

# Tightened abstol and chgtol, as in the block decks. The TSPC prescaler still stops the ring's
# decks with "timestep too small" at 4 ps and more, which sets the step.
OPTIONS = ".option method=trap rshunt=1e9 abstol=1e-13 chgtol=1e-16"

# the model's table holds the lock band alone
MODEL_BAND = 0

# run lengths
TUNE_NS = 20.0
VCO_NS = 60.0
VCO_WINDOW_NS = 20.0
WINDOW_CYCLES = 8
START_CYCLES = 2 * WINDOW_CYCLES
SEGMENT_TAUS = 5.0
LEAD_NS = 1.0
OPEN_LOOP_RUNS = 3
OPEN_LOOP_TOLERANCE_V = 1e-4

# source edge to the PFD's reference input, through the kit inverter and the buffer
REF_DELAY = 15e-12

# settling criterion, on the phase error at each reference edge
SETTLE_BAND = 2e-12
SETTLE_DRIFT = 0.5e-12

# one longer run of a step deck that has not settled, its step segment this much longer
STEP_RETRIES = 1
STEP_STRETCH = 1.5

SIGNALS = ["v(xtop.ref)", "v(clk_div)", "v(xtop.vctrl)", "v(xtop.vreg)", "v(xtop.clk_vco)", "i(vdd)", "v(vdd)"]

# instances of spice/riolock.sp in each deck's top level
OPEN_LOOP = ("bias", "reg", "ring", "shift", "div", "buf")
CLOSED_LOOP = ("refbuf1", "refbuf2", "bias", "pfd", "pump", "filter", "reg", "ring", "shift", "div")
MONITOR = ("bias", "mon")

# The output buffer and the monitor sit outside the loop, which cuts the loop deck's CPU by about
# a third. The buffer runs in the open-loop deck on a supply of its own, where its current is
# read, and the loop deck keeps only its input stage as the load on clk_vco. The monitor is
# static at lock, so an operating point at the lock vctrl gives its current.
AUX_SUPPLY = ("buf", "mon")
BUFFER_INPUT = """* output buffer's input gates and bias diode, as loads on clk_vco and ibias_buf
* The gates are tied as capacitors, because a stand-in inverter's unloaded output stops the
* deck with timestep too small.
nbuffer_p vdd clk_vco vdd vdd pmos_lvt l=20n nfin=2
nbuffer_n vss clk_vco vss vss nmos_lvt l=20n nfin=2
nbuffer_bias ibias_buf ibias_buf vss vss nmos_lvt l=20n nfin=16"""

# nets that the loop deck sets itself, or that the open-loop deck does not hold
UNSET = re.compile(r"^xtop\.(xpfd_load|pfd_load|xpfd|xpump|xfilter|xmon|xbuf|clk_out|ref|ref_b|up|up_b|dn|dn_b|wide|below|above|vctrl)\b")


def say(text):
    print(f"loop: {text}", flush=True)


class BenchError(RuntimeError):
    """A run or reading that stops the bench."""


class Setup:
    """Where the run works, what it simulates and at which step."""

    def __init__(self, corner=None, step_ps=STEP_PS, folder=None):
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        table = sim.corners()
        self.vdd = float(os.environ.get("SIGNOFF_VDD", table[self.corner]["vdd"]))
        self.step = step_ps * 1e-12
        if os.environ.get("SIGNOFF_DIR"):
            self.work = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.work = Path(folder) if folder else ROOT / "build" / "loop" / self.corner
            header = sim.header(self.corner)
            cells = "\n".join(p.read_text() for p in sorted((ROOT / "build" / "spice").glob("*.spice")))

        # Every deck here is nominal, so unit transistors in parallel run as one device
        merged = merge.merge_units(cells)
        say(f"netlist: {merged.summary()}")
        cells = merged.text
        above = "\n".join((ROOT / "spice" / name).read_text() for name in ("divider.sp", "riolock.sp"))
        self.header = header
        self.netlist = cells
        self.cells = "\n".join([cells, above, open_loop_top(above), closed_loop_top(above), monitor_top(above),
                                sim.kit_cells()])
        sim.prepare(self.work, header, self.cells)
        self.vmid = self.vdd * 4 / 7
        self.shunt = True

    def logic(self, band, swallow, hold=0):
        """Static logic levels: the sequencer holds them during the run."""
        levels = {"enable": 1, "hold": hold, "swallow0": swallow & 1, "swallow1": swallow >> 1 & 1}
        levels.update({f"band{bit}": band >> bit & 1 for bit in range(3)})
        return "\n".join(f"v{name} {name} 0 {self.vdd * value:.4f}" for name, value in levels.items())

    def tran(self, stop, start=0.0, step=None):
        step = f"{(step or self.step) * 1e12:g}p"
        return f".tran {step} {stop * 1e9:.4f}n {start * 1e9:.4f}n {step}"


def top_instances(text, names):
    """Instance lines of the riolock subcircuit, by name without the leading x."""
    match = re.search(r"^\.subckt riolock .*?$(.*?)^\.ends riolock\s*$", text, re.S | re.M)
    if not match:
        raise BenchError("spice/riolock.sp holds no riolock subcircuit")
    lines = {}
    for line in match.group(1).splitlines():
        found = re.match(r"^x(\w+)\s", line)
        if found and found.group(1) in names:
            lines[found.group(1)] = line
    missing = [name for name in names if name not in lines]
    if missing:
        raise BenchError(f"spice/riolock.sp: no instance {', '.join('x' + name for name in missing)}")
    return [lines[name] for name in names]


def aux_lines(text, names):
    """Instance lines with the buffer and monitor moved to vdd_aux, and the monitor's input to
    vctrl_monitor, so that a deck can read their currents."""
    kept = []
    for name, line in zip(names, top_instances(text, names)):
        if name in AUX_SUPPLY:
            line = re.sub(r"\svdd\s+vss\s", " vdd_aux vss ", line + " ")
        if name == "mon":
            line = re.sub(r"^(xmon\s+)vctrl\s", r"\1vctrl_monitor ", line)
        kept.append(line.rstrip())
    return kept


def open_loop_top(text):
    """The ring's side of the top level at a fixed vctrl, with the output buffer on vdd_aux.

    Instance names and nets follow spice/riolock.sp, so that the state at the end of an
    open-loop run can start the closed loop. A kit inverter stands for the PFD's divider input.
    """
    return "\n".join([
        ".subckt riolock_open enable band0 band1 band2 swallow0 swallow1 clk_out clk_div vctrl "
        "vdd vdd_aux vss",
        *aux_lines(text, OPEN_LOOP),
        "xpfd_load vss vdd clk_div pfd_load INVx2_ASAP7_75t_L",
        ".ends riolock_open", ""])


def monitor_top(text):
    """Bias and monitor, the monitor on vdd_aux and sensing vctrl_monitor."""
    return "\n".join([
        ".subckt riolock_monitor enable vctrl_monitor below above vdd vdd_aux vss",
        *aux_lines(text, MONITOR),
        ".ends riolock_monitor", ""])


def closed_loop_top(text):
    """The loop's own blocks of the top level, from the reference buffer to the divider."""
    return "\n".join([
        ".subckt riolock_loop ref_in enable hold band0 band1 band2 swallow0 swallow1 clk_div wide vdd vss",
        *top_instances(text, CLOSED_LOOP),
        BUFFER_INPUT,
        ".ends riolock_loop", ""])


def run_stepped(setup, deck, text):
    """Run a deck, text(step), at the bench's step, and again at half the step each time the kit
    stops it with "timestep too small", down to 1 ps. Returns the step that ran.

    Each deck halves its own step, so decks can run at once. At ss the open-loop deck's
    operating point does not converge with rshunt on every node, though it does without, so a
    deck whose first time point fails runs again without rshunt.
    """
    step = setup.step
    while True:
        body = text(step)
        deck.write_text(body if setup.shunt else body.replace(" rshunt=1e9", ""))
        try:
            sim.run_ngspice(deck.name, setup.work)
            return step
        except RuntimeError as error:
            message = str(error).lower()
            if "initial timepoint" in message and setup.shunt:
                setup.shunt = False
                say(f"{deck.stem}: no operating point, running it and every later deck without rshunt")
                continue
            if "timestep too small" not in message or step <= 1e-12:
                raise
            step = max(step / 2, 1e-12)
            say(f"{deck.stem}: timestep too small, running again at {step * 1e12:g} ps")


# Band search and preset

def tune_deck(setup, band, points, stop, step=None):
    """Regulated ring and shifter with vctrl from a source; 5 fF stands for the divider and buffer."""
    runs = "\n".join(
        f"alterparam vc={vc:.5f}\nreset\nrun\nwrdata tune_{band}_{index}.txt v(clk_vco)"
        for index, vc in enumerate(points))
    return f"""* riolock tuning at one band
.include header.spice
.include cells.spice
.param vc=0.4
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {{vc}}
{setup.logic(band, 2)}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
xreg vctrl vreg enable ibias_reg vdd 0 regulator
xring vreg band0 band1 band2 ring_out vdd 0 ring
xshift ring_out vreg clk_vco vdd 0 level_shifter
cload clk_vco 0 5f
* operating point with one ring node held, so that the ring starts at once
.ic v(xring.n1)=0
{OPTIONS}
.save v(clk_vco)
{setup.tran(stop, step=step)}
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
{runs}
.endc
.end
"""


def tune_run(setup, band, points, stop=TUNE_NS * 1e-9):
    """Frequency at each vctrl point, over the second half of the run."""
    deck = setup.work / f"tune_{band}.sp"
    run_stepped(setup, deck, lambda step: tune_deck(setup, band, points, stop, step))
    curve = {}
    for index, vc in enumerate(points):
        wave = measure.read_wrdata(setup.work / f"tune_{band}_{index}.txt", ["v(clk_vco)"])
        rising = measure.edges(wave["time"], wave["v(clk_vco)"], setup.vdd / 2)
        try:
            curve[vc] = measure.frequency(rising, stop / 2, stop)
        except measure.WaveformError:
            curve[vc] = None
    return curve


def search(setup):
    """Binary band search at vmid, as the sequencer does."""
    target = LOCK_N * FREF
    found = {}

    def at_vmid(band):
        if band not in found:
            found[band] = tune_run(setup, band, [setup.vmid])[setup.vmid] or 0.0
            say(f"band {band} at vmid {setup.vmid:.3f} V: {found[band] / 1e9:.4f} GHz")
        return found[band]

    try:
        return model.search_band(at_vmid, target, 8)
    except ParameterError:
        raise BenchError("no band oscillates at vmid") from None


def preset(params):
    """vctrl for N times the reference in the lock band, and Sv there, from the model's table."""
    try:
        vctrl = model.lock_vctrl(params, MODEL_BAND, LOCK_N)
    except ParameterError as error:
        raise BenchError(f"preset: {error}") from None
    sv = float(model.Tuning(params).sensitivity(MODEL_BAND, vctrl))
    say(f"preset: Sv {sv:.2f} /V, {LOCK_N * FREF / 1e9:.1f} GHz at vctrl {vctrl:.4f} V (model)")
    return vctrl, sv


# Settled open loop

def vco_deck(setup, band, vctrl, stop, start, step=None):
    """The ring's side of the IP at a fixed vctrl."""
    return f"""* riolock open loop at a fixed vctrl
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6f}
vaux vdd_aux 0 {{vdd}}
{setup.logic(band, LOCK_N - 6)}
xtop enable band0 band1 band2 swallow0 swallow1 clk_out clk_div vctrl vdd vdd_aux 0 riolock_open
cload clk_out 0 20f
.ic v(xtop.xring.n1)=0
{OPTIONS}
{setup.tran(stop, start, step)}
.control
run
write vco.raw
.endc
.end
"""


def _node(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real transient, by lower-case name.

    Node voltages are named by the node alone (xtop.vreg, not v(xtop.vreg)).
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            names = [_node(row.split()[1].lower()) for row in lines[index + 1:] if len(row.split()) >= 3]
            break
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path}: complex data, expected a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: header gives no variable or point count") from None
    if len(names) != count or not names or names[0] != "time":
        raise BenchError(f"{path}: {len(names)} variable names for {count} variables")
    size = len(data) - marker - len("Binary:\n")
    if size != 8 * count * points:
        raise BenchError(f"{path}: {size / 8:g} values where {count} x {points} were expected")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    table = body.reshape(points, count)
    if not np.isfinite(table).all():
        raise BenchError(f"{path}: non-finite values")
    return {name: table[:, column] for column, name in enumerate(names)}


def settle_open_loop(setup, band, vctrl, sv):
    """Run the open loop until settled; return the corrected vctrl, the state to start the
    closed loop from, and the time of its first divider edge."""
    stop = VCO_NS * 1e-9
    start = stop - VCO_WINDOW_NS * 1e-9
    deck = setup.work / "vco.sp"
    run_stepped(setup, deck, lambda step: vco_deck(setup, band, vctrl, stop, start, step))
    wave = read_raw(setup.work / "vco.raw")
    span = wave["time"]
    half = setup.vdd / 2

    # Read the frequency on the divider's clock over two halves of the window, so that a drift
    # shows. clk_out is not used, because the buffer's duty-cycle loop still moves its edges.
    out = measure.edges(span, wave["xtop.clk_vco"], half)
    middle = (start + stop) / 2
    first = measure.frequency(out, start, middle)
    second = measure.frequency(out, middle, stop)
    target = LOCK_N * FREF
    drift = (second - first) / target
    corrected = vctrl + math.log(target / second) / sv
    say(f"open loop at vctrl {vctrl:.5f} V: {second / 1e9:.5f} GHz, drift {drift * 1e6:.0f} ppm "
        f"over {VCO_WINDOW_NS / 2:.0f} ns; vctrl for {target / 1e9:.1f} GHz {corrected:.5f} V")

    # Read the output buffer's supply power
    aux_power = measure.supply_power(span, wave["vdd_aux"], wave["i(vaux)"], span[0], span[-1])
    say(f"open loop: output buffer {aux_power * 1e3:.3f} mW")

    # Take the state LEAD_NS ahead of the last divider edge in the window, so that the closed
    # loop starts with a whole nanosecond before its first divider edge.
    div = measure.edges(span, wave["clk_div"], half)
    div = div[div > start + LEAD_NS * 1e-9]
    if div.size == 0:
        raise BenchError(f"open loop: no divider edge in the last {VCO_WINDOW_NS} ns")
    index = int(np.searchsorted(span, div[-1] - LEAD_NS * 1e-9))
    next_edge = div[-1] - span[index]
    state = {name: values[index] for name, values in wave.items()
             if name.startswith("xtop.") and "#" not in name and not UNSET.match(name)}
    state["clk_div"] = wave["clk_div"][index]

    # Move vctrl to the corrected value, and vreg with it
    shift = corrected - vctrl
    for name in ("xtop.vreg", "xtop.xreg.vsense"):
        if name in state:
            state[name] += shift
    state["xtop.vctrl"] = corrected
    state["xtop.xfilter.vzero"] = corrected
    return corrected, state, next_edge, {"vco_freq_ghz": second / 1e9, "vco_drift_ppm": drift * 1e6,
                                         "buffer_power": aux_power}


def lock_open_loop(setup, band, vctrl, sv):
    """Run the open loop again at its corrected vctrl until the correction is small."""
    for run in range(1, OPEN_LOOP_RUNS + 1):
        corrected, state, next_edge, figures = settle_open_loop(setup, band, vctrl, sv)

        # Shifting vctrl and vreg leaves the regulator's inner nodes behind, and the tuning's
        # log-linear step is a few % off over a millivolt, so a large shift starts the loop away
        # from lock by enough to drift through its start segment.
        if abs(corrected - vctrl) < OPEN_LOOP_TOLERANCE_V:
            return corrected, state, next_edge, figures
        if run < OPEN_LOOP_RUNS:
            say(f"open loop: vctrl moved by {(corrected - vctrl) * 1e3:.3f} mV, run again there")
        vctrl = corrected
    raise BenchError(f"open loop: vctrl still moved by more than {OPEN_LOOP_TOLERANCE_V * 1e3:.1f} mV "
                     f"after {OPEN_LOOP_RUNS} runs")


def monitor_deck(setup, vctrl):
    return f"""* riolock monitor at the lock point
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vaux vdd_aux 0 {{vdd}}
venable enable 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6f}
vmonitor vctrl_monitor vctrl 0
xtop enable vctrl_monitor below above vdd vdd_aux 0 riolock_monitor
* no rshunt here, because its 1 Gohm from vctrl would be the whole input current read
{OPTIONS.replace(" rshunt=1e9", "")}
.dc vctrl {vctrl - 1e-3:.6f} {vctrl + 1e-3:.6f} 1m
.control
run
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata monitor.txt i(vaux) i(vmonitor)
.endc
.end
"""


def monitor_point(setup, vctrl):
    """Monitor supply power and input current at the lock vctrl, from an operating point."""
    deck = setup.work / "monitor.sp"
    deck.write_text(monitor_deck(setup, vctrl))
    sim.run_ngspice(deck.name, setup.work)
    table = measure.read_wrdata(setup.work / "monitor.txt", ["i(vaux)", "i(vmonitor)"], axis="v-sweep")
    middle = int(np.argmin(np.abs(table["v-sweep"] - vctrl)))
    power = -setup.vdd * float(table["i(vaux)"][middle])
    current = abs(float(table["i(vmonitor)"][middle]))
    if not (math.isfinite(power) and power > 0):
        raise BenchError(f"monitor: supply power {power} W at vctrl {vctrl:.4f} V is not positive")
    say(f"monitor at vctrl {vctrl:.4f} V: {power * 1e6:.2f} uW, input current {current * 1e9:.3f} nA")
    return power, current


# Loop deck

def reference_edges(first, segments):
    """Rising reference edges, segment by segment, the first at first.

    Each segment is (cycles, delay, period): its first edge follows the previous edge by
    period plus delay, and its period holds to its end.
    """
    times = []
    previous = first - segments[0][2] - segments[0][1]
    for cycles, delay, period in segments:
        now = previous + period + delay
        for _ in range(cycles):
            times.append(now)
            previous = now
            now += period
    return np.array(times)


def reference_source(rises):
    """PWL source text for the inverter ahead of the reference buffer.

    The kit inverter and the two buffer stages invert three times, so the source falls
    where the reference at the PFD must rise. Before the first edge the source sits high.
    """
    points = [(0.0, "{vdd}")]
    for index, rise in enumerate(rises):
        if index + 1 < len(rises):
            period = rises[index + 1] - rise
        else:
            period = rise - rises[index - 1]
        fall = rise + period / 2
        points += [(rise - EDGE / 2, "{vdd}"), (rise + EDGE / 2, "0"),
                   (fall - EDGE / 2, "0"), (fall + EDGE / 2, "{vdd}")]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise BenchError("reference edges overlap")
    body = "\n".join(f"+ {t * 1e9:.6f}n {v}" for t, v in points)
    return f"vsource ref_src 0 pwl(\n{body}\n+ )"


def loop_deck(setup, band, state, rises, stop, name, step=None):
    """Whole transistor loop, started from the settled open-loop state."""
    values = dict(state)
    values["xtop.xpfd.q_b_up"] = setup.vdd
    values["xtop.xpfd.q_b_dn"] = setup.vdd
    conditions = [f"v({node})={value:.6f}" for node, value in sorted(values.items())]
    lines = [".ic " + " ".join(conditions[:4])]
    lines += ["+ " + " ".join(conditions[i:i + 4]) for i in range(4, len(conditions), 4)]
    ic = "\n".join(lines)
    return f"""* riolock closed loop on transistors
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vdrive vdrive 0 {{vdd}}
{setup.logic(band, LOCK_N - 6)}
{reference_source(rises)}
xdrive 0 vdrive ref_src ref_in INVx2_ASAP7_75t_L
xtop ref_in enable hold band0 band1 band2 swallow0 swallow1 clk_div wide vdd 0 riolock_loop
* State of the settled open loop. The PFD's dynamic nodes have no DC value, so both
* flip-flops are held reset; otherwise a stray reset can swallow the first divider edge.
{ic}
{OPTIONS}
.save {" ".join(SIGNALS)}
{setup.tran(stop, step=step)}
.control
run
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata {name}.txt {" ".join(SIGNALS)}
.endc
.end
"""


def run_loops(setup, band, state, runs):
    """Run loop decks at once, one ngspice each, from the same state.

    runs holds (rises, stop, name) for each deck. Returns each deck's waves and step, and the
    CPU of them all, which is counted once every deck has finished.
    """
    start = sim.child_cpu()
    clock = time.time()

    def one(rises, stop, name):
        began = time.time()
        step = run_stepped(setup, setup.work / f"{name}.sp",
                           lambda step: loop_deck(setup, band, state, rises, stop, name, step))
        say(f"{name}: {stop * 1e9:.1f} ns at {step * 1e12:g} ps in {time.time() - began:.0f} s wall")
        return step

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        started = [pool.submit(one, *run) for run in runs]
        steps = [job.result() for job in started]
    cpu = sim.child_cpu() - start
    names = ", ".join(name for _, _, name in runs)
    say(f"{names}: {cpu:.0f} s of CPU in all ({time.time() - clock:.0f} s wall)")
    waves = [measure.read_wrdata(setup.work / f"{name}.txt", SIGNALS) for _, _, name in runs]
    return waves, steps, cpu


def run_loop(setup, band, state, rises, stop, name):
    waves, _, cpu = run_loops(setup, band, state, [(rises, stop, name)])
    return waves[0], cpu


def align(setup, band, state, first, target):
    """First reference edge that gives the loop a first phase error of target.

    The divider edge reaches the PFD through its own load and the reference through the
    bench's drivers, and both delays move with the corner, so a probe run of two reference
    cycles reads the first error, and the reference moves by its difference from the target.
    """
    rises = reference_edges(first, [(2, 0.0, TREF)])
    wave, _ = run_loop(setup, band, state, rises, rises[-1] + TREF / 4, "probe")
    half = setup.vdd / 2
    ref, _ = match_edges(rises, measure.edges(wave["time"], wave["v(xtop.ref)"], half))
    _, errors = measure.phase_errors(ref, measure.edges(wave["time"], wave["v(clk_div)"], half))
    shift = float(errors[0]) - target
    say(f"probe: first phase error {errors[0] * 1e12:.2f} ps against {target * 1e12:.2f} ps, "
        f"reference moved by {shift * 1e12:+.2f} ps")
    return first + shift


# Segments and settling

def slowest_tau(params, band, vctrl):
    tau = float(model.settling_time_constant(params, band, vctrl))
    if not (math.isfinite(tau) and tau > 0):
        raise BenchError(f"model gives a slowest time constant of {tau} s")
    return tau


def segment_cycles(tau):
    """Reference cycles a segment runs: five time constants, and room for two windows."""
    return max(math.ceil(SEGMENT_TAUS * tau / TREF), 2 * WINDOW_CYCLES)


def planned_cycles(params, band, kind, size, tau):
    """Reference cycles a step segment runs: five time constants at least, and as many more as
    the model needs to come within half the settling band of its final error and meet the
    settling check at half its band and drift, for margin."""
    least = segment_cycles(tau)
    most = 4 * least
    _, errors = model.step_response(params, band, LOCK_N, kind, size, most)
    errors = errors - errors[-1]
    for cycles in range(least, most):
        check = settled(errors[:cycles], band=SETTLE_BAND / 2, drift=SETTLE_DRIFT / 2)
        if check["ok"] and abs(check["mean"]) <= SETTLE_BAND / 2:
            return cycles
    raise BenchError(f"the model's {kind} step does not settle within {most} reference cycles")


def settled(errors, band=SETTLE_BAND, drift=SETTLE_DRIFT, window=WINDOW_CYCLES):
    """Settling check on the phase errors that end a segment.

    The last window of errors must lie within band of their mean, and the mean of its
    second half may move by less than drift from the mean of its first half.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window or window < 4:
        raise BenchError(f"{errors.size} phase errors, need a window of {window}")
    if not np.isfinite(errors).all():
        raise BenchError("phase errors hold values that are not finite")
    last = errors[-window:]
    mean = float(last.mean())
    spread = float(np.abs(last - mean).max())
    half = window // 2
    moved = float(last[half:].mean() - last[:half].mean())
    return {"ok": spread <= band and abs(moved) < drift, "mean": mean, "spread": spread,
            "drift": moved}


def settling_time(times, errors, final, tolerance=SETTLE_BAND):
    """Time of the first edge from which every error stays within tolerance of final, or None."""
    try:
        return measure.settling_time(times, np.asarray(errors) - final, tolerance)
    except measure.WaveformError:
        return None


def match_edges(planned, measured, delay_limit=100e-12):
    """Reference edges at the PFD, one for each planned source edge, and the path delay."""
    planned = np.asarray(planned, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if measured.size < planned.size:
        raise BenchError(f"{measured.size} reference edges at the PFD for {planned.size} planned")
    measured = measured[:planned.size]
    delay = measured - planned
    if not (0 < delay.min() and delay.max() < delay_limit and np.ptp(delay) < 5e-12):
        raise BenchError(f"reference path delay runs from {delay.min() * 1e12:.1f} to "
                         f"{delay.max() * 1e12:.1f} ps, not one steady delay")
    return measured, float(delay.mean())


# Model

def model_params(setup, band):
    """Model parameters of the corner, fitted to block runs of the lock band made here.

    The table holds that band alone, so the model knows it as MODEL_BAND.
    """
    folder = setup.work / "blocks"
    result = blocks.measure_blocks(folder, setup.header, setup.netlist, setup.vdd, say, bands=(band,))
    blocks.finish_blocks(result, folder, setup.header, setup.netlist, say, model_only=True)
    say("model: the lock band alone, without the cold start, whose parameters a step from lock "
        "does not use")
    params = blocks.fit_params(result, setup.corner)
    (setup.work / "params.toml").write_text(params.to_toml())
    return params, result["figures"]


def model_step(params, band, kind, size, cycles, tran_times=None, tran_errors=None, tail=None):
    """Model step response from lock, less its static offset, and its agreement in % with the
    transistor one where that is given. tail is added to the model's response first."""
    times, errors = model.step_response(params, band, LOCK_N, kind, size, cycles)
    errors = errors - model.static_offset(params, model.lock_vctrl(params, band, LOCK_N))
    if tail is not None:
        errors = errors + tail[:cycles]
    if tran_errors is None:
        return times, errors, None
    if np.abs(times - tran_times).max() > 5e-12:
        raise BenchError(f"{kind} step: model and transistor reference edges differ by "
                         f"{np.abs(times - tran_times).max() * 1e12:.1f} ps")
    step = size if kind == "phase" else float(tran_errors[np.argmax(np.abs(tran_errors))])
    try:
        error = model.trajectory_error(times, errors, tran_errors, step)
    except ValueError as reason:
        say(f"{kind} step: no agreement figure: {reason}")
        error = None
    return times, errors, error


# Lock plot

def plot(path, corner, decks):
    """Phase error, vctrl and vreg of each step deck, side by side.

    decks holds (title, wave, times, errors, model run) for each deck, the model run as
    (start, offset, times, errors).
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(decks), figsize=(4.8 * len(decks), 4.8), sharex="col", squeeze=False)
    for column, (title, wave, times, errors, (start, offset, model_times, model_errors)) in enumerate(decks):
        top, bottom = axes[0][column], axes[1][column]
        top.plot(times * 1e9, errors * 1e12, ".", markersize=3, label="transistor")
        top.plot((start + model_times) * 1e9, (model_errors + offset) * 1e12, "-", linewidth=0.8,
                 color="tab:orange", label="model")
        top.axhline(0, color="gray", linewidth=0.5)
        top.set_ylabel("phase error (ps)")
        top.set_title(f"riolock loop, {corner}, N = {LOCK_N}: {title}", fontsize=9)
        top.legend(fontsize=8)
        bottom.plot(wave["time"] * 1e9, wave["v(xtop.vctrl)"] * 1e3, label="vctrl", linewidth=0.6)
        bottom.plot(wave["time"] * 1e9, wave["v(xtop.vreg)"] * 1e3, label="vreg", linewidth=0.6)
        bottom.set_xlabel("time (ns)")
        bottom.set_ylabel("mV")
        bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def cycle_average(wave, name, start, stop):
    return measure.average(wave["time"], wave[name], start, stop)


def phase_track(setup, wave, rises):
    """Reference edges at the PFD, phase error at each, output edges and the path delay."""
    half = setup.vdd / 2
    ref = measure.edges(wave["time"], wave["v(xtop.ref)"], half)
    div = measure.edges(wave["time"], wave["v(clk_div)"], half)
    out = measure.edges(wave["time"], wave["v(xtop.clk_vco)"], half)
    ref, delay = match_edges(rises, ref)
    times, errors = measure.phase_errors(ref, div)
    return ref, times, errors, out, delay


# Whole bench

def lock(setup, plot_paths):
    band = search(setup)
    params, block_figures = model_params(setup, band)
    start_vctrl, sv = preset(params)
    tau = slowest_tau(params, MODEL_BAND, start_vctrl)
    # The loop starts from the settled open-loop state, so the first segment only has to show
    # two windows of settled error before the step. One is too short at ff, where the open-loop
    # deck runs at a finer step than the loop deck.
    counts = {"start": START_CYCLES,
              "phase": planned_cycles(params, MODEL_BAND, "phase", PHASE_STEP, tau),
              "freq": planned_cycles(params, MODEL_BAND, "freq", FREQ_STEP, tau)}
    say(f"slowest closed-loop pole {tau * 1e9:.1f} ns (model); segments of "
        + ", ".join(f"{count} cycles" for count in counts.values()))
    vctrl, state, next_edge, open_figures = lock_open_loop(setup, band, start_vctrl, sv)
    monitor_power, monitor_current = monitor_point(setup, vctrl)

    # Reference edges of each deck: settled lock, then its own step
    offset = blocks.pfd_offset(block_figures)
    say(f"static phase error {offset * 1e12:.2f} ps from the PFD run, "
        f"{float(model.static_offset(params, vctrl)) * 1e12:.2f} ps in the model")
    first = align(setup, band, state, next_edge - offset - REF_DELAY, offset)
    new_period = TREF / (1 + FREQ_STEP)
    steps = {"phase": (PHASE_STEP, TREF), "freq": (0.0, new_period)}
    plans = {name: reference_edges(first, [(counts["start"], 0.0, TREF), (counts[name], *steps[name])])
             for name in STEPS}
    say(f"transistor loop: two decks at once from the same state, a phase step of "
        f"{PHASE_STEP * 1e12:g} ps and a frequency step of {FREQ_STEP * 100:g} % at edge {counts['start']}, "
        + ", ".join(f"{(plans[name][-1] + TREF / 2) * 1e9:.1f} ns" for name in STEPS))
    waves, deck_steps, loop_cpu = run_loops(
        setup, band, state, [(plans[name], plans[name][-1] + TREF / 2, f"loop_{name}") for name in STEPS])
    waves = dict(zip(STEPS, waves))
    deck_steps = dict(zip(STEPS, deck_steps))

    # Phase error at each reference edge, and the settling of each segment
    tracks, checks = {}, {}
    before = slice(0, counts["start"])
    for attempt in range(1 + STEP_RETRIES):
        for name in STEPS:
            if name in tracks and checks[name]["ok"]:
                continue
            tracks[name] = phase_track(setup, waves[name], plans[name])
            errors = tracks[name][2]
            part = slice(counts["start"], counts["start"] + counts[name])
            for segment, cut in ((f"{name}_start", before), (name, part)):
                check = checks[segment] = settled(errors[cut])
                say(f"{segment} segment: last {WINDOW_CYCLES} errors within {check['spread'] * 1e12:.2f} ps "
                    f"of {check['mean'] * 1e12:.2f} ps, drift {check['drift'] * 1e12:.2f} ps: "
                    + ("settled" if check["ok"] else "NOT settled"))

        # Run a step deck again, longer, where the transistor loop's tail outlasts the model's
        # slowest pole. The start window is not lengthened, since it begins settled in lock.
        again = [name for name in STEPS if not checks[name]["ok"] and checks[f"{name}_start"]["ok"]]
        if not again or attempt == STEP_RETRIES:
            break
        for name in again:
            counts[name] = math.ceil(counts[name] * STEP_STRETCH)
            plans[name] = reference_edges(first, [(counts["start"], 0.0, TREF), (counts[name], *steps[name])])
        say(f"transistor loop: {', '.join(again)} step not settled, run again with "
            + ", ".join(f"{counts[name]} cycles" for name in again))
        rerun, rerun_steps, rerun_cpu = run_loops(
            setup, band, state, [(plans[name], plans[name][-1] + TREF / 2, f"loop_{name}") for name in again])
        waves.update(zip(again, rerun))
        deck_steps.update(zip(again, rerun_steps))
        loop_cpu += rerun_cpu
    after = slice(counts["start"], counts["start"] + counts["phase"])

    # Step responses against the model, each less the static error that its own segment settles
    # to, with the model's own remainder over the same last cycles. The start window is 16
    # cycles, under five time constants at every corner, and at ff it still carried 1 ps of the
    # start's tail, which the frequency step's tail then crossed. A step of phase or of 0.5 % in
    # frequency returns the loop to the same static error.
    figures = {}
    model_runs = {}
    for name in STEPS:
        ref, _, errors, _, _ = tracks[name]
        part = slice(counts["start"], counts["start"] + counts[name])
        last = ref[part.start - 1]
        _, model_alone, _ = model_step(params, MODEL_BAND, name, SIZES[name], counts[name])
        static = checks[name]["mean"] - float(np.mean(model_alone[-WINDOW_CYCLES:]))
        model_times, model_errors, error = model_step(params, MODEL_BAND, name, SIZES[name],
                                                      counts[name], ref[part] - last, errors[part] - static)
        model_runs[name] = (last, static, model_times, model_errors)
        figures[f"{name}_step_err_pct"] = error
        settle = settling_time(ref[part], errors[part], checks[name]["mean"])
        figures[f"{name}_settle_ns"] = None if settle is None else (settle - last) * 1e9

    # Lock figures over the last cycles of the frequency deck, which has settled at 402 MHz
    ref, _, errors, out, _ = tracks["freq"]
    window = slice(counts["start"] + counts["freq"] - WINDOW_CYCLES, counts["start"] + counts["freq"])
    phase = float(np.mean(np.abs(errors[window])))
    frequency = measure.frequency(out, ref[window][0], ref[window][-1])
    ppm = measure.freq_error_ppm(frequency, LOCK_N / new_period)
    final_vctrl = cycle_average(waves["freq"], "v(xtop.vctrl)", ref[window][0], ref[window][-1])

    # Power over the last cycles before the phase step
    wave = waves["phase"]
    ref, _, errors, _, delay = tracks["phase"]
    before_step = slice(counts["start"] - WINDOW_CYCLES, counts["start"])
    loop_power = measure.supply_power(wave["time"], wave["v(vdd)"], wave["i(vdd)"],
                                      ref[before_step][0], ref[before_step][-1])
    power = loop_power + open_figures["buffer_power"] + monitor_power

    # vctrl over the first cycle of the run and the first after the phase step
    start_shift = cycle_average(wave, "v(xtop.vctrl)", ref[0], ref[1]) - vctrl
    settled_vctrl = cycle_average(wave, "v(xtop.vctrl)", ref[before_step][0], ref[before_step][-1])
    step_shift = cycle_average(wave, "v(xtop.vctrl)", ref[after.start], ref[after.start + 1]) - settled_vctrl

    titles = {"phase": f"{PHASE_STEP * 1e12:g} ps phase step", "freq": f"{FREQ_STEP * 100:g} % frequency step"}
    decks = [(titles[name], waves[name], *tracks[name][1:3], model_runs[name]) for name in STEPS]
    for path in plot_paths:
        plot(path, setup.corner, decks)

    say(f"run: transistor loop decks at {setup.corner}, "
        + ", ".join(f"{name} at {deck_steps[name] * 1e12:g} ps" for name in STEPS)
        + f", band {band}, N = {LOCK_N}; model step responses beside them")
    print(f"lock_band = {band}")
    print(f"preset_vctrl_v = {start_vctrl:.4f}")
    print(f"start_vctrl_v = {vctrl:.5f}")
    print(f"ring_sv_per_v = {sv:.3f}")
    print(f"open_loop_drift_ppm = {open_figures['vco_drift_ppm']:.0f}")
    print(f"tau_ns = {tau * 1e9:.2f}")
    for name, count in counts.items():
        print(f"{name}_segment_ns = {count * TREF * 1e9:.1f}")
    print(f"ref_delay_ps = {delay * 1e12:.1f}")
    print(f"static_phase_ps = {checks['phase_start']['mean'] * 1e12:.2f}")
    print(f"start_spread_ps = {np.abs(errors[before] - checks['phase_start']['mean']).max() * 1e12:.2f}")
    print(f"start_vctrl_shift_mv = {start_shift * 1e3:.3f}")
    print(f"step_vctrl_shift_mv = {step_shift * 1e3:.3f}")
    for name in STEPS:
        if figures[f"{name}_settle_ns"] is not None:
            print(f"{name}_settle_ns = {figures[f'{name}_settle_ns']:.1f}")
        if figures[f"{name}_step_err_pct"] is not None:
            print(f"{name}_step_err_pct = {figures[f'{name}_step_err_pct']:.2f}")
    print(f"final_vctrl_v = {final_vctrl:.5f}")
    print(f"phase_error_ps = {phase * 1e12:.2f}")
    print(f"freq_error_ppm = {abs(ppm):.1f}")
    print(f"loop_power_mw = {loop_power * 1e3:.3f}")
    print(f"buffer_power_mw = {open_figures['buffer_power'] * 1e3:.3f}")
    print(f"monitor_power_mw = {monitor_power * 1e3:.4f}")
    print(f"monitor_input_na = {monitor_current * 1e9:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"loop_cpu_s = {loop_cpu:.0f}")

    failed = [name for name, check in checks.items() if not check["ok"]]
    failed += [f"{name} agreement" for name in STEPS if figures[f"{name}_step_err_pct"] is None]
    if failed:
        print(f"loop: error: not settled or not compared: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


# Step-size comparison

def stretch(setup, length_ns):
    """Settled start, a phase step after two cycles, and a short stretch of the loop."""
    band = search(setup)
    start_vctrl, sv = preset(model_params(setup, band)[0])
    vctrl, state, next_edge, _ = settle_open_loop(setup, band, start_vctrl, sv)
    first = next_edge - REF_DELAY
    cycles = int(length_ns * 1e-9 / TREF)
    rises = reference_edges(first, [(2, 0.0, TREF), (cycles, PHASE_STEP, TREF)])
    name = f"stretch_{setup.step * 1e12:g}ps"
    wave, cpu = run_loop(setup, band, state, rises, rises[-1] + TREF / 2, name)

    half = setup.vdd / 2
    ref, _ = match_edges(rises, measure.edges(wave["time"], wave["v(xtop.ref)"], half))
    times, errors = measure.phase_errors(ref, measure.edges(wave["time"], wave["v(clk_div)"], half))
    periods = cycle_periods(ref, measure.edges(wave["time"], wave["v(xtop.clk_vco)"], half))
    vctrl_mean = [cycle_average(wave, "v(xtop.vctrl)", a, b) for a, b in zip(ref[:-1], ref[1:])]
    table = np.column_stack((times[:-1], errors[:-1], periods, vctrl_mean))
    np.savetxt(setup.work / f"{name}.csv", table, delimiter=",",
               header="time_s,phase_error_s,out_period_s,vctrl_v", comments="")
    say(f"wrote {setup.work / (name + '.csv')}")
    print(f"stretch_cpu_s = {cpu:.0f}")
    return 0


def cycle_periods(ref, out):
    """Mean output period within each reference cycle."""
    periods = []
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = out[(out >= start) & (out < stop)]
        if inside.size < 2:
            raise BenchError(f"{inside.size} output edges in the reference cycle at {start:.4g} s")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def compare(paths):
    """Phase and period of each stretch against the first one, cycle by cycle."""
    tables = []
    for path in map(Path, paths):
        if not path.is_file():
            raise BenchError(f"{path}: no such stretch; run it with --stretch first")
        tables.append((path.stem, np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)))
    (_, reference), rest = tables[0], tables[1:]
    if not rest:
        raise BenchError("give the 1 ps stretch and at least one other")
    for name, table in rest:
        count = min(len(table), len(reference))
        if count < 8:
            raise BenchError(f"{count} common cycles between {tables[0][0]} and {name}")
        phase = np.abs(table[:count, 1] - reference[:count, 1]).max()
        period = np.abs(table[:count, 2] / reference[:count, 2] - 1).max()
        print(f"{name}_phase_diff_ps = {phase * 1e12:.3f}")
        print(f"{name}_period_diff_pct = {period * 100:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--plot", help="also write the lock plot here")
    parser.add_argument("--step", type=float, default=STEP_PS, help="maximum step in ps")
    parser.add_argument("--stretch", type=float, help="run only a short stretch of this many ns")
    parser.add_argument("--compare", nargs="+", metavar="CSV",
                        help="compare stretch tables with the first, a 1 ps one")
    parser.add_argument("--folder", help="work folder outside signoff")
    args = parser.parse_args(argv)

    if args.compare:
        try:
            return compare(args.compare)
        except (BenchError, ValueError) as error:
            print(f"loop: error: {error}", file=sys.stderr)
            return 1

    try:
        setup = Setup(args.corner, args.step, args.folder)
    except (BenchError, ValueError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    say(f"corner {setup.corner}, vdd {setup.vdd} V, step {args.step:g} ps, folder {setup.work}")
    start = sim.cpu_seconds()
    try:
        if args.stretch:
            return stretch(setup, args.stretch)
        plots = [setup.work / f"lock_{setup.corner}.png"] + ([args.plot] if args.plot else [])
        status = lock(setup, plots)
    except (BenchError, RuntimeError, ValueError, measure.WaveformError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {sim.cpu_seconds() - start:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
