"""Record of one bench over mismatch samples, from the spec/values.csv that `signoff sim` leaves.

Each row of the configuration that the run used contributes one figure to every sample. A sample fails where
the judged row is under its minimum or gave no value at all (a run that crashed or was voided).
"""

import argparse
import csv
import math
import re
import sys


class SamplesError(Exception):
    pass


def read_values(path, corner):
    """{sample: {row: value}} of the given corner."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise SamplesError(f"can't read the values: {error}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise SamplesError(f"{path} does not start with the header row,where,value")
    samples = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) < 3:
            raise SamplesError(f"{path}:{number}: {len(fields)} fields where 3 or more are needed")
        row, where, text = fields[:3]
        match = re.fullmatch(r"(\S+) sample (\d+)", where)
        if not match:
            raise SamplesError(f"{path}:{number}: {where!r} names no mismatch sample")
        if match[1] != corner:
            continue
        try:
            value = float(text)
        except ValueError:
            raise SamplesError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SamplesError(f"{path}:{number}: {text!r} is not a finite number")
        samples.setdefault(int(match[2]), {})[row] = value
    return samples


def summary(samples, count, row, minimum):
    """(passing samples, failing samples, {row: (least, greatest)}) over samples 1 .. count."""
    if not samples:
        raise SamplesError("no sample of that corner has a value")
    extra = sorted(set(samples) - set(range(1, count + 1)))
    if extra:
        raise SamplesError(f"sample {extra[0]} lies outside 1 to {count}")
    passing, failing = [], []
    for sample in range(1, count + 1):
        value = samples.get(sample, {}).get(row)
        (passing if value is not None and value >= minimum else failing).append(sample)
    names = sorted({name for values in samples.values() for name in values})
    ranges = {}
    for name in names:
        found = [values[name] for values in samples.values() if name in values]
        ranges[name] = (min(found), max(found))
    return passing, failing, ranges


def record(samples, count, corner, row, minimum, command):
    passing, failing, ranges = summary(samples, count, row, minimum)
    names = [row] + [name for name in ranges if name != row]
    lines = [f"Command: {command}", "",
             f"{corner}, {count} mismatch samples: {len(passing)} of {count} pass (row {row}, at least {minimum:g}).",
             ""]
    if failing:
        lines += ["Failing samples:", "", "| sample | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for sample in failing:
            values = samples.get(sample, {})
            cells = [f"{values[name]:.4g}" if name in values else "no value" for name in names]
            lines.append(f"| {sample} | " + " | ".join(cells) + " |")
    else:
        lines.append("No sample fails.")
    lines += ["", "Range over the samples with a value:", "", "| figure | least | greatest |", "|---|---|---|"]
    lines += [f"| {name} | {ranges[name][0]:.4g} | {ranges[name][1]:.4g} |" for name in names]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--row", required=True, help="the row that decides whether a sample passes")
    parser.add_argument("--min", type=float, required=True, help="the least passing value of that row")
    parser.add_argument("--command", required=True, help="the command of the run, for the top of the record")
    args = parser.parse_args(argv)
    try:
        text = record(read_values(args.values, args.corner), args.samples, args.corner, args.row, args.min,
                      args.command)
    except SamplesError as error:
        print(f"samples: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
