#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of sky130_fd_sc_hd cells.

The netlist instantiates the kit's cells in the pin order of the kit's own SPICE
library and carries no cell definitions, so the testbench must include that library.
"""

import argparse
import json
import re
import sys

TOP = "selftest_seq"
PORTS = ["clk", "rst_n", "st", "data", "above", "inj0", "inj1", "inj2",
         "en_hi", "st_done", "st_pass", "vdd", "vss"]
SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}
# hilomap wires only the tie output that it needs
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


class NetlistError(Exception):
    pass


def read_kit_cells(path):
    """Return {cell: (pins, transistor count)} from the kit's SPICE library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit cell library: {error}") from error

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    bodies = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            models = [word for word in words[1:] if "=" not in word]
            bodies[current].append(models[-1])
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")

    counts = {}

    def transistors(cell, depth=0):
        if cell in counts:
            return counts[cell]
        if depth > 10:
            raise NetlistError(f"cell {cell} nests too deep")
        total = 0
        for model in bodies[cell]:
            if model in bodies:
                total += transistors(model, depth + 1)
            elif model.startswith("sky130_fd_pr__") and "fet" in model:
                total += 1
        counts[cell] = total
        return total

    return {cell: (pins[cell], transistors(cell)) for cell in pins}


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_design(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the synthesised design: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error
    modules = design.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"{path} holds no module {TOP}")
    others = [name for name, module in modules.items()
              if name != TOP and not module.get("attributes", {}).get("blackbox")]
    if others:
        raise NetlistError(f"hierarchy left in the design: {', '.join(sorted(others))}")
    return modules[TOP]


def net_names(module):
    """Map each bit to a SPICE net name, ports first, then public wires."""
    names = {}

    for port, info in module["ports"].items():
        bits = info["bits"]
        # inj[2:0] may arrive whole or split into inj[0] .. inj[2]
        for index, bit in enumerate(bits):
            name = re.sub(r"\[(\d+)\]$", r"\1", port) + (str(index) if len(bits) > 1 else "")
            if name not in PORTS:
                raise NetlistError(f"unexpected port {name}")
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name

    used = set(names.values()) | {"vdd", "vss"}
    wires = sorted(module["netnames"].items(),
                   key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for wire, info in wires:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name", 0):
                name = f"n{bit}"
            else:
                name = spice_name(wire) + (f"_{index}" if len(bits) > 1 else "")
            if name in used:
                name = f"{name}_n{bit}"
            used.add(name)
            names[bit] = name
    return names


def net_of(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANT_NETS:
            raise NetlistError(f"undriven or unknown constant bit '{bit}'")
        return CONSTANT_NETS[bit]
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def build(module, kit):
    names = net_names(module)
    lines = []
    cells = 0
    transistors = 0

    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {name} of type {kind} is not a kit cell")
        pins, count = kit[kind]
        connections = cell["connections"]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {name} ({kind}) has pins {sorted(extra)} that the kit cell lacks")
        outputs = TIE_OUTPUTS.get(kind, set()) | {
            port for port, way in cell.get("port_directions", {}).items() if way == "output"}
        nets = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits and pin in outputs:
                nets.append(f"open_{index}_{pin.lower()}")
                continue
            if not bits or len(bits) != 1:
                raise NetlistError(f"cell {name} ({kind}) pin {pin} is not connected")
            nets.append(net_of(bits[0], names))
        lines.append(f"x{index} {' '.join(nets)} {kind}")
        cells += 1
        transistors += count

    if not cells:
        raise NetlistError("the design holds no cells")
    return lines, cells, transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("design", help="Yosys JSON of the mapped design")
    parser.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd SPICE library")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        kit = read_kit_cells(args.cells)
        lines, cells, transistors = build(read_design(args.design), kit)
    except NetlistError as error:
        sys.exit(f"seq_netlist: {error}")
    except (KeyError, TypeError, AttributeError) as error:
        sys.exit(f"seq_netlist: malformed Yosys JSON in {args.design} ({error!r})")

    text = [
        f"* {TOP} as sky130_fd_sc_hd cells",
        "* Generated from rtl/selftest_seq.sv by `make -f Makefile.seq seq` (Yosys, then",
        "* scripts/seq_netlist.py). Do not edit, rebuild it instead.",
        f"* {cells} cells, {transistors} transistors. Include sky130_fd_sc_hd.spice from the PDK beside it.",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
        f".ends {TOP}",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{args.output}: {cells} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
