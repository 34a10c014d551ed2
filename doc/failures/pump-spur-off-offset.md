# pump bench: spur read away from the static phase offset

**Seen.** With the reference and div clocks aligned, vctrl drifted by about 0.67 mV/ns through the spur window at tt, and the 200 MHz fundamental read 6.1 mV after the drift was fitted out. The bench also took 8.5 minutes of CPU at tt, most of it in a 91 ns oscillator run.

**Cause.** Aligned clocks are not the static phase offset of the pump. The present cp delivers -4.9 fC a cycle with aligned edges at tt (vctrl held at vmid), so the spur window saw a ramp plus the ripple of an unbalanced pump.

**Fix.** The bench first measures the net charge per cycle with vctrl held at vmid and the oscillator off, at a div delay of 0 and 50 ps, and then at the secant's estimate. The spur run uses the next secant step (10.6 ps at tt, leaving 0.07 fC a cycle with vctrl held). With vctrl free the drift fell to 0.13 mV/ns at tt and ss_hot, and the fundamental to 3.8 mV at tt. We have not traced the rest of the drift, which is fitted out. The oscillator now runs only where it is needed, and the spur is read over four whole reference cycles, so the bench takes about 4.5 minutes of CPU at tt.

**Run.** Before: hand run of the earlier deck with the earlier cp at tt. After: benches/pump.sp through signoff sim at tt and ss_hot (schematic).
