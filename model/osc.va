// cooqclk oscillator, qdiv and tspc_div16 as one phase model

`include "disciplines.vams"
`include "constants.vams"

module cooqclk_osc(vctrl, fband, gain, cnt_en, div, s0, s1, s2, s3, vdd, vss);
  inout vctrl, fband, gain, cnt_en, div, s0, s1, s2, s3, vdd, vss;
  electrical vctrl, fband, gain, cnt_en, div, s0, s1, s2, s3, vdd, vss;
  electrical count, lag;

  parameter real f0 = 6.4e9;
  parameter real v0 = 0.6;
  parameter real k1 = 150e6;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real tdiv = 1e-9;
  parameter real trf = 30e-12;
  parameter real rout = 100;

  real supply, dv, f, psi, enabled, near, moving, rate, sharp;
  real whole, remainder, stage, bit0, bit1, bit2, bit3, stopped;

  analog begin
    supply = V(vdd, vss);

    // frequency
    dv = V(vctrl, vss) - v0;
    f = 1e9 * V(fband, vss) + V(gain, vss) * (k1 * dv + k2 * dv * dv + k3 * dv * dv * dv);

    // count phase of the gated ck_i, in ck_i cycles
    // Gated ck_i edge k passes as psi crosses k. With cnt_en low the count runs on
    // into the middle of the next ck_i period and stops there, as the retimed gate
    // lets the edge in flight through. Its source is off in the operating point,
    // which would otherwise find no solution.
    I(count, vss) <+ 1e-9 * ddt(V(count, vss)) + 1e-11 * V(count, vss);
    psi = V(count, vss);
    enabled = 0.5 * (1 + tanh((V(cnt_en, vss) - supply / 2) / 0.02));
    near = cos(`M_PI * psi) * cos(`M_PI * psi);
    moving = enabled + (1 - enabled) * 0.5 * (1 + tanh((near - 0.15) / 0.02));
    rate = f / 2 * moving;
    if ($abstime > 0)
      I(count, vss) <+ -1e-9 * rate;

    // divide-by-32 output
    // The ripple delay is a first-order lag of tdiv on the count phase. At a steady
    // rate it is the same phase as a pure delay, and it neither runs backwards when
    // the count starts nor skips an edge when it stops.
    I(lag, vss) <+ 1e-9 * ddt(V(lag, vss)) - 1e-9 * (rate - V(lag, vss) / tdiv);
    sharp = 2.1972 / (`M_TWO_PI * f0 / 32 * trf);
    I(div, vss) <+ (V(div, vss) - supply * 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * (psi - V(lag, vss) - 1) / 16)))) / rout;

    // stage outputs, valid while stopped
    // They count down one a gated ck_i edge. While counting they read 0000, which
    // spares the solver the 1.6 GHz edges of s0.
    whole = floor(psi);
    remainder = whole - 16 * floor(whole / 16);
    stage = remainder > 0.5 ? 16 - remainder : 0;
    bit0 = stage - 2 * floor(stage / 2);
    bit1 = floor(stage / 2) - 2 * floor(stage / 4);
    bit2 = floor(stage / 4) - 2 * floor(stage / 8);
    bit3 = floor(stage / 8);
    stopped = 1 - enabled;
    I(s0, vss) <+ (V(s0, vss) - supply * bit0 * stopped) / rout;
    I(s1, vss) <+ (V(s1, vss) - supply * bit1 * stopped) / rout;
    I(s2, vss) <+ (V(s2, vss) - supply * bit2 * stopped) / rout;
    I(s3, vss) <+ (V(s3, vss) - supply * bit3 * stopped) / rout;
  end
endmodule
