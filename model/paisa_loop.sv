// Real-number model of the PAISA loop: two active-RC integrators, the hysteresis comparator, the
// sampler and the DACs, with the calibration paths that rtl/paisa_cal.sv drives. The figures come
// from a parameter file of "name = value" lines written by the block runs at one corner, except the
// reset gate's time constant on C2 and the sampler's clock-to-Q towards the logic, which are fixed
// below. Each time constant is taken as linear in the trim code between codes 0 and 31, which puts
// code 16 about 0.4% below the block run. Time advances in steps of PERIOD/STEPS, and each
// comparator crossing is placed inside its step by linear interpolation. The poly's own capacitance
// delays the current of the DAC resistors and of R2 into their summing nodes, so the DAC steps and
// v1 reach the integrators res_delay_ns late. The input's own delay through R1 is left out, because
// it only delays the tone.
`timescale 1ns / 1ps

module paisa_loop #(
    parameter real PERIOD = 15.625,
    parameter int  STEPS  = 64
) (
    input  logic       CLK,
    input  real        X,          // differential input, V
    input  real        VS,         // VREFP - VREFN, V
    input  logic [4:0] TRIM,
    input  logic       HALF,
    input  logic       CAL_BUSY,
    input  logic       INT2_RST,
    input  logic       CAL_RUN,
    input  logic       CAL_UP,
    input  logic       CAL_SEEK,
    input  logic       MEAS_RAMP,
    output logic       COMP,
    output logic       BS
);

  localparam real DT = PERIOD / STEPS;
  localparam real PI = 3.14159265358979;

  // C2 through the reset gate
  localparam real RESET_TAU = 2.0;

  // parameters from the block runs
  real tau1_code0_ns, tau1_code31_ns, tau1_half_ns;
  real tau2_code0_ns, tau2_code31_ns, tau2_half_ns;
  real dac1_gain, dac2_gain, cal_gain;
  real ota1_gain_db, ota2_gain_db, ota1_ugbw_mhz, ota2_ugbw_mhz;
  real ota1_offset_mv, ota2_offset_mv;
  real comp_delta_mv, comp_offset_mv, comp_delay_ns;
  real dac_delay_ns, dac_edge_ns, dac_skew_ns, res_delay_ns;
  real in_ron_ohm, in_ron_a1_per_v, in_ron_a2_per_v2, r1_ohm;
  real noise_uv;

  // state, V
  real w1 = 0.0, w2 = 0.0;  // ideal integrator outputs
  real v1 = 0.0, v2 = 0.0;  // outputs behind the OTAs' loop poles
  real v1_late = 0.0;       // v1 as the second integrator's summing node sees it through R2
  logic comp_state = 1'b0;
  logic bit_q = 1'b0;
  real dac_from = -1.0, dac_to = -1.0, dac_start = 0.0;
  int seed = 1;
  real noise_step = 0.0;
  logic loaded = 1'b0;
  logic raw = 1'b0;

  assign COMP = comp_state;

  // parameter file
  task automatic set_parameter(input string name, input real value, output bit known);
    known = 1;
    if (name == "tau1_code0_ns") tau1_code0_ns = value;
    else if (name == "tau1_code31_ns") tau1_code31_ns = value;
    else if (name == "tau1_half_ns") tau1_half_ns = value;
    else if (name == "tau2_code0_ns") tau2_code0_ns = value;
    else if (name == "tau2_code31_ns") tau2_code31_ns = value;
    else if (name == "tau2_half_ns") tau2_half_ns = value;
    else if (name == "dac1_gain") dac1_gain = value;
    else if (name == "dac2_gain") dac2_gain = value;
    else if (name == "cal_gain") cal_gain = value;
    else if (name == "ota1_gain_db") ota1_gain_db = value;
    else if (name == "ota2_gain_db") ota2_gain_db = value;
    else if (name == "ota1_ugbw_mhz") ota1_ugbw_mhz = value;
    else if (name == "ota2_ugbw_mhz") ota2_ugbw_mhz = value;
    else if (name == "ota1_offset_mv") ota1_offset_mv = value;
    else if (name == "ota2_offset_mv") ota2_offset_mv = value;
    else if (name == "comp_delta_mv") comp_delta_mv = value;
    else if (name == "comp_offset_mv") comp_offset_mv = value;
    else if (name == "comp_delay_ns") comp_delay_ns = value;
    else if (name == "dac_delay_ns") dac_delay_ns = value;
    else if (name == "dac_edge_ns") dac_edge_ns = value;
    else if (name == "dac_skew_ns") dac_skew_ns = value;
    else if (name == "res_delay_ns") res_delay_ns = value;
    else if (name == "in_ron_ohm") in_ron_ohm = value;
    else if (name == "in_ron_a1_per_v") in_ron_a1_per_v = value;
    else if (name == "in_ron_a2_per_v2") in_ron_a2_per_v2 = value;
    else if (name == "r1_ohm") r1_ohm = value;
    else if (name == "noise_uv") noise_uv = value;
    else known = 0;
  endtask

  // Icarus compares strings in a case statement wrongly at run time, so the names go through an
  // if-chain. Lines starting with # are comments, and all 27 names must be there.
  task automatic load(input string path);
    int file, count, found;
    string line, name;
    real value;
    bit known;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "paisa_loop: cannot open %s", path);
    found = 0;
    while ($fgets(line, file)) begin
      if (line.len() > 0 && line[0] != "#" && line != "\n") begin
        count = $sscanf(line, "%s = %f", name, value);
        if (count != 2) $fatal(1, "paisa_loop: unparsed line in %s: %s", path, line);
        set_parameter(name, value, known);
        if (!known) $fatal(1, "paisa_loop: unknown parameter %s in %s", name, path);
        found++;
      end
    end
    $fclose(file);
    if (found != 27) $fatal(1, "paisa_loop: %0d parameters in %s, 27 expected", found, path);
    if (comp_delay_ns <= DT || dac_edge_ns <= 0.0 || ota1_ugbw_mhz <= 0.0 || ota2_ugbw_mhz <= 0.0 ||
        res_delay_ns <= 0.0)
      $fatal(1, "paisa_loop: delay, edge or bandwidth out of the model's range in %s", path);

    // white input noise over the step's Nyquist band, scaled from the in-band rms (1 kHz to 250 kHz)
    noise_step = noise_uv * 1e-6 / $sqrt(249e3) * $sqrt(1.0 / (2.0 * DT * 1e-9));
    loaded = 1'b1;
  endtask

  function automatic real tau(input real code0, input real code31, input real half_unit, input int code,
                              input logic half);
    return code0 + code * (code31 - code0) / 31.0 + (half ? half_unit : 0.0);
  endfunction

  function automatic real ron(input real u);
    return in_ron_ohm * (1.0 + in_ron_a1_per_v * u + in_ron_a2_per_v2 * u * u);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // state from elsewhere, for a run that starts from the transistor state
  // Each OTA's ideal output leads its output by the slope times the loop pole's time constant, and
  // the delayed v1 trails v1, so the slopes (V/ns) complete the state.
  task automatic set_state(input real v1_start, input real v2_start, input logic comp_start, input logic bit_start,
                           input real v1_slope, input real v2_slope);
    w1 = v1_start + v1_slope / (2.0 * PI * ota1_ugbw_mhz * 1e-3);
    v1 = v1_start;
    v1_late = v1_start - v1_slope * res_delay_ns;
    w2 = v2_start + v2_slope / (2.0 * PI * ota2_ugbw_mhz * 1e-3);
    v2 = v2_start;
    comp_state = comp_start;
    raw = comp_start;
    bit_q = bit_start;
    BS = bit_start;
    dac_from = bit_start ? 1.0 : -1.0;
    dac_to = dac_from;
  endtask

  // sampler: BS and, after the drivers, both DACs
  initial BS = 1'b0;

  always @(posedge CLK) begin
    bit_q <= COMP;
    BS <= #0.3 COMP;
    dac_from <= dac_level($realtime);
    dac_to <= COMP ? 1.0 : -1.0;
    dac_start <= $realtime + dac_delay_ns + (COMP ? dac_skew_ns : -dac_skew_ns) / 2.0 + res_delay_ns
                 - dac_edge_ns / 2.0;
  end

  // DAC current at the summing nodes, -1 to +1: a linear edge of dac_edge_ns, centred res_delay_ns
  // after the far end's step, which comes dac_skew_ns later after BS rises than after it falls
  function automatic real dac_level(input real at);
    real fraction;
    fraction = (at - dac_start) / dac_edge_ns;
    if (fraction <= 0.0) return dac_from;
    if (fraction >= 1.0) return dac_to;
    return dac_from + fraction * (dac_to - dac_from);
  endfunction

  // pending comparator output change, placed inside its step
  task automatic trip(input logic level, input real fraction);
    comp_state <= #(comp_delay_ns - (1.0 - fraction) * DT) level;
  endtask

  always #(DT) if (loaded) begin
    real now, y, a1, a2, t1, t2, x_in, e1, current, cal, upper, lower, v2_old, input_noise, gain2;
    logic cal_enable, dac2_on;
    now = $realtime;

    // DAC level at mid-step
    y = VS * dac_level(now - DT / 2.0);

    t1 = tau(tau1_code0_ns, tau1_code31_ns, tau1_half_ns, TRIM, HALF);
    t2 = tau(tau2_code0_ns, tau2_code31_ns, tau2_half_ns, TRIM, HALF);
    a1 = 10.0 ** (ota1_gain_db / 20.0);
    a2 = 10.0 ** (ota2_gain_db / 20.0);

    // first integrator: input through R1 and the input gate's Ron at each summing node
    if (CAL_BUSY) begin
      w1 = ota1_offset_mv * 1e-3;
      v1 = w1;
    end else begin
      input_noise = noise_step * gaussian();
      // the offset sits across R1 and R1d, a noise gain of two
      x_in = X + input_noise - 2.0 * ota1_offset_mv * 1e-3;
      e1 = -v1 / a1;
      current = (x_in / 2.0 - e1 / 2.0) / (r1_ohm + ron(e1 / 2.0))
              - (-x_in / 2.0 + e1 / 2.0) / (r1_ohm + ron(-e1 / 2.0));
      current = current * (r1_ohm + in_ron_ohm);
      w1 = w1 - (current - dac1_gain * y) * DT / t1 - 2.0 * w1 * DT / (a1 * t1);
      v1 = v1 + (w1 - v1) * (1.0 - $exp(-2.0 * PI * ota1_ugbw_mhz * 1e-3 * DT));
    end

    // second integrator: v1 through R2 and DAC2, and the Rcal path while calibrating
    v1_late = v1_late + (v1 - v1_late) * (1.0 - $exp(-DT / res_delay_ns));
    cal_enable = CAL_RUN && (!CAL_SEEK || (CAL_UP ^ comp_state));
    cal = cal_enable ? (CAL_UP ? -1.0 : 1.0) * cal_gain * dac2_gain * VS : 0.0;
    v2_old = v2;
    dac2_on = !CAL_BUSY || MEAS_RAMP;

    // OTA2's offset sits across R2, Rcal (parked or ramping) and R2d while DAC2 drives
    gain2 = 1.0 + cal_gain + (dac2_on ? 1.0 : 0.0);
    if (INT2_RST) begin
      w2 = w2 * $exp(-DT / RESET_TAU);
      v2 = w2;
    end else begin
      w2 = w2 - (v1_late - gain2 * ota2_offset_mv * 1e-3 + (dac2_on ? dac2_gain * y : 0.0) + cal) * DT / t2
              - gain2 * w2 * DT / (a2 * t2);
      v2 = v2 + (w2 - v2) * (1.0 - $exp(-2.0 * PI * ota2_ugbw_mhz * 1e-3 * DT));
    end

    // comparator with hysteresis, crossing placed inside the step
    upper = (comp_offset_mv + comp_delta_mv / 2.0) * 1e-3;
    lower = (comp_offset_mv - comp_delta_mv / 2.0) * 1e-3;
    if (!raw && v2 > upper) begin
      raw = 1'b1;
      trip(1'b1, (upper - v2_old) / (v2 - v2_old));
    end else if (raw && v2 < lower) begin
      raw = 1'b0;
      trip(1'b0, (lower - v2_old) / (v2 - v2_old));
    end
  end

endmodule
