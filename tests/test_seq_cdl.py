import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "seq_cdl.py"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
PORTS = "clk rst_n st mon_en data above inj0 inj1 inj2 en_hi st_done st_pass vdd vss"

spec = importlib.util.spec_from_file_location("seq_cdl", SCRIPT)
seq_cdl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_cdl)


def statements(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def kit_pins():
    if not KIT_CELLS.exists():
        pytest.fail(f"kit cell library {KIT_CELLS} not found")
    text = re.sub(r"\n\+", " ", KIT_CELLS.read_text())
    return {words[1]: [word for word in words[2:] if "=" not in word]
            for words in (line.split() for line in text.splitlines())
            if words and words[0].lower() == ".subckt"}


# known answer

def test_small_netlist():
    text = seq_cdl.convert((CASES / "seqcdl_small.cdl").read_text())
    assert statements(text) == [
        f".subckt selftest_seq {PORTS}",
        "xst_sync_0__DFF_PN0_ clknet_0_clk st rst_n vss vss vdd vdd st_sync_0 sky130_fd_sc_hd__dfrtp_1",
        "xmon_sync_0__DFF_PN0_ clknet_0_clk mon_en rst_n vss vss vdd vdd mon_sync_0 sky130_fd_sc_hd__dfrtp_1",
        "x_054_ st_sync_0 above vss vss vdd vdd _003_ sky130_fd_sc_hd__nand2_1",
        "xoutput6 _003_ vss vss vdd vdd inj0 sky130_fd_sc_hd__buf_2",
        "xoutput7 data vss vss vdd vdd inj1 sky130_fd_sc_hd__buf_2",
        "xoutput8 _003_ vss vss vdd vdd inj2 sky130_fd_sc_hd__clkdlybuf4s15_1",
        "xoutput9 clk vss vss vdd vdd en_hi sky130_fd_sc_hd__buf_2",
        "xoutput10 st vss vss vdd vdd st_done sky130_fd_sc_hd__buf_2",
        "xoutput11 rst_n vss vss vdd vdd st_pass sky130_fd_sc_hd__buf_2",
        "xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8",
        "xTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1",
        ".ends selftest_seq",
    ]
    assert "* 11 cells" in text.splitlines()


def test_command_writes_the_netlist(tmp_path):
    output = tmp_path / "selftest_seq.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "seqcdl_small.cdl"), "--output", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == seq_cdl.convert((CASES / "seqcdl_small.cdl").read_text())


# netlists that must be refused

@pytest.mark.parametrize("case, message", [
    ("seqcdl_missing_port.cdl", "are not those of selftest_seq"),
    ("seqcdl_no_mon_en.cdl", "are not those of selftest_seq"),
    ("seqcdl_name_clash.cdl", r"st_sync\\\[0\\\] and st_sync_0 both become st_sync_0"),
    ("seqcdl_case_clash.cdl", "CLK and clk both become"),
    ("seqcdl_cut.cdl", "no complete .SUBCKT"),
])
def test_bad_netlist(case, message):
    with pytest.raises(seq_cdl.CdlError, match=message):
        seq_cdl.convert((CASES / case).read_text())


def test_command_fails_on_a_bad_netlist(tmp_path):
    output = tmp_path / "selftest_seq.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "seqcdl_cut.cdl"), "--output", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()


# committed netlist against the kit's SPICE cells

def test_committed_netlist_follows_the_kit_pin_order():
    pins = kit_pins()
    lines = statements((ROOT / "spice" / "selftest_seq.spice").read_text())
    assert lines[0] == f".subckt selftest_seq {PORTS}"
    assert lines[-1] == ".ends selftest_seq"
    for line in lines[1:-1]:
        name, *nets, master = line.split()
        assert master in pins, f"{name}: {master} is not a kit cell"
        assert len(nets) == len(pins[master]), f"{name}: {len(nets)} nets for {master}"
        for pin, net in zip(pins[master], nets):
            if pin in SUPPLIES:
                assert net == SUPPLIES[pin], f"{name}: pin {pin} is on {net}"
            else:
                assert net not in ("vdd", "vss"), f"{name}: signal pin {pin} is on {net}"
