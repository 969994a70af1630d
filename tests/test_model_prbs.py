import math

import numpy as np
import pytest

from bioisolink import model_prbs
from bioisolink.model_bench import BenchError

from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_prbs15_has_its_period_and_balance():
    bits = model_prbs.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    # no shorter period
    assert not np.array_equal(bits[:100], bits[16383:16483])
    with pytest.raises(ValueError):
        model_prbs.prbs15(10, seed=0)


def test_q_factor_of_known_samples():
    ones = np.array([1.0 + 0.01, 1.0 - 0.01] * 50)
    zeros = np.array([0.2 + 0.03, 0.2 - 0.03] * 50)
    q, ber_log10 = model_prbs.q_factor(ones, zeros)
    assert q == pytest.approx(0.8 / 0.04)
    q6, ber6 = model_prbs.q_factor(np.array([0.6 + 0.05, 0.6 - 0.05]), np.array([0.05, -0.05]))
    assert q6 == pytest.approx(6.0)
    assert 10 ** ber6 == pytest.approx(9.866e-10, rel=1e-3)
    with pytest.raises(BenchError):
        model_prbs.q_factor([1.0], zeros)
    with pytest.raises(BenchError):
        model_prbs.q_factor([1.0, 1.0], [0.0, 0.0])


def test_slicer_error_ratio_follows_the_nearer_level_in_both_orders():
    near_one = model_prbs.slicer_error_ratio([0.6 + 0.05, 0.6 - 0.05], [0.01, -0.01], 0.3)
    # ones 6 sigma from the threshold, zeros 30 sigma: the ones decide, half the bits are ones
    assert 10 ** near_one == pytest.approx(0.5 * 9.866e-10, rel=1e-3)
    near_zero = model_prbs.slicer_error_ratio([0.6 + 0.01, 0.6 - 0.01], [0.05, -0.05], 0.3)
    assert 10 ** near_zero == pytest.approx(0.5 * 9.866e-10, rel=1e-3)
    # a threshold moved towards the zeros hurts them, not the ones
    assert model_prbs.slicer_error_ratio([0.6 + 0.05, 0.6 - 0.05], [0.05, -0.05], 0.2) > near_one


def test_decision_phase_of_a_known_waveform():
    period, step, start = 10e-9, 0.5e-9, 1e-6
    bits = model_prbs.prbs15(200)
    time = np.arange(0, start + 202 * period, step)
    index = np.floor((time - start) / period).astype(int)
    phase = (time - start) - index * period
    level = np.where((index >= 0) & (index < 200), bits[np.clip(index, 0, 199)], 0).astype(float)
    # the eye is open only from 6 ns to 7 ns into each bit, with a little spread to give a finite Q
    open_eye = (phase >= 6e-9) & (phase <= 7e-9)
    wobble = 0.01 * np.sin(time * 2 * math.pi * 37e6)
    out = np.where(open_eye, level, 0.5) + wobble
    samples, best, q = model_prbs.decide(time, out, bits, start=start, period=period, skip=8)
    assert 6e-9 <= best <= 7e-9
    assert np.all((samples > 0.5) == (bits[8:] == 1))
    with pytest.raises(BenchError):
        model_prbs.decide(time[:1000], out[:1000], bits, start=start, period=period, skip=8)
    with pytest.raises(BenchError):
        model_prbs.decide(time[::-1], out, bits, start=start, period=period, skip=8)


def test_noise_series_has_the_density_it_was_given():
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 2e-12)
    series = model_prbs.noise_series(frequency, density, 2 ** 18, 0.5e-9, seed=1)
    expected = 2e-12 * math.sqrt(60e6 - 1e3)
    assert model_prbs.band_rms(series, 0.5e-9, 1e3, 60e6) == pytest.approx(expected, rel=0.03)
    assert model_prbs.integrated(frequency, density, 1e3, 60e6) == pytest.approx(expected, rel=1e-3)
    again = model_prbs.noise_series(frequency, density, 2 ** 18, 0.5e-9, seed=1)
    assert np.array_equal(series, again)
    # a density four times larger above 10 MHz shows in that band only
    steep = np.where(frequency > 10e6, 8e-12, 2e-12)
    shaped = model_prbs.noise_series(frequency, steep, 2 ** 18, 0.5e-9, seed=1)
    assert model_prbs.band_rms(shaped, 0.5e-9, 1e3, 5e6) == pytest.approx(2e-12 * math.sqrt(5e6), rel=0.05)
    assert model_prbs.band_rms(shaped, 0.5e-9, 20e6, 200e6) == pytest.approx(8e-12 * math.sqrt(180e6), rel=0.05)


def test_photocurrent_edges():
    bits = np.array([0, 1, 1, 0])
    noise = np.zeros(200)
    time, current = model_prbs.photocurrent(bits, noise, step=0.5e-9, period=10e-9, edge=1e-9, high=40e-6,
                                            start=20e-9)
    at = lambda moment: current[int(round(moment / 0.5e-9))]
    assert at(29.5e-9) == 0
    assert at(30.5e-9) == pytest.approx(20e-6)
    assert at(31e-9) == pytest.approx(40e-6)
    assert at(49.5e-9) == pytest.approx(40e-6)
    assert at(50.5e-9) == pytest.approx(20e-6)
    assert at(55e-9) == 0


@pytest.mark.parametrize("name", ["model_density_garbled.txt", "model_density_falling.txt",
                                  "model_density_negative.txt", "no_such_file.txt"])
def test_bad_density_fails(name):
    with pytest.raises(BenchError):
        model_prbs.read_density(CASES / name)


def test_reads_a_density():
    frequency, density = model_prbs.read_density(CASES / "model_density.txt")
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert density.tolist() == [3e-12, 2e-12, 2e-12]


def test_trim_code_nearest_the_target():
    parameters = {"k_div": 0.30, "r_eq": 4050, "i_off": 63e-6, "i_unit": 3.70e-6}
    code, levels = model_prbs.trim_code(parameters, 1.8)
    assert code == 7
    assert abs(levels[7] - 0.9) < abs(levels[6] - 0.9)
    assert abs(levels[7] - 0.9) < abs(levels[8] - 0.9)
