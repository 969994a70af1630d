"""Input-referred noise of the front end by block, from the integrated noise that ngspice keeps for each device.

The noise_budget bench runs `noise ... 1` (one summary point) and writes `print all` of the integrated plot for
the dark and the 40 uA operating points. Each device's contribution is an rms value in A, and contributions add
in quadrature. A device belongs to the block of its instance path below the front end (xafe.xdac.xmb belongs to
xdac); a device outside the front end belongs to its own top-level instance, and a bench element to "bench".
The sum of the devices must give ngspice's own total within 1%, or the file is not read as it was meant.
"""

import argparse
import math
import re
import sys

LINE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")
PREFIX = "inoise_total"
# ngspice joins the prefix, the device and each of its generators (id, 1overf, thermal) with "." or "_"
SEPARATOR = re.compile(r"[._]")
TOLERANCE = 0.01
FRONT_END = "xafe"


class BudgetError(Exception):
    pass


def read_budget(path):
    """(total, {device: rms}) in A from one `print all` of the integrated noise plot."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BudgetError(f"can't read the noise: {error}") from None
    total = None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise BudgetError(f"{path}:{number}: {line!r} is not a name = value line")
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{path}:{number}: {text!r} is not an rms value")
        if name == PREFIX:
            total = value
        elif name.startswith(PREFIX) and SEPARATOR.fullmatch(name[len(PREFIX)]):
            values[name[len(PREFIX) + 1:]] = value
    # a generator is a device's name, a separator and one more word
    devices = {name: value for name, value in values.items()
               if not any(name[:cut] in values for cut in range(len(name)) if SEPARATOR.fullmatch(name[cut]))}
    if total is None:
        raise BudgetError(f"{path} has no {PREFIX}")
    if not devices:
        raise BudgetError(f"{path} names no device")
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed - total) > TOLERANCE * total:
        raise BudgetError(f"{path}: the devices sum to {summed:.4g} A against the total of {total:.4g} A")
    return total, devices


def block_of(device):
    """Block of a device name such as m.xafe.xdac.xmb.msky130_fd_pr__pfet_01v8."""
    parts = device.split(".")
    path = [part for part in parts[1:] if part.startswith("x")] if len(parts) > 1 else []
    if not path:
        return "bench"
    if path[0] == FRONT_END and len(path) > 1:
        return path[1]
    return path[0]


def instance_of(device):
    """Instance path of a device without its kit-model suffix (xafe.xdac.xmb)."""
    parts = device.split(".")
    path = [part for part in parts[1:] if part.startswith("x")]
    return ".".join(path) if path else device


def by_block(devices):
    """{block: rms}, and {block: [(instance, rms)]} largest first, instances summed in quadrature."""
    blocks, instances = {}, {}
    for device, value in devices.items():
        block = block_of(device)
        blocks[block] = blocks.get(block, 0.0) + value * value
        members = instances.setdefault(block, {})
        name = instance_of(device)
        members[name] = members.get(name, 0.0) + value * value
    rms = {block: math.sqrt(power) for block, power in blocks.items()}
    largest = {block: sorted(((name, math.sqrt(power)) for name, power in members.items()),
                             key=lambda item: -item[1])
               for block, members in instances.items()}
    return rms, largest


def record(cases, top=4):
    """Text of the budget, one section per operating point, blocks largest first, in nA."""
    lines = []
    for label, (total, devices) in cases:
        rms, largest = by_block(devices)
        lines.append(f"{label}: total {total * 1e9:.1f} nA")
        for block in sorted(rms, key=lambda name: -rms[name]):
            shown = ", ".join(f"{name} {value * 1e9:.1f}" for name, value in largest[block][:top])
            lines.append(f"  {block:<12} {rms[block] * 1e9:6.1f} nA   ({shown})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("dark")
    parser.add_argument("light")
    parser.add_argument("--out", help="file for the budget, printed too")
    args = parser.parse_args(argv)
    try:
        dark = read_budget(args.dark)
        light = read_budget(args.light)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    text = record([("dark", dark), ("40 uA", light)])
    if args.out:
        with open(args.out, "w") as stream:
            stream.write(text)
    print(text, end="")
    print(f"irn_na = {max(dark[0], light[0]) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
