"""Plots for the datasheet, from the files that the sign-off benches write.

`python3 -m bioisolink.plot eye WAVES --stimulus INC --vdd V --out PNG`
`python3 -m bioisolink.plot curves SPEC_FOLDER --out FOLDER` (transimpedance, noise density, trim levels)
"""

import argparse
import sys

import numpy

from . import eye


def eye_plot(waves, bits, start, period, skip, count, vdd, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, out = waves["time"], waves["v(out)"]
    edges = eye.rising_edges(time, waves["v(clk)"], vdd / 2)
    result = eye.measure(waves, bits, start, period, skip, count, vdd)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    grid = numpy.linspace(-period, period, 201)
    for edge in edges:
        index = int(numpy.floor((edge - start) / period))
        if skip < index < skip + count - 1:
            axes.plot(grid * 1e9, numpy.interp(edge + grid, time, out), color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the sampling edge (ns)")
    axes.set_ylabel("out (V)")
    axes.set_title(f"{title}: eye {result['eye_mv']:.0f} mV, {result['errors']} errors", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    return result


CORNERS = {"tt": "tt, 1.8 V, 27 C", "slow_cold": "ss, 1.62 V, -40 C", "fast_hot": "ff, 1.98 V, 85 C"}


class PlotError(Exception):
    pass


def read_columns(path, count):
    """The first `count` columns of a wrdata file with a header line and a rising first column."""
    try:
        columns = list(eye.read_waves(path).values())
    except eye.EyeError as error:
        raise PlotError(str(error)) from error
    if len(columns) < count:
        raise PlotError(f"{path} holds fewer than {count} columns")
    return columns[:count]


def read_levels(path):
    try:
        levels = [float(word) for word in open(path).read().split()]
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if len(levels) != 16:
        raise PlotError(f"{path} holds {len(levels)} levels, not 16")
    return levels


def finish(figure, axes, path, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def curves(spec, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, label in CORNERS.items():
        frequency, zt = read_columns(f"{spec}/ac/{corner}/zt_dark.txt", 2)
        axes.semilogx(frequency, zt, label=label)
    axes.set_xlim(1e5, 3e9)
    finish(figure, axes, f"{folder}/transimpedance.png", "frequency (Hz)", "transimpedance (dBOhm)",
           "transimpedance, 1 pF photodiode, dark, core extracted")
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, label in CORNERS.items():
        frequency, density = read_columns(f"{spec}/noise/{corner}/density_dark.txt", 2)
        axes.loglog(frequency, density * 1e12, label=label)
    finish(figure, axes, f"{folder}/noise_density.png", "frequency (Hz)", "input noise (pA/sqrt(Hz))",
           "input-referred noise density, dark, core extracted, .noise")
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, label in CORNERS.items():
        axes.plot(range(16), read_levels(f"{spec}/dac/{corner}/levels.txt"), marker="o", markersize=3,
                  label=label)
    axes.axhline(0.9, color="gray", linewidth=0.8, linestyle="--")
    finish(figure, axes, f"{folder}/trim_levels.png", "trim code", "dark level of out (V)",
           "output level against trim code, core extracted")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["eye", "curves"])
    parser.add_argument("source", help="the prbs waves for an eye, the spec folder of a sign-off run for curves")
    parser.add_argument("--stimulus")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="PRBS7, 100 Mb/s, tt, core extracted")
    args = parser.parse_args(argv)
    if args.kind == "curves":
        try:
            curves(args.source, args.out)
        except PlotError as error:
            print(f"plot: error: {error}", file=sys.stderr)
            return 2
        return 0
    if args.stimulus is None or args.vdd is None:
        parser.error("an eye needs --stimulus and --vdd")
    try:
        bits, start, period, skip, count = eye.read_stimulus(args.stimulus)
        result = eye_plot(eye.read_waves(args.source), bits, start, period, skip, count, args.vdd, args.out, args.title)
    except eye.EyeError as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 2
    print(f"errors = {result['errors']}\neye_mv = {result['eye_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
