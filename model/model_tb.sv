// The model at one corner, chopping: vref's mean and ripple over 20 chop periods once ready is up
`timescale 1ns / 1ps

module model_tb;

  localparam realtime PERIOD = 5us;
  localparam int WINDOW_PERIODS = 20;

  real  vdd = 0.0, temp_c, supply, vref;
  logic clk = 1'b0, rst_n = 1'b0, chop_en = 1'b1, phase = 1'b0;
  logic ready;

  hoyden_gap dut (.*);

  // clk, high for the duty share of each period (+duty=, default 0.5); +split_gain= sets
  // the model's chopped residual per volt squared of split
  real duty = 0.5;

  initial begin : clock
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("split_gain=%f", dut.chop_split_gain));
    if (duty <= 0.0 || duty >= 1.0) $fatal(1, "model_tb: duty %g is not between 0 and 1", duty);
    forever begin
      clk = 1'b1;
      #(duty * PERIOD);
      clk = 1'b0;
      #((1.0 - duty) * PERIOD);
    end
  end

  // chop edges in the window
  int chop_edges = 0;
  bit counting = 1'b0;
  always @(dut.chop) if (counting) chop_edges++;

  realtime powered, biased;
  real sum, low, high;
  int samples;

  initial begin
    if (!$value$plusargs("vdd=%f", supply) || !$value$plusargs("temp=%f", temp_c))
      $fatal(1, "model_tb: give +vdd=V and +temp=C");

    // supply on, reset released
    #(PERIOD / 5);
    powered = $realtime;
    vdd = supply;
    rst_n = 1'b1;
    @(posedge dut.bias_ok);
    biased = $realtime;
    @(posedge ready);

    // ten more periods, then the window from a rising clk edge
    repeat (10) @(posedge clk);
    sum = 0.0;
    low = vref;
    high = vref;
    samples = 0;
    counting = 1'b1;
    repeat (WINDOW_PERIODS * 500) begin
      #(PERIOD / 500);
      sum += vref;
      samples++;
      if (vref < low) low = vref;
      if (vref > high) high = vref;
    end
    counting = 1'b0;

    if (chop_edges != 2 * WINDOW_PERIODS)
      $fatal(1, "model_tb: %0d chop edges in %0d periods, so the model is not chopping", chop_edges,
             WINDOW_PERIODS);
    $display("model_vref_v = %.9f", sum / samples);
    $display("model_ripple_uvpp = %.6g", (high - low) * 1e6);
    $display("model_bias_ok_us = %.6g", (biased - powered) / 1us);
    $finish;
  end

endmodule
