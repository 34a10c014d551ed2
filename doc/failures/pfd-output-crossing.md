# pfd: up and upb crossed 12 to 18 ps apart

**Seen.** In the first pfd, each output pair was driven by inverters from the flip-flop's Q and Q_N with a weak cross-coupled pair between them. At tt the rising edge of up came 12 to 13 ps after the falling edge of upb, and the falling edge 16 to 18 ps after the rise of upb. The dn pair was the same.

**Cause.** Inside sg13g2_dfrbp_1, Q is one inverter later than Q_N, and the cross-coupled pair only removed part of that skew.

**Fix.** The driver fed from Q_N is now an sg13g2_inv_1 instead of an sg13g2_inv_2, which slows the early path. The crossings then lie within 7 ps of each other at tt.

**Run.** Hand pfd testbench from the schematic at tt, ref and div aligned and 50 ps apart, outputs loaded with sg13g2_inv_4 gates.
