"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice DC sweeps."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0)
WIDTH = 5.0
LOW_VDS = 0.2
VGS_STEP = 0.01
JOBS = 2


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27.0),
    "ss": Corner("ss", "ss", 1.62, -40.0),
    "ff": Corner("ff", "ff", 1.98, 85.0),
}

COLUMNS = ("l", "vds", "vgs", "id_w", "gm_id", "gm_gds", "ft", "vth", "vdsat", "gmb_gm", "cgg_w")

QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "vgs", "vds")


class SweepError(RuntimeError):
    pass


def model_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def table_name(device, corner):
    return f"{device}_{corner}"


def instance_names():
    names = []
    for bias in ("half", "low"):
        for index in range(len(LENGTHS)):
            names.append(f"x{bias}{index}")
    return names


def vector(instance, device, quantity):
    return f"@m.{instance}.msky130_fd_pr__{device}[{quantity}]"


def junctions(width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"AD={area:g} AS={area:g} PD={perimeter:g} PS={perimeter:g}"


def write_deck(device, corner, folder):
    """Write the sweep deck of one device at one corner and return its path.

    The PMOS deck puts the source and bulk at ground and drives gate and drain
    negative, so both decks sweep the same magnitudes.
    """
    condition = CORNERS[corner]
    sign = -1.0 if device.startswith("pfet") else 1.0
    stem = table_name(device, corner)
    vdd = condition.vdd
    steps = round(vdd / VGS_STEP)

    lines = [
        f"gm/id sweep of {device} at {corner}, {vdd:g} V, {condition.temperature:g} C",
        f".lib {model_library()} {condition.section}",
        f".temp {condition.temperature:g}",
        "",
        "vgate gate 0 0",
        f"vhalf half 0 {sign * vdd / 2:g}",
        f"vlow low 0 {sign * LOW_VDS:g}",
    ]
    for bias in ("half", "low"):
        for index, length in enumerate(LENGTHS):
            lines.append(
                f"x{bias}{index} {bias} gate 0 0 sky130_fd_pr__{device} "
                f"W={WIDTH:g} L={length:g} nf=1 {junctions(WIDTH)}"
            )

    vectors = [vector(name, device, quantity) for name in instance_names() for quantity in QUANTITIES]
    lines += [
        "",
        ".control",
        "save " + " ".join(vectors),
        f"dc vgate 0 {sign * steps * VGS_STEP:.4f} {sign * VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {stem}.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]

    path = Path(folder) / f"{stem}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")


def run_deck(deck):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    data = deck.with_suffix(".dat")
    if data.exists():
        data.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            stdout=handle,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    if result.returncode != 0 or not data.exists():
        raise SweepError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    return data


def read_wrdata(path):
    """Return the header names and the numeric block of an ngspice wrdata file."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise SweepError(f"{path}: no data")
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise SweepError(f"{path}:{number}: {len(row)} fields, expected {width}")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{path}: non-finite value")
    return header, values


def degeneration(gm_id, gmb_id, gds_id, gate_drop, drain_drop):
    """Factor by which the source and drain resistance divide gm, gmb and gds.

    The model reports gm, gmb and gds between its internal nodes, behind the
    diffusion resistance of source and drain. The drops from the terminal to
    the internal VGS and VDS give ID Rs and ID (Rs + Rd), so the factor is
    1 + (gm + gmb) Rs + gds (Rs + Rd), taken per unit of ID to stay finite
    where ID vanishes.
    """
    return 1 + (gm_id + gmb_id) * gate_drop + gds_id * drain_drop


def build_rows(device, corner, data_path):
    condition = CORNERS[corner]
    header, values = read_wrdata(data_path)
    index = {name: position for position, name in enumerate(header)}
    vgs = np.abs(values[:, 0])
    if abs(vgs[-1] - condition.vdd) > VGS_STEP / 2:
        raise SweepError(f"{data_path}: sweep ends at {vgs[-1]:g} V, expected {condition.vdd:g} V")

    blocks = []
    for bias, vds in (("half", condition.vdd / 2), ("low", LOW_VDS)):
        for number, length in enumerate(LENGTHS):
            instance = f"x{bias}{number}"
            quantity = {}
            for name in QUANTITIES:
                key = vector(instance, device, name)
                if key not in index:
                    raise SweepError(f"{data_path}: column {key} missing")
                quantity[name] = np.abs(values[:, index[key]])

            current = np.maximum(quantity["id"], 1e-30)
            factor = degeneration(
                quantity["gm"] / current,
                quantity["gmbs"] / current,
                quantity["gds"] / current,
                vgs - quantity["vgs"],
                vds - quantity["vds"],
            )
            gm = quantity["gm"] / factor
            gate = quantity["cgg"] + quantity["cgso"] + quantity["cgdo"] + quantity["cgbo"]
            block = np.column_stack([
                np.full_like(vgs, length),
                np.full_like(vgs, vds),
                vgs,
                current / WIDTH,
                gm / current,
                quantity["gm"] / np.maximum(quantity["gds"], 1e-30),
                gm / (2 * math.pi * gate),
                quantity["vth"],
                quantity["vdsat"],
                quantity["gmbs"] / np.maximum(quantity["gm"], 1e-30),
                gate / WIDTH,
            ])
            blocks.append(block)
    return np.vstack(blocks)


def write_table(rows, path):
    """Write one table of one device at one corner as CSV.

    Every channel length is tabulated at two drain voltages, VDS = VDD/2 of the
    corner and VDS = 0.2 V, with W = 5 um in one finger, VSB = 0 and VGS swept
    from 0 to VDD in 10 mV steps. The first line holds the column names. PMOS
    values are magnitudes, so vgs is V_SG and vth is |V_TP|. The gate
    capacitance includes the overlap terms, and ft = gm / (2 pi cgg). gm is
    referred to the terminals (see degeneration), while gm_gds and gmb_gm are
    ratios that the diffusion resistance leaves alone.

    ======  ======  ==========================================
    column  unit    quantity
    ======  ======  ==========================================
    l       um      drawn channel length
    vds     V       drain-source voltage
    vgs     V       gate-source voltage
    id_w    A/um    drain current per um of width
    gm_id   1/V     gm / ID
    gm_gds          intrinsic gain
    ft      Hz      transit frequency
    vth     V       threshold voltage reported by the model
    vdsat   V       saturation voltage reported by the model
    gmb_gm          body transconductance over gm
    cgg_w   F/um    total gate capacitance per um of width
    ======  ======  ==========================================
    """
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.8g}" for value in row) + "\n")


def sweep(folder, devices=DEVICES, corners=tuple(CORNERS), jobs=JOBS):
    """Simulate and tabulate every device at every corner, return the table paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    for device in devices:
        if device not in DEVICES:
            raise SweepError(f"unknown device {device}")
    for corner in corners:
        if corner not in CORNERS:
            raise SweepError(f"unknown corner {corner}")
    if not model_library().exists():
        raise SweepError(f"model library {model_library()} not found")

    cases = [(device, corner) for device in devices for corner in corners]
    decks = [write_deck(device, corner, folder) for device, corner in cases]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = list(pool.map(run_deck, decks))

    tables = []
    for (device, corner), data in zip(cases, outputs):
        path = folder / f"{table_name(device, corner)}.csv"
        write_table(build_rows(device, corner, data), path)
        tables.append(path)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bioisolink.sweep", description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="output folder (default build/gmid)")
    parser.add_argument("--device", action="append", choices=DEVICES, help="one device only (repeatable)")
    parser.add_argument("--corner", action="append", choices=tuple(CORNERS), help="one corner only (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        tables = sweep(
            arguments.out,
            devices=tuple(arguments.device or DEVICES),
            corners=tuple(arguments.corner or CORNERS),
        )
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in tables:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
