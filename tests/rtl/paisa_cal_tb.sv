// Self-checking testbench of paisa_cal against a behavioural second integrator and comparator
`timescale 1ns / 1ps

module paisa_cal_tb;

  localparam real PERIOD = 15.625;
  localparam int STEPS = 64;
  localparam int N = 8;
  localparam int CYCLE_LIMIT = 160;
  localparam int SYNC_STAGES = 2;
  localparam real DELTA = 0.3;
  localparam real OFFSET = 0.02;
  localparam real RAIL = 0.9;
  localparam real RESET_TAU = 2.0;
  localparam real DAC2_SLOPE = DELTA / (3.0 * PERIOD);
  localparam real COMP_DELAY = 2.0;

  // Rcal is made short by the comparator delay over the ramp, as in the circuit.
  localparam real RCAL_GAIN = 1.0 + COMP_DELAY / (N * PERIOD);

  logic clk = 0, rst_n = 0, bs = 0, meas = 0;
  logic [4:0] trim;
  logic half, cal_busy, int2_rst, cal_run, cal_up, cal_seek, meas_ramp, cal_done;

  paisa_cal dut (
      .CLK(clk), .RST_N(rst_n), .BS(bs), .MEAS(meas), .TRIM(trim), .HALF(half), .CAL_BUSY(cal_busy),
      .INT2_RST(int2_rst), .CAL_RUN(cal_run), .CAL_UP(cal_up), .CAL_SEEK(cal_seek),
      .MEAS_RAMP(meas_ramp), .CAL_DONE(cal_done));


  always #(PERIOD / 2) clk = ~clk;

  // analog model
  real v2 = 0.0;
  real needed = 1.0;  // capacitance that makes the ramp cross DELTA in exactly N cycles
  logic comp = 0, comp_raw = 0;

  function automatic real trim_capacitance(input int code, input logic half_unit);
    return 0.6 + code * 0.8 / 31.0 + (half_unit ? 0.4 / 31.0 : 0.0);
  endfunction

  always #(PERIOD / STEPS) begin
    real dt, slope;
    logic cal_enable;
    dt = PERIOD / STEPS;
    cal_enable = cal_run && (!cal_seek || (cal_up ^ comp));
    slope = 0.0;
    if (cal_enable) slope = (cal_up ? 1.0 : -1.0) * RCAL_GAIN * DELTA / (N * PERIOD) * needed / trim_capacitance(trim, half);
    if (meas_ramp) slope = (bs ? -1.0 : 1.0) * DAC2_SLOPE;
    if (int2_rst) v2 = v2 * $exp(-dt / RESET_TAU);
    else v2 = v2 + slope * dt;
    if (v2 > RAIL) v2 = RAIL;
    if (v2 < -RAIL) v2 = -RAIL;
    if (v2 > OFFSET + DELTA / 2) comp_raw = 1;
    if (v2 < OFFSET - DELTA / 2) comp_raw = 0;
  end

  always @(comp_raw) comp <= #(COMP_DELAY) comp_raw;

  // sampler, kit flip-flop with a clock-to-Q delay
  always @(posedge clk) bs <= #0.3 comp;

  // search watch: busy, no half unit and no done flag until the end
  logic searching = 0;
  int watch_errors = 0;
  always @(negedge clk)
    if (searching && !cal_done && (!cal_busy || half || int2_rst)) watch_errors++;

  int passed = 0, failed = 0, worst_cycles = 0, worst_code = -1;

  task automatic calibrate(input int ideal, input real fraction, input real start, output int cycles,
                           output logic [4:0] code);
    needed = trim_capacitance(ideal, 0) + fraction * 0.8 / 31.0;
    meas = 0;
    rst_n = 0;
    v2 = start;
    comp_raw = start > 0;
    comp = comp_raw;
    repeat (4) @(posedge clk);
    #1 rst_n = 1;
    cycles = 0;
    while (!cal_done && cycles < 400) begin
      @(posedge clk);
      #1 cycles++;
      searching = cycles > SYNC_STAGES;
    end
    searching = 0;
    @(negedge clk) code = trim;
  endtask

  task automatic check(input logic condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic measure_test(input int ideal);
    int toggles = 0;
    logic last_bs;
    meas = 1;
    repeat (3 * 3 * N + N + 4) @(negedge clk) if (meas_ramp) break;
    check(meas_ramp && cal_busy && half && cal_done && trim == ideal[4:0] && !cal_run,
          $sformatf("code %0d: MEAS_RAMP state", ideal));
    last_bs = bs;
    repeat (8 * N) @(negedge clk) begin
      if (bs != last_bs) toggles++;
      last_bs = bs;
      if (!meas_ramp || !cal_busy || !cal_done || trim != ideal[4:0]) toggles = -1000;
    end
    check(toggles >= 4, $sformatf("code %0d: v2 triangles under MEAS (%0d toggles)", ideal, toggles));
    meas = 0;
    @(negedge clk);
    @(negedge clk);
    check(!meas_ramp && !cal_busy && half && cal_done && trim == ideal[4:0],
          $sformatf("code %0d: back to done after MEAS", ideal));
  endtask

  initial begin
    int cycles;
    logic [4:0] code;
    static real fractions[3] = '{0.25, 0.5, 0.75};
    static real starts[2] = '{RAIL, -RAIL};

    for (int ideal = 0; ideal < 32; ideal++)
    foreach (starts[s])
    foreach (fractions[f]) begin
      watch_errors = 0;
      calibrate(ideal, fractions[f], starts[s], cycles, code);
      check(code == ideal[4:0] && cycles < CYCLE_LIMIT && watch_errors == 0,
            $sformatf("ideal %0d, fraction %0.2f, v2 from %0.1f V: code %0d after %0d cycles, %0d watch errors",
                      ideal, fractions[f], starts[s], code, cycles, watch_errors));
      check(cal_done && !cal_busy && half && !int2_rst && !cal_run && !meas_ramp,
            $sformatf("ideal %0d: done outputs", ideal));
      if (cycles > worst_cycles) begin
        worst_cycles = cycles;
        worst_code = ideal;
      end
      if (s == 0 && f == 1) measure_test(ideal);
    end

    $display("worst_cycles = %0d (ideal code %0d)", worst_cycles, worst_code);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "paisa_cal_tb failed");
    $finish;
  end

endmodule
