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
  localparam int WIDTH = $clog2(PUMP_AT + 1);

  logic [1:0] release_sync;
  logic [WIDTH-1:0] count;

  // pd asserts at once and is released on the second clock edge
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      bias_en <= 1'b0;
      preset  <= 1'b1;
      pump_en <= 1'b0;
      ready   <= 1'b0;
      count   <= '0;
    end else if (release_sync[1]) begin
      bias_en <= 1'b1;
      if (bias_en && count != WIDTH'(PUMP_AT))
        count <= count + 1'b1;
      if (bias_en && count == WIDTH'(BIAS_WAIT - 1))
        preset <= 1'b0;
      if (bias_en && count == WIDTH'(PUMP_AT - 1))
        pump_en <= 1'b1;
      ready <= pump_en;
    end

endmodule
