# model: no up pulse in the pump timing run at tt with bcs passives

**Seen.** With true frequencies the model bench at the crossing tt_bcs stopped in its
pump timing run with "the pump timing run shows no up pulse" (`signoff sim
benches/crossings.toml model --corner tt_bcs --samples 0`, schematics, the first run
after the change, whose output is kept in build/model_tt_bcs_first.out and whose folder
was reused). The same bench before the change passed there
(build/crossings/model_tt_bcs_before).

**Cause.** The operating point can leave a pfd flip-flop set. At the new lock voltage
(0.5736 V against 0.6270 V) it left up high, so the aligned reference and divider edges
at 1 ns only reset it, and up had no rising edge to time the reset pulse from. The
deck held vctrl at the lock voltage, which is the only thing that changed, and the
pump bench had met the same start-up state before (its first clock pair clears the pfd).

**Fix.** The timing deck now sends two aligned pairs, at 1 and 3 ns. The first clears
whatever the operating point left, and the reset pulse is read on the second. The late
divider edge, which gives the reference-to-pump delay, stays at 1 ns after the
reference edge at 6 ns, and the run is no longer than before.

**Run.** The deck alone with the tt_bcs header at both lock voltages (build/scratch/timing,
schematics): tpump 0.580 and 0.584 ns, reset pulse 0.504 ns at both, against tpump
0.584 ns in the run before the change. The final runs of the model bench, listed in
the Results of the loop model document, passed the timing run at every corner and at
tt_bcs (build/crossings/model_tt_bcs, tpump 0.580 ns).
