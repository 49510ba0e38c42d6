// flowcal_logic reset test

`timescale 1ns / 1ps

module flowcal_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        pd = 1'b0;
  logic        speed = 1'b1;
  logic        cal = 1'b0;
  logic        hi = 1'b0;
  logic        lo = 1'b0;
  logic [11:0] word;
  logic [9:0]  dout;
  logic        dvalid;
  logic        cal_done;

  flowcal_logic #(.PASSES(3), .DISCARD(32), .AVERAGE(32)) dut (.*);

  int checks = 0;
  int unknown_outputs = 0;

  // Run a clock that can stop low
  bit clock_run = 1'b0;

  initial begin
    forever begin
      #25;
      if (clock_run || clk)
        clk = ~clk;
    end
  end

  // Count each output that holds an x or z bit
  task automatic check_outputs(input string where);
    bit [3:0] unknown;
    unknown = {$isunknown(word), $isunknown(dout), $isunknown(dvalid), $isunknown(cal_done)};
    checks++;
    if (unknown != 0) begin
      unknown_outputs += $countones(unknown);
      if (unknown_outputs <= 12)
        $display("  unknown at %0t, %s: word %h, dout %h, dvalid %b, cal_done %b",
                 $realtime, where, word, dout, dvalid, cal_done);
    end
  endtask

  // Check after each falling edge for a number of cycles
  task automatic check_cycles(input int count, input string where);
    repeat (count) begin
      @(negedge clk);
      check_outputs(where);
    end
  endtask

  // Check at steps of time, whether or not the clock runs
  task automatic check_for(input int steps, input string where);
    repeat (steps) begin
      #10;
      check_outputs(where);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // Start with reset undriven and the clock stopped, so every register is unknown
    $display("reset test: reset asserted with the clock stopped");
    rst_n = 1'bx;
    #40;
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted, clock stopped");
    check_for(20, "in reset, clock stopped");

    $display("reset test: reset released with the clock stopped");
    rst_n = 1'b1;
    #1;
    check_outputs("reset released, clock stopped");
    check_for(20, "after release, clock stopped");

    $display("reset test: clock started after release");
    clock_run = 1'b1;
    check_cycles(200, "clock running after release");

    // Assert reset between clock edges with the clock running
    $display("reset test: reset asserted with the clock running");
    #12;
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted, clock running");
    check_cycles(5, "in reset, clock running");

    $display("reset test: reset released with the clock running");
    #7;
    rst_n = 1'b1;
    #1;
    check_outputs("reset released, clock running");
    check_cycles(200, "clock running after release");

    // Stop the clock, then reset and release with it stopped
    $display("reset test: clock stopped, then reset and release");
    clock_run = 1'b0;
    check_for(10, "clock stopped");
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted, clock stopped");
    check_for(10, "in reset, clock stopped");
    rst_n = 1'b1;
    #1;
    check_outputs("reset released, clock stopped");
    check_for(10, "after release, clock stopped");
    clock_run = 1'b1;
    check_cycles(100, "clock running after release");

    // Reset released in power-down, then pd released
    $display("reset test: reset in power-down");
    pd = 1'b1;
    #3;
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted in power-down");
    check_cycles(3, "in reset and power-down");
    rst_n = 1'b1;
    #1;
    check_outputs("reset released in power-down");
    check_cycles(5, "power-down after reset");
    pd = 1'b0;
    check_cycles(100, "after pd release");

    $display("reset test: %0d checks of four outputs", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Bound the run time, and give no figure when it runs out
  initial begin
    #100000;
    $fatal(1, "reset test timed out after %0d checks", checks);
  end

endmodule
