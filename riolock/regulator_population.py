"""Regulator figures over dies"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from riolock import blocks, measure, mismatch, sim, workers
from riolock.merge import merge_units

BAND = 0
SIGMA = 0.015
CELLS = ("bias", "regulator")
FIGURES = ("reg_pm_deg", "reg_bw_mhz", "supply_sens_pct")

# Device groups of the split, as (cell, instance-name pattern)
GROUPS = {
    "pair": ("regulator", r"nin[ab]"),
    "load": ("regulator", r"nld"),
    "n1_diode": ("regulator", r"ndiode"),
    "stage2": ("regulator", r"nstage2"),
    "pass": ("regulator", r"n(mirror|pass)"),
    "tail": ("regulator", r"n(ref|tail|bleed)"),
    "bias": ("bias", r"n"),
}


class PopulationError(RuntimeError):
    """A run or reading that fails the population."""


def say(text):
    print(f"population: {text}", flush=True)


def in_group(cell, name, group):
    want_cell, pattern = GROUPS[group]
    return cell == want_cell and re.match(pattern, name, re.I) is not None


def die_netlist(netlist, seed, group=None):
    """Netlist of one die, or of one die's shifts on one device group alone."""
    text = mismatch.with_mismatch(netlist, seed, SIGMA, cells=list(CELLS), by_name=True)
    if group is None:
        return text
    if group not in GROUPS:
        raise PopulationError(f"unknown group '{group}' (have {', '.join(GROUPS)})")
    out, inside = [], None
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1:
            inside = fields[1]
        elif head == ".ends":
            inside = None
        elif "delvtrand=" in line and not in_group(inside, fields[0], group):
            line = re.sub(r"\s+delvtrand=\S+", "", line)
        out.append(line)
    return "\n".join(out) + "\n"


def nominal(work, header, netlist, vdd, shares):
    """Points, ring rows with Sv and Svdd, stand-ins and the regulator's start of the nominal die."""
    merged = merge_units(netlist).text
    args = (work / "nominal", header, merged)
    sweep = blocks.pump_sweep(*args, vdd=vdd)
    low, high = blocks.pump_span(sweep)
    points = [low + share * (high - low) for share in shares]
    runs = [blocks.RingRun(BAND, point, supply=True) for point in points]
    blocks.ring_runs(*args, runs, "ring", vdd=vdd)
    tuning = blocks.Tuning(vdd)
    for run in runs:
        tuning.add(run)
    rows = [tuning.row(BAND, point) for point in points]
    fits = blocks.standins(*args, [(row["vreg"], row["current"], row["conductance"]) for row in rows], vdd=vdd)
    cases = [blocks.RegulatorCase(f"reg{index}", point, *fit, ac=True) for index, (point, fit) in enumerate(zip(points, fits))]
    blocks.regulator(work / "nominal" / "regulator", header, merged, cases, vdd=vdd)
    nodeset = {name: value for name, value in cases[0].nodes.items() if name.startswith("xreg.")}
    for share, point, row in zip(shares, points, rows):
        say(f"nominal: band {BAND} at {share * 100:.0f} % ({point:.4f} V): Sv {row['sv']:.3f} /V, "
            f"Svdd {row['svdd']:.4f} /V, ring {row['current'] * 1e6:.1f} uA")
    return {"points": points, "rows": rows, "fits": fits, "nodeset": nodeset,
            "nominal": [figures(case, row, vdd) for case, row in zip(cases, rows)]}


def figures(case, row, vdd):
    """Margin, bandwidth and supply row of one regulator case."""
    margin = measure.loop_margin(*case.loop)[1]
    width = measure.bandwidth(*case.closed) / 1e6
    supply = blocks.worst_supply([(case.name, row["sv"], row["svdd"], *case.supply)], vdd)[0]
    values = {"reg_pm_deg": margin, "reg_bw_mhz": width, "supply_sens_pct": supply}
    for key, value in values.items():
        if not math.isfinite(value):
            raise PopulationError(f"{case.name}: {key} is {value}")
    values["tracking_mv"] = (case.vreg - case.vctrl) * 1e3
    return values


def measure_die(folder, header, netlist, vdd, base, seed, group=None):
    text = die_netlist(netlist, seed, group)
    cases = [blocks.RegulatorCase(f"reg{index}", point, *fit, ac=True)
             for index, (point, fit) in enumerate(zip(base["points"], base["fits"]))]
    blocks.regulator(folder, header, text, cases, vdd=vdd, nodeset=base["nodeset"])
    return [figures(case, row, vdd) for case, row in zip(cases, base["rows"])]


def summary(values):
    """Mean, sigma, mean less and plus three sigma of a list of figures."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.isfinite(values).all():
        raise PopulationError(f"cannot summarise {values.size} figures")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "min": float(values.min()), "max": float(values.max())}


def report(results, shares):
    lines = []
    for index, share in enumerate(shares):
        for key in FIGURES:
            stats = summary([dies[index][key] for dies in results.values()])
            lines.append(f"{share * 100:.0f} % {key}: mean {stats['mean']:.4g}, sigma {stats['sigma']:.3g} "
                         f"({stats['sigma'] / abs(stats['mean']) * 100:.1f} %), mean-3s {stats['low']:.4g}, "
                         f"mean+3s {stats['high']:.4g}, range {stats['min']:.4g} to {stats['max']:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="regulator margin, bandwidth and supply row over dies")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="corner parameter override, as for a crossing")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 31)))
    parser.add_argument("--shares", type=float, nargs="+", default=[0.1, 0.9])
    parser.add_argument("--groups", nargs="+", choices=sorted(GROUPS),
                        help="split: each die's shifts on one of these device groups at a time")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", type=Path, required=True)
    args = parser.parse_args(argv)

    overrides = {}
    for item in args.at:
        name, _, value = item.partition("=")
        if not value:
            parser.error(f"--at {item}: expected NAME=VALUE")
        overrides[name] = float(value)
    header = sim.header(args.corner, overrides)
    vdd = blocks.header_vdd(header)
    netlist = "\n".join(path.read_text() for path in sorted((sim.ROOT / "build" / "spice").glob("*.spice")))
    work = args.folder
    say(f"corner {args.corner} {overrides or ''}, vdd {vdd} V, seeds {args.seeds[0]} to {args.seeds[-1]}, "
        f"groups {', '.join(args.groups) if args.groups else 'all'}")

    base = nominal(work, header, netlist, vdd, args.shares)
    for share, values in zip(args.shares, base["nominal"]):
        say(f"nominal at {share * 100:.0f} %: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items()))

    groups = args.groups or [None]

    def task(folder, seeds):
        results, failed = {}, []
        for seed in seeds:
            try:
                results[seed] = {}
                for group in groups:
                    name = group or "all"
                    values = measure_die(folder / f"seed{seed}_{name}", header, netlist, vdd, base, seed, group)
                    results[seed][name] = values
                    say(f"seed {seed}, {name}: " + "; ".join(
                        ", ".join(f"{k} {v:.4g}" for k, v in point.items()) for point in values))
            except (RuntimeError, blocks.BlockError) as error:
                say(f"seed {seed} failed: {error}")
                failed.append(seed)
        return results, failed

    results = workers.run(work, args.seeds, min(args.workers, len(args.seeds)), task, say)
    (work / "population.json").write_text(json.dumps({"nominal": base["nominal"], "dies": results}, indent=1))
    for group in groups:
        name = group or "all"
        if len(results) > 1:
            say(f"{name}:")
            for line in report({seed: values[name] for seed, values in results.items()}, args.shares):
                say(line)
    say(f"cpu: {sim.cpu_seconds():.0f} s, ngspice runs included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
