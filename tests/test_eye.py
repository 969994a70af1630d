import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from bioisolink import eye, prbs

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

VDD = 1.8
ZERO, ONE = 0.90, 1.04
REF = "v(xdut.xcomparator.xlatcha.ref)"
THRESHOLD = 0.97

STEP = 50e-12
OUT_DELAY = 2e-9
DATA_DELAY = prbs.PHASE + 0.5e-9
CLOCK_EDGE = 100e-12
KICK_DELAY = 200e-12
KICK_WIDTH = 100e-12
END = prbs.START + (len(prbs.pattern()) + 1) * prbs.PERIOD

BITS = prbs.pattern()
MEASURED = range(prbs.PREAMBLE, prbs.PREAMBLE + prbs.LENGTH)
ONES = [index for index in MEASURED if BITS[index]]
ZEROS = [index for index in MEASURED if not BITS[index]]
STEADY = [index for index in MEASURED if BITS[index] == BITS[index - 1]]
TURNS = [index for index in MEASURED if BITS[index] != BITS[index - 1]]


# synthetic bench run

def staircase(time, values, delay, edge=prbs.EDGE, period=prbs.PERIOD, start=prbs.START):
    moments, levels = zip(*prbs.pwl_points(values, start=start, period=period, edge=edge, high=1.0))
    return numpy.interp(time - delay, moments, levels)


def edge_time(index):
    return prbs.START + index * prbs.PERIOD + prbs.PHASE + CLOCK_EDGE / 2


def pulses(time, heights, offset=KICK_DELAY):
    """Triangles of the given height (V) after the sampling edge of each bit index."""
    total = numpy.zeros_like(time)
    for index, height in heights.items():
        total += height * numpy.clip(1 - numpy.abs(time - edge_time(index) - offset) / KICK_WIDTH, 0, None)
    return total


def waveforms(levels=None, decisions=None, falling=False, out_kicks=None, ref_kicks=None, end=END):
    first = prbs.START - 3 * prbs.PERIOD
    time = first + STEP * numpy.arange(int(round((end - first) / STEP)) + 1)
    if levels is None:
        levels = [ONE if bit else ZERO for bit in BITS]
    if decisions is None:
        decisions = BITS

    phases = [1, 0] * (len(BITS) + 6)
    clock = VDD * staircase(time, phases, 0.0, edge=CLOCK_EDGE, period=prbs.PERIOD / 2,
                            start=first + prbs.PHASE)
    if falling:
        clock = VDD - clock

    out = staircase(time, levels, OUT_DELAY) + pulses(time, out_kicks or {})
    ref = THRESHOLD + pulses(time, ref_kicks or {})
    data = VDD * staircase(time, decisions, DATA_DELAY)
    return {"time": time, "v(out)": out, "v(clk)": clock, "v(data)": data, REF: ref}


def write_waves(path, columns):
    names = list(columns)
    numpy.savetxt(path, numpy.column_stack([columns[name] for name in names]), fmt="%.9e",
                  header=" ".join(names), comments="")
    return path


@pytest.fixture(scope="module")
def stimulus(tmp_path_factory):
    path = tmp_path_factory.mktemp("stimulus") / "prbs7.inc"
    path.write_text("\n".join(prbs.deck_lines()) + "\n")
    return path


def measure(folder, stimulus, ref=REF, **options):
    path = write_waves(folder / "prbs.txt", waveforms(**options))
    bits, start, period, skip, count = eye.read_stimulus(stimulus)
    return eye.measure(eye.read_waves(path), bits, start, period, skip, count, VDD, ref)


# known answers

def test_stimulus_round_trip(stimulus):
    bits, start, period, skip, count = eye.read_stimulus(ROOT / "benches" / "prbs7.inc")
    assert bits == BITS
    assert start == pytest.approx(100e-9)
    assert period == pytest.approx(10e-9)
    assert (skip, count) == (8, 127)
    assert eye.read_stimulus(stimulus)[0] == BITS


def test_clean_run(tmp_path, stimulus):
    result = measure(tmp_path, stimulus)
    assert result["errors"] == 0
    assert result["sampled"] == 127
    assert result["eye_mv"] == pytest.approx(140.0, abs=0.01)
    assert result["kick_mv"] == pytest.approx(0.0, abs=0.01)


def test_no_kick_without_reference(tmp_path, stimulus):
    result = measure(tmp_path, stimulus, ref=None)
    assert "kick_mv" not in result
    assert result["eye_mv"] == pytest.approx(140.0, abs=0.01)


def test_inverted_data_misses_every_bit(tmp_path, stimulus):
    result = measure(tmp_path, stimulus, decisions=[1 - bit for bit in BITS])
    assert result["errors"] == 127


@pytest.mark.parametrize("index, errors", [(ONES[30], 1), (ZEROS[-1], 1), (3, 0)])
def test_one_wrong_decision(tmp_path, stimulus, index, errors):
    decisions = list(BITS)
    decisions[index] ^= 1
    assert measure(tmp_path, stimulus, decisions=decisions)["errors"] == errors


def test_falling_edge_clock_reads_the_previous_bit(tmp_path, stimulus):
    # sampling half a bit early sees the level and decision of the bit before
    result = measure(tmp_path, stimulus, falling=True)
    assert len(TURNS) == 64
    assert result["errors"] == 64
    assert result["eye_mv"] == pytest.approx(-140.0, abs=0.01)


# worst cases in either order

@pytest.mark.parametrize("low_one, drop, high_zero, rise", [
    (ONES[1], 0.020, ZEROS[-2], 0.010),
    (ONES[-2], 0.012, ZEROS[1], 0.025),
])
def test_eye_takes_lowest_one_and_highest_zero(tmp_path, stimulus, low_one, drop, high_zero, rise):
    levels = [ONE if bit else ZERO for bit in BITS]
    levels[low_one] -= drop
    levels[high_zero] += rise

    # outliers in the open direction, and in the preamble, must not count
    levels[ONES[60]] += 0.030
    levels[ZEROS[60]] -= 0.030
    preamble_one = next(index for index in range(prbs.PREAMBLE) if BITS[index])
    preamble_zero = next(index for index in range(prbs.PREAMBLE) if not BITS[index])
    levels[preamble_one] = 0.93
    levels[preamble_zero] = 1.01

    result = measure(tmp_path, stimulus, levels=levels)
    assert result["eye_mv"] == pytest.approx(1e3 * (0.140 - drop - rise), abs=0.01)
    assert result["errors"] == 0


@pytest.mark.parametrize("early, late", [(-0.003, -0.006), (-0.006, -0.003)])
def test_kick_takes_largest_steady_dip(tmp_path, stimulus, early, late):
    kicks = {STEADY[2]: early, STEADY[-2]: late}

    # dips on a changing bit, in the preamble or after the window are left out
    kicks[TURNS[20]] = -0.020
    kicks[next(index for index in range(1, prbs.PREAMBLE) if BITS[index] == BITS[index - 1])] = -0.020
    result = measure(tmp_path, stimulus, out_kicks=kicks)
    assert result["kick_mv"] == pytest.approx(6.0, abs=0.01)


def test_kick_after_window_is_ignored(tmp_path, stimulus):
    # a dip 1 ns after the edge lies outside the 0.5 ns window
    columns = waveforms(out_kicks={STEADY[5]: -0.002})
    columns["v(out)"] += pulses(columns["time"], {STEADY[40]: -0.030}, offset=1e-9)
    waves = eye.read_waves(write_waves(tmp_path / "prbs.txt", columns))
    result = eye.measure(waves, *eye.read_stimulus(stimulus), VDD, REF)
    assert result["kick_mv"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("out_kicks, ref_kicks, expected", [
    ({STEADY[10]: 0.004}, None, 4.0),
    (None, {STEADY[10]: -0.005}, 5.0),
    ({STEADY[10]: -0.005}, {STEADY[10]: -0.005}, 0.0),
    ({STEADY[10]: -0.008}, {STEADY[10]: -0.005}, 3.0),
])
def test_kick_is_out_minus_reference(tmp_path, stimulus, out_kicks, ref_kicks, expected):
    result = measure(tmp_path, stimulus, out_kicks=out_kicks, ref_kicks=ref_kicks)
    assert result["kick_mv"] == pytest.approx(expected, abs=0.01)


# kickback at the decision instant

OP, ON = "v(xlatch.op)", "v(xlatch.on)"


def with_latch(columns, decide_after, steady_only=False):
    """op stays at vdd and on falls at 1 V/ns from decide_after past each rising edge, so the two lie
    eye.SPLIT apart eye.SPLIT ns later."""
    time = columns["time"]
    on = numpy.full_like(time, VDD)
    for index in range(len(BITS)):
        start = edge_time(index) + decide_after
        on -= numpy.clip((time - start) * 1e9, 0, VDD / 2) * (numpy.abs(time - start - 2e-9) < 2e-9)
    columns[OP], columns[ON] = numpy.full_like(time, VDD), on
    return columns


def decide(folder, stimulus, columns, split=(OP, ON)):
    waves = eye.read_waves(write_waves(folder / "prbs.txt", columns))
    return eye.measure(waves, *eye.read_stimulus(stimulus), VDD, REF, split)


STEADY_ONE = next(index for index in STEADY if BITS[index])
STEADY_ZERO = next(index for index in STEADY if not BITS[index])
AT_PEAK = KICK_DELAY - eye.SPLIT * 1e-9


@pytest.mark.parametrize("index, height, expected", [
    (STEADY_ONE, -0.004, 4.0),
    (STEADY_ZERO, 0.004, 4.0),
    (STEADY_ONE, 0.004, -4.0),
    (STEADY_ZERO, -0.004, -4.0),
])
def test_decision_counts_kicks_towards_the_wrong_bit(tmp_path, stimulus, index, height, expected):
    # the decision falls on the peak of the kick, 200 ps after the edge
    columns = with_latch(waveforms(out_kicks={index: height}), AT_PEAK)
    result = decide(tmp_path, stimulus, columns)
    assert result["kick_decision_mv"] == pytest.approx(max(expected, 0.0), abs=0.05)
    assert result["kick_mv"] == pytest.approx(4.0, abs=0.01)


def test_decision_on_the_kick_flank(tmp_path, stimulus):
    # 50 ps after the peak the triangular kick has fallen to half, while the window still sees the peak
    columns = with_latch(waveforms(out_kicks={STEADY_ONE: -0.004}), AT_PEAK + 50e-12)
    result = decide(tmp_path, stimulus, columns)
    assert result["kick_decision_mv"] == pytest.approx(2.0, abs=0.05)
    assert result["kick_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.003, -0.006), (-0.006, -0.003)])
def test_decision_takes_the_largest(tmp_path, stimulus, first, second):
    ones = [index for index in STEADY if BITS[index]]
    columns = with_latch(waveforms(out_kicks={ones[1]: first, ones[-2]: second}), AT_PEAK)
    assert decide(tmp_path, stimulus, columns)["kick_decision_mv"] == pytest.approx(6.0, abs=0.05)


def test_decision_helping_kicks_only(tmp_path, stimulus):
    # every kick pushes towards the right bit, so the figure is the smallest help, below zero
    kicks = {STEADY_ONE: 0.003, STEADY_ZERO: -0.005}
    steady = [index for index in STEADY if index not in kicks]
    columns = with_latch(waveforms(out_kicks=kicks | {index: 0.002 * (1 if BITS[index] else -1) for index in steady}), AT_PEAK)
    assert decide(tmp_path, stimulus, columns)["kick_decision_mv"] == pytest.approx(-2.0, abs=0.05)


def test_undecided_latch_is_refused(tmp_path, stimulus):
    columns = with_latch(waveforms(), KICK_DELAY)
    columns[ON] = numpy.full_like(columns["time"], VDD)
    with pytest.raises(eye.EyeError, match="did not decide"):
        decide(tmp_path, stimulus, columns)


def test_decision_needs_its_columns(tmp_path, stimulus):
    with pytest.raises(eye.EyeError, match=r"lack v\(xlatch\.op\)"):
        decide(tmp_path, stimulus, waveforms())
    waves = eye.read_waves(write_waves(tmp_path / "prbs.txt", with_latch(waveforms(), KICK_DELAY)))
    with pytest.raises(eye.EyeError, match="needs the reference column"):
        eye.measure(waves, *eye.read_stimulus(stimulus), VDD, None, (OP, ON))


# missing and garbled inputs

def test_short_run_is_refused(tmp_path, stimulus):
    with pytest.raises(eye.EyeError, match=r"sampled \d+ of the 127 bits"):
        measure(tmp_path, stimulus, end=prbs.START + 100 * prbs.PERIOD)


def test_missing_files(tmp_path):
    with pytest.raises(eye.EyeError, match="can't read the waveforms"):
        eye.read_waves(tmp_path / "absent.txt")
    with pytest.raises(eye.EyeError, match="can't read the stimulus"):
        eye.read_stimulus(tmp_path / "absent.inc")


@pytest.mark.parametrize("name, message", [
    ("eye_short_row.txt", r"eye_short_row.txt:3: 4 columns where the header names 5"),
    ("eye_not_number.txt", r"eye_not_number.txt:4: not a row of numbers"),
    ("eye_time_falls.txt", r"the time column must rise"),
    ("eye_header_only.txt", r"holds no waveform"),
])
def test_garbled_waves(name, message):
    with pytest.raises(eye.EyeError, match=message):
        eye.read_waves(CASES / name)


def test_missing_column(stimulus):
    waves = eye.read_waves(CASES / "eye_no_data.txt")
    with pytest.raises(eye.EyeError, match=r"lack v\(data\)"):
        eye.measure(waves, *eye.read_stimulus(stimulus), VDD)


def test_missing_reference_column(tmp_path, stimulus):
    columns = waveforms()
    del columns[REF]
    waves = eye.read_waves(write_waves(tmp_path / "prbs.txt", columns))
    with pytest.raises(eye.EyeError, match="lack v\\(xdut"):
        eye.measure(waves, *eye.read_stimulus(stimulus), VDD, REF)


@pytest.mark.parametrize("name, message", [
    ("eye_stimulus_no_source.inc", r"no PWL photocurrent source ipd"),
    ("eye_stimulus_no_params.inc", r"lacks t_start, t_bit, n_skip or n_bits"),
    ("eye_stimulus_dark.inc", r"never rises"),
    ("eye_stimulus_unit_suffix.inc", r"eye_stimulus_unit_suffix.inc"),
    ("eye_stimulus_odd_pwl.inc", r"eye_stimulus_odd_pwl.inc"),
])
def test_garbled_stimulus(name, message):
    with pytest.raises(eye.EyeError, match=message):
        eye.read_stimulus(CASES / name)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "bioisolink.eye", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path, stimulus):
    waves = write_waves(tmp_path / "prbs.txt", waveforms(out_kicks={STEADY[3]: -0.0045}))
    result = run_cli("--waves", str(waves), "--stimulus", str(stimulus), "--vdd", "1.8", "--ref", REF.upper())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"errors", "eye_mv", "kick_mv"}
    assert int(figures["errors"]) == 0
    assert float(figures["eye_mv"]) == pytest.approx(140.0, abs=0.01)
    assert float(figures["kick_mv"]) == pytest.approx(4.5, abs=0.01)

    plain = run_cli("--waves", str(waves), "--stimulus", str(stimulus), "--vdd", "1.8")
    assert plain.returncode == 0, plain.stderr
    assert "kick_mv" not in plain.stdout


@pytest.mark.parametrize("waves, stimulus_name, message", [
    ("eye_time_falls.txt", None, "the time column must rise"),
    ("eye_no_data.txt", None, r"lack v\(data\)"),
    ("absent.txt", None, "can't read the waveforms"),
    ("eye_no_data.txt", "eye_stimulus_no_source.inc", "no PWL photocurrent source"),
    ("eye_no_data.txt", "eye_stimulus_unit_suffix.inc", "eye_stimulus_unit_suffix.inc"),
])
def test_cli_reports_bad_input(stimulus, waves, stimulus_name, message):
    source = CASES / stimulus_name if stimulus_name else stimulus
    result = run_cli("--waves", str(CASES / waves), "--stimulus", str(source), "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("eye: error: ")
    assert re.search(message, result.stderr)
