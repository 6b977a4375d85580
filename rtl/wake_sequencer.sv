`timescale 1ns / 1ps

module wake_sequencer #(
  parameter int BIAS_WAIT = 56,
  parameter int RELEASE_WAIT = 4
) (
  input  logic clk,
  input  logic pd,
  output logic bias_en,
  output logic preset,
  output logic pump_en,
  output logic ready
);

  localparam int PUMP_AT = BIAS_WAIT + RELEASE_WAIT;

  // The waits are counted by a 6-bit maximal-length LFSR (63 states), whose step is one gate
  // level, and each end is decoded one state early into a flag, so that every path fits the
  // slow corner of the kit at 462.5 MHz. The LFSR is cleared rather than held once the pumps
  // are enabled, because a hold multiplexer on every bit misses that corner.
  function automatic logic [5:0] advance(input logic [5:0] state);
    return {state[4:0], state[5] ~^ state[4]};
  endfunction

  function automatic logic [5:0] state_after(input int steps);
    logic [5:0] state;
    state = '0;
    for (int i = 0; i < steps; i++)
      state = advance(state);
    return state;
  endfunction

  localparam logic [5:0] PRESET_DUE = state_after(BIAS_WAIT - 2);
  localparam logic [5:0] PUMP_DUE = state_after(PUMP_AT - 2);

  if (BIAS_WAIT < 2 || RELEASE_WAIT < 1 || PUMP_AT > 62)
    $error("wake_sequencer: BIAS_WAIT must be at least 2, RELEASE_WAIT at least 1, their sum at most 62");

  logic [1:0] release_sync;
  logic released;
  logic counting;
  logic preset_due;
  logic pump_due;
  logic [5:0] count;

  // pd asserts at once and is released on the second clock edge
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  // preset is the inverse of a reset flip-flop, whose clock to output is shorter than that of the
  // kit's set flip-flop
  assign preset = !released;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      bias_en    <= 1'b0;
      counting   <= 1'b0;
      count      <= '0;
      preset_due <= 1'b0;
      pump_due   <= 1'b0;
      released   <= 1'b0;
      pump_en    <= 1'b0;
      ready      <= 1'b0;
    end else begin
      bias_en    <= release_sync[1];
      counting   <= release_sync[1] && !pump_en && !pump_due;
      count      <= counting ? advance(count) : '0;
      preset_due <= counting && count == PRESET_DUE;
      pump_due   <= counting && count == PUMP_DUE;
      released   <= released || preset_due;
      pump_en    <= pump_en || pump_due;
      ready      <= pump_en;
    end

endmodule
