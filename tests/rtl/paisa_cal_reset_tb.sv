// Reset test of paisa_cal: no unknown output from reset on, reset values, asynchronous assert
`timescale 1ns / 1ps

module paisa_cal_reset_tb;

  localparam real PERIOD = 15.625;

  logic clk = 0, rst_n, bs = 0, meas = 0, clock_on = 0;
  logic [4:0] trim;
  logic half, cal_busy, int2_rst, cal_run, cal_up, cal_seek, meas_ramp, cal_done;
  logic [12:0] outputs;
  logic [15:0] lfsr = 16'hace1;
  int passed = 0, failed = 0;

  paisa_cal dut (
      .CLK(clk), .RST_N(rst_n), .BS(bs), .MEAS(meas), .TRIM(trim), .HALF(half), .CAL_BUSY(cal_busy),
      .INT2_RST(int2_rst), .CAL_RUN(cal_run), .CAL_UP(cal_up), .CAL_SEEK(cal_seek),
      .MEAS_RAMP(meas_ramp), .CAL_DONE(cal_done));


  assign outputs = {cal_done, meas_ramp, cal_seek, cal_up, cal_run, int2_rst, cal_busy, half, trim};

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // pseudo-random comparator bit
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs <= #0.3 lfsr[0];
  end

  // Any unknown output from the first reset on is counted, including one that lasts less than a
  // clock cycle and so falls between the sampled checks.
  logic watching = 0;
  int unknown_events = 0;
  always @(outputs or watching)
    if (watching && $isunknown(outputs)) begin
      unknown_events++;
      $display("FAIL at %0t: unknown output (outputs %b)", $time, outputs);
    end

  task automatic check(input logic condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s (outputs %b)", $time, what, outputs);
    end
  endtask

  task automatic check_reset_values(input string when);
    check(!$isunknown(outputs), {when, ": no unknown output"});
    check(trim == 5'd16 && int2_rst && cal_busy && !half && !cal_run && !cal_done && !meas_ramp,
          {when, ": reset values"});
  endtask

  initial begin
    // reset without a clock, from an unknown level at power-up
    rst_n = 0;
    #0.001 watching = 1;
    #1 check_reset_values("reset before the clock");

    clock_on = 1;
    repeat (3) @(negedge clk) check_reset_values("reset with the clock");

    // random run, then the test mode
    rst_n = 1;
    repeat (600) @(negedge clk) check(!$isunknown(outputs), "running: no unknown output");
    meas = 1;
    repeat (300) @(negedge clk) check(!$isunknown(outputs), "MEAS: no unknown output");

    // asynchronous assert between clock edges
    #3 rst_n = 0;
    #0.5 check_reset_values("asynchronous reset");
    meas = 0;
    repeat (2) @(negedge clk) check_reset_values("second reset");
    rst_n = 1;
    repeat (200) @(negedge clk) check(!$isunknown(outputs), "after the second reset: no unknown output");

    watching = 0;
    if (unknown_events == 0) passed++;
    else failed++;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "paisa_cal_reset_tb failed");
    $finish;
  end

endmodule
