// flowcal_logic with one input and one output vector for d_cosim

module flowcal_cosim #(
  parameter int PASSES    = 1,
  parameter int DISCARD   = 0,
  parameter int AVERAGE   = 1,
  parameter int WAKE_FAST = 7,
  parameter int WAKE_LP   = 3
) (
  input  logic [6:0]  pins_in,
  output logic [23:0] pins_out
);

  // pins_in = {cal, speed, pd, rst_n, lo, hi, clk}
  // pins_out = {cal_done, dvalid, dout[9:0], word[11:0]}
  logic [11:0] word;
  logic [9:0]  dout;
  logic        dvalid, cal_done;

  flowcal_logic #(
    .PASSES(PASSES), .DISCARD(DISCARD), .AVERAGE(AVERAGE),
    .WAKE_FAST(WAKE_FAST), .WAKE_LP(WAKE_LP)
  ) logic_core (
    .clk(pins_in[0]), .hi(pins_in[1]), .lo(pins_in[2]), .rst_n(pins_in[3]),
    .pd(pins_in[4]), .speed(pins_in[5]), .cal(pins_in[6]),
    .word(word), .dout(dout), .dvalid(dvalid), .cal_done(cal_done)
  );

  assign pins_out = {cal_done, dvalid, dout, word};

endmodule
