import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "scripts" / "logic_cdl.py"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
PORTS = ("clk rst_n st mon_en data above trim0 trim1 trim2 trim3 inj0 inj1 inj2 en_hi st_done st_pass "
         "u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss")

spec = importlib.util.spec_from_file_location("logic_cdl", SCRIPT)
logic_cdl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_cdl)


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
    text = logic_cdl.convert((CASES / "logiccdl_small.cdl").read_text())
    assert statements(text) == [
        f".subckt rx_logic {PORTS}",
        "xsequencer_st_sync_0__DFF_PN0_ clknet_0_clk st rst_n vss vss vdd vdd sequencer_st_sync_0 "
        "sky130_fd_sc_hd__dfrtp_1",
        "x_054_ sequencer_st_sync_0 above vss vss vdd vdd _003_ sky130_fd_sc_hd__nand2_1",
        "x_060_ _003_ vss vss vdd vdd inj0 sky130_fd_sc_hd__buf_2",
        "x_061_ data vss vss vdd vdd inj1 sky130_fd_sc_hd__buf_2",
        "x_062_ _003_ vss vss vdd vdd inj2 sky130_fd_sc_hd__clkdlybuf4s15_1",
        "x_063_ mon_en vss vss vdd vdd en_hi sky130_fd_sc_hd__buf_2",
        "x_064_ st vss vss vdd vdd st_done sky130_fd_sc_hd__buf_2",
        "x_065_ rst_n vss vss vdd vdd st_pass sky130_fd_sc_hd__buf_2",
        "x_070_ trim0 trim1 trim2 trim3 vss vss vdd vdd u1 sky130_fd_sc_hd__or4_1",
        "x_071_ trim3 vss vss vdd vdd u8 sky130_fd_sc_hd__buf_4",
        "x_072_ trim3 trim2 trim1 trim0 vss vss vdd vdd u15 sky130_fd_sc_hd__and4_1",
        "x_073_ u15 vss vss vdd vdd u10 sky130_fd_sc_hd__buf_1",
        "xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8",
        "xTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1",
        "x_080_ vss vss vdd vdd _unconnected_0 u2 sky130_fd_sc_hd__conb_1",
        "x_081_ vss vss vdd vdd _unconnected_1 u3 sky130_fd_sc_hd__conb_1",
        "x_082_ vss vss vdd vdd _unconnected_2 u4 sky130_fd_sc_hd__conb_1",
        "x_083_ vss vss vdd vdd _unconnected_3 u5 sky130_fd_sc_hd__conb_1",
        "x_084_ vss vss vdd vdd _unconnected_4 u6 sky130_fd_sc_hd__conb_1",
        "x_085_ vss vss vdd vdd _unconnected_5 u7 sky130_fd_sc_hd__conb_1",
        "x_086_ vss vss vdd vdd _unconnected_6 u9 sky130_fd_sc_hd__conb_1",
        "x_087_ vss vss vdd vdd _unconnected_7 u11 sky130_fd_sc_hd__conb_1",
        "x_088_ vss vss vdd vdd _unconnected_8 u12 sky130_fd_sc_hd__conb_1",
        "x_089_ vss vss vdd vdd _unconnected_9 u13 sky130_fd_sc_hd__conb_1",
        "x_090_ vss vss vdd vdd _unconnected_10 u14 sky130_fd_sc_hd__conb_1",
        ".ends rx_logic",
    ]
    assert "* 25 cells" in text.splitlines()


def test_command_writes_the_netlist(tmp_path):
    output = tmp_path / "rx_logic.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "logiccdl_small.cdl"), "--output", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == logic_cdl.convert((CASES / "logiccdl_small.cdl").read_text())


# netlists that must be refused

@pytest.mark.parametrize("case, message", [
    ("logiccdl_missing_port.cdl", "are not those of rx_logic"),
    ("logiccdl_no_trim3.cdl", "are not those of rx_logic"),
    ("logiccdl_old_top.cdl", "the subcircuit is not rx_logic"),
    ("logiccdl_name_clash.cdl", r"sequencer.st_sync\\\[0\\\] and sequencer_st_sync_0 both become sequencer_st_sync_0"),
    ("logiccdl_case_clash.cdl", "CLK and clk both become"),
    ("logiccdl_bus_clash.cdl", r"u1 and u\[1\] both become u1"),
    ("logiccdl_cut.cdl", "no complete .SUBCKT"),
])
def test_bad_netlist(case, message):
    with pytest.raises(logic_cdl.CdlError, match=message):
        logic_cdl.convert((CASES / case).read_text())


def test_command_fails_on_a_bad_netlist(tmp_path):
    output = tmp_path / "rx_logic.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "logiccdl_cut.cdl"), "--output", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()


# committed netlist against the kit's SPICE cells

def test_committed_netlist_follows_the_kit_pin_order():
    pins = kit_pins()
    lines = statements((ROOT / "spice" / "rx_logic.spice").read_text())
    assert lines[0] == f".subckt rx_logic {PORTS}"
    assert lines[-1] == ".ends rx_logic"
    for line in lines[1:-1]:
        name, *nets, master = line.split()
        assert master in pins, f"{name}: {master} is not a kit cell"
        assert len(nets) == len(pins[master]), f"{name}: {len(nets)} nets for {master}"
        for pin, net in zip(pins[master], nets):
            if pin in SUPPLIES:
                assert net == SUPPLIES[pin], f"{name}: pin {pin} is on {net}"
            else:
                assert net not in ("vdd", "vss"), f"{name}: signal pin {pin} is on {net}"
