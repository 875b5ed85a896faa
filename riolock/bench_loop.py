"""Closed-loop transistor bench"""

import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from riolock import measure, sim

ROOT = Path(__file__).resolve().parent.parent
FREF = 400e6
TREF = 1 / FREF
LOCK_N = 8
PHASE_STEP = 200e-12

# run lengths, counted in reference cycles at a 1 ps maximum step
TUNE_NS = 5.0
PRE_NS = 3.5
LOOP_CYCLES = 40
WINDOW_CYCLES = 8

SIGNALS = ["v(xtop.ref)", "v(clk_div)", "v(xtop.vctrl)", "v(xtop.vreg)", "v(clk_out)", "i(vdd)", "v(vdd)"]


def say(text):
    print(f"loop: {text}", flush=True)


class Setup:
    """Where the run works and what it simulates."""

    def __init__(self, corner=None):
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        table = sim.corners()
        self.vdd = float(os.environ.get("SIGNOFF_VDD", table[self.corner]["vdd"]))
        if os.environ.get("SIGNOFF_DIR"):
            self.work = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.work = ROOT / "build" / "loop" / self.corner
            header = sim.header(self.corner)
            cells = "\n".join(p.read_text() for p in sorted((ROOT / "build" / "spice").glob("*.spice")))
        above = "\n".join((ROOT / "spice" / name).read_text() for name in ("divider.sp", "riolock.sp"))
        sim.prepare(self.work, header, "\n".join([cells, above, sim.kit_cells()]))
        self.vmid = self.vdd * 4 / 7

    def logic(self, band, swallow, hold=0):
        """Static logic levels: the sequencer holds them during the run."""
        levels = {"enable": 1, "hold": hold, "swallow0": swallow & 1, "swallow1": swallow >> 1 & 1}
        levels.update({f"band{bit}": band >> bit & 1 for bit in range(3)})
        return "\n".join(f"v{name} {name} 0 {self.vdd * value:.4f}" for name, value in levels.items())


def tune_deck(setup, band, points):
    """Regulated ring and shifter with vctrl from a source; 5 fF stands for the divider and buffer."""
    runs = "\n".join(
        f"alterparam vc={vc:.4f}\nreset\nrun\nwrdata tune_{band}_{index}.txt v(clk_vco)"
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
.option method=trap rshunt=1e9
.save v(clk_vco)
.tran 1p {TUNE_NS}n 0 1p
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def tune_run(setup, band, points):
    """Frequency at each vctrl point, over the last 60 % of the run."""
    deck = setup.work / f"tune_{band}.sp"
    deck.write_text(tune_deck(setup, band, points))
    sim.run_ngspice(deck.name, setup.work)
    curve = {}
    for index, vc in enumerate(points):
        wave = measure.read_wrdata(setup.work / f"tune_{band}_{index}.txt", ["v(clk_vco)"])
        rising = measure.edges(wave["time"], wave["v(clk_vco)"], setup.vdd / 2)
        try:
            curve[vc] = measure.frequency(rising, TUNE_NS * 0.4e-9, TUNE_NS * 1e-9)
        except measure.WaveformError:
            curve[vc] = None
    return curve


def tune(setup):
    """Binary band search at vmid, as the sequencer does, then a fit of the chosen band."""
    target = LOCK_N * FREF
    found = {}

    def at_vmid(band):
        if band not in found:
            found[band] = tune_run(setup, band, [setup.vmid])[setup.vmid] or 0.0
            say(f"band {band} at vmid {setup.vmid:.3f} V: {found[band] / 1e9:.3f} GHz")
        return found[band]

    low, high = 0, 7
    while low < high:
        middle = (low + high) // 2
        if at_vmid(middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [b for b in (low - 1, low) if 0 <= b <= 7 and at_vmid(b) > 0]
    if not candidates:
        raise RuntimeError("no band oscillates at vmid")
    band = min(candidates, key=lambda b: abs(math.log(found[b] / target)))

    points = [setup.vmid - 0.03, setup.vmid + 0.03]
    curve = {v: f for v, f in tune_run(setup, band, points).items() if f}
    curve[setup.vmid] = found[band]
    volts = np.array(sorted(curve))
    logf = np.log([curve[v] for v in volts])
    slope, offset = np.polyfit(volts, logf, 1)
    vctrl = (math.log(target) - offset) / slope
    say(f"band {band}: Sv {slope:.2f} /V, {target / 1e9:.1f} GHz at vctrl {vctrl:.4f} V")
    return band, vctrl, slope


def loop_deck(setup, band, vctrl, ref_delay, stop_ns, name):
    """Whole transistor loop, preset band and vctrl, reference from a kit inverter."""
    high = TREF / 2 - 20e-12
    return f"""* riolock closed loop on transistors
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vdrive vdrive 0 {{vdd}}
{setup.logic(band, LOCK_N - 6)}
* three inversions to the PFD, so the source falls where the reference edge must rise
vsource ref_src 0 pulse({{vdd}} 0 {ref_delay:.4e} 20p 20p {high:.4e} {TREF:.4e})
xdrive 0 vdrive ref_src ref_in INVx2_ASAP7_75t_L
xtop ref_in enable hold band0 band1 band2 swallow0 swallow1 clk_out clk_div wide below above vdd 0 riolock
cload clk_out 0 20f
* operating point with vctrl preset and one ring node held, so that the ring starts at once
* The PFD's dynamic nodes have no DC value, so both flip-flops are held reset; otherwise a
* stray reset can swallow the first divider edge.
.ic v(xtop.vctrl)={vctrl:.4f} v(xtop.xfilter.vzero)={vctrl:.4f} v(xtop.xring.n1)=0
+ v(xtop.xpfd.q_b_up)={setup.vdd} v(xtop.xpfd.q_b_dn)={setup.vdd}
.option method=trap rshunt=1e9
.save {" ".join(SIGNALS)}
.tran 1p {stop_ns:.3f}n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(SIGNALS)}
.endc
.end
"""


def first_divider_edge(setup, band, vctrl):
    """Divider edge before any reference edge: the same deck, reference held back."""
    deck = setup.work / "loop_pre.sp"
    deck.write_text(loop_deck(setup, band, vctrl, 1e-6, PRE_NS, "loop_pre"))
    sim.run_ngspice(deck.name, setup.work)
    wave = measure.read_wrdata(setup.work / "loop_pre.txt", ["v(clk_div)"])
    div = measure.edges(wave["time"], wave["v(clk_div)"], setup.vdd / 2)

    # skip edges of the start-up, before the ring and divider run
    div = div[div > 0.5e-9]
    if len(div) == 0:
        raise RuntimeError(f"divider gave no edge between 0.5 and {PRE_NS} ns")
    return div[0]


def plot(wave, times, errors, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(times * 1e9, errors * 1e12, ".", markersize=3)
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"riolock transistor loop, {corner}, N = {LOCK_N}")
    bottom.plot(wave["time"] * 1e9, wave["v(xtop.vctrl)"] * 1e3, label="vctrl")
    bottom.plot(wave["time"] * 1e9, wave["v(xtop.vreg)"] * 1e3, label="vreg", linewidth=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("mV")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--plot", help="also write the lock plot here")
    args = parser.parse_args(argv)

    setup = Setup(args.corner)
    say(f"corner {setup.corner}, vdd {setup.vdd} V, folder {setup.work}")
    try:
        band, vctrl, sv = tune(setup)
        first = first_divider_edge(setup, band, vctrl)

        # reference edge lags the first divider edge by the phase step
        ref_delay = first + PHASE_STEP - 25e-12
        stop_ns = (ref_delay + LOOP_CYCLES * TREF) * 1e9
        deck = setup.work / "loop.sp"
        deck.write_text(loop_deck(setup, band, vctrl, ref_delay, stop_ns, "loop"))
        say(f"transistor loop: {stop_ns:.1f} ns, reference from {ref_delay * 1e9:.3f} ns")
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        clock = time.time()
        sim.run_ngspice(deck.name, setup.work)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
        say(f"transistor loop took {cpu:.0f} s of CPU ({time.time() - clock:.0f} s wall)")

        wave = measure.read_wrdata(setup.work / "loop.txt", SIGNALS)
        half = setup.vdd / 2
        ref = measure.edges(wave["time"], wave["v(xtop.ref)"], half)
        div = measure.edges(wave["time"], wave["v(clk_div)"], half)
        out = measure.edges(wave["time"], wave["v(clk_out)"], half)
        times, errors = measure.phase_errors(ref, div)
        stop = wave["time"][-1]
        start_window = stop - WINDOW_CYCLES * TREF
        phase = measure.phase_error(ref, div, start_window, stop)
        frequency = measure.frequency(out, start_window, stop)
        ppm = measure.freq_error_ppm(frequency, LOCK_N * FREF)
        power = measure.supply_power(wave["time"], wave["v(vdd)"], wave["i(vdd)"], start_window, stop)
    except (RuntimeError, measure.WaveformError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1

    try:
        settle = measure.settling_time(times, errors, 25e-12)
    except measure.WaveformError:
        settle = None
        say("the phase error is outside 25 ps at the end of the run")

    plot(wave, times, errors, setup.work / "lock.png", setup.corner)
    if args.plot:
        plot(wave, times, errors, args.plot, setup.corner)

    say(f"run: transistor loop at {setup.corner}, band {band}, N = {LOCK_N}, "
        f"{LOOP_CYCLES} reference cycles, figures over the last {WINDOW_CYCLES}")
    print(f"lock_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"ring_sv_per_v = {sv:.3f}")
    print(f"initial_phase_error_ps = {errors[0] * 1e12:.1f}")
    if settle is not None:
        print(f"settling_ns = {(settle - ref_delay) * 1e9:.1f}")
    print(f"final_vctrl_v = {np.mean(wave['v(xtop.vctrl)'][wave['time'] >= start_window]):.4f}")
    print(f"phase_error_ps = {abs(phase) * 1e12:.2f}")
    print(f"freq_error_ppm = {abs(ppm):.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"loop_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
