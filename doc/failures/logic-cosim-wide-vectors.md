# ctrl_cosim: the top bits of a 33-bit d_cosim vector are lost

**Seen.** The first build of ctrl_cosim.so with ngspice's vlnggen ran in a known-pattern deck (reset, then a warm start with distinct band and trim codes on the pins) and every output stayed at 0, including pd and preset, which reset to 1.

**Cause.** The Verilator shim that vlnggen compiles (scripts/src/verilator_shim.cpp) sets and reads vector bits with `1 << bit`, a 32-bit int. Bit 32 of din is clk, so ctrl never saw a clock and never left its power-up values. Bits 31 and 32 of dout (en and pd) are read the same way.

**Fix.** `cooqclk.cosim.build_logic` copies the shim into the build folder with 64-bit masks (`1ULL << bit`) and puts that folder first on ngspice's sourcepath through a `.spiceinit` there. The copy is checked for exactly six replaced masks, so a changed shim stops the build.

**Run.** `make cosim-order` (tests/cosim_order.py) after the fix: all 28 output fields read back as expected at 22, 57 and 75 ns, order_errors 0.
