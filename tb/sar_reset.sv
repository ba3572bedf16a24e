// Reset test of sar_ctrl: every register starts unknown and en low must clear them all.

`timescale 1ns / 1ps

module sar_reset;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       trim_en = 1'b1;
  logic       cmp = 1'bx;
  logic       en_bias, cal, rst, lclk, half, done;
  logic [5:0] code;

  sar_ctrl controller (
    .clk, .en, .trim_en, .cmp,
    .en_bias, .cal, .rst, .lclk, .half, .done, .code
  );

  always #500 clk = ~clk;

  // OUTPUTS STILL UNKNOWN
  function automatic int count_unknown();
    logic [11:0] outputs;
    int          unknown;
    outputs = {en_bias, cal, rst, lclk, half, done, code};
    unknown = 0;
    foreach (outputs[i])
      if ($isunknown(outputs[i])) unknown++;
    return unknown;
  endfunction

  initial begin
    int unknown;
    int worst;

    // Icarus starts every register at X. The test fails unless that is so before reset.
    #100;
    if (count_unknown() == 0) begin
      $fatal(1, "the outputs were known before reset, so the test proves nothing");
    end

    // en low with the clock running
    en = 1'b0;
    worst = 0;
    repeat (4) begin
      #1 unknown = count_unknown();
      if (unknown > worst) worst = unknown;
      @(posedge clk);
    end

    // trim_en both ways while held in reset
    trim_en = 1'b0;
    #1 unknown = count_unknown();
    if (unknown > worst) worst = unknown;
    trim_en = 1'b1;

    // a whole calibration after reset
    // A register left out of the reset would carry its X into the outputs here.
    cmp = 1'b0;
    @(negedge clk) en = 1'b1;
    repeat (40) begin
      @(negedge clk);
      cmp = ~cmp;
      unknown = count_unknown();
      if (unknown > worst) worst = unknown;
    end

    $display("unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
