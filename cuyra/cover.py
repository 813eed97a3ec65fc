"""Trim search: which code covers the selected band across VTUNE."""

import argparse
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

from cuyra.measure import MeasurementError, band_margin, envelope, frequency, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = "blocks/vco_top.spice"
HARNESS = "benches/harness.spice"
LOAD = "benches/divider_load.spice"

BANDS = {0: (2400e6, 2600e6), 1: (3000e6, 3250e6)}
CODES = (0, 1, 2, 3)
ENDS = ("lo", "hi")
VTUNE_MARGIN = 0.2

# transient and measurement window
# A 4 ps step reads 0.6 MHz below a 1 ps run (code 0, VTUNE high, band 0 at
# tt), for half the time of a 2 ps step.
STOP = 20e-9
STEP = 4e-12
WINDOW_START = 12e-9
MIN_SWING = 0.2

# A run that takes longer than this is killed and fails the bench. Eight of
# them must fit the 30 minutes that signoff allows a command by default.
RUN_TIMEOUT_S = 180

FAILURE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    pass


def run_name(code, end):
    return f"c{code}_{end}"


def vtune_for(end, vdd):
    return VTUNE_MARGIN if end == "lo" else vdd - VTUNE_MARGIN


def deck_text(code, end, vdd, header, netlist, data_file,
              top=ROOT / TOP, harness=ROOT / HARNESS, load=ROOT / LOAD):
    if code not in CODES or end not in ENDS:
        raise ValueError(f"no run for code {code!r}, end {end!r}")
    vtune = vtune_for(end, vdd)
    trim1 = "{vddd}" if code & 2 else "0"
    trim0 = "{vddd}" if code & 1 else "0"

    lines = [f"cover: trim code {code}, VTUNE {end} ({vtune:.4f} V)"]
    lines += [f'.include "{path}"' for path in (header, netlist, top, harness, load)]
    lines += [
        "",
        "* commands: enabled from the start, REFCLK running",
        "VEN en_cmd 0 {vddd}",
        "VCK refclk_cmd 0 PULSE(0 {vddd} 1.7n 0.1n 0.1n 3.1n 6.4n)",
        "VBAND band_cmd 0 {band*vddd}",
        f"VTRIM1 trim1_cmd 0 {trim1}",
        f"VTRIM0 trim0_cmd 0 {trim0}",
        f"VVTUNE vtune_cmd 0 {vtune:.4f}",
        "",
        "* 1 mV differential kick, sequencer already settled",
        ".ic v(xdut.tankp)={vdd+0.5m} v(xdut.tankn)={vdd-0.5m}",
        ".nodeset v(xdut.fc)=0 v(ready)={vddd}",
        ".save v(xdut.tankp) v(xdut.tankn)",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        "let vdiff = v(xdut.tankp) - v(xdut.tankn)",
        f"wrdata {data_file} vdiff",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_environment(workdir):
    """signoff points ngspice at its own start-up file. Outside signoff we write one like it."""
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment
    folder = Path(workdir) / "spiceinit"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def run_ngspice(deck, workdir, timeout=RUN_TIMEOUT_S):
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                       stderr=subprocess.STDOUT, env=spice_environment(workdir),
                                       start_new_session=True)
        except OSError as error:
            raise BenchError(f"can't start ngspice: {error}") from None
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{deck.name} still running after {timeout} s, killed") from None

    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"{deck.name}: ngspice reports '{line[:160]}'")
    if code != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {code}")
    if "Transient op finished" in text:
        print(f"cover: {deck.name}: operating point only through the transient fallback", file=sys.stderr)
    return log


def measure_run(data_file):
    """Oscillation frequency in Hz over the window at the end of one run."""
    data = read_wrdata(data_file, ["vdiff"])
    time, vdiff = data["time"], data["vdiff"]
    if time[-1] < 0.999 * STOP:
        raise MeasurementError(f"{data_file}: run stops at {time[-1]:.3g} s")

    inside = time >= WINDOW_START
    _, swing = envelope(time[inside], vdiff[inside])
    if len(swing) == 0 or swing.min() < MIN_SWING:
        raise MeasurementError(f"{data_file}: tank swing below {MIN_SWING} Vppd, not oscillating")
    return frequency(time, vdiff, WINDOW_START, STOP)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def search(workdir, band, vdd, header, netlist, top, harness, load):
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist, top, harness, load):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    freqs = {}
    for code in CODES:
        ends = []
        for end in ENDS:
            name = run_name(code, end)
            deck = workdir / f"cover_{name}.sp"
            data_file = workdir / f"cover_{name}.txt"
            data_file.unlink(missing_ok=True)
            deck.write_text(deck_text(code, end, vdd, header, netlist, data_file.name,
                                      top, harness, load))
            run_ngspice(deck, workdir)
            ends.append(measure_run(data_file))
        freqs[code] = tuple(ends)

    low, high = BANDS[band]
    margins, best = band_margin(freqs, low, high)
    return freqs, margins, best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", type=Path, default=ROOT / TOP)
    parser.add_argument("--harness", type=Path, default=ROOT / HARNESS)
    parser.add_argument("--load", type=Path, default=ROOT / LOAD)
    options = parser.parse_args(argv)

    try:
        band = int(setting("SIGNOFF_BAND"))
        if band not in BANDS:
            raise BenchError(f"SIGNOFF_BAND must be 0 or 1, not {band}")
        vdd = float(setting("SIGNOFF_VDD"))
        freqs, margins, best = search(
            Path(setting("SIGNOFF_DIR")).resolve(), band, vdd,
            Path(setting("SIGNOFF_HEADER")).resolve(), Path(setting("SIGNOFF_NETLIST")).resolve(),
            options.top.resolve(), options.harness.resolve(), options.load.resolve())
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"cover: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        for end, value in zip(ENDS, freqs[code]):
            print(f"f_{run_name(code, end)}_mhz = {value / 1e6:.2f}")
    print(f"best_code = {best}")
    print(f"margin_mhz = {margins[best] / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
