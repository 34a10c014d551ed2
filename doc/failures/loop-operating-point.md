# Loop top: no operating point at ss_hot

**Seen.** The quiet run of the loop bench at ss_hot stopped before its first time point
("Transient op failed, timestep too small", trouble at xtop.vmid) in the first whole
signoff run. The same deck converged at tt and ff_cold.

**Cause.** The whole top has nodes with more than one DC solution: the two qdiv latches at
the clock crossing, and the bias cell's OTA loop, whose vmid divider also feeds the cp's
preset switch. Gmin and source stepping both gave up at ss_hot.

**Fix.** The loop bench's decks set `option rshunt=1e9`, 1 Gohm from every node to ground.
The operating point then converges at all three corners (hand run of the failing quiet
deck). The leak from vctrl is about 0.6 nA against the pump's 400 uA, so it moves the
static phase offset by well under 1 fs.
