`timescale 1ns / 1ps

// chop_seq inside the real-number model, against a cycle-exact reference
module chop_seq_tb;

  parameter MODEL_PARAMS = "logic_model.params";
  parameter int SEED = 7;

  localparam real PERIOD = 5000.0;
  localparam real HALF = PERIOD / 2;
  localparam real GAP = 50.0;
  localparam real MIN_PULSE = HALF - GAP;
  localparam real EDGE_WINDOW = 20.0;
  localparam real GUARD = 50.0;
  localparam int WAIT_PERIODS = 16;
  localparam int READY_PERIODS = 256;
  localparam int REPEATS = 4;
  localparam int LISTED = 200;

  typedef enum logic [1:0] {HOLD_A, HOLD_B, CHOPPING} mode_t;

  real vdd = 0.0;
  real temp_c = 27.0;
  real vref;
  logic clk = 1'b0;
  logic rst_n;
  logic chop_en = 1'b0;
  logic phase = 1'b0;
  logic ready;

  hoyden_gap #(.PARAMS(MODEL_PARAMS)) dut (
      .vdd, .temp_c, .clk, .rst_n, .chop_en, .phase, .vref, .ready
  );

  wire chop = dut.chop;
  wire bias_ok = dut.bias_ok;

  always #(HALF) clk = ~clk;

  // failures
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= LISTED) $display("FAIL at %0.3f ns: %s", $realtime, what);
    if (failures == LISTED) $display("(further failures are counted, not listed)");
  endtask

  // random offsets
  // Every stimulus edge keeps GUARD away from both clk edges. The gate netlist delays its
  // inputs and its clock by different amounts, and an input moved within that spread of an
  // edge may be taken one period apart by the RTL and the netlist.
  int seed_state = SEED;

  function automatic int random_below(input int limit);
    return $unsigned($random(seed_state)) % limit;
  endfunction

  function automatic real random_offset();
    int span = int'((HALF - 2 * GUARD) * 1000.0);
    int pick = random_below(2 * span);
    if (pick < span) return GUARD + pick / 1000.0;
    return HALF + GUARD + (pick - span) / 1000.0;
  endfunction

  // position in the clk period, 0 at the rising edge
  function automatic real clk_phase(input real at);
    real since = at - HALF;
    return since - PERIOD * $floor(since / PERIOD);
  endfunction

  function automatic bit near_edge(input real at);
    real position = clk_phase(at);
    return position < GUARD || position > PERIOD - GUARD || (position > HALF - GUARD && position < HALF + GUARD);
  endfunction

  task automatic wait_offset(input real offset);
    real delay = offset - clk_phase($realtime);
    if (delay <= 0.0) delay += PERIOD;
    #(delay);
  endtask

  task automatic wait_periods(input int count);
    repeat (count) @(posedge clk);
  endtask

  // stimulus
  function automatic string mode_name(input mode_t mode);
    case (mode)
      HOLD_A:   return "held A";
      HOLD_B:   return "held B";
      default:  return "chopping";
    endcase
  endfunction

  task automatic request(input mode_t mode);
    case (mode)
      HOLD_A: {chop_en, phase} = 2'b00;
      HOLD_B: {chop_en, phase} = 2'b01;
      // phase means nothing while chopping, so it is left to chance
      default: {chop_en, phase} = {1'b1, 1'(random_below(2))};
    endcase
  endtask

  task automatic change_to(input mode_t mode);
    wait_offset(random_offset());
    request(mode);
  endtask

  function automatic mode_t random_mode();
    return mode_t'(random_below(3));
  endfunction

  task automatic await_bias_ok(input logic level, input int periods, input string what);
    fork : watch
      begin
        wait (bias_ok === level);
        disable watch;
      end
      begin
        wait_periods(periods);
        disable watch;
      end
    join
    if (bias_ok !== level) begin
      fail($sformatf("bias_ok not %b within %0d periods %s", level, periods, what));
      finish_run();
    end
  endtask

  // The model raises bias_ok a fixed time after vdd, so the supply is raised at the
  // offset that puts bias_ok itself at a random offset to clk.
  real bias_delay;

  task automatic raise_supply();
    real target = random_offset() - bias_delay;
    wait_offset(target - PERIOD * $floor(target / PERIOD));
    vdd = 1.8;
  endtask

  task automatic brown_out(input int periods_down);
    wait_offset(random_offset());
    vdd = 1.0;
    #1;
    if (bias_ok !== 1'b0) fail("bias_ok did not fall with vdd");
    wait_periods(periods_down);
    raise_supply();
    await_bias_ok(1'b1, 40, "after the brown-out");
  endtask

  task automatic pulse_reset(input int periods_down);
    wait_offset(random_offset());
    rst_n = 1'b0;
    wait_periods(periods_down);
    wait_offset(random_offset());
    rst_n = 1'b1;
  endtask

  task automatic expect_ready(input logic level, input string when);
    if (ready !== level) fail($sformatf("ready is %b %s", ready, when));
  endtask

  // reference
  // The raw inputs taken at each rising edge and the synchronised view after each edge are
  // kept newest first. The view after an edge is the sample taken one edge earlier.
  logic [2:0] taken[$];
  logic [2:0] view[$];
  mode_t applied;
  bit applied_live;
  logic low_before;
  logic expect_high, expect_low;
  int ready_edges;
  int transitions[3][3];

  function automatic mode_t requested_in(input logic [2:0] inputs);
    if (inputs[1]) return CHOPPING;
    if (inputs[0]) return HOLD_B;
    return HOLD_A;
  endfunction

  task automatic clear_reference();
    taken.delete();
    view.delete();
    applied = HOLD_A;
    applied_live = 1'b0;
    low_before = 1'b1;
    expect_high = 1'b1;
    expect_low = 1'b1;
    ready_edges = 0;
  endtask

  initial clear_reference();

  always @(negedge rst_n) clear_reference();

  always @(posedge clk) begin : reference
    logic [2:0] inputs;
    logic biased;
    mode_t requested, requested_before;
    bit live;
    if (rst_n === 1'b1) begin
      // chop in this period, from the mode applied at the previous edge
      case (applied)
        HOLD_A:   {expect_high, expect_low} = 2'b11;
        CHOPPING: {expect_high, expect_low} = 2'b10;
        // into B on a falling edge: from A, chop first stays high for the high half
        default:  {expect_high, expect_low} = {low_before, 1'b0};
      endcase
      low_before = expect_low;

      // ready count, on the view before this edge
      inputs = view.size() > 0 ? view[0] : 3'b000;
      biased = inputs[2];
      requested = view.size() > 0 ? requested_in(view[0]) : HOLD_A;
      requested_before = view.size() > 1 ? requested_in(view[1]) : HOLD_A;
      if (!biased || requested != requested_before) ready_edges = 0;
      else if (ready_edges < READY_PERIODS) ready_edges++;

      // synchroniser
      taken.push_front({bias_ok, chop_en, phase});
      view.push_front(taken.size() > 1 ? taken[1] : 3'b000);
      if (taken.size() > WAIT_PERIODS + 2) void'(taken.pop_back());
      if (view.size() > WAIT_PERIODS + 2) void'(view.pop_back());

      // wait after bias_ok: the view was biased before each of the last WAIT_PERIODS edges
      live = view.size() > WAIT_PERIODS;
      for (int k = 1; k <= WAIT_PERIODS && live; k++) begin
        inputs = view[k];
        live = inputs[2] === 1'b1;
      end
      requested = requested_in(view[0]);
      if (live && applied_live && requested != applied) transitions[applied][requested]++;
      applied = live ? requested : HOLD_A;
      applied_live = live;
    end
  end

  function automatic logic ready_expected();
    return ready_edges == READY_PERIODS && bias_ok === 1'b1;
  endfunction

  // checks at the middle of each half period
  always @(clk) begin : sample
    string half;
    logic expected;
    half = clk ? "high" : "low";
    #(HALF / 2);
    expected = half == "high" ? expect_high : expect_low;
    if (chop !== expected) fail($sformatf("chop is %b in the %s half, reference %b", chop, half, expected));
    if (ready !== ready_expected())
      fail($sformatf("ready is %b, reference %b (%0d edges counted)", ready, ready_expected(), ready_edges));
  end

  always @(negedge bias_ok) begin
    #(EDGE_WINDOW);
    if (ready !== 1'b0) fail("ready did not fall with bias_ok");
  end

  always @(bias_ok)
    if (rst_n === 1'b1 && near_edge($realtime))
      fail($sformatf("bias_ok moved %0.1f ns from a clk edge, too close for the reference",
                     clk_phase($realtime)));

  // pulse widths
  // An asserted reset forces phase A at once, so the pulse it cuts short is not judged.
  localparam real SETTLED = 100.0;
  real last_change = 0.0;
  real reset_at = -1.0e9;

  always @(negedge rst_n) reset_at = $realtime;

  always @(chop) begin : pulse_width
    real since_edge;
    since_edge = clk_phase($realtime);
    if (since_edge >= HALF) since_edge -= HALF;
    if ($realtime >= SETTLED) begin
      if (chop !== 1'b0 && chop !== 1'b1) fail($sformatf("chop is %b", chop));
      else if ($realtime - reset_at > EDGE_WINDOW) begin
        if ($realtime - last_change < MIN_PULSE)
          fail($sformatf("chop pulse of %0.3f ns, shorter than %0.1f ns", $realtime - last_change, MIN_PULSE));
        if (since_edge > EDGE_WINDOW)
          fail($sformatf("chop moved %0.3f ns after a clk edge", since_edge));
      end
    end
    last_change = $realtime;
  end

  task automatic finish_run();
    $display("failures = %0d", failures);
    $finish;
  endtask

  // run
  initial begin : run
    real supply_up;

    // power-up under reset
    rst_n = 1'b0;
    wait_periods(2);
    wait_offset(random_offset());
    vdd = 1.8;
    supply_up = $realtime;
    await_bias_ok(1'b1, 40, "after power-up");
    bias_delay = $realtime - supply_up;
    $display("bias_ok rose %0.1f ns after vdd", bias_delay);
    wait_periods(1);
    request(CHOPPING);
    wait_offset(random_offset());
    rst_n = 1'b1;

    wait_periods(READY_PERIODS + 8);
    expect_ready(1'b1, "after start-up");

    // each transition, each way, at random offsets
    for (int repeat_index = 0; repeat_index < REPEATS; repeat_index++)
      for (int first = 0; first < 3; first++)
        for (int second = 0; second < 3; second++)
          if (first != second) begin
            change_to(mode_t'(first));
            wait_periods(3 + random_below(6));
            change_to(mode_t'(second));
            wait_periods(3 + random_below(6));
          end

    // short stays, down to less than a period
    repeat (80) begin
      change_to(random_mode());
      wait_periods(random_below(3));
    end

    // chop_en and phase moved apart
    repeat (40) begin
      wait_offset(random_offset());
      chop_en = 1'(random_below(2));
      wait_offset(random_offset());
      phase = 1'(random_below(2));
      wait_periods(random_below(4));
    end

    change_to(CHOPPING);
    wait_periods(READY_PERIODS + 8);
    expect_ready(1'b1, "after the mode changes");

    // brown-outs: chopping, held in B, and a dip shorter than a period
    brown_out(3 + random_below(5));
    wait_periods(WAIT_PERIODS + 10);
    change_to(HOLD_B);
    wait_periods(10);
    brown_out(3 + random_below(5));
    wait_periods(WAIT_PERIODS + 10);
    change_to(CHOPPING);
    wait_periods(10);
    brown_out(0);
    wait_periods(WAIT_PERIODS + 10);

    // resets mid-run: chopping, then held in B
    pulse_reset(2 + random_below(3));
    wait_periods(WAIT_PERIODS + 10);
    change_to(HOLD_B);
    wait_periods(10);
    pulse_reset(2 + random_below(3));
    wait_periods(WAIT_PERIODS + 10);
    change_to(CHOPPING);
    wait_periods(READY_PERIODS + 8);
    expect_ready(1'b1, "after the resets");

    // coverage
    for (int first = 0; first < 3; first++)
      for (int second = 0; second < 3; second++)
        if (first != second) begin
          $display("%s to %s: applied %0d times", mode_name(mode_t'(first)), mode_name(mode_t'(second)),
                   transitions[first][second]);
          if (transitions[first][second] < REPEATS)
            fail($sformatf("%s to %s applied only %0d times", mode_name(mode_t'(first)),
                           mode_name(mode_t'(second)), transitions[first][second]));
        end

    finish_run();
  end

endmodule
