# Closed-loop bench

The loop bench closes the PLL at one corner on transistors and checks that it holds
lock. It is one script with the model bench: `python3 benches/pll.py loop` runs the
loop and `python3 benches/pll.py model` runs the model (`cooqclk/modelbench.py`). The
loop's equations and measurements are in `cooqclk/loopbench.py` and `cooqclk/blocks.py`.
Each mode measures only what its own runs use.

## How a run goes

Every step below runs at the corner that signoff gives, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. Runs that do not wait for each other go two at a time.

1. **Band.** Short fits on the top itself (`spice/cooqclk.sp` with tspc_div16, the
   dummies and the wire loads), with vctrl held at vmid through 10 ohm and the pump
   off, read the tank frequency from 2 to 3 ns. We start at band 16 and jump by the
   band spacing seen so far until two neighbouring bands bracket 6.4 GHz, then keep
   the nearer. This stands in for the logic's search and finds the same band.
2. **Lock voltage.** Fits at vmid and vmid ± 0.1 V on that band give a quadratic,
   its root at 6.4 GHz, the local Kvco and the curvature.
3. **Loads on vctrl.** A load fit at the lock voltage holds vctrl, then ramps it by
   30 mV and back. The mean current in the hold is the DC current into vctrl, and the
   difference of the two ramps' currents gives the capacitance; both are means over
   whole tank periods. The same waveform on the pump side alone (bias, pfd, cp, lpf
   and their wires, pump off) gives that side's share, and the difference is the
   oscillator's. The load fit's own frequency moves the lock voltage by one more
   Newton step, and its stage edges give the divider delay, latch by latch and stage
   by stage (tank to ck_i, then ck_i through the clock gate and the four TSPC stages to
   div). Beside it, the pump side gives the up and down currents and the
   reference-to-pump delay, and a step on the filter alone gives R and C1.
4. **Quiet cycles.** The top starts with vctrl and the filter's C1 node preset, the
   pump off, and the logic (d_cosim) in its warm start. The divider period over these
   cycles must be within 0.02 % of the reference's; if it is not, the preset moves by
   the error over Kvco, and the transistor run's own quiet cycles check it again.
   quiet_error_pct is that check.
5. **Two runs at once, from the same start.** The reference is placed so that cycle
   0, the first reference edge after the logic enables the pump, leads the divider by
   100 ps.
   - The transistor run is the whole top on transistors with the logic through
     d_cosim, 12 reference cycles from cycle 0. It gives count_errors (oscillator
     periods in each divider period after the first three), correction_ratio (error at
     cycle 10 over the error at cycle 0), phase_order_errors and power_mw (supply power
     from cycle 0 on, with the 200 fF spine loads).
   - The settling run is the transistor bias, pfd, cp and lpf around `spice/osc_fit.sp`,
     an oscillator and divide-by-32 that carries this corner's lock voltage, Kvco,
     curvature, the oscillator's share of the vctrl capacitance and DC current, and the
     divider delay. It runs 160 cycles and gives held_cycles.
6. **Model.** `modelbench.phase_step` runs the model from the same start with the
   corner's figures, and agreement_pct is the largest difference from the transistor
   run, cycle by cycle, over the starting error.

Every run logs its phase error cycle by cycle (`transistor_errors.txt`,
`settling_errors.txt`, `model_errors.txt` in the run folder), and the bench prints
fit_cpu_s (fits, pump side, filter), quiet_cpu_s, transistor_cpu_s, settling_cpu_s
and loop_cpu_s (everything, the logic's build included).

## Logic in the transistor run

The transistor run takes `rtl/ctrl.sv` through d_cosim, built by
`cosim.build_logic` into the run folder, with warm high and reset released before the
first reference edge. The logic takes the stored band and trim codes at the first
rising edge of lclk and enables the pump two lclk edges later, so cycle 0 falls five
or six reference edges after the first, depending on which edge lclk first rises on.
Its outputs reach the top through dac_bridges (50 ps edges, 1 kohm) 100 ps after its
clock, and its inputs are read at vdd/2 with 1 ps delays. d_cosim's outputs are low
in the operating point, so the deck holds the stored codes on those pins there with
`.ic`, and they dip for about 135 ps after time zero, the same in every run.

## Why the CI runs leave the detector out

The top (`cooqclk`) now has the logic clock (one tspc_div2 on ref), and qdet and
latch_cmp on the four phases. The detector has 179 devices switching at 3.2 GHz, and
it doubles the top's cost, from about 8 to 17 CPU-seconds a simulated nanosecond (tt,
8 ns of quiet cycles with the logic running). The 12-cycle transistor run is 85 to
95 ns, so with the detector it alone would pass the 20 minutes that a bench may take.
The CI runs therefore take `cooqclk_core`, the top without the detector, with the
detector's input loads as capacitors (3 fF on each phase, 5 fF on lclk).
`python3 benches/pll.py whole CORNER` runs the same bench on the whole top outside
signoff, and so do `make lock` and `make long-run`.

## Results

RESULTS

## The long run at ss_hot

LONG
