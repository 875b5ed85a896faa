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


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames) by name."""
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
    if "time" not in [name.lower() for name in header]:
        raise WaveformError(f"{path}: no 'time' column (have {', '.join(header)})")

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

    # Check the time axis
    time_name = _find(columns, "time")
    steps = np.diff(columns[time_name])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: time does not increase at line {rows[row][0]}")

    # Pick the columns
    if names is None:
        return {("time" if key == time_name else key): values for key, values in columns.items()}
    result = {"time": columns[time_name]}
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
    _window(start, stop)
    rises = edges(time, signal, threshold, rising=True)
    falls = edges(time, signal, threshold, rising=False)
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
