"""Thermometer decoder of the receiver logic at every trim code, on the routed netlist and on the RTL."""

import argparse
import math
import os
import shutil
import sys
from pathlib import Path

from .seqbench import RTL, SeqBenchError, fresh_folder, kit_path, run_ngspice, run_tool
from .sweep import model_library, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "rx_logic.spice"
BENCH = ROOT / "benches" / "dec"

VDD = 1.8
CODES = 16
UNITS = 15
# an output must lie within this share of the supply from its rail
RAIL_SHARE = 0.1


class DecBenchError(Exception):
    pass


def expected(code):
    """Levels of u1 to u15 at a code, 1 where the unit is on."""
    return [int(unit <= code) for unit in range(1, UNITS + 1)]


def parse_levels(text):
    """{code: [u1, ..., u15]} from the lines that start with 'decoder', every code once and every level finite."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "decoder":
            continue
        if len(words) != 2 + UNITS:
            raise DecBenchError(f"garbled decoder line {line.strip()!r}")
        try:
            code = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise DecBenchError(f"garbled decoder line {line.strip()!r}") from None
        if not 0 <= code < CODES:
            raise DecBenchError(f"code {code} is out of range")
        if code in levels:
            raise DecBenchError(f"code {code} printed twice")
        if not all(math.isfinite(value) for value in values):
            raise DecBenchError(f"code {code} has a level that is not a number")
        levels[code] = values
    missing = [code for code in range(CODES) if code not in levels]
    if missing:
        raise DecBenchError(f"no levels for codes {missing}")
    return levels


def misses(levels, rail):
    """[(code, unit, level)] of every output that lies further than RAIL_SHARE of rail from the rail it should."""
    found = []
    for code in sorted(levels):
        for unit, (level, on) in enumerate(zip(levels[code], expected(code)), 1):
            if abs(level - on * rail) > RAIL_SHARE * rail:
                found.append((code, unit, level))
    return found


def kit_card():
    library = model_library()
    if not library.is_file():
        raise DecBenchError(f"model library {library} not found")
    if not NETLIST.is_file():
        raise DecBenchError(f"routed netlist {NETLIST} not found (make logic writes it)")
    return (f".lib {library} tt\n"
            f".param vdd={VDD}\n"
            ".temp 27\n"
            f".include {kit_path('spice/sky130_fd_sc_hd.spice')}\n"
            f".include {NETLIST}\n")


def netlist_levels(folder):
    folder = fresh_folder(folder)
    write_spiceinit(folder)
    (folder / "kit.inc").write_text(kit_card())
    deck = folder / "dec_netlist.sp"
    shutil.copy(BENCH / "dec_netlist.sp", deck)
    return parse_levels(run_ngspice(deck, folder))


def rtl_levels(folder):
    folder = fresh_folder(folder)
    run_tool(["iverilog", "-g2012", "-o", folder / "dec.vvp", BENCH / "dec_rtl_tb.sv", *RTL], folder, "iverilog.log")
    return parse_levels(run_tool(["vvp", "-n", "dec.vvp"], folder, "vvp.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/decbench/run)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decbench" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = {}
    codes = []
    try:
        for design, run, rail in (("rtl", rtl_levels, 1), ("netlist", netlist_levels, VDD)):
            levels = run(folder / design)
            codes.append(len(levels))
            failures[design] = misses(levels, rail)
            print(f"{design}: {len(levels)} codes, {len(failures[design])} outputs off their rail", flush=True)
            for code, unit, level in failures[design]:
                print(f"  code {code}: u{unit} at {level:g}, expected {'high' if unit <= code else 'low'}")
    except (DecBenchError, SeqBenchError, OSError) as error:
        print(f"decbench: {error}", file=sys.stderr)
        return 1

    print(f"codes = {min(codes)}")
    for design, found in failures.items():
        print(f"failures_{design} = {len(found)}")
    print(f"failures = {sum(len(found) for found in failures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
