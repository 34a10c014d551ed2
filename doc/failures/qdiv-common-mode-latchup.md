# qdiv: latches stuck at a common-mode state

**Seen.** The first divider had no tail. Each latch was a rail NMOS on the tank, an input pair and two PMOS loads gated by the other tank node, and it held its outputs on their own capacitance while the rail was off. Driven at 6.4 GHz (tt, 0.7 V common mode, 0.4 V swing) it never toggled. Both master outputs sat at 1.18 to 1.28 V and both slave outputs at 0.01 to 0.10 V, and the four buffers gave no edges.

**Cause.** Without a tail the common-mode gain from a latch's inputs to its outputs is large and negative, so the loop of two latches has a common-mode gain above 1. The divider settles in a state where one latch is all high and the other all low, and there is no cross-coupled pair to make the small differential signal grow.

**Fix.** Each latch now has a tail NMOS mirrored from vbn (1 mA), a track pair and a cross-coupled hold pair, each on its own rail NMOS driven by the tank. The clocked PMOS loads stay, with a small static PMOS load beside each to hold the common mode while the clocked load is off. The divider starts on its own at tt without any initial condition. The tail was later replaced by rppd loads, which hold the common mode as well (qdiv-tail-headroom.md).

**Run.** Hand-run prototype netlist of the divider and buffers at tt (8 ns transient, 6.4 GHz, 50 ohm sine drive), schematic level.
