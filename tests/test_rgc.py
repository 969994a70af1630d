import math
import re

import numpy as np
import pytest

from bioisolink import rgc
from bioisolink.sweep import degeneration, junctions, model_library

NFET = "sky130_fd_pr__nfet_01v8"

# a stage near the planned operating point
STAGE = dict(
    gm1=250e-6, gds1=2e-6, gds5=5e-6, r1=18.9e3, c_b=40e-15, c_gd1=3e-15,
    gm2=350e-6, gds2=10e-6, gds6=5e-6, c_x=30e-15,
    gm3=700e-6, gmb3=150e-6, gds3=20e-6, gds4=10e-6, c_in=1.12e-12, c_n1=20e-15,
)


def read_wrdata(path):
    """Frequency and one complex column per vector of an ngspice wrdata file."""
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    frequency = values[:, 0]
    return frequency, [values[:, k] + 1j * values[:, k + 1] for k in range(1, values.shape[1], 2)]


def operating_point(output, names):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise AssertionError(f"operating point lacks {missing}")
    return {name: found[name.lower()] for name in names}


def crossing(frequency, magnitude, level):
    """First frequency where magnitude falls through level, interpolated in log f."""
    below = np.nonzero(magnitude < level)[0]
    assert below.size and below[0] > 0, "response never falls through the level"
    k = below[0]
    position = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return 10 ** (np.log10(frequency[k - 1]) + position * np.log10(frequency[k] / frequency[k - 1]))


# booster against the kit transistor

def common_source_deck():
    mos = f"{NFET} W=5 L=0.5 nf=1 {junctions(5)}"
    return "\n".join([
        "common-source stages against the booster equation",
        f".lib {model_library()} tt",
        ".temp 27",
        "",
        "vdd vdd 0 1.8",
        "vgate gate 0 dc 0.8 ac 1",
        "",
        "vplain vdd top_plain 0",
        "xload_plain top_plain plain 0 sky130_fd_pr__res_high_po W=1 L=30",
        f"xplain plain gate 0 0 {mos}",
        "cplain plain 0 1p",
        "",
        "vfed vdd top_fed 0",
        "xload_fed top_fed fed 0 sky130_fd_pr__res_high_po W=1 L=30",
        "xfeedback fed back 0 sky130_fd_pr__res_high_po W=1 L=60",
        "vfeedback back gate 0",
        f"xfed fed gate 0 0 {mos}",
        "cfed fed 0 1p",
        "",
        ".control",
        "op",
        "print v(gate) v(plain) v(fed) i(vplain) i(vfed) i(vfeedback)",
        *[f"print @m.{name}.m{NFET}[{quantity}]"
          for name in ("xplain", "xfed")
          for quantity in ("id", "gm", "gds", "gmbs", "vgs", "vds", "cgdo", "cgd", "capbd")],
        "ac dec 40 1e3 1e10",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ac.dat v(plain) v(fed)",
        ".endc",
        ".end",
    ]) + "\n"


def terminal_values(point, name, gate, drain):
    """gm, gds and the drain-gate capacitance of one instance, referred to its terminals."""
    key = f"@m.{name}.m{NFET}[{{}}]".format
    current = point[key("id")]
    factor = degeneration(
        point[key("gm")] / current,
        point[key("gmbs")] / current,
        point[key("gds")] / current,
        gate - point[key("vgs")],
        drain - point[key("vds")],
    )
    return (point[key("gm")] / factor, point[key("gds")] / factor,
            point[key("cgdo")] + abs(point[key("cgd")]), point[key("capbd")])


@pytest.fixture(scope="module")
def common_source(tmp_path_factory):
    return tmp_path_factory.mktemp("common_source")


def test_booster_against_ngspice(ngspice, common_source):
    output = ngspice(common_source_deck(), common_source)
    names = ["v(gate)", "v(plain)", "v(fed)", "i(vplain)", "i(vfed)", "i(vfeedback)"]
    names += [f"@m.{name}.m{NFET}[{quantity}]" for name in ("xplain", "xfed")
              for quantity in ("id", "gm", "gds", "gmbs", "vgs", "vds", "cgdo", "cgd", "capbd")]
    point = operating_point(output, names)
    frequency, (plain, fed) = read_wrdata(common_source / "ac.dat")

    load = (1.8 - point["v(plain)"]) / abs(point["i(vplain)"])
    feedback = (point["v(fed)"] - point["v(gate)"]) / abs(point["i(vfeedback)"])
    assert 5e3 < load < 20e3 and 10e3 < feedback < 40e3

    cases = [("xplain", plain, point["v(plain)"], math.inf), ("xfed", fed, point["v(fed)"], feedback)]
    for name, simulated, drain, r1 in cases:
        gm, gds, c_gd, c_db = terminal_values(point, name, point["v(gate)"], drain)
        arguments = dict(gm1=gm, gds1=gds, gds5=1 / load, r1=r1, c_b=1e-12 + c_db, c_gd1=c_gd)

        # dc gain and its sign
        dc = rgc.booster_dc_gain(gm, gds, 1 / load, r1)
        assert 2 < dc < 10
        assert simulated[0].real < 0
        assert -simulated[0].real == pytest.approx(dc, rel=0.01)

        # pole against the simulated -3 dB frequency
        pole = rgc.booster_pole(gds, 1 / load, 1e-12 + c_db, r1, c_gd)
        corner = crossing(frequency, np.abs(simulated), abs(simulated[0]) / math.sqrt(2))
        assert corner == pytest.approx(pole, rel=0.02)

        # whole complex response up to ten times the pole
        select = frequency < 10 * pole
        predicted = rgc.booster_gain(frequency[select], **arguments)
        error = np.abs(predicted - simulated[select]) / np.abs(simulated[select])
        assert error.max() < 0.03


# closed forms against a linear model of the same stage

def linear_netlist(suffix, values, c_gs3, loop_break=False):
    v = values
    node = lambda name: f"{name}_{suffix}"
    sense = node("sense") if loop_break else node("in")
    lines = [
        f"cin_{suffix} {node('in')} 0 {v['c_in']}",
        f"rds4_{suffix} {node('in')} 0 {1 / v['gds4']}",
        f"r1_{suffix} {node('b')} {sense} {v['r1']}",
        f"cgd1_{suffix} {sense} {node('b')} {v['c_gd1']}",
        f"gm1_{suffix} {node('b')} 0 {sense} 0 {v['gm1']}",
        f"rds1_{suffix} {node('b')} 0 {1 / v['gds1']}",
        f"rds5_{suffix} {node('b')} 0 {1 / v['gds5']}",
        f"cb_{suffix} {node('b')} 0 {v['c_b']}",
        f"gm2_{suffix} {node('x')} 0 {node('x')} {node('b')} {v['gm2']}",
        f"rds2_{suffix} {node('x')} 0 {1 / v['gds2']}",
        f"rds6_{suffix} {node('x')} 0 {1 / v['gds6']}",
        f"cx_{suffix} {node('x')} 0 {v['c_x']}",
        f"gm3_{suffix} {node('n1')} {node('in')} {node('x')} {node('in')} {v['gm3']}",
        f"gmb3_{suffix} {node('in')} {node('n1')} {node('in')} 0 {v['gmb3']}",
        f"rds3_{suffix} {node('n1')} {node('in')} {1 / v['gds3']}",
        f"cn1_{suffix} {node('n1')} 0 {v['c_n1']}",
    ]
    if c_gs3:
        lines.append(f"cgs3_{suffix} {node('in')} {node('x')} {c_gs3}")
    if loop_break:
        # copy of the sense-side load, so `in` sees what it sees with the loop closed
        lines += [
            f"r1copy_{suffix} {node('bcopy')} {node('in')} {v['r1']}",
            f"cgd1copy_{suffix} {node('in')} {node('bcopy')} {v['c_gd1']}",
            f"gm1copy_{suffix} {node('bcopy')} 0 {node('in')} 0 {v['gm1']}",
            f"rds1copy_{suffix} {node('bcopy')} 0 {1 / v['gds1']}",
            f"rds5copy_{suffix} {node('bcopy')} 0 {1 / v['gds5']}",
            f"cbcopy_{suffix} {node('bcopy')} 0 {v['c_b']}",
        ]
    return lines


def linear_deck(values, c_gs3):
    lines = ["linear model of the regulated cascode"]
    lines += linear_netlist("a", values, c_gs3)
    lines += ["iph_a in_a 0 dc 0 ac 1", "vn1_a n1_a 0 0"]
    lines += linear_netlist("b", values, c_gs3)
    lines += ["vn1_b n1_b 0 dc 0 ac 1"]
    lines += linear_netlist("c", values, c_gs3, loop_break=True)
    lines += ["vsense_c sense_c 0 dc 0 ac 1", "vn1_c n1_c 0 0"]
    lines += [
        ".control",
        "ac dec 10 1e5 3e9",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata linear.dat v(in_a) i(vn1_a) i(vn1_b) v(in_c)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def closed_forms(frequency, values, c_gs3):
    v = values
    booster = rgc.booster_gain(frequency, v["gm1"], v["gds1"], v["gds5"], v["r1"], v["c_b"], v["c_gd1"])
    follower = rgc.follower_gain(frequency, v["gm2"], v["gds6"], gds2=v["gds2"], c_x=v["c_x"] + c_gs3)
    stage = dict(gm3=v["gm3"], c_in=v["c_in"], booster=booster, follower=follower, gmb3=v["gmb3"],
                 gds3=v["gds3"], gds4=v["gds4"], r1=v["r1"], c_gd1=v["c_gd1"], c_gs3=c_gs3, gm2=v["gm2"])
    return (
        rgc.input_impedance(frequency, **stage),
        rgc.current_gain(frequency, **stage),
        rgc.output_impedance(frequency, c_n1=v["c_n1"], **stage),
        rgc.loop_gain(frequency, **stage),
    )


@pytest.mark.parametrize("c_gs3, tolerance", [(0.0, 1e-6), (30e-15, 1e-6)])
def test_closed_forms_against_linear_model(ngspice, tmp_path, c_gs3, tolerance):
    ngspice(linear_deck(STAGE, c_gs3), tmp_path)
    frequency, (v_in, i_short, i_drive, v_return) = read_wrdata(tmp_path / "linear.dat")
    assert frequency[0] == pytest.approx(1e5) and frequency[-1] == pytest.approx(3e9)

    # source conventions: iph draws 1 A out of in, i(v) flows from + to - inside v
    simulated = (-v_in, -i_short, -1 / i_drive, -v_return)
    for name, predicted, value in zip(("z_in", "alpha", "z_out", "loop"), closed_forms(frequency, STAGE, c_gs3), simulated):
        error = np.abs(predicted - value) / np.abs(value)
        assert error.max() < tolerance, f"{name}: {error.max():.2g}"


# hand-computed answers

def test_input_impedance_known_answers():
    assert rgc.input_impedance(0.0, gm3=1e-3, c_in=0.0, booster=0.0) == pytest.approx(1e3)
    assert rgc.input_impedance(0.0, gm3=1e-3, c_in=0.0, booster=-3.0) == pytest.approx(250.0)
    assert rgc.input_impedance(0.0, gm3=1e-3, c_in=0.0, booster=-3.0, follower=0.8) == pytest.approx(1 / 3.4e-3)

    pole = 1e-3 / (2 * math.pi * 1e-12)
    at_pole = rgc.input_impedance(pole, gm3=1e-3, c_in=1e-12, booster=0.0)
    assert abs(at_pole) == pytest.approx(1e3 / math.sqrt(2))
    assert np.angle(at_pole, deg=True) == pytest.approx(-45.0)


def test_booster_known_answers():
    assert rgc.booster_dc_gain(gm1=1e-3, gds1=50e-6, gds5=50e-6) == pytest.approx(10.0)
    assert rgc.booster_dc_gain(gm1=1e-3, gds1=50e-6, gds5=50e-6, r1=10e3) == pytest.approx(9.0 / 2.0)
    assert rgc.booster_gain(0.0, gm1=1e-3, gds1=50e-6, gds5=50e-6) == pytest.approx(-10.0)
    pole = rgc.booster_pole(gds1=50e-6, gds5=50e-6, c_b=100e-15)
    assert pole == pytest.approx(100e-6 / (2 * math.pi * 100e-15))
    assert abs(rgc.booster_gain(pole, 1e-3, 50e-6, 50e-6, c_b=100e-15)) == pytest.approx(10 / math.sqrt(2))
    assert rgc.follower_gain(0.0, gm2=400e-6, gds6=50e-6, gmb2=50e-6) == pytest.approx(0.8)


def test_loop_current_and_output_known_answers():
    stage = dict(gm3=1e-3, c_in=0.0, booster=-3.0, follower=0.8, gmb3=0.2e-3, gds4=0.05e-3)
    assert rgc.loop_gain(0.0, **stage) == pytest.approx(2.4 / 1.25)
    assert 1 / rgc.input_impedance(0.0, **stage) == pytest.approx(1.25e-3 * (1 + 2.4 / 1.25))

    assert rgc.current_gain(0.0, gm3=1e-3, c_in=0.0, booster=-3.0, r1=40e3) == pytest.approx(4 / 4.1)

    z_out = rgc.output_impedance(0.0, gm3=1e-3, c_in=0.0, booster=-3.0, gds3=10e-6, gds4=10e-6)
    assert z_out.real == pytest.approx(4.02e-3 / (10e-6 * 10e-6))


def test_mirror_and_transimpedance_known_answers():
    assert rgc.mirror_gain(0.0, gm8=0.6e-3, gm9=0.6e-3, gds8=25e-6, gm10=0.5e-3) == pytest.approx(0.96)
    assert rgc.mirror_loop_gain(0.0, gm8=0.6e-3, gds8=25e-6, gm10=0.5e-3) == pytest.approx(24.0)
    loaded = rgc.mirror_gain(0.0, 0.6e-3, 0.6e-3, 25e-6, 0.5e-3, z_source=np.array([np.inf, 40e3]))
    assert loaded == pytest.approx([0.96, 0.6 / 0.65])

    assert rgc.transimpedance(0.0, alpha=0.93, mirror=1.0, r_eq=3.8e3) == pytest.approx(3534.0)
    assert rgc.transimpedance(0.0, 0.93, 1.0, 3.8e3, r_o9=190e3).real == pytest.approx(0.93 / (1 / 3.8e3 + 1 / 190e3))
    pole = 1 / (2 * math.pi * 3.8e3 * 75e-15)
    at_pole = rgc.transimpedance(pole, 0.93, 1.0, 3.8e3, c_out=75e-15)
    assert abs(at_pole) == pytest.approx(3534.0 / math.sqrt(2))
    assert np.angle(at_pole, deg=True) == pytest.approx(-45.0)
