"""Reference spur at the lock point"""

import math

import numpy as np
from scipy.interpolate import CubicHermiteSpline

from riolock import blocks, model

FREF = blocks.FREF
TREF = 1 / FREF

# Reference harmonics read on vreg, each giving its own pair of sidebands
HARMONICS = 4
SAMPLES_PER_PERIOD = 1000

# Read window, in reference periods
WINDOW_PERIODS = 2
SETTLE_TAUS = 5

# The regulator at the lock band's load and the pump's dummy branch settle more slowly than
# the regulator poles fitted at band 3. At ss the fundamental on vreg falls by about 28 times
# a reference period (a time constant near 0.75 ns), so the read never starts sooner than
# five of those after the first edge.
SETTLE_LEAST = 3.75e-9

# The two cases' divider lags sit this far apart, around the given offset. The lag at which
# vctrl holds still is taken between them, or at most one spacing beyond either.
LAG_STEP = 4e-12
REACH = 1.0

# Settled when every period of the window gives the same fundamental where vctrl holds
# still, to this share of it plus a floor
PERIOD_TOLERANCE = 0.02
PERIOD_FLOOR = 0.05e-6

# Where the fundamental still moves, the deck runs again with its read this many reference
# periods later. At tt, 105 C, 0.665 V the drift of vctrl in each case still changes until about
# 7.5 ns, so the read at 3.75 ns moves by 1.26 uV between periods and the read 4 periods later
# within 0.001 uV. A read that still moves after the last delay gives the spur at its bound,
# the window's fundamental plus the spread between its periods.
LATER_PERIODS = (0, 4, 12)

# Maximum step of the deck. At tt the fundamental on vreg at 10 ps lies within 0.5 % of a
# 1 ps run for a quarter of its CPU, and 25 ps saves little more. At the default abstol and
# chgtol ngspice stops the deck with "timestep too small" near the first edges from 10 ps up.
# With the PFD's 8-fin output pull-downs it can still stop at 10 ps, so the deck then runs again
# at half the step.
STEP = 10e-12
OPTIONS = ".option method=trap rshunt=1e9 abstol=1e-13 chgtol=1e-16"
EDGE = 20e-12
LEAD = 0.1e-9


class SpurError(RuntimeError):
    """A spur run or reading that failed."""


# Ripple reading

def ripple_tones(time, signal, start, periods, frequency=FREF, harmonics=HARMONICS):
    """Drift and reference harmonics of a signal over whole periods from start.

    The drift is the straight line through the mean of each period, so any periodic content
    leaves it alone. Each tone is the complex peak amplitude of the detrended signal at k times
    the frequency, with phase taken from start.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise SpurError(f"time ({time.shape}) and signal ({signal.shape}) must be matching series")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise SpurError("the waveform holds NaN or infinite values")
    if (np.diff(time) <= 0).any():
        raise SpurError("time is not strictly increasing")
    if not (frequency > 0 and periods >= 2 and int(periods) == periods and harmonics >= 1):
        raise SpurError(f"{periods} periods at {frequency} Hz and {harmonics} harmonics make no window")
    periods = int(periods)
    period = 1 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1]:
        raise SpurError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                        f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = np.count_nonzero((time > start) & (time < stop))
    if inside < 4 * harmonics * periods:
        raise SpurError(f"{inside} samples in the window, too few for {harmonics} harmonics")

    # Resample at the middle of equal slices
    count = periods * SAMPLES_PER_PERIOD
    phase = (np.arange(count) + 0.5) / SAMPLES_PER_PERIOD
    values = np.interp(start + phase * period, time, signal)

    # Fit a line through the period means
    means = values.reshape(periods, SAMPLES_PER_PERIOD).mean(axis=1)
    centres = np.arange(periods) + 0.5
    slope, _ = np.polyfit(centres, means, 1)
    detrended = values - slope * (phase - periods / 2)

    # Take the harmonics over the whole window, and the fundamental of each period
    tones = np.array([2 * np.mean(detrended * np.exp(-2j * np.pi * k * phase))
                      for k in range(1, harmonics + 1)])
    rotation = np.exp(-2j * np.pi * phase).reshape(periods, SAMPLES_PER_PERIOD)
    each = 2 * np.mean(detrended.reshape(periods, SAMPLES_PER_PERIOD) * rotation, axis=1)
    return {"mean": float(means.mean()), "slope": float(slope / period), "tones": tones,
            "period_tones": each}


def spur_dbc(amplitude, kvco_hz_per_v, harmonic=1, fref=FREF):
    """Sideband, in dBc, of a ring whose supply carries a sine of this peak amplitude at
    harmonic times fref.

    The ring's frequency moves by Kvreg A, so the FM index is beta = Kvreg A / (k fref). For
    small beta each sideband lies J1(beta) / J0(beta), close to beta / 2, below the carrier.
    """
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise SpurError(f"ripple amplitude {amplitude} V")
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise SpurError(f"ring gain {kvco_hz_per_v} Hz/V must be positive")
    if not (harmonic >= 1 and fref > 0):
        raise SpurError(f"harmonic {harmonic} of {fref} Hz")
    beta = kvco_hz_per_v * amplitude / (harmonic * fref)
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def zero_drift(lags, slopes, tones):
    """Divider lag at which vctrl holds still, its place between the two lags (0 at the first,
    1 at the second) and the tones there, all by linear interpolation.

    A later divider edge lengthens the up pulse, so vctrl must drift upward faster at the later lag.
    """
    (early, late), (slope_early, slope_late) = lags, slopes
    if not late > early:
        raise SpurError(f"lags {early * 1e12:.2f} and {late * 1e12:.2f} ps: the second must be the later")
    if not slope_late > slope_early:
        raise SpurError(f"vctrl drifts {slope_early * 1e-3:+.4f} mV/us at {early * 1e12:.2f} ps and "
                        f"{slope_late * 1e-3:+.4f} mV/us at {late * 1e12:.2f} ps; a later divider "
                        "edge must raise it")
    share = -slope_early / (slope_late - slope_early)
    tones = np.asarray(tones[0]) + share * (np.asarray(tones[1]) - np.asarray(tones[0]))
    return early + share * (late - early), share, tones


def period_spread(each):
    """Largest difference between the periods' fundamentals."""
    each = np.asarray(each)
    if each.size < 2:
        raise SpurError(f"{each.size} periods cannot show that the ripple has settled")
    if not np.isfinite(each).all():
        raise SpurError("a period's fundamental is not finite")
    return float(np.max(np.abs(each[:, None] - each[None, :])))


def allowed_spread(fundamental):
    return PERIOD_TOLERANCE * fundamental + PERIOD_FLOOR


def settled(each, fundamental):
    """Largest difference between the periods' fundamentals, which must lie within the tolerance."""
    spread = period_spread(each)
    if not spread <= allowed_spread(fundamental):
        raise SpurError(f"the fundamental on vreg moves by {spread * 1e6:.3f} uV from period to period "
                        f"against {fundamental * 1e6:.3f} uV, not settled")
    return spread


def bounded_tones(tones, spread):
    """Tones at the bound of a read that still moves: each harmonic's magnitude raised by the
    spread of the fundamental between periods, or by its own share of that spread where larger."""
    tones = np.asarray(tones)
    if not (math.isfinite(spread) and spread >= 0):
        raise SpurError(f"spread {spread} V")
    fundamental = abs(tones[0])
    if not fundamental > 0:
        raise SpurError("no fundamental to bound")
    return np.abs(tones) + np.maximum(spread, np.abs(tones) * spread / fundamental)


# Lock point

def ring_load(tuning, band, vreg):
    """Running ring's current and conductance at vreg, from the band's tuning rows.

    The current is a cubic Hermite curve through the rows, whose slope at each row is the
    conductance measured there.
    """
    rows = sorted(tuning.points.get(band, []), key=lambda row: row["vreg"])
    if len(rows) < 2:
        raise SpurError(f"band {band} has {len(rows)} tuning rows, need 2")
    volts = [row["vreg"] for row in rows]
    if not volts[0] <= vreg <= volts[-1]:
        raise SpurError(f"vreg {vreg:.4f} V lies outside band {band}'s tuning rows "
                        f"({volts[0]:.4f} to {volts[-1]:.4f} V)")
    curve = CubicHermiteSpline(volts, [row["current"] for row in rows],
                               [row["conductance"] for row in rows])
    current, conductance = float(curve(vreg)), float(curve.derivative()(vreg))
    if not (current > 0 and conductance > 0):
        raise SpurError(f"band {band} at vreg {vreg:.4f} V: current {current:.4g} A and "
                        f"conductance {conductance:.4g} S")
    return vreg, current, conductance


def search_band(params, n):
    """Band that the sequencer's binary search at vmid picks for N times the reference."""
    tuning = model.Tuning(params)
    return model.search_band(lambda band: math.exp(float(tuning.log_frequency(band, params.vmid))),
                             n * params.fref, params.bands)


def deck_taus(params):
    """Time constants of the deck's poles: R with C1 and C2 in series, and the regulator's
    closed loop."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    taus = {"filter R C2": r * c1 * c2 / (c1 + c2)}
    for index, pole in enumerate(params.hreg_poles):
        taus[f"regulator pole {index + 1}"] = 1 / abs(complex(pole).real)
    return taus


def lock_inputs(result, params, n=8):
    """Arguments of reference_spur at the lock point for N times the reference, from the blocks
    bench's result after finish_blocks and the parameters fitted to it.

    The band is the one the search picks, the offset the PFD run's static phase error, and
    Kvreg N fref times the ring's Sv against vreg there.
    """
    band = search_band(params, n)
    vctrl = model.lock_vctrl(params, band, n)
    vreg = result["vreg_at"](band, vctrl)
    tuning = result["tuning"]
    return {"band": band, "vctrl": vctrl, "offset": blocks.pfd_offset(result["figures"]),
            "kvco_hz_per_v": n * params.fref * tuning.sv(band, vreg),
            "load": ring_load(tuning, band, vreg), "taus": deck_taus(params)}


# Spur deck

def spur_deck(vctrl, lags, source, fins, stop, step):
    cases, ics, probes = [], [], []
    for index, lag in enumerate(lags):
        cases.append(f"xcase{index} vdd enable vctrl{index} vreg{index} spur_case lag={lag:.5e}")
        ics.append(f"v(vctrl{index})={vctrl:.5f} v(xcase{index}.xfilter.vzero)={vctrl:.5f} "
                   f"v(xcase{index}.xpfd.q_b_up)={{vdd}} v(xcase{index}.xpfd.q_b_dn)={{vdd}}")
        probes += [f"v(vctrl{index})", f"v(vreg{index})"]
    high = TREF / 2 - EDGE
    return f"""* riolock reference spur on the ring's stand-in
.include header.spice
.include cells.spice
.subckt spur_case vdd enable vctrl vreg params: lag=0
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vref ref_src 0 pulse({{vdd}} 0 {LEAD:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {TREF:.4e})
vdiv div_src 0 pulse({{vdd}} 0 {{{LEAD:.4e} + lag}} {EDGE:.4e} {EDGE:.4e} {high:.4e} {TREF:.4e})
xref 0 vdd ref_src ref INVx2_ASAP7_75t_L
xdiv 0 vdd div_src div INVx2_ASAP7_75t_L
xpfd ref div up up_b dn dn_b wide vdd 0 pfd
xwide 0 vdd wide wide_b INVx2_ASAP7_75t_L
vhold hold 0 0
xpump up up_b dn dn_b hold enable vref_cp vmid vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter
xreg vctrl vreg enable ibias_reg vdd 0 regulator
nload vreg vreg sload 0 nmos_lvt l=20n nfin={fins:.4f}
vsload sload 0 {source:.5f}
.ends
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
{chr(10).join(cases)}
* Both flip-flops start reset, since the detector's dynamic nodes have no DC value, and the
* filter starts charged to the lock point.
.ic {' '.join(ics)}
{OPTIONS}
.control
set wr_singlescale
set numdgt=15
set wr_vecnames
save {' '.join(probes)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata spur.txt {' '.join(probes)}
.endc
.end
"""


def _read_case(wave, index, lag, start, say):
    vreg = ripple_tones(wave["time"], wave[f"v(vreg{index})"], start, WINDOW_PERIODS)
    vctrl = ripple_tones(wave["time"], wave[f"v(vctrl{index})"], start, WINDOW_PERIODS)
    say(f"spur: divider {lag * 1e12:.2f} ps late: vctrl {vctrl['mean'] * 1e3:.3f} mV drifting "
        f"{vctrl['slope'] * 1e-3:+.4f} mV/us, vreg {vreg['mean'] * 1e3:.3f} mV with "
        f"{abs(vreg['tones'][0]) * 1e6:.2f} uV at {FREF / 1e6:.0f} MHz")
    return vctrl["slope"], vreg


def reference_spur(folder, header, netlist, vctrl, offset, kvco_hz_per_v, load, taus, band=None,
                   vdd=None, say=print):
    """Ripple at the reference harmonics on vreg at the lock point, and the spurs it puts on the ring.

    load is the running ring's (vreg, current, conductance) and taus the deck's pole time
    constants by name. Two cases run with the divider edge LAG_STEP apart around offset, and the
    tones are taken at the lag where vctrl holds still.
    """
    space = blocks.Workspace(folder, header, netlist, vdd)
    first = len(blocks.LEDGER)
    source, fins = blocks.standins(folder, header, netlist, [load], vdd=space.vdd)[0]
    slowest = max(taus, key=taus.get)
    settle = max(SETTLE_TAUS * taus[slowest], SETTLE_LEAST)
    where = "" if band is None else f" in band {band}"
    say(f"spur: lock point vctrl {vctrl:.4f} V{where}, Kvreg {kvco_hz_per_v / 1e9:.2f} GHz/V, ring "
        f"stand-in {fins:.1f} fins from {source:.4f} V; poles "
        + ", ".join(f"{name} {tau * 1e9:.3f} ns" for name, tau in taus.items())
        + f"; read {settle * 1e9:.2f} ns after the first edge")

    # Run two lags around the offset, again around the lag found if it lies too far out, and
    # again with the read later while the fundamental still moves between periods
    centre, recentred, later, attempt = offset, False, 0, 0
    while True:
        lags = (centre - LAG_STEP / 2, centre + LAG_STEP / 2)
        start = LEAD + settle + LATER_PERIODS[later] * TREF
        stop = start + WINDOW_PERIODS * TREF + 0.05e-9
        space.run_stepped(f"spur{attempt}", lambda step: spur_deck(vctrl, lags, source, fins, stop, step), STEP)
        attempt += 1
        wave = space.table("spur.txt", [f"v({name}{index})" for index in range(2)
                                        for name in ("vctrl", "vreg")])
        slopes, readings = zip(*[_read_case(wave, index, lag, start, say) for index, lag in enumerate(lags)])
        lag, share, tones = zero_drift(lags, slopes, [reading["tones"] for reading in readings])
        if not -REACH <= share <= 1 + REACH:
            if recentred:
                raise SpurError(f"vctrl holds still with the divider {lag * 1e12:.2f} ps late, still too far "
                                f"from {lags[0] * 1e12:.2f} and {lags[1] * 1e12:.2f} ps")
            say(f"spur: vctrl holds still with the divider {lag * 1e12:.2f} ps late, too far from the "
                "lags run, so the cases run again around it")
            centre, recentred = lag, True
            continue

        # Check that every period gives the same fundamental where vctrl holds still
        early, late = (reading["period_tones"] for reading in readings)
        each = early + share * (late - early)
        spread = period_spread(each)
        allowed = allowed_spread(abs(tones[0]))
        say("spur: fundamental of each period " + ", ".join(f"{abs(value) * 1e6:.3f}" for value in each)
            + f" uV read {(start - LEAD) * 1e9:.2f} ns after the first edge, within {spread * 1e6:.3f} uV "
            f"against {allowed * 1e6:.3f} uV allowed")
        if spread <= allowed or later + 1 == len(LATER_PERIODS):
            break
        later += 1
        say(f"spur: the fundamental still moves, so the deck runs again with its read "
            f"{LATER_PERIODS[later]} periods later")

    # Bound a read that still moves after the last delay
    bounded = spread > allowed
    magnitudes = np.abs(tones)
    if bounded:
        magnitudes = bounded_tones(tones, spread)
        low = spur_dbc(max(abs(tones[0]) - spread, 0.0), kvco_hz_per_v)
        high = spur_dbc(magnitudes[0], kvco_hz_per_v)
        say(f"spur: the fundamental still moves by {spread * 1e6:.3f} uV between periods "
            f"{(start - LEAD) * 1e9:.2f} ns after the first edge, so each harmonic is taken at its bound, "
            f"the fundamental at {magnitudes[0] * 1e6:.3f} uV ({low:.1f} to {high:.1f} dBc at 1 x fref)")

    # Convert each harmonic to its sidebands
    spurs = [spur_dbc(float(magnitude), kvco_hz_per_v, k) for k, magnitude in enumerate(magnitudes, start=1)]
    for k, (magnitude, spur) in enumerate(zip(magnitudes, spurs), start=1):
        say(f"spur: {k * FREF / 1e6:.0f} MHz on vreg {magnitude * 1e6:.2f} uV peak, "
            f"sidebands at {spur:.1f} dBc")
    worst = int(np.argmax(spurs))
    cpu = sum(seconds for _, seconds in blocks.LEDGER[first:])
    say(f"spur: vctrl holds still with the divider {lag * 1e12:.2f} ps late ({offset * 1e12:.2f} ps "
        f"given); worst sideband {spurs[worst]:.1f} dBc at {worst + 1} x fref; {cpu:.1f} s of CPU")
    return {"spur_dbc": float(spurs[worst]), "spur_harmonic": worst + 1,
            "ripple_mv": float(magnitudes[0] * 1e3), "spur_lag_ps": float(lag * 1e12),
            "spurs_dbc": [float(value) for value in spurs], "cpu_s": cpu,
            "spur_spread_uv": spread * 1e6, "spur_read_ns": (start - LEAD) * 1e9, "spur_bounded": bounded}
