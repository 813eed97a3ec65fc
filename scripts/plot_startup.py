"""doc/startup.png: run 1 of the top deck at tt, low band, with the sequencer's outputs."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cuyra import datasheet
from cuyra.measure import MeasurementError, envelope

DATA = "waves.txt"
STOP = 150e-9
# final swing from the last 20 ns of run 1, where READY has long been high
FINAL_SPAN = 20e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff run folder of the top bench (tt_band_0)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    options = parser.parse_args(argv)

    path = options.run / DATA
    try:
        data = datasheet.read_startup(path, STOP)
        time, vdiff = data["time"], data["vdiff"]
        vddd = max(data["en"].max(), data["ready"].max())
        en = datasheet.edge_time(time, data["en"], vddd / 2)
        ready = datasheet.edge_time(time, data["ready"], vddd / 2, after=en)
        centres, swing = envelope(time, vdiff)
        final = swing[centres >= time[-1] - FINAL_SPAN].mean()
        t90 = datasheet.swing_time(time, vdiff, final, 0.9)
    except (MeasurementError, OSError) as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1

    ns = lambda value: (value - en) * 1e9
    figure, (tank, logic) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    tank.plot(ns(time), vdiff, color="0.65", linewidth=0.3, label="TANKP - TANKN")
    tank.plot(ns(centres), swing / 2, color="C0", linewidth=1.2, label="envelope (peak-to-peak / 2)")
    tank.plot(ns(centres), -swing / 2, color="C0", linewidth=1.2)
    tank.axvline(ns(t90), color="C3", linestyle="--", linewidth=0.8)
    tank.text(ns(t90) + 1, 0.85 * final / 2, f"90% swing\n{ns(t90):.1f} ns", color="C3", fontsize=8,
              va="top")
    tank.set_ylabel("differential tank voltage (V)")
    tank.legend(loc="lower right", fontsize=8)
    tank.set_title("Start-up from EN, tt, 1.8 V, 27 C, BAND = 0, code 1, VTUNE = 0.9 V", fontsize=10)

    for offset, name in enumerate(("ready", "hold", "fc", "en")):
        logic.plot(ns(time), data[name] / vddd + 1.5 * offset, color="k", linewidth=0.9)
    logic.set_yticks([1.5 * offset + 0.5 for offset in range(4)], ["READY", "HOLD", "FC", "EN"])
    logic.axvline(ns(ready), color="C3", linestyle="--", linewidth=0.8)
    logic.text(ns(ready) + 1, 0.3, f"READY {ns(ready):.1f} ns", color="C3", fontsize=8)
    logic.set_xlabel("time after EN (ns)")
    logic.set_xlim(ns(0), ns(time[-1]))
    for axes in (tank, logic):
        axes.grid(True, linewidth=0.3)

    figure.text(0.01, 0.005, datasheet.run_note(options.commit, "make datasheet-top datasheet-waves"), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(options.png, dpi=100)
    print(f"plot_startup: {options.png}: EN {en * 1e9:.2f} ns, 90% swing {ns(t90):.1f} ns and READY "
          f"{ns(ready):.1f} ns after EN, final swing {final * 1e3:.0f} mVppd")
    return 0


if __name__ == "__main__":
    sys.exit(main())
