import math
from pathlib import Path

import numpy as np
import pytest

from cuyra import top_post
from cuyra.measure import (MeasurementError, band_margin, cycle_mean, envelope, frequency,
                           read_wrdata, rising_crossings, ripple_pct, settle_time)

CASES = Path(__file__).parent / "cases"


def sine(f, stop, step=1e-12, amplitude=0.6, phase=0.3):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * math.pi * f * t + phase)


# frequency

def test_frequency_of_known_sine():
    t, v = sine(2.5e9, 20e-9)
    assert frequency(t, v, 12e-9, 20e-9) == pytest.approx(2.5e9, rel=2e-4)


def test_frequency_with_coarse_steps():
    t, v = sine(3.125e9, 20e-9, step=10e-12)
    assert frequency(t, v, 10e-9, 20e-9) == pytest.approx(3.125e9, rel=5e-4)


def test_frequency_honours_window():
    t = np.arange(0, 20e-9, 1e-12)
    f = np.where(t < 10e-9, 2.0e9, 3.0e9)
    v = np.sin(2 * math.pi * np.cumsum(f) * 1e-12)
    assert frequency(t, v, 1e-9, 9e-9) == pytest.approx(2.0e9, rel=1e-3)
    assert frequency(t, v, 11e-9, 19e-9) == pytest.approx(3.0e9, rel=1e-3)


def test_crossings_are_rising_edges():
    t, v = sine(1e9, 5e-9, phase=0.3)
    crossings = rising_crossings(t, v)
    # the falling crossing comes half a period earlier, at 0.452 ns
    assert crossings[0] == pytest.approx((1 - 0.3 / (2 * math.pi)) * 1e-9, abs=1e-13)
    assert np.allclose(np.diff(crossings), 1e-9, atol=1e-13)


def test_crossing_instant_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, -0.5, 1.5, 2.0])
    assert rising_crossings(t, v) == pytest.approx([1.25])


def test_frequency_needs_four_crossings():
    t, v = sine(2.5e9, 20e-9)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0, 1.1e-9)
    with pytest.raises(MeasurementError):
        frequency(t, np.zeros_like(t), 0, 20e-9)


# mean over whole cycles

def test_cycle_mean_of_offset_sine():
    # 0.4 V of swing around 1.5 V: whole cycles leave the offset alone
    t, v = sine(3.1e9, 10e-9, amplitude=0.4, phase=1.0)
    reference = np.sin(2 * math.pi * 3.1e9 * t)
    stop = 2e-9 + 4.25 / 3.1e9
    assert cycle_mean(t, 1.5 + v, reference, 2e-9, stop) == pytest.approx(1.5, abs=1e-6)
    # a plain average over the same span is off by the quarter cycle left over
    inside = (t >= 2e-9) & (t <= stop)
    assert abs(np.mean(1.5 + v[inside]) - 1.5) > 2e-3


def test_cycle_mean_follows_a_step():
    t = np.arange(0, 20e-9, 1e-12)
    reference = np.sin(2 * math.pi * 2.5e9 * t)
    level = np.where(t < 10e-9, 1.49, 1.50)
    assert cycle_mean(t, level, reference, 1e-9, 9e-9) == pytest.approx(1.49, abs=1e-6)
    assert cycle_mean(t, level, reference, 11e-9, 19e-9) == pytest.approx(1.50, abs=1e-6)


def test_cycle_mean_needs_a_whole_cycle():
    t, v = sine(2.5e9, 10e-9)
    with pytest.raises(MeasurementError):
        cycle_mean(t, v, v, 1e-9, 1.3e-9)
    with pytest.raises(MeasurementError):
        cycle_mean(t, v, v[:-1], 1e-9, 9e-9)


# envelope and settling

def growing(tau=5e-9, final=0.6, f=2.5e9, stop=40e-9):
    t = np.arange(0, stop, 1e-12)
    amplitude = final * (1 - np.exp(-t / tau))
    return t, amplitude * np.sin(2 * math.pi * f * t)


def test_envelope_is_peak_to_peak():
    t, v = sine(2.5e9, 10e-9, amplitude=0.5)
    centres, swing = envelope(t, v)
    assert np.allclose(swing, 1.0, rtol=1e-4)
    assert np.allclose(np.diff(centres), 0.4e-9, rtol=1e-4)


def test_settle_time_of_exponential_growth():
    tau = 5e-9
    t, v = growing(tau=tau)
    centres, swing = envelope(t, v)
    assert swing[-1] == pytest.approx(1.2, rel=1e-3)
    # 1 - exp(-t/tau) = 0.9 at t = tau ln 10
    assert settle_time(centres, swing, 1.2) == pytest.approx(tau * math.log(10), abs=0.05e-9)
    assert settle_time(centres, swing, 1.2, 0.5) == pytest.approx(tau * math.log(2), abs=0.05e-9)


def test_settle_time_takes_the_last_dip():
    t_env = np.arange(8.0)
    env = np.array([0.1, 0.95, 0.97, 0.8, 0.92, 0.99, 1.0, 1.0])
    assert settle_time(t_env, env, 1.0) == pytest.approx(3 + 0.1 / 0.12)


def test_settle_time_already_settled():
    assert settle_time([1.0, 2.0], [0.95, 1.0], 1.0) == 1.0


def test_settle_time_never_settles():
    with pytest.raises(MeasurementError):
        settle_time([0, 1, 2, 3], [0.1, 0.5, 0.95, 0.85], 1.0)
    with pytest.raises(MeasurementError):
        settle_time([], [], 1.0)
    with pytest.raises(MeasurementError):
        settle_time([0, 1], [0.5, 1.0], 0.0)


def test_ripple():
    assert ripple_pct([0.98, 1.02, 1.0, 1.0]) == pytest.approx(4.0)
    assert ripple_pct([1.02, 0.98, 1.0, 1.0]) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        ripple_pct([1.0])


# band margin

def test_band_margin_either_end_order():
    low_first = {0: (2300e6, 2650e6)}
    high_first = {0: (2650e6, 2300e6)}
    for freqs in (low_first, high_first):
        margins, best = band_margin(freqs, 2400e6, 2600e6)
        assert margins[0] == pytest.approx(50e6)
        assert best == 0


def test_band_margin_takes_the_tighter_edge():
    margins, _ = band_margin({0: (2390e6, 2700e6), 1: (2200e6, 2610e6)}, 2400e6, 2600e6)
    assert margins[0] == pytest.approx(10e6)
    assert margins[1] == pytest.approx(10e6)
    margins, _ = band_margin({2: (2380e6, 2590e6)}, 2400e6, 2600e6)
    assert margins[2] == pytest.approx(-10e6)


def test_band_margin_best_code_in_any_order():
    ends = {
        0: (2450e6, 2800e6),
        1: (2330e6, 2640e6),
        2: (2620e6, 2290e6),
        3: (2180e6, 2520e6),
    }
    expected = {0: -50e6, 1: 40e6, 2: 20e6, 3: -80e6}
    for codes in (sorted(ends), sorted(ends, reverse=True)):
        margins, best = band_margin({code: ends[code] for code in codes}, 2400e6, 2600e6)
        assert best == 1
        for code, margin in expected.items():
            assert margins[code] == pytest.approx(margin)


def test_band_margin_tie_goes_to_lowest_code():
    for codes in ((1, 2), (2, 1)):
        freqs = {code: (2300e6, 2700e6) for code in codes}
        assert band_margin(freqs, 2400e6, 2600e6)[1] == 1


def test_band_margin_rejects_bad_input():
    with pytest.raises(MeasurementError):
        band_margin({}, 2400e6, 2600e6)
    with pytest.raises(MeasurementError):
        band_margin({0: (2300e6, 2700e6)}, 2600e6, 2400e6)
    with pytest.raises(MeasurementError):
        band_margin({0: (2300e6, math.nan)}, 2400e6, 2600e6)


# wrdata files

def test_read_two_vectors():
    data = read_wrdata(CASES / "wrdata_two.txt", ["vdiff", "vready"])
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12, 3e-12, 4e-12], rel=1e-9, abs=0)
    assert data["vdiff"] == pytest.approx([0, 0.25, 0.5, 0.25, -0.1])
    assert data["vready"] == pytest.approx([1.8, 1.8, 1.79, 1.78, 1.77])


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt",
    "wrdata_empty.txt",
    "wrdata_garbled.txt",
    "wrdata_short_row.txt",
    "wrdata_nan.txt",
    "wrdata_time_mismatch.txt",
])
def test_bad_wrdata_raises(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["vdiff", "vready"])


def test_wrong_vector_count_raises():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_two.txt", ["vdiff"])
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_two.txt", ["a", "b", "c"])


# top deck post-script, on the cases written by cases/make_top_cases.py

TOP_CASE = CASES / "top"


def copy_case(folder, startup=None, settled=None):
    folder.mkdir(exist_ok=True)
    for name, change in (("startup.txt", startup), ("settled.txt", settled)):
        data = np.loadtxt(TOP_CASE / name)
        if change is not None:
            data = change(data)
        if data is not None:
            np.savetxt(folder / name, data, fmt=" %.8e")
    return folder


def test_top_figures_known_answers():
    results = top_post.figures(TOP_CASE, 10.0, 1.8)
    assert results["t90_ns"] == pytest.approx(8 * math.log(10), abs=0.15)
    assert results["ready_ns"] == pytest.approx(70.0, abs=0.01)
    assert results["ready_margin_ns"] == pytest.approx(results["ready_ns"] - results["t90_ns"])
    assert results["ripple_pct"] == pytest.approx(4.0, abs=0.01)
    assert results["fsettled_mhz"] == pytest.approx(500.0, rel=1e-6)
    assert results["fready_mhz"] == pytest.approx(500.0, rel=1e-6)
    assert results["fready_err_pct"] == pytest.approx(0.0, abs=1e-4)


def scale_time(factor):
    def change(data):
        data[:, 0::2] *= factor
        return data
    return change


def test_top_fready_error_takes_either_run(tmp_path):
    # a run compressed in time by 1/1.002 runs 0.2% fast
    fast_start = copy_case(tmp_path / "a", startup=scale_time(1 / 1.002))
    assert top_post.figures(fast_start, 10.0, 1.8)["fready_err_pct"] == pytest.approx(0.2, abs=1e-4)
    fast_settled = copy_case(tmp_path / "b", settled=scale_time(1 / 1.002))
    assert top_post.figures(fast_settled, 10.0, 1.8)["fready_err_pct"] == pytest.approx(
        100 * (1 / 1.002 - 1), abs=1e-4)


def chirp(times, frequencies, stop, step=1e-12):
    """Phase-continuous sine whose frequency steps to frequencies[i] at times[i]."""
    t = np.arange(0, stop, step)
    f = np.full_like(t, frequencies[0])
    for start, value in zip(times[1:], frequencies[1:]):
        f[t >= start] = value
    return {"time": t, "vdiff": np.sin(2 * math.pi * np.cumsum(f) * step + 0.3)}


def test_ready_frequency_starts_at_ready():
    data = chirp([0, 60e-9], [450e6, 500e6], 100e-9)
    assert top_post.ready_frequency(data, 60e-9) == pytest.approx(500e6, rel=2e-4)
    assert top_post.ready_frequency(data, 20e-9) < 480e6


def test_settled_frequency_reads_35_to_70ns():
    data = chirp([0, 35e-9, 70e-9], [2.0e9, 2.5e9, 3.0e9], 90e-9)
    assert top_post.settled_frequency(data) == pytest.approx(2.5e9, rel=2e-4)


def test_settled_frequency_needs_70ns():
    with pytest.raises(MeasurementError):
        top_post.settled_frequency(chirp([0], [2.5e9], 60e-9))


def test_ready_frequency_needs_cycles_after_ready():
    data = chirp([0], [500e6], 100e-9)
    with pytest.raises(MeasurementError):
        top_post.ready_frequency(data, 99e-9)


def test_top_times_follow_en():
    early = top_post.figures(TOP_CASE, 10.0, 1.8)
    late = top_post.figures(TOP_CASE, 12.5, 1.8)
    assert late["t90_ns"] == pytest.approx(early["t90_ns"] - 2.5)
    assert late["ready_ns"] == pytest.approx(early["ready_ns"] - 2.5)


def test_top_ready_high_at_en_reads_zero(tmp_path):
    def ready_always(data):
        data[:, 3] = 1.8
        return data
    folder = copy_case(tmp_path / "run", startup=ready_always)
    assert top_post.figures(folder, 10.0, 1.8)["ready_ns"] == 0.0


def test_top_post_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(TOP_CASE))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert top_post.main(["--en-ns", "10"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "t90_ns", "ready_ns", "ready_margin_ns", "ripple_pct", "fsettled_mhz", "fready_mhz",
        "fready_err_pct"]


def never_ready(data):
    data[:, 3] = 0.0
    return data


def cut_at_25ns(data):
    return data[data[:, 0] <= 25e-9]


def cut_at_60ns(data):
    return data[data[:, 0] <= 60e-9]


def cut_after_ready(data):
    return data[data[:, 0] <= 82e-9]


def drop(data):
    return None


@pytest.mark.parametrize("startup, settled", [
    (never_ready, None),
    (cut_at_25ns, None),
    (cut_after_ready, None),
    (None, cut_at_60ns),
    (None, drop),
    (drop, None),
])
def test_top_post_fails_on_bad_run(tmp_path, monkeypatch, capsys, startup, settled):
    monkeypatch.setenv("SIGNOFF_DIR", str(copy_case(tmp_path / "run", startup, settled)))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert top_post.main([]) == 1
    assert capsys.readouterr().out == ""


def test_top_post_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    folder = copy_case(tmp_path / "run")
    lines = (folder / "startup.txt").read_text().splitlines()
    lines[200] = "Error: no such vector vready"
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert top_post.main([]) == 1
    assert capsys.readouterr().out == ""


def test_top_post_needs_settings(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(TOP_CASE))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    assert top_post.main([]) == 1


# long run report (make longrun), on runs written here

def write_wrdata(path, time, columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows, fmt=" %.10e")


def long_case(folder, final_mhz=500.0, slope_mhz_per_mv=0.05, offset_mv=8.0, tau=4.6e-6,
              settled_mhz=500.0, bend=0.0, stop=2.5e-6, gates=True, log=True, dc_mv=1500.0,
              names=("tt_band_0", "tt_band_1_x_1.0", "ss_cold_band_1")):
    """Long runs of run 1: the gates' mean starts offset_mv under dc_mv and rises with tau, the
    frequency following it (slope_mhz_per_mv, plus bend MHz/mV^2); VB sags 3 mV and comes back;
    READY at 75.15 ns. The log gives the settled run's gates at dc_mv."""
    step = 0.1e-9
    t = np.arange(0, round(stop / step) + 1) * step
    offset = offset_mv * np.exp(-t / tau)
    f = (final_mhz + slope_mhz_per_mv * offset + bend * offset ** 2) * 1e6
    vdiff = 0.9 * np.sin(2 * math.pi * np.cumsum(f) * step + 0.3)
    vready = np.where(t < 75.15e-9, 0.0, 1.8)
    mean = dc_mv * 1e-3 - offset * 1e-3
    gp = mean + 0.3 * vdiff + 0.4e-3
    gn = 2 * mean - gp
    vb = dc_mv * 1e-3 - 3e-3 * np.sin(math.pi * t / 5e-6)
    t_settled = np.arange(0, 70e-9 + step / 2, step)
    settled = 0.9 * np.sin(2 * math.pi * settled_mhz * 1e6 * t_settled)

    for name in names:
        run = folder / "spec" / "top" / name
        run.mkdir(parents=True)
        (run / "run.sp").write_text("* run at tt\n.param vdd=1.8\n.param vddd=1.8\n.end\n")
        write_wrdata(run / "startup.txt", t, [vdiff, vready])
        write_wrdata(run / "settled.txt", t_settled, [settled, 0.5 * settled])
        if gates:
            write_wrdata(run / "wake_gates.txt", t, [gp, gn, vb])
        if log:
            (run / "long.log").write_text(f"gp_final            =  {dc_mv * 1e-3 + 0.4e-3:.6e} from= 4e-08\n"
                                          f"gn_final            =  {dc_mv * 1e-3 - 0.4e-3:.6e} from= 4e-08\n")
    return folder


RUNS = ["tt_band_0", "tt_band_1", "ss_cold_band_1"]


def test_long_figures_known_answers(tmp_path):
    folder = long_case(tmp_path, settled_mhz=500.2)
    figures, rows = top_post.long_figures(folder / "spec/top/tt_band_0", 0.15e-9, 1.8)
    assert figures["final_mhz"] == pytest.approx(500.0, abs=0.005)
    assert figures["gates_dc_mv"] == pytest.approx(1500.0, abs=1e-3)
    assert figures["gates_end_mv"] == pytest.approx(1500.0 - 8.0 * math.exp(-2.35 / 4.6), abs=0.2)
    assert figures["ready_ns"] == pytest.approx(75.0, abs=0.2)
    assert figures["wake_err_pct"] == pytest.approx(100 * 0.05 * 8.0 * math.exp(-0.2 / 4.6) / 500,
                                                    abs=0.01)
    assert figures["settled_mhz"] == pytest.approx(500.2, abs=0.01)
    assert figures["settled_err_pct"] == pytest.approx(0.04, abs=2e-3)
    assert figures["fit_residual_mhz"] < 0.005
    assert rows[0]["start_ns"] == pytest.approx(75.15, abs=0.2)
    assert (rows[0]["gp_mv"] + rows[0]["gn_mv"]) / 2 == pytest.approx(1500.0 - 7.6, abs=0.3)
    assert rows[0]["gp_mv"] - rows[0]["gn_mv"] == pytest.approx(0.8, abs=0.01)


def test_long_figures_take_the_worst_window_of_either_sign(tmp_path):
    for slope, sign in ((-0.05, -1), (0.05, 1)):
        folder = long_case(tmp_path / str(slope), slope_mhz_per_mv=slope)
        figures, _ = top_post.long_figures(folder / "spec/top/tt_band_0", 0.15e-9, 1.8)
        assert figures["final_mhz"] == pytest.approx(500.0, abs=0.005)
        assert np.sign(figures["wake_err_pct"]) == sign


@pytest.mark.parametrize("slope, settled, result", [
    (0.10, 500.2, 0),
    (0.15, 500.2, 1),
    (-0.15, 500.2, 1),
    (0.10, 500.3, 1),
    (0.10, 499.7, 1),
])
def test_long_report_holds_both_readings_to_their_limits(tmp_path, capsys, slope, settled, result):
    folder = long_case(tmp_path, slope_mhz_per_mv=slope, settled_mhz=settled)
    assert top_post.long_report(folder, RUNS) == result
    lines = capsys.readouterr().out.splitlines()
    finals = [float(line.split("=")[1]) for line in lines if line.startswith("ss_cold_band_1 final_mhz")]
    assert finals == [pytest.approx(500.0, abs=0.005)]
    assert sum(line.startswith("tt_band_0 from ") for line in lines) == 9


def test_long_report_fails_a_bent_fit(tmp_path, capsys):
    folder = long_case(tmp_path, offset_mv=30.0, tau=1.0e-6, bend=0.02, names=("tt_band_1",))
    assert top_post.long_report(folder, ["tt_band_1"]) == 1
    assert "gate fit misses a window" in capsys.readouterr().err


@pytest.mark.parametrize("change", ["short", "no_gates", "no_log", "still_gates", "far_from_dc",
                                    "no_vddd", "missing_run"])
def test_long_report_fails_on_bad_run(tmp_path, capsys, change):
    folder = long_case(tmp_path, stop=2.0e-6 if change == "short" else 2.5e-6,
                       gates=change != "no_gates", log=change != "no_log",
                       tau=1e-3 if change == "still_gates" else 4.6e-6,
                       offset_mv=80.0 if change == "far_from_dc" else 8.0,
                       slope_mhz_per_mv=0.005 if change == "far_from_dc" else 0.05,
                       names=("tt_band_0", "tt_band_1") if change == "missing_run" else
                       ("tt_band_0", "tt_band_1_x_1.0", "ss_cold_band_1"))
    if change == "no_vddd":
        (folder / "spec/top/ss_cold_band_1/run.sp").write_text("* run\n.end\n")
    if change == "far_from_dc":
        for name in ("tt_band_0", "tt_band_1_x_1.0", "ss_cold_band_1"):
            (folder / "spec/top" / name / "long.log").write_text(
                "gp_final = 1.9000e+00\ngn_final = 1.9000e+00\n")
    assert top_post.long_report(folder, RUNS) == 1
    captured = capsys.readouterr()
    assert "ss_cold_band_1 final_mhz" not in captured.out
    assert "top_post: ss_cold_band_1:" in captured.err
