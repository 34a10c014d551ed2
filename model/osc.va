// cooqclk oscillator, qdiv and tspc_div16 as one phase model

`include "disciplines.vams"
`include "constants.vams"

module cooqclk_osc(vctrl, fband, gain, cnt_en, div, s0, s1, s2, s3, vdd, vss);
  inout vctrl, fband, gain, cnt_en, div, s0, s1, s2, s3, vdd, vss;
  electrical vctrl, fband, gain, cnt_en, div, s0, s1, s2, s3, vdd, vss;
  electrical drift, lost;

  parameter real f0 = 6.4e9;
  parameter real v0 = 0.6;
  parameter real k1 = 150e6;
  parameter real k2 = 0;
  parameter real k3 = 0;
  parameter real tdiv = 1e-9;
  parameter real trf = 30e-12;
  parameter real rout = 100;
  parameter real settle = 0.01;

  real supply, dv, f, theta, psi, enabled, near, moving, rate, delayed, sharp;
  real count, remainder, stage, bit0, bit1, bit2, bit3, stopped;

  analog begin
    supply = V(vdd, vss);

    // frequency
    dv = V(vctrl, vss) - v0;
    f = 1e9 * V(fband, vss) + V(gain, vss) * (k1 * dv + k2 * dv * dv + k3 * dv * dv * dv);

    // Both phase nodes hold only small deviations, in cycles, so that the solver's
    // relative tolerance stays far below a cycle. Their sources are off in the
    // operating point, which would otherwise find no solution.
    I(drift, vss) <+ 1e-9 * ddt(V(drift, vss)) + 1e-11 * V(drift, vss);
    I(lost, vss) <+ 1e-9 * ddt(V(lost, vss)) + 1e-11 * V(lost, vss);
    theta = f0 * $abstime + V(drift, vss);

    // count phase of the gated ck_i, in ck_i cycles
    // With cnt_en low the count runs on to the next whole ck_i edge and stays there,
    // as the retimed gate lets the edge in flight through.
    psi = theta / 2 - V(lost, vss);
    enabled = 0.5 * (1 + tanh((V(cnt_en, vss) - supply / 2) / 0.02));
    near = sin(`M_PI * psi) * sin(`M_PI * psi);
    moving = enabled + (1 - enabled) * near / (near + settle);
    rate = f / 2 * moving;
    if ($abstime > 0) begin
      I(drift, vss) <+ -1e-9 * (f - f0);
      I(lost, vss) <+ -1e-9 * f / 2 * (1 - moving);
    end

    // divide-by-32 output
    // Running, div rises tdiv after the ck_i edge that takes the count from 0000 to
    // 1111. Stopped, it holds the level of s3.
    delayed = psi - rate * tdiv - 0.5 * moving;
    sharp = 2.1972 / (`M_TWO_PI * f0 / 32 * trf);
    I(div, vss) <+ (V(div, vss) - supply * 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * (delayed - 0.5) / 16)))) / rout;

    // stage outputs, valid while stopped
    // They count down one a gated ck_i edge. While counting they read 0000, which
    // spares the solver the 1.6 GHz edges of s0.
    count = floor(psi + 0.5);
    remainder = count - 16 * floor(count / 16);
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
