# Verification

Every landing runs `.ci/run`, which installs what the checks need and runs `make check`. That target builds the leaf netlists, the co-simulation library, the drawn blocks' layouts and their merged extractions, runs the Python tests and the logic testbench in Icarus (`make test`), and then runs `signoff run` on the six configurations side by side: `paisa` (the whole circuit and every locked row) with all cores, and `paisa_crossings` (the calibration at three crossings) and the four drawn blocks' own configurations with two jobs each. The last step prints the pending list.

## What each configuration runs

| Configuration | Testbench | Corners | Runs | What it holds |
|---|---|---|---|---|
| paisa | cal | tt, slow, fast | 5 seeds each | the whole modulator from power-up through calibration and MEAS |
| paisa | dc | tt, slow, fast | 1 each | the whole modulator, calibration and then ±0.4 FS for 500 cycles each |
| paisa | agreement | tt, slow, fast | 1 each | block runs, a transistor idle run of the whole modulator and the model's idle run |
| paisa | model | tt, slow, fast | 1 each | block runs and the model's tone run over 32768 samples |
| paisa | hyst | tt, slow, fast | 20 seeds each | comparator and bias |
| paisa | offset | tt, slow, fast | 20 seeds each | first integrator, DAC1 and bias at DC, 16 operating points a seed |
| paisa | stability, startup, dac, inpath | tt, slow, fast | 1 each | block testbenches |
| paisa | logic, flow | none | 1 | calibration logic around the model in Icarus, and through OpenROAD |
| paisa | faults | as their rows | | ota_miller_cap (stability), decision_early (logic), rcal_stub (model) |
| paisa_int1 | stability | tt, slow, fast | 1 each | the drawn core extracted, and the layout fault |
| paisa_crossings | cal | three crossings | 1 each | the whole modulator |
| paisa_comp | hyst | tt, slow, fast | 20 seeds each | the drawn comparator fed by the drawn bias, both extracted, with their DRC and LVS |
| paisa_bias | startup | tt, slow, fast | 1 each | the drawn bias loaded by two drawn comparators, both extracted, with their DRC and LVS |
| paisa_dac | dac | tt, slow, fast | 1 each | the drawn DAC extracted, with its DRC and LVS |

The whole-loop runs (cal, dc, agreement and the crossings' cal) take nearly all of the time. A whole-loop clock cycle costs 90 to 130 timepoints, because every comparator decision and clock edge forces small steps, and each timepoint solves the full modulator.

## Cost reductions

Release 0.3's clean-clone run took 72 minutes on one 8-core machine and 191 minutes on another, against the 120 minutes that CI has. The following changes cut the cost without changing what a row measures.

- **Merged extraction of the core.** Magic writes every finger and every dummy of the drawn core as a device of its own (203 MOS where the schematic has 53). `python/paisa_merge.py` merges parallel fingers into one device of their summed width with nf, and leaves shorted dummies out. Every parasitic capacitance is kept. signoff simulates this netlist after matching it against the schematic. A single device of the summed width keeps the mismatch of the whole gate area, because the kit's mismatch terms scale with 1/sqrt(W·L) of the instance. The cal testbench at tt took 1241 CPU-s with Magic's fingers and 777 CPU-s merged (−37%), and its figures agree to five digits.
- **Own rows on the existing samples.** `comparator_clean_edges` and `meas_v1_hold` now take the cal testbench's five seeds at each corner, and `hysteresis_common_mode` and `comparator_input_step` the hyst testbench's twenty. Every sample must meet them, which is stricter than the nominal run, and three nominal cal runs and three nominal hyst runs are gone.
- **A shorter cal deck.** The cal testbench raises MEAS at 4.8 µs instead of 5.2 µs and ends at 6.4 µs instead of 6.8 µs. A calibration within its 160-cycle limit ends by 4.7 µs. At tt without mismatch it read the same code, cycles and Δ, and a residual of 2.1909% against 2.19088%, in 742 CPU-s against 777.
- **Tried and taken back: a shorter dc deck.** Starting the dc levels at 4.8 µs instead of 6 µs saves about 77 cycles of each dc run, but in the clean-clone run of commit 0ce95da it moved the DC error from 0.395, 0.093 and 1.122% FS to 0.895, 1.093 and 1.378% FS at tt, slow and fast. The mean over 400 cycles carries the integrators' states at both ends of its window, so it moves with the loop's phase when the level starts. The row was still met, but it no longer measured the same thing, so the dc levels start at 6 µs again.
- **The agreement testbench.** The transistor idle run moved from the `model` testbench to `agreement`, so the Rcal fault, which reruns `model_sndr` at every corner, no longer repeats a whole-loop transient. The idle deck also stops 502 cycles after CAL_DONE instead of 650 cycles after reset release, which ends it at about 11.8 µs instead of 12.4 µs with the same bits.

## Run costs

The tables below come from the run folders of one `make check`. Each long deck prints ngspice's total analysis time and its timepoint count with `rusage`. That timer follows the wall clock in this ngspice build, so on a fully loaded machine it reads above the CPU time; on an idle core the cal testbench at tt read 753 s against 742 CPU-s of user and system time.

The run behind these tables is `.ci/run` on a clean clone of commit f9c9158 on 8 cores, 2026-12-23, 14:35 to 15:09 UTC (34 minutes, exit 0), with `paisa` ending SIGNOFF OPEN on its one pending row and every other configuration SIGNOFF PASS. The spec check of `paisa` took 30 minutes and its faults about 3, while the five other configurations ran beside it (`paisa_crossings` 11 minutes). The runs add up to about 236 minutes of wall time. The whole-loop runs cost 4.2 to 6.9 ms of ngspice time per timepoint in this run against 11 to 16 ms in release 0.3's closing run of commit 0ce95da (77 minutes), with about the same timepoint counts. The machine was started anew between the two runs and the cause of that factor was not measured, so the 34 minutes says little about another host. The command testbenches (agreement, model) print ngspice's time only for their transistor idle run, and the flow, logic and short decks print none.

Release 0.3's CI (commit 722e717) was not run again on this machine. Its cal testbench at tt took 1241 CPU-s here (the same deck on commit 49ce62d), against about 1430 s for an average cal run in the 191-minute run of 722e717, which puts this machine at about 1.15 times that one's speed and release 0.3's CI at roughly 165 minutes here. That estimate is a scaling, not a measurement.

<!-- run costs: generated by tools/run_costs.py -->
### Phases

| Configuration | Phase | Runs | Span (min) | Longest run | Longest run (min) | Wall, sum (min) |
|---|---|---|---|---|---|---|
| paisa | spec | 158 | 30.0 | dc slow | 18.9 | 206.9 |
| paisa | faults/decision_early | 1 | 0.6 | logic tt | 0.6 | 0.6 |
| paisa | faults/ota_miller_cap | 3 | 0.3 | stability slow | 0.2 | 0.5 |
| paisa | faults/rcal_stub | 3 | 2.6 | model slow | 1.3 | 3.9 |
| paisa_bias | spec | 3 | 1.0 | startup slow | 0.7 | 1.7 |
| paisa_comp | spec | 3 | 2.3 | hyst tt | 1.4 | 3.7 |
| paisa_crossings | spec | 3 | 11.1 | cal rc_low_cold | 7.1 | 18.2 |
| paisa_dac | spec | 3 | 0.3 | dac slow | 0.3 | 0.6 |
| paisa_int1 | spec | 3 | 0.8 | stability slow | 0.5 | 1.2 |

### Testbenches

| Configuration | Phase | Testbench | Corner | Runs | Wall, longest (min) | Wall, sum (min) | ngspice time, sum (min) | Timepoints, sum | ngspice time per timepoint (ms) |
|---|---|---|---|---|---|---|---|---|---|
| paisa | spec | agreement | fast | 1 | 7.1 | 7.1 | 6.3 | 90327 | 4.2 |
| paisa | spec | agreement | slow | 1 | 8.4 | 8.4 | 7.5 | 102597 | 4.4 |
| paisa | spec | agreement | tt | 1 | 8.2 | 8.2 | 7.4 | 98766 | 4.5 |
| paisa | spec | cal | fast | 5 | 4.2 | 19.7 | 19.6 | 248492 | 4.7 |
| paisa | spec | cal | slow | 5 | 5.6 | 27.4 | 27.3 | 268712 | 6.1 |
| paisa | spec | cal | tt | 5 | 6.5 | 30.0 | 29.7 | 258178 | 6.9 |
| paisa | spec | dac | fast | 1 | 0.1 | 0.1 |  |  |  |
| paisa | spec | dac | slow | 1 | 0.1 | 0.1 |  |  |  |
| paisa | spec | dac | tt | 1 | 0.1 | 0.1 |  |  |  |
| paisa | spec | dc | fast | 1 | 16.6 | 16.6 | 16.5 | 166238 | 6.0 |
| paisa | spec | dc | slow | 1 | 18.9 | 18.9 | 18.8 | 183719 | 6.2 |
| paisa | spec | dc | tt | 1 | 17.2 | 17.2 | 17.1 | 178700 | 5.7 |
| paisa | spec | flow | tt | 1 | 1.3 | 1.3 |  |  |  |
| paisa | spec | hyst | fast | 20 | 0.9 | 13.1 | 4.5 | 741300 | 0.4 |
| paisa | spec | hyst | slow | 20 | 0.8 | 13.3 | 4.8 | 741300 | 0.4 |
| paisa | spec | hyst | tt | 20 | 0.9 | 15.0 | 5.5 | 741300 | 0.4 |
| paisa | spec | inpath | fast | 1 | 0.1 | 0.1 |  |  |  |
| paisa | spec | inpath | slow | 1 | 0.0 | 0.0 |  |  |  |
| paisa | spec | inpath | tt | 1 | 0.1 | 0.1 |  |  |  |
| paisa | spec | logic | tt | 1 | 0.5 | 0.5 |  |  |  |
| paisa | spec | model | fast | 1 | 1.4 | 1.4 |  |  |  |
| paisa | spec | model | slow | 1 | 1.4 | 1.4 |  |  |  |
| paisa | spec | model | tt | 1 | 1.4 | 1.4 |  |  |  |
| paisa | spec | offset | fast | 20 | 0.1 | 1.4 |  |  |  |
| paisa | spec | offset | slow | 20 | 0.1 | 1.4 |  |  |  |
| paisa | spec | offset | tt | 20 | 0.1 | 1.5 |  |  |  |
| paisa | spec | stability | fast | 1 | 0.1 | 0.1 |  |  |  |
| paisa | spec | stability | slow | 1 | 0.2 | 0.2 |  |  |  |
| paisa | spec | stability | tt | 1 | 0.2 | 0.2 |  |  |  |
| paisa | spec | startup | fast | 1 | 0.2 | 0.2 | 0.2 | 26029 | 0.5 |
| paisa | spec | startup | slow | 1 | 0.2 | 0.2 | 0.2 | 26030 | 0.5 |
| paisa | spec | startup | tt | 1 | 0.2 | 0.2 | 0.2 | 26037 | 0.4 |
| paisa | faults/decision_early | logic | tt | 1 | 0.6 | 0.6 |  |  |  |
| paisa | faults/ota_miller_cap | stability | fast | 1 | 0.2 | 0.2 |  |  |  |
| paisa | faults/ota_miller_cap | stability | slow | 1 | 0.2 | 0.2 |  |  |  |
| paisa | faults/ota_miller_cap | stability | tt | 1 | 0.2 | 0.2 |  |  |  |
| paisa | faults/rcal_stub | model | fast | 1 | 1.3 | 1.3 |  |  |  |
| paisa | faults/rcal_stub | model | slow | 1 | 1.3 | 1.3 |  |  |  |
| paisa | faults/rcal_stub | model | tt | 1 | 1.3 | 1.3 |  |  |  |
| paisa_bias | spec | startup | fast | 1 | 0.4 | 0.4 | 0.4 | 26029 | 1.0 |
| paisa_bias | spec | startup | slow | 1 | 0.7 | 0.7 | 0.5 | 26030 | 1.2 |
| paisa_bias | spec | startup | tt | 1 | 0.5 | 0.5 | 0.5 | 26037 | 1.1 |
| paisa_comp | spec | hyst | fast | 1 | 1.0 | 1.0 | 0.4 | 37065 | 0.6 |
| paisa_comp | spec | hyst | slow | 1 | 1.3 | 1.3 | 0.4 | 37065 | 0.6 |
| paisa_comp | spec | hyst | tt | 1 | 1.4 | 1.4 | 0.4 | 37065 | 0.7 |
| paisa_crossings | spec | cal | fast_hot_low_supply | 1 | 5.2 | 5.2 | 5.2 | 49478 | 6.3 |
| paisa_crossings | spec | cal | rc_high_hot | 1 | 5.8 | 5.8 | 5.7 | 48441 | 7.1 |
| paisa_crossings | spec | cal | rc_low_cold | 1 | 7.1 | 7.1 | 7.1 | 54286 | 7.8 |
| paisa_dac | spec | dac | fast | 1 | 0.2 | 0.2 |  |  |  |
| paisa_dac | spec | dac | slow | 1 | 0.3 | 0.3 |  |  |  |
| paisa_dac | spec | dac | tt | 1 | 0.1 | 0.1 |  |  |  |
| paisa_int1 | spec | stability | fast | 1 | 0.3 | 0.3 |  |  |  |
| paisa_int1 | spec | stability | slow | 1 | 0.5 | 0.5 |  |  |  |
| paisa_int1 | spec | stability | tt | 1 | 0.4 | 0.4 |  |  |  |

### Every run

| Configuration | Phase | Testbench | Corner | Sample | Wall (min) | ngspice time (min) | Timepoints |
|---|---|---|---|---|---|---|---|
| paisa | spec | agreement | fast |  | 7.1 | 6.3 | 90327 |
| paisa | spec | agreement | slow |  | 8.4 | 7.5 | 102597 |
| paisa | spec | agreement | tt |  | 8.2 | 7.4 | 98766 |
| paisa | spec | cal | fast | 1 | 4.0 | 3.9 | 49381 |
| paisa | spec | cal | fast | 2 | 3.7 | 3.7 | 47647 |
| paisa | spec | cal | fast | 3 | 3.8 | 3.8 | 50673 |
| paisa | spec | cal | fast | 4 | 4.0 | 4.0 | 50954 |
| paisa | spec | cal | fast | 5 | 4.2 | 4.1 | 49837 |
| paisa | spec | cal | slow | 1 | 5.6 | 5.6 | 53371 |
| paisa | spec | cal | slow | 2 | 5.6 | 5.5 | 53562 |
| paisa | spec | cal | slow | 3 | 5.5 | 5.4 | 54194 |
| paisa | spec | cal | slow | 4 | 5.3 | 5.3 | 53470 |
| paisa | spec | cal | slow | 5 | 5.5 | 5.4 | 54115 |
| paisa | spec | cal | tt | 1 | 5.8 | 5.8 | 51131 |
| paisa | spec | cal | tt | 2 | 6.0 | 5.9 | 51386 |
| paisa | spec | cal | tt | 3 | 6.5 | 6.4 | 53034 |
| paisa | spec | cal | tt | 4 | 6.0 | 6.0 | 51373 |
| paisa | spec | cal | tt | 5 | 5.8 | 5.7 | 51254 |
| paisa | spec | dac | fast |  | 0.1 |  |  |
| paisa | spec | dac | slow |  | 0.1 |  |  |
| paisa | spec | dac | tt |  | 0.1 |  |  |
| paisa | spec | dc | fast |  | 16.6 | 16.5 | 166238 |
| paisa | spec | dc | slow |  | 18.9 | 18.8 | 183719 |
| paisa | spec | dc | tt |  | 17.2 | 17.1 | 178700 |
| paisa | spec | flow | tt |  | 1.3 |  |  |
| paisa | spec | hyst | fast | 1 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 2 | 0.9 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 3 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 4 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 5 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 6 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 7 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 8 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 9 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 10 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 11 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 12 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 13 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 14 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 15 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 16 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 17 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 18 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 19 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | fast | 20 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 1 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | slow | 2 | 0.7 | 0.3 | 37065 |
| paisa | spec | hyst | slow | 3 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 4 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 5 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 6 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 7 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 8 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 9 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 10 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 11 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 12 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 13 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 14 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 15 | 0.6 | 0.3 | 37065 |
| paisa | spec | hyst | slow | 16 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 17 | 0.7 | 0.3 | 37065 |
| paisa | spec | hyst | slow | 18 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 19 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | slow | 20 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 1 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | tt | 2 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | tt | 3 | 0.6 | 0.2 | 37065 |
| paisa | spec | hyst | tt | 4 | 0.7 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 5 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | tt | 6 | 0.7 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 7 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 8 | 0.7 | 0.2 | 37065 |
| paisa | spec | hyst | tt | 9 | 0.7 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 10 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 11 | 0.7 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 12 | 0.8 | 0.2 | 37065 |
| paisa | spec | hyst | tt | 13 | 0.8 | 0.2 | 37065 |
| paisa | spec | hyst | tt | 14 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 15 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 16 | 0.9 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 17 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 18 | 0.8 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 19 | 0.9 | 0.3 | 37065 |
| paisa | spec | hyst | tt | 20 | 0.8 | 0.3 | 37065 |
| paisa | spec | inpath | fast |  | 0.1 |  |  |
| paisa | spec | inpath | slow |  | 0.0 |  |  |
| paisa | spec | inpath | tt |  | 0.1 |  |  |
| paisa | spec | logic | tt |  | 0.5 |  |  |
| paisa | spec | model | fast |  | 1.4 |  |  |
| paisa | spec | model | slow |  | 1.4 |  |  |
| paisa | spec | model | tt |  | 1.4 |  |  |
| paisa | spec | offset | fast | 1 | 0.1 |  |  |
| paisa | spec | offset | fast | 2 | 0.1 |  |  |
| paisa | spec | offset | fast | 3 | 0.1 |  |  |
| paisa | spec | offset | fast | 4 | 0.1 |  |  |
| paisa | spec | offset | fast | 5 | 0.1 |  |  |
| paisa | spec | offset | fast | 6 | 0.1 |  |  |
| paisa | spec | offset | fast | 7 | 0.1 |  |  |
| paisa | spec | offset | fast | 8 | 0.1 |  |  |
| paisa | spec | offset | fast | 9 | 0.1 |  |  |
| paisa | spec | offset | fast | 10 | 0.1 |  |  |
| paisa | spec | offset | fast | 11 | 0.1 |  |  |
| paisa | spec | offset | fast | 12 | 0.1 |  |  |
| paisa | spec | offset | fast | 13 | 0.1 |  |  |
| paisa | spec | offset | fast | 14 | 0.1 |  |  |
| paisa | spec | offset | fast | 15 | 0.1 |  |  |
| paisa | spec | offset | fast | 16 | 0.1 |  |  |
| paisa | spec | offset | fast | 17 | 0.1 |  |  |
| paisa | spec | offset | fast | 18 | 0.1 |  |  |
| paisa | spec | offset | fast | 19 | 0.1 |  |  |
| paisa | spec | offset | fast | 20 | 0.1 |  |  |
| paisa | spec | offset | slow | 1 | 0.0 |  |  |
| paisa | spec | offset | slow | 2 | 0.1 |  |  |
| paisa | spec | offset | slow | 3 | 0.1 |  |  |
| paisa | spec | offset | slow | 4 | 0.1 |  |  |
| paisa | spec | offset | slow | 5 | 0.1 |  |  |
| paisa | spec | offset | slow | 6 | 0.1 |  |  |
| paisa | spec | offset | slow | 7 | 0.1 |  |  |
| paisa | spec | offset | slow | 8 | 0.1 |  |  |
| paisa | spec | offset | slow | 9 | 0.1 |  |  |
| paisa | spec | offset | slow | 10 | 0.1 |  |  |
| paisa | spec | offset | slow | 11 | 0.1 |  |  |
| paisa | spec | offset | slow | 12 | 0.1 |  |  |
| paisa | spec | offset | slow | 13 | 0.1 |  |  |
| paisa | spec | offset | slow | 14 | 0.1 |  |  |
| paisa | spec | offset | slow | 15 | 0.1 |  |  |
| paisa | spec | offset | slow | 16 | 0.1 |  |  |
| paisa | spec | offset | slow | 17 | 0.1 |  |  |
| paisa | spec | offset | slow | 18 | 0.1 |  |  |
| paisa | spec | offset | slow | 19 | 0.1 |  |  |
| paisa | spec | offset | slow | 20 | 0.1 |  |  |
| paisa | spec | offset | tt | 1 | 0.1 |  |  |
| paisa | spec | offset | tt | 2 | 0.1 |  |  |
| paisa | spec | offset | tt | 3 | 0.1 |  |  |
| paisa | spec | offset | tt | 4 | 0.1 |  |  |
| paisa | spec | offset | tt | 5 | 0.1 |  |  |
| paisa | spec | offset | tt | 6 | 0.1 |  |  |
| paisa | spec | offset | tt | 7 | 0.1 |  |  |
| paisa | spec | offset | tt | 8 | 0.1 |  |  |
| paisa | spec | offset | tt | 9 | 0.1 |  |  |
| paisa | spec | offset | tt | 10 | 0.1 |  |  |
| paisa | spec | offset | tt | 11 | 0.1 |  |  |
| paisa | spec | offset | tt | 12 | 0.1 |  |  |
| paisa | spec | offset | tt | 13 | 0.1 |  |  |
| paisa | spec | offset | tt | 14 | 0.1 |  |  |
| paisa | spec | offset | tt | 15 | 0.1 |  |  |
| paisa | spec | offset | tt | 16 | 0.1 |  |  |
| paisa | spec | offset | tt | 17 | 0.1 |  |  |
| paisa | spec | offset | tt | 18 | 0.1 |  |  |
| paisa | spec | offset | tt | 19 | 0.1 |  |  |
| paisa | spec | offset | tt | 20 | 0.1 |  |  |
| paisa | spec | stability | fast |  | 0.1 |  |  |
| paisa | spec | stability | slow |  | 0.2 |  |  |
| paisa | spec | stability | tt |  | 0.2 |  |  |
| paisa | spec | startup | fast |  | 0.2 | 0.2 | 26029 |
| paisa | spec | startup | slow |  | 0.2 | 0.2 | 26030 |
| paisa | spec | startup | tt |  | 0.2 | 0.2 | 26037 |
| paisa | faults/decision_early | logic | tt |  | 0.6 |  |  |
| paisa | faults/ota_miller_cap | stability | fast |  | 0.2 |  |  |
| paisa | faults/ota_miller_cap | stability | slow |  | 0.2 |  |  |
| paisa | faults/ota_miller_cap | stability | tt |  | 0.2 |  |  |
| paisa | faults/rcal_stub | model | fast |  | 1.3 |  |  |
| paisa | faults/rcal_stub | model | slow |  | 1.3 |  |  |
| paisa | faults/rcal_stub | model | tt |  | 1.3 |  |  |
| paisa_bias | spec | startup | fast |  | 0.4 | 0.4 | 26029 |
| paisa_bias | spec | startup | slow |  | 0.7 | 0.5 | 26030 |
| paisa_bias | spec | startup | tt |  | 0.5 | 0.5 | 26037 |
| paisa_comp | spec | hyst | fast |  | 1.0 | 0.4 | 37065 |
| paisa_comp | spec | hyst | slow |  | 1.3 | 0.4 | 37065 |
| paisa_comp | spec | hyst | tt |  | 1.4 | 0.4 | 37065 |
| paisa_crossings | spec | cal | fast_hot_low_supply |  | 5.2 | 5.2 | 49478 |
| paisa_crossings | spec | cal | rc_high_hot |  | 5.8 | 5.7 | 48441 |
| paisa_crossings | spec | cal | rc_low_cold |  | 7.1 | 7.1 | 54286 |
| paisa_dac | spec | dac | fast |  | 0.2 |  |  |
| paisa_dac | spec | dac | slow |  | 0.3 |  |  |
| paisa_dac | spec | dac | tt |  | 0.1 |  |  |
| paisa_int1 | spec | stability | fast |  | 0.3 |  |  |
| paisa_int1 | spec | stability | slow |  | 0.5 |  |  |
| paisa_int1 | spec | stability | tt |  | 0.4 |  |  |
<!-- end of generated run costs -->
