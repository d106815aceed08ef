// Mismatch draws through the model's static equations: per draw the chopped mean at the drift
// temperatures, then at 27 C for three clock duty cycles
`timescale 1ns / 1ps

module yield_tb;

  localparam int TEMPS = 11;

  real  vdd = 0.0, temp_c = 27.0, vref;
  logic clk = 1'b0, rst_n = 1'b0, chop_en = 1'b0, phase = 1'b0;
  logic ready;

  hoyden_gap dut (.*);

  initial begin
    string draws_path, results_path;
    int    draws, results, fields, count, index;
    real   supply, split, bjt, load, mirror, r3_r0, r3_r1, r1a_r1b, tap, other;

    if (!$value$plusargs("draws=%s", draws_path) || !$value$plusargs("results=%s", results_path)
        || !$value$plusargs("vdd=%f", supply))
      $fatal(1, "yield_tb: give +draws=FILE, +results=FILE and +vdd=V");
    wait (dut.loaded);
    draws = $fopen(draws_path, "r");
    if (draws == 0) $fatal(1, "yield_tb: cannot open %s", draws_path);
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "yield_tb: cannot write %s", results_path);

    count = 0;
    while (!$feof(draws)) begin
      fields = $fscanf(draws, "%f %f %f %f %f %f %f %f %f\n", split, bjt, load, mirror, r3_r0, r3_r1, r1a_r1b,
                       tap, other);
      if (fields <= 0 && $feof(draws)) break;
      if (fields != 9) $fatal(1, "yield_tb: %s: draw %0d has %0d fields, not 9", draws_path, count + 1, fields);
      dut.offset_split_v = split;
      dut.bjt_error      = bjt;
      dut.amp_load_v     = load;
      dut.mirror_error   = mirror;
      dut.r3_r0_error    = r3_r0;
      dut.r3_r1_error    = r3_r1;
      dut.r1a_r1b_error  = r1a_r1b;
      dut.r1_tap_v       = tap;
      dut.other_offset_v = other;

      for (index = 0; index < TEMPS; index++)
        $fwrite(results, "%.9e ", dut.chopped_mean(-40.0 + 12.5 * index, supply, 0.5));
      for (index = 0; index < 3; index++)
        $fwrite(results, "%.9e ", dut.chopped_mean(27.0, supply, 0.49 + 0.01 * index));
      $fwrite(results, "\n");
      count++;
    end
    $fclose(draws);
    $fclose(results);
    $display("yield_tb: %0d draws", count);
    $finish;
  end

endmodule
