"""Self-checking bench of the self-test sequencer in the receiver logic, and its reset test in Icarus."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .eye import EyeError, read_waves, rising_edges

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("rx_logic.sv", "selftest_seq.sv", "trim_decoder.sv")]
# written by make logic from the stock flow
ROUTED = ROOT / "build" / "flow" / "logic" / "results" / "sky130hd" / "rx_logic" / "base" / "6_final.v"
BENCH = ROOT / "benches" / "seq"
THERMOMETER = ROOT / "benches" / "thermometer.inc"
FRONT_END_MODEL = ROOT / "model" / "afe_model.va"
WINDOW_MODEL = ROOT / "model" / "window_model.va"

VDD = 1.8
PERIOD = 10e-9
EDGE = 100e-12

# window of the two latches
DARK_LEVEL = 0.9
VTHM = 0.97
VTHH = 0.935
INJECTOR_STEP = 10e-6
NOMINAL_ZT = 3.5e3
TRIM_TOLERANCE = 15e-3
TRIM_CODES = 16

# sequencer rule
CODES = (0, 2, 4)
# (data, above) per code, None where the sequencer does not read the latch
EXPECTED = {0: (0, 0), 2: (None, 1), 4: (1, 1)}
HOLD_CODE = 4
SETTLE = 16
SAMPLES = 4
DWELL = SETTLE + SAMPLES
START_CYCLES = 2 + 1
DONE_CYCLES = START_CYCLES + len(CODES) * DWELL
CLEAR_CYCLES = 3

# tester timeline, with every change half a cycle away from a rising clock edge
TAIL_CYCLES = 8
T_RELEASE = 3 * PERIOD
T_MONITOR = 4 * PERIOD
T_START = 6 * PERIOD
T_MIDRUN = 36 * PERIOD
T_RESET_END = 40 * PERIOD
T_HOLD_END = T_START + (DONE_CYCLES + TAIL_CYCLES) * PERIOD
T_NEVER = 1.0

# The bridges and d_cosim delay every output by about 2 ns, so outputs are read 4 ns after a reset edge.
OUTPUT_DELAY = 4e-9

PRINTED_LEVEL = re.compile(r"^trim_level\s+(\S+)\s+(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|warning:|unable to open input file", re.IGNORECASE)
SAMPLE_LINE = re.compile(r"^sample\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
END_LINE = re.compile(r"^end\s+(\d+)\s*$")
OUTPUT_WIDTHS = (3, 1, 1, 1)

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"


class SeqBenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    zt: float = NOMINAL_ZT
    stuck_data: int = -1
    stuck_above: int = -1
    dead_bit: int = -1
    drop: bool = False
    reset: bool = False
    hold: bool = False

    @property
    def part(self):
        return f"zt_{self.zt / 1e3:g}k"


@dataclass
class Check:
    name: str
    expected: object
    seen: object
    ok: bool = None

    def __post_init__(self):
        if self.ok is None:
            self.ok = self.expected == self.seen


# The window has no upper edge. Its lower edge is 1.75 kOhm, where code 4 reaches vthm and code 2 reaches vthh.
# zt_low lies far enough below it that out at code 2 stays clear of vthh, so its pair there is known. The two outer parts get their transimpedance by scaling the mirror gain beta of the model's
# typical fit, as a mirror drawn at the wrong width would, so that the dark level and its trim stay those of a
# good part. A dead injector bit is tied low at the model's pin. No code of the sequence sets bit 0, so a part
# with bit 0 dead passes.
CASES = (
    Case("good"),
    Case("zt_low", zt=0.9e3),
    Case("zt_high", zt=5.6e3),
    Case("data_stuck_0", stuck_data=0),
    Case("data_stuck_1", stuck_data=1),
    Case("above_stuck_0", stuck_above=0),
    Case("above_stuck_1", stuck_above=1),
    Case("inj_bit0_dead", dead_bit=0),
    Case("inj_bit1_dead", dead_bit=1),
    Case("inj_bit2_dead", dead_bit=2),
    Case("st_dropped", drop=True),
    Case("reset_midrun", reset=True),
    Case("hold", hold=True),
)


# expectations from the window

def window_pair(zt, code):
    """(data, above) that the latches give at an injector code, with latch B enabled."""
    out = DARK_LEVEL + zt * code * INJECTOR_STEP
    return int(out > VTHM), int(out > VTHH)


def window():
    """(lowest, highest) transimpedance at which every latch read gives its expected decision."""
    lowest, highest = 0.0, math.inf
    for code, pair in EXPECTED.items():
        for threshold, wanted in zip((VTHM, VTHH), pair):
            # out at code 0 is the dark level whatever the transimpedance
            if wanted is None or code == 0:
                continue
            edge = (threshold - DARK_LEVEL) / (code * INJECTOR_STEP)
            if wanted:
                lowest = max(lowest, edge)
            else:
                highest = min(highest, edge)
    return lowest, highest


def received_code(case, code):
    """Injector code that the front end gets, with a dead bit tied low."""
    return code if case.dead_bit < 0 else code & ~(1 << case.dead_bit)


def expected_pairs(case):
    """(data, above) at each code of the sequence, None for a latch that the sequencer does not read."""
    pairs = {}
    for code in CODES:
        data, above = window_pair(case.zt, received_code(case, code))
        if case.stuck_data >= 0:
            data = case.stuck_data
        if case.stuck_above >= 0:
            above = case.stuck_above
        pairs[code] = tuple(None if read is None else seen for seen, read in zip((data, above), EXPECTED[code]))
    return pairs


def expected_result(case):
    """(st_done, st_pass) at the end of the case."""
    if case.drop or case.hold:
        return 0, 0
    return 1, int(expected_pairs(case) == EXPECTED)


# trim

def parse_trim(text):
    """{code: level} from the trim deck's output, which must give every code once as a finite number."""
    levels = {}
    for line in text.splitlines():
        match = PRINTED_LEVEL.match(line)
        if not match:
            continue
        try:
            code, level = int(match[1]), float(match[2])
        except ValueError:
            raise SeqBenchError(f"garbled trim line {line.strip()!r}") from None
        if code in levels:
            raise SeqBenchError(f"trim code {code} printed twice")
        if not math.isfinite(level):
            raise SeqBenchError(f"trim code {code} gives {level}")
        levels[code] = level
    missing = [code for code in range(TRIM_CODES) if code not in levels]
    if missing:
        raise SeqBenchError(f"no level for trim codes {missing}")
    if len(levels) != TRIM_CODES:
        raise SeqBenchError(f"trim codes out of range: {sorted(set(levels) - set(range(TRIM_CODES)))}")
    return levels


def nearest_code(levels, target=DARK_LEVEL):
    """The code whose level is nearest the target, the lower one on a tie."""
    if not levels:
        raise SeqBenchError("no trim levels")
    return min(sorted(levels), key=lambda code: abs(levels[code] - target))


def model_default(text, name):
    """Default of a real parameter in a Verilog-A source."""
    match = re.search(rf"^\s*parameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise SeqBenchError(f"no default for parameter {name}")
    return float(match[1])


# waveforms

def level_at(waves, name, time):
    return int(numpy.interp(time, waves["time"], waves[name]) > VDD / 2)


def code_at(waves, time):
    return sum(level_at(waves, f"v(inj{bit})", time) << bit for bit in range(3))


def first_crossing(waves, name, after, rising=True):
    signal = waves[name] if rising else -waves[name]
    level = VDD / 2 if rising else -VDD / 2
    times = rising_edges(waves["time"], signal, level)
    times = times[times > after]
    return float(times[0]) if len(times) else None


def injector_codes(waves):
    return sum((waves[f"v(inj{bit})"] > VDD / 2).astype(int) << bit for bit in range(3))


def code_segments(waves, start):
    """[(code, begin, end)] of the injector from start on. Steps shorter than half a cycle are dropped."""
    time = waves["time"]
    keep = time >= start
    time = time[keep]
    if len(time) < 2:
        raise SeqBenchError(f"no waveform after {start:.4g} s")
    codes = injector_codes(waves)[keep]
    changes = numpy.nonzero(numpy.diff(codes))[0] + 1
    bounds = [0, *changes.tolist(), len(time) - 1]
    segments = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        code, t_begin, t_end = int(codes[begin]), float(time[begin]), float(time[end])
        if t_end - t_begin < PERIOD / 2 and end != len(time) - 1:
            continue
        if segments and segments[-1][0] == code:
            segments[-1] = (code, segments[-1][1], t_end)
        else:
            segments.append((code, t_begin, t_end))
    return segments


def sampled_pair(waves, edges, change, read=(True, True)):
    """(data, above) on the four rising edges up to the one that ends a code (None if not read), or 'mixed'."""
    before = edges[edges < change]
    if len(before) < SAMPLES:
        return "too few edges"
    pairs = {tuple(level_at(waves, name, edge) if wanted else None
                   for name, wanted in zip(("v(data)", "v(above)"), read))
             for edge in before[-SAMPLES:]}
    return pairs.pop() if len(pairs) == 1 else "mixed"


def check_run(case, waves, reference):
    """Checks of a full run that starts at reference (st raised, or reset released with st high)."""
    checks = []
    edges = rising_edges(waves["time"], waves["v(clk)"], VDD / 2)
    end = float(waves["time"][-1])
    done, passed = expected_result(case)

    checks.append(Check("st_done", done, level_at(waves, "v(st_done)", end - PERIOD / 2)))
    checks.append(Check("st_pass", passed, level_at(waves, "v(st_pass)", end - PERIOD / 2)))

    finished = first_crossing(waves, "v(st_done)", reference)
    cycles = None if finished is None else int(numpy.count_nonzero((edges > reference) & (edges < finished)))
    checks.append(Check("done_cycles", DONE_CYCLES, cycles))

    segments = code_segments(waves, reference)
    checks.append(Check("inj_order", [*CODES, 0], [code for code, _, _ in segments]))
    dwell = [int(numpy.count_nonzero((edges > begin) & (edges < finish)))
             for code, begin, finish in segments if code in CODES[1:]]
    checks.append(Check("inj_dwell", [DWELL] * (len(CODES) - 1), dwell))

    middle = reference + DONE_CYCLES / 2 * PERIOD
    checks.append(Check("en_hi", (0, 1, 0), tuple(level_at(waves, "v(en_hi)", time)
                                                  for time in (reference, middle, end - PERIOD / 2))))

    pairs = expected_pairs(case)
    for code in CODES:
        ends = [finish for value, _, finish in segments if value == code and finish < end]
        read = tuple(bit is not None for bit in EXPECTED[code])
        seen = sampled_pair(waves, edges, ends[0], read) if ends else "code not left"
        checks.append(Check(f"pair_{code}", pairs[code], seen))
    return checks


def check_cleared(waves, dropped):
    """Checks that st_done and st_pass never rose, and that the injector and latch B are off after st falls."""
    after = waves["time"] >= dropped + (CLEAR_CYCLES + 1) * PERIOD
    cleared = "no waveform"
    if numpy.any(after):
        cleared = (int(injector_codes(waves)[after].max()), int(numpy.any(waves["v(en_hi)"][after] > VDD / 2)))
    return [
        Check("cleared_after_drop", (0, 0), cleared),
        Check("st_done_low", 0, int(numpy.any(waves["v(st_done)"] > VDD / 2))),
        Check("st_pass_low", 0, int(numpy.any(waves["v(st_pass)"] > VDD / 2))),
    ]


def check_hold(waves):
    """Checks of a run started with mon_en high, which must hold the injector until st falls."""
    started = first_crossing(waves, "v(st)", 0)
    if started is None:
        return [Check("st_rises", "yes", "no")]
    dropped = first_crossing(waves, "v(st)", started, rising=False)
    if dropped is None:
        return [Check("st_falls", "yes", "no")]
    checks = [Check("mon_en_at_start", 1, level_at(waves, "v(mon_en)", started))]

    time = waves["time"]
    codes = injector_codes(waves)
    edges = rising_edges(time, waves["v(clk)"], VDD / 2)
    moved = time[(time > started) & (codes != 0)]
    cycles = int(numpy.count_nonzero((edges > started) & (edges < moved[0]))) if len(moved) else None
    checks.append(Check("hold_cycles", START_CYCLES, cycles))

    # from the edge that leaves idle to the fall of st
    following = edges[edges > started]
    if len(following) < START_CYCLES:
        return checks + [Check("hold_edges", START_CYCLES, len(following))]
    held = (time >= following[START_CYCLES - 1] + OUTPUT_DELAY) & (time <= dropped)
    checks.append(Check("hold_code", [HOLD_CODE], sorted(set(codes[held].tolist()))))
    checks.append(Check("hold_en_hi_low", 0, int(numpy.any(waves["v(en_hi)"] > VDD / 2))))
    return checks + check_cleared(waves, dropped)


def check_case(case, waves):
    for name in ("time", "v(clk)", "v(rst_n)", "v(st)", "v(mon_en)", "v(inj0)", "v(inj1)", "v(inj2)", "v(en_hi)",
                 "v(data)", "v(above)", "v(st_done)", "v(st_pass)"):
        if name not in waves:
            raise SeqBenchError(f"the waveforms lack {name}")
    time = waves["time"]

    if case.hold:
        return check_hold(waves)

    if case.drop:
        dropped = first_crossing(waves, "v(st)", 0, rising=False)
        if dropped is None:
            return [Check("st_falls", "yes", "no")]
        running = (code_at(waves, dropped), level_at(waves, "v(en_hi)", dropped))
        return [Check("running_at_drop", (CODES[1], 1), running)] + check_cleared(waves, dropped)

    if case.reset:
        checks = []
        asserted = first_crossing(waves, "v(rst_n)", T_RELEASE + PERIOD, rising=False)
        if asserted is None:
            return [Check("rst_n_falls", "yes", "no")]
        released = first_crossing(waves, "v(rst_n)", asserted)
        if released is None:
            return [Check("rst_n_released", "yes", "no")]
        checks.append(Check("running_at_reset", CODES[1], code_at(waves, asserted)))
        held = (time >= asserted + OUTPUT_DELAY) & (time <= released)
        outputs = ("v(inj0)", "v(inj1)", "v(inj2)", "v(en_hi)", "v(st_done)", "v(st_pass)")
        high = [name for name in outputs if numpy.any(waves[name][held] > VDD / 2)]
        checks.append(Check("cleared_in_reset", [], high))
        return checks + check_run(case, waves, released)

    started = first_crossing(waves, "v(st)", 0)
    if started is None:
        return [Check("st_rises", "yes", "no")]
    return check_run(case, waves, started)


# reset test

def parse_reset_log(text):
    """(samples, unknowns): output bits that are x or z over all samples of the reset bench."""
    samples = unknowns = 0
    total = None
    for line in text.splitlines():
        if line.startswith("sample"):
            match = SAMPLE_LINE.match(line)
            if not match:
                raise SeqBenchError(f"garbled sample line {line.strip()!r}")
            for value, width in zip(match.groups()[1:], OUTPUT_WIDTHS):
                if len(value) != width or set(value.lower()) - set("01xz"):
                    raise SeqBenchError(f"garbled output {value!r} in {line.strip()!r}")
                unknowns += sum(bit in "xz" for bit in value.lower())
            samples += 1
        elif line.startswith("end"):
            match = END_LINE.match(line)
            if not match:
                raise SeqBenchError(f"garbled end line {line.strip()!r}")
            total = int(match[1])
    if total is None:
        raise SeqBenchError("the reset bench did not finish")
    if samples == 0 or samples != total:
        raise SeqBenchError(f"{samples} samples read where the reset bench counted {total}")
    return samples, unknowns


# tools

def run_tool(command, folder, log_name, env=None):
    result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=env)
    log = Path(folder) / log_name
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SeqBenchError(f"{Path(str(command[0])).name} exited {result.returncode}, see {log}")
    return result.stdout + result.stderr


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]


def run_ngspice(deck, folder):
    # ngspice exits 0 when Icarus can't load the sequencer, and runs on with its outputs at 0
    output = run_tool(["ngspice", "-b", deck.name], folder, deck.with_suffix(".log").name)
    errors = ngspice_errors(output)
    if errors:
        raise SeqBenchError(f"{deck.name}: {errors[0]}")
    return output


def kit_path(relative):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS / relative
    if not path.exists():
        raise SeqBenchError(f"kit file {path} not found")
    return path


def fresh_folder(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def build_models(folder):
    run_tool(["openvaf", FRONT_END_MODEL, "-o", folder / "afe_model.osdi"], folder, "openvaf_afe.log")
    run_tool(["openvaf", WINDOW_MODEL, "-o", folder / "window_model.osdi"], folder, "openvaf_window.log")
    run_tool(["iverilog", "-g2012", "-o", folder / "seq_cosim.vvp", BENCH / "seq_cosim.sv", *RTL],
             folder, "iverilog_cosim.log")

    # d_cosim can hang on a sequencer that vvp can't load, so vvp loads it alone first
    run_tool(["vvp", "-n", "seq_cosim.vvp"], folder, "vvp_cosim.log")


def part_card(case, beta):
    return (f".param vdd={VDD}\n"
            f".model afe afe_model beta={beta * case.zt / NOMINAL_ZT:.6g}\n")


def case_card(case, trim_code):
    reference = T_RESET_END if case.reset else T_START
    stop = reference + (DONE_CYCLES + TAIL_CYCLES) * PERIOD
    drop = T_NEVER
    if case.drop:
        drop = T_MIDRUN
    elif case.hold:
        drop = T_HOLD_END
        stop = T_HOLD_END + (CLEAR_CYCLES + TAIL_CYCLES) * PERIOD
    parameters = {
        "t_period": PERIOD, "t_edge": EDGE, "trim_code": trim_code, "t_stop": stop,
        "vthm": VTHM, "vthh": VTHH,
        "t_release": T_RELEASE, "t_start": T_START,
        "t_reset": T_MIDRUN if case.reset else T_NEVER,
        "t_reset_end": T_RESET_END if case.reset else 2 * T_NEVER,
        "t_drop": drop,
        "t_monitor": T_MONITOR if case.hold else T_NEVER,
    }
    parameters.update({f"inj{bit}_wired": int(bit != case.dead_bit) for bit in range(3)})
    lines = [f".param {name}={value:.6g}\n" for name, value in parameters.items()]
    lines.append(f".model window window_model stuck_data={case.stuck_data} stuck_above={case.stuck_above}\n")
    return "".join(lines)


def trim(folder, case, beta):
    folder = fresh_folder(folder)
    (folder / "part.inc").write_text(part_card(case, beta))
    shutil.copy(THERMOMETER, folder)
    deck = folder / "seq_trim.sp"
    shutil.copy(BENCH / "seq_trim.sp", deck)
    levels = parse_trim(run_ngspice(deck, folder))
    code = nearest_code(levels)
    return code, levels[code]


def simulate(folder, case, beta, trim_code):
    folder = fresh_folder(folder)
    (folder / "part.inc").write_text(part_card(case, beta))
    (folder / "case.inc").write_text(case_card(case, trim_code))
    deck = folder / "seq_case.sp"
    shutil.copy(BENCH / "seq_case.sp", deck)
    run_ngspice(deck, folder)
    try:
        return read_waves(folder / "waves.txt")
    except EyeError as error:
        raise SeqBenchError(str(error)) from None


def reset_test(folder, netlist):
    folder = fresh_folder(folder)
    sources = [BENCH / "seq_reset_tb.sv"]
    defines = []
    if netlist:
        if not ROUTED.is_file():
            raise SeqBenchError(f"routed netlist {ROUTED} not found (make logic writes it)")
        sources += [ROUTED, kit_path("verilog/primitives.v"), kit_path("verilog/sky130_fd_sc_hd.v")]
        defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    else:
        sources += RTL
    run_tool(["iverilog", "-g2012", *defines, "-o", folder / "reset.vvp", *sources], folder, "iverilog.log")
    return parse_reset_log(run_tool(["vvp", "-n", "reset.vvp"], folder, "vvp.log"))


# bench

def run_cases(folder, report):
    checks = failures = 0
    broken = False
    try:
        build_models(folder)
        beta = model_default(FRONT_END_MODEL.read_text(), "beta")
    except (SeqBenchError, OSError) as error:
        report(f"models: error: {error}")
        return len(CASES), len(CASES), True

    trims = {}
    for case in CASES:
        if case.part not in trims:
            try:
                trims[case.part] = trim(folder / f"trim_{case.part}", case, beta)
                code, level = trims[case.part]
                report(f"part {case.part}: trim code {code}, dark level {level:.4f} V")
            except SeqBenchError as error:
                trims[case.part] = error
                report(f"part {case.part}: error: {error}")

    for case in CASES:
        found = trims[case.part]
        try:
            if isinstance(found, SeqBenchError):
                raise found
            code, level = found
            error_mv = 1e3 * (level - DARK_LEVEL)
            results = [Check("trim_level_mv", f"within {1e3 * TRIM_TOLERANCE:g}", round(error_mv, 2),
                             abs(error_mv) <= 1e3 * TRIM_TOLERANCE)]
            results += check_case(case, simulate(folder / case.name, case, beta, code))
        except SeqBenchError as error:
            report(f"case {case.name}: can't run: {error}")
            checks += 1
            failures += 1
            broken = True
            continue
        missed = [check for check in results if not check.ok]
        done, passed = expected_result(case)
        report(f"case {case.name}: expects st_done {done} and st_pass {passed}, "
               f"{len(results) - len(missed)} of {len(results)} checks hold")
        for check in missed:
            report(f"  failed {check.name}: expected {check.expected}, seen {check.seen}")
        checks += len(results)
        failures += len(missed)
    return checks, failures, broken


def run_reset(folder, report):
    unknowns = {}
    for design, netlist in (("rtl", False), ("netlist", True)):
        try:
            samples, count = reset_test(folder / f"reset_{design}", netlist)
        except (SeqBenchError, OSError) as error:
            report(f"reset {design}: error: {error}")
            return None
        report(f"reset {design}: {count} unknown output bits in {samples} samples")
        unknowns[design] = count
    return unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/seqbench/run)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqbench" / "run").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    def report(line):
        print(line, flush=True)

    checks, failures, broken = run_cases(folder, report)
    print(f"checks = {checks}")
    print(f"failures = {failures}")

    unknowns = run_reset(folder, report)
    if unknowns is None:
        return 1
    for design, count in unknowns.items():
        print(f"unknowns_{design} = {count}")
    print(f"unknowns = {sum(unknowns.values())}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
