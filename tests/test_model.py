import math
from pathlib import Path

import pytest

from cuyra import model
from cuyra.cover import BenchError
from cuyra.measure import MeasurementError, read_wrdata

CASE = Path(__file__).parent / "cases" / "model"
VDD = 1.8
TEMP = 27
KT = 1.380649e-23 * 300.15

# pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, which would
# pass any noise density or capacitance, so every small figure is compared with abs=0.

# tuning of the case, per code
STEEPEST = {0: (0.6375, 300e6), 1: (1.1625, 400e6), 2: (0.2875, 350e6), 3: (1.5125, 250e6)}
STEEP_FROM = {0: 0.55, 1: 1.075, 2: 0.2, 3: 1.425}

# folding weights (c1 + c3)^2, (c3 + c5)^2, (c5 + c7)^2
WEIGHTS = {2: (8 / (3 * math.pi)) ** 2, 4: (16 / (15 * math.pi)) ** 2,
           6: (24 / (35 * math.pi)) ** 2}


def tune_frequency(code, vtune):
    steep = min(max(vtune - STEEP_FROM[code], 0), 0.175)
    return 2.6e9 - 40e6 * code - 100e6 * (vtune - 0.2) - (STEEPEST[code][1] - 100e6) * steep


def tail_density(multiple):
    """Current noise of 50 ohm in series with an L and a C of 100 ohm reactance each at 2 f0."""
    reactance = 100 * (multiple / 2 - 2 / multiple)
    return 4 * KT * 50 / (50 ** 2 + reactance ** 2)


def gate_density(vtune):
    """Mean of 1 kohm (1 + VTUNE) and 4 kohm, uncorrelated: (4kT R_gp + 4kT R_gn) / 4."""
    return KT * (1e3 * (1 + vtune) + 4e3)


def expected_pn(vtune, k_vco):
    """L = 4kT/R F |Z|^2 / v_S^2 + K^2 S_g / (2 df^2) at 1 MHz, R 250 ohm, C 2 pF."""
    f_tail = 250 / (16 * KT) * sum(WEIGHTS[m] * tail_density(m) for m in WEIGHTS)
    z = 1 / (4 * math.pi * 2e-12 * 1e6)
    v_swing = 2 / math.pi * (4e-3 + 2e-3 * vtune) * 250
    am_pm = 4 * KT / 250 * (2 + f_tail) * z * z / v_swing ** 2
    fm = k_vco ** 2 * gate_density(vtune) / 2e12
    return 10 * math.log10(am_pm + fm)


def case_points():
    """(key, VTUNE, K) of the eight ends and the four steepest steps."""
    points = []
    for code, (middle, slope) in STEEPEST.items():
        points += [(("end", code, "lo"), 0.2, slope), (("end", code, "hi"), 1.6, slope),
                   (("steep", code), middle, slope)]
    return points


POINTS = case_points()
POINT_IDS = ["_".join(str(part) for part in key) for key, _, _ in POINTS]


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The model bench's own decks on the ideal case, through ngspice."""
    work = tmp_path_factory.mktemp("model_case")
    none = CASE / "none.spice"
    runs = model.model_runs(work, VDD, TEMP, CASE / "header.spice", CASE / "vco.spice", [],
                            none, none, none, CASE / "pair.spice")
    return work, runs


def pick(runs, key, table):
    if key[0] == "end":
        return runs[table][key[1:]]
    return runs[f"steep_{table}"][key[1]]


# known answers

def test_case_numbers():
    """The hand figures quoted in tests/cases/README.md."""
    assert tail_density(2) == pytest.approx(3.3152e-22, rel=1e-4, abs=0)
    assert tail_density(1) == pytest.approx(tail_density(2) / 10, rel=1e-9, abs=0)
    assert tail_density(6) == pytest.approx(1.1259e-23, rel=1e-4, abs=0)
    assert gate_density(1.6) == pytest.approx(2.7350e-17, rel=1e-4, abs=0)
    assert expected_pn(1.6, 400e6) == pytest.approx(-116.16, abs=0.005)
    assert expected_pn(1.1625, 400e6) == pytest.approx(-116.30, abs=0.005)


def test_pair_copy(case):
    _, runs = case
    assert runs["pair"]["gm"] == pytest.approx(0.04, rel=1e-6, abs=0)
    assert runs["pair"]["vs"] == pytest.approx(0.5, rel=1e-6, abs=0)


def test_tuning_curves(case):
    _, runs = case
    for code, curve in runs["curves"].items():
        assert sorted(curve) == pytest.approx(model.vtune_grid(VDD))
        for vtune, frequency in curve.items():
            assert frequency == pytest.approx(tune_frequency(code, vtune), rel=1e-5, abs=0)
    middles = {code: middle for code, (middle, _) in STEEPEST.items()}
    assert runs["steepest"] == pytest.approx(middles, rel=1e-9, abs=0)


@pytest.mark.parametrize("key, vtune, slope", POINTS, ids=POINT_IDS)
def test_tank_and_tail_current(case, key, vtune, slope):
    _, runs = case
    point = pick(runs, key, "inputs")
    assert point["r_tank"] == pytest.approx(250, rel=1e-4, abs=0)
    assert point["c_total"] == pytest.approx(2e-12, rel=1e-4, abs=0)
    assert point["i_tail"] == pytest.approx(4e-3 + 2e-3 * vtune, rel=1e-6, abs=0)
    assert point["k_vco"] == pytest.approx(slope, rel=1e-6, abs=0)


@pytest.mark.parametrize("key, vtune, slope", POINTS, ids=POINT_IDS)
def test_noise_densities(case, key, vtune, slope):
    _, runs = case
    values = pick(runs, key, "points")
    assert values["fres"] == pytest.approx(tune_frequency(key[1], vtune), rel=1e-5, abs=0)
    assert values["s_pair"] == pytest.approx(8 * KT * 0.04, rel=1e-4, abs=0)
    for multiple in (2, 4, 6):
        expected = tail_density(multiple)
        assert values[f"s_tail{multiple}"] == pytest.approx(expected, rel=1e-3, abs=0)
    assert values["s_gp"] == pytest.approx(4 * KT * 1e3 * (1 + vtune), rel=1e-4, abs=0)
    assert values["s_gn"] == pytest.approx(4 * KT * 4e3, rel=1e-4, abs=0)
    assert values["s_vb"] == pytest.approx(4 * KT * 500, rel=1e-4, abs=0)
    assert values["s_gate"] == pytest.approx(gate_density(vtune), rel=1e-4, abs=0)


@pytest.mark.parametrize("key, vtune, slope", POINTS, ids=POINT_IDS)
def test_phase_noise_known_answer(case, key, vtune, slope):
    _, runs = case
    result = pick(runs, key, "estimates")
    assert result["f_pair"] == pytest.approx(1, abs=1e-4)
    assert result["f_tail"] == pytest.approx(0.9171, abs=1e-4)
    assert result["k"] == pytest.approx(5, rel=1e-4, abs=0)
    assert result["pn_dbc"] == pytest.approx(expected_pn(vtune, slope), abs=0.005)


@pytest.mark.parametrize("code", model.CODES)
@pytest.mark.parametrize("end, vtune", [("lo", 0.2), ("hi", 1.6)])
def test_gate_spectrum(case, code, end, vtune):
    work, _ = case
    spectrum = read_wrdata(work / f"gate_spectrum_c{code}_{end}.txt", ["s_gate"])
    assert len(spectrum["time"]) == 21
    assert spectrum["time"][0] == pytest.approx(1e4)
    assert spectrum["s_gate"] == pytest.approx([gate_density(vtune)] * 21, rel=1e-4, abs=0)


def test_worst_points(case):
    _, runs = case
    assert model.phase_noise.worst(runs["estimates"]) == (1, "hi")
    assert model.phase_noise.worst(runs["steep_estimates"]) == 1


def test_report(case):
    _, runs = case
    swings = {(1, "hi"): (1.1459, 1.25, 8.33)}
    figures = dict(line.split(" = ") for line in model.report(runs, swings) if " = " in line)
    assert "worst point c1_hi" in model.report(runs, swings)
    assert figures["pn_dbc"] == "-116.16"
    assert figures["kvco_worst_mhz_per_v"] == "400.0000"
    assert figures["pn_kmax_dbc"] == "-116.30"
    assert figures["pn_kmax_code"] == "1"
    assert figures["pn_kmax_vtune_v"] == "1.1625"
    assert figures["kvco_kmax_mhz_per_v"] == "400.0"


@pytest.mark.parametrize("damage", [
    lambda text: text.split(".subckt vco_tail")[0],
    lambda text: text.replace("VSG s_g 0 0.5", ""),
], ids=["no_tail_copy", "no_common_source"])
def test_damaged_stand_in_fails(tmp_path, damage):
    pair = tmp_path / "pair.spice"
    pair.write_text(damage((CASE / "pair.spice").read_text()))
    none = CASE / "none.spice"
    with pytest.raises(BenchError):
        model.model_runs(tmp_path, VDD, TEMP, CASE / "header.spice", CASE / "vco.spice", [],
                         none, none, none, pair)


# steepest step

@pytest.mark.parametrize("curve, step", [
    ({0.2: 2.70e9, 0.4: 2.60e9, 0.6: 2.58e9}, (0.2, 0.4, 5e8)),
    ({0.2: 2.70e9, 0.4: 2.68e9, 0.6: 2.58e9}, (0.4, 0.6, 5e8)),
    ({0.6: 2.58e9, 0.2: 2.70e9, 0.4: 2.68e9}, (0.4, 0.6, 5e8)),
    ({0.2: 2.50e9, 0.4: 2.52e9, 0.6: 2.62e9}, (0.4, 0.6, 5e8)),
])
def test_steepest_segment_in_both_orders(curve, step):
    assert model.steepest_segment(curve) == pytest.approx(step)
    assert model.tuning_gain(curve) == pytest.approx(step[2])


def test_steepest_segment_needs_two_points():
    with pytest.raises(MeasurementError):
        model.steepest_segment({0.2: 2.7e9})


def test_steepest_deck():
    text = model.steepest_deck({0: 0.6375, 2: 1.5125}, "h.spice", "n.spice", [], "t.spice",
                               "r.spice", "l.spice", "p.spice")
    grid = model.small_signal_deck(VDD, "h.spice", "n.spice", [], {}, "t.spice", "r.spice",
                                   "l.spice", "p.spice")
    assert text.split("\n\n* code ")[0].splitlines()[1:] \
        == grid.split("\n\n* code ")[0].splitlines()[1:]
    assert "alterparam vtune_v=0.6375" in text and "alterparam vtune_v=1.5125" in text
    assert text.count("\nalterparam code=") == 2
    assert text.count("\nnoise v(") == 2 * (1 + 3 + 4)
    assert "wrdata" not in text


def steep_lines():
    fields = " ".join(f"{name}=1e-21" for name in model.POINT_FIELDS if name != "fres")
    return ["model pair gm=0.0335 vs=0.94"] + [
        f"model point code={code} vtune={vtune:.4f} fres=2.5e9 {fields}"
        for code, vtune in ((0, 0.6375), (1, 1.1625), (2, 0.2875), (3, 1.5125))]


def test_parse_steepest():
    wanted = {0: 0.6375, 1: 1.1625, 2: 0.2875, 3: 1.5125000000000002}
    points = model.parse_steepest("\n".join(steep_lines()), wanted)
    assert sorted(points) == [0, 1, 2, 3]
    assert points[3]["vtune"] == pytest.approx(1.5125)


@pytest.mark.parametrize("damage", ["drop_point", "twice", "moved", "tune", "garble", "no_pair",
                                    "empty"])
def test_parse_steepest_refuses_damaged_output(damage):
    wanted = {0: 0.6375, 1: 1.1625, 2: 0.2875, 3: 1.5125}
    lines = steep_lines()
    if damage == "drop_point":
        lines = lines[:-1]
    elif damage == "twice":
        lines.append(lines[2])
    elif damage == "moved":
        lines[2] = lines[2].replace("vtune=1.1625", "vtune=1.2500")
    elif damage == "tune":
        lines.append("model tune code=1 vtune=0.9000 fres=2.5e9")
    elif damage == "garble":
        lines[3] = lines[3].replace("s_gate=1e-21", "s_gate=1e-2x")
    elif damage == "no_pair":
        lines = lines[1:]
    else:
        lines = []
    with pytest.raises(MeasurementError):
        model.parse_steepest("\n".join(lines), wanted)
