// flowcal_adc model top

`timescale 1ns / 1ps

module flowcal_model;

  parameter int PASSES      = 3;
  parameter int DISCARD     = 32;
  parameter int AVERAGE     = 32;
  parameter int CONVERSIONS = 4096;
  parameter int SINE_CYCLES = 1021;

  localparam real PI    = 3.14159265358979;
  localparam real SCALE = 262144.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        speed = 1'b1;
  logic        cal = 1'b0;
  logic        hi, lo;
  logic [11:0] word;
  logic [9:0]  dout;
  logic        dvalid;
  logic        cal_done;

  real vin = 0.0;
  real vref = 0.3;
  real period = 50.0;
  real amplitude = 0.0;
  real frequency = 0.0;

  flowcal_logic #(.PASSES(PASSES), .DISCARD(DISCARD), .AVERAGE(AVERAGE)) logic_core (
    .clk(clk), .rst_n(rst_n), .pd(pd), .speed(speed), .cal(cal), .hi(hi), .lo(lo),
    .word(word), .dout(dout), .dvalid(dvalid), .cal_done(cal_done)
  );

  flowcal_stage stage (
    .clk(clk), .pd(pd), .word(word), .vin(vin), .vref(vref), .hi(hi), .lo(lo)
  );

  // Run the clock once the speed is known
  bit loaded = 1'b0;

  initial begin
    wait (loaded);
    forever #(period / 2.0) clk = ~clk;
  end

  // Load the stage and the run from the command line
  task automatic load_run();
    stage.load_plusargs();
    vref = stage.required("vref");
    speed = (stage.required("fast") != 0.0);
    period = speed ? 50.0 : 200.0;
  endtask

  // Drive the sine for the sampling edge that follows
  always @(negedge clk)
    vin = amplitude * $sin(2.0 * PI * frequency * ($realtime + period / 2.0));

  // Report the words of both banks
  task automatic print_words();
    for (int b = 0; b < 2; b++) begin
      $display("bank %s: K1 = %.6f  K2 = %.6f  G = %.6f  alpha = %.6f",
               b ? "B" : "A",
               $itor(logic_core.step_neg[b]) / SCALE, $itor(logic_core.step_pos[b]) / SCALE,
               SCALE / $itor(logic_core.inv_gain[b]), SCALE / $itor(logic_core.inv_alpha[b]));
      $display("bank %s stage: K1 = %.6f  K2 = %.6f  G = %.6f  alpha = %.6f",
               b ? "B" : "A", stage.step_neg(b), stage.step_pos(b), stage.gain_of(b),
               stage.alpha(b));
    end
  endtask

  // Calibrate, then convert the sine
  initial begin
    string codes_file;
    int    handle, count, limit;

    load_run();
    loaded = 1'b1;
    if (!$value$plusargs("codes=%s", codes_file))
      codes_file = "";
    $display("flowcal_model: PASSES %0d, DISCARD %0d, AVERAGE %0d, vref %.6f V, %0s speed",
             PASSES, DISCARD, AVERAGE, vref, speed ? "fast" : "low-power");

    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;

    limit = PASSES * 14 * (DISCARD + AVERAGE) * 13 + 200;
    count = 0;
    while (!cal_done && count < limit) begin
      @(posedge clk);
      count++;
    end
    if (!cal_done)
      $fatal(1, "flowcal_model: calibration not done within %0d cycles", limit);
    $display("calibration done after %0d cycles", count);
    print_words();

    if (codes_file == "") begin
      $display("PASS: flowcal_model");
      $finish;
    end

    // Start the sine, then skip the conversions already under way
    amplitude = 0.891251 * vref;
    frequency = $itor(SINE_CYCLES) / $itor(CONVERSIONS) / (10.0 * period);
    repeat (3) @(posedge dvalid);
    @(negedge clk);

    handle = $fopen(codes_file, "w");
    if (handle == 0)
      $fatal(1, "flowcal_model: cannot write %s", codes_file);
    $fdisplay(handle, "# flowcal_model codes, %0d conversions, %0d sine cycles, vref %.6f",
              CONVERSIONS, SINE_CYCLES, vref);
    count = 0;
    limit = 10 * CONVERSIONS + 100;
    for (int n = 0; n < CONVERSIONS; ) begin
      @(posedge clk);
      #1;
      count++;
      if (count > limit)
        $fatal(1, "flowcal_model: only %0d codes within %0d cycles", n, limit);
      if (dvalid) begin
        $fdisplay(handle, "%0d", dout);
        n++;
      end
    end
    $fclose(handle);
    $display("wrote %0d codes to %s", CONVERSIONS, codes_file);
    $display("PASS: flowcal_model");
    $finish;
  end

endmodule
