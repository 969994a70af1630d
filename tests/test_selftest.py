import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from bioisolink import eye, selftest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

VDD = 1.8
PERIOD = 10e-9
EDGE = 100e-12
FIRST = 5e-9
DELAY_B = 2e-9
CLOCK_TO_CODE = 0.4e-9
STEP = 50e-12
CYCLES = 80

# codes as the sequencer steps them: the edge index on which each code ends
ENDS = {0: 30, 2: 50, 4: 70}
LEVELS = {0: 0.90, 2: 0.975, 4: 1.05}
REF_A, REF_B = 0.97, 0.935
BUMP_WIDTH = 100e-12


def rising(index):
    return FIRST + index * PERIOD + EDGE / 2


def fired_b(index):
    """Rise of latch B's clock after the falling edge that follows rising edge index."""
    return FIRST + index * PERIOD + PERIOD / 2 + DELAY_B + EDGE / 2


def square(time, starts, width, edge=EDGE):
    total = numpy.zeros_like(time)
    for start in starts:
        total += numpy.clip((time - start) / edge, 0, 1) - numpy.clip((time - start - width) / edge, 0, 1)
    return total


def bumps(time, heights):
    """Triangles of the given height (V) centred on the given instants."""
    total = numpy.zeros_like(time)
    for moment, height in heights.items():
        total += height * numpy.clip(1 - numpy.abs(time - moment) / BUMP_WIDTH, 0, None)
    return total


def code_at(time, ends=ENDS):
    code = numpy.zeros(len(time), dtype=int)
    previous = None
    for value, index in ends.items():
        start = rising(previous) + CLOCK_TO_CODE if previous is not None else -1.0
        code[(time >= start) & (time < rising(index) + CLOCK_TO_CODE)] = value
        previous = index
    return code


def waveforms(out_bumps=None, ref_a_bumps=None, ref_b_bumps=None, ends=ENDS, cycles=CYCLES, latch_b=True):
    time = STEP * numpy.arange(int(round((FIRST + cycles * PERIOD) / STEP)) + 1)
    edges = [FIRST + index * PERIOD for index in range(cycles)]
    clock = VDD * square(time, edges, PERIOD / 2 - EDGE)
    starts = [FIRST + index * PERIOD + PERIOD / 2 + DELAY_B for index in range(cycles)] if latch_b else []
    clock_b = VDD * square(time, starts, PERIOD / 2 - EDGE)
    code = code_at(time, ends)
    out = numpy.array([LEVELS.get(value, 0.9) for value in code]) + bumps(time, out_bumps or {})
    columns = {"time": time, selftest.CLOCK: clock, selftest.CLOCK_B: clock_b, selftest.OUT: out,
               selftest.REF_A: REF_A + bumps(time, ref_a_bumps or {}),
               selftest.REF_B: REF_B + bumps(time, ref_b_bumps or {})}
    for bit, name in enumerate(selftest.INJECTOR):
        columns[name] = VDD * ((code >> bit) & 1).astype(float)
    return columns


def write_waves(path, columns):
    names = list(columns)
    numpy.savetxt(path, numpy.column_stack([columns[name] for name in names]), fmt="%.9e",
                  header=" ".join(names), comments="")
    return path


def measure(folder, columns):
    return selftest.margins(eye.read_waves(write_waves(folder / "selftest.txt", columns)), VDD)


# known answers

def test_clean_run(tmp_path):
    result = measure(tmp_path, waveforms())
    # latch A is not read at code 2
    expected = {"margin_a0_mv": 70.0, "margin_b0_mv": 35.0, "margin_b2_mv": 40.0, "margin_a4_mv": 80.0,
                "margin_b4_mv": 115.0}
    assert set(result) == set(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("code, height, name, expected", [
    (0, 0.020, "margin_a0_mv", 50.0),
    (4, -0.020, "margin_a4_mv", 60.0),
])
def test_sign_follows_the_expected_decision(tmp_path, code, height, name, expected):
    # a bump towards the threshold eats margin whichever way the latch must read
    result = measure(tmp_path, waveforms(out_bumps={rising(ENDS[code] - 2): height}))
    assert result[name] == pytest.approx(expected, abs=0.01)


def test_bump_away_from_the_threshold_leaves_the_margin(tmp_path):
    result = measure(tmp_path, waveforms(out_bumps={rising(ENDS[0] - 2): -0.020, rising(ENDS[4] - 2): 0.020}))
    assert result["margin_a0_mv"] == pytest.approx(70.0, abs=0.01)
    assert result["margin_a4_mv"] == pytest.approx(80.0, abs=0.01)


def test_reference_enters_with_its_sign(tmp_path):
    result = measure(tmp_path, waveforms(ref_a_bumps={rising(ENDS[4] - 1): 0.010},
                                         ref_b_bumps={fired_b(ENDS[4] - 1): 0.015, fired_b(ENDS[0] - 1): -0.015}))
    assert result["margin_a4_mv"] == pytest.approx(70.0, abs=0.01)
    assert result["margin_b4_mv"] == pytest.approx(100.0, abs=0.01)
    assert result["margin_b0_mv"] == pytest.approx(20.0, abs=0.01)


# worst cases in either order

@pytest.mark.parametrize("early, late", [(0.004, 0.009), (0.009, 0.004)])
def test_takes_the_smallest_of_the_samples(tmp_path, early, late):
    end = ENDS[4]
    result = measure(tmp_path, waveforms(out_bumps={rising(end - 4): -early, rising(end - 1): -late,
                                                    fired_b(end - 4): -late, fired_b(end - 1): -early}))
    assert result["margin_a4_mv"] == pytest.approx(71.0, abs=0.01)
    assert result["margin_b4_mv"] == pytest.approx(106.0, abs=0.01)


@pytest.mark.parametrize("moment", [
    rising(ENDS[4] - 5),
    rising(ENDS[4]),
    rising(ENDS[4] - 2) + PERIOD / 2,
])
def test_instants_outside_the_samples_are_left_out(tmp_path, moment):
    # the fifth edge back, the edge that changes the code, and a falling edge
    result = measure(tmp_path, waveforms(out_bumps={moment: -0.030}))
    assert result["margin_a4_mv"] == pytest.approx(80.0, abs=0.01)


def test_latch_b_reads_on_its_own_clock(tmp_path):
    # a dip on latch B's instant moves only its margin, and one on latch A's edge only A's
    result = measure(tmp_path, waveforms(out_bumps={fired_b(ENDS[2] - 3): -0.012, rising(ENDS[4] - 3): -0.007}))
    assert result["margin_b2_mv"] == pytest.approx(28.0, abs=0.01)
    assert result["margin_b0_mv"] == pytest.approx(35.0, abs=0.01)
    assert result["margin_a4_mv"] == pytest.approx(73.0, abs=0.01)
    assert result["margin_b4_mv"] == pytest.approx(115.0, abs=0.01)


# missing and garbled inputs

def test_missing_column(tmp_path):
    columns = waveforms()
    del columns[selftest.REF_B]
    with pytest.raises(eye.EyeError, match=r"lack v\(xdut\.xcomparator\.xlatchb\.ref\)"):
        measure(tmp_path, columns)


def test_sequence_that_stops_is_refused(tmp_path):
    with pytest.raises(eye.EyeError, match="never leaves code 4"):
        measure(tmp_path, waveforms(ends={0: 30, 2: 50, 4: 200}))


def test_idle_latch_b_is_refused(tmp_path):
    with pytest.raises(eye.EyeError, match="latch B did not fire"):
        measure(tmp_path, waveforms(latch_b=False))


def test_short_run_is_refused(tmp_path):
    with pytest.raises(eye.EyeError, match="rising edges"):
        measure(tmp_path, waveforms(cycles=4))


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "bioisolink.selftest", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path):
    waves = write_waves(tmp_path / "selftest.txt", waveforms())
    result = run_cli("--waves", str(waves), "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 5
    assert float(figures["margin_b2_mv"]) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("eye_short_row.txt", r"eye_short_row.txt:3: 4 columns where the header names 5"),
    ("eye_not_number.txt", r"not a row of numbers"),
    ("eye_no_data.txt", r"lack v\(xdut\.xcomparator\.clk_hi\)"),
    ("absent.txt", "can't read the waveforms"),
])
def test_cli_reports_bad_input(name, message):
    result = run_cli("--waves", str(CASES / name), "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("selftest: error: ")
    assert re.search(message, result.stderr)
