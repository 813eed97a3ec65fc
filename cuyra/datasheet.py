"""Datasheet runs: run 1 of the top deck with waveforms, frequency against time, tuning tables."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from cuyra.measure import MeasurementError, envelope, frequency, read_wrdata, rising_crossings

# vectors of a startup wrdata file, in the order written
SIGNALS = ("vdiff", "en", "fc", "hold", "ready")
NODES = ("v(xdut.tankp)", "v(xdut.tankn)", "v(en)", "v(xdut.fc)", "v(xdut.hold)", "v(ready)")

RUN_ONE = re.compile(r"^tran (\S+) (?:150n|\$&startup_stop)$", re.M)

TUNING_FIELDS = ("corner", "band", "vdd", "code", "vtune_v", "mhz")

SOURCE = "vco_core from its extracted layout (C only), other blocks from their schematics"


def run_note(commit, command):
    """Names a figure's run by the commit it ran at and the command that made it."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise MeasurementError(f"{commit!r} is not a commit hash")
    return f"commit {commit}, {command}: {SOURCE}"


def startup_deck(text, stop, data_file):
    """Run 1 of a top deck written by signoff, stretched to stop, writing SIGNALS to data_file.

    Everything after run 1 is dropped. The operating point at power-down and
    the gate start are kept as they are, so the first 150 ns repeat run 1.
    """
    runs = RUN_ONE.findall(text)
    if len(runs) != 1:
        raise MeasurementError(f"{len(runs)} run-1 transients in the deck, need 1")
    if text.count("\n.control\n") != 1 or text.count("\n.endc\n") != 1:
        raise MeasurementError("the deck needs exactly one .control section")

    head, rest = text.split("\n.control\n")
    control, tail = rest.split("\n.endc\n")
    control = control[:RUN_ONE.search(control).start()]

    # only the nodes we plot, to keep a 2 us file near 100 MB
    head = "\n".join(line for line in head.splitlines() if not line.lower().startswith(".save"))
    save = ".save " + " ".join(NODES)
    step = runs[0]
    lines = [head, save, ".control", "set num_threads=1", control.rstrip("\n"),
             f"tran {step} {stop:g}",
             "let vdiff = v(xdut.tankp) - v(xdut.tankn)",
             f"wrdata {data_file} vdiff " + " ".join(NODES[2:]),
             "quit", ".endc", tail]
    return "\n".join(lines)


def read_startup(path, stop=None):
    data = read_wrdata(path, SIGNALS)
    if stop is not None and data["time"][-1] < 0.999 * stop:
        raise MeasurementError(f"{path}: run stops at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return data


def frequency_track(time, vdiff, start, stop, window):
    """Mean frequency over consecutive windows of the given length from start to stop.

    Returns the window centres and the frequencies. A window with fewer than
    four rising crossings fails, because the tank is then not oscillating.
    """
    if not window > 0 or not stop > start:
        raise MeasurementError("the track needs a positive window and stop after start")
    count = int(np.floor((stop - start) / window * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError(f"no whole window of {window:g} s between {start:g} and {stop:g} s")
    if time[-1] < start + count * window * (1 - 1e-9):
        raise MeasurementError(f"data stops at {time[-1]:.4g} s, before {stop:.4g} s")
    centres, values = [], []
    for index in range(count):
        begin = start + index * window
        centres.append(begin + window / 2)
        values.append(frequency(time, vdiff, begin, begin + window))
    return np.array(centres), np.array(values)


def settle_into(centres, values, final, tolerance):
    """Centre of the first window after which every window stays within tolerance of final."""
    centres, values = np.asarray(centres, float), np.asarray(values, float)
    if len(values) == 0 or centres.shape != values.shape:
        raise MeasurementError("empty or mismatched frequency track")
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(centres[0])
    if outside[-1] == len(values) - 1:
        raise MeasurementError("the track ends outside the tolerance")
    return float(centres[outside[-1] + 1])


def swing_time(time, vdiff, final_swing, fraction):
    """First cycle centre at which the tank's peak-to-peak reaches fraction of final_swing."""
    centres, swing = envelope(time, vdiff)
    reached = np.nonzero(swing >= fraction * final_swing)[0]
    if len(reached) == 0:
        raise MeasurementError(f"the swing never reaches {fraction:.0%} of {final_swing:.3g} V")
    return float(centres[reached[0]])


def edge_time(time, signal, level, after=0.0):
    """First rise of signal through level after the given time."""
    inside = time >= after
    rises = rising_crossings(time[inside], signal[inside], level)
    if len(rises) == 0:
        raise MeasurementError(f"no rise through {level:g} V after {after:g} s")
    return float(rises[0])


def write_tuning(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=TUNING_FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def read_tuning(path):
    """Rows of a tuning CSV with numbers parsed; any missing field or bad number fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != TUNING_FIELDS:
            raise MeasurementError(f"{path}: header {reader.fieldnames}, expected {list(TUNING_FIELDS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                parsed = {"corner": row["corner"], "band": int(row["band"]),
                          "vdd": float(row["vdd"]), "code": int(row["code"]),
                          "vtune_v": float(row["vtune_v"]), "mhz": float(row["mhz"])}
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{number}: unreadable row") from None
            if None in row or not parsed["corner"] or not np.isfinite(parsed["mhz"]):
                raise MeasurementError(f"{path}:{number}: unreadable row")
            rows.append(parsed)
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def tuning_grid(rows, corners, bands, codes, points):
    """{(corner, band, code): (vtune, mhz)} sorted by VTUNE; fails unless every curve has its points."""
    curves = {}
    for row in rows:
        curves.setdefault((row["corner"], row["band"], row["code"]), []).append(
            (row["vtune_v"], row["mhz"]))
    grid = {}
    for key in ((corner, band, code) for corner in corners for band in bands for code in codes):
        found = sorted(curves.pop(key, []))
        if len(found) != points or len({vtune for vtune, _ in found}) != points:
            raise MeasurementError(f"{key[0]}, band {key[1]}, code {key[2]}: {len(found)} distinct "
                                   f"points, need {points}")
        grid[key] = (np.array([vtune for vtune, _ in found]), np.array([mhz for _, mhz in found]))
    if curves:
        raise MeasurementError(f"rows of no curve asked for: {sorted(curves)}")
    return grid


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes a run-1 deck from a top deck written by signoff.")
    parser.add_argument("deck", type=Path, help="run.sp of a top run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--stop", type=float, required=True, help="stop time in s")
    parser.add_argument("--data", required=True, help="wrdata file, relative to the deck's folder")
    options = parser.parse_args(argv)
    try:
        text = startup_deck(options.deck.read_text(), options.stop, options.data)
    except (MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
