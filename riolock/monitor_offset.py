"""Control monitor offset under mismatch"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from riolock import measure, sim
from riolock.mismatch import SIGMA, with_mismatch

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 21)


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
    lines = path.read_text().splitlines()
    names = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 10 or not np.isfinite(table).all():
        raise RuntimeError(f"{path}: the sweep table is short or garbled")
    return dict(zip(names, table.T))


def trip_offsets(folder):
    """Offset of each comparator: the mean of its two trip points less its threshold."""
    result = {}
    waves = [_sweep(folder / f"monitor_{way}.txt") for way in ("up", "down")]
    half = waves[0]["v(vdd)"][0] / 2
    for name, threshold, rising in (("above", "v(vhigh)", True), ("below", "v(vlow)", False)):
        trips = [_trip(wave, f"v({name})", half, rising) for wave in waves]
        level = float(np.mean(waves[0][threshold]))
        result[f"{name}_mv"] = None if None in trips else (np.mean(trips) - level) * 1e3
    return result


def offsets(corner, seeds=SEEDS, sigma=SIGMA):
    """Offset of each comparator at each seed, in mV."""
    folder = ROOT / "build" / "monitor_offset" / corner
    netlist = (ROOT / "build" / "spice" / "vctrl_monitor.spice").read_text()
    rows = []
    for seed in seeds:
        cells = with_mismatch(netlist, seed, sigma) + sim.kit_cells()
        sim.prepare(folder, sim.header(corner), cells)
        (folder / "monitor.sp").write_text(deck())
        sim.run_ngspice("monitor.sp", folder)
        values = trip_offsets(folder)
        rows.append((seed, values["above_mv"], values["below_mv"]))
        print(f"monitor: seed {seed}: above {_show(values['above_mv'])}, "
              f"below {_show(values['below_mv'])}", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        rows = offsets(args.corner)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"monitor: {args.corner}, {len(rows)} seeds at {SIGMA * 1e3:.0f} mV sigma on every device")
    for column, name in ((1, "above"), (2, "below")):
        tripped = np.array([row[column] for row in rows if row[column] is not None])
        print(f"{name}_seeds_without_trip = {len(rows) - tripped.size}")
        if tripped.size >= 2:
            print(f"{name}_offset_sigma_mv = {tripped.std(ddof=1):.2f}")
            print(f"{name}_offset_mean_mv = {tripped.mean():.2f}")
            print(f"{name}_offset_worst_mv = {np.abs(tripped).max():.2f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
