// paisa_cal with one input and one output vector for d_cosim
module paisa_cal_cosim (
    input  logic [ 3:0] din,
    output logic [12:0] dout
);

  paisa_cal cal (
      .CLK(din[0]),
      .RST_N(din[1]),
      .BS(din[2]),
      .MEAS(din[3]),
      .TRIM(dout[4:0]),
      .HALF(dout[5]),
      .CAL_BUSY(dout[6]),
      .INT2_RST(dout[7]),
      .CAL_RUN(dout[8]),
      .CAL_UP(dout[9]),
      .CAL_SEEK(dout[10]),
      .MEAS_RAMP(dout[11]),
      .CAL_DONE(dout[12])
  );

endmodule
