"""Start-up and READY figures of the top deck, from the files it writes."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from cuyra.measure import (MeasurementError, cycle_mean, envelope, frequency, read_wrdata,
                           rising_crossings, ripple_pct, settle_time)

STARTUP = "startup.txt"
SETTLED = "settled.txt"
EN_NS = 10.0

# The settled run starts from a kick as well, so only 35 to 70 ns counts.
SETTLED_WINDOW = (35e-9, 70e-9)


def settled_window(data):
    start, stop = SETTLED_WINDOW
    if data["time"][-1] < stop:
        raise MeasurementError(f"settled run stops at {data['time'][-1]:.3g} s, before {stop:.3g} s")
    return start, stop


def settled_envelope(data):
    start, stop = settled_window(data)
    time, vdiff = data["time"], data["vdiff"]
    inside = (time >= start) & (time <= stop)
    _, swing = envelope(time[inside], vdiff[inside])
    if len(swing) < 2:
        raise MeasurementError("settled run holds fewer than two whole cycles")
    return swing


def settled_frequency(data):
    return frequency(data["time"], data["vdiff"], *settled_window(data))


def ready_frequency(data, ready):
    """Frequency of run 1 from READY to its end."""
    return frequency(data["time"], data["vdiff"], ready, data["time"][-1])


def ready_time(time, vready, en_time, level):
    after = time >= en_time
    if not np.any(after):
        raise MeasurementError("startup run ends before EN rises")
    if vready[after][0] >= level:
        return en_time
    rises = rising_crossings(time[after], vready[after], level)
    if len(rises) == 0:
        raise MeasurementError("READY never rises")
    return float(rises[0])


def figures(folder, en_ns, vddd):
    startup = read_wrdata(Path(folder) / STARTUP, ["vdiff", "vready"])
    settled = read_wrdata(Path(folder) / SETTLED, ["vdiff", "voutd"])
    en_time = en_ns * 1e-9

    final_swing = settled_envelope(settled)
    centres, swing = envelope(startup["time"], startup["vdiff"])
    t90 = settle_time(centres, swing, float(final_swing.mean()), 0.9)
    ready = ready_time(startup["time"], startup["vready"], en_time, vddd / 2)

    final_frequency = settled_frequency(settled)
    wake_frequency = ready_frequency(startup, ready)

    t90_ns = (t90 - en_time) * 1e9
    ready_ns = (ready - en_time) * 1e9
    return {
        "t90_ns": t90_ns,
        "ready_ns": ready_ns,
        "ready_margin_ns": ready_ns - t90_ns,
        "ripple_pct": ripple_pct(final_swing),
        "fsettled_mhz": final_frequency / 1e6,
        "fready_mhz": wake_frequency / 1e6,
        "fready_err_pct": 100 * (wake_frequency - final_frequency) / final_frequency,
    }


# long run (make longrun): run 1 from EN to 2.5 us
WAKE_LIMIT_PCT = 0.2
SETTLED_LIMIT_PCT = 0.05
GATE_LIMIT = 0.5e-3
REACH = 4
LONG_LOG = "long.log"
FIT_LIMIT_PCT = 0.02
LONG_STOP = 2.4e-6
FINAL_SPAN = 200e-9
PROFILE_STEP = 250e-9
WAKE_GATES = "wake_gates.txt"


def final_window(time):
    if time[-1] < LONG_STOP:
        raise MeasurementError(f"long run stops at {time[-1]:.3g} s, before {LONG_STOP:.3g} s")
    return time[-1] - FINAL_SPAN, time[-1]


def profile(data, gates, start, step=PROFILE_STEP):
    """Frequency and the gates' and VB's means over consecutive windows from start."""
    time, vdiff = data["time"], data["vdiff"]
    if gates["time"].shape != time.shape or not (gates["time"] == time).all():
        raise MeasurementError("gate and tank files have different time points")
    rows = []
    while start + step <= time[-1] * (1 + 1e-9):
        stop = start + step
        row = {"start_ns": start * 1e9, "mhz": frequency(time, vdiff, start, stop) / 1e6}
        for name in ("gp", "gn", "vb"):
            row[f"{name}_mv"] = cycle_mean(time, gates[name], vdiff, start, stop) * 1e3
        rows.append(row)
        start = stop
    if not rows:
        raise MeasurementError("long run holds no profile window")
    return rows


def settled_gates(folder):
    """Mean of the settled run's two gates (gp_final, gn_final in the long run's log), in mV.

    The settled run starts the gates on VB's DC level, so this is where the long run's gates end
    once the gate network has settled."""
    values = {}
    for line in (Path(folder) / LONG_LOG).read_text(errors="replace").splitlines():
        match = re.match(r"^(gp_final|gn_final)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{folder}: {line.strip()!r} is not a number") from None
    if set(values) != {"gp_final", "gn_final"}:
        raise MeasurementError(f"{folder}/{LONG_LOG}: needs gp_final and gn_final")
    return (values["gp_final"] + values["gn_final"]) / 2 * 1e3


def gate_fit(rows, target_mv, skip=1, least_windows=4):
    """Frequency with the gates' mean at target_mv, from a straight line through the windows.

    Over a few mV the frequency moves in proportion to the gates' mean, and the converged gates
    carry no DC (doc/notes/longrun-gates-above-vb.md), so they end on VB's DC level."""
    rows = rows[skip:]
    if len(rows) < least_windows:
        raise MeasurementError(f"{len(rows)} windows are too few for the gate fit")
    levels = np.array([(row["gp_mv"] + row["gn_mv"]) / 2 for row in rows])
    mhz = np.array([row["mhz"] for row in rows])
    span = np.ptp(levels)
    if span < GATE_LIMIT * 1e3 or abs(target_mv - levels[-1]) > REACH * span:
        raise MeasurementError(f"gates end {levels[-1] - target_mv:+.2f} mV from their DC level and "
                               f"moved {span:.2f} mV, so the run has no final frequency")
    slope, intercept = np.polyfit(levels, mhz, 1)
    residual = np.max(np.abs(mhz - (intercept + slope * levels)))
    return (intercept + slope * target_mv) * 1e6, residual


def long_figures(folder, en_time, vddd):
    """Run 1 to 2.5 us: its final frequency, the frequency from READY on and the settled run."""
    folder = Path(folder)
    startup = read_wrdata(folder / STARTUP, ["vdiff", "vready"])
    gates = read_wrdata(folder / WAKE_GATES, ["gp", "gn", "vb"])
    settled = read_wrdata(folder / SETTLED, ["vdiff", "voutd"])
    time = startup["time"]

    final_window(time)
    ready = ready_time(time, startup["vready"], en_time, vddd / 2)
    rows = profile(startup, gates, ready)
    target = settled_gates(folder)
    final, residual = gate_fit(rows, target)

    worst = max((row["mhz"] * 1e6 for row in rows), key=lambda mhz: abs(mhz - final))
    reading = settled_frequency(settled)
    figures = {
        "final_mhz": final / 1e6,
        "gates_dc_mv": target,
        "gates_end_mv": (rows[-1]["gp_mv"] + rows[-1]["gn_mv"]) / 2,
        "fit_residual_mhz": residual,
        "ready_ns": (ready - en_time) * 1e9,
        "wake_err_pct": 100 * (worst - final) / final,
        "settled_mhz": reading / 1e6,
        "settled_err_pct": 100 * (reading - final) / final,
    }
    return figures, rows


def deck_vddd(folder):
    """VDDD of a signoff run, from the .param line of its deck."""
    for line in (Path(folder) / "run.sp").read_text().splitlines():
        if line.startswith(".param vddd="):
            return float(line.split("=", 1)[1])
    raise MeasurementError(f"{folder}: no .param vddd in run.sp")


def long_report(top_folder, runs, en_ns=EN_NS):
    """Prints each run's long-run figures; 1 if any is missing or beyond its limit."""
    failed = False
    for name in runs:
        try:
            run = single(Path(top_folder) / "spec" / "top", [name, f"{name}[._]*"])
            figures, rows = long_figures(run, en_ns * 1e-9, deck_vddd(run))
        except (MeasurementError, OSError) as error:
            print(f"top_post: {name}: {error}", file=sys.stderr)
            failed = True
            continue

        for key, value in figures.items():
            print(f"{name} {key} = {value:.4f}")
        for row in rows:
            print(f"{name} from {row['start_ns']:6.0f} ns: {row['mhz']:9.3f} MHz, "
                  f"gp {row['gp_mv']:8.2f} mV, gn {row['gn_mv']:8.2f} mV, vb {row['vb_mv']:8.2f} mV")
        if figures["fit_residual_mhz"] > FIT_LIMIT_PCT / 100 * figures["final_mhz"]:
            print(f"top_post: {name}: the gate fit misses a window by "
                  f"{figures['fit_residual_mhz']:.4f} MHz, beyond {FIT_LIMIT_PCT}%", file=sys.stderr)
            failed = True
        for key, limit in (("wake_err_pct", WAKE_LIMIT_PCT), ("settled_err_pct", SETTLED_LIMIT_PCT)):
            if abs(figures[key]) > limit:
                print(f"top_post: {name}: {key} = {figures[key]:+.4f}, beyond {limit}%",
                      file=sys.stderr)
                failed = True
    return 1 if failed else 0


def single(folder, patterns):
    matches = sorted({match for pattern in patterns for match in Path(folder).glob(pattern)})
    if len(matches) != 1:
        raise MeasurementError(f"{len(matches)} matches for {patterns} in {folder}, need 1")
    return matches[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--en-ns", type=float, default=EN_NS, help="time at which EN rises in run 1")
    parser.add_argument("--long", type=Path, help="signoff output of the long top runs")
    parser.add_argument("--runs", default="tt_band_0,tt_band_1,ss_cold_band_1",
                        help="long runs to read, by corner and band")
    options = parser.parse_args(argv)

    if options.long:
        return long_report(options.long, options.runs.split(","), options.en_ns)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        vddd = os.environ.get("SIGNOFF_VDDD")
        if not folder or not vddd:
            raise MeasurementError("SIGNOFF_DIR and SIGNOFF_VDDD must be set")
        results = figures(folder, options.en_ns, float(vddd))
    except (MeasurementError, ValueError, OSError) as error:
        print(f"top_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
