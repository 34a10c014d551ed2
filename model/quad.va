// cooqclk quadrature plant: qdiv spacings against trim code, qdet and latch_cmp

`include "disciplines.vams"

module cooqclk_quad(trq0, trq1, trq2, trq3, trq4, trq5, trib0, trib1, trib2, trib3, trib4, trib5,
                    trqb0, trqb1, trqb2, trqb3, trqb4, trqb5, sel0, sel1, chop, cmp, vdd, vss);
  inout trq0, trq1, trq2, trq3, trq4, trq5, trib0, trib1, trib2, trib3, trib4, trib5,
        trqb0, trqb1, trqb2, trqb3, trqb4, trqb5, sel0, sel1, chop, cmp, vdd, vss;
  electrical trq0, trq1, trq2, trq3, trq4, trq5, trib0, trib1, trib2, trib3, trib4, trib5,
             trqb0, trqb1, trqb2, trqb3, trqb4, trqb5, sel0, sel1, chop, cmp, vdd, vss;

  // rising-edge position of q, ib and qb after i at code 32 (deg), and its change a code
  parameter real q0 = 90;
  parameter real ib0 = 180;
  parameter real qb0 = 270;
  parameter real q1 = 0.24;
  parameter real ib1 = 0.24;
  parameter real qb1 = 0.24;
  parameter real q2 = 0;
  parameter real ib2 = 0;
  parameter real qb2 = 0;
  // B lateness at which the decision flips for selections 1 to 3, with chop low and high (deg)
  parameter real offset_low1 = 0;
  parameter real offset_low2 = 0;
  parameter real offset_low3 = 0;
  parameter real offset_high1 = 0;
  parameter real offset_high2 = 0;
  parameter real offset_high3 = 0;
  parameter real width = 0.005;
  parameter real rout = 100;

  real half, nq, nib, nqb, pq, pib, pqb, a, b, c, lateness, offset_low, offset_high, offset, late, chopped, high;

  analog begin
    half = V(vdd, vss) / 2;

    // trim codes
    nq = (V(trq0, vss) > half) + 2 * (V(trq1, vss) > half) + 4 * (V(trq2, vss) > half)
       + 8 * (V(trq3, vss) > half) + 16 * (V(trq4, vss) > half) + 32 * (V(trq5, vss) > half) - 32;
    nib = (V(trib0, vss) > half) + 2 * (V(trib1, vss) > half) + 4 * (V(trib2, vss) > half)
        + 8 * (V(trib3, vss) > half) + 16 * (V(trib4, vss) > half) + 32 * (V(trib5, vss) > half) - 32;
    nqb = (V(trqb0, vss) > half) + 2 * (V(trqb1, vss) > half) + 4 * (V(trqb2, vss) > half)
        + 8 * (V(trqb3, vss) > half) + 16 * (V(trqb4, vss) > half) + 32 * (V(trqb5, vss) > half) - 32;

    // edge positions
    pq = q0 + q1 * nq + q2 * nq * nq;
    pib = ib0 + ib1 * nib + ib2 * nib * nib;
    pqb = qb0 + qb1 * nqb + qb2 * nqb * nqb;

    // selected A, B, C (idle reads as select 1)
    if (V(sel1, vss) > half && V(sel0, vss) > half) begin
      a = pib; b = pqb; c = 360;
      offset_low = offset_low3; offset_high = offset_high3;
    end else if (V(sel1, vss) > half) begin
      a = pq; b = pib; c = pqb;
      offset_low = offset_low2; offset_high = offset_high2;
    end else begin
      a = 0; b = pq; c = pib;
      offset_low = offset_low1; offset_high = offset_high1;
    end
    lateness = ((b - a) - (c - b)) / 2;

    // decision and chop
    chopped = V(chop, vss) > half;
    offset = chopped ? offset_high : offset_low;
    late = 0.5 * (1 + tanh((lateness - offset) / width));
    high = chopped ? 1 - late : late;
    I(cmp, vss) <+ (V(cmp, vss) - 2 * half * high) / rout;
  end
endmodule
