# Design failures

Each entry is a failure met in simulation while the blocks were built, with its cause and the fix that went into the design.

## OTA, trim and integrator

**Standard-Vt switches nearly off at 0.9 V.** The input gate measured 3.3 kΩ at tt and 120 kΩ at slow, because Vth plus body effect leaves little overdrive at mid-rail. The input, trim and reset gates now use LVT devices, and the input gate is 6/12 µm for 378 Ω at tt.

**No PMOS headroom at ss and −40 °C.** With standard-Vt loads the first-stage outputs sat at 0.43 V and the CMFB pair went into triode. The loads, second stage and CMFB diodes are now pfet_01v8_lvt, and the first-stage outputs sit at 0.91 V at slow.

**Common-mode latch with the reset gate closed.** At slow the operating point had both outputs at 0.07 V with the input pair cut off. A 10 µA sink on each first-stage output, with the CMFB currents rebalanced, removed it, and a supply-ramp start-up settles at every corner.

**Output common mode 30 to 60 mV above VCM.** The CMFB tail M11 sat at 0.21 V at tt, close to triode, and gave 10% less than its mirror ratio, while the degenerated CMFB pair had only about 0.4 mS to correct the imbalance. OTA2's output sat 30 mV above VCM at tt and 60 mV at fast. A wider CMFB pair (24/0.5 µm), less degeneration (1.19 kΩ) and a CMFB tail sized for the current that the loads need bring it to 10, 16 and 16 mV at tt, slow and fast on the schematic. The rest is the load mirror's Vds mismatch (M3 against the M13 diode) at fast, and M11 still sits near triode at slow.

**Extraction cut OTA1's loop.** The first extracted core reached 53.7 MHz at slow against the 60 MHz row and 57.9° at fast, with about 230 fF of wiring on each summing node and output. The tail now carries 100 µA and the second stage 160 µA per side (devices scaled, current densities kept), and the extracted loop reached 68 MHz at slow and 63° at fast. The trim's shields later took it to 63.6 MHz (see below).

**Offset of the first cut.** σ(Vos) was 3.7 mV with a 30/0.5 µm pair and loads at L = 1 µm. The pair is now 80/1 µm and the loads are at L = 1.5 µm, for 1.21 mV at tt.

**CMFB phase margin of 29 to 44°.** Longer loads put a low pole on the CMFB gate node. A 1:1 mirror from a 50 µA CMFB diode and about 1.5 kΩ of pair degeneration give 54° at fast.

**Nulling resistor.** At 1.36 kΩ the fast margin was 58.6°, and at 2.5 kΩ or more the zero sat near crossover and the crossover jumped to 200 MHz. 1.84 kΩ behaves smoothly over the corners.

**Loop-gain testbench.** ngspice `meas` lines were printed in the `name = value` form and read as figures. The crossing search is now a vector loop and nothing else prints in that form.

**OTA1's gain read 87 to 95 dB in the stability testbench.** Its information line took the OTA's output stage over the summing nodes at 10 Hz during the probe's voltage injection, and read 95.1 dB at code 0 and 86.8 dB at code 31, against 59.6 dB from the model's integrator deck. The probe forces the current in the load, so at 10 Hz, where the integrator's feedback through C is weak, that ratio is not the gain and it moves with the trim capacitance. The testbench now drives the input differentially at 10 Hz with the probes idle, as the integrator deck does, and reads 59.57 dB at both codes.

## Trim array and layout

**Trim range short of the RC crossings.** With the fixed part at 0.6·C0 the search pinned at code 0 with res and cap high at 85 °C, and reached code 30 with both low at −40 °C. The RC product spans about 2.1 to 1 over the crossings, more than the 2.07 to 1 of codes 2 to 29. The trim is now 19 fixed and 31 binary units of 38.4 fF per side (4.23 µm squares), so codes 0 to 31 cover 19 to 50 units, about ±45% about the centre.

**Two supplies shorted in the trim switches.** The metal2 straps from the NMOS ring to VSS and from the PMOS ring to VDD ran at the same x and crossed. The VDD strap now leaves from the ring's far end.

**Open trim switches coupled to OUTP.** The first extraction put 47 fF between OUTP and the T4 switch node, because switch-node tracks ran beside the fixed units' track and the output buses. Grounded tracks and buses now sit between them, and the coupling is 13 fF.

**Summing nodes coupled through the straps.** Full-height metal5 straps coupled SP to SN by 20 fF. Metal4 links each column's top plates, with metal5 only over the dummy row, and SP to SN is now 12 fF.

**Uneven trim steps.** An open bit's switch node coupled to its neighbours through unshielded adjacent buses, through switch risers 0.24 to 0.44 µm from the output riser, and through bottom plates 1.17 µm from the next row, so the extracted steps ran from 0.87 to 1.17 of the mean. Grounded buses around each bit's pair, split risers with a grounded riser between and a 6.5 µm row pitch bring every step within ±5%.

**Shields load the summing node.** Every fF of ground on a switch node reaches the summing node through the open units. A metal2 ground sheet under every plate cost 4.5 MHz of OTA1's loop at slow for almost no gain in the steps and was removed. The bus shields that stayed cost the same 4.5 MHz, which leaves the extracted loop at 63.6 MHz at slow.

**Grounded metal3 between plates fails DRC.** The MIM rule capm.11 needs 1.34 µm from the cap to any unrelated metal3, so no grounded line fits in the 1.2 µm gaps between plates.

**A failed layout script left the old GDS.** When the Magic script stopped on a Tcl error, Magic exited 0 and the previous GDS stayed, so an old extraction was simulated. The layout rule deletes the GDS first and fails on an error in Magic's log.

**Netlisting the core.** xschem does not search the project's folder for symbols, and with a missing symbol it exits 0 and writes "IS MISSING" into the netlist. The netlist rule adds the folder to the library path and fails on that text.

## DAC and calibration logic

**DAC Ron too high.** The first switches (NMOS 3 µm, PMOS 10 µm) gave 963 Ω at 1.2 V, because the NMOS has only 0.6 V of Vgs there and the PMOS carries that level alone. The PMOS is now 24 µm (nf = 6) and the NMOS 5 µm (nf = 2), for 397 Ω at tt and at most 724 Ω at slow.

**DAC too slow.** Break-before-make from cross-coupled NOR3 gates took six gate levels, 0.68 ns at tt. Cross-coupled NAND3 gates on the PMOS-gate nets take three levels, 0.48 ns at tt and 0.83 ns of settling at slow.

**DAC edge asymmetry.** With D straight into the NAND, rising and falling delays differed by 130 ps because one path had an extra inverter. The other side now takes D through an always-on pass gate matched to the inverter, which leaves 52 ps.

**DAC layout with D, VDD and VSS shorted.** The first drawn DAC failed the layout match with D, VDD, VSS and the substrate on one net. The gate band between the logic rows keeps short metal3 pieces of many nets at one height, and a net with pieces on both halves (selp_b, seln_b) was drawn as one piece from its left end to its right end across all the others. Each half of that band now has its own pieces, and the match passes.

**Drawn DAC's rise and fall skew doubled.** The model's edge deck read a `dac_skew_ns` of 0.141, 0.214 and 0.107 ns at tt, slow and fast with the drawn DAC extracted, against 0.078, 0.114 and 0.054 ns on its schematic without wire loads. After BS rises, the side that makes waits for dn to fall, which the 0.5 µm MNDN pulled down against a NAND's gates and the drawn wire, while after BS falls it waits for dt to fall through the pass gate, where both devices pull and nothing fights them. BS from the sampler also rises later and more slowly than it falls, most at slow, and at slow the 1 µm MPDT left dt short of the supply, so the top NMOS of the NAND pulled selp_b down late. MNDN is now 3 µm and MPDT 2 µm, and the same deck reads −0.017, 0.013 and −0.013 ns, with `dac_delay_ns` down from 1.114 to 1.041 ns at tt (`signoff sim build/params.toml params`, drawn DAC extracted). On its own the DAC now switches 0.07 ns sooner for a rising D than for a falling one (dac testbench, tt), which cancels the sampler's late rising edge, so a change to the bit drivers needs this match checked again.

**Bit line skew from its floorplan load.** The floorplan sketch put 51.5 fF of wire on the DACs' bit line, 601 µm from the sampler to DAC1, DAC2 and the calibration DAC, against the 15 fF estimate with which the skew above was matched. With buf_4 driving it, BS rose later and more slowly than it fell, and the edge deck read a `dac_skew_ns` of 0.112 ns at slow. The loop model at slow read 58.99 dB with the skew set to zero and 57.51 dB with 0.114 ns, below the specification's 58 dB. The driver is now buf_8, in the modulator and in the edge deck, and the deck reads 0.0015, 0.039 and 0.0011 ns at tt, slow and fast, with `dac_delay_ns` 1.017, 1.457 and 0.823 ns. The model reads 61.67, 59.01 and 62.39 dB (`make model-corners`, then `signoff sim signoff/paisa.toml model --corner tt,slow,fast`, all four leaf blocks extracted). buf_6 left 0.058 ns at slow.

**Unknown outputs at power-up.** In the reset test, a reset level set in a declaration made no falling edge, so the asynchronous reset never fired. The testbench now drives RST_N low in an initial block. In d_cosim the outputs likewise take their reset values only at the first clock edge while RST_N is low, which the supply ramp covers.

**Co-simulation library misnamed.** With only `.sv` sources, vlnggen writes its library as `.so` and exits 0 even when Verilator fails. The Makefile tests for the library and renames it.

**Cycle count one too high.** The logic testbench read CAL_DONE in the same time step as the clock edge. It now samples 1 ns after each edge.

## Comparator and bias

The release 0.1 comparator steered 2.03·IHYST between the source nodes of a degenerated pair. Its entries below, from the ratio-α hysteresis to the steered sink, are kept as they were met; release 0.2 replaced that comparator with input resistors that carry the steered current.

**Beta multiplier stuck near 0.2 µA at slow.** The pfet_01v8 |Vth| is near 1.1 V at ss and −40 °C, and the start-up device held VP at VN. The mirrors are now pfet_01v8_lvt, the kick device is at L = 4 µm and the release device is LVT.

**V/I pass device out of headroom at slow.** A regular PMOS at W/L = 2 could not carry Vs/RH with the RH node at 1.05 V. The pass device and its mirror are LVT at W = 24 µm, L = 12 µm.

**Comparator with the ratio-α hysteresis too slow.** With L = 1 µm cross-coupled loads the delay at 10 mV overdrive was 23 ns, because the off-side node sat about 0.5 V from its trip and was slewed by about 1 µA. With short loads Δ read 153, 310 and 404 mV at fast, tt and slow, because α depends on λ·Vov and the cross device went into triode. The hysteresis is now a current of 2.03·IHYST that the output steers between the two source nodes of the degenerated pair, and the cross-coupled load runs at α = 0.85, where it adds gain and never latches.

**Tail devices in triode.** MOS tails in triode scaled Δ by 1/(1 + g·RS/2), about −6.5%. The tails are now resistors with a long saturated MOS share.

**Body effect of the pair.** With the pair's bulk at VSS, Δ was scaled by n ≈ 1.1. RH is 22 units and the steered sink ratio 2.03 to bring Δ to 300 mV.

**Steered sink too large.** At W = 130 µm, L = 16 µm it put several pF on IHYST and moved the trip early in the step test. It is kept at W = 65 µm, L = 8 µm.

**V/I loop margin.** With 0.8 pF of compensation the stability testbench's V/I figure, T/(1 − T) of the closed-loop response from VREFP to X, read 50°. It now has 1.6 pF. That figure leaves out the pole of the amplifier's mirror and reads above the loop's own margin.

**Model range.** pfet_01v8_lvt at L = 0.15 µm and at L = 24 µm is outside the model's bins and stops ngspice. The inverter uses a regular PFET and LVT devices stay at L ≤ 12 µm.

**Δ carried a transistor factor.** In the loop the release 0.1 comparator read Δ 2 to 4% wide, because its width carried the pair's body-effect factor and moved 1.4% for 30 mV of input common mode. The steered current now flows through equal input resistors Rin, and IHYST = Vs/RH with RH = 4·Rin of the same unit, so Δ = 2·IHYST·Rin = Vs/2. With the final cells, 20 seeds at tt, slow and fast give 297.1 to 300.4 mV in the hysteresis testbench (clean-clone run of 2026-12-22), and Δ moves at most 0.13% for 50 mV of common mode at any corner or crossing.

**V/I loop oscillated with a large amplifier pair.** A 32/8 µm pair put about 2 pF on the 68 kΩ RH node, and the loop oscillated with IHYST swinging 15%, where the V/I figure read −3°. The pair is now 16/4 µm and the compensation cap 48 µm square, for which it read 68°.

**V/I offset set the spread of Δ.** The release 0.1 amplifier (pair 4/1, loads 2/1) gave σ = 4 mV of offset, 0.66% of Vs. Pair 16/4 and loads 4/4, sized so that the loads' Vgs matches the pass device's, give σ = 0.9 mV.

**IHYST copy off by its drain voltage.** At L = 12 µm the copy read −0.6% for 70 mV of Vds difference from the pass device. A cascode gated from VREFN pushed the copy out of headroom at slow (Δ −3.3%). A replica fed from VREFP now biases the cascode, which holds the two drains within 25 mV.

**Copy mismatch does not fall with width.** The PMOS copy's spread stayed near 0.4% from W = 12 to 48 µm, because at a fixed current it goes as 1/L and LVT stops at L = 12 µm. IHYST was doubled to 17.5 µA and is steered directly, with no NMOS mirror, which gives σ(Δ) = 0.23% at tt.

**Steering handover asymmetric.** With the steering switches gated by OUT and OUTB, the lower trip folded 1.3 mV early (Δ −0.4%). Both are now gated from OUTB and OUTD, one and two inverters after OUT.

**Delay over 2 ns at slow.** Rin with the preamp's gate capacitance adds about 0.3 ns, and the slowest seed read 2.02 ns with a 6·IBIAS tail. An 8·IBIAS tail and a larger output stage give 1.74 ns.

**Output chatter from the steering switches' gate charge.** Each OUTB and OUTD edge pushed channel and overlap charge into the preamp's inputs, which sit behind 8.5 kΩ, against the decision and before the steered current had built, so OUT crossed mid-rail 3 to 5 times per trip. Half-size dummies on each input, gated by the opposite phase, take the charge back, and every trip gives one crossing. Doubling the steering switches to lower the IHYST node brought the chatter back, because the dummies then no longer cancelled, so the switches stay at 4/0.35 µm.

**Steered current moves OTA2's state.** The 17.5 µA moved from one OTA2 output to the other at each trip, v2 jumped about 14 mV, and the integrator's state trailed by 2.8 mV each half period. Splitting IHYST into two halves, each steered between the two ends of its own Rin, would keep OTA2's currents constant, but each half must then drop the full Δ/2 in Rin at twice the resistance. Instead each side now has its own full copy of IHYST from the bias block. The output steers one copy into the gate side of its Rin and the other straight into its input pin, which sits lower than the gate side, so the copies need no more room than the single current did. The hysteresis testbench reads the change of the differential input current across a trip: 0.03 µA at tt, against 35 µA by construction before.

**IHYST cascode out of saturation at fast.** Read at all three common modes, the cascode's margin at the trips was −44 mV at fast. At 96/0.5 µm, with its replica at the same density, the worst fast seed read −15.7 mV. The replica MR now runs at 3/4 of the cascodes' current density, so HC sits 13 to 56 mV above X, and the nominal margin at fast reads 32 mV, 16 mV more than before. At half the density the margin was 50 mV, but the copies, whose output resistance at L = 6 µm is low, lost up to 0.65% to their lower Vds and the copy at fast_hot_low_supply kept only 31 mV above its own Vdsat. At 3/4 they lose at most 0.36% (rc_low_cold) in a deck of the bias block alone with its copies held at 1.06 V, and keep 47 mV at the trips in the crossings run of the hysteresis testbench.

**IHYST too late at power-up.** The V/I's amplifier slewed its gate node, about 14 pF with the 48/12 µm pass device and copy and 4.7 pF of compensation, from VDD with a 4.7 µA tail. At slow IHYST came within 1% of its final value only 2.1 µs after VDD reached 90%, at the reset release, and in the cal run at slow with seed 5 the first seek tripped at v2 = −100 mV instead of −157 mV. The search's first decision went wrong, and the residual read 9.8%. The pass device and copies are now 24/6 µm, the compensation 3.2 pF and the tail 1.5 times larger, so both copies settle within 0.1% in 1.08 µs at slow (startup testbench, with its own row at 2 µs). In a deck of the bias block alone, over 8 seeds at tt, the mean of the two copies spreads over ±0.32%, against ±0.21% with the larger devices, and Δ over 20 seeds at tt, slow and fast reads 295.0 to 300.9 mV, against 297.1 to 300.4 mV before (clean-clone runs).

**Hysteresis testbench.** Trip points read at the comparator pins were corrupted by kickback, which gave a false 2.4 mV offset. The differential was then read on the source side of a 5 kΩ source. With the resistor-ratio comparator the source is 200 Ω and 0.5 pF, like OTA2's closed-loop output. While one current was steered from pin to pin, the pins jumped at each trip, and the trip was read where they started to jump. With a copy for each side the pins no longer move, and the trip is read on the pins where OUT crosses mid-rail, on 40 µs ramps. On these ramps the output lingers about 30 ns near mid-rail, and with the testbench's 4 ns time step one run in 63 of the clean-clone run (tt, seed 19, VCM + 50 mV) showed a 40 mV dip there and counted three crossings. Run again with a 0.2 ns step, the same case crosses once, so the count is left as printed and no row judges it.

**Bias resistor row too close to its tap ring.** In the first draw of the bias block the last unit of the RH and RB row sat 0.3 µm from the ring's diffusion, and Magic flagged poly.9, which needs 0.48 µm from a poly resistor to diffusion. The ring's right side is now 1 µm further out.

**CC larger than the kit's MIM generator.** cap_mim_m3_1 is drawn at most 30 µm a side, so the 40 µm square of CC could not be drawn in one piece. It is four 20 µm squares in parallel, W = 20 L = 20 MF = 4 in the schematic. The kit's model of the MIM counts area only, so the value stays 3.2 pF.

**Drawn bias mirrors 3% low.** With MP1 and MP2 split into 2 µm fingers for their common centroid, the output mirrors kept 3 and 4 µm fingers, and the extracted IOTA1, IOTA2 and ICOMP read 19.68, 19.68 and 12.94 µA at tt against 20.28, 20.28 and 13.35 µA on the schematic, with the reference within 0.2%. The model's width terms differ between finger widths, so the ratio no longer followed the total widths. Every mirror device now has 2 µm fingers (MO1 and MO2 W = 6 nf = 3, MO3 W = 4 nf = 2, MP1 and MP2 W = 4 nf = 2 in the schematic), and the extraction reads 19.91, 19.91 and 13.33 µA against 19.97, 19.97 and 13.37 µA on the schematic (startup testbench of the bias configuration, tt).

**The bias configuration cannot pass on its own branch.** The startup testbench loads the bias with comparators, and signoff holds its rows to the layouts of every cell in the deck. With the comparator still drawn elsewhere, both rows read "met on the schematic" and fail, though the extracted bias meets them at every corner. They stand in signoff/pending until the comparator's layout is merged.

## Modulator

**Calibration search landed 9% low.** In the first cal run the code came out at 6 and R2C2·Δ/Vs at −8.8%. When the ramp gate opened the calibration path, the DAC floated the far end of Rcal, and that node and the resistor's own capacitance kept charging C2 for about 10 ns, so v2 stopped 35 mV past each trip point and every ramp started low. Both far ends of Rcal are now parked at VCM while the path is stopped, and the same run gives code 10 and +2.1%.

**Transient runs of 16 minutes.** A step argument of 50 ps capped the time step at 50 ps, and one cal run took 16 minutes. A maximum step of 0.5 ns with the KLU solver takes about 7 minutes and gives the same code and residuals within 0.02%.

**Corner parameters in the control block.** `tran 50p {tend}` inside `.control` fails, because the control language does not read `.param` values. The decks use a `.tran` line and `run`.

**Trim bits stuck at slow.** At the slow corner every trial bit after the first read 0.44 V and the search returned code 0. ngspice folds case, so the inner net t3 was the port T3, and the pin buffer had its input tied to its output, fighting the buffer from the logic. At tt the logic's buffer won. The inner nets are now named trim4 to trim0, reset_n and meas_in, and no inner net of the modulator shares a port's name.

**Rcal's own charge kept charging C2.** Parked at VCM, the far ends of Rcal still let the charge on the poly's capacitance to substrate, about 8 fC per side, drain into C2 after each stop: v2 went on by 7.9 to 20.9 mV over the codes at tt, 2.6 to 7% of Δ, which no fixed Rcal ratio absorbs. A 24 fF MIM cap from each far end to its summing node takes the charge back at the park, and the parallel branch of Rcal, which hung 81 fF of poly on the summing nodes, is gone.

**Comparator output edges counted twice.** The comparator's output can hover near the mid level for a nanosecond or more while the steered current moves, and the cal measurement took each mid-level crossing as a trip. It now counts an edge once, at its first crossing, and only when the output goes on to the far rail region.

**Residual of R2C2·Vs/Δ above 5%.** The search holds R2C2·Δ/Vs within −0.6 and +3.5%, but the cal testbench reads Δ 2 to 4% above the hysteresis testbench for the same seed, and the residual row reads up to −8.3%. In the loop the trip points do not move with the ramp slope, so the comparator delay is not the cause. OTA2's output common mode sits 20 to 37 mV above VCM, and the hysteresis testbench at a common mode of 0.93 V reads 305.7 mV against 301.4 mV at 0.9 V. That was attempt 1 of the residual row.

**Residual above 5% at one seed, attempt 2.** With Δ a resistor ratio, Rcal centred and its charge cancelled, and the trim widened, 14 of 15 cal runs at tt, slow and fast read the residual within 0.21 and 4.1%. Slow seed 5 reads 9.8%: in its first seek after reset release the comparator fell at v2 = −100 mV instead of about −157 mV, which pulls the zero-slope Δ to 278.7 mV, and the search's own R2C2·Δ/Vs landed at −4.8%. The cause of that early trip is not found. IHYST settles within 1% only about 2.1 µs after VDD at slow, close to the reset release, and the steered current also moves OTA2's state at each trip. The row stands in the pending list with both attempts.

**Trip points taken where v2 was not ramping.** The cal measurement took every comparator edge inside a seek as a trip point, at the slope of v2 over the 20 ns before it. Three kinds of edge are not trips at that slope. After a seek's count ends with v2 a few mV short of the upper trip, the step that the calibration path puts on v2 when the next phase starts can flip the comparator (slow, seed 2: 160.2 mV at −0.03 V/µs). The first seek of MEAS starts while v2 still moves at the running loop's 6 V/µs. A seek that starts near a trip ramps for only 12 ns, and its 20 ns slope read half the real one. These edges pulled the zero-slope fit of Δ by up to 4 mV. An edge now counts only if v2 ramped steadily over the 8 ns before it, inside the seek and at 0.5 V/µs at least, and known-answer tests cover each case. Read again with this measurement, the cal runs of attempt 2 move by −0.1 to +1.2 points, and slow seed 5 still reads 9.9%.

**Residual, attempt 3.** With both IHYST copies settled within 0.1% 1.08 µs after VDD at slow, the step on OTA2 removed, the cascode replica at 3/4 density and the trip points read as above, the cal runs at tt, slow and fast with 5 seeds read the residual within −3.40 and +2.75% (tt −1.59 to +2.75, slow −3.40 to +2.03, fast −0.07 to +2.71), and the nominal runs 2.19, 1.24 and 2.78%. Δ in the loop reads 298.7 to 303.0 mV. At the crossings the residual reads 0.24% (rc_high_hot), 2.84% (rc_low_cold) and 3.09% (fast_hot_low_supply). These runs are `signoff sim signoff/paisa.toml cal --corner tt,slow,fast --samples 5` and `signoff sim signoff/paisa_crossings.toml cal` on the extracted core. The row is met, and it leaves the pending list.

**Supply probes stopped the dc testbench.** With paisa_mod_core's six block supplies fed from the one VDD source through 0 V probes, KLU stopped on too small a time step at 131.9 ns of the power-up, while the bias block was starting (`signoff sim` of the dc testbench cut to 300 ns, tt). The probes reversed stopped at the same instant, five probes at 132.9 ns, and `rshunt = 1e12` at 146.4 ns, while the DAC probe alone or the four analog probes alone ran through, and so did the sparse solver, about 20% slower. Each block supply now has its own copy of the VDD ramp, the total is the sum of the seven supplies, and the cut deck runs through.

**Extraction slowed the drawn comparator.** The first layout ran every net's track out to spine bands at the cell's two edges, which put 37 fF on each preamplifier output (A, B), 35 to 40 fF on C, O1 and OUT and 83 fF on OUTB, against the schematic's 2 fF estimates. The hysteresis testbench at tt read a step delay of 4.87 ns against 1.35 ns on the schematic without those loads, and three output crossings on one ramp. The spines now run over the rows, next to the devices, tracks and spines sit at a 1.2 µm pitch, a VDD track separates A from B, and the preamplifier shares its row with the second stage's and the inverters' NMOS next to the PMOS island. A and B carry 20 and 23 fF, and the extracted comparator reads 2.67, 3.23 and 2.23 ns at tt, slow and fast with one crossing per ramp, against 1.48, 1.78 and 1.19 ns on the schematic with its 2 fF estimates and 1.35, 1.61 and 1.10 ns without them (`signoff sim signoff/paisa_comp.toml hyst` at each corner, with and without `--schematic`). The rest is the preamplifier's low output conductance with the cross-coupled load at α = 0.85, which makes its outputs slow for any added capacitance.

**The tail's headroom probe changed sign on the extraction.** Magic writes a finger either way round, and the merge took the first finger's orientation, so the merged XMT came out with its source and drain exchanged. The testbench's `vds − vdsat` of XMT then read −591 mV. A merged transistor that takes a schematic device's name now also takes that device's drain and source, with its junction areas and perimeters exchanged to match, and a known-answer test covers both finger orders.

**Single gate contacts below the metal1 minimum area.** The kit's MOS generators draw a gate contact at each end of the finger, and at L = 0.15 and 0.35 µm a lone contact's metal1 (0.29 to 0.31 by 0.23 µm) is under the 0.083 µm² rule. Turning the upper contacts off moves the device off the centre of its bounding box. The comparator's script keeps both contacts and draws a metal1 bar over the upper ones, 0.12 µm taller than a contact.

## Loop model and logic

**The model's parameter file was ignored.** The first model read its parameter names through a `case` on a string, which Icarus evaluates wrongly at run time, so every line fell through and the model ran with zeros: the search stopped at code 0 and the tone gave 9.5 dB with no error. The names now go through an if-chain, an unknown name stops the run, and the file must hold each of the 25 names.

**MEAS entered the state machine unsynchronised.** The flow's timing run showed MEAS reaching the next-state logic straight from its pin. A change of MEAS near a clock edge in DONE could move the state to the first seek while the measuring flag stayed low, so the logic would run one more step at bit 0 and overwrite TRIM[0]. MEAS now passes two flip-flops, as RST_N does, and the logic bench allows for the two cycles of latency.

**Idle toggle rate of the model, attempts 1 and 2.** The model's first idle runs, at the transistors' code and from their state, toggled 3.3, 6.7 and 9.5% faster than the transistors at tt, slow and fast. The cause at tt and fast was the model's seeded input noise, which the transistor transient does not have (ngspice's devices are silent there), so the verdict hung on one noise draw. The idle run now goes without noise and agrees exactly at tt and fast. At slow it still toggles 6.67% faster. The comparator's delay and trip points in the loop agree with the block run there, and R1C1 fitted from the transistors' v1 agrees within 0.7%, but R2C2 fitted from their v2 reads 3.2% above the block run at 1 MHz, and the model's rate does not move for R2C2 up to 4% longer. The row stands in the pending list with these figures.

**Idle toggle rate of the model, attempt 3.** The model's idle run left the transistors' bits after 16 cycles at slow and after 28 at tt, where the two rates agreed only because both loops happened to settle into orbits with the same count. Started from other states the model at slow toggles 58 to 66 times in 400 cycles, so the row holds only if the model follows the transistors' own orbit. Three terms were missing, all of them at every corner. The current of a 100 kΩ poly resistor reaches its summing node behind the far end, by the poly's own capacitance: the edge deck, which now senses the current into DAC1's held ends, reads 1.02, 1.34 and 0.73 ns at tt, slow and fast, and the transistors' v1 turned about 1.7 ns later after each DAC step than the model's at slow. The DAC's far end steps later after BS rises than after it falls, by 0.093, 0.137 and 0.066 ns, which the model's one delay averaged away. Left out at slow, it moved v1 by 1.3 mV each period against the transistors, v2 drifted 3.5 mV a period, and the 34th cycle ended a run of seven ones one cycle early. Last, the model set each OTA's ideal output equal to its output at the window's start, which put v1 10 mV off within a cycle. The model now reads `res_delay_ns` and `dac_skew_ns` from the edge deck, delays the DAC steps and v1 into R2 by the resistor's delay, and starts from the transistors' slopes as well. With these the agreement testbench reads 0.1529 against 0.1529 at tt, 0.1504 against 0.1504 at slow and 0.1579 against 0.1579 at fast (schematic cells, drawn core extracted, model at the same corner). The bits differ in 19 of the 400 cycles at slow, 47 at fast and 81 at tt, whose second cycle is a near tie of the comparator against the clock edge. These runs are `signoff sim signoff/paisa.toml agreement --corner tt` (and slow, fast) and `signoff sim signoff/paisa.toml model --corner tt,slow,fast`. The extra loop delay takes the model's SNDR from 62.90, 62.14 and 62.82 dB to 59.50, 59.75 and 61.40 dB at tt, slow and fast. The row leaves the pending list.

**Idle toggle rate with the drawn blocks, attempt 1 of release 0.4.** With the comparator, the bias and the DAC extracted in the loop, the agreement testbench reads 1.56, 5.17 and 0% at tt, slow and fast (`signoff sim signoff/paisa.toml agreement --corner tt,slow,fast`), so the row is missed at slow. There the model follows the transistors' bits for 38 cycles and then ends a run of ones one cycle late. Traced cycle by cycle from the same state, the transistors' v1 turns 0.45 to 0.8 ns later after each DAC step than the model's, and the model's v2 drifts by about 1 mV a cycle against theirs. With the bit line, DAC1's far end and the sampler saved in the loop, DAC1's far end steps 1.453 and 1.468 ns after the clock for a rising and a falling bit, against 1.441 and 1.476 ns in the edge deck, so the sampler and the DAC are modelled right and the missing delay lies between DAC1's far end and v1. The comparator's rising and falling delays differ by 0.116 ns at slow, and giving the model that split changed none of its 400 bits. The model follows the transistors for 90 to 106 cycles when 0.35 to 0.45 ns is added to its DAC delay, which is not a measured figure and is not taken into the model. The comparator also kicks v2 by 5 to 13 mV about 2 ns after each trip, when the steering switches move the charge of the IHYST node, which the model has no term for either. The floorplan's wire loads on v1, v2 and the second integrator's summing nodes, added to the model's integrator deck, left the slow figure at 5.17%. The row stands in the pending list with these figures.

**The spectrum run's post-processing looked in the wrong folder.** `python/paisa_spectrum.py` opened its waveform file in the folder it started in, which is the project's, so the first `make spectrum` finished its 146-minute transient and then stopped with no figure. It now changes to the run folder first, as the other post scripts read theirs, and it was run again on the same waveforms.

**A shorter dc testbench moved the DC error.** Starting the dc levels at 4.8 µs instead of 6 µs, to save about 77 cycles a run, moved the DC error from 0.395, 0.093 and 1.122% FS to 0.895, 1.093 and 1.378% FS at tt, slow and fast in a clean-clone run, while the cal testbench shortened in the same way kept its figures. The mean over a 400-cycle window carries the integrators' states at its two ends, so it moves with the loop's phase when the level starts. The levels start at 6 µs again.

**The DC error leaves 2% FS in windows that start just after a level step.** The dc row reads one 400-cycle window a level, 100 cycles after the level starts. Sliding that window over each level of the dc records of the clean-clone run of commit a8d3feb (`tools/dc_windows.py build/signoff/paisa`) showed 9 of 615 windows above 2% FS. Each of them starts 0 to 18 cycles after the step: up to 2.093% FS at slow (−0.4 FS) and 2.122% FS at fast (both levels). Every window that starts 19 or more cycles after the step is within 2% FS. Cause: the mean carries the integrators' states at both ends of its window, which moves it with the window's phase in steps of one bit, 0.5% FS. The windows above 2% FS also begin within 18 cycles of a 0.8 FS input step, about two limit-cycle periods, and how much of their error is the loop's response to that step was not separated. No change was made, because the specification's row is about DC inputs, and these windows begin within 18 cycles of the step. The documents now give the spread.
