# The drawn divider on the tank: bands, reach and phase margin

**Seen.** With the extracted divider in every bench, three rows that the schematic met were missed:
- the model's cold start at 205 MHz at ff_cold raised cal_fail on band 0, whose frequency at vmid had fallen from 6.5637 to 6.5481 GHz;
- drift_margin at ss_hot fell from +0.09 to -0.40 MHz (least reach 33.61 against 34.39 MHz);
- phase_margin at ss_hot fell from 55.3 to 54.87 deg, with the divider's delay (tdiv) at 1.49 ns.

**Cause.** The divider's clock inputs now carry their drawn wiring, about 21 fF a side, and the phase outputs about 64 fF each. The first lowers every band by 15 to 20 MHz and takes a share of the varactor's reach. The second slows the phase edges and adds to the feedback delay, and the phase margin at ss_hot had only 0.3 deg in hand.

**Fix.** Three changes, each with its reason beside the device:
- the fixed tank capacitors CFA and CFB go from 7.709 to 7.62 um, which puts band 0 back above 6.56 GHz at ff_cold;
- the varactors go from 13.5 to 14.2 um, for reach;
- the filter's C2 goes from 0.45 to 0.35 pF, for phase margin.

On the extraction, every vco and model row at tt, ss_hot and ff_cold was met: phase margin at least 55.73 deg (ss_hot), drift margin 0.90 MHz at ss_hot and every cold start ready by 8.24 us. Band 0 at vmid at ff_cold is back at 6.5601 GHz, only 0.1 MHz above 6.56 GHz (the clean-clone CI run of 579f789). The smaller C2 cost model agreement (signoff/pending).

**Tried on the way.** Varactors at 13.8 um alone gave a drift margin of -0.19 MHz and a phase margin of 54.64 deg at ss_hot. C2 at 0.35 pF alone gave 56.16 deg at ss_hot, but left the ff_cold cold start on cal_fail.

**Run.** `signoff sim signoff/cooqclk.toml vco model --corner tt,ss_hot,ff_cold --samples 0` on the extraction, for each variant (extraction of the drawn block, model from block runs).
