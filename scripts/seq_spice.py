#!/usr/bin/env python3
"""Turn the Yosys netlist of vco_seq into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

TOP = "vco_seq"
TOP_PORTS = ["REFCLK", "EN", "PU", "FC", "HOLD", "READY", "VDDD", "VSS"]
SUPPLY_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"


class NetlistError(Exception):
    pass


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = os.path.abspath(os.path.join(root, KIT, relative))
    if not os.path.isfile(path):
        raise NetlistError(f"kit file not found: {path}")
    return path


def read_kit_subcircuits(path):
    """Pin order and transistor count of every .subckt in the kit's SPICE file."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": [w for w in words[2:] if "=" not in w], "transistors": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xm" and any("fet" in w for w in words[1:]):
            cells[name]["transistors"] += 1
    return cells


def read_kit_directions(path):
    """Output pins of every cell, from the kit's Verilog blackboxes."""
    with open(path) as handle:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", handle.read(), flags=re.S)

    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S):
        body = match.group(3)
        names = set()
        for declaration in re.findall(r"\boutput\b([^;]*);", body):
            names.update(re.findall(r"\w+", declaration.replace("wire", "")))
        outputs[match.group(1)] = names
    return outputs


def tokenize(text):
    """Verilog tokens, with escaped identifiers kept whole and without the backslash."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    pattern = re.compile(r"\\(\S+)|([A-Za-z_][\w$]*(?:\s*\[\s*\d+\s*\])?)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)|(\S)")
    tokens = []
    for match in pattern.finditer(text):
        escaped, word, constant, symbol = match.groups()
        if escaped is not None:
            tokens.append(("name", escaped))
        elif word is not None:
            tokens.append(("name", re.sub(r"\s+", "", word)))
        elif constant is not None:
            tokens.append(("constant", constant))
        else:
            tokens.append(("symbol", symbol))
    return tokens


def parse_netlist(path):
    """Ports, instances and assigns of the flat module TOP in a Yosys netlist."""
    with open(path) as handle:
        tokens = tokenize(handle.read())

    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise NetlistError(f"{path}: unexpected end of file")
        token = tokens[position]
        position += 1
        if expected is not None and token[1] != expected:
            raise NetlistError(f"{path}: expected '{expected}', found '{token[1]}'")
        return token

    def skip_statement():
        while take()[1] != ";":
            pass

    modules = []
    while position < len(tokens):
        if take()[1] != "module":
            continue
        name = take()[1]
        module = {"name": name, "inputs": [], "outputs": [], "instances": [], "assigns": []}
        modules.append(module)
        skip_statement()

        while True:
            kind, word = take()
            if word == "endmodule":
                break
            if word in ("input", "output"):
                declared = []
                while True:
                    kind, item = take()
                    if item == ";":
                        break
                    if item == "[":
                        raise NetlistError(f"{path}: vector port in {name}; run splitnets -ports")
                    if kind == "name" and item != "wire":
                        declared.append(item)
                module[word + "s"].extend(declared)
            elif word == "wire":
                skip_statement()
            elif word == "assign":
                left = take()
                take("=")
                right = take()
                take(";")
                if left[0] != "name":
                    raise NetlistError(f"{path}: cannot read assign to {left[1]}")
                module["assigns"].append((left[1], right))
            elif kind == "name":
                cell, instance = word, take()[1]
                take("(")
                connections = {}
                while True:
                    item = take()[1]
                    if item == ")":
                        break
                    if item == ",":
                        continue
                    if item != ".":
                        raise NetlistError(f"{path}: {instance} uses positional connections")
                    pin = take()[1]
                    take("(")
                    net = take()
                    if net[1] == ")":
                        continue
                    if net[0] == "constant":
                        raise NetlistError(f"{path}: {instance}.{pin} is tied to {net[1]}; map constants to tie cells")
                    take(")")
                    connections[pin] = net[1]
                take(";")
                module["instances"].append((cell, instance, connections))
            else:
                raise NetlistError(f"{path}: cannot read '{word}' in {name}")

    for module in modules:
        if module["name"] == TOP:
            return module
    raise NetlistError(f"{path}: no module {TOP}")


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^\w]", "_", name)


def build(verilog, output):
    kit_spice = kit_path("spice/sky130_fd_sc_hd.spice")
    cells = read_kit_subcircuits(kit_spice)
    outputs = read_kit_directions(kit_path("verilog/sky130_fd_sc_hd__blackbox.v"))
    module = parse_netlist(verilog)

    ports = module["inputs"] + module["outputs"]
    if sorted(ports) != sorted(TOP_PORTS[:-2]):
        raise NetlistError(f"{verilog}: ports {ports} do not match {TOP_PORTS[:-2]}")

    # Net aliases
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    for left, (kind, right) in module["assigns"]:
        if kind == "constant":
            raise NetlistError(f"{verilog}: {left} is tied to {right}; map constants to tie cells")
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"{verilog}: ports {a} and {b} are shorted")
        if a in ports:
            alias[b] = a
        else:
            alias[a] = b

    # Instances, in the kit's pin order
    drivers = {find(net): ["port " + net] for net in module["inputs"]}
    loads = {}
    lines = []
    transistors = 0
    for cell, instance, connections in module["instances"]:
        if cell not in cells:
            raise NetlistError(f"{verilog}: cell {cell} ({instance}) is not in {kit_spice}")
        if cell not in outputs:
            raise NetlistError(f"{verilog}: cell {cell} has no Verilog blackbox in the kit")
        pins = cells[cell]["pins"]
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{verilog}: {instance} connects {sorted(unknown)}, which {cell} does not have")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            is_output = pin in outputs[cell]
            if pin not in connections:
                if not is_output:
                    raise NetlistError(f"{verilog}: input {instance}.{pin} is unconnected")
                nodes.append(spice_name(f"open_{instance}_{pin}"))
                continue
            net = find(connections[pin])
            (drivers if is_output else loads).setdefault(net, []).append(f"{instance}.{pin}")
            nodes.append(spice_name(net))
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")
        transistors += cells[cell]["transistors"]

    # Connectivity checks
    for net, pins in drivers.items():
        if len(pins) > 1:
            raise NetlistError(f"{verilog}: net {net} has several drivers: {', '.join(pins)}")
    for net, pins in loads.items():
        if net not in drivers:
            raise NetlistError(f"{verilog}: net {net} has no driver but feeds {', '.join(pins)}")
    for port in module["outputs"]:
        if find(port) not in drivers:
            raise NetlistError(f"{verilog}: output {port} is not driven")

    with open(output, "w") as handle:
        handle.write(f"* Written by scripts/seq_spice.py from {verilog}; do not edit\n")
        handle.write(f".include {kit_spice}\n")
        handle.write(f"* {len(lines)} cells, {transistors} transistors\n")
        handle.write(f".subckt {TOP} {' '.join(TOP_PORTS)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {TOP}\n")
    return len(lines), transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="flat netlist from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args()
    try:
        count, transistors = build(args.verilog, args.output)
    except (NetlistError, OSError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1
    print(f"seq_spice: {args.output}: {count} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
