"""PFD reset delay and wide window"""

import argparse
import sys
from pathlib import Path

import numpy as np

from riolock import blocks, mismatch, sim
from riolock.measure import read_wrdata
from riolock.merge import merge_units

ROOT = Path(__file__).resolve().parent.parent


def window(cases):
    """Width difference at which each side's flag sets, as the mean of the nearest clear and flagged cases."""
    sides = {}
    for name, sign in (("up", 1), ("dn", -1)):
        own = sorted((sign * (case["up"] - case["dn"]), case["wide"] > 0.5) for case in cases if sign * case["lag"] > 0)
        flagged = [diff for diff, wide in own if wide]
        clear = [diff for diff, wide in own if not wide]
        if not flagged or not clear or min(flagged) < max(clear):
            sides[name] = None
        else:
            sides[name] = (max(clear), min(flagged))
    return sides


def detector_netlist(seed=None):
    """Leaf cells with their units merged, the PFD's kept apart under the seed's shifts if one is given.

    The pump's 1538 unit transistors made a deck of nine cases stop at ff with a too small time
    step after four CPU-minutes, and no PFD row depends on them.
    """
    files = sorted((ROOT / "build" / "spice").glob("*.spice"))
    others = merge_units("\n".join(p.read_text() for p in files if p.stem != "pfd")).text
    detector = (ROOT / "build" / "spice" / "pfd.spice").read_text()
    if seed is None:
        detector = merge_units(detector).text
    else:
        detector = mismatch.with_mismatch(detector, seed, 0.015, cells=["pfd"], by_name=True)
    return others + "\n" + detector


def measure(args, seed):
    """One deck of gain lags and flag cases, and its reset delay, rails, gains and windows."""
    netlist = detector_netlist(seed)
    header = sim.header(args.corner, {"c_wire": args.c_wire} if args.c_wire else None)
    folder = ROOT / "build" / "pfd_window" / f"{args.corner}_{args.c_wire or 'stated'}_{seed or 'nominal'}"
    flags = [float(lag) * 1e-12 for lag in args.flags.split(",")]
    flags += [-float(lag) * 1e-12 for lag in (args.flags_dn or args.flags).split(",")]

    # Gain lags and the flag sweep in one deck
    print(f"pfd window: {args.corner}, c_wire {args.c_wire or 'stated'}, seed {seed}, "
          f"{len(flags) + 3} cases", flush=True)
    before = sim.child_cpu()
    cases = blocks.pfd_pump(folder, header, netlist, args.vctrl, flags=flags)
    cpu = sim.child_cpu() - before
    for case in cases:
        print(f"lag {case['lag'] * 1e12:+6.1f} ps: up {case['up'] * 1e12:6.1f}, dn {case['dn'] * 1e12:6.1f}, "
              f"difference {(case['up'] - case['dn']) * 1e12:+6.1f} ps, charge {case['charge'] * 1e15:+.3f} fC, "
              f"wide {case['wide']:.2f}")

    # Reset delay, rails and gain at zero lag
    zero, late, early = cases[0], cases[1], cases[2]
    wave = read_wrdata(folder / "pfd.txt")
    vdd = blocks.header_vdd(header)
    peaks = [float(np.max(wave[f"v({side}0)"])) / vdd for side in ("up", "dn")]
    reset = min(zero["up"], zero["dn"])
    print(f"reset delay {reset * 1e12:.1f} ps, peaks of up and dn at zero lag "
          f"{peaks[0]:.3f} and {peaks[1]:.3f} of vdd")
    print(f"charge at zero lag {zero['charge'] * 1e15:+.3f} fC, gain up "
          f"{(late['charge'] - zero['charge']) / late['lag'] * 1e6:.1f} uA, dn "
          f"{(early['charge'] - zero['charge']) / early['lag'] * 1e6:.1f} uA")
    sides = window(cases)
    for side, bounds in sides.items():
        if bounds is None:
            print(f"window {side}: not bracketed by the flag cases")
        else:
            print(f"window {side}: between {bounds[0] * 1e12:.1f} and {bounds[1] * 1e12:.1f} ps of width difference")
    print(f"CPU of the deck {cpu:.1f} s", flush=True)
    return reset, min(peaks), all(sides.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--c-wire", type=float, default=None)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--seed", type=int, nargs="+", default=[None], help="mismatch seeds, one deck each")
    parser.add_argument("--flags", default="20,30,40,50,60,70", help="lags of the flag cases with ref leading, ps")
    parser.add_argument("--flags-dn", default=None, help="lags of the flag cases with div leading, ps (default as --flags)")
    args = parser.parse_args(argv)

    results = {seed: measure(args, seed) for seed in args.seed}
    if len(results) > 1:
        resets = {seed: reset for seed, (reset, _, _) in results.items()}
        low, high = min(resets, key=resets.get), max(resets, key=resets.get)
        print(f"reset delay over seeds {', '.join(map(str, results))}: {resets[low] * 1e12:.1f} ps (seed {low}) "
              f"to {resets[high] * 1e12:.1f} ps (seed {high}), lowest peak "
              f"{min(peak for _, peak, _ in results.values()):.3f} of vdd")
    return 0 if all(bracketed for _, _, bracketed in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
