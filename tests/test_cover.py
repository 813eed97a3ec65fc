import re
import sys
import time

import pytest

from cuyra import cover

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
mhz = 2480 + 350 * (1 - (vtune - 0.2) / 1.4) - 50 * code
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
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)

    for name in ("header.spice", "cells.spice", "top.spice", "harness.spice", "load.spice"):
        (tmp_path / name).write_text(f"* {name}\n")

    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_BAND", "0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    arguments = ["--top", str(tmp_path / "top.spice"), "--harness", str(tmp_path / "harness.spice"),
                 "--load", str(tmp_path / "load.spice")]
    return tmp_path, arguments


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# deck text

@pytest.mark.parametrize("code, trim1, trim0", [(0, "0", "0"), (1, "0", "{vddd}"),
                                                (2, "{vddd}", "0"), (3, "{vddd}", "{vddd}")])
def test_deck_trim_sources(code, trim1, trim0):
    text = cover.deck_text(code, "lo", 1.8, "h.spice", "n.spice", "out.txt")
    assert f"\nVTRIM1 trim1_cmd 0 {trim1}\n" in text
    assert f"\nVTRIM0 trim0_cmd 0 {trim0}\n" in text


@pytest.mark.parametrize("vdd, end, volts", [(1.8, "lo", "0.2000"), (1.8, "hi", "1.6000"),
                                             (1.62, "hi", "1.4200"), (1.98, "lo", "0.2000"),
                                             (1.98, "hi", "1.7800")])
def test_deck_vtune_ends(vdd, end, volts):
    text = cover.deck_text(1, end, vdd, "h.spice", "n.spice", "out.txt")
    assert f"\nVVTUNE vtune_cmd 0 {volts}\n" in text


def test_deck_structure():
    text = cover.deck_text(2, "hi", 1.8, "/x/header.spice", "/x/cells.spice", "cover_c2_hi.txt",
                           top="/p/top.spice",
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
    assert "tran 4e-12 2e-08 0 4e-12" in lines
    assert "wrdata cover_c2_hi.txt vdiff" in lines
    assert lines[-1] == ".end"


def test_deck_refuses_unknown_run():
    with pytest.raises(ValueError):
        cover.deck_text(4, "lo", 1.8, "h", "n", "o")
    with pytest.raises(ValueError):
        cover.deck_text(0, "mid", 1.8, "h", "n", "o")


# whole bench on a fake ngspice

def test_bench_prints_figures(bench, monkeypatch, capsys):
    folder, arguments = bench
    monkeypatch.setenv("FAKE_MODE", "good")
    assert cover.main(arguments) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert len(out.splitlines()) == len(values) == 10

    # the fake runs higher at the low VTUNE end, so each code's ends come swapped
    for code in cover.CODES:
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
    # code 0 comes closest: min(3000 - 2480, 2830 - 3250) = -420 MHz
    assert values["best_code"] == 0
    assert values["margin_mhz"] == pytest.approx(-420, abs=0.5)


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
    deck.write_text(cover.deck_text(0, "lo", 1.8, "h", "n", "cover_c0_lo.txt"))
    started = time.monotonic()
    with pytest.raises(cover.BenchError, match="killed"):
        cover.run_ngspice(deck, work, timeout=1)
    assert time.monotonic() - started < 10
