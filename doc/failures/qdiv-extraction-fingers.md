# qdiv extraction: one instance a finger, and Magic's own merge

**Seen.** On signoff's extraction of the drawn divider the pump bench took 297 CPU-s at tt, against 37 to 72 s on the schematic, and the loop bench would have run past its time. A netlist that Magic wrote with `ext2spice merge aggressive` ran fast, but at tt it read an untrimmed quadrature error of 20 deg and the qb curve moved 0.15 deg a code against 0.056 for the others.

**Cause.** The extraction has one transistor instance for each finger, 464 against the schematic's 72, and ngspice's time goes by instance. Magic's merge gives each joined device an M, but Magic books a net's whole junction area on one of its fingers, so M multiplied that area again, by 24 on the output stage's drain. Which finger carries the area differs from one buffer instance to the next, so the four phases were no longer alike.

**Fix.** `layout/fingers.py` joins the fingers of signoff's extraction instead: the widths add up to w, the count is ng, and each net's junction area and perimeter are summed onto the joined device. That keeps every net's junction exactly, gives the four buffers identical devices, and brings the pump bench back to 100 CPU-s (loaded machine). signoff checks the joined netlist against the schematic (`extracted`).

**Run.** `signoff sim signoff/cooqclk.toml pump --corner tt` and `qdiv --corner tt` on each netlist (extraction of the drawn block).
