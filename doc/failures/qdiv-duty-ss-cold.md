# qdiv: duty cycle at ss, -40 C and 1.14 V

**Seen.** At the slow and cold crossing (ss_hot with temp = -40 C, 1.14 V) the untrimmed duty cycle of every phase is 53.2 % at 6.24 GHz, 55.1 % at 6.4 GHz and 57.7 % at 6.56 GHz, against the specification's 47 to 53 %. The quadrature error stays small (0.08 deg untrimmed, 0.07 deg trimmed), but the trim range shrinks to -3.5 and +1.3 deg on q (code 0 and 63 against 32), probably because a heavier load there lowers the swing more than it moves the crossing. The bench as it runs in CI could not give these figures there, because at 6.4 GHz the phases took until 7.5 ns to settle and the rule needs two windows after that within the 12 ns that the curves run holds code 32.

**Cause.** The output stage of the phase buffers does not reach the rails. At 6.4 GHz ck_i swings from 0.16 to 1.07 V around a mean of 0.64 V, and its third stage (i_y3) only from 0.14 to 0.94 V. The duty cycle at the waveform's own mean is 50.7 %, so the edges are placed right, but the waveform sits above vdd/2 (0.57 V) on average, and more of each period lies above the threshold that the figure uses. The faster the clock, the less of the swing is reached, which is why the error grows from 6.24 to 6.56 GHz. At ss_hot (105 C) the same stages swing rail to rail and read 50.2 to 50.3 %.

**Fix.** Not fixed. The last two stages want more drive at ss and -40 C, or the trim bank and spine less load on them, and every corner and sample would have to be run again. The crossing is reported here and in doc/corners.md.

**Run.** `signoff sim signoff/cooqclk.toml qdiv --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdiv_ss_cold` (no settled window at 6.4 GHz), the same bench by hand with code 32 held for 20 ns (build/cross/qdiv_ss_cold_long), and a probe run of the driven deck at 6.4 GHz with the latch and buffer nodes saved (build/cross/qdiv_ss_cold_probe), all schematic.
