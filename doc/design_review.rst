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
     - cal gives codes 3 to 4 at slow and 19 to 20 at fast; the crossings of res, cap and temperature are pending (release 0.2)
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

Two blocks depart from the plan, each after a failing simulation. They have not yet been through a review by readers who had no part in them, which is due before release 0.2.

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
