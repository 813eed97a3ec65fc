import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import command_bench
from cuyra import cover, datasheet, tuning
from cuyra.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
DATASHEET_CASES = CASES / "datasheet"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(CASES))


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


def test_startup_deck_takes_run_one_by_its_stop_parameter():
    text = (DATASHEET_CASES / "run_top.sp").read_text()
    text = text.replace("tran 5p 150n\n", "tran 5p $&startup_stop\n")
    lines = datasheet.startup_deck(text, 2e-6, "x.txt").splitlines()
    assert "tran 5p 2e-06" in lines and "tran 5p $&startup_stop" not in lines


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
    arguments = command_bench(tmp_path, monkeypatch, FAKE_NGSPICE, band="0.0")
    return tmp_path, arguments + ["--points", "3"]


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
    assert plot_tuning.main([str(tmp_path), str(tmp_path / "out.png"), "--commit", "abc1234"]) == 1
    assert "tables" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_plot_scripts_refuse_missing_runs(tmp_path):
    import plot_frequency_after_en
    import plot_startup

    assert plot_startup.main([str(tmp_path), str(tmp_path / "a.png"), "--commit", "abc1234"]) == 1
    assert plot_frequency_after_en.main([str(tmp_path), str(tmp_path / "b.png"), "--commit", "abc1234"]) == 1


def test_plot_footnote_names_commit_and_command():
    note = datasheet.run_note("abc1234", "make longrun")
    assert note.startswith("commit abc1234, make longrun: ")
    with pytest.raises(MeasurementError):
        datasheet.run_note("build/datasheet/top", "make longrun")


def test_plot_needs_the_commit(tmp_path):
    import plot_startup

    with pytest.raises(SystemExit):
        plot_startup.main([str(tmp_path), str(tmp_path / "a.png")])


# results tables

RESULTS_CASES = DATASHEET_CASES / "results"
RUN = "signoff run in build/test, commit 0000000"


def results_folder(tmp_path):
    import shutil

    folder = tmp_path / "project"
    shutil.copytree(RESULTS_CASES, folder)
    return folder


def results_tables(folder, *values, extra=()):
    import results_tables

    arguments = [str(folder / name) for name in values]
    arguments += ["--run", RUN, "--root", str(folder), "--rows", "rows.toml",
                  "--config", "signoff/vco.toml", "--config", "signoff/vco_core.toml", *extra]
    return results_tables.main(arguments)


def generated(path):
    text = path.read_text()
    begin = text.index("<!-- results:")
    return text[begin:text.index("<!-- end results -->")]


def table_rows(block):
    return [[cell.strip() for cell in line.strip("|").split("|")]
            for line in block.splitlines() if line.startswith("| ") and "---" not in line]


def test_results_tables_from_a_known_run(tmp_path):
    folder = results_folder(tmp_path)
    assert results_tables(folder, "values_good.csv", "values_core.csv") == 0

    datasheet_block = generated(folder / "doc" / "datasheet.md")
    assert datasheet_block.startswith(f"<!-- results: generated by scripts/results_tables.py from "
                                      f"{RUN}, do not edit -->\n")
    assert RUN in datasheet_block.splitlines()[1]
    rows = {(row[0], row[1].split(",")[0]): row for row in table_rows(datasheet_block)[1:]}
    # parameter, condition, min, typ, max, unit, limit, source, status
    assert rows[("Phase noise at 1 MHz", "BAND = 1")][2:] == [
        "-111.5", "-111.5", "-110.8", "dBc/Hz", "-104 or less", "model", "met"]
    assert rows[("Start-up", "BAND = 0")][2:5] == ["31.7", "31.8", "44.5"]
    assert rows[("Start-up", "BAND = 1")][2:5] == ["31.6", "31.9", "41.25"]
    assert rows[("Power-down current", "REFCLK running")][2:] == [
        "1.6", "\u2013", "1.6", "uA", "2 or less", "extracted layout", "met"]
    assert rows[("Buffer tail current", "buffer alone")][6:] == ["1.5 to 2", "schematic", "met"]
    assert rows[("Tail filter, core alone", "BAND = 1")][7] == "extracted layout"
    assert rows[("Sequencer bench failures", "RTL")][7:] == ["RTL/flow", "met"]
    # every figure meets its limit, but the row is open
    assert [row[8] for key, row in rows.items() if key[0] == "Frequency after READY"] == ["open"] * 2
    assert "Text above the table." in (folder / "doc" / "datasheet.md").read_text()
    assert "Text below the table." in (folder / "doc" / "datasheet.md").read_text()

    readme_rows = {row[0]: row for row in table_rows(generated(folder / "README.md"))[1:]}
    assert readme_rows["Start-up"][1:] == ["100 or less", "31.8, 31.9", "44.5 (ss_hot, low band)", "ns",
                                          "extracted layout", "met"]
    assert readme_rows["Phase noise at 1 MHz"][3] == "-110.8 (ss_hot, high band)"
    assert readme_rows["Frequency after READY (own)"][3] == \
        "-0.05 (ss_hot, low band) to 0.15 (tt, high band)"
    assert readme_rows["Frequency after READY (own)"][6] == "open"
    assert "settled_run_valid" not in generated(folder / "README.md")


def test_results_tables_worst_in_either_order(tmp_path):
    folder = results_folder(tmp_path)
    lines = (folder / "values_good.csv").read_text().splitlines()
    (folder / "reversed.csv").write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert results_tables(folder, "values_good.csv", "values_core.csv") == 0
    forward = generated(folder / "README.md"), generated(folder / "doc" / "datasheet.md")
    assert results_tables(folder, "reversed.csv", "values_core.csv") == 0
    assert (generated(folder / "README.md"), generated(folder / "doc" / "datasheet.md")) == forward


def test_results_tables_mark_a_miss(tmp_path):
    folder = results_folder(tmp_path)
    text = (folder / "values_good.csv").read_text()
    (folder / "values_good.csv").write_text(text.replace("startup,ss_hot band=1,41.25",
                                                         "startup,ss_hot band=1,100.5"))
    assert results_tables(folder, "values_good.csv", "values_core.csv") == 0
    rows = {row[0]: row for row in table_rows(generated(folder / "README.md"))[1:]}
    assert rows["Start-up"][3] == "100.5 (ss_hot, high band)" and rows["Start-up"][6] == "missed"


def test_results_tables_show_rows_not_run(tmp_path):
    folder = results_folder(tmp_path)
    assert results_tables(folder, "values_good.csv", extra=["--not-run", "core_tail_filter"]) == 0
    rows = {row[0]: row for row in table_rows(generated(folder / "README.md"))[1:]}
    assert rows["Tail filter, core alone (own)"][2:4] == ["not run", "not in this run"]
    assert rows["Tail filter, core alone (own)"][6] == "not in this run"


@pytest.mark.parametrize("values, message", [
    (("values_missing_row.csv", "values_core.csv"), "row powerdown_current has no value"),
    (("values_garbled.csv", "values_core.csv"), "'41.2.5' is not a number"),
    (("values_no_value.csv", "values_core.csv"), "row buffer_current at tt has no value"),
    (("values_missing_sample.csv", "values_core.csv"), "no value at tt band=1 sample 2"),
    (("values_good.csv",), "row core_tail_filter has no value"),
    (("values_good.csv", "values_good.csv", "values_core.csv"), "given twice"),
    (("missing.csv",), "missing.csv: no such file"),
])
def test_results_tables_refuse_bad_runs(tmp_path, capsys, values, message):
    folder = results_folder(tmp_path)
    before = (folder / "doc" / "datasheet.md").read_text(), (folder / "README.md").read_text()
    assert results_tables(folder, *values) == 1
    assert message in capsys.readouterr().err
    assert ((folder / "doc" / "datasheet.md").read_text(), (folder / "README.md").read_text()) == before


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "README.md").write_text("# no block\n"), "README.md: needs one"),
    (lambda folder: (folder / "doc" / "datasheet.md").write_text(
        (folder / "doc" / "datasheet.md").read_text().replace("<!-- end results -->\n", "")), "datasheet.md"),
    (lambda folder: (folder / "signoff" / "pending").unlink(), "pending: no such file"),
    (lambda folder: (folder / "benches" / "buf.sp").unlink(), "benches/buf.sp"),
    (lambda folder: (folder / "rows.toml").write_text(
        (folder / "rows.toml").read_text().replace('"seq_bench"', '"seq_other"')), "seq_other"),
    (lambda folder: (folder / "rows.toml").write_text(
        (folder / "rows.toml").read_text().replace('rows = ["settled_run_valid"]', "rows = []")),
     "settled_run_valid"),
])
def test_results_tables_refuse_bad_projects(tmp_path, capsys, change, message):
    folder = results_folder(tmp_path)
    change(folder)
    assert results_tables(folder, "values_good.csv", "values_core.csv") == 1
    assert message in capsys.readouterr().err


def test_results_tables_need_a_run_name(tmp_path):
    import results_tables

    folder = results_folder(tmp_path)
    assert results_tables.main([str(folder / "values_good.csv"), "--root", str(folder),
                                "--run", "a --> b"]) == 1


# phase noise against offset

PHASE_NOISE_CASES = DATASHEET_CASES / "phase_noise"


def test_phase_noise_curve_at_1_mhz_is_the_model_estimate():
    import make_phase_noise_case
    import plot_phase_noise

    from cuyra import phase_noise

    result = plot_phase_noise.curves(plot_phase_noise.read_run(PHASE_NOISE_CASES / "tt_band_0"))
    known = phase_noise.estimate(make_phase_noise_case.point(0), 1e6, 27)
    assert plot_phase_noise.at_offset(result, "total") == pytest.approx(known["pn_dbc"], abs=0.005)
    assert plot_phase_noise.at_offset(result, "am_pm") == pytest.approx(known["pn3_dbc"], abs=0.005)
    assert plot_phase_noise.at_offset(result, "fm") == pytest.approx(known["pn_fm_dbc"], abs=0.005)
    # the AM-PM terms fall as 1/df^2, 20 dB a decade
    assert plot_phase_noise.at_offset(result, "am_pm", 1e5) \
        - plot_phase_noise.at_offset(result, "am_pm") == pytest.approx(20, abs=1e-6)
    assert result["offset"][0] == pytest.approx(1e4) and result["offset"][-1] == pytest.approx(1e7)


def copy_phase_noise_run(tmp_path):
    import shutil

    folder = tmp_path / "model"
    shutil.copytree(PHASE_NOISE_CASES, folder)
    return folder


def test_phase_noise_plot_draws_both_bands(tmp_path):
    import plot_phase_noise

    folder = copy_phase_noise_run(tmp_path)
    assert plot_phase_noise.main([str(folder), str(tmp_path / "pn.png"), "--commit", "abc1234"]) == 0
    assert (tmp_path / "pn.png").stat().st_size > 0


@pytest.mark.parametrize("change, message", [
    (lambda band: (band / "command.log").unlink(), "command.log: no such file"),
    (lambda band: (band / "gate_spectrum_c1_lo.txt").unlink(), "no such file"),
    (lambda band: (band / "header.spice").write_text(".param vdd=1.8\n"), ".temp"),
    (lambda band: (band / "command.log").write_text(
        (band / "command.log").read_text().replace("rtk_ohm = 250.00", "rtk_ohm = 25O.00")),
     "rtk_ohm = 25O.00 is not a number"),
    (lambda band: (band / "command.log").write_text(
        (band / "command.log").read_text().replace("ctot_pf = 2.0000\n", "")), "ctot_pf"),
    (lambda band: (band / "command.log").write_text(
        (band / "command.log").read_text().replace("worst point c1_lo", "worst point c2_lo")),
     "gate_spectrum_c2_lo.txt: no such file"),
    (lambda band: (band / "command.log").write_text(
        (band / "command.log").read_text().replace("kvco_worst_mhz_per_v", "kvco_any_mhz_per_v")),
     "kvco_worst_mhz_per_v"),
    # a point that the printed figures do not rebuild
    (lambda band: (band / "command.log").write_text(
        (band / "command.log").read_text().replace("f_tail = 0.4125", "f_tail = 0.8250")),
     "rebuilt pn_dbc"),
    (lambda band: (band / "gate_spectrum_c1_lo.txt").write_text(
        (band / "gate_spectrum_c1_lo.txt").read_text().replace("4.0100000000e-16", "4.01e-1x")),
     "not a number"),
    (lambda band: (band / "gate_spectrum_c1_lo.txt").write_text(
        "".join((band / "gate_spectrum_c1_lo.txt").read_text().splitlines(True)[:12])),
     "does not span"),
])
def test_phase_noise_plot_refuses_bad_runs(tmp_path, capsys, change, message):
    import plot_phase_noise

    folder = copy_phase_noise_run(tmp_path)
    change(folder / "tt_band_0")
    assert plot_phase_noise.main([str(folder), str(tmp_path / "pn.png"), "--commit", "abc1234"]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "pn.png").exists()
