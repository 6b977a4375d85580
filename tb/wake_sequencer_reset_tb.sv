`timescale 1ns / 1fs

module wake_sequencer_reset_tb;

  localparam real PERIOD = 1e3 / 462.5;

  // three sequencers that start unknown: pd from unknown with REF stopped, pd rising in the high
  // half of a running REF, and pd rising in its low half
  logic ref_clk = 1'b0;
  logic ref_stopped = 1'b0;
  logic [2:0] pd = 3'b00x;
  logic [2:0] clk;
  logic [2:0] bias_en, preset, pump_en, ready;

  sky130_fd_sc_hd__and2b_1 clock_gate[2:0] (
    .X(clk), .A_N(pd), .B({ref_clk, ref_clk, ref_stopped ? 1'b0 : ref_clk})
  );

  wake_sequencer sequencer[2:0] (.clk, .pd, .bias_en, .preset, .pump_en, .ready);

  initial forever
    #(PERIOD / 2) ref_clk = ~ref_clk;

  int unknowns = 0;
  int samples = 0;

  task automatic sample(input string label, input int first = 0, input int last = 2);
    for (int i = first; i <= last; i++) begin
      logic [3:0] state;
      state = {bias_en[i], preset[i], pump_en[i], ready[i]};
      samples++;
      if ($isunknown(state)) begin
        unknowns += $countbits(state, 1'bx, 1'bz);
        $display("UNKNOWN %0.3f ns: sequencer %0d %s: bias_en preset pump_en ready = %b", $realtime, i, label,
                 state);
      end
    end
  endtask

  initial begin
    int cycles;
    cycles = sequencer[0].BIAS_WAIT + sequencer[0].RELEASE_WAIT + 12;

    // reset: REF stopped for the first, then in the high and the low half of REF
    ref_stopped = 1'b1;
    #(PERIOD / 4);
    pd[0] = 1'b1;
    #0.001;
    sample("1 ps after pd rose with REF stopped", 0, 0);
    @(posedge ref_clk);
    #(PERIOD / 4);
    pd[1] = 1'b1;
    #0.001;
    sample("1 ps after pd rose in the high half of REF", 0, 1);
    #(PERIOD / 2);
    pd[2] = 1'b1;
    #0.001;
    sample("1 ps after pd rose in the low half of REF");

    // held in power-down with REF running
    ref_stopped = 1'b0;
    repeat (8) begin
      @(posedge ref_clk);
      #(PERIOD / 4);
      sample("with pd held");
    end

    // released, through the sequence
    pd = 3'b000;
    repeat (cycles) begin
      @(posedge ref_clk);
      #(PERIOD / 4);
      sample("after the release");
    end

    if (samples == 0)
      $fatal(1, "wake_sequencer_reset_tb: no sample taken");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
