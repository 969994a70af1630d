"""Small-signal equations of the regulated-cascode input stage and the mirror.

The forms follow "A Simulated 45 nm MOSFET Channel Process in Transimpedance
Amplifier Design for Optoelectronics Applications" (Alsheikhjader and Issa,
Jordan Journal of Physics 17(2)), Section 2.2, equations 2 to 12, and
Section 2.4, equation 19. They were derived again by nodal analysis for this
circuit, which differs from the paper in two places. The booster M1 has the
feedback resistor R1 from its drain b to its gate, so R1 sets its gain and
takes a share of the photocurrent. The second stage is a 1:1 PMOS mirror
whose diode is level-shifted by the NMOS follower M10 (sink M11) and which
drives a poly load, where the paper has an active-inductor feedback. M2 is
written as a PMOS source follower from b to x fed by M6.

Every argument is a plain float (or a numpy array for the frequency) in SI
units: S, F, Ohm and Hz. Gains and impedances come back complex. Node names
are those of rgc_input and mirror_stage. The photodiode current is drawn out
of `in`, and n1 is held at AC ground unless an impedance says otherwise.
Cgs2 is bootstrapped by the follower and is left out.
"""

import math

import numpy as np


def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


def conductance(resistance):
    return 0.0 if math.isinf(resistance) else 1.0 / resistance


def admittance(impedance):
    """1 / impedance, with an infinite impedance giving zero."""
    impedance = np.asarray(impedance, dtype=complex)
    infinite = np.isinf(impedance)
    return np.where(infinite, 0.0, 1.0 / np.where(infinite, 1.0, impedance))


def booster_gain(frequency, gm1, gds1, gds5, r1=math.inf, c_b=0.0, c_gd1=0.0):
    """Voltage gain v_b / v_sense of M1 with its load M5 and feedback R1.

    It is negative at DC. c_b is the capacitance from b to ground (drains of
    M1 and M5, the gate of M2, R1). The form is equation 2 of the paper with
    R1 and Cgd1 added.
    """
    s = laplace(frequency)
    g1 = conductance(r1)
    return -(gm1 - g1 - s * c_gd1) / (gds1 + gds5 + g1 + s * (c_b + c_gd1))


def booster_dc_gain(gm1, gds1, gds5, r1=math.inf):
    """Magnitude A0 of the booster gain at DC."""
    g1 = conductance(r1)
    return (gm1 - g1) / (gds1 + gds5 + g1)


def booster_pole(gds1, gds5, c_b, r1=math.inf, c_gd1=0.0):
    """Pole of the booster in Hz, with the gate driven from a low impedance."""
    return (gds1 + gds5 + conductance(r1)) / (2 * math.pi * (c_b + c_gd1))


def follower_gain(frequency, gm2, gds6, gmb2=0.0, gds2=0.0, c_x=0.0):
    """Voltage gain v_x / v_b of the PMOS follower M2 fed by M6.

    gmb2 is zero when M2 has its well on its source. c_x must include Cgs3.
    """
    s = laplace(frequency)
    return gm2 / (gm2 + gmb2 + gds2 + gds6 + s * c_x)


def _branches(frequency, gm3, c_in, booster, follower, gmb3, gds3, gds4, r1, c_gd1, c_gs3, gm2):
    """Admittances seen from `in`: channel of M3, loop part, and all the rest."""
    s = laplace(frequency)
    booster = np.asarray(booster)
    follower = np.asarray(follower)
    feedthrough = 0.0
    if c_gs3:
        if not gm2:
            raise ValueError("gm2 is needed with c_gs3, for the feed-through of Cgs3 into x")
        feedthrough = s * c_gs3 * follower / gm2
    regulation = booster * follower + feedthrough
    channel = gm3 * (1 - regulation) + gmb3 + gds3
    loop = -(gm3 + s * c_gs3) * booster * follower
    rest = s * c_in + gds4 + (conductance(r1) + s * c_gd1) * (1 - booster) + s * c_gs3 * (1 - regulation)
    return channel, loop, rest


def input_admittance(frequency, gm3, c_in, booster, follower=1.0, gmb3=0.0, gds3=0.0, gds4=0.0,
                     r1=math.inf, c_gd1=0.0, c_gs3=0.0, gm2=0.0):
    """Admittance into `in` with the loop closed (equations 6 to 8 of the paper).

    booster and follower are the complex gains of booster_gain and
    follower_gain at the same frequencies, and r1 and c_gd1 must match those
    given to booster_gain. c_in is everything from `in` to ground: the
    photodiode, the injector, Cgs1 and the junctions of M3 and M4. Cgs3 is
    multiplied by about 1 - booster * follower, as Cgs1 is in equation 8.
    With c_gs3 set, gm2 must be given too, because Cgs3 also drives x from
    `in` and that path moves Z_in by several percent near 500 MHz.
    """
    channel, _, rest = _branches(frequency, gm3, c_in, booster, follower, gmb3, gds3, gds4, r1, c_gd1, c_gs3, gm2)
    return channel + rest


def input_impedance(frequency, gm3, c_in, booster, follower=1.0, gmb3=0.0, gds3=0.0, gds4=0.0,
                    r1=math.inf, c_gd1=0.0, c_gs3=0.0, gm2=0.0):
    return 1.0 / input_admittance(frequency, gm3, c_in, booster, follower, gmb3, gds3, gds4, r1, c_gd1, c_gs3, gm2)


def loop_gain(frequency, gm3, c_in, booster, follower=1.0, gmb3=0.0, gds3=0.0, gds4=0.0,
              r1=math.inf, c_gd1=0.0, c_gs3=0.0, gm2=0.0):
    """Gain T of the booster loop broken between `sense` and `in`.

    The input admittance is Y0 (1 + T), where Y0 is its value with the path
    from `sense` through b and x to M3 removed and the load of `sense` kept.
    R1 lands on `sense`, so its own loop stays closed inside the booster.
    """
    channel, loop, rest = _branches(frequency, gm3, c_in, booster, follower, gmb3, gds3, gds4, r1, c_gd1, c_gs3, gm2)
    return loop / (channel - loop + rest)


def current_gain(frequency, gm3, c_in, booster, follower=1.0, gmb3=0.0, gds3=0.0, gds4=0.0,
                 r1=math.inf, c_gd1=0.0, c_gs3=0.0, gm2=0.0):
    """Share alpha of the photocurrent that flows in the channel of M3 (equation 12)."""
    channel, _, rest = _branches(frequency, gm3, c_in, booster, follower, gmb3, gds3, gds4, r1, c_gd1, c_gs3, gm2)
    return channel / (channel + rest)


def output_impedance(frequency, gm3, c_in, booster, follower=1.0, gmb3=0.0, gds3=0.0, gds4=0.0,
                     r1=math.inf, c_gd1=0.0, c_gs3=0.0, gm2=0.0, c_n1=0.0):
    """Impedance into the drain of M3 at n1.

    At DC it is about gm3 (1 + A0 A_x) ro3 / (gds4 + (1 + A0) / R1). c_n1 is
    the capacitance of M3 on n1 (Cdb3 and Cgd3). The impedance is infinite
    when gds3 and c_n1 are both zero.
    """
    channel, _, rest = _branches(frequency, gm3, c_in, booster, follower, gmb3, gds3, gds4, r1, c_gd1, c_gs3, gm2)
    drain = gds3 * rest / (channel + rest) + laplace(frequency) * c_n1
    return np.where(drain == 0, np.inf, 1.0 / np.where(drain == 0, 1.0, drain))


def mirror_gain(frequency, gm8, gm9, gds8, gm10, gds10=0.0, gds11=0.0, gmb10=0.0, c_n1=0.0, c_g=0.0,
                z_source=math.inf):
    """Current gain from the short-circuit drain current of M3 to the drain current of M9.

    M10 follows n1 onto the common gate g, so n1 sees gm8 times the follower
    gain, and the gain is gm9 A10 / (gm8 A10 + gds8 + 1 / z_source + s c_n1),
    about 1 - 1 / T for a mirror loop gain T. c_n1 includes CC and c_g holds
    the gates of M8 and M9. z_source is the output impedance of the input
    stage at n1.
    """
    s = laplace(frequency)
    follower = gm10 / (gm10 + gmb10 + gds10 + gds11 + s * c_g)
    load = gds8 + admittance(z_source) + s * c_n1
    return gm9 * follower / (gm8 * follower + load)


def mirror_loop_gain(frequency, gm8, gds8, gm10, gds10=0.0, gds11=0.0, gmb10=0.0, c_n1=0.0, c_g=0.0,
                     z_source=math.inf):
    """Gain of the loop M8, n1, M10, g, broken at the gate of M10."""
    s = laplace(frequency)
    follower = gm10 / (gm10 + gmb10 + gds10 + gds11 + s * c_g)
    load = gds8 + admittance(z_source) + s * c_n1
    return gm8 * follower / load


def transimpedance(frequency, alpha, mirror, r_eq, c_out=0.0, r_o9=math.inf):
    """Z_T = alpha * mirror * R_eq, with the pole of `out` (equation 19).

    r_eq is RA || RB and r_o9 the output resistance of M9. Z_T is positive
    because `out` rises with light.
    """
    s = laplace(frequency)
    return np.asarray(alpha) * np.asarray(mirror) / (1.0 / r_eq + conductance(r_o9) + s * c_out)
