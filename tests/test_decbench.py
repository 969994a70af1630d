import shutil
from pathlib import Path

import pytest

from bioisolink import decbench
from bioisolink.decbench import DecBenchError

CASES = Path(__file__).parent / "cases"
VDD = decbench.VDD


def levels_of(name):
    return decbench.parse_levels((CASES / name).read_text())


def need_tools(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


# known answers

def test_expected_thermometer_code():
    assert decbench.expected(0) == [0] * 15
    assert decbench.expected(5) == [1] * 5 + [0] * 10
    assert decbench.expected(15) == [1] * 15


def test_good_netlist_output():
    levels = levels_of("dec_netlist_good.log")
    assert sorted(levels) == list(range(16))
    assert levels[3][:4] == [1.8, 1.8, 1.8, pytest.approx(4.67214e-09)]
    assert decbench.misses(levels, VDD) == []


def test_good_rtl_output():
    levels = levels_of("dec_rtl_good.log")
    assert levels[8] == [1] * 8 + [0] * 7
    assert decbench.misses(levels, 1) == []


def test_levels_judged_against_twice_the_rail_fail():
    assert len(decbench.misses(levels_of("dec_netlist_good.log"), 2 * VDD)) == 120


def test_wrong_code_is_counted():
    assert decbench.misses(levels_of("dec_netlist_wrong_code.log"), VDD) == [(5, 6, 1.8)]


def test_swapped_outputs_are_counted():
    found = decbench.misses(levels_of("dec_netlist_swapped.log"), VDD)
    assert [(code, unit) for code, unit, _ in found] == [(3, 3), (3, 4)]


def test_a_tenth_of_the_rail_is_the_edge():
    found = decbench.misses(levels_of("dec_netlist_weak.log"), VDD)
    assert found == [(9, 2, 1.61), (9, 11, 0.19)]


# outputs that must fail

@pytest.mark.parametrize("name, message", [
    ("dec_netlist_garbled.log", r"garbled decoder line 'decoder 7 .*\$&u5"),
    ("dec_netlist_short.log", "garbled decoder line 'decoder 11"),
    ("dec_netlist_twice.log", "code 3 printed twice"),
    ("dec_netlist_missing_code.log", r"no levels for codes \[9\]"),
    ("dec_rtl_unknown.log", "garbled decoder line 'decoder 6"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(DecBenchError, match=message):
        levels_of(name)


@pytest.mark.parametrize("text, message", [
    ("", r"no levels for codes \[0, 1, 2"),
    ("decoder 16" + " 0" * 15, "code 16 is out of range"),
    ("decoder 0" + " nan" * 15, "not a number"),
])
def test_empty_or_odd_output_fails(text, message):
    with pytest.raises(DecBenchError, match=message):
        decbench.parse_levels(text)


# the command

def test_command_on_the_committed_netlist(tmp_path, capsys):
    need_tools("iverilog", "vvp", "ngspice")
    assert decbench.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    for line in ("codes = 16", "failures_rtl = 0", "failures_netlist = 0", "failures = 0"):
        assert line in printed


def test_command_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    need_tools("iverilog", "vvp")
    monkeypatch.setattr(decbench, "NETLIST", tmp_path / "absent.spice")
    assert decbench.main(["--folder", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "absent.spice not found" in captured.err


def test_command_fails_on_an_undriven_output(tmp_path, monkeypatch, capsys):
    need_tools("iverilog", "vvp", "ngspice")
    monkeypatch.setattr(decbench, "NETLIST", CASES / "dec_floating_u8.spice")
    assert decbench.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "u8" in captured.err
