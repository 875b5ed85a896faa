"""Slow-pole check of the buffer bench"""

import argparse
import sys

import numpy as np

from riolock import measure, sim
from riolock.bench_buffer import (
    READ_CYCLES,
    BufferError,
    Bench,
    cycles,
    loop_series,
    nominal,
    read_duty,
    run_chain,
    say,
    search,
    seed_run,
    snapshot,
)

SLOW_TAUS = 5.0


def duty_trend(wave, tag, vdd, every):
    """Duty over READ_CYCLES cycles ending at each multiple of every, and at the run's end."""
    rising = cycles(wave, tag, vdd)
    end = float(wave["time"][-1])
    trend = []
    for stop in list(np.arange(every, end - every / 2, every)) + [end]:
        before = rising[rising <= stop]
        if before.size < READ_CYCLES + 1:
            continue
        trend.append((float(stop), read_duty(wave, tag, vdd, float(before[-(READ_CYCLES + 1)]), float(stop))))
    return trend


def follow_seed(bench, seed, taus):
    """Bench reading of one seed, then the same die run on for taus slow time constants."""
    vdd = bench.vdd
    points = search(bench)
    state, loop = nominal(bench, points)
    if "runaway" in loop:
        raise BufferError("the nominal correction loop runs away; nothing settles")

    # Run the seeds before this one too, since each seed's first move takes their median answer
    for earlier in range(1, seed):
        seed_run(bench, earlier, points, state, loop)
    checks, names, _ = seed_run(bench, seed, points, state, loop)
    cells = f"cells_seed{seed}.spice"
    results = []
    for tag, point in zip(sorted(checks), points):
        check = checks[tag]
        if "slow" not in check:
            raise BufferError(f"seed {seed} point {tag}: the bench gave no settled reading")
        tau = loop[tag]["tau_slow"]
        length = taus * tau
        name = f"seed{seed}_{tag}_long"
        say(f"seed {seed} at {point['target'] / 1e9:.1f} GHz: bench duty {check['duty']:.3f} % ({names[tag]}), "
            f"slow pole owes {check['slow']:.3f} % by the bench's estimate; running on for {length * 1e9:.1f} ns")
        wave = run_chain(bench, name, [(tag, point["band"], check["vreg"])], snapshot(bench.wave(names[tag])),
                         length * 1e9, cells, point["target"])
        trend = duty_trend(wave, tag, vdd, tau)
        for stop, duty in trend:
            say(f"  {stop * 1e9:6.2f} ns: duty {duty:.3f} % ({duty - check['duty']:+.3f} % from the bench's reading)")
        series = loop_series(wave, tag, vdd)
        final = trend[-1][1]
        results.append({"target": point["target"], "bench": check["duty"], "final": final,
                        "owed": final - check["duty"], "estimate": check["slow"],
                        "zero_end": float(series["zero"][-READ_CYCLES:].mean()), "tau": tau, "length": length})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--taus", type=float, default=SLOW_TAUS, help="slow time constants to run on")
    args = parser.parse_args(argv)

    bench = Bench(args.corner, folder=sim.ROOT / "build" / "buffer_settling" / f"{args.corner}_seed{args.seed}")
    say(f"corner {bench.corner}, seed {args.seed}, {args.taus:g} slow time constants, folder {bench.work}")
    try:
        results = follow_seed(bench, args.seed, args.taus)
    except (BufferError, RuntimeError, ValueError, measure.WaveformError) as error:
        print(f"buffer_settling: error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result['target'] / 1e9:.1f} GHz: bench {result['bench']:.3f} %, after {result['length'] * 1e9:.1f} ns "
              f"({result['length'] / result['tau']:.1f} slow poles of {result['tau'] * 1e9:.2f} ns) "
              f"{result['final']:.3f} %, owed {result['owed']:+.3f} % against the bench's estimate of "
              f"{result['estimate']:.3f} %; Miller zero's drive at the end {result['zero_end'] * 1e3:+.2f} mV")
    worst = max(abs(result["owed"]) for result in results)
    print(f"slow_owed_pct = {worst:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
