"""Layout of vco_varbias, the varactor gate reference with its wake-up buffer and hold paths."""
from pathlib import Path

import gdstk

from parts import cuts, drop, kit_cell, label, mim, mos, rect, res_hpo, tap, via

W = 122.0          # cell width
CX = W / 2         # the GN half is the mirror image of the GP half about CX
TOP = 134.0        # top edge

# met3 trunks along the left edge (mirrored on the right): x centre, width
TRUNK = {"VSS": (0.7, 0.8), "VDDA": (1.9, 0.8), "FC": (2.9, 0.4),
         "FCB": (3.7, 0.4), "HOLD": (4.5, 0.4), "HOLDB": (5.3, 0.4)}

# kit row and the power buses under its rails
YK = 3.6
VSS_Y, VDDA_Y = YK, YK + 2.72

# met2 buses: above the kit row, above the NMOS row (N), between the PMOS
# mirror rows (C1) and under the MIM block (T)
KBUS = dict(zip(["FC", "HOLD", "FCB", "HOLDB", "PUB", "WAKEB", "WAKE", "ENB", "VGD"],
                [7.1 + 0.6 * i for i in range(9)]))
# REFS and DRIVEO carry no bias current. They branch from the diodes' and XM2's
# own lines, so the pair's input, XRF and the switches see REF and DRIVE
# where the pair does, not about 3 and 30 mV away on the bias buses.
NBUS = dict(zip(["REF", "REFS", "PM", "DRIVE", "DRIVEO", "CP", "VB"],
                [25.4 + 0.6 * i for i in range(7)]))
TAIL_Y, TD_Y = 21.4, 22.5     # 0.8 um tall, under the other N buses
C1BUS = {"PM": (50.16, 0.6), "DRIVE": (51.12, 0.76)}     # centre, height
TBUS = {"DRIVE": 64.2, "VB": 64.8, "REF": 65.4}

Y_N = 13.2          # NMOS row
Y_D = -12.2         # reference diodes, under the supply buses
YB = -13.1          # bottom edge, where the ports are
X_PAIR, X_MT, X_MTC = 37.6, 59.6, 68.9
XS = 90.6           # small PMOS group
Y_MBE = 30.6        # enable switches, and the small PMOS row beside them
Y_PA, Y_PB = 37.8, 51.9
Y_S2 = 40.6         # reference mirror row
Y_S3 = 48.0         # VB switch row
S_BUS = {"CS1": 37.6, "CS2": 38.2, "CP": 38.8, "CSB": 39.4, "REF": 40.0}   # between the mirror rows
Y_MIM = 68.5        # lower capm edge
Y_RES = 70.12       # lower edge of the long resistors, terminals at Y_RES + 1.08


def mid(span):
    return (span[0] + span[1]) / 2


def hbus(cell, x0, x1, y, h=0.32):
    rect(cell, "met2", x0, y - h / 2, x1, y + h / 2)


def riser(cell, x, ys, w=0.4, top=None, bottom=None):
    """met3 at x with a via2 on each met2 line centred on ys."""
    ends = [y + d for y in ys for d in (-0.2, 0.2)] + [v for v in (top, bottom) if v is not None]
    rect(cell, "met3", x - w / 2, min(ends), x + w / 2, max(ends))
    for y in ys:
        via(cell, "met2", "met3", x - w / 2, y - 0.2, x + w / 2, y + 0.2)


def stretch(cell, line, xa, xb):
    rect(cell, "met2", xa, line[0], xb, line[1])


def fet(cell, x, y, kind, w, l, gates, sds, body=True):
    """mos() with gate lines keyed "g.NET", apart from a diffusion line of the same net."""
    lines, xs, _ = mos(cell, x, y, kind, w, l, ["g." + n for n in gates], sds, body)
    return lines, xs


def tie(cell, x, y, l, sds, net):
    """Join every stripe of net to the body tap strip below the row."""
    for j, n in enumerate(sds):
        if n == net:
            cx = x + 0.165 + j * (0.33 + l)
            rect(cell, "met1", cx - 0.13, y - 0.4, cx + 0.13, y + 0.1)


def tap_to(cell, y, x_from, net, side=1):
    """Run a row's tap strip (met1) out to a supply trunk and drop onto it."""
    x, w = TRUNK[net]
    x = x if side > 0 else W - x
    rect(cell, "met1", min(x_from, x - w / 2), y - 0.145, max(x_from, x + w / 2), y + 0.145)
    via(cell, "met1", "met3", x - w / 2, y - 0.225, x + w / 2, y + 0.225)


def to_trunk(cell, line, x_from, net):
    """Carry a gate line on met2 out to its trunk on the right edge."""
    x = W - TRUNK[net][0]
    stretch(cell, line, x_from, x + 0.2)
    via(cell, "met2", "met3", x - 0.2, mid(line) - 0.2, x + 0.2, mid(line) + 0.2)


def pad(cell, x, y):
    """mcon on a kit cell's li1 pin, with its met1 cover."""
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via1(cell, x, y):
    via(cell, "met1", "met2", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def stack(cell, x, y):
    via(cell, "met1", "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def half(cell):
    """GP half, mirrored for GN."""
    # switches, one row each
    x0 = 7.5
    rows = (67.4, 73.6, 80.4, 87.6)
    r1, _ = fet(cell, x0, rows[0], "n", 4, 0.15, ["FC"], ["DRIVE", "GP"])            # XMFPN
    r2, _ = fet(cell, x0, rows[1], "n", 4, 0.15, ["HOLD"], ["VB", "HPP"])            # XMHPN
    sds = ["HPP", "VB"] * 4 + ["HPP"]
    r3, _ = fet(cell, x0, rows[2], "plvt", 5, 0.35, ["HOLDB"] * 8, sds)              # XMHPP
    sds = ["GP", "DRIVE", "GP", "DRIVE"] + ["GP"] * 5
    r4, _ = fet(cell, x0, rows[3], "plvt", 5, 0.35, ["FCB"] * 4 + ["HOLD"] * 4, sds) # XMFPP, XMHDP
    rect(cell, "nwell", x0 - 0.2, rows[2] - 0.91, x0 + 5.97, rows[3] + 5.63)
    for y, net in zip(rows, ("VSS", "VSS", "VDDA", "VDDA")):
        tap_to(cell, y - 0.505, x0, net)

    # trunks: gates from the K buses, supplies from the bottom buses
    gates = {"FC": [r1["g.FC"]], "FCB": [r4["g.FCB"]], "HOLD": [r2["g.HOLD"], r4["g.HOLD"]],
             "HOLDB": [r3["g.HOLDB"]]}
    for net, lines in gates.items():
        x = TRUNK[net][0]
        for line in lines:
            stretch(cell, line, x - 0.2, x0 + 1)
        riser(cell, x, [KBUS[net]] + [mid(line) for line in lines])
    strap_y = 128.2
    for net, y0, y1 in (("VSS", VSS_Y - 0.24, strap_y + 0.2), ("VDDA", VDDA_Y - 0.24, rows[3] - 0.28)):
        x, w = TRUNK[net]
        rect(cell, "met3", x - w / 2, y0, x + w / 2, y1)
        via(cell, "met2", "met3", x - w / 2, y0, x + w / 2, y0 + 0.48)

    # XRHP, HPP at its lower end
    lo, hi, _ = res_hpo(cell, 14.8, 74.0, 0.69, [2])
    x_drive, x_vb, x_hpp, x_gp = 16.6, 17.4, 18.2, 19.0
    for (x, y), xr in ((lo, x_hpp), (hi, x_gp)):
        via1(cell, x, y)
        hbus(cell, x, xr + 0.2, y)

    # XRGP, GP at its outer end
    gp_end, vb_end, _ = res_hpo(cell, CX - 30, Y_RES, 0.35, [40] * 14)
    via(cell, "met1", "met2", gp_end[0] - 0.2, gp_end[1] - 0.2, gp_end[0] + 0.2, gp_end[1] + 0.2)
    x = vb_end[0]
    via(cell, "met1", "met2", x - 0.2, vb_end[1] - 0.2, x + 0.2, vb_end[1] + 0.2)
    rect(cell, "met2", x - 0.2, 66.4, x + 0.2, vb_end[1])
    riser(cell, x, [TBUS["VB"], 66.6])

    # risers beside the switches
    stretch(cell, r1["DRIVE"], x0, x_drive + 0.2)
    stretch(cell, r1["GP"], x0, gp_end[0])
    stretch(cell, r2["VB"], x0, x_vb + 0.2)
    stretch(cell, r2["HPP"], x0, x_hpp + 0.2)
    stretch(cell, r3["HPP"], x0, x_hpp + 0.2)
    stretch(cell, r3["VB"], x0, x_vb + 0.2)
    stretch(cell, r4["GP"], x0, x_gp + 0.2)
    stretch(cell, r4["DRIVE"], x0, x_drive + 0.2)
    riser(cell, x_drive, [TBUS["DRIVE"], mid(r1["DRIVE"]), mid(r4["DRIVE"])])
    riser(cell, x_vb, [TBUS["VB"], mid(r2["VB"]), mid(r3["VB"])])
    riser(cell, x_hpp, [lo[1], mid(r2["HPP"]), mid(r3["HPP"])])
    riser(cell, x_gp, [mid(r1["GP"]), hi[1], mid(r4["GP"])], top=TOP)
    rect(cell, "met3", x_gp - 1, TOP - 2, x_gp + 1, TOP)
    hbus(cell, x_drive - 0.2, CX, TBUS["DRIVE"])
    hbus(cell, x_vb - 0.2, CX, TBUS["VB"])

    # MIM bottom plate to ground
    y = strap_y
    hbus(cell, 0.3, CX - 31.6, y)
    via(cell, "met2", "met3", 0.3, y - 0.2, 1.1, y + 0.2)
    via(cell, "met2", "met3", CX - 32.6, y - 0.25, CX - 31.6, y + 0.25)
    rect(cell, "met3", CX - 32.6, y - 0.4, CX - 31.2, y + 0.4)     # via2 must stay off the capm
    return x_gp


def kit_row(lib, cell):
    """Logic row of kit cells."""
    order = ["tapvpwrvgnd_1", "inv_1", "fill_8", "inv_1", "fill_2", "inv_4", "fill_2",
             "dlygate4sd3_1", "dlygate4sd3_1", "nor3_1", "fill_2", "inv_1", "fill_2",
             "inv_4", "fill_2", "tapvpwrvgnd_1"]
    names = [None, "XIPU", None, "XIFC", None, "XIHD", None, "XDH1", "XDH2", "XNWK",
             None, "XIWK", None, "XIEN", None, None]
    x = 10.0
    at = {}
    for kind, name in zip(order, names):
        ref, _, size = kit_cell(lib, "sky130_fd_sc_hd__" + kind)
        cell.add(gdstk.Reference(ref, (x, YK)))
        at[name or f"{kind}@{x:.2f}"] = x
        x += size[0]
    x_end = x
    y = YK

    def fill_after(name):
        return min(v for k, v in at.items() if "fill" in k and v > at[name])

    # rails on the power buses
    via(cell, "met1", "met2", 10.0, VSS_Y - 0.24, x_end, VSS_Y + 0.24)
    via(cell, "met1", "met2", 10.0, VDDA_Y - 0.24, x_end, VDDA_Y + 0.24)

    # FC: XIFC.A and XNWK.A on a met2 link, port riser in the fill before XIFC
    fc_y = y + 0.75
    a = at["XIFC"] + 0.485
    pad(cell, a, y + 1.195)
    rect(cell, "met1", a - 0.115, fc_y, a + 0.115, y + 1.195)
    via1(cell, a, fc_y)
    a = at["XNWK"] + 1.62
    pad(cell, a, y + 1.0)
    rect(cell, "met1", a - 0.115, fc_y, a + 0.115, y + 1.0)
    via1(cell, a, fc_y)
    x_fc = fill_after("XIPU") + 2.8
    hbus(cell, x_fc - 0.2, a + 0.17, fc_y)

    # HOLD: XIHD.A and XDH1.A on a met2 link, XNWK.B straight up
    hold_y = y + 2.0
    a = at["XIHD"] + 0.3
    pad(cell, a, y + 1.2)
    rect(cell, "met1", a - 0.115, y + 1.2, a + 0.115, hold_y)
    via1(cell, a, hold_y)
    b = at["XDH1"] + 0.43
    pad(cell, b, y + 1.45)
    rect(cell, "met1", b - 0.115, y + 1.45, b + 0.115, hold_y)
    via1(cell, b, hold_y)
    hbus(cell, a - 0.17, b + 0.17, hold_y)
    x_hold = at["XIHD"] + 1.0
    b = at["XNWK"] + 0.78
    pad(cell, b, y + 1.16)
    rect(cell, "met1", b - 0.115, y + 1.16, b + 0.115, y + 1.95)
    stack(cell, b, y + 1.95)
    riser(cell, b, [KBUS["HOLD"]], bottom=y + 1.75)

    # delay chain into XNWK.C
    xa, xb = at["XDH1"] + 3.4, at["XDH2"] + 0.43
    pad(cell, xa, y + 1.6)
    pad(cell, xb, y + 1.3)
    rect(cell, "met1", xa - 0.115, y + 1.155, xb + 0.115, y + 1.745)
    xa, xb = at["XDH2"] + 3.455, at["XNWK"] + 0.26
    pad(cell, xa, y + 1.16)
    pad(cell, xb, y + 1.16)
    rect(cell, "met1", xa - 0.115, y + 1.015, xb + 0.115, y + 1.305)

    # PU straight into XIPU.A
    a = at["XIPU"] + 0.485
    pad(cell, a, y + 1.195)
    rect(cell, "met1", a - 0.115, y + 0.75, a + 0.115, y + 1.195)
    stack(cell, a, y + 0.75)
    x_pu = a

    # outputs: each on met2 at y + 1.35 to a stack in the fill on its right
    out_y = y + 1.35
    outs = {}
    for name, pin, net in (("XIPU", (0.935, 1.35), "PUB"), ("XIFC", (0.935, 1.35), "FCB"),
                           ("XIHD", (2.04, 1.355), "HOLDB"), ("XIEN", (2.04, 1.355), "ENB")):
        px, py = at[name] + pin[0], y + pin[1]
        pad(cell, px, py)
        via1(cell, px, py)
        xs = fill_after(name) + (0.5 if name == "XIPU" else 0.46)
        hbus(cell, px, xs, out_y)
        stack(cell, xs, out_y)
        outs[net] = xs

    # XNWK.Y drives XIWK.A and WAKEB
    px, py = at["XNWK"] + 0.26, y + 1.7
    pad(cell, px, py)
    via1(cell, px, py)
    rect(cell, "met2", px - 0.17, out_y - 0.16, px + 0.17, py)
    a = at["XIWK"] + 0.485
    pad(cell, a, y + 1.195)
    via(cell, "met1", "met2", a - 0.17, y + 1.025, a + 0.17, y + 1.365)
    hbus(cell, px - 0.17, a + 0.17, out_y)
    outs["WAKEB"] = fill_after("XNWK") + 0.46
    stack(cell, outs["WAKEB"], out_y)

    # XIWK.Y drives XIEN.A and WAKE, on met1
    px, py = at["XIWK"] + 0.935, y + 1.9
    pad(cell, px, py)
    xs = fill_after("XIWK") + 0.46
    a = at["XIEN"] + 0.3
    pad(cell, a, y + 1.2)
    rect(cell, "met1", px - 0.115, py - 0.145, a + 0.115, py + 0.145)
    rect(cell, "met1", a - 0.115, y + 1.2, a + 0.115, py + 0.145)
    stack(cell, xs, py)
    outs["WAKE"] = xs

    for net, xs in outs.items():
        riser(cell, xs, [KBUS[net]], bottom=out_y - 0.2 if net != "WAKE" else py - 0.2)
    return x_pu, x_fc, x_hold


def p_mirror(cell):
    """XMP3/XMP4 common centroid over XMBE1/XMBE2."""
    x0 = 6.5

    # enable switches: one row, BS1 and BS2 stripes alternate between VDDA stripes
    sds = ["VDDA"]
    for i in range(80):
        sds += ["BS1" if i % 2 == 0 else "BS2", "VDDA"]
    mbe, (_, x1) = fet(cell, x0, Y_MBE, "p", 5, 0.15, ["ENB"] * 160, sds)
    tie(cell, x0, Y_MBE, 0.15, sds, "VDDA")
    band = (Y_MBE - 0.7, Y_MBE + 0.36)      # merges with the VDDA line
    rect(cell, "met2", 1.5, band[0], x1 - 0.1, band[1])
    via(cell, "met2", "met3", 1.5, band[0], 2.3, band[1])
    rect(cell, "met3", 82.3, VSS_Y + 0.6, 83.5, band[1])
    via(cell, "met2", "met3", 82.3, VSS_Y + 0.6, 83.5, VDDA_Y + 0.24)
    via(cell, "met2", "met3", 82.3, band[0], 83.5, band[1])
    stretch(cell, mbe["g.ENB"], x1, 84.8)
    riser(cell, 84.6, [KBUS["ENB"], mid(mbe["g.ENB"])])

    # mirror units of 8 fingers; A is XMP3 (PM), B is XMP4 (DRIVE)
    unit = {"A": ("BS1", "PM"), "B": ("BS2", "DRIVE")}
    gap = 0.64
    for y0, pattern, slots in ((Y_PA, "ABBAABBAAB", (0.7, 1.7, 2.7)),
                               (Y_PB, "BAABBAABBA", (3.9, 4.9, 5.9))):
        x = x0
        for k, kind in enumerate(pattern):
            s, d = unit[kind]
            sds = [s, d] * 4 + [s]
            gates = ["PM"] * 8
            lead = 0.0
            if k == 0:               # dummy finger at the row end, shorted to S
                sds, gates, lead = [s] + sds, ["d" + s] + gates, 0.83
            if k == len(pattern) - 1:
                sds, gates = sds + [s], gates + ["d" + s]
            lines, (_, xe) = fet(cell, x, y0, "plvt", 10, 0.5, gates, sds, body=False)
            xs, xd, xg = (x + lead + o for o in slots)
            ys = [mid(lines[s]), mid(mbe[s])]
            if "g.d" + s in lines:
                ys.append(mid(lines["g.d" + s]))
            riser(cell, xs, ys)
            if kind == "A":
                riser(cell, xd, [mid(lines[d]), mid(lines["g.PM"]), C1BUS["PM"][0]])
            else:
                riser(cell, xd, [mid(lines[d]), C1BUS["DRIVE"][0]])
                riser(cell, xg, [mid(lines["g.PM"]), C1BUS["PM"][0]])
            x = xe + gap
        tap(cell, x0, x1, y0, True)
        tap_to(cell, y0 - 0.505, x0, "VDDA")
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + 10.18)
    rect(cell, "nwell", x0 - 0.2, Y_MBE - 0.91, x1 + 0.2, Y_PB + 10.63)
    hbus(cell, x0, 85.6, *C1BUS["PM"])
    hbus(cell, x0, 86.4, *C1BUS["DRIVE"])


def n_row(cell):
    """NMOS row; returns XMSB's SB line.

    The buffer's tail has its own body strap and ground risers to keep the 8 mA of XMTC
    from flowing under the reference."""
    y = Y_N
    vss = []

    # XMC, one IREF unit
    sds = ["VSS", "CP", "VSS"]
    mc, _ = fet(cell, 6.5, y, "n", 2, 0.5, ["VGD", "VGD"], sds)
    vss.append((6.5, 0.5, sds))
    riser(cell, 7.0, [KBUS["VGD"], mid(mc["g.VGD"])])
    riser(cell, 8.0, [mid(mc["CP"]), NBUS["CP"]])

    # XMSB, the booster's ground switch
    sds = ["VSS", "SB"] * 20 + ["VSS"]
    msb, _ = fet(cell, 9.5, y, "n", 10, 0.15, ["WAKE"] * 40, sds)
    vss.append((9.5, 0.15, sds))
    riser(cell, 13.5, [KBUS["WAKE"], mid(msb["g.WAKE"])])

    # XMDPD with its diode, XMWN, XMVBPD
    sds = ["DRIVE", "DPK", "VSS"]
    dpd, _ = fet(cell, 29.67, y, "n", 1.5, 0.5, ["ENB", "DPK"], sds)
    vss.append((29.67, 0.5, sds))
    riser(cell, 29.9, [KBUS["ENB"], mid(dpd["g.ENB"])])
    riser(cell, 30.6, [mid(dpd["DRIVE"]), NBUS["DRIVEO"]])
    riser(cell, 31.3, [mid(dpd["DPK"]), mid(dpd["g.DPK"])])
    wn, _ = fet(cell, 32.3, y, "n", 4, 0.5, ["FC"], ["DRIVE", "VB"])
    stretch(cell, wn["g.FC"], 31.8, 32.3)
    riser(cell, 32.0, [KBUS["FC"], mid(wn["g.FC"])])
    riser(cell, 33.2, [mid(wn["DRIVE"]), NBUS["DRIVEO"]])
    stretch(cell, wn["VB"], 33.46, 35.5)
    riser(cell, 35.3, [mid(wn["VB"]), NBUS["VB"]])
    sds = ["VB", "VSS"]
    vbpd, (_, x_end) = fet(cell, 35.9, y, "n", 1, 0.15, ["PUB"], sds)
    vss.append((35.9, 0.15, sds))
    stretch(cell, vbpd["g.PUB"], 34.4, 35.9)      # clear of the kit row's risers
    riser(cell, 34.6, [KBUS["PUB"], mid(vbpd["g.PUB"])])
    riser(cell, 36.3, [mid(vbpd["VB"]), NBUS["VB"]])

    for x, l, sds in vss:
        tie(cell, x, y, l, sds, "VSS")
    tap_to(cell, y - 0.505, x_end, "VSS")
    for x in (23.0, 26.0):
        rect(cell, "met3", x - 0.4, VSS_Y, x + 0.4, y - 0.36)
        via(cell, "met2", "met3", x - 0.4, 0.6, x + 0.4, VSS_Y + 0.2)
        via(cell, "met1", "met3", x - 0.4, y - 0.73, x + 0.4, y - 0.36)

    # XM1/XM2 as ABBA pairs of fingers around shared TAIL stripes, shorted dummies at the ends
    gates, sds = ["dT"], ["TAIL", "TAIL"]
    for kind in "ABBA" * 5:
        gate, drain = ("REF", "PM") if kind == "A" else ("DRIVE", "DRIVE")
        gates += [gate, gate]
        sds += [drain, "TAIL"]
    gates.append("dT")
    sds.append("TAIL")
    x = X_PAIR
    pair, _ = fet(cell, x, y, "nlvt", 5, 0.15, gates, sds)
    for dx in (0.6, 10.25, 19.9):
        riser(cell, x + dx, [mid(pair["TAIL"]), mid(pair["g.dT"]), TAIL_Y])
    for dx in (2.0, 18.5):
        riser(cell, x + dx, [mid(pair["PM"]), NBUS["PM"]])
    riser(cell, x + 3.0, [mid(pair["g.REF"]), NBUS["REFS"]])
    riser(cell, x + 9.25, [mid(pair["DRIVE"]), mid(pair["g.DRIVE"]), NBUS["DRIVE"]])
    riser(cell, x + 11.25, [mid(pair["g.DRIVE"]), NBUS["DRIVEO"]])

    # XMT and XMTC, with their own ground straight down to the VSS band
    x = X_MT
    mt, _ = fet(cell, x, y, "n", 5, 0.15, ["WAKE"] * 16, ["TD", "TAIL"] * 8 + ["TD"])
    riser(cell, x + 0.5, [KBUS["WAKE"], mid(mt["g.WAKE"])])
    for dx in (1.5, 5.5):
        riser(cell, x + dx, [mid(mt["TD"]), TD_Y])
        riser(cell, x + dx + 1, [mid(mt["TAIL"]), TAIL_Y])
    x = X_MTC
    sds = ["TD", "VSS"] * 12 + ["TD"]
    mtc, (_, x_end) = fet(cell, x, y, "n", 4, 0.15, ["VGD"] * 24, sds)
    tie(cell, x, y, 0.15, sds, "VSS")
    riser(cell, x + 0.5, [KBUS["VGD"], mid(mtc["g.VGD"])])
    for dx in (1.5, 5.9, 10.3):
        riser(cell, x + dx, [mid(mtc["TD"]), TD_Y])
    for dx in (2.6, 4.0, 7.85, 9.25):
        rect(cell, "met3", x + dx - 0.4, 0, x + dx + 0.4, y - 0.36)
        via(cell, "met2", "met3", x + dx - 0.4, 0.6, x + dx + 0.4, VSS_Y + 0.2)
        via(cell, "met1", "met3", x + dx - 0.4, y - 0.73, x + dx + 0.4, y - 0.36)
    rect(cell, "met1", X_PAIR, y - 0.65, x_end, y - 0.36)

    hbus(cell, X_PAIR + 0.4, X_MT + 6.7, TAIL_Y, 0.8)
    hbus(cell, X_MT + 1.3, X_MTC + 10.5, TD_Y, 0.8)
    hbus(cell, 10.8, XS + 5.73, NBUS["REF"])
    hbus(cell, 11.8, XS + 13.6, NBUS["REFS"])
    hbus(cell, X_PAIR + 1.8, XS + 4.65, NBUS["PM"])
    hbus(cell, X_PAIR + 9.05, 86.4, NBUS["DRIVE"])
    hbus(cell, 30.25, 88.8, NBUS["DRIVEO"])
    hbus(cell, 7.8, XS + 9.6, NBUS["CP"])
    hbus(cell, 33.7, XS + 15.6, NBUS["VB"])
    return msb["SB"]


def d_row(cell, sb_line):
    """Reference diodes XMD1/XMD2 and XMDB1/XMDB2.

    Every fifth four-finger unit is an XMD unit, so both stacks see the same gradients and
    match in current density."""
    units = 50
    x0 = CX - (units * 4 * 0.15 + (units * 4 + 1) * 0.33) / 2
    gates, sds = [], []
    for k in range(units):
        middle, source = ("MID", "VSS") if k % 5 == 2 else ("MIDB", "SB")
        gates += ["REF", middle, middle, "REF"]
        sds += ["REF", middle, source, middle]
    sds.append("REF")
    row, (_, x1) = fet(cell, x0, Y_D, "n", 10, 0.15, gates, sds)
    tie(cell, x0, Y_D, 0.15, sds, "VSS")

    riser(cell, 52.5, [NBUS["REF"], mid(row["g.REF"]), mid(row["REF"])])
    riser(cell, 43.8, [NBUS["REFS"], mid(row["g.REF"])])
    riser(cell, 32.0, [mid(row["MID"]), mid(row["g.MID"])])
    riser(cell, 33.0, [mid(row["MIDB"]), mid(row["g.MIDB"])])

    # met4 strap for SB, which carries 400 uA along the row to XMSB
    y = mid(row["SB"])
    rect(cell, "met4", x0, y - 0.6, x1, y + 0.6)
    for x in (24.5, 27.7):
        riser(cell, x, [y, mid(sb_line)])
        drop(cell, x, y, "met3", "met4")
    for x in (16.7, 21.0, 35.0, 41.0, 47.5, 57.0, 61.5, 69.0, 76.0, 84.0, 90.0, 95.0, 103.0, 107.5):
        drop(cell, x, y, "met2", "met4")
        rect(cell, "met3", x - 0.19, y - 0.35, x + 0.19, y + 0.35)     # met3 area

    # body strip up to the VSS bus, clear of XMTC's ground
    ty = Y_D - 0.505
    for x in (30.0, 38.0, 80.0, 100.0):
        via(cell, "met1", "met3", x - 0.4, ty - 0.225, x + 0.4, ty + 0.225)
        rect(cell, "met3", x - 0.4, ty - 0.225, x + 0.4, VSS_Y + 0.2)
        via(cell, "met2", "met3", x - 0.4, 0.6, x + 0.4, VSS_Y + 0.2)


def p_small(cell):
    """Small PMOS group right of the mirror."""
    # XMCE1/XMCE2 and XMPM
    x = XS
    sds = ["CS1", "VDDA", "CS2"]
    ce, _ = fet(cell, x, Y_MBE, "p", 4, 0.15, ["PUB", "PUB"], sds)
    tie(cell, x, Y_MBE, 0.15, sds, "VDDA")
    riser(cell, x + 0.65, [KBUS["PUB"], mid(ce["g.PUB"])])
    sds = ["VDDA", "PM", "VDDA"]
    pm, _ = fet(cell, x + 3.4, Y_MBE, "p", 5, 0.15, ["WAKE", "WAKE"], sds)
    tie(cell, x + 3.4, Y_MBE, 0.15, sds, "VDDA")
    riser(cell, x + 3.65, [KBUS["WAKE"], mid(pm["g.WAKE"])])
    riser(cell, x + 4.45, [NBUS["PM"], mid(pm["PM"])])

    # XMCEB, the booster's enable
    x = XS + 6.0
    sds = ["VDDA", "CSB"] * 2 + ["VDDA"]
    ceb, _ = fet(cell, x, Y_MBE, "p", 4, 0.15, ["WAKEB"] * 4, sds)
    tie(cell, x, Y_MBE, 0.15, sds, "VDDA")
    riser(cell, x + 0.35, [KBUS["WAKEB"], mid(ceb["g.WAKEB"])])
    riser(cell, x + 1.25, [mid(ceb["CSB"]), S_BUS["CSB"]])

    # XMRV with its dummy XMRVD, sharing a VB stripe
    x = XS + 10.0
    sds = ["VB", "REF"] * 8 + ["VB"] * 9
    rv, (_, x_end) = fet(cell, x, Y_MBE, "p", 4, 0.15, ["HOLDB"] * 16 + ["HOLD"] * 8, sds)
    # The tie takes REFS, because the REF bus carries the mirror's current and
    # sits a few mV above the diodes.
    riser(cell, x + 3.4, [NBUS["REFS"], mid(rv["REF"])])
    riser(cell, x + 5.4, [NBUS["VB"], mid(rv["VB"])])
    for net in ("HOLDB", "HOLD"):
        to_trunk(cell, rv["g." + net], x_end, net)
    rect(cell, "met1", XS, Y_MBE - 0.65, x_end, Y_MBE - 0.36)
    tap_to(cell, Y_MBE - 0.505, x_end, "VDDA", side=-1)

    # S buses between the two rows
    stretch(cell, ce["CS1"], XS - 1.0, XS)
    riser(cell, XS - 0.8, [mid(ce["CS1"]), S_BUS["CS1"]])
    stretch(cell, ce["CS2"], XS + 1.29, XS + 2.3)
    riser(cell, XS + 2.1, [mid(ce["CS2"]), S_BUS["CS2"]])
    riser(cell, XS + 5.35, [NBUS["REF"], S_BUS["REF"]])

    # XMCPB, XMCP1, XMCP2 as C A BB A C, all on CP
    y = Y_S2
    x = XS
    for k, kind in enumerate("CABAC"):
        if kind == "A":
            sds, gates = ["CS1", "CP", "CS1"], ["CP", "CP"]
        elif kind == "B":
            sds, gates = ["CS2", "REF"] * 2 + ["CS2"], ["CP"] * 4
        else:
            sds, gates = ["CSB", "REF"] * 4 + ["CSB"], ["CP"] * 8
        lines, (_, xe) = fet(cell, x, y, "plvt", 5, 0.5, gates, sds)
        if kind == "A":
            riser(cell, x + 0.4, [S_BUS["CS1"], mid(lines["CS1"])])
            ys = [S_BUS["CP"], mid(lines["CP"]), mid(lines["g.CP"])]
            if k == 1:
                ys.append(NBUS["CP"])      # down to XMC
            riser(cell, x + 1.4, ys)
        elif kind == "B":
            riser(cell, x + 0.5, [S_BUS["CS2"], mid(lines["CS2"])])
            riser(cell, x + 1.5, [S_BUS["CP"], mid(lines["g.CP"])])
            riser(cell, x + 2.9, [S_BUS["REF"], mid(lines["REF"])])
        else:
            riser(cell, x + 0.5, [S_BUS["CSB"], mid(lines["CSB"])])
            riser(cell, x + 2.5, [S_BUS["REF"], mid(lines["REF"])])
            riser(cell, x + 4.5, [S_BUS["CP"], mid(lines["g.CP"])])
            riser(cell, x + 6.5, [S_BUS["CSB"], mid(lines["CSB"])])
        x = xe + 0.64
    x_end = x - 0.64
    rect(cell, "lvtn", XS - 0.18, y - 0.18, x_end + 0.18, y + 5.18)
    for y_bus in S_BUS.values():
        hbus(cell, XS - 1.0, x_end, y_bus)
    rect(cell, "met1", XS, y - 0.65, x_end, y - 0.36)
    tap_to(cell, y - 0.505, x_end, "VDDA", side=-1)

    # XMWP, XMWD and XMHVD on one diffusion, up to the T buses
    x, y = XS, Y_S3
    sds = ["VB", "DRIVE"] * 4 + ["VB"] * 13
    gates = ["FCB"] * 8 + ["FC"] * 4 + ["HOLD"] * 8
    sw, (_, xe) = fet(cell, x, y, "plvt", 5, 0.35, gates, sds)
    for dx in (1.0, 3.7):
        riser(cell, x + dx, [mid(sw["DRIVE"]), TBUS["DRIVE"]])
    for dx in (2.3, 5.0, 9.0):
        riser(cell, x + dx, [mid(sw["VB"]), TBUS["VB"]])
    for net in ("FCB", "FC", "HOLD"):
        to_trunk(cell, sw["g." + net], xe, net)
    tap_to(cell, y - 0.505, xe, "VDDA", side=-1)
    rect(cell, "nwell", XS - 0.2, Y_MBE - 0.91, x_end + 0.2, y + 5.63)


def draw(lib):
    cell = lib.new_cell("vco_varbias")
    cell.add(gdstk.rectangle((0, YB), (W, TOP), layer=235, datatype=4))    # prBoundary

    # GP half, then its mirror image for GN
    left = gdstk.Cell("half")
    x_gp = half(left)
    for poly in left.polygons:
        cell.add(poly.copy())
        cell.add(poly.copy().mirror((CX, 0), (CX, 1)))

    # supply buses under the kit row's rails, K buses above it
    rect(cell, "met2", 0.3, 0.4, W - 0.3, VSS_Y + 0.24)
    rect(cell, "met2", 0.3, VDDA_Y - 0.24, W - 0.3, VDDA_Y + 0.24)
    rect(cell, "met2", 37.6, VSS_Y + 0.6, W - 0.3, VDDA_Y + 0.24)
    for y in KBUS.values():
        hbus(cell, 0.3, W - 0.3, y)
    x_pu, x_fc, x_hold = kit_row(lib, cell)

    sb_line = n_row(cell)
    d_row(cell, sb_line)
    p_mirror(cell)
    p_small(cell)

    # G1 verticals between the mirror and the small PMOS
    riser(cell, 85.4, [NBUS["PM"], C1BUS["PM"][0]])
    riser(cell, 86.2, [NBUS["DRIVE"], C1BUS["DRIVE"][0]])
    riser(cell, 87.0, [NBUS["REFS"], TBUS["REF"]])
    riser(cell, 87.8, [NBUS["VB"], TBUS["VB"]])
    riser(cell, 88.6, [NBUS["DRIVEO"], TBUS["DRIVE"]])

    # XRF under the MIM block, VB on the left end
    vb_end, ref_end, _ = res_hpo(cell, CX - 6.25, Y_RES, 0.35, [40] * 10)
    for (x, y), net in ((vb_end, "VB"), (ref_end, "REF")):
        via(cell, "met1", "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        rect(cell, "met2", x - 0.2, 66.4, x + 0.2, y)
        riser(cell, x, [TBUS[net], 66.6])
    hbus(cell, ref_end[0] - 0.2, 87.2, TBUS["REF"])

    # REF out to the top edge for the switch idle level (core_levels)
    x_ref = 98.2
    hbus(cell, 87.2, x_ref + 0.2, TBUS["REF"])
    riser(cell, x_ref, [TBUS["REF"]], top=TOP)

    # XCF1-4 in a 2 x 2 block on one bottom plate; the met4 strip down the
    # middle joins the top plates and takes VB to the buses and to the port
    for dx in (-31, 1):
        for dy in (0, 32):
            mim(cell, CX + dx, Y_MIM + dy, 30, 30)
    rect(cell, "met3", CX - 31.2, Y_MIM - 0.2, CX + 31.2, Y_MIM + 62.2)
    rect(cell, "met4", CX - 1.5, 66.0, CX + 1.5, TOP)
    via(cell, "met3", "met4", CX - 0.5, 66.0, CX + 0.5, 66.9)
    riser(cell, CX, [TBUS["VB"]], top=66.9)
    via(cell, "met3", "met4", CX - 1, TOP - 2, CX + 1, TOP)

    # ports
    ports = {}

    def port(name, x0, y0, x1, y1):
        rect(cell, "met3", x0, y0, x1, y1)
        label(cell, "met3", name, (x0 + x1) / 2, (y0 + y1) / 2)
        ports[name] = ("met3", *(round(v, 3) for v in (x0, y0, x1, y1)))

    port("GP", x_gp - 1, TOP - 2, x_gp + 1, TOP)
    port("GN", W - x_gp - 1, TOP - 2, W - x_gp + 1, TOP)
    port("VB", CX - 1, TOP - 2, CX + 1, TOP)
    port("REF", x_ref - 1, TOP - 2, x_ref + 1, TOP)
    # the bottom-edge ports cross the diode row on met3
    x_vgd = 8.2
    riser(cell, x_vgd, [KBUS["VGD"]], bottom=YB)
    for name, x in (("VGD", x_vgd), ("PU", x_pu), ("FC", x_fc), ("HOLD", x_hold)):
        port(name, x - 1, YB, x + 1, YB + 2)
    riser(cell, x_pu, [], bottom=YB, top=YK + 0.75)
    riser(cell, x_fc, [YK + 0.75, KBUS["FC"]], bottom=YB)
    riser(cell, x_hold, [YK + 2.0, KBUS["HOLD"]], bottom=YB)
    x = 66.0
    port("VDDA", x - 1, YB, x + 1, YB + 2)
    rect(cell, "met3", x - 0.4, YB, x + 0.4, VDDA_Y + 0.24)
    via(cell, "met2", "met3", x - 0.4, VSS_Y + 0.6, x + 0.4, VDDA_Y + 0.24)
    x = X_MTC + 3.3
    port("VSS", x - 1, YB, x + 1, YB + 2)
    rect(cell, "met3", X_MTC + 2.2, YB, X_MTC + 4.4, 0.6)     # down from XMTC's ground risers
    return cell, ports


if __name__ == "__main__":
    Path("build/varbias").mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library()
    draw(lib)
    lib.write_gds("build/varbias/vco_varbias.gds")
