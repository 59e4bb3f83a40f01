PAISA design review
===================

The plan was reviewed before any design work, by reading it against the specification and the kit's model files, with small loop models and kit gate runs where a number was in doubt. Each finding below has the failing case, its severity, the fix taken into the design and the test or run that covers it. A run marked pending has not been made yet, and its item stands in the pending list. The figures are from the schematic, in the run of ``make check`` of 2026-12-21. Where ``make review`` is named, the figure comes from a ``signoff sim`` run of the cal testbench with the same ``--at`` setting that ``make review`` uses.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The search holds R2C2·Δ/Vs, but the residual row judges R2C2·Vs/Δ. A perfect search with Δ 4% high reads −7.6%.
     - serious
     - Resistor-ratio hysteresis with Δ/Vs held near 0.5, and the cal testbench prints both products side by side with Δ.
     - cal at tt, slow and fast with 5 seeds prints ``residual_signed_pct``, ``fmax_error_pct`` and ``delta_mv``: the residual reads −8.3 to +0.5% and misses its row at 7 of 15 runs, while R2C2·Δ/Vs stays within −0.6 and +3.5%
   * - R2
     - With C0 = 1.25 pF the code range pinned at 31 when the RC product was 27% low and Δ fell 2%.
     - serious
     - C0 = 1.375 pF, so the typical code is about 12 and the range covers P = RC·Δ from 0.65 to 1.52.
     - cal gives codes 3 to 4 at slow and 19 to 21 at fast; the crossings of res, cap and temperature are F1 below
   * - R3
     - The cycle bound held only for v2 starting at zero; the second integrator had no start state and the first down phase can take 1.7·N cycles.
     - serious
     - INT2_RST while RST_N is low, search from code 16, N = 8, up phase stopped by the gate and skipped after a 1, 3·N timeouts, RST_N released 2 µs after VDD.
     - logic testbench over codes 0 to 31 with v2 at either rail: 480 checks pass, worst 135 cycles; cal at tt with v2 set to a rail by ``.ic`` (``make review``): 104 cycles, code 10
   * - R4
     - A floor search cannot place its decision half an LSB high, so one code down can read −3.9% at tt.
     - serious
     - The half-LSB unit is open during calibration and closed in running, which turns the floor into rounding.
     - cal at tt with 5 seeds: R2C2·Δ/Vs reads −0.6 to +1.5%, on both sides of zero
   * - R5
     - OTA offsets and a live input reach the calibration ramp through the held first integrator.
     - serious
     - The input gate opens during calibration, and σ(Vos) of OTA1 and OTA2 is bounded.
     - cal at tt with +0.4 FS held at the input (``make review``) gives code 10, the code of the zero-input run
   * - R6
     - A gate at the far end of R1 sees the input swing, and its Ron(V) gives HD3 near −56 dBc.
     - serious
     - The input gate sits on the summing-node side, sized to the DAC gates' mean Ron.
     - inpath testbench, −6 dBFS at 100 kHz: third harmonic 137 dB below the tone at tt and 110 dB at slow; the same testbench with a gate at the far end reads 53 dB
   * - R7
     - The cal testbench had no mode to measure in after CAL_DONE, and a 2 ns comparator delay widens the apparent Δ by 6% at 4.8 V/µs.
     - serious
     - MEAS repeats the seeks with the final code and then ramps v2 on DAC2. R2C2 comes from the DAC2 slope and Δ from trip points extrapolated to zero slope.
     - known-answer test of the measurement with a synthetic comparator, both slope orders (``tests/test_measure.py``); the cal testbench's Δ reads 2 to 4% above the hysteresis testbench's for the same seed, so the 1% agreement is not met yet
   * - R8
     - The dc run had no idle segment for the toggle row, and the idle limit cycle need not be unique.
     - serious
     - 400 idle cycles in the dc testbench; the model's idle run will start from the transistor state.
     - dc prints ``toggle_rate``: 0.165 at tt, 0.160 at slow, 0.170 at fast; the model testbench is release 0.3
   * - R9
     - The loop polarity was not stated, and only opposite DAC senses close the loop with two inverting integrators.
     - medium
     - Polarity table in the architecture, wired so in ``paisa_mod``.
     - dc at +0.4 FS reads within 0.08% FS of the input at tt and fast, which needs 70% ones
   * - R10
     - The CPU budget left out fault runs and the idle segment.
     - serious on 2 cores
     - Run table with the faults aimed at short testbenches.
     - the whole of CI on a clean clone took 26 minutes on 8 cores, 25 of them in the spec check of ``signoff run``; an earlier whole run shared with two other simulations took 41 minutes
   * - R11
     - The SNDR budget started from the 67 dB of the ideal quantiser, but the sampled loop with 3 ns of delay gives 63 to 65 dB.
     - medium
     - Budget taken from the sampled loop, distortion at most −70 dBc.
     - model at −6 dBFS with the delay swept (release 0.3)
   * - R12
     - A single-sided probe measures neither loop of a differential amplifier; a slow triangle cannot give the comparator's delay; BS into the logic has no hold constraint; RST_N needs a synchroniser.
     - minor
     - Paired probes, overdrive steps, BS input delays and a reset synchroniser.
     - stability testbench (paired probes), hyst testbench (±10 mV steps), two-flop reset synchroniser in the logic; BS input delays wait for the flow (release 0.3)

Changes made while building the first cut
-----------------------------------------

Two blocks departed from the plan in release 0.1, each after a failing simulation. C1 has since been replaced (F2 below), and both were reviewed in release 0.2 by readers who had no part in them (K and P rows below).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - The plan's comparator, with hysteresis set by the load ratio α, took 23 ns at 10 mV overdrive with L = 1 µm loads, and with short loads Δ read 153, 310 and 404 mV at fast, tt and slow.
     - serious
     - The output steers 2.03·IHYST between the source nodes of the degenerated pair, so Δ is a resistor ratio times Vs with no α term, and the cross-coupled load stays below latch-up (α = 0.85). The Vgs term of the plan is replaced by the pair's body-effect factor, trimmed by the RH length.
     - hyst at tt, slow and fast with 20 seeds each
   * - C2
     - With the calibration path floated by its DAC, v2 went on 35 mV past each trip point, and the search landed at −8.8% in R2C2·Δ/Vs.
     - serious
     - Both far ends of Rcal are parked at VCM while the ramp gate holds the path open.
     - cal at tt prints ``fmax_error_pct``

Findings of the release 0.1 review
----------------------------------

The netlists, testbenches and run folders of release 0.1 were read, and its cal testbench was run at three crossings of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - res_high_po's resistance rises with temperature, so the RC product is largest with res and cap high at 85 °C and smallest with both low at −40 °C. There the search pinned at code 0 and reached code 26, and at ff, 1.7 V, 85 °C the residual read −7.5%. With the trim recentred but still at ±40%, cal pinned at code 0 hot and reached code 30 cold: the crossings need about 2.1 to 1 in C, more than codes 2 to 29 of a ±40% trim give.
     - serious
     - The trim is 19 fixed and 31 binary units of 38.4 fF per side, so codes 0 to 31 span 19 to 50 units, about ±45% about the centre, and the typical code lands at 10 to 11.
     - ``signoff/paisa_crossings.toml``: cal at the two RC-extreme crossings and at ff, 1.7 V, 85 °C, with rows on ``cal.code`` (2 to 29) and ``cal.residual_pct``
   * - F2
     - Δ in the loop read 2 to 4% wide and moved 1.4% for 30 mV of input common mode, because the width carried the pair's body-effect factor. The residual of R2C2·Vs/Δ read −8.3 to +2.9%.
     - serious
     - The steered current flows through resistors in series with the comparator's inputs, so Δ is a resistor ratio times Vs. OTA2's CMFB tail and pair were resized, which brings its output common mode within 17 mV of VCM at every corner (10.5, 14.9 and 16.3 mV at tt, slow and fast, extracted core).
     - hyst at every corner with 20 seeds, and its own row ``hyst.delta_cm_pct`` at VCM ± 50 mV; stability prints ``cm2_offset_mv`` with its own row; cal with 5 seeds at every corner
   * - F3
     - paisa_ota held two 0 V and two 0 A probe sources, which cannot be drawn and fail LVS.
     - serious
     - The OTA's output stage (OP, ON) and its feedback node (OUTP, OUTN) are separate pins of the drawn core, joined by the modulator level. The stability testbench puts its probe pairs between them, on the schematic and the extraction alike.
     - stability in ``signoff/paisa.toml`` and ``signoff/paisa_int1.toml``
   * - F4
     - The leaf cells were written by scripts as grids of devices with label pins.
     - serious
     - The scripts are gone. Every cell is drawn in xschem with its stages wired and the reason for each size beside its device, and the Miller-capacitor fault patches the OTA's schematic and the layout script.
     - ``make netlist``; LVS of the drawn core against its schematic
   * - F5
     - The first integrator carried an unused Rcal whose far ends floated, adding capacitance to its summing nodes.
     - medium
     - Rcal and its park gates are a calibration-path subcircuit on the second integrator only.
     - stability of the first integrator on the extracted core

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The residual is the search error minus twice the error of Δ, so a Δ budget of ±2% cannot meet the 5% row, and the search budget left out OTA2's lag after the path opens.
     - serious
     - Δ is budgeted at ±1.25% in the loop with mismatch, and Rcal is 3.5% below 2·R2d to centre the measured stop delay (comparator, ramp gate, DAC turn-off and OTA2's lag).
     - cal at every corner with 5 seeds and at the crossings
   * - S2
     - MEAS needs v1 held while DAC2 ramps v2, and a logic that dropped CAL_BUSY to enable DAC2 would release v1 and read R2C2 about 11% short.
     - serious
     - Already handled: MEAS_RAMP enables DAC2 through its own gate while CAL_BUSY keeps C1 shorted and DAC1 off.
     - cal prints ``v1_drift_mv``, the largest change of v1 during the DAC2 ramp, with its own row

Review of the calibration path and the drawn core
-------------------------------------------------

A reader who had no part in them read the calibration path (C2) and the drawn core against the plan, ran a bench of the second integrator with Rcal, the ramp gate and the park gates at tt and at both RC-extreme crossings, extracted the core and swept its trim over every code.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - The poly's capacitance to substrate along Rcal holds about 8 fC per side when a seek stops, and after the park it drains into C2. v2 went on by 20.9, 13.7 and 7.9 mV at codes 0, 10 and 31 at tt, 2.6 to 7.0% of Δ, a term that moves with the code and that no fixed Rcal ratio can absorb.
     - serious
     - Rcal is seven units and a 0.72 unit in series, without the parallel branch that hung 81 fF on the summing nodes, and a 24 fF MIM cap from each far end to its summing node takes the charge back at the park. In the same bench v2 now goes on by 11.6, 7.0 and 5.1 mV, which is the stop delay alone.
     - the reviewer's bench at tt, codes 0, 10 and 31; cal at every corner and at the crossings
   * - P2
     - The stop delay that Rcal's ratio must centre is not the comparator's 2 ns alone. The ramp gate, the DAC turn-off and OTA2's lag add 3.1 ns at tt, 4.8 ns at rc_high_hot and 2.4 ns at rc_low_cold, 2.7, 4.4 and 1.9% of Δ before the comparator's delay.
     - medium
     - Rcal is 3.5% below 2·R2d to centre the term at tt. Its spread over the corners stays in the search's error.
     - cal prints ``fmax_error_pct`` at every corner and crossing
   * - P3
     - The extracted trim steps ran from 0.87 to 1.17 of the mean step, because an open bit's switch node coupled to the next bit's node and to OUTN, and the half unit read 0.43 and 0.55 LSB on the two sides.
     - medium
     - A grounded bus fences every bit's pair of switch-node buses and OUTP and OUTN, the switch risers are split by a grounded riser, and the row pitch is 6.5 µm. The steps now lie within 0.96 and 1.05 of the mean and the half unit within 0.48 and 0.53 of its step. The shields load the summing node through the open units, and OTA1's extracted loop at slow fell from 68.1 to 63.6 MHz.
     - AC sweep of the extracted core over codes 0 to 31, HALF open and closed; stability at slow
   * - P4
     - The stability testbench left Rcal, its park gates and the floated calibration DAC off the second integrator, so OTA2's figures read 6% high.
     - minor
     - The testbench hangs the calibration path subcircuit and the DAC on the second integrator, as in running.
     - stability
   * - P5
     - RXP and RXN left the core 150 µm from SP and SN, so the wire to the input gates was neither drawn nor estimated.
     - minor
     - RXP and RXN now leave next to the SP and SN spines.
     - extracted stability at slow
   * - P6
     - The half units sat in the dummy ring and left a gap in it, and the CM-sense resistor pieces were neither interleaved nor given end dummies.
     - minor
     - The half units sit inside the ring, which is closed, and the sense pieces run RSP RSN RSN RSP between two dummies.
     - layout script and its plot

Found sound by the same reading: the park and the ramp gate overlap by 70 to 100 ps and never leave the path undriven, the park gates' charge injection moves v2 by 0.015 mV, every state of the logic parks or floats the path as it should, MEAS keeps C1 shorted while DAC2 ramps (v1 held within 0.05 mV), and the core's matched devices, resistor row and trim array are common-centroid with guard rings around each island.

Review of the comparator
------------------------

A second reader who had no part in it read the new comparator, its bias and the hysteresis testbench, drove the testbench's circuit with triangles of 0.05 to 5 V/µs and with the schematic second integrator in place of the ideal source, and read the cal runs at tt and at both RC-extreme crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - K1
     - When the output switches, the gates of the steering switches couple into the preamp's inputs behind Rin, and 0.24 ns after OUT crosses mid-rail their difference swings 57 mV against the decision (rc_high_hot, 5 V/µs). OUT crossed mid-rail 3 to 5 times per trip, each crossing re-opened the calibration ramp gate, and the cal measurement read Δ = 139.5 mV at rc_high_hot.
     - serious
     - Half-size dummy switches on each preamp input, gated by the opposite phase, take the gate charge back. Every trip now gives one crossing at every corner and crossing, also after the 10 mV steps, and the delay is read at the last crossing.
     - hyst prints ``chatter_max`` (crossings per trip window); cal prints ``comp_chatter``, crossings within 3 ns of another after reset release, with its own row at zero
   * - K2
     - Each trip moves the 17.5 µA of steered current from one OTA2 output to the other. v2 jumps 14.4 mV, and the integrator's state then trails by 2.8 mV each half period, +0.9% of Δ at tt and +2.1% at rc_high_hot. The testbench's ideal source has no memory and cannot show it.
     - serious
     - Each side has its own copy of IHYST from the bias block (IHYSTP, IHYSTN). The output steers one copy into the gate side of its own Rin and the other straight into its own input pin, so each OTA2 output sinks one copy in either state and Δ is still 2·IHYST·Rin. The idle copy enters the pin, below the gate side, so the copies need no more room than the single current did. This costs 17.5 µA.
     - hyst prints ``input_step_ua``, the change of the differential current into the comparator's inputs across a trip, with its own row at 1 µA: 0.03 µA at tt and 0.04 µA at fast (35 µA by construction before); cal's residual at every corner and crossing
   * - K3
     - The IHYST cascode left saturation at the trips at fast (−28 to −3 mV over 20 seeds) and at fast_hot_low_supply.
     - minor
     - The cascodes and their replica are wider and shorter (96/0.5 µm), and the margin is read at all three common modes, 5 ns before each trip. The replica now runs at 3/4 of the cascodes' current density (16/0.5 µm), so HC sits 13 to 56 mV above the pass device's drain. The copies lose at most 0.36% to the lower drain voltage (Q1 below), and the nominal margin at fast rose from 16 to 32 mV.
     - hyst prints ``cascode_headroom_mv`` (both cascodes): at least 13.9 mV over 20 seeds at fast

Found sound by the same reading: Δ is a ratio of one resistor unit's counts times Vs, with no factor sized for a transistor; before the chatter fix, 20 seeds at every corner and crossing stayed within −0.9 and +0.6% of 300 mV, and with it the clean-clone run reads 297.1 to 300.4 mV over 20 seeds at tt, slow and fast; reading the trips on the pins removes the source resistance as designed; the delay stays within 1.2 and 1.9 ns; the tail keeps at least 93 mV at the slow corners; and once IHYST is up the comparator holds either state at v2 = 0.

Review of the split hysteresis current
--------------------------------------

A reader who had no part in it read the change that gives each comparator side its own copy of IHYST (K2, K3 and the faster V/I start-up), ran the hysteresis, start-up and stability testbenches at tt, slow, fast and the three crossings, the hysteresis testbench with 6 seeds at fast_hot_low_supply, and decks of their own for the copies' accuracy, the switch edges and supply sweeps, on the change and on the cells before it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Q1
     - With the replica at half the cascodes' density, HC sat 29 to 71 mV above X, and the copies, at L = 6 µm, read 0.09 to 0.65% below the pass device's current at the trips (−0.63% at fast_hot_low_supply, −0.51% at rc_low_cold), against +0.06 to −0.21% before. The smaller devices also widen the seed spread of the copies' mean (σ 0.19 to 0.28% at fast_hot_low_supply, 0.27 to 0.45% at rc_low_cold).
     - medium
     - The replica runs at 3/4 of the cascodes' density, which brings the loss to at most 0.36% (rc_low_cold; −0.04% at fast, −0.27% at fast_hot_low_supply, in a deck of the bias block alone with the copies held at 1.06 V) and keeps 32 mV of cascode margin at fast. The smaller devices stay, because the start-up time needs them. Their spread takes the worst of 60 seeds on the hysteresis testbench to 1.7% below 300 mV, beyond the ±1.25% that the plan budgets for Δ in the loop; the residual row, which that budget serves, holds with 1.6 points to spare.
     - hyst with 20 seeds at tt, slow and fast: Δ 295.0 to 300.9 mV (297.1 to 300.4 mV before), the worst seed 1.7% low; cal at every corner with 5 seeds (Δ in the loop 298.7 to 303.0 mV, residual within 3.40%) and at the crossings (within 3.09%)
   * - Q2
     - IHYST follows VDD below its final value. With the references fixed, the copies read 0.7 to 3.0% low at 92% of VDD, which is where a 100 µs supply ramp stands 2 µs after 90% (before the change 0.3 to 2.5%). The start-up row judges only the 100 ns ramp.
     - medium
     - The calibration measures the trip points that it is released into, so RST_N must also wait for VDD to be within its operating range, 1.7 to 1.9 V, and the port table says so. The copies and their cascodes take about 0.6 V of the supply above the trip nodes, so the calibration is specified inside the operating range only.
     - startup (fast ramp, both copies within 0.1%)
   * - Q3
     - At fast_hot_low_supply the copies kept only 34 mV above their own Vdsat at the trips, and neither headroom figure read them. Past the trip the steered copy enters triode, and the differential input current moves 0.43 µA 30 mV past the trip (about 0.3 mV on v2).
     - minor
     - With the replica at 3/4 density the copies keep 47 mV there, and hyst prints ``copy_headroom_mv`` beside ``cascode_headroom_mv``. The drift past the trip is left, because it is below the input-step row by a factor of two and does not move the trips.
     - hyst prints ``copy_headroom_mv`` and ``input_step_ua`` (0.32 µA at fast_hot_low_supply)
   * - Q4
     - The notes gave the copies' loss as 0.1% and HC − X as 30 to 55 mV, the steering switch's drop as 30 mV (36 to 76 mV measured), and the input step at tt and fast only.
     - minor
     - The numbers in the schematics and the records are corrected.
     - none

Found sound by the same reading: each input pin sinks one copy in either state (IN·Rin and IP·Rin read 149.51 mV before each trip at tt); the old comparator reads 34.9 µA in the input-step figure and the new one 0.02 to 0.31 µA, so the figure catches K2; at 5 V/µs the gate difference never goes against the decision within 3 ns of OUT crossing, at rc_high_hot, slow and fast_hot_low_supply, and every trip gives one crossing at every corner and seed that was run; the steering and bypass switches overlap on OUT rising and leave both copies off for 100 to 135 ps on OUT falling, when each node rises 140 to 160 mV and gives its charge to a pin or to common mode; with RST_N low and v2 at zero the state is held by ±150 mV with both copies saturated; OTA2's output common mode stays within 17.6 mV of VCM; T/(1 − T) of the V/I's closed-loop response from VREFP to X gives 56.9 to 65.8° of phase margin and 10.5 to 12.3 dB of gain margin, a figure that leaves out the pole of the amplifier's mirror and reads above the loop's own phase margin; both copies settle within 0.1% in 485 to 1081 ns, where the cells before the change read 2155 ns at slow, so the start-up row fails them as it should.

Review of the loop model, the logic testbench and the flow
-----------------------------------------------------------

A reader who had no part in them read the loop model, its block decks and command testbench, the logic testbench around the model, the flow and the two new planted faults. They ran the model alone in Icarus at each corner's parameters (with and without its noise, over seeds, and with one parameter moved at a time), a copy of the logic testbench aimed beyond the trim range, and the flow's timing script on the routed result with a tighter slew limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - The agreement row compared a model with seeded input noise against a transistor transient, in which ngspice's devices make no noise. At tt, seeds 1 to 30 gave 0.01 to 8.18%, and at fast 8 of 20 seeds failed, so the row's verdict was set by one noise draw. Without noise the model reads 0.1529 and 0.1579 at tt and fast, exactly the transistors' rates.
     - serious
     - The model's idle run goes without noise (``+noise=0``), and the tone run keeps it. Slow still reads 0.1604 against 0.1504 (6.67%), and that miss stays in the pending list.
     - model at tt, slow and fast in ``make check``
   * - M2
     - The 400-cycle toggle rate hardly moves for a model that is clearly wrong, because the idle limit cycle snaps to runs of 6 and 7 cycles: Δ +20% reads 3.29%, R2C2 ×1.2 4.93%, and a doubled comparator delay 0.01%.
     - medium
     - None yet. The locked row stays as it is. A bit-by-bit agreement or a run-length figure would be a row of the project's own, which this release does not add.
     - none
   * - M3
     - The Rcal fault reruns the whole model testbench at every corner, about 12 core-minutes of transistor idle run each, which the SNDR row does not need.
     - medium
     - At first none, because both figures came from the one ``model`` testbench. The idle comparison has since moved to its own ``agreement`` testbench (V4 below), so the fault reruns only the block runs and the tone run.
     - Rcal fault in ``make check``
   * - M4
     - The flow's violation count left out slew, capacitance and fanout violators, which the timing script printed but never counted. With a 0.12 ns slew limit it listed nine or more slew violations and still gave ``violations = 0``.
     - minor
     - The timing script counts them at slow and fast, and ``flow.violations`` adds them.
     - flow in ``make check``
   * - M5
     - The logic testbench aimed only at codes 0 to 31, so the longest search, which comes with a part beyond the trim range, was never checked. Aimed 5 codes below code 0 a search takes 167 cycles.
     - minor
     - Parts aimed two codes beyond either end are added, with the pinned code and the cycle limit checked (146 cycles at each corner). The three crossings that were run land within codes 2 to 24, so none of them is beyond the range, but a seed at a crossing was not run.
     - logic in ``make check``
   * - M6
     - The model holds two figures of its own (the reset gate's 2 ns on C2 and the sampler's 0.3 ns towards the logic), and its linear map of R2C2 against code puts code 16 0.4% below the block run.
     - minor
     - The model's header names both figures and the map's error. Neither moves a figure of a row.
     - none

Found sound by the same reading: the loop's polarities and the model's offset terms against the modulator's netlist; each parameter's measurement against its use in the model; the SNDR's band, window and bins, and the tone at −6.03 dBFS; the idle window's alignment; the logic fault's failures (codes one low); the logic testbench's handling of a missing summary, a time-out and a compile error; setup at slow and hold at fast, the derate in the SDC, and the two-flop synchronisers on RST_N and MEAS.

Review of CI's cost and the datasheet's gaps
--------------------------------------------

A reader who had no part in release 0.3 ran ``.ci/run`` on a clean clone of it, read the CPU time of every run from the run folders, and timed the cal testbench's first 1.5 µs at tt with the core extracted and with its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - A clean-clone ``.ci/run`` of release 0.3 took 191 minutes on one 8-core machine, past CI's 120. The dc runs took 78 to 82 minutes each against their own 100-minute limit, and the model testbench 44 of its 60.
     - serious
     - The changes of V2 to V4 and a shorter cal deck (MEAS at 4.8 µs). Starting the dc levels at 4.8 µs was tried and taken back, because it moved the DC error by up to 1 point of full scale. The cost of every run is tabulated in ``doc/verification.md`` by ``tools/run_costs.py``.
     - ``.ci/run`` on a clean clone of commit 0ce95da on 8 cores: 77 minutes, every configuration SIGNOFF PASS; the per-run table is in ``doc/verification.md``
   * - V2
     - The extracted core simulates 203 transistors (every finger and 15 dummies) where its schematic has 53. The same 1.5 µs deck costs 267 CPU-s extracted and 156 CPU-s with the schematic.
     - serious
     - Every configuration simulates the core from ``make merged``, Magic's extraction with parallel fingers merged into one device of their summed width and shorted dummies left out. signoff matches it against the schematic. The kit's mismatch scales with the instance's whole area, so the merged device keeps the spread of its gate area, and no device is written with m.
     - cal at tt, nominal: 1241 CPU-s with Magic's fingers and 777 CPU-s merged, with code 11, 113 cycles and a residual of 2.1909% in both. ``signoff run`` of ``paisa_int1`` passes with the merged core (OTA1 at 64.5 MHz and 74.5° at slow, 63.6 MHz and 74.3° before, because the kit's corner shift of Vth reads the instance's width)
   * - V3
     - Own rows without samples on the cal and hyst testbenches added three nominal cal runs (about 75 CPU-minutes) and three nominal hyst runs.
     - medium
     - ``comparator_clean_edges`` and ``meas_v1_hold`` take the cal testbench's five seeds at each corner, and ``hysteresis_common_mode`` and ``comparator_input_step`` the hyst testbench's twenty, so every sample must meet them.
     - hyst with 20 seeds at tt, slow and fast: the trip width moves by at most 0.306% with the common mode and the input step is at most 0.099 µA; cal in ``make check``
   * - V4
     - The model-moving fault reran the model testbench with its transistor idle run at every corner, about 45 CPU-minutes each.
     - medium
     - The idle comparison moved to its own ``agreement`` testbench. ``model`` keeps the block runs and the tone run, so the Rcal fault no longer runs a whole-loop transient.
     - The Rcal fault on a patched copy reads 56.34 dB at tt and 53.54 dB at slow, in 379 CPU-s for both corners. ``make check`` runs it at every corner
   * - V5
     - The datasheet's offset before and after calibration was the nominal value, zero by construction (1e-8 mV), with no spread under mismatch.
     - medium
     - The ``offset`` testbench holds the first integrator, DAC1 and the bias block at DC and reads their pin currents with DAC1 in each state. The mean of the two net currents over the input slope gives the input that the loop maps to a mean bit of 0.5. It runs 20 seeds at tt, slow and fast, at code 16 and at each corner's calibrated code, and an own row ``input_offset`` bounds it at ±9 mV, three times OTA1's σ budget of 1.5 mV with the noise gain of 2.
     - offset with 20 seeds at each corner in ``make check``: σ of 2.76, 3.00 and 2.59 mV at tt, slow and fast, twice OTA1's own σ, with the resistors and DAC gates adding 8 to 40 µV; the codes differ by at most 1.8e-5 µV, since the trim switches only capacitors
   * - V6
     - Power by block, asked for in release 0.3, was missing from the datasheet.
     - minor
     - ``paisa_mod_core`` has one supply pin per block group, which ``paisa_mod`` joins at VDD. The dc testbench feeds each from its own copy of the VDD ramp and prints the power of each. The flow reports the calibration logic's power at the typical Liberty and 64 MHz.
     - dc at tt in ``make check``: bias 0.258, first integrator 1.019, second integrator 0.956, comparator 0.305, DAC drivers 0.006, sampler and glue 0.006 mW, total 2.552 mW; flow: 0.317 mW for the logic
   * - V7
     - Release 0.4's documents read the V/I's T/(1 − T) estimate as a 45° margin and one DC window as every window; the datasheet showed release 0.3's figures.
     - minor
     - Each described as measured; datasheet regenerated.
     - ``make datasheet``

Layout review of the comparator, bias and DAC
---------------------------------------------

A reader who had no part in them read the layout scripts of the comparator, the bias block and the DAC and their drawing helpers line by line against the three schematics. Centroids and mirror distances were computed from the placements in the cells that Magic writes, and wire capacitances from Magic's extraction, summed per net. The hysteresis testbench ran at fast on the extracted comparator fed by the extracted bias block, once more with the schematics, and twice on copies of the extracted run's deck with one coupling moved to ground. The comparator's configuration gives the hysteresis row no mismatch samples, so its default is one nominal run and there are no per-seed results. Signoff's full DRC, the whole loop and the seeded runs of the whole-circuit configuration were not run. Every cell matched its schematic uniquely in the extraction that ``make merged`` takes, and Magic's own DRC count is 0 for all three.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - The comparator's Rin row sits 3.65 µm left of the cell's centre line, at x = 24.57 µm against 28.22 µm, because ``row_width`` adds the 0.7 µm device gap after each resistor unit while the placement loop steps the units by 2.6 µm only. The INP and GP spines are therefore nearer the row than the INN and GN spines, and the N side's tracks are longer. INN carries 17.45 fF of wire against 15.75 fF on INP. Within the row the interleave holds, and the P and N units share one centroid.
     - minor
     - Proposed, not made yet: count a resistor unit as 2.6 µm with no gap in ``row_width``, so that the row centres on the spines' centre line and INN and GN mirror INP and GP.
     - centroids from the placements in the comparator's cell; wire capacitance per net from Magic's extraction
   * - L2
     - The preamplifier's ABBA group (M1 M2 M2 M1) has one centroid, but it sits at x = 20.73 µm, 7.5 µm left of the centre line, because its row also holds M10, M11 and the inverters' NMOS and is centred as a whole. The A and B spines stand 2.4 µm either side of the centre line, so B's and GN's tracks in that row are longer than A's and GP's. A carries 20.49 fF of wire and B 23.05 fF, GP 24.29 fF and GN 27.21 fF. With Rin at about 8.6 kΩ (Δ/2 over the 17.5 µA copy), the extra 2.9 fF on GN delays that side by about 25 ps. This is an estimate and was not simulated.
     - minor
     - Proposed, not made yet: order the row so that the ABBA group's centre falls on the centre line, with M10 and M11 on one side and the inverters' NMOS on the other.
     - as L1
   * - L3
     - B's metal4 spine runs beside O1's at 1.2 µm (2.46 fF) and A's beside C's (2.49 fF). The spines mirror each other, but the nets do not. C is the quiet diode node of M10, while O1 swings rail to rail with gain from B, so only B carries this Miller load.
     - minor
     - Proposed, not made yet: place a supply spine between B and O1 and between A and C, or move O1 and C out beside the OUTB and OUTD spines. The gain is small, and the trip points do not move.
     - the extracted hyst deck at fast, copied and run in ngspice with the B to O1 coupling moved to ground. Delay 2.139 ns against 2.301 ns (fall 2.103 against 2.270 ns), Δ 298.16 against 298.33 mV, offset 1.21 against 1.22 mV. With A to C moved as well, 2.123 ns
   * - L4
     - The steering switches couple unequally into the two gate nodes. GN sees 3.77 fF to OUTB and 0.28 fF to OUTD, while GP sees 2.86 fF to OUTD and 0.59 fF to OUTB. The split row itself is mirror-exact (IHYSTP and IHYSTN carry 14.07 and 13.74 fF, and their couplings to OUTB and OUTD are equal in pairs), so the difference comes from the GP and GN tracks outside it (L1, L2). When OUTB and OUTD move in opposite directions, the kick that K1 dealt with is therefore 3.49 fC per volt on GN against 2.27 fC per volt on GP, and the dummy switches cancel only the devices' share.
     - minor
     - The fixes of L1 and L2 take most of it. The run shows one crossing per trip at fast.
     - hyst at fast: ``chatter_max`` 1
   * - L5
     - The second stage's pairs sit side by side, M8 and M9 2.27 µm apart, and M10 and M11 likewise, with dummies only at the row ends. Their mismatch reaches the input divided by the preamplifier's gain.
     - minor
     - None. These pairs are not in the release's matching list, and their share of the offset was not estimated.
     - centroids from the placements
   * - L6
     - Checked in the comparator with no fault found. MT and MB share the centroid (28.22, 25.10) µm over two rows. M1 and M2 share x = 20.725 µm, and M3, M4, M5 and M6 share x = 28.22 µm. The Rin units run P N N P P N N P between two substrate-tied dummies, with both sides at x = 24.57 µm. In the split row MBP and MBN, MDP and MDN, and MSW1 and MSW2 stand 4.075, 2.445 and 0.815 µm either side of the centre line, with drains and sources swapped on the right, and each pair's gate nets are twins. Each row ends in dummies, each island has its own tap ring, and every device has the schematic's W, L and fingers.
     - none
     - None needed.
     - centroids from the placements; Magic's extraction against the schematic netlist
   * - L7
     - In the bias block the output mirrors stand off MP1's centroid (x = 82.63 µm). MO1 is 11.74 µm left of it, MO2 11.74 µm right and MO3 18.96 µm right, so a gradient along the row moves IOTA1 and IOTA2 in opposite directions and ICOMP further.
     - minor
     - Proposed, not made yet: split MO1, MO2 and MO3 into pieces placed about MP1's centroid. These copies are not in the release's matching list, and the size of the error was not estimated.
     - centroids from the placements in the bias block's cell
   * - L8
     - RB's outer dummy, and the dummy it shares with the RH row, are 36 µm units beside RB's 12 µm units.
     - minor
     - Proposed, not made yet: draw RB's end dummies at 12 µm. RB sets only the beta multiplier's current, which no matched ratio depends on.
     - layout script read line by line
   * - L9
     - Checked in the bias block with no fault found. MP1 and MP2 share x = 82.63 µm and MN1 and MN2 x = 94.70 µm. MV, MVO and MVO2 share x = 58.41 µm, and MVC, MVC2 and MR x = 92.305 µm. The two RH strings interleave A B B A over sixteen units, both at x = 28.1 µm, with a dummy at each end. RH and Rin are one generated cell, res_high_po_1p41 at L = 36 µm, unrotated and at the same 2.6 µm pitch in both blocks. IHYSTP and IHYSTN carry 29.19 and 28.56 fF of wire.
     - none
     - None needed.
     - as L7, and the cell names in both blocks' layouts
   * - L10
     - Checked in the DAC with no fault found. The transmission gates, NANDs and drivers of the two sides stand at mirrored places about x = 10.1 µm, both references are fed on the centre line, and selp and seln, and selp_b and seln_b, change tracks at the centre. YP and YN both carry 21.20 fF of wire, selp and seln 13.62 and 13.64 fF, selp_b and seln_b 27.02 and 26.95 fF, and dt and dn 8.01 and 7.79 fF.
     - none
     - None needed.
     - centroids from the placements; Magic's extraction of the DAC
   * - L11
     - The hysteresis testbench on the extracted comparator and bias block at fast, for the record. Δ is 298.33 mV (298.92 mV with the schematics), the offset 1.22 mV (1.73 mV), the delay 2.301 ns rising and 2.270 ns falling (1.087 and 1.105 ns), and each trip gives one crossing. Δ reads 297.72 and 298.19 mV at common modes of −50 and +50 mV, a change of 0.20%. The input step is 0.043 µA, the tail and cascode headroom 37.8 mV (31.0 mV with the schematics) and the copies' headroom 250.2 mV.
     - none
     - The layout adds no offset. The delay had already been recorded as doubled by the wiring, and L3 takes 0.16 ns of it.
     - ``signoff sim signoff/paisa_comp.toml hyst --corner fast`` (one nominal run, since the row has no samples), and the same with ``--schematic``
