"""Long PRBS record on the front-end model, with the input-referred noise of .noise as a seeded stimulus.

Runs as a signoff command bench at each corner: the model is fitted to that
corner's block runs, the extracted core's .noise gives the noise density at
`in`, and the model receives a PRBS15 of photocurrent plus that noise. Latch A
is taken as an ideal sampler of `out` against vthm, once per bit.
"""

import json
import math
import os
import sys

import numpy as np
from scipy.special import log_ndtr

from bioisolink import model, model_bench
from bioisolink.eye import EyeError, read_waves
from bioisolink.model_bench import BenchError
from bioisolink.prbs import lfsr

PERIOD = 10e-9
EDGE = 1e-9
HIGH = 40e-6
STEP = 0.5e-9
SETTLE = 1e-6
SKIP_BITS = 32
BITS = 32767
SEED = 20261223
VTHM = 0.97
LEVEL_TARGET = 0.9
NOISE_BAND = (1e3, 60e6)
FIXTURE = model_bench.ROOT / "benches" / "fixture_pins.inc"
TRIM_SEARCH = model_bench.ROOT / "benches" / "trim_search.inc"


def prbs15(count=BITS, seed=0x7FFF):
    """Bits of x^15 + x^14 + 1 from a non-zero 15-bit seed."""
    return np.array(lfsr(15, 14, seed, count), dtype=int)


# noise

def read_density(path):
    """Frequency and input-referred noise density (A/sqrt(Hz)) from a wrdata file of inoise_spectrum."""
    try:
        columns = list(read_waves(path).values())
    except EyeError as error:
        raise BenchError(f"noise density: {error}") from error
    if len(columns) < 2:
        raise BenchError(f"{path} holds no noise density")
    frequency, density = columns[0], columns[1]
    if np.any(density <= 0):
        raise BenchError(f"{path}: densities must be positive")
    return frequency, density


def integrated(frequency, density, low, high):
    """rms of a density between two frequencies, the trapezoid rule on the power, the band edges interpolated
    on log scales."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise BenchError(f"the density does not cover {low:g} to {high:g} Hz")
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate([[low], inside, [high]])
    power = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density))) ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(points))))


def noise_series(frequency, density, count, step, seed):
    """A seeded Gaussian series whose one-sided density follows the given one.

    Between points the density is interpolated on log scales, below the sweep it is held, and above the
    sweep it is zero.
    """
    rng = np.random.default_rng(seed)
    white = np.fft.rfft(rng.standard_normal(count))
    bins = np.fft.rfftfreq(count, step)
    shaped = np.zeros_like(bins)
    inside = (bins > 0) & (bins <= frequency[-1])
    shaped[inside] = np.exp(np.interp(np.log(np.maximum(bins[inside], frequency[0])), np.log(frequency),
                                      np.log(density)))
    return np.fft.irfft(white * shaped * math.sqrt(0.5 / step), count)


def band_rms(series, step, low, high):
    """rms of a series within a band, from its spectrum."""
    spectrum = np.fft.rfft(series)
    bins = np.fft.rfftfreq(series.size, step)
    keep = (bins >= low) & (bins <= high)
    # each bin but the ends counts twice in a real series
    return float(math.sqrt(2 * np.sum(np.abs(spectrum[keep]) ** 2)) / series.size)


# stimulus and decisions

def photocurrent(bits, noise, step=STEP, period=PERIOD, edge=EDGE, high=HIGH, start=SETTLE):
    """Photocurrent at every step: dark until start, then one bit a period with linear edges, plus noise."""
    time = np.arange(noise.size) * step
    signal = np.zeros_like(time)
    level = 0.0
    for index, bit in enumerate(bits):
        target = high * bit
        if target != level:
            moment = start + index * period
            ramp = (time >= moment) & (time < moment + edge)
            after = time >= moment + edge
            signal[ramp] = level + (target - level) * (time[ramp] - moment) / edge
            signal[after] = target
            level = target
    return time, signal + noise


def q_factor(ones, zeros):
    """Q = (mean1 - mean0) / (sigma1 + sigma0) and the log10 of the bit error ratio that it implies.

    The ratio is that of Gaussian ones and zeros at the best threshold, Phi(-Q), taken as a logarithm
    because it underflows a float well before Q reaches 40.
    """
    ones, zeros = np.asarray(ones, dtype=float), np.asarray(zeros, dtype=float)
    if ones.size < 2 or zeros.size < 2:
        raise BenchError("a Q factor needs two ones and two zeros or more")
    spread = ones.std() + zeros.std()
    if spread <= 0:
        raise BenchError("the samples have no spread")
    q = (ones.mean() - zeros.mean()) / spread
    return q, float(log_ndtr(-q)) / math.log(10)


def slicer_error_ratio(ones, zeros, threshold):
    """log10 of the bit error ratio at a fixed threshold, for Gaussian ones and zeros with the samples'
    mean and sigma and equal numbers of each."""
    ones, zeros = np.asarray(ones, dtype=float), np.asarray(zeros, dtype=float)
    if ones.std() <= 0 or zeros.std() <= 0:
        raise BenchError("the samples have no spread")
    miss_one = log_ndtr((threshold - ones.mean()) / ones.std())
    miss_zero = log_ndtr((zeros.mean() - threshold) / zeros.std())
    return float(np.logaddexp(miss_one, miss_zero) + math.log(0.5)) / math.log(10)


def decide(time, out, bits, start=SETTLE, period=PERIOD, skip=SKIP_BITS):
    """Samples of out once a bit at the phase of the largest Q, with that phase and Q."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    if time.size != out.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("the waveform needs rising times and one value for each")
    bits = np.asarray(bits)[skip:]
    step = float(np.median(np.diff(time)))
    best = None
    for phase in np.arange(0, period, step):
        moments = start + (skip + np.arange(bits.size)) * period + phase
        if moments[-1] > time[-1]:
            raise BenchError("the waveform ends before the last bit")
        samples = np.interp(moments, time, out)
        q, _ = q_factor(samples[bits == 1], samples[bits == 0])
        if best is None or q > best[0]:
            best = (q, phase, samples)
    return best[2], best[1], best[0]


# decks

def noise_deck(header, netlist):
    return model_bench.preamble("noise density of the extracted core at in", header, netlist,
                                [model_bench.ROOT / "spice" / "afe.spice",
                                 model_bench.ROOT / "spice" / "window_comparator.spice"]) + "\n".join([
        f".include {FIXTURE}",
        ".options sparse",
        "ipd in 0 dc 0 ac 1",
        f".include {TRIM_SEARCH}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) ipd dec 20 1k 1g",
        "setplot previous",
        "wrdata density_dark.txt inoise_spectrum",
        "alter ipd dc=40u",
        "noise v(out) ipd dec 20 1k 1g",
        "setplot previous",
        "wrdata density_light.txt inoise_spectrum",
        ".endc", ""])


def trim_code(parameters, supply):
    """Trim code whose dark level lies nearest 0.9 V, by the model's level equation."""
    level = model.Level(k_div=parameters["k_div"], i_off=parameters["i_off"], i_unit=parameters["i_unit"])
    levels = [model.dark_level(level, parameters["r_eq"], supply, code) for code in range(16)]
    return int(np.argmin(np.abs(np.array(levels) - LEVEL_TARGET))), levels


def transient_deck(osdi, card, code, stimulus, c_load, stop, supply):
    enables = [f"ru{unit} {'high' if unit <= code else '0'} u{unit} 1k" for unit in model_bench.UNITS]
    return "\n".join([
        "front-end model, long PRBS with input noise",
        f".param vdd={supply:g}",
        card.strip(),
        "vdd vdd 0 {vdd}",
        "vunit high 0 {vdd}",
        *enables,
        "iref vdd iref 10u",
        "cpd in 0 1p",
        "* photocurrent out of in, as from ipd in 0",
        "apd [%id(in 0)] photodiode",
        f".model photodiode filesource (file=\"{stimulus}\" amploffset=[0] amplscale=[1] timeoffset=0"
        " timescale=1 timerelative=false amplstep=false)",
        f"nfe in out mon 0 iref 0 0 0 {model_bench.ENABLES} vdd 0 afe_dark",
        "rmon mon 0 10meg",
        f"cload out 0 {c_load:.4g}",
        ".options interp",
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        f"tran {STEP:g} {stop:g}",
        "wrdata out.txt v(out)",
        ".endc", ""])


def run(folder, header, netlist, bits=BITS, seed=SEED):
    folder.mkdir(parents=True, exist_ok=True)
    fit_folder = folder / "fit"
    figures = model_bench.run(fit_folder, header, netlist)
    saved = json.loads((fit_folder / "model_parameters.json").read_text())
    parameters, c_load = saved["dark"], saved["c_load"]
    card = (fit_folder / "afe_model.mod").read_text().splitlines()[0]

    deck = folder / "noise.sp"
    deck.write_text(noise_deck(header, netlist))
    model_bench.run_ngspice(deck, folder)
    frequency, dark = read_density(folder / "density_dark.txt")
    light_frequency, light = read_density(folder / "density_light.txt")
    if not np.allclose(frequency, light_frequency):
        raise BenchError("the two noise sweeps have different frequencies")
    density = np.maximum(dark, light)

    pattern = prbs15(bits)
    stop = SETTLE + (bits + 1) * PERIOD
    count = int(round(stop / STEP)) + 1
    noise = noise_series(frequency, density, count, STEP, seed)
    time, current = photocurrent(pattern, noise)
    stimulus = folder / "photocurrent.txt"
    np.savetxt(stimulus, np.column_stack([time, current]), fmt="%.6e")

    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    code, _ = trim_code(parameters, supply)
    deck = folder / "prbs.sp"
    deck.write_text(transient_deck(fit_folder / "afe_model.osdi", card, code, stimulus, c_load, stop, supply))
    model_bench.run_ngspice(deck, folder)
    try:
        rows = np.loadtxt(folder / "out.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the model's output: {error}") from error
    samples, phase, q = decide(rows[:, 0], rows[:, 1], pattern)
    kept = pattern[SKIP_BITS:]
    ones, zeros = samples[kept == 1], samples[kept == 0]
    _, ber_log10 = q_factor(ones, zeros)
    errors = int(np.sum((samples > VTHM) != (kept == 1)))

    return {
        "q": q,
        "ber_log10": ber_log10,
        "slicer_ber_log10": slicer_error_ratio(ones, zeros, VTHM),
        "errors": errors,
        "bits": kept.size,
        "eye_mv": 1e3 * (ones.min() - zeros.max()),
        "phase_ns": phase * 1e9,
        "trim_code": code,
        "noise_rms_na": 1e9 * integrated(frequency, density, *NOISE_BAND),
        "stimulus_noise_rms_na": 1e9 * band_rms(noise, STEP, *NOISE_BAND),
        "bw_error_pct": figures["bw_error_pct"],
    }


if __name__ == "__main__":
    sys.exit(model_bench.command("model_prbs", run, bits=BITS))
