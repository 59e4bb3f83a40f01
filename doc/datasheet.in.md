# PAISA datasheet

PAISA is a fully differential, second-order, continuous-time sigma-delta modulator for SKY130 at 1.8 V, built as the baseband ADC of one I or Q channel of a sub-GHz IoT receiver. It is aimed at 58 dB SNDR in a 250 kHz band, and it calibrates its own integrators at power-up.

## Operation

Two active-RC integrators feed a comparator with hysteresis, a kit flip-flop samples the comparator at fs = 64 MHz, and the sampled bit BS drives a single-bit resistor DAC into each integrator. The comparator and the second integrator form a relaxation loop. v2 ramps up and down across the two trip points, which are Δ = Vs/2 = 300 mV apart, and the input moves the duty cycle of that oscillation. The loop therefore carries the signal as pulse widths at a natural rate of fmax = w2·Vs/(2Δ) = 8 MHz, and the sampler quantises those widths in time. Because one bit is enough, the integrators only have to track 8 MHz while the sampler resolves time at 64 MHz.

Full scale is set by the reference, Vs = VREFP − VREFN = 0.6 V differential. BS = 1 stands for +Vs, so the mean of 2·BS − 1 over a window equals the input divided by Vs. For example, a DC input of +0.24 V (+0.4 FS) gives about 70% ones.

Each comparator input has a series resistor Rin and its own copy of IHYST = (VREFP − VREFN)/RH, which the output steers either through Rin or straight into the input pin. The trip width is then Δ = 2·IHYST·Rin, which follows Vs through a resistor ratio alone. The comparator's own offset shifts both trip points together and leaves Δ unchanged.

The time constants R1C1 and R2C2 spread with process and temperature, and they set fmax against Δ. We therefore build both integrating capacitors from a 5-bit trim array of 38.4 fF cap_mim_m3_1 units (19 fixed and 31 in binary-weighted groups per side, plus a half-LSB unit), which spans about ±40% around its centre. When RST_N is released, the calibration logic runs a binary search from code 16, most significant bit first. In each of the five steps it disconnects the input and the signal DACs, drives the second integrator from a calibration resistor Rcal, seeks the comparator's upper and then lower trip point, and ramps v2 up for exactly 8 clock cycles. If the comparator has reached the upper trip by the end of the ramp, the RC product is short and the trial bit is kept. Because the search compares R2C2 with Δ directly, the comparator's offset cancels. The offset of OTA1 is not corrected, and it is listed below. CAL_DONE rises when the search is complete, and from then on BS carries the conversion.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | in | differential input, common mode 0.9 V, full scale ±Vs |
| VREFP, VREFN, VCM | in | references, 1.2 V, 0.6 V and 0.9 V |
| CLK | in | sampler clock, 64 MHz |
| RST_N | in | active-low reset; its release starts the calibration |
| MEAS | in | test mode; after CAL_DONE, repeats the calibration ramps with the final code and then ramps v2 on DAC2, so the residual of R2C2 can be measured |
| BS | out | bitstream, changes after the rising CLK edge |
| T4 to T0 | out | calibrated trim code |
| CAL_DONE | out | asserted when the calibration is complete |
| VDD, VSS | supply | one supply for the analog blocks and the logic |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | −40 | 27 | 85 | °C |
| VREFP | | 1.2 | | V |
| VREFN | | 0.6 | | V |
| VCM and input common mode | | 0.9 | | V |
| Differential input, full scale | −0.6 | | 0.6 | V |
| CLK frequency | | 64 | | MHz |
| RST_N low after VDD reaches 90% | 2 | | | µs |

RST_N must stay low until VDD is inside its range and for at least 2 µs after VDD reaches 90%, because the first calibration step needs the bias and the hysteresis current settled.

## Electrical characteristics

<!-- generated: run -->
<!-- end of generated run -->

Every row below is judged by `signoff` against its limit. A limit marked (own) is the project's, on a figure for which the specification sets none; every other limit is the specification's. The corners are tt (1.8 V, 27 °C), slow (ss, res and cap high, 1.7 V, −40 °C) and fast (ff, res and cap low, 1.9 V, 85 °C). Where a corner ran fixed-seed mismatch samples, the cell gives the range and, in parentheses, the number of runs. A blank cell means that the row is not judged at that corner, and a stretch row gates nothing. The Status column is signoff's verdict on the row in the same run: met, or missed with the corner of its worst value, and pending where the row stands in `signoff/pending` with its reason.

The Source column says where each figure comes from:

| Source | Meaning |
|---|---|
| model | the real-number loop model in Icarus, with its parameters from the block testbenches at the same corner on the extracted leaf blocks; the logic's testbench also runs around this model |
| extracted | a testbench in ngspice in which every leaf block that it holds (the first-integrator core in both integrators, the comparator, the bias block and the three DACs) comes from its extraction, or the calibration logic after the OpenROAD flow, timed with its extracted parasitics |
| extracted + kit cells | as extracted, with the kit's standard cells of the sampler, the bit drivers and the glue from the kit's SPICE netlists, which carry none of their own wiring |
| model against extracted + kit cells | the model's idle run against a transistor idle run, extracted + kit cells, at the same corner and trim code |

In the whole-circuit testbenches the parts that are not drawn yet (the integrators' input and reset gates, the calibration path, the sampler and its glue) are kit devices and kit cells from netlists, and the wires between blocks are the floorplan's estimated loads (see Layout).

The whole circuit (`signoff/paisa.toml`):

<!-- generated: characteristics paisa -->
<!-- end of generated characteristics paisa -->

The DC error rows read one 400-cycle window at each level, placed 100 cycles after the level starts (`python/paisa_measure.py`). The mean carries the integrators' states at both ends of its window, so other windows of the same record read otherwise, in steps of one bit, 0.5% FS. `tools/dc_windows.py` slides the window over each level of the dc records of the run above: every window that starts 19 or more cycles after the level's step reads within the row's 2% FS, and 9 of the 615 windows, each starting 0 to 18 cycles after the step, read above it, up to 2.093% FS at slow (−0.4 FS) and 2.122% FS at fast (both levels). The row's own windows read 0.093 to 1.395% FS.

The drawn core of the first integrator, extracted (`signoff/paisa_int1.toml`):

<!-- generated: characteristics paisa_int1 -->
<!-- end of generated characteristics paisa_int1 -->

The drawn comparator fed by the drawn bias block, extracted (`signoff/paisa_comp.toml`):

<!-- generated: characteristics paisa_comp -->
<!-- end of generated characteristics paisa_comp -->

The drawn bias block, extracted, loaded by two drawn comparators (`signoff/paisa_bias.toml`):

<!-- generated: characteristics paisa_bias -->
<!-- end of generated characteristics paisa_bias -->

The drawn DAC, extracted (`signoff/paisa_dac.toml`):

<!-- generated: characteristics paisa_dac -->
<!-- end of generated characteristics paisa_dac -->

## Offset

The input-referred offset is the bitstream mean at zero input times Vs, so a part with +2 mV of offset reads an input of 0 V as +2 mV. In the running loop the first integrator forces the mean current into its summing nodes to zero, so the offset is set by that integrator alone, and the offsets of OTA2 and the comparator are divided by OTA1's gain. OTA1's offset enters with a noise gain of 2 and the opposite sign, and R1, R1d and the DAC gates add their mismatch.

The offset testbench (`bench/offset.sp`) measures this at DC. OTA1 holds its summing nodes through the closed reset gates, a servo in the testbench puts their common mode where the input and DAC paths carry no common-mode current (as in the loop), and the currents at the input and DAC1 pins are read with DAC1 at each of its two states. The input at which the mean of the two states' net currents vanishes is the one that the loop maps to a mean bit of 0.5. Before calibration means the search's start code 16, and after calibration means the code that the corner calibrated to in the cal testbench. Each corner runs 20 fixed-seed mismatch samples, and the same seed gives the same draw at both codes. The DC method leaves out the DAC's edges, whose asymmetry adds an offset that grows with the toggle rate, and the dc testbench's error at ±0.4 FS includes that term.

<!-- generated: offset -->
<!-- end of generated offset -->

The two columns agree because the trim switches only capacitors, which carry no current at DC, and the calibration disconnects the input while it runs, so it cannot see or correct the offset. The spread is about twice OTA1's, and the last column, the offset plus twice OTA1's own, is the share of R1, R1d and the DAC gates, a few tens of µV at most. OTA1's spread is within the budget of σ(Vos) ≤ 1.5 mV for OTA1 (3 mV at the input). The row `input_offset` bounds every sample to ±9 mV, three times that budget's σ at the input.

## Power

<!-- generated: power -->
<!-- end of generated power -->

This is the mean VDD power of the dc testbench from the start of its 400-cycle window at +0.4 FS to the end of the one at −0.4 FS. It excludes the bench's reference and clock sources. In that testbench each block group of `paisa_mod_core` takes its own supply pin, which `paisa_mod` joins at VDD. The bias block hands the reference currents of both OTAs and the comparator, and the two hysteresis currents, out of its own supply, so its row includes them and the comparator's row holds only its own branches. The testbench's flip-flop on BS draws from VDD as well and is counted in the total, as it always has been.

The calibration logic is taken from the routed design at the typical Liberty (tt, 25 °C, 1.80 V) with the flow's extracted parasitics. Its activity is that of the running modulator: the clock at 64 MHz, BS toggling 0.15 times per cycle (the idle toggle rate on transistors at tt), and RST_N and MEAS still. OpenSTA propagates that activity through the logic, so registers that hold after the search still get some, and the figure is an upper estimate. About 70% of it is the clock tree and the 31 flip-flops.

## Model plots

The loop model (`model/paisa_loop.sv`) runs in Icarus together with the calibration logic itself (`rtl/paisa_cal.sv`), and every plot below starts with a calibration at power-up. Its input noise is the in-band noise of a `.noise` run of the first integrator, which is an estimate because ngspice has no periodic noise analysis. `make plots` runs `tools/plot_model.py`, which writes the three plots into `doc/` with a summary in `doc/model_plots.json`, and the captions below are taken from that summary. The spectrum and the SNDR use 32768 bits with a Blackman-Harris window, and the tone sits in bin 41 (80 kHz).

<!-- generated: model plots -->
<!-- end of generated model plots -->

In the calibration plot the dashed lines are the comparator's trip points from the parameter file and the green line marks CAL_DONE. Each step shows the seek to the upper trip (skipped after a kept bit), the seek down to the lower trip, and the 8-cycle ramp that decides the bit.

## Transistor spectrum

`make spectrum` runs the modulator on transistors at tt, with the drawn core extracted, from power-up through calibration into a −6 dBFS tone of 7 periods in 8192 sampler cycles. `python/paisa_spectrum.py` takes the SNDR of those 8192 bits with a Hann window and writes the plot, which is copied to `doc/spectrum_transistor.png`. The record is a quarter as long as the model's, which makes its SNDR a coarser estimate. The run took 146 minutes on one core of a busy machine and is not part of CI.

<!-- make spectrum: plot, SNDR, code, date and command of the recorded run -->
![Spectrum of the transistor modulator at tt, -6 dBFS, make spectrum](spectrum_transistor.png)

`make spectrum` on 2026-12-22, 17:21 to 19:47 UTC on one core beside other runs, with the cells and levels of commit 06a80dd (schematic cells, the drawn core extracted) and the calibration logic as it was before MEAS got its synchroniser, which does not act while MEAS is low: the calibration ended at code 11, and the 8192 bits after it give 61.98 dB SNDR in 250 kHz (Hann window, tone in bin 7 at 54.7 kHz, 5 signal bins and 26 noise bins), with the second and third harmonics at −73.7 and −68.1 dBc. The run's own post-processing stopped because it looked for the waveform file in the project's folder instead of the run folder. It was run again on the same waveforms with the fix (`SIGNOFF_DIR=build/spectrum/spec/spectrum/tt python3 python/paisa_spectrum.py`), and the transient was not repeated.
<!-- end of make spectrum -->

## Layout

Every leaf block is drawn by one short Magic Tcl script in `layout/`, which places the kit's devices and draws its own wires. The scripts share their drawing helpers (rectangles, via stacks, tap rings, device placement and ports) through `layout/paisa_draw.tcl`. `make layout` builds each block's GDS, and `make merged` writes its extraction with the parallel fingers merged into one device each, named after the schematic's device, which every testbench simulates.

| Block | Script | Matching |
|---|---|---|
| first-integrator core | `paisa_int1_core.tcl` | common-centroid input pair and CMFB pair, interdigitated loads, R and Rd units interleaved between the sides with end dummies, and the trim units of both sides in one common-centroid array inside a dummy ring |
| comparator | `paisa_comp.tcl` | preamplifier pair (ABBA) and cross-coupled load in common centroid, the tail and its mirror on shared centroids, the two IHYST steering paths mirrored about the centre line with their wires, and the Rin units of both sides interleaved (P N N P P N N P) with end dummies |
| bias | `paisa_bias.tcl` | MN1 and MN2 (1:4) and MP1 and MP2 in common centroid, the IHYST sources MV, MVO and MVO2 mirrored about one centroid, the cascodes in common centroid about MR, and the two RH strings interleaved with end dummies |
| DAC | `paisa_dac.tcl` | the YP and YN gates mirrored about the centre line with both references fed on it, and the selp and seln drivers mirrored, the nets that cross the centre line swapping tracks so that both run the same length |

Δ = 2·IHYST·Rin is a ratio of the comparator's Rin to the bias block's RH, so both are drawn from the same unit (res_high_po_1p41, l = 36 µm) with vertical bodies.

The floorplan below places the blocks as a top level would, so that the lengths of the wires between them set the loads that stay estimated. `make floorplan` runs `tools/floorplan.py` on `layout/floorplan.toml`, with the drawn blocks' sizes and pins taken from their GDS, and writes the sketch and the tables below. Each wire is its Manhattan length of 0.3 µm metal3 over substrate, from the area and fringe capacitance in Magic's SKY130 technology file, without coupling to its neighbours. These loads stand in `spice/paisa_mod.spice` and in the model's edge testbench.

![Floorplan sketch of the modulator](floorplan.png)

<!-- generated: floorplan -->
<!-- end of generated floorplan -->

`make layout-plot` runs `tools/plot_layout.py` on each GDS to write the plots below.

![The drawn core of the first integrator, from the GDS of make layout](paisa_int1_layout.png)

![The drawn comparator, from the GDS of make layout](paisa_comp_layout.png)

![The drawn bias block, from the GDS of make layout](paisa_bias_layout.png)

![The drawn DAC, from the GDS of make layout](paisa_dac_layout.png)

## Drawn blocks against their schematics

The loop model reads the comparator's trip width, offset and delay and the DAC's delay, edge and skew from block testbenches at each corner, and the bias block sets the currents. The table gives each figure from the schematics, with no wire loads, and from the extracted layouts. `make block-figures` runs the model's block testbenches and the start-up testbench once with `--schematic` and takes the extracted figures from the last `make model-corners`, and `tools/block_figures.py` writes `doc/block_figures.json`, from which this table is made.

<!-- generated: block figures -->
<!-- end of generated block figures -->
