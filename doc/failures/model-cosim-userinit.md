# model: the logic never left reset under signoff

**Seen.** At ss_hot the three cold starts kept band 0 and never raised pd or preset for
24 µs (`signoff sim ... model --corner ss_hot`). The same deck with a library built by
hand at tt reached ready at 6.95 µs.

**Cause.** `cosim.build_logic` hands vlnggen a patched Verilator shim through a
`.spiceinit` in its build folder, because the stock shim masks bits with an int and
loses din[31] and din[32]. signoff sets SPICE_USERINIT_DIR for its benches, and ngspice
then reads the `.spiceinit` there instead, so the library was built with the stock shim
and never saw the logic clock, din[32].

**Fix.** The model bench points SPICE_USERINIT_DIR at the build folder while it calls
`build_logic`. Any other bench that builds the logic under signoff needs the same.
