# qdiv layout: the first core was mirrored in its devices only

**Seen.** On the first extraction the untrimmed quadrature error at tt was 2.5 deg, against 0.1 deg on the schematic. The four phase buffers extracted alike, but m, mb, s and sb carried 20.8, 21.6, 19.2 and 20.5 fF of wire, and m's couplings to its own track and hold nodes differed from mb's by 0.6 to 0.8 fF.

**Cause.** Each latch had its ob half drawn as a mirror of the o half in its devices, but its wires were routed where they fit. The feedback from the slave back into the master, which must cross the latch axis, ran closer to one output than to the other.

**Fix.** Every wire of the ob half is now the mirror of its o wire, the hold pair is a half turn of itself, and the four outputs leave through the same riser and Metal5 run, the straight pair with a dummy stretch to match the crossed one. They extract at 23.0, 23.0, 22.9 and 22.9 fF, and the untrimmed error at tt fell to 1.3 deg. The outputs are about 2 fF heavier for it.

**Run.** qdiv bench at tt on the extraction, `signoff sim signoff/cooqclk.toml qdiv --corner tt`, before and after (extraction of the drawn block).
