// flowcal_adc model at the calibration points

`timescale 1ns / 1ps

module flowcal_points;

  // Name the word bits
  localparam logic [11:0] CAL_IN = 12'h002;
  localparam logic [11:0] LVL_P  = 12'h004;
  localparam logic [11:0] LVL_N  = 12'h008;
  localparam logic [11:0] AMP    = 12'h010;
  localparam logic [11:0] BANK   = 12'h020;
  localparam logic [11:0] RES    = 12'h040;
  localparam logic [11:0] C1ONLY = 12'h080;
  localparam logic [11:0] FORCE  = 12'h100;
  localparam logic [11:0] FPOS   = 12'h200;
  localparam logic [11:0] FNEG   = 12'h400;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic [11:0] word = '0;
  logic        hi, lo;
  real         vref = 0.3;

  flowcal_stage stage (
    .clk(clk), .pd(pd), .word(word), .vin(0.0), .vref(vref), .hi(hi), .lo(lo)
  );

  // Run one cycle of the given word
  task automatic cycle(input logic [11:0] w);
    #1 word = w;
    #24 clk = 1'b0;
    #25 clk = 1'b1;
  endtask

  string names [7] = '{"a", "b", "c", "d", "e", "f", "g"};

  // Hold each level on C1, then amplify it with the forced code
  initial begin
    logic [11:0] level, code;

    stage.load_plusargs();
    vref = stage.required("vref");
    stage.noise_sample = '{0.0, 0.0};
    stage.noise_amp    = '{0.0, 0.0};
    clk = 1'b1;

    for (int b = 0; b < 2; b++) begin
      for (int p = 0; p < 7; p++) begin
        level = (p <= 1) ? LVL_N : ((p >= 5) ? LVL_P : 12'h000);
        code  = (p == 0 || p == 2) ? FNEG : ((p == 4 || p == 6) ? FPOS : 12'h000);
        cycle(CAL_IN | level | (b ? BANK : 12'h000));
        cycle(AMP | RES | C1ONLY | FORCE | code | (b ? BANK : 12'h000));
        #1 $display("point %s%s = %.9f", b ? "B" : "A", names[p], stage.residue);
      end
    end
    $finish;
  end

endmodule
