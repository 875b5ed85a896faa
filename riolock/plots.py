"""Plots from the blocks bench's results"""

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

from riolock import jitter
from riolock.model import Tuning
from riolock.params import ParameterError, Params
from riolock.regulator_sheet import SheetError as RegulatorSheetError


def tuning_plot(paths, out):
    """Ring frequency of every band over vctrl, one panel a corner, from blocks runs' params.toml."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sets = [Params.from_toml(path) for path in paths]
    figure, axes = plt.subplots(1, len(sets), figsize=(3.2 * len(sets), 3.4), sharey=True, squeeze=False)
    for axis, params in zip(axes[0], sets):
        tuning = Tuning(params)
        volts = np.linspace(params.tune_vctrl[0], params.tune_vctrl[-1], 200)
        for band in range(params.bands):
            axis.plot(volts, np.exp(tuning.log_frequency(band, volts)) / 1e9, linewidth=1, label=f"{band}")
            axis.plot(params.tune_vctrl, np.array(params.tune_freq[band]) / 1e9, ".", color="gray", markersize=3)

        # Mark the locked targets and the ends of the middle 80 % of the span
        for target in (2.4, 2.8, 3.2):
            axis.axhline(target, color="gray", linewidth=0.5, linestyle=":")
        span = params.span_high - params.span_low
        for edge in (params.span_low + 0.1 * span, params.span_low + 0.9 * span):
            axis.axvline(edge, color="gray", linewidth=0.5, linestyle="--")
        axis.set_title(params.corner)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("ring frequency (GHz)")
    axes[0][-1].legend(title="band", fontsize=6, title_fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def phase_noise_plot(table, out):
    """L(f) of each noise source and their total at one lock point, from the blocks bench's table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    title, columns = jitter.read_table(table)
    freqs = columns.pop("frequency")
    total = columns.pop("total")
    figure, axis = plt.subplots(figsize=(5.4, 3.6))
    for name, psd in columns.items():
        axis.semilogx(freqs, jitter.dbc(np.maximum(psd, 1e-30)), linewidth=1, label=name)
    axis.semilogx(freqs, jitter.dbc(total), color="black", linewidth=1.8, label="total")

    # Show 50 dB below the total's peak, where the small sources stop mattering
    top = float(jitter.dbc(total).max())
    axis.set_ylim(top - 50, top + 5)
    axis.set_xlim(freqs[0], freqs[-1])
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(textwrap.fill(title, 70), fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def regulator_loop_plot(table, out):
    """Loop gain and phase of the regulator, nominal at each span point and the mismatch seeds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from riolock import measure
    from riolock.regulator_sheet import read_loop_table

    title, columns = read_loop_table(table)
    freqs = columns.pop("frequency")
    names = [name[:-3] for name in columns if name.endswith("_db")]
    nominal = [name for name in names if name.startswith("span")]
    seeds = [name for name in names if not name.startswith("span")]
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5.4, 4.6), sharex=True)

    # Seeds first, thin and grey, under the nominal curves
    for name in seeds:
        gain_axis.semilogx(freqs, columns[f"{name}_db"], color="0.75", linewidth=0.6)
        phase_axis.semilogx(freqs, columns[f"{name}_deg"], color="0.75", linewidth=0.6)
    for name in nominal:
        gain = columns[f"{name}_db"]
        phase = columns[f"{name}_deg"]
        loop = 10 ** (gain / 20) * np.exp(1j * np.radians(phase))
        crossover, margin = measure.loop_margin(freqs, loop)
        label = f"{name[4:]} % of span, {margin:.1f} deg at {crossover / 1e6:.0f} MHz"
        line, = gain_axis.semilogx(freqs, gain, linewidth=1.2, label=label)
        phase_axis.semilogx(freqs, phase, linewidth=1.2, color=line.get_color())

        # Mark the margin at the unity-gain frequency
        at = float(np.interp(np.log(crossover), np.log(freqs), phase))
        phase_axis.plot([crossover, crossover], [-180, at], color=line.get_color(), linewidth=2)
        gain_axis.plot(crossover, 0, "o", color=line.get_color(), markersize=3)
    if seeds:
        gain_axis.plot([], [], color="0.75", linewidth=0.6, label=f"{len(seeds)} mismatch seeds at 10 %")

    gain_axis.axhline(0, color="gray", linewidth=0.5)
    phase_axis.axhline(-180, color="gray", linewidth=0.5, linestyle="--")
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_xlim(freqs[0], freqs[-1])
    gain_axis.set_ylim(-40, 45)
    phase_axis.set_ylim(-270, 10)
    gain_axis.set_title(textwrap.fill(title, 70), fontsize=8)
    gain_axis.legend(fontsize=6, loc="lower left")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="*", help="params.toml of a blocks run, one a corner")
    parser.add_argument("--phase-noise", help="phase_noise.txt of a blocks run, in place of params")
    parser.add_argument("--regulator-loop", help="loop_gain.txt of a regulator_sheet run, in place of params")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if sum(bool(item) for item in (args.params, args.phase_noise, args.regulator_loop)) != 1:
        parser.error("give either params files, --phase-noise or --regulator-loop")
    try:
        if args.regulator_loop:
            regulator_loop_plot(args.regulator_loop, args.out)
            print(f"plots: regulator loop gain written to {args.out}")
        elif args.phase_noise:
            phase_noise_plot(args.phase_noise, args.out)
            print(f"plots: phase noise by source written to {args.out}")
        else:
            tuning_plot([Path(path) for path in args.params], args.out)
            print(f"plots: tuning curves written to {args.out}")
    except (ParameterError, jitter.JitterError, RegulatorSheetError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
