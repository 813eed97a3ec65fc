import math

import pytest

from cuyra import model, phase_noise
from cuyra.measure import MeasurementError

KT = 1.380649e-23 * 300.15


def known_point(**changes):
    """R_TK 250 ohm, C_TOT 2 pF, I_TAIL 5 mA, gm 40 mS at 27 C, 1 MHz offset.

    k = 0.04 * 250 / 2 = 5. The pair's differential density 8 kT gm (gamma = 1 in
    each device) gives F_pair = 8 kT gm R / (16 kT k) = 1. The tail's density at
    2 f0, 16 kT / (R (c1 + c3)^2) = 3.681e-22 A^2/Hz with (c1 + c3)^2 = (8 / 3 pi)^2
    = 0.7205, gives F_tail = 1, so F = 3.
    v_S = (2/pi) 5 mA 250 ohm = 0.7958 V and |Z| = 1 / (4 pi 2 pF 1 MHz) = 39789 ohm,
    so L = 4 kT / R * 3 * |Z|^2 / v_S^2 = 6.631e-23 * 3 * 1.583e9 / 0.6333
    = 4.973e-13, -123.03 dBc/Hz.
    The FM term with K = 500 MHz/V and 2 nV/rtHz on the gates' mean is
    (5e8)^2 * 4e-18 / (2 * 1e12) = 5e-13, -123.01 dBc/Hz, and the sum -120.01 dBc/Hz.
    """
    point = {
        "r_tank": 250.0,
        "c_total": 2e-12,
        "gm": 0.04,
        "i_tail": 5e-3,
        "s_pair": 8 * KT * 0.04,
        "s_tail": {2: 3.681e-22, 4: 0.0, 6: 0.0},
        "s_gate": 4e-18,
        "k_vco": 500e6,
    }
    point.update(changes)
    return point


def test_known_answer():
    result = phase_noise.estimate(known_point(), 1e6, 27)
    assert result["k"] == pytest.approx(5)
    assert result["vs"] == pytest.approx(0.7958, abs=1e-4)
    assert result["f_pair"] == pytest.approx(1, abs=1e-3)
    assert result["f_tail"] == pytest.approx(1, abs=1e-3)
    assert result["pn3_dbc"] == pytest.approx(-123.03, abs=0.02)
    assert result["pn_fm_dbc"] == pytest.approx(-123.01, abs=0.02)
    assert result["pn_dbc"] == pytest.approx(-120.01, abs=0.02)


@pytest.mark.parametrize("change, moved", [
    ({"s_tail": {2: 2 * 3.681e-22, 4: 0.0, 6: 0.0}}, 10 * math.log10(4 / 3)),
    ({"s_pair": 2 * 8 * KT * 0.04}, 10 * math.log10(4 / 3)),
    ({"i_tail": 2 * 5e-3}, -6.02),
    ({"c_total": 4e-12}, -6.02),
])
def test_factor_of_two_shows(change, moved):
    base = phase_noise.estimate(known_point(), 1e6, 27)["pn3_dbc"]
    changed = phase_noise.estimate(known_point(**change), 1e6, 27)["pn3_dbc"]
    assert changed - base == pytest.approx(moved, abs=0.02)


def test_fm_term_doubles_with_density():
    base = phase_noise.estimate(known_point(), 1e6, 27)["pn_fm_dbc"]
    changed = phase_noise.estimate(known_point(s_gate=8e-18), 1e6, 27)["pn_fm_dbc"]
    assert changed - base == pytest.approx(3.01, abs=0.01)


def peak_spectrum(f0, multiple):
    """Tail noise 1e-21 A^2/Hz within 1% of multiple * f0, 1e-24 elsewhere."""
    return lambda frequency: 1e-21 if abs(frequency / f0 - multiple) < 0.01 else 1e-24


@pytest.mark.parametrize("wrong", [1, 3])
def test_tail_noise_read_at_even_multiples(wrong):
    f0 = 2.5e9
    def factor(spectrum):
        s_tail = {m: spectrum(m * f0) for m in model.tail_frequencies()}
        return phase_noise.tail_factor(s_tail, 250, 27)
    right = factor(peak_spectrum(f0, 2))
    misplaced = factor(peak_spectrum(f0, wrong))
    assert right == pytest.approx(0.7205 * 1e-21 * 250 / (16 * KT), rel=0.01)
    assert misplaced < right / 100


def test_tail_needs_every_multiple():
    with pytest.raises(ValueError):
        phase_noise.tail_factor({2: 1e-22}, 250, 27)


def test_switch_coefficients():
    assert phase_noise.switch_coefficient(1) == pytest.approx(2 / math.pi)
    assert phase_noise.switch_coefficient(3) == pytest.approx(2 / (3 * math.pi))
    with pytest.raises(ValueError):
        phase_noise.switch_coefficient(2)


def test_worst_in_both_orders():
    low = {"pn_dbc": -120.0}
    high = {"pn_dbc": -110.0}
    assert phase_noise.worst({"a": low, "b": high}) == "b"
    assert phase_noise.worst({"b": high, "a": low}) == "b"
    assert phase_noise.worst({"a": high, "b": low}) == "a"
    with pytest.raises(ValueError):
        phase_noise.worst({})


def test_tuning_gain_steepest_in_both_orders():
    assert model.tuning_gain({0.2: 2.7e9, 0.4: 2.6e9, 0.6: 2.58e9}) == pytest.approx(5e8)
    assert model.tuning_gain({0.2: 2.7e9, 0.4: 2.68e9, 0.6: 2.58e9}) == pytest.approx(5e8)


def test_swing_error():
    assert model.swing_error_pct(0.8, 1.0) == pytest.approx(20)
    assert model.swing_error_pct(1.2, 1.0) == pytest.approx(20)
    with pytest.raises(MeasurementError):
        model.swing_error_pct(0.8, 0.0)


def echo_lines(vdd=1.8):
    lines = ["model pair gm=0.0335 vs=0.94"]
    fields = " ".join(f"{name}=1e-21" for name in model.POINT_FIELDS if name != "fres")
    for code in model.CODES:
        for vtune in model.vtune_grid(vdd):
            if vtune in (model.vtune_grid(vdd)[0], model.vtune_grid(vdd)[-1]):
                lines.append(f"model point code={code} vtune={vtune:.4f} fres=2.5e9 {fields}")
            else:
                lines.append(f"model tune code={code} vtune={vtune:.4f} fres=2.5e9")
    return lines


def test_parse_whole_output():
    pair, curves, points = model.parse_output("\n".join(echo_lines()), 1.8)
    assert pair["gm"] == pytest.approx(0.0335)
    assert len(points) == 8 and all(len(curve) == 9 for curve in curves.values())


@pytest.mark.parametrize("damage", ["drop_point", "drop_pair", "garble", "nan", "empty"])
def test_parse_refuses_damaged_output(damage):
    lines = echo_lines()
    if damage == "drop_point":
        lines = [line for line in lines if "code=2 vtune=0.2000" not in line]
    elif damage == "drop_pair":
        lines = lines[1:]
    elif damage == "garble":
        lines[5] = lines[5].replace("fres=2.5e9", "fres=2.5e9x")
    elif damage == "nan":
        lines[1] = lines[1].replace("s_pair=1e-21", "s_pair=nan")
    else:
        lines = []
    with pytest.raises(MeasurementError):
        model.parse_output("\n".join(lines), 1.8)
