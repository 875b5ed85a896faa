"""Control monitor offset under mismatch"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from riolock import measure, sim
from riolock.mismatch import SIGMA, with_mismatch

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "vctrl_monitor.spice"
SEEDS = range(1, 21)
COMPARATORS = (("above", "v(vhigh)", True), ("below", "v(vlow)", False))


def deck():
    return """* control monitor trip points
.include header.spice
.include cells.spice
.option method=trap

* monitor on vdd, ladder and loads on vdd_aux
vdd vdd 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
rlow_bottom vlow 0 {32k * r_scale}
rlow_high vhigh vlow {16k * r_scale}
rhigh_top vdd_aux vhigh {22k * r_scale}
vctrl vctrl 0 0.4
xmonitor vctrl vlow vhigh vdd below above vdd 0 vctrl_monitor
xbelow_load 0 vdd_aux below below_b INVx2_ASAP7_75t_L
xabove_load 0 vdd_aux above above_b INVx2_ASAP7_75t_L

.control
set wr_singlescale
set numdgt=15
set wr_vecnames
dc vctrl 0.25 0.55 0.25m
wrdata monitor_up.txt v(vctrl) v(vlow) v(vhigh) v(above) v(below) v(vdd)
dc vctrl 0.55 0.25 -0.25m
wrdata monitor_down.txt v(vctrl) v(vlow) v(vhigh) v(above) v(below) v(vdd)
.endc
.end
"""


def _show(value):
    return "no trip in the sweep" if value is None else f"{value:+.2f} mV"


def _trip(wave, name, level, rising):
    """vctrl at which the output crosses half the supply, or None."""
    sweep, output = wave["v(vctrl)"], wave[name]
    order = np.argsort(sweep)
    crossings = measure.edges(sweep[order], output[order], level, rising=rising)
    return float(crossings[0]) if crossings.size else None


def _sweep(path):
    """Columns of a DC sweep written by wrdata, by name."""
    try:
        lines = path.read_text().splitlines()
        names = lines[0].split()
        table = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise RuntimeError(f"{path}: no sweep table ({error})") from error
    if table.shape[1] != len(names) or table.shape[0] < 10 or not np.isfinite(table).all():
        raise RuntimeError(f"{path}: the sweep table is short or garbled")
    return dict(zip(names, table.T))


def trip_offsets(folder):
    """Offset and hysteresis of each comparator, in mV, from the sweeps up and down.

    The offset is the mean of the two trip points less the threshold. The hysteresis is the
    trip on the way up less the trip on the way down, positive when a comparator holds its
    state.
    """
    result = {}
    waves = [_sweep(folder / f"monitor_{way}.txt") for way in ("up", "down")]
    half = waves[0]["v(vdd)"][0] / 2
    for name, threshold, rising in COMPARATORS:
        up, down = (_trip(wave, f"v({name})", half, rising) for wave in waves)
        level = float(np.mean(waves[0][threshold]))
        if up is None or down is None:
            result[f"{name}_mv"] = result[f"{name}_hysteresis_mv"] = None
            continue
        result[f"{name}_mv"] = ((up + down) / 2 - level) * 1e3
        result[f"{name}_hysteresis_mv"] = (up - down) * 1e3
    return result


def offsets(corner, seeds=SEEDS, sigma=SIGMA, netlist=NETLIST, folder=None):
    """Trip offsets of each comparator at each seed; a seed whose run fails maps to None."""
    folder = Path(folder or ROOT / "build" / "monitor_offset" / corner)
    text = Path(netlist).read_text()
    rows = {}
    for seed in seeds:
        cells = with_mismatch(text, seed, sigma) + sim.kit_cells()
        sim.prepare(folder, sim.header(corner), cells)
        (folder / "monitor.sp").write_text(deck())
        try:
            sim.run_ngspice("monitor.sp", folder)
            values = trip_offsets(folder)
        except RuntimeError as error:
            rows[seed] = None
            print(f"monitor: seed {seed}: run failed: {error}", flush=True)
            continue
        rows[seed] = values
        print(f"monitor: seed {seed}: above {_show(values['above_mv'])}, "
              f"below {_show(values['below_mv'])}", flush=True)
    return rows


def summary(rows):
    """Figures over the seeds, as (name, value) pairs."""
    figures = [("seeds_failed", sum(values is None for values in rows.values()))]
    done = [values for values in rows.values() if values is not None]
    for name, _, _ in COMPARATORS:
        tripped = np.array([values[f"{name}_mv"] for values in done
                            if values[f"{name}_mv"] is not None])
        figures.append((f"{name}_seeds_without_trip", len(done) - tripped.size))
        if tripped.size >= 2:
            hysteresis = np.array([values[f"{name}_hysteresis_mv"] for values in done
                                   if values[f"{name}_hysteresis_mv"] is not None])
            figures += [(f"{name}_offset_sigma_mv", tripped.std(ddof=1)),
                        (f"{name}_offset_mean_mv", tripped.mean()),
                        (f"{name}_offset_worst_mv", np.abs(tripped).max()),
                        (f"{name}_hysteresis_worst_mv", np.abs(hysteresis).max())]
    return figures


def seed_range(text):
    """Seeds from 'first-last' or a single number."""
    first, _, last = text.partition("-")
    seeds = range(int(first), int(last or first) + 1)
    if not seeds:
        raise argparse.ArgumentTypeError(f"empty seed range '{text}'")
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=seed_range, default=SEEDS, help="first-last")
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        rows = offsets(args.corner, args.seeds, netlist=args.netlist)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"monitor: {args.corner}, seeds {args.seeds.start} to {args.seeds.stop - 1} "
          f"at {SIGMA * 1e3:.0f} mV sigma on every device")
    figures = summary(rows)
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    print(f"cpu_s = {cpu:.0f}")
    return 1 if figures[0][1] else 0


if __name__ == "__main__":
    sys.exit(main())
