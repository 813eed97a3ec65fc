"""Phase noise of the NMOS LC VCO from a noise-factor analysis.

The terms follow A. Tasic, W. A. Serdijn and J. R. Long, "Spectral Analysis of
Phase Noise in Bipolar LC-Oscillators: Theory, Verification, and Design",
Section IV, taken to the directly coupled case of Section IV-G (n = 1) with
MOS channel noise in place of shot noise. Every noise density here is
single-sided, as ngspice's .noise prints it; the paper's are double-sided,
hence the factors of 2 against its equations.
"""

import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# switching function of the pair, odd harmonics of a square wave (27)
SWITCH_HARMONICS = 4


def switch_coefficient(order):
    """c_(2i+1) of the +-1 square wave, (27)."""
    if order % 2 == 0 or order < 1:
        raise ValueError(f"the switching function has odd harmonics only, not {order}")
    return abs(math.sin(order * math.pi / 2) / (order * math.pi / 2))


def tail_weights(harmonics=SWITCH_HARMONICS):
    """{even multiple of f0: (c_(2i-1) + c_(2i+1))^2}, the folding weights of (58)."""
    return {2 * i: (switch_coefficient(2 * i - 1) + switch_coefficient(2 * i + 1)) ** 2
            for i in range(1, harmonics)}


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def loop_gain(gm, r_tank):
    """Small-signal loop gain k = gm R_TK / 2, (7) with n = 1."""
    return gm * r_tank / 2


def swing(i_tail, r_tank):
    """Differential peak swing v_S = (2/pi) I_TAIL R_TK, (18)."""
    return 2 / math.pi * i_tail * r_tank


def tank_impedance(c_total, offset):
    """|Z| of the tank at an offset from resonance, 1 / (4 pi C_TOT df), (66)."""
    return 1 / (4 * math.pi * c_total * offset)


def tank_factor():
    """F(R_TK), the tank's own noise factor, (39)."""
    return 1.0


def pair_factor(s_pair_diff, gm, r_tank, temp_c):
    """F of the cross-coupled pair's channel noise, (48) to (52).

    s_pair_diff is the single-sided density of the pair's differential drain
    current (both devices) at f0 with the pair balanced. Each device's noise
    reaches the tank for the duty cycle d = 1/(2k) in which both conduct, with
    a gain of 1/2, so F = 2 d (s_pair_diff / 4) / (4kT G_TK) summed over both.
    """
    k = loop_gain(gm, r_tank)
    return s_pair_diff * r_tank / (16 * BOLTZMANN * kelvin(temp_c) * k)


def tail_factor(s_tail, r_tank, temp_c):
    """F of the tail current noise folded from the even multiples of f0, (58) to (61).

    s_tail maps the multiple of f0 (2, 4, ...) to the single-sided density of
    the tail's noise current there. The switching function folds the density
    at 2i f0 onto f0 with the weight (c_(2i-1) + c_(2i+1))^2, and half the
    differential current reaches the tank: F = sum(w s) / (16 kT G_TK).
    """
    weights = tail_weights()
    missing = sorted(set(weights) - set(s_tail))
    if missing:
        raise ValueError(f"no tail noise at {', '.join(f'{m} f0' for m in missing)}")
    folded = sum(weight * s_tail[multiple] for multiple, weight in weights.items())
    return folded * r_tank / (16 * BOLTZMANN * kelvin(temp_c))


def am_pm_noise(factor, r_tank, c_total, v_swing, offset, temp_c):
    """L from the tank, pair and tail, 4kT G_TK F |Z|^2 / v_S^2, (66)."""
    z = tank_impedance(c_total, offset)
    return 4 * BOLTZMANN * kelvin(temp_c) / r_tank * factor * z * z / (v_swing * v_swing)


def fm_noise(k_vco, s_gate, offset):
    """L of the varactor bias network, K^2 S_vg / (2 df^2).

    s_gate is the single-sided density of the mean of the two varactor gates,
    and k_vco the tuning gain in Hz/V. Narrow-band FM of a noise voltage with
    that density gives a frequency density K^2 S_vg and a phase density
    K^2 S_vg / df^2, half of which is in each sideband.
    """
    return k_vco * k_vco * s_gate / (2 * offset * offset)


def dbc(value):
    if not value > 0:
        raise ValueError(f"phase noise must be positive, not {value}")
    return 10 * math.log10(value)


def estimate(point, offset, temp_c):
    """Every term of one operating point, as a dict.

    point holds r_tank, c_total, gm, i_tail, s_pair (at f0), s_tail
    ({2: ..., 4: ..., 6: ...}), s_gate (at the offset) and k_vco.
    """
    f_pair = pair_factor(point["s_pair"], point["gm"], point["r_tank"], temp_c)
    f_tail = tail_factor(point["s_tail"], point["r_tank"], temp_c)
    factor = tank_factor() + f_pair + f_tail
    v_swing = swing(point["i_tail"], point["r_tank"])
    am_pm = am_pm_noise(factor, point["r_tank"], point["c_total"], v_swing, offset, temp_c)
    fm = fm_noise(point["k_vco"], point["s_gate"], offset)
    return {
        "k": loop_gain(point["gm"], point["r_tank"]),
        "vs": v_swing,
        "f_pair": f_pair,
        "f_tail": f_tail,
        "f": factor,
        "pn3_dbc": dbc(am_pm),
        "pn_fm_dbc": dbc(fm),
        "pn_dbc": dbc(am_pm + fm),
    }


def worst(estimates):
    """Key of the estimate with the highest pn_dbc (the worst phase noise)."""
    if not estimates:
        raise ValueError("no operating point to choose from")
    return max(estimates, key=lambda key: estimates[key]["pn_dbc"])
