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


def edge(index, start):
    """Rising clock edge number index (from 1) after start."""
    first = FIRST_EDGE + PERIOD * numpy.ceil((start - FIRST_EDGE) / PERIOD)
    return first + (index - 1) * PERIOD


def sequencer_waves(pairs=None, done_edge=63, codes=(0, 4, 7), passed=1, stop=780e-9):
    """Waveforms of a run as the sequencer and the latches would give them, st raised at 60 ns."""
    pairs = pairs or seqbench.EXPECTED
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


def by_name(checks):
    return {check.name: check for check in checks}


def failed(checks):
    return sorted(check.name for check in checks if not check.ok)


# expectations from the window

@pytest.mark.parametrize("zt, code, pair", [
    (3.5e3, 0, (0, 0)),
    (3.5e3, 4, (1, 0)),
    (3.5e3, 7, (1, 1)),
    (1.70e3, 4, (0, 0)),
    (1.80e3, 4, (1, 0)),
    (2.60e3, 7, (1, 0)),
    (2.70e3, 7, (1, 1)),
    (4.60e3, 4, (1, 0)),
    (4.65e3, 4, (1, 1)),
])
def test_window_pair(zt, code, pair):
    assert seqbench.window_pair(zt, code) == pair


@pytest.mark.parametrize("name, done, passed", [
    ("good", 1, 1),
    ("zt_low", 1, 0),
    ("zt_high", 1, 0),
    ("data_stuck_0", 1, 0),
    ("data_stuck_1", 1, 0),
    ("above_stuck_0", 1, 0),
    ("above_stuck_1", 1, 0),
    ("st_dropped", 0, 0),
    ("reset_midrun", 1, 1),
])
def test_expected_result(name, done, passed):
    assert seqbench.expected_result(BY_NAME[name]) == (done, passed)


def test_parts_fail_where_the_window_says():
    assert seqbench.expected_pairs(BY_NAME["zt_low"])[7] == (1, 0)
    assert seqbench.expected_pairs(BY_NAME["zt_high"])[4] == (1, 1)
    assert seqbench.expected_pairs(BY_NAME["above_stuck_1"])[0] == (0, 1)
    assert seqbench.expected_pairs(BY_NAME["data_stuck_0"])[7] == (0, 1)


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
    assert found["inj_order"].seen == [0, 4, 7, 0]
    assert found["inj_dwell"].seen == [20, 20]
    assert found["pair_7"].seen == (1, 1)


def test_swapped_pair_is_caught():
    pairs = {0: (0, 0), 4: (0, 1), 7: (1, 1)}
    assert failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(pairs=pairs))) == ["pair_4"]


def test_late_done_is_caught():
    checks = by_name(seqbench.check_case(BY_NAME["good"], sequencer_waves(done_edge=64)))
    assert checks["done_cycles"].seen == 64
    assert not checks["done_cycles"].ok


def test_code_order_is_caught():
    checks = failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(codes=(0, 7, 4))))
    assert "inj_order" in checks


def test_wrong_pass_is_caught_both_ways():
    assert failed(seqbench.check_case(BY_NAME["good"], sequencer_waves(passed=0))) == ["st_pass"]
    low = sequencer_waves(pairs={0: (0, 0), 4: (1, 0), 7: (1, 0)}, passed=1)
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


def test_missing_column_fails():
    waves = sequencer_waves()
    del waves["v(above)"]
    with pytest.raises(SeqBenchError, match=r"lack v\(above\)"):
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

def test_good_case_in_d_cosim(tmp_path):
    for tool in ("openvaf", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    case = Case("good")
    seqbench.build_models(tmp_path)
    beta = seqbench.model_default(seqbench.FRONT_END_MODEL.read_text(), "beta")
    code, level = seqbench.trim(tmp_path / "trim", case, beta)
    assert abs(level - seqbench.DARK_LEVEL) <= seqbench.TRIM_TOLERANCE
    checks = seqbench.check_case(case, seqbench.simulate(tmp_path / "good", case, beta, code))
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
