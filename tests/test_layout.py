import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import vco_core  # noqa: E402
from parts import kit_cell  # noqa: E402


@pytest.mark.parametrize("row", range(vco_core.PAIR_ROWS))
def test_pair_rows_cross_coupled_and_balanced(row):
    gates, sds = vco_core.pair_row(row)
    assert gates[0] == gates[-1] == "S" and sds[:2] == ["S", "S"] and sds[-2:] == ["S", "S"]
    counts = {"TANKP": 0, "TANKN": 0}
    for i, gate in enumerate(gates[1:-1], start=1):
        drain = sds[i] if sds[i] != "S" else sds[i + 1]
        assert {gate, drain} == {"TANKP", "TANKN"}, f"finger {i} is not cross-coupled"
        counts[drain] += 1
    assert counts["TANKP"] == counts["TANKN"] == vco_core.PAIR_UNITS


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add(tuple(round(v, 3) for v in (x0, y0, x1, y1)))
    return found


def test_tank_mirror_symmetric():
    cell = gdstk.Cell("tank")
    spines, top = vco_core.draw_tank(cell, 0.0)
    var_top, _ = vco_core.draw_varactors(cell, top + 5.0)
    vco_core.draw_couplers(cell, var_top + 3.0)
    for layer in ((89, 44), (72, 20)):
        shapes = boxes(cell, layer)
        mirrored = {(round(-x1, 3), y0, round(-x0, 3), y1) for x0, y0, x1, y1 in shapes}
        assert shapes and shapes == mirrored
    assert spines["TANKP"][0] == pytest.approx(-spines["TANKN"][0])


def test_kit_cell_pins():
    lib = gdstk.Library()
    cell, pins, size = kit_cell(lib, "sky130_fd_sc_hd__inv_1")
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert size == (1.38, 2.72)
    assert pins["A"] == [(0.32, 1.075, 0.65, 1.315)]
    assert all(len(box) == 4 for box in pins["Y"])
