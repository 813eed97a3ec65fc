"""Phase-noise model bench: block simulations at one corner, then cuyra.phase_noise."""

import math
import re
import sys
from pathlib import Path

from cuyra import phase_noise
from cuyra.cover import (BenchError, FLOP_SET, ROOT, TOP, HARNESS, LOAD, STOP, bench_parser,
                         deck_text, prepare, run_ngspice, setting)
from cuyra.measure import MeasurementError, envelope, read_wrdata

PAIR_COPY = "benches/pair_copy.spice"

CODES = (0, 1, 2, 3)
ENDS = ("lo", "hi")
VTUNE_MARGIN = 0.2
# points of each code's tuning curve, ends included
TUNING_POINTS = 9
OFFSET = 1e6

# tank AC sweep
AC_START = 1.6e9
AC_STOP = 4.4e9
AC_POINTS = 561

# gate noise spectrum for the datasheet's plot
SPECTRUM_START = 1e4
SPECTRUM_STOP = 1e8
SPECTRUM_PER_DECADE = 5

# swing read from the cover deck's frequency run, after the start-up
SWING_FROM = 12e-9

GATES = {"gp": "xdut.xcore.xbank_gp", "gn": "xdut.xcore.xbank_gn", "vb": "xdut.xcore.xbank_vb"}

POINT_FIELDS = ("fres", "gnet", "dbdf", "itail", "s_pair", "s_tail2", "s_tail4", "s_tail6",
                "s_gate", "s_gp", "s_gn", "s_vb")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^model (\w+) (.*)$", re.M)
FIELD = re.compile(rf"(\w+)=({NUMBER})(?=\s|$)")


def vtune_grid(vdd):
    low, high = VTUNE_MARGIN, vdd - VTUNE_MARGIN
    step = (high - low) / (TUNING_POINTS - 1)
    return [low + index * step for index in range(TUNING_POINTS)]


def nodesets(flops):
    """Sequencer done (READY high, FC and HOLD low) at the operating point."""
    lines = []
    for flop in flops:
        nodes = " ".join(f"v(xdut.xseq.{flop}.{node})={level}" for node, level in FLOP_SET)
        lines.append(f".nodeset {nodes}")
    return lines


def tail_frequencies():
    """Multiples of f0 at which the tail noise is folded (cuyra.phase_noise)."""
    return sorted(phase_noise.tail_weights())


def point_commands(code, vtune, full, spectrum_file=None):
    """Control lines of one point: resonance always, the noise runs if full, and the
    gates' noise spectrum if a file is named for it."""
    label = f"code={code} vtune={vtune:.4f}"
    lines = [
        "",
        f"* code {code}, VTUNE {vtune:.4f} V",
        f"alterparam code={code}",
        f"alterparam vtune_v={vtune:.4f}",
        "reset",
        f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let ydiff = 1/(v(xdut.tankp) - v(xdut.tankn))",
        "let yim = imag(ydiff)",
        "let yre = real(ydiff)",
        "let dyim = deriv(yim)",
        "meas ac fres when yim=0 cross=1",
        "meas ac gnet find yre at=fres",
        "meas ac dbdf find dyim at=fres",
        "set fres = \"$&fres\"",
        "set gnet = \"$&gnet\"",
        "set dbdf = \"$&dbdf\"",
    ]
    if not full:
        lines.append(f"echo \"model tune {label} fres=$fres\"")
        return lines

    lines += [
        "op",
        "let itail = @l.xdut.xlt.l1[i]",
        "set itail = \"$&itail\"",
        "",
        "* pair's differential drain noise at f0, balanced",
        "noise v(hpair) vnoiseref dec 1 $fres $fres",
        "let s_pair = onoise_spectrum^2",
        "set s_pair = \"$&s_pair\"",
        "",
        "* tail noise current into the pinned common source",
    ]
    for multiple in tail_frequencies():
        lines += [
            f"let f_tail = {multiple}*$fres",
            "noise v(htail) vnoiseref dec 1 $&f_tail $&f_tail",
            f"let s_tail{multiple} = onoise_spectrum^2",
            f"set s_tail{multiple} = \"$&s_tail{multiple}\"",
        ]
    lines += ["", "* varactor gates and reference at the offset"]
    for name, node in (("gate", "gavg"), ("gp", GATES["gp"]), ("gn", GATES["gn"]),
                       ("vb", GATES["vb"])):
        lines += [
            f"noise v({node}) vnoiseref dec 1 {OFFSET:g} {OFFSET:g}",
            f"let s_{name} = onoise_spectrum^2",
            f"set s_{name} = \"$&s_{name}\"",
        ]
    if spectrum_file is not None:
        sweep = f"dec {SPECTRUM_PER_DECADE} {SPECTRUM_START:g} {SPECTRUM_STOP:g}"
        lines += [
            f"noise v(gavg) vnoiseref {sweep}",
            "* a sweep leaves its integrated noise as the current plot, the spectrum is the one"
            " before",
            "setplot previous",
            "let s_gate_spectrum = onoise_spectrum^2",
            f"wrdata {spectrum_file} s_gate_spectrum",
        ]
    lines.append("echo \"model point " + label + " "
                 + " ".join(f"{field}=${field}" for field in POINT_FIELDS) + "\"")
    return lines


def deck_start(title, header, netlist, flops, top, harness, load, pair):
    """Includes, the whole VCO held at its operating point with the pair and tail copies,
    and the control lines up to the pair copy's gm."""
    lines = [title]
    lines += [f'.include "{path}"' for path in (header, netlist, top, harness, load, pair)]
    lines += [
        "",
        "* whole VCO held at its operating point: EN high, FC and HOLD low",
        ".param code=0 vtune_v=0.9 vs_pin=0.4",
        "VEN en_cmd 0 {vddd}",
        "VCK refclk_cmd 0 0",
        "VBAND band_cmd 0 {band*vddd}",
        "VTRIM1 trim1_cmd 0 {floor(code/2)*vddd}",
        "VTRIM0 trim0_cmd 0 {(code - 2*floor(code/2))*vddd}",
        "VVTUNE vtune_cmd 0 {vtune_v}",
        *nodesets(flops),
        "",
        "* differential test current into the tank",
        "ITANK xdut.tankn xdut.tankp dc 0 ac 1",
        "",
        "* mean of the two varactor gates",
        f"EGAVG gavg 0 vol='(v({GATES['gp']}) + v({GATES['gn']}))/2'",
        "",
        "* pair copy's differential drain current, as a voltage for .noise",
        "BPAIR hpair 0 v = i(vmn) - i(vmp)",
        "",
        "* tail copy with its common source pinned at the pair copy's level",
        "XTTAIL t_t vg_g vdd_on bandb_g 0 vco_tail",
        "XTLT s_t t_t ind_tail",
        "VSPIN s_t 0 {vs_pin}",
        "HTAIL htail 0 VSPIN 1",
        "",
        "* the noise runs' input source, isolated: only output noise is read",
        "VNOISEREF noiseref 0 dc 0 ac 1",
        "RNOISEREF noiseref 0 1k",
        "",
        "* The sparse solver's default pivoting lost the gate filter at ff_hot (24 nV/rtHz",
        "* at VB instead of 8), so pivots are taken only above a tenth of the column's",
        "* largest entry, and 1 Tohm from every node gives the nodes that only leakage",
        "* holds (the reference booster's, while it is off) a defined conductance. Set",
        "* in .control, the options did not hold through reset.",
        ".options pivrel=0.1 rshunt=1e12",
        "",
        ".control",
        "set num_threads=1",
        "* KLU gives wrong .noise results, so the sparse solver is selected",
        "option sparse",
        "",
        "* pair copy's gm and common-source level",
        "dc vid -0.02 0.02 0.005",
        "let idiff = i(vmn) - i(vmp)",
        "let gm_dc = (idiff[6] - idiff[2])/0.02",
        "let vs_dc = v(s_g)[4]",
        "echo \"model pair gm=$&gm_dc vs=$&vs_dc\"",
        "alterparam vs_pin=$&vs_dc",
    ]
    return lines


def small_signal_deck(vdd, header, netlist, flops, spectrum_files, top=ROOT / TOP,
                      harness=ROOT / HARNESS, load=ROOT / LOAD, pair=ROOT / PAIR_COPY):
    """One deck for a band: the tuning curves, and the model's blocks at both ends of each code."""
    grid = vtune_grid(vdd)
    lines = deck_start("model: tank, pair, tail and gate noise at the operating point", header,
                       netlist, flops, top, harness, load, pair)
    for code in CODES:
        for index, vtune in enumerate(grid):
            end = "lo" if index == 0 else "hi" if index == len(grid) - 1 else None
            lines += point_commands(code, vtune, end is not None, spectrum_files.get((code, end)))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def steepest_deck(steepest, header, netlist, flops, top=ROOT / TOP, harness=ROOT / HARNESS,
                  load=ROOT / LOAD, pair=ROOT / PAIR_COPY):
    """The model's blocks of each code at the VTUNE of its steepest tuning slope, {code: vtune}."""
    lines = deck_start("model: tank, pair, tail and gate noise at the steepest tuning slopes",
                       header, netlist, flops, top, harness, load, pair)
    for code, vtune in sorted(steepest.items()):
        lines += point_commands(code, vtune, True)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_lines(text):
    """The pair copy's figures and the tune and point lines, in order, from the echo lines."""
    pair = None
    found = []
    for kind, rest in LINE.findall(text):
        fields = dict(FIELD.findall(rest))
        values = {name: float(value) for name, value in fields.items()}
        if any(not math.isfinite(value) for value in values.values()):
            raise MeasurementError(f"model: non-finite value in '{kind} {rest}'")
        if kind == "pair":
            if set(values) != {"gm", "vs"}:
                raise MeasurementError(f"model: garbled pair line '{rest}'")
            pair = values
            continue
        if kind not in ("tune", "point"):
            raise MeasurementError(f"model: unknown line '{kind} {rest}'")
        needed = {"code", "vtune", "fres"} | (set(POINT_FIELDS) if kind == "point" else set())
        if set(values) != needed:
            raise MeasurementError(f"model: garbled {kind} line '{rest}'")
        if int(values["code"]) not in CODES:
            raise MeasurementError(f"model: no trim code {int(values['code'])}")
        found.append((kind, values))

    if pair is None:
        raise MeasurementError("model: no pair line in the ngspice output")
    return pair, found


def parse_output(text, vdd):
    """Pair figures, tuning curves and the end points from the deck's echo lines."""
    pair, found = read_lines(text)
    curves = {code: {} for code in CODES}
    points = {}
    for kind, values in found:
        code = int(values["code"])
        curves[code][values["vtune"]] = values["fres"]
        if kind == "point":
            end = "lo" if abs(values["vtune"] - VTUNE_MARGIN) < 1e-3 else "hi"
            points[(code, end)] = values

    expected = len(vtune_grid(vdd))
    for code, curve in curves.items():
        if len(curve) != expected:
            raise MeasurementError(f"model: code {code} has {len(curve)} of {expected} tuning points")
    missing = [f"c{code}_{end}" for code in CODES for end in ENDS if (code, end) not in points]
    if missing:
        raise MeasurementError(f"model: no operating point for {', '.join(missing)}")
    return pair, curves, points


def parse_steepest(text, steepest):
    """Points of the steepest-slope deck, {code: values}, exactly one at each {code: vtune}."""
    _, found = read_lines(text)
    points = {}
    for kind, values in found:
        code = int(values["code"])
        if (kind != "point" or code not in steepest or code in points
                or abs(values["vtune"] - steepest[code]) > 1e-4):
            raise MeasurementError(f"model: unexpected {kind} line for code {code} at "
                                   f"{values['vtune']:.4f} V")
        points[code] = values
    missing = [str(code) for code in sorted(steepest) if code not in points]
    if missing:
        raise MeasurementError(f"model: no steepest point for code {', '.join(missing)}")
    return points


def steepest_segment(curve):
    """(low VTUNE, high VTUNE, slope in Hz/V) of the steepest step of a tuning curve
    {vtune: frequency}. Of equal slopes the lowest VTUNE is taken."""
    voltages = sorted(curve)
    if len(voltages) < 2:
        raise MeasurementError("a tuning curve needs two points or more")
    steps = [(a, b, abs(curve[b] - curve[a]) / (b - a)) for a, b in zip(voltages, voltages[1:])]
    return max(steps, key=lambda step: step[2])


def tuning_gain(curve):
    """Steepest slope of a tuning curve {vtune: frequency}, in Hz/V."""
    return steepest_segment(curve)[2]


def model_point(values, gm, k_vco):
    """Inputs of cuyra.phase_noise.estimate from one end point's simulated values.

    The tank's differential conductance gnet includes the pair's -gm/2, which the
    model counts on its own side, so G_TK = gnet + gm/2. C_TOT comes from the slope
    of the susceptance, dB/dw = 2 C_TOT at resonance.
    """
    g_tank = values["gnet"] + gm / 2
    if not g_tank > 0 or not values["dbdf"] > 0 or not values["itail"] > 0:
        raise MeasurementError(f"model: unphysical tank or tail at {values}")
    return {
        "r_tank": 1 / g_tank,
        "c_total": values["dbdf"] / (4 * math.pi),
        "gm": gm,
        "i_tail": values["itail"],
        "s_pair": values["s_pair"],
        "s_tail": {multiple: values[f"s_tail{multiple}"] for multiple in tail_frequencies()},
        "s_gate": values["s_gate"],
        "k_vco": k_vco,
    }


def tank_swing(data_file, start=SWING_FROM):
    """Differential peak swing of the tank from a cover run's vdiff."""
    data = read_wrdata(data_file, ["vdiff"])
    time, vdiff = data["time"], data["vdiff"]
    if time[-1] < 0.999 * STOP:
        raise MeasurementError(f"{data_file}: run stops at {time[-1]:.3g} s")
    inside = time >= start
    _, peak_to_peak = envelope(time[inside], vdiff[inside])
    if len(peak_to_peak) < 4:
        raise MeasurementError(f"{data_file}: fewer than four whole cycles after {start:g} s")
    return float(peak_to_peak.mean() / 2)


def swing_error_pct(model, transient):
    if not transient > 0:
        raise MeasurementError(f"transient swing {transient!r} is not positive")
    return 100 * abs(model - transient) / transient


def swing_points(estimates, inputs):
    """The worst phase-noise point and the point with the largest R_TK, where the
    swing is most likely to leave the current-limited regime."""
    worst = phase_noise.worst(estimates)
    largest = max(inputs, key=lambda key: inputs[key]["r_tank"])
    return [worst] if largest == worst else [worst, largest]


def model_runs(workdir, vdd, temp, header, netlist, flops, top=ROOT / TOP, harness=ROOT / HARNESS,
               load=ROOT / LOAD, pair=ROOT / PAIR_COPY):
    """Both small-signal decks of a band, and the model at each point.

    The first deck gives the tuning curves and the points at both VTUNE ends, keyed
    (code, end), whose FM term takes the code's steepest slope. The second gives each
    code's point at the middle of its steepest step, keyed by code, with that step's
    slope, which is the central difference there.
    """
    spectra = {(code, end): f"gate_spectrum_c{code}_{end}.txt" for code in CODES for end in ENDS}
    deck = workdir / "model_small_signal.sp"
    deck.write_text(small_signal_deck(vdd, header, netlist, flops, spectra, top, harness, load,
                                      pair))
    log = run_ngspice(deck, workdir)
    pair_values, curves, points = parse_output(log.read_text(errors="replace"), vdd)
    gm = pair_values["gm"]

    inputs = {}
    estimates = {}
    for code in CODES:
        k_vco = tuning_gain(curves[code])
        for end in ENDS:
            inputs[(code, end)] = model_point(points[(code, end)], gm, k_vco)
            estimates[(code, end)] = phase_noise.estimate(inputs[(code, end)], OFFSET, temp)

    # steepest step of each code
    segments = {code: steepest_segment(curves[code]) for code in CODES}
    steepest = {code: (low + high) / 2 for code, (low, high, _) in segments.items()}
    deck = workdir / "model_steepest.sp"
    deck.write_text(steepest_deck(steepest, header, netlist, flops, top, harness, load, pair))
    log = run_ngspice(deck, workdir)
    steep_points = parse_steepest(log.read_text(errors="replace"), steepest)
    steep_inputs = {code: model_point(steep_points[code], gm, segments[code][2]) for code in CODES}
    steep_estimates = {code: phase_noise.estimate(steep_inputs[code], OFFSET, temp)
                       for code in CODES}

    return {"pair": pair_values, "curves": curves, "points": points, "inputs": inputs,
            "estimates": estimates, "steepest": steepest, "steep_points": steep_points,
            "steep_inputs": steep_inputs, "steep_estimates": steep_estimates}


def point_summary(result, point):
    return (f"pn {result['pn_dbc']:.2f} dBc/Hz (three terms {result['pn3_dbc']:.2f}, "
            f"FM {result['pn_fm_dbc']:.2f}), F {result['f']:.3f} (pair {result['f_pair']:.3f}, "
            f"tail {result['f_tail']:.4f}), k {result['k']:.2f}, R_TK {point['r_tank']:.1f} ohm, "
            f"C_TOT {point['c_total'] * 1e12:.3f} pF, I_TAIL {point['i_tail'] * 1e3:.3f} mA, "
            f"K {point['k_vco'] / 1e6:.0f} MHz/V")


def report(runs, swings):
    """The bench's output lines: every point, then the figures of the worst ones."""
    inputs, estimates, points = runs["inputs"], runs["estimates"], runs["points"]
    lines = ["# phase noise at 1 MHz, an estimate from .noise (ngspice has no periodic noise)"]
    for (code, end), result in sorted(estimates.items()):
        lines.append(f"c{code}_{end}: {point_summary(result, inputs[(code, end)])}")
    for code, result in sorted(runs["steep_estimates"].items()):
        lines.append(f"c{code}_steep: VTUNE {runs['steepest'][code]:.4f} V, "
                     f"{point_summary(result, runs['steep_inputs'][code])}")

    # worst end, FM term with the steepest slope
    worst = phase_noise.worst(estimates)
    result = estimates[worst]
    point = inputs[worst]
    values = points[worst]
    lines += [
        f"worst point c{worst[0]}_{worst[1]}",
        f"pn_dbc = {result['pn_dbc']:.2f}",
        f"pn3_dbc = {result['pn3_dbc']:.2f}",
        f"pn_fm_dbc = {result['pn_fm_dbc']:.2f}",
        f"f_tank = {phase_noise.tank_factor():.3f}",
        f"f_pair = {result['f_pair']:.4f}",
        f"f_tail = {result['f_tail']:.4f}",
        f"k_model = {result['k']:.3f}",
        f"rtk_ohm = {point['r_tank']:.2f}",
        f"ctot_pf = {point['c_total'] * 1e12:.4f}",
        f"itail_ma = {point['i_tail'] * 1e3:.4f}",
        f"vn_gate_nv = {math.sqrt(values['s_gate']) * 1e9:.3f}",
        f"vn_gp_nv = {math.sqrt(values['s_gp']) * 1e9:.3f}",
        f"vn_gn_nv = {math.sqrt(values['s_gn']) * 1e9:.3f}",
        f"vn_ref_nv = {math.sqrt(values['s_vb']) * 1e9:.3f}",
        f"kvco_mhz_per_v = {max(p['k_vco'] for p in inputs.values()) / 1e6:.1f}",
        f"kvco_worst_mhz_per_v = {point['k_vco'] / 1e6:.4f}",
    ]

    # worst steepest step, every term at its VTUNE
    steep = phase_noise.worst(runs["steep_estimates"])
    lines += [
        f"pn_kmax_dbc = {runs['steep_estimates'][steep]['pn_dbc']:.2f}",
        f"pn_kmax_fm_dbc = {runs['steep_estimates'][steep]['pn_fm_dbc']:.2f}",
        f"pn_kmax_code = {steep}",
        f"pn_kmax_vtune_v = {runs['steepest'][steep]:.4f}",
        f"kvco_kmax_mhz_per_v = {runs['steep_inputs'][steep]['k_vco'] / 1e6:.1f}",
    ]

    worst_swing = max(swings, key=lambda key: swings[key][2])
    for (code, end), (model, transient, error) in sorted(swings.items()):
        lines.append(f"swing c{code}_{end}: model {model:.4f} V, transient {transient:.4f} V, "
                     f"{error:.2f}%")
    lines += [
        f"vs_model_v = {swings[worst_swing][0]:.4f}",
        f"vs_tran_v = {swings[worst_swing][1]:.4f}",
        f"swing_err_pct = {swings[worst_swing][2]:.2f}",
    ]
    return lines


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--pair", type=Path, default=ROOT / PAIR_COPY)
    options = parser.parse_args(argv)

    try:
        band = float(setting("SIGNOFF_BAND"))
        if band not in (0, 1):
            raise BenchError(f"SIGNOFF_BAND must be 0 or 1, not {band:g}")
        vdd = float(setting("SIGNOFF_VDD"))
        temp = float(setting("SIGNOFF_TEMP"))
        header = Path(setting("SIGNOFF_HEADER")).resolve()
        netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        workdir = Path(setting("SIGNOFF_DIR")).resolve()
        top, harness, load = (options.top.resolve(), options.harness.resolve(),
                              options.load.resolve())
        pair_file = options.pair.resolve()
        if not pair_file.is_file():
            raise BenchError(f"{pair_file}: no such file")
        flops = prepare(workdir, header, netlist, top, harness, load, options.sequencer.resolve())

        runs = model_runs(workdir, vdd, temp, header, netlist, flops, top, harness, load,
                          pair_file)
        inputs, estimates = runs["inputs"], runs["estimates"]

        # transient swing of the whole VCO
        swings = {}
        for code, end in swing_points(estimates, inputs):
            name = f"swing_c{code}_{end}"
            data_file = workdir / f"{name}.txt"
            data_file.unlink(missing_ok=True)
            run_deck = workdir / f"{name}.sp"
            run_deck.write_text(deck_text(code, end, vdd, header, netlist, data_file.name, flops,
                                          top, harness, load))
            run_ngspice(run_deck, workdir)
            transient = tank_swing(data_file)
            swings[(code, end)] = (estimates[(code, end)]["vs"], transient,
                                   swing_error_pct(estimates[(code, end)]["vs"], transient))
    except (BenchError, MeasurementError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(runs, swings)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
