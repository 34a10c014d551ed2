# qdiv: the trim misses 2 deg at ss_hot when qdet reads the divider's own phases

**Seen.** The qdiv bench reads qdet's offsets on B-source copies of the phases at exact
quadrature and leaves latch_cmp out of every decision. At ss_hot those copies gave a
residual of +1.19 deg, and quad_trimmed came out at 3.113 deg. With qdet and latch_cmp
on the extracted divider's own phases, loaded as in cooqclk_core, the search ends at
q, ib, qb = 37, 42, 36 and the phases end 2.65 deg from quadrature at 6.4 GHz. The
spacings there are 92.65, 89.71, 90.01 and 87.63 deg. At those codes the detector
reads q, ib and qb within 0.22 deg of balance, and latch_cmp agrees in both chops. The
true lateness against the two neighbours is +1.47, -0.15 and +1.19 deg. Nothing in CI took the
detector through latch_cmp on the divider's own phases, so the row was never seen to
move that way.

**Cause.** There are two effects, and both sit in the detector at ss_hot.

1. On copies whose four edges have the same shape, qdet reads every B about 1 deg early
   (+0.98, +1.16 and +1.00 deg, chop mean). This residual is common to the three
   selections, and phase i carries no trim, so it comes out about three times larger on
   the spacings.
2. qdet at ss_hot reads a difference in edge shape as a difference in time. On copies,
   a q edge 14 ps faster (full-swing time, 70 against 84 ps) read 16 deg early in sel 1,
   and a q edge 10 ps faster than the others (50 against 60 ps) read about 10 deg early. At tt the same 10 ps read 5 deg. The
   trim loads are capacitors on the phase outputs, so each code slows its phase's edge
   as well as delaying it. On the own phases the 20 to 80 % rise of ib went from 77 ps
   at code 23 to 98 ps at code 52. The own runs therefore read 13.6 to 15.7 mV/deg
   along the trim, against 5.7 mV/deg for a pure shift of phase i on copies.

The search ends where the sum of both effects balances. On the present buffers that
leaves q and qb about 1.2 to 1.4 deg late and ib near balance (offsets +1.39, -0.12
and +1.14 deg, chop mean), and it puts i to q and qb to i 2.4 to 2.7 deg off.

**Attempts.** Each was run as the qdiv_own bench at ss_hot on a hand-edited copy of
the extraction or of the qdet netlist, outside the project.

| Attempt | Change | Offsets q, ib, qb (deg, chop mean) | Codes | Error after trim |
|---|---|---|---|---|
| none | present cells | +1.39, -0.12, +1.14 | 37, 42, 36 | 2.650 deg |
| 1a | trim caps on the output stage's input (in4) | +1.30, +0.63, +1.23 | 37, 41, 36 | 3.887 deg |
| 1b | trim caps on stage 3's output (y3) | +1.50, +0.82, +1.03 | 37, 40, 36 | 4.091 deg |
| 2a | window earlier, retime_d2 three times as wide | +1.35, -0.16, +1.06 | 37, 42, 36 | 2.650 deg |
| 2b | window later, retime_d2 at half width | | | window never opens |
| 3 | pulses wider, every trail driver at half width | +1.36, -0.03, +1.28 | 37, 43, 37 | 2.650 deg |

Attempt 1 gives every phase the same edge whatever its code, since the output stage
restores the edge. The own-phase gain then falls to 7.1 to 10.8 mV/deg, closer to the
shift-only figure. That removes the shape term but leaves the common residual of
effect 1, which is why the error grows. Attempts 2 and 3 move the window or widen the
pulses. They leave the offsets where they were. On copies, the common residual at
ss_hot also stayed at +0.9 to +1.3 deg with the chain stages at twice their width, or
with the input inverters at twice theirs. Both the leading and the trailing drivers at 1.5 times
their width, a trail driver at twice its width, or a lead driver at twice its width
made the ss_hot reading fall apart (a later B read as earlier). A trail driver at
0.35 of its width raised the residual to +1.7 deg. None was kept, and the cells are
unchanged. The common residual is the one that stands in qdet_residual at ss_hot (see
doc/failures/qdet-window-placement.md). What this needs is a detector whose pulses do
not shrink with the stage delay, and a trim whose code does not change the edge that
the detector sees.

**Run.** `signoff sim signoff/cooqclk.toml qdiv_own --corner ss_hot --samples 0` on the
extraction of ea37312 (build/chk/own2_ss_hot, 464 CPU-s). The attempts ran the same
bench script with SIGNOFF_NETLIST pointing at the edited copies, at 418 to 463 CPU-s.
The copies screens are the qdiv bench's detector deck, with every phase 84 ps at
ss_hot or 62 ps at tt, or with one phase changed, at about 30 CPU-s each.
