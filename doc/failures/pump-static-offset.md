# pump: static phase offset of -48 ps at ss_hot

**Seen.** The 150-cycle all-transistor run at ss_hot (`make long-run`, schematic) settled with div 48.5 ps ahead of the reference, and the settling run with the fitted oscillator at about -22 ps. At tt the settling run settles near -16 ps (80 cycles from a zero start, hand run of the loop bench's settling deck, schematic). The held rule allows a mean of 25 ps and the plan 20 ps.

**Cause.** We split the offset with runs of pfd, cp, lpf and bias at the lock voltage, the oscillator unpowered unless stated. Offsets are div minus ref at the pfd pins.

| Part | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| div edge from tspc_div16's buf_2 against a 30 ps reference edge | -18.2 ps | -28.7 ps | -10.1 ps | fe, pfd flip-flop alone |
| pump switching, both inputs through 100 Ohm, vctrl free | about -12 ps | -16.5 ps | | free_r100 |
| up/down mismatch over the reset pulse | -0.27 %, about 1 ps | -0.34 %, about 2 ps | +0.06 %, under 1 ps | bench, static currents |
| DC current on vctrl with the tank running | 0.09 uA 16 to 21 ns after start-up, 1 ps | 0.005 uA after 60 ns | | lock_8p, leak_long |
| all of it, buf_2 on div, vctrl free | -29.5 ps | -44.0 ps | | screen v0 |

The leak is not the cause. With the tank running and vctrl held, the current into the varactors' source and drain averaged over whole tank periods fell from 0.22 uA (3 to 13 ns after start-up) to 0.005 uA after 60 ns at ss_hot. What flows early is the varactor gates settling through their rppd after the tank starts, and it ends long before lock. The pump's static currents match within 0.35 % at the lock voltage, so the mismatch over the 0.46 to 0.64 ns reset pulse gives at most 2 ps.

Two effects make the rest, and both put div early. The first is the div edge. The buf_2 at the end of tspc_div16 drives the pfd pin and its wire with a 69 ps (10 to 90 %) edge at tt, while the reference arrives in 24 ps. A gate reacts later, measured from the 50 % point, to a slow edge than to a fast one. We tried other input stages in front of the flip-flop (buf_1, buf_2, two inverters, one inverter with its threshold moved by a PMOS of 0.5 to 4 um), and every one kept 16 to 23 ps of the skew at tt. The second effect is in the pump. With both inputs driven alike, the up switch delivers about 5 fC a cycle more than the down switch at ss_hot with vctrl free (the NOR2 and inv_4 into the 56 um PMOS against the NAND2 and inv_2 into the 20 um NMOS). Holding vctrl with a source hides a third of it (-11 ps held against -16.5 ps free), which is why the earlier held probe read low.

**Fix.** The pfd now has matched sg13g2_buf_1 input buffers on ref and div, and the ref buffer also drives the input of a dummy sg13g2_inv_2. The extra load holds the up flip-flop back by about 35 ps at tt, and as a gate delay it grows at ss_hot and shrinks at ff_cold roughly as the two effects do. The pump, bias and oscillator are unchanged.

| Figure (pump bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| static offset before, pump-only run | -28.1 ps | -44.0 ps | |
| static offset after, lock run with the tank | -7.5 ps | -4.7 ps | -4.3 ps |
| ref_to_pump_ns before and after | 0.475, 0.567 | 0.784 after | 0.412 after |

The reference-to-pump delay grows by about 90 ps at tt, which the loop model's delay must take in. With the tank running, the pump delivers about 4 fC a cycle more up charge at tt than in the pump-only run at the same pin skew, which moves the offset from +5.6 to -7.5 ps. We have not traced that part.

Note that the compensation assumes a reference edge about as fast as the loop bench's (30 ps through 100 Ohm). If the reference reaches the pfd as slowly as div does, the offset moves by the first row above the other way, to about +11 ps at tt. A stronger div driver in tspc_div16 (sg13g2_buf_8 in place of buf_2) would remove most of the first effect at its source.

Mismatch moves the offset far more than the corners do. The five mismatch samples at tt gave +6.7, -6.3, -10.3, -30.2 and +11.8 ps, with up/down matches of 1.65, 1.38, 0.19, 1.36 and 2.75 % (build/sim/pump_samples, 190 to 247 s of CPU each). The static_offset row holds at the three corners, and the spur stays at or below -64.9 dBc in every sample, but the fourth sample would miss the held rule. The pump's mismatch figure comes from a second pump in the same deck, so it is a separate draw from the one that sets that sample's offset.

**Run.** fe: two sg13g2_dfrbp_1 clocked at the same moment, one through 100 Ohm from a 30 ps source and one through sg13g2_buf_2 with 15 fF, hand deck at each corner. free_r100: pfd, cp, lpf and bias with the lpf's zero node held at 0.549 V and vctrl free, 200 ns, hand deck at ss_hot (225 s of CPU). leak_long: vco, coil, bias and qdiv with its loads, vctrl held at 0.549 V, 120 ns, hand deck at ss_hot (about 190 s). screen v0: the pump bench's pump-only run with the pfd before the fix, hand deck. lock_8p: the bench's lock run at tt by hand, with its waveform kept. Bench: benches/pump.sp through `signoff sim`, before the fix build/sim/pump_v3_tt (tt) and the screen at ss_hot, after it build/sim/p10_tt, p10_ss and p10_ff (229 to 247 s of CPU each).
