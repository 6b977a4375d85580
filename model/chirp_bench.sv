`timescale 1ns / 1fs

module chirp_bench;

  localparam real LOW = 450e6;
  localparam real HIGH = 462.5e6;

  real start_ns, chirp_ns, ramps, stop_ns, t_ns, f, half_ns;
  logic ref_clk, pd;
  logic fb;
  real vtune, filt, x;

  sequenced_loop harness (.ref_clk(ref_clk), .pd(pd), .fb(fb), .vtune(vtune), .filt(filt), .x(x));

  // triangular reference: LOW until start_ns, then ramps of half a chirp period each, up first
  function automatic real frequency(input real at_ns);
    real phase;
    if (at_ns <= start_ns) return LOW;
    phase = (at_ns - start_ns) / chirp_ns;
    phase = phase - $floor(phase);
    return phase < 0.5 ? LOW + (HIGH - LOW) * 2.0 * phase : HIGH - (HIGH - LOW) * (2.0 * phase - 1.0);
  endfunction

  initial begin
    if (!$value$plusargs("start_ns=%f", start_ns)) $fatal(1, "chirp_bench: no +start_ns=NS");
    if (!$value$plusargs("chirp_ns=%f", chirp_ns)) $fatal(1, "chirp_bench: no +chirp_ns=NS");
    if (!$value$plusargs("ramps=%f", ramps)) $fatal(1, "chirp_bench: no +ramps=N");
    stop_ns = start_ns + ramps * chirp_ns / 2.0;
    $display("chirp start_ns = %.3f chirp_ns = %.3f ramps = %0d", start_ns, chirp_ns, $rtoi(ramps));
    ref_clk = 0;
    #(1.025);
    forever begin
      t_ns = $realtime;
      f = frequency(t_ns + 0.5e9 / frequency(t_ns));
      half_ns = 0.5e9 / f;
      ref_clk = 1;
      #(half_ns);
      ref_clk = 0;
      #(half_ns);
    end
  end

  initial begin
    pd = 0;
    #(1.025);
    pd = 1;
    #(20.025 - 1.025);
    pd = 0;
    #(stop_ns - 20.025);
    $finish;
  end

endmodule
