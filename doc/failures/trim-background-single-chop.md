# Quadrature trim: background passes walked the live codes through single-chop balance points

**Seen.** The logic bench's background_tracking case (detector offsets of +0.4° with chop low and -0.4° with chop high, then 3 ms of ready with q, ib and qb drifting by +1.5°, -1.0° and +0.5°) was run first on the qtrim that repeated both tracking passes in ready. 117789 of the 300000 logic cycles of ready had a spacing more than 1.10° off 90°, the worst was 1.66° at 2980 µs, and a code jumped by 9 at once. The codes changed 310 times in the 3 ms. drift_in_ready still passed, but it read 0.46° 700 µs after its step, in the middle of a pass.

**Cause.** Each background pass tracked the live codes by single decisions with one chop, so it balanced all three phases at that chop's offset (+0.4° of lateness with chop low, -0.4° with chop high), and the outer spacings sat about 3 × 0.4° off 90° for the whole pass. At the change of pass the codes went back to the pass start, and at the end of the pair to the mean, each several codes away. The mean that the trim reaches at done is right, but in ready the pins carried the single-chop points. A first fix that stepped shadow codes and left the pins alone was not built, because the detector would read phases that never move, so every decision would have the same sign and every pass would end in trim_fail.

**Fix.** In ready qtrim now decides at the live codes with chop alternating (q low, q high, ib low, ib high, qb low, qb high), one decision every 1024 logic cycles. Each phase adds its decisions as votes of +1 or -1, and its code moves by one when the votes reach ±4, after which they restart. A split pair adds nothing, so a code only moves when both chops agree, and only a code reaching 0 or 63 sets trim_fail in ready. The votes are cleared on entry to the background and whenever the engine leaves it. The search and the two tracking passes before done are unchanged, and the qdiv bench's search on the tt curves gave the same codes (36, 37, 36 in 292 logic cycles, done, 0.9588°) before and after.

With the fix, background_tracking ends at a worst of 0.54° (at 963 µs) against 1.10°, with 10 code steps of one code each, and drift_in_ready reads 0.22° 700 µs after its step.

**Run.** The failing figures are from the final testbench compiled in Icarus against the previous `rtl/qtrim.sv` (`build/logic_old_qtrim/logic.log`). The passing ones are from `signoff sim signoff/cooqclk.toml logic --corner tt --samples 0 --out build/sim/logic_tt`. The qdiv comparison is `signoff sim signoff/cooqclk.toml qdiv --corner tt --samples 0` into `build/sim/qdiv_tt_before` and `build/sim/qdiv_tt_after` (schematic, qtrim through Verilator on the measured curves). All are RTL simulations on the bench's behavioural quadrature plant except the qdiv runs.
