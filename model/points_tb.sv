// The model's static mean at given points, one "temp_c vdd_v" pair a line
`timescale 1ns / 1ps

module points_tb;

  real  vdd = 0.0, temp_c = 27.0, vref;
  logic clk = 1'b0, rst_n = 1'b0, chop_en = 1'b0, phase = 1'b0;
  logic ready;

  hoyden_gap dut (.*);

  initial begin
    string points_path, results_path;
    int    points, results, fields, count;
    real   celsius, supply, a, b;

    if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("results=%s", results_path))
      $fatal(1, "points_tb: give +points=FILE and +results=FILE");
    wait (dut.loaded);
    points = $fopen(points_path, "r");
    if (points == 0) $fatal(1, "points_tb: cannot open %s", points_path);
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "points_tb: cannot write %s", results_path);

    count = 0;
    while (!$feof(points)) begin
      fields = $fscanf(points, "%f %f\n", celsius, supply);
      if (fields <= 0 && $feof(points)) break;
      if (fields != 2) $fatal(1, "points_tb: %s: point %0d has %0d fields, not 2", points_path, count + 1, fields);
      a = dut.static_phase(1'b0, celsius, supply);
      b = dut.static_phase(1'b1, celsius, supply);
      $fwrite(results, "%g %g %.9e\n", celsius, supply, (a + b) / 2.0);
      count++;
    end
    $fclose(points);
    $fclose(results);
    $display("points_tb: %0d points", count);
    $finish;
  end

endmodule
