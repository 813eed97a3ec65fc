# Datasheet plots

The datasheet shows three plots of the whole VCO and one of the phase-noise model. The tuning curves of every trim code, the start-up from EN with the sequencer's outputs and the frequency over the first 2.5 us after EN are simulations in which vco_core is its extracted layout (Magic's netlist, capacitance only, fingers joined) and the other blocks (bias, buffer, sequencer cells, inductor models) are their schematics. The phase noise against offset is the model's, evaluated on the figures of the model bench's run. The datasheet's electrical table and the README's results table are written from one sign-off run by `make results-tables`.

The runs are too long for CI and are repeated by make. The PNGs are committed together with the scripts that draw them, and each names in its footnote the commit its run was made at and the command that made it.

```
make datasheet-runs                # about 40 min on 2 cores
make longrun                       # about 3 hours on 3 cores (doc/longrun.md)
make datasheet-plots COMMIT=hash   # seconds; fails if a run's output is missing
```

| Target | Runs | Writes |
|---|---|---|
| datasheet-top | `signoff sim signoff/vco.toml top --corner tt` | the top decks (run.sp) of both bands |
| datasheet-waves | run 1 of the low band's top deck again (`python3 -m cuyra.datasheet`), 150 ns | waves.txt |
| datasheet-tuning | `signoff sim datasheet/vco_datasheet.toml tuning --corner tt,ss_hot,ff_hot --at band=0,1` | tuning.csv in each run folder |
| longrun | run 1 to 2.5 us with reltol = 1e-6 (doc/longrun.md) | startup.txt and wake_gates.txt in each run folder |
| datasheet-plots | scripts/plot_tuning.py, scripts/plot_startup.py, scripts/plot_frequency_after_en.py, scripts/plot_phase_noise.py | doc/tuning_curves.png, doc/startup.png, doc/frequency_after_en.png, doc/phase_noise.png |
| results-tables | scripts/results_tables.py on `VALUES` (one or more values.csv) with `RUN` naming the run | the generated blocks of doc/datasheet.md and README.md |

The runs go to `build/datasheet` unless `DATASHEET_DIR` is given. The phase-noise plot reads the model bench's folders of a whole sign-off run (`build/signoff/vco/spec/model` unless `PHASE_NOISE_RUN` is given), and the frequency after EN reads make longrun's folders. The top run's exit status is ignored, so that a missed row does not stop the plots, and the next step fails if a deck is missing.

## Tuning curves

![Tuning curves](tuning_curves.png)

The `tuning` bench (cuyra/tuning.py) runs the cover bench's deck at 7 VTUNE points from 0.2 V to VDDA - 0.2 V for each trim code. Every point is an offset pass followed by a 20 ns run with the varactor gates started on their oscillating mean, and the frequency is read from 12 to 20 ns, exactly as the band_cover row reads its two ends. The bench prints one figure per point (f_c1_v3_mhz is code 1 at the fourth point) and writes tuning.csv into its run folder. A point that fails is reported, the others still run, and the bench exits with 1.

The grey band in each panel is the specified range. The curves flatten above about 1.1 V at every code because the varactors are then fully on one side of their C-V curve, so most of the tuning happens in the lower two thirds of VTUNE.

The picture is drawn from `make datasheet-tuning` at commit e5f82c7.

## Start-up

![Start-up from EN](startup.png)

This is run 1 of the top bench (code 1, VTUNE = VDDA/2, start-up from EN with the sequencer's cells) at tt in the low band. `signoff sim` writes the deck, and `cuyra.datasheet` rewrites it to run only run 1 with a wrdata of the tank nodes, EN, FC, HOLD and READY. The envelope is half the peak-to-peak of each whole cycle, and the 90% mark is taken against the mean swing of the last 20 ns of the same run (1.66 Vppd). It reads 32.7 ns after EN (commit e5f82c7), against 32.8 ns from the top bench's post-processing in the same run, which takes the final swing from the settled run and EN at 0.15 ns.

## Frequency after EN

![Frequency after EN](frequency_after_en.png)

`scripts/plot_frequency_after_en.py` reads make longrun's runs at tt in both bands. The frequency is the mean over consecutive 5 ns windows of the rising zero crossings of the differential tank voltage (`cuyra.datasheet.frequency_track`), starting once the swing has passed 10% of its final value. The final value is the long run's final_mhz (`cuyra.top_post.long_figures`), the frequency with the gates' mean at the settled run's gate level, and the time within 0.2% is the centre of the first window after which every window stays inside that band. The picture is drawn from `make longrun` at commit c949da3 with the readers of commit 4683d51.

## Phase noise

![Phase noise against offset](phase_noise.png)

`scripts/plot_phase_noise.py` evaluates the model's own functions (cuyra/phase_noise.py) from 10 kHz to 10 MHz at the worst point that the model bench names in its command.log, in both bands at tt. The tank, pair and tail terms are rebuilt from the printed R_TK, C_TOT, I_TAIL, F_pair and F_tail, with the temperature from the run's header.spice. The FM term takes the gate noise spectrum that the bench writes for that point (gate_spectrum_c<code>_<lo|hi>.txt, 5 points a decade) and the worst point's own tuning gain (kvco_worst_mhz_per_v). The script fails unless the rebuilt point gives the bench's printed pn_dbc, pn3_dbc and pn_fm_dbc at 1 MHz within 0.03 dB, because the printed figures are rounded to 4 or 5 digits. Model runs made before the bench printed kvco_worst_mhz_per_v (such as build/dev/model_new, which drew the committed picture) no longer load.

The picture in the project is drawn from the model bench's folders of .ci/run at commit 4683d51 (`scripts/plot_phase_noise.py build/signoff/vco/spec/model doc/phase_noise.png --commit 4683d51`).

## Results tables

`scripts/results_tables.py` reads the rows of signoff/vco.toml (with its included limits) and signoff/vco_core.toml, the open items in signoff/pending and the grouping in datasheet/results_rows.toml, and rewrites the block between the results markers in doc/datasheet.md and in README.md. Every row of the configurations must be in a group or on the omit list, every group must have a value at every corner, band and sample that its rows are run at, and a row on the open items list is shown as open whatever its figures. A missing file or marker, a garbled number or a row without a value stops the script with exit 1 before either file is written. A row known to be absent from the run (for example one whose bench did not exist yet) must be named with `NOT_RUN`, and it is shown as "not run".

The source column follows the bench. The model bench's rows are "model", rows of a bench whose cells (or whose deck and its project includes) hold vco_core or vco_top are "extracted layout", the benches of the buffer, the inductors and the sequencer's cells are "schematic", and the benches with no corners (the sequencer's RTL bench, reset test and flow) are "RTL/flow".

## Runs

| Date (UTC) | Run | Folder | Time | Result |
|---|---|---|---|---|
| 2026-12-24 10:43 | datasheet-top | build/helper_plots/datasheet/top | 246 s on 2 cores | decks written; verdict failed on wake_frequency (+0.27%, +0.38%), as expected |
| 2026-12-24 10:53 | datasheet-waves | build/helper_plots/datasheet/top/spec/top/tt_band_* | 1985 s on 3 cores (150 ns run 3 min, 2 us runs 33 min each) | all three finished, ngspice exit 0 |
| 2026-12-24 11:01 | tuning bench without `--at band=0,1` | build/helper_plots/tuning_probe | seconds | failed: $SIGNOFF_BAND is not set, because no row sweeps band for this bench; the target now passes `--at band=0,1` |
| 2026-12-24 11:03 | tuning bench at tt, band 0 only | build/helper_plots/tuning_smoke | 920 s on 1 core (28 points) | passed; same numbers as the full run below |
| 2026-12-24 13:56 | datasheet-tuning | build/helper_plots/datasheet/tuning | stopped | the session ended before it wrote tuning.csv; not used |
| 2026-12-24 15:36 | `scripts/plot_phase_noise.py build/dev/corners/spec/model doc/phase_noise.png` | build/dev/corners/spec/model/tt_band_0, tt_band_1 | 1.3 s on 1 core | passed; -116.52 and -111.95 dBc/Hz at 1 MHz (three terms -120.90 and -117.61, FM -118.49 and -113.33), the bench's own figures |
| 2026-12-24 15:37 | `scripts/results_tables.py build/signoff/vco/spec/values.csv` with no rows named absent | build/helper_ds (copies of both files) | under 1 s | failed as it should, exit 1: row phase_noise has no value in the run; the copies were left unchanged |
| 2026-12-24 15:37 | `make results-tables VALUES=build/signoff/vco/spec/values.csv RUN=... NOT_RUN=...` (ten rows: the model's three, the sequencer's five, wake_buffer_peaking, and core_tail_filter, which is vco_core's and lives in a values.csv that this run did not write) | build/signoff/vco/spec/values.csv | under 1 s | passed; 54 lines: 37 met, 4 open, 2 stretch rows missed, 11 not run. The tables in doc/datasheet.md and README.md are this run's until the next CI run |
| 2026-12-24 15:40 | `make datasheet-tuning DATASHEET_DIR=build/ds_final`, after the change of C_S | build/ds_final/tuning | 1841 s on 3 cores | passed, exit 0; 168 points, none failed |
| 2026-12-24 15:59 | `scripts/plot_phase_noise.py build/dev/model_new/spec/model doc/phase_noise.png`, after the change of C_S (model run of `signoff sim signoff/vco.toml model --corner tt` at 15:34) | build/dev/model_new/spec/model/tt_band_0, tt_band_1 | seconds | passed; -116.52 and -111.95 dBc/Hz at 1 MHz (three terms -120.90 and -117.61, FM -118.49 and -113.33), the bench's own figures |
| 2026-12-24 16:10 | `make datasheet-top DATASHEET_DIR=build/ds_final`, after the change of C_S | build/ds_final/top | part of the 1982 s below | decks written; verdict failed on wake_frequency (+0.28%, +0.39%), as expected |
| 2026-12-24 16:14 | `make datasheet-waves DATASHEET_DIR=build/ds_final` | build/ds_final/top/spec/top/tt_band_* | 1982 s with the top run before it, on 3 cores | all three finished, exit 0 |
| 2026-12-24 16:21 | `scripts/plot_tuning.py build/ds_final/tuning doc/tuning_curves.png` | build/ds_final/tuning | seconds | passed; at tt code 1 spans 2265.5 to 2604.5 MHz (low band) and 2655.4 to 3248.8 MHz (high band) |
| 2026-12-24 16:43 | `scripts/plot_startup.py` and `scripts/plot_frequency_after_en.py` on build/ds_final | build/ds_final/top | seconds | passed; 90% swing 32.1 ns and READY 75.6 ns after EN; settled 2565.0 and 3187.9 MHz, within 0.2% from 79.1 and 80.1 ns |
| 2026-12-24 18:30 | `scripts/results_tables.py` on the two values.csv of .ci/run at commit d4b5922 (copied to build/ci_values) | build/ci_values | under 1 s | passed; 54 lines: 49 met, 1 stretch met, 2 stretch lines missed (the start-up stretch goal of 40 ns, 3 of its 8 values above it, worst 53.8 ns at ss_cold in the high band), 2 open (wake_frequency and its mismatch row). The tables in doc/datasheet.md and README.md are this run's |
| 2026-12-25 02:16 | datasheet-top, the 150 ns waves run and `make datasheet-tuning DATASHEET_JOBS=2` at commit e5f82c7 (the steps of datasheet-runs, by hand) | a worktree's build/datasheet | about 75 min on 2 cores beside other runs | top decks written; waves exit 0; tuning passed, 168 points, none failed |
| 2026-12-25 02:43 | `scripts/plot_startup.py` on that run | build/datasheet/top/spec/top/tt_band_0 | seconds | passed; 90% swing 32.7 ns and READY 75.6 ns after EN, final swing 1661 mVppd |
| 2026-12-25 03:30 | `scripts/plot_tuning.py` on that run | build/datasheet/tuning | seconds | passed; at tt code 1 spans 2263.5 to 2601.2 MHz (low band) and 2645.3 to 3230.1 MHz (high band) |
| 2026-12-25 02:10 to 06:03 | `make longrun` at commit c949da3 | a worktree's build/signoff/longrun/top | about 3.6 h of CPU time per run, three runs on 3 cores | all three ngspice runs exit 0; the target's own reader (then still the first version) failed on every run; the readers of commit 4683d51 give the figures in the Long run record |
| 2026-12-25 06:08 | `scripts/plot_frequency_after_en.py` on that run, `--commit c949da3` | build/signoff/longrun/top | seconds | passed; final 2559.05 and 3163.57 MHz, within 0.2% from 80.6 and 81.2 ns |
| 2026-12-25 06:00 | `scripts/plot_phase_noise.py` on the model folders of .ci/run at commit 4683d51 | build/signoff/vco/spec/model | seconds | passed; -116.49 and -112.06 dBc/Hz at 1 MHz (three terms -120.76 and -117.62, FM -118.52 and -113.47) |
| 2026-12-25 06:00 | `scripts/results_tables.py` on the two values.csv of .ci/run at commit 4683d51 | build/signoff/vco and vco_core | under 1 s | first failed, exit 1, because iref_powerdown and oxide_all were in no group; with their groups added, 57 lines: 52 met, 2 stretch met, 1 stretch missed (startup_stretch, 40.11 ns at ss_cold in the high band), 2 open (wake_frequency at ss_hot) |

Every plot in doc/ was redrawn in the session of 2026-12-25 from the runs in the last rows, and its footnote names the commit and command.
