"""Duty of the nominal die and its error terms"""

import argparse
import sys

import numpy as np

from riolock import measure, sim
from riolock.bench_buffer import (
    BufferError,
    Bench,
    loop_series,
    nominal,
    point_nodes,
    run_chain,
    say,
    search,
    settle_point,
    snapshot,
)

RUN_ON_NS = 10.0
WINDOW_CYCLES = 20


def error_terms(time, out, outb, average_out, average_outb, vdd, cycles=WINDOW_CYCLES):
    """Duty of out over its last whole cycles, split into the terms that set it.

    The loop holds the cycle means of avg_out and avg_outb together less the detector's own
    offset under ripple, so the duty less 50 % is half the sum of that offset (as a share of
    vdd), the complement's skew (its duty and out's less 100 %) and the two means less the duties
    at vdd/2. All figures are in %.
    """
    rising = measure.edges(time, out, vdd / 2)
    if rising.size < cycles + 1:
        raise BufferError(f"out has {rising.size} rising edges, need {cycles + 1}")
    start, stop = float(rising[-cycles - 1]), float(rising[-1])
    duty = measure.duty_cycle(time, out, vdd / 2, start, stop)

    # Complement over its own whole cycles inside the window
    complement_rising = measure.edges(time, outb, vdd / 2)
    complement_rising = complement_rising[(complement_rising >= start) & (complement_rising <= stop)]
    if complement_rising.size < 3:
        raise BufferError(f"outb has {complement_rising.size} rising edges in the window, need 3")
    first, last = float(complement_rising[0]), float(complement_rising[-1])
    complement = measure.duty_cycle(time, outb, vdd / 2, first, last)

    # Means against the duties at vdd/2
    mean = measure.average(time, out, start, stop) / vdd
    complement_mean = measure.average(time, outb, first, last) / vdd
    offset = (measure.average(time, average_out, start, stop) - measure.average(time, average_outb, start, stop)) / vdd
    terms = {"duty": duty * 100, "offset": offset * 50, "skew": (duty + complement - 1) * 50,
             "shape": ((complement_mean - complement) - (mean - duty)) * 50}
    terms["sum"] = 50 + terms["offset"] + terms["skew"] + terms["shape"]
    return terms


def centre(bench, run_on_ns):
    """Nominal die settled as the bench settles a seed, then run on, at each point."""
    vdd = bench.vdd
    points = search(bench)
    state, loop = nominal(bench, points)
    results = []
    for index, point in enumerate(points):
        tag = str(index)

        # Settle on a copy of the loop's record, so that no seed would follow this die
        own = {**loop[tag], "answers": [], "taus": []}
        check, name = settle_point(bench, "nominal", tag, point, point_nodes(state, tag), own, "cells.spice")
        if not check.get("settled"):
            raise BufferError(f"the nominal die at {point['target'] / 1e9:.1f} GHz did not settle")

        # Run on from the settled state and split the duty's error
        entries = [(tag, point["band"], point["vreg"])]
        wave = run_chain(bench, f"run_on_{tag}", entries, snapshot(bench.wave(name)), run_on_ns,
                         "cells.spice", point["target"])
        terms = error_terms(wave["time"], wave[f"out{tag}"], wave[f"xbuf{tag}.outb"],
                            wave[f"xbuf{tag}.avg_out"], wave[f"xbuf{tag}.avg_outb"], vdd)
        terms.update(target=point["target"], read=check["duty"])

        # Take out what the Miller zero's drive still holds on the detector, since the slow pole
        # outlasts the run
        drive = float(loop_series(wave, tag, vdd)["zero"][-WINDOW_CYCLES:].mean())
        terms["drive"] = drive
        terms["rest"] = terms["duty"] - own["zero_gain"] * drive / vdd * 50
        say(f"nominal die at {point['target'] / 1e9:.1f} GHz: bench reading {check['duty']:.3f} %, after "
            f"{run_on_ns:g} ns more {terms['duty']:.3f} % with {drive * 1e3:+.2f} mV on the Miller zero, "
            f"{terms['rest']:.3f} % at rest")
        results.append(terms)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run-on", type=float, default=RUN_ON_NS, help="ns to run on after the reading")
    args = parser.parse_args(argv)

    bench = Bench(args.corner, folder=sim.ROOT / "build" / "duty_centre" / args.corner)
    say(f"corner {bench.corner}, nominal die, {args.run_on:g} ns run on, folder {bench.work}")
    try:
        results = centre(bench, args.run_on)
    except (BufferError, RuntimeError, ValueError, measure.WaveformError) as error:
        print(f"duty_centre: error: {error}", file=sys.stderr)
        return 1
    for terms in results:
        tag = f"{terms['target'] / 1e9:.1f}".replace(".", "g")
        print(f"duty_nominal_read_{tag}_pct = {terms['read']:.3f}")
        print(f"duty_nominal_{tag}_pct = {terms['duty']:.3f}")
        for key in ("offset", "skew", "shape"):
            print(f"duty_nominal_{key}_{tag}_pct = {terms[key]:+.3f}")
        print(f"duty_nominal_rest_{tag}_pct = {terms['rest']:.3f}")
    worst = max(abs(terms["rest"] - 50) for terms in results)
    print(f"duty_nominal_off_centre_pct = {worst:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0 if np.isfinite(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
