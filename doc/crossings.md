# Crossings

The lock's corners pair slow transistors with high passives and fast ones with low passives, at the supply and temperature that make each row hardest. The specification's ranges also allow the other pairings, so each block's shortest benches were run once at five more corners, defined in crossings/vco_crossings.toml:

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 85 C | low |
| ss_lowrc_cold | ss | 1.62 V | 0 C | low |
| ss_lowrc_hot | ss | 1.62 V | 85 C | low |
| ff_highrc_cold | ff | 1.98 V | 0 C | high |
| ff_highrc_hot | ff | 1.98 V | 85 C | high |

Slow and cold with high passives is the lock's ss_cold, which CI runs. The inductors are lumped models with no process or temperature dependence and were not run again.

## How it was run

`make crossings CROSSING_JOBS=6` on 2026-12-24 at commit 8385894, with vco_core extracted from its layout (capacitance only, fingers joined) and the other blocks on their schematics. It runs, in turn, `signoff sim -j 6 --out build/crossings/BENCH crossings/vco_crossings.toml BENCH --corner ff_lowv_hot,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot --samples 0` for kgain, tailfilter, cover, buf, pd, seq_cells and top, and took 15 minutes. Each row is judged at every crossing, including the rows that the specification states at one corner only. The first run of the crossings, on the schematic before the core was drawn, is in the history of this file.

## Results

Two figures (low band, high band) where the row runs in both bands.

| Row | Unit | ff_lowv_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|
| loop_gain (at least 2.5) | | 3.45, 3.05 | 3.86, 3.47 | 3.22, 2.92 | 3.99, 3.70 | 3.30, 3.00 |
| tail_filter (0.9 to 1.1) | | 1.034, 1.052 | 1.052, 1.062 | 1.029, 1.037 | 0.991, 1.002 | 0.967, 0.972 |
| band_cover (at least 0) | MHz | 34.9, 143.2 | 57.4, 184.3 | 47.1, 167.1 | 59.2, 191.1 | 52.8, 169.3 |
| buffer_swing_sized (at least 480) | mV | 690 | 684 | 690 | 896 | 918 |
| buffer_current (1.5 to 2) | mA | 1.73 | 1.73 | 1.72 | 1.78 | 1.78 |
| buffer_input_cap (at most 40) | fF | 30.1 | 29.8 | 28.9 | 32.3 | 31.4 |
| powerdown_current (at most 2) | uA | 1.40 | 0.14 | 0.82 | 0.05 | 1.60 |
| sequencer_ready (at most 80) | ns | 72.9 | 73.3 | 73.2 | 72.7 | 72.7 |
| startup (at most 100) | ns | 32.0, 32.2 | 32.4, 35.8 | 32.3, 32.5 | 31.7, 31.6 | 31.5, 31.6 |
| buffer_swing (at least 400) | mV | 715, 715 | 713, 713 | 728, 727 | 923, 927 | 957, 960 |
| supply_current (at most 9) | mA | 6.80, 5.39 | 6.74, 5.35 | 6.76, 5.36 | 7.05, 5.58 | 7.10, 5.62 |
| in_band_typical (within 4, at tt) | % | 5.75, 3.09 | 4.42, 0.97 | 4.54, 1.06 | 1.56, 3.51 | 1.24, 2.95 |
| ready_after_swing (at least 0) | ns | 43.7, 43.6 | 43.7, 40.3 | 43.6, 43.5 | 43.9, 44.0 | 44.1, 44.1 |
| amplitude_stability (at most 5) | % | 0.06, 0.16 | 0.06, 0.08 | 0.06, 0.08 | 0.04, 0.13 | 0.02, 0.13 |
| ready_time (at most 100) | ns | 75.7 | 76.0 | 76.0 | 75.6 | 75.6 |
| oxide_stress (at most 1.98) | V | 1.16, 1.15 | 1.25, 1.24 | 1.26, 1.25 | 1.20, 1.19 | 1.21, 1.20 |
| tail_settle (at most 3) | % | 0.78, 0.66 | 0.12, 0.79 | 0.08, 0.45 | 1.23, 1.14 | 1.95, 2.04 |
| wake_frequency (within 0.2) | % | -0.02, -0.03 | 0.89, 1.28 | 0.70, 1.00 | 0.03, 0.04 | -0.02, -0.02 |
| settled_run_valid, settled_hold_off (at most 0.1) | V | 0.002, 0.013 | 0.003, 0.015 | 0.002, 0.014 | 0.003, 0.019 | 0.003, 0.017 |

Every block works at every crossing, and every binding row of the specification that has a bench is met there (the phase-noise row waits for the model). The least cover margin is 34.9 MHz, in the low band at ff_lowv_hot.

Two rows miss, neither of them a case that a block mends here:

- in_band_typical is the specification's row at typical alone. At the crossings code 1 at mid tuning moves by up to 5.7%, which the trim code takes up (band_cover holds at every crossing).
- wake_frequency misses at the slow crossings, as it does at the lock's ss_hot and ss_cold. The reference settles only after FC falls there, and the row stays in signoff/pending with its attempts.
