import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from cuyra import cover, datasheet, tuning
from cuyra.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
DATASHEET_CASES = CASES / "datasheet"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))


def stepped_sine(before, after, step_time, stop, step=2e-12, amplitude=0.8):
    """A sine whose frequency steps at step_time with its phase continuous."""
    t = np.arange(0, stop + step / 2, step)
    f = np.where(t < step_time, before, after)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(f[:-1]) * step))
    return t, amplitude * np.sin(phase + 0.3)


# frequency against time

def test_track_follows_a_step_up():
    t, v = stepped_sine(2.5e9, 2.51e9, 40e-9, 80e-9)
    centres, values = datasheet.frequency_track(t, v, 10e-9, 80e-9, 5e-9)
    assert len(centres) == 14
    assert centres[0] == pytest.approx(12.5e-9) and centres[-1] == pytest.approx(77.5e-9)
    before, after = values[centres < 40e-9], values[centres > 40e-9]
    assert before == pytest.approx(np.full(len(before), 2.5e9), rel=2e-5)
    assert after == pytest.approx(np.full(len(after), 2.51e9), rel=2e-5)
    assert 100 * (before[0] - after[-1]) / after[-1] == pytest.approx(-0.398, abs=0.005)


def test_settling_after_a_step():
    t, v = stepped_sine(2.5e9, 2.51e9, 40e-9, 80e-9)
    centres, values = datasheet.frequency_track(t, v, 10e-9, 80e-9, 5e-9)
    assert datasheet.settle_into(centres, values, 2.51e9, 0.002) == pytest.approx(42.5e-9)
    # 0.4% apart, so a 0.5% band holds from the first window
    assert datasheet.settle_into(centres, values, 2.51e9, 0.005) == pytest.approx(12.5e-9)
    with pytest.raises(MeasurementError):
        datasheet.settle_into(centres, values, 2.5e9, 0.002)


def test_step_down_reads_lower():
    t, v = stepped_sine(2.51e9, 2.5e9, 40e-9, 80e-9)
    centres, values = datasheet.frequency_track(t, v, 10e-9, 80e-9, 5e-9)
    assert values[-1] < values[0]
    assert values[-1] == pytest.approx(2.5e9, rel=2e-5)


def test_track_refuses_a_silent_tank():
    t = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(MeasurementError):
        datasheet.frequency_track(t, np.zeros_like(t), 10e-9, 40e-9, 5e-9)


def test_track_refuses_a_short_run():
    t, v = stepped_sine(2.5e9, 2.5e9, 0, 30e-9)
    with pytest.raises(MeasurementError, match="stops"):
        datasheet.frequency_track(t, v, 10e-9, 40e-9, 5e-9)


def wake_data(stop=400e-9, step=4e-12, vddd=1.8):
    """EN at 1 ns, READY at 76 ns, 2.6 GHz until READY and 2.5 GHz after, swing full from 20 ns."""
    t, v = stepped_sine(2.6e9, 2.5e9, 76e-9, stop, step)
    v = v * np.clip((t - 1e-9) / 19e-9, 1e-3, 1)
    return {"time": t, "vdiff": v, "en": np.where(t > 1e-9, vddd, 0.0),
            "fc": np.zeros_like(t), "hold": np.zeros_like(t),
            "ready": np.where(t > 76e-9, vddd, 0.0)}


def test_after_en_on_a_known_wake():
    result = datasheet.after_en(wake_data(), 5e-9, 100e-9, 0.002)
    assert result["en"] == pytest.approx(1e-9, abs=5e-12)
    assert result["ready"] == pytest.approx(76e-9, abs=5e-12)
    assert result["final"] == pytest.approx(2.5e9, rel=2e-5)
    # 10% swing at 2.9 ns, windows from there; the first wholly after 76 ns is centred at 80.4 ns
    assert result["start"] == pytest.approx(2.9e-9, abs=0.5e-9)
    assert result["within"] == pytest.approx(result["start"] + 15.5 * 5e-9, abs=1e-12)
    assert result["values"][0] == pytest.approx(2.6e9, rel=2e-5)


# deck of run 1

def test_startup_deck_keeps_run_one_only():
    text = datasheet.startup_deck((DATASHEET_CASES / "run_top.sp").read_text(), 2e-6, "after_en.txt")
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("tran")] == ["tran 5p 2e-06"]
    assert [line for line in lines if line.startswith(".save")] == [
        ".save v(xdut.tankp) v(xdut.tankn) v(en) v(xdut.fc) v(xdut.hold) v(ready)"]
    assert "wrdata after_en.txt vdiff v(en) v(xdut.fc) v(xdut.hold) v(ready)" in lines
    order = [".control", "op", "alterparam gp_start=$&gp_pd", "reset", "tran 5p 2e-06",
             "let vdiff = v(xdut.tankp) - v(xdut.tankn)", "quit", ".endc", ".param band=0", ".end"]
    position = 0
    for line in order:
        position = lines.index(line, position) + 1
    assert "alterparam en_start=1" not in lines and "wrdata settled.txt vdiff voutd" not in lines
    assert lines[0] == "* run at tt, 1.8 V, 27 C"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("tran 5p 150n\n", ""),
    lambda text: text.replace("tran 5p 12n\n", "tran 5p 150n\n"),
    lambda text: text.replace(".endc\n", ""),
    lambda text: text + ".control\n.endc\n",
])
def test_startup_deck_refuses_other_decks(change):
    with pytest.raises(MeasurementError):
        datasheet.startup_deck(change((DATASHEET_CASES / "run_top.sp").read_text()), 2e-6, "x.txt")


def test_startup_deck_command(tmp_path):
    out = tmp_path / "after_en.sp"
    assert datasheet.main([str(DATASHEET_CASES / "run_top.sp"), str(out), "--stop", "2e-6",
                           "--data", "after_en.txt"]) == 0
    assert "tran 5p 2e-06" in out.read_text()
    assert datasheet.main([str(tmp_path / "missing.sp"), str(out), "--stop", "2e-6",
                           "--data", "x.txt"]) == 1


# waveform and table files

def test_startup_file_refuses_bad_input(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_startup(tmp_path / "waves.txt")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.read_startup(DATASHEET_CASES / "waves_garbled.txt")
    # the top bench's own startup file holds two vectors, not five
    with pytest.raises(MeasurementError, match="columns"):
        datasheet.read_startup(CASES / "top" / "startup.txt")


def test_startup_file_refuses_a_short_run(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("".join("".join(f" {t:.6e} 0.5" for _ in range(5)) + "\n"
                            for t in np.arange(0, 10e-9, 1e-9)))
    assert len(datasheet.read_startup(path)["time"]) == 10
    with pytest.raises(MeasurementError, match="stops"):
        datasheet.read_startup(path, 150e-9)


def test_tuning_table_round_trip(tmp_path):
    rows = datasheet.read_tuning(DATASHEET_CASES / "tuning_good.csv")
    assert rows[1] == {"corner": "tt", "band": 0, "vdd": 1.8, "code": 1, "vtune_v": 0.9, "mhz": 2587.6}
    datasheet.write_tuning(tmp_path / "copy.csv", [
        {name: row[name] for name in datasheet.TUNING_FIELDS} for row in rows])
    assert datasheet.read_tuning(tmp_path / "copy.csv") == rows


@pytest.mark.parametrize("name", ["tuning_garbled.csv", "tuning_short_row.csv", "tuning_header.csv",
                                  "tuning_empty.csv", "tuning_missing.csv"])
def test_tuning_table_refuses_bad_input(name):
    with pytest.raises(MeasurementError):
        datasheet.read_tuning(DATASHEET_CASES / name)


def grid_rows(points=3, skip=None):
    rows = []
    for corner in ("tt", "ss_hot"):
        for code in (0, 1):
            for index in range(points):
                if (corner, code, index) != skip:
                    rows.append({"corner": corner, "band": 0, "vdd": 1.8, "code": code,
                                 "vtune_v": 1.6 - 0.7 * index, "mhz": 2500 - 100 * index - code})
    return rows


def test_tuning_grid_sorts_by_vtune():
    grid = datasheet.tuning_grid(grid_rows(), ("tt", "ss_hot"), (0,), (0, 1), 3)
    vtune, mhz = grid[("ss_hot", 0, 1)]
    assert vtune == pytest.approx([0.2, 0.9, 1.6])
    assert mhz == pytest.approx([2299, 2399, 2499])


def test_tuning_grid_refuses_gaps_and_strays():
    with pytest.raises(MeasurementError, match="ss_hot, band 0, code 1"):
        datasheet.tuning_grid(grid_rows(skip=("ss_hot", 1, 2)), ("tt", "ss_hot"), (0,), (0, 1), 3)
    with pytest.raises(MeasurementError, match="no curve"):
        datasheet.tuning_grid(grid_rows(), ("tt",), (0,), (0, 1), 3)
    doubled = grid_rows()
    doubled[1]["vtune_v"] = doubled[0]["vtune_v"]
    with pytest.raises(MeasurementError):
        datasheet.tuning_grid(doubled, ("tt", "ss_hot"), (0,), (0, 1), 3)


# tuning bench on a fake ngspice

FAKE_NGSPICE = '''#!{python}
import math, os, re, sys
deck = open(sys.argv[-1]).read()
target = re.search(r"^wrdata (\\S+) vdiff$", deck, re.M)[1]
code = 2 * ("{{vddd}}" in re.search(r"^VTRIM1 .*", deck, re.M)[0]) \\
    + ("{{vddd}}" in re.search(r"^VTRIM0 .*", deck, re.M)[0])
vtune = float(re.search(r"^VVTUNE vtune_cmd 0 (\\S+)$", deck, re.M)[1])
if os.environ.get("FAKE_FAIL_VTUNE") == f"{{vtune:.4f}}" and code == 2:
    print("Error: timestep too small")
    sys.exit(0)
mhz = 2300 + 250 * vtune - 50 * code
with open(target, "w") as out:
    for step in range(4001):
        t = step * 5e-12
        out.write(f" {{t:.8e}}  {{0.5 * math.sin(2 * math.pi * mhz * 1e6 * t + 0.3):.8e}} \\n")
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
    (tmp_path / "seq.spice").write_text((CASES / "seq" / "flops.spice").read_text())

    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_BAND", "0.0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    arguments = ["--top", str(tmp_path / "top.spice"), "--harness", str(tmp_path / "harness.spice"),
                 "--load", str(tmp_path / "load.spice"), "--sequencer", str(tmp_path / "seq.spice"),
                 "--points", "3"]
    return tmp_path, arguments


def test_vtune_points():
    assert tuning.vtune_points(1.8) == pytest.approx([0.2 + 1.4 * index / 6 for index in range(7)])
    assert tuning.vtune_points(1.62, 3) == pytest.approx([0.2, 0.81, 1.42])
    with pytest.raises(ValueError):
        tuning.vtune_points(0.3)


def test_deck_at_any_vtune():
    text = cover.deck_text(1, "v3", 1.8, "h", "n", "o", ["x_24_", "x_25_"], vtune=0.7333)
    assert "\nVVTUNE vtune_cmd 0 0.7333\n" in text
    with pytest.raises(ValueError):
        cover.deck_text(1, "v3", 1.8, "h", "n", "o", ["x_24_", "x_25_"])


def test_tuning_bench_writes_its_table(bench, capsys):
    folder, arguments = bench
    assert tuning.main(arguments) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert len(printed) == 12
    rows = datasheet.read_tuning(folder / "work" / tuning.TABLE)
    assert len(rows) == 12
    for row in rows:
        assert row["mhz"] == pytest.approx(2300 + 250 * row["vtune_v"] - 50 * row["code"], abs=0.5)
        assert float(printed[f"f_c{row['code']}_v{[0.2, 0.9, 1.6].index(row['vtune_v'])}_mhz"]) \
            == row["mhz"]
    assert {row["corner"] for row in rows} == {"tt"} and {row["band"] for row in rows} == {0}


def test_tuning_bench_fails_on_a_bad_point(bench, monkeypatch, capsys):
    folder, arguments = bench
    monkeypatch.setenv("FAKE_FAIL_VTUNE", "0.9000")
    assert tuning.main(arguments) == 1
    assert "1 of 12 points failed" in capsys.readouterr().err
    rows = datasheet.read_tuning(folder / "work" / tuning.TABLE)
    assert len(rows) == 11
    with pytest.raises(MeasurementError, match="code 2"):
        datasheet.tuning_grid(rows, ("tt",), (0,), cover.CODES, 3)


def test_tuning_bench_needs_its_corner(bench, monkeypatch):
    _, arguments = bench
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert tuning.main(arguments) == 1


# plot scripts

def test_plot_tuning_refuses_a_missing_table(tmp_path, capsys):
    import plot_tuning

    folder = tmp_path / "spec" / "tuning" / "tt_band_0.0"
    folder.mkdir(parents=True)
    (folder / tuning.TABLE).write_text((DATASHEET_CASES / "tuning_good.csv").read_text())
    assert plot_tuning.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "tables" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_plot_scripts_refuse_missing_runs(tmp_path):
    import plot_frequency_after_en
    import plot_startup

    assert plot_startup.main([str(tmp_path), str(tmp_path / "a.png")]) == 1
    assert plot_frequency_after_en.main([str(tmp_path), str(tmp_path / "b.png")]) == 1
