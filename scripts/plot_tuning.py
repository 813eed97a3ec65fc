"""doc/tuning_curves.png: frequency against VTUNE for every trim code, both bands, three corners."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cuyra import cover, datasheet, tuning
from cuyra.measure import MeasurementError

CORNERS = ("tt", "ss_hot", "ff_hot")
STYLES = {"tt": "-", "ss_hot": "--", "ff_hot": ":"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff output folder of the tuning bench")
    parser.add_argument("png", type=Path)
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    options = parser.parse_args(argv)

    tables = sorted((options.run / "spec" / "tuning").glob(f"*/{tuning.TABLE}"))
    try:
        if len(tables) != len(CORNERS) * len(cover.BANDS):
            raise MeasurementError(f"{len(tables)} tables in {options.run}, need "
                                   f"{len(CORNERS) * len(cover.BANDS)}")
        rows = [row for table in tables for row in datasheet.read_tuning(table)]
        grid = datasheet.tuning_grid(rows, CORNERS, tuple(cover.BANDS), cover.CODES, tuning.POINTS)
    except (MeasurementError, OSError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.5))
    for band, panel in zip(sorted(cover.BANDS), axes):
        low, high = cover.BANDS[band]
        panel.axhspan(low / 1e6, high / 1e6, color="0.9", label="band")
        for corner in CORNERS:
            for code in cover.CODES:
                vtune, mhz = grid[(corner, band, code)]
                panel.plot(vtune, mhz, STYLES[corner], marker=".", color=f"C{code}", linewidth=1,
                           label=f"code {code}" if corner == "tt" else None)
                if corner == "tt":
                    print(f"plot_tuning: tt, band {band}, code {code}: {mhz.min():.1f} to "
                          f"{mhz.max():.1f} MHz")
        for corner in CORNERS[1:]:
            panel.plot([], [], STYLES[corner], color="0.3", label=corner)
        panel.set_xlabel("VTUNE (V)")
        panel.set_ylabel("frequency (MHz)")
        panel.set_title(f"BAND = {band} (tt solid)", fontsize=10)
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=7, loc="upper left")

    figure.suptitle("Tuning curves, 20 ns runs with the gates on their oscillating mean (cover bench)",
                    fontsize=10)
    figure.text(0.01, 0.005, datasheet.run_note(options.commit, "make datasheet-tuning"), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(options.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
