"""Equations of the front-end model and their fit to block runs.

The same equations are written in model/afe_model.va. The photodiode current is
drawn out of `in`, M3 passes it to the mirror at n1, and the mirror copies it
into the load at `out`. Frequencies are in Hz and every value is in SI units.
"""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

C_PHOTODIODE = 1e-12
C_BENCH_LOAD = 30e-15


class ModelError(Exception):
    pass


@dataclass
class InputStage:
    gm3: float
    g1: float
    a0: float
    f_b: float
    c_in: float
    c_gs: float


@dataclass
class MirrorStage:
    beta: float
    f_m: float
    q_m: float
    f_z: float
    f_p: float
    r_eq: float
    c_out: float


@dataclass
class Level:
    k_div: float
    i_off: float
    i_unit: float


def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


# input stage

def booster(frequency, stage):
    return stage.a0 / (1 + laplace(frequency) / (2 * math.pi * stage.f_b))


def input_admittance(frequency, stage, c_pd=C_PHOTODIODE):
    """Admittance at `in` with n1 held, the photodiode capacitance included.

    x follows b, so M3's gate-source capacitance carries a current from x into `in` that never reaches n1.
    """
    s = laplace(frequency)
    lift = 1 + booster(frequency, stage)
    return s * (c_pd + stage.c_in) + (stage.gm3 + stage.g1 + s * stage.c_gs) * lift


def input_impedance(frequency, stage, c_pd=C_PHOTODIODE):
    return 1 / input_admittance(frequency, stage, c_pd)


def input_current_gain(frequency, stage, c_pd=C_PHOTODIODE):
    """Share of the photocurrent that M3 passes to n1."""
    return stage.gm3 * (1 + booster(frequency, stage)) * input_impedance(frequency, stage, c_pd)


def alpha(stage):
    return stage.gm3 / (stage.gm3 + stage.g1)


# mirror and load

def mirror_response(frequency, mirror):
    """Pole pair of the mirror loop, and the doublet that the gate node adds."""
    s = laplace(frequency)
    s_norm = s / (2 * math.pi * mirror.f_m)
    doublet = (1 + s / (2 * math.pi * mirror.f_z)) / (1 + s / (2 * math.pi * mirror.f_p))
    return doublet / (1 + s_norm / mirror.q_m + s_norm**2)


def output_impedance(frequency, mirror, c_load=0.0):
    return mirror.r_eq / (1 + laplace(frequency) * mirror.r_eq * (mirror.c_out + c_load))


def mirror_transimpedance(frequency, mirror, c_load=0.0):
    """Output voltage for a current drawn out of n1."""
    return mirror.beta * mirror_response(frequency, mirror) * output_impedance(frequency, mirror, c_load)


def loaded_transimpedance(frequency, z_m, z_n1, y_n1, c_n1):
    """Mirror transimpedance with the whole output admittance of the input stage on n1.

    The mirror block runs from a current drawn out of n1 with only c_n1 there, and z_n1 is v(n1) for that
    current. y_n1 is the admittance that the input stage shows at n1. The rest of it, y_n1 - s c_n1, takes
    its share of the drawn current, as it does in the core.
    """
    rest = np.asarray(y_n1) - laplace(frequency) * c_n1
    return np.asarray(z_m) / (1 - rest * np.asarray(z_n1))


def transimpedance(frequency, stage, mirror, c_load, c_pd=C_PHOTODIODE):
    return input_current_gain(frequency, stage, c_pd) * mirror_transimpedance(frequency, mirror, c_load)


def dark_level(level, r_eq, supply, code):
    """Supply share of the divider, and the offset and unit currents of the DAC, which are absolute."""
    return level.k_div * supply + r_eq * (level.i_off + code * level.i_unit)


# figures

def bandwidth(frequency, response):
    """-3 dB frequency of |response| against its value at the lowest frequency, by log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(np.asarray(response)))
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise ModelError("a bandwidth needs a response at two frequencies or more")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must rise")
    floor = magnitude[0] - 3
    below = np.nonzero(magnitude < floor)[0]
    if below.size == 0:
        raise ModelError("the response never falls 3 dB within the sweep")
    last = below[0]
    first = last - 1
    share = (magnitude[first] - floor) / (magnitude[first] - magnitude[last])
    return float(10 ** (np.log10(frequency[first]) + share * np.log10(frequency[last] / frequency[first])))


def capacitance_at(frequency, admittance, at):
    """Capacitance from the susceptance of an admittance, interpolated at one frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the sweep")
    susceptance = np.interp(at, frequency, np.imag(admittance))
    return float(susceptance / (2 * math.pi * at))


# fits

def _log_ratio(model, measured):
    ratio = np.log(np.asarray(model) / np.asarray(measured))
    return np.concatenate([ratio.real, ratio.imag])


def _band(frequency, f_max):
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= f_max
    if keep.sum() < 10:
        raise ModelError(f"fewer than 10 points below {f_max:g} Hz")
    return keep


def fit_input_stage(frequency, z_in, h_in, c_pd=C_PHOTODIODE, f_max=1e9):
    """Fit the input stage to its input impedance and current gain with n1 held."""
    keep = _band(frequency, f_max)
    frequency = np.asarray(frequency, dtype=float)[keep]
    z_in = np.asarray(z_in)[keep]
    h_in = np.asarray(h_in)[keep]

    g_dc = 1 / z_in[0].real
    share = h_in[0].real
    if not (g_dc > 0 and 0 < share <= 1.5):
        raise ModelError(f"input stage has no usable DC point (1/Zin {g_dc:g} S, current gain {share:g})")
    a0 = 3.0
    start = InputStage(gm3=share * g_dc / (1 + a0), g1=max(1 - share, 0.01) * g_dc / (1 + a0), a0=a0,
                       f_b=1e9, c_in=0.1e-12, c_gs=50e-15)

    def unpack(x):
        return InputStage(*np.exp(x))

    def residual(x):
        stage = unpack(x)
        return np.concatenate([_log_ratio(input_impedance(frequency, stage, c_pd), z_in),
                               _log_ratio(input_current_gain(frequency, stage, c_pd), h_in)])

    result = least_squares(residual, np.log(list(asdict(start).values())), method="lm", max_nfev=4000)
    if not result.success:
        raise ModelError(f"input-stage fit failed: {result.message}")
    return unpack(result.x), _rms(result.fun)


def fit_mirror_stage(frequency, z_out, z_m, c_load, f_max=1e9):
    """Fit the load to the output impedance, then the mirror to its transimpedance."""
    keep = _band(frequency, f_max)
    frequency = np.asarray(frequency, dtype=float)[keep]
    z_out = np.asarray(z_out)[keep]
    z_m = np.asarray(z_m)[keep]

    r_eq = z_out[0].real
    if not r_eq > 0:
        raise ModelError(f"output resistance {r_eq:g} Ohm is not positive")

    def load(x):
        return MirrorStage(beta=1.0, f_m=1.0, q_m=1.0, f_z=1.0, f_p=1.0, r_eq=math.exp(x[0]),
                           c_out=math.exp(x[1]))

    first = least_squares(lambda x: _log_ratio(output_impedance(frequency, load(x)), z_out),
                          np.log([r_eq, 100e-15]), method="lm", max_nfev=2000)
    if not first.success:
        raise ModelError(f"load fit failed: {first.message}")
    r_eq, c_total = np.exp(first.x)
    if c_total <= c_load:
        raise ModelError(f"output capacitance {c_total:g} F does not exceed the bench load {c_load:g} F")

    def unpack(x):
        beta, f_m, q_m, f_z, f_p = np.exp(x)
        return MirrorStage(beta=beta, f_m=f_m, q_m=q_m, f_z=f_z, f_p=f_p, r_eq=r_eq, c_out=c_total - c_load)

    start = [z_m[0].real / r_eq, 5e8, 0.7, 1e9, 3e9]
    if not start[0] > 0:
        raise ModelError("mirror transimpedance has no usable DC point")
    second = least_squares(lambda x: _log_ratio(mirror_transimpedance(frequency, unpack(x), c_load), z_m),
                           np.log(start), method="lm", max_nfev=4000)
    if not second.success:
        raise ModelError(f"mirror fit failed: {second.message}")
    return unpack(second.x), max(_rms(first.fun), _rms(second.fun))


def fit_level(supply, supply_high, code_low, level_low, level_high, code_top, level_top, r_eq):
    """Divider share, offset current and DAC unit from three dark levels.

    level_low at code_low and supply, level_high at code_low and supply_high,
    level_top at code_top and supply.
    """
    if supply_high == supply or code_top == code_low:
        raise ModelError("the levels need two supplies and two codes")
    i_unit = (level_top - level_low) / (r_eq * (code_top - code_low))
    k_div = (level_high - level_low) / (supply_high - supply)
    i_off = (level_low - k_div * supply) / r_eq - code_low * i_unit
    return Level(k_div=k_div, i_off=i_off, i_unit=i_unit)


def _rms(residual):
    return float(np.sqrt(np.mean(np.square(residual))))


# ngspice data

def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), complex pairs joined."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise ModelError(f"{path} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if any(len(line) != len(names) for line in lines[1:]):
        raise ModelError(f"{path}: a row does not have {len(names)} columns")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            if name in columns:
                raise ModelError(f"{path}: column {name} appears twice")
            columns[name] = rows[:, index]
            index += 1
    return columns
