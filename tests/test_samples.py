import subprocess
import sys
from pathlib import Path

import pytest

from bioisolink import samples

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "samples_values.csv"


def write(folder, rows):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},fast_hot sample {sample},{value},,schematic\n"
                                                              for row, sample, value in rows))
    return path


# known answers

def test_reads_the_corner_only():
    values = samples.read_values(KNOWN, "fast_hot")
    assert sorted(values) == [1, 2, 4, 5]
    assert values[2] == {"selftest": 0.0, "margin_b4": -4.5}
    assert samples.read_values(KNOWN, "tt") == {3: {"selftest": 1.0, "margin_b4": -90.0}}


def test_failing_and_missing_samples():
    # sample 2 fails, sample 3 gave no value at fast_hot
    passing, failing, ranges = samples.summary(samples.read_values(KNOWN, "fast_hot"), 5, "selftest", 1)
    assert passing == [1, 4, 5]
    assert failing == [2, 3]
    assert ranges["margin_b4"] == (-4.5, 40.0)


def test_record_lists_each_failing_sample():
    text = samples.record(samples.read_values(KNOWN, "fast_hot"), 5, "fast_hot", "selftest", 1, "make it")
    lines = text.splitlines()
    assert lines[0] == "Command: make it"
    assert "fast_hot, 5 mismatch samples: 3 of 5 pass (row selftest, at least 1)." in lines
    assert "| sample | selftest | margin_b4 |" in lines
    assert "| 2 | 0 | -4.5 |" in lines
    assert "| 3 | no value | no value |" in lines
    assert "| margin_b4 | -4.5 | 40 |" in lines


def test_no_failure():
    text = samples.record({1: {"selftest": 1.0}, 2: {"selftest": 1.0}}, 2, "fast_hot", "selftest", 1, "run")
    assert "2 of 2 pass" in text
    assert "No sample fails." in text


@pytest.mark.parametrize("first, second", [(-3.0, 7.5), (7.5, -3.0)])
def test_range_in_either_order(tmp_path, first, second):
    path = write(tmp_path, [("selftest", 1, 1), ("selftest", 2, 1), ("margin", 1, first), ("margin", 2, second)])
    assert samples.summary(samples.read_values(path, "fast_hot"), 2, "selftest", 1)[2]["margin"] == (-3.0, 7.5)


@pytest.mark.parametrize("value, passes", [(0.999, False), (1.0, True), (2.0, True)])
def test_minimum_is_inclusive(tmp_path, value, passes):
    path = write(tmp_path, [("selftest", 1, value)])
    passing, failing, _ = samples.summary(samples.read_values(path, "fast_hot"), 1, "selftest", 1)
    assert (passing == [1]) == passes and (failing == [1]) != passes


# missing and garbled inputs

@pytest.mark.parametrize("name, message", [
    ("absent.csv", "can't read the values"),
    ("samples_no_where.csv", "does not start with the header"),
    ("samples_not_number.csv", r"samples_not_number.csv:2: '1.O' is not a number"),
    ("samples_no_sample.csv", r"'fast_hot' names no mismatch sample"),
])
def test_garbled_values(name, message):
    with pytest.raises(samples.SamplesError, match=message):
        samples.read_values(CASES / name, "fast_hot")


def test_other_corner_only_is_refused():
    with pytest.raises(samples.SamplesError, match="no sample of that corner"):
        samples.summary(samples.read_values(KNOWN, "slow_cold"), 5, "selftest", 1)


def test_sample_beyond_the_count_is_refused():
    with pytest.raises(samples.SamplesError, match="sample 5 lies outside 1 to 4"):
        samples.summary(samples.read_values(KNOWN, "fast_hot"), 4, "selftest", 1)


def test_non_finite_value_is_refused(tmp_path):
    with pytest.raises(samples.SamplesError, match="not a finite number"):
        samples.read_values(write(tmp_path, [("selftest", 1, "nan")]), "fast_hot")


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "bioisolink.samples", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_writes_the_record():
    result = run_cli(str(KNOWN), "--corner", "fast_hot", "--samples", "5", "--row", "selftest", "--min", "1",
                     "--command", "make selftest-mismatch")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("Command: make selftest-mismatch\n")
    assert "3 of 5 pass" in result.stdout


def test_cli_reports_bad_input():
    result = run_cli(str(CASES / "absent.csv"), "--corner", "fast_hot", "--samples", "5", "--row", "selftest",
                     "--min", "1", "--command", "run")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("samples: error: ")
