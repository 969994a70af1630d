import math
import subprocess
import sys
from pathlib import Path

import pytest

from bioisolink import noise_budget

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DARK = CASES / "noise_budget_dark.txt"
LIGHT = CASES / "noise_budget_light.txt"


# known answers

def test_devices_without_their_generators():
    total, devices = noise_budget.read_budget(DARK)
    assert total == pytest.approx(13e-9)
    assert devices == {
        "m.xafe.xdac.xo1.msky130_fd_pr__pfet_01v8": pytest.approx(3e-9),
        "m.xafe.xref.xp2.msky130_fd_pr__pfet_01v8": pytest.approx(4e-9),
        "r.xafe.xmirror.x12.rbody": pytest.approx(12e-9),
        "r.xafe.xmirror.x12.rhead": 0.0,
    }


def test_underscore_names_of_top_level_devices():
    total, devices = noise_budget.read_budget(CASES / "noise_budget_underscore.txt")
    assert total == pytest.approx(5e-6)
    assert devices == {"r1": pytest.approx(3e-6), "r.xr.r2": pytest.approx(4e-6)}


def test_blocks_add_in_quadrature():
    devices = {"m.xafe.xdac.xo1.m": 3e-9, "m.xafe.xdac.xo2.m": 4e-9, "m.xafe.xref.xp2.m": 1e-9, "rmeter": 2e-9,
               "m.xwc.xlatcha.xinp.m": 1e-12}
    blocks, largest = noise_budget.by_block(devices)
    assert blocks["xdac"] == pytest.approx(5e-9)
    assert blocks["xref"] == pytest.approx(1e-9)
    assert blocks["bench"] == pytest.approx(2e-9)
    assert blocks["xwc"] == pytest.approx(1e-12)
    assert [name for name, _ in largest["xdac"]] == ["xafe.xdac.xo2", "xafe.xdac.xo1"]


@pytest.mark.parametrize("dac, ref, first", [(5e-9, 2e-9, "xdac"), (2e-9, 5e-9, "xref")])
def test_record_puts_the_largest_block_first(dac, ref, first):
    case = (math.hypot(dac, ref), {"m.xafe.xdac.xo1.m": dac, "m.xafe.xref.xp2.m": ref})
    lines = noise_budget.record([("dark", case)]).splitlines()
    assert lines[0] == f"dark: total {math.hypot(dac, ref) * 1e9:.1f} nA"
    assert lines[1].split()[0] == first


@pytest.mark.parametrize("dark, light, expected", [(DARK, LIGHT, 15.0), (LIGHT, DARK, 15.0), (DARK, DARK, 13.0)])
def test_prints_the_larger_of_dark_and_light(dark, light, expected, capsys):
    assert noise_budget.main([str(dark), str(light)]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == f"irn_na = {expected:.3f}"


def test_writes_the_record(tmp_path):
    out = tmp_path / "budget.txt"
    assert noise_budget.main([str(DARK), str(LIGHT), "--out", str(out)]) == 0
    text = out.read_text()
    assert "dark: total 13.0 nA" in text
    assert "40 uA: total 15.0 nA" in text
    assert "xmirror" in text.split("40 uA")[0]


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("noise_budget_sum_off.txt", "sum to"),
    ("noise_budget_garbled.txt", "not a name = value line"),
    ("noise_budget_not_number.txt", "not an rms value"),
    ("noise_budget_no_total.txt", "has no inoise_total"),
    ("missing.txt", "can't read"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(noise_budget.BudgetError, match=message):
        noise_budget.read_budget(CASES / name)


def test_command_fails_on_bad_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "bioisolink.noise_budget", str(DARK),
                             str(CASES / "noise_budget_garbled.txt")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "irn_na" not in result.stdout


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(noise_budget.BudgetError, match="has no inoise_total"):
        noise_budget.read_budget(empty)
