"""Varactor DC sweep: benches/varactor_dc.sp under each integration method, step and tolerance set."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/varactor_dc.sp"

DEFAULTS = ""
TIGHT = "reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-17"
TIGHTER = "reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"

# windows of whole drive cycles at the end of the deck's 1500
F0 = 3.125e9
EARLY = (900 / F0, 1200 / F0)
LATE = (1200 / F0, 1500 / F0)
MIM_PF = 8.1

# A run whose gate current moves by more than this between its two windows is not steady.
STEADY_NA = 2

# linear control: the varactor's mean capacitance over the swing (varactor_pf of the
# trap, 5 ps run) and its junctions at 0.9 V, so that VT sees the same load
LINEAR = ("CLIN vt gate 1.03p\n"
          "CJUNCTION vt body 0.33p\n")


@dataclass
class Case:
    name: str
    method: str
    step: str
    options: str = DEFAULTS
    temp: int = 27
    linear: bool = False
    vt_ground: bool = False

    def label(self):
        parts = [self.method, self.step, self.options or "defaults"]
        if self.temp != 27:
            parts.append(f"{self.temp} C")
        if self.linear:
            parts.append("linear C")
        if self.vt_ground:
            parts.append("VT at AC ground")
        return ", ".join(parts)


CASES = [
    # the first single-device table, on whole cycles
    Case("trap_5p", "trap", "5p"),
    Case("trap_2p", "trap", "2p"),
    Case("trap_1p", "trap", "1p"),
    Case("gear_5p", "gear", "5p"),
    Case("trap_5p_r4", "trap", "5p", "reltol=1e-4"),
    Case("trap_1p_r4", "trap", "1p", "reltol=1e-4"),
    Case("gear_5p_r4", "gear", "5p", "reltol=1e-4"),
    Case("trap_2p_tight", "trap", "2p", TIGHT),

    # which tolerance matters
    Case("trap_5p_v8", "trap", "5p", "vntol=1e-8"),
    Case("trap_5p_r5", "trap", "5p", "reltol=1e-5"),
    Case("trap_5p_r4_v7", "trap", "5p", "reltol=1e-4 vntol=1e-7"),
    Case("gear_5p_r4_v7", "gear", "5p", "reltol=1e-4 vntol=1e-7"),

    # towards convergence
    Case("trap_5p_tight", "trap", "5p", TIGHT),
    Case("trap_1p_tight", "trap", "1p", TIGHT),
    Case("gear_5p_tight", "gear", "5p", TIGHT),
    Case("gear_1p_tight", "gear", "1p", TIGHT),
    Case("trap_5p_tighter", "trap", "5p", TIGHTER),
    Case("trap_1p_tighter", "trap", "1p", TIGHTER),
    Case("gear_2p_tighter", "gear", "2p", TIGHTER),
    Case("trap_0p5_tighter", "trap", "0.5p", TIGHTER),
    Case("trap_5p_r6", "trap", "5p", "reltol=1e-6"),
    Case("trap_4p", "trap", "4p"),
    Case("trap_8p", "trap", "8p"),
    Case("trap_4p_r6", "trap", "4p", "reltol=1e-6"),
    Case("trap_8p_r6", "trap", "8p", "reltol=1e-6"),
    Case("trap_2p_r6", "trap", "2p", "reltol=1e-6"),
    Case("trap_1p_r6", "trap", "1p", "reltol=1e-6"),
    Case("gear_5p_r6", "gear", "5p", "reltol=1e-6"),
    Case("trap_5p_r7", "trap", "5p", "reltol=1e-7 vntol=1e-10"),
    Case("trap_1p_r7", "trap", "1p", "reltol=1e-7 vntol=1e-10"),

    # controls
    Case("linear_5p", "trap", "5p", linear=True),
    Case("linear_1p", "trap", "1p", linear=True),
    Case("linear_5p_tight", "trap", "5p", TIGHT, linear=True),
    Case("hot_5p_tighter", "trap", "5p", TIGHTER, temp=85),
    Case("hot_5p_r7", "trap", "5p", "reltol=1e-7 vntol=1e-10", temp=85),
    Case("vt_5p", "trap", "5p", vt_ground=True),
    Case("vt_5p_tighter", "trap", "5p", TIGHTER, vt_ground=True),
]


def replace_line(text, pattern, new):
    result, count = re.subn(pattern, new, text, count=1, flags=re.M)
    if count != 1:
        raise ValueError(f"{DECK.name}: no line matches {pattern}")
    return result


def deck_text(case, template):
    text = replace_line(template, r"^\.param tstep=.*$", f".param tstep={case.step} tmax={case.step}")
    options = f"method={case.method}" + (" maxord=2" if case.method == "gear" else "")
    if case.options:
        options += " " + case.options
    text = replace_line(text, r"^\.options method=.*$", f".options {options}")
    text = replace_line(text, r"^\.temp .*$", f".temp {case.temp}")
    if case.vt_ground:
        text = replace_line(text, r"^\.param cvt=.*$", ".param cvt=20p")
    if case.linear:
        text = replace_line(text, r"^XMV .*\n", LINEAR)
    return text


def spice_environment(folder):
    init = folder / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    (init / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' '{combined}' )\n")
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(init)
    return environment


def average(time, values, start, stop):
    """Mean over [start, stop], trapezoidal as the integrator itself, ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return np.trapezoid(samples, points) / (stop - start)


def figures_of(data_file):
    names = data_file.open().readline().split()
    data = np.loadtxt(data_file, skiprows=1)
    columns = {name: data[:, index] for index, name in enumerate(names) if name != "time"}
    time = data[:, 0]
    if time[-1] < 0.999 * LATE[1]:
        raise RuntimeError(f"{data_file}: run stops at {time[-1]:.3g} s")

    figures = {}
    for current in ("gate", "tune", "body", "drive"):
        figures[f"{current}_late_ua"] = average(time, columns[f"i{current}"], *LATE) * 1e6
    figures["gate_early_ua"] = average(time, columns["igate"], *EARLY) * 1e6

    late = (time >= LATE[0]) & (time <= LATE[1])
    mim = columns["vdrive"][late] - columns["vgate"][late]
    varactor = columns["vgate"][late] - columns["vvt"][late]
    figures["varactor_pf"] = MIM_PF * np.ptp(mim) / np.ptp(varactor)
    figures["points"] = len(time)
    return figures


def run(case, folder, template, environment):
    folder = folder / case.name
    folder.mkdir(exist_ok=True)
    deck = folder / "varactor_dc.sp"
    log = folder / "varactor_dc.log"
    data_file = folder / "varactor_dc.txt"
    data_file.unlink(missing_ok=True)
    deck.write_text(deck_text(case, template))
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0 or not data_file.is_file():
        raise RuntimeError(f"{deck}: ngspice exit {process.returncode}, see {log}")

    figures = figures_of(data_file)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    # the data of a 0.5 ps run is over 100 MB
    data_file.unlink()
    return figures


LEAKAGE_CONTROL = """.control
set num_threads=1
op
let gate_pa = i(vbias)*1e12
let tune_pa = -i(vtune)*1e12
let body_pa = i(vbody)*1e12
echo "gate_pa = $&gate_pa"
echo "tune_pa = $&tune_pa"
echo "body_pa = $&body_pa"
.endc
"""


def leakage(temp, folder, template, environment):
    """The model's own DC currents at the bias point, with no swing."""
    folder = folder / f"leakage_{temp}"
    folder.mkdir(exist_ok=True)
    text = replace_line(template, r"^\.temp .*$", f".temp {temp}")
    text = re.sub(r"^\.control\n.*^\.endc\n", LEAKAGE_CONTROL, text, flags=re.M | re.S)
    (folder / "varactor_dc.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "varactor_dc.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "varactor_dc.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+_pa) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    if result.returncode != 0 or len(figures) != 3:
        raise RuntimeError(f"{folder}: ngspice exit {result.returncode}")
    return {name: float(value) for name, value in figures.items()}


def table(results):
    lines = ["| Run | Settings | Gate (nA) | Gate, earlier window (nA) | VTUNE (nA) | Body (nA) "
             "| Drive (nA) | On 0.5 Mohm (mV) | Varactor (pF) | Points | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for case, figures in results:
        nano = {name: figures[f"{name}_ua"] * 1e3 for name in
                ("gate_late", "gate_early", "tune_late", "body_late", "drive_late")}
        steady = abs(nano["gate_late"] - nano["gate_early"]) <= STEADY_NA
        lines.append(
            f"| {case.name} | {case.label()} | {nano['gate_late']:+.1f} "
            f"| {nano['gate_early']:+.1f}{'' if steady else ' (not steady)'} "
            f"| {nano['tune_late']:+.1f} | {nano['body_late']:+.1f} | {nano['drive_late']:+.1f} "
            f"| {nano['gate_late'] * 0.5:+.2f} | {figures['varactor_pf']:.3f} | {figures['points']:.0f} | {figures['cpu_s']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/varactor_dc")
    parser.add_argument("--only", nargs="*", help="names of the runs to make")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    cases = [case for case in CASES if not options.only or case.name in options.only]
    folder = options.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = spice_environment(folder)
    template = DECK.read_text()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run, case, folder, template, environment) for case in cases]
        try:
            results = [(case, future.result()) for case, future in zip(cases, futures)]
        except RuntimeError as error:
            print(f"varactor_dc: {error}", file=sys.stderr)
            return 1

    text = table(results)
    text += "\n| Operating point, no swing | Gate (pA) | VTUNE (pA) | Body (pA) |\n|---|---|---|---|\n"
    for temp in (27, 85):
        currents = leakage(temp, folder, template, environment)
        text += (f"| {temp} C | {currents['gate_pa']:+.3f} | {currents['tune_pa']:+.3f} "
                 f"| {currents['body_pa']:+.3f} |\n")
    (folder / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
