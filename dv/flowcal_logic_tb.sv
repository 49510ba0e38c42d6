// flowcal_logic testbench

`timescale 1ns / 1ps

module flowcal_logic_tb;

  parameter int PASSES  = 3;
  parameter int DISCARD = 32;
  parameter int AVERAGE = 32;

  localparam int WAKE_FAST = 7;
  localparam int WAKE_LP   = 3;
  localparam int CAL_CYCLES = (PASSES == 0) ? 0 : PASSES * 14 * (DISCARD + AVERAGE) * 13;

  // Name the word bits
  localparam int TRK_A  = 0;
  localparam int CAL_IN = 1;
  localparam int LVL_P  = 2;
  localparam int LVL_N  = 3;
  localparam int AMP    = 4;
  localparam int BANK   = 5;
  localparam int RES    = 6;
  localparam int C1ONLY = 7;
  localparam int FORCE  = 8;
  localparam int FPOS   = 9;
  localparam int FNEG   = 10;
  localparam int SELVIN = 11;

  localparam real SCALE = 262144.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        speed = 1'b1;
  logic        cal = 1'b0;
  logic        hi;
  logic        lo;
  logic [11:0] word;
  logic [9:0]  dout;
  logic        dvalid;
  logic        cal_done;

  flowcal_logic #(
    .PASSES(PASSES), .DISCARD(DISCARD), .AVERAGE(AVERAGE),
    .WAKE_FAST(WAKE_FAST), .WAKE_LP(WAKE_LP)
  ) dut (.*);

  int failures = 0;
  int unknown_seen = 0;

  task automatic fail(input string what);
    failures++;
    $display("  FAIL at %0t: %s", $realtime, what);
  endtask

  // Run a clock that can stop low
  real period = 50.0;
  bit  clock_run = 1'b1;

  initial begin
    forever begin
      #(period / 2.0);
      if (clock_run || clk)
        clk = ~clk;
    end
  end

  // Run the model's stage, its reference off the nominal so that codes must follow the pins
  real vin = 0.0;
  real vref = 0.2985;

  flowcal_stage stage (.clk(clk), .pd(pd), .word(word), .vin(vin), .vref(vref), .hi(hi), .lo(lo));

  // Take the word of this cycle at the falling edge
  logic [11:0] cycle_word = '0;
  event word_taken;

  always @(negedge clk) begin
    cycle_word = word;
    -> word_taken;
  end

  // Watch for unknown outputs and stray dvalid
  bit checking_outputs = 1'b0;
  bit sleeping = 1'b0;

  always @(clk or word or dout or dvalid or cal_done) begin
    if (checking_outputs && (^{word, dout, dvalid, cal_done}) === 1'bx) begin
      unknown_seen++;
      if (unknown_seen <= 5)
        fail($sformatf("unknown output (word %h, dout %h, dvalid %b, cal_done %b)",
                       word, dout, dvalid, cal_done));
      else
        failures++;
    end
  end

  always @(posedge clk) begin
    if (checking_outputs && dvalid && !cal_done)
      fail("dvalid while cal_done is low");
  end

  always @(posedge dvalid) begin
    if (sleeping)
      fail("dvalid rose in sleep");
  end

  // Record each edge that ends a cycle with trk_a or cal_in
  realtime last_sample = 0;
  realtime first_sample_after = 0;
  realtime sample_mark = 0;
  logic [11:0] first_word_after = '0;

  always @(posedge clk) begin
    if (cycle_word[TRK_A] || cycle_word[CAL_IN]) begin
      last_sample = $realtime;
      if (first_sample_after == 0 && $realtime > sample_mark) begin
        first_sample_after = $realtime;
        first_word_after = cycle_word;
      end
    end
  end

  task automatic mark_sampling();
    sample_mark = $realtime;
    first_sample_after = 0;
  endtask

  // Wait for events, bounded by cycle counts
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_cal_done(input int limit);
    int n;
    n = 0;
    while (!cal_done && n < limit) begin
      @(posedge clk);
      n++;
    end
    if (!cal_done)
      fail($sformatf("cal_done not set within %0d cycles", limit));
  endtask

  task automatic next_valid(output int code, input int limit);
    int n;
    n = 0;
    code = -1;
    while (n < limit) begin
      @(posedge clk);
      #1;
      n++;
      if (dvalid) begin
        code = dout;
        return;
      end
    end
    fail($sformatf("no dvalid within %0d cycles", limit));
  endtask

  function automatic int ideal_code(input real volts);
    real x;
    x = 512.0 + 512.0 * volts / vref;
    if (x < 0.0)
      return 0;
    if (x > 1023.0)
      return 1023;
    return $rtoi(x + 0.5);
  endfunction

  // Refer a residue offset to the input through the nine residue cycles
  function automatic real offset_shift();
    real shift, product;
    shift = 0.0;
    product = 1.0;
    for (int k = 1; k <= 9; k++) begin
      product = product * stage.gain_of((k % 2 == 1) ? 0 : 1);
      shift = shift + stage.residue_offset((k % 2 == 1) ? 0 : 1) / product;
    end
    return shift;
  endfunction

  // Convert one level and compare the third valid code with the ideal
  task automatic check_level(input real volts, input real shift, input int tolerance);
    int code, expected;
    vin = volts;
    for (int i = 0; i < 3; i++)
      next_valid(code, 200);
    expected = ideal_code(volts + shift);
    if (code < 0 || code > expected + tolerance || code < expected - tolerance)
      fail($sformatf("vin %0.4f V gave %0d, ideal %0d", volts, code, expected));
    else
      $display("  vin %8.4f V: code %4d, ideal %4d", volts, code, expected);
  endtask

  task automatic check_levels(input real shift);
    real levels [7] = '{-0.2990, -0.1500, -0.0007, 0.0, 0.0613, 0.1777, 0.2815};
    foreach (levels[i])
      check_level(levels[i], shift, 1);
  endtask

  // Step the input across the full scale, off the code centres
  task automatic check_ramp(input real shift);
    for (int i = 0; i < 31; i++)
      check_level(-0.2953 + 0.01969 * i, shift, 1);
  endtask

  // Compare the calibration words with the stage
  // A single pass without averaging keeps the noise and quantisation of one conversion per point
  localparam real WORD_TOLERANCE = (AVERAGE > 1) ? 0.002 : 0.004;

  task automatic check_words(input real tolerance);
    real neg, pos, g, a;
    for (int b = 0; b < 2; b++) begin
      neg = $itor(dut.step_neg[b]) / SCALE;
      pos = $itor(dut.step_pos[b]) / SCALE;
      g   = SCALE / $itor(dut.inv_gain[b]);
      a   = SCALE / $itor(dut.inv_alpha[b]);
      $display("  bank %s: K1 %.5f (%.5f)  K2 %.5f (%.5f)  G %.5f (%.5f)  alpha %.5f (%.5f)",
               b ? "B" : "A", neg, stage.step_neg(b), pos, stage.step_pos(b), g, stage.gain_of(b),
               a, stage.alpha(b));
      if ((neg - stage.step_neg(b)) ** 2 > tolerance ** 2
          || (pos - stage.step_pos(b)) ** 2 > tolerance ** 2
          || (g - stage.gain_of(b)) ** 2 > (2.0 * tolerance) ** 2
          || (a - stage.alpha(b)) ** 2 > tolerance ** 2)
        fail($sformatf("bank %0d words off by more than %g", b, tolerance));
    end
  endtask

  // Set a bank from its capacitors, OTA gain and DAC level errors
  localparam real UNIT = 500.0e-15;
  localparam real PARASITIC = 150.0e-15;

  task automatic set_bank(input int b, input real ratio, input real ota_gain,
                          input real neg_error, input real pos_error);
    stage.set_bank(b, UNIT, ratio * UNIT, PARASITIC, ota_gain, 0.0);
    stage.set_dac(b, neg_error, pos_error);
  endtask

  // Give a bank the OTA offset that moves its residue by the given volts
  task automatic set_residue_offset(input int b, input real volts);
    stage.ota_offset[b] = volts * stage.beta(b) / stage.alpha(b);
  endtask

  // Choose an ideal stage or one that calibration must correct
  // The non-ideal stage is set well beyond the design's errors to stress the calibration:
  // C2 4% off C1, OTA gains under the specification's 66 dB, DAC levels 0.8% off and
  // comparator offsets of about 40 mV. An OTA gain of 1e12 makes the ideal stage's alpha 1.
  task automatic set_stage(input bit ideal);
    if (ideal) begin
      set_bank(0, 1.0, 1.0e12, 0.0, 0.0);
      set_bank(1, 1.0, 1.0e12, 0.0, 0.0);
      stage.set_comparators(0.0, 0.0);
    end else if (PASSES > 1) begin
      set_bank(0, 1.040, 800.0, 0.008, -0.007);
      set_bank(1, 0.965, 1200.0, -0.006, 0.006);
      stage.set_comparators(0.041, -0.035);
    end else begin
      // A single pass relies on near-ideal backend words
      set_bank(0, 1.0018, 2100.0, 0.0005, -0.0005);
      set_bank(1, 0.9985, 2100.0, -0.0004, 0.0004);
      stage.set_comparators(0.041, -0.035);
    end
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    cycles(3);
    #7;
    if ((^{word, dout, dvalid, cal_done}) === 1'bx)
      fail("outputs unknown during reset");
    if (word != 0 || dvalid || dout != 0 || cal_done != (PASSES == 0))
      fail("outputs not at their reset values");
    rst_n = 1'b1;
  endtask

  // Check the time from release to the next sampling edge
  task automatic check_wake(input realtime released, input real low, input real high,
                            input logic [11:0] first_word);
    int n;
    n = 0;
    while (first_sample_after == 0 && n < 100) begin
      @(posedge clk);
      n++;
    end
    #1;
    if (first_sample_after == 0)
      fail("no sampling edge after release");
    else if (first_sample_after - released < low || first_sample_after - released > high)
      fail($sformatf("first sampling edge %0.1f ns after release, wanted %0.0f to %0.0f",
                     first_sample_after - released, low, high));
    else if (first_word_after != first_word)
      fail($sformatf("first word after release %03h, wanted %03h", first_word_after, first_word));
    else
      $display("  first sampling edge %0.1f ns after release, word %03h",
               first_sample_after - released, first_word_after);
  endtask

  localparam logic [11:0] CONVERT_START = 12'h801;
  localparam logic [11:0] CAL_START     = 12'h00A;

  // Run the cases
  initial begin
    realtime released;
    int code;
    logic [11:0] seen [13];

    $timeformat(-9, 1, " ns", 12);
    $display("flowcal_logic_tb: PASSES %0d, DISCARD %0d, AVERAGE %0d", PASSES, DISCARD, AVERAGE);

    // Reset and calibrate
    $display("reset and power-up calibration, ideal stage");
    set_stage(1'b1);
    stage.set_noise(100.0e-6, 100.0e-6, 1234);
    reset_dut();
    checking_outputs = 1'b1;
    released = $realtime;
    mark_sampling();
    check_wake(released, 400.0, 450.0, (PASSES == 0) ? CONVERT_START : CAL_START);
    wait_cal_done(CAL_CYCLES + 100);
    check_words(WORD_TOLERANCE);

    // Check the words of one conversion
    $display("conversion word sequence");
    while (cycle_word != CONVERT_START)
      @(word_taken);
    for (int i = 0; i < 10; i++) begin
      seen[i] = cycle_word;
      @(word_taken);
    end
    for (int i = 1; i < 10; i++)
      if (seen[i] != ((i % 2 == 1) ? 12'h050 : 12'h070))
        fail($sformatf("conversion cycle %0d word %03h", i, seen[i]));
    if (seen[0] != CONVERT_START)
      fail("conversion cycle 0 word");

    $display("conversions, ideal stage");
    check_levels(0.0);

    // Clamp over-range inputs, never wrap
    $display("over-range inputs");
    check_level(0.3300, 0.0, 1);
    check_level(vref, 0.0, 1);
    check_level(0.4500, 0.0, 1);
    check_level(-0.3300, 0.0, 1);
    check_level(-0.4500, 0.0, 1);

    if (PASSES > 0) begin
      // Request a calibration with a non-ideal stage
      $display("cal request, non-ideal stage");
      set_stage(1'b0);
      @(posedge clk);
      cal = 1'b1;
      cycles(4);
      #1;
      if (cal_done)
        fail("cal_done still set after a cal request");
      cal = 1'b0;

      // Check the words of point e of bank A
      while (!(cycle_word == 12'h002 && dut.now_point == 4 && dut.now_bank == 0))
        @(word_taken);
      for (int i = 0; i < 13; i++) begin
        seen[i] = cycle_word;
        @(word_taken);
      end
      if (seen[0] != 12'h002 || seen[1] != 12'h3D0 || seen[2] != 12'h070)
        fail($sformatf("calibration words %03h %03h %03h", seen[0], seen[1], seen[2]));
      for (int i = 3; i < 13; i++)
        if (seen[i] != ((i % 2 == 1) ? 12'h050 : 12'h070))
          fail($sformatf("calibration cycle %0d word %03h", i, seen[i]));

      wait_cal_done(CAL_CYCLES + 100);
      check_words(WORD_TOLERANCE);
      $display("conversions across the full scale, non-ideal stage");
      check_ramp(0.0);

      // Move points b, c, e and f past the range edge with residue offsets
      $display("residue offsets of +5 mV and -5 mV");
      set_residue_offset(0, 0.005);
      set_residue_offset(1, -0.005);
      cal = 1'b1;
      cycles(4);
      cal = 1'b0;
      wait_cal_done(CAL_CYCLES + 100);
      check_words(WORD_TOLERANCE);
      check_levels(offset_shift());

      $display("residue offsets of -5 mV and +5 mV");
      set_residue_offset(0, -0.005);
      set_residue_offset(1, 0.005);
      cal = 1'b1;
      cycles(4);
      cal = 1'b0;
      wait_cal_done(CAL_CYCLES + 100);
      check_words(WORD_TOLERANCE);
      check_levels(offset_shift());
      set_residue_offset(0, 0.0);
      set_residue_offset(1, 0.0);

      // Pulse pd between clock edges during point f of bank A
      $display("pd pulse between clock edges during calibration");
      cal = 1'b1;
      cycles(4);
      cal = 1'b0;
      while (!(dut.point == 5 && dut.cal_bank == 0 && dut.pass == PASSES - 1))
        @(posedge clk);
      cycles(5);
      #10;
      pd = 1'b1;
      #5;
      if (word != 0)
        fail("word not idle during the pd pulse");
      #25;
      pd = 1'b0;
      released = $realtime;
      mark_sampling();
      check_wake(released, 400.0, 450.0, CAL_START);
      wait_cal_done(CAL_CYCLES + 100);
      check_words(WORD_TOLERANCE);
      check_levels(0.0);
    end

    // Pulse pd between clock edges in the middle of a conversion
    $display("pd pulse between clock edges during a conversion");
    vin = -0.1234;
    @(word_taken);
    while (!(dut.state == dut.RUN && !dut.calibrating && dut.cycle == 5))
      @(posedge clk);
    #10;
    pd = 1'b1;
    #5;
    if (word != 0)
      fail("word not idle during the pd pulse");
    #25;
    pd = 1'b0;
    released = $realtime;
    mark_sampling();
    check_wake(released, 400.0, 450.0, CONVERT_START);
    if (!cal_done)
      fail("cal_done lost in a pd pulse");
    check_levels(0.0);

    // Raise and release pd with the clock stopped
    $display("pd with the clock stopped");
    vin = 0.1111;
    @(word_taken);
    while (cycle_word[AMP] == 0 || cycle_word[BANK] == 0)
      @(word_taken);
    clock_run = 1'b0;
    #200;
    pd = 1'b1;
    #1;
    if (word != 0)
      fail("word not idle while the clock is stopped in power-down");
    #300;
    pd = 1'b0;
    #200;
    clock_run = 1'b1;
    released = $realtime;
    mark_sampling();
    check_wake(released, 400.0, 450.0, CONVERT_START);
    check_levels(0.0);

    // Stop the clock just after a dvalid edge, then sleep
    $display("dvalid cleared in sleep");
    vin = 0.2002;
    next_valid(code, 200);
    clock_run = 1'b0;
    #100;
    if (!dvalid)
      fail("dvalid fell with the clock stopped before pd");
    pd = 1'b1;
    #1;
    if (dvalid)
      fail("dvalid still high 1 ns after pd with the clock stopped");
    sleeping = 1'b1;
    #500;
    if (dvalid)
      fail("dvalid high in sleep with the clock stopped");
    clock_run = 1'b1;
    #400;
    if (dvalid)
      fail("dvalid high in sleep with the clock running");
    sleeping = 1'b0;
    pd = 1'b0;
    released = $realtime;
    mark_sampling();
    check_wake(released, 400.0, 450.0, CONVERT_START);
    check_levels(0.0);

    if (PASSES > 0) begin
      // Change to low power in the middle of a conversion
      $display("speed change to low power during a conversion");
      vin = 0.0444;
      while (!(dut.state == dut.RUN && !dut.calibrating && dut.cycle == 4))
        @(posedge clk);
      #17;
      speed = 1'b0;
      period = 200.0;
      cycles(4);
      #1;
      if (cal_done)
        fail("cal_done still set after a speed change");
      wait_cal_done(CAL_CYCLES + 100);
      check_levels(0.0);

      $display("pd release at low power");
      @(posedge clk);
      #20;
      pd = 1'b1;
      cycles(4);
      #30;
      pd = 1'b0;
      released = $realtime;
      mark_sampling();
      check_wake(released, 800.0, 1000.0, CONVERT_START);
      check_levels(0.0);

      // Return to fast speed, then reset in the middle of calibration
      $display("reset during calibration");
      @(negedge clk);
      speed = 1'b1;
      period = 50.0;
      while (!(dut.point == 2 && dut.cal_bank == 1))
        @(posedge clk);
      #13;
      rst_n = 1'b0;
      #1;
      if ((^{word, dout, dvalid, cal_done}) === 1'bx || word != 0 || cal_done || dvalid)
        fail("outputs not reset at once");
      if (dut.step_neg[0] != 262144 || dut.inv_gain[1] != 131072)
        fail("calibration words not back to ideal");
      cycles(3);
      #3;
      rst_n = 1'b1;
      released = $realtime;
      mark_sampling();
      check_wake(released, 400.0, 450.0, CAL_START);
      wait_cal_done(CAL_CYCLES + 100);
      check_words(WORD_TOLERANCE);
      check_levels(0.0);
    end

    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS: flowcal_logic_tb");
    else
      $display("FAIL: flowcal_logic_tb");
    $finish;
  end

  // Bound the run time, and give no figure when it runs out
  initial begin
    #(200.0 * (CAL_CYCLES + 20000) * 8.0);
    $fatal(1, "FAIL: flowcal_logic_tb timed out with %0d failures so far", failures);
  end

endmodule
