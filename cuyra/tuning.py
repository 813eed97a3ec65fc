"""Tuning curves: frequency against VTUNE for every trim code, measured as the cover bench does."""

import sys
from pathlib import Path

from cuyra import cover, datasheet
from cuyra.measure import MeasurementError

POINTS = 7
TABLE = "tuning.csv"


def vtune_points(vdd, count=POINTS):
    low, high = cover.VTUNE_MARGIN, vdd - cover.VTUNE_MARGIN
    if count < 2 or not high > low:
        raise ValueError(f"no tuning range at VDDA = {vdd:g} V")
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def run_point(workdir, code, index, vtune, vdd, files, flops):
    header, netlist, top, harness, load = files
    name = f"c{code}_v{index}"
    deck = workdir / f"tuning_{name}.sp"
    data_file = workdir / f"tuning_{name}.txt"
    data_file.unlink(missing_ok=True)
    deck.write_text(cover.deck_text(code, f"v{index}", vdd, header, netlist, data_file.name, flops,
                                    top, harness, load, vtune=vtune))
    cover.run_ngspice(deck, workdir)
    return cover.measure_run(data_file)


def main(argv=None):
    parser = cover.bench_parser(__doc__)
    parser.add_argument("--points", type=int, default=POINTS)
    options = parser.parse_args(argv)

    try:
        band = float(cover.setting("SIGNOFF_BAND"))
        if band not in cover.BANDS:
            raise cover.BenchError(f"SIGNOFF_BAND must be 0 or 1, not {band:g}")
        band = int(band)
        vdd = float(cover.setting("SIGNOFF_VDD"))
        corner = cover.setting("SIGNOFF_CORNER")
        files = (Path(cover.setting("SIGNOFF_HEADER")).resolve(),
                 Path(cover.setting("SIGNOFF_NETLIST")).resolve(), options.top.resolve(),
                 options.harness.resolve(), options.load.resolve())
        workdir = Path(cover.setting("SIGNOFF_DIR")).resolve()
        points = vtune_points(vdd, options.points)
        flops = cover.prepare(workdir, *files, options.sequencer.resolve())
    except (cover.BenchError, ValueError, OSError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # A failed point is reported and the others still run, so one bad point costs one rerun
    # of the bench and not a blind search. The bench fails all the same.
    rows, failed = [], 0
    for code in cover.CODES:
        for index, vtune in enumerate(points):
            try:
                value = run_point(workdir, code, index, vtune, vdd, files, flops)
            except (cover.BenchError, MeasurementError, OSError) as error:
                print(f"tuning: code {code}, VTUNE {vtune:.3f} V: {error}", file=sys.stderr)
                failed += 1
                continue
            rows.append({"corner": corner, "band": band, "vdd": f"{vdd:g}", "code": code,
                         "vtune_v": f"{vtune:.4f}", "mhz": f"{value / 1e6:.3f}"})
            print(f"f_c{code}_v{index}_mhz = {value / 1e6:.3f}", flush=True)

    datasheet.write_tuning(workdir / TABLE, rows)
    if failed:
        print(f"tuning: {failed} of {len(points) * len(cover.CODES)} points failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
