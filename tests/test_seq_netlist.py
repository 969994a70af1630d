import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "seq_netlist.py"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# seqnet_small.json in sorted instance order, with the net of every signal pin
SMALL = [
    ("sky130_fd_sc_hd__dfrtp_1", {"CLK": "clk", "D": "st", "RESET_B": "rst_n", "Q": "u_sync_q"}),
    ("sky130_fd_sc_hd__a21oi_1", {"A1": "data", "A2": "above", "B1": "vdd", "Y": "st_pass"}),
    ("sky130_fd_sc_hd__nand2_1", {"A": "u_sync_q", "B": "state_1", "Y": "n16"}),
    ("sky130_fd_sc_hd__inv_1", {"A": "n16", "Y": "en_hi"}),
    ("sky130_fd_sc_hd__nor2_1", {"A": "count_0", "B": "vss", "Y": "count_1"}),
    ("sky130_fd_sc_hd__buf_2", {"A": "count_1", "X": "st_done"}),
]


@pytest.fixture(scope="module")
def kit():
    """{cell: (pins, transistors)} read straight from the kit library."""
    if not KIT_CELLS.is_file():
        pytest.fail(f"kit cell library {KIT_CELLS} not found")
    text = KIT_CELLS.read_text().replace("\n+", " ")
    cells = {}
    for cell, _ in SMALL:
        match = re.search(rf"(?ms)^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", text)
        assert match, f"{cell} is missing from the kit library"
        body = match[2]
        cells[cell] = (match[1].split(), len(re.findall(r"(?m)^X\S*\s.*\bsky130_fd_pr__\w*fet\w*", body)))
    return cells


def run(design, output, cells=KIT_CELLS):
    return subprocess.run([sys.executable, str(SCRIPT), str(design), "--cells", str(cells), "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


# known netlist

def test_small_design(tmp_path, kit):
    output = tmp_path / "seq.spice"
    result = run(CASES / "seqnet_small.json", output)
    assert result.returncode == 0, result.stderr
    transistors = sum(kit[cell][1] for cell, _ in SMALL)
    assert f"6 cells, {transistors} transistors" in result.stdout

    expected = []
    for index, (cell, nets) in enumerate(SMALL):
        pins = kit[cell][0]
        assert set(pins) == set(nets) | set(SUPPLIES)
        expected.append(f"x{index} {' '.join(SUPPLIES.get(pin) or nets[pin] for pin in pins)} {cell}")

    lines = output.read_text().splitlines()
    body = lines[lines.index(".subckt selftest_seq clk rst_n st data above inj0 inj1 inj2 en_hi st_done st_pass vdd vss")
                 + 1:]
    assert body == expected + [".ends selftest_seq"]
    assert f"* 6 cells, {transistors} transistors. Include sky130_fd_sc_hd.spice from the PDK beside it." in lines


def test_kit_pin_order_is_kept(tmp_path):
    # inv_1 has its supply pins between A and Y in the kit library
    output = tmp_path / "seq.spice"
    assert run(CASES / "seqnet_small.json", output).returncode == 0
    assert "x3 n16 vss vss vdd vdd en_hi sky130_fd_sc_hd__inv_1" in output.read_text().splitlines()


def test_tie_cell_with_one_output(tmp_path):
    # Yosys hilomap connects only HI or LO of a conb_1, so the other output must be left open
    output = tmp_path / "seq.spice"
    result = run(CASES / "seqnet_tie.json", output)
    assert result.returncode == 0, result.stderr
    lines = {words[-1]: words for words in instances(output.read_text())}
    tie, gate = lines["sky130_fd_sc_hd__conb_1"], lines["sky130_fd_sc_hd__nand2_1"]
    assert tie[1:5] == ["vss", "vss", "vdd", "vdd"]
    assert tie[5] == gate[2]
    assert tie[6] not in gate[1:-1] + ["vss", "vdd", tie[5]]


# missing and garbled inputs

@pytest.mark.parametrize("design, cells, message", [
    ("absent.json", KIT_CELLS, r"cannot read the synthesised design: .*absent\.json"),
    ("seqnet_broken.json", KIT_CELLS, r"seqnet_broken\.json is not valid JSON"),
    ("seqnet_unknown_cell.json", KIT_CELLS, r"\$_AND_ is not a kit cell"),
    ("seqnet_missing_pin.json", KIT_CELLS, r"sky130_fd_sc_hd__nand2_1\) pin B is not connected"),
    ("seqnet_no_connections.json", KIT_CELLS, r"malformed Yosys JSON .*connections"),
    ("seqnet_small.json", CASES / "nokit_cells.spice", r"cannot read the kit cell library"),
])
def test_bad_input_is_refused(tmp_path, design, cells, message):
    output = tmp_path / "seq.spice"
    result = run(CASES / design, output, cells)
    assert result.returncode != 0
    assert result.stderr.startswith("seq_netlist: ")
    assert "Traceback" not in result.stderr
    assert re.search(message, result.stderr)
    assert not output.exists()


# committed netlist

def test_committed_netlist_is_current(tmp_path):
    for tool in ("yosys", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if not KIT_CELLS.is_file():
        pytest.fail(f"kit cell library {KIT_CELLS} not found")

    for name in ("Makefile.seq", "rtl/selftest_seq.sv", "scripts/seq_synth.tcl", "scripts/seq_netlist.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "spice").mkdir()

    result = subprocess.run(["make", "-f", "Makefile.seq", "seq", f"PYTHON={sys.executable}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    built = (tmp_path / "spice" / "selftest_seq.spice").read_text()
    assert built == (ROOT / "spice" / "selftest_seq.spice").read_text()
