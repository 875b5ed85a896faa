"""Measurements on ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or signal that cannot be measured."""


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _diagnose(path, rows, width):
    """Find the first bad row of a table that numpy refused."""
    for number, line in rows:
        cells = line.split()
        if len(cells) != width:
            raise WaveformError(f"{path}: line {number} has {len(cells)} values, "
                                f"the header names {width}")
        for cell in cells:
            if _number(cell) is None:
                raise WaveformError(f"{path}: line {number}: '{cell}' is not a number")
    raise WaveformError(f"{path}: the table cannot be read as numbers")


def _find(columns, name):
    """Look a column up by name, also as ngspice's older branch-current name."""
    if name in columns:
        return name
    lowered = {key.lower(): key for key in columns}
    key = name.lower()
    if key.startswith("i(") and key.endswith(")"):
        candidates = [key, key[2:-1] + "#branch"]
    elif key.endswith("#branch"):
        candidates = [key, f"i({key[:-7]})"]
    else:
        candidates = [key]
    for candidate in candidates:
        if candidate in lowered:
            return lowered[candidate]
    return None


def read_wrdata(path, names=None, axis="time"):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames) by name.

    The scale column is returned as "time", or under its own name for another axis
    (frequency for .ac, or the swept source for .dc).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [(number, line) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Check the header
    header = lines[0][1].split()
    if all(_number(cell) is not None for cell in header):
        raise WaveformError(f"{path}: no header line naming the columns")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column name in the header")
    if axis.lower() not in [name.lower() for name in header]:
        raise WaveformError(f"{path}: no '{axis}' column (have {', '.join(header)})")

    # Parse the rows
    rows = lines[1:]
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least 3")
    try:
        table = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
    except ValueError:
        _diagnose(path, rows, len(header))
    if table.shape[1] != len(header):
        _diagnose(path, rows, len(header))
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{path}: line {rows[row][0]} has {table[row, column]} "
                            f"in column '{header[column]}'")
    columns = dict(zip(header, table.T))

    # Check the scale
    time_name = _find(columns, axis)
    steps = np.diff(columns[time_name])

    # Drop the point before a repeated last one. ngspice writes the stop time as a point of its
    # own even when its last step has already landed within print rounding of it.
    if axis == "time" and steps.size > 1 and steps[-1] == 0 and (steps[:-1] > 0).all():
        columns = {key: np.delete(values, -2) for key, values in columns.items()}
        rows = rows[:-2] + rows[-1:]
        steps = np.diff(columns[time_name])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: {axis} does not increase at line {rows[row][0]}")

    # Pick the columns
    if names is None:
        return {(axis if key == time_name else key): values for key, values in columns.items()}
    result = {axis: columns[time_name]}
    for name in names:
        key = _find(columns, name)
        if key is None:
            raise WaveformError(f"{path}: no column '{name}' (have {', '.join(header)})")
        result[name] = columns[key]
    return result


def _series(label, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise WaveformError(f"{label} must be one-dimensional")
    if array.size < least:
        raise WaveformError(f"{label} has {array.size} values, need at least {least}")
    if not np.isfinite(array).all():
        raise WaveformError(f"{label} holds NaN or infinite values")
    return array


def _trace(time, signal, label="signal"):
    time = _series("time", time, least=2)
    signal = _series(label, signal, least=2)
    if time.size != signal.size:
        raise WaveformError(f"time has {time.size} points but the {label} has {signal.size}")
    if (np.diff(time) <= 0).any():
        raise WaveformError("time is not strictly increasing")
    return time, signal


def _edge_times(label, values):
    times = _series(label, values, least=0)
    if (np.diff(times) < 0).any():
        raise WaveformError(f"{label} are not in time order")
    return times


def _window(start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise WaveformError(f"empty window [{start}, {stop}]")


def edges(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold, interpolated between samples.

    A flat signal returns an empty array, and the measurements that take edges fail on it.
    """
    time, signal = _trace(time, signal)
    if not math.isfinite(threshold):
        raise WaveformError(f"threshold {threshold} is not finite")

    # Find crossings, a sample on the threshold counting as high
    high = signal >= threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate between samples
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _nearest(ref_edges, div_edges):
    """Index of the divider edge nearest each reference edge."""
    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    closer = np.abs(div_edges[after] - ref_edges) < np.abs(div_edges[before] - ref_edges)
    return np.where(closer, after, before)


def phase_errors(ref_edges, div_edges):
    """Reference edge times and the lag of the nearest divider edge at each, over a run."""
    ref_edges = _edge_times("reference edges", ref_edges)
    div_edges = _edge_times("divider edges", div_edges)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise WaveformError(f"{ref_edges.size} reference and {div_edges.size} divider edges, "
                            "need both")
    errors = div_edges[_nearest(ref_edges, div_edges)] - ref_edges
    return ref_edges, errors


def phase_error(ref_edges, div_edges, start, stop):
    """Mean phase error over the reference edges in the window (positive when div lags)."""
    _window(start, stop)
    times, errors = phase_errors(ref_edges, div_edges)

    # Keep pairs in the window
    inside = (times >= start) & (times <= stop)
    times, errors = times[inside], errors[inside]
    if times.size < 4:
        raise WaveformError(f"{times.size} reference edges in [{start}, {stop}], need at least 4")

    # Reject slipped edges
    period = (times[-1] - times[0]) / (times.size - 1)
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) > period / 4:
        raise WaveformError(f"divider edge {errors[worst]:.4g} s from the reference edge "
                            f"at {times[worst]:.6g} s, beyond a quarter period "
                            f"({period / 4:.4g} s); an edge slipped or is missing")
    return float(errors.mean())


def frequency(edge_times, start, stop):
    """Mean frequency of the edges in the window."""
    _window(start, stop)
    times = _edge_times("edges", edge_times)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise WaveformError(f"{times.size} edges in [{start}, {stop}], need at least 3")
    return float((times.size - 1) / (times[-1] - times[0]))


def freq_error_ppm(measured, target):
    """Signed frequency error in ppm of the target."""
    if not (math.isfinite(measured) and math.isfinite(target)) or target == 0:
        raise WaveformError(f"cannot compare frequency {measured} with target {target}")
    return 1e6 * (measured - target) / target


def supply_power(time, voltage, current, start, stop):
    """Average power a supply delivers over the window, from ngspice's source current.

    ngspice gives the current into the positive terminal of the source, so a
    source that delivers power shows a negative current.
    """
    time, voltage = _trace(time, voltage, "voltage")
    time, current = _trace(time, current, "current")
    _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window [{start}, {stop}] runs outside the waveform "
                            f"[{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    if not inside.any():
        raise WaveformError(f"no samples in [{start}, {stop}]")

    # Integrate with interpolated ends
    power = -voltage * current
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, power)
    energy = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return float(energy / (stop - start))


def settling_time(times, errors, tolerance):
    """Time from which every error stays within +-tolerance."""
    times = _series("times", times)
    errors = _series("errors", errors)
    if times.size != errors.size:
        raise WaveformError(f"{times.size} times but {errors.size} errors")
    if not tolerance > 0:
        raise WaveformError(f"tolerance {tolerance} must be positive")

    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == errors.size - 1:
        raise WaveformError(f"error {errors[-1]:.4g} at the end of the run is outside "
                            f"+-{tolerance:.4g}; the loop has not settled")
    return float(times[last + 1])


def duty_cycle(time, signal, threshold, start, stop):
    """High time over period (a fraction), averaged over the whole cycles in the window."""
    rises = edges(time, signal, threshold, rising=True)
    falls = edges(time, signal, threshold, rising=False)
    return duty_from_edges(rises, falls, start, stop)


def duty_from_edges(rises, falls, start, stop):
    """High time over period (a fraction), averaged over the whole cycles that start with a rising
    edge in the window. Swapping the two edge lists gives one less the duty."""
    _window(start, stop)
    rises = _edge_times("rising edges", rises)
    falls = _edge_times("falling edges", falls)
    rises = rises[(rises >= start) & (rises <= stop)]

    # Measure each whole cycle
    ratios = []
    for first, second in zip(rises[:-1], rises[1:]):
        index = np.searchsorted(falls, first)
        if index == falls.size or falls[index] > second:
            raise WaveformError(f"no falling edge between the rising edges at {first:.6g} s "
                                f"and {second:.6g} s")
        ratios.append((falls[index] - first) / (second - first))
    if len(ratios) < 2:
        raise WaveformError(f"{len(ratios)} whole cycles in [{start}, {stop}], need at least 2")
    return float(np.mean(ratios))


def farthest_from_half(duties_pct):
    """The duty (in %) farthest from 50 %, returned as the duty itself. 0 and 100 % stand for an
    output held low or high."""
    values = _series("duties", duties_pct)
    if ((values < 0) | (values > 100)).any():
        raise WaveformError("duties must lie from 0 to 100 %")
    return float(values[int(np.argmax(np.abs(values - 50.0)))])


# Population bound over the seeds
SIGMAS = 3.0
LEAST_SAMPLES = 3
SIDES = ("low", "high", "far")


def three_sigma(values, side, centre=0.0):
    """Mean, sample standard deviation and the figure three of them from the mean.

    side "low" gives the mean less three deviations, "high" the mean plus three, and "far" the
    one of the two that lies farther from centre.
    """
    if side not in SIDES:
        raise WaveformError(f"side '{side}' is none of {', '.join(SIDES)}")
    array = _series("values", values, least=LEAST_SAMPLES)
    mean = float(array.mean())
    sigma = float(array.std(ddof=1))
    low, high = mean - SIGMAS * sigma, mean + SIGMAS * sigma
    if side == "low":
        figure = low
    elif side == "high":
        figure = high
    else:
        figure = low if abs(low - centre) > abs(high - centre) else high
    return {"mean": mean, "sigma": sigma, "figure": figure, "count": int(array.size)}


def decay(times, values, final=None, alternating=False):
    """Time constant and final value of a first-order decay sampled at even steps.

    With the final value unknown, the fit is v[n + 1] = a v[n] + b by least squares, so that
    tau = -step / ln(a) and the final value is b / (1 - a). That needs the window to hold most
    of the decay. With the final value given, ln|v - final| is fitted against time, which also
    serves a window short against tau, but the values must stay on one side of the final value.

    With alternating, a remainder that changes sign from one sample to the next while it shrinks
    (a < 0) also counts, and tau = -step / ln|a| is the time constant of its envelope. That is
    what a pole shorter than the sample step, or one that rings, leaves in the samples.
    """
    times = _series("times", times, least=4)
    values = _series("values", values, least=4)
    if times.size != values.size:
        raise WaveformError(f"{times.size} times but {values.size} values")
    steps = np.diff(times)
    if (steps <= 0).any():
        raise WaveformError("times must increase")
    step = float(steps.mean())
    if np.abs(steps / step - 1).max() > 0.1:
        raise WaveformError("the samples are not evenly spaced (within 10 %)")

    # Known final value
    if final is not None:
        distance = values - final
        if not ((distance > 0).all() or (distance < 0).all()):
            raise WaveformError("the values cross their final value")
        slope = float(np.polyfit(times, np.log(np.abs(distance)), 1)[0])
        if not slope < 0:
            raise WaveformError(f"the values do not decay (rate {slope:.4g} /s)")
        return -1 / slope, float(final)

    # Unknown final value
    matrix = np.column_stack((values[:-1], np.ones(values.size - 1)))
    (ratio, offset), *_ = np.linalg.lstsq(matrix, values[1:], rcond=None)
    shrinks = 0 < abs(ratio) < 1 if alternating else 0 < ratio < 1
    if not shrinks:
        raise WaveformError(f"the values do not decay (ratio {ratio:.4g} a step)")
    return float(-step / math.log(abs(ratio))), float(offset / (1 - ratio))


def average(time, signal, start, stop):
    """Mean of a waveform over the window, by the trapezoid rule with interpolated ends."""
    time, signal = _trace(time, signal)
    _window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window [{start}, {stop}] runs outside the waveform "
                            f"[{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def fall_rate(time, signal, step_at, before=0.5e-9, after=1e-9):
    """Mean falling rate (V/s) between 20 and 80 % of a settled fall that starts at step_at.

    The levels are the mean over before ahead of the step and over after at the end of the
    waveform, which must have settled there.
    """
    time, signal = _trace(time, signal)
    high = average(time, signal, step_at - before, step_at)
    low = average(time, signal, time[-1] - after, time[-1])
    if not high > low:
        raise WaveformError(f"the signal does not fall: {high:.4g} before the step, {low:.4g} at the end")
    late = time >= step_at
    crossings = []
    for share in (0.2, 0.8):
        level = high - share * (high - low)
        found = edges(time[late], signal[late], level, rising=False)
        if found.size == 0:
            raise WaveformError(f"the signal never falls through {share * 100:.0f} % of its step")
        crossings.append(float(found[0]))
    if not crossings[1] > crossings[0]:
        raise WaveformError("the 80 % crossing comes before the 20 % one")
    return 0.6 * (high - low) / (crossings[1] - crossings[0])


def period_shift(edge_times, toggles, settle):
    """Relative change of the mean period while a supply square wave is high.

    The supply is low before the first toggle time and changes level at every toggle.
    Edges within settle of a toggle are dropped, and every stretch between toggles must
    keep at least two whole periods. The result is the mean period at the high level over
    that at the low level, less one (negative when the ring runs faster on the high level).
    """
    times = _edge_times("edges", edge_times)
    toggles = _series("toggles", toggles)
    if (np.diff(toggles) <= 0).any():
        raise WaveformError("toggle times must increase")
    if not (math.isfinite(settle) and settle >= 0):
        raise WaveformError(f"settling time {settle} must not be negative")

    # Collect whole periods at each level
    bounds = np.concatenate(([-np.inf], toggles, [np.inf]))
    levels = {0: [], 1: []}
    for index in range(bounds.size - 1):
        start = bounds[index] + (settle if index else 0.0)
        stop = bounds[index + 1]
        inside = times[(times >= start) & (times <= stop)]
        if inside.size < 3:
            raise WaveformError(f"{inside.size} edges between {start:.6g} s and {stop:.6g} s, "
                                "need at least 3")
        levels[index % 2].extend(np.diff(inside))
    if not levels[1]:
        raise WaveformError("the supply never reaches its high level")

    low, high = np.mean(levels[0]), np.mean(levels[1])
    return float(high / low - 1)


def step_shift(edge_times, at, before, settle):
    """Relative period change across one supply step, and the drift left before it.

    The periods of the window before the step (before long) and of every edge from settle after
    it are compared. A line fitted to the periods before the step gives the drift, the change
    that the line alone would make from that window to the periods after the step, as a
    fraction of the period. Returns (shift, drift).
    """
    times = _edge_times("edges", edge_times)
    if not all(math.isfinite(value) and value > 0 for value in (before, settle)):
        raise WaveformError(f"windows of {before} s and {settle} s must be positive")
    early = times[(times >= at - before) & (times <= at)]
    late = times[times >= at + settle]
    for label, inside in (("before", early), ("after", late)):
        if inside.size < 4:
            raise WaveformError(f"{inside.size} edges {label} the step at {at:.6g} s, need at least 4")

    low, high = np.diff(early), np.diff(late)
    middles = (early[1:] + early[:-1]) / 2
    slope, _ = np.polyfit(middles - middles.mean(), low / low.mean(), 1)
    drift = slope * ((late[0] + late[-1]) / 2 - middles.mean())
    return float(high.mean() / low.mean() - 1), float(drift)


def span_around(values, good, centre):
    """Ends of the unbroken run of good points that holds the centre value."""
    values = _series("values", values, least=2)
    good = np.asarray(good, dtype=bool)
    if good.shape != values.shape:
        raise WaveformError(f"{values.size} values but {good.size} flags")
    if (np.diff(values) <= 0).any():
        raise WaveformError("values must increase")
    if not values[0] <= centre <= values[-1]:
        raise WaveformError(f"centre {centre} lies outside [{values[0]}, {values[-1]}]")

    middle = int(np.argmin(np.abs(values - centre)))
    if not good[middle]:
        raise WaveformError(f"the point nearest the centre ({values[middle]:.4g}) fails")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < values.size - 1 and good[high + 1]:
        high += 1
    return float(values[low]), float(values[high])


def _log_crossing(freqs, magnitude, level):
    """Frequency of the first fall of the magnitude through level, interpolated in log-log."""
    above = magnitude >= level
    if not above[0]:
        raise WaveformError(f"the response starts at {magnitude[0]:.4g}, below {level:.4g}")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise WaveformError(f"the response never falls below {level:.4g} "
                            f"up to {freqs[-1]:.4g} Hz")
    index = falls[0]
    x0, x1 = np.log(freqs[index]), np.log(freqs[index + 1])
    y0, y1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = (np.log(level) - y0) / (y1 - y0)
    return float(np.exp(x0 + fraction * (x1 - x0))), index, fraction


def _response(freqs, response):
    freqs = _series("frequencies", freqs, least=2)
    response = np.asarray(response, dtype=complex)
    if response.shape != freqs.shape:
        raise WaveformError(f"{freqs.size} frequencies but {response.size} response values")
    if not np.isfinite(response).all():
        raise WaveformError("the response holds NaN or infinite values")
    if (freqs <= 0).any() or (np.diff(freqs) <= 0).any():
        raise WaveformError("frequencies must be positive and increase")
    return freqs, response


def loop_margin(freqs, loop):
    """Unity-gain frequency and phase margin (degrees) of a loop gain L(j2pi f)."""
    freqs, loop = _response(freqs, loop)
    crossover, index, fraction = _log_crossing(freqs, np.abs(loop), 1.0)
    phase = np.unwrap(np.angle(loop))
    at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossover, float(180.0 + np.degrees(at))


def bandwidth(freqs, response):
    """Frequency at which a response first falls 3 dB below its value at the lowest frequency."""
    freqs, response = _response(freqs, response)
    magnitude = np.abs(response)
    return _log_crossing(freqs, magnitude / magnitude[0], 10 ** (-3 / 20))[0]


def fit_response(freqs, response, poles, zeros, passes=20):
    """Poles and zeros (rad/s) of a rational fit with unity gain at DC.

    The fit is a Sanathanan-Koerner iteration on H = N/D with N(0) = D(0) = 1. It returns
    the zeros, the poles and the greatest error of the fit relative to the response's peak.
    """
    freqs, response = _response(freqs, response)
    if not 0 <= zeros <= poles or poles < 1:
        raise WaveformError(f"cannot fit {zeros} zeros over {poles} poles")
    if freqs.size < 2 * (poles + zeros):
        raise WaveformError(f"{freqs.size} points for {poles + zeros} coefficients")

    # Scale s for conditioning
    scale = 2 * np.pi * np.sqrt(freqs[0] * freqs[-1])
    s = 1j * 2 * np.pi * freqs / scale
    weight = np.ones(freqs.size)
    for _ in range(passes):
        columns = [s ** k for k in range(1, zeros + 1)]
        columns += [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.stack(columns, axis=1) * weight[:, None]
        target = (response - 1) * weight
        stacked = np.concatenate((matrix.real, matrix.imag))
        solution = np.linalg.lstsq(stacked, np.concatenate((target.real, target.imag)), rcond=None)[0]
        numerator = np.concatenate(([1.0], solution[:zeros]))
        denominator = np.concatenate(([1.0], solution[zeros:]))
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))

    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(model - response)) / np.max(np.abs(response)))
    found_zeros = np.roots(numerator[::-1]) * scale if zeros else np.array([])
    found_poles = np.roots(denominator[::-1]) * scale
    return found_zeros, found_poles, error


def divider_counts(clock_edges, divider_edges):
    """Clock edges counted in each divider period (between consecutive divider edges)."""
    clock = _edge_times("clock edges", clock_edges)
    divider = _edge_times("divider edges", divider_edges)
    if divider.size < 2:
        raise WaveformError(f"{divider.size} divider edges, need at least 2")
    if clock.size < 2 or clock[0] > divider[0]:
        raise WaveformError("no clock edge comes before the first divider edge")
    positions = np.searchsorted(clock, divider)
    return [int(count) for count in np.diff(positions)]
