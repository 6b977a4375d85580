`include "constants.vams"
`include "disciplines.vams"

module vco_divider(vtune, fb, vdd, vss);
  inout vtune, fb, vdd, vss;
  electrical vtune, fb, vdd, vss, theta;

  parameter real f0 = 7.2e9;
  parameter real v0 = 0.5;
  parameter real kvco = 250e6;
  parameter real ndiv = 16;
  parameter real fcenter = 456.25e6;
  parameter real phase0 = 0;
  parameter real sharp = 12;
  parameter real rout = 100;

  real fdiv, phase, level;

  analog begin
    fdiv = (f0 + kvco * (V(vtune, vss) - v0)) / ndiv;
    V(theta) <+ idt(fdiv - fcenter, 0);
    phase = fcenter * $abstime + V(theta) + phase0;
    level = 0.5 * (1 + tanh(sharp * sin(2 * `M_PI * phase)));
    I(fb, vss) <+ (V(fb, vss) - level * V(vdd, vss)) / rout;
  end
endmodule
