"""Writes datasheet/phase_noise/, two model bench folders with known worst points.

Each folder holds what the model bench leaves for the phase-noise plot: command.log,
header.spice (.temp 27, vdd 1.8) and the worst point's gate spectrum. The worst point
is code 1 at the low VTUNE end, with R_TK 250 ohm, C_TOT 2 pF, gm 40 mS, I_TAIL 5 mA,
pair noise 4e-22 A^2/Hz, tail noise 1e-22, 2e-22 and 3e-22 A^2/Hz at 2, 4 and 6 f0,
gate noise 1e-18 + 4e-12 / f V^2/Hz and K 800 MHz/V in band 0, and the same with
R_TK 300 ohm, C_TOT 1.2 pF, I_TAIL 3.5 mA and K 1200 MHz/V in band 1. The steepest
code is printed as 1000 and 1500 MHz/V, so a reader that takes it in place of the
worst point's own K is off by about 1.9 dB in the FM term.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cuyra import phase_noise

FOLDER = Path(__file__).parent / "datasheet" / "phase_noise"
TEMP = 27
OFFSETS = [10 ** (4 + index / 5) for index in range(21)]

POINTS = {
    0: {"r_tank": 250.0, "c_total": 2e-12, "gm": 0.04, "i_tail": 5e-3, "s_pair": 4e-22,
        "s_tail": {2: 1e-22, 4: 2e-22, 6: 3e-22}, "k_vco": 800e6, "steepest": 1000e6},
    1: {"r_tank": 300.0, "c_total": 1.2e-12, "gm": 0.04, "i_tail": 3.5e-3, "s_pair": 4e-22,
        "s_tail": {2: 1e-22, 4: 2e-22, 6: 3e-22}, "k_vco": 1200e6, "steepest": 1500e6},
}


def gate_noise(offset):
    return 1e-18 + 4e-12 / offset


def point(band):
    values = dict(POINTS[band])
    values.pop("steepest")
    values["s_gate"] = gate_noise(1e6)
    return values


def command_log(band):
    values = point(band)
    result = phase_noise.estimate(values, 1e6, TEMP)
    return "\n".join([
        "# phase noise at 1 MHz, an estimate from .noise (ngspice has no periodic noise)",
        f"c1_lo: pn {result['pn_dbc']:.2f} dBc/Hz (three terms {result['pn3_dbc']:.2f}, "
        f"FM {result['pn_fm_dbc']:.2f}), F {result['f']:.3f} (pair {result['f_pair']:.3f}, "
        f"tail {result['f_tail']:.4f}), k {result['k']:.2f}, R_TK {values['r_tank']:.1f} ohm, "
        f"C_TOT {values['c_total'] * 1e12:.3f} pF, I_TAIL {values['i_tail'] * 1e3:.3f} mA, "
        f"K {values['k_vco'] / 1e6:.0f} MHz/V",
        "worst point c1_lo",
        f"pn_dbc = {result['pn_dbc']:.2f}",
        f"pn3_dbc = {result['pn3_dbc']:.2f}",
        f"pn_fm_dbc = {result['pn_fm_dbc']:.2f}",
        f"f_tank = {phase_noise.tank_factor():.3f}",
        f"f_pair = {result['f_pair']:.4f}",
        f"f_tail = {result['f_tail']:.4f}",
        f"k_model = {result['k']:.3f}",
        f"rtk_ohm = {values['r_tank']:.2f}",
        f"ctot_pf = {values['c_total'] * 1e12:.4f}",
        f"itail_ma = {values['i_tail'] * 1e3:.4f}",
        f"kvco_mhz_per_v = {POINTS[band]['steepest'] / 1e6:.1f}",
        f"kvco_worst_mhz_per_v = {values['k_vco'] / 1e6:.4f}",
        "swing_err_pct = 10.00",
    ]) + "\n"


def main():
    for band in POINTS:
        folder = FOLDER / f"tt_band_{band}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "command.log").write_text(command_log(band))
        (folder / "header.spice").write_text(f"* tt band={band}\n.temp {TEMP}\n.param vdd=1.8\n"
                                             f".param band={band}\n")
        (folder / "gate_spectrum_c1_lo.txt").write_text(
            "".join(f" {offset:.10e}  {gate_noise(offset):.10e} \n" for offset in OFFSETS))


if __name__ == "__main__":
    main()
