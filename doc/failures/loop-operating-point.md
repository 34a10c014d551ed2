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

**Seen again.** With the class-A phase buffers of the drawn divider, the loop bench's
first fit deck on the top at ss_hot again stopped before its first time point
("Transient op failed, timestep too small", trouble at band0), with rshunt in place.
The plain operating point of the same deck converged through source stepping, and the
former schematic divider failed the same deck too, so the top sits on the edge at ss_hot
whatever the divider.

**Fix.** The loop and model benches' decks (cooqclk/blocks.py) also set
`option noopiter`, so the operating point starts from gmin stepping. The fit deck then
converges at ss_hot, and at tt both starts give the same operating point within 1e-11 V.
The model bench's four crossing runs read the same figures to the last digit with and
without it.
