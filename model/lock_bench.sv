`timescale 1ns / 1fs

module lock_bench;

  real fref, stop_ns, release_ns, half_ns;
  logic ref_clk, pd;
  logic fb;
  real vtune, filt, x;

  sequenced_loop harness (.ref_clk(ref_clk), .pd(pd), .fb(fb), .vtune(vtune), .filt(filt), .x(x));

  // reference: first rising edge at 1.025 ns, the mid-point of the deck's 50 ps edge
  initial begin
    if (!$value$plusargs("fref=%f", fref)) $fatal(1, "lock_bench: no +fref=HZ");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "lock_bench: no +stop_ns=NS");
    half_ns = 0.5e9 / fref;
    ref_clk = 0;
    #(1.025);
    forever begin
      ref_clk = 1;
      #(half_ns);
      ref_clk = 0;
      #(half_ns);
    end
  end

  // power-down raised after time zero, released at 20 ns
  initial begin
    release_ns = 20.025;
    pd = 0;
    #(1.025);
    pd = 1;
    #(release_ns - 1.025);
    pd = 0;
    $display("release_ns = %.3f", release_ns);
    #(stop_ns - release_ns);
    $finish;
  end

endmodule
