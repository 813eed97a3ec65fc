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

`make crossings CROSSING_JOBS=5` on 2026-12-24, on the schematic with estimated wire loads, at commit 14f94f7 (the wake-up circuit of attempt 3 in doc/notes/varbias-ss-hot-wake.md). It runs, in turn, `signoff sim -j 5 --out build/crossings/BENCH crossings/vco_crossings.toml BENCH --corner ff_lowv_hot,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot --samples 0` for kgain, tailfilter, cover, buf, pd, seq_cells and top. Each row is judged at every crossing, including the rows that the specification states at one corner only.

## Results

Two figures (low band, high band) where the row runs in both bands.

| Row | Unit | ff_lowv_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|
| loop_gain (at least 2.5) | | 3.54, 3.13 | 3.94, 3.57 | 3.32, 3.01 | 4.01, 3.76 | 3.33, 3.06 |
| tail_filter (0.9 to 1.1) | | 1.011, 0.998 | 1.036, 1.030 | 1.013, 0.998 | 0.976, 0.952 | 0.955, 0.922 |
| band_cover (at least 0) | MHz | 38.7, 127.7 | 63.2, 174.4 | 51.2, 155.1 | 19.8, 165.2 | 13.3, 151.1 |
| buffer_swing_sized (at least 480) | mV | 690 | 684 | 690 | 896 | 918 |
| buffer_current (1.5 to 2) | mA | 1.73 | 1.73 | 1.72 | 1.78 | 1.78 |
| buffer_input_cap (at most 40) | fF | 30.1 | 29.7 | 28.9 | 32.3 | 31.4 |
| powerdown_current (at most 2) | uA | 1.40 | 0.14 | 0.82 | 0.05 | 1.60 |
| sequencer_ready (at most 80) | ns | 72.9 | 73.3 | 73.2 | 72.7 | 72.7 |
| startup (at most 100) | ns | 31.9, 32.0 | 33.9, 46.7 | 32.6, 35.4 | 31.6, 31.5 | 31.5, 31.5 |
| buffer_swing (at least 400) | mV | 723, 727 | 722, 729 | 739, 743 | 927, 933 | 962, 966 |
| supply_current (at most 9) | mA | 6.80, 5.39 | 6.74, 5.35 | 6.75, 5.37 | 7.05, 5.59 | 7.10, 5.62 |
| in_band_typical (within 4, at tt) | % | 6.15, 4.49 | 4.79, 2.25 | 4.95, 2.37 | 0.05, 1.68 | -0.26, 1.17 |
| ready_after_swing (at least 0) | ns | 43.8, 43.7 | 42.1, 29.4 | 43.4, 40.6 | 44.0, 44.1 | 44.1, 44.1 |
| amplitude_stability (at most 5) | % | 0.04, 0.08 | 0.07, 0.10 | 0.08, 0.09 | 0.07, 0.06 | 0.07, 0.07 |
| ready_time (at most 100) | ns | 75.7 | 76.0 | 76.0 | 75.6 | 75.6 |
| oxide_stress (at most 1.98) | V | 1.17, 1.16 | 1.26, 1.26 | 1.27, 1.27 | 1.21, 1.20 | 1.22, 1.21 |
| tail_settle (at most 3) | % | 0.29, 0.24 | 1.39, 1.23 | 0.71, 0.77 | 0.10, 0.60 | 1.01, 1.27 |
| wake_frequency (within 0.2) | % | -0.05, -0.07 | 0.71, 1.02 | 0.58, 0.82 | 0.01, 0.02 | -0.04, -0.05 |
| settled_run_valid, settled_hold_off (at most 0.1) | V | 0.001, 0.022 | 0.001, 0.024 | 0.001, 0.022 | 0.001, 0.028 | 0.001, 0.026 |

Every block works at every crossing, and every binding row of the specification that has a bench is met there (the phase-noise row waits for the model). The least cover margin, 13.3 MHz in the low band at ff_highrc_hot, is as small as the lock's worst (13.1 MHz at ss_hot) and below the 25 MHz budget, but above the limit.

Three rows miss, none of them a case that a block mends here:

- in_band_typical is the specification's row at typical alone. At the crossings code 1 at mid tuning moves by up to 6.2%, which the trim code takes up (band_cover holds at every crossing).
- wake_frequency misses at the slow crossings, as it does at the lock's ss_hot and ss_cold. The reference settles only after FC falls there, and the row stays in signoff/pending with its attempts.
- startup_stretch (40 ns, a stretch row that gates nothing) reads 46.7 ns at ss_lowrc_cold in the high band.
