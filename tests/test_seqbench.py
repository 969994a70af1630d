import re
import shutil
from pathlib import Path

import numpy
import pytest

from bioisolink import seqbench
from bioisolink.seqbench import CASES, Case, SeqBenchError

CASES_DIR = Path(__file__).parent / "cases"
BY_NAME = {case.name: case for case in CASES}

VDD = seqbench.VDD
PERIOD = seqbench.PERIOD
STEP = 0.1e-9
DELAY = 2e-9
FIRST_EDGE = PERIOD / 2
# latch decisions of a good part, with data at code 2 set although the sequencer does not read it
GOOD_PAIRS = {0: (0, 0), 2: (1, 1), 4: (1, 1)}


def edge(index, start):
    """Rising clock edge number index (from 1) after start."""
    first = FIRST_EDGE + PERIOD * numpy.ceil((start - FIRST_EDGE) / PERIOD)
    return first + (index - 1) * PERIOD


def sequencer_waves(pairs=None, done_edge=63, codes=(0, 2, 4), passed=1, stop=780e-9):
    """Waveforms of a run as the sequencer and the latches would give them, st raised at 60 ns."""
    pairs = pairs or GOOD_PAIRS
    start = seqbench.T_START + 50e-12
    time = STEP * numpy.arange(int(round(stop / STEP)) + 1)
    clock = VDD * (((time - FIRST_EDGE) % PERIOD) < PERIOD / 2) * (time >= FIRST_EDGE)
    code = numpy.zeros_like(time, dtype=int)
    for number, value in enumerate(codes):
        code[time >= edge(3 + 20 * number, start) + DELAY] = value
    code[time >= edge(done_edge, start) + DELAY] = 0
    running = (time >= edge(3, start) + DELAY) & (time < edge(done_edge, start) + DELAY)
    done = time >= edge(done_edge, start) + DELAY
    data = numpy.array([pairs.get(value, (0, 0))[0] for value in code])
    above = numpy.array([pairs.get(value, (0, 0))[1] for value in code])
    return {
        "time": time,
        "v(clk)": clock,
        "v(rst_n)": VDD * (time >= seqbench.T_RELEASE),
        "v(st)": VDD * (time >= start),
        "v(mon_en)": numpy.zeros_like(time),
        "v(inj0)": VDD * (code & 1),
        "v(inj1)": VDD * ((code >> 1) & 1),
        "v(inj2)": VDD * ((code >> 2) & 1),
        "v(en_hi)": VDD * running,
        "v(data)": VDD * data,
        "v(above)": VDD * above,
        "v(st_done)": VDD * done,
        "v(st_pass)": VDD * done * passed,
        "v(out)": 0.9 + 0.035 * code,
    }


def hold_waves(hold_code=4, drop=770e-9, stop=880e-9):
    """Waveforms of a run with mon_en raised before st, as a sequencer that holds the code would give them."""
    waves = sequencer_waves(stop=stop)
    time = waves["time"]
    start = seqbench.T_START + 50e-12
    dropped = drop + 50e-12
    held = (time >= edge(3, start) + DELAY) & (time < edge(3, dropped) + DELAY)
    waves["v(mon_en)"] = VDD * (time >= seqbench.T_MONITOR)
    waves["v(st)"] = VDD * ((time >= start) & (time < dropped))
    for bit in range(3):
        waves[f"v(inj{bit})"] = VDD * held * ((hold_code >> bit) & 1)
    for name in ("v(en_hi)", "v(above)", "v(st_done)", "v(st_pass)"):
        waves[name] = numpy.zeros_like(time)
    waves["v(data)"] = VDD * held
    return waves


def by_name(checks):
    return {check.name: check for check in checks}


def failed(checks):
    return sorted(check.name for check in checks if not check.ok)


# expectations from the window

@pytest.mark.parametrize("zt, code, pair", [
    (3.5e3, 0, (0, 0)),
    (3.5e3, 4, (1, 1)),
    (1.70e3, 2, (0, 0)),
    (1.80e3, 2, (0, 1)),
    (3.40e3, 2, (0, 1)),
    (3.60e3, 2, (1, 1)),
    (0.85e3, 4, (0, 0)),
    (0.90e3, 4, (0, 1)),
    (1.70e3, 4, (0, 1)),
    (1.80e3, 4, (1, 1)),
])
def test_window_pair(zt, code, pair):
    assert seqbench.window_pair(zt, code) == pair


def test_window_edges():
    lowest, highest = seqbench.window()
    assert lowest == pytest.approx(1.75e3)
    assert highest == float("inf")


@pytest.mark.parametrize("vthh, lowest", [
    (0.93, 1.75e3),
    (0.95, 2.5e3),
])
def test_window_takes_the_higher_lower_edge(monkeypatch, vthh, lowest):
    monkeypatch.setattr(seqbench, "VTHH", vthh)
    assert seqbench.window()[0] == pytest.approx(lowest)


@pytest.mark.parametrize("expected, edges", [
    ({0: (0, 0), 2: (None, 0), 4: (1, 1)}, (1.75e3, 1.5e3)),
    ({0: (0, 0), 2: (None, 0), 4: (0, None)}, (0.0, 1.5e3)),
    ({0: (0, 0), 2: (0, None), 4: (None, 0)}, (0.0, 0.75e3)),
])
def test_upper_edge_from_a_latch_that_must_stay_low(monkeypatch, expected, edges):
    monkeypatch.setattr(seqbench, "VTHH", 0.93)
    monkeypatch.setattr(seqbench, "EXPECTED", expected)
    assert seqbench.window() == pytest.approx(edges)


def test_outer_parts_against_the_window():
    lowest, _ = seqbench.window()
    assert BY_NAME["zt_low"].zt <= 0.8 * lowest
    assert BY_NAME["zt_high"].zt >= 1.2 * lowest


@pytest.mark.parametrize("name, done, passed", [
    ("good", 1, 1),
    ("zt_low", 1, 0),
    ("zt_high", 1, 1),
    ("data_stuck_0", 1, 0),
    ("data_stuck_1", 1, 0),
    ("above_stuck_0", 1, 0),
    ("above_stuck_1", 1, 0),
    ("inj_bit0_dead", 1, 1),
    ("inj_bit1_dead", 1, 0),
    ("inj_bit2_dead", 1, 0),
    ("st_dropped", 0, 0),
    ("reset_midrun", 1, 1),
    ("hold", 0, 0),
])
def test_expected_result(name, done, passed):
    assert seqbench.expected_result(BY_NAME[name]) == (done, passed)


@pytest.mark.parametrize("name, code, pair", [
    ("good", 2, (None, 1)),
    ("zt_low", 2, (None, 0)),
    ("zt_low", 4, (0, 1)),
    ("zt_high", 4, (1, 1)),
    ("above_stuck_1", 0, (0, 1)),
    ("above_stuck_0", 2, (None, 0)),
    ("data_stuck_0", 4, (0, 1)),
    ("data_stuck_1", 2, (None, 1)),
    ("inj_bit1_dead", 2, (None, 0)),
    ("inj_bit1_dead", 4, (1, 1)),
    ("inj_bit2_dead", 2, (None, 1)),
    ("inj_bit2_dead", 4, (0, 0)),
])
def test_parts_fail_where_the_window_says(name, code, pair):
    assert seqbench.expected_pairs(BY_NAME[name])[code] == pair


def test_dead_bit_0_is_not_caught():
    assert seqbench.expected_pairs(BY_NAME["inj_bit0_dead"]) == seqbench.expected_pairs(BY_NAME["good"])


@pytest.mark.parametrize("dead_bit, received", [
    (-1, [0, 2, 4, 7]),
    (0, [0, 2, 4, 6]),
    (1, [0, 0, 4, 5]),
    (2, [0, 2, 0, 3]),
])
def test_received_code(dead_bit, received):
    case = Case("part", dead_bit=dead_bit)
    assert [seqbench.received_code(case, code) for code in (0, 2, 4, 7)] == received


def test_done_cycles_follow_the_rule():
    assert seqbench.DONE_CYCLES == 63


# trim

def test_parse_trim_and_nearest_code():
    levels = seqbench.parse_trim((CASES_DIR / "seq_trim_levels.txt").read_text())
    assert sorted(levels) == list(range(16))
    assert levels[11] == pytest.approx(0.897848)
    assert seqbench.nearest_code(levels) == 11


@pytest.mark.parametrize("levels, code", [
    ({0: 0.880, 1: 0.905}, 1),
    ({0: 0.905, 1: 0.880}, 0),
    ({0: 0.893, 1: 0.906}, 1),
    ({0: 0.906, 1: 0.893}, 0),
    ({0: 0.895, 1: 0.905}, 0),
])
def test_nearest_code_either_order(levels, code):
    assert seqbench.nearest_code(levels) == code


@pytest.mark.parametrize("name, message", [
    ("seq_trim_missing.txt", r"no level for trim codes \[9\]"),
    ("seq_trim_garbled.txt", "garbled trim line"),
])
def test_bad_trim_output_fails(name, message):
    with pytest.raises(SeqBenchError, match=message):
        seqbench.parse_trim((CASES_DIR / name).read_text())


def test_empty_trim_output_fails():
    with pytest.raises(SeqBenchError):
        seqbench.parse_trim("")
    with pytest.raises(SeqBenchError):
        seqbench.nearest_code({})


def test_model_default():
    assert seqbench.model_default("  parameter real r_eq = 3.87e3 from (0:inf);", "r_eq") == 3870.0
    assert seqbench.model_default(seqbench.FRONT_END_MODEL.read_text(), "r_eq") > 0
    with pytest.raises(SeqBenchError, match="r_eq"):
        seqbench.model_default("parameter real beta = 1.04;", "r_eq")


# judging a run

def test_clean_run_holds():
    checks = seqbench.check_case(BY_NAME["good"], sequencer_waves())
    assert failed(checks) == []
    found = by_name(checks)
    assert found["done_cycles"].seen == 63
    assert found["inj_order"].seen == [0, 2, 4, 0]
    assert found["inj_dwell"].seen == [20, 20]
    assert found["pair_2"].seen == (None, 1)
    assert found["pair_4"].seen == (1, 1)


def test_swapped_pair_is_caught():
    pairs = {0: (0, 0), 2: (1, 1), 4: (0, 1)}
    assert failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(pairs=pairs))) == ["pair_4"]
    pairs = {0: (0, 0), 2: (1, 0), 4: (1, 1)}
    assert failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(pairs=pairs))) == ["pair_2"]


def test_data_at_code_2_is_not_read():
    pairs = {0: (0, 0), 2: (0, 1), 4: (1, 1)}
    assert failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(pairs=pairs))) == []
    waves = sequencer_waves()
    start = seqbench.T_START + 50e-12
    last = edge(43, start)
    waves["v(data)"][(waves["time"] > last - 1.5 * PERIOD) & (waves["time"] < last - 0.5 * PERIOD)] = 0
    assert failed(seqbench.check_case(BY_NAME["good"], waves)) == []
    waves["v(above)"][(waves["time"] > last - 1.5 * PERIOD) & (waves["time"] < last - 0.5 * PERIOD)] = 0
    assert by_name(seqbench.check_case(BY_NAME["good"], waves))["pair_2"].seen == "mixed"


def test_dead_bit_pairs_are_judged_on_the_code_received():
    pairs = {0: (0, 0), 2: (0, 0), 4: (1, 1)}
    waves = sequencer_waves(pairs=pairs, passed=0)
    assert failed(seqbench.check_case(BY_NAME["inj_bit1_dead"], waves)) == []
    assert failed(seqbench.check_case(BY_NAME["inj_bit2_dead"], waves)) == ["pair_2", "pair_4"]


def test_late_done_is_caught():
    checks = by_name(seqbench.check_case(BY_NAME["good"], sequencer_waves(done_edge=64)))
    assert checks["done_cycles"].seen == 64
    assert not checks["done_cycles"].ok


def test_code_order_is_caught():
    checks = failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(codes=(0, 4, 2))))
    assert "inj_order" in checks
    checks = failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(codes=(0, 4, 7))))
    assert "inj_order" in checks


def test_wrong_pass_is_caught_both_ways():
    assert failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(passed=0))) == ["st_pass"]
    low = sequencer_waves(pairs={0: (0, 0), 2: (0, 0), 4: (0, 1)}, passed=1)
    assert failed(seqbench.check_case(BY_NAME["zt_low"], low)) == ["st_pass"]


def test_pair_that_moves_over_the_samples_is_mixed():
    waves = sequencer_waves()
    start = seqbench.T_START + 50e-12
    last = edge(23, start)
    waves["v(data)"][(waves["time"] > last - 1.5 * PERIOD) & (waves["time"] < last - 0.5 * PERIOD)] = VDD
    assert by_name(seqbench.check_case(BY_NAME["good"], waves))["pair_0"].seen == "mixed"


def test_dropped_run():
    waves = sequencer_waves(stop=500e-9)
    start = seqbench.T_START + 50e-12
    drop = seqbench.T_MIDRUN + 50e-12
    after = waves["time"] >= edge(3, drop) + DELAY
    waves["v(st)"][waves["time"] >= drop] = 0
    for name in ("v(inj0)", "v(inj1)", "v(inj2)", "v(en_hi)", "v(data)", "v(above)"):
        waves[name][after] = 0
    assert edge(23, start) < drop
    checks = seqbench.check_case(BY_NAME["st_dropped"], waves)
    assert failed(checks) == []
    waves["v(en_hi)"][-5:] = VDD
    assert failed(seqbench.check_case(BY_NAME["st_dropped"], waves)) == ["cleared_after_drop"]


def test_dropped_run_in_the_wrong_code_is_caught():
    waves = sequencer_waves(codes=(0, 4, 2), stop=500e-9)
    drop = seqbench.T_MIDRUN + 50e-12
    waves["v(st)"][waves["time"] >= drop] = 0
    for name in ("v(inj0)", "v(inj1)", "v(inj2)", "v(en_hi)"):
        waves[name][waves["time"] >= edge(3, drop) + DELAY] = 0
    assert failed(seqbench.check_case(BY_NAME["st_dropped"], waves)) == ["running_at_drop"]


# hold with mon_en

def test_hold_run():
    checks = seqbench.check_case(BY_NAME["hold"], hold_waves())
    assert failed(checks) == []
    found = by_name(checks)
    assert found["hold_cycles"].seen == 3
    assert found["hold_code"].seen == [4]


def test_hold_of_the_wrong_code_is_caught():
    checks = seqbench.check_case(BY_NAME["hold"], hold_waves(hold_code=6))
    assert failed(checks) == ["hold_code"]
    assert by_name(checks)["hold_code"].seen == [6]


def test_run_instead_of_hold_is_caught():
    waves = sequencer_waves(stop=880e-9)
    waves["v(mon_en)"] = VDD * (waves["time"] >= seqbench.T_MONITOR)
    waves["v(st)"][waves["time"] >= 770e-9] = 0
    assert failed(seqbench.check_case(BY_NAME["hold"], waves)) == [
        "hold_code", "hold_cycles", "hold_en_hi_low", "st_done_low", "st_pass_low"]


@pytest.mark.parametrize("name, moment, checks", [
    ("v(en_hi)", 400e-9, ["hold_en_hi_low"]),
    ("v(st_done)", 400e-9, ["st_done_low"]),
    ("v(st_pass)", 400e-9, ["st_pass_low"]),
    ("v(inj2)", 860e-9, ["cleared_after_drop"]),
    ("v(en_hi)", 860e-9, ["cleared_after_drop", "hold_en_hi_low"]),
])
def test_hold_output_that_rises_is_caught(name, moment, checks):
    waves = hold_waves()
    waves[name][(waves["time"] >= moment) & (waves["time"] < moment + PERIOD)] = VDD
    assert failed(seqbench.check_case(BY_NAME["hold"], waves)) == checks


def test_late_hold_is_caught():
    waves = hold_waves()
    late = (waves["time"] < edge(4, seqbench.T_START + 50e-12) + DELAY)
    for bit in range(3):
        waves[f"v(inj{bit})"][late] = 0
    checks = by_name(seqbench.check_case(BY_NAME["hold"], waves))
    assert checks["hold_cycles"].seen == 4
    assert not checks["hold_cycles"].ok
    assert not checks["hold_code"].ok


def test_hold_without_mon_en_is_caught():
    waves = hold_waves()
    waves["v(mon_en)"][:] = 0
    assert failed(seqbench.check_case(BY_NAME["hold"], waves)) == ["mon_en_at_start"]


def test_hold_without_st_fall_fails():
    waves = hold_waves()
    waves["v(st)"] = VDD * (waves["time"] >= seqbench.T_START + 50e-12)
    assert failed(seqbench.check_case(BY_NAME["hold"], waves)) == ["st_falls"]


def test_hold_cut_before_clearing_fails():
    waves = hold_waves()
    keep = waves["time"] < 790e-9
    waves = {name: values[keep] for name, values in waves.items()}
    checks = by_name(seqbench.check_case(BY_NAME["hold"], waves))
    assert checks["cleared_after_drop"].seen == "no waveform"
    assert not checks["cleared_after_drop"].ok


@pytest.mark.parametrize("column", ["v(above)", "v(mon_en)"])
def test_missing_column_fails(column):
    waves = sequencer_waves()
    del waves[column]
    with pytest.raises(SeqBenchError, match=rf"lack {re.escape(column)}"):
        seqbench.check_case(BY_NAME["good"], waves)


def test_run_without_start_fails():
    waves = sequencer_waves()
    waves["v(st)"][:] = 0
    checks = seqbench.check_case(BY_NAME["good"], waves)
    assert failed(checks) == ["st_rises"]


# reset log

def test_clean_reset_log():
    assert seqbench.parse_reset_log((CASES_DIR / "seq_reset_clean.log").read_text()) == (4, 0)


def test_unknowns_are_counted_by_bit():
    assert seqbench.parse_reset_log((CASES_DIR / "seq_reset_unknown.log").read_text()) == (4, 3)


@pytest.mark.parametrize("name, message", [
    ("seq_reset_no_end.log", "did not finish"),
    ("seq_reset_garbled.log", "garbled output '00'"),
    ("seq_reset_count.log", "4 samples read where the reset bench counted 5"),
])
def test_bad_reset_log_fails(name, message):
    with pytest.raises(SeqBenchError, match=message):
        seqbench.parse_reset_log((CASES_DIR / name).read_text())


def test_empty_reset_log_fails():
    with pytest.raises(SeqBenchError):
        seqbench.parse_reset_log("")


# tools

@pytest.mark.parametrize("name", ["good", "hold"])
def test_case_in_d_cosim(tmp_path, name):
    for tool in ("openvaf", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    case = BY_NAME[name]
    seqbench.build_models(tmp_path)
    beta = seqbench.model_default(seqbench.FRONT_END_MODEL.read_text(), "beta")
    code, level = seqbench.trim(tmp_path / "trim", case, beta)
    assert abs(level - seqbench.DARK_LEVEL) <= seqbench.TRIM_TOLERANCE
    checks = seqbench.check_case(case, seqbench.simulate(tmp_path / name, case, beta, code))
    assert failed(checks) == []


@pytest.mark.parametrize("name, message", [
    ("seq_missing_vvp.log", "Unable to open input file"),
    ("seq_ngspice_mismatch.log", "mismatched XSPICE/co-simulator input counts"),
])
def test_ngspice_faults_are_found(name, message):
    errors = seqbench.ngspice_errors((CASES_DIR / name).read_text())
    assert errors and message in errors[0]


def test_clean_ngspice_log():
    assert seqbench.ngspice_errors((CASES_DIR / "seq_ngspice_clean.log").read_text()) == []
