"""Plots for the datasheet: the PRBS eye at the slicer input.

`python3 -m bioisolink.plot eye WAVES --stimulus INC --vdd V --out PNG`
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["eye"])
    parser.add_argument("waves")
    parser.add_argument("--stimulus", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="PRBS7, 100 Mb/s, tt, core extracted")
    args = parser.parse_args(argv)
    try:
        bits, start, period, skip, count = eye.read_stimulus(args.stimulus)
        result = eye_plot(eye.read_waves(args.waves), bits, start, period, skip, count, args.vdd, args.out, args.title)
    except eye.EyeError as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 2
    print(f"errors = {result['errors']}\neye_mv = {result['eye_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
