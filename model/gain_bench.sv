`timescale 1ns / 1fs

module gain_bench;

  localparam int POINTS = 241;

  logic ref_clk = 0, idle = 0, fb;
  real vtune, filt, x;
  real fref, vf, f, re, im;
  real fref_list [0:1] = '{450e6, 462.5e6};
  int k;

  loop_model loop (.ref_clk(ref_clk), .bias_en(idle), .preset(idle), .pump_en(idle), .fb(fb), .vtune(vtune),
                   .filt(filt), .x(x));

  // open-loop gain from 100 kHz to 1 GHz at both ends of the reference range
  initial begin
    #1;
    foreach (fref_list[j]) begin
      fref = fref_list[j];
      vf = 0.5 + (16.0 * fref - 7.2e9) / 250e6;
      for (k = 0; k < POINTS; k++) begin
        f = 1e5 * 10.0 ** (k / 60.0);
        loop.open_loop(f, fref, vf, re, im);
        $display("gain %.6e %.6e %.9e %.9e", fref, f, re, im);
      end
    end
    loop.tune_noise(100e3, re);
    $display("noise 1.000000e+05 %.9e", re);
    $finish;
  end

endmodule
