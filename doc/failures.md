# Design failures

Each entry is a failure met in simulation while the blocks were built, with its cause and the fix that went into the design.

## OTA, trim and integrator

**Standard-Vt switches nearly off at 0.9 V.** The input gate measured 3.3 kΩ at tt and 120 kΩ at slow, because Vth plus body effect leaves little overdrive at mid-rail. The input, trim and reset gates now use LVT devices, and the input gate is 6/12 µm for 378 Ω at tt.

**No PMOS headroom at ss and −40 °C.** With standard-Vt loads the first-stage outputs sat at 0.43 V and the CMFB pair went into triode. The loads, second stage and CMFB diodes are now pfet_01v8_lvt, and the first-stage outputs sit at 0.91 V at slow.

**Common-mode latch with the reset gate closed.** At slow the operating point had both outputs at 0.07 V with the input pair cut off. A 10 µA sink on each first-stage output, with the CMFB currents rebalanced, removed it, and a supply-ramp start-up settles at every corner.

**Offset of the first cut.** σ(Vos) was 3.7 mV with a 30/0.5 µm pair and loads at L = 1 µm. The pair is now 80/1 µm and the loads are at L = 1.5 µm, for 1.21 mV at tt.

**CMFB phase margin of 29 to 44°.** Longer loads put a low pole on the CMFB gate node. A 1:1 mirror from a 50 µA CMFB diode and about 1.5 kΩ of pair degeneration give 54° at fast.

**Nulling resistor.** At 1.36 kΩ the fast margin was 58.6°, and at 2.5 kΩ or more the zero sat near crossover and the crossover jumped to 200 MHz. 1.84 kΩ behaves smoothly over the corners.

**Loop-gain testbench.** ngspice `meas` lines were printed in the `name = value` form and read as figures. The crossing search is now a vector loop and nothing else prints in that form.

## DAC and calibration logic

**DAC Ron too high.** The first switches (NMOS 3 µm, PMOS 10 µm) gave 963 Ω at 1.2 V, because the NMOS has only 0.6 V of Vgs there and the PMOS carries that level alone. The PMOS is now 24 µm (nf = 6) and the NMOS 5 µm (nf = 2), for 397 Ω at tt and at most 724 Ω at slow.

**DAC too slow.** Break-before-make from cross-coupled NOR3 gates took six gate levels, 0.68 ns at tt. Cross-coupled NAND3 gates on the PMOS-gate nets take three levels, 0.48 ns at tt and 0.83 ns of settling at slow.

**DAC edge asymmetry.** With D straight into the NAND, rising and falling delays differed by 130 ps because one path had an extra inverter. The other side now takes D through an always-on pass gate matched to the inverter, which leaves 52 ps.

**Unknown outputs at power-up.** In the reset test, a reset level set in a declaration made no falling edge, so the asynchronous reset never fired. The testbench now drives RST_N low in an initial block. In d_cosim the outputs likewise take their reset values only at the first clock edge while RST_N is low, which the supply ramp covers.

**Co-simulation library misnamed.** With only `.sv` sources, vlnggen writes its library as `.so` and exits 0 even when Verilator fails. The Makefile tests for the library and renames it.

**Cycle count one too high.** The logic testbench read CAL_DONE in the same time step as the clock edge. It now samples 1 ns after each edge.

## Comparator and bias

**Beta multiplier stuck near 0.2 µA at slow.** The pfet_01v8 |Vth| is near 1.1 V at ss and −40 °C, and the start-up device held VP at VN. The mirrors are now pfet_01v8_lvt, the kick device is at L = 4 µm and the release device is LVT.

**V/I pass device out of headroom at slow.** A regular PMOS at W/L = 2 could not carry Vs/RH with the RH node at 1.05 V. The pass device and its mirror are LVT at W = 24 µm, L = 12 µm.

**Comparator with the ratio-α hysteresis too slow.** With L = 1 µm cross-coupled loads the delay at 10 mV overdrive was 23 ns, because the off-side node sat about 0.5 V from its trip and was slewed by about 1 µA. With short loads Δ read 153, 310 and 404 mV at fast, tt and slow, because α depends on λ·Vov and the cross device went into triode. The hysteresis is now a current of 2.03·IHYST that the output steers between the two source nodes of the degenerated pair, and the cross-coupled load runs at α = 0.85, where it adds gain and never latches.

**Tail devices in triode.** MOS tails in triode scaled Δ by 1/(1 + g·RS/2), about −6.5%. The tails are now resistors with a long saturated MOS share.

**Body effect of the pair.** With the pair's bulk at VSS, Δ was scaled by n ≈ 1.1. RH is 22 units and the steered sink ratio 2.03 to bring Δ to 300 mV.

**Steered sink too large.** At W = 130 µm, L = 16 µm it put several pF on IHYST and moved the trip early in the step test. It is kept at W = 65 µm, L = 8 µm.

**V/I loop margin.** With 0.8 pF of compensation the V/I loop had 50°. It now has 1.6 pF.

**Model range.** pfet_01v8_lvt at L = 0.15 µm and at L = 24 µm is outside the model's bins and stops ngspice. The inverter uses a regular PFET and LVT devices stay at L ≤ 12 µm.

**Hysteresis testbench.** Trip points read at the comparator pins were corrupted by kickback, which gave a false 2.4 mV offset. The differential is now read on the source side of the 5 kΩ. A 6 V/µs ramp before each step flipped the output early, because source-node capacitance advances the trip by about 2 mV per V/µs, so the ramps are now 1.6 V/µs.

## Modulator

**Calibration search landed 9% low.** In the first cal run the code came out at 6 and R2C2·Δ/Vs at −8.8%. When the ramp gate opened the calibration path, the DAC floated the far end of Rcal, and that node and the resistor's own capacitance kept charging C2 for about 10 ns, so v2 stopped 35 mV past each trip point and every ramp started low. Both far ends of Rcal are now parked at VCM while the path is stopped, and the same run gives code 10 and +2.1%.

**Transient runs of 16 minutes.** A step argument of 50 ps capped the time step at 50 ps, and one cal run took 16 minutes. A maximum step of 0.5 ns with the KLU solver takes about 7 minutes and gives the same code and residuals within 0.02%.

**Corner parameters in the control block.** `tran 50p {tend}` inside `.control` fails, because the control language does not read `.param` values. The decks use a `.tran` line and `run`.

**Trim bits stuck at slow.** At the slow corner every trial bit after the first read 0.44 V and the search returned code 0. ngspice folds case, so the inner net t3 was the port T3, and the pin buffer had its input tied to its output, fighting the buffer from the logic. At tt the logic's buffer won. The inner nets are now named trim4 to trim0, reset_n and meas_in, and no inner net of the modulator shares a port's name.

**Residual of R2C2·Vs/Δ above 5%.** The search holds R2C2·Δ/Vs within −0.6 and +3.5%, but the cal testbench reads Δ 2 to 4% above the hysteresis testbench for the same seed, and the residual row reads up to −8.3%. In the loop the trip points do not move with the ramp slope, so the comparator delay is not the cause. OTA2's output common mode sits 20 to 37 mV above VCM, and the hysteresis testbench at a common mode of 0.93 V reads 305.7 mV against 301.4 mV at 0.9 V. The fix, tighter CMFB on the OTA or a comparator that ignores its input common mode, is still open, and the row stands in the pending list.
