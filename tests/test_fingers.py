from pathlib import Path

import pytest

from cuyra.fingers import merge, number

CASE = Path(__file__).parent / "cases" / "pex" / "fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_of_one_device_become_one_instance():
    rows = devices(merge(CASE.read_text()))
    first = rows[0]
    assert first[:6] == ["X0", "D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    params = dict(word.split("=") for word in first[6:])
    assert params["nf"] == "3"
    assert float(params["w"]) == pytest.approx(6)
    # X1 is written source first, so its areas swap sides
    assert float(params["ad"]) == pytest.approx(0.33 + 0.33 + 0.33)
    assert float(params["as"]) == pytest.approx(0.66 + 0.66 + 1500)


def test_other_widths_and_lines_stay():
    text = merge(CASE.read_text())
    rows = devices(text)
    assert [row[0] for row in rows] == ["X0", "X3", "X4"]
    assert "Cw0 D VSS 1.5e-16" in text
    assert text.rstrip().endswith(".ends cell")


def test_unit_suffixes():
    assert number("2.563k") == pytest.approx(2563)
    assert number("1.5e-16") == pytest.approx(1.5e-16, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        number("2.5x")
