"""riolock loop model"""

import bisect
import heapq
import math

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

from riolock.params import ParameterError

SPAN_POINTS = (0.1, 0.5, 0.9)
WIDE_DELAY = 25e-12
OVERSHOOT_FLOOR = 0.1
SETTLED_SPREAD = 0.02

# The ring phase is integrated by the trapezoid rule, so no step between events may be
# longer than this. At 50 ps a small phase step stays within 0.05 % of the sampled linear loop.
MAX_STEP = 50e-12

# Times up to this far behind the model's own are taken as now, to absorb rounding in a
# caller's time base
TIME_TOLERANCE = 1e-15


# Tables

def paired_knots(volts):
    """Indices i where knots i and i + 1 form a close pair: their gap is under a quarter of
    each neighbouring gap."""
    gaps = np.diff(volts)
    pairs = []
    for i, gap in enumerate(gaps):
        neighbours = [gaps[j] for j in (i - 1, i + 1) if 0 <= j < gaps.size]
        if neighbours and all(gap < 0.25 * other for other in neighbours):
            pairs.append(i)
    return pairs


def knot_slopes(volts, values):
    """Slope at each knot: a close pair's own secant, otherwise the PCHIP slope."""
    slopes = PchipInterpolator(volts, values).derivative()(volts)
    for i in paired_knots(volts):
        secant = (values[i + 1] - values[i]) / (volts[i + 1] - volts[i])
        slopes[i] = slopes[i + 1] = secant
    return slopes


class Tuning:
    """Ring frequency of each band over vreg, cubic Hermite in ln f, held at the table's ends.

    The bench reads the ring at pairs of points a few mV apart, so that each pair's secant is
    the local Sv. A knot of such a pair keeps that secant as its slope; any other knot takes
    the monotone (PCHIP) slope. A PCHIP through the whole table would instead blend the
    pair's secant with the long secant to the next pair and misstate Sv at the knots.
    """

    def __init__(self, params):
        self.volts = np.asarray(params.tune_vctrl, dtype=float)
        self.low = float(self.volts[0])
        self.high = float(self.volts[-1])
        log_freq = np.log(np.asarray(params.tune_freq, dtype=float))
        self.curves = [CubicHermiteSpline(self.volts, row, knot_slopes(self.volts, row))
                       for row in log_freq]
        self.slopes = [curve.derivative() for curve in self.curves]
        self._knots = [float(v) for v in self.volts]
        self._pieces = [curve.c.T.tolist() for curve in self.curves]

    def log_frequency(self, band, v):
        return self.curves[band](np.clip(v, self.low, self.high))

    def sensitivity(self, band, v):
        """Sv = d(ln f)/dV, zero outside the table where f is held."""
        v = np.asarray(v, dtype=float)
        inside = (v >= self.low) & (v <= self.high)
        return np.where(inside, self.slopes[band](np.clip(v, self.low, self.high)), 0.0)

    def scalar_frequency(self, band, v):
        # Evaluate one point in plain Python, since the edge loop calls this every step
        knots = self._knots
        if v <= knots[0]:
            v = knots[0]
        elif v >= knots[-1]:
            v = knots[-1]
        index = min(max(bisect.bisect_right(knots, v) - 1, 0), len(knots) - 2)
        c3, c2, c1, c0 = self._pieces[band][index]
        dx = v - knots[index]
        return math.exp(((c3 * dx + c2) * dx + c1) * dx + c0)


class PumpTable:
    """Up and down current magnitudes over vctrl, linear, held at the table's ends."""

    def __init__(self, params):
        volts = [float(v) for v in params.icp_vctrl]
        if any(b <= a for a, b in zip(volts, volts[1:])):
            raise ParameterError(f"{params.corner}: icp_vctrl must rise from point to point")
        self.volts = volts
        self.up = [float(i) for i in params.icp_up]
        self.dn = [float(i) for i in params.icp_dn]

    def _lookup(self, values, v):
        volts = self.volts
        if v <= volts[0]:
            return values[0]
        if v >= volts[-1]:
            return values[-1]
        index = bisect.bisect_right(volts, v) - 1
        share = (v - volts[index]) / (volts[index + 1] - volts[index])
        return values[index] + share * (values[index + 1] - values[index])

    def currents(self, v):
        return self._lookup(self.up, v), self._lookup(self.dn, v)


def _paired(roots, name, params):
    roots = np.asarray(roots, dtype=complex)
    if roots.size and not np.allclose(np.sort_complex(roots), np.sort_complex(roots.conj()),
                                      rtol=1e-9, atol=0.0):
        raise ParameterError(f"{params.corner}: {name} holds a complex root without its conjugate")
    return roots


def regulator_state_space(params):
    """Real modal form (A, B, C, D) of Hreg from its partial fractions."""
    zeros = _paired(params.hreg_zeros, "hreg_zeros", params)
    poles = _paired(params.hreg_poles, "hreg_poles", params)
    if poles.size == 0:
        return np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
    scale = np.abs(poles).max()
    for i in range(poles.size):
        for j in range(i):
            if abs(poles[i] - poles[j]) < 1e-6 * scale:
                raise ParameterError(f"{params.corner}: hreg_poles holds the repeated pole "
                                     f"{poles[i]:.4g}, which the model cannot realise")

    # Find the residues of H(s) = k prod(s - z) / prod(s - p), unity gain at DC
    gain = (np.prod(-poles) / np.prod(-zeros)).real
    direct = gain if zeros.size == poles.size else 0.0
    blocks = []
    for i, pole in enumerate(poles):
        if pole.imag < -1e-9 * abs(pole):
            continue
        others = np.delete(poles, i)
        residue = gain * np.prod(pole - zeros) / np.prod(pole - others)
        blocks.append((pole, residue))

    # Stack one state for each real pole and two for each conjugate pair
    size = sum(1 if abs(p.imag) <= 1e-9 * abs(p) else 2 for p, _ in blocks)
    a = np.zeros((size, size))
    b = np.zeros(size)
    c = np.zeros(size)
    row = 0
    for pole, residue in blocks:
        if abs(pole.imag) <= 1e-9 * abs(pole):
            a[row, row] = pole.real
            b[row] = abs(pole)
            c[row] = residue.real / abs(pole)
            row += 1
        else:
            a[row:row + 2, row:row + 2] = [[pole.real, -pole.imag], [pole.imag, pole.real]]
            b[row] = abs(pole)
            c[row:row + 2] = [2 * residue.real / abs(pole), -2 * residue.imag / abs(pole)]
            row += 2
    return a, b, c, float(direct)


def check(params):
    """Stop on a parameter that the model cannot use, naming it."""
    params.check()
    PumpTable(params)
    regulator_state_space(params)
    return params


# Linear loop

def pump_gain(params, vctrl):
    """Small-signal pump gain at a lock point, from the side whose pulse moves there."""
    up, dn = PumpTable(params).currents(float(vctrl))
    current = {"up": up, "dn": dn}.get(params.pump_gain_side, min(up, dn))
    return current * params.pump_gain_scale


def moving_side(charge):
    """Pump side whose pulse moves at lock, from the net charge (C) of a cycle at zero lag.

    Net down charge puts the lock at a positive lag, where the up pulse widens.
    """
    return "up" if charge < 0 else "dn"


def tuning_sensitivity(params, band, vctrl):
    return float(Tuning(params).sensitivity(band, vctrl))


def filter_impedance(params, s):
    """R + 1/(sC1) in parallel with 1/(sC2)."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    s = np.asarray(s, dtype=complex)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def regulator_response(params, s):
    s = np.asarray(s, dtype=complex)
    response = np.ones_like(s)
    for zero in params.hreg_zeros:
        response = response * (1 - s / complex(zero))
    for pole in params.hreg_poles:
        response = response / (1 - s / complex(pole))
    return response


def loop_gain(params, band, vctrl, freqs):
    """L(j 2 pi f) = (Icp / 2 pi) Z (2 pi fref Sv / s) Hreg e^(-s Tref / 2).

    N does not appear because f / N = fref at lock.
    """
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    icp = pump_gain(params, vctrl)
    sv = tuning_sensitivity(params, band, vctrl)
    delay = np.exp(-s / (2 * params.fref))
    return (icp / (2 * np.pi) * filter_impedance(params, s) * 2 * np.pi * params.fref * sv / s
            * regulator_response(params, s) * delay)


def loop_phase(params, freqs):
    """Unwrapped phase of L in degrees, summed factor by factor."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    phase = np.arctan(omega * r * c1) - np.arctan(omega * r * c1 * c2 / (c1 + c2)) - np.pi
    phase = phase - omega / (2 * params.fref)
    for zero in params.hreg_zeros:
        phase = phase + np.angle(1 - 1j * omega / complex(zero))
    for pole in params.hreg_poles:
        phase = phase - np.angle(1 - 1j * omega / complex(pole))
    return np.degrees(phase)


def crossover(params, band, vctrl):
    """Crossover frequency (Hz) and phase margin (degrees) at one band and vctrl.

    Every crossing of |L| = 1 is refined by root finding. The highest is reported as the
    crossover and the worst margin over all of them as the margin.
    """
    def log_gain(log_freq):
        return np.log(np.abs(loop_gain(params, band, vctrl, 10.0 ** np.asarray(log_freq))))

    grid = np.linspace(math.log10(params.fref) - 6, math.log10(params.fref) + 1, 701)
    values = log_gain(grid)
    if not np.isfinite(values).all() or values.max() <= 0:
        raise ParameterError(f"{params.corner}: band {band} at vctrl = {vctrl:.4f} V has no "
                             f"loop gain (Sv = {tuning_sensitivity(params, band, vctrl):.3g} /V)")
    signs = np.sign(values)
    roots = []
    for i in np.nonzero(signs[:-1] != signs[1:])[0]:
        roots.append(brentq(lambda x: float(log_gain(x)), grid[i], grid[i + 1], xtol=1e-12))
    if not roots:
        raise ParameterError(f"{params.corner}: band {band} at vctrl = {vctrl:.4f} V: |L| never "
                             f"falls to 1 below {10 * params.fref:.3g} Hz")
    freqs = 10.0 ** np.asarray(roots)
    margins = 180.0 + loop_phase(params, freqs)
    return float(freqs.max()), float(margins.min())


def span_points(params):
    return [params.span_low + share * (params.span_high - params.span_low) for share in SPAN_POINTS]


def loop_figures(params):
    """Crossover and margin at every band with vctrl at 10, 50 and 90 % of the span.

    The divide ratio cancels at lock (f / N = fref), so the figures hold for every N.
    """
    check(params)
    tuning = Tuning(params)
    points = []
    for band in range(params.bands):
        for share, vctrl in zip(SPAN_POINTS, span_points(params)):
            if not tuning.low - 1e-9 <= vctrl <= tuning.high + 1e-9:
                raise ParameterError(f"{params.corner}: tune_vctrl [{tuning.low}, {tuning.high}] "
                                     f"does not cover vctrl = {vctrl:.4f} V "
                                     f"({100 * share:.0f} % of the span)")
            vctrl = min(max(vctrl, tuning.low), tuning.high)
            fc, margin = crossover(params, band, vctrl)
            points.append({
                "band": band,
                "vctrl": vctrl,
                "sv": float(tuning.sensitivity(band, vctrl)),
                "icp": pump_gain(params, vctrl),
                "fc_mhz": fc / 1e6,
                "pm_deg": margin,
            })
    bandwidths = [point["fc_mhz"] for point in points]
    return {
        "bw_min_mhz": min(bandwidths),
        "bw_max_mhz": max(bandwidths),
        "pm_min_deg": min(point["pm_deg"] for point in points),
        "points": points,
    }


def closed_loop_poles(params, band, vctrl):
    """Poles (rad/s) of L / (1 + L), the sampling delay taken as a first-order Pade term."""
    period = 1.0 / params.fref
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    gain = pump_gain(params, vctrl) * params.fref * tuning_sensitivity(params, band, vctrl)

    # Build polynomials in x = s Tref to keep the coefficients near one
    zero_time = r * c1 / period
    pole_time = r * c1 * c2 / (c1 + c2) / period
    numerator = np.array([zero_time, 1.0]) * gain * period ** 2 / (c1 + c2)
    denominator = np.polymul([1.0, 0.0, 0.0], [pole_time, 1.0])
    numerator = np.polymul(numerator, [-0.25, 1.0])
    denominator = np.polymul(denominator, [0.25, 1.0])
    for zero in params.hreg_zeros:
        numerator = np.polymul(numerator, [-1.0 / (complex(zero) * period), 1.0])
    for pole in params.hreg_poles:
        denominator = np.polymul(denominator, [-1.0 / (complex(pole) * period), 1.0])
    characteristic = np.polyadd(denominator, numerator)
    return np.roots(np.real_if_close(characteristic, tol=1e6)) / period


def settling_time_constant(params, band, vctrl):
    """Time constant (s) of the slowest closed-loop pole."""
    poles = closed_loop_poles(params, band, vctrl)
    return 1.0 / np.abs(poles.real).min()


def lock_vctrl(params, band, n, ref_period=None):
    """vctrl at which band runs at N times the reference."""
    tuning = Tuning(params)
    period = 1.0 / params.fref if ref_period is None else ref_period
    target = math.log(n / period)
    low = float(tuning.log_frequency(band, tuning.low))
    high = float(tuning.log_frequency(band, tuning.high))
    if not low <= target <= high:
        raise ParameterError(f"{params.corner}: band {band} spans {math.exp(low) / 1e9:.3f} to "
                             f"{math.exp(high) / 1e9:.3f} GHz and cannot reach "
                             f"{n / period / 1e9:.3f} GHz")
    if target == low:
        return tuning.low
    return brentq(lambda v: float(tuning.log_frequency(band, v)) - target,
                  tuning.low, tuning.high, xtol=1e-15)


def search_band(at_vmid, target, bands):
    """Band that the sequencer's binary search at vmid picks for a target frequency.

    at_vmid(band) gives a band's frequency at vmid, 0 where it does not run. Of the two bands
    around the target, the nearer one in ln f is kept.
    """
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if at_vmid(middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if 0 <= band < bands and at_vmid(band) > 0]
    if not candidates:
        raise ParameterError("no band runs at vmid")
    return min(candidates, key=lambda band: abs(math.log(at_vmid(band) / target)))


def static_offset(params, vctrl):
    """Phase error (s) at which the PFD and pump put no net charge in a cycle.

    Each pulse lasts the reset delay beyond the lag, and the dn pulse pfd_skew longer than the up
    pulse (the up pulse longer when it is negative).
    """
    up, dn = PumpTable(params).currents(vctrl)
    return _balance(params.pfd_reset, params.pfd_skew, up, dn)


def _balance(reset, skew, up, dn):
    excess = dn * (reset + max(skew, 0.0)) - up * (reset + max(-skew, 0.0))
    return excess / up if excess >= 0 else excess / dn


def pfd_skew(reset, up, dn, offset):
    """Skew of the pulses that puts the static offset where the PFD run measured it.

    up and dn are the pump's DC currents where the PFD ran, and offset the lag of zero net charge
    over the whole cycle there, so the skew carries what the DC currents leave out.
    """
    if not (up > 0 and dn > 0 and reset > 0):
        raise ParameterError(f"no pulse skew from currents {up}, {dn} A and a reset delay of {reset} s")
    excess = offset * (up if offset >= 0 else dn)
    longer_dn = (excess + up * reset) / dn - reset
    if longer_dn >= 0:
        return longer_dn
    return -((dn * reset - excess) / up - reset)


# Edge-by-edge loop

class Plant:
    """Filter and regulator as one linear system, exact between events."""

    def __init__(self, params):
        r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
        reg_a, reg_b, reg_c, reg_d = regulator_state_space(params)
        size = 2 + len(reg_b)

        # Build the running system: state [vctrl, vzero, regulator], inputs [pump current, 1]
        run = np.zeros((size + 2, size + 2))
        run[0, 0] = -1 / (r * c2)
        run[0, 1] = 1 / (r * c2)
        run[1, 0] = 1 / (r * c1)
        run[1, 1] = -1 / (r * c1)
        run[2:size, 2:size] = reg_a
        run[2:size, 0] = reg_b
        run[0, size] = 1 / c2

        # Tie vctrl to vmid with hold_tau in hold and let C1 follow through R
        hold = run.copy()
        hold[0, :] = 0.0
        hold[0, 0] = -1 / params.hold_tau
        hold[0, size + 1] = params.vmid / params.hold_tau

        self.size = size
        self.systems = {"run": run, "hold": hold}
        self.output = np.zeros(size)
        self.output[0] = reg_d
        self.output[2:] = reg_c
        self._flows = {}
        self._decompose()

    def rest(self, vctrl):
        """State settled at a constant vctrl."""
        state = np.zeros(self.size)
        state[0] = state[1] = vctrl
        if self.size > 2:
            a = self.systems["run"][2:self.size, 2:self.size]
            b = self.systems["run"][2:self.size, 0]
            state[2:] = -np.linalg.solve(a, b) * vctrl
        return state

    def flow(self, mode, step):
        """Transition matrix and input columns over one step, cached by step length."""
        key = (mode, step)
        flow = self._flows.get(key)
        if flow is None:
            if len(self._flows) > 20000:
                self._flows.clear()
            if mode in self._modes:
                flow = self._modal_flow(mode, step)
            else:
                flow = self._expm_flow(mode, step)
            self._flows[key] = flow
        return flow

    def _decompose(self):
        # Use the eigenvectors where they are well conditioned, since scipy's expm can run
        # a hundred times slower on a loaded machine through its threaded BLAS calls
        self._modes = {}
        for mode, system in self.systems.items():
            a = system[:self.size, :self.size]
            values, vectors = np.linalg.eig(a)
            if np.linalg.cond(vectors) > 1e8:
                continue
            inverse = np.linalg.inv(vectors)
            inputs = inverse @ system[:self.size, self.size:]
            small = np.abs(values) * MAX_STEP < 1e-9
            self._modes[mode] = (values, vectors, inverse, inputs, small)

    def _modal_flow(self, mode, step):
        values, vectors, inverse, inputs, small = self._modes[mode]
        exponent = values * step
        growth = np.exp(exponent)
        integral = np.empty_like(growth)
        integral[~small] = np.expm1(exponent[~small]) / values[~small]
        integral[small] = step * (1 + 0.5 * exponent[small])
        transition = ((vectors * growth) @ inverse).real
        columns = ((vectors * integral) @ inputs).real
        return transition, columns[:, 0].copy(), columns[:, 1].copy()

    def _expm_flow(self, mode, step):
        matrix = expm(self.systems[mode] * step)
        return (matrix[:self.size, :self.size], matrix[:self.size, self.size],
                matrix[:self.size, self.size + 1])

    def step(self, state, mode, step, current):
        transition, by_current, by_one = self.flow(mode, step)
        return transition @ state + by_current * current + by_one

    def vreg(self, state):
        return float(self.output @ state)


class _Pulse:
    __slots__ = ("start", "end", "lost")

    def __init__(self, start, lost=False):
        self.start = start
        self.end = None
        self.lost = lost


class Loop:
    """Edge-by-edge loop: PFD, pump, filter, regulator, ring and divider.

    Reference rising edges fall at k Tref, k = 1, 2, ... The loop starts cold (enable low)
    with the filter and regulator settled at vctrl. While enable is low nothing moves. The
    ring, divider, pump and monitor start enable_time after enable rises, and the PFD then
    runs on every edge, in hold too.
    """

    def __init__(self, params, n=8, vctrl=0.0, ref_period=None):
        check(params)
        if n != int(n) or n < 1:
            raise ValueError(f"divide ratio n = {n} must be a positive integer")
        period = 1.0 / params.fref if ref_period is None else float(ref_period)
        if not period > 0:
            raise ValueError(f"ref_period = {ref_period} must be positive")

        self.params = params
        self.tuning = Tuning(params)
        self.pump = PumpTable(params)
        self.plant = Plant(params)
        self._state = self.plant.rest(float(vctrl))
        self._slewing = None
        self._time = 0.0

        # Controls
        self._enable = False
        self._hold = False
        self._band = 0
        self._swallow = int(n) - 6
        self._changes = []
        self._change_count = 0
        self._run_at = None
        self._running = False

        # Reference, ring and divider
        self._ref_first = period
        self._ref_period = period
        self._ref_index = 0
        self._phase = 0.0
        self._count = int(n)

        # PFD and monitor
        self._up = False
        self._dn = False
        self._tail_at = None
        self._reset_at = None
        self._pulse = None
        self._samples = []
        self._below = False
        self._above = False
        self._wide = False

        self._outputs = []
        self._output_count = 0
        self.reference_edges = []
        self.divider_edges = []

    # Public state

    @property
    def time(self):
        return self._time

    @property
    def vctrl(self):
        return float(self._state[0])

    @property
    def vreg(self):
        return self.plant.vreg(self._state) if self._slewing is None else self._slewing

    @property
    def frequency(self):
        if not self._running:
            return 0.0
        return self.tuning.scalar_frequency(self._band, self.vreg)

    @property
    def divide_ratio(self):
        return 6 + self._swallow

    @property
    def ref_period(self):
        return self._ref_period

    @classmethod
    def in_lock(cls, params, band, n, ref_period=None):
        """A loop running in lock from time 0, enable high and hold low."""
        vctrl = lock_vctrl(params, band, n, ref_period)
        loop = cls(params, n=n, vctrl=vctrl, ref_period=ref_period)
        loop._check_band(band)
        loop._enable = True
        loop._band = band
        loop._running = True

        # Place the first divider edge at the static offset from the first reference edge
        offset = static_offset(params, vctrl)
        loop._phase = -loop.frequency * (loop._ref_first + offset) + n
        loop._below = vctrl < params.vlow
        loop._above = vctrl > params.vhigh
        return loop

    # Controls

    def _check_band(self, band):
        if band != int(band) or not 0 <= band < self.params.bands:
            raise ValueError(f"band = {band} is not one of the {self.params.bands} bands")

    def set_controls(self, time, enable, hold, band, swallow):
        """Logic levels from time on. N = 6 + swallow is loaded at the next divider edge."""
        if time < self._time - TIME_TOLERANCE:
            raise ValueError(f"set_controls at {time:.6e} s, before the model's time "
                             f"{self._time:.6e} s")
        time = max(time, self._time)
        self._check_band(band)
        if swallow != int(swallow) or 6 + swallow < 1:
            raise ValueError(f"swallow = {swallow} gives no divide ratio")
        self._change_count += 1
        heapq.heappush(self._changes, (float(time), self._change_count,
                                       bool(enable), bool(hold), int(band), int(swallow)))

    def set_reference(self, first_edge, period):
        """Reference edges at first_edge + k period from now on, for phase and frequency steps."""
        if not first_edge > self._time or not period > 0:
            raise ValueError(f"reference edge at {first_edge:.6e} s with period {period:.6e} s "
                             f"does not lie ahead of the model's time {self._time:.6e} s")
        self._ref_first = float(first_edge)
        self._ref_period = float(period)
        self._ref_index = 0

    # Time

    def advance(self, time):
        """Run to time and return the output events (t, name, value) after the previous time."""
        if time < self._time - TIME_TOLERANCE:
            raise ValueError(f"advance to {time:.6e} s, before the model's time {self._time:.6e} s")
        time = max(time, self._time)
        while True:
            target = min(self._next_event(), time)
            if self._integrate(target):
                continue
            self._handle_events()
            if self._time >= time:
                break

        events = []
        while self._outputs and self._outputs[0][0] <= time:
            when, _, name, value = heapq.heappop(self._outputs)
            events.append((when, name, value))
        return events

    def _emit(self, time, name, value):
        self._output_count += 1
        heapq.heappush(self._outputs, (float(time), self._output_count, name, int(value)))

    def _next_reference(self):
        return self._ref_first + self._ref_index * self._ref_period

    def _next_event(self):
        times = [self._next_reference()]
        if self._changes:
            times.append(self._changes[0][0])
        if self._run_at is not None:
            times.append(self._run_at)
        if self._reset_at is not None:
            times.append(self._reset_at)
        if self._tail_at is not None:
            times.append(self._tail_at)
        if self._samples:
            times.append(self._samples[0][0])
        return min(times)

    def _mode(self):
        return "hold" if self._running and self._hold else "run"

    def _current(self):
        # After a reset the skewed side stays on until its tail ends
        tail = self._tail_at is not None
        up_on = self._up or (tail and self.params.pfd_skew < 0)
        dn_on = self._dn or (tail and self.params.pfd_skew > 0)
        if not self._running or self._hold or not (up_on or dn_on):
            return 0.0
        vctrl = self._state[0]
        up, dn = self.pump.currents(vctrl)

        # Stop each side at its rail, since the tables hold their end values beyond the span
        if vctrl >= self.params.vdd:
            up = 0.0
        if vctrl <= 0.0:
            dn = 0.0
        return (up if up_on else 0.0) - (dn if dn_on else 0.0)

    def _integrate(self, target):
        """Advance the state to target. True when a divider edge stopped it early."""
        span = target - self._time
        if span <= 0:
            return False
        mode = self._mode()
        if not self._enable:
            self._time = target
            return False
        if not self._running:
            self._state = self.plant.step(self._state, mode, span, 0.0)
            self._slewing = None
            self._time = target
            return False

        steps = max(1, math.ceil(span / MAX_STEP - 1e-9))
        step = span / steps
        band = self._band
        frequency = self.tuning.scalar_frequency(band, self.vreg)
        for index in range(steps):
            start = self._time
            current = self._current()
            state = self.plant.step(self._state, mode, step, current)
            vreg = self._slewed(state, step)
            after = self.tuning.scalar_frequency(band, vreg)
            phase = self._phase + 0.5 * (frequency + after) * step

            # Stop at the divider edge
            if phase >= self._count:
                left = self._count - self._phase
                root = math.sqrt(max(frequency * frequency
                                     + 2 * (after - frequency) * left / step, 0.0))
                elapsed = min(max(2 * left / (frequency + root), 0.0), step)
                if elapsed > 0:
                    state = self.plant.step(self._state, mode, elapsed, current)
                    vreg = self._slewed(state, elapsed)
                else:
                    state, vreg = self._state, self.vreg
                self._monitor(start, start + elapsed, self._state[0], state[0])
                self._state = state
                self._keep_slew(vreg, state)
                self._time = start + elapsed
                self._phase = float(self._count)
                self._divider_edge()
                return True

            self._monitor(start, target if index == steps - 1 else start + step,
                          self._state[0], state[0])
            self._state = state
            self._keep_slew(vreg, state)
            self._phase = phase
            frequency = after
            self._time = target if index == steps - 1 else start + step
        return False

    def _slewed(self, state, step):
        """vreg at the end of a step, falling no faster than reg_fall_rate."""
        linear = self.plant.vreg(state)
        rate = self.params.reg_fall_rate
        if rate <= 0:
            return linear
        return max(linear, self.vreg - rate * step)

    def _keep_slew(self, vreg, state):
        self._slewing = vreg if vreg > self.plant.vreg(state) else None

    def _monitor(self, start, end, before, after):
        if not self._running:
            return
        low, high = self.params.vlow, self.params.vhigh
        below, above = after < low, after > high
        if below != self._below:
            self._emit(_crossing(start, end, before, after, low), "below", int(below))
            self._below = below
        if above != self._above:
            self._emit(_crossing(start, end, before, after, high), "above", int(above))
            self._above = above

    # Events

    def _handle_events(self):
        now = self._time
        while self._changes and self._changes[0][0] <= now:
            _, _, enable, hold, band, swallow = heapq.heappop(self._changes)
            self._apply_controls(now, enable, hold, band, swallow)
        if self._run_at is not None and self._run_at <= now:
            self._start(now)
        if self._reset_at is not None and self._reset_at <= now:
            self._reset(now)
        if self._tail_at is not None and self._tail_at <= now:
            self._tail_at = None
        while self._next_reference() <= now:
            self._reference_edge(now)
            self._ref_index += 1
        while self._samples and self._samples[0][0] <= now:
            _, _, pulse = heapq.heappop(self._samples)
            self._sample_wide(now, pulse)

    def _apply_controls(self, now, enable, hold, band, swallow):
        if enable and not self._enable:
            self._run_at = now + self.params.enable_time
        if not enable and self._enable:
            self._stop(now)
        self._enable = enable
        self._hold = hold
        self._band = band
        self._swallow = swallow

    def _start(self, now):
        self._run_at = None
        self._running = True
        self._phase = 0.0
        self._count = self.divide_ratio
        self._monitor(now, now, self.vctrl, self.vctrl)

    def _stop(self, now):
        self._run_at = None
        self._running = False
        self._up = self._dn = False
        self._reset_at = None
        self._tail_at = None
        self._pulse = None
        self._samples = []
        self._phase = 0.0
        for name in ("below", "above", "wide"):
            if getattr(self, "_" + name):
                self._emit(now, name, 0)
                setattr(self, "_" + name, False)

    def _reference_edge(self, now):
        self.reference_edges.append(now)
        if not self._running:
            return
        self._tail_at = None
        if self._reset_at is not None:
            pulse = _Pulse(now, lost=True)
        else:
            if self._pulse is None:
                self._pulse = _Pulse(now)
            pulse = self._pulse
            if not self._up:
                self._up = True
                if self._dn:
                    self._reset_at = now + self.params.pfd_reset
        sample = now + max(self.params.pfd_reset, self.params.wide_threshold) + WIDE_DELAY
        heapq.heappush(self._samples, (sample, id(pulse), pulse))

    def _divider_edge(self):
        now = self._time
        self.divider_edges.append(now)
        self._emit(now, "clk_div", 1)
        self._emit(now + 0.5 * self._count / self.frequency, "clk_div", 0)
        self._phase -= self._count
        self._count = self.divide_ratio
        if self._reset_at is not None:
            return
        self._tail_at = None
        if self._pulse is None:
            self._pulse = _Pulse(now)
        if not self._dn:
            self._dn = True
            if self._up:
                self._reset_at = now + self.params.pfd_reset

    def _reset(self, now):
        self._up = self._dn = False
        self._reset_at = None
        if self.params.pfd_skew:
            self._tail_at = now + abs(self.params.pfd_skew)
        if self._pulse is not None:
            self._pulse.end = now
            self._pulse = None

    def _sample_wide(self, now, pulse):
        # The detector flags the time between the two edges, which is the difference of the pulse widths
        if pulse.lost:
            wide = True
        else:
            if pulse.end is not None:
                second = pulse.end - self.params.pfd_reset
            elif self._reset_at is not None:
                second = self._reset_at - self.params.pfd_reset
            else:
                second = now
            wide = second - pulse.start > self.params.wide_threshold
        self._wide = wide
        self._emit(now, "wide", int(wide))


def _crossing(start, end, before, after, level):
    if after == before:
        return end
    share = min(max((level - before) / (after - before), 0.0), 1.0)
    return start + share * (end - start)


# Step responses

def phase_errors(reference_edges, divider_edges):
    """Divider edge minus reference edge, for the divider edge nearest each reference edge."""
    reference = np.asarray(reference_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    if divider.size == 0:
        raise ValueError("no divider edges to compare with the reference")
    index = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1)
    if divider.size == 1:
        return divider[0] - reference
    before = divider[index - 1]
    after = divider[index]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    return nearest - reference


def step_response(params, band, n, kind, size, cycles):
    """Phase error (s) at each reference edge after a step on a loop settled in lock.

    kind "phase" delays every reference edge by size (s); kind "freq" raises fref by the
    fraction size. The times are measured from the last reference edge before the step.
    """
    check(params)
    if kind not in ("phase", "freq"):
        raise ValueError(f"step kind '{kind}' is neither 'phase' nor 'freq'")
    if not (math.isfinite(size) and size != 0):
        raise ValueError(f"step size {size} must be finite and not zero")
    if cycles != int(cycles) or cycles < 1:
        raise ValueError(f"cycles = {cycles} must be a positive integer")

    loop = Loop.in_lock(params, band, n)
    period = loop.ref_period

    # Settle over 12 time constants of the slowest closed-loop pole
    tau = settling_time_constant(params, band, loop.vctrl)
    settle = int(min(max(math.ceil(12 * tau / period), 50), 4000))
    last = settle * period
    loop.advance(last + 0.5 * period)
    first = len(loop.reference_edges)

    # Step the reference
    if kind == "phase":
        new_period = period
        first_edge = last + period + size
    else:
        new_period = period / (1 + size)
        first_edge = last + new_period
    loop.set_reference(first_edge, new_period)
    loop.advance(first_edge + (cycles - 0.5) * new_period)

    edges = np.asarray(loop.reference_edges[first:first + cycles])
    if edges.size != cycles:
        raise RuntimeError(f"the model gave {edges.size} reference edges, not {cycles}")
    errors = phase_errors(edges, loop.divider_edges)
    return edges - last, errors


# Agreement with the transistor loop

def _first_sign(errors):
    threshold = 0.2 * np.abs(errors).max()
    index = int(np.argmax(np.abs(errors) >= threshold))
    return index, math.copysign(1.0, errors[index])


def _first_crossing(times, errors, start, sign):
    """Time at which errors first reach the opposite sign after start, or None."""
    signed = sign * errors
    later = np.nonzero(signed[start:] <= 0)[0]
    if later.size == 0:
        return None
    j = start + int(later[0])
    a, b = signed[j - 1], signed[j]
    return times[j - 1] + (times[j] - times[j - 1]) * a / (a - b)


def trajectory_terms(times, model_errors, tran_errors, step):
    """The three terms of trajectory_error in %, the crossing term None where it is not taken."""
    times = np.asarray(times, dtype=float)
    model = np.asarray(model_errors, dtype=float)
    tran = np.asarray(tran_errors, dtype=float)
    if not (times.ndim == model.ndim == tran.ndim == 1):
        raise ValueError("times and trajectories must be one-dimensional")
    if not times.size == model.size == tran.size:
        raise ValueError(f"trajectory lengths differ: {times.size} times, {model.size} model "
                         f"errors, {tran.size} transistor errors")
    if times.size < 3:
        raise ValueError(f"{times.size} reference edges, need at least 3")
    for name, values in (("times", times), ("model errors", model), ("transistor errors", tran)):
        if not np.isfinite(values).all():
            raise ValueError(f"{name} hold a value that is not finite")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step = {step} must be finite and not zero")
    if (np.diff(times) <= 0).any():
        raise ValueError("times must rise from edge to edge")
    if not 0 < times[0] <= 1.5 * (times[1] - times[0]):
        raise ValueError(f"first time {times[0]:.4g} s is not within a reference period of the "
                         "step. Give times measured from the step")
    if not np.abs(tran).max() > 0:
        raise ValueError("the transistor trajectory is zero throughout")

    # Refuse a window that ends before both runs have settled
    tail = max(5, times.size // 10)
    for name, values in (("transistor", tran), ("model", model)):
        spread = float(np.ptp(values[-tail:])) / float(np.abs(tran).max())
        if spread > SETTLED_SPREAD:
            raise ValueError(f"the {name} trajectory still moves by {100 * spread:.1f} % of the "
                             f"largest transistor error over its last {tail} edges, so it has "
                             f"not settled")

    # Largest difference
    difference = 100 * float(np.abs(model - tran).max()) / abs(step)

    # Compare the overshoot with the transistor's, or with a tenth of its largest error
    start, sign = _first_sign(tran)
    largest = float(np.abs(tran).max())
    floor = OVERSHOOT_FLOOR * largest
    tran_peak = max(0.0, float((-sign * tran[start:]).max()))
    model_peak = max(0.0, float((-sign * model[start:]).max()))
    overshoot = 100 * abs(model_peak - tran_peak) / max(tran_peak, floor)

    # Compare the first zero crossings where either run overshoots by that tenth
    crossing = None
    if max(tran_peak, model_peak) >= floor:
        tran_cross = _first_crossing(times, tran, start, sign)
        model_cross = _first_crossing(times, model, start, sign)
        if tran_cross is None:
            raise ValueError(f"the transistor trajectory never crosses zero, while the model "
                             f"overshoots by {100 * model_peak / largest:.1f} % of the largest "
                             f"error, so the run has not settled within these edges")
        if model_cross is None:
            raise ValueError(f"the model trajectory never crosses zero, while the transistor "
                             f"overshoots by {100 * tran_peak / largest:.1f} % of its largest "
                             f"error")
        crossing = float(100 * abs(model_cross - tran_cross) / tran_cross)
    return {"difference_pct": float(difference), "overshoot_pct": float(overshoot),
            "crossing_pct": crossing}


def trajectory_error(times, model_errors, tran_errors, step):
    """Agreement of the model's step response with the transistor run, in %.

    The figure is the worst of three terms, each compared on the same reference edges:
    (a) the largest |model - transistor| as a share of step, (b) the error of the overshoot
    (the peak of the sign opposite to the first error) relative to the transistor's, and
    (c) the error of the first zero-crossing time relative to the transistor's.

    times are the reference edges measured from the step, as step_response gives them. For
    a frequency step, pass the transistor's peak error as step.

    An overshoot below a tenth of the transistor's largest error is compared with that tenth,
    and (c) is taken only where either run overshoots by at least as much. A loop near
    critical damping barely swings past zero after a frequency step, and its crossing time
    would then turn on a few femtoseconds. Where (c) is taken and either run never crosses
    zero, ValueError is raised, so an unsettled run never passes. ValueError is also raised
    where either run still moves by more than 2 % of the largest transistor error over the
    last tenth of the edges (five at least).
    """
    terms = trajectory_terms(times, model_errors, tran_errors, step)
    return float(max(value for value in terms.values() if value is not None))
