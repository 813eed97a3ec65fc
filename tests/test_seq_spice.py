import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "seq"
SCRIPT = Path(__file__).parent.parent / "scripts" / "seq_spice.py"

spec = importlib.util.spec_from_file_location("seq_spice", SCRIPT)
seq_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_spice)


def variant(tmp_path, old, new):
    # one fault planted in a copy of the good netlist
    text = (CASES / "good.v").read_text()
    assert old in text
    path = tmp_path / "variant.v"
    path.write_text(text.replace(old, new))
    return str(path)


def cell_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def test_kit_pin_order(tmp_path):
    output = tmp_path / "vco_seq.spice"
    cells, _ = seq_spice.build(str(CASES / "good.v"), str(output))
    assert cells == 5
    lines = {words[0]: words for words in cell_lines(output)}
    # the kit's dfrtp_1 line: CLK D RESET_B VGND VNB VPB VPWR Q
    assert lines["Xflop"][1:] == ["clock_n", "EN", "EN", "VSS", "VSS", "VDDD", "VDDD", "READY",
                                  "sky130_fd_sc_hd__dfrtp_1"]
    # nand2_1: A B VGND VNB VPB VPWR Y
    assert lines["Xgate"][1:3] == ["REFCLK", "EN"]
    assert lines["Xgate"][-2] == "clock_n"


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(seq_spice.NetlistError, match="inv_99"):
        seq_spice.build(variant(tmp_path, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99"),
                        str(tmp_path / "out.spice"))


def test_unconnected_input_fails(tmp_path):
    with pytest.raises(seq_spice.NetlistError, match="RESET_B is unconnected"):
        seq_spice.build(variant(tmp_path, ".RESET_B(EN), ", ""), str(tmp_path / "out.spice"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises((seq_spice.NetlistError, OSError)):
        seq_spice.build(str(CASES / "no_such_file.v"), str(tmp_path / "out.spice"))
