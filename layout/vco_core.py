"""Layout of vco_core, the tank column over the tail, varactor bias and switch levels."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import drop, g, label, mim, mos, rect  # noqa: E402

PAIR_ROWS = 3
PAIR_UNITS = 50          # two-finger units per row, 25 each of XM1 and XM2
VAR_ROWS = 5
VAR_FINGERS = 54         # 270 fingers per varactor in five rows
CV = 31.8                # coupling MIM side
CV_GAP = 2.0


def extend(cell, lines, net, x_from, x_to):
    """Carry a row's met2 line of one net out to x_to and drop it to met3."""
    a, b = lines[net]
    rect(cell, "met2", x_from, a, x_to + (0.19 if x_to > x_from else -0.19), b)
    rect(cell, "via2", x_to - 0.1, (a + b) / 2 - 0.1, x_to + 0.1, (a + b) / 2 + 0.1)
    rect(cell, "met3", x_to - 0.19, (a + b) / 2 - 0.19, x_to + 0.19, (a + b) / 2 + 0.19)


def body_to(cell, y, x_from, x_to):
    """Carry a row's body strip (met1) out to x_to and drop it to met3."""
    rect(cell, "met1", x_from, y - 0.145, x_to, y + 0.145)
    drop(cell, x_to, y, "met1", "met3")


def pair_row(k):
    """Gates and diffusions of one pair row, ABBA units and BAAB on odd rows."""
    a = (["TANKN"] * 2, ["TANKP", "S"])     # XM1, gate TANKN, drain TANKP
    b = (["TANKP"] * 2, ["TANKN", "S"])     # XM2
    units = ([a, b, b, a] * PAIR_UNITS)[:PAIR_UNITS]
    if k % 2:
        units = [b if u is a else a for u in units]
    gates, sds = ["S"], ["S", "S"]          # shorted end dummies
    for ug, (drain, source) in units:
        gates += ug
        sds += [drain, source]
    return gates + ["S"], sds + ["S"]


def draw_tank(cell, y0):
    """Pair rows and their met3 spines, centred on x = 0. Returns the spines
    as {name: (x, y0, y1)} and the pair's top y.
    """
    spines = {}

    # cross-coupled pair, bottom centre
    gates, sds = pair_row(0)
    width = len(gates) * 0.15 + (len(gates) + 1) * 0.33
    x0, x1 = -width / 2, width / 2
    # The spines stand 3.2 um or more off both ends of the rows to clear the
    # jumpers that mos() draws within 2.4 um of the right end.
    sp = {"TANKP": x0 - 3.2, "TANKN": x1 + 3.2, "SL": x0 - 4.4, "SR": x1 + 4.4,
          "VSSL": x0 - 5.6, "VSSR": x1 + 5.6}
    y = y0
    for k in range(PAIR_ROWS):
        gates, sds = pair_row(k)
        lines, _, body = mos(cell, x0, y, "n", 2, 0.15, gates, sds)
        extend(cell, lines, "TANKP", x0, sp["TANKP"])
        extend(cell, lines, "TANKN", x1, sp["TANKN"])
        for net, side in (("S", "SL"), ("S", "SR")):
            extend(cell, lines, net, x0 if side.endswith("L") else x1, sp[side])
        body_to(cell, body, x0, sp["VSSL"])
        body_to(cell, body, x1, sp["VSSR"])
        y += 6.0
    top = y - 6.0 + 4.4
    for name, x in sp.items():
        rect(cell, "met3", x - 0.3, y0 - 1.0, x + 0.3, top)
    spines.update({k: (x, y0 - 1.0, top) for k, x in sp.items()})
    return spines, top


def draw_varactors(cell, y0):
    """XMVP and XMVN as mirrored blocks of rows, VTUNE joined on the centre
    line. Returns the top y and the x of the blocks' outer edge."""
    width = VAR_FINGERS * 0.5 + (VAR_FINGERS + 1) * 0.33
    inner = 4.0
    y = y0
    vtune = []
    for k in range(VAR_ROWS):
        for sign, gate in ((-1, "GP"), (1, "GN")):
            x0 = -inner - width if sign < 0 else inner
            x1 = x0 + width
            lines, _, body = mos(cell, x0, y, "n", 2, 0.5, [gate] * VAR_FINGERS,
                                 ["VTUNE"] * (VAR_FINGERS + 1))
            outer, near = (x0, x1) if sign < 0 else (x1, x0)
            a, b = lines["VTUNE"]
            rect(cell, "met2", near, a, 0, b)
            if sign > 0:
                vtune.append((a, b))
            extend(cell, lines, gate, outer, outer + sign * 1.0)
            body_to(cell, body, outer, outer + sign * 2.2)
        y += 5.0
    top = y - 5.0 + 3.2
    edge = inner + width

    # gate and body spines
    for sign in (-1, 1):
        for dx in (1.0, 2.2):
            x = sign * (edge + dx)
            rect(cell, "met3", x - 0.3, y0 - 1.0, x + 0.3, top)

    # VTUNE channel
    rect(cell, "met3", -0.3, y0 - 1.0, 0.3, top)
    for k in range(VAR_ROWS):
        a, b = vtune[k]
        rect(cell, "via2", -0.1, (a + b) / 2 - 0.1, 0.1, (a + b) / 2 + 0.1)
    return top, edge


def draw_couplers(cell, y0):
    """Four coupling MIMs a side in 2 x 2 blocks over the varactors, bottom
    plates on one met3 plate (GP, GN) and top plates on one met5 plate
    (TANKP, TANKN). Returns the met5 plates by net."""
    from parts import cuts
    span = 2 * CV + CV_GAP
    blocks = {}
    for sign, top_net, bottom_net in ((-1, "TANKP", "GP"), (1, "TANKN", "GN")):
        xa = 4.0 if sign > 0 else -4.0 - span
        rect(cell, "met3", xa - 0.2, y0 - 0.2, xa + span + 0.2, y0 + span + 0.2)
        for i in range(2):
            for j in range(2):
                cx = xa + i * (CV + CV_GAP)
                cy = y0 + j * (CV + CV_GAP)
                mim(cell, cx, cy, CV, CV)
                cuts(cell, "via4", cx + 0.6, cy + 0.6, cx + CV - 0.6, cy + CV - 0.6, pitch=4.0)
        rect(cell, "met5", xa, y0, xa + span, y0 + span)
        blocks[top_net] = (xa, y0, xa + span, y0 + span)
    return blocks


def placed(ports, dx, dy, flip=False):
    """Port boxes of a placed cell, in core coordinates."""
    out = {}
    for net, (layer, x0, y0, x1, y1) in ports.items():
        if flip:
            y0, y1 = -y1, -y0
        out[net] = (layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    return out


def draw(lib):
    import bank as bank_layout
    import levels as levels_layout
    import tail as tail_layout
    import varbias as varbias_layout
    from parts import cuts

    cell = lib.new_cell("vco_core")
    ports = {}

    # tank column, bank flipped
    spines, pair_top = draw_tank(cell, 0.0)
    var_y = pair_top + 5.0
    var_top, edge = draw_varactors(cell, var_y)
    cv_y = var_top + 3.0
    blocks = draw_couplers(cell, cv_y)
    cv_top = cv_y + 2 * CV + CV_GAP
    bank, bank_ports = bank_layout.draw(lib)
    bank_top = cv_top + 4.0 + bank.bounding_box()[1][1]
    cell.add(gdstk.Reference(bank, (0, bank_top), x_reflection=True))
    bank_pins = placed(bank_ports, 0, bank_top, flip=True)

    # TANKP and TANKN on met5
    top = bank_top + 7.1
    for net, sign in (("TANKP", -1), ("TANKN", 1)):
        x = spines[net][0]
        for y in (2.5, 8.5, 14.5):
            drop(cell, x, y, "met3", "met5")
        rect(cell, "met5", x - 0.8, 1.7, x + 0.8, cv_y + 1.0)
        xa, xb = sorted((sign * bank_layout.BAR[0], sign * bank_layout.BAR[1]))
        strap_y0 = cv_top + 4.0
        rect(cell, "met5", xa, cv_top - 1.0, xb, top)
        # Via4 is placed only where no bank MIM lies under the strap, because
        # Magic keeps via4 and the MIM contact on one plane and clips one
        # against the other.
        cuts(cell, "via4", xa, strap_y0 + 0.5, xb, strap_y0 + 12.0)
        ports[net] = ("met5", xa, top - 3.0, xb, top)

    # varactor gates and VTUNE
    for sign in (-1, 1):
        x = sign * (edge + 1.0)
        rect(cell, "met3", x - 0.3, var_top - 0.5, x + 0.3, cv_y + 0.5)
    rect(cell, "met3", -0.3, var_top - 0.5, 0.3, cv_top + 2.6)

    # tail under the pair
    tail, tail_ports = tail_layout.draw(lib)
    (tx0, ty0), (tx1, ty1) = tail.bounding_box()
    tail_dx, tail_dy = -(tx0 + tx1) / 2, -9.0 - ty1
    cell.add(gdstk.Reference(tail, (tail_dx, tail_dy)))
    tail_pins = placed(tail_ports, tail_dx, tail_dy)

    # S to both pair spines
    for side in ("SL", "SR"):
        x = spines[side][0]
        rect(cell, "met3", x - 0.3, -3.0, x + 0.3, 0.0)
    sl, sr = spines["SL"][0], spines["SR"][0]
    rect(cell, "met3", sl - 0.3, -3.0, sr + 0.3, -2.2)
    _, px0, py0, px1, py1 = tail_pins["S"]
    rect(cell, "met3", max(px0, sl - 0.3), py1 - 0.5, px1, -2.2)

    # varactor bias under the tail
    vb, vb_ports = varbias_layout.draw(lib)
    (vx0, vy0), (vx1, vy1) = vb.bounding_box()
    vb_dx = -(vx0 + vx1) / 2
    vb_dy = ty0 + tail_dy - 14.0 - vy1
    cell.add(gdstk.Reference(vb, (vb_dx, vb_dy)))
    vb_pins = placed(vb_ports, vb_dx, vb_dy)
    bottom = vb_dy + vy0 - 12.6

    # switch levels, right of varbias
    lv, lv_ports = levels_layout.draw(lib)
    (lx0, ly0), (lx1, ly1) = lv.bounding_box()
    lv_dx, lv_dy = vx1 + vb_dx + 2.0 - lx0, vy0 + vb_dy - ly0
    cell.add(gdstk.Reference(lv, (lv_dx, lv_dy)))
    lv_pins = placed(lv_ports, lv_dx, lv_dy)

    # REF over on met4
    _, rx0, ry0, rx1, ry1 = vb_pins["REF"]
    _, fx0, fy0, fx1, fy1 = lv_pins["REF"]
    yr = ry1 - 1.0
    drop(cell, (rx0 + rx1) / 2, yr, "met3", "met4")
    rect(cell, "met4", (rx0 + rx1) / 2 - 0.3, yr - 0.3, fx1, yr + 0.3)
    rect(cell, "met4", fx0, fy0, fx1, yr + 0.3)

    # met5 side lines
    left = -(max(edge + 2.5, 86.0) + 4.0)
    lines = {"BAND": left, "VTUNE": left - 3.2, "VG": left - 6.4, "VGD": left - 9.6,
             "PU": left - 12.8, "VDDA": -left, "VSS": -left + 4.0, "VIDLE": -left + 7.6,
             "SVDD": -left + 10.8}
    for net, x in lines.items():
        h = 1.2 if net in ("VDDA", "VSS") else 0.8
        if net in ("VIDLE", "SVDD"):
            rect(cell, "met5", x - h, bottom, x + h, top)
            continue
        rect(cell, "met5", x - h, bottom, x + h, top)
        ports[net] = ("met5", x - h, bottom, x + h, bottom + 3.0)

    def bar(net, pin, y):
        """met3 from a pin to y, via3, a met4 bar to the net's side line, via4."""
        _, x0, y0, x1, y1 = pin
        xc = (x0 + x1) / 2
        rect(cell, "met3", xc - 0.3, min(y, y0), xc + 0.3, max(y, y1))
        drop(cell, xc, y, "met3", "met4")
        rect(cell, "met4", xc, y - 0.4, lines[net], y + 0.4)
        drop(cell, lines[net], y, "met4", "met5")

    # block pins to side lines
    ybar = ty0 + tail_dy
    for k, net in enumerate(("BAND", "SVDD", "PU", "VG", "VSS", "VIDLE")):
        bar(net, tail_pins[net], ybar - 1.2 - 1.5 * k)
    yvb = vb_dy + vy0
    for k, net in enumerate(("VGD", "PU")):
        bar(net, vb_pins[net], yvb - 1.4 - 1.6 * k)
    for k, net in enumerate(("VDDA", "VSS")):
        bar(net, vb_pins[net], yvb - 1.4 - 1.6 * k)
    for k, net in enumerate(("VG", "VDDA", "VSS", "VIDLE", "SVDD")):
        bar(net, lv_pins[net], yvb - 4.6 - 1.6 * k)
    for net in ("FC", "HOLD"):
        _, x0, y0, x1, y1 = vb_pins[net]
        rect(cell, "met3", x0, bottom, x1, y1)
        ports[net] = ("met3", x0, bottom, x1, bottom + 2.0)

    # bank pins, top edge
    for k, net in enumerate(("BAND", "SVDD", "VSS", "VIDLE")):
        bar(net, bank_pins[net], bank_top + 1.2 + 1.6 * k)
    for net in ("TRIM0", "TRIM1"):
        _, x0, y0, x1, y1 = bank_pins[net]
        rect(cell, "met3", x0, y0, x1, top)
        ports[net] = ("met3", x0, top - 2.0, x1, top)

    # VTUNE to its side line
    bar("VTUNE", ("met3", -0.3, var_top, 0.3, cv_top + 2.6), cv_top + 2.0)

    # gate lines up the sides
    for net, sign in (("GP", -1), ("GN", 1)):
        _, x0, y0, x1, y1 = vb_pins[net]
        xc = (x0 + x1) / 2
        xs = sign * (edge + 1.0)
        xr = sign * (abs(left) - 4.0)
        yj = vy1 + vb_dy + 0.9
        rect(cell, "met3", xc - 0.3, y1 - 0.5, xc + 0.3, yj + 0.3)
        rect(cell, "met3", xc, yj - 0.3, xr, yj + 0.3)
        rect(cell, "met3", xr - 0.3, yj - 0.3, xr + 0.3, 16.2)
        rect(cell, "met3", xr, 15.4, xs, 16.2)
        rect(cell, "met3", xs - 0.3, 15.4, xs + 0.3, var_y)

    # VSS body spines
    for side in ("VSSL", "VSSR"):
        x = spines[side][0]
        rect(cell, "met3", x - 0.3, pair_top - 1.0, x + 0.3, 17.8)
        drop(cell, x, 17.4, "met3", "met4")
    for sign in (-1, 1):
        x = sign * (edge + 2.2)
        rect(cell, "met3", x - 0.3, 17.0, x + 0.3, var_y)
        drop(cell, x, 17.4, "met3", "met4")
    rect(cell, "met4", -(edge + 2.2), 17.0, lines["VSS"], 17.8)
    drop(cell, lines["VSS"], 17.4, "met4", "met5")

    # S and T on met4
    edge_x = lines["PU"] - 1.5
    drop(cell, -25.0, -3.8, "met3", "met4")
    rect(cell, "met4", edge_x, -4.6, -25.0, -3.0)
    ports["S"] = ("met4", edge_x, -4.6, edge_x + 2.0, -3.0)
    _, x0, y0, x1, y1 = tail_pins["T"]
    rect(cell, "met4", x0, y1 - 1.0, x1, -6.4)
    rect(cell, "met4", edge_x, -8.0, x1, -6.4)
    ports["T"] = ("met4", edge_x, -8.0, edge_x + 2.0, -6.4)

    for net, (layer, x0, y0, x1, y1) in ports.items():
        rect(cell, layer, x0, y0, x1, y1)
        label(cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
    return cell, ports


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds"
    lib = gdstk.Library()
    draw(lib)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
