// Real-number model of the hoyden-gap reference, for Icarus. Each static chop phase is a
// quadratic in temperature through the core's points at -40, 27 and 85 C, split into a PTAT
// share and the rest so that mismatch can scale each, plus a linear supply term. While
// chopping, vr follows chop from chop_seq between the two phases with the chopped residual on
// top, and the filter's two poles turn it into vref. vref stays at 0 V until bias_ok, which
// follows vdd with the start-up's two thresholds and its delay.
`timescale 1ns / 1ps

module hoyden_gap #(
    parameter PARAMS = "model.params"
) (
    input  real  vdd,     // V
    input  real  temp_c,  // C
    input  logic clk,
    input  logic rst_n,
    input  logic chop_en,
    input  logic phase,
    output real  vref,    // V
    output logic ready
);

  logic chop, bias_ok;

  chop_seq sequencer (.clk, .rst_n, .chop_en, .phase, .bias_ok, .chop, .ready);

  // parameters, from the file named by PARAMS
  localparam int COUNT = 16;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "temp_ref_c";
      1: return "vdd_ref_v";
      2: return "phase_a_v";
      3: return "phase_a_tc1";
      4: return "phase_a_tc2";
      5: return "phase_b_v";
      6: return "phase_b_tc1";
      7: return "phase_b_tc2";
      8: return "ptat_v";
      9: return "supply_gain";
      10: return "chop_residual_v";
      11: return "filter_pole1_hz";
      12: return "filter_pole2_hz";
      13: return "vdd_on_v";
      14: return "vdd_off_v";
      15: return "t_bias_s";
      default: return "";
    endcase
  endfunction

  real values[COUNT];
  bit  loaded = 1'b0;

  real temp_ref_c, vdd_ref_v;
  real phase_a_v, phase_a_tc1, phase_a_tc2;
  real phase_b_v, phase_b_tc1, phase_b_tc2;
  real ptat_v, supply_gain, chop_residual_v;
  real filter_pole1_hz, filter_pole2_hz;
  real vdd_on_v, vdd_off_v, t_bias_s;

  initial begin : load
    int    file, found, index;
    string line, name;
    real   value;
    bit    seen[COUNT];

    bias_ok = 1'b0;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "hoyden_gap: cannot open %s", PARAMS);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "hoyden_gap: %s: no value in '%s'", PARAMS, line);
      found = -1;
      for (index = 0; index < COUNT; index++) if (parameter_name(index) == name) found = index;
      if (found < 0) $fatal(1, "hoyden_gap: %s: unknown parameter %s", PARAMS, name);
      values[found] = value;
      seen[found]   = 1'b1;
    end
    $fclose(file);
    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "hoyden_gap: %s: no value for %s", PARAMS, parameter_name(index));

    temp_ref_c      = values[0];
    vdd_ref_v       = values[1];
    phase_a_v       = values[2];
    phase_a_tc1     = values[3];
    phase_a_tc2     = values[4];
    phase_b_v       = values[5];
    phase_b_tc1     = values[6];
    phase_b_tc2     = values[7];
    ptat_v          = values[8];
    supply_gain     = values[9];
    chop_residual_v = values[10];
    filter_pole1_hz = values[11];
    filter_pole2_hz = values[12];
    vdd_on_v        = values[13];
    vdd_off_v       = values[14];
    t_bias_s        = values[15];
    if (filter_pole1_hz <= 0.0 || filter_pole2_hz <= 0.0 || t_bias_s < 0.0 || vdd_on_v <= 0.0 || vdd_off_v <= 0.0)
      $fatal(1, "hoyden_gap: %s: poles, delay or supply thresholds out of range", PARAMS);
    loaded = 1'b1;
  end

  // mismatch, set by a testbench for the yield record
  real offset_split_v = 0.0;  // phase A minus phase B, added to the fitted split
  real bjt_error      = 0.0;  // Q8 against Q1, as a share of the PTAT drop
  real amp_load_v     = 0.0;  // the amplifier's offset that chopping leaves, at vr
  real r1_tap_v       = 0.0;  // the R1 taps' mismatch, at vr
  real mirror_error   = 0.0;  // output leg against the mean of legs A and B
  real r3_r0_error    = 0.0;
  real r3_r1_error    = 0.0;  // R1 is the mean of R1a and R1b
  real r1a_r1b_error  = 0.0;  // (R1a - R1b) / R1
  real other_offset_v = 0.0;  // the rest, on both phases

  // Chopping pulls vr's mean away from the phases' mean by more on a wide split, in the same
  // sense for either sign. A testbench sets this gain from a run with a planted split.
  real chop_split_gain = 0.0;  // 1/V

  // static phases
  function automatic real kelvin(input real celsius);
    return celsius + 273.15;
  endfunction

  function automatic real fitted_phase(input bit phase_b, input real celsius);
    real offset = celsius - temp_ref_c;
    if (phase_b) return phase_b_v + phase_b_tc1 * offset + phase_b_tc2 * offset * offset;
    return phase_a_v + phase_a_tc1 * offset + phase_a_tc2 * offset * offset;
  endfunction

  // The R1 imbalance pushes its current into Q1 against Q8, so it moves the PTAT current by
  // 1/ln 8 of the CTAT share and the R1b current by a half.
  // The taps' mismatch is a share of the voltage across R1, which follows Vbe, so it scales
  // with the CTAT share.
  function automatic real static_phase(input bit phase_b, input real celsius, input real supply);
    real ptat      = ptat_v * kelvin(celsius) / kelvin(temp_ref_c);
    real ctat      = fitted_phase(phase_b, celsius) - ptat;
    real ctat_ref  = fitted_phase(phase_b, temp_ref_c) - ptat_v;
    real split     = phase_b ? -offset_split_v / 2.0 : offset_split_v / 2.0;
    return (1.0 + mirror_error) * ((1.0 + r3_r0_error) * (1.0 + bjt_error) * ptat
             + (1.0 + r3_r1_error) * (1.0 + (1.0 / $ln(8.0) + 0.5) * r1a_r1b_error) * ctat)
           + supply_gain * (supply - vdd_ref_v) + amp_load_v + r1_tap_v * ctat / ctat_ref + other_offset_v + split;
  endfunction

  // chopped residual
  function automatic real residual(input real celsius, input real supply);
    real split = static_phase(1'b0, celsius, supply) - static_phase(1'b1, celsius, supply);
    return chop_residual_v + chop_split_gain * split * split;
  endfunction

  // mean of vr over a chop period whose phase A lasts duty of it
  function automatic real chopped_mean(input real celsius, input real supply, input real duty);
    real a = static_phase(1'b0, celsius, supply);
    real b = static_phase(1'b1, celsius, supply);
    return (a + b) / 2.0 + residual(celsius, supply) + (a - b) * (duty - 0.5);
  endfunction

  // bias_ok
  // The delay starts where vdd crosses vdd_on, and bias_ok is held low below vdd_off. At
  // ss_cold vdd_on can lie under vdd_off, so neither threshold may replace the other.
  bit supply_up = 1'b0, armed = 1'b0;

  always @(vdd, loaded)
    if (loaded) begin
      supply_up = (vdd >= vdd_on_v);
      if (!supply_up && vdd < vdd_off_v) armed = 1'b0;
      bias_ok = armed && vdd >= vdd_off_v;
    end

  always @(posedge supply_up) begin : bias_delay
    #(t_bias_s * 1s);
    armed   = 1'b1;
    bias_ok = (vdd >= vdd_off_v);
  end

  always @(negedge supply_up) disable bias_delay;

  // vr, chopped between the static phases; chop high is phase A
  real vr = 0.0;

  always @(chop, bias_ok, vdd, temp_c, loaded) begin
    advance_filter();
    vr = (loaded && bias_ok) ? static_phase(chop === 1'b0, temp_c, vdd) + residual(temp_c, vdd) : 0.0;
  end

  // filter
  // The state moves on exactly for a vr held since the last update, which happens at every
  // change of vr and every STEP, so the phase lengths are not rounded to the step.
  localparam realtime STEP = 10ns;
  real     first_section = 0.0;
  realtime updated       = 0.0;

  initial vref = 0.0;

  task automatic advance_filter();
    real span = ($realtime - updated) / 1s;
    real rate1, rate2, decay1, decay2, section_from, coupling;
    updated = $realtime;
    if (!loaded || span <= 0.0) return;
    rate1        = 2.0 * 3.141592653589793 * filter_pole1_hz;
    rate2        = 2.0 * 3.141592653589793 * filter_pole2_hz;
    decay1       = $exp(-rate1 * span);
    decay2       = $exp(-rate2 * span);
    section_from = first_section - vr;
    if ($abs(rate2 - rate1) > 1e-9 * rate1) coupling = rate2 / (rate2 - rate1) * (decay1 - decay2);
    else coupling = rate1 * span * decay1;
    first_section = vr + section_from * decay1;
    vref          = vr + (vref - vr) * decay2 + section_from * coupling;
  endtask

  always #STEP advance_filter();

endmodule
