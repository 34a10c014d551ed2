# Closed-loop bench

The loop bench (`cooqclk/loopbench.py`, bench `loop` in `signoff/cooqclk.toml`) closes
the PLL at one corner with every analog block as transistors. It runs once for each
corner that signoff asks for and prints the lock figures.

## How a run goes

1. **Oscillator fit.** The vco with its coil, bias cell, wire loads and the qdiv as
   its load is run with vctrl held from the bench. A 5-bit successive approximation
   on the tank frequency at vmid picks the band nearest 6.4 GHz (the stand-in for the
   logic's search, which is not built yet), and the nearer neighbour is kept. Three
   points at vmid and vmid ± 0.1 V on that band give a quadratic, from which we take
   the lock voltage, the local Kvco and the curvature.
2. **Quiet cycles.** The whole analog top (`spice/cooqclk.sp`) starts with vctrl and
   the filter's C1 node preset to the lock voltage and the pump disabled for four
   reference cycles. The divider edges of this short run tell us where to put the
   reference so that the first enabled cycle starts about 100 ps from lock.
3. **Transistor run.** The same start with the reference delayed accordingly, then 40
   reference cycles with the pump enabled. It gives count_errors (oscillator periods
   in each divider period, after the first three), correction_ratio (error at cycle
   10 over the error at cycle 0), phase_order_errors (rising edges of the four phases
   out of order) and power_mw (supply power over the last 20 cycles, with the 200 fF
   spine loads).
4. **Settling run.** The transistor pfd, cp, lpf and bias drive `spice/osc_fit.sp`, an
   oscillator and divide-by-32 fitted at this corner (lock voltage, Kvco, curvature,
   the divider delay). It starts the same way and runs 160 cycles. held_cycles counts
   the trailing cycles whose error lies within 5 ps of the 10-cycle mean while that
   mean lies within 25 ps.

Every run logs its phase error cycle by cycle (`transistor_errors.txt`,
`settling_errors.txt` in the run folder) and its CPU time.

## Why the settling run uses a fitted oscillator

The 40-cycle transistor run took 1601 s of CPU at tt (loop bench through `signoff sim`,
schematic, one ngspice thread). A 150-cycle run with every block as transistors at
ss_hot is the make target `make long-run`, and took 5928 s of CPU (99 minutes). Both are well
over the 30 minutes a corner that the specification allows for a single settling run,
so the settling run keeps the pump, detector, filter and bias as transistors and fits
the oscillator and dividers, and the 40-cycle run shows the count, the sign of the
correction, the phase order and the power on transistors alone.

| Run | Corner | Cycles | CPU time | Source |
|---|---|---|---|---|
| transistor run | tt | 40 (+4 quiet) | 1601 s | loop bench, schematic |
| settling run (5 ps step) | tt | 160 (+4 quiet) | 1094 s | loop bench, schematic |
| all transistors, long | ss_hot | 150 (+4 quiet) | 5928 s | `make long-run`, schematic |

The settling run now uses a 10 ps maximum step. At tt its phase error agreed with a
5 ps run within 0.5 ps at every cycle and took 472 s instead of 1011 s (hand runs of
the same deck).

## What a typical run shows

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, lock voltage | 16, 0.609 V | 17, 0.549 V | 13, 0.608 V |
| Kvco at lock (fit) | 153 MHz/V | 166 MHz/V | 152 MHz/V |
| starting error | 100.8 ps | 100.6 ps | 100.6 ps |
| error at cycle 10 (transistors) | 63.1 ps | 42.4 ps | 84.2 ps |
| count errors, phase order errors | 0, 0 | 0, 0 | 0, 0 |
| power in lock | 21.1 mW | 16.3 mW | 25.3 mW |
| held cycles (settling run) | 98 | 81 | 106 |
| CPU: fit, transistor run, settling run | 73 s, 1816 s, 564 s | 83 s, 1608 s, 661 s | 76 s, 1862 s, 589 s |

tt and ff_cold come from the first whole signoff run, ss_hot from `signoff sim` after
the operating-point fix. At ff_cold the error first grows from 100.6 to 107.3 ps and
is still 84.2 ps at cycle 10, so lock_correction reads 0.837 against its limit of 0.8
(listed in `signoff/pending`). The quiet cycles show why: with vctrl preset to the
fitted lock voltage the whole top runs about 0.1 % slow, so the fit deck (oscillator,
bias and divider load only, read 2.5 to 6 ns after start) does not quite match the
top. Reading the fit later, or correcting the preset from the quiet cycles' own
period, is the next step.

The transistor run corrects more slowly than the settling run, mostly through the
slow start described above. The cycle-by-cycle comparison of the two, and of the model,
is the model agreement row, which comes with the model bench.

## The long run at ss_hot

The 150-cycle all-transistor run at ss_hot (`make long-run`, schematic) corrected as
the 40-cycle run did (0.45 of the starting error at cycle 10), but it settled at a
static phase offset of about -48.5 ps, still moving by 0.08 ps a cycle at cycle 150.
By the held-cycle rule (10-cycle mean within 25 ps) that run holds no cycles. The
settling run at the same corner, which the lock_corners row reads, settles near -22 ps
and holds 81 cycles. The difference is a DC current on vctrl that the fitted
oscillator does not have: osc_fit loads vctrl with a capacitor only, while the real
varactors put their source and drain junctions and the coupled tank swing on vctrl,
and at 105 °C that leak is large enough to move the offset by about 25 ps. Until the
fit carries the oscillator's DC vctrl current, the settling run flatters the hot
corner. This is listed in `signoff/pending`.
