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
SEQUENCER = "build/seq/vco_seq.spice"

BANDS = {0: (2400e6, 2600e6), 1: (3000e6, 3250e6)}
CODES = (0, 1, 2, 3)
NOMINAL = 1
ENDS = ("lo", "hi")
VTUNE_MARGIN = 0.2

# the long run's cover point, never part of the search
MID = "mid"

# transient and measurement window
# A 4 ps step reads 0.6 MHz below a 1 ps run (code 0, VTUNE high, band 0 at
# tt), for half the time of a 2 ps step.
STOP = 20e-9
STEP = 4e-12
WINDOW_START = 12e-9
MIN_SWING = 0.2

# Offset pass: the swing is full within 4 ns, so 8 whole cycles from 4 ns give the gates'
# mean while oscillating. Its step is twice the search's to keep its cost near a fifth.
OFFSET_STOP = 9e-9
OFFSET_STEP = 8e-12
OFFSET_FROM = 4e-9
OFFSET_CYCLES = 8

# storage nodes of a kit dfrtp flop holding Q = 1, with the clock (REFCLK) low
FLOP_SET = (("a_543_47#", "0"), ("a_761_289#", "{vddd}"), ("a_1108_47#", "{vddd}"),
            ("a_1283_21#", "0"))
DONE_NETS = ("ready_q", "fc_done")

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
    if end == MID:
        return vdd / 2
    return VTUNE_MARGIN if end == "lo" else vdd - VTUNE_MARGIN


def flop_driving(netlist, net):
    """Instance name of the sequencer's dfrtp flop whose Q is net."""
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) == 10 and fields[9].startswith("sky130_fd_sc_hd__dfrtp_") and fields[8] == net:
            found.append(fields[0].lower())
    if len(found) != 1:
        raise BenchError(f"{len(found)} dfrtp flops drive {net} in the sequencer netlist, need 1")
    return found[0]


def done_state_ic(flops):
    """.ic lines that start the given flops of xdut.xseq with Q = 1."""
    lines = []
    for flop in flops:
        nodes = " ".join(f"v(xdut.xseq.{flop}.{node})={level}" for node, level in FLOP_SET)
        lines.append(f".ic {nodes}")
    return lines


def deck_text(code, end, vdd, header, netlist, data_file, flops,
              top=ROOT / TOP, harness=ROOT / HARNESS, load=ROOT / LOAD, vtune=None):
    """The deck of one run. A vtune in volts (the tuning curves) replaces end's, which is then a label."""
    if code not in CODES or (vtune is None and end not in ENDS + (MID,)):
        raise ValueError(f"no run for code {code!r}, end {end!r}")
    if len(flops) != len(DONE_NETS):
        raise ValueError(f"need the flops of {', '.join(DONE_NETS)}")
    if vtune is None:
        vtune = vtune_for(end, vdd)
    trim1 = "{vddd}" if code & 2 else "0"
    trim0 = "{vddd}" if code & 1 else "0"
    gates = ("xdut.xcore.xbank_gp", "xdut.xcore.xbank_gn")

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
        "* 1 mV differential kick, sequencer done (READY high, FC and HOLD low)",
        ".ic v(xdut.tankp)={vdd+0.5m} v(xdut.tankn)={vdd-0.5m}",
        *done_state_ic(flops),
        ".param gp_start=0",
        ".param gn_start=0",
        f".ic v({gates[0]})={{gp_start}} v({gates[1]})={{gn_start}}",
        f".save v(xdut.tankp) v(xdut.tankn) v({gates[0]}) v({gates[1]}) v(xdut.xcore.xbank_vb)",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* gates at the operating point",
        "op",
        f"let gp_on = v({gates[0]})",
        f"let gn_on = v({gates[1]})",
        "alterparam gp_start=$&gp_on",
        "alterparam gn_start=$&gn_on",
        "reset",
        "",
        "* offset pass",
        f"tran {OFFSET_STEP:g} {OFFSET_STOP:g} 0 {OFFSET_STEP:g}",
        "let vdiff = v(xdut.tankp) - v(xdut.tankn)",
        f"meas tran offset_from when vdiff=0 rise=1 td={OFFSET_FROM:g}",
        f"meas tran offset_to when vdiff=0 rise={OFFSET_CYCLES + 1} td={OFFSET_FROM:g}",
        f"meas tran gp_osc avg v({gates[0]}) from=$&offset_from to=$&offset_to",
        f"meas tran gn_osc avg v({gates[1]}) from=$&offset_from to=$&offset_to",
        "let vb_bias = v(xdut.xcore.xbank_vb)[0]",
        f"let gp_settled = v({gates[0]})[0] + vb_bias - gp_osc",
        f"let gn_settled = v({gates[1]})[0] + vb_bias - gn_osc",
        "alterparam gp_start=$&gp_settled",
        "alterparam gn_start=$&gn_settled",
        "reset",
        "",
        "* frequency run, the gates' mean on VB",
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


def sequencer_flops(sequencer):
    if not sequencer.is_file():
        raise BenchError(f"{sequencer}: no such file")
    text = sequencer.read_text()
    return [flop_driving(text, net) for net in DONE_NETS]


def run_point(workdir, code, end, vdd, header, netlist, flops, top, harness, load):
    name = run_name(code, end)
    deck = workdir / f"cover_{name}.sp"
    data_file = workdir / f"cover_{name}.txt"
    data_file.unlink(missing_ok=True)
    deck.write_text(deck_text(code, end, vdd, header, netlist, data_file.name, flops,
                              top, harness, load))
    run_ngspice(deck, workdir)
    return measure_run(data_file)


def prepare(workdir, header, netlist, top, harness, load, sequencer):
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist, top, harness, load):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return sequencer_flops(sequencer)


def search(workdir, band, vdd, header, netlist, top, harness, load, sequencer):
    """Measure the codes from the nominal one towards the best margin.

    Each trim unit lowers both ends of a code's range, so a code's margin
    rises and then falls with the code, and the search stops at the first
    code that does not improve on its neighbour.
    """
    flops = prepare(workdir, header, netlist, top, harness, load, sequencer)
    low, high = BANDS[band]
    freqs = {}

    def margin(code):
        freqs[code] = tuple(run_point(workdir, code, end, vdd, header, netlist, flops,
                                      top, harness, load) for end in ENDS)
        return band_margin({code: freqs[code]}, low, high)[0][code]

    code = NOMINAL
    best_margin = margin(code)
    # the low band edge limits: go to lower frequencies (more trim units)
    step = 1 if low - min(freqs[code]) < max(freqs[code]) - high else -1
    while code + step in CODES:
        next_margin = margin(code + step)
        if next_margin <= best_margin:
            break
        code, best_margin = code + step, next_margin

    margins, best = band_margin(freqs, low, high)
    return freqs, margins, best


def point_code(text):
    """Trim code of SIGNOFF_COVER_POINT, which signoff may write as 1 or 1.0."""
    value = float(text)
    if not value.is_integer() or int(value) not in CODES:
        raise BenchError(f"SIGNOFF_COVER_POINT must be a trim code, not {text}")
    return int(value)


def bench_parser(description):
    """Options shared by the command benches that simulate the whole VCO."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--top", type=Path, default=ROOT / TOP)
    parser.add_argument("--harness", type=Path, default=ROOT / HARNESS)
    parser.add_argument("--load", type=Path, default=ROOT / LOAD)
    parser.add_argument("--sequencer", type=Path, default=ROOT / SEQUENCER)
    return parser


def main(argv=None):
    options = bench_parser(__doc__).parse_args(argv)

    try:
        band = float(setting("SIGNOFF_BAND"))
        if band not in BANDS:
            raise BenchError(f"SIGNOFF_BAND must be 0 or 1, not {band:g}")
        band = int(band)
        vdd = float(setting("SIGNOFF_VDD"))
        files = (Path(setting("SIGNOFF_HEADER")).resolve(),
                 Path(setting("SIGNOFF_NETLIST")).resolve(), options.top.resolve(),
                 options.harness.resolve(), options.load.resolve())
        workdir = Path(setting("SIGNOFF_DIR")).resolve()

        # the long run's single point at mid tuning (make longrun)
        point = os.environ.get("SIGNOFF_COVER_POINT")
        if point is not None:
            code = point_code(point)
            flops = prepare(workdir, *files, options.sequencer.resolve())
            value = run_point(workdir, code, MID, vdd, files[0], files[1], flops, *files[2:])
            print(f"f_{run_name(code, MID)}_mhz = {value / 1e6:.3f}")
            return 0

        freqs, margins, best = search(workdir, band, vdd, *files, options.sequencer.resolve())
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"cover: {error}", file=sys.stderr)
        return 1

    for code in sorted(freqs):
        for end, value in zip(ENDS, freqs[code]):
            print(f"f_{run_name(code, end)}_mhz = {value / 1e6:.2f}")
    print(f"best_code = {best}")
    print(f"margin_mhz = {margins[best] / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
