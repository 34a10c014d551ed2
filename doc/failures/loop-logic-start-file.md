# loop: the logic held the bias down for 5 ns under signoff

**Seen.** In the first loop bench run with the logic through d_cosim (`signoff sim ... loop --corner tt`, build/sim/tt2), the quiet run's tank stopped after 7 ns and the divider never toggled. pd went high 0.4 ns after the first rising edge of lclk and low again 0.1 ns after its falling edge, as if the logic's clock were inverted. The same library built by hand gave pd low throughout and the pump enable two lclk edges after reset release.

**Cause.** `cosim.build_logic` puts its patched Verilator shim first on ngspice's source path through a `.spiceinit` in the build folder, because the stock shim masks bits with an int and loses din[31] and din[32] (the clock). signoff sets `SPICE_USERINIT_DIR` to its own start-up folder, so ngspice never read that file and vlnggen compiled the stock shim (its log names `/usr/local/share/ngspice/scripts/src/verilator_shim.cpp`).

**Fix.** The loop bench points `SPICE_USERINIT_DIR` at the build folder while it builds the logic, restores it afterwards, and fails when vlnggen's log does not name the folder's own shim. The model bench's cold start builds the logic with the same function and needs the same care.

**Run.** Failing: build/sim/tt2 (tt, schematic). Checked: the same quiet deck with the rebuilt library kept pd at 0 and enabled the pump at 20.44 ns, two lclk edges after the first at 0.30 ns (hand deck with tspc_div2 and the logic alone), and build/sim/tt4 ran through.
