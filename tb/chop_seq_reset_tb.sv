`timescale 1ns / 1ps

// chop_seq reset with every input unknown, then known: counts unknown outputs
module chop_seq_reset_tb;

  localparam real PERIOD = 5000.0;
  localparam real HALF = PERIOD / 2;
  localparam real LOOK = 100.0;
  localparam int READY_PERIODS = 256;
  localparam int LISTED = 200;

  logic clk, rst_n, chop_en, phase, bias_ok;
  wire chop, ready;

  chop_seq dut (.clk, .rst_n, .chop_en, .phase, .bias_ok, .chop, .ready);

  // unknown outputs, on every change and every LOOK ns once reset is asserted
  int unknown_outputs = 0;
  bit counting = 1'b0;

  task automatic look(input string when);
    if (!counting) return;
    if ($isunknown(chop) || $isunknown(ready)) begin
      unknown_outputs++;
      if (unknown_outputs <= LISTED)
        $display("UNKNOWN at %0.3f ns %s: chop %b, ready %b", $realtime, when, chop, ready);
    end
  endtask

  always @(chop or ready) look("on a change");
  always #(LOOK) look("");

  task automatic periods(input int count);
    repeat (count) @(posedge clk);
    #(HALF / 2);
  endtask

  initial begin
    // reset with every other input unknown, clk too
    {clk, chop_en, phase, bias_ok} = 4'bxxxx;
    #10 rst_n = 1'b0;
    #50 counting = 1'b1;
    #2000;

    // inputs known, reset still asserted
    {clk, chop_en, phase, bias_ok} = 4'b0000;
    fork
      forever #(HALF) clk = ~clk;
    join_none
    periods(4);

    // released, then through the wait, each mode, the ready count and a bias_ok drop
    rst_n = 1'b1;
    periods(2);
    bias_ok = 1'b1;
    periods(20);
    chop_en = 1'b1;
    periods(10);
    {chop_en, phase} = 2'b01;
    periods(10);
    {chop_en, phase} = 2'b00;
    periods(READY_PERIODS + 8);
    bias_ok = 1'b0;
    periods(4);
    bias_ok = 1'b1;
    chop_en = 1'b1;
    periods(30);

    // asserted again with the inputs unknown
    rst_n = 1'b0;
    #(LOOK);
    {chop_en, phase, bias_ok} = 3'bxxx;
    periods(4);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
