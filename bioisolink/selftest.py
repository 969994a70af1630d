"""Margins of the self-test samples, from the waveforms that the selftest bench writes.

The sequencer changes the injector code on the clock edge of its last sample. Its four samples of a code read
latch A's decisions on the four rising edges before that edge, and latch B's decisions on the first rise of
its delayed clock after each of them. A margin is out minus the latch's copied threshold at such an instant,
signed so that it is positive where the latch must read 1 and negated where it must read 0. A latch that the
sequencer does not read at a code gets no margin there.
"""

import argparse
import sys

import numpy

from .eye import EyeError, read_waves, rising_edges

CLOCK = "v(clk)"
CLOCK_B = "v(xdut.xcomparator.clk_hi)"
OUT = "v(out)"
REF_A = "v(xdut.xcomparator.xlatcha.ref)"
REF_B = "v(xdut.xcomparator.xlatchb.ref)"
INJECTOR = ("v(xdut.inj0)", "v(xdut.inj1)", "v(xdut.inj2)")

SAMPLES = 4
# (data, above) per code, None where the sequencer does not read the latch
EXPECTED = {0: (0, 0), 2: (None, 1), 4: (1, 1)}


def codes(waves, times, vdd):
    """The injector code at each of the given times."""
    total = numpy.zeros(len(times), dtype=int)
    for bit, name in enumerate(INJECTOR):
        total += (numpy.interp(times, waves["time"], waves[name]) > vdd / 2).astype(int) << bit
    return total


def margins(waves, vdd):
    """{'margin_a0_mv', 'margin_b0_mv', ...}: the smallest margin of each latch over the samples of each code."""
    for name in ("time", CLOCK, CLOCK_B, OUT, REF_A, REF_B, *INJECTOR):
        if name not in waves:
            raise EyeError(f"the waveforms lack {name}")
    time = waves["time"]
    edges = rising_edges(time, waves[CLOCK], vdd / 2)
    if len(edges) < SAMPLES + 2:
        raise EyeError(f"the clock has only {len(edges)} rising edges")
    period = numpy.median(numpy.diff(edges))
    before = codes(waves, edges - period / 4, vdd)
    after = codes(waves, edges + period / 4, vdd)
    later = rising_edges(time, waves[CLOCK_B], vdd / 2)

    result = {}
    for code, (data, above) in EXPECTED.items():
        changes = numpy.nonzero((before == code) & (after != code))[0]
        if not len(changes):
            raise EyeError(f"the injector never leaves code {code}")
        last = changes[0]
        if last < SAMPLES:
            raise EyeError(f"code {code} ends before {SAMPLES} clock cycles")
        worst_a, worst_b = [], []
        for index in range(last - SAMPLES, last):
            edge, next_edge = edges[index], edges[index + 1]
            fired = later[(later > edge) & (later < next_edge)]
            if not len(fired):
                raise EyeError(f"latch B did not fire between the edges at {edge:.4e} s and {next_edge:.4e} s")
            level_a = numpy.interp(edge, time, waves[OUT]) - numpy.interp(edge, time, waves[REF_A])
            level_b = numpy.interp(fired[0], time, waves[OUT]) - numpy.interp(fired[0], time, waves[REF_B])
            worst_a.append(level_a if data else -level_a)
            worst_b.append(level_b if above else -level_b)
        if data is not None:
            result[f"margin_a{code}_mv"] = 1e3 * min(worst_a)
        if above is not None:
            result[f"margin_b{code}_mv"] = 1e3 * min(worst_b)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        result = margins(read_waves(args.waves), args.vdd)
    except EyeError as error:
        print(f"selftest: error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
