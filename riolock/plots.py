"""Tuning-curve plot from the blocks bench's fitted parameters"""

import argparse
import sys
from pathlib import Path

import numpy as np

from riolock.model import Tuning
from riolock.params import ParameterError, Params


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="params.toml of a blocks run, one a corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        tuning_plot([Path(path) for path in args.params], args.out)
    except ParameterError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: tuning curves written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
