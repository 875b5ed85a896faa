"""Supply ripple sweep on the regulated ring"""

import argparse
import csv
import math
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from riolock import blocks, measure, merge, sim

ROOT = Path(__file__).resolve().parent.parent
TONES = (1e6, 10e6, 30e6, 100e6)
RIPPLE = 0.01

# Short tones are read over several of their periods, so that the fit holds enough ring cycles
# to average the edge-timing error of the step.
LEAST_WINDOW = 50e-9

# Five of the regulator's slowest time constants, but never under the 10 ns that the blocks
# bench waits after its supply step
LEAST_SETTLE = 10e-9

# The deck starts from a DC operating point with the ring stopped. vreg settles within 6 ns, but
# the period creeps by about 0.1 % at first and the creep falls with a time constant near 13 ns at
# the bottom of the span, so no tone is read before five of those.
RING_SETTLE = 65e-9

# A period further than this from the median means a lost or extra edge
PERIOD_SPREAD = 0.2

# The fit takes the tone's second and third harmonics, which reach 3 % of the tone at the top of
# the span and would otherwise leak into the drift term over a one-period window.
HARMONICS = 3

# Settling limit on the fitted drift across the window, in %/%, beside three standard errors
DRIFT_LIMIT = 0.01

# The applied ripple, read back from v(vdd), must match the source to this fraction
RIPPLE_TOLERANCE = 0.02

COLUMNS = ["corner", "band", "span_pct", "tone_mhz", "measured_pct_per_pct", "predicted_pct_per_pct",
           "second_harmonic_pct", "status"]


class RippleError(RuntimeError):
    """A ripple run or reading that failed."""


def supply_limit():
    """Maximum of the supply_sensitivity row, in %/%."""
    rows = tomllib.loads(sim.LIMITS.read_text()).get("spec", [])
    found = [row for row in rows if row.get("name") == "supply_sensitivity" and "max" in row]
    if len(found) != 1:
        raise RippleError(f"{sim.LIMITS} holds {len(found)} supply_sensitivity rows with a max")
    return float(found[0]["max"])


def say(text):
    print(f"ripple: {text}", flush=True)


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


# Tone fits

@dataclass
class Tone:
    """Sine at one tone fitted to a series: amplitude, phase against sin(2 pi f (t - origin))."""

    amplitude: float
    phase_deg: float
    drift: float
    error: float
    mean: float
    count: int
    second: float


def fit_tone(times, values, frequency, start, stop, origin=0.0):
    """Least-squares fit of offset, linear drift, the tone and its harmonics over the window.

    The drift is the change of the line across the whole window, the error is the standard
    error of the amplitude from the residual, and second is the second harmonic's amplitude.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise RippleError(f"{times.size} times but {values.size} values")
    if not (np.isfinite(times).all() and np.isfinite(values).all()):
        raise RippleError("the series holds NaN or infinite values")
    if not (frequency > 0 and math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise RippleError(f"no tone at {frequency} Hz in the window [{start}, {stop}]")
    if (stop - start) * frequency < 1 - 1e-6:
        raise RippleError(f"the window of {(stop - start) * 1e9:.3g} ns holds less than one period "
                          f"of {frequency / 1e6:.4g} MHz")
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 16:
        raise RippleError(f"{inside.sum()} values in the window, need 16")
    times, values = times[inside], values[inside]

    # Solve for offset, drift and each harmonic's sine and cosine
    angle = 2 * np.pi * frequency * (times - origin)
    span = (times - (start + stop) / 2) / (stop - start)
    columns = [np.ones_like(times), span]
    for order in range(1, HARMONICS + 1):
        columns += [np.sin(order * angle), np.cos(order * angle)]
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise RippleError("the values do not span the tone")
    offset, drift, sine, cosine, second_sine, second_cosine = coefficients[:6]
    residual = values - matrix @ coefficients
    spread = math.sqrt(float(residual @ residual) / (values.size - matrix.shape[1]))
    return Tone(amplitude=float(math.hypot(sine, cosine)), phase_deg=math.degrees(math.atan2(cosine, sine)),
                drift=float(drift), error=spread * math.sqrt(2 / values.size), mean=float(offset),
                count=int(values.size), second=float(math.hypot(second_sine, second_cosine)))


def _average_gain(frequency, period):
    # A value averaged over one ring cycle holds the tone scaled by sinc
    x = math.pi * frequency * period
    return math.sin(x) / x


def period_tone(edge_times, frequency, start, stop, origin=0.0):
    """Relative period modulation at a tone, from rising edges inside the window.

    The amplitude and drift are fractions of the mean period. Every edge gap must be within
    PERIOD_SPREAD of the median and the edges must cover the window.
    """
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or not np.isfinite(edges).all():
        raise RippleError("the edge times hold NaN or infinite values")
    if (np.diff(edges) <= 0).any():
        raise RippleError("the edge times do not increase")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 17:
        raise RippleError(f"{edges.size} edges in the window, need 17")

    # Check the periods
    periods = np.diff(edges)
    typical = float(np.median(periods))
    odd = np.flatnonzero(np.abs(periods / typical - 1) > PERIOD_SPREAD)
    if odd.size:
        raise RippleError(f"{odd.size} ring periods differ from the median {typical * 1e12:.1f} ps by over "
                          f"{PERIOD_SPREAD * 100:.0f} %, first at {edges[odd[0]] * 1e9:.3f} ns")
    if edges[0] - start > 2 * typical or stop - edges[-1] > 2 * typical:
        raise RippleError(f"the edges cover {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns of the window "
                          f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    # Fit the relative period at the middle of each cycle
    mean = float(periods.mean())
    middles = (edges[:-1] + edges[1:]) / 2
    reading = fit_tone(middles, periods / mean - 1, frequency, start, stop, origin)
    gain = _average_gain(frequency, mean)
    reading.amplitude /= gain
    reading.error /= gain
    reading.mean = mean
    return reading


def voltage_tone(time, signal, edge_times, frequency, start, stop, origin=0.0):
    """Tone of a node voltage averaged over each ring cycle, which removes the ring's own ripple."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.asarray(edge_times, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 17:
        raise RippleError(f"{edges.size} edges in the window, need 17")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise RippleError("the edges run outside the waveform")

    # Integrate once, then difference at the edges
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    means = np.diff(np.interp(edges, time, area)) / np.diff(edges)
    middles = (edges[:-1] + edges[1:]) / 2
    reading = fit_tone(middles, means, frequency, start, stop, origin)
    gain = _average_gain(frequency, float(np.mean(np.diff(edges))))
    reading.amplitude /= gain
    reading.error /= gain
    return reading


def settled(reading, ripple):
    """True when the period's drift across the window is within DRIFT_LIMIT %/% and its noise."""
    return abs(reading.drift) / ripple <= DRIFT_LIMIT + 3 * reading.error / ripple


# Prediction and summary

def predicted(row, rejection, vdd, frequency):
    """Period shift per % of supply ripple from the .ac rejection and the ring's sensitivities."""
    return (row["sv"] * abs(rejection_at(rejection, frequency)) + abs(row["svdd"])) * vdd


def phased(row, rejection, vdd, frequency):
    """The same with the phase of each path kept, which the sum of magnitudes bounds."""
    return abs(row["sv"] * rejection_at(rejection, frequency) + row["svdd"]) * vdd


def rejection_at(rejection, frequency):
    """Complex supply rejection at a frequency, magnitude interpolated in log-log and phase linearly."""
    freqs, response = rejection
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if not freqs[0] <= frequency <= freqs[-1]:
        raise RippleError(f"the rejection runs from {freqs[0]:.3g} to {freqs[-1]:.3g} Hz, "
                          f"not to {frequency:.3g} Hz")
    magnitude = math.exp(float(np.interp(math.log(frequency), np.log(freqs), np.log(np.abs(response)))))
    phase = float(np.interp(math.log(frequency), np.log(freqs), np.unwrap(np.angle(response))))
    return magnitude * complex(math.cos(phase), math.sin(phase))


def largest(rows):
    """Row with the largest measured figure."""
    measured = [row for row in rows if row.get("measured") is not None]
    if not measured:
        raise RippleError("no run gave a figure")
    return max(measured, key=lambda row: row["measured"])


# One sine run

def sine_run(job):
    """Run one tone at one point in its own folder and read it; never raises."""
    began = time.monotonic()
    cpu_before = cpu_seconds()
    outcome = {key: job[key] for key in ("band", "span", "tone", "predicted", "phased", "ac_rejection_db")}
    try:
        wave = blocks.regulated_ring(job["folder"], job["header"], job["netlist"], "sine", job["band"],
                                     job["vctrl"], job["nodes"], job["stop"], job["period"],
                                     vdd=job["vdd"], supply_sine=(job["tone"], RIPPLE, job["start"]))
        outcome.update(read_run(wave, job))
    except (RippleError, blocks.BlockError, measure.WaveformError, RuntimeError, ValueError) as error:
        outcome["error"] = str(error)
    outcome["cpu"] = cpu_seconds() - cpu_before
    outcome["wall"] = time.monotonic() - began
    return outcome


def read_run(wave, job):
    """Period, vdd and vreg tones of one run, with the checks that fail it."""
    first = job["first"]
    last = first + job["window"]
    tone = job["tone"]
    rising = measure.edges(wave["time"], wave["v(ring_out)"], job["threshold"])
    period = period_tone(rising, tone, first, last, job["start"])
    supply = voltage_tone(wave["time"], wave["v(vdd)"], rising, tone, first, last, job["start"])
    vreg = voltage_tone(wave["time"], wave["v(vreg)"], rising, tone, first, last, job["start"])

    ripple = supply.amplitude / supply.mean
    if abs(ripple / RIPPLE - 1) > RIPPLE_TOLERANCE:
        raise RippleError(f"vdd ripple reads {ripple * 100:.4f} %, not {RIPPLE * 100:.2f} %")
    if not settled(period, ripple):
        raise RippleError(f"not settled: the period drifts {period.drift * 100:+.5f} % across the window "
                          f"against a tone of {period.amplitude * 100:.5f} %")
    return {"measured": period.amplitude / ripple, "uncertainty": period.error / ripple,
            "phase": period.phase_deg, "drift": period.drift / ripple, "ring_period": period.mean,
            "cycles": period.count, "second_pct": period.second / period.amplitude * 100,
            "rejection_db": 20 * math.log10(vreg.amplitude / supply.amplitude),
            "vreg_phase": vreg.phase_deg}


# Sweep

def setup(corner, folder=None):
    work = Path(folder) if folder else ROOT / "build" / "ripple" / corner
    header = sim.header(corner)
    netlist = "\n".join(p.read_text() for p in sorted((ROOT / "build" / "spice").glob("*.spice")))
    if not netlist.strip():
        raise RippleError("no netlist in build/spice (run make netlist)")

    # Every deck is nominal, so unit transistors in parallel run as one device
    merged = merge.merge_units(netlist)
    say(f"netlist: {merged.summary()}")
    return work, header, merged.text, float(sim.corners()[corner]["vdd"])


def plan_jobs(result, work, header, netlist, cells):
    """One job per chosen (band, span, tone) cell with its timing and prediction, worst
    prediction first, and every other cell of the sweep as not run with its prediction."""
    vdd = result["vdd"]
    points = result["points"]
    tuning = result["tuning"]
    settle = max(5 * result["reg_tau"], LEAST_SETTLE)
    chosen = set(cells)
    jobs, skipped = [], []
    for band in blocks.REGULATOR_BANDS:
        for index, fraction in enumerate(blocks.SPAN_POINTS):
            span = int(round(fraction * 100))
            case = result["regulator"][(band, index)]
            if case.supply is None:
                raise RippleError(f"band {band} at {span} %: the blocks run holds no supply rejection")
            row = tuning.row(band, points[index])
            period = 1 / tuning.frequency(band, case.vreg)
            for tone in TONES:
                if (band, span, tone) not in chosen:
                    skipped.append({"band": band, "span": span, "tone": tone,
                                    "predicted": predicted(row, case.supply, vdd, tone)})
                    continue

                # Start the tone once the ring runs, and read whole periods of it once both have settled
                window = math.ceil(LEAST_WINDOW * tone - 1e-9) / tone
                start = 1e-9 + 6 * period
                first = max(start + settle, RING_SETTLE)
                jobs.append({
                    "folder": work / f"sine_b{band}_{span}_{tone / 1e6:g}mhz", "header": header,
                    "netlist": netlist, "vdd": vdd, "band": band, "span": span, "tone": tone,
                    "vctrl": case.vctrl, "nodes": case.nodes, "period": period,
                    "threshold": case.vreg / 2, "start": start, "first": first, "window": window,
                    "stop": first + window + 1e-9 + 4 * period,
                    "predicted": predicted(row, case.supply, vdd, tone),
                    "phased": phased(row, case.supply, vdd, tone),
                    "ac_rejection_db": 20 * math.log10(abs(rejection_at(case.supply, tone))),
                })
    jobs.sort(key=lambda job: -job["predicted"])
    return jobs, skipped


def describe(outcome):
    where = f"band {outcome['band']} at {outcome['span']} %, {outcome['tone'] / 1e6:g} MHz"
    if "error" in outcome:
        return f"{where}: failed: {outcome['error']}"
    return (f"{where}: {outcome['measured']:.4f} +- {outcome['uncertainty']:.4f} %/% measured "
            f"(phase {outcome['phase']:+.0f} deg), {outcome['predicted']:.4f} %/% predicted "
            f"({outcome['phased']:.4f} with phases); vreg rejection {outcome['rejection_db']:.1f} dB "
            f"(.ac {outcome['ac_rejection_db']:.1f} dB), ring period {outcome['ring_period'] * 1e12:.1f} ps, "
            f"{outcome['cycles']} cycles, drift {outcome['drift']:+.4f} %/%, "
            f"second harmonic {outcome['second_pct']:.2f} % of the tone; "
            f"{outcome['cpu']:.0f} s CPU, {outcome['wall']:.0f} s")


def write_csv(path, corner, outcomes, skipped):
    rows = []
    for outcome in outcomes:
        failed = "error" in outcome
        rows.append([corner, outcome["band"], outcome["span"], f"{outcome['tone'] / 1e6:g}",
                     "" if failed else f"{outcome['measured']:.5f}", f"{outcome['predicted']:.5f}",
                     "" if failed else f"{outcome['second_pct']:.2f}",
                     "failed: " + outcome["error"] if failed else "ok"])
    for item in skipped:
        rows.append([corner, item["band"], item["span"], f"{item['tone'] / 1e6:g}", "",
                     f"{item['predicted']:.5f}", "", "not run"])
    rows.sort(key=lambda row: (row[1], row[2], float(row[3])))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


SPANS = tuple(int(round(fraction * 100)) for fraction in blocks.SPAN_POINTS)


def tone_hz(megahertz):
    """A tone of the sweep in Hz from its value in MHz, or None when it is not one."""
    found = [tone for tone in TONES if abs(megahertz * 1e6 / tone - 1) < 1e-9]
    return found[0] if found else None


def parse_point(text):
    """(band, span, tone in Hz) from BAND:SPAN:TONE, the tone in MHz."""
    fields = text.split(":")
    try:
        band, span, megahertz = int(fields[0]), int(fields[1]), float(fields[2])
    except (ValueError, IndexError):
        raise argparse.ArgumentTypeError(f"'{text}' is not BAND:SPAN:TONE (for example 3:10:1)") from None
    if len(fields) != 3:
        raise argparse.ArgumentTypeError(f"'{text}' is not BAND:SPAN:TONE (for example 3:10:1)")
    return band, span, megahertz


def parse_options(argv=None):
    """Options with the chosen cells as (band, span, tone in Hz), checked against the sweep."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner of signoff/riolock.limits.toml (default tt)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--folder", help="run folder (default build/ripple/CORNER)")
    parser.add_argument("--bands", type=int, nargs="+", help="bands to run (default 0 3 7)")
    parser.add_argument("--spans", type=int, nargs="+", help="span points in %% (default 10 50 90)")
    parser.add_argument("--tones", type=float, nargs="+", help="tones in MHz (default 1 10 30 100)")
    parser.add_argument("--long-bands", type=int, nargs="+",
                        help="bands that take the 1 MHz tone (default every band run)")
    parser.add_argument("--points", type=parse_point, nargs="+", metavar="BAND:SPAN:TONE",
                        help="run these cells alone, the tone in MHz (for example 3:10:1 7:10:1)")
    args = parser.parse_args(argv)

    # Check the corner and the jobs
    known = sim.corners()
    if args.corner not in known:
        parser.error(f"unknown corner '{args.corner}' (have {', '.join(known)})")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # Explicit cells
    if args.points is not None:
        crossed = [name for name in ("bands", "spans", "tones", "long_bands") if getattr(args, name) is not None]
        if crossed:
            parser.error("--points cannot be combined with "
                         + ", ".join("--" + name.replace("_", "-") for name in crossed))
        cells, wrong = [], []
        for band, span, megahertz in args.points:
            tone = tone_hz(megahertz)
            if band not in blocks.REGULATOR_BANDS or span not in SPANS or tone is None:
                wrong.append(f"{band}:{span}:{megahertz:g}")
            else:
                cells.append((band, span, tone))
        if wrong:
            parser.error("not a point of the sweep: " + ", ".join(wrong) + " (bands "
                         + " ".join(map(str, blocks.REGULATOR_BANDS)) + ", spans "
                         + " ".join(map(str, SPANS)) + ", tones " + " ".join(f"{t / 1e6:g}" for t in TONES) + ")")
        args.cells = sorted(set(cells))
        return args

    # Cross product of bands, spans and tones
    bands = args.bands if args.bands is not None else list(blocks.REGULATOR_BANDS)
    spans = args.spans if args.spans is not None else list(SPANS)
    megahertz = args.tones if args.tones is not None else [t / 1e6 for t in TONES]
    long_bands = args.long_bands if args.long_bands is not None else bands
    wrong = ([f"band {b}" for b in bands + long_bands if b not in blocks.REGULATOR_BANDS]
             + [f"span {s} %" for s in spans if s not in SPANS]
             + [f"tone {t:g} MHz" for t in megahertz if tone_hz(t) is None])
    if wrong:
        parser.error("not a point of the sweep: " + ", ".join(dict.fromkeys(wrong)))
    args.cells = sorted({(band, span, tone_hz(t)) for band in bands for span in spans for t in megahertz
                         if tone_hz(t) != min(TONES) or band in long_bands})
    if not args.cells:
        parser.error("no cell chosen")
    return args


def main(argv=None):
    args = parse_options(argv)
    began = time.monotonic()

    # Find the nine points, predictions and stand-in states
    try:
        limit = supply_limit()
        work, header, netlist, vdd = setup(args.corner, args.folder)
        say(f"corner {args.corner}, vdd {vdd} V, folder {work}, ripple {RIPPLE * 100:g} % of vdd")
        result = blocks.measure_blocks(work, header, netlist, vdd, say)
        blocks.finish_blocks(result, work, header, netlist, say, model_only=True)
        jobs, skipped = plan_jobs(result, work, header, netlist, args.cells)
    except (RippleError, blocks.BlockError, measure.WaveformError, RuntimeError) as error:
        print(f"ripple: error: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds() + cpu_seconds(resource.RUSAGE_SELF):.0f}")
        return 1
    say(f"blocks runs done in {time.monotonic() - began:.0f} s; each tone is read from "
        f"{min(job['first'] for job in jobs) * 1e9:.1f} ns" if jobs else "no runs chosen")
    for item in skipped:
        say(f"band {item['band']} at {item['span']} %, {item['tone'] / 1e6:g} MHz: not run, "
            f"{item['predicted']:.4f} %/% predicted")

    # Run the sines, worst prediction first, and keep the table current so that a stopped sweep
    # leaves the runs done
    path = work / f"ripple_{args.corner}.csv"
    outcomes, waiting = [], list(jobs)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(sine_run, job): job for job in jobs}
        for future in as_completed(futures):
            outcome = future.result()
            outcomes.append(outcome)
            waiting.remove(futures[future])
            say(describe(outcome) + f" ({len(outcomes)} of {len(jobs)})")
            write_csv(path, args.corner, outcomes, skipped + waiting)

    # Write the table and the summary
    write_csv(path, args.corner, outcomes, skipped)
    say(f"table written to {path}")
    failed = [outcome for outcome in outcomes if "error" in outcome]
    cpu = cpu_seconds() + cpu_seconds(resource.RUSAGE_SELF)
    try:
        worst = largest(outcomes)
    except RippleError as error:
        print(f"ripple: error: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu:.0f}")
        return 1
    say(f"largest: {worst['measured']:.4f} %/% at band {worst['band']}, {worst['span']} %, "
        f"{worst['tone'] / 1e6:g} MHz, against {worst['predicted']:.4f} %/% predicted and the "
        f"{limit:g} %/% limit")
    print(f"ripple_max_pct = {worst['measured']:.4f}")
    print(f"failed_runs = {len(failed)}")
    print(f"cpu_s = {cpu:.0f}")
    say(f"wall {time.monotonic() - began:.0f} s")
    if failed:
        print(f"ripple: error: {len(failed)} of {len(jobs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
