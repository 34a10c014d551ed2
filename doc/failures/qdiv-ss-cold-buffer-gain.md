# qdiv: no swing at ss, -40 C and 1.14 V on the extraction

**Seen.** On the capacitance-only extraction of the drawn divider at ss, -40 °C, 1.14 V
with wcs passives, every phase swung only about 0.24 V. In the top's own deck (band 13,
vctrl held at 0.56 V, the tank near 6.46 GHz) ck_i ran from 0.45 to 0.69 V, the clock
squarer of tspc_div16 gave 0.41 to 0.74 V, its gated clock never toggled and div never
rose. The band search then read a count of zero and the sequencer halted with cal_fail.
The schematic divider in the same deck swung 0.78 V and counted 16. The qdiv bench found
no settled window in 20 ns there, and the qdiv_span bench read a least swing of 16.53 %
of vdd, a duty error of 5.92 % and 6 count errors (no div edge at 6.24, 6.42 or
6.59 GHz). CI runs the extraction at tt, ss_hot and ff_cold only, and at ss_hot the
phases still swung 0.77 V, so nothing failed there. The crossing runs that said
tspc_div16 counts at this crossing had been made on the schematic.

**Cause.** Every buffer stage was an inverter self-biased at its trip point, and at this
crossing vdd/2 is at the threshold of both devices. A 4 um NMOS of the first stage
carried 15 uA there. An AC analysis of that stage at 3.3 GHz gave a gain of 2.8 with
only its own drains as load and 0.8 with the next stage on it, so the chain passed the
signal on only through large-signal switching. The drawn wiring (13 to 19 fF on the
inner nodes, 34 fF on the output stage's input, 64 fF on each output) took that away:
on the extraction at 6.56 GHz the latch outputs swung 0.50 V, the buffer nodes 0.38 to
0.43 V, in4 0.33 V and the phases 0.20 V.

**Fix.** The three front stages of each buffer are class A. Each drives one device
straight from the node before it and couples the other through a cap_cmim, self-biased
from its own output through 12 kOhm of rppd. Stage 1 takes its NMOS gate from the latch
output, stage 2 its PMOS gate from y1, stage 3 its NMOS gate from y2, so each stage
copies the current density of the one before, and both devices of every stage conduct
well above threshold at every corner. The same devices biased at 113 uA read a gain of 9.1
at 3.3 GHz with its own drains alone. The output coupling grew from 16 x 16 to
24 x 24 um. With the class-A front the output stage's input edges are steep, and at its
former 60.8 / 32 um it moved its edges less for a trim code: on the extraction the late
side of the worst phase reached +3.97 deg at ff_cold against +4.7 before, and the early
side -6.15 deg at tt against -7.1. At 45.6 / 24 um the reach is back, the phases still
swing more than 90 % of vdd at the crossing, and the trim bank is unchanged. The redrawn cell puts each cap's bottom plate on its driving node and replaces
the output's TopMetal1 plate over the trim bank by one bus across the caps' ends. The
wire on in4 fell from 34.5 to 16.9 fF and on each output from 64.3 to 35.0 fF. The block
grew from 14783 to 17240 um2.

Three attempts were made in a probe deck: the driven tank at 6.56 GHz at the crossing,
latches and trim banks from the old extraction, the buffers as netlists with their wire
as lumped capacitors. That probe read 0.07 V for the old buffer where the extraction
itself read 0.20 V, so it is pessimistic.

| Attempt | Buffer front | Least phase swing |
|---|---|---|
| 1 | stage 1 class A, stage 2 coupled and self-biased, stage 3 as before | 0.22 V |
| 2 | three class-A stages, 16 x 16 um output coupling | 0.42 V |
| 3 | attempt 2 with stage 3 at 16 / 30.8 um, its cap 10 x 10 um, 24 x 24 um output coupling | 0.97 V |

Attempt 3 was drawn. On its extraction the same probe read 1.13 V at 6.24 GHz, 1.11 V at
6.61 GHz and 1.105 V at 6.77 GHz (band 0 at vmid), and the qdiv_span bench 97.71 % of
vdd, a duty error of 0.32 % and no count error up to band 8 at 6.593 GHz. With the output
stage at 45.6 / 24 um the probe reads 1.07, 1.04 and 1.025 V at the same frequencies.

**Run.** `signoff sim signoff/cooqclk.toml qdiv_span --corner ss_hot --at temp=-40
--samples 0` before and after the fix (extraction), the probe decks of the driven tank
with the nodes of buffer i saved, and an AC deck of the first stage alone at the crossing.
