import math
from pathlib import Path

import numpy as np
import pytest

from bioisolink import gmid, headroom, sweep

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def known():
    return gmid.read_table(CASES / "gmid_known.csv")


# known-answer table

def test_lookup_at_tabulated_length(known):
    point = known.at_gm_id(20.0, 0.5)
    assert point.vgs == pytest.approx(0.5)
    assert point.id_w == pytest.approx(1e-6)
    assert point.gm_gds == pytest.approx(75.0)
    assert point.ft == pytest.approx(1.5e9)
    assert point.vdsat == pytest.approx(0.2)

    longer = known.at_gm_id(20.0, 1.0)
    assert longer.gm_gds == pytest.approx(150.0)
    assert longer.ft == pytest.approx(0.375e9)


def test_lookup_between_lengths(known):
    point = known.at_gm_id(20.0, math.sqrt(0.5))
    assert point.gm_gds == pytest.approx(112.5)
    assert point.vth == pytest.approx(0.55)


def test_steady_tail():
    assert gmid.steady_tail(np.array([1.0, 3.0, 2.0, 4.0, 5.0, 6.0])) == 2
    assert gmid.steady_tail(np.array([3.0, 2.0, 1.0])) is None


def test_drain_voltage_is_chosen(known):
    assert known.drain_voltages() == [0.2, 0.9]
    assert known.at_gm_id(15.0, 0.5, vds=0.2).vgs == pytest.approx(0.5)
    assert known.at_gm_id(15.0, 0.5).vgs == pytest.approx(0.75)


def test_inverse_lookups(known):
    assert known.at_vgs(0.25, 0.5).gm_id == pytest.approx(25.0)
    assert known.at_current_density(1e-6, 0.5).vgs == pytest.approx(0.5)
    assert headroom.diode_vsg(known, 40e-6, width=40.0, length=0.5) == pytest.approx(0.5)


@pytest.mark.parametrize("call", [
    lambda table: table.at_gm_id(35.0, 0.5),
    lambda table: table.at_gm_id(5.0, 0.5),
    lambda table: table.at_gm_id(20.0, 3.0),
    lambda table: table.at_gm_id(20.0, 0.5, vds=0.5),
    lambda table: table.at_vgs(1.2, 0.5),
    lambda table: table.at_current_density(1e-3, 0.5),
])
def test_out_of_range_is_refused(known, call):
    with pytest.raises(gmid.TableError):
        call(known)


# missing and garbled tables

def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.load("nfet_01v8", "tt", tmp_path)
    with pytest.raises(gmid.TableError, match="unknown corner"):
        gmid.load("nfet_01v8", "nokit", tmp_path)


@pytest.mark.parametrize("name, message", [
    ("gmid_garbled_field.csv", r":6: field that is not a number"),
    ("gmid_short_row.csv", r":7: 10 fields, expected 11"),
])
def test_garbled_table(name, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_table(CASES / name)


def test_wrong_header(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    lines = (CASES / "gmid_known.csv").read_text().splitlines()
    path.write_text("\n".join(["l,vds,vgs,gm_id,id_w" + lines[0][len("l,vds,vgs,id_w,gm_id"):]] + lines[1:]))
    with pytest.raises(gmid.TableError, match=":1: header"):
        gmid.load("nfet_01v8", "tt", tmp_path)


# sweep of the kit devices

def test_sweep_tables(ngspice, tmp_path):
    paths = sweep.sweep(tmp_path, devices=sweep.DEVICES, corners=("tt",))
    assert sorted(path.name for path in paths) == ["nfet_01v8_tt.csv", "pfet_01v8_tt.csv"]
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19

    for device in sweep.DEVICES:
        table = gmid.load(device, "tt", tmp_path)
        assert table.lengths() == list(sweep.LENGTHS)
        assert table.drain_voltages() == [0.2, 0.9]

        for length in (0.15, 2.0):
            curve = table.curve(length)
            # weak-inversion slope factor between 1 and 2
            assert 1 / (2 * thermal) < curve["gm_id"].max() < 1 / thermal

            # model gm against the slope of the tabulated current
            select = (curve["vgs"] > 0.3) & (curve["vgs"] < 1.75)
            slope = np.gradient(np.log(curve["id_w"]), curve["vgs"])[select]
            assert np.allclose(curve["gm_id"][select], slope, rtol=0.01)

            ft = curve["gm_id"] * curve["id_w"] / (2 * math.pi * curve["cgg_w"])
            assert np.allclose(curve["ft"], ft, rtol=1e-4)

        strong = table.at_vgs(1.8, 0.15)
        assert 5e-5 < strong.id_w < 1e-3
        assert 0.3 < table.at_vgs(0.9, 2.0).vth < 1.2
        assert table.at_gm_id(10.0, 0.15).ft > table.at_gm_id(10.0, 2.0).ft * 10


# headroom measurements

def test_gate_voltage_at_current():
    gate = np.linspace(0.5, 1.0, 51)
    current = 1e-6 * 10 ** ((gate - 0.5) / 0.1)
    assert headroom.gate_voltage_at(80e-6, gate, current) == pytest.approx(0.5 + 0.1 * math.log10(80))
    with pytest.raises(headroom.HeadroomError, match="outside"):
        headroom.gate_voltage_at(1.0, gate, current)
    with pytest.raises(headroom.HeadroomError, match="must rise"):
        headroom.gate_voltage_at(80e-6, gate, current[::-1])


def test_body_point_matches_table(ngspice, tmp_path, monkeypatch):
    sweep.sweep(tmp_path, devices=("nfet_01v8",), corners=("ss",))
    table = gmid.load("nfet_01v8", "ss", tmp_path)
    expected = table.at_current_density(headroom.M3_CURRENT / headroom.M3_WIDTH, headroom.M3_LENGTH).vgs
    with_body = headroom.body_vgs(tmp_path / "body")

    monkeypatch.setattr(headroom, "IN_LEVEL", 0.0)
    monkeypatch.setattr(headroom, "N1_DROP", 0.81)
    assert headroom.body_vgs(tmp_path / "flat") == pytest.approx(expected, abs=0.005)
    assert 0.03 < with_body - expected < 0.2
