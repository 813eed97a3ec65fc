"""Start-up and READY figures of the top deck, from the files it writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cuyra.measure import (MeasurementError, envelope, read_wrdata, rising_crossings,
                           ripple_pct, settle_time)

STARTUP = "startup.txt"
SETTLED = "settled.txt"
EN_NS = 10.0

# The settled run starts from a kick as well, so only its second half counts.
SETTLED_FROM = 0.5


def settled_envelope(data):
    time, vdiff = data["time"], data["vdiff"]
    inside = time >= time[0] + SETTLED_FROM * (time[-1] - time[0])
    _, swing = envelope(time[inside], vdiff[inside])
    if len(swing) < 2:
        raise MeasurementError("settled run holds fewer than two whole cycles")
    return swing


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

    t90_ns = (t90 - en_time) * 1e9
    ready_ns = (ready - en_time) * 1e9
    return {
        "t90_ns": t90_ns,
        "ready_ns": ready_ns,
        "ready_margin_ns": ready_ns - t90_ns,
        "ripple_pct": ripple_pct(final_swing),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--en-ns", type=float, default=EN_NS, help="time at which EN rises in run 1")
    options = parser.parse_args(argv)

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
