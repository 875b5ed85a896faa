"""Stated loop parameter sets for the logic bench"""

import math
from pathlib import Path

import numpy as np

from riolock.params import Params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VMID = 0.4
SHAPE_V = 0.2
TUNE_VCTRL = [round(0.02 * k, 2) for k in range(36)]
PUMP_VCTRL = [round(0.05 * k, 2) for k in range(15)]


def tuning(band_mid, step, gain):
    """Rows of f(band, v) with Sv = gain at vmid, falling with vctrl as a supply-tuned ring's does."""
    rows = []
    for band in range(8):
        centre = band_mid * step ** band
        rows.append([float(f"{centre * math.exp(gain * SHAPE_V * (1 - math.exp(-(v - VMID) / SHAPE_V))):.6g}")
                     for v in TUNE_VCTRL])
    return rows


def pump(current, mismatch):
    """Up and down currents that hold within the span and fall off towards the rails."""
    up = [current * (1 + mismatch / 2) * max(0.05, min(1.0, (0.7 - v) / 0.15)) for v in PUMP_VCTRL]
    down = [current * (1 - mismatch / 2) * max(0.05, min(1.0, v / 0.15)) for v in PUMP_VCTRL]
    return [float(f"{i:.4g}") for i in up], [float(f"{i:.4g}") for i in down]


def make(corner, band_mid, step, gain, current, scale=1.0, regulator_hz=250e6, mismatch=0.02,
         pfd_reset=40e-12, wide_threshold=38e-12, hold_tau=10e-9):
    up, down = pump(current, mismatch)
    return Params(
        corner=corner, fref=400e6, vdd=0.7,
        vmid=VMID, vlow=0.32, vhigh=0.48, span_low=0.30, span_high=0.50,
        tune_vctrl=TUNE_VCTRL, tune_freq=tuning(band_mid, step, gain),
        hreg_zeros=[], hreg_poles=[-2 * math.pi * regulator_hz],
        icp_vctrl=PUMP_VCTRL, icp_up=up, icp_dn=down,
        pfd_reset=pfd_reset, wide_threshold=wide_threshold,
        r_ohm=1e3 * scale, c1_f=32e-12 * scale, c2_f=320e-15 * scale,
        enable_time=200e-9, hold_tau=hold_tau,
    ).check()


# Each entry: file stem, what the set represents, and its parameters.
SETS = [
    ("typical", "Typical loop: band step 1.25 at vmid, Sv 6 /V at vmid, 40 uA pump, "
                "passives as drawn, regulator pole at 250 MHz.",
     make("typical", 2.9e9 / 1.25 ** 3, 1.25, 6.0, 40e-6)),
    ("slow", "Slow loop: ring 8 % slower, Sv 5 /V, 36 uA pump, passives 1.2 times, "
             "regulator pole at 105 MHz, 50 ps PFD reset and wide window.",
     make("slow", 2.67e9 / 1.25 ** 3, 1.25, 5.0, 36e-6, scale=1.2, regulator_hz=105e6,
          pfd_reset=50e-12, wide_threshold=50e-12, hold_tau=14e-9)),
    ("fast", "Fast loop: ring 7 % faster, Sv 7.5 /V, 44 uA pump, passives 0.8 times, "
             "regulator pole at 600 MHz, 30 ps PFD reset and 32 ps wide window.",
     make("fast", 3.1e9 / 1.25 ** 3, 1.25, 7.5, 44e-6, scale=0.8, regulator_hz=600e6,
          pfd_reset=30e-12, wide_threshold=32e-12, hold_tau=7e-9)),
    ("band0", "Narrow bands (step 1.45, Sv 3 /V): 2.4 GHz only in band 0, which counts 34 at vmid.",
     make("band0", 2.4e9 * 34 / 32, 1.45, 3.0, 80e-6)),
    ("band7", "Narrow bands (step 1.45, Sv 3 /V): 3.2 GHz only in band 7, which counts 30.5 at vmid.",
     make("band7", 3.2e9 * 30.5 / 32 / 1.45 ** 7, 1.45, 3.0, 80e-6)),
    ("step", "Narrow bands (step 1.4, Sv 3 /V): 2.8 GHz lies 0.9 of a band step above band 3's vmid, "
             "beyond vhigh in band 3.",
     make("step", 2.8e9 / 1.4 ** 0.9 / 1.4 ** 3, 1.4, 3.0, 80e-6)),
    ("unreachable", "Ring too slow: band 7 tops out below 3.2 GHz even with vctrl at the supply.",
     make("unreachable", 1.9e9 / 1.3 ** 7, 1.3, 3.0, 80e-6)),
    ("held", "Typical loop with band 3 at vmid 0.25 % below 3.2 GHz, for a loop held there.",
     make("held", 3.2e9 * (1 - 0.0025) / 1.25 ** 3, 1.25, 6.0, 40e-6)),
]


def main():
    for stem, about, params in SETS:
        path = CASES / f"logic_{stem}.toml"
        header = (f"# {about}\n"
                  "# Stated parameter set of the logic bench, not a fit. "
                  "Written by tb/logic_cases.py, which is the place to change it.\n")
        path.write_text(header + params.to_toml())
        Params.from_toml(path)
        print(f"logic cases: wrote {path.relative_to(ROOT)}", flush=True)

        # show where each target lands
        for n in (6, 7, 8):
            target = n * params.fref
            lnf = np.log(np.asarray(params.tune_freq))
            counts = [32 * math.exp(np.interp(VMID, params.tune_vctrl, row)) / target for row in lnf]
            reach = [b for b, row in enumerate(lnf)
                     if math.exp(np.interp(params.vlow, params.tune_vctrl, row)) <= target
                     <= math.exp(np.interp(params.vhigh, params.tune_vctrl, row))]
            print(f"    N = {n}: counts at vmid {' '.join(f'{c:.1f}' for c in counts)}; "
                  f"reachable in bands {reach}", flush=True)


if __name__ == "__main__":
    main()
