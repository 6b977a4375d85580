`timescale 1ns / 1fs

// the sequencer and the loop model from power-down release, as the wake deck runs them
module sequenced_loop (
    input  logic ref_clk,
    input  logic pd,
    output logic fb,
    output real  vtune,
    output real  filt,
    output real  x
);

  // sequencer clock-to-output and enable buffers, as in the wake deck
  localparam real SEQUENCE_DELAY = 0.9;

  logic bias_en, preset, pump_en, ready;
  logic bias_en_late, preset_late, pump_en_late;

  wake_sequencer sequencer (.clk(ref_clk & ~pd), .pd(pd), .bias_en(bias_en), .preset(preset), .pump_en(pump_en),
                            .ready(ready));

  assign #(SEQUENCE_DELAY) bias_en_late = bias_en;
  assign #(SEQUENCE_DELAY) preset_late = preset;
  assign #(SEQUENCE_DELAY) pump_en_late = pump_en;

  loop_model loop (.ref_clk(ref_clk), .bias_en(bias_en_late), .preset(preset_late), .pump_en(pump_en_late),
                   .fb(fb), .vtune(vtune), .filt(filt), .x(x));

endmodule
