# loop: model agreement lost when the new oscillator bank and pfd joined the top

**Seen.** The loop bench met model_agreement at every corner on the top with the earlier vco, bias and pfd (9.6 % at tt, 13.7 % at ss_hot, 19.3 % at ff_cold; `signoff sim signoff/cooqclk.toml loop`, schematic). With the bank pull-downs and the rsil/rhigh vvar divider in the vco and bias cells, and the matched input buffers in the pfd, the same bench read 39.5 % at tt, 23.7 % at ss_hot and 41.7 % at ff_cold (`signoff sim ... loop --corner CORNER --samples 0 --out build/chk/loop_CORNER`, schematic). The transistor run corrected more slowly than the model and the settling run: at tt it was at 74.3 ps at cycle 10, where the model from the same start was at 37.5 ps and the settling run at 45.0 ps. The quiet cycles at ff_cold ended 0.031 % fast.

**Cause.** The tank's frequency at a fixed vctrl drifted for about 30 ns after every start, so the fits, which read it from 2 to 3 ns, placed the lock voltage too low. In the transistor run of build/chk/loop_tt the tank ran 4.4 MHz (0.07 %) below the fitted curve by cycle 0 and 5.1 MHz below it from 40 ns on, against 0.1 MHz at 3 ns. The quiet error, a mean over 3 to 17 ns, still read +0.012 %, but at cycle 0 the tank was 0.059 % slow, which adds nearly 3 ps of error a cycle against the correction.

A fit held at 0.6646 V for 40 ns (band 16, tt, scratch deck, probes on the inner nodes) shows where the drift comes from. vvar sat 31 mV below its divider value at 3 ns and recovered with a time constant of about 10 ns, and the varactor gates followed it. The tank frequency fell by 5.2 MHz from 3 to 38 ns, close to Kvco times vvar's recovery (4.6 MHz), because the varactors see the gate-to-vctrl voltage. The bench kicked the tank with ±50 mV around 0.55 vdd (0.66 V), while the oscillating tank settles at 0.547 V. The 0.11 V common step reached the gates through their coupling capacitors and pulled vvar through the gate resistors. A pure differential kick around the operating point would not have been enough either, since the operating point (0.612 V) is 65 mV above the running level.

The merged cells did not bring this in. The same 20 ns deck with the earlier bias and vco (scratch copies netlisted from the parent of commit 6276057) drifts by 3.1 MHz from 3 to 18 ns, against 4.2 MHz for the merged cells. With only the earlier bias it drifts by 3.5 MHz. The bank pull-downs move the frequency by about 5.5 MHz at a fixed vctrl, which raises the lock voltage, but they do not change the drift. The pfd's buffers do not reach the tank with the pump off. We did not trace why the earlier top still met 20 %.

**Fix.** Attempt 1, which meets the row at every corner (7.4 % at ss_hot, 1.0 % at ff_cold, 16.8 % at tt). The bench now starts every top run with the kick centred on the tank's running level. Each fit measures that level over its read window, and the next run takes it (the first fit starts from 0.455 vdd and is repeated when it misses by more than 5 mV). Centred, the same 20 ns deck drifts by 0.6 MHz from 3 to 18 ns, and vvar is 4 mV low at 3 ns.

The transistor run showed a second start-up effect once the drift was gone. vctrl jumped by 9.7 mV within the first nanosecond, because the varactors' mean charge changes while the swing grows, and the filter then shared the jump out over about 15 ns. The load fit now integrates the current from its vctrl source, less the steady current, and the transistor run starts vctrl below the preset by that charge over the vctrl capacitance (15.1 fC, 11.1 mV at tt). In build/sim/loop_tt2 vctrl stays within 0.6 mV of the preset through the quiet cycles.

At ss_hot the centred start delays the divider's first edge to 9.97 ns, past the load fit's 9.6 ns, and the first run stopped with no divider edge to place the reference on (build/sim/loop_ss_hot, first try). The load fit now runs to 11.6 ns. The bench also enables the pump only after that first edge (three quiet cycles at ss_hot), because a reference edge with no divider edge before the enable leaves the pfd's up set.

The DC current into vctrl was read in the load fit's hold, from 2 to 3.5 ns, where it is mostly the varactors' start-up current (+491 nA at tt with the old kick, -204 nA with the centred one). It is now taken from the load fit's operating point, -5.5 to -7.6 nA at the three corners. This moves the settling run's static error by the current over the pump current times the reference period: at ss_hot the settling run ended at +24.1 ps with the old reading (+278 nA), at +31.0 ps with the centred kick's -257 nA (build/sim/loop_ss_hot) and at +28.2 ps with the operating point's current (build/sim/loop_ss_hot2).

None of these changes touches a cell. The model and the settling run are as before, and their parameters still come from the block runs at the corner.

**Run.** Loop bench, `signoff sim signoff/cooqclk.toml loop --corner CORNER --samples 0 --out build/sim/NAME`, schematic. Scratch decks in build/diag (not committed) are the load fit of build/chk/loop_tt held at a fixed vctrl, tt, 3 ps step.

| Run | Change | Corner | Quiet error | Cycle 10: transistor, settling, model | agreement_pct | CPU (fit, transistor, settling) |
|---|---|---|---|---|---|---|
| build/chk/loop_tt | before | tt | +0.0123 % | 74.3, 45.0, 37.5 ps | 39.47 | 244, 631, 367 s |
| build/sim/loop_tt | centred kick | tt | -0.0079 % | 49.4, 52.5, 37.4 ps | 14.06 | 232, 706, 320 s |
| build/sim/loop_tt2 | centred kick, start-up step, two quiet cycles | tt | +0.0944 % (ck_i) | 51.3, 52.5, 38.5 ps | 14.42 | 226, 562, 284 s |
| build/sim/loop_ss_hot (first try) | as loop_tt2, quiet error from the tank | ss_hot | stopped, no divider edge in the 9.6 ns load fit | | | |
| build/sim/loop_ss_hot (again) | load fit to 11.6 ns, three quiet cycles | ss_hot | -0.0080 % | 35.6, 58.2, 44.4 ps | 8.95 | 253, 590, 298 s |
| build/sim/loop_ss_hot2 | DC current from the operating point | ss_hot | -0.0080 % | 35.6, 56.1, 42.7 ps | 7.42 | 242, 537, 293 s |
| build/sim/loop_ff_cold | as loop_ss_hot2 | ff_cold | +0.0044 % | 41.7, 38.5, 41.4 ps | 1.00 | 316, 553, 271 s |
| build/sim/loop_tt3 | as loop_ss_hot2 | tt | +0.0027 % | 51.3, 50.3, 36.5 ps | 16.80 | 257, 540, 291 s |

| Scratch deck (20 or 40 ns, vctrl held at 0.6646 V) | vvar at 3 ns, 18 ns | Frequency change from 3 to 18 ns | CPU |
|---|---|---|---|
| drift: merged cells, kick at 0.66 V | 1.0895, 1.1150 V | -4.2 MHz | 342 s (40 ns) |
| kick: merged cells, kick at 0.546 V | 1.1168, 1.1200 V | -0.6 MHz | 180 s |
| oldboth: earlier bias and vco, kick at 0.66 V | 1.0836, 1.1078 V | -3.1 MHz | 193 s |
| oldbias: earlier bias, merged vco, kick at 0.66 V | 1.0834, 1.1077 V | -3.5 MHz | 184 s |

The quiet error of build/sim/loop_tt2 was read from ck_i, whose delay from the tank still shrinks by about 1 ps a period until 7 ns. Read from the tank over the same window, as the bench now does, the same wave gives +0.0027 %.
