"""Layout of core_bank, the tank's switched MIM units."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import SD, drop, kit_cell, label, mim, mos, rect, res_hpo, via  # noqa: E402

GAP = 1.0                # switch halves' centre gap
LEVEL = 5.1              # switch level pitch
RES = {12.0: [7.5] * 4, 26.7: [3.75] * 4}   # bias resistor segments by cap side, 30 um (trim) and 15 um (band)
RES_X = 4.4              # folded resistor width
BUS = 0.4                # met3 control bus width
ROW_Y = 3.0              # driver row, above the pins
BAR = (18.5, 22.5)       # tank straps, x from centre

# base y, cap side, levels, fingers per half row, gate, bias, pull-down side
# XMT1B's pull-down is placed on its P plate to let the extraction tell the
# two trim 1 units apart.
UNITS = [
    (8.0, 12.0, 1, 9, "TRIM1G", "VIDLE", -1),     # XMT1B, 2 x 9 fingers
    (22.0, 12.0, 1, 9, "TRIM1G", "VIDLE", 1),     # XMT1A
    (36.0, 12.0, 1, 9, "TRIM0G", "VIDLE", 1),     # XMT0
    (50.0, 26.7, 4, 15, "BANDB", "VIDLE", 1),     # XMBS, 4 levels of 2 x 15
]
PULL_X = 2.7            # pull-down inner edge
LANDING = 15.4          # strap past the band unit, for the tank's via4

# switch drivers on SVDD
# The row is flipped so that VGND faces the switches and their VSS spine.
ROW = ["tap", "XIB1", "tap", "XIT0A", "XIT0B", "tap", "XIT1A", "XIT1B", "tap"]
ROW_X = -3.91
INVERTERS = {"XIB1": ("BAND", "BANDB"), "XIT0A": ("TRIM0", "TRIM0N"), "XIT0B": ("TRIM0N", "TRIM0G"),
             "XIT1A": ("TRIM1", "TRIM1N"), "XIT1B": ("TRIM1N", "TRIM1G")}
INPUTS = ("BAND", "TRIM0", "TRIM1")
# bottom pin x and width
PINS = {"SVDD": (-7.0, 2.0), "BAND": (-3.68, 1.4), "TRIM0": (-1.84, 1.0), "VIDLE": (-0.6, 0.8),
        "TRIM1": (1.38, 1.0), "VSS": (6.0, 2.0)}


def unit(cell, yb, cap, levels, fingers, gate, bias, pull, bus):
    """One switched unit, mirror-symmetric about x = 0 except for its
    pull-down. Returns the top y of its gate and bias routes and the y of
    its highest body strip."""
    half = fingers * 0.15 + (fingers + 1) * SD
    xs = GAP / 2 + half
    ys = yb + 2.6

    # switch levels
    # Each half has an odd finger count so that every P stripe mirrors onto
    # an N stripe. Odd levels swap which plate takes the lower met2 line.
    top = {}
    for k in range(levels):
        y0 = ys + k * LEVEL
        first, second = ("P", "N") if k % 2 == 0 else ("N", "P")
        sds = [first, second] * ((fingers + 1) // 2)
        lines, _, tap = mos(cell, -xs, y0, "n", 2.0, 0.15, [gate] * fingers, sds)
        mos(cell, GAP / 2, y0, "n", 2.0, 0.15, [gate] * fingers, sds)
        for a, b in lines.values():
            rect(cell, "met2", -GAP / 2, a, GAP / 2, b)
        rect(cell, "met1", -GAP / 2, tap - 0.145, GAP / 2, tap + 0.145)

        # P left, N right
        for net, side in (("P", -1), ("N", 1)):
            a, b = lines[net]
            rect(cell, "met2", side * xs, a, side * (xs + 0.7), b)
            via(cell, "met2", "met3", side * (xs + 0.2), a - 0.04, side * (xs + 0.7), b + 0.04)
            top[net] = b

        a, b = lines[gate]
        via(cell, "met2", "met3", bus[gate] - BUS / 2, a - 0.04, bus[gate] + BUS / 2, b + 0.04)
    plate_top = max(top.values()) + 0.3

    # bias resistors
    for side in (-1, 1):
        x0 = -(xs + 1.0 + RES_X) if side < 0 else xs + 1.0
        first, last, _ = res_hpo(cell, x0, yb, 0.35, RES[cap])
        outer, inner = (first, last) if side < 0 else (last, first)
        via(cell, "met1", "met3", outer[0] - 0.2, outer[1] - 0.5, outer[0] + 0.2, outer[1] + 0.5)
        via(cell, "met1", "met2", inner[0] - 0.2, inner[1] - 0.2, inner[0] + 0.2, inner[1] + 0.2)
    ry = yb + 1.08
    rect(cell, "met2", -(xs + 1.375), ry - 0.2, xs + 1.375, ry + 0.2)
    via(cell, "met2", "met3", bus[bias] - BUS / 2, ry - 0.2, bus[bias] + BUS / 2, ry + 0.2)

    # plate pull-down
    yp = ys + levels * LEVEL
    width = 0.15 + 2 * SD
    x0 = PULL_X if pull > 0 else -PULL_X - width
    sds = ["VSS", "X"] if pull > 0 else ["X", "VSS"]
    pl, (px0, px1), ptap = mos(cell, x0, yp, "n", 1.0, 0.15, [gate], sds)
    cx = px0 + 0.165 if pull > 0 else px1 - 0.165
    rect(cell, "met1", cx - 0.13, yp - 0.4, cx + 0.13, yp + 0.1)
    rect(cell, "met1", -0.2, ptap - 0.145, x0 if pull > 0 else px1, ptap + 0.145)
    a, b = pl["X"]
    rect(cell, "met2", px1 if pull > 0 else px0, a, pull * (xs + 0.8), b)
    via(cell, "met2", "met3", pull * (xs + 0.4), a - 0.04, pull * (xs + 0.8), b + 0.04)
    plate_end = b + 0.04
    a, b = pl[gate]
    rect(cell, "met2", bus[gate], a, px0 if pull > 0 else px1, b)
    via(cell, "met2", "met3", bus[gate] - BUS / 2, a - 0.04, bus[gate] + BUS / 2, b + 0.04)

    # capacitors and plate sheets
    xc = xs + 6.9
    for side in (-1, 1):
        mim(cell, -(xc + cap) if side < 0 else xc, yb, cap, cap)
        rect(cell, "met3", side * xc, yb + 0.3, side * (xs + 0.2), plate_top)
    rect(cell, "met3", pull * (xs + 0.2), yb + 0.3, pull * (xs + 0.9), plate_end)
    return {gate: b + 0.04, bias: ry + 0.2}, ptap


def kit_row(lib, cell):
    """Driver inverters and taps. Returns the bus x and start y of each net."""
    tap, _, (tap_w, _) = kit_cell(lib, "sky130_fd_sc_hd__tapvpwrvgnd_1")
    inv, _, (inv_w, _) = kit_cell(lib, "sky130_fd_sc_hd__inv_1")
    x = ROW_X
    in_y, out_y = ROW_Y + 2.72 - 1.195, ROW_Y + 0.7   # A pin and upper Y pin, flipped
    points, outputs = {}, {}
    for name in ROW:
        ref = tap if name == "tap" else inv
        cell.add(gdstk.Reference(ref, (x, ROW_Y + 2.72), x_reflection=True))
        if name != "tap":
            in_net, out_net = INVERTERS[name]
            drop(cell, x + 0.485, in_y, "li", "met1")
            rect(cell, "met1", x - 0.23, in_y - 0.16, x + 0.485, in_y + 0.16)
            drop(cell, x + 0.885, out_y, "li", "met1")
            points[in_net] = (x - 0.23, in_y)
            outputs[out_net] = (x + 0.885, out_y)
        x += tap_w if name == "tap" else inv_w
    row_end = x

    # TRIM0N and TRIM1N links
    for net in [n for n in outputs if n in points]:
        (lx, ly), (ax, ay) = outputs.pop(net), points.pop(net)
        rect(cell, "met1", lx - 0.15, ly - 0.15, ax + 0.15, ly + 0.15)
        rect(cell, "met1", ax - 0.15, ly - 0.15, ax + 0.15, ay)
    points.update(outputs)
    for net, (px, py) in points.items():
        via(cell, "met1", "met3", px - BUS / 2, py - 0.2, px + BUS / 2, py + 0.2)

    # VPWR left, VGND right
    vx, sx = PINS["SVDD"][0], PINS["VSS"][0]
    rect(cell, "met1", vx - 0.6, ROW_Y - 0.24, ROW_X, ROW_Y + 0.24)
    via(cell, "met1", "met3", vx - 0.5, ROW_Y - 0.24, vx + 0.5, ROW_Y + 0.24)
    rect(cell, "met3", vx - 0.5, 2.0, vx + 0.5, ROW_Y)
    rect(cell, "met1", row_end, ROW_Y + 2.48, sx + 0.6, ROW_Y + 2.96)
    via(cell, "met1", "met3", sx - 0.5, ROW_Y + 2.48, sx + 0.5, ROW_Y + 2.96)
    rect(cell, "met3", sx - 0.5, 2.0, sx + 0.5, ROW_Y + 2.72)

    # input pins and VIDLE
    for net in INPUTS:
        px, py = points[net]
        rect(cell, "met3", px - BUS / 2, 2.0, px + BUS / 2, py)
    points["VIDLE"] = (PINS["VIDLE"][0], 0.0)
    return points


def draw(lib):
    cell = lib.new_cell("core_bank")
    ports = {}

    points = kit_row(lib, cell)
    bus = {net: x for net, (x, _) in points.items()}

    tops = {}
    for yb, cap, levels, fingers, gate, bias, pull in UNITS:
        ends, body = unit(cell, yb, cap, levels, fingers, gate, bias, pull, bus)
        tops.update(ends)
    for net, y1 in tops.items():
        x, y0 = points[net]
        rect(cell, "met3", x - BUS / 2, y0, x + BUS / 2, y1)

    # VSS spine, centre gap
    rect(cell, "met1", -0.2, ROW_Y + 2.5, 0.2, body + 0.145)

    # tank straps
    # The straps run on past the band unit so that the tank's met5 can land
    # on them clear of the MIM contacts.
    top = UNITS[-1][0] + UNITS[-1][1] + LANDING
    for net, side in (("TANKP", -1), ("TANKN", 1)):
        rect(cell, "met4", side * BAR[0], UNITS[0][0] + 1.0, side * BAR[1], top)
        x0, x1 = sorted((side * BAR[0], side * BAR[1]))
        ports[net] = ("met4", x0, top - 3.0, x1, top)

    for net, (x, width) in PINS.items():
        ports[net] = ("met3", x - width / 2, 0.0, x + width / 2, 2.0)
    for net, (layer, x0, y0, x1, y1) in ports.items():
        rect(cell, layer, x0, y0, x1, y1)
        label(cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
    return cell, ports


if __name__ == "__main__":
    lib = gdstk.Library()
    draw(lib)
    os.makedirs("build/bank", exist_ok=True)
    lib.write_gds("build/bank/core_bank.gds")
