"""SKY130 devices and wires for the VCO core's layout, in um on the 5 nm grid."""
import math

import gdstk

# GDS layer and datatype
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
# port label layers
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
         "met4": (71, 5), "met5": (72, 5)}
# size, space, enclosure below and above
CUT = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_OF = {("li", "met1"): "mcon", ("met1", "met2"): "via",
          ("met2", "met3"): "via2", ("met3", "met4"): "via3",
          ("met4", "met5"): "via4"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3,
         "met5": 1.6}


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0],
                             datatype=L[layer][1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (g(x), g(y)), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


def cuts(cell, cut, x0, y0, x1, y1, pitch=None):
    """Fill the box with cuts, keeping the enclosure of both metals inside it."""
    size, space, enc_lo, enc_hi = CUT[cut]
    enc = max(enc_lo, enc_hi)
    pitch = pitch or size + space
    nx = max(1, int((x1 - x0 - 2 * enc - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * enc - size) / pitch + 1e-6) + 1)
    sx = g((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = g((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, sx + i * pitch, sy + j * pitch,
                 sx + i * pitch + size, sy + j * pitch + size)


def via(cell, lo, hi, x0, y0, x1, y1):
    """Via stack from lo to hi, every metal drawn over the whole box."""
    i, j = STACK.index(lo), STACK.index(hi)
    for a, b in zip(STACK[i:j], STACK[i + 1:j + 1]):
        rect(cell, a, x0, y0, x1, y1)
        rect(cell, b, x0, y0, x1, y1)
        cuts(cell, CUT_OF[(a, b)], x0, y0, x1, y1)


def hline(cell, layer, x0, x1, y, h):
    rect(cell, layer, x0, y - h / 2, x1, y + h / 2)


def vline(cell, layer, x, y0, y1, w):
    rect(cell, layer, x - w / 2, y0, x + w / 2, y1)


SD = 0.33      # source/drain stripe, licon 0.17 with 0.08 to each gate
LINE = 0.32    # met2 line, via 0.15 with 0.085 enclosure each side
LSP = 0.2      # met2 line spacing


def tap(cell, x0, x1, y0, pch):
    """Body tap strip on met1 below a row whose diffusion starts at y0, an
    n-tap if pch. The caller draws the nwell."""
    ty1 = y0 - 0.3
    ty0 = ty1 - 0.41
    rect(cell, "tap", x0, ty0, x1, ty1)
    rect(cell, "nsdm" if pch else "psdm", x0 - 0.125, ty0 - 0.125, x1 + 0.125, ty1 + 0.125)
    cuts(cell, "licon", x0, ty0, x1, ty1)
    rect(cell, "li", x0, ty0 + 0.12, x1, ty1 - 0.12)
    rect(cell, "met1", x0, ty0 + 0.06, x1, ty1 - 0.06)
    cuts(cell, "mcon", x0, ty0 + 0.06, x1, ty1 - 0.06)


def mos(cell, x0, y0, kind, w, l, gates, sds, body=True):
    """One row of fingers of kind n, nlvt, p or plvt, each w wide and l long.

    gates[i] is the net of finger i and sds[j] the net of stripe j, so sds
    has one entry more than gates. The stripes meet their nets on met2 lines
    across the diffusion. The gates are joined in runs by poly bars and meet
    their nets on met2 lines above the bars. A body tap strip runs below.
    Returns the met2 lines as {net: (y0, y1)}, the x extent and the body
    strip's y centre. A net on both a gate and a stripe gets a met3 jumper
    past the row's right end and is returned with its stripe line.
    """
    nf = len(gates)
    assert len(sds) == nf + 1
    pitch = SD + l
    x1 = x0 + nf * l + (nf + 1) * SD
    y1 = y0 + w
    pch = kind.startswith("p")
    rect(cell, "diff", x0, y0, x1, y1)
    rect(cell, "psdm" if pch else "nsdm", x0 - 0.125, y0 - 0.125,
         x1 + 0.125, y1 + 0.125)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # source/drain net lines
    nets = list(dict.fromkeys(sds))
    span = w - 0.08
    assert len(nets) * LINE + (len(nets) - 1) * 0.14 <= span + 1e-9, \
        f"{w} um fingers are too narrow for {len(nets)} nets"
    gap = (span - len(nets) * LINE) / max(1, len(nets) - 1) if len(nets) > 1 else 0
    lines = {}
    for k, net in enumerate(nets):
        ly = g(y0 + 0.04 + k * (LINE + gap)) if len(nets) > 1 else g(y0 + w / 2 - LINE / 2)
        lines[net] = (ly, ly + LINE)
        rect(cell, "met2", x0, ly, x1, ly + LINE)

    # source/drain stripes
    nlic = max(1, int((w - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
    for j, net in enumerate(sds):
        cx = x0 + SD / 2 + j * pitch
        ly = g(y0 + w / 2 - ((nlic - 1) * 0.34 + 0.17) / 2)
        for i in range(nlic):
            rect(cell, "licon", cx - 0.085, ly + i * 0.34, cx + 0.085, ly + i * 0.34 + 0.17)
        top = ly + (nlic - 1) * 0.34 + 0.17
        rect(cell, "li", cx - 0.085, min(ly - 0.08, y0 + 0.04), cx + 0.085, max(top + 0.08, y1 - 0.04))
        rect(cell, "met1", cx - 0.13, y0 + 0.04, cx + 0.13, y1 - 0.04)
        cuts(cell, "mcon", cx - 0.13, y0 + 0.04, cx + 0.13, y1 - 0.04)
        a, b = lines[net]
        rect(cell, "via", cx - 0.075, (a + b) / 2 - 0.075, cx + 0.075, (a + b) / 2 + 0.075)

    # gate fingers and bars
    by0 = y1 + 0.2
    by1 = by0 + 0.33
    for i in range(nf):
        px = x0 + SD + i * pitch
        rect(cell, "poly", px, y0 - 0.13, px + l, by0)
    gnets = list(dict.fromkeys(gates))
    glines = {}
    for k, net in enumerate(gnets):
        ly = g(by1 + 0.35 + k * (LINE + LSP))
        glines[net] = (ly, ly + LINE)
        rect(cell, "met2", x0, ly, x1, ly + LINE)
    rect(cell, "npc", x0 - 0.1, by0 - 0.1, x1 + 0.1, by1 + 0.1)
    i = 0
    while i < nf:
        j = i
        while j + 1 < nf and gates[j + 1] == gates[i]:
            j += 1
        bx0 = x0 + SD + i * pitch
        bx1 = x0 + SD + j * pitch + l
        if bx1 - bx0 < 0.33:
            c = (bx0 + bx1) / 2
            bx0, bx1 = c - 0.165, c + 0.165
        rect(cell, "poly", bx0, by0, bx1, by1)
        cy = (by0 + by1) / 2
        cuts(cell, "licon", bx0, cy - 0.165, bx1, cy + 0.165)
        rect(cell, "li", bx0, cy - 0.085, bx1, cy + 0.085)
        rect(cell, "met1", bx0, cy - 0.145, bx1, cy + 0.145)
        cuts(cell, "mcon", bx0, cy - 0.145, bx1, cy + 0.145)
        a, b = glines[gates[i]]
        cx = (bx0 + bx1) / 2
        rect(cell, "met1", cx - 0.13, cy, cx + 0.13, b)
        rect(cell, "via", cx - 0.075, (a + b) / 2 - 0.075, cx + 0.075, (a + b) / 2 + 0.075)
        i = j + 1
    # jumpers for diodes and dummies
    for k, net in enumerate(n for n in gnets if n in lines):
        jx = x1 + 0.6 + k * 0.8
        for a, b in (lines[net], glines[net]):
            rect(cell, "met2", x1 - 0.1, a, jx + 0.19, b)
            rect(cell, "via2", jx - 0.1, (a + b) / 2 - 0.1, jx + 0.1, (a + b) / 2 + 0.1)
        rect(cell, "met3", jx - 0.19, (lines[net][0] + lines[net][1]) / 2 - 0.19,
             jx + 0.19, (glines[net][0] + glines[net][1]) / 2 + 0.19)
    for net, line in glines.items():
        lines.setdefault(net, line)

    # body tap and nwell
    ty1 = y0 - 0.3
    ty0 = ty1 - 0.41
    if body:
        tap(cell, x0, x1, y0, pch)
    if pch:
        rect(cell, "nwell", x0 - 0.18 - 0.02, ty0 - 0.18 - 0.02, x1 + 0.2, by1 + 0.1)
    return lines, (x0, x1), (ty0 + ty1) / 2


def res_hpo(cell, x0, y0, w, lengths, gap=1.0):
    """res_high_po of width w as straight segments in series, side by side
    from x0, each ending in a 2 um licon slot. Returns the centres of the two
    end terminals (met1) and the x extent.
    """
    slot = 2.0
    head = slot + 0.08
    pitch = w + gap
    ends = []
    for k, length in enumerate(lengths):
        x = x0 + k * pitch
        ya, yb = y0, y0 + 2 * head + length
        rect(cell, "poly", x, ya, x + w, yb)
        rect(cell, "polyres", x, ya + head, x + w, yb - head)
        for hy in (ya + 0.08, yb - head):
            rect(cell, "licon", x + w / 2 - 0.095, hy, x + w / 2 + 0.095, hy + slot)
            rect(cell, "li", x, hy - 0.08, x + w, hy + slot + 0.08)
            rect(cell, "met1", x + w / 2 - 0.125, hy - 0.05, x + w / 2 + 0.125, hy + slot + 0.05)
            cuts(cell, "mcon", x + w / 2 - 0.125, hy - 0.05, x + w / 2 + 0.125, hy + slot + 0.05)
        ends.append((x + w / 2, ya + 0.08 + slot / 2, yb - head + slot / 2))
    # alternating series links
    for k in range(len(lengths) - 1):
        xa, xb = ends[k][0], ends[k + 1][0]
        y = ends[k][2] if k % 2 == 0 else ends[k][1]
        rect(cell, "met1", xa - 0.125, y - 0.5, xb + 0.125, y + 0.5)
    ymax = y0 + 2 * head + max(lengths)
    x1 = x0 + (len(lengths) - 1) * pitch + w
    rect(cell, "rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, ymax + 0.2)
    rect(cell, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, ymax + 0.11)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, ymax + 0.095)
    first = (ends[0][0], ends[0][1])
    n = len(lengths) - 1
    last = (ends[n][0], ends[n][1] if n % 2 == 1 else ends[n][2])
    return first, last, (x0, x1)


def mim(cell, x0, y0, w, l):
    """cap_mim_m3_1 with its capm w by l from (x0, y0). The met4 top plate
    is drawn 0.195 um inside the capm and the met3 bottom plate 0.2 um
    outside it."""
    rect(cell, "met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    rect(cell, "met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    cuts(cell, "via3", x0 + 0.21, y0 + 0.21, x0 + w - 0.21, y0 + l - 0.21, pitch=2.0)


PDK = None


def _kit():
    import os
    global PDK
    if PDK is None:
        root = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd")
        PDK = {"gds": gdstk.read_gds(os.path.join(root, "gds", "sky130_fd_sc_hd.gds")),
               "lef": open(os.path.join(root, "lef", "sky130_fd_sc_hd.lef")).read()}
    return PDK


def kit_cell(lib, name):
    """Kit standard cell, added to lib once. Returns the cell, its li1 pin
    boxes by pin name and its size."""
    kit = _kit()
    cell = next(c for c in kit["gds"].cells if c.name == name)
    if cell.name not in [c.name for c in lib.cells]:
        for c in [cell] + cell.dependencies(True):
            if c.name not in [d.name for d in lib.cells]:
                lib.add(c)
    lef = kit["lef"]
    body = lef[lef.index(f"MACRO {name}\n"):]
    body = body[:body.index(f"END {name}")]
    if "  OBS" in body:
        body = body[:body.index("  OBS")]
    pins = {}
    for part in body.split("  PIN ")[1:]:
        pin = part.split()[0]
        rects = []
        layer = None
        for line in part.splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            if t[:1] == ["RECT"] and layer == "li1":
                rects.append(tuple(float(v) for v in t[1:5]))
        pins[pin] = rects
    size = body.split("SIZE")[1].split(";")[0].split()
    return cell, pins, (float(size[0]), float(size[2]))


PAD = {"met1": 0.32, "met2": 0.37, "met3": 0.38, "met4": 0.38, "met5": 1.6}


def drop(cell, x, y, lo, hi):
    """Via stack at one point, with the smallest legal pad on each metal."""
    i, j = STACK.index(lo), STACK.index(hi)
    for a, b in zip(STACK[i:j], STACK[i + 1:j + 1]):
        cut = CUT_OF[(a, b)]
        size = CUT[cut][0]
        for m in (a, b):
            if m == "li":
                continue
            h = max(PAD[m], size + 2 * max(CUT[cut][2:])) / 2
            rect(cell, m, x - h, y - h, x + h, y + h)
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
