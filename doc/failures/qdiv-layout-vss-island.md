# qdiv layout: the upper buffers' vss reached the rest only through the substrate

**Seen.** The first whole qdiv passed the kit's KLayout deck and netgen matched it uniquely, but signoff's lvs failed with "the device at (155.005, 47.47) reaches the rest of its net only through the well or substrate". The device is the first inverter's nmos of the q buffer.

**Cause.** The upper buffers (i and q) are flipped upside down, so their vss rails lie along the block's top edge. That rail joined the bottom rail, the core and the vss pin only through the p-taps of the guard rings and the substrate below them. netgen merges the substrate with vss, so the match hid the gap, and each phase buffer alone passed because its own rail carries the pin.

**Fix.** A Metal4 riser on each side of the core joins the top vss rail to the core's vss rail, which the bottom rail already feeds (layout/qdiv.tcl, supplies). lvs then passed.

**Run.** `signoff run signoff/qdiv.toml --only drc,lvs` on build/qdiv.gds before and after the riser (extraction of the drawn block).
