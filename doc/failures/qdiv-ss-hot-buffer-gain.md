# qdiv: phase buffers lose their swing at ss_hot

**Seen.** At ss_hot (1.14 V, 105 °C) the latches still divide, but the master output swings only from 0.39 to 0.87 V, so the buffer input gets about 0.43 V peak to peak. The self-biased inverter then works as a linear amplifier with a gain near 1.4 at 3.2 GHz, the taper never reaches the rails, and the four outputs stay near ground for most cycles. The qdiv testbench finds no settled window, so it gives no figure at that corner. The same cell at tt and ff_cold settles with duty cycles of 49.9 to 50.9 %.

**Cause.** Two things add up. The PMOS loads of each latch cannot carry the 1 mA that the tail mirror asks for, so the tail sits in triode (20 to 70 mV at ss_hot, 40 to 100 mV at tt) and the latch current and swing are set by the loads, which are weakest at ss_hot. The self-biased inverter sits at its trip point, where its gain-bandwidth at ss_hot is only a little above the 3.2 GHz output rate.

**Fix.** The latch was rebuilt without a tail (see qdiv-tail-headroom.md). With 1 um clocked loads beside 1u x 5u rppd loads, the master output swings 0.46 to 1.04 V at ss_hot and the latches draw 1.3 mW there. The buffer front end was resized so that no stage drives more than a fan-out of about 3, and the third stage is AC-coupled and self-biased like the first (qdiv-duty-over-corners.md). The outputs switch rail to rail at every corner.

**Run.** qdiv testbench at ss_hot (schematic), and single-frequency probe runs of the same deck at 6.4 GHz with latch and buffer nodes saved, before and after the fix.
