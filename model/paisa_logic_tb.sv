// Self-checking testbench of paisa_cal around the loop model at one corner's parameters
`timescale 1ns / 1ps

module paisa_logic_tb;

  localparam real PERIOD = 15.625;
  localparam int STEPS = 64;
  localparam real DT = PERIOD / STEPS;
  localparam real PI = 3.14159265358979;
  localparam int N = 8;
  localparam int CYCLE_LIMIT = 160;
  localparam int SYNC_STAGES = 2;
  localparam real RAIL = 0.9;

  logic clk = 0, rst_n = 0, meas = 0;
  real x = 0.0, vs = 0.6;
  logic [4:0] trim;
  logic half, cal_busy, int2_rst, cal_run, cal_up, cal_seek, meas_ramp, cal_done;
  logic comp, bs;

  paisa_cal logic_under_test (
      .CLK(clk), .RST_N(rst_n), .BS(bs), .MEAS(meas), .TRIM(trim), .HALF(half), .CAL_BUSY(cal_busy),
      .INT2_RST(int2_rst), .CAL_RUN(cal_run), .CAL_UP(cal_up), .CAL_SEEK(cal_seek),
      .MEAS_RAMP(meas_ramp), .CAL_DONE(cal_done));

  paisa_loop #(.PERIOD(PERIOD), .STEPS(STEPS)) loop (
      .CLK(clk), .X(x), .VS(vs), .TRIM(trim), .HALF(half), .CAL_BUSY(cal_busy), .INT2_RST(int2_rst),
      .CAL_RUN(cal_run), .CAL_UP(cal_up), .CAL_SEEK(cal_seek), .MEAS_RAMP(meas_ramp), .COMP(comp),
      .BS(bs));

  always #(PERIOD / 2) clk = ~clk;

  // Stop a hung run well past the longest that the cases can take, so that it prints no summary.
  initial begin
    #(PERIOD * 80000);
    $fatal(1, "paisa_logic_tb: still running after 80000 cycles");
  end

  int passed = 0, failed = 0;

  task automatic check(input logic condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // search watch: busy, no half unit, no C2 short and no test ramp until CAL_DONE
  logic searching = 0;
  int watch_errors = 0;
  always @(negedge clk)
    if (searching && !cal_done && (!cal_busy || half || int2_rst || meas_ramp || (cal_seek && !cal_run)))
      watch_errors++;

  // loop figures from the loaded parameters
  real code0_ns, code31_ns, half_ns;

  function automatic real ramp_gain();
    return loop.cal_gain * loop.dac2_gain * vs;
  endfunction

  function automatic real summing_offset();
    return (loop.ota1_offset_mv - (1.0 + loop.cal_gain) * loop.ota2_offset_mv) * 1e-3;
  endfunction

  // OTA2's pole, stepped as in the model, holds v2 this far behind w2 on a steady ramp
  function automatic real ota2_lag_ns();
    return DT / ($exp(2.0 * PI * loop.ota2_ugbw_mhz * 1e-3 * DT) - 1.0);
  endfunction

  // R2C2 at which the ramp of N cycles, started where the down phase stopped, just reaches the upper
  // trip point. The down phase runs on past the lower trip point for the comparator's delay and
  // OTA2's lag, less half a model step because the gate is seen at whole steps.
  function automatic real needed_tau_ns();
    real overrun, up, down;
    overrun = loop.comp_delay_ns + ota2_lag_ns() - DT / 2.0;
    up = ramp_gain() - summing_offset();
    down = ramp_gain() + summing_offset();
    return (up * N * PERIOD - down * overrun) / (loop.comp_delta_mv * 1e-3);
  endfunction

  // Scale the R2C2 table so that the search threshold sits in the middle of the target code, with
  // the half-LSB unit open as it is during the search.
  task automatic aim(input int target);
    real scale;
    scale = needed_tau_ns() / (code0_ns + (target + 0.5) * (code31_ns - code0_ns) / 31.0);
    loop.tau2_code0_ns = scale * code0_ns;
    loop.tau2_code31_ns = scale * code31_ns;
    loop.tau2_half_ns = scale * half_ns;
  endtask

  function automatic real tau2_ns(input int code, input logic half_unit);
    return loop.tau2_code0_ns + code * (loop.tau2_code31_ns - loop.tau2_code0_ns) / 31.0
           + (half_unit ? loop.tau2_half_ns : 0.0);
  endfunction

  // calibration from reset
  task automatic calibrate(input real start, input bit at_once, output int cycles, output logic [4:0] code);
    meas = 0;
    @(posedge clk);
    #1 rst_n = 0;
    loop.set_state(loop.ota1_offset_mv * 1e-3, start, start > 0.0, start > 0.0, 0.0, 0.0);
    if (at_once) #0.1 rst_n = 1;
    else begin
      repeat (4) @(posedge clk);
      #1 rst_n = 1;
    end
    cycles = 0;
    while (!cal_done && cycles < 400) begin
      @(posedge clk);
      #1 cycles++;
      searching = cycles > SYNC_STAGES;
    end
    searching = 0;
    @(negedge clk) code = trim;
  endtask

  task automatic measure_test(input int target);
    int toggles;
    logic last_bs;
    real upper, lower, high, low, slope, overshoot;

    meas = 1;
    repeat (3 * 3 * N + N + 4) @(negedge clk) if (meas_ramp) break;
    check(meas_ramp && cal_busy && half && cal_done && trim == target[4:0] && !cal_run,
          $sformatf("code %0d: MEAS_RAMP state", target));

    // v2 between the trip points, each passed by at most one sampler cycle of DAC2's slope
    upper = (loop.comp_offset_mv + loop.comp_delta_mv / 2.0) * 1e-3;
    lower = (loop.comp_offset_mv - loop.comp_delta_mv / 2.0) * 1e-3;
    slope = (loop.dac2_gain * vs + (summing_offset() > 0.0 ? summing_offset() : -summing_offset()))
            / tau2_ns(target, 1'b1);
    overshoot = slope * (PERIOD + loop.comp_delay_ns + loop.dac_delay_ns + loop.res_delay_ns
                         + (loop.dac_skew_ns > 0.0 ? loop.dac_skew_ns : -loop.dac_skew_ns) / 2.0
                         + loop.dac_edge_ns + 2.0 * ota2_lag_ns());
    toggles = 0;
    high = loop.v2;
    low = loop.v2;
    last_bs = bs;
    repeat (8 * N) @(negedge clk) begin
      if (bs != last_bs) toggles++;
      last_bs = bs;
      if (loop.v2 > high) high = loop.v2;
      if (loop.v2 < low) low = loop.v2;
      if (!meas_ramp || !cal_busy || !cal_done || trim != target[4:0]) toggles = -1000;
    end
    check(toggles >= 4, $sformatf("code %0d: v2 triangles under MEAS (%0d toggles)", target, toggles));
    check(high > upper && low < lower && high < upper + overshoot && low > lower - overshoot,
          $sformatf("code %0d: v2 from %0.3f to %0.3f V under MEAS, trip points %0.3f and %0.3f V",
                    target, low, high, lower, upper));

    // MEAS passes two synchroniser stages before the state machine sees it
    meas = 0;
    repeat (SYNC_STAGES + 2) @(negedge clk) if (!meas_ramp) break;
    @(negedge clk);
    check(!meas_ramp && !cal_busy && half && cal_done && trim == target[4:0] && !cal_run,
          $sformatf("code %0d: back to done after MEAS", target));
  endtask

  initial begin
    string params, label;
    int cycles, worst_cycles;
    string worst_case;
    logic [4:0] code, held;
    bit stable;
    static real starts[2] = '{RAIL, -RAIL};
    static int beyond[2] = '{-2, 33};

    if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is needed");
    if (!$value$plusargs("vs=%f", vs)) vs = 0.6;
    loop.load(params);
    code0_ns = loop.tau2_code0_ns;
    code31_ns = loop.tau2_code31_ns;
    half_ns = loop.tau2_half_ns;
    $display("R2C2 aimed at %0.2f ns for the middle of each code", needed_tau_ns());

    worst_cycles = 0;
    worst_case = "none";
    for (int target = 0; target < 32; target++)
    foreach (starts[s])
    for (int at_once = 0; at_once < 2; at_once++) begin
      aim(target);
      if (at_once) label = $sformatf("code %0d, v2 from %+0.1f V, reset released at once", target, starts[s]);
      else label = $sformatf("code %0d, v2 from %+0.1f V, reset held 4 cycles", target, starts[s]);
      watch_errors = 0;
      calibrate(starts[s], at_once, cycles, code);
      check(code == target[4:0], $sformatf("%s: code %0d", label, code));
      check(cycles < CYCLE_LIMIT, $sformatf("%s: CAL_DONE after %0d cycles", label, cycles));
      check(watch_errors == 0, $sformatf("%s: %0d cycles with wrong outputs during the search", label,
                                         watch_errors));
      check(cal_done && !cal_busy && half && !int2_rst && !cal_run && !cal_seek && !meas_ramp,
            $sformatf("%s: done outputs", label));

      held = trim;
      stable = 1;
      repeat (4) @(negedge clk) if (!cal_done || cal_busy || cal_run || trim != held) stable = 0;
      check(stable, $sformatf("%s: done state held", label));

      if (cycles > worst_cycles) begin
        worst_cycles = cycles;
        worst_case = label;
      end
      if (s == 0 && at_once == 0) measure_test(target);
    end

    // Parts two codes beyond either end of the trim range pin at that end. The first step's down
    // phase grows with the distance, so the cycle limit is checked out there too.
    foreach (beyond[b])
    foreach (starts[s]) begin
      aim(beyond[b]);
      label = $sformatf("pinned, aimed at code %0d, v2 from %+0.1f V", beyond[b], starts[s]);
      watch_errors = 0;
      calibrate(starts[s], 0, cycles, code);
      check(code == (beyond[b] < 0 ? 5'd0 : 5'd31), $sformatf("%s: code %0d", label, code));
      check(cycles < CYCLE_LIMIT, $sformatf("%s: CAL_DONE after %0d cycles", label, cycles));
      check(watch_errors == 0, $sformatf("%s: %0d cycles with wrong outputs during the search", label,
                                         watch_errors));
      if (cycles > worst_cycles) begin
        worst_cycles = cycles;
        worst_case = label;
      end
    end

    $display("worst calibration %0d cycles (%s)", worst_cycles, worst_case);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
