"""Writes top/startup.txt and top/settled.txt, the top deck's files with known answers.

A 500 MHz tank signal is sampled 10 times a cycle, a half sample off its
zero crossings, so every peak is a sample. Run 1: EN at 10 ns, swing 1.1 Vppd growing as
1 - exp(-t / 8 ns), so t90 = 8 ns * ln 10 = 18.42 ns after EN, and READY
crossing 0.9 V at 80 ns (70 ns after EN), then ten whole cycles until the
run ends at 100 ns. Run 2 lasts 72 ns, and its swing steps from 1.02 to 0.98
times 1.1 Vppd at 52 ns, so the ripple from 35 to 70 ns is 4.0%. Both runs
are at exactly 500 MHz, so the frequency after READY is 0.0% off.
"""

import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).parent / "top"
FREQUENCY = 500e6
STEP = 0.2e-9
PHASE = math.pi / 10
PEAK = 0.55


def carrier(t):
    return np.sin(2 * math.pi * FREQUENCY * t + PHASE)


def write(path, columns):
    time = columns[0]
    with path.open("w") as out:
        for row in range(len(time)):
            fields = []
            for column in columns[1:]:
                fields += [time[row], column[row]]
            out.write("".join(f" {value:.8e} " for value in fields) + "\n")


def main():
    FOLDER.mkdir(exist_ok=True)

    t = np.arange(0, 500 + 1) * STEP
    growth = np.where(t >= 10e-9, 1 - np.exp(-(t - 10e-9) / 8e-9), 0.0)
    amplitude = np.maximum(PEAK * growth, 1e-4)
    ready = np.clip((t - 79.75e-9) / 0.5e-9, 0, 1) * 1.8
    write(FOLDER / "startup.txt", [t, amplitude * carrier(t), ready])

    t = np.arange(0, 360 + 1) * STEP
    amplitude = PEAK * np.where(t < 52e-9, 1.02, 0.98)
    vdiff = amplitude * carrier(t)
    write(FOLDER / "settled.txt", [t, vdiff, 0.5 * vdiff])


if __name__ == "__main__":
    main()
