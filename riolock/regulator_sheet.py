"""Regulator figures for the datasheet"""

import argparse
import math
import re
import sys

import numpy as np

from riolock import blocks, measure, merge, mismatch, noise, sim
from riolock.bench_mismatch import CELLS

BANDS = (0, 3, 7)
PLOT_BAND = 3
SPAN_NAMES = ("10 %", "50 %", "90 %")

# Band of the output noise, the jitter's integration band
NOISE_BAND = (1e5, 2e8)
NOISE_POINTS = 400
REJECTION_TONES = (1e6, 10e6, 30e6, 100e6)


class SheetError(RuntimeError):
    """A regulator run that failed or could not be read."""


def say(text):
    print(f"regulator: {text}", flush=True)


def integrated_noise(spectrum, band=NOISE_BAND, part=None, points=NOISE_POINTS):
    """Rms noise (V) of a spectrum over a band, integrated on a log grid."""
    low, high = band
    if not 0 < low < high:
        raise SheetError(f"noise band {low:g} to {high:g} Hz is not a band")
    freqs = np.geomspace(low, high, points)
    density = spectrum.at(freqs, part)
    return float(math.sqrt(np.trapezoid(density, freqs)))


def loop_table(cases, band=PLOT_BAND):
    """Rows of frequency, then gain (dB) and phase (deg) of each case's loop, for the plot."""
    freqs = None
    columns = []
    for case in cases:
        these, loop = case.loop
        if freqs is None:
            freqs = these
        elif these.size != freqs.size or not np.allclose(these, freqs):
            raise SheetError(f"{case.name}: loop gain on another frequency grid")
        columns.append(20 * np.log10(np.abs(loop)))
        columns.append(np.degrees(np.unwrap(np.angle(loop))))
    return freqs, columns


def write_loop_table(path, title, names, freqs, columns):
    header = ["frequency"] + [f"{name}_{kind}" for name in names for kind in ("db", "deg")]
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        handle.write(" ".join(header) + "\n")
        for index, freq in enumerate(freqs):
            handle.write(" ".join([f"{freq:.6e}"] + [f"{column[index]:.5f}" for column in columns]) + "\n")


def read_loop_table(path):
    """Title and columns of a loop-gain table written by write_loop_table."""
    lines = [line for line in open(path).read().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise SheetError(f"{path}: no title line and table")
    names = lines[1].split()
    if names[0] != "frequency" or len(names) < 3 or len(names) % 2 != 1:
        raise SheetError(f"{path}: header '{lines[1]}' is not frequency then gain and phase pairs")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[2:]])
    except ValueError as error:
        raise SheetError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SheetError(f"{path}: rows do not match the header's {len(names)} columns")
    return lines[0][2:], {name: rows[:, index] for index, name in enumerate(names)}


# Supply current of the regulator on its own rail

def supply_current(folder, header, netlist, cases, vdd):
    """Current from the regulator's own vdd and into the stand-in, at each case's operating point."""
    space = blocks.Workspace(folder, header, netlist, vdd)
    body = []
    for case in cases:
        body.append(f"alterparam vset={case.vctrl:.5f}\nalterparam vload={case.source:.5f}\n"
                    f"alterparam nload={case.fins:.4f}\nreset\nop\n"
                    f"print -i(vddreg) i(vsload)\ndestroy all")
    deck = """* riolock regulator supply current on a ring stand-in
.include header.spice
.include cells.spice
.param vset=0.40 nload=10 vload=0
vdd vdd 0 {vdd}
vddreg vddreg 0 {vdd}
ven enable 0 {vdd}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 {vset}
xreg vctrl vreg enable ibias_reg vddreg 0 regulator
nload vreg vreg sload 0 nmos_lvt l=20n nfin={nload}
vsload sload 0 {vload}
.option rshunt=1e12
""" + blocks._control("\n".join(body))
    log = space.run("supply", deck)
    supplies = re.findall(r"^\s*-i\(vddreg\)\s*=\s*(\S+)", log, re.M | re.I)
    loads = re.findall(r"^\s*i\(vsload\)\s*=\s*(\S+)", log, re.M | re.I)
    if len(supplies) != len(cases) or len(loads) != len(cases):
        raise SheetError(f"supply: {len(supplies)} supply and {len(loads)} load currents for {len(cases)} cases")
    return [(float(supply), float(load)) for supply, load in zip(supplies, loads)]


# Loop gain of the dies under mismatch

def mismatch_loops(folder, header, netlist, case, vdd, seeds):
    """Loop gain and closed loop at one point for each seed, on the nominal stand-in."""
    nodeset = {name: value for name, value in case.nodes.items() if name.startswith("xreg.")}
    dies = []
    for seed in seeds:
        text = mismatch.with_mismatch(netlist, seed, mismatch.SIGMA, cells=list(CELLS), by_name=True)
        die = blocks.RegulatorCase(f"seed{seed}", case.vctrl, case.source, case.fins, ac=True)
        blocks.regulator(folder / f"seed{seed}", header, text, [die], vdd=vdd, nodeset=nodeset)
        crossover, margin = measure.loop_margin(*die.loop)
        width = measure.bandwidth(*die.closed)
        say(f"seed {seed}: unity gain {crossover / 1e6:.0f} MHz, margin {margin:.1f} deg, "
            f"bandwidth {width / 1e6:.0f} MHz, vreg - vctrl {(die.vreg - die.vctrl) * 1e3:+.1f} mV")
        dies.append((seed, die, crossover, margin, width))
    return dies


def seed_list(text):
    """Seeds from '1-10' or '1,4,7'."""
    if "-" in text:
        first, last = (int(value) for value in text.split("-", 1))
        return list(range(first, last + 1))
    return [int(value) for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=seed_list, default=[], help="mismatch seeds at the plot band's low span end, e.g. 1-10")
    args = parser.parse_args(argv)

    corner, work, header, netlist, vdd = sim.bench_inputs("regulator_sheet", args.corner)
    merged = merge.merge_units(netlist)
    say(f"corner {corner}, vdd {vdd} V, folder {work}; {merged.summary()}")
    start = sim.cpu_seconds()

    try:
        # Span, ring stand-ins and the nine .ac points
        result = blocks.measure_blocks(work, header, merged.text, vdd, say, bands=BANDS)
        low, high = result["span"]
        say(f"control span {low:.4f} to {high:.4f} V (bands {', '.join(map(str, BANDS))})")
        print("band span vctrl_v vreg_v unity_mhz margin_deg bandwidth_mhz dc_gain_db peak_db")
        margins, widths = [], []
        for band in BANDS:
            for index, name in enumerate(SPAN_NAMES):
                case = result["regulator"][(band, index)]
                crossover, margin = measure.loop_margin(*case.loop)
                width = measure.bandwidth(*case.closed)
                gain = 20 * math.log10(abs(case.loop[1][0]))
                closed = np.abs(case.closed[1])
                peak = 20 * math.log10(closed.max() / closed[0])
                margins.append(margin)
                widths.append(width)
                print(f"{band} {name.replace(' ', '')} {case.vctrl:.4f} {case.vreg:.4f} {crossover / 1e6:.1f} "
                      f"{margin:.1f} {width / 1e6:.1f} {gain:.1f} {peak:.2f}")
        print(f"reg_pm_deg_worst = {min(margins):.1f}")
        print(f"reg_bw_mhz_worst = {min(widths) / 1e6:.1f}")

        # Supply rejection of the plot band, vreg over vdd
        for index, name in enumerate(SPAN_NAMES):
            freqs, response = result["regulator"][(PLOT_BAND, index)].supply
            gains = 20 * np.log10(np.abs(np.interp(np.log(REJECTION_TONES), np.log(freqs), np.abs(response))))
            say(f"band {PLOT_BAND} at {name}: vreg/vdd " + ", ".join(
                f"{gain:.1f} dB at {tone / 1e6:g} MHz" for gain, tone in zip(gains, REJECTION_TONES)))
            print(f"rejection_db_{name.split()[0]} = {max(gains):.1f}")

        # Loop gain of the plot band, nominal and under mismatch
        plotted = [result["regulator"][(PLOT_BAND, index)] for index in range(3)]
        names = ["span10", "span50", "span90"]
        if args.seeds:
            dies = mismatch_loops(work / "mismatch", header, netlist, plotted[0], vdd, args.seeds)
            plotted += [die for _, die, _, _, _ in dies]
            names += [f"seed{seed}" for seed, *_ in dies]
            worst_margin = min(dies, key=lambda item: item[3])
            worst_width = min(dies, key=lambda item: item[4])
            print(f"mismatch_pm_deg_worst = {worst_margin[3]:.1f} (seed {worst_margin[0]})")
            print(f"mismatch_bw_mhz_worst = {worst_width[4] / 1e6:.1f} (seed {worst_width[0]})")
        freqs, columns = loop_table(plotted)
        table = work / "loop_gain.txt"
        write_loop_table(table, f"Regulator loop gain at {corner}, band {PLOT_BAND}, 10, 50 and 90 % of the span "
                                f"({', '.join(f'{case.vctrl:.3f}' for case in plotted[:3])} V)"
                                + (f", seeds {args.seeds[0]} to {args.seeds[-1]} at 10 %" if args.seeds else ""),
                         names, freqs, columns)
        say(f"loop gain table written to {table}")

        # Output noise and supply current on the plot band's stand-ins
        spectra = noise.regulator_noise(work / "noise", header, merged.text,
                                        [(case.vctrl, case.source, case.fins) for case in plotted[:3]], vdd=vdd)
        currents = supply_current(work / "supply", header, merged.text, plotted[:3], vdd)
        for name, case, spectrum, (supply, load) in zip(SPAN_NAMES, plotted, spectra, currents):
            own = integrated_noise(spectrum, part="regulator")
            biased = math.sqrt(own ** 2 + integrated_noise(spectrum, part="bias") ** 2)
            at = np.array([1e6, 1e8])
            density = np.sqrt(spectrum.at(at, "regulator") + spectrum.at(at, "bias"))
            say(f"band {PLOT_BAND} at {name} (vctrl {case.vctrl:.4f} V): output noise "
                f"{biased * 1e6:.1f} uV rms over 100 kHz to 200 MHz ({own * 1e6:.1f} uV from the regulator alone), "
                f"{density[0] * 1e9:.1f} and {density[1] * 1e9:.1f} nV/rtHz at 1 and 100 MHz; "
                f"supply {supply * 1e3:.3f} mA, of which the ring's stand-in {load * 1e3:.3f} mA")
            print(f"noise_uv_{name.split()[0]} = {biased * 1e6:.2f}")
            print(f"supply_ma_{name.split()[0]} = {supply * 1e3:.4f}")
            print(f"overhead_ma_{name.split()[0]} = {(supply - load) * 1e3:.4f}")
    except (blocks.BlockError, measure.WaveformError, noise.NoiseError, SheetError, RuntimeError) as error:
        print(f"regulator: error: {error}", file=sys.stderr)
        print(f"cpu_s = {sim.cpu_seconds() - start:.0f}")
        return 1
    print(f"cpu_s = {sim.cpu_seconds() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
