"""Layout of core_levels, the switches' idle level VIDLE and the drivers' supply SVDD."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import label, mim, mos, rect, res_hpo, via  # noqa: E402

Y0 = 3.0               # device row
HEIGHT = 31.0

# riser and pin x centres
X_REF, X_VIDLE, X_VDDA, X_VG, X_VSS, X_SVDD = 0.2, 1.0, 5.0, 6.4, 9.1, 13.0


def draw(lib):
    cell = lib.new_cell("core_levels")
    ports = {}

    # XMI follower, XMSV mirror quarter
    mi, (mx0, mx1), _ = mos(cell, 2.0, Y0, "nlvt", 5.0, 0.15, ["REF"] * 4,
                            ["VIDLE", "VDDA", "VIDLE", "VDDA", "VIDLE"])
    sv, (sx0, sx1), _ = mos(cell, 7.0, Y0, "n", 1.0, 0.5, ["VG"], ["SVDD", "VSS"])

    # XRI and XRSV
    ri_vss, ri_idle, _ = res_hpo(cell, 10.0, 1.0, 0.35, [5.5, 5.5])
    sv_low, sv_high, _ = res_hpo(cell, 14.0, 1.0, 0.35, [2.0])

    # XCI, clear of the risers
    mim(cell, 3.5, 14.0, 15.0, 15.0)

    # VSS to bodies and plates
    rect(cell, "met1", mx0, Y0 - 0.65, ri_vss[0] + 0.125, Y0 - 0.36)
    cx = sx0 + 0.165 + (0.33 + 0.5)
    rect(cell, "met1", cx - 0.13, Y0 - 0.4, cx + 0.13, Y0 + 0.1)
    rect(cell, "met1", X_VSS - 0.3, 0.3, X_VSS + 0.3, Y0 - 0.36)
    via(cell, "met1", "met3", X_VSS - 0.3, 0.3, X_VSS + 0.3, 0.8)
    rect(cell, "met3", X_VSS - 0.3, 0.0, X_VSS + 0.3, 14.0)

    # VIDLE to XRI and XCI
    a, b = mi["VIDLE"]
    rect(cell, "met2", X_VIDLE - 0.2, a, mx0, b)
    via(cell, "met2", "met3", X_VIDLE - 0.2, a - 0.04, X_VIDLE + 0.2, b + 0.04)
    rect(cell, "met2", X_VIDLE - 0.2, 1.2, ri_idle[0] + 0.2, 1.56)
    via(cell, "met1", "met2", ri_idle[0] - 0.2, 1.18, ri_idle[0] + 0.2, 1.58)
    via(cell, "met2", "met3", X_VIDLE - 0.2, 1.18, X_VIDLE + 0.2, 1.58)
    rect(cell, "met3", X_VIDLE - 0.2, 0.0, X_VIDLE + 0.2, 11.0)
    via(cell, "met3", "met4", X_VIDLE - 0.2, 10.2, X_VIDLE + 0.2, 11.0)
    rect(cell, "met4", X_VIDLE - 0.2, 10.2, 4.5, 11.0)
    rect(cell, "met4", 3.5, 10.2, 4.5, 14.8)

    # VDDA to follower and XRSV
    a, b = mi["VDDA"]
    rect(cell, "met2", mx1, a, X_VDDA + 0.2, b)
    via(cell, "met2", "met3", X_VDDA - 0.2, a - 0.04, X_VDDA + 0.2, b + 0.04)
    yv = sv_high[1]
    rect(cell, "met2", X_VDDA - 0.2, yv - 0.18, sv_high[0] + 0.2, yv + 0.18)
    via(cell, "met1", "met2", sv_high[0] - 0.2, yv - 0.2, sv_high[0] + 0.2, yv + 0.2)
    via(cell, "met2", "met3", X_VDDA - 0.2, yv - 0.2, X_VDDA + 0.2, yv + 0.2)
    rect(cell, "met3", X_VDDA - 0.2, 0.0, X_VDDA + 0.2, b + 0.04)

    # SVDD from XMSV to XRSV
    a, b = sv["SVDD"]
    rect(cell, "met2", sx1, a, 8.7, b)
    rect(cell, "met2", 8.4, 1.98, 8.7, b)
    rect(cell, "met2", 8.4, 1.98, sv_low[0] + 0.2, 2.38)
    via(cell, "met1", "met2", sv_low[0] - 0.2, 1.98, sv_low[0] + 0.2, 2.38)
    via(cell, "met2", "met3", X_SVDD - 0.2, 1.98, X_SVDD + 0.2, 2.38)
    rect(cell, "met3", X_SVDD - 0.2, 0.0, X_SVDD + 0.2, 2.38)

    # VG to XMSV
    a, b = sv["VG"]
    rect(cell, "met2", X_VG - 0.2, a, sx0, b)
    via(cell, "met2", "met3", X_VG - 0.2, a - 0.04, X_VG + 0.2, b + 0.04)
    rect(cell, "met3", X_VG - 0.2, 0.0, X_VG + 0.2, b + 0.04)

    # REF up the left edge
    a, b = mi["REF"]
    rect(cell, "met2", X_REF - 0.2, a, mx0, b)
    via(cell, "met2", "met3", X_REF - 0.2, a - 0.04, X_REF + 0.2, b + 0.04)
    rect(cell, "met3", X_REF - 0.2, a - 0.04, X_REF + 0.2, HEIGHT)
    via(cell, "met3", "met4", X_REF - 0.2, HEIGHT - 0.8, X_REF + 0.2, HEIGHT)
    ports["REF"] = ("met4", X_REF - 0.2, HEIGHT - 0.8, X_REF + 0.2, HEIGHT)

    for net, x in (("VIDLE", X_VIDLE), ("VDDA", X_VDDA), ("VG", X_VG), ("VSS", X_VSS),
                   ("SVDD", X_SVDD)):
        ports[net] = ("met3", x - 0.2, 0.0, x + 0.2, 1.0)
    for net, (layer, x0, y0, x1, y1) in ports.items():
        label(cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
    return cell, ports


if __name__ == "__main__":
    lib = gdstk.Library()
    draw(lib)
    os.makedirs("build/levels", exist_ok=True)
    lib.write_gds("build/levels/core_levels.gds")
