"""Mismatch rows over the dies of several bench runs"""

import argparse
import json
import re
import sys
from pathlib import Path

from riolock import bench_mismatch


class PopulationError(RuntimeError):
    """A bench folder that holds no usable figures."""


def say(text):
    print(f"population: {text}", flush=True)


def folder_results(folder):
    """Figures by seed from the workers' results of one mismatch bench folder, and the seeds
    that failed there."""
    folder = Path(folder)
    files = sorted(folder.glob("worker*/results.json"))
    if not files:
        raise PopulationError(f"{folder}: no worker results (worker*/results.json)")
    results, failed = {}, {}
    for path in files:
        try:
            found = json.loads(path.read_text())
            seeds = {int(seed): figures for seed, figures in found["results"].items()}
            failures = [str(text) for text in found["failed"]]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise PopulationError(f"{path}: unreadable ({error})") from None
        for text in failures:
            match = re.match(r"seed (\d+):", text)
            if not match:
                raise PopulationError(f"{path}: a failure names no seed: {text}")
            failed[int(match.group(1))] = text
        twice = sorted(set(seeds) & set(results))
        if twice:
            raise PopulationError(f"{path}: seed {', '.join(map(str, twice))} given twice")
        results.update(seeds)
    return results, failed


def combine(folders):
    """Figures by seed over every folder. A seed may have figures in one folder only, and a seed
    that failed in one folder must have figures in another, run again."""
    results, failed = {}, {}
    for folder in folders:
        found, failures = folder_results(folder)
        twice = sorted(set(found) & set(results))
        if twice:
            raise PopulationError(f"{folder}: seed {', '.join(map(str, twice))} is also in another folder")
        results.update(found)
        failed.update({seed: f"{folder}: {text}" for seed, text in failures.items()})
    open_failures = [text for seed, text in sorted(failed.items()) if seed not in results]
    if open_failures:
        raise PopulationError("failed seeds: " + "; ".join(open_failures))
    for seed in sorted(failed):
        say(f"seed {seed} failed in one run and was run again: {failed[seed]}")
    return results


def report(results):
    """Lines of the worst die, mean, sigma and three-sigma figure of every mismatch row."""
    seeds = sorted(results)
    figures, behind, flagged, spread = bench_mismatch.summary(results, seeds)
    lines = [f"seeds {seeds[0]} to {seeds[-1]}, {len(seeds)} dies"]
    for name, side, figure, form in bench_mismatch.SPREAD:
        found = spread[figure]
        seed, value = behind[name]
        lines.append(f"{name}: worst {value:+{form}} (seed {seed}), mean {found['mean']:+{form}}, "
                     f"sigma {found['sigma']:{form}}, {bench_mismatch.SIDE_WORDS[side]} {found['figure']:{form}}")
    for name, _, words in bench_mismatch.WORST:
        if name in dict((row[0], row) for row in bench_mismatch.SPREAD):
            continue
        seed, value = behind[name]
        lines.append(f"{name}: worst {value:+.2f} (seed {seed}), {words}")
    lines.append("wide flag at the static error plus 10 ps: "
                 + (f"seed {', '.join(map(str, flagged))}" if flagged else "no seed"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch rows over the dies of several bench runs")
    parser.add_argument("folders", nargs="+", help="mismatch bench folders, each with worker*/results.json")
    args = parser.parse_args(argv)
    try:
        lines = report(combine(args.folders))
    except (PopulationError, bench_mismatch.MismatchError) as error:
        print(f"population: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        say(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
