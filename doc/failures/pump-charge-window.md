# pump bench: the pump's charge a cycle swung by 10 fC from cycle to cycle

**Seen.** With the tank running, the pump's net charge over one reference cycle changed from cycle to cycle at the same pin skew. Over cycles 2 to 5 of a lock run at tt it read -0.24, -6.80, +2.39 and -9.51 fC, which makes static offsets of -4.4, +11.9, -10.8 and +18.5 ps. At ss_hot it alternated between about +4 and -3 fC (offsets of -3.6 to +17.6 ps). The earlier bench read one cycle, so its offset took one of these values.

**Cause.** The varactors put a ripple at twice the tank frequency on vctrl, and it drives a ripple current through the capacitance of the pump's output and switches, which vpump measures with the pump's own current. The charge window ran from 0.5 ns before the reference edge to 4.5 ns after it, and its ends fell on any phase of the tank. The oscillator runs near, not at, 32 times the reference, so the phase at the ends moved from cycle to cycle, and a part of a ripple period was counted as pump charge.

**Fix.** Both ends of the charge window now sit on rising crossings of the tank (outp over outn), so the ripple current integrates over whole periods. The window closes 2 ns after the reference edge, when the pump has been idle for at least 0.5 ns at every corner. The two read cycles then agree within a few ps, and the bench keeps the larger.

| Lock run (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| cycle 2, window ends on the tank's crossings | +3.6 ps | +9.3 ps | +4.2 ps |
| cycle 3, the same | +5.3 ps | +9.1 ps | +8.7 ps |
| pump-only run, no tank | -6.4 ps | +5.2 ps | -3.8 ps |

The difference to the pump-only run, 4 to 12 ps, is what the tank adds to the offset through vctrl. We have not traced it further.

**Run.** cycles: the lock deck with five reference cycles and its waveform kept, hand runs at tt and ss_hot (build/study, 59 CPU s each). After the fix, the bench through `signoff sim` at each corner (build/sim/v4_tt, v4_ss_hot, v5_ff_cold).
