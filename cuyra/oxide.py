"""Oxide bench: largest gate-oxide voltage of every MOSFET on the tank and on S.

One deck runs trim codes 0 and 3 at both VTUNE ends, so that every band and
trim switch is seen on and off in each band. The devices are found in the
extracted core: the nets on the tank and on S, the nets one MIM away from
them (varactor gates, switch channels, C_S's switch), and every MOSFET with
a gate, drain or source on one of those. The buffer's input pair is added
from its schematic.
"""

import re
import sys
from pathlib import Path

from cuyra.cover import (ROOT, VTUNE_MARGIN, BenchError, bench_parser, done_state_ic,
                         run_ngspice, sequencer_flops, setting)

CODES = (0, 3)
ENDS = (0, 1)

# offset pass as in the cover bench, then a settled window
OFFSET_STOP = 9e-9
OFFSET_STEP = 8e-12
OFFSET_FROM = 4e-9
OFFSET_CYCLES = 8
STEP = 4e-12
WINDOW = (8e-9, 14e-9)

CORE_NETS = ("TANKP", "TANKN", "S")
CORE_PORTS = {"TANKP": "xdut.tankp", "TANKN": "xdut.tankn", "S": "xdut.s", "T": "xdut.t",
              "VG": "xdut.vg", "VGD": "xdut.vgd", "PU": "xdut.pu", "FC": "xdut.fc",
              "HOLD": "xdut.hold",
              "BAND": "band", "TRIM0": "trim0", "TRIM1": "trim1", "VTUNE": "vtune",
              "VDDA": "vdda", "VSS": "0"}
BUFFER_PORTS = {"INP": "xdut.tankp", "INN": "xdut.tankn", "OUTP": "outp", "OUTN": "outn",
                "VG": "xdut.vg", "PU": "xdut.pu", "VDDA": "vdda", "VSS": "0"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
FET = re.compile(r"sky130_fd_pr__[np]fet_")


def subckts(text):
    """Ports and instance lines of every subcircuit, continuation lines joined."""
    found, lines, name = {}, [], None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        head = line.split()
        if head[0].lower() == ".subckt":
            name, lines = head[1], []
            found[name] = ([p for p in head[2:] if "=" not in p], lines)
        elif head[0].lower() == ".ends":
            name = None
        elif name is not None:
            lines.append(line)
    return found


def devices(table, name, nets=None, prefix=""):
    """(name, drain, gate, source) of each MOSFET and (a, b) of each MIM in
    one subcircuit, flattened. Nets inside a child are named child.net."""
    ports, lines = table[name]
    nets = nets or {p: p for p in ports}
    fets, mims = [], []

    def net(n):
        return nets.get(n, f"{prefix}{n}")

    for line in lines:
        fields = [f for f in line.split() if "=" not in f]
        model = fields[-1]
        if model == MIM:
            mims.append((net(fields[1]), net(fields[2])))
        elif FET.match(model):
            fets.append((prefix + fields[0], net(fields[1]), net(fields[2]), net(fields[3])))
        elif fields[0][0] in "xX" and model in table:
            child = dict(zip(table[model][0], (net(n) for n in fields[1:-1])))
            more = devices(table, model, child, f"{prefix}{fields[0]}.")
            fets += more[0]
            mims += more[1]
    return fets, mims


def node(net, ports, prefix):
    return ports.get(net, f"{prefix}.{net}".lower().replace("/", "."))


def tank_pairs(netlist, buffer):
    """(label, gate node, channel node) for every oxide to read."""
    fets, mims = devices(subckts(netlist), "vco_core")
    nets = set(CORE_NETS)
    for a, b in mims:
        if a in CORE_NETS or b in CORE_NETS:
            nets.update((a, b))
    nets.discard("VSS")

    pairs = {}
    for name, drain, gate, source in fets:
        if not {drain, gate, source} & nets:
            continue
        for channel in (drain, source):
            if channel == gate:
                continue
            g = node(gate, CORE_PORTS, "xdut.xcore")
            c = node(channel, CORE_PORTS, "xdut.xcore")
            pairs.setdefault((g, c), f"{name} {gate}-{channel}")

    fets, _ = devices(subckts(buffer), "vco_buf")
    for name, drain, gate, source in fets:
        if gate not in ("INP", "INN"):
            continue
        for channel in (drain, source):
            g = node(gate, BUFFER_PORTS, "xdut.xbuf")
            c = node(channel, BUFFER_PORTS, "xdut.xbuf")
            pairs.setdefault((g, c), f"xbuf.{name} {gate}-{channel}")
    return [(label, g, c) for (g, c), label in pairs.items()]


def vector(n):
    return "0" if n == "0" else f"v({n})"


def deck_text(header, netlist_path, files, flops, pairs):
    gates = ("xdut.xcore.xbank_gp", "xdut.xcore.xbank_gn")
    saved = sorted({n for _, g, c in pairs for n in (g, c) if n != "0"} | set(gates) |
                   {"xdut.tankp", "xdut.tankn", "xdut.xcore.xbank_vb"})
    lines = ["oxide: every device on the tank and on S, codes 0 and 3, both VTUNE ends"]
    lines += [f'.include "{path}"' for path in (header, netlist_path, *files)]
    lines += [
        "",
        ".param code=0 vtune_end=0 gp_start=0 gn_start=0",
        "VEN en_cmd 0 {vddd}",
        "VCK refclk_cmd 0 PULSE(0 {vddd} 1.7n 0.1n 0.1n 3.1n 6.4n)",
        "VBAND band_cmd 0 {band*vddd}",
        "VTRIM1 trim1_cmd 0 {floor(code/2)*vddd}",
        "VTRIM0 trim0_cmd 0 {(code - 2*floor(code/2))*vddd}",
        f"VVTUNE vtune_cmd 0 {{vtune_end ? vdd - {VTUNE_MARGIN} : {VTUNE_MARGIN}}}",
        "",
        "* 1 mV differential kick, sequencer done (READY high, FC and HOLD low)",
        ".ic v(xdut.tankp)={vdd+0.5m} v(xdut.tankn)={vdd-0.5m}",
        *done_state_ic(flops),
        f".ic v({gates[0]})={{gp_start}} v({gates[1]})={{gn_start}}",
        "",
    ]
    for k in range(0, len(saved), 6):
        lines.append(".save " + " ".join(f"v({n})" for n in saved[k:k + 6]))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set vox_max = 0",
        "set vox_at = none",
        *(f"set pair_{k} = 0" for k in range(len(pairs))),
        f"foreach c {' '.join(map(str, CODES))}",
        f"  foreach e {' '.join(map(str, ENDS))}",
        "    alterparam code=$c",
        "    alterparam vtune_end=$e",
        "    alterparam gp_start=0",
        "    alterparam gn_start=0",
        "    reset",
        "",
        "    * gates at the operating point",
        "    op",
        f"    let gp_on = v({gates[0]})",
        f"    let gn_on = v({gates[1]})",
        "    alterparam gp_start=$&gp_on",
        "    alterparam gn_start=$&gn_on",
        "    reset",
        "",
        "    * offset pass: the gates' mean on VB while oscillating",
        f"    tran {OFFSET_STEP:g} {OFFSET_STOP:g} 0 {OFFSET_STEP:g}",
        "    let vdiff = v(xdut.tankp) - v(xdut.tankn)",
        f"    meas tran offset_from when vdiff=0 rise=1 td={OFFSET_FROM:g}",
        f"    meas tran offset_to when vdiff=0 rise={OFFSET_CYCLES + 1} td={OFFSET_FROM:g}",
        f"    meas tran gp_osc avg v({gates[0]}) from=$&offset_from to=$&offset_to",
        f"    meas tran gn_osc avg v({gates[1]}) from=$&offset_from to=$&offset_to",
        "    let vb_bias = v(xdut.xcore.xbank_vb)[0]",
        f"    let gp_settled = v({gates[0]})[0] + vb_bias - gp_osc",
        f"    let gn_settled = v({gates[1]})[0] + vb_bias - gn_osc",
        "    alterparam gp_start=$&gp_settled",
        "    alterparam gn_start=$&gn_settled",
        "    reset",
        "",
        "    * settled window only",
        f"    tran {STEP:g} {WINDOW[1]:g} {WINDOW[0]:g} {STEP:g}",
        "    set point_max = 0",
        "    set point_at = none",
    ]
    for k, (label, g, c) in enumerate(pairs):
        lines += [
            f"    let vox = vecmax(abs({vector(g)} - {vector(c)}))",
            f"    if vox > $pair_{k}",
            f"      set pair_{k} = \"$&vox\"",
            "    end",
            "    if vox > $point_max",
            "      set point_max = \"$&vox\"",
            f"      set point_at = \"{label.replace(' ', '_')}\"",
            "    end",
        ]
    lines += [
        "    echo \"code $c vtune_end $e: vox $point_max at $point_at\"",
        "    if $point_max > $vox_max",
        "      set vox_max = \"$point_max\"",
        "      set vox_at = \"code $c vtune_end $e $point_at\"",
        "    end",
        "  end",
        "end",
        *(f"echo \"pair {label.replace(' ', '_')}: $pair_{k}\"" for k, (label, _, _) in enumerate(pairs)),
        "echo \"vox_max_v = $vox_max\"",
        "echo \"worst: $vox_at\"",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--buffer", type=Path, default=ROOT / "blocks/vco_buf.spice")
    options = parser.parse_args(argv)
    try:
        header = Path(setting("SIGNOFF_HEADER")).resolve()
        netlist_path = Path(setting("SIGNOFF_NETLIST")).resolve()
        workdir = Path(setting("SIGNOFF_DIR")).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        files = [p.resolve() for p in (options.top, options.harness, options.load)]
        flops = sequencer_flops(options.sequencer.resolve())

        # the core's own netlist: the extracted one, or the schematic it stands for
        text = netlist_path.read_text()
        if ".subckt vco_core" not in text:
            raise BenchError(f"{netlist_path}: no vco_core in it")
        pairs = tank_pairs(text, options.buffer.read_text())

        deck = workdir / "oxide.sp"
        deck.write_text(deck_text(header, netlist_path, files, flops, pairs))
        log = run_ngspice(deck, workdir, timeout=1500)
    except (BenchError, OSError) as error:
        print(f"oxide: {error}", file=sys.stderr)
        return 1

    found = re.findall(r"^(code \d vtune_end \d: .*|pair .*|vox_max_v = .*|worst: .*)$", log.read_text(), re.M)
    if not any(line.startswith("vox_max_v") for line in found):
        print("oxide: no vox_max_v in the log", file=sys.stderr)
        return 1
    print(f"oxide: {len(pairs)} gate-channel pairs")
    for line in found:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
