"""doc/frequency_after_en.png: frequency after EN over 2 us at tt, both bands, from run 1 stretched."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cuyra import datasheet
from cuyra.measure import MeasurementError

DATA = "after_en.txt"
STOP = 2e-6
WINDOW = 5e-9
FINAL_SPAN = 200e-9
TOLERANCE = 0.002


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", type=Path, help="signoff output folder of the top bench")
    parser.add_argument("png", type=Path)
    parser.add_argument("--stop", type=float, default=STOP, help="length the runs must reach, in s")
    options = parser.parse_args(argv)

    results = {}
    for band in (0, 1):
        path = options.top / "spec" / "top" / f"tt_band_{band}" / DATA
        try:
            data = datasheet.read_startup(path, options.stop)
            results[band] = (path, datasheet.after_en(data, WINDOW, FINAL_SPAN, TOLERANCE))
        except (MeasurementError, OSError) as error:
            print(f"plot_frequency_after_en: band {band}: {error}", file=sys.stderr)
            return 1

    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for band, panel in zip((0, 1), axes):
        path, result = results[band]
        en, final = result["en"], result["final"]
        ns = lambda value: (value - en) * 1e9
        panel.axhspan((1 - TOLERANCE) * final / 1e6, (1 + TOLERANCE) * final / 1e6, color="C2",
                      alpha=0.2, label="settled +-0.2%")
        panel.axhline(final / 1e6, color="C2", linewidth=0.8,
                      label=f"settled {final / 1e6:.1f} MHz (last 200 ns)")
        panel.plot(ns(result["centres"]), result["values"] / 1e6, ".-", color="C0", markersize=2,
                   linewidth=0.6, label="mean over 5 ns windows")
        panel.axvline(ns(result["ready"]), color="C3", linestyle="--", linewidth=0.8,
                      label=f"READY {ns(result['ready']):.1f} ns")
        panel.axvline(ns(result["within"]), color="k", linestyle=":", linewidth=0.8,
                      label=f"within 0.2% from {ns(result['within']):.0f} ns")
        panel.set_xscale("log")
        panel.set_xlabel("time after EN (ns)")
        panel.set_ylabel("frequency (MHz)")
        panel.set_title(f"BAND = {band}", fontsize=10)
        panel.grid(True, which="both", linewidth=0.3)
        panel.legend(fontsize=7)
        print(f"plot_frequency_after_en: band {band}: settled {final / 1e6:.3f} MHz, READY "
              f"{ns(result['ready']):.1f} ns, within {TOLERANCE:.1%} from {ns(result['within']):.1f} ns, "
              f"first window {result['values'][0] / 1e6:.3f} MHz, "
              f"at READY + 10 ns {result['values'][result['centres'] > result['ready'] + 10e-9][0] / 1e6:.3f} MHz")

    figure.suptitle("Frequency after EN, tt, 1.8 V, 27 C, code 1, VTUNE = 0.9 V", fontsize=10)
    figure.text(0.01, 0.005, datasheet.run_note(results[0][0].parent.parent), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(options.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
