// Start-up calibration of the shared integrator trim code by a binary search from code 16, most
// significant bit first. Each step seeks the comparator's upper and then lower trip point on the Rcal
// path, ramps the second integrator up for exactly N clock cycles, and keeps the trial bit if the
// sampled comparator shows that the ramp reached the upper trip (the RC is short). With MEAS high
// after the search, one seek and ramp sequence is repeated with the final code, and the second
// integrator is then left to oscillate on DAC2.
module paisa_cal #(
    parameter int N = 8
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       BS,
    input  logic       MEAS,
    output logic [4:0] TRIM,
    output logic       HALF,
    output logic       CAL_BUSY,
    output logic       INT2_RST,
    output logic       CAL_RUN,
    output logic       CAL_UP,
    output logic       CAL_SEEK,
    output logic       MEAS_RAMP,
    output logic       CAL_DONE
);

  localparam int TIMEOUT = 3 * N;
  localparam int COUNT_BITS = $clog2(TIMEOUT);

  typedef enum logic [2:0] {
    START,
    SEEK_UP,
    SEEK_DOWN,
    RAMP,
    HOLD,
    DONE,
    TRIANGLE
  } state_t;

  state_t state, state_next;
  logic [1:0] reset_sync;
  logic reset_n;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [4:0] code, code_next;
  logic measuring, measuring_next;

  // Reset is asserted asynchronously and released through two flip-flops, so the search starts on
  // the third clock edge after RST_N rises.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // MEAS is a test pin from outside the clock domain, so it also passes two flip-flops before the
  // state machine, or a change near an edge could move the state without the measuring flag.
  logic [1:0] meas_sync;
  logic meas;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) meas_sync <= 2'b00;
    else meas_sync <= {meas_sync[0], MEAS};

  assign meas = meas_sync[1];

  // next state
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    bit_index_next = bit_index;
    code_next = code;
    measuring_next = measuring;

    case (state)
      START: begin
        state_next = SEEK_UP;
        count_next = '0;
      end

      SEEK_UP:
      if (BS || count == COUNT_BITS'(TIMEOUT - 1)) begin
        state_next = SEEK_DOWN;
        count_next = '0;
      end

      SEEK_DOWN:
      if (!BS || count == COUNT_BITS'(TIMEOUT - 1)) begin
        state_next = RAMP;
        count_next = '0;
      end

      RAMP:
      if (count == COUNT_BITS'(N - 1)) begin
        if (measuring) state_next = TRIANGLE;
        else state_next = HOLD;
        count_next = '0;
      end

      // The sampler needs one cycle after the ramp stops, so BS is read on the second edge.
      HOLD:
      if (count == COUNT_BITS'(1)) begin
        count_next = '0;
        code_next[bit_index] = BS;
        if (bit_index == 3'd0) begin
          state_next = DONE;
        end else begin
          bit_index_next = bit_index - 1'b1;
          code_next[bit_index-1'b1] = 1'b1;
          if (BS) state_next = SEEK_DOWN;
          else state_next = SEEK_UP;
        end
      end

      DONE: begin
        count_next = '0;
        if (meas) begin
          state_next = SEEK_UP;
          measuring_next = 1'b1;
        end
      end

      TRIANGLE: count_next = '0;

      default: state_next = START;
    endcase

    // leaving the test sequence
    if (measuring && !meas) begin
      state_next = DONE;
      measuring_next = 1'b0;
      count_next = '0;
    end
  end

  // state registers
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      count <= '0;
      bit_index <= 3'd4;
      code <= 5'd16;
      measuring <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      bit_index <= bit_index_next;
      code <= code_next;
      measuring <= measuring_next;
    end

  // Every output comes straight from a flip-flop, because CAL_RUN, CAL_UP and CAL_SEEK gate the
  // analog ramp and must not glitch.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      TRIM <= 5'd16;
      HALF <= 1'b0;
      CAL_BUSY <= 1'b1;
      INT2_RST <= 1'b1;
      CAL_RUN <= 1'b0;
      CAL_UP <= 1'b0;
      CAL_SEEK <= 1'b0;
      MEAS_RAMP <= 1'b0;
      CAL_DONE <= 1'b0;
    end else begin
      TRIM <= code_next;
      HALF <= state_next == DONE || measuring_next;
      CAL_BUSY <= state_next != DONE;
      INT2_RST <= 1'b0;
      CAL_RUN <= state_next == SEEK_UP || state_next == SEEK_DOWN || state_next == RAMP;
      CAL_UP <= state_next == SEEK_UP || state_next == RAMP || state_next == HOLD;
      CAL_SEEK <= state_next == SEEK_UP || state_next == SEEK_DOWN;
      MEAS_RAMP <= state_next == TRIANGLE;
      CAL_DONE <= state_next == DONE || measuring_next;
    end

endmodule
