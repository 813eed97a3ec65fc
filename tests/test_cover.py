import re
import time
from pathlib import Path

import pytest

from conftest import command_bench
from cuyra import cover

FLOPS_CASE = Path(__file__).parent / "cases" / "seq" / "flops.spice"
FLOPS = ["x_24_", "x_25_"]

# Stands in for ngspice: reads the deck's commands and writes the tank
# voltage of an ideal oscillator, or one of several broken outputs.
FAKE_NGSPICE = '''#!{python}
import math, os, re, sys, time
deck = open(sys.argv[-1]).read()
mode = os.environ["FAKE_MODE"]
target = re.search(r"^wrdata (\\S+) vdiff$", deck, re.M)[1]
code = 2 * ("{{vddd}}" in re.search(r"^VTRIM1 .*", deck, re.M)[0]) \\
    + ("{{vddd}}" in re.search(r"^VTRIM0 .*", deck, re.M)[0])
vtune = float(re.search(r"^VVTUNE vtune_cmd 0 (\\S+)$", deck, re.M)[1])
mhz = 2480 + 350 * (1 - (vtune - 0.2) / 1.4) - 50 * code + float(os.environ.get("FAKE_SHIFT", 0))
stop, amplitude = 20e-9, 0.5
if mode == "hang":
    time.sleep(60)
if mode == "few":
    mhz = 100
if mode == "short":
    stop = 10e-9
if mode == "flat":
    amplitude = 0.01
if mode != "missing":
    with open(target, "w") as out:
        for step in range(int(round(stop / 5e-12)) + 1):
            t = step * 5e-12
            out.write(f" {{t:.8e}}  {{amplitude * math.sin(2 * math.pi * mhz * 1e6 * t + 0.3):.8e}} \\n")
            if mode == "garbled" and step == 100:
                out.write("Error: no such vector\\n")
if mode == "error":
    print("Error: unknown subckt: xdut")
sys.exit(1 if mode == "exit" else 0)
'''


@pytest.fixture
def bench(tmp_path, monkeypatch):
    return tmp_path, command_bench(tmp_path, monkeypatch, FAKE_NGSPICE)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# deck text

@pytest.mark.parametrize("code, trim1, trim0", [(0, "0", "0"), (1, "0", "{vddd}"),
                                                (2, "{vddd}", "0"), (3, "{vddd}", "{vddd}")])
def test_deck_trim_sources(code, trim1, trim0):
    text = cover.deck_text(code, "lo", 1.8, "h.spice", "n.spice", "out.txt", FLOPS)
    assert f"\nVTRIM1 trim1_cmd 0 {trim1}\n" in text
    assert f"\nVTRIM0 trim0_cmd 0 {trim0}\n" in text


@pytest.mark.parametrize("vdd, end, volts", [(1.8, "lo", "0.2000"), (1.8, "hi", "1.6000"),
                                             (1.62, "hi", "1.4200"), (1.98, "lo", "0.2000"),
                                             (1.98, "hi", "1.7800"), (1.8, "mid", "0.9000"),
                                             (1.62, "mid", "0.8100")])
def test_deck_vtune_ends(vdd, end, volts):
    text = cover.deck_text(1, end, vdd, "h.spice", "n.spice", "out.txt", FLOPS)
    assert f"\nVVTUNE vtune_cmd 0 {volts}\n" in text


def test_deck_structure():
    text = cover.deck_text(2, "hi", 1.8, "/x/header.spice", "/x/cells.spice", "cover_c2_hi.txt",
                           FLOPS, top="/p/top.spice",
                           harness="/p/harness.spice", load="/p/load.spice")
    lines = text.splitlines()
    assert not lines[0].startswith((".", "*"))
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == ['.include "/x/header.spice"', '.include "/x/cells.spice"',
                        '.include "/p/top.spice"', '.include "/p/harness.spice"',
                        '.include "/p/load.spice"']
    assert "VEN en_cmd 0 {vddd}" in lines
    assert "VBAND band_cmd 0 {band*vddd}" in lines
    assert ".ic v(xdut.tankp)={vdd+0.5m} v(xdut.tankn)={vdd-0.5m}" in lines
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"

    # operating point, offset pass, then the frequency run with the gates moved
    order = ["op", "tran 8e-12 9e-09 0 8e-12", "alterparam gp_start=$&gp_settled",
             "alterparam gn_start=$&gn_settled", "reset", "tran 4e-12 2e-08 0 4e-12",
             "wrdata cover_c2_hi.txt vdiff"]
    position = 0
    for line in order:
        position = lines.index(line, position) + 1
    assert lines.count("wrdata cover_c2_hi.txt vdiff") == 1
    assert "meas tran offset_to when vdiff=0 rise=9 td=4e-09" in lines
    assert "let gp_settled = v(xdut.xcore.xbank_gp)[0] + vb_bias - gp_osc" in lines
    assert ".ic v(xdut.xcore.xbank_gp)={gp_start} v(xdut.xcore.xbank_gn)={gn_start}" in lines


def test_deck_sets_both_flops():
    lines = cover.deck_text(1, "lo", 1.8, "h", "n", "o", ["x_7_", "x_9_"]).splitlines()
    for flop in ("x_7_", "x_9_"):
        line = f".ic v(xdut.xseq.{flop}.a_543_47#)=0 v(xdut.xseq.{flop}.a_761_289#)={{vddd}} " \
            f"v(xdut.xseq.{flop}.a_1108_47#)={{vddd}} v(xdut.xseq.{flop}.a_1283_21#)=0"
        assert line in lines
    assert not any(line.startswith(".nodeset") for line in lines)


def test_deck_refuses_unknown_run():
    with pytest.raises(ValueError):
        cover.deck_text(4, "lo", 1.8, "h", "n", "o", FLOPS)
    with pytest.raises(ValueError):
        cover.deck_text(0, "middle", 1.8, "h", "n", "o", FLOPS)
    with pytest.raises(ValueError):
        cover.deck_text(0, "lo", 1.8, "h", "n", "o", FLOPS[:1])


# sequencer flops

def test_flops_found_by_output_net():
    text = FLOPS_CASE.read_text()
    assert cover.flop_driving(text, "ready_q") == "x_24_"
    assert cover.flop_driving(text, "fc_done") == "x_25_"
    swapped = text.replace(" ready_q sky130", " tmp_q sky130").replace(
        " fc_done sky130", " ready_q sky130").replace(" tmp_q sky130", " fc_done sky130")
    assert cover.flop_driving(swapped, "ready_q") == "x_25_"
    assert cover.flop_driving(swapped, "fc_done") == "x_24_"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("X_24_", "* X_24_"),
    lambda text: text.replace("count_0 sky130", "ready_q sky130"),
    lambda text: text.replace("VDDD ready_q sky130_fd_sc_hd__dfrtp_1", "ready_q sky130_fd_sc_hd__dfrtp_1"),
    lambda text: "",
])
def test_flop_finder_refuses_bad_netlist(change):
    with pytest.raises(cover.BenchError):
        cover.flop_driving(change(FLOPS_CASE.read_text()), "ready_q")


# whole bench on a fake ngspice

def test_bench_prints_figures(bench, monkeypatch, capsys):
    folder, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    assert cover.main(arguments) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert len(out.splitlines()) == len(values) == 8

    # from code 1 the margin rises to code 3, so code 0 is never run; the fake
    # runs higher at the low VTUNE end, so each code's ends come swapped
    assert "f_c0_lo_mhz" not in values
    for code in (1, 2, 3):
        assert values[f"f_c{code}_lo_mhz"] == pytest.approx(2830 - 50 * code, abs=0.5)
        assert values[f"f_c{code}_hi_mhz"] == pytest.approx(2480 - 50 * code, abs=0.5)
    assert values["best_code"] == 3
    assert values["margin_mhz"] == pytest.approx(70, abs=0.5)


def test_bench_upper_band(bench, monkeypatch, capsys):
    _, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.setenv("SIGNOFF_BAND", "1")
    assert cover.main(arguments) == 0
    values = figures(capsys.readouterr().out)
    # code 0 comes closest: min(3000 - 2480, 2830 - 3250) = -420 MHz; the
    # search steps down from code 1 and stops there
    assert set(values) == {"f_c0_lo_mhz", "f_c0_hi_mhz", "f_c1_lo_mhz", "f_c1_hi_mhz",
                           "best_code", "margin_mhz"}
    assert values["best_code"] == 0
    assert values["margin_mhz"] == pytest.approx(-420, abs=0.5)


def test_search_stops_past_the_best_code(bench, monkeypatch, capsys):
    _, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.setenv("FAKE_SHIFT", "-55")
    assert cover.main(arguments) == 0
    values = figures(capsys.readouterr().out)
    # margins 25, 75 and 25 MHz at codes 1, 2 and 3: code 3 is run and refused
    assert values["best_code"] == 2
    assert values["margin_mhz"] == pytest.approx(75, abs=0.5)
    assert "f_c3_lo_mhz" in values and "f_c0_lo_mhz" not in values


@pytest.mark.parametrize("mode", ["missing", "garbled", "few", "short", "flat", "error", "exit"])
def test_bench_fails_on_bad_run(bench, monkeypatch, capsys, mode):
    _, arguments = bench
    monkeypatch.setenv("FAKE_MODE", mode)
    assert cover.main(arguments) != 0
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert captured.err.startswith("cover: ")


def test_bench_fails_without_setting(bench, monkeypatch, capsys):
    _, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert cover.main(arguments) != 0
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    assert cover.main(arguments) != 0
    assert figures(capsys.readouterr().out) == {}


def test_bench_reads_one_point(bench, monkeypatch, capsys):
    folder, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.setenv("SIGNOFF_COVER_POINT", "1.0")
    assert cover.main(arguments) == 0
    out = capsys.readouterr().out
    # the fake at 0.9 V and code 1: 2480 + 350 * (1 - 0.7 / 1.4) - 50
    assert figures(out) == {"f_c1_mid_mhz": pytest.approx(2605, abs=0.5)}
    assert sorted(path.name for path in (folder / "work").glob("*.sp")) == ["cover_c1_mid.sp"]


@pytest.mark.parametrize("point", ["1.5", "4", "-1", "one", ""])
def test_bench_refuses_bad_point(bench, monkeypatch, capsys, point):
    _, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.setenv("SIGNOFF_COVER_POINT", point)
    assert cover.main(arguments) != 0
    assert figures(capsys.readouterr().out) == {}


def test_bench_fails_without_sequencer(bench, monkeypatch, capsys):
    folder, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    (folder / "seq.spice").unlink()
    assert cover.main(arguments) != 0
    assert figures(capsys.readouterr().out) == {}


def test_bench_fails_on_bad_band(bench, monkeypatch):
    _, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    monkeypatch.setenv("SIGNOFF_BAND", "2")
    assert cover.main(arguments) != 0


def test_hung_run_is_killed(bench, monkeypatch):
    folder, _ = bench
    monkeypatch.setenv("FAKE_MODE", "hang")
    work = folder / "work"
    work.mkdir()
    deck = work / "cover_c0_lo.sp"
    deck.write_text(cover.deck_text(0, "lo", 1.8, "h", "n", "cover_c0_lo.txt", FLOPS))
    started = time.monotonic()
    with pytest.raises(cover.BenchError, match="killed"):
        cover.run_ngspice(deck, work, timeout=1)
    assert time.monotonic() - started < 10
