# loop: agreement at ff_cold after the settling run took the real div edge

**Seen.** The clean-clone CI run of 3c94849 (and the same figures in 3f10494) read
agreement_pct 22.22 % at ff_cold against 20, with 19.29 % at tt and 12.25 % at ss_hot
(loop bench, schematic). Before the settling run drove div through the divider's buf_2
and wire, ff_cold read 1.00 % (build/sim/loop_ff_cold, earlier cells).

**Cause.** Not traced. The change that mended held_cycles at ss_hot moves the settling
run's static error by the pfd's input skew, and that skew is smallest at ff_cold, so the
settling run and the transistor run now differ in the first cycles by a different amount
than before. ff_cold was not rerun with that change before CI.

**Fix.** None yet. The next run is the loop bench at ff_cold with the cycle-by-cycle
errors of the three runs side by side. model_agreement stands in signoff/pending.
