"""Random jitter from block noise and the loop's transfer"""

import math
from dataclasses import dataclass, field

import numpy as np

from riolock import model
from riolock.params import ParameterError

BAND = (100e3, 200e6)
RATIOS = (6, 7, 8)
GRID_POINTS = 400


class JitterError(ValueError):
    """A jitter input that is missing or impossible."""


# Edge trains

def _edge_train(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise JitterError(f"an edge train of {edges.size} edges, need 3 or more")
    if not np.isfinite(edges).all():
        raise JitterError("an edge time is not finite")
    if (np.diff(edges) <= 0).any():
        raise JitterError("edge times do not rise from edge to edge")
    return edges


def absolute_jitter(edges):
    """Rms error (s) of the edges against the straight line fitted through their times."""
    edges = _edge_train(edges)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    residual = edges - (slope * index + offset)
    return float(math.sqrt(np.sum(residual ** 2) / (edges.size - 2)))


def period_jitter(edges):
    """Rms deviation (s) of the periods from their mean, which is sqrt(2) times the absolute
    jitter for independent edge errors."""
    return float(np.std(np.diff(_edge_train(edges)), ddof=1))


# Phase noise spectra

def frequency_grid(band=BAND, points=GRID_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def _spectrum(freqs, psd):
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.ndim != 1 or freqs.shape != psd.shape or freqs.size < 2:
        raise JitterError(f"a spectrum needs matching frequency and density arrays of two or more "
                          f"points, has {freqs.shape} and {psd.shape}")
    if not (np.isfinite(freqs).all() and np.isfinite(psd).all()):
        raise JitterError("a spectrum holds a value that is not finite")
    if freqs[0] <= 0 or (np.diff(freqs) <= 0).any():
        raise JitterError("spectrum frequencies must be positive and rising")
    if (psd < 0).any():
        raise JitterError("a spectrum holds a negative density")
    return freqs, psd


def integrated_phase(freqs, psd, band=BAND):
    """Integral (rad^2) of a one-sided S_phi over band, by the trapezoid rule in log frequency.

    The spectrum must cover the band. Its ends are interpolated in log-log where both
    neighbours are positive.
    """
    freqs, psd = _spectrum(freqs, psd)
    low, high = band
    if freqs[0] > low * (1 + 1e-9) or freqs[-1] < high * (1 - 1e-9):
        raise JitterError(f"the spectrum spans {freqs[0]:.4g} to {freqs[-1]:.4g} Hz and does not "
                          f"cover {low:.4g} to {high:.4g} Hz")

    def at(frequency):
        index = int(np.clip(np.searchsorted(freqs, frequency), 1, freqs.size - 1))
        f1, f2, s1, s2 = freqs[index - 1], freqs[index], psd[index - 1], psd[index]
        share = math.log(frequency / f1) / math.log(f2 / f1)
        if s1 > 0 and s2 > 0:
            return math.exp(math.log(s1) + share * math.log(s2 / s1))
        return s1 + share * (s2 - s1)

    inside = (freqs > low) & (freqs < high)
    grid = np.concatenate([[low], freqs[inside], [high]])
    values = np.concatenate([[at(low)], psd[inside], [at(high)]])
    return float(np.trapezoid(values * grid, np.log(grid)))


def rms_jitter(freqs, psd, f0, band=BAND):
    """Rms jitter (s) of a carrier at f0 with one-sided phase noise psd over band."""
    if not (math.isfinite(f0) and f0 > 0):
        raise JitterError(f"carrier frequency {f0} must be positive")
    return math.sqrt(integrated_phase(freqs, psd, band)) / (2 * math.pi * f0)


def dbc(psd):
    """L(f) in dBc/Hz of a one-sided S_phi in rad^2/Hz."""
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


# Lock points and transfers

@dataclass
class LockPoint:
    n: int
    band: int
    vctrl: float
    f0: float

    def __str__(self):
        return f"N = {self.n}, band {self.band}, vctrl {self.vctrl:.4f} V"


def lock_points(params, ratios=RATIOS):
    """Every band and N that lock with vctrl inside the control window (vlow to vhigh)."""
    points = []
    for n in ratios:
        found = []
        for band in range(params.bands):
            try:
                vctrl = model.lock_vctrl(params, band, n)
            except ParameterError:
                continue
            if params.vlow <= vctrl <= params.vhigh:
                found.append(LockPoint(n, band, float(vctrl), n * params.fref))
        if not found:
            raise JitterError(f"{params.corner}: no band locks N = {n} with vctrl between "
                              f"{params.vlow:.4f} and {params.vhigh:.4f} V")
        points += found
    return points


def transfers(params, point, freqs):
    """Transfers from each kind of noise to the output phase at one lock point.

    vco: 1 / (1 + L), from phase added at the ring
    reference: N L / (1 + L), from phase at the reference input
    pump: N (2 pi / Icp) L / (1 + L), from current (A) into the filter
    control: Hreg Kvco / (j f) / (1 + L), from voltage at vctrl
    """
    freqs = np.asarray(freqs, dtype=float)
    loop = model.loop_gain(params, point.band, point.vctrl, freqs)
    icp = model.pump_gain(params, point.vctrl)
    kvco = point.f0 * model.tuning_sensitivity(params, point.band, point.vctrl)
    hreg = model.regulator_response(params, 2j * np.pi * freqs)
    closed = loop / (1 + loop)
    return {
        "vco": 1 / (1 + loop),
        "reference": point.n * closed,
        "pump": point.n * 2 * np.pi / icp * closed,
        "control": hreg * kvco / (1j * freqs) / (1 + loop),
    }


def pump_duty(params, vctrl):
    """Share of the reference period the pump conducts in lock: the reset overlap plus the
    static offset of a mismatched pump."""
    return (params.pfd_reset + abs(model.static_offset(params, vctrl))) * params.fref


@dataclass
class Sources:
    """Noise of one lock point's blocks, each a function of offset frequency.

    ring: rad^2/Hz of the free-running ring; vreg: V^2/Hz at vreg with kvreg (Hz/V) its gain;
    pump: A^2/Hz into the filter, averaged over the reference period; vctrl: V^2/Hz of the
    filter's resistor at vctrl; edges: rad^2/Hz at the reference input, by block.
    """

    ring: object
    vreg: object
    kvreg: float
    pump: object
    vctrl: object
    edges: dict = field(default_factory=dict)


def phase_noise(params, point, sources, freqs):
    """One-sided S_phi (rad^2/Hz) at the output from each source."""
    freqs = np.asarray(freqs, dtype=float)
    h = transfers(params, point, freqs)
    parts = {
        "ring": sources.ring(freqs) * np.abs(h["vco"]) ** 2,
        "regulator": sources.vreg(freqs) * np.abs(sources.kvreg / (1j * freqs) * h["vco"]) ** 2,
        "pump": sources.pump(freqs) * np.abs(h["pump"]) ** 2,
        "resistor": sources.vctrl(freqs) * np.abs(h["control"]) ** 2,
    }
    for name, floor in sources.edges.items():
        parts[name] = floor * np.abs(h["reference"]) ** 2
    return parts


@dataclass
class Estimate:
    point: LockPoint
    freqs: np.ndarray
    parts: dict

    @property
    def total(self):
        return sum(self.parts.values())

    @property
    def jitter(self):
        return rms_jitter(self.freqs, self.total, self.point.f0)

    def split(self):
        """Jitter (s) of each source alone."""
        return {name: rms_jitter(self.freqs, part, self.point.f0) for name, part in self.parts.items()}


def estimate(params, point, sources, band=BAND):
    freqs = frequency_grid(band)
    return Estimate(point, freqs, phase_noise(params, point, sources, freqs))


def worst(estimates):
    """The estimate with the most jitter."""
    estimates = list(estimates)
    if not estimates:
        raise JitterError("no jitter estimate to choose from")
    values = [item.jitter for item in estimates]
    return estimates[int(np.argmax(values))]


# Ring noise at other lock points

def ring_phase_noise(rings, f0, part=None):
    """Free-running ring S_phi at f0 from rings measured at a few points (ISF runs).

    A ring's S_phi / f0^2 is its timing noise, which moves slowly with the lock point. A point
    between two measured frequencies takes it interpolated linearly in frequency, one outside
    them that of the nearer, and scales it by f0^2.
    """
    rings = sorted(rings, key=lambda ring: ring.frequency)
    if not rings:
        raise JitterError("no ring noise measurement")
    frequencies = [ring.frequency for ring in rings]

    def density(ring, freqs):
        values = ring.phase_psd(freqs) if part is None else ring.parts(freqs)[part]
        values = np.asarray(values, dtype=float)
        if values.shape != np.shape(freqs) or not np.isfinite(values).all() or (values < 0).any():
            raise JitterError(f"ring noise at {ring.frequency / 1e9:.3f} GHz is not a finite, "
                              "non-negative density")
        return values / ring.frequency ** 2

    def psd(freqs):
        freqs = np.asarray(freqs, dtype=float)
        if f0 <= frequencies[0] or len(rings) == 1:
            timing = density(rings[0], freqs)
        elif f0 >= frequencies[-1]:
            timing = density(rings[-1], freqs)
        else:
            upper = int(np.searchsorted(frequencies, f0))
            share = (f0 - frequencies[upper - 1]) / (frequencies[upper] - frequencies[upper - 1])
            timing = (1 - share) * density(rings[upper - 1], freqs) + share * density(rings[upper], freqs)
        return timing * f0 ** 2

    return psd


def ring_split(params, rings, result):
    """Jitter (s) of each part of the ring's own noise at one estimate's lock point."""
    vco = np.abs(transfers(params, result.point, result.freqs)["vco"]) ** 2
    names = rings[0].parts(result.freqs)
    return {name: rms_jitter(result.freqs, ring_phase_noise(rings, result.point.f0, name)(result.freqs) * vco,
                             result.point.f0) for name in names}


# Results table

def write_table(path, result, title):
    """S_phi of each source and the total (rad^2/Hz) over offset frequency, with a title line."""
    names = list(result.parts)
    columns = [result.freqs] + [result.parts[name] for name in names] + [result.total]
    header = f"{title}\nfrequency " + " ".join(names) + " total"
    np.savetxt(path, np.column_stack(columns), header=header, fmt="%.6e")


def read_table(path):
    """Title, frequencies and each column of a table that write_table wrote."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# ") or not lines[1].startswith("# frequency "):
        raise JitterError(f"{path}: not a phase noise table")
    names = lines[1][2:].split()
    if "total" not in names:
        raise JitterError(f"{path}: no total column")
    try:
        data = np.loadtxt(lines[2:], ndmin=2)
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise JitterError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    _spectrum(columns["frequency"], columns["total"])
    return lines[0][2:], columns
