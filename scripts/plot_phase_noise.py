"""doc/phase_noise.png: the model's phase noise against offset at tt, both bands, worst point."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cuyra import phase_noise
from cuyra.measure import MeasurementError, read_wrdata

BANDS = {0: "tt_band_0", 1: "tt_band_1"}
START = 1e4
STOP = 1e7
OFFSET = 1e6
LIMIT_DBC = -104
# printed figures round to 0.01 dB; the rebuilt point must land within this of them
AGREEMENT_DB = 0.03

FIGURES = ("pn_dbc", "pn3_dbc", "pn_fm_dbc", "f_tank", "f_pair", "f_tail", "rtk_ohm", "ctot_pf",
           "itail_ma", "kvco_worst_mhz_per_v")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = (\S+)$", re.M)
WORST = re.compile(r"^worst point c(\d)_(lo|hi)$", re.M)
TEMP = re.compile(rf"^\.temp\s+({NUMBER})\s*$", re.M | re.I)
VDD = re.compile(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", re.M | re.I)


def read_figures(text, path):
    printed = dict(FIGURE.findall(text))
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise MeasurementError(f"{path}: no '{name} = ...' line")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {printed[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{path}: {name} is {printed[name]}")
    return figures


def read_run(folder):
    """The worst point of one model run: its printed figures, temperature and gate spectrum."""
    folder = Path(folder)
    log_path, header_path = folder / "command.log", folder / "header.spice"
    try:
        text = log_path.read_text()
        header = header_path.read_text()
    except OSError as error:
        raise MeasurementError(f"{error.filename}: no such file") from None

    worst = WORST.findall(text)
    if len(worst) != 1:
        raise MeasurementError(f"{log_path}: {len(worst)} 'worst point' lines, need 1")
    code, end = int(worst[0][0]), worst[0][1]
    figures = read_figures(text, log_path)

    temp, vdd = TEMP.findall(header), VDD.findall(header)
    if len(temp) != 1 or len(vdd) != 1:
        raise MeasurementError(f"{header_path}: needs one .temp and one vdd parameter")

    spectrum = read_wrdata(folder / f"gate_spectrum_c{code}_{end}.txt", ["s_gate"])
    return {
        "folder": folder, "code": code, "end": end, "temp": float(temp[0]), "vdd": float(vdd[0]),
        "figures": figures, "k_vco": figures["kvco_worst_mhz_per_v"] * 1e6,
        "offset": spectrum["time"], "s_gate": spectrum["s_gate"],
    }


def curves(run):
    """Every term of the model on the spectrum's own offsets from START to STOP, in dBc/Hz."""
    figures = run["figures"]
    offset, s_gate = run["offset"], run["s_gate"]
    inside = (offset >= START * (1 - 1e-6)) & (offset <= STOP * (1 + 1e-6))
    if not inside.any() or offset[inside][0] > START * (1 + 1e-6) \
            or offset[inside][-1] < STOP * (1 - 1e-6):
        raise MeasurementError(f"{run['folder']}: gate spectrum does not span {START:g} to {STOP:g} Hz")
    if np.any(s_gate[inside] <= 0):
        raise MeasurementError(f"{run['folder']}: gate spectrum is not positive")
    offset, s_gate = offset[inside], s_gate[inside]

    r_tank = figures["rtk_ohm"]
    c_total = figures["ctot_pf"] * 1e-12
    v_swing = phase_noise.swing(figures["itail_ma"] * 1e-3, r_tank)
    temp = run["temp"]
    terms = {}
    for name, factor in (("tank", figures["f_tank"]), ("pair", figures["f_pair"]),
                         ("tail", figures["f_tail"])):
        terms[name] = np.array([phase_noise.am_pm_noise(factor, r_tank, c_total, v_swing, df, temp)
                                for df in offset])
    terms["am_pm"] = terms["tank"] + terms["pair"] + terms["tail"]
    terms["fm"] = np.array([phase_noise.fm_noise(run["k_vco"], s, df) for df, s in zip(offset, s_gate)])
    terms["total"] = terms["am_pm"] + terms["fm"]
    result = {name: np.array([phase_noise.dbc(value) for value in values])
              for name, values in terms.items()}
    result["offset"] = offset
    return result


def at_offset(result, name, offset=OFFSET):
    index = np.flatnonzero(np.isclose(result["offset"], offset, rtol=1e-6))
    if len(index) != 1:
        raise MeasurementError(f"no point at {offset:g} Hz in the gate spectrum")
    return float(result[name][index[0]])


def check_against_log(run, result):
    """The rebuilt point must give the bench's own figures at 1 MHz."""
    for name, printed in (("total", "pn_dbc"), ("am_pm", "pn3_dbc"), ("fm", "pn_fm_dbc")):
        rebuilt = at_offset(result, name)
        if abs(rebuilt - run["figures"][printed]) > AGREEMENT_DB:
            raise MeasurementError(f"{run['folder']}: rebuilt {printed} is {rebuilt:.2f} dBc/Hz at 1 MHz, "
                                   f"the bench printed {run['figures'][printed]:.2f}")


STYLES = (("total", "total", "k", "-", 1.8), ("am_pm", "tank + pair + tail", "C0", "-", 1.2),
          ("fm", "FM of the gate network", "C3", "-", 1.2), ("tank", "tank", "C0", ":", 0.9),
          ("pair", "pair", "C2", ":", 0.9), ("tail", "tail (folded from 2, 4, 6 f0)", "C1", ":", 0.9))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path,
                        help="model bench folder of a signoff run, holding tt_band_0 and tt_band_1")
    parser.add_argument("png", type=Path)
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    options = parser.parse_args(argv)

    try:
        runs, results = {}, {}
        for band, name in BANDS.items():
            runs[band] = read_run(options.run / name)
            results[band] = curves(runs[band])
            check_against_log(runs[band], results[band])
    except (MeasurementError, ValueError, OSError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for band, panel in zip(BANDS, axes):
        run, result = runs[band], results[band]
        for name, label, color, style, width in STYLES:
            panel.semilogx(result["offset"], result[name], style, color=color, linewidth=width,
                           label=label)
        panel.plot([OFFSET], [LIMIT_DBC], "v", color="C3", markersize=6, label="limit at 1 MHz")
        total = at_offset(result, "total")
        panel.plot([OFFSET], [total], "o", color="k", markersize=3)
        panel.annotate(f"{total:.1f} dBc/Hz", (OFFSET, total), xytext=(-70, -18),
                       textcoords="offset points", fontsize=8)
        vtune = 0.2 if run["end"] == "lo" else run["vdd"] - 0.2
        panel.set_title(f"BAND = {band}, tt, code {run['code']}, VTUNE = {vtune:.1f} V", fontsize=9)
        panel.set_xlabel("offset (Hz)")
        panel.set_xlim(START, STOP)
        panel.grid(True, which="both", linewidth=0.3)
        print(f"plot_phase_noise: band {band}, code {run['code']} {run['end']}: "
              f"{total:.2f} dBc/Hz at 1 MHz (three terms {at_offset(result, 'am_pm'):.2f}, "
              f"FM {at_offset(result, 'fm'):.2f})")
    axes[0].set_ylabel("L (dBc/Hz)")
    axes[0].legend(fontsize=7, loc="upper right")

    figure.suptitle("Phase noise of the model at its worst trim code and VTUNE end "
                    "(estimate from .noise)", fontsize=10)
    figure.text(0.01, 0.005, f"commit {options.commit}, the model bench of .ci/run (signoff run "
                "signoff/vco.toml): model (cuyra/phase_noise.py) on .ac and .noise runs, vco_core from "
                "its extracted layout, other blocks from their schematics", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
