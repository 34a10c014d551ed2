# pump bench: vctrl ran off before the first clock edge

**Seen.** In the first spur run vctrl averaged 0.50 V instead of vmid (0.60 V) at tt, with the clocks aligned.

**Cause.** The operating point left one pfd flip-flop set, so the pump sank 400 uA for the 5 ns before the first reference and divider edges (about 2 pC into 18 pF).

**Fix.** The bench clocks now start at 1 ns while preset still holds the pump off, so both flip-flops are cleared before the pump runs. The static-current runs start with one edge on both clocks for the same reason.

**Run.** benches/pump.sp by hand at tt with the scratch pfd stand-in (schematic).
