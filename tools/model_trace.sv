// v1, v2 and the trim code of the model testbench during the calibration, for tools/plot_model.py
`timescale 1ns / 1ps

module paisa_model_trace;

  localparam real STEP = 15.625 / 8;

  // A second top level that reads the testbench by its hierarchical names, so the testbench
  // itself needs no trace option. It stops the simulation once the idle loop has run after CAL_DONE.
  initial begin
    string path;
    int file, after, idle_cycles;
    if ($value$plusargs("trace=%s", path)) begin
      if (!$value$plusargs("trace_idle=%d", idle_cycles)) idle_cycles = 24;
      file = $fopen(path, "w");
      if (file == 0) $fatal(1, "cannot write %s", path);
      $fdisplay(file, "time_ns v1 v2 code busy done");
      after = 0;
      wait (paisa_model_tb.rst_n);
      forever begin
        #(STEP);
        $fdisplay(file, "%0.4f %0.6f %0.6f %0d %0d %0d", $realtime, paisa_model_tb.loop.v1, paisa_model_tb.loop.v2,
                  paisa_model_tb.trim, paisa_model_tb.cal_busy, paisa_model_tb.cal_done);
        if (paisa_model_tb.cal_done) after++;
        if (after > 8 * idle_cycles) begin
          $fclose(file);
          $display("trace_done = 1");
          $finish;
        end
      end
    end
  end

endmodule
