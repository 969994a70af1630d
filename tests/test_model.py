import math
import shutil
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from bioisolink import model, model_bench
from bioisolink.sweep import model_library, write_spiceinit

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(3, math.log10(3e9), 260)

STAGE = model.InputStage(gm3=0.36e-3, g1=56e-6, a0=17.7, f_b=120e6, c_in=118e-15, c_gs=42e-15)
MIRROR = model.MirrorStage(beta=1.04, f_m=282e6, q_m=0.66, f_z=650e6, f_p=2.05e9, r_eq=3870, c_out=99e-15)
LEVEL = model.Level(k_div=0.30, i_off=63e-6, i_unit=3.70e-6)
C_LOAD = 39e-15


def relative(a, b):
    return abs(a / b - 1)


# equations

def test_dc_transimpedance_is_alpha_beta_r_eq():
    zt = model.transimpedance([1e3], STAGE, MIRROR, C_LOAD)[0]
    assert zt.real == pytest.approx(STAGE.gm3 / (STAGE.gm3 + STAGE.g1) * MIRROR.beta * MIRROR.r_eq, rel=1e-4)
    assert abs(zt.imag) < 1e-3 * zt.real


def test_input_impedance_falls_with_the_booster_gain():
    low = model.InputStage(**{**asdict(STAGE), "a0": 1.0})
    ratio = model.input_impedance([1e3], low)[0] / model.input_impedance([1e3], STAGE)[0]
    assert ratio.real == pytest.approx((1 + STAGE.a0) / 2, rel=1e-3)


def test_dark_level_follows_code_and_supply():
    assert model.dark_level(LEVEL, 4050, 1.8, 0) == pytest.approx(0.30 * 1.8 + 4050 * 63e-6)
    step = model.dark_level(LEVEL, 4050, 1.8, 7) - model.dark_level(LEVEL, 4050, 1.8, 6)
    assert step == pytest.approx(4050 * 3.70e-6)
    # the step holds at either end of the supply, the divider share does not
    assert model.dark_level(LEVEL, 4050, 1.98, 7) - model.dark_level(LEVEL, 4050, 1.98, 6) == pytest.approx(step)
    assert model.dark_level(LEVEL, 4050, 1.98, 0) - model.dark_level(LEVEL, 4050, 1.62, 0) == pytest.approx(0.30 * 0.36)


def test_bandwidth_of_a_single_pole():
    for corner in (100e6, 200e6):
        response = 1 / (1 + 1j * FREQUENCY / corner)
        assert relative(model.bandwidth(FREQUENCY, response), corner) < 0.005


def test_bandwidth_fails_on_bad_input():
    with pytest.raises(model.ModelError):
        model.bandwidth(FREQUENCY, np.ones_like(FREQUENCY))
    with pytest.raises(model.ModelError):
        model.bandwidth(FREQUENCY[::-1], 1 / (1 + 1j * FREQUENCY[::-1] / 1e8))
    with pytest.raises(model.ModelError):
        model.bandwidth([1e3], [1.0])


def test_capacitance_from_a_susceptance():
    admittance = 1e-6 + 2j * math.pi * FREQUENCY * 8.8e-15
    assert model.capacitance_at(FREQUENCY, admittance, 100e6) == pytest.approx(8.8e-15, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.capacitance_at(FREQUENCY, admittance, 10e9)


# fits on responses with a known answer

def test_input_stage_fit_recovers_its_parameters():
    z_in = model.input_impedance(FREQUENCY, STAGE)
    h_in = model.input_current_gain(FREQUENCY, STAGE)
    fitted, rms = model.fit_input_stage(FREQUENCY, z_in, h_in)
    assert rms < 1e-6
    for name, value in asdict(STAGE).items():
        assert relative(getattr(fitted, name), value) < 1e-3, name


def test_mirror_fit_recovers_its_parameters():
    z_out = model.output_impedance(FREQUENCY, MIRROR, C_LOAD)
    z_m = model.mirror_transimpedance(FREQUENCY, MIRROR, C_LOAD)
    fitted, rms = model.fit_mirror_stage(FREQUENCY, z_out, z_m, C_LOAD)
    assert rms < 1e-6
    for name, value in asdict(MIRROR).items():
        assert relative(getattr(fitted, name), value) < 1e-3, name


def test_mirror_fit_rejects_a_load_larger_than_the_node():
    z_out = model.output_impedance(FREQUENCY, MIRROR, C_LOAD)
    z_m = model.mirror_transimpedance(FREQUENCY, MIRROR, C_LOAD)
    with pytest.raises(model.ModelError):
        model.fit_mirror_stage(FREQUENCY, z_out, z_m, 1e-12)


def test_input_stage_fit_rejects_a_negative_gain():
    z_in = model.input_impedance(FREQUENCY, STAGE)
    with pytest.raises(model.ModelError):
        model.fit_input_stage(FREQUENCY, z_in, -model.input_current_gain(FREQUENCY, STAGE))


def test_loaded_transimpedance_puts_the_whole_admittance_on_n1():
    # a mirror with input conductance g_in into a load: out = k r_load g_in v(n1)
    k, r_load, g_in = 1.04, 4000.0, 1e-3
    s = model.laplace(FREQUENCY)
    c_n1 = 40e-15
    y_n1 = 20e-6 + s * 55e-15 + 1 / (1 / (s * 10e-15) + 20e3)

    def mirror(admittance):
        return k * r_load * g_in / (g_in + admittance)

    # the block run draws its current out of n1 with only c_n1 there, so v(n1) is negative
    z_m = mirror(s * c_n1)
    z_n1 = -1 / (g_in + s * c_n1)
    loaded = model.loaded_transimpedance(FREQUENCY, z_m, z_n1, y_n1, c_n1)
    assert np.max(np.abs(loaded / mirror(y_n1) - 1)) < 1e-9
    # c_n1 alone on n1 leaves the block run as it is
    assert np.max(np.abs(model.loaded_transimpedance(FREQUENCY, z_m, z_n1, s * c_n1, c_n1) / z_m - 1)) < 1e-12
    # with the sign of z_n1 turned, the extra conductance would raise the gain instead of lowering it
    wrong = model.loaded_transimpedance(FREQUENCY, z_m, -z_n1, y_n1, c_n1)
    assert abs(wrong[0]) > abs(z_m[0]) > abs(loaded[0])


def test_level_fit_recovers_its_parameters():
    def level(supply, code):
        return model.dark_level(LEVEL, 3870, supply, code)

    fitted = model.fit_level(1.8, 1.89, 0, level(1.8, 0), level(1.89, 0), 15, level(1.8, 15), 3870)
    assert fitted.k_div == pytest.approx(LEVEL.k_div, rel=1e-9)
    assert fitted.i_off == pytest.approx(LEVEL.i_off, rel=1e-9)
    assert fitted.i_unit == pytest.approx(LEVEL.i_unit, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_level(1.8, 1.8, 0, 0.8, 0.8, 15, 1.0, 3870)


# ngspice data and printed figures

def test_reads_complex_columns():
    columns = model.read_wrdata(CASES / "model_wrdata.txt")
    assert list(columns) == ["frequency", "z_out", "y_wc"]
    assert columns["frequency"][1] == 2e3
    assert columns["z_out"][1] == pytest.approx(3800 - 25j)
    assert columns["y_wc"][0] == pytest.approx(1e-9 + 5.5e-6j)


@pytest.mark.parametrize("name", ["model_wrdata_garbled.txt", "model_wrdata_short_row.txt",
                                  "model_wrdata_header_only.txt", "no_such_file.txt"])
def test_bad_data_fails(name):
    with pytest.raises(model.ModelError):
        model.read_wrdata(CASES / name)


def test_reads_the_last_printed_value():
    text = "bw_mhz = 1.0\nzt_dbohm = 7.08e+01\nnoise\nbw_mhz  =  2.86e+02\n"
    assert model_bench.read_printed(text, ["zt_dbohm", "bw_mhz"]) == {"zt_dbohm": 70.8, "bw_mhz": 286.0}


@pytest.mark.parametrize("text", ["zt_dbohm = 70.8\n", "zt_dbohm = 70.8\nbw_mhz = nan\n",
                                  "zt_dbohm = 70.8\nbw_mhz = 2.8e+02x\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_printed(text, ["zt_dbohm", "bw_mhz"])


def test_errors_are_positive_where_the_model_is_higher():
    core = {"bw_mhz": 300.0, "zt_dbohm": 70.0}
    higher = model_bench.compare({"bw_mhz": 330.0, "zt_dbohm": 70.0 + 20 * math.log10(2)}, core)
    assert higher["bw_error_pct"] == pytest.approx(10.0)
    assert higher["zt_error_pct"] == pytest.approx(100.0)
    lower = model_bench.compare({"bw_mhz": 150.0, "zt_dbohm": 64.0}, core)
    assert lower["bw_error_pct"] == pytest.approx(-50.0)
    assert lower["zt_error_pct"] < 0


def test_trim_code_must_be_a_whole_code():
    assert model_bench.trim_code(13.0) == 13
    assert model_bench.trim_code(0.0) == 0
    for value in (6.5, -1.0, 16.0, float("nan")):
        with pytest.raises(model_bench.BenchError):
            model_bench.trim_code(value)


def test_deck_body_drops_the_title_and_fixes_includes(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../spice/afe.spice\n.include /abs/cells.spice\nr1 a 0 1k\n")
    body = model_bench.deck_body(deck).splitlines()
    assert body == [f".include {(tmp_path / 'spice' / 'afe.spice').resolve()}", ".include /abs/cells.spice",
                    "r1 a 0 1k"]


# the compiled model against the equations

def need_tools():
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def card(name, stage, mirror):
    parameters = {**asdict(stage), **asdict(mirror), **asdict(LEVEL)}
    return f".model {name} afe_model " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items())


def test_compiled_model_follows_the_equations(tmp_path):
    need_tools()
    osdi = model_bench.compile_model(tmp_path)
    write_spiceinit(tmp_path)
    deck = tmp_path / "equations.sp"
    deck.write_text("\n".join([
        "model against its equations",
        card("fe", STAGE, MIRROR),
        "vdd vdd 0 1.8",
        "iref vdd iref 10u",
        "vtrim high 0 1.8",
        "ipd in 0 dc 0 ac 1",
        "cpd in 0 1p",
        f"nfe in out mon 0 iref 0 0 0 {' '.join(['high'] * 6 + ['0'] * 9)} vdd 0 fe",
        "rmon mon 0 10meg",
        f"cout out 0 {C_LOAD:g}",
        ".control",
        f"pre_osdi {osdi}",
        "op",
        "print v(out)",
        "ac dec 10 1e3 1e9",
        "wrdata zt.txt v(out)",
        ".endc", ""]))
    text = model_bench.run_ngspice(deck, tmp_path)
    level = model_bench.read_printed(text.replace("v(out)", "level"), ["level"])["level"]
    assert level == pytest.approx(model.dark_level(LEVEL, MIRROR.r_eq, 1.8, 6), abs=1e-4)

    rows = np.loadtxt(tmp_path / "zt.txt")
    frequency, simulated = rows[:, 0], rows[:, 1] + 1j * rows[:, 2]
    expected = model.transimpedance(frequency, STAGE, MIRROR, C_LOAD)
    assert np.max(np.abs(simulated / expected - 1)) < 1e-3


def test_model_deck_takes_the_lower_bandwidth(tmp_path):
    """Two cards of unequal bandwidth, in both orders, give the lower one."""
    need_tools()
    if not model_library().exists():
        pytest.fail(f"model library {model_library()} not found")
    osdi = model_bench.compile_model(tmp_path)
    write_spiceinit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {model_library()} tt\n.param vdd=1.8\n.temp 27\n")
    netlist = Path(model_bench.ROOT, "spice", "strongarm.spice")
    comparator = [Path(model_bench.ROOT, "spice", "window_comparator.spice")]
    slow = model.MirrorStage(**{**asdict(MIRROR), "c_out": 4 * MIRROR.c_out})

    found = []
    for first, second in ((MIRROR, slow), (slow, MIRROR)):
        cards = card("afe_dark", STAGE, first) + "\n" + card("afe_light", STAGE, second) + "\n"
        deck = tmp_path / "order.sp"
        deck.write_text(model_bench.preamble("order", header, netlist, comparator)
                        + model_bench.model_deck(osdi, cards, 6))
        found.append(model_bench.read_printed(model_bench.run_ngspice(deck, tmp_path), ["bw_mhz"])["bw_mhz"])

    # the comparator adds about 9 fF to the 30 fF on out
    lower = model.bandwidth(FREQUENCY, model.transimpedance(FREQUENCY, STAGE, slow, C_LOAD)) / 1e6
    higher = model.bandwidth(FREQUENCY, model.transimpedance(FREQUENCY, STAGE, MIRROR, C_LOAD)) / 1e6
    assert higher > 1.3 * lower
    assert found[0] == pytest.approx(lower, rel=0.03)
    assert found[1] == pytest.approx(lower, rel=0.03)
