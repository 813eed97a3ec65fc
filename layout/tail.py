"""Layout of core_tail, the tail mirror with C_big, and C_S with its band switch."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import cuts, kit_cell, label, mim, mos, rect, res_hpo, via  # noqa: E402

YB, YA = 3.0, 8.6      # transistor rows
YC = 13.0              # capacitor bottom edge
TOP, RIGHT = 48.0, 156.1

# XMS takes these 15 of the 50 two-finger mirror units and XMB the rest. Both
# counts are odd, so unit 24 has no partner and the centroids are 0.08 um apart.
S_UNITS = {0, 4, 7, 11, 14, 18, 21, 24} | {49 - k for k in (0, 4, 7, 11, 14, 18, 21)}


def strap(cell, x0, x1, y0, y1):
    """met2 and met3 over a source/drain line, joined by via2."""
    via(cell, "met2", "met3", x0, y0, x1, y1)


def tie(cell, x0, x1, y0):
    """via1 along the body strip of the row at y0, under a met2 line."""
    cuts(cell, "via", x0, y0 - 0.65, x1, y0 - 0.36)
    rect(cell, "met2", x0, y0 - 0.665, x1, y0 - 0.345)


def pin(cell, ports, name, x0, y0, x1, y1):
    rect(cell, "met3", x0, y0, x1, y1)
    label(cell, "met3", name, (x0 + x1) / 2, (y0 + y1) / 2)
    ports[name] = ("met3", x0, y0, x1, y1)


def gate_pin(cell, ports, name, x, line, x_to):
    """Bottom-edge pin at x, up on met1 to a row's gate line, along it on met2."""
    g0, g1 = line
    via(cell, "met1", "met3", x, 0.0, x + 2.0, 2.5)
    pin(cell, ports, name, x, 0.0, x + 2.0, 2.5)
    rect(cell, "met1", x + 0.8, 2.5, x + 1.2, g1)
    via(cell, "met1", "met2", x + 0.8, g0, x + 1.2, g1)
    rect(cell, "met2", x + 0.8, g0, x_to, g1)


def draw(lib):
    cell = gdstk.Cell("core_tail")
    lib.add(cell)
    ports = {}

    # C_S and C_big
    for x, y, size in ((5.3, 0.0, 24.6), (34.4, 14.6, 16.4), (63.9, 0.0, 30.0),
                       (94.9, 0.0, 30.0), (125.9, 0.0, 30.0)):
        mim(cell, x, YC + y, size, size)
    rect(cell, "met3", 31.7, YC - 0.2, RIGHT, YC + 30.2)
    rect(cell, "met4", 28.0, YC + 15.0, 35.5, YC + 24.2)
    rect(cell, "met4", 64.095, YC + 0.195, 155.705, YC + 29.805)

    # S and T pins
    rect(cell, "met4", 46.0, YC + 30.0, 58.0, TOP)
    via(cell, "met3", "met4", 46.0, 45.4, 58.0, TOP)
    pin(cell, ports, "S", 46.0, 45.4, 58.0, TOP)
    rect(cell, "met4", 66.0, YC + 29.0, 78.0, TOP)
    via(cell, "met3", "met4", 66.0, 45.4, 78.0, TOP)
    pin(cell, ports, "T", 66.0, 45.4, 78.0, TOP)

    # XMSB under C_S, 2 x 60 fingers
    for y in (YB, YA):
        lines, (x0, x1), _ = mos(cell, 0.5, y, "n", 2.0, 0.15, ["SBANDB"] * 60,
                                 ["VSS", "SX"] * 30 + ["VSS"])
        tie(cell, x0, x1, y)
        strap(cell, x0, x1, y - 0.665, y + 0.8)
        strap(cell, x0, x1, y + 1.2, y + 2.0)
        g0, g1 = lines["SBANDB"]
        rect(cell, "met2", x1, g0, 45.4, g1)
        via(cell, "met1", "met2", 45.0, g0, 45.4, g1)
    rect(cell, "met3", x1, YA - 0.665, 33.3, YA + 0.8)
    rect(cell, "met3", 0.3, YA + 1.2, 30.1, YC)
    for x in (1.0, 7.0, 13.0, 19.0, 25.0):
        via(cell, "met3", "met4", x, YB + 1.2, x + 2.0, YB + 2.0)
        via(cell, "met3", "met4", x, YA + 1.2, x + 2.0, YA + 2.0)
        rect(cell, "met4", x, YB + 1.2, x + 2.0, YA + 2.0)

    # left VSS plane and column
    rect(cell, "met3", 0.0, 0.0, 33.3, YB + 0.8)
    rect(cell, "met3", 31.3, 0.0, 33.3, YC)

    # XRSB from SX to VIDLE
    sx_end, idle_end, _ = res_hpo(cell, 35.0, YB, 0.35, [7.5] * 4)
    rect(cell, "met2", x1, YB + 1.4, sx_end[0] + 0.16, YB + 1.8)
    via(cell, "met1", "met2", sx_end[0] - 0.16, YB + 1.4, sx_end[0] + 0.16, YB + 1.8)
    via(cell, "met1", "met3", idle_end[0] - 0.22, YB + 0.15, idle_end[0] + 0.22, YB + 0.65)
    rect(cell, "met3", 34.6, YB + 0.15, idle_end[0] + 0.22, YB + 0.65)
    rect(cell, "met3", 34.6, 0.0, 35.4, YB + 0.65)
    pin(cell, ports, "VIDLE", 34.2, 0.0, 35.8, 2.5)

    # XISB1 between tap cells
    xi, yi = 41.0, 0.5
    tap, _, (tap_w, _) = kit_cell(lib, "sky130_fd_sc_hd__tapvpwrvgnd_1")
    inv, inv_pins, (inv_w, _) = kit_cell(lib, "sky130_fd_sc_hd__inv_1")
    for x, c in ((xi, tap), (xi + tap_w, inv), (xi + tap_w + inv_w, tap)):
        cell.add(gdstk.Reference(c, (x, yi)))
    ax0, ay0, ax1, ay1 = inv_pins["A"][0]
    ax0, ax1, ay0, ay1 = ax0 + xi + tap_w, ax1 + xi + tap_w, ay0 + yi, ay1 + yi
    cuts(cell, "mcon", ax0, ay0, ax1, ay1)
    rect(cell, "met1", ax0 - 0.48, ay0 - 0.045, ax1, ay1 + 0.055)
    via(cell, "met1", "met2", ax0 - 0.48, ay0 - 0.045, ax0 - 0.16, ay1 + 0.055)
    yx0, _, yx1, _ = inv_pins["Y"][0]
    yx0, yx1 = yx0 + xi + tap_w, yx1 + xi + tap_w
    cuts(cell, "mcon", yx0, yi + 1.7, yx1, yi + 2.05)
    rect(cell, "met1", yx0, yi + 1.6, yx1, yi + 2.3)
    via(cell, "met1", "met2", yx0, yi + 1.6, yx1, yi + 1.93)
    rect(cell, "met2", yx0, yi + 1.6, 45.4, yi + 1.93)

    # inverter rails
    rect(cell, "met1", 31.5, yi - 0.24, xi, yi + 0.24)
    via(cell, "met1", "met3", 31.5, yi - 0.24, 33.1, yi + 0.24)
    xr = xi + tap_w + inv_w
    via(cell, "met1", "met3", xr, yi + 2.48, xr + tap_w, yi + 2.96)
    rect(cell, "met3", 42.3, 0.0, 44.3, yi + 2.96)
    pin(cell, ports, "SVDD", 42.3, 0.0, 44.3, 2.5)

    # BAND to the inverter
    rect(cell, "met2", 37.4, 1.5, ax0 - 0.16, 1.9)
    via(cell, "met2", "met3", 37.4, 1.5, 38.8, 1.9)
    pin(cell, ports, "BAND", 37.4, 0.0, 39.4, 2.5)

    # SBANDB bus
    rect(cell, "met1", 45.0, yi + 1.6, 45.4, YA + 3.92)
    via(cell, "met1", "met2", 45.0, yi + 1.6, 45.4, yi + 1.93)
    via(cell, "met1", "met2", 45.0, YA + 3.6, 45.4, YA + 3.92)
    rect(cell, "met2", 45.0, YA + 3.6, 95.1, YA + 3.92)

    # interleaved mirror, end dummies
    sds = ["VSS", "VSS"]
    for k in range(50):
        sds += ["Q" if k in S_UNITS else "P", "VSS"]
    lines, (mx0, mx1), _ = mos(cell, 64.0, YB, "n", 2.0, 0.5, ["VSS"] + ["VG"] * 100 + ["VSS"],
                               sds + ["VSS"])
    tie(cell, mx0, mx1, YB)
    strap(cell, mx0, mx1, YB - 0.665, YB + 0.4)
    strap(cell, mx0, mx1, YB + 0.8, YB + 1.2)
    strap(cell, mx0, mx1, YB + 1.6, YB + 2.0)
    assert lines["Q"][1] <= YB + 1.2 and lines["P"][0] >= YB + 1.6

    # right VSS plane and column
    rect(cell, "met3", 63.6, 0.0, RIGHT, YB + 0.4)
    rect(cell, "met3", 150.5, 0.0, RIGHT, YC)
    pin(cell, ports, "VSS", 100.0, 0.0, 112.0, 2.5)

    # VG to the mirror gates
    gate_pin(cell, ports, "VG", 60.6, lines["VG"], mx0)

    # XMPD, drains up to T
    lines, (px0, px1), _ = mos(cell, 64.0, YA, "n", 2.0, 0.15, ["PU"] * 60, ["P", "T"] * 30 + ["P"])
    tie(cell, px0, px1, YA)
    strap(cell, px0, px1, YA, YA + 0.8)
    strap(cell, px0, px1, YA + 1.2, YA + 2.0)
    via(cell, "met3", "met4", px0, YA + 1.2, px1, YA + 2.0)
    rect(cell, "met4", px0, YA + 1.2, 93.7, YC + 0.4)
    gate_pin(cell, ports, "PU", 56.5, lines["PU"], px0)

    # XMSW, Q down to the mirror
    lines, (wx0, wx1), _ = mos(cell, 94.6, YA, "n", 2.0, 0.15, ["SBANDB"] * 20, ["P", "Q"] * 10 + ["P"])
    tie(cell, wx0, wx1, YA)
    strap(cell, wx0, wx1, YA, YA + 0.8)
    strap(cell, wx0, wx1, YA + 1.2, YA + 2.0)
    g0, g1 = lines["SBANDB"]
    rect(cell, "met1", 94.7, g0, 95.1, YA + 3.92)
    via(cell, "met1", "met2", 94.7, g0, 95.1, g1)
    via(cell, "met1", "met2", 94.7, YA + 3.6, 95.1, YA + 3.92)
    for x in (95.3, 97.6, 99.9, 102.2):
        via(cell, "met3", "met4", x, YB + 0.8, x + 1.0, YB + 1.2)
        via(cell, "met3", "met4", x, YA + 1.2, x + 1.0, YA + 2.0)
        rect(cell, "met4", x, YB + 0.8, x + 1.0, YA + 2.0)

    # P plane to the mirror drains
    # The plane ends at the mirror's right edge to stay clear of the met3
    # jumper that mos() draws there for the dummy gates.
    rect(cell, "met3", 64.0, YB + 1.6, mx1, YA + 0.8)

    # upper right bodies to VSS
    rect(cell, "met2", px0, YA - 0.665, 152.0, YA - 0.345)
    via(cell, "met2", "met3", 151.0, YA - 0.705, 152.0, YA - 0.305)
    return cell, ports


if __name__ == "__main__":
    lib = gdstk.Library()
    draw(lib)
    os.makedirs("build/tail", exist_ok=True)
    lib.write_gds("build/tail/core_tail.gds")
