// Model runs of the PAISA loop: calibration and a tone, or an idle run from a given state
`timescale 1ns / 1ps

module paisa_model_tb;

  localparam real PERIOD = 15.625;
  localparam real PI = 3.14159265358979;

  logic clk = 0, rst_n = 0, meas = 0;
  real x = 0.0, vs = 0.6;
  logic [4:0] cal_trim, trim;
  logic cal_half, cal_busy, int2_rst, cal_run, cal_up, cal_seek, meas_ramp, cal_done;
  logic half, busy, reset2;
  logic comp, bs;

  // forced code for idle runs
  logic forced = 0;
  logic [4:0] forced_code = 0;

  assign trim = forced ? forced_code : cal_trim;
  assign half = forced ? 1'b1 : cal_half;
  assign busy = forced ? 1'b0 : cal_busy;
  assign reset2 = forced ? 1'b0 : int2_rst;

  paisa_cal logic_under_test (
      .CLK(clk), .RST_N(rst_n), .BS(bs), .MEAS(meas), .TRIM(cal_trim), .HALF(cal_half),
      .CAL_BUSY(cal_busy), .INT2_RST(int2_rst), .CAL_RUN(cal_run), .CAL_UP(cal_up),
      .CAL_SEEK(cal_seek), .MEAS_RAMP(meas_ramp), .CAL_DONE(cal_done));

  paisa_loop #(.PERIOD(PERIOD)) loop (
      .CLK(clk), .X(x), .VS(vs), .TRIM(trim), .HALF(half), .CAL_BUSY(busy), .INT2_RST(reset2),
      .CAL_RUN(forced ? 1'b0 : cal_run), .CAL_UP(cal_up), .CAL_SEEK(cal_seek),
      .MEAS_RAMP(forced ? 1'b0 : meas_ramp), .COMP(comp), .BS(bs));

  always #(PERIOD / 2) clk = ~clk;

  // record bits on the falling edge, half a period after the sampler
  task automatic record(input string path, input int count, input real amplitude, input real frequency);
    int file;
    real start;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    start = $realtime;
    for (int index = 0; index < count; index++) begin
      @(negedge clk);
      $fdisplay(file, "%0d", bs);
    end
    $fclose(file);
  endtask

  // input tone, updated every model step
  real amplitude = 0.0, frequency = 0.0, tone_start = 0.0;
  always #(PERIOD / 64) if (amplitude != 0.0)
    x = amplitude * $sin(2.0 * PI * frequency * 1e-9 * ($realtime - tone_start));

  initial begin
    string params, bitstream, state, mode;
    int samples, bin, settle, cycles, file, count, code, comp_start, bit_start, noise;
    real level, v1_start, v2_start, v1_slope, v2_slope;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is needed");
    if (!$value$plusargs("bitstream=%s", bitstream)) $fatal(1, "+bitstream=FILE is needed");
    if (!$value$plusargs("mode=%s", mode)) mode = "tone";
    if (!$value$plusargs("vs=%f", vs)) $fatal(1, "+vs=VOLTS is needed");
    if (!$value$plusargs("seed=%d", loop.seed)) loop.seed = 1;
    if (!$value$plusargs("samples=%d", samples)) samples = 32768;
    if (!$value$plusargs("bin=%d", bin)) bin = 41;
    if (!$value$plusargs("level=%f", level)) level = 0.5;
    if (!$value$plusargs("settle=%d", settle)) settle = 1024;
    loop.load(params);

    // ngspice's devices are silent in a transient, so a run compared with one goes without noise
    if ($value$plusargs("noise=%d", noise) && noise == 0) loop.noise_step = 0.0;

    if (mode == "idle") begin
      // idle run from a recorded state at a forced code
      if (!$value$plusargs("state=%s", state)) $fatal(1, "+state=FILE is needed");
      file = $fopen(state, "r");
      if (file == 0) $fatal(1, "cannot open %s", state);
      count = $fscanf(file, "code = %d\nv1 = %f\nv2 = %f\ncomp = %d\nbs = %d\nv1_slope = %f\nv2_slope = %f\n",
                      code, v1_start, v2_start, comp_start, bit_start, v1_slope, v2_slope);
      $fclose(file);
      if (count != 7) $fatal(1, "%s: %0d of 7 state values read", state, count);
      forced = 1;
      forced_code = code[4:0];
      @(negedge clk);
      loop.set_state(v1_start, v2_start, comp_start[0], bit_start[0], v1_slope, v2_slope);
      record(bitstream, samples, 0.0, 0.0);
      $display("code = %0d", code);
      $finish;
    end

    // reset, then the calibration
    repeat (8) @(posedge clk);
    #1 rst_n = 1;
    cycles = 0;
    while (!cal_done) begin
      @(posedge clk);
      cycles++;
      if (cycles > 400) $fatal(1, "no CAL_DONE after 400 cycles");
    end
    $display("cal_cycles = %0d", cycles);
    $display("code = %0d", trim);

    // tone of a whole number of periods in the record, after settling
    repeat (settle) @(posedge clk);
    frequency = bin * 1e9 / (PERIOD * samples);
    tone_start = $realtime;
    amplitude = level * vs;
    repeat (settle) @(posedge clk);
    $display("tone_hz = %0.3f", frequency);
    record(bitstream, samples, amplitude, frequency);
    $finish;
  end

endmodule
