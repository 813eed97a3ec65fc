"""Join the fingers of an extracted netlist into one device a group.

Magic writes every poly finger as a transistor of its own, which makes the
extracted core about four times slower to simulate than the schematic. Fingers
with the same model, gate, bulk, length and width whose source and drain nets
are the same pair are one device drawn in parts, so they are written back as
one instance with nf fingers, their widths and junction areas summed. Other
lines, the wiring capacitors among them, are copied unchanged.

    python3 -m cuyra.fingers IN.spice OUT.spice
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def merge(text):
    out = []
    groups = {}
    for line in logical_lines(text):
        words = line.split()
        if not (words and words[0][:1] in "Xx" and len(words) > 5 and MOS.match(words[5])):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        if source < drain:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                params[a], params[b] = params.get(b, 0.0), params.get(a, 0.0)
        extra = tuple(sorted((k, v) for k, v in params.items()
                             if k not in ("w", "ad", "as", "pd", "ps", "nf")))
        key = (model, drain, gate, source, bulk, params["w"] / params.get("nf", 1), extra)
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, "w": 0.0, "ad": 0.0, "as": 0.0,
                           "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["nf"] += int(params.get("nf", 1))
        for k in ("w", "ad", "as", "pd", "ps"):
            group[k] += params.get(k, 0.0)

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, drain, gate, source, bulk, _, extra = item
        group = groups[item]
        fields = [f"w={group['w']:.6g}", f"nf={group['nf']}"]
        fields += [f"{k}={v:.6g}" for k, v in extra]
        fields += [f"{k}={group[k]:.6g}" for k in ("ad", "as", "pd", "ps")]
        text.append(" ".join([group["name"], drain, gate, source, bulk, model] + fields))
    return "\n".join(text) + "\n"


def main(argv):
    source, target = argv
    with open(source) as handle:
        merged = merge(handle.read())
    with open(target, "w") as handle:
        handle.write(merged)


if __name__ == "__main__":
    main(sys.argv[1:])
