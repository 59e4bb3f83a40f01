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
