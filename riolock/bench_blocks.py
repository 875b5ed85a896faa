"""Block bench at one corner"""

import argparse
import cmath
import math
import sys

from riolock import blocks, measure, merge, sim
from riolock.params import ParameterError


FORMATS = {
    "span_low_v": ".4f", "span_high_v": ".4f", "pump_mismatch_pct": ".2f",
    "icp_up_ua_10": ".2f", "icp_up_ua_50": ".2f", "icp_up_ua_90": ".2f",
    "icp_dn_ua_10": ".2f", "icp_dn_ua_50": ".2f", "icp_dn_ua_90": ".2f",
    "band_low_ghz": ".4f", "band_high_ghz": ".4f", "band_overlap_pct": ".1f", "tune_check_pct": ".3f",
    "reg_pm_deg": ".1f", "reg_bw_mhz": ".1f", "reg_step_unsettled_pct": ".2f",
    "supply_sens_pct": ".4f", "supply_step_pct": ".4f", "supply_step_model_pct": ".4f",
    "pfd_reset_ps": ".1f", "pfd_gain_up_ua": ".2f", "pfd_gain_dn_ua": ".2f", "pfd_window_ps": ".1f",
    "pfd_window_lag_ps": ".1f", "pfd_zero_charge_fc": ".3f", "pfd_static_ps": ".2f",
    "divider_wrong_counts": "d", "divider_max_ghz": ".3f", "cold_start_ns": ".1f",
    "cold_start_peak_ma": ".2f", "restart_peak_ma": ".2f",
}


# Groups below this share of the regulator's noise, or of the supply path's whole, are summed
SMALL_SHARE = 1e-4

# errors of the jitter, spur and area steps
LATE_ERRORS = (blocks.BlockError, measure.WaveformError, ParameterError, RuntimeError, ValueError, ImportError)


def say(text):
    print(f"blocks: {text}", flush=True)


def setup(corner=None):
    """Work folder, corner, supply, header and leaf-cell netlist, from signoff or built here."""
    corner, work, header, netlist, vdd = sim.bench_inputs("blocks", corner)

    # Every deck here is nominal, so unit transistors in parallel run as one device. The area
    # counts every drawn instance, so it keeps the netlist as drawn.
    merged = merge.merge_units(netlist)
    say(f"netlist: {merged.summary()}")
    return corner, work, header, merged.text, netlist, vdd


def failed(error):
    print(f"blocks: error: {error}", file=sys.stderr)
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 1


def report_cpu(first=0):
    for name, seconds in blocks.LEDGER[first:]:
        say(f"cpu: {name} {seconds:.1f} s")


def regulator_parts(found, work, header, netlist, vdd):
    """Print the regulator's noise at vreg and the supply's path to vreg by device group at the
    jitter's worst point. These gate nothing, so a failed read is printed and the bench goes on."""
    try:
        index = found["estimates"].index(found["worst"])
        point, (source, fins), spectrum = found["points"][index], found["standins"][index], found["regulated"][index]
    except (KeyError, ValueError, IndexError, TypeError) as error:
        say(f"regulator noise by device: failed: no worst point ({error})")
        say(f"supply path by device: failed: no worst point ({error})")
        return
    where = str(point)

    # Noise by device group
    try:
        parts = blocks.noise_by_group(spectrum.devices, spectrum.frequency)
        own = [(name, value) for name, value in parts if name != blocks.STANDIN]
        total = sum(value for _, value in own)
        if not total > 0:
            raise blocks.BlockError("the regulator and bias give no noise")
        say(f"regulator noise by device at {where}: {math.sqrt(total) * 1e9:.3f} nV/rtHz at vreg at "
            f"{blocks.NOISE_AT / 1e6:.0f} MHz from the regulator and bias, .noise on the running ring's stand-in")
        shown = [(name, value) for name, value in own if value >= SMALL_SHARE * total]
        for name, value in shown:
            say(f"regulator noise by device: {name} {value / total * 100:.2f} % "
                f"({math.sqrt(value) * 1e9:.3f} nV/rtHz)")
        rest = [value for name, value in own if value < SMALL_SHARE * total]
        if rest:
            say(f"regulator noise by device: {len(rest)} more groups, each under {SMALL_SHARE * 100:.2f} %, "
                f"{sum(rest) / total * 100:.3f} % together")
        standin = dict(parts).get(blocks.STANDIN)
        if standin is not None:
            say(f"regulator noise by device: the stand-in {blocks.STANDIN}, the ring's own and left out, "
                f"{math.sqrt(standin) * 1e9:.3f} nV/rtHz")
    except LATE_ERRORS + (ZeroDivisionError,) as error:
        say(f"regulator noise by device: failed: {error}")

    # Supply path by device group
    try:
        paths, whole = blocks.supply_paths(work / "supply_paths", header, netlist, point.vctrl, source, fins, vdd=vdd)
        added = sum(value for _, value in paths)
        say(f"supply path by device at {where}: |vreg/vdd| {abs(whole):.5f} at {blocks.PATH_AT / 1e6:.0f} MHz "
            f"with every group driven, {abs(added):.5f} as the sum of the parts "
            f"({(abs(added) / abs(whole) - 1) * 100:+.3f} %), .ac with each group's supply terminals on a source of its own")
        for name, value in paths:
            if abs(value) >= SMALL_SHARE * abs(whole):
                say(f"supply path by device: {name} {abs(value):.5f} at {math.degrees(cmath.phase(value)):+.1f} deg")
        rest = [value for name, value in paths if abs(value) < SMALL_SHARE * abs(whole)]
        if rest:
            say(f"supply path by device: {len(rest)} more groups, each under {SMALL_SHARE * 100:.2f} % of the whole, "
                f"{abs(sum(rest)):.2e} together")
    except LATE_ERRORS + (ZeroDivisionError,) as error:
        say(f"supply path by device: failed: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    args = parser.parse_args(argv)

    try:
        corner, work, header, netlist, drawn, vdd = setup(args.corner)
    except ValueError as error:
        return failed(error)
    say(f"corner {corner}, vdd {vdd} V, folder {work}")
    try:
        result = blocks.measure_blocks(work, header, netlist, vdd, say)
        blocks.finish_blocks(result, work, header, netlist, say)
    except (blocks.BlockError, measure.WaveformError, RuntimeError) as error:
        return failed(error)

    # Block figures
    figures = result["figures"]
    for name, form in FORMATS.items():
        print(f"{name} = {figures[name]:{form}}")
    report_cpu()

    # Model from these figures alone
    try:
        params = blocks.fit_params(result, corner)
        (work / "params.toml").write_text(params.to_toml())
        say(f"model parameters written to {work / 'params.toml'}")
        from riolock import logic_run, model
        loop = model.loop_figures(params)
        for point in loop.get("points", []):
            say("model: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                      for key, value in point.items()))
        print(f"pll_bw_min_mhz = {loop['bw_min_mhz']:.2f}")
        print(f"pll_bw_max_mhz = {loop['bw_max_mhz']:.2f}")
        print(f"pll_pm_deg = {loop['pm_min_deg']:.1f}")
        locks = logic_run.lock_times(work / "params.toml", work / "logic")
        say("lock: " + ", ".join(f"N = {n} in {seconds * 1e6:.2f} us" for n, seconds in sorted(locks.items())))
        print(f"lock_time_us = {max(locks.values()) * 1e6:.3f}")
    except (ParameterError, RuntimeError, ImportError) as error:
        return failed(error)

    # Random jitter at every lock point
    say("jitter: an estimate from .noise of each block on its own transistors and the ring's ISF, "
        "shaped by the model's loop at this corner, since ngspice has no periodic noise analysis "
        "and its devices are silent in transient")
    first = len(blocks.LEDGER)
    try:
        from riolock import jitter, plots
        found = blocks.random_jitter(result, params, work, header, netlist, say)
        worst = found["worst"]
        split = worst.split()
        say(f"jitter: worst at {worst.point} ({worst.point.f0 / 1e9:.1f} GHz), "
            f"{worst.jitter * 1e12:.3f} ps rms from 100 kHz to 200 MHz: "
            + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in split.items()) + " ps")
        parts = jitter.ring_split(params, found["rings"], worst)
        say("jitter: the ring's share by its own parts: "
            + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in parts.items()) + " ps")
        table = work / "phase_noise.txt"
        jitter.write_table(table, worst, f"blocks bench, {corner}: phase noise at {worst.point} "
                                         f"(model loop, .noise and ISF)")
        plots.phase_noise_plot(table, work / "phase_noise.png")
        say(f"jitter: phase noise by source written to {table} and {work / 'phase_noise.png'}")
    except LATE_ERRORS as error:
        return failed(error)
    report_cpu(first)
    print(f"rj_ps = {worst.jitter * 1e12:.2f}")

    # Regulator noise and supply path by device at the jitter's worst point
    first = len(blocks.LEDGER)
    regulator_parts(found, work, header, netlist, vdd)
    report_cpu(first)

    # Reference spur at the 3.2 GHz lock point, and the area of devices and passives
    first = len(blocks.LEDGER)
    try:
        from riolock import area, spur
        found = spur.reference_spur(work / "spur", header, netlist, **spur.lock_inputs(result, params),
                                    vdd=vdd, say=say)
        counted = area.active_area(drawn, say=say)
    except LATE_ERRORS as error:
        return failed(error)
    report_cpu(first)
    print(f"spur_dbc = {found['spur_dbc']:.1f}")
    print(f"spur_read_ns = {found['spur_read_ns']:.2f}")
    print(f"spur_spread_uv = {found['spur_spread_uv']:.3f}")
    print(f"spur_bounded = {int(found['spur_bounded'])}")
    print(f"active_area_um2 = {counted['active_area_um2']:.0f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
