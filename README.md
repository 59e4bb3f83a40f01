# PAISA

PAISA is a self-calibrating, fully differential, second-order continuous-time pulse-width sigma-delta modulator in SKY130 at 1.8 V. It is the baseband ADC of one I or Q channel of a sub-GHz IoT receiver, aimed at 58 dB SNDR in a 250 kHz band. A comparator with hysteresis Δ and a flip-flop clocked at fs = 64 MHz take the place of a multibit quantiser, so one single-bit DAC per integrator is enough and the integrators only track fmax = w2·Vs/(2Δ) = 8 MHz. At power-up a binary search sets a 5-bit trim of both integrating capacitors, which recentres R2C2 against Δ.

Release 0.2 closes the corners and mismatch on transistors and draws the first integrator's core (OTA1 with its CMFB, R1, R1d and the trim array), which every whole-circuit testbench simulates extracted, in both integrators. Release 0.3 adds a real-number SystemVerilog model of the loop (`model/paisa_loop.sv`), whose 25 parameters come from short block runs at the same corner, the calibration logic's testbench around that model, the logic's OpenROAD flow and the datasheet (`doc/datasheet.md`). Release 0.3 also brings CI back within its time: the core is simulated from its extraction with parallel fingers merged, the model's idle agreement has a testbench of its own, and `doc/verification.md` gives the cost of every run. Release 0.4 draws the comparator, the bias block and the feedback DAC (`layout/paisa_comp.tcl`, `layout/paisa_bias.tcl`, `layout/paisa_dac.tcl`, with the drawing helpers that every script sources in `layout/paisa_draw.tcl`), so every whole-circuit testbench now simulates all four leaf blocks from their merged extractions. The wire loads between blocks come from a floorplan sketch (`layout/floorplan.toml`, `doc/floorplan.png`), and the datasheet compares the figures that the model reads on the schematics and on the extractions. The design follows the reference paper "Continuous-Time Sigma-Delta Modulator with an embedded Pulse Width Modulation" (Colodro, Laguna, Barrera, Torralba), section III.

## Block diagram

```
            R1  SW              C1 (trim)               R2              C2 (trim)
 INP/INN ──/\/\──o/o──┬─────────||────────┐  v1 ──/\/\──┬─────────||──────┐  v2
                      │                   │             │                 │
 DAC1 ──────/\/\──────┤   ┌────────┐      │  DAC2 ─/\/\─┤   ┌────────┐    │   ┌──────────┐   ┌─────┐  BS
            R1d       └───┤  OTA1  ├──────┴─ v1    R2d  ├───┤  OTA2  ├────┴──▶│ COMP, Δ  ├──▶│ DFF ├──▶ DAC1, DAC2, logic
                          └────────┘        Rcal path ──┘   └────────┘        └────┬─────┘   └──▲──┘
                                            (parked at VCM when stopped)           │ ramp gate  │ CLK 64 MHz
 paisa_bias: beta multiplier ─▶ OTA1, OTA2, COMP;  (VREFP − VREFN)/RH ─▶ COMP hysteresis
 paisa_cal (co-simulated): BS ─▶ TRIM[4:0], HALF, CAL_BUSY, INT2_RST, CAL_RUN, CAL_UP, CAL_SEEK, MEAS_RAMP, CAL_DONE
```

| Cell | Kind | Contents |
|---|---|---|
| paisa_int1_core | xschem, drawn | the integrator core: paisa_ota, paisa_trim, R (XP to RXP, XN to RXN) and Rd (DP to SN, DN to SP), four 25 kΩ res_high_po_1p41 units each |
| paisa_ota | xschem | two-stage Miller OTA, LVT NMOS input pair, nulling resistor, resistive-sensing CMFB; the output stage (OP, ON) and the feedback node (OUTP, OUTN) are separate pins |
| paisa_trim | xschem | 19 fixed and 31 binary cap_mim_m3_1 units of 38.4 fF per side and a half-LSB unit, switched on the output side |
| paisa_comp | xschem | input resistors Rin and a copy of IHYST for each side, steered into the gate side of its own Rin or straight into its input pin, so Δ = 2·IHYST·Rin and OTA2 sees a constant load; LVT preamp with a cross-coupled load below latch-up; output inverters |
| paisa_dac | xschem | four transmission gates to VREFP and VREFN with break-before-make drive and a float state |
| paisa_bias | xschem | beta multiplier with start-up, mirrors, and the V/I that makes IHYST = (VREFP − VREFN)/RH with two cascoded copies (IHYSTP, IHYSTN) |
| paisa_int | SPICE | the core, the input gates on the summing-node side and the reset gates; paisa_calpath holds Rcal, its charge-cancelling caps and park gates |
| paisa_mod_core | SPICE | both integrators, comparator, kit flip-flop sampler, DACs, bias, kit glue gates, and the co-simulated calibration logic, with one supply pin per block group |
| paisa_mod | SPICE | the IP's top level: paisa_mod_core with its block supplies joined at VDD |
| paisa_cal | SystemVerilog | calibration state machine, run inside the transistor testbenches through d_cosim and Verilator |

Every leaf cell is drawn in xschem, and its `.sch` is the source. The core is laid out by `layout/paisa_int1_core.tcl`, one Magic script that places the kit's devices and draws its own wires: a common-centroid input pair and CMFB pair, interdigitated loads, R and Rd units interleaved between the sides with end dummies, and the trim units of both sides in one common-centroid array inside a dummy ring, with shielded switch-node buses. The core measures 261.5 × 155.3 µm (40,618 µm²).

![The drawn core, from the GDS of make layout](doc/paisa_int1_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | differential input, common mode 0.9 V, full scale ±Vs |
| VREFP, VREFN, VCM | in | reference, 1.2 V, 0.6 V and 0.9 V, so Vs = 0.6 V |
| CLK | in | 64 MHz sampler clock |
| RST_N | in | active low; held low until VDD is within 1.7 to 1.9 V and for at least 2 µs after VDD reaches 90%, and its release starts the calibration |
| MEAS | in | test: after CAL_DONE, repeats the seeks with the final code and then ramps v2 on DAC2 |
| BS | out | bitstream, changes after the rising CLK edge; BS = 1 stands for +Vs |
| T4 to T0, CAL_DONE | out | calibrated trim code and its flag |
| VDD, VSS | supply | 1.8 V, one supply for analog and logic |

## Results

The table below is written by `tools/results_table.py` from signoff's `spec/values.csv` of one run of `make check` on a clean clone (see the note under it for the date and wall time). Every whole-circuit testbench simulates all four leaf blocks (the drawn core in both integrators, the comparator, the bias block and the three DACs) from Magic's extraction with parallel fingers merged into one device each (`make merged`), with the wire loads between blocks from the floorplan sketch. Corners are tt (1.8 V, 27 °C), slow (ss, res and cap high, 1.7 V, −40 °C) and fast (ff, res and cap low, 1.9 V, 85 °C), and the crossing corners are in `doc/crossings.md`. Where a corner ran fixed-seed mismatch samples, the cell gives the range and, in parentheses, the number of runs. The `model` rows come from the loop model with its parameters from the block runs at that corner, and the agreement row (`agreement` testbench) compares it with a transistor idle run. The `logic` and `flow` rows come from the calibration logic in Icarus and through OpenROAD. Every other figure comes from transistors.

<!-- results table: generated by tools/results_table.py -->
| Configuration | Row | Unit | tt | slow | fast | rc_high_hot | rc_low_cold | fast_hot_low_supply | Netlist | Extracted blocks |
|---|---|---|---|---|---|---|---|---|---|---|
| paisa | dc_error_typical | % FS | 1.395 |  |  |  |  |  | schematic | 4 of 4 |
| paisa | dc_error | % FS | 1.395 | 0.5931 | 0.3781 |  |  |  | schematic | 4 of 4 |
| paisa | dc_error_stretch | % FS | 1.395 | 0.5931 | 0.3781 |  |  |  | schematic | 4 of 4 |
| paisa | cal_cycles | fs cycles | 105 to 115 (5) | 112 to 125 (5) | 104 to 112 (5) |  |  |  | schematic | 4 of 4 |
| paisa | cal_residual | % | 1.244 to 2.399 (5) | 2.854 to 4.115 (5) | 0.09362 to 0.6998 (5) |  |  |  | schematic | 4 of 4 |
| paisa | hysteresis | mV | 295.5 to 301.6 (20) | 294.5 to 303.1 (20) | 294.9 to 301.2 (20) |  |  |  | schematic | 4 of 4 |
| paisa | ota1_phase_margin | deg | 66.05 | 74.17 | 61.08 |  |  |  | schematic | 4 of 4 |
| paisa | ota1_unity_gain | MHz | 74.13 | 63.17 | 83.85 |  |  |  | schematic | 4 of 4 |
| paisa | ota2_phase_margin | deg | 63.53 | 70 | 59.82 |  |  |  | schematic | 4 of 4 |
| paisa | cmfb1_phase_margin | deg | 59.82 | 66.73 | 55.99 |  |  |  | schematic | 4 of 4 |
| paisa | cmfb2_phase_margin | deg | 57.68 | 64.61 | 54.71 |  |  |  | schematic | 4 of 4 |
| paisa | bias_startup_current | uA | 13.25 | 9.385 | 18.38 |  |  |  | configured | 4 of 4 |
| paisa | bias_startup_time | ns | 234.8 | 367.5 | 141.3 |  |  |  | configured | 4 of 4 |
| paisa | power | mW | 2.519 |  |  |  |  |  | schematic | 4 of 4 |
| paisa | model_sndr | dB | 61.67 | 59.01 | 62.39 |  |  |  | configured | 4 of 4 |
| paisa | model_sndr_stretch | dB | 61.67 | 59.01 | 62.39 |  |  |  | configured | 4 of 4 |
| paisa | toggle_agreement | % | 1.56 | 5.17 | 0 |  |  |  | configured | 4 of 4 |
| paisa | logic_bench | count | 0 |  |  |  |  |  | configured | 4 of 4 |
| paisa | flow_violations | count | 0 |  |  |  |  |  | configured | 4 of 4 |
| paisa | flow_setup_slack | ns | 4.327 |  |  |  |  |  | configured | 4 of 4 |
| paisa | flow_hold_slack | ns | 0.1031 |  |  |  |  |  | configured | 4 of 4 |
| paisa | comparator_clean_edges | count | 0 (5) | 0 (5) | 0 (5) |  |  |  | schematic | 4 of 4 |
| paisa | meas_v1_hold | mV | 0.1815 to 0.1824 (5) | 0.1703 to 0.189 (5) | 0.1766 to 0.1833 (5) |  |  |  | schematic | 4 of 4 |
| paisa | ota2_output_cm | mV | 11.13 | 16.2 | 16.51 |  |  |  | schematic | 4 of 4 |
| paisa | hysteresis_common_mode | % | 0.01035 to 0.2198 (20) | 0.02297 to 0.1797 (20) | 0.01504 to 0.288 (20) |  |  |  | schematic | 4 of 4 |
| paisa | comparator_input_step | uA | 0.03232 to 0.04716 (20) | 0.03641 to 0.06121 (20) | 0.04183 to 0.06865 (20) |  |  |  | schematic | 4 of 4 |
| paisa | hysteresis_current_startup | ns | 787.1 | 1249 | 533.4 |  |  |  | configured | 4 of 4 |
| paisa | vi_phase_margin | deg | 57.11 | 53.95 | 59.36 |  |  |  | schematic | 4 of 4 |
| paisa | dac_on_resistance | Ohm | 377.5 | 704.1 | 265.4 |  |  |  | schematic | 4 of 4 |
| paisa | input_path_linearity | dB | 138.5 | 105.9 | 154.6 |  |  |  | configured | 4 of 4 |
| paisa | input_offset | mV | -5.68 to 3.242 (20) | -6.571 to 3.586 (20) | -4.702 to 2.748 (20) |  |  |  | configured | 4 of 4 |
| paisa_int1 | ota1_phase_margin | deg | 66.07 | 74.21 | 61.11 |  |  |  | layout | 1 of 1 |
| paisa_int1 | ota1_unity_gain | MHz | 74.36 | 63.36 | 84.13 |  |  |  | layout | 1 of 1 |
| paisa_comp | hysteresis | mV | 298.7 | 298.7 | 298.3 |  |  |  | layout | 2 of 2 |
| paisa_bias | bias_startup_current | uA | 13.25 | 9.385 | 18.38 |  |  |  | layout | 2 of 2 |
| paisa_bias | bias_startup_time | ns | 234.8 | 367.5 | 141.3 |  |  |  | layout | 2 of 2 |
| paisa_dac | dac_on_resistance | Ohm | 377.5 | 704.1 | 265.4 |  |  |  | layout | 1 of 1 |
| paisa_crossings | crossing_code_low | code |  |  |  | 2 | 23 | 20 | schematic | 4 of 4 |
| paisa_crossings | crossing_code_high | code |  |  |  | 2 | 23 | 20 | schematic | 4 of 4 |
| paisa_crossings | crossing_residual | % |  |  |  | 0.1767 | 0.02962 | 0.1142 | schematic | 4 of 4 |
<!-- end of generated table -->

These figures come from one run of `.ci/run` on a clean clone of commit a8d3feb on 2026-12-24, 00:07 to 00:43 UTC (36 minutes on 8 cores, exit 0, with an empty HOME), the run from which `doc/datasheet.md` is generated too. The clean-clone run of commit f9c9158 on 2026-12-23 gave the same figures in every cell. `paisa_int1`, `paisa_comp`, `paisa_bias`, `paisa_dac` and `paisa_crossings` ended SIGNOFF PASS, and `paisa` ended SIGNOFF OPEN, with all its planted faults caught. Its one open row is the model's idle agreement at slow, 5.17% against 5%, which stands in `signoff/pending` with its reason. The Extracted blocks column counts the leaf blocks that a configuration simulates from their merged extractions. Every whole-circuit row holds all four. signoff's Netlist column reads `schematic` there, because the kit's standard cells of the sampler, bit drivers and glue come from the kit's netlists, and `configured` where every cell that the testbench holds comes from its extraction, as in the model rows. The stretch rows are missed for the DC error at tt and for the model's SNDR at every corner (59.01 to 62.39 dB against 64 dB). The DC error rows read one 400-cycle window at each level, placed 100 cycles after the level starts. `tools/dc_windows.py` slides that window over each level of the same run's dc records: every window that starts 19 or more cycles after the level's step is within 2% FS, and 9 of the 615 windows, each starting 0 to 18 cycles after the step, read above it, up to 2.093% FS at slow and 2.122% FS at fast. `vi_phase_margin` is the phase margin of T/(1 − T), where T is the closed-loop response of the bias block's V/I from VREFP to the RH node X; it leaves out the pole of the amplifier's mirror and so reads above the loop's phase margin, which no testbench measures yet (`vi_loop_gain` in `signoff/pending`). Its floor of 45° is the project's own, on this figure, and not a check of a 45° margin. `make spectrum` at tt gives 61.98 dB on transistors for a −6 dBFS tone at 54.7 kHz over 8192 cycles, from the cells of release 0.3 with schematic comparator, bias and DAC (its run is recorded in the datasheet).

`make sim` at tt, with the drawn core extracted in both integrators and the other cells from their schematics (2026-12-22, about an hour on one core), gave CAL_DONE at 3.96 µs with code 11, a DC error of 0.43% FS at +0.4 FS, and a gain of 0.978 for a −6 dBFS tone at 125 kHz. The plot, which `python/paisa_sim.py` writes and which is copied to `doc/`, shows the last 3 µs of that tone.

![v1, v2 and BS at tt, make sim](doc/paisa_sim.png)

## Commands

`make sim` runs the modulator at tt from power-up through calibration with a +0.4 FS step and a −6 dBFS tone at 125 kHz, prints the figures and writes `build/signoff/paisa_sim.sim.sim/spec/sim/tt/paisa_sim.png` with v1, v2 and BS. It takes about an hour, because the transient runs for 30 µs with the extracted core.

`make logic` runs the calibration logic's testbench in Icarus around the loop model, once with each corner's parameters from `model/corners/`, over target codes 0 to 31 with v2 starting at either rail, and the reset test. `make model-corners` rewrites those parameter files from the block runs at tt, slow and fast (`python/paisa_params.py` and the decks in `model/decks/`). `make flow` takes the calibration logic through the kit's OpenROAD flow on sky130hd and prints its routing violations, its setup and hold slack at the slow and fast Liberty with a 5% derate, and its power at 64 MHz at the typical Liberty (`flow/power.tcl`, which sets the activity). `make spectrum` runs the modulator at tt with a −6 dBFS tone over 8192 sampler cycles after calibration, outside CI (two to three hours), and copies its spectrum to `doc/spectrum_transistor.png`.

`make check` runs the Python and logic tests and then `signoff run` on every configuration in `signoff/`, side by side, and prints the pending list. The configurations are `paisa.toml` (the whole circuit, with the locked rows), `paisa_crossings.toml` (the calibration at three crossings of the specification's ranges) and one for each drawn block, which holds its DRC, LVS, extraction and own rows: `paisa_int1.toml` (the core and OTA1's loop), `paisa_comp.toml` (the hysteresis of the comparator fed by the bias), `paisa_bias.toml` (the bias block's start-up) and `paisa_dac.toml` (the DAC's on-resistance). After it, `make costs` rewrites the tables of `doc/verification.md` from its run folders.

`make layout` builds the GDS of every drawn block under `build/layout/`, `make merged` writes each extraction with parallel fingers merged and shorted dummies left out (`python/paisa_merge.py`), which every configuration simulates, and `make layout-plot` redraws the layout plots in `doc/` from the GDS. `make floorplan` places the drawn blocks as `layout/floorplan.toml` says and writes the wire lengths and loads between them to `doc/floorplan.json` and `doc/floorplan.png`. `make block-figures RUN=...`, after `make model-corners`, runs the block decks on the schematics and writes the schematic and extracted figures side by side to `doc/block_figures.json` for the datasheet. `make crossings` runs each block's testbench at the crossings outside CI and rewrites the table in `doc/crossings.md`.

The project needs these tools on the path: `signoff` (the sign-off command, which judges every row of the specification), ngspice 45 with XSPICE and d_cosim, Verilator with ngspice's `vlnggen`, Icarus Verilog, Yosys with `read_slang`, OpenROAD with its flow scripts under `$FLOW_HOME`, xschem, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`, for the layout plot) and the SKY130 PDK under `$PDK_ROOT`. Python 3 needs NumPy, pytest and Matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items that stand in `signoff/pending`, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `layout/` | the Magic script of each drawn block, their shared drawing helpers and the floorplan sketch |
| `spice/` | integrator, calibration path and modulator |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `model/` | the loop model, its testbenches, the block decks that give its parameters, and the parameters at each corner |
| `flow/` | the calibration logic's OpenROAD flow: configuration, constraints, post-CTS repair, timing and power |
| `bench/` | ngspice testbenches, one per row |
| `python/` | measurements run after the testbenches, the model and logic benches, and the `make sim` and `make spectrum` figures |
| `tests/` | measurement tests, logic testbenches, planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | generators of the layout plots, the floorplan, the block figures, the datasheet, the crossings table, the results table and the run costs, and the DC error over every window of the dc records |
| `doc/` | datasheet, design review table, the record of design failures, the crossings, the verification notes with the cost of every run, and the plots |
