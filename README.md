# PAISA

PAISA is a self-calibrating, fully differential, second-order continuous-time pulse-width sigma-delta modulator in SKY130 at 1.8 V. It is the baseband ADC of one I or Q channel of a sub-GHz IoT receiver, aimed at 58 dB SNDR in a 250 kHz band. A comparator with hysteresis Δ and a flip-flop clocked at fs = 64 MHz take the place of a multibit quantiser, so one single-bit DAC per integrator is enough and the integrators only track fmax = w2·Vs/(2Δ) = 8 MHz. At power-up a binary search sets a 5-bit trim of both integrating capacitors, which recentres R2C2 against Δ.

Release 0.2 closes the corners and mismatch on transistors and draws the first integrator's core (OTA1 with its CMFB, R1, R1d and the trim array), which every whole-circuit testbench simulates extracted, in both integrators. The design follows the reference paper "Continuous-Time Sigma-Delta Modulator with an embedded Pulse Width Modulation" (Colodro, Laguna, Barrera, Torralba), section III.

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
| paisa_comp | xschem | input resistors Rin that carry the steered hysteresis current, so Δ = 2·IHYST·Rin; LVT preamp with a cross-coupled load below latch-up; output inverters |
| paisa_dac | xschem | four transmission gates to VREFP and VREFN with break-before-make drive and a float state |
| paisa_bias | xschem | beta multiplier with start-up, mirrors, and the V/I that makes IHYST = (VREFP − VREFN)/RH with a cascoded copy |
| paisa_int | SPICE | the core, the input gates on the summing-node side and the reset gates; paisa_calpath holds Rcal, its charge-cancelling caps and park gates |
| paisa_mod | SPICE | both integrators, comparator, kit flip-flop sampler, DACs, bias, kit glue gates, and the co-simulated calibration logic |
| paisa_cal | SystemVerilog | calibration state machine, run inside the transistor testbenches through d_cosim and Verilator |

Every leaf cell is drawn in xschem, and its `.sch` is the source. The core is laid out by `layout/paisa_int1_core.tcl`, one Magic script that places the kit's devices and draws its own wires: a common-centroid input pair and CMFB pair, interdigitated loads, R and Rd units interleaved between the sides with end dummies, and the trim units of both sides in one common-centroid array inside a dummy ring, with shielded switch-node buses. The core measures 261.5 × 155.3 µm (40,618 µm²).

![The drawn core, from the GDS of make layout](doc/paisa_int1_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | differential input, common mode 0.9 V, full scale ±Vs |
| VREFP, VREFN, VCM | in | reference, 1.2 V, 0.6 V and 0.9 V, so Vs = 0.6 V |
| CLK | in | 64 MHz sampler clock |
| RST_N | in | active low; held low until 2 µs after VDD reaches 90%, and its release starts the calibration |
| MEAS | in | test: after CAL_DONE, repeats the seeks with the final code and then ramps v2 on DAC2 |
| BS | out | bitstream, changes after the rising CLK edge; BS = 1 stands for +Vs |
| T4 to T0, CAL_DONE | out | calibrated trim code and its flag |
| VDD, VSS | supply | 1.8 V, one supply for analog and logic |

## Results

Every figure below comes from the schematic (xschem leaf cells and the SPICE levels above them, with estimated wire loads), none from a model or an extracted layout. All come from one run of `make check` (`signoff run signoff/paisa.toml`) on 2026-12-21, except the `make sim` line. Corners are tt (1.8 V, 27 °C), slow (ss, res and cap high, 1.7 V, −40 °C) and fast (ff, res and cap low, 1.9 V, 85 °C). Where seeds are given, each corner ran that many fixed-seed mismatch samples and the worst is shown.

| Figure | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| DC error at ±0.4 FS, 400 cycles (% FS) | ≤ 2 (stretch 1) | 1.07 | 0.56 | 0.42 | met; stretch missed at tt |
| Power, running (mW) | ≤ 7 | 1.89 | 1.28 | 2.76 | met (row at tt) |
| Idle toggle rate (per cycle) | printed | 0.165 | 0.160 | 0.170 | |
| Calibration cycles, 5 seeds | ≤ 160 | 120 | 130 | 113 | met |
| Residual of R2C2·Vs/Δ (%), 5 seeds | ≤ 5 | 8.3 | 5.2 | 7.6 | **not met**, pending |
| R2C2·Δ/Vs after calibration (%), 5 seeds | printed | −0.6 to +1.5 | −0.6 to +3.5 | −0.3 to +1.4 | |
| Calibrated code, 5 seeds | printed | 9 to 10 | 3 to 4 | 19 to 20 | |
| Hysteresis Δ (mV), 20 seeds | 240 to 360 | 297 to 307 | 295 to 305 | 294 to 303 | met |
| Comparator delay at 10 mV overdrive (ns), 20 seeds | printed | 1.21 | 1.41 | 1.09 | |
| OTA1 loop phase margin (°) | ≥ 55 | 75.3 | 81.5 | 69.5 | met |
| OTA1 loop unity-gain frequency (MHz) | ≥ 60 | 82.8 | 66.7 | 100.3 | met |
| OTA2 loop phase margin (°) | ≥ 45 | 74.8 | 81.1 | 68.8 | met |
| CMFB loop phase margin, OTA1 / OTA2 (°) | ≥ 45 | 60.2 / 60.1 | 67.0 / 67.0 | 55.6 / 55.6 | met |
| Bias V/I loop phase margin (°) | ≥ 45 (own row) | 59.4 | 61.7 | 57.7 | met |
| Bias start-up current (µA) | ≥ 5 | 13.3 | 9.4 | 18.4 | met |
| Bias settling after VDD reaches 90% (ns) | ≤ 2000 | 171 | 314 | 133 | met |
| DAC gate on-resistance (Ω) | ≤ 1000 (own row) | 397 | 724 | 293 | met |
| Input path HD3 below the tone, −6 dBFS (dB) | ≥ 70 (own row) | 137 | 110 | 175 | met |
| Model SNDR, toggle agreement, logic bench, flow | specification rows | | | | pending (release 0.3) |

The residual row misses because the cal testbench reads Δ at 302 to 312 mV, 2 to 4% above the hysteresis testbench for the same seed, while the search's own product R2C2·Δ/Vs stays within −0.6 and +3.5%. Part of the difference is the comparator's input common mode. OTA2's output common mode sits 20 to 37 mV above VCM, and 30 mV more common mode widens Δ by about 1.4% at tt. The row stands in `signoff/pending` with its figure.

`make sim` at tt (schematic) gives CAL_DONE at 3.85 µs with code 10, a DC error of 0.47% FS at +0.4 FS, and a gain of 1.006 for a −6 dBFS tone at 125 kHz. The plot shows the last 3 µs of that tone.

![v1, v2 and BS at tt, make sim](doc/paisa_sim.png)

## Commands

`make sim` runs the modulator at tt from power-up through calibration with a +0.4 FS step and a −6 dBFS tone at 125 kHz, prints the figures and writes `build/signoff/paisa_sim.sim.sim/spec/sim/tt/paisa_sim.png` with v1, v2 and BS.

`make check` runs the Python and logic tests and then `signoff run` on every configuration in `signoff/`, side by side, and prints the pending list. The configurations are `paisa.toml` (the whole circuit, with the locked rows), `paisa_int1.toml` (the drawn core: DRC, LVS, extraction and OTA1's loop) and `paisa_crossings.toml` (the calibration at three crossings of the specification's ranges).

`make layout` builds the core's GDS under `build/layout/`, and `make layout-plot` redraws `doc/paisa_int1_layout.png` from it. `make crossings` runs each block's testbench at the crossings outside CI and rewrites the table in `doc/crossings.md`.

The project needs these tools on the path: `signoff` (the sign-off command, which judges every row of the specification), ngspice 45 with XSPICE and d_cosim, Verilator with ngspice's `vlnggen`, Icarus Verilog, xschem, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`, for the layout plot) and the SKY130 PDK under `$PDK_ROOT`. Python 3 needs NumPy, pytest and Matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items that stand in `signoff/pending`, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `layout/` | the Magic script of the drawn core |
| `spice/` | integrator, calibration path and modulator |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `bench/` | ngspice testbenches, one per row |
| `python/` | measurements run after the testbenches, and the `make sim` figures |
| `tests/` | measurement tests, logic testbenches, planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tools/` | the layout plot and the crossings table generators |
| `doc/` | design review table, the record of design failures, the crossings and the plots |
