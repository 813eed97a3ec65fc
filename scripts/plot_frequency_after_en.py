"""doc/frequency_after_en.png: frequency after EN over 2.5 us at tt, both bands, from the long run."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cuyra import datasheet, top_post
from cuyra.measure import MeasurementError, envelope, read_wrdata

EN = 0.15e-9
WINDOW = 5e-9
FINAL_SPAN = 200e-9
TOLERANCE = 0.002


def track(run):
    """Long-run figures and the frequency over 5 ns windows from 10% of the final swing on."""
    figures, _ = top_post.long_figures(run, EN, top_post.deck_vddd(run))
    data = read_wrdata(run / top_post.STARTUP, ["vdiff", "vready"])
    time, vdiff = data["time"], data["vdiff"]
    stop = time[-1]
    _, swing = envelope(time[time >= stop - FINAL_SPAN], vdiff[time >= stop - FINAL_SPAN])
    start = datasheet.swing_time(time, vdiff, swing.mean(), 0.1)
    count = int(np.floor((stop - start) / WINDOW))
    centres, values = datasheet.frequency_track(time, vdiff, start, start + count * WINDOW, WINDOW)
    final = figures["final_mhz"] * 1e6
    ready = top_post.ready_time(time, data["vready"], EN, top_post.deck_vddd(run) / 2)
    return {"final": final, "ready": ready,
            "within": datasheet.settle_into(centres, values, final, TOLERANCE),
            "centres": centres, "values": values}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("long", type=Path, help="signoff output folder of make longrun's top runs")
    parser.add_argument("png", type=Path)
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    options = parser.parse_args(argv)

    results = {}
    for band in (0, 1):
        try:
            run = top_post.single(options.long / "spec" / "top", [f"tt_band_{band}", f"tt_band_{band}[._]*"])
            results[band] = track(run)
        except (MeasurementError, OSError) as error:
            print(f"plot_frequency_after_en: band {band}: {error}", file=sys.stderr)
            return 1

    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for band, panel in zip((0, 1), axes):
        result = results[band]
        final = result["final"]
        ns = lambda value: (value - EN) * 1e9
        how = "gates at their DC level, fitted"
        panel.axhspan((1 - TOLERANCE) * final / 1e6, (1 + TOLERANCE) * final / 1e6, color="C2",
                      alpha=0.2, label="final +-0.2%")
        panel.axhline(final / 1e6, color="C2", linewidth=0.8, label=f"final {final / 1e6:.1f} MHz ({how})")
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
        after = result["values"][result["centres"] > result["ready"] + 10e-9][0]
        print(f"plot_frequency_after_en: band {band}: final {final / 1e6:.3f} MHz ({how}), READY "
              f"{ns(result['ready']):.1f} ns, within {TOLERANCE:.1%} from {ns(result['within']):.1f} ns, "
              f"first window {result['values'][0] / 1e6:.3f} MHz, at READY + 10 ns {after / 1e6:.3f} MHz")

    figure.suptitle("Frequency after EN, tt, 1.8 V, 27 C, code 1, VTUNE = 0.9 V, reltol = 1e-6",
                    fontsize=10)
    figure.text(0.01, 0.005, datasheet.run_note(options.commit, "make longrun"), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(options.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
