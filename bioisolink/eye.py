"""Errors, vertical eye and kickback of a PRBS run, from the waveforms that the prbs bench writes.

The bench writes its waveforms with `set wr_singlescale` and `set wr_vecnames`, so the file has one header line
of vector names and one row of numbers per time point.
"""

import argparse
import math
import re
import sys

import numpy

from . import prbs

KICK_WINDOW = 0.5e-9
KICK_REFERENCE = 50e-12
SPLIT = 0.05


class EyeError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as stream:
            lines = [line for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise EyeError(f"can't read the waveforms: {error}") from None
    if len(lines) < 3:
        raise EyeError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise EyeError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise EyeError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise EyeError(f"{path}: the time column must rise and every value must be finite")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_stimulus(path):
    """(bits, start, period, skip, count) from the PWL include that the bench used."""
    try:
        text = open(path).read()
    except OSError as error:
        raise EyeError(f"can't read the stimulus: {error}") from None
    params = dict(re.findall(r"(\w+)=([-+.\deE]+)", " ".join(re.findall(r"(?m)^\.param (.*)$", text))))
    source = re.search(r"(?m)^ipd .*pwl\(([^)]*)\)", text)
    try:
        start, period = float(params["t_start"]), float(params["t_bit"])
        skip, count = int(params["n_skip"]), int(params["n_bits"])
    except (KeyError, ValueError):
        raise EyeError(f"{path} lacks t_start, t_bit, n_skip or n_bits") from None
    if not source:
        raise EyeError(f"{path} has no PWL photocurrent source ipd")
    try:
        values = [float(word) for word in source[1].split()]
    except ValueError:
        raise EyeError(f"{path}: the PWL of ipd must be plain numbers, without SPICE suffixes") from None
    if len(values) < 4 or len(values) % 2:
        raise EyeError(f"{path}: the PWL of ipd needs pairs of time and current")
    times, levels = numpy.array(values[0::2]), numpy.array(values[1::2])
    if numpy.any(numpy.diff(times) < 0):
        raise EyeError(f"{path}: the PWL times of ipd must not fall")
    centres = start + (numpy.arange(skip + count) + 0.5) * period
    current = numpy.interp(centres, times, levels)
    high = levels.max()
    if high <= 0:
        raise EyeError(f"{path}: the photocurrent never rises")
    return [int(level > high / 2) for level in current], start, period, skip, count


def rising_edges(time, signal, level):
    above = signal > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def measure(waves, bits, start, period, skip, count, vdd, ref=None, split=None):
    """{'errors', 'eye_mv', 'kick_mv', 'kick_decision_mv', 'sampled'} over the bits skip .. skip + count - 1.

    ref names the latch's filtered threshold; without it no kickback is measured. kick_mv is the largest
    excursion of out - ref within KICK_WINDOW of a steady bit's edge. split names the latch's two
    regenerating nodes; the decision instant is where they first lie SPLIT apart after the edge, and
    kick_decision_mv is the largest excursion of out - ref there towards the wrong decision (a kick that
    helps the decision counts as negative).
    """
    if split and not ref:
        raise EyeError("the decision instant needs the reference column too")
    for name in ("time", "v(out)", "v(clk)", "v(data)", *[ref] * bool(ref), *(split or ())):
        if name not in waves:
            raise EyeError(f"the waveforms lack {name}")
    time = waves["time"]
    edges = rising_edges(time, waves["v(clk)"], vdd / 2)
    ones, zeros, errors, kicks, decisions, sampled = [], [], 0, [], [], set()
    difference = waves["v(out)"] - waves[ref] if ref else None
    spread = numpy.abs(waves[split[0]] - waves[split[1]]) if split else None
    for edge in edges:
        index = int(math.floor((edge - start) / period))
        if not skip <= index < skip + count or edge + 0.45 * period > time[-1]:
            continue
        sampled.add(index)
        bit = bits[index]
        level = numpy.interp(edge, time, waves["v(out)"])
        (ones if bit else zeros).append(level)
        decided = numpy.interp(edge + 0.45 * period, time, waves["v(data)"]) > vdd / 2
        errors += decided != bool(bit)
        if difference is not None and bits[index - 1] == bit:
            before = numpy.interp(edge - KICK_REFERENCE, time, difference)
            window = (time >= edge) & (time <= edge + KICK_WINDOW)
            if window.any():
                kicks.append(numpy.max(numpy.abs(difference[window] - before)))
            if spread is not None:
                moved = numpy.interp(decision_instant(time, spread, edge, period), time, difference) - before
                decisions.append(-moved if bit else moved)
    if len(sampled) != count:
        raise EyeError(f"the clock sampled {len(sampled)} of the {count} bits")
    if not ones or not zeros:
        raise EyeError("the pattern needs both ones and zeros")
    result = {"errors": errors, "eye_mv": 1e3 * (min(ones) - max(zeros)), "sampled": len(sampled)}
    if difference is not None:
        result["kick_mv"] = 1e3 * max(kicks) if kicks else float("nan")
    if spread is not None:
        result["kick_decision_mv"] = 1e3 * max(decisions) if decisions else float("nan")
    return result


def decision_instant(time, spread, edge, period):
    """The first moment after the edge at which the latch's nodes lie SPLIT apart, within half a period."""
    after = numpy.nonzero((time > edge) & (time < edge + period / 2) & (spread >= SPLIT))[0]
    if not len(after):
        raise EyeError(f"the latch did not decide within half a period of the edge at {edge:.4e} s")
    index = after[0]
    if index == 0 or spread[index - 1] >= SPLIT:
        return time[index]
    share = (SPLIT - spread[index - 1]) / (spread[index] - spread[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", required=True)
    parser.add_argument("--stimulus", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ref", help="the column of the filtered threshold, for the kickback")
    parser.add_argument("--split", help="the two columns of the latch's regenerating nodes, comma between")
    args = parser.parse_args(argv)
    try:
        bits, start, period, skip, count = read_stimulus(args.stimulus)
        split = args.split.lower().split(",") if args.split else None
        if split and len(split) != 2:
            raise EyeError("--split names exactly two columns")
        result = measure(read_waves(args.waves), bits, start, period, skip, count, args.vdd,
                         args.ref and args.ref.lower(), split)
    except EyeError as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 2
    for name in ("errors", "eye_mv", "kick_mv", "kick_decision_mv"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
