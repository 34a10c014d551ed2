# loop: model agreement lost when the new oscillator bank and pfd joined the top

**Seen.** The loop bench met model_agreement at every corner on the top with the earlier vco, bias and pfd (9.6 % at tt, 13.7 % at ss_hot, 19.3 % at ff_cold; `signoff sim signoff/cooqclk.toml loop`, schematic). With the bank pull-downs and the rsil/rhigh vvar divider in the vco and bias cells, and the matched input buffers in the pfd, the same bench reads 39.5 % at tt, 23.7 % at ss_hot and 41.7 % at ff_cold (`signoff sim ... loop --corner CORNER --samples 0 --out build/chk/loop_CORNER`, schematic). The transistor run now corrects more slowly than the model and the settling run: at tt it is at 74.3 ps at cycle 10, where the model from the same start is at 37.5 ps and the settling run at 45.0 ps. correction_ratio still holds (0.71, 0.64 and 0.69 against 0.8), and the settling run holds 132 to 134 cycles.

**Cause.** Not traced yet. The fit on the top finds the lock voltage 38 to 51 mV higher than before (0.665 V at tt, 0.697 V at ff_cold), the DC current into vctrl rises (491 nA at tt, 816 nA at ff_cold), and the quiet cycles at ff_cold end 0.031 % fast, over the 0.02 % that the start in lock asks for. The settling run, whose oscillator is fitted, follows the model, so the difference lies in the transistor oscillator during the first cycles. A frequency that still drifts after the start (the vvar and varactor-gate settling that the loop and pump benches both saw) would act exactly like this, because a drift of 0.2 MHz a ns adds several picoseconds of error a cycle against the correction.

**Fix.** None yet. The next runs are the loop bench at tt with each of the two merged changes taken out in turn, and a quiet run long enough to see when the top's frequency stops drifting. model_agreement stands in signoff/pending.
