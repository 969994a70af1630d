"""Slow-corner stacks of the receiver: the PMOS diode on n1 and node x above M3."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import gmid
from .sweep import CORNERS, WIDTH, junctions, model_library, write_spiceinit

CORNER = "ss"
IN_LEVEL = 0.55
N1_DROP = 0.7
M6_SATURATION = 0.1
THRESHOLD_LENGTHS = (0.15, 0.5, 1.0, 2.0)

MIRROR_WIDTH = 40.0
MIRROR_LENGTH = 0.5
DIODE_CURRENTS = (80e-6, 110e-6)

M3_WIDTH = 20.0
M3_LENGTH = 0.15
M3_CURRENT = 80e-6
GATE_STEP = 0.001


class HeadroomError(RuntimeError):
    pass


def threshold(table, length):
    """Model threshold at VDS = VDD/2, read at VGS = VDD/2."""
    vdd = max(table.drain_voltages()) * 2
    return table.at_vgs(vdd / 2, length).vth


def diode_vsg(table, current, width=MIRROR_WIDTH, length=MIRROR_LENGTH):
    """V_SG of a PMOS diode from the VDS = VDD/2 curve, drawn in 5 um fingers.

    A diode sits at VSD = VSG, a few hundred mV above that curve, which lowers
    V_SG by about 5 mV at L = 0.5 um.
    """
    return table.at_current_density(current / width, length).vgs


def body_deck(folder):
    """Write the deck that finds V_GS3 at VSB = IN_LEVEL and return its path."""
    condition = CORNERS[CORNER]
    top = condition.vdd
    steps = round((top - IN_LEVEL) / GATE_STEP)
    fingers = max(1, round(M3_WIDTH / WIDTH))
    lines = [
        f"vgs of m3 with body effect at {CORNER}, {condition.vdd:g} V, {condition.temperature:g} C",
        f".lib {model_library()} {condition.section}",
        f".temp {condition.temperature:g}",
        "",
        f"vsource in 0 {IN_LEVEL:g}",
        f"vdrain n1 0 {IN_LEVEL + N1_DROP:g}",
        f"vgate x 0 {IN_LEVEL:g}",
        f"xm3 n1 x in 0 sky130_fd_pr__nfet_01v8 W={M3_WIDTH:g} L={M3_LENGTH:g} nf={fingers} {junctions(M3_WIDTH)}",
        "",
        ".control",
        "save @m.xm3.msky130_fd_pr__nfet_01v8[id]",
        f"dc vgate {IN_LEVEL:g} {IN_LEVEL + steps * GATE_STEP:.4f} {GATE_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata body.dat @m.xm3.msky130_fd_pr__nfet_01v8[id]",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "body.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def gate_voltage_at(current, gate, drain_current):
    """Gate voltage that carries current, interpolated in log ID."""
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(drain_current) <= 0):
        raise HeadroomError("gate sweep must rise and the drain current with it")
    if not drain_current[0] < current < drain_current[-1]:
        raise HeadroomError(
            f"{current:g} A outside the swept {drain_current[0]:.3g} to {drain_current[-1]:.3g} A"
        )
    return float(np.interp(np.log(current), np.log(drain_current), gate))


def body_vgs(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = body_deck(folder)
    data = folder / "body.dat"
    if data.exists():
        data.unlink()
    with open(folder / "body.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not data.exists():
        raise HeadroomError(f"ngspice failed on {deck}, see {folder / 'body.log'}")
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    if values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise HeadroomError(f"{data}: expected two finite columns")
    gate, drain_current = values[:, 0], np.abs(values[:, 1])
    return gate_voltage_at(M3_CURRENT, gate, drain_current) - IN_LEVEL


def stacks(tables, run_folder):
    """Return (name, value, unit) rows of the DR1 and DR2 stacks."""
    condition = CORNERS[CORNER]
    pmos = gmid.load("pfet_01v8", CORNER, tables)
    nmos = gmid.load("nfet_01v8", CORNER, tables)
    rows = [("vdd", condition.vdd, "V"), ("temperature", condition.temperature, "C")]

    for length in THRESHOLD_LENGTHS:
        rows.append((f"vtp_l{length:g}", threshold(pmos, length), "V"))

    rows += [("m8_width", MIRROR_WIDTH, "um"), ("m8_length", MIRROR_LENGTH, "um")]
    for current in DIODE_CURRENTS:
        microamps = round(current * 1e6)
        vsg = diode_vsg(pmos, current)
        rows.append((f"vsg8_{microamps}ua", vsg, "V"))
        rows.append((f"vds3_plain_diode_{microamps}ua", condition.vdd - vsg - IN_LEVEL, "V"))

    rows += [("m3_width", M3_WIDTH, "um"), ("m3_length", M3_LENGTH, "um")]
    rows.append(("vgs3_vsb0", nmos.at_current_density(M3_CURRENT / M3_WIDTH, M3_LENGTH).vgs, "V"))
    vgs3 = body_vgs(run_folder)
    node_x = IN_LEVEL + vgs3
    rows += [
        (f"vgs3_vsb{IN_LEVEL:g}", vgs3, "V"),
        ("x", node_x, "V"),
        ("vsd6", condition.vdd - node_x, "V"),
        ("m6_margin", condition.vdd - node_x - M6_SATURATION, "V"),
    ]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bioisolink.headroom", description=__doc__)
    parser.add_argument("--tables", default=gmid.DEFAULT_FOLDER, help="gm/ID tables (default build/gmid)")
    parser.add_argument("--out", default="build/headroom", help="run folder (default build/headroom)")
    arguments = parser.parse_args(argv)
    try:
        rows = stacks(arguments.tables, arguments.out)
    except (gmid.TableError, HeadroomError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value, unit in rows:
        print(f"{name} = {value:.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
