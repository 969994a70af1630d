"""Fit the front-end model to block runs and hold it against the extracted core.

Runs as a signoff command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the
corner and the cells, and every file goes to $SIGNOFF_DIR.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path


from bioisolink import model

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "afe_model.va"
BLOCK_DECK = ROOT / "benches" / "model_blocks.sp"
CORE_DECK = ROOT / "benches" / "ac.sp"
CAPACITANCE_AT = 100e6
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
# enables of the trim DAC's units
UNITS = range(1, 16)
ENABLES = " ".join(f"u{unit}" for unit in UNITS)


class BenchError(Exception):
    pass


def kit_cells():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"kit cell library {path} not found")
    return path


def read_printed(text, names):
    """Last value printed as `name = number` for each name; a missing or garbled one fails."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError as error:
                raise BenchError(f"{match[1]} is printed as {match[2]!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return values


def deck_body(path):
    """A deck without its title line, its relative includes made absolute."""
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {(path.parent / words[1]).resolve()}"
        body.append(line)
    return "\n".join(body) + "\n"


def preamble(title, header, netlist, extra=()):
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit_cells()}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if NGSPICE_ERROR.match(line)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    return result.stdout


def compile_model(folder):
    target = folder / "afe_model.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


# block runs and fit

def fit_blocks(folder):
    levels = model.read_wrdata(folder / "levels.txt")
    fits = {}
    for light in ("dark", "light"):
        gain = model.read_wrdata(folder / f"gain_{light}.txt")
        admittance = model.read_wrdata(folder / f"admittance_{light}.txt")
        output = model.read_wrdata(folder / f"output_{light}.txt")
        frequency = gain["frequency"]
        c_load = model.C_BENCH_LOAD + model.capacitance_at(admittance["frequency"], admittance["y_wc"],
                                                          CAPACITANCE_AT)
        # the photocurrent is drawn out of in, so v(in) is minus the input impedance
        stage, input_rms = model.fit_input_stage(frequency, -gain["z_in"], gain["h_in"])
        # the block deck put the capacitance of y_n1 at CAPACITANCE_AT on n1, and the rest is added here
        c_n1 = model.capacitance_at(admittance["frequency"], admittance["y_n1"], CAPACITANCE_AT)
        z_m = model.loaded_transimpedance(frequency, gain["z_m"], gain["z_n1"], admittance["y_n1"], c_n1)
        mirror, mirror_rms = model.fit_mirror_stage(frequency, output["z_out"], z_m, c_load)
        fits[light] = {"input": stage, "mirror": mirror, "c_load": c_load,
                       "input_rms": input_rms, "mirror_rms": mirror_rms}

    def scalar(name):
        if name not in levels:
            raise BenchError(f"levels.txt has no {name}")
        return float(levels[name][0])

    supply = scalar("vsup")
    dark = fits["dark"]
    level = model.fit_level(supply, scalar("vhigh"), 0, scalar("level_code0"), scalar("level_code0_high"),
                            15, scalar("level_code15"), dark["mirror"].r_eq)
    share = model.alpha(dark["input"])
    pins = {"v_in": scalar("v_in"), "i_bias": scalar("i_bias"),
            "i_inj": (scalar("i3_code4") - scalar("i_bias")) / (4 * share)}
    return fits, level, pins


def model_card(name, fit, level, pins):
    parameters = {**asdict(fit["input"]), **asdict(fit["mirror"]), **asdict(level), **pins}
    words = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} afe_model {words}\n", parameters


# decks

def model_deck(osdi, cards, code):
    """Model in the ac bench's fixture: 1 pF photodiode, the core's trim code, comparator and 30 fF on out."""
    lines = ["vdd vdd 0 {vdd}",
             "vthm vm 0 0.97",
             "vthh vh 0 0.935",
             "rthm vm vthm 1k",
             "rthh vh vthh 1k",
             "rclk 0 clk 50",
             "ren 0 en_hi 1k",
             "vunit high 0 {vdd}"]
    lines += [f"ru{unit} {'high' if unit <= code else '0'} u{unit} 1k" for unit in UNITS]
    lines.append(cards)
    for light, current in (("dark", 0), ("light", 40e-6)):
        lines += [f"* {light}",
                  f"iref{light} vdd iref{light} 10u",
                  f"ipd{light} in{light} 0 dc {current:g} ac 1",
                  f"cpd{light} in{light} 0 1p",
                  f"nfe{light} in{light} out{light} mon{light} 0 iref{light} 0 0 0 {ENABLES} vdd 0 afe_{light}",
                  f"rmon{light} mon{light} 0 10meg",
                  f"xwc{light} out{light} vthm vthh clk en_hi data{light} above{light} vdd 0 window_comparator",
                  f"cout{light} out{light} 0 30f"]
    lines += [".control",
              f"pre_osdi {osdi}",
              "ac dec 50 1e3 3e9"]
    for light in ("dark", "light"):
        lines += [f"let zt_{light} = vdb(out{light})",
                  f"meas ac zt_lf_{light} find zt_{light} at=1e3",
                  f"let floor_{light} = zt_lf_{light} - 3",
                  f"meas ac bw_{light} when zt_{light}=floor_{light} fall=1"]
    lines += ["let zt_dbohm = min(zt_lf_dark, zt_lf_light)",
              "let bw_mhz = min(bw_dark, bw_light)/1e6",
              "print zt_dbohm bw_mhz",
              ".endc"]
    return "\n".join(lines) + "\n"


def trim_code(value):
    """The trim code that a deck printed, which must be a whole number from 0 to 15."""
    if not math.isfinite(value) or value != int(value) or not 0 <= value <= 15:
        raise BenchError(f"trim code {value:g} is not a code from 0 to 15")
    return int(value)


def compare(model_values, core_values):
    """Errors of the model against the core, positive where the model is higher."""
    return {
        "bw_error_pct": 100 * (model_values["bw_mhz"] / core_values["bw_mhz"] - 1),
        "zt_error_pct": 100 * (10 ** ((model_values["zt_dbohm"] - core_values["zt_dbohm"]) / 20) - 1),
        "bw_mhz": model_values["bw_mhz"],
        "zt_dbohm": model_values["zt_dbohm"],
        "core_bw_mhz": core_values["bw_mhz"],
        "core_zt_dbohm": core_values["zt_dbohm"],
    }


def run(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(folder)
    comparator = [ROOT / "spice" / "window_comparator.spice"]

    # the core runs first, so that the blocks and the model take the code of its trim search
    core = folder / "core.sp"
    core.write_text(preamble("extracted core, transimpedance and bandwidth", header, netlist)
                    + deck_body(CORE_DECK))
    core_values = read_printed(run_ngspice(core, folder), ["zt_dbohm", "bw_mhz", "trim_code"])
    code = trim_code(core_values["trim_code"])

    blocks = folder / "blocks.sp"
    blocks.write_text(preamble("front-end block runs for the model", header, netlist, comparator)
                      + f".param code={code}\n" + deck_body(BLOCK_DECK))
    run_ngspice(blocks, folder)
    fits, level, pins = fit_blocks(folder)

    cards = ""
    parameters = {}
    for light in ("dark", "light"):
        card, parameters[light] = model_card(f"afe_{light}", fits[light], level, pins)
        cards += card
    deck = folder / "model.sp"
    deck.write_text(preamble("front-end model, dark and at 40 uA", header, netlist, comparator)
                    + model_deck(osdi, cards, code))
    model_values = read_printed(run_ngspice(deck, folder), ["zt_dbohm", "bw_mhz"])
    # the comparator and the 30 fF that the ac bench puts on out
    parameters["c_load"] = fits["dark"]["c_load"]
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1, default=float) + "\n")
    (folder / "afe_model.mod").write_text(cards)

    figures = compare(model_values, core_values)
    figures["fit_rms"] = max(max(fit["input_rms"], fit["mirror_rms"]) for fit in fits.values())
    return figures


def command(name, runner, argv=None, **options):
    """Run a bench command on the corner that signoff gives, print its figures, and return the exit status.

    options maps extra integer arguments to their defaults.
    """
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    for option, default in options.items():
        parser.add_argument(f"--{option}", type=int, default=default)
    args = parser.parse_args(argv)
    for path in ("out", "header", "netlist"):
        if not getattr(args, path):
            parser.error(f"--{path} is not given and its SIGNOFF_ variable is not set")
    extra = {option: getattr(args, option) for option in options}
    try:
        figures = runner(Path(args.out).resolve(), Path(args.header).resolve(), Path(args.netlist).resolve(),
                         **extra)
    except (BenchError, model.ModelError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(command("model", run))
