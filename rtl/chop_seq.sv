// Chop sequencer: chop drives bgr_clkgen and either follows clk or rests in phase A (high) or
// phase B (low). After reset, and whenever bias_ok falls, chop rests in phase A until bias_ok
// has been high for WAIT_PERIODS clk periods; then the mode on chop_en and phase is applied.
// We keep the level chop takes while clk is high and the level it takes while clk is low in two
// registers, each loaded in the half period in which the other one is selected, so every mode
// change lands on the clk edge whose level equals the new state and chop carries no runt.

module chop_seq #(
    parameter int WAIT_PERIODS  = 16,
    parameter int READY_PERIODS = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic chop_en,
    input  logic phase,
    input  logic bias_ok,
    output logic chop,
    output logic ready
);

  localparam logic [1:0] HOLD_A = 2'b00, HOLD_B = 2'b01, CHOPPING = 2'b10;

  // synchronisers
  logic [1:0] chop_en_sync, phase_sync, bias_ok_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      chop_en_sync <= '0;
      phase_sync   <= '0;
      bias_ok_sync <= '0;
    end else begin
      chop_en_sync <= {chop_en_sync[0], chop_en};
      phase_sync   <= {phase_sync[0], phase};
      bias_ok_sync <= {bias_ok_sync[0], bias_ok};
    end

  wire   biased = bias_ok_sync[1];
  logic [1:0] requested;
  assign requested = chop_en_sync[1] ? CHOPPING : (phase_sync[1] ? HOLD_B : HOLD_A);

  // wait after bias_ok
  logic [$clog2(WAIT_PERIODS+1)-1:0] wait_count;
  wire live = (wait_count == WAIT_PERIODS);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) wait_count <= '0;
    else if (!biased) wait_count <= '0;
    else if (!live) wait_count <= wait_count + 1'b1;

  logic [1:0] target;
  assign target = live ? requested : HOLD_A;

  // chop levels
  // high_level is what chop shows while clk is high, low_level while clk is low. The state
  // high_level = 0 with low_level = 1 is never entered, so A to B and B to A pass through
  // chopping for half a period and still change on the right edge.
  logic high_level, low_level;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) low_level <= 1'b1;
    else        low_level <= (target == HOLD_A) && high_level;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) high_level <= 1'b1;
    else        high_level <= (target != HOLD_B) || low_level;

  assign chop = clk ? high_level : low_level;

  // ready count
  logic [1:0] last_requested;
  logic [$clog2(READY_PERIODS+1)-1:0] ready_count;
  wire counted = (ready_count == READY_PERIODS);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_requested <= HOLD_A;
      ready_count    <= '0;
    end else begin
      last_requested <= requested;
      if (!biased || requested != last_requested) ready_count <= '0;
      else if (!counted) ready_count <= ready_count + 1'b1;
    end

  // ready drops with bias_ok itself, without waiting for the clock
  assign ready = counted && bias_ok;

endmodule
