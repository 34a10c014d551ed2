# qdiv bench: the detector deck finds no operating point at ss, -40 C

**Seen.** At the crossing ss, -40 C, 1.14 V the qdiv bench stopped in its detector deck
with "Transient op failed, timestep too small" on node xqdet.i_x1
(`signoff sim -j 1 signoff/cooqclk.toml qdiv --corner ss_hot --at temp=-40 --samples 0
--out build/cross3/qdiv_ss_cold`, schematic). The tank, curve and untrimmed decks of
the same run had finished.

**Cause.** The detector deck was the one deck of the bench without the 1 GOhm shunt on
every node. At -40 C on ss devices the detector's input stages hold floating nodes that
the operating point cannot place without it.

**Fix.** The detector deck takes the same `option rshunt=1e9` as the others. The
crossing then runs through (build/cross3/qdiv_ss_cold2): detector residual 0.89 deg,
quad_trimmed 2.52 deg, duty 49.92 to 51.64 %, 136 CPU-s. The 1 nA that the shunt
draws from an integrating capacitor at 1 V is common to both capacitors.
